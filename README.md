# spur-sink

spur-sink is a hybrid low-dropout regulator in IHP SG13G2 for a 0.6 V near-threshold logic rail. It
runs from 0.8 to 1.0 V over -20 to 85 C and feeds 0.2 to 2 mA into its own 200 pF output capacitor. A
coarse-fine digital LDO answers load steps with a PMOS switch array, then freezes one LSB above the lowest
code that holds the rail. A small sinking loop (an OTA driving an NMOS sink) pulls the surplus of one to
two LSB out of the output, so the residual error is set by the sinking loop and not by the array's
quantization. While frozen, two current comparisons on the sink (its window) move the code by one LSB
when a small load change starves or overloads the sink. The technique follows "A Hybrid Low-Dropout
Regulator With Load Regulation Correction" (Woo et al., IEEE Access, 2021), Sections II and III.

```
 VDD ──┬─────────────────────────────┬──────────────────────────────┐
       │   power_array (8 x 16 + 20 LSB PMOS, kit inverters as drivers)│
       │                             │ VOUT ─┬─ 200 pF cap_cmim ── load
       │                      divider (rppd) ├─ tap_lo, tap_mid, tap_hi
 VREF ─┼── comparator x3 (preamp, StrongARM, RS latch) ── below, low, above
       │                             │                              │
 CLK ──┼── buffer, delay, clock gates ── ldo_ctrl (SystemVerilog, d_cosim) ── code, sink_en, park
       │         SLEW, RESUME, RESUME_CODE ──┘
       │                             │                              │
 IBIAS ┴── bias ── sink_loop (OTA, NMOS sink, Miller capacitor, park replica) ┘
```

## Results

| Row | Limit | Figure | Worst case | Source | Status |
|---|---|---|---|---|---|
| function_typical: error after freeze, 1 mA | at most 4 mV | 0.62 mV | tt | extracted core | met |
| function: error after freeze, 1 mA | at most 4 mV | 0.28 to 0.62 mV | tt | extracted core | met |
| error: after freeze, 0.2/1/2 mA, 0.8 and 1.0 V | at most 4 mV | 0.001 to 2.98 mV | ff_hot, 0.8 V, 0.2 mA | extracted core | met |
| undershoot, 0.2 to 1.2 mA in 5 ns | at most 300 mV | 137.9 to 230.9 mV | ss_cold | extracted core | met |
| recovery after that step | at most 3 us | 0.58 to 2.27 us | tt | extracted core | met |
| startup from a 1 us ramp, 0.2/1/2 mA, 0.8 and 1.0 V | at most 6 us | 1.66 to 4.69 us | ff_hot, 0.8 V, 0.2 mA | extracted core | met |
| mismatch: 40 samples within 10 mV | at least 38 of 40 | 40 of 40 | ss_cold, -20 and 85 C | extracted core | met |
| phase_margin, 0.2 and 2 mA | at least 55 deg | 62.5 to 98.1 deg | ff_hot, 0.2 mA | extracted core | met |
| current_efficiency, 1 mA | at most 200 uA | 147.3 uA | tt | extracted core | met |
| model_undershoot | at most 15 % | 0.57 to 1.24 % | tt | model against extracted core | met |
| logic_bench | 0 failures | 0 | | logic simulation | met |
| logic_reset | 0 unknown outputs | 0 | | Icarus | met |
| flow_violations | 0 | 0 | slow and fast Liberty | OpenROAD flow | met |
| setup_slack | at least 0 ns | 0.052 ns | slow Liberty | OpenROAD flow | met |
| hold_slack | at least 0 ns | 0.107 ns | fast Liberty | OpenROAD flow | met |
| load_regulation (stretch) | at most 1.5 mV/mA | 0.015 to 0.39 mV/mA | ff_hot | extracted core | met |
| mismatch_6mv (stretch) | at most 6 mV | 3.88 mV | ss_cold, 85 C | extracted core | met |

The project's own rows:

