"""The rf and psrr benches of rfdc_rect, for signoff and while designing."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from micawave import match, ngspice, psrr, replica, steady
from micawave.harmonics import dbm_to_watt, source_amplitude
from micawave.settings import BIAS_N, BIAS_P, MATCH, ROOT, SCHEMATIC, BenchError, condition, signoff_environment

DECK = ROOT / "benches" / "rf_rect.sp"
NOTE = ROOT / "doc" / "rfdc_rect.md"

GATES = ("xdut.gn1", "xdut.gn2", "xdut.gp1", "xdut.gp2")
SOURCE_OHM = 50.0

# Drain, gate, source and bulk of each rectifier device, as nets of the bench
DEVICES = {
    "mn1": ("xdut.xp", "xdut.gn1", "0", "0"),
    "mn2": ("xdut.xn", "xdut.gn2", "0", "0"),
    "mp1": ("xdut.xp", "xdut.gp1", "vout", "vout"),
    "mp2": ("xdut.xn", "xdut.gp2", "vout", "vout"),
}

# Fast nodes that a final run starts at their running mean
RUNNING = ("xdut.xp", "xdut.xn")

# Own mode of each gate, from the slow-node table of the rfdc_rect note
GATE_MODES = {"xdut.gn1": "NMOS gates with the bench replica", "xdut.gn2": "NMOS gates with the bench replica",
              "xdut.gp1": "PMOS gates with the bench replica", "xdut.gp2": "PMOS gates with the bench replica"}

# The largest step whose figures agree with T/400 within 0.1 %, the ripple within 1 %, at tt and
# ss_cold (make time-step).
STEPS_PER_CYCLE = 200

STORE_F = 5e-12

# The reference is held to start at 1.0 V, so no start window lies under it plus 10 %.
REFERENCE_START = 1.0
# Stated error of the fallback guess from the pce_0dbm row
FALLBACK_ERROR = 0.3
# Stated error of the vout stored beside the match. It was settled at tt, and the extreme corners
# read up to 9 % away from it at -10 dBm.
STORED_ERROR = 0.15

# An L-section sized once for 1626 - j2671 Ohm, the input impedance of the cell settled behind
# it at tt, 0 dBm and 10 kOhm. It starts the iteration of micawave match.
TEST_MATCH = {"lseries": 48.3e-9, "cshunt": 272.8e-15}


@dataclass
class RfBench:
    """One operating point of rfdc_rect at one corner, behind its match and the bench bias."""

    netlist: Path
    folder: Path
    corner: str = "tt"
    frequency: float = 900e6
    power_dbm: float = 0.0
    rload: float = 10e3
    cstore: float = STORE_F
    lseries: float = 0.0
    cshunt: float = 0.0
    bias_n: float = BIAS_N
    bias_p: float = BIAS_P
    steps_per_cycle: int = STEPS_PER_CYCLE
    header: Path | None = None
    workers: int | None = None
    note: Path = NOTE
    deck: Path = DECK
    replica_table: Path = replica.TABLE
    # Ohm; the replica table's resistance at its current when not given
    replica_n: float | None = None
    replica_p: float | None = None
    start_floor: float = REFERENCE_START * (1 + steady.REFERENCE_MARGIN)

    @property
    def period(self):
        return 1 / self.frequency

    def store_cycles(self):
        return self.cstore * self.rload * self.frequency

    def nodes(self):
        """vout and the gates bounded by the slowest mode the start disturbs, rfp and rfn by their fundamental."""
        table = steady.read_slow_nodes(self.note)
        gate_modes = [steady.slow_mode(table, mode, self.corner, self.frequency)
                      for mode in ("NMOS gates with the bench replica", "PMOS gates with the bench replica")]
        tau = max([self.store_cycles()] + gate_modes)
        return ([steady.Node("vout", "mean", tau), steady.Node("rfp", "fundamental"),
                 steady.Node("rfn", "fundamental")]
                + [steady.Node(gate, "fundamental", tau) for gate in GATES])

    def modes(self):
        """Own mode of each gate in cycles, for its kick and its restart."""
        table = steady.read_slow_nodes(self.note)
        return {gate: steady.slow_mode(table, mode, self.corner, self.frequency)
                for gate, mode in GATE_MODES.items()}

    def operating_point(self, vout):
        """The gates without RF, where Rg and the replica resistance carry no current."""
        return {"xdut.gn1": self.bias_n, "xdut.gn2": self.bias_n,
                "xdut.gp1": vout - self.bias_p, "xdut.gp2": vout - self.bias_p}

    def replica_resistances(self):
        """Resistance behind vbn and behind vbp."""
        return (self.replica_n if self.replica_n is not None else
                replica.resistance(self.corner, "nmos", self.replica_table),
                self.replica_p if self.replica_p is not None else
                replica.resistance(self.corner, "pmos", self.replica_table))

    def bias_lines(self):
        levels = (self.bias_n, self.bias_p)
        resistances = self.replica_resistances()
        return [f".param vbn_level={levels[0]:.9g} vbp_level={levels[1]:.9g}",
                f".param rbn={resistances[0]:.9g} rbp={resistances[1]:.9g}"]

    def corner_text(self):
        if self.header is not None:
            path = Path(self.header)
            if not path.is_file():
                raise BenchError(f"no signoff header {path}")
            return path.read_text()
        return "\n".join(ngspice.corner_lines(self.corner)) + "\n"

    def parameter_lines(self):
        """The deck's parameters: drive, load, match and bench bias."""
        amplitude = source_amplitude(SOURCE_OHM, dbm_to_watt(self.power_dbm))
        return [f".param fin={self.frequency:.9g} vhalf={amplitude / 2:.9g}",
                f".param rl={self.rload:.9g} cl={self.cstore:.9g}",
                f".param lseries={self.lseries:.9g} cshunt={self.cshunt:.9g}"] + self.bias_lines()

    def setup(self, starts, cycles, hold=None, release=None):
        """The deck's settings. With hold, a source holds vout at that level, through a switch that
        opens after release cycles when release is given."""
        vout_start = starts["vout"]
        step = self.period / self.steps_per_cycle
        lines = self.parameter_lines()

        # xp and xn sit between two off devices at the operating point, which then fails to
        # converge at -40 C, so they start at half of vout unless a running mean is given.
        initial = {"xdut.xp": vout_start / 2, "xdut.xn": vout_start / 2}
        initial.update(starts)
        saved = " i(vip) i(vin)"
        if hold is not None and release is None:
            lines.append(f"Vhold vout 0 dc {hold:.9g}")
            saved += " i(vhold)"
        elif hold is not None:
            opening = release * self.period
            lines += [f"Vhold held 0 dc {hold:.9g}",
                      "Shold held vout hold_control 0 hold_switch",
                      f"Vhold_control hold_control 0 pwl(0 1 {opening:.12g} 1 {opening + step:.12g} 0)",
                      ".model hold_switch sw vt=0.5 vh=0 ron=1e-3 roff=1e13"]
            saved += " i(vhold)"

        lines += [
            ".ic " + " ".join(f"v({name})={value:.9g}" for name, value in initial.items()),
            ".save " + " ".join(f"v({name})" for name in self.probes()) + saved,
            f".tran {step:.12g} {cycles * self.period:.12g} 0 {step:.12g}",
        ]
        return "\n".join(lines) + "\n"

    def probes(self):
        return ["vout", "rfp", "rfn"] + list(GATES) + ["xdut.xp", "xdut.xn"]

    def simulate(self, jobs):
        """Waves of each steady.Job, run side by side."""
        cell = Path(self.netlist)
        if not cell.is_file():
            raise ngspice.SpiceError(f"no netlist {cell}")
        if not Path(self.deck).is_file():
            raise ngspice.SpiceError(f"no bench deck {self.deck}")
        corner = self.corner_text()
        runs = []
        for job in jobs:
            runs.append({
                "deck": Path(self.deck).read_text(),
                "folder": Path(self.folder) / job.tag,
                "files": {"corner.spi": corner, "setup.spi": self.setup(job.starts, job.cycles, job.hold, job.release),
                          "cell.spice": cell.read_text()},
                "targets": self.probes(),
            })
        results = ngspice.run_many(runs, self.workers)
        waves = []
        for job, result in zip(jobs, results):
            plot = result.plot()
            values = {name: plot[f"v({name})"] for name in self.probes()}
            currents = ("i(vip)", "i(vin)") + (("i(vhold)",) if job.hold is not None else ())
            values.update({name: plot[name] for name in currents})
            waves.append(steady.Waves(plot["time"], values, result.cpu_seconds))
        return waves

    def figures(self, waves, cycles):
        """The figures of the rf bench over the last cycles of a settled run."""
        return rf_figures(waves, self.period, cycles, self.rload, dbm_to_watt(self.power_dbm))


