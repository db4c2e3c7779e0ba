import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, params, sweep
from model.bench import measure
from model.controller import Controller, move
from model.plant import ArrayCurrent, DividerTap, Plant, Preamp, SinkLoop, decision_delay, split
from model.simulate import DT, EDGE, Corner, Load, Simulation, peak, settle_time
from model.sweep import worst

CASES = Path(__file__).parent / "cases"


def flat_table(lsb=10e-6, coarse=160e-6):
    vout = [round(0.05 * k, 2) for k in range(21)]
    return {"vout": vout, "lsb_a": [lsb] * 21, "coarse_a": [coarse] * 21, "leak_a": [0.0] * 21,
            "lsb_gds_s": 0.0, "coarse_gds_s": 0.0}


class Parked:
    released = False

    def current(self):
        return 0.0

    def step(self, v, dv, dt):
        pass


# plant

@pytest.mark.parametrize("load, slope", [(20e-6, 30e-6 / 200e-12), (80e-6, -30e-6 / 200e-12)])
def test_constant_current_gives_slope_i_over_c(load, slope):
    plant = Plant(ArrayCurrent(flat_table()), 200e-12, 1e15, Parked(), v=0.6)
    plant.set_code(0, 5)
    steps = 1000
    for _ in range(steps):
        plant.step(DT, load)
    measured = (plant.v - 0.6) / (steps * DT)
    assert measured == pytest.approx(slope, rel=0.01)


def test_array_sums_coarse_and_fine_units():
    array = ArrayCurrent(flat_table())
    assert array(2, 3, 0.6) == pytest.approx(2 * 160e-6 + 3 * 10e-6)
    assert array.need(95e-6) == 10
    assert array.need(100e-6) == 10
    assert array.need(100.5e-6) == 11


def test_sink_loop_meets_its_crossover():
    sink = {"park_lsb": 1.5, "gm_over_i_per_v": 15.0, "gate_coupling": 0.7, "crossover_hz_0p2ma": 1e6, "ota_gain": 100.0,
            "ota_slope_factor": 1.3, "limit_a": 300e-6, "offset_v": 0.0}
    loop = SinkLoop(sink, 60e-6, 200e-12, 0.45e-3, 27.0)
    frequency, margin = loop.crossover(0.45e-3, 200e-12)
    assert frequency == pytest.approx(1e6, rel=0.01)
    assert 45 < margin < 70

    # heavier load, larger array conductance, lower crossover
    heavy, _ = loop.crossover(3e-3, 200e-12)
    assert heavy < 0.5 * frequency


# controller

def test_move_carries_and_borrows():
    assert move(0, 20, 1) == (1, 5)
    assert move(1, 0, -1) == (0, 15)
    assert move(0, 4, 16) == (0, 20)
    assert move(0, 5, 16) == (1, 5)
    assert move(8, 20, -16) == (8, 4)


def test_move_saturates_at_0_and_148():
    assert move(0, 0, -1) == (0, 0)
    assert move(0, 3, -16) == (0, 0)
    assert move(8, 20, 1) == (8, 20)
    assert move(7, 20, 16) == (8, 20)


def test_controller_holds_full_scale_and_zero():
    controller = Controller()
    for _ in range(12):
        controller.clock(True, True, False)
    assert controller.applied_code == 148

    controller.reset()
    for _ in range(12):
        controller.clock(False, False, True)
    assert controller.applied_code == 0


def fine_tracking(code):
    controller = Controller()
    controller.coarse, controller.fine = divmod(code, 16)
    controller.step = 1
    return controller


@pytest.mark.parametrize("pattern, expected", [((True, True, False, False), 18),
                                               ((True, True, True, False), 19)])
