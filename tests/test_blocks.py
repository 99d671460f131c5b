import math

import numpy as np
import pytest

from rxpll import blocks, measure, spice
from rxpll.benches import dtc

PS = 1e-12


def linear_tuning(bands=(14, 16, 18), start=4.6e9, band_step=0.1e9, hz_per_code=1.2e6):
    """Tuning points of a ring whose frequency is linear in BAND and FINE."""
    return {(band, fine): start + (band - 16) * band_step + (fine - 128) * hz_per_code
            for band in bands for fine in (0, 64, 128, 192, 255)}


# tuning fit

def test_tuning_table_matches_points_and_interpolates_bands():
    periods = blocks.tuning_table(linear_tuning())
    assert 1 / periods[16, 128] == pytest.approx(4.6e9, rel=1e-9)
    assert 1 / periods[18, 255] == pytest.approx(4.8e9 + 127 * 1.2e6, rel=1e-9)
    assert 1 / periods[15, 128] == pytest.approx(4.5e9, rel=1e-9)
    assert 1 / periods[20, 0] == pytest.approx(5.0e9 - 128 * 1.2e6, rel=1e-9)


def test_tuning_table_from_two_bands_of_three_points():
    tuning = {(band, fine): 4.0e9 + 0.1e9 * band + 1e6 * fine for band in (2, 6) for fine in (0, 128, 255)}
    periods = blocks.tuning_table(tuning)
    assert 1 / periods[4, 100] == pytest.approx(4.5e9, rel=1e-9)
    assert 1 / periods[8, 0] == pytest.approx(4.8e9, rel=1e-9)
    assert blocks.channel_codes(periods, 4.32e9) == (2, 120)


def test_tuning_table_rejects_a_missing_frequency():
    points = linear_tuning()
    points[16, 64] = float("nan")
    with pytest.raises(spice.SimulationError):
        blocks.tuning_table(points)
    with pytest.raises(spice.SimulationError):
        blocks.tuning_table({})


def test_channel_codes_and_fine_gain():
    periods = blocks.tuning_table(linear_tuning())
    assert blocks.channel_codes(periods, 4.7e9 + 20 * 1.2e6) == (17, 148)
    assert blocks.fine_gain(periods, 16, 128) == pytest.approx(1.2e6, rel=1e-6)
    assert blocks.fine_gain(periods, 16, 2) == pytest.approx(1.2e6, rel=1e-6)


def test_fractional_fine_lands_between_codes():
    periods = blocks.tuning_table(linear_tuning())
    assert blocks.fractional_fine(periods, 16, 4.6e9 + 10.25 * 1.2e6) == pytest.approx(138.25, abs=1e-6)
    assert blocks.fractional_fine(periods, 16, 4.6e9 - 3.75 * 1.2e6) == pytest.approx(124.25, abs=1e-6)
    assert blocks.fractional_fine(periods, 16, 9e9) == 255


def test_fractional_fine_needs_a_rising_band():
    periods = blocks.tuning_table(linear_tuning(hz_per_code=-1.2e6))
    with pytest.raises(spice.SimulationError):
        blocks.fractional_fine(periods, 16, 4.6e9)


def test_fine_word_has_sixteen_fractional_bits():
    assert blocks.fine_word(138.25) == 138 * 65536 + 16384
    assert blocks.fine_word(0.5) == 32768
    with pytest.raises(ValueError):
        blocks.fine_word(256.0)
    with pytest.raises(ValueError):
        blocks.fine_word(-0.5)


# TDC figures

def test_tdc_centre_and_step():
    thresholds = -46.5 * PS + 3 * PS * np.arange(32)
    thresholds[16] += 1 * PS
    assert blocks.tdc_centre(thresholds) == pytest.approx(0.5 * PS, abs=1e-18)
    assert blocks.tdc_step(thresholds) == pytest.approx(3 * PS, abs=1e-18)


def test_tdc_figures_reject_bad_thresholds():
    thresholds = 3 * PS * np.arange(32)
    with pytest.raises(ValueError):
        blocks.tdc_centre(thresholds[:31])
    with pytest.raises(ValueError):
        blocks.tdc_step(thresholds[::-1])
    broken = thresholds.copy()
    broken[4] = math.nan
    with pytest.raises(ValueError):
        blocks.tdc_centre(broken)


# DTC

