"""Loop bench: settling run on the oscillator model, a short locked run on transistors, and the model."""

import concurrent.futures
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from rxpll import blocks, lock, measure, spice

ROOT = Path(__file__).resolve().parents[2]
BENCH_FILES = ROOT / "benches" / "loop"
RTL_FILES = sorted((ROOT / "rtl").glob("*.sv"))

REF_PERIOD = 4e-9
REF_DELAY = 1e-9
# With 20 ps edges the 1.98 ns high and low times are whole multiples of the 5 ps and 4 ps maximum
# steps, and at ss ngspice stopped a rounding error short of a REF breakpoint with d_cosim in the deck.
REF_EDGE = 21e-12
FCW = 19.2
# The decoder's sample at CKL edge 4, its first after STOP is seen, does not follow the phase
# (16 where edge 5 gave 8 at tt), so the loop is not closed before edge 5. Edge 6 leaves one to spare.
ENABLE_CYCLE = 6
# The CI runs held the error within 5 ps over cycles 24 to 63 after the enable at every corner,
# and at tt it entered the window at cycle 24, so 64 cycles leave one to spare
SETTLE_CYCLES = 64
WINDOW = 5e-12
LAST_CYCLES = 40
BRIDGE_DELAY = 10e-12
C_LOGIC = 0.5e-15
SETTLE_MAX_STEP = 5e-12
# A run whose STOP has been placed next to START ends this long after its last REF edge. The
# loop's codes put START at most a DCO period and the 30 ps step past its code-0 delay (0.36 ns
# at tt). The open-loop alignment, whose STOP can be half a reference period from START, runs
# OPEN_TAIL past it.
TAIL = 1e-9
OPEN_TAIL = 2.5e-9
# At 5 ps the ss transistor run stopped with a zero time step at a REF breakpoint (19 ns), and at 4 ps it ran.
TRANSISTOR_MAX_STEP = 4e-12

# Fractional bits of loop_top's FINE preset
FINE_FRACTION_BITS = 16

# CKL to a settled logic output: sense bridge, d_cosim and drive bridge, each 10 ps, and the buffer
LOGIC_DELAY = 40e-12
# STOP leaves d_cosim one bridge delay late and crosses mid-rail half a drive edge later
STOP_PATH = 1.5 * BRIDGE_DELAY
# The logic's log line follows its CKL edge by 100 ps
LOG_DELAY = 100e-12
# The DTC's code register loads at START, which comes 0.3 to 1.3 ns after REF
DTC_REGISTER = True
START_LOAD = 0.8e-9

# Only the vectors that are written are kept, which saves the memory of every other node
SETTLE_VECTORS = "v(REF) v(START) v(STOP) v(CKL) v(RSTB)"


def bits(name, count):
    return [f"{name}{index}" for index in range(count - 1, -1, -1)]


CODE_PINS = bits("CODE", 10)
Q_PINS = bits("Q", 32)
FINE_PINS = bits("FINE", 8)
BAND_PINS = bits("BAND", 5)
P_PINS = bits("P", 3)


def fcw_word(fcw):
    return round(fcw * 65536)


def wire_loads(nets, size="c_block"):
    return "\n".join(f"cw{net.lower()} {net} 0 {{{size}*wire_scale*c_scale}}" for net in nets)


def logic_loads(nets):
    return "\n".join(f"cl{net.lower()} {net} 0 {{{C_LOGIC}*c_scale}}" for net in nets)


def compile_logic(folder, parameters, name="loop", clock=None):
    """The loop logic and its bench top as one Icarus image, presets given with -P.

    With clock, a second root drives CKL from those parameters, for a run in Icarus alone.
    """
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "loop_top", "-o", str(image)]
    sources = [BENCH_FILES / "dco_model.v", BENCH_FILES / "loop_top.v"]
    roots = {"loop_top": parameters}
    if clock is not None:
        command[2:2] = ["-s", "loop_open_clock"]
        sources.append(BENCH_FILES / "open_loop.v")
        roots["loop_open_clock"] = clock
    for root, values in roots.items():
        for key, value in values.items():
            text = f'"{value}"' if isinstance(value, (str, Path)) else str(value)
            command.append(f"-P{root}.{key}={text}")
    command += [str(path) for path in RTL_FILES + sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        raise spice.SimulationError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    return image


def bridges(image, inputs, outputs, driven):
    """Sense bridges into the logic, the logic itself, and drive bridges out of it."""
    digital_in = [f"d_{net.lower()}" for net in inputs]
    digital_out = [f"d_{net.lower()}" for net in outputs]
    lines = [
        f"asense [{' '.join(inputs)}] [{' '.join(digital_in)}] loop_sense",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] loop_logic",
        f"adrive [{' '.join(f'd_{net.lower()}' for net in driven)}] [{' '.join(f'{net}L' for net in driven)}] loop_drive",
        f".model loop_sense adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f'.model loop_logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={BRIDGE_DELAY}',
        f".model loop_drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
        f"input_load={C_LOGIC} t_rise={BRIDGE_DELAY} t_fall={BRIDGE_DELAY})",
    ]
    lines += [f"xbuf{net.lower()} VDDF 0 {net}L {net} loop_buffer" for net in driven]
    return "\n".join(lines)


