import json
import os
import sys
import xml.etree.ElementTree as ElementTree

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures  # noqa: E402

DRC_ITEM = """  <item>
   <tags/>
   <category>'{rule}'</category>
   <cell>ldo_ctrl</cell>
   <values>
    <value>box: (0,0;1,1)</value>
   </values>
  </item>
"""


def route_metrics(**changes):
    metrics = {
        "detailedroute__route__drc_errors": 1,
        "detailedroute__antenna__violating__nets": 2,
    }
    metrics.update(changes)
    return metrics


def final_metrics(**changes):
    metrics = {
        "finish__timing__drv__max_slew": 4,
        "finish__timing__drv__max_cap": 8,
        "finish__timing__drv__max_fanout": 16,
        "finish__timing__setup__ws": -1.25,
        "finish__timing__hold__ws": 0.0625,
        "finish__design__instance__count": 1485,
        "finish__design__instance__area": 18710.1,
    }
    metrics.update(changes)
    return metrics


def write_run(folder, route=None, final=None, rules=None, slack=None):
    logs = folder / "logs"
    reports = folder / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps(route or route_metrics()))
    (logs / "6_report.json").write_text(json.dumps(final or final_metrics()))
    if rules is None:
        rules = ["M2.b", "V1.a", "M1.b", "M2.b", "Cnt.a", "M3.j/k", "AFil.g/g1", "M4Fil.h/k"]
    items = "".join(DRC_ITEM.format(rule=rule) for rule in rules)
    (reports / "6_drc.lyrdb").write_text(
        f'<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <items>\n{items} </items>\n</report-database>\n'
    )
    if slack is None:
        slack = "slow setup -1.2500 hold 0.3000\nfast setup 0.7500 hold 0.0625\n"
    (reports / "6_corner_slack.rpt").write_text(slack)
    return logs, reports


def test_known_answer(tmp_path):
    figures = flow_figures.figures(*write_run(tmp_path))
    # 1 + 2 + 4 + 8 + 16 from the metrics and five layout items, so a missed or doubled term shows
    assert figures["violations"] == 36
    assert figures["density_items"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(-1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.0625)
    assert figures["setup_slack_slow_ns"] == pytest.approx(-1.25)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.75)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0625)
    assert figures["cells"] == 1485


def test_clean_run_has_no_violations(tmp_path):
    route = route_metrics(detailedroute__route__drc_errors=0, detailedroute__antenna__violating__nets=0)
    final = final_metrics(
        finish__timing__drv__max_slew=0, finish__timing__drv__max_cap=0, finish__timing__drv__max_fanout=0
    )
    figures = flow_figures.figures(*write_run(tmp_path, route, final, rules=["M1.j/k", "GFil.g"]))
    assert figures["violations"] == 0
    assert figures["density_items"] == 2


def test_corners_in_either_order(tmp_path):
    slack = "fast setup 0.7500 hold 0.0625\nslow setup -1.2500 hold 0.3000\n"
    figures = flow_figures.figures(*write_run(tmp_path, slack=slack))
    assert figures["setup_slack_slow_ns"] == pytest.approx(-1.25)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0625)


@pytest.mark.parametrize("name", ["logs/5_2_route.json", "logs/6_report.json", "reports/6_drc.lyrdb",
                                  "reports/6_corner_slack.rpt"])
def test_missing_report_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FileNotFoundError):
        flow_figures.figures(tmp_path / "logs", tmp_path / "reports")


@pytest.mark.parametrize("change", [
    {"finish__timing__setup__ws": "-1.25"},
    {"finish__timing__setup__ws": None},
    {"finish__timing__hold__ws": True},
    {"finish__timing__drv__max_slew": -1},
    {"finish__timing__drv__max_cap": 1.5},
])
def test_garbled_metric_fails(tmp_path, change):
    with pytest.raises(ValueError):
        flow_figures.figures(*write_run(tmp_path, final=final_metrics(**change)))


def test_missing_metric_fails(tmp_path):
    final = final_metrics()
    del final["finish__timing__hold__ws"]
    with pytest.raises(KeyError):
        flow_figures.figures(*write_run(tmp_path, final=final))


@pytest.mark.parametrize("slack", [
    "slow setup -1.2500 hold 0.3000\n",
    "slow setup -1.2500 hold 0.3000\nfast setup nan hold 0.0625\n",
    "slow setup -1.2500 hold 0.3000\nfast setup 0.7500\n",
    "",
])
def test_garbled_corner_report_fails(tmp_path, slack):
    with pytest.raises(ValueError):
        flow_figures.figures(*write_run(tmp_path, slack=slack))


def test_unreadable_drc_report_fails(tmp_path):
    logs, reports = write_run(tmp_path)
    (reports / "6_drc.lyrdb").write_text("DRC not supported on this platform\n")
    with pytest.raises(ElementTree.ParseError):
        flow_figures.figures(logs, reports)


def test_drc_item_without_rule_fails(tmp_path):
    with pytest.raises(ValueError):
        flow_figures.figures(*write_run(tmp_path, rules=["M1.b", ""]))
