"""Figures of the transient benches, computed from ngspice wrdata files."""

import argparse
import os
import sys

import numpy as np

TARGET_V = 0.6
PHASE_WINDOW_NS = 5.0
SINK_CURRENT = "i(emeter_d)"
SETTLED_MV = 1.0
SETTLED_SINK_LSB = (0.5, 2.5)


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    columns = {name.lower(): index for index, name in enumerate(header)}
    out = {}
    for name in ["time"] + list(names):
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name}")
        out[name] = data[:, columns[name.lower()]]
    steps = np.diff(out["time"])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice repeats a time point at some breakpoints; the later sample stands
    keep = np.append(steps > 0, True)
    return {name: values[keep] for name, values in out.items()}


def window_mean(t, y, start, stop):
    # trapezoidal mean, because ngspice steps are uneven
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s is outside the run")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return np.trapezoid(values, grid) / (stop - start)


def settle_time(t, v, band, target=TARGET_V):
    """Time from which v stays within band of target; None when it is outside at the end."""
    outside = np.abs(v - target) > band
    if outside[-1]:
        return None
    if not outside.any():
        return t[0]
    last = np.nonzero(outside)[0][-1]
    return t[last + 1]


def crossings(t, y, level, rising):
    above = y > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    y0, y1 = y[index], y[index + 1]
    return t[index] + (level - y0) / (y1 - y0) * (t[index + 1] - t[index])


def read_logged(path, name):
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    value = None
    with open(path) as handle:
        for line in handle:
            fields = line.replace("=", " = ").split()
            if len(fields) == 3 and fields[0] == name and fields[1] == "=":
                try:
                    value = float(fields[2])
                except ValueError:
                    raise MeasureError(f"{path}: {name} is not a number")
    if value is None:
        raise MeasureError(f"{path}: {name} was not printed")
    return value


def freeze_time(t, enable, threshold):
    high = enable > threshold
    if not high[-1]:
        raise MeasureError("the controller is not frozen at the end of the run")
    low = np.nonzero(~high)[0]
    if len(low) == 0:
        raise MeasureError("sink_en is high from the start, so no freeze was seen")
    return t[low[-1] + 1]


def startup_figures(data, iload, vdd, window=0.5e-6, average=2e-6):
    t = data["time"]
    vout = data["v(vout)"]
    t_end = t[-1]
    t_freeze = freeze_time(t, data["v(xdut.sink_en)"], vdd / 2)
    if t_freeze > t_end - window:
        raise MeasureError(f"froze at {t_freeze * 1e6:.2f} us, too late for the error window")
    figures = {}
    figures["freeze_us"] = t_freeze * 1e6
    settled = settle_time(t, vout, 5e-3)
    if settled is None:
        # reported as the run's length, a lower bound, so that the row fails with a figure
        print(f"measure: not settled within 5 mV by {t_end * 1e6:.2f} us", file=sys.stderr)
        settled = t_end
    figures["settle_us"] = settled * 1e6
    figures["error_mv"] = abs(window_mean(t, vout, t_end - window, t_end) - TARGET_V) * 1e3
    after = t >= t_freeze
    held = settle_time(t[after], vout[after], 4e-3)
    if held is None:
        print(f"measure: error not within 4 mV by {t_end * 1e6:.2f} us", file=sys.stderr)
        held = t_end
    figures["error_settle_us"] = (held - t_freeze) * 1e6
    if t_freeze + average <= t_end:
        supply = -window_mean(t, data["i(vdd)"], t_freeze, t_freeze + average)
        figures["excess_ua"] = (supply - iload) * 1e6
    lsb = abs(window_mean(t, data["i(vlsb_d)"], t_end - window, t_end))
    sink = window_mean(t, data[SINK_CURRENT], t_end - window, t_end)
    figures["sink_lsb"] = abs(sink) / lsb
    return figures


