spur-sink datasheet
===================

spur-sink regulates a 0.6 V near-threshold logic rail from a 0.8 to 1.0 V supply in IHP SG13G2. A
coarse-fine digital LDO settles the output after every disturbance and then freezes one LSB above the
lowest code that holds the rail. A sinking loop removes the surplus, so the output error after freeze is
set by the sinking loop and not by the array's quantization. While frozen, two current comparisons on
the sink move the code by one LSB when a small load change starves or overloads it.

Every transistor figure and plot on this page is from the timed CI run of commit e9e4954 (``bash .ci/run``,
``signoff run``) unless another run is named, with the comparator, the divider and the sinking loop simulated from their extracted layouts (capacitance
only) and the power array, the bias, the top level and the kit's standard cells from their schematics.
These are marked "extracted core". Model figures are from ``make records`` (Model records) and the model
bench of the same CI run (Model bench) and are marked "model". The plots are
made by ``python3 doc/make_plots.py build/signoff/spur_sink/spec --run ...`` after a sign-off run and
``make records``, the row table by ``python3 doc/row_table.py``, and the layout pictures by ``make
layout-plots``.

Pins
----

================  =========  ============================================================================
Pin               Direction  Description
================  =========  ============================================================================
VDD               supply     0.8 to 1.0 V
VSS               ground
VOUT              output     0.6 V, 0.2 to 2 mA, with the 200 pF cap_cmim inside the block
VREF              input      0.3 V reference
IBIAS             input      1 uA into the bias diode
CLK               input      50 MHz, VDD swing
RST_N             input      active low, asynchronous assert, synchronous release
SLEW[7:0]         input      the coarse loop's largest move a clock, 2^k LSB for bit k; the highest set
                             bit wins and all low reads as 16 (Slew setting)
RESUME            input      a rising edge, or a high level at reset release, enters the frozen state
                             at RESUME_CODE (Warm start)
RESUME_CODE[7:0]  input      the code to resume at, 0 to 148; a larger value reads as 148
================  =========  ============================================================================

Operating conditions
--------------------

==============================  ===================
Supply                          0.8 to 1.0 V
Temperature                     -20 to 85 C
Load current                    0.2 to 2 mA
Process corners signed off      tt, ss_cold, ff_hot
==============================  ===================

Characteristics
---------------

The table holds every row of the sign-off configuration with its limit and its worst figure over the
corners and conditions it is run at, from the same CI run. The specification's rows come first, then the
project's own. A row
whose worst figure is outside its limit is listed with its reason in ``signoff/pending``.

.. include:: rows.rst

Start-up
--------

.. image:: plots/startup_tt.png

After reset the controller searches with a step of 16 LSB that halves at each crossing of 0.6 V, tracks
with a 1 LSB proportional term, and freezes once the output has stayed inside the 0.554 to 0.655 V zone
for 16 counts of a quarter-rate clock. The freeze code is loaded on the clock after the count, and the
sinking loop takes over one clock later (sink_en). At tt, 0.9 V, 1 mA the output rests 0.62 mV from
0.6 V after the freeze. Over the three corners, 0.8 and 1.0 V and 0.2 to 2 mA it settles within 4.69 us,
the slowest at ff_hot, 0.8 V, 0.2 mA, which also rests farthest from 0.6 V, 2.98 mV at the end of the
6.5 us run (startup bench, extracted core).

Fine tracking and freeze
------------------------

.. image:: plots/limit_cycle_tt.png

Before the freeze the fine loop cycles by a few LSB around the need, inside the dead zone, while the
window sum collects the applied code. The cycle at tt, 1 mA stays within about 15 mV of 0.6 V, and the
output is within 4 mV from the freeze on (startup bench, extracted core).

Load step
---------

.. image:: plots/loadstep.png

The 0.2 to 1.2 mA step with 5 ns edges is taken from a warm start (Warm start) and placed so that the
lower tap crosses its threshold just after a sampling edge. The output dips 163.1 mV at tt, 230.9 mV at
ss_cold and 137.9 mV at ff_hot, and recovers within 2.27 us (loadstep bench, extracted core). The model
bench places the same step at the cycle model's worst sampling phase and reads 196.7, 255.8 and
176.0 mV on the transistors at tt, ss_cold and ff_hot, where the model gives 199.1, 254.4 and 177.7 mV
(model bench, model against extracted core). The release overshoots by 161.8 to 186.0 mV and wakes the
controller after two samples above the zone. With the divider's taps compensated, the overshoot at
ff_hot fell from 215.5 to 181.6 mV (Design notes, Divider).

