"""Transient benches that start warm: an operating-point code search at the bench's first load, then the
bench from a resume at that code onto a charged output."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
import measure  # noqa: E402
from model.bench import BenchError, deck_text, environment, expand, frozen_code, run_text  # noqa: E402

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# each bench's deck, the parameter that holds its first load, and the supply of its search when that is
# not the corner's own
BENCHES = {
    "loadstep": ("tb/loadstep.sp", "ilow", None),
    "fullstep": ("tb/fullstep.sp", "ilow", None),
    "disturb": ("tb/disturb.sp", "ibase", None),
    "line": ("tb/line.sp", "iload", "vlow"),
    "resume": ("tb/resume.sp", "iload", None),
}


def number(text):
    """A SPICE number such as 0.2m or 1e-3."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if not match:
        raise BenchError(f"{text} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_parameters(path):
    """The deck's own one-line parameters, with the includes inlined."""
    return {match.group(1).lower(): match.group(2) for match in map(PARAM.match, expand(path)) if match}


def row_values(parameters):
    """The values that signoff sets for the bench's row, for the parameters that the deck declares."""
    return {name: number(os.environ[f"SIGNOFF_{name.upper()}"]) for name in parameters
            if f"SIGNOFF_{name.upper()}" in os.environ}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: warm.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    deck, load_name, supply_name = BENCHES[bench]
    try:
        env = environment()
        vdd = float(env["SIGNOFF_VDD"])
        parameters = deck_parameters(deck)
        values = row_values(parameters)
        load = values.get(load_name, number(parameters[load_name]))
        supply = None if supply_name is None else values.get(supply_name, number(parameters[supply_name]))
        code = frozen_code(env, load, supply)
        values.update(resume=1, resume_code=code)
        folder, _ = run_text(bench, deck_text(deck, env, values), env)
        figures = measure.bench_figures(bench, str(folder), vdd, load)
    except (BenchError, measure.MeasureError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print(f"resume_code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
