Controller
==========

``ldo_ctrl`` moves one array code, ``code = 16*coarse + fine``, with coarse in 0 to 8 units of 16 LSB
and fine in 0 to 20 units of 1 LSB, so that full scale is 148 LSB. It is clocked by the 50 MHz CLK
delayed by about 4 ns, which lets the comparators' RS latches settle before the code moves. A new code
reaches the array about 5 ns after the sample that caused it.

Decisions
---------

=========  ======================================  ==================
Input      Asserted when                           Comparator
=========  ======================================  ==================
``below``  VOUT under the lower zone edge (0.55 V)  dz_lo
``low``    VOUT under 0.6 V                         mid
``above``  VOUT over the upper zone edge (0.65 V)   dz_hi
=========  ======================================  ==================

Outside the zone the controller takes ``low`` from the zone decisions, set by ``below`` and cleared by
``above``, and registers that value on every controller clock. A crossing is a change of this value since
the last controller clock. This lets a crossing be seen when the output passes through the whole zone
between two samples, and keeps a stale mid decision (the mid comparator is stopped while frozen) from
faking a crossing after a wake.

Code moves
----------

Every move acts on the total code. A fine move past 20 carries one coarse unit and takes 16 from fine,
and a move below 0 borrows one. The code saturates at 0 and 148. The step ``s`` is 16, 8, 4, 2 or 1 LSB.

Rules
-----

The rules below are applied on each controller clock, first match wins.

=====================================================  ===============================================================
Condition                                              Action
=====================================================  ===============================================================
frozen, ``below``                                      unfreeze as a new disturbance, then the outside rule
frozen, ``above`` on two consecutive samples           unfreeze as a new disturbance, then the outside rule
frozen, otherwise                                      hold (the clock is gated off)
outside the zone after 8 or more clocks inside         new disturbance: ``s = 16``, count and window cleared,
                                                       then the outside rule
crossing, s > 1, inside or outside the zone            code moves by ``s/2`` against the crossing, then ``s`` halves;
                                                       count cleared when outside
outside the zone                                       code moves by ``s`` toward the zone, count cleared
inside, s > 1, no crossing for 4 clocks                ``s`` halves, then the code moves by the new ``s`` by ``low``
inside, s = 1                                          integral code moves 1 LSB by ``low`` on every second clock,
                                                       and the applied code is the integral code plus 1 LSB by
                                                       ``low`` on every clock, for that clock only; the count
                                                       advances every fourth clock
inside, s = 1, count reaches 16                        freeze at ``ceil(mean) + 1``, where ``mean`` is the mean applied
                                                       code over the last 8 counts (32 clocks)
=====================================================  ===============================================================

A rising crossing of 0.6 V means surplus current, so the code moves down, and a falling crossing moves
it up. The freeze code is the lowest code that holds the rail plus one LSB, because the mean applied
code of a settled limit cycle equals the need.

The count and the integral code share one clock divider of four, cleared with the count. The integral
code moves on the clocks on which the divider's low bit is set (its second and fourth clocks), and the
count advances on its fourth. The clock on which the count would reach 16 moves no fine code: it sets the
code to the freeze code, and the mean covers the codes applied by the 32 clocks before it. Moving the
integral code at half rate keeps the fine limit cycle inside the zone at the fast corner, where at full
rate it left the zone at light load and the count never completed.

While frozen the sink is released (``sink_en``), its park replica is off, and the controller asks for no
clock (``run`` low). The top level stops the controller clock with a kit clock-gate cell whose enable is
``run | below | above``, so a dead-zone decision wakes the controller. After one sample above the zone,
``run`` stays high for one more clock so that the second sample is seen.

Outputs
-------

===========  ======  ====================================================================
Output       Width   Description
===========  ======  ====================================================================
``coarse``   8       thermometer, 1 turns a coarse unit on (after the top level inverter)
``fine``     20      thermometer, 1 turns a fine unit on
``sink_en``  1       sink released, drain switch closed
``park``     1       sink gate held by the park replica
``run``      1       controller clock wanted
===========  ======  ====================================================================

Reset (``rst_n`` low) is asserted asynchronously and released on the clock through two flip-flops. It
clears the code to 0 with ``s = 16``, the sink parked and the clock running.