def settle_deck(setup, image, cycles, data, max_step=None):
    max_step = max_step or SETTLE_MAX_STEP
    stop_time = REF_DELAY + cycles * REF_PERIOD + TAIL
    nets = ["REF", "REFOUT", "CKL", "RSTB", "START", "STOP"] + Q_PINS + CODE_PINS
    body = f"""
.include "{BENCH_FILES / 'fixtures.sp'}"

vdd VDD 0 {{vdd}}
vfixture VDDF 0 {{vdd}}
vstopin STOPIN 0 0

vref REFS 0 PULSE(0 {{vdd}} {REF_DELAY} {REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE} {REF_PERIOD})
xdriver VDDF 0 REFS REF loop_driver

xrefbuf VDD 0 REF REFOUT CKL RSTB refbuf
xdtc VDD 0 REFOUT START {' '.join(CODE_PINS)} dtc
xtdc VDD 0 START STOP RSTB {' '.join(Q_PINS)} SQ tdc

{wire_loads(nets)}
{logic_loads(['CKL', 'SQ'] + Q_PINS)}

{bridges(image, ['CKL', 'STOPIN'] + Q_PINS + ['SQ'], ['STOP'] + CODE_PINS + FINE_PINS + BAND_PINS + P_PINS,
         ['STOP'] + CODE_PINS)}

.options method=trap klu
.ic v(VDD)={{vdd}} v(VDDF)={{vdd}}
.tran 1p {stop_time:.6g} 0 {max_step} uic
.control
{spice.WRDATA}
save {SETTLE_VECTORS}
run
wrdata {data} {SETTLE_VECTORS}
.endc
"""
    return spice.deck(setup, "loop settling run, oscillator model with transistor refbuf, dtc and tdc", body)


# Tuning

def write_tuning(path, periods):
    with open(path, "w") as file:
        for band in range(32):
            for fine in range(256):
                file.write(f"{band} {fine} {periods[band, fine] * 1e12:.6f}\n")


def loop_gains(step_tdc, hz_per_code, period):
    """ALPHA (u4.12) and BETA (u0.16) words for a per-cycle loop gain of 0.06.

    The RTL's own presets (0.2 and 0.003 codes per TDC step) assume 3 ps and 1 MHz a code, so
    both are scaled by the measured gains and keep their ratio.
    """
    scale = 0.06 * step_tdc / (hz_per_code * REF_PERIOD * period) / (819 / 4096)
    return round(819 * scale), max(round(197 * scale), 1)


# Settling run

def read_waves(path):
    """wrdata columns by lower-case name, since ngspice keeps the case of some vectors and not others."""
    return {name.lower(): values for name, values in spice.read_table(path).items()}


def edge_times(table, name, level):
    return measure.crossings(table["time"], table[f"v({name.lower()})"], level)


def settle_errors(setup, folder, name, parameters, cycles, centre, max_step=None):
    """One settling deck: its phase error per cycle, REF edge times and the logic's log."""
    image = compile_logic(folder, parameters, name)
    data = folder / f"{name}.txt"
    spice.run(settle_deck(setup, image, cycles, data, max_step), folder, name)
    table = read_waves(data)
    level = setup.vdd / 2
    reference, start = edge_times(table, "REF", level), edge_times(table, "START", level)
    errors = lock.phase_errors(reference, start, edge_times(table, "STOP", level), centre)
    extra = lock.cycle_starts(reference, start)[2]
    read_divider(parameters["DIVIDER_LOG"])
    return errors, reference, read_logic(parameters["LOGIC_LOG"]), extra


def read_logic(path):
    """cycle, time, band, fine, code, p, error, stop_missing and the filter output at every CKL edge."""
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows or any(len(row) != 9 for row in rows):
        raise spice.SimulationError(f"{path} is empty or garbled")
    return np.array(rows, dtype=float)


def read_divider(path):
    """DCO edge (s), BAND and FINE of every division end that the oscillator model logged."""
    text = Path(path).read_text()
    if "missing" in text or "above one period" in text:
        raise spice.SimulationError(f"the oscillator model stopped short: {path}")
    rows = [line.split() for line in text.split("\n") if line.strip()]
    if not rows or any(len(row) != 5 for row in rows):
        raise spice.SimulationError(f"{path} is empty or garbled")
    # The first division's modulus is unknown (x), since P had not been loaded yet
    try:
        rows = np.array([[row[0], row[3], row[4]] for row in rows], dtype=float)
    except ValueError:
        raise spice.SimulationError(f"{path} is garbled") from None
    return rows[:, 0] * 1e-12, rows[:, 1].astype(int), rows[:, 2].astype(int)


def codes_at(logic, times):
    """The DTC code on the CODE pins at each time, from the logic's log."""
    written = logic[:, 1] * 1e-12 - LOG_DELAY
    index = np.searchsorted(written, times) - 1
    if np.any(index < 0):
        raise spice.SimulationError("a DTC code is needed before the logic wrote one")
    return logic[index, 4]


def open_loop_errors(folder, parameters, plan, cycles):
    """Phase errors of the settling run with the loop open, from the RTL and the oscillator model
    in Icarus alone.

    START is taken from the DTC transfer at each code, counted from the REF source's mid-edge,
    so the REF driver's own delay of a few ps is left out. The DTC times each REF edge with the
    code held in its register, which it took at the START edge before.
    """
    clock = {"REF_DELAY_PS": REF_DELAY * 1e12, "REF_PERIOD_PS": REF_PERIOD * 1e12,
             "CKL_DELAY_PS": plan["ckl_delay"] * 1e12, "CYCLES": cycles + 1}
    image = compile_logic(folder, parameters, "open_loop", clock)
    done = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"vvp {image}: {done.stderr.strip() or done.stdout.strip()}")
    edges, bands, fines = read_divider(parameters["DIVIDER_LOG"])
    periods = plan["periods"][bands, fines]
    stop = edges + plan["retime_periods"] * periods + plan["ckq"] + STOP_PATH
    reference = REF_DELAY + REF_EDGE / 2 + REF_PERIOD * np.arange(cycles + 1)
    logic = read_logic(parameters["LOGIC_LOG"])
    codes, delays = np.array(sorted(plan["transfer"].items())).T
    # The code register's content at the first REF edge is not known, and that edge is never used
    taken = timing_times(reference)
    taken[0] = max(taken[0], logic[0, 1] * 1e-12)
    start = reference + np.interp(codes_at(logic, taken), codes, delays)
    return lock.phase_errors(reference, start, stop, plan["centre"])


