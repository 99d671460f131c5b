"""Phases bench: spacing and duty cycle of the eight phases at 4.8 GHz, and the ends of the
tuning range, over 16 mismatch seeds."""

import dataclasses
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rxpll import measure, phases, spice, tuning

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "phases" / "phases.sp"
LIMITS = ROOT / "signoff" / "rxpll.limits.toml"

TARGET = 4.8e9
SEEDS = range(1, 17)
WORKERS = 4

# Mismatch moves the ring away from 4.8 GHz at the code found without it, mostly through the
# bias current. Each seed is brought back by BAND and FINE, as the loop would do, and a run
# counts once it is within this share.
TOLERANCE = 0.01
FIT_ATTEMPTS = 3

# A seed whose band step differs from the fit can jump between two bands on every correction,
# as seed 11 did at tt with r_scale 0.85 and c_scale 1.10. It gets two more runs in the band of
# its nearest run, with FINE moved along the fit's slope.
ATTEMPTS = 5

# A short probe finds each seed's frequency at the code found without mismatch. The measured
# runs take a finer step, because at 4 ps a spacing moved by up to 0.18 ps against a 1 ps run,
# and at 3 ps by 0.04 ps. The ring has settled to within 0.003 ps by 0.25 ns, and the measured
# window holds four periods at 4.75 GHz, so three whole periods at least.
PROBE = {"tstep": 4e-12, "tstop": 0.6e-9}
PROBE_START = 0.2e-9
RUN = {"tstep": 3e-12, "tstop": 1.1e-9}
START = 0.25e-9

SEARCH_BANDS = (8, 16, 24)

# Each seed also runs at both ends of its tuning range for the range rows, with the step and
# window of the tuning decks, so its ends compare with the dco bench's. The frequency is read
# from the ring nodes, as there. The buffers' sharp edges leave too few points at a 4 ps step,
# and at ff the same runs read from OUT drifted by 0.2 to 0.4 % between the window's halves.
RANGE = {"tstep": tuning.STEP, "tstop": tuning.SETTLE + tuning.WINDOW}
RANGE_START = tuning.SETTLE

# At the lowest code the ring grows slowly from its balanced start, and at ss seed 6 had not
# started by 0.7 ns. A run with no clean ring in its window is made once more, measured from
# 0.95 ns over the same window length, or over three periods of every phase with a fifth to
# spare where the first run shows a ring too slow for the window (at ss on the ring drawn at
# 20 nm the lowest code runs near 2.4 GHz).
RANGE_LONG_START = 2 * RANGE["tstop"] - tuning.WINDOW
RANGE_CODES = {"low": (0, 0), "high": (phases.BANDS - 1, phases.FINE_TOP)}

LOST_POINT = re.compile(r"operating point could not be simulated|Transient op failed")

# The deck prints these devices' offsets. The IP's must be drawn and the fixture's must be zero.
OFFSET = re.compile(r"(?m)^@n\.([\w.]+)\.n1\[delvtrand\]\s*=\s*(\S+)\s*$")
IP_DEVICES = ("xbias.xna", "xdco.xstarve", "xdco.xst2.xnb", "xbuf0.xpa", "xbuf5.xno")
FIXTURE_DEVICES = ("xlane3_1.xsampler.xtail", "xaux6.xn")


@dataclasses.dataclass
class Seed:
    seed: int
    band: int
    fine: int
    frequency: float
    offsets: tuple
    found: phases.Phases = None
    note: str = ""
    probe: float = float("nan")
    ends: tuple = None


def workers(environ=None):
    """ngspice processes at once, WORKERS unless RXPLL_PHASES_WORKERS sets fewer or more."""
    text = (os.environ if environ is None else environ).get("RXPLL_PHASES_WORKERS", str(WORKERS))
    if not text.strip().isdigit() or int(text) < 1:
        raise ValueError(f"RXPLL_PHASES_WORKERS is {text!r}, not a count of 1 or more")
    return int(text)


