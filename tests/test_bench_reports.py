import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


time_step = script("time_step")
ci_times = script("ci_times")

REFERENCE = {"pce_pct": 65.0, "vout_v": 2.5, "ripple_pct": 1.0, "vterm_max_v": 4.0,
             "zin_re_ohm": 960.0, "zin_im_ohm": -2160.0}


# TIME STEP

@pytest.mark.parametrize("share, disagrees", [(0.999e-3, False), (1.001e-3, True)])
def test_agreement_just_inside_and_just_past_a_tenth_of_a_percent(share, disagrees):
    figures = dict(REFERENCE, ripple_pct=REFERENCE["ripple_pct"] * (1 - share))
    found = time_step.disagreeing(REFERENCE, figures)
    assert [name for name, _ in found] == (["ripple_pct"] if disagrees else [])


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


# CI TIME TABLE

def write_run(base, bench, name, text):
    folder = base / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_ci_times_reads_each_run_and_projects_by_hand(tmp_path, capsys):
    rf_runs = {"tt_freq_900000000.0_pav_dbm_0_rload_10000.0": 50.0,
               "ss_cold_freq_900000000.0_pav_dbm_0_rload_10000.0": 110.0,
               "tt_freq_900000000.0_pav_dbm_-10_rload_100000.0": 70.0}
    for name, seconds in rf_runs.items():
        write_run(tmp_path, "rf_rect", name, f"pce_pct = 60\ncpu_s = {seconds}\n")
    write_run(tmp_path, "psrr_rect", "tt_vdc_2.0", "psrr_10k_db = 32\ncpu_s = 0.2\n")
    assert ci_times.main([str(tmp_path), "rf_rect", "psrr_rect"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # median rf run 70 s: 115 x 70 s + 135 x 0.2 s on two cores is 67.3 minutes
    assert float(printed["rf_cpu_median_s"]) == pytest.approx(70.0)
    assert float(printed["projected_rf_psrr_minutes_on_2_cores_top_factor_1"]) == pytest.approx(
        (115 * 70 + 135 * 0.2) / 2 / 60, abs=0.05)


@pytest.mark.parametrize("order", [(30.0, 90.0), (90.0, 30.0)])
def test_ci_times_largest_run_in_either_order(tmp_path, capsys, order):
    for sample, seconds in enumerate(order, start=1):
        write_run(tmp_path, "rf_rect", f"tt_freq_900000000.0_pav_dbm_0_rload_10000.0_sample_{sample}",
                  f"cpu_s = {seconds}\n")
    write_run(tmp_path, "psrr_rect", "tt_vdc_2.0", "cpu_s = 0.2\n")
    assert ci_times.main([str(tmp_path), "rf_rect", "psrr_rect"]) == 0
    assert "| 60.00 | 90.00 |" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["pce_pct = 60\n", "cpu_s = 1\ncpu_s = 2\n", "cpu_s = fast\n"])
def test_ci_times_fails_on_a_log_without_one_readable_time(tmp_path, text):
    write_run(tmp_path, "rf_rect", "tt_freq_900000000.0_pav_dbm_0_rload_10000.0", text)
    write_run(tmp_path, "psrr_rect", "tt_vdc_2.0", "cpu_s = 0.2\n")
    with pytest.raises(SystemExit, match="cpu_s"):
        ci_times.main([str(tmp_path), "rf_rect", "psrr_rect"])


def test_ci_times_fails_without_the_runs_of_a_bench(tmp_path):
    write_run(tmp_path, "rf_rect", "tt_freq_900000000.0_pav_dbm_0_rload_10000.0", "cpu_s = 1\n")
    with pytest.raises(SystemExit, match="no runs of bench psrr_rect"):
        ci_times.main([str(tmp_path), "rf_rect", "psrr_rect"])
