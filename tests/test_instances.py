import pytest

from micawave import instances, ngspice


# Per-finger values of sg13g2_moshv_parm.lib, applied over m NF = 2: rbulko = 0.002 ng / w and
# rjunso = 5000 l / w on both devices, rwello = 0.002 ng / w on the NMOS and 0.001 ng / w on the
# PMOS, with w the width of the instance (two fingers) and l = 0.45 um.
@pytest.mark.parametrize("kind, finger, well", [("nmos", 2.5e-6, 0.002), ("pmos", 5e-6, 0.001),
                                                ("pmos", 12.5e-6, 0.001)])
def test_the_network_of_an_instance_by_hand(kind, finger, well):
    width, fingers = 2 * finger, 2
    network = instances.read(kind, "tt", finger)
    assert network.rbulk == pytest.approx(fingers * 0.002 * fingers / width / fingers, rel=1e-6)
    assert network.rwell == pytest.approx(fingers * well * fingers / width / fingers, rel=1e-6)
    assert network.rjuns == network.rjund == pytest.approx(fingers * 5000 * 0.45e-6 / width / fingers, rel=1e-6)


def test_the_gate_resistance_grows_with_the_finger_by_hand():
    # PSP103: RSHG (W_f / (3 NGCON) + XGWE) / (NGCON L) + NF RGO over m NF, with rshg = 40 Ohm and no
    # RINT on the PMOS and NGCON = 2 from the kit's subcircuit, so the difference of two fingers
    # leaves RSHG (W_f2 - W_f1) / 6 / (2 L) / 2.
    narrow, wide = (instances.read("pmos", "tt", finger).rg for finger in (5e-6, 12.5e-6))
    assert wide - narrow == pytest.approx(40 * (12.5e-6 - 5e-6) / 6 / (2 * 0.45e-6) / 2, rel=0.01)


def test_the_network_does_not_change_with_the_corner():
    assert instances.read("nmos", "ss_cold", 2.5e-6) == instances.read("nmos", "ff_hot", 2.5e-6)


def test_equal_instances_in_parallel_divide_the_resistances_and_add_the_overlap():
    single = instances.Network(40.0, 800.0, 800.0, 450.0, 450.0, 0.25e-15)
    assert single.parallel(4) == instances.Network(10.0, 200.0, 200.0, 112.5, 112.5, 1e-15)


@pytest.mark.parametrize("kind, corner, finger, message", [
    ("nfet", "tt", 2.5e-6, "no device 'nfet'"), ("nmos", "typical", 2.5e-6, "unknown corner"),
    ("nmos", "tt", 0.0, "no finger width"), ("nmos", "tt", float("nan"), "no finger width"),
])
def test_an_unknown_device_corner_or_finger_fails(kind, corner, finger, message):
    with pytest.raises(instances.InstanceError, match=message):
        instances.read(kind, corner, finger)


class Printed:
    def __init__(self, figures):
        self.figures = figures


@pytest.mark.parametrize("change, message", [
    ({"lp_rbulk": None}, "printed no rbulk"), ({"rg": -1.0}, "rg = -1.0 is not a resistance"),
    ({"rg": 0.0}, "the gate resistance is 0.0 Ohm"), ({"cgbov": float("inf")}, "cgbov = inf"),
])
def test_a_missing_or_garbled_reading_fails(tmp_path, monkeypatch, change, message):
    figures = {"rg": 41.7, "rbulk": 1600.0, "rwell": 1600.0, "rjuns": 900.0, "rjund": 900.0, "cgbov": 1.3e-16,
               "lp_rg": 83.4}
    for key, value in change.items():
        name = key.removeprefix("lp_") if key != "lp_rg" else key
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **keywords: Printed(figures))
    with pytest.raises(instances.InstanceError, match=message):
        instances.read("nmos", "tt", 3.7e-6, folder=tmp_path)
