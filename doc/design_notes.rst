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

Divider
-------

**Upper tap lagged VOUT by 16 to 22 ns.** The first divider had feed-forward capacitors only from VOUT
to tap_lo (2.9 pF) and from tap_hi to VSS (1.9 pF). After a 50 mV output step tap_lo crossed its
half-way level 0.02 ns before VOUT, tap_mid 1.1 to 1.3 ns after it and tap_hi 15.8 to 21.6 ns after it,
against the 2 ns that spur-sink architecture (Budgets) allows any tap (divider bench on the extracted
layout, tt, ss_cold and ff_hot, run build/div_lag_before). One nanosecond after the fall tap_hi had moved by only 2 % of its
share. Cause: nothing bridged the two middle units, so tap_mid and tap_hi followed tap_lo through 10 and
20 kOhm, which had to recharge the lower capacitor and the gates on both taps. The upper comparator saw
an overshoot late, and the controller's walk down after a wake ran past the need (Controller and flow).

Fix: a compensated divider. Each segment carries a capacitor inversely proportional to its resistance,
c across each 11-unit segment and 11c across each middle unit, with c = 0.4 pF, and the taps' own loads
are fed from VOUT. These loads are the preamp gate on every tap and the OTA gate on tap_mid, half of the
rppd body capacitance of each adjoining segment, and the bottom plates on tap_mid. An ac run on the
extracted comparator gave 0.2 pF of input capacitance below 10 MHz and 0.11 pF at 100 MHz, because
about half of it charges through the preamp's tail. The OTA's input gave 0.15 to 0.2 pF over the corners.
The divider bench models both. The capacitors take 6,800 um2 of MIM, and the block grew from 13,307 to
17,981 um2.

Feeds sized exactly to the loads left the taps 0.9 to 1.1 mV late 20 ns after the fall at ff_hot and
up to 1.2 mV early at ss_cold, because cap_cmim moves 10 % against the gate loads (run
build/div_lag_exact). A tap late by then also lags a ramp, by about 3 ns at 1 MHz at ff_hot in an ac run
of the same deck, while it leads at 1 GHz, and the cycle model's first-order tap cannot hold that. Each feed is therefore sized about 10 % over its load, so every tap leads at every corner.
Every tap now crosses its half-way level within 0.015 ns of VOUT on the fall and on the rise. 20 ns
after the fall the taps are ahead of their share by 0.06 to 0.27 mV at ff_hot, 1.1 to 1.4 mV at tt and
2.1 to 2.5 mV at ss_cold, and in the first nanosecond they lead by 16 to 33 % of their step, because the
preamp's gate charges only in part that fast (divider bench, extracted, run build/div_lag_after).

On the whole regulator at ff_hot (loadstep bench, extracted core), the return from 1.2 to 0.2 mA
overshot 215.5 mV before the fix and 181.6 mV after it, and 0.5 us after the return, where the run
ends, the output was 66.1 and 11.1 mV high (runs build/div_before_ff and build/div_after_ff). Neither run
is back within 5 mV of 0.6 V by then. The step itself dipped 132.7 mV and recovered in 1.72 us before,
and 136.9 mV and 1.56 us after.

The model bench at tt (``make model-params``, run build/model_params_tt) now finds every tap leading a
1 MHz ramp, tap_lo by 4.2 ns, tap_mid by 5.4 ns and tap_hi by 6.0 ns, with fast ratios of 1.33 to
1.45. Before, tap_lo led by 13.9 ns with a fast ratio of 1.75 and tap_hi lagged by 25.5 ns. Because
tap_lo leads less, the step at the model's worst phase dips deeper: 199.0 mV on the transistors and
199.1 mV in the model, against 186.9 and 188.7 mV before (model bench of the CI run at 2e6b382).

**The loadstep bench's worst phase no longer holds.** The bench gave no figures for the run after the
fix, because tap_lo crossed 0.3 V 5.49 ns after its sampling edge, past the bench's 5 ns window. Its
figures above were read from its waveform with the bench's own measurement, without the window check,
so its step is not at the worst phase. Cause: the bench places the step from an estimate of the crossing
that assumes a 28 mV fall of VOUT, which held while the old capacitor made tap_lo lead. tap_lo now
follows its share and needs a 46 mV fall. In the same run the controller froze at 4.0 us rather than
2.9 us, so the step came while the output was still 13 mV high. Not mended.

Frozen state
------------

**A small load rise after freeze woke the controller with a whole coarse unit.** At tt, 1.0 to 1.12 mA
(disturb bench, schematic) the output reached the lower zone edge 160 ns after the step, the wake
added 16 LSB (1 mA) for a need of two, and the output swung to 0.72 V and then down to 0.28 V, 321 mV in
all. Cause: the sink cannot give up its reserve in time. Its gate follows VOUT through Cc only in part,
against its own capacitance, and the OTA is slow, so the sink still carried 0.83 of its 1.34 LSB when
the output had fallen 45 mV. The cycle model, whose sink followed VOUT one for one, showed no wake at
all. Fix in the model: the sink's current is exponential in its gate, and the gate follows VOUT by a
factor of 0.7 (gate_coupling, from that run). The model then woke for the case as the transistors did.
Fix in the design: a wake starts at 8 LSB and doubles on its next clock outside the zone. The case now
peaks at 68 mV and freezes again with the sink at 1.35 LSB (disturb bench, tt, extracted core, CI run).

**A first wake step of 8 made the large steps worse.** With the wake at 8, the specified step's
undershoot at ss_cold rose from 177 to 213 mV (loadstep bench, ss_cold, schematic), and in the cycle
model the full-range step (0.2 to 2 mA) undershot by up to 516 mV at ss_cold against 471 mV, 406 against
342 mV at tt and 491 against 323 mV at ff_hot (``make sweep``). Cause: both start from 0.2 mA, a code
below one coarse unit, and need many coarse units at once. Attempted fix: the first step 8 only from a
frozen code of 16 or more, and 16 below it. The model's full-range step came back to 472, 345 and
321 mV and its specified step to 226, 188 and 232 mV, and on the drawn core the specified step's
undershoot was 178 mV at ss_cold (loadstep bench). But the recovery at tt became 3.02 us, past the
specification's 3 us: the freeze after the 16-LSB search left the released sink 15 mV high, and the
sinking loop took 1.5 us to bring it within 5 mV (loadstep bench, tt, extracted core). With a first
step of 8 everywhere the same step recovers in 2.25 us. The attempt was reverted, so the wake starts at 8
from every code, and the full-range step's cost is listed with graded_wake.

