ptat_ref
========

ptat_ref is the bipolar front end of the thermal monitor. Two substrate PNPs at a 1:8 density ratio give
a delta-VBE, and the main amplifier forces it across R1, so the core carries
I0 = (kT/q) ln 8 / R1. A cascoded PMOS mirror copies I0 into Q1, into R1 and Q8, into R2 and Q3 (whose top
is the unfiltered VREF) and, at 2:3, into the IPTAT output. VREF then leaves through an RC filter. This
page describes the block as it stands at schematic level: the core, the main amplifier with its nulling
pair, the bias, the start-up, the filter, and the autozero loop that keeps the main amplifier's offset
nulled (the auxiliary amplifier, its hold capacitors, the hold buffers and switches, and the sequencer
``rtl/az_sequencer.v``). The block's layout comes later.

The netlist is written by ``thermcells/blocks/ptat_ref.py`` from ``designs/ptat_ref.toml``. That file
names every subcell by its own parameter set, so the block is built from the same signed-off cells as
``signoff/ptat_ref.toml`` lists, and holds the sizes of the block's own devices. It is written by
``python -m thermcells.sizing``, which make never runs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Notes
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V; vss is the only net that taps the substrate
   * - vref
     - output
     - about 1.22 V through R_f, for at most 2 pF and at least 1 Gohm
   * - iptat
     - output
     - 2/3 I0, about 1.0 uA at 27 C
   * - vbe
     - output
     - Q1's emitter
   * - rst
     - logic input, vdd level
     - ties both main hold nodes and the self-zero node to href and closes the gate filter's tie; every DC
       bench runs with rst high except tempco_mc
   * - fast
     - logic input, vdd level
     - shorts R_f, closes the gate filter's tie, and with phi2 makes an acquisition phase; for start-up only
   * - phi1
     - logic input, vdd level
     - the auxiliary amplifier self-zeroes
   * - phi2
     - logic input, vdd level
     - the auxiliary amplifier integrates the main input error onto the transfer capacitors
   * - xfer
     - logic input, vdd level
     - the transfer capacitors share their charge with the main hold nodes
   * - fs1, fs2
     - logic input, vdd level
     - the gate filter's sample and share phases; the sequencer drives them with phi1 and phi2
   * - tie
     - logic input, vdd level
     - closes the gate filter's tie with rst low, for the nulled tempco Monte Carlo; low in operation

The sequencer drives rst, fast, phi1, phi2, xfer, fs1 and fs2 from a 100 kHz clock (section "Autozero loop"),
and tie stays low. The inputs are logic at vdd's level. Each drives a local inverter of 5 V devices on vdd,
and a high of 1.8 V leaves both of that inverter's devices on, so the supply current can exceed its limit
while VREF shows nothing. A sequencer built from the kit's 1.8 V standard cells therefore needs level
shifters.

Circuit
-------

**Core.** Q1 and Q8 are ``pnp_array_w3p40l3p40_1to8_d1_w0p5``. Q3 is a single unit in a ring of its own
dummies (``pnp_array_w3p40l3p40_single_d1_w0p5``), because it is matched to nothing. R1 and R2 are
``res_array_w5p73_l25p44_a8x2b39_7fb6543013_w0p5``: units of res_xhigh_po_5p73, 25.44 um long (9.0 kohm),
R1 as eight pairs in parallel joined in series (equal to four units) and R2 as 39 units, in common
centroid on five rows. K is 9.75 as before, and the wide units bring K's sigma from 0.75 % to 0.091 % in
30 samples. The mirror is ``current_mirror_p_w3_l20_s3_3x3x3x2_f1_d1_cw5l5_gf34_w0p5``, outputs Q1, Q8,
VREF and IPTAT, the last two on the gate filter (section "Gate filter"). Each of its units is three 3 by 20 um devices in series, which lowers gm/Id from 5.6 to 2.2
per volt at tt and brings each branch's spread against Q1 to 0.16 to 0.18 % sigma.

