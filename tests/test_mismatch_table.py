import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import mismatch_table  # noqa: E402

FIGURES = {"error_lsb": 0.8, "step_lsb": 0.3, "fit_deviation_lsb": 0.2, "gain_error_pct": -0.05, "cm_error_mv": 4.0,
           "offset_mv": 1.1, "ota_offset_mv": 0.9, "residue_peak_mv": 480.0}


def sample(run, number, figures):
    folder = os.path.join(run, "spec", "stage", f"tt_sample_{number}")
    os.makedirs(folder)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def test_table_gives_the_step_figures(tmp_path, capsys):
    sample(tmp_path, 1, FIGURES)
    sample(tmp_path, 2, dict(FIGURES, step_lsb=0.7, gain_error_pct=0.15))
    mismatch_table.main(str(tmp_path))
    text = capsys.readouterr().out
    assert "| largest step at a transition, less the fitted slope (step_lsb) | LSB | 0.3 | 0.5 |" in text
    assert "(gain_error_pct) | % | -0.05 | 0.05 |" in text
    assert "(fit_deviation_lsb) | LSB | 0.2 | 0.2 |" in text
    assert "step_lsb over 0.5 LSB: 1 of 2 samples" in text


def test_sample_without_the_step_is_a_miss(tmp_path, capsys):
    sample(tmp_path, 1, FIGURES)
    sample(tmp_path, 2, {name: value for name, value in FIGURES.items() if name != "step_lsb"})
    with pytest.raises(SystemExit) as stop:
        mismatch_table.main(str(tmp_path))
    assert stop.value.code == 1
    assert "miss: tt_sample_2: no step_lsb" in capsys.readouterr().out
