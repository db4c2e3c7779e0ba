Model sweep
===========

These are model figures from the cycle-level model in ``model/``, made by ``make sweep``
(``python3 -m model.sweep``) from ``model/params.json`` as ``make model-params`` wrote it. The array
current against code and output voltage comes from the power_array_dc bench at each corner at 0.8, 0.9
and 1.0 V. Each comparator sees the divider tap through a first-order lag of its preamp, with the time
constant that the comparator_noise bench gives at the corner
(5.7 ns at ss_cold, 6.5 ns at tt, 5.9 ns at ff_hot).
The controller's rules must hold for any preamp time constant from 4 to 12 ns, so start-up and the
0.2 to 1.2 mA step are also run at 4, 8 and 12 ns. The lag is linear, so a preamp that saturates on a large
input recovers faster than the model says. The sinking loop's crossover at 0.2 mA comes from the
loopgain bench at each corner, and its sink follows VOUT through Cc by the factor that the disturb bench
showed at tt. The other comparator, timing and sinking-loop figures are placeholders from the
architecture. Comparator noise is 0.5 mV rms at
the output, an estimate, with a fixed seed for every case.

Each event must freeze once, at exactly one LSB above the lowest code that holds the rail with the
coarse units it froze with, with an error within 4 mV over the last 0.2 us of the run. A load
step must recover within 3 us and undershoot by at most 300 mV. Start-up must settle
within 6 us of the start of the 1 us supply ramp (reset is released 1.1 us after its start), and
its limit cycle must stay within 50 mV less three sigma of the dead-zone comparators' offsets
(41 mV). Settling and recovery use a 5 mV band. Load steps, stuck states and the
offset runs are at each corner's own supply, and the supply column says where the others ran.

The sweep took 127 s of CPU time (42 s on two processes) for 1582 runs.


Summary
-------

The undershoot is that of the 0.2 to 1.2 mA step at its worst sampling phase and recovery the worst over all four steps and phases, both with the corner's own preamp lag. The limit cycle is the largest peak deviation over the estimator window in every start-up and cycle run of the corner, at every supply and lag, with nominal thresholds.

=======  ===============  =============  ==================  ================  ============
Corner   Undershoot (mV)  Recovery (us)  Frozen at need + 1  Limit cycle (mV)  Failing runs
=======  ===============  =============  ==================  ================  ============
ss_cold  264 at 0 ns      1.27           347 of 352          14.0              109
tt       214 at 1 ns      2.53           418 of 424          21.0              68
ff_hot   224 at 2 ns      2.27           336 of 346          28.0              45
=======  ===============  =============  ==================  ================  ============


Preamp lag
----------

The 0.2 to 1.2 mA step and its return at each preamp time constant, 20 sampling phases each. The lag adds to the undershoot because the lower comparator sees the falling output later.

=======  ==========  ===========  ==================  =============  ===========  ==============
Corner   Step (mA)   Lag (ns)     Peak (mV)           Recovery (us)  Code - need  Failing phases
=======  ==========  ===========  ==================  =============  ===========  ==============
ss_cold  0.2 to 1.2  5.7 (bench)  under 264 at 0 ns   0.47 at 0 ns   +1           0
ss_cold  0.2 to 1.2  4.0          under 257 at 2 ns   0.47 at 10 ns  +1           0
ss_cold  0.2 to 1.2  8.0          under 268 at 19 ns  0.50 at 6 ns   +1           0
ss_cold  0.2 to 1.2  12.0         under 280 at 16 ns  0.51 at 16 ns  +1           0
ss_cold  1.2 to 0.2  5.7 (bench)  over 164 at 17 ns   1.16 at 6 ns   +1           0
ss_cold  1.2 to 0.2  4.0          over 163 at 19 ns   1.17 at 5 ns   +1           0
ss_cold  1.2 to 0.2  8.0          over 164 at 15 ns   1.03 at 15 ns  +1           0
ss_cold  1.2 to 0.2  12.0         over 164 at 12 ns   1.23 at 12 ns  +1           0
tt       0.2 to 1.2  6.5 (bench)  under 214 at 1 ns   2.53 at 1 ns   +1           0
tt       0.2 to 1.2  4.0          under 206 at 3 ns   2.33 at 5 ns   +1           0
tt       0.2 to 1.2  8.0          under 218 at 0 ns   2.52 at 0 ns   +1           0
tt       0.2 to 1.2  12.0         under 231 at 17 ns  2.95 at 0 ns   +1           0
tt       1.2 to 0.2  6.5 (bench)  over 196 at 18 ns   2.31 at 15 ns  +1           0
tt       1.2 to 0.2  4.0          over 195 at 0 ns    2.47 at 0 ns   +1           0
tt       1.2 to 0.2  8.0          over 202 at 16 ns   2.34 at 14 ns  +1           0
tt       1.2 to 0.2  12.0         over 200 at 13 ns   2.57 at 0 ns   +1           0
ff_hot   0.2 to 1.2  5.9 (bench)  under 224 at 2 ns   2.21 at 2 ns   +1           0
ff_hot   0.2 to 1.2  4.0          under 186 at 4 ns   1.99 at 4 ns   +1           0
ff_hot   0.2 to 1.2  8.0          under 347 at 18 ns  2.13 at 0 ns   +1           2
ff_hot   0.2 to 1.2  12.0         under 226 at 14 ns  2.41 at 18 ns  +1           0
ff_hot   1.2 to 0.2  5.9 (bench)  over 214 at 19 ns   2.11 at 5 ns   +1           0
ff_hot   1.2 to 0.2  4.0          over 211 at 1 ns    2.12 at 8 ns   +1           0
ff_hot   1.2 to 0.2  8.0          over 216 at 18 ns   2.11 at 5 ns   +1           0
ff_hot   1.2 to 0.2  12.0         over 221 at 15 ns   2.17 at 16 ns  +1           0
=======  ==========  ===========  ==================  =============  ===========  ==============


Load steps
----------

Each step starts from a frozen state settled at the first load, and is run at 20 sampling phases 1 ns apart with the corner's own preamp lag. The phase is the time from a sampling edge to the start of the step.

=======  ==========  =================  =============  ===========  ============  ==============
Corner   Step (mA)   Peak (mV)          Recovery (us)  Code - need  Sink (LSB)    Failing phases
=======  ==========  =================  =============  ===========  ============  ==============
ss_cold  0.2 to 1.2  under 264 at 0 ns  0.47 at 0 ns   +1           1.50 to 1.52  0
ss_cold  1.2 to 0.2  over 164 at 17 ns  1.16 at 6 ns   +1           1.65 to 1.65  0
ss_cold  0.2 to 2.0  under 516 at 6 ns  1.13 at 5 ns   +1           1.52 to 1.56  20
ss_cold  2.0 to 0.2  over 183 at 3 ns   1.27 at 3 ns   +1           1.65 to 1.65  0
tt       0.2 to 1.2  under 214 at 1 ns  2.53 at 1 ns   +1           1.05 to 1.06  0
tt       1.2 to 0.2  over 196 at 18 ns  2.31 at 15 ns  +1           1.64 to 1.64  0
tt       0.2 to 2.0  under 406 at 6 ns  1.75 at 6 ns   +1           1.74 to 1.74  14
tt       2.0 to 0.2  over 258 at 4 ns   2.38 at 11 ns  +1           1.64 to 1.64  0
ff_hot   0.2 to 1.2  under 224 at 2 ns  2.21 at 2 ns   +1           1.19 to 1.19  0
ff_hot   1.2 to 0.2  over 214 at 19 ns  2.11 at 5 ns   +1           1.35 to 1.35  0
ff_hot   0.2 to 2.0  under 491 at 7 ns  2.00 at 7 ns   +1           1.66 to 1.66  11
ff_hot   2.0 to 0.2  over 322 at 5 ns   2.27 at 5 ns   +1           1.35 to 1.35  0
=======  ==========  =================  =============  ===========  ============  ==============


