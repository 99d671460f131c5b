import concurrent.futures
import dataclasses
import re
import time

import numpy as np
import pytest

from rxpll import measure, spice, tuning


def ring_phases(frequency, duration=1.2e-9, step=1e-12, skew=None, amplitude=0.45):
    """Eight ring phases as clipped sines from 0 to amplitude, R0 first, 45 degrees apart."""
    time = np.arange(0.0, duration, step)
    skew = np.zeros(8) if skew is None else np.asarray(skew)
    phases = []
    for k in range(8):
        angle = 2 * np.pi * frequency * (time - k / (8 * frequency) - skew[k])
        phases.append(amplitude * np.clip(0.5 + 0.8 * np.sin(angle), 0.0, 1.0))
    return time, phases


# band edges and overlap

def test_overlap_is_a_share_of_the_wider_band():
    edges = {0: (3.0e9, 3.2e9), 1: (3.1e9, 3.4e9)}
    assert tuning.overlaps(edges)[0] == pytest.approx(100 * 0.1 / 0.3)
    edges = {0: (3.0e9, 3.3e9), 1: (3.2e9, 3.4e9)}
    assert tuning.overlaps(edges)[0] == pytest.approx(100 * 0.1 / 0.3)


def test_a_gap_between_bands_is_negative():
    edges = {0: (3.0e9, 3.2e9), 1: (3.25e9, 3.45e9)}
    assert tuning.overlaps(edges)[0] == pytest.approx(-25.0)


def test_summary_picks_the_least_overlap_in_either_order():
    table = {(0, 0): 3.0e9, (0, 255): 3.2e9, (1, 0): 3.1e9, (1, 255): 3.3e9, (2, 0): 3.28e9, (2, 255): 3.48e9}
    figures = tuning.summary(table)
    assert figures["overlap_band"] == 1
    assert figures["overlap_pct"] == pytest.approx(10.0)
    assert figures["f_low_ghz"] == pytest.approx(3.0)
    assert figures["f_high_ghz"] == pytest.approx(3.48)

    table = {(0, 0): 3.0e9, (0, 255): 3.2e9, (1, 0): 3.18e9, (1, 255): 3.38e9, (2, 0): 3.2e9, (2, 255): 3.4e9}
    figures = tuning.summary(table)
    assert figures["overlap_band"] == 0
    assert figures["overlap_pct"] == pytest.approx(10.0)


def test_narrowest_band_span_is_a_share_of_its_centre():
    table = {(0, 0): 3.0e9, (0, 255): 3.3e9, (1, 0): 3.2e9, (1, 255): 3.36e9}
    figures = tuning.summary(table)
    assert figures["span_band"] == 1
    assert figures["span_min_pct"] == pytest.approx(100 * 0.16 / 3.28)


def test_a_band_falling_with_fine_is_refused():
    with pytest.raises(ValueError):
        tuning.band_edges({(0, 0): 3.2e9, (0, 255): 3.0e9})


def test_missing_band_or_bad_frequency_is_refused():
    with pytest.raises(ValueError):
        tuning.overlaps({0: (3.0e9, 3.2e9), 2: (3.1e9, 3.3e9)})
    with pytest.raises(ValueError):
        tuning.overlaps({0: (3.0e9, 3.2e9)})
    with pytest.raises(ValueError):
        tuning.band_edges({(0, 0): float("nan"), (0, 255): 3.2e9})


# frequency from the ring phases

def test_frequency_of_eight_phases():
    time, phases = ring_phases(4.8e9)
    assert tuning.phase_frequency(time, phases, start=0.2e-9) == pytest.approx(4.8e9, rel=1e-4)
    time, phases = ring_phases(3.3e9)
    assert tuning.phase_frequency(time, phases, start=0.2e-9) == pytest.approx(3.3e9, rel=1e-4)


def test_one_period_of_window_and_any_duty_cycle_are_enough():
    time = np.arange(0.0, 0.75e-9, 1e-12)
    phases = []
    for k in range(8):
        angle = 2 * np.pi * (2.9e9 * time - k / 8)
        phases.append(0.45 * (np.sin(angle) > 0.4) + 0.05 * np.sin(angle))
    assert tuning.phase_frequency(time, phases, start=0.25e-9) == pytest.approx(2.9e9, rel=2e-3)


def test_spacing_errors_do_not_move_the_frequency():
    skew = [0, 3e-12, -2e-12, 4e-12, 0, -4e-12, 1e-12, 2e-12]
    time, phases = ring_phases(4.8e9, skew=skew)
    assert tuning.phase_frequency(time, phases, start=0.2e-9) == pytest.approx(4.8e9, rel=1e-4)


