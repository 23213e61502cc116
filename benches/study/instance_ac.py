#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from micawave import instances, ngspice, tables  # noqa: E402

FOLDER = ROOT / "build" / "study" / "instance_ac"
CORNERS = tables.TABLE_CORNERS
FINGERS = {kind: (unit.width / unit.fingers, 10e-6) for kind, unit in tables.UNITS.items()}  # table finger first
GATE = {"on": 1.5, "off": 0.0}  # |Vgs|, V
FREQUENCIES = {"1meg": 1e6, "900meg": 900e6}
TOLERANCE = 0.03  # relative, of either figure
WORKERS = 2
TERMINALS = ("g", "d", "b")
NETWORK = ("rg", "lp_rg", "lp_rbulk", "lp_rwell", "lp_rjuns", "lp_rjund")
OVERLAP = "lp_cgbov"  # gate-bulk overlap of one finger, CGBOVL Lcv, clipped at 0


class StudyError(RuntimeError):
    """An ngspice reading or a network that the study cannot use."""


# CASES

@dataclass(frozen=True)
class Case:
    kind: str
    corner: str
    finger: float  # m
    bias: str

    @property
    def width(self):
        return instances.FINGERS * self.finger

    @property
    def vgs(self):
        return GATE[self.bias] * (1.0 if self.kind == "nmos" else -1.0)

    @property
    def label(self):
        microns = f"{self.finger * 1e6:g}".replace(".", "u")
        microns = microns if "u" in microns else microns + "u"
        return f"{self.kind}_{self.corner}_{microns}_{self.bias}"


def all_cases():
    return [Case(kind, corner, finger, bias) for kind in FINGERS for corner in CORNERS
            for finger in FINGERS[kind] for bias in GATE]


# NGSPICE READING
# XM is the instance under test with its bulk on the source. X1 to X3 are copies of it with the bulk
# on a source of its own, each with one terminal driven, for the capacitances of the instance itself.

def deck(case):
    model = instances.MODELS[case.kind]
    size = f"w={case.width:.6g} l={instances.LENGTH:.6g} ng={instances.FINGERS} m=1"
    lines = [f"{model} instance of {instances.FINGERS} fingers of {case.finger * 1e6:g} um at Vgs = {case.vgs:g} V: "
             f"gate admittance",
             *ngspice.corner_lines(case.corner),
             "Vd d 0 dc 0",
             f"Vg g 0 dc {case.vgs:g} ac 1",
             f"XM d g 0 0 {model} {size}"]
    for copy, driven in enumerate(TERMINALS, start=1):
        for terminal in TERMINALS:
            level = case.vgs if terminal == "g" else 0.0
            lines.append(f"V{terminal}{copy} {terminal}{copy} 0 dc {level:g} ac {1 if terminal == driven else 0}")
        lines.append(f"X{copy} d{copy} g{copy} 0 b{copy} {model} {size}")

    lines += [".control", "set numdgt=12", "op"]
    lines += [f"let {name} = @n.xm.n{model}[{name}]" for name in NETWORK + (OVERLAP,)]
    lines += [f"let {name} = @n.x1.n{model}[{name}]" for name in tables.JUNCTIONS]
    lines.append(f"print {' '.join(NETWORK + (OVERLAP,) + tables.JUNCTIONS)}")
    for tag, frequency in FREQUENCIES.items():
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let ygg_re_{tag} = real(-i(vg))",
                  f"let ygg_im_{tag} = imag(-i(vg))",
                  f"print ygg_re_{tag} ygg_im_{tag}"]
        if frequency == tables.CAP_FREQUENCY:
            names = []
            for copy, driven in enumerate(TERMINALS, start=1):
                for terminal in TERMINALS:
                    names.append(f"c{terminal}{driven}")
                    lines.append(f"let {names[-1]} = imag(-i(V{terminal}{copy}))/{2 * math.pi * frequency:.12g}")
            lines.append(f"print {' '.join(names)}")
        lines.append("destroy")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Reading:
    admittance: dict  # Ygg by frequency tag, S
    network: instances.Network  # as the kit stamps it
    multiplicity: float
    capacitance: dict  # the nine intrinsic dQx/dVy of the instance itself, F
    cjs: float
    cjd: float
    overlap: float  # gate-bulk overlap of the instance, F


