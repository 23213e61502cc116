"""Large-signal tables of sg13_hv_nmos and sg13_hv_pmos over the plane of a rectifier cycle."""

import argparse
import hashlib
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import NdBSpline, make_interp_spline

from micawave import ngspice, replica

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "tables"
RUNS = ROOT / "build" / "tables" / "runs"

FORMAT = 2  # with the reading of the build runs, so that a change of either rebuilds
LENGTH = 0.45e-6
TABLE_CORNERS = ("tt", "ss_cold", "ff_hot")


class TableError(RuntimeError):
    """A device table that is missing, stale, garbled or cannot be built."""


@dataclass(frozen=True)
class Unit:
    model: str
    width: float  # total width of the unit, m
    fingers: int


# One layout unit of rfdc_rect: two fingers of the finger width of the cell
UNITS = {
    "nmos": Unit("sg13_hv_nmos", 5e-6, 2),
    "pmos": Unit("sg13_hv_pmos", 10e-6, 2),
}

# GRID
# Vds is dense around zero, where a subthreshold current turns over within a few Vt.
VGS = np.round(np.linspace(-5.0, 5.0, 501), 6)
VDS_SEGMENTS = ((-5.0, -0.35, 0.05), (-0.3, 0.3, 0.01), (0.35, 5.0, 0.05))
# The capacitances rise steeply where a drain junction turns on, within a volt of Vds = 0.
CAP_VDS_SEGMENTS = ((-5.0, -1.1, 0.1), (-1.0, 1.0, 0.025), (1.1, 5.0, 0.1))


def _stepped(segments):
    return np.round(np.concatenate([np.linspace(start, stop, int(round((stop - start) / step)) + 1)
                                    for start, stop, step in segments]), 6)


VDS = _stepped(VDS_SEGMENTS)
CAP_VGS = np.round(np.linspace(-5.0, 5.0, 101), 6)
CAP_VDS = _stepped(CAP_VDS_SEGMENTS)
CAP_FREQUENCY = 1e6
# The intrinsic bulk moves from the source behind the kit's bulk resistances by the displacement
# current of the bulk and junction charges. Both current and charges are splined across the slices.
VBS = np.round(np.linspace(-0.6, 0.6, 7), 6)
# Junction voltage, bulk side against the diffusion, from 6 V of reverse bias to 1 V forward. A drain
# junction conducts beside the channel of a device whose gate swings little (0.71 V forward on the PMOS
# of the grid design with 15 fF of Cy and 0.4 V of bias at 0 dBm into 10 kOhm).
JUNCTION = {"nmos": _stepped(((-6.0, 1.0, 0.05),)), "pmos": _stepped(((-1.0, 6.0, 0.05),))}
# The current is splined as asinh(Id / S(Vgs, Vbs)), S being the larger current at Vds of +-SCALE_VDS. Near
# Vds = 0 this follows the current itself, in subthreshold and in triode alike, and far from it the
# logarithm of the current.
SCALE_VDS = 0.05
SCALE_FLOOR = 1e-15
TERMINALS = ("g", "d", "b")
# dQx/dVy of the intrinsic device, x and y among gate, drain and bulk, the source the reference
CAPACITANCES = tuple(f"c{x}{y}" for x in TERMINALS for y in TERMINALS)
# Each charge with the capacitances of its change by Vgs, Vds and Vbs
CHARGES = {"qg": ("cgg", "cgd", "cgb"), "qd": ("cdg", "cdd", "cdb"), "qb": ("cbg", "cbd", "cbb")}
JUNCTIONS = ("cjs", "cjd")

# Kit files whose change calls for new tables
KIT_FILES = ("libs.tech/ngspice/models/cornerMOShv.lib",
             "libs.tech/ngspice/models/sg13g2_moshv_mod.lib",
             "libs.tech/ngspice/models/sg13g2_moshv_parm.lib",
             "libs.tech/ngspice/osdi/psp103.osdi")


def _check_name(device, corner):
    if device not in UNITS:
        raise TableError(f"no device {device!r}, the tables hold {', '.join(UNITS)}")
    if corner not in ngspice.CORNERS:
        raise TableError(f"unknown corner {corner!r}, the corners are {', '.join(ngspice.CORNERS)}")


