#!/usr/bin/env python3
import argparse
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from micawave import bench, held, search  # noqa: E402
from micawave.settings import SCHEMATIC  # noqa: E402

CASE = ROOT / "tests" / "cases" / "predict_vs_bench.toml"
ACCEPTED_CASE = ROOT / "tests" / "cases" / "accepted_vs_bench.toml"
SIZES = ROOT / "benches" / "search.toml"
FOLDER = ROOT / "build" / "study" / "held_start"
UNBIASED_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
POINTS = ((0.0, 10e3), (-10.0, 100e3))
CORNERS = ("tt", "ss_cold", "ff_hot")
GUESS_ERROR = 0.05  # the start's vout over the settled one, as a prediction would miss it


def one(job):
    """The held start behind the match of a point, from a guess GUESS_ERROR over its settled vout."""
    point, settled, options = job
    netlist = Path(options.get("netlist", SCHEMATIC))
    tag = f"{point['pav_dbm']:g}dbm_{point['rload_ohm']:g}_{point['corner']}{options.get('tag', '')}"
    rf = bench.RfBench(netlist=netlist, folder=FOLDER / tag, corner=point["corner"], power_dbm=point["pav_dbm"],
                       rload=point["rload_ohm"], lseries=point["lseries_h"], cshunt=point["cshunt_f"],
                       **options.get("bench", {}))
    guess = settled["vout_v"] * (1 + GUESS_ERROR)
    try:
        result = held.settle(rf, guess, Path(rf.deck).read_text(), netlist, rf.folder, rf.corner_text())
    except held.HeldError as error:
        return point, None, error.history + [f"not settled: {error}"]
    figures = rf.figures(result.waves, result.verdict.window)
    return point, (result, figures), result.history


def first_cut_jobs():
    with open(CASE, "rb") as handle:
        case = tomllib.load(handle)
    jobs = []
    for corner in CORNERS:
        for power, rload in POINTS:
            point = next(p for p in case["point"] if (p["pav_dbm"], p["rload_ohm"], p["corner"]) == (power, rload, corner))
            tt = next(p for p in case["point"] if (p["pav_dbm"], p["rload_ohm"], p["corner"]) == (power, rload, "tt"))
            # every corner runs behind the match of tt, as the study's corner points do
            jobs.append(({**point, "lseries_h": tt["lseries_h"], "cshunt_f": tt["cshunt_f"]}, point, {}))
    return jobs


def accepted_jobs():
    """The accepted design in the two-finger form behind the matches that the predictor sized for it,
    biased at both binding points and unbiased at -10 dBm into 100 kOhm, from its settled figures."""
    design = search.read_sizes(SIZES)
    bias = search.bias_of(design)
    netlist = search.write_netlist(design, SCHEMATIC, FOLDER / "accepted" / "rfdc_rect.spice")
    biased_note = search.slow_note(design, bias.biased(), FOLDER / "accepted" / "biased.md")
    unbiased_note = search.slow_note(design, bias.unbiased, FOLDER / "accepted" / "unbiased.md")
    with open(ACCEPTED_CASE, "rb") as handle:
        case = tomllib.load(handle)
    rows = {row["corner"]: row for row in case["corner"]}
    jobs = []
    for corner in CORNERS:
        row = rows[corner]
        for way, (power, rload), match, vout in (("objective", search.OBJECTIVE_POINT, case["objective_match"],
                                                  row["settled_objective_vout_v"]),
                                                 ("constraint", search.CONSTRAINT_POINT, case["constraint_match"],
                                                  row["settled_vout_v"])):
            levels, resistances = bias.levels[corner], bias.resistances[corner]
            point = {"corner": corner, "pav_dbm": power, "rload_ohm": rload, "lseries_h": match[0],
                     "cshunt_f": match[1], "vout_v": vout,
                     "pce_pct": row["settled_pce_pct"] if way == "objective" else 100 * vout ** 2 / rload / 1e-4}
            jobs.append((point, point, {"netlist": netlist, "tag": f"_accepted_{way}", "bench": dict(
                bias_n=levels[0], bias_p=levels[1], replica_n=resistances[0], replica_p=resistances[1],
                note=biased_note)}))
    for corner in UNBIASED_CORNERS:
        vout = rows.get(corner, {}).get("settled_unbiased_vout_v")
        if vout is None:
            vout = _unbiased_confirmed(corner)
        power, rload = search.CONSTRAINT_POINT
        match = case["constraint_match"]
        point = {"corner": corner, "pav_dbm": power, "rload_ohm": rload, "lseries_h": match[0], "cshunt_f": match[1],
                 "vout_v": vout, "pce_pct": 100 * vout ** 2 / rload / 1e-4}
        jobs.append((point, point, {"netlist": netlist, "tag": "_accepted_unbiased", "bench": dict(
            bias_n=0.0, bias_p=0.0, replica_n=bias.unbiased[corner][0], replica_p=bias.unbiased[corner][1],
            note=unbiased_note)}))
    return jobs


def _unbiased_confirmed(corner):
    """The unbiased vout of the search's confirmation at a corner that the accepted case does not hold."""
    with open(SIZES, "rb") as handle:
        return tomllib.load(handle)["confirmed"][f"unbiased_vout_v_{corner}"]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="held_start.py")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--accepted", action="store_true", help="the accepted design of benches/search.toml")
    options = parser.parse_args(arguments)
    jobs = accepted_jobs() if options.accepted else first_cut_jobs()
    status = 0
    with ProcessPoolExecutor(max_workers=options.workers) as pool:
        for (point, outcome, history), (_, _, extra) in zip(pool.map(one, jobs), jobs):
            name = (f"{'m' if point['pav_dbm'] < 0 else 'p'}{abs(point['pav_dbm']):g}dbm_{point['rload_ohm'] / 1e3:g}k_"
                    f"{point['corner']}{extra.get('tag', '')}")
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
