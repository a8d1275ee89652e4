Design review
=============

The first review of the plan had three reviewers, one each for ordinary operation, for limits, errors and mode changes, and for the budgets. A second review of the plan gave three more cases. The change of the gain cell's common-mode feedback that the second review's first case led to was read by one fresh reviewer, who got only the specification and the changed plan.

A row names the test or run that covers it once that exists. Until then it names the part that will cover it, and the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bare controller pair maps VCTRL to x on the scale of its overdrive, which moves 1.3 to 1.7 times from -40 to 125 C, so one fixed window gives only 30 to 33 dB within 2 dB over temperature.
     - high
     - Source-degenerated controller with res_xhigh_po R_C and I_B = VREF/R_B, so that x is a ratio of matched resistors.
     - The gain bench at five corners on the schematic (alegainsizer prove vga, doc/vga.rst): the window of 0.25 to 0.9 V that ``alegainsizer size vga`` chose gives 48.7 to 67.5 dB of range and at most 1.56 dB of error. The pair's 1/gm next to R_C still moves the slope from 74.8 dB/V at ff and 125 C to 107.5 dB/V at ss and -40 C. The theory report of the controller at -40 and 125 C is not built; it needs the controller's table model. The rows stay pending until the VGA's layout exists.
   * - 2
     - With x from 0 the widest span within 2 dB is 36 to 38 dB, and a range taken as largest minus smallest lets K = 1 pass.
     - high
     - x runs from about -0.6 to K - 0.5. range_db is the widest contiguous part within 2 dB of its own line. K is one record field.
     - The stage bench sweeps x = -0.6, 0, (K-1)/2 and K - 0.5 (rows stage_span and stage_span_mismatch). K is one record field, and tests/test_devices.py::test_generator_follows_k rebuilds the cell at K = 1. ``alegainsizer theory`` prints the three-cell range of eq. (1) at the record's K and at K = 1 on the same window (43.23 and 40.66 dB), and tests/test_theory.py::test_window_report_clipped_at_k_1 holds K = 1 below the record's K. alegainsizer/figures.py computes range_db as the widest contiguous part within 2 dB of its own line (tests/test_figures.py). The range row and the K = 1 fault are not built yet.
   * - 3
     - Bandwidth, high-pass corner and PSRR budgeted at 27 C only. The top gain moves by +14 to -9 dB over temperature.
     - high
     - Every budget is judged at each corner's own top gain.
     - The stage rows run at all five corners on the extracted netlist. The VGA's gain, bw and psrr benches judge each corner at its own top of the window on the schematic: bandwidth at least 64.3 MHz, PSRR at least 42.7 dB (doc/vga.rst). The high-pass corner waits for the offset loop.
   * - 4
     - CMFB on the PMOS source gates has no headroom at ss and -40 C, so the CMFB pair is in triode and PSRR falls to 27 to 33 dB.
     - high
     - CMFB steers NMOS sinks near 0.7 V. The PMOS sources stay long and biased from VDD.
     - The cell's CMFB drives two NMOS trim sinks at the outputs (see the second review, case 1). Rows stage_common_mode and stage_common_mode_mismatch hold the common mode at five corners and over mismatch. The psrr bench of the VGA gives at least 42.6 dB at five corners with the offset loop closed (signoff run on commit 74f5ac2), after the PMOS sources were widened to 8 um. ``alegainsizer prove vga --saturation`` finds every device outside the start-up branch in saturation at five corners and both ends of the window (worst +45.8 mV); the dc bench's saturation figure is not built (vga:spec:saturation).
   * - 5
     - Ripple bench with tone and toggle both at 1 MHz, and an inverter chain whose supply line sits at twice the toggle frequency, so measured over predicted comes out near 10^5.
     - high
     - A bank of buf_16 cells in phase at 1.3 MHz, tone at 1 MHz, whole-period FFT window, .ac supply gain in the same deck.
     - Not built yet (release1:bench:supply_rejection, vga:spec:ripple_agreement).
   * - 6
     - An opened integrator resistor leaves a node with no DC path, so the run is voided or the loop works on one side and passes at 19 mV.
     - high
     - rshunt = 1e12 in [spice] options, and the offset limit held at 3 sigma and in every sample.
     - rshunt = 1e12 is in signoff/vga.toml. The offset rows hold at 3 sigma (2.18 mV) and in all 120 samples (within 1.57 mV) on the schematic. tests/test_vga.py::test_open_integrator_resistor_fails_the_offset_rows applies tests/faults/open_integrator_resistor.patch to a copy of the generator: the open node falls to ground, the loop rails, and the offset post script refuses the run at tt, since 1.67 V stand between OUTP and the amplifier's input that the resistor no longer joins (before that check the offset read +901 mV). The layout fault entry comes with the VGA's layout (release1:fault:open_integrator_resistor).
   * - 7
     - Tables that keep ngspice's intrinsic cgg and cgd miss overlap and junction parts, so a predicted 12 MHz is really 9.8 to 11.3 MHz.
     - medium
     - Tables store Cgg with overlaps, Cgd from cgdo, and junction capacitance per width. One predicted pole is checked against an .ac run.
     - The tables store cgg with cgso, cgdo and cgbo, cgd and cdg as the overlap less ngspice's intrinsic transcapacitance, and the drain and source junction capacitance (tests/test_lookup.py::test_capacitances_carry_overlap). The unloaded output pole of the gain cell at x = 1.5 predicted from them is 2117 MHz against 1940 MHz in an .ac run of the schematic cell at tt, 9.1% high (tests/test_predict.py::test_pole_against_an_ac_run holds it within 15%, and ``make predict`` repeats the check with the full tables).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A CMFB that trims the load tail corrects a PMOS mirror error through M3 and M4, so a 2% error moves gm3 and the top gain by 1 to 2 dB per cell, and no gain row runs with mismatch.
     - high
     - The load tail is a pure copy of 2(K I_B - I_C). Two matched trim sinks at OUTP and OUTN carry t I_B each (t = 1), and the CMFB steers them. The gain rows of the VGA get mismatch twins.
     - The case held for the plan. The probe benches/probes/cmfb_trim.py (stage bench at tt on the schematic, both PMOS sources 2% wide) moved the top stage gain by 0.27 dB with the trim sinks in the load tail and by 0.02 dB with them at the outputs. In the load tail the nominal trim current also passes through M3 and M4, and the top gain fell from 6.67 to -0.45 dB. Rows stage_gain_spread (sigma of the top gain over 20 samples at most 0.17 dB), stage_span_mismatch and stage_common_mode_mismatch guard the cell. range_mismatch, gain_error_mismatch and bandwidth_mismatch wait for their benches.
   * - 2
     - The V-to-I stage's amplifier takes its tail from I_B, so the VGA can power up with every current at zero, and no bench starts from zero supply.
     - high
     - A start-up branch in the V-to-I stage, and a supply-ramp transient from 0 V without nodesets for the VGA and the bandgap.
     - The startup bench (benches/startup.sp, 1 us ramp, no nodeset) settles every node within 1% at five corners by 1.38 us on the schematic (signoff run on commit 74f5ac2, doc/vga.rst). tests/test_vga.py runs it at tt, and runs the copy without the kick device (tests/faults/no_startup_kick.patch), whose operating point is the zero-current state that the post script refuses. vga:spec:startup stays pending for the layout. The bandgap's ramp is named in its bandgap:* pending row.
   * - 3
     - 1.2 V across R_B from a 1.8 V supply leaves the V-to-I NMOS and its PMOS mirror diode without headroom at every corner.
     - high
     - Regulate R_B to a low tap of VREF, so that I_B = a VREF/R_B, and carry a through the x equation, the record and the theory report.
     - The V-to-I stage holds R_B at the tap a VREF = 0.3 V of a res_xhigh_po ladder (a = 0.25, carried in the record's ladder and tap fields). ``alegainsizer prove vga --saturation`` finds its amplifier, follower and mirrors in saturation at five corners, the amplifier's tail at 74.6 mV or more.

Review of the changed common-mode feedback
------------------------------------------

The fresh reviewer got the specification and the plan of the second review's first case, with the trim sinks at the outputs, a 6-finger 5 um / 1 um trim mirror, a 4 um / 0.5 um CMFB pair and 4 um / 0.5 um PMOS diodes. Its three cases were checked with a common-mode kick of 5 uA out of both outputs on the stage bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trim mirror's 150 um2 of gate puts a pole near 80 MHz inside a loop whose unity-gain frequency is several hundred MHz in cells 1 and 2, so the common mode rings or oscillates.
     - high
     - The trim mirror is 1.5 um / 0.5 um per finger (one finger in the diode, two in each sink), the CMFB pair 4 um / 0.3 um and the PMOS diodes 4 um / 0.3 um.
     - The case held. In benches/probes/cmfb_variants.py (stage bench, schematic, five corners) the reviewed sizing rings with a late peak-to-peak of 0.33 to 1.08 times the kick's first excursion. A trim mirror at L = 1 um gives 0.09 to 0.82, 8 um / 0.15 um PMOS diodes run away at ff and 125 C, and the design stays at or below 0.0005. Row stage_cm_settling (at most 0.02) judges the extracted cell at five corners.
   * - 2
     - The PMOS diodes of 4 um / 0.5 um put the CMFB sense device's drain about 0.1 V above its source at ss and -40 C, so it leaves saturation and the loop gain collapses.
     - medium
     - PMOS diodes of 4 um / 0.3 um.
     - The case held. In the same probe the sense device of the reviewed sizing keeps only 0.082 V at ss and -40 C, and with the fix at least 0.201 V at every corner. 4 um / 0.15 um diodes keep 0.40 V but leave the common mode 75 mV low at ff and 125 C. Rows stage_common_mode and stage_common_mode_mismatch, and row saturation once the dc bench exists (vga:spec:saturation).
   * - 3
     - The 200 uA PMOS sources' output conductance leaks the supply into each output, about -22 dB at ff and 125 C, so PSRR is about 34 dB against 40 dB at a 12 dB top gain.
     - medium
     - No change yet. The stage bench prints the single-ended supply gain at the top of the window as stage.supply_db, which the psrr bench of the whole VGA will judge.
     - Fixed by the PMOS sources, widened from 4 um to 8 um per finger: the extracted stage bench now gives a supply gain of -36.6 to -50.8 dB, and the VGA's psrr bench at least 42.7 dB at five corners. Before the change the I_B sink feeding each cell's PMOS diode had only 0.3 to 0.5 V and passed the supply into every output at -20 dB.

Review of the changed controller and bias
-----------------------------------------

The cases of the review of the changed controller and bias, in the shared design review, and where the built VGA stands on each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A controller whose tail and centre follow K turns K = 1 into a 3 dB lift per cell with the same straightness.
     - high
     - The controller's map has record fields of its own (x_centre, x_half); only the load share of each cell follows K.
     - tests/test_vga.py::test_load_share_follows_k_and_the_rest_does_not. The gain bench at tt on a copy of the record at K = 1 gives 37.9 dB of range against 58.7 dB with the sizer's window (doc/vga.rst). The fault entry comes with the VGA's layout.
   * - 2
     - A compressive shape scaled by kT/q covers more x cold than hot.
     - high
     - Every scale of the shape is a ratio of res_xhigh_po resistors, except the pair's 1/gm next to R_C.
     - Partly open. The 1/gm part moves the slope from 74.8 to 107.5 dB/V over temperature. Range and error hold at five corners (48.7 dB and 1.56 dB at worst), but the headroom of the PMOS pair at 1.8 V limits the window to 0.65 V, and so the share of R_C.
   * - 3
     - VCTRL above the window empties the load tail and gives 25 dB per cell.
     - high
     - x stops at x_centre + x_half = 1.7, where the load tail keeps (K - 1.7) I_B = 0.3 I_B per side.
     - Probe runs of the whole VGA give 28 to 32 dB in all with VCTRL at 1.2 V and 1.8 V at five corners (doc/vga.rst). With the loop closed and VCTRL at 1.8 V the high-pass corner is 56 to 121 kHz and a 1 mV step settles without ringing (rows loop_ringing and loop_settling, benches/loop.sp, five corners). With VCTRL at 0 V the loop gain stays below one.
   * - 4
     - The PSRR budget assumed -36 dB of supply gain.
     - medium
     - The psrr bench uses each corner's own top gain and supply gain.
     - psrr bench at five corners, 42.7 to 49.8 dB. ``alegainsizer size vga`` takes the measured supply gain of each corner (design/vga.supply.csv), and tests/test_size.py::test_too_little_top_gain_hot_is_rejected holds a candidate with 14.9 dB of top gain at ff and 125 C short of the 46 dB budget.

Fresh review of the VGA at schematic level
------------------------------------------

One fresh reviewer read the specification and the plan of doc/vga.rst (bias, controller and benches, with R_C of four units, V_MID at the seventh tap and a window of 0.2 to 0.9 V) and ran ngspice on the schematic. It found four faults, and checked without fault the start-up from supply ramps of 10 us to 1 ms at five corners, VCTRL from 0 to 1.8 V and a 100 mV step of VDD. The sizer's later choice (five units, eighth tap, 0.25 to 0.9 V) is what the last column judges.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit's ngspice model gives res_xhigh_po no temperature coefficient. With the model card's -2.5e-3 per K put back by hand through the sheet resistance, I_B at ff and 125 C rises to about 73 uA, the pair's 1/gm falls, and the range there drops from 47.3 to 44.3 dB.
     - high
     - None in the design yet. With the coefficient put back, the extracted top cell of the present design fails the range and PSRR rows at ff and 125 C. A corner with the coefficient needs the sheet resistance set per temperature, which the kit's corner files do not do.
     - Not covered. Listed as open in doc/vga.rst.
   * - 2
     - At ss and -40 C the top of the window sits near x = 1.7, so the gain error is 1.57 dB there and the stretch row of 1.5 dB fails. Moving the window 13 mV up gives 2.09 dB.
     - medium
     - The sizer judges the error at every corner. Its window gives 1.56 dB at ss and -40 C on the schematic, against 1.25 dB predicted: the model misses about 0.3 dB of the bend near the limit.
     - gain_error row at five corners; gain_error_stretch is missed (1.56 dB).
   * - 3
     - An offset loop that nulls the output by injecting at cell 1's outputs needs up to 115 uA at the bottom of the window with mismatch, because cells 2 and 3 attenuate by about 25 dB there, and so overdrives cell 1 (gain error 10.2 dB in one ss sample at -40 C). The top of the window needs at most 5.6 uA.
     - high
     - Each transconductor tail is 0.3 I_B, so the correction is bounded to 15 uA per side.
     - The gain rows over 20 mismatch samples run with the loop closed: range 55.8 to 60.8 dB, gain error at most 0.68 dB, bandwidth at least 73.5 MHz. The bottom of the window at -40 C over mismatch was not run.
   * - 4
     - In a 2.5 mV sweep at tt, at VCTRL = 0.8075 V, ngspice found a false operating point (supply current -96 mA, gain -307 dB) despite the nodeset and the options.
     - low
     - The gain bench prints each point's output common mode, and its post script refuses a point more than 0.15 V from V_CM.
     - tests/test_gain.py::test_false_operating_point_fails, in both directions.

Probe of the supply rejection on the schematic
----------------------------------------------

A probe of the schematic VGA gave each group of devices its own supply source and read each group's share of the supply gain at the outputs, and ran the saturation check at a crossing that it did not cover. These are findings of measurement, not of a reviewer. The changes are sizes within the planned circuit (doc/vga.rst, section Supply rejection), so no fresh review of a changed plan was run. The last two rows were found while the fixes were run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PSRR 38.7 dB at ss, -40 C with low resistors and capacitors: the controller's VCTRL-side tail (xpt2) has 28 mV above its saturation voltage and 42.5 uS of output conductance, and its current reaches every cell's input tail, so the supply comes out as common mode. A mismatch draw there spreads PSRR from 33.9 to 41.5 dB. At ff and 125 C the cells' PMOS sources set it (42.6 dB).
     - high
     - PMOS mirror unit 16 / 2 in place of 8 / 2 (69 mV of margin at that crossing), cell sources 16 / 2 in place of 8 / 1, CMFB pair of two fingers per side.
     - psrr at five corners (48.4 to 56.5 dB, ``signoff run signoff/vga.toml`` on commit c389968) and at six crossings (at least 47.6 dB, ``signoff sim signoff/crossings.toml psrr --schematic``, same commit); row psrr_mismatch at tt (51.1 to 56.0 dB in 20 samples); 20 samples at the cold crossing, 42.3 to 53.3 dB.
   * - 2
     - Each cell's common-mode impedance is 2.6 to 3.0 kOhm, the inverse of its common-mode loop's transconductance, flat from 10 kHz to 10 MHz, so capacitors on PBIAS or IBP win nothing. The what-if of a trim share t = 2 doubled that transconductance (44.8 dB at the crossing), but the common-mode loop then oscillates in the stage bench (ringing 36.8 against 0.02), and t = 1.5 rings at 0.18.
     - high
     - The trim share stays at 1. The CMFB pair's second finger raises its gm/ID at the same current (ringing at most 0.008 extracted).
     - stage_cm_settling at five corners on the extracted cell; benches/probes/psrr_variants.py --stage with the variants of doc/vga.rst.
   * - 3
     - The loop's CMFB sense device (xmcsn) is out of saturation at sf, -40 C (-8.5 mV at both ends of the window), a crossing that the saturation check did not run. The check also loaded nominal resistors and capacitors at every corner.
     - medium
     - The loop's loads go from 16 / 2 to 16 / 1, so their diodes need less voltage. ``alegainsizer prove vga --saturation`` runs the five corners and the six crossings, each with its own resistor and capacitor corner.
     - ``alegainsizer prove vga --saturation`` on commit c389968: every device outside the start-up branch saturated at eleven corners, worst +14.0 mV; tests/test_saturation.py::test_deck_loads_the_resistor_and_capacitor_corner.
   * - 4
     - At tt and 85 C the gain bench lands at VCTRL = 0.38 V on a false operating point (-242.6 dB, output common mode 1.251 V inside the guard), and range_db reads 218 dB from two points. The state is one of the kit's res_xhigh_po model, whose resistance turns negative beyond about 34 V across a unit: R_C's inner nodes at -24.6 V. Over 20 mismatch samples at tt such states appeared in 1 to 9 of 21 gain runs, depending on the design and the nodesets, in the sense resistors, the transconductor's degeneration and R_B as well.
     - high
     - The benches solve a point again by source stepping when the supply current lies outside 0 to 10 mA, the gain and psrr post scripts refuse an operating point with any node more than 50 mV outside the supply, and range_db counts only parts of at least five points. Nodesets of the controller's nodes made such states more frequent and are not used.
     - tests/test_gain.py::test_false_point_at_tt_and_85_c_is_refused on the committed copy of that run (tests/cases/false_point); tests/test_post.py; tests/test_figures.py (a one-point glitch of -240 dB, the K = 1 run, parts of exactly four and five points); no false point in 42 gain runs at tt, 27 and 85 C, with the retry (doc/vga.rst, section False operating points).
   * - 5
     - With the new sizes the start-up bench failed at ss and -40 C: during the ramp one cell's sense midpoint ran off to -2.5e6 V and the outputs stayed at 2.19 V.
     - high
     - The start-up transient takes steps of at most 5 ns.
     - row startup at five corners, settled 1.31 to 1.57 us (signoff run on commit c389968).
   * - 6
     - The gain error at ss and -40 C rose from 1.56 to 1.64 dB with the PMOS unit of 16 / 2, and the loop's offset 3 sigma from 2.18 to 3.15 mV with the shorter loads.
     - low
     - None: both keep their limits (2 dB, 20 mV). gain_error_stretch (1.5 dB) was missed before as well.
     - gain_error and offset rows at five corners and 120 samples (signoff run on commit c389968).

Review of the layout plan
-------------------------

One fresh reviewer read the specification and the plan with the layout of the VGA, the CI budget and the PSRR budget. It found nothing to show against the VDD-to-PBIAS short (netgen sees a shorted diode), the opened sense resistor (the integrator saturates and both offset rows fail) or PSRR after extraction (a one-unit imbalance of the supply strap's coupling into the arrays gives about 75 dB).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the integrator's ring removed, the outer ring around the whole VGA still encloses the loop's devices and is tied to VSS, so a check that accepts any ring passes and the fault is not caught. A gap in the inner ring hides the same way.
     - high
     - layout/guard_ring.py takes ring candidates only from the shapes of the vga_integrator instance and traces the ring's net to the top cell's VSS label through li1, metal and vias, never through the substrate or a tap.
     - tests/test_guard_ring.py (an outer ring with no inner ring, an outer ring joined to VSS around an inner ring with a 1 um gap, and an outer ring around a closed inner ring, which passes); the fault entry no_guard_ring of signoff/vga.toml.
   * - 2
     - The ring encloses the integrator and its arrays, but the loop cell also holds the sense resistors and the transconductor outside it, so a check over the whole loop instance fails the clean layout, and a fault whose command fails on a clean copy fails the faults check.
     - medium
     - The integrator and its arrays are the child cell vga_integrator, which draws the ring; the check points at that instance.
     - ``make guard-ring`` on build/layout/vga_offset_loop.gds (passes, 136 device shapes enclosed); the faults check of ``signoff run signoff/vga.toml`` runs the same command on a clean copy and on the copy without the ring.
   * - 3
     - On two cores the offset row's 120 samples run in the check and again in each opened-resistor entry, the mismatch twins add 80 runs, five fault copies rebuild the layouts, and a ripple bank of about 100 buf_16 cells would run ten transients; a 30-minute line cannot hold.
     - high
     - One opened-resistor entry, on spec:offset; a cell that no bench simulates keeps "c"; the ripple bank is one buf_16 and a current-controlled source drawing N - 1 times its supply current; each CI line is measured on two cores with the first top cell.
     - .ci/run timed on two cores with each layout: 21 min 34 s with the loop cell (doc/vga.rst, section Layout of the offset loop, fresh clone of commit ce54f5d), and 26 min 31 s with the top cell, whose benches then run on the schematic (doc/vga.rst, section Extraction and simulation time, fresh clone of commit abfaa40). The extracted top cell does not fit the budget at all, so CI holds the rows to the schematic (review of the changed sign-off plan, below).

Review of the changed sign-off plan
-----------------------------------

One fresh reviewer read the specification, the layout and CI sections of the plan, and the change: the top cell as built, the size of signoff's RC netlist of it and the times of the benches on it, the sign-off split in two for CI, the two faults marked release = true, the tool: reasons, the offset post script that prints the offset of an unsettled point, and KLU.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A routing change in layout/vga.tcl that keeps the connectivity but harms a figure (a narrowed VDD strap, a stub on one output track) passes DRC and LVS, and CI runs no bench on the extracted top cell, so it stays green.
     - high
     - None in CI. Even the runs with one operating point pass signoff's 30-minute limit at ss and -40 C on the extracted top cell (psrr), so no row fits CI's hour. The full ``signoff run signoff/vga.toml`` sees such a change; the open item stands in doc/vga.rst.
     - The extracted runs outside CI in doc/vga.rst, section Extraction and simulation time.
   * - 2
     - A sample whose bias rests in its zero-current state has both outputs near VDD, so the post script prints an offset near 0 mV and the offset rows pass.
     - high
     - settled is 0 whenever the output common mode lies more than 0.15 V from V_CM, so the own row loop_offset_settled fails that sample. The offset stays printed, because signoff counts a refused run as no catch for the opened resistor.
     - tests/test_offset.py (test_dead_bias_is_printed_unsettled, the common mode just past its band on both sides); row loop_offset_settled.
   * - 3
     - The tool: reasons blame ngspice's read of the netlist, while part of the time is the benches' own: an operating point fails Newton from nodesets written for the schematic, and the gain bench at ff and 125 C finishes where the one at tt does not.
     - high
     - The reasons name both: the netlist's size, which alone costs 28 s a run, about 80 minutes of two cores for the 340 runs, and the convergence from the schematic's nodesets, which is the project's and stands as an open item. Every bench that runs the top cell may take 600 minutes in the full run, so that it ends with figures rather than at signoff's limit.
     - doc/vga.rst, section Extraction and simulation time (times of the gain runs at tt and at ff and 125 C).
   * - 4
     - The faults K = 1 and the opened sense resistor run only at a release, where the gain bench at tt may not finish, so their catch is never shown.
     - high
     - Both catches are shown on the schematic in CI: the record with K = 1 gives 37.12 dB of range at tt against 45 dB, and the opened resistor rails the loop at 1254 mV with settled = 0. The layout copies stay release-only.
     - tests/test_vga.py (test_k_equals_one_fails_the_range_at_tt, test_open_integrator_resistor_fails_the_offset_rows).
   * - 5
     - A probe label placed on the wrong net (out1p on the n track) passes LVS, which matches devices and ports, and every bench that probes the net reads the other side.
     - medium
     - The loop's labels are taken from the loop cell's own labels, and the top cell's from the coordinates of the tracks that it draws. A check of each label against the net that LVS matches is not built.
     - tests/test_layout.py (every port and probe label once in the top cell). The label-to-net check stays open.
   * - 6
     - The top cell's VSS port is on met3, and a guard-ring check that traces only to met2 fails the clean top cell.
     - medium
     - None needed: the check traces through every layer up to met4.
     - ``make guard-ring`` on build/layout/vga.gds (ring met1, via, met2, via2, met3 to the VSS label); the faults check runs the command on the clean copy first.
   * - 7
     - vga_control's VSS trunks end on the loop's guard ring at both sides, so part of its return current flows round the integrator and its arrays.
     - medium
     - Only the left trunk ties to the ring; the right one ends on the VSS strap under the gain cells.
     - layout/vga.tcl; DRC, LVS and the guard-ring check on the top cell. The ring's current was not measured.
   * - 8
     - The CI lines of the top cell have no times, so nothing shows that CI fits its hour.
     - low
     - .ci/run timed on two cores with each part.
     - .ci/run on two cores on a fresh clone of commit abfaa40: 26 min 31 s, each part in doc/vga.rst, section Extraction and simulation time.

False operating points of the benches
-------------------------------------

Runs of the offset and gain benches past CI's samples, and a reading of the start-up bench, showed figures judged on states that no circuit has, and a row that a dead start-up branch could pass. These are findings of measurement and of reading the benches, not of a reviewer. The fixes are in the benches and their post scripts, not in the circuit or the plan, so no fresh review of a changed plan was run. Rows 2, 4 and 6 were found while the fixes were run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Offset bench, sample 80 at -40 C on commit 0a1260b: the refined solution holds the transconductor's sources at 49.79 V and -1.11 V, no current flows in the integrator's resistors, and the post script takes it (-5.55 mV, 4230 uA of correction), so offset_samples passes on a figure that no circuit gives.
     - high
     - Each solution is written to a raw file; a solution with a node more than 50 mV outside the supply, or a correction above 1.5 times one transconductor tail, is false, and the next sound solution is taken; a run with none is refused. The deck solves a solution again when the supply current or a labelled net marks it.
     - tests/test_offset.py (the case, each bound just past and just inside, both orders, missing and garbled raw files, the deck run on the case's cells)
   * - 2
     - Offset bench, sample 47 at -40 C on commit 73f2342: both solutions hold R_B's inner node at 484 V with 0.56 mA of supply current and PBIAS and NBIAS at 0.64 V, inside the retry's band of 0 to 10 mA and with every labelled net inside the supply. The earlier post script read -0.57 mV; the new one would refuse the run.
     - high
     - The retry's band is half to twice the sizing record's supply current (1.405 to 5.62 mA) in the gain, psrr, bw and offset benches. The sample now reads -0.55 mV from a sound solution.
     - tests/test_offset.py (the band against the record); the 300-sample offset run in doc/vga.rst, section False operating points
   * - 3
     - Gain bench, sample 26 at tt on commit 0a1260b: 43 V inside the degeneration unit with 2.83 mA of supply current, -106.1 dB at 0.337 V, so the deck never solved the point again and the post script refused the whole run; in CI's samples that fails range_mismatch on a point that a second solve gives.
     - high
     - The gain and psrr decks solve a point again when a labelled net lies outside the supply or 0.5 V stands across the degeneration or a sense resistor, besides the supply current.
     - tests/test_gain.py and tests/test_psrr.py (the decks' test in ngspice on a stand-in, the kept states); 60 gain samples at tt all give a range
   * - 4
     - After a retry the .ac solves its own operating point from the retried state and lands on a false one again behind a sound op file (samples 22 and 35 at tt on commit 73f2342: 31.1 dB of range with 14.4 dB of error, and 47.7 dB with 36.1 dB), and the post script takes it.
     - high
     - After a retry the circuit is reset again and the .ac runs by source stepping. Where no retry ran, an .ac can still differ from the op that the post script reads.
     - tests/test_gain.py (the .ac after a retry; the remaining case as a listed miss)
   * - 5
     - The loop, p1db, dc and bw benches judge their rows without reading their operating points against the supply.
     - medium
     - Each writes its operating points and its post script refuses a node outside the supply (bw and dc get post scripts). loop, p1db and dc do not solve a false point again, so it fails the run.
     - tests/test_bw.py, test_dc.py, test_loop.py and test_p1db.py (a false point of each bench from benches/probes/bench_false_points.py)
   * - 6
     - The start-up bench judged the end of a 1 us ramp against its own .op, so a dead start-up branch passes when the .op lands on the running state. Judged against absolute targets, a copy without the kick device still starts on a 1 us and on a 1 ms ramp at tt, ss_cold and ff_hot: the amplifier's tail conducts while PBIAS lags VDD through its diode.
     - high
     - Targets per corner in the sizing record, a 1 ms ramp and a start at full VDD with PBIAS and NBIAS held off by bench switches until 2 us. The held case fails the copy at tt and ss_cold; at ff_hot the released copy starts too, so the row misses the fault there. The design was not changed to catch it.
     - tests/test_startup.py; tests/test_vga.py::test_without_the_startup_kick (the ramps at three corners and the held case at ff_hot as strict expected failures)

Review of the extracted view of the top cell
--------------------------------------------

One fresh reviewer read the specification, the plan with its section on the extracted view of the top cell, the sign-off command's manual and the measured size of signoff's own RC netlist, and ran one short ngspice check of merged fingers. Its five cases and where the compact view of commit 0ba732b stands on each (doc/vga.rst, section Compact RC view of the top cell).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - signoff compares the project's extraction with the schematic before any bench runs. A sense resistor cut in the layout alone then voids every offset run, and a fault copy that does not rebuild the extraction keeps the clean netlist. K = 1 and the VDD-to-PBIAS short meet the same comparison or a failed build.
     - high
     - Every fault that touches the record or a layout now builds ``make extract`` after its layout, and ``make extract`` writes a netlist for the shorted and the opened layout too (Magic's crash on the shorted ports is worked round, and a layout without a sound operating point keeps the first pass). The opened resistor planted in the layout script and the netlist generator in one patch, with the layout-only cut as a second entry that fails lvs, is not built yet: the two faults that run rows stay release = true until the rows run on the compact view in CI.
     - ``make extract`` on copies with tests/faults/open_sense_resistor.patch and tests/faults/vdd_bias_short.patch; the fault vdd_bias_short in CI. The combined patch is open.
   * - 2
     - N fingers merged into one instance with m = N and mult = 1 share one Vth draw at one finger's sigma, sqrt(N) times too wide, so the offset and psrr_mismatch rows would read about twice their spread.
     - high
     - Every merged MOS instance carries mult = N beside m = N, every merged MIM instance mf = N. Resistor units are never merged, since ngspice ignores m on them.
     - tests/test_reduce.py (a merged pair against two fingers over 100 samples at tt_mm; m ignored on a resistor unit); the offset sigma over 120 samples in doc/vga.rst
   * - 3
     - A guard that refuses only nodes outside the supply cannot see a false state whose nodes all lie inside it. Checked on signoff's RC netlist: the dc bench's 39.5 mA state has 1,344 nodes outside the supply, so the node guard catches that one.
     - medium
     - Every bench prints its supply current and the common mode of each cell's outputs, NBIAS and PBIAS at each point that it judges, and its post script refuses a point whose current lies more than 15% outside the sizing record's range at that process and temperature, or whose nets lie more than 30 to 80 mV outside the schematic's range there (the guard section of design/vga.sizing.json, from benches/probes/guard_targets.py).
     - tests/test_guard.py (each bound just past and just inside on both sides, both orders, missing and garbled lines, and an ngspice run of the bw bench with 50 uA drawn from each output of cell 1, which lies inside the supply and is refused); the counts in doc/vga.rst, section False operating points
   * - 4
     - The fidelity probe's reference, signoff's own netlist, can itself land on a false state, and a fixed seed draws another circuit for sample k when the instance count differs, so offsets of single samples cannot be compared.
     - high
     - The probe runs both netlists through the same guards and leaves out a run that fails them, with the reason. The offset is compared with mismatch off and 1 mV between the inputs, and the mismatch spread as the sigma of the 120 offset samples against the schematic's.
     - benches/probes/fidelity.py; its table in doc/vga.rst. The reference dc sweep lands on a false state (41.9 mA, an inner node of a resistor unit at -28.8 V) and is left out.
   * - 5
     - signoff runs each fault on its share of the cores, so on two cores the opened resistor's 120 offset runs are serial. At about 8 s a run the fault tail is 26 minutes and CI about 70 minutes.
     - high
     - The per-run cost was measured on the compact view: 19.6 s to read its 1,023 instances, about 20 s more for the dc bench's operating point with Sparse 1.3, and 2.4 to 11 minutes for a whole bench run in the fidelity runs. That is far from the plan's 8 s, so the whole sign-off on the view does not fit CI's hour on two cores, and CI still holds the rows to the schematic (doc/vga.rst).
     - the timing table in doc/vga.rst