# FIGURES

def window_edges(time, period, cycles):
    """First cycle of the last cycles of a run, and the mask of its points in them."""
    first, count = steady.whole_cycles(time, period)
    if count < cycles or cycles < 1:
        raise steady.SteadyStateError(f"the run holds {count} whole cycles, {cycles} are read")
    start = first + count - cycles
    edge = steady.CYCLE_TOLERANCE * period
    return start, (time >= start * period - edge) & (time <= (start + cycles) * period + edge)


def cycle_ripple(time, values, period, start, cycles):
    """Largest peak-to-peak of any one cycle, from the points ngspice wrote and the cycle edges."""
    largest = 0.0
    for index in range(start, start + cycles):
        begin, end = index * period, (index + 1) * period
        inside = (time > begin) & (time < end)
        points = np.concatenate((np.interp([begin, end], time, values), values[inside]))
        largest = max(largest, float(points.max() - points.min()))
    return largest


def terminal_stress(values, devices=DEVICES):
    """Largest gate-source, gate-drain, drain-source or bulk junction voltage, with its device and pair."""
    if "vout" not in values:
        raise BenchError("the run holds no vout")
    ground = np.zeros(np.shape(values["vout"]))

    def net(name):
        if name == "0":
            return ground
        if name not in values:
            raise BenchError(f"the run holds no {name}")
        return np.asarray(values[name], dtype=float)

    worst = (-1.0, "", "")
    for device, (drain, gate, source, bulk) in devices.items():
        pairs = {"gs": (gate, source), "gd": (gate, drain), "ds": (drain, source),
                 "bd": (bulk, drain), "bs": (bulk, source)}
        for pair, (high, low) in pairs.items():
            largest = float(np.max(np.abs(net(high) - net(low))))
            if not math.isfinite(largest):
                raise BenchError(f"{device} {pair} is not a number")
            if largest > worst[0]:
                worst = (largest, device, pair)
    return worst


