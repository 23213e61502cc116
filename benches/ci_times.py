#!/usr/bin/env python3
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^\s*cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
CYCLES = re.compile(r"^cycles[ \t]*=[ \t]*(.*?)[ \t]*$", re.MULTILINE)
RUN = re.compile(r"^(?P<corner>[a-z_]+?)_(?P<point>(freq|vdc)_.*?)(_sample_(?P<sample>\d+))?$")

# Final runs of the steady-state check
HISTORY = "steady-state check: "
FINAL_RUN = HISTORY + "final run"
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
FINAL = re.compile(
    rf"^{FINAL_RUN} of (?P<cycles>\d+) cycles, window \d+: "
    rf"(?:accepted|(?P<outcome>refused for drift|refused for harmonic change|undecided for noise), "
    rf"\S+ \S+ at {NUMBER} against {NUMBER}) \({NUMBER} s of CPU\)$")
OUTCOMES = {None: "accepted", "refused for drift": "drift", "refused for harmonic change": "harmonic",
            "undecided for noise": "noise"}

# Runs that the locked rows imply once rfdc_top exists
LOCKED_RUNS = {"rf": 115, "psrr": 135, "startup": 180, "bias": 45}
NEIGHBOUR_RUNS = 5  # one row at five corners
CORES = 2
LIMIT_MINUTES = 60
# One cycle of the extracted rfdc_top against one of the extracted rfdc_rect, an assumption
# until rfdc_top is drawn
TOP_FACTORS = (1.0, 2.0)

# Cycles of a run
BUDGET_CYCLES = 480
MEDIAN_AIM_CYCLES = 300
NEIGHBOUR_WINDOW_CYCLES = 720


# READING