def test_freeze_code_on_known_cycle(pattern, expected):
    # runs shorter than five keep the integral at 17: applied means 17.0 and 17.5
    controller = fine_tracking(17)
    for clock in range(63):
        controller.clock(False, pattern[clock % 4], False)
    assert controller.code == 17
    assert not controller.frozen
    controller.clock(False, pattern[63 % 4], False)
    assert not controller.frozen
    assert controller.code == 17
    # the freeze code is loaded on the next clock, whatever its decisions
    controller.clock(True, True, False)
    assert controller.frozen
    assert controller.code == expected
    assert controller.sink_en and not controller.run


def test_integral_moves_after_five_equal_decisions():
    controller = fine_tracking(17)
    for _ in range(4):
        controller.clock(False, True, False)
    assert (controller.code, controller.applied_code) == (17, 18)
    controller.clock(False, True, False)
    assert (controller.code, controller.applied_code) == (18, 19)
    for _ in range(5):
        controller.clock(False, False, False)
    assert (controller.code, controller.applied_code) == (17, 16)


def test_no_freeze_while_the_output_stays_on_one_side():
    controller = fine_tracking(17)
    for _ in range(400):
        controller.clock(False, True, False)
    assert not controller.frozen
    assert controller.code == 97


def test_return_undoes_half_the_excursion():
    controller = Controller()
    for _ in range(3):
        controller.clock(True, True, False)
    assert controller.code == 48
    controller.clock(False, True, False)
    assert (controller.code, controller.step) == (24, 8)


def test_return_after_one_step_is_not_halved():
    controller = Controller()
    controller.clock(True, True, False)
    controller.clock(False, True, False)
    assert (controller.code, controller.step) == (16, 16)


def test_exit_from_fine_tracking_grows_after_three_clocks():
    controller = fine_tracking(12)
    codes = []
    for _ in range(8):
        controller.clock(True, True, False)
        codes.append(controller.code)
    assert codes == [13, 14, 15, 17, 21, 29, 45, 61]
    controller.clock(False, True, False)
    assert (controller.code, controller.step) == (37, 8)

    # the same exit from the coarse search keeps its step
    controller = fine_tracking(12)
    controller.step = 4
    controller.last_low = False
    for _ in range(6):
        controller.clock(False, False, True)
    assert controller.code == 0 and controller.step == 4


def test_freeze_on_recorded_limit_cycle():
    case = json.loads((CASES / "limit_cycle_tt_0p99ma.json").read_text())
    controller = Controller()
    decisions = case["decisions"].split()
    for word in decisions:
        controller.clock(word[0] == "B", word[1] == "L", word[2] == "A")
    assert controller.freezes == 1
    assert controller.code == case["freeze_code"] == case["need"] + 1


def test_one_sample_above_does_not_wake():
    controller = fine_tracking(17)
    for clock in range(65):
        controller.clock(False, (True, True, False, False)[clock % 4], False)
    frozen_code = controller.code
    controller.clock(False, False, True)
    assert controller.frozen and controller.run
    controller.clock(False, False, False)
    assert controller.frozen and not controller.run
    controller.clock(False, False, True)
    controller.clock(False, False, True)
    assert not controller.frozen
    assert controller.code == frozen_code - 8


def frozen_at_18():
    controller = fine_tracking(17)
    for clock in range(65):
        controller.clock(False, (True, True, False, False)[clock % 4], False)
    assert controller.frozen and controller.code == 18
    return controller


@pytest.mark.parametrize("lead, first_step", [(2, 8), (3, 1)])
def test_graded_wake_counts_the_synchronised_flag(lead, first_step):
    # the flag is seen a clock late, so the waking sample's own flag does not count
    controller = frozen_at_18()
    for _ in range(lead):
        controller.clock(False, True, False, True, False)
    controller.clock(True, True, False, True, False)
    assert not controller.frozen
    assert controller.code == 18 + first_step


# divider taps, preamp and latch

