"""Long records of the cycle model: mismatch, load regulation, ripple spectra and drift while frozen."""

import argparse
import copy
import json
import math
import multiprocessing
import re
import resource
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.signal import get_window

from model import params as parameters
from model.controller import FLAG_CLOCKS, FREEZE_COUNT, HOLDOFF_CLOCKS, PARK_CLOCKS, Controller, move
from model.plant import OVERLOADED_LSB, STARVED_LSB, VOUT_TARGET, ArrayCurrent, Plant, SinkLoop
from model.simulate import DT, Corner, Load, Simulation, RESET_RELEASE

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "model" / "records_benches.json"
OUTPUT = ROOT / "build" / "records"
CORNERS = ("ss_cold", "tt", "ff_hot")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
HEADER = re.compile(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C")

TRANSIENTS = ("line", "fullstep")

# mismatch record
MISMATCH_SAMPLES = 1000
MISMATCH_TEMPS = (-20, 85)
MISMATCH_LOAD = 1e-3
MISMATCH_SEED = 20261222
STARTUP_RUN = 6e-6
STARTUP_LONGEST = 12e-6
WITHIN_MV = (10, 6)

# load regulation and spectra
REGULATION_LOADS = tuple(round(0.05e-3 * k, 6) for k in range(4, 41))
SPECTRUM_LOAD = 1e-3
SPECTRUM_SETTLE = 12e-6
# the sinking loop's time constant at ss_cold, 1 mA is about 3 us, so the frozen record starts later
SPECTRUM_SETTLE_FROZEN = 30e-6
SPECTRUM_FLOOR_DBV = -200
SPECTRUM_RECORD = 40e-6

# drift while frozen
DRIFT_TIME = 100e-6
DRIFT_LOADS = (0.2e-3, 2e-3)
DRIFT_SUPPLIES = (0.8, 1.0)
DRIFT_LOAD_AT_SUPPLY = 1e-3
DRIFT_SETTLE = 10e-6
DRIFT_TAIL = 10e-6
SUPPLY_UPDATE = 20e-9

# the tap that each comparator samples against VREF
TAP = {"below": "tap_lo", "low": "tap_mid", "above": "tap_hi"}

# the divider as drawn: 24 units of 10 kOhm, tap_lo after 11, tap_mid after 12 and tap_hi after 13,
# feed-forward capacitors of 44 and 36 um square at 1.5 fF/um2
DIVIDER_UNIT_OHM = 10e3
CF_TOP = 44e-6 * 44e-6 * 1.5e-3
CF_BOTTOM = 36e-6 * 36e-6 * 1.5e-3
# the ota's input device (48u/1.66u) against the preamp's (80u/0.6u), both pmos near 16 nA/sq, scales the
# comparator's measured input capacitance to the ota's
OTA_GATE_RATIO = 48 * 1.66 / (80 * 0.6)


class RecordsError(Exception):
    pass


# transistor runs

def bench_runs():
    """Commands of the transistor runs that the records read, with their output folders."""
    sims = [
        ("sigma", "model/records.toml",
         ["comparator_offset", "sink_window", "power_array_dc", "ota_offset", "divider"], "ss_cold", []),
        ("ss_85", "signoff/spur_sink.toml", ["power_array_dc", "comparator_noise", "loopgain"], "ss_cold",
         ["--at", "temp=85"]),
        ("comparator", "signoff/spur_sink.toml", ["comparator", "comparator_noise"], "tt,ss_cold,ff_hot", []),
        ("regulation", "signoff/spur_sink.toml", ["regulation"], "tt,ss_cold,ff_hot", []),
        ("mismatch", "signoff/spur_sink.toml", ["mismatch"], "ss_cold", []),
    ]
    runs = []
    for key, config, benches, corner, extra in sims:
        out = f"build/records_{key}"
        command = ["signoff", "sim", config, *benches, "--corner", corner, *extra, "--out", out, "-j", "2"]
        runs.append((key, out, command))

    # the datasheet's line and full-range step transients, one corner a run
    for bench in TRANSIENTS:
        for corner in CORNERS:
            out = f"build/records_{bench}_{corner}"
            command = ["signoff", "sim", "signoff/spur_sink.toml", bench, "--corner", corner, "--out", out, "-j", "1"]
            runs.append((f"{bench}_{corner}", out, command))
    return runs


def read_runs(out, root=ROOT):
    """Every run under a signoff output folder: bench, conditions, sample and printed figures."""
    folder = root / out
    logs = sorted(folder.rglob("run.log"))
    if not logs:
        raise RecordsError(f"{out} holds no run.log")
    runs = []
    for log in logs:
        deck = log.parent / "run.sp"
        if not deck.exists():
            raise RecordsError(f"{log.parent} has no run.sp")
        header = HEADER.match(deck.read_text())
        if not header:
            raise RecordsError(f"unexpected deck header in {deck}")
        name = log.parent.name
        sample = re.search(r"_sample_(\d+)$", name)
        iload = re.search(r"iload_([-+0-9.e]+)", name)
        # a bench's post-processing prints its figures to post.log beside the deck's own
        text = log.read_text()
        post = log.parent / "post.log"
        if post.exists():
            text += "\n" + post.read_text()
        figures = {key: float(value) for key, value in FIGURE.findall(text)}
        runs.append({"bench": log.parent.parent.name, "folder": str(log.parent.relative_to(root)),
                     "corner": name.split("_temp")[0].split("_vdd")[0].split("_iload")[0].split("_sample")[0],
                     "process": header.group(1), "vdd": float(header.group(2)), "temp": float(header.group(3)),
                     "sample": int(sample.group(1)) if sample else None,
                     "iload": float(iload.group(1)) if iload else None, "figures": figures})
    return runs


def pick(runs, bench, figure, **match):
    values = []
    for run in runs:
        if run["bench"] != bench or any(run[key] != value for key, value in match.items()):
            continue
        if figure not in run["figures"]:
            raise RecordsError(f"{run['folder']} printed no {figure}")
        values.append(run["figures"][figure])
    if not values:
        raise RecordsError(f"no {bench} run with {figure} at {match}")
    return values


def spread(values, command, out):
    values = np.asarray(values, dtype=float)
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)), "samples": int(values.size),
            "command": command, "out": out}


def sample_runs(runs, bench, temp):
    return [run for run in runs if run["bench"] == bench and run["sample"] is not None and run["temp"] == temp]


def collect(commands):
    """Sigmas, the 85 C model corner, kickback figures and transistor samples from the runs' folders."""
    runs = {key: (out, " ".join(command), read_runs(out)) for key, out, command in commands}
    record = {"note": "generated by model/records.py (make records-benches) from the transistor runs named "
                      "in each entry; do not edit", "commit": commit()}

    # mismatch draws at ss_cold, 0.8 V
    out, command, sigma_runs = runs["sigma"]
    draws = {}
    for temp in MISMATCH_TEMPS:
        entry = {}
        for key, bench, figure in (("comparator_offset_mv", "comparator_offset", "offset_mv"),
                                   ("starved_edge_lsb", "sink_window", "starved_edge_lsb"),
                                   ("overloaded_edge_lsb", "sink_window", "over_edge_lsb"),
                                   ("lsb_ua", "power_array_dc", "lsb_ua_0p60"),
                                   ("coarse_ua", "power_array_dc", "coarse_ua_0p60"),
                                   ("ota_offset_mv", "ota_offset", "offset_mv"),
                                   ("mid_ratio", "divider", "mid_ratio")):
            chosen = [run["figures"].get(figure) for run in sample_runs(sigma_runs, bench, temp)]
            if len(chosen) < 2 or None in chosen:
                raise RecordsError(f"{out}: {bench} has no {figure} samples at {temp} C")
            entry[key] = spread(chosen, command, out)
        draws[str(temp)] = entry
    record["draws"] = draws

    # model corner at ss, 85 C, 0.8 V
    out, command, hot = runs["ss_85"]
    array_run = [run for run in hot if run["bench"] == "power_array_dc" and run["temp"] == 85]
    if len(array_run) != 1:
        raise RecordsError(f"{out}: expected one power_array_dc run at 85 C")
    array = parameters.array_entry({"command": command, "vdd": array_run[0]["vdd"], "figures": array_run[0]["figures"]})
    loop = [run for run in hot if run["bench"] == "loopgain" and run["iload"] is not None
            and abs(run["iload"] - 2e-4) < 1e-9]
    if len(loop) != 1:
        raise RecordsError(f"{out}: expected one loopgain run at 0.2 mA")
    record["ss_85"] = {
        "process": "ss", "vdd": 0.8, "temp": 85.0, "cout_f": parameters.COUT_F["ss_cold"],
        "arrays": {"0.8": array},
        "preamp_tau_s": pick(hot, "comparator_noise", "pre_tau_ns")[0] * 1e-9,
        "preamp_command": command,
        "sink": parameters.sink_entry({"command": command, "figures": loop[0]["figures"]}),
    }

    # kickback: common-mode kick on the bench's tap model and the comparator's input capacitance
    out, command, comparator = runs["comparator"]
    kick = {}
    for name in CORNERS:
        kick[name] = {"kick_cm_uv": pick(comparator, "comparator", "kick_cm_uv", corner=name)[0],
                      "cin_ff": pick(comparator, "comparator_noise", "cin_ff", corner=name)[0],
                      "command": command, "out": out}
    record["kick"] = kick

    out, command, regulation = runs["regulation"]
    record["regulation"] = {name: {"mv_per_ma": pick(regulation, "regulation", "mv_per_ma", corner=name)[0],
                                   "command": command, "out": out} for name in CORNERS}

    for bench in TRANSIENTS:
        record[bench] = {}
        for corner in CORNERS:
            out, command, transient = runs[f"{bench}_{corner}"]
            chosen = [run for run in transient if run["bench"] == bench]
            if len(chosen) != 1 or not chosen[0]["figures"]:
                raise RecordsError(f"{out}: expected one {bench} run with figures")
            record[bench][corner] = dict(chosen[0]["figures"], command=command, out=out)

    out, command, mismatch = runs["mismatch"]
    record["mismatch"] = {str(temp): {"error_mv": [run["figures"]["error_mv"] for run in
                                                   sorted(sample_runs(mismatch, "mismatch", temp),
                                                          key=lambda run: run["sample"])],
                                      "command": command, "out": out} for temp in MISMATCH_TEMPS}
    for temp, entry in record["mismatch"].items():
        if len(entry["error_mv"]) != 40:
            raise RecordsError(f"{out}: {len(entry['error_mv'])} mismatch samples at {temp} C, not 40")
    return record


