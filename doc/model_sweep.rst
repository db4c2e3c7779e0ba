Model sweep
===========

These are model figures from the cycle-level model in ``model/``, made by ``make sweep``
(``python3 -m model.sweep``) from ``model/params.json`` as ``make model-params`` wrote it. The array
current against code and output voltage comes from the power_array_dc bench at each corner at 0.8, 0.9
and 1.0 V. Each comparator sees the divider tap through a first-order lag of its preamp, with the time
constant that the comparator_noise bench gives at the corner
(5.9 ns at ss_cold, 6.7 ns at tt, 6.1 ns at ff_hot).
The controller's rules must hold for any preamp time constant from 4 to 12 ns, so start-up and the
0.2 to 1.2 mA step are also run at 4, 8 and 12 ns. The lag is linear, so a preamp that saturates on a large
input recovers faster than the model says. The other comparator, timing and sinking-loop figures are
placeholders from the architecture. Comparator noise is 0.5 mV rms at
the output, an estimate, with a fixed seed for every case.

Each event must freeze once, at exactly one LSB above the lowest code that holds the rail with the
coarse units it froze with, with an error within 4 mV over the last 0.2 us of the run. A load
step must recover within 3 us and undershoot by at most 300 mV. Start-up must settle
within 6 us of the start of the 1 us supply ramp (reset is released 1.1 us after its start), and
its limit cycle must stay within 50 mV less three sigma of the dead-zone comparators' offsets
(41 mV). Settling and recovery use a 5 mV band. Load steps, stuck states and the
offset runs are at each corner's own supply, and the supply column says where the others ran.

The sweep took 101 s of CPU time (49 s on two processes) for 1126 runs.


Summary
-------

The undershoot is that of the 0.2 to 1.2 mA step at its worst sampling phase and recovery the worst over all four steps and phases, both with the corner's own preamp lag. The limit cycle is the largest peak deviation over the estimator window in every start-up and cycle run of the corner, at every supply and lag, with nominal thresholds.

=======  ===============  =============  ==================  ================  ============
Corner   Undershoot (mV)  Recovery (us)  Frozen at need + 1  Limit cycle (mV)  Failing runs
=======  ===============  =============  ==================  ================  ============
ss_cold  225 at 0 ns      1.17           345 of 352          14.0              31
tt       188 at 0 ns      2.22           416 of 424          21.0              14
ff_hot   232 at 2 ns      2.01           337 of 346          28.0              12
=======  ===============  =============  ==================  ================  ============


Preamp lag
----------

The 0.2 to 1.2 mA step and its return at each preamp time constant, 20 sampling phases each. The lag adds to the undershoot because the lower comparator sees the falling output later.

