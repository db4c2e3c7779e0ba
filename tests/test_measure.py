import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402

SINK = measure.SINK_CURRENT


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def startup_data(t_freeze=3e-6, vfinal=0.602, supply=1.15e-3, sink=90e-6, lsb=60e-6):
    t = np.linspace(0, 8e-6, 8001)
    vout = np.where(t < 2e-6, 0.6 * t / 2e-6, vfinal)
    vout = np.where((t > 2.5e-6) & (t < 2.6e-6), 0.62, vout)
    enable = np.where(t >= t_freeze, 0.9, 0.0)
    return {
        "time": t,
        "v(vout)": vout,
        "i(vdd)": -np.full_like(t, supply),
        "i(vlsb_d)": np.full_like(t, lsb),
        "v(xdut.sink_en)": enable,
        SINK: np.full_like(t, sink),
    }


def test_startup_known_answer():
    figures = measure.startup_figures(startup_data(), iload=1e-3, vdd=0.9)
    assert figures["error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["excess_ua"] == pytest.approx(150.0, rel=1e-6)
    assert figures["sink_lsb"] == pytest.approx(1.5, rel=1e-6)
    assert figures["freeze_us"] == pytest.approx(3.0, abs=2e-3)
    assert figures["settle_us"] == pytest.approx(2.6, abs=2e-3)
    assert figures["error_settle_us"] == pytest.approx(0.0, abs=2e-3)


def test_startup_error_settle_after_freeze():
    data = startup_data()
    t = data["time"]
    data["v(vout)"] = np.where((t > 3.2e-6) & (t < 4.1e-6), 0.595, data["v(vout)"])
    figures = measure.startup_figures(data, iload=1e-3, vdd=0.9)
    assert figures["error_settle_us"] == pytest.approx(1.1, abs=2e-3)


def test_startup_error_sign_and_scale():
    low = measure.startup_figures(startup_data(vfinal=0.596), iload=1e-3, vdd=0.9)
    high = measure.startup_figures(startup_data(vfinal=0.604), iload=1e-3, vdd=0.9)
    assert low["error_mv"] == pytest.approx(4.0, abs=1e-6)
    assert high["error_mv"] == pytest.approx(4.0, abs=1e-6)


def test_startup_never_frozen_fails():
    data = startup_data()
    data["v(xdut.sink_en)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(data, iload=1e-3, vdd=0.9)


def test_startup_not_settled_reports_run_length():
    data = startup_data(vfinal=0.62)
    figures = measure.startup_figures(data, iload=1e-3, vdd=0.9)
    assert figures["settle_us"] == pytest.approx(8.0)


def test_settle_takes_last_exit_in_either_order():
    t = np.linspace(0, 10, 11)
    early_high = np.array([0, 0.7, 0.6, 0.6, 0.55, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6])
    early_low = np.array([0, 0.55, 0.6, 0.6, 0.7, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6])
    assert measure.settle_time(t, early_high, 0.005) == 5
    assert measure.settle_time(t, early_low, 0.005) == 5


def loadstep_data(t_step=4.5e-6, dip=0.25, phase=0.5e-9):
    t = np.arange(0, 10e-6, 0.1e-9)
    period = 20e-9
    clock = np.where(((t - 5e-9) % period) < period / 2, 0.9, 0.0)
    vout = np.full_like(t, 0.6)
    falling = (t >= t_step) & (t < t_step + 50e-9)
    vout[falling] = 0.6 - dip * (t[falling] - t_step) / 50e-9
    recovering = (t >= t_step + 50e-9) & (t < t_step + 1e-6)
    vout[recovering] = 0.6 - dip * (1 - (t[recovering] - t_step - 50e-9) / 0.95e-6)
    vout[(t > t_step + 3.5e-6) & (t < t_step + 3.6e-6)] = 0.65
    # the tap crosses 0.3 v the given time after the edge at 4.505 us
    tap = np.where(t < 4.505e-6 + phase, 0.31, 0.29)
    return {"time": t, "v(vout)": vout, "v(xdut.clk_b)": clock, "v(xdut.xcore.tap_lo)": tap,
            "v(xdut.sink_en)": np.where(t < t_step + 1e-7, 0.9, 0.0)}


def test_loadstep_known_answer():
    figures = measure.loadstep_figures(loadstep_data(), 4.5e-6, 3.5e-6, 0.9)
    assert figures["undershoot_mv"] == pytest.approx(250, abs=1)
    assert figures["recovery_us"] == pytest.approx(1.0, abs=0.03)
    assert figures["step_phase_ns"] == pytest.approx(0.5, abs=0.11)
    assert figures["overshoot_mv"] == pytest.approx(50, abs=1e-6)


def test_loadstep_phase_follows_crossing():
    late = measure.loadstep_figures(loadstep_data(phase=4e-9), 4.5e-6, 3.5e-6, 0.9)
    assert late["step_phase_ns"] == pytest.approx(4.0, abs=0.11)


def test_loadstep_outside_worst_phase_fails():
    with pytest.raises(measure.MeasureError):
        measure.loadstep_figures(loadstep_data(phase=12e-9), 4.5e-6, 3.5e-6, 0.9)


def test_loadstep_not_frozen_fails():
    data = loadstep_data()
    data["v(xdut.sink_en)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.loadstep_figures(data, 4.5e-6, 3.5e-6, 0.9)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.dat"), ["v(vout)"])
    path = tmp_path / "garbled.dat"
    write(path, ["time", "v(vout)"], [[0, 0.6], [1e-9, 0.6]])
    with open(path, "a") as handle:
        handle.write("2e-9 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(vout)"])
    short = tmp_path / "short.dat"
    write(short, ["time", "v(vout)"], [[0, 0.6], [1e-9, 0.6]])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(short), ["i(vdd)"])


