"""First-cut sizes of rfdc_rect from the subthreshold Bessel model and the device tables."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from micawave import bessel, tables
from micawave.replica import thermal_voltage

BIAS = 0.4  # V, the bench level of both gate types
RG = 220e3  # Ohm, rhigh of the schematic at tt
COUPLING = 0.9  # share of the input swing that Cy brings to a gate
CX_RATIO = 25  # Cx against the capacitance at its own drain node, a 4 % voltage drop
MAX_UNITS = 32
AMPLITUDE_LIMIT = 6.0  # V, the largest amplitude a side the solver tries


class FirstCutError(RuntimeError):
    """An operating point or a table that the first cut cannot use."""


# CELL MODEL
# Eqs. 3.1 to 3.6 of the CCDD thesis applied to rfdc_rect. Each side carries Va cos(wt) on its drain
# node over a mean Vx, the NMOS gate sits at its bias plus g Va cos from the opposite input, and the
# PMOS gate at vout minus its bias, so the mean of each device current is a sum of Bessel functions.

@dataclass(frozen=True)
class Device:
    i_s0: float  # A, current at the gate bias in the weak-inversion form, width included
    slope: float  # slope factor n
    coupling: float  # g


@dataclass(frozen=True)
class CellPoint:
    amplitude: float  # V a side
    vout: float
    vx: float  # mean of the drain nodes
    load_current: float
    device_power: float
    gate_power: float

    @property
    def input_power(self):
        return self.vout * self.load_current + self.device_power + self.gate_power


def _logs(device, x):
    """ln I0 and ln I1 of the on (gate and drain) and of the gate-only arguments."""
    on = x * (1 + device.coupling / device.slope)
    gate = x * device.coupling / device.slope
    return bessel.log_i0(on), bessel.log_i1(on), bessel.log_i0(gate), bessel.log_i1(gate)


def _share(device, x, load_current, vt):
    """Voltage the device type holds (vout - Vx for the PMOS, Vx for the NMOS) and its dissipation."""
    on0, on1, gate0, gate1 = _logs(device, x)
    demand = load_current / (2 * device.i_s0)
    log_drive = np.logaddexp(gate0, math.log(demand)) if demand > 0 else gate0
    share = vt * (on0 - log_drive)
    amplitude = x * vt
    # Both terms scale with I_s0 I0 of the gate argument, which stays finite for x up to a few hundred
    drive = device.i_s0 * math.exp(log_drive)
    power = (drive * (-share + amplitude * math.exp(on1 - on0))
             - device.i_s0 * math.exp(gate0) * (-share + amplitude * math.exp(gate1 - gate0)))
    return share, 2 * power


def cell_point(amplitude, load_current, nmos, pmos, vt, rg=RG):
    """vout and the power budget of the cell at an amplitude a side and a load current."""
    if not (amplitude > 0 and math.isfinite(amplitude)):
        raise FirstCutError(f"no amplitude {amplitude}")
    if not (load_current >= 0 and math.isfinite(load_current)):
        raise FirstCutError(f"no load current {load_current}")
    x = amplitude / vt
    pmos_share, pmos_power = _share(pmos, x, load_current, vt)
    vx, nmos_power = _share(nmos, x, load_current, vt)
    vout = pmos_share + vx
    if vout <= 0:
        raise bessel.NoSolution(f"the cell delivers {load_current:.4g} A only below 0 V at {amplitude:.4g} V a side")
    gate_power = (nmos.coupling ** 2 + pmos.coupling ** 2) * amplitude ** 2 / rg
    return CellPoint(amplitude, vout, vx, load_current, nmos_power + pmos_power, gate_power)


def resistive_point(amplitude, rload, nmos, pmos, vt, rg=RG):
    """The cell at an amplitude into a resistor: vout = R_L I_load, found on (0, open-circuit vout)."""
    open_circuit = cell_point(amplitude, 0.0, nmos, pmos, vt, rg).vout

    def excess(vout):
        try:
            return cell_point(amplitude, vout / rload, nmos, pmos, vt, rg).vout - vout
        except bessel.NoSolution:
            return -vout
    vout = brentq(excess, 0.0, open_circuit, xtol=1e-12, rtol=1e-12)
    return cell_point(amplitude, vout / rload, nmos, pmos, vt, rg)


def matched_point(power, rload, nmos, pmos, vt, rg=RG):
    """The cell behind a lossless conjugate match: the amplitude at which it draws the available power."""
    if not (power > 0 and math.isfinite(power)):
        raise FirstCutError(f"no available power {power} W")
    if not (rload > 0 and math.isfinite(rload)):
        raise FirstCutError(f"no load {rload} Ohm")

    def excess(amplitude):
        return resistive_point(amplitude, rload, nmos, pmos, vt, rg).input_power - power
    low = 1e-3
    if excess(low) >= 0:
        raise FirstCutError(f"the cell draws {power:.4g} W already at {low} V a side")
    if excess(AMPLITUDE_LIMIT) <= 0:
        raise FirstCutError(f"the cell draws less than {power:.4g} W even at {AMPLITUDE_LIMIT} V a side")
    amplitude = brentq(excess, low, AMPLITUDE_LIMIT, xtol=1e-9, rtol=1e-10)
    return resistive_point(amplitude, rload, nmos, pmos, vt, rg)


# DEVICE FIGURES

@dataclass(frozen=True)
class Figures:
    threshold: float  # |Vth|, V
    i_s0_per_width: float  # A/m at the threshold
    slope: float
    gate_capacitance: float  # F a unit at the bias, Vds = 0
    drain_capacitance: float  # F a unit at the bias, Vds = 0

    def i_s0(self, width, bias, vt):
        """I_s0 moved along the fitted slope from the threshold to the gate bias."""
        return self.i_s0_per_width * width * math.exp((bias - self.threshold) / (self.slope * vt))


def device_figures(table, bias):
    sense = 1.0 if table.device == "nmos" else -1.0
    return Figures(threshold=tables.threshold(table),
                   i_s0_per_width=tables.specific_current(table),
                   slope=tables.slope_factor(table),
                   gate_capacitance=float(table.terminal_capacitance("cgg", sense * bias, 0.0)),
                   drain_capacitance=float(table.terminal_capacitance("cdd", sense * bias, 0.0)))


# SIZING

@dataclass
class FirstCut:
    frequency: float
    power: float
    rload: float
    corner: str
    bias: float
    nmos_units: int
    pmos_units: int
    nmos_width: float
    pmos_width: float
    cx: float
    cy_nmos: float
    cy_pmos: float
    point: CellPoint
    threshold: dict
    reasons: dict = field(default_factory=dict)
    sweep: list = field(default_factory=list)  # (pmos units, vout) of the width search

    @property
    def pce(self):
        return self.point.vout ** 2 / self.rload / self.power

    @property
    def inside(self):
        """The largest gate drive stays below threshold, where the model holds."""
        return all(self.bias + COUPLING * self.point.amplitude < self.threshold[device] for device in self.threshold)


def _check_point(frequency, power_dbm, rload, bias):
    for name, value in (("frequency", frequency), ("load", rload)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FirstCutError(f"no {name} {value}")
    if not (isinstance(power_dbm, (int, float)) and math.isfinite(power_dbm)):
        raise FirstCutError(f"no available power {power_dbm} dBm")
    if not (isinstance(bias, (int, float)) and 0 <= bias < 3.3):
        raise FirstCutError(f"no gate bias {bias} V")
    return 1e-3 * 10 ** (power_dbm / 10)


def _figures(corner, bias, folder):
    try:
        loaded = {device: tables.load(device, corner, folder=folder) for device in ("nmos", "pmos")}
        figures = {device: device_figures(table, bias) for device, table in loaded.items()}
    except tables.TableError as error:
        raise FirstCutError(str(error)) from None
    return figures, thermal_voltage(loaded["nmos"].temperature)


def _device(figures, width, coupling, bias, vt):
    return Device(figures.i_s0(width, bias, vt), figures.slope, coupling)


def predict(nmos_width, pmos_width, cy_nmos, cy_pmos, frequency=900e6, power_dbm=0.0, rload=10e3,
            corner="tt", bias=BIAS, rg=RG, folder=tables.FOLDER):
    """vout of given sizes from the cell model behind a lossless match, and the couplings of Cy."""
    power = _check_point(frequency, power_dbm, rload, bias)
    for name, value in (("nmos width", nmos_width), ("pmos width", pmos_width), ("Cy of the NMOS", cy_nmos),
                        ("Cy of the PMOS", cy_pmos), ("Rg", rg)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FirstCutError(f"no {name} {value}")
    figures, vt = _figures(corner, bias, folder)
    unit = {device: tables.UNITS[device].width for device in ("nmos", "pmos")}
    coupling = {"nmos": cy_nmos / (cy_nmos + figures["nmos"].gate_capacitance * nmos_width / unit["nmos"]),
                "pmos": cy_pmos / (cy_pmos + figures["pmos"].gate_capacitance * pmos_width / unit["pmos"])}
    point = matched_point(power, rload, _device(figures["nmos"], nmos_width, coupling["nmos"], bias, vt),
                          _device(figures["pmos"], pmos_width, coupling["pmos"], bias, vt), vt, rg)
    return point, coupling


def size(frequency=900e6, power_dbm=0.0, rload=10e3, corner="tt", bias=BIAS, folder=tables.FOLDER):
    """First-cut widths, Cx and Cy at an operating point, with the predicted vout."""
    power = _check_point(frequency, power_dbm, rload, bias)
    figures, vt = _figures(corner, bias, folder)
    unit = {device: tables.UNITS[device].width for device in ("nmos", "pmos")}

    # NMOS units that carry the I_s0 of a PMOS unit
    per_unit = {device: figures[device].i_s0(unit[device], bias, vt) for device in unit}
    ratio = per_unit["pmos"] / per_unit["nmos"]

    sweep = []
    for pmos_units in range(1, MAX_UNITS + 1):
        nmos_units = max(1, round(pmos_units * ratio))
        nmos = _device(figures["nmos"], nmos_units * unit["nmos"], COUPLING, bias, vt)
        pmos = _device(figures["pmos"], pmos_units * unit["pmos"], COUPLING, bias, vt)
        try:
            point = matched_point(power, rload, nmos, pmos, vt)
        except FirstCutError as error:
            raise FirstCutError(f"{pmos_units} PMOS units: {error}") from None
        sweep.append((pmos_units, nmos_units, point))
    pmos_units, nmos_units, point = max(sweep, key=lambda entry: entry[2].vout)

    units = {"nmos": nmos_units, "pmos": pmos_units}
    cy = {device: COUPLING / (1 - COUPLING) * figures[device].gate_capacitance * units[device]
          for device in units}
    drain = sum(figures[device].drain_capacitance * units[device] for device in units)
    cx = CX_RATIO * drain

    cut = FirstCut(frequency=frequency, power=power, rload=rload, corner=corner, bias=bias,
                   nmos_units=nmos_units, pmos_units=pmos_units, nmos_width=nmos_units * unit["nmos"],
                   pmos_width=pmos_units * unit["pmos"], cx=cx, cy_nmos=cy["nmos"], cy_pmos=cy["pmos"],
                   point=point, threshold={device: figures[device].threshold for device in figures},
                   sweep=[(entry[0], entry[2].vout) for entry in sweep])
    finger = {device: tables.UNITS[device].width / tables.UNITS[device].fingers for device in unit}
    edge = " (the smallest tried)" if pmos_units == 1 else (" (the largest tried)" if pmos_units == MAX_UNITS else "")
    cut.reasons = {
        "pmos_width": (f"{_units(pmos_units)} of 2 x {finger['pmos'] * 1e6:g} um, the largest vout of the cell "
                       f"model over 1 to {MAX_UNITS} units{edge}"),
        "nmos_width": (f"{_units(nmos_units)} of 2 x {finger['nmos'] * 1e6:g} um, as much I_s0 at the bias as "
                       f"the PMOS ({ratio:.3g} NMOS units a PMOS unit)"),
        "cx": (f"{CX_RATIO} times the drain capacitance at xp ({drain * 1e15:.3g} fF), "
               f"{1 / (2 * math.pi * frequency * cx):.4g} Ohm at {frequency / 1e6:g} MHz"),
        "cy_nmos": (f"{COUPLING:g} of the input swing on NMOS gates of "
                    f"{figures['nmos'].gate_capacitance * nmos_units * 1e15:.3g} fF"),
        "cy_pmos": (f"{COUPLING:g} of the input swing on PMOS gates of "
                    f"{figures['pmos'].gate_capacitance * pmos_units * 1e15:.3g} fF"),
        "vout": f"cell model behind a lossless match, {point.amplitude:.4g} V a side, Rg of {RG / 1e3:g} kOhm",
    }
    return cut


def _units(count):
    return f"{count} unit" + ("" if count == 1 else "s")


def report(cut):
    """Lines of name = value, each with its reason."""
    threshold = min(cut.threshold.values())
    lines = [
        f"corner = {cut.corner}",
        f"frequency_hz = {cut.frequency:.6g}",
        f"pav_dbm = {10 * math.log10(cut.power / 1e-3):.4g}",
        f"rload_ohm = {cut.rload:.6g}",
        f"bias_v = {cut.bias:.4g}  # both gate types, the bench level",
        f"pmos_width_um = {cut.pmos_width * 1e6:.4g}  # {cut.reasons['pmos_width']}",
        f"nmos_width_um = {cut.nmos_width * 1e6:.4g}  # {cut.reasons['nmos_width']}",
        f"cx_ff = {cut.cx * 1e15:.4g}  # {cut.reasons['cx']}",
        f"cy_nmos_ff = {cut.cy_nmos * 1e15:.4g}  # {cut.reasons['cy_nmos']}",
        f"cy_pmos_ff = {cut.cy_pmos * 1e15:.4g}  # {cut.reasons['cy_pmos']}",
        f"vout_v = {cut.point.vout:.4g}  # {cut.reasons['vout']}",
        f"pce_pct = {100 * cut.pce:.4g}  # the same model",
        f"gate_peak_v = {cut.bias + COUPLING * cut.point.amplitude:.4g}  # bias plus the gate swing, "
        f"against |Vth| of {threshold:.4g} V",
    ]
    if cut.inside:
        lines.append("model_range = inside  # every gate stays below threshold")
    else:
        lines.append("model_range = outside  # the gates pass threshold, where the subthreshold model "
                     "does not hold, so vout is no prediction")
    return lines
