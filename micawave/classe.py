"""Ideal class-E waveforms in the rectifier sense, the targets of the waveform distance."""

import math
from dataclasses import dataclass

import numpy as np

from .harmonics import WaveformError

# Zero-voltage and zero-slope switching at 50 % duty fix the load current phase and amplitude
# against the DC feed current I: i_load = I_m sin(theta + PHASE), with I_m sin PHASE = I and
# I_m cos PHASE = -pi I / 2.
PHASE = math.pi - math.atan(2 / math.pi)
LOAD_AMPLITUDE = math.sqrt(1 + math.pi ** 2 / 4)

# The rising zero crossing of -I_m sin(theta + PHASE), the fundamental of the current into the
# switch and its shunt capacitor, lies at theta = pi - PHASE after the switch closes.
ORIGIN = math.pi - PHASE


@dataclass(frozen=True)
class ClassE:
    """One period on a half-open uniform grid, voltage over the DC supply, current over the DC feed."""

    time: np.ndarray
    voltage: np.ndarray  # switch voltage, mean 1
    current: np.ndarray  # switch current in the rectifier sense, mean -1
    period: float


def _switch(theta):
    """Switch voltage and current (amplifier sense) with the switch closing at theta = 0."""
    theta = np.mod(theta, 2 * math.pi)
    closed = theta < math.pi
    feed = 1.0 - LOAD_AMPLITUDE * np.sin(theta + PHASE)

    # The capacitor charge from turn-off, with the supply voltage 1/(pi w C) scaled to 1.
    charge = (theta - math.pi) + LOAD_AMPLITUDE * (np.cos(theta + PHASE) - math.cos(math.pi + PHASE))
    voltage = np.where(closed, 0.0, math.pi * charge)
    current = np.where(closed, feed, 0.0)

    # The switch current drops from 2 to 0 at turn-off; a sample that lands on it takes the middle.
    current = np.where(np.isclose(theta, math.pi, rtol=0, atol=1e-12), 1.0, current)
    return voltage, current


def ideal_class_e(samples=4096, period=1.0):
    """The textbook waveforms with the time origin at the rising zero crossing of the feed fundamental."""
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 2:
        raise WaveformError(f"the number of samples must be an integer of 2 or more, not {samples!r}")
    if not (math.isfinite(period) and period > 0):
        raise WaveformError(f"the period must be a positive number, not {period}")
    time = period * np.arange(samples) / samples
    voltage, current = _switch(2 * math.pi * time / period + ORIGIN)
    return ClassE(time=time, voltage=voltage, current=-current, period=float(period))
