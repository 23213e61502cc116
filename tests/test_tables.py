import math
import shutil
import tomllib

import numpy as np
import pytest

from micawave import ngspice, tables
from micawave.replica import thermal_voltage
from micawave.tables import TableError

CASES = tables.ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def nmos():
    return tables.load("nmos", "tt")


def copy_table(tmp_path, device="nmos", corner="tt", **changes):
    """A copy of a built table under tmp_path, with arrays replaced or keys dropped (value None)."""
    with np.load(tables.path_of(device, corner)) as data:
        stored = {key: data[key] for key in data.files}
    for key, value in changes.items():
        if value is None:
            del stored[key]
        else:
            stored[key] = value
    path = tables.path_of(device, corner, tmp_path)
    np.savez(path, **stored)
    return path


# LOADING

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table .*run make tables"):
        tables.load("nmos", "tt", folder=tmp_path)


def test_a_garbled_table_fails(tmp_path):
    tables.path_of("nmos", "tt", tmp_path).write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="not a readable table"):
        tables.load("nmos", "tt", folder=tmp_path)


def test_a_table_without_its_current_fails(tmp_path):
    copy_table(tmp_path, drain_current=None)
    with pytest.raises(TableError, match="lacks drain_current"):
        tables.load("nmos", "tt", folder=tmp_path)


def test_a_table_with_a_value_that_is_not_finite_fails(tmp_path, nmos):
    current = nmos.drain_current.copy()
    current[10, 10] = np.nan
    copy_table(tmp_path, drain_current=current)
    with pytest.raises(TableError, match="drain_current holds a value that is not finite"):
        tables.load("nmos", "tt", folder=tmp_path)


def test_a_cut_table_fails(tmp_path, nmos):
    copy_table(tmp_path, drain_current=nmos.drain_current[:, :-1])
    with pytest.raises(TableError, match="the current table is"):
        tables.load("nmos", "tt", folder=tmp_path)


def test_a_table_without_its_bulk_axis_fails(tmp_path, nmos):
    copy_table(tmp_path, drain_current=nmos.drain_current[:, :, 3])
    with pytest.raises(TableError, match="the current table is"):
        tables.load("nmos", "tt", folder=tmp_path)


def test_a_table_of_the_first_format_fails(tmp_path):
    copy_table(tmp_path, format=np.array(1))
    with pytest.raises(TableError, match="format 1, this tool reads 2; run make tables"):
        tables.load("nmos", "tt", folder=tmp_path)


def test_a_table_without_its_junctions_fails(tmp_path):
    copy_table(tmp_path, cjd=None)
    with pytest.raises(TableError, match="lacks cjd"):
        tables.load("nmos", "tt", folder=tmp_path)


def test_a_table_of_other_model_files_fails(tmp_path):
    copy_table(tmp_path, fingerprint=np.array("0" * 64))
    with pytest.raises(TableError, match="other model files or another grid"):
        tables.load("nmos", "tt", folder=tmp_path)


def test_a_table_under_another_name_fails(tmp_path):
    shutil.copy(tables.path_of("pmos", "tt"), tables.path_of("nmos", "tt", tmp_path))
    with pytest.raises(TableError, match="holds device 'pmos', not 'nmos'"):
        tables.load("nmos", "tt", folder=tmp_path)


def test_an_unknown_kit_fails(tmp_path):
    with pytest.raises(TableError, match="the kit nokit has no"):
        tables.build([("nmos", "tt")], kit="nokit", folder=tmp_path, runs=tmp_path / "runs")
    with pytest.raises(TableError, match="holds kit 'ihp-sg13g2', not 'nokit'"):
        tables.load("nmos", "tt", kit="nokit")
    copy_table(tmp_path, kit=np.array("nokit"))
    with pytest.raises(TableError, match="the kit nokit has no"):
        tables.load("nmos", "tt", kit="nokit", folder=tmp_path)


def test_unknown_devices_and_corners_fail():
    with pytest.raises(TableError, match="no device 'nfet'"):
        tables.load("nfet", "tt")
    with pytest.raises(TableError, match="unknown corner 'typical'"):
        tables.load("nmos", "typical")


