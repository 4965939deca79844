Design review of ptat_ref
=========================

The plan of ptat_ref had two reviews before any design work on the core.
The first came in three passes from three reviewers who had only the
requirements and the plan. Each pass looked for one kind of failure across the
whole design (ordinary operation, limits and mode changes, the budgets) and
worked concrete cases by hand and with short runs of the kit's models. The second review read
the plan against the specification, and nothing was simulated for it.

Every finding of the first review changed the plan (thermcells architecture).
The last column names the test or run in this repository that covers each
finding, or what will cover it once that part is built.

.. list-table:: First review of the plan
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - Holding the core gate on a capacitor during autozero stepped VREF every
       period. The hold switch's charge moved the gate about 0.3 mV on 2 to
       3 pF and VREF followed at 4.5 to 6 times. Reconnecting the amplifier
       dipped the gate by 46 mV in a kit-model transient, which gave 27 mV
       peak-to-peak at VREF at 125 C against 0.5 mV.
     - high
     - The core loop is never opened. The main amplifier drives the mirror at
       all times, and an autozeroed auxiliary amplifier nulls it through its
       nulling input.
     - Not yet built: the drift row at every corner and the per-period ripple
       figure of the drift bench.
   * - 2
     - Reset mode shorted the VREF filter resistor and put an on
       nfet_g5v0d10v5 in the VREF path. The noise bench then saw the
       unfiltered VREF (at least 130 uVrms against 60) or read low through
       the kit's negative thermal noise. The tempco bench also missed the drop
       across the filter resistor under load (about 33 ppm/C at 100 Mohm).
     - high
     - A separate fast input bypasses the filter during start-up only, and
       every other bench runs with the filter in. No switch sits in the main
       signal path, the rated load is 1 Gohm, and the noise figure is held
       against the hand sum of its terms.
     - The tempco bench (``benches/dc_temperature.sp``) runs in reset with the filter
       in, 2 pF and 1 Gohm on VREF, and vref_tc is met on the schematic at the
       three corners (doc/ptat_ref.rst). The noise bench (``thermcells/noise.py``)
       runs .noise in reset with the filter in and the switch of fast off, and
       ``tests/test_noise_budget.py`` holds its figure at tt to the hand sum of
       ``thermcells/noise_budget.py`` (112.9 against 107.9 uVrms; the sum
       leaves out MOS flicker). The noise row itself is missed (doc/ptat_ref.rst).
   * - 3
     - The noise and supply budgets did not close together. 55 uS at 1 uA per
       side is beyond the kit's gm/Id of about 21 per volt, the mirror's
       current noise (about 200 nV/rtHz at VREF) was missing, and 1 Mohm with
       20 pF gives 8 kHz rather than 6. At ff_hot_high the pole moved to
       13 kHz, for 59 to 66 uVrms. The current column grew by 1.69 where
       resistors low give 1.95, for a total of 20 to 27 uA.
     - high
     - Both budgets were redone with kit values. C_f is about 40 pF (MIM over
       MOS) for a pole under 4 kHz at ff_hot_high, the amplifiers are biased
       from a current that grows at most 1.3 times, and the branch currents
       are sized one by one.
     - The idd row is met on the schematic at the three corners, 15.94 uA at
       most, and ``tests/test_sizing_block.py`` holds the supply current at tt
       and 27 C to the sizing's sum of its branches within 15 % (10.61 against
       10.50 uA). C_f is 39.5 pF, and the amplifiers' bias grows 1.09 to 1.13 times from -40 to 125 C as simulated.
       The noise row is measured and missed, at 109.9 to 113.9 uVrms with
       autozero stopped: the substrate PNPs' flicker noise, which neither
       budget held, is 81 (Q1) and 62 (Q8) uVrms of it by hand at tt.
   * - 4
     - The noise stored at each autozero is set by the nulling loop and not
       by kT/C of the hold capacitor. The main pair's noise reaches the
       nulling node multiplied by Gm/Gm', which gave 117 to 250 uV per sample
       at VREF and 0.57 to 1.2 mV peak-to-peak over 80 periods.
     - high
     - The auxiliary amplifier integrates onto the hold capacitors as a slow
       Gm-C loop (g of 0.3 to 0.5 per period), Gm/Gm' is about 100 with a
       degenerated nulling pair, and the budget uses the loop formula.
     - Not yet built: the drift row, and the ktc_noise study against .noise
       and the hand formula.
   * - 5
     - The tempco faults were caught only if K landed near its optimum,
       because R1 of 2 units moved K in steps of 0.5. ngspice drops the
       -2470 ppm/C coefficient of res_xhigh_po, so the optimum is about 9.9 as
       simulated and 9.5 with the card's coefficient. A shorted R2 unit moves
       the coefficient by only about 36 ppm/C, and a sizing run inside a
       fault's build would re-fit K and hide the 1:7 fault.
     - high
     - R1 is 4 units (K in steps of 0.25) and K is near 9.75, which suits both
       views. The sizing code writes the committed parameters and make never
       runs it. The resistor fault shorts an R1 unit, the R2-unit short is
       planted as an extra case and listed while it is not caught, and a study
       applies the card's coefficient.
     - ``tests/test_res_array.py`` records the unit's R(T) in ngspice (flat
       within 0.3 % from -40 to 125 C) and holds the committed unit length
       to the output of the sizing code, which make never runs. The
       res_segment_short_lvs fault (one R1 unit bridged in metal 1) fails
       LVS. The array's own 1:8 ratio is held by ``benches/pnp_array.sp``.
       The pnp_ratio_1to7 fault, a patch to the block's parameter set, moves
       vref_tc to 125 to 129 ppm/C on the schematic and is caught.
       ``tests/test_sizing_block.py`` holds the committed block file to the
       sizing's output and finds K at 9.91 as simulated and 9.52 with the
       card's coefficient. The resistor_tc study (``make study-resistor-tc``,
       study/resistor_tc.md) runs the block's temperature deck at every
       corner with the card's coefficient on a copy of the kit's resistor
       model. Not yet built: the res_segment_short_tc fault, which needs the
       block's layout.
   * - 6
     - The hold capacitor fault would not fail the drift row, and the drift
       row was a random draw. A peak-to-peak figure ignores injection that
       repeats every period and droop that is common mode. The trnoise
       amplitude came from a study that does not follow the patched netlist,
       and trnoise differs from run to run.
     - high
     - The drift deck sizes its noise source from a .noise run of the netlist
       under test and uses seeded trrandom, which repeats. With the
       integrating loop a tenfold smaller hold capacitor pushes g above 2, and
       the stored correction then oscillates. trnoise stays in the kT/C
       study.
     - Not yet built: the hold_cap_tenth fault.
   * - 7
     - The structure check's rule for a dummy (no terminal on a net of the
       matched devices) rejected every real dummy, because a substrate PNP's
       collector is vss and dummies share wells and rails.
     - high for CI
     - A dummy is a device none of whose signal terminals (emitter, gate,
       drain, resistor end, top plate) is on a signal net of its group.
       Supply, well and substrate nets do not count.
     - The structure check ``thermcells/structure.py`` with
       ``tests/test_structure.py``, ``tests/test_structure_mim.py`` and
       ``tests/test_structure_mos.py``, which find the dummies of the PNP,
       resistor and MIM arrays and of the transistor rows from the layout by
       this rule (a clean case and cases without a dummy at either end), and
       the dummy_removed fault run by ``signoff run signoff/ptat_ref.toml``.
   * - 8
     - CI would run about 77 minutes on a 2-core machine. A drift transient
       took about 10 minutes, and signoff gives each planted fault one core,
       so the hold capacitor fault runs three drift transients in series.
     - high
     - The sequencer clock is 100 kHz, with one noise sample per phi2 and ten
       periods of settling. A drift run takes at most 3 minutes and a Monte
       Carlo sample at most 20 seconds on the extracted block, and every
       closing note from the block on gives both wall times (8 cores and
       2 cores).
     - Not yet built: the closing notes with both wall times, and the CI time
       check at review.
   * - 9
     - With the filter resistor in, start-up at ss_cold_low took about 105 us
       against the 100 us stretch goal.
     - low
     - The fast input bypasses the filter resistor during start-up.
     - Not yet built: the startup stretch row.

