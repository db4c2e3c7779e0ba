Design notes
============

Each entry records a failure met during design, its cause and its fix. Figures are from the schematic
unless an entry says otherwise, and name the run that made them.

Sinking loop
------------

**Output error of 2.5 to 6.4 mV after freeze.** The first OTA (24u/0.83u input pair, 4u/5u mirror, tail
from the 1 uA bias) left VOUT 2.5 mV (ss_cold, 0.2 mA) to 6.4 mV (ff_hot, 2 mA) above 0.6 V in an
operating point at the frozen code. Cause: the OTA's gain was only about 40, and its mirror diode sat 45
to 100 mV below the sink gate. The sink gate stays near 0.3 V at every corner because the sink current
follows the LSB, while the mirror's gate at a fixed 1 uA follows the threshold. Fix: the input pair went
to 48u/1.66u for twice the output resistance, the sink to 80u/2u so that its threshold behaves like the
mirror's, and the tail was taken from a minimum-width LSB replica (divided by 8) plus 0.5 uA fixed, with
a 2.4u/8u mirror. The error is now within 1 mV at all three corners at 0.2 and 2 mA (loop-gain
operating point on the leaf blocks, before the comparators were added).

**Replica tail over-tracked.** With the tail from the LSB replica alone, the replica's drain sat one
diode above ground, so at ff_hot and 1.0 V it ran with 0.7 V across it against 0.4 V for the array, and
the crossover moved 9 times from ss_cold to ff_hot while the LSB moves 5.6 times. Fix: two diodes hold
the replica's drain near 0.6 V, and a fixed 0.5 uA from the bias is added to the tail. Phase margin is
63 to 100 degrees over corners and loads in the same operating-point run.

**Drain switch without gate drive.** An NMOS switch in the sink's drain at 0.6 V has 0.2 V of gate
drive at 0.8 V. Fix: the switch is in the sink's source, and the park diode has a matching always-on
device in its own source.

**Park current too high, then pushed by the OTA.** The first park replica (0.38u into an eighth-size
diode) parked the sink at 113 uA at tt, 1.9 LSB, and the output dipped 21 mV below 0.6 V after release
while the OTA pulled the sink down to 82 uA (startup bench, tt, 1 mA). A release testbench at a fixed code
(parked, then released at 0.5 us, no controller) showed a second cause: while parked the OTA still drives
the gate, and against an eighth-size diode it moved the park current to 2.1 to 2.5 LSB. Fix: the diode is
a full-size copy of the sink, which the OTA moves little, and the replica unit is 1.5u wide. The park
current is now 1.36 to 1.47 LSB at tt, 1.6 to 1.7 at ss_cold and 1.2 to 1.3 at ff_hot (0.2, 1.2 and
2 mA), and the phase margin is 60 to 98 degrees (loopgain bench, all corners).

Power array
-----------

**Coarse unit not sixteen LSB.** With eight fingers of 2 um the coarse unit gave 15.88 LSB at tt, 16.18
at ss_cold and 15.72 at ff_hot, and the cycle model froze one LSB low after the tt load step. Fix:
sixteen fingers of 1 um, the fine unit's own finger, give 16.00 LSB at all three corners
(power_array_dc bench, ``make model-params``).

Testbenches
-----------

**Load drove the output negative during the supply ramp.** An ideal 1 mA sink at VOUT pulled the output
to -0.7 V while the array was still off. Fix: the load fades out below 0.1 V (a tanh of VOUT).

**Supply current counted the bench's LSB reference.** The reference unit that sink_lsb is divided by was
powered from the regulator's VDD and added 60 uA to excess_ua. Fix: it runs from the bench supply.

**Simulation time.** An 8 us startup transient took 400 s at tt on one core: 60,000 accepted and 22,000
rejected time points. Cause: ngspice cuts the truncation tolerance to 1 whenever XSPICE devices are
present. Fix: ``xtrtol=7`` restores the default tolerance, which halves the time points, and the
transient's step is 2 ns.
