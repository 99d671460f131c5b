"""Model bench: block measurements at the corner, the model's parameters, and its figures."""

import argparse
import concurrent.futures
import importlib
import importlib.util
import math
import os
import sys
import threading
from pathlib import Path

import numpy as np

from rxpll import blocks, jobs, lock, measure, spice
from rxpll import tuning as dco
from rxpll.benches import dtc
from rxpll.model import figures, fit, linear, parameters, runs

# Parallel ngspice processes, and model runs after them
WORKERS = int(os.environ.get("RXPLL_MODEL_WORKERS", "8"))

# The DTC transfer's codes, which are the dtc bench's, run as this many decks side by side. Each added deck repeats the
# start from zero and the lead cycle, 6.5 ns of simulated time or about 20 s of CPU at tt.
# Another split moves each code's delay by up to 50 fs and the spur by about 1 dB, so the
# split stays as it is.
DTC_PARTS = 3

# Three codes a band give the quadratic of every band
TUNING_FINES = (0, 128, 255)
TUNING_GROUPS = 3

JITTER_CYCLES = 100_000
# Each source alone only feeds the plot by source and its own printed line, so its run is shorter.
# 62,500 cycles still resolve 4 kHz, under half the band's lower edge.
SOURCE_CYCLES = 62_500
JITTER_SEED = 1
JITTER_BAND = (10e3, 100e6)
# The noisy run may differ from the linear loop's sum of its sources by this factor at most.
# The TDC's 3 ps step is coarse against the noise, so its gain is not quite linear.
SUM_FACTOR = 2.0


def tuning_group(setup, group, seeds):
    seeds.result()
    bands = [band for band in range(parameters.BANDS) if band % TUNING_GROUPS == group]
    points = [(band, fine) for band in bands for fine in TUNING_FINES]
    return blocks.tuning_points(setup, setup.folder / f"tuning{group}", points)


def when_tuned(tuning, noise, setup, frequency, pool):
    """A future of the channel's (band, fine) and of the ring's first noise job, set once every
    tuning group is done.

    It is set in the worker thread that finishes the last group, before that worker takes another
    job, so the ring's first deck goes ahead of the block decks still waiting.
    """
    started = concurrent.futures.Future()
    remaining = [len(tuning)]
    lock = threading.Lock()

    def tuned(_):
        with lock:
            remaining[0] -= 1
            if remaining[0]:
                return
        try:
            points = {}
            for part in tuning:
                points.update(part.result())
            band, fine = parameters.channel_code(parameters.fit_bands(points), frequency)
            first = pool.submit(noise.ring_start, setup, setup.folder / "noise", band, fine) if noise else None
            started.set_result((points, band, fine, first))
        except BaseException as error:
            started.set_exception(error)

    for job in tuning:
        job.add_done_callback(tuned)
    return started


def measure_blocks(setup, frequency, noise):
    """Every block measurement of the corner, each in its own folder and ngspice process.

    All of them share one pool of WORKERS. The ring's noise starts once the tuning points give
    the channel's codes. The kicks are the longest runs and the .noise decks follow them, so the
    ring's decks go ahead of the edge decks, and those ahead of the block decks still waiting.
    """
    pool = jobs.Pool(WORKERS)
    try:
        # The seed operating points go first, once, and every tuning group and ring deck starts from them.
        seeds = pool.submit(dco.starting_points, setup, setup.folder / "seeds")
        tuning = [pool.submit(tuning_group, setup, group, seeds) for group in range(TUNING_GROUPS)]
        tuned = when_tuned(tuning, noise, setup, frequency, pool.ahead(2))
        # The dtc bench's check codes go at the end of the last run, so the cycles before them run
        # as they did without them.
        dtc_parts = blocks.dtc_parts(fit.dtc_codes(), DTC_PARTS)
        dtc_parts[-1] += list(dtc.CHECK_CODES)
        transfer = [pool.submit(blocks.dtc_bench_part, setup, setup.folder / "dtc" / f"part{index}", codes,
                                f"transfer{index}")
                    for index, codes in enumerate(dtc_parts)]
        divider = pool.submit(blocks.divider_timing, setup, setup.folder / "divider", frequency)
        thresholds = pool.submit(blocks.tdc_thresholds, setup, setup.folder / "tdc")
        refbuf = pool.submit(blocks.refbuf_timing, setup, setup.folder / "refbuf")
        points, band, fine, first = tuned.result()
        measured = None
        if noise:
            measured = noise.measure(setup, setup.folder / "noise", band, fine, pool=pool.ahead(2), start=first,
                                     edge_pool=pool.ahead(1))
        dtc_rows, dtc_delays = blocks.join_dtc_parts(dtc_parts, [job.result() for job in transfer])
        found = (points, thresholds.result(), refbuf.result(), dtc_delays, divider.result(), measured, dtc_rows)
    except BaseException:
        pool.shutdown(cancel_futures=True)
        raise
    pool.shutdown()
    return found


