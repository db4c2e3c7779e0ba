"""Datasheet plots from the outputs of a sign-off run and the cycle model's records.

Every title names its source (extracted core, schematic or model) and the run that made it.
"""

import argparse
import json
import os
import shutil
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEXT = {"tt": "tt, 0.9 V, 27 C", "ss_cold": "ss_cold, 0.8 V, -20 C", "ff_hot": "ff_hot, 1.0 V, 85 C"}


class PlotError(Exception):
    pass


def run_folder(runs, bench, corner, tags=""):
    """The folder of one bench run, named by corner and its row's at values."""
    path = os.path.join(runs, bench, corner + tags)
    if not os.path.isdir(path):
        raise PlotError(f"{path}: no such run")
    return path


def bench_data(folder, bench, names):
    """A bench's waveform: a deck writes it in its run's folder, a warm-started bench one folder down."""
    path = os.path.join(folder, f"{bench}.dat")
    if not os.path.exists(path):
        path = os.path.join(folder, bench, f"{bench}.dat")
    return measure.read_wrdata(path, names)


def save(fig, out, name, rect=(0, 0, 1, 1)):
    fig.tight_layout(rect=rect)
    fig.savefig(os.path.join(out, name), dpi=80)
    plt.close(fig)


# start-up and fine tracking

def output_and_sink(t, data, band_mv, ylim, title, xlabel, fig_axes=None, edges=()):
    fig, axes = fig_axes or plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1])
    axes[0].plot(t, data["v(vout)"], lw=0.8)
    band = band_mv * 1e-3
    axes[0].axhspan(0.6 - band, 0.6 + band, color="tab:green", alpha=0.2, label=f"0.6 V +- {band_mv:g} mV")
    for edge in edges:
        axes[0].axvline(edge, color="grey", lw=0.6)
    axes[0].set_ylim(*ylim)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(loc="upper right")
    axes[0].set_title(title, fontsize=10)
    axes[1].plot(t, data["v(xdut.sink_en)"], lw=0.8, color="tab:orange")
    axes[1].set_ylabel("sink_en (V)")
    axes[1].set_xlabel(xlabel)
    return fig, axes


def startup_plot(runs, out, source):
    folder = run_folder(runs, "startup", "tt", "_iload_0.001")
    data = measure.read_wrdata(os.path.join(folder, "startup.dat"), ["v(vout)", "v(xdut.sink_en)"])
    fig, _ = output_and_sink(data["time"] * 1e6, data, 5, (0.4, 0.8),
                             f"Start-up, {CORNER_TEXT['tt']}, 1 mA ({source})", "time (us)")
    save(fig, out, "startup_tt.png")


def limit_cycle_plot(runs, out, source):
    """The fine loop's limit cycle before freeze, from the start-up at tt, 1 mA."""
    folder = run_folder(runs, "startup", "tt", "_iload_0.001")
    data = measure.read_wrdata(os.path.join(folder, "startup.dat"), ["v(vout)", "v(xdut.sink_en)"])
    t = data["time"] * 1e6
    enabled = np.nonzero(data["v(xdut.sink_en)"] > 0.45)[0]
    if len(enabled) == 0:
        raise PlotError(f"{folder}: the start-up never froze")
    t_freeze = t[enabled[0]]
    fig, _ = output_and_sink(t, data, 4, (0.55, 0.65),
                             f"Fine tracking and freeze, {CORNER_TEXT['tt']}, 1 mA ({source})", "time (us)")
    fig.axes[0].set_xlim(t_freeze - 1.5, t_freeze + 1.0)
    save(fig, out, "limit_cycle_tt.png")


# load steps