Undershoot and recovery of the 0.2 to 1.2 mA step by phase
----------------------------------------------------------

==========  ============  ============  =======  =======  ===========  ===========
Phase (ns)  ss_cold (mV)  ss_cold (us)  tt (mV)  tt (us)  ff_hot (mV)  ff_hot (us)
==========  ============  ============  =======  =======  ===========  ===========
0           264           0.47          136      2.22     113          1.76
1           260           0.47          214      2.53     108          1.76
2           257           0.47          210      2.53     224          2.21
3           253           0.47          206      2.53     224          2.21
4           249           0.46          202      2.53     186          1.84
5           245           0.45          198      2.53     181          1.84
6           241           0.45          194      2.53     177          1.84
7           238           0.44          190      2.33     172          1.84
8           234           0.44          186      2.33     168          1.99
9           230           0.44          182      2.33     163          1.99
10          226           0.44          178      2.33     159          1.99
11          222           0.44          174      2.33     154          1.99
12          218           0.46          170      2.33     150          1.99
13          215           0.46          165      2.22     145          1.96
14          211           0.46          161      2.22     141          1.96
15          207           0.46          157      2.22     136          1.96
16          203           0.46          153      2.22     132          1.95
17          199           0.45          149      2.22     127          1.97
18          195           0.45          145      2.22     122          1.97
19          192           0.45          141      2.22     118          1.97
==========  ============  ============  =======  =======  ===========  ===========


Sinking loop
------------

The sinking loop is the architecture's two-pole placeholder, with the array's output conductance G at the frozen code taken from the power_array_dc bench at the corner's own supply.

=======  =========  ===========  ======  ===============  ==================
Corner   Load (mA)  Frozen code  G (mS)  Crossover (kHz)  Phase margin (deg)
=======  =========  ===========  ======  ===============  ==================
ss_cold  0.2        11           0.50    124              80
ss_cold  2.0        94           4.24    26               90
tt       0.2        5            0.45    307              78
tt       2.0        35           3.15    126              88
ff_hot   0.2        3            0.43    512              80
ff_hot   2.0        18           2.56    311              86
=======  =========  ===========  ======  ===============  ==================


Start-up
--------

Each cell gives the settling time, the limit cycle over the estimator window and the frozen code less the need, for the corner's own preamp time constant (bench) and for the others. A star marks a failing run, listed under Failures.

=======  ==========  =========  ====  ====================  ====================  ======================  ====================
Corner   Supply (V)  Load (mA)  Need  bench                 4 ns                  8 ns                    12 ns
=======  ==========  =========  ====  ====================  ====================  ======================  ====================
ss_cold  0.8         0.2        10    2.29 us, 4.0 mV, +1   2.20 us, 3.2 mV, +1   2.34 us, 4.4 mV, +1     2.41 us, 4.0 mV, +1
ss_cold  0.8         1.0        47    2.75 us, 3.2 mV, +1   2.75 us, 3.2 mV, +1   1.73 us, 3.9 mV, +1     1.73 us, 4.8 mV, +1
ss_cold  0.8         2.0        93    2.08 us, 3.7 mV, +1   2.08 us, 3.4 mV, +1   2.08 us, 3.7 mV, +1     1.92 us, 3.6 mV, +1
ss_cold  1.0         0.2        3     5.92 us, 11.1 mV, +1  5.91 us, 9.3 mV, +1   6.16 us, 11.1 mV, +1 *  5.88 us, 14.0 mV, +1
ss_cold  1.0         1.0        14    4.54 us, 9.7 mV, +1   4.85 us, 9.7 mV, +1   5.09 us, 10.9 mV, +1    4.67 us, 11.6 mV, +1
ss_cold  1.0         2.0        28    4.02 us, 10.2 mV, +1  4.15 us, 8.6 mV, +1   3.22 us, 10.4 mV, +1    3.92 us, 10.1 mV, +1
tt       0.8         0.2        6     4.62 us, 4.1 mV, +1   4.60 us, 3.8 mV, +1   4.62 us, 5.6 mV, +1     3.93 us, 5.7 mV, +1
tt       0.8         1.0        30    3.65 us, 5.6 mV, +1   3.69 us, 5.7 mV, +1   3.47 us, 5.6 mV, +1     2.81 us, 5.6 mV, +1
tt       0.8         2.0        60    1.70 us, 4.9 mV, +1   2.79 us, 4.8 mV, +1   1.70 us, 4.6 mV, +1     1.81 us, 4.9 mV, +1
tt       0.9         0.2        4     4.21 us, 12.3 mV, +1  3.87 us, 12.5 mV, +1  3.84 us, 13.2 mV, +1    4.49 us, 13.8 mV, +1
tt       0.9         1.0        17    2.68 us, 8.0 mV, +1   2.56 us, 9.2 mV, +1   2.68 us, 7.2 mV, +1     3.59 us, 11.2 mV, +1
tt       0.9         2.0        34    2.74 us, 8.6 mV, +1   2.89 us, 8.9 mV, +1   2.72 us, 10.5 mV, +1    2.70 us, 8.6 mV, +1
tt       1.0         0.2        3     3.69 us, 16.3 mV, +1  4.43 us, 13.1 mV, +1  3.69 us, 15.9 mV, +1    4.13 us, 20.6 mV, +1
tt       1.0         1.0        11    3.86 us, 13.2 mV, +1  3.38 us, 12.9 mV, +1  3.85 us, 15.4 mV, +1    3.93 us, 12.8 mV, +1
tt       1.0         2.0        22    2.87 us, 15.8 mV, +1  2.90 us, 15.9 mV, +1  3.13 us, 15.7 mV, +1    2.67 us, 15.7 mV, +1
ff_hot   0.8         0.2        5     3.70 us, 8.2 mV, +1   3.71 us, 8.5 mV, +1   3.73 us, 9.7 mV, +1     3.42 us, 10.3 mV, +1
ff_hot   0.8         1.0        21    2.65 us, 8.2 mV, +1   2.63 us, 8.2 mV, +1   2.75 us, 8.2 mV, +1     3.55 us, 7.7 mV, +1
ff_hot   0.8         2.0        41    2.65 us, 7.2 mV, +1   2.77 us, 7.2 mV, +1   2.69 us, 7.4 mV, +1     2.71 us, 7.4 mV, +1
ff_hot   1.0         0.2        2     4.21 us, 27.0 mV, +1  4.27 us, 25.2 mV, +1  4.29 us, 26.6 mV, +1    4.18 us, 26.4 mV, +1
ff_hot   1.0         1.0        9     3.18 us, 23.2 mV, +1  3.15 us, 23.2 mV, +1  3.33 us, 22.7 mV, +1    3.22 us, 17.2 mV, +1
ff_hot   1.0         2.0        17    3.13 us, 17.5 mV, +1  2.77 us, 10.0 mV, +1  2.83 us, 25.0 mV, +1    3.42 us, 24.7 mV, +1
=======  ==========  =========  ====  ====================  ====================  ======================  ====================


Freeze rule
-----------

Start-up from reset at loads that put the demand (load and divider) at 0.05 to 0.95 LSB above need - 1, in tenths of an LSB, with the corner's own preamp lag. The column lists the frozen code less the need, in that order.

