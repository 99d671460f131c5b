"""Figures of the logic's routed layout from OpenROAD's reports."""

import re

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
CELLS = re.compile(r"^cell count (\S+)\s*$", re.M)
AREA = re.compile(r"^cell area (\S+) um2\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total(?:\s+(\S+)){4}\s+\S+%\s*$", re.M)
CHECK_BLOCK = re.compile(r"^check_setup begin\s*$(.*?)^check_setup end\s*$", re.M | re.S)
ANNOTATION_BLOCK = re.compile(r"^annotation begin\s*$(.*?)^annotation end\s*$", re.M | re.S)
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.\s*$", re.M)
PARTLY = re.compile(r"^Found (\d+) partially unannotated drivers\.\s*$", re.M)

# The clock tree's dummy loads drive no net, so they carry no parasitics.
DUMMY_LOAD = re.compile(r"^clkload\d+/Y$")


class ReportError(ValueError):
    """A report that gives no figure: missing, cut short or garbled."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what} is not finite: {text!r}")
    return value


def _one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"expected one {what}, found {len(found)}")
    return found[0]


def slacks(text):
    """(setup, hold) worst slack in ps from one corner's report_worst_slack -max and -min."""
    found = SLACK.findall(text)
    kinds = [kind for kind, _ in found]
    if sorted(kinds) != ["max", "min"]:
        raise ReportError(f"expected one worst slack max and one min, found {kinds}")
    values = {kind: _number(value, f"worst slack {kind}") for kind, value in found}
    return values["max"], values["min"]


