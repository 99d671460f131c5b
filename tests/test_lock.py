import numpy as np
import pytest

from rxpll import lock

PERIOD = 4e-9
CENTRE = 46.5e-12


def edges(errors, start_delay=300e-12):
    """REF, START and STOP edges whose phase errors are the given ones."""
    errors = np.asarray(errors, dtype=float)
    reference = 1e-9 + PERIOD * np.arange(errors.size)
    start = reference + start_delay
    stop = start + CENTRE + errors
    return reference, start, stop


def test_phase_error_known_answer():
    reference, start, stop = edges([30e-12, -12e-12, 2.5e-12])
    errors = lock.phase_errors(reference, start, stop, CENTRE)
    assert errors == pytest.approx([30e-12, -12e-12, 2.5e-12], abs=1e-16)


def test_phase_error_sign_and_swapped_edges():
    reference, start, stop = edges([20e-12, 20e-12])
    swapped = lock.phase_errors(reference, stop, start, CENTRE)
    assert swapped == pytest.approx([-2 * CENTRE - 20e-12] * 2, abs=1e-16)


def test_stop_ahead_of_start_pairs_within_its_cycle():
    reference, start, stop = edges([-80e-12, -80e-12, 5e-12])
    errors = lock.phase_errors(reference, start, stop, CENTRE)
    assert errors == pytest.approx([-80e-12, -80e-12, 5e-12], abs=1e-16)


def test_missing_stop_gives_nan_and_no_lock():
    reference, start, stop = edges(np.zeros(50))
    errors = lock.phase_errors(reference, start, np.delete(stop, 45), CENTRE)
    assert np.isnan(errors[45]) and np.isfinite(errors[44])
    assert not lock.locked(errors)
    assert lock.residual(errors) == float("inf")


def test_garbled_start_edges_fail():
    reference, start, stop = edges(np.zeros(5))
    with pytest.raises(lock.LockError):
        lock.phase_errors(reference, np.delete(start, 2), stop, CENTRE)
    with pytest.raises(lock.LockError):
        lock.phase_errors(reference, start[::-1], stop, CENTRE)
    with pytest.raises(lock.LockError):
        lock.phase_errors(reference, start, [], CENTRE)
    with pytest.raises(lock.LockError):
        lock.phase_errors(reference[:1], start[:1], stop[:1], CENTRE)
    with pytest.raises(lock.LockError):
        lock.phase_errors(reference, start, stop, float("nan"))


def test_a_late_second_start_is_counted_not_timed():
    reference, start, stop = edges([7e-12, -3e-12, 1e-12])
    glitched = np.sort(np.append(start, start[1] + 1.9e-9))
    errors = lock.phase_errors(reference, glitched, stop, CENTRE)
    assert errors == pytest.approx([7e-12, -3e-12, 1e-12], abs=1e-16)
    found, period, extra = lock.cycle_starts(reference, glitched)
    assert extra == 1 and period == pytest.approx(PERIOD)
    assert found == pytest.approx(start, abs=1e-18)


def test_residual_picks_the_worst_either_way():
    errors = np.zeros(60)
    errors[30], errors[50] = 4e-12, -4.5e-12
    assert lock.residual(errors) == pytest.approx(4.5e-12)
    errors[30], errors[50] = -4.5e-12, 4e-12
    assert lock.residual(errors) == pytest.approx(4.5e-12)
    errors[10] = 50e-12
    assert lock.residual(errors) == pytest.approx(4.5e-12)


def test_lock_window_and_length():
    errors = np.full(60, 4.9e-12)
    assert lock.locked(errors)
    errors[-1] = -5.1e-12
    assert not lock.locked(errors)
    with pytest.raises(lock.LockError):
        lock.locked(np.zeros(39))


def test_settle_index():
    errors = np.array([30, 20, 4, -6, 3, 2, -4, 1]) * 1e-12
    assert lock.settle_index(errors) == 4
    assert lock.settle_index(errors[::-1]) is None
    assert lock.settle_index(np.zeros(3)) == 0
    assert lock.settle_index(np.array([1e-12, np.nan, 1e-12])) == 2


