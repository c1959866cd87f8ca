import math
import os
import subprocess
import sys

import pytest

import aperture
import waveform

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# tests/cases/generate_aperture.py: flash at +0.12 ns from p1e's fall with a 0.4 mV threshold offset, MDAC
# at -0.86 ns, rising ramps crossing from -0.6 ns in steps of 0.2 ns and falling ones half a step earlier;
# lat rises 0.05 ns after p1e falls, and the measurement counts from lat
FLASH_NS, MDAC_NS, STEP_NS, P1E_NS = 0.12 - 0.05, -0.86 - 0.05, 0.2, -0.05


def test_sweep_gives_both_instants(run_folder):
    figures = aperture.measure(run_folder("aperture_sweep.dat", "aperture.dat"))
    assert figures["comparator"] == 8
    assert figures["mdac_ns"] == pytest.approx(MDAC_NS, abs=1e-6)
    assert figures["mdac_spread_ns"] == pytest.approx(0.0, abs=1e-6)
    # the rising switch lies between 0.0 and 0.2 ns from p1e, the falling one between 0.1 and 0.3 ns
    assert figures["flash_ns"] == pytest.approx(0.15 + P1E_NS, abs=1e-6)
    assert abs(figures["flash_ns"] - FLASH_NS) <= STEP_NS / 4
    assert figures["flash_offset_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["flash_bracket_ns"] == pytest.approx(STEP_NS, abs=1e-6)
    assert figures["skew_ns"] == pytest.approx(figures["flash_ns"] - figures["mdac_ns"])
    assert figures["skew_mv"] == pytest.approx(figures["skew_ns"] * math.pi)
    assert figures["p1e_ns"] == pytest.approx(P1E_NS, abs=1e-6)


def test_calibration_removes_gain_and_offset(run_folder):
    figures = aperture.measure(run_folder("aperture_sweep.dat", "aperture.dat"))
    assert figures["mdac_gain"] == pytest.approx(7.96, rel=1e-6)
    assert figures["mdac_offset_mv"] == pytest.approx(2.0 / 7.96, rel=1e-6)


def test_decisions_that_change_side_twice_are_refused(run_folder):
    with pytest.raises(waveform.MeasurementError, match="more than once"):
        aperture.measure(run_folder("aperture_change_twice.dat", "aperture.dat"))


def test_instant_outside_the_sweep_is_refused(run_folder):
    with pytest.raises(waveform.MeasurementError, match="outside the sweep"):
        aperture.measure(run_folder("aperture_outside.dat", "aperture.dat"))


def test_refused_run_prints_no_figure(run_folder):
    folder = run_folder("aperture_change_twice.dat", "aperture.dat")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "aperture.py")],
                            env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "more than once" in result.stderr


def test_missing_data_is_refused(tmp_path):
    with pytest.raises(waveform.MeasurementError, match="missing"):
        aperture.measure(str(tmp_path))


@pytest.mark.parametrize("offsets, before, switch, bracket", [
    ([0.0, 1.0, 2.0, 3.0], [True, True, False, False], 1.5, 1.0),
    ([3.0, 0.0, 2.0, 1.0], [False, True, False, True], 1.5, 1.0),
    ([0.0, 1.0, 2.0], [True, False, False], 0.5, 1.0),
])
def test_switch_point_in_any_order(offsets, before, switch, bracket):
    assert aperture.switch_point(offsets, before, "rising") == pytest.approx((switch, bracket))


@pytest.mark.parametrize("before, reason", [
    ([True, False, True, False], "more than once"),
    ([False, True, True, True], "more than once"),
    ([True, True, True, True], "outside the sweep"),
    ([False, False, False, False], "outside the sweep"),
])
def test_switch_point_refuses(before, reason):
    with pytest.raises(waveform.MeasurementError, match=reason):
        aperture.switch_point([0.0, 1.0, 2.0, 3.0], before, "falling")


def test_calibration_needs_both_codes():
    points = [(0.0, 0, 0.0, 0.5), (0.015, 0, 0.12, 0.5), (-0.015, 0, -0.12, 0.5)]
    with pytest.raises(waveform.MeasurementError, match="do not fix"):
        aperture.calibration(points)


def test_static_level_near_a_threshold_is_refused():
    points = [(0.0, 0, 0.0, 0.5), (0.029, 0, 0.232, 0.5), (0.047, 1, -0.124, 0.5)]
    with pytest.raises(waveform.MeasurementError, match="guard"):
        aperture.calibration(points)
