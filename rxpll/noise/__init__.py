"""Noise sources of the loop: the ring's impulse sensitivity and device noise, and edge jitter."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rxpll import spice, tuning
from rxpll.noise import edges, ring, spectra
from rxpll.noise.plot import plot_by_source
from rxpll.noise.generate import NoiseError, jitter_rms, open_loop_psd, sequences

__all__ = ["measure", "sequences", "jitter_rms", "plot_by_source", "open_loop_psd", "NoiseError", "summary"]

# offsets at which the figures are given
OFFSET = 1e6

# The kick fit reads edges from EDGE_START on. The .noise instants come from the last whole cycle
# that starts after SNAPSHOT_START and ends before the first kick, which at ss begins before
# EDGE_START. The ring's period has settled to 0.1% by 0.35 ns at tt and ss.
EDGE_START = 0.6e-9
SNAPSHOT_START = 0.4e-9


def sensitivity(setup, folder, band, fine, node, period, part=0, parts=1):
    """Kick positions (share of the cycle) and time shifts per charge (s/C) of one node, from one
    part of its kicks."""
    name = "kick_" + node.replace(".", "_") + (f"_part{part}" if parts > 1 else "")
    wave, kicks = ring.kick_run(setup, folder, band, fine, node, period, name, part, parts)
    crossings = ring.node_crossings(wave["time"], [wave[f"v(r{k})"] for k in range(ring.PHASES)], EDGE_START)
    shifts, position, fitted = ring.phase_steps(crossings, kicks, period)
    return wave, position, shifts / ring.KICK_CHARGE[node], fitted


def joined(parts):
    """One node's sensitivity from its parts: the first part's waveform, every kick in cycle order,
    and the mean fitted period."""
    position = np.concatenate([part[1] for part in parts])
    gain = np.concatenate([part[2] for part in parts])
    order = np.argsort(position)
    return parts[0][0], position[order], gain[order], float(np.mean([part[3] for part in parts]))


def held_point(setup, folder, band, fine, volts, name, title):
    """The held circuit's operating point at one instant, every node included, whether it
    needed ring.SHUNT_OHMS at every node, and the start it was found from.

    Newton starts from the transient's level at every unheld node, then, where gmin and source
    stepping end in NaN, with the shunts, then from the filtered gates and the held latches alone, without and with
    the shunts. At ff each start fails at some instant where another passes.
    """
    held = {node: volts[node] for node in ring.HELD}
    gates = dict(held, **{node: volts[node] for node in ["xdco.vb", "xdco.vd"] + ring.LATCHES})
    attempts = [("", volts, False), ("_shunt", volts, True), ("_gates", gates, False), ("_gates_shunt", gates, True)]
    for number, (suffix, start, shunt) in enumerate(attempts):
        deck_name = f"{name}_op{suffix}"
        try:
            log = spice.run(spice.deck(setup, title, ring.held_point_deck(setup, band, fine, start, shunt)), folder,
                            deck_name)
        except spice.SimulationError:
            if number == len(attempts) - 1:
                raise
            continue
        return dict(held, **ring.held_point(log, folder, deck_name)), shunt, start


def instant_noise(setup, folder, band, fine, volts, index):
    """Noise current spectra of the held nodes at one instant.

    The held circuit's operating point is solved once, and the .noise deck starts from it.
    Returns (frequency, {node: (total, rest, {device: flicker level})}). Each raw file is about
    2 MB and there are 180 a corner, so it is removed once read.
    """
    name = f"noise_{index:02d}"
    title = f"band {band} fine {fine}, {setup.corner}"
    point, shunt, start = held_point(setup, folder, band, fine, volts, name,
                                     f"rxpll ring held at instant {index}, {title}")
    # At ff a .noise deck can still lose the point it was given. The shunts have found it again
    # where that happened, and otherwise the deck starts as the operating point deck did.
    tries = [(point, shunt)] + ([(point, True)] if not shunt else []) + [(start, shunt)]
    for number, (guess, shunted) in enumerate(tries):
        text, held = ring.noise_deck(setup, band, fine, guess, name, shunted)
        try:
            spice.run(spice.deck(setup, f"rxpll ring noise at instant {index}, {title}", text), folder, name)
            break
        except spice.SimulationError:
            if number == len(tries) - 1:
                raise
    found, frequency = {}, None
    for number, node in enumerate(held):
        raw = Path(folder) / f"{name}_{number}.raw"
        columns = ring.read_raw(raw)
        frequency, total, _, rest = ring.split_noise(columns)
        found[node] = (total, rest, ring.device_flicker(columns))
        raw.unlink()
    return frequency, found


def ring_start(setup, folder, band, fine):
    """Operating points that seed the ring's decks, and the ring's period at the code."""
    tuning.starting_points(setup, folder)
    return ring.ring_period(setup, folder, band, fine)


def measure(setup, folder, band, fine, workers=2, pool=None, start=None, edge_pool=None):
    """Every noise parameter of the ring, the bias path, the refbuf and the DTC at one corner.

    Each simulation is a job of pool (the edge decks of edge_pool where given), which may be
    shared with other measurements, or of a pool of workers threads made here. start may be a
    future of ring_start at the same folder and code, submitted earlier. The ring's kicks, its
    .noise decks and the edge decks run side by side.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if pool is None:
        with ThreadPoolExecutor(max(1, int(workers))) as own:
            return measure(setup, folder, band, fine, pool=own, start=start)
    edge_pool = edge_pool or pool

    # The ring's decks go first, because the kicks are the longest runs of the corner.
    if start is None:
        start = pool.submit(ring_start, setup, folder, band, fine)
    with ThreadPoolExecutor(1) as side:
        edge_job = side.submit(edges.measure_edges, setup, folder, edge_pool)
        period = start.result()

        # impulse sensitivity of R0 and of the starved rail
        kicks = {node: [pool.submit(sensitivity, setup, folder, band, fine, node, period, part, ring.KICK_PARTS)
                        for part in range(ring.KICK_PARTS)]
                 for node in ("r0", ring.STARVED)}

        # noise currents at instants of one cycle, which begins at R0's mid-swing in the whole kick run
        snapshot = pool.submit(ring.snapshot_run, setup, folder, band, fine, period)
        wave, r0_position, r0_gain, fitted = joined([job.result() for job in kicks["r0"]])
        instants, volts = ring.snapshots(snapshot.result(), period, SNAPSHOT_START,
                                         level=ring.mid_swing(wave, SNAPSHOT_START))
        jobs = [pool.submit(instant_noise, setup, folder, band, fine, {node: values[index]
                                                                        for node, values in volts.items()}, index)
                for index in range(instants.size)]

        _, vr_position, vr_gain, _ = joined([job.result() for job in kicks[ring.STARVED]])
        noise = [job.result() for job in jobs]
        edge_jitter = edge_job.result()

    frequency = noise[0][0]
    nodes = [f"r{k}" for k in range(ring.PHASES)]
    white = np.zeros((len(nodes), instants.size))
    flicker = np.zeros_like(white)
    for index, (_, found) in enumerate(noise):
        for number, node in enumerate(nodes):
            white[number, index], flicker[number, index] = spectra.white_flicker(frequency, found[node][0])
    gains = [spectra.node_sensitivity(r0_position, r0_gain, k, ring.PHASES, instants) for k in range(ring.PHASES)]
    white_s_y, coherent_s_y = spectra.ring_fm(gains, white, flicker)
    devices = sorted({device for _, found in noise for node in nodes for device in found[node][2]})
    per_device = np.array([[[found[node][2].get(device, 0.0) for _, found in noise] for device in devices]
                           for node in nodes])
    flicker_s_y = spectra.device_flicker_fm(gains, per_device)

    bias_spectra = np.array([found[ring.STARVED][1] for _, found in noise])
    vr_at_instants = ring.periodic_interp(vr_position, vr_gain, instants)
    bias_s_y = spectra.bias_fm(vr_at_instants, bias_spectra, frequency)
    in_band = frequency <= spectra.FIT_LIMIT

    return {
        "corner": setup.corner,
        "vdd": setup.vdd,
        "temp": setup.temp,
        "band": int(band),
        "fine": int(fine),
        "method": "ring impulse sensitivity from charge kicks and .noise at held instants, schematic on transistors",
        "ring": {
            "period_s": period,
            "kicked_period_s": fitted,
            "frequency_hz": 1 / period,
            "white_s_y": white_s_y,
            "flicker_s_y": flicker_s_y,
            "flicker_s_y_one_source": coherent_s_y,
            "isf": {
                "r0": {"position": r0_position.tolist(), "s_per_c": r0_gain.tolist(),
                       "kick_c": ring.KICK_CHARGE["r0"]},
                ring.STARVED: {"position": vr_position.tolist(), "s_per_c": vr_gain.tolist(),
                               "kick_c": ring.KICK_CHARGE[ring.STARVED]},
            },
            "instants": instants.tolist(),
            "node_white_a2_hz": white.tolist(),
            "node_flicker_a2": flicker.tolist(),
        },
        "bias": {"frequency_hz": frequency[in_band].tolist(), "s_y": bias_s_y[in_band].tolist(),
                 "vr_current_a2_hz": bias_spectra.mean(axis=0)[in_band].tolist()},
        "edges": edge_jitter,
    }


