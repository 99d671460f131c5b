import threading

import pytest

from rxpll import jobs, spice
from rxpll.benches import model as bench


class Setup:
    folder = None


def band_points(bands):
    # 4.0 GHz at band 0, FINE 0, 100 MHz a band and 1 MHz a FINE code
    return {(band, fine): 4.0e9 + 0.1e9 * band + 1e6 * fine for band in bands for fine in (0, 128, 255)}


def test_noise_starts_before_any_waiting_block(tmp_path):
    setup = Setup()
    setup.folder = tmp_path
    order = []
    started = []

    class Noise:
        @staticmethod
        def ring_start(setup, folder, band, fine):
            started.append((band, fine))
            order.append("ring")

    pool = jobs.Pool(1)
    gate = threading.Event()
    tuning = [pool.submit(lambda: gate.wait(10) and band_points(range(0, 32, 2))),
              pool.submit(band_points, range(1, 32, 2))]
    tuned = bench.when_tuned(tuning, Noise, setup, 4.625e9, pool.ahead())
    block = pool.submit(order.append, "block")
    gate.set()
    points, band, fine, first = tuned.result(10)
    first.result(10)
    block.result(10)
    pool.shutdown()
    assert order == ["ring", "block"]
    assert len(points) == 96
    assert (band, fine) == started[0]
    assert 4.0e9 + 0.1e9 * band + 1e6 * fine == pytest.approx(4.625e9, abs=0.6e6)


def test_a_failed_tuning_group_fails_the_channel():
    pool = jobs.Pool(2)
    tuning = [pool.submit(band_points, range(32)), pool.submit(int, "garbled")]
    tuned = bench.when_tuned(tuning, None, Setup(), 4.625e9, pool.ahead())
    with pytest.raises(ValueError):
        tuned.result(10)
    pool.shutdown()


def test_jitter_prints_every_source_once(capsys):
    rms = {"all": 3e-12, "quantization": 0.4e-12, "dco_white": 2e-12, "dco_flicker": 1e-12, "bias": 1.6e-12,
           "ref": 0.9e-12, "dtc": 0.5e-12}
    predicted = {"dco_white": 2.1e-12, "dco_flicker": 0.5e-12, "bias": 1.2e-12, "ref": 0.04e-12, "dtc": 0.4e-12,
                 "tdc_quantization": 0.2e-12, "dac_quantization": 0.3e-12}
    bench.print_by_source(rms, predicted)
    lines = capsys.readouterr().out.splitlines()
    assert "  bias path: 1.600, 1.200" in lines
    assert "  ring white: 2.000, 2.100" in lines
    assert "  TDC quantization: 0.400, 0.200" in lines
    assert "  FINE DAC quantization: in the TDC's run, 0.300" in lines
    assert "  reference: 0.900, 0.040" in lines
    assert len(lines) == 9


def test_jitter_by_source_fails_on_a_missing_source():
    rms = {"all": 3e-12, "quantization": 0.4e-12, "dco_white": 2e-12, "dco_flicker": 1e-12, "ref": 0.9e-12,
           "dtc": 0.5e-12}
    predicted = {"dco_white": 2.1e-12, "dco_flicker": 0.5e-12, "bias": 1.2e-12, "ref": 0.04e-12, "dtc": 0.4e-12,
                 "tdc_quantization": 0.2e-12, "dac_quantization": 0.3e-12}
    with pytest.raises(spice.SimulationError, match="bias"):
        bench.print_by_source(rms, predicted)
