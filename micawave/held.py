"""The start that holds every slow node of the rf bench in one continuous run of libngspice."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from micawave import predict, shared, steady, tables

# HOLDS
# Each hold senses its node through two buffered RC stages, so it injects a DC current only and leaves
# the node its RF swing, and it pulls with a time constant of HOLD_CYCLES against the node's
# capacitance, slow enough that the filtered loop does not ring. Stages of one cycle let enough of
# the gate swing through that the held state of the first cut at -10 dBm into 100 kOhm sat 1 % of
# vout above the free end.
FILTER_CYCLES = 3.0
FILTER_OHM = 1e3
HOLD_CYCLES = 16.0

# WINDOWS, in cycles
RING_CYCLES = 40  # the match rings up with every node held
WINDOW_CYCLES = 20  # a held window, read over its second half
FINAL_CYCLES = 60  # the first window judged after the release
JUDGE_EVERY = 50
BUDGET_CYCLES = 480
LIMIT_CYCLES = 1440

# A run resumed from a stop at a zero crossing of the drive (a whole or a half cycle) failed at its first
# step at ff_hot, so every stop lies a quarter cycle past the cycle that it ends.
STOP_PHASE = 0.25

# UPDATE
FIRST_SLOPE_LOADS = 3.0  # the first slope of the output current against vout, in loads
CHORD_FACTOR = 3.0  # a secant chord stays within this factor of the first
STEP_SHARE = 0.2  # of vout, the largest move of vout in one window
STEP_TOLERANCE = 0.25  # of the drift bound, the largest move of any hold level before the release
GATE_TOLERANCE = 0.1  # of the drift bound, the largest move of a gate level, which sets the current of
# a device in weak inversion by a tenth for every 2.5 mV
AITKEN_RATIO = 10.0
GATE_STEP = 0.02  # V, the largest move of a gate in one window beside the move of its bias  # the largest ratio of two gate steps whose series is summed


class HeldError(steady.SteadyStateError):
    """A held start that cannot be set up or does not settle within its limit, with its history."""

    def __init__(self, message, history=()):
        super().__init__(message)
        self.history = list(history)


@dataclass
class Hold:
    node: str
    capacitance: float  # F
    level: float  # V

    def name(self):
        return self.node.replace(".", "_")

    def conductance(self, period):
        return self.capacitance / (HOLD_CYCLES * period)


@dataclass
class Network:
    """The DC bias distribution: resistors, the nodes held at a level against ground or vout, and the
    gates that draw their DC current from it."""

    resistors: list  # (a, b, Ohm)
    fixed: dict  # node to (reference, V): reference is "0" or "vout"

    def levels(self, draws, vout):
        """Every free node's voltage when each node of draws takes that current out of the network."""
        nodes = sorted({name for a, b, _ in self.resistors for name in (a, b)} - set(self.fixed))
        index = {name: position for position, name in enumerate(nodes)}
        matrix = np.zeros((len(nodes), len(nodes)))
        injection = np.zeros(len(nodes))
        fixed = {name: (vout if reference == "vout" else 0.0) + value for name, (reference, value) in self.fixed.items()}
        for a, b, ohm in self.resistors:
            if not ohm > 0:
                raise HeldError(f"a resistance of {ohm} Ohm between {a} and {b}")
            conductance = 1 / ohm
            for here, there in ((a, b), (b, a)):
                if here in index:
                    matrix[index[here], index[here]] += conductance
                    if there in index:
                        matrix[index[here], index[there]] -= conductance
                    else:
                        injection[index[here]] += conductance * fixed[there]
        for name, current in draws.items():
            if name not in index:
                raise HeldError(f"{name} is not a free node of the bias network")
            injection[index[name]] -= current
        try:
            solved = np.linalg.solve(matrix, injection)
        except np.linalg.LinAlgError:
            raise HeldError(f"the bias network floats at {', '.join(nodes)}") from None
        return dict(zip(nodes, solved))


@dataclass
class Window:
    """Cycle means over the read part of a held window."""

    node: dict  # node to (mean, slope per cycle)
    supplied: dict  # node to the mean current its hold drives into it, A


@dataclass
class Result:
    verdict: steady.Verdict
    waves: steady.Waves
    cycles_run: int
    released_at: int
    held_windows: int
    history: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)  # the hold levels at the release


# SETUP

