import os
import re
import shutil
import subprocess

import pytest

from netlist_reader import NetlistError, parse_value, read_subckt
from rfdc_rect_sizes import LayoutError, sizes_from

from micawave import search

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
GOOD = os.path.join(CASES, "rfdc_rect.spice")


def variant(tmp_path, old, new):
    text = open(GOOD).read()
    assert re.search(old, text, re.MULTILINE), old
    path = tmp_path / "rfdc_rect.spice"
    path.write_text(re.sub(old, new, text, flags=re.MULTILINE))
    return str(path)


# GOOD NETLIST


def test_good_netlist_gives_every_instance():
    subckt = read_subckt(GOOD, "rfdc_rect")
    assert subckt.ports == ["rfp", "rfn", "vout", "gnd", "vbn", "vbp"]
    assert len(subckt.devices) == 18
    mn1 = subckt.devices["xmn1_2"]
    assert mn1.model == "sg13_hv_nmos"
    assert mn1.nodes == ["xp", "gn1", "gnd", "gnd"]
    assert mn1.params["w"] == pytest.approx(5e-6)
    assert mn1.params["l"] == pytest.approx(0.45e-6)
    assert mn1.params["ng"] == 2


def test_good_netlist_sizes():
    sizes = sizes_from(GOOD)
    assert sizes["nmos"] == (2, 2.5, 0.45)
    assert sizes["pmos"] == (2, 5.0, 0.45)
    assert sizes["cx"] == (4, 18.2, 18.2)
    assert sizes["cyn"] == sizes["cyp"] == (1, 18.2, 18.2)
    assert sizes["rgn"] == sizes["rgp"] == (68.0, 0.5)


def test_design_written_in_the_schematic_form_reads_back(tmp_path):
    design = search.read_sizes(os.path.join(ROOT, "benches", "search.toml"))
    path = search.write_netlist(design, GOOD, tmp_path / "rfdc_rect.spice")
    sizes = sizes_from(str(path))
    assert sizes["nmos"] == (1, 2.5, 0.45)
    assert sizes["pmos"] == (25, 5.0, 0.45)
    assert sizes["cx"] == (4, 9.97, 9.97)
    assert sizes["cyn"] == (1, 2.47, 2.47)
    assert sizes["cyp"] == (1, 6.83, 6.83)
    assert sizes["rgn"] == pytest.approx((26.08, 0.5))
    assert sizes["rgp"] == pytest.approx((50.12, 0.5))


@pytest.mark.parametrize("text, value", [("20u", 20e-6), ("0.45u", 0.45e-6), ("18.2e-6", 18.2e-6), ("1meg", 1e6),
                                         ("2p", 2e-12), ("1k", 1e3), ("4", 4.0), ("5fF", 5e-15)])
def test_spice_numbers(text, value):
    assert parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1o0u", "--2"])
def test_spice_numbers_refused(text):
    with pytest.raises(ValueError):
        parse_value(text)


# BAD NETLISTS


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="cannot read netlist .*nothing.spice"):
        read_subckt(str(tmp_path / "nothing.spice"), "rfdc_rect")


def test_garbled_line():
    with pytest.raises(NetlistError, match=r"line 18: garbled parameter 'l=' in XMn1_1"):
        read_subckt(os.path.join(CASES, "rfdc_rect_garbled.spice"), "rfdc_rect")


def test_unknown_device():
    with pytest.raises(NetlistError, match=r"line 21: XMn2_2 uses model 'nokit_nmos', which the generator does not draw"):
        read_subckt(os.path.join(CASES, "rfdc_rect_unknown_device.spice"), "rfdc_rect")


@pytest.mark.parametrize("old, new, message", [
    (r"^XMn1_1 xp gn1 gnd gnd", "XMn1_1 xp gn1 gnd", "XMn1_1 .* has 3 nodes, expected 4"),
    (r"^XMn1_1 (.*) w=5u", r"XMn1_1 \1 w=1x0u", "parameter w of XMn1_1 is not a number"),
    (r"^XMn1_1 (.*) ng=2 m=1$", r"XMn1_1 \1 m=1", "XMn1_1 .* lacks ng"),
    (r"^\.ends$", "", "subcircuit rfdc_rect has no .ends"),
    (r"^\.subckt rfdc_rect", ".subckt other", "has no subcircuit rfdc_rect"),
    (r"^(XMp2_1 .*)$", r"\1\n\1", "instance XMp2_1 appears twice"),
    (r"^XCxp ", "RCxp ", "RCxp is not a subcircuit instance of the kit"),
])
def test_broken_lines(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=message):
        read_subckt(variant(tmp_path, old, new), "rfdc_rect")


# THE SCHEMATIC'S FORM


