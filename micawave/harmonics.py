"""Fourier components, waveform distance and source model of the harmonic core."""

import cmath
import csv
import math
from dataclasses import dataclass

import numpy as np

GRID_TOLERANCE = 1e-6  # of one sample step


class WaveformError(ValueError):
    """A waveform that is not one whole period on a uniform grid, or holds no usable values."""


@dataclass(frozen=True)
class Spectrum:
    """Components of x(t) = X_0 + sum |X_k| cos(k w t + arg X_k), t in absolute time."""

    period: float
    dc: float
    phasors: np.ndarray  # X_1 ... X_K

    @property
    def harmonics(self):
        return len(self.phasors)

    def component(self, k):
        if k == 0:
            return complex(self.dc)
        if not 1 <= k <= self.harmonics:
            raise WaveformError(f"harmonic {k} was not extracted (0 to {self.harmonics})")
        return complex(self.phasors[k - 1])

    def magnitude(self, k):
        return abs(self.component(k))

    def phase(self, k):
        return cmath.phase(self.component(k))

    def evaluate(self, time):
        angle = 2 * math.pi * np.asarray(time, dtype=float) / self.period
        total = np.full(angle.shape, self.dc)
        for k, phasor in enumerate(self.phasors, start=1):
            total = total + abs(phasor) * np.cos(k * angle + np.angle(phasor))
        return total


@dataclass(frozen=True)
class Normalised:
    """Components over the fundamental: X_0 / |X_1| and X_k / X_1, the form of Table VI."""

    dc: float
    ratios: np.ndarray  # X_1 / X_1 ... X_K / X_1

    def ratio(self, k):
        if k == 0:
            return complex(self.dc)
        if not 1 <= k <= len(self.ratios):
            raise WaveformError(f"harmonic {k} was not extracted (0 to {len(self.ratios)})")
        return complex(self.ratios[k - 1])


@dataclass(frozen=True)
class Distance:
    """Eq. 28 as printed (an energy ratio) and its square root."""

    energy_ratio: float
    rms: float


# GRID

