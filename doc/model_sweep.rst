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

The sweep took 1156 s of CPU time (578 s on two processes) for 2452 runs.


Summary
-------

The undershoot is that of the 0.2 to 1.2 mA step at its worst sampling phase and recovery the worst over all four steps and phases, both with the corner's own preamp lag. The limit cycle is the largest peak deviation over the estimator window in every start-up and cycle run of the corner, at every supply and lag, with nominal thresholds.

=======  ===============  =============  ==================  ================  ============
Corner   Undershoot (mV)  Recovery (us)  Frozen at need + 1  Limit cycle (mV)  Failing runs
=======  ===============  =============  ==================  ================  ============
ss_cold  243 at 5 ns      2.78           345 of 352          18.2              240
tt       185 at 6 ns      2.55           358 of 375          31.9              190
ff_hot   164 at 7 ns      2.81           339 of 346          33.1              86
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


Slow load changes after freeze
------------------------------

From a freeze at 1 mA (0.2 mA for the specified and full-range changes, and where the change would leave the load range), the load moves by the given change as a linear ramp of 1, 2 or 5 us, is held 3 us after the ramp's end and moves back over the same ramp. The same settled state also takes the change as 5 ns steps, the reference for the ramps. Each cell gives the highest excursion above and the deepest below 0.6 V in mV. On top of the after-freeze rules, no ramp may reach a larger peak than the 5 ns step of its size and direction, and the slow return of the specified change (a 1 mA fall) must not take the output further below 0.6 V than the specified 5 ns step does at the same corner and supply. A star marks a failing event, listed under Failures. Changes that would leave the load range are not run: 16 LSB at ff_hot, 1.0 V, 32 LSB at ff_hot, 1.0 V, 32 LSB at ss_cold, 1.0 V, 32 LSB at tt, 0.9 V, 32 LSB at tt, 1.0 V.

The ramps with the parameters as made. Wakes counts the wakes of each event, in the order of the columns.

=======  ===  =========  =====  =============  =============  =============  =============  =======
Corner   VDD  Change     Event  5 ns (mV)      1 us (mV)      2 us (mV)      5 us (mV)      Wakes
=======  ===  =========  =====  =============  =============  =============  =============  =======
ss_cold  0.8  1 LSB      up     +0 / -8        +0 / -7        +0 / -7        +0 / -5        0 0 0 0
ss_cold  0.8  1 LSB      down   +5 / -4        +5 / -3 *      +5 / -3 *      +4 / -2        0 0 0 0
ss_cold  0.8  2 LSB      up     +1 / -17 *     +1 / -16 *     +1 / -14 *     +1 / -11 *     0 0 0 0
ss_cold  0.8  2 LSB      down   +8 / -10 *     +9 / -9 *      +7 / -9        +6 / -6        0 0 0 0
ss_cold  0.8  4 LSB      up     +0 / -36 *     +0 / -34 *     +0 / -32 *     +0 / -26 *     0 0 0 0
ss_cold  0.8  4 LSB      down   +13 / -23 *    +16 / -21 *    +16 / -20 *    +16 / -14 *    0 0 0 0
ss_cold  0.8  8 LSB      up     +17 / -50      +26 / -48      +5 / -46       +4 / -46       1 1 1 1
ss_cold  0.8  8 LSB      down   +53 / -0 *     +53 / -0 *     +48 / -0 *     +42 / -0 *     0 0 0 0
ss_cold  0.8  16 LSB     up     +12 / -56      +16 / -47      +27 / -47      +4 / -47 *     1 1 1 1
ss_cold  0.8  16 LSB     down   +78 / -37      +70 / -40      +60 / -6       +63 / -47      1 1 1 1
ss_cold  0.8  32 LSB     up     +9 / -92       +5 / -54       +16 / -50      +29 / -47 *    1 1 1 2
ss_cold  0.8  32 LSB     down   +113 / -473    +71 / -18      +71 / -4       +64 / -28 *    1 1 1 1
ss_cold  0.8  specified  up     +36 / -186     +7 / -87       +24 / -68      +62 / -57      1 1 1 1
ss_cold  0.8  specified  down   +175 / -10     +124 / -229 *  +75 / -39      +70 / -31      1 1 1 1
ss_cold  0.8  full       up     +39 / -436     +4 / -172      +14 / -84      +40 / -61      1 1 1 1
ss_cold  0.8  full       down   +183 / -7      +127 / -149    +101 / -38     +71 / -37      1 1 1 1
ss_cold  1.0  1 LSB      up     +3 / -39 *     +3 / -35       +4 / -30       +11 / -19      0 0 0 0
ss_cold  1.0  1 LSB      down   +24 / -5       +21 / -3       +16 / -3       +8 / -1        0 0 0 0
ss_cold  1.0  2 LSB      up     +88 / -59 *    +90 / -50 *    +26 / -47      +5 / -33       1 1 1 0
ss_cold  1.0  2 LSB      down   +58 / -8 *     +57 / -7 *     +55 / -2 *     +49 / -3       0 0 0 0
ss_cold  1.0  4 LSB      up     +52 / -48 *    +90 / -80 *    +90 / -50 *    +26 / -47      1 1 1 1
ss_cold  1.0  4 LSB      down   +92 / -122 *   +77 / -135 *   +98 / -158 *   +63 / -136 *   1 1 1 1
ss_cold  1.0  8 LSB      up     +59 / -96 *    +75 / -46 *    +90 / -80      +91 / -50      1 1 1 2
ss_cold  1.0  8 LSB      down   +163 / -112 *  +95 / -188 *   +74 / -224 *   +175 / -295 *  1 1 1 1
ss_cold  1.0  16 LSB     up     +102 / -149    +71 / -69 *    +90 / -54      +221 / -346 *  1 1 1 2
ss_cold  1.0  16 LSB     down   +328 / -39 *   +213 / -134 *  +84 / -131 *   +178 / -143 *  1 1 1 2
ss_cold  1.0  specified  up     +211 / -364    +72 / -101     +94 / -46 *    +143 / -63     1 1 1 3
ss_cold  1.0  specified  down   +308 / -51 *   +206 / -111 *  +81 / -112     +161 / -106    1 1 1 2
ss_cold  1.0  full       up     +105 / -267 *  +211 / -526 *  +86 / -86      +103 / -70     1 1 1 3
ss_cold  1.0  full       down   +325 / -14 *   +188 / -279 *  +121 / -332 *  +204 / -399 *  1 1 1 2
tt       0.8  1 LSB      up     +0 / -12       +0 / -9        +0 / -8        +0 / -5 *      0 0 0 0
tt       0.8  1 LSB      down   +7 / -3        +7 / -3        +6 / -3        +10 / -2 *     0 0 0 0
tt       0.8  2 LSB      up     +0 / -23 *     +0 / -20 *     +0 / -17 *     +0 / -12       0 0 0 0
tt       0.8  2 LSB      down   +13 / -7       +13 / -6       +11 / -5       +7 / -3        0 0 0 0
tt       0.8  4 LSB      up     +16 / -46      +0 / -43 *     +0 / -40 *     +0 / -25 *     1 0 0 0
tt       0.8  4 LSB      down   +34 / -1 *     +23 / -17 *    +27 / -15 *    +24 / -7       0 0 0 0
tt       0.8  8 LSB      up     +28 / -56      +19 / -46      +5 / -46       +4 / -46       1 1 1 1
tt       0.8  8 LSB      down   +60 / -20      +60 / -20 *    +55 / -0 *     +42 / -3 *     1 1 0 0
tt       0.8  16 LSB     up     +44 / -85      +14 / -46      +19 / -46      +4 / -47       1 1 1 2
tt       0.8  16 LSB     down   +84 / -36      +83 / -325 *   +69 / -15      +68 / -4       1 1 1 1
tt       0.8  32 LSB     up     +11 / -170     +29 / -64      +18 / -62      +32 / -49      1 1 1 3
tt       0.8  32 LSB     down   +166 / -10     +100 / -187 *  +71 / -19      +87 / -11      1 1 1 2
tt       0.8  specified  up     +26 / -154     +26 / -63      +24 / -53      +34 / -49 *    1 1 1 2
tt       0.8  specified  down   +162 / -13     +81 / -140     +78 / -157 *   +94 / -190 *   1 1 1 2
tt       0.8  full       up     +33 / -357     +23 / -95      +40 / -65      +27 / -51      1 1 1 1
tt       0.8  full       down   +180 / -13 *   +113 / -106    +83 / -43 *    +67 / -5       1 1 1 1
tt       0.9  1 LSB      up     +20 / -26 *    +20 / -20      +20 / -15      +20 / -9       0 0 0 0
tt       0.9  1 LSB      down   +20 / -0       +13 / -1       +8 / -1        +4 / -0        0 0 0 0
tt       0.9  2 LSB      up     +68 / -45      +0 / -45 *     +0 / -38 *     +20 / -20      1 0 0 0
tt       0.9  2 LSB      down   +43 / -1       +36 / -6       +43 / -5 *     +35 / -1       0 0 0 0
tt       0.9  4 LSB      up     +40 / -55      +61 / -47 *    +62 / -47 *    +0 / -45 *     1 1 1 0
tt       0.9  4 LSB      down   +66 / -85      +77 / -93 *    +68 / -138 *   +46 / -6       1 1 1 0
tt       0.9  8 LSB      up     +60 / -80      +49 / -49      +61 / -47 *    +17 / -46      1 1 1 2
tt       0.9  8 LSB      down   +105 / -157    +75 / -200 *   +56 / -34      +118 / -198 *  1 1 1 1
tt       0.9  16 LSB     up     +94 / -110     +31 / -53      +49 / -49      +63 / -46      1 1 1 3
tt       0.9  16 LSB     down   +156 / -160    +69 / -66      +77 / -278 *   +127 / -246 *  1 1 1 2
tt       0.9  specified  up     +89 / -127     +67 / -79      +85 / -66      +99 / -48      1 1 1 3
tt       0.9  specified  down   +214 / -20     +117 / -52     +62 / -83      +112 / -138 *  1 1 1 2
tt       0.9  full       up     +44 / -277     +36 / -89      +66 / -59      +84 / -55      1 1 1 3
tt       0.9  full       down   +259 / -13     +162 / -145    +111 / -240    +115 / -459 *  1 1 1 2
tt       1.0  1 LSB      up     +23 / -45      +23 / -34      +23 / -25      +26 / -14      0 0 0 0
tt       1.0  1 LSB      down   +33 / -1       +20 / -0       +11 / -0       +5 / -0        0 0 0 0
tt       1.0  2 LSB      up     +98 / -53      +116 / -67 *   +20 / -46      +24 / -27      1 1 1 0
tt       1.0  2 LSB      down   +61 / -104 *   +66 / -59      +67 / -59      +56 / -0       1 1 1 0
tt       1.0  4 LSB      up     +71 / -63      +262 / -461 *  +116 / -67 *   +24 / -46      1 1 1 1
tt       1.0  4 LSB      down   +96 / -152 *   +85 / -152 *   +105 / -172 *  +68 / -142 *   1 1 1 1
tt       1.0  8 LSB      up     +114 / -69     +95 / -52      +218 / -327 *  +117 / -160 *  1 1 1 2
tt       1.0  8 LSB      down   +152 / -79     +64 / -189 *   +85 / -221 *   +100 / -182 *  1 1 1 2
tt       1.0  16 LSB     up     +151 / -183    +104 / -114    +140 / -105    +163 / -170    1 1 2 3
tt       1.0  16 LSB     down   +296 / -31     +115 / -124    +92 / -192     +85 / -224     1 1 1 3
tt       1.0  specified  up     +65 / -94      +131 / -98 *   +152 / -48 *   +166 / -136 *  1 1 2 3
tt       1.0  specified  down   +242 / -35     +179 / -138 *  +61 / -60      +184 / -121 *  1 1 1 2
tt       1.0  full       up     +72 / -242     +99 / -90      +130 / -88     +162 / -81     1 1 1 3
tt       1.0  full       down   +323 / -15     +139 / -192    +187 / -328 *  +83 / -299     1 1 1 3
ff_hot   0.8  1 LSB      up     +0 / -13       +0 / -8        +0 / -5        +0 / -3        0 0 0 0
ff_hot   0.8  1 LSB      down   +11 / -1       +8 / -1        +5 / -1        +2 / -1        0 0 0 0
ff_hot   0.8  2 LSB      up     +7 / -26       +7 / -18       +7 / -13       +7 / -9        0 0 0 0
ff_hot   0.8  2 LSB      down   +20 / -3       +20 / -2       +20 / -1       +20 / -1 *     0 0 0 0
ff_hot   0.8  4 LSB      up     +22 / -45      +0 / -42 *     +0 / -39 *     +7 / -22       1 0 0 0
ff_hot   0.8  4 LSB      down   +49 / -0 *     +31 / -10      +40 / -8 *     +29 / -3       0 0 0 0
ff_hot   0.8  8 LSB      up     +8 / -62       +33 / -46      +6 / -46       +6 / -46       1 1 1 1
ff_hot   0.8  8 LSB      down   +71 / -177     +77 / -38      +61 / -42      +50 / -1 *     1 1 1 0
ff_hot   0.8  16 LSB     up     +10 / -76      +31 / -52      +33 / -46 *    +5 / -46       1 1 1 2
ff_hot   0.8  16 LSB     down   +96 / -162     +86 / -29      +87 / -231 *   +62 / -21 *    1 1 1 1
ff_hot   0.8  32 LSB     up     +54 / -252     +32 / -79      +39 / -66      +62 / -48      1 1 1 3
ff_hot   0.8  32 LSB     down   +174 / -11     +98 / -36      +86 / -30      +96 / -37      1 1 1 2
ff_hot   0.8  specified  up     +50 / -136     +44 / -65      +51 / -51      +67 / -47      1 1 1 3
ff_hot   0.8  specified  down   +153 / -14     +89 / -90      +92 / -87      +93 / -133     1 1 1 2
ff_hot   0.8  full       up     +14 / -294     +22 / -58      +43 / -60      +61 / -47      1 1 1 3
ff_hot   0.8  full       down   +178 / -14     +105 / -80     +84 / -25      +95 / -91      1 1 1 2
ff_hot   1.0  1 LSB      up     +0 / -43       +0 / -22       +0 / -13       +0 / -6        0 0 0 0
ff_hot   1.0  1 LSB      down   +46 / -1       +23 / -1       +13 / -1       +5 / -1        0 0 0 0
ff_hot   1.0  2 LSB      up     +137 / -222    +149 / -213    +21 / -45      +27 / -24      1 1 1 0
ff_hot   1.0  2 LSB      down   +86 / -97      +61 / -57      +58 / -63      +27 / -1 *     1 1 1 0
ff_hot   1.0  4 LSB      up     +80 / -85      +153 / -226 *  +148 / -220 *  +32 / -47      1 1 1 1
ff_hot   1.0  4 LSB      down   +115 / -144    +67 / -134     +60 / -54      +57 / -63      1 1 1 1
ff_hot   1.0  8 LSB      up     +156 / -94     +223 / -523 *  +153 / -226 *  +145 / -228 *  1 1 1 2
ff_hot   1.0  8 LSB      down   +179 / -53     +70 / -210 *   +56 / -68 *    +60 / -57      1 1 1 2
ff_hot   1.0  specified  up     +159 / -102    +165 / -78 *   +187 / -196 *  +197 / -206 *  1 1 2 3
ff_hot   1.0  specified  down   +211 / -34     +206 / -97     +132 / -202 *  +64 / -84      1 1 1 2
ff_hot   1.0  full       up     +215 / -230    +140 / -120    +174 / -58     +193 / -239 *  1 1 2 3
ff_hot   1.0  full       down   +323 / -21     +79 / -185     +142 / -215    +97 / -89      1 1 2 3
=======  ===  =========  =====  =============  =============  =============  =============  =======

The ramps with every corner's upper tap lagging VOUT by 2 ns. Wakes counts the wakes of each event, in the order of the columns.

