import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from micawave import bench, match, network, steady
from micawave.harmonics import dbm_to_watt

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "build" / "netlist" / "rfdc_rect.spice"
FREQUENCY = 900e6


def command(arguments, tmp_path, path=None):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, "-m", "micawave.bench"] + arguments, cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(text):
    return [line.split("=")[0].strip() for line in text.splitlines() if "=" in line]


# SOURCE POWER

def test_matched_load_receives_the_available_power(tmp_path):
    # The stand-in cell is 1626 Ohm in series with 66.2 fF. Behind the L-section synthesised for it,
    # the balun source sees 50 Ohm and delivers the available power, here 1 mW.
    load = 1626 + 1 / (2j * math.pi * FREQUENCY * 66.2e-15)
    section = network.l_section(load, FREQUENCY)
    rf = bench.RfBench(netlist=CASES / "rfdc_rect_load.spice", folder=tmp_path, power_dbm=0.0,
                       lseries=section.lseries, cshunt=section.cshunt)
    waves = rf.simulate([steady.Job("run", {"vout": 1.0}, 300)])[0]
    time = np.asarray(waves.time)
    first, count = steady.whole_cycles(time, rf.period)
    voltage = steady.cycle_components(time, waves.values["rfp"] - waves.values["rfn"], rf.period,
                                      first + count - 50, 50)[1][:, 0]
    current = steady.cycle_components(time, (waves.values["i(vip)"] - waves.values["i(vin)"]) / 2, rf.period,
                                      first + count - 50, 50)[1][:, 0]
    delivered = float(np.mean(0.5 * (voltage * np.conj(current)).real))
    print(f"delivered_w = {delivered:.6e}")
    assert delivered == pytest.approx(dbm_to_watt(0.0), rel=1e-3)

    figures = rf.figures(waves, 50)
    assert complex(figures["zin_re_ohm"], figures["zin_im_ohm"]) == pytest.approx(load, rel=1e-3)


# RUNS THAT MUST FAIL

def test_command_without_its_netlist_fails(tmp_path):
    result = command(["rf", "--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path)], tmp_path)
    assert result.returncode != 0
    assert "no netlist" in result.stderr
    assert "pce_pct" not in printed(result.stdout)


def test_command_on_a_netlist_without_its_inner_nets_fails(tmp_path):
    # C1: a layout that does not label the gates leaves no net for the check to read
    netlist = tmp_path / "unlabelled.spice"
    netlist.write_text((CASES / "rfdc_rect.spice").read_text().replace("gp1", "net_4_33_35_74"))
    result = command(["rf", "--netlist", str(netlist), "--folder", str(tmp_path / "runs")], tmp_path)
    assert result.returncode != 0
    assert "no net xdut.gp1 in the netlist" in result.stderr
    assert not list((tmp_path / "runs").rglob("ngspice.log"))


def test_command_on_a_garbled_raw_file_fails(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    script = fake / "ngspice"
    script.write_text("#!/bin/sh\nprintf 'Title: garbled\\nNo. Variables: x\\n' > out.raw\nexit 0\n")
    script.chmod(0o755)
    result = command(["rf", "--netlist", str(CASES / "rfdc_rect.spice"), "--folder", str(tmp_path / "runs")],
                     tmp_path, path=fake)
    assert result.returncode != 0
    assert "raw" in result.stderr
    assert "pce_pct" not in printed(result.stdout)


def test_unsettled_run_fails_and_gives_no_figure(tmp_path):
    section = match.lookup(match.read(bench.MATCH), 0.0, 10e3, FREQUENCY).section
    rf = bench.RfBench(netlist=SCHEMATIC, folder=tmp_path, lseries=section.lseries, cshunt=section.cshunt)
    with pytest.raises(steady.SteadyStateError, match="not settled after 0 restarts"):
        bench.measure(rf, final_cycles=16, hold_cycles=4, restarts=0)


def test_signoff_environment_needs_every_variable(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER"):
        bench.signoff_environment()


@pytest.mark.parametrize("value", ["", "0 dBm", "nan"])
def test_garbled_condition_fails(value):
    with pytest.raises(bench.BenchError, match="pav_dbm"):
        bench.condition("pav_dbm", value)


def test_operating_point_without_a_match_fails(tmp_path):
    result = command(["rf", "--pav-dbm", "7", "--folder", str(tmp_path)], tmp_path)
    assert result.returncode != 0
    assert "7 dBm" in result.stderr


# HELD STARTS

def test_held_window_and_released_final_run_in_the_deck(tmp_path):
    rf = bench.RfBench(netlist=SCHEMATIC, folder=tmp_path, **bench.TEST_MATCH)
    held = rf.setup({"vout": 2.5, "xdut.gn1": 0.4}, 25, hold=2.5)
    assert "Vhold vout 0 dc 2.5\n" in held and "i(vhold)" in held and "Shold" not in held
    released = rf.setup({"vout": 2.5, "xdut.xp": 1.3}, 200, hold=2.5, release=20)
    # the switch opens one step after 20 periods of 900 MHz
    assert "Shold held vout hold_control 0 hold_switch" in released
    assert f"pwl(0 1 {20 / 900e6:.12g} 1 {20 / 900e6 + 1 / 900e6 / 200:.12g} 0)" in released
    assert "v(xdut.xp)=1.3 " in released and "v(xdut.xn)=1.25 " in released
    free = rf.setup({"vout": 2.5}, 200)
    assert "Vhold" not in free and "i(vhold)" not in free