def settling_run(setup, plan):
    """The settling run, its starting phase placed by an open-loop run of the logic alone."""
    folder = setup.folder / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    write_tuning(folder / "tuning.txt", plan["periods"])
    period = plan["periods"][plan["band"], plan["fine"]]
    parameters = {
        "FCW": fcw_word(FCW),
        "BAND": plan["band"],
        "FINE": plan["fine_word"],
        "DTC_GAIN": plan["gain_word"],
        "ALPHA": plan["alpha"],
        "BETA": plan["beta"],
        "BEHAVIOURAL_DCO": 1,
        "TUNING_FILE": folder / "tuning.txt",
        "MMD_PS": plan["mmd"] * 1e12,
        "RETIME_PERIODS": plan["retime_periods"],
        "CKQ_PS": plan["ckq"] * 1e12,
        "FIRST_EDGE_PS": (REF_DELAY + plan["first_stop"] - plan["retime_periods"] * period - plan["ckq"]) * 1e12,
    }

    # Open loop in Icarus, to find where STOP sits once the pipeline has filled
    opened = dict(parameters, ENABLE_CYCLE=10**6, DIVIDER_LOG=folder / "divider_open.txt",
                  LOGIC_LOG=folder / "logic_open.txt")
    errors = open_loop_errors(folder, opened, plan, ENABLE_CYCLE + 1)
    tail = np.arange(ENABLE_CYCLE - 2, ENABLE_CYCLE + 1)
    if not np.all(np.isfinite(errors[tail])):
        raise spice.SimulationError("the open-loop run lost STOP")
    slope, offset = np.polyfit(tail, errors[tail], 1)
    predicted = offset + slope * ENABLE_CYCLE

    # Closed from ENABLE_CYCLE with the starting error moved to plan["start_error"]
    shifted = parameters["FIRST_EDGE_PS"] + (plan["start_error"] - predicted) * 1e12
    closed = dict(parameters, ENABLE_CYCLE=ENABLE_CYCLE, FIRST_EDGE_PS=shifted,
                  DIVIDER_LOG=folder / "divider.txt", LOGIC_LOG=folder / "logic.txt")
    errors, reference, logic, extra = settle_errors(setup, folder, "settle", closed, ENABLE_CYCLE + SETTLE_CYCLES,
                                                    plan["centre"])
    return {"errors": errors, "reference": reference, "logic": logic, "extra_starts": extra}


# Transistor run

# AUX0 clocks the MMD and this phase the retimer, as wired in analog/rxpll.sp
RETIMER_PHASE = 6
LEAD_CYCLES = 4
STEP_CYCLE = 6
# 15 cycles after the lead keep the tenth edge after the step inside the run
TRANSISTOR_CYCLES = 15
ALIGN_TRIES = 4
ALIGN_TOLERANCE = 2e-3
# The ring has left its starting pattern well before this
STEADY_AFTER = 3e-9


def lanes():
    """Four lane branches on every phase, as one sampler_quad and one capacitor each."""
    lines = []
    for phase in range(8):
        lines.append(f"clanes{phase} PH{phase} 0 {{4*c_lane*wire_scale*c_scale}}")
        lines.append(f"xsamplers{phase} VDDF 0 PH{phase} sampler_quad")
    return "\n".join(lines)


# IB1 leaves the macro for a second loop's DCO. Its input sits on VDD, as it would on the chip,
# so the supply power still carries the current of the bias cell's second output.
SECOND_INPUT_FILE = ROOT / "benches" / "dco_input.sp"
SECOND_INPUT = "xsecond VDD IB1 dco_input"


def bias_point(setup, folder, band, fine):
    """Node voltages of bias and dco at the preset codes, to start the transistor run from.

    The whole loop has no operating point that Newton's method finds (the ring, the TDC latches
    and the dynamic MMD nodes), so the transistor run starts from initial conditions instead.
    The DCO's bias filter settles over microseconds, so its nodes must start where this
    operating point puts them.
    """
    codes = "\n".join(f"v{pin.lower()} {pin} 0 {{vdd*{(value >> index) & 1}}}"
                      for pins, value in ((BAND_PINS, band), (FINE_PINS, fine))
                      for index, pin in zip(range(len(pins) - 1, -1, -1), pins))
    body = f"""
.include "{SECOND_INPUT_FILE}"

vdd VDD 0 {{vdd}}
venable ENB 0 0
vbypass BYPASS 0 0
{codes}
xbias VDD 0 ENB IB0 IB1 bias
{SECOND_INPUT}
xdco VDD 0 IB0 BYPASS {' '.join(BAND_PINS)} {' '.join(FINE_PINS)} R0 R1 R2 R3 R4 R5 R6 R7 dco
.options method=trap
.control
op
print all
.endc
"""
    log = spice.run(spice.deck(setup, "bias and dco operating point for the loop transistor run", body), folder,
                    "bias_point")
    values = {}
    for line in log.split("\n"):
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, text = parts[0].strip().lower(), parts[1].strip()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if not (name.startswith(("xbias.", "xdco.", "xsecond.")) or name in ("ib0", "ib1")):
            continue
        if name.startswith("xdco.r") and name[6:].isdigit():
            continue
        try:
            values[name] = float(text.split()[0])
        except ValueError:
            continue
    if not any(name.startswith("xbias.") for name in values) or not any(name.startswith("xdco.") for name in values):
        raise spice.SimulationError(f"{folder / 'bias_point.log'}: no bias or dco node voltages")
    return values


