import os
import subprocess
from pathlib import Path

import pytest

from micawave import cli, schematic, search

ROOT = Path(__file__).resolve().parents[1]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def netlist(sch, folder):
    """The netlist that xschem writes from a schematic, as the Makefile runs it."""
    (Path(os.environ["HOME"]) / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
                    "set top_is_subckt 1; set undo_type memory", "-o", str(folder), "-N", "out.spice", str(sch)],
                   cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    path = folder / "out.spice"
    assert path.is_file() and path.stat().st_size > 0, f"xschem wrote no netlist of {sch}"
    return path.read_text().splitlines()


def typed_out(design, folder):
    sch = folder / "rfdc_rect.sch"
    (folder / "rfdc_rect.sym").write_text((ROOT / "xschem" / "rfdc_rect.sym").read_text())
    search.apply(design, sch, generator="a test")
    return sch


def test_xschem_netlists_the_typed_out_devices_of_the_accepted_design(tmp_path):
    design = search.read_sizes(ROOT / "benches" / "search.toml")
    lines = netlist(typed_out(design, tmp_path), tmp_path)
    devices = [line for line in lines if line.startswith("XM")]
    assert devices == schematic.device_lines(design)
    assert len(devices) == 2 * 1 + 2 * 25
    assert "XMp1_25 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1" in devices
    assert "XCyn1 gn1 rfn cap_cmim w=2.47e-6 l=2.47e-6 m=1" in lines
    assert "XRgp2 vbp gp2 gnd rhigh w=0.5e-6 l=50.12e-6 m=1 b=0" in lines


def test_the_typed_out_schematic_reads_back_as_its_design(tmp_path):
    design = search.read_sizes(ROOT / "benches" / "search.toml")
    path = tmp_path / "rfdc_rect.spice"
    path.write_text("\n".join(netlist(typed_out(design, tmp_path), tmp_path)) + "\n")
    found = search.design_of(path, design.level_n_v, design.level_p_v, design.current_n_a)
    assert (found.nmos_units, found.pmos_units) == (1, 25)
    assert (found.nmos_finger_m, found.pmos_finger_m) == (2.5e-6, 5e-6)
    assert (found.cx_side_m, found.cy_n_side_m, found.rg_p_length_m) == pytest.approx(
        (design.cx_side_m, design.cy_n_side_m, design.rg_p_length_m))


def test_the_committed_schematic_is_what_its_command_types_out(tmp_path):
    command = schematic.generator_of()
    assert command.startswith("micawave apply --sizes ")
    sizes = command.removeprefix("micawave apply --sizes ")
    written = tmp_path / "rfdc_rect.sch"
    assert cli.main(["apply", "--sizes", str(ROOT / sizes), "--schematic", str(written)]) == 0
    assert written.read_text() == schematic.SCHEMATIC.read_text()


def test_apply_refuses_a_missing_folder_and_a_garbled_sizes_file(tmp_path, capsys):
    design = search.read_sizes(ROOT / "benches" / "first_cut.toml")
    with pytest.raises(search.SearchError, match="no folder"):
        search.apply(design, tmp_path / "missing" / "rfdc_rect.sch")
    garbled = tmp_path / "sizes.toml"
    garbled.write_text((ROOT / "benches" / "first_cut.toml").read_text().replace("pmos_units = 2", "pmos_units = 0"))
    assert cli.main(["apply", "--sizes", str(garbled), "--schematic", str(tmp_path / "rfdc_rect.sch")]) == 1
    assert "pmos_units = 0 is not a whole number" in capsys.readouterr().err
    assert not (tmp_path / "rfdc_rect.sch").exists()


def test_a_schematic_that_names_no_command_fails(tmp_path):
    path = tmp_path / "rfdc_rect.sch"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    with pytest.raises(schematic.SchematicError, match="does not name the command"):
        schematic.generator_of(path)
    with pytest.raises(schematic.SchematicError, match="no schematic"):
        schematic.generator_of(tmp_path / "missing.sch")
