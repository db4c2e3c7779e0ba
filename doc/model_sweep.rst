Model sweep
===========

These are model figures from the cycle-level model in ``model/``, made by ``make sweep``
(``python3 -m model.sweep``). The array currents come from the power_array_dc bench at each corner,
and the comparator, timing and sinking-loop figures are placeholders from the architecture, recorded in
``model/params.json`` until their block benches exist. Comparator noise is 0.5 mV rms
at the output, an estimate, with a fixed seed for every case. Each event must freeze once, at
exactly one LSB above the lowest code that holds the rail with the coarse units it froze with, with
an error within 4 mV over the last 0.2 us of the run. A load step must recover within 3 us and undershoot by at most
300 mV, and start-up must settle within 6 us of the start of the 1 us supply ramp
(reset is released 1.1 us after its start). Settling and recovery use a 5 mV band.

The sweep took 37 s of CPU time (18 s on two processes) for 451 runs.


Summary
-------

The undershoot is that of the 0.2 to 1.2 mA step at its worst sampling phase. Recovery is the worst over all steps and phases, and the limit cycle is the largest peak deviation over the estimator window with nominal thresholds.

=======  ===============  =============  ==================  ================  ============
Corner   Undershoot (mV)  Recovery (us)  Frozen at need + 1  Limit cycle (mV)  Failing runs
=======  ===============  =============  ==================  ================  ============
ss_cold  203 at 6 ns      1.85           143 of 151          4.8               32
tt       192 at 6 ns      2.08           145 of 151          14.8              7
ff_hot   231 at 7 ns      1.98           139 of 145          31.2              6
=======  ===============  =============  ==================  ================  ============


Load steps
----------

Each step starts from a frozen state settled at the first load, and is run at 20 sampling phases 1 ns apart. The phase is the time from a sampling edge to the start of the step.

=======  ==========  ==================  =============  ===========  ============  ==============
Corner   Step (mA)   Peak (mV)           Recovery (us)  Code - need  Sink (LSB)    Failing phases
=======  ==========  ==================  =============  ===========  ============  ==============
ss_cold  0.2 to 1.2  under 203 at 6 ns   1.50 at 6 ns   +1           1.51 to 1.51  0
ss_cold  1.2 to 0.2  over 160 at 2 ns    1.81 at 11 ns  +1           1.65 to 1.65  0
ss_cold  0.2 to 2.0  under 445 at 10 ns  0.58 at 10 ns  +1           1.56 to 1.57  20
ss_cold  2.0 to 0.2  over 182 at 9 ns    1.85 at 19 ns  +1           1.65 to 1.65  0
tt       0.2 to 1.2  under 192 at 6 ns   2.08 at 6 ns   +1           1.05 to 1.05  0
tt       1.2 to 0.2  over 166 at 4 ns    1.92 at 4 ns   +1           1.64 to 1.64  0
tt       0.2 to 2.0  under 305 at 11 ns  1.80 at 0 ns   +1           1.75 to 1.75  1
tt       2.0 to 0.2  over 245 at 9 ns    1.99 at 16 ns  +1           1.64 to 1.64  0
ff_hot   0.2 to 1.2  under 231 at 7 ns   1.98 at 7 ns   +1           1.19 to 1.19  0
ff_hot   1.2 to 0.2  over 201 at 4 ns    1.83 at 4 ns   +1           1.35 to 1.35  0
ff_hot   0.2 to 2.0  under 288 at 12 ns  1.79 at 11 ns  +1           1.66 to 1.66  0
ff_hot   2.0 to 0.2  over 290 at 10 ns   1.92 at 11 ns  +1           1.35 to 1.35  0
=======  ==========  ==================  =============  ===========  ============  ==============


Undershoot and recovery of the 0.2 to 1.2 mA step by phase
----------------------------------------------------------