def _one_period(time, values, period):
    """The samples of one period on a half-open uniform grid, and the time of the first."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise WaveformError("time and values must be one-dimensional arrays")
    if time.size == 0 or values.size == 0:
        raise WaveformError("the waveform is empty")
    if time.size != values.size:
        raise WaveformError(f"{time.size} time points but {values.size} values")
    if not (math.isfinite(period) and period > 0):
        raise WaveformError(f"the period must be a positive number, not {period}")
    for name, array in (("time", time), ("values", values)):
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            raise WaveformError(f"{name} holds {array[bad[0]]} at sample {bad[0]}")
    if time.size < 2:
        raise WaveformError("one sample is not a period")

    steps = np.diff(time)
    backwards = np.flatnonzero(steps <= 0)
    if backwards.size:
        index = backwards[0]
        raise WaveformError(f"time does not increase from sample {index} to {index + 1} "
                            f"({time[index]} s to {time[index + 1]} s)")
    step = (time[-1] - time[0]) / (time.size - 1)
    worst = int(np.argmax(np.abs(steps - step)))
    if abs(steps[worst] - step) > GRID_TOLERANCE * step:
        raise WaveformError(f"the grid is not uniform: step {worst} is {steps[worst]} s against {step} s")

    span = time[-1] - time[0]
    if abs(span - period) <= GRID_TOLERANCE * step:
        return values[:-1], time[0]
    if abs(span + step - period) <= GRID_TOLERANCE * step:
        return values, time[0]
    raise WaveformError(f"the samples span {span} s at a step of {step} s, which is not one period of {period} s")


# FOURIER COMPONENTS

def fourier(time, values, period, harmonics=5):
    """X_0 and X_1 ... X_K of one period, sampled with or without its closing point."""
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 1:
        raise WaveformError(f"the number of harmonics must be a positive integer, not {harmonics!r}")
    samples, start = _one_period(time, values, period)
    count = samples.size
    if count < 2 * harmonics + 1:
        raise WaveformError(f"{count} samples a period cannot resolve harmonic {harmonics}, "
                            f"which needs {2 * harmonics + 1}")

    offset = math.fmod(start, period) / period  # start of the window within its period
    dc, phasors = components(samples, harmonics, offset)
    return Spectrum(period=float(period), dc=float(dc), phasors=phasors)


def components(samples, harmonics, offset=0.0):
    """X_0 and X_1 ... X_K of each row, one period on a half-open uniform grid whose first
    sample lies offset periods after a multiple of the period."""
    samples = np.asarray(samples, dtype=float)
    count = samples.shape[-1]
    orders = np.arange(1, harmonics + 1)
    angles = 2 * math.pi * np.outer(orders, np.arange(count) / count + offset)
    phasors = 2.0 * (samples @ np.exp(-1j * angles).T) / count
    return samples.mean(axis=-1), phasors


def normalise(spectrum):
    fundamental = spectrum.phasors[0]
    scale = max(abs(spectrum.dc), float(np.max(np.abs(spectrum.phasors))))
    if scale == 0 or abs(fundamental) <= 1e-12 * scale:
        raise WaveformError("the fundamental is zero, so the components cannot be normalised to it")
    return Normalised(dc=spectrum.dc / abs(fundamental), ratios=spectrum.phasors / fundamental)


# COMPARISON WITH A PUBLISHED TABLE

@dataclass(frozen=True)
class Deviation:
    waveform: str
    k: int
    error: float
    bound: float

    @property
    def within(self):
        return self.error <= self.bound


def deviations(waveform, measured, published, harmonic_bound, dc_bound):
    """The DC ratio compared by magnitude, each harmonic ratio by complex distance."""
    count = len(published.ratios)
    if len(measured.ratios) < count:
        raise WaveformError(f"{waveform}: {len(measured.ratios)} harmonics measured, the table has {count}")
    rows = [Deviation(waveform, 0, abs(abs(measured.dc) - abs(published.dc)), dc_bound)]
    for k in range(1, count + 1):
        rows.append(Deviation(waveform, k, abs(measured.ratio(k) - published.ratio(k)), harmonic_bound))
    return rows


def worst(rows):
    """The deviation that uses the largest share of its bound."""
    if not rows:
        raise WaveformError("no deviations to judge")
    return max(rows, key=lambda row: row.error / row.bound)


def read_normalised_table(path):
    """Waveform name to Normalised, from rows of waveform, k, magnitude and phase in radians."""
    columns = ["waveform", "k", "magnitude", "phase_rad"]
    entries = {}
    with open(path, newline="") as handle:
        lines = [(number, line) for number, line in enumerate(handle, start=1)
                 if line.strip() and not line.startswith("#")]
    if not lines:
        raise WaveformError(f"{path}: no table")
    reader = csv.reader(line for _, line in lines)
    header = next(reader)
    if header != columns:
        raise WaveformError(f"{path}:{lines[0][0]}: the header must be {','.join(columns)}, not {','.join(header)}")
    for (number, _), fields in zip(lines[1:], reader):
        if len(fields) != 4:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where 4 are needed")
        waveform, order, magnitude, phase = (field.strip() for field in fields)
        try:
            k = int(order)
            value = float(magnitude)
            angle = float(phase) if phase else None
        except ValueError:
            raise WaveformError(f"{path}:{number}: cannot read {','.join(fields)}") from None
        if not waveform or k < 0 or not math.isfinite(value) or value < 0 or (k > 0) != (angle is not None):
            raise WaveformError(f"{path}:{number}: not a component (a DC row has no phase, a harmonic row has one)")
        if angle is not None and not math.isfinite(angle):
            raise WaveformError(f"{path}:{number}: the phase is {angle}")
        entries.setdefault(waveform, {})
        if k in entries[waveform]:
            raise WaveformError(f"{path}:{number}: {waveform} k = {k} is given twice")
        entries[waveform][k] = value if k == 0 else value * complex(math.cos(angle), math.sin(angle))

    tables = {}
    for waveform, components in entries.items():
        orders = sorted(components)
        if orders != list(range(len(orders))) or len(orders) < 2:
            raise WaveformError(f"{path}: {waveform} needs every k from 0 up, it has {orders}")
        if abs(components[1] - 1) > 1e-9:
            raise WaveformError(f"{path}: {waveform} k = 1 must be 1.00/0.00 in a normalised table")
        tables[waveform] = Normalised(dc=components[0],
                                      ratios=np.array([components[k] for k in orders[1:]], dtype=complex))
    return tables


# WAVEFORM DISTANCE

def waveform_distance(time, realised, target, period):
    """Eq. 28 of one period: the energy of realised - target over the energy of target."""
    realised_samples, _ = _one_period(time, realised, period)
    target_samples, _ = _one_period(time, target, period)
    energy = float(np.sum(target_samples ** 2))
    if energy == 0:
        raise WaveformError("the target waveform has no energy, so the distance is undefined")
    ratio = float(np.sum((realised_samples - target_samples) ** 2)) / energy
    return Distance(energy_ratio=ratio, rms=math.sqrt(ratio))


# SOURCE MODEL

def dbm_to_watt(power_dbm):
    if not math.isfinite(power_dbm):
        raise WaveformError(f"the power must be a finite number of dBm, not {power_dbm}")
    return 1e-3 * 10 ** (power_dbm / 10)


def source_amplitude(resistance, power):
    """Open-circuit amplitude V = sqrt(8 R P) of a source that makes P available into R (eq. 4)."""
    if not (math.isfinite(resistance) and resistance > 0):
        raise WaveformError(f"the source resistance must be a positive number, not {resistance}")
    if not (math.isfinite(power) and power >= 0):
        raise WaveformError(f"the available power must be zero or positive, not {power}")
    return math.sqrt(8 * resistance * power)
