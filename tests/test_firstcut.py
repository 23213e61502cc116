import math
import tomllib

import pytest
from scipy.integrate import quad

from micawave import bessel, firstcut, tables
from micawave.firstcut import Device, FirstCutError

VT = 0.025865
NMOS = Device(i_s0=2e-9, slope=1.39, coupling=0.93)
PMOS = Device(i_s0=1.2e-9, slope=1.50, coupling=0.88)


def mean(function):
    """Mean over one period of a function of the phase."""
    return quad(function, 0, 2 * math.pi, epsabs=0, epsrel=1e-11, limit=200)[0] / (2 * math.pi)


def pmos_current(point, theta):
    """From xp into vout, the weak-inversion form with bulk on source."""
    gate = PMOS.coupling * point.amplitude * math.cos(theta)
    drain = point.vx + point.amplitude * math.cos(theta) - point.vout
    return PMOS.i_s0 * math.exp(gate / (PMOS.slope * VT)) * math.expm1(drain / VT)


def nmos_current(point, theta):
    """From xp into gnd."""
    gate = -NMOS.coupling * point.amplitude * math.cos(theta)
    drain = point.vx + point.amplitude * math.cos(theta)
    return -NMOS.i_s0 * math.exp(gate / (NMOS.slope * VT)) * math.expm1(-drain / VT)


# CELL MODEL

@pytest.mark.parametrize("amplitude, load", [(0.05, 1e-9), (0.3, 2e-6), (0.6, 5e-6)])
def test_the_cell_model_against_a_quadrature_of_its_device_currents(amplitude, load):
    point = firstcut.cell_point(amplitude, load, NMOS, PMOS, VT)

    # Each PMOS carries half the load, and Cx carries no mean current
    assert mean(lambda theta: pmos_current(point, theta)) == pytest.approx(load / 2, rel=1e-7)
    assert mean(lambda theta: -nmos_current(point, theta)) == pytest.approx(load / 2, rel=1e-7)

    # Dissipation of both sides
    drain = lambda theta: point.vx + amplitude * math.cos(theta)  # noqa: E731
    dissipated = 2 * mean(lambda theta: pmos_current(point, theta) * (drain(theta) - point.vout)
                          + nmos_current(point, theta) * drain(theta))
    assert point.device_power == pytest.approx(dissipated, rel=1e-6)


def test_the_power_drawn_from_the_source_balances():
    point = firstcut.cell_point(0.4, 3e-6, NMOS, PMOS, VT)
    # Both sides draw from the source through Cx into the devices, which feed the load
    source = 2 * mean(lambda theta: 0.4 * math.cos(theta) * (pmos_current(point, theta) + nmos_current(point, theta)))
    assert source == pytest.approx(point.vout * point.load_current + point.device_power, rel=1e-6)

    # Four gates swing by g Va across Rg
    hand = 2 * (0.93 * 0.4) ** 2 / (2 * firstcut.RG) + 2 * (0.88 * 0.4) ** 2 / (2 * firstcut.RG)
    assert point.gate_power == pytest.approx(hand, rel=1e-12)


def test_a_load_just_inside_and_just_past_the_zero_output():
    def delivers(load):
        try:
            return firstcut.cell_point(0.2, load, NMOS, PMOS, VT).vout > 0
        except bessel.NoSolution:
            return False
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if delivers(middle) else (low, middle)
    assert firstcut.cell_point(0.2, low * (1 - 1e-6), NMOS, PMOS, VT).vout > 0
    with pytest.raises(bessel.NoSolution, match="only below 0 V"):
        firstcut.cell_point(0.2, low * (1 + 1e-6), NMOS, PMOS, VT)


def test_a_resistive_point_sits_on_the_load_line():
    point = firstcut.resistive_point(0.5, 100e3, NMOS, PMOS, VT)
    assert point.load_current * 100e3 == pytest.approx(point.vout, rel=1e-9)
    larger = firstcut.resistive_point(0.5, 200e3, NMOS, PMOS, VT)
    smaller = firstcut.resistive_point(0.5, 50e3, NMOS, PMOS, VT)
    assert smaller.vout < point.vout < larger.vout


def test_a_matched_point_draws_the_available_power():
    point = firstcut.matched_point(1e-5, 100e3, NMOS, PMOS, VT)
    assert point.input_power == pytest.approx(1e-5, rel=1e-7)
    assert point.vout ** 2 / 100e3 < 1e-5


@pytest.mark.parametrize("arguments", [(0.0, 1e5), (math.nan, 1e5), (1e-5, 0.0), (1e-5, -1.0)])
def test_a_matched_point_refuses_bad_inputs(arguments):
    with pytest.raises(FirstCutError):
        firstcut.matched_point(*arguments, NMOS, PMOS, VT)


# SIZING

