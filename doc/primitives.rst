Primitives
==========

Every primitive is a frozen parameter set in ``thermcells/primitives/``. It names its cell from its
parameters, writes a SPICE subcircuit with the kit's device names, and writes a Magic Tcl script that
places the kit's devices with Magic's own generators and draws our wiring, rings and port labels.
``make`` runs the scripts and leaves the GDS in ``build/gds/``.

One cell name stands for one parameter set. Every parameter that changes the netlist or the layout is in
the name, and a pattern of units enters it as the first ten hex digits of its SHA-256, so
``res_array_w5p73_l25p44_a8x2b39_7fb6543013_w0p5`` is R1 and R2 of 5.73 by 25.44 um units in one
particular order. A parameter that draws nothing in a given set, such as the cascode length of a mirror
without a cascode, is set to one fixed value, so that equal layouts have equal parameter sets. The package refuses a second,
unequal parameter set under a name that is already taken, wherever in the process it is made.

Guard ring
----------

A ring is one closed loop of tap, licon, li, mcon and metal 1 around an inner box. The psub style
uses p-tap and ties to vss. The nwell style uses n-tap with N-well under the ring and over the
whole inner box, so that PMOS devices can be placed inside. Its well overlaps the tap by 0.33 um,
because Magic treats the tap as a 3.3 V one as soon as the well holds a g5v0d10v5 device.

The contact rows sit on the centre line of the ring. Along the top and bottom they run into the
corners, and the side rows stop 0.2 um short of them, so Magic fills each row on its own and no
corner is left without cuts, whatever the ring width.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Refused
   * - style
     - ``psub`` or ``nwell``
     - any other name
   * - inner_width, inner_height
     - the box the ring encloses, in um
     - under 1 um, off the 5 nm grid
   * - width
     - ring width, in um (default 0.5)
     - under 0.41 um, off a 10 nm grid
   * - net
     - the net the ring ties (default vss or vdd)
     - not a plain name
   * - sample
     - place one transistor (W 2 um, L 0.5 um) in the middle, with its body on the ring
     - an inner box under 5 um

A ring on its own has no device, and signoff's LVS refuses an analog cell without one, so the
rings that are signed off alone hold a sample transistor: an nfet_g5v0d10v5 in the psub ring and a
pfet_g5v0d10v5 in the nwell ring, with ports d, g and s.

PNP array
---------

The array holds one unit of pnp_05v5_W3p40L3p40 (Q1, port e1) in the middle of a 3x3 centroid and
up to eight neighbours (Q8, port e8). A ratio under 8 leaves the unused neighbours as dummies,
starting from the corners. One or more rings of dummies surround the centroid, so the default
array is 5x5, and a psub guard ring abuts the outer collector taps.

The kit steps its device at 6.44 um, so neighbouring collector taps abut and every collector is on
one net. Each device has li straps from its base ring to its collector ring on both sides, and a
dummy has two more from its emitter to its base, so every terminal of a dummy is on vss. The e8
emitters are joined by a metal 2 loop through the eight neighbours, and Q1 leaves on metal 3,
both at the top edge. Each lead has its mirror images about both centre lines of the array, so
that every unit of a group sees the same metal over it. e1's metal 3 is a cross over the four edge
units of Q8 out to the ring, and e8's lead at the top left corner has a twin at each other corner.

A ratio of 0 draws one unit alone, with no Q8, in the middle of its rings of dummies, so one ring
gives 3x3 devices in all. The core's Q3, which carries the VREF branch's current and is matched to
neither Q1 nor Q8, is such a cell (``pnp_array_w3p40l3p40_single_d1_w0p5``). Its e1 leaves on a
single metal 3 lead up to the top edge, with no mirror images, because there is no group to match.
Its ports are e1 and vss.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - e1
     - emitter of Q1 (metal 3, top edge)
   * - e8
     - emitters of the Q8 units (metal 2, top edge), absent for a ratio of 0
   * - vss
     - bases, collectors, dummies and the guard ring (metal 1 ring)

Resistor array
--------------

The array holds strips of one res_xhigh_po device, all of one length, on one or more rows, in the order
that a pattern string gives row by row. Rows are separated by ``/`` and the first row is drawn at the top.
Each capital letter is a resistor and D is a dummy, which may only stand at the ends of a row. Every row
starts and ends with a dummy, and every resistor must have its centroid on the middle of the array, across
and down. A resistor can have its units joined in parallel groups, which is how the core's R1 stays equal to
4 units while it grows to 16 of them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Refused
   * - unit_width
     - the strip width in um, which picks the kit device: 0.35, 0.69, 1.41 (default), 2.85 or 5.73
     - any other value
   * - unit_length
     - the body length in um
     - under 0.5 or over 100 um, off a 10 nm grid
   * - pattern
     - rows of letters, such as ``DBAABD/DABBAD``
     - rows of unequal length, a row without resistors, a dummy inside a row, more than two resistors, a
       resistor off the middle, a pattern that the channels cannot route (below)
   * - parallel
     - the units in each parallel group of a resistor, as ``{A = 2}`` (default: none)
     - a count under 1 or not whole, a letter that the pattern does not hold, a row whose units of that
       resistor do not make whole groups
   * - ring_width
     - the psub guard ring's width in um (default 0.5)
     - under 0.41 um, off a 10 nm grid

