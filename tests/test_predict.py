import math
import shutil
import tomllib

import numpy as np
import pytest

from micawave import bench, instances, predict, tables
from micawave.harmonics import dbm_to_watt, source_amplitude
from micawave.settings import ROOT, SCHEMATIC

CASES = ROOT / "tests" / "cases"
BENCH_CASE = CASES / "predict_vs_bench.toml"
FREQUENCY = 900e6


def rf_bench(tmp_path, power=0.0, rload=10e3, lseries=47.5e-9, cshunt=276e-15, netlist=SCHEMATIC):
    return bench.RfBench(netlist=netlist, folder=tmp_path, frequency=FREQUENCY, power_dbm=power, rload=rload,
                         lseries=lseries, cshunt=cshunt)


# LINEAR CASE
# The four devices replaced by resistors, Cx, Cy and Rg ideal. By symmetry vout, vbn and vbp carry no
# fundamental, so each input sees its half of the cell: Cx in series with the two device resistors in
# parallel, and two gate branches of Cy in series with Rg.

class Resistor:
    """A linear element between drain and source in the solver's form of a nonlinear one."""

    def __init__(self, resistance):
        self.conductance = 1 / resistance

    def flows(self, voltages, jacobian=True):
        drain, source = voltages
        current = self.conductance * (drain - source)
        by = np.full_like(drain, self.conductance)
        zero = np.zeros((2, drain.size))
        return (np.array([current, -current]), zero, np.array([[by, -by], [-by, by]]),
                np.zeros((2, 2, drain.size)))


CX, CY, RG, R_NMOS, R_PMOS = 2e-12, 0.5e-12, 220e3, 3e3, 5e3


def linear_solver(rf, harmonics=8):
    devices = [predict.Device("mp1", "pmos", "xp", "gp1", "vout", 1.0),
               predict.Device("mp2", "pmos", "xn", "gp2", "vout", 1.0),
               predict.Device("mn1", "nmos", "xp", "gn1", "0", 1.0),
               predict.Device("mn2", "nmos", "xn", "gn2", "0", 1.0)]
    elements = [predict.capacitor("xp", "rfp", CX, harmonics, FREQUENCY),
                predict.capacitor("xn", "rfn", CX, harmonics, FREQUENCY)]
    for gate, side in (("gp1", "rfn"), ("gn1", "rfn"), ("gp2", "rfp"), ("gn2", "rfp")):
        elements.append(predict.capacitor(gate, side, CY, harmonics, FREQUENCY))
        elements.append(predict.resistor(gate, "vbp" if gate.startswith("gp") else "vbn", RG, harmonics))
    resistors = [predict.Nonlinear(Resistor(R_PMOS if d.kind == "pmos" else R_NMOS), (d.drain, d.source))
                 for d in devices]
    cell = predict.Cell(tuple(devices), ())
    network = predict.bench_network(cell, rf, elements, harmonics, with_devices=False)
    return predict.Solver(network, devices, resistors, predict.Basis(harmonics, 4 * harmonics, FREQUENCY))


def test_the_linear_case_against_its_half_circuit(tmp_path):
    rf = rf_bench(tmp_path, power=-5.0)
    solver = linear_solver(rf)
    x, _ = solver.newton(solver.start(1.0, rf), 1.0)
    phasors = solver.all_nodes(x)

    omega = 2 * math.pi * FREQUENCY
    half = (1 / (1 / (1j * omega * CX) + R_NMOS * R_PMOS / (R_NMOS + R_PMOS))
            + 2 / (1 / (1j * omega * CY) + RG))
    source = 1 / (bench.SOURCE_OHM / 2 + 1j * omega * rf.lseries)
    amplitude = source_amplitude(bench.SOURCE_OHM, dbm_to_watt(rf.power_dbm)) / 2
    rfp = -1j * amplitude * source / (source + 2j * omega * rf.cshunt + half)
    assert phasors["rfp"][1] == pytest.approx(rfp, rel=1e-9)
    assert phasors["rfn"][1] == pytest.approx(-rfp, rel=1e-9)
    assert abs(phasors["vout"][1]) < 1e-12 * abs(rfp)

    # Gate levels at DC, the PMOS ones below vout, which the resistors hold at gnd
    assert phasors["gn1"][0].real == pytest.approx(rf.bias_n, abs=1e-9)
    assert phasors["gp2"][0].real == pytest.approx(-rf.bias_p, abs=1e-9)
    assert abs(phasors["vout"][0]) < 1e-9
    assert max(abs(phasors[name][2:]).max() for name in phasors) < 1e-12

    # Differential input impedance of the cell
    into = np.einsum("ij,j->i", solver.network.cell[1], [phasors[name][1] for name in solver.network.nodes])
    current = (into[solver.network.index("rfp")] - into[solver.network.index("rfn")]) / 2
    assert 2 * rfp / current == pytest.approx(2 / half, rel=1e-9)