==========  ============  ============  =======  =======  ===========  ===========
Phase (ns)  ss_cold (mV)  ss_cold (us)  tt (mV)  tt (us)  ff_hot (mV)  ff_hot (us)
==========  ============  ============  =======  =======  ===========  ===========
0           151           0.61          140      1.93     107          1.71
1           148           0.61          139      1.93     102          1.71
2           144           0.61          139      1.92     101          1.71
3           141           0.61          89       1.90     190          1.92
4           137           0.60          85       1.90     89           1.71
5           133           0.60          81       1.89     84           1.69
6           203           1.50          192      2.08     80           1.69
7           199           1.50          192      2.08     231          1.98
8           195           1.50          192      2.08     231          1.98
9           192           1.50          150      1.91     231          1.98
10          188           1.50          145      1.91     231          1.98
11          184           1.50          144      1.96     231          1.98
12          181           1.49          144      1.95     142          1.72
13          177           1.49          143      1.95     137          1.72
14          173           1.49          143      1.95     133          1.72
15          170           1.49          142      1.95     129          1.72
16          166           1.49          142      1.95     124          1.72
17          162           1.49          141      1.95     120          1.72
18          159           1.49          141      1.95     115          1.72
19          155           1.49          140      1.95     111          1.72
==========  ============  ============  =======  =======  ===========  ===========


Sinking loop
------------

The sinking loop is the architecture's two-pole placeholder, with the array's output conductance G at the frozen code taken from the power_array_dc bench.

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

=======  =========  =============  ====  ====  ==========  ==========  ================  ======
Corner   Load (mA)  Settling (us)  Code  Need  Error (mV)  Sink (LSB)  Limit cycle (mV)  Result
=======  =========  =============  ====  ====  ==========  ==========  ================  ======
ss_cold  0.2        2.48           11    10    0.14        1.65        5.0               pass
ss_cold  1.0        2.01           48    47    0.24        1.71        4.1               pass
ss_cold  2.0        1.60           94    93    0.11        1.58        4.2               pass
tt       0.2        3.19           5     4     0.12        1.64        19.9              pass
tt       1.0        3.21           18    17    -0.12       1.36        12.7              pass
tt       2.0        2.91           35    34    0.22        1.75        10.8              pass
ff_hot   0.2        3.11           3     2     -0.13       1.35        30.1              pass
ff_hot   1.0        3.12           10    9     0.28        1.82        25.5              pass
ff_hot   2.0        3.13           18    17    0.14        1.66        26.6              pass
=======  =========  =============  ====  ====  ==========  ==========  ================  ======


Freeze rule
-----------

Start-up from reset at loads that put the demand (load and divider) at 0.05 to 0.95 LSB above need - 1, in tenths of an LSB. The column lists the frozen code less the need, in that order.

=======  ====  ==============  =============================  =======
Corner   Need  Load (mA)       Code - need by tenth           Failing
=======  ====  ==============  =============================  =======
ss_cold  10    0.194 to 0.213  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ss_cold  24    0.497 to 0.517  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ss_cold  47    0.996 to 1.015  +1 +1 +1 +1 +1 +1 +1 +1 +1 +2  1
ss_cold  93    1.992 to 2.012  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       4     0.181 to 0.235  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
tt       9     0.482 to 0.537  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       17    0.964 to 1.019  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
tt       34    1.988 to 2.043  +0 +0 +1 +1 +1 +1 +1 +1 +1 +1  2
ff_hot   2     0.126 to 0.236  +1 +1 +1 +1 +1 +1 +1 +1 +1 +1  0
ff_hot   5     0.494 to 0.604  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   9     0.984 to 1.094  +0 +1 +1 +1 +1 +1 +1 +1 +1 +1  1
ff_hot   17    1.965 to 2.075  +0 +0 +1 +1 +1 +1 +1 +1 +1 +1  2
=======  ====  ==============  =============================  =======

The estimate error is the window mean at the freeze less the code that would meet the demand exactly at 0.6 V with the frozen coarse units, over every event of the corner except the mid-offset runs. The freeze lands one LSB above need only where the demand lies further than this error from a whole LSB.

=======  ======  ==========  ===========  ============  =============
Corner   Events  Mean (LSB)  Sigma (LSB)  Lowest (LSB)  Highest (LSB)
=======  ======  ==========  ===========  ============  =============
ss_cold  151     +0.009      0.063        -0.232        +0.225
tt       151     +0.022      0.061        -0.179        +0.250
ff_hot   145     +0.014      0.060        -0.147        +0.153
=======  ======  ==========  ===========  ============  =============


Limit cycle
-----------

The amplitude is the peak deviation from 0.6 V over the 32 clocks before the freeze. It must stay within 50 mV less three sigma of the dead-zone comparators' offsets (3 mV sigma at the output). The narrowed runs move both dead-zone thresholds inward by three sigma. Exits count the clocks outside the zone after the step first reached 1 LSB.

