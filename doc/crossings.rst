Crossings of the operating ranges
=================================

The signed corners pair the slow transistors with the cold end and the lowest supply, the fast ones
with the hot end and the highest supply, and the kit's passives with the transistors (rppd and
cap_cmim at wcs with ss, at bcs with ff). Each block's shortest bench was also run once, outside CI, at
four crossings of those ranges. The crossings are corners of a configuration of their own
(``tb/crossings.toml``), which includes the models configuration and so uses its benches, netlists and
rows unchanged. No HBT is used in the design, so the HBT corner follows the transistors and bears on
nothing.

=========  =========  ======  ===========  =================
Crossing   MOS        Supply  Temperature  rppd and cap_cmim
=========  =========  ======  ===========  =================
ss_hi      ss         1.0 V   -20 C        wcs
ff_lo      ff         0.8 V   85 C         bcs
ss_bcs     ss         0.8 V   -20 C        bcs
ff_wcs     ff         1.0 V   85 C         wcs
=========  =========  ======  ===========  =================

Every figure on this page was made by ``make crossings``, which runs
``signoff sim tb/crossings.toml BENCH --corner CROSSING`` for each bench and crossing and collects the
printed figures in ``build/crossings/figures.csv``. No mismatch samples are drawn, so the mismatch
bench gives the systematic error of one run on the corner's plain models. The 28 runs take about
5.5 minutes on two cores (``CROSSINGS_JOBS=2``). Every run is made and its figures collected before the
target fails on a missed row or a failed run. The long transient benches (startup and loadstep) were not
run.

Netlists
--------

The models configuration simulates the comparator, the divider and the sinking loop from their
extracted layouts (capacitance only). The power array, the bias and the kit's standard cells are
simulated from their schematics. In the table below, "extracted" means that the block under test comes
from its extracted layout, with the other blocks as listed here, and "schematic" means that it comes
from its schematic. The sinking loop's benches include the bias, which is always the schematic.
signoff's own table calls every one of these runs "schematic", because part of each netlist is.

Results
-------

Limits are those of the specification's rows where a row exists (phase margin at least 55 deg,
comparator delay at 5 mV at most 4 ns, starved edge 0.3 to 0.8 LSB, overloaded edge 2.2 to 3.4 LSB,
error within 10 mV, load regulation at most 1.5 mV/mA). The power array works where its full scale at
0.6 V covers 2 mA and two LSB for the sink. An LSB is the current of one fine unit at VOUT = 0.6 V at
the same crossing.

=====================  ========  =================  =========  ============================================================  =====
Block                  Crossing  Bench              Netlist    Figures                                                       Works
=====================  ========  =================  =========  ============================================================  =====
power array            ss_hi     power_array_dc     schematic  LSB 72.0 uA, full scale 10.7 mA (12.1 mA at 0.4 V), LSB       yes
                                                               output conductance 64.5 uS, off leakage 0.01 nA
power array            ff_lo     power_array_dc     schematic  LSB 49.8 uA, full scale 7.36 mA (10.1 mA at 0.4 V), LSB       yes
                                                               output conductance 149 uS, off leakage 262 nA
power array            ss_bcs    power_array_dc     schematic  LSB 21.7 uA, full scale 3.21 mA (4.02 mA at 0.4 V), LSB       yes
                                                               output conductance 45.1 uS, off leakage 0.01 nA
power array            ff_wcs    power_array_dc     schematic  LSB 123 uA, full scale 18.1 mA (21.2 mA at 0.4 V), LSB        yes
                                                               output conductance 142 uS, off leakage 311 nA
comparator             ss_hi     comparator,        extracted  delay 1.43 ns at 5 mV and 1.00 ns at 50 mV, both signs        yes
                                 comparator_offset             correct, supply current 6.69 uA, offset -0.07 mV, hysteresis
                                                               0.00 mV
comparator             ff_lo     comparator,        extracted  delay 1.22 ns at 5 mV and 0.98 ns at 50 mV, both signs        yes
                                 comparator_offset             correct, supply current 6.58 uA, offset -0.08 mV, hysteresis
                                                               0.00 mV
comparator             ss_bcs    comparator,        extracted  delay 2.65 ns at 5 mV and 2.05 ns at 50 mV, both signs        yes
                                 comparator_offset             correct, supply current 5.98 uA, offset -0.08 mV, hysteresis
                                                               0.08 mV
comparator             ff_wcs    comparator,        extracted  delay 0.92 ns at 5 mV and 0.72 ns at 50 mV, both signs        yes
                                 comparator_offset             correct, supply current 7.35 uA, offset -0.09 mV, hysteresis
                                                               0.00 mV
