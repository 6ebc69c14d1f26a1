#!/usr/bin/env python3
# =============================================================================
# make_plots.py    Tuning and lock plots from bench runs
# =============================================================================
"""usage: make_plots.py RING_RUN_DIR LOOP_RUN_DIR OUT_DIR [AGREE_RUN_DIR]

RING_RUN_DIR holds ring_table.txt from the ring bench and LOOP_RUN_DIR
loop_wave.txt (run 1) from the loop bench. AGREE_RUN_DIR, when given, holds
tie_corrections.txt (the whole transistor loop and the fitted loop after a
20 ps reference step) from the agree bench. All are at one corner.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
MEASURE = ROOT / "build" / "model" / "bobriq-measure"


def fail(message):
    sys.exit(f"make_plots: {message}")


# ---- tuning curves -----------------------------------------------------------
def tuning(run, out, corner):
    table = run / "ring_table.txt"
    if not table.is_file():
        fail(f"missing {table}")
    vdd = float(corner["vdd"])
    vctrl = [0.15, vdd / 2, vdd - 0.15]
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=110)
    rows = 0
    for line in table.read_text().splitlines():
        words = line.split()
        if len(words) != 5 or words[0] != "band":
            fail(f"{table}: cannot read '{line}'")
        band, freqs = int(words[1]), [float(word) for word in words[2:]]
        axes.plot(vctrl, freqs, marker="o", markersize=2.5, linewidth=1.0, color=plt.cm.viridis(band / 15),
                  label=str(band) if band in (0, 15) else None)
        rows += 1
    if rows != 16:
        fail(f"{table}: {rows} bands instead of 16")
    axes.axhspan(4.0, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_i frequency (GHz)")
    axes.set_title(f"Ring tuning, 16 bands, {corner['name']} (schematic, ring bench)", fontsize=9)
    axes.legend(title="band", fontsize=7, title_fontsize=7)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / f"tuning_{corner['name']}.png")


# ---- lock transient ----------------------------------------------------------
def columns(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    return {name: [row[index] for row in data] for index, name in enumerate(names)}


def edges(path, signal, level):
    result = subprocess.run([str(MEASURE), "edges", str(path), "--signal", signal, "--level", str(level)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(result.stderr.strip())
    return [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("edge")]


def lock(run, out, corner):
    wave = run / "loop_wave.txt"
    if not wave.is_file():
        fail(f"missing {wave}")
    level = float(corner["vdd"]) / 2
    data = columns(wave)
    vctrl = next((name for name in data if "vctrl" in name), None)
    if vctrl is None:
        fail(f"{wave}: no vctrl column")
    ref = edges(wave, corner["ref"], level)
    div = edges(wave, corner["div"], level)
    error = []
    for t_ref in ref:
        nearest = min(div, key=lambda t: abs(t - t_ref))
        error.append((t_ref * 1e9, (nearest - t_ref) * 1e12))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 4.2), dpi=110)
    top.plot([t * 1e9 for t in data["time"]], data[vctrl], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(linewidth=0.3)
    bottom.plot([e[0] for e in error], [e[1] for e in error], marker=".", markersize=2.5, linewidth=0.8)
    bottom.set_ylabel("DIV - REF (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(linewidth=0.3)
    top.set_title(f"Lock transient, N = 20, {corner['name']}\n(loop bench run 1: transistor pump and filter, "
                  "fitted ring)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / f"lock_{corner['name']}.png")


# ---- step correction ---------------------------------------------------------
def step(run, out, corner):
    table = run / "tie_corrections.txt"
    if not table.is_file():
        fail(f"missing {table}")
    rows = [[float(word) for word in line.split()] for line in table.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if not rows or any(len(row) != 3 for row in rows):
        fail(f"{table}: cannot read")
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axes.plot([row[0] for row in rows], [row[1] for row in rows], marker="o", markersize=3, linewidth=1.0,
              label="whole transistor loop")
    axes.plot([row[0] for row in rows], [row[2] for row in rows], marker="s", markersize=3, linewidth=1.0,
              label="fitted ring and divider")
    axes.set_xlabel("reference cycle after the step")
    axes.set_ylabel("correction (ps)")
    axes.set_title(f"Correction of a 20 ps reference step, N = 18, {corner['name']} (schematic, agree bench)",
                   fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / f"step_{corner['name']}.png")


def header_vdd(run):
    header = run / "header.spice"
    if not header.is_file():
        fail(f"missing {header}")
    for line in header.read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=")[1])
    fail(f"{header}: no vdd")


def main():
    if len(sys.argv) not in (4, 5):
        fail(__doc__.strip().splitlines()[0])
    ring, loop, out = (Path(arg) for arg in sys.argv[1:4])
    if not MEASURE.is_file():
        fail(f"missing {MEASURE}; build model/ first")
    out.mkdir(parents=True, exist_ok=True)
    corner = {"name": ring.name, "vdd": header_vdd(ring), "ref": "ref", "div": "div"}
    tuning(ring, out, corner)
    lock(loop, out, corner)
    if len(sys.argv) == 5:
        step(Path(sys.argv[4]), out, corner)


if __name__ == "__main__":
    main()
