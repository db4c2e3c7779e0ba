import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import params
from model.controller import Controller, move
from model.plant import ArrayCurrent, Plant, SinkLoop
from model.simulate import DT, Corner, Simulation, peak, settle_time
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


# comparator preamp

def test_decisions_see_two_first_order_lags():
    loaded = params.load()
    corner = Corner(loaded, "tt")
    tap = loaded["timing"]["tap_lag_s"]
    results = {}
    for tau in (12e-9, 6e-9):
        sim = Simulation(corner, noise=0.0, preamp_tau=tau)
        sim.plant.step = lambda dt, load: 0.6
        sim.run(12e-9, lambda times: np.zeros_like(times))
        results[tau] = sim.seen / 0.6
        expected = 1 - (tap * math.exp(-12e-9 / tap) - tau * math.exp(-12e-9 / tau)) / (tap - tau)
        assert results[tau] == pytest.approx(expected, abs=0.01)
    assert results[12e-9] == pytest.approx(0.559, abs=0.01)
    assert results[6e-9] > results[12e-9] + 0.2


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
