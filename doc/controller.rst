Controller
==========

``ldo_ctrl`` moves one array code, ``code = 16*coarse + fine``, with coarse in 0 to 8 units of 16 LSB
and fine in 0 to 20 units of 1 LSB, so that full scale is 148 LSB. It is clocked by the 50 MHz CLK
delayed by four kit delay cells (about 3 ns at tt and 4.65 ns at ss_cold), which lets the comparators'
RS latches settle before the code moves. A new code reaches the array about 4 to 7 ns after the sample
that caused it.

The rules below were settled in the cycle model (``model/controller.py``) and the RTL follows them
clock for clock. They hold for a comparator preamp time constant of 4 to 12 ns, at every corner, at 0.8
and 1.0 V, and at 0.2 to 2 mA (Model sweep).

Decisions
---------

=========  =======================================  ==================
Input      Asserted when                            Comparator
=========  =======================================  ==================
``below``  VOUT under the lower zone edge (0.55 V)  dz_lo
``low``    VOUT under 0.6 V                         mid
``above``  VOUT over the upper zone edge (0.65 V)   dz_hi
=========  =======================================  ==================

Each decision sees VOUT through the divider tap and the comparator's preamp, two first-order lags of
about 2 ns and 4 to 12 ns. Together with the sampling and the code delay, a change of VOUT reaches the
code one to one and a half clocks late.

Outside the zone the controller takes ``low`` from the zone decisions, set by ``below`` and cleared by
``above``, and registers that value on every controller clock. A crossing is a change of this value since
the last controller clock. This lets a crossing be seen when the output passes through the whole zone
between two samples, and keeps a stale mid decision (the mid comparator is stopped while frozen) from
faking a crossing after a wake.

Code moves
----------

Every move acts on the total code. A fine move past 20 carries one coarse unit and takes 16 from fine,
and a move below 0 borrows one. The code saturates at 0 and 148. The step ``s`` is a power of two from 1
LSB up to the slew ``S`` set by the SLEW pins, 16 LSB unless they are programmed (Slew setting). A move of
32, 64 or 128 LSB is two, four or eight coarse units at once, with the same carry, borrow and saturation
as that many moves of 16.

The controller keeps an integral code. The applied code is the integral code except in fine tracking,
where a proportional term of 1 LSB by ``low`` is added for that clock only.

Rules
-----

The rules below are applied on each controller clock, first match wins.

=====================================================  ===============================================================
Condition                                              Action
=====================================================  ===============================================================
frozen, ``below``                                      wake: ``s = S/2``, at least 1 (1 after a long starved
                                                       flag), then the outside rule
frozen, ``above`` on two consecutive samples           wake: ``s = S/2``, at least 1 (1 after a long overloaded
                                                       flag), then the outside rule
frozen, otherwise                                      the sink window below (the clock is gated off between flags)
inside, first clock after an excursion that moved      code moves back by half that distance (rounded down), then
the code by more than ``s``                            ``s`` halves (not below 1)
crossing, s > 1, inside or outside the zone            code moves by ``s/2`` against the crossing, then ``s`` halves;
                                                       count cleared when outside
outside the zone                                       code moves by ``s`` toward the zone, count cleared; in an
                                                       excursion that began at ``s = 1``, ``s`` doubles (at most to
                                                       ``S``) before the move on its fourth and later clocks
outside the zone, after a wake, on the side opposite   ``s`` halves before each move until it reaches 1, then the
the last excursion                                     excursion grows as one that began at ``s = 1``
inside, s > 1, no crossing for 4 clocks                ``s`` halves, then the code moves by the new ``s`` by ``low``
inside, s = 1                                          integral code moves 1 LSB by ``low`` on every fifth clock with
                                                       the same ``low`` since the last crossing; applied code is the
                                                       integral code plus 1 LSB by ``low``; the count advances every
                                                       fourth clock, and is held cleared while ``low`` has not
                                                       changed for 16 clocks
inside, s = 1, count reaches 16                        no code moves; the next clock loads the freeze code
                                                       ``ceil(mean) + 1``, whatever its decisions, where ``mean`` is
                                                       the mean applied code over the last 8 counts (32 clocks)