def cosim_module():
    """The logic bench's harness around the RTL, where the build has it."""
    if importlib.util.find_spec("rxpll.model.cosim") is None:
        return None
    return importlib.import_module("rxpll.model.cosim")


def noise_module():
    """rxpll.noise where the build has it. A noise package that fails to import fails the bench."""
    if importlib.util.find_spec("rxpll.noise") is None:
        return None
    return importlib.import_module("rxpll.noise")


def jitter(params, pool, noise, measured):
    """Jitter of the noisy run and of each source alone, and the linear loop's prediction of it.

    The prediction takes each source's open-loop spectrum through the linear loop, with the
    TDC's and the FINE DAC's quantization, and sums them in power.
    """
    presets = runs.loop_presets(params, runs.BANDWIDTH_FCW)
    frequency = runs.output_frequency(presets, params)
    cycles = runs.SETTLE_CYCLES + JITTER_CYCLES
    sequences = noise.sequences(measured, cycles, params.ref_period, 1 / frequency, JITTER_SEED)
    if not sequences:
        raise spice.SimulationError("the noise model gave no sequences")
    cases = {"all": sequences, "quantization": {}}
    cases.update({source: {source: values} for source, values in sequences.items()})
    names = list(cases)
    lengths = [JITTER_CYCLES if name == "all" else SOURCE_CYCLES for name in names]
    outputs = dict(zip(names, pool.map(runs.jitter_run, [params] * len(names), [cases[name] for name in names],
                                       lengths)))
    rms = {name: noise.jitter_rms(output, params.ref_period) for name, output in outputs.items()}

    grid = np.geomspace(JITTER_BAND[0], JITTER_BAND[1], 4000)
    loop = linear.LinearLoop(params, presets)
    predicted = {source: linear.integrate(grid, psd, *JITTER_BAND)
                 for source, psd in loop.output_psd(grid, noise.open_loop_psd(measured, grid, params.ref_period)).items()}
    return rms, predicted, figures.sum_ratio(rms["all"], predicted.values()), outputs


# Sources by their model run alone and through the linear loop. The model's run without noise
# holds the TDC's and the FINE DAC's quantization together, so it is printed once, on the TDC's line.
SOURCES = (
    ("bias path", "bias", "bias"),
    ("ring white", "dco_white", "dco_white"),
    ("ring flicker", "dco_flicker", "dco_flicker"),
    ("TDC quantization", "quantization", "tdc_quantization"),
    ("FINE DAC quantization", None, "dac_quantization"),
    ("DTC", "dtc", "dtc"),
    ("reference", "ref", "ref"),
)


def print_by_source(rms, predicted):
    """One line a source in ps rms, from its model run alone and through the linear loop."""
    missing = [run for _, run, _ in SOURCES if run and run not in rms] + ["all"] * ("all" not in rms)
    missing += [share for _, _, share in SOURCES if share not in predicted]
    if missing:
        raise spice.SimulationError(f"the jitter of {', '.join(missing)} is missing")
    print("jitter by source in ps rms, model run alone and linear loop:", flush=True)
    for label, run, share in SOURCES:
        alone = "in the TDC's run" if run is None else f"{rms[run] * 1e12:.3f}"
        print(f"  {label}: {alone}, {predicted[share] * 1e12:.3f}", flush=True)
    total = math.sqrt(sum(value ** 2 for value in predicted.values()))
    print(f"  all sources: {rms['all'] * 1e12:.3f}, {total * 1e12:.3f}", flush=True)


def spur_noise(params, noise):
    """Noise sequences of the spur run, which dither the TDC as the ring's own noise would."""
    presets = runs.loop_presets(params, runs.SPUR_FCW)
    frequency = runs.output_frequency(presets, params)
    cycles = runs.SPUR_SETTLE + runs.SPUR_PERIOD * runs.SPUR_NOISY_PERIODS
    return noise.sequences(params.noise, cycles, params.ref_period, 1 / frequency, JITTER_SEED)


