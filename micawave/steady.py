"""Steady-state check on ngspice transients, cycle by cycle, and the accelerated start."""

import dataclasses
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
TAIL_SHARE = 0.5  # of a start window, where its current, kicks and noise are read
RESTARTS = 3
OUTWARD_STEPS = 4  # held windows stepped outward before the bracket is given up
FALSI_STEPS = 4  # held windows after the check window
AGREEMENT = 0.2  # of vout's own mode, within which a fitted mode moves a restart
MOVE_LIMIT = 2.0  # of the error left on vout's own mode, the largest move of a restart
LAST_PART = 0.5  # of a refused window, where the slope of the error left is read
RING_SHARE = 0.5  # of the cycles read, the longest ring-up mode whose end is taken
HOLD_CYCLES = 20  # of a final run, with vout held through the ring-up of the match
REFERENCE_MARGIN = 0.1  # above the start voltage of the reference, the lowest start window
NOISE_AIM = 0.5  # of NOISE_SHARE, where the first final window puts the slope noise
LENGTHENING = 1.5  # least growth of an undecided window
CYCLE_TOLERANCE = 1e-6  # of a period, where a run ends on a cycle boundary

SLOW_NODE_FREQUENCY = 900e6  # the slow-node tables give RF cycles at this frequency
SLOW_NODE_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")


class SteadyStateError(ValueError):
    """A run that cannot be judged, or that did not settle within its cycle budget.

    history holds the lines of an accelerated start that ended in the error.
    """

    history = ()


class WindowError(SteadyStateError):
    """A window too short to resolve the drift that the check bounds.

    verdict is set when the run would have been accepted but for the slope noise.
    """

    def __init__(self, message, verdict=None):
        super().__init__(message)
        self.verdict = verdict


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

def judge(time, waves, period, nodes, window, vout="vout", share=1.0):
    """Judge the last window cycles of a run.

    A run is refused when a harmonic changes by HARMONIC_LIMIT of its scale per cycle or more,
    or when tau times the slope of a followed cycle mean reaches share times DRIFT_LIMIT of vout.
    A run that would be accepted while the noise on a fitted slope, times tau, is a tenth of that
    drift bound or more is undecided and raises WindowError.
    """
    if not (isinstance(share, (int, float)) and math.isfinite(share) and 0 < share <= 1):
        raise SteadyStateError(f"the share of the drift bound must lie in (0, 1], not {share!r}")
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
    bound = share * DRIFT_LIMIT * level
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
            verdict.drifts.append(Figure(f"{node.name} mean", node.tau_cycles * abs(slope) / level,
                                         share * DRIFT_LIMIT))
            verdict.noise.append(Figure(f"{node.name} mean", node.tau_cycles * noise / bound, NOISE_SHARE))

    if verdict.failures():
        return verdict
    unresolved = [figure for figure in verdict.noise if not figure.passed]
    if unresolved:
        largest = verdict.worst(unresolved)
        raise WindowError(f"a window of {window} cycles cannot resolve the drift of {largest.name}: "
                          f"slope noise times tau is {largest.value:.3g} of the bound, "
                          f"a tenth is the most", verdict)
    verdict.settled = True
    return verdict


def first_accepted(time, waves, period, nodes, window, vout="vout", share=1.0):
    """The cycles of a run up to the end of the first of its back-to-back windows, counted from
    t = 0, that the check accepts with share of its drift bound, or None when it accepts none.
    An undecided window counts as not accepted."""
    time = np.asarray(time, dtype=float)
    first, count = whole_cycles(time, period)
    if count < window:
        raise WindowError(f"the run holds {count} whole cycles, fewer than one window of {window}")
    for end in range(first + window, first + count + 1, window):
        # one point either side, so that the window's edges fall inside the slice
        low = max(int(np.searchsorted(time, (end - window) * period)) - 1, 0)
        high = int(np.searchsorted(time, end * period)) + 1
        try:
            verdict = judge(time[low:high], {name: np.asarray(values)[low:high] for name, values in waves.items()},
                            period, nodes, window, vout, share)
        except WindowError as undecided:
            if undecided.verdict is None:
                raise
            continue
        if verdict.settled:
            return end
    return None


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