The strips stand at the generator's own pitch for their width (0.83, 1.17, 1.89, 3.33 and 6.21 um). We
measured it on Magic's output at each width, together with the reach of each head's metal 1 and of the
widest implant, which set the tracks and the ring. The name carries the width as ``_w5p73`` and leaves it
out for 1.41 um, so the one-row arrays of the first cut keep their names, and a resistor in groups carries
its elements and their size, as ``a8x2`` for 8 pairs.

Each resistor's units are taken in order along the first row from left to right, back along the second row,
and so on, and with ``parallel = {A = 2}`` every two of A's units in that order make one element. The
elements are joined in series, top and bottom in turn, and the two units of a pair are joined at both heads
on the same track. Each side of a row has its own two tracks, metal 1 next to the heads for the resistor
with the most units and metal 2 beyond it for the other, so the channel between two rows holds four. A
resistor passes from a row to the one under it by a short link from the upper row's bottom track to the
lower row's top track, at the outer of the two elements that meet, where no other link of its own stands.
It must therefore leave every row but its last at the bottom, so each row between its first and last must
hold an odd number of its elements, and it may not skip a row. The free ends leave through the guard ring on
metal 3, at the top or bottom edge from the outer channels, and through the nearer side from a channel
between rows. Both heads of each dummy are tied to the ring's metal 1.

For the core we use res_xhigh_po_5p73. R1 (A) is 8 pairs of units in series, so it equals 4 units and
K = R2/R1 keeps its steps of 0.25 around 39/4 = 9.75, and R2 (B) is 39 units in series. The kit gives the
body a mismatch of 4.64 % um over the square root of its drawn area, which is 0.384 % for one unit of 5.73
by 25.44 um, so Pelgrom's estimate of K's sigma is 0.384 % times sqrt(1/16 + 1/39), or 0.114 %. The
sizing code (``thermcells/sizing.py``) puts the 55 units on 5 rows of 11, with a dummy at each end:

::

    D B B B B A A B B B B B D
    D B A A B B A A B A A B D
    D B B B B A A B B B B B D
    D B B B B B A A B B B B D
    D B B A A B B B A A B B D

It shares the pairs among the rows as evenly as the routing and the centroid allow, 1, 3, 1, 1 and 2 down
the rows. A split that is symmetric about the middle row would leave an even count on a row that R1 has to
pass through. Each row's pairs are spread evenly and mirrored about its middle. A lone middle pair cannot
stand on the middle of 11 places, so it stands half a place to the left in the first and third rows and to
the right in the second and fourth, and the four offsets cancel. a0 and b0 leave at the top edge, b1 at the
bottom edge, and a1 through the right side between the fourth and fifth rows.

The unit length comes from ``python -m thermcells.sizing --resistors-only``, which measures the kit's model
in ngspice at two lengths, solves for 9 kohm at tt and 27 C, rounds to 10 nm and writes
``designs/res_array.toml``. make never runs it. For 25.44 um it gives 8999.4 ohm, and the kit's equations
by hand give the same (two heads of 26.6 ohm and a body of 8946.3 ohm). In ngspice the unit reads 8998.1,
8999.4 and 8990.3 ohm at -40, 27 and 125 C, because the body is a behavioural resistor and loses the
-2470 ppm/C coefficient of its model card. The silicon will not be flat.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - a0, a1
     - the two ends of resistor A (R1), metal 3
   * - b0, b1
     - the two ends of resistor B (R2), metal 3
   * - vss
     - dummies, the substrate terminal of every strip, and the guard ring (metal 1)

``benches/res_array.sp`` holds both low ends at 0.65 V and feeds 1.5 uA into each resistor, as the core
will, and prints the hand estimate beside the ratio, from the kit's coefficient as a parameter of the model
library. Wiring resistance is not extracted (parasitics "c"), but the heads and contacts are in the kit's
model. The figures below are from ``signoff sim signoff/ptat_ref.toml res_array`` and the same command with
``--samples 30``, and the drawn figures from ``signoff run signoff/ptat_ref.toml --only drc,lvs,pex``, all
on commit 9ce92ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - R1
     - R2
     - R2/R1 against 39/4
   * - tt, 27 C
     - 35.99 kohm
     - 350.8 kohm
     - -0.012 %
   * - ss_cold_low, -40 C
     - 41.37 kohm
     - 403.3 kohm
     - -0.014 %
   * - ff_hot_high, 125 C
     - 30.56 kohm
     - 297.9 kohm
     - -0.011 %

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - sigma of R2/R1 in 30 samples at tt
     - 0.091 % (from -0.189 % to +0.153 %)
     - ``res_spread``, at most 0.2 %
   * - Pelgrom's estimate
     - 0.114 %
     - ``res_hand_sigma``, printed only
   * - the two against each other
     - 0.80
     - goal ``res_spread_over_hand``, 0.6 to 1.6
   * - cell
     - 83.9 by 170.25 um (14,284 um2), DRC, LVS and extraction pass
     -