def kit_files(kit=ngspice.KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    paths = [Path(root) / kit / name for name in KIT_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise TableError(f"the kit {kit} has no {', '.join(missing)} under PDK_ROOT")
    return paths


def fingerprint(device, corner, kit=ngspice.KIT):
    """Hash of the kit's model files, the grid and the unit, which a stored table must carry."""
    _check_name(device, corner)
    digest = hashlib.sha256()
    for path in kit_files(kit):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    unit = UNITS[device]
    digest.update(f"{FORMAT} {kit} {device} {corner} {unit} {LENGTH} {CAP_FREQUENCY}".encode())
    for grid in (VGS, VDS, CAP_VGS, CAP_VDS, VBS, JUNCTION[device]):
        digest.update(np.ascontiguousarray(grid, dtype="<f8").tobytes())
    digest.update(_corner_file(corner).encode())
    digest.update(_dc_deck(device, corner).encode())
    for index in range(len(VBS)):
        digest.update(_cap_deck(device, CAP_VGS, CAP_VDS, VBS[index]).encode())
    return digest.hexdigest()


def path_of(device, corner, folder=FOLDER):
    return Path(folder) / f"{device}_{corner}.npz"


# DECKS

def _instance(device, name="XM", nodes="d g 0 b"):
    unit = UNITS[device]
    return f"{name} {nodes} {unit.model} w={unit.width:.6g} l={LENGTH:.6g} ng={unit.fingers} m=1"


def _operating_point(device, instance, name):
    """ngspice's name of a PSP103 operating-point value of an instance of the kit subcircuit."""
    return f"@n.{instance.lower()}.n{UNITS[device].model}[{name}]"


def _dc_deck(device, corner):
    lines = [f"{UNITS[device].model} unit: drain current over the gate, drain and bulk, and the junctions",
             ".include corner.spi",
             "Vd d 0 dc 0",
             "Vg g 0 dc 0",
             "Vb b 0 dc 0",
             _instance(device),
             ".control"]
    vgs_start, vgs_stop, vgs_step = VGS[0], VGS[-1], VGS[1] - VGS[0]
    for slice_index, vbs in enumerate(VBS):
        lines.append(f"alter Vb dc = {vbs:.6g}")
        for index, (start, stop, step) in enumerate(VDS_SEGMENTS):
            lines += [f"dc Vd {start:.6g} {stop:.6g} {step:.6g} Vg {vgs_start:.6g} {vgs_stop:.6g} {vgs_step:.6g}",
                      f"write dc{slice_index}_{index}.raw v(d) v(g) v(b) i(vd)",
                      "destroy"]
    # Both junctions sit at the bulk voltage with drain, gate and source at 0
    grid = JUNCTION[device]
    lines += ["alter Vb dc = 0",
              "save v(b) " + " ".join(_operating_point(device, "XM", name) for name in JUNCTIONS),
              f"dc Vb {grid[0]:.6g} {grid[-1]:.6g} {grid[1] - grid[0]:.6g}"]
    lines += [f"let {name} = {_operating_point(device, 'XM', name)}" for name in JUNCTIONS]
    lines += [f"write junctions.raw v(b) {' '.join(JUNCTIONS)}", ".endc", ".end", ""]
    return "\n".join(lines)


def _cap_deck(device, vgs_points, vds_points, vbs):
    """Capacitance deck over the outer product vgs_points x vds_points at one bulk voltage.

    Three copies of the unit sit at the same bias, with the gate, the drain and the bulk of one each
    driven, so that one AC run reads every column.
    """
    count = len(vgs_points) * len(vds_points)
    omega = 2 * np.pi * CAP_FREQUENCY
    lines = [f"{UNITS[device].model} unit: capacitances at the terminals and of the junctions at Vbs = {vbs:.6g} V",
             ".include corner.spi"]
    for copy, driven in enumerate(TERMINALS, start=1):
        for terminal in TERMINALS:
            level = f" dc {vbs:.6g}" if terminal == "b" else " dc 0"
            lines.append(f"V{terminal}{copy} {terminal}{copy} 0{level} ac {1 if terminal == driven else 0}")
        lines.append(_instance(device, f"X{copy}", f"d{copy} g{copy} 0 b{copy}"))
    lines.append(".control")
    lines += _vector_lines("gate_points", vgs_points) + _vector_lines("drain_points", vds_points)
    lines += [f"let {name} = vector({count})" for name in CAPACITANCES + JUNCTIONS]
    lines += ["let point = 0",
              "let gate_index = 0",
              f"while gate_index < {len(vgs_points)}",
              "  let drain_index = 0",
              f"  while drain_index < {len(vds_points)}"]
    for copy in range(1, 4):
        lines += [f"    alter Vg{copy} dc = gate_points[gate_index]",
                  f"    alter Vd{copy} dc = drain_points[drain_index]"]
    lines.append(f"    ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}")
    for copy, driven in enumerate(TERMINALS, start=1):
        for terminal in TERMINALS:
            lines.append(f"    let c{terminal}{driven}[point] = -imag(i(V{terminal}{copy}))/{omega:.12g}")
    lines += [f"    let {name}[point] = {_operating_point(device, 'X1', name)}" for name in JUNCTIONS]
    lines += ["    destroy",
              "    let point = point + 1",
              "    let drain_index = drain_index + 1",
              "  end",
              "  let gate_index = gate_index + 1",
              "end",
              f"write caps.raw {' '.join(CAPACITANCES + JUNCTIONS)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _vector_lines(name, values):
    return [f"let {name} = vector({len(values)})"] + [f"let {name}[{index}] = {value:.9g}"
                                                      for index, value in enumerate(values)]


def _corner_file(corner):
    try:
        return "\n".join(ngspice.corner_lines(corner)) + "\n"
    except ngspice.SpiceError as error:
        raise TableError(str(error)) from None


# BUILD

def _vector(plot, name, size, source):
    try:
        values = np.asarray(plot[name], dtype=float)
    except ngspice.SpiceError as error:
        raise TableError(f"{source}: {error}") from None
    if values.size != size:
        raise TableError(f"{source}: {name} holds {values.size} values where {size} are needed")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{source}: {name} holds a value that is not finite")
    return values


def _read_plot(path):
    try:
        return ngspice.read_raw(path)[0]
    except ngspice.SpiceError as error:
        raise TableError(str(error)) from None


def _read_dc(folder):
    """The drain current (Vgs, Vds, Vbs) and the junction capacitances along the junction grid."""
    slices = []
    for slice_index, vbs in enumerate(VBS):
        columns = []
        for index, (start, stop, step) in enumerate(VDS_SEGMENTS):
            count = int(round((stop - start) / step)) + 1
            path = Path(folder) / f"dc{slice_index}_{index}.raw"
            plot = _read_plot(path)
            size = count * len(VGS)
            drain = _vector(plot, "v(d)", size, path).reshape(len(VGS), count)
            gate = _vector(plot, "v(g)", size, path).reshape(len(VGS), count)
            bulk = _vector(plot, "v(b)", size, path)
            current = -_vector(plot, "i(vd)", size, path).reshape(len(VGS), count)
            expected = np.linspace(start, stop, count)
            if (np.max(np.abs(drain - expected[None, :])) > 1e-6 or np.max(np.abs(gate - VGS[:, None])) > 1e-6
                    or np.max(np.abs(bulk - vbs)) > 1e-6):
                raise TableError(f"{path}: the swept voltages are not the grid")
            columns.append(current)
        slices.append(np.concatenate(columns, axis=1))
    return np.stack(slices, axis=2)


def _read_junctions(folder, device):
    path = Path(folder) / "junctions.raw"
    plot = _read_plot(path)
    grid = JUNCTION[device]
    if np.max(np.abs(_vector(plot, "v(b)", grid.size, path) - grid)) > 1e-6:
        raise TableError(f"{path}: the swept voltages are not the grid")
    return {name: _vector(plot, name, grid.size, path) for name in JUNCTIONS}


def _read_caps(folder, shape, device):
    """The intrinsic capacitances of one slice, the junctions taken out of the terminal readings."""
    path = Path(folder) / "caps.raw"
    plot = _read_plot(path)
    size = shape[0] * shape[1]
    read = {name: _vector(plot, name, size, path).reshape(shape) for name in CAPACITANCES + JUNCTIONS}
    # PSP103 names the junctions of the swapped device where the drain conducts as the source (Vds < 0
    # of an NMOS, Vds > 0 of a PMOS), so they are turned back there
    swapped = (_sense_of(device) * CAP_VDS < 0)[None, :]
    source, drain = np.where(swapped, read["cjd"], read["cjs"]), np.where(swapped, read["cjs"], read["cjd"])
    return intrinsic(read, source, drain)


def _sense_of(device):
    return 1.0 if device == "nmos" else -1.0


def intrinsic(terminal, cjs, cjd):
    """The capacitances of the channel and overlaps from those at the terminals.

    The drain junction lies between bulk and drain, the source junction between bulk and the
    grounded source.
    """
    caps = {name: np.array(terminal[name], dtype=float) for name in CAPACITANCES}
    caps["cdd"] = caps["cdd"] - cjd
    caps["cdb"] = caps["cdb"] + cjd
    caps["cbd"] = caps["cbd"] + cjd
    caps["cbb"] = caps["cbb"] - cjd - cjs
    return caps


def build_jobs(device, corner, kit=ngspice.KIT, runs=RUNS):
    _check_name(device, corner)
    files = {"corner.spi": _corner_file(corner)}
    base = Path(runs) / f"{device}_{corner}"
    jobs = [dict(deck=_dc_deck(device, corner), folder=base / "dc", raw=False, files=files, kit=kit)]
    jobs += [dict(deck=_cap_deck(device, CAP_VGS, CAP_VDS, vbs), folder=base / f"caps{index}", raw=False,
                  files=files, kit=kit) for index, vbs in enumerate(VBS)]
    return jobs


def build(pairs=None, kit=ngspice.KIT, folder=FOLDER, runs=RUNS, force=False, workers=None):
    """Build the table of every (device, corner) pair whose stored fingerprint is not current."""
    pairs = list(pairs or [(device, corner) for device in UNITS for corner in TABLE_CORNERS])
    wanted = []
    for device, corner in pairs:
        stamp = fingerprint(device, corner, kit)
        if not force and _stored_fingerprint(path_of(device, corner, folder)) == stamp:
            continue
        wanted.append((device, corner, stamp))
    jobs = [job for device, corner, _ in wanted for job in build_jobs(device, corner, kit, runs)]
    try:
        ngspice.run_many(jobs, count=workers)
    except ngspice.SpiceError as error:
        raise TableError(f"a table run failed: {error}") from None

    Path(folder).mkdir(parents=True, exist_ok=True)
    built = []
    shape = (len(CAP_VGS), len(CAP_VDS))
    for device, corner, stamp in wanted:
        base = Path(runs) / f"{device}_{corner}"
        current = _read_dc(base / "dc")
        junctions = _read_junctions(base / "dc", device)
        slices = [_read_caps(base / f"caps{index}", shape, device) for index in range(len(VBS))]
        caps = {name: np.stack([item[name] for item in slices], axis=2) for name in CAPACITANCES}
        target = path_of(device, corner, folder)
        temporary = target.with_suffix(".part.npz")
        np.savez(temporary, format=np.array(FORMAT), fingerprint=np.array(stamp), kit=np.array(kit),
                 device=np.array(device), corner=np.array(corner),
                 temperature=np.array(float(ngspice.CORNERS[corner].temp)),
                 width=np.array(UNITS[device].width), fingers=np.array(UNITS[device].fingers),
                 length=np.array(LENGTH), vgs=VGS, vds=VDS, vbs=VBS, drain_current=current,
                 cap_vgs=CAP_VGS, cap_vds=CAP_VDS, junction=JUNCTION[device], **caps, **junctions)
        temporary.replace(target)
        built.append(target)
    return built


def _stored_fingerprint(path):
    try:
        with np.load(path) as data:
            return str(data["fingerprint"])
    except Exception:  # a missing or unreadable table is rebuilt
        return None


# TABLES

def _tensor_spline(axes, values):
    """The cubic tensor-product spline through values on the grid of axes, one axis at a time."""
    coefficients, knots = values, []
    for axis, grid in enumerate(axes):
        spline = make_interp_spline(grid, coefficients, k=3, axis=axis)
        knots.append(spline.t)
        coefficients = np.moveaxis(spline.c, 0, axis)
    return NdBSpline(tuple(knots), coefficients, 3)


def _derivatives(spline, points, orders):
    return [spline(points, nu=order) for order in orders]


FIRST = ((0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1))


class Table:
    """One device at one corner, per unit, the intrinsic bulk driven apart from the source, and the
    junctions of the unit apart. Currents flow into the drain."""

    def __init__(self, path, device, corner, kit=ngspice.KIT):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table {path}; run make tables")
        try:
            with np.load(path, allow_pickle=False) as data:
                stored = {key: data[key] for key in data.files}
        except Exception as error:
            raise TableError(f"{path} is not a readable table ({type(error).__name__}: {error})") from None
        if "format" in stored and int(stored["format"]) != FORMAT:
            raise TableError(f"{path} has format {int(stored['format'])}, this tool reads {FORMAT}; run make tables")
        needed = ("format", "fingerprint", "kit", "device", "corner", "temperature", "width", "fingers",
                  "length", "vgs", "vds", "vbs", "drain_current", "cap_vgs", "cap_vds", "junction") + \
            CAPACITANCES + JUNCTIONS
        missing = [key for key in needed if key not in stored]
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}")
        for key, value in (("kit", kit), ("device", device), ("corner", corner)):
            if str(stored[key]) != value:
                raise TableError(f"{path} holds {key} {str(stored[key])!r}, not {value!r}")
        if str(stored["fingerprint"]) != fingerprint(device, corner, kit):
            raise TableError(f"{path} was built from other model files or another grid; run make tables")

        self.path = path
        self.device, self.corner, self.kit = device, corner, kit
        self.temperature = float(stored["temperature"])
        self.width = float(stored["width"])
        self.fingers = int(stored["fingers"])
        self.length = float(stored["length"])
        self.vgs, self.vds, self.vbs = stored["vgs"], stored["vds"], stored["vbs"]
        self.cap_vgs, self.cap_vds = stored["cap_vgs"], stored["cap_vds"]
        self.junction = stored["junction"]
        self.drain_current = stored["drain_current"]
        self.caps = {name: stored[name] for name in CAPACITANCES}
        self.junctions = {name: stored[name] for name in JUNCTIONS}
        self._check_shapes()

        near = [np.argmin(np.abs(self.vds - SCALE_VDS)), np.argmin(np.abs(self.vds + SCALE_VDS))]
        scale = np.maximum(np.max(np.abs(self.drain_current[:, near, :]), axis=1), SCALE_FLOOR)
        self._log_scale = _tensor_spline((self.vgs, self.vbs), np.log(scale))
        self._current = _tensor_spline((self.vgs, self.vds, self.vbs),
                                       np.arcsinh(self.drain_current / scale[:, None, :]))
        self._cap = {}
        self._charge = {}
        self._junction = {}

    def _check_shapes(self):
        for name, grid in (("vgs", self.vgs), ("vds", self.vds), ("vbs", self.vbs), ("cap_vgs", self.cap_vgs),
                           ("cap_vds", self.cap_vds), ("junction", self.junction)):
            if grid.ndim != 1 or grid.size < 4 or np.any(np.diff(grid) <= 0) or not np.all(np.isfinite(grid)):
                raise TableError(f"{self.path}: the grid {name} does not rise in finite steps")
        if self.drain_current.shape != (self.vgs.size, self.vds.size, self.vbs.size):
            raise TableError(f"{self.path}: the current table is {self.drain_current.shape}, "
                             f"the grid {self.vgs.size} x {self.vds.size} x {self.vbs.size}")
        for name, values in [("drain_current", self.drain_current)] + list(self.caps.items()) + \
                list(self.junctions.items()):
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.path}: {name} holds a value that is not finite")
        for name, values in self.caps.items():
            if values.shape != (self.cap_vgs.size, self.cap_vds.size, self.vbs.size):
                raise TableError(f"{self.path}: {name} is {values.shape}, the grid "
                                 f"{self.cap_vgs.size} x {self.cap_vds.size} x {self.vbs.size}")
        for name, values in self.junctions.items():
            if values.shape != self.junction.shape:
                raise TableError(f"{self.path}: {name} holds {values.size} values for {self.junction.size} "
                                 f"junction voltages")

    def _points(self, vgs, vds, vbs, grid_vgs, grid_vds):
        vgs, vds, vbs = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float),
                                            np.asarray(vbs, dtype=float))
        if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(vds)) and np.all(np.isfinite(vbs))):
            raise TableError("a bias point is not finite")
        if (vgs.min() < grid_vgs[0] or vgs.max() > grid_vgs[-1] or vds.min() < grid_vds[0]
                or vds.max() > grid_vds[-1] or vbs.min() < self.vbs[0] or vbs.max() > self.vbs[-1]):
            raise TableError(f"a bias point lies outside the table ({grid_vgs[0]:g} to {grid_vgs[-1]:g} V "
                             f"for Vgs, {grid_vds[0]:g} to {grid_vds[-1]:g} V for Vds, {self.vbs[0]:g} to "
                             f"{self.vbs[-1]:g} V for Vbs)")
        return vgs.shape, np.column_stack([vgs.ravel(), vds.ravel(), vbs.ravel()])

    def current_and_derivatives(self, vgs, vds, vbs=0.0, width=None):
        """(Id, gm, gds, gmb) of a device of the given total width (the unit by default)."""
        shape, points = self._points(vgs, vds, vbs, self.vgs, self.vds)
        log_scale, by_gate, by_bulk = _derivatives(self._log_scale, points[:, [0, 2]], ((0, 0), (1, 0), (0, 1)))
        value, along_gate, along_drain, along_bulk = _derivatives(self._current, points, FIRST)
        scale = self._scale(width) * np.exp(log_scale)
        sinh, cosh = np.sinh(value), np.cosh(value)
        figures = (scale * sinh, scale * (by_gate * sinh + cosh * along_gate), scale * cosh * along_drain,
                   scale * (by_bulk * sinh + cosh * along_bulk))
        return tuple(item.reshape(shape) for item in figures)

    def current(self, vgs, vds, width=None, vbs=0.0):
        """Drain current of a device of the given total width (the unit by default)."""
        shape, points = self._points(vgs, vds, vbs, self.vgs, self.vds)
        scale = self._scale(width) * np.exp(self._log_scale(points[:, [0, 2]]))
        return (scale * np.sinh(self._current(points))).reshape(shape)

    def conductances(self, vgs, vds, width=None, vbs=0.0):
        """(gm, gds), the derivatives of the drain current by Vgs and Vds."""
        return self.current_and_derivatives(vgs, vds, vbs, width)[1:3]

    def current_and_conductances(self, vgs, vds, width=None, vbs=0.0):
        """(Id, gm, gds) in one pass over the splines."""
        return self.current_and_derivatives(vgs, vds, vbs, width)[:3]

    def charge(self, name, vgs, vds, width=None, vbs=0.0):
        """(Q, dQ/dVgs, dQ/dVds, dQ/dVbs) of the intrinsic gate ("qg"), drain ("qd") or bulk ("qb"),
        from 0 at Vgs = Vds = Vbs = 0."""
        if name not in CHARGES:
            raise TableError(f"no charge {name!r}, the tables hold {', '.join(CHARGES)}")
        if name not in self._charge:
            self._charge[name] = _tensor_spline((self.cap_vgs, self.cap_vds, self.vbs),
                                                self._charge_grid(name))
        shape, points = self._points(vgs, vds, vbs, self.cap_vgs, self.cap_vds)
        scale = self._scale(width)
        return tuple(scale * item.reshape(shape) for item in _derivatives(self._charge[name], points, FIRST))

    def charges(self, vgs, vds, width=None, vbs=0.0):
        """charge() of "qg", "qd" and "qb" in one pass, each item of shape (3,) + the bias shape."""
        if "all" not in self._charge:
            stacked = np.stack([self._charge_grid(name) for name in CHARGES], axis=-1)
            self._charge["all"] = _tensor_spline((self.cap_vgs, self.cap_vds, self.vbs), stacked)
        shape, points = self._points(vgs, vds, vbs, self.cap_vgs, self.cap_vds)
        scale = self._scale(width)
        return tuple(scale * np.moveaxis(item, -1, 0).reshape((len(CHARGES),) + shape)
                     for item in _derivatives(self._charge["all"], points, FIRST))

    def _charge_grid(self, name):
        # Within a slice the path ends along the charge's own voltage (Vgs for the gate, Vds for the
        # drain), so that its own capacitance holds up to the fit of the charge. The bulk charge ends
        # along Vds. Each slice starts from the charge at Vgs = Vds = 0, integrated along Vbs.
        by_gate, by_drain, by_bulk = (self.caps[item] for item in CHARGES[name])
        gate_axis, drain_axis = self.cap_vgs, self.cap_vds
        zero_gate, zero_drain = np.argmin(np.abs(gate_axis)), np.argmin(np.abs(drain_axis))
        if abs(gate_axis[zero_gate]) > 1e-9 or abs(drain_axis[zero_drain]) > 1e-9:
            raise TableError(f"{self.path}: the capacitance grid does not hold Vgs = Vds = 0")
        along_bulk = make_interp_spline(self.vbs, by_bulk[zero_gate, zero_drain, :], k=3).antiderivative()
        start = along_bulk(self.vbs) - along_bulk(0.0)
        slices = []
        for index in range(self.vbs.size):
            if name == "qg":
                first = make_interp_spline(drain_axis, by_drain[zero_gate, :, index], k=3).antiderivative()
                last = make_interp_spline(gate_axis, by_gate[:, :, index], k=3, axis=0).antiderivative()
                charge = (first(drain_axis) - first(0.0))[None, :] + last(gate_axis) - last(0.0)[None, :]
            else:
                first = make_interp_spline(gate_axis, by_gate[:, zero_drain, index], k=3).antiderivative()
                last = make_interp_spline(drain_axis, by_drain[:, :, index], k=3, axis=1).antiderivative()
                charge = (first(gate_axis) - first(0.0))[:, None] + last(drain_axis) - last(0.0)[:, None]
            slices.append(start[index] + charge)
        return np.stack(slices, axis=2)

    def capacitance(self, name, vgs, vds, width=None, vbs=0.0):
        """One of the nine intrinsic capacitances dQx/dVy, x and y among g, d and b."""
        if name not in CAPACITANCES:
            raise TableError(f"no capacitance {name!r}, the tables hold {', '.join(CAPACITANCES)}")
        if name not in self._cap:
            self._cap[name] = _tensor_spline((self.cap_vgs, self.cap_vds, self.vbs), self.caps[name])
        shape, points = self._points(vgs, vds, vbs, self.cap_vgs, self.cap_vds)
        return self._scale(width) * self._cap[name](points).reshape(shape)

    def junction_charge(self, name, voltage, width=None):
        """(Q, C) of the source ("cjs") or drain ("cjd") junction at the bulk-side voltage against its
        diffusion, Q from 0 at 0 V."""
        if name not in JUNCTIONS:
            raise TableError(f"no junction {name!r}, the tables hold {', '.join(JUNCTIONS)}")
        voltage = np.asarray(voltage, dtype=float)
        if not np.all(np.isfinite(voltage)):
            raise TableError("a junction voltage is not finite")
        if voltage.min() < self.junction[0] or voltage.max() > self.junction[-1]:
            raise TableError(f"a junction voltage lies outside the table ({self.junction[0]:g} to "
                             f"{self.junction[-1]:g} V)")
        if name not in self._junction:
            spline = make_interp_spline(self.junction, self.junctions[name], k=3)
            charge = spline.antiderivative()
            self._junction[name] = (charge, spline, float(charge(0.0)))
        charge, capacitance, offset = self._junction[name]
        scale = self._scale(width)
        return scale * (charge(voltage) - offset), scale * capacitance(voltage)

    def terminal_capacitance(self, name, vgs, vds, width=None, vbs=0.0):
        """dQx/dVy at the terminals of the instance, its junctions included, as an AC reading at
        1 MHz gives it with the source grounded. With vbs = 0 this is the bulk on the source."""
        value = self.capacitance(name, vgs, vds, width, vbs)
        vgs, vds, vbs = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float),
                                            np.asarray(vbs, dtype=float))
        if name in ("cdd", "cdb", "cbd", "cbb"):
            drain = self.junction_charge("cjd", vbs - vds, width)[1]
            value = value + {"cdd": drain, "cdb": -drain, "cbd": -drain, "cbb": drain}[name]
        if name == "cbb":
            value = value + self.junction_charge("cjs", vbs, width)[1]
        return value

    def _scale(self, width):
        if width is None:
            return 1.0
        if not np.isfinite(width) or width <= 0:
            raise TableError(f"no device of width {width}")
        return width / self.width