def window_values(waves, window):
    return {name: np.asarray(values)[window] for name, values in waves.values.items()}


def rf_figures(waves, period, cycles, rload, available):
    """PCE, vout, ripple, terminal stress and the differential input impedance over the last cycles."""
    time = np.asarray(waves.time, dtype=float)
    start, window = window_edges(time, period, cycles)

    def read(values):
        return steady.cycle_components(time, values, period, start, cycles)

    vout = np.asarray(waves.values["vout"], dtype=float)
    level = float(np.mean(read(vout)[0]))
    if not level > 0:
        raise BenchError(f"vout averages {level} V over the window")
    ripple = cycle_ripple(time, vout, period, start, cycles)
    stress, _, _ = terminal_stress(window_values(waves, window))
    voltage = np.mean(read(waves.values["rfp"] - waves.values["rfn"])[1][:, 0])
    current = np.mean(read((waves.values["i(vip)"] - waves.values["i(vin)"]) / 2)[1][:, 0])
    if current == 0:
        raise BenchError("no fundamental current flows into the cell")
    zin = voltage / current
    return {"pce_pct": 100 * level ** 2 / rload / available, "vout_v": level,
            "ripple_pct": 100 * ripple / level, "vterm_max_v": stress,
            "zin_re_ohm": float(zin.real), "zin_im_ohm": float(zin.imag)}


# ACCELERATED START

def start_guess(bench, efficiency=0.45):
    """The vout that the load would see at the PCE of the pce_0dbm row."""
    return (efficiency * dbm_to_watt(bench.power_dbm) * bench.rload) ** 0.5


def settled_run(bench, guess=None, error=FALLBACK_ERROR, **options):
    guess = start_guess(bench) if guess is None else guess
    return steady.settle(bench.simulate, bench.nodes(), bench.period, bench.cstore, guess, bench.modes(),
                         bench.operating_point, error=error, floor=bench.start_floor, running=RUNNING, **options)


