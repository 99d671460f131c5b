"""Tuning table of the oscillator with its lane loads, and what the loop reads from it."""

import dataclasses
import re
import threading
from pathlib import Path

import numpy as np

from rxpll import measure, spice

BANDS = 32
FINES = 256
BAND_BITS = 5
FINE_BITS = 8
PHASES = 8

# Settle time before edges are counted, the window they are counted over, and the step
SETTLE = 0.25e-9
WINDOW = 0.45e-9
STEP = 4e-12

# supply currents that every tuning deck writes beside the ring nodes
PROBES = ("i(vdco)", "i(vbuf)")

# Whole periods a point needs, pooled over the rising and falling edges of the phases
PERIODS = 3

# A point too slow for the window is run again, long enough for three periods of every phase
# after SETTLE with a fifth to spare. Only such points are run again, so every point that the
# short window measures keeps its figure exactly.
LONG_PERIODS = 3
LONG_MARGIN = 1.2
LONG_GRID = 50e-12
LONGEST = 4e-9

DECKS = Path(__file__).resolve().parent.parent / "benches" / "dco"

NODE_VALUE = re.compile(r"(?m)^\s*([\w.]+)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")

# Nodes that follow one bit of BAND or FINE, with the bit number as the pattern's group
BIT_NODES = [
    (re.compile(r"(?:c?band|xdco\.bb)(\d)(?:_src)?$"), "band"),
    (re.compile(r"xdco\.xbc\d\.c(\d)$"), "band"),
    (re.compile(r"(?:c?fine|xdco\.fb|xdco\.s)(\d)(?:_src)?$"), "fine"),
]


def code_levels(band, fine, vdd):
    """{code net: volts} that set BAND and FINE."""
    if not (0 <= band < BANDS and 0 <= fine < FINES):
        raise ValueError(f"code out of range: band {band}, fine {fine}")
    levels = {}
    for bit in range(BAND_BITS):
        levels[f"band{bit}"] = vdd if band >> bit & 1 else 0.0
    for bit in range(FINE_BITS):
        levels[f"fine{bit}"] = vdd if fine >> bit & 1 else 0.0
    return levels


def code_params(band, fine, vdd):
    """The .param line of the code levels that benches/dco/codes.sp reads."""
    levels = code_levels(band, fine, vdd)
    return ".param " + " ".join(f"level_{name}={level!r}" for name, level in levels.items())


def fixture(setup, band, fine, lanes=True):
    """Lines that place the oscillator fixture at one code in a deck that Python writes, as the
    ring's noise decks are."""
    return "\n".join([code_params(band, fine, setup.vdd), f".param lanes={int(bool(lanes))}",
                      f'.include "{DECKS / "fixture.sp"}"'])


def run_deck(setup, folder, deck, lines=()):
    """Run benches/dco/DECK.sp in folder, after writing its include there. Returns the log."""
    return spice.run_with_include(setup, DECKS / f"{deck}.sp", folder, lines)


def point_name(band, fine):
    return f"b{band:02d}_f{fine:03d}"


def node_values(log, folder, name, required):
    values = {}
    for match in NODE_VALUE.finditer(log):
        node = match[1].lower()
        if "#" not in node and not node.startswith("n."):
            values[node] = float(match[2])
    if any(node not in values for node in required):
        raise spice.SimulationError(f"{folder}/{name}.log: no node voltages")
    return values


