"""Harmonic-balance prediction of the rf bench around rfdc_rect on the device tables."""

import dataclasses
import hashlib
import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from micawave import bench, bessel, classe, firstcut, instances, match, network, ngspice, schematic, tables
from micawave.harmonics import dbm_to_watt, source_amplitude, waveform_distance
from micawave.settings import ROOT

FOLDER = ROOT / "build" / "predict"

# Nodes of the bench at the ports of rfdc_rect, in the order of its subcircuit
PORTS = ("rfp", "rfn", "vout", "0", "vbn", "vbp")
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
PASSIVE_MODELS = ("cap_cmim", "rhigh")

# HARMONICS AND GRID
# The smallest K and grid whose figures lie within 0.05 points of PCE and 0.05 % of vout and of the
# input impedance of K = 64 at every point of the comparison (note "Harmonic-balance predictor").
HARMONICS = 16
OVERSAMPLING = 4  # time samples a harmonic
FINE_SAMPLES = 2048  # a period, where terminal voltages and drain waveforms are read

# NEWTON
TOLERANCE = 1e-10  # A, the largest current imbalance of any node at any harmonic
STEP_TOLERANCE = 1e-7  # V, the largest change of any node at any sample in the last step
ITERATIONS = 60  # a solve
STEP_LIMIT = 0.5  # V, the largest change of any node at any sample in one step
BACKTRACKS = 8

# CONTINUATION
# The first power of a continuation, below the operating point. A Newton solve that stalls there from the
# first-cut start is tried again further down, where the devices barely conduct.
START_BELOW_DB = (20.0, 40.0)
POWER_STEP_DB = 4.0
SMALLEST_STEP_DB = 0.25
CONTINUATION_STEPS = 60

# MATCH
MATCH_MOVE = 0.005  # the largest change of an element between the last two rounds
MATCH_ROUNDS = 12
MATCH_CORNER = "tt"

# Stated error against settled ngspice runs of the same schematic
PCE_ERROR = 3.0  # points
VOUT_ERROR = 0.05  # of the bench vout


class PredictError(RuntimeError):
    """A netlist, an operating point or a network that the predictor cannot use."""


class NotRectifying(PredictError):
    """A device whose mean drain voltage and current do not have the senses of a rectifier."""


class NoConvergence(PredictError):
    """A solve that did not converge within its iteration count. residual is its last imbalance in A."""

    def __init__(self, message, residual):
        super().__init__(message)
        self.residual = residual


# NETLIST

@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nodes: tuple
    parameters: tuple  # the parameter tokens as written

    def value(self, key):
        for token in self.parameters:
            name, _, text = token.partition("=")
            if name.lower() == key:
                try:
                    return _spice_number(text)
                except ValueError:
                    raise PredictError(f"{self.name}: {key} = {text!r} is not a number") from None
        raise PredictError(f"{self.name} gives no {key}")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "nmos" or "pmos"
    drain: str
    gate: str
    source: str  # and bulk
    width: float  # of all its instances
    instances: int = 1

    @property
    def finger(self):
        return self.width / self.instances / schematic.FINGERS

    def inner(self, node):
        """The name of an inner node of the kit's network: gp, bp, bi, bs or bd."""
        return f"{self.name}.{node}"


@dataclass(frozen=True)
class Cell:
    devices: tuple
    passives: tuple

    def nodes(self, inner=True):
        names = []
        for item in [(d.drain, d.gate, d.source) for d in self.devices] + [p.nodes for p in self.passives]:
            names += [name for name in item if name != "0" and name not in names]
        for device in self.devices if inner else ():
            names += [device.inner(node) for node in INNER]
        return names


# Inner nodes of an instance in PSP103: the intrinsic gate behind the gate resistance, the intrinsic
# bulk behind the bulk resistance from the inner bulk node, which lies behind the well resistance from
# the bulk terminal, and the source and drain junctions each behind its own resistance from that node.
INNER = ("gp", "bp", "bi", "bs", "bd")


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def _spice_number(text):
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SUFFIXES.get(found.group(2) or "", 1.0)


def read_cell(path, name="rfdc_rect"):
    """The devices and passive instances of the subcircuit, with its ports named as the rf bench joins them."""
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"no netlist {path}")
    try:
        lines = ngspice.logical_lines(path)
    except ngspice.SpiceError as error:
        raise PredictError(str(error)) from None
    body, inside, ports = [], False, None
    for line in lines:
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            inside, ports = True, [token.lower() for token in tokens[2:] if "=" not in token]
        elif word == ".ends" and inside:
            inside = False
        elif inside:
            body.append(tokens)
    if ports is None:
        raise PredictError(f"{path} holds no subcircuit {name}")
    if inside:
        raise PredictError(f"{path}: the subcircuit {name} has no .ends")
    if len(ports) != len(PORTS):
        raise PredictError(f"{path}: {name} has {len(ports)} ports, the rf bench joins {len(PORTS)}")
    rename = dict(zip(ports, PORTS))

    devices, passives = [], []
    for tokens in body:
        if tokens[0][0].lower() != "x":
            raise PredictError(f"{path}: {tokens[0]} is not an instance of a kit device, which the predictor reads")
        positional = [token for token in tokens[1:] if "=" not in token]
        parameters = tuple(token for token in tokens[1:] if "=" in token)
        model = positional[-1].lower() if positional else ""
        nodes = tuple(rename.get(node.lower(), node.lower()) for node in positional[:-1])
        instance = Instance(tokens[0].lower(), model, nodes, parameters)
        if model in MODELS:
            devices.append(_device(instance, path))
        elif model in PASSIVE_MODELS:
            passives.append(instance)
        else:
            raise PredictError(f"{path}: {tokens[0]} uses the model {model or '(none)'}, which the predictor "
                               f"does not read")
    if not devices:
        raise PredictError(f"{path}: {name} holds no sg13_hv_nmos or sg13_hv_pmos")
    return Cell(_parallel(devices), tuple(passives))


