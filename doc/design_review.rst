Design review
=============

The plan was reviewed twice before and during the first cut, and the first cut once more. Reviewers worked
concrete cases through it by hand, with no circuit simulation, and each finding below names the failing case,
how bad it is, what was changed and the deck or test that now covers it. Findings R1 to R10 came from the
first review of the plan. S1 to S4 came from a second reading of the plan and the specification, and each was
then run on the circuit where its part exists (S2 waits for the register's flow). T1 to T6 came from a review
of the first cut, its CI run and its netlists, with four cases simulated beside it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - First load step at any corner. Inverters between the comparators and the register turned up and
       down over, so the digital loop was positive feedback and the array emptied below the window.
     - fatal
     - sg13g2_buf_1 between each comparator and the register; up is high when vreg < vthl.
     - benches/polarity.sp holds vreg 50 mV below V_REF for 10 cycles, then 50 mV above. Rows polarity_up
       and polarity_down need at least 8 units in each direction. The hold is through 0.1 ohm, not a
       weak pull, because the units and pass device source up to 40 mA and would override it.
   * - R2
     - ff_cold, step and 5 mA. d_cosim's own output delay defaults to 1 ns, so units moved a cycle late
       and the array limit-cycled.
     - serious
     - delay=20p on the d_cosim card and 20 ps on every bridge.
     - Row unit_latency (polarity.gate_delay_ns, at most 0.3 ns at every corner); step and ripple benches.
   * - R3
     - First cycle after an exit. The kit's clock gate latches while clk is low, for rising-edge
       flip-flops, so each falling edge was gated by the previous decision.
     - serious
     - Clock gate for falling-edge flip-flops: latch transparent while clk is high, gated clock =
       clk OR NOT enable. Hold on neither or both. Asynchronous reset.
     - tests/rtl/register_tb.sv (the up, up, neither, neither, down, neither sequence with inputs moving
       0.6 ns after each rising edge, checked cycle by cycle against tests/rtl/register_model.sv), run by
       the rtl bench (rows logic_bench and logic_reset) and by tests/test_rtl_bench.py, which also
       plants the R3 gate in a copy and expects failures.
   * - R4
     - ff corners at full analog current. A 20 uA OTA tail could drive only about 11 fF, while a
       weak-inversion follower for 120 uA loaded it with 22 to 60 fF, so the OTA pole fell to 15 to
       50 MHz and the phase margin to 18 to 43 degrees.
     - fatal
     - OTA output budgeted at 40 fF with the follower, tail about 120 uA, follower at most 50 uA.
     - benches/loop.sp prints ota_pole_mhz with the real follower as load, and pm_deg at every corner.
   * - R5
     - ff_cold, 5 mA. A unit moves about 1.1 ns after its decision and the next decision comes 0.9 ns
       later, so two units can be in flight. The planned loop gain swung vreg 40 mV for two units.
     - serious
     - Error budget split for two units in flight: edges 7 mV each, OTA offset 4 mV, ripple 4 mV and
       24 mV of analog swing.
     - Moves counted by the ripple and step benches (ripple.moves, step.moves).
   * - R6
     - tt, edges bench with the 2 kOhm and 1 pF threshold feed. StrongARM kickback of about 4 fC per
       square micron of input gate shifted both edges by about 5 mV.
     - fatal
     - 10 pF of MIM on vthl and on vthh inside the IP.
     - benches/edges.sp prints low_kick_mv and high_kick_mv without mismatch and the 30-sample rows
       edge_low and edge_high.
   * - R7
     - ff_hot and ss_hot, pass_ratio. The pass gate can only fall to the OTA floor less the follower's
       V_GS, 0.25 to 0.4 V, so a pass device sized for a 0.1 V floor fell short.
     - serious
     - Pass device sized at ff_hot against the real floor.
     - benches/units.sp drives the pass gate through the real OTA and follower and prints
       pass_floor_v and pass_ratio at every corner.
   * - R8
     - ss_hot, 0.1 to 10 mA step. The array counts on while vreg climbs back, reaches all sixteen units
       and walks back, so the last exit came at 100 to 180 ns.
     - serious
     - Recovery measured as the last entry into the dead-zone, vreg staying inside to the end of the
       run; pass device of three units or more.
     - benches/step.sp prints recovery_ns, frozen_ns, droop_mv, max_units, first_entry_ns and moves.
   * - R9
     - Power-up with rst_n released while vreg < vthl, or a step down to 0.1 mA. All sixteen units
       turn on and vreg overshoots to 1.07 to 1.29 V, which only the load can discharge.
     - serious
     - rst_n held low until the analog loop alone has brought vreg above vthl (a start-up
       requirement of the IP); regulate orders its phases 0.1, 10, 5 mA.
     - benches/regulate.sp prints release_margin_mv and fails if rst_n was released below vthl.
   * - R10
     - CI time. The planned runs came to 190 to 210 CPU minutes.
     - serious
     - Shorter runs, CPU time measured and recorded.
     - CPU time of each bench and the CI wall time, in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ff_cold, load falling slowly. The hand-off happens with the pass device nearly off, where its
       transconductance is lowest, and only a climbing staircase was simulated.
     - serious
     - The static bench falls back from 10 mA to 0.1 mA in a 1.5 us ramp after its climb.
     - Row static_descent (static.descent_extra, at most 0 moves beyond the net change, every corner).
   * - S2
     - The register's routed clock-to-output delay is never held to the 20 ps that the transistor runs
       assume.
     - serious
     - flow/shift_register.sdc holds the falling clock edge to on[15:0] within 0.92 ns, what the half
       period leaves after the unit's driver, and d_cosim takes the routed 0.917 ns. The 0.3 ns of row
       unit_latency cannot hold behind a real register and stands in signoff/pending.
     - Rows flow_setup, flow_hold and flow_violations (flow bench), and the step, ripple and polarity
       benches with the routed delay.
   * - S3
     - The OTA offset budget of 4 mV at 3 sigma was never checked under mismatch.
     - serious
     - A row of our own, loop_offset, on benches/offset.sp with 30 samples. The case held on the first
       cut (3 sigma about 16 mV at tt). The OTA then got a matched 64u/0.5u pair and an 80u/0.5u mirror,
       and mean and 3 sigma stay within 3.7 mV at every corner in the CI run of e4369f3.
     - Row loop_offset, 30 samples at each of the five corners.
   * - S4
     - ss_hot, 5 mA drawn while rst_n is low. With every unit off the pass device alone gives less than
       the load, so vreg never reaches vthl and rst_n is never released.
     - serious
     - The largest load allowed while rst_n is low, 2 mA, is an interface rule in the README. The loop
       bench's full_ma, the pass device's current at vthl with every unit off, is lowest at ss_hot.
     - benches/reset.sp powers up under 2 mA with rst_n low; row reset_load needs vreg above vthl at
       the release at every corner.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - ss_hot, the 0.1 to 10 mA step with mismatch drawn in every block: recovery spread from 59 to 140 ns
       over 8 samples. The down-count undershoots the final setting by up to three units, and the analog
       loop held only 2.37 mA (2.7 units) at vthl, because its load line, set by the loop's DC gain, reached
       vthl before the pass device ran out.
     - serious
     - The analog range was widened within the phase and current budgets: a matched 64u/0.5u OTA pair
       (less offset), an 80u/0.5u mirror, a 120u pass device and a 1:1.75 adaptive sink. At vthl + 4 mV
       (the offset at 3 sigma) the loop carries 4.9 units at tt, 3.7 at ss_hot, 6.5 at ss_cold, 4.9 at
       ff_cold and 3.1 at ff_hot (loop.range_units). More pass device gave more range at ss_hot but took
       the phase margin under 45 degrees at the cold crossings.
     - Row recovery_mismatch (step.recovery_ns, 5 fixed-seed samples at ss_hot, every sample within
       100 ns) and `make step-mismatch`, which runs 30 samples at ss_hot and at ff_hot and records every
       sample in doc/step_mismatch.md. All 60 recovered within 100 ns, the worst in 95.2 ns at ss_hot.
   * - T2
     - ff_hot, 0.1 mA with every unit off: the load line alone put vreg at 0.923 V, and the OTA's offset
       of 16 mV at 3 sigma could lift it near 0.94 V with no unit left to remove. The 10:8 skew of the OTA
       pair that placed the light-load point is itself an offset that moves with process.
     - serious
     - The skew is gone and the pair is matched and larger, so the offset is within 3.7 mV at 3 sigma at
       every corner. The light-load point is now set by the mirror's low V_SG and the follower's small
       V_GS, but the OTA's gain near the top of its range is only 10 to 13, and vreg sits 16.5 to 23.4 mV
       above V_REF at 0.1 mA without mismatch. Not fixed: an output stage with more gain near vin is the
       next step.
     - Rows loop_offset (offset.offset_mv, 30 samples at every corner, within 4 mV) and light_load
       (offset.light_error_mv, 30 samples at every corner, within 20 mV at 3 sigma). light_load is not met
       and stands in signoff/pending.
   * - T3
     - ff_hot, edges with 30 samples: 3 sigma reached 15.4 mV (low) and 17.6 mV (high), and kickback put
       the no-mismatch edges 1.5 to 3 mV high.
     - serious
     - A resistor-loaded preamplifier (gain 4.7 to 7) in front of the StrongARM keeps the latch's kick off
       the threshold nets and divides the latch's offset. 3 sigma about the mean is at most 7.3 mV, and the
       no-mismatch error within 0.42 mV, at every corner.
     - Locked rows edge_low and edge_high at five corners, and rows edge_low_nominal and edge_high_nominal
       (without mismatch, within 1 mV at every corner). The planted fault preamplifier_load (one load
       resistor 5 percent short) fails edge_low_nominal.
   * - T4
     - The loop bench rebuilt the analog loop from its four blocks, so it would have simulated the schematic
       after the loop was drawn. It also read device operating points, which an extracted netlist renumbers.
     - serious
     - analog_loop has a vsense port for the OTA's feedback input, joined to vreg in alnsmc. loop.sp and
       offset.sp instantiate analog_loop, break the loop at vsense and probe nets only. The adaptive sink's
       loop gain moved to benches/adaptive.sp, which runs the buffer's schematic alone.
     - Benches loop, offset and adaptive (row adaptive_gain, at most 0.5 at every corner).
   * - T5
     - ss_cold and ss_hot, edges at the trip point: the comparator's buffered output came 1.08 to 1.40 ns
       after the deciding edge, after the register's falling edge.
     - serious
     - A full tail, 0.25 um StrongARM pair and latch (a lower threshold than 0.13 um in this kit) and an
       output latch one gate from the latch node. The time is at most 0.415 ns over 30 samples at every
       corner.
     - Row decision_time (edges.decision_ns, at most 0.5 ns with the input 1.2 mV past the trip point, every
       sample at every corner).
   * - T6
     - CI on a 2-core machine: 146 CPU minutes before the edges ran at five corners, the extracted netlists
       and the mismatch step were added.
     - serious
     - Only regulate and reset power up; the other top-level benches start with the supply up from the
       operating point. The clocked decks run at reltol 1e-3 (half the CPU time, the step's figures moved by
       0.01 ns), static runs 170 ns levels and a 0.8 us fall, and an edges run takes about 5 s.
     - CPU time of each bench and the sum, in the README.

Review of the drawn core
------------------------

D1 to D3 came from reading the CI run of the drawn core with its netlists and the regulator under
mismatch. M3 came from a reading of the revised plan for the light-load end. D4 and M5 concern the
register's timing and are covered in the next section with F1, which corrects M5. D5 to D9 (rows of our
own, vref and the documents), M1, M2 and M4 (the coarse-fine mode) are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ff_hot, 0.1 mA, every unit off, regulator mismatch sample 5: vreg settled 25.3 mV above V_REF,
       outside the window with no unit left to remove. Without mismatch the load line already sat 16.5 to
       23.4 mV high, because the OTA output had to reach within 0.15 V of vin, where its gain is 10 to 13.
     - serious
     - A steered pull-up in the OTA: a small pair compares the OTA output with its diode node and, near
       the top of the range, steers one bias unit through an 8:7 mirror into the pass gate, so the follower
       needs little V_GS there. With it a 72u follower, a 128u mirror, a 16-unit tail, a 1:3 adaptive sink
       and a 104u pass device. An HV PMOS pass device was compared and dropped (gate pole 16 to 22 MHz,
       unstable at the cold corners); doc/design_notes.md has both levers' figures.
     - Row light_load (offset bench, 30 samples at five corners, within 20 mV): 16.4 mV at worst, at ff_hot (CI run of commit 03b92a9). `make
       regulator-mismatch`: every sample at ss_hot and ff_hot holds the function row, worst 19.1 mV (commit 7e8a4aa, doc/regulator_mismatch.md).
   * - D2
     - ff_cold, loop bench on the extracted analog loop: Magic dropped the follower's isolated p-well
       junction (pass gate to vin), and with it the margin fell from 53.7 to 51.8 degrees.
     - serious
     - `make extracted` adds the junction to the merged netlist from the deep n-well drawn in the .mag, at
       its zero-bias value (80.7 fF for the redrawn well). The follower lost its guard ring, so its well is
       smaller.
     - tests/test_junction.py fails when the simulated netlist lacks the junction, and on a netlist with
       the junction removed (tests/cases/junction). Row phase_margin at five corners on the netlist with the
       junction: 52.3 degrees at worst, at ff_cold (CI run of commit 03b92a9). At the cold crossings (`signoff sim benches/crossings.toml loop --corner
       ss_high_cold,ff_wcs`, design time, commit 7e8a4aa): 46.4 and 49.1 degrees.
   * - D3
     - ss_hot, 1.14 V: the high comparator's preamplifier pair had V_DS 0.122 V against the 0.141 V it
       needs, and a gain of 4.38 where its comment said 4.7.
     - minor
     - Load resistors of 32 um instead of 36 um (drawn as two 16 um halves): V_DS 0.161 V against 0.140 V
       at 0.925 V and ss_hot, gain 4.57 to 6.65 over the five corners, as the comment now says.
     - Rows edge_low, edge_high (30 samples), the nominal edge rows and decision_time at five corners:
       mean and 3 sigma within 7.3 mV, nominal errors within 0.42 mV and decisions within 0.485 ns (ss_hot sample 4) on the comparator's schematic (CI run of commit 03b92a9). The comparator is drawn (signoff/comparator.toml), but its extracted netlist misses the
       decision time, so the top level keeps its schematic (signoff/pending).
   * - M3
     - ff_hot, 0.1 mA, every unit off: a sink on vreg was one lever for D1. The pass device is in weak
       inversion there, so a 100 uA sink moves vreg by only 2 to 3 mV, and the 7 mV needed would take 0.5
       to 0.7 mA.
     - serious
     - The sink was not built. The steered pull-up of D1 acts on the pass gate instead.
     - Row light_load, as for D1.