def operating_point(setup, folder, band, fine, name):
    """{node: volts} of the operating point at one code, without the lane samplers.

    Newton is started from the bias cell's own operating point, found first on its own, with the
    ring balanced near mid-rail. Both runs go into folder/name.
    """
    folder = Path(folder) / name
    log = run_deck(setup, folder, "bias")
    bias = node_values(log, folder, "bias", ["ib0", "xbias.vn"])
    bias_only = {node: value for node, value in bias.items() if node.startswith(("xbias.", "ib"))}
    bias_only["xdco.vb"] = bias["ib0"]
    guess = {**bias_only, "xdco.vr": 0.78 * setup.vdd, **{f"r{k}": 0.4 * setup.vdd for k in range(PHASES)}}

    # With the DAC's switches as large as their cells, Newton from a mid-rail source node of a
    # closed switch fails at ff, so each closed switch starts at the supply. At ff with r_scale
    # 1.15 and c_scale 1.10 that start ends in NaN at the top code and the mid-rail one works,
    # so a failed point is tried once more with the switch nodes left out.
    # At ss and -40 C the ring and VR guesses send every stepping method to NaN at code 0 (the
    # drift case's seed), where a start from the bias cell's nodes alone converges, so that start
    # comes last.
    switches = {f"xdco.s{bit}": setup.vdd for bit in range(FINE_BITS) if fine >> bit & 1}
    starts = [{**guess, **switches}] + ([guess] if switches else []) + [bias_only]
    for attempt, values in enumerate(starts, start=1):
        start = ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())
        try:
            log = run_deck(setup, folder, "operating_point", [code_params(band, fine, setup.vdd), start])
            return node_values(log, folder, "operating_point", ["r0", "vdd_dco"])
        except spice.SimulationError:
            if attempt == len(starts):
                raise


def nodeset_values(band, fine, low, high):
    """{node: volts} for one code, built from the operating points at code 0 (low) and at every
    bit set (high). A node that follows a code bit is taken from the point where that bit has
    the same value, so Newton starts next to the answer."""
    values = {}
    for node, value in low.items():
        for pattern, group in BIT_NODES:
            match = pattern.match(node)
            if match:
                code = band if group == "band" else fine
                if code >> int(match[1]) & 1 and node in high:
                    value = high[node]
                break
        values[node] = value
    return values


def nodeset(band, fine, low, high):
    """The .nodeset line of nodeset_values."""
    values = nodeset_values(band, fine, low, high)
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())


# Operating points that seed every transient, kept for the life of the process
SEEDS = {}
SEED_LOCKS = {}
SEED_LOCKS_GUARD = threading.Lock()


def seed_key(setup):
    """What the seeds depend on: the header, the netlist and the supply."""
    return (str(setup.header), str(setup.netlist), float(setup.vdd))


def starting_points(setup, folder):
    """Operating points at code 0 and with every bit set, which nodeset() combines for any code.

    They are found once for each header, netlist and supply, in the folder of the first call,
    and a call from another thread meanwhile waits for them.
    """
    key = seed_key(setup)
    with SEED_LOCKS_GUARD:
        lock = SEED_LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in SEEDS:
            folder = Path(folder)
            SEEDS[key] = (operating_point(setup, folder, 0, 0, "seed_low"),
                          operating_point(setup, folder, BANDS - 1, FINES - 1, "seed_high"))
    return SEEDS[key]


def run_points(setup, folder, points, stop=SETTLE + WINDOW):
    """One deck per (band, fine), each transient from its own operating point, in folder/bBB_fFFF.

    Returns {(band, fine): waveform columns by vector name}, with the eight ring nodes and the
    currents of the oscillator and buffer supplies. Raises spice.SimulationError when a run
    fails, or a waveform is missing or short.
    """
    folder = Path(folder)
    points = [(int(band), int(fine)) for band, fine in points]
    if not points:
        raise ValueError("no points to measure")
    low, high = starting_points(setup, folder)
    waves = {}
    for band, fine in points:
        run = folder / point_name(band, fine)
        run_deck(setup, run, "tuning", [code_params(band, fine, setup.vdd), f".param step={STEP:g} stop={stop:g}",
                                        nodeset(band, fine, low, high)])
        table = spice.read_table(run / "tuning.txt")
        for column in ["time"] + [f"v(r{k})" for k in range(PHASES)] + list(PROBES):
            if column not in table:
                raise spice.SimulationError(f"{run}/tuning.txt lacks {column}")
        if table["time"][-1] < 0.99 * stop:
            raise spice.SimulationError(f"{run}/tuning.txt ends at {table['time'][-1]:.3g} s")
        waves[(band, fine)] = table
    return waves