# REAL SOLUTION

@pytest.fixture(scope="module")
def solved(tmp_path_factory):
    rf = rf_bench(tmp_path_factory.mktemp("predict"))
    return rf, predict.solve(rf)


def test_every_node_balances_within_the_newton_tolerance(solved):
    _, (solver, x, _, _, _) = solved
    assert solver.balance(x) < predict.TOLERANCE
    # The gate terminals and the inner bulk nodes touch only linear elements
    linear = {name for device in solver.devices for name in (device.gate, device.inner("bi"))}
    assert set(solver.reduced.eliminated) == {"rfp", "rfn", "vbn", "vbp"} | linear


def test_the_power_into_the_cell_covers_the_load(solved):
    rf, (solver, x, iterations, path, _) = solved
    result = predict.figures(solver, x, rf, iterations, path)
    load = result.vout_v ** 2 / rf.rload
    assert load < result.input_power_w <= dbm_to_watt(rf.power_dbm) * (1 + 1e-9)


def test_a_solve_cut_short_raises_with_its_residual(solved):
    rf, (solver, _, _, _, _) = solved
    with pytest.raises(predict.NoConvergence) as caught:
        solver.newton(solver.start(2.0, rf), 1.0, iterations=1)
    assert caught.value.residual > predict.TOLERANCE


def test_a_continuation_that_stalls_at_its_first_power_starts_lower(tmp_path):
    # The grid design of 55 fF Cy and 0.8 V of bias at -10 dBm into 100 kOhm and ss_cold, behind its
    # match of tt: from the first-cut start Newton stalls at the point and 20 dB below it
    from bench_scripts import load

    grid = load("settle_grid")
    design = next(item for item in grid.designs() if item.name == "cy55f_w1_b0.8")
    netlist = grid.write_variants(CASES / "rfdc_rect.spice", tmp_path, [design])["cy55f_w1"]
    rf = bench.RfBench(netlist=netlist, folder=tmp_path, corner="ss_cold", power_dbm=-10.0, rload=100e3,
                       bias_n=0.8, bias_p=0.8, lseries=74.925e-9, cshunt=171.18e-15)
    solver, x, iterations, path, _ = predict.solve(rf)
    assert path[0] == -predict.START_BELOW_DB[1] and path[-1] == 0.0
    assert solver.all_nodes(x)["vout"][0].real == pytest.approx(1.51, abs=0.01)


def test_the_cy_unit_is_the_kit_capacitance_by_hand(tmp_path):
    # 1.5 fF/um2 over 18.2 x 18.2 um and 40 aF/um of perimeter at tt (cornerCAP.lib, cmim_core)
    cell = predict.read_cell(SCHEMATIC)
    elements = predict.read_passives(cell, "tt", FREQUENCY, 4, tmp_path)
    unit = 1.5e-15 * 18.2 ** 2 + 40e-18 * 4 * 18.2
    cy = next(e for e, p in zip(elements, cell.passives) if p.name == "xcyn1")
    assert cy.admittance[1, 0, 0].imag / (2 * math.pi * FREQUENCY) == pytest.approx(unit, rel=2e-3)
    assert cy.admittance[3, 0, 0].imag / (2 * math.pi * 3 * FREQUENCY) == pytest.approx(unit, rel=2e-3)


# AGAINST THE RF BENCH

def bench_points():
    with open(BENCH_CASE, "rb") as handle:
        case = tomllib.load(handle)
    misses = {
        (3.0, 100e3): "vout of 5.4 to 5.5 V drives Vds of the off devices 1.0 to 1.3 V past the 5 V edge of the device tables",
    }
    points = []
    for point in case["point"]:
        key = (float(point["pav_dbm"]), float(point["rload_ohm"]))
        marks = [pytest.mark.xfail(strict=True, reason=misses[key])] if key in misses else []
        name = f"{'m' if key[0] < 0 else 'p'}{abs(key[0]):g}dbm_{key[1] / 1e3:g}k"
        name += "" if point["corner"] == "tt" else f"_{point['corner']}"
        points.append(pytest.param(point, id=name, marks=marks))
    return points