The row ``res_ratio`` holds the nominal error within 0.5 % at every corner, and ``res_spread`` holds the
sigma at 0.2 %, the share of the tempco budget over mismatch that is given to K. Two planted faults guard
the writer. ``res_segment_short_lvs`` bridges R1's first unit in metal 1, which shorts its pair and fails
LVS (8 pairs' length in the schematic against 7 in the layout), and ``units_sorted`` joins the units as if
each row were sorted, which the structure check fails on both resistors' centroids. Both were caught in
``signoff run signoff/ptat_ref.toml --only faults`` on commit 9ce92ff. The one-row array of
1.41 um units, which this cell replaces, gave a sigma of 0.752 % in the same 30 samples on commit 3131736.
The bodies alone take 9,475 um2 with the dummies, so the channels, the strip spacing and the ring make up
the rest of the area, well past the 9,000 um2 that the area budget estimated for wide units.

Other sets were built once outside CI (0.35 um units in one row and in the core's pattern, 0.69 um on 3 rows
with pairs, 1.41 um in the core's pattern, 2.85 um on 4 rows with a 0.8 um ring and on 5 rows, 5.73 um with
R1 on the middle row alone, whose two ends leave through both sides). They passed signoff's DRC and LVS and
the structure check. The one-row 0.35 um set first broke met2.2 between the port pads of neighbouring
strips, so a port's metal 2 pad narrows at that pitch.

MIM array
---------

The array holds square units of cap_mim_m3_1, each a kit device of its own, on a grid that a pattern
string gives row by row. Rows are separated by ``/`` and the first row is drawn at the top. Each
capital letter is a capacitor and D is a dummy. Every row, or else every column, must start and end
with a dummy, and the units of each capacitor must have their centroid on the middle of the array.
The main hold pair is ``DABBAD/DBAABD/DABBAD/DBAABD``, which is 8 units of A and 8 of B in four rows,
with a dummy column at both ends.

We size the unit from the kit's carea of 2.00 fF/um2 and cperi of 0.19 fF/um, which give 625 fF for
a 17.49 um unit and 5.00 pF for eight. The kit's combined models, which signoff simulates, grow the
side by 0.15 um in place of the perimeter term and give 4.98 pF on the schematic.

The units keep the generator's 1.2 um spacing. Over each row runs one metal 5 line for the top plates
of each capacitor, with via 4 only on that capacitor's units, and under it one metal 2 line for its
bottom plates, with via 2 beside capm only on its units. The lines end on trunks beside the array,
the top plates' in metal 4 and the bottom plates' in metal 1, so a line of the other capacitor crosses
them on another layer. A's trunks stand on the left and B's on the right, so the two halves are wired
as mirror images. A further capacitor takes the next trunk out on the left, the one after it the next
on the right, and so on. The metal 5 lines need 3.2 um each over a top plate, so a unit that is too
small for its lines is refused (under 9.99 um for two capacitors). Each dummy has its top plate joined
to its bottom plate in metal 4, and one more metal 2 line under each row takes the dummies to metal 1
stubs on the psub guard ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - at, bt
     - top plates of A and B (metal 4 trunk), and xt for any further capacitor X
   * - ab, bb
     - bottom plates of A and B (metal 1 trunk), and xb for any further capacitor X
   * - vss
     - both plates of every dummy, and the guard ring (metal 1)

``benches/mim_array.sp`` drives the top plate of one half with 1 V at 100 kHz while every other port
is on ground, and reads C = Im(I) / (2 pi f V). Each C therefore includes the wiring to the other
half and to the dummies. The figures below are from ``signoff run signoff/ptat_ref.toml`` on the
extracted array (parasitics "c").

.. list-table::
   :header-rows: 1

   * - Corner
     - C(A)
     - C(B)
     - C(A)/C(B) against 1
   * - tt, 27 C
     - 5.324 pF
     - 5.326 pF
     - -0.035 %
   * - ss_cold_low, -40 C
     - 5.957 pF
     - 5.959 pF
     - -0.031 %
   * - ff_hot_high, 125 C
     - 4.729 pF
     - 4.731 pF
     - -0.039 %

The row ``mim_ratio`` holds the error within 0.5 %. The extracted C is 0.35 pF above the schematic's
at tt. About 0.23 pF of that lies between each top plate and its own bottom plate, where Magic counts
metal 4 over metal 3 under capm at 84 aF/um2. The kit's model already holds the capacitance between
the plates, so we take that part to be counted twice. The rest is mostly the metal 5 lines over the
other half's units and over the dummies.

The cell is 134.75 by 79.41 um (10,700 um2), and it passes signoff's DRC, LVS and extraction. That
is well over the 6,000 um2 that the area budget of the architecture notes allows for the hold pair,
because capm alone covers 7,340 um2 for the 24 units. Other parameter sets were built once outside CI
(dummy rows instead of columns, three capacitors, unequal halves, units of 9.99 um and 30 um, a
0.8 um ring), and passed signoff's DRC and LVS and the structure check.

Transistor rows
---------------

The current mirror and the differential pair are built from rows of single-finger 3.3 V transistors
(pfet_g5v0d10v5 or nfet_g5v0d10v5) from Magic's generator, each with its gate contacted above and
below the channel. The fingers of a row share one pitch, and every source or drain net of the row has
its own metal 2 line across the channel, with a via only on the strips of that net. Each gate net has a
metal 1 bus above or below the row. A dummy has its gate strapped to its source in metal 1 and its
source and drain on the supply line, so every terminal of a dummy is on the supply. Every net that
leaves a row meets a metal 3 trunk beside the rows, and the supply lines run on to the guard ring and
drop onto its metal 1. The ring is an N-well ring for PMOS and a psub ring for NMOS, and it ties the
bodies.

Current mirror
~~~~~~~~~~~~~~

The mirror takes a whole-number ratio, one term per output, a number of fingers per unit and a number
of rows. The main fingers stand on a grid of ``rows`` rows at one pitch, with a dummy at both ends of
every row, and every output's fingers have their centroid exactly on the middle of the grid, across and
down. A place that no output needs holds a dummy, so every row has a finger at every column. Since the
outputs' centroids are on the middle, so is the dummies'.

The generator takes the fewest columns for which such an order exists. When every count is even, each
output takes places in pairs, a place and its image turned 180 degrees about the middle. When one count
alone is odd and the grid has an odd number of places, that output also takes the middle place. Any
other case goes to a branch-and-bound search over the grid, which stops after 200,000 nodes. In every
case we keep the order with the fewest equal neighbours across or down that the search finds. An odd
count centres only on an odd number of rows and of columns, so 3:3:3:2 can be drawn in 1, 3 or 5 rows
(11, 5 or 3 columns), and 2 or 4 rows are refused. So is a ratio that no grid of up to twice its
fingers can centre, such as 1:1 with one finger a unit.

The cascode fingers form an array of their own above the main one, at their own pitch (L plus 1.1 um),
centred on the main array and ordered in the same way. It takes the fewest rows that keep it no wider
than the main array, or else the rows that make it narrowest. Each cascode finger's source meets the drains of its output's main fingers on the
mid trunk at the side, so a cascode finger does not have to stand over a main finger of its output.
A row carries metal 2 lines only for the nets of its own fingers. The main rows have their gate bus
below them and the cascode rows above them, so no bus runs between the two arrays. Where a row would
stand more than 15 um from the ring's tap contacts (LU.3, as Magic measures it), a well tie runs through
the gap beside it, and through the mirrored gap of the main array too.

The first core mirror is 3:3:3:2 (the Q1, Q8 and VREF branches and IPTAT), W 5 um and L 20 um in the
main array and L 5 um in the cascode array, in 5 rows. The block still instantiates it, and its units are
too small for the mismatch budget (see Stacked units below). With A to D for the outputs and a dot for a
dummy in the grid, leaving out the end dummies, the main array and the cascode row above it are::

    cascode   A B C D B C A D C A B

    main      A B C
              . D .
              B C A
              . D .
              C A B

Two well ties run across the main array, between its first and second rows and between its fourth and
fifth. We built the mirror in 1, 3 and 5 rows and kept 5, the only one within an aspect ratio of 3:1.

.. list-table::
   :header-rows: 1

   * - Rows
     - Main array
     - Cell
     - Area
   * - 1
     - 1 by 11
     - 286.6 by 18.4 um
     - 5,273 um2
   * - 3
     - 3 by 5, 4 inner dummies
     - 160.0 by 34.1 um
     - 5,462 um2
   * - 5
     - 5 by 3, 4 inner dummies
     - 117.8 by 49.9 um
     - 5,875 um2

A name carries the rows as ``_r5`` and leaves them out for one row, so one-row mirrors keep the names
they had. Other sets were
built once outside CI (4 fingers a unit on 5 rows, 2 fingers a unit on 4 rows, an NMOS mirror on 3 rows
with no cascode and two end dummies, and 1:2:4 on 2 rows with a cascode longer than the main fingers),
and passed signoff's DRC, LVS and extraction and the structure check. A reading of each GDS by net found
every output's centroid on the middle of its array.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - g
     - gate of the main array (metal 3)
   * - cas
     - gate of the cascode array (metal 3)
   * - out1 to out4
     - the outputs, in the order of the ratio (metal 3)
   * - vdd
     - sources, bodies, dummies and the N-well ring (metal 1)

Stacked units
^^^^^^^^^^^^^

With ``stack`` above 1 each unit of the main array is that many devices in series. The subcircuit holds
each device as a kit instance of its own, named after its unit with the device's place in the stack
(``M1_0_3_0`` to ``M1_0_3_2``), and the inner nodes take the unit's name too (``M1_0_3_n1``). A dummy
unit has every node on vdd. In strong inversion Pelgrom's current mismatch of a unit is gm/Id times A_VT
over the square root of its gate area. The kit's L stops at 20 um, so three devices in series are the
cheap way to a longer channel: they triple the area at a given W and lower gm/Id as well.

A stack is drawn upright. Each device is turned a quarter, and the devices of a stack are tiled up the
row at L + 0.29 um, the pitch at which Magic's generator tiles its own fingers, so that each drain is
the next device's source on one diffusion. The generator's contacted strip stays on every inner node,
and nothing else touches it. A stack of three 20 um devices is 61 um long, which is far more than the
15 um that LU.3 allows from diffusion to an N-tap, so a well tie column of tap and li stands between
each two stacks and runs down in li to the ring. The stacks of a row share one pitch, W + 1.9 um.

The sources meet a metal 2 line over the stacks' lower strips, and each drain net has a line of its own
above the row, reached through a metal 1 riser where it does not run over the strip. Every stack has its
gate pads strapped in metal 1 up its left side. A signal stack's strap runs on down to the gate bus below
the row, and a dummy's strap takes every strip of its own stack instead. A row of stacks keeps room for
one line below and one per output above, so that the rows of a grid stand at one pitch whatever nets
they hold.

The cascode can take a width of its own with ``cascode_w``, which is the main W by default. A cascode
row still needs a metal 2 line across the channel for each of its 2n + 1 source and drain nets, which
takes 4.72 um for four outputs. A row of stacks has its lines beyond the stacks' ends and takes any W.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Refused
   * - stack
     - devices in series a unit of the main array (default 1)
     - under 1, not a whole number
   * - cascode_w
     - W of the cascode devices, in um (default: w)
     - under 0.42 um, off a 10 nm grid, too narrow for the cascode row's lines

The name carries the stack as ``_s3`` and a cascode width of its own as ``_cw5l5`` in place of
``_c5``, and leaves both out at their defaults, so every earlier cell keeps its name and its layout.
Without a cascode the width is set to the main W, as the cascode length is set to one fixed value.

The core's mirror is now ``current_mirror_p_w3_l20_s3_3x3x3x2_f1_d1_cw5l5_w0p5``. Each unit is three
pfet_g5v0d10v5 of W 3 um and L 20 um in series, so a branch of 3 units has 540 um2 of gate against
300 um2 in the first mirror. The main array is one row of 11 stacks between two dummies, in the order of
the first mirror's one-row form, and every stack spans the same height, so the outputs' centroids meet in both directions. The
cascode keeps L 5 um at W 5 um, the narrowest that holds its nine lines, and it takes three rows of five
places to stay within the main row's width::

    cascode   A B C D .
              C . B . A
              . D A B C

    main      A B C D B C A D C A B

The cell is 75.5 by 91.0 um (6,870.2 um2 by signoff's area figure, against 5,874.9 um2 for the first
mirror), so it stands 1.2 times as tall as it is wide. Three other stacked sets were built once outside
CI (two devices a unit on 3 rows, a 2:2 NMOS mirror of three 2/10 devices with no cascode and two end
dummies, and 1:2:4 with two stacks of four 3/8 devices a unit and a 4 um cascode). They passed signoff's
DRC and LVS and the structure check.

Differential pair
~~~~~~~~~~~~~~~~~

The pair is two rows, ABBA over BAAB (AB over BA for two fingers per side), with a dummy at both ends
of each row, inside an N-well ring. A's gates are on a bus above each row and B's below. The main input
pair has 8 fingers of 10 by 4 um per side for about 1.2 uA per side. Fingers of 10 um keep every point
of the diffusion within 15 um of the ring's N-tap, which the latch-up rule LU.3 asks. We chose the area
from a .noise run of one side at 1.2 uA (``make study-pair-noise``, reported in study/pair_noise.md): its
1/f noise from 10 Hz to 4 kHz comes to about 1.0 uVrms per side, 1.4 uVrms for the pair and 13.6 uVrms
at VREF after K, inside the 15 uVrms of the noise budget.

The ring can hold further pairs of their own sizes, as the amplifier's nulling and auxiliary pairs will
need. Each further pair has a name, and its ports carry it as a prefix (null_ga, null_da and so on). Its
two rows stand below the pair before it, centred under the widest pair, with an N-tap well tie across
the block between pairs, in li and metal 1 to the ring, since a stack of rows would otherwise leave its
middle rows more than 15 um from any N-tap.

A further pair may set ``split_source = true``. Its A fingers then have their source on sa and its B
fingers on sb, in place of the common s, so that a resistor between the two can degenerate the pair with
a tail current source on each side. Its ports read ga, gb, da, db, sa, sb (null_sa and null_sb for the
nulling pair), and the name carries ``ss`` after the pair's size, as in ``nullw4l4f4ss``. A split pair's
rows need a fifth metal 2 line, which the line pitch fits from W 2.72 um up (W 4 um has room for 7, and
no split pair under 4 um has been built); the main pair always has a common source. The cell
diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4ss_auxw5l16f8_auxnullw4l4f4ss holds the main pair, its nulling
pair, the auxiliary pair and the auxiliary nulling pair, both nulling pairs' sources split. It replaced
diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4ss_auxw4l2f2, whose auxiliary pair had first sizes; the coupling
tables below are of that cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - ga, gb
     - gates of A and B (metal 3)
   * - da, db
     - drains of A and B (metal 3)
   * - s
     - the common source (metal 3, on its left trunk)
   * - sa, sb
     - in place of s in a pair with split sources: the sources of A and B (metal 3, sa on the left, sb on
       the right)
   * - vdd
     - bodies, dummies and the N-well ring (metal 1)

The two sides of every pair are wired as mirror images. This matters most for the nulling pair, whose
gates are the 5 pF hold nodes, because a coupling that one gate has and its twin lacks turns a step on
that net into a differential error. A's trunks stand on the left, ga, da and s going out from the rows,
and B's stand on the right, gb, db and s, at the same distances. The common source therefore has a
trunk on each side, joined through the rows' s lines, and only the left one carries the port label.
Twin trunks run over the same height, from the lower of their two ends up to the ports at the top edge.
In a pair with split sources, sa takes the place of s's left trunk and sb that of its right one, so each
side's source has its own trunk at the same distance out and needs no twin.

We give B's side a second s trunk rather than a vdd shield, because that gives each hold node the same
neighbour nets as its twin and not only the same total. In a trial build with a vdd shield in its
place, null_ga saw 2.07 fF to s against 0.10 fF for null_gb, which had the difference to vdd instead.

The rows' metal 2 lines are centred on the channel. The first row's lines read vdd, s, da, db from the
top and the second row's da, db, s, vdd, so the second row reads as the first one upside down with A
and B exchanged. A split pair's rows read vdd, sa, sb, da, db and da, db, sa, sb, vdd in the same way,
so each drain line lies next to the other side's source line, in one row as in the other. The lines
used to stand at the top of the channel, next to A's gate bus in both rows, and a trial build with
mirrored trunks and those lines left every A gate 0.8 to 1.0 fF more to vdd than its B twin.

The table gives, for the three-pair cell as it stood before the nulling pair's sources were split (then
named diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4_auxw4l2f2), the coupling of an A net and of its B twin to
the same neighbour (s or vdd) or to each other's twins. Each figure is the sum of every capacitor between
the two nets, pieces of a net included, in the netlist that ``signoff extract signoff/ptat_ref.toml
CELL`` writes. The figures before are from commit 95d422f and those after from commit 44fede8, which
brought in the mirrored floor plan.