def step_plot(runs, out, source, bench, name, title, ylim):
    fig, axis = plt.subplots(figsize=(7, 3.6))
    for corner in CORNERS:
        folder = run_folder(runs, bench, corner)
        data = bench_data(folder, bench, ["v(vout)", "v(mark_step)"])
        t = (data["time"] - data["v(mark_step)"][0]) * 1e6
        axis.plot(t, data["v(vout)"], lw=0.8, label=CORNER_TEXT[corner])
    axis.axhspan(0.595, 0.605, color="tab:green", alpha=0.2)
    axis.axvline(0, color="grey", lw=0.6)
    axis.set_xlim(-0.5, None)
    axis.set_ylim(*ylim)
    axis.set_xlabel("time from the step (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(f"{title} ({source})", fontsize=10)
    axis.legend(loc="upper right", fontsize=8)
    save(fig, out, name)


def disturb_plot(runs, out, source):
    names = ["v(vout)", "v(xdut.sink_en)", "v(mark_up)", "v(mark_hold)"]
    folder = run_folder(runs, "disturb", "tt", "_ibase_0.001_idelta_0.00012")
    data = bench_data(folder, "disturb", names)
    t = (data["time"] - data["v(mark_up)"][0]) * 1e6
    fig, axes = output_and_sink(t, data, 4, (0.5, 0.7),
                                f"1.0 to 1.12 mA after freeze and back, {CORNER_TEXT['tt']} ({source})",
                                "time from the load rise (us)", edges=(0, data["v(mark_hold)"][0] * 1e6))
    axes[0].set_xlim(-0.5, t[-1])
    save(fig, out, "disturb_tt.png")


def line_plot(runs, out, source):
    fig, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1])
    for corner in CORNERS:
        folder = run_folder(runs, "line", corner)
        data = bench_data(folder, "line", ["v(vout)", "v(vdd)", "v(mark_up)"])
        t = (data["time"] - data["v(mark_up)"][0]) * 1e6
        axes[0].plot(t, data["v(vout)"], lw=0.8, label=CORNER_TEXT[corner].split(",")[0])
        axes[1].plot(t, data["v(vdd)"], lw=0.8)
    axes[0].axhspan(0.596, 0.604, color="tab:green", alpha=0.2, label="0.6 V +- 4 mV")
    axes[0].set_ylabel("VOUT (V)")
    axes[0].set_title(f"Supply ramp while frozen, 1 mA ({source})", fontsize=10)
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].set_ylabel("VDD (V)")
    axes[1].set_xlabel("time from the start of the rising ramp (us)")
    save(fig, out, "line.png")


# slew setting

SLEW_FIGURES = (("undershoot", "undershoot of 0.2 to 1.2 mA (mV)"), ("overshoot", "overshoot of 1.2 to 0.2 mA (mV)"),
                ("recovery", "recovery, both steps (us)"))


def slew_curves(record):
    """Worst-phase figures of the specified step and its release at each corner's own supply, by SLEW."""
    nominal = {"tt": 0.9, "ss_cold": 0.8, "ff_hot": 1.0}
    curves = {}
    for r in record["results"]:
        if r["kind"] != "step" or r.get("variant") or abs(r["vdd"] - nominal[r["corner"]]) > 1e-6:
            continue
        up = abs(r["start_ma"] - 0.2) < 1e-6 and abs(r["end_ma"] - 1.2) < 1e-6
        down = abs(r["start_ma"] - 1.2) < 1e-6 and abs(r["end_ma"] - 0.2) < 1e-6
        if not (up or down):
            continue
        entry = curves.setdefault(r["corner"], {}).setdefault(r["slew"], {"undershoot": 0.0, "overshoot": 0.0,
                                                                          "recovery": 0.0})
        f = r["figures"]
        if up:
            entry["undershoot"] = max(entry["undershoot"], f["undershoot_mv"])
        else:
            entry["overshoot"] = max(entry["overshoot"], f["overshoot_mv"])
        recovery = f["recovery_us"]
        entry["recovery"] = float("nan") if recovery is None else max(entry["recovery"], recovery)
    if not curves:
        raise PlotError("the SLEW record holds no load steps")
    return curves


