"""DTC bench: transfer curve through refbuf, step, range, INL and DNL after a straight-line fit."""

import csv
import math
import sys
from pathlib import Path

import numpy as np

from rxpll import measure, spice

DECKS = Path(__file__).resolve().parents[2] / "benches" / "dtc"

# REF first rises at REF_DELAY, once the chain has settled from zero volts
REF_PERIOD = 4e-9
REF_DELAY = 2.5e-9
REF_EDGE = 20e-12
CODE_EDGE = 20e-12

# The DTC's register loads on START's rising edge, so the logic presents the code for edge
# k+1 from its write after edge k-1 until its write after edge k. Writes land anywhere from
# 2.0 to 3.0 ns after a reference edge and alternate between the two ends, which checks the
# register's setup on one side and its hold on the other.
CODE_WRITES = (2.0e-9, 3.0e-9)

# One reference cycle ahead of the measured ones loads the first code into the register
LEAD_CYCLES = 1

BITS = 10
CODES = 1 << BITS
FINE_BITS = 5
FINE = 1 << FINE_BITS
COARSE_BITS = range(FINE_BITS, BITS)

# A code measured more than once must give the same delay within this
REPEAT_TOLERANCE = 0.05e-12

# Full codes measured as they are, to check how the parts add up
CHECK_CODES = (1023, 480, 543)

CODE_PINS = [f"CODE{bit}" for bit in range(BITS - 1, -1, -1)]

def code_waves(codes, vdd):
    """PWL text for each code pin. Code c is for measured cycle c, whose REF edge is edge c + 1 of
    the run, and it is written after edge c - 1 of the run, so START of edge c loads it."""
    waves = []
    for bit in range(BITS - 1, -1, -1):
        last = (codes[0] >> bit) & 1
        points = [(0.0, last)]
        for cycle, code in enumerate(codes[1:], start=1):
            level = (code >> bit) & 1
            if level != last:
                write = REF_DELAY + (cycle - 1) * REF_PERIOD + CODE_WRITES[cycle % len(CODE_WRITES)]
                points += [(write, last), (write + CODE_EDGE, level)]
                last = level
        waves.append("PWL(" + " ".join(f"{time:.6g} {level * vdd:.4g}" for time, level in points) + ")")
    return waves


def sources(codes, vdd):
    """Source lines of REF and of the code pins for a run over codes, one code a cycle."""
    lines = [f"vref REFS 0 PULSE(0 {{vdd}} {REF_DELAY:.6g} {REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE:.6g} "
             f"{REF_PERIOD:.6g})"]
    return lines + [f"v{pin.lower()} {pin}S 0 {wave}" for pin, wave in zip(CODE_PINS, code_waves(codes, vdd))]


def transfer_lines(codes, vdd):
    """The lines of benches/dtc/transfer.inc after the corner header and the cells' netlist."""
    stop = REF_DELAY + (LEAD_CYCLES + len(codes)) * REF_PERIOD
    return [f".param stop={stop:.6g}", *sources(codes, vdd)]


def cycle_delays(t, ref, inner, start, level, cycles):
    """Per reference cycle: (REF to START, IN to START) delays and the extra START rises.

    The first START rise after each REF rise belongs to that cycle. Any other START rise
    within the cycle is extra, such as a glitch from a code write.
    """
    ref_edges = measure.crossings(t, ref, level)
    in_edges = measure.crossings(t, inner, level)
    start_edges = measure.crossings(t, start, level)
    if ref_edges.size != cycles or in_edges.size != cycles:
        raise measure.MeasureError(f"{cycles} reference cycles were run, {ref_edges.size} REF and "
                                   f"{in_edges.size} IN edges were seen")
    ends = np.append(ref_edges[1:], np.inf)
    from_ref, from_in, extra = [], [], 0
    for begin, end, inner_edge in zip(ref_edges, ends, in_edges):
        inside = start_edges[(start_edges > begin) & (start_edges < end)]
        if inside.size == 0:
            raise measure.MeasureError(f"START did not rise in the cycle at {begin * 1e9:.3f} ns")
        if not begin < inner_edge < inside[0]:
            raise measure.MeasureError(f"IN is out of order in the cycle at {begin * 1e9:.3f} ns")
        from_ref.append(inside[0] - begin)
        from_in.append(inside[0] - inner_edge)
        extra += inside.size - 1
    return np.array(from_ref), np.array(from_in), extra


