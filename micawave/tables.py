"""Large-signal tables of sg13_hv_nmos and sg13_hv_pmos over the plane of a rectifier cycle."""

import argparse
import hashlib
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline, make_interp_spline

from micawave import ngspice, replica

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "tables"
RUNS = ROOT / "build" / "tables" / "runs"

FORMAT = 1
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
# The current is splined as asinh(Id / S(Vgs)), S being the larger current at Vds of +-SCALE_VDS. Near
# Vds = 0 this follows the current itself, in subthreshold and in triode alike, and far from it the
# logarithm of the current.
SCALE_VDS = 0.05
SCALE_FLOOR = 1e-15
CAPACITANCES = ("cgg", "cgd", "cdg", "cdd")
# Each charge with the capacitance tables of its change by Vgs and by Vds, and its own voltage
CHARGES = {"qg": ("cgg", "cgd", "vgs"), "qd": ("cdg", "cdd", "vds")}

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
    for grid in (VGS, VDS, CAP_VGS, CAP_VDS):
        digest.update(np.ascontiguousarray(grid, dtype="<f8").tobytes())
    digest.update(_corner_file(corner).encode())
    digest.update(_dc_deck(device, corner).encode())
    digest.update(_cap_deck(device, corner, CAP_VGS, CAP_VDS).encode())
    return digest.hexdigest()


def path_of(device, corner, folder=FOLDER):
    return Path(folder) / f"{device}_{corner}.npz"


# DECKS

def _instance(device):
    unit = UNITS[device]
    return (f"XM d g 0 0 {unit.model} w={unit.width:.6g} l={LENGTH:.6g} ng={unit.fingers} m=1")


def _head(device, contents):
    return [f"{UNITS[device].model} unit: {contents}, bulk on source",
            ".include corner.spi",
            "Vd d 0 dc 0 ac 0",
            "Vg g 0 dc 0 ac 0",
            _instance(device),
            ".control"]


def _ac_reading(indent):
    """Both capacitance columns at the present bias, read into the vectors at index point.

    The vectors live in the constant plot, so each AC plot is destroyed once it has been read.
    """
    omega = 2 * np.pi * CAP_FREQUENCY
    lines = []
    for driven, idle, gate_name, drain_name in (("Vg", "Vd", "cgg", "cdg"), ("Vd", "Vg", "cgd", "cdd")):
        lines += [f"alter {driven} ac = 1",
                  f"alter {idle} ac = 0",
                  f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                  f"let {gate_name}[point] = -imag(i(Vg))/{omega:.12g}",
                  f"let {drain_name}[point] = -imag(i(Vd))/{omega:.12g}",
                  "destroy"]
    return [" " * indent + line for line in lines]


def _vector_lines(name, values):
    return [f"let {name} = vector({len(values)})"] + [f"let {name}[{index}] = {value:.9g}"
                                                      for index, value in enumerate(values)]