| Row | Limit | Figure | Worst case | Source | Status |
|---|---|---|---|---|---|
| slew64_undershoot, _recovery, _error: 0.2 to 1.2 mA at SLEW 64 | 300 mV, 3 us, 4 mV | 155.3 mV, 0.34 us, 0.38 mV | ss_cold | extracted core | met |
| slew8_undershoot, _recovery, _error: 0.2 to 1.2 mA at SLEW 8 | 300 mV, 3 us, 4 mV | 161.4 mV, 1.49 us, 0.95 mV | ff_hot | extracted core | met |
| slew128_undershoot, _recovery, _error: 0.2 to 2 mA at SLEW 128 | 300 mV, 3 us, 4 mV | 248.2 mV, 0.68 us, 0.18 mV | ss_cold | extracted core | met |
| comparator_delay | at most 4 ns | 0.92 to 2.65 ns | ss_cold | extracted core | met |
| decision_margin_zone, 0.5 mV, 0.8 V | at least 2.9 ns | 3.09 ns | ss_cold | extracted core | met |
| decision_margin_mid, 0.5 mV, 0.8 V | at least 2.25 ns | 2.43 ns | ss_cold | extracted core | met |
| undershoot_worst_phase: the step at the model's worst phase | at most 300 mV | 176.0 to 255.8 mV | ss_cold | extracted core (model bench) | met |
| array_coarse_ratio | 0.97 to 1.03 | 1.000 | every corner | schematic (power array) | met |
| sink_reserve_low | at least 1 LSB | 0.97 LSB | ff_hot, 0.8 V, 0.2 mA | extracted core | missed, pending |
| sink_reserve_high | at most 2 LSB | 2.01 LSB | tt, 0.8 V, 0.2 mA | extracted core | missed, pending |
| window_starved_edge, 0.8 and 1.0 V | 0.3 to 0.8 LSB | 0.40 to 0.54 LSB | ss_cold, 0.8 V | extracted core | met |
| window_overloaded_edge, 0.8 and 1.0 V | 2.2 to 3.4 LSB | 2.22 to 3.32 LSB | ss_cold, 1.0 V | extracted core | met |
| disturb_peak_tt: 1.0 to 1.12 mA and back | at most 100 mV | 62.8 mV | tt | extracted core | met |
| disturb_error_tt | at most 4 mV | 8.18 mV | tt, the return step | extracted core | missed, pending |
| disturb_sink_low_tt, disturb_sink_high_tt | 0.5 to 2.5 LSB | 1.35 to 2.15 LSB | tt | extracted core | met |
| disturb_peak_ff: 0.2 to 0.33 mA and back, 1.0 V | at most 100 mV | 128.3 mV | ff_hot, the rise | extracted core | missed, pending |
| disturb_error_ff | at most 4 mV | 1.82 mV | ff_hot | extracted core | met |
| disturb_sink_low_ff, disturb_sink_high_ff | 0.5 to 2.5 LSB | 1.29 to 1.35 LSB | ff_hot | extracted core | met |
| divider tap_lag (divider configuration) | at most 2 ns | within 0.015 ns | every corner | extracted divider | met |

The drawn blocks' own configurations (comparator, divider, sink_loop) pass DRC, LVS and extraction
and their rows. Four planted faults are caught: the comparator's crossed input pair by its LVS, a bias
diode drawn at a tenth of its width by the phase-margin row, a coarse unit of the power array drawn one
finger short by the row array_coarse_ratio (0.9375 against 0.97), and a register left out of reset by
the Icarus reset test.

The transistor, model and flow figures above are from the timed `bash .ci/run` on a clean clone with
an empty HOME at commit e9e4954 (5899 s on 8 cores of this machine, every fault included). That run
ended SIGNOFF FAIL for spur_sink, SIGNOFF PASS for the three drawn blocks, exit 1: its disturb runs
stopped at a last window that ended a rounding error past the run, and the two sink reserve rows
were missed. The disturb decks now run 10 ns longer, the disturb figures above are read from that
run's own waveforms with the same measurement, and the sink reserve rows are listed as pending.
"Extracted core" means that the comparator, the divider and the sinking loop were simulated from their
extracted layouts (capacitance only) and the power array, the bias, the top level and the kit's
standard cells from their schematics, with estimated wire loads on the top-level nets. The cycle
model's figures are in doc/model_sweep.rst, doc/model.rst and doc/records.rst and are model figures.
The datasheet (doc/datasheet.rst) has the curves and the pins. Besides the regulator's supplies, clock
and reset, the controller takes SLEW[7:0], the coarse loop's largest move a clock (all low reads as
16 LSB, the setting of every locked row), and RESUME with RESUME_CODE[7:0], which enter the frozen state
at a given code, as after a power-gated sleep. The startup bench starts from a 1 us supply ramp and
reset, and drives the controller's bridges at the final supply's logic levels, so during the ramp the
kit cells see a logic high up to 0.2 V away from their own supply. The loadstep, disturb, line,
full-step and model benches start warm: tb/warm.py (and the model bench) find the frozen code by an
operating-point search and resume at it onto an output held at 0.6 V, and each bench fails unless its
first step meets an output within 1 mV of settled and a sink between 0.5 and 2.5 LSB.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (read
`signoff help`). It runs every bench at the typical, slow-cold and fast-hot corners and holds each figure
to the specification's limits in `signoff/spur_sink.limits.toml`. Only `SIGNOFF PASS` on its last line
is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its
best figure and reason.

## Use

On a fresh machine with the design tools, two commands do all the set-up:

```
make startup     # builds the controller and runs the startup bench at tt, printing its figures
make test        # builds everything and runs the tests (pytest)
```

`make signoff` runs `signoff run` on every configuration in `signoff/`. `make records` runs the
model's long records into build/records and writes doc/records.rst. `make sweep` runs the cycle
model's long sweep and writes doc/model_sweep.rst, and `make sweep-slew` adds its sweep of the SLEW
settings (about 27 minutes on two cores). `make model-bench CORNER=tt` runs the model bench at
one corner (about 9 minutes), and `make model-params` rebuilds model/params.json from it at each corner.
`make layout` draws the comparator, divider and sinking loop, and `make layout-plots` makes their
pictures in doc/plots. `make crossings` runs each block's shortest bench at the crossings of the
operating ranges (Design notes, Crossings). `bash .ci/run` is the CI job.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: power_array, divider, comparator, sink_loop, bias, and the top level spur_sink |
| layout/ | one KLayout script a drawn block (comparator, divider, sink_loop), run by `make layout` into build/layout |
| rtl/ | the controller ldo_ctrl and its d_cosim wrapper |
| tb/ | ngspice testbenches, the warm-start command and the measurement script, the logic testbenches |
| model/ | the cycle model of the plant and the controller |
| signoff/ | the models configuration, one analog configuration a drawn block, the locked limits and the pending list |
| doc/ | block descriptions, the design review, the design notes and the model sweep |
| tests/ | pytest tests, recorded cases and planted faults |