def run_benches(reuse=False):
    commands = bench_runs()
    for key, out, command in commands:
        if reuse and (ROOT / out).exists():
            print(f"records: reading {out}")
            continue
        print("records: " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (ROOT / out).mkdir(parents=True, exist_ok=True)
        (ROOT / out / "signoff_sim.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RecordsError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    record = collect(commands)
    BENCHES.write_text(parameters.dump(record))
    return record


def load_benches(path=BENCHES):
    path = Path(path)
    record = parameters.read_json(path, RecordsError, "records-benches")
    try:
        for temp in MISMATCH_TEMPS:
            for key in ("comparator_offset_mv", "starved_edge_lsb", "overloaded_edge_lsb", "lsb_ua", "coarse_ua",
                        "ota_offset_mv", "mid_ratio"):
                entry = record["draws"][str(temp)][key]
                if not all(math.isfinite(entry[field]) for field in ("mean", "sigma")):
                    raise RecordsError(f"{path}: {key} at {temp} C is not a number")
            if len(record["mismatch"][str(temp)]["error_mv"]) != 40:
                raise RecordsError(f"{path}: the transistor mismatch run at {temp} C does not hold 40 samples")
        for name in CORNERS:
            record["kick"][name]["kick_cm_uv"] + record["kick"][name]["cin_ff"]
            record["regulation"][name]["mv_per_ma"] + 0
        record["ss_85"]["arrays"]["0.8"]
        for name in CORNERS:
            record["line"][name]["up_peak_mv"] + record["line"][name]["down_peak_mv"]
            record["fullstep"][name]["undershoot_mv"] + record["fullstep"][name]["release_settled"]
    except (KeyError, TypeError) as error:
        raise RecordsError(f"{path} lacks {error}") from None
    return record


# model parts for the records

class SampledArray(ArrayCurrent):
    """The switch array with a current factor of its own for every coarse and fine unit."""

    def __init__(self, table, coarse_factors, fine_factors):
        super().__init__(table)
        self.coarse_sums = np.concatenate(([0.0], np.cumsum(coarse_factors)))
        self.fine_sums = np.concatenate(([0.0], np.cumsum(fine_factors)))

    def curve(self, coarse, fine):
        a = self.coarse_sums[coarse]
        b = self.fine_sums[fine]
        return [a * c + b * f + leak for c, f, leak in zip(self.coarse, self.lsb, self.leak)]


class SampledSink(SinkLoop):
    """The sinking loop with its own window edges, in LSB."""

    def __init__(self, sink, lsb, cout, g_light, temp_c, starved_lsb, overloaded_lsb):
        super().__init__(sink, lsb, cout, g_light, temp_c)
        self.edges = (starved_lsb, overloaded_lsb)

    def flags(self, lsb):
        current = self.current()
        return current < self.edges[0] * lsb, current > self.edges[1] * lsb


class SupplySink(SinkLoop):
    """The sinking loop with its window references and park replica on the drifting supply's LSB."""

    def __init__(self, sink, lsb, cout, g_light, temp_c):
        super().__init__(sink, lsb, cout, g_light, temp_c)
        self.park_lsb = sink["park_lsb"]
        self.lsb_now = lsb

    def follow(self, lsb):
        self.lsb_now = lsb

    def _repark(self):
        self.park = self.park_lsb * self.lsb_now
        self.gm = self.gm_over_i * self.park
        self.x_high = math.log(self.limit / self.park) / self.gm_over_i

    def release(self):
        self._repark()
        super().release()

    def park_gate(self):
        self._repark()
        super().park_gate()

    def flags(self, lsb):
        current = self.current()
        return current < STARVED_LSB * self.lsb_now, current > OVERLOADED_LSB * self.lsb_now


class Tracking(Controller):
    """ldo_ctrl with its freeze count held one short, so that fine tracking goes on."""

    @property
    def count(self):
        return self._count

    @count.setter
    def count(self, value):
        self._count = min(value, FREEZE_COUNT - 1)


class KickedPlant(Plant):
    """The plant with the comparators' kickback added at the sinking loop's input, periodic in the clock."""

    def __init__(self, plant, mid_kick, start_tick):
        super().__init__(plant.array, plant.cout, 1.0 / plant.divider, plant.sink, plant.v)
        self.set_code(*plant.code)
        self.mid_kick = mid_kick
        self.phase = start_tick % len(mid_kick)

    def step(self, dt, i_load):
        dv = self.derivative(i_load) * dt
        self.v += dv
        # the ota compares tap_mid with VREF, so a tap disturbance counts twice at the output
        self.sink.step(self.v - 2 * self.mid_kick[self.phase], dv, dt)
        self.phase = (self.phase + 1) % len(self.mid_kick)
        return self.v


class SupplyArray(ArrayCurrent):
    """The array's tables blended linearly between the supplies that the power_array_dc bench ran at."""

    def __init__(self, tables, vdd):
        supplies = sorted(float(key) for key in tables)
        grid = len(tables[f"{supplies[0]:.1f}"]["vout"])
        self.tables = {s: {key: np.asarray(tables[f"{s:.1f}"][key][:grid]) for key in ("lsb_a", "coarse_a", "leak_a")}
                       for s in supplies}
        self.supplies = supplies
        base = dict(tables[f"{supplies[0]:.1f}"])
        super().__init__(base)
        self.set_supply(vdd)

    def set_supply(self, vdd):
        supplies = self.supplies
        k = max(0, min(len(supplies) - 2, int(np.searchsorted(supplies, vdd)) - 1))
        low, high = supplies[k], supplies[k + 1]
        share = (vdd - low) / (high - low)
        for key, attribute in (("lsb_a", "lsb"), ("coarse_a", "coarse"), ("leak_a", "leak")):
            blended = self.tables[low][key] * (1 - share) + self.tables[high][key] * share
            setattr(self, attribute, blended.tolist())


def corner_for(params, name, temp=None):
    if temp == 85 and name == "ss_cold":
        return Corner(params, "ss_85")
    return Corner(params, name)


def rest_point(corner, array, applied, load, sink, low=0.2, high=None):
    """VOUT at which the frozen code, the load, the divider and the settled sinking loop balance.

    At rest the OTA's drive equals its leak, so x = rate*L*tanh(e/L)/leak with e = VOUT - 0.6 - 2*offset;
    the net current into VOUT falls monotonically with VOUT, so bisection finds the one root.
    """
    high = corner.vdd if high is None else high
    curve = array.curve(*applied)
    divider = 1.0 / corner.divider_ohm

    # the sink is taken as released, as it is once a window move's park has ended
    def sink_current(v):
        error = v - VOUT_TARGET - 2 * sink.offset
        x = sink.rate * sink.linear_range * math.tanh(error / sink.linear_range) / sink.leak
        x = min(max(x, sink.x_low), sink.x_high)
        return sink.park * math.exp(sink.gm_over_i * x)

    for _ in range(60):
        v = (low + high) / 2
        net = array.interpolate(curve, v) - load - v * divider - sink_current(v)
        low, high = (v, high) if net > 0 else (low, v)
    v = (low + high) / 2
    return v, sink_current(v)


def settle_window(corner, array, applied, load, sink, edges, moves=20):
    """Rest point after the window's one-LSB moves that the controller would make while frozen."""
    made = 0
    v, current = rest_point(corner, array, applied, load, sink)
    while made < moves:
        if current < edges[0] * corner.lsb:
            step = 1
        elif current > edges[1] * corner.lsb:
            step = -1
        else:
            break
        applied = move(*applied, step)
        made += 1
        v, current = rest_point(corner, array, applied, load, sink)
    return v, current, applied, made


# record 1: mismatch

def draw(benches, temp, index):
    """One sample's offsets, window edges, unit factors and OTA offset, from the bench sigmas."""
    entry = benches["draws"][str(temp)]
    rng = np.random.default_rng([MISMATCH_SEED, temp + 100, index])

    def normal(key, size=None):
        return rng.normal(entry[key]["mean"], entry[key]["sigma"], size)

    comparator = normal("comparator_offset_mv", 3) * 1e-3
    lsb_sigma = entry["lsb_ua"]["sigma"] / entry["lsb_ua"]["mean"]
    coarse_sigma = entry["coarse_ua"]["sigma"] / entry["coarse_ua"]["mean"]
    return {
        "comparator_v": dict(zip(("below", "low", "above"), comparator.tolist())),
        "starved_lsb": float(normal("starved_edge_lsb")),
        "overloaded_lsb": float(normal("overloaded_edge_lsb")),
        "fine_factors": (1 + rng.normal(0, lsb_sigma, 20)).tolist(),
        "coarse_factors": (1 + rng.normal(0, coarse_sigma, 8)).tolist(),
        "ota_offset_v": float(normal("ota_offset_mv")) * 1e-3,
        "mid_ratio_error": float(normal("mid_ratio")) / 0.5 - 1,
        "noise_seed": int(rng.integers(1 << 30)),
    }


def output_offsets(corner, comparator_v):
    """Input offsets of the comparators referred to VOUT, with each one's input order in the top level.

    below and low take VREF at inp and their tap at inn, so a positive offset lowers the trip point;
    above takes its tap at inp and raises it.
    """
    ratios = {key: tap["ratio"] for key, tap in corner.taps.items()}
    return {"below": -comparator_v["below"] / ratios["below"],
            "low": -comparator_v["low"] / ratios["low"],
            "above": comparator_v["above"] / ratios["above"]}


def sampled_simulation(corner, sample):
    sim = Simulation(corner, seed=sample["noise_seed"], offsets=output_offsets(corner, sample["comparator_v"]))
    # the divider's ratio error at tap_mid moves the rest point as an ota offset of -0.3 V times the error
    sink_params = dict(corner.sink_params, offset_v=sample["ota_offset_v"] - 0.3 * sample["mid_ratio_error"])
    sim.plant.sink = SampledSink(sink_params, corner.lsb, corner.cout, corner.g_light, corner.temp,
                                 sample["starved_lsb"], sample["overloaded_lsb"])
    table = corner.params["corners"][corner.name]["arrays"][f"{corner.vdd:.1f}"]
    sim.plant.array = SampledArray(table, sample["coarse_factors"], sample["fine_factors"])
    sim.plant.set_code(0, 0)
    return sim


def mismatch_job(args):
    temp, index = args
    benches = Context.benches
    corner = corner_for(Context.params, "ss_cold", temp)
    sample = draw(benches, temp, index)
    sim = sampled_simulation(corner, sample)
    sim.hold_reset(RESET_RELEASE)
    load = Load(MISMATCH_LOAD)
    sim.run(STARTUP_RUN, load)
    while not sim.controller.frozen and sim.time < STARTUP_LONGEST:
        sim.run(1e-6, load)
    controller = sim.controller
    tail = np.asarray(sim.vout[-round(0.2e-6 / DT):])
    figures = {"temp": temp, "index": index, "frozen": controller.frozen, "freezes": controller.freezes,
               "run_error_mv": (float(tail.mean()) - VOUT_TARGET) * 1e3, "window_moves": controller.window_moves}
    if controller.frozen:
        edges = (sample["starved_lsb"], sample["overloaded_lsb"])
        v, current, applied, made = settle_window(corner, sim.plant.array, controller.applied, MISMATCH_LOAD,
                                                  sim.plant.sink, edges)
        figures.update(error_mv=(v - VOUT_TARGET) * 1e3, sink_lsb=current / corner.lsb,
                       code=16 * applied[0] + applied[1], rest_moves=made,
                       need=sampled_need(sim.plant.array, corner.demand(MISMATCH_LOAD), applied[0]))
    else:
        figures.update(error_mv=None, sink_lsb=None, code=None, rest_moves=0, need=None)
    return figures


def sampled_need(array, demand, coarse):
    """Lowest code with the given coarse units that holds demand at 0.6 V."""
    for fine in range(21):
        if array.interpolate(array.curve(coarse, fine), VOUT_TARGET) >= demand:
            return 16 * coarse + fine
    return 16 * coarse + 21


def share_within(errors, limit):
    return float(np.mean(np.abs(errors) <= limit))


def mismatch_summary(results, benches):
    summary = {}
    for temp in MISMATCH_TEMPS:
        group = [r for r in results if r["temp"] == temp]
        frozen = [r for r in group if r["error_mv"] is not None]
        errors = np.array([r["error_mv"] for r in frozen])
        transistor = np.array(benches["mismatch"][str(temp)]["error_mv"])
        summary[str(temp)] = {
            "samples": len(group), "not_frozen": len(group) - len(frozen),
            "mean_mv": float(errors.mean()), "sigma_mv": float(errors.std(ddof=1)),
            "mean_abs_mv": float(np.abs(errors).mean()), "rms_mv": float(np.sqrt(np.mean(errors ** 2))),
            "worst_mv": float(np.abs(errors).max()),
            "within_10mv": share_within(errors, 10) * len(frozen) / len(group),
            "within_6mv": share_within(errors, 6) * len(frozen) / len(group),
            "window_moves": int(sum(r["window_moves"] for r in frozen)),
            "rest_moves": int(sum(r["rest_moves"] for r in frozen)),
            "code_minus_need": {str(k): int(v) for k, v in zip(*np.unique(
                [r["code"] - r["need"] for r in frozen], return_counts=True))},
            "run_error_sigma_mv": float(np.std([r["run_error_mv"] for r in frozen], ddof=1)),
            "transistor": {"samples": int(transistor.size), "mean_abs_mv": float(transistor.mean()),
                           "rms_mv": float(np.sqrt(np.mean(transistor ** 2))), "worst_mv": float(transistor.max()),
                           "within_10mv": share_within(transistor, 10), "within_6mv": share_within(transistor, 6)},
        }
    return summary


# record 2: load regulation

def regulation_job(args):
    name, load = args
    corner = corner_for(Context.params, name)
    sim = Simulation(corner, seed=7)
    sim.hold_reset(RESET_RELEASE)
    sim.run(8e-6, Load(load))
    controller = sim.controller
    tail = np.asarray(sim.vout[-round(0.2e-6 / DT):])
    figures = {"corner": name, "load_ma": load * 1e3, "frozen": controller.frozen,
               "run_mv": (float(tail.mean()) - VOUT_TARGET) * 1e3}
    if controller.frozen:
        edges = (STARVED_LSB, OVERLOADED_LSB)
        v, current, applied, made = settle_window(corner, corner.array, controller.applied, load, sim.plant.sink,
                                                  edges)
        figures.update(rest_mv=(v - VOUT_TARGET) * 1e3, sink_lsb=current / corner.lsb,
                       code=16 * applied[0] + applied[1], rest_moves=made)
    else:
        figures.update(rest_mv=None, sink_lsb=None, code=None, rest_moves=0)
    return figures


def regulation_summary(results, benches):
    summary = {}
    for name in CORNERS:
        group = sorted((r for r in results if r["corner"] == name), key=lambda r: r["load_ma"])
        if any(r["rest_mv"] is None for r in group):
            summary[name] = {"frozen_everywhere": False}
            continue
        loads = np.array([r["load_ma"] for r in group])
        rest = np.array([r["rest_mv"] for r in group])
        run = np.array([r["run_mv"] for r in group])
        summary[name] = {
            "frozen_everywhere": True,
            "endpoint_mv_per_ma": float((rest[-1] - rest[0]) / (loads[-1] - loads[0])),
            "fit_mv_per_ma": float(np.polyfit(loads, rest, 1)[0]),
            "run_endpoint_mv_per_ma": float((run[-1] - run[0]) / (loads[-1] - loads[0])),
            "spread_mv": float(rest.max() - rest.min()),
            "transistor_mv_per_ma": benches["regulation"][name]["mv_per_ma"],
        }
    return summary


# record 3: ripple spectra

def divider_network(cin_f):
    """Nodes VOUT, tap_lo, tap_mid, tap_hi as conductance and capacitance matrices.

    VOUT carries the output capacitor; each tap carries one comparator input, tap_mid also the OTA's gate.
    """
    g_top = 1 / (11 * DIVIDER_UNIT_OHM)
    g_unit = 1 / DIVIDER_UNIT_OHM
    g_bottom = 1 / (11 * DIVIDER_UNIT_OHM)
    g = np.zeros((4, 4))
    for a, b, value in ((0, 1, g_top), (1, 2, g_unit), (2, 3, g_unit)):
        g[a, a] += value
        g[b, b] += value
        g[a, b] -= value
        g[b, a] -= value
    g[3, 3] += g_bottom
    c = np.diag([200e-12, cin_f, cin_f * (1 + OTA_GATE_RATIO), cin_f + CF_BOTTOM])
    c[0, 0] += CF_TOP
    c[1, 1] += CF_TOP
    c[0, 1] -= CF_TOP
    c[1, 0] -= CF_TOP
    return g, c


def kick_charge(kick):
    """Charge that one comparator decision puts on its tap, from the comparator bench's kickback.

    The bench's tap model is 60 kOhm with 0.5 pF, whose 30 ns time constant is far longer than the
    injection, so its peak kick times the model's capacitance and the comparator's own input
    capacitance gives the charge.
    """
    return kick["kick_cm_uv"] * 1e-6 * (0.5e-12 + kick["cin_ff"] * 1e-15)


def kick_waveforms(kick, period_ticks, clocked, periods=60):
    """Periodic tap and output disturbances from +Q on every rising clock edge and -Q at the falling one.

    The precharge at the falling edge returns the charge that evaluation took, so each comparator puts a
    doublet on its tap every clock; the network is linear and its time constants are far below a period
    except for VOUT's, so many periods from rest give the periodic state.
    """
    g, c = divider_network(kick["cin_ff"] * 1e-15)
    inverse = np.linalg.inv(c)
    step = expm(-inverse @ g * DT)
    q = kick_charge(kick)
    inject = np.zeros(4)
    for name in clocked:
        inject[{"tap_lo": 1, "tap_mid": 2, "tap_hi": 3}[TAP[name]]] += q
    jump = inverse @ inject
    state = np.zeros(4)
    half = period_ticks // 2
    trace = np.zeros((period_ticks, 4))
    for _ in range(periods):
        for k in range(period_ticks):
            if k == 0:
                state = state + jump
            elif k == half:
                state = state - jump
            state = step @ state
            trace[k] = state
    return trace


def spectrum(vout, window_name="hann"):
    """Single-sided amplitude spectrum in dBV rms, with the window's coherent gain taken out."""
    vout = np.asarray(vout) - np.mean(vout)
    window = get_window(window_name, vout.size)
    amplitude = np.abs(np.fft.rfft(vout * window)) * 2 / window.sum() / math.sqrt(2)
    frequency = np.fft.rfftfreq(vout.size, DT)
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-12))


