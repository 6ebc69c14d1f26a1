#!/usr/bin/env python3
# =============================================================================
# crossings_table.py    Row figures and misses at the corner crossings
# =============================================================================

import csv
import pathlib
import re
import sys
import tomllib

ERROR_WORDS = re.compile(r"error|fail|stop|cannot|missing|not |no ", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def load_rows(config_path):
    with open(config_path, "rb") as f:
        config = tomllib.load(f)
    rows = []
    include = config.get("include")
    if include:
        with open(include, "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    return rows + config.get("spec", [])


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


class Run:
    def __init__(self, folder, bench):
        self.bench = bench
        self.out = folder / f"{bench}.out"
        status_file = folder / f"{bench}.status"
        self.status = status_file.read_text().strip() if status_file.exists() else "not run"
        self.values = {}
        values_csv = folder / bench / "spec" / "values.csv"
        if values_csv.exists():
            with open(values_csv, newline="") as f:
                for record in csv.DictReader(f):
                    value = number(record.get("value"))
                    if value is not None:
                        self.values[record["row"]] = value
        self.printed = {}
        # command.log of a command bench, run.log of a deck
        logs = sorted((folder / bench / "spec" / bench).glob("*/command.log")) or \
            sorted((folder / bench / "spec" / bench).glob("*/run.log"))
        self.log = logs[0] if logs else None
        if self.log:
            for line in self.log.read_text(errors="replace").splitlines():
                match = PRINTED.match(line)
                if match:
                    self.printed[match.group(1)] = float(match.group(2))
        self.cpu_s = self.printed.get("cpu_s")
        if self.cpu_s is None and self.out.exists():
            found = re.findall(r"cpu_s=([0-9.]+)", self.out.read_text(errors="replace"))
            self.cpu_s = float(found[-1]) if found else None

    def figure(self, row):
        if row["name"] in self.values:
            return self.values[row["name"]]
        return self.printed.get(row["figure"].split(".", 1)[1])

    # A figure that signoff did not judge, because the bench failed after
    # printing it, is shown but never passes.
    def judged(self, row):
        return row["name"] in self.values

    def reason(self):
        if self.out.exists():
            said = [l.split("gave no value: ", 1)[-1].strip() for l in self.out.read_text(errors="replace").splitlines()
                    if "exited with" in l or "not measured" in l]
            if said:
                return said[0]
        lines = []
        for path in (self.log, self.out):
            if path and path.exists():
                lines = [l.strip() for l in path.read_text(errors="replace").splitlines() if l.strip()]
                picked = [l for l in lines if ERROR_WORDS.search(l)]
                if picked:
                    return " / ".join(picked[-3:])
        return " / ".join(lines[-3:]) if lines else "no log"


def limit_text(row):
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def margin(row, value):
    return value - row["min"] if "min" in row else row["max"] - value


def cell(text):
    return str(text).replace("|", "\\|")


def main():
    if len(sys.argv) < 5:
        sys.exit("usage: crossings_table.py CONFIG OUTDIR \"BENCHES\" NAME=ARGS...")
    config_path, out = sys.argv[1], pathlib.Path(sys.argv[2])
    benches = sys.argv[3].split()
    crossings = [entry.split("=", 1) for entry in sys.argv[4:]]
    rows = [r for r in load_rows(config_path) if r["figure"].split(".")[0] in benches]

    runs = {(name, bench): Run(out / name, bench) for name, _ in crossings for bench in benches}
    failed = {}
    for (name, bench), run in runs.items():
        own = [r for r in rows if r["figure"].startswith(bench + ".")]
        unmeasured = [r["name"] for r in own if not run.judged(r)]
        if run.status == "not run":
            failed[name, bench] = ("not run", "no status was written")
        elif run.out.exists() and "exited with" in run.out.read_text(errors="replace"):
            failed[name, bench] = ("bench failed", run.reason())
        elif unmeasured:
            failed[name, bench] = ("not measured: " + ", ".join(unmeasured), run.reason())
        elif not own and run.status != "0":
            # with no row to miss, a non-zero exit is a failed run
            failed[name, bench] = ("bench failed", run.reason())

    print("Block benches at the corner crossings (schematic), each run by signoff sim with the")
    print("arguments below. A row with no figure is a miss.")
    print()
    print("| Crossing | Arguments | Bench | Exit | cpu_s | Result |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for name, args in crossings:
        for bench in benches:
            run = runs[name, bench]
            total += run.cpu_s or 0
            cpu = f"{run.cpu_s:.1f}" if run.cpu_s is not None else "none"
            result = failed[name, bench][0] if (name, bench) in failed else "complete"
            print(f"| {name} | `{args.strip()}` | {bench} | {run.status} | {cpu} | {result} |")
    print()
    print(f"Total cpu_s: {total:.0f}")

    misses = 0
    print()
    print("| Crossing | Row | Limit | Figure | Unit | Margin | Status |")
    print("|---|---|---|---|---|---|---|")
    for name, _ in crossings:
        for row in rows:
            bench = row["figure"].split(".")[0]
            value = runs[name, bench].figure(row)
            unit = row.get("unit", "")
            stretch = " (stretch)" if row.get("stretch") else ""
            if value is None:
                misses += 0 if stretch else 1
                print(f"| {name} | {row['name']} | {limit_text(row)} | none | {unit} | | MISS{stretch} |")
                continue
            slack = margin(row, value)
            status = "pass" if slack >= 0 else "MISS"
            if not runs[name, bench].judged(row):
                status = "MISS, from the log of a failed run"
            if status != "pass" and not stretch:
                misses += 1
            print(f"| {name} | {row['name']} | {limit_text(row)} | {value:.4g} | {unit} | {slack:.4g} "
                  f"| {status}{stretch} |")

    print()
    print("The same rows side by side, each as figure (margin), with a miss marked.")
    print()
    print("| Row | Limit | Unit | " + " | ".join(name for name, _ in crossings) + " |")
    print("|---|---|---|" + "---|" * len(crossings))
    for row in rows:
        bench = row["figure"].split(".")[0]
        cells = []
        for name, _ in crossings:
            value = runs[name, bench].figure(row)
            if value is None:
                cells.append("none, MISS")
                continue
            slack = margin(row, value)
            missed = slack < 0 or not runs[name, bench].judged(row)
            cells.append(f"{value:.4g} ({slack:.4g})" + (", MISS" if missed else ""))
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {label} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")

    if failed:
        print()
        print("| Crossing | Bench | Reason |")
        print("|---|---|---|")
        for (name, bench), (_, reason) in failed.items():
            print(f"| {name} | {bench} | {cell(reason)} |")
    print()
    print(f"Misses: {misses}. Bench runs failed or incomplete: {len(failed)}.")


if __name__ == "__main__":
    main()
