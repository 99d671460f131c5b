import math
from pathlib import Path

import numpy as np
import pytest

from rxpll.model import figures, linear, parameters, runs
from rxpll.model import logic as twin
from test_model import synthetic


def test_open_loop_passes_ring_noise_and_blocks_reference():
    params = synthetic()
    presets = twin.Presets.from_values(18.5, 20, 125, 436, 0, 0)
    loop = linear.LinearLoop(params, presets)
    frequency = np.array([1e5, 1e6, 1e7])
    assert np.abs(loop.ring_transfer(frequency)) == pytest.approx(1.0)
    assert np.abs(loop.reference_transfer(frequency)) == pytest.approx(0.0)


def test_loop_gain_and_bandwidth_scale_with_alpha():
    params = synthetic()
    presets = runs.loop_presets(params, 18.5)
    loop = linear.LinearLoop(params, presets)
    assert loop.gain == pytest.approx(runs.LOOP_GAIN, rel=1e-3)
    assert abs(loop.reference_transfer([1e4])[0]) == pytest.approx(1.0, abs=0.01)
    narrow = linear.bandwidth(loop)
    doubled = linear.LinearLoop(params, twin.Presets(**{**presets.__dict__, "alpha": 2 * presets.alpha,
                                                         "beta": 2 * presets.beta}))
    assert 2.4e6 < narrow < 4.0e6
    assert 1.6 < linear.bandwidth(doubled) / narrow < 2.6


def test_integrate_known_answer():
    frequency = np.linspace(0, 200e6, 20001)
    assert linear.integrate(frequency, np.full(frequency.size, 1e-30)) == pytest.approx(
        math.sqrt(1e-30 * (100e6 - 10e3)), rel=1e-6)
    with pytest.raises(ValueError):
        linear.integrate(frequency, np.full(frequency.size, np.nan))
    with pytest.raises(ValueError):
        linear.integrate(np.array([1.0, 2.0]), np.ones(2))


# Bandwidth against the closed form

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss", "ff")


class FirstOrder:
    """A reference transfer 1/(1 + jf/f0), whose -3 dB point is f0 and which never peaks."""

    def __init__(self, cutoff):
        self.cutoff = cutoff

    def reference_transfer(self, frequency):
        return 1 / (1 + 1j * np.asarray(frequency) / self.cutoff)


class SecondOrder:
    """wn^2 / (s^2 + 2 zeta wn s + wn^2), which peaks at 1 / (2 zeta sqrt(1 - zeta^2))."""

    def __init__(self, natural, damping):
        self.natural = natural
        self.damping = damping

    def reference_transfer(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        wn = 2 * np.pi * self.natural
        return wn ** 2 / (s ** 2 + 2 * self.damping * wn * s + wn ** 2)


def test_bandwidth_and_peaking_known_answer():
    assert linear.bandwidth(FirstOrder(2e6)) == pytest.approx(2e6, rel=0.005)
    assert linear.bandwidth(FirstOrder(3e6)) == pytest.approx(3e6, rel=0.005)
    assert linear.peaking(FirstOrder(3e6)) == pytest.approx(0.0, abs=0.01)
    expected = -20 * math.log10(2 * 0.3 * math.sqrt(1 - 0.3 ** 2))
    assert linear.peaking(SecondOrder(2e6, 0.3)) == pytest.approx(expected, abs=0.02)
    with pytest.raises(ValueError):
        linear.bandwidth(FirstOrder(1e9))


@pytest.fixture(scope="module", params=CORNERS)
def corner_set(request):
    return parameters.Parameters.load(CASES / f"model_{request.param}.json")


def test_model_bandwidth_agrees_with_the_closed_form(corner_set):
    presets = runs.loop_presets(corner_set, runs.BANDWIDTH_FCW)
    frequencies, gains = runs.bandwidth_curve(corner_set)
    measured = figures.bandwidth(frequencies, gains)
    assert measured == pytest.approx(linear.bandwidth(linear.LinearLoop(corner_set, presets)), rel=0.05)


def test_closed_form_counts_the_delay(corner_set):
    # One cycle less between the sample and the write would move the -3 dB point by about 7%,
    # which the 5% agreement above would catch.
    presets = runs.loop_presets(corner_set, runs.BANDWIDTH_FCW)
    loop = linear.LinearLoop(corner_set, presets)
    shorter = linear.LinearLoop(corner_set, presets)
    shorter.open_loop = lambda frequency: loop.open_loop(frequency) * np.exp(
        2j * np.pi * np.asarray(frequency, dtype=float) * loop.ref_period)
    assert linear.bandwidth(shorter) < 0.95 * linear.bandwidth(loop)


# Acquisition through the gear

GEAR_TOOL = Path(__file__).resolve().parents[1] / "tools" / "acquisition_gear.py"


def gear_tool():
    import importlib.util
    spec = importlib.util.spec_from_file_location("acquisition_gear", GEAR_TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_acquire_first_errors_known_answer():
    # Three cycles of pipeline, then the first geared correction lands rho of the way into cycle 3.
    params = parameters.Parameters.load(CASES / "model_tt.json")
    loop = gear_tool().loop_at(params, 0.1)
    errors, _ = linear.acquire(loop, 2.0, 3.0, gear=(4, 16), cycles=5)
    assert list(errors[:3]) == [5, 7, 9]
    scale = loop.c / loop.step
    expected = 3.0 + 4 * 2.0 - scale * loop.rho * (4 * loop.alpha + 16 * loop.beta) * 5
    assert errors[3] == round(expected)
    assert errors[3] == 10


def test_acquire_settles_and_misses():
    params = parameters.Parameters.load(CASES / "model_tt.json")
    tool = gear_tool()
    errors, closed = linear.acquire(tool.loop_at(params, 0.085), 8.0, 6.0)
    assert 64 <= closed < 500 and linear.lock_cycle(errors, closed) >= closed + 128
    _, missed = linear.acquire(tool.loop_at(params, 0.12), 8.0, 6.0)
    assert missed is None
    _, downshifted = linear.acquire(tool.loop_at(params, 0.12), 8.0, 6.0, downshift=(2, 8), swing=8)
    assert downshifted is not None
    with pytest.raises(ValueError):
        linear.acquire(tool.loop_at(params, 0.085), math.nan, 0.0)


def test_lock_cycle_known_answer():
    errors = [9] * 10 + [0] * 200
    assert linear.lock_cycle(errors, 10) == 138
    assert linear.lock_cycle(errors[:100], 10) is None
    assert linear.lock_cycle(errors, None) is None
    with pytest.raises(ValueError):
        linear.lock_cycle(errors, 500)


def test_slowest_picks_the_largest_and_a_miss():
    tool = gear_tool()
    assert tool.slowest([120, 300]) == 300
    assert tool.slowest([300, 120]) == 300
    assert tool.slowest([120, None]) is None
    with pytest.raises(ValueError):
        tool.slowest([])


def test_gear_peaks_at_the_top_of_the_gain_range():
    params = parameters.Parameters.load(CASES / "model_tt.json")
    tool = gear_tool()
    assert linear.peaking(tool.loop_at(params, 0.12, 4, 16)) > 20
    assert linear.peaking(tool.loop_at(params, 0.12, 2, 8)) < 6
