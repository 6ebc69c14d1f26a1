#!/usr/bin/env python3
# =============================================================================
# main_job.py    Ring and loop benches at tt, then the plots
# =============================================================================
"""usage: main_job.py CONFIG OUT_DIR"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt"
BENCHES = {
    "ring": {"RING_JOBS": "4"},
    "loop": {"LOOP_JOBS": "2", "LOOP_FULL": "0"},
}
PLOTS = ("tuning", "lock")
ROW = re.compile(r"row (\S+), (met|missed|not measured|measured)(?: on the schematic)?: (.*)")


def say(message):
    print(message, flush=True)


def run_folder(bench):
    return ROOT / "build" / "signoff" / f"bobriq.sim.{bench}" / "spec" / bench / CORNER


# ---- CPU time of each ngspice run --------------------------------------------
# The kernel keeps no record of a process once its parent has reaped it, so each
# ngspice process under a bench is read from /proc while it runs, and its last
# reading is printed when it is gone. The known processes are read five times a
# second and the whole process table once a second, so a figure can fall short
# by at most the CPU time of its last fifth of a second, and a run that ends
# within a second of its start can go unseen. The benches' runs take longer.
TICKS = os.sysconf("SC_CLK_TCK")
POLL_S = 0.2
SCAN_EVERY = 5


def read_stat(pid):
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    fields = text[text.rindex(")") + 2:].split()
    return {
        "name": text[text.index("(") + 1:text.rindex(")")], "parent": int(fields[1]), "start": fields[19],
        "cpu_s": (int(fields[11]) + int(fields[12])) / TICKS,
    }


def processes():
    table = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit() and (info := read_stat(entry.name)):
            table[int(entry.name)] = info
    return table


def descendants(table, roots):
    children = {}
    for pid, info in table.items():
        children.setdefault(info["parent"], []).append(pid)
    found, todo = [], list(roots)
    while todo:
        pid = todo.pop()
        for child in children.get(pid, []):
            found.append(child)
            todo.append(child)
    return found


def simulation_label(pid, bench):
    try:
        folder = Path(os.readlink(f"/proc/{pid}/cwd"))
        words = Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0")
    except OSError:
        return f"{bench} ngspice {pid}"
    deck = next((Path(word.decode()).name for word in words[1:] if word and not word.startswith(b"-")), "")
    try:
        place = folder.relative_to(run_folder(bench)).as_posix()
    except ValueError:
        place = folder.name
    return f"{bench} " + "/".join(part for part in (place if place != "." else "", deck) if part)


class Watch:
    def __init__(self, started):
        self.started = started
        self.live = {}
        self.ended = {bench: [] for bench in BENCHES}

    def scan(self, runs):
        table = processes()
        for bench, process in runs.items():
            for pid in descendants(table, [process.pid]):
                info = table[pid]
                key = (pid, info["start"])
                if info["name"] == "ngspice" and key not in self.live:
                    self.live[key] = {"bench": bench, "label": simulation_label(pid, bench), "cpu_s": info["cpu_s"]}

    def read(self):
        for key in list(self.live):
            info = read_stat(key[0])
            if info is None or info["start"] != key[1]:
                self.end(key)
            else:
                self.live[key]["cpu_s"] = info["cpu_s"]

    def end(self, key):
        run = self.live.pop(key)
        self.ended[run["bench"]].append(run["cpu_s"])
        minutes, seconds = divmod(int(time.monotonic() - self.started), 60)
        say(f"{minutes:3d}:{seconds:02d}  {run['label']:<44s} {run['cpu_s']:8.1f} CPU-s")


# ---- outcome of each bench ---------------------------------------------------
def table_statuses(folder):
    table = folder.parent.parent / "table.md"
    if not table.is_file():
        return None
    statuses = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            return None
        statuses.append(cells[7])
    return statuses


def bench_cpu(folder):
    log = folder / "command.log"
    if not log.is_file():
        return None
    values = re.findall(r"(?m)^cpu_s = (\S+)$", log.read_text(errors="replace"))
    return values[-1] if values else None


def judge(bench, status, output):
    lines = output.read_text(errors="replace").splitlines() if output.is_file() else []
    rows, faults, missed = [], [], []
    for line in lines:
        if line.startswith("row "):
            match = ROW.fullmatch(line)
            if not match:
                faults.append(f"cannot read the line '{line}'")
                continue
            rows.append(match.groups())
    if not any(line.startswith("Not a sign-off.") for line in lines):
        faults.append("signoff sim did not reach its closing line")
    if not rows:
        faults.append("signoff sim printed no row")
    statuses = table_statuses(run_folder(bench))
    if statuses is None or len(statuses) != len(rows):
        faults.append("the run's table.md is missing or does not match the rows printed")
        statuses = None
    for index, (name, word, text) in enumerate(rows):
        table_status = statuses[index] if statuses else ""
        if statuses and not table_status.startswith(word):
            faults.append(f"row {name} is {word} in the output and {table_status} in table.md")
        if word == "not measured":
            faults.append(f"row {name} was not measured: {text}")
        elif word == "missed":
            stretch = " (stretch row, gates nothing)" if table_status.endswith("(stretch)") else ""
            missed.append((name, text + stretch, not stretch))
    binding = [name for name, _, gates in missed if gates]
    if status not in (0, 1):
        faults.append(f"signoff sim exited with {status}")
    elif status == 1 and not binding and not faults:
        faults.append("signoff sim exited with 1, but no row was missed")
    elif status == 0 and binding:
        faults.append(f"signoff sim exited with 0, but {', '.join(binding)} missed")
    if faults:
        faults += [f"  {line}" for line in lines if line.startswith(f"{bench} ")]
    return missed, faults


# ---- benches -----------------------------------------------------------------
def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    config, out = sys.argv[1], Path(sys.argv[2])
    if shutil.which("signoff") is None:
        sys.exit("make plots: signoff not found")
    logs = Path("build") / "plots"
    (ROOT / logs).mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    stamp = time.time()

    runs = {}
    for bench, settings in BENCHES.items():
        environment = os.environ | settings | {"BOBRIQ_RATIO": "20"}
        with open(ROOT / logs / f"{bench}.out", "w") as stream:
            runs[bench] = subprocess.Popen(["signoff", "sim", config, bench, "--corner", CORNER], cwd=ROOT,
                                           env=environment, stdout=stream, stderr=subprocess.STDOUT)
    say(f"make plots: ring and loop benches at {CORNER}, N = 20; each line is one ngspice run as it ends, "
        f"with its CPU time as last read from /proc")

    watch, count = Watch(started), 0
    while any(process.poll() is None for process in runs.values()):
        if count % SCAN_EVERY == 0:
            watch.scan(runs)
        watch.read()
        time.sleep(POLL_S)
        count += 1
    watch.read()

    failed = False
    for bench, process in runs.items():
        folder = run_folder(bench)
        missed, faults = judge(bench, process.returncode, ROOT / logs / f"{bench}.out")
        cpu = bench_cpu(folder)
        spent = watch.ended[bench]
        say(f"{bench} bench at {CORNER}: cpu_s {cpu or 'not printed'} for the bench's processes, "
            f"{sum(spent):.1f} CPU-s read over {len(spent)} ngspice runs")
        for name, text, _ in missed:
            say(f"  missed row {name}: {text}")
        if cpu is None:
            faults.append(f"the bench printed no cpu_s in {folder.relative_to(ROOT) / 'command.log'}")
        if faults:
            failed = True
            say(f"{bench} bench failed (see {logs / (bench + '.out')}):")
            for fault in faults:
                say(f"  {fault}")
    if failed:
        sys.exit(1)

    # ---- plots -------------------------------------------------------------------
    draw = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "make_plots.py"),
                           str(run_folder("ring")), str(run_folder("loop")), str(out)])
    if draw.returncode != 0:
        sys.exit("make plots: the plots could not be drawn from the runs")
    stale = [f"{name}_{CORNER}.png" for name in PLOTS
             if not (out / f"{name}_{CORNER}.png").is_file() or (out / f"{name}_{CORNER}.png").stat().st_mtime < stamp]
    if stale:
        sys.exit(f"make plots: {', '.join(stale)} not drawn")
    say(f"make plots: {', '.join(f'{name}_{CORNER}.png' for name in PLOTS)} drawn in {out}")


if __name__ == "__main__":
    main()
