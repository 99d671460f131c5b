import json
import math
from pathlib import Path

import numpy as np
import pytest

from rxpll.benches import logic
from rxpll.model import cosim

ROOT = Path(__file__).resolve().parents[1]
MODEL_TT = ROOT / "tests" / "cases" / "model_tt.json"

# CONTROL word that starts tracking from the preset registers with the LMS on
TRACK_PRESETS = 0b111


# Settling

def test_settle_counts_to_last_cycle_outside():
    errors = [0.0] * 10 + [20e-12, -6e-12, 4e-12, 1e-12, -5.5e-12] + [0.0] * 20
    assert cosim.settle_cycles(errors, 10) == 5
    assert cosim.settle_cycles(errors, 12) == 3


def test_settle_is_zero_when_never_outside():
    assert cosim.settle_cycles([1e-12, -4.9e-12, 0.0], 0) == 0


def test_settle_counts_a_missing_stop_as_outside():
    errors = [0.0, 0.0, math.nan, 0.0, 0.0]
    assert cosim.settle_cycles(errors, 0) == 3


def test_settle_catches_a_window_twice_too_wide():
    errors = [0.0, 8e-12, 0.0, 0.0]
    assert cosim.settle_cycles(errors, 0) == 2
    assert cosim.settle_cycles(errors, 0, window=10e-12) == 0


def test_settle_fails_on_a_run_that_ends_outside():
    with pytest.raises(cosim.CosimError):
        cosim.settle_cycles([0.0, 0.0, 6e-12], 0)


@pytest.mark.parametrize("errors, start", [([], 0), ([0.0, 0.0], 2), ([0.0, 0.0], -1), ([0.0, "5"], 0)])
def test_settle_fails_on_garbled_input(errors, start):
    with pytest.raises(cosim.CosimError):
        cosim.settle_cycles(errors, start)


# Worst case

def test_worst_picks_the_largest_in_both_orders():
    low, high = {"relock_cycles": 120}, {"relock_cycles": 310}
    assert cosim.worst([low, high], "relock_cycles") is high
    assert cosim.worst([high, low], "relock_cycles") is high


def test_relock_seconds_is_cycles_times_the_reference_period():
    switches = [{"from": 16, "to": 16.5, "relock_cycles": 250}, {"from": 16.5, "to": 16, "relock_cycles": 100}]
    assert cosim.relock_seconds(switches) == pytest.approx(1e-6)
    assert cosim.relock_seconds(switches[::-1]) == pytest.approx(1e-6)


def test_relock_seconds_is_infinite_when_a_switch_never_settled():
    switches = [{"from": 16, "to": 17, "relock_cycles": 100}, {"from": 17, "to": 16, "relock_cycles": None}]
    assert cosim.relock_seconds(switches) == math.inf
    assert cosim.relock_seconds(switches[::-1]) == math.inf


@pytest.mark.parametrize("switches", [[], [{"from": 16, "to": 17}], [{"from": 16, "to": 17, "relock_cycles": "9"}]])
def test_relock_seconds_fails_on_garbled_switches(switches):
    with pytest.raises(cosim.CosimError):
        cosim.relock_seconds(switches)


# Failure count

def test_failures_add_up_and_a_missing_case_counts():
    results = {"a": {"failures": 2}, "b": {"failures": 0}}
    assert logic.count_failures(results, ["a", "b"]) == 2
    assert logic.count_failures(results, ["a", "b", "c"]) == 3
    assert logic.count_failures({"a": {"failures": "x"}}, ["a"]) == 1


def test_recorded_errors_give_the_decoder_its_word():
    side = cosim.RecordedErrors([-16, -1, 0, 7, 16])
    for expected in (-16, -1, 0, 7, 16):
        cycle = side.cycle()
        assert bin(cycle.q).count("1") - 16 == expected
        assert cycle.sq == 1 and len(cycle.stops) == 1
    with pytest.raises(cosim.CosimError):
        cosim.RecordedErrors([17])


def test_recorded_errors_fill_the_lowest_thresholds_first():
    # threshold order 0, 1, 2, 3 sits at Q indices 0, 8, 16, 24
    cycle = cosim.RecordedErrors([-12]).cycle()
    assert cycle.q == (1 << 0) | (1 << 8) | (1 << 16) | (1 << 24)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.relock_us(tmp_path / "absent.json", tmp_path)


class BuiltRunner:
    """A build that records the runs on it and leaves each case's result, or none."""

    def __init__(self, build_dir, leaves=True):
        self.build_dir = build_dir
        self.leaves = leaves
        self.runs = []

    def test(self, test_dir, build_dir, test_filter, **options):
        self.runs.append((self, Path(build_dir)))
        if self.leaves:
            case = test_filter.split("(")[1].split(")")[0]
            Path(test_dir, f"case_{case}.json").write_text(json.dumps({"case": case, "failures": 0, "figures": {}}))


