"""Block benches at the crossings of the corner ranges, run outside CI, and their table."""

import argparse
import concurrent.futures
import dataclasses
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rxpll.toml"
RUNS = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"

# folders whose state the runs depend on
DESIGN = ("analog", "benches", "rxpll", "rtl", "signoff")

BENCHES = ("dco", "tdc", "mmd")

BEGIN = ".. begin of the table made by tools/crossings.py"
END = ".. end of the table made by tools/crossings.py"

ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<value>.*) \((?P<limit>[^()]*)\) at (?P<where>.+)$")
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
CPU = re.compile(r"^CPU time of bench \w+: (?P<seconds>[\d.]+) s$")

# figures that no row judges, shown beside the rows
EXTRA = {
    "dco": ("kdco_mhz_per_code", "power_mw", "phasebuf_power_mw"),
    "tdc": ("step_min_ps", "step_max_ps", "refbuf_clear_ns", "refbuf_arm_ps", "sq_delay_ps"),
    "mmd": ("divisions", "retimer_errors", "mmd_delay_ps", "retimer_clk_to_q_ps"),
}


class CrossingError(RuntimeError):
    """A run that left no usable record."""


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    corner: str
    at: tuple

    def arguments(self):
        words = ["--corner", self.corner]
        for key, value in self.at:
            words += ["--at", f"{key}={value}"]
        return words

    def setting(self):
        return ", ".join(f"{key} = {value}" for key, value in self.at)


CROSSINGS = (
    Crossing("ss_cold", "slow and cold", "ss", (("temp", "-40"),)),
    Crossing("ff_hot_low", "fast and hot at low supply", "ff", (("temp", "125"), ("vdd", "0.665"))),
    Crossing("ss_passives_low", "slow devices, low passives", "ss", (("r_scale", "0.85"), ("c_scale", "0.90"))),
    Crossing("ff_passives_high", "fast devices, high passives", "ff", (("r_scale", "1.15"), ("c_scale", "1.10"))),
    Crossing("tt_r_high_c_low", "typical devices, high r, low c", "tt", (("r_scale", "1.15"), ("c_scale", "0.90"))),
    Crossing("tt_r_low_c_high", "typical devices, low r, high c", "tt", (("r_scale", "0.85"), ("c_scale", "1.10"))),
)


def command(crossing, bench, folder):
    return ["signoff", "sim", CONFIG, bench, *crossing.arguments(), "-j", "1", "--out", str(folder)]


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()


def design_commit():
    """HEAD, provided the design folders hold no uncommitted change."""
    if changed := git("status", "--porcelain", "--", *DESIGN):
        raise CrossingError(f"uncommitted changes in the design, so no commit names the runs:\n{changed}")
    return git("rev-parse", "HEAD")


def run_one(crossing, bench, commit):
    folder = RUNS / crossing.name / bench
    words = command(crossing, bench, folder.relative_to(ROOT))
    output = RUNS / crossing.name / f"{bench}.out"
    output.parent.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    with open(output, "w") as handle:
        process = subprocess.Popen(words, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)

        # wait4 gives the CPU time of the whole run, every ngspice it reaped included
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {
        "crossing": crossing.name,
        "bench": bench,
        "command": " ".join(words),
        "commit": commit,
        "exit": process.returncode,
        "wall_s": round(time.monotonic() - started, 1),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
    }
    (RUNS / crossing.name / f"{bench}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{crossing.name} {bench}: exit {record['exit']}, {record['wall_s']:.0f} s wall, "
          f"{record['cpu_s']:.0f} s CPU", flush=True)
    return record


def run_all(jobs, names):
    commit = design_commit()
    chosen = [crossing for crossing in CROSSINGS if not names or crossing.name in names]
    if names and len(chosen) != len(set(names)):
        raise CrossingError(f"unknown crossing among {', '.join(names)}")
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(run_one, crossing, bench, commit) for crossing in chosen for bench in BENCHES]
        records = [future.result() for future in futures]
    return records


def parse_output(text):
    """Rows that signoff judged, and the figures the bench printed, from one run's output."""
    rows, figures, cpu = [], {}, None
    for line in text.split("\n"):
        line = line.rstrip()
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                raise CrossingError(f"unparsed row line: {line}")
            rows.append(match.groupdict())
        elif match := FIGURE.match(line):
            if match["name"] in figures:
                raise CrossingError(f"figure {match['name']} printed twice")
            figures[match["name"]] = float(match["value"])
        elif match := CPU.match(line.strip()):
            cpu = float(match["seconds"])
    return rows, figures, cpu


def met(status):
    return status.startswith("met")


def cause(text):
    """The lines of a bench log that say why it stopped."""
    found = [line.strip() for line in text.split("\n")
             if re.search(r"failed|Error|error:|aborted|too small|Traceback|timed out|time limit", line)]
    return found[-3:]