def test_logged_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\ntstep_s = 4.52e-06\n")
    assert measure.read_logged(str(log), "tstep_s") == pytest.approx(4.52e-6)
    with pytest.raises(measure.MeasureError):
        measure.read_logged(str(log), "thold_s")


def disturb_data(up_dip=0.04, down_peak=0.03, wake=False, sink_up=80e-6, sink_down=110e-6, lsb=60e-6):
    t = np.linspace(0, 10e-6, 10001)
    vout = np.full_like(t, 0.6)
    vout = np.where((t > 4.1e-6) & (t < 4.2e-6), 0.6 - up_dip, vout)
    vout = np.where((t > 7.1e-6) & (t < 7.2e-6), 0.6 + down_peak, vout)
    vout = np.where((t > 6.75e-6) & (t < 7e-6), 0.603, vout)
    enable = np.where(t > 2e-6, 0.9, 0.0)
    # a window move parks the sink for 80 ns; a wake for a microsecond
    enable = np.where((t > 4.5e-6) & (t < 4.58e-6), 0.0, enable)
    if wake:
        enable = np.where((t > 5e-6) & (t < 6e-6), 0.0, enable)
    sink = np.where(t < 7e-6, sink_up, sink_down)
    return {
        "time": t,
        "v(vout)": vout,
        "i(vlsb_d)": np.full_like(t, lsb),
        "v(xdut.sink_en)": enable,
        SINK: sink,
    }