@dataclass(frozen=True)
class Job:
    """One transient: its .ic values, its length and the level vout is held at, through the whole of
    a start window or the ring-up of a final run."""

    tag: str
    starts: dict
    cycles: int
    hold: float | None = None
    release: int | None = None  # cycles after which the hold opens


@dataclass
class Waves:
    time: np.ndarray
    values: dict
    cpu_seconds: float = 0.0


@dataclass(frozen=True)
class Held:
    """What a start window with vout held gives: the mean of vout and the current the source takes
    from it (the output current of the cell less the load), the kick of each slow node, the
    residual noise of its cycle means and the running mean of each fast node."""

    vout: float
    current: float
    kicks: dict
    noise: dict
    running: dict = field(default_factory=dict)
    hold: float = 0.0
    ring: float | None = None  # cycles, the mode of the ring-up left on the current
    corrected: bool = False  # started with each slow node at its level less the kick


@dataclass
class Settled:
    verdict: Verdict
    waves: Waves
    vout_start: float
    cycles_run: int
    cpu_seconds: float
    history: list = field(default_factory=list)
    starts: dict = field(default_factory=dict)
    own_cycles: float = 0.0
    held: int = 0  # held windows run, the start windows included
    restarts: int = 0
    refusals: list = field(default_factory=list)  # what refused each final run that was not accepted


def _tail(time, period):
    first, count = whole_cycles(time, period)
    tail = int(count * TAIL_SHARE)
    if tail < SHORTEST_WINDOW:
        raise WindowError(f"a start window of {count} cycles is too short to be read")
    return first + count - tail, tail


def held_window(waves, period, hold, levels, modes, starts, running=(), current="i(vhold)", vout="vout"):
    """Read a start window in which a source held vout near hold, from the later half of its cycles.

    levels(v) gives the level of each slow node at vout = v and starts the value each started
    from. The kick is the jump of a slow node's deviation from its level, extrapolated back to
    the start along its own mode, less the deviation it started with.
    """
    names = [current, vout] + list(modes) + list(running)
    missing = [name for name in names if name not in waves.values]
    if missing:
        raise SteadyStateError(f"the start window holds no {', '.join(missing)}")
    time, arrays = _run_arrays(waves.time, {name: waves.values[name] for name in names})
    start, tail = _tail(time, period)

    def tail_means(name):
        return cycle_components(time, arrays[name], period, start, tail)[0]

    level = float(np.mean(tail_means(vout)))
    targets = levels(level)
    centres = start + np.arange(tail) + 0.5
    kicks, noise = {}, {}
    for name, tau in modes.items():
        if name not in targets or name not in starts:
            raise SteadyStateError(f"no level or start value for the slow node {name}")
        means = tail_means(name)
        weights = np.exp(-centres / tau)
        deviation = means - targets[name]
        kicks[name] = float(np.sum(deviation * weights) / np.sum(weights ** 2)) - (starts[name] - targets[name])

        # Third differences take out what is left of the ring-up, and white noise of sigma
        # gives them a variance of 20 sigma^2.
        noise[name] = math.sqrt(float(np.mean(np.diff(means, 3) ** 2)) / 20)
    means = {name: float(np.mean(tail_means(name))) for name in running}
    left, ring = ring_end(tail_means(current))
    return Held(level, left, kicks, noise, means, hold, ring)


def ring_end(means):
    """The current that a held window settles to, from the cycle means of its later half, and the
    mode of what the ring-up of the match leaves on it.

    The end of an exponential fitted to the means is taken when its mode is shorter than
    RING_SHARE of them, and their mean otherwise, with no mode.
    """
    fit = exponential_fit(means)
    if fit is not None and fit[1] < RING_SHARE * len(means):
        return fit[0], fit[1]
    return float(np.mean(means)), None