def _parallel(instances):
    """One device for the instances of one width that share drain, gate and source, named after the
    first one's prefix."""
    groups = {}
    for item in instances:
        groups.setdefault((item.kind, item.drain, item.gate, item.source, round(item.width, 12)), []).append(item)
    devices = []
    for (kind, drain, gate, source, _), members in groups.items():
        name = members[0].name.rpartition("_")[0] or members[0].name
        devices.append(Device(name, kind, drain, gate, source, sum(member.width for member in members), len(members)))
    names = [device.name for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PredictError(f"the instances of {', '.join(repeated)} differ in width or terminals")
    return tuple(devices)


def _device(instance, path):
    kind = MODELS[instance.model]
    if len(instance.nodes) != 4:
        raise PredictError(f"{path}: {instance.name} has {len(instance.nodes)} nodes, a MOSFET has 4")
    drain, gate, source, bulk = instance.nodes
    if bulk != source:
        raise PredictError(f"{path}: {instance.name} has its bulk on {bulk}, not on its source {source}, "
                           f"where the predictor holds it")
    width, length, fingers = instance.value("w"), instance.value("l"), instance.value("ng")
    multiplier = instance.value("m") if any(t.lower().startswith("m=") for t in instance.parameters) else 1.0
    if abs(length - tables.LENGTH) > 1e-3 * tables.LENGTH:
        raise PredictError(f"{path}: {instance.name} is {length * 1e6:g} um long, the tables hold "
                           f"{tables.LENGTH * 1e6:g} um")
    # The kit's network is read for one instance of the schematic's finger count, so each instance
    # must be one of those, without m
    if multiplier != 1 or fingers != schematic.FINGERS or not width > 0:
        raise PredictError(f"{path}: {instance.name} ({width * 1e6:g} um in {fingers:g} fingers, m = {multiplier:g}) "
                           f"is not in the schematic's form, an instance of {schematic.FINGERS} fingers and no m")
    return Device(instance.name.removeprefix("x"), kind, drain, gate, source, width)


# LINEAR NETWORK

@dataclass
class Element:
    """A linear element between nodes, with its admittance matrix at harmonics 0 to K."""

    nodes: tuple
    admittance: np.ndarray  # (K + 1, n, n), complex


def capacitor(a, b, value, harmonics, frequency):
    omega = 2 * math.pi * frequency * np.arange(harmonics + 1)
    return Element((a, b), np.einsum("k,ij->kij", 1j * omega * value, np.array([[1, -1], [-1, 1]])))


def resistor(a, b, value, harmonics):
    return Element((a, b), np.broadcast_to(np.array([[1, -1], [-1, 1]]) / value,
                                           (harmonics + 1, 2, 2)).astype(complex))


def _reading_deck(cell, corner, frequency, harmonics):
    lines = ["passive instances of rfdc_rect, each terminal driven by a source of its own"]
    lines += ngspice.corner_lines(corner)
    sources = []
    for passive in cell.passives:
        nets = [f"{passive.name}_{index}" for index in range(len(passive.nodes))]
        lines.append(" ".join([passive.name] + nets + [passive.model] + list(passive.parameters)))
        for net in nets:
            lines.append(f"v{net} {net} 0 dc 0 ac 0")
            sources.append(f"v{net}")
    terminals = max(len(passive.nodes) for passive in cell.passives)
    lines.append(".control")
    for index in range(terminals):
        driven = [f"v{p.name}_{index}" for p in cell.passives if index < len(p.nodes)]
        lines += [f"alter {source} dc = 1" for source in driven]
        lines += [f"alter {source} ac = 1" for source in driven]
        lines += ["op", f"write op{index}.raw " + " ".join(f"i({source})" for source in sources), "destroy",
                  f"ac lin {harmonics} {frequency:.12g} {harmonics * frequency:.12g}",
                  f"write ac{index}.raw " + " ".join(f"i({source})" for source in sources), "destroy"]
        lines += [f"alter {source} dc = 0" for source in driven]
        lines += [f"alter {source} ac = 0" for source in driven]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_passives(cell, corner, frequency, harmonics, folder=FOLDER):
    """Every passive instance of the cell as an Element, its admittance read from the kit models in ngspice."""
    if not cell.passives:
        return []
    deck = _reading_deck(cell, corner, frequency, harmonics)
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    return [Element(nodes, admittance.copy()) for nodes, admittance in _read(deck, key, Path(folder), cell)]


@lru_cache(maxsize=64)
def _read(deck, key, folder, cell):
    run = folder / "passives" / key
    try:
        ngspice.run(deck, run, raw=False)
        readings = {(index, kind): ngspice.read_raw(run / f"{kind}{index}.raw")[0]
                    for index in range(max(len(p.nodes) for p in cell.passives)) for kind in ("op", "ac")}
    except ngspice.SpiceError as error:
        raise PredictError(f"the reading of the passive instances failed: {error}") from None
    elements = []
    for passive in cell.passives:
        count = len(passive.nodes)
        columns = []
        for driven in range(count):
            column = []
            for terminal in range(count):
                source = f"i(v{passive.name}_{terminal})"
                try:
                    dc = np.asarray(readings[(driven, "op")][source])
                    ac = np.asarray(readings[(driven, "ac")][source])
                except ngspice.SpiceError as error:
                    raise PredictError(f"the reading of {passive.name}: {error}") from None
                if dc.size != 1 or not (np.all(np.isfinite(dc)) and np.all(np.isfinite(ac))):
                    raise PredictError(f"the reading of {passive.name} holds {dc.size} DC values or one "
                                       f"that is not finite")
                # The current into the element is the one that leaves its source at the + node
                column.append(-np.concatenate(([dc.real[0]], ac)))
            columns.append(column)
        sizes = {values.size for column in columns for values in column}
        if len(sizes) != 1:
            raise PredictError(f"the reading of {passive.name} holds AC sweeps of {sorted(sizes)} points")
        elements.append((passive.nodes, np.transpose(np.array(columns, dtype=complex), (2, 1, 0))))
    return tuple(elements)


# BENCH NETWORK

@dataclass
class Network:
    nodes: list  # every node but ground
    admittance: np.ndarray  # (K + 1, N, N) of the whole linear network
    cell: np.ndarray  # (K + 1, N, N) of the passive instances of the cell alone
    bias: np.ndarray  # (N,) DC current into each node from the bias sources
    drive: np.ndarray  # (K + 1, N) current into each node from the balun at the available power
    frequency: float
    harmonics: int

    def index(self, name):
        return self.nodes.index(name)


def _stamp(matrix, nodes, element):
    for row, a in enumerate(element.nodes):
        if a == "0":
            continue
        for column, b in enumerate(element.nodes):
            if b != "0":
                matrix[:, nodes.index(a), nodes.index(b)] += element.admittance[:, row, column]


def device_network(device, corner, harmonics, frequency):
    """The kit's resistors of the device's instances in parallel, as linear elements, and the gate-bulk
    overlap that the table scaled by width gives too much or too little."""
    unit = tables.UNITS[device.kind]
    try:
        values = instances.read(device.kind, corner, device.finger).parallel(device.instances)
        scaled = instances.read(device.kind, corner, unit.width / unit.fingers).cgbov * device.width / unit.width
    except instances.InstanceError as error:
        raise PredictError(str(error)) from None
    branches = ((device.gate, device.inner("gp"), values.rg), (device.source, device.inner("bi"), values.rwell),
                (device.inner("bi"), device.inner("bp"), values.rbulk),
                (device.inner("bi"), device.inner("bs"), values.rjuns),
                (device.inner("bi"), device.inner("bd"), values.rjund))
    for a, b, value in branches:
        if not value > 0:
            raise PredictError(f"{device.name}: the kit gives a resistance of {value} Ohm between {a} and {b}, "
                               f"and the predictor needs every branch of the network")
    elements = [resistor(a, b, value, harmonics) for a, b, value in branches]
    if values.cgbov != scaled:
        elements.append(capacitor(device.inner("gp"), device.inner("bp"), values.cgbov - scaled, harmonics, frequency))
    return elements


def bench_network(cell, rf, elements, harmonics, with_devices=True):
    """The cell's passive elements with the balun, the match, the bench bias, the storage capacitor and the load."""
    frequency = rf.frequency
    nodes = cell.nodes(inner=with_devices)
    for port in ("rfp", "rfn", "vout", "vbn", "vbp"):
        if port not in nodes:
            nodes.append(port)
    size, count = len(nodes), harmonics + 1
    own = np.zeros((count, size, size), dtype=complex)
    for element in elements:
        _stamp(own, nodes, element)
    for device in cell.devices if with_devices else ():
        for element in device_network(device, rf.corner, harmonics, frequency):
            _stamp(own, nodes, element)
    total = own.copy()

    # Balun and match: each side is V/2 behind 25 Ohm and the series inductor, Csh across the inputs
    omega = 2 * math.pi * frequency * np.arange(count)
    side = 1 / (bench.SOURCE_OHM / 2 + 1j * omega * rf.lseries)
    for port in ("rfp", "rfn"):
        total[:, nodes.index(port), nodes.index(port)] += side
    _stamp(total, nodes, capacitor("rfp", "rfn", rf.cshunt, harmonics, frequency))
    amplitude = source_amplitude(bench.SOURCE_OHM, dbm_to_watt(rf.power_dbm)) / 2
    drive = np.zeros((count, size), dtype=complex)
    # sin(w t) is the phasor -j, and the rfn side runs in antiphase
    drive[1, nodes.index("rfp")] = -1j * amplitude * side[1]
    drive[1, nodes.index("rfn")] = 1j * amplitude * side[1]

    # Bench bias: vbn behind its replica resistance to gnd, vbp behind its own to vout
    rbn, rbp = rf.replica_resistances()
    _stamp(total, nodes, resistor("vbn", "0", rbn, harmonics))
    _stamp(total, nodes, resistor("vbp", "vout", rbp, harmonics))
    bias = np.zeros(size)
    bias[nodes.index("vbn")] += rf.bias_n / rbn
    bias[nodes.index("vbp")] -= rf.bias_p / rbp
    bias[nodes.index("vout")] += rf.bias_p / rbp

    _stamp(total, nodes, resistor("vout", "0", rf.rload, harmonics))
    _stamp(total, nodes, capacitor("vout", "0", rf.cstore, harmonics, frequency))
    return Network(nodes, total, own, bias, drive, frequency, harmonics)


# DEVICE MODELS
# A nonlinear element gives, at every sample, the current and charge into each of its terminals and
# their derivatives by each terminal voltage. Voltages outside the tables are clipped while Newton runs.

def _by_terminals(by_gate, by_drain, by_bulk):
    """The derivatives by the drain, gate, source and bulk voltages of one taken by Vgs, Vds and Vbs."""
    return (by_drain, by_gate, -(by_gate + by_drain + by_bulk), by_bulk)


class Channel:
    """The intrinsic device on its table, between drain, intrinsic gate, source and intrinsic bulk."""

    def __init__(self, table, width):
        self.table, self.width = table, width
        self.vgs_range = (max(table.vgs[0], table.cap_vgs[0]), min(table.vgs[-1], table.cap_vgs[-1]))
        self.vds_range = (max(table.vds[0], table.cap_vds[0]), min(table.vds[-1], table.cap_vds[-1]))
        self.vbs_range = (table.vbs[0], table.vbs[-1])

    def evaluate(self, vgs, vds, vbs):
        """(Id, gm, gds, gmb) and each of Qg, Qd and Qb with its derivatives by Vgs, Vds and Vbs."""
        vgs, vds = np.clip(vgs, *self.vgs_range), np.clip(vds, *self.vds_range)
        vbs = np.clip(vbs, *self.vbs_range)
        current = self.table.current_and_derivatives(vgs, vds, vbs, self.width)
        value, by_gate, by_drain, by_bulk = self.table.charges(vgs, vds, self.width, vbs)
        return (current,) + tuple((value[index], by_gate[index], by_drain[index], by_bulk[index])
                                  for index, _ in enumerate(tables.CHARGES))

    def flows(self, voltages, jacobian=True):
        drain, gate, source, bulk = voltages
        (current, gm, gds, gmb), qg, qd, qb = self.evaluate(gate - source, drain - source, bulk - source)
        zero = np.zeros_like(current)
        flow = np.array([current, zero, -current, zero])
        held = np.array([qd[0], qg[0], -(qg[0] + qd[0] + qb[0]), qb[0]])
        if not jacobian:
            return flow, held, None, None
        by_current = np.array(_by_terminals(gm, gds, gmb))
        by_flow = np.array([by_current, np.zeros_like(by_current), -by_current, np.zeros_like(by_current)])
        charges = [np.array(_by_terminals(*charge[1:])) for charge in (qd, qg, qb)]
        by_held = np.array([charges[0], charges[1], -(charges[0] + charges[1] + charges[2]), charges[2]])
        return flow, held, by_flow, by_held

    def outside(self, voltages):
        """The largest excursion of a sample past the table, in V, or 0."""
        drain, gate, source, bulk = voltages
        excursion = 0.0
        for values, (low, high) in ((gate - source, self.vgs_range), (drain - source, self.vds_range),
                                    (bulk - source, self.vbs_range)):
            excursion = max(excursion, low - np.min(values), np.max(values) - high)
        return excursion


class Junction:
    """A source or drain junction, its charge on the bulk side, between that node and its diffusion."""

    def __init__(self, table, width, name):
        self.table, self.width, self.name = table, width, name
        self.range = (table.junction[0], table.junction[-1])

    def flows(self, voltages, jacobian=True):
        bulk, diffusion = voltages
        charge, capacitance = self.table.junction_charge(self.name, np.clip(bulk - diffusion, *self.range),
                                                         self.width)
        zero = np.zeros_like(charge)
        flow, held = np.array([zero, zero]), np.array([charge, -charge])
        if not jacobian:
            return flow, held, None, None
        return (flow, held, np.zeros((2, 2) + charge.shape),
                np.array([[capacitance, -capacitance], [-capacitance, capacitance]]))

    def outside(self, voltages):
        bulk, diffusion = voltages
        return max(0.0, self.range[0] - np.min(bulk - diffusion), np.max(bulk - diffusion) - self.range[1])


@dataclass
class Nonlinear:
    """A nonlinear element on named nodes of the network, "0" for ground."""

    model: object
    nodes: tuple
    device: str = ""


def device_elements(device, table):
    """The channel and the two junctions of a device on its inner nodes."""
    return [Nonlinear(Channel(table, device.width),
                      (device.drain, device.inner("gp"), device.source, device.inner("bp")), device.name),
            Nonlinear(Junction(table, device.width, "cjs"), (device.inner("bs"), device.source), device.name),
            Nonlinear(Junction(table, device.width, "cjd"), (device.inner("bd"), device.drain), device.name)]


# HARMONIC BASIS
# A node holds [V0, a1, b1, ..., aK, bK] with v(t) = V0 + sum a_k cos(k w t) - b_k sin(k w t), so that
# a_k + j b_k is the phasor of harmonic k.

@dataclass
class Basis:
    harmonics: int
    samples: int
    frequency: float

    def __post_init__(self):
        if self.samples <= 2 * self.harmonics:
            raise PredictError(f"{self.samples} samples cannot hold {self.harmonics} harmonics")
        angle = 2 * math.pi * np.arange(self.samples) / self.samples
        orders = np.arange(1, self.harmonics + 1)
        self.synthesis = np.ones((self.samples, self.width))
        self.synthesis[:, 1::2] = np.cos(np.outer(angle, orders))
        self.synthesis[:, 2::2] = -np.sin(np.outer(angle, orders))
        self.analysis = self.synthesis.T * (2.0 / self.samples)
        self.analysis[0] = 1.0 / self.samples
        omega = 2 * math.pi * self.frequency
        self.derivative = np.zeros((self.width, self.width))
        for k in orders:
            self.derivative[2 * k - 1, 2 * k] = -k * omega
            self.derivative[2 * k, 2 * k - 1] = k * omega

    @property
    def width(self):
        return 2 * self.harmonics + 1


def to_real(phasors):
    """(..., K + 1) complex harmonics to (..., 2K + 1) real coefficients."""
    phasors = np.asarray(phasors)
    real = np.zeros(phasors.shape[:-1] + (2 * phasors.shape[-1] - 1,))
    real[..., 0] = phasors[..., 0].real
    real[..., 1::2] = phasors[..., 1:].real
    real[..., 2::2] = phasors[..., 1:].imag
    return real


def to_complex(real):
    real = np.asarray(real)
    phasors = np.zeros(real.shape[:-1] + ((real.shape[-1] + 1) // 2,), dtype=complex)
    phasors[..., 0] = real[..., 0]
    phasors[..., 1:] = real[..., 1::2] + 1j * real[..., 2::2]
    return phasors


def _real_matrix(admittance):
    """(K + 1, n, m) complex admittances to the real (n (2K + 1), m (2K + 1)) matrix on the basis."""
    count, rows, columns = admittance.shape
    width = 2 * count - 1
    matrix = np.zeros((rows, width, columns, width))
    matrix[:, 0, :, 0] = admittance[0].real
    for k in range(1, count):
        a, b = 2 * k - 1, 2 * k
        matrix[:, a, :, a] = admittance[k].real
        matrix[:, a, :, b] = -admittance[k].imag
        matrix[:, b, :, a] = admittance[k].imag
        matrix[:, b, :, b] = admittance[k].real
    return matrix.reshape(rows * width, columns * width)


# SOLVER

@dataclass
class Reduced:
    """The network seen from the device nodes, the other nodes eliminated at each harmonic."""

    kept: list
    eliminated: list
    matrix: np.ndarray  # real, on the basis
    bias: np.ndarray  # real injection of the bias sources
    drive: np.ndarray  # real injection of the balun at the available power
    recover: tuple  # per harmonic (Y_LL^-1 Y_LD, Y_LL^-1) for the eliminated nodes


def reduce(network, kept):
    eliminated = [name for name in network.nodes if name not in kept]
    keep = [network.index(name) for name in kept]
    drop = [network.index(name) for name in eliminated]
    count = network.harmonics + 1
    matrix = np.zeros((count, len(keep), len(keep)), dtype=complex)
    bias = np.zeros((count, len(keep)), dtype=complex)
    drive = np.zeros((count, len(keep)), dtype=complex)
    recover = []
    for k in range(count):
        y = network.admittance[k]
        inner = y[np.ix_(drop, drop)]
        if np.linalg.cond(inner) > 1e14:
            raise PredictError(f"the nodes {', '.join(eliminated)} have no path of their own at harmonic {k}")
        inverse = np.linalg.inv(inner)
        through = inverse @ y[np.ix_(drop, keep)]
        matrix[k] = y[np.ix_(keep, keep)] - y[np.ix_(keep, drop)] @ through
        injection_bias = network.bias * (k == 0)
        for source, target in ((injection_bias, bias), (network.drive[k], drive)):
            target[k] = source[keep] - y[np.ix_(keep, drop)] @ (inverse @ source[drop])
        recover.append((through, inverse))
    return Reduced(kept, eliminated, _real_matrix(matrix), to_real(bias.T).reshape(-1),
                   to_real(drive.T).reshape(-1), tuple(recover))


class Solver:
    def __init__(self, network, devices, elements, basis):
        self.network, self.devices, self.elements, self.basis = network, devices, elements, basis
        kept = []
        for element in elements:
            kept += [name for name in element.nodes if name != "0" and name not in kept]
        self.reduced = reduce(network, kept)
        self.kept = kept
        position = {name: index for index, name in enumerate(kept)}
        self.terminals = [tuple(position.get(name, -1) for name in element.nodes) for element in elements]
        pairs = sorted({(a, b) for terminals in self.terminals for a in terminals for b in terminals
                        if a >= 0 and b >= 0})
        self.pairs = np.array(pairs, dtype=int).reshape(-1, 2)
        slot = {pair: index for index, pair in enumerate(pairs)}
        self.slots = [[[slot.get((a, b), -1) for b in terminals] for a in terminals] for terminals in self.terminals]

    def samples(self, coefficients):
        """(nodes, samples) on the grid."""
        return coefficients @ self.basis.synthesis.T

    def terminal_voltages(self, waves, terminals):
        zero = np.zeros(waves.shape[1])
        return np.array([waves[index] if index >= 0 else zero for index in terminals])

    def residual(self, x, scale, jacobian=True):
        nodes, width, samples = len(self.kept), self.basis.width, self.basis.samples
        coefficients = x.reshape(nodes, width)
        waves = self.samples(coefficients)
        current = np.zeros((nodes, samples))
        charge = np.zeros((nodes, samples))
        conductance = np.zeros((len(self.pairs), samples)) if jacobian else None
        capacitance = np.zeros((len(self.pairs), samples)) if jacobian else None
        for element, terminals, slots in zip(self.elements, self.terminals, self.slots):
            flow, held, by_flow, by_held = element.model.flows(self.terminal_voltages(waves, terminals), jacobian)
            for a, node in enumerate(terminals):
                if node < 0:
                    continue
                current[node] += flow[a]
                charge[node] += held[a]
                if not jacobian:
                    continue
                for b, other in enumerate(terminals):
                    if other >= 0:
                        conductance[slots[a][b]] += by_flow[a][b]
                        capacitance[slots[a][b]] += by_held[a][b]
        analysis, derivative = self.basis.analysis, self.basis.derivative
        nonlinear = current @ analysis.T + (charge @ analysis.T) @ derivative.T
        residual = (self.reduced.matrix @ x - self.reduced.bias - scale * self.reduced.drive
                    + nonlinear.reshape(-1))
        if not jacobian:
            return residual, None, waves
        synthesis = self.basis.synthesis
        blocks = (analysis[None] * conductance[:, None, :]) @ synthesis
        blocks += derivative @ ((analysis[None] * capacitance[:, None, :]) @ synthesis)
        matrix = self.reduced.matrix.reshape(nodes, width, nodes, width).copy()
        matrix[self.pairs[:, 0], :, self.pairs[:, 1], :] += blocks
        return residual, matrix.reshape(nodes * width, nodes * width), waves

    def newton(self, x, scale, iterations=ITERATIONS):
        """x at the power scale (a share of the available source amplitude), and the iterations taken."""
        residual, matrix, waves = self.residual(x, scale)
        worst = float(np.max(np.abs(residual)))
        for iteration in range(1, iterations + 1):
            try:
                step = np.linalg.solve(matrix, -residual)
            except np.linalg.LinAlgError:
                raise NoConvergence("the Jacobian is singular", worst) from None
            change = float(np.max(np.abs(self.samples(step.reshape(len(self.kept), -1)))))
            length = min(1.0, STEP_LIMIT / change) if change > 0 else 1.0
            for _ in range(BACKTRACKS + 1):
                trial = x + length * step
                trial_residual, trial_matrix, trial_waves = self.residual(trial, scale)
                trial_worst = float(np.max(np.abs(trial_residual)))
                if trial_worst < worst or trial_worst < TOLERANCE:
                    break
                length /= 2
            else:
                raise NoConvergence(f"no step lowers the imbalance of {worst:.3g} A", worst)
            x, residual, matrix, waves, worst = trial, trial_residual, trial_matrix, trial_waves, trial_worst
            if worst < TOLERANCE and length * change < STEP_TOLERANCE:
                return x, iteration
        raise NoConvergence(f"the solve did not converge in {iterations} iterations, with an imbalance of "
                            f"{worst:.3g} A left", worst)

    def start(self, vout, rf):
        """DC guesses: vout, each gate at its level behind Rg, the drains at half of vout, the inner
        gate at the gate and the inner bulk nodes at the source."""
        levels = {"vout": vout, "0": 0.0}
        for device in self.devices:
            levels.setdefault(device.drain, vout / 2)
            levels.setdefault(device.gate, rf.bias_n if device.kind == "nmos" else vout - rf.bias_p)
        for device in self.devices:
            levels[device.inner("gp")] = levels[device.gate]
            for node in INNER[1:]:
                levels[device.inner(node)] = levels[device.source]
        x = np.zeros((len(self.kept), self.basis.width))
        for index, name in enumerate(self.kept):
            x[index, 0] = levels.get(name, 0.0)
        return x.reshape(-1)

    def solve(self, start):
        """Newton at the full power, and by continuation in power where the direct solve fails."""
        try:
            x, iterations = self.newton(start, 1.0)
            return x, iterations, []
        except NoConvergence:
            pass
        path = []
        for below in START_BELOW_DB:
            level = -below
            try:
                x, iterations = self.newton(start, 10 ** (level / 20))
                break
            except NoConvergence as error:
                stalled = error
        else:
            raise NoConvergence(f"the continuation finds no start down to {START_BELOW_DB[-1]:g} dB below the "
                                f"point: {stalled}", stalled.residual)
        path.append(level)
        step = POWER_STEP_DB
        for _ in range(CONTINUATION_STEPS):
            following = min(0.0, level + step)
            try:
                trial, taken = self.newton(x, 10 ** (following / 20))
            except NoConvergence as error:
                step /= 2
                if step < SMALLEST_STEP_DB:
                    raise NoConvergence(f"the continuation stalls {-level:.3g} dB below the operating point: "
                                        f"{error}", error.residual) from None
                continue
            x, level, iterations = trial, following, iterations + taken
            path.append(level)
            if level == 0.0:
                return x, iterations, path
            step = min(2 * step, POWER_STEP_DB)
        raise NoConvergence(f"the continuation did not reach the operating point in {CONTINUATION_STEPS} steps",
                            float("nan"))

    def balance(self, x):
        """The largest current imbalance at any node of the whole network, the eliminated ones included, in A."""
        network = self.network
        phasors = self.all_nodes(x)
        fine = Basis(network.harmonics, self.basis.samples, network.frequency)
        waves = {name: fine.synthesis @ to_real(values) for name, values in phasors.items()}
        zero = np.zeros(fine.samples)
        current = np.zeros((len(network.nodes), fine.samples))
        charge = np.zeros_like(current)
        for element in self.elements:
            voltages = np.array([waves[name] if name != "0" else zero for name in element.nodes])
            flow, held, _, _ = element.model.flows(voltages, jacobian=False)
            for name, into, stored in zip(element.nodes, flow, held):
                if name != "0":
                    current[network.index(name)] += into
                    charge[network.index(name)] += stored
        analysis, derivative = fine.analysis, fine.derivative
        device_phasors = to_complex(current @ analysis.T + (charge @ analysis.T) @ derivative.T)
        voltages = np.array([phasors[name] for name in network.nodes])
        injection = network.drive.T.copy()
        injection[:, 0] += network.bias
        imbalance = np.einsum("kij,jk->ik", network.admittance, voltages) - injection + device_phasors
        return float(np.max(np.abs(imbalance)))

    def all_nodes(self, x):
        """Phasors (K + 1) of every node of the network, the eliminated ones recovered."""
        kept = to_complex(x.reshape(len(self.kept), -1))
        network = self.network
        values = {name: kept[index] for index, name in enumerate(self.kept)}
        count = network.harmonics + 1
        eliminated = np.zeros((len(self.reduced.eliminated), count), dtype=complex)
        drop = [network.index(name) for name in self.reduced.eliminated]
        for k in range(count):
            through, inverse = self.reduced.recover[k]
            injection = network.drive[k][drop] + (network.bias[drop] if k == 0 else 0)
            eliminated[:, k] = inverse @ injection - through @ kept[:, k]
        values.update({name: eliminated[index] for index, name in enumerate(self.reduced.eliminated)})
        return values


# PREDICTION

@dataclass
class Waveform:
    """One period of a device in its own rectifier sense, on the fine grid."""

    time: np.ndarray
    voltage: np.ndarray  # drain-source, V
    current: np.ndarray  # drain current of the channel, A
    voltage_distance: float  # rms of eq. 28 against the flipped class-E switch voltage
    current_distance: float


@dataclass
class Prediction:
    pce_pct: float
    vout_v: float
    ripple_pct: float
    zin: complex
    vterm_max_v: float
    vterm_at: str
    input_power_w: float
    iterations: int
    continuation: list
    harmonics: int
    samples: int
    lseries: float
    cshunt: float
    phasors: dict = field(repr=False, default_factory=dict)
    waveforms: dict = field(repr=False, default_factory=dict)
    imbalance: float = 0.0
    bulk_swing_v: float = 0.0  # the largest |Vbs| of an intrinsic bulk over the period

    def lines(self):
        lines = [f"pce_pct = {self.pce_pct:.6g}", f"vout_v = {self.vout_v:.6g}",
                 f"ripple_pct = {self.ripple_pct:.6g}", f"vterm_max_v = {self.vterm_max_v:.6g}",
                 f"zin_re_ohm = {self.zin.real:.6g}", f"zin_im_ohm = {self.zin.imag:.6g}"]
        for name, wave in self.waveforms.items():
            lines += [f"{name}_voltage_distance = {wave.voltage_distance:.4g}",
                      f"{name}_current_distance = {wave.current_distance:.4g}"]
        lines += [f"lseries_nh = {self.lseries * 1e9:.6g}", f"cshunt_ff = {self.cshunt * 1e15:.6g}",
                  f"iterations = {self.iterations}", f"continuation_steps = {len(self.continuation)}",
                  f"harmonics = {self.harmonics}", f"samples = {self.samples}"]
        return lines


def elements_for(cell, corner, folder=tables.FOLDER):
    """The channel and junctions of every device of the cell on its table."""
    loaded = {}
    for device in cell.devices:
        if device.kind not in loaded:
            loaded[device.kind] = tables.load(device.kind, corner, folder=folder)
    return [element for device in cell.devices for element in device_elements(device, loaded[device.kind])]


def start_vout(cell, rf, elements):
    """vout of the first cut for the cell's sizes, or of the pce_0dbm row where the cut gives none."""
    nmos = next((d for d in cell.devices if d.kind == "nmos"), None)
    pmos = next((d for d in cell.devices if d.kind == "pmos"), None)
    if nmos is None or pmos is None:
        return bench.start_guess(rf)
    gate_path = {}
    for element, passive in zip(elements, cell.passives):
        for device in (nmos, pmos):
            if device.gate in element.nodes and device.drain not in element.nodes:
                gate_path.setdefault((device.kind, passive.model), element)
    try:
        cy = {kind: gate_path[(kind, "cap_cmim")].admittance[1, 0, 0].imag / (2 * math.pi * rf.frequency)
              for kind in ("nmos", "pmos")}
        rg = 1 / gate_path[("nmos", "rhigh")].admittance[0, 0, 0].real
        point, _ = firstcut.predict(nmos.width, pmos.width, cy["nmos"], cy["pmos"], rf.frequency, rf.power_dbm,
                                    rf.rload, "tt", firstcut.BIAS, rg)
        return point.vout
    except (KeyError, firstcut.FirstCutError, bessel.ModelError):
        return bench.start_guess(rf)


def solve(rf, harmonics=HARMONICS, oversampling=OVERSAMPLING, tables_folder=tables.FOLDER, folder=FOLDER,
          start=None):
    """The periodic steady state of the rf bench behind its own match. Returns (solver, x, iterations, path)."""
    if not (isinstance(harmonics, int) and harmonics >= 1):
        raise PredictError(f"no harmonic count {harmonics!r}")
    cell = read_cell(rf.netlist)
    elements = read_passives(cell, rf.corner, rf.frequency, harmonics, folder)
    network = bench_network(cell, rf, elements, harmonics)
    basis = Basis(harmonics, oversampling * harmonics, rf.frequency)
    solver = Solver(network, list(cell.devices), elements_for(cell, rf.corner, tables_folder), basis)
    if start is None:
        start = solver.start(start_vout(cell, rf, elements), rf)
    x, iterations, path = solver.solve(start)
    return solver, x, iterations, path, cell


def figures(solver, x, rf, iterations=0, path=()):
    """PCE, vout, ripple, input impedance, terminal stress and the drain waveforms of a solution."""
    network = solver.network
    phasors = solver.all_nodes(x)
    vout = float(phasors["vout"][0].real)
    available = dbm_to_watt(rf.power_dbm)

    fine = Basis(network.harmonics, max(FINE_SAMPLES, 4 * network.harmonics), rf.frequency)
    waves = {name: fine.synthesis @ to_real(values) for name, values in phasors.items()}
    ripple = float(np.ptp(waves["vout"]))

    # Input current into the cell at each input, from the cell's own elements
    stacked = np.array([phasors[name] for name in network.nodes])
    cell_current = np.einsum("kij,jk->ik", network.cell, stacked)
    into = {port: cell_current[network.index(port), 1] for port in ("rfp", "rfn")}
    voltage = phasors["rfp"][1] - phasors["rfn"][1]
    current = (into["rfp"] - into["rfn"]) / 2
    if current == 0:
        raise PredictError("no fundamental current flows into the cell")
    input_power = float(0.5 * (voltage * np.conj(current)).real)

    devices = {device.name: (device.drain, device.gate, device.source, device.source) for device in solver.devices}
    stress, at_device, pair = bench.terminal_stress(waves, devices)

    drain_waves = {}
    channels = {element.device: element for element in solver.elements if isinstance(element.model, Channel)}
    for kind in ("nmos", "pmos"):
        device = next((d for d in solver.devices if d.kind == kind), None)
        if device is not None:
            # A device that does not rectify at a low vout has no class-E distance, and the figures stand
            try:
                drain_waves[device.name] = _waveform(device, channels[device.name], waves, fine, rf)
            except NotRectifying:
                pass
    zero = np.zeros(fine.samples)
    outside = max(element.model.outside(np.array([waves[name] if name != "0" else zero for name in element.nodes]))
                  for element in solver.elements)
    bulk_swing = max((float(np.max(np.abs(_wave(waves, channel.nodes[3]) - _wave(waves, channel.nodes[2]))))
                      for channel in channels.values()), default=0.0)
    if outside > 0:
        raise tables.TableError(f"the solution leaves the device tables by {outside:.3g} V")
    residual, _, _ = solver.residual(x, 1.0, jacobian=False)
    return Prediction(pce_pct=100 * vout ** 2 / rf.rload / available, vout_v=vout, ripple_pct=100 * ripple / vout,
                      zin=complex(voltage / current), vterm_max_v=stress, vterm_at=f"{at_device} {pair}",
                      input_power_w=input_power, iterations=iterations, continuation=list(path),
                      harmonics=network.harmonics, samples=solver.basis.samples, lseries=rf.lseries,
                      cshunt=rf.cshunt, phasors=phasors, waveforms=drain_waves,
                      imbalance=float(np.max(np.abs(residual))), bulk_swing_v=bulk_swing)


def _wave(waves, name):
    return waves[name] if name != "0" else np.zeros_like(waves["vout"])


def terminal_currents(solver, x, device, samples):
    """Voltages and currents at the drain and gate terminals of a device over one period on a grid of
    samples, against its source, which carries its bulk. Currents flow into the terminals."""
    network = solver.network
    fine = Basis(network.harmonics, samples, network.frequency)
    waves = {name: fine.synthesis @ to_real(values) for name, values in solver.all_nodes(x).items()}
    drain = np.zeros(samples)
    gate = np.zeros(samples)
    for element in solver.elements:
        if element.device != device.name:
            continue
        voltages = np.array([_wave(waves, name) for name in element.nodes])
        flow, held, _, _ = element.model.flows(voltages, jacobian=False)
        for name, into, stored in zip(element.nodes, flow, held):
            if name == device.drain:
                drain += into + _time_derivative(stored, network.frequency)
            elif name == device.inner("gp"):
                gate += into + _time_derivative(stored, network.frequency)
    source = _wave(waves, device.source)
    return (_wave(waves, device.gate) - source, _wave(waves, device.drain) - source, gate, drain)


def _waveform(device, channel, waves, fine, rf):
    """Drain voltage and channel current in the rectifier sense, normalised and aligned to the class-E target."""
    sense = 1.0 if device.kind == "nmos" else -1.0
    voltages = np.array([_wave(waves, name) for name in channel.nodes])
    drain, gate, source, bulk = voltages
    (current, _, _, _), _, (charge, _, _, _), _ = channel.model.evaluate(gate - source, drain - source,
                                                                          bulk - source)
    vds = drain - source
    voltage, current = sense * vds, sense * current
    spectrum_current = np.fft.rfft(current)
    spectrum_terminal = np.fft.rfft(current + sense * _time_derivative(charge, rf.frequency))
    # Shift the period so that the fundamental of the terminal current lies at +pi/2 in the cosine form,
    # where the flipped current into the target's switch and shunt capacitor lies.
    phase = np.angle(spectrum_terminal[1])
    shift = (math.pi / 2 - phase)
    orders = np.arange(spectrum_current.size)
    rotate = np.exp(1j * orders * shift)
    samples = fine.samples
    aligned_voltage = np.fft.irfft(np.fft.rfft(voltage) * rotate, samples)
    aligned_current = np.fft.irfft(spectrum_current * rotate, samples)
    mean_voltage, mean_current = float(np.mean(voltage)), float(np.mean(current))
    if not (mean_voltage > 0 and mean_current < 0):
        raise NotRectifying(f"{device.name} does not rectify (mean drain voltage {mean_voltage:.3g} V and current "
                           f"{mean_current:.3g} A in its rectifier sense)")
    target = classe.ideal_class_e(samples, 1 / rf.frequency)
    time = target.time
    return Waveform(time=time, voltage=aligned_voltage, current=aligned_current,
                    voltage_distance=waveform_distance(time, aligned_voltage / mean_voltage, target.voltage,
                                                       target.period).rms,
                    current_distance=waveform_distance(time, aligned_current / abs(mean_current), target.current,
                                                       target.period).rms)


def _time_derivative(samples, frequency):
    spectrum = np.fft.rfft(samples)
    spectrum *= 1j * 2 * math.pi * frequency * np.arange(spectrum.size)
    return np.fft.irfft(spectrum, len(samples))


def predict(rf, harmonics=HARMONICS, oversampling=OVERSAMPLING, tables_folder=tables.FOLDER, folder=FOLDER):
    """The figures of the rf bench behind the match it holds."""
    solver, x, iterations, path, _ = solve(rf, harmonics, oversampling, tables_folder, folder)
    return figures(solver, x, rf, iterations, path)


def predict_matched(rf, harmonics=HARMONICS, oversampling=OVERSAMPLING, tables_folder=tables.FOLDER,
                    folder=FOLDER, rounds=MATCH_ROUNDS):
    """The figures behind the L-section synthesised from the predicted input impedance at tt, which stays
    at every other corner as the bench match does. rf's own match starts the rounds, or the test match."""
    sized = dataclasses.replace(rf, corner=MATCH_CORNER)
    if not (sized.lseries > 0 and sized.cshunt > 0):
        sized.lseries, sized.cshunt = bench.TEST_MATCH["lseries"], bench.TEST_MATCH["cshunt"]
    start = None
    for _ in range(rounds):
        solver, x, iterations, path, _ = solve(sized, harmonics, oversampling, tables_folder, folder, start)
        result = figures(solver, x, sized, iterations, path)
        section = network.LSection(sized.lseries, sized.cshunt)
        try:
            following = network.l_section(result.zin, sized.frequency)
        except network.NetworkError as error:
            raise PredictError(f"no L-section matches the predicted input impedance: {error}") from None
        if match.moved(section, following) < MATCH_MOVE:
            break
        sized.lseries, sized.cshunt = following.lseries, following.cshunt
        start = x
    else:
        raise PredictError(f"the predicted match still moves after {rounds} rounds")
    if rf.corner == MATCH_CORNER:
        return result
    return predict(dataclasses.replace(rf, lseries=sized.lseries, cshunt=sized.cshunt), harmonics, oversampling, tables_folder,
                   folder)


def within_stated_error(predicted_pce, predicted_vout, bench_pce, bench_vout):
    """(PCE error in points, vout error as a share, whether both lie within the stated error)."""
    values = (predicted_pce, predicted_vout, bench_pce, bench_vout)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PredictError(f"a figure to compare is not a finite number: {values}")
    if not bench_vout > 0:
        raise PredictError(f"the bench vout {bench_vout} V is not positive")
    pce_error = predicted_pce - bench_pce
    vout_error = (predicted_vout - bench_vout) / bench_vout
    return pce_error, vout_error, abs(pce_error) <= PCE_ERROR and abs(vout_error) <= VOUT_ERROR
