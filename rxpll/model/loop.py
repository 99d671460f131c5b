"""Edge-by-edge model of the loop: one event at a time, REF edge by REF edge."""

import bisect
import dataclasses
import heapq
import math

import numpy as np

from rxpll import lock
from rxpll import thresholds as tdc_order
from rxpll.model import logic as twin
from rxpll.model.parameters import DTC_CODES

MMD_BASE = 16

# Order of events that fall on the same instant
ORDER = {"ref": 0, "arm": 1, "start": 2, "stop": 3, "load": 4, "ckl": 5, "write": 6, "clear": 7}


class Oscillator:
    """Phase of the DCO in cycles against time.

    The ring runs at the tuning table's frequency for the present BAND and FINE times the level
    of its bias gates, which relaxes towards its target (1 with the bias on, 0 with it off) with
    the bias filter's time constant. Between two events the phase is the integral of that
    frequency, so every write lands at its own time.
    """

    def __init__(self, frequency, time, phase, level=1.0, tau=1e-9, target=1.0):
        self.frequency = frequency
        self.time = time
        self.phase = phase
        self.level = level
        self.tau = tau
        self.target = target

    def _lag(self):
        return self.target - self.level

    def phase_at(self, time):
        span = time - self.time
        lag = self._lag()
        if abs(lag) < 1e-12:
            return self.phase + self.frequency * self.target * span
        return self.phase + self.frequency * (self.target * span - self.tau * lag * (1 - math.exp(-span / self.tau)))

    def level_at(self, time):
        return self.target - self._lag() * math.exp(-(time - self.time) / self.tau)

    def time_at(self, phase):
        """Time at which the phase reaches the given value, with nothing written before then."""
        needed = phase - self.phase
        if needed <= 0:
            return self.time
        lag = self._lag()
        if abs(lag) < 1e-12:
            return self.time + needed / (self.frequency * self.target) if self.target > 0 else math.inf
        if self.target <= 0:
            # a ring whose bias is off only coasts down
            if needed >= self.frequency * self.tau * self.level:
                return math.inf
            return self.time - self.tau * math.log(1 - needed / (self.frequency * self.tau * self.level))
        # Newton from above on a convex, rising phase
        span = max(needed / (self.frequency * self.target) + self.tau * lag / self.target, 0.0)
        for _ in range(60):
            decay = math.exp(-span / self.tau)
            excess = self.frequency * (self.target * span - self.tau * lag * (1 - decay)) - needed
            slope = self.frequency * (self.target - lag * decay)
            step = excess / slope
            span -= step
            if abs(step) < 1e-18:
                break
        return self.time + span

    def advance(self, time):
        if time < self.time:
            raise ValueError(f"the oscillator cannot go back from {self.time:.6e} to {time:.6e} s")
        self.phase, self.level = self.phase_at(time), self.level_at(time)
        self.time = time

    def retard(self, seconds):
        """Excess time of noise: the edges from here on come later by this much."""
        self.phase -= seconds * self.frequency * self.level


@dataclasses.dataclass
class Record:
    """Per REF edge: times, codes and the output's time error."""

    reference: list = dataclasses.field(default_factory=list)
    start: list = dataclasses.field(default_factory=list)
    stop: list = dataclasses.field(default_factory=list)
    output: list = dataclasses.field(default_factory=list)
    error: list = dataclasses.field(default_factory=list)
    fine: list = dataclasses.field(default_factory=list)
    band: list = dataclasses.field(default_factory=list)
    code: list = dataclasses.field(default_factory=list)
    control: list = dataclasses.field(default_factory=list)
    gain: list = dataclasses.field(default_factory=list)
    sq: list = dataclasses.field(default_factory=list)

    def phase_errors(self, centre):
        """STOP less START less the TDC centre, per REF edge, in seconds."""
        return lock.phase_errors(np.array(self.reference), np.array(self.start), np.array(self.stop), centre)