def summary(measured, offset=OFFSET):
    """Figures of one corner: open-loop phase noise at offset by source, flicker corner, edge jitter."""
    carrier = measured["ring"]["frequency_hz"]
    white, flicker = measured["ring"]["white_s_y"], measured["ring"]["flicker_s_y"]
    bias = float(np.interp(np.log(offset), np.log(measured["bias"]["frequency_hz"]), measured["bias"]["s_y"]))
    levels = {"dco_white": white, "dco_flicker": flicker / offset, "bias": bias}
    figures = {f"pn_{source}_dbc_hz": float(spectra.phase_noise_dbc(level, offset, carrier))
               for source, level in levels.items()}
    figures["pn_ring_dbc_hz"] = float(spectra.phase_noise_dbc(white + flicker / offset, offset, carrier))
    figures["pn_total_dbc_hz"] = float(spectra.phase_noise_dbc(sum(levels.values()), offset, carrier))
    figures["flicker_corner_hz"] = flicker / white if white > 0 else float("inf")
    isf = measured["ring"]["isf"]["r0"]
    gains = ring.periodic_interp(isf["position"], isf["s_per_c"], np.arange(256) / 256)
    figures["r0_sensitivity_rms_fs_per_fc"] = float(np.sqrt(np.mean(gains ** 2)))
    figures["r0_sensitivity_mean_fs_per_fc"] = float(np.mean(gains))
    figures["refbuf_jitter_fs"] = measured["edges"]["refbuf"]["jitter_s"] * 1e15
    figures["dtc_jitter_fs"] = measured["edges"]["dtc"]["jitter_s"] * 1e15
    return figures