=======  =========  ============  =====  =============  =====  ===========  ========================================================
Corner   Load (mA)  Nominal (mV)  Exits  Narrowed (mV)  Exits  Freeze (us)  Result
=======  =========  ============  =====  =============  =====  ===========  ========================================================
ss_cold  0.2        4.8           0      4.6            0      3.18         pass
ss_cold  0.4        3.7           0      4.1            0      3.28         pass
ss_cold  0.6        4.8           0      5.0            0      3.28         pass
ss_cold  0.8        4.4           0      2.2            0      3.08         froze at 38 against need 38; froze at 38 against need 38
ss_cold  1.0        4.3           0      4.1            0      3.08         pass
ss_cold  1.2        2.1           0      2.1            0      3.02         pass
ss_cold  1.4        3.5           0      3.9            0      2.98         pass
ss_cold  1.6        3.7           0      2.7            0      2.96         pass
ss_cold  1.8        3.0           0      3.1            0      2.90         froze at 84 against need 84; froze at 84 against need 84
ss_cold  2.0        4.2           0      3.6            0      2.94         pass
tt       0.2        14.8          0      12.6           0      3.04         pass
tt       0.4        11.5          0      11.7           0      3.04         pass
tt       0.6        7.7           9      6.8            9      3.22         froze at 11 against need 11; froze at 11 against need 11
tt       0.8        11.1          0      12.6           7      3.14         pass
tt       1.0        10.6          5      12.7           6      3.22         pass
tt       1.2        6.4           0      6.4            4      3.20         pass
tt       1.4        11.1          0      10.5           0      2.96         pass
tt       1.6        12.0          0      12.0           0      3.00         pass
tt       1.8        8.8           0      6.5            0      2.98         pass
tt       2.0        10.8          0      11.0           0      2.88         pass
ff_hot   0.2        26.8          0      28.9           0      3.04         pass
ff_hot   0.4        29.3          0      29.4           0      2.84         pass
ff_hot   0.6        31.2          0      29.3           0      2.86         pass
ff_hot   0.8        20.7          16     27.0           16     3.28         pass
ff_hot   1.0        25.8          6      33.7           13     3.26         pass
ff_hot   1.2        26.0          5      26.0           11     3.18         pass
ff_hot   1.4        17.5          7      17.6           12     3.22         pass
ff_hot   1.6        17.4          3      17.2           9      3.12         froze at 14 against need 14; froze at 14 against need 14
ff_hot   1.8        26.2          6      25.6           6      3.06         pass
ff_hot   2.0        26.6          0      21.8           5      3.04         pass
=======  =========  ============  =====  =============  =====  ===========  ========================================================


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
tt       2.0        -2            4  0.5708    1.45           35 / 34      pass
tt       2.0        -2            8  0.5708    1.49           35 / 34      pass
tt       2.0        -1            4  0.5945    1.34           35 / 34      pass
tt       2.0        -1            8  0.5945    1.42           35 / 34      pass
tt       2.0        1             4  0.6296    1.44           35 / 34      pass
tt       2.0        1             8  0.6296    1.51           35 / 34      pass
tt       2.0        2             4  0.6452    1.39           35 / 34      pass
tt       2.0        2             8  0.6452    1.49           35 / 34      pass
ff_hot   2.0        -1            4  0.5802    1.45           18 / 17      pass
ff_hot   2.0        -1            8  0.5802    1.89           18 / 17      pass
=======  =========  ============  =  ========  =============  ===========  ======


Mid comparator offset
---------------------

=======  ===========  ================  ===========  ==========  ==========  =============================================
Corner   Offset (mV)  Event             Code / need  Error (mV)  Sink (LSB)  Result
=======  ===========  ================  ===========  ==========  ==========  =============================================
ss_cold  -10          start-up          92 / 93      -2.45       0.00        froze at 92 against need 93
ss_cold  -10          step from 0.2 mA  92 / 93      -3.15       0.09        froze at 92 against need 93; recovery 3.65 us
ss_cold  +10          start-up          96 / 93      2.42        3.02        froze at 96 against need 93
ss_cold  +10          step from 0.2 mA  96 / 93      3.42        2.79        froze at 96 against need 93; recovery 3.48 us
=======  ===========  ================  ===========  ==========  ==========  =============================================


Failures
--------

45 of 451 runs fail.

