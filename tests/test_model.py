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
    # the decoder holds the sample one more edge, so the filter takes it at the third edge
    assert logic.control == 125 << 16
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


def test_scaled_code_rounds_its_operands_as_the_rtl_does():
    # 700.25 codes at r = 0 round to 700 through the u10.2 gain, and r = 1/65536 rounds away
    assert twin.scaled_code(179264, 0) == 700
    assert twin.scaled_code(179264, 1) == 700
    assert twin.scaled_code(twin.gain_word(1023), 1 << 15) == 512
    assert twin.scaled_code(twin.gain_word(1500), 1 << 15) == 1023
    assert twin.scaled_code(0, 1 << 14) == 0


def test_lms_sweep_rule():
    assert twin.lms_sweeps(0x0400) and twin.lms_sweeps(0xFC00) and twin.lms_sweeps(0x8400)
    assert twin.lms_sweeps(0x0800)
    assert not twin.lms_sweeps(0) and not twin.lms_sweeps(0x0040) and not twin.lms_sweeps(0x0001)
    assert not twin.lms_sweeps(0x3333)


def lms_changes(fraction, errors, residue, shift=0, gain=400, **state):
    """Gain change of each LMS update of a twin at 18 + fraction, every update paired with residue."""
    presets = twin.Presets(twin.fcw_word(18) + fraction, 20, 125 << 16, twin.gain_word(gain), 0, 0, shift, 1)
    logic = twin.Logic(presets)
    for name, value in state.items():
        setattr(logic, name, value)
    changes = []
    for error in errors:
        before = logic.gain
        logic.lms_update(error, residue)
        changes.append(logic.gain - before)
    return changes, logic


def test_lms_step_known_answers():
    # in 1/256 code: (r_mean - r) * 2^-shift with r_mean = 1/2 - lsb(fraction)/2
    assert lms_changes(0x8000, [3], 0x1000)[0] == [48]
    assert lms_changes(0x8000, [1, -16], 0x1000, shift=2)[0] == [12, -12]
    assert lms_changes(0x8400, [2], 0xC000)[0] == [-66]
    assert lms_changes(0x8400, [-2], 0xC000, shift=1)[0] == [33]
    assert lms_changes(0x0800, [5, 0], 0)[0] == [124, 0]
    assert lms_changes(0x0800, [5], 0xFC00)[0] == [-128]


def test_lms_gating():
    # off near an integer, off while forced, on in training whatever the fraction
    assert lms_changes(0x0040, [4], 0)[0] == [0]
    assert lms_changes(0x0800, [4], 0, forced=1)[0] == [0]
    assert lms_changes(0x0040, [4], 0, training=1)[0] == [128]
    presets = twin.Presets.from_values(18.03125, 20, 125, 400, 0, 0)
    assert presets.lms_on == 0 and not twin.Logic(presets).lms_enabled()
    with pytest.raises(ValueError):
        twin.Presets.from_values(18.03125, 20, 125, 400, 0, 0, lms_shift=8)


def test_lms_failure_and_training():
    # an update past 1023 codes holds the gain and stops the LMS outside training
    changes, logic = lms_changes(0x0800, [8, -8, -8], 0, gain=1022.9)
    assert changes == [0, 0, 0] and logic.cal_fail == 1
    # a training runs with cal_fail set and clears it one edge after it ends clean
    logic.training = 1
    logic.lms_update(-8, 0)
    assert logic.gain == twin.gain_word(1022.9) - 124 and logic.cal_fail == 1
    logic.training = 0
    logic.lms_update(0, 0)
    assert logic.cal_fail == 0
    # a failure inside the training survives its end
    logic.training = 1
    logic.gain = twin.GAIN_LIMIT - 10
    logic.lms_update(8, 0)
    logic.lms_update(-8, 0)
    logic.training = 0
    logic.lms_update(0, 0)
    assert logic.cal_fail == 1 and logic.gain == twin.GAIN_LIMIT - 10 - 124


