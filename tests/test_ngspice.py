import math
import os
import shutil

import numpy as np
import pytest

from micawave import ngspice
from micawave.ngspice import SpiceError, check_targets, corner_lines, nets, read_raw, run, run_many

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def deck(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# CORNERS AND KIT

def test_corner_lines_name_the_kit_libraries():
    lines = corner_lines("ss_cold")
    assert lines == [".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                     ".temp -40"]
    assert corner_lines("ff_hot")[1:3] == [".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_bcs"]


def test_unknown_corner_fails():
    with pytest.raises(SpiceError, match="unknown corner 'hot'"):
        corner_lines("hot")


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(SpiceError, match="the kit nokit has no ngspice .spiceinit"):
        run(deck("rc_step.sp"), tmp_path, kit="nokit")


# RUNS AND RAW FILES

def test_rc_step_against_the_hand_calculation(tmp_path):
    result = run(deck("rc_step.sp"), tmp_path)
    plot = result.plot()
    time, charge = plot["time"], plot["v(b)"]
    # 1 - exp(-t / RC) with RC = 1 us, read at one time constant
    at_tau = np.interp(1e-6, time, charge)
    print(f"v_at_tau = {at_tau:.5f}")
    assert at_tau == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert result.cpu_seconds > 0
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


def test_ascii_raw_file_reads_as_the_binary_one(tmp_path):
    binary = run(deck("rc_step.sp"), tmp_path / "binary").plot()
    ascii_deck = deck("rc_step.sp").replace(".end", ".options filetype=ascii\n.end")
    ascii = run(ascii_deck, tmp_path / "ascii").plot()
    assert b"Values:" in (tmp_path / "ascii" / "out.raw").read_bytes()
    assert np.allclose(ascii["v(b)"], binary["v(b)"], rtol=1e-12, atol=1e-15)


def test_truncated_raw_file_fails(tmp_path):
    run(deck("rc_step.sp"), tmp_path)
    raw = tmp_path / "out.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[:-100])
    with pytest.raises(SpiceError, match="truncated"):
        read_raw(raw)


def test_garbled_and_missing_raw_files_fail(tmp_path):
    raw = tmp_path / "out.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(SpiceError, match="no variable or point count"):
        read_raw(raw)
    raw.write_bytes(b"\x00\x17garbage")
    with pytest.raises(SpiceError, match="header ends before its data"):
        read_raw(raw)
    with pytest.raises(SpiceError, match="no raw file"):
        read_raw(tmp_path / "absent.raw")


def test_missing_vector_fails(tmp_path):
    plot = run(deck("rc_step.sp"), tmp_path).plot()
    with pytest.raises(SpiceError, match="has no vector v\\(c\\)"):
        plot["v(c)"]


def test_error_line_fails_with_the_line(tmp_path):
    broken = deck("rc_step.sp").replace("R1 a b 1k", "X1 a b missing_cell")
    with pytest.raises(SpiceError, match="ngspice said: .*missing_cell"):
        run(broken, tmp_path)


def test_failed_measure_fails_and_a_good_one_is_read(tmp_path):
    with pytest.raises(SpiceError, match="t_twice"):
        run(deck("rc_measure_fails.sp"), tmp_path / "failing", raw=False)
    good = deck("rc_measure_fails.sp").replace(".meas tran t_twice when v(b)=2 cross=1\n", "")
    result = run(good, tmp_path / "good", raw=False)
    # RC ln 2 = 693 ns
    assert result.figures["t_half"] == pytest.approx(1e-6 * math.log(2), rel=0.02)


def test_ic_on_a_missing_net_stops_before_the_run(tmp_path):
    with pytest.raises(SpiceError, match="no net c in the netlist"):
        run(deck("rc_step.sp"), tmp_path, targets=["b", "c"])
    assert not (tmp_path / "ngspice.log").exists()


def test_runs_cannot_share_a_folder(tmp_path):
    job = {"deck": deck("rc_step.sp"), "folder": tmp_path / "one"}
    with pytest.raises(SpiceError, match="share one run folder"):
        run_many([job, dict(job)])


def test_runs_side_by_side_keep_their_own_results(tmp_path):
    jobs = [{"deck": deck("rc_step.sp").replace("1n\n", f"{value}n\n", 1), "folder": tmp_path / f"c{value}"}
            for value in (1, 2)]
    first, second = run_many(jobs, count=2)
    # a slower RC charges less at 1 us: 1 - exp(-1/2)
    assert np.interp(1e-6, second.plot()["time"], second.plot()["v(b)"]) == pytest.approx(
        1 - math.exp(-0.5), abs=2e-3)
    assert np.interp(1e-6, first.plot()["time"], first.plot()["v(b)"]) == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert ngspice.workers() >= 1


# NETS

def test_nets_of_a_bench_with_its_cell(tmp_path):
    shutil.copy(os.path.join(CASES, "nets_bench.sp"), tmp_path)
    shutil.copy(os.path.join(CASES, "rfdc_rect.spice"), tmp_path)
    found = nets(tmp_path / "nets_bench.sp")
    assert {"rfp", "rfn", "vout", "vbn", "vbp", "0"} <= found
    assert {"xdut.xp", "xdut.xn", "xdut.gn1", "xdut.gn2", "xdut.gp1", "xdut.gp2"} <= found
    assert "inside" not in found
    check_targets(tmp_path / "nets_bench.sp", ["vout", "xdut.gp1", "XDUT.XP"])
    with pytest.raises(SpiceError, match="no net xdut.gp3 in the netlist"):
        check_targets(tmp_path / "nets_bench.sp", ["vout", "xdut.gp3"])


def test_missing_include_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "nets_bench.sp"), tmp_path)
    with pytest.raises(SpiceError, match="rfdc_rect.spice, which does not exist"):
        nets(tmp_path / "nets_bench.sp")


def test_unclosed_subcircuit_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "nets_bench.sp"), tmp_path)
    text = open(os.path.join(CASES, "rfdc_rect.spice")).read().replace(".ends", "")
    (tmp_path / "rfdc_rect.spice").write_text(text)
    with pytest.raises(SpiceError, match="has no .ends"):
        nets(tmp_path / "nets_bench.sp")


def test_measure_with_a_raw_file_fails(tmp_path):
    # ngspice skips .meas in batch mode when it writes a raw file, and says so
    with pytest.raises(SpiceError, match="No .measure possible"):
        run(deck("rc_measure_fails.sp"), tmp_path)


def test_nets_of_the_switch_that_releases_a_held_vout(tmp_path):
    shutil.copy(os.path.join(CASES, "rfdc_rect.spice"), tmp_path)
    text = open(os.path.join(CASES, "nets_bench.sp")).read().replace(
        "\n.end\n", "\nVhold held 0 dc 2.5\nShold held vout hold_control 0 hold_switch\n"
                      "Vhold_control hold_control 0 pwl(0 1 1e-9 1 1.1e-9 0)\n"
                      ".model hold_switch sw vt=0.5 vh=0 ron=1e-3 roff=1e13\n.end\n")
    (tmp_path / "nets_bench.sp").write_text(text)
    found = nets(tmp_path / "nets_bench.sp")
    assert {"held", "hold_control", "vout"} <= found
    assert "hold_switch" not in found