=======  ==========  ====  ==============  =============================  =======
Corner   Supply (V)  Need  Load (mA)       Code - need by tenth           Failing
=======  ==========  ====  ==============  =============================  =======
ss_cold  0.8         10    0.194 to 0.213  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ss_cold  0.8         24    0.497 to 0.517  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ss_cold  0.8         47    0.996 to 1.015  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ss_cold  0.8         93    1.992 to 2.012  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ss_cold  1.0         3     0.145 to 0.210  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ss_cold  1.0         7     0.433 to 0.498  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ss_cold  1.0         14    0.937 to 1.002  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ss_cold  1.0         28    1.945 to 2.010  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.8         6     0.168 to 0.199  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.8         15    0.473 to 0.503  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       0.8         30    0.980 to 1.010  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.8         60    1.994 to 2.025  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       0.9         4     0.181 to 0.235  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.9         9     0.482 to 0.537  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.9         17    0.964 to 1.019  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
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
ss_cold  352     +0.010      0.072        -0.175        +0.203
tt       424     +0.006      0.055        -0.162        +0.175
ff_hot   346     +0.013      0.065        -0.182        +0.233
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
ss_cold  0.8         1.0        3.2           0      3.4            0      3.92         pass
ss_cold  0.8         1.2        4.4           0      3.8            0      2.82         pass
ss_cold  0.8         1.4        3.4           0      3.4            0      2.76         pass
ss_cold  0.8         1.6        2.1           0      2.1            0      3.18         pass
ss_cold  0.8         1.8        2.7           0      3.0            0      3.48         pass
ss_cold  0.8         2.0        3.4           0      3.7            0      3.52         pass
ss_cold  1.0         0.2        9.6           13     12.2           13     4.40         pass
ss_cold  1.0         0.4        13.7          0      13.2           0      3.34         pass
ss_cold  1.0         0.6        13.7          0      13.4           6      3.30         pass
ss_cold  1.0         0.8        10.1          3      11.3           5      3.26         pass
ss_cold  1.0         1.0        9.7           5      9.7            5      2.88         pass
ss_cold  1.0         1.2        12.1          0      12.2           1      2.84         pass
ss_cold  1.0         1.4        14.0          0      14.5           0      2.68         pass
ss_cold  1.0         1.6        11.3          5      11.3           11     3.32         pass
ss_cold  1.0         1.8        9.7           2      8.5            0      2.98         froze at 26 against need 26
ss_cold  1.0         2.0        10.8          3      10.4           5      3.22         pass
tt       0.8         0.2        5.9           0      5.4            5      3.64         pass
tt       0.8         0.4        6.1           0      6.2            0      3.18         pass
tt       0.8         0.6        5.4           0      5.2            0      3.08         pass
tt       0.8         0.8        5.0           0      5.4            0      2.76         pass
tt       0.8         1.0        5.6           0      5.7            0      3.54         pass
tt       0.8         1.2        6.2           0      6.2            0      3.56         pass
tt       0.8         1.4        6.4           0      6.5            0      2.72         pass
tt       0.8         1.6        6.1           0      6.1            0      2.72         pass
tt       0.8         1.8        4.6           0      3.9            0      3.86         pass
tt       0.8         2.0        4.9           0      4.9            0      2.80         pass
tt       0.9         0.2        12.3          6      12.8           6      3.90         pass
tt       0.9         0.4        12.3          0      12.0           0      3.16         pass
tt       0.9         0.6        6.7           6      6.6            8      3.24         froze at 11 against need 11; froze at 11 against need 11
tt       0.9         0.8        11.8          4      11.3           5      2.88         pass
tt       0.9         1.0        7.2           0      11.5           0      2.74         pass
tt       0.9         1.2        6.8           0      6.8            6      3.28         pass
tt       0.9         1.4        10.2          0      10.2           0      3.00         pass
tt       0.9         1.6        11.0          5      9.8            7      3.24         pass
tt       0.9         1.8        7.2           0      7.2            0      2.96         pass
tt       0.9         2.0        8.6           0      8.8            0      2.74         pass
tt       1.0         0.2        16.3          0      15.8           6      3.88         pass
tt       1.0         0.4        16.4          0      15.0           5      3.10         pass
tt       1.0         0.6        21.0          6      21.4           6      2.98         pass
tt       1.0         0.8        18.7          8      18.2           9      3.30         pass
tt       1.0         1.0        15.4          9      15.1           11     3.34         pass
tt       1.0         1.2        11.1          11     11.1           12     3.06         pass
tt       1.0         1.4        13.5          9      13.5           5      3.32         pass
tt       1.0         1.6        16.6          12     16.6           14     3.06         pass
tt       1.0         1.8        18.8          0      10.0           4      3.06         pass
tt       1.0         2.0        15.8          0      15.8           11     3.44         pass
ff_hot   0.8         0.2        8.2           0      8.4            5      3.48         pass
ff_hot   0.8         0.4        8.2           0      8.3            6      3.22         froze at 9 against need 9
ff_hot   0.8         0.6        8.6           0      8.3            5      3.20         froze at 13 against need 13
ff_hot   0.8         0.8        8.3           0      8.3            0      2.70         pass
ff_hot   0.8         1.0        7.9           0      7.9            0      2.68         pass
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
ff_hot   1.0         1.2        22.2          18     22.2           23     3.22         pass
ff_hot   1.0         1.4        28.0          0      28.0           4      3.08         pass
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
ff_hot   2.0        -1            4  0.5802    1.37           18 / 17      pass
ff_hot   2.0        -1            8  0.5802    1.73           18 / 17      pass
=======  =========  ============  =  ========  =============  ===========  ======


Mid comparator offset
---------------------

=======  ===========  ================  ===========  ==========  ==========  ===========================================================
Corner   Offset (mV)  Event             Code / need  Error (mV)  Sink (LSB)  Result
=======  ===========  ================  ===========  ==========  ==========  ===========================================================
ss_cold  -10          start-up          92 / 93      -6.49       0.64        froze at 92 against need 93; error -6.5 mV; never settled
ss_cold  -10          step from 0.2 mA  92 / 93      -7.86       0.86        froze at 92 against need 93; error -7.9 mV; no recovery
ss_cold  +10          start-up          96 / 93      4.24        2.59        froze at 96 against need 93; error 4.2 mV; settling 7.03 us
ss_cold  +10          step from 0.2 mA  96 / 93      6.22        2.12        froze at 96 against need 93; error 6.2 mV; no recovery
=======  ===========  ================  ===========  ==========  ==========  ===========================================================


After freeze
------------

From a freeze at 1 mA (0.2 mA where the step would leave the load range), the load changes by the given number of the corner's LSB with 5 ns edges, or over a 1 us ramp, is held 3 us and changes back. Each event must end frozen with the sink between 0.5 and 2.5 LSB and the error within 4 mV, its peak must not exceed the specified step's or a larger step's at the same corner, supply and phase, and at tt a step of up to 4 LSB must stay within 100 mV. The table shows phase 0; the failures below cover the phases 0, 5, 10 and 15 ns. Steps that would leave the load range of 0.2 to 2 mA are not run: 16 LSB at ff_hot, 32 LSB at ff_hot, 32 LSB at ss_cold, 32 LSB at tt. Supply ramps while frozen are not modelled, because the plant's array table is taken at fixed supplies.

