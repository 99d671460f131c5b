import re

import numpy as np
import pytest

from rxpll import measure, phases, spice
from rxpll.benches import phases as bench

PERIOD = 1 / 4.8e9
VDD = 0.7
EDGE = 10e-12


def trapezoid(time, first_rise, period, duty, edge=EDGE, high=VDD):
    """Rail-to-rail clock whose mid-rail crossings fall exactly on first_rise + n * period
    (rising) and those plus duty * period (falling)."""
    phase = np.mod(time - first_rise + edge / 2, period)
    high_time = duty * period
    wave = np.where(phase < edge, phase / edge,
                    np.where(phase < high_time, 1.0,
                             np.where(phase < high_time + edge, 1 - (phase - high_time) / edge, 0.0)))
    return high * wave


def eight_phases(skew=None, duty=None, period=PERIOD, duration=1.4e-9, step=0.5e-12, order=range(8)):
    time = np.arange(0.0, duration, step)
    skew = np.zeros(8) if skew is None else np.asarray(skew, dtype=float)
    duty = np.full(8, 0.5) if duty is None else np.asarray(duty, dtype=float)
    waves = [trapezoid(time, 50e-12 + slot * period / 8 + skew[k], period, duty[k]) for k, slot in enumerate(order)]
    return time, waves


# spacing and duty

def test_even_phases_have_no_error():
    time, waves = eight_phases()
    found = phases.measure_phases(time, waves, VDD / 2, 0.3e-9)
    assert found.period == pytest.approx(PERIOD, rel=1e-6)
    assert np.max(np.abs(found.spacing)) < 0.01e-12
    assert found.duty == pytest.approx(np.full(8, 0.5), abs=1e-5)
    assert found.cycles >= 4


def test_a_late_phase_widens_the_gap_before_it_and_narrows_the_one_after():
    skew = np.zeros(8)
    skew[3] = 2e-12
    time, waves = eight_phases(skew=skew)
    found = phases.measure_phases(time, waves, VDD / 2, 0.3e-9)
    expected = np.zeros(8)
    expected[2], expected[3] = 2e-12, -2e-12
    assert found.spacing == pytest.approx(expected, abs=0.01e-12)


def test_the_last_pair_wraps_to_out0():
    skew = np.zeros(8)
    skew[0] = -1.5e-12
    time, waves = eight_phases(skew=skew)
    found = phases.measure_phases(time, waves, VDD / 2, 0.3e-9)
    assert found.spacing[7] == pytest.approx(-1.5e-12, abs=0.01e-12)
    assert found.spacing[0] == pytest.approx(1.5e-12, abs=0.01e-12)


def test_spacing_errors_add_up_to_zero():
    rng = np.random.default_rng(3)
    time, waves = eight_phases(skew=rng.normal(0, 2e-12, 8))
    found = phases.measure_phases(time, waves, VDD / 2, 0.3e-9)
    assert abs(found.spacing.sum()) < 0.01e-12


def test_duty_is_the_high_share_from_rising_to_falling_edge():
    duty = np.full(8, 0.5)
    duty[5], duty[1] = 0.48, 0.53
    time, waves = eight_phases(duty=duty)
    found = phases.measure_phases(time, waves, VDD / 2, 0.3e-9)
    assert found.duty == pytest.approx(duty, abs=1e-5)
    # Duty does not move the rising edges, so the spacing stays clean.
    assert np.max(np.abs(found.spacing)) < 0.01e-12


def test_swapped_phases_show_a_large_error():
    order = [0, 2, 1, 3, 4, 5, 6, 7]
    time, waves = eight_phases(order=order)
    found = phases.measure_phases(time, waves, VDD / 2, 0.3e-9)
    assert found.spacing[0] == pytest.approx(PERIOD / 8, abs=0.01e-12)
    assert found.spacing[1] == pytest.approx(6 * PERIOD / 8, abs=0.01e-12)
    assert found.spacing[2] == pytest.approx(PERIOD / 8, abs=0.01e-12)