def test_bus_values_msb_first():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    high, low = np.full(4, 0.7), np.zeros(4)
    step = np.array([0.0, 0.0, 0.7, 0.7])
    values = lock.bus_values(t, [high, low, step], [0.5, 2.5], 0.35)
    assert list(values) == [4, 5]
    with pytest.raises(lock.LockError):
        lock.bus_values(t, [high], [3.5], 0.35)
    with pytest.raises(lock.LockError):
        lock.bus_values(t, [high[:3]], [1.0], 0.35)


def test_division_counts_known_answer():
    clock = 10e-12 + 208e-12 * np.arange(200)
    moduli = [19, 20, 19, 19]
    stop = 40e-12 + 208e-12 * np.concatenate([[0], np.cumsum(moduli)])
    p_values = np.array(moduli + [19]) - 16
    counted, expected = lock.division_counts(clock, stop, p_values)
    assert list(counted) == moduli and list(expected) == moduli
    assert lock.count_errors(clock, stop, p_values) == 0
    assert lock.count_errors(clock, stop, np.array([4, 3, 3, 3, 3])) == 2
    assert lock.count_errors(clock, stop, p_values[::-1]) == 2


def test_division_counts_bad_input():
    clock = 208e-12 * np.arange(100)
    stop = np.array([1e-9, 5e-9, 9e-9])
    with pytest.raises(lock.LockError):
        lock.division_counts(clock, stop, [3, 3])
    with pytest.raises(lock.LockError):
        lock.division_counts(clock, np.array([1e-9, 30e-9]), [3, 3])
    with pytest.raises(lock.LockError):
        lock.division_counts(clock, stop[::-1], [3, 3, 3])


# Loop bench helpers

def test_loop_gains():
    from rxpll.benches import loop

    alpha, beta = loop.loop_gains(3e-12, 1e6, 1 / 4.8e9)
    assert alpha == pytest.approx(819 * 0.06 / 0.0556, rel=0.02)
    assert beta / alpha == pytest.approx(197 / 819, rel=0.02)
    slower, _ = loop.loop_gains(3e-12, 2e6, 1 / 4.8e9)
    assert slower == pytest.approx(alpha / 2, abs=1)


def test_divider_timing_known_answer():
    from rxpll.benches import loop

    period = 1 / 4.8e9
    clock = 10e-12 + period * np.arange(120)
    ends = clock[[19, 38, 58, 77]]
    edges = {
        "xpll.AUX0": clock,
        "xpll.AUX6": clock + 0.75 * period,
        "xpll.DIV": ends + 40e-12,
        "STOP": ends + 0.75 * period + 25e-12,
    }
    timing = loop.divider_timing(edges, period)
    assert timing["mmd"] == pytest.approx(40e-12)
    assert timing["retime_periods"] == pytest.approx(0.75)
    assert timing["ckq"] == pytest.approx(25e-12)
    assert timing["setup"] == pytest.approx(0.75 * period - 40e-12)
    assert timing["hold"] == pytest.approx(40e-12 + 0.25 * period)
    with pytest.raises(loop.spice.SimulationError):
        loop.divider_timing(dict(edges, STOP=edges["STOP"][:1]), period)


# Agreement with the model

def step_response(gain, step=30e-12, cycles=20, first=9):
    """Phase error of a first-order loop that removes gain of the error each cycle after a step."""
    errors = np.zeros(cycles)
    errors[first:] = step * (1 - gain) ** np.arange(cycles - first)
    return errors


def test_agreement_known_answer():
    model = step_response(0.1)
    transistor = model.copy()
    transistor[19] += 0.05 * (model[9] - model[19])
    assert lock.agreement(transistor, model, (9, 9)) == pytest.approx(5.0, rel=1e-9)
    assert lock.agreement(model, model, (9, 9)) == 0


def test_half_the_model_gain_fails_the_limit():
    # 30 ps step, loop gain 0.1 a cycle in the model and 0.05 on transistors: 38.4 % against 20 %
    found = lock.agreement(step_response(0.05), step_response(0.1), (9, 9))
    assert found == pytest.approx(38.4, abs=0.1)
    assert found > 20


