#!/usr/bin/env python3
"""Write the time of each sign-off check and of the whole run to a CSV file."""
import json
import sys


def read_times(report_path, time_path):
    with open(report_path) as handle:
        report = json.load(handle)
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise ValueError(f"{report_path}: no checks in the report")

    rows = []
    for name, check in checks.items():
        seconds = check.get("seconds")
        if not isinstance(seconds, (int, float)):
            raise ValueError(f"{report_path}: check {name} has no time")
        rows.append((f"check:{name}", "wall", float(seconds)))

    with open(time_path) as handle:
        fields = handle.read().split()
    if len(fields) < 3:
        raise ValueError(f"{time_path}: expected wall, user and system seconds")
    wall, user, system = (float(field) for field in fields[-3:])
    rows.append(("signoff", "wall", wall))
    rows.append(("signoff", "cpu", user + system))
    return report.get("verdict", ""), rows


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: runtimes.py REPORT.json TIME_FILE OUT.csv\n")
        return 2
    try:
        verdict, rows = read_times(argv[1], argv[2])
    except (OSError, ValueError) as error:
        sys.stderr.write(f"runtimes.py: {error}\n")
        return 1
    with open(argv[3], "w") as handle:
        handle.write(f"# made by scripts/runtimes.py from {argv[1]} (verdict {verdict})\n")
        handle.write("item,kind,seconds\n")
        for item, kind, seconds in rows:
            handle.write(f"{item},{kind},{seconds:.1f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