def test_an_early_window_is_refused_when_the_period_drifts():
    time = np.arange(0.0, 1.4e-9, 0.5e-12)
    # The phase runs 2 % slower over the run, so its period drifts.
    stretched = time * (1 - 0.01 * time / 1.4e-9)
    waves = [trapezoid(stretched, 50e-12 + k * PERIOD / 8, PERIOD, 0.5) for k in range(8)]
    with pytest.raises(measure.MeasureError, match="drift"):
        phases.measure_phases(time, waves, VDD / 2, 0.3e-9)


@pytest.mark.parametrize("damage", ["seven", "nan", "flat", "short", "length", "glitch"])
def test_missing_or_garbled_phases_fail(damage):
    time, waves = eight_phases()
    start = 0.3e-9
    if damage == "seven":
        waves = waves[:7]
    elif damage == "nan":
        waves[4] = waves[4].copy()
        waves[4][1000] = np.nan
    elif damage == "flat":
        waves[2] = np.full_like(time, VDD / 4)
    elif damage == "short":
        start = 1.1e-9
    elif damage == "length":
        waves[6] = waves[6][:-5]
    elif damage == "glitch":
        waves[1] = waves[1].copy()
        high = np.nonzero(waves[1] > 0.9 * VDD)[0]
        middle = high[len(high) // 2]
        waves[1][middle:middle + 4] = 0.0
    with pytest.raises(measure.MeasureError):
        phases.measure_phases(time, waves, VDD / 2, start)


# worst over seeds

def result(spacing_ps, duty):
    return phases.Phases(PERIOD, np.asarray(spacing_ps) * 1e-12, np.asarray(duty), 4)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_the_largest_error_of_either_sign_and_the_duty_extremes(reverse):
    first = result([1.5, -0.5, 0, 0, 0, 0, 0, -1.0], [0.50, 0.49, 0.51, 0.5, 0.5, 0.5, 0.5, 0.5])
    second = result([0.2, 0, 0, -2.5, 2.3, 0, 0, 0], [0.50, 0.50, 0.50, 0.5, 0.5, 0.48, 0.52, 0.5])
    seeds = [(3, first), (9, second)]
    worst = phases.worst(dict(seeds[::-1] if reverse else seeds))
    assert worst["spacing"][0] == pytest.approx(2.5e-12)
    assert worst["spacing"][1:] == (9, 3)
    assert worst["duty_min"] == (0.48, 9, 5)
    assert worst["duty_max"] == (0.52, 9, 6)

    first.duty[2] = 0.53
    second.spacing[3] = -1.0e-12
    worst = phases.worst(dict(seeds[::-1] if reverse else seeds))
    assert worst["spacing"][1:] == (9, 4)
    assert worst["duty_max"] == (0.53, 3, 2)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        phases.worst({})


# code search

def model(band, fine):
    period = 260e-12 - 4e-12 * band
    return (1 / period) * (1 + 0.0005 * (fine - 128))


def model_table(bands=(8, 16, 24), slope_band=17):
    table = {(band, 128): model(band, 128) for band in bands}
    table.update({(slope_band, fine): model(slope_band, fine) for fine in (0, 128, 255)})
    return table


def test_the_fit_finds_the_code_of_a_known_ring():
    fit = phases.Tuning(model_table(), 17)
    assert fit.frequency(20, 200) == pytest.approx(model(20, 200), rel=1e-9)
    assert fit.frequency(30, 10) == pytest.approx(model(30, 10), rel=1e-9)
    band, fine, reached = fit.code(model(19, 140))
    assert reached
    assert fit.frequency(band, fine) == pytest.approx(model(19, 140), rel=3e-4)
    assert abs(fine - 128) <= 12


def test_a_target_out_of_range_gives_the_nearer_end():
    fit = phases.Tuning(model_table(), 17)
    assert fit.code(model(31, 255) * 1.05) == (31, 255, False)
    assert fit.code(model(0, 0) * 0.95) == (0, 0, False)


@pytest.mark.parametrize("damage", ["one band", "no slope", "falling", "nan"])
def test_a_garbled_tuning_fails(damage):
    table = model_table()
    if damage == "one band":
        table = {point: hz for point, hz in table.items() if point[0] == 17}
    elif damage == "no slope":
        del table[(17, 255)]
    elif damage == "falling":
        table[(24, 128)] = table[(8, 128)] / 2
    elif damage == "nan":
        table[(16, 128)] = np.nan
    with pytest.raises(ValueError):
        phases.Tuning(table, 17)


# bench helpers

def test_limits_come_from_the_specification():
    assert bench.limits() == (4.0, 47.0, 53.0)


def test_missing_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "phase_spacing"\nmax = 4\n')
    with pytest.raises(ValueError):
        bench.limits(path)


LOG = """@n.xbias.xna.n1[delvtrand] = 2.5e-03
@n.xdco.xstarve.n1[delvtrand] = 1.3e-03
@n.xdco.xst2.xnb.n1[delvtrand] = -4.8e-04
@n.xbuf0.xpa.n1[delvtrand] = -7.7e-03
@n.xbuf5.xno.n1[delvtrand] = 9.4e-03
@n.xlane3_1.xsampler.xtail.n1[delvtrand] = -0.0e+00
@n.xaux6.xn.n1[delvtrand] = 0.0e+00
"""


def test_the_worker_count_comes_from_the_environment():
    assert bench.workers({}) == bench.WORKERS
    assert bench.workers({"RXPLL_PHASES_WORKERS": "1"}) == 1
    for text in ("0", "-2", "two", "", "1.5"):
        with pytest.raises(ValueError):
            bench.workers({"RXPLL_PHASES_WORKERS": text})


def test_offsets_are_read_and_checked():
    assert bench.offsets(LOG, "run") == (2.5e-3, 1.3e-3, -4.8e-4, -7.7e-3, 9.4e-3)
    with pytest.raises(spice.SimulationError, match="no offset"):
        bench.offsets(LOG.replace("xbuf0", "xbufx"), "run")
    with pytest.raises(spice.SimulationError, match="off in the IP"):
        bench.offsets(LOG.replace("= 1.3e-03", "= 0.0"), "run")
    with pytest.raises(spice.SimulationError, match="fixture"):
        bench.offsets(LOG.replace("= -0.0e+00", "= 1e-3"), "run")


def test_a_seed_past_a_limit_is_listed_as_a_miss():
    bounds = (4.0, 47.0, 53.0)
    inside = result([3.9, 0, 0, 0, 0, 0, 0, -3.9], [0.471, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.529])
    assert bench.misses(inside, bounds) == []
    outside = result([0, 0, -4.1, 0, 0, 0, 0, 0], [0.469, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.531])
    assert bench.misses(outside, bounds) == ["phase_spacing", "duty_low", "duty_high"]
    line = bench.seed_line(bench.Seed(7, 17, 150, 4.8e9, (), outside), bounds)
    assert "MISS phase_spacing duty_low duty_high" in line
    assert "-4.100 ps (OUT2 to OUT3)" in line


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_deck(tmp_path / "none.sp", tmp_path, "none")


def test_a_run_moves_fine_along_the_slope_within_its_band():
    fit = phases.Tuning(model_table(), 17)
    target = 4.8e9
    # 1 % low at mid-code needs 1/0.99 - 1 of the slope's 0.05 % a code, 20 codes up
    assert fit.within_band(18, 128, 0.99 * target, target) == (18, 148, True)
    assert fit.within_band(18, 168, 1.02 * target, target) == (18, 128, True)
    assert fit.within_band(18, 250, 0.99 * target, target) == (18, 255, False)
    assert fit.within_band(18, 10, 1.01 * target, target) == (18, 0, False)
    for frequency in (0.0, -4.8e9, float("nan")):
        with pytest.raises(ValueError):
            fit.within_band(18, 128, frequency, target)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_nearest_run_is_taken_in_either_order(reverse):
    runs = [(19, 132, 4.8666e9), (18, 163, 4.7448e9), (19, 145, 4.8750e9)]
    assert phases.nearest_run(runs[::-1] if reverse else runs, 4.8e9) == (18, 163, 4.7448e9)
    runs = [(18, 163, 4.7448e9), (19, 132, 4.8300e9)]
    assert phases.nearest_run(runs[::-1] if reverse else runs, 4.8e9) == (19, 132, 4.83e9)
    with pytest.raises(ValueError):
        phases.nearest_run([], 4.8e9)


def phases_table(path):
    time = np.arange(0.0, 0.61e-9, 5e-12)
    columns = ["time"] + [f"v(out{k})" for k in range(8)]
    rows = [" ".join(f"{value:.6e}" for value in [t] + [0.35] * 8) for t in time]
    path.write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")


def fake_setup(tmp_path):
    return spice.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "ss", 0.665, -40.0, {}, "")


