"""Lossless two-ports in ABCD form and the L-section match of the rf bench."""

import cmath
import math
from dataclasses import dataclass
from numbers import Number

import numpy as np


class NetworkError(ValueError):
    """A network that cannot be built from the values given, or that cannot hold the match asked of it."""


@dataclass(frozen=True)
class LSection:
    """Series inductor in each leg at the source side, shunt capacitor across the legs at the cell side."""

    lseries: float  # H, one leg
    cshunt: float  # F, across the legs


# INPUT CHECKS

def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, Number) or isinstance(value, complex):
        raise NetworkError(f"{name} must be a real number, not {value!r}")
    if not (math.isfinite(value) and value > 0):
        raise NetworkError(f"{name} must be a positive number, not {value}")
    return float(value)


def _finite_complex(name, value):
    if isinstance(value, bool) or not isinstance(value, Number):
        raise NetworkError(f"{name} must be a number, not {value!r}")
    value = complex(value)
    if not cmath.isfinite(value):
        raise NetworkError(f"{name} must be finite, not {value}")
    return value


def _load(z_load):
    load = _finite_complex("the load impedance", z_load)
    if not load.real > 0:
        raise NetworkError(f"the load resistance must be positive, not {load.real} Ohm")
    return load


# ABCD MATRICES

def series_abcd(impedance):
    impedance = _finite_complex("a series impedance", impedance)
    return np.array([[1, impedance], [0, 1]], dtype=complex)


def shunt_abcd(admittance):
    admittance = _finite_complex("a shunt admittance", admittance)
    return np.array([[1, 0], [admittance, 1]], dtype=complex)


def cascade(*stages):
    """One ABCD matrix for the stages in order, the first at the source side."""
    if not stages:
        raise NetworkError("a cascade needs at least one stage")
    total = np.identity(2, dtype=complex)
    for number, stage in enumerate(stages, start=1):
        stage = np.asarray(stage, dtype=complex)
        if stage.shape != (2, 2):
            raise NetworkError(f"stage {number} is a {stage.shape} array, not a 2 by 2 ABCD matrix")
        if not np.all(np.isfinite(stage)):
            raise NetworkError(f"stage {number} holds a value that is not finite")
        total = total @ stage
    return total


def abcd_input_impedance(abcd, z_load):
    """(A Z_L + B) / (C Z_L + D): the impedance at port 1 with z_load across port 2."""
    abcd = np.asarray(abcd, dtype=complex)
    if abcd.shape != (2, 2) or not np.all(np.isfinite(abcd)):
        raise NetworkError("the network must be a finite 2 by 2 ABCD matrix")
    load = _finite_complex("the load impedance", z_load)
    (a, b), (c, d) = abcd
    denominator = c * load + d
    if denominator == 0:
        raise NetworkError(f"the network resonates with the load {load} Ohm, so its input is an open circuit")
    return complex((a * load + b) / denominator)


# BENCH L-SECTION

def l_section(z_load, frequency, z0=50.0):
    """The section that presents z0 to the balun for the cell's differential input impedance z_load."""
    load = _load(z_load)
    frequency = _positive("the frequency", frequency)
    z0 = _positive("the source resistance", z0)
    omega = 2 * math.pi * frequency

    admittance = 1 / load
    conductance = admittance.real
    spread = conductance / z0 - conductance ** 2
    if not spread > 0:
        raise NetworkError(f"the load {load:.6g} Ohm leaves {1 / conductance:.10g} Ohm in parallel form, "
                           f"not above the {z0:g} Ohm source; the match then needs the shunt element at "
                           f"the source side and the series element at the cell side")

    # Take the positive root, which makes the series element an inductor. The negative root needs a
    # series capacitor, and a shunt inductor wherever the positive root needs one.
    total = math.sqrt(spread)
    shunt = total - admittance.imag
    if not shunt > 0:
        raise NetworkError(f"the load {load:.6g} Ohm needs a shunt susceptance of {shunt:.6g} S at "
                           f"{frequency / 1e6:g} MHz, which no shunt capacitor gives")
    reactance = total * z0 / conductance
    if not reactance > 0:
        raise NetworkError(f"the load {load:.6g} Ohm needs a series reactance of {reactance:.6g} Ohm, "
                           f"where this section holds an inductor")

    return LSection(lseries=reactance / omega / 2, cshunt=shunt / omega)


def input_impedance(section, z_load, frequency):
    """The differential impedance that the balun sees through the section into z_load."""
    if not isinstance(section, LSection):
        raise NetworkError(f"an LSection is needed, not {section!r}")
    lseries = _positive("lseries", section.lseries)
    cshunt = _positive("cshunt", section.cshunt)
    frequency = _positive("the frequency", frequency)
    omega = 2 * math.pi * frequency
    network = cascade(series_abcd(1j * omega * 2 * lseries), shunt_abcd(1j * omega * cshunt))
    return abcd_input_impedance(network, _load(z_load))
