import numpy as np
import pytest

from rxpll import measure
from rxpll.benches import mmd

PS = 1e-12
VDD = 0.7
T = 1 / 4.8e9
DELAY = 48 * PS


def wave(t, rises, falls, edge=10 * PS, start=0.0):
    """Logic waveform with linear edges centred on the given crossing times."""
    times = sorted([(x, 1.0) for x in rises] + [(x, 0.0) for x in falls])
    level = np.full(t.shape, start)
    for when, to in times:
        ramp = np.clip((t - when) / edge + 0.5, 0, 1)
        before = level.copy()
        level = np.where(t >= when - edge / 2, before + (to - before) * ramp, before)
    return level * VDD


def divider_edges(moduli, first=3, delay=DELAY):
    """Divider edges made by a clock at 0, T, 2T ... for the given division lengths."""
    index = [first]
    for modulus in moduli:
        index.append(index[-1] + modulus)
    return np.array(index) * T + delay


def test_counts_are_the_moduli_that_made_each_edge():
    moduli = [19, 20, 19, 20, 16, 17, 18]
    clock = np.arange(200) * T
    edges = divider_edges(moduli)
    assert list(mmd.division_counts(clock, edges)) == moduli


def test_counts_hold_for_any_divider_delay_under_a_period():
    moduli = [19, 20]
    clock = np.arange(100) * T
    for delay in (5 * PS, 150 * PS, T - 5 * PS):
        assert list(mmd.division_counts(clock, divider_edges(moduli, delay=delay))) == moduli


def test_counts_need_two_divider_edges_and_ordered_edges():
    clock = np.arange(50) * T
    with pytest.raises(measure.MeasureError):
        mmd.division_counts(clock, [DELAY])
    with pytest.raises(measure.MeasureError):
        mmd.division_counts(clock[::-1], divider_edges([19]))


def test_commanded_modulus_is_read_at_each_divider_edge():
    t = np.arange(0, 20e-9, 1 * PS)
    edges = np.array([2e-9, 6e-9, 10e-9, 14e-9])
    # P = 3, 4, 0, 2 at the edges, written 1.7 ns after the edge before
    p2 = wave(t, [4.3e-9], [8.3e-9])
    p1 = wave(t, [12.3e-9], [4.3e-9], start=1.0)
    p0 = wave(t, [], [4.3e-9], start=1.0)
    moduli = mmd.commanded_moduli(t, [p2, p1, p0], edges, VDD)
    assert list(moduli) == [19, 20, 16, 18]


def test_a_pin_between_levels_at_an_edge_fails():
    t = np.arange(0, 10e-9, 1 * PS)
    p2 = wave(t, [2e-9], [], edge=40 * PS)
    low = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        mmd.commanded_moduli(t, [p2, low, low], [2e-9], VDD)


def test_a_p_above_four_fails():
    t = np.arange(0, 4e-9, 1 * PS)
    high = np.full_like(t, VDD)
    with pytest.raises(measure.MeasureError):
        mmd.commanded_moduli(t, [high, np.zeros_like(t), high], [2e-9], VDD)


def test_count_errors_counts_each_miss_once():
    assert mmd.count_errors([19, 20, 19, 20], [19, 20, 19, 20]) == 0
    assert mmd.count_errors([19, 19, 19, 23], [19, 20, 19, 20]) == 2
    with pytest.raises(measure.MeasureError):
        mmd.count_errors([19, 20], [19])
    with pytest.raises(measure.MeasureError):
        mmd.count_errors([], [])


def test_lag_is_taken_from_the_latest_earlier_reference_edge():
    clock = np.arange(20) * T
    edges = np.array([3, 7, 12]) * T + DELAY
    assert mmd.lags(clock, edges) == pytest.approx(np.full(3, DELAY), abs=1e-18)
    with pytest.raises(measure.MeasureError):
        mmd.lags(clock + 1e-9, edges)


def test_alternations_are_counted_only_where_19_and_20_take_turns():
    edges = np.arange(10) * 4e-9
    moduli = np.array([16, 19, 20, 19, 20, 20, 20, 19, 19, 18])
    windows = [(0.0, 20e-9, 4), (20e-9, 40e-9, 4)]
    assert mmd.alternations_checked(edges, moduli, windows) == [3, 1]


def test_a_toggle_part_without_enough_alternations_fails():
    table = synthetic_table(np.array([100, 100, 100, 100]) * PS, moduli=(19, 19, 19, 19), p_fixed=3)
    start = mmd.SETTLING
    with pytest.raises(measure.MeasureError):
        mmd.analyse(table, VDD, [(start, start + 20e-9, 4)])
    table = synthetic_table(np.array([100, 100, 100, 100]) * PS)
    assert mmd.analyse(table, VDD, [(start, start + 20e-9, 4)])["count_errors"] == 0


def retimer_case(setups, clock_to_q=33 * PS):
    """Divider pulses one period wide and a retimer clock placed for the given setups."""
    rises = divider_edges([19, 20, 19, 20], delay=DELAY)
    falls = rises + T
    captures = rises + np.append(setups, setups[-1])
    stops = captures[:-1] + clock_to_q
    clock = np.sort(np.concatenate([captures, captures - T, captures + T]))
    return clock, rises, falls, stops