def load(device, corner, kit=ngspice.KIT, folder=FOLDER):
    """The table, kept while its file is unchanged, since its splines take a second to fit."""
    _check_name(device, corner)
    path = path_of(device, corner, folder)
    try:
        stamp = path.stat()
    except OSError:
        raise TableError(f"no table {path}; run make tables") from None
    return _loaded(device, corner, kit, str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)


@lru_cache(maxsize=16)
def _loaded(device, corner, kit, path, modified, size):
    return Table(path, device, corner, kit)


# DEVICE FIGURES
# Read with the device on in the sense of the rectifier: the NMOS at positive Vgs and Vds, the PMOS at
# negative ones, and returned as magnitudes.

FIGURE_VDS = 0.1  # drain-source voltage of the threshold, I_s0 and slope readings
FIT_STEP = 1e-3
FIT_WINDOW_PER_SQUARE = (1e-10, 1e-9)  # A, the weak-inversion decade of the replica fit


def _sense(table):
    return 1.0 if table.device == "nmos" else -1.0


def transfer(table, vds=FIGURE_VDS, step=FIT_STEP):
    """|Vgs| and |Id| along the gate axis at |Vds| = vds, on a fine step."""
    sense = _sense(table)
    magnitude = np.arange(0.0, table.vgs[-1] + step / 2, step)
    current = sense * table.current(sense * magnitude, sense * vds)
    return magnitude, current