def limits(path=LIMITS):
    """(spacing max in ps, duty min in %, duty max in %) from the specification's rows."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        return float(rows["phase_spacing"]["max"]), float(rows["duty_low"]["min"]), float(rows["duty_high"]["max"])
    except KeyError as error:
        raise ValueError(f"{path}: no limit {error} for the phases rows") from None


def nominal_tuning(setup, folder, pool):
    """Tuning fit and the 4.8 GHz code, from a handful of decks without mismatch."""
    tuning.starting_points(setup, folder)
    table = {}

    def measure_points(points):
        for result in pool.map(lambda point: tuning.measure_tuning(setup, folder, [point]), points):
            table.update(result)

    # bands at mid-code, then FINE across the nearest band
    measure_points([(band, phases.FINE_MID) for band in SEARCH_BANDS])
    periods = [1 / table[(band, phases.FINE_MID)] for band in SEARCH_BANDS]
    if np.any(np.diff(periods) >= 0):
        raise spice.SimulationError("the ring does not speed up as BAND rises")
    guess = int(round(np.interp(1 / TARGET, periods[::-1], SEARCH_BANDS[::-1])))
    measure_points([(guess, fine) for fine in (0, phases.FINE_MID, phases.FINE_TOP) if (guess, fine) not in table])
    fit = phases.Tuning(table, guess)

    # one correction from the code's own frequency
    band, fine, reached = fit.code(TARGET)
    measure_points([(band, fine)])
    band, fine, reached = fit.code(TARGET * fit.frequency(band, fine) / table[(band, fine)])
    if not reached:
        raise spice.SimulationError(f"no code reaches {TARGET / 1e9:g} GHz without mismatch")
    if (band, fine) not in table:
        measure_points([(band, fine)])
    return fit, (band, fine), table


def run_inc(setup, seed, band, fine, times, start_points):
    """The run's own lines, with a .nodeset from start_points unless they are None."""
    levels = tuning.code_levels(band, fine, setup.vdd)
    return "\n".join([
        f".option seed={seed}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        ".param " + " ".join(f"level_{name}={level:g}" for name, level in levels.items()),
        ".param " + " ".join(f"{name}={value:g}" for name, value in times.items()),
        *([] if start_points is None else [tuning.nodeset(band, fine, *start_points)]),
    ]) + "\n"


def offsets(log, folder):
    values = {match[1].lower(): float(match[2]) for match in OFFSET.finditer(log)}
    missing = [device for device in IP_DEVICES + FIXTURE_DEVICES if device not in values]
    if missing:
        raise spice.SimulationError(f"{folder}: no offset printed for {', '.join(missing)}")
    if any(values[device] == 0 for device in IP_DEVICES):
        raise spice.SimulationError(f"{folder}: mismatch is off in the IP")
    if any(values[device] != 0 for device in FIXTURE_DEVICES):
        raise spice.SimulationError(f"{folder}: mismatch reaches the fixture")
    return tuple(values[device] for device in IP_DEVICES)


