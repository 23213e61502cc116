#!/usr/bin/env python3
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from micawave import ngspice, steady  # noqa: E402
from micawave.bench import TEST_MATCH, RfBench, settled_run, start_guess  # noqa: E402

FOLDER = ROOT / "build" / "steady_benchmark"
NETLIST = ROOT / "build" / "netlist" / "rfdc_rect.spice"
FIXED_CYCLES = 2000
REPEATS = 3
REQUIRED_RATIO = 5


def main():
    accelerated, fixed = [], []
    for repeat in range(REPEATS):
        bench = RfBench(netlist=NETLIST, folder=FOLDER / f"accelerated{repeat}", **TEST_MATCH)
        result = settled_run(bench, start_guess(bench))
        accelerated.append((result.cpu_seconds, result.cycles_run, bench.figures(result.waves)))

        bench = RfBench(netlist=NETLIST, folder=FOLDER / f"fixed{repeat}", **TEST_MATCH)
        waves = bench.simulate([("run", 0.0, FIXED_CYCLES)])[0]
        fixed.append((waves.cpu_seconds, FIXED_CYCLES, bench.figures(waves)))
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
        bench = RfBench(netlist=NETLIST, folder=FOLDER / corner, corner=corner, **TEST_MATCH)
        result = settled_run(bench, start_guess(bench))
        figures = bench.figures(result.waves)
        print(f"{corner}_accelerated_cycles = {result.cycles_run}")
        print(f"{corner}_accelerated_cpu_s = {result.cpu_seconds:.3f}")
        print(f"{corner}_vout_v = {figures['vout_v']:.6g}")
        print(f"{corner}_worst_drift = {result.verdict.worst(result.verdict.drifts).value:.3e}")
        for line in result.history:
            print(f"{corner}: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