class Analog:
    """refbuf, DTC, TDC, DCO with its bias filter, MMD and retimer between the logic's writes.

    pins holds what the logic drives (band, fine, code, p, bypass, and enb, high with the bias
    off). The DTC's code register
    loads at START's rising edge and the MMD's P register at its output edge, each from the
    pins as they are at that instant.
    """

    def __init__(self, params, pins, first_division_end, bias_level=1.0, noise=None, modulation=None):
        self.params = params
        self.pins = dict(pins)
        self.code_register = self.pins["code"]
        self.period = params.ref_period
        self.noise = noise or {}
        self.modulation = modulation

        frequency = params.frequency(self.pins["band"], self.pins["fine"])
        tau = params.bypass_tau if self.pins.get("bypass", 0) else params.filter_tau
        target = 0.0 if self.pins.get("enb", 0) else 1.0
        self.oscillator = Oscillator(frequency, 0.0, -first_division_end * frequency, bias_level, tau, target)
        self.division_end = 0.0
        self.last_division_end = 0.0
        self.captures = []

        # Latch words by how many thresholds STOP - START exceeds, for a bisection at each sample
        order = sorted(range(len(params.thresholds)), key=lambda code: params.thresholds[code])
        self.sorted_thresholds = [float(params.thresholds[code]) for code in order]
        self.latch_words = [0]
        for code in order:
            self.latch_words.append(self.latch_words[-1] | 1 << LATCH_INDEX[code])

        self.events = []
        self.sequence = 0
        self.cycle = -1
        self.armed = False
        self.start_time = None
        self.stop_time = None
        self.stop_count = 0
        self.started = []
        self.stopped = []
        self.cycles = 0
        self.on_reference_hook = None

    # Event queue

    def schedule(self, time, kind, value=None):
        self.sequence += 1
        heapq.heappush(self.events, (time, ORDER[kind], self.sequence, kind, value))

    def reference_time(self, cycle):
        shift = self.modulation(cycle) if self.modulation else 0.0
        return cycle * self.period + shift

    def noise_of(self, source, cycle):
        sequence = self.noise.get(source)
        return 0.0 if sequence is None else float(sequence[cycle % len(sequence)])

    def next_oscillator_event(self):
        """Earliest of the division end and a pending retimer capture, from the present frequency."""
        found = (self.oscillator.time_at(self.division_end), "division")
        if self.captures:
            capture = self.oscillator.time_at(self.captures[0])
            if capture < found[0]:
                found = (capture, "capture")
        return found

    def write(self, time, values):
        """Logic outputs that change at this time. BAND and FINE retune the ring from here on."""
        self.schedule(time, "write", dict(values))

    # Events

    def on_write(self, time, values):
        self.oscillator.advance(time)
        for name, value in values.items():
            self.pins[name] = value
        if "bypass" in values:
            self.oscillator.tau = self.params.bypass_tau if values["bypass"] else self.params.filter_tau
        if "enb" in values:
            self.oscillator.target = 0.0 if values["enb"] else 1.0
        self.oscillator.frequency = self.params.frequency(self.pins["band"], self.pins["fine"])

    def on_reference(self, time, cycle):
        params = self.params
        self.oscillator.advance(time)
        if cycle + 1 < self.cycles:
            self.schedule(self.reference_time(cycle + 1), "ref", cycle + 1)
        if self.on_reference_hook:
            self.on_reference_hook(time)
        excess = sum(self.noise_of(source, cycle) for source in ("dco_white", "dco_flicker", "bias"))
        if excess:
            self.oscillator.retard(excess)
        self.schedule(time + params.tdc_arm, "arm")
        jitter = self.noise_of("ref", cycle) + self.noise_of("dtc", cycle)
        self.schedule(time + params.delays[self.code_register] + jitter, "start")
        self.schedule(time + params.ref_period / 2 + params.ckl_delay, "ckl", cycle)
        self.schedule(time + params.ref_period / 2 + params.tdc_clear, "clear")

    def on_division(self, time):
        self.captures.append(self.division_end + self.params.retime_periods)
        self.last_division_end = self.division_end
        self.division_end = math.inf
        self.schedule(time + self.params.mmd_delay, "load")

    def on_load(self):
        """The MMD's output edge loads P for the division that has just begun."""
        self.division_end = self.last_division_end + MMD_BASE + self.pins["p"]

    def on_capture(self, time):
        self.captures.pop(0)
        self.schedule(time + self.params.retimer_ckq, "stop")

    def sample(self):
        """Latch word Q (Q index 8c + k) and SQ as the logic samples them at CKL."""
        sq = int(self.stop_time is not None)
        if self.start_time is None:
            return 0, sq
        if self.stop_time is None:
            return self.latch_words[-1], sq
        return self.latch_words[bisect.bisect_left(self.sorted_thresholds, self.stop_time - self.start_time)], sq

    def run_until(self, until, on_ckl):
        """Process every event up to the given time. on_ckl(time, cycle) is the logic's CKL edge."""
        while True:
            oscillator_time, oscillator_kind = self.next_oscillator_event()
            queued_time = self.events[0][0] if self.events else math.inf
            if min(oscillator_time, queued_time) > until:
                return
            if oscillator_time < queued_time:
                if oscillator_kind == "division":
                    self.on_division(oscillator_time)
                else:
                    self.on_capture(oscillator_time)
                continue
            time, _, _, kind, value = heapq.heappop(self.events)
            if kind == "ref":
                self.on_reference(time, value)
            elif kind == "load":
                self.on_load()
            elif kind == "arm":
                self.armed = True
            elif kind == "start":
                self.code_register = self.pins["code"]
                self.started.append(time)
                if self.armed and self.start_time is None:
                    self.start_time = time
            elif kind == "stop":
                self.stop_count += 1
                self.stopped.append(time)
                if self.armed and self.stop_time is None:
                    self.stop_time = time
            elif kind == "ckl":
                on_ckl(time, value)
            elif kind == "clear":
                self.armed = False
                self.start_time = self.stop_time = None
            elif kind == "write":
                self.on_write(time, value)


