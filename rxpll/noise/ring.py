"""Impulse sensitivity and device noise of the ring, from the oscillator fixture."""

import re
from pathlib import Path

import numpy as np

from rxpll import measure, spice, tuning

PHASES = tuning.PHASES
STARVED = "xdco.vr"

# kicks
KICKS = 32
KICK_CHARGE = {"r0": 0.3e-15, STARVED: 1.0e-15}
KICK_WIDTH = 3e-12
KICK_EDGE = 1e-12
FIRST_KICK = 1.0e-9

# Kicks land 4 + 11/32 periods apart, so the 32 kicks visit 32 evenly spread points of the cycle.
SPACING = 4 + 11 / 32

# The kicks of one node run as this many decks side by side. Part p takes the kicks from
# p * KICKS / KICK_PARTS on and starts them where the single run's cycle would have them, so
# the parts together visit the same 32 points. Each added deck repeats the first nanosecond.
KICK_PARTS = 2

# The first crossings after a kick are skipped while the ring's amplitude recovers.
RECOVERY = 1.5

# The kick that starts the ring from its balanced operating point, and the tolerances, as in the
# dco bench's tuning deck
START_KICK = "ikick 0 r0 pwl(0 0 2p 100u 10p 100u 12p 0)"
FIXTURE_OPTIONS = ".options method=trap reltol=2e-3 abstol=1e-10"

# The ring nodes move by tenths of a femtosecond per kick, so the tolerances are tighter than
# in the tuning runs, and the step is held at 2 ps.
ISF_OPTIONS = ".options reltol=1e-4 abstol=1e-12 vntol=1e-7"
ISF_STEP = 2e-12

INSTANTS = 20
HELD = [f"r{k}" for k in range(PHASES)] + [STARVED]
# Each phase buffer's input latch can sit near its crossing at a held instant, where the held
# circuit has three operating points and Newton at ff found none. Holding both latch nodes at the
# transient's levels moved the non-ring part of a ring node's noise by under 0.5 % at ff, and
# the total by 3e-6.
LATCHES = [f"xbuf{k}.{side}" for k in range(PHASES) for side in "ab"]
LATCH = "vlatch{index} {node} 0 dc {volts:.9g}"
# Off band switches leave their capacitor nodes with leakage as their only DC path. At some held
# instants Newton needs this much to ground at every node, which adds 1.6e-32 A^2/Hz of noise
# against 1e-22 A^2/Hz at a ring node.
SHUNT_OHMS = 1e12
NOISE_POINTS = "dec 4 1e3 1e9"


def probes():
    return [f"v({STARVED})", "v(xdco.vb)", "v(xdco.vd)"]


def kick_source(node, period, charge, part=0, parts=1):
    """A PWL current that puts charge on node, once for each kick of this part, and the kick centres."""
    if not (int(parts) >= 1 and KICKS % int(parts) == 0 and 0 <= int(part) < int(parts)):
        raise ValueError(f"part {part} of {parts} does not split {KICKS} kicks evenly")
    count = KICKS // int(parts)
    skipped = int(part) * count * SPACING
    peak = charge / KICK_WIDTH
    centres = FIRST_KICK + (skipped - np.floor(skipped) + np.arange(count) * SPACING) * period
    points = ["0 0"]
    for centre in centres:
        start = centre - (KICK_WIDTH + KICK_EDGE) / 2
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {peak:.6e}",
                   f"{start + KICK_WIDTH:.6e} {peak:.6e}", f"{start + KICK_WIDTH + KICK_EDGE:.6e} 0"]
    return f"iisf 0 {node} pwl({' '.join(points)})", centres