**Main amplifier.** The main pair (A on Q1's emitter, B on R1's top) and the nulling pair share one ring
in ``diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4ss_auxw5l16f8_auxnullw4l4f4ss``, with the auxiliary amplifier's
pair and nulling pair. The nulling pair's sources are split, and
each reaches a common tail through 11 narrow res_xhigh_po units (1.62 Mohm), which sets Gm/Gm' near 50.
Both pairs drive an NMOS mirror load of 10 by 20 um devices. The second stage is an NMOS common source of
the load's size with a PMOS current-source load of 7 bias units, the current of one load device, so that
its gate sits at the load's voltage. It drives the mirror gate and is compensated by a 30 um MIM plate
(1.8 pF) in series with a 220 kohm zero resistor, two narrow units of 15 um. With one unit, the form before
the gate filter, the stability bench fell under 45 degrees of phase margin at ss_cold_low with the switched
paths as resistors; the second unit moves the resistor's left-half-plane zero down toward the crossover. The mirror gate must follow vdd, and the current that
then flows through the Miller plate into the second stage's input would otherwise be drawn by an input
error of j w C_C / Gm, 0.47 mV per volt at 1 kHz, which K carries to VREF (47 dB of PSRR at tt). An equal
MIM plate from vdd into the load's diode node feeds that current forward, and the load mirror pulls it out
of the second stage's input, so the error cancels as well as the two plates match. A 50 mV step on vdd
overshoots on the mirror gate by 14 % at tt, 12 % at ss_cold_low and 16 % at ff_hot_high (a transient run
by hand, not committed, on the block before the autozero loop), and moves the unfiltered VREF by at most
6.4 mV.

**Hold nodes.** The nulling inputs sit on the two halves of ``mim_array_17p49_2x8_601ec4eac9_w0p5`` (5 pF
each), tied to href through an NMOS switch each while rst is high. href is a diode of four NMOS bias
diodes fed by four bias units, near 0.93 V, where the hold buffers' PMOS pairs and the auxiliary nulling
pair work.

**Bias.** Two PMOS units (W 4, L 10) form the master, fed from vdd through 36 narrow units (5.3 Mohm),
so a unit carries 0.2 uA at tt and 27 C and the bias follows only the master's VSG over temperature.
The architecture biases the amplifiers from VREF across a resistor. Feeding the master from vdd instead
needs no start-up of its own and keeps the amplifier alive while the core is off. As simulated the bias
grows 1.11 times from -40 to 125 C at tt (1.13 at ss_cold_low, 1.09 at ff_hot_high), and it moves about
1.3 times over the 3.0 to 3.6 V range.
The main tail is 12 units, the nulling tail 2, the second stage 7. One more unit feeds an NMOS diode
whose copy pulls one unit's current through three PMOS of 0.42 by 20 um in series on one gate, and that
gate is the mirror's cascode gate. It leaves the stacked mirror 0.67 V of source-drain voltage at
ss_cold_low, 0.94 V at tt and 1.33 V at ff_hot_high, against 0.48 to 0.66 V for 95 % of its saturated
current.

**Start-up.** A series stack of three 0.42 by 20 um PMOS, about a seventh of a mirror unit, senses the
mirror gate. While the gate sits near vdd it is off, an NMOS sink (a 1:20 copy of the NMOS bias diode,
about 22 nA) holds its drain low, and an NMOS of 0.42 by 4 um behind a local inverter pulls the mirror
gate down. Once
the mirror carries about a third of I0, the sense stack lifts that node, the pull device turns off, and
only the sink's current remains. The first block put the pull in a PMOS with its source on the mirror
gate and its body on vdd. With the stacked mirror that device stalled at ss_cold_low with the gate 1.8 V
up, too high for the mirror to conduct, so the core_start bench ended in the zero-current state from
both ramps. The pull was 1 by 1 um until the autozero loop came: in a mismatch sample of the offset bench, run
while designing and not committed, it pulled the gate far below its operating point, the amplifier threw
it back toward the zero-current state, and the start-up fired again, a cycle that lasted through the run.
The 0.42 by 4 um pull fired once in the same sample.

**Filter.** R_f is 7 narrow units (1.03 Mohm), C_f is 25 MIM plates of 20 um (20.3 pF) over 17 nfet
gates of 20 by 20 um (19.2 pF at 1.2 V), so the pole with R2 is at 2.9 kHz at tt. An NMOS across R_f
shorts it while fast is high. A 10 Mohm R_f was tried for PSRR and noise, and the resistor TC study
turned it down: the 1 Gohm load drops 12 mV across it, and with the card's coefficient that drop moves
by about 5 mV over the range, which read 60 to 68 ppm/C of tempco. R_f stays with the gate filter: once the
mirror gate's noise is filtered, Q3's and R2's white noise and the ripple that the switched paths leave at the
period rate reach VREF through R_f and C_f alone (thermcells architecture, "Budgets", VREF noise). With it, the
card view reads 39.2, 41.8 and 36.7 ppm/C at tt, ss_cold_low and ff_hot_high (study/resistor_tc.md, commit
8d0e025).