# INTERPOLATION

def test_a_point_outside_the_grid_fails(nmos):
    assert math.isfinite(float(nmos.current(4.99, -4.99)))
    with pytest.raises(TableError, match="outside the table"):
        nmos.current(5.01, 0.0)
    with pytest.raises(TableError, match="outside the table"):
        nmos.capacitance("cgg", 0.0, -5.01)
    with pytest.raises(TableError, match="not finite"):
        nmos.current(math.nan, 0.0)


def test_a_bulk_voltage_just_past_the_grid_fails(nmos):
    assert math.isfinite(float(nmos.current(1.0, 1.0, vbs=nmos.vbs[-1])))
    with pytest.raises(TableError, match="for Vbs"):
        nmos.current(1.0, 1.0, vbs=nmos.vbs[-1] + 1e-3)
    with pytest.raises(TableError, match="for Vbs"):
        nmos.charge("qb", 1.0, 1.0, vbs=nmos.vbs[0] - 1e-3)


def test_a_junction_voltage_just_past_the_grid_fails(nmos):
    assert math.isfinite(float(nmos.junction_charge("cjd", nmos.junction[-1])[0]))
    with pytest.raises(TableError, match="junction voltage lies outside"):
        nmos.junction_charge("cjd", nmos.junction[-1] + 1e-3)
    with pytest.raises(TableError, match="no junction"):
        nmos.junction_charge("cjb", 0.0)


def test_the_current_at_a_grid_point_is_the_stored_value(nmos):
    row, column, bulk = 300, 120, 2
    assert nmos.current(nmos.vgs[row], nmos.vds[column], vbs=nmos.vbs[bulk]) == \
        pytest.approx(nmos.drain_current[row, column, bulk], rel=1e-9)


def test_conductances_agree_with_a_difference_of_currents(nmos):
    step = 1e-5
    for vgs, vds, vbs in ((0.43, 0.071, 0.0), (1.73, 0.012, -0.27), (0.21, -0.33, 0.13)):
        current, gm, gds, gmb = nmos.current_and_derivatives(vgs, vds, vbs)
        assert current == pytest.approx(nmos.current(vgs, vds, vbs=vbs), rel=1e-12)
        assert gm == pytest.approx((nmos.current(vgs + step, vds, vbs=vbs)
                                    - nmos.current(vgs - step, vds, vbs=vbs)) / (2 * step), rel=1e-4)
        assert gds == pytest.approx((nmos.current(vgs, vds + step, vbs=vbs)
                                     - nmos.current(vgs, vds - step, vbs=vbs)) / (2 * step), rel=1e-4)
        assert gmb == pytest.approx((nmos.current(vgs, vds, vbs=vbs + step)
                                     - nmos.current(vgs, vds, vbs=vbs - step)) / (2 * step), rel=1e-4)


def test_the_body_effect_has_its_sense(nmos):
    # A bulk below the source raises the threshold of an NMOS, and of a PMOS a bulk above it
    assert nmos.current(0.6, 0.5, vbs=-0.4) < nmos.current(0.6, 0.5) < nmos.current(0.6, 0.5, vbs=0.2)
    pmos = tables.load("pmos", "tt")
    assert abs(pmos.current(-0.6, -0.5, vbs=0.4)) < abs(pmos.current(-0.6, -0.5))


def test_table_values_against_a_second_simulation(tmp_path):
    # Off the grid in all three axes: weak inversion, triode, saturation and a forward drain junction
    points = np.array([[0.313, 0.0437, 0.0], [1.237, 0.0713, -0.33], [2.511, 3.307, 0.27], [-0.771, -0.317, 0.0],
                       [0.9, 1.5, -0.51]])
    for device in ("nmos", "pmos"):
        table = tables.load(device, "tt")
        sense = 1.0 if device == "nmos" else -1.0
        vgs, vds, vbs = (sense * points[:, index] for index in range(3))
        simulated = tables.simulate_points(device, "tt", sense * points, tmp_path / device)
        assert table.current(vgs, vds, vbs=vbs) == pytest.approx(simulated["id"], rel=5e-3)
        scale = np.max(np.abs(simulated["cgg"]))
        for name in tables.CAPACITANCES:
            error = table.terminal_capacitance(name, vgs, vds, vbs=vbs) - simulated[name]
            assert np.max(np.abs(error)) < 0.02 * scale, name