**A wake graded by the starved flag's lead gave no help.** The first attempt started a wake at 1 LSB
after a starved flag that led the zone decision by two clocks and at 4 LSB after one. In the cycle model
it engaged for the specified step at some sampling phases, and the undershoot at ss_cold reached
309 mV. Cause: the flag rises when the sink has lost most of its current, which takes about as large a
fall of VOUT as the zone edge does, whatever the step's size. Kept: a start at 1 LSB after a lead of
three clocks, which does not touch the specified step and seldom engages. The wake at ff_hot is still
too strong for a one-LSB load change (180 mV, disturb bench, ff_hot, schematic), and stays listed as
graded_wake.

**Window edges moved with the supply.** The overloaded edge reached 3.41 LSB at ff, 85 C, 0.8 V
(``make crossings``). Cause: the reference strings end at the flag inverter's threshold, near VDD/2,
while the LSB unit has VDD - 0.6 V across it, so at a low supply the references lose less than the LSB.
Fix: the overloaded reference is four strings of four 0.27u units, and the edge rows hold at 0.8 and
1.0 V. The edges are 0.40 to 0.54 LSB and 2.22 to 3.32 LSB over the three corners at both supplies
(sink_window bench, extracted sinking loop).

**Mismatch of the window's edges read high.** Over 40 samples at tt the overloaded edge had a sigma of
0.092 LSB with nine reference units and again with sixteen. Cause: the bench divided by a single
1u/0.13u LSB device, whose own mismatch is 3.2 %. Fix: the bench's LSB is a sixteenth of a 16-finger
unit, closer to the array's average LSB. The sigma is now 0.085 LSB at the overloaded edge and 0.028 LSB
at the starved edge (sink_window bench, tt, 40 samples, extracted sinking loop), 0.25 LSB at three sigma
at the plan's limit. The bench's reference still varies by 2 % sigma and is part of that figure.

**The window costs current while frozen.** The window's copies and reference strings draw about 16 uA
at tt, 1 mA, and input current less load rose from 126 to 141.5 uA against the specification's 200 uA
(startup bench, tt, extracted core, CI run). The plan allowed for gating the comparisons around a slow
tick; they stay on, because the flags open the controller's clock at once.

**The sink's current could not be probed on its extraction.** Magic renumbers the sink's eight fingers,
so the device name that the startup and disturb benches read was gone. Fix: a meter on the bench, a copy
of the sink whose gate, source and drain follow the sink's own nets through unity-gain sources, which
load nothing in the IP.

**A window move made while the sink lags leaves it short.** At tt, 1.12 to 1.0 mA the sink rose slowly
past the overloaded edge while the output was still 17 mV high, the move released the sink at the park
level of 1.36 LSB where 2.36 was needed, and the output was 8.5 mV high 3 us after the step (disturb
bench, tt, schematic). Not mended: the sinking loop's crossover at 1 mA is near 150 kHz, and a faster
loop at heavy load, where the phase margin is 86 to 98 degrees, is the lever. Listed as the row
disturb_error_tt.

Drawn blocks
------------

**Comparator decided 5 mV wrongly after its first drawing.** The first layout passed DRC, LVS and the
delay row, but at ss_cold the output had not settled 4 ns after the clock and at ff_hot the decision
flipped over later cycles (comparator bench, extracted). Cause: uneven coupling, for example 1.7 fF from
clk to lat_n against 0.27 fF to lat_p. Fix: tracks in the same order seen from either side, and supply
shields between the latch nodes and the preamp. The row comparator_correct now holds every decision at
5 mV. The preamp is slower on the extraction (8.3 ns against 6.5 ns at tt), because each of its output
nodes carries about 22 fF of wiring against the 2 fF estimate.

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
present. Fix: ``xtrtol=7`` restores the default tolerance, which halved the time points, and the
transient's step is 2 ns. A later run at ss_cold, 0.8 V, 2 mA stopped with a time-step collapse during the
supply ramp. Fix: a 1 ns ceiling on the step (``tran 2n 8u 0 1n``), which cost less than a tighter
``reltol`` (43 s against 54 s for the first 1.5 us).

Comparator
----------

**Input pair out of headroom.** The first pair, 24u/0.83u at 1 uA each, needed 0.456 V from source to
gate at ss_cold and left the tail 0.044 V. The plan's 17 nA/sq assumed 0.5 uA a device. Fix: a wider pair
at 15 nA/sq (now 80u/0.6u at 2 uA a side), 0.38 V, which leaves the tail 0.12 V.

**Preamp output too low at ss_cold.** Diode loads of 1u/6u sat at 0.41 V, below the StrongARM's window.
Fix: a smaller W/L for the loads, which puts the output at 0.51 V at ss_cold.

**Hysteresis from the RS latch.** With the StrongARM driving the NAND gates directly, the trip point moved
0.5 mV toward the held decision, because a NAND input's load depends on the latch's state. Fix: equal
inverter pairs between the StrongARM and the latch.

**Offset dominated by the StrongARM.** With 1 um2 input devices the StrongARM gave 1.2 mV of a 1.46 mV
offset sigma. Fix: 4u/0.5u inputs and 1.5u/0.2u regeneration devices, 1.18 mV in all, at the cost of
more common-mode kickback (1.8 to 3.3 mV at tt on the tap model).