Every input drives a local inverter pair, so each switch gets its gate from a buffered copy.

Gate filter
-----------

The substrate PNPs' flicker noise reaches every branch through the mirror gate, so the VREF and IPTAT
branches take their gates from filtered copies: the mirror cell
``current_mirror_p_w3_l20_s3_3x3x3x2_f1_d1_cw5l5_gf34_w0p5`` puts outputs 3 and 4 on gf and casf, while Q1
and Q8 stay on g and cas inside the loop. Both gate nets of each array have their own metal 2 bus on the
same side of the row, and every strap crosses both, so the two are drawn alike.

Each filtered node follows its driven node through a switched capacitor. C_s
(``mim_array_10p34_1x1_8ebed71d46_w0p5``, 0.220 pF to vdd, one for each path) is on the driven node while
fs1 is high and on the filtered node while fs2 is high. Once a 220 us period that is 1.00 Gohm, and with
C_g of 20.4 pF (``gate_cap_20_p18x18_1x12_2896339984_w0p5``, twelve 20 um MIM units over 18 by 18 um PMOS
gates whose channel and well are on vdd) the pole is at 7.8 Hz. casf holds on 2.0 pF of MIM
(``mim_array_15p66_1x4_185732a3d8_w0p5``) to vdd, with its own C_s.

Every switch at gf or casf is a 0.84 by 0.5 um PMOS in an N-well on its path's driven node, with 0.42 um
dummies, gated the other way, on both sides. The two switches of a path are alike, so the charge that one
leaves as it opens is taken back by the other's dummies and its own. Without them a switch's channel
charge, 0.73 fC at tt, would leave 3.3 mV on C_s.

While rst, fast or tie is high each filtered node is tied to its driven node through a switch and seven
narrow units (1.03 Mohm). The switch stands on the driven side. Its gate goes no lower than vss, and g sits
only about 1.25 V up at ss_cold_low, so a switch behind the resistor saw too little gate drive: after
start-up had pulled g down, gf took most of the core_start bench's 300 us to climb back, and the bench
missed its band at ss_cold_low. cas sits near 0.86 V at ss_cold_low, where a PMOS with its gate at vss is
in weak inversion, so the cascode path's tie is well above 1 Mohm at that corner.
Behind the tie C_g is hidden from the loop above about 8 kHz.

The tie is the DC state of every static bench. tempco_mc runs with rst low, and fast would short R_f, so
the tie has an input of its own that the DC benches hold high. Every bench that runs the gate filter sets
gmin to 1e-15: with ngspice's default of 1e-12 across every junction, an off switch would leak (vdd - g)
times it, which the kit's models do not give.

The stability bench breaks the core loop at the main pair's inputs. Each input takes its DC from its core node
through 1 MH, input A is held at AC ground, and input B is driven through 1 uF. The bench runs once with the
tie closed and once on a copy of the netlist in which each switched path is a resistor of T / C_s (C_s read at
the corner) and the tie is open. The psrr bench runs ``benches/psrr.sp``, which gives -20 log10 of VREF over a
small signal on vdd with the filter in, on the same two netlists and takes the lower figure. The figures below
are from ``signoff run signoff/ptat_ref.toml`` in ``.ci/run`` on a clean clone at commit 8d0e025, on the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_low
     - ff_hot_high
     - Row
   * - phase margin, tied / as resistors
     - 67.8 / 62.8 deg
     - 75.3 / 71.3 deg
     - 60.4 / 54.0 deg
     - phase_margin (stretch), at least 45
   * - gain margin, tied / as resistors
     - 17.1 / 16.1 dB
     - 16.9 / 16.2 dB
     - 16.7 / 15.2 dB
     - gain_margin (stretch), at least 10
   * - crossover, tied / as resistors
     - 210 / 228 kHz
     - 187 / 202 kHz
     - 220 / 240 kHz
     - 0.86 of the hand figure at tt (goal 0.667 to 1.5)
   * - PSRR at 1 kHz, tied / as resistors
     - 63.8 / 80.8 dB
     - 66.9 / 79.9 dB
     - 64.6 / 80.1 dB
     - psrr_1k, at least 50
   * - core_start, 1 us ramp
     - 0.005 %
     - 0.053 %
     - 0.000 %
     - core_start (stretch), within 0.5 %
   * - start-up, offset at the main input alone: the largest of none and +-3.01 mV
     - 204.5 us
     - 255.3 us
     - 161.5 us
     - startup (stretch), at most 100 us
   * - loop check, largest difference from (1 - g)^n
     - 7.22 %
     - 19.40 %
     - 19.39 %
     - loop_hand (stretch), at most 20 %

