import json
import math

import numpy as np
import pytest

from rxpll.model import logic as twin
from rxpll.model import loop, parameters, runs

STEP_TDC = 3e-12
STEP_DTC = 0.5e-12
HZ_PER_CODE = 1e6


def synthetic(**changes):
    """A parameter set with round numbers: 4.0 GHz + 25 MHz a band + 1 MHz a FINE code."""
    values = dict(
        corner="tt",
        generated="synthetic test set",
        ref_period=4e-9,
        band_coefficients=[[0.0, HZ_PER_CODE, 4.0e9 + 25e6 * band] for band in range(32)],
        tdc_thresholds=[STEP_TDC * code + 1.5e-12 for code in range(32)],
        tdc_arm=30e-12,
        tdc_clear=0.35e-9,
        ckl_delay=50e-12,
        logic_delay=0.5e-9,
        dtc_delays=[200e-12 + STEP_DTC * code for code in range(1024)],
        mmd_delay=50e-12,
        retime_periods=1.5,
        retimer_ckq=20e-12,
        filter_tau=3e-6,
        bypass_tau=30e-9,
    )
    values.update(changes)
    return parameters.Parameters(**values)


# Parameters

def test_parameters_round_trip(tmp_path):
    params = synthetic()
    params.save(tmp_path / "p.json")
    again = parameters.Parameters.load(tmp_path / "p.json")
    assert again.frequency(20, 125) == pytest.approx(4.625e9)
    assert again.centre == pytest.approx(48e-12)
    assert again.tdc_step == pytest.approx(STEP_TDC)
    assert again.dtc_step == pytest.approx(STEP_DTC)


def test_parameters_missing_and_garbled_fail(tmp_path):
    data = synthetic().to_json()
    del data["tdc_clear"]
    with pytest.raises(parameters.ParameterError, match="tdc_clear"):
        parameters.Parameters.from_json(data)
    data = synthetic().to_json()
    data["tdc_thresholds"] = data["tdc_thresholds"][:31]
    with pytest.raises(parameters.ParameterError):
        parameters.Parameters.from_json(data)
    (tmp_path / "bad.json").write_text('{"corner": "tt",')
    with pytest.raises(parameters.ParameterError):
        parameters.Parameters.load(tmp_path / "bad.json")
    with pytest.raises(parameters.ParameterError):
        synthetic(dtc_delays=[math.nan] * 1024)


def test_band_fit_and_channel():
    points = {(band, fine): 4.0e9 + 25e6 * band + HZ_PER_CODE * fine for band in (0, 8, 31) for fine in (0, 128, 255)}
    params = synthetic(band_coefficients=parameters.fit_bands(points))
    assert params.frequency(8, 100) == pytest.approx(4.3e9, rel=1e-9)
    assert params.frequency(4, 100) == pytest.approx(4.2e9, rel=1e-9)
    assert params.fine_gain(20, 125) == pytest.approx(HZ_PER_CODE, rel=1e-6)
    assert params.channel(4.625e9) == (20, pytest.approx(125.0))


# Logic twin

def test_scaled_code_and_accumulator():
    assert twin.scaled_code(twin.gain_word(436), 0) == 436
    assert twin.scaled_code(twin.gain_word(436), 1 << 15) == 218
    assert twin.scaled_code(twin.gain_word(1100), 0) == 1023
    logic = twin.Logic(twin.Presets.from_values(18.25, 20, 125, 436, 0.2, 0.003))
    moduli = []
    for _ in range(8):
        logic.clock(0x0000FFFF, 0)
        moduli.append(logic.p + 16)
    assert moduli == [18, 18, 18, 19, 18, 18, 18, 19]


def test_filter_sign_and_gains():
    logic = twin.Logic(twin.Presets.from_values(18.0, 20, 125, 436, 0.25, 0.0625))
    late = (1 << 20) - 1  # 20 ones, error +4
    logic.clock(late, 0)
    logic.clock(0x0000FFFF, 0)
    # integral gains 4 * 0.0625, and the proportional 4 * 0.25 rides on it
    assert logic.control == (125 << 16) + (1 << 16) + (1 << 14)
    logic.clock(0x0000FFFF, 0)
    assert logic.control == (125 << 16) + (1 << 14)


def test_dither_mean_is_the_fraction():
    logic = twin.Logic(twin.Presets.from_values(18.0, 20, 125.25, 436, 0.2, 0.003))
    fines = []
    for _ in range(400):
        logic.clock(0x0000FFFF, 0)
        fines.append(logic.fine)
    assert np.mean(fines[4:]) == pytest.approx(125.25, abs=0.01)
    assert set(fines) <= {124, 125, 126, 127}


def test_lms_moves_the_gain_the_right_way():
    presets = twin.Presets.from_values(18.25, 20, 125, 400, 0, 0, lms_step=256)
    start = twin.gain_word(400)
    late = twin.run_on_errors(presets, [1] * 40)[:, 4]
    early = twin.run_on_errors(presets, [-1] * 40)[:, 4]
    # updates from CKL 1 on: two at r = 0 (+128 each), then r = 1/4, 1/2, 3/4, 0 (+64, 0, -64, +128)
    # for 37 edges. A late error at small residues means too little DTC delay, so the gain grows.
    assert late[-1] - start == 2 * 128 + 9 * 128 + 64
    assert early[-1] - start == -(2 * 128 + 9 * 128 + 64)