**Preamp too slow for the controller's loop.** At 2 uA the preamp's time constant was 10 to 12 ns, and at
tt, 1.0 V the whole regulator then sat in a +-55 mV fine limit cycle that left the zone every 16 clocks
and never froze (startup bench). Fix: 4 uA with loads of half the length, 5.9 to 6.7 ns
(comparator_noise bench, pre_tau_ns), at an offset sigma of 1.25 mV over 20 samples at tt
(comparator_offset bench). The controller's rules were then made to hold for lags of 4 to 12 ns (see
Controller).

Controller and flow
-------------------

**vlnggen and SystemVerilog.** ``ngspice vlnggen`` names its output after the first source that ends in
.v, and exits 0 when Verilator fails. Fix: the wrapper is linked as a .v file, ``-sv`` is passed, and the
make target checks that the library exists.

**Reset before the first clock.** Verilator's flip-flops start at zero and see no edge from a reset held
low from time 0, so run and park read 0 until the first clock, which the clock gate then never passes.
Fix: the library is built with ``--x-initial-edge``, and the smoke deck checks run and park at 5 ns.

**A missing controller library is silent.** d_cosim prints a message, ngspice exits 0 and every output
stays 0. Fix: every transient bench measures a freeze, which fails without the controller, and a pytest
case must fail with the library absent.

**One transient a session.** After ``reset`` and a second transient in the same ngspice session, run and
park stay 0 at the bridge while the model holds 1, because the compiled wrapper keeps its last outputs in
a static table. Fix: no deck runs two transients with the controller. The loadstep bench places its step
from the expected slope instead of a first run, and its measurement fails when the phase it got is not
the worst one.

**Decisions reach the controller at its clock edge.** In the flow, the comparators' decisions arrive
within 0.6 ns of the controller's clock edge at ss_cold and pass through about 35 cells before the
registers, and the path between registers takes 8.7 ns routed at the slow corner against a 5 ns clock.
Setup slack is -6.9 ns. Verilator's zero-delay model cannot show this. Partial fix: the controller clock
now lags the comparators' clock by four delay cells (4.65 ns at ss_cold). The remaining fix, not made
yet, is to compute the next state for each decision a clock ahead so that the decisions only select it,
and to register the applied code.

**A 0.5 mV mid decision resolved after the controller's edge.** The decision capture bench drives a zone
and the mid comparator with 0.5 mV through the top level's own clock tree. With four delay cells the
controller's edge came 4.6 ns after the buffered clock at ss_cold, 0.8 V, and the mid decision, which
also passes its own clock gate and resolves slowly near its latch's metastable point, came 0.57 ns after
the edge. A decision that late can reach some state registers and not others. Fix: seven delay cells.
The edge now comes 7.94 ns after the buffered clock at ss_cold, 4.44 ns at tt and 3.22 ns at ff_hot, and
the 0.5 mV decisions resolve 3.09 ns (zone) and 2.43 ns (mid) ahead of it at ss_cold (decision_capture
bench, comparators extracted, ``signoff sim`` at each corner). The flow's input delays are set from these
margins, and the rows decision_margin_zone and decision_margin_mid hold the transistors to them.

**Fine limit cycle left the zone at tt, 1.0 V.** With the preamp's lag, an integral that moved on every
second clock and exits that moved the code 1 LSB a clock, the limit cycle grew to about +-55 mV at tt,
1.0 V and never froze (startup bench), and the cycle model with a 12 ns lag reproduced it. Fix: the fine
integral moves only after five clocks with the same mid decision, and a return to the zone after an
excursion moves the code back by half the distance the excursion moved it. The model's largest cycle is
now 28 mV, and the startup bench froze at tt, 1.0 V at 2.87 us with 0.5 mV of error.

**Exits from fine tracking restarted the search at 16 LSB.** A limit-cycle exit counted as a new
disturbance, and at ss_cold, 1.0 V the 1.2 to 0.2 mA step took over 3 us to recover in the model. Fix: an
exit during fine tracking moves 1 LSB for three clocks and then doubles the step up to 16. A wake from
the frozen state still starts at 16. A wait of two clocks before doubling formed a search cycle that never
froze (ff_hot, 1.0 V, 1.8 mA, narrowed zone), so the wait is three.

**Freeze during a walk at low supply.** At tt, 0.8 V, 2 mA the array current falls steeply near 0.65 V,
the output rested near the upper zone edge, and the freeze landed three LSB above the need in the model.
Fix: the freeze count is held at zero while the mid decision has not changed for 16 clocks.

**Step placed before its sampling edge.** The loadstep bench first timed the step for VOUT to cross 0.554 V
1.5 ns after an edge. The lower tap, through its feed-forward capacitor, crossed 3.6 ns earlier than VOUT
would, so the crossing came 18 ns after the previous edge and the measurement failed. Fix: the step is
timed for the tap to cross about 28 mV below 0.6 V, 2.5 ns after an edge, and the bench then measured
phases of 1.8 to 2.4 ns at the three corners.

**No clock period reached ABC.** The platform reads the period only from an SDC variable named
``clk_period``. Fix: the variable was renamed.

**Restructured controller: the return still converted the code.** The first restructure (thermometer
code registers, the travel register, the registered window sum and the candidates selected by the
decisions) gave 5279 cells and 56,051 um2 in synthesis. On a 340 um die the setup slack after global
routing was -1.21 ns at the slow corner, and the worst path ran from the integral's fine thermometer
through its conversion to binary, the return's sum and the placement into the applied code
(``run_flow.sh``, stopped in detailed routing). Fix: the integral's fine units are kept in binary in a
register of their own beside the thermometer. The same run also showed detailed routing stalling: 1994
violations, most of them Metal2 shorts and spacing, after its second iteration at 78% of the core in
cells. Fix: one shift per reading of the decisions in place of one per rule (50,316 um2), and a 400 um die.

**Travel sum behind the rules.** On the 400 um die the flow closed routing with no violation, but the setup
slack was -0.058 ns at the slow corner (+0.430 fast), from the rules' choice of step through the travel's
sum into ``travel`` (``run_flow.sh``, 5394 cells, 58,892 um2). The path from ``low`` to its select had
0.012 ns. Fix: the travel is summed for each step size it can take, and the rules choose among the sums.
The freeze and return placements lost their subtract of the coarse units, and synthesis then left
0.45 ns between registers before placement.