def test_a_drifting_ring_is_refused():
    time = np.arange(0.0, 1.2e-9, 1e-12)
    frequency = 4.8e9 * (1 + 0.02 * time / time[-1])
    angle = 2 * np.pi * np.cumsum(frequency) * 1e-12
    phases = [0.45 * np.clip(0.5 + 0.8 * np.sin(angle - k * np.pi / 4), 0, 1) for k in range(8)]
    with pytest.raises(measure.MeasureError):
        tuning.phase_frequency(time, phases, start=0.2e-9)


def test_a_stopped_or_short_ring_is_refused():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        tuning.phase_frequency(time, [np.full(time.size, 0.2)] * 8, start=0.2e-9)
    time, phases = ring_phases(4.8e9, duration=0.35e-9)
    with pytest.raises(measure.MeasureError):
        tuning.phase_frequency(time, phases, start=0.3e-9)
    time, phases = ring_phases(4.8e9)
    with pytest.raises(measure.MeasureError):
        tuning.phase_frequency(time, [phase[:-5] for phase in phases], start=0.2e-9)
    phases[3] = phases[3].copy()
    phases[3][700] = np.nan
    with pytest.raises(measure.MeasureError):
        tuning.phase_frequency(time, phases, start=0.2e-9)


# window of a slow ring

def test_a_slow_ring_gets_a_longer_run():
    time, phases = ring_phases(2.5e9, duration=0.7e-9)
    assert tuning.whole_periods(time, phases) < tuning.PERIODS
    # 0.25 ns and 3 periods of 0.4 ns with a fifth to spare, on the 50 ps grid
    assert tuning.longer_stop(time, phases) == pytest.approx(1.70e-9)
    time, phases = ring_phases(1.6e9, duration=0.7e-9)
    assert tuning.longer_stop(time, phases) == pytest.approx(2.50e-9)

    time, phases = ring_phases(4.8e9, duration=0.7e-9)
    assert tuning.whole_periods(time, phases) >= tuning.PERIODS


def test_the_longer_run_ignores_duty_cycle():
    time = np.arange(0.0, 0.7e-9, 1e-12)
    phases = []
    for k in range(8):
        angle = 2 * np.pi * (2.5e9 * time - k / 8)
        phases.append(0.45 * (np.sin(angle) > 0.5) + 0.05 * np.sin(angle))
    assert tuning.longer_stop(time, phases) == pytest.approx(1.70e-9)


def test_the_longer_run_refuses_missing_or_garbled_phases():
    time, phases = ring_phases(2.5e9, duration=0.7e-9)
    with pytest.raises(measure.MeasureError):
        tuning.longer_stop(time, phases[:7])
    with pytest.raises(measure.MeasureError):
        tuning.longer_stop(time, [phase[:-3] for phase in phases])
    garbled = [phase.copy() for phase in phases]
    garbled[2][500] = np.nan
    with pytest.raises(measure.MeasureError):
        tuning.longer_stop(time, garbled)
    with pytest.raises(measure.MeasureError):
        tuning.longer_stop(time, [np.full(time.size, 0.2)] * 8)
    with pytest.raises(measure.MeasureError):
        tuning.longer_stop(time[:200], [phase[:200] for phase in phases])

    # a ring far too slow for any tuning run
    time, phases = ring_phases(0.8e9, duration=1.2e-9)
    with pytest.raises(measure.MeasureError):
        tuning.longer_stop(time, phases)


def test_only_the_slow_points_are_run_again(monkeypatch):
    calls = []

    def fake_run_points(setup, folder, points, probes=(), stop=tuning.SETTLE + tuning.WINDOW):
        calls.append((list(points), stop))
        waves = {}
        for band, fine in points:
            time, phases = ring_phases(2.2e9 if band == 0 else 4.8e9, duration=stop + 1e-12)
            waves[(band, fine)] = {"time": time, **{f"v(r{k})": phase for k, phase in enumerate(phases)}}
        return waves

    monkeypatch.setattr(tuning, "run_points", fake_run_points)
    table = tuning.measure_tuning(None, "unused", [(0, 0), (20, 0)])
    assert table[(0, 0)] == pytest.approx(2.2e9, rel=1e-4)
    assert table[(20, 0)] == pytest.approx(4.8e9, rel=1e-4)
    assert calls[0] == ([(0, 0), (20, 0)], pytest.approx(0.7e-9))
    assert calls[1:] == [([(0, 0)], pytest.approx(1.90e-9))]



def settling_ring(duration, settled_at, step=1e-12):
    """Eight phases whose frequency rises 2 % up to settled_at and holds at 5.0 GHz after it,
    or keeps rising over the whole run when settled_at is None."""
    time = np.arange(0.0, duration, step)
    end = duration if settled_at is None else settled_at
    frequency = 5.0e9 * (1 - 0.02 * np.clip(1 - time / end, 0, 1))
    angle = 2 * np.pi * np.cumsum(frequency) * step
    phases = [0.45 * np.clip(0.5 + 0.8 * np.sin(angle - k * np.pi / 4), 0, 1) for k in range(8)]
    return {"time": time, **{f"v(r{k})": phase for k, phase in enumerate(phases)}}