def test_retimer_timing_known_answer():
    clock, rises, falls, stops = retimer_case(np.array([100, 100, 100, 100]) * PS)
    captures, setups, holds, misses = mmd.retimer_windows(clock, rises, falls, stops)
    assert misses == 0
    assert captures == pytest.approx(np.full(4, 33 * PS), abs=1e-18)
    assert setups == pytest.approx(np.full(4, 100 * PS), abs=1e-18)
    assert holds == pytest.approx(np.full(4, T - 100 * PS), abs=1e-18)


def test_a_pulse_without_stop_is_a_miss():
    clock, rises, falls, stops = retimer_case(np.array([100, 100, 100, 100]) * PS)
    assert mmd.retimer_windows(clock, rises, falls, np.delete(stops, 2))[3] == 1
    doubled = np.sort(np.append(stops, stops[1] + 5 * PS))
    assert mmd.retimer_windows(clock, rises, falls, doubled)[3] == 1


def test_analysis_picks_the_worst_setup_and_hold_in_either_order():
    for setups in ((60, 120, 120, 120), (120, 120, 120, 60)):
        table = synthetic_table(np.array(setups) * PS)
        result = mmd.analyse(table, VDD)
        assert result["setup"] == pytest.approx(60 * PS, abs=0.5 * PS)
        assert result["hold"] == pytest.approx(T - 120 * PS, abs=0.5 * PS)


def test_analysis_of_a_whole_run():
    table = synthetic_table(np.array([100, 100, 100, 100]) * PS)
    result = mmd.analyse(table, VDD)
    assert result["count_errors"] == 0
    assert result["divisions"] == 4
    assert list(result["moduli"]) == [19, 20, 19, 20]
    assert result["mmd_delay"] == pytest.approx(DELAY, abs=0.5 * PS)
    assert result["clk_to_q"] == pytest.approx(33 * PS, abs=0.5 * PS)


def test_analysis_finds_a_miscount():
    table = synthetic_table(np.array([100, 100, 100, 100]) * PS, moduli=(19, 20, 19, 19))
    assert mmd.analyse(table, VDD)["count_errors"] == 1


def test_analysis_of_a_garbled_table_fails():
    table = synthetic_table(np.array([100, 100, 100, 100]) * PS)
    del table["v(STOP)"]
    with pytest.raises(measure.MeasureError):
        mmd.analyse(table, VDD)
    table = synthetic_table(np.array([100, 100, 100, 100]) * PS)
    table["v(OUT)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        mmd.analyse(table, VDD)


def synthetic_table(setups, moduli=(19, 20, 19, 20), p_fixed=None):
    """A run whose first division, taken as settling, runs on P = 4. P then alternates 3 and 4
    (or stays at p_fixed = 3), written 1.7 ns after each divider edge, and the divider runs on
    the given moduli."""
    first = int(mmd.SETTLING / T) + 2
    rises = divider_edges([20] + list(moduli), first=first)
    falls = rises + T
    t = np.arange(0, rises[-1] + 2e-9, 1 * PS)
    clock = np.arange(0, t[-1], T)
    setups = np.concatenate([[setups[0]], setups, [setups[-1]]])
    captures = rises + setups
    stops = captures[:-1] + 33 * PS
    retimer = np.sort(np.concatenate([captures, captures + T]))
    writes = rises[:-1] + 1.7e-9
    if p_fixed is None:
        high, low = writes[1::2], writes[0::2]
        p2 = wave(t, high, low, start=1.0)
        p10 = wave(t, low, high)
    else:
        p2 = wave(t, [], writes[:1], start=1.0)
        p10 = wave(t, writes[:1], [])
    return {
        "time": t,
        "v(CK)": wave(t, clock, clock + T / 2),
        "v(RCK)": wave(t, retimer, retimer + T / 2),
        "v(OUT)": wave(t, rises, falls),
        "v(STOP)": wave(t, stops, stops + T),
        "v(P2)": p2,
        "v(P1)": p10,
        "v(P0)": p10,
    }


def test_plan_holds_each_p_longer_than_any_division_and_covers_the_run():
    steps, clocks, stop = mmd.program()
    starts = [step[0] for step in steps] + [stop]
    assert starts == sorted(starts)
    assert clocks[0][0] == 0 and clocks[-1][1] == stop
    assert all(a[1] == b[0] for a, b in zip(clocks, clocks[1:]))
    for step, end in zip(steps, starts[1:]):
        if step[1] == "hold":
            frequency = next(f for begin, finish, _, f in clocks if begin <= step[0] < finish)
            assert (end - step[0]) * frequency > 20
    assert sorted({step[2] for step in steps if step[1] == "hold"}) == [0, 1, 2, 3, 4]


def test_clock_runs_each_segment_at_its_own_frequency():
    clocks = [(0.0, 2e-9, "a", 5e9), (2e-9, 4e-9, "b", 4e9)]
    edges = mmd.clock_edges(clocks)
    assert np.diff(edges[:10]) == pytest.approx(np.full(9, 200 * PS))
    assert np.diff(edges[-5:]) == pytest.approx(np.full(4, 250 * PS))
    lagged = mmd.clock_edges(clocks, 0.75)
    assert lagged[0] - edges[0] == pytest.approx(150 * PS)
    assert lagged[-1] - edges[-1] == pytest.approx(187.5 * PS)
