import math

import numpy as np
import pytest

import spectrum
import waveform

AMPLITUDE = 0.48


def sine(count, cycles, amplitude=AMPLITUDE, phase=0.3, offset=0.0):
    n = np.arange(count)
    return offset + amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


def test_pure_sine_with_offset():
    record = sine(64, 7, offset=0.02)
    figures = spectrum.figures(record, 7)
    assert figures["sndr_db"] > 250
    assert figures["sfdr_db"] > 250


@pytest.mark.parametrize("count, cycles, order", [(64, 7, 3), (64, 7, 2), (64, 7, 5), (28, 3, 3), (29, 3, 3)])
def test_harmonic_at_minus_50_dbc(count, cycles, order):
    # the fifth harmonic of 7 in 64 folds to bin 29
    spur = AMPLITUDE * 10 ** (-50 / 20)
    record = sine(count, cycles) + sine(count, order * cycles, amplitude=spur, phase=1.1)
    figures = spectrum.figures(record, cycles)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(50.0, abs=0.1)


def test_two_spurs_add_in_sndr_only():
    spur = AMPLITUDE * 10 ** (-60 / 20)
    record = sine(64, 7) + sine(64, 14, amplitude=spur) + sine(64, 21, amplitude=spur, phase=2.0)
    figures = spectrum.figures(record, 7)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60.0 - 10 * math.log10(2), abs=0.01)


def test_tone_at_nyquist_counts_once():
    # a tone a(-1)^n has mean square a^2, and a sine of amplitude A has A^2/2
    level = 1e-3
    record = sine(64, 7) + level * (-1.0) ** np.arange(64)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / level ** 2)
    assert spectrum.figures(record, 7)["sfdr_db"] == pytest.approx(expected, abs=0.01)


def test_white_noise_sets_sndr():
    count, cycles, sigma = 4096, 1001, 1e-4
    noise = np.random.default_rng(7).normal(0.0, sigma, count)
    figures = spectrum.figures(sine(count, cycles) + noise, cycles)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / sigma ** 2)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["sfdr_db"] > figures["sndr_db"] + 20


def test_figures_do_not_depend_on_scale():
    record = sine(64, 7) + sine(64, 21, amplitude=1e-3)
    assert spectrum.figures(record, 7) == pytest.approx(spectrum.figures(1e3 * record, 7))


@pytest.mark.parametrize("cycles, match", [
    (7.3, "not a whole number"),
    ("seven", "not a number"),
    (8, "share a factor"),
    (0, "Nyquist zone"),
    (33, "Nyquist zone"),
])
def test_non_coherent_cycle_counts_refuse(cycles, match):
    with pytest.raises(waveform.MeasurementError, match=match):
        spectrum.figures(sine(64, 7), cycles)


def test_short_record_refuses():
    with pytest.raises(waveform.MeasurementError, match="at least"):
        spectrum.figures(sine(15, 2), 2)


def test_wrong_cycle_count_refuses():
    with pytest.raises(waveform.MeasurementError, match="holds more power than the signal"):
        spectrum.figures(sine(64, 7), 9)


@pytest.mark.parametrize("record, match", [
    (np.full(64, 0.6), "more power than the signal"),
    (np.where(np.arange(64) == 10, np.nan, sine(64, 7)), "not finite"),
    (sine(64, 7).reshape(8, 8), "dimensions"),
])
def test_garbled_records_refuse(record, match):
    with pytest.raises(waveform.MeasurementError, match=match):
        spectrum.figures(record, 7)
