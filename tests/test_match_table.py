import dataclasses
import math
import os
import tomllib

import pytest

from micawave.match import (MatchError, MatchPoint, Reported, lookup, moved, read, reported_vouts, stale_vouts,
                            write)
from micawave.network import LSection

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
NETLIST = "build/netlist/rfdc_rect.spice"


def case(name):
    return os.path.join(CASES, name)


def point(power_dbm=0.0, rload=10e3, frequency=900e6, lseries=48.3e-9, cshunt=272.8e-15, vout=2.52, **changes):
    values = dict(power_dbm=power_dbm, rload_ohm=rload, frequency_hz=frequency, zin_re_ohm=1626.0,
                  zin_im_ohm=-2671.0, lseries_h=lseries, cshunt_f=cshunt, vout_v=vout, corner="tt",
                  netlist=NETLIST)
    values.update(changes)
    return MatchPoint(**values)


# WRITE AND READ

def test_round_trip(tmp_path):
    points = [
        point(),
        point(power_dbm=-10.0, lseries=1 / 3 * 1e-7, cshunt=2.850063370052397e-13, zin_re_ohm=2410.123456789012,
              vout=0.5512345678901234),
        point(power_dbm=-20.0, rload=50e3, corner="ss_cold", netlist='C:\\runs\\cell "final".spice'),
    ]
    path = tmp_path / "match.toml"
    write(points, path, "micawave match")
    assert read(path) == points
    first = path.read_text().splitlines()[0]
    assert first.startswith("# ") and "micawave match" in first
    assert len(tomllib.loads(path.read_text())["point"]) == 3


def test_written_numbers_are_toml_floats(tmp_path):
    path = tmp_path / "match.toml"
    write([point(power_dbm=0, rload=10000)], path, "micawave match")
    table = tomllib.loads(path.read_text())["point"][0]
    assert isinstance(table["power_dbm"], float) and isinstance(table["rload_ohm"], float)


def test_case_table_reads():
    points = read(case("match_table.toml"))
    assert [p.power_dbm for p in points] == [0.0, -10.0]
    assert points[0].section == LSection(48.3e-9, 272.8e-15)
    assert points[0].zin == complex(1626, -2671)
    assert [p.vout_v for p in points] == [2.52, 0.55]
    assert points[1].netlist == "test load, no netlist"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MatchError, match="no match table"):
        read(tmp_path / "match.toml")


