"""Oscillator bench: tuning range, band overlap, fine gain and power with the lane loads."""

import sys

import numpy as np

from rxpll import measure, spice, tuning

TARGET = 4.8e9

# FINE offset either side of the 4.8 GHz code for the fine gain
FINE_STEP = 32

# band search starts at mid-code
STARTUP_CODE = (tuning.BANDS // 2, tuning.FINES // 2)
STARTUP_CORNER = "tt"

# drift over temperature at the code nearest the mid-range channel
DRIFT_TARGET = 4.625e9

# Crossings of the corner ranges that each corner runs. Both ends of the range are measured at
# each, because on the ring the resistors act through the bias current as well as through the
# wires and bands, and the worse end of a crossing is not known ahead.
CROSSINGS = {
    "tt": (("tt_r_high_c_low", {"r_scale": 1.15, "c_scale": 0.90}),
           ("tt_r_low_c_high", {"r_scale": 0.85, "c_scale": 1.10})),
    "ss": (("ss_cold", {"temp": -40}),
           ("ss_passives_low", {"r_scale": 0.85, "c_scale": 0.90})),
    "ff": (("ff_hot_low", {"temp": 125, "vdd": 0.665}),
           ("ff_passives_high", {"r_scale": 1.15, "c_scale": 1.10})),
}
RANGE_CODES = {"f_low": (0, 0), "f_high": (tuning.BANDS - 1, tuning.FINES - 1)}


def startup(setup):
    """Worst gate error at the end of the bias wait and after BYPASS falls, in % of the final drive.

    The final level of each gate is the operating point with BYPASS low, as in tracking.
    """
    band, fine = STARTUP_CODE
    final = tuning.operating_point(setup, setup.folder, band, fine, "startup_final")
    wave = tuning.startup_run(setup, setup.folder / "startup", band, fine)
    settle, jump = {}, {}
    for gate in tuning.GATES:
        if gate not in final or f"v({gate})" not in wave:
            raise spice.SimulationError(f"no value of {gate} in the start-up runs")
        settle[gate] = tuning.settle_pct(wave["time"], wave[f"v({gate})"], final[gate], setup.vdd,
                                         tuning.RELEASE_TIME)
        jump[gate] = tuning.jump_pct(wave["time"], wave[f"v({gate})"], final[gate], setup.vdd,
                                     tuning.RELEASE_TIME)
    return settle, jump


def drift(setup, table):
    """Figures of the drift over temperature at the band nearest DRIFT_TARGET at mid-FINE."""
    mid = tuning.FINES // 2
    band = tuning.band_at_fine(table, DRIFT_TARGET, mid)
    centres = {}
    for _ in range(tuning.BANDS):
        wanted = [(near, mid) for near in (band - 1, band, band + 1)
                  if 0 <= near < tuning.BANDS and near not in centres]
        if wanted:
            found = tuning.measure_tuning(setup, setup.folder, wanted)
            centres.update({near: frequency for (near, _), frequency in found.items()})
        nearest = min(centres, key=lambda near: abs(centres[near] - DRIFT_TARGET))
        if nearest == band:
            break
        band = nearest
    # At ss and ff the corner's own temperature is one of the two, and the figure there is
    # printed beside the corner's own as a check of the temperature setting.
    temperatures = tuning.temperature_run(setup, setup.folder / f"drift_b{band:02d}", band, mid)
    if setup.temp in temperatures:
        print(f"band {band}, FINE {mid} at {setup.temp:g} C: {temperatures[setup.temp] / 1e9:.6f} GHz with the "
              f"temperature set again, {centres[band] / 1e9:.6f} GHz at the corner")
    temperatures.setdefault(setup.temp, centres[band])
    figures = tuning.drift_margin(centres[band], table[(band, 0)], table[(band, tuning.FINES - 1)],
                                  centres.get(band - 1), centres.get(band + 1), temperatures)
    return band, temperatures, figures


def crossings(setup):
    """[(crossing, range end, Hz)] of the crossings that this corner runs."""
    results = []
    for name, settings in CROSSINGS.get(setup.corner, ()):
        folder = setup.folder / f"crossing_{name}"
        _, found = tuning.measure_with_settings(setup, folder, settings, list(RANGE_CODES.values()))
        if "temp" in settings:
            for code in RANGE_CODES.values():
                tuning.check_temperature(folder / tuning.point_name(*code) / "tuning.log", settings["temp"])
        results += [(name, kind, found[code]) for kind, code in RANGE_CODES.items()]
    return results


def second_loop(setup, band, fine):
    """The first ring's frequency in each window of the second-loop run, its steps in ppm, and
    the second ring's frequency over the whole run."""
    wave = tuning.second_loop_run(setup, setup.folder / "second_loop", band, fine)
    phases = [wave[f"v(r{k})"] for k in range(tuning.PHASES)]
    try:
        frequencies, steps = tuning.window_steps(wave["time"], phases, tuning.SECOND_WINDOWS)
        other = tuning.window_frequency(wave["time"], [wave["v(q0)"], wave["v(q4)"]], tuning.SECOND_SETTLE,
                                        tuning.SECOND_STOP)
        _, start, stop = tuning.SECOND_WINDOWS[0]
        halves = (("first", start, (start + stop) / 2), ("second", (start + stop) / 2, stop))
        _, [(_, _, floor)] = tuning.window_steps(wave["time"], phases, halves)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"second loop: {error}") from None
    return frequencies, steps, other, floor


