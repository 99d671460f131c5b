import math

import numpy as np
import pytest

from rxpll.model import linear, runs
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