=======  ===  =========  =====  =============  =============  ============  =============  =======
Corner   VDD  Change     Event  5 ns (mV)      1 us (mV)      2 us (mV)     5 us (mV)      Wakes
=======  ===  =========  =====  =============  =============  ============  =============  =======
ss_cold  0.8  1 LSB      up     +0 / -8        +0 / -7        +0 / -7       +0 / -5        0 0 0 0
ss_cold  0.8  1 LSB      down   +5 / -4        +5 / -3 *      +5 / -3 *     +4 / -2        0 0 0 0
ss_cold  0.8  2 LSB      up     +0 / -17 *     +0 / -16 *     +0 / -14 *    +0 / -11 *     0 0 0 0
ss_cold  0.8  2 LSB      down   +8 / -10 *     +9 / -9 *      +7 / -9       +6 / -6        0 0 0 0
ss_cold  0.8  4 LSB      up     +0 / -36 *     +0 / -34 *     +0 / -32 *    +0 / -26 *     0 0 0 0
ss_cold  0.8  4 LSB      down   +13 / -23 *    +16 / -21 *    +16 / -20 *   +16 / -14 *    0 0 0 0
ss_cold  0.8  8 LSB      up     +17 / -49      +26 / -48      +6 / -46      +5 / -46       1 1 1 1
ss_cold  0.8  8 LSB      down   +53 / -0 *     +53 / -0 *     +48 / -0 *    +42 / -0 *     0 0 0 0
ss_cold  0.8  16 LSB     up     +12 / -56      +16 / -47      +27 / -46     +4 / -47 *     1 1 1 1
ss_cold  0.8  16 LSB     down   +77 / -22      +68 / -22      +60 / -8      +62 / -30      1 1 1 1
ss_cold  0.8  32 LSB     up     +9 / -93       +5 / -54       +16 / -50     +30 / -48 *    1 1 1 2
ss_cold  0.8  32 LSB     down   +102 / -6      +68 / -5       +68 / -5      +62 / -21 *    1 1 1 1
ss_cold  0.8  specified  up     +36 / -186     +7 / -87       +24 / -68     +61 / -51      1 1 1 1
ss_cold  0.8  specified  down   +162 / -16     +82 / -18      +70 / -30     +67 / -12      1 1 1 1
ss_cold  0.8  full       up     +39 / -436     +4 / -172      +6 / -73      +40 / -61      1 1 1 1
ss_cold  0.8  full       down   +182 / -9      +133 / -58     +74 / -7      +68 / -7       1 1 1 1
ss_cold  1.0  1 LSB      up     +3 / -39 *     +3 / -35       +4 / -30      +11 / -19      0 0 0 0
ss_cold  1.0  1 LSB      down   +24 / -5       +21 / -3       +16 / -3      +8 / -1        0 0 0 0
ss_cold  1.0  2 LSB      up     +69 / -47 *    +79 / -47 *    +26 / -47 *   +5 / -33       1 1 1 0
ss_cold  1.0  2 LSB      down   +58 / -69 *    +57 / -69 *    +55 / -4 *    +49 / -3       1 1 0 0
ss_cold  1.0  4 LSB      up     +52 / -48 *    +73 / -47 *    +79 / -47 *   +26 / -47      1 1 1 1
ss_cold  1.0  4 LSB      down   +71 / -73      +73 / -40 *    +86 / -73 *   +63 / -51      1 1 1 1
ss_cold  1.0  8 LSB      up     +59 / -96 *    +64 / -46 *    +73 / -47 *   +80 / -47      1 1 1 2
ss_cold  1.0  8 LSB      down   +100 / -124 *  +95 / -165 *   +77 / -32     +84 / -128 *   1 1 1 2
ss_cold  1.0  16 LSB     up     +102 / -149 *  +66 / -63 *    +78 / -59     +84 / -51      1 1 1 3
ss_cold  1.0  16 LSB     down   +241 / -37     +108 / -101 *  +79 / -36 *   +104 / -58     1 1 1 2
ss_cold  1.0  specified  up     +145 / -121    +67 / -69      +83 / -49     +85 / -47      1 1 2 3
ss_cold  1.0  specified  down   +215 / -48 *   +93 / -71 *    +79 / -36     +127 / -66     1 1 1 2
ss_cold  1.0  full       up     +105 / -267    +153 / -125 *  +79 / -66     +89 / -48 *    1 1 1 4
ss_cold  1.0  full       down   +291 / -15 *   +109 / -104    +83 / -11     +79 / -45      1 1 1 3
tt       0.8  1 LSB      up     +0 / -12       +0 / -9        +0 / -8       +0 / -5 *      0 0 0 0
tt       0.8  1 LSB      down   +7 / -3        +7 / -3        +6 / -3       +10 / -2 *     0 0 0 0
tt       0.8  2 LSB      up     +0 / -23 *     +0 / -20 *     +0 / -17 *    +0 / -12       0 0 0 0
tt       0.8  2 LSB      down   +13 / -7       +13 / -6       +11 / -5      +7 / -3        0 0 0 0
tt       0.8  4 LSB      up     +16 / -46      +0 / -43 *     +0 / -40 *    +0 / -25 *     1 0 0 0
tt       0.8  4 LSB      down   +34 / -1 *     +23 / -17 *    +27 / -15 *   +24 / -7       0 0 0 0
tt       0.8  8 LSB      up     +28 / -56      +19 / -46      +5 / -46      +4 / -46       1 1 1 1
tt       0.8  8 LSB      down   +55 / -14      +60 / -22 *    +55 / -0 *    +42 / -3 *     1 1 0 0
tt       0.8  16 LSB     up     +44 / -85      +11 / -49      +19 / -46     +5 / -47       1 1 1 2
tt       0.8  16 LSB     down   +82 / -37      +83 / -13 *    +69 / -13     +67 / -4       1 1 1 1
tt       0.8  32 LSB     up     +11 / -170     +29 / -64      +18 / -62     +32 / -49      1 1 1 3
tt       0.8  32 LSB     down   +162 / -12     +77 / -26      +68 / -11     +77 / -52      1 1 1 2
tt       0.8  specified  up     +26 / -154     +26 / -63      +24 / -53     +34 / -49 *    1 1 1 2
tt       0.8  specified  down   +158 / -25     +74 / -14      +82 / -12     +76 / -46      1 1 1 2
tt       0.8  full       up     +33 / -357     +23 / -95      +40 / -65     +27 / -51      1 1 1 1
tt       0.8  full       down   +178 / -15     +81 / -12      +70 / -26     +65 / -14      1 1 1 1
tt       0.9  1 LSB      up     +20 / -26 *    +20 / -20      +20 / -15     +20 / -9       0 0 0 0
tt       0.9  1 LSB      down   +20 / -0       +13 / -1       +8 / -1       +4 / -0        0 0 0 0
tt       0.9  2 LSB      up     +64 / -45      +0 / -45 *     +0 / -38 *    +20 / -20      1 0 0 0
tt       0.9  2 LSB      down   +43 / -0       +36 / -6       +43 / -5 *    +35 / -1       0 0 0 0
tt       0.9  4 LSB      up     +40 / -55      +58 / -47 *    +59 / -47 *   +0 / -45 *     1 1 1 0
tt       0.9  4 LSB      down   +64 / -92      +77 / -93 *    +68 / -36     +46 / -6       1 1 1 0
tt       0.9  8 LSB      up     +60 / -80      +49 / -49      +58 / -47 *   +12 / -47      1 1 1 2
tt       0.9  8 LSB      down   +99 / -28      +71 / -11      +55 / -20     +116 / -201 *  1 1 1 1
tt       0.9  16 LSB     up     +94 / -110     +31 / -55      +49 / -49     +59 / -47      1 1 1 3
tt       0.9  16 LSB     down   +150 / -164    +61 / -27      +74 / -7      +80 / -138     1 1 1 2
tt       0.9  specified  up     +89 / -127     +64 / -68      +67 / -49     +84 / -49      1 1 1 3
tt       0.9  specified  down   +200 / -30     +81 / -70      +72 / -47     +97 / -51      1 1 2 2
tt       0.9  full       up     +44 / -277     +36 / -89      +62 / -66     +74 / -51      1 1 1 3
tt       0.9  full       down   +246 / -22     +90 / -165     +77 / -14     +87 / -59      1 1 1 3
tt       1.0  1 LSB      up     +23 / -45      +23 / -34      +23 / -25     +26 / -14      0 0 0 0
tt       1.0  1 LSB      down   +33 / -1       +20 / -0       +11 / -0      +5 / -0        0 0 0 0
tt       1.0  2 LSB      up     +86 / -53      +104 / -46 *   +15 / -46     +24 / -27      1 1 1 0
tt       1.0  2 LSB      down   +60 / -72      +66 / -57      +67 / -103 *  +56 / -0       1 1 1 0
tt       1.0  4 LSB      up     +71 / -63      +100 / -47 *   +103 / -47 *  +25 / -46      1 1 1 2
tt       1.0  4 LSB      down   +88 / -159 *   +83 / -66      +90 / -186 *  +68 / -94      1 1 1 1
tt       1.0  8 LSB      up     +114 / -69     +86 / -52      +100 / -47    +104 / -46     1 1 2 3
tt       1.0  8 LSB      down   +135 / -91     +72 / -42      +83 / -56     +87 / -191 *   1 1 1 2
tt       1.0  16 LSB     up     +151 / -183    +91 / -73      +122 / -48    +144 / -71     1 1 1 3
tt       1.0  16 LSB     down   +256 / -35     +98 / -24      +87 / -42     +87 / -64 *    1 1 1 3
tt       1.0  specified  up     +65 / -94      +104 / -65 *   +132 / -57 *  +146 / -49 *   1 1 2 3
tt       1.0  specified  down   +224 / -36     +80 / -36      +69 / -64     +87 / -49      1 1 2 2
tt       1.0  full       up     +72 / -242     +88 / -87      +115 / -50    +142 / -62 *   1 1 1 3
tt       1.0  full       down   +289 / -26     +81 / -210     +64 / -26     +80 / -63      1 1 1 3
ff_hot   0.8  1 LSB      up     +0 / -13       +0 / -8        +0 / -5       +0 / -3        0 0 0 0
ff_hot   0.8  1 LSB      down   +11 / -1       +8 / -1        +5 / -1       +2 / -1        0 0 0 0
ff_hot   0.8  2 LSB      up     +7 / -26       +7 / -18       +7 / -13      +7 / -9        0 0 0 0
ff_hot   0.8  2 LSB      down   +20 / -3       +20 / -2       +20 / -1      +20 / -1 *     0 0 0 0
ff_hot   0.8  4 LSB      up     +22 / -45      +0 / -42 *     +0 / -39 *    +7 / -22       1 0 0 0
ff_hot   0.8  4 LSB      down   +49 / -0 *     +31 / -10      +40 / -8 *    +29 / -3       0 0 0 0
ff_hot   0.8  8 LSB      up     +8 / -62       +33 / -46      +5 / -46      +5 / -46       1 1 1 1
ff_hot   0.8  8 LSB      down   +62 / -33      +74 / -39 *    +61 / -43     +50 / -1 *     1 1 1 0
ff_hot   0.8  16 LSB     up     +10 / -76      +31 / -52      +33 / -46     +6 / -47       1 1 1 2
ff_hot   0.8  16 LSB     down   +94 / -163     +84 / -33      +67 / -31     +68 / -36      1 1 1 1
ff_hot   0.8  32 LSB     up     +54 / -252     +32 / -79      +39 / -66     +58 / -48      1 1 1 3
ff_hot   0.8  32 LSB     down   +171 / -19     +71 / -15      +84 / -34     +80 / -16      1 1 1 2
ff_hot   0.8  specified  up     +50 / -136     +44 / -65      +51 / -51     +62 / -47      1 1 1 3
ff_hot   0.8  specified  down   +153 / -64     +83 / -25      +92 / -30     +79 / -84      1 1 1 2
ff_hot   0.8  full       up     +14 / -294     +22 / -64      +43 / -60     +58 / -47      1 1 1 3
ff_hot   0.8  full       down   +176 / -13     +78 / -34      +82 / -29     +85 / -20      1 1 1 2
ff_hot   1.0  1 LSB      up     +0 / -43       +0 / -22       +0 / -13      +0 / -6        0 0 0 0
ff_hot   1.0  1 LSB      down   +46 / -1       +23 / -1       +13 / -1      +5 / -1        0 0 0 0
ff_hot   1.0  2 LSB      up     +137 / -57     +148 / -47 *   +21 / -46     +27 / -24      1 1 1 0
ff_hot   1.0  2 LSB      down   +68 / -46      +59 / -60      +57 / -65     +27 / -1 *     1 1 1 0
ff_hot   1.0  4 LSB      up     +75 / -85      +153 / -48 *   +149 / -46 *  +33 / -46      1 1 1 1
ff_hot   1.0  4 LSB      down   +98 / -159     +64 / -46      +58 / -60     +56 / -64      1 1 1 1
ff_hot   1.0  8 LSB      up     +184 / -94     +141 / -52     +153 / -52    +145 / -47     1 1 2 2
ff_hot   1.0  8 LSB      down   +179 / -53     +72 / -68      +62 / -42 *   +59 / -59      1 1 1 2
ff_hot   1.0  specified  up     +159 / -102    +165 / -52 *   +187 / -81 *  +197 / -72 *   1 1 2 3
ff_hot   1.0  specified  down   +211 / -34     +71 / -55      +139 / -60    +66 / -63      1 1 2 2
ff_hot   1.0  full       up     +255 / -260    +140 / -120    +174 / -56    +193 / -232    1 1 2 3
ff_hot   1.0  full       down   +292 / -22     +75 / -52      +144 / -35    +64 / -54      1 1 2 3
=======  ===  =========  =====  =============  =============  ============  =============  =======


Slow fall candidates
--------------------

The slow return of the specified change at ss_cold and of a four-LSB change at tt, each at the corner's own supply, with one candidate changed at a time. The upper tap at 2 ns replaces each corner's tap lag of 28.6 ns at ss_cold, 25.5 ns at tt, 23.1 ns at ff_hot. The sink held at the wake keeps the sink's current with its gate held from the wake to the next freeze, in place of parking it, while a window move still parks it. SLEW 8 at the wake is set after the freeze, so that only the wake's moves change (first move 4 LSB, growth to 8 LSB). The up column is the 5 ns rise, the reference for the fall. Cells as above, in mV.

The return of the specified change at ss_cold, 0.8 V.

=========================  ============  =============  =============  ===========  ===========  ==============
Candidate                  Up, 5 ns      Down, 5 ns     Down, 1 us     Down, 2 us   Down, 5 us   Failing events
=========================  ============  =============  =============  ===========  ===========  ==============
as made                    +36 / -186    +175 / -10     +124 / -229 *  +75 / -39    +70 / -31    1
upper tap 2 ns             +36 / -186    +162 / -16     +82 / -18      +70 / -30    +67 / -12    0
sink held at the wake      +33 / -188 *  +152 / -125 *  +92 / -44 *    +75 / -22 *  +64 / -50 *  7
SLEW 8 at the wake         +5 / -263     +175 / -9      +86 / -11      +79 / -31    +70 / -4     0
upper tap 2 ns, sink held  +33 / -188 *  +146 / -67 *   +75 / -27 *    +64 / -32 *  +63 / -8     7
=========================  ============  =============  =============  ===========  ===========  ==============

The return of the 4 LSB change at tt, 0.9 V.

=========================  =========  =============  ============  ============  ==========  ==============
Candidate                  Up, 5 ns   Down, 5 ns     Down, 1 us    Down, 2 us    Down, 5 us  Failing events
=========================  =========  =============  ============  ============  ==========  ==============
as made                    +40 / -55  +66 / -85      +77 / -93 *   +68 / -138 *  +46 / -6    5
upper tap 2 ns             +40 / -55  +64 / -92      +77 / -93 *   +68 / -36     +46 / -6    4
sink held at the wake      +29 / -55  +118 / -201 *  +86 / -104 *  +79 / -165 *  +46 / -6    4
SLEW 8 at the wake         +35 / -55  +66 / -255 *   +94 / -300 *  +68 / -17     +46 / -6    3
upper tap 2 ns, sink held  +29 / -55  +62 / -37 *    +77 / -81 *   +59 / -57     +46 / -6    3
=========================  =========  =============  ============  ============  ==========  ==============


Warm start
----------

RESUME at the code that holds 0.2 mA plus one LSB, onto an output at rest at 0.6 V with the comparators settled there, puts the controller straight into the frozen state with the sink released at its park current. The 0.2 to 1.2 mA step with 5 ns edges follows 0.1, 0.5 or 1 us later, at the sampling phases 0, 5, 10, 15 ns after that delay, and is judged as a load step. Before the step the output must be within 1 mV of 0.6 V, the sink inside its window and the controller still frozen. The last column but two compares the same step from a frozen state reached from reset (Load steps, worst of 20 phases).

=======  ====  ==========  ========================  =================  ===============  ===============  =============  ===========  ==============
Corner   Code  Delay (us)  VOUT - 0.6 V before (mV)  Sink before (LSB)  Undershoot (mV)  From reset (mV)  Recovery (us)  Code - need  Failing phases
=======  ====  ==========  ========================  =================  ===============  ===============  =============  ===========  ==============
ss_cold  11    0.1         +1.22 to +1.36            1.52 to 1.53       242 at 5 ns      243              0.48           +1           4
ss_cold  11    0.5         +2.60 to +2.60            1.59 to 1.59       241 at 5 ns      243              0.48           +1           4
ss_cold  11    1.0         +1.88 to +1.91            1.62 to 1.62       241 at 5 ns      243              1.63           +1           4
tt       5     0.1         +3.12 to +3.43            1.54 to 1.54       186 at 5 ns      185              2.55           +1, +2       4
tt       5     0.5         +3.65 to +3.78            1.64 to 1.64       186 at 5 ns      185              2.55           +1, +2       4
tt       5     1.0         +0.28 to +0.32            1.65 to 1.65       169 at 10 ns     185              2.55           +1, +2       1
ff_hot   3     0.1         -7.76 to -7.15            1.43 to 1.44       158 at 10 ns     164              2.15           +1           4
ff_hot   3     0.5         -3.16 to -2.78            1.32 to 1.32       152 at 10 ns     164              2.15           +1           4
ff_hot   3     1.0         +0.97 to +1.03            1.35 to 1.35       149 at 10 ns     164              2.15           +1           2
=======  ====  ==========  ========================  =================  ===============  ===============  =============  ===========  ==============

RESUME onto a discharged output, at the code that holds the load plus one LSB, must act as an ordinary wake: the first sample below the zone wakes the controller, which must freeze once more at need + 1 and settle within 6 us of the resume.

=======  =========  ====  =====  =======  =============  ===========  ==========  ======
Corner   Load (mA)  Code  Wakes  Freezes  Settling (us)  Code / need  Error (mV)  Result
=======  =========  ====  =====  =======  =============  ===========  ==========  ======
ss_cold  0.2        11    1      1        1.15           11 / 10      0.06        pass
ss_cold  1.0        48    1      1        1.41           48 / 47      0.45        pass
ss_cold  2.0        94    1      1        0.59           94 / 93      0.27        pass
tt       0.2        5     1      1        2.55           5 / 4        0.05        pass
tt       1.0        18    1      1        2.11           18 / 17      -0.06       pass
tt       2.0        35    1      1        1.99           35 / 34      0.12        pass
ff_hot   0.2        3     1      1        2.80           3 / 2        -0.09       pass
ff_hot   1.0        10    1      1        2.27           10 / 9       0.17        pass
ff_hot   2.0        18    1      1        1.90           18 / 17      0.09        pass
=======  =========  ====  =====  =======  =============  ===========  ==========  ======


Slew setting
------------

SLEW sets the coarse loop's largest move, 8, 16, 32, 64 or 128 LSB a clock, the search's first step after reset and, halved, a wake's first move. Each setting runs from reset at every corner and supply: the 0.2 to 1.2 mA step and its release, and the 0.2 to 2 mA step and its release, each at 20 sampling phases with the corner's own preamp lag, and the after-freeze sweep (from a freeze, the changes of 1 to 32 LSB and the specified and full-range changes with 5 ns edges at the phases 0, 5, 10, 15 ns), judged as in the sections above. The step columns give the worst phase's undershoot of a rise and overshoot of the release, in mV, with a star where a phase fails. Recovery is the slowest and the error the largest of the four steps at every phase. The small-change column is the largest peak of the after-freeze changes of 1 to 4 LSB.