=====================================================  ===============================================================

An excursion is the run of clocks outside the zone on one side. It starts on the first such clock, which
records the integral code before its move (the exit code). A return to the zone ends it, and so does a
change of side, which starts a new one. The distance of the return rule is the integral code less the
exit code.

A rising crossing of 0.6 V means surplus current, so the code moves down, and a falling crossing moves
it up. The freeze code is the lowest code that holds the rail plus one LSB, because the mean applied
code of a settled limit cycle equals the need.

Return to the zone
~~~~~~~~~~~~~~~~~~

While the code moves at a steady rate through an excursion, the output leaves and re-enters the zone at
the same voltage, so the mean code over the excursion equals the need. The need therefore lies near the
middle between the exit code and the code on return, and the return rule puts the code there. The lag
shifts both ends of the excursion by the same number of clocks, so the estimate is high by about one
step. An excursion of a single move is left alone, because its middle says nothing about the need. When
the code rests at 0 or 148 for part of an excursion, the middle lies further from the need than usual,
and the crossing and stall rules finish the search.

Excursions from fine tracking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An exit at ``s = 1`` is most often the fine limit cycle touching a zone edge, and it returns within two
or three clocks. Such an exit moves the code by 1 LSB for three clocks, and then by 2, 4, 8 and 16 (up to
``S``), so that a load change during tracking is still caught within seven clocks at the default slew. A
wake starts at ``s = S/2`` and doubles on its next clock outside.

Reversal after a wake
~~~~~~~~~~~~~~~~~~~~~

A wake's steps of 8 and 16 LSB are sized for the largest load step at the slow corner, so at ff_hot,
where one LSB is about 120 uA, the wake overshoots the output to about 0.75 V. The upper tap lags VOUT
by more than 20 ns, so an excursion above that walked down at the step held from the search took the
code far below the need before the tap reported the output back, and the output fell a second time
(337 mV at ff_hot in the loadstep bench). After a wake the need lies between the codes of the last two
excursions, so an excursion opposite the last one halves ``s`` before each move, as the crossing rule
does. Once ``s`` reaches 1 it grows again after three clocks, to catch a load that changed meanwhile.
Start-up after reset keeps the search without this rule, because from code 0 the first overshoot says
little about the need, and with the rule some start-ups at light load and 1.0 V never froze in the cycle
model (Design notes, Second dip at ff_hot).

Fine tracking
~~~~~~~~~~~~~

The count and its divider of four are cleared together. The clock on which the count would reach 16
moves no code, and the mean covers the codes applied by the 32 clocks before it. The next clock loads
the freeze code and freezes, whatever its decisions, so the freeze takes two clocks and the window sum
has a clock of its own before the load. The count is held at zero while the output stays on one side of 0.6 V for 16 clocks,
because such a drift follows a search that ended away from the need and its mean code is not the need.

The integral code follows only a decision that has lasted five clocks. A shorter run is part of the
limit cycle itself, whose half period is two to four clocks at the fast corners, and moving the integral
on it would drive the cycle from the lagged decisions.

Why the rules changed
~~~~~~~~~~~~~~~~~~~~~

The first rules moved the integral code on every second clock in fine tracking, started every exit
after eight clocks inside as a new disturbance with ``s = 16``, and had no return rule. With the preamp
lag they failed in the startup bench at tt, 1.0 V and 1 mA (schematic, with the RTL in d_cosim): the
code ran from 7 to 15 around a need of 11 in a cycle of 16 clocks and about 55 mV that left the zone
every period, so the count never completed. The cycle model with a 12 ns preamp lag showed the same
failure (code 6 to 16, VOUT 0.485 to 0.680 V, a period of 17 to 20 clocks, no freeze in 8 us), and froze
at tt, 0.9 V and 1 mA as the transistors did. Each change below removed one failing group in the model.

=============================================  ==============================================================
Change                                         Case that needed it
=============================================  ==============================================================
integral moves after five equal decisions      the fine cycle alone, started at the need, reached 38 to 52 mV
                                               at ff_hot, 1.0 V and 29 to 45 mV at tt, 1.0 V over lags of 4
                                               to 12 ns, and left the zone at 12 ns; now at most 32 and
                                               25 mV. With the old integral, 9 of 105 start-up runs still
                                               failed
