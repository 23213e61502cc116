#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from micawave import bench, match, ngspice, steady  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "rfdc_rect.spice"
FOLDER = ROOT / "build" / "time_step"
REFERENCE = 400
CANDIDATES = (200, 100, 55)
CORNERS = ("tt", "ss_cold")
POINTS = ((0.0, 10e3), (-10.0, 100e3))
FIGURES = ("pce_pct", "vout_v", "ripple_pct", "vterm_max_v", "zin_re_ohm", "zin_im_ohm")

# Agreement with T/400, of the figure's value
AGREEMENT = 1e-3
RIPPLE_AGREEMENT = 1e-2

# The budget's first final window, and the slope noise the start sizes that window for
BUDGET_WINDOW = 100
NOISE_ALLOWED = steady.NOISE_AIM * steady.NOISE_SHARE


def disagreeing(reference, figures):
    """Each figure whose relative error against the reference reaches its agreement, with its error."""
    found = []
    for name in FIGURES:
        if name not in reference or name not in figures:
            raise ValueError(f"a run gives no {name}")
        if not reference[name]:
            raise ValueError(f"the reference {name} is zero, so no relative error can be taken")
        error = abs(figures[name] / reference[name] - 1)
        if not error < (RIPPLE_AGREEMENT if name == "ripple_pct" else AGREEMENT):
            found.append((name, error))
    return found


def budget_noise(verdict):
    """The worst slope noise of a settled run, as a share of the bound, taken to a window of BUDGET_WINDOW
    cycles: the standard error of a fitted slope grows as the window to the power -3/2."""
    worst = verdict.worst(verdict.noise)
    if worst is None:
        raise ValueError("the run reports no slope noise")
    return worst.value * (verdict.window / BUDGET_WINDOW) ** 1.5, worst.name


def refusals(reference, figures, verdict):
    """Why a step fails against the reference: a figure that disagrees, a final run that the check
    does not accept from the reference's start values, or slope noise over what the budget allows."""
    reasons = [f"{name} disagrees with T/{REFERENCE}" for name, _ in disagreeing(reference, figures)]
    if not verdict.settled:
        reasons.append("its final run is not accepted")
    noise, _ = budget_noise(verdict)
    if not noise < NOISE_ALLOWED:
        reasons.append(f"slope noise over {NOISE_ALLOWED:g} of the bound at {BUDGET_WINDOW} cycles")
    return reasons


def make_bench(corner, point, steps):
    power, rload = point
    section = match.lookup(match.read(bench.MATCH), power, rload, 900e6).section
    return bench.RfBench(netlist=NETLIST, folder=FOLDER / f"{corner}_{power:g}dbm_{rload:g}ohm_t{steps}",
                         corner=corner, power_dbm=power, rload=rload, lseries=section.lseries,
                         cshunt=section.cshunt, steps_per_cycle=steps, workers=1)


def reference(job):
    corner, point = job
    return job, bench.measure(make_bench(corner, point, REFERENCE))


def candidate(job):
    """The final run of the reference repeated at another step from the same start values, so that
    both carry the same drift still to come and differ by the step alone."""
    corner, point, steps, settled = job
    rf = make_bench(corner, point, steps)
    cycles = settled.verdict.cycles
    final = steady.Job("final", settled.starts, cycles, hold=settled.starts["vout"], release=steady.HOLD_CYCLES)
    waves = rf.simulate([final])[0]
    try:
        verdict = steady.judge(waves.time, waves.values, rf.period, rf.nodes(), settled.verdict.window)
    except steady.WindowError as undecided:
        if undecided.verdict is None:
            raise
        verdict = undecided.verdict
    return (corner, point, steps), (rf.figures(waves, settled.verdict.window), verdict, waves.cpu_seconds)


def main():
    if not NETLIST.is_file():
        print(f"time_step: no netlist {NETLIST}, make extract writes it", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
            references = dict(pool.map(reference, [(corner, point) for corner in CORNERS for point in POINTS]))
            jobs = [(corner, point, steps, references[(corner, point)].settled)
                    for corner in CORNERS for point in POINTS for steps in CANDIDATES]
            results = dict(pool.map(candidate, jobs))
    except (bench.BenchError, ngspice.SpiceError, steady.SteadyStateError, match.MatchError) as error:
        print(f"time_step: {error}", file=sys.stderr)
        return 1

    passing = set(CANDIDATES)
    for corner in CORNERS:
        for point in POINTS:
            tag = f"{corner}_{point[0]:g}dbm_{point[1]:g}ohm"
            settled = references[(corner, point)]
            rows = [(REFERENCE, settled.figures, settled.settled.verdict, settled.settled.cpu_seconds)]
            rows += [(steps,) + results[(corner, point, steps)] for steps in CANDIDATES]
            print(f"{tag}_final_cycles = {settled.settled.verdict.cycles}")
            for steps, figures, verdict, seconds in rows:
                noise, node = budget_noise(verdict)
                print(f"{tag}_t{steps}_cpu_s = {seconds:.2f}")
                print(f"{tag}_t{steps}_settled = {verdict.settled}")
                print(f"{tag}_t{steps}_slope_noise_at_{BUDGET_WINDOW}_cycles = {noise:.3e}  ({node})")
                for name in FIGURES:
                    print(f"{tag}_t{steps}_{name} = {figures[name]:.6g}")
                    if steps != REFERENCE:
                        print(f"{tag}_t{steps}_{name}_error = {abs(figures[name] / settled.figures[name] - 1):.2e}")
                if steps == REFERENCE:
                    continue
                for reason in refusals(settled.figures, figures, verdict):
                    print(f"{tag}_t{steps}: {reason}")
                    passing.discard(steps)
    print(f"largest_passing_step = T/{min(passing)}" if passing else "largest_passing_step = none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
