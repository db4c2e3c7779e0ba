Model sweep
===========

These are model figures from the cycle-level model in ``model/``, made by ``make sweep``
(``python3 -m model.sweep``) from ``model/params.json`` as ``make model-params`` wrote it. The array
current against code and output voltage comes from the power_array_dc bench at each corner at 0.8, 0.9
and 1.0 V. The other figures come from the block simulations of the model bench at each corner (see
the page Model bench): each divider tap follows VOUT through its own lead-lag, each preamp
saturates as a tanh with its own time constant (7.3 ns at ss_cold, 8.3 ns at tt, 7.5 ns at ff_hot), the
StrongARM's decision takes longer for small inputs, and the controller's clock and the array's gates
lag each sample by the delays of the top level's clock path. The controller's rules must hold for any
preamp time constant from 4 to 12 ns, so start-up and the 0.2 to 1.2 mA step are also run at 4, 8 and 12 ns.
Comparator noise is the .noise estimate of each corner, at the comparator input, with a fixed seed for
every case, and the offset sigma of 3 mV at the output comes from the architecture.

Each event must freeze once, at exactly one LSB above the lowest code that holds the rail with the
coarse units it froze with, with an error within 4 mV over the last 0.2 us of the run. A load
step must recover within 3 us and undershoot by at most 300 mV. Start-up must settle
within 6 us of the start of the 1 us supply ramp (reset is released 1.1 us after its start), and
its limit cycle must stay within 50 mV less three sigma of the dead-zone comparators' offsets
(41 mV). Settling and recovery use a 5 mV band. Load steps, stuck states and the
offset runs are at each corner's own supply, and the supply column says where the others ran.

The sweep took 309 s of CPU time (153 s on two processes) for 1533 runs.


Summary
-------

The undershoot is that of the 0.2 to 1.2 mA step at its worst sampling phase and recovery the worst over all four steps and phases, both with the corner's own preamp lag. The limit cycle is the largest peak deviation over the estimator window in every start-up and cycle run of the corner, at every supply and lag, with nominal thresholds.

=======  ===============  =============  ==================  ================  ============
Corner   Undershoot (mV)  Recovery (us)  Frozen at need + 1  Limit cycle (mV)  Failing runs
=======  ===============  =============  ==================  ================  ============
ss_cold  243 at 5 ns      2.78           345 of 352          18.2              106
tt       185 at 6 ns      2.55           358 of 375          31.9              77
ff_hot   164 at 7 ns      2.81           339 of 346          33.1              39
=======  ===============  =============  ==================  ================  ============


Preamp lag
----------

The 0.2 to 1.2 mA step and its return at each preamp time constant, 20 sampling phases each. The lag adds to the undershoot because the lower comparator sees the falling output later.

=======  ==========  ===========  =================  =============  ===========  ==============
Corner   Step (mA)   Lag (ns)     Peak (mV)          Recovery (us)  Code - need  Failing phases
=======  ==========  ===========  =================  =============  ===========  ==============
ss_cold  0.2 to 1.2  7.3 (bench)  under 243 at 5 ns  1.63 at 5 ns   +1           0
ss_cold  0.2 to 1.2  4.0          under 232 at 8 ns  1.69 at 4 ns   +1           0
ss_cold  0.2 to 1.2  8.0          under 243 at 5 ns  1.63 at 17 ns  +1           0
ss_cold  0.2 to 1.2  12.0         under 251 at 3 ns  1.39 at 14 ns  +1           0
ss_cold  1.2 to 0.2  7.3 (bench)  over 175 at 15 ns  2.78 at 8 ns   +1           0
ss_cold  1.2 to 0.2  4.0          over 175 at 18 ns  1.31 at 1 ns   +1           0
ss_cold  1.2 to 0.2  8.0          over 175 at 14 ns  2.78 at 7 ns   +1           0
ss_cold  1.2 to 0.2  12.0         over 175 at 11 ns  2.78 at 7 ns   +1           0
tt       0.2 to 1.2  8.3 (bench)  under 185 at 6 ns  2.55 at 6 ns   +1           0
tt       0.2 to 1.2  4.0          under 173 at 9 ns  2.55 at 9 ns   +1           0
tt       0.2 to 1.2  12.0         under 194 at 4 ns  2.52 at 14 ns  +1, +2       9
tt       1.2 to 0.2  8.3 (bench)  over 216 at 0 ns   2.37 at 0 ns   +1           0
tt       1.2 to 0.2  4.0          over 214 at 3 ns   2.35 at 14 ns  +1           0
tt       1.2 to 0.2  12.0         over 217 at 16 ns  2.43 at 8 ns   +1           0
ff_hot   0.2 to 1.2  7.5 (bench)  under 164 at 7 ns  2.15 at 7 ns   +1           0
ff_hot   0.2 to 1.2  4.0          under 155 at 9 ns  2.15 at 9 ns   +1           0
ff_hot   0.2 to 1.2  8.0          under 169 at 6 ns  2.15 at 6 ns   +1           0
ff_hot   0.2 to 1.2  12.0         under 221 at 0 ns  2.49 at 0 ns   +1           0
ff_hot   1.2 to 0.2  7.5 (bench)  over 235 at 4 ns   2.62 at 5 ns   +1           0
ff_hot   1.2 to 0.2  4.0          over 231 at 7 ns   2.47 at 7 ns   +1           0
ff_hot   1.2 to 0.2  8.0          over 236 at 3 ns   2.62 at 4 ns   +1           0
ff_hot   1.2 to 0.2  12.0         over 240 at 0 ns   2.61 at 8 ns   +1           0
=======  ==========  ===========  =================  =============  ===========  ==============


Load steps
----------

Each step starts from a frozen state settled at the first load, and is run at 20 sampling phases 1 ns apart with the corner's own preamp lag. The phase is the time from a sampling edge to the start of the step.

=======  ==========  ==================  =============  ===========  ============  ==============
Corner   Step (mA)   Peak (mV)           Recovery (us)  Code - need  Sink (LSB)    Failing phases
=======  ==========  ==================  =============  ===========  ============  ==============
ss_cold  0.2 to 1.2  under 243 at 5 ns   1.63 at 5 ns   +1           1.48 to 1.51  0
ss_cold  1.2 to 0.2  over 175 at 15 ns   2.78 at 8 ns   +1           1.65 to 1.65  0
ss_cold  0.2 to 2.0  under 502 at 10 ns  1.14 at 13 ns  +1           1.53 to 1.54  20
ss_cold  2.0 to 0.2  over 186 at 6 ns    2.38 at 5 ns   +1           1.65 to 1.65  0
tt       0.2 to 1.2  under 185 at 6 ns   2.55 at 6 ns   +1           1.05 to 1.05  0
tt       1.2 to 0.2  over 216 at 0 ns    2.37 at 0 ns   +1           1.64 to 1.64  0
tt       0.2 to 2.0  under 363 at 9 ns   1.64 at 11 ns  +1           1.74 to 1.74  9
tt       2.0 to 0.2  over 276 at 9 ns    2.55 at 0 ns   +1           1.64 to 1.64  0
ff_hot   0.2 to 1.2  under 164 at 7 ns   2.15 at 7 ns   +1           1.19 to 1.19  0
ff_hot   1.2 to 0.2  over 235 at 4 ns    2.62 at 5 ns   +1           1.35 to 1.35  0
ff_hot   0.2 to 2.0  under 312 at 10 ns  1.80 at 12 ns  +1           1.66 to 1.66  2
ff_hot   2.0 to 0.2  over 330 at 12 ns   2.81 at 13 ns  +1           1.35 to 1.35  0
=======  ==========  ==================  =============  ===========  ============  ==============