@dataclass
class RfResult:
    settled: steady.Settled
    figures: dict = field(default_factory=dict)
    stress_at: str = ""

    def lines(self):
        figures = self.figures
        return [f"pce_pct = {figures['pce_pct']:.6g}", f"vout_v = {figures['vout_v']:.6g}",
                f"ripple_pct = {figures['ripple_pct']:.6g}", f"vterm_max_v = {figures['vterm_max_v']:.6g}",
                f"zin_re_ohm = {figures['zin_re_ohm']:.6g}", f"zin_im_ohm = {figures['zin_im_ohm']:.6g}",
                f"cycles = {self.settled.cycles_run}", f"cpu_s = {self.settled.cpu_seconds:.3g}"]


def measure(bench, guess=None, **options):
    """Settle the bench and take its figures from the window that the check accepted."""
    settled = settled_run(bench, guess, **options)
    figures = bench.figures(settled.waves, settled.verdict.window)
    _, window = window_edges(np.asarray(settled.waves.time, dtype=float), bench.period, settled.verdict.window)
    _, device, pair = terminal_stress(window_values(settled.waves, window))
    return RfResult(settled, figures, f"{device} {pair}")


def describe(settled):
    return settled.history + settled.verdict.lines() + [
        f"vout_start_v = {settled.vout_start:.6g}", f"cycles_run = {settled.cycles_run}"]


# COMMAND

def rf_bench(arguments):
    parser = argparse.ArgumentParser(prog="python -m micawave.bench rf")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pav-dbm", default="0")
    parser.add_argument("--rload", default="10e3")
    parser.add_argument("--freq", default="900e6")
    parser.add_argument("--netlist", default=str(SCHEMATIC))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--match", default=str(MATCH))
    parser.add_argument("--bias", choices=("on", "off"), default="on")
    options = parser.parse_args(arguments)

    environment = signoff_environment()
    if environment is None:
        corner, netlist, header, workers = options.corner, Path(options.netlist), None, None
        power, rload, frequency = options.pav_dbm, options.rload, options.freq
    else:
        corner, netlist = environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_NETLIST"])
        header = Path(environment["SIGNOFF_HEADER"])
        power, rload, frequency = (os.environ.get("SIGNOFF_PAV_DBM"), os.environ.get("SIGNOFF_RLOAD"),
                                   os.environ.get("SIGNOFF_FREQ"))
        # signoff keeps one command a core busy, so the start windows run one after the other
        workers = 1
    power, rload, frequency = (condition("pav_dbm", power), condition("rload", rload),
                               condition("freq", frequency))
    if environment is not None:
        folder = Path(environment["SIGNOFF_DIR"]) / "rf"
    elif options.folder:
        folder = Path(options.folder)
    else:
        folder = ROOT / "build" / "rf" / f"{corner}_{power:g}dbm_{rload:g}ohm_bias_{options.bias}"

    point = match.lookup(match.read(options.match), power, rload, frequency)
    bench = RfBench(netlist=netlist, folder=folder, corner=corner, frequency=frequency, power_dbm=power,
                    rload=rload, lseries=point.lseries_h, cshunt=point.cshunt_f,
                    header=header, workers=workers)
    # The stored vout was settled with the bench bias, so an unbiased run starts from the fallback guess
    if options.bias == "off":
        bench.bias_n = bench.bias_p = 0.0
        result = measure(bench)
    else:
        result = measure(bench, point.vout_v, error=STORED_ERROR)
    # The history goes to stderr under a prefix, so that no line of it reads as a figure
    for line in describe(result.settled) + [f"vterm at {result.stress_at}"]:
        print(f"steady-state check: {line}", file=sys.stderr)
    print("\n".join(result.lines()))
    return 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    benches = {"rf": rf_bench, "psrr": psrr.main}
    if not arguments or arguments[0] not in benches:
        print(f"usage: python -m micawave.bench {{{','.join(benches)}}} [options]", file=sys.stderr)
        return 2
    try:
        return benches[arguments[0]](arguments[1:])
    except (BenchError, ngspice.SpiceError, steady.SteadyStateError, match.MatchError,
            replica.ReplicaError) as error:
        # the reason first, since signoff quotes the head of the log
        print(f"{arguments[0]} bench: {error}", file=sys.stderr)
        for line in getattr(error, "history", ()):
            print(f"steady-state check: {line}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    # Run the imported module, so that its error classes are the ones the other modules raise
    from micawave.bench import main as bench_main

    sys.exit(bench_main())