=======  ===  ==========  =====  =========  =========  =====  =====  ==========  ==========  ======================================================================================================================
Corner   VDD  Change      Event  From (mA)  Peak (mV)  Wakes  Moves  Error (mV)  Sink (LSB)  Result
=======  ===  ==========  =====  =========  =========  =====  =====  ==========  ==========  ======================================================================================================================
ss_cold  0.8  1 LSB       up     1.00       8          0      0      -4.01       1.07        error -4.0 mV
ss_cold  0.8  1 LSB       down   1.02       4          0      0      2.43        1.46        pass
ss_cold  0.8  2 LSB       up     1.00       17         0      0      -10.47      0.60        error -10.5 mV
ss_cold  0.8  2 LSB       down   1.04       10         0      0      5.02        1.15        error 5.0 mV
ss_cold  0.8  4 LSB       up     1.00       37         0      1      -24.25      0.75        error -24.2 mV
ss_cold  0.8  4 LSB       down   1.09       24         0      0      6.63        1.96        error 6.6 mV
ss_cold  0.8  8 LSB       up     1.00       55         1      0      1.19        1.58        pass
ss_cold  0.8  8 LSB       down   1.17       54         0      2      36.75       3.01        sink 3.01 LSB; error 36.8 mV
ss_cold  0.8  16 LSB      up     1.00       74         1      0      1.15        1.56        pass
ss_cold  0.8  16 LSB      down   1.35       77         1      0      1.26        1.60        pass
ss_cold  0.8  32 LSB      up     1.00       135        1      0      0.74        1.60        pass
ss_cold  0.8  32 LSB      down   1.69       102        1      0      1.24        1.60        pass
ss_cold  0.8  specified   up     0.20       264        1      0      0.15        1.49        pass
ss_cold  0.8  specified   down   1.20       163        1      0      2.09        1.59        pass
ss_cold  0.8  full        up     0.20       440        1      0      0.42        1.50        pass
ss_cold  0.8  full        down   2.00       182        1      0      2.18        1.61        pass
ss_cold  0.8  2 LSB ramp  up     1.00       16         0      0      -11.30      0.67        error -11.3 mV
ss_cold  0.8  2 LSB ramp  down   1.04       11         0      0      5.41        1.11        error 5.4 mV
ss_cold  0.8  8 LSB ramp  up     1.00       47         1      0      1.11        1.59        pass
ss_cold  0.8  8 LSB ramp  down   1.17       54         0      2      42.67       2.15        error 42.7 mV
ss_cold  1.0  1 LSB       up     1.00       41         0      1      -7.08       1.15        error -7.1 mV
ss_cold  1.0  1 LSB       down   1.07       24         0      0      3.82        2.03        pass
ss_cold  1.0  2 LSB       up     1.00       66         1      0      -7.36       1.16        error -7.4 mV
ss_cold  1.0  2 LSB       down   1.14       68         1      1      -14.08      1.29        error -14.1 mV
ss_cold  1.0  4 LSB       up     1.00       134        1      0      -6.23       1.16        error -6.2 mV; peak 134 mV above the 8 LSB step's 98 mV
ss_cold  1.0  4 LSB       down   1.29       74         1      0      -5.86       1.13        error -5.9 mV
ss_cold  1.0  8 LSB       up     1.00       98         1      0      -6.29       1.18        error -6.3 mV
ss_cold  1.0  8 LSB       down   1.58       101        1      0      -6.92       1.14        error -6.9 mV
ss_cold  1.0  16 LSB      up     0.20       150        1      0      -4.41       1.25        error -4.4 mV; peak 150 mV above the specified step's 147 mV
ss_cold  1.0  16 LSB      down   1.35       244        1      0      -7.25       1.19        error -7.3 mV; peak 244 mV above the specified step's 215 mV
ss_cold  1.0  specified   up     0.20       147        1      0      -4.54       1.35        error -4.5 mV
ss_cold  1.0  specified   down   1.20       215        1      0      -11.05      1.18        error -11.1 mV
ss_cold  1.0  full        up     0.20       270        1      0      -5.28       1.30        error -5.3 mV
ss_cold  1.0  full        down   2.00       291        1      0      -11.10      1.18        error -11.1 mV
ss_cold  1.0  2 LSB ramp  up     1.00       65         1      0      -7.92       1.17        error -7.9 mV; peak 65 mV above the 8 LSB step's 62 mV
ss_cold  1.0  2 LSB ramp  down   1.14       68         1      1      2.49        0.00        not frozen at the end of the hold
ss_cold  1.0  8 LSB ramp  up     1.00       62         1      0      -10.73      1.25        error -10.7 mV
ss_cold  1.0  8 LSB ramp  down   1.58       82         1      0      -12.46      1.20        error -12.5 mV
tt       0.8  1 LSB       up     1.00       11         0      0      -3.35       0.57        pass
tt       0.8  1 LSB       down   1.03       7          0      0      1.43        1.23        pass
tt       0.8  2 LSB       up     1.00       22         0      1      -6.33       0.76        error -6.3 mV
tt       0.8  2 LSB       down   1.07       13         0      0      1.73        2.20        pass
tt       0.8  4 LSB       up     1.00       46         1      0      -0.59       1.39        pass
tt       0.8  4 LSB       down   1.14       35         0      2      11.39       2.37        error 11.4 mV
tt       0.8  8 LSB       up     1.00       57         1      0      -0.59       1.40        pass
tt       0.8  8 LSB       down   1.27       60         1      1      -1.29       1.43        pass
tt       0.8  16 LSB      up     1.00       89         1      0      -0.60       1.41        pass
tt       0.8  16 LSB      down   1.54       78         1      0      -0.64       1.39        pass
tt       0.8  32 LSB      up     0.20       175        1      0      -2.25       1.19        peak 175 mV above the specified step's 166 mV
tt       0.8  32 LSB      down   1.28       159        1      0      -2.21       1.00        peak 159 mV above the specified step's 154 mV
tt       0.8  specified   up     0.20       166        1      0      -0.15       1.45        pass
tt       0.8  specified   down   1.20       154        1      0      -2.02       1.00        pass
tt       0.8  full        up     0.20       378        1      0      1.66        0.00        not frozen at the end of the hold
tt       0.8  full        down   2.00       178        1      0      -3.08       1.00        pass
tt       0.8  2 LSB ramp  up     1.00       19         0      1      -8.26       0.88        error -8.3 mV
tt       0.8  2 LSB ramp  down   1.07       11         0      0      2.39        2.15        pass
tt       0.8  8 LSB ramp  up     1.00       49         1      0      -0.93       1.42        pass
tt       0.8  8 LSB ramp  down   1.27       61         1      1      -0.58       1.41        pass
tt       0.9  1 LSB       up     1.00       23         0      1      2.61        1.33        pass
tt       0.9  1 LSB       down   1.06       19         0      0      0.75        2.34        pass
tt       0.9  2 LSB       up     1.00       64         1      0      -0.75       1.37        pass
tt       0.9  2 LSB       down   1.12       44         0      1      2.08        2.31        pass
tt       0.9  4 LSB       up     1.00       109        1      0      -0.89       1.38        peak 109 mV for a small step; peak 109 mV above the 8 LSB step's 83 mV
tt       0.9  4 LSB       down   1.24       69         1      0      -0.61       1.37        pass
tt       0.9  8 LSB       up     1.00       83         1      0      -0.89       1.38        pass
tt       0.9  8 LSB       down   1.48       89         1      0      -0.80       1.37        pass
tt       0.9  16 LSB      up     1.00       182        1      0      -0.97       1.40        peak 182 mV above the specified step's 136 mV
tt       0.9  16 LSB      down   1.96       144        1      0      -0.70       1.37        pass
tt       0.9  specified   up     0.20       136        1      0      -2.35       1.09        pass
tt       0.9  specified   down   1.20       194        1      0      1.36        1.64        pass
tt       0.9  full        up     0.20       296        1      0      1.24        1.69        pass
tt       0.9  full        down   2.00       248        1      0      0.63        1.64        pass
tt       0.9  2 LSB ramp  up     1.00       42         0      1      -10.99      0.59        error -11.0 mV
tt       0.9  2 LSB ramp  down   1.12       28         0      0      1.73        2.31        pass
tt       0.9  8 LSB ramp  up     1.00       55         1      0      -1.21       1.39        pass
tt       0.9  8 LSB ramp  down   1.48       95         1      0      -0.37       1.37        pass
tt       1.0  1 LSB       up     1.00       38         0      1      -0.44       1.19        pass
tt       1.0  1 LSB       down   1.09       27         0      0      0.56        2.18        pass
tt       1.0  2 LSB       up     1.00       85         1      0      -1.00       1.20        peak 85 mV above the 4 LSB step's 64 mV
tt       1.0  2 LSB       down   1.19       69         1      1      -5.41       1.22        error -5.4 mV
tt       1.0  4 LSB       up     1.00       64         1      0      -0.98       1.20        pass
tt       1.0  4 LSB       down   1.37       262        1      0      -1.83       1.20        peak 262 mV for a small step; peak 262 mV above the specified step's 213 mV; peak 262 mV above the 8 LSB step's 153 mV
tt       1.0  8 LSB       up     1.00       132        1      0      -1.59       1.21        peak 132 mV above the specified step's 102 mV
tt       1.0  8 LSB       down   1.74       153        1      0      -1.69       1.20        pass
tt       1.0  16 LSB      up     0.20       400        1      0      1.33        1.79        peak 400 mV above the specified step's 102 mV
tt       1.0  16 LSB      down   1.68       262        1      0      1.10        1.82        peak 262 mV above the specified step's 213 mV
tt       1.0  specified   up     0.20       102        1      0      -1.87       1.05        pass
tt       1.0  specified   down   1.20       213        1      0      0.90        1.82        pass
tt       1.0  full        up     0.20       285        1      0      -0.52       1.41        pass
tt       1.0  full        down   2.00       295        1      0      1.04        1.82        pass
tt       1.0  2 LSB ramp  up     1.00       49         1      0      -2.31       1.21        pass
tt       1.0  2 LSB ramp  down   1.19       67         1      1      -0.52       1.40        pass
tt       1.0  8 LSB ramp  up     1.00       86         1      0      -3.27       1.23        pass
tt       1.0  8 LSB ramp  down   1.74       91         1      0      -3.81       1.21        pass
ff_hot   0.8  1 LSB       up     1.00       11         0      0      -0.84       0.90        pass
ff_hot   0.8  1 LSB       down   1.05       10         0      0      0.34        1.83        pass
ff_hot   0.8  2 LSB       up     1.00       23         0      1      -1.73       0.95        pass
ff_hot   0.8  2 LSB       down   1.10       20         0      1      0.94        1.80        pass
ff_hot   0.8  4 LSB       up     1.00       48         1      0      0.77        1.80        pass
ff_hot   0.8  4 LSB       down   1.20       49         0      3      19.58       1.78        error 19.6 mV
ff_hot   0.8  8 LSB       up     1.00       62         1      0      0.68        1.79        pass
ff_hot   0.8  8 LSB       down   1.40       75         1      1      1.33        1.77        pass
ff_hot   0.8  16 LSB      up     1.00       132        1      0      -1.95       1.03        pass
ff_hot   0.8  16 LSB      down   1.80       89         1      0      0.66        1.81        pass
ff_hot   0.8  32 LSB      up     0.20       274        1      0      -1.65       1.08        peak 274 mV above the specified step's 148 mV
ff_hot   0.8  32 LSB      down   1.79       168        1      0      0.27        1.93        peak 168 mV above the specified step's 146 mV
ff_hot   0.8  specified   up     0.20       148        1      0      0.66        1.78        pass
ff_hot   0.8  specified   down   1.20       146        1      0      0.10        0.94        pass
ff_hot   0.8  full        up     0.20       320        1      0      1.17        1.60        pass
ff_hot   0.8  full        down   2.00       174        1      0      0.26        1.93        pass
ff_hot   0.8  2 LSB ramp  up     1.00       15         0      1      -2.93       1.00        pass
ff_hot   0.8  2 LSB ramp  down   1.10       20         0      1      1.94        1.74        pass
ff_hot   0.8  8 LSB ramp  up     1.00       52         1      0      1.69        1.71        pass
ff_hot   0.8  8 LSB ramp  down   1.40       74         1      1      2.14        1.73        pass
ff_hot   1.0  1 LSB       up     1.00       29         0      0      -0.79       0.83        pass
ff_hot   1.0  1 LSB       down   1.12       33         0      0      0.26        1.82        pass
ff_hot   1.0  2 LSB       up     1.00       139        1      0      0.31        1.82        peak 139 mV above the 4 LSB step's 82 mV
ff_hot   1.0  2 LSB       down   1.25       68         1      0      0.34        1.82        pass
ff_hot   1.0  4 LSB       up     1.00       82         1      0      0.35        1.82        pass
ff_hot   1.0  4 LSB       down   1.49       198        1      0      0.30        1.82        peak 198 mV above the 8 LSB step's 183 mV
ff_hot   1.0  8 LSB       up     1.00       155        1      0      0.30        1.82        pass
ff_hot   1.0  8 LSB       down   1.98       183        1      0      0.34        1.82        pass
ff_hot   1.0  specified   up     0.20       157        1      0      -0.36       1.19        pass
ff_hot   1.0  specified   down   1.20       213        1      0      -0.15       1.35        pass
ff_hot   1.0  full        up     0.20       255        1      0      -0.01       1.66        pass
ff_hot   1.0  full        down   2.00       299        1      0      -0.05       1.35        pass
ff_hot   1.0  2 LSB ramp  up     1.00       46         0      1      -1.38       0.84        pass
ff_hot   1.0  2 LSB ramp  down   1.25       27         0      0      26.72       2.45        error 26.7 mV
ff_hot   1.0  8 LSB ramp  up     1.00       140        1      0      0.28        1.82        pass
ff_hot   1.0  8 LSB ramp  down   1.98       112        1      0      0.48        1.82        pass
=======  ===  ==========  =====  =========  =========  =====  =====  ==========  ==========  ======================================================================================================================


