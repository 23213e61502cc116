#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from micawave import ngspice  # noqa: E402

DECK = Path(__file__).with_name("first_cut.sp")


def main():
    jobs = [{"deck": DECK.read_text(), "folder": ROOT / "build" / "first_cut" / corner, "raw": False,
             "files": {"corner.spi": "\n".join(ngspice.corner_lines(corner)) + "\n"}}
            for corner in ngspice.CORNERS]
    try:
        results = ngspice.run_many(jobs)
    except ngspice.SpiceError as error:
        print(f"first_cut: {error}", file=sys.stderr)
        return 1
    for corner, result in zip(ngspice.CORNERS, results):
        if "rg_cy_cycles" not in result.figures:
            print(f"first_cut: the {corner} run printed no rg_cy_cycles, see {result.folder}", file=sys.stderr)
            return 1
        for name, value in result.figures.items():
            print(f"{corner}_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
