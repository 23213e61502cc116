"""The kit's resistive network of one sg13_hv_nmos or sg13_hv_pmos instance, read by ngspice."""

import hashlib
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from micawave import ngspice
from micawave.settings import ROOT

FOLDER = ROOT / "build" / "instances"
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTH = 0.45e-6
FINGERS = 2

# PSP103 operating-point names of the network. rg is the gate resistance as the instance applies it,
# the others are the local parameters of one finger, which the instance applies over m times the
# finger count, as it divides lp_rg into rg.
READINGS = {"rg": "rg", "rbulk": "lp_rbulk", "rwell": "lp_rwell", "rjuns": "lp_rjuns", "rjund": "lp_rjund",
            "cgbov": "lp_cgbov", "lp_rg": "lp_rg"}
SHARED = ("rbulk", "rwell", "rjuns", "rjund")


class InstanceError(RuntimeError):
    """A network that cannot be read from the kit."""


@dataclass(frozen=True)
class Network:
    """Ohm: gate to intrinsic gate, intrinsic bulk to the inner bulk node, inner bulk node to the
    bulk terminal, and inner bulk node to each junction. F: the gate-bulk overlap, which the kit
    gives a finger whatever its width."""

    rg: float
    rbulk: float
    rwell: float
    rjuns: float
    rjund: float
    cgbov: float = 0.0

    def parallel(self, count):
        """The network of count equal instances that share every terminal."""
        return Network(*(value / count for value in (self.rg, self.rbulk, self.rwell, self.rjuns, self.rjund)),
                       self.cgbov * count)


def _deck(kind, finger, corner):
    model = MODELS[kind]
    width = finger * FINGERS
    lines = [f"{model} instance of {FINGERS} fingers of {finger * 1e6:.6g} um: its network",
             *ngspice.corner_lines(corner),
             "Vd d 0 dc 0",
             "Vg g 0 dc 0",
             f"XM d g 0 0 {model} w={width:.6g} l={LENGTH:.6g} ng={FINGERS} m=1",
             ".control",
             "set numdgt=12",
             "op"]
    lines += [f"let {field} = @n.xm.n{model}[{name}]" for field, name in READINGS.items()]
    lines += [f"print {' '.join(READINGS)}", ".endc", ".end", ""]
    return "\n".join(lines)


def read(kind, corner, finger, folder=FOLDER):
    """The network of one instance of FINGERS fingers of the finger width (m) at the corner."""
    if kind not in MODELS:
        raise InstanceError(f"no device {kind!r}, the kit network is read for {', '.join(MODELS)}")
    if corner not in ngspice.CORNERS:
        raise InstanceError(f"unknown corner {corner!r}, the corners are {', '.join(ngspice.CORNERS)}")
    if not (isinstance(finger, (int, float)) and math.isfinite(finger) and finger > 0):
        raise InstanceError(f"no finger width {finger!r}")
    return _read(kind, corner, round(float(finger), 12), Path(folder))


@lru_cache(maxsize=64)
def _read(kind, corner, finger, folder):
    deck = _deck(kind, finger, corner)
    run = folder / hashlib.sha256(deck.encode()).hexdigest()[:16]
    try:
        result = ngspice.run(deck, run, raw=False)
    except ngspice.SpiceError as error:
        raise InstanceError(f"the reading of the {kind} network failed: {error}") from None
    values = {}
    for field in READINGS:
        if field not in result.figures:
            raise InstanceError(f"{run}: ngspice printed no {field}")
        value = result.figures[field]
        if not (math.isfinite(value) and value >= 0):
            raise InstanceError(f"{run}: {field} = {value} is not a resistance or capacitance")
        values[field] = value
    if not values["rg"] > 0:
        raise InstanceError(f"{run}: the gate resistance is {values['rg']} Ohm, so the network cannot be scaled")
    multiplier = values.pop("lp_rg") / values["rg"]
    values["cgbov"] *= multiplier
    return Network(**{field: value / multiplier if field in SHARED else value for field, value in values.items()})