def phase_edges(time, phases, start=SETTLE):
    """Rising and falling crossings of each phase after start, as a list of (rising, falling).

    Each phase is cut at the middle of its own swing after start.
    """
    time = np.asarray(time, dtype=float)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"the waveform ends before {start:.3g} s")
    if not phases:
        raise measure.MeasureError("no phase to measure")
    edges = []
    for wave in phases:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise measure.MeasureError("a phase and the time axis differ in length")
        wave = wave[inside]
        if not wave.max() - wave.min() >= 0.1:
            raise measure.MeasureError(f"a phase swings only {wave.max() - wave.min():.3g} V")
        level = (wave.max() + wave.min()) / 2
        edges.append(tuple(measure.crossings(time[inside], wave, level, rising=rising) for rising in (True, False)))
    return edges


def whole_periods(time, phases, start=SETTLE):
    """Whole periods after start, pooled over the rising and falling edges of every phase."""
    return sum(max(found.size - 1, 0) for pair in phase_edges(time, phases, start) for found in pair)


def phase_frequency(time, phases, start=SETTLE, drift=0.002):
    """Frequency from the edges of every phase after start.

    Whole periods are taken between the rising edges of each phase and, separately, between its
    falling edges, so neither duty cycle nor spacing errors between phases enter, and a window
    of one period is enough. The periods of all phases are pooled. A run whose mean period in
    the second half of the window differs from the first half by more than drift (a share)
    raises, because it has not settled.
    """
    edges = phase_edges(time, phases, start)
    time = np.asarray(time, dtype=float)
    middle = (time[time >= start][0] + time[-1]) / 2
    spans, counts, early, late = 0.0, 0, [], []
    for pair in edges:
        for found in pair:
            if found.size < 2:
                continue
            spans += found[-1] - found[0]
            counts += found.size - 1
            periods = np.diff(found)
            centres = (found[:-1] + found[1:]) / 2
            early.extend(periods[centres < middle])
            late.extend(periods[centres >= middle])
    if counts < PERIODS:
        raise measure.MeasureError(f"{counts} whole periods after {start:.3g} s, {PERIODS} needed")
    if early and late and abs(np.mean(late) - np.mean(early)) > drift * np.mean(early):
        raise measure.MeasureError(f"period drifts from {np.mean(early):.4g} to {np.mean(late):.4g} s")
    return counts / spans


def longer_stop(time, phases, start=SETTLE):
    """Stop time of a rerun for a ring too slow for the short window, in seconds.

    A short window may hold a single edge of each kind on a phase. The eight nodes of the ring
    are spread evenly over its period, though, so their rising edges taken together come every
    eighth of a period, and so do their falling edges. The period is read from those.
    """
    if len(phases) != PHASES:
        raise measure.MeasureError(f"{len(phases)} phases given, {PHASES} needed")
    edges = phase_edges(time, phases, start)
    spans, steps = 0.0, 0
    for kind in (0, 1):
        pooled = np.sort(np.concatenate([pair[kind] for pair in edges]))
        if pooled.size >= 2:
            spans += pooled[-1] - pooled[0]
            steps += pooled.size - 1
    if not steps:
        raise measure.MeasureError(f"fewer than two edges of either kind after {start:.3g} s")
    period = PHASES * spans / steps
    stop = start + LONG_PERIODS * LONG_MARGIN * period
    stop = LONG_GRID * np.ceil(stop / LONG_GRID - 1e-6)
    if stop > LONGEST:
        raise measure.MeasureError(f"a period of {period:.3g} s needs a run to {stop:.3g} s, "
                                   f"beyond {LONGEST:.3g} s")
    return float(stop)


# Start-up: ENB falls with BYPASS high, the bias wait of 256 reference cycles, then BYPASS falls
ENABLE_TIME = 10e-9
BIAS_WAIT = 256 * 4e-9
RELEASE_TIME = ENABLE_TIME + BIAS_WAIT
AFTER_RELEASE = 100e-9
GATES = ("xdco.vb", "xdco.vd")


def startup_run(setup, folder, band, fine):
    """Waveforms of the gates, R0, R4 and BYPASS from ENB falling to 100 ns after BYPASS falls."""
    folder = Path(folder)
    stop = RELEASE_TIME + AFTER_RELEASE
    run_deck(setup, folder, "startup", [code_params(band, fine, setup.vdd),
                                        f".param enable={ENABLE_TIME:g} release={RELEASE_TIME:g} finish={stop:g}"])
    wave = spice.read_table(folder / "startup.txt")
    if wave["time"][-1] < 0.99 * stop:
        raise spice.SimulationError(f"{folder}/startup.txt ends at {wave['time'][-1]:.4g} s")
    return wave


