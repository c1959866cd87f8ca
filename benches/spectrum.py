"""SNDR and SFDR of a coherently sampled sine."""

import math

import numpy as np

import waveform

LEAST_SAMPLES = 16


def bin_powers(record):
    """Mean-square power of every bin from DC to Nyquist, one-sided."""
    count = record.size
    power = 2.0 * np.abs(np.fft.rfft(record) / count) ** 2
    power[0] /= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    return power


def whole_cycles(cycles):
    try:
        whole = int(round(float(cycles)))
    except (TypeError, ValueError):
        raise waveform.MeasurementError(f"cycle count {cycles!r} is not a number") from None
    if not math.isclose(float(cycles), whole, rel_tol=0.0, abs_tol=1e-9):
        raise waveform.MeasurementError(f"{cycles} cycles is not a whole number, so the record is not coherent")
    return whole


def figures(record, cycles):
    """SNDR and SFDR in dB of a record that holds exactly `cycles` periods of its sine.

    The record is taken as it stands, without a window. DC is left out of
    both figures. The cycle count and the record length must have no common
    factor, so that every sample falls at its own phase and no harmonic
    folds onto the signal or DC.
    """
    samples = np.asarray(record, dtype=float)
    if samples.ndim != 1:
        raise waveform.MeasurementError(f"record has {samples.ndim} dimensions, expected one")
    count = samples.size
    if count < LEAST_SAMPLES:
        raise waveform.MeasurementError(f"{count} samples, at least {LEAST_SAMPLES}")
    if not np.all(np.isfinite(samples)):
        raise waveform.MeasurementError("record holds a value that is not finite")
    signal_bin = whole_cycles(cycles)
    if not 0 < signal_bin < count / 2:
        raise waveform.MeasurementError(f"{signal_bin} cycles in {count} samples lies outside the first Nyquist zone")
    if math.gcd(signal_bin, count) != 1:
        raise waveform.MeasurementError(
            f"{signal_bin} cycles and {count} samples share a factor, so the samples repeat")

    power = bin_powers(samples)
    signal = power[signal_bin]
    others = np.delete(power, [0, signal_bin])
    largest = int(np.argmax(others))
    if signal <= others[largest]:
        spur_bin = largest + 1 if largest + 1 < signal_bin else largest + 2
        raise waveform.MeasurementError(
            f"bin {spur_bin} holds more power than the signal in bin {signal_bin}")
    return {
        "sndr_db": 10.0 * math.log10(signal / np.sum(others)),
        "sfdr_db": 10.0 * math.log10(signal / others[largest]),
    }
