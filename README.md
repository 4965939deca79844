# thermcells

thermcells is a Python library of SKY130 layout primitives and the bipolar temperature front end built from them
(ptat_ref), for a thermal monitor on memory modules. Each primitive is a frozen parameter set that writes its own
SPICE subcircuit and Magic Tcl script, and Magic turns the script into GDS with the kit's device generators.
The design is described in doc/ and in the architecture notes that come with the project.

## Commands

| What | Command |
|---|---|
| set-up and main job: netlists, scripts and GDS of every cell in designs/ into build/, and the autozero sequencer's Verilator library for ngspice | `make` |
| tests: unit tests, the sequencer's Icarus testbench, the structure check, then `signoff run signoff/ptat_ref.toml` | `make test` |
| the sequencer's Icarus testbench alone | `make rtl-test` |
| the offset Monte Carlo with N samples at tt, and its report `study/offset_mc.md` (not run by CI) | `make mc N=300` |
| the structure check alone, over the built GDS | `make check-structure` |
| the flicker-noise study of the main pair (not run by CI) | `make study-pair-noise` |
| the block's tempco and supply with the resistor model card's temperature coefficient (not run by CI) | `make study-resistor-tc` |
| sizes from the kit's models into `designs/res_array.toml` and `designs/ptat_ref.toml` (not run by make) | `python -m thermcells.sizing` |
| the resistor array alone, into `designs/res_array.toml` | `python -m thermcells.sizing --resistors-only` |
| the block's operating-point decks (tempco and supply, tempco_mc, psrr, core_start) into `benches/` | `python -m thermcells.decks` |
| the hand sum of VREF's noise terms at tt, from operating points | `python -m thermcells.noise_budget` |
| one bench at one corner on the schematic, after `make` | `signoff sim signoff/ptat_ref.toml offset --corner tt --schematic` |

CI runs `.ci/run` on a clean clone. It installs the Debian packages it needs, makes a virtual environment in
`.venv` with the Python packages, runs `make test` and prints `signoff/pending`.

## Tools the project needs

These come with the machine and are not installed by the project: Python 3.11, Magic and Netgen, ngspice (with
its `vlnggen` script for d_cosim), Icarus Verilog (`iverilog`, `vvp`), Verilator, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. A design is signed off only when the last
line of `signoff run signoff/ptat_ref.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is
on the open list, `signoff/pending`, which CI prints on every run.

## Cells

| Cell | Primitive | Ports |
|---|---|---|
| pnp_array_w3p40l3p40_1to8_d1_w0p5 | 1:8 PNP array, 5x5 with a dummy ring, in a psub guard ring | e1, e8, vss |
| pnp_array_w3p40l3p40_single_d1_w0p5 | one PNP unit for the VREF branch (Q3), 3x3 with a dummy ring, in a psub guard ring | e1, vss |
| res_array_w5p73_l25p44_a8x2b39_7fb6543013_w0p5 | R1 (8 pairs of units in parallel, in series, equal to 4 units) and R2 (39 units) of res_xhigh_po_5p73, common centroid on 5 rows, in a psub guard ring | a0, a1, b0, b1, vss |
| mim_array_17p49_2x8_601ec4eac9_w0p5 | main hold pair, 2 x 5 pF of cap_mim_m3_1 in common centroid, in a psub guard ring | at, ab, bt, bb, vss |
| mim_array_21_1x9_6ef78b4275_w0p5 | the auxiliary amplifier's self-zero capacitor C_a, 9 units of cap_mim_m3_1 (about 8 pF) between dummy columns, in a psub guard ring | at, ab, vss |
| mim_array_10p34_1x1_8ebed71d46_w0p5 | the gate filter's switched capacitor C_s, one 0.22 pF unit between two dummies, in a psub guard ring | at, ab, vss |
| mim_array_15p66_1x4_185732a3d8_w0p5 | the cascode path's filter capacitor, 4 units of cap_mim_m3_1 (2.0 pF) between dummy columns, in a psub guard ring | at, ab, vss |
| gate_cap_20_p18x18_1x12_2896339984_w0p5 | the gate filter's C_g, twelve 20 um MIM units over 18/18 PMOS gates (about 20 pF to vdd) between dummy columns, in an N-well ring | at, vdd |
| current_mirror_p_w3_l20_s3_3x3x3x2_f1_d1_cw5l5_gf34_w0p5 | the core's cascoded PMOS mirror, outputs 3:3:3:2 in common centroid, each unit three 3/20 devices in series, outputs 3 and 4 on the filtered gates, in an N-well ring | g, gf, cas, casf, out1 to out4, vdd |
| diff_pair_p_w10_l4_f8_d1_w0p5 | the main input pair, ABBA over BAAB, in an N-well ring | ga, gb, da, db, s, vdd |
| diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4ss_auxw5l16f8_auxnullw4l4f4ss | the main pair, its nulling pair, the auxiliary pair and the auxiliary nulling pair in one N-well ring, both nulling pairs' sources split | ga to s, null_ga to null_sb, aux_ga to aux_s, auxnull_ga to auxnull_sb, vdd |
| guard_ring_psub_8x6_w0p5_vss_nfet | psub guard ring around one nfet_g5v0d10v5 (W 2 um, L 0.5 um) | d, g, s, vss |
| guard_ring_nwell_8x6_w0p41_vdd_pfet | N-well guard ring around one pfet_g5v0d10v5 (W 2 um, L 0.5 um) | d, g, s, vdd |

The block `ptat_ref` (ports vdd, vss, vref, iptat, vbe, rst, fast, phi1, phi2, xfer, fs1, fs2, tie) is built from these cells at
schematic level; its layout is not drawn yet. `rtl/az_sequencer.v` drives its phase inputs from a 100 kHz clock. The inputs are logic at vdd's level, so a sequencer built from the kit's 1.8 V cells needs level shifters. `doc/ptat_ref.rst` describes it with its simulated figures.

Cell names are made from the parameters, so two sizes of one primitive are two cells. The parameter sets are in
`designs/`. Those that come from the kit's models are written by `python -m thermcells.sizing`, which make never
runs.
