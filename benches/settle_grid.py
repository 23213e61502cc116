#!/usr/bin/env python3
import argparse
import math
import multiprocessing
import os
import shutil
import statistics
import sys
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import astuple, dataclass, field, fields
from pathlib import Path

# Every worker of the pool is one run on one core, so numpy must start no thread pool of its own.
# The variables are set before micawave imports numpy, and the workers inherit them.
if __name__ == "__main__":
    os.environ.update({"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"})

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from micawave import bench, match, ngspice, predict, replica, search, steady, tables  # noqa: E402
from micawave.search import CMIM_AREA, CMIM_PERIMETER, FIRST_CUT_CY, cmim_capacitance  # noqa: E402,F401
from micawave.search import substitute as substitute_parameters  # noqa: E402

SCHEMATIC = ROOT / "build" / "netlist" / "rfdc_rect.spice"
FOLDER = ROOT / "build" / "settle_grid"
CASE = ROOT / "tests" / "cases" / "settle_grid.toml"
PARTIAL_CASE = FOLDER / "settle_grid.toml"
GENERATOR = "make settle-grid (benches/settle_grid.py)"

FREQUENCY = 900e6
CORNERS = ("tt", "ss_cold", "ff_hot")
POINTS = {"0dbm_10k": (0.0, 10e3), "m10dbm_100k": (-10.0, 100e3)}
PREDICTION_ERROR = 0.10
STORED_ERROR = 0.15
BUDGET_CYCLES = 480

# CY UNITS
# One square cap_cmim a gate, its side from the kit's densities (micawave.search) rounded to 10 nm. An
# ngspice ac run of the five squares at tt gives the same capacitances within 0.01 %.
CY_SIDES = {"cy15f": (15e-15, 3.11e-6), "cy30f": (30e-15, 4.42e-6), "cy55f": (55e-15, 6.00e-6),
            "cy150f": (150e-15, 9.95e-6), "cy500f": (0.5e-12, 18.2e-6)}

# NMOS width, PMOS width and fingers of each device, the finger width kept
WIDTHS = {"w1": (10e-6, 20e-6, 4), "w2": (20e-6, 40e-6, 8)}
BIASES = (0.0, 0.4, 0.8)

CY = ("XCyp1", "XCyn1", "XCyp2", "XCyn2")


class GridError(RuntimeError):
    """A netlist, an option or a case file that the grid cannot use."""


# DESIGNS

@dataclass(frozen=True)
class Design:
    name: str
    variant: str  # the netlist it runs on
    cy_f: float  # of one unit at tt
    side_m: float
    nmos_width_m: float
    pmos_width_m: float
    fingers: int
    bias_v: float


def designs():
    grid = []
    for cy_name, (_, side) in CY_SIDES.items():
        for width_name, (nmos, pmos, fingers) in WIDTHS.items():
            for bias in BIASES:
                variant = f"{cy_name}_{width_name}"
                grid.append(Design(f"{variant}_b{bias:g}", variant, cmim_capacitance(side), side, nmos, pmos,
                                   fingers, bias))
    return grid


def point_name(power_dbm, rload_ohm):
    for name, point in POINTS.items():
        if point == (power_dbm, rload_ohm):
            return name
    return f"{power_dbm:g}dbm_{rload_ohm:g}ohm"


# NETLIST VARIANTS

def substitute(text, changes):
    """The netlist text with the named parameters of each instance replaced."""
    return substitute_parameters(text, changes, error=GridError)


def variant_changes(design):
    side = f"{design.side_m * 1e6:.6g}e-6"
    return {name: {"w": side, "l": side, "m": 1} for name in CY}


def variant_design(design):
    """The design of the variant in the search's terms, its devices typed out in the schematic's form."""
    def units(kind, width):
        return round(width / tables.UNITS[kind].width)

    return search.Design(nmos_units=units("nmos", design.nmos_width_m), pmos_units=units("pmos", design.pmos_width_m),
                         cx_side_m=design.side_m, cy_n_side_m=design.side_m, cy_p_side_m=design.side_m,
                         rg_n_length_m=search.rhigh_length(search.FIRST_CUT_RG),
                         rg_p_length_m=search.rhigh_length(search.FIRST_CUT_RG), level_n_v=bench.BIAS_N,
                         level_p_v=bench.BIAS_P, current_n_a=replica.CURRENT, current_p_a=replica.CURRENT)