Failures
--------

222 of 1582 runs fail. The case gives the supply and the preamp time constant first.

============  =======  ============================================================  ======================================================================================================================
Group         Corner   Case                                                          Failure
============  =======  ============================================================  ======================================================================================================================
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 0 ns                      undershoot 440 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 1 ns                      undershoot 433 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 2 ns                      undershoot 426 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 3 ns                      undershoot 419 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 4 ns                      undershoot 412 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 5 ns                      undershoot 406 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 6 ns                      undershoot 516 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 7 ns                      undershoot 514 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 8 ns                      undershoot 513 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 9 ns                      undershoot 510 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 10 ns                     undershoot 506 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 11 ns                     undershoot 500 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 12 ns                     undershoot 493 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 13 ns                     undershoot 487 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 14 ns                     undershoot 480 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 15 ns                     undershoot 473 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 16 ns                     undershoot 466 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 17 ns                     undershoot 460 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 18 ns                     undershoot 453 mV
step          ss_cold  0.8 V, 5.7 ns, 0.2 to 2.0 mA, phase 19 ns                     undershoot 446 mV
startup       ss_cold  1.0 V, 8.0 ns, 0.2 mA                                         settling 6.16 us
freeze        ss_cold  0.8 V, 5.7 ns, need 93, 1.9925 mA                             froze at 93 against need 93
freeze        ss_cold  1.0 V, 5.7 ns, need 3, 0.1451 mA                              froze at 3 against need 3
freeze        ss_cold  1.0 V, 5.7 ns, need 7, 0.4331 mA                              froze at 7 against need 7
cycle         ss_cold  0.8 V, 5.7 ns, 0.8 mA, zone nominal                           froze at 38 against need 38
cycle         ss_cold  1.0 V, 5.7 ns, 1.8 mA, zone narrowed                          froze at 26 against need 26
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 6 ns                      undershoot 406 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 7 ns                      undershoot 398 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 8 ns                      undershoot 390 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 9 ns                      undershoot 382 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 10 ns                     undershoot 374 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 11 ns                     undershoot 366 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 12 ns                     undershoot 359 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 13 ns                     undershoot 351 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 14 ns                     undershoot 343 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 15 ns                     undershoot 335 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 16 ns                     undershoot 327 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 17 ns                     undershoot 319 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 18 ns                     undershoot 311 mV
step          tt       0.9 V, 6.5 ns, 0.2 to 2.0 mA, phase 19 ns                     undershoot 304 mV
freeze        tt       0.8 V, 6.5 ns, need 15, 0.4726 mA                             froze at 15 against need 15
freeze        tt       0.8 V, 6.5 ns, need 60, 1.9943 mA                             froze at 60 against need 60
freeze        tt       0.9 V, 6.5 ns, need 34, 1.9884 mA                             froze at 34 against need 34
freeze        tt       1.0 V, 6.5 ns, need 22, 1.9495 mA                             froze at 22 against need 22
cycle         tt       0.9 V, 6.5 ns, 0.6 mA, zone nominal                           froze at 11 against need 11
cycle         tt       0.9 V, 6.5 ns, 0.6 mA, zone narrowed                          froze at 11 against need 11
step          ff_hot   1.0 V, 5.9 ns, 0.2 to 2.0 mA, phase 7 ns                      undershoot 491 mV
step          ff_hot   1.0 V, 5.9 ns, 0.2 to 2.0 mA, phase 8 ns                      undershoot 490 mV
step          ff_hot   1.0 V, 5.9 ns, 0.2 to 2.0 mA, phase 9 ns                      undershoot 489 mV
step          ff_hot   1.0 V, 5.9 ns, 0.2 to 2.0 mA, phase 10 ns                     undershoot 489 mV
step          ff_hot   1.0 V, 5.9 ns, 0.2 to 2.0 mA, phase 11 ns                     undershoot 488 mV
step          ff_hot   1.0 V, 5.9 ns, 0.2 to 2.0 mA, phase 12 ns                     undershoot 487 mV
step          ff_hot   1.0 V, 5.9 ns, 0.2 to 2.0 mA, phase 13 ns                     undershoot 487 mV
step          ff_hot   1.0 V, 5.9 ns, 0.2 to 2.0 mA, phase 14 ns                     undershoot 486 mV
step          ff_hot   1.0 V, 5.9 ns, 0.2 to 2.0 mA, phase 15 ns                     undershoot 485 mV
step          ff_hot   1.0 V, 5.9 ns, 0.2 to 2.0 mA, phase 16 ns                     undershoot 485 mV
step          ff_hot   1.0 V, 5.9 ns, 0.2 to 2.0 mA, phase 17 ns                     undershoot 484 mV
step          ff_hot   1.0 V, 8.0 ns, 0.2 to 1.2 mA, phase 18 ns                     undershoot 347 mV
step          ff_hot   1.0 V, 8.0 ns, 0.2 to 1.2 mA, phase 19 ns                     undershoot 346 mV
freeze        ff_hot   0.8 V, 5.9 ns, need 11, 0.4975 mA                             froze at 11 against need 11
freeze        ff_hot   0.8 V, 5.9 ns, need 21, 0.9950 mA                             froze at 21 against need 21
freeze        ff_hot   0.8 V, 5.9 ns, need 41, 1.9901 mA                             froze at 41 against need 41
freeze        ff_hot   1.0 V, 5.9 ns, need 2, 0.1262 mA                              froze at 2 against need 2
freeze        ff_hot   1.0 V, 5.9 ns, need 5, 0.4939 mA                              froze at 5 against need 5
freeze        ff_hot   1.0 V, 5.9 ns, need 17, 1.9646 mA                             froze at 17 against need 17
cycle         ff_hot   0.8 V, 5.9 ns, 0.4 mA, zone nominal                           froze at 9 against need 9
cycle         ff_hot   0.8 V, 5.9 ns, 0.6 mA, zone nominal                           froze at 13 against need 13
cycle         ff_hot   1.0 V, 5.9 ns, 1.6 mA, zone nominal                           froze at 14 against need 14
cycle         ff_hot   1.0 V, 5.9 ns, 1.6 mA, zone narrowed                          froze at 14 against need 14
mid_offset    ss_cold  0.8 V, 5.7 ns, 2.0 mA, mid -10 mV, start-up                   froze at 92 against need 93; error -6.5 mV; never settled
mid_offset    ss_cold  0.8 V, 5.7 ns, 2.0 mA, mid -10 mV, step from 0.2 mA           froze at 92 against need 93; error -7.9 mV; no recovery
mid_offset    ss_cold  0.8 V, 5.7 ns, 2.0 mA, mid +10 mV, start-up                   froze at 96 against need 93; error 4.2 mV; settling 7.03 us
mid_offset    ss_cold  0.8 V, 5.7 ns, 2.0 mA, mid +10 mV, step from 0.2 mA           froze at 96 against need 93; error 6.2 mV; no recovery
after_freeze  ss_cold  0.8 V, 5.7 ns, 1 LSB up from 1.0 mA, phase 0 ns               error -4.0 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 2 LSB up from 1.0 mA, phase 0 ns               error -10.5 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 2 LSB down from 1.0 mA, phase 0 ns             error 5.0 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 4 LSB up from 1.0 mA, phase 0 ns               error -24.2 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 4 LSB down from 1.1 mA, phase 0 ns             error 6.6 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 8 LSB down from 1.2 mA, phase 0 ns             sink 3.01 LSB; error 36.8 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 1 LSB up from 1.0 mA, phase 5 ns               error -4.0 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 2 LSB up from 1.0 mA, phase 5 ns               error -10.5 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 2 LSB down from 1.0 mA, phase 5 ns             error 5.0 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 4 LSB up from 1.0 mA, phase 5 ns               error -24.2 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 4 LSB down from 1.1 mA, phase 5 ns             error 6.7 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 8 LSB down from 1.2 mA, phase 5 ns             sink 2.97 LSB; error 37.0 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 1 LSB up from 1.0 mA, phase 10 ns              error -4.0 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 2 LSB up from 1.0 mA, phase 10 ns              error -10.5 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 2 LSB down from 1.0 mA, phase 10 ns            error 5.0 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 4 LSB up from 1.0 mA, phase 10 ns              error -24.2 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 4 LSB down from 1.1 mA, phase 10 ns            error 6.7 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 8 LSB down from 1.2 mA, phase 10 ns            sink 2.97 LSB; error 37.0 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 1 LSB up from 1.0 mA, phase 15 ns              error -4.0 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 2 LSB up from 1.0 mA, phase 15 ns              error -10.5 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 2 LSB down from 1.0 mA, phase 15 ns            error 5.0 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 4 LSB up from 1.0 mA, phase 15 ns              error -24.3 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 4 LSB down from 1.1 mA, phase 15 ns            error 6.6 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 8 LSB down from 1.2 mA, phase 15 ns            sink 2.97 LSB; error 37.0 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error -11.3 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 2 LSB down from 1.0 mA, phase 0 ns, 1 us ramp  error 5.4 mV
after_freeze  ss_cold  0.8 V, 5.7 ns, 8 LSB down from 1.2 mA, phase 0 ns, 1 us ramp  error 42.7 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 1 LSB up from 1.0 mA, phase 0 ns               error -7.1 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 2 LSB up from 1.0 mA, phase 0 ns               error -7.4 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 2 LSB down from 1.1 mA, phase 0 ns             error -14.1 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 4 LSB up from 1.0 mA, phase 0 ns               error -6.2 mV; peak 134 mV above the 8 LSB step's 98 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 4 LSB down from 1.3 mA, phase 0 ns             error -5.9 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 8 LSB up from 1.0 mA, phase 0 ns               error -6.3 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 8 LSB down from 1.6 mA, phase 0 ns             error -6.9 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 16 LSB up from 0.2 mA, phase 0 ns              error -4.4 mV; peak 150 mV above the specified step's 147 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 16 LSB down from 1.4 mA, phase 0 ns            error -7.3 mV; peak 244 mV above the specified step's 215 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, specified up from 0.2 mA, phase 0 ns           error -4.5 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, specified down from 1.2 mA, phase 0 ns         error -11.1 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, full up from 0.2 mA, phase 0 ns                error -5.3 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, full down from 2.0 mA, phase 0 ns              error -11.1 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 1 LSB up from 1.0 mA, phase 5 ns               error -7.1 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 2 LSB up from 1.0 mA, phase 5 ns               error -7.3 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 2 LSB down from 1.1 mA, phase 5 ns             error -11.7 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 4 LSB up from 1.0 mA, phase 5 ns               error -6.3 mV; peak 136 mV above the 8 LSB step's 88 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 4 LSB down from 1.3 mA, phase 5 ns             error -5.7 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 8 LSB up from 1.0 mA, phase 5 ns               error -6.4 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 8 LSB down from 1.6 mA, phase 5 ns             error -9.3 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 16 LSB up from 0.2 mA, phase 5 ns              error -6.3 mV; peak 295 mV above the specified step's 182 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 16 LSB down from 1.4 mA, phase 5 ns            error -10.5 mV; peak 234 mV above the specified step's 207 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, specified down from 1.2 mA, phase 5 ns         error -8.6 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, full up from 0.2 mA, phase 5 ns                error -5.2 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, full down from 2.0 mA, phase 5 ns              error -9.7 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 1 LSB up from 1.0 mA, phase 10 ns              error -7.1 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 2 LSB up from 1.0 mA, phase 10 ns              error -7.1 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 2 LSB down from 1.1 mA, phase 10 ns            error -10.7 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 4 LSB up from 1.0 mA, phase 10 ns              error -5.9 mV; peak 130 mV above the 8 LSB step's 77 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 4 LSB down from 1.3 mA, phase 10 ns            error -5.6 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 8 LSB up from 1.0 mA, phase 10 ns              error -6.1 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 8 LSB down from 1.6 mA, phase 10 ns            error -8.9 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 16 LSB up from 0.2 mA, phase 10 ns             error -4.2 mV; peak 196 mV above the specified step's 162 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 16 LSB down from 1.4 mA, phase 10 ns           error -7.1 mV; peak 225 mV above the specified step's 197 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, specified up from 0.2 mA, phase 10 ns          error -4.0 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, specified down from 1.2 mA, phase 10 ns        error -7.3 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, full down from 2.0 mA, phase 10 ns             error -10.0 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 1 LSB up from 1.0 mA, phase 15 ns              error -7.1 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 2 LSB up from 1.0 mA, phase 15 ns              error -7.9 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 2 LSB down from 1.1 mA, phase 15 ns            error -11.7 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 4 LSB up from 1.0 mA, phase 15 ns              error -8.6 mV; peak 132 mV above the 8 LSB step's 108 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 4 LSB down from 1.3 mA, phase 15 ns            error -5.6 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 8 LSB up from 1.0 mA, phase 15 ns              error -7.1 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 8 LSB down from 1.6 mA, phase 15 ns            error -9.4 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 16 LSB up from 0.2 mA, phase 15 ns             error -4.6 mV; peak 173 mV above the specified step's 142 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 16 LSB down from 1.4 mA, phase 15 ns           error -6.9 mV; peak 214 mV above the specified step's 188 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, specified down from 1.2 mA, phase 15 ns        error -5.4 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, full down from 2.0 mA, phase 15 ns             error -8.7 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error -7.9 mV; peak 65 mV above the 8 LSB step's 62 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 2 LSB down from 1.1 mA, phase 0 ns, 1 us ramp  not frozen at the end of the hold
after_freeze  ss_cold  1.0 V, 5.7 ns, 8 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error -10.7 mV
after_freeze  ss_cold  1.0 V, 5.7 ns, 8 LSB down from 1.6 mA, phase 0 ns, 1 us ramp  error -12.5 mV
after_freeze  tt       0.8 V, 6.5 ns, 2 LSB up from 1.0 mA, phase 0 ns               error -6.3 mV
after_freeze  tt       0.8 V, 6.5 ns, 4 LSB down from 1.1 mA, phase 0 ns             error 11.4 mV
after_freeze  tt       0.8 V, 6.5 ns, 32 LSB up from 0.2 mA, phase 0 ns              peak 175 mV above the specified step's 166 mV
after_freeze  tt       0.8 V, 6.5 ns, 32 LSB down from 1.3 mA, phase 0 ns            peak 159 mV above the specified step's 154 mV
after_freeze  tt       0.8 V, 6.5 ns, full up from 0.2 mA, phase 0 ns                not frozen at the end of the hold
after_freeze  tt       0.8 V, 6.5 ns, 2 LSB up from 1.0 mA, phase 5 ns               error -6.3 mV
after_freeze  tt       0.8 V, 6.5 ns, 4 LSB down from 1.1 mA, phase 5 ns             error 11.4 mV
after_freeze  tt       0.8 V, 6.5 ns, 32 LSB up from 0.2 mA, phase 5 ns              peak 253 mV above the specified step's 230 mV
after_freeze  tt       0.8 V, 6.5 ns, 32 LSB down from 1.3 mA, phase 5 ns            peak 158 mV above the specified step's 152 mV
after_freeze  tt       0.8 V, 6.5 ns, 2 LSB up from 1.0 mA, phase 10 ns              error -6.4 mV
after_freeze  tt       0.8 V, 6.5 ns, 4 LSB up from 1.0 mA, phase 10 ns              error -20.2 mV
after_freeze  tt       0.8 V, 6.5 ns, 4 LSB down from 1.1 mA, phase 10 ns            error 5.1 mV
after_freeze  tt       0.8 V, 6.5 ns, 32 LSB up from 0.2 mA, phase 10 ns             peak 220 mV above the specified step's 209 mV
after_freeze  tt       0.8 V, 6.5 ns, 32 LSB down from 1.3 mA, phase 10 ns           peak 156 mV above the specified step's 151 mV
after_freeze  tt       0.8 V, 6.5 ns, 2 LSB up from 1.0 mA, phase 15 ns              error -6.4 mV
after_freeze  tt       0.8 V, 6.5 ns, 4 LSB down from 1.1 mA, phase 15 ns            error 11.6 mV
after_freeze  tt       0.8 V, 6.5 ns, 32 LSB up from 0.2 mA, phase 15 ns             peak 206 mV above the specified step's 187 mV
after_freeze  tt       0.8 V, 6.5 ns, 32 LSB down from 1.3 mA, phase 15 ns           peak 154 mV above the specified step's 149 mV
after_freeze  tt       0.8 V, 6.5 ns, full up from 0.2 mA, phase 15 ns               not frozen at the end of the hold
after_freeze  tt       0.8 V, 6.5 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error -8.3 mV
after_freeze  tt       0.9 V, 6.5 ns, 4 LSB up from 1.0 mA, phase 0 ns               peak 109 mV for a small step; peak 109 mV above the 8 LSB step's 83 mV
after_freeze  tt       0.9 V, 6.5 ns, 16 LSB up from 1.0 mA, phase 0 ns              peak 182 mV above the specified step's 136 mV
after_freeze  tt       0.9 V, 6.5 ns, 4 LSB up from 1.0 mA, phase 5 ns               peak 110 mV for a small step; peak 110 mV above the 8 LSB step's 75 mV
after_freeze  tt       0.9 V, 6.5 ns, 2 LSB up from 1.0 mA, phase 10 ns              peak 64 mV above the 4 LSB step's 61 mV
after_freeze  tt       0.9 V, 6.5 ns, 2 LSB up from 1.0 mA, phase 15 ns              peak 64 mV above the 4 LSB step's 58 mV
after_freeze  tt       0.9 V, 6.5 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error -11.0 mV
after_freeze  tt       1.0 V, 6.5 ns, 2 LSB up from 1.0 mA, phase 0 ns               peak 85 mV above the 4 LSB step's 64 mV
after_freeze  tt       1.0 V, 6.5 ns, 2 LSB down from 1.2 mA, phase 0 ns             error -5.4 mV
after_freeze  tt       1.0 V, 6.5 ns, 4 LSB down from 1.4 mA, phase 0 ns             peak 262 mV for a small step; peak 262 mV above the specified step's 213 mV; peak 262 mV above the 8 LSB step's 153 mV
after_freeze  tt       1.0 V, 6.5 ns, 8 LSB up from 1.0 mA, phase 0 ns               peak 132 mV above the specified step's 102 mV
after_freeze  tt       1.0 V, 6.5 ns, 16 LSB up from 0.2 mA, phase 0 ns              peak 400 mV above the specified step's 102 mV
after_freeze  tt       1.0 V, 6.5 ns, 16 LSB down from 1.7 mA, phase 0 ns            peak 262 mV above the specified step's 213 mV
after_freeze  tt       1.0 V, 6.5 ns, 2 LSB down from 1.2 mA, phase 5 ns             error -7.5 mV
after_freeze  tt       1.0 V, 6.5 ns, 4 LSB up from 1.0 mA, phase 5 ns               peak 176 mV for a small step; peak 176 mV above the 8 LSB step's 118 mV
after_freeze  tt       1.0 V, 6.5 ns, 4 LSB down from 1.4 mA, phase 5 ns             peak 262 mV for a small step; peak 262 mV above the specified step's 202 mV; peak 262 mV above the 8 LSB step's 152 mV
after_freeze  tt       1.0 V, 6.5 ns, 16 LSB up from 0.2 mA, phase 5 ns              error 4.1 mV; peak 424 mV above the specified step's 277 mV
after_freeze  tt       1.0 V, 6.5 ns, 16 LSB down from 1.7 mA, phase 5 ns            peak 293 mV above the specified step's 202 mV
after_freeze  tt       1.0 V, 6.5 ns, specified up from 0.2 mA, phase 5 ns           error -5.3 mV
after_freeze  tt       1.0 V, 6.5 ns, 2 LSB down from 1.2 mA, phase 10 ns            error -7.9 mV
after_freeze  tt       1.0 V, 6.5 ns, 4 LSB up from 1.0 mA, phase 10 ns              peak 178 mV for a small step; peak 178 mV above the 8 LSB step's 104 mV
after_freeze  tt       1.0 V, 6.5 ns, 4 LSB down from 1.4 mA, phase 10 ns            peak 263 mV for a small step; peak 263 mV above the specified step's 193 mV; peak 263 mV above the 8 LSB step's 150 mV
after_freeze  tt       1.0 V, 6.5 ns, 16 LSB down from 1.7 mA, phase 10 ns           peak 284 mV above the specified step's 193 mV
after_freeze  tt       1.0 V, 6.5 ns, specified up from 0.2 mA, phase 10 ns          error -5.3 mV
after_freeze  tt       1.0 V, 6.5 ns, 2 LSB down from 1.2 mA, phase 15 ns            error -5.6 mV
after_freeze  tt       1.0 V, 6.5 ns, 4 LSB up from 1.0 mA, phase 15 ns              peak 180 mV for a small step; peak 180 mV above the 8 LSB step's 107 mV
after_freeze  tt       1.0 V, 6.5 ns, 4 LSB down from 1.4 mA, phase 15 ns            peak 263 mV for a small step; peak 263 mV above the specified step's 182 mV; peak 263 mV above the 8 LSB step's 155 mV
after_freeze  tt       1.0 V, 6.5 ns, 16 LSB down from 1.7 mA, phase 15 ns           peak 274 mV above the specified step's 182 mV
after_freeze  tt       1.0 V, 6.5 ns, specified up from 0.2 mA, phase 15 ns          error -5.3 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 4 LSB down from 1.2 mA, phase 0 ns             error 19.6 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 32 LSB up from 0.2 mA, phase 0 ns              peak 274 mV above the specified step's 148 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 32 LSB down from 1.8 mA, phase 0 ns            peak 168 mV above the specified step's 146 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 4 LSB down from 1.2 mA, phase 5 ns             sink 2.61 LSB; error 4.1 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 32 LSB up from 0.2 mA, phase 5 ns              peak 238 mV above the specified step's 210 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 32 LSB down from 1.8 mA, phase 5 ns            peak 171 mV above the specified step's 145 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 4 LSB down from 1.2 mA, phase 10 ns            error 19.6 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 32 LSB up from 0.2 mA, phase 10 ns             peak 346 mV above the specified step's 190 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 32 LSB down from 1.8 mA, phase 10 ns           peak 170 mV above the specified step's 143 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 4 LSB down from 1.2 mA, phase 15 ns            error 19.6 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 32 LSB up from 0.2 mA, phase 15 ns             peak 310 mV above the specified step's 169 mV
after_freeze  ff_hot   0.8 V, 5.9 ns, 32 LSB down from 1.8 mA, phase 15 ns           peak 169 mV above the specified step's 141 mV
after_freeze  ff_hot   1.0 V, 5.9 ns, 2 LSB up from 1.0 mA, phase 0 ns               peak 139 mV above the 4 LSB step's 82 mV
after_freeze  ff_hot   1.0 V, 5.9 ns, 4 LSB down from 1.5 mA, phase 0 ns             peak 198 mV above the 8 LSB step's 183 mV
after_freeze  ff_hot   1.0 V, 5.9 ns, 2 LSB up from 1.0 mA, phase 5 ns               peak 139 mV above the 4 LSB step's 81 mV
after_freeze  ff_hot   1.0 V, 5.9 ns, 4 LSB down from 1.5 mA, phase 5 ns             peak 240 mV above the specified step's 203 mV; peak 240 mV above the 8 LSB step's 177 mV
after_freeze  ff_hot   1.0 V, 5.9 ns, 4 LSB up from 1.0 mA, phase 10 ns              peak 294 mV above the specified step's 159 mV; peak 294 mV above the 8 LSB step's 146 mV
after_freeze  ff_hot   1.0 V, 5.9 ns, 4 LSB down from 1.5 mA, phase 10 ns            peak 240 mV above the specified step's 193 mV; peak 240 mV above the 8 LSB step's 169 mV
after_freeze  ff_hot   1.0 V, 5.9 ns, 4 LSB up from 1.0 mA, phase 15 ns              peak 294 mV above the specified step's 149 mV; peak 294 mV above the 8 LSB step's 151 mV
after_freeze  ff_hot   1.0 V, 5.9 ns, 4 LSB down from 1.5 mA, phase 15 ns            peak 239 mV above the specified step's 182 mV; peak 239 mV above the 8 LSB step's 169 mV
after_freeze  ff_hot   1.0 V, 5.9 ns, 8 LSB up from 1.0 mA, phase 15 ns              peak 151 mV above the specified step's 149 mV
after_freeze  ff_hot   1.0 V, 5.9 ns, 2 LSB down from 1.2 mA, phase 0 ns, 1 us ramp  error 26.7 mV
============  =======  ============================================================  ======================================================================================================================
