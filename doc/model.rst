Model bench
===========

The model bench compares the cycle model in ``model/`` with the transistors on one figure, the
undershoot of the 0.2 to 1.2 mA load step with 5 ns edges. It is the command bench ``model`` of the
models configuration (``python3 -m model.bench``, or ``make model-bench CORNER=tt``) and runs once at
each corner. At that corner it simulates the blocks through signoff's header and netlists (the
comparator, divider and sinking loop from their extracted layouts, the power array, the bias and the
top level from their schematics), builds the model's parameters from those runs alone, runs the model's
step, and then runs the same step on the whole circuit. The row model_undershoot holds
``undershoot_error_pct = 100 * abs(model - transistors) / transistors`` to the specification's 15 %
at tt, ss_cold and ff_hot. Every deck and log stays in the run folder,
with the parameters the model used in ``corner_params.json``. ``make model-params`` gathers these
files of the three corners, with the power array at 0.8, 0.9 and 1.0 V, into ``model/params.json`` for
the long sweep (Model sweep).

Block simulations
-----------------

Each deck runs once, two at a time, with one ngspice thread each.

==========================  ===================================================  ==============================
Deck                        What it gives the model                              Method
==========================  ===================================================  ==============================
tb/power_array_dc.sp        unit currents against VOUT on a 50 mV grid, output   dc sweep of the forced output
                            conductance at 0.6 V
tb/comparator_noise.sp      preamp time constant, input-referred noise           ac and .noise, clock low
tb/comparator_offset.sp     trip point of the cell (no mismatch)                 bisection from both latch states
tb/model_comparator.sp      preamp gain and output swing, decision delay at      dc sweep of the input, then one
                            50, 5 and 0.5 mV                                     transient per size and sign
tb/loopgain.sp              sinking loop crossover, phase margin and gain at     code search, ac with the loop
                            100 Hz, at 0.2 mA                                    broken at the OTA input
tb/model_frozen.sp          each tap against VOUT, the sink gate against VOUT,   code search at 0.2 mA, ac with
                            the output capacitance, the sink's gm/I              a current into VOUT
tb/model_clock.sp           comparator clock to controller clock, and to the     whole top level from reset,
                            array gates, and the sampling edge's lag             400 ns
tb/model_loadstep.sp        the transistors' undershoot                          whole top level, 5.56 us
==========================  ===================================================  ==============================

The clock deck instantiates the top level as it is, so the buffer, delay cells and clock gate between
CLK and the controller are whatever spice/spur_sink.spice holds. It follows every array gate that switches
in the first four code moves after reset back to the controller clock edge before it and to the
comparators' edge before that, and takes the median. The noise figure comes from .noise of the preamp with the clock held low, and the StrongARM's
own noise while clocked is not simulated, so it is an estimate and is printed as
``noise_estimate_uv``. The park current (1.5 LSB) and the sink's largest current (300 uA) are design
values, and the OTA's slope factor of 1.3, which only sets where its drive saturates, is an
assumption. The comparators' offset sigma in the long sweep is the architecture's 3 mV at the
output, since no mismatch sample is run here.

Plant equations
---------------

The model's plant is the output node, Cout dVOUT/dt = I_array(code, VOUT) - I_load - I_sink - VOUT/R_div,
with the array's current interpolated from the power array's table at the corner's supply. Its
conductance against VOUT is the table's slope, so the array gives more current as the output falls.
The taps, the preamp, the decision delay and the clock path below were added for the bench, and
the sink, which the model had already, now takes its gm/I and gate coupling from the block simulations
in place of placeholders.

