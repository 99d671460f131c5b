"""Self-checking cases of the logic bench, run by cocotb around rxpll_logic and the model."""

import json
import math
import os
from pathlib import Path

import cocotb

from rxpll.model import cosim
from rxpll.model.cosim import Harness

# Register map
CONTROL = 0x00
FCW = 0x04
ALPHA = 0x08
BETA = 0x0C
LMS_STEP = 0x10
BAND = 0x14
FINE = 0x18
DTC_GAIN = 0x1C
LOOP_NOMINAL = 0x20
STATUS = 0x24
LOOP_GAIN = 0x28
DTC_LEARNED = 0x2C
TUNING = 0x30

START = 1 << 0
STATUS_LOCK = 1 << 0
STATUS_CAL_FAIL = 1 << 1
STATUS_READY = 1 << 2
STATUS_LOSS_SEEN = 1 << 8
STATUS_FCW_REFUSED = 1 << 9
STATUS_CAL_FAIL_SEEN = 1 << 10
STATE_SEARCH = 3
STATE_TRACK = 9

REF_PERIOD = 4e-9
START_UP_CYCLES = 7500
SWITCH_CYCLES = 1500
BLANKING_CYCLES = 500
SWITCH_LIMIT = 400
SWEEP_PHASES = 8

# Temperature ramp after lock, the whole range in 50,000 cycles (200 us). The ramp leaves a
# steady phase error, and the LMS turns it into a DTC gain error, both in proportion to the
# rate, so a ramp much faster than this shows phase errors that a real one never makes.
RAMP_FCW = 18.5
RAMP_RANGE = (-40.0, 125.0)
RAMP_CYCLES = 50_000
RAMP_HOLD = 200
RAMP_TAIL = 500
FINE_RAILS = (0, 255)


def fcw_word(fcw):
    return round(fcw * 65536)


def state_of(status):
    return (status >> 16) & 0xF


class Checks:
    """Named checks of one case, saved as case_NAME.json for the bench to count."""

    def __init__(self, name):
        self.name = name
        self.items = []
        self.figures = {}

    def check(self, label, passed, detail=""):
        self.items.append({"name": label, "passed": bool(passed), "detail": str(detail)})
        cocotb.log.info("%s %s: %s %s", "PASS" if passed else "FAIL", self.name, label, detail)
        return passed

    def save(self, harness=None):
        if harness is not None and settings().get("trace"):
            self.figures["trace"] = {name: values for name, values in harness.history.items()}
        failures = sum(not item["passed"] for item in self.items) or (0 if self.items else 1)
        result = {"case": self.name, "failures": failures, "checks": self.items, "figures": self.figures}
        path = Path(os.environ["RXPLL_CASE_DIR"]) / f"case_{self.name}.json"
        path.write_text(json.dumps(result, indent=1))


def settings():
    return json.loads(os.environ.get("RXPLL_SETTINGS", "{}"))


def model_file(corner):
    models = settings().get("models", {})
    if corner not in models:
        raise cosim.CosimError(f"no model parameter set for corner {corner}")
    return models[corner]


def analog_side(corner, **options):
    return cosim.model_analog(model_file(corner), **options)


async def status(harness):
    value, error = await harness.read(STATUS)
    if error:
        raise cosim.CosimError("STATUS read returned pslverr")
    return value


async def cold_start(harness, fcw, checks=None, limit=START_UP_CYCLES):
    """Reset, write the channel and start; returns the cycles from reset to lock.

    Lock means the sequencer tracks the channel (STATUS ready) with lock asserted. None when
    that has not happened within limit cycles. harness.loss_read keeps the first cycle whose
    STATUS read showed the sticky loss-of-lock bit, or None.
    """
    await harness.start()
    await harness.run(cosim.RESET_CYCLES + 2)
    refused = await harness.write(FCW, fcw_word(fcw))
    if checks is not None:
        checks.check(f"FCW {fcw:.6f} accepted", not refused)
    await harness.write(CONTROL, START)
    harness.states = []
    harness.loss_read = None
    while harness.k < limit:
        value = await status(harness)
        if not harness.states or harness.states[-1][1] != state_of(value):
            harness.states.append((harness.k, state_of(value)))
        if value & STATUS_LOSS_SEEN and harness.loss_read is None:
            harness.loss_read = harness.k
        if value & STATUS_READY and value & STATUS_LOCK and harness.last["lock"]:
            return harness.k - cosim.RESET_CYCLES
    return None


