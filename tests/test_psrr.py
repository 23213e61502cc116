import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from micawave import ngspice, psrr, replica
from micawave.psrr import PsrrError, figures, main, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "rfdc_rect.spice"
STAND_IN = CASES / "rfdc_rect_rc.spice"

# The stand-in at tt behind a replica table of n = 1.3 (NMOS) and 1.5 (PMOS)
CY = 1e-12
RG = 100e3
TOP_OHM = 50.0
INNER_OHM = 25.0
BALUN_OHM = 25.0


@pytest.fixture
def table(tmp_path):
    rows = {corner: replica.row(setting.temp, 1.3, 1.5) for corner, setting in ngspice.CORNERS.items()}
    path = tmp_path / "replica.toml"
    path.write_text(replica.table_text(rows))
    return path


def hand_ripple(frequency, device):
    """Input share and the gate ripple against gnd and against vout, for 1 V on vout."""
    omega = 2 * math.pi * frequency
    lseries = psrr.bench_match()[0]
    source = BALUN_OHM + 1j * omega * lseries
    share = source / (TOP_OHM + INNER_OHM + source)
    # Both gates of a type carry the same ripple, so each sees twice the shared replica resistance.
    path = RG + 2 * replica.row(27, 1.3, 1.5)[f"r_{device}_ohm"]
    coupling = 1j * omega * CY * path / (1 + 1j * omega * CY * path)
    if device == "nmos":
        gate = share * coupling
    else:
        gate = 1 + (share - 1) * coupling
    return abs(share), abs(gate), abs(gate - 1)


def printed_figures(text):
    found = [ngspice.FIGURE_LINE.match(line) for line in text.splitlines()]
    assert all(found), text
    return {match.group(1): float(match.group(2)) for match in found}


def decibels(ripple):
    return -20 * math.log10(ripple)


def phasors(**gates):
    ripple = {"vout": np.array([1.0, 1.0]), "rfp": np.array([0.3, 0.5]), "rfn": np.array([0.2, 0.5])}
    for gate, rail in psrr.GATES.items():
        level = gates.get(gate.split(".")[1], 0.01)
        ripple[gate] = np.array([level, level]) + (ripple["vout"] if rail == "vout" else 0)
    return np.array([1e4, 1e6]), ripple


# FIGURES AGAINST THE HAND CALCULATION

def test_stand_in_against_the_hand_calculation(tmp_path, table):
    header = psrr.design_header("tt", 2.0)
    values = measure(STAND_IN, tmp_path / "run", header, "tt", replica_table=table)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for tag, frequency in psrr.FREQUENCIES.items():
        share, nmos_to_gnd, nmos_to_vout = hand_ripple(frequency, "nmos")
        _, pmos_to_gnd, pmos_to_vout = hand_ripple(frequency, "pmos")
        assert values[f"share_{tag}"] == pytest.approx(share, rel=1e-3)
        assert values[f"psrr_n_{tag}_db"] == pytest.approx(decibels(nmos_to_gnd), abs=0.01)
        assert values[f"psrr_p_{tag}_db"] == pytest.approx(decibels(pmos_to_vout), abs=0.01)
        assert values[f"psrr_{tag}_db"] == pytest.approx(min(decibels(nmos_to_gnd), decibels(pmos_to_vout)), abs=0.01)
        # each gate against the other rail reads at least 3 dB away, so a swapped reference fails above
        assert abs(values[f"psrr_n_{tag}_db"] - decibels(nmos_to_vout)) > 3
        assert abs(values[f"psrr_p_{tag}_db"] - decibels(pmos_to_gnd)) > 3
    # 25 / 100 of the vout ripple reaches the inputs, and the PMOS gate sees 1 - s of it
    assert values["share_10k"] == pytest.approx(0.25, rel=1e-4)
    assert values["psrr_10k_db"] == values["psrr_p_10k_db"]


def test_worst_gate_is_picked_in_either_order():
    for worse, better in (("gn1", "gn2"), ("gn2", "gn1"), ("gp1", "gp2"), ("gp2", "gp1")):
        values = figures(*phasors(**{worse: 0.02, better: 0.01}))
        kind = "n" if worse.startswith("gn") else "p"
        assert values[f"psrr_{kind}_10k_db"] == pytest.approx(decibels(0.02))
        assert values["psrr_10k_db"] == pytest.approx(decibels(0.02))
    nmos_worse = figures(*phasors(gn1=0.05, gp1=0.02))
    pmos_worse = figures(*phasors(gn1=0.02, gp1=0.05))
    assert nmos_worse["psrr_10k_db"] == pytest.approx(decibels(0.05)) == nmos_worse["psrr_n_10k_db"]
    assert pmos_worse["psrr_10k_db"] == pytest.approx(decibels(0.05)) == pmos_worse["psrr_p_10k_db"]

    frequency, ripple = phasors()
    assert figures(frequency, ripple)["share_10k"] == pytest.approx(0.3)
    ripple["rfp"], ripple["rfn"] = ripple["rfn"], ripple["rfp"]
    assert figures(frequency, ripple)["share_10k"] == pytest.approx(0.3)