def step_phase(data, t_step, vdd, tap_level):
    """Time from the last sampling edge to the lower tap's first fall through the reference after the step."""
    t = data["time"]
    falls = crossings(t, data["v(xdut.xcore.tap_lo)"], tap_level, rising=False)
    falls = falls[falls > t_step]
    if len(falls) == 0:
        raise MeasureError("the lower tap never crossed the reference after the step")
    edges = crossings(t, data["v(xdut.clk_b)"], vdd / 2, rising=True)
    edges = edges[edges <= falls[0]]
    if len(edges) == 0:
        raise MeasureError("no sampling edge before the crossing")
    return (falls[0] - edges[-1]) * 1e9


def loadstep_figures(data, t_step, hold, vdd, tap_level=0.3, tail=0.2e-6):
    t = data["time"]
    vout = data["v(vout)"]
    if not (t[0] < t_step - 100e-9 and t_step + hold < t[-1]):
        raise MeasureError("the step and its hold time are not inside the run")
    before = window_mean(t, vout, t_step - 100e-9, t_step)
    during = (t >= t_step) & (t <= t_step + hold)
    after = t > t_step + hold
    enable = np.interp(t_step, t, data["v(xdut.sink_en)"])
    if enable < vdd / 2:
        raise MeasureError("the controller was not frozen when the step came")
    figures = {"undershoot_mv": (before - vout[during].min()) * 1e3}

    settled = settle_time(t[during], vout[during], 5e-3)
    if settled is None:
        print(f"measure: not within 5 mV by {hold * 1e6:.2f} us after the step", file=sys.stderr)
        settled = t_step + hold
    figures["recovery_us"] = (settled - t_step) * 1e6

    figures["step_phase_ns"] = step_phase(data, t_step, vdd, tap_level)
    if not 0 <= figures["step_phase_ns"] <= PHASE_WINDOW_NS:
        raise MeasureError(f"the crossing came {figures['step_phase_ns']:.2f} ns after its sampling edge, "
                           f"outside the worst-phase window of {PHASE_WINDOW_NS} ns")

    figures["overshoot_mv"] = (vout[after].max() - TARGET_V) * 1e3
    figures["error_mv"] = abs(window_mean(t, vout, t_step + hold - tail, t_step + hold) - TARGET_V) * 1e3
    return figures


def fullstep_figures(data, t_step, hold, vdd, tap_level=0.3, tail=0.2e-6):
    """Undershoot and recovery of the step, overshoot and recovery of the release after hold, and the error
    at the end of the step's hold."""
    t = data["time"]
    vout = data["v(vout)"]
    release = t_step + hold
    if not (t[0] < t_step - 100e-9 and release + 100e-9 < t[-1]):
        raise MeasureError("the step and its release are not inside the run")
    if np.interp(t_step, t, data["v(xdut.sink_en)"]) < vdd / 2:
        raise MeasureError("the controller was not frozen when the step came")
    if np.interp(release, t, data["v(xdut.sink_en)"]) < vdd / 2:
        print("measure: the controller was not frozen again when the release came", file=sys.stderr)
    before = window_mean(t, vout, t_step - 100e-9, t_step)
    figures = {}
    for name, start, stop in (("step", t_step, release), ("release", release, t[-1])):
        inside = (t >= start) & ((t < stop) if name == "step" else (t <= stop))
        if name == "step":
            figures["undershoot_mv"] = (before - vout[inside].min()) * 1e3
        else:
            figures["overshoot_mv"] = (vout[inside].max() - TARGET_V) * 1e3
        settled = settle_time(t[inside], vout[inside], 5e-3)
        figures[f"{name}_settled"] = float(settled is not None)
        if settled is None:
            # reported as the time to the end of the event, a lower bound
            print(f"measure: not within 5 mV by {(stop - start) * 1e6:.2f} us after the {name}", file=sys.stderr)
            settled = stop
        figures[f"{name}_recovery_us"] = (settled - start) * 1e6
    figures["step_phase_ns"] = step_phase(data, t_step, vdd, tap_level)
    figures["error_mv"] = abs(window_mean(t, vout, release - tail, release) - TARGET_V) * 1e3
    return figures