def test_dtc_step_fits_only_the_codes_used():
    transfer = {code: 380 * PS + 0.5 * PS * code for code in (0, 100, 200, 300)}
    transfer[1000] = 0.0
    assert blocks.dtc_step(transfer, [0, 300]) == pytest.approx(0.5 * PS, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        blocks.dtc_step(transfer, [250, 290])


# divider placement

def test_retime_periods_counts_whole_periods_past_the_lag():
    period = 208 * PS
    assert blocks.retime_periods(50 * PS, 0.75, period) == 0.75
    assert blocks.retime_periods(170 * PS, 0.75, period) == 1.75
    assert blocks.retime_periods(400 * PS, 0.75, period) == 2.75
    assert blocks.retime_periods(100 * PS, 0.25, period) == 1.25


def test_retime_periods_rejects_a_bad_lag():
    with pytest.raises(ValueError):
        blocks.retime_periods(50 * PS, 1.2, 208 * PS)
    with pytest.raises(ValueError):
        blocks.retime_periods(-5 * PS, 0.75, 208 * PS)


# DTC transfer in parts

def test_dtc_parts_keep_every_code_in_order():
    codes = list(range(37))
    parts = blocks.dtc_parts(codes, 3)
    assert [len(part) for part in parts] == [13, 13, 11]
    assert sum(parts, []) == codes
    assert blocks.dtc_parts([5, 1], 4) == [[5], [1]]
    assert blocks.dtc_parts(codes, 1) == [codes]
    with pytest.raises(ValueError):
        blocks.dtc_parts([], 3)
    with pytest.raises(ValueError):
        blocks.dtc_parts(codes, 0)


def bench_runs(parts, step=0.5 * PS, extra=(0, 0, 0), wrong=(0, 0, 0)):
    """Runs over parts of the dtc bench's codes on an ideal DTC: 100 ps plus step a code from REF,
    and 20 ps less from IN."""
    runs = []
    for index, part in enumerate(parts):
        from_ref = [100 * PS + step * code for code in part]
        runs.append((from_ref, [delay - 20 * PS for delay in from_ref], extra[index], wrong[index]))
    return runs


def bench_parts():
    parts = blocks.dtc_parts(dtc.bench_codes()[:-len(dtc.CHECK_CODES)], 3)
    parts[-1] += list(dtc.CHECK_CODES)
    return parts


def test_dtc_parts_join_into_the_dtc_bench_figures():
    parts = bench_parts()
    rows, delays = blocks.join_dtc_parts(parts, bench_runs(parts, extra=(0, 2, 1), wrong=(1, 0, 0)))
    figures = {name: value for name, value, _ in rows}
    assert figures["dtc_step_ps"] == pytest.approx(0.5)
    assert figures["dtc_range_ps"] == pytest.approx(511.5)
    assert figures["dtc_inl_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["dtc_min_delay_ps"] == pytest.approx(80)
    assert figures["dtc_combine_err_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["dtc_extra_edges"] == 3
    assert figures["dtc_register_errors"] == 1
    assert delays[1023] == pytest.approx(100 * PS + 511.5 * PS)
    assert set(delays) == set(dtc.bench_codes())


def test_dtc_parts_join_reads_a_long_bit_at_its_place():
    parts = bench_parts()
    runs = bench_runs(parts)
    for index, part in enumerate(parts):
        for position, code in enumerate(part):
            if code & 64:
                runs[index][0][position] += 2 * PS
    rows, delays = blocks.join_dtc_parts(parts, runs)
    figures = {name: value for name, value, _ in rows}
    # bit 6 long by 2 ps: the check codes that hold it (1023, 480) read as the sum of their parts
    assert figures["dtc_combine_err_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["dtc_inl_ps"] > 0.9
    assert delays[64] - delays[0] == pytest.approx(34 * PS)


def test_dtc_parts_join_refuses_parts_out_of_order_or_short():
    parts = bench_parts()
    runs = bench_runs(parts)
    with pytest.raises(spice.SimulationError):
        blocks.join_dtc_parts(parts[::-1], runs[::-1])
    with pytest.raises(spice.SimulationError):
        blocks.join_dtc_parts(parts, runs[:-1])
    short = list(runs)
    short[1] = (runs[1][0][:-1], runs[1][1][:-1], 0, 0)
    with pytest.raises(spice.SimulationError):
        blocks.join_dtc_parts(parts, short)
    garbled = list(runs)
    garbled[0] = ([float("nan")] + runs[0][0][1:], runs[0][1], 0, 0)
    with pytest.raises(measure.MeasureError):
        blocks.join_dtc_parts(parts, garbled)
