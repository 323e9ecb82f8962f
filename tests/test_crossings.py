import pytest

from scripts import crossings

TYPICAL = """No. of Data Rows : 30143
delay_rise          =  3.430000e-10 targ=  4.003430e-07 trig=  4.000000e-07
delay_rise_ns = 0.343
static_low_na = 0.0060781
x_400 ones 2 mirror -164.293
Note: Simulation executed from .control section
"""
SLOW = """delay_rise_ns = 0.55009
static_low_na = nan
"""


def write(folder, bench, corner, text):
    log = folder / bench / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


# KNOWN ANSWER

def test_table_of_two_corners(tmp_path, capsys):
    write(tmp_path, "blk_level_down", "typical", TYPICAL)
    write(tmp_path, "blk_level_down", "slow", SLOW)
    assert crossings.main([str(tmp_path), "--corners", "typical,slow", "--benches", "blk_level_down"]) == 0
    assert capsys.readouterr().out.splitlines()[2:7] == [
        "| figure | typical | slow |",
        "|---|---|---|",
        "| run | ok | ok |",
        "| delay_rise_ns | 0.343 | 0.5501 |",
        "| static_low_na | 0.006078 | nan |",
    ]


# MISSING OR GARBLED INPUT

def test_missing_run_fails(tmp_path, capsys):
    write(tmp_path, "blk_level_down", "typical", TYPICAL)
    assert crossings.main([str(tmp_path), "--corners", "typical,slow", "--benches", "blk_level_down"]) == 1
    assert "| run | ok | missing |" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    assert crossings.main([str(tmp_path / "none"), "--corners", "typical", "--benches", "blk_bias"]) == 1


def test_ngspice_error_voids_the_run(tmp_path):
    write(tmp_path, "blk_x_charge", "typical", 'Error: RHS "ones[index]" invalid\ng_total = 0.003\n')
    status, figures = crossings.read_run(tmp_path / "blk_x_charge" / "typical" / "run.log")
    assert status == "void: 1 error lines"
    assert figures == {"g_total": 0.003}


def test_log_without_figures_is_void(tmp_path):
    write(tmp_path, "blk_bias", "typical", "Note: Simulation executed from .control section\n")
    assert crossings.read_run(tmp_path / "blk_bias" / "typical" / "run.log")[0] == "void: no figures"


def test_garbled_figure_is_an_error(tmp_path):
    write(tmp_path, "blk_bias", "typical", "vb_v = 0.77x\n")
    with pytest.raises(crossings.GarbledLog, match="vb_v"):
        crossings.read_run(tmp_path / "blk_bias" / "typical" / "run.log")


def test_garbled_figure_fails_the_table(tmp_path):
    write(tmp_path, "blk_bias", "typical", "vb_v = 0.77x\n")
    assert crossings.main([str(tmp_path), "--corners", "typical", "--benches", "blk_bias"]) == 1
