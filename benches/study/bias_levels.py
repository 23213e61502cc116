#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from micawave import bench, match, ngspice, steady  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "rfdc_rect.spice"
LEVELS = (0.0, 0.2, 0.3, 0.4, 0.5)
POINTS = ((0.0, 10e3), (-10.0, 100e3))
CORNERS = ("tt", "ss_cold", "ff_hot")


def one(job):
    level, (power, rload) = job
    section = match.lookup(match.read(bench.MATCH), power, rload, 900e6).section
    rf = bench.RfBench(netlist=NETLIST, folder=ROOT / "build" / "study" / "bias" / f"{level:g}v_{power:g}dbm",
                       power_dbm=power, rload=rload, lseries=section.lseries, cshunt=section.cshunt,
                       bias_n=level, bias_p=level, workers=1)
    try:
        result = bench.measure(rf)
    except steady.SteadyStateError as error:
        return job, None, str(error)
    return job, result.figures, ""


def replica_levels():
    deck = (Path(__file__).with_name("replica_levels.sp")).read_text()
    runs = [{"deck": deck, "folder": ROOT / "build" / "study" / "replica_levels" / corner, "raw": False,
             "files": {"corner.spi": "\n".join(ngspice.corner_lines(corner)) + "\n"}} for corner in CORNERS]
    for corner, result in zip(CORNERS, ngspice.run_many(runs)):
        for name in ("replica_vgs_n_v", "replica_vgs_p_v"):
            if name not in result.figures:
                raise ngspice.SpiceError(f"the {corner} run printed no {name}, see {result.folder}")
            print(f"{corner}_{name} = {result.figures[name]:.4g}")


def main():
    replica_levels()
    jobs = [(level, point) for point in POINTS for level in LEVELS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        for (level, (power, rload)), figures, error in pool.map(one, jobs):
            tag = f"bias_{level:g}v_{power:g}dbm"
            if figures is None:
                print(f"{tag}: {error}")
                continue
            print(f"{tag}_pce_pct = {figures['pce_pct']:.4g}")
            print(f"{tag}_vout_v = {figures['vout_v']:.4g}")
            print(f"{tag}_vterm_max_v = {figures['vterm_max_v']:.4g}")


if __name__ == "__main__":
    sys.exit(main())
