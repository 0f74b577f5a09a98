#!/usr/bin/env python3
"""Time of one sign-off check"""

import json
import sys


class ReportError(Exception):
    pass


def check_seconds(path, check):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise ReportError(f"{path} is missing, so signoff has not run")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} is garbled: {error}")

    checks = report.get("checks") if isinstance(report, dict) else None
    entry = checks.get(check) if isinstance(checks, dict) else None
    if not isinstance(entry, dict):
        raise ReportError(f"{path} holds no check {check}")
    seconds = entry.get("seconds")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)):
        raise ReportError(f"{path} gives no time in seconds for {check}")
    return float(seconds)


def main(arguments):
    if len(arguments) != 2:
        print("usage: check_seconds.py REPORT CHECK", file=sys.stderr)
        return 2
    try:
        print(f"{check_seconds(*arguments):.1f}")
    except ReportError as error:
        print(f"check_seconds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