=======  ==========  ===========  ==================  =============  ===========  ==============
Corner   Step (mA)   Lag (ns)     Peak (mV)           Recovery (us)  Code - need  Failing phases
=======  ==========  ===========  ==================  =============  ===========  ==============
ss_cold  0.2 to 1.2  5.9 (bench)  under 225 at 0 ns   0.81 at 11 ns  +1           0
ss_cold  0.2 to 1.2  4.0          under 218 at 2 ns   0.81 at 10 ns  +1           0
ss_cold  0.2 to 1.2  8.0          under 229 at 19 ns  0.79 at 3 ns   +1           0
ss_cold  0.2 to 1.2  12.0         under 240 at 16 ns  0.73 at 10 ns  +1           0
ss_cold  1.2 to 0.2  5.9 (bench)  over 162 at 17 ns   0.98 at 4 ns   +1           0
ss_cold  1.2 to 0.2  4.0          over 161 at 19 ns   1.13 at 19 ns  +1           0
ss_cold  1.2 to 0.2  8.0          over 162 at 15 ns   0.98 at 8 ns   +1           0
ss_cold  1.2 to 0.2  12.0         over 163 at 12 ns   1.12 at 1 ns   +1           0
tt       0.2 to 1.2  6.7 (bench)  under 188 at 0 ns   2.05 at 9 ns   +1           0
tt       0.2 to 1.2  4.0          under 175 at 3 ns   1.75 at 3 ns   +1           0
tt       0.2 to 1.2  8.0          under 192 at 19 ns  2.05 at 13 ns  +1           0
tt       0.2 to 1.2  12.0         under 200 at 17 ns  1.88 at 17 ns  +1           0
tt       1.2 to 0.2  6.7 (bench)  over 175 at 17 ns   2.22 at 9 ns   +1           0
tt       1.2 to 0.2  4.0          over 171 at 0 ns    2.07 at 12 ns  +1           0
tt       1.2 to 0.2  8.0          over 180 at 16 ns   1.97 at 8 ns   +1           0
tt       1.2 to 0.2  12.0         over 179 at 13 ns   2.22 at 13 ns  +1           0
ff_hot   0.2 to 1.2  6.1 (bench)  under 232 at 2 ns   1.87 at 1 ns   +1           0
ff_hot   0.2 to 1.2  4.0          under 181 at 3 ns   1.87 at 19 ns  +1           0
ff_hot   0.2 to 1.2  8.0          under 232 at 0 ns   1.81 at 0 ns   +1           0
ff_hot   0.2 to 1.2  12.0         under 248 at 17 ns  2.06 at 17 ns  +1           0
ff_hot   1.2 to 0.2  6.1 (bench)  over 211 at 19 ns   1.93 at 9 ns   +1           0
ff_hot   1.2 to 0.2  4.0          over 207 at 1 ns    1.87 at 1 ns   +1           0
ff_hot   1.2 to 0.2  8.0          over 214 at 17 ns   1.96 at 17 ns  +1           0
ff_hot   1.2 to 0.2  12.0         over 220 at 14 ns   1.96 at 17 ns  +1           0
=======  ==========  ===========  ==================  =============  ===========  ==============


Load steps
----------

Each step starts from a frozen state settled at the first load, and is run at 20 sampling phases 1 ns apart with the corner's own preamp lag. The phase is the time from a sampling edge to the start of the step.

=======  ==========  =================  =============  ===========  ============  ==============
Corner   Step (mA)   Peak (mV)          Recovery (us)  Code - need  Sink (LSB)    Failing phases
=======  ==========  =================  =============  ===========  ============  ==============
ss_cold  0.2 to 1.2  under 225 at 0 ns  0.81 at 11 ns  +1           1.51 to 1.52  0
ss_cold  1.2 to 0.2  over 162 at 17 ns  0.98 at 4 ns   +1           1.65 to 1.65  0
ss_cold  0.2 to 2.0  under 471 at 6 ns  1.17 at 3 ns   +1           1.55 to 1.57  20
ss_cold  2.0 to 0.2  over 182 at 3 ns   1.17 at 3 ns   +1           1.65 to 1.65  0
tt       0.2 to 1.2  under 188 at 0 ns  2.05 at 9 ns   +1           1.05 to 1.05  0
tt       1.2 to 0.2  over 175 at 17 ns  2.22 at 9 ns   +1           1.64 to 1.64  0
tt       0.2 to 2.0  under 342 at 6 ns  1.68 at 3 ns   +1           1.75 to 1.75  6
tt       2.0 to 0.2  over 249 at 4 ns   2.02 at 17 ns  +1           1.64 to 1.64  0
ff_hot   0.2 to 1.2  under 232 at 2 ns  1.87 at 1 ns   +1           1.19 to 1.19  0
ff_hot   1.2 to 0.2  over 211 at 19 ns  1.93 at 9 ns   +1           1.35 to 1.35  0
ff_hot   0.2 to 2.0  under 323 at 6 ns  1.77 at 6 ns   +1           1.66 to 1.66  3
ff_hot   2.0 to 0.2  over 300 at 5 ns   2.01 at 7 ns   +1           1.35 to 1.35  0
=======  ==========  =================  =============  ===========  ============  ==============


Undershoot and recovery of the 0.2 to 1.2 mA step by phase
----------------------------------------------------------

