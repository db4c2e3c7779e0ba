Model records
=============

The long records run the cycle model of ``model/`` much longer than CI can run the transistors: thousands
of start-ups under mismatch, load regulation across the load range, output spectra and slow drifts while
frozen. Every figure on this page is a model figure from one run of ``make records`` at commit 769a31d705
(1000 mismatch start-ups at each of two temperatures, 706 s of CPU time, 352 s on 2 processes), unless it
is marked as an extracted-core figure. The model takes its corners from ``model/params.json`` (Model
sweep). ``make records-benches`` runs the transistor benches that the records need through ``signoff
sim`` and writes what they printed to ``model/records_benches.json`` (collected at commit b11a7d1885).
Each of those figures is an extracted-core figure: the comparator, divider and sinking loop are simulated
from their extracted layouts and the rest of the circuit from its schematic. ``make records`` writes its
results and plots to ``build/records`` and writes this page.


Mismatch
--------

Each sample is a start-up from reset at ss_cold, 0.8 V and 1 mA, the conditions of the specification's
mismatch row, at -20 C and at 85 C. The model has temperature only through its corner tables, so the 85 C
runs use a corner of their own (``ss_85``): ss_cold's corner from the model bench with the array table,
the preamp's lag and the sinking loop's crossover of the power_array_dc, comparator_noise and loopgain
benches run at ss_cold and 85 C (``signoff sim signoff/spur_sink.toml power_array_dc comparator_noise
loopgain --corner ss_cold --at temp=85 --out build/records_ss_85 -j 2``, extracted core). The preamp's
gain and range, the decision delay, the taps and the clock path stay at -20 C, because the model bench
runs only at the signed-off corners. Each sample draws, with its own fixed seed: the input offset of each
of the three comparators, the two window edges, the current of each of the 20 fine and 8 coarse units,
the OTA's input offset and the divider's ratio at tap_mid. The draws are normal, with the mean and sigma
of 40 mismatch samples of the block benches below, run at ss_cold and 0.8 V with the kit's mismatch
models (``signoff sim model/records.toml comparator_offset sink_window power_array_dc ota_offset divider
--corner ss_cold --out build/records_sigma -j 2``, extracted core). The offsets are referred to VOUT
through each comparator's tap ratio and input order, and the divider's ratio error enters the sinking
loop as an offset of -0.3 V times the error.

============================  =============================  ===========  ============  ==========  ===========
Quantity                      Bench and figure               Mean, -20 C  Sigma, -20 C  Mean, 85 C  Sigma, 85 C
============================  =============================  ===========  ============  ==========  ===========
comparator input offset (mV)  comparator_offset.offset_mv    -0.021       1.38          -0.061      1.94
starved edge (LSB)            sink_window.starved_edge_lsb   0.418        0.0457        0.402       0.0491
overloaded edge (LSB)         sink_window.over_edge_lsb      2.344        0.0856        2.672       0.0864
fine unit at 0.6 V (uA)       power_array_dc.lsb_ua_0p60     21.448       0.852         25.025      0.858
coarse unit at 0.6 V (uA)     power_array_dc.coarse_ua_0p60  345.849      3.25          402.430     4.8
OTA input offset (mV)         ota_offset.offset_mv           -0.320       0.881         -0.669      0.85
tap_mid ratio                 divider.mid_ratio              0.499999     0.000142502   0.499999    0.000142555
============================  =============================  ===========  ============  ==========  ===========

The frozen error is the model's rest point at the code that the start-up froze with: the output voltage
at which the array, the load, the divider and the settled sinking loop balance, after any one-LSB moves
that the sample's window edges would still make. This is the counterpart of the mismatch bench's
operating point. The error at the end of the 6 us run is kept as well, but it still carries the sinking
loop's settling, whose time constant is about 3 us at ss_cold and 1 mA. The transistor figures are the 40
samples at each temperature of the mismatch bench (``signoff sim signoff/spur_sink.toml mismatch --corner
ss_cold --out build/records_mismatch -j 2``, extracted core), which prints the error's magnitude, so the
comparison uses the magnitude. The histogram of both is ``build/records/mismatch.png``.