def test_a_drifting_point_is_measured_again_later(monkeypatch):
    calls = []

    def fake_run_points(setup, folder, points, stop=tuning.SETTLE + tuning.WINDOW):
        calls.append((list(points), stop))
        return {point: settling_ring(stop + 1e-12, 0.6e-9 if point == (31, 255) else 0.1e-9) for point in points}

    monkeypatch.setattr(tuning, "run_points", fake_run_points)
    table = tuning.measure_tuning(None, "unused", [(31, 255), (20, 0)])
    assert table[(31, 255)] == pytest.approx(5.0e9, rel=1e-4)
    assert table[(20, 0)] == pytest.approx(5.0e9, rel=1e-4)
    assert calls[1:] == [([(31, 255)], pytest.approx(1.15e-9))]


def test_a_point_that_keeps_drifting_is_an_error(monkeypatch):
    def fake_run_points(setup, folder, points, stop=tuning.SETTLE + tuning.WINDOW):
        return {point: settling_ring(stop + 1e-12, None) for point in points}

    monkeypatch.setattr(tuning, "run_points", fake_run_points)
    with pytest.raises(spice.SimulationError, match="drifts"):
        tuning.measure_tuning(None, "unused", [(31, 255)])


# operating point

def fake_setup(tmp_path):
    return spice.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "ff", 0.735, -40.0,
                       {"r_scale": 1.15, "c_scale": 1.1}, "")


def failing_run(decks, bias_log, lost_when, point_log):
    """A stand-in for spice.run_deck that records each deck's include, and fails the operating
    point whenever its include holds lost_when."""

    def fake_run(deck, folder, name):
        text = (folder / f"{name}.inc").read_text()
        decks.append((name, text))
        if name == "bias":
            return bias_log
        if lost_when in text:
            raise spice.SimulationError(f"{name}.sp: Error: Transient op failed, timestep too small")
        return point_log

    return fake_run


def test_a_lost_operating_point_is_tried_without_the_switch_nodes(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run_deck", failing_run(decks, "ib0 = 3.4e-01\nxbias.vn = 3.6e-01\n", "v(xdco.s7)",
                                                       "r0 = 2.2e-01\nvdd_dco = 7.35e-01\n"))
    values = tuning.operating_point(fake_setup(tmp_path), tmp_path, tuning.BANDS - 1, tuning.FINES - 1, "seed_high")
    assert values == {"r0": 0.22, "vdd_dco": 0.735}
    assert [name for name, _ in decks] == ["bias", "operating_point", "operating_point"]
    assert "v(xdco.s0)=0.735" in decks[1][1] and "xdco.s" not in decks[2][1]

    # at FINE 0 no switch is closed, so the full start and the bias nodes' start are all there is
    decks.clear()

    def garbled_run(deck, folder, name):
        decks.append((name, (folder / f"{name}.inc").read_text()))
        return "ib0 = 0.34\nxbias.vn = 0.36\n" if name == "bias" else "no node voltages\n"

    monkeypatch.setattr(spice, "run_deck", garbled_run)
    with pytest.raises(spice.SimulationError):
        tuning.operating_point(fake_setup(tmp_path), tmp_path, 0, 0, "seed_low")
    assert [name for name, _ in decks] == ["bias", "operating_point", "operating_point"]


def test_a_lost_operating_point_is_tried_from_the_bias_nodes_alone(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run_deck", failing_run(decks, "ib0 = 1.8e-01\nxbias.vn = 3.6e-01\n", "v(r0)",
                                                       "r0 = 2.2e-01\nvdd_dco = 6.65e-01\n"))
    values = tuning.operating_point(fake_setup(tmp_path), tmp_path, 0, 0, "seed_low")
    assert values == {"r0": 0.22, "vdd_dco": 0.665}
    assert [name for name, _ in decks] == ["bias", "operating_point", "operating_point"]
    last = decks[2][1]
    assert "v(xbias.vn)=0.36" in last and "v(xdco.vb)=0.18" in last
    assert "v(xdco.vr)" not in last and "v(r0)" not in last


def test_every_start_lost_is_an_error(tmp_path, monkeypatch):
    calls = []

    def fake_run(deck, folder, name):
        calls.append(name)
        if name == "bias":
            return "ib0 = 0.34\nxbias.vn = 0.36\n"
        raise spice.SimulationError(f"{folder}/{name}.sp: Error: Transient op failed, timestep too small")

    monkeypatch.setattr(spice, "run_deck", fake_run)
    with pytest.raises(spice.SimulationError, match="operating_point"):
        tuning.operating_point(fake_setup(tmp_path), tmp_path, 3, 255, "seed_high")
    assert calls == ["bias", "operating_point", "operating_point", "operating_point"]


