import os
import re

import pytest

from klayout_runs import klayout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    result = klayout(os.path.join(CASES, "mirror_cases.py"), folder, folder=folder)
    assert result.returncode == 0, result.stderr
    return folder


def check(gds, tmp_path):
    return klayout(os.path.join(ROOT, "layout", "symmetry.py"), tmp_path, gds=gds)


def test_symmetric_case_passes(cases, tmp_path):
    result = check(cases / "symmetric.gds", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["asymmetric_metal1_um2"] == 0


def test_metal1_just_off_fails(cases, tmp_path):
    result = check(cases / "metal1_off_by_5nm.gds", tmp_path)
    assert result.returncode == 1
    assert "not mirror-symmetric about x = 0 on Metal1" in result.stdout
    # 5 nm by 0.5 um on the right end, and its mirror on the left
    assert figures(result.stdout)["asymmetric_metal1_um2"] == pytest.approx(2 * 0.005 * 0.5)


def test_routing_layer_is_reported_only(cases, tmp_path):
    result = check(cases / "routing_only.gds", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    # 2.5 x 0.6 box against its mirror: 1.5 um of the 2.5 um length are on one side only, on each side
    assert figures(result.stdout)["asymmetric_metal4_um2"] == pytest.approx(2 * 1.5 * 0.6)


def test_layout_without_devices_fails(cases, tmp_path):
    result = check(cases / "no_activ.gds", tmp_path)
    assert result.returncode == 1
    assert "has no Activ or Metal1" in result.stderr


def test_missing_layout_fails(tmp_path):
    result = check(tmp_path / "nothing.gds", tmp_path)
    assert result.returncode == 1
    assert "no layout at" in result.stderr


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no stream file\n" * 8)
    result = check(garbled, tmp_path)
    assert result.returncode != 0
    assert "asymmetric_" not in result.stdout


def test_rfdc_rect_is_mirror_symmetric(tmp_path):
    gds = tmp_path / "rfdc_rect.gds"
    drawn = klayout(os.path.join(ROOT, "layout", "rfdc_rect.py"), tmp_path,
                    netlist=os.path.join(CASES, "rfdc_rect.spice"), gds=gds)
    assert drawn.returncode == 0, drawn.stderr
    result = check(gds, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    # Counted on the first cut: the 4 NMOS and 4 PMOS units put one Via3 cut on a drain bus and one on a gate
    # bus each, and the mirror of every cut falls on the other bus of the pair, so all 16 cuts differ, at
    # their own place and at their mirror: 32 cuts of 0.19 um.
    assert figures(result.stdout)["asymmetric_via3_um2"] == pytest.approx(32 * 0.19 ** 2)