==========  ============  ============  =======  =======  ===========  ===========
Phase (ns)  ss_cold (mV)  ss_cold (us)  tt (mV)  tt (us)  ff_hot (mV)  ff_hot (us)
==========  ============  ============  =======  =======  ===========  ===========
0           225           0.50          188      1.82     230          1.80
1           221           0.80          183      1.82     171          1.87
2           218           0.80          179      1.82     232          1.81
3           214           0.79          175      1.82     232          1.81
4           210           0.79          171      1.82     232          1.81
5           206           0.79          167      1.81     231          1.81
6           203           0.79          162      1.81     231          1.81
7           199           0.79          158      1.81     231          1.81
8           195           0.79          154      1.81     231          1.81
9           192           0.79          150      2.05     231          1.81
10          188           0.79          145      2.05     231          1.81
11          184           0.81          141      2.05     231          1.81
12          181           0.81          137      2.05     231          1.80
13          177           0.80          132      2.05     231          1.80
14          173           0.33          128      2.05     230          1.80
15          170           0.33          124      2.04     230          1.80
16          166           0.32          120      2.04     230          1.80
17          162           0.70          115      2.04     230          1.80
18          159           0.70          111      1.72     230          1.80
19          155           0.70          107      1.72     230          1.80
==========  ============  ============  =======  =======  ===========  ===========


Sinking loop
------------

The sinking loop is the architecture's two-pole placeholder, with the array's output conductance G at the frozen code taken from the power_array_dc bench at the corner's own supply.

=======  =========  ===========  ======  ===============  ==================
Corner   Load (mA)  Frozen code  G (mS)  Crossover (kHz)  Phase margin (deg)
=======  =========  ===========  ======  ===============  ==================
ss_cold  0.2        11           0.50    300              67
ss_cold  2.0        94           4.24    68               89
tt       0.2        5            0.45    1000             55
tt       2.0        35           3.15    484              82
ff_hot   0.2        3            0.43    2035             54
ff_hot   2.0        18           2.56    1439             73
=======  =========  ===========  ======  ===============  ==================


Start-up
--------

Each cell gives the settling time, the limit cycle over the estimator window and the frozen code less the need, for the corner's own preamp time constant (bench) and for the others. A star marks a failing run, listed under Failures.