def test_supply_current_over_whole_periods():
    time, phases = ring_phases(4.8e9)
    ripple = 2e-4 * np.sin(2 * np.pi * 4.8e9 * time)
    wave = {"time": time, "v(r0)": phases[0], "i(vdco)": -1.1e-3 + ripple}
    assert tuning.supply_current(wave, "i(vdco)") == pytest.approx(1.1e-3, rel=1e-3)
    wave["i(vdco)"] = wave["i(vdco)"][:-1]
    with pytest.raises(measure.MeasureError):
        tuning.supply_current(wave, "i(vdco)")


# code selection

def test_find_code_prefers_fine_near_mid_range():
    table = {(3, 0): 4.70e9, (3, 255): 4.90e9, (4, 0): 4.75e9, (4, 255): 4.95e9}
    band, fine = tuning.find_code(table, 4.8e9)
    assert band == 3
    assert fine == pytest.approx(127.5, abs=1)
    band, fine = tuning.find_code(table, 4.88e9)
    assert band == 4
    assert fine == pytest.approx(165.75, abs=1)


def test_find_code_outside_the_range_takes_the_nearest_end():
    table = {(3, 0): 4.70e9, (3, 255): 4.90e9, (4, 0): 4.75e9, (4, 255): 4.95e9}
    assert tuning.find_code(table, 5.2e9) == (4, 255)
    assert tuning.find_code(table, 4.5e9) == (3, 0)


def test_code_levels_follow_the_bit_order():
    levels = tuning.code_levels(16, 1, 0.7)
    assert levels["band4"] == 0.7 and levels["band0"] == 0.0
    assert levels["fine0"] == 0.7 and levels["fine7"] == 0.0
    with pytest.raises(ValueError):
        tuning.code_levels(32, 0, 0.7)
    with pytest.raises(ValueError):
        tuning.code_levels(0, -1, 0.7)


def test_code_params_set_every_level_the_deck_reads():
    read = set(re.findall(r"\{(level_\w+)\}", (tuning.DECKS / "codes.sp").read_text()))
    line = tuning.code_params(16, 1, 0.7)
    assert line.startswith(".param ")
    written = dict(item.split("=") for item in line.split()[1:])
    assert set(written) == read and len(read) == tuning.BAND_BITS + tuning.FINE_BITS
    assert written["level_band4"] == written["level_fine0"] == "0.7"
    assert written["level_band0"] == written["level_fine1"] == "0.0"


def test_nodeset_takes_each_bit_node_from_the_matching_seed():
    low = {"r0": 0.28, "xdco.bb3": 0.7, "xdco.xbc2.c3": 0.28, "xdco.fb0": 0.7, "xdco.s0": 0.45}
    high = {"r0": 0.29, "xdco.bb3": 0.0, "xdco.xbc2.c3": 0.0, "xdco.fb0": 0.0, "xdco.s0": 0.7}
    line = tuning.nodeset(8, 0, low, high)
    assert "v(xdco.bb3)=0" in line and "v(xdco.xbc2.c3)=0" in line
    assert "v(xdco.fb0)=0.7" in line and "v(xdco.s0)=0.45" in line and "v(r0)=0.28" in line


# table file

