spur-sink datasheet
===================

spur-sink regulates a 0.6 V near-threshold logic rail from a 0.8 to 1.0 V supply in IHP SG13G2. A
coarse-fine digital LDO settles the output after every disturbance and then freezes one LSB above the
lowest code that holds the rail. A sinking loop removes the surplus, so the output error after freeze is
set by the sinking loop and not by the array's quantization. Every figure on this page is from the
schematic (transistors with junction areas and estimated wire loads), from the run named beside it. No
figure is from an extracted layout yet.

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
0.9 V, 1 mA the output settles within 5 mV 3.6 us after the start of the 1 us supply ramp and rests
0.55 mV from 0.6 V (startup bench, ``signoff run``).

Load step
---------

.. image:: plots/loadstep_tt.png

The 0.2 to 1.2 mA step with 5 ns edges is placed so that the lower tap crosses its threshold just after a
sampling edge, the worst phase. At tt the output dips 122 mV and is back within 5 mV of 0.6 V after
2.3 us. The return step at 3.2 us overshoots by 203 mV and wakes the controller after two samples above
the zone (loadstep bench, ``signoff run``).

Characteristics
---------------

The sign-off table in the README lists every row with its limit, its figure, its corner and its status.
The sinking loop's phase margin is 60 to 98 degrees at 0.2 and 2 mA over the corners, and its loop gain
at 100 Hz is 16 to 41 dB (loopgain bench). The comparator decides a 5 mV input within 2.4 ns at ss_cold,
with an offset sigma of 1.25 mV at tt over 20 samples and an estimated input-referred noise of 0.17 mV
rms from ``.noise`` (comparator benches). The plots are made by ``python3 doc/make_plots.py
build/signoff/spur_sink/spec`` after a sign-off run.