.. image:: plots/fullstep.png

The full-range step at the default SLEW, 0.2 to 2 mA and back, dips 316 mV at tt, 484 mV at ss_cold and 261 mV at ff_hot,
and the release overshoots 185 to 312 mV. The step settles within 2.29 us at tt and 0.57 us at ss_cold,
but at ff_hot, and after the release at tt and ff_hot, the output is not yet within 5 mV at the end of
the 2.5 us holds. These figures and the plot are from ``signoff sim signoff/spur_sink.toml fullstep``
at commit 2e6b382 (run build/s4_fullstep, extracted core), before the divider's mend and from a cold start.
At the default the bench has no row. Its row at SLEW 128 is in Slew setting.

Slew setting
------------

.. image:: plots/slew.png

SLEW sets the coarse loop's largest move a controller clock, from 1 to 128 LSB in powers of two. The
search after reset starts with it, a wake starts with half of it and grows to it, and it is registered at
reset release and at each wake, so a change while frozen acts at the next wake. All pins low read as 16,
which is the controller that every locked row is signed off with.

A larger setting answers a large step sooner, so the undershoot falls at the slow corner, where one LSB
is smallest. The same setting overshoots more at the fast corner and, at 1.0 V, may not settle at all,
because a few moves there exceed the need many times over. A smaller setting lowers nothing at the fast
corner, since the dead time before the first decision sets most of its undershoot.

=========================  =======  ====  ===============  ==============  =============  ==========
Step                       Corner   SLEW  Undershoot (mV)  Overshoot (mV)  Recovery (us)  Error (mV)
=========================  =======  ====  ===============  ==============  =============  ==========
0.2 to 1.2 mA              ss_cold  16    230.9            161.8           0.58           0.50
0.2 to 1.2 mA              ss_cold  64    155.3            144.3           0.34           0.38
0.2 to 1.2 mA              ff_hot   16    137.9            183.9           1.57           0.99
0.2 to 1.2 mA              ff_hot   8     161.4            217.2           1.49           0.95
0.2 to 2 mA                ss_cold  16    484
0.2 to 2 mA                ss_cold  128   248.2            173.1           0.68           0.18
=========================  =======  ====  ===============  ==============  =============  ==========

The table gives the transistors' figures (extracted core) from the CI run, where the rows at SLEW 64, 8
and 128 are the slew rows of the sign-off configuration. The overshoot is that of the release after
the step's 3.2 us hold. The full-range step at 16 is the run build/s4_fullstep of 2e6b382, before the
divider's mend. The curves are the cycle model's worst sampling phase at each corner's own supply
(``make sweep-slew``, model).

The default of 16 suits a load whose steps stay within the specified 1 mA. A load that steps by the
full 2 mA on a slow die or at 0.8 V is served by 64 or 128, which halve the full-range undershoot at
ss_cold. Settings of 32 and more are not characterised at 1.0 V: the cycle model, whose parameters
still carry the divider's upper-tap lag from before its compensation was mended, shows steps there
that never recover, and with that lag set to 2 ns it still shows one at ss_cold and SLEW 64 (Design
notes, Slow load changes after freeze). Settings below 16 only slow the response.

Warm start
----------

RESUME enters the frozen state at RESUME_CODE on its rising edge, or on the first clock after reset
when it is high at reset release. The sink is released at its park level, the sink window's hold-off
starts as after a window move, and the controller's clock stops as in any frozen state. A regulator that
resumes from a power-gated sleep with its last frozen code therefore skips the search and the freeze
count. The code is held until a zone decision wakes the controller, so a resume onto a discharged
output is an ordinary wake: the first sample below the zone starts a search, and the controller freezes
again one LSB above need. RESUME is synchronized on the controller's clock, and its edge is seen on the
third clock after it rises, or on the first after reset release. A RESUME that rises while the
controller's clock is stopped is seen at the next clock that a flag or zone decision starts. Reset
overrides RESUME.

Resumed at the code of an operating-point search plus one LSB onto an output held at 0.6 V, the output
rises by about 13 mV at tt, 0.2 mA while the sinking loop trims the sink from its park level, and is
within 0.6 mV of its settled value 2.4 us after the resume at every corner (loadstep bench, extracted
core). The load step taken from there gives the same figures as from a start-up: at tt, 158.1 mV
against 158.6 mV, with the same recovery, overshoot and error (Design notes, Warm start).