# the transistor runs of the slew rows and of the default setting, as (bench, corner, slew)
SLEW_RUNS = (("loadstep", "ss_cold", 64), ("loadstep", "ff_hot", 8), ("fullstep", "ss_cold", 128),
             ("loadstep", "tt", 16), ("loadstep", "ss_cold", 16), ("loadstep", "ff_hot", 16))


def printed_figures(folder):
    """Figures that a command bench printed in its run's log."""
    path = os.path.join(folder, "command.log")
    if not os.path.exists(path):
        raise PlotError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split(" = ")
            if len(fields) == 2:
                try:
                    figures[fields[0].strip()] = float(fields[1])
                except ValueError:
                    pass
    return figures


def slew_points(runs, label):
    points = []
    for bench, corner, slew in SLEW_RUNS:
        folders = [os.path.join(runs, bench, corner)] if slew == 16 else \
            [os.path.join(runs, bench, f"{corner}_slew_{slew}"), os.path.join(runs, bench, f"{corner}_slew_{slew}.0")]
        folder = next((f for f in folders if os.path.isdir(f)), None)
        if folder is None:
            raise PlotError(f"no {bench} run at {corner}, SLEW {slew} in {runs}")
        figures = printed_figures(folder)
        recovery = figures.get("recovery_us", figures.get("step_recovery_us"))
        name = f"{label}, full-range step" if bench == "fullstep" else label
        points.append((corner, slew, figures["undershoot_mv"], None if bench == "fullstep" else figures["overshoot_mv"],
                       recovery, name))
    return points


def slew_plot(record_path, out, source, points=()):
    """Model curves against SLEW at each corner; points are (corner, slew, undershoot, overshoot, recovery, label)."""
    if not os.path.exists(record_path):
        raise PlotError(f"{record_path}: no such file, run make sweep-slew first")
    with open(record_path) as handle:
        curves = slew_curves(json.load(handle))
    colors = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.8))
    for axis, (key, label) in zip(axes, SLEW_FIGURES):
        for corner in CORNERS:
            if corner not in curves:
                continue
            slews = sorted(curves[corner])
            axis.plot(slews, [curves[corner][s][key] for s in slews], marker=".", lw=0.9, color=colors[corner],
                      label=f"model, {corner}")
        for corner, slew, undershoot, overshoot, recovery, name in points:
            value = {"undershoot": undershoot, "overshoot": overshoot, "recovery": recovery}[key]
            if value is not None:
                axis.plot([slew], [value], marker="x", ms=7, ls="none", color=colors.get(corner, "black"),
                          label=f"{name}, {corner}")
        # a setting whose step never recovers is marked on the top edge
        top = axis.get_ylim()[1]
        for corner in CORNERS:
            missing = [s for s, figures in curves.get(corner, {}).items() if np.isnan(figures[key])]
            if missing:
                axis.plot(missing, [top] * len(missing), marker="^", ls="none", color=colors[corner], clip_on=False,
                          label=f"model, {corner}, none")
        if key == "undershoot":
            axis.axhline(300, color="grey", lw=0.6, ls="--")
        if key == "recovery":
            axis.axhline(3, color="grey", lw=0.6, ls="--")
        axis.set_xscale("log", base=2)
        axis.set_xticks([8, 16, 32, 64, 128], ["8", "16", "32", "64", "128"])
        axis.set_xlabel("SLEW (LSB a clock)")
        axis.set_title(label, fontsize=9)
    # one legend entry a label, since each corner's transistor points repeat it
    handles = dict(zip(*reversed(axes[0].get_legend_handles_labels())))
    for axis in axes[1:]:
        handles.update(zip(*reversed(axis.get_legend_handles_labels())))
    fig.legend(handles.values(), handles.keys(), fontsize=7, loc="lower center", ncol=4)

    fig.suptitle(f"Load step against SLEW, worst sampling phase, each corner's own supply\n({source})", fontsize=9)
    save(fig, out, "slew.png", rect=(0, 0.2, 1, 0.95))