def test_the_junctions_are_taken_out_of_the_terminal_readings():
    # The drain junction lies between bulk and drain and the source junction under the bulk alone
    terminal = {name: np.array([10.0]) for name in tables.CAPACITANCES}
    caps = tables.intrinsic(terminal, cjs=np.array([2.0]), cjd=np.array([3.0]))
    assert {name: float(value[0]) for name, value in caps.items() if value[0] != 10.0} == \
        {"cdd": 7.0, "cdb": 13.0, "cbd": 13.0, "cbb": 5.0}


def test_the_junction_charge_is_its_capacitance_integrated_by_hand(nmos):
    voltage = np.linspace(-3.0, 0.0, 601)
    capacitance = nmos.junction_charge("cjd", voltage, width=2 * nmos.width)[1]
    trapezoid = float(np.sum((capacitance[1:] + capacitance[:-1]) / 2 * np.diff(voltage)))
    charge = nmos.junction_charge("cjd", np.array([-3.0, 0.0]), width=2 * nmos.width)[0]
    assert charge[1] == 0.0
    assert charge[1] - charge[0] == pytest.approx(trapezoid, rel=1e-4)
    # The source junction of two outer diffusions is the larger one at the same voltage
    assert nmos.junction_charge("cjs", -1.0)[1] > nmos.junction_charge("cjd", -1.0)[1] > 0


def test_width_scales_the_unit(nmos):
    assert nmos.current(1.0, 1.0, width=3 * nmos.width) == pytest.approx(3 * nmos.current(1.0, 1.0), rel=1e-12)
    with pytest.raises(TableError, match="no device of width"):
        nmos.current(1.0, 1.0, width=0.0)


# DEVICE FIGURES

class LawTable:
    """A table stand-in with the square law in triode above vth and no current below it."""

    def __init__(self, device, vth, beta=1e-4):
        self.device, self.vth, self.beta = device, vth, beta
        self.vgs = np.linspace(-5, 5, 11)
        self.path = f"law table {device}"

    def current(self, vgs, vds):
        sense = 1.0 if self.device == "nmos" else -1.0
        vgs, vds = sense * np.asarray(vgs), sense * np.asarray(vds)
        return sense * self.beta * np.maximum(vgs - self.vth - vds / 2, 0.0) * vds


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_the_threshold_of_a_triode_law_is_its_vth(device):
    assert tables.threshold(LawTable(device, 0.55)) == pytest.approx(0.55, abs=1e-9)
    assert tables.threshold(LawTable(device, 0.8)) == pytest.approx(0.8, abs=1e-9)


def test_i_s0_against_a_hand_reading_of_one_ngspice_point(tmp_path, nmos):
    reading = tomllib.loads((CASES / "is0_reading.toml").read_text())
    assert tables.threshold(nmos) == pytest.approx(reading["vgs_v"], abs=1e-3)
    assert tables.specific_current(nmos) * 1e-6 == pytest.approx(reading["i_s0_per_um_a"], rel=5e-3)

    # The reading is still what the kit gives
    deck = "\n".join(["is0 reading", ".include corner.spi",
                      f"Vd d 0 dc {reading['vds_v']}", f"Vg g 0 dc {reading['vgs_v']}",
                      "XM d g 0 0 sg13_hv_nmos w=5e-06 l=4.5e-07 ng=2 m=1",
                      ".control", "op", "let drain = -i(Vd)", "echo drain_current = $&drain", ".endc", ".end", ""])
    result = ngspice.run(deck, tmp_path, raw=False, files={"corner.spi": "\n".join(ngspice.corner_lines("tt")) + "\n"})
    assert result.figures["drain_current"] == pytest.approx(reading["drain_current_a"], rel=1e-4)
    hand = reading["drain_current_a"] / (1 - math.exp(-reading["vds_v"] / thermal_voltage(27))) / 5e-6
    assert hand * 1e-6 == pytest.approx(reading["i_s0_per_um_a"], rel=1e-4)
    assert nmos.current(reading["vgs_v"], reading["vds_v"]) == pytest.approx(reading["drain_current_a"], rel=2e-3)


