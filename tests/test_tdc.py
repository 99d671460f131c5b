import numpy as np
import pytest

from rxpll import spice, thresholds
from rxpll.benches import tdc

PS = 1e-12
DELTA = 3 * PS


def ideal_taps(x0=20 * PS, y0=18 * PS):
    """Taps of a TDC with tau_x = 4 Delta and tau_y = 3 Delta."""
    return x0 + 4 * DELTA * np.arange(11), y0 + 3 * DELTA * np.arange(4)


def test_code_order_of_the_matrix():
    assert thresholds.latch_of_code(0) == (0, 0, 0)
    assert thresholds.latch_of_code(5) == (9, 2, 1)
    assert thresholds.latch_of_code(16) == (4, 4, 0)
    assert thresholds.latch_of_code(31) == (31, 10, 3)
    with pytest.raises(thresholds.ThresholdError):
        thresholds.latch_of_code(32)


def test_ideal_matrix_gives_one_delta_per_code():
    x, y = ideal_taps()
    lead = 3.7 * PS
    found = thresholds.reconstruct([(50 * PS, x, y)], np.full(32, lead))
    expected = 2 * PS + lead + DELTA * np.arange(32)
    assert found == pytest.approx(expected, abs=1e-18)
    assert thresholds.lsb(found) == pytest.approx(DELTA, abs=1e-18)
    assert thresholds.reversals(found) == 0


def test_each_code_takes_the_lead_of_its_own_latch():
    x, y = ideal_taps()
    leads = 0.01 * PS * np.arange(32)
    found = thresholds.reconstruct([(50 * PS, x, y)], leads)
    assert found[1] - (2 * PS + DELTA) == pytest.approx(leads[8], abs=1e-18)
    assert found[4] - (2 * PS + 4 * DELTA) == pytest.approx(leads[1], abs=1e-18)


def test_tap_delays_are_taken_at_each_threshold():
    # X taps 1 ps later at dt = 100 ps than at dt = 0, linearly in between
    x, y = ideal_taps()
    found = thresholds.reconstruct([(0.0, x, y), (100 * PS, x + 1 * PS, y)], np.zeros(32))
    base = 2 * PS + DELTA * np.arange(32)
    assert found == pytest.approx(base / (1 - 0.01), abs=1e-16)


def test_a_fold_that_steps_back_is_a_reversal():
    # tau_y/tau_x 15 % low makes 3 tau_y - 2 tau_x negative at every fold
    x = 20 * PS + 12 * PS * np.arange(11)
    y = 18 * PS + 7.65 * PS * np.arange(4)
    found = thresholds.reconstruct([(50 * PS, x, y)], np.zeros(32))
    assert thresholds.reversals(found) == 7


def test_reversals_count_flat_and_backward_steps_in_either_place():
    rising = DELTA * np.arange(32)
    assert thresholds.reversals(rising) == 0
    for where in (1, 30):
        swapped = rising.copy()
        swapped[[where - 1, where]] = swapped[[where, where - 1]]
        assert thresholds.reversals(swapped) == 1
        flat = rising.copy()
        flat[where] = flat[where - 1]
        assert thresholds.reversals(flat) == 1
    assert thresholds.reversals(rising[::-1]) == 31


def test_lsb_keeps_its_sign():
    assert thresholds.lsb(DELTA * np.arange(32)) == pytest.approx(DELTA, abs=1e-18)
    assert thresholds.lsb(-DELTA * np.arange(32)) == pytest.approx(-DELTA, abs=1e-18)


@pytest.mark.parametrize("bad", [np.zeros(31), np.zeros(33), np.r_[np.zeros(31), np.nan], np.zeros((32, 2))])
def test_garbled_thresholds_fail(bad):
    with pytest.raises(thresholds.ThresholdError):
        thresholds.reversals(bad)
    with pytest.raises(thresholds.ThresholdError):
        thresholds.lsb(bad)


def test_garbled_conversions_fail():
    x, y = ideal_taps()
    with pytest.raises(thresholds.ThresholdError):
        thresholds.reconstruct([], np.zeros(32))
    with pytest.raises(thresholds.ThresholdError):
        thresholds.reconstruct([(0.0, x[:10], y)], np.zeros(32))
    with pytest.raises(thresholds.ThresholdError):
        thresholds.reconstruct([(0.0, x, np.r_[y[:3], np.inf])], np.zeros(32))
    with pytest.raises(thresholds.ThresholdError):
        thresholds.reconstruct([(0.0, x, y), (0.0, x, y)], np.zeros(32))
    with pytest.raises(thresholds.ThresholdError):
        thresholds.reconstruct([(0.0, x, y)], np.zeros(31))