def ring_deck(setup, folder, band, fine, lines, stop, vectors, name, title):
    """The oscillator fixture at one code, a transient to stop, and wrdata of vectors."""
    low, high = tuning.starting_points(setup, folder)
    control = "\n".join([".control", spice.WRDATA, f"tran {ISF_STEP:g} {stop:g} 0 {ISF_STEP:g}",
                          f"wrdata {name}.txt {' '.join(vectors)}", "quit", ".endc"])
    body = "\n".join([tuning.fixture(setup, band, fine), START_KICK, FIXTURE_OPTIONS, ".options klu", ISF_OPTIONS,
                      tuning.nodeset(band, fine, low, high), *lines, control])
    return spice.deck(setup, title, body)


def ring_wave(folder, name, vectors, stop):
    wave = spice.read_table(Path(folder) / f"{name}.txt")
    for column in ["time"] + list(vectors):
        if column not in wave:
            raise spice.SimulationError(f"{folder}/{name}.txt lacks {column}")
    if wave["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"{folder}/{name}.txt ends at {wave['time'][-1]:.3g} s")
    return wave


def kick_run(setup, folder, band, fine, node, period, name, part=0, parts=1):
    """One transient with one part of the charge kicks on node. Returns (waveform columns, kick centres)."""
    source, centres = kick_source(node, period, KICK_CHARGE[node], part, parts)
    stop = centres[-1] + SPACING * period
    vectors = [f"v(r{k})" for k in range(PHASES)] + probes()
    text = ring_deck(setup, folder, band, fine, [source], stop, vectors, name,
                     f"rxpll ring kicks on {node}, band {band} fine {fine}, {setup.corner}")
    spice.run(text, folder, name)
    return ring_wave(folder, name, vectors, stop), centres


def snapshot_run(setup, folder, band, fine, period, name="snapshot"):
    """The kick run of R0 up to its first kick, with every node written.

    Up to there it is the same run sample for sample, and the .noise decks take their held
    levels and their starting guess for every other node from it. The kick source stays in,
    because leaving it out moves the ring's edges by a fraction of a picosecond at ff.
    """
    low, _ = tuning.starting_points(setup, folder)
    vectors = [f"v({node})" for node in low]
    for node in HELD:
        if node not in low:
            raise spice.SimulationError(f"the oscillator operating point lacks {node}")
    source, _ = kick_source("r0", period, KICK_CHARGE["r0"])
    text = ring_deck(setup, folder, band, fine, [source], FIRST_KICK, vectors, name,
                     f"rxpll ring up to the first kick on r0, band {band} fine {fine}, {setup.corner}")
    spice.run(text, folder, name)
    return ring_wave(folder, name, vectors, FIRST_KICK)


def node_crossings(time, phases, start):
    """Rising and falling mid-swing crossings of every ring node after start, as 2 * PHASES arrays.

    Entry 2k holds the rising edges of node k and 2k + 1 its falling edges.
    """
    time = np.asarray(time, dtype=float)
    inside = time >= start
    edges = []
    for wave in phases:
        wave = np.asarray(wave, dtype=float)[inside]
        if not wave.max() - wave.min() >= 0.1:
            raise measure.MeasureError(f"a ring node swings only {wave.max() - wave.min():.3g} V")
        level = (wave.max() + wave.min()) / 2
        edges.append(measure.crossings(time[inside], wave, level, rising=True))
        edges.append(measure.crossings(time[inside], wave, level, rising=False))
    return edges


def phase_steps(edges, kicks, period, recovery=RECOVERY):
    """Time shift of the ring at each kick, from its edges, and where in the cycle each kick fell.

    Every edge train is fitted as offset + m * T + s_j, where s_j is the shift accumulated by
    the kicks before it (s_0 = 0), with one T shared by all trains. Edges within recovery
    periods after a kick are left out. Returns (shifts in s, positive when the ring runs late,
    kick positions as a share of the cycle after R0's rising edge, fitted period).
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise measure.MeasureError("kicks must be two or more, in order")
    rows, values = [], []
    trains = len(edges)
    unknowns = trains + 1 + kicks.size
    for train, times in enumerate(edges):
        times = np.asarray(times, dtype=float)
        if times.size < 3:
            raise measure.MeasureError(f"edge train {train} has {times.size} edges")
        count = np.round((times - times[0]) / period)
        interval = np.searchsorted(kicks, times)
        since = times - np.concatenate([[-np.inf], kicks])[interval]
        for time, index, segment, after in zip(times, count, interval, since):
            if after < recovery * period:
                continue
            row = np.zeros(unknowns)
            row[train] = 1.0
            row[trains] = index
            if segment:
                row[trains + segment] = 1.0
            rows.append(row)
            values.append(time)
    matrix = np.array(rows)
    used = np.count_nonzero(matrix[:, trains + 1:], axis=0)
    if np.any(used[:-1] == 0) or matrix.shape[0] < unknowns + 8:
        raise measure.MeasureError("too few settled edges between kicks")
    solution, *_ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    fitted = solution[trains]
    cumulative = np.concatenate([[0.0], solution[trains + 1:]])
    shifts = np.diff(cumulative)

    # kick position against R0's rising edge, before the kick
    rising = np.asarray(edges[0], dtype=float)
    reference = rising[0] + cumulative[:-1]
    position = np.mod((kicks - reference) / fitted, 1.0)
    return shifts, position, fitted


def periodic_interp(position, values, points):
    """Linear interpolation of samples over one cycle, wrapping at the ends."""
    order = np.argsort(position)
    x, y = np.asarray(position)[order], np.asarray(values)[order]
    x = np.concatenate([x[-1:] - 1.0, x, x[:1] + 1.0])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.mod(points, 1.0), x, y)


def ring_period(setup, folder, band, fine):
    wave = tuning.run_points(setup, folder, [(band, fine)])[(band, fine)]
    return 1.0 / tuning.wave_frequency(wave)


def mid_swing(wave, start):
    """Middle of R0's swing in a waveform after start."""
    ring = wave["v(r0)"][wave["time"] >= start]
    if ring.size < 2:
        raise measure.MeasureError(f"the waveform ends before {start:.3g} s")
    return float((ring.max() + ring.min()) / 2)


def snapshots(wave, period, start, instants=INSTANTS, level=None):
    """Node voltages at instants evenly spread over the last whole cycle of R0 before the first kick.

    The cycle begins where R0 rises through level (by default the middle of its swing in the
    waveform) after start. Returns (positions as a share of the cycle, {node: array of volts})
    with every node the waveform holds.
    """
    time = wave["time"]
    ring = wave["v(r0)"]
    inside = time >= start
    if level is None:
        level = mid_swing(wave, start)
    rising = measure.crossings(time[inside], ring[inside], level, rising=True)
    quiet = rising[rising + period <= FIRST_KICK - (KICK_WIDTH + KICK_EDGE) / 2]
    if quiet.size < 1:
        raise measure.MeasureError("no whole cycle of R0 between the settling time and the first kick")
    position = np.arange(instants) / instants
    when = quiet[-1] + position * period
    nodes = {name[2:-1]: values for name, values in wave.items() if name.startswith("v(") and name.endswith(")")}
    for node in [f"r{k}" for k in range(PHASES)] + [STARVED]:
        if node not in nodes:
            raise measure.MeasureError(f"the waveform lacks v({node})")
    return position, {node: np.interp(when, time, values) for node, values in nodes.items()}


HOLD = """vhold{index} {node} 0 dc {volts:.6f}
hsense{index} sense{index} 0 vhold{index} 1
rsense{index} sense{index} 0 1e6 noisy=0"""


def held_circuit(setup, band, fine, volts, shunt=False):
    """The fixture without its lane samplers, with the ring nodes, VR and the phase buffers'
    latches held at one instant.

    Each holding current of a ring node or VR is copied to a sense node, and every other node of
    volts goes on a .nodeset line. With shunt set, every node has SHUNT_OHMS to ground.
    """
    missing = [node for node in HELD + LATCHES if node not in volts]
    if missing:
        raise spice.SimulationError(f"the held instant has no level for {', '.join(missing[:3])}")
    holds = "\n".join([HOLD.format(index=index, node=node, volts=volts[node]) for index, node in enumerate(HELD)]
                      + [LATCH.format(index=index, node=node, volts=volts[node]) for index, node in enumerate(LATCHES)])
    others = {node: value for node, value in volts.items() if node not in HELD + LATCHES}
    start = ".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in others.items()) if others else ""
    # KLU breaks .noise in this ngspice, so the sparse solver is used.
    options = ".options sparse" + (f" rshunt={SHUNT_OHMS:g}" if shunt else "")
    return "\n".join([tuning.fixture(setup, band, fine, lanes=False), FIXTURE_OPTIONS, holds, options, start])


def held_point_deck(setup, band, fine, volts, shunt=False):
    """The held circuit's operating point, with every node printed."""
    return "\n".join([held_circuit(setup, band, fine, volts, shunt), ".control", "set num_threads=1", "op", "print all",
                       "quit", ".endc"])


def held_point(log, folder, name):
    """{node: volts} of every unheld node in the log of held_point_deck."""
    found = tuning.node_values(log, folder, name, HELD)
    return {node: value for node, value in found.items() if node not in HELD and not node.startswith("sense")}


def noise_deck(setup, band, fine, volts, name, shunt=False):
    """.noise of each holding current in turn, on the held circuit.

    Every .noise solves the operating point again. Started from the held circuit's own
    operating point (held_point) Newton needs no gmin stepping, which makes the deck about
    eight times faster than from the transient's levels.
    """
    lines = [".control", "set num_threads=1", "set filetype=ascii"]
    for index in range(len(HELD)):
        lines += [f"noise v(sense{index}) vdco {NOISE_POINTS} 1", f"write {name}_{index}.raw noise1.all",
                  "destroy all"]
    lines += ["quit", ".endc"]
    return "\n".join([held_circuit(setup, band, fine, volts, shunt), *lines]), list(HELD)


RING_DEVICE = re.compile(r"^onoise_n\.xdco\.xst\d\.\w+\.n1$")
FLICKER_PART = re.compile(r"^onoise_(.+)_1overf$")

# Flicker levels are read where every transfer to the holding source is still flat.
FLICKER_LIMIT = 1e6


def read_raw(path):
    """{name: values} of an ASCII raw file. Names that repeat keep their first column."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} does not exist")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise spice.SimulationError(f"{path} is not an ASCII raw file") from None
    names = [lines[first + index].split()[1] for index in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise spice.SimulationError(f"{path}: {len(numbers)} numbers where {points * (count + 1)} were expected")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path} holds a non-finite value")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    return columns


def split_noise(columns):
    """(frequency, total, ring stages, the rest) as current spectra in A^2/Hz.

    The sense nodes copy the holding current at 1 V/A, so volts read as amperes.
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise spice.SimulationError(f"noise results lack {name}")
    total = columns["onoise_spectrum"] ** 2
    ring = sum((values ** 2 for name, values in columns.items() if RING_DEVICE.match(name)), np.zeros_like(total))
    if not np.any(ring > 0):
        raise spice.SimulationError("noise results hold no ring device")
    return columns["frequency"], total, ring, np.maximum(total - ring, 0.0)


def device_flicker(columns, limit=FLICKER_LIMIT):
    """{device: F} with each device's 1/f part of the current spectrum near F / f, in A^2."""
    frequency = columns["frequency"]
    low = (frequency > 0) & (frequency <= limit)
    if not np.any(low):
        raise spice.SimulationError(f"no noise frequency at or below {limit:g} Hz")
    found = {}
    for name, values in columns.items():
        match = FLICKER_PART.match(name)
        if match:
            found[match[1]] = float(np.median(values[low] ** 2 * frequency[low]))
    if not found:
        raise spice.SimulationError("noise results hold no flicker contribution")
    return found