def test_agreement_aligns_each_run_on_its_own_step():
    model = step_response(0.1, first=9, cycles=20)
    transistor = step_response(0.1, first=10, cycles=21)
    assert lock.agreement(transistor, model, (10, 9)) == pytest.approx(0.0, abs=1e-9)
    assert lock.agreement(transistor, model, (9, 9)) == pytest.approx(6.0, abs=0.1)


def test_agreement_takes_each_run_from_the_edge_before_its_step():
    model = step_response(0.1)
    offset = model - 4e-12
    assert lock.agreement(offset, model, (9, 9)) == pytest.approx(0.0, abs=1e-9)
    slow = step_response(0.05) + 4e-12
    assert lock.agreement(slow, model, (9, 9)) == pytest.approx(38.4, abs=0.1)


def test_agreement_swapped_runs_differ():
    slow, fast = step_response(0.05), step_response(0.1)
    assert lock.agreement(slow, fast, (9, 9)) == pytest.approx(38.4, abs=0.1)
    assert lock.agreement(fast, slow, (9, 9)) == pytest.approx(62.3, abs=0.1)


def test_agreement_bad_input_fails():
    model = step_response(0.1)
    with pytest.raises(lock.LockError):
        lock.agreement(model[:15], model, (9, 9))
    with pytest.raises(lock.LockError):
        lock.agreement(model, [], (9, 9))
    broken = model.copy()
    broken[19] = np.nan
    with pytest.raises(lock.LockError):
        lock.agreement(broken, model, (9, 9))
    with pytest.raises(lock.LockError):
        lock.agreement(model, broken, (9, 9))
    with pytest.raises(lock.LockError):
        lock.agreement(model, np.zeros(20), (9, 9))
    with pytest.raises(lock.LockError):
        lock.agreement(model, model, (-1, 9))
    with pytest.raises(lock.LockError):
        lock.agreement(model, model, (9, 0))
    before = model.copy()
    before[8] = np.nan
    with pytest.raises(lock.LockError):
        lock.agreement(before, model, (9, 9))


# Settling run placement and the step

def logic_rows(cycles, step_cycle=7, offset=60):
    """Logic log rows: cycle, time (ps), band, fine, code, p, error, stop_missing, control."""
    rows = []
    for cycle in range(cycles):
        written = 1000 + 2060 + 4000 * (cycle - 1) if cycle else 5
        code = 100 + cycle + (offset if cycle >= step_cycle else 0)
        rows.append([cycle, written + 100, 16, 128, code, 3, 0, 0, (128 << 16) + cycle])
    return np.array(rows, dtype=float)


def test_codes_at_reads_the_code_on_the_pins(monkeypatch):
    from rxpll.benches import loop

    logic = logic_rows(10)
    reference = 1e-9 + PERIOD * np.arange(8)
    assert list(loop.codes_at(logic, reference)) == [100, 101, 102, 103, 104, 105, 106, 167]
    with pytest.raises(loop.spice.SimulationError):
        loop.codes_at(logic, np.array([1e-15]))


def test_stepped_edge_with_and_without_the_code_register(monkeypatch):
    from rxpll.benches import loop

    step = loop.STEP_CYCLE
    logic = logic_rows(12, step_cycle=step)
    reference = 1e-9 + PERIOD * np.arange(12)
    monkeypatch.setattr(loop, "DTC_REGISTER", False)
    assert loop.stepped_edge(logic, reference) == step
    monkeypatch.setattr(loop, "DTC_REGISTER", True)
    assert loop.stepped_edge(logic, reference) == step + 1
    with pytest.raises(loop.spice.SimulationError):
        loop.stepped_edge(logic[:step], reference)
    with pytest.raises(loop.spice.SimulationError):
        loop.stepped_edge(logic, reference[:step])