def threshold(table, vds=FIGURE_VDS):
    """|Vth| by linear extrapolation at the largest gm (Vgs at gm max - Id / gm - Vds / 2)."""
    gate, current = transfer(table, vds)
    gm = np.gradient(current, gate)
    peak = int(np.argmax(gm))
    if peak in (0, gate.size - 1) or gm[peak] <= 0:
        raise TableError(f"{table.path}: the transconductance at |Vds| = {vds:g} V has no peak inside the sweep")
    return float(gate[peak] - current[peak] / gm[peak] - vds / 2)


def specific_current(table, vds=FIGURE_VDS):
    """I_s0 of the CCDD thesis (Section 3.4.2.1) per metre of width: the drain current at |Vgs| = |Vth|,
    with the drain term 1 - exp(-Vds / Vt) of its eq. 3.1 taken out."""
    gate = threshold(table, vds)
    sense = _sense(table)
    current = float(sense * table.current(sense * gate, sense * vds))
    if current <= 0:
        raise TableError(f"{table.path}: no forward current at the threshold")
    drain_term = 1 - np.exp(-vds / replica.thermal_voltage(table.temperature))
    return current / drain_term / table.width


def slope_factor(table, vds=FIGURE_VDS):
    """n of ln(Id) against Vgs over the weak-inversion decade of the replica fit."""
    gate, current = transfer(table, vds)
    squares = table.width / table.length
    window = tuple(density * squares for density in FIT_WINDOW_PER_SQUARE)
    try:
        return replica.slope_factor(gate, current, table.temperature, window)
    except replica.ReplicaError as error:
        raise TableError(f"{table.path}: {error}") from None


