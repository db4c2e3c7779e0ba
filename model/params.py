"""Model parameters: the model bench's block simulations at each corner, and the power_array bench at
each supply."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = ROOT / "model" / "params.json"
CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLIES = (0.8, 0.9, 1.0)
BENCH = "power_array_dc"

MODEL_BENCH = "model"

# bench and design values: the reference, the divider's resistance, the clock and the comparators'
# offset sigma from the architecture (Budgets, Mismatch), since no mismatch sample is run for the model
VREF_V = 0.3
DIVIDER_OHM = 240e3
CLOCK_PERIOD_S = 20e-9
OFFSET_SIGMA_V = 3e-3

GRID_STEP = 0.05
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
HEADER = re.compile(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C")


class ParamsError(Exception):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def grid_tag(vout):
    return f"{vout:.2f}".replace(".", "p")


def corner_tables(figures, vdd):
    """Unit currents on the 50 mV grid from 0 V up to the supply."""
    points = int(round(vdd / GRID_STEP)) + 1
    vout = [round(k * GRID_STEP, 3) for k in range(points)]
    tables = {"vout": vout, "lsb_a": [], "coarse_a": [], "leak_a": []}
    for v in vout:
        tag = grid_tag(v)
        for key, name, scale in (("lsb_a", "lsb_ua_", 1e-6), ("coarse_a", "coarse_ua_", 1e-6),
                                 ("leak_a", "leak_na_", 1e-9)):
            if name + tag not in figures:
                raise ParamsError(f"{name}{tag} missing from the bench output")
            tables[key].append(figures[name + tag] * scale)
    return tables


def check_superposition(figures, tables):
    """The model sums unit currents, so the bench totals must agree with the sum."""
    k = tables["vout"].index(0.6)
    lsb = tables["lsb_a"][k]
    coarse = tables["coarse_a"][k]
    leak = tables["leak_a"][k]
    expected = {
        "code20_ua_0p60": (20 * lsb + leak) * 1e6,
        "code36_ua_0p60": (coarse + 20 * lsb + leak) * 1e6,
        "code148_ma_0p60": (8 * coarse + 20 * lsb + leak) * 1e3,
    }
    for name, value in expected.items():
        if name not in figures:
            raise ParamsError(f"{name} missing from the bench output")
        if abs(figures[name] / value - 1) > 0.02:
            raise ParamsError(f"{name} is {figures[name]}, the unit sum gives {value:.4g}")


def supply_key(vdd):
    return f"{vdd:.1f}"


def run_bench(config, bench, corner, vdd=None, at=None):
    command = ["signoff", "sim", str(config), bench, "--corner", corner]
    folder_name = corner
    if vdd is not None:
        command += ["--at", f"vdd={supply_key(vdd)}"]
        folder_name = f"{corner}_vdd_{supply_key(vdd)}"
    elif at is not None:
        command += ["--at", at]
        folder_name = f"{corner}_{at.replace('=', '_')}"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise ParamsError(f"{' '.join(command)} failed:\n{output}")
    match = re.search(r"runs in (\S+)", output)
    if not match:
        raise ParamsError(f"no run folder in the output of {' '.join(command)}:\n{output}")
    folder = ROOT / match.group(1) / bench / folder_name
    try:
        log = (folder / "run.log").read_text()
        deck = (folder / "run.sp").read_text()
    except FileNotFoundError as error:
        raise ParamsError(f"{' '.join(command)} left no {error.filename}") from None
    header = HEADER.match(deck)
    if not header or header.group(1) not in ("tt", "ss", "ff"):
        raise ParamsError(f"unexpected deck header in {folder / 'run.sp'}")
    if vdd is not None and abs(float(header.group(2)) - vdd) > 1e-6:
        raise ParamsError(f"{folder / 'run.sp'} ran at {header.group(2)} V, not {vdd} V")
    return {"command": " ".join(command), "process": header.group(1),
            "vdd": float(header.group(2)), "temp": float(header.group(3)),
            "figures": read_figures(log)}


def array_entry(run):
    figures = run["figures"]
    tables = corner_tables(figures, run["vdd"])
    check_superposition(figures, tables)
    for name in ("lsb_gds_us_0p60", "coarse_gds_us_0p60", "coarse_ratio_0p60"):
        if name not in figures:
            raise ParamsError(f"{name} missing from the bench output")
    return dict(tables, coarse_ratio=figures["coarse_ratio_0p60"],
                lsb_gds_s=figures["lsb_gds_us_0p60"] * 1e-6,
                coarse_gds_s=figures["coarse_gds_us_0p60"] * 1e-6,
                bench_command=run["command"])


def bench_entry(config, corner, runs=None):
    """The corner's entry as the model bench wrote it, from its run folder or from a new run."""
    folder = Path(runs.format(corner=corner)) if runs else ROOT / "build" / f"model_params_{corner}"
    path = folder / "spec" / MODEL_BENCH / corner / "corner_params.json"
    if not runs:
        command = ["signoff", "sim", str(config), MODEL_BENCH, "--corner", corner, "--out", str(folder), "-j", "2"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise ParamsError(f"{' '.join(command)} failed:\n{result.stdout + result.stderr}")
    try:
        written = json.loads(path.read_text())
        entry = written["corners"][corner]
    except FileNotFoundError:
        raise ParamsError(f"{path} not found; the model bench did not finish at {corner}") from None
    except (json.JSONDecodeError, KeyError) as error:
        raise ParamsError(f"{path} is not a model bench's output: {error}") from None
    entry["bench_run"] = str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)
    return entry