def test_lms_moves_the_gain_the_right_way():
    presets = twin.Presets.from_values(18.25, 20, 125, 400, 0, 0, lms_shift=0, lms_on=1)
    start = twin.gain_word(400)
    late = twin.run_on_errors(presets, [1] * 40)[:, 4]
    early = twin.run_on_errors(presets, [-1] * 40)[:, 4]
    # r_mean is 3/8 at 1/4. Four updates at the reset residue 0 (+96 each), then r = 1/4, 1/2, 3/4, 0
    # (+32, -32, -96, +96) for 36 edges. A late error at small residues means too little DTC delay.
    assert late[-1] - start == 4 * 96
    assert early[-1] - start == -4 * 96
    # the step is shifted before its sign is applied, as in the RTL, so -1/4 LSB floors to -1
    halved = twin.Presets.from_values(18.25, 20, 125, 400, 0, 0, lms_shift=7, lms_on=1)
    assert twin.run_on_errors(halved, [1] * 5)[:, 4][-1] - start == 4 * 0 + 0
    assert twin.run_on_errors(halved, [1] * 8)[:, 4][-1] - start == 4 * 0 + 0 - 1 - 1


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


def test_bias_enable_starts_the_ring():
    oscillator = loop.Oscillator(4e9, 0.0, 0.0, level=0.0, tau=30e-9, target=0.0)
    assert oscillator.time_at(1.0) == math.inf
    oscillator.advance(100e-9)
    oscillator.target = 1.0
    time = oscillator.time_at(1000.0)
    assert time == pytest.approx(100e-9 + 250e-9 + 30e-9, rel=0.02)
    # switched off again, the ring coasts for tau times its level in cycles, then stops
    oscillator.advance(400e-9)
    oscillator.target = 0.0
    coast = 4e9 * 30e-9 * oscillator.level
    assert oscillator.time_at(oscillator.phase + 0.5 * coast) == pytest.approx(400e-9 + 30e-9 * math.log(2))
    assert oscillator.time_at(oscillator.phase + 1.01 * coast) == math.inf


# Drift with temperature

DRIFT = {"temperature": 25.0, "band": 20, "fine": 125, "temperatures": [-40.0, 25.0, 125.0],
         "relative": [0.9, 1.0, 1.05]}


def test_drift_interpolates_between_measured_temperatures():
    params = synthetic(drift=DRIFT)
    assert params.relative_frequency(25.0) == 1.0
    assert params.relative_frequency(75.0) == pytest.approx(1.025)
    assert params.relative_frequency(-7.5) == pytest.approx(0.95)
    assert params.relative_frequency(-40.0) == pytest.approx(0.9)
    assert params.relative_frequency(125) == pytest.approx(1.05)


def test_drift_follows_the_measured_sign():
    hot_fast = synthetic(drift=DRIFT)
    hot_slow = synthetic(drift=dict(DRIFT, relative=[1.1, 1.0, 0.95]))
    assert hot_fast.relative_frequency(100.0) > 1 > hot_fast.relative_frequency(0.0)
    assert hot_slow.relative_frequency(100.0) < 1 < hot_slow.relative_frequency(0.0)


def test_drift_round_trips_through_the_file(tmp_path):
    synthetic(drift=DRIFT).save(tmp_path / "p.json")
    again = parameters.Parameters.load(tmp_path / "p.json")
    assert again.drift == DRIFT
    assert again.relative_frequency(75.0) == pytest.approx(1.025)


def ring_noise(band, fine, frequency=4.0e9, vdd=0.7, temp=25.0):
    return {"band": band, "fine": fine, "vdd": vdd, "temp": temp, "ring": {"frequency_hz": frequency}}


def drift_run(tmp_path, monkeypatch, noise):
    """Temperatures that drift.measure ran the tuning deck at, and its drift, with the ring 1e-4 a
    degree faster from 4 GHz at 25 C."""
    from rxpll import spice, tuning
    from rxpll.model import drift

    params = synthetic(noise=noise)
    band, fine = parameters.channel_code(params.band_coefficients, 4.625e9)
    setup = spice.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 0.7, 25.0, {}, "")
    ran = []

    def fake_tuning(moved, folder, points):
        ran.append(moved.temp)
        log = folder / tuning.point_name(band, fine) / "tuning.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"Doing analysis at TEMP = {moved.temp:g}\n")
        return {points[0]: 4.0e9 * (1 + 1e-4 * (moved.temp - 25.0))}

    monkeypatch.setattr(tuning, "measure_tuning", fake_tuning)
    return ran, drift.measure(setup, tmp_path / "drift", params, 4.625e9)