def test_csv_round_trip(tmp_path):
    table = {(0, 0): 3.3e9, (0, 255): 3.55e9, (1, 0): 3.4e9}
    path = tmp_path / "tuning.csv"
    tuning.write_csv(table, path, ["bench dco, corner tt"])
    read, comments = tuning.read_csv(path)
    assert comments == ["bench dco, corner tt"]
    assert read.keys() == table.keys()
    for code, frequency in table.items():
        assert read[code] == pytest.approx(frequency, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "band,fine\n0,0\n",
    "band,fine,f_ghz\n",
    "band,fine,f_ghz\n0,0,3.3\n0,0,3.4\n",
    "band,fine,f_ghz\n0,zero,3.3\n",
    "band,fine,f_ghz\n0,0,-1\n",
    "band,fine,f_ghz\n0,0\n",
])
def test_garbled_csv_is_refused(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        tuning.read_csv(path)


def test_missing_csv_is_refused(tmp_path):
    with pytest.raises(OSError):
        tuning.read_csv(tmp_path / "none.csv")


# start-up of the filtered gates

def gate_wave(final=0.30, start=0.70, tau=40e-9, stop=1.2e-6):
    time = np.linspace(0.0, stop, 12001)
    return time, final + (start - final) * np.exp(-time / tau)


def test_settling_is_a_share_of_the_final_gate_drive():
    time, wave = gate_wave()
    at = 200e-9
    expected = 100 * 0.40 * np.exp(-at / 40e-9) / (0.7 - 0.30)
    assert tuning.settle_pct(time, wave, 0.30, 0.7, at) == pytest.approx(expected, rel=1e-3)
    assert tuning.settle_pct(time, wave, 0.30, 0.7, 1.0e-6) < 1e-6


def test_an_unsettled_gate_reads_as_such():
    time, wave = gate_wave(tau=400e-9)
    assert tuning.settle_pct(time, wave, 0.30, 0.7, 1.024e-6) == pytest.approx(100 * np.exp(-2.56), rel=1e-3)


def test_jump_takes_the_worst_point_after_the_release_on_either_side():
    time = np.linspace(0.0, 1.2e-6, 1201)
    for sign in (1, -1):
        wave = np.full(time.shape, 0.30)
        wave[(time > 1.05e-6) & (time < 1.06e-6)] += sign * 0.004
        wave[(time > 1.08e-6) & (time < 1.09e-6)] += sign * 0.002
        assert tuning.jump_pct(time, wave, 0.30, 0.7, 1.034e-6) == pytest.approx(1.0, rel=1e-6)
        # a bump before the release is not a jump
        assert tuning.jump_pct(time, wave, 0.30, 0.7, 1.1e-6) == pytest.approx(0.0, abs=1e-9)


def test_start_up_figures_refuse_garbled_input():
    time, wave = gate_wave()
    with pytest.raises(measure.MeasureError):
        tuning.settle_pct(time, wave, 0.30, 0.7, 2e-6)
    with pytest.raises(measure.MeasureError):
        tuning.settle_pct(time, wave[:-1], 0.30, 0.7, 1e-6)
    with pytest.raises(measure.MeasureError):
        tuning.settle_pct(time, wave, 0.75, 0.7, 1e-6)
    with pytest.raises(measure.MeasureError):
        tuning.jump_pct(time, wave, 0.30, 0.7, 1.3e-6)
    broken = wave.copy()
    broken[5] = np.nan
    with pytest.raises(measure.MeasureError):
        tuning.jump_pct(time, broken, 0.30, 0.7, 0.0)


# settings away from the corner

def test_settings_follow_the_corner_header(tmp_path):
    setup = fake_setup(tmp_path)
    shifted = tuning.with_settings(setup, tmp_path / "hot", {"temp": 125, "vdd": 0.665, "c_scale": 0.9})
    lines = shifted.header.read_text().split("\n")
    assert lines[1] == f'.include "{setup.header}"'
    assert lines[2:4] == [".temp 125", ".param vdd=0.665 c_scale=0.9"]
    assert (shifted.vdd, shifted.temp) == (0.665, 125.0)
    assert shifted.params == {"r_scale": 1.15, "c_scale": 0.9}
    assert (setup.vdd, setup.temp, setup.params["c_scale"]) == (0.735, -40.0, 1.1)

    shifted = tuning.with_settings(setup, tmp_path / "passives", {"r_scale": 0.85})
    assert ".temp" not in shifted.header.read_text()
    assert (shifted.vdd, shifted.temp, shifted.params["r_scale"]) == (0.735, -40.0, 0.85)


@pytest.mark.parametrize("settings", [{}, {"temperature": 125}, {"vdd": float("nan")}, {"r_scale": "high"}])
def test_a_garbled_setting_is_refused(tmp_path, settings):
    with pytest.raises(ValueError):
        tuning.with_settings(fake_setup(tmp_path), tmp_path, settings)


def test_worst_crossing_in_either_order():
    results = [("a", "f_low", 3.9e9), ("a", "f_high", 5.0e9), ("b", "f_low", 4.1e9), ("b", "f_high", 4.7e9)]
    worst = tuning.worst_crossings(results)
    assert worst == {"f_low": ("b", 4.1e9), "f_high": ("b", 4.7e9)}
    worst = tuning.worst_crossings(results[::-1])
    assert worst == {"f_low": ("b", 4.1e9), "f_high": ("b", 4.7e9)}
    results = [("a", "f_low", 4.1e9), ("a", "f_high", 4.7e9), ("b", "f_low", 3.9e9), ("b", "f_high", 5.0e9)]
    assert tuning.worst_crossings(results) == {"f_low": ("a", 4.1e9), "f_high": ("a", 4.7e9)}


@pytest.mark.parametrize("results", [[], [("a", "f_mid", 4e9)], [("a", "f_low", float("nan"))], [("a", "f_high", 0.0)]])
def test_worst_crossing_refuses_garbled_input(results):
    with pytest.raises(ValueError):
        tuning.worst_crossings(results)


# drift over temperature

def test_band_at_mid_fine():
    table = {(3, 0): 4.40e9, (3, 255): 4.70e9, (4, 0): 4.55e9, (4, 255): 4.85e9, (5, 0): 4.70e9, (5, 255): 5.0e9}
    # 4.5506, 4.7006 and 4.8506 GHz at FINE 128
    assert tuning.band_at_fine(table, 4.625e9 + 1e6) == 4
    assert tuning.band_at_fine(table, 4.625e9 - 1e6) == 3
    assert tuning.band_at_fine(table, 4.9e9) == 5
    with pytest.raises(ValueError):
        tuning.band_at_fine({(3, 0): 4.4e9}, 4.625e9)


def test_drift_margin_takes_the_narrower_side():
    # steps of 100 and 120 MHz, spans of 200 above and 180 below a 4.6 GHz centre, 46 MHz swing
    temperatures = {-40: 4.58e9, 25: 4.6e9, 125: 4.626e9}
    figures = tuning.drift_margin(4.6e9, 4.42e9, 4.8e9, 4.5e9, 4.72e9, temperatures)
    assert figures["up_pct"] == pytest.approx(100 * (200e6 - 60e6) / 4.6e9)
    assert figures["down_pct"] == pytest.approx(100 * (180e6 - 50e6) / 4.6e9)
    assert figures["side"] == "down"
    assert figures["drift_pct"] == pytest.approx(100 * 46e6 / 4.6e9)
    assert figures["margin_pct"] == pytest.approx(100 * (130e6 - 46e6) / 4.6e9)

    # the same band mirrored, and a ring that slows when hot
    temperatures = {-40: 4.626e9, 25: 4.6e9, 125: 4.58e9}
    figures = tuning.drift_margin(4.6e9, 4.4e9, 4.78e9, 4.48e9, 4.7e9, temperatures)
    assert figures["side"] == "up"
    assert figures["drift_pct"] == pytest.approx(-100 * 46e6 / 4.6e9)
    assert figures["margin_pct"] == pytest.approx(100 * (130e6 - 46e6) / 4.6e9)


def test_drift_margin_swing_over_three_temperatures():
    # the corner's own temperature runs fastest
    temperatures = {-40: 4.59e9, 25: 4.6e9, 125: 4.57e9}
    figures = tuning.drift_margin(4.6e9, 4.3e9, 4.9e9, 4.5e9, 4.7e9, temperatures)
    assert figures["swing_pct"] == pytest.approx(100 * 30e6 / 4.6e9)
    assert figures["drift_pct"] == pytest.approx(-100 * 20e6 / 4.6e9)


def test_drift_margin_at_an_end_band_uses_its_one_step():
    temperatures = {-40: 4.6e9, 125: 4.6e9 + 10e6}
    top = tuning.drift_margin(4.6e9, 4.4e9, 4.8e9, 4.5e9, None, temperatures)
    assert top["up_pct"] == pytest.approx(100 * 150e6 / 4.6e9)
    bottom = tuning.drift_margin(4.6e9, 4.4e9, 4.8e9, None, 4.7e9, temperatures)
    assert bottom["down_pct"] == pytest.approx(100 * 150e6 / 4.6e9)


@pytest.mark.parametrize("arguments", [
    (4.6e9, 4.4e9, 4.8e9, 4.5e9, 4.7e9, {-40: 4.6e9}),
    (4.6e9, 4.4e9, 4.8e9, None, None, {-40: 4.6e9, 125: 4.7e9}),
    (4.6e9, 4.8e9, 4.4e9, 4.5e9, 4.7e9, {-40: 4.6e9, 125: 4.7e9}),
    (4.6e9, 4.4e9, 4.8e9, 4.7e9, 4.5e9, {-40: 4.6e9, 125: 4.7e9}),
    (4.6e9, 4.4e9, float("nan"), 4.5e9, 4.7e9, {-40: 4.6e9, 125: 4.7e9}),
    (4.6e9, 4.4e9, 4.8e9, 4.5e9, 4.7e9, {-40: 4.6e9, 125: 0.0}),
])
def test_drift_margin_refuses_garbled_input(arguments):
    with pytest.raises(ValueError):
        tuning.drift_margin(*arguments)


def drift_log(temperatures):
    return "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\nNo. of Data Rows : 400\n"
                   for temp in temperatures)


