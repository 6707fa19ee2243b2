"""Violations, slack at each Liberty corner, cell count and core area of a finished flow run."""

import json
import re
import sys
from pathlib import Path

ROUTE = "5_2_route.json"
FINISH = "6_report.json"

VIOLATIONS = [
    (ROUTE, "detailedroute__route__drc_errors"),
    (ROUTE, "detailedroute__antenna__violating__nets"),
    (FINISH, "finish__timing__drv__setup_violation_count"),
    (FINISH, "finish__timing__drv__hold_violation_count"),
]
SLACKS = [(FINISH, "finish__timing__setup__ws"), (FINISH, "finish__timing__hold__ws")]
SIZE = {"cells": (FINISH, "finish__design__instance__count__stdcell"),
        "core_area_um2": (FINISH, "finish__design__core__area")}
CORNER_REPORT = "6_corner_slack.rpt"       # written by flow/corner_slack.tcl
FINISH_LOG = "6_report.log"


class ReportError(ValueError):
    pass


def metrics(folder):
    found = {}
    for name in (ROUTE, FINISH):
        paths = list(Path(folder).glob(f"logs/*/*/*/{name}"))
        if len(paths) != 1:
            raise ReportError(f"{len(paths)} copies of {name} under {folder}")
        try:
            found[name] = json.loads(paths[0].read_text())
        except ValueError as error:
            raise ReportError(f"{paths[0]}: {error}") from None
    return found


def value(found, file, key):
    try:
        return float(found[file][key])
    except (KeyError, TypeError, ValueError):
        raise ReportError(f"{file} has no number under {key}") from None


def figures(found):
    violations = sum(value(found, file, key) for file, key in VIOLATIONS)
    slack = min(value(found, file, key) for file, key in SLACKS)
    result = {"violations": int(violations), "slack_ns": slack}
    for name, (file, key) in SIZE.items():
        result[name] = value(found, file, key)
    return result


# SLACK AT EACH CORNER

def one_file(folder, pattern):
    paths = list(Path(folder).glob(pattern))
    if len(paths) != 1:
        raise ReportError(f"{len(paths)} copies of {pattern} under {folder}")
    try:
        return paths[0], paths[0].read_text()
    except OSError as error:
        raise ReportError(f"cannot read {paths[0]}: {error}") from None


def flow_corners(folder):
    """Liberty corners that the finish step of the flow read."""
    path, text = one_file(folder, f"logs/*/*/*/{FINISH_LOG}")
    corners = list(dict.fromkeys(re.findall(r"(?m)^read_liberty -corner (\S+) ", text)))
    if not corners:
        raise ReportError(f"{path} reads no Liberty corner")
    return corners


def corner_slacks(text, corners, where=CORNER_REPORT):
    """Worst setup and hold slack at each corner, from the slack_only tables of the corner report."""
    tables, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or re.fullmatch(r"-+", line.strip()) or words == ["Group", "Slack"]:
            continue
        if len(words) == 3 and words[0] == "corner" and words[2] in ("setup", "hold"):
            current = (words[1], words[2])
            if current in tables:
                raise ReportError(f"{where}:{number}: {words[1]} {words[2]} is reported twice")
            tables[current] = []
            continue
        try:
            if current is None or len(words) != 2:
                raise ValueError
            tables[current].append(float(words[1]))
        except ValueError:
            raise ReportError(f"{where}:{number}: cannot read '{line.strip()}'") from None

    result = {}
    for corner in corners:
        for check in ("setup", "hold"):
            if not tables.get((corner, check)):
                raise ReportError(f"{where} has no {check} slack at corner {corner}")
            result[f"{check}_slack_{corner}_ns"] = min(tables[(corner, check)])
    return result


def main():
    folder = sys.argv[1]
    try:
        result = figures(metrics(folder))
        path, text = one_file(folder, f"reports/*/*/*/{CORNER_REPORT}")
        result |= corner_slacks(text, flow_corners(folder), path)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
