"""Cell count of each logic module from a quick yosys synthesis to the ASAP7 typical libraries.

The hierarchy is kept, so every module is counted once on its own (a module instantiated twice
is still one row). The figures are a guide for the budget only; the flow bench gives the real
count after placement and repair.
"""

import argparse
import gzip
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = ("SEQ", "SIMPLE", "INVBUF", "AO", "OA")
# Cells the flow keeps out, here too, so the counts map onto the same cells
DONT_USE = ("*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "AO221x*", "AO222x*", "AO32x*", "AOI221x*", "OA211x*",
            "OA22x*", "OA222x*", "OA33x*", "OR5x*", "AND5x*")
STAT_MODULE = re.compile(r"^=== (\S+) ===$")
STAT_CELLS = re.compile(r"^\s+(\d+)(?:\s+\S+)?\s+cells$|^\s+Number of cells:\s+(\d+)$")


class SynthesisError(RuntimeError):
    """A synthesis that did not finish or left no count."""


def library_folder():
    home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    return Path(home) / "platforms" / "asap7" / "lib" / "NLDM"


def liberty_files(folder, target):
    """The typical RVT libraries, unpacked into target, sequential library first."""
    files = []
    for name in LIBRARIES:
        found = [path for path in sorted(folder.glob(f"asap7sc7p5t_{name}_RVT_TT_nldm_*.lib*"))
                 if "FAKE" not in path.name]
        if len(found) != 1:
            raise SynthesisError(f"{len(found)} typical RVT libraries of {name} under {folder}")
        path = found[0]
        copy = Path(target) / path.name.removesuffix(".gz")
        copy.write_text(gzip.open(path, "rt").read() if path.suffix == ".gz" else path.read_text())
        files.append(copy)
    return files


def parse_stat(text):
    """Cells of each module from yosys' stat, in the order printed."""
    counts = {}
    module = None
    for line in text.splitlines():
        match = STAT_MODULE.match(line)
        if match:
            module = match.group(1)
            continue
        match = STAT_CELLS.match(line)
        if match and module is not None and module not in counts:
            counts[module] = int(match.group(1) or match.group(2))
    if not counts:
        raise SynthesisError("yosys printed no cell count")
    return counts


def synthesise(rtl, folder, top="rxpll_logic"):
    sources = [path for path in sorted(Path(rtl).glob("*.sv")) if path.name != "rxpll_cosim.sv"]
    if not sources:
        raise SynthesisError(f"no RTL under {rtl}")
    libraries = liberty_files(library_folder(), folder)
    every = " ".join(f"-liberty {path}" for path in libraries)
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script = "\n".join([
        # The kit's cells come first, so the clock gate's cell is a known black box
        *(f"read_liberty -lib {path}" for path in libraries),
        f"read_slang -D SYNTHESIS --keep-hierarchy --top {top} " + " ".join(str(path) for path in sources),
        f"synth -top {top} -noabc",
        f"dfflibmap -liberty {libraries[0]} {dont_use}",
        f"abc {every} {dont_use}",
        "opt_clean",
        f"stat {every}",
    ])
    (Path(folder) / "synth.ys").write_text(script + "\n")
    done = subprocess.run(["yosys", "-q", "-l", str(Path(folder) / "synth.log"), "-s", str(Path(folder) / "synth.ys")],
                          capture_output=True, text=True)
    log = Path(folder) / "synth.log"
    if done.returncode != 0 or not log.exists():
        raise SynthesisError(f"yosys failed (exit {done.returncode}): {done.stderr.strip()[-2000:]}")
    return parse_stat(log.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--top", default="rxpll_logic")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(args.folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        try:
            counts = synthesise(args.rtl, folder, args.top)
        except SynthesisError as error:
            print(f"logic_cells: {error}", file=sys.stderr)
            return 1
    width = max(len(name) for name in counts)
    for name, cells in counts.items():
        print(f"{name:<{width}}  {cells:6d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