Undershoot and recovery of the 0.2 to 1.2 mA step by phase
----------------------------------------------------------

==========  ============  ============  =======  =======  ===========  ===========
Phase (ns)  ss_cold (mV)  ss_cold (us)  tt (mV)  tt (us)  ff_hot (mV)  ff_hot (us)
==========  ============  ============  =======  =======  ===========  ===========
0           186           0.48          127      2.45     102          2.06
1           182           0.48          123      2.46     97           2.06
2           179           0.47          119      2.46     92           2.06
3           175           0.47          114      2.36     87           2.06
4           171           0.47          110      2.36     82           2.05
5           243           1.63          106      2.36     77           2.04
6           239           1.63          185      2.55     72           2.04
7           235           1.62          181      2.55     164          2.15
8           232           1.62          177      2.55     160          2.15
9           228           1.62          173      2.55     155          2.15
10          224           1.62          169      2.55     150          2.15
11          220           1.62          165      2.55     145          2.15
12          217           1.62          161      2.55     141          2.15
13          213           1.62          156      2.53     136          2.15
14          209           1.62          152      2.53     131          2.13
15          205           1.62          148      2.39     126          2.13
16          201           1.62          144      2.46     121          2.13
17          198           0.48          140      2.46     116          2.13
18          194           0.48          136      2.46     112          2.13
19          190           0.48          131      2.46     107          2.12
==========  ============  ============  =======  =======  ===========  ===========


Sinking loop
------------

The sinking loop is the architecture's two-pole placeholder, with the array's output conductance G at the frozen code taken from the power_array_dc bench at the corner's own supply.

=======  =========  ===========  ======  ===============  ==================
Corner   Load (mA)  Frozen code  G (mS)  Crossover (kHz)  Phase margin (deg)
=======  =========  ===========  ======  ===============  ==================
ss_cold  0.2        11           0.50    122              81
ss_cold  2.0        94           4.24    28               90
tt       0.2        5            0.45    304              75
tt       2.0        35           3.15    112              88
ff_hot   0.2        3            0.43    507              73
ff_hot   2.0        18           2.56    250              86
=======  =========  ===========  ======  ===============  ==================


Start-up
--------

Each cell gives the settling time, the limit cycle over the estimator window and the frozen code less the need, for the corner's own preamp time constant (bench) and for the others. A star marks a failing run, listed under Failures.

=======  ==========  =========  ====  ====================  ====================  ====================  =====================
Corner   Supply (V)  Load (mA)  Need  bench                 4 ns                  8 ns                  12 ns
=======  ==========  =========  ====  ====================  ====================  ====================  =====================
ss_cold  0.8         0.2        10    2.38 us, 4.3 mV, +1   2.47 us, 5.0 mV, +1   3.89 us, 6.4 mV, +1   3.33 us, 7.2 mV, +1
ss_cold  0.8         1.0        47    1.74 us, 4.6 mV, +1   1.74 us, 4.7 mV, +1   1.76 us, 4.7 mV, +1   1.76 us, 4.7 mV, +1
ss_cold  0.8         2.0        93    1.75 us, 3.5 mV, +1   1.75 us, 4.4 mV, +1   1.75 us, 3.5 mV, +1   1.75 us, 4.7 mV, +1
ss_cold  1.0         0.2        3     5.01 us, 14.8 mV, +1  3.75 us, 14.1 mV, +1  3.79 us, 14.8 mV, +1  5.08 us, 18.2 mV, +1
ss_cold  1.0         1.0        14    4.18 us, 12.8 mV, +1  4.21 us, 10.6 mV, +1  4.76 us, 13.2 mV, +1  4.15 us, 12.5 mV, +1
ss_cold  1.0         2.0        28    4.00 us, 12.9 mV, +1  4.30 us, 10.0 mV, +1  2.75 us, 13.1 mV, +1  2.82 us, 15.9 mV, +1
tt       0.8         0.2        6     3.94 us, 5.6 mV, +1   3.94 us, 5.6 mV, +1   as bench              4.70 us, 7.6 mV, +2 *
tt       0.8         1.0        30    3.13 us, 7.6 mV, +1   3.09 us, 5.6 mV, +1   as bench              3.07 us, 5.6 mV, +1
tt       0.8         2.0        60    1.58 us, 4.5 mV, +1   2.83 us, 6.0 mV, +1   as bench              1.58 us, 4.3 mV, +1
tt       0.9         0.2        4     3.49 us, 13.1 mV, +1  3.53 us, 12.0 mV, +1  as bench              3.30 us, 13.1 mV, +1
tt       0.9         1.0        17    2.95 us, 11.3 mV, +1  2.08 us, 4.8 mV, +1   as bench              2.91 us, 11.3 mV, +1
tt       0.9         2.0        34    2.73 us, 8.5 mV, +1   2.73 us, 8.5 mV, +1   as bench              2.85 us, 8.5 mV, +1
tt       1.0         0.2        3     4.49 us, 19.8 mV, +1  4.03 us, 12.7 mV, +1  as bench              4.39 us, 20.8 mV, +1
tt       1.0         1.0        11    3.69 us, 17.1 mV, +1  3.54 us, 18.3 mV, +1  as bench              3.60 us, 18.9 mV, +1
tt       1.0         2.0        22    2.69 us, 15.4 mV, +1  2.69 us, 15.6 mV, +1  as bench              2.89 us, 15.5 mV, +1
ff_hot   0.8         0.2        5     3.43 us, 9.2 mV, +1   3.48 us, 8.3 mV, +1   3.43 us, 9.3 mV, +1   3.43 us, 9.1 mV, +1
ff_hot   0.8         1.0        21    2.75 us, 7.6 mV, +1   2.77 us, 10.0 mV, +1  2.76 us, 7.8 mV, +1   2.76 us, 7.6 mV, +1
ff_hot   0.8         2.0        41    2.65 us, 7.1 mV, +1   2.68 us, 9.1 mV, +1   2.69 us, 7.1 mV, +1   2.74 us, 9.0 mV, +1
ff_hot   1.0         0.2        2     3.44 us, 25.8 mV, +1  3.44 us, 25.8 mV, +1  3.44 us, 25.8 mV, +1  3.69 us, 25.5 mV, +1
ff_hot   1.0         1.0        9     3.28 us, 22.3 mV, +1  3.26 us, 18.4 mV, +1  3.30 us, 17.0 mV, +1  3.24 us, 28.5 mV, +1
ff_hot   1.0         2.0        17    2.98 us, 24.3 mV, +1  2.86 us, 22.7 mV, +1  3.02 us, 24.7 mV, +1  2.92 us, 23.5 mV, +1
=======  ==========  =========  ====  ====================  ====================  ====================  =====================


Freeze rule
-----------

Start-up from reset at loads that put the demand (load and divider) at 0.05 to 0.95 LSB above need - 1, in tenths of an LSB, with the corner's own preamp lag. The column lists the frozen code less the need, in that order.