return rule                                    the cycle above, where each exit moved the code 1 LSB per
                                               clock and the return overshot by as much; without the rule
                                               20 of 105 start-up runs and 26 of 70 load-step groups failed
exits from fine tracking grow from 1 LSB       ss_cold, 1.0 V, 1.2 to 0.2 mA at lags of 6 to 12 ns: an exit
                                               of the limit cycle restarted the search at 16 LSB, and
                                               recovery took more than 3 us
growth waits three clocks                      ff_hot, 1.0 V, 1.8 mA with the zone narrowed by three sigma
                                               and a 12 ns lag: with a two-clock wait a search cycle formed
                                               that never froze
count held while ``low`` does not change       tt, 0.8 V, 2 mA: the output rested near 0.65 V, where the
                                               array current falls steeply with VOUT at low supply, and the
                                               count completed during the walk down, 3 LSB above need
=============================================  ==============================================================

With the rules above, the startup bench (schematic, RTL in d_cosim, preamp time constant 6 to 7 ns)
froze at 0.2, 1 and 2 mA at tt and 1.0 V and at ff_hot at 0.8 and 1.0 V. It settled within 4.2 us and
left at most 0.74 mV of error, with 1.2 to 1.9 LSB in the sink.

The start-up runs cover every corner at 0.8 and 1.0 V and its own supply, at 0.2, 1 and 2 mA, with lags
of 4, 6, 8, 10 and 12 ns. The load-step groups are the 0.2 to 1.2 mA step and its return at ten sampling
phases, over the same corners, supplies and lags.

Slew setting
------------

The SLEW pins set the coarse loop's largest move ``S``. Bit k asks for 2^k LSB a controller clock, so
``S`` is 1 to 128 LSB. The highest set bit wins, and a value of zero reads as 16, which gives the rules
above clock for clock. The search after reset starts with ``s = S``, a wake with ``s = S/2`` (1 when
``S`` is 1), and every excursion grows to ``S`` at most. The freeze, the window's moves and the graded
wake of 1 LSB do not depend on the setting.

=========  ===========  =====================  ===============================
SLEW       ``S`` (LSB)  First step of a wake   Clocks from 0 to full scale
=========  ===========  =====================  ===============================
0          16           8                      10
1          1            1                      148
2 to 3     2            1                      74
4 to 7     4            2                      37
8 to 15    8            4                      19
16 to 31   16           8                      10
32 to 63   32           16                     5
64 to 127  64           32                     3
128 up     128          64                     2
=========  ===========  =====================  ===============================

The setting is read while the reset synchroniser runs and on every clock while frozen, and it is held
between those, so a change of the pins takes effect at the next reset or wake. The pins are a static
configuration and must not change on the clock that wakes the controller.

Frozen state
------------

While frozen the sink is released (``sink_en``), its park replica is off, and the controller asks for no
clock (``run`` low). The top level stops the controller clock with a kit clock-gate cell whose enable is
``run | below | above | starved | over``, so a dead-zone decision or a window flag wakes the controller.
After one sample above the zone, ``run`` stays high for one more clock so that the second sample is seen.

Sink window
~~~~~~~~~~~

Two current comparisons in the sinking loop watch the sink while frozen. Each is a copy of one of the
sink's eight fingers, sharing its gate and switched source, against a string of narrow LSB units.
``starved`` is asserted when the sink carries less than about 0.5 LSB and ``over`` when it carries more
than about 2.5 LSB (sink_window bench). A normal freeze leaves the sink at 1 to 2 LSB, between the two.

=====================================================  ===============================================================
Condition, frozen                                      Action
=====================================================  ===============================================================
a move's park running                                  count it down over four clocks (``run`` high), then release the
                                                       sink and start a hold-off of 32 clocks
hold-off running                                       count it down on each clock that a flag opens
a flag seen on two clocks, no park or hold-off         code moves 1 LSB (up when starved, down when overloaded); the
                                                       sink is parked for four clocks
=====================================================  ===============================================================