With the paths as resistors C_g is hidden from the loop entirely, and the loop's crossover is higher than with
the tie, where C_g still loads g through 1 Mohm. The PSRR figures are the schematic's. There PSRR is lower
with the tie closed, because the filtered gates then follow g instead of holding on C_g to vdd. With the
cells' extracted views PSRR is lower, and it is lower with the paths open, as in operation, than tied. Most
of the loss comes from the gate_cap cell's extracted view, which couples gf to the substrate as well as to
vdd, so gf no longer follows vdd fully while it holds.

As built, the block fails the drift row at 125 C. After fast falls, the normal periods remove what acquisition
left and move g by millivolts. gf and casf follow g only through the switched paths onto C_g, with the gate
pole's time constant of about 20 ms, and VREF follows gf - g about one to one. VREF therefore keeps settling
for tens of milliseconds after start-up, and for longer in a part with mismatch. The block has no settling
phase or ready output yet from which the row could be held (``ptat_ref:spec:vref_drift``).

Autozero loop
-------------

**Auxiliary amplifier.** A PMOS pair of 5 by 16 um, four fingers a side, on a 4-unit tail, senses Q1's
emitter against aux_in, which a switch puts on R1's top in phi2 and on Q1's emitter otherwise. PMOS
cascodes (4 by 2 um, gates on vss) and an NMOS mirror of 20 by 20 um devices with 8 by 10 um cascodes
load it. Its output sits on the self-zero node in phi1 and on the transfer capacitors in phi2, some
hundreds of mV apart, and that difference over the gain is left at its input; with the mirror's devices
stacked on one gate instead (a run while designing, not committed) it was the largest part of the
residual offset. The NMOS cascodes' gate is vcn, a 1 by 20 um diode fed by two bias units, which leaves
the lower devices about 0.25 V and the output a high-gain range from about 0.4 V up to about 1.45 V, below
the PMOS cascodes' sources. While the boost runs, 12 more units join the diode, in the tail's ratio, or
the lower devices would leave saturation at seven times the current. Switching the cascodes' gate to the
mirror's diode node instead, the first form, left the boosted amplifier an offset that two acquisition
periods could not remove at ff_hot_high.

**Self-zero.** In phi1 the output closes onto ca, the 9-unit MIM array
``mim_array_21_1x9_6ef78b4275_w0p5`` (about 8 pF), which drives the auxiliary nulling pair (4 by 4 um,
sources split, each through 112 narrow units, 16.5 Mohm, to a 2-unit tail) against hold_b. A_a, the ratio
of the two pairs' transconductances, is about 120, so ca lies A_a times the amplifier's own offset from
hold_b and must stay inside the output range. A tail for each side with one resistor between the sources,
the first form, turned the tails' mismatch into an offset that ca had to make up as well; with it and
8 by 20 um load devices, ca fell below the range in a few samples of a long Monte Carlo run while
designing (not committed), whose residual offset then lay beyond the row's limit. In reset ca is tied to href with the hold nodes, where the nulling pair is
balanced.

**Discrete update.** In phi2 the output integrates onto C_i (one 11 um MIM square, 0.25 pF, C_h / 20) and
C_x (PMOS gate over a channel on vdd, which moves about 1 % over the corners), both preset to buf_a, the
unity-gain copy of hold_a, while phi1 or rst is high. In xfer a T-switch shares C_i with hold_a; its
middle node sits on buf_a while it is open. Side B is drawn alike, with its C_i preset to href: only side A
is inside the loop, and a preset from side B's buffer would pump that buffer's offset onto hold_b every
period. Outside phi1 and phi2 the output is parked on buf_a. The buffers are 5-transistor PMOS-input
followers of 8 by 4 um on one bias unit.

**Acquisition.** While fast is high, phi2 also closes the T-switches, so the amplifier integrates straight
onto C_h, and 24 more bias units join its tail (the boost), which the sizing code holds under g = 1.5.