The second review found four cases in the plan and the specification. All
four concern parts that are not built yet, so each one stays on the pending
list until its part is built and keeps the rule below.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 4 44 34 18

   * - No.
     - Case
     - Finding
     - What was done
   * - 1
     - The VREF noise row is measured in reset with autozero stopped (budget
       49 uVrms). In cycling, each phi2 stores a new random correction (target
       5 uV per period at 125 C, about 50 uV at VREF). Steps of 250 us against
       a filter time constant of about 50 us put most of their power inside
       10 Hz to 100 kHz, so the total is sqrt(47^2 + 50^2) = 69 uVrms. The loop
       removes only 0.3 to 0.5 of the old error each period, so the stored
       noise builds up to 58 to 70 uV, which gives 75 to 84 uVrms against 60.
       The suggested fix adds the accumulated stored-correction noise in
       quadrature to the printed figure and sizes C_h, g and Gm/Gm' for at
       most about 35 uVrms of it at VREF.
     - Once the core, amplifier and noise bench are built, the printed noise
       figure must include the stored-correction noise in quadrature, and
       C_h, g and Gm/Gm' are sized for at most 35 uVrms of it at VREF. The
       case stands on the pending list as
       ``thermcells:miss:review2_noise_in_cycling``.
     - Not built yet. Pending row
       ``thermcells:miss:review2_noise_in_cycling``.
   * - 2
     - Autozero corrects only the amplifier. Mismatch between the mirror's R1
       and VREF branches scales the PTAT part of VREF as a change of K would,
       by about 14 ppm/C per 1 % (from the 36 ppm/C of one R2 unit, which
       lowers K by 2.6 %). The nominal 38 ppm/C against the 60 limit leaves
       -1.6 %, which 2 mV of threshold mismatch at a gm/Id of about 8 per volt
       uses up. 6 mV at 3 sigma gives about 5 %, or about 70 ppm/C. The
       tempco bench has no mismatch. The suggested fix budgets mirror
       mismatch, sizes or degenerates the mirror for it, and adds a tempco
       Monte Carlo with mirror and PNP mismatch on and the amplifier's offset
       corrected.
     - The mirror's mismatch has its own rows: sigma at most 0.27 % for the
       Q8 and VREF branches against Q1, half the tempco margin at 3 sigma.
       The first mirror (3 fingers of 5 by 20 um a branch) gives 0.55 % and
       0.43 % in 30 samples, close to Pelgrom's 0.55 %, so the case holds
       for it: 18 to 23 ppm/C at 3 sigma. A tempco Monte Carlo with mirror and
       PNP mismatch on and the amplifier's offset corrected must meet the
       60 ppm/C limit once the core is built.
     - Closed on the schematic. The stacked mirror (three 3 by 20 um devices
       in series a unit) gives 0.177 % (Q8) and 0.161 % (VREF) in 30 samples,
       and the spread rows bind. The tempco_mc bench
       (``benches/tempco_mc.sp``) runs 30 samples at each corner with every
       device's mismatch on and the amplifier's offset nulled at the hold
       nodes, and its mean + 3 sigma is 55.2 ppm/C at tt, 57.1 at ss_cold_low
       and 53.1 at ff_hot_high, held to 60 by a goal while the block has no
       layout. The largest term is the PNPs' (their IS mismatch moves xti as
       well), not the mirror's, and the goal vref_tc_mc_sigma_over_hand holds
       the sigma to the hand terms (0.89).
   * - 3
     - During reset the raw offset is not corrected. 6 mV at 3 sigma times
       K = 9.75 gives 58 mV at VREF against a 0.5 % (6 mV) settling band,
       which equals 0.62 mV of offset. With a sigma of 2 mV about three parts
       in four start outside the band. The first null phase begins only at
       160 us (50 us reset, 100 us phi1, 10 us gap), and a 3-sigma part needs
       about four periods (about 1 ms) against 100 us. The suggested fix runs
       the start-up bench with raw offsets of both signs at 3 sigma and adds a
       faster self-zero and null sequence within start-up, or lists the row
       as unmet.
     - Once the sequencer and the start-up bench are built, the bench runs
       with raw offsets of both signs at 3 sigma. Start-up then either gets a
       faster self-zero and null sequence that meets the startup row, or the
       row is listed as unmet.
     - The startup bench (``thermcells/startup.py``) runs the block with no
       added offset and with plus and minus 3.01 mV at the main input, the
       pair Monte Carlo's abs(mean) + 3 sigma, and prints the largest
       settling time. The row misses 100 us and stands on the pending list
       as ``thermcells:stretch:startup`` with its figures.
   * - 4
     - The phases add up to 220 us (phi1 100, gap 10, phi2 100, gap 10, which
       is 22 clocks at 100 kHz), while the plan states a 250 us period and
       80 periods in 20 ms. A drift bench timed from 250 us slides its
       trrandom samples past the null phases, and the offset bench would
       sample at the wrong point. The suggested fix states every phase and gap
       in clocks so that they add up to the period, and triggers the bench's
       noise samples and measurements from the sequencer's phase edges.
     - The case holds by arithmetic, since 220 us is not 250 us. The
       sequencer's period is stated in clocks as the sum of its phases and
       gaps (22 clocks, 220 us, about 91 periods in 20 ms, unless a later
       design changes the phase lengths). Benches take their noise samples
       and measurement points from the sequencer's phase edges, never from a
       separate period.
     - ``rtl/az_sequencer.v`` states each phase and gap in clocks, and its
       Icarus testbench (``make rtl-test``) checks the order, the gaps and
       the 22-clock period. The offset bench takes its window from the tenth
       xfer's falling edge and prints the period it measured between xfer
       edges (``tests/test_offset_deck.py`` holds both on a stand-in).

