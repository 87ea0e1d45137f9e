import math

import pytest

from conftest import CASES
from ledrx import runs


def test_ngspice_log_figures():
    figures = runs.printed((CASES / "ac_run.log").read_text())
    assert figures == {"icore_ma": [3.68469], "ratio": [30.102], "mixer_gate_v": [0.45],
                       "av_db": [15.84431], "f_peak_ghz": [2.43]}


def test_repeated_and_garbled_figures_are_kept():
    figures = runs.printed("x = 1\nx = 2e-3\ny = 0.4.5\nTEMP = 27 and TNOM = 27\n")
    assert figures["x"] == [1.0, 2e-3]
    assert math.isnan(figures["y"][0])
    assert "TEMP" not in figures


def test_meas_lines_with_their_window():
    figures = runs.printed("fast_off            =  1.237786e-09 at=  2.000000e-06\n"
                           "g_off               =  1.281655e-02 from=  1.800000e-06 to=  2.000000e-06\n"
                           "tp                  =  5.273000e-08 targ=  1.535200e-07 trig=  1.007900e-07\n")
    assert figures == {"fast_off": [1.237786e-09], "g_off": [1.281655e-02], "tp": [5.273e-08]}


def test_post_log_adds_to_run_log(tmp_path):
    (tmp_path / "run.log").write_text("mixer_gate_v = 0.45\n")
    (tmp_path / "post.log").write_text("s11_db = -20.6\nk_min = 22.4\n")
    figures = runs.folder_figures(tmp_path)
    assert runs.single(figures, "s11_db", tmp_path) == -20.6
    assert runs.single(figures, "mixer_gate_v", tmp_path) == 0.45


def test_missing_log_or_spice_error_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runs.folder_figures(tmp_path)
    (tmp_path / "run.log").write_text("av_db = 15.8\nError: no such vector v(mg)\n")
    with pytest.raises(ValueError):
        runs.folder_figures(tmp_path)


def test_single_value_needed():
    figures = {"a": [1.0, 2.0], "b": [math.nan], "c": [3.0]}
    assert runs.single(figures, "c", "run") == 3.0
    for name in ("a", "b", "d"):
        with pytest.raises(ValueError):
            runs.single(figures, name, "run")