def test_disturb_known_answer():
    figures = measure.disturb_figures(disturb_data(), t_up=4e-6, hold=3e-6, vdd=0.9)
    assert figures["up_peak_mv"] == pytest.approx(40.0, abs=1e-6)
    assert figures["down_peak_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["peak_mv"] == pytest.approx(40.0, abs=1e-6)
    assert figures["up_woke"] == 0 and figures["down_woke"] == 0
    assert figures["up_error_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["down_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["up_sink_lsb"] == pytest.approx(80 / 60, rel=2e-3)
    assert figures["down_sink_lsb"] == pytest.approx(110 / 60, rel=2e-3)
    assert figures["sink_low_lsb"] == pytest.approx(80 / 60, rel=2e-3)
    assert figures["sink_high_lsb"] == pytest.approx(110 / 60, rel=2e-3)


def test_disturb_worst_in_both_orders():
    first = measure.disturb_figures(disturb_data(up_dip=0.05, down_peak=0.02), t_up=4e-6, hold=3e-6, vdd=0.9)
    second = measure.disturb_figures(disturb_data(up_dip=0.02, down_peak=0.05), t_up=4e-6, hold=3e-6, vdd=0.9)
    assert first["peak_mv"] == pytest.approx(50.0, abs=1e-6)
    assert second["peak_mv"] == pytest.approx(50.0, abs=1e-6)
    swapped = measure.disturb_figures(disturb_data(sink_up=110e-6, sink_down=80e-6), t_up=4e-6, hold=3e-6, vdd=0.9)
    assert swapped["sink_low_lsb"] == pytest.approx(80 / 60, rel=2e-3)
    assert swapped["sink_high_lsb"] == pytest.approx(110 / 60, rel=2e-3)


def test_disturb_wake_is_seen_and_a_move_is_not():
    figures = measure.disturb_figures(disturb_data(wake=True), t_up=4e-6, hold=3e-6, vdd=0.9)
    assert figures["up_woke"] == 1 and figures["down_woke"] == 0


def test_disturb_not_frozen_or_short_run_fails():
    data = disturb_data()
    data["v(xdut.sink_en)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.disturb_figures(data, t_up=4e-6, hold=3e-6, vdd=0.9)
    with pytest.raises(measure.MeasureError):
        measure.disturb_figures(disturb_data(), t_up=4e-6, hold=4e-6, vdd=0.9)


def test_disturb_garbled_file_fails(tmp_path):
    path = tmp_path / "disturb.dat"
    names = ["v(vout)", "i(vlsb_d)", "v(xdut.sink_en)", "v(mark_up)", "v(mark_hold)", SINK]
    write(path, ["time"] + names[:-1], [[0, 0.6, 6e-5, 0.9, 4e-6, 3e-6], [1e-9, 0.6, 6e-5, 0.9, 4e-6, 3e-6]])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), names)
    assert measure.main(["disturb", "--dir", str(tmp_path / "missing")]) == 1


# output and sink before a step from the warm start

def settled_data(drift=0.0, sink=90e-6, lsb=60e-6, t_step=3e-6):
    t = np.linspace(0, 4e-6, 4001)
    vout = 0.6 + drift * (t - t_step) / 1e-6
    return {"time": t, "v(vout)": vout, "i(vlsb_d)": np.full_like(t, lsb), SINK: np.full_like(t, sink)}


def test_before_step_known_answer():
    figures = measure.before_step(settled_data(drift=1e-3), 3e-6, 60e-6)
    # a 1 mV/us drift is 0.4 mV from the tail's mean half a microsecond before the step
    assert figures["mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["sink_lsb"] == pytest.approx(1.5, rel=1e-3)


def test_settled_output_passes_and_a_drifting_one_fails():
    figures = {f"before_step_{key}": value
               for key, value in measure.before_step(settled_data(drift=0.5e-3), 3e-6, 60e-6).items()}
    measure.check_settled(figures, "step")
    figures = {f"before_step_{key}": value
               for key, value in measure.before_step(settled_data(drift=-4e-3), 3e-6, 60e-6).items()}
    with pytest.raises(measure.MeasureError):
        measure.check_settled(figures, "step")


@pytest.mark.parametrize("sink", [20e-6, 160e-6])
def test_sink_outside_its_window_fails(sink):
    figures = {f"before_step_{key}": value
               for key, value in measure.before_step(settled_data(sink=sink), 3e-6, 60e-6).items()}
    with pytest.raises(measure.MeasureError):
        measure.check_settled(figures, "step")


def test_step_too_early_for_the_check_fails():
    with pytest.raises(measure.MeasureError):
        measure.before_step(settled_data(t_step=0.3e-6), 0.3e-6, 60e-6)


def test_loadstep_error_at_the_end_of_the_hold():
    data = loadstep_data()
    t = data["time"]
    data["v(vout)"] = np.where((t > 4.5e-6 + 3.2e-6) & (t < 4.5e-6 + 3.5e-6), 0.603, data["v(vout)"])
    figures = measure.loadstep_figures(data, 4.5e-6, 3.5e-6, 0.9)
    assert figures["error_mv"] == pytest.approx(3.0, abs=0.01)


def test_bench_figures_gate_on_the_first_step(tmp_path):
    data = loadstep_data()
    t = data["time"]
    names = measure.NAMES["loadstep"]
    data["i(vlsb_d)"] = np.full_like(t, 60e-6)
    data[SINK] = np.full_like(t, 90e-6)
    data["v(mark_step)"] = np.full_like(t, 4.5e-6)
    data["v(mark_hold)"] = np.full_like(t, 3.5e-6)
    rows = np.column_stack([t] + [data[name] for name in names])[::10]
    write(tmp_path / "loadstep.dat", ["time"] + names, rows)
    figures = measure.bench_figures("loadstep", str(tmp_path), 0.9)
    assert figures["before_step_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["before_step_sink_lsb"] == pytest.approx(1.5, rel=1e-3)
    # the sink starved before the step fails the bench
    data[SINK] = np.full_like(t, 10e-6)
    rows = np.column_stack([t] + [data[name] for name in names])[::10]
    write(tmp_path / "loadstep.dat", ["time"] + names, rows)
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("loadstep", str(tmp_path), 0.9)