@pytest.mark.parametrize("name, message", [
    ("match_missing_key.toml", "point 2 has no cshunt_f"),
    ("match_unknown_key.toml", "point 2 has the unknown key lseries"),
    ("match_garbled_value.toml", "point 1: lseries_h must be a positive number of H, not '48.3n'"),
    ("match_nan_value.toml", "point 2: zin_re_ohm must be a positive number of Ohm, not nan"),
    ("match_duplicate_point.toml", "points 1 and 2 share the operating point 0 dBm, 10000 Ohm, 900 MHz"),
    ("match_negative_shunt.toml", "point 2: cshunt_f must be a positive number"),
    ("match_zero_series.toml", "point 2: lseries_h must be a positive number"),
    ("match_not_toml.toml", "match_not_toml.toml: "),
    ("match_missing_vout.toml", "point 2 has no vout_v"),
    ("match_garbled_vout.toml", "point 2: vout_v must be a positive number of V, not '0.55 V'"),
    ("match_zero_vout.toml", "point 2: vout_v must be a positive number of V, not 0.0"),
    ("match_negative_vout.toml", "point 2: vout_v must be a positive number of V, not -0.55"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(MatchError, match=message):
        read(case(name))


@pytest.mark.parametrize("text, message", [("", "no \\[\\[point\\]\\] tables"),
                                           ("# only a header\n", "no \\[\\[point\\]\\] tables"),
                                           ("point = 3\n", "no \\[\\[point\\]\\] tables"),
                                           ("point = [1, 2]\n", "point 1 is 1, not a table"),
                                           ("[settings]\nrun = 1\n", "unknown table or key settings")])
def test_table_without_points_fails(tmp_path, text, message):
    path = tmp_path / "match.toml"
    path.write_text(text)
    with pytest.raises(MatchError, match=message):
        read(path)


def test_write_refuses_a_duplicate_point(tmp_path):
    path = tmp_path / "match.toml"
    with pytest.raises(MatchError, match="points 1 and 2 share"):
        write([point(), point(rload=10e3 * (1 + 1e-10), lseries=50e-9)], path, "micawave match")
    assert not path.exists()


@pytest.mark.parametrize("generator", ["", "  ", "micawave\nmatch", None])
def test_write_needs_a_generator(tmp_path, generator):
    with pytest.raises(MatchError, match="generator"):
        write([point()], tmp_path / "match.toml", generator)


@pytest.mark.parametrize("points", [[], [(48.3e-9, 272.8e-15)]])
def test_write_needs_match_points(tmp_path, points):
    with pytest.raises(MatchError):
        write(points, tmp_path / "match.toml", "micawave match")


@pytest.mark.parametrize("changes", [dict(lseries_h=math.nan), dict(cshunt_f=-1e-15), dict(rload_ohm=0.0),
                                     dict(frequency_hz=math.inf), dict(power_dbm=True), dict(corner=""),
                                     dict(netlist=None), dict(vout_v=0.0), dict(vout_v=-2.52),
                                     dict(vout_v=math.nan), dict(vout_v="2.52")])
def test_bad_point_fails(changes):
    with pytest.raises(MatchError):
        point(**changes)


# LOOKUP

def test_lookup_hits_each_point():
    points = read(case("match_table.toml"))
    assert lookup(points, 0.0, 10e3, 900e6) is points[0]
    assert lookup(points, -10, 10000, 9e8) is points[1]


@pytest.mark.parametrize("share", [1 + 5e-10, 1 - 5e-10])
def test_lookup_within_the_tolerance_hits(share):
    points = read(case("match_table.toml"))
    assert lookup(points, -10.0, 10e3 * share, 900e6) is points[1]
    assert lookup(points, -10.0, 10e3, 900e6 * share) is points[1]
    assert lookup(points, 10 * math.log10(share) - 10.0, 10e3, 900e6) is points[1]


def test_lookup_at_zero_dbm_compares_power():
    points = read(case("match_table.toml"))
    assert lookup(points, 1e-12, 10e3, 900e6) is points[0]


@pytest.mark.parametrize("share", [1 + 2e-9, 1 - 2e-9])
def test_lookup_just_past_the_tolerance_misses(share):
    points = read(case("match_table.toml"))
    with pytest.raises(MatchError, match="no match point at -10 dBm"):
        lookup(points, -10.0, 10e3 * share, 900e6)
    with pytest.raises(MatchError, match="no match point"):
        lookup(points, -10.0, 10e3, 900e6 * share)
    with pytest.raises(MatchError, match="no match point"):
        lookup(points, 10 * math.log10(share) - 10.0, 10e3, 900e6)


def test_lookup_miss_names_the_points_held():
    points = read(case("match_table.toml"))
    message = "no match point at -5 dBm, 10000 Ohm, 900 MHz; the table holds 0 dBm, 10000 Ohm, 900 MHz; " \
              "-10 dBm, 10000 Ohm, 900 MHz"
    with pytest.raises(MatchError, match=message):
        lookup(points, -5.0, 10e3, 900e6)


@pytest.mark.parametrize("query", [(math.nan, 10e3, 900e6), (0.0, 0.0, 900e6), (0.0, 10e3, -900e6),
                                   (0.0, "10k", 900e6)])
def test_lookup_of_a_bad_operating_point_fails(query):
    with pytest.raises(MatchError, match="must be"):
        lookup([point()], *query)


def test_lookup_in_an_empty_table_fails():
    with pytest.raises(MatchError, match="no operating point"):
        lookup([], 0.0, 10e3, 900e6)


# MOVED

def test_moved_takes_the_larger_change_in_lseries():
    old = point()
    new = point(lseries=48.3e-9 * 1.03, cshunt=272.8e-15 * 0.99)
    assert moved(old, new) == pytest.approx(0.03, rel=1e-9)


def test_moved_takes_the_larger_change_in_cshunt():
    old = point()
    new = point(lseries=48.3e-9 * 1.01, cshunt=272.8e-15 * 0.97)
    assert moved(old, new) == pytest.approx(0.03, rel=1e-9)


def test_moved_is_relative_to_the_old_point():
    old = point()
    new = point(lseries=48.3e-9 * 1.25)
    assert moved(old, new) == pytest.approx(0.25, rel=1e-9)
    assert moved(new, old) == pytest.approx(0.2, rel=1e-9)


def test_unmoved_point_is_zero():
    assert moved(point(), dataclasses.replace(point(), zin_im_ohm=-2600.0)) == 0.0


def test_moved_between_operating_points_fails():
    with pytest.raises(MatchError, match="between two operating points"):
        moved(point(), point(power_dbm=-10.0))


def test_moved_between_sections():
    old = LSection(48.3e-9, 272.8e-15)
    assert moved(old, LSection(48.3e-9 * 0.96, 272.8e-15 * 1.01)) == pytest.approx(0.04, rel=1e-9)
    assert moved(old, LSection(48.3e-9 * 1.01, 272.8e-15 * 1.04)) == pytest.approx(0.04, rel=1e-9)
    assert moved(point(), LSection(48.3e-9, 272.8e-15 * 1.02)) == pytest.approx(0.02, rel=1e-9)


@pytest.mark.parametrize("section", [LSection(0.0, 272.8e-15), LSection(48.3e-9, math.nan)])
def test_moved_from_a_bad_section_fails(section):
    with pytest.raises(MatchError, match="positive element"):
        moved(section, LSection(48.3e-9, 272.8e-15))
    with pytest.raises(MatchError, match="positive element"):
        moved(LSection(48.3e-9, 272.8e-15), section)


def test_moved_needs_a_match():
    with pytest.raises(MatchError, match="not a MatchPoint or an LSection"):
        moved(point(), (48.3e-9, 272.8e-15))


# SIGNOFF REPORT

def report_rows():
    with open(case("match_report_rows.toml"), "rb") as handle:
        return tomllib.load(handle)["spec"]


def reported(report="match_report.json", values="match_report_values.csv", corner="tt"):
    return reported_vouts(case(report), case(values), report_rows(), corner)


def signed_off(m10dbm=1.87544):
    return [point(power_dbm=-10.0, rload=100e3, vout=m10dbm), point(power_dbm=3.0, rload=10e3, vout=3.42),
            point(power_dbm=3.0, rload=100e3, vout=8.15)]


def test_report_gives_each_point_of_the_vout_rows_at_tt():
    values = {(item.row, item.power_dbm, item.rload_ohm): item.vout_v for item in reported()}
    assert values == {("rect_vout_m10dbm", -10.0, 100e3): 1.87544, ("rect_vout_3dbm", 3.0, 10e3): 3.42,
                      ("rect_vout_3dbm", 3.0, 100e3): 8.15}
    assert {item.corner for item in reported()} == {"tt"}


def test_report_at_another_corner():
    values = {(item.row, item.power_dbm, item.rload_ohm): item.vout_v for item in reported(corner="ss_cold")}
    assert values[("rect_vout_0dbm_cold", 0.0, 10e3)] == 2.61
    assert values[("rect_vout_m10dbm", -10.0, 100e3)] == 1.98483


@pytest.mark.parametrize("share", [1.0, 1.0499, 0.9501])
def test_stored_vout_within_5_percent_passes(share):
    assert stale_vouts(signed_off(1.87544 * share), reported()) == []


@pytest.mark.parametrize("share, shown", [(1.0501, "+5.01 %"), (0.9499, "-5.01 %")])
def test_stored_vout_just_past_5_percent_fails(share, shown):
    lines = stale_vouts(signed_off(1.87544 * share), reported())
    assert len(lines) == 1
    assert lines[0].startswith("-10 dBm, 100000 Ohm, 900 MHz: the stored vout_v")
    assert shown in lines[0] and "row rect_vout_m10dbm at tt" in lines[0]


@pytest.mark.parametrize("order", [1, -1])
def test_every_value_at_a_point_is_compared(order):
    values = [Reported("first", "tt", -10.0, 100e3, 900e6, 1.87544),
              Reported("second", "tt", -10.0, 100e3, 900e6, 1.87544 * 1.06)][::order]
    lines = stale_vouts([point(power_dbm=-10.0, rload=100e3, vout=1.87544)], values)
    assert len(lines) == 1 and "row second" in lines[0]


def test_point_without_a_reported_vout_fails():
    lines = stale_vouts(signed_off() + [point()], reported())
    assert lines == ["0 dBm, 10000 Ohm, 900 MHz: no vout_v is reported at tt"]


def test_value_at_another_corner_does_not_stand_in():
    lines = stale_vouts([point(vout=2.61, corner="tt")], reported(corner="ss_cold"))
    assert lines == ["0 dBm, 10000 Ohm, 900 MHz: no vout_v is reported at tt"]


@pytest.mark.parametrize("report, values, message", [
    ("absent.json", "match_report_values.csv", "no signoff report"),
    ("match_report_garbled.json", "match_report_values.csv", "match_report_garbled.json: "),
    ("match_report_no_spec.json", "match_report_values.csv", "holds no spec check"),
    ("match_report_no_figure.json", "match_report_values.csv", "holds no figure spec.rect_vout_3dbm"),
    ("match_report.json", "absent.csv", "no table of reported values"),
    ("match_report.json", "match_report_values_missing.csv",
     "holds no value of row rect_vout_3dbm at tt, 3 dBm, 100000 Ohm, 900 MHz"),
    ("match_report.json", "match_report_values_garbled.csv", "line 9: vout_v '3.42 V' is not a positive number"),
])
def test_missing_or_garbled_report_fails(report, values, message):
    with pytest.raises(MatchError, match=message):
        reported(report, values)


@pytest.mark.parametrize("values, message", [
    ("match_report_values_no_netlist.csv", "no column netlist"),
    ("match_report_values_no_rload.csv", "line 2: rload is not given as a number"),
    ("match_report_values_short_line.csv", "line 2: 5 fields are needed"),
    ("match_report_values_bad_place.csv", "line 2: the place 'tt freq 900000000.0' is not a corner and conditions"),
])
def test_garbled_line_of_values_fails(values, message):
    with pytest.raises(MatchError, match=message):
        reported("match_report.json", values)