**Decisions' paths thin once the rules met.** With the changes above and the flow's repair asked for a
margin of 0.2 ns (``SETUP_SLACK_MARGIN``), the routed controller met setup by 0.050 ns at the slow corner
(+0.439 fast), with 0.233 ns between registers, hold 0.121 ns and no violation (``run_flow.sh``, 5545
cells, 59,991 um2). The worst path ran from ``low`` through four buffers and its select into ``travel``,
a register that ``low`` cannot move inside the zone. Fix: the 35 state bits that ``low`` cannot move
inside the zone take a select of three candidates without ``low``. The flow then met setup by 0.089 ns
(+0.470 fast), 0.404 ns between registers, with hold 0.121 ns and no violation (``run_flow.sh``, 5431
cells, 59,084 um2); ``low`` to the window sum is now the worst path.

**Second dip at ff_hot.** With the restructured controller and seven delay cells the loadstep bench's
0.2 to 1.2 mA step at ff_hot dips 337.2 mV, past 300 mV (first timed CI run, b113f21, extracted core),
where it dipped 222 mV before. The first dip is shallow. The wake's steps of 8 and 16 LSB overshoot the
output to about 0.75 V, and the code then walks down by its step while the upper tap, which lags VOUT by
more than 20 ns (before its compensation was mended, see Divider), still reports the output above the zone, so the code reaches 0 and the output falls a
second time. The model bench, which places the step at the cycle model's worst phase, shows the same dip
at 344.4 mV, and the model gives 350.4 mV.

The fix was tried in the cycle model first, against its sweep (``make sweep``, 295 of 1533 runs failing
before). Each attempt lets an excursion opposite the last one halve its step on each clock, down to one
LSB. Attempt one let the halved step grow again after three clocks at one LSB, and was also the first RTL
(commit b21b022). The 0.2 to 1.2 mA step at ff_hot fell from 350 to 165 mV at the model's worst phase,
but start-up at light load and 1.0 V stopped freezing: from code 0 the first overshoot says little about
the need, and the halved walk back grew into a swing between the zone edges without end (279 runs
failing, tt, 1.0 V, 0.6 mA among them). Attempt two let the halved step stay at one LSB (222 runs
failing, start-up and freeze runs at 1.0 V at every corner among them), and attempt three let it grow
after seven clocks (220 runs failing, a start-up at tt, 1.0 V, 0.47 mA cycling between code 0 and 12).
Attempt four, the design now, applies the rule only to the excursions that follow a wake and keeps the
growth after three clocks. Start-up is then the search it was, and the sweep has 222 failing runs, all
but 17 of them failing before too. With attempt one's RTL the transistors' step at ff_hot dipped 132.9 mV
in the loadstep bench and 164.3 mV at the model's worst phase (the model 165.8 mV), in runs since
replaced by those below at the same paths. On the transistors (``signoff sim
signoff/spur_sink.toml loadstep --corner C``, extracted core, runs build/s4_loadstep_C) the step dips
132.7 mV at ff_hot, 158.6 mV at tt and 225.6 mV at ss_cold and recovers within 2.23 us, and the model
bench's transistor run at the model's worst phase gives 164.2 mV at ff_hot against the model's 165.8 mV
(run build/s4_model_ff). The flow on the changed controller met setup by 0.120 ns (+0.463 fast), hold
0.121 ns and no violation (``run_flow.sh``, 5547 cells, 60,788 um2).

Crossings
---------

Each block's shortest bench was run once, outside CI, at four crossings of the operating ranges, besides
the signed corners (tt; ss at 0.8 V and -20 C with rppd and cap_cmim at wcs; ff at 1.0 V and 85 C with
them at bcs). The crossings are corners of a configuration of their own (``tb/crossings.toml``), which
includes the models configuration and so uses its benches, netlists and rows. ``make crossings`` runs
``signoff sim tb/crossings.toml BENCH --corner CROSSING`` for each bench and crossing and collects the
figures in ``build/crossings/figures.csv``; every figure below is from its last run, after the window's
reference was recentred. No mismatch is drawn. The comparator, divider and sinking loop are simulated
from their extracted layouts, the power array, bias and kit cells from their schematics. The sink
window's rows hold at 0.8 and 1.0 V, so it runs at both supplies at every crossing.

=========  =====  ======  ===========  =================
Crossing   MOS    Supply  Temperature  rppd and cap_cmim
=========  =====  ======  ===========  =================
ss_hi      ss     1.0 V   -20 C        wcs
ff_lo      ff     0.8 V   85 C         bcs
ss_bcs     ss     0.8 V   -20 C        bcs
ff_wcs     ff     1.0 V   85 C         wcs
=========  =====  ======  ===========  =================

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
sink window            ss_hi     sink_window        extracted  starved edge 0.48 / 0.40 LSB, overloaded edge 2.22 / 2.35     yes
                                                               LSB at 1.0 / 0.8 V, sink at freeze 1.08 / 1.76 LSB          
sink window            ff_lo     sink_window        extracted  starved edge 0.48 / 0.53 LSB, overloaded edge 3.32 / 2.61     yes
                                                               LSB at 0.8 / 1.0 V, sink at freeze 1.88 / 1.82 LSB          
sink window            ss_bcs    sink_window        extracted  starved edge 0.41 / 0.48 LSB, overloaded edge 2.36 / 2.22     yes
                                                               LSB at 0.8 / 1.0 V, sink at freeze 1.73 / 1.07 LSB          
sink window            ff_wcs    sink_window        extracted  starved edge 0.53 / 0.47 LSB, overloaded edge 2.61 / 3.32     yes
                                                               LSB at 1.0 / 0.8 V, sink at freeze 1.82 / 1.89 LSB          