def transistor_deck(setup, image, ref_delay, stop_time, data, start, probes=None):
    driven = CODE_PINS + FINE_PINS + BAND_PINS + P_PINS
    phases = " ".join(f"PH{phase}" for phase in range(8))
    if probes is None:
        probes = ["REF", "xpll.START", "STOP", "CKL", "xpll.AUX0", f"xpll.AUX{RETIMER_PHASE}", "xpll.DIV"] + P_PINS
        vectors = " ".join(f"v({probe})" for probe in probes) + " i(vdd)"
    else:
        vectors = " ".join(f"v({probe})" for probe in probes)
    body = f"""
.include "{ROOT / 'analog' / 'rxpll.sp'}"
.include "{ROOT / 'benches' / 'sampler.sp'}"
.include "{BENCH_FILES / 'fixtures.sp'}"
.include "{SECOND_INPUT_FILE}"

vdd VDD 0 {{vdd}}
vfixture VDDF 0 {{vdd}}
venable ENBS 0 0
xenable VDDF 0 ENBS ENB loop_buffer

vref REFS 0 PULSE(0 {{vdd}} {ref_delay:.6g} {REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE} {REF_PERIOD})
xdriver VDDF 0 REFS REF loop_driver

vbypass BYPASS 0 0
xpll VDD 0 REF ENB IB1 BYPASS {' '.join(BAND_PINS)} {' '.join(FINE_PINS)} {' '.join(CODE_PINS)}
+ {' '.join(P_PINS)} {' '.join(Q_PINS)} CKL STOP SQ {phases} rxpll
{SECOND_INPUT}

{lanes()}
{logic_loads(['CKL', 'STOP', 'SQ'] + Q_PINS)}

{bridges(image, ['CKL', 'STOP'] + Q_PINS + ['SQ'], ['STOPX'] + driven, driven)}

* Bias and dco start from their own operating point, the ring from a pattern that starts it,
* the supplies at vdd and every other node from zero. With uic a capacitor to VDD takes its
* initial voltage from these values, so VDD must be among them.
.ic {start}
.options method=trap klu
.tran 1p {stop_time:.6g} 0 {TRANSISTOR_MAX_STEP} uic
.control
{spice.WRDATA}
save {vectors}
run
wrdata {data} {vectors}
.endc
"""
    return spice.deck(setup, "loop transistor run, every analog block on transistors", body)


# The DCO's filtered gate biases, which hold their starting value for microseconds
FILTER_NODES = ("xdco.vb", "xdco.vd")


def initial_conditions(setup, bias):
    start = {(node if node == "ib1" or node.startswith("xsecond.") else f"xpll.{node}"): value
             for node, value in bias.items()}
    start.update({f"xpll.R{index}": setup.vdd if index >= 4 else 0.0 for index in range(8)})
    start.update(VDD=setup.vdd, VDDF=setup.vdd)
    return "\n+ ".join(f"v({node})={value:.7g}" for node, value in sorted(start.items()))


def filter_start(setup, folder, plan, parameters):
    """Starting values for the DCO's filter nodes that land them on their operating point.

    With uic the device charges settle in the first femtoseconds and kick the filter nodes by
    a few millivolts (5 mV on the starving gate at tt, which is 5 % of the ring frequency), and
    the filter keeps that error. A 30 ps run measures the kick, and the start is moved against it.
    """
    missing = [node for node in FILTER_NODES if node not in plan["bias_point"]]
    if missing:
        raise spice.SimulationError(f"the bias point has no {', '.join(missing)}")
    bias = dict(plan["bias_point"])
    image = compile_logic(folder, parameters, "kick")
    for attempt in range(3):
        data = folder / "kick.txt"
        deck = transistor_deck(setup, image, REF_DELAY, 30e-12, data, initial_conditions(setup, bias),
                               [f"xpll.{node}" for node in FILTER_NODES])
        spice.run(deck, folder, "kick")
        table = read_waves(data)
        errors = {node: plan["bias_point"][node] - table[f"v(xpll.{node})"][-1] for node in FILTER_NODES}
        if max(abs(error) for error in errors.values()) < 0.2e-3:
            break
        for node, error in errors.items():
            bias[node] += error
    return bias


def transistor_deck_run(setup, folder, name, parameters, ref_delay, cycles, plan, tail=TAIL):
    image = compile_logic(folder, parameters, name)
    data = folder / f"{name}.txt"
    stop_time = ref_delay + cycles * REF_PERIOD + tail
    start = initial_conditions(setup, plan["start"])
    spice.run(transistor_deck(setup, image, ref_delay, stop_time, data, start), folder, name)
    table = read_waves(data)
    level = setup.vdd / 2
    names = ("REF", "xpll.START", "STOP", "xpll.AUX0", f"xpll.AUX{RETIMER_PHASE}", "xpll.DIV")
    edges = {name: edge_times(table, name, level) for name in names}
    errors = lock.phase_errors(edges["REF"], edges["xpll.START"], edges["STOP"], plan["centre"])
    return table, edges, errors, read_logic(parameters["LOGIC_LOG"])


def transistor_parameters(plan):
    return {
        "FCW": fcw_word(FCW),
        "BAND": plan["band"],
        "FINE": plan["fine_word"],
        "DTC_GAIN": plan["gain_word"],
        "ALPHA": plan["alpha"],
        "BETA": plan["beta"],
        "BEHAVIOURAL_DCO": 0,
    }


