Controller flow
===============

The controller (``ldo_ctrl``) is taken from its SystemVerilog through the kit's stock OpenROAD flow on the
ihp-sg13g2 platform with sg13g2_stdcell. ``bash flow/run_flow.sh``, run from the project root, synthesizes
it with Yosys and its slang frontend, places, builds the clock tree, routes, fills and runs the flow's
KLayout DRC deck. Every output is written under ``build/flow/`` and the flow's own log is
``build/flow/flow.log``. The script uses ``NUM_CORES`` from the environment, 2 when it is unset, and prints
its figures as ``name = number`` lines. It fails, and prints no figure, when the flow fails or a report is
missing or cannot be read.

The block is timed and repaired at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
in one session, with a 5% derate on cell and net delays, early and late.


Clock
-----

The controller runs from the regulator's 0.8 to 1.0 V supply, but the standard-cell Liberty is
characterised at 1.08 V and above. Its clock is therefore constrained at 5 ns, a quarter of the 20 ns period
of the 50 MHz clock. The margin this buys was measured with ngspice on the kit's SPICE netlists and models
at the ss corner and -20 C:

=====================================================  ==========  ==========  =====
Cell and load                                          1.08 V      0.8 V       Ratio
=====================================================  ==========  ==========  =====
inv_1 driving four inv_1, mean of rise and fall        68.5 ps     197.9 ps    2.89
dfrbpq_1 clock to Q, fan-out of 4, mean of both edges  285 ps      906 ps      3.18
controller clock path from CLK                         1.17 ns     2.88 ns     2.46
=====================================================  ==========  ==========  =====

The controller clock path is that of the top level: a buf_2, two dlygate4sd3_1 and an open lgcp_1 into
10 fF.

Against 1.08 V at 125 C, the slow Liberty's own condition, the ratios are 2.77 for the inverter (71.5 ps)
and 3.21 for the flip-flop (282 ps). With the largest ratio, 3.21, the 20 ns period at 0.8 V is worth
6.2 ns of delay in the slow Liberty, so the 5 ns clock is 20% shorter than that.

The deck is ``flow/cell_delay.sp``. It needs the kit's ``.spiceinit`` beside it and took 32 s:

.. code-block:: sh

   mkdir -p build/flow/cell_delay
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/flow/cell_delay/
   cd build/flow/cell_delay && PDK=ihp-sg13g2 ngspice -b ../../../flow/cell_delay.sp

It exits with status 1 when a delay is not measured.


Ports
-----

===============================  ===============================================  =====================================
Port                             Constraint                                       Reason
===============================  ===============================================  =====================================
``clk``                          5 ns, driven by sg13g2_lgcp_1                    the top level's clock gate drives it
``below``, ``low``, ``above``    input delay 5.0 ns (max) and 4.0 ns (min),       they arrive at the controller's edge
                                 driven by sg13g2_buf_1
``rst_n``                        max delay 5 ns from the port, no hold check      asynchronous, released through the
                                                                                  two-stage synchroniser
outputs                          output delay 1.0 ns (max) and 0 (min), 10 fF     the array's gate inverters and the
                                                                                  clock gate enable
===============================  ===============================================  =====================================

The decisions are given the whole period. At ss_cold the dead-zone comparators, clocked by the buffered
CLK, decide 1.99 ns (50 mV overdrive) to 2.37 ns (5 mV) after their clock edge in the comparator bench.
The controller clock follows that edge by 2.63 ns (the clock path above less its 0.24 ns buffer), so these
decisions arrive 0.26 to 0.64 ns ahead of the edge that takes them in. The mid comparator is clocked
through a clock gate, as the controller is, and its decision is compared with the two delay cells alone
(2.04 ns). It arrives between 0.05 ns ahead of the edge and 0.33 ns after it. On the quarter scale of this
clock all of these are within 0.2 ns of the edge. The decisions change no earlier than the comparators'
clock edge, which leads the controller's by the delay cells, and 4.0 ns is a safe lower bound for that.