def test_run_on_errors_rejects_garbage():
    presets = twin.Presets.from_values(18.0, 20, 125, 436, 0.2, 0.003)
    with pytest.raises(ValueError):
        twin.run_on_errors(presets, [0.5, 1.0])
    with pytest.raises(ValueError):
        twin.run_on_errors(presets, [0, 17])
    with pytest.raises(ValueError):
        twin.run_on_errors(presets, [[0, 1]])


# Analog model

def test_tdc_word_is_in_latch_order():
    analog = loop.Analog(synthetic(), {"band": 20, "fine": 125, "code": 0, "p": 2}, 1e-9)
    analog.start_time, analog.stop_time = 1e-9, 1e-9 + 14e-12
    q, sq = analog.sample()
    # thresholds 1.5, 4.5, 7.5, 10.5, 13.5 ps are below 14 ps: codes 0 to 4
    assert q == (1 << 0) | (1 << 8) | (1 << 16) | (1 << 24) | (1 << 1)
    assert sq == 1
    analog.stop_time = None
    assert analog.sample() == (0xFFFFFFFF, 0)
    analog.start_time, analog.stop_time = None, 1e-9
    assert analog.sample() == (0, 1)


def test_stop_in_the_clear_window_is_counted_not_captured():
    params = synthetic()
    analog = loop.Analog(params, {"band": 20, "fine": 125, "code": 0, "p": 2}, 1e-9)
    analog.cycles = 2
    analog.schedule(0.0, "ref", 0)
    analog.schedule(params.ref_period / 2 + params.tdc_clear + 0.1e-9, "stop")
    seen = []
    analog.run_until(params.ref_period / 2 + params.tdc_clear + 0.2e-9, lambda time, cycle: None)
    seen.append((analog.stop_count, analog.stop_time))
    assert analog.stop_count >= 1
    assert analog.stop_time is None


def test_write_changes_only_the_rest_of_the_division():
    oscillator = loop.Oscillator(4e9, 0.0, 0.0)
    oscillator.advance(2.5e-9)
    oscillator.frequency = 5e9
    # 10 cycles done by 2.5 ns, the other 8 at 5 GHz
    assert oscillator.time_at(18) == pytest.approx(2.5e-9 + 8 / 5e9, rel=1e-12)


def test_bias_filter_settling():
    oscillator = loop.Oscillator(4e9, 0.0, 0.0, level=0.0, tau=30e-9)
    assert oscillator.level_at(30e-9 * math.log(100)) == pytest.approx(0.99)
    time = oscillator.time_at(1000.0)
    assert oscillator.phase_at(time) == pytest.approx(1000.0, rel=1e-9)
    # 1000 cycles at 4 GHz take 250 ns, and the start costs about one time constant more
    assert time == pytest.approx(250e-9 + 30e-9, rel=0.02)


def test_code_register_loads_at_start():
    params = synthetic()
    presets = twin.Presets.from_values(18.0, 15, 125, 400, 0, 0, loop_enable=0)
    model = loop.Loop(params, presets, enable_cycle=10 ** 6, code_step=40, step_cycle=5)
    errors = model.run(10).phase_errors(params.centre)
    jumps = np.diff(errors)
    # written at CKL 5, taken by the register at START 6, used at REF 7
    assert jumps[6] == pytest.approx(-40 * STEP_DTC, abs=1e-15)
    assert np.all(np.abs(np.delete(jumps, 6)) < 1e-15)


def test_integer_loop_locks():
    params = synthetic()
    presets = runs.loop_presets(params, 18.5)
    record = loop.Loop(params, presets, start_error=20e-12).run(600)
    errors = record.phase_errors(params.centre)
    assert np.max(np.abs(errors[-100:])) < 3 * STEP_TDC


def test_step_response_sign_and_gain():
    params = synthetic()
    presets = runs.loop_presets(params, 19.2)
    full = runs.step_response(params, presets, 60, 22)
    half = runs.step_response(params, twin.Presets(**{**presets.__dict__, "alpha": presets.alpha // 2,
                                                       "beta": presets.beta // 2}), 60, 22)
    # the step moves START late by 30 ps, so STOP - START falls, and the loop pulls it back
    assert full[9] - full[7] == pytest.approx(-30e-12, abs=3 * STEP_TDC)
    recovered, recovered_half = full[19] - full[9], half[19] - half[9]
    assert recovered > 0
    assert 0.35 < recovered_half / recovered < 0.7
    with pytest.raises(ValueError):
        runs.step_response(params, presets, 60, 7)


def test_parameter_json_holds_every_field(tmp_path):
    params = synthetic()
    params.save(tmp_path / "p.json")
    data = json.loads((tmp_path / "p.json").read_text())
    assert data["generated"] == "synthetic test set"
    assert len(data["dtc_delays"]) == 1024
