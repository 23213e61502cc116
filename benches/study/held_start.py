#!/usr/bin/env python3
import argparse
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from micawave import bench, held  # noqa: E402
from micawave.settings import SCHEMATIC  # noqa: E402

CASE = ROOT / "tests" / "cases" / "predict_vs_bench.toml"
FOLDER = ROOT / "build" / "study" / "held_start"
POINTS = ((0.0, 10e3), (-10.0, 100e3))
CORNERS = ("tt", "ss_cold", "ff_hot")
GUESS_ERROR = 0.05  # the start's vout over the settled one, as a prediction would miss it


def one(job):
    """The held start on the first-cut schematic behind the match of the predictor study, from a guess
    GUESS_ERROR over the settled vout of that study."""
    point, settled = job
    rf = bench.RfBench(netlist=SCHEMATIC, folder=FOLDER / f"{point['pav_dbm']:g}dbm_{point['rload_ohm']:g}_{point['corner']}",
                       corner=point["corner"], power_dbm=point["pav_dbm"], rload=point["rload_ohm"],
                       lseries=point["lseries_h"], cshunt=point["cshunt_f"])
    guess = settled["vout_v"] * (1 + GUESS_ERROR)
    try:
        result = held.settle(rf, guess, Path(rf.deck).read_text(), SCHEMATIC, rf.folder, rf.corner_text())
    except held.HeldError as error:
        return point, None, error.history + [f"not settled: {error}"]
    figures = rf.figures(result.waves, result.verdict.window)
    return point, (result, figures), result.history


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="held_start.py")
    parser.add_argument("--workers", type=int, default=3)
    options = parser.parse_args(arguments)
    with open(CASE, "rb") as handle:
        case = tomllib.load(handle)
    jobs = []
    for corner in CORNERS:
        for power, rload in POINTS:
            point = next(p for p in case["point"] if (p["pav_dbm"], p["rload_ohm"], p["corner"]) == (power, rload, corner))
            tt = next(p for p in case["point"] if (p["pav_dbm"], p["rload_ohm"], p["corner"]) == (power, rload, "tt"))
            # every corner runs behind the match of tt, as the study's corner points do
            jobs.append(({**point, "lseries_h": tt["lseries_h"], "cshunt_f": tt["cshunt_f"]}, point))
    status = 0
    with ProcessPoolExecutor(max_workers=options.workers) as pool:
        for point, outcome, history in pool.map(one, jobs):
            name = f"{'m' if point['pav_dbm'] < 0 else 'p'}{abs(point['pav_dbm']):g}dbm_{point['rload_ohm'] / 1e3:g}k_{point['corner']}"
            print("\n".join(f"# {name}: {line}" for line in history))
            if outcome is None:
                print(f"{name}_cycles = none")
                status = 1
                continue
            result, figures = outcome
            print(f"{name}_cycles = {result.cycles_run}")
            print(f"{name}_released_at = {result.released_at}")
            print(f"{name}_vout_v = {figures['vout_v']:.6g}  # study {point['vout_v']:.6g}")
            print(f"{name}_vout_error_pct = {100 * (figures['vout_v'] / point['vout_v'] - 1):.3g}")
            print(f"{name}_pce_error_points = {figures['pce_pct'] - point['pce_pct']:.3g}")
            if result.cycles_run > held.BUDGET_CYCLES:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
