#!/usr/bin/env python3
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from micawave import bench, match, ngspice, steady  # noqa: E402

FOLDER = ROOT / "build" / "steady_benchmark"
NETLIST = ROOT / "build" / "extracted" / "rfdc_rect.spice"
POINTS = ((0.0, 10e3), (-10.0, 100e3))
REPEATS = 3
READ_CYCLES = 100  # each way's figures come from its last 100 cycles
PLAIN_START_V = 0.05
PLAIN_WINDOW = 100
PLAIN_LIMIT = 8000
FIXED_CYCLES = 2000
REQUIRED_RATIO = 5
AGREEMENT_PCT = 0.2
COMPARED = ("pce_pct", "vout_v", "zin_re_ohm", "zin_im_ohm")


def make_bench(point, folder):
    power, rload = point
    section = match.lookup(match.read(bench.MATCH), power, rload, 900e6).section
    return bench.RfBench(netlist=NETLIST, folder=folder, power_dbm=power, rload=rload, lseries=section.lseries,
                         cshunt=section.cshunt, workers=1)


def tag(point):
    return f"{point[0]:g}dbm_{point[1]:g}ohm"


# THE THREE WAYS

def accelerated(point, repeat):
    rf = make_bench(point, FOLDER / tag(point) / f"accelerated{repeat}")
    result = bench.measure(rf)
    return result.settled.cpu_seconds, result.settled.cycles_run, result.figures


def plain(point, repeat, cycles):
    rf = make_bench(point, FOLDER / tag(point) / f"plain{repeat}")
    waves = rf.simulate([steady.Job("run", {"vout": PLAIN_START_V}, cycles)])[0]
    return waves, rf


def plain_search(point):
    """Cycles at the end of the first 100-cycle window of the plain transient that the check accepts."""
    waves, rf = plain(point, "_search", PLAIN_LIMIT)
    return steady.first_accepted(waves.time, waves.values, rf.period, rf.nodes(), PLAIN_WINDOW)


def plain_timed(point, repeat, cycles):
    waves, rf = plain(point, repeat, cycles)
    return waves.cpu_seconds, cycles, rf.figures(waves, READ_CYCLES)


def fixed(point, repeat):
    rf = make_bench(point, FOLDER / tag(point) / f"fixed{repeat}")
    waves = rf.simulate([steady.Job("run", {"vout": 0.0}, FIXED_CYCLES)])[0]
    return waves.cpu_seconds, FIXED_CYCLES, rf.figures(waves, READ_CYCLES)


# REPORT

def report(point, ways):
    name = tag(point)
    medians = {}
    for way, runs in ways.items():
        if runs is None:
            print(f"{name}_{way}_accepted = False  (no window within {PLAIN_LIMIT} cycles, the plain run failed)")
            continue
        seconds = [run[0] for run in runs]
        medians[way] = statistics.median(seconds)
        print(f"{name}_{way}_cycles = {runs[0][1]}")
        print(f"{name}_{way}_cpu_s = {medians[way]:.3f}  (median of {', '.join(f'{value:.3f}' for value in seconds)})")
        for figure, value in runs[0][2].items():
            print(f"{name}_{way}_{figure} = {value:.6g}")

    reference = ways["accelerated"][0][2]
    agreeing = True
    for way in ("plain", "fixed"):
        if ways[way] is None:
            continue
        print(f"{name}_{way}_cpu_ratio = {medians[way] / medians['accelerated']:.2f}")
        print(f"{name}_{way}_cycle_ratio = {ways[way][0][1] / ways['accelerated'][0][1]:.2f}")
        for figure in COMPARED:
            difference = 100 * (ways[way][0][2][figure] / reference[figure] - 1)
            print(f"{name}_{way}_{figure}_difference_pct = {difference:+.3f}")
            agreeing = agreeing and abs(difference) <= AGREEMENT_PCT
    ratio = medians["plain"] / medians["accelerated"] if "plain" in medians else 0.0
    print(f"{name}_ratio_met = {ratio >= REQUIRED_RATIO}  (plain against accelerated, at least {REQUIRED_RATIO})")
    print(f"{name}_figures_agree = {agreeing}  (within {AGREEMENT_PCT} %)")


def main():
    if not NETLIST.is_file():
        print(f"steady_benchmark: no netlist {NETLIST}, make extract writes it", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
            searches = {point: pool.submit(plain_search, point) for point in POINTS}
            accelerated_runs = {point: [pool.submit(accelerated, point, repeat) for repeat in range(REPEATS)]
                                for point in POINTS}
            fixed_runs = {point: [pool.submit(fixed, point, repeat) for repeat in range(REPEATS)] for point in POINTS}
            accepted = {point: future.result() for point, future in searches.items()}
            plain_runs = {point: [pool.submit(plain_timed, point, repeat, accepted[point]) for repeat in range(REPEATS)]
                          for point in POINTS if accepted[point] is not None}
            ways = {point: {"accelerated": [future.result() for future in accelerated_runs[point]],
                            "plain": ([future.result() for future in plain_runs[point]]
                                      if point in plain_runs else None),
                            "fixed": [future.result() for future in fixed_runs[point]]}
                    for point in POINTS}
    except (bench.BenchError, ngspice.SpiceError, steady.SteadyStateError, match.MatchError) as error:
        print(f"steady_benchmark: {error}", file=sys.stderr)
        return 1

    print("corner = tt")
    print(f"steps_per_cycle = {bench.STEPS_PER_CYCLE}")
    print(f"workers = {ngspice.workers()}")
    for point in POINTS:
        report(point, ways[point])
    return 0


if __name__ == "__main__":
    sys.exit(main())