=======  ==========  =========  ====  ====================  ====================  ====================  ====================
Corner   Supply (V)  Load (mA)  Need  bench                 4 ns                  8 ns                  12 ns
=======  ==========  =========  ====  ====================  ====================  ====================  ====================
ss_cold  0.8         0.2        10    2.29 us, 4.0 mV, +1   2.20 us, 3.2 mV, +1   2.34 us, 4.4 mV, +1   2.41 us, 4.0 mV, +1
ss_cold  0.8         1.0        47    2.75 us, 3.5 mV, +1   2.75 us, 3.2 mV, +1   1.73 us, 3.9 mV, +1   1.73 us, 4.8 mV, +1
ss_cold  0.8         2.0        93    2.08 us, 3.7 mV, +1   2.08 us, 3.4 mV, +1   2.08 us, 3.7 mV, +1   1.92 us, 3.6 mV, +1
ss_cold  1.0         0.2        3     5.07 us, 11.1 mV, +1  5.07 us, 9.3 mV, +1   5.35 us, 11.1 mV, +1  5.06 us, 14.0 mV, +1
ss_cold  1.0         1.0        14    3.36 us, 9.6 mV, +1   3.68 us, 9.7 mV, +1   3.84 us, 10.9 mV, +1  3.47 us, 11.6 mV, +1
ss_cold  1.0         2.0        28    3.30 us, 10.2 mV, +1  3.43 us, 8.6 mV, +1   3.22 us, 10.4 mV, +1  3.17 us, 10.1 mV, +1
tt       0.8         0.2        6     4.07 us, 4.1 mV, +1   4.05 us, 3.8 mV, +1   4.07 us, 5.6 mV, +1   3.38 us, 5.7 mV, +1
tt       0.8         1.0        30    3.65 us, 5.6 mV, +1   3.69 us, 5.7 mV, +1   3.47 us, 5.6 mV, +1   2.81 us, 5.6 mV, +1
tt       0.8         2.0        60    1.70 us, 4.9 mV, +1   2.79 us, 4.8 mV, +1   1.70 us, 4.6 mV, +1   1.81 us, 4.9 mV, +1
tt       0.9         0.2        4     3.87 us, 12.3 mV, +1  3.87 us, 12.5 mV, +1  3.84 us, 13.2 mV, +1  4.21 us, 13.8 mV, +1
tt       0.9         1.0        17    2.68 us, 8.0 mV, +1   2.56 us, 9.2 mV, +1   2.68 us, 7.2 mV, +1   3.58 us, 11.2 mV, +1
tt       0.9         2.0        34    2.74 us, 8.6 mV, +1   2.89 us, 8.9 mV, +1   2.72 us, 10.5 mV, +1  2.70 us, 8.6 mV, +1
tt       1.0         0.2        3     3.41 us, 16.3 mV, +1  4.08 us, 13.1 mV, +1  3.40 us, 15.9 mV, +1  3.80 us, 20.6 mV, +1
tt       1.0         1.0        11    3.46 us, 13.2 mV, +1  2.91 us, 12.9 mV, +1  3.45 us, 15.4 mV, +1  3.42 us, 12.8 mV, +1
tt       1.0         2.0        22    2.87 us, 15.8 mV, +1  2.90 us, 15.9 mV, +1  3.13 us, 15.7 mV, +1  2.67 us, 15.7 mV, +1
ff_hot   0.8         0.2        5     3.52 us, 8.2 mV, +1   3.35 us, 8.5 mV, +1   3.37 us, 9.7 mV, +1   3.17 us, 10.3 mV, +1
ff_hot   0.8         1.0        21    2.69 us, 7.9 mV, +1   2.63 us, 8.2 mV, +1   2.73 us, 8.2 mV, +1   3.53 us, 7.7 mV, +1
ff_hot   0.8         2.0        41    2.73 us, 7.2 mV, +1   2.77 us, 7.2 mV, +1   2.69 us, 7.4 mV, +1   2.71 us, 7.4 mV, +1
ff_hot   1.0         0.2        2     4.10 us, 27.0 mV, +1  4.05 us, 25.2 mV, +1  4.18 us, 26.6 mV, +1  4.17 us, 26.4 mV, +1
ff_hot   1.0         1.0        9     2.98 us, 23.2 mV, +1  2.88 us, 23.2 mV, +1  3.02 us, 22.7 mV, +1  2.95 us, 17.2 mV, +1
ff_hot   1.0         2.0        17    3.13 us, 17.5 mV, +1  2.77 us, 10.0 mV, +1  2.78 us, 25.0 mV, +1  3.22 us, 24.7 mV, +1
=======  ==========  =========  ====  ====================  ====================  ====================  ====================


Freeze rule
-----------

Start-up from reset at loads that put the demand (load and divider) at 0.05 to 0.95 LSB above need - 1, in tenths of an LSB, with the corner's own preamp lag. The column lists the frozen code less the need, in that order.

=======  ==========  ====  ==============  =============================  =======
Corner   Supply (V)  Need  Load (mA)       Code - need by tenth           Failing
=======  ==========  ====  ==============  =============================  =======
ss_cold  0.8         10    0.194 to 0.213  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ss_cold  0.8         24    0.497 to 0.517  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ss_cold  0.8         47    0.996 to 1.015  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ss_cold  0.8         93    1.992 to 2.012  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ss_cold  1.0         3     0.145 to 0.210  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ss_cold  1.0         7     0.433 to 0.498  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ss_cold  1.0         14    0.937 to 1.002  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ss_cold  1.0         28    1.945 to 2.010  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       0.8         6     0.168 to 0.199  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.8         15    0.473 to 0.503  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       0.8         30    0.980 to 1.010  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.8         60    1.994 to 2.025  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       0.9         4     0.181 to 0.235  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.9         9     0.482 to 0.537  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.9         17    0.964 to 1.019  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       0.9         34    1.988 to 2.043  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       1.0         3     0.188 to 0.271  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       1.0         6     0.466 to 0.549  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       1.0         11    0.929 to 1.013  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       1.0         22    1.949 to 2.033  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   0.8         5     0.199 to 0.244  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ff_hot   0.8         11    0.498 to 0.542  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   0.8         21    0.995 to 1.040  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   0.8         41    1.990 to 2.035  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   1.0         2     0.126 to 0.236  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   1.0         5     0.494 to 0.604  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   1.0         9     0.984 to 1.094  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ff_hot   1.0         17    1.965 to 2.075  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
=======  ==========  ====  ==============  =============================  =======

