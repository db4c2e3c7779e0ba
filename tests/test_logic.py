import json
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model.controller import Controller

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_0-9]+)\s+=\s+(\S+)\s*$")
LOGIC_BENCH = ROOT / "build/rtl/logic_obj/ldo_ctrl_tb"
CASES = sorted((ROOT / "tests/cases").glob("ldo_ctrl_*.txt"))


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def make(target):
    result = subprocess.run(
        ["make", "--no-print-directory", "-f", "rtl/rtl.mk", target],
        cwd=ROOT, capture_output=True, text=True,
    )
    return result.returncode, result.stdout + result.stderr


def smoke_passes(found):
    expected = {
        "run_at_reset_v": 0.9,
        "park_at_reset_v": 0.9,
        "code_before_release": 0,
        "code_clock1": 16,
        "code_clock2": 32,
        "code_clock3": 48,
        "code_clock4": 64,
        "coarse_units_clock2": 1,
        "fine_units_clock2": 16,
        "code_clock10": 148,
        "climb_lsb_per_clock": 16,
        "f15_clock1_v": 0.9,
        "f16_clock1_v": 0,
        "c0_clock2_v": 0.9,
        "c1_clock2_v": 0,
        "run_v": 0.9,
        "park_v": 0.9,
        "sink_en_v": 0,
    }
    return all(
        name in found and found[name] == pytest.approx(value, abs=0.01)
        for name, value in expected.items()
    )


@pytest.fixture(scope="module")
def logic_run():
    return make("logic-test")


@pytest.mark.parametrize("tool", ["make", "patch", "verilator", "iverilog", "vvp", "ngspice"])
def test_tool_installed(tool):
    assert shutil.which(tool), f"{tool} is not installed"


def test_cosim_smoke():
    status, output = make("cosim-smoke")
    assert status == 0, output
    assert (ROOT / "build/cosim/ldo_ctrl_cosim.so").is_file()
    assert smoke_passes(figures(output)), output


def test_cosim_smoke_fails_without_library(tmp_path):
    # ngspice only warns when d_cosim cannot load its library, so the figures must show it
    deck = (ROOT / "tb/logic/cosim_smoke.sp").read_text()
    missing = deck.replace("build/cosim/ldo_ctrl_cosim.so", str(tmp_path / "absent.so"))
    assert missing != deck
    (tmp_path / "smoke.sp").write_text(missing)
    result = subprocess.run(
        ["ngspice", "-b", str(tmp_path / "smoke.sp")], cwd=ROOT, capture_output=True, text=True,
    )
    assert not smoke_passes(figures(result.stdout))


def test_logic_bench(logic_run):
    status, output = logic_run
    assert status == 0, output
    found = figures(output)
    assert found.get("failures") == 0, output
    assert found.get("checks", 0) > 1e6
    assert found.get("freezes", 0) >= 20


def test_case_files_present():
    names = {path.name for path in CASES}
    assert names == {
        "ldo_ctrl_cycle_14_19.txt",
        "ldo_ctrl_cycle_fraction.txt",
        "ldo_ctrl_cycle_integer.txt",
        "ldo_ctrl_window.txt",
        "ldo_ctrl_ends.txt",
        "ldo_ctrl_slew.txt",
        "ldo_ctrl_resume.txt",
    }


def run_bench(case_dir):
    result = subprocess.run(
        [str(LOGIC_BENCH), f"+case_dir={case_dir}"], cwd=ROOT, capture_output=True, text=True,
    )
    return result.returncode, figures(result.stdout)


def test_logic_bench_fails_on_missing_cases(logic_run, tmp_path):
    assert LOGIC_BENCH.is_file(), logic_run[1]
    status, found = run_bench(tmp_path)
    assert status != 0
    assert found.get("failures", 0) >= len(CASES)