def gate_error_pct(value, final, vdd):
    """Distance of a PMOS gate from its final level, as a share of the final gate drive VDD - final."""
    drive = vdd - final
    if not (np.isfinite(value) and np.isfinite(final) and drive > 0):
        raise measure.MeasureError(f"gate at {value} V, final {final} V, supply {vdd} V give no drive")
    return 100.0 * abs(value - final) / drive


def settle_pct(time, wave, final, vdd, at):
    """gate_error_pct of a gate waveform at one instant, linearly interpolated."""
    time, wave = measure._arrays(time, wave)
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"the waveform does not reach {at:.4g} s")
    return gate_error_pct(float(np.interp(at, time, wave)), final, vdd)


def jump_pct(time, wave, final, vdd, start):
    """Worst gate_error_pct of a gate waveform from start to its end."""
    time, wave = measure._arrays(time, wave)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise measure.MeasureError(f"the waveform has fewer than two samples after {start:.4g} s")
    return max(gate_error_pct(value, final, vdd) for value in wave[after])


def supply_current(wave, probe):
    """Current drawn from a supply source, averaged over whole periods of R0 after SETTLE.

    ngspice reports the current into a source's positive node, so the sign is turned to give
    the current the supply delivers.
    """
    time = np.asarray(wave["time"], dtype=float)
    inside = time >= SETTLE
    ring = np.asarray(wave["v(r0)"], dtype=float)[inside]
    if ring.size < 2:
        raise measure.MeasureError(f"the waveform ends before {SETTLE:.3g} s")
    edges = measure.crossings(time[inside], ring, (ring.max() + ring.min()) / 2, rising=True)
    if edges.size < 2:
        raise measure.MeasureError("fewer than two rising edges on R0 for the supply current")
    grid = np.linspace(edges[0], edges[-1], 4001)
    current = np.asarray(wave[probe], dtype=float)
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise measure.MeasureError(f"{probe} is garbled")
    return -float(np.mean(np.interp(grid, time, current)))


def wave_frequency(wave, start=SETTLE):
    """Ring frequency from the eight ring nodes. The phase buffer outputs are not used because
    the sampler tails settle over several hundred picoseconds and move the buffer delay."""
    return phase_frequency(wave["time"], [wave[f"v(r{k})"] for k in range(PHASES)], start=start)


# A point whose period still drifts in the window is run once more for as long again, and
# measured over a window of the same length at the end of that run.
DRIFT_RERUN_STOP = SETTLE + 2 * WINDOW
DRIFT_RERUN_START = DRIFT_RERUN_STOP - WINDOW


def measure_tuning(setup, folder, points):
    """Frequency at each code, with the oscillator under its bench loads.

    setup is a spice.Setup, folder the directory for decks and waveforms, and points a list of
    (band, fine) pairs. Returns {(band, fine): frequency in Hz}. Raises spice.SimulationError
    when a run fails or a point has no clean, settled oscillation.
    """
    table = {}
    for point, wave in run_points(setup, folder, points).items():
        try:
            phases = [wave[f"v(r{k})"] for k in range(PHASES)]
            counted = whole_periods(wave["time"], phases)
            if counted < PERIODS:
                stop = longer_stop(wave["time"], phases)
                print(f"band {point[0]} fine {point[1]}: {counted} whole periods after {SETTLE:.3g} s, "
                      f"run again to {stop:.3g} s", flush=True)
                wave = run_points(setup, folder, [point], stop=stop)[point]
            try:
                table[point] = wave_frequency(wave)
            except measure.MeasureError as error:
                if "drifts" not in str(error) or wave["time"][-1] >= 0.99 * DRIFT_RERUN_STOP:
                    raise
                print(f"band {point[0]} fine {point[1]}: {error}, measured again from "
                      f"{DRIFT_RERUN_START:.3g} s of a run to {DRIFT_RERUN_STOP:.3g} s", flush=True)
                wave = run_points(setup, folder, [point], stop=DRIFT_RERUN_STOP)[point]
                table[point] = wave_frequency(wave, start=DRIFT_RERUN_START)
        except measure.MeasureError as error:
            raise spice.SimulationError(f"band {point[0]} fine {point[1]}: {error}") from None
    return table


