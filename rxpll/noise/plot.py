"""Single-sideband phase noise by source."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from rxpll.noise.generate import NoiseError, error_psd  # noqa: E402

CARRIER = 4.625e9
BAND = (10e3, 100e6)
BINS_PER_DECADE = 10


def smoothed_dbc(out_error_s, ref_period, carrier=CARRIER):
    """(bin centres, L(f) in dBc/Hz) of a time error, averaged in log-spaced bins over BAND."""
    frequency, psd = error_psd(out_error_s, ref_period)
    edges = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), int(4 * BINS_PER_DECADE) + 1)
    centres, levels = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if np.any(inside):
            centres.append(np.sqrt(low * high))
            levels.append(np.mean(psd[inside]))
    if not centres:
        raise NoiseError("the record is too short to resolve the plotted band")
    s_phi = (2 * np.pi * carrier) ** 2 * np.array(levels)
    return np.array(centres), 10 * np.log10(s_phi / 2)


def plot_by_source(errors, ref_period, path, title="Phase noise by source"):
    """A small PNG of L(f) for each source's output time error, and the total.

    A 'total' entry is drawn as the total. Without one, the sum of the sources' spectra is drawn.
    """
    if not errors:
        raise NoiseError("no sources to plot")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    spectra = {}
    for source, values in errors.items():
        spectra[source] = smoothed_dbc(values, ref_period)
    if "total" in spectra:
        total_label, (frequency, total) = "total", spectra.pop("total")
    else:
        frequency = next(iter(spectra.values()))[0]
        power = sum(10 ** (levels / 10) for _, levels in spectra.values())
        total_label, total = "sum of sources", 10 * np.log10(power)
    for source, (centres, levels) in sorted(spectra.items()):
        axes.semilogx(centres, levels, label=source, linewidth=1)
    axes.semilogx(frequency, total, "k", label=total_label, linewidth=2)
    axes.set_xlim(*BAND)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel(f"L(f) at {CARRIER / 1e9:g} GHz (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