def _dc_deck(device, corner):
    lines = _head(device, "table of the drain and gate current")
    vgs_start, vgs_stop, vgs_step = VGS[0], VGS[-1], VGS[1] - VGS[0]
    for index, (start, stop, step) in enumerate(VDS_SEGMENTS):
        lines += [f"dc Vd {start:.6g} {stop:.6g} {step:.6g} Vg {vgs_start:.6g} {vgs_stop:.6g} {vgs_step:.6g}",
                  f"write dc{index}.raw v(d) v(g) i(vd) i(vg)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _cap_deck(device, corner, vgs_points, vds_points):
    """Capacitance deck over the outer product vgs_points x vds_points."""
    count = len(vgs_points) * len(vds_points)
    lines = _head(device, "table of the gate and drain capacitances")
    lines += _vector_lines("gate_points", vgs_points) + _vector_lines("drain_points", vds_points)
    lines += [f"let {name} = vector({count})" for name in CAPACITANCES]
    lines += ["let point = 0",
              "let gate_index = 0",
              f"while gate_index < {len(vgs_points)}",
              "  alter Vg dc = gate_points[gate_index]",
              "  let drain_index = 0",
              f"  while drain_index < {len(vds_points)}",
              "    alter Vd dc = drain_points[drain_index]"]
    lines += _ac_reading(4)
    lines += ["    let point = point + 1",
              "    let drain_index = drain_index + 1",
              "  end",
              "  let gate_index = gate_index + 1",
              "end",
              f"write caps.raw {' '.join(CAPACITANCES)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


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


def _read_dc(folder):
    columns = []
    for index, (start, stop, step) in enumerate(VDS_SEGMENTS):
        count = int(round((stop - start) / step)) + 1
        path = Path(folder) / f"dc{index}.raw"
        try:
            plots = ngspice.read_raw(path)
        except ngspice.SpiceError as error:
            raise TableError(str(error)) from None
        plot = plots[0]
        size = count * len(VGS)
        drain = _vector(plot, "v(d)", size, path).reshape(len(VGS), count)
        gate = _vector(plot, "v(g)", size, path).reshape(len(VGS), count)
        current = -_vector(plot, "i(vd)", size, path).reshape(len(VGS), count)
        expected = np.linspace(start, stop, count)
        if np.max(np.abs(drain - expected[None, :])) > 1e-6 or np.max(np.abs(gate - VGS[:, None])) > 1e-6:
            raise TableError(f"{path}: the swept voltages are not the grid")
        columns.append(current)
    return np.concatenate(columns, axis=1)


def _read_caps(folder, shape):
    path = Path(folder) / "caps.raw"
    try:
        plot = ngspice.read_raw(path)[0]
    except ngspice.SpiceError as error:
        raise TableError(str(error)) from None
    size = shape[0] * shape[1]
    return {name: _vector(plot, name, size, path).reshape(shape) for name in CAPACITANCES}


def build_jobs(device, corner, kit=ngspice.KIT, runs=RUNS):
    _check_name(device, corner)
    files = {"corner.spi": _corner_file(corner)}
    base = Path(runs) / f"{device}_{corner}"
    return [dict(deck=_dc_deck(device, corner), folder=base / "dc", raw=False, files=files, kit=kit),
            dict(deck=_cap_deck(device, corner, CAP_VGS, CAP_VDS), folder=base / "caps", raw=False,
                 files=files, kit=kit)]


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
    for device, corner, stamp in wanted:
        base = Path(runs) / f"{device}_{corner}"
        current = _read_dc(base / "dc")
        caps = _read_caps(base / "caps", (len(CAP_VGS), len(CAP_VDS)))
        target = path_of(device, corner, folder)
        temporary = target.with_suffix(".part.npz")
        np.savez(temporary, format=np.array(FORMAT), fingerprint=np.array(stamp), kit=np.array(kit),
                 device=np.array(device), corner=np.array(corner),
                 temperature=np.array(float(ngspice.CORNERS[corner].temp)),
                 width=np.array(UNITS[device].width), fingers=np.array(UNITS[device].fingers),
                 length=np.array(LENGTH), vgs=VGS, vds=VDS, drain_current=current,
                 cap_vgs=CAP_VGS, cap_vds=CAP_VDS, **caps)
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

class Table:
    """One device at one corner, per unit, with bulk on source. Currents flow into the drain."""

    def __init__(self, path, device, corner, kit=ngspice.KIT):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table {path}; run make tables")
        try:
            with np.load(path, allow_pickle=False) as data:
                stored = {key: data[key] for key in data.files}
        except Exception as error:
            raise TableError(f"{path} is not a readable table ({type(error).__name__}: {error})") from None
        needed = ("format", "fingerprint", "kit", "device", "corner", "temperature", "width", "fingers",
                  "length", "vgs", "vds", "drain_current", "cap_vgs", "cap_vds") + CAPACITANCES
        missing = [key for key in needed if key not in stored]
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}")
        if int(stored["format"]) != FORMAT:
            raise TableError(f"{path} has format {int(stored['format'])}, this tool reads {FORMAT}")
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
        self.vgs, self.vds = stored["vgs"], stored["vds"]
        self.cap_vgs, self.cap_vds = stored["cap_vgs"], stored["cap_vds"]
        self.drain_current = stored["drain_current"]
        self.caps = {name: stored[name] for name in CAPACITANCES}
        self._check_shapes()

        near = [np.argmin(np.abs(self.vds - SCALE_VDS)), np.argmin(np.abs(self.vds + SCALE_VDS))]
        scale = np.maximum(np.max(np.abs(self.drain_current[:, near]), axis=1), SCALE_FLOOR)
        self._log_scale = make_interp_spline(self.vgs, np.log(scale), k=3)
        self._current = RectBivariateSpline(self.vgs, self.vds, np.arcsinh(self.drain_current / scale[:, None]),
                                            kx=3, ky=3, s=0)
        self._cap = {name: RectBivariateSpline(self.cap_vgs, self.cap_vds, values, kx=3, ky=3, s=0)
                     for name, values in self.caps.items()}
        self._charge = {}

    def _check_shapes(self):
        for name, grid in (("vgs", self.vgs), ("vds", self.vds), ("cap_vgs", self.cap_vgs),
                           ("cap_vds", self.cap_vds)):
            if grid.ndim != 1 or grid.size < 4 or np.any(np.diff(grid) <= 0) or not np.all(np.isfinite(grid)):
                raise TableError(f"{self.path}: the grid {name} does not rise in finite steps")
        if self.drain_current.shape != (self.vgs.size, self.vds.size):
            raise TableError(f"{self.path}: the current table is {self.drain_current.shape}, "
                             f"the grid {self.vgs.size} x {self.vds.size}")
        for name, values in [("drain_current", self.drain_current)] + list(self.caps.items()):
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.path}: {name} holds a value that is not finite")
        for name, values in self.caps.items():
            if values.shape != (self.cap_vgs.size, self.cap_vds.size):
                raise TableError(f"{self.path}: {name} is {values.shape}, the grid "
                                 f"{self.cap_vgs.size} x {self.cap_vds.size}")

    def _inside(self, vgs, vds, grid_vgs, grid_vds):
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(vds))):
            raise TableError("a bias point is not finite")
        if (vgs.min() < grid_vgs[0] or vgs.max() > grid_vgs[-1] or vds.min() < grid_vds[0]
                or vds.max() > grid_vds[-1]):
            raise TableError(f"a bias point lies outside the table ({grid_vgs[0]:g} to {grid_vgs[-1]:g} V "
                             f"for Vgs, {grid_vds[0]:g} to {grid_vds[-1]:g} V for Vds)")
        return vgs, vds

    def current(self, vgs, vds, width=None):
        """Drain current of a device of the given total width (the unit by default)."""
        vgs, vds = self._inside(vgs, vds, self.vgs, self.vds)
        return self._scale(width) * np.exp(self._log_scale(vgs)) * np.sinh(self._current.ev(vgs, vds))

    def conductances(self, vgs, vds, width=None):
        """(gm, gds), the derivatives of the drain current by Vgs and Vds."""
        vgs, vds = self._inside(vgs, vds, self.vgs, self.vds)
        scale = self._scale(width) * np.exp(self._log_scale(vgs))
        shape = self._current.ev(vgs, vds)
        gm = scale * (self._log_scale(vgs, 1) * np.sinh(shape) + np.cosh(shape) * self._current.ev(vgs, vds, dx=1))
        gds = scale * np.cosh(shape) * self._current.ev(vgs, vds, dy=1)
        return gm, gds

    def current_and_conductances(self, vgs, vds, width=None):
        """(Id, gm, gds) in one pass over the splines."""
        vgs, vds = self._inside(vgs, vds, self.vgs, self.vds)
        scale = self._scale(width) * np.exp(self._log_scale(vgs))
        shape = self._current.ev(vgs, vds)
        sinh, cosh = np.sinh(shape), np.cosh(shape)
        gm = scale * (self._log_scale(vgs, 1) * sinh + cosh * self._current.ev(vgs, vds, dx=1))
        gds = scale * cosh * self._current.ev(vgs, vds, dy=1)
        return scale * sinh, gm, gds

    def charge(self, name, vgs, vds, width=None):
        """(Q, dQ/dVgs, dQ/dVds) of the gate ("qg") or drain ("qd"), from 0 at Vgs = Vds = 0."""
        if name not in CHARGES:
            raise TableError(f"no charge {name!r}, the tables hold {', '.join(CHARGES)}")
        if name not in self._charge:
            self._charge[name] = self._charge_spline(*CHARGES[name])
        vgs, vds = self._inside(vgs, vds, self.cap_vgs, self.cap_vds)
        spline, scale = self._charge[name], self._scale(width)
        return (scale * spline.ev(vgs, vds), scale * spline.ev(vgs, vds, dx=1),
                scale * spline.ev(vgs, vds, dy=1))

    def _charge_spline(self, along_gate, along_drain, own):
        # The path ends along the charge's own voltage (Vgs for the gate, Vds for the drain), so that
        # its own capacitance holds up to the fit of the charge. The other one holds as far as the two capacitance tables are
        # derivatives of one charge.
        gate_axis, drain_axis = self.cap_vgs, self.cap_vds
        if own == "vgs":
            first = make_interp_spline(drain_axis, self._cap[along_drain].ev(np.zeros_like(drain_axis), drain_axis),
                                       k=3).antiderivative()
            last = make_interp_spline(gate_axis, self.caps[along_gate], k=3, axis=0).antiderivative()
            charge = (first(drain_axis) - first(0.0))[None, :] + last(gate_axis) - last(0.0)[None, :]
        else:
            first = make_interp_spline(gate_axis, self._cap[along_gate].ev(gate_axis, np.zeros_like(gate_axis)),
                                       k=3).antiderivative()
            last = make_interp_spline(drain_axis, self.caps[along_drain], k=3, axis=1).antiderivative()
            charge = (first(gate_axis) - first(0.0))[:, None] + last(drain_axis) - last(0.0)[:, None]
        return RectBivariateSpline(gate_axis, drain_axis, charge, kx=3, ky=3, s=0)

    def capacitance(self, name, vgs, vds, width=None):
        """cgg, cgd, cdg or cdd: the change of gate or drain charge by gate or drain voltage."""
        if name not in self._cap:
            raise TableError(f"no capacitance {name!r}, the tables hold {', '.join(CAPACITANCES)}")
        vgs, vds = self._inside(vgs, vds, self.cap_vgs, self.cap_vds)
        return self._scale(width) * self._cap[name].ev(vgs, vds)

    def _scale(self, width):
        if width is None:
            return 1.0
        if not np.isfinite(width) or width <= 0:
            raise TableError(f"no device of width {width}")
        return width / self.width