========  ==============  =======  =========  ==========  =============  ========  ============  ===========  ==========
Temp (C)  Source          Samples  Mean (mV)  Sigma (mV)  Mean abs (mV)  RMS (mV)  Within 10 mV  Within 6 mV  Worst (mV)
========  ==============  =======  =========  ==========  =============  ========  ============  ===========  ==========
-20       model           1000     -0.58      1.69        1.42           1.79      100.00 %      99.90 %      6.19
-20       extracted core  40                              1.34           1.63      100.0 %       100.0 %      3.57
85        model           1000     -1.32      1.68        1.73           2.13      100.00 %      99.60 %      7.39
85        extracted core  40                              1.74           2.03      100.0 %       100.0 %      4.39
========  ==============  =======  =========  ==========  =============  ========  ============  ===========  ==========

At the model's shares, the chance that 40 samples give at least 38 within 10 mV (the mismatch row) and 40
within 6 mV (its stretch row) is 100.0 % and 96.1 % at -20 C, and 100.0 % and 85.2 % at 85 C.

========  ==========  =========================  =======================  =============  ==================
Temp (C)  Not frozen  Code - need (count)        Window moves in the run  Moves at rest  Sigma at 6 us (mV)
========  ==========  =========================  =======================  =============  ==================
-20       0           +0: 114, +1: 811, +2: 75   4                        33             1.92
85        0           +0: 122, +1: 713, +2: 165  0                        21             2.19
========  ==========  =========================  =======================  =============  ==================

The code less the need counts the model's freezes, with the need taken from the sample's own array. The
window moves in the run are those made before the run ended, and the moves at rest are those that the
rest point still called for.


Load regulation
---------------

Start-up from reset at 37 loads 0.05 mA apart from 0.2 to 2 mA at each corner's own supply, with no
mismatch. The frozen output is the rest point described under Mismatch, and the regulation is the change
between 0.2 and 2 mA divided by 1.8 mA, as the regulation bench takes it. The fit is the slope of a
straight line through every load. Between neighbouring loads the output moves with the sink's share of an
LSB, because the OTA's finite gain leaves an input error that grows with the gate's move from its park
level. The transistor figure is the regulation bench's ``mv_per_ma`` (``signoff sim
signoff/spur_sink.toml regulation --corner tt,ss_cold,ff_hot --out build/records_regulation -j 2``,
extracted core), which is printed as a magnitude. The plot is ``build/records/regulation.png``.

=======  =============  =================  ===========  ===============  ===================
Corner   Model (mV/mA)  Model fit (mV/mA)  Spread (mV)  At 8 us (mV/mA)  Transistors (mV/mA)
=======  =============  =================  ===========  ===============  ===================
ss_cold  -0.011         +0.011             0.344        +0.119           0.015
tt       +0.022         +0.025             0.385        +0.052           0.076
ff_hot   +0.102         +0.037             0.631        +0.102           0.389
=======  =============  =================  ===========  ===============  ===================


Ripple spectra
--------------

The output is recorded for 40 us at 1 mA and each corner's own supply, in fine tracking from 12 us after
reset and frozen from 30 us after reset, once the sinking loop has settled. For fine tracking the freeze
count is held one short of its end, so that the controller's limit cycle goes on. The spectrum is that of
the record less its mean, through a Hann window with its coherent gain taken out, in dBV rms at the
model's 0.1 ns step (25 kHz bins).

Each comparator that is clocked puts a charge Q on its divider tap when it evaluates and takes it back
when it precharges::

    Q = dV_kick * (C_model + C_in)

