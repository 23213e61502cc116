#!/usr/bin/env python3
import argparse
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from micawave import bench, match, ngspice, steady  # noqa: E402

FOLDER = ROOT / "build" / "cycle_cost"
POINT = (0.0, 10e3, 900e6)
CYCLES = 100
REPEATS = 3


def cost(name, netlist, matches, cycles, repeats):
    """Median CPU time of a cycle of a plain transient behind the match of the 0 dBm point, one after the
    other on one thread, so that no other run of ours shares the core."""
    point = match.lookup(match.read(matches), *POINT)
    rf = bench.RfBench(netlist=Path(netlist), folder=FOLDER / name, power_dbm=POINT[0], rload=POINT[1],
                       frequency=POINT[2], lseries=point.lseries_h, cshunt=point.cshunt_f, workers=1)
    seconds = []
    for repeat in range(repeats):
        waves = rf.simulate([steady.Job(f"run{repeat}", {"vout": point.vout_v}, cycles)])[0]
        if not waves.cpu_seconds > 0:
            raise SystemExit(f"cycle_cost: the run of {name} reports no CPU time")
        seconds.append(waves.cpu_seconds)
    return statistics.median(seconds) / cycles, seconds


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/cycle_cost.py")
    parser.add_argument("cells", nargs="+", help="NAME=NETLIST=MATCH, a netlist and the match table it runs behind")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--repeats", type=int, default=REPEATS)
    options = parser.parse_args(arguments)
    if options.cycles < 10 or options.repeats < 1:
        raise SystemExit("cycle_cost: at least 10 cycles and one repeat")
    for text in options.cells:
        parts = text.split("=")
        if len(parts) != 3 or not all(parts):
            raise SystemExit(f"cycle_cost: {text!r} is not NAME=NETLIST=MATCH")
        name, netlist, matches = parts
        try:
            per_cycle, seconds = cost(name, netlist, matches, options.cycles, options.repeats)
        except (ngspice.SpiceError, match.MatchError, bench.BenchError) as error:
            raise SystemExit(f"cycle_cost: {name}: {error}") from None
        print(f"{name}_cpu_s = {', '.join(f'{value:.2f}' for value in seconds)}")
        print(f"{name}_cycle_ms = {1000 * per_cycle:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