divider, sink and OTA  ss_hi     mismatch           extracted  error 0.38 mV at 1 mA (code 15)                               yes
divider, sink and OTA  ff_lo     mismatch           extracted  error 0.68 mV at 1 mA (code 22)                               yes
divider, sink and OTA  ss_bcs    mismatch           extracted  error 0.36 mV at 1 mA (code 48)                               yes
divider, sink and OTA  ff_wcs    mismatch           extracted  error 0.33 mV at 1 mA (code 10)                               yes
frozen regulator       ss_hi     regulation         extracted  under 0.001 mV/mA over 0.2 to 2 mA                            yes
frozen regulator       ff_lo     regulation         extracted  0.102 mV/mA over 0.2 to 2 mA                                  yes
frozen regulator       ss_bcs    regulation         extracted  0.0139 mV/mA over 0.2 to 2 mA                                 yes
frozen regulator       ff_wcs    regulation         extracted  0.388 mV/mA over 0.2 to 2 mA                                  yes
=====================  ========  =================  =========  ============================================================  =====


The window flags are the starved and overloaded outputs at the frozen operating point of the loopgain
bench; both stay below 1 mV, so the sink rests inside its window after every code search. The first run
found the overloaded edge at 3.41 LSB at ff_lo, which led to the recentred reference (Frozen state). The
long transient benches were run at one crossing only: at ss_bcs, where the slow array meets the
smallest output capacitor (180 pF against 220 pF at ss_cold), the 0.2 to 1.2 mA step undershoots by
250 mV and recovers in 0.57 us (``signoff sim tb/crossings.toml loadstep --corner ss_bcs``, extracted
core, wake at 8). It is the deepest undershoot seen, 50 mV inside the specification's 300 mV, and it is
not a row.

Run times
---------

The CI job's time is set by the transistor transients of the models configuration. signoff starts the
benches' runs in a pool of eight, in the order of the first row that uses each bench, so the 21 startup
transients run first and the disturb bench's two runs last. In the second timed CI run (commit 37f525e,
3069 s in all, 2913 s on the rows) the startup runs took 492 to 708 s each and ended at 1821 s, the
loadstep runs 619 to 676 s, the model bench 530 to 570 s a corner, the disturb runs 731 and 749 s from
2010 s, and the flow 982 s from 1929 s, so the flow ended the run. About 19,700 core-seconds were spent
in all.

**Time a point.** Once the supply is up a transient takes about 5,400 time points a microsecond,
because the steps follow the clock's edges (median step 0.14 ns), and about 14 ms of one core a point,
so the time of a run is close to proportional to its simulated length. In a 1 us cut of the startup
deck at tt, 0.9 V, 1 mA, device evaluation took 32.8 s of 36.4 s (``rusage all``), with 16,933 Newton
iterations for 3,724 time points, 563 of them rejected. Factoring and solving took 2.6 s, so the
solver is no lever: KLU ran a 2 us cut in 121 s against 118 s with the default Sparse 1.3, on the same
9,261 points, and ``maxord=3`` left the points unchanged. The 1 ns ceiling sets only 5% of the steps
after the ramp. The decks keep their options. These cuts were run with ngspice alone on the deck that
signoff wrote for the run build/citime_startup_full, one at a time, in build/citime_opt.

**Bench lengths.** A transient bench need run only until the last window that its measurement reads
has closed:

=======================  =======  =======  ==============================================================  =======
Bench                    Before   After    Last window                                                     Points
=======================  =======  =======  ==============================================================  =======
startup                  7.5 us   6.5 us   error and sink over the last 0.5 us, after every run's hold     -13.7%
                                           within 4 mV (latest 5.57 us, tt, 0.8 V, 0.2 mA) and past the
                                           startup row's 6 us, and current over 2 us after the freeze
                                           (latest freeze 3.84 us, ss_cold, 0.8 V, 0.2 mA)
loadstep                 8.8 us   8.2 us   rows over the 3.2 us after the step, and the return's           -7.4%
                                           overshoot, which peaks 69 to 156 ns after the return
disturb                  10 us    10 us    the second 3 us hold ends the run                               0
model, transistor step   5.56 us  5.56 us  1 us after the step                                             0
=======================  =======  =======  ==============================================================  =======

The point counts are those of the second timed CI run's waveforms. Cut at 6.5 us, its 21 startup
waveforms give the same freeze, settle, hold and current figures, and the error moves by 0.2 mV or
less, except at tt, 0.8 V, 0.2 mA. There the output is still settling toward 0.6 V after the freeze
(3.45 mV at 6 us, 2.42 mV at 6.5 us, 1.70 mV at 7.5 us), so that error rises to 2.42 mV against the
specification's 4 mV. The sink current moves by 0.025 LSB or less. Its three loadstep waveforms cut at
8.2 us give the same four figures. Two 6.5 us startup runs at the latest settle and the latest freeze
agree with the cut waveforms to the printed digit: 2.42 mV, settled at 5.34 us, sink 1.042 LSB at tt,
0.8 V, 0.2 mA (run build/citime_startup_short_tt_lo), and 0.118 mV, frozen at 3.84 us, 74.9 uA over
load at ss_cold, 0.8 V, 0.2 mA (run build/citime_startup_short_ss_lo).

The load rise of the disturb bench comes at 4 us, 0.2 us after the sink settles at ff_hot, 1.0 V,
0.2 mA (freeze at 3.11 us, within 4 mV from 3.81 us), so it cannot come earlier. The model bench spends
about 155 s on its block decks (two at a time) and about 410 s on the transistor step at tt, of which
4.5 of 5.56 us is the start-up before the step (CI run of 37f525e). The step cannot come earlier from
the supply ramp, because at tt, 0.2 mA the output is still settling at 4.4 us (1.44 mV high at tt,
0.9 V in the loadstep bench, and within 4 mV only from 4.56 us at 1.0 V and 5.57 us at 0.8 V in the
startup bench). A start from a settled, frozen state would remove about 4 us from the loadstep, disturb
and model runs, but the controller model cannot be loaded with a state, so it needs a preset in the
controller. It is not done.

**Measured runs.** Each pair was run with ``signoff sim`` at tt, 0.9 V, on one core a run, the two
runs of a pair side by side so that they met the same load on the shared machine:

