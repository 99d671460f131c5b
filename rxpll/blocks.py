"""Block measurements at one corner that the loop and model benches both make, each call afresh."""

import math
from pathlib import Path

import numpy as np

from rxpll import spice
from rxpll import tuning as dco
from rxpll.benches import dtc, mmd, tdc

BANDS = 32
FINES = 256
FINE_FRACTION_BITS = 16


# Oscillator tuning

def tuning_points(setup, folder, points):
    """{(band, fine): Hz} of the ring under its lane loads, for any list of codes."""
    return dco.measure_tuning(setup, Path(folder), list(points))


def channel_tuning(setup, folder, frequency):
    """Tuning points around a channel: a coarse band sweep, then FINE across the chosen band."""
    tuning = dict(tuning_points(setup, folder, [(band, 128) for band in (0, 8, 16, 24, 31)]))
    for _ in range(3):
        measured = sorted(band for band, fine in tuning if fine == 128)
        hz = np.array([tuning[band, 128] for band in measured])
        if np.all(np.diff(hz) > 0):
            guess = int(round(np.interp(frequency, hz, measured)))
        else:
            guess = measured[int(np.argmin(np.abs(hz - frequency)))]
        wanted = {(band, 128) for band in (guess - 1, guess, guess + 1) if 0 <= band < BANDS}
        wanted |= {(guess, fine) for fine in (0, 64, 192, 255)}
        wanted -= set(tuning)
        if not wanted:
            break
        tuning.update(tuning_points(setup, folder, sorted(wanted)))
    return tuning


def tuning_table(tuning):
    """Period in seconds for every (band, fine), fitted to the measured points.

    Each measured band gets a polynomial in FINE (quadratic from four points), and the bands
    between or beyond them are interpolated or extrapolated linearly at each FINE code.
    """
    by_band = {}
    for (band, fine), hz in tuning.items():
        if not (math.isfinite(hz) and hz > 0):
            raise spice.SimulationError(f"tuning point ({band}, {fine}) has no frequency")
        by_band.setdefault(band, []).append((fine, hz))
    if not by_band:
        raise spice.SimulationError("no tuning points")
    fine = np.arange(FINES)
    curves = {}
    for band, points in by_band.items():
        codes, hz = np.array(points).T
        order = 2 if codes.size >= 4 else min(1, codes.size - 1)
        curves[band] = np.polyval(np.polyfit(codes, hz, order), fine)
    measured = sorted(curves)
    table = np.zeros((BANDS, FINES))
    for band in range(BANDS):
        if band in curves:
            table[band] = curves[band]
        elif len(measured) == 1:
            table[band] = curves[measured[0]]
        else:
            upper = min(max(np.searchsorted(measured, band), 1), len(measured) - 1)
            low, high = measured[upper - 1], measured[upper]
            share = (band - low) / (high - low)
            table[band] = curves[low] + share * (curves[high] - curves[low])
    if np.any(table <= 0):
        raise spice.SimulationError("the tuning fit reaches zero frequency")
    return 1 / table


