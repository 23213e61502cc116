import pytest

from bench_scripts import load

TT = "tt_freq_900000000.0_pav_dbm_0_rload_10000.0"
SS = "ss_cold_freq_900000000.0_pav_dbm_0_rload_10000.0"
DRIFT = ("steady-state check: final run of 200 cycles, window 100: refused for drift, "
         "xdut.gp2 mean at 3.183e-03 against 0.002 (14.08 s of CPU)\n")
HARMONIC = ("steady-state check: final run of 200 cycles, window 100: refused for harmonic change, "
            "rfp h1 at 2.1e-04 against 0.0001 (1.0 s of CPU)\n")
NOISE = ("steady-state check: final run of 200 cycles, window 100: undecided for noise, "
         "vout mean at 1.2e-01 against 0.1 (3.0 s of CPU)\n")
ACCEPTED = "steady-state check: final run of {} cycles, window {}: accepted (14.08 s of CPU)\n"


ci_times = load("ci_times")


def write_run(base, bench, name, text):
    folder = base / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def rf_log(cycles, seconds, history=ACCEPTED.format(200, 100)):
    return f"steady-state check: start from 1.48 V\n{history}steady-state check: cycles = 200\n" \
           f"pce_pct = 65.5\ncycles = {cycles}\ncpu_s = {seconds}\n"


def run(base, capsys, rf_logs, psrr_seconds=12.0):
    for name, text in zip((TT, SS), rf_logs):
        write_run(base, "rf_rect", name, text)
    write_run(base, "psrr_rect", "tt_vdc_2.0", f"psrr_10k_db = 32\ncpu_s = {psrr_seconds}\n")
    assert ci_times.main([str(base), "rf_rect", "psrr_rect"]) == 0
    output = capsys.readouterr().out
    return output, dict(line.split(" = ") for line in output.splitlines() if " = " in line)


# GOOD FOLDER

def test_rows_medians_and_projection_by_hand(tmp_path, capsys):
    output, printed = run(tmp_path, capsys, [rf_log(200, 14.0, DRIFT + NOISE + ACCEPTED.format(300, 150)),
                                             rf_log(400, 28.0, HARMONIC + ACCEPTED.format(200, 100))])
    assert f"| {TT[3:]} | tt | 200 | 14.00 | 70.0 | 200 drift, 200 noise, 300 accepted |" in output
    assert f"| {SS[8:]} | ss_cold | 400 | 28.00 | 70.0 | 200 harmonic, 200 accepted |" in output
    assert printed["rf_cpu_per_cycle_median_ms"] == "70.00"
    assert (printed["rf_cycles_median"], printed["rf_cycles_largest"]) == ("300", "400")
    assert (printed["not_counted_startup_runs"], printed["not_counted_bias_runs"]) == ("180", "45")

    # 115 rf runs at 480 cycles, 5 neighbour runs at 1200, 135 psrr runs of 12 s
    budget = (115 * 480 * 0.070 + 5 * 1200 * 0.070 + 135 * 12) / 2 / 60
    median = (115 * 300 * 0.070 + 5 * 1020 * 0.070 + 135 * 12) / 2 / 60
    doubled = (2 * (115 * 480 + 5 * 1200) * 0.070 + 135 * 12) / 2 / 60
    projected = "projected_rf_psrr_neighbour_minutes_on_2_cores_"
    assert float(printed[projected + "top_factor_1"]) == pytest.approx(budget, abs=0.05)
    assert float(printed[projected + "at_median_cycles_top_factor_1"]) == pytest.approx(median, abs=0.05)
    assert float(printed[projected + "top_factor_2"]) == pytest.approx(doubled, abs=0.05)
    left = printed["left_for_startup_bias_extraction_faults_minutes_top_factor_1"]
    assert float(left) == pytest.approx(60 - budget, abs=0.05)


def test_projection_at_a_measured_cost_of_another_cell_by_hand(tmp_path, capsys):
    for name, text in zip((TT, SS), [rf_log(200, 14.0), rf_log(400, 28.0)]):
        write_run(tmp_path, "rf_rect", name, text)
    write_run(tmp_path, "psrr_rect", "tt_vdc_2.0", "cpu_s = 12.0\n")
    assert ci_times.main([str(tmp_path), "rf_rect", "psrr_rect", "--cycle-ms", "searched=250"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    hand = ((115 * 480 + 5 * 1200) * 0.250 + 135 * 12) / 2 / 60
    assert float(printed["projected_rf_psrr_neighbour_minutes_on_2_cores_searched_top_factor_1"]) == pytest.approx(
        hand, abs=0.05)


@pytest.mark.parametrize("text", ["searched", "searched=", "searched=fast", "=250", "searched=0", "searched=-3",
                                  "searched=inf"])
def test_a_garbled_measured_cost_fails(text):
    with pytest.raises(SystemExit, match="is not NAME=MS"):
        ci_times.measured_costs([text])


# CYCLE BUDGET AND MEDIAN AIM

@pytest.mark.parametrize("largest, met, over", [(480, "True", "0"), (481, "False", "1")])
def test_budget_at_and_just_over_480_cycles(tmp_path, capsys, largest, met, over):
    _, printed = run(tmp_path, capsys, [rf_log(largest, 30.0), rf_log(200, 14.0)])
    assert (printed["rf_cycles_budget_met"], printed["rf_runs_over_budget"]) == (met, over)


@pytest.mark.parametrize("cycles, met", [((250, 350), "True"), ((350, 250), "True"),
                                         ((250, 352), "False"), ((352, 250), "False")])
def test_median_aim_with_unequal_cycles_in_either_order(tmp_path, capsys, cycles, met):
    _, printed = run(tmp_path, capsys, [rf_log(count, 20.0) for count in cycles])
    assert printed["rf_cycles_median_met"] == met


# FAILURES

@pytest.mark.parametrize("text, message", [
    ("steady-state check: cycles = 200\n" + ACCEPTED.format(200, 100) + "cpu_s = 14\n", "prints cycles 0 times"),
    (rf_log(200, 14.0) + "cycles = 200\n", "prints cycles 2 times"),
    (rf_log(200, 14.0, "steady-state check: final run of 200 cycles refused (14.5 s of CPU): x\n"), "cannot be read"),
    (rf_log(200, 14.0, ""), "no final run"),
])
def test_an_rf_log_that_cannot_be_read_fails(tmp_path, text, message):
    write_run(tmp_path, "rf_rect", TT, text)
    write_run(tmp_path, "psrr_rect", "tt_vdc_2.0", "cpu_s = 0.2\n")
    with pytest.raises(SystemExit, match=f"command.log.*{message}"):
        ci_times.main([str(tmp_path), "rf_rect", "psrr_rect"])


def test_a_missing_bench_folder_fails(tmp_path):
    write_run(tmp_path, "rf_rect", TT, rf_log(200, 14.0))
    with pytest.raises(SystemExit, match="no runs of bench psrr_rect"):
        ci_times.main([str(tmp_path), "rf_rect", "psrr_rect"])
