import json

import pytest

from taurx.flow_report import ReportError, figures, metrics


def write(folder, route, finish):
    logs = folder / "logs" / "sky130hd" / "taurx_cal" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(finish))


ROUTE = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
FINISH = {"finish__timing__drv__setup_violation_count": 0, "finish__timing__drv__hold_violation_count": 3,
          "finish__timing__setup__ws": 43.2, "finish__timing__hold__ws": 0.13}


def test_known_figures(tmp_path):
    write(tmp_path, ROUTE, FINISH)
    assert figures(metrics(tmp_path)) == {"violations": 6, "slack_ns": pytest.approx(0.13)}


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