def shared():
    return {
        "vref_v": VREF_V,
        "divider_ohm": DIVIDER_OHM,
        "timing": {"clock_period_s": CLOCK_PERIOD_S},
        "comparator": {"source": "offset sigma from the architecture (Budgets, Mismatch)", "offset_sigma_v": OFFSET_SIGMA_V},
    }


def build(config, runs=None):
    corners = {}
    for corner in CORNERS:
        entry = bench_entry(config, corner, runs)
        arrays = {}
        for vdd in SUPPLIES:
            arrays[supply_key(vdd)] = array_entry(run_bench(config, BENCH, corner, vdd))
        if supply_key(entry["vdd"]) not in arrays:
            raise ParamsError(f"{corner} runs at {entry['vdd']} V, outside the supplies {SUPPLIES}")
        entry["arrays"] = arrays
        corners[corner] = entry

    return {
        "note": "generated by model/params.py (make model-params) from the model bench at each corner and the "
                "power_array_dc bench at each supply; do not edit",
        **shared(),
        "corners": corners,
    }


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


def dump(params):
    """JSON with every list of numbers on one line."""
    text = json.dumps(rounded(params), indent=1)
    return re.sub(r"\[\s*([-0-9.e,\s]+?)\s*\]",
                  lambda match: "[" + ", ".join(match.group(1).split()).replace(",,", ",") + "]", text) + "\n"


def read_json(path, error, target):
    """A JSON file, with a missing or broken file raised as error, naming the make target that writes it."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path} not found; run make {target}") from None
    except json.JSONDecodeError as problem:
        raise error(f"{path} is not valid JSON: {problem}") from None


def load(path=DEFAULT_OUTPUT):
    """Read params.json and check that every field the model uses is there."""
    path = Path(path)
    params = read_json(path, ParamsError, "model-params")
    try:
        for key in ("vref_v", "divider_ohm", "timing", "comparator"):
            params[key]
        values = [params["timing"]["clock_period_s"], params["comparator"]["offset_sigma_v"]]
        for corner in CORNERS:
            entry = params["corners"][corner]
            if supply_key(entry["vdd"]) not in entry["arrays"]:
                raise ParamsError(f"{path}: {corner} has no array table at its own supply")
            values += [entry["vdd"], entry["cout_f"], entry["preamp_tau_s"]]
            values += [entry["preamp"][key] for key in ("linear_range_v", "noise_v", "offset_v")]
            values += [entry["decision"][key] for key in ("t0_s", "tau_s", "v0_v")]
            values += [entry["timing"][key] for key in ("controller_delay_s", "code_delay_s")]
            for name in ("below", "low", "above"):
                values += [entry["taps"][name][key] for key in ("ratio", "lag_s", "fast_ratio")]
            values += [entry["sink"][key] for key in ("park_lsb", "gm_over_i_per_v", "gate_coupling", "crossover_hz_0p2ma",
                                                     "ota_gain", "ota_slope_factor", "limit_a", "offset_v")]
            for vdd in SUPPLIES:
                array = entry["arrays"][supply_key(vdd)]
                lengths = {len(array[key]) for key in ("vout", "lsb_a", "coarse_a", "leak_a")}
                if len(lengths) != 1 or lengths.pop() < 3:
                    raise ParamsError(f"{path}: {corner} array tables at {vdd} V are ragged or short")
                values += [array["lsb_gds_s"], array["coarse_gds_s"]] + array["lsb_a"] + array["coarse_a"]
                if 0.6 not in array["vout"]:
                    raise ParamsError(f"{path}: {corner} has no 0.6 V point at {vdd} V")
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                raise ParamsError(f"{path}: {corner} holds a value that is not a number")
    except (KeyError, TypeError) as error:
        raise ParamsError(f"{path} lacks {error}") from None
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/spur_sink.toml",
                        help="signoff configuration that holds the model and power_array_dc benches")
    parser.add_argument("--runs", help="earlier model bench runs to read, as a folder with {corner} in it "
                                       "(for example build/modelbench_{corner}), in place of new runs")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT))
    args = parser.parse_args(argv)
    try:
        params = build(args.config, args.runs)
    except ParamsError as error:
        print(f"model-params: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(dump(params))
    for corner in CORNERS:
        entry = params["corners"][corner]
        for vdd in SUPPLIES:
            array = entry["arrays"][supply_key(vdd)]
            k = array["vout"].index(0.6)
            print(f"{corner} {vdd:.1f} V: lsb {array['lsb_a'][k] * 1e6:.2f} uA, coarse {array['coarse_a'][k] * 1e6:.1f} uA "
                  f"at 0.6 V, coarse unit {16 * array['coarse_ratio']:.2f} LSB")
        timing = entry["timing"]
        print(f"{corner}: preamp time constant {entry['preamp_tau_s'] * 1e9:.1f} ns, controller clock "
              f"{timing['controller_delay_s'] * 1e9:.2f} ns and code {timing['code_delay_s'] * 1e9:.2f} ns after the sample")
    return 0


if __name__ == "__main__":
    sys.exit(main())
