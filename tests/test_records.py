import copy
import json
import math

import numpy as np
import pytest

from model import params
from model import records
from model.controller import FREEZE_COUNT
from model.plant import ArrayCurrent, SinkLoop
from model.simulate import DT

SINK = {"park_lsb": 1.5, "gm_over_i_per_v": 15.0, "gate_coupling": 0.7, "crossover_hz_0p2ma": 1e6, "ota_gain": 100.0,
        "ota_slope_factor": 1.3, "limit_a": 300e-6, "offset_v": 0.0}


def flat_table(lsb=20e-6, coarse=320e-6):
    vout = [round(0.05 * k, 2) for k in range(21)]
    return {"vout": vout, "lsb_a": [lsb] * 21, "coarse_a": [coarse] * 21, "leak_a": [0.0] * 21,
            "lsb_gds_s": 0.0, "coarse_gds_s": 0.0}


class FlatCorner:
    vdd = 0.9
    divider_ohm = 240e3
    lsb = 20e-6


def released_sink(offset=0.0, lsb=20e-6):
    sink = SinkLoop(dict(SINK, offset_v=offset), lsb, 200e-12, 0.4e-3, 27.0)
    sink.release()
    return sink


def fake_benches(tmp_path):
    entry = lambda mean, sigma: {"mean": mean, "sigma": sigma, "samples": 40, "command": "test", "out": "test"}
    draws = {"comparator_offset_mv": entry(0.0, 1.2), "starved_edge_lsb": entry(0.45, 0.03),
             "overloaded_edge_lsb": entry(2.4, 0.09), "lsb_ua": entry(21.7, 0.7), "coarse_ua": entry(347.0, 2.7),
             "ota_offset_mv": entry(0.0, 0.5), "mid_ratio": entry(0.5, 4e-5)}
    corner = copy.deepcopy(params.load()["corners"]["ss_cold"])
    corner["temp"] = 85.0
    benches = {
        "draws": {"-20": draws, "85": draws},
        "ss_85": corner,
        "kick": {name: {"kick_cm_uv": 5000.0, "cin_ff": 50.0} for name in records.CORNERS},
        "regulation": {name: {"mv_per_ma": 0.1} for name in records.CORNERS},
        "mismatch": {temp: {"error_mv": [1.0] * 40} for temp in ("-20", "85")},
        "line": {name: {"up_peak_mv": 50.0, "down_peak_mv": 40.0} for name in records.CORNERS},
        "fullstep": {name: {"undershoot_mv": 400.0, "release_settled": 1.0} for name in records.CORNERS},
    }
    path = tmp_path / "benches.json"
    path.write_text(json.dumps(benches))
    return path


# rest point of the frozen plant

@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_rest_point_moves_twice_the_offset(offset):
    array = ArrayCurrent(flat_table())
    load = 3 * 20e-6 - 0.6 / 240e3
    v, current = records.rest_point(FlatCorner(), array, (0, 5), load, released_sink(offset))
    # the sink takes the two lsb left over, and the ota's finite gain of 100 holds its gate 2x/100 off
    assert current == pytest.approx(2 * 20e-6, rel=0.01)
    gate = math.log(2 / 1.5) / 15
    assert (v - 0.6) == pytest.approx(2 * offset + 2 * gate / 100, abs=0.05e-3)


def test_rest_point_with_the_array_short_falls_far():
    array = ArrayCurrent(flat_table())
    v, current = records.rest_point(FlatCorner(), array, (0, 2), 100e-6, released_sink())
    assert current < 1e-6
    assert v < 0.55


def test_window_moves_a_starved_sink_up():
    array = ArrayCurrent(flat_table())
    load = 3.8 * 20e-6 - 0.6 / 240e3
    v, current, applied, made = records.settle_window(FlatCorner(), array, (0, 4), load, released_sink(), (0.5, 2.5))
    assert made == 1
    assert applied == (0, 5)
    assert 0.5 * 20e-6 <= current <= 2.5 * 20e-6


def test_window_moves_an_overloaded_sink_down():
    array = ArrayCurrent(flat_table())
    load = 2.2 * 20e-6 - 0.6 / 240e3
    v, current, applied, made = records.settle_window(FlatCorner(), array, (0, 5), load, released_sink(), (0.5, 2.5))
    assert made == 1
    assert applied == (0, 4)


# mismatch draws

def test_sampled_array_applies_each_unit_factor():
    table = flat_table()
    plain = ArrayCurrent(table)
    sampled = records.SampledArray(table, [1.0] * 8, [1.1] + [1.0] * 19)
    assert sampled(1, 3, 0.6) == pytest.approx(plain(1, 3, 0.6) + 0.1 * 20e-6)
    assert sampled(2, 0, 0.6) == pytest.approx(plain(2, 0, 0.6))


def test_comparator_offsets_referred_to_the_output():
    class Taps:
        taps = {"below": {"ratio": 13 / 24}, "low": {"ratio": 12 / 24}, "above": {"ratio": 11 / 24}}

    offsets = records.output_offsets(Taps(), {"below": 1e-3, "low": 1e-3, "above": 1e-3})
    assert offsets["below"] == pytest.approx(-24e-3 / 13)
    assert offsets["low"] == pytest.approx(-2e-3)
    assert offsets["above"] == pytest.approx(24e-3 / 11)


