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
     - A small load change after freeze (1.0 to 1.12 mA at tt) starves the sink, and the output rests
       37 mV low inside the zone without waking the controller. A fall from 1.15 to 1.0 mA leaves 260 uA
       in the sink.
     - serious
     - Not built. The rule is to compare the sink's gate with replica levels for one and two LSB while
       frozen and restart fine tracking with s = 1 when it leaves them.
     - pending: sink_window_wake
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
     - Not built. The rule is to capture each decision in one flip-flop and clock the state registers
       later by the logic's worst delay at 0.8 V.
     - pending: decision_capture
   * - R4
     - A 10 mV offset of the mid comparator at ss_cold, 2 mA moves the freeze code by about 2 LSB, so the
       sink turns off and the output rests about 9 mV low.
     - serious
     - Not built. The comparator's offset sigma is 1.2 mV at tt, which keeps the case below 3 sigma, but
       no rule corrects it. The rule is to raise the code after release until the sink carries at least
       one LSB against the replica.
     - ``make sweep`` mid-offset cases (listed failures); pending: mid_offset_reserve
   * - R5
     - The midpoint freeze rule can land one LSB low (need 10.2 LSB gives 11 where 12 is required), and
       the model accepted need + 2.
     - serious
     - The freeze code is the ceiling of the mean applied code plus one; the model accepts only the
       lowest holding code plus one, with loads in tenths of an LSB.
     - ``make sweep`` freeze table (misses listed near whole-LSB loads); startup rows sink_reserve_low
       and sink_reserve_high

Changes after the review
------------------------

The fine-loop rules, the park replica (a full-size diode) and the controller's clock delay (four delay
cells) changed after the review, because of the comparator's preamp lag and the supply's effect on the
LSB (Design notes, Controller and flow). These changes were checked by the cycle model's sweep and the
transistor benches listed above. They have not been through an independent review of the kind described
at the top of this page, which stays open as the item review_of_changes in the pending list.