def ring_frequency(setup, folder, plan, parameters):
    """Frequency of AUX0 after the first 1.2 ns of a short transistor run at the preset codes."""
    image = compile_logic(folder, parameters, "ring")
    data = folder / "ring.txt"
    deck = transistor_deck(setup, image, REF_DELAY, 2.5e-9, data, initial_conditions(setup, plan["start"]),
                           ["xpll.AUX0"])
    spice.run(deck, folder, "ring")
    table = read_waves(data)
    edges = edge_times(table, "xpll.AUX0", setup.vdd / 2)
    late = edges[edges > 1.2e-9]
    if late.size < 3:
        raise spice.SimulationError("the ring did not run in the short transistor run")
    return (late.size - 1) / (late[-1] - late[0])


def ring_alignment(setup, plan, frequency):
    """Presets that hold the transistor ring on the channel.

    The tuning points come from the DCO's own bench, whose loads differ a little from the loop's,
    so the ring is run in place at the preset codes, the whole tuning fit is scaled to match it
    and FINE is chosen again in the same band (the band only if FINE would reach a rail), at
    most twice. The ring runs open loop with the DTC at code 0, so this needs only the tuning
    and starts while the other blocks are still being measured.
    """
    folder = setup.folder / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    tried = {}
    for _ in range(ALIGN_TRIES):
        plan["fine_word"] = plan["fine"] << blocks.FINE_FRACTION_BITS
        plan["bias_point"] = bias_point(setup, folder, plan["band"], plan["fine"])
        opened = {"FCW": fcw_word(FCW), "BAND": plan["band"], "FINE": plan["fine_word"], "DTC_GAIN": 0, "ALPHA": 0,
                  "BETA": 0, "BEHAVIOURAL_DCO": 0, "ENABLE_CYCLE": 10**6, "LOGIC_LOG": folder / "logic_ring.txt"}
        plan["start"] = filter_start(setup, folder, plan, opened)
        measured = ring_frequency(setup, folder, plan, opened)
        tried[plan["band"], plan["fine"]] = (measured, plan["bias_point"], plan["start"])
        plan["periods"] = plan["periods"] * (1 / plan["periods"][plan["band"], plan["fine"]]) / measured
        codes = (plan["band"], int(np.argmin(np.abs(1 / plan["periods"][plan["band"]] - frequency))))
        if codes[1] in (0, 255):
            codes = blocks.channel_codes(plan["periods"], frequency)
        print(f"ring at {measured / 1e9:.4f} GHz with band {plan['band']} fine {plan['fine']}", flush=True)
        if codes in tried:
            break
        plan["band"], plan["fine"] = codes

    # Near a code the ring's measured frequency is not quite monotonic, so the search can swap
    # between two neighbours. The code measured nearest the channel is kept.
    best = min(tried, key=lambda code: abs(tried[code][0] - frequency))
    measured, plan["bias_point"], plan["start"] = tried[best]
    plan["band"], plan["fine"] = best
    plan["periods"] = plan["periods"] * (1 / plan["periods"][best]) / measured
    if abs(measured - frequency) > ALIGN_TOLERANCE * frequency:
        raise spice.SimulationError(f"the ring came no nearer the channel than {measured / 1e9:.4f} GHz")
    return {key: plan[key] for key in ("band", "fine", "periods", "bias_point", "start")}


def transistor_alignment(setup, plan):
    """An open-loop run at the integer preset that places REF and times the ring."""
    folder = setup.folder / "transistor"
    plan["fine_word"] = plan["fine"] << blocks.FINE_FRACTION_BITS
    opened = dict(transistor_parameters(plan), ENABLE_CYCLE=10**6, LOGIC_LOG=folder / "logic_open.txt")
    table, edges, errors, _ = transistor_deck_run(setup, folder, "align", opened, REF_DELAY, LEAD_CYCLES, plan,
                                                OPEN_TAIL)
    aligned = errors[LEAD_CYCLES - 1:LEAD_CYCLES + 1]
    if not np.all(np.isfinite(aligned)):
        raise spice.SimulationError("the open-loop transistor run lost STOP")

    # The short ring run sets the codes but times only six periods, which left the tt run 3 MHz
    # off its fractional FINE. The open-loop run's 75 periods set the fit's scale for that preset.
    steady = edge_frequency(edges["xpll.AUX0"], STEADY_AFTER)
    plan["periods"] = plan["periods"] * (1 / plan["periods"][plan["band"], plan["fine"]]) / steady
    print(f"ring at {steady / 1e9:.5f} GHz over the open-loop run", flush=True)
    return {"edges": edges, "ref_delay": REF_DELAY + float(np.mean(aligned))}


def edge_frequency(edges, start):
    """Frequency of an edge train after start, from a straight-line fit of edge time on count."""
    late = np.asarray(edges, dtype=float)
    late = late[late > start]
    if late.size < 10:
        raise spice.SimulationError(f"only {late.size} ring edges after {start * 1e9:.1f} ns")
    period = np.polyfit(np.arange(late.size), late, 1)[0]
    if not period > 0:
        raise spice.SimulationError("the ring's edges do not advance")
    return 1 / period


def transistor_locked(setup, plan):
    """Cycles from lock on transistors, with the DTC stepping START by about 30 ps."""
    folder = setup.folder / "transistor"
    closed = dict(transistor_parameters(plan), ENABLE_CYCLE=LEAD_CYCLES, STEP_CYCLE=STEP_CYCLE,
                  CODE_STEP=plan["code_step"], LOGIC_LOG=folder / "logic.txt")
    cycles = LEAD_CYCLES + TRANSISTOR_CYCLES - 1
    table, edges, errors, logic = transistor_deck_run(setup, folder, "transistor", closed, plan["ref_delay"],
                                                      cycles, plan)
    return {"table": table, "edges": edges, "errors": errors, "logic": logic}


