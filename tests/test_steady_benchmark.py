import math

import numpy as np
import pytest

from micawave import steady
from micawave.steady import Figure, Verdict, Waves
from bench_scripts import load

benchmark = load("steady_benchmark")

REFERENCE = {"pce_pct": 65.0, "vout_v": 2.5, "ripple_pct": 1.0, "vterm_max_v": 4.0,
             "zin_re_ohm": 960.0, "zin_im_ohm": -2160.0}


# AGREEMENT WITH THE REFERENCE

@pytest.mark.parametrize("name", benchmark.COMPARED)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, outside", [(0.999, False), (1.001, True)])
def test_figure_just_inside_and_just_past_the_drift_bound(name, sign, share, outside):
    error = sign * share * steady.DRIFT_LIMIT
    figures = dict(REFERENCE, **{name: REFERENCE[name] * (1 + error)})
    found = benchmark.against_reference(REFERENCE, figures)
    assert [found_name for found_name, _ in found] == ([name] if outside else [])
    if outside:
        assert found[0][1] == pytest.approx(error)


def test_every_figure_outside_is_reported_with_its_own_sign():
    figures = dict(REFERENCE, vout_v=2.5 * 1.003, zin_im_ohm=-2160.0 * 0.996)
    found = benchmark.against_reference(REFERENCE, figures)
    assert [name for name, _ in found] == ["vout_v", "zin_im_ohm"]
    assert found[0][1] == pytest.approx(3e-3)
    assert found[1][1] == pytest.approx(-4e-3)


def test_figures_that_are_not_compared_are_not_judged():
    figures = dict(REFERENCE, ripple_pct=2.0, vterm_max_v=5.0)
    assert benchmark.against_reference(REFERENCE, figures) == []


@pytest.mark.parametrize("side", ["reference", "run"])
def test_a_missing_figure_fails(side):
    short = dict(REFERENCE)
    del short["zin_re_ohm"]
    reference, figures = (short, REFERENCE) if side == "reference" else (REFERENCE, short)
    with pytest.raises(ValueError, match=f"the {side} gives no zin_re_ohm"):
        benchmark.against_reference(reference, figures)


@pytest.mark.parametrize("value", [math.nan, math.inf, "65.0", None])
def test_a_garbled_figure_fails(value):
    with pytest.raises(ValueError, match="for pce_pct"):
        benchmark.against_reference(REFERENCE, dict(REFERENCE, pce_pct=value))


def test_a_zero_reference_fails():
    with pytest.raises(ValueError, match="zero"):
        benchmark.against_reference(dict(REFERENCE, vout_v=0.0), REFERENCE)


# REFERENCE WINDOW

def plain_verdict(*values, window=100):
    return Verdict(settled=True, cycles=2 * window, window=window, vout=2.5,
                   noise=[Figure(name, value, steady.NOISE_SHARE)
                          for name, value in zip(("vout mean", "xdut.gp1 mean"), values)])


@pytest.mark.parametrize("values", [(0.01, 0.02), (0.02, 0.01)])
def test_reference_window_from_the_worst_noise(values):
    # 0.02 of the bound against an aim of 0.1 x 0.5 x 0.1 = 0.005 is 4 times over,
    # and 100 x 4^(2/3) = 251.98 cycles
    assert benchmark.reference_window(plain_verdict(*values)) == 252


def test_reference_window_scales_from_the_plain_window():
    # 0.02 at 200 cycles, 200 x 4^(2/3) = 503.97 cycles
    assert benchmark.reference_window(plain_verdict(0.02, window=200)) == 504


@pytest.mark.parametrize("noise, window", [(0.00499, 100), (0.00501, 101)])
def test_reference_window_never_shorter_than_the_plain_window(noise, window):
    assert benchmark.reference_window(plain_verdict(noise)) == window


def test_reference_window_without_noise_fails():
    with pytest.raises(ValueError, match="no slope noise"):
        benchmark.reference_window(plain_verdict())


@pytest.mark.parametrize("value", [math.nan, -0.01])
def test_reference_window_with_garbled_noise_fails(value):
    with pytest.raises(ValueError, match="xdut.gp1 mean"):
        benchmark.reference_window(plain_verdict(0.01, value))


# CUT

def test_cut_ends_on_the_accepted_window():
    period = 1e-9
    time = np.linspace(0.0, 10 * period, 1001)
    waves = Waves(time, {"vout": np.sin(time / period)}, 1.5)
    head = benchmark.cut(waves, 6, period)
    assert steady.whole_cycles(head.time, period) == (0, 6)
    assert head.values["vout"].size == head.time.size
    assert head.cpu_seconds == 1.5


# REFERENCE RUN

class LinearBench:
    period = 1.0

    def nodes(self):
        return [steady.Node("vout", "mean", 200.0)]

    def figures(self, waves, cycles):
        return {"end": float(waves.time[-1]), "read": cycles}


def plain_run(vout):
    def plain(point, label, cycles):
        time = np.arange(3000 * 32 + 1) / 32
        return Waves(time, {"vout": vout(time)}, 1.0), LinearBench()
    return plain


def test_reference_run_ends_where_its_drift_is_a_tenth_of_the_bound(monkeypatch):
    # vout 10 % below 2.5 V on a 200-cycle mode drifts 0.1 exp(-n / 200) of itself at the centre
    # n of a window, under 2e-4 from n = 1243, so the window centred on 1250 is the first accepted
    monkeypatch.setattr(benchmark, "plain", plain_run(lambda time: 2.5 * (1 - 0.1 * np.exp(-time / 200))))
    found = benchmark.reference_run((0.0, 10e3))
    assert found.window == 100
    assert found.cycles == 1300
    assert found.figures == {"end": 1300.0, "read": benchmark.READ_CYCLES}


def ways():
    figures = dict(REFERENCE)
    return {way: [(10.0, 100, figures)] * benchmark.REPEATS for way in ("accelerated", "plain", "fixed")}


def test_reference_run_that_never_settles_fails_the_point(monkeypatch, capsys):
    monkeypatch.setattr(benchmark, "plain", plain_run(lambda time: 1.0 + time / 1000))
    found = benchmark.reference_run((0.0, 10e3))
    assert found.cycles is None
    assert not benchmark.report((0.0, 10e3), ways(), found)
    lines = capsys.readouterr().out.splitlines()
    assert "0dbm_10000ohm_reference_accepted = False  (no 100-cycle window accepted within 16000 cycles)" in lines
    assert lines[-1].startswith("0dbm_10000ohm_accelerated_agrees = False")


def test_accelerated_way_within_the_bound_passes_the_point(capsys):
    found = benchmark.Reference(Figure("vout mean", 0.02, 0.1), 252, 1300, dict(REFERENCE))
    assert benchmark.report((0.0, 10e3), ways(), found)
    lines = capsys.readouterr().out.splitlines()
    assert "0dbm_10000ohm_fixed_vout_v_error_pct = +0.000" in lines
    assert lines[-1].startswith("0dbm_10000ohm_accelerated_agrees = True")