def line_figures(data, t_up, hold, vdd, tail=0.2e-6):
    """Peak, wake, final error and sink of the supply's ramp up and of its ramp down, each held for hold."""
    t = data["time"]
    if not (t[0] < t_up - tail and t_up + 2 * hold <= t[-1] + 1e-12):
        raise MeasureError("the two ramps and their holds are not inside the run")
    supply = data["v(vdd)"]
    rise = window_mean(t, supply, t_up + hold - tail, t_up + hold) - window_mean(t, supply, t_up - tail, t_up)
    fall = window_mean(t, supply, t_up + hold - tail, t_up + hold) - window_mean(t, supply, t[-1] - tail, t[-1])
    if rise < 0.1 or fall < 0.1:
        raise MeasureError(f"the supply moved {rise:.3f} V up and {fall:.3f} V down, not a ramp and its return")
    if np.interp(t_up, t, data["v(xdut.sink_en)"]) < vdd / 2:
        raise MeasureError("the controller was not frozen when the supply ramp began")
    figures = {}
    for name, start in (("up", t_up), ("down", t_up + hold)):
        # the lsb follows the ramped supply, so each event reads its own
        lsb = abs(window_mean(t, data["i(vlsb_d)"], start + hold - tail, start + hold))
        for key, value in disturb_event(data, start, hold, lsb, vdd, tail).items():
            figures[f"{name}_{key}"] = value
    figures["peak_mv"] = max(figures["up_peak_mv"], figures["down_peak_mv"])
    figures["error_mv"] = max(figures["up_error_mv"], figures["down_error_mv"])
    return figures


def disturb_event(data, start, hold, lsb, vdd, tail=0.2e-6, wake_ns=300):
    """Peak deviation, wake, final error and sink current of one load change held for hold."""
    t = data["time"]
    vout = data["v(vout)"]
    inside = (t >= start) & (t <= start + hold)
    figures = {"peak_mv": np.abs(vout[inside] - TARGET_V).max() * 1e3}

    # a window move parks the sink for a few clocks, a wake for the whole search and freeze count
    parked = data["v(xdut.sink_en)"][inside] < vdd / 2
    times = t[inside]
    longest = 0.0
    began = None
    for time, low in zip(times, parked):
        if low and began is None:
            began = time
        elif not low and began is not None:
            longest = max(longest, time - began)
            began = None
    if began is not None:
        longest = max(longest, times[-1] - began)
    figures["woke"] = float(longest > wake_ns * 1e-9)

    stop = start + hold
    figures["error_mv"] = abs(window_mean(t, vout, stop - tail, stop) - TARGET_V) * 1e3
    figures["sink_lsb"] = abs(window_mean(t, data[SINK_CURRENT], stop - tail, stop)) / lsb
    return figures


def before_step(data, t_step, lsb, span=0.5e-6, tail=0.2e-6):
    """Largest distance of the output from its settled value (its mean over tail) in the span before a
    step, and the sink's current in LSB over tail."""
    t = data["time"]
    vout = data["v(vout)"]
    if not t[0] <= t_step - span:
        raise MeasureError(f"the step at {t_step * 1e6:.3f} us leaves no {span * 1e6:.1f} us before it")
    settled = window_mean(t, vout, t_step - tail, t_step)
    inside = (t >= t_step - span) & (t <= t_step)
    distance = np.abs(np.interp(t_step - span, t, vout) - settled)
    distance = max(distance, np.abs(vout[inside] - settled).max(), np.abs(np.interp(t_step, t, vout) - settled))
    sink = abs(window_mean(t, data[SINK_CURRENT], t_step - tail, t_step)) / lsb
    return {"mv": distance * 1e3, "sink_lsb": sink}


def check_settled(figures, event):
    """A step from the warm start must meet a settled output and a sink inside its window."""
    distance = figures[f"before_{event}_mv"]
    sink = figures[f"before_{event}_sink_lsb"]
    if distance > SETTLED_MV:
        raise MeasureError(f"the output was {distance:.2f} mV from settled before the {event}, "
                           f"more than {SETTLED_MV} mV")
    if not SETTLED_SINK_LSB[0] <= sink <= SETTLED_SINK_LSB[1]:
        raise MeasureError(f"the sink carried {sink:.2f} LSB before the {event}, outside "
                           f"{SETTLED_SINK_LSB[0]} to {SETTLED_SINK_LSB[1]} LSB")


