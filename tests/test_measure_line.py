import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402

SINK = measure.SINK_CURRENT


# line bench

def line_data(up_peak=0.03, down_dip=0.02, up_end=0.602, wake_down=False, sink_up=50e-6, sink_down=110e-6):
    t = np.linspace(0, 7.5e-6, 7501)
    supply = np.interp(t, [0, 1e-6, 4e-6, 4.5e-6, 5.75e-6, 6.25e-6, 7.5e-6], [0, 0.8, 0.8, 1.0, 1.0, 0.8, 0.8])
    vout = np.full_like(t, 0.6)
    vout = np.where((t > 4.4e-6) & (t < 4.5e-6), 0.6 + up_peak, vout)
    vout = np.where((t > 5.3e-6) & (t <= 5.75e-6), up_end, vout)
    vout = np.where((t > 6.2e-6) & (t < 6.3e-6), 0.6 - down_dip, vout)
    enable = np.where(t > 2.5e-6, 0.9, 0.0)
    if wake_down:
        enable = np.where((t > 6.3e-6) & (t < 7e-6), 0.0, enable)
    # the lsb grows with the supply, so each event's sink is read against its own
    lsb = np.where((t > 4.5e-6) & (t < 5.8e-6), 50e-6, 25e-6)
    sink = np.where(t < 5.8e-6, sink_up, sink_down)
    return {"time": t, "v(vout)": vout, "v(vdd)": supply, "i(vlsb_d)": lsb, "v(xdut.sink_en)": enable, SINK: sink}


def test_line_known_answer():
    figures = measure.line_figures(line_data(), t_up=4e-6, hold=1.75e-6, vdd=0.9)
    assert figures["up_peak_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["down_peak_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["up_error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["down_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["up_sink_lsb"] == pytest.approx(1.0, rel=2e-3)
    assert figures["down_sink_lsb"] == pytest.approx(4.4, rel=2e-3)
    assert figures["up_woke"] == 0 and figures["down_woke"] == 0


def test_line_worst_in_both_orders():
    first = measure.line_figures(line_data(up_peak=0.05, down_dip=0.01), t_up=4e-6, hold=1.75e-6, vdd=0.9)
    second = measure.line_figures(line_data(up_peak=0.01, down_dip=0.05), t_up=4e-6, hold=1.75e-6, vdd=0.9)
    assert first["peak_mv"] == pytest.approx(50.0, abs=1e-6)
    assert second["peak_mv"] == pytest.approx(50.0, abs=1e-6)


def test_line_wake_is_seen():
    figures = measure.line_figures(line_data(wake_down=True), t_up=4e-6, hold=1.75e-6, vdd=0.9)
    assert figures["up_woke"] == 0 and figures["down_woke"] == 1


def test_line_without_a_ramp_or_freeze_fails():
    data = line_data()
    data["v(vdd)"] = np.full_like(data["time"], 0.8)
    with pytest.raises(measure.MeasureError):
        measure.line_figures(data, t_up=4e-6, hold=1.75e-6, vdd=0.9)
    data = line_data()
    data["v(xdut.sink_en)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.line_figures(data, t_up=4e-6, hold=1.75e-6, vdd=0.9)
    with pytest.raises(measure.MeasureError):
        measure.line_figures(line_data(), t_up=4e-6, hold=2e-6, vdd=0.9)


def test_line_missing_file_fails(tmp_path):
    assert measure.main(["line", "--dir", str(tmp_path)]) == 1


# full-range load step

def fullstep_data(dip=0.4, over=0.2, phase=1e-9, release_settles=True):
    t = np.arange(0, 9.6e-6, 0.1e-9)
    period = 20e-9
    clock = np.where(((t - 5e-9) % period) < period / 2, 0.9, 0.0)
    t_step, release = 4.5e-6, 7e-6
    vout = np.full_like(t, 0.6)
    falling = (t >= t_step) & (t < t_step + 50e-9)
    vout[falling] = 0.6 - dip * (t[falling] - t_step) / 50e-9
    recovering = (t >= t_step + 50e-9) & (t < t_step + 1.55e-6)
    vout[recovering] = 0.6 - dip * (1 - (t[recovering] - t_step - 50e-9) / 1.5e-6)
    # the release edge takes 5 ns, so the output has not moved at the release's own time point
    rising = (t >= release + 1e-9) & (t < release + 2e-6)
    vout[rising] = 0.6 + over * (1 - (t[rising] - release) / 2e-6)
    if not release_settles:
        vout[t >= release + 2e-6] = 0.61
    tap = np.where(t < 4.505e-6 + phase, 0.31, 0.29)
    enable = np.where((t > 4.6e-6) & (t < 6e-6), 0.0, 0.9)
    return {"time": t, "v(vout)": vout, "v(xdut.clk_b)": clock, "v(xdut.xcore.tap_lo)": tap,
            "v(xdut.sink_en)": enable}


def test_fullstep_known_answer():
    figures = measure.fullstep_figures(fullstep_data(), 4.5e-6, 2.5e-6, 0.9)
    assert figures["undershoot_mv"] == pytest.approx(400, abs=1)
    assert figures["overshoot_mv"] == pytest.approx(200, abs=1)
    # within 5 mV once the ramp back is 1/80 from its end
    assert figures["step_recovery_us"] == pytest.approx(0.05 + 1.5 * (1 - 5 / 400), abs=0.01)
    assert figures["release_recovery_us"] == pytest.approx(2 * (1 - 5 / 200), abs=0.01)
    assert figures["step_phase_ns"] == pytest.approx(1.0, abs=0.11)
    assert figures["step_settled"] == 1 and figures["release_settled"] == 1


def test_fullstep_unsettled_release_reads_its_whole_length():
    figures = measure.fullstep_figures(fullstep_data(release_settles=False), 4.5e-6, 2.5e-6, 0.9)
    assert figures["release_recovery_us"] == pytest.approx(9.6 - 7.0 - 0.0001, abs=0.01)
    assert figures["step_settled"] == 1 and figures["release_settled"] == 0


def test_fullstep_not_frozen_fails():
    data = fullstep_data()
    data["v(xdut.sink_en)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.fullstep_figures(data, 4.5e-6, 2.5e-6, 0.9)
