#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from micawave import ngspice, replica  # noqa: E402

DECK = Path(__file__).with_name("replica_fit.sp")
FOLDER = ROOT / "build" / "replica"


def fit_lines():
    return f".param fit_w={replica.FIT_WIDTH:.9g} fit_l={replica.FIT_LENGTH:.9g}\n"


def main():
    jobs = [{"deck": DECK.read_text(), "folder": FOLDER / corner,
             "files": {"corner.spi": "\n".join(ngspice.corner_lines(corner)) + "\n", "fit.spi": fit_lines()}}
            for corner in ngspice.CORNERS]
    rows = {}
    try:
        results = ngspice.run_many(jobs)
        for corner, result in zip(ngspice.CORNERS, results):
            plot = result.plot("DC transfer characteristic")
            temperature = ngspice.CORNERS[corner].temp
            slopes = [replica.slope_factor(plot["v(d)"], plot[f"i({source})"], temperature)
                      for source in ("vsn", "vsp")]
            rows[corner] = replica.row(temperature, *slopes)
    except (ngspice.SpiceError, replica.ReplicaError) as error:
        print(f"replica_fit: {error}", file=sys.stderr)
        return 1

    replica.TABLE.write_text(replica.table_text(rows))
    replica.read(replica.TABLE)
    for corner, values in rows.items():
        for key in replica.KEYS[1:]:
            print(f"{corner}_{key} = {values[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