A review of the drawn primitives read every layout as a picture, planted a
seeded draw of twelve layout faults in copies, and read the code against its
tests. Every cell was clean in DRC, LVS and extraction, but LVS merges parallel
fingers and series units before it compares and allows 1 % on the sum, and the
structure check then looked only at closed rings and at a dummy-like device at
each row end. Each case below is a test case under ``tests/`` or a planted fault
that failed on the cells and check as they were and passes now.

.. list-table:: Review of the drawn cells
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Case
     - What was done
     - Covered by
   * - 1
     - A resistor array drawn sorted (D AAAA B...B D) under the same name
       passed make and the structure check, with R1's centroid 37 um off the
       row's centre.
     - The check finds the units of each set of signal nets (a resistor
       through its series nodes, a mirror output, a pair side) and proves
       their centroid on the centre of their matched group within 5 nm, in
       rows, columns and 2D arrays alike.
     - The units_sorted fault (``tests/faults/units_sorted.patch``, caught by
       ``make check-structure``), ``test_sorted_resistor_row_fails``,
       ``test_unit_off_the_middle_fails`` and
       ``test_two_rows_off_centre_in_y_fail``.
   * - 2
     - The core mirror was not common-centroid (out1 and out3 14 um apart) and
       was one row of 16:1.
     - The mirror takes a number of rows, and its order generator
       (``thermcells/primitives/centroid.py``) puts every output's centroid
       exactly on the middle of the grid in both directions, with dummies at
       both ends of every row and in any place no output needs. The cascode
       fingers form an array of their own at their own pitch. The core's
       mirror is drawn in 5 rows of 3 places, 117.8 by 49.9 um (2.4:1) against
       286.6 by 18.4 um before, and its ratio rows stay met (within 0.006 % at
       the three corners in ``signoff run``).
     - The structure check on the built mirror (8 of 8 groups centred) in
       ``tests/test_built_cells.py``, the order tests in
       ``tests/test_mos_primitives.py`` (3:3:3:2 in 1, 3 and 5 rows, 6:6:6:4 in
       2 and 4, and refused sets), and the mirror_ratio rows.
   * - 3
     - One pair finger at W 9.9 um, one R2 unit at l 5.96 um or one MIM unit
       at 17.39 um passed LVS and the check.
     - Every unit of a matched group, dummies included, must have the size of
       the group's signal units, and stand on its line at its pitch. A unit
       slightly off its line is reported and stays in its row.
     - The finger_narrow fault, ``test_one_narrow_finger_fails``,
       ``test_narrow_finger_fails_at_either_end``,
       ``test_short_resistor_unit_fails``, ``test_small_unit_fails``,
       ``test_finger_off_its_line_is_reported`` and the grid-step cases beside
       it.
   * - 4
     - Dummies at L 0.5 um in L 4 and L 20 rows, or 20 um off the row's end,
       passed, and floating terminals counted as a dummy.
     - Dummies fall under the size and pitch rules, and every terminal must be
       on a signal net or a tapped one.
     - ``test_short_dummies_fail``, ``test_far_dummy_fails``,
       ``test_floating_emitters_fail`` and ``test_dummy_of_another_size_fails``.
   * - 5
     - An inner ring broken by 2 um passed as a well tie, and the N-well of an
       nwell ring was never read.
     - A well tie is a plain box of tap on its ring's net. An n-tap ring must
       lie on N-well along its whole length, a p-tap ring on none, and a ring
       without a tap implant fails.
     - ``test_broken_ring_inside_a_ring_is_no_well_tie``,
       ``test_untied_box_inside_a_ring_fails``,
       ``test_tap_that_is_no_box_is_no_well_tie`` and
       ``test_nwell_ring_off_its_well_fails`` (whole and partial loss).
   * - 6
     - A diff pair flattened, or with its device cells renamed, passed with
       0 devices.
     - A cell with no kit device fails, and so do a kit device that yields no
       unit, diffusion or poly outside every kit device, and a cell without the
       kind of device its name promises. Every built cell is checked against
       the device and dummy counts of its own netlist.
     - ``tests/test_built_cells.py``: the flattened, renamed and unknown-device
       copies of the built pair, and one test per cell in ``designs/``.
   * - 7
     - CUT_REACH_NM could be set to 240, 260 or 420, the dvbe post script had
       no case below -3 % or just inside, and two equal dvbe_mv lines were
       read as one.
     - A 0.49 um gap between cuts passes and one missing cut fails, for licon
       and mcon. A log must hold exactly one reading.
     - ``test_gap_just_inside_the_reach_passes``, ``test_one_missing_cut_fails``
       (each fails at 240, 260 or 420), ``test_error_near_the_bounds`` and
       ``test_garbled_logs_fail`` in ``tests/test_post.py``.
   * - 8
     - The three-pair amplifier cell's trunks were not drawn alike on both
       sides, so the nulling gates (the hold nodes) saw different neighbours.
     - Each side's trunks read gate, drain and s going out from the rows, at
       the same distances, with a second s trunk on B's side, and twin trunks
       run over the same height. The rows' lines are centred on the channel,
       and the second row's read as the first's upside down with A and B
       exchanged. In the extracted three-pair cell the largest A/B difference
       of the hold nodes' couplings fell from 1.52 fF to 0.04 fF (null_ga to s
       1.59 against null_gb to s 0.07 fF before, 1.99 and 1.99 fF after), as
       tabulated in ``doc/primitives.rst``.
     - ``tests/test_pair_symmetry.py``, which holds the trunk distances, each
       gate trunk's neighbours, the trunk heights, the rows' line orders and
       the pairs' centring to their mirror images.
   * - 9
     - e1 left the PNP array on metal 3 over the top Q8 unit only, and e8's
       metal 2 lead ran over one dummy only.
     - e1's metal 3 is a cross over all four edge units of Q8, and e8 has the
       same stub at all four corners.
     - ``test_pnp_leads_are_mirror_images`` (metal 2 and metal 3, mirrored
       about both centre lines).
   * - 10
     - guard_ring and mos imported each other, a ring's name left out its net,
       the pattern tag was a 16-bit CRC that collided after 261 orders, and
       duplicate names were caught only within ``designs/``.
     - The tap styles have a module of their own, a ring is named by its net,
       a pattern enters a name as ten hex digits of its SHA-256, and every
       primitive claims its name from a registry that refuses an unequal
       parameter set under a taken name.
     - ``tests/test_names.py``: the import graph has no circle, the registry
       refuses, 20,000 seeded orders give 20,000 tags, and every field that
       changes a cell's netlist or drawing changes its name.