.. list-table::
   :header-rows: 1

   * - Couplings
     - Before, A / B (fF)
     - After, A / B (fF)
   * - null_ga, null_gb to s
     - 1.59 / 0.07
     - 1.99 / 1.99
   * - null_ga to null_da, null_gb to null_db
     - 5.25 / 5.55
     - 5.67 / 5.64
   * - null_ga to null_db, null_gb to null_da
     - 0.66 / 0.69
     - 0.69 / 0.67
   * - null_ga, null_gb to null_s
     - 1.94 / 1.86
     - 1.95 / 1.91
   * - null_ga, null_gb to vdd
     - 17.61 / 16.75
     - 17.04 / 17.01
   * - ga to null_ga, gb to null_gb
     - 0.05 / 0.52
     - 0.28 / 0.28
   * - da to null_ga, db to null_gb
     - 0.14 / 1.65
     - 0.08 / 0.08
   * - ga to da, gb to db
     - 9.14 / 9.37
     - 9.63 / 9.61
   * - ga, gb to s
     - 7.52 / 7.46
     - 7.45 / 7.40
   * - ga, gb to vdd
     - 22.49 / 22.43
     - 22.74 / 22.69
   * - da, db to s
     - 17.28 / 15.77
     - 17.97 / 17.97
   * - null_da, null_db to null_s
     - 12.26 / 8.78
     - 12.67 / 12.67
   * - null_da to aux_ga, null_db to aux_gb
     - 0.15 / 3.61
     - 0.08 / 0.08
   * - aux_ga, aux_gb to null_s
     - 3.55 / 0.07
     - 3.68 / 3.68
   * - aux_ga, aux_gb to vdd
     - 13.29 / 12.62
     - 13.06 / 12.98
   * - aux_da, aux_db to aux_s
     - 12.58 / 7.68
     - 12.99 / 12.99
   * - aux_da, aux_db to vdd
     - 4.62 / 5.96
     - 4.60 / 4.60