The estimate error is the window mean at the freeze less the code that would meet the demand exactly at 0.6 V with the frozen coarse units, over every event of the corner except the mid-offset runs. The freeze lands one LSB above need only where the demand lies further than this error from a whole LSB.

=======  ======  ==========  ===========  ============  =============
Corner   Events  Mean (LSB)  Sigma (LSB)  Lowest (LSB)  Highest (LSB)
=======  ======  ==========  ===========  ============  =============
ss_cold  352     +0.003      0.070        -0.175        +0.203
tt       424     +0.008      0.054        -0.162        +0.175
ff_hot   346     +0.017      0.063        -0.182        +0.233
=======  ======  ==========  ===========  ============  =============


Limit cycle
-----------

The amplitude is the peak deviation from 0.6 V over the 32 clocks before the freeze. It must stay within 50 mV less three sigma of the dead-zone comparators' offsets (3 mV sigma at the output). The narrowed runs move both dead-zone thresholds inward by three sigma. Exits count the clocks outside the zone after the step first reached 1 LSB. Every run uses the corner's own preamp lag.

=======  ==========  =========  ============  =====  =============  =====  ===========  ========================================================
Corner   Supply (V)  Load (mA)  Nominal (mV)  Exits  Narrowed (mV)  Exits  Freeze (us)  Result
=======  ==========  =========  ============  =====  =============  =====  ===========  ========================================================
ss_cold  0.8         0.2        3.8           0      4.5            0      3.40         pass
ss_cold  0.8         0.4        4.4           0      4.9            0      3.72         pass
ss_cold  0.8         0.6        3.5           0      3.4            0      3.68         pass
ss_cold  0.8         0.8        2.5           0      3.0            0      2.82         froze at 38 against need 38
ss_cold  0.8         1.0        3.2           0      3.2            0      3.92         pass
ss_cold  0.8         1.2        4.4           0      4.1            0      2.82         pass
ss_cold  0.8         1.4        3.4           0      3.4            0      4.14         pass
ss_cold  0.8         1.6        2.1           0      2.1            0      3.18         pass
ss_cold  0.8         1.8        2.7           0      3.0            0      3.48         pass
ss_cold  0.8         2.0        3.4           0      3.7            0      3.52         pass
ss_cold  1.0         0.2        9.6           13     12.2           13     4.40         pass
ss_cold  1.0         0.4        12.8          0      13.2           0      3.34         pass
ss_cold  1.0         0.6        13.7          0      13.4           6      3.30         pass
ss_cold  1.0         0.8        10.1          3      11.3           5      3.26         pass
ss_cold  1.0         1.0        9.7           5      9.7            5      2.88         pass
ss_cold  1.0         1.2        12.1          0      11.8           1      2.84         pass
ss_cold  1.0         1.4        14.0          0      14.5           0      2.68         pass
ss_cold  1.0         1.6        11.3          5      11.3           11     3.32         pass
ss_cold  1.0         1.8        9.7           2      8.5            0      2.98         froze at 26 against need 26
ss_cold  1.0         2.0        10.4          0      10.4           5      3.22         pass
tt       0.8         0.2        5.9           0      5.4            5      3.64         froze at 8 against need 6
tt       0.8         0.4        6.1           0      6.2            0      3.18         pass
tt       0.8         0.6        5.4           0      5.2            0      3.08         pass
tt       0.8         0.8        5.0           0      4.8            0      2.76         pass
tt       0.8         1.0        5.6           0      5.7            0      3.54         pass
tt       0.8         1.2        6.2           0      6.2            0      3.56         pass
tt       0.8         1.4        6.4           0      6.5            0      2.72         pass
tt       0.8         1.6        6.1           0      6.1            0      2.72         pass
tt       0.8         1.8        4.6           0      3.9            0      3.86         pass
tt       0.8         2.0        4.9           0      4.9            0      2.80         pass
tt       0.9         0.2        12.3          6      12.8           6      3.90         pass
tt       0.9         0.4        12.3          0      11.7           0      3.16         pass
tt       0.9         0.6        6.7           6      6.6            8      3.24         froze at 11 against need 11; froze at 11 against need 11
tt       0.9         0.8        11.8          4      11.3           5      2.88         pass
tt       0.9         1.0        7.2           0      11.5           0      2.74         pass
tt       0.9         1.2        6.8           6      6.8            6      3.28         pass
tt       0.9         1.4        10.2          0      10.2           0      3.00         pass
tt       0.9         1.6        11.0          5      9.8            7      3.24         pass
tt       0.9         1.8        7.2           0      7.2            0      2.96         pass
tt       0.9         2.0        8.6           0      8.8            0      2.74         pass
tt       1.0         0.2        16.3          0      16.4           0      3.22         pass
tt       1.0         0.4        16.4          0      17.1           5      3.10         pass
tt       1.0         0.6        21.0          6      21.4           6      2.98         pass
tt       1.0         0.8        18.7          8      18.5           9      3.30         pass
tt       1.0         1.0        15.4          9      15.1           11     3.34         pass
tt       1.0         1.2        11.1          11     11.1           12     3.06         pass
tt       1.0         1.4        13.5          9      13.5           5      3.32         pass
tt       1.0         1.6        16.6          12     16.6           14     3.06         pass
tt       1.0         1.8        18.9          0      10.0           4      3.06         pass
tt       1.0         2.0        15.8          0      18.1           11     3.44         pass
ff_hot   0.8         0.2        8.2           0      8.4            5      3.48         pass
ff_hot   0.8         0.4        8.2           0      8.7            6      3.22         froze at 9 against need 9
ff_hot   0.8         0.6        8.4           0      8.3            5      3.20         pass
ff_hot   0.8         0.8        8.3           0      8.3            0      2.70         pass
ff_hot   0.8         1.0        8.2           0      7.8            0      2.70         pass
ff_hot   0.8         1.2        8.1           0      7.9            0      2.68         pass
ff_hot   0.8         1.4        7.6           0      7.8            0      3.50         pass
ff_hot   0.8         1.6        7.7           0      7.0            0      3.46         pass
ff_hot   0.8         1.8        6.6           0      6.6            0      3.42         pass
ff_hot   0.8         2.0        7.4           0      6.2            0      2.74         pass
ff_hot   1.0         0.2        27.0          9      25.0           10     4.00         pass
ff_hot   1.0         0.4        25.5          3      25.5           3      3.32         pass
ff_hot   1.0         0.6        19.0          13     19.1           6      3.14         pass
ff_hot   1.0         0.8        27.3          4      27.1           4      3.06         pass
ff_hot   1.0         1.0        23.6          0      19.1           3      3.06         pass
ff_hot   1.0         1.2        21.7          18     22.2           23     3.22         pass
ff_hot   1.0         1.4        28.0          0      27.6           4      3.08         pass
ff_hot   1.0         1.6        19.2          24     19.1           24     3.22         froze at 14 against need 14; froze at 14 against need 14
ff_hot   1.0         1.8        20.9          0      20.9           0      2.74         pass
ff_hot   1.0         2.0        17.5          5      17.5           5      3.10         pass
=======  ==========  =========  ============  =====  =============  =====  ===========  ========================================================