def secant(first, second):
    """The vout where the current into vout crosses zero, from two (vout, current) points."""
    (v1, i1), (v2, i2) = first, second
    if i1 == i2 or v1 == v2:
        raise SteadyStateError(f"the start windows give equal points ({v1} V, {i1} A) and ({v2} V, {i2} A)")
    estimate = v1 - i1 * (v2 - v1) / (i2 - i1)
    if not (math.isfinite(estimate) and estimate > 0):
        raise SteadyStateError(f"the secant puts vout at {estimate} V from ({v1} V, {i1} A) and ({v2} V, {i2} A)")
    return estimate


def output_conductance(first, second):
    """The fall of the current into vout per volt: the load in parallel with the cell's output."""
    (v1, i1), (v2, i2) = first, second
    conductance = -(i2 - i1) / (v2 - v1)
    if not (math.isfinite(conductance) and conductance > 0):
        raise SteadyStateError(f"the current into vout does not fall as vout rises, ({v1} V, {i1} A) and "
                               f"({v2} V, {i2} A), so vout has no mode of its own")
    return conductance


def start_windows(guess, error, floor):
    """vout of the two start windows: the guess less and plus its stated error, the lower never
    under floor. A guess whose upper window lies under the floor puts the pair at the floor and as
    far above it as the guess's lower window lies below, so the first step outward reaches that
    window."""
    if not (math.isfinite(guess) and guess > 0):
        raise SteadyStateError(f"the start guess must be a positive vout, not {guess}")
    if not 0 < error < 1:
        raise SteadyStateError(f"the stated error of the guess must lie between 0 and 1, not {error}")
    if not (math.isfinite(floor) and floor >= 0):
        raise SteadyStateError(f"the floor of the start windows must be a vout of 0 V or more, not {floor}")
    low, high = guess * (1 - error), guess * (1 + error)
    if high <= floor:
        return floor, 2 * floor - low
    return max(low, floor), high


def noise_window(noise, tau, bound):
    """The shortest window whose slope noise times tau stays at NOISE_AIM of the noise limit."""
    allowed = NOISE_AIM * NOISE_SHARE * bound / tau
    if noise <= 0:
        return SHORTEST_WINDOW
    # the standard error of a fitted slope over N cycles is noise sqrt(12 / (N^3 - N))
    window = max(math.ceil((12 * (noise / allowed) ** 2) ** (1 / 3)), SHORTEST_WINDOW)
    while noise * math.sqrt(12 / (window ** 3 - window)) > allowed:
        window += 1
    return window


def interpolate(first, second, level, name="kicks"):
    """The kicks or running means of two held windows taken to a vout, straight between them."""
    share = (level - first.vout) / (second.vout - first.vout)
    one, other = getattr(first, name), getattr(second, name)
    return {key: one[key] + share * (other[key] - one[key]) for key in one}


def outward_level(points, spacing):
    """vout of the next held window when every window so far gives a current of one sign: one
    spacing beyond the outermost window on the side where the answer lies, and never under half
    the lowest window."""
    if not (math.isfinite(spacing) and spacing > 0):
        raise SteadyStateError(f"the spacing of the held windows must be positive, not {spacing}")
    signs = {math.copysign(1.0, current) for _, current in points if current != 0}
    if len(signs) != 1 or any(current == 0 for _, current in points):
        raise SteadyStateError("the held windows already bracket the answer")
    volts = [level for level, _ in points]
    if signs == {1.0}:
        return max(volts) + spacing
    lowest = min(volts)
    return max(lowest - spacing, lowest / 2)


def brackets(first, second):
    """Whether the currents of two held windows lie on opposite sides of zero, or one is zero."""
    return first[1] == 0 or second[1] == 0 or (first[1] > 0) != (second[1] > 0)


def opposite(reads, check):
    """The held window nearest in vout to check whose current has the opposite sign."""
    others = [read for read in reads if read.current != 0 and (read.current > 0) != (check.current > 0)]
    if not others:
        raise SteadyStateError(f"no held window gives a current of the other sign than {check.current:.4e} A at "
                               f"{check.vout:.5f} V")
    return min(others, key=lambda read: abs(read.vout - check.vout))