def run_logs(folder, bench):
    """(corner, point, sample), the command.log and its text, for each run of a bench."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise SystemExit(f"ci_times: no runs of bench {bench} under {base}")
    logs = sorted(base.glob("*/command.log"))
    if not logs:
        raise SystemExit(f"ci_times: no command.log of bench {bench} under {base}")
    for log in logs:
        name = log.parent.name
        found = RUN.match(name)
        if found is None:
            raise SystemExit(f"ci_times: cannot read the run folder name {name}")
        yield (found["corner"], found["point"], found["sample"]), log, log.read_text(errors="replace")


def cpu_seconds(log, text):
    figures = FIGURE.findall(text)
    if len(figures) != 1:
        raise SystemExit(f"ci_times: {log} prints cpu_s {len(figures)} times, once is read")
    return float(figures[0])


def read_runs(folder, bench):
    """(corner, point, sample) to the CPU seconds that each run of a bench printed."""
    return {key: cpu_seconds(log, text) for key, log, text in run_logs(folder, bench)}


def read_rf_runs(folder, bench):
    """(corner, point, sample) to the CPU seconds, cycles and final runs of each rf run."""
    runs = {}
    for key, log, text in run_logs(folder, bench):
        seconds = cpu_seconds(log, text)

        figures = CYCLES.findall(text)
        if len(figures) != 1 or not figures[0].isdigit():
            raise SystemExit(f"ci_times: {log} prints cycles {len(figures)} times, once as a whole number is read")
        cycles = int(figures[0])

        finals = []
        for line in text.splitlines():
            if not line.startswith(FINAL_RUN):
                continue
            found = FINAL.match(line.rstrip())
            if found is None:
                raise SystemExit(f"ci_times: {log} has a final run that cannot be read: {line.strip()}")
            finals.append((int(found["cycles"]), OUTCOMES[found["outcome"]]))
        if not finals:
            raise SystemExit(f"ci_times: {log} prints no final run of the steady-state check")

        runs[key] = (seconds, cycles, finals)
    return runs


# PROJECTION

def projected_minutes(cycles, cpu_per_cycle_s, psrr_run_s, factor):
    """Minutes on CORES cores of the rf, neighbour and psrr runs of rfdc_top."""
    rf_cycles = LOCKED_RUNS["rf"] * cycles + NEIGHBOUR_RUNS * (cycles + NEIGHBOUR_WINDOW_CYCLES)
    seconds = rf_cycles * cpu_per_cycle_s * factor + LOCKED_RUNS["psrr"] * psrr_run_s
    return seconds / CORES / 60


# REPORT

def label(point, sample):
    return point if sample is None else f"{point} (sample {sample})"


def in_order(item):
    corner, point, sample = item[0]
    return corner, point, int(sample or -1)


def report_rf(runs):
    print("| rf run | Corner | Cycles | CPU (s) | CPU per cycle (ms) | Final runs |")
    print("|---|---|---|---|---|---|")
    for (corner, point, sample), (seconds, cycles, finals) in sorted(runs.items(), key=in_order):
        history = ", ".join(f"{length} {outcome}" for length, outcome in finals)
        print(f"| {label(point, sample)} | {corner} | {cycles} | {seconds:.2f} | "
              f"{1000 * seconds / cycles:.1f} | {history} |")

    seconds = [run[0] for run in runs.values()]
    cycles = [run[1] for run in runs.values()]
    per_cycle = statistics.median(run[0] / run[1] for run in runs.values())
    median_cycles = statistics.median(cycles)
    over_budget = sum(1 for count in cycles if count > BUDGET_CYCLES)
    print(f"rf_runs = {len(runs)}")
    print(f"rf_cpu_total_s = {sum(seconds):.1f}")
    print(f"rf_cpu_median_s = {statistics.median(seconds):.2f}")
    print(f"rf_cpu_per_cycle_median_ms = {1000 * per_cycle:.2f}")
    print(f"rf_cycles_median = {median_cycles:g}")
    print(f"rf_cycles_largest = {max(cycles)}")
    print(f"rf_runs_over_budget = {over_budget}")
    print(f"rf_cycles_median_met = {median_cycles <= MEDIAN_AIM_CYCLES}")
    print(f"rf_cycles_budget_met = {over_budget == 0}")
    print()
    return per_cycle, median_cycles


def report_psrr(runs):
    groups = defaultdict(list)
    for (corner, point, sample), seconds in runs.items():
        groups[(corner, point, sample is not None)].append(seconds)
    print("| psrr run | Corner | Runs | Median CPU (s) | Largest CPU (s) |")
    print("|---|---|---|---|---|")
    for (corner, point, sampled), values in sorted(groups.items()):
        name = point + (" (mismatch)" if sampled else "")
        print(f"| {name} | {corner} | {len(values)} | {statistics.median(values):.2f} | {max(values):.2f} |")
    median = statistics.median(runs.values())
    print(f"psrr_runs = {len(runs)}")
    print(f"psrr_cpu_total_s = {sum(runs.values()):.1f}")
    print(f"psrr_cpu_median_s = {median:.2f}")
    print()
    return median


def measured_costs(texts):
    """NAME=MS pairs, each the measured CPU time of a cycle of another cell, in ms."""
    costs = {}
    for text in texts:
        name, _, value = text.partition("=")
        try:
            milliseconds = float(value)
        except ValueError:
            raise SystemExit(f"ci_times: --cycle-ms {text!r} is not NAME=MS") from None
        if not name or not milliseconds > 0 or milliseconds == float("inf"):
            raise SystemExit(f"ci_times: --cycle-ms {text!r} is not NAME=MS with a positive cost")
        costs[name] = milliseconds
    return costs


def main(arguments):
    costs = []
    while "--cycle-ms" in arguments:
        at = arguments.index("--cycle-ms")
        if at + 1 >= len(arguments):
            raise SystemExit("ci_times: --cycle-ms needs NAME=MS")
        costs.append(arguments[at + 1])
        arguments = arguments[:at] + arguments[at + 2:]
    others = measured_costs(costs)
    if len(arguments) != 3:
        print("usage: ci_times.py build/signoff/NAME RF_BENCH PSRR_BENCH [--cycle-ms NAME=MS ...]", file=sys.stderr)
        return 2
    folder, rf_bench, psrr_bench = arguments
    rf_runs = read_rf_runs(folder, rf_bench)
    psrr_runs = read_runs(folder, psrr_bench)

    per_cycle, median_cycles = report_rf(rf_runs)
    psrr_median = report_psrr(psrr_runs)

    # Counts of rfdc_top
    print(f"projected_rf_runs = {LOCKED_RUNS['rf']}")
    print(f"projected_rf_cycles_per_run = {BUDGET_CYCLES}")
    print(f"projected_neighbour_runs = {NEIGHBOUR_RUNS}")
    print(f"projected_neighbour_cycles_per_run = {BUDGET_CYCLES + NEIGHBOUR_WINDOW_CYCLES}")
    print(f"projected_psrr_runs = {LOCKED_RUNS['psrr']}")
    print(f"not_counted_startup_runs = {LOCKED_RUNS['startup']}")
    print(f"not_counted_bias_runs = {LOCKED_RUNS['bias']}")

    for factor in TOP_FACTORS:
        for cycles, at in ((BUDGET_CYCLES, ""), (median_cycles, "_at_median_cycles")):
            minutes = projected_minutes(cycles, per_cycle, psrr_median, factor)
            print(f"projected_rf_psrr_neighbour_minutes_on_{CORES}_cores{at}_top_factor_{factor:g} = {minutes:.1f}")
            print(f"left_for_startup_bias_extraction_faults_minutes{at}_top_factor_{factor:g} = "
                  f"{LIMIT_MINUTES - minutes:.1f}")

    # The same counts at the measured cost of a cycle of another cell, one core a run
    for name, milliseconds in others.items():
        for factor in TOP_FACTORS:
            minutes = projected_minutes(BUDGET_CYCLES, milliseconds / 1000, psrr_median, factor)
            print(f"projected_rf_psrr_neighbour_minutes_on_{CORES}_cores_{name}_top_factor_{factor:g} = {minutes:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