Review of the drawn comparator and the restated budgets
-------------------------------------------------------

E1 to E6 came from reading the netlists, the extracted wiring and the CI run after the light-load end
and the drawn comparator, with block benches and scratch copies of the top-level benches at single
corners. F1 to F5 came from a reading of the restated current and timing budgets, checked against the
flow's slacks and the design notes. D4 and M5 are the earlier findings on the register's timing that F1
completes. The figures in the last column come from the CI run of commit 89fa04c unless a row says otherwise;
"design time" marks a scratch or single-bench run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D4
     - ss_hot, a decision at 0.1 to 0.6 mV of overdrive resolves 0.56 to 0.65 ns after the rising edge.
       d_cosim took up and down until the falling edge at 1 ns, while the routed register needs them by
       0.527 ns, so the simulation moved a unit that silicon moves a cycle later.
     - serious
     - The wrapper takes each decision twice (F1).
     - As F1. The step, ripple, static and polarity benches were rerun with the split bridges at tt and
       ss_hot (doc/design_notes.md, digital loop). At 0.1 mV of overdrive at ss_hot the drawn comparator
       (V14) decides one clock late; at 0.15 mV it reaches the register pin in 0.51 ns. On V15, with
       the preamplifier pair halved, that scratch deck was not rerun; its decision at 1 mV takes 0.445
       to 0.452 ns at ss_hot in the model bench's decision deck.
   * - M5
     - ss_hot, a withdrawal 0.53 to 0.9 ns after the rising edge. With the same delay on every copy of up
       and down the simulated clock gate saw the withdrawal too late and repeated the move.
     - serious
     - Corrected by F1: the gate's copies are delayed as well, to the gate's own deadline.
     - As F1.
   * - F1
     - ss_hot, 5 mA, a withdrawal at 0.1 to 1.7 mV of overdrive reaches the pin at 0.65 to 0.84 ns. The
       routed clock gate needs its enable by 0.565 ns, so silicon lets the gated clock fall on the old
       decision and adds a unit, which an undelayed gate copy hides.
     - serious
     - rtl/register_cosim.sv puts a clock gate on delayed copies in front of the unchanged register, and
       circuits/register.spice feeds the gate's copies through 0.456 ns bridges and the next-state
       copies through 0.493 ns bridges, 0.436 and 0.473 ns beyond the clock bridge. The flow bench
       prints the routed register's deadlines (0.5649 ns at the gate, 0.5273 ns at the flip-flops) and
       the wrapper's.
     - tests/test_register_timing.py runs the wrapper in ngspice, and three joined variants (both copies
       at either delay, the gate's copies undelayed) each end with another unit count. Row
       register_deadline (flow.deadline_margin_ns at least 0).
   * - E1
     - tt, the load ramped slowly to 6 mA: the array stays empty and the controller draws 409.1 uA,
       while the iq bench read only 0.1 and 10 mA.
     - serious
     - The iq bench ramps into the top of the analog range and reads the cycles before the first up
       decision. Thirteen levers on the analog loop were compared (doc/design_notes.md, analog loop).
       None keeps every row, so no lever was taken, and the row stands in signoff/pending.
     - Row controller_current, the largest of the iq bench's three phases: 413.4 uA at the top (6.55 mA,
       tt, CI run of commit 89fa04c, extracted core with the drawn comparator), missed and pending.
   * - F4
     - tt, the new iq phase: a ramp to a fixed load stops short of the top or passes it, and once a unit
       is on the reading falls by about 16 uA.
     - serious
     - The top phase ends one clock before the first up decision and fails when a unit is on, when vreg
       sits more than 2 mV above vthl or when the decision falls outside the slow ramp.
     - tests/test_measure.py: a known answer, the largest phase in both orders, a unit on, a ramp that
       stops short, a load that jumps past the top, up stuck high and missing columns.
   * - F3
     - The preamplifier tails are the only current lever that spares the loop's rows, and a smaller OTA
       tail takes the margin at the cold crossings from 46.4 to 38 to 44 degrees, which CI did not run.
     - serious
     - signoff/crossings.toml holds the loop's margin at ss, 1.32 V, 0 C and at ff with worst-case
       passives, 1.32 V, 0 C, and CI runs it. The comparator was repaired first: its preamplifier tail
       went from 41 to 26 uA to pay for the larger latch, and its pair from 60 to 30 um (V15), which
       cost no current.
     - Rows phase_margin_ss_high_cold and phase_margin_ff_wcs (min 45 degrees): 46.43 and 49.15 degrees
       (signoff/crossings.toml in the CI run of commit 89fa04c).
   * - E2
     - ss_hot, the drawn comparator with sg13g2_buf_4 and 31 fF: the register pin is reached 0.676 ns
       after the rising edge at 1.2 mV (0.723 ns over 30 samples), against 0.527 ns, and decision_alone
       was read before the buffer.
     - serious
     - decision_alone is read at the buffer's output against 0.5 ns. The output latch moved next to the
       axis, with out and outb on short bars (about 5.6 fF of wiring each and 1.3 fF between them, from
       10 fF and 4.5 fF), on and op on metal4 columns, a stronger latch and output latch, and a longer
       preamplifier tail. The top level simulates the drawn comparator.
     - Row decision_alone in signoff/comparator.toml, 0.447 ns at worst (ss_cold, V15). decision_time on
       the drawn comparator at the top level, 0.467 ns at worst over 30 samples at five corners (ss_hot,
       sample 21), CI run of commit 89fa04c.
   * - F2
     - A fallback that put a slow drawn comparator at the top level with the SDC still at 0.5 ns would
       leave flow_setup passing against an arrival the project's own record contradicts.
     - serious
     - No fallback was needed: the drawn comparator meets 0.5 ns before it moved to the top level, and the
       SDC keeps its 0.5 ns input delay.
     - decision_time on the drawn comparator; flow rows.
   * - E3
     - ff_hot, the analog loop alone with vreg forced to vthl: the transistors' current reaches 10 % of its
       swing at 2.30 ns, the model's single ramp at 0.64 ns, and the ramp also slows a step from mid-load.
     - serious
     - The model carries the pass gate as a state that slews on the sinks less a decaying pull-up, fitted
       at each corner from transients of the analog loop alone from light load and from mid-load
       (doc/model.md).
     - The model bench prints the slew fit against the transistors' transient; model_recovery, met at the
       five corners within 1.5 % (CI run of commit 89fa04c), once the model also carried the gate's
       ceiling and the preamplifier's delay to a ramp (doc/design_notes.md, loop model).
   * - F5
     - ss_hot, a 3 to 10 mA step as a second comparison could pass or fail on how the hand-off settled.
     - serious
     - The second comparison starts the model from the transistors' state one clock before each step, on
       a step down that empties the array and a step up from it.
     - Row model_second (model.second_error_pct, at most 15 % at tt, ss_hot and ff_hot): 0.89, 2.63 and
       1.79 % (CI run of commit 89fa04c).
   * - E4
     - 0.04 mA, the extracted loop: the follower keeps 26 to 38 % of the fixed sink, not the eighth that
       the pull-up's comment stated.
     - minor
     - The comment on xm10 and the design notes give the measured shares: the pull-up supplies 67 to 78 %
       and the follower keeps 27 to 42 %.
     - Operating points of the loop bench at the five corners and four crossings (design time).
   * - E5
     - The records of `make step-down` and `make step-mismatch` dated from before the steered pull-up.
     - minor
     - Both targets were rerun on the steered loop with the drawn comparator (V15) and the split
       bridges, at commit 89fa04c.
     - doc/step_down.md (every corner back within 1006 ns) and doc/step_mismatch.md (ss_hot within
       87.0 ns; at ff_hot 9 of 30 samples cycle and 5 end outside the window, which
       signoff/pending holds as step_ff_hot_cycle).
   * - E6
     - ff_cold, vref from bare 2 kΩ: margin below 45 degrees; droop's reference and rejection's frozen
       setting unstated.
     - serious
     - Ports tables, interface rules, droop rows and Supply rejection paragraph state them.
     - Documents only; no bench feeds vref without 1 pF.