**Divider taps.** Each tap follows VOUT through its own first-order lead-lag,
tap(s) = k (1 + s tz)/(1 + s tp). The ac run gives the dc ratio k, the ratio at 1 GHz (k tz/tp) and
the lag tp - tz from the phase at 1 MHz. The lower tap leads, because its feed-forward capacitor passes
a fast fall at about 1.75 times the dc ratio, so on the load step it crosses VREF well before VOUT
has fallen the 46 mV that the dc ratio needs. The mid tap lags about 6 ns and the upper tap 23 to 29 ns.
In an ac run of tb/model_frozen.sp at ff_hot with the phases printed (outside the bench) the section
follows the lower and upper taps from 1 to 30 MHz, but the mid tap, which sits between the two, is
about three times too slow at 10 MHz (a phase of -0.13 rad against the section's -0.38). A section
matched to each tap's response at 10 MHz was tried and dropped (Attempts).

**Preamp.** The preamp's input-referred output y follows y' = (vs tanh(x/vs) - y)/tau, where x is the
tap less VREF and the cell's offset, tau comes from the ac run and vs = swing/gain from the dc sweep
(79 to 109 mV). A large excursion drives y only to about vs, so the preamp recovers from it faster than
a linear lag would. Each comparator has its own tap and preamp.

**Decision delay.** The StrongARM resolves y in ``t0 + tau_r ln(v0/abs(y))`` below v0 and in t0 above it.
t0 is the delay at 50 mV, tau_r comes from the decade between 5 and 0.5 mV, and v0 is where the
logarithm meets t0. A decision that is not resolved when the controller's clock arrives leaves the RS
latch with its previous decision, which the controller then reads.

**Clock path.** The controller acts on each sample after the measured controller delay, and the new
code reaches the array's gates after the measured code delay.

**Sink.** The sink carries I_park exp(gm/I x), where x is its gate's move since release. The gate
follows VOUT through the Miller capacitor by the measured coupling (0.47 to 0.61 at 10 MHz) and is
driven by the OTA, whose rate is set by the measured crossover at 0.2 mA. As the output falls, the sink's
current therefore drops by a factor e for every 1/(coupling gm/I) of fall (87 mV at ss_cold to 264 mV
at ff_hot) before the OTA has moved its gate, and the controller's wake then opens its switch.

Step placement
--------------

The model runs its step at 40 start times 0.5 ns apart after a sampling edge, from a state that froze
from reset at 0.2 mA. The undershoot falls slowly with the start time and jumps up by about one clock's
worth of fall where the lower comparator just misses a sample. The transistors' step is placed 1.5 ns
after the model's worst start time, measured from the comparators' own clock edge in the clock deck, so
that a small difference in timing cannot put it on the near side of that jump. Both figures of the row
are taken at that same start time. The lower tap then crosses VREF 15.6 to 16.4 ns after a sampling
edge, and the crossing is printed as ``tap_crossing_phase_ns``.

The loadstep bench places its step so that the lower tap crosses VREF 2.5 ns after a sampling edge.
With the preamp's lag of 7 to 8 ns the decision is then taken at the next edge, so that placement is
not the worst one. At tt the first run of this bench, with the step placed that way, gave 151.0 mV on
the transistors (crossing 2.4 ns after an edge), against 179.4 mV at the model's worst phase.

At ff_hot the wake's steps of 8 and 16 LSB overshoot the output to about 0.75 V. Before the reversal
rule (Controller, Reversal after a wake) the code then walked down by its held step while the upper tap,
which lags by more than 20 ns, still reported the output above the zone, and it reached code 0 before
the output fell back. That second dip set the undershoot at 344.4 mV on the transistors and 350.4 mV in
the model at the model's worst phase (first timed CI run, b113f21), and the model placed it at start
times where the transistors showed a milder one. With the rule the excursion above halves its step on
each clock and neither the model nor the transistors show the second dip, and the row holds at
164.2 mV against the model's 165.8 mV.

Results
-------

Each row is the model bench of the timed CI run of commit 2e6b382 at that corner (``signoff sim
signoff/spur_sink.toml model --corner CORNER`` runs the same). The model column is a model figure, the transistor column is from the extracted core (comparator,
divider and sinking loop extracted with capacitance only, the rest schematic).

=======  ==========  ==========  ==================  ====================  =========
Corner   Start (ns)  Model (mV)  Transistors (mV)    Model's worst (mV)    Error (%)
=======  ==========  ==========  ==================  ====================  =========
ss_cold  7.0         246.8       248.2               252.5 at 5.5 ns       0.56
tt       7.0         188.7       186.9               194.9 at 5.5 ns       0.96
ff_hot   8.0         165.8       164.2               172.8 at 6.5 ns       0.98
=======  ==========  ==========  ==================  ====================  =========

The block figures of the same runs:

=========================  ========  ========  ========
Figure                     ss_cold   tt        ff_hot
=========================  ========  ========  ========
LSB at 0.6 V (uA)          21.7      60.2      122.6
Cout (pF)                  223.0     203.0     182.9
preamp tau (ns)            7.32      8.30      7.48
preamp vs (mV)             108.7     82.8      79.0
noise, estimate (uV rms)   138       151       201
decision t0 (ns)           2.05      0.99      0.72
decision tau_r (ns)        0.96      0.19      0.10
decision v0 (mV)           9.3       28.1      39.9
lower tap lag (ns)         -17.5     -13.9     -10.6
controller delay (ns)      7.99      4.47      3.24
code delay (ns)            8.23      4.66      3.41
sink crossover (kHz)       122       304       507
sink phase margin (deg)    79.7      69.0      59.9
sink gm/I (1/V)            18.9      11.5      8.06
gate coupling              0.61      0.53      0.47
=========================  ========  ========  ========

Attempts
--------

Every run of the bench so far, in order. The results above are those of the last run of each corner.

=======  ==============================================================  ======================================
Corner   Bench as run                                                    Result
=======  ==============================================================  ======================================
tt       taps matched at 1 MHz and 1 GHz, the transistors' step placed   model 187.5 mV at its worst phase,
         as in the loadstep bench                                        transistors 151.0 mV, 24.1 %, at
                                                                         different start times
tt       the transistors' step at the model's worst phase plus 1.5 ns,   model 181.3, transistors 179.4 mV,
         both figures at that start time                                 1.07 %
ss_cold  as the second tt run                                            0.13 %
ff_hot   as the second tt run                                            no figure: the clock deck traced only
                                                                         the first four coarse gates, and at
                                                                         ff_hot one coarse unit moved
ff_hot   the clock deck traces every array gate, rising and falling      1.82 %
tt       as the ff_hot run before                                        1.07 %, code delay 2.90 ns
ss_cold  as the ff_hot run before                                        0.03 %, code delay 5.19 ns
ff_hot   taps matched at 10 MHz                                          1.82 %, the same start time
tt       taps matched at 10 MHz                                          model 275.9 mV (worst phase 1.5 ns),
                                                                         transistors 114.4 mV, 141 %
ff_hot   taps matched at 1 MHz and 1 GHz again                           1.82 %
tt       taps matched at 1 MHz and 1 GHz again                           1.07 %
all      seven delay cells and the restructured controller (CI runs of   0.56 to 1.76 %, ff_hot on the second
         b113f21 and 37f525e)                                            dip at 344.4 mV
ff_hot   the reversal rule after every excursion (commit b21b022,       0.91 %, 164.3 mV
         a run since replaced at its path)
all      the reversal rule after a wake (CI run of 2e6b382)              0.56 to 0.98 %
=======  ==============================================================  ======================================