def register_errors(t, bits, ref_edges, codes, vdd):
    """Measured cycles whose REF edge finds the register holding anything but its own code.

    bits[b] is the register output of bit b. A level between 20 and 80 % of VDD is an error.
    """
    ref_edges = np.asarray(ref_edges, float)
    if len(bits) != BITS or ref_edges.size != len(codes):
        raise measure.MeasureError(f"need {BITS} register outputs and one REF edge a code")
    errors = 0
    for edge, code in zip(ref_edges, codes):
        for bit, wave in enumerate(bits):
            level = np.interp(edge, t, wave) / vdd
            if not (level > 0.8 if (code >> bit) & 1 else level < 0.2):
                errors += 1
                break
    return errors


def run_codes(setup, folder, codes, name):
    """Delays of each measured cycle, extra START rises over the whole run, and register errors,
    from a run in folder/name."""
    if not codes or any(not 0 <= code < CODES for code in codes):
        raise measure.MeasureError(f"codes must be a non-empty list within 0 to {CODES - 1}")
    run = Path(folder) / name
    spice.run_with_include(setup, DECKS / "transfer.sp", run, transfer_lines(codes, setup.vdd))
    table = spice.read_table(run / "transfer.txt")
    t, ref = table["time"], table["v(REF)"]
    from_ref, from_in, extra = cycle_delays(t, ref, table["v(IN)"], table["v(START)"], setup.vdd / 2,
                                            LEAD_CYCLES + len(codes))
    ref_edges = measure.crossings(t, ref, setup.vdd / 2)[LEAD_CYCLES:]
    bits = [table[f"v(xdtc.q{bit})"] for bit in range(BITS)]
    wrong = register_errors(t, bits, ref_edges, codes, setup.vdd)
    return from_ref[LEAD_CYCLES:], from_in[LEAD_CYCLES:], extra, wrong


def measure_transfer(setup, folder, codes, name="transfer"):
    """DTC delay for each code, as {code: seconds} from REF rising at the refbuf input to START rising.

    One code a reference cycle, with refbuf in front and a TDC-like input behind, both at
    setup's corner. Repeated codes are measured each time and must agree within 0.05 ps.
    """
    codes = [int(code) for code in codes]
    delays, _, _, _ = run_codes(setup, folder, codes, name)
    found = {}
    for code, delay in zip(codes, delays):
        found.setdefault(code, []).append(delay)
    for code, values in found.items():
        if np.ptp(values) > REPEAT_TOLERANCE:
            raise measure.MeasureError(f"code {code} gave delays {np.ptp(values) * 1e12:.3f} ps apart")
    return {code: float(np.mean(values)) for code, values in found.items()}


def combine(zero, coarse, fine):
    """Delay of every code from code 0, each coarse bit alone and every fine code.

    Each coarse bit switches stages of its own, with a buffer pair wherever two bits meet, so
    its step adds to the others. The five fine bits share one node and are taken as measured.
    """
    coarse, fine = np.asarray(coarse, float), np.asarray(fine, float)
    if coarse.shape != (len(COARSE_BITS),) or fine.shape != (FINE,):
        raise measure.MeasureError(f"need {len(COARSE_BITS)} coarse and {FINE} fine delays")
    if not (math.isfinite(zero) and np.all(np.isfinite(coarse)) and np.all(np.isfinite(fine))):
        raise measure.MeasureError("a delay is not finite")
    if fine[0] != zero:
        raise measure.MeasureError("the fine curve must start at code 0")
    codes = np.arange(CODES)
    delays = fine[codes % FINE].copy()
    for index, bit in enumerate(COARSE_BITS):
        delays += ((codes >> bit) & 1) * (coarse[index] - zero)
    return delays