sinking loop and bias  ss_hi     loopgain           extracted  phase margin 62.6 deg at 0.2 mA (code 4, crossover 344 kHz)   yes
                                                               and 86.3 deg at 2 mA (code 29, crossover 148 kHz), window
                                                               flags below 1 mV
sinking loop and bias  ff_lo     loopgain           extracted  phase margin 79.9 deg at 0.2 mA (code 6, crossover 211 kHz)   yes
                                                               and 100.6 deg at 2 mA (code 42, crossover 43.4 kHz), window
                                                               flags below 1 mV
sinking loop and bias  ss_bcs    loopgain           extracted  phase margin 79.2 deg at 0.2 mA (code 11, crossover 141 kHz)  yes
                                                               and 97.9 deg at 2 mA (code 94, crossover 28.0 kHz), window
                                                               flags below 1 mV
sinking loop and bias  ff_wcs    loopgain           extracted  phase margin 61.2 deg at 0.2 mA (code 3, crossover 439 kHz)   yes
                                                               and 87.0 deg at 2 mA (code 18, crossover 194 kHz), window
                                                               flags below 1 mV
sink window            ss_hi     sink_window        extracted  starved edge 0.48 LSB, overloaded edge 2.31 LSB, sink at      yes
                                                               freeze 1.08 LSB, LSB 72.0 uA
sink window            ff_lo     sink_window        extracted  starved edge 0.48 LSB, overloaded edge 3.41 LSB, sink at      no
                                                               freeze 1.88 LSB, LSB 49.7 uA
sink window            ss_bcs    sink_window        extracted  starved edge 0.41 LSB, overloaded edge 2.48 LSB, sink at      yes
                                                               freeze 1.73 LSB, LSB 21.7 uA
sink window            ff_wcs    sink_window        extracted  starved edge 0.53 LSB, overloaded edge 2.68 LSB, sink at      yes
                                                               freeze 1.82 LSB, LSB 123 uA
divider, sink and OTA  ss_hi     mismatch           extracted  error 0.38 mV at 1 mA (code 15)                               yes
divider, sink and OTA  ff_lo     mismatch           extracted  error 0.68 mV at 1 mA (code 22)                               yes
divider, sink and OTA  ss_bcs    mismatch           extracted  error 0.36 mV at 1 mA (code 48)                               yes
divider, sink and OTA  ff_wcs    mismatch           extracted  error 0.33 mV at 1 mA (code 10)                               yes
frozen regulator       ss_hi     regulation         extracted  under 0.001 mV/mA over 0.2 to 2 mA                            yes
frozen regulator       ff_lo     regulation         extracted  0.102 mV/mA over 0.2 to 2 mA                                  yes
frozen regulator       ss_bcs    regulation         extracted  0.0139 mV/mA over 0.2 to 2 mA                                 yes
frozen regulator       ff_wcs    regulation         extracted  0.388 mV/mA over 0.2 to 2 mA                                  yes
=====================  ========  =================  =========  ============================================================  =====

The window flags are the starved and overloaded outputs at the frozen operating point of the loop gain
bench. Both are below 1 mV in every case, so the sink rests inside its window after each code search.
The comparator's offset and hysteresis come from a single run with no mismatch, so they show only the
layout's systematic part.

Unmet
-----

At ff_lo the overloaded edge lies at 3.41 LSB, above the row's 3.4 LSB, so the sink window misses the
row window_overloaded_edge there. It is met at every signed corner. The edge moves with the supply
(3.41 LSB at ff_lo against 2.68 LSB at ff_wcs, and 2.48 LSB at ss_bcs against 2.31 LSB at ss_hi)
because the LSB unit sees only VDD - 0.6 V across it, 0.2 V at the low supply, while the overloaded
reference strings end at the flag inverter's threshold near VDD/2. The references therefore lose less
current than the LSB when the supply falls, and the edge rises. The spread over the crossings, 2.31 to
3.41 LSB, nearly fills the row's 1.2 LSB range, so a change of the reference's scale alone leaves little
margin at either end. The window is not yet mended for this case.

The crossings of the passives against the transistors (ss_bcs and ff_wcs) left every bench above
working. The comparator bench holds no kit passive, so its figures there equal those at ss_cold and
ff_hot. The case that these benches cannot show is the undershoot at ss_bcs, where the slow array meets
the smallest output capacitor (180 pF against 220 pF at ss_cold). The loadstep bench should be run
there before the corners count as closed.