def test_the_comparison_holds_every_point_at_every_table_corner():
    keys = [(p.values[0]["corner"], p.values[0]["pav_dbm"], p.values[0]["rload_ohm"]) for p in bench_points()]
    assert len(keys) == len(set(keys)) == 3 * 12
    assert {key[0] for key in keys} == set(tables.TABLE_CORNERS)


@pytest.mark.parametrize("point", bench_points())
def test_the_prediction_against_the_settled_rf_bench(point, tmp_path):
    rf = rf_bench(tmp_path, point["pav_dbm"], point["rload_ohm"], point["lseries_h"], point["cshunt_f"])
    rf.corner = point["corner"]
    result = predict.predict(rf)
    _, _, within = predict.within_stated_error(result.pce_pct, result.vout_v, point["pce_pct"], point["vout_v"])
    assert within


@pytest.mark.parametrize("pce, vout, within", [
    (62.99, 2.0, True), (63.01, 2.0, False), (57.01, 2.0, True), (56.99, 2.0, False),
    (60.0, 2.099, True), (60.0, 2.101, False), (60.0, 1.901, True), (60.0, 1.899, False),
])
def test_the_stated_error_just_inside_and_past_each_limit(pce, vout, within):
    assert predict.within_stated_error(pce, vout, 60.0, 2.0)[2] is within


@pytest.mark.parametrize("values", [(float("nan"), 2.0, 60.0, 2.0), (60.0, 2.0, 60.0, 0.0),
                                    ("60", 2.0, 60.0, 2.0), (60.0, None, 60.0, 2.0)])
def test_a_garbled_figure_to_compare_fails(values):
    with pytest.raises(predict.PredictError):
        predict.within_stated_error(*values)


# INPUTS

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="no netlist"):
        predict.read_cell(tmp_path / "none.spice")


def test_a_garbled_size_fails():
    with pytest.raises(predict.PredictError, match="not a number"):
        predict.read_cell(CASES / "rfdc_rect_garbled.spice")


def test_an_unknown_device_fails():
    with pytest.raises(predict.PredictError, match="nokit_nmos"):
        predict.read_cell(CASES / "rfdc_rect_unknown_device.spice")


@pytest.mark.parametrize("old, new, message", [
    ("XMn1_1 xp gn1 gnd gnd", "XMn1_1 xp gn1 gnd xp", "bulk"),
    ("XMn1_1 xp gn1 gnd gnd sg13_hv_nmos w=5u l=0.45u", "XMn1_1 xp gn1 gnd gnd sg13_hv_nmos w=5u l=0.5u", "long"),
])
def test_a_device_the_tables_do_not_hold_fails(tmp_path, old, new, message):
    text = (CASES / "rfdc_rect.spice").read_text()
    assert old in text
    path = tmp_path / "rfdc_rect.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(predict.PredictError, match=message):
        predict.read_cell(path)


@pytest.mark.parametrize("old, new, message", [
    ("XMp1_1 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1",
     "XMp1 xp gp1 vout vout sg13_hv_pmos w=250u l=0.45u ng=50 m=1", r"xmp1 \(250 um in 50 fingers, m = 1\)"),
    ("XMp1_1 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1",
     "XMp1_1 xp gp1 vout vout sg13_hv_pmos w=0u l=0.45u ng=2 m=1", r"xmp1_1 \(0 um in 2 fingers, m = 1\)"),
    ("XMp1_1 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1",
     "XMp1_1 xp gp1 vout vout sg13_hv_pmos w=5u l=0.45u ng=1 m=1", r"xmp1_1 \(5 um in 1 fingers, m = 1\)"),
    ("XMn1_1 xp gn1 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=1",
     "XMn1_1 xp gn1 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=2", r"xmn1_1 \(5 um in 2 fingers, m = 2\)"),
])
def test_a_device_out_of_the_schematic_form_is_refused_with_its_size(tmp_path, old, new, message):
    text = (CASES / "rfdc_rect.spice").read_text()
    assert old in text
    path = tmp_path / "rfdc_rect.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(predict.PredictError, match=message + " is not in the schematic's form"):
        predict.read_cell(path)


