#!/usr/bin/env python3
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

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
COMPARED = ("pce_pct", "vout_v", "zin_re_ohm", "zin_im_ohm")

# The plain run carried on until its remaining drift is under a tenth of the bound
REFERENCE_SHARE = 0.1
REFERENCE_LIMIT = 16000


@dataclass
class Reference:
    noise: steady.Figure | None = None  # worst slope noise of the first accepted plain window
    window: int | None = None
    cycles: int | None = None  # end of the first window accepted at REFERENCE_SHARE
    figures: dict = field(default_factory=dict)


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


# REFERENCE

def cut(waves, cycles, period):
    """The waves up to the end of a cycle, with one point past it, as first_accepted slices them."""
    time = np.asarray(waves.time, dtype=float)
    high = int(np.searchsorted(time, cycles * period)) + 1
    return steady.Waves(time[:high], {name: np.asarray(values)[:high] for name, values in waves.values.items()},
                        waves.cpu_seconds)


def reference_window(verdict):
    """Cycles of the reference window, from the slope noise of the first accepted plain window."""
    if not verdict.noise:
        raise ValueError("the plain window reports no slope noise")
    for figure in verdict.noise:
        if not (isinstance(figure.value, (int, float)) and math.isfinite(figure.value) and figure.value >= 0):
            raise ValueError(f"the slope noise of {figure.name} reads {figure.value!r}")
    worst = verdict.worst(verdict.noise)

    # The noise limit shrinks with the share of the bound, and the standard error of a fitted
    # slope falls as the window to the power -3/2, so the window grows as the worst noise over
    # its aim to the power 2/3. The aim is NOISE_AIM of the limit, as for the first final window
    # of the start, so that later windows with a little more noise are still decided.
    aim = REFERENCE_SHARE * steady.NOISE_AIM * steady.NOISE_SHARE
    return max(PLAIN_WINDOW, math.ceil(verdict.window * (worst.value / aim) ** (2 / 3)))


def reference_run(point):
    """The plain run carried on to its first window accepted at REFERENCE_SHARE of the drift bound,
    with its figures over the READ_CYCLES that end there."""
    waves, rf = plain(point, "_reference", REFERENCE_LIMIT)
    nodes = rf.nodes()
    found = Reference()
    end = steady.first_accepted(waves.time, waves.values, rf.period, nodes, PLAIN_WINDOW)
    if end is None:
        return found

    head = cut(waves, end, rf.period)
    verdict = steady.judge(head.time, head.values, rf.period, nodes, PLAIN_WINDOW)
    found.noise = verdict.worst(verdict.noise)
    found.window = reference_window(verdict)
    found.cycles = steady.first_accepted(waves.time, waves.values, rf.period, nodes, found.window,
                                         share=REFERENCE_SHARE)
    if found.cycles is not None:
        found.figures = rf.figures(cut(waves, found.cycles, rf.period), READ_CYCLES)
    return found


# REPORT

def errors(reference, figures):
    """Signed relative error of each compared figure against the reference."""
    found = {}
    for name in COMPARED:
        for label, values in (("reference", reference), ("run", figures)):
            if name not in values:
                raise ValueError(f"the {label} gives no {name}")
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"the {label} gives {value!r} for {name}")
        if reference[name] == 0:
            raise ValueError(f"the reference {name} is zero, so no relative error can be taken")
        found[name] = figures[name] / reference[name] - 1
    return found


def against_reference(reference, figures):
    """Each compared figure that lies further than DRIFT_LIMIT from the reference, with its signed error."""
    return [(name, error) for name, error in errors(reference, figures).items()
            if not abs(error) <= steady.DRIFT_LIMIT]


def report(point, ways, reference):
    """Print the lines of one point and return whether the accelerated way agrees with the reference."""
    name = tag(point)
    if reference.noise is None:
        print(f"{name}_reference_accepted = False  (no {PLAIN_WINDOW}-cycle window accepted within "
              f"{REFERENCE_LIMIT} cycles)")
    else:
        print(f"{name}_reference_window_cycles = {reference.window}  (slope noise {reference.noise.value:.3e} "
              f"of the bound over {PLAIN_WINDOW} cycles, {reference.noise.name})")
        if reference.cycles is None:
            print(f"{name}_reference_accepted = False  (no {reference.window}-cycle window accepted at "
                  f"{REFERENCE_SHARE:g} of the drift bound within {REFERENCE_LIMIT} cycles)")
        else:
            print(f"{name}_reference_cycles = {reference.cycles}")
            for figure, value in reference.figures.items():
                print(f"{name}_reference_{figure} = {value:.6g}")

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
        if reference.figures:
            for figure, error in errors(reference.figures, runs[0][2]).items():
                print(f"{name}_{way}_{figure}_error_pct = {100 * error:+.3f}")

    for way in ("plain", "fixed"):
        if ways[way] is None:
            continue
        print(f"{name}_{way}_cpu_ratio = {medians[way] / medians['accelerated']:.2f}")
        print(f"{name}_{way}_cycle_ratio = {ways[way][0][1] / ways['accelerated'][0][1]:.2f}")
    ratio = medians["plain"] / medians["accelerated"] if "plain" in medians else 0.0
    print(f"{name}_ratio_met = {ratio >= REQUIRED_RATIO}  (plain against accelerated, at least {REQUIRED_RATIO})")

    bound = f"{100 * steady.DRIFT_LIMIT:g} %"
    if not reference.figures:
        print(f"{name}_accelerated_agrees = False  (no reference to judge it against)")
        return False
    outside = against_reference(reference.figures, ways["accelerated"][0][2])
    if outside:
        missed = ", ".join(f"{figure} {100 * error:+.3f} %" for figure, error in outside)
        print(f"{name}_accelerated_agrees = False  ({missed}, against {bound} of the reference)")
        return False
    print(f"{name}_accelerated_agrees = True  (every compared figure within {bound} of the reference)")
    return True


def main():
    if not NETLIST.is_file():
        print(f"steady_benchmark: no netlist {NETLIST}, make extract writes it", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
            references = {point: pool.submit(reference_run, point) for point in POINTS}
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
            references = {point: future.result() for point, future in references.items()}
    except (bench.BenchError, ngspice.SpiceError, steady.SteadyStateError, match.MatchError) as error:
        print(f"steady_benchmark: {error}", file=sys.stderr)
        return 1

    print("corner = tt")
    print(f"steps_per_cycle = {bench.STEPS_PER_CYCLE}")
    print(f"workers = {ngspice.workers()}")
    agreeing = [report(point, ways[point], references[point]) for point in POINTS]
    return 0 if all(agreeing) else 1


if __name__ == "__main__":
    sys.exit(main())