def spectrum_job(args):
    name, mode = args
    corner = corner_for(Context.params, name)
    kick = Context.benches["kick"][name]
    period = round(Context.params["timing"]["clock_period_s"] / DT)
    sim = Simulation(corner, seed=11)
    if mode == "tracking":
        sim.controller = Tracking()
    sim.hold_reset(RESET_RELEASE)
    load = Load(SPECTRUM_LOAD)
    sim.run(SPECTRUM_SETTLE if mode == "tracking" else SPECTRUM_SETTLE_FROZEN, load)
    frozen = sim.controller.frozen
    clocked = ("below", "above") if frozen else ("below", "low", "above")
    trace = kick_waveforms(kick, period, clocked)
    start = sim.tick
    plain = sim.copy()
    sim.plant = KickedPlant(sim.plant, trace[:, 2], start)
    sim.forget()
    plain.forget()
    sim.run(SPECTRUM_RECORD, load)
    plain.run(SPECTRUM_RECORD, load)
    phase = (start + np.arange(len(sim.vout))) % period
    kicked = np.asarray(sim.vout) + trace[phase, 0]
    result = {"corner": name, "mode": mode, "frozen": bool(sim.controller.frozen), "frozen_before": bool(frozen),
              "clocked": list(clocked), "charge_fc": kick_charge(kick) * 1e15,
              "tap_mid_kick_mv": float(np.abs(trace[:, 2]).max()) * 1e3,
              "vout_kick_uv": float(np.abs(trace[:, 0]).max()) * 1e6}
    spectra = {}
    for key, vout in (("with_kickback", kicked), ("without_kickback", np.asarray(plain.vout))):
        frequency, dbv = spectrum(vout)
        spectra[key] = (frequency, dbv)
        result[f"{key}_rms_uv"] = float(np.std(vout)) * 1e6
        result[f"{key}_peak_mv"] = float(np.abs(vout - VOUT_TARGET).max()) * 1e3
    frequency, dbv = spectra["with_kickback"]
    clock = 1 / Context.params["timing"]["clock_period_s"]
    near = np.abs(frequency - clock) < 2 / SPECTRUM_RECORD
    result["clock_line_dbv"] = float(dbv[near].max())
    low = (frequency > 0) & (frequency < 20e6)
    strongest = int(np.argmax(np.where(low, spectra["without_kickback"][1], -400)))
    result["strongest_below_20mhz_hz"] = float(frequency[strongest])
    result["strongest_below_20mhz_dbv"] = float(spectra["without_kickback"][1][strongest])
    keep = frequency <= 200e6
    result["frequency_hz"] = frequency[keep][::4].tolist()
    result["with_kickback_dbv"] = spectra["with_kickback"][1][keep][::4].tolist()
    result["without_kickback_dbv"] = spectra["without_kickback"][1][keep][::4].tolist()
    return result