def bench_network(bench, cell_netlist):
    """The bias distribution of the rf bench and the gate nodes with the capacitance each is held by."""
    cell = predict.read_cell(cell_netlist)
    elements = predict.read_passives(cell, "tt" if bench.corner not in tables.TABLE_CORNERS else bench.corner,
                                     bench.frequency, 1)
    rbn, rbp = bench.replica_resistances()
    resistors = [("bn", "vbn", rbn), ("bp", "vbp", rbp)]
    capacitance = {}
    omega = 2 * math.pi * bench.frequency
    for device in cell.devices:
        gate = f"xdut.{device.gate}"
        bias = "vbn" if device.kind == "nmos" else "vbp"
        for element, passive in zip(elements, cell.passives):
            if device.gate not in element.nodes:
                continue
            if passive.model == "rhigh" and bias in element.nodes:
                resistors.append((gate, bias, 1 / element.admittance[0, 0, 0].real))
            elif passive.model == "cap_cmim":
                position = element.nodes.index(device.gate)
                capacitance[gate] = capacitance.get(gate, 0.0) + element.admittance[1, position, position].imag / omega
        table = tables.load(device.kind, bench.corner if bench.corner in tables.TABLE_CORNERS else "tt")
        capacitance[gate] = capacitance.get(gate, 0.0) + float(table.terminal_capacitance("cgg", 0.0, 0.0,
                                                                                           device.width))
    gates = sorted(capacitance)
    if len([r for r in resistors if r[0] in gates]) != len(gates):
        raise HeldError(f"{cell_netlist}: not every gate has one Rg to its bias node")
    network = Network(resistors, {"bn": ("0", bench.bias_n), "bp": ("vout", -bench.bias_p)})
    return network, capacitance


def setup_text(bench, holds, starts, control_level=1.0):
    period = bench.period
    step = period / bench.steps_per_cycle
    filter_farad = FILTER_CYCLES * period / FILTER_OHM
    lines = bench.parameter_lines()
    for hold in holds:
        name = hold.name()
        lines += [f"Esense1_{name} sense1_{name} 0 {hold.node} 0 1",
                  f"Rsense1_{name} sense1_{name} sensed1_{name} {FILTER_OHM:g}",
                  f"Csense1_{name} sensed1_{name} 0 {filter_farad:.9g}",
                  f"Esense2_{name} sense2_{name} 0 sensed1_{name} 0 1",
                  f"Rsense2_{name} sense2_{name} sensed2_{name} {FILTER_OHM:g}",
                  f"Csense2_{name} sensed2_{name} 0 {filter_farad:.9g}",
                  f"Vlevel_{name} level_{name} 0 dc {hold.level:.9g}",
                  f"Ghold_{name} {hold.node} 0 sensed2_{name} level_{name} {control_level * hold.conductance(period):.9g}"]
    initial = dict(starts)
    initial.update({f"sensed1_{hold.name()}": hold.level for hold in holds})
    initial.update({f"sensed2_{hold.name()}": hold.level for hold in holds})
    saved = ["vout", "rfp", "rfn", "xdut.xp", "xdut.xn"] + [hold.node for hold in holds if hold.node != "vout"]
    saved += [f"sensed2_{hold.name()}" for hold in holds]
    lines += [".ic " + " ".join(f"v({name})={value:.9g}" for name, value in initial.items()),
              ".save " + " ".join(f"v({name})" for name in dict.fromkeys(saved)) + " i(vip) i(vin)",
              ]
    return "\n".join(lines) + "\n", step


# READING

def read_window(session, holds, period, end, cycles):
    time = session.vector("time")
    read = cycles // 2
    first = end - read
    node, supplied = {}, {}
    for hold in holds:
        values = session.vector(f"v({hold.node})")
        means = steady.cycle_components(time, values, period, first, read)[0]
        slope, _ = steady.line_fit(means)
        node[hold.node] = (float(np.mean(means)), float(slope))
        sensed = steady.cycle_components(time, session.vector(f"v(sensed2_{hold.name()})"), period, first, read)[0]
        supplied[hold.node] = -hold.conductance(period) * (float(np.mean(sensed)) - hold.level)
    return Window(node, supplied)


# START

def settle(bench, guess, deck_text, cell_netlist, folder, corner_text, session=None):
    history = []
    try:
        return _settle(bench, guess, deck_text, cell_netlist, folder, corner_text, session, history)
    except shared.SharedError as error:
        raise HeldError(str(error), history) from None