@pytest.mark.parametrize("old, new, message", [
    (r"^XMp1_1 (.*) w=10u l=0.45u ng=2", r"XMp1 \1 w=20u l=0.45u ng=4", "XMp1 is not in the schematic's form"),
    (r"^(XMp1_[12] .*) w=10u l=0.45u ng=2", r"\1 w=5u l=0.45u ng=1", "XMp1_1: ng = 1, the schematic's form is "
                                                                    "instances of 2 fingers"),
    (r"^(XMp1_1 .*) m=1$", r"\1 m=2", "XMp1_1: m = 2, the schematic's form repeats the instance"),
])
def test_another_form_fails(tmp_path, old, new, message):
    with pytest.raises(LayoutError, match=message):
        sizes_from(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    (r"^XMn1_2 ", "XMn1_3 ", "XMn1 instances are numbered 1, 3, not 1 to 2"),
    (r"^XMn1_1 ", "XMn1_0 ", "XMn1_0 is not in the schematic's form"),
    (r"^XMn1_1 ", "XMn1_01 ", "XMn1_01 is not in the schematic's form"),
    (r"^(XMn1_1 .*) ng=2", r"\1 ng=2.5", "XMn1_1: ng = 2.5"),
    (r"^(XMn1_1 .*) ng=2", r"\1 ng=two", "parameter ng of XMn1_1 is not a number"),
])
def test_garbled_count_fails(tmp_path, old, new, message):
    with pytest.raises((LayoutError, NetlistError), match=message):
        sizes_from(variant(tmp_path, old, new))


@pytest.mark.parametrize("extra, message", [
    ("XMn1_3 xp gn1 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=1",
     r"XMn1 and XMn2 differ in size \(3 units of 2 x 2.5 um and 2 units of 2 x 2.5 um\)"),
    ("XMn2_3 xn gn2 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=1",
     r"XMn1 and XMn2 differ in size \(2 units of 2 x 2.5 um and 3 units of 2 x 2.5 um\)"),
])
def test_unequal_unit_count_refused_in_both_orders(tmp_path, extra, message):
    with pytest.raises(LayoutError, match=message):
        sizes_from(variant(tmp_path, r"^\.ends$", extra + "\n.ends"))


@pytest.mark.parametrize("first, second", [("5u", "6u"), ("6u", "5u")])
def test_unequal_pair_refused_in_both_orders(tmp_path, first, second):
    path = variant(tmp_path, r"^(XMn1_[12] .*) w=5u", r"\1 w=" + first)
    text = open(path).read()
    text = re.sub(r"^(XMn2_[12] .*) w=5u", r"\1 w=" + second, text, flags=re.MULTILINE)
    open(path, "w").write(text)
    with pytest.raises(LayoutError, match="XMn1 and XMn2 differ in size"):
        sizes_from(path)


def test_unequal_instances_of_one_device_refused(tmp_path):
    path = variant(tmp_path, r"^(XMp2_2 .*) w=10u", r"\1 w=12u")
    with pytest.raises(LayoutError, match="XMp2_2 differs in size from XMp2_1"):
        sizes_from(path)


def test_missing_device_refused(tmp_path):
    path = variant(tmp_path, r"^XMp2_[12] .*\n", "")
    with pytest.raises(LayoutError, match="no instance xmp2_1"):
        sizes_from(path)


@pytest.mark.parametrize("width, refused", [("0.6u", False), ("0.58u", True)])
def test_finger_width_limit(tmp_path, width, refused):
    path = variant(tmp_path, r"^(XMn[12]_[12] .*) w=5u", r"\1 w=" + width)
    if refused:
        with pytest.raises(LayoutError, match="finger width 0.29 um is under 0.3 um"):
            sizes_from(path)
    else:
        assert sizes_from(path)["nmos"] == (2, 0.3, 0.45)


def test_wiring_the_floor_plan_does_not_draw(tmp_path):
    path = variant(tmp_path, r"^XCyn1 gn1 rfn", "XCyn1 gn1 rfp")
    with pytest.raises(LayoutError, match="XCyn1 connects gn1 rfp, the floor plan draws gn1 rfn"):
        sizes_from(path)


def test_extra_instance_refused(tmp_path):
    path = variant(tmp_path, r"^\.ends$", "XCz gn1 gnd cap_cmim w=2e-6 l=2e-6 m=1\n.ends")
    with pytest.raises(LayoutError, match="instances the floor plan does not place: xcz"):
        sizes_from(path)


def test_resistor_ends_in_either_order(tmp_path):
    path = variant(tmp_path, r"^XRgn1 gn1 vbn gnd", "XRgn1 vbn gn1 gnd")
    assert sizes_from(path)["rgn"] == (68.0, 0.5)


# GENERATOR ON BAD NETLISTS


def run_generator(netlist, gds):
    scratch = os.path.join(os.path.dirname(gds), "scratch")
    os.makedirs(scratch, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"),
               TMPDIR=scratch)
    return subprocess.run(["klayout", "-zz", "-rd", f"netlist={netlist}", "-rd", f"gds={gds}", "-r",
                           os.path.join(ROOT, "layout", "rfdc_rect.py")], capture_output=True, text=True, env=env,
                          timeout=300)


@pytest.mark.parametrize("case, message", [
    ("missing.spice", "cannot read netlist"),
    ("rfdc_rect_garbled.spice", "garbled parameter 'l='"),
    ("rfdc_rect_unknown_device.spice", "model 'nokit_nmos', which the generator does not draw"),
])
def test_generator_stops_on_bad_netlist(tmp_path, case, message):
    assert shutil.which("klayout"), "klayout is not on PATH"
    gds = tmp_path / "rfdc_rect.gds"
    result = run_generator(os.path.join(CASES, case), str(gds))
    assert result.returncode != 0
    assert message in result.stderr
    assert not gds.exists()


def test_generator_draws_good_netlist(tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    gds = tmp_path / "rfdc_rect.gds"
    result = run_generator(GOOD, str(gds))
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 10000