Each flag is seen through a synchroniser flip-flop, one clock after the clock that samples it, so a flag
that rises once the hold-off has ended moves the code on the third clock that it opens.

A freeze also starts the hold-off. The hold-off counts only clocks that a flag opens, because ``run`` is
low once the park has ended, so a flag must persist for 34 clocks after a release or a freeze before the
next move. The park makes each move behave like a freeze: the step meets a sink that the replica holds
at about 1.5 LSB, which is the surplus when the move is made at a window edge, and the OTA trims only the
rest. A move made with the sink live at ff_hot, 0.2 mA takes the output 73 to 91 mV above 0.6 V.

Wake
~~~~

A sample below the zone, or two consecutive samples above it, wake the controller. The first step is
``S/2`` (8 LSB at the default slew, and 1 LSB at ``S = 1``) and doubles to ``S`` on the next clock outside
the zone, or 1 LSB when the flag on that side (``starved``
below, ``over`` above) was seen on the three clocks before the waking one. The flag passes its
synchroniser first, so its sample on the waking clock itself is not seen. A wake clears the park
and the hold-off.

A first step of 16 took a rise of two LSB at tt, 1 mA to 0.72 V and then to 0.28 V (321 mV); a first
step of 8 holds it to 68 mV. The cost falls on the large steps, which start from light load: the
specified step's undershoot at ss_cold rose from 177 to 213 mV, and in the cycle model the full-range step
(0.2 to 2 mA) undershoots by up to 516 mV at ss_cold against 471 mV with 16. Keeping 16 below one coarse
unit of code restored the large steps but left the load step's recovery at tt at 3.02 us on the drawn
core, past the specification's 3 us, so it was not kept (Design notes, Frozen state). The flag's lead is
seldom seen: the sink's gate follows VOUT through Cc only in part and the OTA is slow, so the sink still
carries about 0.8 LSB when the output reaches the zone edge.

Resume
~~~~~~

A regulator that comes back from a power-gated sleep can restart from its last frozen code instead of a
search from 0. A rising edge of ``resume`` puts the controller straight into the frozen state at
``resume_code``, limited to 148, with the sink released, the park off and the hold-off of 32 clocks
started as after a window move. The flag counts, a pending freeze and the memory of the last excursions
are cleared, so the state equals that after a freeze. The code is placed in coarse and fine units as a
freeze code is. The clock that resumes ignores its decisions. From the next clock the rules apply as
usual, so a resume onto a discharged output is an ordinary wake on its first sample below the zone.

``resume`` passes a two-stage synchroniser and acts on the third controller clock after it rises, ahead
of every rule. Only reset comes before it. The synchroniser runs on the raw ``rst_n``, so a ``resume``
that is high when reset is released is already through it and counts as a rising edge: the code lands on
the first clock after the release, the clock on which a cold start makes its first move. A ``resume``
left high resumes once and never blocks a later wake. ``resume_code`` is read on the resuming clock and
must be held from the rising edge of ``resume`` until then. While frozen the controller clock is stopped,
so an edge of ``resume`` is seen only on the clocks that a flag or a zone decision runs.

Outputs
-------

===========  ======  ====================================================================
Output       Width   Description
===========  ======  ====================================================================
``coarse``   8       thermometer, 1 turns a coarse unit on (after the top level inverter)
``fine``     20      thermometer, 1 turns a fine unit on
``sink_en``  1       sink released, source switch closed
``park``     1       sink gate held by the park replica
``run``      1       controller clock wanted
===========  ======  ====================================================================

===============  ======  ====================================================================
Input            Width   Description
===============  ======  ====================================================================
``below``        1       VOUT under the lower zone edge
``low``          1       VOUT under 0.6 V (mid comparator, stopped while frozen)
``above``        1       VOUT over the upper zone edge
``starved``      1       the sink carries less than about 0.5 LSB (continuous, synchronised)
``over``         1       the sink carries more than about 2.5 LSB (continuous, synchronised)
``slew``         8       the slew setting, read during reset and on every clock while frozen
``resume``       1       a warm start on its rising edge (asynchronous, synchronised)
``resume_code``  8       the code of a warm start, limited to 148
===============  ======  ====================================================================