def test_slope_factor_of_the_tables_is_that_of_the_replica_fit():
    # benches/replica.toml fits n on a W/L = 10 um / 1 um device; the table unit is 5 um / 0.45 um,
    # so the two agree within a few per cent, not exactly
    from micawave import replica
    for device in ("nmos", "pmos"):
        table = tables.load(device, "tt")
        assert tables.slope_factor(table) == pytest.approx(replica.read()["tt"][f"n_{device}"], rel=0.06)


def table_values(table, points):
    vgs, vds, vbs = points[:, 0], points[:, 1], points[:, 2]
    values = {"id": table.current(vgs, vds, vbs=vbs)}
    values.update({name: table.terminal_capacitance(name, vgs, vds, vbs=vbs) for name in tables.CAPACITANCES})
    return values


def test_interpolation_errors_need_points_on_both_sides_of_the_floor(nmos):
    points = np.array([[1.0, 1.0, 0.0], [2.0, 2.0, 0.1]])
    with pytest.raises(TableError, match="both sides of the current floor"):
        tables.interpolation_errors(nmos, points, table_values(nmos, points))


def test_interpolation_errors_of_a_known_offset(nmos):
    points = np.array([[1.0, 1.0, 0.0], [2.0, 2.0, -0.2], [-1.0, 0.5, 0.1]])
    simulated = table_values(nmos, points)
    simulated["id"] = simulated["id"] * np.array([1.01, 0.98, 1.0])
    simulated["cbd"] = simulated["cbd"] + np.array([0.0, 0.0, 0.01]) * np.max(np.abs(simulated["cgg"]))
    figures = tables.interpolation_errors(nmos, points, simulated)
    assert figures["id_rel_max"] == pytest.approx(0.02 / 0.98, rel=1e-9)
    assert figures["cgg_max"] == 0
    assert figures["cbd_max"] == pytest.approx(0.01, rel=1e-9)
    assert not any(name.endswith("_forward") for name in figures)


@pytest.mark.parametrize("bulk, forward", [(0.299, False), (0.301, True)])
def test_a_point_just_past_the_forward_bias_is_judged_apart(nmos, bulk, forward):
    points = np.array([[1.0, 1.0, 0.0], [2.0, 2.0, -0.2], [-1.0, 0.5, 0.1], [0.5, 1.0, bulk]])
    simulated = table_values(nmos, points)
    simulated["cgg"] = simulated["cgg"] + np.array([0.0, 0.0, 0.0, 0.02]) * np.max(np.abs(simulated["cgg"]))
    figures = tables.interpolation_errors(nmos, points, simulated)
    assert ("cgg_max_forward" in figures) is forward
    assert (figures["cgg_max"] > 0.01) is not forward


def test_the_forward_bias_of_a_point_takes_the_larger_junction_in_either_order():
    # NMOS (Vgs, Vds, Vbs): source junction at Vbs, drain junction at Vbs - Vds; the PMOS mirrored
    points = np.array([[0.0, -0.4, 0.1], [0.0, 0.3, 0.2]])
    assert tables.forward_bias("nmos", points) == pytest.approx([0.5, 0.2])
    assert tables.forward_bias("pmos", -points) == pytest.approx([0.5, 0.2])


def test_interpolation_errors_of_garbled_inputs_fail(nmos):
    points = np.array([[1.0, 1.0, 0.0], [2.0, 2.0, -0.2], [-1.0, 0.5, 0.1]])
    simulated = table_values(nmos, points)
    with pytest.raises(TableError, match="not \\(Vgs, Vds, Vbs\\) rows"):
        tables.interpolation_errors(nmos, points[:, :2], simulated)
    del simulated["cbb"]
    with pytest.raises(TableError, match="lack cbb"):
        tables.interpolation_errors(nmos, points, simulated)


