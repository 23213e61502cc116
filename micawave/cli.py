"""The micawave command."""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

from micawave import bench, bessel, firstcut, match, network, ngspice, predict, replica, steady, tables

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

def size_match(point, netlist, folder, corner="tt", rounds=MATCH_ROUNDS, start=None, floor=None):
    """Settle behind the match, synthesise it again from the input impedance, until it stops moving.

    The first round runs behind start (an LSection), or behind the test match. floor, when given,
    replaces the bench's lowest start window. Returns the match point, the history of the rounds
    and the settled result of the last round.
    """
    power, rload, frequency = point
    section = start or network.LSection(bench.TEST_MATCH["lseries"], bench.TEST_MATCH["cshunt"])
    history = []
    for attempt in range(rounds):
        rf = bench.RfBench(netlist=netlist, folder=Path(folder) / f"round{attempt}", corner=corner,
                           frequency=frequency, power_dbm=power, rload=rload,
                           lseries=section.lseries, cshunt=section.cshunt,
                           **({} if floor is None else {"start_floor": floor}))
        result = bench.measure(rf)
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


def _relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    commands = {"match": match_command, "firstcut": firstcut_command, "predict": predict_command}
    if not arguments or arguments[0] not in commands:
        print(f"usage: micawave {{{','.join(commands)}}} [options]", file=sys.stderr)
        return 2
    try:
        return commands[arguments[0]](arguments[1:])
    except (CommandError, bench.BenchError, ngspice.SpiceError, steady.SteadyStateError,
            network.NetworkError, match.MatchError, replica.ReplicaError, tables.TableError,
            firstcut.FirstCutError, bessel.ModelError, predict.PredictError) as error:
        print(f"micawave {arguments[0]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