async def switch(harness, fcw, cycles=SWITCH_CYCLES, before=None):
    """Write a new channel and run on; returns the cycle of the write's last edge and its pslverr."""
    await clear_loss(harness)
    if before is not None:
        before()
    refused = await harness.write(FCW, fcw_word(fcw))
    switched = harness.k
    await harness.run(cycles)
    return switched, refused


def relock_cycles(harness, switched):
    """Cycles from the switch write to the last one outside 5 ps, or None when never settled."""
    try:
        return cosim.settle_cycles(harness.history["phase_error"], switched)
    except cosim.CosimError:
        return None


async def clear_loss(harness):
    """Clear the sticky loss-of-lock flag; returns the first cycle that judges it afresh."""
    await harness.write(STATUS, STATUS_LOSS_SEEN)
    return harness.k + 1


def raised_after(harness, name, since):
    return any(harness.history[name][since:])


def first_raised(harness, name):
    """First cycle whose value of name is set, or None."""
    return next((index for index, value in enumerate(harness.history[name]) if value), None)


def mean_ratio(harness, cycles=1000):
    """Mean division ratio over the last cycles, which a loop on its channel holds at FCW."""
    moduli = harness.history["p"][-cycles:]
    return 16 + sum(moduli) / len(moduli)


def on_channel(harness, fcw):
    return abs(mean_ratio(harness) - fcw) < 2e-3


def largest_error(errors):
    """Largest |phase error|; inf when a cycle caught no STOP."""
    return max(abs(error) if math.isfinite(error) else math.inf for error in errors)


# Cold starts

async def start_case(dut, name, fcw, corner):
    checks = Checks(name)
    harness = Harness(dut, analog_side(corner))
    cycles = await cold_start(harness, fcw, checks)
    checks.figures["startup_us"] = None if cycles is None else cycles * REF_PERIOD * 1e6
    checks.figures["states"] = harness.states
    if checks.check("locked on the channel within 30 us", cycles is not None, f"{cycles} cycles"):
        # Nothing has cleared the sticky flag yet, so the pin and every STATUS read of the start-up
        # must show no loss of lock from reset to lock in tracking.
        pin = first_raised(harness, "loss_of_lock")
        checks.figures["loss_of_lock_cycle"] = pin
        checks.check("loss of lock never raised from reset to lock in tracking",
                     pin is None and harness.loss_read is None,
                     f"pin first high in cycle {pin}, STATUS bit 8 first read set in cycle {harness.loss_read}")
        mark = await clear_loss(harness)
        await harness.run(300)
        worst = largest_error(harness.history["phase_error"][-200:])
        checks.figures["residual_ps"] = worst * 1e12
        checks.check("phase error within 5 ps over 200 cycles in lock", worst <= 5e-12, f"{worst * 1e12:.2f} ps")
        checks.check("lock held over 300 cycles", all(harness.history["lock"][-300:]))
        checks.check("loss of lock never raised over 300 cycles", not raised_after(harness, "loss_of_lock", mark))
        value = await status(harness)
        checks.check("cal_fail low", not value & STATUS_CAL_FAIL_SEEN, f"status {value:#x}")
    checks.save(harness)
    return harness


@cocotb.test()
async def cold_start_spur_ss(dut):
    await start_case(dut, "cold_start_spur_ss", 18.03125, "ss")


@cocotb.test()
async def cold_start_spur_tt(dut):
    await start_case(dut, "cold_start_spur_tt", 18.03125, "tt")


@cocotb.test()
async def cold_start_near_integer(dut):
    await start_case(dut, "cold_start_near_integer", 17 + 1 / 65536, "tt")


@cocotb.test()
async def cold_start_4g0(dut):
    await start_case(dut, "cold_start_4g0", 16.0, "tt")