@pytest.mark.parametrize("garble", ["drop_number", "unknown_word", "wrong_code"])
def test_logic_bench_fails_on_garbled_case(logic_run, tmp_path, garble):
    assert LOGIC_BENCH.is_file(), logic_run[1]
    for path in CASES:
        shutil.copy(path, tmp_path / path.name)
    target = tmp_path / "ldo_ctrl_cycle_14_19.txt"
    text = target.read_text()
    if garble == "drop_number":
        text = text.replace("expect units 0 18\n", "expect units 0\n", 1)
    elif garble == "unknown_word":
        text = text.replace("clock 0 1 0 5\n", "clocks 0 1 0 5\n", 1)
    else:
        text = text.replace("expect code 18\n", "expect code 17\n", 1)
    assert text != target.read_text()
    target.write_text(text)
    status, found = run_bench(tmp_path)
    assert status != 0
    assert found.get("failures", 0) >= 1


@pytest.mark.parametrize("name", [
    "ldo_ctrl_cycle_14_19.txt", "ldo_ctrl_cycle_fraction.txt", "ldo_ctrl_cycle_integer.txt",
    "ldo_ctrl_window.txt", "ldo_ctrl_ends.txt",
])
def test_cases_hold_at_slew_16(logic_run, tmp_path, name):
    # SLEW = 16 on its own bit must give the same codes as SLEW = 0
    assert LOGIC_BENCH.is_file(), logic_run[1]
    case = tmp_path / name
    case.write_text("slew 16\n" + (ROOT / "tests/cases" / name).read_text())
    result = subprocess.run(
        [str(LOGIC_BENCH), f"+case={case}"], cwd=ROOT, capture_output=True, text=True,
    )
    found = figures(result.stdout)
    assert result.returncode == 0 and found.get("failures") == 0, result.stdout[-3000:]
    assert found.get("checks", 0) > 50


def test_rtl_replays_model_record(logic_run, tmp_path):
    # the cycle model's recorded decisions must freeze the controller at the model's code
    assert LOGIC_BENCH.is_file(), logic_run[1]
    record = json.loads((ROOT / "tests/cases/limit_cycle_tt_0p99ma.json").read_text())
    lines = ["reset"]
    for word in record["decisions"].split():
        assert len(word) == 3 and set(word) <= set("BLA-"), word
        lines.append(f"clock {int(word[0] == 'B')} {int(word[1] == 'L')} {int(word[2] == 'A')} 1")
    lines += ["expect sink_en 1", f"expect code {record['freeze_code']}"]
    case = tmp_path / "record.txt"
    case.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        [str(LOGIC_BENCH), f"+case={case}"], cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout
    found = figures(result.stdout)
    assert found.get("failures") == 0 and found.get("freezes") == 1, result.stdout


def test_reset():
    status, output = make("reset-test")
    assert status == 0, output
    found = figures(output)
    assert found.get("unknown_outputs") == 0, output
    assert found.get("samples", 0) >= 100


def test_reset_catches_planted_fault():
    status, output = make("reset-fault")
    assert status == 0, output
    assert figures(output).get("planted_unknown_outputs", 0) >= 1, output