def figure(name, value, digits=3):
    if not math.isfinite(value):
        raise spice.SimulationError(f"{name} has no value")
    print(f"{name} = {value:.{digits}f}", flush=True)


def main():
    setup = spice.Setup.from_environment()
    spice.background()
    frequency = runs.BANDWIDTH_FCW / parameters.REF_PERIOD
    clock = spice.cpu_seconds()

    # Blocks at this corner
    noise = noise_module()
    tuning, thresholds, refbuf, transfer, divider, measured, dtc_rows = measure_blocks(setup, frequency, noise)
    print(f"CPU time of the block measurements: {spice.cpu_seconds() - clock:.1f} s", flush=True)
    # The dtc bench's figures from the same runs; model_figures prints the step and INL from the
    # same delays, so they are printed there once.
    print(f"DTC transfer: the dtc bench's {len(dtc.bench_codes())} codes in {DTC_PARTS} runs side by side", flush=True)
    dtc.print_figures(dtc_rows, skip=("dtc_step_ps", "dtc_inl_ps"))
    params = fit.from_blocks(
        setup.corner,
        f"written by rxpll.benches.model at corner {setup.corner} from its own block simulations",
        tuning, thresholds, refbuf, transfer, divider, setup.params,
        sources={"netlist": str(setup.netlist), "vdd": setup.vdd, "temp": setup.temp}, noise=measured)
    params.drift = importlib.import_module("rxpll.model.drift").measure(setup, setup.folder / "drift", params, frequency)
    params.save(setup.folder / f"model_{setup.corner}.json")
    model_figures(params, setup.folder, noise if measured else None)