# record 4: drift while frozen

def drift_job(args):
    name, kind, direction = args
    corner = corner_for(Context.params, name)
    if kind == "load":
        first, last = DRIFT_LOADS if direction == "up" else DRIFT_LOADS[::-1]
        vdd = corner.vdd
    else:
        first, last = DRIFT_SUPPLIES if direction == "up" else DRIFT_SUPPLIES[::-1]
        vdd = first
    base = Corner(Context.params, "ss_85" if name == "ss_85" else name, vdd)
    sim = Simulation(base, seed=13)
    if kind == "supply":
        sim.plant.array = SupplyArray(Context.params["corners"][name]["arrays"], vdd)
        sim.plant.set_code(0, 0)
        sim.plant.sink = SupplySink(base.sink_params, base.lsb, base.cout, base.g_light, base.temp)
    start_load = first if kind == "load" else DRIFT_LOAD_AT_SUPPLY
    sim.hold_reset(RESET_RELEASE)
    sim.run(DRIFT_SETTLE, Load(start_load))
    frozen_before = sim.controller.frozen
    sim.forget()
    t0 = sim.time
    controller = sim.controller
    moves_before, wakes_before = controller.window_moves, controller.unfreezes
    samples = []
    chunk = round(SUPPLY_UPDATE / DT)
    ticks = round((DRIFT_TIME + DRIFT_TAIL) / DT)
    sink = []
    codes = []
    supply = []
    moves = []
    wakes = []
    first_move = None
    for k in range(0, ticks, chunk):
        counted = (controller.window_moves, controller.unfreezes, controller.applied_code)
        t = sim.time - t0
        share = min(max(t / DRIFT_TIME, 0.0), 1.0)
        if kind == "load":
            level = first + (last - first) * share
            load = Load(level, [(sim.time, first + (last - first) * min((t + SUPPLY_UPDATE) / DRIFT_TIME, 1.0))])
            supply.append(vdd)
        else:
            level = DRIFT_LOAD_AT_SUPPLY
            load = Load(level)
            now = first + (last - first) * share
            sim.plant.array.set_supply(now)
            sim.plant.set_code(*sim.plant.code)
            sim.plant.sink.follow(sim.plant.array.lsb_at())
            supply.append(now)
        sim.run(SUPPLY_UPDATE, load)
        lsb = sim.plant.array.lsb_at() if kind == "supply" else base.lsb
        sink.append(sim.plant.sink.current() / lsb)
        codes.append(controller.applied_code)
        samples.append(level)
        when = round(t * 1e6, 3)
        if controller.window_moves != counted[0]:
            moves.append([when, controller.applied_code - counted[2]])
            if first_move is None:
                first_move = float(np.mean(sim.vout[-chunk:]) - VOUT_TARGET) * 1e3
        if controller.unfreezes != counted[1]:
            wakes.append(when)
    vout = np.asarray(sim.vout)
    error = (vout - VOUT_TARGET) * 1e3
    per_chunk = error[: len(sink) * chunk].reshape(len(sink), chunk).mean(axis=1)
    tail = error[-round(0.2e-6 / DT):]
    worst = int(np.argmax(np.abs(error)))
    if kind == "load":
        needs = [base.array.need(base.demand(level)) for level in (first, last)]
    else:
        needs = [Corner(Context.params, name, level).array.need(base.demand(DRIFT_LOAD_AT_SUPPLY))
                 for level in (first, last)]
    return {
        "need_rate_lsb_per_us": (needs[1] - needs[0]) / (DRIFT_TIME * 1e6), "first_move_mv": first_move,
        "corner": name, "kind": kind, "direction": direction, "first": first, "last": last,
        "frozen_before": bool(frozen_before), "frozen_after": bool(controller.frozen),
        "wakes": controller.unfreezes - wakes_before, "window_moves": controller.window_moves - moves_before,
        "peak_mv": float(error[worst]), "peak_us": worst * DT * 1e6,
        "end_error_mv": float(tail.mean()), "end_sink_lsb": sink[-1],
        "sink_range_lsb": [float(min(sink)), float(max(sink))],
        "time_us": [round(k * SUPPLY_UPDATE * 1e6, 4) for k in range(len(sink))][::5],
        "error_mv": per_chunk[::5].tolist(), "sink_lsb": sink[::5], "code": codes[::5], "moves": moves, "wake_us": wakes,
        "input": samples[::5], "supply": supply[::5],
        "lsb_ua": base.lsb * 1e6, "limit_lsb": base.sink_params["limit_a"] / base.lsb,
    }


