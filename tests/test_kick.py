import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import kick
import waveform

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LSB = 1 / 1024


def staircase(folder, case):
    os.makedirs(folder)
    shutil.copy(os.path.join(CASES, case), os.path.join(folder, "stage.dat"))
    with open(os.path.join(folder, "encoder.txt"), "w") as handle:
        handle.write("encoder 1\n")
    return folder


def test_same_run_adds_nothing(tmp_path):
    folder = staircase(str(tmp_path / "stage"), "stage_ramp.dat")
    levels, difference, largest = kick.kick(folder, folder)
    assert levels.size == 32
    assert np.max(np.abs(difference)) == 0.0
    assert largest == 0.0


def test_planted_errors_read_as_their_difference(tmp_path):
    # tests/cases/generate.py plants +0.3 and -0.4 LSB at levels 5 and 20 of stage_ramp.dat and the
    # reverse in stage_ramp_reordered.dat
    variant = staircase(str(tmp_path / "variant"), "stage_ramp.dat")
    reference = staircase(str(tmp_path / "reference"), "stage_ramp_reordered.dat")
    _, difference, largest = kick.kick(variant, reference)
    assert difference[5] == pytest.approx(0.7 * LSB, rel=1e-4)
    assert difference[20] == pytest.approx(-0.7 * LSB, rel=1e-4)
    assert np.max(np.abs(np.delete(difference, [5, 20]))) < 1e-9
    assert largest == pytest.approx(0.7 * LSB, rel=1e-4)


def test_kick_at_the_pins_reads_against_the_source(tmp_path):
    # tests/cases/generate.py: the pins of stage_ramp_kicked.dat carry 98 % of the source, and the
    # stage samples the pins exactly, so the kick is -2 % of each level
    variant = staircase(str(tmp_path / "variant"), "stage_ramp_kicked.dat")
    reference = staircase(str(tmp_path / "reference"), "stage_ramp_plain.dat")
    levels, difference, largest = kick.kick(variant, reference)
    assert difference == pytest.approx(-0.02 * levels, abs=1e-8)
    assert largest == pytest.approx(0.02 * 0.5, rel=1e-6)


def test_other_levels_are_refused(tmp_path):
    variant = staircase(str(tmp_path / "variant"), "stage_ramp.dat")
    reference = staircase(str(tmp_path / "reference"), "stage_ramp.dat")
    path = os.path.join(reference, "stage.dat")
    with open(path) as handle:
        lines = handle.read().splitlines()
    edited = lines[:2]
    for line in lines[2:]:
        fields = line.split()
        # every measured level 2 mV higher at the pins and at the source, the cycles at zero as they were
        if abs(float(fields[1]) - float(fields[2])) > 1e-3:
            for column, sign in ((1, 1), (2, -1), (3, 1), (4, -1)):
                fields[column] = f"{float(fields[column]) + sign * 1e-3:.7e}"
        edited.append(" ".join(fields))
    with open(path, "w") as handle:
        handle.write("\n".join(edited) + "\n")
    with pytest.raises(waveform.MeasurementError, match="same staircase levels"):
        kick.kick(variant, reference)


def test_sine_is_refused(tmp_path):
    folder = staircase(str(tmp_path / "sine"), "stage_sine.dat")
    with open(os.path.join(folder, "sine.txt"), "w") as handle:
        handle.write("sine_cycles 3\nsamples 28\nstart 4e-07\n")
    with pytest.raises(waveform.MeasurementError, match="holds a sine"):
        kick.kick(folder, folder)


def test_command_prints_the_largest_kick_or_fails(tmp_path):
    variant = staircase(str(tmp_path / "variant"), "stage_ramp.dat")
    reference = staircase(str(tmp_path / "reference"), "stage_ramp_reordered.dat")
    script = os.path.join(ROOT, "benches", "kick.py")
    result = subprocess.run([sys.executable, script, variant, reference], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == f"kick_mv = {0.7 * LSB * 1e3:.4f}"
    missing = subprocess.run([sys.executable, script, variant, str(tmp_path / "none")], capture_output=True,
                             text=True)
    assert missing.returncode == 1
    assert missing.stdout == ""
