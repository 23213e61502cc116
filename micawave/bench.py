"""The rf transient of rfdc_rect under the steady-state check."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from micawave import ngspice, steady
from micawave.harmonics import dbm_to_watt, source_amplitude

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "rf_rect.sp"
NOTE = ROOT / "doc" / "rfdc_rect.md"

GATES = ("xdut.gn1", "xdut.gn2", "xdut.gp1", "xdut.gp2")
SOURCE_OHM = 50.0

# An L-section sized once for 1626 - j2671 Ohm, the input impedance of the cell settled behind
# it at tt, 0 dBm and 10 kOhm. It stands in until the bench match is sized by micawave match.
TEST_MATCH = {"lseries": 48.3e-9, "cshunt": 272.8e-15}
TEST_ZIN = complex(1626, -2671)


@dataclass
class RfBench:
    """One operating point of rfdc_rect at one corner, with a fixed match and bench bias."""

    netlist: Path
    folder: Path
    corner: str = "tt"
    frequency: float = 900e6
    power_dbm: float = 0.0
    rload: float = 10e3
    cstore: float = 5e-12
    lseries: float = 0.0
    cshunt: float = 0.0
    bias_n: float = 0.3
    bias_p: float = 0.3
    steps_per_cycle: int = 100
    note: Path = NOTE
    deck: Path = DECK

    @property
    def period(self):
        return 1 / self.frequency

    def store_cycles(self):
        return self.cstore * self.rload * self.frequency

    def nodes(self):
        """vout and the gates bounded by the slowest mode the start disturbs, rfp and rfn by their fundamental."""
        table = steady.read_slow_nodes(self.note)
        tau = max(self.store_cycles(), steady.slow_mode(table, "Rg with Cy", self.corner, self.frequency))
        return ([steady.Node("vout", "mean", tau), steady.Node("rfp", "fundamental"),
                 steady.Node("rfn", "fundamental")]
                + [steady.Node(gate, "fundamental", tau) for gate in GATES])

    def setup(self, vout_start, cycles):
        step = self.period / self.steps_per_cycle
        amplitude = source_amplitude(SOURCE_OHM, dbm_to_watt(self.power_dbm))
        lines = ngspice.corner_lines(self.corner) + [
            f".param freq={self.frequency:.9g} vhalf={amplitude / 2:.9g}",
            f".param rload={self.rload:.9g} cstore={self.cstore:.9g}",
            f".param lseries={self.lseries:.9g} cshunt={self.cshunt:.9g}",
            f".param vbias_n={self.bias_n:.9g} vbias_p={self.bias_p:.9g}",
            # xp and xn sit between two off devices at the operating point, which then fails to
            # converge at -40 C. They start at half of vout, near their running mean.
            f".ic v(vout)={vout_start:.9g} v(xdut.xp)={vout_start / 2:.9g} v(xdut.xn)={vout_start / 2:.9g}",
            ".save " + " ".join(f"v({name})" for name in self.probes()) + " i(vip) i(vin)",
            f".tran {step:.12g} {cycles * self.period:.12g} 0 {step:.12g}",
        ]
        return "\n".join(lines) + "\n"

    def probes(self):
        return ["vout", "rfp", "rfn"] + list(GATES)

    def simulate(self, jobs):
        """Waves of each (tag, vout start, cycles), run side by side."""
        cell = Path(self.netlist)
        if not cell.is_file():
            raise ngspice.SpiceError(f"no netlist {cell}")
        if not Path(self.deck).is_file():
            raise ngspice.SpiceError(f"no bench deck {self.deck}")
        runs = []
        for tag, vout_start, cycles in jobs:
            runs.append({
                "deck": Path(self.deck).read_text(),
                "folder": Path(self.folder) / tag,
                "files": {"setup.spi": self.setup(vout_start, cycles), "cell.spice": cell.read_text()},
                "targets": self.probes() + ["xdut.xp", "xdut.xn"],
            })
        results = ngspice.run_many(runs)
        waves = []
        for result in results:
            plot = result.plot()
            values = {name: plot[f"v({name})"] for name in self.probes()}
            values["i(vip)"] = plot["i(vip)"]
            values["i(vin)"] = plot["i(vin)"]
            waves.append(steady.Waves(plot["time"], values, result.cpu_seconds))
        return waves

    def figures(self, waves, cycles=1):
        """vout, PCE and the differential input impedance over the last cycles of a run."""
        time = np.asarray(waves.time)
        first, count = steady.whole_cycles(time, self.period)
        if count < cycles:
            raise steady.SteadyStateError(f"the run holds {count} whole cycles, {cycles} are read")
        start = first + count - cycles

        def read(values):
            return steady.cycle_components(time, values, self.period, start, cycles)

        vout = waves.values["vout"]
        level = float(np.mean(read(vout)[0]))
        load = float(np.mean(read(vout ** 2)[0])) / self.rload
        voltage = np.mean(read(waves.values["rfp"] - waves.values["rfn"])[1][:, 0])
        current = np.mean(read((waves.values["i(vip)"] - waves.values["i(vin)"]) / 2)[1][:, 0])
        zin = voltage / current
        return {"vout_v": level, "pce_pct": 100 * load / dbm_to_watt(self.power_dbm),
                "zin_re_ohm": float(zin.real), "zin_im_ohm": float(zin.imag)}


def start_guess(bench, efficiency=0.45):
    """The vout that the load would see at the PCE of the pce_0dbm row."""
    return (efficiency * dbm_to_watt(bench.power_dbm) * bench.rload) ** 0.5


def settled_run(bench, guess, **options):
    return steady.settle(bench.simulate, bench.nodes(), bench.period, bench.cstore, guess, **options)


def describe(settled):
    return settled.history + settled.verdict.lines() + [
        f"vout_start_v = {settled.vout_start:.6g}", f"cycles_run = {settled.cycles_run}",
        f"cpu_s = {settled.cpu_seconds:.2f}"]