def test_lower_tap_leads_a_ramp_through_its_feed_forward_capacitor():
    # lead-lag with the lower tap's tt figures: 14 ns of lead, 1.75 times the dc ratio at high frequency
    tap = DividerTap(0.54, -14e-9, 1.75)
    tap.settle(0.6)
    slope = -1e6
    v = 0.6
    for _ in range(round(200e-9 / DT)):
        v += slope * DT
        out = tap.step(v, DT)
    assert out == pytest.approx(0.54 * (v + 14e-9 * slope), abs=0.2e-3)

    # a step passes at once at the fast ratio
    tap.settle(0.6)
    assert tap.step(0.5, DT) == pytest.approx(0.54 * (0.6 - 0.1 * 1.75), abs=2e-3)


def test_upper_tap_lags_a_ramp():
    tap = DividerTap(0.46, 25e-9, 0.01)
    tap.settle(0.6)
    v = 0.6
    for _ in range(round(300e-9 / DT)):
        v += 1e6 * DT
        out = tap.step(v, DT)
    assert out == pytest.approx(0.46 * (v - 25e-9 * 1e6), abs=0.2e-3)


def test_preamp_saturates_at_its_linear_range_and_recovers_from_it():
    preamp = Preamp(8e-9, 80e-3)
    preamp.settle(-1.0)
    assert preamp.y == pytest.approx(-80e-3, rel=1e-6)
    preamp.settle(1e-3)
    assert preamp.y == pytest.approx(1e-3, rel=1e-3)

    # from saturation a 5 mV input crosses zero after tau*ln((target + vs)/target)
    preamp.settle(-1.0)
    target = 80e-3 * math.tanh(5e-3 / 80e-3)
    ticks = 0
    while preamp.step(5e-3, DT) < 0:
        ticks += 1
    assert ticks * DT == pytest.approx(8e-9 * math.log((target + 80e-3) / target), rel=0.01)
    # a linear preamp would have started from -1 V and taken about twice as long
    assert ticks * DT < 0.55 * 8e-9 * math.log((5e-3 + 1.0) / 5e-3)


def test_decision_delay_grows_by_tau_per_e_fold_of_a_small_input():
    t0, tau, v0 = 1e-9, 0.2e-9, 28e-3
    assert decision_delay(50e-3, t0, tau, v0) == t0
    assert decision_delay(-50e-3, t0, tau, v0) == t0
    assert decision_delay(0.5e-3, t0, tau, v0) - decision_delay(5e-3, t0, tau, v0) == pytest.approx(tau * math.log(10))
    assert decision_delay(-0.5e-3, t0, tau, v0) == decision_delay(0.5e-3, t0, tau, v0)
    assert decision_delay(0.0, t0, tau, v0) == math.inf


def test_regeneration_law_from_three_delays():
    t0, tau, v0 = 1e-9, 0.2e-9, 28e-3
    delays = {size: decision_delay(size, t0, tau, v0) for size in (50e-3, 5e-3, 0.5e-3)}
    assert bench.regeneration(delays) == pytest.approx((t0, tau, v0), rel=1e-9)

    # a latch no slower at 0.5 mV than at 5 mV is no regenerating latch
    with pytest.raises(bench.BenchError):
        bench.regeneration({50e-3: 1e-9, 5e-3: 1.3e-9, 0.5e-3: 1.3e-9})


class Fixed:
    """Comparator stand-in that gives one decision and delay."""

    def __init__(self, below, delay):
        self.result = (below, delay)

    def below(self):
        return self.result


def test_late_latch_gives_the_controller_its_previous_decision():
    sim = Simulation(Corner(params.load(), "tt"), noise=0.0)
    late = sim.controller_delay + 1e-9
    sim.comparators["below"] = Fixed(False, late)
    sim.latched["below"] = True
    assert sim._decide("below") is True
    assert sim._decide("below") is False
    sim.comparators["below"] = Fixed(True, sim.controller_delay - 1e-9)
    assert sim._decide("below") is True


