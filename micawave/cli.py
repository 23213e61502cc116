"""The micawave command."""

import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

from micawave import bench, bessel, firstcut, match, network, ngspice, predict, replica, search, steady, tables

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "rfdc.toml"
EXTRACTED = ROOT / "build" / "extracted" / "rfdc_rect.spice"

MATCH_MOVE = 0.005  # largest change of an element between the last two rounds
MATCH_ROUNDS = 6


class CommandError(RuntimeError):
    """A command that cannot go on."""


# OPERATING POINTS

def rf_points(config=CONFIG):
    """(pav_dbm, rload, freq) of every row of an rf bench, in the configuration and its includes."""
    rows, benches = [], {"rf"}
    for path in _config_files(Path(config)):
        try:
            with open(path, "rb") as handle:
                document = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CommandError(f"{path} is not TOML: {error}") from None
        rows += document.get("spec", [])
        benches |= {bench.get("name") for bench in document.get("bench", [])
                    if "micawave.bench rf" in str(bench.get("command", ""))}
    points = []
    for row in rows:
        if str(row.get("figure", "")).split(".")[0] not in benches:
            continue
        at = row.get("at")
        if not at or any(key not in at for key in ("pav_dbm", "rload", "freq")):
            raise CommandError(f"row {row.get('name')} of the rf bench does not give pav_dbm, rload and freq")
        values = [at[key] if isinstance(at[key], list) else [at[key]] for key in ("pav_dbm", "rload", "freq")]
        for point in product(*values):
            point = tuple(float(value) for value in point)
            if point not in points:
                points.append(point)
    if not points:
        raise CommandError(f"{config} and its includes hold no row of the rf bench")
    return points


def _config_files(path):
    if not path.is_file():
        raise CommandError(f"no configuration {path}")
    try:
        with open(path, "rb") as handle:
            include = tomllib.load(handle).get("include")
    except tomllib.TOMLDecodeError as error:
        raise CommandError(f"{path} is not TOML: {error}") from None
    includes = [include] if isinstance(include, str) else list(include or [])
    files = [path] + [ROOT / name for name in includes]
    missing = [str(name) for name in files if not name.is_file()]
    if missing:
        raise CommandError(f"{path} includes {', '.join(missing)}, which does not exist")
    return files


# MATCH

def size_match(point, netlist, folder, corner="tt", rounds=MATCH_ROUNDS, start=None, floor=None, bench_options=None,
               measure_options=None):
    """Settle behind the match, synthesise it again from the input impedance, until it stops moving.

    The first round runs behind start (an LSection), or behind the test match. floor, when given,
    replaces the bench's lowest start window. bench_options set other fields of the bench (a
    design's own bias), and measure_options go to the settled run. Returns the match point, the
    history of the rounds and the settled result of the last round.
    """
    power, rload, frequency = point
    section = start or network.LSection(bench.TEST_MATCH["lseries"], bench.TEST_MATCH["cshunt"])
    history = []
    for attempt in range(rounds):
        rf = bench.RfBench(netlist=netlist, folder=Path(folder) / f"round{attempt}", corner=corner,
                           frequency=frequency, power_dbm=power, rload=rload,
                           lseries=section.lseries, cshunt=section.cshunt,
                           **({} if floor is None else {"start_floor": floor}), **(bench_options or {}))
        result = bench.measure(rf, **(measure_options or {}))
        zin = complex(result.figures["zin_re_ohm"], result.figures["zin_im_ohm"])
        following = network.l_section(zin, frequency)
        change = match.moved(section, following)
        history.append(f"{power:g} dBm, {rload:g} Ohm, round {attempt}: zin {zin.real:.1f} {zin.imag:+.1f}j Ohm, "
                       f"pce {result.figures['pce_pct']:.2f} %, next match {following.lseries * 1e9:.3f} nH "
                       f"{following.cshunt * 1e15:.2f} fF, moved {100 * change:.3f} %")
        section = following
        if change < MATCH_MOVE:
            return match.MatchPoint(power_dbm=power, rload_ohm=rload, frequency_hz=frequency,
                                    zin_re_ohm=zin.real, zin_im_ohm=zin.imag, lseries_h=section.lseries,
                                    cshunt_f=section.cshunt, vout_v=result.figures["vout_v"], corner=corner,
                                    netlist=_relative(netlist)), history, result
    raise CommandError("\n".join(history + [f"the match of {power:g} dBm into {rload:g} Ohm still moves "
                                            f"after {rounds} rounds"]))


