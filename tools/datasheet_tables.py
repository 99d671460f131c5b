"""Result tables of the datasheet, made from one sign-off run's folder and written between their markers."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import area  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rxpll.toml"
DOCUMENT = ROOT / "doc" / "datasheet.md"

BEGIN = "<!-- begin of table {name}, made by tools/datasheet_tables.py -->"
END = "<!-- end of table {name} -->"
MARKER = re.compile(r"<!-- (begin of table (?P<begin>\w+), made by tools/datasheet_tables\.py|end of table (?P<end>\w+)) -->")

HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# The model bench's table of jitter by source: each line gives the source's own model run and
# its share through the linear loop. The quantization of the TDC and the FINE DAC share one run.
BY_SOURCE_TITLE = "jitter by source in ps rms, model run alone and linear loop:"
BY_SOURCE_LINE = re.compile(r"^(?P<label>[\w ]+): (?P<alone>[^,]+), (?P<linear>\d+\.\d+)$")
NUMBER = re.compile(r"^\d+\.\d+$")
BY_SOURCE = {
    "bias path": ("bias", "bias"),
    "ring white": ("dco_white", "dco_white"),
    "ring flicker": ("dco_flicker", "dco_flicker"),
    "TDC quantization": ("quantization", "tdc_quantization"),
    "FINE DAC quantization": (None, "dac_quantization"),
    "DTC": ("dtc", "dtc"),
    "reference": ("ref", "ref"),
    "all sources": ("all", None),
}
WALL = re.compile(r"^wall time of bench (?P<bench>\w+): (?P<minutes>[\d.]+) min$")

UNITS = {"us": "µs", "ohm": "Ω"}

# what each bench's figures come from
SOURCES = {
    "dco": "schematic, dco bench",
    "tdc": "schematic, tdc bench",
    "tdc_mismatch": "schematic, tdc_mismatch bench",
    "phases": "schematic, phases bench",
    "dtc": "schematic, dtc bench",
    "mmd": "schematic, mmd bench",
    "model": "model on schematic block fits, model bench",
    "loop": "schematic, loop bench",
    "logic": "RTL, logic bench",
    "flow": "logic layout, flow bench",
}

# The DTC's rows are read from the model bench, which runs the dtc bench's transfer deck on transistors
DTC_IN_MODEL = "schematic, the dtc bench's transfer deck run by the model bench"


def row_source(row):
    if row["bench"] == "model" and row["key"].startswith("dtc_"):
        return DTC_IN_MODEL
    if row["bench"] not in SOURCES:
        raise TableError(f"row {row['name']} comes from bench {row['bench']}, whose source is not known")
    return SOURCES[row["bench"]]


JITTER_SOURCES = (
    ("all", "All sources", "jitter_linear_ps"),
    ("dco_white", "White FM of the ring", "dco_white"),
    ("dco_flicker", "Flicker FM of the ring", "dco_flicker"),
    ("bias", "Bias and starving current, through the filter", "bias"),
    ("ref", "Refbuf thermal jitter", "ref"),
    ("dtc", "DTC thermal jitter", "dtc"),
    ("quantization", "TDC and DAC quantization", ("tdc_quantization", "dac_quantization")),
)

LOOP_FIGURES = (
    ("start_error_ps", "Phase error at the start of the settling run", "ps"),
    ("settle_ns", "Settling run, time to ±5 ps", "ns"),
    ("residual_ps", "Settling run, worst error of the last 40 cycles", "ps"),
    ("count_errors", "Transistor run, divisions of the wrong count", ""),
    ("start_extra_edges", "Settling run, extra START edges", ""),
    ("phase_step_ps", "Transistor run, phase step from the DTC", "ps"),
    ("first_fine_step", "Transistor run, first FINE correction after the step", "codes"),
    ("agree_err_pct", "Agreement of model and transistors on the step", "%"),
    ("power_mw", "Supply power of every analog block at 4.8 GHz", "mW"),
)

# benches that simulate no wire load
WITHOUT_WIRES = ("logic", "flow")

POWER_FIGURES = (
    ("loop", "power_mw", "Every analog block with the lane loads, transistor loop run"),
    ("dco", "power_mw", "DCO with its DAC, near 4.8 GHz"),
    ("dco", "phasebuf_power_mw", "Eight phase buffers with the lane loads"),
)


class TableError(RuntimeError):
    """A run folder or document that can't give the tables."""


