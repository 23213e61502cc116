#!/usr/bin/env python3
"""One confirmation run of a trial of a search study, with its settling history."""

import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import optuna  # noqa: E402

from micawave import bench, network, search, steady  # noqa: E402


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/study/confirm_run.py")
    parser.add_argument("study", help="Optuna SQLite storage written by micawave size")
    parser.add_argument("trial", type=int)
    parser.add_argument("way", choices=("objective", "constraint"))
    parser.add_argument("corner", choices=search.CORNERS)
    parser.add_argument("--restarts", type=int, default=steady.RESTARTS)
    parser.add_argument("--final-cycles", type=int, default=search.FINAL_CYCLES)
    parser.add_argument("--rematch", type=int, default=0, help="rounds of the match sized on the ngspice impedance")
    options = parser.parse_args(arguments)

    study = search.open_study(options.study, resume=True)
    trial = study.trials[options.trial]
    design = search.Design.from_mapping(trial.user_attrs["design"], origin=f"trial {options.trial}")
    predicted = trial.user_attrs["figures"]
    bias = search.bias_of(design)
    folder = ROOT / "build" / "study" / "confirm_run" / f"{options.trial}_{options.way}_{options.corner}"
    netlist = search.write_netlist(design, bench.SCHEMATIC, folder / "rfdc_rect.spice")
    note = search.slow_note(design, bias.biased(), folder / "biased.md")
    point = search.OBJECTIVE_POINT if options.way == "objective" else search.CONSTRAINT_POINT
    lseries, cshunt = predicted["match"][options.way]
    guess = (predicted["objective_vout_v"] if options.way == "objective" else predicted["vout_v"])[options.corner]
    rf = bench.RfBench(netlist=netlist, folder=folder / "round0", corner=options.corner, power_dbm=point[0],
                       rload=point[1], lseries=lseries, cshunt=cshunt, bias_n=bias.levels[options.corner][0],
                       bias_p=bias.levels[options.corner][1], replica_n=bias.resistances[options.corner][0],
                       replica_p=bias.resistances[options.corner][1], note=note)

    for round_number in range(options.rematch + 1):
        try:
            result = bench.measure(rf, guess, error=search.GUESS_ERROR, restarts=options.restarts,
                                   final_cycles=options.final_cycles)
        except steady.SteadyStateError as error:
            print("\n".join(error.history))
            print(f"settled = False ({error})")
            return 1
        print("\n".join(bench.describe(result.settled)))
        zin = complex(result.figures["zin_re_ohm"], result.figures["zin_im_ohm"])
        print(f"round = {round_number}")
        print(f"lseries_nh = {rf.lseries * 1e9:.5g}")
        print(f"cshunt_ff = {rf.cshunt * 1e15:.5g}")
        print("\n".join(result.lines()))
        following = network.l_section(zin, rf.frequency)
        rf = dataclasses.replace(rf, lseries=following.lseries, cshunt=following.cshunt,
                                 folder=folder / f"round{round_number + 1}")
        guess = result.figures["vout_v"]
    return 0


if __name__ == "__main__":
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    sys.exit(main())
