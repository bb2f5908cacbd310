#!/usr/bin/env python3
# Crossed corner summary

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

# Bench, figure, the end of its range that counts, and the column heading
COLUMNS = [
    ("startup", "loop_gain", "least", "loop gain"),
    ("bias", "tau_ns", "most", "tau ns"),
    ("osc", "swing_vppd", "least", "swing V"),
    ("osc", "idd_ma", "most", "idd mA"),
    ("osc", "amp_code0_1v5_v", "most", "amp V"),
    ("osc", "varactor_ox_v", "most", "oxide V"),
    ("powerdown", "idd_ua", "most", "pd uA"),
    ("tuning", "margin_mhz", "least", "margin MHz"),
    ("wake", "ready_amp_pct", "least", "ready %"),
    ("wake", "settle_ns", "most", "settle ns"),
]

# The design keeps these below their maxima, which no specification row holds
AIMS = {
    "amp_code0_1v5_v": 0.45,
    "varactor_ox_v": 1.95,
}

NUMBER = r"[-+]?(?:\d+(?:\.\d+)?|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?")
ROW = re.compile(r"^row (\w+), ([^:]+):(.*)$")


def read_config(path, root):
    """Corners and row figures of a configuration and every file that it includes."""
    data = tomllib.loads((root / path).read_text())
    corners, rows = {}, {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(included, root)
        corners.update(more_corners)
        rows.update(more_rows)
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec["figure"]
    return corners, rows


def read_run(log_path):
    """Figures as (least, most) and row verdicts from the output of one signoff sim."""
    figures, verdicts = {}, []
    text = log_path.read_text(errors="replace")
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            verdicts.append((row.group(1), row.group(2).strip(), line))
        elif ": " in line and not figures:
            head, tail = line.split(": ", 1)
            if " " in head and FIGURE.search(tail):
                for name, low, high in FIGURE.findall(tail):
                    figures[name] = (float(low), float(high or low))
    return figures, verdicts


def describe(corner):
    """Process, supply, temperature and passives of a corner."""
    passives = corner.get("res", "typical")
    return f"{corner['process']} {corner['vdd']} V {corner['temp']} C rc {passives}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("folder")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    args = parser.parse_args(argv)

    root = Path.cwd()
    folder = Path(args.folder)
    corners, rows = read_config(args.config, root)
    benches = args.benches.split()
    names = args.corners.split()

    # Collect every run that was asked for
    cells, notes = {}, []
    errors = misses = 0
    for name in names:
        for bench in benches:
            log_path = folder / f"{bench}-{name}.log"
            exit_path = folder / f"{bench}-{name}.exit"
            if not log_path.is_file() or not exit_path.is_file():
                notes.append(f"ERROR {bench} at {name}: no output")
                errors += 1
                continue
            status = exit_path.read_text().strip()
            figures, verdicts = read_run(log_path)
            if not figures or status not in ("0", "1"):
                notes.append(f"ERROR {bench} at {name}: exit {status}, see {log_path}")
                errors += 1
                continue

            # Mark the rows that signoff reports as missed
            flagged = set()
            for row, verdict, line in verdicts:
                if not verdict.startswith("met"):
                    flagged.add(rows.get(row))
                    notes.append(f"MISS {bench} at {name}: {line}")
                    misses += 1
            if status == "1" and not flagged:
                notes.append(f"ERROR {bench} at {name}: exit 1 with no missed row, see {log_path}")
                errors += 1

            # Mark the design aims
            for column_bench, figure, end, _ in COLUMNS:
                if column_bench != bench:
                    continue
                if figure not in figures:
                    notes.append(f"ERROR {bench} at {name}: {figure} not printed")
                    errors += 1
                    continue
                value = figures[figure][0 if end == "least" else 1]
                if math.isnan(value):
                    notes.append(f"ERROR {bench} at {name}: {figure} is not a number")
                    errors += 1
                    continue
                mark = ""
                if figure in flagged:
                    mark = " !"
                if figure in AIMS and value > AIMS[figure]:
                    mark = " !"
                    notes.append(f"AIM {bench} at {name}: {figure} {value:.5g} (at most {AIMS[figure]})")
                    misses += 1
                cells[(name, figure)] = f"{value:.5g}{mark}"

    # Print the table
    shown = [column for column in COLUMNS if column[0] in benches]
    header = ["corner", "conditions"] + [column[3] for column in shown]
    lines = [header]
    for name in names:
        conditions = describe(corners[name]) if name in corners else "unknown"
        lines.append([name, conditions] + [cells.get((name, column[1]), "-") for column in shown])
    widths = [max(len(line[index]) for line in lines) for index in range(len(header))]
    print()
    for line in lines:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
    print()
    for note in notes:
        print(note)
    print(f"{len(names) * len(benches)} runs, {misses} misses, {errors} errors")
    return 1 if errors or misses else 0


if __name__ == "__main__":
    sys.exit(main())