@cocotb.test()
async def cold_start_4g8(dut):
    await start_case(dut, "cold_start_4g8", 19.2, "tt")


@cocotb.test()
async def start_phase_sweep(dut):
    """Cold starts with the first STOP moved across a whole reference period."""
    checks = Checks("start_phase_sweep")
    starts = []
    for index in range(SWEEP_PHASES):
        offset = index * REF_PERIOD / SWEEP_PHASES
        harness = Harness(dut, analog_side("tt", start_offset=offset))
        cycles = await cold_start(harness, 18.5)
        starts.append(cycles)
        checks.check(f"locked from a first STOP {offset * 1e9:.1f} ns late", cycles is not None, f"{cycles} cycles")
    checks.figures["startup_cycles"] = starts
    checks.save()


# LMS

@cocotb.test()
async def lms_quarter(dut):
    """At f = 1/4 the settled DTC gain is T over the DTC step."""
    from rxpll.model.parameters import Parameters

    checks = Checks("lms_quarter")
    fcw = 18.25
    harness = Harness(dut, analog_side("tt"))
    cycles = await cold_start(harness, fcw, checks)
    checks.check("locked at 18.25", cycles is not None, f"{cycles} cycles")
    await harness.run(3000)
    word, _ = await harness.read(DTC_LEARNED)
    params = Parameters.load(model_file("tt"))
    expected = REF_PERIOD / fcw / params.dtc_step
    gain = word / 256
    checks.figures.update(gain_codes=gain, expected_codes=expected)
    checks.check("settled gain within 2% of T over the DTC step", abs(gain / expected - 1) <= 0.02,
                 f"{gain:.1f} against {expected:.1f} codes")
    checks.save(harness)


@cocotb.test()
async def dtc_short(dut):
    """A DTC 4% short of a DCO period raises cal_fail, holds the gain at the top code, and locks.

    The shortfall is kept below the lock window of +-2 TDC steps, since a DTC much shorter
    than a period leaves a sawtooth that no loop could hold within it. Once locked, the phase
    error may swing by half the shortfall either side of the centre plus one TDC step.
    """
    from rxpll.model.parameters import Parameters

    checks = Checks("dtc_short")
    fcw = 18.5
    period = REF_PERIOD / fcw
    harness = Harness(dut, analog_side("tt", dtc_range=0.96 * period))
    cycles = await cold_start(harness, fcw)
    await harness.run(1000)
    value = await status(harness)
    checks.check("cal_fail raised", value & STATUS_CAL_FAIL_SEEN, f"status {value:#x}")
    checks.check("locked with the short DTC", harness.last["lock"] and value & STATUS_READY,
                 f"{cycles} cycles, status {value:#x}")
    word, _ = await harness.read(DTC_LEARNED)
    checks.figures["gain_codes"] = word / 256
    checks.check("gain held at 1023 codes", word == 1023 << 8, f"{word / 256:.2f} codes")
    await harness.run(200)
    params = Parameters.load(model_file("tt"))
    bound = 0.5 * 0.04 * period + params.tdc_step
    worst = largest_error(harness.history["phase_error"][-200:])
    checks.figures.update(residual_ps=worst * 1e12, bound_ps=bound * 1e12)
    checks.check("phase error within half the shortfall and one TDC step over 200 cycles", worst <= bound,
                 f"{worst * 1e12:.2f} ps against {bound * 1e12:.2f} ps")
    checks.save(harness)


# Mode switches

