"""Record the decisions of one start-up in the cycle model, for the controller's benches."""

import argparse
import json
import sys
from pathlib import Path

from model import params as parameters
from model.simulate import Corner, settled, freeze_ticks

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = ROOT / "tests" / "cases" / "limit_cycle_tt_0p99ma.json"


def record(params, corner_name="tt", load=0.99e-3, seed=1):
    corner = Corner(params, corner_name)
    sim = settled(corner, load, seed=seed)
    freezes = freeze_ticks(sim)
    if not freezes:
        raise RuntimeError(f"no freeze at {corner_name}, {load * 1e3:.2f} mA")
    words = []
    for tick, below, low, above, *_ in sim.clocks:
        if tick > freezes[0]:
            break
        words.append(("B" if below else "-") + ("L" if low else "-") + ("A" if above else "-"))
    controller = sim.controller
    return {
        "corner": corner_name,
        "vdd": corner.vdd,
        "preamp_tau_s": corner.preamp_tau,
        "load_a": load,
        "seed": seed,
        "need": corner.array.need(corner.demand(load), coarse=controller.coarse),
        "freeze_code": controller.code,
        "decisions": " ".join(words),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(parameters.DEFAULT_OUTPUT))
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT))
    args = parser.parse_args(argv)
    try:
        params = parameters.load(args.params)
        case = record(params)
    except (parameters.ParamsError, RuntimeError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(json.dumps(case, indent=1) + "\n")
    print(f"record: {len(case['decisions'].split())} clocks, froze at {case['freeze_code']} against need {case['need']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
