#!/usr/bin/env python3
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from concurrent.futures import ThreadPoolExecutor  # noqa: E402

from micawave import match, ngspice, steady  # noqa: E402
from micawave.bench import MATCH, RfBench, settled_run, start_guess  # noqa: E402

FOLDER = ROOT / "build" / "steady_benchmark"
NETLIST = ROOT / "build" / "extracted" / "rfdc_rect.spice"
FIXED_CYCLES = 2000
REPEATS = 3
REQUIRED_RATIO = 5


def make_bench(folder, corner="tt"):
    section = match.lookup(match.read(MATCH), 0.0, 10e3, 900e6).section
    return RfBench(netlist=NETLIST, folder=folder, corner=corner, lseries=section.lseries,
                   cshunt=section.cshunt, workers=1)


def accelerated_run(repeat):
    bench = make_bench(FOLDER / f"accelerated{repeat}")
    result = settled_run(bench, start_guess(bench))
    return result.cpu_seconds, result.cycles_run, bench.figures(result.waves, 1)


def fixed_run(repeat):
    bench = make_bench(FOLDER / f"fixed{repeat}")
    waves = bench.simulate([("run", {"vout": 0.0, **bench.operating_point(0.0)}, FIXED_CYCLES)])[0]
    return waves, bench


def main():
    # Each run is one ngspice thread, so runs side by side keep their own CPU times
    with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
        accelerated_futures = [pool.submit(accelerated_run, repeat) for repeat in range(REPEATS)]
        fixed_futures = [pool.submit(fixed_run, repeat) for repeat in range(REPEATS)]
        accelerated = [future.result() for future in accelerated_futures]
        fixed = []
        for future in fixed_futures:
            waves, bench = future.result()
            fixed.append((waves.cpu_seconds, FIXED_CYCLES, bench.figures(waves, 1)))
    verdict = steady.judge(waves.time, waves.values, bench.period, bench.nodes(), FIXED_CYCLES // 2)

    print(f"corner = {bench.corner}")
    print(f"power_dbm = {bench.power_dbm:g}")
    print(f"rload_ohm = {bench.rload:g}")
    print(f"cstore_f = {bench.cstore:g}")
    print(f"start_guess_v = {start_guess(bench):.4f}")
    for label, runs in (("accelerated", accelerated), ("fixed", fixed)):
        print(f"{label}_cycles = {runs[0][1]}")
        print(f"{label}_cpu_s = {statistics.median(run[0] for run in runs):.3f}  "
              f"(median of {', '.join(f'{run[0]:.3f}' for run in runs)})")
        for name, value in runs[0][2].items():
            print(f"{label}_{name} = {value:.6g}")
    for name in accelerated[0][2]:
        print(f"difference_{name} = {accelerated[0][2][name] - fixed[0][2][name]:.3g}")
    print(f"fixed_run_settled_by_the_check = {verdict.settled}")
    ratio = statistics.median(run[0] for run in fixed) / statistics.median(run[0] for run in accelerated)
    print(f"cpu_ratio = {ratio:.2f}")
    print(f"cycle_ratio = {FIXED_CYCLES / accelerated[0][1]:.2f}")
    print(f"ratio_met = {ratio >= REQUIRED_RATIO}  (at least {REQUIRED_RATIO})")
    print(f"workers = {ngspice.workers()}")

    # ACCELERATED START AT THE EXTREME CORNERS
    for corner in ("ss_cold", "ff_hot"):
        bench = make_bench(FOLDER / corner, corner)
        result = settled_run(bench, start_guess(bench))
        figures = bench.figures(result.waves, 1)
        print(f"{corner}_accelerated_cycles = {result.cycles_run}")
        print(f"{corner}_accelerated_cpu_s = {result.cpu_seconds:.3f}")
        print(f"{corner}_vout_v = {figures['vout_v']:.6g}")
        print(f"{corner}_worst_drift = {result.verdict.worst(result.verdict.drifts).value:.3e}")
        for line in result.history:
            print(f"{corner}: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