def test_the_check_points_keep_the_drain_junction_on_its_table():
    for device in ("nmos", "pmos"):
        points = tables.check_points(device)
        junction = tables.JUNCTION[device]
        drain = points[:, 2] - points[:, 1]
        assert len(points) == 400 and junction[0] <= drain.min() and drain.max() <= junction[-1]
    assert np.array_equal(tables.check_points("pmos"), -tables.check_points("nmos"))


# CHARGES AND ONE-PASS CONDUCTANCES

def test_current_and_conductances_in_one_pass_agree(nmos):
    vgs, vds = np.array([-1.0, 0.3, 0.7, 2.5]), np.array([0.05, -0.2, 1.5, 4.0])
    current, gm, gds = nmos.current_and_conductances(vgs, vds, width=20e-6)
    assert np.allclose(current, nmos.current(vgs, vds, width=20e-6), rtol=1e-12, atol=0)
    reference_gm, reference_gds = nmos.conductances(vgs, vds, width=20e-6)
    assert np.allclose(gm, reference_gm, rtol=1e-12) and np.allclose(gds, reference_gds, rtol=1e-12)


@pytest.mark.parametrize("name, own, exact", [("qg", "cgg", 1), ("qd", "cdd", 2)])
def test_each_charge_holds_its_own_capacitance(nmos, name, own, exact):
    vgs, vds, vbs = np.array([-2.0, 0.4, 0.9, 3.0]), np.array([0.1, 2.0, -0.3, 4.5]), np.array([0.0, -0.2, 0.1, 0.0])
    values = nmos.charge(name, vgs, vds, vbs=vbs)
    assert np.allclose(values[exact], nmos.capacitance(own, vgs, vds, vbs=vbs), rtol=1e-2, atol=1e-18)
    assert np.allclose(nmos.charge(name, 0.0, 0.0)[0], 0.0, atol=1e-20)


def test_the_charges_in_one_pass_are_each_charge(nmos):
    vgs, vds, vbs = np.array([-2.0, 0.4, 0.9]), np.array([0.1, 2.0, -0.3]), np.array([0.0, -0.2, 0.1])
    together = nmos.charges(vgs, vds, width=20e-6, vbs=vbs)
    for index, name in enumerate(tables.CHARGES):
        alone = nmos.charge(name, vgs, vds, width=20e-6, vbs=vbs)
        for part in range(4):
            assert np.allclose(together[part][index], alone[part], rtol=1e-9, atol=1e-24), (name, part)


def test_the_bulk_charge_rises_with_the_bulk_by_hand(nmos):
    # Trapezoid of Cbb along Vbs at Vgs = Vds = 0 against the charge difference
    bulk = np.linspace(-0.6, 0.6, 241)
    cbb = nmos.capacitance("cbb", 0.0, 0.0, vbs=bulk)
    rise = float(np.sum((cbb[1:] + cbb[:-1]) / 2 * np.diff(bulk)))
    charge = nmos.charge("qb", 0.0, 0.0, vbs=np.array([-0.6, 0.6]))[0]
    assert charge[1] - charge[0] == pytest.approx(rise, rel=2e-3)


def test_the_gate_charge_rises_with_the_gate_by_hand(nmos):
    # Trapezoid of Cgg along Vgs at Vds = 0 against the charge difference
    gate = np.linspace(0.0, 1.5, 301)
    cgg = nmos.capacitance("cgg", gate, np.zeros_like(gate))
    rise = float(np.sum((cgg[1:] + cgg[:-1]) / 2 * np.diff(gate)))
    assert nmos.charge("qg", 1.5, 0.0)[0] - nmos.charge("qg", 0.0, 0.0)[0] == pytest.approx(rise, rel=1e-3)


def test_an_unknown_charge_fails(nmos):
    with pytest.raises(TableError, match="no charge"):
        nmos.charge("qs", 0.0, 0.0)