def main():
    setup = spice.Setup.from_environment()

    # tuning table
    points = [(band, fine) for band in range(tuning.BANDS) for fine in (0, tuning.FINES - 1)]
    table = tuning.measure_tuning(setup, setup.folder, points)
    figures = tuning.summary(table)

    # fine gain and power near 4.8 GHz
    band, fine = tuning.find_code(table, TARGET)
    low = max(fine - FINE_STEP, 0)
    high = min(low + 2 * FINE_STEP, tuning.FINES - 1)
    waves = tuning.run_points(setup, setup.folder, [(band, low), (band, high)])
    f_low, f_high = (tuning.wave_frequency(waves[(band, code)]) for code in (low, high))
    kdco = (f_high - f_low) / (high - low)
    dco_power = np.mean([tuning.supply_current(wave, "i(vdco)") for wave in waves.values()]) * setup.vdd
    buffer_power = np.mean([tuning.supply_current(wave, "i(vbuf)") for wave in waves.values()]) * setup.vdd
    table[(band, low)], table[(band, high)] = f_low, f_high

    # The start-up run is made at tt only. At ff the operating point with the bias off does
    # not converge, and the rows of the start-up figures are held at tt.
    settle, jump = startup(setup) if setup.corner == STARTUP_CORNER else (None, None)

    cases = [spice.cpu_seconds()]
    drift_band, temperatures, margins = drift(setup, table)
    cases.append(spice.cpu_seconds())
    crossed = crossings(setup)
    worst = tuning.worst_crossings(crossed) if crossed else {}
    cases.append(spice.cpu_seconds())
    second, steps, other, floor = second_loop(setup, band, fine)
    largest = tuning.largest_step(steps)
    cases.append(spice.cpu_seconds())

    csv = setup.folder / "tuning.csv"
    tuning.write_csv(table, csv, [
        f"bench dco, corner {setup.corner} ({setup.vdd:g} V, {setup.temp:g} C), schematic on transistors",
        f"netlist {setup.netlist}",
        f"power and fine gain at band {band}, FINE {low} and {high}",
    ])

    print(f"tuning table of {len(table)} codes in {csv}")
    print(f"least overlap between bands {figures['overlap_band']} and {figures['overlap_band'] + 1}, "
          f"narrowest band {figures['span_band']} at {figures['span_min_pct']:.2f} % of its centre")
    print(f"power and fine gain at band {band}, FINE {low} to {high}, {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz")
    print(f"f_low_ghz = {figures['f_low_ghz']:.4f}")
    print(f"f_high_ghz = {figures['f_high_ghz']:.4f}")
    print(f"overlap_pct = {figures['overlap_pct']:.2f}")
    print(f"span_min_pct = {figures['span_min_pct']:.2f}")
    print(f"kdco_mhz_per_code = {kdco / 1e6:.4f}")
    print(f"power_mw = {dco_power * 1e3:.4f}")
    if settle is None:
        print(f"start-up transient not run at {setup.corner}, only at {STARTUP_CORNER}")
    else:
        for gate in tuning.GATES:
            print(f"{gate}: {settle[gate]:.4f} % off its final drive at the end of the bias wait, "
                  f"{jump[gate]:.4f} % at worst after BYPASS falls")
        print(f"bias_settle_pct = {max(settle.values()):.4f}")
        print(f"bias_jump_pct = {max(jump.values()):.4f}")
    print(f"phasebuf_power_mw = {buffer_power * 1e3:.4f}")

    mid = tuning.FINES // 2
    print(f"drift at band {drift_band}, FINE {mid}: " + ", ".join(
        f"{frequency / 1e9:.4f} GHz at {temp:g} C" for temp, frequency in sorted(temperatures.items())))
    print(f"FINE span left above and below a lock point half a band step off FINE {mid}: "
          f"{margins['up_pct']:.2f} % and {margins['down_pct']:.2f} %, swing over temperature "
          f"{margins['swing_pct']:.2f} %, narrower side {margins['side']}")
    print(f"drift_pct = {margins['drift_pct']:.3f}")
    print(f"drift_margin_pct = {margins['margin_pct']:.3f}")

    for name, settings in CROSSINGS.get(setup.corner, ()):
        ends = {kind: frequency for crossing, kind, frequency in crossed if crossing == name}
        print(f"crossing {name} (" + ", ".join(f"{key} {value:g}" for key, value in settings.items()) + "): "
              f"{ends['f_low'] / 1e9:.4f} to {ends['f_high'] / 1e9:.4f} GHz")
    for kind in ("f_low", "f_high"):
        if kind in worst:
            print(f"{kind} is worst at crossing {worst[kind][0]}")
            print(f"{kind}_crossing_ghz = {worst[kind][1] / 1e9:.4f}")

    print(f"second loop: first ring at band {band}, FINE {fine}, second at band {tuning.SECOND_BAND}, "
          f"FINE {tuning.SECOND_FINE}, its BYPASS high from {tuning.SECOND_RISE * 1e9:g} to "
          f"{tuning.SECOND_FALL * 1e9:g} ns; " + ", ".join(
              f"{frequency / 1e9:.6f} GHz {name}" for name, frequency in second.items()))
    print(f"second ring at {other / 1e9:.4f} GHz, first ring {floor:+.1f} ppm from the first half of window "
          f"{tuning.SECOND_WINDOWS[0][0]} to its second")
    for first, then, ppm in steps:
        print(f"first ring from window {first} to {then}: {ppm:+.1f} ppm, "
              f"{ppm * 1e-6 * second[first] / kdco:+.3f} FINE codes")
    print(f"second_loop_step_ppm = {largest[2]:.1f}")
    print(f"second_loop_step_codes = {largest[2] * 1e-6 * second[largest[0]] / kdco:.3f}")
    print("CPU time of the drift, crossing and second-loop cases: " +
          ", ".join(f"{end - start:.1f} s" for start, end in zip(cases[:-1], cases[1:])))
    spice.cpu_report("dco")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"bench dco failed: {error}", file=sys.stderr)
        spice.cpu_report("dco")
        sys.exit(1)