# configuration

def configuration(path=CONFIG):
    """Corners, every [[spec]] row in the order that signoff prints them, and the benches."""
    try:
        own = tomllib.loads(Path(path).read_text())
        included = tomllib.loads((Path(path).resolve().parent.parent / own["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"can't read the configuration {path}: {error}") from None
    corners = [corner["name"] for corner in included.get("corner", [])]
    if not corners:
        raise TableError("the limits name no corner")
    rows = []
    for origin, table in (("specification", included), ("project", own)):
        for row in table.get("spec", []):
            bench, _, key = row.get("figure", "").partition(".")
            if not bench or not key:
                raise TableError(f"row {row.get('name')} has no figure of the form bench.key")
            rows.append({**row, "origin": origin, "bench": bench, "key": key})
    benches = {bench["name"]: bench for bench in own.get("bench", [])}
    return corners, rows, benches


def limit_text(row):
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    unit = f" {unit}" if unit else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    raise TableError(f"row {row['name']} has no limit")


def number(value):
    text = str(value)
    if re.fullmatch(r"[-+]?\d+\.0+", text):
        text = text.split(".")[0]
    return text.replace("-", "−")


# run folder

def read_values(folder, corners, rows):
    path = Path(folder) / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"can't read {path}: {error.strerror}") from None
    if not records or records[0] != HEADER:
        raise TableError(f"{path} does not start with the header {','.join(HEADER)}")
    names = {row["name"] for row in rows}
    values = {}
    for line, record in enumerate(records[1:], 2):
        if len(record) != len(HEADER):
            raise TableError(f"{path}:{line}: {len(record)} fields")
        name, where, value = record[:3]
        if name not in names:
            raise TableError(f"{path}:{line}: row {name} is not in the configuration")
        if where not in corners:
            raise TableError(f"{path}:{line}: corner {where} is not in the configuration")
        try:
            if not math.isfinite(float(value)):
                raise ValueError
        except ValueError:
            raise TableError(f"{path}:{line}: {value!r} is not a figure") from None
        if (name, where) in values:
            raise TableError(f"{path}:{line}: row {name} at {where} is given twice")
        values[name, where] = value
    if not values:
        raise TableError(f"{path} holds no figure")
    return values


def read_status(folder, rows):
    """signoff's own status of each row, from the run's table.md, matched in configuration order."""
    path = Path(folder) / "table.md"
    try:
        lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise TableError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 2 or not lines[0].startswith("| Row |") or lines[0].split("|")[-2].strip() != "Status":
        raise TableError(f"{path} is not signoff's table of rows")
    entries = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: unparsed line {line}")
        entries.append((cells[0], cells[-1]))
    status, position = {}, 0
    for row in rows:
        label = row.get("about", row["name"])
        if position < len(entries) and entries[position][0] == label:
            status[row["name"]] = entries[position][1]
            position += 1
    if position != len(entries):
        raise TableError(f"{path}: row {entries[position][0]!r} matches no row of the configuration")
    return status


class Logs:
    """Figures and lines of each bench's command.log in a run folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cache = {}

    def ran(self, bench, corner=None):
        path = self.folder / bench
        return (path / corner).is_dir() if corner else path.is_dir()

    def corners(self, bench):
        return sorted(path.name for path in (self.folder / bench).iterdir() if path.is_dir())

    def lines(self, bench, corner):
        if (bench, corner) not in self.cache:
            path = self.folder / bench / corner / "command.log"
            try:
                self.cache[bench, corner] = path.read_text(errors="replace").splitlines()
            except OSError as error:
                raise TableError(f"can't read {path}: {error.strerror}") from None
        return self.cache[bench, corner]

    def figures(self, bench, corner):
        found = {}
        for line in self.lines(bench, corner):
            if match := FIGURE.match(line):
                if match["name"] in found:
                    raise TableError(f"{bench} at {corner} prints {match['name']} twice")
                found[match["name"]] = match["value"]
        return found

    def figure(self, bench, corner, key):
        found = self.figures(bench, corner)
        if key not in found:
            raise TableError(f"{bench} at {corner} prints no {key}")
        return found[key]


def only_corner(folder, bench):
    corners = sorted(path.name for path in (Path(folder) / bench).iterdir() if path.is_dir())
    if len(corners) != 1:
        raise TableError(f"{bench} ran at {len(corners)} corners, where one was expected")
    return corners[0]


# tables

def row_label(row):
    about = row.get("about")
    return f"{about[0].upper()}{about[1:]} ({row['name']})" if about else row["name"]


def merged(rows):
    """Rows with a stretch row of the same figure and corners folded into their limit."""
    result, stretch = [], {}
    for row in rows:
        partner = next((other for other in rows if other is not row and other["figure"] == row["figure"]
                        and other.get("corners") == row.get("corners") and not other.get("stretch")), None)
        if row.get("stretch") and partner:
            stretch[partner["name"]] = row
        else:
            result.append(row)
    return result, stretch


def rows_table(rows, corners, values, status, logs, benches):
    shown, stretch = merged(rows)
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Source | Status in the run |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in shown:
        limit = limit_text(row)
        if row["name"] in stretch:
            other = stretch[row["name"]]
            bound = other.get("max", other.get("min"))
            limit += f" (stretch {number(bound)})"
        elif row.get("stretch"):
            limit += " (stretch)"
        cells = [corner_cell(row, corner, values, logs, benches) for corner in corners]
        source = row_source(row)
        state = status.get(row["name"], "not in the run")
        lines.append(f"| {row_label(row)} | {limit} | " + " | ".join(cells) + f" | {source} | {state} |")
    return "\n".join(lines)


def says_no_value(lines, key):
    """Whether a bench's log says that it has no value of key."""
    return any(line.startswith(f"{key} has no value") for line in lines)


def corner_cell(row, corner, values, logs, benches):
    if (row["name"], corner) in values:
        return number(values[row["name"], corner])
    judged = [where for (name, where) in values if name == row["name"]]
    bench = row["bench"]
    if not judged:
        if not logs.ran(bench):
            return "not yet run"
        # signoff leaves a row out of values.csv when a corner gave no value, and the bench says so
        if not any(says_no_value(logs.lines(bench, where), row["key"]) for where in logs.corners(bench)):
            raise TableError(f"bench {bench} ran, but values.csv has no figure of row {row['name']}")
        if not logs.ran(bench, corner):
            return "not run"
        found = logs.figures(bench, corner)
        if row["key"] in found:
            return number(found[row["key"]])
        if says_no_value(logs.lines(bench, corner), row["key"]):
            return "no value"
        raise TableError(f"{bench} at {corner} prints no {row['key']} and does not say why")
    if "no_corners" in benches.get(bench, {}):
        return "no corner"
    if not logs.ran(bench, corner):
        return "not run"
    found = logs.figures(bench, corner)
    return f"({number(found[row['key']])})" if row["key"] in found else "not run"


def by_source(lines, corner):
    """{run: ps} and {share: ps} from the model bench's table of jitter by source."""
    model, linear = {}, {}
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith(BY_SOURCE_TITLE))
    except StopIteration:
        raise TableError(f"model at {corner} prints no jitter by source") from None
    for line in lines[start + 1:]:
        if not line.startswith("  "):
            break
        match = BY_SOURCE_LINE.match(line.strip())
        if not match or match["label"] not in BY_SOURCE:
            raise TableError(f"model at {corner}: can't read the jitter line {line.strip()!r}")
        run, share = BY_SOURCE[match["label"]]
        if run is not None:
            if not NUMBER.match(match["alone"]):
                raise TableError(f"model at {corner}: {match['label']} has no figure of its own run")
            model[run] = match["alone"]
        if share is not None:
            linear[share] = match["linear"]
    return model, linear


def jitter_table(corners, logs):
    lines = ["| Source | " + " | ".join(f"{corner}, model run" for corner in corners) + " | "
             + " | ".join(f"{corner}, linear sum" for corner in corners) + " |",
             "|---|" + "---|" * (2 * len(corners))]
    model, linear = {}, {}
    for corner in corners:
        model[corner], linear[corner] = by_source(logs.lines("model", corner), corner)
        linear[corner]["jitter_linear_ps"] = logs.figure("model", corner, "jitter_linear_ps")
    for source, label, linear_key in JITTER_SOURCES:
        cells = []
        for corner in corners:
            if source not in model[corner]:
                raise TableError(f"model at {corner} prints no jitter of the run with {source}")
            cells.append(model[corner][source])
        for corner in corners:
            keys = linear_key if isinstance(linear_key, tuple) else (linear_key,)
            missing = [key for key in keys if key not in linear[corner]]
            if missing:
                raise TableError(f"model at {corner} prints no linear jitter of {', '.join(missing)}")
            if len(keys) == 1:
                cells.append(linear[corner][keys[0]])
            else:
                cells.append(", ".join(f"{key.split('_')[0].upper()} {linear[corner][key]}" for key in keys))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n\nEvery figure is in ps rms, integrated from 10 kHz to 100 MHz at 4.625 GHz."


def loop_table(corners, logs):
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for key, label, unit in LOOP_FIGURES:
        cells = [number(logs.figure("loop", corner, key)) for corner in corners]
        lines.append(f"| {label}{f' ({unit})' if unit else ''} | " + " | ".join(cells) + " |")
    walls = []
    for corner in corners:
        found = [WALL.match(line.strip()) for line in logs.lines("loop", corner)]
        found = [match["minutes"] for match in found if match and match["bench"] == "loop"]
        if len(found) != 1:
            raise TableError(f"loop at {corner} prints its wall time {len(found)} times")
        walls.append(found[0])
    lines.append("| Wall time of the bench (min) | " + " | ".join(walls) + " |")
    return "\n".join(lines)


def power_table(corners, logs, flow):
    lines = ["| Part | " + " | ".join(f"{corner} (mW)" for corner in corners) + " | Source |",
             "|---|" + "---|" * len(corners) + "---|"]
    for bench, key, label in POWER_FIGURES:
        cells = [number(logs.figure(bench, corner, key)) for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {SOURCES[bench]} |")
    if flow is None:
        lines.append("| Logic, estimate of the flow |" + " not yet run |" * len(corners) + f" {SOURCES['flow']} |")
    else:
        lines.append(f"| Logic, estimate of the flow | {number(flow['power_mw'])} |"
                     + " no corner |" * (len(corners) - 1) + f" {SOURCES['flow']} |")
    return "\n".join(lines)


def flow_figures(folder, logs):
    if not logs.ran("flow"):
        return None
    found = logs.figures("flow", only_corner(folder, "flow"))
    for key in ("area_um2", "power_mw"):
        if key not in found:
            raise TableError(f"the flow bench ran but prints no {key}")
    return found


def wire_table(rows, corners, values, doubled, doubled_run):
    """Figures of the rows that a wire load can move, with the loads as stated and doubled."""
    shown, _ = merged(rows)
    lines = ["| Row | Limit | Loads as stated | Every load doubled |", "|---|---|---|---|"]
    for row in shown:
        if row["bench"] in WITHOUT_WIRES:
            continue
        judged = [corner for corner in corners if (row["name"], corner) in values]
        if not judged:
            continue
        nominal = ", ".join(f"{number(values[row['name'], corner])} ({corner})" for corner in judged)
        if doubled is None:
            twice = "not yet run"
        else:
            twice = ", ".join(f"{number(doubled[row['name'], corner])} ({corner})" if (row["name"], corner) in doubled
                              else f"not run ({corner})" for corner in judged)
        lines.append(f"| {row['name']} | {limit_text(row)} | {nominal} | {twice} |")
    if doubled is not None:
        lines.append(f"\nThe doubled loads come from the {doubled_run}.")
    return "\n".join(lines)


def run_table(folder):
    path = Path(folder).resolve().parent / "report.json"
    try:
        report = json.loads(path.read_text())
        checks, verdict = report["checks"], report["verdict"]
    except (OSError, ValueError, KeyError) as error:
        raise TableError(f"can't read the verdict in {path}: {error}") from None
    lines = ["| Check | Status | Items passed | Items not passed | Minutes |", "|---|---|---|---|---|"]
    for name, check in checks.items():
        if check.get("status") == "n/a":
            continue
        items = check.get("items", [])
        passed = sum(item.get("status") == "pass" for item in items)
        others = ", ".join(f"{item['name']} ({item['status']})" for item in items if item.get("status") != "pass")
        lines.append(f"| {name} | {check['status']} | {passed} of {len(items)} | {others or 'none'} "
                     f"| {check['seconds'] / 60:.1f} |")
    return "\n".join(lines) + f"\n\nVerdict of the run: {verdict}."


def area_table(flow, run):
    found = area.estimate(*area.netlists())
    logic = float(flow["area_um2"]) if flow else None
    text = area.table(found, logic, f"flow bench of the {run}" if flow else None)
    return text + "\n\n" + area.method(found)


def tables(folder, run, doubled_folder=None, doubled_run=None, config=CONFIG):
    corners, rows, benches = configuration(config)
    values = read_values(folder, corners, rows)
    status = read_status(folder, rows)
    logs = Logs(folder)
    doubled = read_values(doubled_folder, corners, rows) if doubled_folder else None
    flow = flow_figures(folder, logs)
    made = {
        "run": run_table(folder),
        "specification": rows_table([row for row in rows if row["origin"] == "specification"],
                                    corners, values, status, logs, benches),
        "project": rows_table([row for row in rows if row["origin"] == "project"],
                              corners, values, status, logs, benches),
        "jitter": jitter_table(corners, logs),
        "loop": loop_table(corners, logs),
        "power": power_table(corners, logs, flow),
        "wire_loads": wire_table(rows, corners, values, doubled, doubled_run),
        "area": area_table(flow, run),
    }
    notes = {name: f"Made by tools/datasheet_tables.py from the {run}." for name in made}
    notes["area"] = ("Made by tools/datasheet_tables.py from the netlists in analog/ of the checkout that ran it"
                     + (f", and the flow bench of the {run}." if flow else "."))
    return {name: f"{text}\n\n{notes[name]}" for name, text in made.items()}


def fill(document, made):
    """The document with every marked table replaced, refusing unknown, missing or broken markers."""
    lines, result, open_name, seen = document.split("\n"), [], None, set()
    for line in lines:
        match = MARKER.fullmatch(line.strip())
        if not match:
            if open_name is None:
                result.append(line)
            continue
        if match["begin"]:
            name = match["begin"]
            if open_name is not None or name in seen or name not in made:
                raise TableError(f"marker of table {name} is unknown, repeated or nested")
            open_name = name
            result += [line, made[name]]
        else:
            if match["end"] != open_name:
                raise TableError(f"end of table {match['end']} does not close {open_name}")
            seen.add(open_name)
            open_name = None
            result.append(line)
    if open_name is not None:
        raise TableError(f"table {open_name} is not closed")
    if missing := set(made) - seen:
        raise TableError(f"the document has no marker of table {', '.join(sorted(missing))}")
    return "\n".join(result)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="spec folder of a sign-off run, with values.csv")
    parser.add_argument("--run", required=True, help="name of that run as the datasheet gives it")
    parser.add_argument("--doubled", type=Path, help="spec folder of a run with every wire load doubled")
    parser.add_argument("--doubled-run", help="name of that run")
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    parser.add_argument("--check", action="store_true", help="fail if the document's tables differ")
    parser.add_argument("--tables", help="only these tables, with commas between them (for the README)")
    arguments = parser.parse_args(argv)
    if not arguments.run.strip():
        parser.error("--run must name the run")
    if bool(arguments.doubled) != bool(arguments.doubled_run):
        parser.error("--doubled and --doubled-run go together")
    try:
        made = tables(arguments.folder, arguments.run.strip(), arguments.doubled, arguments.doubled_run)
        if arguments.tables:
            wanted = arguments.tables.split(",")
            if unknown := [name for name in wanted if name not in made]:
                raise TableError(f"no table named {', '.join(unknown)}")
            made = {name: made[name] for name in wanted}
        old = arguments.document.read_text()
        new = fill(old, made)
    except (TableError, area.AreaError, OSError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    if arguments.check:
        if new != old:
            print(f"datasheet_tables: the tables of {arguments.document} differ from the run", file=sys.stderr)
            return 1
        print(f"the tables of {arguments.document} match the run")
        return 0
    arguments.document.write_text(new)
    print(f"wrote {len(made)} tables into {arguments.document}, generated from {arguments.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
