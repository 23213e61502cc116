#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from micawave import bench, ngspice, predict, tables  # noqa: E402

CASE = ROOT / "tests" / "cases" / "predict_vs_bench.toml"
FOLDER = ROOT / "build" / "study" / "predict_drive"
SAMPLES = 400
PERIODS = 4  # of the drive, the last one read
DEVICES = ("mn1", "mp1")


def drive_deck(device, vgs, vds, period):
    """The device alone, its gate and drain driven by the predicted waveforms."""
    time = np.arange(PERIODS * SAMPLES + 1) * period / SAMPLES

    def pwl(values):
        repeated = np.concatenate([np.tile(values, PERIODS), values[:1]])
        return " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, repeated))
    unit = tables.UNITS[device.kind]
    fingers = int(round(device.width / (unit.width / unit.fingers)))
    return "\n".join([
        f"{device.name} driven by its predicted waveforms",
        ".include corner.spi",
        f"Vd d 0 pwl({pwl(vds)})",
        f"Vg g 0 pwl({pwl(vgs)})",
        f"XM d g 0 0 {unit.model} w={device.width:.6g} l={tables.LENGTH:.6g} ng={fingers} m=1",
        ".control",
        f"tran {period / SAMPLES:.6e} {PERIODS * period:.6e} 0 {period / SAMPLES / 4:.6e}",
        "write out.raw time i(vd) i(vg)",
        ".endc", ".end", ""])


def main(arguments):
    power, rload = float(arguments[0]), float(arguments[1])
    with open(CASE, "rb") as handle:
        case = tomllib.load(handle)
    point = next(p for p in case["point"] if (p["pav_dbm"], p["rload_ohm"]) == (power, rload))
    rf = bench.RfBench(netlist=ROOT / case["netlist"], folder=FOLDER, corner=case["corner"],
                       frequency=case["frequency_hz"], power_dbm=power, rload=rload,
                       lseries=point["lseries_h"], cshunt=point["cshunt_f"])
    solver, x, _, _, _ = predict.solve(rf)
    period = 1 / rf.frequency
    fine = predict.Basis(predict.HARMONICS, SAMPLES, rf.frequency)
    waves = {name: fine.synthesis @ predict.to_real(values) for name, values in solver.all_nodes(x).items()}
    waves["0"] = np.zeros(SAMPLES)
    for device, model in zip(solver.devices, solver.models):
        if device.name not in DEVICES:
            continue
        vgs, vds = waves[device.gate] - waves[device.source], waves[device.drain] - waves[device.source]
        current, _, _, gate_charge, _, _, drain_charge, _, _ = model.evaluate(vgs, vds)
        table_drain = current + predict._time_derivative(drain_charge, rf.frequency)
        table_gate = predict._time_derivative(gate_charge, rf.frequency)

        folder = FOLDER / f"{device.name}_{power:g}dbm_{rload:g}ohm"
        ngspice.run(drive_deck(device, vgs, vds, period), folder, raw=False,
                    files={"corner.spi": "\n".join(ngspice.corner_lines(rf.corner)) + "\n"})
        plot = ngspice.read_raw(folder / "out.raw")[0]
        last = (PERIODS - 1) * period + np.arange(SAMPLES) * period / SAMPLES
        spice_drain = np.interp(last, plot["time"], -plot["i(vd)"])
        spice_gate = np.interp(last, plot["time"], -plot["i(vg)"])
        for name, value in (("mean_id_table_a", np.mean(table_drain)), ("mean_id_ngspice_a", np.mean(spice_drain)),
                            ("power_table_w", np.mean(vgs * table_gate + vds * table_drain)),
                            ("power_ngspice_w", np.mean(vgs * spice_gate + vds * spice_drain)),
                            ("gate_power_table_w", np.mean(vgs * table_gate)),
                            ("gate_power_ngspice_w", np.mean(vgs * spice_gate))):
            print(f"{device.name}_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: predict_drive.py PAV_DBM RLOAD", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1:]))