Flow settings
-------------

===========================================  ===============================================  ==================================================
Setting                                      Value                                            Reason
===========================================  ===============================================  ==================================================
``CORNERS`` and its Liberty lists            slow 1.08 V 125 C, fast 1.32 V -40 C             the stock flow repairs only one corner otherwise
``HOLD_SLACK_MARGIN``                        0.1 ns                                           margin on hold at the fast corner
``DIE_AREA``, ``CORE_AREA``                  220 um square, core 20 um inside, on the grid    the power ring needs a core of 100 um or more
``MAKE_TRACKS``                              0.48 um in x, 0.42 um in y, Metal1 to Metal5     the platform's tracks miss the cells' grid
``FASTROUTE_TCL``                            layer adjustment 0.3                             shorter detailed routing
``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``   8, 100 um                                        the Liberty fan-out limit of 8 binds the tree too
``FILL_CELLS``                               sg13g2_fill_1, sg13g2_fill_2                     decap cells break rule M1.b
``OR_SEED``                                  1                                                repeatable routing
``POST_FINAL_REPORT_TCL``                    ``flow/corner_slack.tcl``                        worst slack of each corner after extraction
===========================================  ===============================================  ==================================================


Figures
-------

========================================  ============================================================================
Figure                                    Source
========================================  ============================================================================
``violations``                            detailed-route DRC errors, nets that fail the antenna check after routing,
                                          post-route slew, capacitance and fan-out violations, and KLayout DRC items
                                          other than density
``setup_slack_ns``, ``hold_slack_ns``     the flow's final worst slack over both corners, derated, on extracted
                                          parasitics
``setup_slack_slow_ns`` and the like      the same for each corner alone
``density_items``                         KLayout density items, not counted in ``violations``
``cells``, ``cell_area_um2``              standard cells of the final layout, fill cells excluded
========================================  ============================================================================

The flow's KLayout deck (sg13g2_minimal) checks the density rules (AFil, GFil, M1.j/k to M5.j/k and
M1Fil to M4Fil) over the die of this block alone. Density is met on the full layout with its own fill, so
these items are printed apart and do not count as violations. ``flow/test_flow_figures.py`` tests the
reading of the reports.


Results
-------

From ``bash flow/run_flow.sh`` with ``NUM_CORES=2``, which took 5 min 58 s, and 6 min 17 s as the flow bench
under ``signoff sim`` with the same figures. The split of the setup slack was read from the final layout in a
separate OpenSTA session.

=================================  ===========  ==========  ===========
Figure                             Slow         Fast        Both
=================================  ===========  ==========  ===========
Setup slack (ns)                   -6.90        -2.74       -6.90
Register to register (ns)          -3.20        1.74
Decisions to registers (ns)        -6.90        -2.74
To outputs (ns)                    2.77         3.50
Hold slack (ns)                    0.296        0.124       0.124
Violations                                                  0
Density items                                               12
Cells                                                       1862
Cell area (um²)                                             21292
=================================  ===========  ==========  ===========

Synthesis gives 1219 cells and 14913 um², of which 75 are flip-flops.


Open failures
-------------

The setup row fails. The code path from the registered state to the code registers (integral code, applied
code and its saturation, the freeze code from the window sum, two placements of the coarse units and the
thermometer decode) is about 35 cells deep. It takes 7.3 ns on the synthesized netlist and 8.7 ns after
routing at the slow corner. The flow's speed and area scripts for ABC and ``SYNTH_ARGS = -noabc`` all
left it between 7.2 and 8.0 ns before placement, so no flow setting closes it. The decisions enter the same logic, and
since they arrive at the clock edge, the whole depth of their path counts against the clock tree's
latency of 0.6 ns.

The row passes only when the register-to-register path fits 5 ns at the slow corner, 3.2 ns shorter than
now, and the decisions reach their registers through no more logic than the clock tree's latency covers.
