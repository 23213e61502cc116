import pytest

from micawave import cli

LIMITS = '''
[[spec]]
name = "pce"
figure = "rf.pce_pct"
min = 45
at = {pav_dbm = 0, rload = 10e3, freq = 900e6}

[[spec]]
name = "stress"
figure = "rf.vterm_max_v"
max = 3.3
at = {pav_dbm = 3, rload = [10e3, 100e3], freq = 900e6}

[[spec]]
name = "draw"
figure = "bias.idd_max_ua"
max = 1.0
'''

OWN = '''include = "{limits}"

[[bench]]
name = "rf_core"
command = "build/venv/bin/python -m micawave.bench rf"

[[spec]]
name = "core_vout"
figure = "rf_core.vout_v"
min = 1.0
at = {{pav_dbm = -10, rload = 100e3, freq = 900e6}}

[[spec]]
name = "core_pce"
figure = "rf_core.pce_pct"
min = 45
at = {{pav_dbm = 0, rload = 10e3, freq = 900e6}}
'''


def write_config(tmp_path, own=OWN, limits=LIMITS):
    (tmp_path / "limits.toml").write_text(limits)
    config = tmp_path / "own.toml"
    config.write_text(own.format(limits=tmp_path / "limits.toml"))
    return config


def test_rf_points_of_every_rf_bench_once(tmp_path):
    points = cli.rf_points(write_config(tmp_path))
    assert points == [(-10.0, 100e3, 900e6), (0.0, 10e3, 900e6), (3.0, 10e3, 900e6), (3.0, 100e3, 900e6)]


def test_rf_points_of_the_project_configuration():
    assert (0.0, 10e3, 900e6) in cli.rf_points()
    assert (-10.0, 100e3, 900e6) in cli.rf_points()


def test_rf_row_without_its_conditions_fails(tmp_path):
    limits = LIMITS.replace("at = {pav_dbm = 0, rload = 10e3, freq = 900e6}", "at = {pav_dbm = 0}")
    with pytest.raises(cli.CommandError, match="row pce of the rf bench does not give"):
        cli.rf_points(write_config(tmp_path, limits=limits))


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(cli.CommandError, match="no configuration"):
        cli.rf_points(tmp_path / "absent.toml")
    config = write_config(tmp_path)
    (tmp_path / "limits.toml").unlink()
    with pytest.raises(cli.CommandError, match="which does not exist"):
        cli.rf_points(config)
    config.write_text("include = [")
    with pytest.raises(cli.CommandError, match="is not TOML"):
        cli.rf_points(config)


def test_configuration_without_an_rf_row_fails(tmp_path):
    own = 'include = "{limits}"\n'
    limits = LIMITS.split("[[spec]]\nname = \"draw\"")[0].replace("rf.", "ac.")
    with pytest.raises(cli.CommandError, match="no row of the rf bench"):
        cli.rf_points(write_config(tmp_path, own=own, limits=limits))


# FIRST CUT

def test_firstcut_prints_each_size_with_its_reason(capsys):
    assert cli.main(["firstcut", "--power", "-20", "--rload", "100e3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    for name in ("pmos_width_um", "nmos_width_um", "cx_ff", "cy_nmos_ff", "cy_pmos_ff", "vout_v", "model_range"):
        assert name in names
    assert "pav_dbm = -20" in lines


def test_firstcut_without_tables_fails(tmp_path, capsys):
    assert cli.main(["firstcut", "--tables", str(tmp_path)]) == 1
    assert "micawave firstcut: no table" in capsys.readouterr().err


def test_predict_prints_each_figure_on_a_line(capsys):
    assert cli.main(["predict", "--lseries", "47.5e-9", "--cshunt", "276e-15"]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    for name in ("pce_pct", "vout_v", "zin_re_ohm", "zin_im_ohm", "vterm_max_v", "mn1_voltage_distance"):
        assert name in names
    assert "match = given" in lines


def test_predict_with_half_a_match_fails(capsys):
    assert cli.main(["predict", "--lseries", "47.5e-9"]) == 1
    assert "both --lseries and --cshunt" in capsys.readouterr().err


def test_predict_without_its_netlist_fails(tmp_path, capsys):
    assert cli.main(["predict", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