def test_gates_are_read_against_their_own_rails():
    # Gates a thousandth off the rail that their bias follows read 60 dB, and near 0 dB against the other.
    frequency, ripple = phasors()
    for gate, rail in psrr.GATES.items():
        ripple[gate] = ripple["vout"] * (1.001 if rail == "vout" else 0.001)
    values = figures(frequency, ripple)
    assert values["psrr_n_10k_db"] == pytest.approx(60.0)
    assert values["psrr_p_10k_db"] == pytest.approx(60.0)


def test_missing_frequency_and_silent_gate_fail():
    frequency, ripple = phasors()
    with pytest.raises(PsrrError, match="0 points at 1e\\+06 Hz"):
        figures(np.array([1e4, 2e6]), ripple)
    ripple["xdut.gn2"] = np.array([0.0, 0.0])
    with pytest.raises(PsrrError, match="no ratio"):
        figures(frequency, ripple)
    ripple["xdut.gn2"] = np.array([np.nan, np.nan])
    with pytest.raises(PsrrError, match="no ratio"):
        figures(frequency, ripple)


# COMMAND

@pytest.mark.parametrize("netlist, message", [
    (None, "no netlist"),
    (CASES / "rfdc_rect_garbled.spice", "ngspice"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, capsys, monkeypatch, netlist, message):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    netlist = netlist or tmp_path / "absent.spice"
    status = main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")])
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
    assert message in output.err


def test_truncated_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    netlist = tmp_path / "truncated.spice"
    netlist.write_text(STAND_IN.read_text().split("Rgn1")[0])
    assert main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "has no .ends" in output.err


def test_netlist_without_a_gate_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(STAND_IN.read_text().replace("gp2", "gpb"))
    assert main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no net xdut.gp2" in output.err


def signoff_run(tmp_path, monkeypatch, header_lines, vdc="2.0"):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(header_lines) + "\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(STAND_IN))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_VDC", vdc)
    return main([])


def test_signoff_mode_reads_the_header_and_adds_no_corner(tmp_path, capsys, monkeypatch):
    lines = ngspice.corner_lines("ss_cold") + [".param vdd=3.3", ".param vdc=2.0"]
    assert signoff_run(tmp_path, monkeypatch, lines) == 0
    printed = printed_figures(capsys.readouterr().out)
    run = tmp_path / "psrr"
    assert ".lib" not in ((run / "deck.sp").read_text() + (run / "bench.spi").read_text()).lower()
    assert (run / "header.spi").read_text() == (tmp_path / "header.spice").read_text()
    design = measure(STAND_IN, tmp_path / "design", psrr.design_header("ss_cold", 2.0), "ss_cold")
    del printed["cpu_s"], design["cpu_s"]
    assert printed == pytest.approx(design, rel=1e-5)


@pytest.mark.parametrize("lines, vdc, message", [
    (ngspice.corner_lines("ss_cold"), "2.0", "sets no vdc"),
    (ngspice.corner_lines("ss_cold") + [".param vdc=3.3"], "2.0", "SIGNOFF_VDC is 2"),
    (ngspice.corner_lines("ss_cold") + [".param vdc=2.0"], "two", "must be a number"),
])
def test_signoff_header_that_disagrees_fails(tmp_path, capsys, monkeypatch, lines, vdc, message):
    assert signoff_run(tmp_path, monkeypatch, lines, vdc) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


# REAL CELL

def test_schematic_runs_at_ss_cold(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert NETLIST.is_file(), "make netlist writes build/netlist/rfdc_rect.spice"
    status = main(["--corner", "ss_cold", "--vdc", "1.2", "--netlist", str(NETLIST), "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert list(printed_figures(output))[:2] == ["psrr_10k_db", "psrr_1m_db"]


def test_psrr_bench_imports_no_rf_bench():
    # the benches form one line of imports: settings, then psrr, then bench
    probe = "import sys, micawave.psrr; print('micawave.bench' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "False"