=================================  ======================  ======  ===========  =========  ==============================
Run                                Bench                   Length  Time points  Wall time  Figures
=================================  ======================  ======  ===========  =========  ==============================
build/citime_startup_full_pair     startup, 1 mA           7.5 us  39,478       536 s      error 0.621 mV, settle 2.876 us,
                                                                                           excess 145.98 uA, sink 1.369 LSB
build/citime_startup_short_pair    startup, 1 mA           6.5 us  34,037       475 s      error 0.583 mV, the others the
                                                                                           same but sink 1.368 LSB
build/citime_loadstep_full         loadstep                8.8 us  47,968       651 s      undershoot 158.55 mV, recovery
                                                                                           2.23 us, overshoot 217.45 mV
build/citime_loadstep_short        loadstep                8.2 us  44,416       598 s      the same
=================================  ======================  ======  ===========  =========  ==============================

**Detailed routing.** Most of the flow's time is detailed routing, which starts from about 2,700
violations after its first pass with the earlier settings, most of them Metal2 shorts and spacing,
although global routing had used only 40% of Metal2 and 9% of Metal4. Spreading the cells and holding
back more of each layer's capacity in global routing both cut that count, and together they cut the
routing time by half while the setup slack grew. Every attempt ran ``NUM_CORES=2 bash flow/run_flow.sh``
on the shared machine beside other jobs, as the CI run's flow ran beside seven simulations:

=========================================  =======  ==========  ==========  ==================  ======  ===============  =====  ==========
Run                                        Density  Adjustment  First pass  Detailed routing    Flow    Setup slow/fast  Hold   Violations
=========================================  =======  ==========  ==========  ==================  ======  ===============  =====  ==========
second timed CI run (37f525e)              0.6      0.3         2692        776 s (1448 s CPU)  982 s   0.089 / 0.470    0.121  0
build/citime_flow_density050               0.5      0.3         2405        655 s (1230 s CPU)  877 s   0.100 / 0.472    0.117  0
build/citime_flow_adjust050                0.6      0.5         1838        461 s (865 s CPU)   726 s   0.020 / 0.420    0.114  0
build/citime_flow_density050_adjust050     0.5      0.5         1748        394 s (736 s CPU)   595 s   0.153 / 0.478    0.114  0
=========================================  =======  ==========  ==========  ==================  ======  ===============  =====  ==========

Slacks are in ns. The last settings are kept. A change of die size was not tried, because a smaller
die packs the cells tighter and a larger one lengthens the decisions' paths, which have the least
slack. More threads for the flow were not measured. The flow stays at two cores, because by the
estimate below it now ends about four minutes before the disturb runs, so more threads would not
shorten the CI run and would only take cores from the simulations beside it.

**Estimate.** Replaying the second timed run's order in a pool of eight with its own run times gives
its 2912 s on the rows. With the startup runs scaled by their points (0.862), the loadstep runs by
theirs (0.926) and the flow at 206 s outside detailed routing plus 394 s, the startup runs end at
1570 s, the disturb runs start at 1777 s and end at 2526 s, and the flow ends at 2282 s. The flow's
settings alone give 2762 s and the startup length alone 2664 s. Scaled by the measured pairs' wall
times (0.887 and 0.918) in place of their points, the rows end at 2561 s. With the 156 s that the CI run
spent outside the models configuration's rows (installs, builds, tests, faults and the three block
configurations), the whole run comes to about 2680 to 2720 s (44.7 to 45.3 minutes), near the 45-minute
mark and not under it with any margin. This is an estimate, and the next timed CI run measures it.

The disturb runs, last in the order and 731 to 749 s long, now end the run. Listing the disturb rows
first among the project's own rows would start them about 40 s earlier by the same replay. A start from a
settled state is the remaining lever of size.

**Measured.** With these changes, the disturb rows listed first among the project's rows and the three
drawn blocks' configurations run beside the models configuration, the timed CI run of commit 2e6b382
took 2676 s (44.6 minutes) on 8 cores with every fault, 2546 s of it on the models configuration's rows.
The startup runs took 430 to 596 s, the disturb runs started 1690 and 1707 s into the rows and took 834
and 844 s, and the flow took 732 s from 1631 s. The disturb runs were longer than the 731 to 749 s of
the second run, so the run is under 45 minutes by 24 s and still over the specification's 30-minute aim
(pending list, ci_time).