def worst(by_corner):
    """(corner, slack) of the least slack over the corners."""
    if not by_corner:
        raise ReportError("no corner to pick a worst from")
    for corner, value in by_corner.items():
        if not isinstance(value, (int, float)) or value != value:
            raise ReportError(f"corner {corner} has no slack")
    corner = min(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


def hold_misses_before_routing(holds):
    """(corner, slack) of the worst hold after global routing, or None when every corner holds."""
    corner, value = worst(holds)
    return (corner, value) if value < 0 else None


def route_violations(log, drc_report):
    """Violations left by detailed routing.

    The route log's last count and the DRC report's entries must agree, so a log cut short or a
    report of another run fails.
    """
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise ReportError("the route log gives no violation count")
    last = _number(counts[-1], "violation count")
    if last != int(last) or last < 0:
        raise ReportError(f"violation count {counts[-1]!r} is not a count")
    entries = len(DRC_ENTRY.findall(drc_report))
    if entries != int(last):
        raise ReportError(f"the route log ends on {int(last)} violations and the DRC report lists {entries}")
    return int(last)


def cells(text):
    """(cell count, cell area in um2) without fill, decap and tap cells."""
    count = _number(_one(CELLS, text, "cell count"), "cell count")
    area = _number(_one(AREA, text, "cell area"), "cell area")
    if count != int(count) or count <= 0 or area <= 0:
        raise ReportError(f"cell count {count} and area {area} do not describe a layout")
    return int(count), area


def power_mw(text):
    """Total power in mW from the Total row of report_power, which is in W."""
    found = POWER_TOTAL.findall(text)
    if len(found) != 1:
        raise ReportError(f"expected one Total row of report_power, found {len(found)}")
    line = re.search(POWER_TOTAL, text).group(0).split()
    internal, switching, leakage, total = (_number(value, "power") for value in line[1:5])
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 0.02 * total + 1e-12:
        raise ReportError(f"the Total row does not add up: {line}")
    return total * 1e3


def constraint_warnings(text):
    """Warnings of check_setup, between the begin and end markers that the script prints."""
    found = CHECK_BLOCK.findall(text)
    if len(found) != 1:
        raise ReportError(f"expected one check_setup block, found {len(found)}")
    return [line.strip() for line in found[0].splitlines() if line.strip()]


def unannotated(text):
    """Drivers that the SPEF left without parasitics, less the clock tree's dummy loads."""
    found = ANNOTATION_BLOCK.findall(text)
    if len(found) != 1:
        raise ReportError(f"expected one parasitic annotation block, found {len(found)}")
    block = found[0]
    count = UNANNOTATED.findall(block)
    partly = PARTLY.findall(block)
    if len(count) != 1 or len(partly) != 1:
        raise ReportError("the parasitic annotation report gives no counts")
    names = [line.strip() for line in block.splitlines()
             if line.strip() and not line.startswith("Found ")]
    if len(names) != int(count[0]) + int(partly[0]):
        raise ReportError(f"the annotation report lists {len(names)} drivers against counts {count[0]} and {partly[0]}")
    return [name for name in names if not DUMMY_LOAD.match(name)]


ELAPSED = re.compile(r"^Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) ", re.M)


def _clock(text):
    """Seconds of a time as GNU time's %E prints it, [hours:]minutes:seconds."""
    parts = text.split(":")
    if len(parts) not in (2, 3):
        raise ReportError(f"elapsed time {text!r} is not [h:]min:sec")
    seconds = 0.0
    for part in parts:
        seconds = seconds * 60 + _number(part, "elapsed time")
    return seconds


def stage_times(logs):
    """{stage: (wall s, CPU s)} from the time line that ends each of the flow's stage logs."""
    if not logs:
        raise ReportError("the flow left no stage log")
    times = {}
    for stage, text in logs.items():
        found = ELAPSED.findall(text)
        if len(found) != 1:
            raise ReportError(f"stage log {stage} has {len(found)} time lines, not one")
        wall, user, system = found[0]
        times[stage] = (_clock(wall), _number(user, "user time") + _number(system, "system time"))
    return times


CELL = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", re.S)
OUTPUT_PINS = {"Y", "Q", "QN", "CON", "SN", "GCLK", "H", "L"}
SEQUENTIAL = ("DFF", "DHL", "DLL", "ICG", "SDF")
CLOCK_PINS = {"CLK"}
TOP = "top"
SHARED = "shared"
CLOCK_TREE = "clock tree"


def _instances(netlist):
    """[(cell, instance, {pin: net})] of a flat gate-level netlist."""
    found = []
    for cell, name, pins in CELL.findall(netlist):
        if cell in ("module", "input", "output", "wire", "assign"):
            continue
        connections = dict(CONNECTION.findall(pins))
        if not connections:
            raise ReportError(f"instance {name} of {cell} has no pin")
        found.append((cell, name[1:] if name.startswith("\\") else name, connections))
    if not found:
        raise ReportError("the netlist holds no instance")
    return found


def modules(netlist):
    """{instance: module} of the routed netlist.

    Flops and clock gates keep their module in their name (filter.fine[2]$_DFF_P_). Any other
    cell belongs to the module whose flops it feeds, to the clock tree when it feeds a clock pin,
    to the top when it feeds only output ports, and is shared when it feeds the flops of more
    than one module. Its own name is no guide, because the flow names buffers after the nets
    they drive (clkbuf_leaf_3_control.arithmetic.clk).
    """
    cells = _instances(netlist)
    sinks = {}
    for cell, name, pins in cells:
        for pin, net in pins.items():
            if pin not in OUTPUT_PINS and net:
                sinks.setdefault(net, []).append((name, pin))
    owner, outputs, sequential = {}, {}, set()
    for cell, name, pins in cells:
        nets = [net for pin, net in pins.items() if pin in OUTPUT_PINS and net]
        if not nets and not DUMMY_LOAD.match(f"{name}/Y"):
            raise ReportError(f"instance {name} of {cell} drives nothing")
        outputs[name] = nets
        if not nets:
            owner[name] = CLOCK_TREE
        if cell.startswith(SEQUENTIAL):
            sequential.add(name)
        if name in sequential:
            owner[name] = name.split(".", 1)[0] if "." in name else TOP

    reach = {}
    for start in outputs:
        if start in owner:
            continue
        stack = [(start, False)]
        while stack:
            name, expanded = stack.pop()
            if name in reach or name in owner:
                continue
            loads = [load for net in outputs[name] for load in sinks.get(net, ())]
            if not expanded:
                stack.append((name, True))
                stack += [(load, False) for load, _ in loads if load not in owner and load not in reach]
                continue
            found = set()
            for load, pin in loads:
                if load in owner:
                    found.add(CLOCK_TREE if load in sequential and pin in CLOCK_PINS else owner[load])
                else:
                    found |= reach.get(load, set())
            reach[name] = found
    for name, found in reach.items():
        if CLOCK_TREE in found:
            owner[name] = CLOCK_TREE
        elif len(found) == 1:
            owner[name] = next(iter(found))
        else:
            owner[name] = SHARED if found else TOP
    return owner


GATING = re.compile(r"^(clock gates|gated flops|gated flops timed) (\S+)\s*$", re.M)
INSTANCE_POWER_BLOCK = re.compile(r"^instance power begin\s*$(.*?)^instance power end\s*$", re.M | re.S)


def clock_gating(text):
    """(gates, gated flops, gated flops that STA clocks) from the measurement script."""
    found = {}
    for name, value in GATING.findall(text):
        if name in found:
            raise ReportError(f"{name} is given twice")
        found[name] = _number(value, name)
    if len(found) != 3:
        raise ReportError(f"expected the clock gate, gated flop and timed flop counts, found {sorted(found)}")
    gates, gated, timed = (found[name] for name in ("clock gates", "gated flops", "gated flops timed"))
    if any(value != int(value) or value < 0 for value in (gates, gated, timed)) or timed > gated:
        raise ReportError(f"clock gating counts {gates}, {gated}, {timed} are not counts")
    return int(gates), int(gated), int(timed)


def instance_power(text):
    """{instance: total power in W} from report_power -instances between the script's markers."""
    found = INSTANCE_POWER_BLOCK.findall(text)
    if len(found) != 1:
        raise ReportError(f"expected one instance power block, found {len(found)}")
    powers = {}
    for line in found[0].splitlines():
        words = line.split()
        if not words or words[0] in ("Internal", "Power") or set(words[0]) == {"-"}:
            continue
        if len(words) != 5:
            raise ReportError(f"unparsed instance power line {line.strip()!r}")
        values = [_number(value, "instance power") for value in words[:4]]
        name = words[4].replace("\\", "")
        if min(values) < 0 or abs(sum(values[:3]) - values[3]) > 0.02 * values[3] + 1e-15:
            raise ReportError(f"instance {name} has powers {values} that do not add up")
        if name in powers:
            raise ReportError(f"instance {name} is listed twice")
        powers[name] = values[3]
    if not powers:
        raise ReportError("the instance power block lists no instance")
    return powers


def breakdown(owner, powers):
    """{module: (cells, power W)} over the routed netlist's instances.

    Every instance of the netlist must have a power. The power report also lists the fill, tap
    and end cells, which the netlist leaves out, and those must draw nothing.
    """
    missing = sorted(set(owner) - set(powers))
    extra = sorted(name for name in set(powers) - set(owner) if powers[name] != 0)
    if missing or extra:
        raise ReportError(f"{len(missing)} instances have no power (first {missing[:3]}) and "
                          f"{len(extra)} powers no instance (first {extra[:3]})")
    table = {}
    for name, module in owner.items():
        cells, power = table.get(module, (0, 0.0))
        table[module] = (cells + 1, power + powers[name])
    return table