def one_run(setup, seed, band, fine, times, start_points, folder, nodes="out"):
    """(offsets, time, waves) of one run, the waves of OUT0 to OUT7, or of R0 to R7 with nodes "r"."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.inc").write_text(run_inc(setup, seed, band, fine, times, start_points))
    # A seed can sit so far from the nodeset that Newton ends in NaN, as seeds 3, 6, 7 and 13 did
    # at ss and -40 C. From no nodeset, gmin stepping found each of them.
    try:
        log = spice.run_deck(DECK, folder, "phases")
    except spice.SimulationError:
        if not LOST_POINT.search((folder / "phases.log").read_text(errors="replace")):
            raise
        (folder / "run.inc").write_text(run_inc(setup, seed, band, fine, times, None))
        log = spice.run_deck(DECK, folder, "phases_retry")
    wave = spice.read_table(folder / "phases.txt")
    columns = [f"v({nodes}{k})" for k in range(phases.PHASES)]
    if any(column not in wave for column in ["time"] + columns):
        raise spice.SimulationError(f"{folder}/phases.txt lacks a column of {columns[0]} to {columns[-1]}")
    if wave["time"][-1] < 0.99 * times["tstop"]:
        raise spice.SimulationError(f"{folder}/phases.txt ends at {wave['time'][-1]:.4g} s")
    return offsets(log, folder), wave["time"], [wave[column] for column in columns]


def seed_run(setup, seed, fit, code, start_points):
    """One seed brought to 4.8 GHz and measured, or a Seed with a note saying why not."""
    folder = setup.folder / f"seed{seed:02d}"
    band, fine = code
    drawn, time, waves = one_run(setup, seed, band, fine, PROBE, start_points, folder / "probe")
    # The probe only steers the code into the window, so its drift may be as large as the window.
    # At ss with r_scale 0.85 and c_scale 0.90 seed 5's probe drifted by 0.2 %.
    try:
        frequency = tuning.phase_frequency(time, waves, start=PROBE_START, drift=TOLERANCE)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"seed {seed} probe: {error}") from None

    probe = frequency
    runs = []
    for attempt in range(1, ATTEMPTS + 1):
        if attempt <= FIT_ATTEMPTS:
            band, fine, reached = fit.code(TARGET * fit.frequency(band, fine) / frequency)
        else:
            band, fine, reached = fit.within_band(*phases.nearest_run(runs, TARGET), TARGET)
        if not reached:
            return Seed(seed, band, fine, frequency, drawn, probe=probe,
                        note=f"MISS, no code reaches {TARGET / 1e9:g} GHz")
        again, time, waves = one_run(setup, seed, band, fine, RUN, start_points, folder / f"run{attempt}")
        if again != drawn:
            raise spice.SimulationError(f"seed {seed} drew other offsets in run {attempt} than in its probe")
        try:
            frequency = tuning.phase_frequency(time, waves, start=START)
            if abs(frequency / TARGET - 1) <= TOLERANCE:
                found = phases.measure_phases(time, waves, setup.vdd / 2, START)
                return Seed(seed, band, fine, 1 / found.period, drawn, found, probe=probe)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"seed {seed} run {attempt}: {error}") from None
        runs.append((band, fine, frequency))
    return Seed(seed, band, fine, frequency, drawn, probe=probe, note=f"MISS, still off after {ATTEMPTS} runs")


def rerun_times(time, waves):
    """Time step and stop time of a range run made again, from the ring nodes of its first run."""
    window = tuning.WINDOW
    try:
        window = max(window, tuning.longer_stop(time, waves, RANGE_START) - RANGE_START)
    except measure.MeasureError:
        pass
    return {"tstep": tuning.STEP, "tstop": RANGE_LONG_START + window}


def seed_range(setup, seed, start_points):
    """(frequency at the lowest code, at the highest code) of one seed, and the offsets it drew."""
    folder = setup.folder / f"seed{seed:02d}"
    ends, drawn = [], []
    for name, (band, fine) in RANGE_CODES.items():
        offsets_drawn, time, waves = one_run(setup, seed, band, fine, RANGE, start_points, folder / f"range_{name}", "r")
        drawn.append(offsets_drawn)
        try:
            ends.append(tuning.phase_frequency(time, waves, start=RANGE_START))
            continue
        except measure.MeasureError as error:
            times = rerun_times(time, waves)
            print(f"seed {seed} at BAND {band} FINE {fine}: {error}, run again to {times['tstop']:.3g} s", flush=True)
        offsets_drawn, time, waves = one_run(setup, seed, band, fine, times, start_points,
                                             folder / f"range_{name}_long", "r")
        drawn.append(offsets_drawn)
        try:
            ends.append(tuning.phase_frequency(time, waves, start=RANGE_LONG_START))
        except measure.MeasureError as error:
            raise spice.SimulationError(f"seed {seed} at BAND {band} FINE {fine}: {error}") from None
    if len(set(drawn)) != 1:
        raise spice.SimulationError(f"seed {seed} drew other offsets at the two ends of its range")
    return tuple(ends), drawn[0]


def misses(found, bounds):
    spacing_max, duty_low, duty_high = bounds
    names = []
    if np.max(np.abs(found.spacing)) * 1e12 > spacing_max:
        names.append("phase_spacing")
    if np.min(found.duty) * 100 < duty_low:
        names.append("duty_low")
    if np.max(found.duty) * 100 > duty_high:
        names.append("duty_high")
    return names


def seed_line(result, bounds):
    head = (f"seed {result.seed:2d}: {result.probe / 1e9:.3f} GHz at first, BAND {result.band:2d} FINE {result.fine:3d} "
            f"at {result.frequency / 1e9:.4f} GHz")
    if result.ends is not None:
        head += f", range {result.ends[0] / 1e9:.3f} to {result.ends[1] / 1e9:.3f} GHz"
    if result.found is None:
        return f"{head}, {result.note}"
    found = result.found
    k = int(np.argmax(np.abs(found.spacing)))
    low, high = int(np.argmin(found.duty)), int(np.argmax(found.duty))
    text = (f"{head}, spacing {found.spacing[k] * 1e12:+.3f} ps (OUT{k} to OUT{(k + 1) % phases.PHASES}), "
            f"duty {found.duty[low] * 100:.3f} % (OUT{low}) to {found.duty[high] * 100:.3f} % (OUT{high}), "
            f"{found.cycles} periods")
    missed = misses(found, bounds)
    if missed:
        text += f", MISS {' '.join(missed)}"
    if result.note:
        text += f", {result.note}"
    return text


def main():
    setup = spice.Setup.from_environment()
    bounds = limits()

    with ThreadPoolExecutor(workers()) as pool:
        folder = setup.folder / "tuning"
        fit, code, table = nominal_tuning(setup, folder, pool)
        start_points = tuning.starting_points(setup, folder)
        print(f"without mismatch: BAND {code[0]} FINE {code[1]} runs at {table[code] / 1e9:.4f} GHz "
              f"({len(table)} tuning decks)", flush=True)
        jobs = [pool.submit(seed_run, setup, seed, fit, code, start_points) for seed in SEEDS]
        range_jobs = [pool.submit(seed_range, setup, seed, start_points) for seed in SEEDS]
        results = [job.result() for job in jobs]
        for result, job in zip(results, range_jobs):
            result.ends, drawn = job.result()
            if drawn != result.offsets:
                raise spice.SimulationError(f"seed {result.seed} drew other offsets in its range runs than in its probe")

    drawn = [result.offsets for result in results]
    if len(set(drawn)) != len(drawn):
        raise spice.SimulationError("two seeds drew the same offsets")
    for result in results:
        print(seed_line(result, bounds))

    ends = phases.range_ends({result.seed: result.ends for result in results})
    print(f"highest low end: seed {ends['low'][1]}; lowest high end: seed {ends['high'][1]}")
    print(f"f_low_seeds_ghz = {ends['low'][0] / 1e9:.4f}")
    print(f"f_high_seeds_ghz = {ends['high'][0] / 1e9:.4f}")

    off = [str(result.seed) for result in results if result.note]
    measured = {result.seed: result.found for result in results if not result.note}
    if not measured:
        raise spice.SimulationError(f"no seed was brought to {TARGET / 1e9:g} GHz")
    worst = phases.worst(measured)
    spacing, seed, k = worst["spacing"]
    low, low_seed, low_phase = worst["duty_min"]
    high, high_seed, high_phase = worst["duty_max"]
    if off:
        print(f"over the {len(measured)} seeds at {TARGET / 1e9:g} GHz: spacing error {spacing * 1e12:.4f} ps, "
              f"duty {low * 100:.4f} to {high * 100:.4f} %")
        raise spice.SimulationError(f"seeds {', '.join(off)} were not brought to {TARGET / 1e9:g} GHz")
    print(f"worst spacing: seed {seed}, OUT{k} to OUT{(k + 1) % phases.PHASES}")
    print(f"lowest duty: seed {low_seed}, OUT{low_phase}; highest duty: seed {high_seed}, OUT{high_phase}")
    print(f"spacing_err_ps = {spacing * 1e12:.4f}")
    print(f"duty_min_pct = {low * 100:.4f}")
    print(f"duty_max_pct = {high * 100:.4f}")
    spice.cpu_report("phases")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"bench phases failed: {error}", file=sys.stderr)
        spice.cpu_report("phases")
        sys.exit(1)