=======  ==========  ====  ==============  =============================  =======
Corner   Supply (V)  Need  Load (mA)       Code - need by tenth           Failing
=======  ==========  ====  ==============  =============================  =======
ss_cold  0.8         10    0.194 to 0.213  +0 +1 +1 +1 +1 +1 +1 +1 +1 +2  2
ss_cold  0.8         24    0.497 to 0.517  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ss_cold  0.8         47    0.996 to 1.015  +1 +1 +1 +1 +1 +1 +1 +1 +1 +2  1
ss_cold  0.8         93    1.992 to 2.012  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ss_cold  1.0         3     0.145 to 0.210  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ss_cold  1.0         7     0.433 to 0.498  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ss_cold  1.0         14    0.937 to 1.002  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ss_cold  1.0         28    1.945 to 2.010  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       0.8         6     0.168 to 0.199  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       0.8         15    0.473 to 0.503  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.8         30    0.980 to 1.010  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       0.8         60    1.994 to 2.025  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       0.9         4     0.181 to 0.235  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       0.9         9     0.482 to 0.537  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.9         17    0.964 to 1.019  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       0.9         34    1.988 to 2.043  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       1.0         3     0.188 to 0.271  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       1.0         6     0.466 to 0.549  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       1.0         11    0.929 to 1.013  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       1.0         22    1.949 to 2.033  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ff_hot   0.8         5     0.199 to 0.244  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   0.8         11    0.498 to 0.542  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ff_hot   0.8         21    0.995 to 1.040  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   0.8         41    1.990 to 2.035  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   1.0         2     0.126 to 0.236  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   1.0         5     0.494 to 0.604  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ff_hot   1.0         9     0.984 to 1.094  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   1.0         17    1.965 to 2.075  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
=======  ==========  ====  ==============  =============================  =======

The estimate error is the window mean at the freeze less the code that would meet the demand exactly at 0.6 V with the frozen coarse units, over every event of the corner except the mid-offset runs. The freeze lands one LSB above need only where the demand lies further than this error from a whole LSB.

=======  ======  ==========  ===========  ============  =============
Corner   Events  Mean (LSB)  Sigma (LSB)  Lowest (LSB)  Highest (LSB)
=======  ======  ==========  ===========  ============  =============
ss_cold  352     +0.039      0.062        -0.147        +0.259
tt       375     +0.014      0.063        -0.139        +0.252
ff_hot   346     +0.008      0.061        -0.120        +0.255
=======  ======  ==========  ===========  ============  =============


Limit cycle
-----------

The amplitude is the peak deviation from 0.6 V over the 32 clocks before the freeze. It must stay within 50 mV less three sigma of the dead-zone comparators' offsets (3 mV sigma at the output). The narrowed runs move both dead-zone thresholds inward by three sigma. Exits count the clocks outside the zone after the step first reached 1 LSB. Every run uses the corner's own preamp lag.

=======  ==========  =========  ============  =====  =============  =====  ===========  ========================================================
Corner   Supply (V)  Load (mA)  Nominal (mV)  Exits  Narrowed (mV)  Exits  Freeze (us)  Result
=======  ==========  =========  ============  =====  =============  =====  ===========  ========================================================
ss_cold  0.8         0.2        6.4           9      5.9            9      3.46         pass
ss_cold  0.8         0.4        4.7           0      5.7            0      3.50         pass
ss_cold  0.8         0.6        4.0           0      4.0            0      2.86         pass
ss_cold  0.8         0.8        4.0           0      4.1            0      2.84         pass
ss_cold  0.8         1.0        4.7           0      4.5            0      3.10         pass
ss_cold  0.8         1.2        3.7           0      3.8            0      2.82         pass
ss_cold  0.8         1.4        3.9           0      3.9            0      2.78         pass
ss_cold  0.8         1.6        2.8           0      2.8            0      2.88         pass
ss_cold  0.8         1.8        3.8           0      3.8            0      3.52         pass
ss_cold  0.8         2.0        3.7           0      3.7            0      2.94         pass
ss_cold  1.0         0.2        14.7          0      14.8           0      3.64         pass
ss_cold  1.0         0.4        16.1          0      16.1           0      2.92         pass
ss_cold  1.0         0.6        15.1          0      15.0           0      2.90         pass
ss_cold  1.0         0.8        17.0          0      17.0           0      2.96         pass
ss_cold  1.0         1.0        14.1          0      12.0           0      2.98         pass
ss_cold  1.0         1.2        10.9          3      10.6           3      3.12         pass
ss_cold  1.0         1.4        12.3          0      14.8           0      2.98         pass
ss_cold  1.0         1.6        14.8          0      14.3           0      2.94         pass
ss_cold  1.0         1.8        11.6          3      11.6           0      2.92         froze at 26 against need 26; froze at 26 against need 26
ss_cold  1.0         2.0        12.4          0      12.9           0      2.74         pass
tt       0.8         0.2        7.0           0      8.0            0      3.10         froze at 8 against need 6
tt       0.8         0.4        5.9           0      5.9            0      2.98         pass
tt       0.8         0.6        5.2           0      5.1            0      2.98         pass
tt       0.8         0.8        4.8           0      4.8            0      2.84         pass
tt       0.8         1.0        7.6           0      5.6            0      2.80         pass
tt       0.8         1.2        6.9           0      7.8            0      2.72         pass
tt       0.8         1.4        6.3           0      6.3            0      2.80         pass
tt       0.8         1.6        6.3           0      5.9            0      2.74         pass
tt       0.8         1.8        6.2           0      3.9            0      2.82         pass
tt       0.8         2.0        4.3           0      4.3            0      2.82         pass
tt       0.9         0.2        13.2          0      12.9           0      3.14         pass
tt       0.9         0.4        11.7          0      11.8           0      2.88         pass
tt       0.9         0.6        10.5          0      11.0           0      2.88         froze at 11 against need 11; froze at 11 against need 11
tt       0.9         0.8        11.3          0      11.5           0      2.94         pass
tt       0.9         1.0        11.3          0      11.3           0      2.90         pass
tt       0.9         1.2        8.0           0      10.3           2      3.00         pass
tt       0.9         1.4        10.1          0      10.1           0      2.88         pass
tt       0.9         1.6        11.3          0      10.9           0      2.72         pass
tt       0.9         1.8        7.1           0      7.9            0      2.70         pass
tt       0.9         2.0        8.5           0      8.5            0      2.76         pass
tt       1.0         0.2        19.5          12     19.7           12     3.82         pass
tt       1.0         0.4        15.4          11     15.5           0      2.88         pass
tt       1.0         0.6        31.9          0      31.9           0      2.86         pass
tt       1.0         0.8        18.0          0      18.0           0      2.86         pass
tt       1.0         1.0        16.7          0      16.2           0      2.88         pass
tt       1.0         1.2        15.1          0      15.1           0      2.90         pass
tt       1.0         1.4        13.1          0      16.1           0      2.84         pass
tt       1.0         1.6        23.9          0      16.2           0      2.82         pass
tt       1.0         1.8        18.7          0      18.7           0      2.72         pass
tt       1.0         2.0        15.4          0      17.8           0      3.00         pass
ff_hot   0.8         0.2        9.3           0      9.3            0      3.00         pass
ff_hot   0.8         0.4        7.8           0      7.7            0      3.08         pass
ff_hot   0.8         0.6        7.3           0      7.3            0      2.70         pass
ff_hot   0.8         0.8        11.2          0      11.1           0      2.70         pass
ff_hot   0.8         1.0        7.6           0      7.7            0      2.70         pass
ff_hot   0.8         1.2        7.7           0      7.7            0      2.72         pass
ff_hot   0.8         1.4        9.7           0      6.7            0      2.66         pass
ff_hot   0.8         1.6        7.6           0      9.6            0      2.68         pass
ff_hot   0.8         1.8        6.5           0      7.1            0      2.76         pass
ff_hot   0.8         2.0        7.1           0      7.1            0      2.72         pass
ff_hot   1.0         0.2        25.8          0      26.0           0      3.10         pass
ff_hot   1.0         0.4        33.1          13     37.6           0      2.78         froze 2 times
ff_hot   1.0         0.6        22.2          0      18.7           0      2.78         pass
ff_hot   1.0         0.8        26.8          0      26.8           0      2.76         pass
ff_hot   1.0         1.0        22.2          0      22.2           0      2.80         pass
ff_hot   1.0         1.2        21.4          0      21.1           0      2.78         pass
ff_hot   1.0         1.4        27.9          0      27.3           0      2.76         pass
ff_hot   1.0         1.6        27.0          0      27.0           0      2.84         froze at 14 against need 14; froze at 14 against need 14
ff_hot   1.0         1.8        20.7          0      20.7           0      2.82         pass
ff_hot   1.0         2.0        24.6          0      24.4           0      2.74         pass
=======  ==========  =========  ============  =====  =============  =====  ===========  ========================================================


