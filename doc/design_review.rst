Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through the plan by arithmetic and cycle-level models, not by circuit simulation. A second reading of the
plan against the specification added five cases (R1 to R5). Each finding is listed with its failing
case, its severity, the fix or the reason for none, and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The coarse loop winds up after a 0.2 to 1.2 mA step at ss_cold and hunts; from reset most corner
       and load cases never froze.
     - blocking
     - One code with a step state (16 to 1 LSB) that halves at each crossing of 0.6 V.
     - ``make sweep`` (steps up and down at every corner and phase, start-up at 0.2, 1 and 2 mA);
       startup and loadstep benches
   * - 2
     - No downward move at coarse 0: at tt, 0.2 mA the code ends at coarse 0, fine 8, and the output
       rests near 0.81 V.
     - blocking
     - Moves act on the total code with carry and borrow, so the code reaches 0 and full scale.
     - logic bench cases at code 0 and 148 (``make logic-test``); startup bench at 0.2 mA (row error)
   * - 3
     - The fine limit cycle reaches +-103 mV at tt, 0.2 mA and +-168 mV at ff_hot, 0.2 mA, so the
       freeze count never completes.
     - blocking
     - A 1 LSB proportional term, the code applied 4 to 7 ns after the sample, a +-50 mV dead zone, a
       fine integral that moves only after five clocks with the same mid decision, and a return rule that
       takes back half of an excursion's moves.
     - ``make sweep`` limit-cycle table with 3-sigma zone offsets; startup bench at ff_hot, 0.2 mA
   * - 4
     - The freeze lands at or below the need: at tt, 0.99 mA the code freezes at 16 against a need of 17.
     - blocking
     - Freeze at the ceiling of the mean applied code over the last 32 clocks, plus one LSB.
     - logic bench case on the recorded 14-to-19 cycle; ``make sweep`` freeze table; startup rows error,
       sink_reserve_low and sink_reserve_high
   * - 5
     - The sinking loop's crossover falls with the array's output conductance, so a 1 LSB residual at
       release gives a 14 to 25 mV bump that outlasts the recovery budget.
     - serious
     - The sink is parked at 1.5 LSB by a replica, so the residual is at most half an LSB. The OTA's tail
       follows an LSB replica.
     - loadstep bench (recovery row); loopgain bench at 0.2 and 2 mA
   * - 6
     - The current budget left out the controller's clock, 50 to 105 uA at 0.9 V, and d_cosim draws none
       of it.
     - serious
     - While frozen a kit clock-gate cell stops the controller's clock and the dead-zone latches restart it.
     - startup bench excess_ua at tt (row current_efficiency); logic bench cases for the clock request
       and the wake
   * - 7
     - The CI time left out the planted faults, about 45 minutes for one fault on a transient row.
     - serious
     - Circuit faults aim at short benches, at most one at a transient row.
     - the timed CI run recorded in the design notes
   * - 8
     - A step at an arbitrary time lands at an arbitrary sampling phase, which reads the ss_cold
       undershoot up to 91 mV optimistic.
     - serious
     - The loadstep bench places the step so that the lower tap crosses just after a sampling edge, and
       prints that phase; the measurement fails when the phase is outside 0 to 5 ns.
     - loadstep bench (step_phase_ns); ``make sweep`` phase sweep
   * - 9
     - An eight-sample filter on exits above the zone lets a load release raise the output to about 0.9 V.
     - minor
     - Unfreeze after two consecutive samples above the zone.
     - loadstep bench overshoot_mv on the return step; logic bench wake cases

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A small load change after freeze (1.0 to 1.12 mA at tt) starves the sink. On transistors it did
       not rest 37 mV low: the output reached the zone edge 160 ns after the step, the wake's 16 LSB
       swung it to 0.72 V and down to 0.28 V (321 mV).
     - serious
     - The sink window (finding 11) and a wake that starts at 8 LSB. The case now peaks at 68 mV and
       freezes again with the sink at 1.36 LSB. Its return step leaves 8.5 mV after 3 us, because the
       sinking loop settles slowly at 1 mA, and stays listed.
     - disturb bench at tt (rows disturb_peak_tt, disturb_error_tt, disturb_sink_low_tt,
       disturb_sink_high_tt); ``make sweep`` section After freeze
   * - R2
     - The controller hangs when the output rests inside the zone with s above 1, for example ss_cold at
       2 mA with s = 4 and the output at 0.571 V.
     - serious
     - Inside the zone with s above 1 and no crossing for 4 clocks, s halves and the code moves by the new
       s by the mid decision.
     - logic bench stall cases; ``make sweep`` stuck cases (18 of 18 freeze correctly)
   * - R3
     - A decision that resolves near the controller's clock edge can reach some flip-flops and not
       others, so a carry without its borrow jumps the code by 16 LSB.
     - serious
     - Seven delay cells put the controller's edge 7.94 ns after the comparators' clock at ss_cold,
       0.8 V, where 0.5 mV decisions resolve 3.09 ns (zone) and 2.43 ns (mid) ahead of it. The flow
       times the decisions from that arrival (input delays 4.1 and 4.3 ns of the 5 ns clock), so every
       state register sees the same decision.
     - decision_capture bench (rows decision_margin_zone, decision_margin_mid at ss_cold, 0.8 V); flow
       bench (setup_slack)
   * - R4
     - A 10 mV offset of the mid comparator at ss_cold, 2 mA moves the freeze code by about 2 LSB, so the
       sink turns off and the output rests about 9 mV low.
     - serious
     - The sink window moves the frozen code by one LSB while the sink is starved or overloaded. In the
       cycle model three of the four offset runs end with the sink inside its window (0.64 to 2.12 LSB);
       the start-up at +10 mV ends at 2.59 LSB with the window's move still to come, and the error is
       4.2 to 7.9 mV at the end of every run, because the sinking loop settles slowly at 2 mA and
       ss_cold. The comparator's offset sigma is 1.25 mV, which keeps the case beyond 3 sigma.
     - ``make sweep`` mid-offset cases (listed failures); pending: mid_offset_reserve
   * - R5
     - The midpoint freeze rule can land one LSB low (need 10.2 LSB gives 11 where 12 is required), and
       the model accepted need + 2.
     - serious
     - The freeze code is the ceiling of the mean applied code plus one; the model accepts only the
       lowest holding code plus one, with loads in tenths of an LSB.
     - ``make sweep`` freeze table (misses listed near whole-LSB loads); startup rows sink_reserve_low
       and sink_reserve_high