The largest A/B difference on a hold node fell from 1.52 fF (to s) to 0.04 fF (to null_s), and on any
gate from 3.48 fF to 0.07 fF. In the plain main pair, da and db had 16.44 and 14.92 fF to s and now
both have 16.96 fF. The second s trunk widens the block by 0.8 um for each pair.

With the nulling pair's sources split, the cell keeps its size, since sa and sb stand where s's two
trunks stood, and the couplings that do not involve the split sources keep the figures above to 0.01 fF.
Those of the split sources, in the same kind of netlist of
diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4ss_auxw4l2f2, are:

.. list-table::
   :header-rows: 1

   * - Couplings
     - A / B (fF)
   * - null_ga to null_sa, null_gb to null_sb
     - 1.88 / 1.86
   * - null_ga to null_sb, null_gb to null_sa
     - 0.49 / 0.47
   * - null_da to null_sa, null_db to null_sb
     - 4.72 / 4.72
   * - null_da to null_sb, null_db to null_sa
     - 8.16 / 8.17
   * - null_sa, null_sb to vdd
     - 10.19 / 10.19
   * - aux_ga to null_sa, aux_gb to null_sb
     - 3.70 / 3.70
   * - null_sa to null_sb
     - 14.34

The largest A/B difference on a hold node is 0.03 fF (to vdd and to the own drain). The 14.3 fF between
null_sa and null_sb stands across the degeneration resistor.