def write_slow_note(design, path, note=bench.NOTE):
    """A note whose slow-node table is the first cut's scaled to the design's Cy and widths, with the
    first cut's Rg and the bench's replica resistances."""
    # Cx holds no gate mode, so the side given for it does not enter the note
    return search.slow_note(variant_design(design), search.bench_resistances(), path, note,
                            generator=f"benches/settle_grid.py for {design.variant}", error=GridError)


def write_variants(source, folder, grid):
    """One netlist a Cy and width pair, each checked by the predictor's reader."""
    source = Path(source)
    if not source.is_file():
        raise GridError(f"no netlist {source}, make netlist writes it")
    text = source.read_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for design in grid:
        if design.variant in paths:
            continue
        path = folder / f"{design.variant}.spice"
        header = (f"* Generated by benches/settle_grid.py from {source.name}: Cy {design.side_m * 1e6:g} um square, "
                  f"NMOS {design.nmos_width_m * 1e6:g} um, PMOS {design.pmos_width_m * 1e6:g} um, "
                  f"{design.fingers} fingers\n")
        path.write_text(header + search.retype_devices(substitute(text, variant_changes(design)), variant_design(design),
                                                       GridError))
        try:
            predict.read_cell(path)
        except predict.PredictError as error:
            raise GridError(f"the predictor cannot read {path}: {error}") from None
        write_slow_note(design, folder / f"{design.variant}.md")
        paths[design.variant] = path
    return paths


# RUNS

@dataclass
class Run:
    design: str
    cy_f: float
    nmos_width_m: float
    pmos_width_m: float
    bias_v: float
    power_dbm: float
    rload_ohm: float
    corner: str
    way: str  # "prediction" or "stored"
    guess_v: float = math.nan
    guess_error: float = math.nan
    settled: bool = False
    cycles: int = 0
    held: int = 0
    restarts: int = 0
    refusals: list = field(default_factory=list)
    vout_v: float = math.nan
    pce_pct: float = math.nan
    vterm_max_v: float = math.nan
    predicted_vout_v: float = math.nan
    predicted_pce_pct: float = math.nan
    predicted_vterm_max_v: float = math.nan
    reason: str = ""

    def tag(self):
        return f"{self.design} {point_name(self.power_dbm, self.rload_ohm)} {self.corner} {self.way}"


KEYS = tuple(item.name for item in fields(Run))
WORDS = ("design", "corner", "way", "reason")
COUNTS = ("cycles", "held", "restarts")


@dataclass(frozen=True)
class Task:
    design: Design
    point: str
    corner: str
    netlist: Path
    folder: Path
    lseries: float = 0.0
    cshunt: float = 0.0
    way: str = "prediction"
    guess: float = math.nan
    error: float = PREDICTION_ERROR

    def bench(self):
        power, rload = POINTS[self.point]
        return bench.RfBench(netlist=self.netlist, folder=self.folder, corner=self.corner, frequency=FREQUENCY,
                             power_dbm=power, rload=rload, lseries=self.lseries, cshunt=self.cshunt,
                             bias_n=self.design.bias_v, bias_p=self.design.bias_v, workers=1,
                             note=self.netlist.with_suffix(".md"))


def matched(task):
    """The L-section synthesised at tt and the tt prediction behind it, or the reason there is none."""
    try:
        result = predict.predict_matched(task.bench(), folder=task.folder)
    except (predict.PredictError, tables.TableError, bench.BenchError) as error:
        return None, f"no match: {error}"
    return summary_of(result), ""


def predicted(task):
    try:
        result = predict.predict(task.bench(), folder=task.folder)
    except (predict.PredictError, tables.TableError, bench.BenchError) as error:
        return None, f"no prediction: {error}"
    return summary_of(result), ""


