"""Logic bench: self-checking cases around the RTL and the model, and the Icarus reset test."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

from rxpll import spice
from rxpll.model import cosim

ROOT = cosim.ROOT
MODELS = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")

# Two groups of about equal length, one simulator each
GROUPS = (
    ("cold_start_spur_ss", "cold_start_near_integer", "cold_start_4g0", "cold_start_4g8", "lms_quarter",
     "dtc_short", "registers", "fcw_out_of_range", "switch_stale_preset", "temperature_ramp_tt",
     "temperature_ramp_ff"),
    ("cold_start_spur_tt", "start_phase_sweep", "switch_ff_16_to_31_32", "switch_residue_zero", "temperature_ramp_ss"),
)
CASES = tuple(case for group in GROUPS for case in group)
RESET_UNKNOWNS = re.compile(r"^reset_unknowns\s*=\s*(\d+)\s*$", re.M)


class BenchError(RuntimeError):
    """A part of the bench that could not run."""


def model_files(folder=MODELS):
    """Parameter sets by corner. A case whose corner has none fails when it asks for it."""
    files = {corner: Path(folder) / f"model_{corner}.json" for corner in CORNERS}
    if not files["tt"].exists():
        raise BenchError(f"{files['tt']} is missing")
    for corner, path in files.items():
        if not path.exists():
            print(f"model parameter set {path} is missing, so the cases at {corner} fail", flush=True)
    return {corner: str(path.resolve()) for corner, path in files.items() if path.exists()}


def count_failures(results, cases):
    """Failed checks over the cases; a case with no result counts one."""
    total = 0
    for case in cases:
        result = results.get(case)
        if not isinstance(result, dict) or not isinstance(result.get("failures"), int) or result["failures"] < 0:
            total += 1
            continue
        total += result["failures"]
    return total


def run_cases(folder, simulator, models=MODELS, rtl=cosim.ROOT / "rtl", groups=GROUPS):
    models = model_files(models)
    settings = {"models": models}
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(groups)) as pool:
        jobs = [pool.submit(cosim.run, group, Path(folder) / f"group{index}", models["tt"], simulator, settings,
                            rtl=rtl)
                for index, group in enumerate(groups)]
        for job in jobs:
            found, _ = job.result()
            results.update(found)
    return results


def ramp_line(result):
    """The figures of a temperature ramp case, or None for any other case or one that stopped early."""
    found = result.get("figures", {})
    if "largest_error_ps" not in found:
        return None
    (cold, hot), (low, high) = found["temperatures"], found["drift_pct"]
    line = (f"case {result['case']}: ring drift {low:+.2f}% at {cold:g} C and {high:+.2f}% at {hot:g} C "
            f"(about {found['fine_codes_needed']:.0f} FINE codes), BAND {found['band']}, FINE {found['fine_low']} "
            f"to {found['fine_high']} ({found['fine_at_lock']} at lock), largest phase error "
            f"{found['largest_error_ps']:.2f} ps")
    if found["fault_cycle"] is not None:
        line += (f", first fault {found['fault_cycle']} cycles into the ramp at {found['fault_degrees']:.1f} C "
                 f"with {found['largest_error_before_fault_ps']:.2f} ps before it")
    return line


def reset_unknowns(folder):
    """Output bits unknown during and after reset, from the RTL's own Icarus reset test."""
    folder = Path(folder)
    done = subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "reset_test.sh")], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, RTL_BUILD=str(folder / "reset")))
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    found = RESET_UNKNOWNS.findall(done.stdout)
    if len(found) != 1 or done.returncode not in (0, 1):
        raise BenchError(f"the reset test gave no result (exit {done.returncode}); see reset.log")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulator", default="icarus", choices=("icarus", "verilator"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--models", default=str(MODELS), help="folder of model_tt.json, model_ss.json, model_ff.json")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--cases", nargs="*", default=CASES)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    groups = [tuple(case for case in group if case in args.cases) for group in GROUPS]
    results = run_cases(folder, args.simulator, args.models, args.rtl, [group for group in groups if group])
    for case in args.cases:
        result = results[case]
        failed = [item["name"] for item in result.get("checks", []) if not item["passed"]]
        print(f"case {case}: {result.get('failures')} failed of {len(result.get('checks', []))}"
              + (f" ({'; '.join(failed)})" if failed else ""), flush=True)
        if line := ramp_line(result):
            print(line, flush=True)
    print(f"failures = {count_failures(results, args.cases)}", flush=True)
    print(f"reset_unknowns = {reset_unknowns(folder)}")
    spice.cpu_report("logic")


if __name__ == "__main__":
    main()