Results
-------

The figures in this section are from ``signoff run signoff/ptat_ref.toml``, run on 2026-12-21 on the
sources committed with this page, on the extracted cells. The PNP array has 1.5 uA into each emitter
(``benches/pnp_array.sp``).

.. list-table::
   :header-rows: 1

   * - Corner
     - delta-VBE
     - (kT/q) ln 8
     - Error
   * - tt, 27 C
     - 54.43 mV
     - 53.79 mV
     - +1.20 %
   * - ss_cold_low, -40 C
     - 42.27 mV
     - 41.78 mV
     - +1.18 %
   * - ff_hot_high, 125 C
     - 72.30 mV
     - 71.35 mV
     - +1.33 %

The error is the kit model's own, mostly its emission coefficient and the base current of the
unit against the eight. The row ``pnp_dvbe`` holds it within 3 %.

In that run the resistor array was the one-row array of 1.41 um units, which the core's five-row array has
replaced. The resistor array's figures are in its own section, from the runs named there.

``benches/current_mirror.sp`` sweeps the gate to find where out1 carries 1.5 uA, with the cascode gate
1.0 V below it, and holds out1 and out2 at VBE of Q1, out3 at 1.2 V and out4 at 1.0 V, as the core will.
The errors are each branch against its share of out1. The bench also prints the VSG of the main and
cascode devices and the source-drain voltages of the VREF branch, which has the least headroom. The
figures below are for the stacked core mirror, from ``signoff sim signoff/ptat_ref.toml current_mirror``
and ``signoff sim signoff/ptat_ref.toml current_mirror --samples 30`` at commit 54245a5, on the
extracted cell (parasitics "rc").