def test_drift_takes_the_corner_from_the_ring_run(tmp_path, monkeypatch):
    band, fine = parameters.channel_code(synthetic().band_coefficients, 4.625e9)
    ran, found = drift_run(tmp_path, monkeypatch, ring_noise(band, fine))
    assert ran == [-40.0, 125.0]
    assert found["relative"] == pytest.approx([1 - 65e-4, 1.0, 1 + 100e-4], rel=1e-9)


def test_drift_runs_the_corner_where_the_ring_ran_elsewhere(tmp_path, monkeypatch):
    band, fine = parameters.channel_code(synthetic().band_coefficients, 4.625e9)
    for noise in ({}, ring_noise(band, fine + 1), ring_noise(band, fine, vdd=0.735), ring_noise(band, fine, temp=0.0)):
        ran, found = drift_run(tmp_path, monkeypatch, noise)
        assert ran == [-40.0, 25.0, 125.0]
        assert found["relative"] == pytest.approx([1 - 65e-4, 1.0, 1 + 100e-4], rel=1e-9)


def test_drift_fails_on_a_garbled_ring_run(tmp_path, monkeypatch):
    from rxpll import spice

    band, fine = parameters.channel_code(synthetic().band_coefficients, 4.625e9)
    for frequency in (math.nan, 0.0, None, "4e9"):
        with pytest.raises(spice.SimulationError):
            drift_run(tmp_path, monkeypatch, ring_noise(band, fine, frequency))


def test_missing_drift_fails_and_never_reads_as_zero(tmp_path):
    params = synthetic()
    with pytest.raises(parameters.ParameterError, match="no drift"):
        params.relative_frequency(25.0)
    params.save(tmp_path / "p.json")
    with pytest.raises(parameters.ParameterError, match="no drift"):
        parameters.Parameters.load(tmp_path / "p.json").relative_frequency(25.0)


def test_drift_outside_the_measured_range_fails():
    params = synthetic(drift=DRIFT)
    for temperature in (-41.0, 125.5, math.nan, "hot"):
        with pytest.raises(parameters.ParameterError):
            params.relative_frequency(temperature)


@pytest.mark.parametrize("change", [
    {"relative": [0.9, 1.0]},
    {"temperatures": [25.0, -40.0, 125.0], "relative": [1.0, 0.9, 1.05]},
    {"relative": [0.9, 1.01, 1.05]},
    {"temperature": 30.0},
    {"relative": [0.9, 1.0, math.nan]},
    {"relative": [0.0, 1.0, 1.05]},
    {"fine": 256},
    {"temperatures": [25.0], "relative": [1.0]},
])
def test_garbled_drift_fails(change):
    with pytest.raises(parameters.ParameterError):
        synthetic(drift=dict(DRIFT, **change))


def test_drift_lacking_a_key_fails():
    for key in DRIFT:
        garbled = dict(DRIFT)
        del garbled[key]
        with pytest.raises(parameters.ParameterError, match=key):
            synthetic(drift=garbled)


def test_drift_header_sets_the_temperature_after_the_corner(tmp_path):
    from rxpll import spice
    from rxpll.model import drift

    corner = tmp_path / "corner.spice"
    corner.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    setup = spice.Setup(corner, tmp_path / "cells.spice", tmp_path, "tt", 0.7, 25.0, {}, "")
    moved = drift.at_temperature(setup, tmp_path / "cold", -40)
    lines = moved.header.read_text().split("\n")
    assert lines.index(f'.include "{corner}"') < lines.index(".temp -40")
    assert moved.temp == -40.0 and moved.netlist == setup.netlist and setup.temp == 25.0


def test_analysed_temperatures_read_from_the_log():
    from rxpll import spice
    from rxpll.model import drift

    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nNo. of Data Rows : 200\n"
    assert drift.analysed_temperatures(log) == {-40.0}
    assert drift.analysed_temperatures(log + log.replace("-40", "125")) == {-40.0, 125.0}
    with pytest.raises(spice.SimulationError):
        drift.analysed_temperatures("No. of Data Rows : 200\n")


def test_cases_carry_the_drift(tmp_path):
    from rxpll.model import cases

    synthetic(drift=DRIFT).save(tmp_path / "model_tt.json")
    cases.copy_case(tmp_path / "model_tt.json", tmp_path / "copy.json", "tt")
    assert parameters.Parameters.load(tmp_path / "copy.json").drift == DRIFT
