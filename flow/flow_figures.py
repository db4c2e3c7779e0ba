import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")

# the density rules are met at chip level, by the fill of the layout that holds this block
DENSITY_RULE = re.compile(r"Fil\.|^M\d\.j/k$")


def count(metrics, key):
    value = metrics[key]
    if type(value) is not int or value < 0:
        raise ValueError(f"{key} is {value!r}, not a count")
    return value


def number(metrics, key):
    value = metrics[key]
    if type(value) not in (int, float) or not math.isfinite(value):
        raise ValueError(f"{key} is {value!r}, not a number")
    return float(value)


def drc_items(path):
    items = ElementTree.parse(path).getroot().find("items")
    if items is None:
        raise ValueError(f"{path} has no items list")
    layout = 0
    density = 0
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise ValueError(f"{path} has an item with no rule")
        if DENSITY_RULE.search(rule):
            density += 1
        else:
            layout += 1
    return layout, density


def corner_slack(path):
    corners = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) setup (-?\d+\.\d+) hold (-?\d+\.\d+)", line)
        if not match:
            raise ValueError(f"unparsed line in {path}: {line!r}")
        corners[match[1]] = (float(match[2]), float(match[3]))
    if sorted(corners) != sorted(CORNERS):
        raise ValueError(f"{path} has corners {sorted(corners)}, not {sorted(CORNERS)}")
    return corners


def figures(logs, reports):
    logs = Path(logs)
    reports = Path(reports)
    route = json.loads((logs / "5_2_route.json").read_text())
    final = json.loads((logs / "6_report.json").read_text())
    layout, density = drc_items(reports / "6_drc.lyrdb")
    corners = corner_slack(reports / "6_corner_slack.rpt")

    result = {
        "violations": count(route, "detailedroute__route__drc_errors")
        + count(route, "detailedroute__antenna__violating__nets")
        + count(final, "finish__timing__drv__max_slew")
        + count(final, "finish__timing__drv__max_cap")
        + count(final, "finish__timing__drv__max_fanout")
        + layout,
        "setup_slack_ns": number(final, "finish__timing__setup__ws"),
        "hold_slack_ns": number(final, "finish__timing__hold__ws"),
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = corners[corner][0]
        result[f"hold_slack_{corner}_ns"] = corners[corner][1]
    result["density_items"] = density
    result["cells"] = count(final, "finish__design__instance__count")
    result["cell_area_um2"] = number(final, "finish__design__instance__area")
    return result


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: flow_figures.py LOGS REPORTS")
    for name, value in figures(argv[1], argv[2]).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
