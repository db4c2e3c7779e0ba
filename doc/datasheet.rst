spur-sink datasheet
===================

spur-sink regulates a 0.6 V near-threshold logic rail from a 0.8 to 1.0 V supply in IHP SG13G2. A
coarse-fine digital LDO settles the output after every disturbance and then freezes one LSB above the
lowest code that holds the rail. A sinking loop removes the surplus, so the output error after freeze is
set by the sinking loop and not by the array's quantization. While frozen, two current comparisons on
the sink move the code by one LSB when a small load change starves or overloads it. Every figure on
this page is from the clean-clone CI run of this landing (``bash .ci/run``, ``signoff run``), with the
comparator, the divider and the sinking loop simulated from their extracted layouts (capacitance only)
and the power array, the bias, the top level and the kit's standard cells from their schematics,
marked "extracted core" below.

Pins
----

========  =========  ================================================================
Pin       Direction  Description
========  =========  ================================================================
VDD       supply     0.8 to 1.0 V
VSS       ground
VOUT      output     0.6 V, 0.2 to 2 mA, with the 200 pF cap_cmim inside the block
VREF      input      0.3 V reference
IBIAS     input      1 uA into the bias diode
CLK       input      50 MHz, VDD swing
RST_N     input      active low, asynchronous assert, synchronous release
========  =========  ================================================================

Operating conditions
--------------------

==============================  ===================
Supply                          0.8 to 1.0 V
Temperature                     -20 to 85 C
Load current                    0.2 to 2 mA
Process corners signed off      tt, ss_cold, ff_hot
==============================  ===================

Start-up
--------

.. image:: plots/startup_tt.png

After reset the controller searches with a step of 16 LSB that halves at each crossing of 0.6 V, tracks
with a 1 LSB proportional term, and freezes once the output has stayed inside the 0.554 to 0.655 V zone
for 16 counts of a quarter-rate clock. The sinking loop takes over at the freeze (sink_en). At tt,
0.9 V, 1 mA the output freezes 2.89 us after the start of the 1 us supply ramp, is within 5 mV from
2.87 us and rests 0.57 mV from 0.6 V (startup bench, extracted core). Over the three corners, 0.8 and
1.0 V and 0.2 to 2 mA it settles within 1.85 to 5.29 us, the slowest at tt, 0.8 V, 0.2 mA.

Load step
---------

.. image:: plots/loadstep_tt.png

The 0.2 to 1.2 mA step with 5 ns edges is placed so that the lower tap crosses its threshold just after a
sampling edge, the worst phase. At tt the output dips 151 mV and is back within 5 mV of 0.6 V after
2.25 us. The return step at 3.2 us overshoots by 217 mV and wakes the controller after two samples above
the zone (loadstep bench, extracted core). The undershoot is 213 mV at ss_cold and 222 mV at ff_hot.

Disturbances after freeze
-------------------------

.. image:: plots/disturb_tt.png

A load rise of two LSB (1.0 to 1.12 mA at tt) wakes the controller, whose first step of 8 LSB takes the
output from 0.554 V to 0.668 V before it freezes again with the sink at 1.35 LSB. The return step stays
inside the zone: the sink absorbs it, the window moves the code one LSB down once the sink passes its
overloaded edge, and the output is 8.15 mV high 3 us after the step, which misses the project's 4 mV
row (disturb bench, extracted core). At ff_hot, 0.2 to 0.33 mA, the rise peaks at 180 mV. Both misses are
listed in ``signoff/pending``.

Characteristics
---------------

The sign-off table in the README lists every row with its limit, its figure, its corner and its source.
The sinking loop's phase margin is 59.9 to 97.9 degrees at 0.2 and 2 mA over the corners (loopgain
bench, extracted core). The comparator decides a 5 mV input within 2.62 ns at ss_cold (comparator
configuration, extracted), with an offset sigma of 1.25 mV at tt over 20 samples on the schematic and an
estimated input-referred noise of 0.14 to 0.20 mV rms from ``.noise`` on the extraction (Comparator).
The window's edges are 0.40 to 0.54 LSB and 2.22 to 3.32 LSB over the corners at 0.8 and 1.0 V
(sink_window bench, extracted core). Input current less load is 141.5 uA at tt, 0.9 V, 1 mA, averaged
over 2 us after freeze. The plots are made by ``python3 doc/make_plots.py build/signoff/spur_sink/spec``
after a sign-off run, and the layout pictures by ``make layout-plots`` (Layout).
