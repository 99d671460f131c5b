"""cocotb harness that closes the loop around rxpll_logic with the edge-by-edge model."""

import copy
import dataclasses
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "benches" / "logic"
CASE_MODULE = "logic_cases"

REF_PERIOD_PS = 4000
CKL_DELAY_PS = 2000
SAMPLE_LEAD_PS = 100
READ_DELAY_PS = 100
STOP_HIGH_PS = 200
RESET_CYCLES = 4

# The model's REF edge 0 is the simulator's second REF edge, after one CKL edge in reset.
ORIGIN_PS = REF_PERIOD_PS

# Outputs that the model takes at their write time, under the model's names
DRIVES = {"band": "band", "fine": "fine", "dtc_code": "code", "p": "p", "bypass": "bypass", "enb": "enb"}
STATUS = ("lock", "loss_of_lock", "cal_fail", "error")

SETTLE_WINDOW = 5e-12

LATCH_INDEX = [8 * (code % 4) + code // 4 for code in range(32)]

# Running CKL of each design, so that a new harness can stop the last one's
CLOCKS = {}


class CosimError(RuntimeError):
    """A co-simulation that could not run, or a result that it did not leave."""


@dataclasses.dataclass
class Cycle:
    """What the analog side shows the logic in one reference cycle.

    stops are the STOP rising edges, in seconds after REF edge k, that fall between CKL k-1 and
    CKL k. q holds the 32 latch bits in the TDC's own order and sq the STOP capture level, both
    as CKL k samples them. phase_error is STOP less START less the TDC's centre, nan when the
    TDC caught no STOP.
    """
    stops: list
    q: int
    sq: int
    phase_error: float


# Settling and worst case

def settle_cycles(errors, start, window=SETTLE_WINDOW):
    """Cycles from the switch at start to the last cycle whose phase error lies outside the window.

    A cycle with no captured STOP (nan) counts as outside. A run still outside at its last cycle
    has not settled, and raises.
    """
    if len(errors) == 0:
        raise CosimError("no phase error to judge")
    if not 0 <= start < len(errors):
        raise CosimError(f"switch cycle {start} is outside a run of {len(errors)} cycles")
    last = None
    for index in range(start, len(errors)):
        error = errors[index]
        if not isinstance(error, (int, float)):
            raise CosimError(f"phase error of cycle {index} is {error!r}, not a number")
        if not abs(error) <= window:
            last = index
    if last == len(errors) - 1:
        raise CosimError(f"phase error still outside {window * 1e12:g} ps at the run's last cycle")
    return 0 if last is None else last - start + 1


def worst(results, key):
    """The result with the largest value of key, which every result must carry as a number."""
    if not results:
        raise CosimError("no result to take a worst from")
    for entry in results:
        value = entry.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CosimError(f"{key} missing or not a number in {entry}")
    return max(results, key=lambda entry: entry[key])


# The model as the harness sees it

class ModelSide:
    """The model's analog side, stepped from one CKL edge to the next.

    The model keeps its own event times, with REF edge k at k times the reference period, so
    its STOP edges map onto the simulator's clock one for one. Writes go in at the model's own
    logic delay after its CKL edge, which is the time the real outputs settle.
    """

    def __init__(self, params, pins, start_offset=0.0, dtc_range=None, temperature=None):
        from rxpll.model.loop import Analog

        # Each side owns its parameters, since a case may retune its ring or shorten its DTC.
        delays = np.asarray(params.delays)
        scale = 1.0 if dtc_range is None else dtc_range / (delays[-1] - delays[0])
        params = dataclasses.replace(params, dtc_delays=list(delays[0] + (delays - delays[0]) * scale))
        self.params = params
        period = 1 / params.frequency(pins["band"], pins["fine"])
        stop = params.delays[pins["code"]] + params.centre + start_offset
        first_division_end = stop - params.retimer_ckq - params.retime_periods * period
        # A ring whose bias starts off has its gates at zero.
        self.analog = Analog(params, pins, first_division_end, bias_level=0.0 if pins.get("enb", 0) else 1.0)
        self.analog.cycles = 1 << 40
        self.analog.schedule(self.analog.reference_time(0), "ref", 0)
        self.k = -1
        self.sampled = None

        # Tuning as measured, a stale-table factor, and the drift at the present temperature
        self.tuned = params.frequencies.copy()
        self.scale = 1.0
        self.drift = 1.0
        self.temperature = None
        if temperature is not None:
            self.follow(temperature)

    def scale_frequency(self, factor):
        """Move every tuning point by factor from the last CKL edge on, as a stale tuning table would."""
        self.scale *= factor
        self._retune()

    def follow(self, temperature):
        """Take the ring's temperature from temperature(k), in degrees C, from the next cycle on.

        The ring at every code moves by the parameter set's measured drift. A set without one
        raises here, before any cycle runs.
        """
        self.params.relative_frequency(temperature(self.k + 1))
        self.temperature = temperature

    def _retune(self):
        oscillator = self.analog.oscillator
        oscillator.advance(max(oscillator.time, self.ckl_time(self.k)))
        self.params.frequencies = self.tuned * (self.scale * self.drift)
        oscillator.frequency = self.params.frequency(self.analog.pins["band"], self.analog.pins["fine"])

    def _on_ckl(self, when, cycle):
        analog = self.analog
        self.sampled = (when, cycle, analog.sample(), analog.start_time, analog.stop_time)

    def ckl_time(self, k):
        params = self.params
        return self.analog.reference_time(k) + params.ref_period / 2 + params.ckl_delay

    def cycle(self):
        # The temperature of cycle k holds from CKL k-1, the last instant the model has reached.
        if self.temperature is not None:
            drift = self.params.relative_frequency(self.temperature(self.k + 1))
            if drift != self.drift:
                self.drift = drift
                self._retune()

        self.k += 1
        analog = self.analog
        seen = len(analog.stopped)
        self.sampled = None
        analog.run_until(self.ckl_time(self.k), self._on_ckl)
        if self.sampled is None or self.sampled[1] != self.k:
            raise CosimError(f"the model gave no CKL edge for cycle {self.k}")
        _, _, (q, sq), start, stop = self.sampled
        reference = analog.reference_time(self.k)
        error = stop - start - self.params.centre if start is not None and stop is not None else math.nan
        return Cycle([edge - reference for edge in analog.stopped[seen:]], q, sq, error)

    def write(self, **values):
        when = self.ckl_time(self.k) + self.params.logic_delay
        self.analog.write(when, {DRIVES[name]: value for name, value in values.items()})


class Ramp:
    """Temperature against reference cycle, straight between (cycle, degrees C) points and held
    beyond the first and the last."""

    def __init__(self, points):
        cycles = [point[0] for point in points]
        degrees = [point[1] for point in points]
        if len(points) < 1 or any(not isinstance(value, (int, float)) or not math.isfinite(value)
                                  for value in cycles + degrees):
            raise CosimError(f"a ramp needs (cycle, degrees) points of finite numbers, not {points!r}")
        if any(later <= earlier for earlier, later in zip(cycles, cycles[1:])):
            raise CosimError("the ramp's cycles must rise")
        self.cycles = cycles
        self.degrees = degrees

    @classmethod
    def round_trip(cls, start, own, low, high, cycles):
        """From own up to high, down to low and back to own, from cycle start, at one rate that
        crosses low to high in cycles."""
        if not (low <= own <= high and low < high and cycles > 0):
            raise CosimError(f"no round trip from {own} C over {low} to {high} C in {cycles} cycles")
        rate = (high - low) / cycles
        points = [(start, own)]
        for degrees in (high, low, own):
            span = abs(degrees - points[-1][1])
            if span:
                points.append((points[-1][0] + round(span / rate), degrees))
        return cls(points)

    @property
    def points(self):
        return [list(point) for point in zip(self.cycles, self.degrees)]

    def __call__(self, cycle):
        return float(np.interp(cycle, self.cycles, self.degrees))


class RecordedErrors:
    """Latch words that make the decoder read a recorded error sequence, one STOP a cycle.

    The STOP comes 1 ns after each REF edge and is always captured, so the coarse phase sees a
    count difference of zero and lets the recorded errors through.
    """

    def __init__(self, errors):
        self.errors = [int(error) for error in errors]
        if any(abs(error) > 16 for error in self.errors):
            raise CosimError("an error word lies outside +-16")
        self.k = -1

    def cycle(self):
        self.k += 1
        error = self.errors[self.k] if self.k < len(self.errors) else 0
        ones = error + 16
        q = 0
        for code in range(ones):
            q |= 1 << LATCH_INDEX[code]
        return Cycle([1e-9], q, 1, math.nan)

    def write(self, **values):
        pass


def model_analog(model_file, **options):
    """Factory of ModelSide from a parameter file, for Harness."""
    from rxpll.model.parameters import Parameters

    params = Parameters.load(model_file)
    return lambda pins: ModelSide(params, pins, **options)


# Harness, run inside the simulator

class Harness:
    """One CKL cycle at a time: STOP edges, latch bits and SQ in, the logic's codes back out."""

    def __init__(self, dut, analog_factory, reset_cycles=RESET_CYCLES):
        self.dut = dut
        self.analog_factory = analog_factory
        self.analog = None
        self.reset_cycles = reset_cycles
        self.k = -1
        self.drives = [name for name in DRIVES if hasattr(dut, name)]
        self.status = [name for name in STATUS if hasattr(dut, name)]
        self.has_sq = hasattr(dut, "sq")
        self.apb = hasattr(dut, "psel")
        self.history = {name: [] for name in self.drives + self.status + ["phase_error", "stops", "sq"]}
        self.transactions = []
        self.active = None
        self.last = {}
        self.base = 0

    async def start(self):
        from cocotb.clock import Clock
        from cocotb.triggers import Timer

        dut = self.dut
        dut.rst_n.value = 1
        dut.stop.value = 0
        dut.q.value = 0x0000FFFF
        if self.has_sq:
            dut.sq.value = 1
        if self.apb:
            for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
                getattr(dut, name).value = 0

        # CKL is the inverted REF, so it starts low and first rises 2 ns after the base. A case
        # can start the harness again, so an earlier clock is stopped first.
        if CLOCKS.get(id(dut)) is not None:
            CLOCKS[id(dut)].cancel()
        self.base = -(-self.now_ps() // REF_PERIOD_PS) * REF_PERIOD_PS + REF_PERIOD_PS
        await Timer(self.base - self.now_ps(), unit="ps")
        CLOCKS[id(dut)] = Clock(dut.ckl, REF_PERIOD_PS, unit="ps").start(start_high=False)

        # Reset falls after the base and is held through one CKL edge, because a simulator that
        # starts its flops at zero sees no edge of the async reset and resets them only on CKL.
        await Timer(1, unit="ps")
        dut.rst_n.value = 0
        await Timer(ORIGIN_PS - 1, unit="ps")
        self.k = -1
        for name in self.history:
            self.history[name] = []
        self.last = self._read()
        pins = {DRIVES[name]: self.last[name] for name in self.drives}
        self.analog = self.analog_factory(pins)

    @staticmethod
    def now_ps():
        from cocotb.utils import get_sim_time
        return get_sim_time("ps")

    def _read(self):
        values = {name: int(getattr(self.dut, name).value) for name in self.drives + self.status}
        if "error" in values:
            values["error"] = getattr(self.dut, "error").value.to_signed()
        return values

    async def cycle(self):
        """Reference cycle k, from just after CKL k-1 to just after CKL k."""
        from cocotb.triggers import Timer

        dut = self.dut
        k = self.k + 1
        ref_edge = self.base + ORIGIN_PS + k * REF_PERIOD_PS
        sample_time = ref_edge + CKL_DELAY_PS - SAMPLE_LEAD_PS
        result = self.analog.cycle()

        # STOP pulses, shortened when two come close
        floor = self.now_ps() + 1
        for stop in sorted(result.stops):
            rise = min(max(floor, ref_edge + round(stop * 1e12)), sample_time - 2)
            fall = min(rise + STOP_HIGH_PS, sample_time - 1)
            for when, level in ((rise, 1), (fall, 0)):
                if when > self.now_ps():
                    await Timer(when - self.now_ps(), unit="ps")
                dut.stop.value = level
            floor = fall + 1

        # Latches, reset and bus ahead of CKL
        await Timer(sample_time - self.now_ps(), unit="ps")
        dut.q.value = result.q & 0xFFFFFFFF
        if self.has_sq:
            dut.sq.value = result.sq
        dut.rst_n.value = int(k >= self.reset_cycles)
        self._sample_bus()

        await Timer(ref_edge + CKL_DELAY_PS + READ_DELAY_PS - self.now_ps(), unit="ps")
        self.k = k
        values = self._read()
        self._advance_bus()
        self.analog.write(**{name: values[name] for name in self.drives})
        for name, value in values.items():
            self.history[name].append(value)
        self.history["phase_error"].append(result.phase_error)
        self.history["stops"].append(len(result.stops))
        self.history["sq"].append(result.sq)
        self.last = values
        return values

    async def run(self, cycles, until=None):
        """Up to cycles reference cycles, or until until(values) holds; returns the cycles run."""
        for count in range(1, cycles + 1):
            values = await self.cycle()
            if until is not None and until(values):
                return count
        return cycles

    # APB, set up after one CKL edge and sampled on the next

    def _sample_bus(self):
        transaction = self.active
        if transaction is None or transaction["phase"] != "access":
            return
        dut = self.dut
        transaction["ready"] = int(dut.pready.value)
        transaction["read_data"] = int(dut.prdata.value)
        transaction["error"] = int(dut.pslverr.value)

    def _advance_bus(self):
        if not self.apb:
            return
        dut = self.dut
        transaction = self.active
        if transaction is not None:
            if transaction["phase"] == "access" and transaction["ready"]:
                transaction["done"] = True
                self.active = transaction = None
            elif transaction["phase"] == "setup":
                transaction["phase"] = "access"
        if transaction is None and self.transactions:
            self.active = transaction = self.transactions.pop(0)
            transaction["phase"] = "setup"
        dut.psel.value = int(transaction is not None)
        dut.penable.value = int(transaction is not None and transaction["phase"] == "access")
        if transaction is not None:
            dut.pwrite.value = int(transaction["write"])
            dut.paddr.value = transaction["addr"]
            dut.pwdata.value = transaction["data"]

    async def _transfer(self, write, addr, data=0, limit=16):
        if not self.apb:
            raise CosimError("the logic has no APB port")
        transaction = {"write": write, "addr": addr, "data": data, "done": False,
                       "ready": 0, "read_data": 0, "error": 0}
        self.transactions.append(transaction)
        for _ in range(limit):
            await self.cycle()
            if transaction["done"]:
                return transaction
        raise CosimError(f"APB transfer at address {addr:#x} did not complete in {limit} cycles")

    async def write(self, addr, data):
        """APB write; returns pslverr."""
        return (await self._transfer(True, addr, data))["error"]

    async def read(self, addr):
        """APB read; returns (prdata, pslverr)."""
        transaction = await self._transfer(False, addr)
        return transaction["read_data"], transaction["error"]


# Runner, outside the simulator

def sources(rtl=ROOT / "rtl"):
    files = [path for path in sorted(Path(rtl).glob("*.sv")) if path.name != "rxpll_cosim.sv"]
    if not files:
        raise CosimError(f"no RTL under {rtl}")
    return files


def build(build_dir, simulator="icarus", parameters=None, rtl=ROOT / "rtl"):
    from cocotb_tools.runner import get_runner

    runner = get_runner(simulator)
    build_args = ["-Wno-fatal"] if simulator == "verilator" else []
    runner.build(sources=sources(rtl), hdl_toplevel="rxpll_logic", build_dir=build_dir,
                 parameters=parameters or {}, build_args=build_args, timescale=("1ps", "1ps"),
                 always=True, log_file=Path(build_dir) / "build.log")
    return runner


def run(cases, folder, model_file, simulator="icarus", settings=None, parameters=None, rtl=ROOT / "rtl",
        test_module=CASE_MODULE, runner=None):
    """Run cocotb cases in folder and return ({case: result}, seconds of wall time).

    Each case leaves case_NAME.json in folder. A case that left none comes back with one failed
    check, so a crash is counted and never passes. runner may be an earlier build() of the same
    RTL, simulator and parameters, which the cases then run on without a build of their own.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("case_*.json"):
        stale.unlink()
    began = time.time()
    if runner is None:
        build_dir = folder / f"sim_{simulator}"
        runner = build(build_dir, simulator, parameters, rtl)
    else:
        # test() keeps its settings on the runner, so runs side by side each take a copy.
        runner = copy.copy(runner)
        build_dir = runner.build_dir

    # The runner hands its own sys.path to the simulator's Python.
    for path in (str(CASES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {
        "RXPLL_MODEL_FILE": str(Path(model_file).resolve()),
        "RXPLL_CASE_DIR": str(folder),
        "RXPLL_SETTINGS": json.dumps(settings or {}),
    }
    try:
        runner.test(test_module=test_module, hdl_toplevel="rxpll_logic", test_dir=folder, build_dir=build_dir,
                    test_filter=r"\.(" + "|".join(cases) + r")$", extra_env=environment,
                    results_xml=str(folder / f"results_{simulator}.xml"), seed=1,
                    log_file=folder / f"sim_{simulator}.log")
    except SystemExit as error:
        raise CosimError(f"cocotb run failed: {error}") from None

    results = {}
    for case in cases:
        path = folder / f"case_{case}.json"
        if path.exists():
            results[case] = json.loads(path.read_text())
        else:
            results[case] = {"case": case, "failures": 1, "figures": {},
                             "checks": [{"name": "case ran to its end", "passed": False, "detail": ""}]}
    return results, time.time() - began


# Figures for the model bench

def _parameter_file(params, folder):
    """A parameter set given as a path, or as a Parameters object saved into folder."""
    if isinstance(params, (str, Path)):
        path = Path(params).resolve()
        if not path.exists():
            raise CosimError(f"{path} does not exist")
        return path
    path = Path(folder) / "model_parameters.json"
    params.save(path)
    return path


def _case(name, params, folder, simulator, settings, runner=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = _parameter_file(params, folder)
    settings = dict(settings, models={"run": str(path)}, corner="run")
    results, _ = run([name], folder / name, path, simulator, settings, runner=runner)
    result = results[name]
    if not result["figures"]:
        raise CosimError(f"case {name} did not run to its end; see {folder / name}")
    return result


def relock_seconds(switches):
    """Worst relock over the switches, in seconds; inf when a switch never settled."""
    if not switches:
        raise CosimError("no switch to judge")
    for entry in switches:
        if "relock_cycles" not in entry:
            raise CosimError(f"switch {entry} has no relock figure")
        if entry["relock_cycles"] is None:
            return math.inf
    return worst(switches, "relock_cycles")["relock_cycles"] * REF_PERIOD_PS * 1e-12


def relock_us(params, folder, simulator="verilator", runner=None):
    """Worst relock over N = 16 to 19 and f = 1/32, 1/2, 31/32 (0.2 at N = 19), both ways, in us.

    A switch that never settled, or an N that never locked, gives inf. relock.json in folder
    lists every switch. runner is as for run().
    """
    result = _case("relock_sweep", params, folder, simulator, {}, runner)
    Path(folder, "relock.json").write_text(json.dumps(result, indent=1))
    locked = [item for item in result["checks"] if item["name"].startswith("locked")]
    if len(locked) < 4 or not all(item["passed"] for item in locked):
        return math.inf
    return relock_seconds(result["figures"]["switches"]) * 1e6


def startup_us(params, folder, fcw=18.03125, simulator="verilator", runner=None):
    """Cold start from reset to lock on the channel, in us; inf when it never locked."""
    result = _case("startup", params, folder, simulator, {"startup_fcw": fcw}, runner)
    Path(folder, "startup.json").write_text(json.dumps(result, indent=1))
    cycles = result["figures"].get("startup_cycles")
    return math.inf if cycles is None else cycles * REF_PERIOD_PS * 1e-6