def model_figures(params, folder, noise):
    """Print the model's figures from one corner's parameters."""
    frequency = runs.BANDWIDTH_FCW / parameters.REF_PERIOD
    measured = params.noise
    presets = runs.loop_presets(params, runs.BANDWIDTH_FCW)
    print(f"channel at {frequency / 1e9:.4f} GHz: band {presets.band}, FINE {presets.fine / 65536:.3f}, "
          f"ALPHA word {presets.alpha}, BETA word {presets.beta}, DTC gain word {presets.dtc_gain}", flush=True)
    figure("tdc_step_ps", params.tdc_step * 1e12)
    figure("dtc_step_ps", params.dtc_step * 1e12, 4)
    figure("dtc_inl_ps", dtc.linearity(params.delays)["inl"] * 1e12)
    figure("fine_gain_mhz", params.fine_gain(presets.band, presets.fine >> 16) / 1e6)
    figure("retime_periods", params.retime_periods, 2)

    # Model runs, and the RTL's relock and start-up around the model
    clock = spice.cpu_seconds()
    cosim = cosim_module()
    logic = concurrent.futures.ThreadPoolExecutor(max_workers=2)
    if cosim:
        # One Verilator build of the RTL serves both cases.
        built = logic.submit(cosim.build, Path(folder) / "rtl_build", "verilator")
        relock = logic.submit(lambda: cosim.relock_us(params, Path(folder) / "relock", runner=built.result()))
        startup = logic.submit(lambda: cosim.startup_us(params, Path(folder) / "startup", runner=built.result()))
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        trainings = sorted({runs.training_fcw(fcw) for fcw in runs.CHANNELS})
        trained = dict(zip(trainings, pool.map(runs.training, [params] * len(trainings), trainings)))
        channels = [pool.submit(runs.channel_spur, params, fcw, int(trained[runs.training_fcw(fcw)][-1]))
                    for fcw in runs.CHANNELS]
        tones = pool.submit(runs.bandwidth_curve, params)
        quiet = pool.submit(runs.spur_run, params)
        noisy = pool.submit(runs.spur_run, params, noise_sequences=spur_noise(params, noise)) if noise else None
        jitter_figures = jitter(params, pool, noise, measured) if noise else None
        frequencies, gains = tones.result()
        found, floor, gain_words = (noisy or quiet).result()
        found_quiet, _, _ = quiet.result()
        channel_figures = [job.result() for job in channels]

    with open(Path(folder) / "transfer.csv", "w") as file:
        file.write("f_mhz,gain\n")
        file.writelines(f"{f / 1e6:.4f},{g:.5f}\n" for f, g in zip(frequencies, gains))
    figure("bandwidth_mhz", figures.bandwidth(frequencies, gains) / 1e6)
    figure("peaking_db", 20 * math.log10(float(np.max(gains))), 2)
    closed_form = linear.LinearLoop(params, presets)
    figure("bandwidth_linear_mhz", linear.bandwidth(closed_form) / 1e6)
    figure("peaking_linear_db", linear.peaking(closed_form), 2)

    spur_frequency = max(found, key=found.get)
    print(f"worst fractional spur at {spur_frequency / 1e6:.4f} MHz", flush=True)
    figure("spur_dbc", found[spur_frequency], 2)
    figure("spur_first_dbc", found[1 / (runs.SPUR_PERIOD * params.ref_period)], 2)
    figure("spur_floor_dbc", floor, 2)
    settled = gain_words[-runs.SPUR_PERIOD * 64:] / 256
    figure("spur_quiet_dbc", max(found_quiet.values()), 2)
    figure("dtc_gain_codes", float(np.mean(settled)), 2)
    figure("dtc_gain_wander_codes", float(np.ptp(settled)), 3)

    # Worst spur over the channel set, noiseless, each gain trained and rescaled as the RTL does it
    for found_channel in channel_figures:
        error = 100 * (found_channel["rescaled"] / found_channel["true"] - 1)
        print(f"channel {found_channel['fcw']:.6f}: worst spur {found_channel['spur_dbc']:.2f} dBc at "
              f"{found_channel['spur_hz'] / 1e3:.1f} kHz, DTC gain {found_channel['rescaled'] / 256:.2f} codes "
              f"from training against {found_channel['true'] / 256:.2f} ({error:+.2f}%)", flush=True)
    worst = figures.worst_channel(channel_figures)
    print(f"worst channel of the set: FCW {worst['fcw']:.6f}", flush=True)
    figure("spur_channels_dbc", worst["spur_dbc"], 2)

    if jitter_figures is None:
        print("jitter_ps is not printed: rxpll.noise is not in this build", flush=True)
    else:
        rms, predicted, ratio, outputs = jitter_figures
        print_by_source(rms, predicted)
        figure("jitter_bias_ps", rms["bias"] * 1e12)
        figure("jitter_linear_ps", math.sqrt(sum(value ** 2 for value in predicted.values())) * 1e12)
        figure("jitter_linear_ratio", ratio)
        if not 1 / SUM_FACTOR <= ratio <= SUM_FACTOR:
            raise spice.SimulationError(f"the noisy run's jitter is {ratio:.2f} times the linear sum of its sources")
        noise.plot_by_source({name: outputs[name] for name in rms if name != "all"},
                             params.ref_period, Path(folder) / "phase_noise.png")
        figure("jitter_ps", rms["all"] * 1e12)

    if cosim is None:
        print("relock_us and startup_us are not printed: the logic bench's harness is not in this build", flush=True)
    else:
        for name, job in (("relock_us", relock), ("startup_us", startup)):
            value = job.result()
            if math.isfinite(value):
                figure(name, value)
            else:
                print(f"{name} has no value: the RTL never settled in that run", flush=True)
    logic.shutdown()
    print(f"CPU time of the model runs: {spice.cpu_seconds() - clock:.1f} s", flush=True)


def rerun(arguments):
    """The model's figures again from a saved parameter set, with no block simulation."""
    parser = argparse.ArgumentParser(description=rerun.__doc__)
    parser.add_argument("--parameters", required=True, help="model_CORNER.json from an earlier run")
    parser.add_argument("--folder", required=True, help="folder for the transfer curve and the plot")
    options = parser.parse_args(arguments)
    params = parameters.Parameters.load(options.parameters)
    Path(options.folder).mkdir(parents=True, exist_ok=True)
    print(f"model figures from the parameters in {options.parameters}, no block simulated in this run")
    model_figures(params, options.folder, noise_module() if params.noise else None)


if __name__ == "__main__":
    try:
        rerun(sys.argv[1:]) if sys.argv[1:] else main()
        spice.cpu_report("model")
    except (spice.SimulationError, measure.MeasureError, lock.LockError, figures.FigureError,
            parameters.ParameterError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        spice.cpu_report("model")
        sys.exit(1)
