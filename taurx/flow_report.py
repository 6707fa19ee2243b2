"""Violations and worst slack of a finished stock-flow run, from its metric files."""

import json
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
    return {"violations": int(violations), "slack_ns": slack}


def main():
    try:
        result = figures(metrics(sys.argv[1]))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