@cocotb.test()
async def switch_stale_preset(dut):
    """The ring's tuning moves by 5% once a switch has landed, so the learned preset is stale.

    Lock must fall on the edge that writes the FCW, and the settling window must end in loss of
    lock and band search at most 500 cycles after that same edge.
    """
    checks = Checks("switch_stale_preset")
    harness = Harness(dut, analog_side("tt"))
    cycles = await cold_start(harness, 18.0)
    checks.check("locked at 18.0 before the switch", cycles is not None, f"{cycles} cycles")
    await clear_loss(harness)
    refused = await harness.write(FCW, fcw_word(18.5))
    written = harness.k
    checks.check("FCW 18.5 accepted", not refused)

    # Wait for tracking on the new channel, then move the ring
    landed = None
    left = False
    while harness.k < written + SWITCH_LIMIT:
        tracking = state_of(await status(harness)) == STATE_TRACK
        if left and tracking:
            landed = harness.k
            break
        left = left or not tracking
    checks.check("switch landed", landed is not None, f"{None if landed is None else landed - written} cycles")
    if landed is not None:
        harness.analog.scale_frequency(1.05)
    await harness.run(max(0, written + BLANKING_CYCLES + 100 - harness.k))

    lock = harness.history["lock"]
    loss = harness.history["loss_of_lock"]
    drop = next((index for index in range(written, len(lock)) if not lock[index]), None)
    first = next((index for index in range(written, len(loss)) if loss[index]), None)
    checks.figures.update(switch_landed_cycles=None if landed is None else landed - written,
                          lock_drop_cycles=None if drop is None else drop - written,
                          loss_of_lock_cycles=None if first is None else first - written)
    checks.check("lock dropped on the edge that wrote the FCW", drop == written,
                 f"{None if drop is None else drop - written} cycles after the write")
    checks.check("loss of lock raised after the switch landed and within 500 cycles of the write",
                 first is not None and landed is not None and landed < first <= written + BLANKING_CYCLES,
                 f"{None if first is None else first - written} cycles after the write")
    restarted = False
    for _ in range(200):
        if state_of(await status(harness)) == STATE_SEARCH:
            restarted = True
            break
    checks.check("band search restarted", restarted)
    checks.save(harness)


async def switch_case(dut, name, corner, first, second, phases=(0,)):
    """Lock at first, then switch to second at each of the given residue phases and back."""
    checks = Checks(name)
    harness = Harness(dut, analog_side(corner))
    cycles = await cold_start(harness, first)
    checks.check(f"locked at {first}", cycles is not None, f"{cycles} cycles")
    results = []
    for phase in phases:
        # The clear and the write take four cycles, so the parity of the write's edge is kept.
        while harness.k % 2 != phase:
            await harness.cycle()
        switched, _ = await switch(harness, second)
        settled = relock_cycles(harness, switched)
        results.append({"phase": phase, "relock_cycles": settled,
                        "largest_error_ps": largest_error(harness.history["phase_error"][switched:switched + 64]) * 1e12,
                        "code_at_switch": harness.history["dtc_code"][switched]})
        checks.check(f"divides by {second:.5f} on average (phase {phase})", on_channel(harness, second),
                     f"{mean_ratio(harness):.5f}")
        checks.check(f"relocked within 2 us (phase {phase})",
                     settled is not None and settled * REF_PERIOD <= 2e-6, f"{settled} cycles")
        checks.check(f"loss of lock never raised (phase {phase})", not raised_after(harness, "loss_of_lock", switched))
        switched, _ = await switch(harness, first)
    checks.figures["switches"] = results
    checks.save(harness)
    return results


@cocotb.test()
async def switch_ff_16_to_31_32(dut):
    await switch_case(dut, "switch_ff_16_to_31_32", "ff", 16.0, 16 + 31 / 32)


@cocotb.test()
async def switch_residue_zero(dut):
    """From 16.5 to 16 + 31/32 on both residue phases, one of which is the residue-0 edge."""
    await switch_case(dut, "switch_residue_zero", "tt", 16.5, 16 + 31 / 32, phases=(0, 1))


@cocotb.test()
async def fcw_out_of_range(dut):
    checks = Checks("fcw_out_of_range")
    harness = Harness(dut, analog_side("tt"))
    cycles = await cold_start(harness, 18.5)
    checks.check("locked at 18.5", cycles is not None, f"{cycles} cycles")
    mark = await clear_loss(harness)
    for fcw in (15.5, 19.5):
        refused = await harness.write(FCW, fcw_word(fcw))
        checks.check(f"FCW {fcw} refused with pslverr", refused)
    word, _ = await harness.read(FCW)
    checks.check("FCW register kept 18.5", word == fcw_word(18.5), f"{word:#x}")
    value = await status(harness)
    checks.check("refusal flagged in STATUS", value & STATUS_FCW_REFUSED, f"status {value:#x}")
    await harness.run(300)
    checks.check("lock held on the channel", all(harness.history["lock"][mark:]))
    checks.check("loss of lock never raised", not raised_after(harness, "loss_of_lock", mark))
    worst = largest_error(harness.history["phase_error"][mark:])
    checks.check("phase error within 5 ps", worst <= 5e-12, f"{worst * 1e12:.2f} ps")
    checks.save(harness)


