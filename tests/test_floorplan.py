import os
import re

import pytest

from klayout_runs import klayout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("floorplan")
    result = klayout(os.path.join(CASES, "floorplan_cases.py"), folder, folder=folder)
    assert result.returncode == 0, result.stderr
    outcomes = dict(re.findall(r"^(\w+): (?:drawn|refused): (.*)$", result.stdout, re.MULTILINE))
    verdicts = dict(re.findall(r"^(\w+): (drawn|refused): ", result.stdout, re.MULTILINE))
    splits = {float(length): [float(part) for part in parts.split()]
              for length, parts in re.findall(r"^split (\S+): (.*)$", result.stdout, re.MULTILINE)}
    return folder, verdicts, outcomes, splits


# AT THE LIMITS


@pytest.mark.parametrize("name", ["most", "least", "search_largest"])
def test_design_at_the_limits_draws(drawn, name):
    _, verdicts, outcomes, _ = drawn
    assert verdicts.get(name) == "drawn", outcomes.get(name)


@pytest.mark.parametrize("name", ["most", "least"])
def test_design_at_the_limits_is_mirror_symmetric(drawn, name):
    folder, _, _, _ = drawn
    result = klayout(os.path.join(ROOT, "layout", "symmetry.py"), folder, gds=folder / f"{name}.gds")
    assert result.returncode == 0, result.stdout + result.stderr


# ONE STEP PAST


@pytest.mark.parametrize("name, message", [
    ("nmos_units_33", "NMOS of 33 units a device exceeds the 32 units a device that the floor plan holds"),
    ("pmos_units_33", "PMOS of 33 units a device exceeds the 32 units a device that the floor plan holds"),
    ("nmos_finger_20_01", "NMOS finger of 20.01 um exceeds the 20 um that the floor plan holds"),
    ("pmos_finger_0_29", "PMOS finger of 0.29 um is under the kit's 0.3 um"),
    ("nmos_finger_off_grid", "NMOS finger of 2.505 um is off the 10 nm grid"),
    ("cx_squares_9", "Cx of 9 squares exceeds the 8 squares that the floor plan holds"),
    ("cyn_squares_5", "Cyn of 5 squares exceeds the 4 squares that the floor plan holds"),
    ("cyp_squares_5", "Cyp of 5 squares exceeds the 4 squares that the floor plan holds"),
    ("cx_side_60_01", "Cx square of 60.01 um exceeds the 60 um side that the floor plan holds"),
    ("cyp_side_1_14", "Cyp square of 1.14 um is under the 1.145 um side that the kit's MIM.f allows"),
    ("cyn_not_square", "Cyn of 18.2 x 9.1 um is not square"),
    ("rgp_length_500_01", "Rgp of 500.01 um exceeds the 500 um that the floor plan holds"),
    ("rgn_length_1_99", "Rgn of 1.99 um is under the 2 um that the floor plan holds"),
])
def test_step_past_a_limit_is_refused(drawn, name, message):
    folder, verdicts, outcomes, _ = drawn
    assert verdicts.get(name) == "refused"
    assert message in outcomes[name]
    assert not (folder / f"{name}.gds").exists()


def test_generator_refuses_netlist_past_a_limit(tmp_path):
    gds = tmp_path / "rfdc_rect.gds"
    result = klayout(os.path.join(ROOT, "layout", "rfdc_rect.py"), tmp_path,
                     netlist=os.path.join(CASES, "rfdc_rect_pmos_33_units.spice"), gds=gds)
    assert result.returncode == 1
    assert "PMOS of 33 units a device exceeds the 32 units a device" in result.stderr
    assert not gds.exists()


# GATE RESISTOR SEGMENTS


@pytest.mark.parametrize("length, segments", [
    (2.0, [2.0]),
    (20.0, [20.0]),
    (20.01, [6.67] * 3),
    (26.08, [8.695, 8.695, 8.69]),
    (68.0, [13.6] * 5),
    (499.99, [20.0] * 23 + [19.995] * 2),
    (500.0, [20.0] * 25),
])
def test_resistor_split(drawn, length, segments):
    _, _, _, splits = drawn
    assert splits[length] == pytest.approx(segments)
    assert sum(splits[length]) == pytest.approx(length)