def test_instances_of_another_finger_width_are_read_with_their_own_network(tmp_path):
    text = (CASES / "rfdc_rect.spice").read_text()
    for index in (1, 2):
        old = f"XMp2_{index} xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1"
        assert old in text
        text = text.replace(old, old.replace("w=10u", "w=25u"))
    path = tmp_path / "rfdc_rect.spice"
    path.write_text(text)
    devices = {device.name: device for device in predict.read_cell(path).devices}
    assert devices["mp2"].width == pytest.approx(50e-6) and devices["mp2"].finger == pytest.approx(12.5e-6)
    wide, unit = (instances.read("pmos", "tt", finger) for finger in (12.5e-6, 5e-6))
    assert wide.rbulk == pytest.approx(unit.rbulk * 5 / 12.5, rel=1e-9)


def test_instances_of_one_device_in_two_widths_fail(tmp_path):
    text = (CASES / "rfdc_rect.spice").read_text()
    old = "XMp2_2 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1"
    path = tmp_path / "rfdc_rect.spice"
    path.write_text(text.replace(old, old.replace("w=10u", "w=25u")))
    with pytest.raises(predict.PredictError, match="the instances of mp2 differ in width or terminals"):
        predict.read_cell(path)


def test_each_device_carries_the_kit_network_of_its_instances_in_parallel():
    device = next(d for d in predict.read_cell(CASES / "rfdc_rect.spice").devices if d.name == "mp1")
    elements = predict.device_network(device, "tt", 2, FREQUENCY)
    single = instances.read("pmos", "tt", 5e-6)
    resistances = {element.nodes: 1 / element.admittance[0, 0, 0].real for element in elements}
    assert resistances == pytest.approx({("gp1", "mp1.gp"): single.rg / 2, ("vout", "mp1.bi"): single.rwell / 2,
                                         ("mp1.bi", "mp1.bp"): single.rbulk / 2, ("mp1.bi", "mp1.bs"): single.rjuns / 2,
                                         ("mp1.bi", "mp1.bd"): single.rjund / 2}, rel=1e-12)


def test_the_instances_of_a_device_are_read_as_one_device():
    devices = {device.name: device for device in predict.read_cell(CASES / "rfdc_rect.spice").devices}
    assert sorted(devices) == ["mn1", "mn2", "mp1", "mp2"]
    assert devices["mp1"].width == pytest.approx(20e-6) and devices["mp1"].instances == 2
    assert (devices["mn2"].drain, devices["mn2"].gate, devices["mn2"].source) == ("xn", "gn2", "0")
    assert devices["mn2"].width == pytest.approx(10e-6)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        predict.predict(rf_bench(tmp_path), tables_folder=tmp_path / "empty")


def test_a_garbled_table_fails(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for device in ("nmos", "pmos"):
        shutil.copy(tables.path_of(device, "tt"), folder)
    tables.path_of("nmos", "tt", folder).write_bytes(b"not a table")
    with pytest.raises(tables.TableError, match="not a readable table"):
        predict.predict(rf_bench(tmp_path), tables_folder=folder)


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("0.45u", 0.45e-6), ("18.2e-6", 18.2e-6), ("1meg", 1e6),
                                         ("4", 4.0), ("2.5k", 2.5e3), ("5fF", 5e-15), ("20um", 20e-6)])
def test_spice_numbers(text, value):
    assert predict._spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2.3", "ten"])
def test_a_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        predict._spice_number(text)


def test_too_few_samples_for_the_harmonics_fail():
    with pytest.raises(predict.PredictError, match="samples"):
        predict.Basis(8, 16, FREQUENCY)


def test_a_device_that_does_not_rectify_leaves_the_figures_standing(tmp_path):
    # Unbiased at -20 dBm into 100 kOhm at ss_cold behind a detuned match, vout stays near zero and
    # the NMOS drains carry no rectified current, so only the PMOS has a class-E distance.
    rf = bench.RfBench(netlist=ROOT / "build" / "netlist" / "rfdc_rect.spice", folder=tmp_path, corner="ss_cold",
                       power_dbm=-20.0, rload=100e3, bias_n=0.0, bias_p=0.0, lseries=122e-9, cshunt=50e-15)
    result = predict.predict(rf, folder=tmp_path)
    assert 0 <= result.vout_v < 1e-6
    assert "mn1" not in result.waveforms and "mp1" in result.waveforms