Every case at SLEW 16 repeats a case of the default sweep with the same seed where the default sweep has it (the load steps at each corner's own supply and the whole after-freeze sweep): 648 runs compared, 0 differing. The SLEW sweep took 3201 s of CPU time (1605 s on two processes) for 7740 runs, the load steps with the upper tap at 2 ns included.

=======  ===  ====  ================  ===============  ==============  =============  =============  ==========  ====================  ====================
Corner   VDD  SLEW  0.2 to 1.2 under  1.2 to 0.2 over  0.2 to 2 under  2 to 0.2 over  Recovery (us)  Error (mV)  1 to 4 LSB peak (mV)  After freeze failing
=======  ===  ====  ================  ===============  ==============  =============  =============  ==========  ====================  ====================
ss_cold  0.8  8     316 *             175              543 *           186            1.72           0.50        36                    20 of 64
ss_cold  0.8  16    243               175              502 *           186            2.78           0.43        36                    24 of 64
ss_cold  0.8  32    199               175              384 *           186            2.14           0.44        36                    24 of 64
ss_cold  0.8  64    166               175              323 *           186            2.68           0.63        36                    22 of 64
ss_cold  0.8  128   258               175              261             186            2.74           0.36        36                    27 of 64
ss_cold  1.0  8     204               310 *            431 *           367 *          3.92           2.20        337                   44 of 56
ss_cold  1.0  16    372 *             311 *            340 *           367 *          3.80           1.85        259                   44 of 56
ss_cold  1.0  32    304 *             310 *            288 *           367 *          3.87           2.35        382                   48 of 56
ss_cold  1.0  64    314 *             310 *            251 *           367 *          3.96           2.15        501                   44 of 56
ss_cold  1.0  128   339 *             340 *            520 *           367 *          4.34           3.32        494                   45 of 56
tt       0.8  8     265               166 *            527 *           185 *          3.15           0.57        46                    28 of 64
tt       0.8  16    215               162 *            432 *           185 *          3.02           0.58        46                    21 of 64
tt       0.8  32    181               156 *            350 *           185 *          3.17           0.48        46                    26 of 64
tt       0.8  64    161               154 *            279             185 *          3.56           0.60        92                    33 of 64
tt       0.8  128   186               154 *            259             185 *          3.16           0.50        117                   35 of 64
tt       0.9  8     213               224              449 *           276            2.60           0.49        254                   17 of 56
tt       0.9  16    185               216              363 *           276            2.55           0.52        85                    9 of 56
tt       0.9  32    158               201              305 *           276            2.63           0.53        115                   13 of 56
tt       0.9  64    217               202              263             276            2.93           0.68        178                   25 of 56
tt       0.9  128   296 *             260              367 *           276            3.22           0.87        221                   24 of 56
tt       1.0  8     345 *             261              385 *           345 *          none           188.69      211                   14 of 56
tt       1.0  16    154 *             243              325 *           333            2.85           0.28        186                   16 of 56
tt       1.0  32    366 *             231              258             313            none           208.66      363                   22 of 56
tt       1.0  64    359 *             313 *            456 *           311            none           80.13       354                   36 of 56
tt       1.0  128   357 *             369 *            456 *           369 *          none           49.53       463                   38 of 56
ff_hot   0.8  8     220               169              498 *           180            2.56           0.25        49                    16 of 64
ff_hot   0.8  16    192               169              377 *           178            2.43           0.26        49                    20 of 64
ff_hot   0.8  32    163               169              315 *           173            2.48           0.24        68                    24 of 64
ff_hot   0.8  64    167               169              271             167            2.45           0.26        92                    24 of 64
ff_hot   0.8  128   219               175 *            271             175 *          2.75           0.40        141                   20 of 64
ff_hot   1.0  8     288               309 *            376 *           341            2.81           0.20        217                   3 of 48
ff_hot   1.0  16    164               235              312 *           330            2.81           0.20        222                   5 of 48
ff_hot   1.0  32    251 *             235              273             313            none           45.50       214                   11 of 48
ff_hot   1.0  64    278 *             329              464 *           329            none           46.11       280                   16 of 48
ff_hot   1.0  128   252               384 *            523 *           384 *          3.22           0.20        349                   19 of 48
=======  ===  ====  ================  ===============  ==============  =============  =============  ==========  ====================  ====================

The same load steps with every corner's upper tap lagging VOUT by 2 ns (Slow fall candidates), in mV, with the failing phases of all four steps listed below.

=======  ===  ====  ================  ===============  ==============  =============  =============  ==========  ==============
Corner   VDD  SLEW  0.2 to 1.2 under  1.2 to 0.2 over  0.2 to 2 under  2 to 0.2 over  Recovery (us)  Error (mV)  Failing phases
=======  ===  ====  ================  ===============  ==============  =============  =============  ==========  ==============
ss_cold  0.8  8     312 *             169              544 *           185            2.71           0.46        24
ss_cold  0.8  16    243               163              502 *           183            2.22           0.47        20
ss_cold  0.8  32    203               158              391 *           180            2.57           0.47        14
ss_cold  0.8  64    162               149              330 *           176            2.55           0.47        5
ss_cold  0.8  128   156               147              254             169            1.87           0.42        0
ss_cold  1.0  8     204               243 *            431 *           342 *          3.65           2.11        45
ss_cold  1.0  16    179               222 *            340 *           322 *          3.57           1.80        43
ss_cold  1.0  32    158               196 *            288 *           304 *          3.95           1.83        34
ss_cold  1.0  64    154 *             212 *            443 *           287 *          none           152.93      57
ss_cold  1.0  128   258               340 *            520 *           340 *          4.30           2.08        26
tt       0.8  8     265               164              527 *           182            2.93           0.56        20
tt       0.8  16    215               159 *            432 *           180 *          2.80           0.56        40
tt       0.8  32    181               153 *            350 *           177 *          3.07           0.46        13
tt       0.8  64    158               147 *            278             170 *          3.45           0.62        8
tt       0.8  128   161               150 *            259             170 *          3.12           0.50        34
tt       0.9  8     213               217              449 *           267            2.54           0.51        20
tt       0.9  16    185               206              363 *           258            2.53           0.50        9
tt       0.9  32    158               186              305 *           248            2.51           0.50        1
tt       0.9  64    158               186              263             234            2.72           0.58        0
tt       0.9  128   284 *             260              367 *           260            3.03           0.74        28
tt       1.0  8     190 *             240              385 *           336            2.67           0.29        15
tt       1.0  16    154 *             219              325 *           319            2.62           0.28        13
tt       1.0  32    158               204              258             295            2.85           0.32        0
tt       1.0  64    154 *             273              258             288            2.90           0.27        16
tt       1.0  128   154 *             369 *            397 *           369 *          3.10           0.31        47
ff_hot   0.8  8     220               158              474 *           179            2.39           0.28        20
ff_hot   0.8  16    192               153 *            377 *           177            2.55           0.40        14
ff_hot   0.8  32    163               141 *            315 *           173            2.43           0.39        5
ff_hot   0.8  64    163               141              271             167 *          2.60           0.41        17
ff_hot   0.8  128   163               176 *            271             176 *          2.63           0.39        20
ff_hot   1.0  8     188               243              376 *           332            2.58           0.20        9
ff_hot   1.0  16    164               215              312 *           319            2.63           0.20        2
ff_hot   1.0  32    164               210              273             295            2.69           0.20        0
ff_hot   1.0  64    164               329              301 *           329            2.86           0.20        1
ff_hot   1.0  128   164               384 *            273             384 *          3.12           0.20        28
=======  ===  ====  ================  ===============  ==============  =============  =============  ==========  ==============

2451 of 7740 runs of the SLEW sweep fail. Each row is one case over its sampling phases, with the failures of its phase that fails on the most counts; the record ``build/model/sweep_slew.json`` holds every run.

====  =======  ===  =============================  ==============  ==================================================================================================================================================================================
SLEW  Corner   VDD  Case                           Failing phases  Failures
====  =======  ===  =============================  ==============  ==================================================================================================================================================================================
8     ss_cold  0.8  0.2 to 1.2 mA                  5 of 20         at 5 ns: undershoot 316 mV
8     ss_cold  0.8  0.2 to 2.0 mA                  20 of 20        at 0 ns: undershoot 535 mV
16    ss_cold  0.8  0.2 to 2.0 mA                  20 of 20        at 0 ns: undershoot 436 mV
32    ss_cold  0.8  0.2 to 2.0 mA                  13 of 20        at 0 ns: undershoot 316 mV
64    ss_cold  0.8  0.2 to 2.0 mA                  4 of 20         at 10 ns: undershoot 323 mV
8     ss_cold  0.8  2 LSB up after freeze          4 of 4          at 0 ns: error -9.9 mV
8     ss_cold  0.8  2 LSB down after freeze        4 of 4          at 0 ns: error 5.2 mV
16    ss_cold  0.8  2 LSB up after freeze          4 of 4          at 0 ns: error -9.9 mV
16    ss_cold  0.8  2 LSB down after freeze        4 of 4          at 0 ns: error 5.3 mV
32    ss_cold  0.8  2 LSB up after freeze          4 of 4          at 0 ns: error -9.9 mV
32    ss_cold  0.8  2 LSB down after freeze        4 of 4          at 0 ns: error 5.3 mV
64    ss_cold  0.8  2 LSB up after freeze          4 of 4          at 0 ns: error -9.9 mV
64    ss_cold  0.8  2 LSB down after freeze        4 of 4          at 0 ns: error 5.3 mV
128   ss_cold  0.8  2 LSB up after freeze          4 of 4          at 0 ns: error -9.9 mV
128   ss_cold  0.8  2 LSB down after freeze        4 of 4          at 0 ns: error 5.3 mV
8     ss_cold  0.8  4 LSB up after freeze          4 of 4          at 0 ns: error -23.1 mV
8     ss_cold  0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 6.7 mV
16    ss_cold  0.8  4 LSB up after freeze          4 of 4          at 0 ns: error -23.0 mV
16    ss_cold  0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 6.8 mV
32    ss_cold  0.8  4 LSB up after freeze          4 of 4          at 0 ns: error -23.0 mV
32    ss_cold  0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 6.8 mV
64    ss_cold  0.8  4 LSB up after freeze          4 of 4          at 0 ns: error -23.0 mV
64    ss_cold  0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 6.8 mV
128   ss_cold  0.8  4 LSB up after freeze          4 of 4          at 0 ns: error -23.0 mV
128   ss_cold  0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 6.8 mV
8     ss_cold  0.8  8 LSB down after freeze        4 of 4          at 0 ns: sink 3.38 LSB; error 34.4 mV
16    ss_cold  0.8  8 LSB down after freeze        4 of 4          at 0 ns: sink 3.33 LSB; error 34.7 mV
32    ss_cold  0.8  8 LSB down after freeze        4 of 4          at 0 ns: sink 3.38 LSB; error 34.4 mV
64    ss_cold  0.8  8 LSB up after freeze          2 of 4          at 0 ns: peak 55 mV above the 16 LSB step's 54 mV
64    ss_cold  0.8  8 LSB down after freeze        4 of 4          at 0 ns: sink 3.33 LSB; error 34.7 mV
128   ss_cold  0.8  8 LSB up after freeze          4 of 4          at 0 ns: peak 111 mV above the 16 LSB step's 93 mV
128   ss_cold  0.8  8 LSB down after freeze        4 of 4          at 0 ns: sink 3.33 LSB; error 34.7 mV
128   ss_cold  0.8  16 LSB up after freeze         3 of 4          at 0 ns: peak 93 mV above the 32 LSB step's 63 mV
16    ss_cold  0.8  32 LSB down after freeze       4 of 4          at 0 ns: peak 472 mV above the specified step's 175 mV
32    ss_cold  0.8  32 LSB down after freeze       4 of 4          at 0 ns: peak 235 mV above the specified step's 175 mV
16    ss_cold  1.0  0.2 to 1.2 mA                  20 of 20        at 0 ns: undershoot 364 mV
32    ss_cold  1.0  0.2 to 1.2 mA                  1 of 20         at 5 ns: undershoot 304 mV
64    ss_cold  1.0  0.2 to 1.2 mA                  20 of 20        at 0 ns: undershoot 311 mV
128   ss_cold  1.0  0.2 to 1.2 mA                  15 of 20        at 5 ns: recovery 3.51 us; undershoot 339 mV
8     ss_cold  1.0  1.2 to 0.2 mA                  9 of 20         at 5 ns: recovery 3.45 us
16    ss_cold  1.0  1.2 to 0.2 mA                  18 of 20        at 0 ns: recovery 3.43 us
32    ss_cold  1.0  1.2 to 0.2 mA                  18 of 20        at 0 ns: recovery 3.68 us
64    ss_cold  1.0  1.2 to 0.2 mA                  18 of 20        at 0 ns: recovery 3.90 us
128   ss_cold  1.0  1.2 to 0.2 mA                  20 of 20        at 0 ns: recovery 4.30 us
8     ss_cold  1.0  0.2 to 2.0 mA                  20 of 20        at 11 ns: recovery 3.12 us; undershoot 417 mV
16    ss_cold  1.0  0.2 to 2.0 mA                  6 of 20         at 13 ns: recovery 3.06 us; undershoot 318 mV
32    ss_cold  1.0  0.2 to 2.0 mA                  4 of 20         at 14 ns: recovery 3.52 us
64    ss_cold  1.0  0.2 to 2.0 mA                  10 of 20        at 0 ns: recovery 3.37 us
128   ss_cold  1.0  0.2 to 2.0 mA                  20 of 20        at 10 ns: recovery 4.16 us; undershoot 517 mV
8     ss_cold  1.0  2.0 to 0.2 mA                  19 of 20        at 0 ns: recovery 3.78 us
16    ss_cold  1.0  2.0 to 0.2 mA                  13 of 20        at 3 ns: recovery 3.72 us
32    ss_cold  1.0  2.0 to 0.2 mA                  16 of 20        at 0 ns: recovery 3.73 us
64    ss_cold  1.0  2.0 to 0.2 mA                  17 of 20        at 0 ns: recovery 3.35 us
128   ss_cold  1.0  2.0 to 0.2 mA                  20 of 20        at 0 ns: recovery 4.15 us
8     ss_cold  1.0  1 LSB up after freeze          4 of 4          at 0 ns: error -5.0 mV
16    ss_cold  1.0  1 LSB up after freeze          4 of 4          at 0 ns: error -5.0 mV
32    ss_cold  1.0  1 LSB up after freeze          4 of 4          at 0 ns: error -5.0 mV
64    ss_cold  1.0  1 LSB up after freeze          4 of 4          at 0 ns: error -5.0 mV
128   ss_cold  1.0  1 LSB up after freeze          4 of 4          at 0 ns: error -5.0 mV
8     ss_cold  1.0  2 LSB up after freeze          4 of 4          at 0 ns: error -4.4 mV
8     ss_cold  1.0  2 LSB down after freeze        4 of 4          at 0 ns: error 12.8 mV
16    ss_cold  1.0  2 LSB up after freeze          4 of 4          at 5 ns: error -8.5 mV; peak 89 mV above the 8 LSB step's 86 mV
16    ss_cold  1.0  2 LSB down after freeze        4 of 4          at 0 ns: error 13.0 mV
32    ss_cold  1.0  2 LSB up after freeze          4 of 4          at 0 ns: error -17.8 mV; peak 382 mV above the specified step's 193 mV; peak 382 mV above the 4 LSB step's 130 mV
32    ss_cold  1.0  2 LSB down after freeze        4 of 4          at 0 ns: error 10.1 mV
64    ss_cold  1.0  2 LSB up after freeze          4 of 4          at 0 ns: error -10.2 mV; peak 360 mV above the specified step's 311 mV; peak 360 mV above the 4 LSB step's 268 mV
64    ss_cold  1.0  2 LSB down after freeze        4 of 4          at 0 ns: error 10.6 mV
128   ss_cold  1.0  2 LSB up after freeze          4 of 4          at 0 ns: error -17.4 mV; peak 350 mV above the specified step's 282 mV; peak 350 mV above the 8 LSB step's 304 mV
128   ss_cold  1.0  2 LSB down after freeze        4 of 4          at 0 ns: error 10.1 mV
8     ss_cold  1.0  4 LSB up after freeze          4 of 4          at 0 ns: error -4.1 mV
8     ss_cold  1.0  4 LSB down after freeze        4 of 4          at 0 ns: not frozen at the end of the hold; error 39.1 mV; peak 337 mV above the specified step's 308 mV; peak 337 mV above the 8 LSB step's 337 mV
16    ss_cold  1.0  4 LSB up after freeze          4 of 4          at 5 ns: not frozen at the end of the hold; error -37.9 mV; peak 259 mV above the 8 LSB step's 86 mV
16    ss_cold  1.0  4 LSB down after freeze        4 of 4          at 5 ns: error -8.4 mV; peak 168 mV above the 8 LSB step's 162 mV
32    ss_cold  1.0  4 LSB up after freeze          4 of 4          at 15 ns: error -4.3 mV; peak 128 mV above the 8 LSB step's 65 mV
32    ss_cold  1.0  4 LSB down after freeze        4 of 4          at 0 ns: error -9.8 mV
64    ss_cold  1.0  4 LSB up after freeze          4 of 4          at 5 ns: error -15.5 mV; peak 501 mV above the specified step's 324 mV; peak 501 mV above the 8 LSB step's 304 mV
64    ss_cold  1.0  4 LSB down after freeze        4 of 4          at 0 ns: error -8.0 mV
128   ss_cold  1.0  4 LSB up after freeze          4 of 4          at 0 ns: error -15.2 mV; peak 494 mV above the specified step's 282 mV; peak 494 mV above the 8 LSB step's 304 mV
128   ss_cold  1.0  4 LSB down after freeze        4 of 4          at 0 ns: error -8.3 mV
8     ss_cold  1.0  8 LSB up after freeze          2 of 4          at 0 ns: error -4.5 mV
8     ss_cold  1.0  8 LSB down after freeze        4 of 4          at 0 ns: not frozen at the end of the hold; error -37.3 mV; peak 337 mV above the specified step's 308 mV; peak 337 mV above the 16 LSB step's 327 mV
16    ss_cold  1.0  8 LSB up after freeze          3 of 4          at 5 ns: error -5.9 mV
16    ss_cold  1.0  8 LSB down after freeze        4 of 4          at 0 ns: error -7.9 mV
32    ss_cold  1.0  8 LSB up after freeze          4 of 4          at 0 ns: error -12.4 mV; peak 404 mV above the specified step's 193 mV; peak 404 mV above the 16 LSB step's 144 mV
32    ss_cold  1.0  8 LSB down after freeze        4 of 4          at 0 ns: error -11.1 mV
64    ss_cold  1.0  8 LSB up after freeze          4 of 4          at 0 ns: error -8.0 mV
64    ss_cold  1.0  8 LSB down after freeze        3 of 4          at 0 ns: error -8.9 mV
128   ss_cold  1.0  8 LSB up after freeze          4 of 4          at 0 ns: error -13.7 mV; peak 304 mV above the specified step's 282 mV
128   ss_cold  1.0  8 LSB down after freeze        4 of 4          at 10 ns: not frozen at the end of the hold; error 123.3 mV
8     ss_cold  1.0  16 LSB up after freeze         4 of 4          at 0 ns: error -7.5 mV; peak 182 mV above the specified step's 149 mV
8     ss_cold  1.0  16 LSB down after freeze       4 of 4          at 5 ns: error -9.3 mV; peak 285 mV above the specified step's 257 mV
16    ss_cold  1.0  16 LSB up after freeze         3 of 4          at 0 ns: error -6.3 mV
16    ss_cold  1.0  16 LSB down after freeze       4 of 4          at 0 ns: error -7.3 mV; peak 327 mV above the specified step's 308 mV
32    ss_cold  1.0  16 LSB up after freeze         3 of 4          at 5 ns: not frozen at the end of the hold; error 31.3 mV
32    ss_cold  1.0  16 LSB down after freeze       4 of 4          at 0 ns: error -18.4 mV; peak 328 mV above the specified step's 308 mV
64    ss_cold  1.0  16 LSB up after freeze         4 of 4          at 0 ns: not frozen at the end of the hold; error -238.0 mV; peak 318 mV above the specified step's 311 mV
64    ss_cold  1.0  16 LSB down after freeze       4 of 4          at 0 ns: error -17.7 mV; peak 364 mV above the specified step's 308 mV
128   ss_cold  1.0  16 LSB up after freeze         4 of 4          at 0 ns: not frozen at the end of the hold; error 31.3 mV; peak 352 mV above the specified step's 282 mV
128   ss_cold  1.0  16 LSB down after freeze       4 of 4          at 0 ns: error -20.6 mV; peak 338 mV above the specified step's 338 mV
8     ss_cold  1.0  specified up after freeze      1 of 4          at 15 ns: error -4.0 mV
8     ss_cold  1.0  specified down after freeze    2 of 4          at 5 ns: error -7.2 mV
16    ss_cold  1.0  specified down after freeze    4 of 4          at 0 ns: error -14.8 mV
32    ss_cold  1.0  specified up after freeze      2 of 4          at 0 ns: error -4.1 mV
32    ss_cold  1.0  specified down after freeze    4 of 4          at 0 ns: error -12.9 mV
64    ss_cold  1.0  specified down after freeze    3 of 4          at 0 ns: error -6.6 mV
128   ss_cold  1.0  specified down after freeze    4 of 4          at 0 ns: error -16.4 mV
8     ss_cold  1.0  full up after freeze           3 of 4          at 0 ns: error -4.5 mV
8     ss_cold  1.0  full down after freeze         4 of 4          at 0 ns: error -16.9 mV
16    ss_cold  1.0  full up after freeze           2 of 4          at 0 ns: error -6.0 mV
16    ss_cold  1.0  full down after freeze         4 of 4          at 0 ns: error -4.0 mV
32    ss_cold  1.0  full up after freeze           3 of 4          at 0 ns: error -7.0 mV
32    ss_cold  1.0  full down after freeze         4 of 4          at 0 ns: error -16.3 mV
64    ss_cold  1.0  full up after freeze           3 of 4          at 0 ns: error -6.3 mV
64    ss_cold  1.0  full down after freeze         3 of 4          at 0 ns: error -8.0 mV
128   ss_cold  1.0  full up after freeze           2 of 4          at 5 ns: error -4.7 mV
128   ss_cold  1.0  full down after freeze         3 of 4          at 5 ns: error -20.4 mV
8     tt       0.8  1.2 to 0.2 mA                  20 of 20        at 0 ns: recovery 3.13 us
16    tt       0.8  1.2 to 0.2 mA                  17 of 20        at 0 ns: froze at 8 against need 6
32    tt       0.8  1.2 to 0.2 mA                  20 of 20        at 0 ns: froze at 8 against need 6
64    tt       0.8  1.2 to 0.2 mA                  20 of 20        at 0 ns: froze at 8 against need 6; recovery 3.24 us
128   tt       0.8  1.2 to 0.2 mA                  20 of 20        at 0 ns: recovery 3.09 us
8     tt       0.8  0.2 to 2.0 mA                  20 of 20        at 0 ns: undershoot 508 mV
16    tt       0.8  0.2 to 2.0 mA                  18 of 20        at 0 ns: undershoot 357 mV
32    tt       0.8  0.2 to 2.0 mA                  7 of 20         at 10 ns: undershoot 350 mV
8     tt       0.8  2.0 to 0.2 mA                  20 of 20        at 0 ns: recovery 3.04 us
16    tt       0.8  2.0 to 0.2 mA                  4 of 20         at 7 ns: recovery 3.02 us
32    tt       0.8  2.0 to 0.2 mA                  4 of 20         at 7 ns: recovery 3.05 us
64    tt       0.8  2.0 to 0.2 mA                  4 of 20         at 7 ns: recovery 3.56 us
128   tt       0.8  2.0 to 0.2 mA                  20 of 20        at 0 ns: recovery 3.12 us
8     tt       0.8  2 LSB up after freeze          4 of 4          at 0 ns: error -7.3 mV
16    tt       0.8  2 LSB up after freeze          4 of 4          at 0 ns: error -7.3 mV
32    tt       0.8  2 LSB up after freeze          4 of 4          at 0 ns: error -7.3 mV
64    tt       0.8  2 LSB up after freeze          4 of 4          at 0 ns: error -7.3 mV
128   tt       0.8  2 LSB up after freeze          4 of 4          at 0 ns: error -7.3 mV
8     tt       0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 12.5 mV
16    tt       0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 12.5 mV
32    tt       0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 12.5 mV
64    tt       0.8  4 LSB up after freeze          4 of 4          at 0 ns: peak 92 mV above the 8 LSB step's 77 mV
64    tt       0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 12.5 mV
128   tt       0.8  4 LSB up after freeze          4 of 4          at 0 ns: peak 117 mV for a small step; peak 117 mV above the specified step's 97 mV; peak 117 mV above the 8 LSB step's 106 mV
128   tt       0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 12.5 mV
64    tt       0.8  8 LSB up after freeze          3 of 4          at 5 ns: peak 78 mV above the 16 LSB step's 76 mV
64    tt       0.8  8 LSB down after freeze        4 of 4          at 0 ns: peak 110 mV above the 16 LSB step's 84 mV
128   tt       0.8  8 LSB up after freeze          2 of 4          at 0 ns: peak 106 mV above the specified step's 97 mV; peak 106 mV above the 32 LSB step's 105 mV
8     tt       0.8  16 LSB down after freeze       4 of 4          at 0 ns: peak 186 mV above the specified step's 165 mV; peak 186 mV above the 32 LSB step's 169 mV
32    tt       0.8  16 LSB down after freeze       4 of 4          at 0 ns: peak 166 mV above the specified step's 156 mV; peak 166 mV above the 32 LSB step's 161 mV
128   tt       0.8  16 LSB up after freeze         2 of 4          at 0 ns: peak 118 mV above the specified step's 97 mV; peak 118 mV above the 32 LSB step's 105 mV
128   tt       0.8  16 LSB down after freeze       4 of 4          at 5 ns: peak 173 mV above the specified step's 152 mV; peak 173 mV above the 32 LSB step's 157 mV
8     tt       0.8  32 LSB up after freeze         4 of 4          at 0 ns: peak 236 mV above the specified step's 207 mV
8     tt       0.8  32 LSB down after freeze       4 of 4          at 0 ns: error -9.5 mV; peak 169 mV above the specified step's 165 mV
16    tt       0.8  32 LSB up after freeze         4 of 4          at 0 ns: peak 170 mV above the specified step's 154 mV
16    tt       0.8  32 LSB down after freeze       4 of 4          at 0 ns: peak 166 mV above the specified step's 162 mV
32    tt       0.8  32 LSB up after freeze         4 of 4          at 0 ns: peak 138 mV above the specified step's 123 mV
32    tt       0.8  32 LSB down after freeze       4 of 4          at 0 ns: error 6.1 mV; peak 161 mV above the specified step's 156 mV
64    tt       0.8  32 LSB up after freeze         2 of 4          at 10 ns: peak 155 mV above the specified step's 143 mV
64    tt       0.8  32 LSB down after freeze       4 of 4          at 0 ns: error 11.7 mV; peak 158 mV above the specified step's 153 mV
128   tt       0.8  32 LSB up after freeze         3 of 4          at 0 ns: peak 105 mV above the specified step's 97 mV
128   tt       0.8  32 LSB down after freeze       4 of 4          at 0 ns: error -9.7 mV; peak 174 mV above the specified step's 153 mV
8     tt       0.8  specified down after freeze    4 of 4          at 0 ns: error -8.9 mV
16    tt       0.8  specified down after freeze    1 of 4          at 10 ns: error -4.4 mV
32    tt       0.8  specified down after freeze    4 of 4          at 0 ns: error -9.2 mV
64    tt       0.8  specified down after freeze    4 of 4          at 0 ns: error -11.3 mV
128   tt       0.8  specified down after freeze    4 of 4          at 0 ns: error -7.8 mV
8     tt       0.8  full down after freeze         4 of 4          at 0 ns: error 4.1 mV
16    tt       0.8  full down after freeze         4 of 4          at 0 ns: error -5.8 mV
32    tt       0.8  full down after freeze         2 of 4          at 0 ns: error -6.2 mV
64    tt       0.8  full down after freeze         4 of 4          at 0 ns: error -10.0 mV
128   tt       0.8  full down after freeze         4 of 4          at 0 ns: error 4.4 mV
128   tt       0.9  0.2 to 1.2 mA                  20 of 20        at 0 ns: recovery 3.10 us
8     tt       0.9  0.2 to 2.0 mA                  20 of 20        at 0 ns: undershoot 378 mV
16    tt       0.9  0.2 to 2.0 mA                  9 of 20         at 9 ns: undershoot 363 mV
32    tt       0.9  0.2 to 2.0 mA                  1 of 20         at 9 ns: undershoot 305 mV
128   tt       0.9  0.2 to 2.0 mA                  20 of 20        at 0 ns: undershoot 365 mV
8     tt       0.9  1 LSB up after freeze          4 of 4          at 0 ns: error 10.5 mV
16    tt       0.9  1 LSB up after freeze          4 of 4          at 0 ns: error 10.5 mV
32    tt       0.9  1 LSB up after freeze          4 of 4          at 0 ns: error 10.5 mV
64    tt       0.9  1 LSB up after freeze          4 of 4          at 0 ns: error 10.5 mV
128   tt       0.9  1 LSB up after freeze          4 of 4          at 0 ns: error 10.5 mV
16    tt       0.9  2 LSB up after freeze          4 of 4          at 0 ns: peak 67 mV above the 4 LSB step's 55 mV
32    tt       0.9  2 LSB up after freeze          4 of 4          at 0 ns: peak 115 mV for a small step; peak 115 mV above the 4 LSB step's 95 mV
64    tt       0.9  2 LSB up after freeze          4 of 4          at 0 ns: peak 166 mV for a small step; peak 166 mV above the specified step's 96 mV; peak 166 mV above the 4 LSB step's 148 mV
128   tt       0.9  2 LSB up after freeze          4 of 4          at 0 ns: peak 221 mV for a small step; peak 221 mV above the 4 LSB step's 219 mV
8     tt       0.9  4 LSB down after freeze        4 of 4          at 0 ns: peak 254 mV for a small step; peak 254 mV above the specified step's 223 mV
32    tt       0.9  4 LSB up after freeze          4 of 4          at 0 ns: peak 95 mV above the 8 LSB step's 80 mV
64    tt       0.9  4 LSB up after freeze          4 of 4          at 0 ns: peak 148 mV for a small step; peak 148 mV above the specified step's 96 mV; peak 148 mV above the 16 LSB step's 94 mV
64    tt       0.9  4 LSB down after freeze        4 of 4          at 0 ns: peak 132 mV for a small step; peak 132 mV above the 8 LSB step's 105 mV
128   tt       0.9  4 LSB up after freeze          4 of 4          at 0 ns: peak 219 mV for a small step
128   tt       0.9  4 LSB down after freeze        4 of 4          at 0 ns: peak 204 mV for a small step; peak 204 mV above the 8 LSB step's 170 mV
8     tt       0.9  8 LSB down after freeze        4 of 4          at 0 ns: peak 347 mV above the specified step's 223 mV; peak 347 mV above the 16 LSB step's 321 mV
64    tt       0.9  8 LSB up after freeze          3 of 4          at 0 ns: peak 149 mV above the specified step's 96 mV; peak 149 mV above the 16 LSB step's 94 mV
128   tt       0.9  8 LSB up after freeze          4 of 4          at 0 ns: peak 342 mV above the specified step's 295 mV; peak 342 mV above the 16 LSB step's 237 mV
8     tt       0.9  16 LSB up after freeze         1 of 4          at 5 ns: peak 186 mV above the specified step's 134 mV
8     tt       0.9  16 LSB down after freeze       4 of 4          at 0 ns: peak 321 mV above the specified step's 223 mV
16    tt       0.9  16 LSB up after freeze         1 of 4          at 5 ns: peak 159 mV above the specified step's 106 mV
32    tt       0.9  16 LSB up after freeze         1 of 4          at 5 ns: peak 146 mV above the specified step's 132 mV
64    tt       0.9  16 LSB up after freeze         1 of 4          at 5 ns: peak 227 mV above the specified step's 105 mV
64    tt       0.9  16 LSB down after freeze       3 of 4          at 5 ns: peak 204 mV above the specified step's 195 mV
64    tt       0.9  specified up after freeze      2 of 4          at 10 ns: error -5.3 mV
128   tt       0.9  specified up after freeze      4 of 4          at 0 ns: error -7.0 mV
8     tt       1.0  0.2 to 1.2 mA                  4 of 20         at 5 ns: froze 0 times; not frozen at the end; error -188.7 mV; no recovery; undershoot 345 mV
16    tt       1.0  0.2 to 1.2 mA                  8 of 20         at 3 ns: froze at 15 against need 13
32    tt       1.0  0.2 to 1.2 mA                  18 of 20        at 0 ns: froze 0 times; not frozen at the end; error -208.7 mV; no recovery; undershoot 364 mV
64    tt       1.0  0.2 to 1.2 mA                  20 of 20        at 0 ns: froze 0 times; not frozen at the end; error -4.6 mV; no recovery; undershoot 358 mV
128   tt       1.0  0.2 to 1.2 mA                  20 of 20        at 0 ns: froze 0 times; not frozen at the end; error -4.6 mV; no recovery; undershoot 357 mV
64    tt       1.0  1.2 to 0.2 mA                  11 of 20        at 0 ns: recovery 3.03 us
128   tt       1.0  1.2 to 0.2 mA                  20 of 20        at 0 ns: recovery 3.11 us
8     tt       1.0  0.2 to 2.0 mA                  12 of 20        at 0 ns: undershoot 305 mV
16    tt       1.0  0.2 to 2.0 mA                  4 of 20         at 9 ns: undershoot 325 mV
64    tt       1.0  0.2 to 2.0 mA                  2 of 20         at 7 ns: undershoot 456 mV
128   tt       1.0  0.2 to 2.0 mA                  20 of 20        at 0 ns: undershoot 383 mV
8     tt       1.0  2.0 to 0.2 mA                  2 of 20         at 10 ns: recovery 3.07 us
128   tt       1.0  2.0 to 0.2 mA                  20 of 20        at 0 ns: recovery 3.15 us
8     tt       1.0  2 LSB up after freeze          1 of 4          at 10 ns: peak 54 mV above the 4 LSB step's 54 mV
16    tt       1.0  2 LSB up after freeze          4 of 4          at 5 ns: peak 186 mV for a small step; peak 186 mV above the specified step's 78 mV; peak 186 mV above the 4 LSB step's 56 mV
32    tt       1.0  2 LSB up after freeze          4 of 4          at 5 ns: not frozen at the end of the hold; error -187.3 mV; peak 363 mV for a small step; peak 363 mV above the specified step's 72 mV; peak 363 mV above the 4 LSB step's 154 mV
32    tt       1.0  2 LSB down after freeze        4 of 4          at 0 ns: peak 197 mV for a small step
64    tt       1.0  2 LSB up after freeze          4 of 4          at 0 ns: not frozen at the end of the hold; error -187.3 mV; peak 354 mV for a small step; peak 354 mV above the 4 LSB step's 211 mV
64    tt       1.0  2 LSB down after freeze        4 of 4          at 5 ns: peak 195 mV for a small step; peak 195 mV above the 8 LSB step's 166 mV
128   tt       1.0  2 LSB up after freeze          4 of 4          at 0 ns: not frozen at the end of the hold; error -155.5 mV; peak 347 mV for a small step; peak 347 mV above the 8 LSB step's 287 mV
128   tt       1.0  2 LSB down after freeze        4 of 4          at 0 ns: peak 267 mV for a small step
8     tt       1.0  4 LSB down after freeze        4 of 4          at 0 ns: peak 211 mV for a small step
16    tt       1.0  4 LSB down after freeze        4 of 4          at 5 ns: peak 148 mV for a small step; peak 148 mV above the 8 LSB step's 148 mV
32    tt       1.0  4 LSB up after freeze          4 of 4          at 0 ns: peak 152 mV for a small step; peak 152 mV above the 8 LSB step's 87 mV
32    tt       1.0  4 LSB down after freeze        4 of 4          at 15 ns: error -4.3 mV; peak 209 mV for a small step; peak 209 mV above the 8 LSB step's 208 mV
64    tt       1.0  4 LSB up after freeze          4 of 4          at 0 ns: peak 211 mV for a small step; peak 211 mV above the 8 LSB step's 166 mV
64    tt       1.0  4 LSB down after freeze        4 of 4          at 0 ns: peak 214 mV for a small step; peak 214 mV above the 8 LSB step's 198 mV
128   tt       1.0  4 LSB up after freeze          4 of 4          at 0 ns: error -14.4 mV; peak 463 mV for a small step; peak 463 mV above the specified step's 357 mV; peak 463 mV above the 8 LSB step's 287 mV
128   tt       1.0  4 LSB down after freeze        4 of 4          at 0 ns: error -5.1 mV; peak 298 mV for a small step; peak 298 mV above the 8 LSB step's 293 mV
8     tt       1.0  8 LSB up after freeze          1 of 4          at 5 ns: peak 124 mV above the specified step's 112 mV
16    tt       1.0  8 LSB up after freeze          2 of 4          at 0 ns: peak 114 mV above the specified step's 94 mV
32    tt       1.0  8 LSB up after freeze          1 of 4          at 5 ns: peak 338 mV above the specified step's 72 mV; peak 338 mV above the 16 LSB step's 198 mV
128   tt       1.0  8 LSB down after freeze        2 of 4          at 10 ns: error -5.1 mV
8     tt       1.0  16 LSB up after freeze         4 of 4          at 0 ns: peak 223 mV above the specified step's 133 mV
8     tt       1.0  16 LSB down after freeze       4 of 4          at 10 ns: error 4.5 mV; peak 322 mV above the specified step's 249 mV
16    tt       1.0  16 LSB up after freeze         4 of 4          at 0 ns: peak 183 mV above the specified step's 94 mV
16    tt       1.0  16 LSB down after freeze       2 of 4          at 10 ns: peak 308 mV above the specified step's 240 mV
32    tt       1.0  16 LSB up after freeze         1 of 4          at 5 ns: peak 198 mV above the specified step's 72 mV
32    tt       1.0  16 LSB down after freeze       1 of 4          at 5 ns: peak 255 mV above the specified step's 222 mV
64    tt       1.0  16 LSB up after freeze         4 of 4          at 0 ns: error 5.3 mV; peak 457 mV above the specified step's 358 mV
64    tt       1.0  16 LSB down after freeze       4 of 4          at 0 ns: error 5.4 mV
128   tt       1.0  16 LSB up after freeze         4 of 4          at 0 ns: error 5.1 mV; peak 418 mV above the specified step's 357 mV
128   tt       1.0  16 LSB down after freeze       4 of 4          at 5 ns: error 13.2 mV; peak 369 mV above the specified step's 368 mV
32    tt       1.0  specified up after freeze      3 of 4          at 0 ns: not frozen at the end of the hold; error -29.6 mV
64    tt       1.0  specified up after freeze      4 of 4          at 0 ns: not frozen at the end of the hold; error -195.6 mV
64    tt       1.0  specified down after freeze    4 of 4          at 0 ns: error 9.6 mV
128   tt       1.0  specified up after freeze      4 of 4          at 0 ns: not frozen at the end of the hold; error -195.6 mV
128   tt       1.0  specified down after freeze    4 of 4          at 0 ns: error 4.7 mV
64    tt       1.0  full down after freeze         4 of 4          at 0 ns: error 5.8 mV
128   tt       1.0  full down after freeze         4 of 4          at 0 ns: error 7.3 mV
128   ff_hot   0.8  1.2 to 0.2 mA                  20 of 20        at 0 ns: froze at 5 against need 5
8     ff_hot   0.8  0.2 to 2.0 mA                  20 of 20        at 0 ns: undershoot 421 mV
16    ff_hot   0.8  0.2 to 2.0 mA                  10 of 20        at 10 ns: undershoot 377 mV
32    ff_hot   0.8  0.2 to 2.0 mA                  2 of 20         at 10 ns: undershoot 315 mV
128   ff_hot   0.8  2.0 to 0.2 mA                  10 of 20        at 0 ns: froze at 5 against need 5
8     ff_hot   0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 20.9 mV
16    ff_hot   0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 20.9 mV
32    ff_hot   0.8  4 LSB up after freeze          4 of 4          at 0 ns: peak 68 mV above the 8 LSB step's 62 mV
32    ff_hot   0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 20.9 mV
64    ff_hot   0.8  4 LSB up after freeze          4 of 4          at 0 ns: peak 92 mV above the 16 LSB step's 72 mV
64    ff_hot   0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 19.6 mV
128   ff_hot   0.8  4 LSB up after freeze          4 of 4          at 0 ns: peak 141 mV above the 8 LSB step's 131 mV
128   ff_hot   0.8  4 LSB down after freeze        4 of 4          at 0 ns: error 20.9 mV
16    ff_hot   0.8  8 LSB down after freeze        3 of 4          at 0 ns: peak 177 mV above the specified step's 153 mV; peak 177 mV above the 16 LSB step's 162 mV
32    ff_hot   0.8  8 LSB down after freeze        3 of 4          at 0 ns: peak 177 mV above the specified step's 141 mV; peak 177 mV above the 16 LSB step's 151 mV
64    ff_hot   0.8  8 LSB up after freeze          3 of 4          at 0 ns: peak 104 mV above the specified step's 101 mV; peak 104 mV above the 16 LSB step's 72 mV
64    ff_hot   0.8  8 LSB down after freeze        4 of 4          at 0 ns: peak 177 mV above the specified step's 141 mV; peak 177 mV above the 16 LSB step's 97 mV
128   ff_hot   0.8  8 LSB up after freeze          4 of 4          at 0 ns: peak 131 mV above the 16 LSB step's 112 mV
128   ff_hot   0.8  8 LSB down after freeze        4 of 4          at 0 ns: peak 177 mV above the specified step's 175 mV; peak 177 mV above the 16 LSB step's 145 mV
8     ff_hot   0.8  16 LSB down after freeze       4 of 4          at 0 ns: peak 322 mV above the specified step's 158 mV; peak 322 mV above the 32 LSB step's 177 mV
16    ff_hot   0.8  16 LSB up after freeze         1 of 4          at 5 ns: peak 115 mV above the specified step's 114 mV
16    ff_hot   0.8  16 LSB down after freeze       4 of 4          at 0 ns: peak 162 mV above the specified step's 153 mV
32    ff_hot   0.8  16 LSB up after freeze         1 of 4          at 5 ns: peak 115 mV above the specified step's 77 mV
32    ff_hot   0.8  16 LSB down after freeze       4 of 4          at 0 ns: peak 151 mV above the specified step's 141 mV
64    ff_hot   0.8  16 LSB up after freeze         1 of 4          at 5 ns: peak 115 mV above the specified step's 76 mV
128   ff_hot   0.8  16 LSB up after freeze         1 of 4          at 5 ns: peak 132 mV above the 32 LSB step's 121 mV
8     ff_hot   0.8  32 LSB up after freeze         4 of 4          at 0 ns: peak 351 mV above the specified step's 164 mV
8     ff_hot   0.8  32 LSB down after freeze       4 of 4          at 0 ns: peak 177 mV above the specified step's 158 mV
16    ff_hot   0.8  32 LSB up after freeze         4 of 4          at 0 ns: peak 252 mV above the specified step's 136 mV
16    ff_hot   0.8  32 LSB down after freeze       4 of 4          at 0 ns: peak 175 mV above the specified step's 153 mV
32    ff_hot   0.8  32 LSB up after freeze         4 of 4          at 0 ns: peak 196 mV above the specified step's 103 mV
32    ff_hot   0.8  32 LSB down after freeze       4 of 4          at 0 ns: peak 169 mV above the specified step's 141 mV
64    ff_hot   0.8  32 LSB up after freeze         4 of 4          at 0 ns: peak 161 mV above the specified step's 101 mV
64    ff_hot   0.8  32 LSB down after freeze       4 of 4          at 0 ns: peak 168 mV above the specified step's 141 mV
128   ff_hot   0.8  32 LSB up after freeze         1 of 4          at 10 ns: peak 239 mV above the specified step's 216 mV
128   ff_hot   0.8  32 LSB down after freeze       2 of 4          at 0 ns: peak 175 mV above the specified step's 175 mV
32    ff_hot   1.0  0.2 to 1.2 mA                  3 of 20         at 7 ns: froze 0 times; not frozen at the end; error -45.5 mV; no recovery
64    ff_hot   1.0  0.2 to 1.2 mA                  13 of 20        at 0 ns: froze 0 times; not frozen at the end; error 13.2 mV; no recovery
8     ff_hot   1.0  1.2 to 0.2 mA                  20 of 20        at 0 ns: not frozen before the step
128   ff_hot   1.0  1.2 to 0.2 mA                  20 of 20        at 0 ns: not frozen before the step; recovery 3.20 us
8     ff_hot   1.0  0.2 to 2.0 mA                  9 of 20         at 10 ns: undershoot 376 mV
16    ff_hot   1.0  0.2 to 2.0 mA                  2 of 20         at 10 ns: undershoot 312 mV
64    ff_hot   1.0  0.2 to 2.0 mA                  6 of 20         at 9 ns: undershoot 464 mV
128   ff_hot   1.0  0.2 to 2.0 mA                  20 of 20        at 0 ns: undershoot 523 mV
128   ff_hot   1.0  2.0 to 0.2 mA                  20 of 20        at 0 ns: recovery 3.12 us
8     ff_hot   1.0  2 LSB up after freeze          1 of 4          at 15 ns: peak 81 mV above the 4 LSB step's 57 mV
16    ff_hot   1.0  2 LSB up after freeze          4 of 4          at 0 ns: peak 222 mV above the specified step's 159 mV; peak 222 mV above the 4 LSB step's 85 mV
32    ff_hot   1.0  2 LSB up after freeze          4 of 4          at 0 ns: peak 214 mV above the specified step's 198 mV; peak 214 mV above the 4 LSB step's 196 mV
64    ff_hot   1.0  2 LSB up after freeze          4 of 4          at 0 ns: peak 279 mV above the specified step's 275 mV; peak 279 mV above the 4 LSB step's 253 mV
64    ff_hot   1.0  2 LSB down after freeze        4 of 4          at 0 ns: peak 256 mV above the 4 LSB step's 211 mV
128   ff_hot   1.0  2 LSB up after freeze          4 of 4          at 0 ns: peak 348 mV above the specified step's 334 mV; peak 348 mV above the 4 LSB step's 338 mV
8     ff_hot   1.0  4 LSB up after freeze          2 of 4          at 10 ns: peak 217 mV above the specified step's 174 mV; peak 217 mV above the 8 LSB step's 141 mV
32    ff_hot   1.0  4 LSB up after freeze          4 of 4          at 5 ns: peak 199 mV above the specified step's 192 mV; peak 199 mV above the 8 LSB step's 139 mV
32    ff_hot   1.0  4 LSB down after freeze        1 of 4          at 0 ns: peak 213 mV above the specified step's 208 mV
64    ff_hot   1.0  4 LSB up after freeze          3 of 4          at 0 ns: peak 253 mV above the 8 LSB step's 204 mV
128   ff_hot   1.0  4 LSB up after freeze          4 of 4          at 0 ns: peak 338 mV above the specified step's 334 mV; peak 338 mV above the 8 LSB step's 321 mV
128   ff_hot   1.0  4 LSB down after freeze        4 of 4          at 0 ns: peak 335 mV above the 8 LSB step's 332 mV
16    ff_hot   1.0  8 LSB up after freeze          1 of 4          at 15 ns: peak 151 mV above the specified step's 150 mV
32    ff_hot   1.0  8 LSB down after freeze        2 of 4          at 0 ns: peak 258 mV above the specified step's 208 mV
64    ff_hot   1.0  specified up after freeze      4 of 4          at 0 ns: not frozen at the end of the hold; error -82.9 mV
64    ff_hot   1.0  specified down after freeze    1 of 4          at 0 ns: error -5.7 mV
128   ff_hot   1.0  specified down after freeze    3 of 4          at 0 ns: error -8.2 mV
128   ff_hot   1.0  full down after freeze         4 of 4          at 0 ns: error -8.8 mV
8     ss_cold  0.8  0.2 to 1.2 mA, upper tap 2 ns  4 of 20         at 6 ns: undershoot 312 mV
8     ss_cold  0.8  0.2 to 2.0 mA, upper tap 2 ns  20 of 20        at 0 ns: undershoot 535 mV
16    ss_cold  0.8  0.2 to 2.0 mA, upper tap 2 ns  20 of 20        at 0 ns: undershoot 436 mV
32    ss_cold  0.8  0.2 to 2.0 mA, upper tap 2 ns  14 of 20        at 0 ns: undershoot 316 mV
64    ss_cold  0.8  0.2 to 2.0 mA, upper tap 2 ns  5 of 20         at 9 ns: undershoot 330 mV
64    ss_cold  1.0  0.2 to 1.2 mA, upper tap 2 ns  11 of 20        at 6 ns: froze 0 times; not frozen at the end; error 152.9 mV; no recovery
8     ss_cold  1.0  1.2 to 0.2 mA, upper tap 2 ns  11 of 20        at 0 ns: recovery 3.29 us
16    ss_cold  1.0  1.2 to 0.2 mA, upper tap 2 ns  15 of 20        at 0 ns: recovery 3.03 us
32    ss_cold  1.0  1.2 to 0.2 mA, upper tap 2 ns  14 of 20        at 0 ns: recovery 3.06 us
64    ss_cold  1.0  1.2 to 0.2 mA, upper tap 2 ns  19 of 20        at 0 ns: recovery 3.52 us
128   ss_cold  1.0  1.2 to 0.2 mA, upper tap 2 ns  4 of 20         at 0 ns: recovery 4.25 us
8     ss_cold  1.0  0.2 to 2.0 mA, upper tap 2 ns  19 of 20        at 14 ns: recovery 3.31 us; undershoot 395 mV
16    ss_cold  1.0  0.2 to 2.0 mA, upper tap 2 ns  12 of 20        at 0 ns: recovery 3.03 us
32    ss_cold  1.0  0.2 to 2.0 mA, upper tap 2 ns  9 of 20         at 0 ns: recovery 3.06 us
64    ss_cold  1.0  0.2 to 2.0 mA, upper tap 2 ns  11 of 20        at 0 ns: recovery 3.71 us; undershoot 443 mV
128   ss_cold  1.0  0.2 to 2.0 mA, upper tap 2 ns  12 of 20        at 0 ns: undershoot 519 mV
8     ss_cold  1.0  2.0 to 0.2 mA, upper tap 2 ns  15 of 20        at 0 ns: recovery 3.34 us
16    ss_cold  1.0  2.0 to 0.2 mA, upper tap 2 ns  16 of 20        at 0 ns: recovery 3.39 us
32    ss_cold  1.0  2.0 to 0.2 mA, upper tap 2 ns  11 of 20        at 2 ns: recovery 3.63 us
64    ss_cold  1.0  2.0 to 0.2 mA, upper tap 2 ns  16 of 20        at 0 ns: recovery 3.52 us
128   ss_cold  1.0  2.0 to 0.2 mA, upper tap 2 ns  10 of 20        at 3 ns: recovery 3.76 us
16    tt       0.8  1.2 to 0.2 mA, upper tap 2 ns  4 of 20         at 16 ns: froze at 8 against need 6
32    tt       0.8  1.2 to 0.2 mA, upper tap 2 ns  3 of 20         at 12 ns: recovery 3.07 us
64    tt       0.8  1.2 to 0.2 mA, upper tap 2 ns  7 of 20         at 0 ns: recovery 3.42 us
128   tt       0.8  1.2 to 0.2 mA, upper tap 2 ns  14 of 20        at 0 ns: recovery 3.04 us
8     tt       0.8  0.2 to 2.0 mA, upper tap 2 ns  20 of 20        at 0 ns: undershoot 508 mV
16    tt       0.8  0.2 to 2.0 mA, upper tap 2 ns  18 of 20        at 0 ns: undershoot 357 mV
32    tt       0.8  0.2 to 2.0 mA, upper tap 2 ns  7 of 20         at 10 ns: undershoot 350 mV
16    tt       0.8  2.0 to 0.2 mA, upper tap 2 ns  18 of 20        at 2 ns: froze at 8 against need 6
32    tt       0.8  2.0 to 0.2 mA, upper tap 2 ns  3 of 20         at 0 ns: froze at 8 against need 6
64    tt       0.8  2.0 to 0.2 mA, upper tap 2 ns  1 of 20         at 2 ns: recovery 3.45 us
128   tt       0.8  2.0 to 0.2 mA, upper tap 2 ns  20 of 20        at 0 ns: recovery 3.01 us
128   tt       0.9  0.2 to 1.2 mA, upper tap 2 ns  13 of 20        at 6 ns: recovery 3.03 us
8     tt       0.9  0.2 to 2.0 mA, upper tap 2 ns  20 of 20        at 0 ns: undershoot 378 mV
16    tt       0.9  0.2 to 2.0 mA, upper tap 2 ns  9 of 20         at 9 ns: undershoot 363 mV
32    tt       0.9  0.2 to 2.0 mA, upper tap 2 ns  1 of 20         at 9 ns: undershoot 305 mV
128   tt       0.9  0.2 to 2.0 mA, upper tap 2 ns  15 of 20        at 0 ns: undershoot 365 mV
8     tt       1.0  0.2 to 1.2 mA, upper tap 2 ns  3 of 20         at 0 ns: froze at 15 against need 13
16    tt       1.0  0.2 to 1.2 mA, upper tap 2 ns  9 of 20         at 0 ns: froze at 15 against need 13
64    tt       1.0  0.2 to 1.2 mA, upper tap 2 ns  16 of 20        at 0 ns: froze at 15 against need 13
128   tt       1.0  0.2 to 1.2 mA, upper tap 2 ns  1 of 20         at 5 ns: froze at 15 against need 13
128   tt       1.0  1.2 to 0.2 mA, upper tap 2 ns  6 of 20         at 0 ns: recovery 3.00 us
8     tt       1.0  0.2 to 2.0 mA, upper tap 2 ns  12 of 20        at 0 ns: undershoot 305 mV
16    tt       1.0  0.2 to 2.0 mA, upper tap 2 ns  4 of 20         at 9 ns: undershoot 325 mV
128   tt       1.0  0.2 to 2.0 mA, upper tap 2 ns  20 of 20        at 0 ns: undershoot 383 mV
128   tt       1.0  2.0 to 0.2 mA, upper tap 2 ns  20 of 20        at 0 ns: recovery 3.02 us
16    ff_hot   0.8  1.2 to 0.2 mA, upper tap 2 ns  4 of 20         at 16 ns: froze at 5 against need 5
32    ff_hot   0.8  1.2 to 0.2 mA, upper tap 2 ns  3 of 20         at 17 ns: froze at 5 against need 5
128   ff_hot   0.8  1.2 to 0.2 mA, upper tap 2 ns  16 of 20        at 4 ns: froze at 5 against need 5
8     ff_hot   0.8  0.2 to 2.0 mA, upper tap 2 ns  20 of 20        at 0 ns: undershoot 397 mV
16    ff_hot   0.8  0.2 to 2.0 mA, upper tap 2 ns  10 of 20        at 10 ns: undershoot 377 mV
32    ff_hot   0.8  0.2 to 2.0 mA, upper tap 2 ns  2 of 20         at 10 ns: undershoot 315 mV
64    ff_hot   0.8  2.0 to 0.2 mA, upper tap 2 ns  17 of 20        at 3 ns: froze at 5 against need 5
128   ff_hot   0.8  2.0 to 0.2 mA, upper tap 2 ns  4 of 20         at 2 ns: froze at 5 against need 5
128   ff_hot   1.0  1.2 to 0.2 mA, upper tap 2 ns  8 of 20         at 0 ns: recovery 3.04 us
8     ff_hot   1.0  0.2 to 2.0 mA, upper tap 2 ns  9 of 20         at 10 ns: undershoot 376 mV
16    ff_hot   1.0  0.2 to 2.0 mA, upper tap 2 ns  2 of 20         at 10 ns: undershoot 312 mV
64    ff_hot   1.0  0.2 to 2.0 mA, upper tap 2 ns  1 of 20         at 9 ns: undershoot 301 mV
128   ff_hot   1.0  2.0 to 0.2 mA, upper tap 2 ns  20 of 20        at 0 ns: recovery 3.06 us
====  =======  ===  =============================  ==============  ==================================================================================================================================================================================


Failures
--------

516 of 2452 runs fail. The case gives the supply and the preamp time constant first.

============  =======  ================================================================================  =====================================================================================================================
Group         Corner   Case                                                                              Failure
============  =======  ================================================================================  =====================================================================================================================
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 0 ns                                          undershoot 436 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 1 ns                                          undershoot 429 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 2 ns                                          undershoot 422 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 3 ns                                          undershoot 416 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 4 ns                                          undershoot 409 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 5 ns                                          undershoot 402 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 6 ns                                          undershoot 396 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 7 ns                                          undershoot 389 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 8 ns                                          undershoot 382 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 9 ns                                          undershoot 376 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 10 ns                                         undershoot 502 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 11 ns                                         undershoot 496 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 12 ns                                         undershoot 489 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 13 ns                                         undershoot 482 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 14 ns                                         undershoot 476 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 15 ns                                         undershoot 469 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 16 ns                                         undershoot 462 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 17 ns                                         undershoot 456 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 18 ns                                         undershoot 449 mV
step          ss_cold  0.8 V, 7.3 ns, 0.2 to 2.0 mA, phase 19 ns                                         undershoot 442 mV
freeze        ss_cold  0.8 V, 7.3 ns, need 10, 0.1936 mA                                                 froze at 10 against need 10
freeze        ss_cold  0.8 V, 7.3 ns, need 10, 0.2131 mA                                                 froze at 12 against need 10
freeze        ss_cold  0.8 V, 7.3 ns, need 47, 1.0150 mA                                                 froze at 49 against need 47
freeze        ss_cold  1.0 V, 7.3 ns, need 7, 0.4331 mA                                                  froze at 7 against need 7
freeze        ss_cold  1.0 V, 7.3 ns, need 28, 1.9450 mA                                                 froze at 28 against need 28
cycle         ss_cold  1.0 V, 7.3 ns, 1.8 mA, zone nominal                                               froze at 26 against need 26
cycle         ss_cold  1.0 V, 7.3 ns, 1.8 mA, zone narrowed                                              froze at 26 against need 26
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 9 ns                                          undershoot 363 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 10 ns                                         undershoot 355 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 11 ns                                         undershoot 347 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 12 ns                                         undershoot 339 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 13 ns                                         undershoot 332 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 14 ns                                         undershoot 324 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 15 ns                                         undershoot 316 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 16 ns                                         undershoot 308 mV
step          tt       0.9 V, 8.3 ns, 0.2 to 2.0 mA, phase 17 ns                                         undershoot 300 mV
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 0 ns                                         froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 1 ns                                         froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 2 ns                                         froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 3 ns                                         froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 15 ns                                        froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 16 ns                                        froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 17 ns                                        froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 18 ns                                        froze at 22 against need 20
step          tt       0.9 V, 12.0 ns, 0.2 to 1.2 mA, phase 19 ns                                        froze at 22 against need 20
startup       tt       0.8 V, 12.0 ns, 0.2 mA                                                            froze at 8 against need 6
freeze        tt       0.8 V, 8.3 ns, need 6, 0.1683 mA                                                  froze at 6 against need 6
freeze        tt       0.8 V, 8.3 ns, need 30, 0.9798 mA                                                 froze at 30 against need 30
freeze        tt       0.8 V, 8.3 ns, need 60, 1.9943 mA                                                 froze at 60 against need 60
freeze        tt       0.9 V, 8.3 ns, need 4, 0.1812 mA                                                  froze at 4 against need 4
cycle         tt       0.8 V, 8.3 ns, 0.2 mA, zone narrowed                                              froze at 8 against need 6
cycle         tt       0.9 V, 8.3 ns, 0.6 mA, zone nominal                                               froze at 11 against need 11
cycle         tt       0.9 V, 8.3 ns, 0.6 mA, zone narrowed                                              froze at 11 against need 11
step          ff_hot   1.0 V, 7.5 ns, 0.2 to 2.0 mA, phase 10 ns                                         undershoot 312 mV
step          ff_hot   1.0 V, 7.5 ns, 0.2 to 2.0 mA, phase 11 ns                                         undershoot 304 mV
freeze        ff_hot   0.8 V, 7.5 ns, need 5, 0.1990 mA                                                  froze at 5 against need 5
freeze        ff_hot   0.8 V, 7.5 ns, need 21, 0.9950 mA                                                 froze at 21 against need 21
freeze        ff_hot   0.8 V, 7.5 ns, need 41, 1.9901 mA                                                 froze at 41 against need 41
freeze        ff_hot   1.0 V, 7.5 ns, need 2, 0.1630 mA                                                  froze 2 times
freeze        ff_hot   1.0 V, 7.5 ns, need 9, 0.9841 mA                                                  froze at 9 against need 9
freeze        ff_hot   1.0 V, 7.5 ns, need 17, 1.9646 mA                                                 froze at 17 against need 17
cycle         ff_hot   1.0 V, 7.5 ns, 0.4 mA, zone narrowed                                              froze 2 times
cycle         ff_hot   1.0 V, 7.5 ns, 1.6 mA, zone nominal                                               froze at 14 against need 14
cycle         ff_hot   1.0 V, 7.5 ns, 1.6 mA, zone narrowed                                              froze at 14 against need 14
mid_offset    ss_cold  0.8 V, 7.3 ns, 2.0 mA, mid -10 mV, start-up                                       froze at 92 against need 93; error -5.9 mV; never settled
mid_offset    ss_cold  0.8 V, 7.3 ns, 2.0 mA, mid -10 mV, step from 0.2 mA                               froze at 92 against need 93; error -7.5 mV; no recovery
mid_offset    ss_cold  0.8 V, 7.3 ns, 2.0 mA, mid +10 mV, start-up                                       froze at 95 against need 93; error 4.5 mV; settling 7.45 us
mid_offset    ss_cold  0.8 V, 7.3 ns, 2.0 mA, mid +10 mV, step from 0.2 mA                               froze at 96 against need 93; error 6.1 mV; no recovery
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 0 ns                                   error -9.9 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB down from 1.0 mA, phase 0 ns                                 error 5.3 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 0 ns                                   error -23.0 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB down from 1.1 mA, phase 0 ns                                 error 6.8 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 8 LSB down from 1.2 mA, phase 0 ns                                 sink 3.33 LSB; error 34.7 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 32 LSB down from 1.7 mA, phase 0 ns                                peak 472 mV above the specified step's 175 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 5 ns                                   error -9.9 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB down from 1.0 mA, phase 5 ns                                 error 5.3 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 5 ns                                   error -23.0 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB down from 1.1 mA, phase 5 ns                                 error 6.8 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 8 LSB down from 1.2 mA, phase 5 ns                                 sink 3.33 LSB; error 34.7 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 32 LSB down from 1.7 mA, phase 5 ns                                peak 472 mV above the specified step's 175 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 10 ns                                  error -9.9 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB down from 1.0 mA, phase 10 ns                                error 5.3 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 10 ns                                  error -23.0 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB down from 1.1 mA, phase 10 ns                                error 6.8 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 8 LSB down from 1.2 mA, phase 10 ns                                sink 3.29 LSB; error 35.0 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 32 LSB down from 1.7 mA, phase 10 ns                               peak 472 mV above the specified step's 164 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 15 ns                                  error -9.9 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB down from 1.0 mA, phase 15 ns                                error 5.3 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 15 ns                                  error -23.1 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 4 LSB down from 1.1 mA, phase 15 ns                                error 6.8 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 8 LSB down from 1.2 mA, phase 15 ns                                sink 3.33 LSB; error 34.7 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 32 LSB down from 1.7 mA, phase 15 ns                               peak 472 mV above the specified step's 175 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp                        error -10.7 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 2 LSB down from 1.0 mA, phase 0 ns, 1 us ramp                      error 5.7 mV
after_freeze  ss_cold  0.8 V, 7.3 ns, 8 LSB down from 1.2 mA, phase 0 ns, 1 us ramp                      error 41.5 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 1 LSB up from 1.0 mA, phase 0 ns                                   error -5.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 0 ns                                   peak 88 mV above the 4 LSB step's 52 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB down from 1.1 mA, phase 0 ns                                 error 13.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 0 ns                                   error -8.1 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB down from 1.3 mA, phase 0 ns                                 error -4.9 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB down from 1.6 mA, phase 0 ns                                 error -7.9 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB up from 0.2 mA, phase 0 ns                                  error -6.3 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB down from 1.4 mA, phase 0 ns                                error -7.3 mV; peak 327 mV above the specified step's 308 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, specified down from 1.2 mA, phase 0 ns                             error -14.8 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full up from 0.2 mA, phase 0 ns                                    error -6.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full down from 2.0 mA, phase 0 ns                                  error -4.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 1 LSB up from 1.0 mA, phase 5 ns                                   error -5.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 5 ns                                   error -8.5 mV; peak 89 mV above the 8 LSB step's 86 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB down from 1.1 mA, phase 5 ns                                 error 12.1 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 5 ns                                   not frozen at the end of the hold; error -37.9 mV; peak 259 mV above the 8 LSB step's 86 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB down from 1.3 mA, phase 5 ns                                 error -8.4 mV; peak 168 mV above the 8 LSB step's 162 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB up from 1.0 mA, phase 5 ns                                   error -5.9 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB down from 1.6 mA, phase 5 ns                                 error -9.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB up from 0.2 mA, phase 5 ns                                  error -6.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB down from 1.4 mA, phase 5 ns                                error -15.5 mV; peak 325 mV above the specified step's 239 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, specified down from 1.2 mA, phase 5 ns                             error -6.3 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full down from 2.0 mA, phase 5 ns                                  error -7.4 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 1 LSB up from 1.0 mA, phase 10 ns                                  error -5.1 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 10 ns                                  peak 89 mV above the 4 LSB step's 57 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB down from 1.1 mA, phase 10 ns                                error 13.2 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 10 ns                                  error -5.4 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB down from 1.3 mA, phase 10 ns                                error -9.6 mV; peak 120 mV above the 8 LSB step's 117 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB up from 1.0 mA, phase 10 ns                                  error -7.6 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB down from 1.6 mA, phase 10 ns                                error -7.5 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB up from 0.2 mA, phase 10 ns                                 error -6.4 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB down from 1.4 mA, phase 10 ns                               error -11.0 mV; peak 257 mV above the specified step's 232 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, specified down from 1.2 mA, phase 10 ns                            error -13.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full down from 2.0 mA, phase 10 ns                                 error -14.6 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 1 LSB up from 1.0 mA, phase 15 ns                                  error -5.1 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 15 ns                                  error -8.3 mV; peak 87 mV above the 4 LSB step's 52 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB down from 1.1 mA, phase 15 ns                                error 12.1 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB up from 1.0 mA, phase 15 ns                                  error -6.3 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 4 LSB down from 1.3 mA, phase 15 ns                                error -9.6 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB up from 1.0 mA, phase 15 ns                                  error -6.8 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB down from 1.6 mA, phase 15 ns                                error -8.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 16 LSB down from 1.4 mA, phase 15 ns                               error -11.6 mV; peak 252 mV above the specified step's 224 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, specified down from 1.2 mA, phase 15 ns                            error -8.2 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full up from 0.2 mA, phase 15 ns                                   error -6.4 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, full down from 2.0 mA, phase 15 ns                                 error -12.0 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp                        error -14.7 mV; peak 89 mV above the 8 LSB step's 74 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 2 LSB down from 1.1 mA, phase 0 ns, 1 us ramp                      error 18.5 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB up from 1.0 mA, phase 0 ns, 1 us ramp                        error -5.8 mV
after_freeze  ss_cold  1.0 V, 7.3 ns, 8 LSB down from 1.6 mA, phase 0 ns, 1 us ramp                      error -16.2 mV
after_freeze  tt       0.8 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns                                   error -7.3 mV
after_freeze  tt       0.8 V, 8.3 ns, 4 LSB down from 1.1 mA, phase 0 ns                                 error 12.5 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB up from 0.2 mA, phase 0 ns                                  peak 170 mV above the specified step's 154 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB down from 1.3 mA, phase 0 ns                                peak 166 mV above the specified step's 162 mV
after_freeze  tt       0.8 V, 8.3 ns, full down from 2.0 mA, phase 0 ns                                  error -5.8 mV
after_freeze  tt       0.8 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 5 ns                                   error -7.3 mV
after_freeze  tt       0.8 V, 8.3 ns, 4 LSB down from 1.1 mA, phase 5 ns                                 error 12.5 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB up from 0.2 mA, phase 5 ns                                  peak 146 mV above the specified step's 133 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB down from 1.3 mA, phase 5 ns                                peak 165 mV above the specified step's 161 mV
after_freeze  tt       0.8 V, 8.3 ns, full down from 2.0 mA, phase 5 ns                                  error -5.8 mV
after_freeze  tt       0.8 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 10 ns                                  error -7.4 mV
after_freeze  tt       0.8 V, 8.3 ns, 4 LSB down from 1.1 mA, phase 10 ns                                error 12.7 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB up from 0.2 mA, phase 10 ns                                 peak 210 mV above the specified step's 197 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB down from 1.3 mA, phase 10 ns                               peak 165 mV above the specified step's 160 mV
after_freeze  tt       0.8 V, 8.3 ns, specified down from 1.2 mA, phase 10 ns                            error -4.4 mV
after_freeze  tt       0.8 V, 8.3 ns, full down from 2.0 mA, phase 10 ns                                 error -6.2 mV
after_freeze  tt       0.8 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 15 ns                                  error -7.4 mV
after_freeze  tt       0.8 V, 8.3 ns, 4 LSB down from 1.1 mA, phase 15 ns                                error 12.7 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB up from 0.2 mA, phase 15 ns                                 peak 193 mV above the specified step's 176 mV
after_freeze  tt       0.8 V, 8.3 ns, 32 LSB down from 1.3 mA, phase 15 ns                               peak 164 mV above the specified step's 159 mV
after_freeze  tt       0.8 V, 8.3 ns, full down from 2.0 mA, phase 15 ns                                 error -7.0 mV
after_freeze  tt       0.8 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp                        error -9.7 mV
after_freeze  tt       0.9 V, 8.3 ns, 1 LSB up from 1.0 mA, phase 0 ns                                   error 10.5 mV
after_freeze  tt       0.9 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns                                   peak 67 mV above the 4 LSB step's 55 mV
after_freeze  tt       0.9 V, 8.3 ns, 1 LSB up from 1.0 mA, phase 5 ns                                   error 10.5 mV
after_freeze  tt       0.9 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 5 ns                                   peak 68 mV above the 4 LSB step's 51 mV
after_freeze  tt       0.9 V, 8.3 ns, 16 LSB up from 1.0 mA, phase 5 ns                                  peak 159 mV above the specified step's 106 mV
after_freeze  tt       0.9 V, 8.3 ns, 1 LSB up from 1.0 mA, phase 10 ns                                  error 10.5 mV
after_freeze  tt       0.9 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 10 ns                                  peak 68 mV above the 4 LSB step's 48 mV
after_freeze  tt       0.9 V, 8.3 ns, 1 LSB up from 1.0 mA, phase 15 ns                                  error 10.4 mV
after_freeze  tt       0.9 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 15 ns                                  peak 68 mV above the 4 LSB step's 58 mV
after_freeze  tt       0.9 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp                        error -13.3 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns                                   peak 98 mV above the specified step's 94 mV; peak 98 mV above the 4 LSB step's 71 mV
after_freeze  tt       1.0 V, 8.3 ns, 4 LSB down from 1.4 mA, phase 0 ns                                 peak 152 mV for a small step
after_freeze  tt       1.0 V, 8.3 ns, 8 LSB up from 1.0 mA, phase 0 ns                                   peak 114 mV above the specified step's 94 mV
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB up from 0.2 mA, phase 0 ns                                  peak 183 mV above the specified step's 94 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 5 ns                                   peak 186 mV for a small step; peak 186 mV above the specified step's 78 mV; peak 186 mV above the 4 LSB step's 56 mV
after_freeze  tt       1.0 V, 8.3 ns, 4 LSB down from 1.4 mA, phase 5 ns                                 peak 148 mV for a small step; peak 148 mV above the 8 LSB step's 148 mV
after_freeze  tt       1.0 V, 8.3 ns, 8 LSB up from 1.0 mA, phase 5 ns                                   peak 113 mV above the specified step's 78 mV
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB up from 0.2 mA, phase 5 ns                                  peak 161 mV above the specified step's 78 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 10 ns                                  peak 186 mV for a small step; peak 186 mV above the specified step's 137 mV; peak 186 mV above the 4 LSB step's 54 mV
after_freeze  tt       1.0 V, 8.3 ns, 4 LSB down from 1.4 mA, phase 10 ns                                peak 149 mV for a small step; peak 149 mV above the 8 LSB step's 145 mV
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB up from 0.2 mA, phase 10 ns                                 peak 244 mV above the specified step's 137 mV
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB down from 1.7 mA, phase 10 ns                               peak 308 mV above the specified step's 240 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 15 ns                                  peak 185 mV for a small step; peak 185 mV above the specified step's 116 mV; peak 185 mV above the 4 LSB step's 69 mV
after_freeze  tt       1.0 V, 8.3 ns, 4 LSB down from 1.4 mA, phase 15 ns                                peak 150 mV for a small step
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB up from 0.2 mA, phase 15 ns                                 peak 214 mV above the specified step's 116 mV
after_freeze  tt       1.0 V, 8.3 ns, 16 LSB down from 1.7 mA, phase 15 ns                               peak 302 mV above the specified step's 221 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp                        peak 118 mV for a small step; peak 118 mV above the 8 LSB step's 99 mV
after_freeze  tt       1.0 V, 8.3 ns, 2 LSB down from 1.2 mA, phase 0 ns, 1 us ramp                      not frozen at the end of the hold
after_freeze  tt       1.0 V, 8.3 ns, 8 LSB down from 1.7 mA, phase 0 ns, 1 us ramp                      error -7.2 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 4 LSB down from 1.2 mA, phase 0 ns                                 error 20.9 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 8 LSB down from 1.4 mA, phase 0 ns                                 peak 177 mV above the specified step's 153 mV; peak 177 mV above the 16 LSB step's 162 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 16 LSB down from 1.8 mA, phase 0 ns                                peak 162 mV above the specified step's 153 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB up from 0.2 mA, phase 0 ns                                  peak 252 mV above the specified step's 136 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB down from 1.8 mA, phase 0 ns                                peak 175 mV above the specified step's 153 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 4 LSB down from 1.2 mA, phase 5 ns                                 error 20.9 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 16 LSB up from 1.0 mA, phase 5 ns                                  peak 115 mV above the specified step's 114 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 16 LSB down from 1.8 mA, phase 5 ns                                peak 162 mV above the specified step's 155 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB up from 0.2 mA, phase 5 ns                                  peak 216 mV above the specified step's 114 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB down from 1.8 mA, phase 5 ns                                peak 174 mV above the specified step's 155 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 4 LSB down from 1.2 mA, phase 10 ns                                error 19.6 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 8 LSB down from 1.4 mA, phase 10 ns                                peak 177 mV above the specified step's 154 mV; peak 177 mV above the 16 LSB step's 162 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 16 LSB down from 1.8 mA, phase 10 ns                               peak 162 mV above the specified step's 154 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB up from 0.2 mA, phase 10 ns                                 peak 324 mV above the specified step's 179 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB down from 1.8 mA, phase 10 ns                               peak 174 mV above the specified step's 154 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 4 LSB down from 1.2 mA, phase 15 ns                                error 19.6 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 8 LSB down from 1.4 mA, phase 15 ns                                peak 177 mV above the specified step's 154 mV; peak 177 mV above the 16 LSB step's 162 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 16 LSB down from 1.8 mA, phase 15 ns                               peak 162 mV above the specified step's 154 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB up from 0.2 mA, phase 15 ns                                 peak 288 mV above the specified step's 157 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 32 LSB down from 1.8 mA, phase 15 ns                               peak 175 mV above the specified step's 154 mV
after_freeze  ff_hot   0.8 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp                        error -5.1 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 0 ns                                   peak 222 mV above the specified step's 159 mV; peak 222 mV above the 4 LSB step's 85 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 5 ns                                   peak 222 mV above the specified step's 168 mV; peak 222 mV above the 4 LSB step's 82 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 10 ns                                  peak 222 mV above the specified step's 150 mV; peak 222 mV above the 4 LSB step's 85 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 15 ns                                  peak 221 mV above the specified step's 150 mV; peak 221 mV above the 4 LSB step's 88 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 8 LSB up from 1.0 mA, phase 15 ns                                  peak 151 mV above the specified step's 150 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 2 LSB up from 1.0 mA, phase 0 ns, 1 us ramp                        error 6.9 mV
after_freeze  ff_hot   1.0 V, 7.5 ns, 8 LSB up from 1.0 mA, phase 0 ns, 1 us ramp                        error 4.7 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 1 LSB down from 1.02 mA, 1 us ramp                        peak 5 mV above the 5 ns step's 5 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 1 LSB down from 1.02 mA, 2 us ramp                        peak 5 mV above the 5 ns step's 5 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 1 LSB down from 1.02 mA, 1 us ramp                 peak 5 mV above the 5 ns step's 5 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 1 LSB down from 1.02 mA, 2 us ramp                 peak 5 mV above the 5 ns step's 5 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 2 LSB up from 1.00 mA, 5 ns step                          error -9.8 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 2 LSB down from 1.04 mA, 5 ns step                        error 5.3 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 2 LSB up from 1.00 mA, 1 us ramp                          sink 0.50 LSB; error -9.2 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 2 LSB down from 1.04 mA, 1 us ramp                        error 5.6 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 2 LSB up from 1.00 mA, 2 us ramp                          sink 0.45 LSB; error -8.6 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 2 LSB up from 1.00 mA, 5 us ramp                          error -6.0 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 5 ns step                   error -9.9 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 2 LSB down from 1.04 mA, 5 ns step                 error 5.3 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 1 us ramp                   sink 0.50 LSB; error -9.2 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 2 LSB down from 1.04 mA, 1 us ramp                 error 5.6 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 2 us ramp                   sink 0.46 LSB; error -8.7 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 5 us ramp                   error -6.0 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 4 LSB up from 1.00 mA, 5 ns step                          error -23.0 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 4 LSB down from 1.09 mA, 5 ns step                        error 6.8 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 4 LSB up from 1.00 mA, 1 us ramp                          error -21.1 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 4 LSB down from 1.09 mA, 1 us ramp                        error 8.4 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 4 LSB up from 1.00 mA, 2 us ramp                          sink 0.41 LSB; error -19.8 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 4 LSB down from 1.09 mA, 2 us ramp                        error 7.0 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 4 LSB up from 1.00 mA, 5 us ramp                          error -14.5 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 4 LSB down from 1.09 mA, 5 us ramp                        error 6.9 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 5 ns step                   error -23.0 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 4 LSB down from 1.09 mA, 5 ns step                 error 6.8 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 1 us ramp                   error -21.1 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 4 LSB down from 1.09 mA, 1 us ramp                 error 8.4 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 2 us ramp                   sink 0.41 LSB; error -19.8 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 4 LSB down from 1.09 mA, 2 us ramp                 error 7.0 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 5 us ramp                   error -14.5 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 4 LSB down from 1.09 mA, 5 us ramp                 error 6.9 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 8 LSB down from 1.17 mA, 5 ns step                        sink 3.33 LSB; error 34.7 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 8 LSB down from 1.17 mA, 1 us ramp                        error 40.0 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 8 LSB down from 1.17 mA, 2 us ramp                        sink 2.88 LSB; error 30.8 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 8 LSB down from 1.17 mA, 5 us ramp                        sink 3.11 LSB; error 21.6 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 8 LSB down from 1.17 mA, 5 ns step                 sink 3.33 LSB; error 34.7 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 8 LSB down from 1.17 mA, 1 us ramp                 error 40.0 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 8 LSB down from 1.17 mA, 2 us ramp                 sink 2.78 LSB; error 31.5 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 8 LSB down from 1.17 mA, 5 us ramp                 sink 3.08 LSB; error 21.8 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 16 LSB up from 1.00 mA, 5 us ramp                         error -30.5 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 16 LSB up from 1.00 mA, 5 us ramp                  error -30.6 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 32 LSB up from 1.00 mA, 5 us ramp                         error -21.7 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, 32 LSB down from 1.69 mA, 5 us ramp                       error 8.3 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 32 LSB up from 1.00 mA, 5 us ramp                  error -21.7 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, 32 LSB down from 1.69 mA, 5 us ramp                sink 3.55 LSB; error 25.8 mV
slow          ss_cold  0.8 V, 7.3 ns, as made, specified down from 1.20 mA, 1 us ramp                    peak 229 mV above the 5 ns step's 175 mV; 229 mV below 0.6 V, beyond the specified step's 186 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 1 LSB up from 1.00 mA, 5 ns step                          error -5.0 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 1 LSB up from 1.00 mA, 5 ns step                   error -5.0 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 2 LSB up from 1.00 mA, 5 ns step                          error -8.2 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 2 LSB down from 1.14 mA, 5 ns step                        error 12.1 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 2 LSB up from 1.00 mA, 1 us ramp                          error -7.4 mV; peak 90 mV above the 5 ns step's 88 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 2 LSB down from 1.14 mA, 1 us ramp                        error 8.7 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 2 LSB down from 1.14 mA, 2 us ramp                        error 7.2 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 5 ns step                   error -5.0 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 2 LSB down from 1.14 mA, 5 ns step                 error -13.4 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 1 us ramp                   error -4.1 mV; peak 79 mV above the 5 ns step's 69 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 2 LSB down from 1.14 mA, 1 us ramp                 error -11.3 mV; peak 69 mV above the 5 ns step's 69 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 2 us ramp                   error -4.2 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 2 LSB down from 1.14 mA, 2 us ramp                 error 7.1 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 4 LSB up from 1.00 mA, 5 ns step                          error -8.1 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 4 LSB down from 1.29 mA, 5 ns step                        error -5.4 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 4 LSB up from 1.00 mA, 1 us ramp                          error -5.1 mV; peak 90 mV above the 5 ns step's 52 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 4 LSB down from 1.29 mA, 1 us ramp                        error -7.4 mV; peak 135 mV above the 5 ns step's 122 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 4 LSB up from 1.00 mA, 2 us ramp                          peak 90 mV above the 5 ns step's 52 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 4 LSB down from 1.29 mA, 2 us ramp                        error -4.0 mV; peak 158 mV above the 5 ns step's 122 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 4 LSB down from 1.29 mA, 5 us ramp                        peak 136 mV above the 5 ns step's 122 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 5 ns step                   error -8.0 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 1 us ramp                   peak 73 mV above the 5 ns step's 52 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 4 LSB down from 1.29 mA, 1 us ramp                 error -6.4 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 2 us ramp                   peak 79 mV above the 5 ns step's 52 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 4 LSB down from 1.29 mA, 2 us ramp                 error -4.0 mV; peak 86 mV above the 5 ns step's 73 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 8 LSB up from 1.00 mA, 5 ns step                          error -7.9 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 8 LSB down from 1.58 mA, 5 ns step                        error -4.3 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 8 LSB up from 1.00 mA, 1 us ramp                          error -6.9 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 8 LSB down from 1.58 mA, 1 us ramp                        error -6.1 mV; peak 188 mV above the 5 ns step's 163 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 8 LSB down from 1.58 mA, 2 us ramp                        error -4.0 mV; peak 224 mV above the 5 ns step's 163 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 8 LSB down from 1.58 mA, 5 us ramp                        error 7.9 mV; peak 295 mV above the 5 ns step's 163 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 8 LSB up from 1.00 mA, 5 ns step                   error -4.7 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 8 LSB down from 1.58 mA, 5 ns step                 error -8.9 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 8 LSB up from 1.00 mA, 1 us ramp                   error 4.9 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 8 LSB down from 1.58 mA, 1 us ramp                 error -4.6 mV; peak 165 mV above the 5 ns step's 124 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 8 LSB up from 1.00 mA, 2 us ramp                   error -5.9 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 8 LSB down from 1.58 mA, 5 us ramp                 error -7.6 mV; peak 128 mV above the 5 ns step's 124 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 16 LSB down from 1.35 mA, 5 ns step                       error -8.3 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 16 LSB up from 0.20 mA, 1 us ramp                         error -5.6 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 16 LSB down from 1.35 mA, 1 us ramp                       error -9.0 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 16 LSB down from 1.35 mA, 2 us ramp                       error -4.1 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 16 LSB up from 0.20 mA, 5 us ramp                         peak 346 mV above the 5 ns step's 149 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, 16 LSB down from 1.35 mA, 5 us ramp                       error -4.9 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 16 LSB up from 0.20 mA, 5 ns step                  error -5.5 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 16 LSB up from 0.20 mA, 1 us ramp                  error -4.8 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 16 LSB down from 1.35 mA, 1 us ramp                error -4.3 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, 16 LSB down from 1.35 mA, 2 us ramp                error -4.7 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, specified down from 1.20 mA, 5 ns step                    error -9.1 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, specified down from 1.20 mA, 1 us ramp                    error -5.3 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, specified up from 0.20 mA, 2 us ramp                      sink 0.00 LSB; error -12.4 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, specified down from 1.20 mA, 5 ns step             error -5.9 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, specified down from 1.20 mA, 1 us ramp             error -6.6 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, full up from 0.20 mA, 5 ns step                           error -4.3 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, full down from 2.00 mA, 5 ns step                         error -4.2 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, full up from 0.20 mA, 1 us ramp                           peak 526 mV above the 5 ns step's 267 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, full down from 2.00 mA, 1 us ramp                         error -8.3 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, full down from 2.00 mA, 2 us ramp                         peak 332 mV above the 5 ns step's 325 mV
slow          ss_cold  1.0 V, 7.3 ns, as made, full down from 2.00 mA, 5 us ramp                         error -8.0 mV; peak 399 mV above the 5 ns step's 325 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, full down from 2.00 mA, 5 ns step                  error -6.6 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, full up from 0.20 mA, 1 us ramp                    error -5.1 mV
slow          ss_cold  1.0 V, 7.3 ns, upper tap 2 ns, full up from 0.20 mA, 5 us ramp                    error -5.8 mV
slow          tt       0.8 V, 8.3 ns, as made, 1 LSB up from 1.00 mA, 5 us ramp                          sink 0.49 LSB
slow          tt       0.8 V, 8.3 ns, as made, 1 LSB down from 1.03 mA, 5 us ramp                        peak 10 mV above the 5 ns step's 7 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 1 LSB up from 1.00 mA, 5 us ramp                   sink 0.49 LSB
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 1 LSB down from 1.03 mA, 5 us ramp                 peak 10 mV above the 5 ns step's 7 mV
slow          tt       0.8 V, 8.3 ns, as made, 2 LSB up from 1.00 mA, 5 ns step                          error -7.3 mV
slow          tt       0.8 V, 8.3 ns, as made, 2 LSB up from 1.00 mA, 1 us ramp                          error -5.8 mV
slow          tt       0.8 V, 8.3 ns, as made, 2 LSB up from 1.00 mA, 2 us ramp                          error -4.8 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 5 ns step                   error -7.3 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 1 us ramp                   error -5.8 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 2 us ramp                   error -4.8 mV
slow          tt       0.8 V, 8.3 ns, as made, 4 LSB down from 1.14 mA, 5 ns step                        error 12.5 mV
slow          tt       0.8 V, 8.3 ns, as made, 4 LSB up from 1.00 mA, 1 us ramp                          error -18.2 mV
slow          tt       0.8 V, 8.3 ns, as made, 4 LSB down from 1.14 mA, 1 us ramp                        error 5.4 mV
slow          tt       0.8 V, 8.3 ns, as made, 4 LSB up from 1.00 mA, 2 us ramp                          sink 0.41 LSB; error -15.1 mV
slow          tt       0.8 V, 8.3 ns, as made, 4 LSB down from 1.14 mA, 2 us ramp                        error 5.6 mV
slow          tt       0.8 V, 8.3 ns, as made, 4 LSB up from 1.00 mA, 5 us ramp                          error -7.7 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 4 LSB down from 1.14 mA, 5 ns step                 error 12.5 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 1 us ramp                   error -18.2 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 4 LSB down from 1.14 mA, 1 us ramp                 error 5.4 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 2 us ramp                   sink 0.41 LSB; error -15.1 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 4 LSB down from 1.14 mA, 2 us ramp                 error 5.6 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 5 us ramp                   error -7.7 mV
slow          tt       0.8 V, 8.3 ns, as made, 8 LSB down from 1.27 mA, 1 us ramp                        peak 60 mV above the 5 ns step's 60 mV
slow          tt       0.8 V, 8.3 ns, as made, 8 LSB down from 1.27 mA, 2 us ramp                        error 31.3 mV
slow          tt       0.8 V, 8.3 ns, as made, 8 LSB down from 1.27 mA, 5 us ramp                        error 17.6 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 8 LSB down from 1.27 mA, 1 us ramp                 peak 60 mV above the 5 ns step's 55 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 8 LSB down from 1.27 mA, 2 us ramp                 error 31.3 mV; peak 55 mV above the 5 ns step's 55 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 8 LSB down from 1.27 mA, 5 us ramp                 error 17.6 mV
slow          tt       0.8 V, 8.3 ns, as made, 16 LSB down from 1.54 mA, 1 us ramp                       peak 325 mV above the 5 ns step's 84 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, 16 LSB down from 1.54 mA, 1 us ramp                peak 83 mV above the 5 ns step's 82 mV
slow          tt       0.8 V, 8.3 ns, as made, 32 LSB down from 1.28 mA, 1 us ramp                       peak 187 mV above the 5 ns step's 166 mV
slow          tt       0.8 V, 8.3 ns, as made, specified down from 1.20 mA, 2 us ramp                    157 mV below 0.6 V, beyond the specified step's 154 mV
slow          tt       0.8 V, 8.3 ns, as made, specified up from 0.20 mA, 5 us ramp                      error -20.4 mV
slow          tt       0.8 V, 8.3 ns, as made, specified down from 1.20 mA, 5 us ramp                    peak 190 mV above the 5 ns step's 162 mV; 190 mV below 0.6 V, beyond the specified step's 154 mV
slow          tt       0.8 V, 8.3 ns, upper tap 2 ns, specified up from 0.20 mA, 5 us ramp               sink 0.39 LSB; error -12.7 mV
slow          tt       0.8 V, 8.3 ns, as made, full down from 2.00 mA, 5 ns step                         error -5.8 mV
slow          tt       0.8 V, 8.3 ns, as made, full down from 2.00 mA, 2 us ramp                         error -10.5 mV
slow          tt       0.9 V, 8.3 ns, as made, 1 LSB up from 1.00 mA, 5 ns step                          error 10.5 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, 1 LSB up from 1.00 mA, 5 ns step                   error 10.5 mV
slow          tt       0.9 V, 8.3 ns, as made, 2 LSB up from 1.00 mA, 1 us ramp                          error -6.9 mV
slow          tt       0.9 V, 8.3 ns, as made, 2 LSB up from 1.00 mA, 2 us ramp                          sink 0.48 LSB; error -5.4 mV
slow          tt       0.9 V, 8.3 ns, as made, 2 LSB down from 1.12 mA, 2 us ramp                        peak 43 mV above the 5 ns step's 43 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 1 us ramp                   error -6.9 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 2 us ramp                   sink 0.48 LSB; error -5.4 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, 2 LSB down from 1.12 mA, 2 us ramp                 peak 43 mV above the 5 ns step's 43 mV
slow          tt       0.9 V, 8.3 ns, as made, 4 LSB up from 1.00 mA, 1 us ramp                          peak 61 mV above the 5 ns step's 55 mV
slow          tt       0.9 V, 8.3 ns, as made, 4 LSB down from 1.24 mA, 1 us ramp                        peak 93 mV above the 5 ns step's 85 mV
slow          tt       0.9 V, 8.3 ns, as made, 4 LSB up from 1.00 mA, 2 us ramp                          peak 62 mV above the 5 ns step's 55 mV
slow          tt       0.9 V, 8.3 ns, as made, 4 LSB down from 1.24 mA, 2 us ramp                        peak 138 mV for a small step; peak 138 mV above the 5 ns step's 85 mV
slow          tt       0.9 V, 8.3 ns, as made, 4 LSB up from 1.00 mA, 5 us ramp                          error -6.7 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 1 us ramp                   peak 58 mV above the 5 ns step's 55 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, 4 LSB down from 1.24 mA, 1 us ramp                 peak 93 mV above the 5 ns step's 92 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 2 us ramp                   peak 59 mV above the 5 ns step's 55 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 5 us ramp                   error -6.7 mV
slow          tt       0.9 V, 8.3 ns, as made, 8 LSB down from 1.48 mA, 1 us ramp                        peak 200 mV above the 5 ns step's 157 mV
slow          tt       0.9 V, 8.3 ns, as made, 8 LSB up from 1.00 mA, 2 us ramp                          error -4.7 mV
slow          tt       0.9 V, 8.3 ns, as made, 8 LSB down from 1.48 mA, 5 us ramp                        peak 198 mV above the 5 ns step's 157 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, 8 LSB up from 1.00 mA, 2 us ramp                   error -4.7 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, 8 LSB down from 1.48 mA, 5 us ramp                 peak 201 mV above the 5 ns step's 99 mV
slow          tt       0.9 V, 8.3 ns, as made, 16 LSB down from 1.96 mA, 2 us ramp                       peak 278 mV above the 5 ns step's 160 mV
slow          tt       0.9 V, 8.3 ns, as made, 16 LSB down from 1.96 mA, 5 us ramp                       peak 246 mV above the 5 ns step's 160 mV
slow          tt       0.9 V, 8.3 ns, as made, specified down from 1.20 mA, 5 us ramp                    138 mV below 0.6 V, beyond the specified step's 127 mV
slow          tt       0.9 V, 8.3 ns, as made, full down from 2.00 mA, 5 us ramp                         peak 459 mV above the 5 ns step's 259 mV
slow          tt       1.0 V, 8.3 ns, as made, 2 LSB down from 1.19 mA, 5 ns step                        peak 104 mV for a small step
slow          tt       1.0 V, 8.3 ns, as made, 2 LSB up from 1.00 mA, 1 us ramp                          peak 116 mV for a small step; peak 116 mV above the 5 ns step's 98 mV
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 1 us ramp                   peak 104 mV for a small step; peak 104 mV above the 5 ns step's 86 mV
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, 2 LSB down from 1.19 mA, 2 us ramp                 peak 103 mV for a small step; peak 103 mV above the 5 ns step's 72 mV
slow          tt       1.0 V, 8.3 ns, as made, 4 LSB down from 1.37 mA, 5 ns step                        peak 152 mV for a small step
slow          tt       1.0 V, 8.3 ns, as made, 4 LSB up from 1.00 mA, 1 us ramp                          error -5.8 mV; peak 461 mV for a small step; peak 461 mV above the 5 ns step's 71 mV
slow          tt       1.0 V, 8.3 ns, as made, 4 LSB down from 1.37 mA, 1 us ramp                        peak 152 mV for a small step; peak 152 mV above the 5 ns step's 152 mV
slow          tt       1.0 V, 8.3 ns, as made, 4 LSB up from 1.00 mA, 2 us ramp                          peak 116 mV for a small step; peak 116 mV above the 5 ns step's 71 mV
slow          tt       1.0 V, 8.3 ns, as made, 4 LSB down from 1.37 mA, 2 us ramp                        peak 172 mV for a small step; peak 172 mV above the 5 ns step's 152 mV
slow          tt       1.0 V, 8.3 ns, as made, 4 LSB down from 1.37 mA, 5 us ramp                        peak 142 mV for a small step
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, 4 LSB down from 1.37 mA, 5 ns step                 peak 159 mV for a small step
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 1 us ramp                   peak 100 mV above the 5 ns step's 71 mV
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 2 us ramp                   peak 103 mV for a small step; peak 103 mV above the 5 ns step's 71 mV
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, 4 LSB down from 1.37 mA, 2 us ramp                 peak 186 mV for a small step; peak 186 mV above the 5 ns step's 159 mV
slow          tt       1.0 V, 8.3 ns, as made, 8 LSB down from 1.74 mA, 1 us ramp                        peak 189 mV above the 5 ns step's 152 mV
slow          tt       1.0 V, 8.3 ns, as made, 8 LSB up from 1.00 mA, 2 us ramp                          peak 327 mV above the 5 ns step's 114 mV
slow          tt       1.0 V, 8.3 ns, as made, 8 LSB down from 1.74 mA, 2 us ramp                        peak 221 mV above the 5 ns step's 152 mV
slow          tt       1.0 V, 8.3 ns, as made, 8 LSB up from 1.00 mA, 5 us ramp                          peak 160 mV above the 5 ns step's 114 mV
slow          tt       1.0 V, 8.3 ns, as made, 8 LSB down from 1.74 mA, 5 us ramp                        peak 182 mV above the 5 ns step's 152 mV
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, 8 LSB down from 1.74 mA, 5 us ramp                 peak 191 mV above the 5 ns step's 135 mV
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, 16 LSB down from 1.68 mA, 5 us ramp                error 10.2 mV
slow          tt       1.0 V, 8.3 ns, as made, specified up from 0.20 mA, 1 us ramp                      peak 131 mV above the 5 ns step's 94 mV
slow          tt       1.0 V, 8.3 ns, as made, specified down from 1.20 mA, 1 us ramp                    138 mV below 0.6 V, beyond the specified step's 94 mV
slow          tt       1.0 V, 8.3 ns, as made, specified up from 0.20 mA, 2 us ramp                      peak 152 mV above the 5 ns step's 94 mV
slow          tt       1.0 V, 8.3 ns, as made, specified up from 0.20 mA, 5 us ramp                      peak 166 mV above the 5 ns step's 94 mV
slow          tt       1.0 V, 8.3 ns, as made, specified down from 1.20 mA, 5 us ramp                    121 mV below 0.6 V, beyond the specified step's 94 mV
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, specified up from 0.20 mA, 1 us ramp               peak 104 mV above the 5 ns step's 94 mV
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, specified up from 0.20 mA, 2 us ramp               peak 132 mV above the 5 ns step's 94 mV
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, specified up from 0.20 mA, 5 us ramp               peak 146 mV above the 5 ns step's 94 mV
slow          tt       1.0 V, 8.3 ns, as made, full down from 2.00 mA, 2 us ramp                         peak 328 mV above the 5 ns step's 323 mV
slow          tt       1.0 V, 8.3 ns, upper tap 2 ns, full up from 0.20 mA, 5 us ramp                    sink 0.49 LSB; error -4.7 mV
slow          ff_hot   0.8 V, 7.5 ns, as made, 2 LSB down from 1.10 mA, 5 us ramp                        peak 20 mV above the 5 ns step's 20 mV
slow          ff_hot   0.8 V, 7.5 ns, upper tap 2 ns, 2 LSB down from 1.10 mA, 5 us ramp                 peak 20 mV above the 5 ns step's 20 mV
slow          ff_hot   0.8 V, 7.5 ns, as made, 4 LSB down from 1.20 mA, 5 ns step                        error 20.9 mV
slow          ff_hot   0.8 V, 7.5 ns, as made, 4 LSB up from 1.00 mA, 1 us ramp                          sink 0.49 LSB; error -10.9 mV
slow          ff_hot   0.8 V, 7.5 ns, as made, 4 LSB up from 1.00 mA, 2 us ramp                          sink 0.37 LSB; error -8.7 mV
slow          ff_hot   0.8 V, 7.5 ns, as made, 4 LSB down from 1.20 mA, 2 us ramp                        error 4.2 mV
slow          ff_hot   0.8 V, 7.5 ns, upper tap 2 ns, 4 LSB down from 1.20 mA, 5 ns step                 error 20.9 mV
slow          ff_hot   0.8 V, 7.5 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 1 us ramp                   sink 0.49 LSB; error -10.9 mV
slow          ff_hot   0.8 V, 7.5 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 2 us ramp                   sink 0.37 LSB; error -8.7 mV
slow          ff_hot   0.8 V, 7.5 ns, upper tap 2 ns, 4 LSB down from 1.20 mA, 2 us ramp                 error 4.2 mV
slow          ff_hot   0.8 V, 7.5 ns, as made, 8 LSB down from 1.40 mA, 5 us ramp                        error 11.0 mV
slow          ff_hot   0.8 V, 7.5 ns, upper tap 2 ns, 8 LSB down from 1.40 mA, 1 us ramp                 peak 74 mV above the 5 ns step's 62 mV
slow          ff_hot   0.8 V, 7.5 ns, upper tap 2 ns, 8 LSB down from 1.40 mA, 5 us ramp                 error 11.0 mV
slow          ff_hot   0.8 V, 7.5 ns, as made, 16 LSB up from 1.00 mA, 2 us ramp                         error -7.5 mV
slow          ff_hot   0.8 V, 7.5 ns, as made, 16 LSB down from 1.80 mA, 2 us ramp                       peak 231 mV above the 5 ns step's 162 mV
slow          ff_hot   0.8 V, 7.5 ns, as made, 16 LSB down from 1.80 mA, 5 us ramp                       sink 2.73 LSB
slow          ff_hot   1.0 V, 7.5 ns, as made, 2 LSB down from 1.25 mA, 5 us ramp                        error 26.7 mV
slow          ff_hot   1.0 V, 7.5 ns, upper tap 2 ns, 2 LSB up from 1.00 mA, 1 us ramp                   peak 148 mV above the 5 ns step's 137 mV
slow          ff_hot   1.0 V, 7.5 ns, upper tap 2 ns, 2 LSB down from 1.25 mA, 5 us ramp                 error 26.7 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, 4 LSB up from 1.00 mA, 1 us ramp                          peak 226 mV above the 5 ns step's 85 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, 4 LSB up from 1.00 mA, 2 us ramp                          peak 220 mV above the 5 ns step's 85 mV
slow          ff_hot   1.0 V, 7.5 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 1 us ramp                   peak 153 mV above the 5 ns step's 85 mV
slow          ff_hot   1.0 V, 7.5 ns, upper tap 2 ns, 4 LSB up from 1.00 mA, 2 us ramp                   peak 149 mV above the 5 ns step's 85 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, 8 LSB up from 1.00 mA, 1 us ramp                          peak 523 mV above the 5 ns step's 156 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, 8 LSB down from 1.98 mA, 1 us ramp                        peak 210 mV above the 5 ns step's 179 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, 8 LSB up from 1.00 mA, 2 us ramp                          peak 226 mV above the 5 ns step's 156 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, 8 LSB down from 1.98 mA, 2 us ramp                        error 26.7 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, 8 LSB up from 1.00 mA, 5 us ramp                          peak 228 mV above the 5 ns step's 156 mV
slow          ff_hot   1.0 V, 7.5 ns, upper tap 2 ns, 8 LSB down from 1.98 mA, 2 us ramp                 error 26.7 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, specified up from 0.20 mA, 1 us ramp                      peak 165 mV above the 5 ns step's 159 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, specified up from 0.20 mA, 2 us ramp                      not frozen at the end of the hold; error 46.1 mV; peak 196 mV above the 5 ns step's 159 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, specified down from 1.20 mA, 2 us ramp                    202 mV below 0.6 V, beyond the specified step's 102 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, specified up from 0.20 mA, 5 us ramp                      peak 206 mV above the 5 ns step's 159 mV
slow          ff_hot   1.0 V, 7.5 ns, upper tap 2 ns, specified up from 0.20 mA, 1 us ramp               peak 165 mV above the 5 ns step's 159 mV
slow          ff_hot   1.0 V, 7.5 ns, upper tap 2 ns, specified up from 0.20 mA, 2 us ramp               peak 187 mV above the 5 ns step's 159 mV
slow          ff_hot   1.0 V, 7.5 ns, upper tap 2 ns, specified up from 0.20 mA, 5 us ramp               peak 197 mV above the 5 ns step's 159 mV
slow          ff_hot   1.0 V, 7.5 ns, as made, full up from 0.20 mA, 5 us ramp                           peak 239 mV above the 5 ns step's 230 mV
slow          ss_cold  0.8 V, 7.3 ns, sink held at the wake, specified up from 0.20 mA, 5 ns step        error 4.8 mV
slow          ss_cold  0.8 V, 7.3 ns, sink held at the wake, specified down from 1.20 mA, 5 ns step      not frozen at the end of the hold
slow          ss_cold  0.8 V, 7.3 ns, sink held at the wake, specified down from 1.20 mA, 1 us ramp      not frozen at the end of the hold; error -17.1 mV
slow          ss_cold  0.8 V, 7.3 ns, sink held at the wake, specified up from 0.20 mA, 2 us ramp        error 4.3 mV
slow          ss_cold  0.8 V, 7.3 ns, sink held at the wake, specified down from 1.20 mA, 2 us ramp      not frozen at the end of the hold
slow          ss_cold  0.8 V, 7.3 ns, sink held at the wake, specified up from 0.20 mA, 5 us ramp        error 4.6 mV
slow          ss_cold  0.8 V, 7.3 ns, sink held at the wake, specified down from 1.20 mA, 5 us ramp      sink 2.56 LSB; error 6.4 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, sink held, specified up from 0.20 mA, 5 ns step    error 4.3 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, sink held, specified down from 1.20 mA, 5 ns step  not frozen at the end of the hold; error 11.5 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, sink held, specified up from 0.20 mA, 1 us ramp    error 4.3 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, sink held, specified down from 1.20 mA, 1 us ramp  not frozen at the end of the hold
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, sink held, specified up from 0.20 mA, 2 us ramp    error 5.2 mV
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, sink held, specified down from 1.20 mA, 2 us ramp  not frozen at the end of the hold
slow          ss_cold  0.8 V, 7.3 ns, upper tap 2 ns, sink held, specified up from 0.20 mA, 5 us ramp    error 4.1 mV
slow          tt       0.9 V, 8.3 ns, sink held at the wake, 4 LSB down from 1.24 mA, 5 ns step          not frozen at the end of the hold; peak 201 mV for a small step
slow          tt       0.9 V, 8.3 ns, sink held at the wake, 4 LSB down from 1.24 mA, 1 us ramp          error 19.1 mV; peak 104 mV for a small step
slow          tt       0.9 V, 8.3 ns, sink held at the wake, 4 LSB down from 1.24 mA, 2 us ramp          error 32.3 mV; peak 165 mV for a small step
slow          tt       0.9 V, 8.3 ns, sink held at the wake, 4 LSB up from 1.00 mA, 5 us ramp            error -6.7 mV
slow          tt       0.9 V, 8.3 ns, SLEW 8 at the wake, 4 LSB down from 1.24 mA, 5 ns step             peak 255 mV for a small step
slow          tt       0.9 V, 8.3 ns, SLEW 8 at the wake, 4 LSB down from 1.24 mA, 1 us ramp             peak 300 mV for a small step; peak 300 mV above the 5 ns step's 255 mV
slow          tt       0.9 V, 8.3 ns, SLEW 8 at the wake, 4 LSB up from 1.00 mA, 5 us ramp               error -6.7 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, sink held, 4 LSB down from 1.24 mA, 5 ns step      not frozen at the end of the hold
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, sink held, 4 LSB down from 1.24 mA, 1 us ramp      peak 81 mV above the 5 ns step's 62 mV
slow          tt       0.9 V, 8.3 ns, upper tap 2 ns, sink held, 4 LSB up from 1.00 mA, 5 us ramp        error -6.7 mV
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 0.1 us later, phase 0 ns                        output +1.2 mV before the step
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 0.1 us later, phase 5 ns                        output +1.3 mV before the step
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 0.1 us later, phase 10 ns                       output +1.3 mV before the step
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 0.1 us later, phase 15 ns                       output +1.4 mV before the step
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 0.5 us later, phase 0 ns                        output +2.6 mV before the step
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 0.5 us later, phase 5 ns                        output +2.6 mV before the step
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 0.5 us later, phase 10 ns                       output +2.6 mV before the step
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 0.5 us later, phase 15 ns                       output +2.6 mV before the step
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 1.0 us later, phase 0 ns                        output +1.9 mV before the step
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 1.0 us later, phase 5 ns                        output +1.9 mV before the step
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 1.0 us later, phase 10 ns                       output +1.9 mV before the step
warm          ss_cold  0.8 V, 7.3 ns, resume at 11, step 1.0 us later, phase 15 ns                       output +1.9 mV before the step
warm          tt       0.9 V, 8.3 ns, resume at 5, step 0.1 us later, phase 0 ns                         output +3.1 mV before the step
warm          tt       0.9 V, 8.3 ns, resume at 5, step 0.1 us later, phase 5 ns                         output +3.2 mV before the step
warm          tt       0.9 V, 8.3 ns, resume at 5, step 0.1 us later, phase 10 ns                        output +3.3 mV before the step
warm          tt       0.9 V, 8.3 ns, resume at 5, step 0.1 us later, phase 15 ns                        output +3.4 mV before the step; froze at 22 against need 20
warm          tt       0.9 V, 8.3 ns, resume at 5, step 0.5 us later, phase 0 ns                         output +3.8 mV before the step; froze at 22 against need 20
warm          tt       0.9 V, 8.3 ns, resume at 5, step 0.5 us later, phase 5 ns                         output +3.7 mV before the step
warm          tt       0.9 V, 8.3 ns, resume at 5, step 0.5 us later, phase 10 ns                        output +3.7 mV before the step
warm          tt       0.9 V, 8.3 ns, resume at 5, step 0.5 us later, phase 15 ns                        output +3.7 mV before the step; froze at 22 against need 20
warm          tt       0.9 V, 8.3 ns, resume at 5, step 1.0 us later, phase 15 ns                        froze at 22 against need 20
warm          ff_hot   1.0 V, 7.5 ns, resume at 3, step 0.1 us later, phase 0 ns                         output -7.1 mV before the step
warm          ff_hot   1.0 V, 7.5 ns, resume at 3, step 0.1 us later, phase 5 ns                         output -7.4 mV before the step
warm          ff_hot   1.0 V, 7.5 ns, resume at 3, step 0.1 us later, phase 10 ns                        output -7.6 mV before the step
warm          ff_hot   1.0 V, 7.5 ns, resume at 3, step 0.1 us later, phase 15 ns                        output -7.8 mV before the step
warm          ff_hot   1.0 V, 7.5 ns, resume at 3, step 0.5 us later, phase 0 ns                         output -3.2 mV before the step
warm          ff_hot   1.0 V, 7.5 ns, resume at 3, step 0.5 us later, phase 5 ns                         output -3.0 mV before the step
warm          ff_hot   1.0 V, 7.5 ns, resume at 3, step 0.5 us later, phase 10 ns                        output -2.9 mV before the step
warm          ff_hot   1.0 V, 7.5 ns, resume at 3, step 0.5 us later, phase 15 ns                        output -2.8 mV before the step
warm          ff_hot   1.0 V, 7.5 ns, resume at 3, step 1.0 us later, phase 0 ns                         output +1.0 mV before the step
warm          ff_hot   1.0 V, 7.5 ns, resume at 3, step 1.0 us later, phase 5 ns                         output +1.0 mV before the step
============  =======  ================================================================================  =====================================================================================================================