def test_sink_turns_off_as_its_gate_follows_vout_down():
    sink = {"park_lsb": 1.5, "gm_over_i_per_v": 12.0, "gate_coupling": 0.5, "crossover_hz_0p2ma": 300e3,
            "ota_gain": 300.0, "ota_slope_factor": 1.3, "limit_a": 300e-6, "offset_v": 0.0}
    loop = SinkLoop(sink, 60e-6, 200e-12, 0.45e-3, 27.0)
    loop.release()
    start = loop.current()
    loop.step(0.5, -0.1, 1e-12)
    assert loop.current() / start == pytest.approx(math.exp(-12.0 * 0.5 * 0.1), rel=0.01)


# measurements

def test_settle_time_known_answer():
    vout = np.concatenate([np.full(1000, 0.61), np.full(10000, 0.6)])
    assert settle_time(vout) == pytest.approx(1000 * DT)
    assert settle_time(vout[::-1]) is None


def test_peak_sign():
    vout = np.array([0.6, 0.4, 0.7, 0.6])
    assert peak(vout, up=True) == pytest.approx(0.2)
    assert peak(vout, up=False) == pytest.approx(0.1)


def test_worst_in_both_orders():
    small = {"figures": {"undershoot_mv": 150.0}}
    large = {"figures": {"undershoot_mv": 220.0}}
    assert worst([small, large], "undershoot_mv") is large
    assert worst([large, small], "undershoot_mv") is large


# parameters

def test_bench_output_without_a_point_fails():
    text = "\n".join(f"{name}_{tag} = 1.0" for name in ("lsb_ua", "coarse_ua", "leak_na")
                     for tag in ("0p00", "0p05", "0p10"))
    figures = params.read_figures(text + "\nlsb_ua_0p15 = oops\n")
    assert figures["lsb_ua_0p05"] == 1.0
    assert "lsb_ua_0p15" not in figures
    with pytest.raises(params.ParamsError):
        params.corner_tables(figures, 0.15)
    assert len(params.corner_tables(figures, 0.10)["lsb_a"]) == 3


def test_committed_params_load():
    loaded = params.load()
    corner = Corner(loaded, "tt")
    assert corner.thresholds["below"] == pytest.approx(0.5538, abs=1e-4)
    assert corner.thresholds["low"] == pytest.approx(0.6, abs=1e-4)
    assert corner.thresholds["above"] == pytest.approx(0.6545, abs=1e-4)
    lsb = {name: Corner(loaded, name).lsb for name in ("ss_cold", "tt", "ff_hot")}
    assert lsb["ss_cold"] < lsb["tt"] < lsb["ff_hot"]
    for name in ("ss_cold", "tt", "ff_hot"):
        by_supply = [Corner(loaded, name, vdd).lsb for vdd in params.SUPPLIES]
        assert by_supply == sorted(by_supply) and by_supply[-1] > 1.5 * by_supply[0]
        assert 1e-9 < loaded["corners"][name]["preamp_tau_s"] < 20e-9


def test_missing_params_fail(tmp_path):
    with pytest.raises(params.ParamsError):
        params.load(tmp_path / "params.json")


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corners": {"tt": ')
    with pytest.raises(params.ParamsError):
        params.load(path)


def test_params_without_a_corner_fail(tmp_path):
    loaded = json.loads(Path(params.DEFAULT_OUTPUT).read_text())
    del loaded["corners"]["ff_hot"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(loaded))
    with pytest.raises(params.ParamsError):
        params.load(path)


def test_params_with_a_bad_number_fail(tmp_path):
    loaded = json.loads(Path(params.DEFAULT_OUTPUT).read_text())
    loaded["corners"]["tt"]["arrays"]["0.9"]["lsb_a"][3] = "fast"
    path = tmp_path / "params.json"
    path.write_text(json.dumps(loaded))
    with pytest.raises(params.ParamsError):
        params.load(path)
    loaded["corners"]["tt"]["arrays"]["0.9"]["lsb_a"][3] = math.inf
    path.write_text(json.dumps(loaded))
    with pytest.raises(params.ParamsError):
        params.load(path)


