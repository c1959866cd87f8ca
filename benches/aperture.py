"""Effective sampling instants of the flash and of the MDAC, and the skew between them.

Every measured cycle either holds a static level or ramps up or down
through one comparator's threshold, crossing it at its own offset from
p1e's half crossing. The flash's instant is the offset at which that
comparator's decisions change side, and the MDAC's is the time at which
the input at the pins, on the line fitted to them while they track,
equalled the value that the residue gives. Both are printed in ns from
lat's half crossing, negative before it: lat starts the comparators and is
the edge that the clock generator never moves, while p1e, which opens the
MDAC's top plates, may be moved against it (benches/clockgen_delayed.spice).
"""

import math
import os

import numpy as np

import stage
import waveform

COMPARATORS = stage.COMPARATORS
ZERO_BAND = stage.ZERO_BAND
MOST_SETTLE_CYCLES = stage.MOST_SETTLE_CYCLES
# Every window counts from lat rising. The level of a cycle is read before lat rises, because the
# latches and then the sampling switches kick the pins by up to 2 mV from then on.
LEVEL_WINDOW = (-3e-9, -0.3e-9)
FLAT_BAND = 0.1e-3
# A ramp's crossing is read on a line fitted to the pins while they still track, before lat rises,
# not on the pins after it: the latches' kicks move them by up to 2 mV, and once p1 opens the lighter
# load shortens their lag behind the source. Both instants are then timed on that one line.
FIT_WINDOW = (-1.5e-9, -0.3e-9)
FIT_RESIDUE = 50e-6
LEAST_SLOPE = 1e6
SLOPE_MISMATCH = 0.05
MDAC_WINDOW = (-4e-9, 3e-9)
# lat rises within this window about p1e's fall
LAT_WINDOW = (-2e-9, 1e-9)
# a full-scale 1 MHz sine at its steepest changes by 0.5 V x 2 pi x 1 MHz = 3.14 mV/ns
SINE_SLOPE = 0.5 * 2 * math.pi * 1e6

COLUMNS = ["time", "vinp", "vinn", "outp", "outn", "vrefp", "vrefn", "p1e", "p2", "lat", "vdd"]
Q_NAMES = [f"q{j}" for j in range(1, COMPARATORS + 1)]
QB_NAMES = [f"qb{j}" for j in range(1, COMPARATORS + 1)]


