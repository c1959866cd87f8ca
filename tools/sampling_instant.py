"""Effective sampling instant of the MDAC in a stage run with a sine input.

The reconstruction of every measured cycle, (D Vref + Vres) / 8, is set
against the input at the pins shifted by a trial time from p1e's half
crossing, and the shift that leaves the least rms difference is printed,
with that difference.

    python3 tools/sampling_instant.py RUN_FOLDER [RUN_FOLDER ...]
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import stage  # noqa: E402
import waveform  # noqa: E402

SHIFTS = np.arange(-3e-9, 3e-9 + 1e-12, 0.01e-9)


def best_shift(folder):
    cycles, settle, sine, table = stage.read_cycles(folder)
    if sine is None:
        raise SystemExit(f"{folder}: not a sine run")
    time, vin = table["time"], table["vinp"] - table["vinn"]
    measured = cycles[settle:]
    rms = []
    for shift in SHIFTS:
        errors = [(c["code"] * c["vref"] + c["vres"]) / 8 - waveform.value_at(time, vin, c["sample"] + shift)
                  for c in measured]
        rms.append(float(np.sqrt(np.mean(np.square(errors)))))
    best = int(np.argmin(rms))
    if best in (0, len(SHIFTS) - 1):
        raise SystemExit(f"{folder}: the best shift lies at the end of the search")
    return SHIFTS[best], rms[best]


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    for folder in sys.argv[1:]:
        try:
            shift, rms = best_shift(folder)
        except waveform.MeasurementError as error:
            print(f"{folder}: no figure: {error}")
            continue
        print(f"{folder}: shift_ns = {shift * 1e9:.2f}, rms_uv = {rms * 1e6:.1f}")