def load(device, corner, kit=ngspice.KIT, folder=FOLDER):
    _check_name(device, corner)
    return Table(path_of(device, corner, folder), device, corner, kit)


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

def check_points(seed=1, plane=300, low=100):
    """Off-grid bias points: spread over the whole plane, and in the weak-inversion square."""
    generator = np.random.default_rng(seed)
    spread = generator.uniform(VGS[0] + 0.01, VGS[-1] - 0.01, size=(plane, 2))
    weak = np.column_stack([generator.uniform(-0.8, 0.8, low), generator.uniform(-0.5, 0.5, low)])
    return np.vstack([spread, weak])


def _point_deck(device, points):
    count = len(points)
    lines = _head(device, "bias points off the table grid")
    lines += _vector_lines("gate_points", points[:, 0]) + _vector_lines("drain_points", points[:, 1])
    lines += [f"let {name} = vector({count})" for name in ("id",) + CAPACITANCES]
    lines += ["let point = 0",
              f"while point < {count}",
              "  alter Vg dc = gate_points[point]",
              "  alter Vd dc = drain_points[point]"]
    lines += _ac_reading(2)
    lines += ["  op",
              "  let id[point] = -i(Vd)",
              "  destroy",
              "  let point = point + 1",
              "end",
              f"write points.raw id {' '.join(CAPACITANCES)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate_points(device, corner, points, folder, kit=ngspice.KIT):
    """Drain current and capacitances of the unit at each (vgs, vds), straight from ngspice."""
    _check_name(device, corner)
    points = np.asarray(points, dtype=float).reshape(-1, 2)
    try:
        ngspice.run(_point_deck(device, points), folder, raw=False,
                    files={"corner.spi": _corner_file(corner)}, kit=kit)
        plot = ngspice.read_raw(Path(folder) / "points.raw")[0]
    except ngspice.SpiceError as error:
        raise TableError(str(error)) from None
    return {name: _vector(plot, name, len(points), Path(folder) / "points.raw")
            for name in ("id",) + CAPACITANCES}


CURRENT_FLOOR = 1e-9  # relative error is judged above this current of a unit


def interpolation_errors(table, points, simulated):
    """Error figures of the table against simulated values at the same points."""
    vgs, vds = points[:, 0], points[:, 1]
    current = table.current(vgs, vds)
    measured = simulated["id"]
    large = np.abs(measured) >= CURRENT_FLOOR
    if not np.any(large) or np.all(large):
        raise TableError("the check points do not reach both sides of the current floor")
    relative = np.abs(current[large] - measured[large]) / np.abs(measured[large])
    figures = {"id_rel_p50": float(np.median(relative)),
               "id_rel_p95": float(np.percentile(relative, 95)),
               "id_rel_max": float(np.max(relative)),
               "id_abs_max_below_floor": float(np.max(np.abs(current[~large] - measured[~large])))}
    scale = np.max(np.abs(simulated["cgg"]))
    for name in CAPACITANCES:
        error = np.abs(table.capacitance(name, vgs, vds) - simulated[name]) / scale
        figures[f"{name}_p95"] = float(np.percentile(error, 95))
        figures[f"{name}_max"] = float(np.max(error))
    return figures


def check(pairs=None, kit=ngspice.KIT, folder=FOLDER, runs=RUNS, seed=1):
    pairs = list(pairs or [(device, corner) for device in UNITS for corner in TABLE_CORNERS])
    points = check_points(seed)
    tables = [load(device, corner, kit, folder) for device, corner in pairs]
    with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
        futures = [pool.submit(simulate_points, device, corner, points,
                               Path(runs) / f"{device}_{corner}" / "check", kit)
                   for device, corner in pairs]
        simulated = [future.result() for future in futures]
    return [(table, interpolation_errors(table, points, values)) for table, values in zip(tables, simulated)]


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