def window(time, signal, sample, span):
    """The signal over sample + span, its ends interpolated."""
    start, stop = sample + span[0], sample + span[1]
    if start < time[0] or stop > time[-1]:
        raise waveform.MeasurementError(f"{start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, signal)


def level_before(time, vin, sample):
    """The input's mean before the sampling edge, or None where it moves, and its largest magnitude there."""
    _, values = window(time, vin, sample, LEVEL_WINDOW)
    peak = float(np.max(np.abs(values)))
    if np.ptp(values) > FLAT_BAND:
        return None, peak
    return float(np.mean(values)), peak


def ramp_line(time, vin, sample):
    """Slope and value at the sampling edge of the ramp at the pins, from a line fitted while they track."""
    points, values = window(time, vin, sample, FIT_WINDOW)
    slope, value = np.polyfit(points - sample, values, 1)
    residue = np.max(np.abs(values - (slope * (points - sample) + value)))
    if residue > FIT_RESIDUE:
        raise waveform.MeasurementError(
            f"the input at {sample:.4g} s strays {residue * 1e6:.0f} uV from a line, so it is neither static nor a ramp")
    if abs(slope) < LEAST_SLOPE:
        raise waveform.MeasurementError(f"the input at {sample:.4g} s moves at {slope * 1e-6:.3g} mV/ns, not a ramp")
    return float(slope), float(value)


def read_cycles(folder):
    """Every cycle's marks, decisions and residue, the index of the first measured one and the table."""
    table = waveform.read_table(os.path.join(folder, "aperture.dat"), COLUMNS + Q_NAMES + QB_NAMES)
    time = table["time"]
    half = 0.5 * float(np.max(table["vdd"]))
    vin = table["vinp"] - table["vinn"]
    lat_rises = waveform.crossings(time, table["lat"], half, rising=True)

    cycles = []
    for p1e, _, hold in waveform.cycles(time, table["p1e"], table["p2"]):
        at = lambda name, when=hold: waveform.value_at(time, table[name], when)
        q = [at(name) for name in Q_NAMES]
        qb = [at(name) for name in QB_NAMES]
        rises = lat_rises[(lat_rises > p1e + LAT_WINDOW[0]) & (lat_rises < p1e + LAT_WINDOW[1])]
        # a cycle without one lat edge near p1e keeps p1e's instant, and is refused if it is measured
        sample = float(rises[0]) if rises.size == 1 else p1e
        level, peak = level_before(time, vin, sample)
        cycles.append({
            "sample": sample,
            "hold": hold,
            "code": stage.code_from_flash(q, qb, half),
            "above": [high > half for high in q],
            "vres": at("outp") - at("outn"),
            "vref": at("vrefp") - at("vrefn"),
            "vref_sample": at("vrefp", sample) - at("vrefn", sample),
            "p1e": p1e - sample if rises.size == 1 else None,
            "level": level,
            "peak": peak,
        })

    settle = 0
    while settle < len(cycles) and cycles[settle]["peak"] < ZERO_BAND:
        settle += 1
    if settle == 0:
        raise waveform.MeasurementError("no cycle at zero input before the measured ones")
    if settle > MOST_SETTLE_CYCLES:
        raise waveform.MeasurementError(f"{settle} cycles at zero input, at most {MOST_SETTLE_CYCLES}")
    if settle == len(cycles):
        raise waveform.MeasurementError("no measured cycle after those at zero input")

    if cycles[settle - 1]["level"] is None:
        raise waveform.MeasurementError(f"the input moves before {cycles[settle - 1]['sample']:.4g} s, the last cycle at zero")
    for cycle in cycles[settle - 1:]:
        if cycle["code"] is None:
            raise waveform.MeasurementError(f"a comparator is undecided at {cycle['hold']:.4g} s")
        if cycle["p1e"] is None:
            raise waveform.MeasurementError(f"no single lat rising edge near {cycle['sample']:.4g} s")
        cycle["slope"] = cycle["value"] = None
        if cycle["level"] is None:
            cycle["slope"], cycle["value"] = ramp_line(time, vin, cycle["sample"])
    return cycles, settle, time, vin


def deciding_comparator(ramps):
    """Index of the one comparator whose decisions differ over the ramps."""
    changing = [j for j in range(COMPARATORS) if len({cycle["above"][j] for cycle in ramps}) > 1]
    if len(changing) != 1:
        names = ", ".join(str(j + 1) for j in changing) or "none"
        raise waveform.MeasurementError(f"the ramps should move exactly one comparator, they move {names}")
    return changing[0]


def switch_point(offsets, before, direction):
    """Offset at which the decisions change from crossed-before to crossed-after, and the bracket's width.

    before[i] tells whether the comparator's decision says that the input
    had already crossed its threshold at its instant, for the ramp that
    crossed it at offsets[i]. Ordered by offset, the flags must run True
    then False, changing once.
    """
    order = np.argsort(offsets)
    offsets = np.asarray(offsets, dtype=float)[order]
    flags = [bool(before[i]) for i in order]
    pattern = "".join("b" if flag else "a" for flag in flags)
    if flags != sorted(flags, reverse=True):
        raise waveform.MeasurementError(
            f"the {direction} ramps' decisions change side more than once over their offsets ({pattern}, "
            "b for crossed before the flash's instant)")
    count = sum(flags)
    if count == 0 or count == len(flags):
        raise waveform.MeasurementError(
            f"every {direction} ramp is decided {'after' if count == 0 else 'before'} the crossing, "
            f"so the flash's instant lies outside the sweep of {offsets[0] * 1e9:.3g} to {offsets[-1] * 1e9:.3g} ns")
    return 0.5 * (offsets[count - 1] + offsets[count]), offsets[count] - offsets[count - 1]


def flash_instant(ramps, comparator):
    """The flash's instant, its threshold's offset and the wider bracket, from the rising and falling ramps.

    A threshold offset delta moves the switch to t - delta/a on rising
    ramps of slope a and to t + delta/b on falling ones of slope -b, so
    both are solved for. Each switch is known to half its bracket, so the
    offset is known to half the slope times the bracket.
    """
    sides = {}
    for direction, sign in (("rising", 1), ("falling", -1)):
        group = [cycle for cycle in ramps if np.sign(cycle["slope"]) == sign]
        if not group:
            raise waveform.MeasurementError(f"no {direction} ramp")
        offsets, before = [], []
        for cycle in group:
            threshold = (2 * (comparator + 1) - 15) * cycle["vref_sample"] / 16
            offsets.append((threshold - cycle["value"]) / cycle["slope"])
            before.append(cycle["above"][comparator] == (sign > 0))
        slopes = np.abs([cycle["slope"] for cycle in group])
        sides[direction] = switch_point(offsets, before, direction) + (float(np.mean(slopes)),)

    (rise, rise_bracket, a), (fall, fall_bracket, b) = sides["rising"], sides["falling"]
    if abs(a - b) > SLOPE_MISMATCH * max(a, b):
        raise waveform.MeasurementError(
            f"the rising ramps run at {a * 1e-6:.3g} mV/ns and the falling ones at {b * 1e-6:.3g} mV/ns")
    instant = (a * rise + b * fall) / (a + b)
    offset = a * b * (fall - rise) / (a + b)
    return instant, offset, max(rise_bracket, fall_bracket)


def calibration(points):
    """Gain, reference gain and offset of the MDAC, fitted as vres = g vin - h D vref + o.

    points holds one tuple a static cycle: (vin, D, vres, vref).
    """
    for vin, code, _, _ in points:
        if np.min(np.abs(vin - stage.thresholds())) < stage.DECISION_GUARD:
            raise waveform.MeasurementError(f"static level {vin * 1e3:.3g} mV lies within the guard of a threshold")
        if code != stage.ideal_code(vin):
            raise waveform.MeasurementError(
                f"code {code} at the static level {vin * 1e3:.3g} mV, expected {stage.ideal_code(vin)}")
    matrix = np.array([[vin, -code * vref, 1.0] for vin, code, _, vref in points])
    if len(points) < 3 or np.linalg.matrix_rank(matrix) < 3:
        raise waveform.MeasurementError("the static levels do not fix the MDAC's gain, reference gain and offset")
    residues = np.array([vres for _, _, vres, _ in points])
    gain, reference, offset = np.linalg.lstsq(matrix, residues, rcond=None)[0]
    return float(gain), float(reference), float(offset)


def mdac_instant(cycle, value):
    """Time from lat rising at which the ramp's line through the pins equalled value."""
    instant = (value - cycle["value"]) / cycle["slope"]
    if not MDAC_WINDOW[0] < instant < MDAC_WINDOW[1]:
        raise waveform.MeasurementError(
            f"the ramp at the pins equals the sampled {value * 1e3:.3g} mV {instant * 1e9:.3g} ns from lat "
            f"rising at {cycle['sample']:.4g} s, outside {MDAC_WINDOW[0] * 1e9:.3g} to {MDAC_WINDOW[1] * 1e9:.3g} ns")
    return float(instant)


def measure(folder):
    cycles, settle, time, vin = read_cycles(folder)
    measured = cycles[settle:]
    statics = [cycles[settle - 1]] + [cycle for cycle in measured if cycle["level"] is not None]
    ramps = [cycle for cycle in measured if cycle["level"] is None]
    if not ramps:
        raise waveform.MeasurementError("no ramp among the measured cycles")

    comparator = deciding_comparator(ramps)
    flash, threshold_offset, bracket = flash_instant(ramps, comparator)

    gain, reference, offset = calibration([(c["level"], c["code"], c["vres"], c["vref"]) for c in statics])
    instants = []
    for cycle in ramps:
        sampled = (cycle["vres"] + reference * cycle["code"] * cycle["vref"] - offset) / gain
        instants.append(mdac_instant(cycle, sampled))
    mdac = float(np.mean(instants))

    skew = flash - mdac
    return {
        "flash_ns": flash * 1e9,
        "mdac_ns": mdac * 1e9,
        "skew_ns": skew * 1e9,
        "skew_mv": skew * SINE_SLOPE * 1e3,
        "comparator": comparator + 1,
        "flash_offset_mv": threshold_offset * 1e3,
        "flash_bracket_ns": bracket * 1e9,
        "mdac_spread_ns": (max(instants) - min(instants)) * 1e9,
        "mdac_gain": gain,
        "mdac_offset_mv": offset / gain * 1e3,
        "p1e_ns": float(np.mean([cycle["p1e"] for cycle in measured])) * 1e9,
    }


if __name__ == "__main__":
    waveform.main(measure)