# INTERPOLATION ERROR

CHECK_DRAIN_FORWARD = 0.55  # V, the most forward bias of the drain junction at a check point


def check_points(device="nmos", seed=1, plane=300, low=100):
    """Off-grid bias points (Vgs, Vds, Vbs): spread over the whole plane, and in the weak-inversion
    square, each at a bulk voltage within the table. A point whose drain junction would pass the
    forward end of its table is drawn again. The PMOS takes the NMOS points with every sign turned."""
    _check_name(device, "tt")
    generator = np.random.default_rng(seed)
    forward = CHECK_DRAIN_FORWARD

    def draw(count, gate, drain):
        points = np.empty((0, 3))
        while len(points) < count:
            batch = np.column_stack([generator.uniform(-gate, gate, count), generator.uniform(-drain, drain, count),
                                     generator.uniform(VBS[0] + 0.01, VBS[-1] - 0.01, count)])
            points = np.vstack([points, batch[batch[:, 2] - batch[:, 1] <= forward]])
        return points[:count]
    points = np.vstack([draw(plane, VGS[-1] - 0.01, VDS[-1] - 0.01), draw(low, 0.8, 0.5)])
    return points if device == "nmos" else -points


def _point_deck(device, points):
    count = len(points)
    omega = 2 * np.pi * CAP_FREQUENCY
    lines = [f"{UNITS[device].model} unit: bias points off the table grid", ".include corner.spi"]
    for copy, driven in enumerate(TERMINALS, start=1):
        for terminal in TERMINALS:
            lines.append(f"V{terminal}{copy} {terminal}{copy} 0 dc 0 ac {1 if terminal == driven else 0}")
        lines.append(_instance(device, f"X{copy}", f"d{copy} g{copy} 0 b{copy}"))
    lines.append(".control")
    lines += (_vector_lines("gate_points", points[:, 0]) + _vector_lines("drain_points", points[:, 1])
              + _vector_lines("bulk_points", points[:, 2]))
    lines += [f"let {name} = vector({count})" for name in ("id",) + CAPACITANCES]
    lines += ["let point = 0",
              f"while point < {count}"]
    for copy in range(1, 4):
        lines += [f"  alter Vg{copy} dc = gate_points[point]",
                  f"  alter Vd{copy} dc = drain_points[point]",
                  f"  alter Vb{copy} dc = bulk_points[point]"]
    lines.append(f"  ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}")
    for copy, driven in enumerate(TERMINALS, start=1):
        for terminal in TERMINALS:
            lines.append(f"  let c{terminal}{driven}[point] = -imag(i(V{terminal}{copy}))/{omega:.12g}")
    lines += ["  destroy",
              "  op",
              "  let id[point] = -i(Vd1)",
              "  destroy",
              "  let point = point + 1",
              "end",
              f"write points.raw id {' '.join(CAPACITANCES)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate_points(device, corner, points, folder, kit=ngspice.KIT):
    """Drain current and terminal capacitances of the unit at each (vgs, vds, vbs), straight from ngspice."""
    _check_name(device, corner)
    points = np.asarray(points, dtype=float).reshape(-1, 3)
    try:
        ngspice.run(_point_deck(device, points), folder, raw=False,
                    files={"corner.spi": _corner_file(corner)}, kit=kit)
        plot = ngspice.read_raw(Path(folder) / "points.raw")[0]
    except ngspice.SpiceError as error:
        raise TableError(str(error)) from None
    return {name: _vector(plot, name, len(points), Path(folder) / "points.raw")
            for name in ("id",) + CAPACITANCES}


CURRENT_FLOOR = 1e-9  # relative error is judged above this current of a unit
# The junction currents stay in the drain current of the table, and where a junction is forward-biased
# by more than this the diffusion charge and current rise faster than the bulk axis follows, so those
# points are judged apart.
FORWARD_CHECK = 0.3  # V


def forward_bias(device, points):
    """The larger forward bias of the two junctions at each (Vgs, Vds, Vbs) point, in V."""
    sense = _sense_of(device)
    return np.maximum(sense * points[:, 2], sense * (points[:, 2] - points[:, 1]))


def interpolation_errors(table, points, simulated):
    """Error figures of the table against simulated values at the same points, for the points whose
    junctions lie within FORWARD_CHECK of forward bias, and with the suffix _forward for the others."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3:
        raise TableError(f"the check points are {points.shape}, not (Vgs, Vds, Vbs) rows")
    missing = [name for name in ("id",) + CAPACITANCES if name not in simulated]
    if missing:
        raise TableError(f"the simulated values lack {', '.join(missing)}")
    vgs, vds, vbs = points[:, 0], points[:, 1], points[:, 2]
    current = table.current(vgs, vds, vbs=vbs)
    measured = simulated["id"]
    large = np.abs(measured) >= CURRENT_FLOOR
    if not np.any(large) or np.all(large):
        raise TableError("the check points do not reach both sides of the current floor")
    scale = np.max(np.abs(simulated["cgg"]))
    errors = {name: np.abs(table.terminal_capacitance(name, vgs, vds, vbs=vbs) - simulated[name]) / scale
              for name in CAPACITANCES}
    within = forward_bias(table.device, points) <= FORWARD_CHECK
    figures = {}
    for suffix, chosen in (("", within), ("_forward", ~within)):
        if not np.any(chosen):
            continue
        relative = np.abs(current - measured)[large & chosen] / np.abs(measured[large & chosen])
        below = np.abs(current - measured)[~large & chosen]
        if relative.size:
            figures.update({f"id_rel_p50{suffix}": float(np.median(relative)),
                            f"id_rel_p95{suffix}": float(np.percentile(relative, 95)),
                            f"id_rel_max{suffix}": float(np.max(relative))})
        if below.size:
            figures[f"id_abs_max_below_floor{suffix}"] = float(np.max(below))
        for name, error in errors.items():
            figures[f"{name}_p95{suffix}"] = float(np.percentile(error[chosen], 95))
            figures[f"{name}_max{suffix}"] = float(np.max(error[chosen]))
    return figures


def check(pairs=None, kit=ngspice.KIT, folder=FOLDER, runs=RUNS, seed=1):
    pairs = list(pairs or [(device, corner) for device in UNITS for corner in TABLE_CORNERS])
    tables = [load(device, corner, kit, folder) for device, corner in pairs]
    with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
        futures = [pool.submit(simulate_points, device, corner, check_points(device, seed),
                               Path(runs) / f"{device}_{corner}" / "check", kit)
                   for device, corner in pairs]
        simulated = [future.result() for future in futures]
    return [(table, interpolation_errors(table, check_points(table.device, seed), values))
            for table, values in zip(tables, simulated)]


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m micawave.tables")
    parser.add_argument("step", choices=("build", "check"))
    parser.add_argument("--force", action="store_true", help="rebuild every table")
    options = parser.parse_args(arguments)
    try:
        if options.step == "build":
            for path in build(force=options.force):
                print(f"built {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
            for device in UNITS:
                for corner in TABLE_CORNERS:
                    load(device, corner)
            print("tables = current")
        else:
            for table, figures in check():
                for name, value in figures.items():
                    print(f"{table.device}_{table.corner}_{name} = {value:.4g}")
    except TableError as error:
        print(f"micawave.tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