# sinking loop

def read_ac(path):
    """wrdata of real ac vectors, gain and phase: frequency and value pairs, one pair a vector."""
    if not os.path.exists(path):
        raise PlotError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                continue
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 4:
        raise PlotError(f"{path}: not two ac vectors")
    return data[:, 0], data[:, 1], data[:, 3]


def bode_plot(runs, out, source):
    fig, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        for tag, style in (("0.0002", "-"), ("0.002", "--")):
            folder = run_folder(runs, "loopgain", corner, f"_iload_{tag}")
            frequency, gain, phase = read_ac(os.path.join(folder, "loopgain.dat"))
            label = f"{corner}, {float(tag) * 1e3:g} mA"
            axes[0].semilogx(frequency, gain, style, lw=0.8, label=label, color=color)
            axes[1].semilogx(frequency, phase, style, lw=0.8, color=color)
    axes[0].axhline(0, color="grey", lw=0.6)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].set_ylim(-40, 80)
    axes[0].legend(fontsize=7, ncol=2)
    axes[0].set_title(f"Sinking loop, code frozen one LSB above need ({source})", fontsize=10)
    axes[1].set_ylabel("phase margin at f (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[1].set_ylim(-90, 180)
    save(fig, out, "bode.png")


# the model's records

RECORD_PLOTS = ("mismatch.png", "regulation.png", "spectrum.png", "drift_load.png", "drift_supply.png")


def record_plots(records, out):
    """The plots that make records drew, each titled with its run, copied beside the others."""
    for name in RECORD_PLOTS:
        path = os.path.join(records, name)
        if not os.path.exists(path):
            raise PlotError(f"{path}: no such file, run make records first")
        shutil.copyfile(path, os.path.join(out, name))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the spec folder of a sign-off run, e.g. build/signoff/spur_sink/spec")
    parser.add_argument("--records", default="build/records", help="the output of make records")
    parser.add_argument("--out", default=os.path.join(os.path.dirname(__file__), "plots"))
    parser.add_argument("--run", required=True, help="the run's name for the titles, e.g. 'CI run of 1a2b3c4'")
    parser.add_argument("--source", default="extracted core", help="how the run simulated the blocks")
    parser.add_argument("--only", nargs="*", help="plots to make, by function name without _plot")
    parser.add_argument("--slew-record", default="build/model/sweep_slew.json", help="the output of make sweep-slew")
    args = parser.parse_args()

    source = f"{args.source}, {args.run}"
    plots = {
        "startup": lambda: startup_plot(args.runs, args.out, source),
        "limit_cycle": lambda: limit_cycle_plot(args.runs, args.out, source),
        "loadstep": lambda: step_plot(args.runs, args.out, source, "loadstep", "loadstep.png",
                                      "0.2 to 1.2 mA in 5 ns and back", (0.2, 0.9)),
        "fullstep": lambda: step_plot(args.runs, args.out, source, "fullstep", "fullstep.png",
                                      "0.2 to 2 mA in 5 ns and back", (0.0, 1.0)),
        "disturb": lambda: disturb_plot(args.runs, args.out, source),
        "line": lambda: line_plot(args.runs, args.out, source),
        "bode": lambda: bode_plot(args.runs, args.out, source),
        "records": lambda: record_plots(args.records, args.out),
        "slew": lambda: slew_plot(args.slew_record, args.out, f"curves: model, make sweep-slew; marks: {source}",
                                  slew_points(args.runs, "extracted core")),
    }
    failed = []
    for name, plot in plots.items():
        if args.only and name not in args.only:
            continue
        try:
            plot()
        except (PlotError, measure.MeasureError, OSError, KeyError, ValueError) as error:
            failed.append(f"{name}: {error}")
    for line in failed:
        print(f"not plotted: {line}", file=sys.stderr)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