Every output is registered. Reset (``rst_n`` low) is asserted asynchronously and released on the clock
through two flip-flops. It clears the code to 0 with ``s = S``, the sink parked and the clock running.
RESUME held through reset then resumes on the first clock after the release (Resume).

Structure
---------

The controller is built so that no path between its registers has to compute a code in binary and
convert it back. The integral and applied codes are kept as coarse and fine thermometers, so a move by
``s`` is a shift of the fine register by ``s`` places. A carry is one more shift of each register: the
coarse register takes one unit in and the fine register moves back by 16, and a borrow is the mirror.
At 0 and 148 the code saturates. In fine tracking the applied code is the integral code shifted by 1 or
2 LSB in the same way. A move of 32, 64 or 128 LSB shifts the coarse register by two, four or eight units
and leaves the fine register alone, except that fine units of 0 to 4 going up, or 16 to 20 going down,
take one coarse unit fewer and move the fine register by 16. This is where that many moves of 16 would
leave them.

====================================  =====  ====================================================================
Register                              Width  Contents
====================================  =====  ====================================================================
``code_coarse``, ``code_fine``        8, 20  integral code, thermometers
``code_fine_units``                   5      the integral code's fine units in binary
``coarse``, ``fine``                  8, 20  applied code, the outputs
``step``                              8      ``s``, one-hot from 1 to 128 LSB
``capped``                            1      ``s`` has reached ``S`` and does not grow
``slew_top``                          8      the steps at or above ``S``, taken from the pins
``travel``, ``travel_down``           8, 1   size and sign of the integral code's moves since the excursion began
``window_sum``                        13     sum of the applied codes of the freeze window, plus 63
``pending``                           1      count complete, freeze code to be loaded on this clock
``frozen``, ``above_once``            1, 1   frozen state and the first sample above while frozen
``low_last``                          1      ``low`` as read on the last clock, for crossings
``side_valid``, ``side_below``        1, 1   an excursion is running, and its side
``grow``, ``waking``                  1, 1   the excursion may double its step; the excursion follows a wake
``last_valid``, ``last_below``        1, 1   an excursion since the last wake, and the side of the latest one
``halving``                           1      the excursion halves its step on each clock
``outside_clocks``, ``stall_clocks``  3, 2   clocks of the excursion; clocks inside without a crossing
``run_clocks``, ``steady_clocks``     3, 5   clocks with the same ``low``, for the integral and for the count
``divide``, ``count``                 2, 4   the freeze count and its divider
``starved_clocks``, ``over_clocks``   3, 3   clocks that each flag has been seen while frozen
``park_clocks``, ``holdoff``          3, 6   the window's park and hold-off
``starved_seen``, ``over_seen``       1, 1   flag synchronisers
``resume_sync``, ``resume_last``      2, 1   RESUME synchroniser and its last value
====================================  =====  ====================================================================

The excursion's travel is counted in its own register as the code moves, by the size that each move
actually made once saturation is counted, rather than found from the exit code. It is read only while
the excursion lasts. The return rule then needs one 9-bit sum, ``code_fine_units`` plus or minus half the
travel, which is the return code less 16 times the present coarse units. That offset places the code
directly: its low four bits are the fine units, and its upper bits give the coarse shift, one unit less
when the fine units can be 16 to 20 instead.

The window sum starts at 63 rather than 0. The freeze code ``ceil(sum / 32) + 1`` is then the sum shifted
right by five, limited to 148, and its coarse units are read from the code's upper bits, since the
present coarse units only decide whether one unit fewer is used. The sum is registered on the clock that
completes the count, and the freeze code is loaded from that register on the next clock.

A resume loads ``resume_code`` through the same placement, in place of the freeze code, and takes the
freeze's place at the head of the rules.

Where a move can meet 0 or full scale, the travel sum is worked out both for the whole step and for the
distance to that end, and the check for saturation picks one of them, so that it runs beside the adders
and not ahead of them. Whether ``s`` can still grow is kept in ``capped``, worked out with each candidate
step, so that the step's growth costs no more than it did with a fixed limit of 16. The step, ``capped``
and ``slew_top`` are loaded from the pins on the raw reset's clocks before the reset synchroniser
releases, which is why they sit on ``rst_n`` and take ``reset_n`` as a load enable.