def test_a_lost_operating_point_is_run_again_without_the_nodeset(tmp_path, monkeypatch):
    runs = []

    def fake_run_deck(deck, folder, name):
        runs.append((name, (folder / "run.inc").read_text()))
        if name == "phases":
            (folder / "phases.log").write_text("Error: Transient op failed, timestep too small\n")
            raise spice.SimulationError("phases.log: Error: Transient op failed, timestep too small")
        phases_table(folder / "phases.txt")
        return LOG

    monkeypatch.setattr(spice, "run_deck", fake_run_deck)
    start_points = ({"r0": 0.3, "xdco.vr": 0.5}, {"r0": 0.3, "xdco.vr": 0.5})
    drawn, time, waves = bench.one_run(fake_setup(tmp_path), 3, 17, 144, bench.PROBE, start_points, tmp_path / "probe")
    assert [name for name, _ in runs] == ["phases", "phases_retry"]
    assert ".nodeset" in runs[0][1] and ".nodeset" not in runs[1][1]
    assert ".option seed=3" in runs[1][1]
    assert drawn == bench.offsets(LOG, "run") and len(waves) == 8


def test_other_errors_are_not_run_again(tmp_path, monkeypatch):
    runs = []

    def fake_run_deck(deck, folder, name):
        runs.append(name)
        (folder / "phases.log").write_text("Error: no such vector v(out0)\n")
        raise spice.SimulationError("phases.log: Error: no such vector v(out0)")

    monkeypatch.setattr(spice, "run_deck", fake_run_deck)
    start_points = ({"r0": 0.3}, {"r0": 0.3})
    with pytest.raises(spice.SimulationError, match="no such vector"):
        bench.one_run(fake_setup(tmp_path), 3, 17, 144, bench.PROBE, start_points, tmp_path / "probe")
    assert runs == ["phases"]


