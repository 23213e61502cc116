import re

import pytest

from bench_scripts import load
from micawave import search

device_forms = load("study/device_forms")

ROOT = device_forms.ROOT
CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "rfdc_rect_extracted_devices.spice"


def first_cut():
    return search.read_sizes(ROOT / "benches" / "first_cut.toml")


def parameters(line):
    return dict(re.findall(r" (\w+)=(\S+)", line))


def test_the_layout_form_writes_the_diffusions_that_the_extraction_gives():
    # second reading: the areas from the kit's z1 and z2 against those Magic extracted from the layout
    extracted = device_forms.extracted_diffusions(EXTRACTED)
    assert extracted == {"5u": {("0.95p", "5.38u", "1.7p", "10.68u")}, "2.5u": {("0.475p", "2.88u", "0.85p", "5.68u")}}
    layout = device_forms.Form("layout", 1, diffusions=True)
    for finger, width in ((5e-6, "5u"), (2.5e-6, "2.5u")):
        line = device_forms.device_form(layout, "Mp1", "xp", "gp1", "vout", "sg13_hv_pmos", finger, 4)[0]
        found = parameters(line)
        assert (found["ad"], found["pd"], found["as"], found["ps"]) in extracted[width]


def test_each_form_types_out_its_instances():
    lines = {form.name: device_forms.device_form(form, "Mp1", "xp", "gp1", "vout", "sg13_hv_pmos", 5e-6, 4)
             for form in device_forms.FORMS}
    assert lines["one"] == ["XMp1 xp gp1 vout vout sg13_hv_pmos w=20u l=0.45u ng=4 m=1"]
    assert lines["two"] == [f"XMp1_{index} xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1" for index in (1, 2)]
    assert len(lines["single"]) == 4 and all("w=5u l=0.45u ng=1 m=1" in line for line in lines["single"])


def test_the_extracted_devices_are_replaced_by_the_form_with_their_model_kept(tmp_path):
    form = device_forms.Form("two", 2)
    path = device_forms.extracted_netlist(first_cut(), form, EXTRACTED, tmp_path / "wired.spice")
    lines = [line for line in path.read_text().splitlines() if " sg13_hv_" in line]
    assert len(lines) == 8
    assert "XMn2_2 xn gn2 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=1 pre_layout=0" in lines
    assert "XMp1_1 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1 pre_layout=0" in lines


def test_an_extracted_netlist_that_is_not_the_design_fails(tmp_path):
    other = search.Design(**{**first_cut().mapping(), "pmos_units": 3})
    with pytest.raises(device_forms.StudyError, match="holds 4 fingers of Mp1 from xp to vout, the design 6"):
        device_forms.extracted_netlist(other, device_forms.Form("two", 2), EXTRACTED, tmp_path / "wired.spice")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(EXTRACTED.read_text().replace(" pre_layout=0", ""))
    with pytest.raises(device_forms.StudyError, match="a device line that the study does not read"):
        device_forms.extracted_netlist(first_cut(), device_forms.Form("two", 2), schematic, tmp_path / "wired.spice")


def test_a_finger_width_that_does_not_divide_the_device_fails():
    with pytest.raises(device_forms.StudyError, match="20 um of pmos is no whole number of 12.5 um fingers"):
        device_forms.fingers_of(first_cut(), "pmos", device_forms.Form("two_12u5", 2, pmos_finger_m=12.5e-6))
    with pytest.raises(device_forms.StudyError, match="no whole number of instances of 2"):
        device_forms.device_form(device_forms.Form("two", 2), "Mp1", "xp", "gp1", "vout", "sg13_hv_pmos", 5e-6, 5)


@pytest.mark.parametrize("text", ["0dbm_10k=64e-9", "0dbm_10k=a,b", "0dbm_10k", "1dbm=64e-9,131e-15"])
def test_a_garbled_start_fails(text):
    with pytest.raises(device_forms.StudyError):
        device_forms.given_starts([text])


def test_a_start_is_read():
    start = device_forms.given_starts(["m10dbm_100k=127.21e-9,17.41e-15"])["m10dbm_100k"]
    assert (start.lseries, start.cshunt) == (127.21e-9, 17.41e-15)
