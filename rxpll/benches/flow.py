"""Flow bench: the logic through the stock OpenROAD flow for ASAP7, then its slack, violations, size and power."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from rxpll import activity, flow, spice

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "rxpll_logic.sdc"
MEASURE = ROOT / "flow" / "measure.tcl"
GLOBAL_ROUTE_HOLD = ROOT / "flow" / "global_route_hold.tcl"
DESIGN = "rxpll_logic"
THREADS = 3
TESTBENCH = ROOT / "tests" / "rtl" / "rxpll_logic_tb.sv"
DUMP = ROOT / "benches" / "flow" / "activity_dump.sv"
DUMP_SCOPE = "rxpll_logic_tb.dut"
CLOCK_PORTS = ("ckl", "stop")
CKL_PERIOD = 4e-9

# Platform library lists, slow and fast for the slack and typical for the power
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
TYPICAL = ("typical", "TC_NLDM_LIB_FILES")


class FlowError(RuntimeError):
    """A step of the flow or of its measurement that did not finish."""


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home!r}) holds no ORFS Makefile")
    return Path(home)


def make_command(folder, *targets):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
            f"NUM_CORES={THREADS}", *targets]


def run_flow(folder, *targets):
    """The flow to its end, or to the targets given, appending to flow.log."""
    log = folder / "flow.log"
    with open(log, "a") as handle:
        done = subprocess.run(make_command(folder, *targets), stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow stopped with exit {done.returncode}:\n" + "\n".join(tail))


def platform_list(folder, name):
    """Files of one of the platform's library lists, as the flow's make sees them."""
    done = subprocess.run(make_command(folder, f"print-{name}"), capture_output=True, text=True)
    found = re.findall(rf"^{name}: (.*)$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1 or not found[0].split():
        raise FlowError(f"make print-{name} gave no list (exit {done.returncode})")
    files = found[0].split()
    missing = [path for path in files if not Path(path).is_file()]
    if missing:
        raise FlowError(f"{name} names missing files: {missing}")
    return files


def global_route_hold(folder):
    """{corner: hold slack in ps} of the globally routed database, with estimated wires.

    Detailed routing is the flow's costly step and moves hold by a few ps, while a hold miss
    that repair left is tens to hundreds of ps. A miss here ends the bench before that step.
    """
    odb = stage_folder(folder, "results") / "5_1_grt.odb"
    if not odb.is_file():
        raise FlowError(f"global routing left no {odb}")
    set_rc = platform_list(folder, "SET_RC_TCL")
    if len(set_rc) != 1:
        raise FlowError(f"SET_RC_TCL names {len(set_rc)} files, not one")
    holds = {}
    for corner, name in CORNERS.items():
        log = folder / f"global_route_hold_{corner}.log"
        env = dict(os.environ, FLOW_ODB=str(odb), FLOW_SDC=str(SDC), FLOW_LIBS=" ".join(platform_list(folder, name)),
                   FLOW_CORNER=corner, FLOW_SET_RC=set_rc[0])
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(GLOBAL_ROUTE_HOLD)],
                              capture_output=True, text=True, env=env, cwd=folder)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise FlowError(f"the hold check after global routing at {corner} stopped with exit "
                            f"{done.returncode}; see {log}")
        holds[corner] = flow.slacks(done.stdout)[1]
    return holds


def stage_folder(folder, kind):
    """The flow's results, logs or reports folder of the design."""
    return folder / kind / "asap7" / DESIGN / "base"


def stage_paths(folder):
    results, logs = stage_folder(folder, "results"), stage_folder(folder, "logs")
    paths = {
        "odb": results / "6_final.odb",
        "spef": results / "6_final.spef",
        "gds": results / "6_final.gds",
        "netlist": results / "6_final.v",
        "logs": logs,
        "route_log": logs / "5_2_route.log",
        "drc": stage_folder(folder, "reports") / "5_route_drc.rpt",
    }
    missing = [str(path) for path in paths.values() if not path.exists()]
    if missing:
        raise FlowError(f"the flow left no {', '.join(missing)}")
    return paths


def activity_file(folder, netlist):
    """set_power_activity lines from the RTL testbench's first tracking window, and the flop count.

    Every register and input port of the routed netlist takes the switching that Icarus
    recorded. Flops without a register name are left to OpenSTA's propagation and counted.
    """
    work = folder / "activity"
    work.mkdir(exist_ok=True)
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name != "rxpll_cosim.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(TESTBENCH.parent), "-o", "activity.vvp",
                            *sources, str(TESTBENCH), str(DUMP)], cwd=work, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "activity.vvp"], cwd=work, capture_output=True, text=True) \
        if build.returncode == 0 else build
    (work / "activity.log").write_text(build.stdout + build.stderr + run.stdout + run.stderr)
    if run.returncode != 0 or "activity window" not in run.stdout or not (work / "activity.vcd").is_file():
        raise FlowError(f"the activity run gave no dump; see {work / 'activity.log'}")
    bits, start, end = activity.parse_vcd((work / "activity.vcd").read_text(), DUMP_SCOPE)
    text = netlist.read_text()
    rows, unmatched = activity.annotations(activity.flops(text), bits, start, end)
    ports = []
    for port in activity.input_ports(text):
        if port in CLOCK_PORTS:
            continue
        if port not in bits:
            raise FlowError(f"input {port} is missing from the activity dump")
        ports.append((port, *activity.bit_activity(bits[port], start, end)))
    path = work / "activity.tcl"
    path.write_text(activity.tcl(rows, ports, CKL_PERIOD, "ckl"))
    return path, len(rows), len(unmatched)


