#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
stage=ihp-sg13g2/ldo_ctrl/base

export NUM_CORES=${NUM_CORES:-2}
# yosys-abc can hang when TMPDIR is a long path
export TMPDIR=/tmp

rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish drc > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

python3 - "$work/logs/$stage" "$work/reports/$stage" <<'PYTHON'
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

logs, reports = Path(sys.argv[1]), Path(sys.argv[2])
route = json.loads((logs / "5_2_route.json").read_text())
final = json.loads((logs / "6_report.json").read_text())


def count(metrics, key):
    value = metrics[key]
    if type(value) is not int or value < 0:
        raise ValueError(f"{key} is {value!r}, not a count")
    return value


def slack(metrics, key):
    value = metrics[key]
    if type(value) not in (int, float) or not math.isfinite(value):
        raise ValueError(f"{key} is {value!r}, not a slack")
    return float(value)


# the density rules are met at chip level, by the fill of the layout that holds this block
density_rule = re.compile(r"Fil\.|^M\d\.j/k$")
items = ElementTree.parse(reports / "6_drc.lyrdb").getroot().find("items")
if items is None:
    raise ValueError("6_drc.lyrdb has no items list")
layout_errors = 0
density_errors = 0
for item in items.findall("item"):
    rule = (item.findtext("category") or "").strip("'")
    if not rule:
        raise ValueError("a DRC item names no rule")
    if density_rule.search(rule):
        density_errors += 1
    else:
        layout_errors += 1

corners = {}
for line in (reports / "6_corner_slack.rpt").read_text().splitlines():
    match = re.fullmatch(r"(\w+) setup (-?\d+\.\d+) hold (-?\d+\.\d+)", line)
    if not match:
        raise ValueError(f"unparsed line in 6_corner_slack.rpt: {line!r}")
    corners[match[1]] = (float(match[2]), float(match[3]))
if sorted(corners) != ["fast", "slow"]:
    raise ValueError(f"corners {sorted(corners)} in 6_corner_slack.rpt, not fast and slow")

violations = (
    count(route, "detailedroute__route__drc_errors")
    + count(route, "detailedroute__antenna__violating__nets")
    + count(final, "finish__timing__drv__max_slew")
    + count(final, "finish__timing__drv__max_cap")
    + count(final, "finish__timing__drv__max_fanout")
    + layout_errors
)
setup = slack(final, "finish__timing__setup__ws")
hold = slack(final, "finish__timing__hold__ws")
cells = count(final, "finish__design__instance__count")
area = slack(final, "finish__design__instance__area")

print(f"violations = {violations}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
for corner in ("slow", "fast"):
    print(f"setup_slack_{corner}_ns = {corners[corner][0]:.4f}")
    print(f"hold_slack_{corner}_ns = {corners[corner][1]:.4f}")
print(f"density_items = {density_errors}")
print(f"cells = {cells}")
print(f"cell_area_um2 = {area:.1f}")
PYTHON
