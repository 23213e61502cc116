#!/usr/bin/env python3
import argparse
import math
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from micawave import ngspice  # noqa: E402

DECK = Path(__file__).with_name("unbiased_m10dbm.sp")
BUILD = ROOT / "build" / "study"

FREQ = 900e6
OMEGA = 2 * math.pi * FREQ
POWER_DBM = -10.0
R_SOURCE = 50.0
POWER_W = 1e-3 * 10 ** (POWER_DBM / 10)
V_OPEN = math.sqrt(8 * R_SOURCE * POWER_W)

WINDOW_CYCLES = 300
SETTLE_CYCLES = 3000
SETTLE_LIMIT = 1e-3
SETTLE_TRIES = 3
ZIN_TOLERANCE = 0.02
MATCH_ITERATIONS = 8


# LOW-PASS L-SECTION

def synthesise(zin):
    admittance = 1 / zin
    r_parallel = 1 / admittance.real
    if r_parallel <= R_SOURCE:
        raise ValueError(f"parallel input resistance {r_parallel:.1f} Ohm is below the source")
    q = math.sqrt(r_parallel / R_SOURCE - 1)
    b_shunt = q / r_parallel - admittance.imag
    match = {"series_l_leg": R_SOURCE * q / OMEGA / 2}
    if b_shunt >= 0:
        match["shunt_c"] = b_shunt / OMEGA
    else:
        match["shunt_l"] = -1 / (OMEGA * b_shunt)
    return match


def source_view(match, zin):
    z_shunt = 1 / (1j * OMEGA * match["shunt_c"]) if "shunt_c" in match else 1j * OMEGA * match["shunt_l"]
    z_core = 1 / (1 / z_shunt + 1 / zin)
    return z_core + 2j * OMEGA * match["series_l_leg"]


def match_subckt(match):
    lines = [".subckt match ap an mp mn",
             f"Lsp ap mp {match['series_l_leg']:.6e}",
             f"Lsn an mn {match['series_l_leg']:.6e}"]
    if "shunt_c" in match:
        lines.append(f"Csh mp mn {match['shunt_c']:.6e}")
    else:
        lines.append(f"Lsh mp mn {match['shunt_l']:.6e}")
    lines.append(".ends")
    return "\n".join(lines)


def describe(match):
    text = f"series L {match['series_l_leg'] * 1e9:.3f} nH per leg"
    if "shunt_c" in match:
        return text + f", shunt C {match['shunt_c'] * 1e15:.2f} fF across rfp/rfn"
    return text + f", shunt L {match['shunt_l'] * 1e9:.3f} nH across rfp/rfn"


# ONE RUN

def run(name, corner, match, vstart, cycles):
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    period = 1 / FREQ
    setup = ngspice.corner_lines(corner) + [
        ".include ../../netlist/rfdc_rect.spice",
        f".param freq={FREQ:g} vhalf={V_OPEN / 2:.9g} ncyc={cycles}",
        ".csparam freq={freq}",
        ".csparam ncycles={ncyc}",
        match_subckt(match),
        # At -40 C the operating point fails with only vout set, because xp and xn sit
        # between two off devices. They start at vout/2, near their settled mean.
        f".ic v(vout)={vstart:.6f} v(xdut.xp)={vstart / 2:.6f} v(xdut.xn)={vstart / 2:.6f}",
        f".tran {period / 100:.6e} {{ncyc/freq}} {{(ncyc-200)/freq}} {period / 100:.6e}",
    ]
    result = ngspice.run(DECK.read_text(), folder, raw=False, files={"setup.spi": "\n".join(setup) + "\n"},
                         targets=["vout", "xdut.xp", "xdut.xn"])
    if "stepping failed" in result.output:
        raise RuntimeError(f"{name}: no initial operating point, see {folder / 'ngspice.log'}")
    figures = dict(result.figures)
    if "vd_re" not in figures:
        raise RuntimeError(f"{name}: ngspice gave no figures, see {folder / 'ngspice.log'}")
    figures["zin"] = complex(figures["vd_re"], figures["vd_im"]) / complex(figures["id_re"], figures["id_im"])
    figures["run"] = name
    return figures


# SETTLED OPERATING POINT