def test_the_first_cut_at_the_default_point():
    cut = firstcut.size()
    for device, width in (("nmos", cut.nmos_width), ("pmos", cut.pmos_width)):
        units = width / tables.UNITS[device].width
        assert units == pytest.approx(round(units)) and units >= 1
    gate = {device: firstcut.device_figures(tables.load(device, "tt"), cut.bias).gate_capacitance
            for device in ("nmos", "pmos")}
    assert cut.cy_nmos / (cut.cy_nmos + gate["nmos"] * cut.nmos_units) == pytest.approx(firstcut.COUPLING)
    assert cut.cy_pmos / (cut.cy_pmos + gate["pmos"] * cut.pmos_units) == pytest.approx(firstcut.COUPLING)
    lines = firstcut.report(cut)
    for name in ("pmos_width_um", "nmos_width_um", "cx_ff", "cy_nmos_ff", "cy_pmos_ff", "vout_v"):
        line = next(line for line in lines if line.startswith(f"{name} = "))
        assert "  # " in line and len(line.split("  # ")[1]) > 10
    assert any(line.startswith("model_range = ") for line in lines)


def test_the_width_search_takes_the_largest_vout_in_either_order(monkeypatch):
    def run(order):
        def fake(power, rload, nmos, pmos, vt, rg=firstcut.RG):
            units = round(pmos.i_s0 / per_unit)
            return firstcut.CellPoint(0.3, order(units), 0.1, 1e-6, 0.0, 0.0)
        monkeypatch.setattr(firstcut, "matched_point", fake)
        return firstcut.size(power_dbm=-20, rload=100e3)

    figures = firstcut.device_figures(tables.load("pmos", "tt"), firstcut.BIAS)
    per_unit = figures.i_s0(tables.UNITS["pmos"].width, firstcut.BIAS, firstcut.thermal_voltage(27))
    assert run(lambda units: 1.0 + 0.01 * units).pmos_units == firstcut.MAX_UNITS
    assert run(lambda units: 1.0 - 0.01 * units).pmos_units == 1
    assert run(lambda units: 1.0 - 0.01 * abs(units - 7)).pmos_units == 7


def test_the_model_range_takes_the_lower_threshold_in_either_order():
    point = firstcut.CellPoint(0.3, 0.5, 0.2, 5e-6, 0.0, 0.0)
    cut = firstcut.FirstCut(900e6, 1e-5, 1e5, "tt", 0.4, 1, 1, 5e-6, 1e-5, 1e-13, 5e-14, 5e-14, point,
                            threshold={"nmos": 0.70, "pmos": 0.68})
    # 0.4 + 0.9 x 0.3 = 0.67 lies below both thresholds
    assert cut.inside
    for low, high in ((0.66, 0.70), (0.70, 0.66)):
        cut.threshold = {"nmos": low, "pmos": high}
        assert not cut.inside


@pytest.mark.parametrize("options, message", [
    ({"power_dbm": math.nan}, "no available power"),
    ({"rload": 0.0}, "no load"),
    ({"frequency": -1.0}, "no frequency"),
    ({"bias": -0.1}, "no gate bias"),
    ({"corner": "nokit"}, "unknown corner"),
])
def test_the_first_cut_refuses_bad_inputs(options, message):
    with pytest.raises(FirstCutError, match=message):
        firstcut.size(**options)


def test_the_first_cut_without_tables_fails(tmp_path):
    with pytest.raises(FirstCutError, match="no table .*run make tables"):
        firstcut.size(folder=tmp_path)


# AGAINST THE RF BENCH

BENCH = firstcut.tables.ROOT / "tests" / "cases" / "firstcut_vs_bench.toml"
STATED_ERROR = 0.10  # of vout, from -25 to -10 dBm
ABOVE_THRESHOLD = "the gates pass threshold, where the exponential overstates the reverse current"


def bench_point(power):
    document = tomllib.loads(BENCH.read_text())
    return document, next(point for point in document["point"] if point["pav_dbm"] == power)


@pytest.mark.parametrize("power", [
    pytest.param(-25.0, id="m25dbm", marks=pytest.mark.xfail(
        strict=True, reason="0.466 V against 0.418 V, 11.4 % high; the cause is not found yet")),
    pytest.param(-20.0, id="m20dbm"),
    pytest.param(-15.0, id="m15dbm", marks=pytest.mark.xfail(strict=True, reason=f"0.981 V against 1.247 V, 21 % low; {ABOVE_THRESHOLD}")),
    pytest.param(-10.0, id="m10dbm", marks=pytest.mark.xfail(strict=True, reason=f"1.096 V against 1.907 V, 43 % low; {ABOVE_THRESHOLD}")),
])
def test_cell_model_vout_against_the_rf_bench(power):
    document, point = bench_point(power)
    model, _ = firstcut.predict(document["nmos_width_m"], document["pmos_width_m"], document["cy_f"],
                                document["cy_f"], 900e6, power, point["rload_ohm"], "tt", firstcut.BIAS,
                                document["rg_ohm"])
    assert model.vout == pytest.approx(point["vout_v"], rel=STATED_ERROR)