def test_params_without_a_supply_fail(tmp_path):
    loaded = json.loads(Path(params.DEFAULT_OUTPUT).read_text())
    del loaded["corners"]["ff_hot"]["arrays"]["0.8"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(loaded))
    with pytest.raises(params.ParamsError):
        params.load(path)


def test_params_without_a_preamp_lag_fail(tmp_path):
    loaded = json.loads(Path(params.DEFAULT_OUTPUT).read_text())
    del loaded["corners"]["ss_cold"]["preamp_tau_s"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(loaded))
    with pytest.raises(params.ParamsError):
        params.load(path)


# model bench

def write_clock_run(path, gate_falls):
    """A clock deck's wrdata: sampling edges every 20 ns, the controller's 3 ns later."""
    times = np.arange(0, 320e-9, 0.02e-9)
    clock = lambda delay: 0.9 * (((times - 5e-9 - delay) % 20e-9) < 10e-9) * (times > 5e-9 + delay)
    columns = {"time": times, "v(xdut.clk_b)": clock(0.0), "v(xdut.clk_ctl)": clock(3e-9)}
    for k in range(8):
        fall = gate_falls[k] if k < len(gate_falls) else None
        columns[f"v(xdut.xcore.gc{k})"] = 0.9 * (times < fall) if fall else np.full_like(times, 0.9)
    for k in range(20):
        columns[f"v(xdut.xcore.gf{k})"] = np.full_like(times, 0.9)
    with open(path / "model_clock.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_clock_delays_from_known_edges(tmp_path):
    # coarse units switch 0.4 ns after the controller's edges at 208 and 228 ns
    write_clock_run(tmp_path, [208.4e-9, 228.4e-9, 248.4e-9])
    controller, code, edge = bench.clock_delays(tmp_path, 0.9)
    assert controller == pytest.approx(3e-9, abs=0.05e-9)
    assert code == pytest.approx(3.4e-9, abs=0.05e-9)
    assert edge == pytest.approx(0.0, abs=0.05e-9)


def test_clock_delays_without_a_move_fail(tmp_path):
    write_clock_run(tmp_path, [])
    with pytest.raises(bench.BenchError):
        bench.clock_delays(tmp_path, 0.9)
    write_clock_run(tmp_path, [208.4e-9])
    with pytest.raises(bench.BenchError):
        bench.clock_delays(tmp_path, 0.9)
    with pytest.raises(measure.MeasureError):
        bench.clock_delays(tmp_path / "missing", 0.9)


def test_deck_figures_missing_or_garbled_fail():
    assert bench.figures("ugf_hz = 3e5\npm_deg = 69\n", ["ugf_hz", "pm_deg"], "loopgain") == {"ugf_hz": 3e5, "pm_deg": 69}
    with pytest.raises(bench.BenchError):
        bench.figures("ugf_hz = 3e5\npm_deg = fast\n", ["ugf_hz", "pm_deg"], "loopgain")
    with pytest.raises(bench.BenchError):
        bench.figures("ugf_hz = nan\n", ["ugf_hz"], "loopgain")
    with pytest.raises(bench.BenchError):
        bench.decision_delays("decision at 50m: 1e-9\ndecision at 5m: 1.3e-9\n")


def write_step_run(path, depth, frozen=True, lowest_at=4.60e-6, sink=90e-6):
    """A load step's wrdata: a triangular dip of the given depth after a step at 4.52 us, tap at 13/24."""
    times = np.arange(3.9e-6, 5.56e-6, 0.5e-9)
    t_step = 4.52e-6
    fall = np.clip((times - t_step) / (lowest_at - t_step), 0, None)
    dip = np.where(times < lowest_at, fall, np.clip(1 - (times - lowest_at) / 200e-9, 0, 1))
    vout = 0.6 - depth * dip
    cycle = (times - 5e-9) % 20e-9
    columns = {
        "time": times,
        "v(vout)": vout,
        "v(xdut.clk_b)": 0.9 * np.clip(cycle / 1e-9, 0, 1) * (cycle < 10e-9),
        "v(xdut.xcore.tap_lo)": vout * 13 / 24,
        "v(xdut.sink_en)": np.full_like(times, 0.9 if frozen else 0.0),
        "v(mark_step)": np.full_like(times, t_step),
        "i(vlsb_d)": np.full_like(times, 60e-6),
        measure.SINK_CURRENT: np.full_like(times, sink),
    }
    with open(path / "model_loadstep.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


@pytest.mark.parametrize("depth", [0.15, 0.25])
def test_transistor_step_known_dip(tmp_path, depth):
    write_step_run(tmp_path, depth)
    undershoot, phase, settled = bench.transistor_step(tmp_path, 0.9)
    assert settled["before_step_mv"] == pytest.approx(0.0, abs=1e-6)
    assert settled["before_step_sink_lsb"] == pytest.approx(1.5, rel=1e-3)
    assert undershoot == pytest.approx(depth * 1e3, abs=0.5)
    # the tap crosses 0.3 V when vout is 46.2 mV down, 80 ns times 46.2/depth after the step
    crossing = 4.52e-6 + 80e-9 * (0.6 - 0.3 * 24 / 13) / depth
    assert phase == pytest.approx(((crossing - 5.5e-9) % 20e-9) * 1e9, abs=0.05)


def test_transistor_step_not_frozen_or_still_falling_fails(tmp_path):
    write_step_run(tmp_path, 0.2, frozen=False)
    with pytest.raises(bench.BenchError):
        bench.transistor_step(tmp_path, 0.9)
    write_step_run(tmp_path, 0.2, lowest_at=5.6e-6)
    with pytest.raises(bench.BenchError):
        bench.transistor_step(tmp_path, 0.9)
    # a sink outside its window before the step fails the bench
    write_step_run(tmp_path, 0.2, sink=200e-6)
    with pytest.raises(measure.MeasureError):
        bench.transistor_step(tmp_path, 0.9)


@pytest.mark.parametrize("key", ["decision", "taps", "timing", "preamp"])
def test_params_without_a_bench_figure_fail(tmp_path, key):
    loaded = json.loads(Path(params.DEFAULT_OUTPUT).read_text())
    del loaded["corners"]["tt"][key]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(loaded))
    with pytest.raises(params.ParamsError):
        params.load(path)


def test_deck_takes_the_step_time_and_inlines_the_project_includes():
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    text = bench.deck_text("tb/model_loadstep.sp", env, {"tstep": 4.5173e-6})
    lines = text.splitlines()
    assert lines[0].startswith("model loadstep")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param tstep=4.5173e-06" in lines
    assert ".param tstep=2.4u" not in lines
    assert any(line.startswith(".subckt spur_sink VDD VSS VOUT VREF IBIAS CLK RST_N RESUME SLEW7") for line in lines)
    assert "$ROOT" not in text
    with pytest.raises(bench.BenchError):
        bench.deck_text("tb/model_loadstep.sp", env, {"tstop": 1e-6})


# slow ramps, sink hold, resume and the SLEW sweep

def test_load_ramp_is_linear_over_its_edge():
    load = Load(1e-3, [(1e-6, 0e-3)], edge=2e-6)
    times = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    assert load(times) == pytest.approx([1e-3, 1e-3, 0.5e-3, 0.0, 0.0])
    assert Load(0.2e-3, [(0.0, 1.2e-3)])(np.array([EDGE / 2]))[0] == pytest.approx(0.7e-3)


def test_held_sink_keeps_its_current_until_released():
    sink = {"park_lsb": 1.5, "gm_over_i_per_v": 12.0, "gate_coupling": 0.5, "crossover_hz_0p2ma": 300e3,
            "ota_gain": 300.0, "ota_slope_factor": 1.3, "limit_a": 300e-6, "offset_v": 0.0}
    loop = SinkLoop(sink, 60e-6, 200e-12, 0.45e-3, 27.0)
    loop.release()
    loop.step(0.65, 0.0, 100e-9)
    moved = loop.current()
    loop.hold()
    loop.step(0.70, 0.05, 100e-9)
    assert loop.current() == moved
    loop.release()
    assert loop.current() == pytest.approx(90e-6)


def test_resume_freezes_at_the_code_with_the_sink_released():
    corner = Corner(params.load(), "tt")
    sim = Simulation(corner, noise=0.0)
    sim.plant.v = 0.6
    sim.settle_inputs(0.6)
    sim.resume(30)
    assert sim.controller.frozen and sim.controller.code == 30
    assert sim.plant.code == split(30)
    assert sim.plant.sink.released
    assert sim.plant.sink.current() == pytest.approx(corner.sink_params["park_lsb"] * corner.lsb)


def test_wake_with_held_sink_keeps_the_current_and_a_window_move_parks():
    corner = Corner(params.load(), "tt")
    for frozen, released in ((False, True), (True, False)):
        sim = Simulation(corner, noise=0.0, sink_at_wake="hold")
        sim.resume(30)
        sim.controller.frozen = frozen
        sim.pending = (sim.tick, (1, 14), False)
        sim._apply()
        assert sim.plant.sink.released is released


def test_slew_sweep_repeats_the_default_seeds():
    sweep.Context.params = params.load()
    sweep.Context.corners = {}
    default = {(name, args[:-1]): args[-1] for name, args in sweep.jobs()}
    for name, args in sweep.slew_jobs():
        if name == "after_freeze_case":
            assert default[(name, args[:5])] == args[5]
        elif args[6] is None:
            assert default[(name, args[:4])] == args[4]


def test_slow_fall_judged_against_the_specified_step_and_its_own_fast_step():
    def run(ramp, size, event, under, peak_mv):
        return {"kind": "slow", "outside": False, "corner": "tt", "vdd": 0.9, "candidate": "as made", "size": size,
                "event": event, "ramp_us": ramp, "failures": [],
                "figures": {"under_mv": under, "over_mv": 0.0, "peak_mv": peak_mv}}

    results = [run(0.0, "specified", "up", 150.0, 150.0), run(0.0, "specified", "down", 10.0, 100.0),
               run(2.0, "specified", "down", 160.0, 160.0), run(5.0, "specified", "down", 20.0, 60.0)]
    sweep.compare_slow(results)
    assert len(results[2]["failures"]) == 2
    assert results[3]["failures"] == []


def test_slew_plot_takes_the_worst_phase_and_marks_points(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_plots", Path(__file__).parent.parent / "doc" / "make_plots.py")
    plots = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plots)

    def step(slew, start, end, phase, under, over, recovery):
        return {"kind": "step", "corner": "tt", "vdd": 0.9, "slew": slew, "start_ma": start, "end_ma": end,
                "figures": {"phase_ns": phase, "undershoot_mv": under, "overshoot_mv": over, "recovery_us": recovery}}

    record = {"results": [step(8, 0.2, 1.2, 0, 200.0, 0.0, 2.0), step(8, 0.2, 1.2, 1, 250.0, 0.0, 2.5),
                          step(8, 1.2, 0.2, 0, 0.0, 180.0, 1.0), step(16, 0.2, 1.2, 0, 190.0, 0.0, None),
                          step(16, 1.2, 0.2, 0, 0.0, 170.0, 1.5)]}
    curves = plots.slew_curves(record)
    assert curves["tt"][8] == {"undershoot": 250.0, "overshoot": 180.0, "recovery": 2.5}
    assert math.isnan(curves["tt"][16]["recovery"])
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    plots.slew_plot(str(path), str(tmp_path), "model, test", points=[("tt", 16, 180.0, 160.0, 2.0, "transistors")])
    assert (tmp_path / "slew.png").stat().st_size < 100_000
