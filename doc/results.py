#!/usr/bin/env python3
# =============================================================================
# results.py    Result tables for README and datasheet from a run
# =============================================================================
"""usage: results.py RUN_DIR RUN_NAME FILE...

RUN_DIR is the signoff output folder of a whole run (build/signoff/bobriq).
Each FILE has its tables rewritten between the marker lines
'<!-- results: rows -->' or '<!-- results: benches -->' and '<!-- end -->'.
"""

import csv
import json
import re
import sys
from pathlib import Path

SIGNOFF = Path(__file__).resolve().parents[1] / "signoff"
LIMITS = SIGNOFF / "bobriq.limits.toml"
CONFIG = SIGNOFF / "bobriq.toml"
VALUE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
CORNERS = ("tt", "ss", "ff")


def fail(message):
    sys.exit(f"results: {message}")


# ---- limits ------------------------------------------------------------------
# The locked rows come first, then the project's own rows from the
# configuration, in file order.
def limits():
    rows = spec_rows(LIMITS)
    rows.update(spec_rows(CONFIG))
    return rows


def spec_rows(path):
    rows, row = {}, None
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("["):
            row = {} if line == "[[spec]]" else None
            continue
        match = re.match(r'(\w+)\s*=\s*(.+)$', line)
        if row is None or not match:
            continue
        key, value = match.groups()
        row[key] = value.strip().strip('"')
        if key == "name":
            rows[row["name"]] = row
    return rows


def row_corners(row):
    return re.findall(r'"(\w+)"', row["corners"]) if "corners" in row else CORNERS


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']}")
    if "max" in row:
        parts.append(f"≤ {row['max']}")
    return " ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


# ---- tables ------------------------------------------------------------------
def rows_table(run, name):
    values = run / "spec" / "values.csv"
    report = run / "report.json"
    if not values.is_file() or not report.is_file():
        fail(f"{run} holds no values.csv or report.json")
    items = json.loads(report.read_text())["checks"]["spec"]["items"]
    status = {item["name"]: "open (pending)" if item.get("pending") else item["status"] for item in items}
    found = {}
    with open(values, newline="") as stream:
        for entry in csv.DictReader(stream):
            found.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])

    # A row with one failed corner has no entry in values.csv, so its other
    # corners are read from the bench logs.
    for row_name, row in limits().items():
        bench, _, figure = row["figure"].partition(".")
        for corner in row_corners(row):
            printed = figures(run / "spec" / bench / corner / "command.log")
            if figure in printed and corner not in found.get(row_name, {}):
                found.setdefault(row_name, {})[corner] = float(printed[figure])
    lines = [f"The table below gives every row of the specification from {name}. Every figure is from the schematic "
             "(no layout is drawn). A blank cell is a corner that the run could not measure or a row with no bench "
             "yet, for the reason in signoff/pending, and n/a a corner at which the row is not taken. A figure of a row "
             "with a failed corner is read from its bench log.", "",
             "| Row | Limit | tt | ss | ff | Status |", "|---|---|---|---|---|---|"]
    for row_name, row in limits().items():
        cells = [f"{found[row_name][corner]:.4g}" if corner in found.get(row_name, {}) else
                 "" if corner in row_corners(row) else "n/a" for corner in CORNERS]
        stretch = row.get("stretch") == "true"
        verdict = status.get(row_name, "stretch, printed only" if stretch else "not run")
        lines.append(f"| {row_name} | {bound(row)} | " + " | ".join(cells) + f" | {verdict} |")
    return lines


def figures(log):
    if not log.is_file():
        return {}
    return dict(VALUE.match(line).groups() for line in log.read_text().splitlines() if VALUE.match(line))


def benches_table(run, name):
    lines = [f"The table below gives the CPU time of each bench at each corner from {name}, summed from the "
             "ngspice logs of the bench's own runs.", "", "| Bench | tt (s) | ss (s) | ff (s) |", "|---|---|---|---|"]
    # A bench with no corners runs once and is printed under tt.
    totals = dict.fromkeys(CORNERS, 0.0)
    for bench in benches():
        cells = []
        for corner in CORNERS:
            cpu = figures(run / "spec" / bench / corner / "command.log").get("cpu_s", "")
            cells.append(cpu)
            if cpu:
                totals[corner] += float(cpu)
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    lines.append("| total | " + " | ".join(f"{totals[corner]:.1f}" for corner in CORNERS) + " |")
    lines += ["", f"The whole run sums to {sum(totals.values()):.0f} CPU-s."]
    return lines


def benches():
    names = re.findall(r'^\[\[bench\]\]\s*\nname\s*=\s*"(\w+)"', CONFIG.read_text(), re.M)
    if not names:
        fail(f"no bench found in {CONFIG}")
    return names


def rewrite(path, tables):
    text = path.read_text()
    for marker, lines in tables.items():
        pattern = re.compile(rf"(<!-- results: {marker} -->\n).*?(<!-- end -->)", re.S)
        if not pattern.search(text):
            continue
        text = pattern.sub(lambda match: match.group(1) + "\n".join(lines) + "\n" + match.group(2), text)
    path.write_text(text)


def main():
    if len(sys.argv) < 4:
        fail(__doc__.strip().splitlines()[0])
    run, name = Path(sys.argv[1]), sys.argv[2]
    tables = {"rows": rows_table(run, name), "benches": benches_table(run, name)}
    for path in map(Path, sys.argv[3:]):
        rewrite(path, tables)


if __name__ == "__main__":
    main()
