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
``below``, ``above``             input delay 4.1 ns (max) and 3.0 ns (min),       measured arrival, see below
                                 driven by sg13g2_buf_1
``low``                          input delay 4.3 ns (max) and 3.0 ns (min),       measured arrival, see below
                                 driven by sg13g2_buf_1
``starved``, ``over``            max delay 1.0 ns from the port, no hold check    asynchronous, each into one
                                                                                  synchroniser flip-flop
``rst_n``                        max delay 5 ns from the port, no hold check      asynchronous, released through the
                                                                                  two-stage synchroniser
``resume``                       max delay 1.0 ns from the port, no hold check    asynchronous, into a two-stage
                                                                                  synchroniser
``slew``, ``resume_code``        input delay 0, no hold check                     configuration, held while a wake or a
                                                                                  resume reads it
outputs                          output delay 1.0 ns (max) and 0 (min), 10 fF     the array's gate inverters and the
                                                                                  clock gate enable
===============================  ===============================================  =====================================

The decisions' input delays come from their arrival measured on the transistors at ss_cold and 0.8 V
with 0.5 mV at the comparators' inputs, with seven delay cells in the controller's clock path, scaled to
the slow Liberty by 3.21 as above. They change no earlier than the comparators' clock edge, and 3.0 ns
bounds that from below. The paths from the decisions end at the selects next to the flip-flops, and
they gain the latency of the block's own clock tree, which the capturing flip-flops see and the input
delays do not.

The flags come from continuous-time comparators, so they have no arrival time. The 1.0 ns limit keeps
each flag's wire to its synchroniser short, and the clock's latency is ignored for it.


Flow settings
-------------

===========================================  ===============================================  ==================================================
Setting                                      Value                                            Reason
===========================================  ===============================================  ==================================================
``CORNERS`` and its Liberty lists            slow 1.08 V 125 C, fast 1.32 V -40 C             the stock flow repairs only one corner otherwise
``HOLD_SLACK_MARGIN``                        0.1 ns                                           margin on hold at the fast corner
``SETUP_SLACK_MARGIN``                       0.2 ns                                           repair works on paths that meet by less, which
                                                                                              includes the decisions' paths
``DIE_AREA``, ``CORE_AREA``                  400 um square, core 20 um inside, on the grid    a 340 um die left 78% of the core in cells, and
                                                                                              detailed routing did not converge
``MAKE_TRACKS``                              0.48 um in x, 0.42 um in y, Metal1 to Metal5     the platform's tracks miss the cells' grid
``PLACE_DENSITY``                            0.5                                              cells spread over the core, fewer detailed-routing
                                                                                              violations
``FASTROUTE_TCL``                            layer adjustment 0.5, Metal2 to Metal5           global routes moved to Metal4 and Metal5, fewer
                                                                                              detailed-routing violations
``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``   8, 100 um                                        the Liberty fan-out limit of 8 binds the tree too
``FILL_CELLS``                               sg13g2_fill_1, sg13g2_fill_2                     decap cells break rule M1.b
``OR_SEED``                                  1                                                repeatable routing
``POST_FINAL_REPORT_TCL``                    ``flow/corner_slack.tcl``                        worst slack of each corner after extraction, and
                                                                                              of each path group (``6_path_slack.rpt``)
===========================================  ===============================================  ==================================================

The select modules (``ldo_ctrl_select``) carry the ``keep_hierarchy`` attribute in the RTL, which the
slang frontend passes on to Yosys, so ABC never merges a select into the rules before it. The frontend
names every instance's module apart, so the flow's ``SYNTH_KEEP_MODULES`` cannot name them.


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

From the flow bench on the controller with the SLEW, RESUME and RESUME_CODE pins (``signoff sim
signoff/spur_sink.toml flow --out build/flow_slew``, which runs ``bash flow/run_flow.sh`` with the
settings above). It took 1799 s on two cores of a machine shared with other simulations, 1203 s of them
(2305 s of CPU) in detailed routing. The split of the setup slack is ``6_path_slack.rpt``, written by the
flow's final report on the extracted layout.

=================================  ===========  ==========  ===========
Figure                             Slow         Fast        Both
=================================  ===========  ==========  ===========
Setup slack (ns)                   0.052        0.450       0.052
Register to register (ns)          0.415        3.152
Decisions to registers (ns)        0.052        0.450
To outputs (ns)                    2.216        3.265
Hold slack (ns)                    0.261        0.107       0.107
Violations                                                  0
Density items                                               12
Cells                                                       6765
Cell area (um²)                                             72629
=================================  ===========  ==========  ===========

The worst path between registers ends at ``coarse``, and the worst decision path ends at ``window_sum``.
Before the pins, the flow bench of the timed CI run of commit 2e6b382 gave a setup slack of 0.153 ns
(0.491 fast), hold 0.121 ns, 5638 cells and 61,439 um², and took 732 s, 448 s of them in detailed
routing. The settings were chosen on the controller before the reversal rule (run
build/citime_flow_density050_adjust050). The earlier attempts are in the Design notes (Controller and
flow, Slew and warm start), and the routing attempts in the Design notes (Run times).


Open failures
-------------

None of the flow's rows fails. The decisions' paths meet by 0.052 ns at the slow corner, which rests on
the input delays above and on the latency of the block's clock tree. The pins added about a fifth to the
cells on the same die, and detailed routing took 1203 s against 448 s before them, on a shared machine,
which counts against the CI time below.
