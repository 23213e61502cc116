"""Settings and helpers that the rf and psrr benches share."""

import math
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MATCH = ROOT / "benches" / "match.toml"
SCHEMATIC = ROOT / "build" / "netlist" / "rfdc_rect.spice"

# The NMOS gates sit BIAS_N above gnd and the PMOS gates BIAS_P below vout. The levels are
# chosen in the rfdc_rect note (Bench bias).
BIAS_N = 0.4
BIAS_P = 0.4


class BenchError(RuntimeError):
    """A bench that cannot be set up or whose run gives no figure."""


def signoff_environment():
    """The bench's conditions from signoff, or None while designing."""
    if "SIGNOFF_HEADER" not in os.environ:
        return None
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"signoff set SIGNOFF_HEADER but not {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def condition(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise BenchError(f"{name} must be finite, not {value!r}")
    return number