Disturbances after freeze
-------------------------

.. image:: plots/disturb_tt.png

A load rise of two LSB (1.0 to 1.12 mA at tt) wakes the controller, whose first step of 8 LSB takes the
output to a peak of 62.8 mV before it freezes again with the sink at 1.35 LSB. The return step stays
inside the zone: the sink absorbs it, and the window moves the code one LSB down once the sink passes
its overloaded edge. The output is still 8.18 mV high 3 us after the step, because the sink is released
at its park level while it still lags. At ff_hot, 0.2 to 0.33 mA, the rise peaks at 128.3 mV, and the
output is within 1.82 mV of 0.6 V at the end of each hold (disturb bench, extracted core; these figures
are read from the waveforms of the CI run, whose disturb bench stopped at its last window). The peak at
ff_hot and the error at tt are open.

Supply ramp while frozen
------------------------

.. image:: plots/line.png

A supply ramp of 0.8 to 1.0 V in 0.5 us while frozen at 1 mA changes the array's current by several LSB,
which the sink cannot absorb. The output leaves the zone and the controller wakes at every corner, with
peaks of 173 to 238 mV on the rising ramp and 89 to 101 mV on the falling one. The controller had not
frozen again by the end of the 1.25 us holds, where the output is within 1.7 mV of 0.6 V. These are
``signoff sim signoff/spur_sink.toml line`` runs at commit 2e6b382 (run build/s4_line, extracted
core). The bench has no row, and the case is listed as open (line_transient).

Load regulation
---------------

.. image:: plots/regulation.png

While frozen the output moves by at most a few tenths of a millivolt across 0.2 to 2 mA, because the
window keeps the sink between its edges. The regulation bench gives 0.015 to 0.389 mV/mA over the
corners, the largest at ff_hot (extracted core), and the model 0.011 to 0.102 mV/mA in magnitude
(model). The plot is the model's.

Sinking loop
------------

.. image:: plots/bode.png

The sinking loop is broken at the OTA's input with the code frozen one LSB above need. Its phase margin
is 62.5 to 98.1 degrees at 0.2 and 2 mA over the corners, the least at ff_hot, 0.2 mA (loopgain bench,
extracted core). The crossover falls with load, because the array's output conductance grows with the
code.

Mismatch
--------

.. image:: plots/mismatch.png

Every one of the 40 samples at ss_cold, 0.8 V is within 10 mV at -20 and 85 C, and the worst is 4.39 mV
(mismatch bench, extracted core). The model's 1000 start-ups at each temperature, with the sigmas of the
block benches, give a sigma of 1.69 mV and 99.9 % within 6 mV at -20 C, and 1.68 mV and 99.6 % at 85 C
(model).

Output ripple and drift
-----------------------

.. image:: plots/spectrum.png

.. image:: plots/drift_load.png

.. image:: plots/drift_supply.png

In fine tracking the output carries the limit cycle, with its strongest line at 4.9 MHz at ss_cold and
near 10 MHz at tt and ff_hot. While frozen only the dead-zone comparators are clocked, and their kickback
through the divider leaves a 50 MHz line at -102 to -104 dBV. Slow load and supply drifts over 100 us
are followed by window moves. The rising load drift at ss_cold also wakes the controller 9 times and ends
12.4 mV low, and the falling load drift at ff_hot wakes it 7 times. All three plots are model figures
(Model records).

Controller
----------

The controller (Controller) is routed by the OpenROAD flow in the kit's standard cells (Flow). At the
slow Liberty with the 5% derate its setup slack is met on a 5 ns clock that stands for the 20 ns clock at
0.8 V, and the decisions are timed from their arrival at ss_cold, 0.8 V. Seven delay cells put the
controller's clock edge 7.94 ns after the comparators' clock at ss_cold, where 0.5 mV decisions resolve
3.09 ns (zone) and 2.43 ns (mid) ahead of it (decision_capture bench, extracted core). The flow's
figures are in the table above.

Layout
------

.. image:: plots/layout_comparator.png

.. image:: plots/layout_divider.png

.. image:: plots/layout_sink_loop.png

The comparator, the divider and the sinking loop are drawn by the scripts in ``layout/`` (Layout). Each
passes the kit's DRC and signoff's LVS in its own configuration. The pictures are made by ``make
layout-plots``.