def test_disagreements_name_the_wrong_codes_outside_the_guard():
    found = DELTA * np.arange(32)
    q_bits = np.zeros(32, bool)
    for code in range(4):
        q_bits[thresholds.latch_of_code(code)[0]] = True
    assert thresholds.disagreements(found, 10 * PS, q_bits, guard=0.5 * PS) == []
    q_bits[thresholds.latch_of_code(1)[0]] = False
    assert thresholds.disagreements(found, 10 * PS, q_bits, guard=0.5 * PS) == [1]
    q_bits[thresholds.latch_of_code(1)[0]] = True
    q_bits[thresholds.latch_of_code(4)[0]] = True
    assert thresholds.disagreements(found, 10 * PS, q_bits, guard=0.5 * PS) == [4]
    assert thresholds.disagreements(found, 10 * PS, q_bits, guard=2.5 * PS) == []


def test_decision_time_counts_from_the_later_port():
    x, y = ideal_taps()
    found = DELTA * np.arange(32)
    times = thresholds.decision_times(found, x, y, np.full(32, 10 * PS))
    # code 0: both inputs together, STOP at START, X tap 0 at 20 ps
    assert times[0] == pytest.approx(30 * PS, abs=1e-18)
    # code 31: STOP 93 ps late, X tap 10 at 140 ps, Y tap 3 at 93 + 45 ps
    assert times[31] == pytest.approx(140 * PS - 93 * PS + 10 * PS, abs=1e-18)


@pytest.mark.parametrize("slow", [0, 31])
def test_the_slowest_latch_sets_the_decision_time(slow):
    x, y = ideal_taps()
    resolve = np.full(32, 10 * PS)
    resolve[slow] = 200 * PS
    times = thresholds.decision_times(DELTA * np.arange(32), x, y, resolve)
    assert np.argmax(times) == [code for code in range(32) if thresholds.latch_of_code(code)[0] == slow][0]


def run_search(switch, lower=-8 * PS, upper=18 * PS, rounds=10, shift=-1.7 * PS):
    search = thresholds.Bisection(lower, upper, count=len(switch))
    for _ in range(rounds):
        probes = search.probes()
        leads = probes + shift
        search.update(probes, leads > switch, leads)
    return search.result()


@pytest.mark.parametrize("order", [1, -1])
def test_bisection_finds_each_latch_lead(order):
    switch = (np.linspace(-4, 12, 32) * PS)[::order]
    found = run_search(switch)
    assert found == pytest.approx(switch, abs=26 * PS / 2**10)


def test_bisection_reports_the_middle_of_its_last_bracket():
    # probes 2 ps (Q high) then 1 ps (Q low) around a switch at 1.5 ps
    found = run_search(np.array([1.5 * PS]), lower=0.0, upper=4 * PS, rounds=2, shift=0.0)
    assert found[0] == pytest.approx(1.5 * PS, abs=1e-18)


def test_a_lead_outside_the_bracket_fails():
    switch = np.full(32, 3.7 * PS)
    switch[7] = 30 * PS
    with pytest.raises(thresholds.ThresholdError):
        run_search(switch)


def test_an_undecided_latch_closes_its_bracket_where_it_stuck():
    search = thresholds.Bisection(-8 * PS, 18 * PS, count=1)
    search.update([1 * PS], [True], [2 * PS], decided=[False])
    assert search.width() == 0
    assert search.result()[0] == pytest.approx(2 * PS, abs=1e-18)


def edge(t, at, vdd, width=4 * PS, rising=True):
    ramp = np.clip((t - at) / width + 0.5, 0, 1)
    return vdd * (ramp if rising else 1 - ramp)


