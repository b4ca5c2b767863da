#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep_record.py  corner-crossings table into doc/sweep.md
# ------------------------------------------------------------------------------
"""Generates doc/sweep.md: the spec/table.md of a signoff run of
signoff/sweep/crossings.toml, every row as it stands, under a header naming the
run, the date of its report and its verdict.

Usage: python3 tools/sweep_record.py RUN_DIR OUT.md RUN_COMMAND
"""

import datetime
import json
import sys
from pathlib import Path

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def load_table(path):
    """The table's lines, checked: the signoff header, its rule and at least one row."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or cells(lines[0]) != COLUMNS:
        raise ValueError(f"{path}: not a signoff spec table")
    if cells(lines[1]) != ["---"] * len(COLUMNS):
        raise ValueError(f"{path}: the header's rule is missing")
    for line in lines[2:]:
        row = cells(line)
        if row is None or len(row) != len(COLUMNS) or not row[0]:
            raise ValueError(f"{path}: garbled row: {line}")
    return lines


def load_report(path):
    """The run's configuration name, verdict and the report's date (its file time, UTC)."""
    path = Path(path)
    report = json.loads(path.read_text())
    if not isinstance(report, dict) or not report.get("name") or not report.get("verdict"):
        raise ValueError(f"{path}: no name or verdict")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report["name"], report["verdict"], stamp.date().isoformat()


def render(run_dir, command):
    run_dir = Path(run_dir)
    name, verdict, date = load_report(run_dir / "report.json")
    table = load_table(run_dir / "spec" / "table.md")
    status = [cells(line)[-1] for line in table[2:]]
    missed = sum(1 for cell in status if cell.startswith("missed"))
    unmeasured = sum(1 for cell in status if cell.startswith("not measured"))

    head = [
        "# Corner crossings",
        "",
        f"The table below is copied unchanged from `spec/table.md` of `{command}`",
        f"(configuration {name}, report of {date}). The run's verdict was SIGNOFF {verdict},",
        f"and of its {len(table) - 2} rows {missed} were missed and {unmeasured} not measured."
        " The crossings gate nothing: they",
        "are run once outside CI before the five sign-off corners count as closed.",
        "",
    ]
    return "\n".join(head + table) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    run_dir, out, command = argv[1:]
    try:
        text = render(run_dir, command)
    except (OSError, ValueError) as err:
        sys.exit(f"sweep_record: {err}")
    Path(out).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