def transistor_checks(run, vdd):
    """Supply power over the locked cycles, the count of every division and the first correction."""
    edges, table, errors, logic = run["edges"], run["table"], run["errors"], run["logic"]
    reference = edges["REF"]
    window = (table["time"] >= reference[LEAD_CYCLES]) & (table["time"] < reference[-1])
    power = -float(np.mean(table["i(vdd)"][window])) * vdd

    stops = edges["STOP"]
    stops = stops[(stops > reference[LEAD_CYCLES - 1]) & (stops < edges["xpll.AUX0"][-1])]
    p_values = lock.bus_values(table["time"], [table[f"v({pin.lower()})"] for pin in P_PINS], stops, vdd / 2)
    counted, expected = lock.division_counts(edges["xpll.AUX0"], stops, p_values)

    # The REF edge that carries the step is the first one timed by an offset code, and the CKL
    # edge after it samples the step. The decoder holds that sample one more edge, so the filter
    # moves on the CKL edge after that. The filter output is taken before dither, so a one-code
    # dither step cannot pass for a correction. CKL edges are counted from the logic's own log,
    # since a start from initial conditions adds one.
    stepped = stepped_edge(logic, reference)
    sampled = int(np.searchsorted(logic[:, 1] * 1e-12 - LOG_DELAY, reference[stepped]))
    if sampled + 2 >= logic.shape[0]:
        raise spice.SimulationError("the transistor run ends before the first correction")
    first_step = (logic[sampled + 2, 8] - logic[sampled + 1, 8]) / 65536
    phase_step = errors[stepped] - errors[stepped - 1]
    return {
        "power": power,
        "counted": counted,
        "expected": expected,
        "count_errors": int(np.count_nonzero(counted != expected)),
        "first_step": first_step,
        "phase_step": phase_step,
        "right_sign": bool(first_step != 0 and np.sign(first_step) == np.sign(phase_step)),
        "stepped": stepped,
    }


def timing_times(reference):
    """When the DTC takes the code that times each REF edge."""
    return reference - REF_PERIOD + START_LOAD if DTC_REGISTER else reference


def stepped_edge(logic, reference):
    """Index of the first REF edge timed by a code written at or after CKL edge STEP_CYCLE."""
    rows = np.nonzero(logic[:, 0] == STEP_CYCLE)[0]
    if rows.size != 1:
        raise spice.SimulationError(f"the logic's log has no single line for CKL edge {STEP_CYCLE}")
    written = logic[rows[0], 1] * 1e-12 - LOG_DELAY
    later = np.nonzero(timing_times(reference) > written)[0]
    if later.size == 0 or later[0] == 0:
        raise spice.SimulationError("no REF edge of the transistor run carries the step")
    return int(later[0])


# Characterisation

def divider_timing(edges, period):
    """MMD delay, retimer placement and clock-to-Q from the open-loop transistor run.

    A division ends at the last MMD clock edge before the divider's output rises. The retimer
    captures on its first clock edge after that output, and its setup and hold are the gaps to
    that edge and to the one before it.
    """
    clock, divider = edges["xpll.AUX0"], edges["xpll.DIV"]
    retimer, stop = edges[f"xpll.AUX{RETIMER_PHASE}"], edges["STOP"]
    rows = []
    for output in divider[1:]:
        ends, captures, before = clock[clock < output], retimer[retimer > output], retimer[retimer <= output]
        if not (ends.size and captures.size and before.size):
            continue
        stops = stop[(stop > captures[0]) & (stop < captures[0] + period)]
        if not stops.size:
            continue
        rows.append((output - ends[-1], captures[0] - ends[-1], stops[0] - captures[0], captures[0] - output,
                     output - before[-1]))
    if len(rows) < 2:
        raise spice.SimulationError("the open-loop transistor run shows fewer than two whole divisions")
    rows = np.array(rows)
    return {
        "mmd": float(np.median(rows[:, 0])),
        "retime_periods": float(np.median(rows[:, 1])) / period,
        "ckq": float(np.median(rows[:, 2])),
        "setup": float(np.min(rows[:, 3])),
        "hold": float(np.min(rows[:, 4])),
    }


def cpu_line(part, since, began):
    now = spice.cpu_seconds()
    print(f"CPU time of the {part}: {now - since:.1f} s, at {(time.monotonic() - began) / 60:.1f} min wall",
          flush=True)
    return now


def figure(name, value, digits=2):
    if math.isfinite(value):
        print(f"{name} = {value:.{digits}f}", flush=True)
    else:
        print(f"{name} has no value: {value}", flush=True)


def write_step_csv(path, transistor, model, transistor_step, model_step):
    """Both runs' phase errors per REF edge, counted from the edge that carries the step."""
    first = min(transistor_step, model_step)
    with open(path, "w") as file:
        file.write("edge_after_step,transistor_ps,model_ps\n")
        for offset in range(-first, min(transistor.size - transistor_step, model.size - model_step)):
            file.write(f"{offset},{transistor[transistor_step + offset] * 1e12:.4f},"
                       f"{model[model_step + offset] * 1e12:.4f}\n")