def fake_temperature_runs(tmp_path, monkeypatch, logs, frequencies={-40.0: 4.1e9, 125.0: 5.0e9}):
    """A measure_tuning that reads the temperature from the header and writes the given log."""
    headers = []

    def fake_measure(setup, folder, points):
        text = setup.header.read_text()
        headers.append(text)
        temp = float(re.search(r"(?m)^\.temp (\S+)$", text)[1])
        assert setup.temp == temp
        (band, fine), = points
        run = folder / tuning.point_name(band, fine)
        run.mkdir(parents=True)
        (run / "tuning.log").write_text(logs[temp])
        return {(band, fine): frequencies[temp]}

    monkeypatch.setattr(tuning, "measure_tuning", fake_measure)
    monkeypatch.setattr(tuning, "starting_points", lambda setup, folder: ({"r0": 0.2}, {"r0": 0.2}))
    monkeypatch.setattr(tuning, "SEEDS", {})
    return headers


def test_temperature_run_sets_each_temperature(tmp_path, monkeypatch):
    headers = fake_temperature_runs(tmp_path, monkeypatch, {-40.0: drift_log([-40]), 125.0: drift_log([125])})
    found = tuning.temperature_run(fake_setup(tmp_path), tmp_path / "drift", 15, 128)
    assert found == {-40.0: 4.1e9, 125.0: 5.0e9}
    assert [text.split("\n")[2] for text in headers] == [".temp -40", ".temp 125"]


