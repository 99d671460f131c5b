"""Noise measurement at one corner, run by signoff with every cell."""

import json
import sys

import numpy as np

from rxpll import measure as waveform, spice, tuning
from rxpll.noise import NoiseError, measure, plot_by_source, sequences, summary

CARRIER = 4.625e9
REF_PERIOD = 4e-9
CYCLES = 1 << 18
SEED = 1


def find_code(setup, folder, target=CARRIER):
    """(band, fine) nearest target: a binary search over BAND at mid FINE, then FINE on a line."""
    low, high = 0, tuning.BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        frequency = tuning.measure_tuning(setup, folder, [(middle, tuning.FINES // 2)])[(middle, tuning.FINES // 2)]
        if frequency < target:
            low = middle
        else:
            high = middle
    for band in (low, high):
        points = [(band, 64), (band, 192)]
        table = tuning.measure_tuning(setup, folder, points)
        slope = (table[points[1]] - table[points[0]]) / 128
        fine = int(round(64 + (target - table[points[0]]) / slope))
        if 0 <= fine < tuning.FINES:
            return band, fine
    raise NoiseError(f"no band reaches {target / 1e9:g} GHz between bands {low} and {high}")


def open_loop_plot(measured, path):
    """Seeded open-loop sequences of every source, plotted as phase noise at the carrier."""
    found = sequences(measured, CYCLES, REF_PERIOD, measured["ring"]["period_s"], SEED)
    accumulated = ("dco_white", "dco_flicker", "bias")
    open_loop = {source: np.cumsum(values) if source in accumulated else values for source, values in found.items()}
    plot_by_source(open_loop, REF_PERIOD, path,
                   title=f"Open-loop phase noise by source, {measured['corner']}, estimate from the schematic")


def main():
    setup = spice.Setup.from_environment()
    band, fine = find_code(setup, setup.folder / "code")
    print(f"band {band} fine {fine} for {CARRIER / 1e9:g} GHz")
    measured = measure(setup, setup.folder / "noise", band, fine)
    (setup.folder / "noise.json").write_text(json.dumps(measured, indent=1))

    open_loop_plot(measured, setup.folder / "phase_noise.png")

    print(f"ring frequency {measured['ring']['frequency_hz'] / 1e9:.4f} GHz, band {band} fine {fine}")
    for name, value in summary(measured).items():
        print(f"{name} = {value:.6g}")
    spice.cpu_report("noise")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasureError, NoiseError, ValueError, OSError, KeyError) as error:
        print(f"bench noise failed: {error}", file=sys.stderr)
        spice.cpu_report("noise")
        sys.exit(1)