.. list-table::
   :header-rows: 1

   * - Corner
     - Q8 branch
     - VREF branch
     - IPTAT branch
     - VSG, main / cascode
     - gm/Id
     - VSD, main / cascode
   * - tt, 27 C
     - under 0.0001 %
     - -0.0017 %
     - -0.0017 %
     - 1.835 / 1.520 V
     - 2.24 /V
     - 1.315 / 0.785 V
   * - ss_cold_low, -40 C
     - under 0.0001 %
     - -0.0018 %
     - -0.0019 %
     - 1.881 / 1.640 V
     - 2.62 /V
     - 1.240 / 0.560 V
   * - ff_hot_high, 125 C
     - under 0.0001 %
     - -0.0017 %
     - -0.0017 %
     - 1.767 / 1.361 V
     - 1.91 /V
     - 1.406 / 0.994 V

The schematic gives -0.0005 % for the VREF branch at tt (``--schematic``), so most of what is left comes
from the wiring. The main array keeps at least 1.24 V of source-drain voltage at every corner, well
beyond its saturation voltage, and the cascode at least 0.56 V, at ss_cold_low. Note that the stack
moves the gate down by 0.41 to 0.57 V. At ss_cold_low and 3.0 V the gate sits at 1.12 V and the cascode
gate at 0.12 V, against 1.53 V and 0.53 V for the first mirror, and the amplifier and the cascode bias
must reach them.

The first mirror read -0.0011 % to -0.0016 % for the VREF branch on the same bench, and its first
drawing, one row in the order ``D 1 2 3 4 1 2 3 4 3 2 1 D``, -0.009 % to -0.024 %. A first cascode of
L 2 um had left that VREF branch 1.4 % low at ss_cold_low, where its main array sat closer to the edge
of saturation, and L 5 um mended it.

The mismatch rows run 30 samples at tt. The hand figures are Pelgrom's, from the kit's threshold
mismatch coefficient for pfet_g5v0d10v5 (12 mV um), sqrt(2) A_VT over the square root of a side's gate
area. For the pair that is W L n for n fingers a side. For the mirror it is the whole gate area of a
branch (3 units of three 3 by 20 um devices, 540 um2), times the gm/Id that its bench measures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Monte Carlo, 30 samples
     - By hand
     - Row
   * - mirror, VREF branch against Q1, sigma
     - 0.161 %
     - 0.164 %
     - 0.27 %
   * - mirror, Q8 branch against Q1, sigma
     - 0.177 %
     - 0.164 %
     - 0.27 %
   * - pair offset, abs(mean) + 3 sigma
     - 3.01 mV
     - 2.85 mV (3 sigma)
     - 4.2 mV