# range on the seeds

@pytest.mark.parametrize("reverse", [False, True])
def test_the_range_ends_are_the_worst_seeds_in_either_order(reverse):
    ranges = [(2, (3.61e9, 5.92e9)), (5, (3.97e9, 6.40e9)), (9, (3.75e9, 5.31e9))]
    ends = phases.range_ends(dict(ranges[::-1] if reverse else ranges))
    assert ends == {"low": (3.97e9, 5), "high": (5.31e9, 9)}

    ranges = [(2, (4.02e9, 5.92e9)), (5, (3.97e9, 4.79e9))]
    ends = phases.range_ends(dict(ranges[::-1] if reverse else ranges))
    assert ends == {"low": (4.02e9, 2), "high": (4.79e9, 5)}


@pytest.mark.parametrize("ends", [None, (3.9e9,), (float("nan"), 5.9e9), (3.9e9, -5.9e9), (0.0, 5.9e9),
                                  (5.9e9, 3.9e9), (4.8e9, 4.8e9)])
def test_a_garbled_range_fails(ends):
    with pytest.raises(ValueError):
        phases.range_ends({1: (3.9e9, 5.9e9), 2: ends})


def test_no_range_fails():
    with pytest.raises(ValueError):
        phases.range_ends({})


def ring_table(path, frequency, stop, flat=False):
    """Eight phases at frequency on OUT and on the ring nodes, in the layout of the deck's
    phases.txt. OUT runs at twice the frequency, so a figure read from OUT is caught."""
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    waves = []
    for nodes, scale in (("out", 2), ("r", 1)):
        period = 1 / (scale * frequency)
        waves += [np.full_like(time, VDD / 2) if flat else trapezoid(time, 20e-12 + k * period / 8, period, 0.5)
                  for k in range(8)]
    columns = ["time"] + [f"v(out{k})" for k in range(8)] + [f"v(r{k})" for k in range(8)]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *waves)]
    path.write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")


def fake_ring(runs, frequencies, flat=()):
    """run_deck that writes a ring at the code's frequency, flat in the named runs."""
    def fake_run_deck(deck, folder, name):
        text = (folder / "run.inc").read_text()
        levels = [float(value) for value in re.findall(r"level_\w+=(\S+)", text)]
        stop = float(re.search(r"tstop=(\S+)", text)[1])
        runs.append((folder.name, levels, text))
        code = "high" if all(level > 0 for level in levels) else "low" if not any(levels) else "other"
        ring_table(folder / "phases.txt", frequencies[code], stop, folder.name in flat)
        return LOG
    return fake_run_deck