def band_lines(table):
    """{band: (lowest fine, its frequency, highest fine, its frequency)} for bands with two codes."""
    by_band = {}
    for (band, fine), frequency in table.items():
        if not np.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"band {band} fine {fine} has frequency {frequency}")
        by_band.setdefault(band, {})[fine] = frequency
    lines = {}
    for band, fines in sorted(by_band.items()):
        if len(fines) < 2:
            continue
        low, high = min(fines), max(fines)
        lines[band] = (low, fines[low], high, fines[high])
    return lines


def find_code(table, f_target, fine_mid=FINES // 2):
    """The (band, fine) nearest f_target, preferring a band whose FINE lands near mid-range.

    table is {(band, fine): frequency in Hz} with at least two FINE codes per band. Each band is
    taken as linear in FINE between its lowest and highest measured codes. Among the bands whose
    range holds f_target, the one whose FINE is closest to fine_mid wins. When no band holds it,
    the nearest end of any band is returned.
    """
    lines = band_lines(table)
    if not lines:
        raise ValueError("no band has two FINE codes")
    best, best_distance = None, None
    for band, (fine_low, f_low, fine_high, f_high) in lines.items():
        if f_low <= f_target <= f_high:
            fine = fine_low + (f_target - f_low) * (fine_high - fine_low) / (f_high - f_low)
            fine = int(round(min(max(fine, fine_low), fine_high)))
            distance = abs(fine - fine_mid)
            if best is None or distance < best_distance:
                best, best_distance = (band, fine), distance
    if best is not None:
        return best
    ends = [(abs(frequency - f_target), (band, fine)) for band, (fine_low, f_low, fine_high, f_high) in lines.items()
            for fine, frequency in ((fine_low, f_low), (fine_high, f_high))]
    return min(ends)[1]


def band_edges(table):
    """{band: (f_low, f_high)}, the band's frequencies at its lowest and highest FINE code."""
    edges = {}
    for band, (_, f_low, _, f_high) in band_lines(table).items():
        if f_high <= f_low:
            raise ValueError(f"band {band} does not rise with FINE ({f_low:.6g} to {f_high:.6g} Hz)")
        edges[band] = (f_low, f_high)
    return edges


def overlaps(edges):
    """{band: overlap of band and band + 1 as a percentage of the wider one's width}."""
    bands = sorted(edges)
    if len(bands) < 2:
        raise ValueError("overlap needs two bands or more")
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError("bands are not contiguous")
    shares = {}
    for band in bands[:-1]:
        (low_a, high_a), (low_b, high_b) = edges[band], edges[band + 1]
        wider = max(high_a - low_a, high_b - low_b)
        shares[band] = 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / wider
    return shares


def summary(table):
    """Figures of a tuning table: range, least overlap and narrowest band, with their bands."""
    edges = band_edges(table)
    shares = overlaps(edges)
    spans = {band: 200.0 * (high - low) / (high + low) for band, (low, high) in edges.items()}
    worst = min(shares, key=shares.get)
    narrow = min(spans, key=spans.get)
    return {
        "f_low_ghz": edges[min(edges)][0] / 1e9,
        "f_high_ghz": edges[max(edges)][1] / 1e9,
        "overlap_pct": shares[worst],
        "overlap_band": worst,
        "span_min_pct": spans[narrow],
        "span_band": narrow,
    }


def write_csv(table, path, comments=()):
    """The table as band, fine and frequency in GHz, one code a row, after # comment lines."""
    lines = [f"# {line}" for line in comments]
    lines.append("band,fine,f_ghz")
    for (band, fine), frequency in sorted(table.items()):
        lines.append(f"{band},{fine},{frequency / 1e9:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_csv(path):
    """Inverse of write_csv: ({(band, fine): frequency in Hz}, [comment lines])."""
    path = Path(path)
    comments, rows = [], []
    for line in path.read_text().split("\n"):
        if line.startswith("#"):
            comments.append(line[1:].strip())
        elif line.strip():
            rows.append(line.strip())
    if not rows or rows[0] != "band,fine,f_ghz":
        raise ValueError(f"{path}: no band,fine,f_ghz header")
    table = {}
    for row in rows[1:]:
        fields = row.split(",")
        if len(fields) != 3:
            raise ValueError(f"{path}: bad row {row!r}")
        try:
            band, fine, f_ghz = int(fields[0]), int(fields[1]), float(fields[2])
        except ValueError:
            raise ValueError(f"{path}: bad row {row!r}") from None
        if not np.isfinite(f_ghz) or f_ghz <= 0:
            raise ValueError(f"{path}: bad frequency in {row!r}")
        if (band, fine) in table:
            raise ValueError(f"{path}: band {band} fine {fine} appears twice")
        table[(band, fine)] = f_ghz * 1e9
    if not table:
        raise ValueError(f"{path} holds no rows")
    return table, comments


# Settings away from the corner

# names that with_settings can set, besides the temperature and the supply
SETTING_PARAMS = ("r_scale", "c_scale", "wire_scale", "c_local", "c_block", "c_lane", "vt_sigma")


def with_settings(setup, folder, settings):
    """A copy of setup whose header is the corner's own, followed by lines that set the values
    in settings ({"temp": -40, "vdd": 0.665, "r_scale": 0.85, ...}).

    ngspice takes the last .temp line of a deck and the last definition of a parameter, and a
    later .param line is used by every expression of the deck, inside the subcircuits too. The
    header goes into folder/header.spice.
    """
    if not settings:
        raise ValueError("no setting to change")
    if unknown := [name for name in settings if name not in ("temp", "vdd", *SETTING_PARAMS)]:
        raise ValueError(f"no setting named {', '.join(unknown)}")
    values = {}
    for name, value in settings.items():
        value = float(value)
        if not np.isfinite(value):
            raise ValueError(f"{name} set to {value}")
        values[name] = value
    lines = [f"* corner {setup.corner} with " + ", ".join(f"{name} {value:g}" for name, value in values.items()),
             f'.include "{setup.header}"']
    if "temp" in values:
        lines.append(f".temp {values['temp']:g}")
    params = {name: value for name, value in values.items() if name != "temp"}
    if params:
        lines.append(".param " + " ".join(f"{name}={value!r}" for name, value in params.items()))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return dataclasses.replace(setup, header=header, vdd=values.get("vdd", setup.vdd),
                               temp=values.get("temp", setup.temp),
                               params={**setup.params, **{name: value for name, value in params.items()
                                                          if name != "vdd"}})


def measure_with_settings(setup, folder, settings, points):
    """measure_tuning of points in folder under with_settings(setup, folder, settings).

    Returns the shifted setup and the table. Where the supply and temperature stay the corner's,
    the corner's own operating points seed the runs first, which saves two operating points that
    take up to 45 s at ff. Should that fail, the runs start again from their own.
    """
    shifted = with_settings(setup, folder, settings)
    if shifted.vdd == setup.vdd and shifted.temp == setup.temp:
        key = seed_key(shifted)
        SEEDS[key] = starting_points(setup, setup.folder)
        try:
            return shifted, measure_tuning(shifted, folder, points)
        except spice.SimulationError as error:
            print(f"{folder}: {error}; the runs start over from their own operating points", flush=True)
            del SEEDS[key]
    return shifted, measure_tuning(shifted, folder, points)


def worst_crossings(results):
    """{"f_low": (crossing, Hz), "f_high": (crossing, Hz)} from (crossing, "f_low" or "f_high", Hz)
    triples: the highest bottom of the range and the lowest top, each with its crossing."""
    worst = {}
    for name, kind, frequency in results:
        if kind not in ("f_low", "f_high"):
            raise ValueError(f"crossing {name}: no range end named {kind}")
        if not (np.isfinite(frequency) and frequency > 0):
            raise ValueError(f"crossing {name}: frequency {frequency}")
        if kind not in worst or (frequency > worst[kind][1] if kind == "f_low" else frequency < worst[kind][1]):
            worst[kind] = (name, float(frequency))
    if not worst:
        raise ValueError("no crossing measured")
    return worst


# Drift over temperature

COLD = -40.0
HOT = 125.0
ANALYSIS_TEMP = re.compile(r"(?m)^Doing analysis at TEMP = ([-+\d.eE]+)")


def analysis_temperatures(log):
    """Temperatures of the analyses in an ngspice log, in the order they ran."""
    return [float(value) for value in ANALYSIS_TEMP.findall(log)]


def band_at_fine(table, f_target, fine=FINES // 2):
    """The band whose frequency at one FINE code is nearest f_target, each band taken as linear
    in FINE between its lowest and highest measured codes."""
    lines = band_lines(table)
    if not lines:
        raise ValueError("no band has two FINE codes")

    def at_fine(line):
        fine_low, f_low, fine_high, f_high = line
        return f_low + (fine - fine_low) * (f_high - f_low) / (fine_high - fine_low)

    return min(lines, key=lambda band: abs(at_fine(lines[band]) - f_target))


def check_temperature(log_path, temp):
    """Raise unless the ngspice log at log_path shows its one analysis at temp, in C."""
    log_path = Path(log_path)
    if not log_path.exists():
        raise spice.SimulationError(f"{log_path} does not exist")
    found = analysis_temperatures(log_path.read_text(errors="replace"))
    if found != [float(temp)]:
        raise spice.SimulationError(f"{log_path}: analyses at {found} C, not one at {temp:g} C")


def temperature_run(setup, folder, band, fine, temperatures=(COLD, HOT)):
    """{temperature: frequency in Hz} of one code at each temperature, from the tuning deck under
    a header that sets it (with_settings). Each temperature finds its own operating points,
    since Newton from those of another temperature can fail. The tuning log must show the
    analysis at the temperature asked for, so a setting that ngspice ignored fails here."""
    frequencies = {}
    for temp in temperatures:
        run = Path(folder) / f"temp_{temp:+.0f}"
        _, found = measure_with_settings(setup, run, {"temp": temp}, [(band, fine)])
        frequencies[float(temp)] = found[(band, fine)]
        check_temperature(run / point_name(band, fine) / "tuning.log", temp)
    return frequencies


def drift_margin(centre, bottom, top, below, above, temperatures):
    """FINE span left on each side of a mid-FINE lock point, against the drift over temperature.

    centre, bottom and top are the band's frequencies at FINE 128, 0 and 255 at the corner's own
    temperature, below and above those of the next band down and up at FINE 128 (None beyond the
    ends), and temperatures is {C: frequency} of the same code at two temperatures or more.
    Band search leaves the lock point at most half a band step from FINE 128, so half the step
    towards each side is taken off that side's span. At an end band the one step there is used
    on both sides. The loop can lock anywhere in the temperature range and the temperature can
    then move either way, so each side must cover the whole swing of the frequency. Every share
    is of centre, in %.
    """
    values = [centre, bottom, top, *temperatures.values()] + [value for value in (below, above) if value is not None]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"a frequency is missing or not positive: {values}")
    if not bottom < centre < top:
        raise ValueError(f"FINE 0, 128 and 255 give {bottom:.6g}, {centre:.6g} and {top:.6g} Hz, not rising")
    if below is None and above is None:
        raise ValueError("no neighbouring band")
    if (below is not None and below >= centre) or (above is not None and above <= centre):
        raise ValueError("the neighbouring bands are not below and above the band")
    if len(temperatures) < 2:
        raise ValueError("drift needs two temperatures or more")
    step_up = above - centre if above is not None else centre - below
    step_down = centre - below if below is not None else above - centre
    up = 100.0 * (top - centre - step_up / 2) / centre
    down = 100.0 * (centre - bottom - step_down / 2) / centre
    cold, hot = min(temperatures), max(temperatures)
    drift = 100.0 * (temperatures[hot] - temperatures[cold]) / centre
    swing = 100.0 * (max(temperatures.values()) - min(temperatures.values())) / centre
    side = "up" if up < down else "down"
    return {"drift_pct": drift, "swing_pct": swing, "up_pct": up, "down_pct": down, "side": side,
            "margin_pct": min(up, down) - swing}


# Second oscillator on IB1

SECOND_BAND = 16
SECOND_FINE = FINES // 2

# At ss the first ring was still 50 ppm off its final frequency 1 ns after its kick.
SECOND_SETTLE = 1.5e-9
SECOND_WINDOW = 1.0e-9
SECOND_GUARD = 0.5e-9
SECOND_RISE = SECOND_SETTLE + SECOND_WINDOW
SECOND_FALL = SECOND_RISE + SECOND_GUARD + SECOND_WINDOW
SECOND_STOP = SECOND_FALL + SECOND_GUARD + SECOND_WINDOW

# The run goes on a little past the last window, so the window ends on a sample.
SECOND_SPARE = 50e-12

# (name, start, stop) of the windows over which the first ring's frequency is compared
SECOND_WINDOWS = (("before", SECOND_SETTLE, SECOND_RISE),
                  ("high", SECOND_RISE + SECOND_GUARD, SECOND_FALL),
                  ("after", SECOND_FALL + SECOND_GUARD, SECOND_STOP))

# first oscillator's nodes as they are named in the second oscillator
SECOND_NAMES = ((re.compile(r"^xdco\."), "xsecond."), (re.compile(r"^r(\d)$"), r"q\1"),
                (re.compile(r"^c?(band|fine)(\d)(_src)?$"), r"s\1\2\3"), (re.compile(r"^bypass$"), "sbypass"))


def second_nodeset(band, fine, low, high):
    """A .nodeset line for the second-loop deck: the first oscillator at (band, fine) and the
    second, renamed, at its own code, both from the fixture's seeds."""
    values = nodeset_values(band, fine, low, high)
    for node, value in nodeset_values(SECOND_BAND, SECOND_FINE, low, high).items():
        for pattern, name in SECOND_NAMES:
            if pattern.match(node):
                values[pattern.sub(name, node)] = value
                break
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())


def second_loop_run(setup, folder, band, fine):
    """Waveforms of the second-loop deck with the first oscillator at (band, fine)."""
    folder = Path(folder)
    low, high = starting_points(setup, setup.folder)
    run_deck(setup, folder, "second_loop", [
        code_params(band, fine, setup.vdd),
        f".param step={STEP:g} stop={SECOND_STOP + SECOND_SPARE:g} rise={SECOND_RISE:g} fall={SECOND_FALL:g}",
        second_nodeset(band, fine, low, high)])
    wave = spice.read_table(folder / "second_loop.txt")
    if wave["time"][-1] < SECOND_STOP:
        raise spice.SimulationError(f"{folder}/second_loop.txt ends at {wave['time'][-1]:.3g} s")
    return wave


def window_frequency(time, phases, start, stop):
    """phase_frequency over the samples from start to stop."""
    time = np.asarray(time, dtype=float)
    if not start < stop:
        raise measure.MeasureError(f"a window from {start:.4g} to {stop:.4g} s")
    if time.size < 2 or time[-1] < stop:
        raise measure.MeasureError(f"the waveform ends before {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    for wave in phases:
        if np.shape(wave) != time.shape:
            raise measure.MeasureError("a phase and the time axis differ in length")
    return phase_frequency(time[inside], [np.asarray(wave, dtype=float)[inside] for wave in phases], start)


def window_steps(time, phases, windows):
    """Frequency of each window and the step in ppm from each window to the next.

    windows is a sequence of (name, start, stop). Returns ({name: Hz}, [(from, to, ppm)]).
    """
    if len(windows) < 2:
        raise ValueError("a step needs two windows or more")
    frequencies = {name: window_frequency(time, phases, start, stop) for name, start, stop in windows}
    names = [name for name, _, _ in windows]
    steps = [(first, second, 1e6 * (frequencies[second] - frequencies[first]) / frequencies[first])
             for first, second in zip(names[:-1], names[1:])]
    return frequencies, steps


def largest_step(steps):
    """The (from, to, ppm) of largest magnitude."""
    if not steps:
        raise ValueError("no step")
    if not all(np.isfinite(ppm) for _, _, ppm in steps):
        raise ValueError("a step is not finite")
    return max(steps, key=lambda step: abs(step[2]))