def channel_codes(periods, frequency):
    """BAND whose mid-code is nearest the channel, and the FINE code nearest it in that band."""
    band = int(np.argmin(np.abs(1 / periods[:, FINES // 2] - frequency)))
    fine = int(np.argmin(np.abs(1 / periods[band] - frequency)))
    return band, fine


def fine_gain(periods, band, fine):
    """Hz per FINE code about a code, from the fit."""
    low, high = max(fine - 8, 0), min(fine + 8, FINES - 1)
    return (1 / periods[band, high] - 1 / periods[band, low]) / (high - low)


def fractional_fine(periods, band, frequency):
    """FINE with its fraction, where the fit between two codes of a band reaches the channel.

    The fit's frequency must rise with FINE. A channel outside the band gives the nearer rail.
    """
    hz = 1 / np.asarray(periods[band], dtype=float)
    if np.any(np.diff(hz) <= 0):
        raise spice.SimulationError(f"the tuning fit of band {band} does not rise with FINE")
    return float(np.interp(frequency, hz, np.arange(hz.size)))


def fine_word(fine):
    """A u8.16 FINE preset word."""
    word = round(fine * (1 << FINE_FRACTION_BITS))
    if not 0 <= word < FINES << FINE_FRACTION_BITS:
        raise ValueError(f"FINE {fine} is outside the code range")
    return word


# TDC and refbuf

def tdc_thresholds(setup, folder):
    """The 32 TDC thresholds in seconds, sorted."""
    found = np.sort(np.asarray(tdc.measure_thresholds(setup, Path(folder)), dtype=float))
    if found.size != 32 or not np.all(np.isfinite(found)):
        raise spice.SimulationError("the TDC threshold measurement did not give 32 thresholds")
    return found


def tdc_centre(thresholds):
    """Middle of the TDC's range, between the 16th and 17th thresholds."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.size != 32 or not np.all(np.isfinite(thresholds)) or np.any(np.diff(thresholds) < 0):
        raise ValueError("32 finite thresholds in rising order are needed")
    return float((thresholds[15] + thresholds[16]) / 2)


def tdc_step(thresholds):
    """Mean TDC step from the end thresholds."""
    thresholds = np.asarray(thresholds, dtype=float)
    tdc_centre(thresholds)
    return float((thresholds[-1] - thresholds[0]) / 31)


def refbuf_timing(setup, folder):
    """Arm, clear and CKL delays of refbuf in seconds, as the tdc bench measures them."""
    return {name: float(value) for name, value in tdc.refbuf_timing(setup, Path(folder)).items()}


# DTC

def dtc_transfer(setup, folder, codes, name="transfer"):
    """{code: seconds} from REF at the refbuf input to START, one code a reference cycle."""
    return dtc.measure_transfer(setup, Path(folder), codes, name)


def dtc_parts(codes, parts):
    """Codes split into at most parts runs of about equal length, in their order, for decks side by side."""
    codes = [int(code) for code in codes]
    if not codes or int(parts) < 1:
        raise ValueError("the DTC transfer needs codes and one part or more")
    size = -(-len(codes) // int(parts))
    return [codes[start:start + size] for start in range(0, len(codes), size)]


def dtc_bench_part(setup, folder, codes, name):
    """The dtc bench's run over some of its codes: delays from REF and from IN, extra START rises
    and register errors."""
    return dtc.run_codes(setup, Path(folder), codes, name)


def join_dtc_parts(parts, runs):
    """The dtc bench's figures and the DTC's {code: seconds} from runs over parts of its codes.

    parts are the code lists in the bench's order and runs their dtc_bench_part results. Extra
    START rises and register errors add up over the runs.
    """
    codes = [code for part in parts for code in part]
    if codes != dtc.bench_codes() or len(runs) != len(parts):
        raise spice.SimulationError("the DTC runs do not cover the dtc bench's codes in order")
    for part, run in zip(parts, runs):
        if len(run[0]) != len(part) or len(run[1]) != len(part):
            raise spice.SimulationError(f"a DTC run gave {len(run[0])} delays for {len(part)} codes")
    from_ref = np.concatenate([np.asarray(run[0], float) for run in runs])
    from_in = np.concatenate([np.asarray(run[1], float) for run in runs])
    rows, _, _, _ = dtc.bench_figures(from_ref, from_in, sum(run[2] for run in runs), sum(run[3] for run in runs))
    return rows, {code: float(delay) for code, delay in zip(codes, from_ref)}


def dtc_step(transfer, codes):
    """Seconds per DTC code, a straight-line fit over the span of codes given."""
    points = sorted((code, delay) for code, delay in transfer.items() if min(codes) <= code <= max(codes))
    if len(points) < 2:
        raise spice.SimulationError("the DTC transfer has too few points in the code range used")
    code, delay = np.array(points).T
    return float(np.polyfit(code, delay, 1)[0])


# Divider and retimer

def retime_periods(mmd_delay, lag, period):
    """DCO periods from the clock edge that ends a division to the retimer's capturing edge.

    The retimer's clock lags the divider's by lag periods, and it captures on its first edge
    after the divider output.
    """
    if not (0 <= lag < 1 and 0 < mmd_delay and 0 < period):
        raise ValueError("lag must lie in [0, 1) and the delays must be positive")
    return lag + math.floor(mmd_delay / period - lag) + 1


def divider_timing(setup, folder, frequency):
    """MMD delay, retimer clock-to-Q, placement and margins from the mmd bench's deck.

    The bench's deck runs one segment, with its clock at frequency and P toggled between 011
    and 100 at the logic's later write time, as at FCW 19.2.
    """
    parts = (("toggle", mmd.WRITE_DELAYS[1], 2),)
    steps, clocks, stop = mmd.program(((mmd.MAIN, frequency, parts),))
    table = mmd.run(setup, folder, steps, clocks, stop)
    timed = (clocks[0][0], clocks[0][1])
    found = mmd.analyse(table, setup.vdd, mmd.toggle_windows(steps, stop), timed)
    if found["count_errors"] or found["misses"]:
        raise spice.SimulationError(f"the divider run shows {found['count_errors']} wrong counts and "
                                    f"{found['misses']} retimer misses")
    period = 1 / frequency
    return {
        "mmd": found["mmd_delay"],
        "ckq": found["clk_to_q"],
        "setup": found["setup"],
        "hold": found["hold"],
        "retime_periods": retime_periods(found["mmd_delay"], mmd.RETIMER_LAG, period),
    }