def test_a_seed_range_runs_the_lowest_and_highest_codes(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(spice, "run_deck", fake_ring(runs, {"low": 3.9e9, "high": 5.3e9, "other": 1e9}))
    setup = fake_setup(tmp_path)
    ends, drawn = bench.seed_range(setup, 4, ({"r0": 0.3}, {"r0": 0.3}))
    assert ends[0] == pytest.approx(3.9e9, rel=1e-4)
    assert ends[1] == pytest.approx(5.3e9, rel=1e-4)
    assert drawn == bench.offsets(LOG, "run")
    assert [name for name, _, _ in runs] == ["range_low", "range_high"]
    assert runs[0][1] == [0.0] * 13 and runs[1][1] == [setup.vdd] * 13
    assert all(".option seed=4" in text and "tstep=4e-12" in text for _, _, text in runs)


def test_a_ring_that_starts_late_is_run_again_for_longer(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(spice, "run_deck", fake_ring(runs, {"low": 3.6e9, "high": 6.1e9}, flat=("range_low",)))
    ends, _ = bench.seed_range(fake_setup(tmp_path), 6, ({"r0": 0.3}, {"r0": 0.3}))
    assert ends == pytest.approx((3.6e9, 6.1e9), rel=1e-4)
    assert [name for name, _, _ in runs] == ["range_low", "range_low_long", "range_high"]
    assert "tstop=1.4e-09" in runs[1][2]


def test_a_ring_too_slow_for_the_window_runs_on_for_three_periods(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(spice, "run_deck", fake_ring(runs, {"low": 2.0e9, "high": 6.1e9}))
    ends, _ = bench.seed_range(fake_setup(tmp_path), 6, ({"r0": 0.3}, {"r0": 0.3}))
    assert ends == pytest.approx((2.0e9, 6.1e9), rel=1e-4)
    assert [name for name, _, _ in runs] == ["range_low", "range_low_long", "range_high"]
    # three periods of 0.5 ns with a fifth to spare after 0.95 ns, on the 50 ps grid
    assert "tstop=2.75e-09" in runs[1][2]


@pytest.mark.parametrize("flat", [("range_low", "range_low_long"), ("range_high", "range_high_long")])
def test_a_seed_range_without_a_ring_fails(tmp_path, monkeypatch, flat):
    monkeypatch.setattr(spice, "run_deck", fake_ring([], {"low": 3.9e9, "high": 5.3e9}, flat=flat))
    code = "BAND 0 FINE 0" if flat[0] == "range_low" else "BAND 31 FINE 255"
    with pytest.raises(spice.SimulationError, match=code):
        bench.seed_range(fake_setup(tmp_path), 4, ({"r0": 0.3}, {"r0": 0.3}))


def test_a_seed_range_with_the_codes_swapped_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_deck", fake_ring([], {"low": 5.3e9, "high": 3.9e9}))
    ends, _ = bench.seed_range(fake_setup(tmp_path), 4, ({"r0": 0.3}, {"r0": 0.3}))
    with pytest.raises(ValueError):
        phases.range_ends({4: ends})


def test_the_seed_line_gives_the_range():
    found = result([1.0, 0, 0, 0, 0, 0, 0, -1.0], [0.5] * 8)
    line = bench.seed_line(bench.Seed(7, 17, 150, 4.8e9, (), found, ends=(3.912e9, 5.347e9)), (4.0, 47.0, 53.0))
    assert "range 3.912 to 5.347 GHz" in line


def test_a_range_run_without_the_ring_nodes_fails(tmp_path, monkeypatch):
    def fake_run_deck(deck, folder, name):
        phases_table(folder / "phases.txt")
        return LOG

    monkeypatch.setattr(spice, "run_deck", fake_run_deck)
    with pytest.raises(spice.SimulationError, match="v\\(r0\\)"):
        bench.seed_range(fake_setup(tmp_path), 4, ({"r0": 0.3}, {"r0": 0.3}))