# the sweep's ff_hot load drift, as the parameters stand and with the sink's limit raised

CAUSE_CASE = ("ff_hot", 1.0, 2, 0)
RAISED_LIMIT = 1e-3


def cause_job(variant):
    from model import sweep

    sweep.Context.params = copy.deepcopy(Context.params)
    sweep.Context.corners = {}
    found = [args for name, args in sweep.jobs() if name == "after_freeze_case" and args[:4] == CAUSE_CASE
             and args[4] == sweep.SLOW_RAMP]
    if len(found) != 1:
        raise RecordsError("the model sweep no longer holds the ff_hot slow-ramp case")
    if variant == "raised_limit":
        sweep.Context.params["corners"]["ff_hot"]["sink"]["limit_a"] = RAISED_LIMIT
    results = sweep.after_freeze_case(*found[0])
    down = [r for r in results if r.get("event") == "down"][0]["figures"]
    corner = Corner(Context.params, "ff_hot", 1.0)
    return dict(down, variant=variant, seed=found[0][-1], limit_ua=corner.sink_params["limit_a"] * 1e6,
                lsb_ua=corner.lsb * 1e6, limit_lsb=corner.sink_params["limit_a"] / corner.lsb)


# plots and the reference page

def plots(results, summary, benches, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    label = f"model, make records at {summary['commit']}"

    # mismatch histogram
    figure, axes = plt.subplots(1, len(MISMATCH_TEMPS), figsize=(7.5, 3.2), sharey=True)
    for axis, temp in zip(axes, MISMATCH_TEMPS):
        errors = np.abs([r["error_mv"] for r in results["mismatch"] if r["temp"] == temp and r["error_mv"] is not None])
        transistor = np.asarray(benches["mismatch"][str(temp)]["error_mv"])
        top = max(10.5, float(errors.max()) * 1.05, float(transistor.max()) * 1.05)
        bins = np.linspace(0, top, 43)
        axis.hist(errors, bins=bins, density=True, histtype="stepfilled", alpha=0.5,
                  label=f"model, {errors.size} start-ups")
        axis.hist(transistor, bins=bins, density=True, histtype="step", linewidth=1.5,
                  label=f"extracted core, {transistor.size} samples")
        for limit in WITHIN_MV:
            axis.axvline(limit, color="grey", linestyle=":", linewidth=1)
        axis.set_title(f"ss_cold, 0.8 V, {temp} C", fontsize=9)
        axis.set_xlabel("|error| after freeze (mV)")
    axes[0].set_ylabel("density (1/mV)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Frozen error under mismatch ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "mismatch.png", dpi=90)
    plt.close(figure)

    # load regulation
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for name in CORNERS:
        group = sorted((r for r in results["regulation"] if r["corner"] == name and r["rest_mv"] is not None),
                       key=lambda r: r["load_ma"])
        axis.plot([r["load_ma"] for r in group], [r["rest_mv"] for r in group], marker="o", markersize=3, label=name)
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("VOUT - 0.6 V after freeze (mV)")
    axis.set_title(f"Load regulation ({label})", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "regulation.png", dpi=90)
    plt.close(figure)

    # ripple spectra
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, mode in zip(axes, ("tracking", "frozen")):
        for r in results["spectrum"]:
            if r["mode"] != mode:
                continue
            frequency = np.asarray(r["frequency_hz"])
            keep = frequency > 0
            axis.semilogx(frequency[keep], np.asarray(r["with_kickback_dbv"])[keep], linewidth=0.7, label=r["corner"])
        axis.set_title("fine tracking, freeze held off" if mode == "tracking" else "frozen", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-200, -20)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (dBV rms, Hann window)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Output spectrum at 1 mA with comparator kickback ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=90)
    plt.close(figure)

    # drift while frozen, one column a corner, window moves as ticks above the sink
    for kind in ("load", "supply"):
        figure, axes = plt.subplots(2, len(CORNERS), figsize=(9, 4.6), sharex=True, sharey="row")
        for column, name in enumerate(CORNERS):
            for r in results["drift"]:
                if r["kind"] != kind or r["corner"] != name:
                    continue
                style = "-" if r["direction"] == "up" else "--"
                line, = axes[0, column].plot(r["time_us"], r["error_mv"], style, linewidth=0.7, label=r["direction"])
                axes[1, column].plot(r["time_us"], r["sink_lsb"], style, linewidth=0.7, color=line.get_color())
                moves = [when for when, _ in r["moves"]]
                level = 4.6 if r["direction"] == "up" else 4.3
                axes[1, column].plot(moves, [level] * len(moves), "|", color=line.get_color(), markersize=5)
                axes[0, column].plot(r["wake_us"], [55] * len(r["wake_us"]), "v", color=line.get_color(),
                                     markersize=3)
            axes[0, column].set_title(name, fontsize=9)
            axes[1, column].set_xlabel("time (us)")
            for edge in (STARVED_LSB, OVERLOADED_LSB):
                axes[1, column].axhline(edge, color="grey", linestyle=":", linewidth=0.8)
            for axis in axes[:, column]:
                axis.grid(alpha=0.3)
        axes[0, 0].set_ylabel("VOUT - 0.6 V (mV)")
        axes[1, 0].set_ylabel("sink (LSB)")
        axes[0, 0].legend(fontsize=7)
        title = "Load drift, 0.2 to 2 mA (up)" if kind == "load" else "Supply drift at 1 mA, 0.8 to 1.0 V (up)"
        figure.suptitle(f"{title} and back (down) over 100 us, frozen; ticks window moves, triangles wakes\n"
                        f"{label}", fontsize=8)
        figure.tight_layout()
        figure.savefig(out / f"drift_{kind}.png", dpi=80)
        plt.close(figure)


def yield_text(summary):
    """Chance that a 40-sample run meets the mismatch row and its stretch row, at the model's shares."""
    parts = []
    for temp in MISMATCH_TEMPS:
        m = summary["mismatch"][str(temp)]
        p10, p6 = m["within_10mv"], m["within_6mv"]
        at_least_38 = sum(math.comb(40, k) * p10 ** k * (1 - p10) ** (40 - k) for k in (38, 39, 40))
        parts.append(f"{at_least_38 * 100:.1f} % and {p6 ** 40 * 100:.1f} % at {temp} C")
    return ("At the model's shares, the chance that 40 samples give at least 38 within 10 mV (the mismatch "
            "row) and 40 within 6 mV (its stretch row) is " + ", and ".join(parts) + ".")


def line_findings(benches):
    events = [(name, event) for name in CORNERS for event in ("up", "down")]
    woke = [(name, event) for name, event in events if benches["line"][name][f"{event}_woke"]]
    # the sink's source switch is open while parked, so a sink near zero at the end of a hold means unfrozen
    parked = [(name, event) for name, event in events if benches["line"][name][f"{event}_sink_lsb"] < 0.05]
    if len(woke) == len(events):
        text = ["Every ramp woke the controller"]
    else:
        text = [f"{len(woke)} of the {len(events)} ramps woke the controller"]
    if parked:
        holds = "every hold" if len(parked) == len(events) else f"{len(parked)} of the holds"
        text.append(f"and at the end of {holds} the sink was still parked (under 0.05 LSB), so the "
                    "controller had not frozen again and the error there is that of fine tracking")
    needs = []
    for name in CORNERS:
        low, high = (Corner(Context.params, name, vdd) for vdd in (0.8, 1.0))
        needs.append(f"{low.array.need(low.demand(1e-3))} to {high.array.need(high.demand(1e-3))} at {name}")
    window = (FLAG_CLOCKS + PARK_CLOCKS + HOLDOFF_CLOCKS) * 20e-9 * 1e6
    return (", ".join(text) + ". The window cannot follow a ramp this fast: at 1 mA the lowest code that holds "
            "the rail goes from " + ", ".join(needs) + " between 0.8 and 1.0 V (power_array_dc tables of the "
            f"model), in 0.5 us, while the window moves one LSB at most every {window:.2f} us.")


def drift_findings(summary):
    woke = [r for r in summary["drift"] if r["wakes"]]
    off = [r for r in summary["drift"] if abs(r["end_error_mv"]) > 4]

    def name(r):
        return f"{r['corner']} {r['kind']} {r['direction']}"

    text = []
    if woke:
        text.append("The drifts that woke the controller are " + ", ".join(
            f"{name(r)} ({r['wakes']})" for r in woke) + ".")
    else:
        text.append("No drift woke the controller.")
    if off:
        text.append("The drifts that ended more than 4 mV from 0.6 V are " + ", ".join(
            f"{name(r)} ({r['end_error_mv']:+.1f} mV)" for r in off) + ".")
    else:
        text.append("Every drift ended within 4 mV of 0.6 V.")
    return " ".join(text)


def number(value, digits=2, signed=False):
    if value is None:
        return "none"
    return f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def document(summary, benches):
    from model.sweep import table

    run = f"``make records`` at commit {summary['commit']}"
    samples = summary["samples"]
    sections = []
    sections.append(f"""Model records
=============

The long records run the cycle model of ``model/`` much longer than CI can run the transistors: thousands
of start-ups under mismatch, load regulation across the load range, output spectra and slow drifts
while frozen.
Every figure on this page is a model figure from one run of {run} ({samples} mismatch start-ups at
each of two temperatures, {summary['cpu_s']:.0f} s of CPU time, {summary['wall_s']:.0f} s on
{summary['processes']} processes), unless it is marked as an extracted-core figure. The model takes its
corners from ``model/params.json`` (Model sweep). ``make records-benches`` runs the transistor benches
that the records need through ``signoff sim`` and writes what they printed to
``model/records_benches.json`` (collected at commit {benches.get('commit', 'unknown')}). Each of those
figures is an extracted-core figure: the comparator,
divider and sinking loop are simulated from their extracted layouts and the rest of the circuit from
its schematic. ``make records`` writes its results and plots to ``build/records`` and writes this page.""")

    # mismatch
    draws = benches["draws"]
    names = (("comparator_offset_mv", "comparator input offset (mV)", "comparator_offset", "offset_mv"),
             ("starved_edge_lsb", "starved edge (LSB)", "sink_window", "starved_edge_lsb"),
             ("overloaded_edge_lsb", "overloaded edge (LSB)", "sink_window", "over_edge_lsb"),
             ("lsb_ua", "fine unit at 0.6 V (uA)", "power_array_dc", "lsb_ua_0p60"),
             ("coarse_ua", "coarse unit at 0.6 V (uA)", "power_array_dc", "coarse_ua_0p60"),
             ("ota_offset_mv", "OTA input offset (mV)", "ota_offset", "offset_mv"),
             ("mid_ratio", "tap_mid ratio", "divider", "mid_ratio"))
    rows = []
    for key, label, bench, figure in names:
        cold, hot = draws["-20"][key], draws["85"][key]
        digits = 6 if key == "mid_ratio" else 3
        rows.append([label, f"{bench}.{figure}", f"{cold['mean']:.{digits}f}", f"{cold['sigma']:.{digits}g}",
                     f"{hot['mean']:.{digits}f}", f"{hot['sigma']:.{digits}g}"])
    sigma_run = draws["-20"]["comparator_offset_mv"]
    draws_table = table(["Quantity", "Bench and figure", "Mean, -20 C", "Sigma, -20 C", "Mean, 85 C", "Sigma, 85 C"],
                        rows)
    rows = []
    for temp in MISMATCH_TEMPS:
        m = summary["mismatch"][str(temp)]
        t = m["transistor"]
        rows.append([f"{temp}", "model", m["samples"], number(m["mean_mv"], 2, True), number(m["sigma_mv"]),
                     number(m["mean_abs_mv"]), number(m["rms_mv"]), f"{m['within_10mv'] * 100:.2f} %",
                     f"{m['within_6mv'] * 100:.2f} %", number(m["worst_mv"])])
        rows.append([f"{temp}", "extracted core", t["samples"], "", "", number(t["mean_abs_mv"]), number(t["rms_mv"]),
                     f"{t['within_10mv'] * 100:.1f} %", f"{t['within_6mv'] * 100:.1f} %", number(t["worst_mv"])])
    result_table = table(["Temp (C)", "Source", "Samples", "Mean (mV)", "Sigma (mV)", "Mean abs (mV)", "RMS (mV)",
                          "Within 10 mV", "Within 6 mV", "Worst (mV)"], rows)
    rows = []
    for temp in MISMATCH_TEMPS:
        m = summary["mismatch"][str(temp)]
        offsets = ", ".join(f"{int(k):+d}: {v}" for k, v in sorted(m["code_minus_need"].items(), key=lambda x: int(x[0])))
        rows.append([f"{temp}", m["not_frozen"], offsets, m["window_moves"], m["rest_moves"],
                     number(m["run_error_sigma_mv"])])
    freeze_table = table(["Temp (C)", "Not frozen", "Code - need (count)", "Window moves in the run",
                          "Moves at rest", "Sigma at 6 us (mV)"], rows)
    transistor = benches["mismatch"]["-20"]
    sections.append(f"""Mismatch
--------

Each sample is a start-up from reset at ss_cold, 0.8 V and 1 mA, the conditions of the specification's
mismatch row, at -20 C and at 85 C. The model has temperature only through its corner tables, so the
85 C runs use a corner of their own (``ss_85``): ss_cold's corner from the model bench with the array
table, the preamp's lag and the sinking loop's crossover of the power_array_dc, comparator_noise and
loopgain benches run at ss_cold and 85 C (``{benches['ss_85']['preamp_command']}``, extracted core).
The preamp's gain and range, the decision delay, the taps and the clock path stay at -20 C, because the
model bench runs only at the signed-off corners. Each sample draws, with its own fixed seed:
the input offset of each of the three comparators, the two window edges, the current of each of the 20
fine and 8 coarse units, the OTA's input offset and the divider's ratio at tap_mid. The draws are
normal, with the mean and sigma of 40 mismatch samples of the block benches below, run at ss_cold and
0.8 V with the kit's mismatch models (``{sigma_run['command']}``, extracted core). The offsets are
referred to VOUT through each comparator's tap ratio and input order, and the divider's ratio error
enters the sinking loop as an offset of -0.3 V times the error.

{draws_table}

The frozen error is the model's rest point at the code that the start-up froze with: the output voltage
at which the array, the load, the divider and the settled sinking loop balance, after any one-LSB
moves that the sample's window edges would still make. This is the counterpart of the mismatch bench's
operating point. The error at the end of the {STARTUP_RUN * 1e6:.0f} us run is kept as well, but it
still carries the sinking loop's settling, whose time constant is about 3 us at ss_cold and 1 mA. The
transistor figures are the 40 samples at each temperature of the mismatch bench
(``{transistor['command']}``, extracted core), which prints the error's magnitude, so the comparison
uses the magnitude. The histogram of both is ``build/records/mismatch.png``.

{result_table}

{yield_text(summary)}

{freeze_table}

The code less the need counts the model's freezes, with the need taken from the sample's own array.
The window moves in the run are those made before the run ended, and the moves at rest are those that
the rest point still called for.""")

    # load regulation
    rows = []
    for name in CORNERS:
        r = summary["regulation"][name]
        if not r["frozen_everywhere"]:
            rows.append([name, "not frozen at every load", "", "", "", number(benches["regulation"][name]["mv_per_ma"], 3)])
            continue
        rows.append([name, number(r["endpoint_mv_per_ma"], 3, True), number(r["fit_mv_per_ma"], 3, True),
                     number(r["spread_mv"], 3), number(r["run_endpoint_mv_per_ma"], 3, True),
                     number(r["transistor_mv_per_ma"], 3)])
    regulation_run = benches["regulation"]["tt"]["command"]
    sections.append(f"""Load regulation
---------------

Start-up from reset at {len(REGULATION_LOADS)} loads 0.05 mA apart from 0.2 to 2 mA at each corner's own
supply, with no mismatch. The
frozen output is the rest point described under Mismatch, and the regulation is the change between 0.2
and 2 mA divided by 1.8 mA, as the regulation bench takes it. The fit is the slope of a straight line
through every load. Between neighbouring loads the output moves with the sink's share of an LSB, because
the OTA's finite gain leaves an input error that grows with the gate's move from its park level. The transistor figure is the regulation bench's ``mv_per_ma``
(``{regulation_run}``, extracted core), which is printed as a magnitude. The plot is
``build/records/regulation.png``.

{table(["Corner", "Model (mV/mA)", "Model fit (mV/mA)", "Spread (mV)", "At 8 us (mV/mA)", "Transistors (mV/mA)"], rows)}""")

    # spectra
    rows = []
    for r in summary["spectrum"]:
        mode = "fine tracking" if r["mode"] == "tracking" else "frozen"
        rows.append([r["corner"], mode, number(r["charge_fc"]), number(r["tap_mid_kick_mv"], 3),
                     number(r["vout_kick_uv"], 1), number(r["without_kickback_rms_uv"], 1),
                     number(r["with_kickback_rms_uv"], 1), number(r["clock_line_dbv"], 1),
                     f"{r['strongest_below_20mhz_dbv']:.1f} at {r['strongest_below_20mhz_hz'] / 1e6:.3f} MHz"
                     if r["strongest_below_20mhz_dbv"] > SPECTRUM_FLOOR_DBV else "none"])
    kick_rows = [[name, number(benches["kick"][name]["kick_cm_uv"], 0), number(benches["kick"][name]["cin_ff"], 1),
                  number(kick_charge(benches["kick"][name]) * 1e15)] for name in CORNERS]
    kick_run = benches["kick"]["tt"]["command"]
    sections.append(f"""Ripple spectra
--------------

The output is recorded for {SPECTRUM_RECORD * 1e6:.0f} us at 1 mA and each corner's own supply, in fine
tracking from {SPECTRUM_SETTLE * 1e6:.0f} us after reset and frozen from {SPECTRUM_SETTLE_FROZEN * 1e6:.0f} us
after reset, once the sinking loop has settled. For fine tracking the
freeze count is held one short of its end, so that the controller's limit cycle goes on. The spectrum
is that of the record less its mean, through a Hann window with its coherent gain taken out, in dBV
rms at the model's 0.1 ns step (25 kHz bins).

Each comparator that is clocked puts a charge Q on its divider tap when it evaluates and takes it back
when it precharges::

    Q = dV_kick * (C_model + C_in)

where dV_kick is the common-mode kickback that the comparator bench measures on its tap model
(``kick_cm_uv``), C_model is that model's 0.5 pF, whose 30 ns time constant is far longer than the
injection, and C_in is the comparator's input capacitance from the comparator_noise bench (``cin_ff``),
both from ``{kick_run}`` (extracted core). All three comparators are clocked in fine tracking, and
only the two dead-zone comparators while frozen, because the mid comparator's clock is gated by
``run``. The charges drive a linear model of the divider as drawn (11 units of 10 kOhm to
tap_lo, one to each of the next taps, 11 to ground, 2.9 pF of feed-forward from VOUT to tap_lo and
1.9 pF from tap_hi to ground, C_in on each tap, and on tap_mid also the OTA's input gate, estimated as
C_in scaled by the gate area of its 48u/1.66u input device against the preamp's 80u/0.6u) with VOUT on
its 200 pF. The disturbance of tap_mid enters the sinking loop at
twice its size, since the OTA compares tap_mid with VREF, and the network's own disturbance of VOUT is
added to the model's output. Apart from this kickback the clock reaches the model's output only through
the controller's decisions. Any other coupling of the clock and every device noise are left out, so a
settled frozen output without kickback has no line above {SPECTRUM_FLOOR_DBV} dBV ("none" in the table).

{table(["Corner", "dV_kick (uV)", "C_in (fF)", "Q (fC)"], kick_rows)}

{table(["Corner", "Mode", "Q (fC)", "tap_mid kick (mV)", "VOUT kick (uV)", "RMS, no kickback (uV)",
        "RMS (uV)", "50 MHz line (dBV)", "Strongest below 20 MHz, no kickback (dBV)"], rows)}

The spectra are plotted in ``build/records/spectrum.png``.""")

    # drift
    window_clocks = FLAG_CLOCKS + PARK_CLOCKS + HOLDOFF_CLOCKS
    window_rate = 1 / (window_clocks * 20e-9 * 1e6)
    rows = []
    for r in summary["drift"]:
        what = ("load, " if r["kind"] == "load" else "supply, ") + (
            f"{r['first'] * 1e3:.1f} to {r['last'] * 1e3:.1f} mA" if r["kind"] == "load"
            else f"{r['first']:.1f} to {r['last']:.1f} V")
        rows.append([r["corner"], what, f"{r['need_rate_lsb_per_us']:+.2f}", number(r["first_move_mv"], 1, True),
                     f"{r['peak_mv']:+.1f} at {r['peak_us']:.1f} us",
                     number(r["end_error_mv"], 2, True), f"{r['sink_range_lsb'][0]:.2f} to {r['sink_range_lsb'][1]:.2f}",
                     r["window_moves"], r["wakes"], "yes" if r["frozen_after"] else "no", number(r["limit_lsb"])])
    sections.append(f"""Drift while frozen
------------------

From a freeze at the first load (supply drifts at 1 mA), the load or the supply is ramped over
{DRIFT_TIME * 1e6:.0f} us and held for {DRIFT_TAIL * 1e6:.0f} us more, at each corner. Load drifts run
at the corner's own supply. For a supply drift the array's current is interpolated between the
power_array_dc tables at 0.8, 0.9 and 1.0 V every {SUPPLY_UPDATE * 1e9:.0f} ns, and the window's
references and the park replica follow the LSB at the present supply, as the transistors' LSB replicas
on VDD do. The peak is the largest deviation from 0.6 V, the end error is the mean over the last
0.2 us, and the sink is in LSB of the present supply. The limit column gives the sink's largest
current in the model (``limit_a`` of ``model/params.json``) in LSB. Error and sink against time, with
the window's moves, are plotted in ``build/records/drift_load.png`` and ``build/records/drift_supply.png``.

{table(["Corner", "Drift", "Need (LSB/us)", "At first move (mV)", "Peak (mV)", "End error (mV)", "Sink (LSB)", "Window moves", "Wakes",
        "Frozen at end", "Sink limit (LSB)"], rows)}

The need column is the change of the lowest code that holds the rail over the drift, per microsecond,
and the next gives the error over the clock in which the window made its first move. The sink's current
follows the load only as fast as the sinking loop integrates its error, so a steeper drift or a slower
loop leaves the output further off before a flag rises.
The window makes at most one move of one LSB every {window_clocks} controller clocks (flag, park and hold-off), {window_rate:.2f} LSB/us, and its
clocks run while frozen only when a flag or a zone decision opens the controller's clock gate.
{drift_findings(summary)}""")

    cause = summary["cause"]
    plain, raised = cause["as_params"], cause["raised_limit"]
    sections.append(f"""Load drift at ff_hot
--------------------

The model sweep's run at ff_hot, 1.0 V, 2 LSB down from 1.2 mA over a 1 us ramp ends
{plain['error_mv']:+.1f} mV from 0.6 V (Model sweep, Failures). The cause is the model's sink limit.
``model/params.json`` gives every corner a ``limit_a`` of {cause['limit_ua']:.0f} uA, a placeholder from
the architecture for ss_cold, which at ff_hot, 1.0 V is {cause['limit_lsb']:.2f} LSB of
{cause['lsb_ua']:.1f} uA, below the overloaded edge of {OVERLOADED_LSB} LSB. When the load falls by two
LSB the sink reaches its limit ({plain['sink_lsb']:.2f} LSB at the end of the hold) before the
overloaded flag can rise, so the window never moves the code down ({plain['moves']} moves,
{plain['woke']} wakes) and the output rests high inside the dead zone. The same run with the limit
raised to 1 mA, far above the overloaded edge, ends {raised['error_mv']:+.1f} mV from 0.6 V with
{raised['moves']} window move and {raised['woke']} wake, its peak {raised['peak_mv']:.0f} mV, and
{'frozen' if raised['frozen'] else 'not frozen'} at the end of the hold: the window acts, and its move
down, with the sink parked for the move, takes the output above the zone. On transistors the
overloaded edge is measured at every corner with the sink carrying past it (window_overloaded_edge row),
so the end error belongs to the model's placeholder limit, while the wake after a move at ff_hot is the
fault that the disturb_peak_ff row already records. The
records above use ``model/params.json`` as it stands, so the ff_hot drifts carry the same limit.""")

    rows = []
    for name in CORNERS:
        r = benches["line"][name]
        rows.append([name, number(r["up_peak_mv"], 1), number(r["up_error_mv"]), number(r["up_sink_lsb"]),
                     "yes" if r["up_woke"] else "no", number(r["down_peak_mv"], 1), number(r["down_error_mv"]),
                     number(r["down_sink_lsb"]), "yes" if r["down_woke"] else "no"])
    line_table = table(["Corner", "Up peak (mV)", "Up error (mV)", "Up sink (LSB)", "Up woke", "Down peak (mV)",
                        "Down error (mV)", "Down sink (LSB)", "Down woke"], rows)
    rows = []
    for name in CORNERS:
        r = benches["fullstep"][name]
        recoveries = [number(r[f"{event}_recovery_us"]) if r[f"{event}_settled"] else
                      f"over {number(r[f'{event}_recovery_us'])}" for event in ("step", "release")]
        rows.append([name, number(r["undershoot_mv"], 1), recoveries[0], number(r["overshoot_mv"], 1),
                     recoveries[1], number(r["step_phase_ns"])])
    step_table = table(["Corner", "Undershoot (mV)", "Recovery (us)", "Overshoot on release (mV)",
                        "Recovery after release (us)", "Phase (ns)"], rows)
    line_run = benches["line"]["tt"]["command"].replace("--corner tt", "--corner CORNER").replace("_tt", "_CORNER")
    step_run = benches["fullstep"]["tt"]["command"].replace("--corner tt", "--corner CORNER").replace("_tt", "_CORNER")
    sections.append(f"""Line and full-range load step on transistors
--------------------------------------------

These are extracted-core figures of the whole circuit, with the controller in ngspice, which the model
records above do not replace. The line bench starts up at 0.8 V and 1 mA, and once frozen ramps the
supply to 1.0 V in 0.5 us, holds it 1.25 us, ramps it back in 0.5 us and holds 1.25 us. The corner sets
the process, the temperature and the levels of the bench's clock and of the controller's bridges, not
the supply. Each event's peak is the largest deviation from 0.6 V from the start of its ramp to the end
of its hold, its error and sink are the means over the last 0.2 us of the hold, and it woke when the
sink stayed parked for more than 300 ns. Each corner is one run of ``{line_run}``.

{line_table}

{line_findings(benches)}

The full-range step goes from 0.2 to 2 mA with 5 ns edges from the frozen state, placed as in the
loadstep bench so that the lower tap crosses the reference just after a sampling edge (the phase
column), is held 2.5 us and steps back. Recovery is the time until the output stays within 5 mV of
0.6 V, and "over" marks an event that had not settled by its end (the hold, or the end of the run). Each corner is one run of ``{step_run}``.

{step_table}""")

    sections.append("""Not run
-------

The records are not rerun in CI. Temperature enters the model only through each corner's bench
tables, so within one corner the model does not drift with temperature. The comparators' dead-zone
taps take no divider mismatch of their own, and the sinking loop's gain, slew and limit other than its
crossover and gate coupling are the placeholders of ``model/params.json``. The spectra have no device
noise and no clock coupling other than kickback, and no transistor spectrum was run to compare them
with. The line and full-step benches were run once at each corner, with no mismatch, at one sampling
phase and not at the crossings of the operating ranges.""")
    return "\n\n\n".join(refill(section) for section in sections) + "\n"


def refill(text, width=105):
    """Prose paragraphs wrapped again; headings, tables and indented blocks as they are."""
    paragraphs = []
    for paragraph in text.split("\n\n"):
        lines = paragraph.split("\n")
        kept = paragraph.startswith((" ", "=")) or any(line and set(line) <= {"=", "-"} for line in lines)
        paragraphs.append(paragraph if kept else textwrap.fill(" ".join(lines), width, break_on_hyphens=False,
                                                               break_long_words=False))
    return "\n\n".join(paragraphs)


# running

class Context:
    params = None
    benches = None


def _init(params_path, benches_path):
    Context.benches = load_benches(benches_path)
    Context.params = parameters.load(params_path)
    Context.params["corners"]["ss_85"] = hot_corner(Context.params["corners"]["ss_cold"], Context.benches["ss_85"])


def hot_corner(cold, hot):
    """ss_cold's model corner with what the 85 C benches measured: array, preamp lag, loop crossover.

    The preamp's gain and range, the decision delay, the taps, the clock path and the sinking loop's other
    figures stay at ss_cold's -20 C figures, because the model bench runs only at the signed-off corners.
    """
    corner = copy.deepcopy(cold)
    corner.update(temp=hot["temp"], arrays=hot["arrays"], preamp_tau_s=hot["preamp_tau_s"])
    corner["sink"]["crossover_hz_0p2ma"] = hot["sink"]["crossover_hz_0p2ma"]
    return corner


def run_job(job):
    kind, args = job
    return kind, {"mismatch": mismatch_job, "regulation": regulation_job, "spectrum": spectrum_job,
                  "drift": drift_job, "cause": cause_job}[kind](args)


def jobs(samples):
    listed = [("cause", "as_params"), ("cause", "raised_limit")]
    for name in CORNERS:
        for kind in ("load", "supply"):
            for direction in ("up", "down"):
                listed.append(("drift", (name, kind, direction)))
        for mode in ("tracking", "frozen"):
            listed.append(("spectrum", (name, mode)))
        for load in REGULATION_LOADS:
            listed.append(("regulation", (name, load)))
    for temp in MISMATCH_TEMPS:
        for index in range(samples):
            listed.append(("mismatch", (temp, index)))
    return listed


def run_records(samples, processes, params_path, benches_path):
    listed = jobs(samples)
    results = {"mismatch": [], "regulation": [], "spectrum": [], "drift": [], "cause": []}
    with multiprocessing.Pool(processes, initializer=_init, initargs=(params_path, benches_path)) as pool:
        for kind, result in pool.imap(run_job, listed, chunksize=4):
            results[kind].append(result)
    return results


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "model", "tb", "signoff"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command")
    benches = sub.add_parser("benches", help="run the transistor benches and write model/records_benches.json")
    benches.add_argument("--reuse", action="store_true", help="read the runs' folders that already exist")
    page = sub.add_parser("page", help="write doc/records.rst again from the last run's build/records")
    page.add_argument("--out", default=str(OUTPUT))
    page.add_argument("--doc", default=str(ROOT / "doc" / "records.rst"))
    page.add_argument("--params", default=str(parameters.DEFAULT_OUTPUT))
    page.add_argument("--benches", default=str(BENCHES))
    run = sub.add_parser("run", help="run the model's records into build/records")
    run.add_argument("--samples", type=int, default=MISMATCH_SAMPLES, help="mismatch samples at each temperature")
    run.add_argument("--processes", type=int, default=2)
    run.add_argument("--params", default=str(parameters.DEFAULT_OUTPUT))
    run.add_argument("--benches", default=str(BENCHES))
    run.add_argument("--out", default=str(OUTPUT))
    run.add_argument("--doc", default=str(ROOT / "doc" / "records.rst"))
    args = parser.parse_args(argv)

    try:
        if args.command == "benches":
            run_benches(args.reuse)
            print(f"records: wrote {BENCHES.relative_to(ROOT)}")
            return 0
        if args.command == "page":
            _init(args.params, args.benches)
            summary_path = Path(args.out) / "records.json"
            if not summary_path.exists():
                raise RecordsError(f"{summary_path} not found; run make records")
            summary = json.loads(summary_path.read_text())
            Path(args.doc).write_text(document(summary, Context.benches))
            return 0
        if args.command != "run":
            parser.print_help()
            return 2
        _init(args.params, args.benches)
        wall = time.time()
        results = run_records(args.samples, args.processes, args.params, args.benches)
        wall = time.time() - wall
    except (RecordsError, parameters.ParamsError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(u.ru_utime + u.ru_stime for u in usage)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    summary = {
        "commit": commit(), "cpu_s": cpu, "wall_s": wall, "samples": args.samples, "processes": args.processes,
        "mismatch": mismatch_summary(results["mismatch"], Context.benches),
        "regulation": regulation_summary(results["regulation"], Context.benches),
        "spectrum": [{key: value for key, value in r.items() if not isinstance(value, list) or key == "clocked"}
                     for r in results["spectrum"]],
        "drift": [{key: value for key, value in r.items() if key not in
                   ("time_us", "error_mv", "sink_lsb", "code", "input", "supply")} for r in results["drift"]],
    }
    cause = {r["variant"]: r for r in results["cause"]}
    summary["cause"] = dict(cause, limit_ua=cause["as_params"]["limit_ua"], lsb_ua=cause["as_params"]["lsb_ua"],
                            limit_lsb=cause["as_params"]["limit_lsb"])
    (out / "records.json").write_text(json.dumps(summary, indent=1) + "\n")
    (out / "mismatch.json").write_text(json.dumps(results["mismatch"]) + "\n")
    (out / "regulation.json").write_text(json.dumps(results["regulation"], indent=1) + "\n")
    (out / "spectrum.json").write_text(json.dumps(results["spectrum"]) + "\n")
    (out / "drift.json").write_text(json.dumps(results["drift"]) + "\n")
    plots(results, summary, Context.benches, out)
    Path(args.doc).write_text(document(summary, Context.benches))
    print(f"records: {len(results['mismatch'])} mismatch start-ups, {cpu:.0f} s CPU, {wall:.0f} s wall, "
          f"results in {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    for temp, entry in summary["mismatch"].items():
        print(f"  mismatch {temp} C: mean {entry['mean_mv']:+.2f} mV, sigma {entry['sigma_mv']:.2f} mV, "
              f"within 10 mV {entry['within_10mv']:.4f}, within 6 mV {entry['within_6mv']:.4f}")
    for name, entry in summary["regulation"].items():
        if entry["frozen_everywhere"]:
            print(f"  regulation {name}: {entry['endpoint_mv_per_ma']:+.3f} mV/mA")
    for r in summary["drift"]:
        print(f"  drift {r['corner']} {r['kind']} {r['direction']}: peak {r['peak_mv']:+.1f} mV, "
              f"end {r['end_error_mv']:+.2f} mV, moves {r['window_moves']}, wakes {r['wakes']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
