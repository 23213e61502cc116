"""Optuna search of the rfdc_rect sizes on the harmonic-balance predictor, confirmed in ngspice."""

import dataclasses
import math
import multiprocessing
import os
import sqlite3
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import optuna

from micawave import bench, ngspice, predict, psrr, replica, schematic, steady, tables
from micawave.settings import ROOT

FOLDER = ROOT / "build" / "search"
LIMITS = ROOT / "signoff" / "rfdc.limits.toml"
CONFIG = ROOT / "signoff" / "rfdc.toml"
SEED = 1

# OPERATING POINTS
FREQUENCY = 900e6
OBJECTIVE_POINT = (0.0, 10e3)
CONSTRAINT_POINT = (-10.0, 100e3)
TERMINAL_POINTS = {"10k": (3.0, 10e3), "100k": (3.0, 100e3)}  # printed, constrain nothing
CORNERS = tables.TABLE_CORNERS
UNBIASED_CORNERS = steady.SLOW_NODE_CORNERS
PSRR_CORNER = "ss_cold"
PSRR_VDC = (1.2, 2.0, 3.3)
MARGIN = 0.10  # over the limit of vout_m10dbm and over the start voltage of the reference

# REFERENCE DRAW
# The core of the beta multiplier takes two branches of 50 nA at tt, and a plain beta multiplier
# draws about twice its tt current at ff_hot and 3.3 V.
CORE_CURRENT = 100e-9
FF_HOT_DRAW = 2.0

# SEARCH SPACE
UNITS = (1, 32)  # two-finger units a device
FINGER_M = (0.3e-6, 20e-6)  # finger width the kit's hv devices and the floor plan take
CX_F = (0.5e-12, 4e-12)  # each input, drawn as CX_SQUARES squares
CX_SQUARES = 4
CY_F = (8e-15, 0.5e-12)  # each gate, one square
RG_OHM = (20e3, 1.2e6)
LEVEL_V = (0.3, 1.0)  # gate level at tt, NMOS above gnd and PMOS below vout
CURRENT_A = (20e-9, 250e-9)  # each output of the reference

# CAP_CMIM AND RHIGH
# cmim_core of the kit at cap_typ holds 1.5 fF/um2 of area and 0.04 fF/um of perimeter. rhigh of
# 0.5 um width reads 220.5 kOhm at 68 um and tt (make slow-nodes). The predictor and ngspice read
# the values of the drawn sizes from the kit, so these only place the sizes.
CMIM_AREA = 1.5e-3  # F/m2
CMIM_PERIMETER = 40e-12  # F/m
CMIM_SIDE = (1.15e-6, 60e-6)  # the kit's 1.14 um square misses MIM.f (1.30 um2), and the grid is 10 nm
RHIGH_WIDTH = 0.5e-6
RHIGH_OHM_PER_M = 220511 / 68e-6
RHIGH_LENGTH = (2e-6, 500e-6)
GRID = 10e-9
FINGER_KEYS = ("nmos_finger_m", "pmos_finger_m")

# FIRST-CUT GATE MODES
# The slow-node table of the rfdc_rect note holds the first cut. A design's gate modes scale with
# (Rg + 2 R_replica) times Cy and the gate capacitance with 1 V of drive.
FIRST_CUT_CY = 499.772e-15
FIRST_CUT_RG = 220511.0
GATE_ON = {"nmos": (22.2594e-15, 10e-6), "pmos": (41.9072e-15, 20e-6)}  # F at the width
MODE_TYPES = {"Rg with Cy": None, "NMOS gates with the bench replica": "nmos",
              "PMOS gates with the bench replica": "pmos"}

# CONFIRMATION
CONFIRMED = 5
GUESS_ERROR = 0.15  # of the predicted vout, where the settled run starts
# A searched design can hold a PMOS gate mode of several hundred cycles that the release of vout
# disturbs again at every restart, so its final runs are twice the bench's.
FINAL_CYCLES = 400
LONG_SEARCH = 20  # trials from which Optuna's progress bar is shown

DEVICE_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
CX = ("XCxp", "XCxn")
CY_N = ("XCyn1", "XCyn2")
CY_P = ("XCyp1", "XCyp2")
RG_N = ("XRgn1", "XRgn2")
RG_P = ("XRgp1", "XRgp2")


class SearchError(RuntimeError):
    """A design, a study or a sizes file that the search cannot use."""


class TrialFailed(RuntimeError):
    """A trial whose figures could not be predicted."""


def cmim_capacitance(side):
    return CMIM_AREA * side ** 2 + 4 * CMIM_PERIMETER * side