def summary_of(result):
    return {"vout_v": result.vout_v, "pce_pct": result.pce_pct, "vterm_max_v": result.vterm_max_v,
            "lseries": result.lseries, "cshunt": result.cshunt}


def measured(task):
    """One settled run, its counts and figures, with the history of its start in its folder."""
    folder = Path(task.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        result = bench.measure(task.bench(), task.guess, error=task.error)
    except steady.SteadyStateError as failure:
        (folder / "history.txt").write_text("".join(f"{line}\n" for line in failure.history))
        return {"settled": False, "reason": str(failure)}
    except (bench.BenchError, ngspice.SpiceError) as failure:
        return {"settled": False, "reason": str(failure)}
    settled = result.settled
    (folder / "history.txt").write_text("".join(f"{line}\n" for line in bench.describe(settled)))
    return {"settled": True, "cycles": settled.cycles_run, "held": settled.held, "restarts": settled.restarts,
            "refusals": list(settled.refusals), "vout_v": result.figures["vout_v"],
            "pce_pct": result.figures["pce_pct"], "vterm_max_v": result.figures["vterm_max_v"]}


def run_line(run):
    words = [run.tag(), f"settled = {str(run.settled).lower()}"]
    if run.settled:
        refusals = "; ".join(run.refusals) if run.refusals else "none"
        words += [f"cycles = {run.cycles}", f"held = {run.held}", f"restarts = {run.restarts}",
                  f"refused = {refusals}", f"vout_v = {run.vout_v:.5g}", f"pce_pct = {run.pce_pct:.4g}"]
    words += [f"predicted_vout_v = {run.predicted_vout_v:.5g}", f"predicted_pce_pct = {run.predicted_pce_pct:.4g}"]
    if not run.settled:
        words.append(f"reason = {run.reason}")
    return "  ".join(words)


class Grid:
    """The runs of every design and point, put on the pool as soon as their guesses are known."""

    def __init__(self, chosen, netlists, corners, pool):
        self.chosen, self.netlists, self.corners, self.pool = chosen, netlists, corners, pool
        self.order = {}
        for design in chosen:
            for point in POINTS:
                for corner in corners:
                    for way in ("prediction", "stored"):
                        if way == "prediction" or (corner != "tt" and "tt" in corners):
                            self.order[(design.name, point, corner, way)] = len(self.order)
        self.pending = {}
        self.runs = []
        self.matches = {}  # (design, point): lseries and cshunt
        self.predictions = {}  # (design, point, corner): the prediction, None where it failed
        self.tt_runs = {}  # (design, point): the tt run of the prediction way

    def run(self):
        for design in self.chosen:
            for point in POINTS:
                self.submit(matched, self.task(design, point, "tt"), self.after_match)
        while self.pending:
            done, _ = wait(self.pending, return_when=FIRST_COMPLETED)
            for future in done:
                task, then = self.pending.pop(future)
                then(task, future.result())
        self.runs.sort(key=lambda run: self.order[self.key(run)])
        return self.runs

    @staticmethod
    def key(run):
        return run.design, point_name(run.power_dbm, run.rload_ohm), run.corner, run.way

    def task(self, design, point, corner, way=None, **values):
        values.update(self.matches.get((design.name, point), {}))
        if way is None:
            folder = FOLDER / "predict" / design.name / point / corner
        else:
            folder = FOLDER / "runs" / design.name / point / f"{corner}_{way}"
            values["way"] = way
        return Task(design, point, corner, self.netlists[design.variant], folder, **values)

    def submit(self, function, task, then):
        self.pending[self.pool.submit(function, task)] = (task, then)

    def after_match(self, task, outcome):
        prediction, reason = outcome
        design, point = task.design, task.point
        if prediction is None:
            for key in self.order:
                if key[:2] == (design.name, point):
                    self.record(self.blank(design, point, key[2], key[3]), reason=reason)
            return
        self.matches[(design.name, point)] = {"lseries": prediction["lseries"], "cshunt": prediction["cshunt"]}
        for corner in self.corners:
            if corner == "tt":
                self.after_prediction(self.task(design, point, corner), outcome)
            else:
                self.submit(predicted, self.task(design, point, corner), self.after_prediction)

    def after_prediction(self, task, outcome):
        prediction, reason = outcome
        design, point, corner = task.design, task.point, task.corner
        self.predictions[(design.name, point, corner)] = prediction
        if prediction is None:
            self.record(self.blank(design, point, corner, "prediction"), reason=reason)
        else:
            self.submit(measured, self.task(design, point, corner, "prediction", guess=prediction["vout_v"],
                                            error=PREDICTION_ERROR), self.after_run)
        self.start_stored(design, point, corner)

    def after_run(self, task, result):
        design, point, corner = task.design, task.point, task.corner
        run = self.blank(design, point, corner, task.way, self.predictions[(design.name, point, corner)])
        run.guess_v, run.guess_error = task.guess, task.error
        self.record(run, **result)
        if corner == "tt" and task.way == "prediction":
            self.tt_runs[(design.name, point)] = run
            for other in self.corners:
                self.start_stored(design, point, other)

    def start_stored(self, design, point, corner):
        """The stored-way run of a corner, once both the tt run and the corner's prediction are known."""
        key = (design.name, point, corner, "stored")
        if key not in self.order or key[:3] not in self.predictions or key[:2] not in self.tt_runs:
            return
        prediction, tt_run = self.predictions[key[:3]], self.tt_runs[key[:2]]
        if not tt_run.settled:
            self.record(self.blank(design, point, corner, "stored", prediction),
                        reason="the tt run did not settle, so no stored vout starts this run")
            return
        self.submit(measured, self.task(design, point, corner, "stored", guess=tt_run.vout_v, error=STORED_ERROR),
                    self.after_run)

    def blank(self, design, point, corner, way, prediction=None):
        power, rload = POINTS[point]
        run = Run(design.name, design.cy_f, design.nmos_width_m, design.pmos_width_m, design.bias_v, power, rload,
                  corner, way)
        if prediction is not None:
            run.predicted_vout_v = prediction["vout_v"]
            run.predicted_pce_pct = prediction["pce_pct"]
            run.predicted_vterm_max_v = prediction["vterm_max_v"]
        return run

    def record(self, run, **values):
        for key, value in values.items():
            setattr(run, key, value)
        self.runs.append(run)
        print(run_line(run), flush=True)


# SUMMARY

ERRORS = {
    "pce_error_points": lambda run: run.predicted_pce_pct - run.pce_pct,
    "vout_error_pct": lambda run: 100 * (run.predicted_vout_v - run.vout_v) / run.vout_v,
    "vterm_error_pct": lambda run: 100 * (run.predicted_vterm_max_v - run.vterm_max_v) / run.vterm_max_v,
}


def largest_error(runs, error):
    """The error of largest size over the settled runs that have a prediction, with its run."""
    values = [(error(run), run) for run in runs if run.settled and math.isfinite(error(run))]
    return max(values, key=lambda item: abs(item[0]), default=None)


def summary(runs):
    settled = [run for run in runs if run.settled]
    cycles = [run.cycles for run in settled]
    figures = {"runs": len(runs), "settled": len(settled),
               "within_budget": sum(count <= BUDGET_CYCLES for count in cycles),
               "median_cycles": statistics.median(cycles) if cycles else None,
               "largest_cycles": max(((run.cycles, run) for run in settled), key=lambda item: item[0],
                                     default=None)}
    figures.update({f"largest_{name}": largest_error(runs, error) for name, error in ERRORS.items()})
    return figures


def summary_lines(runs):
    figures = summary(runs)
    median = figures["median_cycles"]
    lines = [f"runs_settled = {figures['settled']} of {figures['runs']}",
             f"runs_within_{BUDGET_CYCLES}_cycles = {figures['within_budget']}",
             f"median_cycles = {'none' if median is None else f'{median:g}'}"]
    for name in ["largest_cycles"] + [f"largest_{key}" for key in ERRORS]:
        found = figures[name]
        lines.append(f"{name} = none" if found is None else f"{name} = {found[0]:.4g}  # {found[1].tag()}")
    return lines


# CASE FILE

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, str):
        return match.toml_string(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise GridError(f"no TOML form for {value!r}")


def write_case(runs, path):
    lines = [f"# Generated by {GENERATOR}. Run it again rather than editing this file.",
             "# A run that did not settle has nan figures and zero counts.", ""]
    for run in runs:
        lines.append("[[run]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in zip(KEYS, astuple(run))]
        lines.append("")
    Path(path).write_text("\n".join(lines), encoding="utf-8")


def read_case(path):
    path = Path(path)
    if not path.is_file():
        raise GridError(f"no case file {path}")
    try:
        document = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GridError(f"{path}: {error}") from None
    extra = sorted(set(document) - {"run"})
    if extra:
        raise GridError(f"{path}: unknown table or key {', '.join(extra)}")
    tables = document.get("run")
    if not isinstance(tables, list) or not tables:
        raise GridError(f"{path}: no [[run]] tables")

    runs = []
    for number, table in enumerate(tables, start=1):
        missing = [key for key in KEYS if key not in table]
        if missing:
            raise GridError(f"{path}: run {number} has no {', '.join(missing)}")
        unknown = sorted(set(table) - set(KEYS))
        if unknown:
            raise GridError(f"{path}: run {number} has the unknown key {', '.join(unknown)}")
        for key, value in table.items():
            if key in WORDS:
                good = isinstance(value, str)
            elif key == "settled":
                good = isinstance(value, bool)
            elif key in COUNTS:
                good = isinstance(value, int) and not isinstance(value, bool) and value >= 0
            elif key == "refusals":
                good = isinstance(value, list) and all(isinstance(item, str) for item in value)
            else:
                good = isinstance(value, (int, float)) and not isinstance(value, bool)
                table[key] = float(value) if good else value
            if not good:
                raise GridError(f"{path}: run {number} gives {key} = {value!r}")
        if table["way"] not in ("prediction", "stored"):
            raise GridError(f"{path}: run {number} has the way {table['way']!r}, not prediction or stored")
        runs.append(Run(**table))
    return runs


# COMMAND

def main(arguments=None):
    grid = designs()
    parser = argparse.ArgumentParser(prog="settle_grid.py")
    parser.add_argument("--workers", type=int, default=os.cpu_count(), help="runs side by side, one core each")
    parser.add_argument("--only", action="append", metavar="DESIGN", help="a design to run, such as cy55f_w1_b0.8")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--output", type=Path, help=f"the case file, {CASE.relative_to(ROOT)} for the whole grid")
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error(f"--workers must be 1 or more, not {options.workers}")
    names = [design.name for design in grid]
    unknown = [name for name in options.only or () if name not in names]
    if unknown:
        parser.error(f"no design {', '.join(unknown)} (the designs run from {names[0]} to {names[-1]})")
    chosen = [design for design in grid if not options.only or design.name in options.only]
    corners = tuple(corner for corner in CORNERS if corner in options.corners)
    if "tt" not in corners:
        print("settle_grid: without tt there is no stored vout, so the stored-way runs are left out",
              file=sys.stderr)

    # A partial run never writes the committed case unless told to
    partial = bool(options.only) or corners != CORNERS
    output = options.output or (PARTIAL_CASE if partial else CASE)

    try:
        if shutil.which("ngspice") is None:
            raise GridError("ngspice is not installed")
        ngspice.kit_spiceinit()
        for kind in ("nmos", "pmos"):
            for corner in corners:
                tables.load(kind, corner)
        netlists = write_variants(SCHEMATIC, FOLDER / "netlists", grid)
    except (GridError, ngspice.SpiceError, tables.TableError) as error:
        print(f"settle_grid: {error}", file=sys.stderr)
        return 1

    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=options.workers, mp_context=context) as pool:
        runs = Grid(chosen, netlists, corners, pool).run()
    print("\n".join(summary_lines(runs)))
    output.parent.mkdir(parents=True, exist_ok=True)
    write_case(runs, output)
    print(f"settle_grid: {len(runs)} runs written to {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
