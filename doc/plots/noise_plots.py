#!/usr/bin/env python3
# =============================================================================
# noise_plots.py    Phase noise by source from model bench runs
# =============================================================================
"""usage: noise_plots.py OUT_DIR RUN_DIR...

Each RUN_DIR is a model bench run folder at one corner, holding model.char
and noise/pn_by_source.txt as bobriq-model jitter writes it. One plot,
pn_CORNER.png, is drawn for each.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STYLE = {
    "ring":    ("C0", "-"),
    "pump":    ("C1", "-"),
    "filter":  ("C2", "-"),
    "refbuf":  ("C4", "--"),
    "pfd":     ("C3", "--"),
    "divider": ("C5", "--"),
    "total":   ("k", "-"),
}


def fail(message):
    sys.exit(f"noise_plots: {message}")


def corner_of(run):
    char = run / "model.char"
    if not char.is_file():
        fail(f"missing {char}")
    for line in char.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            return words[1]
    fail(f"{char}: no corner line")


def read_table(path):
    if not path.is_file():
        fail(f"missing {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(rows) < 3 or rows[0][0] != "f_hz":
        fail(f"{path}: no header line starting with f_hz")
    names = rows[0]
    data = {name: [] for name in names}
    for row in rows[1:]:
        if len(row) != len(names):
            fail(f"{path}: ragged row '{' '.join(row)}'")
        try:
            values = [float(word) for word in row]
        except ValueError:
            fail(f"{path}: row is not numbers: '{' '.join(row)}'")
        for name, value in zip(names, values):
            data[name].append(value)
    return names, data


def plot(run, out):
    corner = corner_of(run)
    names, data = read_table(run / "noise" / "pn_by_source.txt")
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=110)
    for name in names[1:]:
        color, line = STYLE.get(name, ("0.5", ":"))
        axes.semilogx(data["f_hz"], data[name], color=color, linestyle=line,
                      linewidth=1.6 if name == "total" else 1.0, label=name)
    axes.set_xlim(data["f_hz"][0], data["f_hz"][-1])
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset from 5.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {corner} (estimate, model bench)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(linewidth=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / f"pn_{corner}.png")
    plt.close(figure)


def main():
    if len(sys.argv) < 3:
        fail(__doc__.strip())
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for run in sys.argv[2:]:
        plot(Path(run), out)


if __name__ == "__main__":
    main()