def model_case(seed, clocks, pins=False):
    """Random decisions through the cycle model's controller, expecting its code after every clock.

    With pins, SLEW changes, RESUME toggles at random codes and the controller is reset now and then.
    """
    rng = random.Random(seed)
    controller = Controller()
    lines = ["reset"]
    freezes = 0
    resumes = 0
    regimes = ["track", "track", "track", "below", "above", "quiet", "starved", "overloaded"]
    if pins:
        regimes += ["slew", "resume", "resume"]
    while clocks > 0:
        regime = "reset" if pins and rng.random() < 0.01 else rng.choice(regimes)
        decisions = []
        if regime == "slew":
            controller.slew_input = rng.choice([0, 1 << rng.randrange(8), rng.randrange(256)])
            lines.append(f"slew {controller.slew_input}")
        elif regime == "resume":
            # the pins change between clocks, whether or not the gated clock runs
            if not controller.resume_input:
                controller.resume_code_input = rng.randrange(256)
                lines.append(f"resume_code {controller.resume_code_input}")
            controller.resume_input = not controller.resume_input
            lines.append(f"resume {int(controller.resume_input)}")
            # a few clocks outside the zone, which run the clock while frozen
            below = rng.random() < 0.5
            decisions = [(below, below, not below, False, False)] * rng.randint(3, 6)
        elif regime == "reset":
            # the counts restart at reset
            freezes += controller.freezes
            resumes += controller.resumes
            controller.reset()
            lines.append("reset")
        elif regime == "track":
            decisions = []
            low = rng.random() < 0.5
            for _ in range(rng.randint(40, 160)):
                decisions += [(False, low, False, False, False)] * rng.randint(1, 7)
                low = not low
        elif regime == "quiet":
            decisions = [(False, rng.random() < 0.5, False, False, False)] * rng.randint(1, 30)
        elif regime in ("starved", "overloaded"):
            # a flag for a while, sometimes ending in the zone decision on its side
            flag = (regime == "starved", regime == "overloaded")
            decisions = [(False, False, False) + flag] * rng.randint(1, 60)
            if rng.random() < 0.3:
                decisions += [(regime == "starved", True, regime == "overloaded") + flag] * rng.randint(1, 3)
        else:
            decisions = [(regime == "below", regime == "below", regime == "above", False, False)] * rng.randint(1, 12)
        for below, low, above, starved, over in decisions[:clocks]:
            if controller.run or below or above or starved or over:
                controller.clock(below, low, above, starved, over)
            lines.append(f"clock {int(below)} {int(low)} {int(above)} 1 {int(starved)} {int(over)}")
            lines.append(f"expect code {controller.applied_code}")
            lines.append(f"expect sink_en {int(controller.sink_en)}")
        clocks -= min(clocks, len(decisions))
    return "\n".join(lines) + "\n", freezes + controller.freezes, resumes + controller.resumes


def test_rtl_follows_the_cycle_model(logic_run, tmp_path):
    # the RTL must apply the same code as the model's controller on every clock
    assert LOGIC_BENCH.is_file(), logic_run[1]
    text, freezes, _ = model_case(seed=7, clocks=40000)
    assert freezes >= 20
    case = tmp_path / "model.txt"
    case.write_text(text)
    result = subprocess.run(
        [str(LOGIC_BENCH), f"+case={case}"], cwd=ROOT, capture_output=True, text=True,
    )
    found = figures(result.stdout)
    assert result.returncode == 0, result.stdout[-3000:]
    assert found.get("failures") == 0 and found.get("freezes") == freezes, result.stdout[-3000:]


def test_rtl_follows_the_cycle_model_with_pins(logic_run, tmp_path):
    # the same with random SLEW, RESUME and RESUME_CODE pins and resets
    assert LOGIC_BENCH.is_file(), logic_run[1]
    text, freezes, resumes = model_case(seed=11, clocks=40000, pins=True)
    assert freezes >= 20 and resumes >= 20
    assert len({line for line in text.splitlines() if line.startswith("slew ")}) >= 20
    case = tmp_path / "model_pins.txt"
    case.write_text(text)
    result = subprocess.run(
        [str(LOGIC_BENCH), f"+case={case}"], cwd=ROOT, capture_output=True, text=True,
    )
    found = figures(result.stdout)
    assert result.returncode == 0, result.stdout[-3000:]
    assert found.get("failures") == 0, result.stdout[-3000:]
    assert found.get("freezes") == freezes and found.get("resumes") == resumes, result.stdout[-3000:]


@pytest.mark.parametrize("rule, value, clocks", [
    # the fine integral's run length, and the hold-off after a window move
    ("RUN_CLOCKS", 4, 3000),
    ("HOLDOFF_CLOCKS", 16, 6000),
])
def test_model_case_catches_a_wrong_rule(logic_run, tmp_path, monkeypatch, rule, value, clocks):
    # the same comparison must fail when one of the model's rules differs from the RTL's
    assert LOGIC_BENCH.is_file(), logic_run[1]
    import model.controller as rules
    monkeypatch.setattr(rules, rule, value)
    text, _, _ = model_case(seed=7, clocks=clocks)
    case = tmp_path / "wrong.txt"
    case.write_text(text)
    result = subprocess.run(
        [str(LOGIC_BENCH), f"+case={case}"], cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert figures(result.stdout).get("failures", 0) >= 1
