import math
from pathlib import Path

import numpy as np
import pytest

from rxpll.model import figures, parameters, runs
from rxpll.model import logic as twin
from rxpll.model.loop import Loop

CASES = Path(__file__).resolve().parent / "cases"

# A rescaled gain 1% off already gives about -34 dBc at 18 - 1/1024 in the noiseless model, and
# training at N + 1/2 lands 0.5 to 1.2% off, so the trained gain is held to 0.5%.
TRAINED_TOLERANCE = 0.005


@pytest.fixture(scope="module")
def params():
    return parameters.Parameters.load(CASES / "model_tt.json")


# Training and rescale

def test_training_fcw_and_rescale():
    assert runs.training_fcw(17 + 1 / 65536) == 17 + 33 / 64
    assert runs.training_fcw(18 - 1 / 65536) == 17 + 33 / 64
    assert runs.training_fcw(19.2) == 18 + 33 / 64
    assert runs.training_fcw(16.0) == 16 + 33 / 64
    # floor(gain * from / to) on the words, in both directions
    assert runs.rescaled_gain(1000, 3, 2) == 1500
    assert runs.rescaled_gain(1000, 2, 3) == 666
    assert runs.rescaled_gain(112000, twin.fcw_word(17 + 33 / 64), twin.fcw_word(17 + 1 / 65536)) == 115396
    with pytest.raises(ValueError):
        runs.rescaled_gain(1000, 2, 0)


def test_residue_period_and_window():
    assert runs.residue_period(17 + 1 / 65536) == 65536
    assert runs.residue_period(18.03125) == 32
    assert runs.residue_period(18 - 1 / 1024) == 1024
    assert runs.channel_window(17 + 1 / 65536) == 65536
    assert runs.channel_window(18.03125) == 4096
    assert runs.channel_window(18 - 1 / 1024) == 4096
    assert runs.channel_window(19.2) == 65536
    with pytest.raises(ValueError):
        runs.residue_period(18.0)


@pytest.mark.parametrize("fcw", [16 + 1 / 65536, 17 + 1 / 1024, 18 - 1 / 65536, 19.2])
def test_trained_gain_holds_near_integer_channels(params, fcw):
    gain = runs.trained_gain(params, fcw, gain_error=0.1)
    assert gain / (runs.true_gain(params, fcw) * 256) - 1 == pytest.approx(0, abs=TRAINED_TOLERANCE)
    # from 10% low as well as high
    gain = runs.trained_gain(params, fcw, gain_error=-0.1)
    assert gain / (runs.true_gain(params, fcw) * 256) - 1 == pytest.approx(0, abs=TRAINED_TOLERANCE)


def test_training_at_one_half_misses_the_slope(params, monkeypatch):
    # N + 1/2 visits two codes only, so it learns their chord and the check above would catch it
    monkeypatch.setattr(runs, "TRAIN_FRACTION", 0x8000)
    fcw = 17 + 1 / 65536
    gain = runs.trained_gain(params, fcw)
    assert abs(gain / (runs.true_gain(params, fcw) * 256) - 1) > TRAINED_TOLERANCE


# Slow channels do not walk the gain

@pytest.mark.parametrize("fraction", [1, 16, 64, 512])
@pytest.mark.parametrize("offset", [-0.02, 0.02])
def test_slow_channels_hold_the_gain(params, fraction, offset):
    # residue periods of 65,536 down to 128 cycles, where the LMS stays off
    fcw = 18 + fraction / 65536
    presets = runs.loop_presets(params, fcw, 1 + offset, lms_on=1)
    gains = np.array(Loop(params, presets).run(16384).gain)
    assert np.all(gains == presets.dtc_gain)


@pytest.mark.parametrize("offset", [-0.02, 0.02])
def test_sweeping_channel_pulls_the_gain_in(params, offset):
    # at 1/64 the residue sweeps within 64 cycles and the LMS is on
    fcw = 18 + 1 / 64
    presets = runs.loop_presets(params, fcw, 1 + offset, lms_on=1)
    gains = np.array(Loop(params, presets).run(8192).gain)
    true = runs.true_gain(params, fcw) * 256
    assert abs(gains[-1] / true - 1) < 0.005
    assert np.ptp(gains) > abs(offset) * true / 2


# Worst channel

def test_worst_channel_in_both_orders():
    low = {"fcw": 17.5, "spur_dbc": -60.0}
    high = {"fcw": 18.03125, "spur_dbc": -41.5}
    assert figures.worst_channel([low, high]) is high
    assert figures.worst_channel([high, low]) is high


@pytest.mark.parametrize("results", [[], [{"fcw": 17.5}], [{"fcw": 17.5, "spur_dbc": math.nan}],
                                     [{"fcw": 17.5, "spur_dbc": "loud"}], [None]])
def test_worst_channel_fails_on_garbled_input(results):
    with pytest.raises(figures.FigureError):
        figures.worst_channel(results)


def test_channel_spur_catches_a_gain_two_percent_off(params):
    # the trained gain gives a low spur at 18 - 1/1024, and the same channel 2% off a loud one
    fcw = 18 - 1 / 1024
    trained = runs.channel_spur(params, fcw)
    assert trained["spur_dbc"] < -40
    wrong = round(runs.true_gain(params, fcw) * 256 * 1.02 * fcw / runs.training_fcw(fcw))
    off = runs.channel_spur(params, fcw, trained=wrong)
    assert off["spur_dbc"] > trained["spur_dbc"] + 10