def cmim_side(capacitance):
    """Side of the square of that capacitance on the kit's densities, on the drawing grid."""
    side = (-4 * CMIM_PERIMETER + math.sqrt((4 * CMIM_PERIMETER) ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)
    return _on_grid(side)


def rhigh_length(resistance):
    return _on_grid(resistance / RHIGH_OHM_PER_M)


def _on_grid(value):
    return round(value / GRID) * GRID


# LIMITS

def limit(name, paths=(LIMITS, CONFIG)):
    """(kind, value) of a row, kind "min" or "max", from the locked limits or the project's rows."""
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SearchError(f"no limits file {path}")
        try:
            with open(path, "rb") as handle:
                rows = tomllib.load(handle).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise SearchError(f"{path} is not TOML: {error}") from None
        for row in rows:
            if row.get("name") == name:
                kinds = [kind for kind in ("min", "max") if kind in row]
                if len(kinds) != 1 or isinstance(row[kinds[0]], bool) or not isinstance(row[kinds[0]], (int, float)):
                    raise SearchError(f"the row {name} of {path} gives no single min or max")
                return kinds[0], float(row[kinds[0]])
    raise SearchError(f"no row {name} in {', '.join(str(path) for path in paths)}")


@dataclass(frozen=True)
class Limits:
    vout_v: float  # at the constraint point, with the margin
    start_v: float  # unbiased vout, the reference start with the margin
    psrr_db: float
    draw_a: float
    vterm_v: float

    @classmethod
    def read(cls, paths=(LIMITS, CONFIG)):
        wanted = {"vout_m10dbm": "min", "psrr_10k": "min", "ref_draw": "max", "vterm_0dbm": "max"}
        values = {}
        for name, kind in wanted.items():
            found, value = limit(name, paths)
            if found != kind:
                raise SearchError(f"the row {name} gives a {found}, the search holds it to a {kind}")
            values[name] = value
        return cls(vout_v=values["vout_m10dbm"] * (1 + MARGIN), start_v=bench.REFERENCE_START * (1 + MARGIN),
                   psrr_db=values["psrr_10k"], draw_a=values["ref_draw"] * 1e-6, vterm_v=values["vterm_0dbm"])


# DESIGN

@dataclass(frozen=True)
class Design:
    nmos_units: int  # two-finger units a device
    pmos_units: int
    cx_side_m: float
    cy_n_side_m: float
    cy_p_side_m: float
    rg_n_length_m: float
    rg_p_length_m: float
    level_n_v: float  # at tt
    level_p_v: float
    current_n_a: float
    current_p_a: float
    nmos_finger_m: float = tables.UNITS["nmos"].width / tables.UNITS["nmos"].fingers
    pmos_finger_m: float = tables.UNITS["pmos"].width / tables.UNITS["pmos"].fingers

    cx_squares = CX_SQUARES
    rg_width_m = RHIGH_WIDTH

    @classmethod
    def from_values(cls, nmos_units, pmos_units, cx_f, cy_n_f, cy_p_f, rg_n_ohm, rg_p_ohm, level_n_v, level_p_v,
                    current_n_a, current_p_a, nmos_finger_m=None, pmos_finger_m=None):
        fingers = {name: _on_grid(value) for name, value in
                   (("nmos_finger_m", nmos_finger_m), ("pmos_finger_m", pmos_finger_m)) if value is not None}
        return cls(int(nmos_units), int(pmos_units), cmim_side(cx_f / CX_SQUARES), cmim_side(cy_n_f),
                   cmim_side(cy_p_f), rhigh_length(rg_n_ohm), rhigh_length(rg_p_ohm), float(level_n_v),
                   float(level_p_v), float(current_n_a), float(current_p_a), **fingers)

    @classmethod
    def from_mapping(cls, values, origin="the sizes"):
        """The design of a sizes file or a trial. A file of the first release gives no finger widths,
        and its units are then table units of the table's finger width; a file that gives one finger
        width must give both."""
        names = [item.name for item in dataclasses.fields(cls)]
        fingers = [name for name in FINGER_KEYS if name in values]
        if len(fingers) == 1:
            raise SearchError(f"{origin} give {fingers[0]} but not the other finger width")
        missing = [name for name in names if name not in values and (fingers or name not in FINGER_KEYS)]
        if missing:
            raise SearchError(f"{origin} give no {', '.join(missing)}")
        names = [name for name in names if name in values]
        for name in names:
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SearchError(f"{origin}: {name} = {value!r} is not a finite number")
        design = cls(**{name: values[name] for name in names})
        design.check()
        return design

    def check(self):
        """Refuse a size that the kit, the tables or the reference cannot give."""
        problems = []
        for name in ("nmos_units", "pmos_units"):
            value = getattr(self, name)
            if value != int(value) or not UNITS[0] <= value <= UNITS[1]:
                problems.append(f"{name} = {value} is not a whole number from {UNITS[0]} to {UNITS[1]}")
        for name in ("cx_side_m", "cy_n_side_m", "cy_p_side_m"):
            value = getattr(self, name)
            if not CMIM_SIDE[0] <= value <= CMIM_SIDE[1]:
                problems.append(f"{name} = {value * 1e6:g} um lies outside {CMIM_SIDE[0] * 1e6:g} to "
                                f"{CMIM_SIDE[1] * 1e6:g} um")
        for name in ("rg_n_length_m", "rg_p_length_m"):
            value = getattr(self, name)
            if not RHIGH_LENGTH[0] <= value <= RHIGH_LENGTH[1]:
                problems.append(f"{name} = {value * 1e6:g} um lies outside {RHIGH_LENGTH[0] * 1e6:g} to "
                                f"{RHIGH_LENGTH[1] * 1e6:g} um")
        for name in FINGER_KEYS:
            value = getattr(self, name)
            if not FINGER_M[0] <= value <= FINGER_M[1] or abs(value - _on_grid(value)) > 1e-12:
                problems.append(f"{name} = {value * 1e6:g} um is not a finger width on the {GRID * 1e9:g} nm grid "
                                f"from {FINGER_M[0] * 1e6:g} to {FINGER_M[1] * 1e6:g} um")
        for name in ("level_n_v", "level_p_v"):
            value = getattr(self, name)
            if not 0 < value <= 2.0:
                problems.append(f"{name} = {value:g} V is not a gate level from 0 to 2 V")
        for name in ("current_n_a", "current_p_a"):
            value = getattr(self, name)
            if not 0 < value <= 1e-6:
                problems.append(f"{name} = {value:g} A is not a bias current from 0 to 1 uA")
        if problems:
            raise SearchError("; ".join(problems))
        return self

    # Nominal values at tt, for reports; the predictor and ngspice read the drawn sizes
    @property
    def cx_f(self):
        return CX_SQUARES * cmim_capacitance(self.cx_side_m)

    @property
    def cy_n_f(self):
        return cmim_capacitance(self.cy_n_side_m)

    @property
    def cy_p_f(self):
        return cmim_capacitance(self.cy_p_side_m)

    @property
    def rg_n_ohm(self):
        return self.rg_n_length_m * RHIGH_OHM_PER_M

    @property
    def rg_p_ohm(self):
        return self.rg_p_length_m * RHIGH_OHM_PER_M

    def units(self, kind):
        return self.nmos_units if kind == "nmos" else self.pmos_units

    def finger(self, kind):
        return self.nmos_finger_m if kind == "nmos" else self.pmos_finger_m

    def width(self, kind):
        """Total width of one device of the type."""
        return self.units(kind) * schematic.FINGERS * self.finger(kind)

    def draw_a(self):
        """Reference draw at ff_hot and 3.3 V."""
        return FF_HOT_DRAW * (CORE_CURRENT + self.current_n_a + self.current_p_a)

    def mapping(self):
        return dataclasses.asdict(self)

    def passive_changes(self):
        """Parameters of each passive instance of the netlist that the design sets."""
        changes = {name: _square(self.cx_side_m, CX_SQUARES) for name in CX}
        changes |= {name: _square(self.cy_n_side_m, 1) for name in CY_N}
        changes |= {name: _square(self.cy_p_side_m, 1) for name in CY_P}
        changes |= {name: {"w": schematic.metres(RHIGH_WIDTH), "l": schematic.metres(self.rg_n_length_m)}
                    for name in RG_N}
        changes |= {name: {"w": schematic.metres(RHIGH_WIDTH), "l": schematic.metres(self.rg_p_length_m)}
                    for name in RG_P}
        return changes


def _square(side, count):
    return {"w": schematic.metres(side), "l": schematic.metres(side), "m": count}


def design_of(netlist, level_n_v=bench.BIAS_N, level_p_v=bench.BIAS_P, current_a=replica.CURRENT):
    """The design that a netlist of rfdc_rect holds, with the bench bias for the levels."""
    cell = predict.read_cell(netlist)
    sizes = {}
    for device in cell.devices:
        sizes.setdefault(device.kind, set()).add((device.instances, device.width / (schematic.FINGERS * device.instances)))
    passives = {instance.name.upper(): instance for instance in cell.passives}
    missing = [name for name in CX + CY_N + CY_P + RG_N + RG_P if name.upper() not in passives]
    if missing or any(len(found) != 1 for found in sizes.values()) or set(sizes) != {"nmos", "pmos"}:
        raise SearchError(f"{netlist} is not the rfdc_rect of the search (instances {', '.join(missing) or 'found'}, "
                          f"device sizes {sizes})")

    def side(name):
        instance = passives[name.upper()]
        if instance.value("w") != instance.value("l"):
            raise SearchError(f"{netlist}: {name} is not square")
        return instance.value("w")

    for names, count in ((CX, CX_SQUARES), (CY_N + CY_P, 1)):
        for name in names:
            if passives[name.upper()].value("m") != count:
                raise SearchError(f"{netlist}: {name} is not drawn as {count} squares")
    (nmos_units, nmos_finger), = sizes["nmos"]
    (pmos_units, pmos_finger), = sizes["pmos"]
    return Design(nmos_units, pmos_units, side("XCxp"), side("XCyn1"), side("XCyp1"),
                  passives["XRGN1"].value("l"), passives["XRGP1"].value("l"), level_n_v, level_p_v, current_a,
                  current_a, _on_grid(nmos_finger), _on_grid(pmos_finger))


def substitute(text, changes, error=SearchError):
    """The netlist text with the named parameters of each instance replaced. An instance that is not
    there exactly once, or that lacks a parameter, fails."""
    lines = text.splitlines()
    for instance, values in changes.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(found) != 1:
            raise error(f"the netlist holds the instance {instance} {len(found)} times, it must hold it once")
        tokens = lines[found[0]].split()
        for key, value in values.items():
            places = [index for index, token in enumerate(tokens) if token.lower().startswith(f"{key}=")]
            if len(places) != 1:
                raise error(f"{instance} gives {key} {len(places)} times, it must give it once")
            tokens[places[0]] = f"{key}={value}"
        lines[found[0]] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def retype_devices(text, design, error=SearchError):
    """The netlist text with its rectifier devices typed out again in the schematic's form for the design."""
    lines, kept, inside, placed = text.splitlines(), [], False, False
    for line in lines:
        tokens = line.split()
        word = tokens[0].lower() if tokens else ""
        if word == ".subckt" and len(tokens) > 1 and tokens[1].lower() == "rfdc_rect":
            inside = True
        elif word == ".ends" and inside:
            inside = False
        if inside and word.startswith("x") and any(token.lower() in DEVICE_MODELS for token in tokens[1:]):
            if not placed:
                kept += schematic.device_lines(design)
                placed = True
            continue
        kept.append(line)
    if not placed:
        raise error("the netlist holds no rectifier device of rfdc_rect to type out again")
    return "\n".join(kept) + "\n"


def write_netlist(design, source, path):
    source = Path(source)
    if not source.is_file():
        raise SearchError(f"no netlist {source}, make netlist writes it")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = retype_devices(substitute(source.read_text(), design.passive_changes()), design)
    path.write_text(f"* Generated by micawave size from {source.name}\n" + text)
    return path


# GATE BIAS
# A diode-connected replica of each device type carries its bias current. The replica is a share of
# one table unit, sized so that the current gives the level of the design at tt. The same replica
# and current give the level and the small-signal resistance at every other table corner.

SENSE = {"nmos": 1.0, "pmos": -1.0}
LEVEL_SPAN = (1e-3, 2.5)  # V, where a level is looked for


def _diode(table, kind, level):
    sense = SENSE[kind]
    current, gm, gds = table.current_and_conductances(np.array([sense * level]), np.array([sense * level]))
    return abs(float(current[0])), abs(float(gm[0] + gds[0]))


def replica_share(kind, level, current, folder=tables.FOLDER):
    """Width of the replica in table units."""
    unit, _ = _diode(tables.load(kind, "tt", folder=folder), kind, level)
    if not unit > 0:
        raise SearchError(f"a {kind} table unit carries no current at {level:g} V")
    return current / unit


def replica_level(kind, corner, share, current, folder=tables.FOLDER):
    """(level, resistance) of the replica at the corner, by bisection on the table."""
    table = tables.load(kind, corner, folder=folder)
    low, high = LEVEL_SPAN
    if not (_diode(table, kind, low)[0] * share < current < _diode(table, kind, high)[0] * share):
        raise SearchError(f"the {kind} replica of {share:.4g} units does not carry {current:g} A between "
                          f"{low:g} and {high:g} V at {corner}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _diode(table, kind, middle)[0] * share < current:
            low = middle
        else:
            high = middle
    level = 0.5 * (low + high)
    _, slope = _diode(table, kind, level)
    return level, 1 / (share * slope)


@dataclass(frozen=True)
class Bias:
    """Level and resistance of each gate type at each corner, biased and with the reference off."""

    shares: tuple  # (nmos, pmos) in table units
    levels: dict  # corner: (nmos, pmos), V
    resistances: dict  # corner: (nmos, pmos), Ohm
    unbiased: dict  # corner: (nmos, pmos), Ohm

    def biased(self):
        """Resistances of the biased replica at every slow-node corner, n Vt / I where the tables hold none."""
        return {corner: self.resistances.get(corner, self.unbiased[corner]) for corner in UNBIASED_CORNERS}


def bias_of(design, folder=tables.FOLDER, replica_table=replica.TABLE):
    currents = {"nmos": design.current_n_a, "pmos": design.current_p_a}
    tt_levels = {"nmos": design.level_n_v, "pmos": design.level_p_v}
    shares = {kind: replica_share(kind, tt_levels[kind], currents[kind], folder) for kind in SENSE}
    levels, resistances = {}, {}
    for corner in CORNERS:
        found = {kind: replica_level(kind, corner, shares[kind], currents[kind], folder) for kind in SENSE}
        levels[corner] = (found["nmos"][0], found["pmos"][0])
        resistances[corner] = (found["nmos"][1], found["pmos"][1])
    # With the reference off the bench keeps the replica's n Vt / I at the design current, which the
    # replica table gives at every corner.
    unbiased = {corner: tuple(replica.resistance(corner, kind, replica_table) * replica.CURRENT / currents[kind]
                              for kind in SENSE) for corner in UNBIASED_CORNERS}
    return Bias((shares["nmos"], shares["pmos"]), levels, resistances, unbiased)


def bench_resistances(replica_table=replica.TABLE):
    """The bench's replica resistances at every slow-node corner, those of the first-cut table."""
    return {corner: (replica.resistance(corner, "nmos", replica_table), replica.resistance(corner, "pmos", replica_table))
            for corner in UNBIASED_CORNERS}


def slow_note(design, resistances, path, note=bench.NOTE, generator="micawave size", error=SearchError):
    """A note whose slow-node table is the first cut's, scaled to the design and its replica resistances."""
    table = steady.read_slow_nodes(note)
    missing = [mode for mode in MODE_TYPES if mode not in table]
    if missing:
        raise error(f"{note} has no slow mode {', '.join(missing)}")
    first = bench_resistances()
    rows = ["## Slow nodes", "", "| Mode | Nodes | " + " | ".join(UNBIASED_CORNERS) + " |",
            "|---" * (len(UNBIASED_CORNERS) + 2) + "|"]
    for mode, kind in MODE_TYPES.items():
        values = []
        for corner in UNBIASED_CORNERS:
            if kind is None:
                ratio = (design.rg_n_ohm * design.cy_n_f) / (FIRST_CUT_RG * FIRST_CUT_CY)
                ratio = max(ratio, (design.rg_p_ohm * design.cy_p_f) / (FIRST_CUT_RG * FIRST_CUT_CY))
            else:
                index = 0 if kind == "nmos" else 1
                capacitance, width = GATE_ON[kind]
                gate = capacitance * design.width(kind) / width
                own = ((design.rg_n_ohm if kind == "nmos" else design.rg_p_ohm) + 2 * resistances[corner][index]) * (
                    (design.cy_n_f if kind == "nmos" else design.cy_p_f) + gate)
                ratio = own / ((FIRST_CUT_RG + 2 * first[corner][index]) * (FIRST_CUT_CY + capacitance))
            values.append(table[mode][corner] * ratio)
        rows.append(f"| {mode} | scaled | " + " | ".join(f"{value:.4g}" for value in values) + " |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"Generated by {generator} from the slow-node table of the rfdc_rect note.\n\n"
                    + "\n".join(rows) + "\n")
    return path


# PREDICTED FIGURES

@dataclass(frozen=True)
class Job:
    tag: str
    kind: str  # "matched", "fixed" or "psrr"
    netlist: str
    folder: str
    corner: str
    power_dbm: float = 0.0
    rload: float = 10e3
    frequency: float = FREQUENCY
    bias_n: float = 0.0
    bias_p: float = 0.0
    replica_n: float = 0.0
    replica_p: float = 0.0
    lseries: float = 0.0
    cshunt: float = 0.0
    tables_folder: str = str(tables.FOLDER)


def run_job(job):
    """("ok", figures) or ("error", reason) of one prediction or one psrr sweep."""
    try:
        if job.kind == "psrr":
            return "ok", _psrr_job(job)
        rf = bench.RfBench(netlist=Path(job.netlist), folder=Path(job.folder), corner=job.corner,
                           frequency=job.frequency, power_dbm=job.power_dbm, rload=job.rload, lseries=job.lseries,
                           cshunt=job.cshunt, bias_n=job.bias_n, bias_p=job.bias_p, replica_n=job.replica_n,
                           replica_p=job.replica_p)
        folder = Path(job.folder) / "predict"
        tables_folder = Path(job.tables_folder)
        if job.kind == "matched":
            result = predict.predict_matched(rf, tables_folder=tables_folder, folder=folder)
        else:
            result = predict.predict(rf, tables_folder=tables_folder, folder=folder)
    except (predict.PredictError, tables.TableError, bench.BenchError, ngspice.SpiceError,
            psrr.PsrrError, replica.ReplicaError) as error:
        return "error", f"{job.tag}: {error}"
    return "ok", {"pce_pct": result.pce_pct, "vout_v": result.vout_v, "vterm_max_v": result.vterm_max_v,
                  "vterm_at": result.vterm_at, "zin_re_ohm": result.zin.real, "zin_im_ohm": result.zin.imag,
                  "lseries_h": result.lseries, "cshunt_f": result.cshunt}


def _psrr_job(job):
    lines = psrr.bench_lines(job.corner, section=(job.lseries, job.cshunt), levels=(job.bias_n, job.bias_p),
                             resistances=(job.replica_n, job.replica_p))
    worst = {}
    for vdc in PSRR_VDC:
        header = psrr.design_header(job.corner, vdc)
        values = psrr.measure(job.netlist, Path(job.folder) / f"{vdc:g}v", header, job.corner, lines=lines)
        for name in ("psrr_10k_db", "psrr_n_10k_db", "psrr_p_10k_db"):
            worst[name] = min(worst.get(name, math.inf), values[name])
    return worst


def _pool_map(pool, jobs):
    return list(pool.map(run_job, jobs)) if pool is not None else [run_job(job) for job in jobs]


def _taken(outcome, binding=True):
    status, value = outcome
    if status != "ok":
        if binding:
            raise TrialFailed(value)
        return None
    return value


def predicted_figures(design, folder, source, pool=None, point=OBJECTIVE_POINT, frequency=FREQUENCY,
                      tables_folder=tables.FOLDER):
    """The predicted figures of the design at every table corner, with its matches and bias."""
    try:
        design.check()
        bias = bias_of(design, tables_folder)
    except (SearchError, tables.TableError, replica.ReplicaError) as error:
        raise TrialFailed(str(error)) from None
    folder = Path(folder)
    netlist = str(write_netlist(design, source, folder / "rfdc_rect.spice"))

    def job(tag, kind, corner, at, biased=True, section=(0.0, 0.0)):
        levels = bias.levels[corner] if biased else (0.0, 0.0)
        resistances = bias.resistances[corner] if biased else bias.unbiased[corner]
        return Job(tag, kind, netlist, str(folder / tag), corner, at[0], at[1], frequency, *levels, *resistances,
                   *section, str(tables_folder))

    first = [job("objective_tt", "matched", "tt", point), job("constraint_tt", "matched", "tt", CONSTRAINT_POINT)]
    first += [job(f"p3dbm_{name}_tt", "matched", "tt", at) for name, at in TERMINAL_POINTS.items()]
    outcomes = _pool_map(pool, first)
    objective, constraint = _taken(outcomes[0]), _taken(outcomes[1])
    terminal = {name: _taken(outcome, binding=False) for name, outcome in zip(TERMINAL_POINTS, outcomes[2:])}
    objective_match = (objective["lseries_h"], objective["cshunt_f"])
    constraint_match = (constraint["lseries_h"], constraint["cshunt_f"])

    second = [job(f"objective_{corner}", "fixed", corner, point, section=objective_match) for corner in CORNERS[1:]]
    second += [job(f"constraint_{corner}", "fixed", corner, CONSTRAINT_POINT, section=constraint_match)
               for corner in CORNERS[1:]]
    second += [job(f"unbiased_{corner}", "fixed", corner, CONSTRAINT_POINT, biased=False, section=constraint_match)
               for corner in CORNERS]
    second.append(job("psrr", "psrr", PSRR_CORNER, point, section=objective_match))
    outcomes = _pool_map(pool, second)
    objective_runs = {"tt": objective} | {corner: _taken(outcome) for corner, outcome in zip(CORNERS[1:], outcomes)}
    constraint_runs = {"tt": constraint} | {corner: _taken(outcome)
                                            for corner, outcome in zip(CORNERS[1:], outcomes[2:])}
    unbiased_runs = {corner: _taken(outcome) for corner, outcome in zip(CORNERS, outcomes[4:])}
    rejection = _taken(outcomes[-1])

    return {
        "pce_pct": {corner: run["pce_pct"] for corner, run in objective_runs.items()},
        "vterm_max_v": {corner: run["vterm_max_v"] for corner, run in objective_runs.items()},
        "vterm_at": {corner: run["vterm_at"] for corner, run in objective_runs.items()},
        "vout_v": {corner: run["vout_v"] for corner, run in constraint_runs.items()},
        "unbiased_vout_v": {corner: run["vout_v"] for corner, run in unbiased_runs.items()},
        "psrr_10k_db": rejection["psrr_10k_db"], "psrr_n_10k_db": rejection["psrr_n_10k_db"],
        "psrr_p_10k_db": rejection["psrr_p_10k_db"],
        "draw_ua": design.draw_a() * 1e6,
        "vterm_3dbm_v": {name: (run["vterm_max_v"] if run else None) for name, run in terminal.items()},
        "match": {"objective": list(objective_match), "constraint": list(constraint_match)},
        "objective_vout_v": {corner: run["vout_v"] for corner, run in objective_runs.items()},
    }


def judged(figures, limits):
    """(objective, binding shares over their limits, vterm excess in V) of a set of figures.

    A binding share is the amount by which a figure misses its limit over the limit, so that at most
    zero is met. The objective is the PCE at tt.
    """
    binding = {
        "vout_m10dbm": (limits.vout_v - min(figures["vout_v"].values())) / limits.vout_v,
        "unbiased_start": (limits.start_v - min(figures["unbiased_vout_v"].values())) / limits.start_v,
        "psrr_10k": (limits.psrr_db - figures["psrr_10k_db"]) / limits.psrr_db,
        "ref_draw": (figures["draw_ua"] * 1e-6 - limits.draw_a) / limits.draw_a,
    }
    excess = max(figures["vterm_max_v"].values()) - limits.vterm_v
    return figures["pce_pct"]["tt"], binding, excess


# RANKING

@dataclass
class Candidate:
    number: int
    value: float  # objective, larger is better
    binding: dict  # name: share over its limit, met at or below zero
    excess: float  # vterm over its limit, V, met at or below zero
    figures: dict = field(default_factory=dict)
    design: dict = field(default_factory=dict)

    def violation(self):
        return sum(max(0.0, share) for share in self.binding.values())

    def feasible(self):
        return self.violation() == 0

    def key(self):
        violation = self.violation()
        return (violation > 0, violation, self.excess > 0, max(self.excess, 0.0), -self.value)


def ranked(candidates):
    """Every binding row met first, by least violation otherwise; then within vterm by PCE, or by least excess."""
    return sorted(candidates, key=Candidate.key)


def candidates_of(study):
    found = []
    for trial in study.trials:
        if trial.state != optuna.trial.TrialState.COMPLETE:
            continue
        attributes = trial.user_attrs
        try:
            found.append(Candidate(trial.number, float(trial.value), dict(attributes["binding"]),
                                   float(attributes["excess"]), dict(attributes.get("figures", {})),
                                   dict(attributes.get("design", {}))))
        except (KeyError, TypeError, ValueError):
            raise SearchError(f"trial {trial.number} of the study holds no binding shares, excess or value") from None
    return found


# STUDY

def storage_url(path):
    return f"sqlite:///{Path(path).resolve()}"


def open_study(path, resume=False, name="rfdc_rect"):
    """The study in Optuna's SQLite storage at path, a new one unless resume is given."""
    path = Path(path)
    if resume and not path.is_file():
        raise SearchError(f"no study {path} to resume")
    if path.exists():
        _check_database(path)
        if not resume:
            path.unlink()
    path.parent.mkdir(parents=True, exist_ok=True)
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    try:
        storage = optuna.storages.RDBStorage(storage_url(path))
        if resume:
            return optuna.load_study(study_name=name, storage=storage)
        return optuna.create_study(study_name=name, storage=storage, direction="maximize")
    except Exception as error:  # noqa: BLE001 - storage errors come from SQLAlchemy under many types
        raise SearchError(f"the study {path} cannot be opened: {type(error).__name__}: {error}") from None


def _check_database(path):
    try:
        with sqlite3.connect(f"file:{path}?mode=ro", uri=True) as connection:
            names = {row[0] for row in connection.execute("select name from sqlite_master where type = 'table'")}
    except sqlite3.DatabaseError as error:
        raise SearchError(f"{path} is not an SQLite study: {error}") from None
    if "studies" not in names or "trials" not in names:
        raise SearchError(f"{path} holds no Optuna study")


def sampler(seed, trials_done):
    """TPE seeded from the seed and the count already run, so that a resumed study draws afresh."""
    return optuna.samplers.TPESampler(seed=seed + trials_done, multivariate=True)


def optimize(study, suggest, evaluate, trials, seed=SEED, progress=False, report=None):
    """Run trials of study. suggest(trial) gives the parameters, evaluate(parameters, number) gives
    (value, binding, excess, figures, design) or raises TrialFailed, and report(candidate) prints."""
    if not (isinstance(trials, int) and trials >= 1):
        raise SearchError(f"no trial count {trials!r}")
    study.sampler = sampler(seed, len(study.trials))

    def objective(trial):
        parameters = suggest(trial)
        try:
            value, binding, excess, figures, design = evaluate(parameters, trial.number)
        except TrialFailed as error:
            trial.set_user_attr("failure", str(error))
            if report is not None:
                report(f"trial {trial.number}: no figures ({error})")
            raise
        trial.set_user_attr("binding", binding)
        trial.set_user_attr("excess", excess)
        trial.set_user_attr("figures", figures)
        trial.set_user_attr("design", design)
        for name, share in binding.items():
            trial.set_constraint(name, share)
        trial.set_constraint("vterm_0dbm", excess)
        if report is not None:
            report(Candidate(trial.number, value, binding, excess, figures, design))
        return value

    study.optimize(objective, n_trials=trials, catch=(TrialFailed,), show_progress_bar=progress)
    return ranked(candidates_of(study))


def suggest_design(trial):
    return {
        "nmos_units": trial.suggest_int("nmos_units", *UNITS, log=True),
        "pmos_units": trial.suggest_int("pmos_units", *UNITS, log=True),
        "cx_f": trial.suggest_float("cx_f", *CX_F, log=True),
        "cy_n_f": trial.suggest_float("cy_n_f", *CY_F, log=True),
        "cy_p_f": trial.suggest_float("cy_p_f", *CY_F, log=True),
        "rg_n_ohm": trial.suggest_float("rg_n_ohm", *RG_OHM, log=True),
        "rg_p_ohm": trial.suggest_float("rg_p_ohm", *RG_OHM, log=True),
        "level_n_v": trial.suggest_float("level_n_v", *LEVEL_V),
        "level_p_v": trial.suggest_float("level_p_v", *LEVEL_V),
        "current_n_a": trial.suggest_float("current_n_a", *CURRENT_A, log=True),
        "current_p_a": trial.suggest_float("current_p_a", *CURRENT_A, log=True),
    }


def worker_pool(workers):
    """Processes that each run one prediction on one thread."""
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"
    return ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn"))


class DesignEvaluation:
    """evaluate() of the search on the predictor, one folder a trial."""

    def __init__(self, folder, source, pool, limits, point=OBJECTIVE_POINT, frequency=FREQUENCY,
                 tables_folder=tables.FOLDER):
        self.folder, self.source, self.pool, self.limits = Path(folder), Path(source), pool, limits
        self.point, self.frequency, self.tables_folder = point, frequency, tables_folder

    def __call__(self, parameters, number):
        design = Design.from_values(**parameters)
        figures = predicted_figures(design, self.folder / f"trial_{number}", self.source, self.pool, self.point,
                                    self.frequency, self.tables_folder)
        value, binding, excess = judged(figures, self.limits)
        return value, binding, excess, figures, design.mapping()


# CONFIRMATION IN NGSPICE

def confirmed_figures(design, predicted, folder, source, point=OBJECTIVE_POINT, frequency=FREQUENCY,
                      corners=CORNERS, unbiased_corners=CORNERS, workers=None, tables_folder=tables.FOLDER):
    """Settled rf runs of the design's schematic netlist behind the predicted matches, at each corner.
    A run that does not settle leaves its figure out and names the reason under "unsettled"."""
    folder = Path(folder)
    bias = bias_of(design, tables_folder)
    netlist = write_netlist(design, source, folder / "rfdc_rect.spice")
    biased_note = slow_note(design, bias.biased(), folder / "biased.md")
    unbiased_note = slow_note(design, bias.unbiased, folder / "unbiased.md")
    objective_match = predicted["match"]["objective"]
    constraint_match = predicted["match"]["constraint"]

    runs = []
    for corner in corners:
        runs.append(("objective", corner, point, objective_match, True, predicted["objective_vout_v"].get(corner)))
        runs.append(("constraint", corner, CONSTRAINT_POINT, constraint_match, True, predicted["vout_v"].get(corner)))
    for corner in unbiased_corners:
        runs.append(("unbiased", corner, CONSTRAINT_POINT, constraint_match, False,
                     predicted["unbiased_vout_v"].get(corner, predicted["unbiased_vout_v"]["tt"])))

    def settle(run):
        way, corner, at, section, biased, guess = run
        rf = bench.RfBench(netlist=netlist, folder=folder / f"{way}_{corner}", corner=corner, frequency=frequency,
                           power_dbm=at[0], rload=at[1], lseries=section[0], cshunt=section[1],
                           bias_n=bias.levels[corner][0] if biased else 0.0,
                           bias_p=bias.levels[corner][1] if biased else 0.0,
                           replica_n=(bias.resistances[corner] if biased else bias.unbiased[corner])[0],
                           replica_p=(bias.resistances[corner] if biased else bias.unbiased[corner])[1],
                           note=biased_note if biased else unbiased_note, workers=1)
        try:
            result = bench.measure(rf, guess, error=GUESS_ERROR, final_cycles=FINAL_CYCLES)
        except (steady.SteadyStateError, ngspice.SpiceError, bench.BenchError) as error:
            return run, None, str(error).splitlines()[0]
        return run, result, ""

    with ThreadPoolExecutor(max_workers=workers or ngspice.workers()) as pool:
        results = list(pool.map(settle, runs))

    figures = {"pce_pct": {}, "vterm_max_v": {}, "vout_v": {}, "unbiased_vout_v": {}, "objective_vout_v": {},
               "cycles": {}, "unsettled": {}}
    for (way, corner, *_), result, reason in results:
        tag = f"{way}_{corner}"
        if result is None:
            figures["unsettled"][tag] = reason
            continue
        figures["cycles"][tag] = result.settled.cycles_run
        if way == "objective":
            figures["pce_pct"][corner] = result.figures["pce_pct"]
            figures["vterm_max_v"][corner] = result.figures["vterm_max_v"]
            figures["objective_vout_v"][corner] = result.figures["vout_v"]
        elif way == "constraint":
            figures["vout_v"][corner] = result.figures["vout_v"]
        else:
            figures["unbiased_vout_v"][corner] = result.figures["vout_v"]
    for name in ("psrr_10k_db", "psrr_n_10k_db", "psrr_p_10k_db", "draw_ua", "match"):
        figures[name] = predicted[name]
    return figures


def confirmed_candidate(candidate, confirmed, limits):
    """The candidate judged on its ngspice figures; a run that did not settle is a violation."""
    if confirmed["unsettled"] or any(len(confirmed[name]) < len(CORNERS)
                                     for name in ("pce_pct", "vterm_max_v", "vout_v", "unbiased_vout_v")):
        binding = {"settled": 1.0}
        return Candidate(candidate.number, -math.inf, binding, math.inf, confirmed, candidate.design)
    value, binding, excess = judged(confirmed, limits)
    return Candidate(candidate.number, value, binding, excess, confirmed, candidate.design)


# SIZES FILE

SIZES_KEYS = [item.name for item in dataclasses.fields(Design)]


def sizes_text(design, generator, bias=None, extra=()):
    lines = [f"# Generated by `{generator}`. Run it again rather than editing this file.", "", "[design]"]
    lines += [f"{name} = {value!r}" for name, value in design.mapping().items()]
    if bias is not None:
        lines += ["", "[bias]", f"share_n = {bias.shares[0]!r}", f"share_p = {bias.shares[1]!r}"]
        for corner in CORNERS:
            lines += [f"{corner}_level_n_v = {bias.levels[corner][0]!r}", f"{corner}_level_p_v = {bias.levels[corner][1]!r}",
                      f"{corner}_replica_n_ohm = {bias.resistances[corner][0]!r}",
                      f"{corner}_replica_p_ohm = {bias.resistances[corner][1]!r}"]
    lines += list(extra)
    return "\n".join(lines) + "\n"


def read_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"no sizes file {path} (micawave size writes it)")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SearchError(f"{path} is not TOML: {error}") from None
    if not isinstance(data.get("design"), dict):
        raise SearchError(f"{path} holds no [design] table")
    return Design.from_mapping(data["design"], origin=str(path))


# APPLY TO THE SCHEMATIC

SCHEMATIC = schematic.SCHEMATIC


def apply(design, path=SCHEMATIC, generator="micawave apply"):
    """Type out the rfdc_rect schematic of the design, every rectifier device in the schematic's form."""
    try:
        return schematic.write(design, generator, path)
    except schematic.SchematicError as error:
        raise SearchError(str(error)) from None
