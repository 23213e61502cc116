#!/usr/bin/env python3
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from micawave import bench, ngspice, predict, tables  # noqa: E402

CASE = ROOT / "tests" / "cases" / "predict_vs_bench.toml"
FOLDER = ROOT / "build" / "study" / "predict_drive"
PERIODS = 4  # of the drive, the last one read
STEPS = 400  # largest ngspice time step, a period
SETTLED = 1e-3  # of the total power, the largest change of a power between the last two periods
DEVICES = ("mn1", "mp1")


class DriveError(RuntimeError):
    """A point that the case file does not hold, or a drive that cannot be run or read."""


# CASE POINT

def case_point(power, rload, corner="tt", path=CASE):
    try:
        with open(path, "rb") as handle:
            case = tomllib.load(handle)
    except FileNotFoundError:
        raise DriveError(f"no case file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DriveError(f"{path}: {error}") from None
    for point in case.get("point", []):
        if (point.get("pav_dbm"), point.get("rload_ohm"), point.get("corner")) == (power, rload, corner):
            missing = [key for key in ("netlist", "frequency_hz") if key not in case]
            missing += [key for key in ("lseries_h", "cshunt_f") if key not in point]
            if missing:
                raise DriveError(f"{path} gives no {', '.join(missing)} for the point at {power:g} dBm "
                                 f"into {rload:g} Ohm")
            return case, point
    raise DriveError(f"{path} holds no point at {power:g} dBm into {rload:g} Ohm at {corner}")


# PREDICTED SIDE
# The predicted side is the harmonic-balance solution itself, read at the terminals of the device
# outside its gate, bulk and junction network.

def predicted_side(solver, x, device, samples=predict.FINE_SAMPLES):
    """Mean drain current, total power and gate power of the prediction, over one period."""
    vgs, vds, gate, drain = predict.terminal_currents(solver, x, device, samples)
    return float(np.mean(drain)), float(np.mean(vgs * gate + vds * drain)), float(np.mean(vgs * gate))


# NGSPICE SIDE
# A PWL drive read at its breakpoints gives too high a power. At a breakpoint the current of a
# capacitive terminal is C(v) times the slope of the segment that ends there, and the mean of v i over
# the breakpoints carries an error that falls as one over the sample count, which neither method=gear
# nor a finer tmax removes. Each harmonic is driven by a SIN source of its own instead, and the means are
# taken over the time points of the run.

def sine_stack(name, node, phasors, frequency):
    """Sources in series from node to ground that sum to V0 + sum a_k cos(k w t) - b_k sin(k w t).

    phasors holds V0 and a_k + j b_k, and the DC source is the one at node.
    """
    count = len(phasors) - 1
    lines = [f"{name} {node} {node}_1 dc {phasors[0].real:.9e}"]
    for order, phasor in enumerate(phasors[1:], start=1):
        below = f"{node}_{order + 1}" if order < count else "0"
        phase = math.degrees(np.angle(phasor)) + 90.0
        lines.append(f"{name}_{order} {node}_{order} {below} "
                     f"sin(0 {abs(phasor):.9e} {order * frequency:.9e} 0 0 {phase:.9f})")
    return lines


def drive_deck(device, gate, drain, frequency):
    """The device alone, its gate and drain driven against its source by the stacks of their phasors."""
    period = 1 / frequency
    model = tables.UNITS[device.kind].model
    instance = (f"d g 0 0 {model} w={device.width / device.instances:.6g} l={tables.LENGTH:.6g} "
                f"ng={predict.schematic.FINGERS} m=1")
    # reltol is 1e-5 because at the default of 1e-3 the Newton error of the terminal currents moves the
    # power by about 2 % as the time step changes.
    return "\n".join([f"{device.name} driven by its predicted harmonics",
                      ".include corner.spi",
                      ".options reltol=1e-5"]
                     + sine_stack("Vd", "d", drain, frequency)
                     + sine_stack("Vg", "g", gate, frequency)
                     + [f"XM{index} {instance}" for index in range(1, device.instances + 1)]
                     + [".control",
                        f"tran {period / STEPS:.12e} {PERIODS * period:.12e} 0 {period / STEPS:.12e}",
                        "write out.raw time v(d) v(g) i(vd) i(vg)",
                        ".endc", ".end", ""])


def period_mean(time, values, start, stop):
    """Trapezoidal mean over [start, stop] on the time points of the run, the two ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1])) / 2 / (stop - start))


def spice_figures(time, vgs, vds, gate_current, drain_current, start, stop):
    """Mean drain current, total power and gate power between start and stop."""
    gate_power = period_mean(time, vgs * gate_current, start, stop)
    return (period_mean(time, drain_current, start, stop),
            gate_power + period_mean(time, vds * drain_current, start, stop), gate_power)


def ngspice_side(device, gate, drain, frequency, corner, folder):
    """The figures of spice_figures over the last period of the drive and over the period before it."""
    period = 1 / frequency
    try:
        ngspice.run(drive_deck(device, gate, drain, frequency), folder, raw=False,
                    files={"corner.spi": "\n".join(ngspice.corner_lines(corner)) + "\n"})
        plot = ngspice.read_raw(Path(folder) / "out.raw")[0]
        time, vgs, vds = plot["time"].real, plot["v(g)"].real, plot["v(d)"].real
        gate_current, drain_current = -plot["i(vg)"].real, -plot["i(vd)"].real
    except ngspice.SpiceError as error:
        raise DriveError(f"the drive of {device.name} failed: {error}") from None
    if not all(np.all(np.isfinite(values)) for values in (time, vgs, vds, gate_current, drain_current)):
        raise DriveError(f"the drive of {device.name} holds a value that is not finite")
    if time[-1] < PERIODS * period * (1 - 1e-9):
        raise DriveError(f"the drive of {device.name} ends at {time[-1]:.4g} s, before its last period")

    last, before = (spice_figures(time, vgs, vds, gate_current, drain_current, (count - 1) * period, count * period)
                    for count in (PERIODS, PERIODS - 1))
    change = max(abs(last[1] - before[1]), abs(last[2] - before[2]))
    if change > SETTLED * abs(last[1]):
        raise DriveError(f"the drive of {device.name} has not settled, its power moves by {change:.3g} W "
                         f"between the last two periods")
    return last, before


# COMPARISON

def main(arguments):
    try:
        power, rload = float(arguments[0]), float(arguments[1])
    except ValueError:
        raise DriveError(f"PAV_DBM and RLOAD must be numbers, not {arguments[0]!r} and {arguments[1]!r}") from None
    corner = arguments[2] if len(arguments) > 2 else "tt"
    case, point = case_point(power, rload, corner)
    rf = bench.RfBench(netlist=ROOT / case["netlist"], folder=FOLDER, corner=corner,
                       frequency=case["frequency_hz"], power_dbm=power, rload=rload,
                       lseries=point["lseries_h"], cshunt=point["cshunt_f"])
    solver, x, _, _, _ = predict.solve(rf)
    phasors = solver.all_nodes(x)
    phasors["0"] = np.zeros_like(phasors["vout"])
    missing = set(DEVICES) - {device.name for device in solver.devices}
    if missing:
        raise DriveError(f"{case['netlist']} has no device {', '.join(sorted(missing))}")

    for device in solver.devices:
        if device.name not in DEVICES:
            continue
        gate = phasors[device.gate] - phasors[device.source]
        drain = phasors[device.drain] - phasors[device.source]
        predicted = predicted_side(solver, x, device)
        folder = FOLDER / f"{device.name}_{power:g}dbm_{rload:g}ohm_{corner}"
        spice, before = ngspice_side(device, gate, drain, rf.frequency, rf.corner, folder)
        for name, value in (("mean_id_predicted_a", predicted[0]), ("mean_id_ngspice_a", spice[0]),
                            ("power_predicted_w", predicted[1]), ("power_ngspice_w", spice[1]),
                            ("gate_power_predicted_w", predicted[2]), ("gate_power_ngspice_w", spice[2]),
                            ("power_change_w", spice[1] - before[1]),
                            ("gate_power_change_w", spice[2] - before[2])):
            print(f"{device.name}_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print("usage: predict_drive.py PAV_DBM RLOAD [CORNER]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1:]))
    except (DriveError, predict.PredictError, tables.TableError, ngspice.SpiceError) as error:
        print(f"predict_drive.py: {error}", file=sys.stderr)
        sys.exit(1)
