"""Oscillator tuning curves from the table an oscillator bench run leaves, as a small PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rxpll import tuning  # noqa: E402

# output range of the specification
RANGE_GHZ = (4.0, 4.8)


def plot(table, comments, output):
    edges = tuning.band_edges(table)
    figures = tuning.summary(table)
    bands = sorted(edges)
    low = [edges[band][0] / 1e9 for band in bands]
    high = [edges[band][1] / 1e9 for band in bands]

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.vlines(bands, low, high, color="tab:blue", linewidth=3, label="FINE 0 to 255")
    axes.plot(bands, low, ".", color="tab:blue", markersize=3)
    axes.plot(bands, high, ".", color="tab:blue", markersize=3)
    for level in RANGE_GHZ:
        axes.axhline(level, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("BAND")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(-1, max(bands) + 1)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)

    run = comments[0] if comments else "run not named in the table"
    axes.set_title(run, fontsize=7)
    axes.text(0.99, 0.02, f"{figures['f_low_ghz']:.3f} to {figures['f_high_ghz']:.3f} GHz, "
              f"least overlap {figures['overlap_pct']:.1f} % (bands {figures['overlap_band']} and "
              f"{figures['overlap_band'] + 1})", transform=axes.transAxes, ha="right", va="bottom", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="tuning.csv of an oscillator bench run")
    parser.add_argument("output", type=Path, nargs="?", default=Path("doc/tuning_curves.png"))
    arguments = parser.parse_args()
    try:
        table, comments = tuning.read_csv(arguments.table)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_tuning: {error}") from None
    plot(table, comments, arguments.output)
    size = arguments.output.stat().st_size
    if size > 100_000:
        raise SystemExit(f"plot_tuning: {arguments.output} is {size} bytes, over 100 kB")
    print(f"wrote {arguments.output} ({size} bytes)")


if __name__ == "__main__":
    main()