def settle(tag, corner, match, vguess):
    # Two short windows give the vout where the cycle-mean storage current is zero.
    low = run(f"{tag}_w1", corner, match, vguess, WINDOW_CYCLES)
    high = run(f"{tag}_w2", corner, match, vguess + 0.1, WINDOW_CYCLES)
    slope = (high["icap_a"] - low["icap_a"]) / (high["vout_last100_v"] - low["vout_last100_v"])
    vstart = low["vout_last100_v"] - low["icap_a"] / slope
    vstart = min(max(vstart, 0.05), 3.3)

    for attempt in range(1, SETTLE_TRIES + 1):
        figures = run(f"{tag}_s{attempt}", corner, match, vstart, SETTLE_CYCLES)
        figures["settled"] = abs(figures["vout_change"]) < SETTLE_LIMIT
        if figures["settled"]:
            break
        vstart = figures["vout_last100_v"]
    return figures


def report(label, figures, match):
    zin = figures["zin"]
    z_source = source_view(match, zin)
    gamma = (z_source - R_SOURCE) / (z_source + R_SOURCE)
    print(f"{label}_run = build/study/{figures['run']}")
    print(f"{label}_ncycles = {figures['ncycles']:.0f}")
    print(f"{label}_vout_last100_v = {figures['vout_last100_v']:.5f}")
    print(f"{label}_vout_prev100_v = {figures['vout_prev100_v']:.5f}")
    print(f"{label}_vout_change = {figures['vout_change']:.2e}")
    print(f"{label}_settled = {figures['settled']}")
    print(f"{label}_zin_re_ohm = {zin.real:.2f}")
    print(f"{label}_zin_im_ohm = {zin.imag:.2f}")
    print(f"{label}_zsource_re_ohm = {z_source.real:.2f}")
    print(f"{label}_zsource_im_ohm = {z_source.imag:.2f}")
    print(f"{label}_mismatch_factor = {1 - abs(gamma) ** 2:.4f}")
    print(f"{label}_pin_uw = {figures['pin_w'] * 1e6:.2f}")
    print(f"{label}_pdelivered_ratio = {figures['pin_w'] / POWER_W:.4f}")
    print(f"{label}_pload_uw = {figures['pload_w'] * 1e6:.3f}")
    sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vguess", type=float, default=1.0)
    arguments = parser.parse_args()

    print(f"p_avail_uw = {POWER_W * 1e6:.2f}")
    print(f"v_open_v = {V_OPEN:.4f}")

    # MATCH AT TT
    # A direct 50 Ohm drive with no match gives the first Zin estimate.
    zin = run("tt_nomatch", "tt", {"series_l_leg": 1e-15, "shunt_c": 1e-18}, 0.1, 400)["zin"]
    print(f"iter0_zin_ohm = {zin.real:.2f} {zin.imag:+.2f}j")
    vguess = arguments.vguess
    converged = False
    for iteration in range(1, MATCH_ITERATIONS + 1):
        match = synthesise(zin)
        figures = settle(f"tt_it{iteration}", "tt", match, vguess)
        new_zin = figures["zin"]
        change = abs(new_zin - zin) / abs(zin)
        print(f"iter{iteration}_match = {describe(match)}")
        print(f"iter{iteration}_zin_ohm = {new_zin.real:.2f} {new_zin.imag:+.2f}j")
        print(f"iter{iteration}_zin_change = {change:.4f}")
        print(f"iter{iteration}_vout_v = {figures['vout_last100_v']:.5f}")
        sys.stdout.flush()
        vguess = figures["vout_last100_v"]
        if change < ZIN_TOLERANCE and figures["settled"]:
            converged = True
            break
        zin = new_zin
    print(f"match_converged = {converged}")
    print(f"match = {describe(match)}")
    report("tt", figures, match)

    # SS_COLD WITH THE TT MATCH
    cold = settle("ss_cold", "ss_cold", match, vguess)
    report("ss_cold", cold, match)

    # START FROM ZERO AT SS_COLD
    start = run("ss_cold_from0", "ss_cold", match, 0.0, WINDOW_CYCLES)
    print(f"from0_ncycles = {start['ncycles']:.0f}")
    print(f"from0_vout_cycles_101_200_v = {start['vout_prev100_v']:.4f}")
    print(f"from0_vout_cycles_201_300_v = {start['vout_last100_v']:.4f}")
    print(f"from0_icap_ua = {start['icap_a'] * 1e6:.3f}")


if __name__ == "__main__":
    main()
