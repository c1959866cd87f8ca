"""Residue nonlinearity and gain error from the linearity bench."""

import os

import numpy as np

import waveform

IDEAL_GAIN = 8.0
ZERO_BAND = 0.5e-3
INPUT_LEVELS = 21


def fit_residue(vin, vres):
    """Least-squares line of residue against input.

    Returns the worst deviation from the line (V) and the gain error
    against 8 (percent).
    """
    vin = np.asarray(vin, dtype=float)
    vres = np.asarray(vres, dtype=float)
    if vin.size != vres.size:
        raise waveform.MeasurementError("input and residue differ in length")
    if vin.size < 5:
        raise waveform.MeasurementError(f"only {vin.size} points")
    if np.ptp(vin) <= 0:
        raise waveform.MeasurementError("input does not move")

    slope, intercept = np.polyfit(vin, vres, 1)
    deviation = np.max(np.abs(vres - (slope * vin + intercept)))
    gain_error = (slope / IDEAL_GAIN - 1.0) * 100.0
    return float(deviation), float(gain_error)


def sampled_points(table):
    """Input at each sampling instant and residue at its hold instant.

    Leading cycles at zero input are the settling cycles and are left out.
    """
    time = table["time"]
    vin = table["vinp"] - table["vinn"]
    vout = table["outp"] - table["outn"]
    points = []
    for sample, _, hold in waveform.cycles(time, table["p1e"], table["p2"]):
        points.append((waveform.value_at(time, vin, sample), waveform.value_at(time, vout, hold)))
    while points and abs(points[0][0]) < ZERO_BAND:
        points.pop(0)
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def measure(folder):
    columns = ["time", "vinp", "vinn", "outp", "outn", "p1e", "p2"]
    table = waveform.read_table(os.path.join(folder, "linearity.dat"), columns)
    vin, vres = sampled_points(table)
    if vin.size != INPUT_LEVELS:
        raise waveform.MeasurementError(f"{vin.size} input levels, expected {INPUT_LEVELS}")
    deviation, gain_error = fit_residue(vin, vres)
    return {"deviation_mv": deviation * 1e3, "gain_error_pct": gain_error}


if __name__ == "__main__":
    waveform.main(measure)