Output at rest inside the zone
------------------------------

The run starts with the output at rest inside the zone below or above 0.6 V, s above 1, and no mid crossing to come. Settling is from the start of the run.

=======  =========  ============  =  ========  =============  ===========  ======
Corner   Load (mA)  Start - need  s  Rest (V)  Settling (us)  Code / need  Result
=======  =========  ============  =  ========  =============  ===========  ======
ss_cold  2.0        -2            4  0.5913    0.20           94 / 93      pass
ss_cold  2.0        -2            8  0.5913    0.14           94 / 93      pass
ss_cold  2.0        -1            4  0.5976    0.00           94 / 93      pass
ss_cold  2.0        -1            8  0.5976    0.21           94 / 93      pass
ss_cold  2.0        1             4  0.6067    0.07           94 / 93      pass
ss_cold  2.0        1             8  0.6067    0.16           94 / 93      pass
ss_cold  2.0        2             4  0.6107    0.12           94 / 93      pass
ss_cold  2.0        2             8  0.6107    0.08           94 / 93      pass
tt       2.0        -2            4  0.5708    1.53           35 / 34      pass
tt       2.0        -2            8  0.5708    1.47           35 / 34      pass
tt       2.0        -1            4  0.5945    1.49           35 / 34      pass
tt       2.0        -1            8  0.5945    1.48           35 / 34      pass
tt       2.0        1             4  0.6296    1.53           35 / 34      pass
tt       2.0        1             8  0.6296    1.47           35 / 34      pass
tt       2.0        2             4  0.6452    1.49           35 / 34      pass
tt       2.0        2             8  0.6452    1.48           35 / 34      pass
ff_hot   2.0        -1            4  0.5802    1.48           18 / 17      pass
ff_hot   2.0        -1            8  0.5802    1.78           18 / 17      pass
=======  =========  ============  =  ========  =============  ===========  ======


Mid comparator offset
---------------------

=======  ===========  ================  ===========  ==========  ==========  ===========================================================
Corner   Offset (mV)  Event             Code / need  Error (mV)  Sink (LSB)  Result
=======  ===========  ================  ===========  ==========  ==========  ===========================================================
ss_cold  -10          start-up          92 / 93      -5.94       0.55        froze at 92 against need 93; error -5.9 mV; never settled
ss_cold  -10          step from 0.2 mA  92 / 93      -7.52       0.80        froze at 92 against need 93; error -7.5 mV; no recovery
ss_cold  +10          start-up          95 / 93      4.47        1.54        froze at 95 against need 93; error 4.5 mV; settling 7.45 us
ss_cold  +10          step from 0.2 mA  96 / 93      6.07        2.16        froze at 96 against need 93; error 6.1 mV; no recovery
=======  ===========  ================  ===========  ==========  ==========  ===========================================================


After freeze
------------

From a freeze at 1 mA (0.2 mA where the step would leave the load range), the load changes by the given number of the corner's LSB with 5 ns edges, or over a 1 us ramp, is held 3 us and changes back. Each event must end frozen with the sink between 0.5 and 2.5 LSB and the error within 4 mV, its peak must not exceed the specified step's or a larger step's at the same corner, supply and phase, and at tt a step of up to 4 LSB must stay within 100 mV. The table shows phase 0; the failures below cover the phases 0, 5, 10 and 15 ns. Steps that would leave the load range of 0.2 to 2 mA are not run: 16 LSB at ff_hot, 32 LSB at ff_hot, 32 LSB at ss_cold, 32 LSB at tt. Supply ramps while frozen are not modelled, because the plant's array table is taken at fixed supplies.