def parse(figures, source):
    """The reading of one run from the figures it printed."""
    def value(name):
        if name not in figures:
            raise StudyError(f"{source}: ngspice printed no {name}")
        number = figures[name]
        if not math.isfinite(number):
            raise StudyError(f"{source}: {name} = {number} is not finite")
        return number

    admittance = {}
    for tag in FREQUENCIES:
        admittance[tag] = complex(value(f"ygg_re_{tag}"), value(f"ygg_im_{tag}"))
        if not (admittance[tag].imag > 0 and admittance[tag].real > 0):
            raise StudyError(f"{source}: Ygg = {admittance[tag]:.6g} S at {tag} is not a lossy capacitance")

    for name in NETWORK:
        if not value(name) > 0:
            raise StudyError(f"{source}: {name} = {value(name)} is not a resistance")
    # PSP103 stamps every branch of the network as MULT_i / R with MULT_i = m * NF. It reports rg
    # already over MULT_i and the rest (lp_) per finger, so the multiplicity is read as lp_rg / rg.
    multiplicity = value("lp_rg") / value("rg")
    if round(multiplicity) < 1 or not 0.999 < multiplicity / round(multiplicity) < 1.001:
        raise StudyError(f"{source}: lp_rg / rg = {multiplicity:.6g} is not a whole number of fingers")
    network = instances.Network(value("rg"), *(value(f"lp_{name}") / multiplicity
                                                 for name in ("rbulk", "rwell", "rjuns", "rjund")))

    overlap = value(OVERLAP) * multiplicity
    if overlap < 0:
        raise StudyError(f"{source}: {OVERLAP} = {value(OVERLAP)} is negative")

    junctions = {name: value(name) for name in tables.JUNCTIONS}
    terminal = {name: value(name) for name in tables.CAPACITANCES}
    capacitance = {name: float(item) for name, item in
                   tables.intrinsic(terminal, junctions["cjs"], junctions["cjd"]).items()}
    return Reading(admittance, network, multiplicity, capacitance, junctions["cjs"], junctions["cjd"], overlap)


def read_runs(cases, folder=FOLDER, workers=WORKERS):
    jobs = [dict(deck=deck(case), folder=Path(folder) / case.label, raw=False) for case in cases]
    try:
        results = ngspice.run_many(jobs, count=workers)
    except ngspice.SpiceError as error:
        raise StudyError(f"an instance reading failed: {error}") from None
    return [parse(result.figures, result.folder) for result in results]


# SMALL-SIGNAL MODEL

@dataclass(frozen=True)
class Element:
    nodes: tuple
    conductance: np.ndarray  # S, current into each node by each node voltage
    capacitance: np.ndarray  # F, charge of each node by each node voltage


def resistor(a, b, ohm):
    if not ohm > 0:
        raise StudyError(f"a resistance of {ohm} Ohm between {a} and {b}")
    return Element((a, b), np.array([[1.0, -1.0], [-1.0, 1.0]]) / ohm, np.zeros((2, 2)))


def capacitor(a, b, farad):
    return Element((a, b), np.zeros((2, 2)), farad * np.array([[1.0, -1.0], [-1.0, 1.0]]))


@dataclass(frozen=True)
class Parts:
    capacitance: dict  # the nine intrinsic dQx/dVy, F
    cjs: float
    cjd: float
    gm: float = 0.0
    gds: float = 0.0
    gmb: float = 0.0


def channel(parts, nodes=("gp", "d", "bp", "s")):
    """The intrinsic device on (gate, drain, bulk, source), the source row and column closing each
    column and row to zero."""
    matrix = np.zeros((4, 4))
    for row, x in enumerate(TERMINALS):
        for column, y in enumerate(TERMINALS):
            matrix[row, column] = parts.capacitance[f"c{x}{y}"]
    matrix[:3, 3] = -matrix[:3, :3].sum(axis=1)
    matrix[3, :] = -matrix[:3, :].sum(axis=0)

    conductance = np.zeros((4, 4))
    conductance[1] = [parts.gm, parts.gds, parts.gmb, -(parts.gm + parts.gds + parts.gmb)]
    conductance[3] = -conductance[1]
    return Element(tuple(nodes), conductance, matrix)


