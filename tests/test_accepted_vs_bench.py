import pytest

from bench_scripts import load

study = load("study/accepted_vs_bench")

ROW = {"corner": "tt", "predicted_pce_pct": 75.0, "settled_pce_pct": 74.0, "predicted_objective_vout_v": 2.75,
       "settled_objective_vout_v": 2.74, "predicted_vout_v": 1.92, "settled_vout_v": 1.93,
       "predicted_unbiased_vout_v": 2.16, "settled_unbiased_vout_v": 2.17}


def case(tmp_path, **changes):
    row = {**ROW, **changes}
    lines = ["[[corner]]"] + [f"{key} = {value!r}".replace("'", '"') for key, value in row.items() if value is not None]
    path = tmp_path / "case.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figures_within_the_stated_error_pass(tmp_path, capsys):
    assert study.compare(case(tmp_path)) == 0
    assert "objective_tt_pce_error_points = 1" in capsys.readouterr().out


@pytest.mark.parametrize("changes", [{"settled_pce_pct": 71.99}, {"settled_vout_v": 1.92 / 1.051},
                                     {"settled_unbiased_vout_v": 2.16 / 0.949}])
def test_a_figure_just_past_the_stated_error_fails(tmp_path, changes):
    assert study.compare(case(tmp_path, **changes)) == 1


def test_a_run_that_did_not_settle_fails(tmp_path, capsys):
    assert study.compare(case(tmp_path, settled_vout_v=None)) == 1
    assert "constraint_tt_settled = none" in capsys.readouterr().out


def test_a_missing_garbled_or_empty_case_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no case file"):
        study.compare(tmp_path / "absent.toml")
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\n")
    with pytest.raises(study.StudyError, match="garbled.toml"):
        study.compare(path)
    path.write_text("objective_point = [0, 10000]\n")
    with pytest.raises(study.StudyError, match="no \\[\\[corner\\]\\] table"):
        study.compare(path)
