import os
import subprocess
import sys

import numpy as np
import pytest

import linearity
import waveform
from conftest import ROOT

INPUTS = np.linspace(-62.5e-3, 62.5e-3, 21)


def test_straight_line_has_no_deviation():
    deviation, gain_error = linearity.fit_residue(INPUTS, 8 * INPUTS + 0.01)
    assert deviation == pytest.approx(0, abs=1e-12)
    assert gain_error == pytest.approx(0, abs=1e-9)


def test_gain_error_sign_and_size():
    assert linearity.fit_residue(INPUTS, 8.08 * INPUTS)[1] == pytest.approx(1.0)
    assert linearity.fit_residue(INPUTS, 7.92 * INPUTS)[1] == pytest.approx(-1.0)
    assert linearity.fit_residue(INPUTS, -8 * INPUTS)[1] == pytest.approx(-200.0)


@pytest.mark.parametrize("bump", [1e-3, -1e-3])
def test_single_point_off_the_line(bump):
    # a point at the centre moves only the intercept, by bump / 21
    residue = 8 * INPUTS
    residue[10] += bump
    deviation, gain_error = linearity.fit_residue(INPUTS, residue)
    assert deviation == pytest.approx(1e-3 * 20 / 21, rel=1e-9)
    assert gain_error == pytest.approx(0, abs=1e-9)


def test_worst_deviation_in_both_orders():
    residue = 8 * INPUTS
    residue[3] += 0.4e-3
    residue[17] -= 0.9e-3
    forward = linearity.fit_residue(INPUTS, residue)[0]
    backward = linearity.fit_residue(INPUTS[::-1], residue[::-1])[0]
    assert forward == pytest.approx(backward)
    # the larger bump sets the figure, less what the line takes of it
    assert 0.7e-3 < forward < 0.9e-3


def test_too_few_points_fail():
    with pytest.raises(waveform.MeasurementError):
        linearity.fit_residue(INPUTS[:3], 8 * INPUTS[:3])


def test_bench_record_sampled_at_the_right_edges(run_folder):
    folder = run_folder("linearity_bump.dat", "linearity.dat")
    figures = linearity.measure(folder)
    assert figures["deviation_mv"] == pytest.approx(20 / 21, rel=1e-4)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-3)


def garble(lines):
    return lines[:40] + [lines[40].replace("e-0", "e-0x", 1)] + lines[41:]


def test_garbled_record_fails(edited_case):
    folder = edited_case("linearity_bump.dat", "linearity.dat", garble)
    with pytest.raises(waveform.MeasurementError, match="not a number"):
        linearity.measure(folder)


def test_truncated_record_fails(edited_case):
    folder = edited_case("linearity_bump.dat", "linearity.dat", lambda lines: lines[:120])
    with pytest.raises(waveform.MeasurementError, match="input levels"):
        linearity.measure(folder)


def test_script_exits_non_zero_without_its_record(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "linearity.py")],
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
