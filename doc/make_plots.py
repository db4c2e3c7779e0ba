"""Datasheet plots from the waveforms of a sign-off run, labelled with the netlist they came from."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402


def output_and_sink(t, data, band_mv, ylim, title, xlabel, out, edges=()):
    """VOUT over the sink's enable, the two panels of the start-up and disturbance plots."""
    fig, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1])
    axes[0].plot(t, data["v(vout)"], lw=0.8)
    band = band_mv * 1e-3
    axes[0].axhspan(0.6 - band, 0.6 + band, color="tab:green", alpha=0.2, label=f"0.6 V +- {band_mv:g} mV")
    for edge in edges:
        axes[0].axvline(edge, color="grey", lw=0.6)
    if edges:
        axes[0].set_xlim(-0.5, t[-1])
    axes[0].set_ylim(*ylim)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(loc="upper right")
    axes[0].set_title(title)
    axes[1].plot(t, data["v(xdut.sink_en)"], lw=0.8, color="tab:orange")
    axes[1].set_ylabel("sink_en (V)")
    axes[1].set_xlabel(xlabel)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def startup_plot(run, out, netlist):
    data = measure.read_wrdata(os.path.join(run, "startup.dat"), ["v(vout)", "v(xdut.sink_en)"])
    output_and_sink(data["time"] * 1e6, data, 5, (0.4, 0.8), f"Start-up, tt, 0.9 V, 27 C, 1 mA ({netlist})",
                    "time (us)", out)


def loadstep_plot(run, out, netlist):
    names = ["v(vout)", "v(mark_step)", "v(mark_hold)"]
    data = measure.read_wrdata(os.path.join(run, "loadstep.dat"), names)
    t_step = data["v(mark_step)"][0]
    t = (data["time"] - t_step) * 1e6
    fig, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(t, data["v(vout)"], lw=0.8)
    axis.axhspan(0.595, 0.605, color="tab:green", alpha=0.2, label="0.6 V +- 5 mV")
    axis.axvline(0, color="grey", lw=0.6)
    axis.axvline(data["v(mark_hold)"][0] * 1e6, color="grey", lw=0.6)
    axis.set_xlim(-0.5, t[-1])
    axis.set_ylim(0.35, 0.85)
    axis.set_xlabel("time from the 0.2 to 1.2 mA step (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(f"Load step and return, tt, 0.9 V, 27 C ({netlist})")
    axis.legend(loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def disturb_plot(run, out, netlist):
    names = ["v(vout)", "v(xdut.sink_en)", "v(mark_up)", "v(mark_hold)"]
    data = measure.read_wrdata(os.path.join(run, "disturb.dat"), names)
    t = (data["time"] - data["v(mark_up)"][0]) * 1e6
    output_and_sink(t, data, 4, (0.5, 0.7), f"1.0 to 1.12 mA after freeze and back, tt, 0.9 V, 27 C ({netlist})",
                    "time from the load rise (us)", out, edges=(0, data["v(mark_hold)"][0] * 1e6))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the spec folder of a sign-off run, e.g. build/signoff/spur_sink/spec")
    parser.add_argument("--out", default=os.path.join(os.path.dirname(__file__), "plots"))
    parser.add_argument("--netlist", default="extracted core",
                        help="how the run simulated the blocks, for the titles")
    args = parser.parse_args()
    startup_plot(os.path.join(args.runs, "startup", "tt_iload_0.001"), os.path.join(args.out, "startup_tt.png"),
                 args.netlist)
    loadstep_plot(os.path.join(args.runs, "loadstep", "tt"), os.path.join(args.out, "loadstep_tt.png"), args.netlist)
    disturb_plot(os.path.join(args.runs, "disturb", "tt_ibase_0.001_idelta_0.00012"),
                 os.path.join(args.out, "disturb_tt.png"), args.netlist)


if __name__ == "__main__":
    main()