The later findings L1 and L4 came from the drawn primitives read against the plan, and L3, L5 and L6 from
the autozero loop's plan.

.. list-table:: Later findings
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Case
     - What was done
     - Covered by
   * - L1
     - The plan had no budget for resistor mismatch. R1 of four small
       res_xhigh_po_1p41 units gave K a sigma of 0.75 % in 30 samples, about
       34 ppm/C at 3 sigma on its own.
     - The resistor array takes a unit width. The core's array is
       res_xhigh_po_5p73 units of 25.44 um (9.0 kohm), R1 eight pairs in
       parallel in series (equal to four units, 2,330 um2 of body) and R2 39
       units, in common centroid on five rows.
     - The res_spread row, 0.091 % in 30 samples against 0.2 %, and the goal
       res_spread_over_hand (0.80 against Pelgrom's 0.114 %). The structure
       check proves the five rows' centroids, unit sizes and dummies
       (``tests/test_structure.py``), and the tempco_mc rows hold the block.
   * - L3
     - The hold capacitor fault would not fail the drift row. Integrating
       straight onto C_h in phi2, with the core loop following within
       microseconds, removed 1 - exp(-g) of the error a phase, which can't
       overshoot at any g.
     - A discrete update: in phi2 the auxiliary amplifier integrates onto a
       transfer capacitor C_i of 0.25 pF (C_h / 20) and onto C_x, both
       preset to the buffered copy of hold_a, and in xfer C_i shares its
       charge with C_h through a T-switch. The sizing code's loop model
       (``thermcells/autozero.py``) reads Ga and de/dh from the block's
       netlist at each corner and sets C_x's width so that g is 0.415 at
       tt; it writes g per corner into the head of
       ``designs/ptat_ref.toml``.
     - ``tests/test_sizing_block.py``: g within 0.35 to 0.5 at every corner
       (0.358 to 0.491), and with C_h / 10 above 2 (2.50 to 3.45) with a
       model error that grows and changes sign from period to period. The
       loop_check bench holds the transient's e(n) / e(0) after a 0.25 mV
       step to (1 - g)^n within 20 % at every corner. Not yet built: the
       hold_cap_tenth fault, which needs the drift bench.
   * - L5
     - The auxiliary amplifier's self-zero sample, about n kT / (C_a A_a),
       is held through the next null phase and not averaged.
     - C_a is a 9-unit MIM array (about 8 pF) and A_a, the ratio of the
       auxiliary pair's transconductance to its degenerated nulling pair's,
       about 120, so C_a A_a is 869 to 981 pF at 125 C. The loop model gives
       the sample from the output current noise at 100 kHz.
     - ``thermcells/autozero.py``, written into the head of
       ``designs/ptat_ref.toml``: 8.1 to 9.0 uV at 125 C against 3 uV,
       because n is 10 to 15. Listed as
       ``thermcells:miss:aux_self_zero_sample``. Not yet built: sigma_w
       from a .noise of the static self-zero case, in the drift bench.
   * - L6
     - Nothing loaded the auxiliary output in the gaps, so it railed and
       shared that charge with the hold node at the next phi2.
     - The auxiliary output is parked on the buffered copy of hold_a
       whenever phi1 and phi2 are both low, and each T-switch's middle node
       sits on the buffered copy of its hold node while it is open.
     - The offset bench (benches/offset.sp) runs the loop with the
       sequencer through ten normal periods; vos_residual/schematic over 30
       samples at tt. Not yet built: the drift row and its per-period
       ripple figure.
   * - L4
     - ngspice gives the body of res_xhigh_po no thermal noise, so R1, R2,
       R_f and every degeneration resistor vanished from .noise.
     - The noise bench copies the netlist under test with a current source
       across every res_xhigh_po instance that carries the noise of an ideal
       resistor equal to its body (70 instances in the block).
     - ``tests/test_noise_bench.py``: one 9 kohm unit reads 12.40 nV/rtHz
       with the added noise against 4kTR within 2 %, and 1.50 nV/rtHz
       without it; a resistor whose w or l can't be read, or a netlist without
       one, fails.
   * - L7
     - A review of the built block found four document claims beyond it:
       the drift row, acquisition with mismatch, PSRR after extraction and
       the inputs' logic level.
     - Each is now stated in ``doc/ptat_ref.rst``, and the circuit is
       unchanged.
     - ``ptat_ref:spec:vref_drift``, ``thermcells:stretch:startup``.


Third review
------------

The third review worked cases through the gate filter that the plan took after the first block missed the
noise row (thermcells architecture, "Gate filter"). The rows below say what the block now has for each
finding, and which issue will build the rest.

.. list-table:: Third review: the gate filter
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Case
     - What was done
     - Covered by
   * - G1
     - The switches' injected charge leaves a steady error on gf that
       builds only once fast falls, and that moves over temperature, which
       the tied tempco benches can't see.
     - Every switch at gf or casf is a 0.84 by 0.5 um PMOS; the two of a
       path are alike, each with 0.42 um dummies on both sides gated the
       other way. The sizing code gives a switch's channel charge (0.73 fC)
       and q / C_s without dummies (3.33 mV) at tt.
     - ``tests/test_ptat_ref.py`` (the switches and their dummies),
       ``tests/test_gate_filter.py`` (the hand figures). Not yet built: the
       clock-rate settling and ready, and gate_filter_move_uv (the hold drift
       issue); the study's error against q / C_s (the noise issue).
   * - G2
     - C_g straight on the mirror gate in reset and fast took the phase
       margin to about 20 degrees, and the first block had only 38.2 at
       ff_hot_high.
     - The tie is a switch and 1.03 Mohm of narrow units, the switch on the
       driven side. The zero resistor is two 15 um units instead of one.
     - The stability bench, loop broken at the main pair's inputs, tied and
       with the paths as their equivalent resistors: rows phase_margin and
       gain_margin, and the goal crossover_over_hand at tt
       (``tests/test_stability.py`` holds the deck to a loop of known gain).
   * - G3
     - The filter's capacitors on g and cas slowed start-up, and a ready that
       waited for 2 uV of correction would need about 12 acquisition
       periods.
     - The resistive tie of G2, closed while rst or fast is high.
     - core_start and the startup stretch row. Not yet built: ready (the hold
       drift issue).
   * - G4
     - Sampling once a period folds the mirror gate's wideband noise into
       the band, which .noise of the equivalent resistor can't see.
     - The equivalent-resistor copy of the netlist
       (``thermcells/gate_filter.py``) that the noise bench will use.
     - Not yet built: the folded term and the gate_filter study (the noise
       issue).
   * - G5
     - The noise study's leakage was ngspice's gmin, and tempco_mc with rst
       low left gf floating.
     - PMOS switches only, in N-wells on the driven node; gmin 1e-15 in
       every bench that runs the gate filter, said in each deck; the tie has
       an input of its own (tie) that every DC bench holds high, tempco_mc
       included.
     - ``tests/test_ptat_ref.py`` (every device at gf and casf is a PMOS on
       its driven node's well, or the tie's resistor); the decks. Not yet
       built: the 0.5 pA injection of the gate_filter study (the noise issue).