**Earlier timed runs.** The first timed whole run with the restructured controller, the model bench and
every planted fault (four, the power array's coarse finger added) took 3014 s (50 minutes) on 8 cores at
commit b113f21, over the 45-minute aim. Its models configuration spent 2858 s on the rows, and its flow
bench timed out at 15 minutes, because the flow on the 400 um die takes about 17 minutes on two cores and
ran beside the transients. The flow bench now has 45 minutes. The largest parts are the startup bench's 21
transients and the model bench's three transistor runs, which start up for 4.5 us before their step and
end about 1 us after it. The earlier run below is kept for comparison.

One whole ``bash .ci/run`` on a clean clone with an empty HOME took 2099 s (35 minutes) on 8 cores,
with nothing else running, and ended SIGNOFF OPEN with exit 0. Its ``signoff run`` of the models
configuration spent 1965 s on the rows and 39 s on the two planted faults that rerun a row (the bias
diode on the phase-margin row, the reset fault on the Icarus test); the comparator's configuration,
with its layout fault, the divider's and the sinking loop's took under a minute each. The transient runs
took, from deck to log, on a fully loaded machine:

====================================  ===========  ==========================  ===========
Bench                                 Runs         Time a run                  Time-out
====================================  ===========  ==========================  ===========
startup (7.5 us transient)            21           369 to 551 s                25 minutes
loadstep (8.8 us transient)           3            487 to 502 s                25 minutes
disturb (10 us transient)             2            491 to 514 s                30 minutes
====================================  ===========  ==========================  ===========

Each time-out is at least twice the slowest run. The short benches (loopgain, mismatch, sink_window,
regulation, comparator) take seconds a run, the logic bench about 45 s with its build and the flow
about 6 minutes on two cores. This run replaces the earlier aim of 4 minutes for one 8 us transient: the
startup transient then ended at 7.5 us, 3.8 us after its latest freeze (3.69 us at tt, 0.8 V, 0.2 mA),
where the error holds within 4 mV from 1.83 us after the freeze, the longest of the 21 runs
(error_settle_us). The error is read over the last 0.5 us, so the run could end near 6 us.

A second clean-clone run on the final commit of this landing took 2030 s and gave the same figure for
every row.

Before this landing, one whole ``signoff run`` took 30.5 minutes of wall time and 166 minutes of CPU
time on 8 cores with other simulations sharing the machine, and a clean-clone CI run took 2349 s.


**Timed CI run with the warm start and the slew rows.** ``bash .ci/run`` on a clean clone of e9e4954,
with an empty HOME and a read-only copy of the shared folder beside it, under ``/usr/bin/time -v``:
5899 s of wall time and 42,080 s of CPU time (41,854 user, 226 system) on 8 cores, exit 1. The regulator's
sign-off took 5609 s on its rows. This machine ran the unchanged startup bench 2.1 to 2.6 times slower
than the machine of the timed run of 2e6b382: its 21 runs took 980 to 1376 s each against 430 to 596 s,
and the flow took 1794 s against 982 s. Scaled by the startup bench's factor of about 2.3, the run spent
about 18,300 core-seconds of that machine against 19,700, and about 2560 s of wall time against 2676 s,
but measured on this machine it is over both the 45 minutes and the CPU time of that run. The warm
start shortened the loadstep runs from 8.2 to 6.1 us (1043 to 1189 s each here), the disturb runs
from 10 to 8.41 us (1476 and 1505 s) and the model bench's transistor step from 5.56 to 3.46 us (1036
to 1090 s a corner with its block decks), which pays for the two loadstep runs and the full-step run
(899 s) of the slew rows. The run failed on the disturb bench, whose runs ended 8.4 us in while its last
window, computed as tup + 2 thold, ended a rounding error later (the decks now run to 8.41 us, and the
line deck to 5.91 us), and on the two sink reserve rows (pending). Each bench's time-out is at least
twice its slowest run here: startup, loadstep, fullstep, line and resume 60 minutes, disturb 75, the
model bench 80 and the flow 90.


Slew and warm start
-------------------

**The slew limit on the travel path.** The first flow run on the widened datapath (eight one-hot step
bits, moves up to 128 LSB, the slew registered as a one-hot step) missed setup at the slow corner by
0.66 ns after clock-tree synthesis and by 1.16 ns after global routing, so it was stopped before detailed
routing. The worst path ran from the registered slew through the mask of steps at or above it, the
doubled step of a growing excursion, the check for saturation and the travel's adders to ``travel[6]``.
With a fixed limit of 16 the growth had been decided by one step bit, and a saturating move of at most
16 LSB had needed only the fine units for its distance to the end. Fix: whether the step can still grow
is kept in a register (``capped``), worked out beside each candidate step, the mask is registered in
place of the slew, and the travel is summed both for the whole step and for the distance to 0 or full
scale, with the saturation choosing between the two sums. No constraint was changed. The rerun (run
build/flow_slew) met setup by 0.052 ns at the slow corner, on a decision path, and hold by 0.107 ns, with
no violations.


Slow load changes after freeze
------------------------------

The figures in this section are model figures, from ``make sweep`` and ``make sweep-slew`` (page Model
sweep), with the parameters that ``make model-params`` wrote from the model bench.

**Slow fall after freeze, deep undershoot after the wake.** A load that falls from 1.2 to 0.2 mA over
1 us after a freeze at ss_cold, 0.8 V takes the output 124 mV above 0.6 V while frozen, and the wake
that follows takes it 229 mV below, deeper than the 186 mV of the specified 5 ns rise at the same corner.
Cause: while frozen, the window moves
the code by one LSB at most every 38 clocks (0.76 us) and the sink carries at most 300 uA (14 LSB at
ss_cold), so together they cannot follow a fall of 46 LSB in a microsecond, and the output leaves the
zone upwards. The wake's first move is 1 LSB, because the overloaded flag led, but the step doubles on
every clock outside the zone, and the upper comparator sees the output through the upper tap's lag of
28.6 ns and the preamp's 7.3 ns. It still reads above for two clocks after the output has fallen back
inside the zone, so the code runs from 57 to 0 in seven clocks against a need of about 35. Each candidate was changed alone at
the 1 us fall. The upper tap at 2 ns leaves 18 mV below 0.6 V. SLEW 8, set after the freeze so that only
the wake's moves change, leaves 11 mV, but the specified 5 ns rise then undershoots 263 mV. A sink whose
current is held through the wake in place of being parked leaves 44 mV, but the controller is then still
searching 3 us after three of the four returns. Over the sweep, the slow 1 mA fall goes below the
specified rise at five of the seven corner and supply pairs with the taps as made (seven events at 1, 2
or 5 us) and at none with the upper tap at 2 ns, and the deepest excursion of any ramp falls from 526 mV
(ss_cold, 1.0 V, 0.2 to 2 mA over 1 us) to 232 mV. Fix: the divider's recompensation, which holds
every tap's lag to 2 ns (Divider). The model supports no change of the wake's rules. On the transistors
with the divider mended, the same fall over 1 us at ss_cold from a warm start at 1.2 mA rises 79.4 mV
while frozen, wakes, and goes only 11.5 mV below 0.6 V, against 226 mV for the specified step at that
corner, and the rise back over 1 us dips 113.5 mV (disturb bench with 1 us edges, extracted core, run
build/r_slowfall_ss at commit b057389).