# Temperature after lock

async def ramp_case(dut, corner):
    """Lock at 18.5 at the corner's temperature, then ramp the ring's temperature over the range
    both ways. Tracking must hold the channel with FINE alone."""
    from rxpll.model.parameters import Parameters, ParameterError

    checks = Checks(f"temperature_ramp_{corner}")
    params = Parameters.load(model_file(corner))
    try:
        ends = [params.relative_frequency(degrees) for degrees in RAMP_RANGE]
    except ParameterError as error:
        checks.check("parameter set holds the ring's drift over the range", False, error)
        checks.save()
        return
    own = params.drift["temperature"]
    checks.check("parameter set holds the ring's drift over the range", True,
                 f"{100 * (ends[0] - 1):+.2f}% at {RAMP_RANGE[0]:g} C, {100 * (ends[1] - 1):+.2f}% at "
                 f"{RAMP_RANGE[1]:g} C against {own:g} C")

    harness = Harness(dut, analog_side(corner))
    cycles = await cold_start(harness, RAMP_FCW, checks)
    if not checks.check(f"locked at {RAMP_FCW} at {own:g} C", cycles is not None, f"{cycles} cycles"):
        checks.save(harness)
        return
    await harness.run(RAMP_HOLD)
    mark = await clear_loss(harness)
    band, fine = harness.last["band"], harness.last["fine"]
    ramp = cosim.Ramp.round_trip(harness.k + 1, own, *RAMP_RANGE, RAMP_CYCLES)
    points = ramp.points
    harness.analog.follow(ramp)
    await harness.run(points[-1][0] - harness.k + RAMP_TAIL)

    bands = harness.history["band"][mark:]
    fines = harness.history["fine"][mark:]
    losses = harness.history["loss_of_lock"][mark:]
    errors = harness.history["phase_error"][mark:]
    fault = next((index for index in range(len(fines))
                  if fines[index] in FINE_RAILS or bands[index] != band or losses[index]), None)
    swing = [params.relative_frequency(degrees) for degrees in range(int(RAMP_RANGE[0]), int(RAMP_RANGE[1]) + 1)]
    needed = (max(swing) - min(swing)) * params.frequency(band, fine) / params.fine_gain(band, fine)
    checks.figures.update(band=band, fine_at_lock=fine, fine_low=min(fines), fine_high=max(fines),
                          largest_error_ps=largest_error(errors) * 1e12,
                          largest_error_before_fault_ps=largest_error(errors[:fault] or errors[:1]) * 1e12,
                          fault_degrees=None if fault is None else ramp(mark + fault),
                          fault_cycle=None if fault is None else mark + fault - points[0][0],
                          fine_codes_needed=needed, ramp=points, temperatures=list(RAMP_RANGE),
                          drift_pct=[100 * (value - 1) for value in ends])
    checks.check("loss of lock never raised over the ramp", not raised_after(harness, "loss_of_lock", mark))
    checks.check("FINE never at a rail over the ramp", not any(code in FINE_RAILS for code in fines),
                 f"FINE {min(fines)} to {max(fines)}, {fine} at lock")
    checks.check(f"BAND held at {band} over the ramp", all(code == band for code in bands),
                 f"BAND {min(bands)} to {max(bands)}")
    checks.save(harness)


@cocotb.test()
async def temperature_ramp_tt(dut):
    await ramp_case(dut, "tt")


@cocotb.test()
async def temperature_ramp_ss(dut):
    await ramp_case(dut, "ss")


@cocotb.test()
async def temperature_ramp_ff(dut):
    await ramp_case(dut, "ff")


# Registers