@pytest.mark.parametrize("cold_log", [drift_log([25]), drift_log([125]), drift_log([-40, -40]), "", None])
def test_temperature_run_refuses_a_temperature_that_did_not_take(tmp_path, monkeypatch, cold_log):
    logs = {-40.0: cold_log, 125.0: drift_log([125])}
    if cold_log is None:
        def fake_measure(setup, folder, points):
            return {points[0]: 4.1e9}
        monkeypatch.setattr(tuning, "measure_tuning", fake_measure)
        monkeypatch.setattr(tuning, "starting_points", lambda setup, folder: ({"r0": 0.2}, {"r0": 0.2}))
        monkeypatch.setattr(tuning, "SEEDS", {})
    else:
        fake_temperature_runs(tmp_path, monkeypatch, logs)
    with pytest.raises(spice.SimulationError):
        tuning.temperature_run(fake_setup(tmp_path), tmp_path / "drift", 15, 128)


# second oscillator on IB1

def stepped_phases(before, after, at, duration=4e-9, step=1e-12):
    """Eight ring phases whose frequency steps from before to after at time at, phase continuous."""
    time = np.arange(0.0, duration, step)
    cycles = np.where(time < at, before * time, before * at + after * (time - at))
    return time, [0.45 * np.clip(0.5 + 0.8 * np.sin(2 * np.pi * (cycles - k / 8)), 0, 1) for k in range(8)]


def test_window_steps_in_ppm():
    windows = (("before", 0.5e-9, 2.0e-9), ("after", 2.2e-9, 3.7e-9))
    for ppm in (500.0, -300.0):
        time, phases = stepped_phases(4.8e9, 4.8e9 * (1 + ppm * 1e-6), 2.0e-9)
        frequencies, steps = tuning.window_steps(time, phases, windows)
        assert frequencies["before"] == pytest.approx(4.8e9, rel=5e-6)
        assert steps == [("before", "after", pytest.approx(ppm, abs=20))]


def test_a_window_past_the_end_or_garbled_is_refused():
    time, phases = stepped_phases(4.8e9, 4.8e9, 2.0e-9)
    with pytest.raises(measure.MeasureError):
        tuning.window_frequency(time, phases, 3.0e-9, 4.5e-9)
    with pytest.raises(measure.MeasureError):
        tuning.window_frequency(time, phases, 2.0e-9, 1.0e-9)
    with pytest.raises(measure.MeasureError):
        tuning.window_frequency(time, [phase[:-2] for phase in phases], 0.5e-9, 2.0e-9)
    with pytest.raises(ValueError):
        tuning.window_steps(time, phases, (("before", 0.5e-9, 2.0e-9),))


def test_largest_step_in_either_order():
    steps = [("before", "high", -2.0), ("high", "after", 3.0)]
    assert tuning.largest_step(steps) == ("high", "after", 3.0)
    steps = [("before", "high", 3.0), ("high", "after", -5.0)]
    assert tuning.largest_step(steps) == ("high", "after", -5.0)
    assert tuning.largest_step(steps[::-1]) == ("high", "after", -5.0)
    with pytest.raises(ValueError):
        tuning.largest_step([])
    with pytest.raises(ValueError):
        tuning.largest_step([("before", "high", float("nan"))])


def test_second_oscillator_starts_from_renamed_seeds():
    low = {"r0": 0.22, "band4": 0.0, "fine7": 0.0, "cfine7_src": 0.0, "xdco.vb": 0.29, "xdco.s7": 0.47,
           "bypass": 0.0, "ib1": 0.29, "out0": 0.7}
    high = {**low, "band4": 0.7, "fine7": 0.7, "cfine7_src": 0.7, "xdco.s7": 0.7}
    line = tuning.second_nodeset(0, 0, low, high)
    assert "v(q0)=0.22" in line and "v(xsecond.vb)=0.29" in line and "v(sbypass)=0" in line
    # the second oscillator sits at band 16 and FINE 128, the first at code 0
    assert "v(sband4)=0.7" in line and "v(sfine7)=0.7" in line and "v(scfine7_src)" not in line
    assert "v(sfine7_src)=0.7" in line and "v(xsecond.s7)=0.7" in line
    assert "v(band4)=0 " in line and "v(fine7)=0 " in line and "v(xdco.s7)=0.47" in line
    assert "v(sout0)" not in line and "v(ib1)=0.29" in line


