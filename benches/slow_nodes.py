#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from micawave import ngspice, replica  # noqa: E402

DECK = Path(__file__).with_name("slow_nodes.sp")
FREQUENCY = 900e6


def main():
    jobs = [{"deck": DECK.read_text(), "folder": ROOT / "build" / "slow_nodes" / corner, "raw": False,
             "files": {"corner.spi": "\n".join(ngspice.corner_lines(corner)) + "\n"}}
            for corner in ngspice.CORNERS]
    try:
        results = ngspice.run_many(jobs)
    except ngspice.SpiceError as error:
        print(f"slow_nodes: {error}", file=sys.stderr)
        return 1
    for corner, result in zip(ngspice.CORNERS, results):
        needed = ["rg_cy_cycles", "rg_ohm", "cunit_f", "cgate_n_on_f", "cgate_p_on_f"]
        missing = [name for name in needed if name not in result.figures]
        if missing:
            print(f"slow_nodes: the {corner} run printed no {', '.join(missing)}, see {result.folder}",
                  file=sys.stderr)
            return 1
        for name, value in result.figures.items():
            print(f"{corner}_{name} = {value:.6g}")

        # Both gates of one type share the replica resistance of the bench, which their common
        # mode sees twice, and the gate capacitance adds to Cy.
        figures = result.figures
        for device in replica.DEVICES:
            try:
                shared = replica.resistance(corner, device)
            except replica.ReplicaError as error:
                print(f"slow_nodes: {error}", file=sys.stderr)
                return 1
            capacitance = figures["cunit_f"] + figures[f"cgate_{device[0]}_on_f"]
            cycles = (figures["rg_ohm"] + 2 * shared) * capacitance * FREQUENCY
            print(f"{corner}_rg_replica_{device[0]}_cy_cycles = {cycles:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