LATCH_INDEX = [tdc_order.latch_of_code(code)[0] for code in range(tdc_order.LATCHES)]


class Loop:
    """The analog model closed through the logic's twin."""

    def __init__(self, params, presets, start_error=0.0, enable_cycle=0, noise=None, modulation=None,
                 code_step=0, step_cycle=None):
        self.params = params
        self.logic = twin.Logic(dataclasses.replace(presets, loop_enable=0) if enable_cycle else presets)
        self.enable_cycle = enable_cycle
        self.code_step = code_step
        self.step_cycle = step_cycle
        self.fcw = presets.fcw / twin.FRACTION
        self.record = Record()

        pins = dict(self.logic.outputs(), bypass=0)
        period = 1 / params.frequency(pins["band"], pins["fine"])
        stop = params.delays[pins["code"]] + params.centre + start_error
        first_division_end = stop - params.retimer_ckq - params.retime_periods * period
        self.analog = Analog(params, pins, first_division_end, noise=noise, modulation=modulation)
        self.analog.on_reference_hook = self.on_reference

    def on_reference(self, time):
        self.record.reference.append(time)
        self.record.output.append(time - self.analog.oscillator.phase_at(time) * self.params.ref_period / self.fcw)

    def on_ckl(self, time, cycle):
        logic, analog = self.logic, self.analog
        q, sq = analog.sample()
        logic.clock(q, analog.stop_count)
        if cycle == self.enable_cycle and self.enable_cycle:
            logic.enable = 1

        outputs = logic.outputs()
        if self.step_cycle is not None and cycle >= self.step_cycle:
            outputs["code"] = (outputs["code"] + self.code_step) % DTC_CODES
        analog.write(time + self.params.logic_delay, outputs)

        record = self.record
        record.error.append(logic.error)
        record.sq.append(sq)
        record.fine.append(logic.fine)
        record.band.append(logic.band)
        record.code.append(outputs["code"])
        record.control.append(logic.control)
        record.gain.append(logic.gain)

    def run(self, cycles):
        analog = self.analog
        analog.cycles = cycles
        analog.schedule(analog.reference_time(0), "ref", 0)
        analog.run_until(cycles * self.params.ref_period + self.params.ref_period * 0.99, self.on_ckl)
        self.record.start = analog.started
        self.record.stop = analog.stopped
        return self.record