The rules are evaluated four times in parallel, once for each reading of the decisions: ``below``,
``above`` without ``below``, and inside the zone with ``low`` set or clear. A reading with both ``below``
and ``above`` set is taken as ``below``, as the rules do. Every state bit then chooses among its four
candidates through a select of its own (``ldo_ctrl_select``), which synthesis keeps whole, so the
decisions pass through that select alone and never through the rules. Inside the zone ``low`` cannot
move the travel, the frozen and window state, the excursion's side and counter or the outputs ``sink_en``
and ``run``, so those bits choose among three candidates without ``low`` (``ldo_ctrl_select_side``),
which keeps ``low``'s fan-out and its paths to the ones that need it. Within each reading, every move
size, carry and travel sum is worked out from the registers before the rules choose among them.

Latencies
~~~~~~~~~

The restructure changed the timing of two events, and the cycle model, the bench's reference model and
the recorded cases follow it. Decisions act on the clock that samples them, as before.

==============================  =============================================  =============================================
Event                           Before                                         Now
==============================  =============================================  =============================================
freeze                          code loaded on the clock that completes the    code held on that clock and loaded on the
                                count                                          next, so ``sink_en`` rises one clock later
sink flags                      counted on the clock that samples them         counted one clock later, after the
                                                                               synchroniser
graded wake                     flag on four clocks, the waking one included   flag seen on the three clocks before the
                                (``GRADED_LEAD = 4``)                          waking one (``GRADED_LEAD = 3``)
window move                     second clock with the flag                     third clock with the flag
==============================  =============================================  =============================================

The clock that loads the freeze code ignores its decisions. A sample below the zone on that clock is not
acted on, and the next sample below wakes the frozen controller. The count completes only after 32
clocks inside the zone at ``s = 1``, so the case needs the output to leave the zone within one clock of
a settled limit cycle.

Verification
------------

The self-checking bench (``make logic-test``) runs a reference model written from the rule table beside
the RTL and compares every output after every clock. It adds directed sequences for each rule, the
recorded cases in ``tests/cases`` (``ldo_ctrl_window.txt`` holds the window's moves, the graded wake and a
wake during a move), a crude plant whose sink raises the flags and whose need changes while frozen, and
random decisions and flags, first with the configuration pins at zero and then with the slew changed
every 2000 clocks and short pulses of ``resume`` at random codes. Each freeze in the cases takes one more
clock than before the restructure. ``ldo_ctrl_slew.txt`` takes SLEW = 0, 1, 3, 24, 32, 64 and 255 each from
reset to full scale, down to 0, through a resume at 70 and a wake to full scale, and
``ldo_ctrl_resume.txt`` resumes at 0, 52, 100 and 148, at 149 and 255 (both limited to 148), with
``resume`` held across reset, outside the zone and during a window move's park.
``tests/test_logic.py`` also feeds 40,000 clocks of random decisions and flags to the cycle model's
controller and to the RTL and requires the same code on every clock, then 40,000 more with random SLEW,
RESUME and RESUME_CODE pins and resets, and replays the decisions of one recorded start-up of the cycle
model (tt, 0.99 mA, made by ``make model-record``). ``make reset-test`` holds every decision unknown
through reset in Icarus, with the configuration pins strapped (SLEW = 32, RESUME low), and counts unknown
outputs.

The restructured RTL was run once in the startup bench at tt (``signoff sim signoff/spur_sink.toml
startup --corner tt``, RTL in d_cosim, rows marked as met on the schematic). Every run froze, between
2.81 and 3.71 us, and every row at tt was met:

===================================  ==========  ==================================
Row                                  Worst       Where
===================================  ==========  ==================================
error after freeze                   1.66 mV     0.2 mA, 0.8 V (0.57 mV at 1 mA)
start-up time                        5.32 us     0.2 mA, 0.8 V
input current less load              142.2 uA    1 mA
sink after freeze                    1.035 LSB   0.2 mA, 0.8 V (1.815 LSB at most)
===================================  ==========  ==================================

The other corners were not run with it.