where dV_kick is the common-mode kickback that the comparator bench measures on its tap model
(``kick_cm_uv``), C_model is that model's 0.5 pF, whose 30 ns time constant is far longer than the
injection, and C_in is the comparator's input capacitance from the comparator_noise bench (``cin_ff``),
both from ``signoff sim signoff/spur_sink.toml comparator comparator_noise --corner tt,ss_cold,ff_hot
--out build/records_comparator -j 2`` (extracted core). All three comparators are clocked in fine
tracking, and only the two dead-zone comparators while frozen, because the mid comparator's clock is
gated by ``run``. The charges drive a linear model of the divider as drawn (11 units of 10 kOhm to
tap_lo, one to each of the next taps, 11 to ground, 2.9 pF of feed-forward from VOUT to tap_lo and 1.9 pF
from tap_hi to ground, C_in on each tap, and on tap_mid also the OTA's input gate, estimated as C_in
scaled by the gate area of its 48u/1.66u input device against the preamp's 80u/0.6u) with VOUT on its 200
pF. The disturbance of tap_mid enters the sinking loop at twice its size, since the OTA compares tap_mid
with VREF, and the network's own disturbance of VOUT is added to the model's output. Apart from this
kickback the clock reaches the model's output only through the controller's decisions. Any other coupling
of the clock and every device noise are left out, so a settled frozen output without kickback has no line
above -200 dBV ("none" in the table).

=======  ============  =========  ======
Corner   dV_kick (uV)  C_in (fF)  Q (fC)
=======  ============  =========  ======
ss_cold  4603          194.7      3.20
tt       5483          193.4      3.80
ff_hot   6092          184.7      4.17
=======  ============  =========  ======

=======  =============  ======  =================  ==============  =====================  ========  =================  =========================================
Corner   Mode           Q (fC)  tap_mid kick (mV)  VOUT kick (uV)  RMS, no kickback (uV)  RMS (uV)  50 MHz line (dBV)  Strongest below 20 MHz, no kickback (dBV)
=======  =============  ======  =================  ==============  =====================  ========  =================  =========================================
ss_cold  fine tracking  3.20    5.101              22.1            2153.9                 2153.9    -101.8             -66.6 at 4.875 MHz
ss_cold  frozen         3.20    0.569              15.6            0.0                    9.1       -104.0             -161.5 at 0.025 MHz
tt       fine tracking  3.80    6.110              26.3            4425.5                 4425.5    -101.5             -55.6 at 9.050 MHz
tt       frozen         3.80    0.678              18.6            0.0                    9.1       -102.6             none
ff_hot   fine tracking  4.17    7.060              28.9            9389.1                 9389.1    -100.1             -43.3 at 10.150 MHz
ff_hot   frozen         4.17    0.752              20.4            0.0                    9.2       -102.0             none
=======  =============  ======  =================  ==============  =====================  ========  =================  =========================================

The spectra are plotted in ``build/records/spectrum.png``.


Drift while frozen
------------------

From a freeze at the first load (supply drifts at 1 mA), the load or the supply is ramped over 100 us and
held for 10 us more, at each corner. Load drifts run at the corner's own supply. For a supply drift the
array's current is interpolated between the power_array_dc tables at 0.8, 0.9 and 1.0 V every 20 ns, and
the window's references and the park replica follow the LSB at the present supply, as the transistors'
LSB replicas on VDD do. The peak is the largest deviation from 0.6 V, the end error is the mean over the
last 0.2 us, and the sink is in LSB of the present supply. The limit column gives the sink's largest
current in the model (``limit_a`` of ``model/params.json``) in LSB. Error and sink against time, with the
window's moves, are plotted in ``build/records/drift_load.png`` and ``build/records/drift_supply.png``.

=======  ====================  =============  ==================  ================  ==============  ============  ============  =====  =============  ================
Corner   Drift                 Need (LSB/us)  At first move (mV)  Peak (mV)         End error (mV)  Sink (LSB)    Window moves  Wakes  Frozen at end  Sink limit (LSB)
=======  ====================  =============  ==================  ================  ==============  ============  ============  =====  =============  ================
ss_cold  load, 0.2 to 2.0 mA   +0.83          -40.7               -46.3 at 3.7 us   -12.41          0.00 to 1.65  35            9      yes            13.84
ss_cold  load, 2.0 to 0.2 mA   -0.83          +9.3                +56.2 at 52.0 us  +0.05           0.00 to 4.71  69            2      yes            13.84
ss_cold  supply, 0.8 to 1.0 V  -0.33          +11.7               +37.4 at 14.5 us  +0.18           0.00 to 3.46  32            0      yes            13.84
ss_cold  supply, 1.0 to 0.8 V  +0.33          -10.8               -46.3 at 97.2 us  -2.99           0.00 to 1.48  23            2      yes            4.17
tt       load, 0.2 to 2.0 mA   +0.30          -16.6               -19.5 at 4.9 us   -0.43           0.00 to 1.64  29            0      yes            4.98
tt       load, 2.0 to 0.2 mA   -0.30          +7.4                +40.1 at 97.1 us  +0.05           0.00 to 2.73  30            0      yes            4.98
tt       supply, 0.8 to 1.0 V  -0.19          +6.5                +43.0 at 92.4 us  +0.25           0.00 to 2.83  18            0      yes            8.87
tt       supply, 1.0 to 0.8 V  +0.19          -2.4                +31.7 at 10.2 us  -0.56           0.00 to 1.48  19            0      yes            3.24
ff_hot   load, 0.2 to 2.0 mA   +0.15          -2.8                +56.2 at 6.7 us   -0.71           0.00 to 1.56  14            0      yes            2.45
ff_hot   load, 2.0 to 0.2 mA   -0.15          none                +92.6 at 90.3 us  +0.40           0.00 to 2.45  0             7      yes            2.45
ff_hot   supply, 0.8 to 1.0 V  -0.12          +5.6                +58.8 at 95.1 us  +0.20           0.00 to 2.67  12            0      yes            6.03
ff_hot   supply, 1.0 to 0.8 V  +0.12          +1.0                +41.8 at 23.4 us  -0.50           0.00 to 1.82  11            0      yes            2.45
=======  ====================  =============  ==================  ================  ==============  ============  ============  =====  =============  ================

The need column is the change of the lowest code that holds the rail over the drift, per microsecond, and
the next gives the error over the clock in which the window made its first move. The sink's current
follows the load only as fast as the sinking loop integrates its error, so a steeper drift or a slower
loop leaves the output further off before a flag rises. The window makes at most one move of one LSB
every 38 controller clocks (flag, park and hold-off), 1.32 LSB/us, and its clocks run while frozen only
when a flag or a zone decision opens the controller's clock gate. The drifts that woke the controller are
ss_cold load up (9), ss_cold load down (2), ss_cold supply down (2), ff_hot load down (7). The drifts
that ended more than 4 mV from 0.6 V are ss_cold load up (-12.4 mV).


Load drift at ff_hot
--------------------

The model sweep's run at ff_hot, 1.0 V, 2 LSB down from 1.2 mA over a 1 us ramp ends +2.6 mV from 0.6 V
(Model sweep, Failures). The cause is the model's sink limit. ``model/params.json`` gives every corner a
``limit_a`` of 300 uA, a placeholder from the architecture for ss_cold, which at ff_hot, 1.0 V is 2.45
LSB of 122.6 uA, below the overloaded edge of 2.5 LSB. When the load falls by two LSB the sink reaches
its limit (1.81 LSB at the end of the hold) before the overloaded flag can rise, so the window never
moves the code down (0 moves, 1 wakes) and the output rests high inside the dead zone. The same run with
the limit raised to 1 mA, far above the overloaded edge, ends -29.6 mV from 0.6 V with 1 window move and
1 wake, its peak 246 mV, and not frozen at the end of the hold: the window acts, and its move down, with
the sink parked for the move, takes the output above the zone. On transistors the overloaded edge is
measured at every corner with the sink carrying past it (window_overloaded_edge row), so the end error
belongs to the model's placeholder limit, while the wake after a move at ff_hot is the fault that the
disturb_peak_ff row already records. The records above use ``model/params.json`` as it stands, so the
ff_hot drifts carry the same limit.


Line and full-range load step on transistors
--------------------------------------------

These are extracted-core figures of the whole circuit, with the controller in ngspice, which the model
records above do not replace. The line bench starts up at 0.8 V and 1 mA, and once frozen ramps the
supply to 1.0 V in 0.5 us, holds it 1.25 us, ramps it back in 0.5 us and holds 1.25 us. The corner sets
the process, the temperature and the levels of the bench's clock and of the controller's bridges, not the
supply. Each event's peak is the largest deviation from 0.6 V from the start of its ramp to the end of
its hold, its error and sink are the means over the last 0.2 us of the hold, and it woke when the sink
stayed parked for more than 300 ns. Each corner is one run of ``signoff sim signoff/spur_sink.toml line
--corner CORNER --out build/records_line_CORNER -j 1``.

=======  ============  =============  =============  =======  ==============  ===============  ===============  =========
Corner   Up peak (mV)  Up error (mV)  Up sink (LSB)  Up woke  Down peak (mV)  Down error (mV)  Down sink (LSB)  Down woke
=======  ============  =============  =============  =======  ==============  ===============  ===============  =========
ss_cold  271.4         0.05           0.00           yes      154.2           0.71             0.00             yes
tt       327.3         3.38           0.00           yes      86.8            1.65             0.00             yes
ff_hot   160.1         1.64           0.01           yes      77.6            0.44             0.00             yes
=======  ============  =============  =============  =======  ==============  ===============  ===============  =========

Every ramp woke the controller, and at the end of every hold the sink was still parked (under 0.05 LSB),
so the controller had not frozen again and the error there is that of fine tracking. The window cannot
follow a ramp this fast: at 1 mA the lowest code that holds the rail goes from 47 to 14 at ss_cold, 30 to
11 at tt, 21 to 9 at ff_hot between 0.8 and 1.0 V (power_array_dc tables of the model), in 0.5 us, while
the window moves one LSB at most every 0.76 us.

The full-range step goes from 0.2 to 2 mA with 5 ns edges from the frozen state, placed as in the
loadstep bench so that the lower tap crosses the reference just after a sampling edge (the phase column),
is held 2.5 us and steps back. Recovery is the time until the output stays within 5 mV of 0.6 V, and
"over" marks an event that had not settled by its end (the hold, or the end of the run). Each corner is
one run of ``signoff sim signoff/spur_sink.toml fullstep --corner CORNER --out
build/records_fullstep_CORNER -j 1``.

=======  ===============  =============  =========================  ===========================  ==========
Corner   Undershoot (mV)  Recovery (us)  Overshoot on release (mV)  Recovery after release (us)  Phase (ns)
=======  ===============  =============  =========================  ===========================  ==========
ss_cold  463.2            0.66           184.5                      2.15                         1.83
tt       302.1            2.26           258.8                      over 2.60                    2.21
ff_hot   462.3            over 2.50      311.6                      over 2.60                    2.27
=======  ===============  =============  =========================  ===========================  ==========


Not run
-------

The records are not rerun in CI. Temperature enters the model only through each corner's bench tables, so
within one corner the model does not drift with temperature. The comparators' dead-zone taps take no
divider mismatch of their own, and the sinking loop's gain, slew and limit other than its crossover and
gate coupling are the placeholders of ``model/params.json``. The spectra have no device noise and no
clock coupling other than kickback, and no transistor spectrum was run to compare them with. The line and
full-step benches were run once at each corner, with no mismatch, at one sampling phase and not at the
crossings of the operating ranges.