Output at rest inside the zone
------------------------------

The run starts with the output at rest inside the zone below or above 0.6 V, s above 1, and no mid crossing to come. Settling is from the start of the run.

=======  =========  ============  =  ========  =============  ===========  ======
Corner   Load (mA)  Start - need  s  Rest (V)  Settling (us)  Code / need  Result
=======  =========  ============  =  ========  =============  ===========  ======
ss_cold  2.0        -2            4  0.5913    0.09           94 / 93      pass
ss_cold  2.0        -2            8  0.5913    0.07           94 / 93      pass
ss_cold  2.0        -1            4  0.5976    0.00           94 / 93      pass
ss_cold  2.0        -1            8  0.5976    0.18           94 / 93      pass
ss_cold  2.0        1             4  0.6067    0.07           94 / 93      pass
ss_cold  2.0        1             8  0.6067    0.07           94 / 93      pass
ss_cold  2.0        2             4  0.6107    0.12           94 / 93      pass
ss_cold  2.0        2             8  0.6107    0.08           94 / 93      pass
tt       2.0        -2            4  0.5708    1.44           35 / 34      pass
tt       2.0        -2            8  0.5708    1.46           35 / 34      pass
tt       2.0        -1            4  0.5945    1.37           35 / 34      pass
tt       2.0        -1            8  0.5945    1.47           35 / 34      pass
tt       2.0        1             4  0.6296    1.44           35 / 34      pass
tt       2.0        1             8  0.6296    1.46           35 / 34      pass
tt       2.0        2             4  0.6452    1.45           35 / 34      pass
tt       2.0        2             8  0.6452    1.44           35 / 34      pass
ff_hot   2.0        -1            4  0.5802    1.42           18 / 17      pass
ff_hot   2.0        -1            8  0.5802    1.56           18 / 17      pass
=======  =========  ============  =  ========  =============  ===========  ======


