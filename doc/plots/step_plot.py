#!/usr/bin/env python3
# =============================================================================
# step_plot.py    Model and fitted loop through one step
# =============================================================================
"""usage: step_plot.py DAT STEP CORNER N OUT_DIR

DAT is agree_phase.dat or agree_ratio.dat from the agree bench, with one line
a reference cycle: cycle, then the model's and the fitted loop's DIV-REF less
that of their own unstepped twins (ps), and, from a run with AGREE_FULL=1, the
whole transistor loop's.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TITLES = {
    "phase": "20 ps reference step at N = {n}",
    "ratio": "RATIO write from {n} to {m}",
}


def fail(message):
    sys.exit(f"step_plot: {message}")


def main(argv):
    if len(argv) != 6 or argv[2] not in TITLES:
        fail(__doc__.strip())
    dat, step, corner, ratio, out = Path(argv[1]), argv[2], argv[3], int(argv[4]), Path(argv[5])
    if not dat.is_file():
        fail(f"missing {dat}")

    cycles, model, fitted, whole = [], [], [], []
    lines = dat.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header not in (["cycle", "model_ps", "fitted_ps"], ["cycle", "model_ps", "fitted_ps", "whole_ps"]):
        fail(f"{dat}: unexpected header")
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(header):
            fail(f"{dat}: cannot read '{line}'")
        cycles.append(int(words[0]))
        model.append(float(words[1]))
        fitted.append(float(words[2]))
        if len(words) == 4:
            whole.append(float(words[3]))
    if len(cycles) < 20:
        fail(f"{dat}: {len(cycles)} cycles, too few to plot")

    # time from the first recorded edge, 4 ns a reference cycle
    time_ns = [4.0 * (cycle - cycles[0]) for cycle in cycles]
    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=110)
    axes.plot(time_ns, fitted, marker="o", markersize=2.0, linewidth=1.0, label="transistors, fitted ring (agree bench)")
    axes.plot(time_ns, model, marker="s", markersize=2.0, linewidth=1.0, label="model (bobriq-model step)")
    if whole:
        axes.plot(time_ns, whole, marker="^", markersize=2.0, linewidth=1.0, label="whole transistor loop (AGREE_FULL=1)")
    axes.set_xlabel("time from the first recorded REF edge (ns)")
    axes.set_ylabel("DIV - REF less the unstepped twin (ps)")
    axes.set_title(f"{TITLES[step].format(n=ratio, m=ratio + 1)}, {corner}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    out.mkdir(parents=True, exist_ok=True)
    figure.savefig(out / f"step_{step}_{corner}.png")


if __name__ == "__main__":
    main(sys.argv)