def linearity(delays):
    """Step, range, INL, DNL and reversals of a transfer curve, one delay per code in order.

    INL is the largest distance from the least-squares line, DNL the largest distance of a
    step from the mean step, both in seconds. A reversal is a step that is zero or negative.
    """
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or delays.size < 3 or not np.all(np.isfinite(delays)):
        raise measure.MeasureError("a transfer curve needs three finite delays or more")
    codes = np.arange(delays.size)
    span = delays[-1] - delays[0]
    step = span / (delays.size - 1)
    slope, offset = np.polyfit(codes, delays, 1)
    residual = delays - (slope * codes + offset)
    steps = np.diff(delays)
    return {
        "step": step,
        "range": span,
        "gain": slope,
        "inl": float(np.max(np.abs(residual))),
        "dnl": float(np.max(np.abs(steps - step))),
        "reversals": int(np.count_nonzero(steps <= 0)),
        "residual": residual,
    }


def write_csv(path, delays, inner, residual, measured):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["code", "delay_ps", "dtc_delay_ps", "inl_ps", "measured"])
        for code in range(CODES):
            writer.writerow([code, f"{delays[code] * 1e12:.4f}", f"{inner[code] * 1e12:.4f}",
                             f"{residual[code] * 1e12:.4f}", int(code in measured)])


def bench_codes():
    """Code 0, each coarse bit alone, every fine code, then the full codes that check the sum."""
    return [0] + [1 << bit for bit in COARSE_BITS] + list(range(1, FINE)) + list(CHECK_CODES)


def bench_figures(from_ref, from_in, extra, wrong):
    """The bench's figures from the delays of bench_codes() in their order, with the extra START
    rises and register errors of the runs that measured them.

    Returns [(name, value, digits)], the delay of every code from REF and from IN, and the
    linearity of the former.
    """
    codes = bench_codes()
    from_ref, from_in = np.asarray(from_ref, float), np.asarray(from_in, float)
    if from_ref.shape != (len(codes),) or from_in.shape != (len(codes),):
        raise measure.MeasureError(f"need {len(codes)} delays from REF and from IN, one a bench code")
    coarse = slice(1, 1 + len(COARSE_BITS))
    fine = slice(1 + len(COARSE_BITS), FINE + len(COARSE_BITS))
    delays = combine(from_ref[0], from_ref[coarse], np.append(from_ref[0], from_ref[fine]))
    inner = combine(from_in[0], from_in[coarse], np.append(from_in[0], from_in[fine]))
    checked = from_ref[-len(CHECK_CODES):]
    combine_error = float(np.max(np.abs(checked - delays[list(CHECK_CODES)])))
    found = linearity(delays)
    rows = [
        ("dtc_step_ps", found["step"] * 1e12, 4),
        ("dtc_range_ps", found["range"] * 1e12, 2),
        ("dtc_inl_ps", found["inl"] * 1e12, 3),
        ("dtc_dnl_ps", found["dnl"] * 1e12, 3),
        ("dtc_min_delay_ps", inner[0] * 1e12, 2),
        ("dtc_reversals", found["reversals"], 0),
        ("dtc_combine_err_ps", combine_error * 1e12, 3),
        ("dtc_extra_edges", extra, 0),
        ("dtc_register_errors", wrong, 0),
    ]
    for name, value, _ in rows:
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} has no value")
    return rows, delays, inner, found


def print_figures(rows, skip=()):
    for name, value, digits in rows:
        if name not in skip:
            print(f"{name} = {value:.{digits}f}", flush=True)


def main():
    setup = spice.Setup.from_environment()
    codes = bench_codes()
    from_ref, from_in, extra, wrong = run_codes(setup, setup.folder, codes, "transfer")
    rows, delays, inner, found = bench_figures(from_ref, from_in, extra, wrong)
    write_csv(setup.folder / "dtc_transfer.csv", delays, inner, found["residual"], set(codes))
    print(f"transfer: {len(codes)} codes measured (0, each coarse bit, every fine code and "
          f"{len(CHECK_CODES)} full codes), the other codes are sums of their parts")
    print_figures(rows)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"bench dtc failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.cpu_report("dtc")