def test_read_divider(tmp_path):
    from rxpll.benches import loop

    path = tmp_path / "divider.txt"
    path.write_text("1546.7500 0 x 8 128\n5505.0833 1 19 8 129\n")
    edges, bands, fines = loop.read_divider(path)
    assert edges == pytest.approx([1546.75e-12, 5505.0833e-12])
    assert list(bands) == [8, 8] and list(fines) == [128, 129]
    path.write_text("1546.7500 0 x 8 128\nmissing tuning at band 8 fine 300\n")
    with pytest.raises(loop.spice.SimulationError):
        loop.read_divider(path)
    path.write_text("1546.7500 0 19 8\n")
    with pytest.raises(loop.spice.SimulationError):
        loop.read_divider(path)
    path.write_text("")
    with pytest.raises(loop.spice.SimulationError):
        loop.read_divider(path)


def test_edge_frequency_known_answer():
    from rxpll.benches import loop

    period = 1 / 4.8e9
    edges = 1e-9 + np.arange(100) * period + 0.3e-12 * np.sin(np.arange(100))
    assert loop.edge_frequency(edges, 3e-9) == pytest.approx(4.8e9, rel=2e-5)
    assert loop.edge_frequency(edges, 3e-9) != pytest.approx(2.4e9, rel=0.1)


def test_edge_frequency_short_or_backward_train_fails():
    from rxpll.benches import loop

    with pytest.raises(loop.spice.SimulationError):
        loop.edge_frequency(np.arange(20) * 1e-10, 3e-9)
    with pytest.raises(loop.spice.SimulationError):
        loop.edge_frequency(5e-9 - np.arange(20) * 1e-11, 3e-9)


def test_transfer_codes_known_answer():
    from rxpll.benches import loop

    fitted, measured = loop.transfer_codes(409.0)
    assert fitted == [0, 82, 164, 245, 327, 409]
    assert measured == fitted + [491]
    gain, step = 409.0, round(30e-12 * 4.8e9 * 409.0)
    assert gain + step < measured[-1] < 2 * gain
    assert loop.transfer_codes(900.0)[1][-1] == 1023


def test_transfer_codes_bad_gain_fails():
    from rxpll.benches import loop

    for rough in (0.0, -409.0, float("nan"), float("inf")):
        with pytest.raises(loop.spice.SimulationError):
            loop.transfer_codes(rough)


# IB1 at the top level

def test_initial_conditions_put_the_second_input_outside_the_macro():
    from types import SimpleNamespace

    from rxpll.benches import loop

    bias = {"xbias.vn": 0.382, "ib0": 0.288, "ib1": 0.270, "xsecond.mid": 0.642, "xdco.vb": 0.41}
    text = loop.initial_conditions(SimpleNamespace(vdd=0.7), bias)
    for wanted in ("v(xpll.xbias.vn)=0.382", "v(xpll.ib0)=0.288", "v(ib1)=0.27", "v(xsecond.mid)=0.642",
                   "v(xpll.xdco.vb)=0.41", "v(VDD)=0.7"):
        assert wanted in text
    assert "xpll.ib1" not in text and "xpll.xsecond" not in text


def subcircuit_pins(text, name):
    lines = text.split("\n")
    first = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    words = lines[first].split()[2:]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_macro_instance_follows_the_macro_pins(tmp_path):
    from types import SimpleNamespace

    from rxpll.benches import loop

    pins = subcircuit_pins((loop.ROOT / "analog" / "rxpll.sp").read_text(), "rxpll")
    assert pins[4] == "IB1" and pins.count("IB1") == 1
    setup = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdd=0.7)
    deck = loop.transistor_deck(setup, tmp_path / "loop.vvp", 1e-9, 2e-9, tmp_path / "data.txt", "v(VDD)=0.7")
    lines = deck.split("\n")
    first = next(index for index, line in enumerate(lines) if line.startswith("xpll "))
    nodes = lines[first].split()[1:] + lines[first + 1][1:].split()
    assert nodes[-1] == "rxpll" and len(nodes) - 1 == len(pins)
    assert [node for node, pin in zip(nodes, pins) if node != pin] == ["0"]
    assert loop.SECOND_INPUT in lines and loop.SECOND_INPUT.split()[2] == "IB1"