Mid comparator offset
---------------------

=======  ===========  ================  ===========  ==========  ==========  ===========================================================
Corner   Offset (mV)  Event             Code / need  Error (mV)  Sink (LSB)  Result
=======  ===========  ================  ===========  ==========  ==========  ===========================================================
ss_cold  -10          start-up          92 / 93      -2.45       0.00        froze at 92 against need 93
ss_cold  -10          step from 0.2 mA  92 / 93      -3.47       0.14        froze at 92 against need 93; recovery 3.94 us
ss_cold  +10          start-up          96 / 93      2.73        2.95        froze at 96 against need 93
ss_cold  +10          step from 0.2 mA  96 / 93      4.18        2.62        froze at 96 against need 93; error 4.2 mV; recovery 4.27 us
=======  ===========  ================  ===========  ==========  ==========  ===========================================================


Failures
--------

57 of 1126 runs fail. The case gives the supply and the preamp time constant first.

==========  =======  ===================================================  ===========================================================
Group       Corner   Case                                                 Failure
==========  =======  ===================================================  ===========================================================
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 0 ns             undershoot 381 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 1 ns             undershoot 374 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 2 ns             undershoot 368 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 3 ns             undershoot 361 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 4 ns             undershoot 355 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 5 ns             undershoot 348 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 6 ns             undershoot 471 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 7 ns             undershoot 465 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 8 ns             undershoot 458 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 9 ns             undershoot 452 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 10 ns            undershoot 445 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 11 ns            undershoot 439 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 12 ns            undershoot 432 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 13 ns            undershoot 426 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 14 ns            undershoot 419 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 15 ns            undershoot 413 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 16 ns            undershoot 406 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 17 ns            undershoot 400 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 18 ns            undershoot 394 mV
step        ss_cold  0.8 V, 5.9 ns, 0.2 to 2.0 mA, phase 19 ns            undershoot 387 mV
freeze      ss_cold  0.8 V, 5.9 ns, need 47, 0.9955 mA                    froze at 47 against need 47
freeze      ss_cold  0.8 V, 5.9 ns, need 93, 1.9925 mA                    froze at 93 against need 93
freeze      ss_cold  1.0 V, 5.9 ns, need 3, 0.1451 mA                     froze at 3 against need 3
freeze      ss_cold  1.0 V, 5.9 ns, need 7, 0.4331 mA                     froze at 7 against need 7
freeze      ss_cold  1.0 V, 5.9 ns, need 28, 1.9450 mA                    froze at 28 against need 28
cycle       ss_cold  0.8 V, 5.9 ns, 0.8 mA, zone nominal                  froze at 38 against need 38
cycle       ss_cold  1.0 V, 5.9 ns, 1.8 mA, zone narrowed                 froze at 26 against need 26
step        tt       0.9 V, 6.7 ns, 0.2 to 2.0 mA, phase 6 ns             undershoot 342 mV
step        tt       0.9 V, 6.7 ns, 0.2 to 2.0 mA, phase 7 ns             undershoot 335 mV
step        tt       0.9 V, 6.7 ns, 0.2 to 2.0 mA, phase 8 ns             undershoot 327 mV
step        tt       0.9 V, 6.7 ns, 0.2 to 2.0 mA, phase 9 ns             undershoot 320 mV
step        tt       0.9 V, 6.7 ns, 0.2 to 2.0 mA, phase 10 ns            undershoot 312 mV
step        tt       0.9 V, 6.7 ns, 0.2 to 2.0 mA, phase 11 ns            undershoot 305 mV
freeze      tt       0.8 V, 6.7 ns, need 15, 0.4726 mA                    froze at 15 against need 15
freeze      tt       0.8 V, 6.7 ns, need 60, 1.9943 mA                    froze at 60 against need 60
freeze      tt       0.9 V, 6.7 ns, need 17, 0.9644 mA                    froze at 17 against need 17
freeze      tt       0.9 V, 6.7 ns, need 34, 1.9884 mA                    froze at 34 against need 34
freeze      tt       1.0 V, 6.7 ns, need 22, 1.9495 mA                    froze at 22 against need 22
cycle       tt       0.8 V, 6.7 ns, 0.2 mA, zone narrowed                 froze at 8 against need 6
cycle       tt       0.9 V, 6.7 ns, 0.6 mA, zone nominal                  froze at 11 against need 11
cycle       tt       0.9 V, 6.7 ns, 0.6 mA, zone narrowed                 froze at 11 against need 11
step        ff_hot   1.0 V, 6.1 ns, 0.2 to 2.0 mA, phase 6 ns             undershoot 323 mV
step        ff_hot   1.0 V, 6.1 ns, 0.2 to 2.0 mA, phase 7 ns             undershoot 315 mV
step        ff_hot   1.0 V, 6.1 ns, 0.2 to 2.0 mA, phase 8 ns             undershoot 306 mV
freeze      ff_hot   0.8 V, 6.1 ns, need 11, 0.4975 mA                    froze at 11 against need 11
freeze      ff_hot   0.8 V, 6.1 ns, need 21, 0.9950 mA                    froze at 21 against need 21
freeze      ff_hot   0.8 V, 6.1 ns, need 41, 1.9901 mA                    froze at 41 against need 41
freeze      ff_hot   1.0 V, 6.1 ns, need 2, 0.1262 mA                     froze at 2 against need 2
freeze      ff_hot   1.0 V, 6.1 ns, need 5, 0.4939 mA                     froze at 5 against need 5
freeze      ff_hot   1.0 V, 6.1 ns, need 17, 1.9646 mA                    froze at 17 against need 17
cycle       ff_hot   0.8 V, 6.1 ns, 0.4 mA, zone nominal                  froze at 9 against need 9
cycle       ff_hot   1.0 V, 6.1 ns, 1.6 mA, zone nominal                  froze at 14 against need 14
cycle       ff_hot   1.0 V, 6.1 ns, 1.6 mA, zone narrowed                 froze at 14 against need 14
mid_offset  ss_cold  0.8 V, 5.9 ns, 2.0 mA, mid -10 mV, start-up          froze at 92 against need 93
mid_offset  ss_cold  0.8 V, 5.9 ns, 2.0 mA, mid -10 mV, step from 0.2 mA  froze at 92 against need 93; recovery 3.94 us
mid_offset  ss_cold  0.8 V, 5.9 ns, 2.0 mA, mid +10 mV, start-up          froze at 96 against need 93
mid_offset  ss_cold  0.8 V, 5.9 ns, 2.0 mA, mid +10 mV, step from 0.2 mA  froze at 96 against need 93; error 4.2 mV; recovery 4.27 us
==========  =======  ===================================================  ===========================================================