=======  ===  ==========  =====  =========  =========  =====  =====  ==========  ==========  =========================================================================================
Corner   VDD  Change      Event  From (mA)  Peak (mV)  Wakes  Moves  Error (mV)  Sink (LSB)  Result
=======  ===  ==========  =====  =========  =========  =====  =====  ==========  ==========  =========================================================================================
ss_cold  0.8  1 LSB       up     1.00       8          0      0      -3.64       1.03        pass
ss_cold  0.8  1 LSB       down   1.02       5          0      0      2.44        1.46        pass
ss_cold  0.8  2 LSB       up     1.00       17         0      0      -9.87       0.55        error -9.9 mV
ss_cold  0.8  2 LSB       down   1.04       10         0      0      5.27        1.12        error 5.3 mV
ss_cold  0.8  4 LSB       up     1.00       36         0      1      -23.03      0.65        error -23.0 mV
ss_cold  0.8  4 LSB       down   1.09       23         0      0      6.79        1.95        error 6.8 mV
ss_cold  0.8  8 LSB       up     1.00       50         1      0      1.27        1.57        pass
ss_cold  0.8  8 LSB       down   1.17       53         0      2      34.72       3.33        sink 3.33 LSB; error 34.7 mV
ss_cold  0.8  16 LSB      up     1.00       56         1      0      1.41        1.52        pass
ss_cold  0.8  16 LSB      down   1.35       78         1      0      0.95        1.63        pass
ss_cold  0.8  32 LSB      up     1.00       92         1      0      1.08        1.53        pass
ss_cold  0.8  32 LSB      down   1.69       472        1      0      1.78        1.54        peak 472 mV above the specified step's 175 mV
ss_cold  0.8  specified   up     0.20       186        1      0      0.04        1.51        pass
ss_cold  0.8  specified   down   1.20       175        1      0      0.37        1.59        pass
ss_cold  0.8  full        up     0.20       436        1      0      0.47        1.49        pass
ss_cold  0.8  full        down   2.00       183        1      0      2.18        1.61        pass
ss_cold  0.8  2 LSB ramp  up     1.00       16         0      0      -10.72      0.62        error -10.7 mV
ss_cold  0.8  2 LSB ramp  down   1.04       11         0      0      5.70        1.07        error 5.7 mV
ss_cold  0.8  8 LSB ramp  up     1.00       47         1      0      1.66        1.52        pass
ss_cold  0.8  8 LSB ramp  down   1.17       53         0      2      41.51       2.35        error 41.5 mV
ss_cold  1.0  1 LSB       up     1.00       39         0      1      -5.02       1.13        error -5.0 mV
ss_cold  1.0  1 LSB       down   1.07       24         0      0      2.69        2.04        pass
ss_cold  1.0  2 LSB       up     1.00       88         1      0      -3.60       1.11        peak 88 mV above the 4 LSB step's 52 mV
ss_cold  1.0  2 LSB       down   1.14       58         0      1      13.01       1.92        error 13.0 mV
ss_cold  1.0  4 LSB       up     1.00       52         1      0      -8.07       1.18        error -8.1 mV
ss_cold  1.0  4 LSB       down   1.29       122        1      0      -4.90       1.12        error -4.9 mV
ss_cold  1.0  8 LSB       up     1.00       96         1      0      -3.68       1.13        pass
ss_cold  1.0  8 LSB       down   1.58       165        1      0      -7.86       1.15        error -7.9 mV
ss_cold  1.0  16 LSB      up     0.20       149        1      0      -6.34       1.27        error -6.3 mV
ss_cold  1.0  16 LSB      down   1.35       327        1      0      -7.30       1.20        error -7.3 mV; peak 327 mV above the specified step's 308 mV
ss_cold  1.0  specified   up     0.20       364        1      0      0.29        1.29        pass
ss_cold  1.0  specified   down   1.20       308        1      0      -14.76      1.18        error -14.8 mV
ss_cold  1.0  full        up     0.20       267        1      0      -6.00       1.31        error -6.0 mV
ss_cold  1.0  full        down   2.00       324        1      0      -4.01       1.20        error -4.0 mV
ss_cold  1.0  2 LSB ramp  up     1.00       89         1      0      -14.65      1.23        error -14.7 mV; peak 89 mV above the 8 LSB step's 74 mV
ss_cold  1.0  2 LSB ramp  down   1.14       56         0      1      18.53       1.85        error 18.5 mV
ss_cold  1.0  8 LSB ramp  up     1.00       74         1      0      -5.84       1.17        error -5.8 mV
ss_cold  1.0  8 LSB ramp  down   1.58       189        1      0      -16.19      1.23        error -16.2 mV
tt       0.8  1 LSB       up     1.00       12         0      0      -3.34       0.57        pass
tt       0.8  1 LSB       down   1.03       7          0      0      2.16        1.17        pass
tt       0.8  2 LSB       up     1.00       23         0      1      -7.27       0.82        error -7.3 mV
tt       0.8  2 LSB       down   1.07       13         0      0      1.88        2.19        pass
tt       0.8  4 LSB       up     1.00       46         1      0      -0.55       1.39        pass
tt       0.8  4 LSB       down   1.14       34         0      2      12.50       2.26        error 12.5 mV
tt       0.8  8 LSB       up     1.00       56         1      0      -0.68       1.41        pass
tt       0.8  8 LSB       down   1.27       60         1      1      -1.12       1.42        pass
tt       0.8  16 LSB      up     1.00       85         1      0      -0.66       1.42        pass
tt       0.8  16 LSB      down   1.54       84         1      0      -0.69       1.39        pass
tt       0.8  32 LSB      up     0.20       170        1      0      -2.36       1.20        peak 170 mV above the specified step's 154 mV
tt       0.8  32 LSB      down   1.28       166        1      0      1.68        2.02        peak 166 mV above the specified step's 162 mV
tt       0.8  specified   up     0.20       154        1      0      -0.28       1.46        pass
tt       0.8  specified   down   1.20       162        1      0      -3.50       0.98        pass
tt       0.8  full        up     0.20       357        1      0      1.21        1.57        pass
tt       0.8  full        down   2.00       180        1      0      -5.85       0.99        error -5.8 mV
tt       0.8  2 LSB ramp  up     1.00       20         0      1      -9.68       0.96        error -9.7 mV
tt       0.8  2 LSB ramp  down   1.07       11         0      0      2.68        2.13        pass
tt       0.8  8 LSB ramp  up     1.00       48         1      0      -1.29       1.45        pass
tt       0.8  8 LSB ramp  down   1.27       60         1      1      -2.51       1.47        pass
tt       0.9  1 LSB       up     1.00       26         0      1      10.46       1.41        error 10.5 mV
tt       0.9  1 LSB       down   1.06       20         0      0      0.43        2.35        pass
tt       0.9  2 LSB       up     1.00       67         1      0      -1.05       1.38        peak 67 mV above the 4 LSB step's 55 mV
tt       0.9  2 LSB       down   1.12       43         0      1      1.96        2.31        pass
tt       0.9  4 LSB       up     1.00       55         1      0      -0.80       1.38        pass
tt       0.9  4 LSB       down   1.24       85         1      0      -0.83       1.37        pass
tt       0.9  8 LSB       up     1.00       80         1      0      -0.93       1.38        pass
tt       0.9  8 LSB       down   1.48       157        1      0      -0.98       1.37        pass
tt       0.9  16 LSB      up     1.00       110        1      0      -1.02       1.40        pass
tt       0.9  16 LSB      down   1.96       160        1      0      -1.04       1.37        pass
tt       0.9  specified   up     0.20       127        1      0      -2.99       1.10        pass
tt       0.9  specified   down   1.20       214        1      0      0.79        1.65        pass
tt       0.9  full        up     0.20       277        1      0      1.72        1.67        pass
tt       0.9  full        down   2.00       259        1      0      1.19        1.65        pass
tt       0.9  2 LSB ramp  up     1.00       45         0      1      -13.27      0.64        error -13.3 mV
tt       0.9  2 LSB ramp  down   1.12       33         0      0      1.78        2.32        pass
tt       0.9  8 LSB ramp  up     1.00       50         1      0      -1.39       1.40        pass
tt       0.9  8 LSB ramp  down   1.48       202        1      0      -2.37       1.40        pass
tt       1.0  1 LSB       up     1.00       45         0      1      -0.81       1.19        pass
tt       1.0  1 LSB       down   1.09       33         0      0      0.25        2.19        pass
tt       1.0  2 LSB       up     1.00       98         1      0      -1.69       1.20        peak 98 mV above the specified step's 94 mV; peak 98 mV above the 4 LSB step's 71 mV
tt       1.0  2 LSB       down   1.19       72         1      0      -1.49       1.20        pass
tt       1.0  4 LSB       up     1.00       71         1      0      -1.70       1.21        pass
tt       1.0  4 LSB       down   1.37       152        1      0      -1.05       1.19        peak 152 mV for a small step
tt       1.0  8 LSB       up     1.00       114        1      0      -1.44       1.21        peak 114 mV above the specified step's 94 mV
tt       1.0  8 LSB       down   1.74       153        1      0      -1.14       1.20        pass
tt       1.0  16 LSB      up     0.20       183        1      0      2.01        1.78        peak 183 mV above the specified step's 94 mV
tt       1.0  16 LSB      down   1.68       296        1      0      2.28        1.83        pass
tt       1.0  specified   up     0.20       94         1      0      2.10        2.01        pass
tt       1.0  specified   down   1.20       313        1      0      1.34        1.83        pass
tt       1.0  full        up     0.20       242        1      0      0.30        1.40        pass
tt       1.0  full        down   2.00       323        1      0      2.52        1.84        pass
tt       1.0  2 LSB ramp  up     1.00       118        1      0      -3.92       1.22        peak 118 mV for a small step; peak 118 mV above the 8 LSB step's 99 mV
tt       1.0  2 LSB ramp  down   1.19       66         1      1      2.20        0.00        not frozen at the end of the hold
tt       1.0  8 LSB ramp  up     1.00       99         1      0      -1.84       1.21        pass
tt       1.0  8 LSB ramp  down   1.74       190        1      0      -7.15       1.22        error -7.2 mV
ff_hot   0.8  1 LSB       up     1.00       13         0      0      -0.82       0.90        pass
ff_hot   0.8  1 LSB       down   1.05       11         0      0      0.37        1.83        pass
ff_hot   0.8  2 LSB       up     1.00       26         0      1      -2.87       1.00        pass
ff_hot   0.8  2 LSB       down   1.10       20         0      1      1.11        1.79        pass
ff_hot   0.8  4 LSB       up     1.00       45         1      0      0.85        1.79        pass
ff_hot   0.8  4 LSB       down   1.20       49         0      3      20.92       1.69        error 20.9 mV
ff_hot   0.8  8 LSB       up     1.00       62         1      0      0.86        1.78        pass
ff_hot   0.8  8 LSB       down   1.40       177        1      0      1.09        1.79        peak 177 mV above the specified step's 153 mV; peak 177 mV above the 16 LSB step's 162 mV
ff_hot   0.8  16 LSB      up     1.00       76         1      0      1.00        1.74        pass
ff_hot   0.8  16 LSB      down   1.80       162        1      0      0.97        1.80        peak 162 mV above the specified step's 153 mV
ff_hot   0.8  32 LSB      up     0.20       252        1      0      -1.96       1.11        peak 252 mV above the specified step's 136 mV
ff_hot   0.8  32 LSB      down   1.79       175        1      0      -0.48       1.93        peak 175 mV above the specified step's 153 mV
ff_hot   0.8  specified   up     0.20       136        1      0      0.78        1.78        pass
ff_hot   0.8  specified   down   1.20       153        1      0      -0.35       1.93        pass
ff_hot   0.8  full        up     0.20       294        1      0      0.83        1.65        pass
ff_hot   0.8  full        down   2.00       178        1      0      1.67        0.90        pass
ff_hot   0.8  2 LSB ramp  up     1.00       18         0      1      -5.09       1.11        error -5.1 mV
ff_hot   0.8  2 LSB ramp  down   1.10       20         0      1      2.19        1.72        pass
ff_hot   0.8  8 LSB ramp  up     1.00       46         1      0      1.24        1.74        pass
ff_hot   0.8  8 LSB ramp  down   1.40       77         1      1      2.90        1.68        pass
ff_hot   1.0  1 LSB       up     1.00       43         0      0      -0.53       0.83        pass
ff_hot   1.0  1 LSB       down   1.12       46         0      0      0.17        1.82        pass
ff_hot   1.0  2 LSB       up     1.00       222        1      0      0.72        1.82        peak 222 mV above the specified step's 159 mV; peak 222 mV above the 4 LSB step's 85 mV
ff_hot   1.0  2 LSB       down   1.25       97         1      0      0.31        1.82        pass
ff_hot   1.0  4 LSB       up     1.00       85         1      0      0.50        1.82        pass
ff_hot   1.0  4 LSB       down   1.49       144        1      0      0.41        1.82        pass
ff_hot   1.0  8 LSB       up     1.00       156        1      0      0.58        1.81        pass
ff_hot   1.0  8 LSB       down   1.98       179        1      0      0.27        1.82        pass
ff_hot   1.0  specified   up     0.20       159        1      0      -0.36       1.19        pass
ff_hot   1.0  specified   down   1.20       211        1      0      0.89        1.34        pass
ff_hot   1.0  full        up     0.20       230        1      0      0.43        1.66        pass
ff_hot   1.0  full        down   2.00       323        1      0      2.96        1.35        pass
ff_hot   1.0  2 LSB ramp  up     1.00       216        1      0      6.90        1.77        error 6.9 mV
ff_hot   1.0  2 LSB ramp  down   1.25       62         1      0      2.59        1.81        pass
ff_hot   1.0  8 LSB ramp  up     1.00       524        1      0      4.73        1.75        error 4.7 mV
ff_hot   1.0  8 LSB ramp  down   1.98       208        1      0      2.37        1.81        pass
=======  ===  ==========  =====  =========  =========  =====  =====  ==========  ==========  =========================================================================================


