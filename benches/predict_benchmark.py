#!/usr/bin/env python3
import os

# One thread for the predictor's linear algebra, as for every ngspice run
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import resource  # noqa: E402
import statistics  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "study"))

from micawave import bench, instances, predict, tables  # noqa: E402
from predict_vs_bench import FOLDER, bench_of, label, read_case  # noqa: E402

POINTS = ((0.0, 10e3), (-10.0, 100e3))
CORNER = "tt"
REPEATS = 3
GOAL = 50
FLOOR = 20


def cpu():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def predicted(rf):
    """CPU of one prediction with the passive instances read again in ngspice, the tables and the
    network of each device in memory, as a trial of the search keeps them for every design of one
    finger width."""
    predict._read.cache_clear()
    start = cpu()
    predict.predict(rf)
    return cpu() - start


def network_reading(corner, fingers):
    """CPU of reading the network of both devices once, which the timed points do not include."""
    instances._read.cache_clear()
    start = cpu()
    for kind, finger in fingers.items():
        instances.read(kind, corner, finger)
    return cpu() - start


def settled(rf, repeat):
    rf.folder = FOLDER / "benchmark" / f"{label(rf.power_dbm, rf.rload)}_{repeat}"
    rf.workers = 1
    rf.start_floor = 0.0
    return bench.measure(rf).settled.cpu_seconds


def main():
    case = read_case()
    for device in ("nmos", "pmos"):
        tables.load(device, CORNER)
    fingers = {kind: unit.width / unit.fingers for kind, unit in tables.UNITS.items()}
    print(f"network_reading_cpu_s = {statistics.median(network_reading(CORNER, fingers) for _ in range(REPEATS)):.3g}")
    status = 0
    for power, rload in POINTS:
        point = next(p for p in case["point"] if (p["pav_dbm"], p["rload_ohm"], p["corner"]) == (power, rload, CORNER))
        name = label(power, rload)
        predict_cpu = statistics.median(predicted(bench_of(point, case)) for _ in range(REPEATS))
        spice_cpu = statistics.median(settled(bench_of(point, case), repeat) for repeat in range(REPEATS))
        ratio = spice_cpu / predict_cpu
        print(f"{name}_predict_cpu_s = {predict_cpu:.3g}")
        print(f"{name}_ngspice_cpu_s = {spice_cpu:.3g}")
        print(f"{name}_ratio = {ratio:.3g}")
        if ratio < FLOOR:
            print(f"{name}: the ratio is under {FLOOR}, unmet against the goal of {GOAL}")
            status = 1
        elif ratio < GOAL:
            print(f"{name}: the ratio misses the goal of {GOAL}")
    return status


if __name__ == "__main__":
    sys.exit(main())