def write_phase_csv(path, reference, errors, logic, first_cycle):
    fine = {int(row[0]): row for row in logic}
    with open(path, "w") as file:
        file.write("cycle,time_ns,phase_error_ps,band,fine,code,p\n")
        for cycle in range(first_cycle, errors.size):
            row = fine.get(cycle)
            codes = (f"{int(row[2])},{int(row[3])},{int(row[4])},{int(row[5])}" if row is not None else ",,,")
            file.write(f"{cycle - first_cycle},{(reference[cycle] - reference[first_cycle]) * 1e9:.4f},"
                       f"{errors[cycle] * 1e12:.4f},{codes}\n")


# The ends of the code range give the gain closely enough to choose the codes it is fitted on
ROUGH_CODES = (0, 1023)


def transfer_codes(rough):
    """Codes for the DTC gain fit, and the codes measured with them, from a rough gain.

    At FCW 19.2 the loop's codes are near gain * k / 5 (k = 0 to 5), so the gain is fitted on
    those. The 30 ps phase step adds about 0.15 of the gain, so the code at k = 6 is measured
    as well, and the model interpolates the stepped codes between measured ones.
    """
    if not (math.isfinite(rough) and rough > 0):
        raise spice.SimulationError(f"a rough DTC gain of {rough} codes a period")
    codes = [min(round(rough * k / 5), 1023) for k in range(7)]
    return sorted(set(codes[:6])), sorted(set(codes))


def characterise(setup, frequency, pool):
    """Every block figure that both runs need, and the transistor ring's presets, as futures.

    Each job is one ngspice process at a time. The ring alignment needs only the tuning, so it
    runs beside the slower DTC transfer.
    """

    def transfer():
        found = blocks.dtc_transfer(setup, setup.folder / "dtc", list(ROUGH_CODES))
        rough = (1 / frequency) / blocks.dtc_step(found, ROUGH_CODES)
        fitted, measured = transfer_codes(rough)
        # The first deck measured code 0 after a lead cycle at code 0, as the second deck would,
        # so no code is measured twice
        found.update(blocks.dtc_transfer(setup, setup.folder / "dtc", [code for code in measured if code not in found],
                                         "transfer_fit"))
        return found, fitted

    def tdc_and_refbuf():
        return blocks.tdc_thresholds(setup, setup.folder / "tdc"), blocks.refbuf_timing(setup, setup.folder / "refbuf")

    def ring():
        periods = blocks.tuning_table(tuning.result())
        band, fine = blocks.channel_codes(periods, frequency)
        return ring_alignment(setup, {"periods": periods, "band": band, "fine": fine}, frequency)

    tuning = pool.submit(blocks.channel_tuning, setup, setup.folder / "tuning", frequency)
    found = {
        "tuning": tuning,
        "dtc": pool.submit(transfer),
        "tdc": pool.submit(tdc_and_refbuf),
        "divider": pool.submit(blocks.divider_timing, setup, setup.folder / "mmd", frequency),
    }
    found["ring"] = pool.submit(ring)
    return found


def transistor_branch(setup, plan, frequency):
    """Open-loop alignment, then the locked run with its step."""
    began = time.monotonic()
    aligned = transistor_alignment(setup, plan)
    plan.update(ref_delay=aligned["ref_delay"], margins=divider_timing(aligned["edges"], 1 / frequency),
                fine_word=blocks.fine_word(blocks.fractional_fine(plan["periods"], plan["band"], frequency)))
    print(f"transistor ring in place with band {plan['band']} fine {plan['fine']} after "
          f"{(time.monotonic() - began) / 60:.1f} min wall", flush=True)
    run = transistor_locked(setup, plan)
    print(f"transistor run done after {(time.monotonic() - began) / 60:.1f} min wall", flush=True)
    return run


def settling_branch(setup, plan):
    began = time.monotonic()
    settle = settling_run(setup, plan)
    print(f"settling run done after {(time.monotonic() - began) / 60:.1f} min wall", flush=True)
    return settle


def model_step(setup, plan, run, refbuf, thresholds):
    """The model's phase errors for the transistor run's step, from the same presets and block figures.

    The model takes the tuning fit as scaled to the ring in place, and the DTC delay of every
    code interpolated between the measured codes.
    """
    from rxpll import model
    from rxpll.model import fit as model_fit
    from rxpll.model import parameters as model_parameters

    points = {(band, fine): 1 / plan["periods"][band, fine] for band in range(blocks.BANDS)
              for fine in (0, 64, 128, 192, 255)}
    codes, delays = np.array(sorted(plan["transfer"].items())).T
    filter_tau, bypass_tau = model_fit.filter_time_constants(setup.params["r_scale"], setup.params["c_scale"])
    params = model.Parameters(
        corner=setup.corner, generated="loop bench", ref_period=REF_PERIOD,
        band_coefficients=model_parameters.fit_bands(points), tdc_thresholds=list(thresholds),
        tdc_arm=refbuf["arm"], tdc_clear=refbuf["clear"], ckl_delay=refbuf["ckl"], logic_delay=LOGIC_DELAY,
        dtc_delays=list(np.interp(np.arange(1024), codes, delays)), mmd_delay=plan["mmd"],
        retime_periods=plan["retime_periods"], retimer_ckq=plan["ckq"], filter_tau=filter_tau,
        bypass_tau=bypass_tau)
    words = transistor_parameters(plan)
    presets = model.Presets(fcw=words["FCW"], band=words["BAND"], fine=words["FINE"] << (16 - FINE_FRACTION_BITS),
                            dtc_gain=words["DTC_GAIN"], alpha=words["ALPHA"], beta=words["BETA"])
    errors = run["errors"]
    start_error = float(np.mean(errors[LEAD_CYCLES - 1:LEAD_CYCLES + 1]))
    # The model may count its edges from one earlier than the transistor run, so it runs a little longer
    cycles = errors.size + 4

    def response(code_step):
        return model.step_response(params, presets, code_step, cycles, step_cycle=STEP_CYCLE,
                                   enable_cycle=LEAD_CYCLES, start_error=start_error)

    stepped, flat = response(plan["code_step"]), response(0)
    moved = np.nonzero(np.abs(stepped - flat) > 1e-12)[0]
    if moved.size == 0:
        raise spice.SimulationError("the model's step moved no phase error")
    return stepped, int(moved[0])


