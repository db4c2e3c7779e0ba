"""Model bench: block simulations at one corner, the cycle model's load step on their figures, and the
transistors' own load step."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import params as parameters
from model.plant import ArrayCurrent, split
from model.simulate import DT, Corner, Load, settled

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import measure  # noqa: E402

STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
DECISION = re.compile(r"^decision at ([0-9.]+)m: ([-+0-9.eE]+)\s*$")
FROZEN = re.compile(r"^frozen_code = (\d+)\s*$", re.MULTILINE)
FAILED = re.compile(r"interrupted due to error|Timestep too small")
JOBS = 2

# block decks, each run once at the corner
DECKS = {
    "array": "tb/power_array_dc.sp",
    "preamp": "tb/comparator_noise.sp",
    "offset": "tb/comparator_offset.sp",
    "comparator": "tb/model_comparator.sp",
    "loop": "tb/loopgain.sp",
    "frozen": "tb/model_frozen.sp",
    "clock": "tb/model_clock.sp",
}
LOADSTEP = "tb/model_loadstep.sp"
SEARCH = "tb/code_search.sp"

STEP = (0.2e-3, 1.2e-3)
SETTLE = 8e-6
AFTER_STEP = 1e-6
BEFORE_STEP = 100e-9
PHASE_STEP = 0.5e-9

# the transistors' step follows the model's worst phase by this much, so that a small difference in
# timing cannot move it to the near side of the jump in undershoot where a sample is just missed
PHASE_GUARD = 1.5e-9

# bench clock of the transistor decks: first rising edge at 5 ns, and the step after 120 periods of the
# warm start
CLOCK_START = 5e-9
STEP_EDGE = 120

# design values rather than measurements: the park replica's current and the sink's largest current
PARK_LSB = 1.5
SINK_LIMIT_A = 300e-6
# weak-inversion slope factor of the ota's input pair, which only sets where its drive saturates
OTA_SLOPE_FACTOR = 1.3


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return {name: os.environ[name] for name in names}


def expand(path, seen=()):
    """Deck text with the project's own includes inlined, since ngspice reads them relative to its folder."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and (ROOT / match.group(1)).is_file():
            if match.group(1) in seen:
                raise BenchError(f"{path} includes {match.group(1)} twice over")
            lines += expand(match.group(1), seen + (path,))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def deck_text(path, env, values=None):
    body = expand(path)
    for name, value in (values or {}).items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$")
        hits = [k for k, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError(f"{path} has {len(hits)} lines .param {name}=..., not one")
        body[hits[0]] = f".param {name}={value:.6g}"
    title, rest = body[0], body[1:]
    head = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {os.path.expandvars(STDCELL)}"]
    return "\n".join(head + rest) + "\n"


def run_text(name, text, env):
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").exists() else ""
    if result.returncode != 0 or FAILED.search(log):
        tail = "\n".join((log + result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"ngspice failed on the {name} deck:\n{tail}")
    return folder, log


def run_deck(name, path, env, values=None):
    try:
        return run_text(name, deck_text(path, env, values), env)
    except BenchError as error:
        raise BenchError(f"{path}: {error}")


def frozen_code(env, load, supply=None):
    """One lsb above the lowest code that holds 0.6 V at the load, from operating points of the frozen core
    at the corner's supply or at the one given."""
    text = deck_text(SEARCH, env, {"iload": load})
    if supply is not None:
        # the last .param wins, so the search runs at the given supply
        text = text.replace("\n.param iload=", f"\n.param vdd={supply:.6g}\n.param iload=", 1)
    _, log = run_text("search", text, env)
    found = FROZEN.findall(log)
    if len(found) != 1:
        raise BenchError(f"the code search printed {len(found)} frozen codes")
    return int(found[0])


def run_all(env, decks=DECKS):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(run_deck, name, path, env) for name, path in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def figures(log, names, deck):
    found = parameters.read_figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the {deck} deck did not print {', '.join(missing)}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"the {deck} deck printed {', '.join(bad)} as no number")
    return values


def decision_delays(log):
    """Worst decision delay at each input size, in s, keyed by the size in V."""
    delays = {}
    for line in log.splitlines():
        match = DECISION.match(line.strip())
        if match:
            delays[float(match.group(1)) * 1e-3] = float(match.group(2))
    if sorted(delays) != [0.5e-3, 5e-3, 50e-3]:
        raise BenchError(f"the comparator deck printed decision delays at {sorted(delays)} V")
    if any(not 0 < delay < 20e-9 for delay in delays.values()):
        raise BenchError(f"a decision did not resolve within 20 ns: {delays}")
    return delays


def regeneration(delays):
    """t0, tau and v0 of delay = t0 + tau*ln(v0/|v|) from the delays at 50, 5 and 0.5 mV.

    t0 is the delay of a large input, tau comes from the decade between 5 and 0.5 mV, and v0 is the
    input at which the logarithm meets t0.
    """
    t0 = delays[50e-3]
    tau = (delays[0.5e-3] - delays[5e-3]) / math.log(10)
    if tau <= 0:
        raise BenchError(f"the decision at 0.5 mV is no slower than at 5 mV: {delays}")
    v0 = 5e-3 * math.exp(max(delays[5e-3] - t0, 0.0) / tau)
    return t0, tau, v0


def rising(t, y, level):
    return measure.crossings(t, y, level, rising=True)


GATES = [f"v(xdut.xcore.gc{k})" for k in range(8)] + [f"v(xdut.xcore.gf{k})" for k in range(20)]


def clock_delays(folder, vdd, release=150e-9, period=parameters.CLOCK_PERIOD_S, moves=4):
    """Controller clock and array gate delays after the comparators' sampling edge, and that edge's
    lag behind the bench clock.

    Every gate edge of the first code moves after reset is traced back to the controller clock edge
    before it and to the comparators' edge before that one.
    """
    names = ["v(xdut.clk_b)", "v(xdut.clk_ctl)"] + GATES
    data = measure.read_wrdata(str(folder / "model_clock.dat"), names)
    t = data["time"]
    level = vdd / 2
    sampling = rising(t, data["v(xdut.clk_b)"], level)
    controller = rising(t, data["v(xdut.clk_ctl)"], level)
    edges = np.concatenate([measure.crossings(t, data[gate], level, rising=direction)
                            for gate in GATES for direction in (True, False)])
    edges = np.sort(edges[edges > release])
    controller_delays = []
    code_delays = []
    clocks = set()
    for edge in edges:
        before = controller[controller < edge]
        if len(before) == 0:
            continue
        clocks.add(before[-1])
        if len(clocks) > moves:
            break
        sample = sampling[sampling < before[-1]]
        if len(sample) == 0:
            continue
        controller_delays.append(before[-1] - sample[-1])
        code_delays.append(edge - sample[-1])
    if len(clocks) < 2:
        raise BenchError("the code moved on fewer than two clocks in the clock deck")
    controller_delay = float(np.median(controller_delays))
    code_delay = float(np.median(code_delays))
    if not 0 < controller_delay < code_delay < period:
        raise BenchError(f"clock deck: controller delay {controller_delay:.3g} s, code delay {code_delay:.3g} s")
    edge = float(np.median((sampling[sampling > release] - CLOCK_START) % period))
    return controller_delay, code_delay, edge


def transistor_step(folder, vdd, reference=0.3):
    """Undershoot of the transistors' step below the mean of the 100 ns before it, and the time from the
    last sampling edge to the lower tap's crossing of the reference."""
    names = ["v(vout)", "v(xdut.clk_b)", "v(xdut.xcore.tap_lo)", "v(xdut.sink_en)", "v(mark_step)", "i(vlsb_d)",
             measure.SINK_CURRENT]
    data = measure.read_wrdata(str(folder / "model_loadstep.dat"), names)
    t = data["time"]
    vout = data["v(vout)"]
    t_step = data["v(mark_step)"][0]
    if not (t[0] < t_step - BEFORE_STEP and t_step + AFTER_STEP <= t[-1]):
        raise BenchError(f"the step at {t_step:.4g} s and the microsecond after it are not inside the run")
    if np.interp(t_step, t, data["v(xdut.sink_en)"]) < vdd / 2:
        raise BenchError("the controller was not frozen when the step came")
    lsb = abs(measure.window_mean(t, data["i(vlsb_d)"], t_step - BEFORE_STEP, t_step))
    settled = {f"before_step_{key}": value for key, value in measure.before_step(data, t_step, lsb).items()}
    measure.check_settled(settled, "step")
    before = measure.window_mean(t, vout, t_step - BEFORE_STEP, t_step)
    after = t >= t_step
    lowest = int(np.argmin(vout[after]))
    if t[after][lowest] > t[-1] - BEFORE_STEP:
        raise BenchError("the output is still at its lowest at the end of the run")

    falls = measure.crossings(t, data["v(xdut.xcore.tap_lo)"], reference, rising=False)
    falls = falls[falls > t_step]
    edges = measure.crossings(t, data["v(xdut.clk_b)"], vdd / 2, rising=True)
    if len(falls) == 0 or not np.any(edges <= falls[0]):
        raise BenchError("the lower tap did not cross the reference after a sampling edge")
    phase = falls[0] - edges[edges <= falls[0]][-1]
    return (before - vout[after][lowest]) * 1e3, phase * 1e9, settled


def corner_entry(results, env):
    """params.json entry of this corner, at its own supply, from the block decks."""
    vdd = float(env["SIGNOFF_VDD"])
    array = parameters.read_figures(results["array"][1])
    table = parameters.array_entry({"figures": array, "vdd": vdd, "command": "model bench, tb/power_array_dc.sp"})

    preamp = figures(results["preamp"][1], ["pre_tau_ns", "pre_gain", "noise_in_uv"], "comparator_noise")
    offset = figures(results["offset"][1], ["offset_mv"], "comparator_offset")
    transfer = figures(results["comparator"][1], ["pre_gain_dc", "pre_swing_v", "pre_center_v"], "model_comparator")
    if abs(transfer["pre_center_v"] - 0.3) > 1e-6:
        raise BenchError(f"the preamp sweep's centre point is {transfer['pre_center_v']} V, not 0.3 V")
    if abs(offset["offset_mv"]) > 9:
        raise BenchError(f"the offset search did not bracket the trip point ({offset['offset_mv']} mV)")
    t0, tau, v0 = regeneration(decision_delays(results["comparator"][1]))

    loop = figures(results["loop"][1], ["ugf_hz", "pm_deg", "gain_db"], "loopgain")
    frozen_names = ["k_lo", "k_mid", "k_hi", "lag_lo_ns", "lag_mid_ns", "lag_hi_ns", "fast_lo", "fast_mid", "fast_hi",
                    "gate_coupling", "cout_pf", "f_check", "gm_over_i_per_v", "sink_ua"]
    frozen = figures(results["frozen"][1], frozen_names, "model_frozen")
    if abs(frozen["f_check"] / (1e3 + 1e6 + 1e7 + 1e9) - 1) > 1e-3:
        raise BenchError(f"the frozen deck's ac points are not at 1 kHz, 1 MHz, 10 MHz and 1 GHz")
    controller_delay, code_delay, edge = clock_delays(results["clock"][0], vdd)

    lsb = table["lsb_a"][table["vout"].index(0.6)]
    cout = frozen["cout_pf"] * 1e-12
    gm_over_i = frozen["gm_over_i_per_v"]
    gm = gm_over_i * PARK_LSB * lsb
    divider_ohm = parameters.DIVIDER_OHM
    array = ArrayCurrent(table)
    g_light = array.conductance(*split(array.need(0.2e-3 + 0.6 / divider_ohm) + 1)) + 1 / divider_ohm
    loop_gain = 10 ** (loop["gain_db"] / 20)
    return {
        "process": os.environ.get("SIGNOFF_PROCESS", env["SIGNOFF_CORNER"]),
        "vdd": vdd,
        "temp": float(env["SIGNOFF_TEMP"]),
        "cout_f": cout,
        "arrays": {parameters.supply_key(vdd): table},
        "preamp_tau_s": preamp["pre_tau_ns"] * 1e-9,
        "preamp": {
            "gain": transfer["pre_gain_dc"],
            "linear_range_v": transfer["pre_swing_v"] / transfer["pre_gain_dc"],
            "noise_v": preamp["noise_in_uv"] * 1e-6,
            "offset_v": offset["offset_mv"] * 1e-3,
        },
        "decision": {"t0_s": t0, "tau_s": tau, "v0_v": v0},
        "taps": {
            "below": {"ratio": frozen["k_lo"], "lag_s": frozen["lag_lo_ns"] * 1e-9, "fast_ratio": frozen["fast_lo"]},
            "low": {"ratio": frozen["k_mid"], "lag_s": frozen["lag_mid_ns"] * 1e-9, "fast_ratio": frozen["fast_mid"]},
            "above": {"ratio": frozen["k_hi"], "lag_s": frozen["lag_hi_ns"] * 1e-9, "fast_ratio": frozen["fast_hi"]},
        },
        "timing": {"controller_delay_s": controller_delay, "code_delay_s": code_delay, "sampling_edge_s": edge},
        "sink": {
            "park_lsb": PARK_LSB,
            "gm_over_i_per_v": gm_over_i,
            "gate_coupling": frozen["gate_coupling"],
            "crossover_hz_0p2ma": loop["ugf_hz"],
            "phase_margin_deg": loop["pm_deg"],
            "loop_gain_db": loop["gain_db"],
            # the model's integrator leak gives a dc loop gain of ota_gain/2 * gm/(G + gm)
            "ota_gain": 2 * loop_gain * (g_light + gm) / gm,
            "ota_slope_factor": OTA_SLOPE_FACTOR,
            "limit_a": SINK_LIMIT_A,
            "offset_v": 0.0,
        },
    }


def corner_params(entry, name):
    """A params.json with this corner alone."""
    return dict(parameters.shared(), corners={name: entry})


def model_steps(params, name, start=STEP[0], end=STEP[1], seed=1):
    """The model's undershoot of the step against its start after a sampling edge."""
    corner = Corner(params, name)
    base = settled(corner, start, seed=seed, duration=SETTLE)
    if not base.controller.frozen:
        raise BenchError(f"the model did not freeze at {name}, {start * 1e3:.1f} mA before the step")
    before = float(np.mean(base.vout[-round(BEFORE_STEP / DT):]))
    base.forget()

    def undershoot(phase):
        sim = base.copy()
        t0 = sim.time + phase
        sim.run(AFTER_STEP, Load(start, [(t0, end)]))
        return before - float(sim.window(round(t0 / DT)).min())

    phases = [k * PHASE_STEP for k in range(round(corner.period / PHASE_STEP))]
    return undershoot, {phase: undershoot(phase) for phase in phases}


def main():
    try:
        env = environment()
        vdd = float(env["SIGNOFF_VDD"])
        name = env["SIGNOFF_CORNER"]
        results = run_all(env)
        entry = corner_entry(results, env)
        params = corner_params(entry, name)
        Path(env["SIGNOFF_DIR"], "corner_params.json").write_text(parameters.dump(params))

        undershoot, swept = model_steps(params, name)
        worst_phase = max(swept, key=swept.get)
        phase = (worst_phase + PHASE_GUARD) % parameters.CLOCK_PERIOD_S
        model_v = undershoot(phase)
        t_step = CLOCK_START + STEP_EDGE * parameters.CLOCK_PERIOD_S + entry["timing"]["sampling_edge_s"] + phase
        code = frozen_code(env, STEP[0])
        folder, _ = run_deck("loadstep", LOADSTEP, env, {"tstep": t_step, "resume": 1, "resume_code": code})
        transistor_mv, crossing_ns, settled = transistor_step(folder, vdd)
    except (BenchError, parameters.ParamsError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    model_mv = model_v * 1e3
    sink = entry["sink"]
    preamp = entry["preamp"]
    decision = entry["decision"]
    taps = entry["taps"]
    table = entry["arrays"][parameters.supply_key(vdd)]
    k = table["vout"].index(0.6)
    printed = {
        "lsb_ua": table["lsb_a"][k] * 1e6,
        "coarse_ratio": table["coarse_ratio"],
        "lsb_gds_us": table["lsb_gds_s"] * 1e6,
        "cout_pf": entry["cout_f"] * 1e12,
        "preamp_tau_ns": entry["preamp_tau_s"] * 1e9,
        "preamp_gain": preamp["gain"],
        "preamp_linear_mv": preamp["linear_range_v"] * 1e3,
        "offset_mv": preamp["offset_v"] * 1e3,
        "noise_estimate_uv": preamp["noise_v"] * 1e6,
        "decision_t0_ns": decision["t0_s"] * 1e9,
        "decision_tau_ns": decision["tau_s"] * 1e9,
        "decision_v0_mv": decision["v0_v"] * 1e3,
        "tap_lo_lag_ns": taps["below"]["lag_s"] * 1e9,
        "tap_lo_fast_ratio": taps["below"]["fast_ratio"],
        "tap_mid_lag_ns": taps["low"]["lag_s"] * 1e9,
        "tap_hi_lag_ns": taps["above"]["lag_s"] * 1e9,
        "controller_delay_ns": entry["timing"]["controller_delay_s"] * 1e9,
        "code_delay_ns": entry["timing"]["code_delay_s"] * 1e9,
        "sink_ugf_khz": sink["crossover_hz_0p2ma"] * 1e-3,
        "sink_pm_deg": sink["phase_margin_deg"],
        "sink_gain_db": sink["loop_gain_db"],
        "sink_gm_over_i": sink["gm_over_i_per_v"],
        "sink_gate_coupling": sink["gate_coupling"],
        "model_worst_phase_ns": worst_phase * 1e9,
        "model_worst_undershoot_mv": swept[worst_phase] * 1e3,
        "step_phase_ns": phase * 1e9,
        "tap_crossing_phase_ns": crossing_ns,
        "model_undershoot_mv": model_mv,
        "transistor_undershoot_mv": transistor_mv,
        "undershoot_error_pct": 100 * abs(model_mv - transistor_mv) / transistor_mv,
        "resume_code": code,
        **settled,
    }
    print("noise_estimate_uv is an estimate from .noise of the preamp alone, the StrongARM's noise left out")
    for key, value in printed.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