def test_cases_share_a_build_and_never_build_again(tmp_path, monkeypatch):
    def no_build(*arguments, **options):
        raise AssertionError("built again")

    monkeypatch.setattr(cosim, "build", no_build)
    built = BuiltRunner(tmp_path / "build")
    for case in ("relock_sweep", "startup"):
        results, _ = cosim.run([case], tmp_path / case, MODEL_TT, "verilator", runner=built)
        assert results[case]["failures"] == 0
    assert [folder for _, folder in built.runs] == [tmp_path / "build"] * 2
    # each run has a copy of its own, since the runner keeps a run's settings
    assert all(runner is not built for runner, _ in built.runs)


def test_a_shared_build_that_leaves_no_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "build", lambda *arguments, **options: None)
    results, _ = cosim.run(["startup"], tmp_path / "startup", MODEL_TT, "verilator",
                           runner=BuiltRunner(tmp_path / "build", leaves=False))
    assert results["startup"]["failures"] == 1


# Temperature ramp

def test_ramp_is_straight_between_points_and_held_beyond():
    ramp = cosim.Ramp([(100, 25.0), (200, 125.0), (400, -40.0)])
    assert ramp(0) == 25.0 and ramp(100) == 25.0
    assert ramp(150) == pytest.approx(75.0)
    assert ramp(300) == pytest.approx(42.5)
    assert ramp(400) == -40.0 and ramp(10_000) == -40.0


@pytest.mark.parametrize("points", [[], [(0, 25.0), (0, 30.0)], [(10, 25.0), (5, 30.0)], [(0, math.nan)],
                                    [(0, "hot")]])
def test_ramp_fails_on_garbled_points(points):
    with pytest.raises(cosim.CosimError):
        cosim.Ramp(points)


@pytest.mark.parametrize("own, expected", [
    (25.0, [[7, 25.0], [107, 125.0], [272, -40.0], [337, 25.0]]),
    (125.0, [[7, 125.0], [172, -40.0], [337, 125.0]]),
    (-40.0, [[7, -40.0], [172, 125.0], [337, -40.0]]),
])
def test_round_trip_goes_up_first_at_one_rate(own, expected):
    assert cosim.Ramp.round_trip(7, own, -40.0, 125.0, 165).points == expected


def test_round_trip_fails_outside_its_range():
    with pytest.raises(cosim.CosimError):
        cosim.Ramp.round_trip(0, 130.0, -40.0, 125.0, 1000)
    with pytest.raises(cosim.CosimError):
        cosim.Ramp.round_trip(0, 25.0, -40.0, 125.0, 0)


def drifting_side(drift):
    from rxpll.model.parameters import Parameters

    data = json.loads(MODEL_TT.read_text())
    data["drift"] = drift
    params = Parameters.from_json(data)
    pins = {"band": 15, "fine": 128, "code": 0, "p": 2, "bypass": 0, "enb": 0}
    return cosim.ModelSide(params, pins), params.frequency(15, 128)


HOT_FAST = {"temperature": 25.0, "band": 15, "fine": 128, "temperatures": [-40.0, 25.0, 125.0],
            "relative": [0.9, 1.0, 1.05]}


def test_model_side_follows_the_temperature_at_every_code():
    side, start = drifting_side(HOT_FAST)
    side.follow(cosim.Ramp([(0, 25.0), (10, 125.0), (30, -40.0)]))
    seen = []
    for _ in range(31):
        side.cycle()
        seen.append(side.analog.oscillator.frequency / start)
        assert np.allclose(side.params.frequencies, side.tuned * seen[-1])
    assert seen[0] == 1.0
    assert seen[5] == pytest.approx(1.025)
    assert seen[10] == pytest.approx(1.05)
    assert seen[30] == pytest.approx(0.9)


def test_model_side_moves_the_way_the_drift_says():
    hot_slow = dict(HOT_FAST, relative=[1.1, 1.0, 0.95])
    for drift, faster in ((HOT_FAST, True), (hot_slow, False)):
        side, start = drifting_side(drift)
        side.follow(cosim.Ramp([(0, 125.0)]))
        side.cycle()
        assert (side.analog.oscillator.frequency > start) == faster


def test_model_side_refuses_a_set_without_drift():
    from rxpll.model.parameters import ParameterError

    side, _ = drifting_side(None)
    with pytest.raises(ParameterError, match="no drift"):
        side.follow(cosim.Ramp([(0, 25.0)]))
    with pytest.raises(ParameterError, match="no drift"):
        cosim.ModelSide(side.params, dict(side.analog.pins), temperature=cosim.Ramp([(0, 25.0)]))


def test_ramp_line_names_its_figures():
    result = {"case": "temperature_ramp_tt", "figures": {
        "temperatures": [-40.0, 125.0], "drift_pct": [-10.45, 7.99], "fine_codes_needed": 617.4, "band": 15,
        "fine_low": 0, "fine_high": 255, "fine_at_lock": 132, "largest_error_ps": math.inf,
        "fault_cycle": 6162, "fault_degrees": 75.8, "largest_error_before_fault_ps": 163.36}}
    line = logic.ramp_line(result)
    assert "-10.45% at -40 C and +7.99% at 125 C" in line and "about 617 FINE codes" in line
    assert "FINE 0 to 255 (132 at lock)" in line and "first fault 6162 cycles into the ramp at 75.8 C" in line
    result["figures"].update(fault_cycle=None, largest_error_ps=3.2)
    assert "fault" not in logic.ramp_line(result) and "3.20 ps" in logic.ramp_line(result)
    assert logic.ramp_line({"case": "registers", "figures": {}}) is None


