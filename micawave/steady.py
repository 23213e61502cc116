"""Steady-state check on ngspice transients, cycle by cycle, and the accelerated start."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from micawave.harmonics import components

HARMONICS = 5
HARMONIC_LIMIT = 1e-4  # of the node's scale, per cycle
DRIFT_LIMIT = 2e-3  # of vout
NOISE_SHARE = 0.1  # of the drift bound
SAMPLES_PER_CYCLE = 64
SHORTEST_WINDOW = 8
TAIL_SHARE = 0.5  # of a start window, where the storage current is read
RESTART_GROWTH = 2.0  # largest tau multiple by which a restart scales a slope back to the start
RESTART_REACH = 3.0  # largest restart step, in excursions of the refused run
CYCLE_TOLERANCE = 1e-6  # of a period, where a run ends on a cycle boundary

SLOW_NODE_FREQUENCY = 900e6  # the slow-node tables give RF cycles at this frequency
SLOW_NODE_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")


class SteadyStateError(ValueError):
    """A run that cannot be judged, or that did not settle within its cycle budget."""


class WindowError(SteadyStateError):
    """A window too short to resolve the drift that the check bounds."""


@dataclass(frozen=True)
class Node:
    """A followed net: its harmonics judged against a scale, its cycle mean bounded by tau."""

    name: str
    scale: str | None = None  # "fundamental" or "mean"
    tau_cycles: float | None = None

    def __post_init__(self):
        if self.scale not in (None, "fundamental", "mean"):
            raise SteadyStateError(f"{self.name}: the scale is the fundamental or the mean, not {self.scale!r}")
        if self.tau_cycles is not None and not (math.isfinite(self.tau_cycles) and self.tau_cycles > 0):
            raise SteadyStateError(f"{self.name}: the time constant must be a positive number of cycles, "
                                   f"not {self.tau_cycles}")


@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    limit: float

    @property
    def passed(self):
        return self.value < self.limit


@dataclass
class Verdict:
    settled: bool
    cycles: int
    window: int
    vout: float
    harmonics: list = field(default_factory=list)
    drifts: list = field(default_factory=list)
    noise: list = field(default_factory=list)

    def worst(self, figures):
        return max(figures, key=lambda figure: figure.value / figure.limit) if figures else None

    def failures(self):
        return [figure for figure in self.harmonics + self.drifts if not figure.passed]

    def lines(self):
        rows = [f"cycles = {self.cycles}", f"window_cycles = {self.window}", f"vout_v = {self.vout:.6g}"]
        for label, figures in (("harmonic_change", self.harmonics), ("drift", self.drifts),
                               ("slope_noise", self.noise)):
            largest = self.worst(figures)
            if largest is not None:
                rows.append(f"worst_{label} = {largest.value:.3e}  ({largest.name}, limit {largest.limit:g})")
        rows.append(f"settled = {self.settled}")
        return rows


# RUN DATA

def _run_arrays(time, waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size == 0:
        raise SteadyStateError("the run holds no time points")
    bad = np.flatnonzero(~np.isfinite(time))
    if bad.size:
        raise SteadyStateError(f"time holds {time[bad[0]]} at point {bad[0]}")
    steps = np.diff(time)
    backwards = np.flatnonzero(steps <= 0)
    if backwards.size:
        index = backwards[0]
        sense = "stands still" if steps[index] == 0 else "goes backwards"
        raise SteadyStateError(f"time {sense} from point {index} to {index + 1} "
                               f"({time[index]} s to {time[index + 1]} s)")
    arrays = {}
    for name, values in waves.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise SteadyStateError(f"{name} holds {values.size} points against {time.size} time points")
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise SteadyStateError(f"{name} holds {values[bad[0]]} at point {bad[0]}")
        arrays[name] = values
    return time, arrays


def whole_cycles(time, period):
    """Index of the first whole cycle and the number of whole cycles, counted from t = 0."""
    if not (math.isfinite(period) and period > 0):
        raise SteadyStateError(f"the period must be a positive number, not {period}")
    first = math.ceil(time[0] / period - CYCLE_TOLERANCE)
    last = math.floor(time[-1] / period + CYCLE_TOLERANCE)
    return first, max(0, last - first)


def cycle_components(time, values, period, first, count):
    """X_0 and X_1 ... X_5 of each of count cycles from cycle first, resampled uniformly."""
    grid = (first + np.arange(count)[:, None] + np.arange(SAMPLES_PER_CYCLE)[None, :] / SAMPLES_PER_CYCLE)
    samples = np.interp(grid * period, time, values)
    return components(samples, HARMONICS)


def line_fit(values):
    """Slope per cycle of a straight-line fit and the standard error of that slope."""
    values = np.asarray(values)
    index = np.arange(values.size) - (values.size - 1) / 2
    spread = float(np.sum(index ** 2))
    slope = np.sum(index * values) / spread
    residual = values - values.mean() - slope * index
    sigma = math.sqrt(float(np.sum(np.abs(residual) ** 2)) / (values.size - 2))
    return slope, sigma / math.sqrt(spread)


# CHECK

def judge(time, waves, period, nodes, window, vout="vout"):
    """Judge the last window cycles of a run.

    A run is refused when a harmonic changes by HARMONIC_LIMIT of its scale per cycle or more,
    or when tau times the slope of a followed cycle mean reaches DRIFT_LIMIT of vout. A run that
    would be accepted while the noise on a fitted slope, times tau, is a tenth of the drift bound
    or more is undecided and raises WindowError.
    """
    if isinstance(window, bool) or not isinstance(window, (int, np.integer)) or window < SHORTEST_WINDOW:
        raise WindowError(f"a window of {window!r} cycles is too short to fit a slope and its noise, "
                          f"the shortest is {SHORTEST_WINDOW}")
    if not nodes:
        raise SteadyStateError("no node to follow")
    names = [node.name for node in nodes]
    if vout not in names:
        raise SteadyStateError(f"{vout} is not followed")
    missing = [name for name in names if name not in waves]
    if missing:
        raise SteadyStateError(f"the run holds no {', '.join(missing)}")
    time, arrays = _run_arrays(time, {name: waves[name] for name in names})

    first, count = whole_cycles(time, period)
    if count < window:
        raise WindowError(f"the run holds {count} whole cycles, fewer than the window of {window}")
    start = first + count - window
    spectra = {name: cycle_components(time, arrays[name], period, start, window) for name in names}

    level = float(np.mean(spectra[vout][0]))
    if level <= 0:
        raise SteadyStateError(f"{vout} averages {level} V over the window, so no drift bound can be set")
    bound = DRIFT_LIMIT * level
    verdict = Verdict(settled=False, cycles=count, window=window, vout=level)

    for node in nodes:
        means, phasors = spectra[node.name]
        if node.scale is not None:
            if node.scale == "fundamental":
                scale = float(np.mean(np.abs(phasors[:, 0])))
            else:
                scale = abs(float(np.mean(means)))
            if not scale > 0:
                raise SteadyStateError(f"{node.name} has no {node.scale} to scale its harmonics by")
            for k in range(1, HARMONICS + 1):
                slope, _ = line_fit(phasors[:, k - 1])
                verdict.harmonics.append(Figure(f"{node.name} h{k}", abs(slope) / scale, HARMONIC_LIMIT))
        if node.tau_cycles is not None:
            slope, noise = line_fit(means)
            verdict.drifts.append(Figure(f"{node.name} mean", node.tau_cycles * abs(slope) / level, DRIFT_LIMIT))
            verdict.noise.append(Figure(f"{node.name} mean", node.tau_cycles * noise / bound, NOISE_SHARE))

    if verdict.failures():
        return verdict
    unresolved = [figure for figure in verdict.noise if not figure.passed]
    if unresolved:
        largest = verdict.worst(unresolved)
        raise WindowError(f"a window of {window} cycles cannot resolve the drift of {largest.name}: "
                          f"slope noise times tau is {largest.value:.3g} of the bound, "
                          f"a tenth is the most")
    verdict.settled = True
    return verdict


# SLOW-NODE TABLE

def read_slow_nodes(note):
    """Mode name to {corner: cycles at SLOW_NODE_FREQUENCY} from the Slow nodes table of a note."""
    path = Path(note)
    if not path.is_file():
        raise SteadyStateError(f"no design note {path}")
    lines = path.read_text().splitlines()
    try:
        heading = next(index for index, line in enumerate(lines) if line.strip() == "## Slow nodes")
    except StopIteration:
        raise SteadyStateError(f"{path}: no section Slow nodes") from None
    rows = []
    for number in range(heading + 1, len(lines)):
        line = lines[number].strip()
        if line.startswith("## "):
            break
        if line.startswith("|"):
            rows.append((number + 1, [cell.strip() for cell in line.strip("|").split("|")]))
        elif rows:
            break
    if len(rows) < 3:
        raise SteadyStateError(f"{path}: the Slow nodes section holds no table")
    header = [cell.lower() for cell in rows[0][1]]
    if header[:2] != ["mode", "nodes"] or any(corner not in header for corner in SLOW_NODE_CORNERS):
        raise SteadyStateError(f"{path}:{rows[0][0]}: the slow-node table needs the columns Mode, Nodes "
                               f"and {', '.join(SLOW_NODE_CORNERS)}")
    table = {}
    for number, cells in rows[2:]:
        if len(cells) != len(header):
            raise SteadyStateError(f"{path}:{number}: {len(cells)} cells where the header has {len(header)}")
        values = {}
        for corner in SLOW_NODE_CORNERS:
            text = cells[header.index(corner)]
            try:
                value = float(text)
            except ValueError:
                raise SteadyStateError(f"{path}:{number}: cannot read {text!r} as cycles at {corner}") from None
            if not (math.isfinite(value) and value > 0):
                raise SteadyStateError(f"{path}:{number}: {value} cycles at {corner}")
            values[corner] = value
        table[cells[0]] = values
    return table


def slow_mode(table, mode, corner, frequency):
    """Cycles of one mode of a slow-node table at a corner and an RF frequency."""
    if mode not in table:
        raise SteadyStateError(f"the slow-node table has no mode {mode!r} (it has {', '.join(table)})")
    if corner not in table[mode]:
        raise SteadyStateError(f"the slow-node table has no corner {corner!r}")
    return table[mode][corner] * frequency / SLOW_NODE_FREQUENCY


# ACCELERATED START

@dataclass
class Waves:
    time: np.ndarray
    values: dict
    cpu_seconds: float = 0.0


@dataclass
class Settled:
    verdict: Verdict
    waves: Waves
    vout_start: float
    cycles_run: int
    cpu_seconds: float
    history: list = field(default_factory=list)


def storage_current(waves, period, cstore, vout="vout"):
    """Cycle-mean vout and the mean current into the storage capacitor over the later half of a run."""
    time, arrays = _run_arrays(waves.time, {vout: waves.values[vout]})
    first, count = whole_cycles(time, period)
    tail = int(count * TAIL_SHARE)
    if tail < SHORTEST_WINDOW:
        raise WindowError(f"a start window of {count} cycles is too short for the secant")
    means, _ = cycle_components(time, arrays[vout], period, first + count - tail, tail)
    slope, _ = line_fit(means)
    return float(np.mean(means)), cstore * float(slope) / period


def secant(first, second):
    """The vout where the storage current crosses zero, from two (vout, current) points."""
    (v1, i1), (v2, i2) = first, second
    if i1 == i2 or v1 == v2:
        raise SteadyStateError(f"the start windows give equal points ({v1} V, {i1} A) and ({v2} V, {i2} A)")
    estimate = v1 - i1 * (v2 - v1) / (i2 - i1)
    if not (math.isfinite(estimate) and estimate > 0):
        raise SteadyStateError(f"the secant puts vout at {estimate} V from ({v1} V, {i1} A) and ({v2} V, {i2} A)")
    return estimate


def restart_starts(waves, period, nodes, window, starts, vout="vout"):
    """Start values of the next final run, from the slopes at the end of a refused one.

    A slow node relaxes as x(t) = T + (x0 + K - T) exp(-t / tau), where K is the fast kick of
    the match ringing up, which is the same in every run from the same kind of start. The slope
    fitted over the window is the slope at its middle, t_mid, so starting from
    x0 + tau slope exp(t_mid / tau) cancels what is left. vout follows the gates on their slow
    mode and starts at its own T, the end of the window plus tau times its slope.
    """
    slow = [node for node in nodes if node.tau_cycles is not None]
    missing = [node.name for node in slow if node.name not in starts]
    if missing:
        raise SteadyStateError(f"no start value for {', '.join(missing)}, so no restart can be derived")
    time, arrays = _run_arrays(waves.time, {node.name: waves.values[node.name] for node in slow})
    first, count = whole_cycles(time, period)
    middle = count - window / 2
    following = {}
    for node in slow:
        means, _ = cycle_components(time, arrays[node.name], period, first, count)
        slope, _ = line_fit(means[-window:])
        slope = float(slope)
        start = starts[node.name]
        if node.name == vout:
            value = float(np.mean(means[-window:])) + slope * (window - 1) / 2 + node.tau_cycles * slope
        else:
            value = start + node.tau_cycles * slope * math.exp(min(middle / node.tau_cycles, RESTART_GROWTH))

        # Where the mode is not the single exponential assumed, the step is held to a few times
        # the largest excursion that the run itself showed.
        reach = RESTART_REACH * float(np.max(np.abs(means - start)))
        following[node.name] = min(max(value, start - reach), start + reach)
    if vout not in following or not (math.isfinite(following[vout]) and following[vout] > 0):
        raise SteadyStateError(f"the restart puts {vout} at {following.get(vout)} V")
    return following


def settle(simulate, nodes, period, cstore, guess, spread=0.3, start_cycles=40, final_cycles=200,
           doublings=3, vout="vout", initial=None):
    """Settle a bench from two start windows, a secant and a final run judged on its later half.

    The start windows begin spread below and above the guess, so that they bracket the settled
    vout when the guess is near it. simulate takes a list of (tag, start values, cycles), where
    the start values map nets to their .ic, and returns their Waves in order. initial gives the
    start values of the other slow nodes for a vout, their operating point without RF. A refused
    final run is followed by one of twice its cycles from the starts that restart_starts derives.
    """
    initial = initial or (lambda level: {})
    if not (math.isfinite(guess) and guess > 0):
        raise SteadyStateError(f"the start guess must be a positive vout, not {guess}")
    if not 0 < spread < 1:
        raise SteadyStateError(f"the spread of the start windows must lie between 0 and 1, not {spread}")
    starts = [guess * (1 - spread), guess * (1 + spread)]
    history = []
    windows = simulate([(f"start{index + 1}", {vout: value, **initial(value)}, start_cycles)
                        for index, value in enumerate(starts)])
    points = [storage_current(waves, period, cstore, vout) for waves in windows]
    cpu = sum(waves.cpu_seconds for waves in windows)
    for value, (level, current), waves in zip(starts, points, windows):
        history.append(f"start from {value:.5f} V: vout {level:.5f} V, storage current {current:.4e} A "
                       f"({start_cycles} cycles, {waves.cpu_seconds:.2f} s of CPU)")
    estimate = secant(*points)
    history.append(f"secant: vout {estimate:.5f} V")
    cycles_run = 2 * start_cycles

    cycles = final_cycles
    begin = {vout: estimate, **initial(estimate)}
    reason = ""
    for attempt in range(doublings + 1):
        waves = simulate([(f"final{attempt}", begin, cycles)])[0]
        cpu += waves.cpu_seconds
        cycles_run += cycles
        try:
            verdict = judge(waves.time, waves.values, period, nodes, cycles // 2, vout)
        except WindowError as error:
            reason = str(error)
        else:
            if verdict.settled:
                history.append(f"final run of {cycles} cycles accepted ({waves.cpu_seconds:.2f} s of CPU)")
                return Settled(verdict, waves, begin[vout], cycles_run, cpu, history)
            failure = verdict.worst(verdict.failures())
            reason = f"{failure.name} at {failure.value:.3e} against {failure.limit:g}"
        history.append(f"final run of {cycles} cycles refused ({waves.cpu_seconds:.2f} s of CPU): {reason}")
        if attempt < doublings:
            begin = restart_starts(waves, period, nodes, cycles // 2, begin, vout)
            history.append("restart: " + ", ".join(f"{name} {value:.5f} V" for name, value in begin.items()))
        cycles *= 2
    raise SteadyStateError(f"not settled after a final run of {cycles // 2} cycles "
                           f"({cycles_run} in all): {reason}")