**Sequencer.** ``rtl/az_sequencer.v`` counts a 100 kHz clock. After the power-on reset it holds rst and
fast for 2 clocks, runs two acquisition periods of 9 clocks (phi1 2, gap 1, phi2 3, gap 1, xfer 1, gap 1)
with fast high, and then normal periods of 22 clocks (phi1 9, gap 1, phi2 9, gap 1, xfer 1, gap 1). make
builds it for ngspice's d_cosim with Verilator (``ngspice vlnggen``, no -march), and ``make rtl-test``
runs its Icarus testbench, which checks the order, the gaps, the period, the start-up sequence and a reset
in mid-period, and fails on the planted phase_overlap fault.

**Loop model.** ``thermcells/autozero.py`` reads, at each corner, the main input error moved by a volt on
hold_a (de/dh, about -0.019), the auxiliary transconductance Ga, its boosted value and its nulling
transconductance from operating points of the block with its hold nodes held, and the capacitors from
the kit's devices. g = Ga |de/dh| T2 C_i / ((C_i + C_x) (C_i + C_h)) with T2 = 90 us, and the update is
e(n+1) = (1 - g) e(n). The sizing code sets C_x's width for g = 0.415 at tt and writes the figures into
the head of ``designs/ptat_ref.toml``: g is 0.415 at tt, 0.358 at ss_cold_low and 0.491 at ff_hot_high;
with C_h / 10 it is 2.50 to 3.45, and the model's error then grows from period to period; the acquisition
g is 0.71 to 0.84. C_a A_a at 125 C is 869 to 981 pF, but the amplifier's output current noise is 10 to
15 times 4kT Ga in power, so the self-zero sample is 8.1 to 9.0 uV against 3 uV
(``thermcells:miss:aux_self_zero_sample``).