# Cell count

def logic_cells():
    import importlib.util

    spec = importlib.util.spec_from_file_location("logic_cells", ROOT / "tools" / "logic_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


STAT = """
=== sequencer ===

        +----------Local Count, excluding submodules.
     5686 7.07E+02 cells
      861   75.32   AO21x1_ASAP7_75t_R

=== regs ===

   Number of cells:                711
"""


def test_cell_count_reads_both_stat_layouts_in_order():
    counts = logic_cells().parse_stat(STAT)
    assert counts == {"sequencer": 5686, "regs": 711}
    assert list(counts) == ["sequencer", "regs"]


def test_cell_count_fails_without_a_count():
    tools = logic_cells()
    with pytest.raises(tools.SynthesisError):
        tools.parse_stat("=== sequencer ===\n   no figure here\n")


def test_cell_count_fails_without_rtl_or_libraries(tmp_path):
    tools = logic_cells()
    with pytest.raises(tools.SynthesisError):
        tools.synthesise(tmp_path, tmp_path)
    with pytest.raises(tools.SynthesisError):
        tools.liberty_files(tmp_path, tmp_path)


def test_cell_count_of_two_and_gates_is_two(tmp_path):
    tools = logic_cells()
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "pair.sv").write_text("module pair (input logic [1:0] a, b, output logic [1:0] y);\n"
                                 "    assign y = a & b;\nendmodule\n")
    assert tools.synthesise(rtl, tmp_path, "pair") == {"pair": 2}
    (rtl / "pair.sv").write_text("module pair (input logic [1:0] a, b, output logic y);\n"
                                 "    assign y = a[0] & b[0];\nendmodule\n")
    assert tools.synthesise(rtl, tmp_path, "pair") == {"pair": 1}


# Twin of the tracking logic against the RTL

def recorded_errors(fcw, cycles=4000):
    """TDC error words of the model's own closed loop, pulled in from a FINE preset 6 codes off and
    a DTC gain 10% low, with the LMS on wherever the logic has it on."""
    from rxpll.model import logic as twin
    from rxpll.model.loop import Loop
    from rxpll.model.parameters import Parameters

    params = Parameters.load(MODEL_TT)
    band, fine = params.channel(fcw / params.ref_period)
    presets = twin.Presets.from_values(fcw, band, fine + 6, 0.9 * params.ref_period / fcw / params.dtc_step,
                                       0.2, 0.003, lms_shift=0, lms_on=1)
    record = Loop(params, presets, start_error=20e-12).run(cycles)
    return presets, [int(error) for error in record.error]


# The LMS is off at 18 + 1/1024, whose residue takes 1024 cycles to sweep, and on at 18.03125.
@pytest.mark.parametrize("fcw, lms_running", [(18 + 1 / 1024, False), (18.03125, True)])
def test_rtl_and_twin_give_the_same_codes(tmp_path, fcw, lms_running):
    from rxpll.model import logic as twin

    presets, errors = recorded_errors(fcw)
    assert len(errors) == 4000 and max(errors) - min(errors) >= 8
    path = tmp_path / "errors.json"
    path.write_text(json.dumps({"errors": errors}))
    parameters = {"FCW_PRESET": presets.fcw, "BAND_PRESET": presets.band, "FINE_PRESET": presets.fine,
                  "DTC_GAIN_PRESET": presets.dtc_gain, "ALPHA_PRESET": presets.alpha, "BETA_PRESET": presets.beta,
                  "LMS_SHIFT_PRESET": presets.lms_shift, "CONTROL_PRESET": TRACK_PRESETS}
    results, _ = cosim.run(["twin_identity"], tmp_path, MODEL_TT, "icarus", {"errors": str(path)}, parameters)
    rtl = results["twin_identity"]
    assert rtl["failures"] == 0

    # The RTL leaves reset at CKL edge 6, and its decoder shows each sample two edges later, so
    # the twin's decoder words are the samples delayed by two with the reset word ahead.
    active = cosim.RESET_CYCLES + 2
    rows = twin.run_on_errors(presets, [0, 0] + errors[active:-2])
    for column, name in enumerate(("fine", "dtc_code", "p")):
        mine = np.array(rtl["figures"][name][active:])
        theirs = rows[:, column]
        differ = np.nonzero(mine != theirs)[0]
        assert differ.size == 0, (f"{name} differs at {differ.size} cycles, first at cycle {differ[0] + active} "
                                  f"(RTL {mine[differ[0]]}, twin {theirs[differ[0]]})")
    assert (np.ptp(rows[:, 4]) > 0) == lms_running