Review of the changes after the first landing
---------------------------------------------

The fine-loop rules, the park replica and the controller's clock delay changed after the first review,
and the plan added the sink window, a graded wake, a restructured controller, the drawn core and a CI
budget. A reviewer who had no part in either read the specification, the plan and the built controller,
sinking loop and flow, and worked cases by arithmetic and a two-node transient model. Findings 10 to 12
came from that reading. W1 to W4 are cases of the window and the wake met on transistors and in the
cycle model afterwards.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The controller's register-to-register path does not fit the slow corner: about 35 cells, 8.7 ns
       routed against 5 ns, and acting on a decision a clock later adds 111 mV at ff_hot.
     - blocking
     - The codes are thermometer shift registers, the travel has its own up/down register, the freeze
       code is loaded a clock after the count from a registered window sum, and the rules are evaluated
       for each reading of the decisions, which choose among them at the flip-flops (Controller,
       Structure). The flags are synchronised, so the window and the graded wake see them one clock
       later; the cycle model and the logic bench follow. The decisions still act on the clock that
       samples them.
     - flow bench (rows setup_slack, hold_slack, flow_violations); logic bench (rows logic_bench,
       logic_reset); every transistor row rerun with the restructured controller in the CI run
   * - 11
     - A one-LSB move of the frozen code with the sink live wakes the controller at ff_hot, 1.0 V, 0.2 mA:
       the OTA's 2.8 uA tail slews the sink's gate at 0.56 mV/ns and the output peaks 73 to 91 mV high.
     - serious
     - Each window move parks the sink at the replica's 1.5 LSB for four clocks and then releases it, as a
       freeze does. The overloaded reference is sixteen units of 0.27u. Over 40 samples at tt the
       overloaded edge has a sigma of 0.085 LSB, 0.25 LSB at three sigma, at the plan's limit.
     - logic bench ``ldo_ctrl_window.txt``; sink_window bench (rows window_starved_edge,
       window_overloaded_edge, at 0.8 and 1.0 V); sink_loop configuration (drawn); disturb bench at
       ff_hot
   * - 12
     - The CI budget is spent before the extracted netlists and faults are added: 39 minutes at the first
       landing plus about 19 CPU-minutes a model load step and as much again for a fault on it.
     - serious
     - The startup bench ends at 6.5 us, the circuit fault aims at the phase-margin row (loopgain, seconds
       a run), the layout fault at the comparator's LVS, and each transient bench has a time-out of at
       least twice its slowest run.
     - the timed CI run in the design notes (Run times)
   * - W1
     - The wake's first step of 16 LSB is 2 mA at ff_hot. A rise of one LSB there (0.2 to 0.33 mA), which
       the sink cannot follow in time, wakes the controller and peaks at 212 mV, above the specified
       step's 199 mV.
     - serious
     - A wake starts at 8 LSB and doubles on its next clock outside the zone: the case peaks at 180 mV,
       still above 100 mV, and stays listed. The specified step's undershoot at ss_cold rose from 177 to
       213 mV, and the model's full-range step from 471 to 516 mV. Keeping 16 below one coarse unit of
       code restored both but left the tt recovery at 3.02 us, so it was reverted.
     - disturb bench at ff_hot (row disturb_peak_ff, pending); loadstep bench at every corner
   * - W2
     - A first wake step sized by the lead of the starved flag over the zone decision (1 LSB after two
       clocks, 4 after one) also engaged for the specified step at some sampling phases, and its
       undershoot at ss_cold reached 309 mV in the cycle model.
     - serious
     - The lead must be three clocks before the wake starts at 1 LSB; the model shows that this seldom
       happens, because the sink's gate follows VOUT through Cc and the flag rises with the zone decision.
       A graded wake stays open.
     - ``make sweep`` section After freeze; pending: graded_wake
   * - W3
     - The window's overloaded edge moves with the supply, because its references sit at the flag gate's
       threshold near VDD/2 and the LSB unit at VDD - 0.6 V: 3.41 LSB at ff, 85 C, 0.8 V.
     - minor
     - The reference was recentred (0.27u units) and its row holds at 0.8 and 1.0 V: 2.22 to 3.32 LSB.
     - sink_window bench at 0.8 and 1.0 V; ``make crossings``
   * - W4
     - After a window move the sink is released at the park level whatever the need, so a move made while
       the sink still lags leaves it one LSB short and the output settles for another microsecond or more.
     - minor
     - None yet: the lever is a faster sinking loop at heavy load, where the phase margin is 86 to 98
       degrees.
     - disturb bench at tt (row disturb_error_tt, pending)

