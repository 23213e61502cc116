"""Supply rejection of rfdc_rect at its gates with the RF off, for signoff and while designing."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from micawave import match, ngspice, replica, settings

ROOT = settings.ROOT
DECK = ROOT / "benches" / "psrr_rect.sp"
SCHEMATIC = settings.SCHEMATIC

FREQUENCIES = {"10k": 10e3, "1m": 1e6}
INPUTS = ("rfp", "rfn")
# Each gate with the rail its bias is taken against
GATES = {"xdut.gn1": "0", "xdut.gn2": "0", "xdut.gp1": "vout", "xdut.gp2": "vout"}
PROBES = ("vout",) + INPUTS + tuple(GATES)
VDC_PARAMETER = re.compile(r"^\s*\.param\b.*?\bvdc\s*=\s*([^\s{}]+)", re.IGNORECASE | re.MULTILINE)


class PsrrError(RuntimeError):
    """A psrr run that cannot be set up or whose output gives no figure."""


# BENCH SETTINGS

# The input sees the match of the pce_0dbm point. At 10 kHz and 1 MHz its inductors are nearly
# shorts and its capacitor nearly open, so the match of another point would read the same.
MATCH_POINT = (0.0, 10e3, 900e6)


def bench_match():
    """Series L of each leg and shunt C across the legs."""
    section = match.lookup(match.read(settings.MATCH), *MATCH_POINT).section
    return section.lseries, section.cshunt


def bias_levels():
    return settings.BIAS_N, settings.BIAS_P


def bench_lines(corner, replica_table=replica.TABLE, section=None, levels=None, resistances=None):
    """The match, the bias levels and the replica resistances, the bench's own where not given."""
    lseries, cshunt = section or bench_match()
    level_n, level_p = levels or bias_levels()
    resistance_n, resistance_p = resistances or (replica.resistance(corner, "nmos", replica_table),
                                                 replica.resistance(corner, "pmos", replica_table))
    return (f".param lseries={lseries:.9g} cshunt={cshunt:.9g}\n"
            f".param vbn_level={level_n:.9g} vbp_level={level_p:.9g}\n"
            f".param rbn={resistance_n:.9g} rbp={resistance_p:.9g}\n")


def design_header(corner, vdc):
    return "\n".join(ngspice.corner_lines(corner) + [f".param vdc={vdc:.9g}"]) + "\n"


def signoff_header(path, vdc):
    """The header that signoff wrote, which must set vdc to the row's value."""
    path = Path(path)
    if not path.is_file():
        raise PsrrError(f"no signoff header {path}")
    text = path.read_text()
    found = VDC_PARAMETER.search(text)
    if found is None:
        raise PsrrError(f"the signoff header {path} sets no vdc")
    try:
        value = float(found.group(1))
    except ValueError:
        raise PsrrError(f"the signoff header {path} sets vdc to {found.group(1)!r}") from None
    if not math.isclose(value, vdc, rel_tol=1e-9):
        raise PsrrError(f"the signoff header sets vdc = {value:g}, SIGNOFF_VDC is {vdc:g}")
    return text


# RUN

def simulate(netlist, folder, header, corner, replica_table=replica.TABLE, deck=DECK, lines=None):
    """Frequency, the ripple phasor of each probed net with vout driven at 1 V, and the CPU time.
    lines replaces the bench's match and bias (bench_lines)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PsrrError(f"no netlist {netlist}")
    if not Path(deck).is_file():
        raise PsrrError(f"no bench deck {deck}")
    files = {"header.spi": header, "cell.spice": netlist.read_text(),
             "bench.spi": lines if lines is not None else bench_lines(corner, replica_table)}
    result = ngspice.run(Path(deck).read_text(), folder, raw=True, files=files, targets=PROBES)
    plot = result.plot("AC Analysis")
    return np.real(plot["frequency"]), {net: plot[f"v({net})"] for net in PROBES}, result.cpu_seconds


def figures(frequency, ripple):
    """PSRR of the worst gate and of each gate type, and the ripple share at the inputs."""
    frequency = np.asarray(frequency, dtype=float)
    headline, detail = {}, {}
    for tag, target in FREQUENCIES.items():
        index = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6, atol=0))
        if index.size != 1:
            raise PsrrError(f"the run holds {index.size} points at {target:g} Hz, one is read")
        supply = complex(ripple["vout"][index[0]])

        rejection = {}
        for gate, rail in GATES.items():
            reference = 0 if rail == "0" else complex(ripple[rail][index[0]])
            rejection[gate] = decibels(supply, complex(ripple[gate][index[0]]) - reference, gate)
        headline[f"psrr_{tag}_db"] = min(rejection.values())
        detail[f"psrr_n_{tag}_db"] = min(rejection[gate] for gate, rail in GATES.items() if rail == "0")
        detail[f"psrr_p_{tag}_db"] = min(rejection[gate] for gate, rail in GATES.items() if rail == "vout")
        detail[f"share_{tag}"] = max(abs(complex(ripple[net][index[0]])) for net in INPUTS) / abs(supply)

    values = headline | detail
    broken = [name for name, value in values.items() if not math.isfinite(value)]
    if broken:
        raise PsrrError(f"no finite value of {', '.join(broken)}")
    return values


def decibels(supply, gate_ripple, gate):
    if not (abs(supply) > 0 and abs(gate_ripple) > 0):
        raise PsrrError(f"the ripple on vout is {abs(supply):g} and on {gate} {abs(gate_ripple):g}, "
                        "so no ratio can be taken")
    return 20 * math.log10(abs(supply) / abs(gate_ripple))


def measure(netlist, folder, header, corner, replica_table=replica.TABLE, lines=None):
    """The figures of the run and its CPU time as cpu_s."""
    frequency, ripple, cpu = simulate(netlist, folder, header, corner, replica_table, lines=lines)
    return figures(frequency, ripple) | {"cpu_s": cpu}


# COMMAND

def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    parser = argparse.ArgumentParser(prog="python -m micawave.bench psrr")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdc", default="2.0")
    parser.add_argument("--netlist", default=str(SCHEMATIC))
    parser.add_argument("--folder", default=None)
    options = parser.parse_args(arguments)

    try:
        environment = settings.signoff_environment()
        if environment is None:
            corner, vdc = options.corner, settings.condition("vdc", options.vdc)
            header = design_header(corner, vdc)
            netlist = Path(options.netlist)
            folder = Path(options.folder) if options.folder else ROOT / "build" / "psrr" / f"{corner}_{vdc:g}v"
        else:
            corner, netlist = environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_NETLIST"])
            vdc = settings.condition("SIGNOFF_VDC", os.environ.get("SIGNOFF_VDC"))
            header = signoff_header(environment["SIGNOFF_HEADER"], vdc)
            folder = Path(environment["SIGNOFF_DIR"]) / "psrr"
        values = measure(netlist, folder, header, corner)
    except (PsrrError, settings.BenchError, ngspice.SpiceError, replica.ReplicaError, match.MatchError,
            OSError) as error:
        print(f"psrr bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