def test_latch_outcome_reads_the_winner_and_its_times():
    vdd = 0.7
    t = np.linspace(0, 300 * PS, 3001)
    x_in, y_in = edge(t, 100 * PS, vdd), edge(t, 104 * PS, vdd)
    q = edge(t, 150 * PS, vdd)
    ny = np.full_like(t, vdd)
    high, decided, lead, resolve = tdc.latch_outcome(t, x_in, y_in, q, ny, vdd, 30 * PS)
    assert (high, decided) == (True, True)
    assert lead == pytest.approx(4 * PS, abs=0.01 * PS)
    assert resolve == pytest.approx(46 * PS, abs=0.01 * PS)

    # Y first by 4 ps: ny falls, Q stays low
    high, decided, lead, resolve = tdc.latch_outcome(t, y_in, x_in, np.zeros_like(t), edge(t, 130 * PS, vdd, rising=False),
                                                     vdd, 30 * PS)
    assert (high, decided) == (False, True)
    assert lead == pytest.approx(-4 * PS, abs=0.01 * PS)
    assert resolve == pytest.approx(26 * PS, abs=0.01 * PS)


def test_latch_outcome_without_an_input_edge_fails():
    vdd = 0.7
    t = np.linspace(0, 300 * PS, 3001)
    with pytest.raises(spice.SimulationError):
        tdc.latch_outcome(t, np.zeros_like(t), edge(t, 104 * PS, vdd), np.zeros_like(t), np.zeros_like(t), vdd, 30 * PS)


def refbuf_waves(vdd, clears=True):
    t = np.linspace(0, 5.4e-9, 5401)
    ref = edge(t, 1e-9, vdd) - edge(t, 3e-9, vdd) + edge(t, 5e-9, vdd)
    rstb = edge(t, 1.02e-9, vdd) - edge(t, 3.35e-9, vdd) + edge(t, 5.02e-9, vdd) if clears else edge(t, 1.02e-9, vdd)
    ckl = vdd - ref
    return t, ref, rstb, ckl


def test_refbuf_figures_known_answer():
    vdd = 0.7
    t, ref, rstb, ckl = refbuf_waves(vdd)
    ckl = np.interp(t - 25e-12, t, ckl)
    figures = tdc.refbuf_figures(t, ref, rstb, ckl, vdd)
    assert figures["arm"] == pytest.approx(20e-12, abs=0.1e-12)
    assert figures["clear"] == pytest.approx(0.35e-9, abs=0.1e-12)
    assert figures["ckl"] == pytest.approx(25e-12, abs=0.1e-12)


def test_refbuf_that_never_clears_fails():
    vdd = 0.7
    t, ref, rstb, ckl = refbuf_waves(vdd, clears=False)
    with pytest.raises(spice.SimulationError):
        tdc.refbuf_figures(t, ref, rstb, ckl, vdd)


def test_schedule_keeps_start_after_arming_and_clears_after_the_later_edge():
    for plan in (tdc.schedule([50 * PS, -20 * PS]), tdc.schedule([-20 * PS, 150 * PS])):
        for step in plan:
            assert min(step.start, step.stop) - step.arm >= tdc.LEAD_IN - 1e-18
            assert step.clear - max(step.start, step.stop) == pytest.approx(tdc.WINDOW, abs=1e-18)
        assert plan[1].arm - plan[0].clear == pytest.approx(tdc.CLEARING, abs=1e-18)


def sq_wave(t, rise, fall, edge=10 * PS, vdd=0.7):
    return vdd * np.clip(np.minimum((t - rise) / edge + 0.5, (fall - t) / edge + 0.5), 0, 1)


def test_sq_timing_known_answer():
    t = np.arange(0, 1.5e-9, 1 * PS)
    rise, fall = tdc.sq_timing(t, sq_wave(t, 230 * PS, 820 * PS), 100 * PS, 200 * PS, 750 * PS, 0.7)
    assert rise == pytest.approx(30 * PS, abs=0.1 * PS)
    assert fall == pytest.approx(70 * PS, abs=0.1 * PS)


def test_sq_before_stop_or_falling_before_the_clear_fails():
    t = np.arange(0, 1.5e-9, 1 * PS)
    with pytest.raises(spice.SimulationError):
        tdc.sq_timing(t, sq_wave(t, 180 * PS, 820 * PS), 100 * PS, 200 * PS, 750 * PS, 0.7)
    with pytest.raises(spice.SimulationError):
        tdc.sq_timing(t, sq_wave(t, 230 * PS, 700 * PS), 100 * PS, 200 * PS, 750 * PS, 0.7)
    with pytest.raises(spice.SimulationError):
        tdc.sq_timing(t, np.zeros_like(t), 100 * PS, 200 * PS, 750 * PS, 0.7)
    with pytest.raises(spice.SimulationError):
        tdc.sq_timing(t, sq_wave(t, -100 * PS, 820 * PS), 100 * PS, 200 * PS, 750 * PS, 0.7)
