import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import warm  # noqa: E402
from model.bench import BenchError  # noqa: E402


def test_spice_numbers():
    assert warm.number("0.2m") == pytest.approx(0.2e-3)
    assert warm.number("1e-3") == pytest.approx(1e-3)
    assert warm.number("3u") == pytest.approx(3e-6)
    assert warm.number("64.0") == pytest.approx(64)
    with pytest.raises(BenchError):
        warm.number("{ilow}")


def test_every_bench_declares_its_first_load():
    for bench, (deck, load, supply) in warm.BENCHES.items():
        parameters = warm.deck_parameters(deck)
        assert load in parameters, bench
        assert supply is None or supply in parameters, bench
        # the resume pins come from the regulator's include
        assert {"slew", "resume", "resume_code"} <= set(parameters), bench


def test_row_values_take_only_declared_parameters(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SLEW", "64.0")
    monkeypatch.setenv("SIGNOFF_IBASE", "0.0002")
    monkeypatch.setenv("SIGNOFF_UNDECLARED", "1")
    values = warm.row_values(warm.deck_parameters("tb/disturb.sp"))
    assert values == {"slew": 64.0, "ibase": pytest.approx(2e-4)}


def test_wrong_bench_and_missing_environment_fail(monkeypatch):
    assert warm.main(["startup"]) == 2
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert warm.main(["loadstep"]) == 1
