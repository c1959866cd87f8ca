import math
import os

import numpy as np
import pytest

import settling
import waveform

PERIOD = 100e-9


def expected(step, tau):
    return abs(step) * math.exp(-0.4 * PERIOD / tau)


def test_known_exponentials(run_folder):
    folder = run_folder("settling_three_steps.dat", "settling.dat")
    table = waveform.read_table(os.path.join(folder, "settling.dat"), ["time", "outp", "outn", "p1e", "p2"])
    errors = settling.settling_errors(table["time"], table["outp"] - table["outn"], table["p1e"], table["p2"])
    cases = [(0.5, 4e-9), (-0.5, 5e-9), (-0.25, 4.5e-9)]
    assert len(errors) == 3
    for error, (step, tau) in zip(errors, cases):
        # the judged value falls short of the final one, in the step's direction
        assert error == pytest.approx(-math.copysign(expected(step, tau), step), rel=0.02)


@pytest.mark.parametrize("case", ["settling_three_steps.dat", "settling_reordered.dat"])
def test_worst_case_in_either_order(run_folder, case):
    figures = settling.measure(run_folder(case, "settling.dat"))
    assert figures["error_mv"] == pytest.approx(expected(0.5, 5e-9) * 1e3, rel=0.02)


def record_with_one_longer_amplify(length):
    """Four normal cycles, one amplify of the given length with a 0.5 V step of 5 ns, one more cycle."""
    time = np.linspace(0, 3e-6, 30001)
    p1e = np.zeros_like(time)
    p2 = np.zeros_like(time)
    vout = np.zeros_like(time)
    starts = [0.05e-6, 0.15e-6, 0.25e-6, 0.35e-6, 1.35e-6]
    for start in starts[:4]:
        p1e[(time > start - 100e-9) & (time < start - 2e-9)] = 1.2
        p2[(time > start) & (time < start + 48.5e-9)] = 1.2
    p1e[(time > 0.45e-6 - 100e-9) & (time < 0.45e-6 - 2e-9)] = 1.2
    long_start = 0.45e-6
    amplify = (time > long_start) & (time < long_start + length)
    p2[amplify] = 1.2
    vout[amplify] = 0.5 * (1 - np.exp(-(time[amplify] - long_start) / 5e-9))
    p1e[(time > 1.5e-6) & (time < 1.598e-6)] = 1.2
    p2[(time > 1.6e-6) & (time < 1.6485e-6)] = 1.2
    return time, vout, p1e, p2


# the settling bench's long amplify of about 4.5 periods, and one of ten
@pytest.mark.parametrize("length", [448.5e-9, 948.5e-9])
def test_judged_from_amplify_start_not_from_sampling(length):
    errors = settling.settling_errors(*record_with_one_longer_amplify(length))
    assert len(errors) == 1
    assert abs(errors[0]) == pytest.approx(0.5 * math.exp(-8), rel=0.05)


def test_amplify_of_two_and_a_half_periods_is_not_long():
    with pytest.raises(waveform.MeasurementError, match="no long amplify"):
        settling.settling_errors(*record_with_one_longer_amplify(248.5e-9))


def test_record_without_long_amplify_fails(run_folder):
    folder = run_folder("linearity_bump.dat", "settling.dat")
    with pytest.raises(waveform.MeasurementError, match="no long amplify"):
        settling.measure(folder)


def test_missing_record_fails(tmp_path):
    with pytest.raises(waveform.MeasurementError, match="missing"):
        settling.measure(str(tmp_path))


def test_garbled_record_fails(edited_case):
    folder = edited_case("settling_three_steps.dat", "settling.dat",
                         lambda lines: lines[:3] + ["1e-9 2"] + lines[3:])
    with pytest.raises(waveform.MeasurementError, match="fields"):
        settling.measure(folder)
