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
TAIL_SHARE = 0.5  # of a start window, where its current, kicks and noise are read
RESTART_GROWTH = 2.0  # largest tau multiple by which a restart scales a slope back to the start
RESTART_REACH = 3.0  # largest restart step, in excursions of the refused run
RESTARTS = 3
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
                          f"a tenth is the most", verdict)
    verdict.settled = True
    return verdict


def first_accepted(time, waves, period, nodes, window, vout="vout"):
    """The cycles of a run up to the end of the first of its back-to-back windows, counted from
    t = 0, that the check accepts, or None when it accepts none. An undecided window counts as
    not accepted."""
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
                            period, nodes, window, vout)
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
    return Held(level, float(np.mean(tail_means(current))), kicks, noise, means, hold)


def storage_current(waves, period, cstore, vout="vout"):
    """Cycle-mean vout and the mean current into the storage capacitor over the later half of a run."""
    time, arrays = _run_arrays(waves.time, {vout: waves.values[vout]})
    start, tail = _tail(time, period)
    means, _ = cycle_components(time, arrays[vout], period, start, tail)
    slope, _ = line_fit(means)
    return float(np.mean(means)), cstore * float(slope) / period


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
    under floor."""
    if not (math.isfinite(guess) and guess > 0):
        raise SteadyStateError(f"the start guess must be a positive vout, not {guess}")
    if not 0 < error < 1:
        raise SteadyStateError(f"the stated error of the guess must lie between 0 and 1, not {error}")
    if not (math.isfinite(floor) and floor >= 0):
        raise SteadyStateError(f"the floor of the start windows must be a vout of 0 V or more, not {floor}")
    low, high = guess * (1 - error), guess * (1 + error)
    if high <= floor:
        raise SteadyStateError(f"both start windows, {low:.4g} V and {high:.4g} V, lie under the floor of "
                               f"{floor:.4g} V")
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


def newton(points, check):
    """The vout where the current into vout is zero, one Newton step from the check window.

    The slope is that of the parabola through the three held windows at the check window,
    or of the chord through the other two when the parabola does not fall there.
    """
    volts = np.array([point[0] for point in points] + [check[0]])[-3:]
    amps = np.array([point[1] for point in points] + [check[1]])[-3:]
    if len(set(volts.tolist())) < 3:
        slope = -output_conductance(*points[:2])
    else:
        curve = np.polyfit(volts, amps, 2)
        slope = float(np.polyval(np.polyder(curve), check[0]))
        if not slope < 0:
            slope = -output_conductance(*points[:2])
    estimate = check[0] - check[1] / slope
    if not (math.isfinite(estimate) and estimate > 0):
        raise SteadyStateError(f"the check window puts vout at {estimate} V")
    return estimate, -slope


def restart_starts(waves, period, window, starts, modes, own, vout="vout"):
    """Start values of the next final run, from the slopes at the end of a refused one.

    A slow node relaxes as x(t) = T + (x0 + K - T) exp(-t / tau) on its own mode, where K is what
    is left of the kick of the match ringing up. The slope fitted over the window is the slope at
    its middle, t_mid, so starting from x0 + tau slope exp(t_mid / tau) cancels what is left.
    vout restarts on its own mode at the mean of the window plus own times its slope.
    """
    slow = {vout: own, **modes}
    missing = [name for name in slow if name not in starts]
    if missing:
        raise SteadyStateError(f"no start value for {', '.join(missing)}, so no restart can be derived")
    time, arrays = _run_arrays(waves.time, {name: waves.values[name] for name in slow})
    first, count = whole_cycles(time, period)
    if count < window:
        raise WindowError(f"the run holds {count} whole cycles, fewer than the window of {window}")
    middle = count - window / 2
    following = {}
    for name, tau in slow.items():
        means, _ = cycle_components(time, arrays[name], period, first, count)
        slope, _ = line_fit(means[-window:])
        slope = float(slope)
        start = starts[name]
        if name == vout:
            value = float(np.mean(means[-window:])) + tau * slope
        else:
            value = start + tau * slope * math.exp(min(middle / tau, RESTART_GROWTH))

        # Where the mode is not the single exponential assumed, the step is held to a few times
        # the largest excursion that the run itself showed.
        reach = RESTART_REACH * float(np.max(np.abs(means - start)))
        following[name] = min(max(value, start - reach), start + reach)
    if not (math.isfinite(following[vout]) and following[vout] > 0):
        raise SteadyStateError(f"the restart puts {vout} at {following[vout]} V")
    return following


def settle(simulate, nodes, period, cstore, guess, modes, levels, error=0.3, floor=0.0, running=(),
           start_cycles=25, check_cycles=30, final_cycles=200, hold_cycles=HOLD_CYCLES, restarts=RESTARTS, vout="vout",
           current="i(vhold)"):
    """Settle a bench from held start windows and final runs that hold vout through the ring-up.

    simulate takes a list of Jobs and returns their Waves in order. modes maps each slow node
    other than vout to its own mode in cycles, and levels(v) gives the level that each of them
    and every other node with a start value takes in steady state at vout = v. running names
    fast nodes that start at the running mean read from the held windows. The acceptance
    bounds of the check come from nodes and are not used to start or restart a run.
    """
    low, high = start_windows(guess, error, floor)
    history = []
    if low > guess * (1 - error):
        history.append(f"lower start window raised from {guess * (1 - error):.5f} V to the floor of {floor:.5f} V")

    def note(read, waves, cycles):
        kicks = ", ".join(f"{name} {kick * 1e3:+.2f} mV" for name, kick in read.kicks.items())
        history.append(f"window held at {read.hold:.5f} V: vout {read.vout:.5f} V, current into vout "
                       f"{read.current:.4e} A, kicks {kicks} ({cycles} cycles, {waves.cpu_seconds:.2f} s of CPU)")

    # BRACKET
    jobs = [Job(f"start{index + 1}", {vout: level, **levels(level)}, start_cycles, hold=level)
            for index, level in enumerate((low, high))]
    windows = simulate(jobs)
    reads = [held_window(waves, period, job.hold, levels, modes, job.starts, running, current, vout)
             for job, waves in zip(jobs, windows)]
    for read, waves in zip(reads, windows):
        note(read, waves, start_cycles)
    cpu = sum(waves.cpu_seconds for waves in windows)
    cycles_run = 2 * start_cycles
    points = [(read.vout, read.current) for read in reads]
    estimate = secant(*points)

    # CHECK WINDOW
    # The bracket's currents carry the kick of the gates, so the check window at the secant
    # starts every slow node at its level less that kick and reads the current that is left.
    slope = {key: (reads[1].running[key] - reads[0].running[key]) / (reads[1].vout - reads[0].vout)
             for key in running}
    kicks = interpolate(*reads, estimate)
    means = interpolate(*reads, estimate, "running")
    check_levels = levels(estimate)
    check_starts = {**check_levels, **means, vout: estimate}
    check_starts.update({name: check_levels[name] - kick for name, kick in kicks.items()})
    waves = simulate([Job("check", check_starts, check_cycles, hold=estimate)])[0]
    check = held_window(waves, period, estimate, levels, modes, check_starts, running, current, vout)
    note(check, waves, check_cycles)
    cpu += waves.cpu_seconds
    cycles_run += check_cycles
    target, conductance = newton(points, (check.vout, check.current))
    means = {key: check.running[key] + slope[key] * (target - check.vout) for key in running}
    kicks = check.kicks
    own = cstore / conductance / period
    history.append(f"secant {estimate:.5f} V, Newton from the check window {target:.5f} V, own mode of vout "
                   f"{own:.1f} cycles")

    # FIRST FINAL RUN
    final_levels = levels(target)
    begin = {**final_levels, **means}
    begin.update({name: final_levels[name] - kick for name, kick in kicks.items()})
    begin[vout] = target

    bound = DRIFT_LIMIT * target
    longest = max(node.tau_cycles for node in nodes if node.tau_cycles is not None)
    largest = max(check.noise.values(), default=0.0)
    window = max(final_cycles // 2, noise_window(largest, longest, bound))
    history.append(f"first final window {window} cycles for a residual noise of {largest:.2e} V "
                   f"in the check window")

    cycles = 2 * window
    reason = ""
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
            history.append(f"{label}: {reason} ({waves.cpu_seconds:.2f} s of CPU)")
            growth = max(LENGTHENING, (worst.value / (NOISE_AIM * NOISE_SHARE)) ** (2 / 3))
            window = math.ceil(window * growth)
            cycles = 2 * window
            continue
        if verdict.settled:
            history.append(f"{label}: accepted ({waves.cpu_seconds:.2f} s of CPU)")
            return Settled(verdict, waves, begin[vout], cycles_run, cpu, history, begin, own)
        worst = verdict.worst(verdict.failures())
        kind = "drift" if worst in verdict.drifts else "harmonic change"
        reason = f"refused for {kind}, {worst.name} at {worst.value:.3e} against {worst.limit:g}"
        history.append(f"{label}: {reason} ({waves.cpu_seconds:.2f} s of CPU)")
        if attempt == restarts:
            break

        # vout's own mode is refreshed from the storage current of the refused run
        level, charging = storage_current(waves, period, cstore, vout)
        if abs(level - target) > 1e-4 * target:
            try:
                conductance = output_conductance((target, 0.0), (level, charging))
            except SteadyStateError:
                pass
            else:
                own = cstore / conductance / period
        begin = {**begin, **restart_starts(waves, period, window, begin, modes, own, vout)}
        time, arrays = _run_arrays(waves.time, {key: waves.values[key] for key in running})
        first, count = whole_cycles(time, period)
        begin.update({key: float(np.mean(cycle_components(time, arrays[key], period, first + count - window,
                                                          window)[0])) for key in running})
        history.append(f"restart on own modes (vout {own:.1f} cycles): "
                       + ", ".join(f"{name} {value:.5f} V" for name, value in begin.items()))
    failure = SteadyStateError(f"not settled after {restarts} restarts, {cycles_run} cycles in all: {reason}")
    failure.history = tuple(history)
    raise failure