**Benches.** The offset bench runs reset, the start-up sequence and ten normal periods from a 10 us supply
ramp with the sequencer in the run, and averages the main input's gap over the gap after the tenth xfer.
The startup bench runs the same circuit with no added offset and with plus and minus 3.01 mV (the pair
Monte Carlo's abs(mean) + 3 sigma) in series with the main input, and prints the last time VREF lies
outside 0.5 % of its final value. Its figures hold for an offset at the main input alone. In a part with
mismatch, acquisition leaves about the auxiliary amplifier's own offset at the main input, and VREF reaches
the 0.5 % band only as the gate filter settles, tens of milliseconds after power-up. The loop_check bench
steps a 0.25 mV source at the main input with the fifth normal period's phi1, once what acquisition left has
mostly gone, and compares the error left after each of the next four periods, less that of a run without the
step, with (1 - g)^n for the model's g.
``make mc N=300`` runs the offset bench with 300 samples and writes ``study/offset_mc.md``.

The figures below are from ``signoff run signoff/ptat_ref.toml`` in ``.ci/run`` on a clean clone at commit
2ac3c63, on the schematic, except the 300-sample line, which is ``study/offset_mc.md``. The run at 2c0d4f2,
which changed only the sign-off configuration, gave the same largest figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_low
     - ff_hot_high
     - Row
   * - residual offset, abs(mean) + 3 sigma, 30 samples
     - 89.1 uV
     -
     -
     - vos_residual, at most 300 uV
   * - the same, 300 samples (``make mc N=300``)
     - 81.2 uV
     -
     -
     -
   * - start-up, offset at the main input alone: the largest of none and +-3.01 mV
     - 196.1 us
     - 226.7 us
     - 508.8 us
     - startup (stretch), at most 100 us
   * - start-up with no added offset
     - 106.4 us
     - 115.6 us
     - 195.5 us
     -
   * - loop check, largest difference from (1 - g)^n
     - 8.48 %
     - 17.07 %
     - 14.82 %
     - loop_hand, at most 20 %
   * - g, from the loop check's transient and from the model
     - 0.403, 0.415
     - 0.332, 0.358
     - 0.474, 0.491
     - 0.35 to 0.5 (``thermcells:miss:loop_g_transient_ss``)

Sizing
------

The figures of this section are written by ``python -m thermcells.sizing`` into the head of
``designs/ptat_ref.toml``. The sizing code runs the kit's PNPs with an ideal amplifier and mirror over
-40 to 125 C and finds K for two views of R1 and R2. As simulated the resistors have no temperature
coefficient, and with the card's coefficient (tc1 of about -2470 ppm/C, taken from the model card) R1 and
R2 are plain resistors with it.

.. list-table::
   :header-rows: 1

   * - View
     - Best K
     - Tempco at best K
     - Tempco at K = 9.75
   * - as simulated
     - 9.915
     - 18.9 ppm/C
     - 33.9 ppm/C
   * - card's coefficient
     - 9.520
     - 11.2 ppm/C
     - 35.0 ppm/C

R1 equals four units, so K moves in steps of 0.25, and 39/4 is the step nearest the mean of the two
optima. The resistor TC study (study/resistor_tc.md) gives the block's own figures in both views. The
same code gives I0 = 1.494 uA, the bias unit's resistor, the degeneration (Gm 22.95 uS, Gm' 0.444 uS,
Gm/Gm' 51.7), the filter's units and the start-up's sink.

It also gives the gate filter's figures and the core loop's crossover by hand, at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - C_s for 1 Gohm at one sample a 220 us period
     - 0.220 pF
     - T / R_eq
   * - C_s as drawn, one 10.34 um MIM unit
     - 0.220 pF, 1.00 Gohm
     - the kit's MIM model
   * - C_g as drawn
     - 20.4 pF
     - the gate_cap cell's netlist at the mirror gate's level, 1.47 V
   * - gate pole
     - 7.80 Hz
     - C_s / (2 pi T C_g)
   * - a switch's channel charge, 0.84 by 0.5 um
     - 0.73 fC
     - W L Cox (V_SG - V_T), Cox and V_T from the kit
   * - q / C_s, a lone switch with no dummies
     - 3.33 mV
     -
   * - core loop crossover
     - 244 kHz
     - Gm gm_b R1 / (2 pi C_C), gm_b of one mirror branch at I0

The crossover by hand takes the main pair's Gm as the integrator's gain into C_C and one mirror branch's gm
(3.37 uS, three stacks at I0): a change of the mirror gate moves the Q1 and Q8 branches alike, and the
pair sees only the part across R1, since both emitters carry I0 and have the same r_e.

Budgets and simulated figures
-----------------------------

The figures below are from ``signoff run signoff/ptat_ref.toml`` at commit f0725bd, on the schematic (the
block has no layout yet), with the architecture's first-cut budget beside them. They predate the autozero
loop. In the run at commit 2ac3c63, with the loop, the supply current is 12.52 to 19.67 uA over the corners
(the largest at ff_hot_high), the VREF tempco at most 35.42 ppm/C, and the tempco over mismatch at most
56.41 ppm/C (ss_cold_low). Section "Gate filter" gives PSRR.

.. list-table:: VREF temperature coefficient, reset mode, filter in, no mismatch
   :header-rows: 1

   * - Corner
     - Budget
     - Simulated
     - Limit
   * - tt
     - 38 ppm/C
     - 34.2 ppm/C
     - 60 ppm/C
   * - ss_cold_low
     - 38 ppm/C
     - 35.4 ppm/C
     - 60 ppm/C
   * - ff_hot_high
     - 38 ppm/C
     - 33.1 ppm/C
     - 60 ppm/C

**Over mismatch.** The tempco_mc bench runs 30 seeded samples at every corner with every device's
mismatch on. Autozero corrects only the amplifier, so the bench nulls the amplifier's offset with an
integrator of its own that drives the hold nodes apart about Q1's emitter until the main pair's inputs
agree (within 30 uV; the largest gap accepted in the run below was 1.0 uV), and rst is low so that only that
source holds them. The grid is 15 C, which reads the bow of VREF at most about 0.2 ppm/C low.

.. list-table:: VREF tempco over mismatch, mean + 3 sigma of 30 samples
   :header-rows: 1

   * - Term
     - Budget
     - Simulated or from the cells' rows
   * - nominal (the samples' mean at tt)
     - 38 ppm/C
     - 34.9 ppm/C
   * - K, 3 sigma
     - 9 ppm/C (sigma 0.2 %)
     - 2.6 ppm/C (sigma 0.091 %, res_spread, at 9.66 ppm/C per 1 %)
   * - mirror, 3 sigma
     - 13 ppm/C (0.27 % each)
     - 5.3 ppm/C (0.161 % VREF and 0.177 % Q8 branch, mirror_spread rows)
   * - PNPs, 3 sigma
     - 5 ppm/C (IS alone)
     - 21.8 ppm/C by hand (pnp_tc_hand); 20.3 ppm/C from the Monte Carlo, whose sigma falls from 6.92 to
       1.44 ppm/C with their mismatch off
   * - mean + 3 sigma (limit 60)
     - 55 ppm/C
     - 55.2 ppm/C tt, 57.1 ppm/C ss_cold_low, 53.1 ppm/C ff_hot_high (sigma 6.76 ppm/C at tt)

The budget missed the largest term. The kit's PNP card puts a unit's IS mismatch on its xti as well
(xti = 5 (1 + mm)), so a unit's VBE moves by -VT mm (1 + 5 ln(T / 303 K)), about eight times as much
between -40 and 125 C as the IS term alone. The nominal curve at tt peaks at 15 C and falls to its least
at 125 C, and the box moves with a change between those two temperatures. The tempco bench reads both
from its own sweep and gives the hand figures tc_per_pct (9.66 ppm/C per 1 % of K or of the VREF branch)
and pnp_tc_hand (7.28 ppm/C of sigma, times K + r_e / R1 from the operating point at 27 C). The goal
vref_tc_mc_sigma_over_hand holds the Monte Carlo's sigma at tt against the four hand terms in quadrature:
6.76 against 7.57 ppm/C, a ratio of 0.89 within its 0.6 to 1.6. The row at 57.1 ppm/C leaves 2.9 ppm/C of
margin. A Q1 of four units against a Q8 of 32 would halve the PNPs' term at the same density ratio.

The figure for the sigma without the PNPs' mismatch comes from the same 30 samples run outside CI with
mult = 1e8 on every PNP instance, which the card uses only to scale the mismatch, on the netlist of
commit 293f49e.

.. list-table:: Supply current
   :header-rows: 1

   * - Part
     - Budget at 27 C
     - Sizing at tt, 27 C
   * - Q1 and Q8 branches
     - 3.0 uA
     - 2.99 uA
   * - VREF branch
     - 1.5 uA
     - 1.49 uA
   * - IPTAT
     - 1.0 uA
     - 1.00 uA
   * - main amplifier (both tails and the second stage)
     - 3.5 uA
     - 4.2 uA
   * - bias master, cascode bias and start-up
     - 0.5 uA
     - 0.82 uA
   * - auxiliary amplifier and buffers
     - 2.0 uA
     - not built
   * - total
     - 11.5 uA
     - 10.50 uA (simulated 10.63 uA)

The supply bench gives the largest current over -40 to 125 C as 12.80 uA at tt, 10.47 uA at ss_cold_low
and 15.96 uA at ff_hot_high, against a limit of 25 uA. A unit test holds the simulated current at tt,
3.3 V and 27 C to the sizing's sum within 15 %. The start-up's sink draws at most 25.0 nA at tt,
16.5 nA at ss_cold_low and 37.7 nA at ff_hot_high once the core runs, under 50 nA.

**Noise.** The noise bench (``thermcells/noise.py``, run by signoff as a command) copies the netlist
under test with a current source across every res_xhigh_po instance that carries the thermal noise of an
ideal resistor equal to its body, because ngspice gives the body none, and runs .noise of VREF from
10 Hz to 100 kHz in reset with the filter in. It gives the part with autozero stopped, 112.9 uVrms at
tt, 113.9 at ss_cold_low and 109.9 at ff_hot_high, against 60 uVrms for the whole figure. The row
is missed, and the part that the stored correction adds in cycling is not in it yet.

.. list-table:: VREF noise terms at tt, by hand from operating points (``python -m thermcells.noise_budget``)
   :header-rows: 1

   * - Source
     - Budget
     - Hand, 10 Hz to 100 kHz
   * - Q1 flicker
     - not budgeted
     - 80.9 uVrms
   * - Q8 flicker
     - not budgeted
     - 61.5 uVrms
   * - Q3 flicker
     - not budgeted
     - 7.9 uVrms
   * - main amplifier, thermal
     - 341 nV/rtHz before the filter
     - 25.6 uVrms
   * - R1 thermal
     - 238 nV/rtHz
     - 16.6 uVrms
   * - Q1 and Q8 shot
     - 166 nV/rtHz
     - 11.5 uVrms
   * - mirror current noise
     - 200 nV/rtHz
     - 8.7 uVrms
   * - R2 and Q3 shot
     - 80 nV/rtHz
     - 5.1 uVrms
   * - filter resistor
     - 12 uVrms (kT/C)
     - 8.7 uVrms
   * - main pair and load flicker
     - 15 uVrms
     - not in the hand sum
   * - with autozero stopped
     - 49 uVrms
     - 107.9 uVrms hand, 112.9 uVrms simulated

``tests/test_noise_budget.py`` holds the bench at tt to the hand sum within 0.6 to 1.6 (112.9 against
107.9 uVrms). The substrate
PNPs' flicker noise dominates: the kit's card gives them kf = 4.9e-11 and af = 1.3 on the base current,
which puts Q1's VBE noise at 107 nV/rtHz at 1 kHz against 12 nV/rtHz of shot noise, and the core
multiplies delta-VBE's noise by K + r_e / R1 = 10.2. Neither budget of the architecture held it. The
worst corner read 124.2 uVrms with the first load, 95.0 with a 10 Mohm R_f, 86.7 with that and the 10 by
20 um load, and 77.3 with 30 Mohm: a larger R_f lowers the flicker only as the logarithm of the pole, and
the resistor TC study turned the larger resistors down. With R_f back at 1.03 Mohm and the 10 by 20 um
load it reads 113.9. The row needs a smaller noise gain (a larger PNP ratio) or chopping of the PNPs,
which is a change of the architecture.

.. list-table:: Headroom at ss_cold_low (ss, 3.0 V, -40 C), from an operating point of the schematic
   :header-rows: 1

   * - Path
     - Budget
     - Simulated
   * - mirror stack, source to drain
     - 0.25 V
     - 0.67 V (0.48 V for 95 % of its saturated current)
   * - cascode, Q1 branch
     - 0.25 V
     - 1.52 V
   * - cascode, VREF branch
     - 0.25 V
     - 1.11 V
   * - cascode, IPTAT branch at 1.0 V
     - 0.25 V
     - 1.33 V
   * - main tail
     - 0.25 V
     - 0.80 V
   * - nulling tail
     -
     - 0.56 V
   * - mirror gate
     - 1.6 to 2.7 V over all corners
     - 1.25 V here, 1.46 V at tt, 1.56 V at ff_hot_high

The stack needs a larger VSG than the first mirror, so the gate now sits below the architecture's range.
The second stage's NMOS holds it there with 1.25 V across it.

Start-up
--------

The core_start bench ramps vdd from 0 V in 1 us and in 1 ms with rst and fast high, and compares VREF
300 us after the ramp with the block's operating point in the same mode. The largest error over the
three corners and both ramps is -0.0017 % (tt), against a band of 0.5 %, and IPTAT ends on its DC value in
every run. The bench integrates with Gear's method, because the trapezoidal rule rang on the IPTAT output
from one step to the next.

Faults
------

``tests/faults/pnp_ratio_1to7.patch`` sets the block's PNP array to 1:7. In the fault's run the VREF
tempco reads 127.1 ppm/C at tt, 128.8 ppm/C at ss_cold_low and 125.6 ppm/C at ff_hot_high, so the vref_tc row
fails as it must. The ideal-amplifier estimate was about 127 ppm/C.

Operating points
----------------

The kit's sky130 models are read with ngspice's hsa behaviour, under which every temperature of a sweep
is solved from the start, and the body of res_xhigh_po is a behavioural resistor whose value turns
negative at hundreds of volts. An operating point found from the start can therefore stop with a node
that sees only resistor bodies far outside the supply (R1's far end at -5e8 V, the compensation node at
-2e6 V, a nulling tail at -168 V). Three measures keep the DC benches on physical solutions:

- the block's own narrow resistors are written as one device of the summed length of their units, which
  is what LVS compares after merging series units, so they have no inner nodes;
- the nulling sources, the nulling tail and the compensation node each carry the drain junction of an off
  device, which bounds them to a diode past the rails;
- each deck (written by ``python -m thermcells.decks`` from one solve loop) solves each point by gmin
  stepping, then source stepping, then a transient from a 10 us supply ramp (tempco_mc tries Newton with
  source stepping first), and takes the first solution in which every node listed lies within 0.75 V of
  the rails, the amplifier's inputs agree (within 1 mV, or 30 uV with the nulling source) and R_f drops
  under 14 mV. They print how many tries were refused (dc_retries) and withhold the figure if a point is
  never solved or IPTAT falls under 0.3 uA at any point.

A physical zero-current state is not refused by these checks, so it still fails the bench.