def read_run(crossing, bench):
    base = RUNS / crossing.name
    paths = [base / f"{bench}.json", base / f"{bench}.out"]
    if missing := [str(path) for path in paths if not path.exists()]:
        raise CrossingError(f"no run of {bench} at {crossing.name}: {', '.join(missing)} missing")
    record = json.loads(paths[0].read_text())
    for key in ("command", "commit", "exit", "wall_s", "cpu_s"):
        if key not in record:
            raise CrossingError(f"{paths[0]} has no {key}")
    logs = sorted((base / bench / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise CrossingError(f"{base / bench} holds {len(logs)} bench logs, not one")
    log = logs[0].read_text(errors="replace")
    rows, _, _ = parse_output(paths[1].read_text(errors="replace"))
    _, figures, cpu = parse_output(log)
    record.update(rows=rows, figures=figures, bench_cpu_s=cpu, cause=cause(log) if record["exit"] else [])
    if record["exit"] == 0 and not rows:
        raise CrossingError(f"{paths[1]}: the run passed but signoff judged no row")
    return record


def cell(text):
    return str(text).replace("|", "/")


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for values in [header, *lines]:
        out.append(f"   * - {cell(values[0]) or ' '}")
        out += [f"     - {cell(value) or ' '}" for value in values[1:]]
    return out


def run_label(crossing, bench):
    return f"{crossing.name}/{bench}"


def number(value):
    return f"{value:g}"


def table(records):
    """The generated part of the document."""
    out = [BEGIN, "", "The part of this page from here to the end of the notes is generated by "
           "``python3 tools/crossings.py table`` (``make crossings``) from the runs in ``build/crossings``. "
           "Every figure is from the schematic on the kit's transistors with the stated wire loads.", ""]

    out += ["Crossings", "---------", ""]
    out += list_table(("Crossing", "Corner", "Set with --at", "Meaning"),
                      [(crossing.name, crossing.corner, crossing.setting(), crossing.title) for crossing in CROSSINGS])
    out.append("")

    out += ["Rows", "----", ""]
    lines, missed = [], 0
    for crossing in CROSSINGS:
        for bench in BENCHES:
            record = records[crossing.name, bench]
            if record["exit"] and not record["rows"]:
                lines.append((crossing.name, bench, "every row", " ", "no figure", "**stopped**",
                              run_label(crossing, bench)))
                missed += 1
            for row in record["rows"]:
                good = met(row["status"])
                missed += not good
                verdict = "met" if good else f"**{row['status']}**"
                lines.append((crossing.name, bench, row["row"], row["limit"], row["value"], verdict,
                              run_label(crossing, bench)))
    out += list_table(("Crossing", "Bench", "Row", "Limit", "Figure", "Result", "Run"), lines)
    out += ["", f"{missed} of {len(lines)} entries miss their limit or have no figure." if missed
            else f"Every one of the {len(lines)} entries meets its limit.", ""]

    out += ["Other figures", "-------------", "",
            "No row judges these figures. They are printed by the same runs.", ""]
    for bench in BENCHES:
        names = EXTRA[bench]
        lines = []
        for crossing in CROSSINGS:
            figures = records[crossing.name, bench]["figures"]
            lines.append((crossing.name, *(number(figures[name]) if name in figures else "none" for name in names)))
        out += [f"Bench {bench}:", ""] + list_table(("Crossing", *(f"``{name}``" for name in names)), lines) + [""]

    out += ["Runs", "----", ""]
    lines = []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            record = records[crossing.name, bench]
            cpu = f"{record['cpu_s']:.0f}"
            lines.append((run_label(crossing, bench), f"``{record['command']}``", record["commit"][:12],
                          str(record["exit"]), f"{record['wall_s']:.0f}", cpu))
    out += list_table(("Run", "Command line", "Commit", "Exit", "Wall (s)", "CPU (s)"), lines, (12, 58, 12, 5, 7, 6))
    out += ["", "CPU time is that of the whole run, every ngspice process included. Two runs shared the machine "
            "at a time, each with one ngspice thread.", ""]

    stopped = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES
               if records[crossing.name, bench]["exit"]]
    out += ["Runs that stopped", "-----------------", ""]
    if not stopped:
        out += ["Every run finished with exit code 0.", ""]
    for crossing, bench in stopped:
        record = records[crossing.name, bench]
        out.append(f"``{run_label(crossing, bench)}`` ended with exit code {record['exit']}. Its log says:")
        out += ["", "::", ""] + [f"   {line}" for line in record["cause"] or ["(no line of the log names a cause)"]]
        out.append("")
    out.append(END)
    return "\n".join(out) + "\n"


def splice(text, generated):
    """text with the part between the markers replaced by generated, which holds them too."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise CrossingError("the document has not exactly one pair of table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + generated.rstrip("\n") + tail


def write_table(path):
    records = {(crossing.name, bench): read_run(crossing, bench) for crossing in CROSSINGS for bench in BENCHES}
    commits = {record["commit"] for record in records.values()}
    if len(commits) != 1:
        raise CrossingError(f"the runs come from {len(commits)} commits: {', '.join(sorted(commits))}")
    path.write_text(splice(path.read_text(), table(records)))
    print(f"table of {len(records)} runs written into {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("run", "table"))
    parser.add_argument("--jobs", type=int, default=2, help="runs at once (at most 2)")
    parser.add_argument("--only", nargs="*", default=[], help="these crossings alone")
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= 2:
        parser.error("--jobs takes 1 or 2")
    try:
        if arguments.action == "run":
            records = run_all(arguments.jobs, arguments.only)
            if failed := [record for record in records if record["exit"]]:
                print(f"{len(failed)} runs ended with an error, and the table shows them")
        else:
            write_table(arguments.document)
    except (CrossingError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