def instance_elements(network, parts):
    return [resistor("g", "gp", network.rg),
            resistor("b", "bi", network.rwell),
            resistor("bi", "bp", network.rbulk),
            resistor("bi", "bs", network.rjuns),
            resistor("bi", "bd", network.rjund),
            channel(parts),
            capacitor("bs", "s", parts.cjs),
            capacitor("bd", "d", parts.cjd)]


def gate_admittance(elements, frequency, driven="g", grounded=("d", "s", "b")):
    """The current into the driven node at 1 V there, the grounded nodes held at 0 V."""
    nodes = []
    for element in elements:
        nodes += [node for node in element.nodes if node not in nodes]
    if driven not in nodes:
        raise StudyError(f"no element reaches {driven}")
    index = {node: position for position, node in enumerate(nodes)}
    omega = 2 * math.pi * frequency
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for element in elements:
        places = [index[node] for node in element.nodes]
        matrix[np.ix_(places, places)] += element.conductance + 1j * omega * element.capacitance

    known = [index[driven]] + [index[node] for node in grounded if node in index]
    inner = [position for position in range(len(nodes)) if position not in known]
    voltage = np.zeros(len(known), dtype=complex)
    voltage[0] = 1.0
    try:
        solved = np.linalg.solve(matrix[np.ix_(inner, inner)], -matrix[np.ix_(inner, known)] @ voltage)
    except np.linalg.LinAlgError:
        raise StudyError(f"the inner nodes {', '.join(nodes[i] for i in inner)} float") from None
    return complex(matrix[index[driven], known] @ voltage + matrix[index[driven], inner] @ solved)


def figures(admittance, frequency):
    """Re(Y) / w^2 (Ohm F^2) and Im(Y) / w (F)."""
    omega = 2 * math.pi * frequency
    return admittance.real / omega ** 2, admittance.imag / omega


def table_parts(case):
    table = tables.load(case.kind, case.corner)
    capacitance = {name: float(table.capacitance(name, case.vgs, 0.0, case.width, 0.0))
                   for name in tables.CAPACITANCES}
    cjs, cjd = (float(table.junction_charge(name, 0.0, case.width)[1]) for name in tables.JUNCTIONS)
    _, gm, gds, gmb = (float(item) for item in table.current_and_derivatives(case.vgs, 0.0, 0.0, case.width))
    return Parts(capacitance, cjs, cjd, gm, gds, gmb)


def hand_estimate(network, parts):
    """The low-frequency Re(Ygg) / w^2: the gate resistance and the bulk path, the junctions open."""
    caps = parts.capacitance
    return network.rg * caps["cgg"] ** 2, (network.rbulk + network.rwell) * caps["cgb"] * caps["cbg"]


# COMPARISON

@dataclass
class Row:
    case: Case
    tag: str
    spice: tuple
    models: dict = field(default_factory=dict)  # name to (Re / w^2, Im / w)

    def error(self, model, part):
        return self.models[model][part] / self.spice[part] - 1.0


# predictor: the network as micawave.instances gives it and the parts from the table with its
# correction of the gate-bulk overlap, as the predictor uses them. stamped: the network as the kit
# stamps it and the table's parts as they are. overlap: that network with the table's parts less
# the gate-bulk overlap that the scaling adds, read from the instance. kit: that network with the
# capacitances of the instance itself.
MODELS = ("predictor", "stamped", "overlap", "kit")


def scaled_overlap(networks, kind, corner, finger):
    """The gate-bulk overlap that the table of the unit carries into an instance of this finger width."""
    unit = networks.get((kind, corner, FINGERS[kind][0]))
    if unit is None:
        raise StudyError(f"the {kind} table finger of {finger_label(FINGERS[kind][0])} at {corner} is not read")
    return unit[3] * finger / FINGERS[kind][0]


def without_excess(parts, excess):
    """The parts with a gate-bulk capacitance taken out (charge CGBOV Vgb between gate and bulk)."""
    caps = dict(parts.capacitance)
    for name, sign in (("cgg", -1.0), ("cgb", 1.0), ("cbg", 1.0), ("cbb", -1.0)):
        caps[name] += sign * excess
    return Parts(caps, parts.cjs, parts.cjd, parts.gm, parts.gds, parts.gmb)