==========  =======  ====================================  =============================================
Group       Corner   Case                                  Failure
==========  =======  ====================================  =============================================
step        ss_cold  0.2 to 2.0 mA, phase 0 ns             undershoot 381 mV
step        ss_cold  0.2 to 2.0 mA, phase 1 ns             undershoot 374 mV
step        ss_cold  0.2 to 2.0 mA, phase 2 ns             undershoot 368 mV
step        ss_cold  0.2 to 2.0 mA, phase 3 ns             undershoot 361 mV
step        ss_cold  0.2 to 2.0 mA, phase 4 ns             undershoot 355 mV
step        ss_cold  0.2 to 2.0 mA, phase 5 ns             undershoot 348 mV
step        ss_cold  0.2 to 2.0 mA, phase 6 ns             undershoot 342 mV
step        ss_cold  0.2 to 2.0 mA, phase 7 ns             undershoot 335 mV
step        ss_cold  0.2 to 2.0 mA, phase 8 ns             undershoot 329 mV
step        ss_cold  0.2 to 2.0 mA, phase 9 ns             undershoot 322 mV
step        ss_cold  0.2 to 2.0 mA, phase 10 ns            undershoot 445 mV
step        ss_cold  0.2 to 2.0 mA, phase 11 ns            undershoot 439 mV
step        ss_cold  0.2 to 2.0 mA, phase 12 ns            undershoot 432 mV
step        ss_cold  0.2 to 2.0 mA, phase 13 ns            undershoot 426 mV
step        ss_cold  0.2 to 2.0 mA, phase 14 ns            undershoot 419 mV
step        ss_cold  0.2 to 2.0 mA, phase 15 ns            undershoot 413 mV
step        ss_cold  0.2 to 2.0 mA, phase 16 ns            undershoot 406 mV
step        ss_cold  0.2 to 2.0 mA, phase 17 ns            undershoot 400 mV
step        ss_cold  0.2 to 2.0 mA, phase 18 ns            undershoot 394 mV
step        ss_cold  0.2 to 2.0 mA, phase 19 ns            undershoot 387 mV
freeze      ss_cold  need 10, 0.1936 mA                    froze at 10 against need 10
freeze      ss_cold  need 24, 0.4971 mA                    froze at 24 against need 24
freeze      ss_cold  need 47, 1.0150 mA                    froze at 49 against need 47
freeze      ss_cold  need 93, 1.9925 mA                    froze at 93 against need 93
cycle       ss_cold  0.8 mA, zone nominal                  froze at 38 against need 38
cycle       ss_cold  0.8 mA, zone narrowed by 3 sigma      froze at 38 against need 38
cycle       ss_cold  1.8 mA, zone nominal                  froze at 84 against need 84
cycle       ss_cold  1.8 mA, zone narrowed by 3 sigma      froze at 84 against need 84
step        tt       0.2 to 2.0 mA, phase 11 ns            undershoot 305 mV
freeze      tt       need 9, 0.4824 mA                     froze at 9 against need 9
freeze      tt       need 17, 0.9644 mA                    froze at 17 against need 17
freeze      tt       need 34, 1.9884 mA                    froze at 34 against need 34
freeze      tt       need 34, 1.9945 mA                    froze at 34 against need 34
cycle       tt       0.6 mA, zone nominal                  froze at 11 against need 11
cycle       tt       0.6 mA, zone narrowed by 3 sigma      froze at 11 against need 11
freeze      ff_hot   need 5, 0.4939 mA                     froze at 5 against need 5
freeze      ff_hot   need 9, 0.9841 mA                     froze at 9 against need 9
freeze      ff_hot   need 17, 1.9646 mA                    froze at 17 against need 17
freeze      ff_hot   need 17, 1.9768 mA                    froze at 17 against need 17
cycle       ff_hot   1.6 mA, zone nominal                  froze at 14 against need 14
cycle       ff_hot   1.6 mA, zone narrowed by 3 sigma      froze at 14 against need 14
mid_offset  ss_cold  2.0 mA, mid -10 mV, start-up          froze at 92 against need 93
mid_offset  ss_cold  2.0 mA, mid -10 mV, step from 0.2 mA  froze at 92 against need 93; recovery 3.65 us
mid_offset  ss_cold  2.0 mA, mid +10 mV, start-up          froze at 96 against need 93
mid_offset  ss_cold  2.0 mA, mid +10 mV, step from 0.2 mA  froze at 96 against need 93; recovery 3.48 us
==========  =======  ====================================  =============================================
