#!/usr/bin/env python3
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^\s*cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
RUN = re.compile(r"^(?P<corner>[a-z_]+?)_(?P<point>(freq|vdc)_.*?)(_sample_(?P<sample>\d+))?$")

# Runs that the locked rows imply once rfdc_top exists
LOCKED_RUNS = {"rf": 115, "psrr": 135, "startup": 180, "bias": 45}
CORES = 2
LIMIT_MINUTES = 60
# One cycle of the extracted rfdc_top against one of the extracted rfdc_rect, an assumption
# until rfdc_top is drawn
TOP_FACTORS = (1.0, 2.0)


def read_runs(folder, bench):
    """(corner, point, sample) to the CPU seconds that each run of a bench printed."""
    runs = {}
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise SystemExit(f"ci_times: no runs of bench {bench} under {base}")
    for log in sorted(base.glob("*/command.log")):
        name = log.parent.name
        found = RUN.match(name)
        if found is None:
            raise SystemExit(f"ci_times: cannot read the run folder name {name}")
        figures = FIGURE.findall(log.read_text(errors="replace"))
        if len(figures) != 1:
            raise SystemExit(f"ci_times: {log} prints cpu_s {len(figures)} times, once is read")
        runs[(found["corner"], found["point"], found["sample"])] = float(figures[0])
    if not runs:
        raise SystemExit(f"ci_times: no command.log of bench {bench} under {base}")
    return runs


def main(arguments):
    if len(arguments) != 3:
        print("usage: ci_times.py build/signoff/NAME RF_BENCH PSRR_BENCH", file=sys.stderr)
        return 2
    folder = arguments[0]
    medians = {}
    for kind, bench in zip(("rf", "psrr"), arguments[1:]):
        runs = read_runs(folder, bench)
        groups = defaultdict(list)
        for (corner, point, sample), seconds in runs.items():
            groups[(corner, point, sample is not None)].append(seconds)
        print(f"| {kind} run | Corner | Runs | Median CPU (s) | Largest CPU (s) |")
        print("|---|---|---|---|---|")
        for (corner, point, sampled), values in sorted(groups.items()):
            label = point + (" (mismatch)" if sampled else "")
            print(f"| {label} | {corner} | {len(values)} | {statistics.median(values):.2f} | {max(values):.2f} |")
        total = sum(runs.values())
        medians[kind] = statistics.median(runs.values())
        print(f"{kind}_runs = {len(runs)}")
        print(f"{kind}_cpu_total_s = {total:.1f}")
        print(f"{kind}_cpu_median_s = {medians[kind]:.2f}")
        print()

    for factor in TOP_FACTORS:
        seconds = LOCKED_RUNS["rf"] * medians["rf"] * factor + LOCKED_RUNS["psrr"] * medians["psrr"]
        minutes = seconds / CORES / 60
        print(f"projected_rf_psrr_minutes_on_{CORES}_cores_top_factor_{factor:g} = {minutes:.1f}")
        print(f"left_for_startup_bias_extraction_faults_minutes_top_factor_{factor:g} = "
              f"{LIMIT_MINUTES - minutes:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