def compare(cases, readings):
    networks = {}
    for case, reading in zip(cases, readings):
        try:
            listed = instances.read(case.kind, case.corner, case.finger)
        except instances.InstanceError as error:
            raise StudyError(str(error)) from None
        networks[(case.kind, case.corner, case.finger)] = (listed, reading.network, reading.multiplicity,
                                                           reading.overlap)

    rows, notes = [], []
    largest_conductance_share = 0.0
    for case, reading in zip(cases, readings):
        listed = networks[(case.kind, case.corner, case.finger)][0]
        parts = table_parts(case)
        excess = scaled_overlap(networks, case.kind, case.corner, case.finger) - reading.overlap
        trimmed = without_excess(parts, excess)
        unit = networks[(case.kind, case.corner, FINGERS[case.kind][0])][0]
        predicted = without_excess(parts, unit.cgbov * case.finger / FINGERS[case.kind][0] - listed.cgbov)
        own = Parts(reading.capacitance, reading.cjs, reading.cjd, parts.gm, parts.gds, parts.gmb)
        for tag, frequency in FREQUENCIES.items():
            row = Row(case, tag, figures(reading.admittance[tag], frequency))
            for name, network, used in (("predictor", listed, predicted), ("stamped", reading.network, parts),
                                        ("overlap", reading.network, trimmed), ("kit", reading.network, own)):
                row.models[name] = figures(gate_admittance(instance_elements(network, used), frequency), frequency)
            idle = Parts(parts.capacitance, parts.cjs, parts.cjd)
            without = gate_admittance(instance_elements(reading.network, idle), frequency)
            with_conductances = gate_admittance(instance_elements(reading.network, parts), frequency)
            largest_conductance_share = max(largest_conductance_share, abs(with_conductances / without - 1.0))
            rows.append(row)
        notes.append((case, parts, reading) + hand_estimate(reading.network, parts))
    return rows, networks, notes, largest_conductance_share


# REPORT

SHOWN = ("cgg", "cgd", "cgb", "cbg", "cjs", "cjd")


def value_of(source, name):
    return getattr(source, name) if name in tables.JUNCTIONS else source.capacitance[name]


def finger_label(finger):
    return f"{finger * 1e6:g} um"


def print_figures(rows, networks, notes, share):
    for (kind, corner, finger), (listed, stamped, multiplicity, overlap) in networks.items():
        stem = Case(kind, corner, finger, "on").label.rsplit("_", 1)[0]
        for name in ("rg", "rbulk", "rwell", "rjuns", "rjund"):
            print(f"{stem}_{name}_listed = {getattr(listed, name):.6g}")
            print(f"{stem}_{name}_stamped = {getattr(stamped, name):.6g}")
        print(f"{stem}_multiplicity = {multiplicity:.6g}")
        print(f"{stem}_cgbov_kit = {overlap:.6g}")
        print(f"{stem}_cgbov_table = {scaled_overlap(networks, kind, corner, finger):.6g}")
    for row in rows:
        stem = f"{row.case.label}_{row.tag}"
        for part, quantity in enumerate(("re_w2", "im_w")):
            print(f"{stem}_{quantity}_spice = {row.spice[part]:.6g}")
            for model in MODELS:
                print(f"{stem}_{quantity}_{model} = {row.models[model][part]:.6g}")
                print(f"{stem}_{quantity}_{model}_error = {row.error(model, part):.4g}")
    for case, parts, reading, gate, bulk in notes:
        for name in SHOWN:
            print(f"{case.label}_{name}_table = {value_of(parts, name):.6g}")
            print(f"{case.label}_{name}_kit = {value_of(reading, name):.6g}")
        print(f"{case.label}_re_w2_hand_gate = {gate:.6g}")
        print(f"{case.label}_re_w2_hand_bulk = {bulk:.6g}")
    print(f"conductance_share = {share:.3g}")