def test_seeds_are_found_once_for_every_folder(tmp_path, monkeypatch):
    found = []

    def fake_point(setup, folder, band, fine, name):
        time.sleep(0.05)
        found.append((folder, name))
        return {"r0": 0.2 if band else 0.1}

    monkeypatch.setattr(tuning, "operating_point", fake_point)
    monkeypatch.setattr(tuning, "SEEDS", {})
    setup = fake_setup(tmp_path)
    folders = [tmp_path / f"group{index}" for index in range(3)]
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        seeds = list(pool.map(lambda folder: tuning.starting_points(setup, folder), folders))
    assert seeds == [({"r0": 0.1}, {"r0": 0.2})] * 3
    assert [name for _, name in found] == ["seed_low", "seed_high"]
    assert found[0][0] == found[1][0] and found[0][0] in folders

    # another supply or header finds its own
    tuning.starting_points(dataclasses.replace(setup, vdd=0.7), folders[0])
    tuning.starting_points(dataclasses.replace(setup, header=tmp_path / "hot.spice"), folders[0])
    assert len(found) == 6


def test_passives_alone_start_from_the_corner_seeds(tmp_path, monkeypatch):
    setup = fake_setup(tmp_path)
    corner_seeds = ({"r0": 0.21}, {"r0": 0.23})
    monkeypatch.setattr(tuning, "starting_points", lambda setup, folder: corner_seeds)
    seen = []

    def fake_measure(shifted, folder, points, fail=[True]):
        seeds = tuning.SEEDS.get(tuning.seed_key(shifted))
        seen.append(seeds)
        if seeds is not None and fail[0]:
            fail[0] = False
            raise spice.SimulationError("Transient op failed")
        return {point: 4.0e9 for point in points}

    monkeypatch.setattr(tuning, "measure_tuning", fake_measure)
    monkeypatch.setattr(tuning, "SEEDS", {})
    shifted, table = tuning.measure_with_settings(setup, tmp_path / "passives", {"r_scale": 0.85}, [(0, 0)])
    assert table == {(0, 0): 4.0e9} and shifted.params["r_scale"] == 0.85
    assert seen == [corner_seeds, None]

    # a new temperature or supply finds its own operating points
    seen.clear()
    tuning.measure_with_settings(setup, tmp_path / "hot", {"temp": 125}, [(0, 0)])
    tuning.measure_with_settings(setup, tmp_path / "low", {"vdd": 0.665}, [(0, 0)])
    assert seen == [None, None]


def test_second_loop_deck_holds_the_second_code():
    text = (tuning.DECKS / "second_loop.sp").read_text()
    levels = dict(re.findall(r"(?m)^vs((?:band|fine)\d) \S+ 0 (\S+)$", text))
    expected = tuning.code_levels(tuning.SECOND_BAND, tuning.SECOND_FINE, 1.0)
    assert len(levels) == tuning.BAND_BITS + tuning.FINE_BITS
    assert {net: level == "{vdd}" for net, level in levels.items()} == {net: level > 0 for net, level in expected.items()}
    assert "{rise}" in text and "{fall}" in text


@pytest.mark.parametrize("rows", [None, "short", "garbled"])
def test_second_loop_run_refuses_a_missing_or_short_waveform(tmp_path, monkeypatch, rows):
    setup = fake_setup(tmp_path)
    monkeypatch.setattr(tuning, "starting_points", lambda setup, folder: ({"r0": 0.2}, {"r0": 0.2}))
    lines = []

    def fake_run(setup, folder, deck, extra=()):
        lines.extend(extra)
        folder.mkdir(parents=True, exist_ok=True)
        if rows is None:
            return ""
        stop = tuning.SECOND_STOP if rows == "garbled" else tuning.SECOND_STOP / 2
        text = "time v(r0)\n" + "".join(f"{time:.6g} 0.2\n" for time in np.linspace(0, stop, 50))
        if rows == "garbled":
            text += "6e-09 nan\n"
        (folder / "second_loop.txt").write_text(text)
        return ""

    monkeypatch.setattr(tuning, "run_deck", fake_run)
    with pytest.raises(spice.SimulationError):
        tuning.second_loop_run(setup, tmp_path / "second", 17, 136)
    assert any(line.startswith(".param step=") and "rise=" in line and "fall=" in line for line in lines)


def test_second_loop_windows_catch_a_step_up_and_back():
    time = np.arange(0.0, tuning.SECOND_STOP + tuning.SECOND_SPARE, 1e-12)
    high = (time >= tuning.SECOND_RISE) & (time < tuning.SECOND_FALL)
    frequency = 4.8e9 * (1 + 400e-6 * high)
    cycles = np.cumsum(frequency) * 1e-12
    phases = [0.45 * np.clip(0.5 + 0.8 * np.sin(2 * np.pi * (cycles - k / 8)), 0, 1) for k in range(8)]
    _, steps = tuning.window_steps(time, phases, tuning.SECOND_WINDOWS)
    assert [name for name, _, _ in tuning.SECOND_WINDOWS] == ["before", "high", "after"]
    assert steps[0][2] == pytest.approx(400, abs=30)
    assert steps[1][2] == pytest.approx(-400, abs=30)
    assert abs(tuning.largest_step(steps)[2]) == pytest.approx(400, abs=30)