@cocotb.test()
async def registers(dut):
    checks = Checks("registers")
    harness = Harness(dut, analog_side("tt"))
    await harness.start()
    await harness.run(cosim.RESET_CYCLES + 4)
    patterns = {ALPHA: (0xFFFF, 0xA5A5), BETA: (0xFFFF, 0x5A5A), LMS_STEP: (0x7, 0x5),
                BAND: (0x1F, 0x0A), FINE: (0xFFFFFF, 0x5A5A5A), DTC_GAIN: (0x7FFFF, 0x2AAAA),
                LOOP_NOMINAL: (0xFFFF, 0x0C3C)}
    for address, (mask, value) in patterns.items():
        for word in (value, ~value & mask):
            error = await harness.write(address, word)
            read, read_error = await harness.read(address)
            checks.check(f"{address:#04x} holds {word:#x}", not error and not read_error and read == word,
                         f"read {read:#x}")
    for address in (LOOP_GAIN, DTC_LEARNED, TUNING):
        before, _ = await harness.read(address)
        error = await harness.write(address, 0x1234)
        after, _ = await harness.read(address)
        checks.check(f"read-only {address:#04x} refuses a write", error and before == after)
    error = await harness.write(0x40, 1)
    _, read_error = await harness.read(0x40)
    checks.check("unmapped address returns pslverr", error and read_error)
    checks.save(harness)


# Model figures

@cocotb.test()
async def relock_sweep(dut):
    """Relock over N = 16 to 19 and f = 1/32, 1/2 and 31/32, both ways.

    At N = 19 the channels above 19.2 are out of range, so 0.2 stands in for both.
    """
    checks = Checks("relock_sweep")
    corner = settings().get("corner", "tt")
    switches = []
    for integer in (16, 17, 18, 19):
        fractions = (1 / 32, 0.2) if integer == 19 else (1 / 32, 1 / 2, 31 / 32)
        harness = Harness(dut, analog_side(corner))
        locked = await cold_start(harness, float(integer)) is not None
        checks.check(f"locked at {integer}", locked)

        # A switch that never settled leaves no lock to switch from, so the loop starts again.
        for fraction in fractions:
            for first, second in ((integer, integer + fraction), (integer + fraction, integer)):
                if not locked:
                    harness = Harness(dut, analog_side(corner))
                    locked = await cold_start(harness, float(first)) is not None
                    checks.check(f"locked again at {first:.5f}", locked)
                    if not locked:
                        continue
                switched, refused = await switch(harness, second)
                settled = relock_cycles(harness, switched)
                switches.append({"from": first, "to": second, "relock_cycles": settled,
                                 "loss_of_lock": raised_after(harness, "loss_of_lock", switched),
                                 "ratio": mean_ratio(harness)})
                checks.check(f"FCW {second:.5f} accepted", not refused)
                checks.check(f"divides by {second:.5f} on average after the switch", on_channel(harness, second),
                             f"{mean_ratio(harness):.5f}")
                checks.check(f"settled after {first:.5f} to {second:.5f}", settled is not None, f"{settled} cycles")
                locked = settled is not None
    checks.figures["switches"] = switches
    checks.save(harness)


@cocotb.test()
async def startup(dut):
    checks = Checks("startup")
    corner = settings().get("corner", "tt")
    fcw = settings().get("startup_fcw", 18.03125)
    harness = Harness(dut, analog_side(corner))
    cycles = await cold_start(harness, fcw)
    checks.figures["startup_cycles"] = cycles
    checks.figures["states"] = harness.states
    checks.check("locked on the channel", cycles is not None, f"{cycles} cycles")
    checks.save(harness)


# Twin of the tracking logic

@cocotb.test()
async def twin_identity(dut):
    """Codes of the RTL on a recorded error sequence, for comparison with the model's twin."""
    checks = Checks("twin_identity")
    errors = json.loads(Path(settings()["errors"]).read_text())["errors"]
    harness = Harness(dut, lambda pins: cosim.RecordedErrors(errors))
    await harness.start()
    await harness.run(len(errors))
    checks.figures.update({name: harness.history[name] for name in ("fine", "dtc_code", "p")})
    checks.check("ran every recorded cycle", len(harness.history["fine"]) == len(errors))
    checks.save(harness)