def test_draws_repeat_with_the_seed(tmp_path):
    benches = records.load_benches(fake_benches(tmp_path))
    first = records.draw(benches, -20, 7)
    assert records.draw(benches, -20, 7) == first
    assert records.draw(benches, -20, 8) != first
    assert records.draw(benches, 85, 7) != first


@pytest.mark.parametrize("errors, expected", [([1.0, -7.0, 12.0, 3.0], 0.5), ([12.0, 3.0, 1.0, -7.0], 0.5)])
def test_share_within_six_in_either_order(errors, expected):
    assert records.share_within(np.array(errors), 6) == expected


def test_few_mismatch_startups_freeze(tmp_path):
    records._init(str(params.DEFAULT_OUTPUT), str(fake_benches(tmp_path)))
    for temp in records.MISMATCH_TEMPS:
        result = records.mismatch_job((temp, 0))
        assert result["frozen"]
        assert abs(result["error_mv"]) < 10
        assert 0 <= result["code"] - result["need"] <= 2


# drift while frozen

def test_supply_array_blends_between_the_bench_supplies():
    tables = {"0.8": flat_table(lsb=20e-6), "0.9": flat_table(lsb=30e-6), "1.0": flat_table(lsb=50e-6)}
    array = records.SupplyArray(tables, 0.85)
    assert array.lsb_at() == pytest.approx(25e-6)
    array.set_supply(0.95)
    assert array.lsb_at() == pytest.approx(40e-6)
    assert array(0, 3, 0.6) == pytest.approx(120e-6)


def test_supply_sink_flags_follow_the_present_lsb():
    sink = records.SupplySink(SINK, 20e-6, 200e-12, 0.4e-3, 27.0)
    sink.release()
    assert sink.current() == pytest.approx(30e-6)
    assert sink.flags(20e-6) == (False, False)
    sink.follow(70e-6)
    assert sink.flags(20e-6) == (True, False)
    sink.park_gate()
    sink.release()
    assert sink.current() == pytest.approx(1.5 * 70e-6)


# spectra and kickback

def test_spectrum_of_a_known_sine():
    count = 200000
    frequency = 250 / (count * DT)
    t = np.arange(count) * DT
    bins, dbv = records.spectrum(0.6 + 1e-3 * np.sin(2 * math.pi * frequency * t))
    peak = int(np.argmax(dbv))
    assert bins[peak] == pytest.approx(frequency)
    assert dbv[peak] == pytest.approx(20 * math.log10(1e-3 / math.sqrt(2)), abs=0.05)


def test_kick_charge_from_the_bench_figures():
    assert records.kick_charge({"kick_cm_uv": 5000.0, "cin_ff": 50.0}) == pytest.approx(2.75e-15)


def test_kick_on_tap_mid_returns_to_zero_each_clock():
    kick = {"kick_cm_uv": 5000.0, "cin_ff": 50.0}
    trace = records.kick_waveforms(kick, 200, ("low",))
    mid = trace[:, 2]
    assert abs(mid.mean()) < 0.02 * np.abs(mid).max()
    assert np.abs(mid).max() == pytest.approx(2.75e-15 / (50e-15 * (1 + records.OTA_GATE_RATIO)), rel=0.2)
    silent = records.kick_waveforms(kick, 200, ())
    assert np.abs(silent).max() == 0


def test_tracking_never_reaches_the_freeze_count():
    controller = records.Tracking()
    controller.count = FREEZE_COUNT + 3
    assert controller.count == FREEZE_COUNT - 1


# inputs

def test_missing_benches_fail(tmp_path):
    with pytest.raises(records.RecordsError):
        records.load_benches(tmp_path / "none.json")


def test_garbled_benches_fail(tmp_path):
    path = tmp_path / "benches.json"
    path.write_text("{\"draws\": ")
    with pytest.raises(records.RecordsError):
        records.load_benches(path)


def test_benches_without_transistor_samples_fail(tmp_path):
    path = fake_benches(tmp_path)
    benches = json.loads(path.read_text())
    benches["mismatch"]["85"]["error_mv"] = [1.0] * 39
    path.write_text(json.dumps(benches))
    with pytest.raises(records.RecordsError):
        records.load_benches(path)


def test_run_folder_without_runs_fails(tmp_path):
    (tmp_path / "out").mkdir()
    with pytest.raises(records.RecordsError):
        records.read_runs("out", root=tmp_path)


def test_run_folder_is_read(tmp_path):
    folder = tmp_path / "out" / "spec" / "mismatch" / "ss_cold_temp_85_vdd_0.8_sample_12"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at ss, 0.8 V, 85 C, res wcs\n")
    (folder / "run.log").write_text("code = 42\nerror_mv = 1.25\nnoise\n")
    runs = records.read_runs("out", root=tmp_path)
    assert runs == [{"bench": "mismatch", "folder": str(folder.relative_to(tmp_path)), "corner": "ss_cold",
                     "process": "ss", "vdd": 0.8, "temp": 85.0, "sample": 12, "iload": None,
                     "figures": {"code": 42.0, "error_mv": 1.25}}]
    with pytest.raises(records.RecordsError):
        records.pick(runs, "mismatch", "within_10mv")