def _settle(bench, guess, deck_text, cell_netlist, folder, corner_text, session, history):
    """Hold vout and every gate, move the holds until they stand still, release them together and
    judge the free run every JUDGE_EVERY cycles up to LIMIT_CYCLES."""
    period = bench.period
    network, capacitance = bench_network(bench, cell_netlist)
    gate_levels = bench.operating_point(guess)
    holds = [Hold("vout", bench.cstore, guess)] + [Hold(gate, capacitance[gate], gate_levels[gate])
                                                    for gate in sorted(capacitance)]
    starts = {"vout": guess, "xdut.xp": guess / 2, "xdut.xn": guess / 2}
    starts.update(gate_levels)
    setup, step = setup_text(bench, holds, starts)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spi").write_text(corner_text)
    (folder / "setup.spi").write_text(setup)
    (folder / "cell.spice").write_text(Path(cell_netlist).read_text())
    session = session or shared.Session(folder)
    session.load(deck_text)
    analysis = f"tran {step:.12g} {(LIMIT_CYCLES + 1) * period:.12g} 0 {step:.12g}"

    cycles = RING_CYCLES
    session.run_until((cycles + STOP_PHASE) * period, analysis)
    last = None
    first_chord = chord = -FIRST_SLOPE_LOADS / bench.rload
    held_windows = 0
    last_steps = {}
    hold_by_node = {hold.node: hold for hold in holds}
    while True:
        cycles += WINDOW_CYCLES
        if cycles > LIMIT_CYCLES:
            raise HeldError(f"the holds still move after {cycles - WINDOW_CYCLES} cycles", history)
        session.run_until((cycles + STOP_PHASE) * period, "")
        held_windows += 1
        window = read_window(session, holds, period, cycles, WINDOW_CYCLES)

        # vout by a secant on the net current the circuit gives it
        vout_hold = hold_by_node["vout"]
        mean, slope = window.node["vout"]
        net = vout_hold.capacitance * slope / period - window.supplied["vout"]
        bound = steady.DRIFT_LIMIT * vout_hold.level
        if last is not None and abs(vout_hold.level - last[0]) >= STEP_TOLERANCE * bound:
            secant = (net - last[1]) / (vout_hold.level - last[0])
            if secant < 0:
                chord = min(max(secant, first_chord * CHORD_FACTOR), first_chord / CHORD_FACTOR)
        step_vout = -net / chord
        step_vout = max(min(step_vout, STEP_SHARE * vout_hold.level), -STEP_SHARE * vout_hold.level)
        last = (vout_hold.level, net)
        new_vout = vout_hold.level + step_vout

        # every gate where its hold would supply nothing: the hold's current, less what still charges
        # the node, is taken over by the bias network, whose response comes from one linear solve
        supplied = {hold.node: window.supplied[hold.node] - hold.capacitance * window.node[hold.node][1] / period
                    for hold in holds[1:]}
        moved = network.levels(supplied, new_vout)
        still = network.levels({name: 0.0 for name in supplied}, vout_hold.level)
        followed = network.levels({name: 0.0 for name in supplied}, new_vout)
        solved = {}
        for hold in holds[1:]:
            # A gate moves with vout where its bias hangs from vout, and by at most GATE_STEP beside that,
            # because the first windows read the hold still charging its node
            along = followed[hold.node] - still[hold.node]
            own = moved[hold.node] - followed[hold.node]
            solved[hold.node] = hold.level + along + max(min(own, GATE_STEP), -GATE_STEP)

        bound = steady.DRIFT_LIMIT * new_vout
        steps = {"vout": step_vout}
        for hold in holds[1:]:
            # A gate's update overshoots by the hold current still charging its node, by a ratio that
            # repeats from window to window, so the geometric series of its steps is summed
            step = solved[hold.node] - hold.level
            previous = last_steps.get(hold.node)
            if previous is not None and abs(previous) > STEP_TOLERANCE * bound:
                ratio = step / previous
                if -AITKEN_RATIO < ratio < 1 - 1 / AITKEN_RATIO:
                    step = step / (1 - ratio)
            steps[hold.node] = step
            solved[hold.node] = hold.level + step
        last_steps = {name: value for name, value in steps.items()}
        history.append(f"held window at {cycles} cycles: vout {vout_hold.level:.6g} V, net {net:.4g} A, "
                       + ", ".join(f"{name} step {value * 1e3:.3g} mV" for name, value in steps.items())
                       + ", hold currents " + ", ".join(f"{name} {value * 1e9:.3g} nA"
                                                        for name, value in supplied.items()))
        vout_hold.level = new_vout
        for hold in holds[1:]:
            hold.level = solved[hold.node]
        for hold in holds:
            session.command(f"alter Vlevel_{hold.name()} dc = {hold.level:.12g}")
        if abs(steps["vout"]) < STEP_TOLERANCE * bound and all(
                abs(value) < GATE_TOLERANCE * bound for name, value in steps.items() if name != "vout"):
            break

    released = cycles
    for hold in holds:
        session.command(f"alter Ghold_{hold.name()} gain = 0")
    history.append(f"released at {released} cycles")
    nodes = bench.nodes()
    # the release falls a quarter cycle into its cycle, so the first whole free cycle is the next one
    cycles = released + 1 + FINAL_CYCLES
    while cycles <= LIMIT_CYCLES:
        session.run_until((cycles + STOP_PHASE) * period, "")
        time = session.vector("time")
        free = time >= (released + STOP_PHASE) * period
        waves = {name: session.vector(f"v({name})")[free] for name in ["vout", "rfp", "rfn"] +
                 [hold.node for hold in holds[1:]] + ["xdut.xp", "xdut.xn"]}
        waves.update({name: session.vector(name)[free] for name in ("i(vip)", "i(vin)")})
        window = min(cycles - released - 1, 2 * JUDGE_EVERY)
        try:
            verdict = steady.judge(time[free], waves, period, nodes, window)
        except steady.WindowError as undecided:
            history.append(f"window of {window} cycles to {cycles}: undecided, {undecided}")
            verdict = None
        if verdict is not None:
            history += [f"window of {window} cycles to {cycles}: " + ("accepted" if verdict.settled else
                        "refused for " + ", ".join(f"{f.name} at {f.value:.3e}" for f in verdict.failures()))]
            if verdict.settled:
                return Result(verdict, steady.Waves(time[free], waves), cycles, released, held_windows, history,
                              {hold.node: hold.level for hold in holds})
        cycles += JUDGE_EVERY
    raise HeldError(f"not settled within {LIMIT_CYCLES} cycles", history)