def disturb_figures(data, t_up, hold, vdd, tail=0.2e-6):
    t = data["time"]
    if not (t[0] < t_up - tail and t_up + 2 * hold <= t[-1] + 1e-12):
        raise MeasureError("the two steps and their holds are not inside the run")
    if np.interp(t_up, t, data["v(xdut.sink_en)"]) < vdd / 2:
        raise MeasureError("the controller was not frozen when the load stepped up")
    lsb = abs(window_mean(t, data["i(vlsb_d)"], t_up - tail, t_up))
    figures = {}
    for name, start in (("up", t_up), ("down", t_up + hold)):
        for key, value in disturb_event(data, start, hold, lsb, vdd, tail).items():
            figures[f"{name}_{key}"] = value
    figures["peak_mv"] = max(figures["up_peak_mv"], figures["down_peak_mv"])
    figures["error_mv"] = max(figures["up_error_mv"], figures["down_error_mv"])
    figures["sink_low_lsb"] = min(figures["up_sink_lsb"], figures["down_sink_lsb"])
    figures["sink_high_lsb"] = max(figures["up_sink_lsb"], figures["down_sink_lsb"])
    return figures


WARM = {
    "loadstep": ("step", "release"),
    "fullstep": ("step", "release"),
    "disturb": ("up", "down"),
    "line": ("up", "down"),
}
NAMES = {
    "startup": ["v(vout)", "i(vdd)", "i(vlsb_d)", "v(xdut.sink_en)", SINK_CURRENT],
    "disturb": ["v(vout)", "i(vlsb_d)", "v(xdut.sink_en)", "v(mark_up)", "v(mark_hold)", SINK_CURRENT],
    "line": ["v(vout)", "v(vdd)", "i(vlsb_d)", "v(xdut.sink_en)", "v(mark_up)", "v(mark_hold)", SINK_CURRENT],
    "loadstep": ["v(vout)", "v(xdut.clk_b)", "v(xdut.xcore.tap_lo)", "v(xdut.sink_en)", "v(mark_step)",
                 "v(mark_hold)", "i(vlsb_d)", SINK_CURRENT],
}
NAMES["fullstep"] = NAMES["loadstep"]
NAMES["resume"] = NAMES["startup"]


def bench_figures(bench, folder, vdd, iload=1e-3):
    """Figures of one bench's run from its wrdata file; a warm-started bench also gets the output's
    distance from settled and the sink before each event, and fails unless its first event met a settled
    output."""
    data = read_wrdata(os.path.join(folder, f"{bench}.dat"), NAMES[bench])
    if bench in ("startup", "resume"):
        return startup_figures(data, iload, vdd)
    marks = ("v(mark_up)", "v(mark_hold)") if bench in ("disturb", "line") else ("v(mark_step)", "v(mark_hold)")
    start, hold = data[marks[0]][0], data[marks[1]][0]
    if bench == "disturb":
        figures = disturb_figures(data, start, hold, vdd)
    elif bench == "line":
        figures = line_figures(data, start, hold, vdd)
    elif bench == "loadstep":
        figures = loadstep_figures(data, start, hold, vdd)
    else:
        figures = fullstep_figures(data, start, hold, vdd)

    first, second = WARM[bench]
    for event, t_event in ((first, start), (second, start + hold)):
        # the lsb unit sits on the bench's own supply, which the line bench ramps, so it is read at the event
        lsb = abs(window_mean(data["time"], data["i(vlsb_d)"], t_event - 0.2e-6, t_event))
        for key, value in before_step(data, t_event, lsb).items():
            figures[f"before_{event}_{key}"] = value
    check_settled(figures, first)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(NAMES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    iload = float(os.environ.get("SIGNOFF_ILOAD", "1e-3"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    try:
        if vdd <= 0:
            raise MeasureError("SIGNOFF_VDD is not set")
        figures = bench_figures(args.bench, args.dir, vdd, iload)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
