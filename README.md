# spur-sink

spur-sink is a hybrid low-dropout regulator in IHP SG13G2 for a 0.6 V near-threshold logic rail. It
runs from 0.8 to 1.0 V over -20 to 85 C and feeds 0.2 to 2 mA into its own 200 pF output capacitor. A
coarse-fine digital LDO answers load steps with a PMOS switch array, then freezes one LSB above the lowest
code that holds the rail. A small sinking loop (an OTA driving an NMOS sink) pulls the surplus of one to
two LSB out of the output, so the residual error is set by the sinking loop and not by the array's
quantization. The technique follows "A Hybrid Low-Dropout Regulator With Load Regulation Correction"
(Woo et al., IEEE Access, 2021), Sections II and III.

```
 VDD ──┬─────────────────────────────┬──────────────────────────────┐
       │   power_array (8 x 16 + 20 LSB PMOS, kit inverters as drivers)│
       │                             │ VOUT ─┬─ 200 pF cap_cmim ── load
       │                      divider (rppd) ├─ tap_lo, tap_mid, tap_hi
 VREF ─┼── comparator x3 (preamp, StrongARM, RS latch) ── below, low, above
       │                             │                              │
 CLK ──┼── buffer, delay, clock gates ── ldo_ctrl (SystemVerilog, d_cosim) ── code, sink_en, park
       │                             │                              │
 IBIAS ┴── bias ── sink_loop (OTA, NMOS sink, Miller capacitor, park replica) ┘
```

## Results

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| function_typical: error after freeze, 1 mA | at most 4 mV | 0.46 mV | tt | schematic | met |
| function: error after freeze, 1 mA | at most 4 mV | 0.10 to 0.46 mV | all three | schematic | met |
| error: after freeze, 0.2/1/2 mA, 0.8 and 1.0 V | at most 4 mV | 0.01 to 1.44 mV | worst tt, 0.8 V, 0.2 mA | schematic | met |
| undershoot, 0.2 to 1.2 mA in 5 ns | at most 300 mV | 122 to 199 mV | worst ff_hot | schematic | met |
| recovery after that step | at most 3 us | 0.58 to 2.29 us | worst tt | schematic | met |
| startup from a 1 us ramp | at most 6 us | 1.88 to 3.66 us | worst ff_hot | schematic | met |
| mismatch: 40 samples within 10 mV | at least 38 of 40 | 40 of 40 | ss_cold, -20 and 85 C | schematic | met |
| phase_margin, 0.2 and 2 mA | at least 55 deg | 60.4 to 98.2 deg | worst ff_hot, 0.2 mA | schematic | met |
| current_efficiency, 1 mA | at most 200 uA | 125.5 uA | tt | schematic | met |
| model_undershoot | at most 15 % | not measured | | | pending: no model bench yet |
| logic_bench | 0 failures | 0 | | logic simulation | met |
| logic_reset | 0 unknown outputs | 0 | | Icarus | met |
| flow_violations | 0 | 0 | slow and fast Liberty | OpenROAD flow | met |
| setup_slack | at least 0 ns | -7.59 ns | slow Liberty | OpenROAD flow | missed, pending |
| hold_slack | at least 0 ns | 0.122 ns | fast Liberty | OpenROAD flow | met |
| load_regulation (stretch) | at most 1.5 mV/mA | 0.03 to 0.39 mV/mA | worst ff_hot | schematic | met |
| mismatch_6mv (stretch) | at most 6 mV | 4.38 mV | ss_cold, 85 C | schematic | met |

Every figure is from one `bash .ci/run` on a clean clone (2349 s on 8 cores, SIGNOFF OPEN). The project's
own rows (comparator_delay, sink_reserve_low, sink_reserve_high) were met in the same run.

Figures come from the schematic (transistors with junction areas and estimated wire loads), the cycle
model, or the logic simulation, as the table says. No block has an extracted layout yet.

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

`make signoff` runs `signoff run` on every configuration in `signoff/`. `make sweep` runs the cycle
model's long sweep (about a minute) and writes doc/model_sweep.rst. `make layout` draws the comparator,
divider and sinking loop, and `make layout-plots` makes their pictures in doc/plots. `make crossings`
runs each block's shortest bench at the crossings of the operating ranges (Design notes, Crossings).
`bash .ci/run` is the CI job.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: power_array, divider, comparator, sink_loop, bias, and the top level spur_sink |
| layout/ | one KLayout script a drawn block (comparator, divider, sink_loop), run by `make layout` into build/layout |
| rtl/ | the controller ldo_ctrl and its d_cosim wrapper |
| tb/ | ngspice testbenches, the measurement script, the logic testbenches |
| model/ | the cycle model of the plant and the controller |
| signoff/ | the models configuration, one analog configuration a drawn block, the locked limits and the pending list |
| doc/ | block descriptions, the design review, the design notes and the model sweep |
| tests/ | pytest tests, recorded cases and planted faults |
