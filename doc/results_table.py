#!/usr/bin/env python3
"""README results table from a finished signoff run: python3 doc/results_table.py [RUN_FOLDER]

Prints the table that the README's Results section holds, with the margin of each worst figure."""
import os
import re
import sys

LIMIT = re.compile(r"^(?:at least (?P<low>[-0-9.e]+))?(?:, )?(?:at most (?P<high>[-0-9.e]+))?$")


def margin(limit, worst):
    match = LIMIT.match(limit)
    if not match or not (match.group("low") or match.group("high")):
        raise SystemExit(f"unreadable limit: {limit!r}")
    low, high = match.group("low"), match.group("high")
    if low is not None and high is not None and float(low) == float(high):
        return "exact" if float(worst) == float(low) else f"{abs(float(worst) - float(low)):.4g}"
    distances = []
    if low is not None:
        distances.append(float(worst) - float(low))
    if high is not None:
        distances.append(float(high) - float(worst))
    return f"{min(distances):.4g}"


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "alfbiasref")
    path = os.path.join(run, "spec", "table.md")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"):
        raise SystemExit(f"{path}: not a signoff table")

    print("| Row | Limit | Worst | Where | Range over corners | Margin | Status |")
    print("|---|---|---|---|---|---|---|")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{path}: unreadable row {line!r}")
        row, limit, worst, unit, where, least, greatest, status = cells
        status = re.sub(r" on the schematic", "", status)
        if worst in ("", "not measured"):
            print(f"| {row} | {limit} {unit} | not measured | | | | {status} |")
            continue
        unit_text = f" {unit}" if unit else ""
        print(f"| {row} | {limit}{unit_text} | {worst}{unit_text} | {where} | {least} to {greatest} | "
              f"{margin(limit, worst)}{unit_text if margin(limit, worst) != 'exact' else ''} | {status} |")


if __name__ == "__main__":
    main()