def start_error(window, own, longest, hold, level):
    """The largest vout error at the end of the hold that a final run of two windows still accepts,
    when vout relaxes on its own mode and the check bounds it by the longest mode."""
    for name, value in (("window", window), ("own mode", own), ("longest mode", longest), ("vout", level)):
        if not (math.isfinite(value) and value > 0):
            raise SteadyStateError(f"the {name} must be positive, not {value}")
    centres = window + np.arange(window) + 0.5
    slope, _ = line_fit(np.exp(-(centres - hold) / own))
    return DRIFT_LIMIT * level / (longest * abs(float(slope)))


def exponential_fit(means):
    """End and time constant in cycles of A + B exp(-n / tau) fitted to cycle means, or None when
    the best time constant lies at the edge of the range searched (20 times under or over the
    length)."""
    means = np.asarray(means, dtype=float)
    count = means.size
    if count < SHORTEST_WINDOW:
        raise WindowError(f"{count} cycle means are too few to fit an exponential")
    index = np.arange(count, dtype=float)

    def residual(tau):
        basis = np.column_stack((np.ones(count), np.exp(-index / tau)))
        coefficients, *_ = np.linalg.lstsq(basis, means, rcond=None)
        return float(np.sum((basis @ coefficients - means) ** 2)), float(coefficients[0])

    grid = np.geomspace(count / 20, 20 * count, 161)
    errors = [residual(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, grid.size - 1):
        return None
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if residual(math.exp(left))[0] < residual(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    return residual(tau)[1], tau


def restart_vout(waves, period, window, own, drifted, vout="vout"):
    """vout of the next final run and the reason, from a refused run.

    vout starts at the last cycle mean. Where its own drift refused the run, it moves toward the
    end of an exponential fitted to the window. With a fitted mode within AGREEMENT of own the move
    is held to MOVE_LIMIT times the error left on own (own times the slope over the last LAST_PART
    of the window). A longer fitted mode is that of gates that follow vout and drag it, and the
    move is then held to MOVE_LIMIT times the error left on the fitted mode. A shorter one is not
    taken.
    """
    time, arrays = _run_arrays(waves.time, {vout: waves.values[vout]})
    first, count = whole_cycles(time, period)
    if count < window:
        raise WindowError(f"the run holds {count} whole cycles, fewer than the window of {window}")
    means, _ = cycle_components(time, arrays[vout], period, first + count - window, window)
    last = float(means[-1])
    if not drifted:
        return last, "last cycle mean"
    fit = exponential_fit(means)
    if fit is None:
        return last, "last cycle mean, no exponential fits the window"
    end, tau = fit
    if tau < (1 - AGREEMENT) * own:
        return last, (f"last cycle mean, the fitted mode of {tau:.1f} cycles is shorter than the own mode "
                      f"of {own:.1f}")
    mode, name = (own, "own") if tau <= (1 + AGREEMENT) * own else (tau, "fitted")
    part = max(int(window * LAST_PART), SHORTEST_WINDOW)
    slope, _ = line_fit(means[-part:])
    left = mode * abs(float(slope))
    move = min(max(end - last, -MOVE_LIMIT * left), MOVE_LIMIT * left)
    held = " (held)" if move != end - last else ""
    return last + move, (f"last cycle mean moved {move * 1e3:+.3f} mV{held} toward the fitted end of "
                         f"{end:.5f} V, mode {tau:.1f} cycles, {left * 1e3:.3f} mV left on the {name} mode")


def release_step(waves, period, release, hold, vout="vout"):
    """The step of vout's cycle mean from the level it was held at to its first free cycle."""
    time, arrays = _run_arrays(waves.time, {vout: waves.values[vout]})
    first, count = whole_cycles(time, period)
    if first > release or first + count <= release:
        raise WindowError(f"the run holds no whole cycle at the release after {release} cycles")
    return float(cycle_components(time, arrays[vout], period, release, 1)[0][0]) - hold


def gate_offsets(waves, period, window, levels, modes, vout="vout"):
    """Where each slow node settles against its level, from a refused run.

    A gate can carry a DC current at large swing, so its mean settles off the level behind its
    Rg. The offset is the end of an exponential fitted to its deviation from its level over the
    window, where the fitted mode is shorter than twice the window, and its last deviation
    otherwise.
    """
    names = [vout] + list(modes)
    missing = [name for name in names if name not in waves.values]
    if missing:
        raise SteadyStateError(f"the run holds no {', '.join(missing)}")
    time, arrays = _run_arrays(waves.time, {name: waves.values[name] for name in names})
    first, count = whole_cycles(time, period)
    if count < window:
        raise WindowError(f"the run holds {count} whole cycles, fewer than the window of {window}")
    start = first + count - window
    volts = cycle_components(time, arrays[vout], period, start, window)[0]
    targets = [levels(float(level)) for level in volts]
    offsets = {}
    for name in modes:
        means = cycle_components(time, arrays[name], period, start, window)[0]
        deviation = means - np.array([target[name] for target in targets])
        fit = exponential_fit(deviation)
        offsets[name] = fit[0] if fit is not None and fit[1] < 2 * window else float(deviation[-1])
    return offsets


def settle(simulate, nodes, period, cstore, guess, modes, levels, error=0.3, floor=0.0, running=(),
           start_cycles=25, check_cycles=30, final_cycles=200, hold_cycles=HOLD_CYCLES, restarts=RESTARTS, vout="vout",
           current="i(vhold)"):
    """Settle a bench from held windows and final runs that hold vout through the ring-up.

    simulate takes a list of Jobs and returns their Waves in order. modes maps each slow node
    other than vout to its own mode in cycles, and levels(v) gives the level that each of them
    and every other node with a start value takes in steady state at vout = v. running names
    fast nodes that start at the running mean read from the held windows. The acceptance
    bounds of the check come from nodes and are not used to start or restart a run.
    """
    low, high = start_windows(guess, error, floor)
    history = []
    if low > guess * (1 - error):
        history.append(f"lower start window raised from {guess * (1 - error):.5f} V to the floor of {floor:.5f} V"
                       + (", the guess lies under it" if guess * (1 + error) <= floor else ""))
    cpu, cycles_run, reads, held = 0.0, 0, [], 0

    def note(read, waves, cycles, kind):
        kicks = ", ".join(f"{name} {kick * 1e3:+.2f} mV" for name, kick in read.kicks.items())
        ring = "" if read.ring is None else f" at the end of a {read.ring:.1f}-cycle ring-up"
        history.append(f"{kind} window held at {read.hold:.5f} V: vout {read.vout:.5f} V, current into vout "
                       f"{read.current:.4e} A{ring}, kicks {kicks} ({cycles} cycles, {waves.cpu_seconds:.2f} s of CPU)")

    def hold_windows(jobs, kind):
        nonlocal cpu, cycles_run, held
        windows = simulate(jobs)
        found = []
        for job, waves in zip(jobs, windows):
            read = held_window(waves, period, job.hold, levels, modes, job.starts, running, current, vout)
            read = dataclasses.replace(read, corrected=kind in ("check", "falsi"))
            note(read, waves, job.cycles, kind)
            cpu += waves.cpu_seconds
            cycles_run += job.cycles
            held += 1
            found.append(read)
        reads.extend(found)
        return found

    def corrected(level, kicks, means):
        starts = levels(level)
        starts.update(means)
        starts.update({name: starts[name] - kick for name, kick in kicks.items()})
        starts[vout] = level
        return starts

    def failed(message):
        failure = SteadyStateError(message)
        failure.history = tuple(history)
        return failure

    # BRACKET
    # Windows step outward by their spacing until their currents change sign.
    hold_windows([Job(f"start{index + 1}", {vout: level, **levels(level)}, start_cycles, hold=level)
                  for index, level in enumerate((low, high))], "start")
    spacing = high - low
    for step in range(OUTWARD_STEPS + 1):
        points = [(read.vout, read.current) for read in reads]
        if any(brackets(points[-1], point) for point in points[:-1]):
            break
        if step == OUTWARD_STEPS:
            raise failed(f"the held windows at {', '.join(f'{level:.4f}' for level, _ in points)} V give currents of "
                         f"one sign after {OUTWARD_STEPS} steps outward")
        level = outward_level(points, spacing)
        if level < floor:
            history.append(f"outward window at {level:.5f} V, under the floor of {floor:.5f} V")
        hold_windows([Job(f"outward{step + 1}", {vout: level, **levels(level)}, start_cycles, hold=level)],
                     "outward")
    newest = reads[-1]
    partner = min((read for read in reads[:-1] if brackets((read.vout, read.current), (newest.vout, newest.current))),
                  key=lambda read: abs(read.vout - newest.vout))
    estimate = secant((partner.vout, partner.current), (newest.vout, newest.current))

    # CHECK WINDOW
    # The bracket's currents carry the kick of the gates, so the check window at the secant
    # starts every slow node at its level less that kick and reads the current that is left.
    check = hold_windows([Job("check", corrected(estimate, interpolate(partner, newest, estimate),
                                                  interpolate(partner, newest, estimate, "running")),
                              check_cycles, hold=estimate)], "check")[0]
    other = None if check.current == 0 else opposite(reads, check)
    ends = (partner, newest) if other is None else (other, check)
    own = cstore / output_conductance(*((read.vout, read.current) for read in ends)) / period

    bound = DRIFT_LIMIT * check.vout
    longest = max(node.tau_cycles for node in nodes if node.tau_cycles is not None)
    largest = max(check.noise.values(), default=0.0)
    window = max(final_cycles // 2, noise_window(largest, longest, bound))
    accepted = start_error(window, own, longest, hold_cycles, check.vout)
    history.append(f"first final window {window} cycles for a residual noise of {largest:.2e} V in the check "
                   f"window, own mode of vout {own:.1f} cycles, a start within {accepted * 1e3:.3f} mV of the end "
                   f"accepted")

    # REGULA FALSI
    # Each step lies between the newest window and the nearest of the other sign, and held
    # windows repeat it until it is smaller than the start error the first final window accepts.
    # Where the same window of the other sign is kept, its current is halved (the Illinois rule),
    # so a bending current cannot hold the steps on one side.
    target, weight = check.vout, 1.0
    for step in range(FALSI_STEPS + 1):
        if other is None:
            break
        target = secant((other.vout, weight * other.current), (check.vout, check.current))
        move = target - check.vout
        history.append(f"regula falsi between {check.vout:.5f} V and {other.vout:.5f} V"
                       + (f" at {weight:g} of its current" if weight != 1 else "")
                       + f": {target:.5f} V, a step of {move * 1e3:+.3f} mV")
        # A window of the other sign that still carries its kick can be of the wrong sign. When the
        # step lands nearer to it than to the newest window, it is held again with the kick cancelled.
        doubtful = not other.corrected and abs(target - other.vout) < abs(move)
        if abs(move) < accepted and not doubtful:
            break
        if step == FALSI_STEPS:
            history.append(f"the step is still over {accepted * 1e3:.3f} mV after {FALSI_STEPS} held windows")
            break

        level = other.vout if doubtful else target
        newest = hold_windows([Job(f"falsi{step + 1}", corrected(level, check.kicks,
                                                                  interpolate(other, check, level, "running")),
                                   check_cycles, hold=level)], "falsi")[0]
        if newest.current == 0:
            check, other, target = newest, None, newest.vout
            break
        if doubtful and (newest.current > 0) == (check.current > 0):
            # the bracket was false, so the steps go on outward from the window just held
            history.append(f"the window at {newest.vout:.5f} V held with its kick cancelled keeps the sign of the "
                           f"check window")
            reads[:] = [read for read in reads if read.corrected]
            check = newest
            try:
                other = opposite(reads, check)
            except SteadyStateError:
                other = None
            while other is None:
                if len(reads) > FALSI_STEPS + OUTWARD_STEPS:
                    raise failed(f"the held windows with their kick cancelled give currents of one sign up to "
                                 f"{check.vout:.4f} V")
                level = outward_level([(read.vout, read.current) for read in reads], spacing)
                check = hold_windows([Job(f"falsi_outward{len(reads)}", corrected(level, check.kicks,
                                                                                check.running),
                                          check_cycles, hold=level)], "falsi")[0]
                if check.current == 0:
                    target = check.vout
                    break
                other = opposite(reads, check) if any(brackets((read.vout, read.current), (check.vout, check.current))
                                                      for read in reads[:-1]) else None
            weight = 1.0
            continue
        kept = other
        check = newest
        other = opposite(reads, check)
        weight = weight / 2 if other is kept else 1.0
        if other.corrected:
            own = cstore / output_conductance((other.vout, other.current), (check.vout, check.current)) / period
            accepted = start_error(window, own, longest, hold_cycles, check.vout)
    if other is not None:
        own = cstore / output_conductance((other.vout, other.current), (check.vout, check.current)) / period
    kicks = check.kicks
    means = check.running if other is None else interpolate(other, check, target, "running")

    # FINAL RUNS
    begin = corrected(target, kicks, means)
    cycles = 2 * window
    reason, refusals = "", []
    for attempt in range(restarts + 1):
        waves = simulate([Job(f"final{attempt}", begin, cycles, hold=begin[vout], release=hold_cycles)])[0]
        cpu += waves.cpu_seconds
        cycles_run += cycles
        label = f"final run of {cycles} cycles, window {window}"
        try:
            verdict = judge(waves.time, waves.values, period, nodes, window, vout)
        except WindowError as refusal:
            if refusal.verdict is None:
                raise
            worst = refusal.verdict.worst(refusal.verdict.noise)
            reason = f"undecided for noise, {worst.name} at {worst.value:.3e} against {worst.limit:g}"
            refusals.append(f"noise {worst.name}")
            history.append(f"{label}: {reason} ({waves.cpu_seconds:.2f} s of CPU)")
            growth = max(LENGTHENING, (worst.value / (NOISE_AIM * NOISE_SHARE)) ** (2 / 3))
            window = math.ceil(window * growth)
            cycles = 2 * window
            continue
        if verdict.settled:
            history.append(f"{label}: accepted ({waves.cpu_seconds:.2f} s of CPU)")
            return Settled(verdict, waves, begin[vout], cycles_run, cpu, history, begin, own,
                           held=held, restarts=attempt, refusals=refusals)
        worst = verdict.worst(verdict.failures())
        kind = "drift" if worst in verdict.drifts else "harmonic change"
        reason = f"refused for {kind}, {worst.name} at {worst.value:.3e} against {worst.limit:g}"
        refusals.append(f"{kind.split()[0]} {worst.name}")
        history.append(f"{label}: {reason} ({waves.cpu_seconds:.2f} s of CPU)")
        if attempt == restarts:
            break

        # Every restart holds vout through the ring-up again and starts the gates at their level,
        # with the offset the refused run showed, less the kick, because a gate that takes the
        # whole kick again is refused once more.
        drifted = any(figure.name == f"{vout} mean" and not figure.passed for figure in verdict.drifts)
        level, how = restart_vout(waves, period, window, own, drifted, vout)

        offsets = gate_offsets(waves, period, window, levels, modes, vout)
        time, arrays = _run_arrays(waves.time, {key: waves.values[key] for key in running})
        first, count = whole_cycles(time, period)
        means = {key: float(np.mean(cycle_components(time, arrays[key], period, first + count - window,
                                                     window)[0])) for key in running}
        step = release_step(waves, period, hold_cycles, begin[vout], vout)
        begin = corrected(level, {name: kick - offsets[name] for name, kick in kicks.items()}, means)

        # vout steps as the hold opens, because the ripple forms on the storage capacitor only
        # then, so the hold is set that step away from where vout and the gate levels are meant
        # to run
        begin[vout] = level - step
        how += f", held {-step * 1e3:+.3f} mV off for the step at the release"
        if not (math.isfinite(begin[vout]) and begin[vout] > 0):
            raise failed(f"the restart puts {vout} at {begin[vout]} V")
        history.append(f"restart from the {how}: "
                       + ", ".join(f"{name} {value:.5f} V" for name, value in begin.items()))
    raise failed(f"not settled after {restarts} restarts, {cycles_run} cycles in all: {reason}")
