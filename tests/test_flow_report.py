import json

import pytest

from taurx.flow_report import ReportError, corner_slacks, figures, flow_corners, metrics


def write(folder, route, finish):
    logs = folder / "logs" / "sky130hd" / "taurx_cal" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(finish))


ROUTE = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
FINISH = {"finish__timing__drv__setup_violation_count": 0, "finish__timing__drv__hold_violation_count": 3,
          "finish__timing__setup__ws": 43.2, "finish__timing__hold__ws": 0.13,
          "finish__design__instance__count__stdcell": 328, "finish__design__core__area": 5237.52}


def test_known_figures(tmp_path):
    write(tmp_path, ROUTE, FINISH)
    assert figures(metrics(tmp_path)) == {"violations": 6, "slack_ns": pytest.approx(0.13), "cells": 328,
                                          "core_area_um2": pytest.approx(5237.52)}


def test_worst_slack_in_either_order(tmp_path):
    write(tmp_path, ROUTE, FINISH | {"finish__timing__setup__ws": -0.4, "finish__timing__hold__ws": 2.0})
    assert figures(metrics(tmp_path))["slack_ns"] == pytest.approx(-0.4)


def test_missing_or_garbled(tmp_path):
    with pytest.raises(ReportError):
        metrics(tmp_path)
    broken = dict(FINISH)
    del broken["finish__timing__hold__ws"]
    write(tmp_path, ROUTE, broken)
    with pytest.raises(ReportError):
        figures(metrics(tmp_path))
    logs = tmp_path / "logs" / "sky130hd" / "taurx_cal" / "base"
    (logs / "6_report.json").write_text("{not json")
    with pytest.raises(ReportError):
        metrics(tmp_path)


# SLACK AT EACH CORNER

def table(corner, check, *rows):
    lines = [f"corner {corner} {check}", "Group                                   Slack", "-" * 45]
    return "\n".join(lines + [f"{group:<32}{slack:>13.3f}" for group, slack in rows]) + "\n\n"


REPORT = (table("slow", "setup", ("asynchronous", 95.397), ("clk", 43.14))
          + table("slow", "hold", ("asynchronous", 1.642), ("clk", 1.374))
          + table("fast", "setup", ("asynchronous", 94.831), ("clk", 43.998))
          + table("fast", "hold", ("asynchronous", 0.294), ("clk", 0.131)))


def test_slack_at_each_corner():
    assert corner_slacks(REPORT, ["slow", "fast"]) == {
        "setup_slack_slow_ns": pytest.approx(43.14), "hold_slack_slow_ns": pytest.approx(1.374),
        "setup_slack_fast_ns": pytest.approx(43.998), "hold_slack_fast_ns": pytest.approx(0.131)}


def test_corner_missing_or_garbled():
    with pytest.raises(ReportError, match="no setup slack at corner typical"):
        corner_slacks(REPORT, ["slow", "fast", "typical"])
    with pytest.raises(ReportError, match="no hold slack at corner fast"):
        corner_slacks(REPORT.split("corner fast hold")[0] + table("fast", "hold"), ["fast"])
    with pytest.raises(ReportError, match="cannot read"):
        corner_slacks(REPORT.replace("43.140", "43.14O"), ["slow"])
    with pytest.raises(ReportError, match="cannot read"):
        corner_slacks("Error: something\n" + REPORT, ["slow"])
    with pytest.raises(ReportError, match="twice"):
        corner_slacks(REPORT + table("slow", "setup", ("clk", 1.0)), ["slow"])


def test_corners_of_the_flow(tmp_path):
    logs = tmp_path / "logs" / "sky130hd" / "taurx_cal" / "base"
    logs.mkdir(parents=True)
    with pytest.raises(ReportError):
        flow_corners(tmp_path)
    (logs / "6_report.log").write_text("read_liberty -corner slow a.lib\nread_liberty -corner fast b.lib\n"
                                       "read_liberty -corner slow a.lib\n")
    assert flow_corners(tmp_path) == ["slow", "fast"]
    (logs / "6_report.log").write_text("read_db 6_final.odb\n")
    with pytest.raises(ReportError):
        flow_corners(tmp_path)
