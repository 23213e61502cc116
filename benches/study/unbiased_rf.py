#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from micawave import bench, match, ngspice, steady  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "rfdc_rect.spice"
CORNERS = ("tt", "ss_cold")
POWER_DBM, RLOAD = -10.0, 100e3
START_VOLTAGE = 1.0  # of the reference
MARGIN = 1.1


def one(corner):
    section = match.lookup(match.read(bench.MATCH), POWER_DBM, RLOAD, 900e6).section
    rf = bench.RfBench(netlist=NETLIST, folder=ROOT / "build" / "study" / "unbiased_rf" / corner, corner=corner,
                       power_dbm=POWER_DBM, rload=RLOAD, lseries=section.lseries, cshunt=section.cshunt,
                       bias_n=0.0, bias_p=0.0, workers=2)
    return corner, bench.measure(rf)


def main():
    if not NETLIST.is_file():
        print(f"unbiased_rf: no netlist {NETLIST}, make extract writes it", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            results = list(pool.map(one, CORNERS))
    except (bench.BenchError, ngspice.SpiceError, steady.SteadyStateError, match.MatchError) as error:
        print(f"unbiased_rf: {error}", file=sys.stderr)
        return 1
    for corner, result in results:
        vout = result.figures["vout_v"]
        print(f"{corner}_unbiased_vout_v = {vout:.5g}")
        print(f"{corner}_unbiased_pce_pct = {result.figures['pce_pct']:.4g}")
        print(f"{corner}_unbiased_cycles = {result.settled.cycles_run}")
        print(f"{corner}_unbiased_above_start_with_margin = {vout >= MARGIN * START_VOLTAGE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