def print_tables(rows, networks, notes, share):
    print()
    print("Network of one instance of 2 fingers, Ohm: as micawave.instances lists it / as the kit stamps it")
    print("and the gate-bulk overlap CGBOV of the instance in fF: the kit's / as the table scales that of its unit")
    print(f"{'device':6} {'corner':8} {'finger':>7} {'RG':>14} {'RBULK':>14} {'RWELL':>14} {'RJUNS':>14} "
          f"{'RJUND':>14} {'CGBOV':>13}")
    for (kind, corner, finger), (listed, stamped, _, overlap) in networks.items():
        values = "".join(f" {getattr(listed, name):>6.5g}/{getattr(stamped, name):<7.5g}"
                         for name in ("rg", "rbulk", "rwell", "rjuns", "rjund"))
        scaled = scaled_overlap(networks, kind, corner, finger)
        print(f"{kind:6} {corner:8} {finger_label(finger):>7}{values} {overlap * 1e15:6.3f}/{scaled * 1e15:.3f}")

    print()
    print("Re(Ygg)/w^2 in Ohm fF^2 and Im(Ygg)/w in fF, ngspice and the models with their deviation from it")
    print(f"{'device':6} {'corner':8} {'finger':>7} {'bias':4} {'f':>7} | {'Re ngspice':>10}"
          + "".join(f" {model:>16}" for model in MODELS) + f" | {'Im ngspice':>10}"
          + "".join(f" {model:>15}" for model in MODELS))
    for row in rows:
        case = row.case
        real = "".join(f" {row.models[model][0] * 1e30:9.1f} {100 * row.error(model, 0):+5.1f}%" for model in MODELS)
        imag = "".join(f" {row.models[model][1] * 1e15:8.3f} {100 * row.error(model, 1):+5.1f}%" for model in MODELS)
        print(f"{case.kind:6} {case.corner:8} {finger_label(case.finger):>7} {case.bias:4} {row.tag:>7} | "
              f"{row.spice[0] * 1e30:10.1f}{real} | {row.spice[1] * 1e15:10.3f}{imag}")

    print()
    print("At 1 MHz, Re(Ygg)/w^2 against RG Cgg^2 + (RBULK + RWELL) Cgb Cbg on the stamped network, Ohm fF^2")
    spice = {(row.case, row.tag): row.spice[0] for row in rows}
    for case, _, _, gate, bulk in notes:
        reading = spice[(case, "1meg")]
        print(f"{case.label:24} gate {gate * 1e30:9.1f} bulk {bulk * 1e30:9.1f} sum {(gate + bulk) * 1e30:9.1f} "
              f"ngspice {reading * 1e30:9.1f} ({100 * ((gate + bulk) / reading - 1):+.1f}%)")
    print()
    print("Capacitances of the instance at 0 V on drain and bulk, fF: the table scaled to its width / its own reading")
    print(f"{'device':6} {'corner':8} {'finger':>7} {'bias':4}" + "".join(f" {name:>17}" for name in SHOWN))
    for case, parts, reading, _, _ in notes:
        values = "".join(f" {value_of(parts, name) * 1e15:8.3f}/{value_of(reading, name) * 1e15:<8.3f}"
                         for name in SHOWN)
        print(f"{case.kind:6} {case.corner:8} {finger_label(case.finger):>7} {case.bias:4}{values}")

    print()
    print(f"gm, gds and gmb move the gate admittance by at most {share:.1e} of it, because they flow "
          f"between the grounded drain and source.")


def outside(rows, model):
    return [(row, part) for row in rows for part in (0, 1) if not abs(row.error(model, part)) <= TOLERANCE]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/study/instance_ac.py")
    parser.add_argument("--folder", default=str(FOLDER), help="where the ngspice runs go")
    options = parser.parse_args(arguments)
    cases = all_cases()
    try:
        readings = read_runs(cases, options.folder)
        rows, networks, notes, share = compare(cases, readings)
    except (StudyError, tables.TableError) as error:
        print(f"instance_ac: {error}", file=sys.stderr)
        return 1
    print_figures(rows, networks, notes, share)
    print_tables(rows, networks, notes, share)

    print()
    status = 0
    for model in MODELS:
        missed = outside(rows, model)
        print(f"{model}: {len(missed)} of {2 * len(rows)} figures lie more than {100 * TOLERANCE:g}% from ngspice")
        if model == "predictor" and missed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
