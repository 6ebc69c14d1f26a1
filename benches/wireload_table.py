#!/usr/bin/env python3
# =============================================================================
# wireload_table.py    Row figures at nominal and doubled wire load
# =============================================================================

import csv
import pathlib
import sys
import tomllib


def load_config(path):
    with open(path, "rb") as f:
        config = tomllib.load(f)
    rows = list(config.get("spec", []))
    include = config.get("include")
    if include:
        with open(include, "rb") as f:
            rows = list(tomllib.load(f).get("spec", [])) + rows
    return config, rows


def read_values(paths, corner):
    values = {}
    for path in paths:
        with open(path, newline="") as f:
            for record in csv.DictReader(f):
                # A run with --at names its corner as "tt cwire=3e-16".
                if record["where"].split()[0] == corner:
                    values[record["row"]] = float(record["value"])
    return values


# A jitter figure is an estimate, and an agree figure compares the model with
# the fitted loop on the schematic.
def source(row):
    bench, _, figure = row["figure"].partition(".")
    if bench == "model":
        return "estimate" if figure.startswith("jitter") else "model"
    if bench == "agree":
        return "model and schematic"
    return "schematic"


def margin(row, value):
    if "min" in row:
        return value - row["min"], row["min"]
    return row["max"] - value, row["max"]


def main():
    if len(sys.argv) < 6:
        sys.exit("usage: wireload_table.py CONFIG CORNER DOUBLED DOUBLED_DIR BASE_CSV...")
    config_path, corner, doubled, doubled_dir = sys.argv[1:5]
    config, rows = load_config(config_path)
    benches = {b["name"] for b in config.get("bench", []) if "cell" in b and "no_corners" not in b}

    base = read_values(sys.argv[5:], corner)
    doubled_files = sorted(pathlib.Path(doubled_dir).glob("*.csv"))
    if not doubled_files:
        sys.exit(f"no doubled-load results in {doubled_dir}")
    wide = read_values(doubled_files, corner)

    print(f"Rows at corner {corner} with cwire at 0.15 fF and at {float(doubled) * 1e15:.2g} fF. "
          "The source of a row is the schematic for a transistor bench, the loop model on the corner's "
          "characterisation from the schematic, or an estimate for the jitter, and an agree row compares "
          "the model with the fitted loop on the schematic. Margin is the distance to the limit, and its "
          "change is the doubled margin less the nominal, as a share of the limit (in the row's unit for "
          "a limit of 0).")
    print()
    print("| Row | Source | Limit | 0.15 fF | 0.3 fF | Margin 0.15 fF | Margin 0.3 fF | Change | Status at 0.3 fF |")
    print("|---|---|---|---|---|---|---|---|---|")
    missing = 0
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            continue
        corners = row.get("corners")
        if corners and corner not in corners:
            continue
        name = row["name"]
        limit_text = (f"at least {row['min']}" if "min" in row else f"at most {row['max']}")
        if name not in base or name not in wide:
            missing += 1
            print(f"| {name} | {source(row)} | {limit_text} | {base.get(name, 'none')} | {wide.get(name, 'none')} "
                  "| | | | not measured |")
            continue
        m0, limit = margin(row, base[name])
        m1, _ = margin(row, wide[name])
        change = f"{100 * (m1 - m0) / abs(limit):+.1f} %" if limit else f"{m1 - m0:+.4g}"
        status = "met" if m1 >= 0 else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        print(f"| {name} | {source(row)} | {limit_text} | {base[name]:.4g} | {wide[name]:.4g} | {m0:.4g} | {m1:.4g} "
              f"| {change} | {status} |")
    if missing:
        print()
        print(f"{missing} row(s) had no figure at one of the two loads.")


if __name__ == "__main__":
    main()
