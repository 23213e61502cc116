#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import settle_grid as grid  # noqa: E402
from micawave import bench, steady  # noqa: E402

# the slow-node table scaled to this design, as the grid scales it
DESIGN = next(design for design in grid.designs() if design.name == "cy55f_w1_b0.8")

FOLDER = ROOT / "build" / "study" / "settle_cases"
SCHEMATIC = ROOT / "build" / "netlist" / "rfdc_rect.spice"
CY_SIDE = 6e-6  # one cap_cmim unit of about 55 fF on every gate
BIAS = 0.8
MATCH = {"lseries": 75.31e-9, "cshunt": 170.1e-15}

# corner, guess (V), its stated error: the prediction and the fallback of the pce_0dbm row
CASES = (("tt", 1.332, 0.10), ("tt", None, bench.FALLBACK_ERROR), ("ss_cold", None, bench.FALLBACK_ERROR))


def small_cy_netlist():
    """The schematic netlist with every Cy drawn as one CY_SIDE square unit."""
    text = SCHEMATIC.read_text()
    lines = []
    for line in text.splitlines():
        if line.split() and line.split()[0] in ("XCyp1", "XCyn1", "XCyp2", "XCyn2"):
            words = line.split()
            line = " ".join(words[:4] + [f"w={CY_SIDE:g}", f"l={CY_SIDE:g}", "m=1"])
        lines.append(line)
    path = FOLDER / "rfdc_rect_cy6u.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    grid.write_slow_note(DESIGN, path.with_suffix(".md"))
    return path


def run(case, netlist):
    corner, guess, error = case
    way = "prediction" if guess is not None else "fallback"
    rf = bench.RfBench(netlist=netlist, folder=FOLDER / f"{corner}_{way}", corner=corner, power_dbm=-10.0,
                       rload=100e3, lseries=MATCH["lseries"], cshunt=MATCH["cshunt"], bias_n=BIAS, bias_p=BIAS,
                       workers=2, note=netlist.with_suffix(".md"))
    try:
        result = bench.measure(rf, guess, error=error)
    except steady.SteadyStateError as failure:
        return corner, way, list(failure.history) + [f"not settled: {failure}"]
    return corner, way, bench.describe(result.settled) + result.lines()


def main():
    netlist = small_cy_netlist()
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        outcomes = list(pool.map(lambda case: run(case, netlist), CASES))
    for corner, way, lines in outcomes:
        print(f"== {corner}, guess from the {way}")
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main())