Failures
--------

222 of 1533 runs fail. The case gives the supply and the preamp time constant first.

============  =======  ============================================================  =====================================================================================================================
Group         Corner   Case                                                          Failure
============  =======  ============================================================  =====================================================================================================================
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 0 ns                      undershoot 436 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 1 ns                      undershoot 429 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 2 ns                      undershoot 422 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 3 ns                      undershoot 416 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 4 ns                      undershoot 409 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 5 ns                      undershoot 402 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 6 ns                      undershoot 396 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 7 ns                      undershoot 389 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 8 ns                      undershoot 382 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 9 ns                      undershoot 376 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 10 ns                     undershoot 502 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 11 ns                     undershoot 496 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 12 ns                     undershoot 489 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 13 ns                     undershoot 482 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 14 ns                     undershoot 476 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 15 ns                     undershoot 469 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 16 ns                     undershoot 462 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 17 ns                     undershoot 456 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 18 ns                     undershoot 449 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 19 ns                     undershoot 442 mV
freeze        ss_cold  0.8 V, 7.3 ns, need 10, 0.1936 mA                             froze at 10 against need 10
freeze        ss_cold  0.8 V, 7.3 ns, need 10, 0.2131 mA                             froze at 12 against need 10
freeze        ss_cold  0.8 V, 7.3 ns, need 47, 1.0150 mA                             froze at 49 against need 47
freeze        ss_cold  1.0 V, 7.3 ns, need 7, 0.4331 mA                              froze at 7 against need 7
freeze        ss_cold  1.0 V, 7.3 ns, need 28, 1.9450 mA                             froze at 28 against need 28
cycle         ss_cold  1.0 V, 7.3 ns, 1.8 mA, zone nominal                           froze at 26 against need 26
cycle         ss_cold  1.0 V, 7.3 ns, 1.8 mA, zone narrowed                          froze at 26 against need 26
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 9 ns                      undershoot 363 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 10 ns                     undershoot 355 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 11 ns                     undershoot 347 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 12 ns                     undershoot 339 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 13 ns                     undershoot 332 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 14 ns                     undershoot 324 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 15 ns                     undershoot 316 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 16 ns                     undershoot 308 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 17 ns                     undershoot 300 mV
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 0 ns                     froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 1 ns                     froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 2 ns                     froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 3 ns                     froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 15 ns                    froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 16 ns                    froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 17 ns                    froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 18 ns                    froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 19 ns                    froze at 22 against need 20
startup       tt       0.8 V, 12.0 ns, 0.2 mA                                        froze at 8 against need 6
freeze        tt       0.8 V, 8.3 ns, need 6, 0.1683 mA                              froze at 6 against need 6
freeze        tt       0.8 V, 8.3 ns, need 30, 0.9798 mA                             froze at 30 against need 30
freeze        tt       0.8 V, 8.3 ns, need 60, 1.9943 mA                             froze at 60 against need 60
freeze        tt       0.9 V, 8.3 ns, need 4, 0.1812 mA                              froze at 4 against need 4
cycle         tt       0.8 V, 8.3 ns, 0.2 mA, zone narrowed                          froze at 8 against need 6
cycle         tt       0.9 V, 8.3 ns, 0.6 mA, zone nominal                           froze at 11 against need 11
cycle         tt       0.9 V, 8.3 ns, 0.6 mA, zone narrowed                          froze at 11 against need 11
step          ff_hot   1.0 V, 7.5 ns, 0.2 to 2.0 mA, phase 10 ns                     undershoot 312 mV
step          ff_hot   1.0 V, 7.5 ns, 0.2 to 2.0 mA, phase 11 ns                     undershoot 304 mV
freeze        ff_hot   0.8 V, 7.5 ns, need 5, 0.1990 mA                              froze at 5 against need 5
freeze        ff_hot   0.8 V, 7.5 ns, need 21, 0.9950 mA                             froze at 21 against need 21
freeze        ff_hot   0.8 V, 7.5 ns, need 41, 1.9901 mA                             froze at 41 against need 41
freeze        ff_hot   1.0 V, 7.5 ns, need 2, 0.1630 mA                              froze 2 times
freeze        ff_hot   1.0 V, 7.5 ns, need 9, 0.9841 mA                              froze at 9 against need 9
freeze        ff_hot   1.0 V, 7.5 ns, need 17, 1.9646 mA                             froze at 17 against need 17
cycle         ff_hot   1.0 V, 7.5 ns, 0.4 mA, zone narrowed                          froze 2 times
cycle         ff_hot   1.0 V, 7.5 ns, 1.6 mA, zone nominal                           froze at 14 against need 14
cycle         ff_hot   1.0 V, 7.5 ns, 1.6 mA, zone narrowed                          froze at 14 against need 14
mid_offset    ss_cold  0.8 V, 7.3 ns, 2.0 mA, mid -10 mV, start-up                   froze at 92 against need 93; error -5.9 mV; never settled
mid_offset    ss_cold  0.8 V, 7.3 ns, 2.0 mA, mid -10 mV, step from 0.2 mA           froze at 92 against need 93; error -7.5 mV; no recovery
mid_offset    ss_cold  0.8 V, 7.3 ns, 2.0 mA, mid +10 mV, start-up                   froze at 95 against need 93; error 4.5 mV; settling 7.45 us
mid_offset    ss_cold  0.8 V, 7.3 ns, 2.0 mA, mid +10 mV, step from 0.2 mA           froze at 96 against need 93; error 6.1 mV; no recovery
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 0 ns               error -9.9 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB down from 1.0 mA, phase 0 ns             error 5.3 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 0 ns               error -23.0 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB down from 1.1 mA, phase 0 ns             error 6.8 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 8 LSB down from 1.2 mA, phase 0 ns             sink 3.33 LSB; error 34.7 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 32 LSB down from 1.7 mA, phase 0 ns            peak 472 mV above the specified step's 175 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 5 ns               error -9.9 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB down from 1.0 mA, phase 5 ns             error 5.3 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 5 ns               error -23.0 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB down from 1.1 mA, phase 5 ns             error 6.8 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 8 LSB down from 1.2 mA, phase 5 ns             sink 3.33 LSB; error 34.7 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 32 LSB down from 1.7 mA, phase 5 ns            peak 472 mV above the specified step's 175 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 10 ns              error -9.9 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB down from 1.0 mA, phase 10 ns            error 5.3 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 10 ns              error -23.0 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB down from 1.1 mA, phase 10 ns            error 6.8 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 8 LSB down from 1.2 mA, phase 10 ns            sink 3.29 LSB; error 35.0 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 32 LSB down from 1.7 mA, phase 10 ns           peak 472 mV above the specified step's 164 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 15 ns              error -9.9 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB down from 1.0 mA, phase 15 ns            error 5.3 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 15 ns              error -23.1 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB down from 1.1 mA, phase 15 ns            error 6.8 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 8 LSB down from 1.2 mA, phase 15 ns            sink 3.33 LSB; error 34.7 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 32 LSB down from 1.7 mA, phase 15 ns           peak 472 mV above the specified step's 175 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error -10.7 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB down from 1.0 mA, phase 0 ns, 1 us ramp  error 5.7 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 8 LSB down from 1.2 mA, phase 0 ns, 1 us ramp  error 41.5 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 1 LSB up from 1.0 mA, phase 0 ns               error -5.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 0 ns               peak 88 mV above the 4 LSB step's 52 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB down from 1.1 mA, phase 0 ns             error 13.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 0 ns               error -8.1 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB down from 1.3 mA, phase 0 ns             error -4.9 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB down from 1.6 mA, phase 0 ns             error -7.9 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB up from 0.2 mA, phase 0 ns              error -6.3 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB down from 1.4 mA, phase 0 ns            error -7.3 mV; peak 327 mV above the specified step's 308 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, specified down from 1.2 mA, phase 0 ns         error -14.8 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full up from 0.2 mA, phase 0 ns                error -6.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full down from 2.0 mA, phase 0 ns              error -4.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 1 LSB up from 1.0 mA, phase 5 ns               error -5.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 5 ns               error -8.5 mV; peak 89 mV above the 8 LSB step's 86 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB down from 1.1 mA, phase 5 ns             error 12.1 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 5 ns               not frozen at the end of the hold; error -37.9 mV; peak 259 mV above the 8 LSB step's 86 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB down from 1.3 mA, phase 5 ns             error -8.4 mV; peak 168 mV above the 8 LSB step's 162 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB up from 1.0 mA, phase 5 ns               error -5.9 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB down from 1.6 mA, phase 5 ns             error -9.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB up from 0.2 mA, phase 5 ns              error -6.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB down from 1.4 mA, phase 5 ns            error -15.5 mV; peak 325 mV above the specified step's 239 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, specified down from 1.2 mA, phase 5 ns         error -6.3 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full down from 2.0 mA, phase 5 ns              error -7.4 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 1 LSB up from 1.0 mA, phase 10 ns              error -5.1 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 10 ns              peak 89 mV above the 4 LSB step's 57 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB down from 1.1 mA, phase 10 ns            error 13.2 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 10 ns              error -5.4 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB down from 1.3 mA, phase 10 ns            error -9.6 mV; peak 120 mV above the 8 LSB step's 117 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB up from 1.0 mA, phase 10 ns              error -7.6 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB down from 1.6 mA, phase 10 ns            error -7.5 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB up from 0.2 mA, phase 10 ns             error -6.4 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB down from 1.4 mA, phase 10 ns           error -11.0 mV; peak 257 mV above the specified step's 232 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, specified down from 1.2 mA, phase 10 ns        error -13.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full down from 2.0 mA, phase 10 ns             error -14.6 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 1 LSB up from 1.0 mA, phase 15 ns              error -5.1 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 15 ns              error -8.3 mV; peak 87 mV above the 4 LSB step's 52 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB down from 1.1 mA, phase 15 ns            error 12.1 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 15 ns              error -6.3 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB down from 1.3 mA, phase 15 ns            error -9.6 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB up from 1.0 mA, phase 15 ns              error -6.8 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB down from 1.6 mA, phase 15 ns            error -8.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB down from 1.4 mA, phase 15 ns           error -11.6 mV; peak 252 mV above the specified step's 224 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, specified down from 1.2 mA, phase 15 ns        error -8.2 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full up from 0.2 mA, phase 15 ns               error -6.4 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full down from 2.0 mA, phase 15 ns             error -12.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error -14.7 mV; peak 89 mV above the 8 LSB step's 74 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB down from 1.1 mA, phase 0 ns, 1 us ramp  error 18.5 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error -5.8 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB down from 1.6 mA, phase 0 ns, 1 us ramp  error -16.2 mV
after_freeze  tt       0.8 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns               error -7.3 mV
after_freeze  tt       0.8 V, 8.3 ns, 4 LSB down from 1.1 mA, phase 0 ns             error 12.5 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB up from 0.2 mA, phase 0 ns              peak 170 mV above the specified step's 154 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB down from 1.3 mA, phase 0 ns            peak 166 mV above the specified step's 162 mV
after_freeze  tt       0.8 V, 8.3 ns, full down from 2.0 mA, phase 0 ns              error -5.8 mV
after_freeze  tt       0.8 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 5 ns               error -7.3 mV
after_freeze  tt       0.8 V, 8.3 ns, 4 LSB down from 1.1 mA, phase 5 ns             error 12.5 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB up from 0.2 mA, phase 5 ns              peak 146 mV above the specified step's 133 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB down from 1.3 mA, phase 5 ns            peak 165 mV above the specified step's 161 mV
after_freeze  tt       0.8 V, 8.3 ns, full down from 2.0 mA, phase 5 ns              error -5.8 mV
after_freeze  tt       0.8 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 10 ns              error -7.4 mV
after_freeze  tt       0.8 V, 8.3 ns, 4 LSB down from 1.1 mA, phase 10 ns            error 12.7 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB up from 0.2 mA, phase 10 ns             peak 210 mV above the specified step's 197 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB down from 1.3 mA, phase 10 ns           peak 165 mV above the specified step's 160 mV
after_freeze  tt       0.8 V, 8.3 ns, specified down from 1.2 mA, phase 10 ns        error -4.4 mV
after_freeze  tt       0.8 V, 8.3 ns, full down from 2.0 mA, phase 10 ns             error -6.2 mV
after_freeze  tt       0.8 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 15 ns              error -7.4 mV
after_freeze  tt       0.8 V, 8.3 ns, 4 LSB down from 1.1 mA, phase 15 ns            error 12.7 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB up from 0.2 mA, phase 15 ns             peak 193 mV above the specified step's 176 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB down from 1.3 mA, phase 15 ns           peak 164 mV above the specified step's 159 mV
after_freeze  tt       0.8 V, 8.3 ns, full down from 2.0 mA, phase 15 ns             error -7.0 mV
after_freeze  tt       0.8 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error -9.7 mV
after_freeze  tt       0.9 V, 8.3 ns, 1 LSB up from 1.0 mA, phase 0 ns               error 10.5 mV
after_freeze  tt       0.9 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns               peak 67 mV above the 4 LSB step's 55 mV
after_freeze  tt       0.9 V, 8.3 ns, 1 LSB up from 1.0 mA, phase 5 ns               error 10.5 mV
after_freeze  tt       0.9 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 5 ns               peak 68 mV above the 4 LSB step's 51 mV
after_freeze  tt       0.9 V, 8.3 ns, 16 LSB up from 1.0 mA, phase 5 ns              peak 159 mV above the specified step's 106 mV
after_freeze  tt       0.9 V, 8.3 ns, 1 LSB up from 1.0 mA, phase 10 ns              error 10.5 mV
after_freeze  tt       0.9 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 10 ns              peak 68 mV above the 4 LSB step's 48 mV
after_freeze  tt       0.9 V, 8.3 ns, 1 LSB up from 1.0 mA, phase 15 ns              error 10.4 mV
after_freeze  tt       0.9 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 15 ns              peak 68 mV above the 4 LSB step's 58 mV
after_freeze  tt       0.9 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error -13.3 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns               peak 98 mV above the specified step's 94 mV; peak 98 mV above the 4 LSB step's 71 mV
after_freeze  tt       1.0 V, 8.3 ns, 4 LSB down from 1.4 mA, phase 0 ns             peak 152 mV for a small step
after_freeze  tt       1.0 V, 8.3 ns, 8 LSB up from 1.0 mA, phase 0 ns               peak 114 mV above the specified step's 94 mV
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB up from 0.2 mA, phase 0 ns              peak 183 mV above the specified step's 94 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 5 ns               peak 186 mV for a small step; peak 186 mV above the specified step's 78 mV; peak 186 mV above the 4 LSB step's 56 mV
after_freeze  tt       1.0 V, 8.3 ns, 4 LSB down from 1.4 mA, phase 5 ns             peak 148 mV for a small step; peak 148 mV above the 8 LSB step's 148 mV
after_freeze  tt       1.0 V, 8.3 ns, 8 LSB up from 1.0 mA, phase 5 ns               peak 113 mV above the specified step's 78 mV
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB up from 0.2 mA, phase 5 ns              peak 161 mV above the specified step's 78 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 10 ns              peak 186 mV for a small step; peak 186 mV above the specified step's 137 mV; peak 186 mV above the 4 LSB step's 54 mV
after_freeze  tt       1.0 V, 8.3 ns, 4 LSB down from 1.4 mA, phase 10 ns            peak 149 mV for a small step; peak 149 mV above the 8 LSB step's 145 mV
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB up from 0.2 mA, phase 10 ns             peak 244 mV above the specified step's 137 mV
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB down from 1.7 mA, phase 10 ns           peak 308 mV above the specified step's 240 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 15 ns              peak 185 mV for a small step; peak 185 mV above the specified step's 116 mV; peak 185 mV above the 4 LSB step's 69 mV
after_freeze  tt       1.0 V, 8.3 ns, 4 LSB down from 1.4 mA, phase 15 ns            peak 150 mV for a small step
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB up from 0.2 mA, phase 15 ns             peak 214 mV above the specified step's 116 mV
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB down from 1.7 mA, phase 15 ns           peak 302 mV above the specified step's 221 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    peak 118 mV for a small step; peak 118 mV above the 8 LSB step's 99 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB down from 1.2 mA, phase 0 ns, 1 us ramp  not frozen at the end of the hold
after_freeze  tt       1.0 V, 8.3 ns, 8 LSB down from 1.7 mA, phase 0 ns, 1 us ramp  error -7.2 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 4 LSB down from 1.2 mA, phase 0 ns             error 20.9 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 8 LSB down from 1.4 mA, phase 0 ns             peak 177 mV above the specified step's 153 mV; peak 177 mV above the 16 LSB step's 162 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 16 LSB down from 1.8 mA, phase 0 ns            peak 162 mV above the specified step's 153 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB up from 0.2 mA, phase 0 ns              peak 252 mV above the specified step's 136 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB down from 1.8 mA, phase 0 ns            peak 175 mV above the specified step's 153 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 4 LSB down from 1.2 mA, phase 5 ns             error 20.9 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 16 LSB up from 1.0 mA, phase 5 ns              peak 115 mV above the specified step's 114 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 16 LSB down from 1.8 mA, phase 5 ns            peak 162 mV above the specified step's 155 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB up from 0.2 mA, phase 5 ns              peak 216 mV above the specified step's 114 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB down from 1.8 mA, phase 5 ns            peak 174 mV above the specified step's 155 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 4 LSB down from 1.2 mA, phase 10 ns            error 19.6 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 8 LSB down from 1.4 mA, phase 10 ns            peak 177 mV above the specified step's 154 mV; peak 177 mV above the 16 LSB step's 162 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 16 LSB down from 1.8 mA, phase 10 ns           peak 162 mV above the specified step's 154 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB up from 0.2 mA, phase 10 ns             peak 324 mV above the specified step's 179 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB down from 1.8 mA, phase 10 ns           peak 174 mV above the specified step's 154 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 4 LSB down from 1.2 mA, phase 15 ns            error 19.6 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 8 LSB down from 1.4 mA, phase 15 ns            peak 177 mV above the specified step's 154 mV; peak 177 mV above the 16 LSB step's 162 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 16 LSB down from 1.8 mA, phase 15 ns           peak 162 mV above the specified step's 154 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB up from 0.2 mA, phase 15 ns             peak 288 mV above the specified step's 157 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB down from 1.8 mA, phase 15 ns           peak 175 mV above the specified step's 154 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error -5.1 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 0 ns               peak 222 mV above the specified step's 159 mV; peak 222 mV above the 4 LSB step's 85 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 5 ns               peak 222 mV above the specified step's 168 mV; peak 222 mV above the 4 LSB step's 82 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 10 ns              peak 222 mV above the specified step's 150 mV; peak 222 mV above the 4 LSB step's 85 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 15 ns              peak 221 mV above the specified step's 150 mV; peak 221 mV above the 4 LSB step's 88 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 8 LSB up from 1.0 mA, phase 15 ns              peak 151 mV above the specified step's 150 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error 6.9 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 8 LSB up from 1.0 mA, phase 0 ns, 1 us ramp    error 4.7 mV
============  =======  ============================================================  =====================================================================================================================
