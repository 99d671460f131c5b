"""Open-loop phase noise by source from the noise.json that a noise run leaves, as a small PNG."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rxpll.noise.__main__ import open_loop_plot  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measured", type=Path, help="noise.json of one corner")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args()
    measured = json.loads(arguments.measured.read_text())
    open_loop_plot(measured, arguments.png)


if __name__ == "__main__":
    main()