Review of the plan beyond the specification
-------------------------------------------

The eight-bit slew setting, a strength sense, the warm start and a CPU budget for CI were read by a
reviewer who had no part in them, with the specification, the plan, the controller's rules and RTL, the
top level, the benches and the design notes. The cases were worked by arithmetic and one cycle-model
case. The strength sense was set aside on finding 17, and a graded wake from a deeper divider threshold
takes its place as the lever on the disturbances after freeze.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - A CPU budget of 200 minutes cannot be met: the 21 startup transients of the locked rows take 150
       to 180 CPU-minutes, and a warm start saves about 2 us a run, not 4 us.
     - blocking
     - The budget is at most 45 minutes on 8 cores and no more CPU time than the run before. New rows are
       paid for by the warm start of the long benches.
     - the timed CI run with its wall and CPU time (Design notes, Run times)
   * - 14
     - A warm start that enters fine tracking leaves a 1.3 us window in which the specified step meets a
       step of 1 LSB and undershoots 377 to 522 mV.
     - serious
     - RESUME enters the frozen state directly at RESUME_CODE with the sink released and the window's
       hold-off set, and a zone decision wakes it as usual. The benches check the output and the sink
       before each step.
     - ``make sweep`` section Warm start (the step 0.1, 0.5 and 1 us after a resume at each corner, and a
       resume onto a discharged output); logic bench ``ldo_ctrl_resume.txt``; resume bench at ss_cold;
       the before_step figures of the loadstep, disturb, fullstep, line and model benches
   * - 15
     - SLEW as any integer does not fit the one-hot step datapath (24 halves to 3 and reads as 1), and
       SLEW = 0 or 1 with a wake of SLEW/2 gives a step of 0 that never grows.
     - serious
     - SLEW is one bit a power of two, the highest set bit wins, zero reads as 16, a wake starts at
       max(1, SLEW/2), and 32 to 128 are shifts of 2 to 8 coarse units.
     - logic bench ``ldo_ctrl_slew.txt`` (SLEW = 0, 1, 3, 24, 32, 64 and 255, each with a wake and
       saturation at 0 and 148); the cycle-model comparison with random SLEW; flow bench
   * - 16
     - The plan's SLEW table counted a first move of SLEW where a wake's is SLEW/2, so it was optimistic
       by 30 to 60 mV at ss_cold, and SLEW = 8 makes the ff_hot undershoot worse, not better.
     - serious
     - The settings are judged by undershoot against overshoot, first in the cycle model, then on
       transistors.
     - ``make sweep-slew`` (Model sweep, Slew setting); rows slew64_*, slew8_* and slew128_*
   * - 17
     - A strength sense taken once after reset is void after a supply change, because the supply moves the
       LSB 2.5 to 3.3 times within 0.8 to 1.0 V.
     - serious
     - The strength sense is set aside and is not built. The graded wake from a deeper threshold is the
       lever on the disturbance rows instead.
     - none, since nothing is built; the graded wake stays open (pending: graded_wake)

Earlier changes
---------------

The fine-loop rules, the park replica (a full-size diode) and the controller's clock delay (four delay
cells) changed after the review, because of the comparator's preamp lag and the supply's effect on the
LSB (Design notes, Controller and flow). These changes were checked by the cycle model's sweep and the
transistor benches listed above. They were read in the review of the changes after the first landing above.
