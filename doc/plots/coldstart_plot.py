#!/usr/bin/env python3
# =============================================================================
# coldstart_plot.py    Band, trim, vctrl and lock through a cold start
# =============================================================================
"""usage: coldstart_plot.py TRACE CHAR CORNER N OUT_DIR

TRACE is the file of bobriq-model coldstart --trace, CHAR the characterisation
that the model ran on.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["#", "time_from_release_s", "band", "trim", "vctrl_v", "lock"]


def fail(message):
    sys.exit(f"coldstart_plot: {message}")


def read_char(path):
    if not path.is_file():
        fail(f"missing {path}")
    records = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("corner", "vdd_v"):
            records[words[0]] = words[1]
    if len(records) != 2:
        fail(f"{path}: no corner or vdd_v record")
    return records["corner"], float(records["vdd_v"])


def read_trace(path):
    if not path.is_file():
        fail(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != HEADER:
        fail(f"{path}: unexpected header")
    columns = {name: [] for name in HEADER[1:]}
    for line in lines[1:]:
        words = line.split()
        if len(words) != 5:
            fail(f"{path}: cannot read '{line}'")
        try:
            values = [float(words[0]), int(words[1]), int(words[2]), float(words[3]), int(words[4])]
        except ValueError:
            fail(f"{path}: cannot read '{line}'")
        for name, value in zip(HEADER[1:], values):
            columns[name].append(value)
    if len(columns["lock"]) < 100 or columns["lock"][-1] != 1:
        fail(f"{path}: {len(columns['lock'])} cycles and no lock on the last, not a finished cold start")
    return columns


def main(argv):
    if len(argv) != 6:
        fail(__doc__.strip())
    trace, char, corner, ratio, out = Path(argv[1]), Path(argv[2]), argv[3], int(argv[4]), Path(argv[5])
    char_corner, vdd = read_char(char)
    if char_corner != corner:
        fail(f"{char} is at corner {char_corner}, not {corner}")
    data = read_trace(trace)
    time_us = [t * 1e6 for t in data["time_from_release_s"]]

    # ---- band, trim, vctrl and lock on one time axis -------------------------
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(5.6, 5.2), dpi=100,
                                gridspec_kw={"height_ratios": [2, 2, 3, 1]})
    axes[0].step(time_us, data["band"], where="post", linewidth=1.0, color="C0")
    axes[0].set_ylabel("band")
    axes[0].set_ylim(-0.5, 15.5)
    axes[0].set_yticks([0, 4, 8, 12, 15])
    axes[1].step(time_us, data["trim"], where="post", linewidth=1.0, color="C1")
    axes[1].set_ylabel("trim")
    axes[1].set_ylim(-0.5, 15.5)
    axes[1].set_yticks([0, 4, 8, 12, 15])
    axes[2].plot(time_us, data["vctrl_v"], linewidth=1.0, color="C2")
    for level in (0.15, vdd - 0.15):
        axes[2].axhline(level, color="0.5", linestyle="--", linewidth=0.6)
    axes[2].set_ylabel("vctrl (V)")
    axes[2].set_ylim(0.0, vdd)
    axes[3].step(time_us, data["lock"], where="post", linewidth=1.0, color="k")
    axes[3].set_ylabel("lock")
    axes[3].set_ylim(-0.2, 1.2)
    axes[3].set_yticks([0, 1])
    axes[3].set_xlabel("time from reset release (us)")
    axes[3].set_xlim(0.0, time_us[-1] * 1.02)
    for axis in axes:
        axis.grid(linewidth=0.3)
    axes[0].set_title(f"Cold start from reset release at N = {ratio}, {corner} (model)", fontsize=9)

    figure.tight_layout()
    out.mkdir(parents=True, exist_ok=True)
    figure.savefig(out / f"coldstart_{corner}.png")


if __name__ == "__main__":
    main(sys.argv)
