"""Peaking and acquisition time of the linear loop for candidate acquisition gears."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll.model import linear, parameters, runs  # noqa: E402
from rxpll.model import logic as twin  # noqa: E402
GAINS = (0.04, 0.055, 0.085, 0.12)
OFFSETS = (4, 8, 12, 16)
PHASES = (-12, -6, 0, 6, 12)

GEARS = {
    "x4/x16": {"gear": (4, 16)},
    "x2/x8": {"gear": (2, 8)},
    "x3/x9": {"gear": (3, 9)},
    "x2/x4": {"gear": (2, 4)},
    "x2/x16": {"gear": (2, 16)},
    "x4/x16, x2/x8 in a second window": {"gear": (4, 16), "retry": (2, 8)},
    "x4/x16, x2/x8 after 7 reversals of 8 steps": {"gear": (4, 16), "downshift": (2, 8), "reversals": 7, "swing": 8},
}


def loop_at(params, gain, alpha_factor=1, beta_factor=1):
    """The linear loop on the RTL's reset ALPHA and BETA, its ring gain set for a raw loop gain."""
    presets = runs.loop_presets(params, 18.5)
    presets = twin.Presets(**{**presets.__dict__, "alpha": runs.ALPHA_PRESET * alpha_factor,
                              "beta": runs.BETA_PRESET * beta_factor})
    loop = linear.LinearLoop(params, presets)
    loop.c = gain * loop.step * 4096 / runs.ALPHA_PRESET
    return loop


def slowest(times):
    """The largest of the times, or None when any of them is None (a missed window)."""
    times = list(times)
    if not times:
        raise ValueError("no time to take the slowest of")
    return None if any(time is None for time in times) else max(times)


def row(params, settings, gain):
    geared = loop_at(params, gain, *settings["gear"])
    peaking = linear.peaking(geared)
    base = loop_at(params, gain)
    closes, locks = [], []
    for offset in OFFSETS:
        for sign in (1, -1):
            for phase in PHASES:
                options = {key: value for key, value in settings.items() if key != "gear"}
                errors, closed = linear.acquire(base, sign * offset, phase, gear=settings["gear"], **options)
                closes.append(closed)
                locks.append(linear.lock_cycle(errors, closed))
    return peaking, slowest(closes), slowest(locks), sum(closed is None for closed in closes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_tt.json"))
    args = parser.parse_args(argv)
    params = parameters.Parameters.load(args.params)
    print("| Gear | " + " | ".join(f"G {gain}" for gain in GAINS) + " |")
    print("|---|" + "---|" * len(GAINS))
    for name, settings in GEARS.items():
        cells = []
        for gain in GAINS:
            peaking, closed, locked, missed = row(params, settings, gain)
            if closed is None:
                cells.append(f"{peaking:.1f} dB, {missed} of {len(OFFSETS) * 2 * len(PHASES)} missed")
            else:
                cells.append(f"{peaking:.1f} dB, {closed} / {locked if locked is not None else 'no lock'}")
        print(f"| {name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
