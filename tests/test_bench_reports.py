import pytest

from micawave.steady import Figure, Verdict
from bench_scripts import load

time_step = load("time_step")

REFERENCE = {"pce_pct": 65.0, "vout_v": 2.5, "ripple_pct": 1.0, "vterm_max_v": 4.0,
             "zin_re_ohm": 960.0, "zin_im_ohm": -2160.0}


# TIME STEP

@pytest.mark.parametrize("name, tolerance", [("vout_v", 1e-3), ("ripple_pct", 1e-2)])
@pytest.mark.parametrize("share, disagrees", [(0.999, False), (1.001, True)])
def test_agreement_just_inside_and_just_past_its_tolerance(name, tolerance, share, disagrees):
    figures = dict(REFERENCE, **{name: REFERENCE[name] * (1 - share * tolerance)})
    found = time_step.disagreeing(REFERENCE, figures)
    assert [found_name for found_name, _ in found] == ([name] if disagrees else [])


def test_ripple_error_of_a_tenth_of_a_percent_agrees():
    figures = dict(REFERENCE, ripple_pct=REFERENCE["ripple_pct"] * 1.002)
    assert time_step.disagreeing(REFERENCE, figures) == []


def test_agreement_reads_errors_of_either_sign_and_every_figure():
    high = dict(REFERENCE, vout_v=2.5 * 1.002)
    low = dict(REFERENCE, zin_im_ohm=-2160.0 * 0.998)
    assert [name for name, _ in time_step.disagreeing(REFERENCE, high)] == ["vout_v"]
    assert [name for name, _ in time_step.disagreeing(REFERENCE, low)] == ["zin_im_ohm"]


def test_agreement_without_a_figure_or_with_a_zero_reference_fails():
    figures = dict(REFERENCE)
    del figures["pce_pct"]
    with pytest.raises(ValueError, match="no pce_pct"):
        time_step.disagreeing(REFERENCE, figures)
    with pytest.raises(ValueError, match="zero"):
        time_step.disagreeing(dict(REFERENCE, ripple_pct=0.0), REFERENCE)


@pytest.mark.parametrize("window, expected", [(100, 0.04), (200, 0.04 * 2 ** 1.5)])
def test_slope_noise_taken_to_the_budget_window(window, expected):
    # a noise of 0.04 of the bound on a 200-cycle window is 0.113 on a 100-cycle one
    verdict = Verdict(settled=True, cycles=2 * window, window=window, vout=2.5,
                      noise=[Figure("vout mean", 0.01, 0.1), Figure("xdut.gp1 mean", 0.04, 0.1)])
    noise, node = time_step.budget_noise(verdict)
    assert noise == pytest.approx(expected)
    assert node == "xdut.gp1 mean"


def test_slope_noise_of_a_run_without_one_fails():
    with pytest.raises(ValueError, match="no slope noise"):
        time_step.budget_noise(Verdict(settled=True, cycles=200, window=100, vout=2.5))


def settled_verdict(settled=True, noise=0.01):
    return Verdict(settled=settled, cycles=200, window=100, vout=2.5, noise=[Figure("vout mean", noise, 0.1)])


def test_step_that_agrees_settles_and_resolves_passes():
    assert time_step.refusals(REFERENCE, dict(REFERENCE), settled_verdict()) == []


def test_step_whose_final_run_is_refused_fails():
    assert time_step.refusals(REFERENCE, dict(REFERENCE), settled_verdict(settled=False)) == [
        "its final run is not accepted"]


@pytest.mark.parametrize("noise, refused", [(0.0499, False), (0.0501, True)])
def test_step_with_slope_noise_just_inside_and_just_past_half_its_limit(noise, refused):
    reasons = time_step.refusals(REFERENCE, dict(REFERENCE), settled_verdict(noise=noise))
    assert bool(reasons) == refused
