"""Writes the synthetic cases of the aperture measurement's tests.

Every aperture_*.dat file in this folder is written by this script; run it
from the project root with `python3 tests/cases/generate_aperture.py`.
"""

import numpy as np

from generate import EDGE, P1E_FALL, P2_FALL, P2_RISE, PERIOD, VDD, write

LAT_DELAY = 0.05e-9
DECIDED = 49e-9
VREFP, VREFN = 0.849, 0.351
SLOPE = 10e6
LEAD, TRAIL = 6e-9, 4e-9
RAMP_ROWS = 1e-9
COMPARATOR = 8


def thresholds(vref):
    return [(2 * j - 15) * vref / 16 for j in range(1, 15)]


def schedule(settle, offsets, earliest, step):
    """The cycles of the deck: settle at zero, statics first, in the middle and last, ramps between.

    A static is ("static", level); a ramp is ("ramp", direction, crossing
    offset from p1e's half crossing), up and down in turn, the falling ones
    half a step earlier.
    """
    threshold = thresholds(VREFP - VREFN)[COMPARATOR - 1]
    statics = [threshold - 15.625e-3, threshold + 31.25e-3, threshold + 15.625e-3]
    ramps = []
    for i in range(offsets):
        ramps.append(("ramp", 1, earliest + i * step))
        ramps.append(("ramp", -1, earliest + i * step - step / 2))
    middle = offsets
    return ([("static", 0.0)] * settle + [("static", statics[0])] + ramps[:middle]
            + [("static", statics[1])] + ramps[middle:] + [("static", statics[2])])


def input_at(cycle, moment):
    """Differential input of a cycle at moment from p1e's half crossing."""
    if cycle[0] == "static":
        return cycle[1]
    _, direction, crossing = cycle
    threshold = thresholds(VREFP - VREFN)[COMPARATOR - 1]
    return threshold + direction * SLOPE * min(max(moment - crossing, -LEAD), TRAIL)


def aperture_case(name, flash=0.12e-9, mdac=-0.86e-9, threshold_offset=0.4e-3, gain=7.96, reference=0.9955,
                  offset=2e-3, settle=2, offsets=6, earliest=-0.6e-9, step=0.2e-9, flipped=()):
    """An ideal stage whose flash decides on the input at flash and whose MDAC samples it at mdac.

    Both instants are from p1e's half crossing. Every comparator's
    threshold sits threshold_offset above the ladder's, and the residue is
    gain vin - reference D vref + offset. The decision of comparator 8 is
    inverted in the measured cycles listed in flipped.
    """
    vref = VREFP - VREFN
    cycles = schedule(settle, offsets, earliest, step)
    rows = []
    for number, cycle in enumerate(cycles):
        start = number * PERIOD
        sampled = input_at(cycle, flash)
        above = [sampled > level + threshold_offset for level in thresholds(vref)]
        if number - settle in flipped:
            above[COMPARATOR - 1] = not above[COMPARATOR - 1]
        code = sum(above) - 7
        vres = gain * input_at(cycle, mdac) - reference * code * vref + offset

        corners = {
            "p1e": [(0, VDD), (P1E_FALL - EDGE, VDD), (P1E_FALL + EDGE, 0), (PERIOD - EDGE, 0)],
            "lat": [(0, 0), (P1E_FALL + LAT_DELAY - EDGE, 0), (P1E_FALL + LAT_DELAY + EDGE, VDD), (PERIOD - EDGE, VDD)],
            "p2": [(0, 0), (P2_RISE - EDGE, 0), (P2_RISE + EDGE, VDD), (P2_FALL - EDGE, VDD), (P2_FALL + EDGE, 0),
                   (PERIOD - EDGE, 0)],
            "decided": [(0, 0), (DECIDED - EDGE, 0), (DECIDED, VDD), (PERIOD - EDGE, VDD)],
            "out": [(0, 0), (P2_RISE - EDGE, 0), (P2_RISE + EDGE, vres), (P2_FALL - EDGE, vres), (P2_FALL + EDGE, 0),
                    (PERIOD - EDGE, 0)],
        }
        times = {moment for signal in corners.values() for moment, _ in signal}
        if cycle[0] == "ramp":
            first = P1E_FALL + cycle[2] - LEAD
            times |= {first + k * RAMP_ROWS for k in range(int(round((LEAD + TRAIL) / RAMP_ROWS)) + 1)}
        for moment in sorted(times):
            value = {name: float(np.interp(moment, *zip(*signal))) for name, signal in corners.items()}
            vin = input_at(cycle, moment - P1E_FALL)
            q = [value["decided"] if high else 0.0 for high in above]
            qb = [0.0 if high else value["decided"] for high in above]
            rows.append([start + moment, 0.6 + vin / 2, 0.6 - vin / 2, 0.6 + value["out"] / 2, 0.6 - value["out"] / 2,
                         VREFP, VREFN, value["p1e"], value["p2"], value["lat"], VDD] + q + qb)
    columns = ["time", "vinp", "vinn", "outp", "outn", "vrefp", "vrefn", "p1e", "p2", "lat", "vdd"]
    columns += [f"q{j}" for j in range(1, 15)] + [f"qb{j}" for j in range(1, 15)]
    write(name, columns, rows, generator="tests/cases/generate_aperture.py", form=".10g")


if __name__ == "__main__":
    aperture_case("aperture_sweep.dat")
    aperture_case("aperture_change_twice.dat", flipped=(3,))
    aperture_case("aperture_outside.dat", flash=3e-9)