The goals ``mirror_spread_over_hand`` and ``pair_offset_over_hand`` hold each Monte Carlo figure within
0.6 to 1.6 of the hand one, so a factor of 2 on either side fails the run. For the stacked mirror the
figures above give 0.98. The first mirror (one 5/20 device a unit, gm/Id 5.51 per volt) read 0.524 %
and 0.511 % against 0.540 % by hand, about twice the 0.27 % that the tempco budget allows. The stacked
units bring the spread to 0.60 to 0.66 of it, and the spread rows bind.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - DRC, LVS, extraction
   * - pnp_array_w3p40l3p40_1to8_d1_w0p5
     - 1118.9 um2 (33.45 um a side)
     - pass
   * - pnp_array_w3p40l3p40_single_d1_w0p5
     - 423.1 um2 (20.57 um a side)
     - pass
   * - res_array_w5p73_l25p44_a8x2b39_7fb6543013_w0p5 (run on commit 9ce92ff)
     - 14,284 um2 (83.9 by 170.25 um)
     - pass
   * - mim_array_17p49_2x8_601ec4eac9_w0p5
     - 10,700 um2 (134.75 by 79.41 um)
     - pass
   * - current_mirror_p_w3_l20_s3_3x3x3x2_f1_d1_cw5l5_w0p5
     - 6870.2 um2 (75.5 by 91.0 um)
     - pass (parasitics "rc")
   * - current_mirror_p_w5_l20_3x3x3x2_f1_d1_r5_c5_w0p5
     - 5874.9 um2 (117.8 by 49.9 um)
     - pass (parasitics "rc")
   * - diff_pair_p_w10_l4_f8_d1_w0p5
     - 1706.3 um2 (60.1 by 28.4 um)
     - pass (parasitics "rc")
   * - diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4ss_auxw5l16f8_auxnullw4l4f4ss (run at commit 2c0d4f2)
     - 14,804 um2 (194.5 by 76.1 um)
     - pass (parasitics "rc")
   * - mim_array_21_1x9_6ef78b4275_w0p5 (run at commit 2c0d4f2)
     - 9335 um2 (131.75 by 70.85 um)
     - pass
   * - current_mirror_p_w3_l20_s3_3x3x3x2_f1_d1_cw5l5_gf34_w0p5 (run at commit 8d0e025)
     - 7201 um2 (77.1 by 93.4 um)
     - pass (parasitics "rc")
   * - gate_cap_20_p18x18_1x12_2896339984_w0p5 (run at commit 8d0e025)
     - 10,158 um2 (148.8 by 68.3 um)
     - pass
   * - mim_array_10p34_1x1_8ebed71d46_w0p5 (run at commit 8d0e025)
     - 774 um2
     - pass
   * - mim_array_15p66_1x4_185732a3d8_w0p5 (run at commit 8d0e025)
     - 3243 um2
     - pass
   * - guard_ring_psub_8x6_w0p5_vss_nfet
     - 67.1 um2
     - pass
   * - guard_ring_nwell_8x6_w0p41_vdd_pfet
     - 70.9 um2
     - pass

Other sizes were built once outside CI (rings 1.2 um and 0.8 um wide, and a 1:7 array with two
rings of dummies and a 0.7 um ring), and passed signoff's DRC and LVS and the structure check.

Structure check
---------------

LVS merges parallel fingers and series units before it compares, and it allows 1 % on the sum, so it
cannot see where a unit stands or how large each one is drawn. ``make check-structure`` runs
``thermcells/structure.py`` over the built GDS to prove what LVS leaves out. Everything it knows comes
from the layout, never from the parameter set.

Rings are the tap drawn outside the kit's devices. Each must be closed in tap, li and metal 1, with
licon and mcon cuts all round it (a gap of up to 0.5 um between cuts is bridged, and one missing cut at
the kit's pitch is not). An n-tap ring must lie on N-well along its whole length and a p-tap ring on
none, and a ring without a tap implant fails because its style is unknown. A piece of tap inside a closed
ring is a well tie only if it is a plain box on the ring's own net, so a broken ring inside another ring
is reported and not taken for a tie. Every kit device must lie inside a closed ring.

The matched units are found in the kit's devices: a PNP marker with its emitter, a resistor body with
its two heads, a MIM top plate, and a transistor channel with its gate and the diffusion on either side.
A kit device that yields no such unit fails, and so does diffusion or poly drawn outside every kit
device, which is what a flattened or renamed device looks like. A cell also fails if it has no kit
device, or none of the kind that its name promises (``pnp_array`` promises PNPs, ``diff_pair`` and
``current_mirror`` transistors, and so on).

Each terminal is then put on its net. A signal net holds no tap and is labelled or joins the terminals
of two units (a series node), and pieces that carry one label count as one net. In a resistor array, an
unlabelled node where more than two units meet (the ends of a parallel group) joins them as a series node
does, so R1's pairs are judged as the one resistor they make. A dummy is a unit with no terminal on a
signal net, and every terminal of every unit must be on a signal net or a tapped one, so a dummy with a
floating terminal fails. Units joined through series nodes form a chain, such as the devices of a stack or
the units of a resistor. A chain whose only signal nets are its own series nodes is a dummy too, so a dummy
stack whose inner nodes touch nothing but its own devices is found as one.

The units of one kind in one ring are split into arrays, linked by a shared row, a shared signal net,
or in the PNP and MIM arrays a shared column. The rows of an array with the same unit size form a matched
group, so that a cascode row is judged apart from the mirror under it. In every group:

- every unit, dummies included, has the size of the group's signal units;
- every unit sits on its row's line, and in a PNP or MIM array on its column's line, at the line's pitch;
- every row holds a unit in every column of the group, so the group fills its grid;
- the rows end in dummies at both ends (the PNP array's columns too, and in a MIM array either all rows
  or all columns);
- the units on each set of signal nets (one output of a mirror, one side of a pair, one resistor through
  its series nodes) have their centroid on the group's centre, which lies midway between the outermost
  row lines and columns. Chains on the same signal nets beyond their series nodes are one group, so the
  stacks of one mirror output are judged together.

Lines, pitches and centroids may differ by one 5 nm grid step and no more. A lone device, such as the
sample transistor in a ring, is no array. The summary line counts closed rings, enclosed devices,
dummies, rows and columns that end in dummies, and centred groups.