**Window move at the overloaded edge, then a wake with the fixed first move.** At tt, 0.9 V, a fall of
four LSB over 2 us after a freeze rises 68 mV and then falls 138 mV below 0.6 V, against 85 mV for the
same fall in 5 ns. Cause: the window's down move parks the
overloaded sink, which gives its 2.5 LSB back to the output while the code drops by one LSB, so the
output crosses the upper zone edge during the park. The parked sink reads starved, so the wake sees no
overloaded flag and takes the fixed first move of SLEW/2 (8 LSB), then 16, for a need one to four LSB
away. The code goes from 21 to 0 in two clocks. The upper tap at 2 ns brings the 2 us fall to 36 mV below
0.6 V but leaves the 1 us fall at 93 mV. SLEW 8 at the wake makes the 1 us fall worse (300 mV), and so
does the held sink (104 mV). With the upper tap at 2 ns, 35 of the 306 ramps still peak above the 5 ns
step of the same size (57 with the taps as made), by up to 102 mV (tt, 0.9 V, eight LSB falling over
5 us). Fix: pending. None of the three candidates removes it, and no rule for a wake that follows a
window move has been modelled.

**SLEW of 32 and more at 1.0 V, no recovery.** At tt, 1.0 V and SLEW 32, the 0.2 to 1.2 mA step never
freezes again at 18 of the 20 phases: the output swings between about 0.28 and 0.76 V with a period of
about 1.1 us to the end of the run, 5 us after the step (error -197 to -209 mV). The same step does not
recover at any phase at tt, 1.0 V with SLEW 64 and 128, nor at 13 and 3 phases at ff_hot, 1.0 V with SLEW
64 and 32, and SLEW 128 at ss_cold, 0.8 V
undershoots 258 mV against 166 mV at SLEW 64. Cause: the same lag of the upper tap. A first move of
SLEW/2 overshoots above the zone at these settings, and the down moves that follow run on for the clocks
that the upper comparator takes to see the output return. With the upper tap at 2 ns, tt and ff_hot at
1.0 V and SLEW 32 recover at every phase (2.85 and 2.69 us), and ss_cold at SLEW 128 undershoots 156 mV,
but ss_cold at 1.0 V and SLEW 64 then fails to recover (error 153 mV). Fix: pending on the divider's
recompensation, after which the SLEW sweep is to be run again.

**Warm start, output off 0.6 V before the step.** A resume at the code that holds 0.2 mA plus one LSB,
onto an output at rest at 0.6 V, releases the sink at its park current of 1.5 LSB, while the surplus of
that code is between 1 and 2 LSB, and the sinking loop takes about a microsecond to trim the difference.
0.1 us after the resume the output is 1.2 to 1.4 mV high at ss_cold, 3.1 to 3.4 mV high at tt and 7.1
to 7.8 mV low at ff_hot, and 1 us after it 1.9, 0.3 and 1.0 mV high, so a check that the output is within
1 mV of 0.6 V before the step fails at 0.1 and 0.5 us at every corner, and at 1 us at ss_cold and at two
phases at ff_hot.
The step itself undershoots 242, 186 and 158 mV at ss_cold, tt and ff_hot, as from a freeze reached from
reset (243, 185 and 164 mV), and at tt four of the twelve steps freeze at need + 2. A resume onto 0 V
wakes at the first sample and freezes once at need + 1 at every corner and load. Fix: the benches that
start warm take their first step 2.4 us after the resume, where the transistors' output is within
0.6 mV of settled (Warm start of the long benches).

Warm start of the long benches
------------------------------

**The long benches spent their first microseconds on a start-up.** The loadstep, disturb, line,
full-step and model benches started from a 1 us supply ramp and reset, and took their first step about
4.5 us in, after the search, the freeze count and the sink's settling. Fix: each starts from RESUME at
the code of an operating-point search plus one LSB (tb/code_search.sp, on the frozen core at the
bench's first load and supply), run by tb/warm.py as one command bench, onto an output that the initial
condition holds at 0.6 V. The load waits 50 ns for the resumed code to reach the array. The output
then rises by about 13 mV at tt, 0.2 mA, because the sink starts at its park level of 1.32 LSB against a
surplus of 1.64 LSB, and is back within 0.41 mV of its settled value 2.0 us after the resume (loadstep
bench, tt, run build/warm_loadstep_tt). At ss_cold and ff_hot it is within 0.57 and 0.43 mV at 2.0 us
and within 0.41 and 0.09 mV at 2.4 us (runs build/r_loadstep_ss_cold_0 and build/r_loadstep_ff_hot_8),
so the steps come after 120 clocks, at about 2.4 us. The cycle model's sinking loop settles in about
1 us (Model sweep, Warm start), faster than the transistors'. A resume at ss_cold, 1 mA onto a
discharged output (resume bench, code 48, extracted core, run build/r_resume_ss) woke at the first
sample, was within 5 mV of 0.6 V 0.95 us after reset release, froze again 2.30 us after it, and rested
0.29 mV from 0.6 V with the sink at 1.69 LSB. The disturb bench at tt and ff_hot gave 0.05 mV and
1.37 LSB, and 0.04 mV and 1.35 LSB, before the first step (runs build/r_disturb_tt and build/r_disturb_ff).

The loadstep bench at tt from both starts, on the same tree but for the start (extracted comparator,
sinking loop and the divider before its compensation was mended, runs build/cold_loadstep_tt and
build/warm_loadstep_tt, step after 225 and 150 clocks):

==============  ===========  ==========
Figure          Cold start   Warm start
==============  ===========  ==========
Undershoot      158.55 mV    158.06 mV
Recovery        2.230 us     2.230 us
Step phase      2.45 ns      2.35 ns
Overshoot       217.45 mV    217.46 mV
Error at 3.2 us 2.846 mV     2.848 mV
Run length      8.2 us       6.7 us
==============  ===========  ==========

The cold run took 1455 s of CPU time on this machine with other runs beside it, against 619 to 676 s
for the same bench in the timed CI run of 37f525e, so the machine's speed must be read with any CPU time
in these notes.

**A bench's pre-step check fails the bench.** Before each step the warm-started benches print the
output's largest distance from its settled value (its mean over the last 0.2 us) over the last 0.5 us,
and the sink's current in LSB. A first step taken more than 1 mV from settled, or with the sink outside
0.5 to 2.5 LSB, fails the bench. The figures before the later step (the release, or the return of a
disturbance) are printed and not judged, because that step follows an event whose own rows already
judge the output and the sink at its end.
