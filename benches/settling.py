"""Residue settling error 0.4/fclk into amplify, from the settling bench."""

import os

import numpy as np

import waveform

JUDGED_FRACTION = 0.4
LONG_AMPLIFY = 3.0
CASES = 3
# the supply ramp of benches/settling.sp; at 10 MHz the clock generator gives part pulses on it
POWER_UP = 100e-9


def settling_errors(time, vout, p1e, p2):
    """Error at 0.4 periods into each long amplify against its final value.

    A long amplify lasts at least three normal periods, and the period is
    the least spacing of the amplify starts. Returns one error (V) for
    each long amplify, in the order of the record.
    """
    marks = waveform.cycles(time, p1e, p2, after=POWER_UP)
    starts = np.array([start for _, start, _ in marks])
    if starts.size < 3:
        raise waveform.MeasurementError("fewer than three cycles")
    period = float(np.min(np.diff(starts)))

    errors = []
    for _, start, hold in marks:
        if hold - start < LONG_AMPLIFY * period:
            continue
        judged = waveform.value_at(time, vout, start + JUDGED_FRACTION * period)
        final = waveform.value_at(time, vout, hold)
        errors.append(judged - final)
    if not errors:
        raise waveform.MeasurementError("no long amplify in the record")
    return errors


def measure(folder):
    columns = ["time", "outp", "outn", "p1e", "p2"]
    table = waveform.read_table(os.path.join(folder, "settling.dat"), columns)
    errors = settling_errors(table["time"], table["outp"] - table["outn"], table["p1e"], table["p2"])
    if len(errors) != CASES:
        raise waveform.MeasurementError(f"{len(errors)} long amplifies, expected {CASES}")
    return {"error_mv": max(abs(error) for error in errors) * 1e3}


if __name__ == "__main__":
    waveform.main(measure)