def main():
    setup = spice.Setup.from_environment()
    frequency = FCW / REF_PERIOD
    period = 1 / frequency
    clock = spice.cpu_seconds()
    began = time.monotonic()

    # Blocks at this corner
    # The pool's four workers take the tuning, DTC transfer, TDC and divider, then the ring
    blocks_pool = concurrent.futures.ThreadPoolExecutor(max_workers=4)
    jobs = characterise(setup, frequency, blocks_pool)
    tuning, timing = jobs["tuning"].result(), jobs["divider"].result()
    (thresholds, refbuf), (transfer, codes) = jobs["tdc"].result(), jobs["dtc"].result()
    periods = blocks.tuning_table(tuning)
    band, fine = blocks.channel_codes(periods, frequency)
    centre = blocks.tdc_centre(thresholds)
    step_tdc = blocks.tdc_step(thresholds)
    step_dtc = blocks.dtc_step(transfer, codes)
    gain = period / step_dtc
    code_step = round(30e-12 / step_dtc)
    if not (0 < gain and gain + code_step <= 1023):
        raise spice.SimulationError(f"a DTC gain of {gain:.1f} codes a period does not fit the code range")
    alpha, beta = loop_gains(step_tdc, blocks.fine_gain(periods, band, fine), periods[band, fine])
    print(f"channel band {band} fine {fine}, TDC step {step_tdc * 1e12:.3f} ps, centre {centre * 1e12:.2f} ps, "
          f"DTC step {step_dtc * 1e12:.4f} ps, gain {gain:.1f} codes, alpha word {alpha}, beta word {beta}, "
          f"MMD delay {timing['mmd'] * 1e12:.1f} ps, retimer clock-to-Q {timing['ckq'] * 1e12:.1f} ps", flush=True)
    clock = cpu_line("block measurements", clock, began)

    plan = {
        "periods": periods, "band": band, "fine": fine, "centre": centre, "gain_word": round(gain * 256),
        "alpha": alpha, "beta": beta, "code_step": code_step, "start_error": 30e-12, "transfer": transfer,
        "ckl_delay": refbuf["ckl"], "fine_word": blocks.fine_word(blocks.fractional_fine(periods, band, frequency)),
        "first_stop": transfer[min(transfer, key=lambda code: abs(code - gain))] + centre + 100e-12,
        **timing,
    }

    # Settling run beside the transistor alignment and run, one ngspice process each
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settling_branch, setup, plan)
        transistor_plan = dict(plan, **jobs["ring"].result())
        blocks_pool.shutdown()
        run = transistor_branch(setup, transistor_plan, frequency)
        settle = settling.result()
    clock = cpu_line("settling run and transistor alignment and run", clock, began)

    errors = settle["errors"][ENABLE_CYCLE:]
    write_phase_csv(setup.folder / "phase_error.csv", settle["reference"], settle["errors"], settle["logic"],
                    ENABLE_CYCLE)
    settled = lock.settle_index(errors, WINDOW)
    settle_locked = lock.locked(errors, WINDOW, LAST_CYCLES)
    checks = transistor_checks(run, setup.vdd)
    write_phase_csv(setup.folder / "transistor_phase_error.csv", run["edges"]["REF"], run["errors"], run["logic"],
                    LEAD_CYCLES)

    # Figures
    locked = settle_locked and checks["count_errors"] == 0 and checks["right_sign"]
    # Supply power of every analog block with the lane loads. The logic is in d_cosim, so its power is not in it.
    figure("power_mw", checks["power"] * 1e3, 3)
    figure("start_error_ps", errors[0] * 1e12)
    figure("settle_ns", (settled * REF_PERIOD * 1e9) if settled is not None else float("nan"), 1)
    figure("residual_ps", lock.residual(errors, LAST_CYCLES) * 1e12)
    figure("count_errors", checks["count_errors"], 0)
    figure("start_extra_edges", settle["extra_starts"], 0)
    figure("first_fine_step", checks["first_step"], 3)
    figure("phase_step_ps", checks["phase_step"] * 1e12)
    figure("retimer_setup_ps", transistor_plan["margins"]["setup"] * 1e12)
    figure("retimer_hold_ps", transistor_plan["margins"]["hold"] * 1e12)
    figure("locked", float(locked), 0)

    # Model on the same step. Without it agree_err_pct is not printed, so its row fails.
    try:
        model_errors, model_stepped = model_step(setup, transistor_plan, run, refbuf, thresholds)
        agree = lock.agreement(run["errors"], model_errors, (checks["stepped"], model_stepped))
    except (ValueError, ImportError, lock.LockError, spice.SimulationError) as error:
        print(f"agree_err_pct has no value: the model step failed: {error}", flush=True)
    else:
        write_step_csv(setup.folder / "step_response.csv", run["errors"], model_errors, checks["stepped"],
                       model_stepped)
        figure("agree_err_pct", agree, 1)
    cpu_line("model step", clock, began)
    print(f"wall time of bench loop: {(time.monotonic() - began) / 60:.1f} min", flush=True)
    spice.cpu_report("loop")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, lock.LockError, measure.MeasureError, ImportError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        spice.cpu_report("loop")
        sys.exit(1)
