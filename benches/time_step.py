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
AGREEMENT = 1e-3  # of the figure at T/400
POINTS = ((0.0, 10e3), (-10.0, 100e3))
FIGURES = ("pce_pct", "vout_v", "ripple_pct", "vterm_max_v", "zin_re_ohm", "zin_im_ohm")


def disagreeing(reference, figures):
    """Each figure whose relative error against the reference reaches AGREEMENT, with its error."""
    found = []
    for name in FIGURES:
        if name not in reference or name not in figures:
            raise ValueError(f"a run gives no {name}")
        if not reference[name]:
            raise ValueError(f"the reference {name} is zero, so no relative error can be taken")
        error = abs(figures[name] / reference[name] - 1)
        if not error < AGREEMENT:
            found.append((name, error))
    return found


def one(job):
    (power, rload), steps = job
    section = match.lookup(match.read(bench.MATCH), power, rload, 900e6).section
    rf = bench.RfBench(netlist=NETLIST, folder=FOLDER / f"{power:g}dbm_{rload:g}ohm_t{steps}", power_dbm=power,
                       rload=rload, lseries=section.lseries, cshunt=section.cshunt, steps_per_cycle=steps,
                       workers=1)
    return job, bench.measure(rf)


def main():
    if not NETLIST.is_file():
        print(f"time_step: no netlist {NETLIST}, make extract writes it", file=sys.stderr)
        return 1
    jobs = [(point, steps) for point in POINTS for steps in (REFERENCE,) + CANDIDATES]
    try:
        with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
            results = dict(pool.map(one, jobs))
    except (bench.BenchError, ngspice.SpiceError, steady.SteadyStateError, match.MatchError) as error:
        print(f"time_step: {error}", file=sys.stderr)
        return 1

    agreeing = set(CANDIDATES)
    for power, rload in POINTS:
        reference = results[((power, rload), REFERENCE)]
        tag = f"{power:g}dbm_{rload:g}ohm"
        for steps in (REFERENCE,) + CANDIDATES:
            result = results[((power, rload), steps)]
            print(f"{tag}_t{steps}_cycles = {result.settled.cycles_run}")
            print(f"{tag}_t{steps}_cpu_s = {result.settled.cpu_seconds:.2f}")
            for name in FIGURES:
                value = result.figures[name]
                print(f"{tag}_t{steps}_{name} = {value:.6g}")
                if steps != REFERENCE:
                    print(f"{tag}_t{steps}_{name}_error = {abs(value / reference.figures[name] - 1):.2e}")
            if steps != REFERENCE:
                for name, _ in disagreeing(reference.figures, result.figures):
                    print(f"{tag}_t{steps}: {name} disagrees with T/{REFERENCE}")
                    agreeing.discard(steps)
    print(f"largest_agreeing_step = T/{min(agreeing)}" if agreeing else "largest_agreeing_step = none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
