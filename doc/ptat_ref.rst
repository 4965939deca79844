ptat_ref
========

ptat_ref is the bipolar front end of the thermal monitor. Two substrate PNPs at a 1:8 density ratio give
a delta-VBE, and the main amplifier forces it across R1, so the core carries
I0 = (kT/q) ln 8 / R1. A cascoded PMOS mirror copies I0 into Q1, into R1 and Q8, into R2 and Q3 (whose top
is the unfiltered VREF) and, at 2:3, into the IPTAT output. VREF then leaves through an RC filter. This
page describes the block as it stands at schematic level: the core, the main amplifier with its nulling
pair held in reset, the bias, the start-up and the filter. The auxiliary amplifier, the hold switches
and the sequencer come later, and so does the block's layout.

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
     - input
     - ties both main hold nodes to Q1's emitter; every bench so far runs with rst high
   * - fast
     - input
     - shorts R_f, for start-up only

phi1, phi2 and xfer are added with the autozero loop.

Circuit
-------

**Core.** Q1 and Q8 are ``pnp_array_w3p40l3p40_1to8_d1_w0p5``. Q3 is a single unit in a ring of its own
dummies (``pnp_array_w3p40l3p40_single_d1_w0p5``), because it is matched to nothing. R1 (4 units) and R2
(39 units) are the interleaved ``res_array_l6p06_a4b39_5c51e51893_w0p5``, so K = 9.75. The mirror is the
5-row common-centroid ``current_mirror_p_w5_l20_3x3x3x2_f1_d1_r5_c5_w0p5``, outputs Q1, Q8, VREF and IPTAT.

**Main amplifier.** The main pair (A on Q1's emitter, B on R1's top) and the nulling pair share one ring
in ``diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4ss_auxw4l2f2``. The nulling pair's sources are split, and
each reaches a common tail through 11 narrow res_xhigh_po units (1.62 Mohm), which sets Gm/Gm' near 50.
Both pairs drive an NMOS mirror load. The second stage is an NMOS common source of the load's size with a
PMOS current-source load of 7 bias units, the current of one load device, so that its gate sits at the
load's voltage and the systematic offset stays near 2 uV. It drives the mirror gate and is compensated by
a 30 um MIM plate (1.8 pF) in series with a 110 kohm zero resistor. The auxiliary pair is in the cell but
tied off to vdd until the autozero loop is built.

**Hold nodes.** The nulling inputs sit on the two halves of ``mim_array_17p49_2x8_601ec4eac9_w0p5`` (5 pF
each), tied to Q1's emitter through an NMOS switch each while rst is high.

**Bias.** Two PMOS units (W 4, L 10) form the master, fed from vdd through 36 narrow units (5.3 Mohm),
so a unit carries 0.2 uA at tt and 27 C and the bias follows only the master's VSG over temperature.
The architecture biases the amplifiers from VREF across a resistor. Feeding the master from vdd instead
needs no start-up of its own and keeps the amplifier alive while the core is off. As simulated the bias
grows 1.11 times from -40 to 125 C at tt (1.13 at ss_cold_low, 1.09 at ff_hot_high, from the master's
voltage across the flat resistor), and it moves about 1.3 times over the 3.0 to 3.6 V range, which reaches
VREF only through the amplifier's offset. With the card's coefficient on the resistor it would grow about
1.4 times from 27 to 125 C, as a current from VREF across the same resistor would.
The main tail is 12 units, the nulling tail 2, the second stage 7. One more unit feeds an NMOS diode
whose copy pulls one unit's current through two long PMOS in series (W 1, L 20 each), and their gate is
the mirror's cascode gate, about 1.4 to 1.5 V below vdd.

**Start-up.** A PMOS copy of a mirror unit senses the mirror gate. While the gate sits near vdd it is off,
an NMOS sink (a 1:20 copy of the NMOS bias diode, about 22 nA) holds its drain low, and a PMOS pulls the
mirror gate down. Once the core conducts, the sense device lifts that node to vdd, the pull device turns
off, and only the sink's current remains. The bias does not depend on the core, so the amplifier is alive
in the zero-current state, where it sees Q1's emitter above R1's top by (kT/q) ln 8 and pulls the mirror
gate down as well.

**Filter.** R_f is 7 narrow units (1.03 Mohm), C_f is 25 MIM plates of 20 um (20.3 pF) over 17 nfet
gates of 20 by 20 um (19.2 pF at 1.2 V), so the pole with R2 is at 2.9 kHz at tt. An NMOS across R_f
shorts it while fast is high.

Every input drives a local inverter pair, so each switch gets its gate from a buffered copy.

Sizing
------

