#!/usr/bin/env python3
"""Prints the minutes of each build step and of each sign-off check."""
import json
import sys
from pathlib import Path


def main(steps_path, reports):
    steps = Path(steps_path)
    if not steps.is_file():
        print(f"minutes: {steps_path} is missing", file=sys.stderr)
        return 1
    print(f"{'step':32} {'minutes':>8}")
    for line in steps.read_text().splitlines():
        fields = line.split("\t")
        if len(fields) != 3:
            print(f"minutes: unreadable line in {steps_path}: {line!r}", file=sys.stderr)
            return 1
        name, minutes, status = fields
        mark = "" if status == "0" else f"  (exit {status})"
        print(f"{name:32} {float(minutes):8.2f}{mark}")
    for report_path in reports:
        report = Path(report_path)
        if not report.is_file():
            print(f"minutes: {report_path} is missing", file=sys.stderr)
            return 1
        data = json.loads(report.read_text())
        checks = data.get("checks")
        if not isinstance(checks, dict):
            print(f"minutes: {report_path} has no checks", file=sys.stderr)
            return 1
        print(f"\nsign-off {data.get('name', '?')}: {data.get('verdict', '?')}")
        for name, check in checks.items():
            seconds = check.get("seconds")
            if not isinstance(seconds, (int, float)):
                print(f"minutes: check {name} in {report_path} has no seconds", file=sys.stderr)
                return 1
            print(f"  {name:30} {seconds / 60:8.2f}  {check.get('status', '?')}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: minutes.py STEPS.tsv [REPORT.json ...]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2:]))