def match_command(arguments):
    parser = argparse.ArgumentParser(prog="micawave match")
    parser.add_argument("--netlist", default=str(EXTRACTED))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--output", default=str(bench.MATCH))
    parser.add_argument("--folder", default=str(ROOT / "build" / "match"))
    options = parser.parse_args(arguments)

    netlist = Path(options.netlist)
    if not netlist.is_file():
        raise CommandError(f"no netlist {netlist}")
    points = rf_points(options.config)
    folders = [Path(options.folder) / f"{power:g}dbm_{rload:g}ohm_{frequency:g}hz"
               for power, rload, frequency in points]
    with ThreadPoolExecutor(max_workers=max(1, ngspice.workers() // 2)) as pool:
        results = list(pool.map(lambda job: size_match(job[0], netlist, job[1]), zip(points, folders)))
    for _, history, _ in results:
        print("\n".join(history))
    match.write([point for point, _, _ in results], options.output,
                generator=f"micawave match --netlist {_relative(netlist)}")
    print(f"wrote {options.output}")
    return 0


# FIRST CUT

def firstcut_command(arguments):
    parser = argparse.ArgumentParser(prog="micawave firstcut")
    parser.add_argument("--frequency", type=float, default=900e6, help="Hz")
    parser.add_argument("--power", type=float, default=0.0, help="available power, dBm")
    parser.add_argument("--rload", type=float, default=10e3, help="Ohm")
    parser.add_argument("--corner", default="tt", choices=list(tables.TABLE_CORNERS))
    parser.add_argument("--bias", type=float, default=firstcut.BIAS, help="gate bias of both types, V")
    parser.add_argument("--tables", default=str(tables.FOLDER), help="folder of the device tables")
    options = parser.parse_args(arguments)
    cut = firstcut.size(options.frequency, options.power, options.rload, options.corner, options.bias,
                        Path(options.tables))
    print("\n".join(firstcut.report(cut)))
    return 0


# PREDICTION

def predict_command(arguments):
    parser = argparse.ArgumentParser(prog="micawave predict")
    parser.add_argument("--netlist", default=str(bench.SCHEMATIC), help="sizes, the schematic netlist by default")
    parser.add_argument("--frequency", type=float, default=900e6, help="Hz")
    parser.add_argument("--power", type=float, default=0.0, help="available power, dBm")
    parser.add_argument("--rload", type=float, default=10e3, help="Ohm")
    parser.add_argument("--corner", default="tt", choices=list(tables.TABLE_CORNERS))
    parser.add_argument("--lseries", type=float, help="series inductor of the match, H; the predicted own match "
                                                       "at tt when not given")
    parser.add_argument("--cshunt", type=float, help="shunt capacitor of the match, F")
    parser.add_argument("--harmonics", type=int, default=predict.HARMONICS)
    parser.add_argument("--tables", default=str(tables.FOLDER), help="folder of the device tables")
    options = parser.parse_args(arguments)
    if (options.lseries is None) != (options.cshunt is None):
        raise CommandError("give both --lseries and --cshunt, or neither")
    rf = bench.RfBench(netlist=Path(options.netlist), folder=predict.FOLDER, corner=options.corner,
                       frequency=options.frequency, power_dbm=options.power, rload=options.rload,
                       lseries=options.lseries or 0.0, cshunt=options.cshunt or 0.0)
    if options.lseries is None:
        result = predict.predict_matched(rf, options.harmonics, tables_folder=Path(options.tables))
        match_line = "match = own L-section sized on the predicted input impedance at tt"
    else:
        result = predict.predict(rf, options.harmonics, tables_folder=Path(options.tables))
        match_line = "match = given"
    print("\n".join([f"corner = {options.corner}", match_line] + result.lines()))
    return 0


# SEARCH

def size_command(arguments):
    parser = argparse.ArgumentParser(prog="micawave size")
    parser.add_argument("--frequency", type=float, default=search.FREQUENCY, help="Hz")
    parser.add_argument("--power", type=float, default=search.OBJECTIVE_POINT[0], help="available power, dBm")
    parser.add_argument("--rload", type=float, default=search.OBJECTIVE_POINT[1], help="Ohm")
    parser.add_argument("--trials", type=int, default=200, help="predictor trials of this run")
    parser.add_argument("--seed", type=int, default=search.SEED)
    parser.add_argument("--study", default=str(search.FOLDER / "rfdc_rect.db"), help="Optuna SQLite storage")
    parser.add_argument("--resume", action="store_true", help="continue the study instead of starting afresh")
    parser.add_argument("--confirm", type=int, default=search.CONFIRMED, help="best trials run in ngspice")
    parser.add_argument("--output", default=str(search.FOLDER / "rfdc_rect.toml"), help="sizes file written")
    parser.add_argument("--netlist", default=str(bench.SCHEMATIC), help="schematic netlist of the first cut")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--tables", default=str(tables.FOLDER), help="folder of the device tables")
    options = parser.parse_args(arguments)
    if options.trials < 1 or options.confirm < 1:
        raise CommandError("--trials and --confirm must be at least 1")

    limits = search.Limits.read()
    source = Path(options.netlist)
    first_cut = search.design_of(source)
    for kind in ("nmos", "pmos"):
        for corner in search.CORNERS:
            tables.load(kind, corner, folder=Path(options.tables))
    study = search.open_study(options.study, resume=options.resume)
    folder = Path(options.study).with_suffix("")
    point = (options.power, options.rload)
    workers = options.workers or ngspice.workers()

    print(f"study = {options.study} ({len(study.trials)} trials before this run)")
    with search.worker_pool(workers) as pool:
        evaluation = search.DesignEvaluation(folder, source, pool, limits, point, options.frequency,
                                             Path(options.tables))
        candidates = search.optimize(study, search.suggest_design, evaluation, options.trials, options.seed,
                                     progress=options.trials >= search.LONG_SEARCH,
                                     report=lambda item: print(_trial_line(item), flush=True))
    if not candidates:
        raise CommandError("no trial of the study gave figures")
    if not candidates[0].feasible():
        print("no trial meets every binding row; the least violation:")
        print("\n".join(_violation_lines(candidates[0], limits)))
        return 1

    top = [item for item in candidates[:options.confirm] if item.feasible()]
    print(f"confirming trials {', '.join(str(item.number) for item in top)} in ngspice on the schematic")

    def confirm(item):
        design = search.Design.from_mapping(item.design, origin=f"trial {item.number}")
        figures = search.confirmed_figures(design, item.figures, folder / f"confirm_{item.number}", source, point,
                                           options.frequency, unbiased_corners=search.UNBIASED_CORNERS,
                                           workers=max(1, workers // len(top)), tables_folder=Path(options.tables))
        return search.confirmed_candidate(item, figures, limits)

    with ThreadPoolExecutor(max_workers=len(top)) as pool:
        confirmed = search.ranked(list(pool.map(confirm, top)))
    for item in confirmed:
        print(_trial_line(item, "confirmed"))
        for tag, reason in item.figures.get("unsettled", {}).items():
            print(f"  {tag} not settled: {reason}")
    accepted = confirmed[0]
    if not accepted.feasible():
        print("no confirmed trial meets every binding row; the least violation:")
        print("\n".join(_violation_lines(accepted, limits)))
        return 1

    predicted = next(item for item in candidates if item.number == accepted.number)
    design = search.Design.from_mapping(accepted.design, origin=f"trial {accepted.number}")
    bias = search.bias_of(design, Path(options.tables))
    study.set_user_attr("accepted", accepted.number)
    generator = (f"micawave size --trials {options.trials} --seed {options.seed} --power {options.power:g} "
                 f"--rload {options.rload:g}")
    extra = (["", "[trial]", f"number = {accepted.number}", f"trials = {len(study.trials)}"]
             + _figure_table("predicted", predicted.figures) + _figure_table("confirmed", accepted.figures))
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(search.sizes_text(design, generator, bias, extra))
    print("\n".join(_design_table(first_cut, design, bias, predicted, accepted, limits)))
    print(f"wrote {output}")
    return 0


def _trial_line(item, way="predicted"):
    if isinstance(item, str):
        return item
    figures = item.figures
    terminal = figures.get("vterm_3dbm_v", {})
    words = [f"trial {item.number} {way}:",
             f"pce {item.value:.2f} %" if math.isfinite(item.value) else "pce none",
             f"vterm_0dbm {_largest(figures.get('vterm_max_v')):.3f} V",
             f"vout_m10dbm {_least(figures.get('vout_v')):.3f} V",
             f"unbiased {_least(figures.get('unbiased_vout_v')):.3f} V",
             f"psrr_10k {figures.get('psrr_10k_db', math.nan):.1f} dB",
             f"draw {figures.get('draw_ua', math.nan):.3f} uA"]
    if terminal:
        words.append("vterm_3dbm " + " ".join(f"{name} {_number(value, '.3f', ' V')}" for name, value in terminal.items()))
    words.append("meets every binding row" if item.feasible() else f"violation {item.violation():.3g}")
    return " ".join(words)


def _least(values):
    return min(values.values()) if values else math.nan


def _largest(values):
    return max(values.values()) if values else math.nan


def _number(value, form, unit=""):
    return "none" if value is None else format(value, form) + unit


def _violation_lines(item, limits):
    figures = item.figures
    lines = [f"trial = {item.number}"]
    rows = [("vout_m10dbm", _least(figures.get("vout_v")), f">= {limits.vout_v:.3g} V", "V"),
            ("unbiased_start", _least(figures.get("unbiased_vout_v")), f">= {limits.start_v:.3g} V", "V"),
            ("psrr_10k", figures.get("psrr_10k_db", math.nan), f">= {limits.psrr_db:g} dB", "dB"),
            ("ref_draw", figures.get("draw_ua", math.nan), f"<= {limits.draw_a * 1e6:g} uA", "uA")]
    for name, value, bound, unit in rows:
        share = item.binding.get(name, math.nan)
        lines.append(f"{name} = {value:.4g} {unit} against {bound}, {'met' if share <= 0 else 'missed'}")
    for tag, reason in figures.get("unsettled", {}).items():
        lines.append(f"{tag} = not settled ({reason})")
    lines.append(f"violation = {item.violation():.4g}")
    return lines


def _figure_table(name, figures):
    lines = ["", f"[{name}]"]
    for key, value in figures.items():
        if isinstance(value, dict) and key == "match":
            for point, (lseries, cshunt) in value.items():
                lines += [f"{point}_lseries_h = {lseries!r}", f"{point}_cshunt_f = {cshunt!r}"]
        elif isinstance(value, dict):
            for corner, item in value.items():
                if isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item):
                    lines.append(f"{key}_{corner} = {item!r}")
        elif isinstance(value, (int, float)) and math.isfinite(value):
            lines.append(f"{key} = {value!r}")
    return lines


def _design_table(first_cut, design, bias, predicted, confirmed, limits):
    sizes = [("NMOS two-finger units", first_cut.nmos_units, design.nmos_units, "d"),
             ("NMOS finger width, um", first_cut.nmos_finger_m * 1e6, design.nmos_finger_m * 1e6, ".2f"),
             ("PMOS two-finger units", first_cut.pmos_units, design.pmos_units, "d"),
             ("PMOS finger width, um", first_cut.pmos_finger_m * 1e6, design.pmos_finger_m * 1e6, ".2f"),
             ("Cx each input, pF", first_cut.cx_f * 1e12, design.cx_f * 1e12, ".3f"),
             ("Cy NMOS gate, fF", first_cut.cy_n_f * 1e15, design.cy_n_f * 1e15, ".1f"),
             ("Cy PMOS gate, fF", first_cut.cy_p_f * 1e15, design.cy_p_f * 1e15, ".1f"),
             ("Rg NMOS gate, kOhm", first_cut.rg_n_ohm * 1e-3, design.rg_n_ohm * 1e-3, ".1f"),
             ("Rg PMOS gate, kOhm", first_cut.rg_p_ohm * 1e-3, design.rg_p_ohm * 1e-3, ".1f"),
             ("NMOS level at tt, V", first_cut.level_n_v, design.level_n_v, ".3f"),
             ("PMOS level at tt, V", first_cut.level_p_v, design.level_p_v, ".3f"),
             ("ibn, nA", first_cut.current_n_a * 1e9, design.current_n_a * 1e9, ".1f"),
             ("ibp, nA", first_cut.current_p_a * 1e9, design.current_p_a * 1e9, ".1f")]
    lines = ["", f"accepted trial {confirmed.number}", "", f"{'size':32s} {'first cut':>10s} {'search':>10s}"]
    lines += [f"{name:32s} {format(old, form):>10s} {format(new, form):>10s}" for name, old, new, form in sizes]
    lines += ["", f"{'figure':32s} " + " ".join(f"{corner:>17s}" for corner in search.UNBIASED_CORNERS),
              f"{'':32s} " + " ".join(f"{'predicted ngspice':>17s}" for _ in search.UNBIASED_CORNERS)]
    rows = [("pce_pct, objective point", "pce_pct", ".2f"), ("vterm_max_v, objective point", "vterm_max_v", ".3f"),
            ("vout_v, -10 dBm 100 kOhm", "vout_v", ".3f"), ("unbiased vout_v, -10 dBm", "unbiased_vout_v", ".3f")]
    for title, key, form in rows:
        cells = []
        for corner in search.UNBIASED_CORNERS:
            old = predicted.figures.get(key, {}).get(corner)
            new = confirmed.figures.get(key, {}).get(corner)
            cells.append(f"{_number(old, form):>8s} {_number(new, form):>8s}")
        lines.append(f"{title:32s} " + " ".join(cells))
    lines += ["",
              f"gate levels at tt, ss_cold, ff_hot = " + ", ".join(
                  f"{bias.levels[corner][0]:.3f}/{bias.levels[corner][1]:.3f} V" for corner in search.CORNERS),
              f"replica shares of a table unit = {bias.shares[0]:.4g} (NMOS), {bias.shares[1]:.4g} (PMOS)",
              f"psrr_10k_db at {search.PSRR_CORNER} = {confirmed.figures['psrr_10k_db']:.2f} "
              f"(NMOS {confirmed.figures['psrr_n_10k_db']:.2f}, PMOS {confirmed.figures['psrr_p_10k_db']:.2f}), "
              f"limit {limits.psrr_db:g}",
              f"draw at ff_hot = {confirmed.figures['draw_ua']:.3f} uA, limit {limits.draw_a * 1e6:g} uA",
              "vterm_3dbm_v at tt (predicted) = " + ", ".join(
                  f"{name} {_number(value, '.3f')}" for name, value in predicted.figures["vterm_3dbm_v"].items()),
              f"vterm_0dbm within {limits.vterm_v:g} V = {confirmed.excess <= 0}",
              "cycles = " + ", ".join(f"{tag} {count}" for tag, count in confirmed.figures.get("cycles", {}).items())]
    return lines


def apply_command(arguments):
    parser = argparse.ArgumentParser(prog="micawave apply")
    parser.add_argument("--sizes", default=str(search.FOLDER / "rfdc_rect.toml"), help="written by micawave size")
    parser.add_argument("--schematic", default=str(search.SCHEMATIC))
    options = parser.parse_args(arguments)
    design = search.read_sizes(options.sizes)
    search.apply(design, options.schematic, generator=f"micawave apply --sizes {_relative(options.sizes)}")
    print(f"typed out {options.schematic} from the sizes of {options.sizes}")
    return 0


def _relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    commands = {"match": match_command, "firstcut": firstcut_command, "predict": predict_command,
                "size": size_command, "apply": apply_command}
    if not arguments or arguments[0] not in commands:
        print(f"usage: micawave {{{','.join(commands)}}} [options]", file=sys.stderr)
        return 2
    try:
        return commands[arguments[0]](arguments[1:])
    except (CommandError, bench.BenchError, ngspice.SpiceError, steady.SteadyStateError,
            network.NetworkError, match.MatchError, replica.ReplicaError, tables.TableError,
            firstcut.FirstCutError, bessel.ModelError, predict.PredictError, search.SearchError) as error:
        print(f"micawave {arguments[0]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