def measure(folder, paths, corner, libraries, activity_path=None):
    """The measurement script's report at one corner, with that corner's libraries alone."""
    log = folder / f"measure_{corner}.log"
    env = dict(os.environ, FLOW_ODB=str(paths["odb"]), FLOW_SPEF=str(paths["spef"]), FLOW_SDC=str(SDC),
               FLOW_LIBS=" ".join(libraries), FLOW_CORNER=corner, FLOW_ACTIVITY=str(activity_path or ""))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(MEASURE)],
                          capture_output=True, text=True, env=env, cwd=folder)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"the measurement at {corner} stopped with exit {done.returncode}; see {log}")
    warnings = flow.constraint_warnings(done.stdout)
    if warnings:
        raise FlowError(f"check_setup at {corner} warns: {warnings}")
    bare = flow.unannotated(done.stdout)
    if bare:
        raise FlowError(f"{len(bare)} drivers at {corner} have no extracted parasitics, first {bare[:5]}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--measure-only", action="store_true", help="measure the layout of an earlier run")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()

    print("The flow's make lvs fails as installed, so LVS is not run and counts in no figure.", flush=True)
    started = time.monotonic()
    if not args.measure_only:
        # Benches keep no results, and make would take an old layout for a finished one.
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        run_flow(folder, "grt")
        early = global_route_hold(folder)
        for corner, value in early.items():
            print(f"hold_slack_global_route_{corner}_ps = {value:.2f}", flush=True)
        miss = flow.hold_misses_before_routing(early)
        if miss:
            corner, value = miss
            print(f"hold misses by {-value:.2f} ps at the {corner} corner after global routing, with repair done, "
                  "so the layout is not routed in detail and its other figures are not measured")
            print(f"hold_slack_ps = {value:.2f}")
            for name in ("setup_slack_ps", "route_violations", "cell_count", "area_um2", "power_mw"):
                print(f"{name} has no value: the bench stopped after global routing")
            report_stages(folder, measured=True)
            return
        run_flow(folder)
    paths = stage_paths(folder)

    # The corners and the activity run are independent, one thread each
    def typical():
        activity_path, annotated, unmatched = activity_file(folder, paths["netlist"])
        report = measure(folder, paths, TYPICAL[0], platform_list(folder, TYPICAL[1]), activity_path)
        return report, annotated, unmatched

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CORNERS) + 1) as pool:
        corner_jobs = {corner: pool.submit(lambda corner=corner, name=name:
                                           measure(folder, paths, corner, platform_list(folder, name)))
                       for corner, name in CORNERS.items()}
        typical_job = pool.submit(typical)
        reports = {corner: job.result() for corner, job in corner_jobs.items()}
        report, annotated, unmatched = typical_job.result()

    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = flow.slacks(reports[corner])
        print(f"setup_slack_{corner}_ps = {setup[corner]:.2f}")
        print(f"hold_slack_{corner}_ps = {hold[corner]:.2f}", flush=True)
    count, area = flow.cells(report)
    power = flow.power_mw(report)
    violations = flow.route_violations(paths["route_log"].read_text(errors="replace"),
                                       paths["drc"].read_text(errors="replace"))

    gates, gated, timed = flow.clock_gating(reports["slow"])
    print(f"clock gates {gates}, gating {gated} flops, of which STA clocks {timed}")
    if timed != gated or (gates and not gated):
        raise FlowError(f"{gated - timed} of the {gated} gated flops have no clock in STA")

    owner = flow.modules(paths["netlist"].read_text())
    powers = flow.instance_power(report)
    if abs(sum(powers.values()) * 1e3 - power) > 0.01 * power:
        raise FlowError(f"the instances' power adds up to {sum(powers.values()) * 1e3:.3f} mW, not {power:.3f}")
    for module, (cells, watts) in sorted(flow.breakdown(owner, powers).items(), key=lambda row: -row[1][0]):
        print(f"module {module}: {cells} cells, {watts * 1e3:.3f} mW")

    print(f"setup_slack_ps = {flow.worst(setup)[1]:.2f}")
    print(f"hold_slack_ps = {flow.worst(hold)[1]:.2f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {count}")
    print(f"area_um2 = {area:.1f}")
    print(f"power_mw = {power:.3f}")
    print(f"activity_flops = {annotated}")
    print(f"activity_unmatched_flops = {unmatched}")
    print(f"flow_minutes = {(time.monotonic() - started) / 60:.1f}")
    report_stages(folder, measured=not args.measure_only)


def report_stages(folder, measured):
    """Each stage's wall and CPU time from its log, and the bench's CPU time."""
    # The stage logs' own CPU must be inside the bench's, which counts every child it waited for
    logs = sorted(stage_folder(folder, "logs").glob("*.log"))
    stages = flow.stage_times({path.name[:-4]: path.read_text(errors="replace")
                               for path in logs if not path.name.endswith(".tmp.log")})
    for stage, (wall, cpu) in stages.items():
        print(f"stage {stage}: {wall / 60:.2f} min wall, {cpu / 60:.2f} min CPU")
    stage_cpu = sum(cpu for _, cpu in stages.values())
    print(f"flow_cpu_minutes = {stage_cpu / 60:.1f}")
    if measured and spice.cpu_seconds() < 0.99 * stage_cpu:
        raise FlowError(f"the bench counts {spice.cpu_seconds() / 60:.1f} CPU minutes, less than its flow's stages")
    spice.cpu_report("flow")


if __name__ == "__main__":
    main()