The figures of this section are written by ``python -m thermcells.sizing`` at commit e85d781 into
the head of ``designs/ptat_ref.toml``. The sizing code runs the kit's PNPs with an ideal amplifier and mirror over -40 to 125 C and finds K for
two views of R1 and R2. As simulated the resistors have no temperature coefficient, and with the card's
coefficient (tc1 of about -2470 ppm/C, taken from the model card) R1 and R2 are plain resistors with it.

.. list-table::
   :header-rows: 1

   * - View
     - Best K
     - Tempco at best K
     - Tempco at K = 9.75
   * - as simulated
     - 9.913
     - 18.7 ppm/C
     - 33.6 ppm/C
   * - card's coefficient
     - 9.520
     - 11.2 ppm/C
     - 35.0 ppm/C

The grid of R1 (4 units) gives K in steps of 0.25, and 39/4 is the step nearest the mean of the two
optima. A unit test checks each optimum against the slope ratio of its two ends, because the box is least
when VREF is equal at -40 and 125 C. The same code gives I0 = 1.494 uA, the bias unit's resistor, the
degeneration (Gm 22.95 uS, Gm' 0.444 uS, Gm/Gm' 51.7), the filter's units and the start-up's sink.

Budgets and simulated figures
-----------------------------

The figures below are from ``signoff run signoff/ptat_ref.toml`` at commit 1e56025, on the schematic (the
block has no layout yet), with the architecture's first-cut budget beside them. The headroom table comes
from an operating point of the same netlist at ss_cold_low.

.. list-table:: VREF temperature coefficient, reset mode, filter in, no mismatch
   :header-rows: 1

   * - Corner
     - Budget
     - Simulated
     - Limit
   * - tt
     - 38 ppm/C
     - 33.9 ppm/C
     - 60 ppm/C
   * - ss_cold_low
     - 38 ppm/C
     - 35.4 ppm/C
     - 60 ppm/C
   * - ff_hot_high
     - 38 ppm/C
     - 32.6 ppm/C
     - 60 ppm/C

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
     - 10.50 uA (simulated 10.61 uA)

The supply bench gives the largest current over -40 to 125 C as 12.79 uA at tt, 10.46 uA at ss_cold_low
and 15.94 uA at ff_hot_high, against a limit of 25 uA. A unit test holds the simulated current at tt,
3.3 V and 27 C to the sizing's sum within 15 %. The same bench reads the start-up's sink: its largest
current over the sweep is 25.0 nA at tt, 16.5 nA at ss_cold_low and 37.7 nA at ff_hot_high, under the 50 nA that the
start-up may draw once the core runs (the sizing gives 22.1 nA at tt and 27 C).

.. list-table:: Headroom at ss_cold_low (ss, 3.0 V, -40 C), from an operating point of the schematic
   :header-rows: 1

   * - Path
     - Budget
     - Simulated
   * - mirror device, source to drain
     - 0.25 V
     - 0.29 V
   * - cascode, Q1 branch
     - 0.25 V
     - 1.91 V
   * - cascode, VREF branch
     - 0.25 V
     - 1.49 V
   * - main tail
     - 0.25 V
     - 0.80 V
   * - nulling tail
     -
     - 0.56 V
   * - mirror gate
     - 1.6 to 2.7 V over all corners
     - 1.58 V here, 2.29 V at ff_hot_high

The mirror's own bench sets its outputs 1 V below the cascode gate. In the block its devices keep 0.29 V
at ss_cold_low and 0.60 V at ff_hot_high.

Start-up
--------

The core_start bench ramps vdd from 0 V in 1 us and in 1 ms with rst and fast high, and compares VREF
300 us after the ramp with the block's operating point in the same mode. The largest error over the
three corners and both ramps is -0.050 % (ss_cold_low, 1 ms ramp), against a band of 0.5 %, and IPTAT
ends on its DC value in every run. The bench integrates with Gear's method, because the trapezoidal rule
rang on the IPTAT output from one step to the next.

Faults
------

``tests/faults/pnp_ratio_1to7.patch`` sets the block's PNP array to 1:7. In the fault's run the VREF
tempco reads 126.7 ppm/C at tt, 128.6 ppm/C at ss_cold_low and 125.0 ppm/C at ff_hot_high, so the
vref_tc row fails as it must. The ideal-amplifier estimate was about 127 ppm/C.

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
- the tempco and supply decks solve each temperature by gmin stepping, then source stepping, then a
  transient from a 10 us supply ramp, and take the first solution in which every node listed lies within
  0.75 V of the rails, the amplifier's inputs agree within 1 mV and R_f drops under 10 mV. They print how
  many tries were refused (dc_retries) and withhold the figure if a point is never solved or IPTAT falls
  under 0.3 uA at any point.

A physical zero-current state is not refused by these checks, so it still fails the bench.
