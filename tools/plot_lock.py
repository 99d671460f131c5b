"""Phase error per reference cycle from a loop bench run, as a small PNG."""

import argparse
import csv
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WINDOW_PS = 5.0
LAST_CYCLES = 40


def read(path):
    with open(path, newline="") as file:
        rows = list(csv.DictReader(file))
    if not rows or "time_ns" not in rows[0] or "phase_error_ps" not in rows[0]:
        raise SystemExit(f"{path}: no time_ns and phase_error_ps columns")
    time, error = [], []
    for row in rows:
        try:
            time.append(float(row["time_ns"]))
            error.append(float(row["phase_error_ps"]))
        except ValueError:
            raise SystemExit(f"{path}: unreadable row {row}") from None
    if not all(math.isfinite(value) for value in time):
        raise SystemExit(f"{path}: a cycle has no time")
    return time, error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="phase_error.csv left by the loop bench")
    parser.add_argument("png", nargs="?", default="doc/lock_transient.png")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    time, error = read(arguments.csv)
    figure, axes = plt.subplots(figsize=(5.0, 2.6), dpi=100)
    axes.plot(time, error, ".-", markersize=2.5, linewidth=0.8)
    axes.axhspan(-WINDOW_PS, WINDOW_PS, color="tab:green", alpha=0.15, linewidth=0)
    if len(time) > LAST_CYCLES:
        axes.axvline(time[-LAST_CYCLES], color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time from loop enable (ns)")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(f"Bench loop, corner {arguments.corner}: settling run with behavioural oscillator and divider,\n"
                   "transistor refbuf, DTC and TDC (schematic), RTL in d_cosim", fontsize=7)
    axes.tick_params(labelsize=7)
    axes.xaxis.label.set_size(7)
    axes.yaxis.label.set_size(7)
    figure.tight_layout()
    Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
