"""Whole-stage reconstruction error and transition steps or spectrum, output common mode and power.

The stage code comes from the encoder that runs beside the stage, and the
count of comparators high is kept as a cross-check that must agree.
"""

import os

import numpy as np

import spectrum
import waveform

COMPARATORS = 14
LSB = 1.0 / 1024
THRESHOLD_STEP = 31.25e-3
DECISION_GUARD = 7e-3
# In a mismatch sample every comparator carries its own offset, which the redundancy is there to
# absorb: the guard then stands at three sigma of the 8 mV comparator offset that the specification
# allows, inside the 31.25 mV redundancy, so a comparator on the next tap, which errs over the 62.5 mV
# between the two, is still refused at the inputs near the midpoint between thresholds.
MISMATCH_DECISION_GUARD = 24e-3
ZERO_BAND = 0.5e-3
MOST_SETTLE_CYCLES = 10
LEAST_CYCLES = 32
VCM = 0.6
# The check reads the stimulus ahead of the 50 ohm sources, because the pins carry the sampling
# network's nonlinear charge (79.0 dB at tt in make sine-corners). On the schematic at ss, 14 cycles
# in 29 samples, the stimulus read 84.5 dB, set by the up to 19 ps spread of the simulated sampling
# instants. A stimulus that is not a coherent sine of the stated cycles reads far below 70 dB.
LEAST_INPUT_SNDR_DB = 70.0
# the residue that the ideal back end takes before it clips
BACK_END_RANGE = 0.5
# staircase cycles whose inputs lie closer than this are one level
LEVEL_TOLERANCE = 0.5e-3
CODE_BITS = 4
# the encoder registers a cycle's comparators on the clk rising edge that ends its amplify, just
# before p2 falls, so its code is read a little after that
ENCODER_READ_DELAY = 5e-9


def thresholds():
    return np.array([(2 * j - 15) * THRESHOLD_STEP for j in range(1, COMPARATORS + 1)])


def ideal_code(vin):
    return int(np.sum(vin > thresholds())) - 7


def code_from_flash(q, qb, half):
    """Stage code from the comparator outputs, or None if one is undecided."""
    ones = 0
    for high, low in zip(q, qb):
        if (high > half) == (low > half):
            return None
        ones += high > half
    return int(ones) - 7


def code_from_encoder(bits, supply):
    """Stage code from the encoder's output bits, least significant first, or None if one is unknown.

    The bridge out of the encoder gives an unknown bit as half the supply.
    """
    value = 0
    for weight, level in enumerate(bits):
        if 0.25 * supply < level < 0.75 * supply:
            return None
        value += (level > 0.5 * supply) << weight
    return value - 7


def checked_code(cycle):
    """The encoder's code of a cycle, once it agrees with the count of comparators high."""
    if cycle["code"] is None:
        raise waveform.MeasurementError(f"a comparator is undecided at {cycle['hold']:.4g} s")
    if cycle["encoder"] is None:
        raise waveform.MeasurementError(f"the encoder's output is unknown after {cycle['hold']:.4g} s")
    if cycle["encoder"] != cycle["code"]:
        raise waveform.MeasurementError(
            f"the encoder gives {cycle['encoder']} where the comparators count {cycle['code']} at {cycle['hold']:.4g} s")
    return cycle["encoder"]


def decision_guard(environment=None):
    """Distance from a threshold beyond which a code must be the ideal one.

    signoff sets SIGNOFF_SEED to the sample's number in a mismatch run and
    leaves it empty in a nominal one.
    """
    environment = os.environ if environment is None else environment
    return MISMATCH_DECISION_GUARD if environment.get("SIGNOFF_SEED", "") else DECISION_GUARD


def reconstruct(samples, guard=DECISION_GUARD):
    """Input-referred errors of an ideal back end sharing the reference.

    samples holds one tuple a cycle: (vin, code, vres, vref). The back end
    computes (code vref + vres) / 8. A code that differs from the ideal one
    at an input more than guard from every threshold is an error of the
    flash, and no figure is given.
    """
    errors = []
    for vin, code, vres, vref in samples:
        if np.min(np.abs(vin - thresholds())) > guard and code != ideal_code(vin):
            raise waveform.MeasurementError(
                f"code {code} at {vin * 1e3:.2f} mV, expected {ideal_code(vin)}")
        errors.append((code * vref + vres) / 8.0 - vin)
    return np.array(errors)


def reconstruct_clipped(samples):
    """Input-referred errors of an ideal back end that clips, and how many residues it clipped.

    samples holds one tuple a cycle: (vin, code, vres, vref). The back end
    takes a residue of +-0.5 V and computes (code vref + clip(vres)) / 8.
    No code is refused: with a moving input the flash decides on another
    instant's input than the MDAC samples, so a code that differs from the
    ideal one is right while its residue stays inside the back end's range,
    and an overrun shows as the error of the clip.
    """
    errors = []
    clipped = 0
    for vin, code, vres, vref in samples:
        held = min(max(vres, -BACK_END_RANGE), BACK_END_RANGE)
        clipped += held != vres
        errors.append((code * vref + held) / 8.0 - vin)
    return np.array(errors), clipped


def staircase_levels(vin, errors):
    """Distinct levels of a staircase in rising order, each with the mean error of its cycles."""
    order = np.argsort(vin, kind="stable")
    vin, errors = np.asarray(vin, dtype=float)[order], np.asarray(errors, dtype=float)[order]
    breaks = np.nonzero(np.diff(vin) > LEVEL_TOLERANCE)[0] + 1
    levels = np.array([np.mean(group) for group in np.split(vin, breaks)])
    means = np.array([np.mean(group) for group in np.split(errors, breaks)])
    return levels, means


def transition_figures(vin, errors):
    """Largest step at a transition, deviation from the best-fit line and gain error of a staircase.

    The line is fitted by least squares to the levels' mean errors against
    their inputs. The step at a threshold is the change of the mean error
    between the nearest level below it and the nearest above it, less the
    line's slope times the distance between the two levels.
    """
    levels, means = staircase_levels(vin, errors)
    if levels.size < 3:
        raise waveform.MeasurementError(f"{levels.size} staircase levels, too few for a line")
    slope, intercept = np.polyfit(levels, means, 1)

    steps = []
    previous = None
    for number, threshold in enumerate(thresholds(), start=1):
        below = np.nonzero(levels <= threshold)[0]
        above = np.nonzero(levels > threshold)[0]
        if below.size == 0 or above.size == 0:
            side = "below" if below.size == 0 else "above"
            raise waveform.MeasurementError(
                f"no staircase level {side} threshold {number} at {threshold * 1e3:.2f} mV")
        low, high = below[-1], above[0]
        # two thresholds with no level between them would share one step
        if low == previous:
            raise waveform.MeasurementError(
                f"no staircase level between thresholds {number - 1} and {number}")
        previous = low
        steps.append(means[high] - means[low] - slope * (levels[high] - levels[low]))

    deviation = means - (slope * levels + intercept)
    return {
        "step_lsb": float(np.max(np.abs(steps)) / LSB),
        "fit_deviation_lsb": float(np.max(np.abs(deviation)) / LSB),
        "gain_error_pct": float(slope * 100.0),
    }


def read_encoder(folder):
    """True when the deck ran the encoder beside the stage, False when it left it out (encoder.txt)."""
    path = os.path.join(folder, "encoder.txt")
    if not os.path.isfile(path):
        raise waveform.MeasurementError(f"no {path}")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 2 or fields[0] != "encoder" or fields[1] not in ("0", "1"):
        raise waveform.MeasurementError(f"{path}: expected 'encoder 0' or 'encoder 1'")
    return fields[1] == "1"


def read_sine(folder):
    """Sine parameters that the deck writes to sine.txt, or None for the staircase."""
    path = os.path.join(folder, "sine.txt")
    if not os.path.isfile(path):
        return None
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise waveform.MeasurementError(f"{path}:{number}: expected a name and a value")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise waveform.MeasurementError(f"{path}:{number}: not a number") from None
    for name in ("sine_cycles", "samples", "start"):
        if name not in values:
            raise waveform.MeasurementError(f"{path}: no {name}")
    return values


def sine_figures(source, reconstructed, cycles):
    """SNDR and SFDR of the reconstructed input over a coherent record.

    The stimulus ahead of the 50 ohm sources, at the sampling instants, must
    read as a clean coherent sine first, so a stimulus that is not one gives
    no figure rather than a low one.
    """
    stimulus = spectrum.figures(source, cycles)
    if stimulus["sndr_db"] < LEAST_INPUT_SNDR_DB:
        raise waveform.MeasurementError(
            f"stimulus reads {stimulus['sndr_db']:.1f} dB, so it is not a coherent sine of {cycles:g} cycles")
    return spectrum.figures(reconstructed, cycles)


def power(time, vdd, idd, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise waveform.MeasurementError("no samples in the power window")
    energy = np.trapezoid(vdd[window] * idd[window], time[window])
    return energy / (time[window][-1] - time[window][0])


def read_cycles(folder, least_cycles=LEAST_CYCLES, encoder=True):
    """Every cycle of the run, the index of the first measured one, the sine's parameters and the table.

    A measured cycle, and the last one at zero input, carry the encoder's
    code once it agrees with the count of comparators high. A run without
    the encoder (encoder False) carries the count.
    """
    q_names = [f"q{j}" for j in range(1, COMPARATORS + 1)]
    qb_names = [f"qb{j}" for j in range(1, COMPARATORS + 1)]
    code_names = [f"code{b}" for b in range(CODE_BITS)] if encoder else []
    columns = ["time", "vinp", "vinn", "srcp", "srcn", "outp", "outn", "vrefp", "vrefn", "p1e", "p2", "vdd", "idd",
               "ota_inp", "ota_inn"]
    table = waveform.read_table(os.path.join(folder, "stage.dat"), columns + q_names + qb_names + code_names)
    time = table["time"]
    half = 0.5 * float(np.max(table["vdd"]))
    vin_wave = table["vinp"] - table["vinn"]
    source_wave = table["srcp"] - table["srcn"]

    marks = waveform.cycles(time, table["p1e"], table["p2"])
    cycles = []
    for sample, _, hold in marks:
        at = lambda name: waveform.value_at(time, table[name], hold)
        code = code_from_flash([at(n) for n in q_names], [at(n) for n in qb_names], half)
        read = hold + ENCODER_READ_DELAY
        encoded = None
        if not encoder:
            encoded = code
        elif read <= time[-1]:
            encoded = code_from_encoder([waveform.value_at(time, table[n], read) for n in code_names], 2 * half)
        cycles.append({
            "vin": waveform.value_at(time, vin_wave, sample),
            "source": waveform.value_at(time, source_wave, sample),
            "code": code,
            "encoder": encoded,
            "vres": at("outp") - at("outn"),
            "vref": at("vrefp") - at("vrefn"),
            "cm": 0.5 * (at("outp") + at("outn")),
            "ota_in": at("ota_inp") - at("ota_inn"),
            "sample": sample,
            "hold": hold,
        })

    sine = read_sine(folder)
    settle = 0
    if sine is None:
        while settle < len(cycles) and abs(cycles[settle]["vin"]) < ZERO_BAND:
            settle += 1
    else:
        # the sine starts at a time that the deck gives, because at ss the supply ramp can swallow
        # the first cycle, and a sample near the sine's zero crossing lies in the zero band
        while settle < len(cycles) and cycles[settle]["sample"] < sine["start"]:
            settle += 1
        if settle and abs(cycles[settle - 1]["vin"]) >= ZERO_BAND:
            raise waveform.MeasurementError(
                f"{cycles[settle - 1]['vin'] * 1e3:.3g} mV at the last cycle before the sine, not zero")
    if settle == 0:
        raise waveform.MeasurementError("no cycle at zero input before the measured ones")
    if settle > MOST_SETTLE_CYCLES:
        raise waveform.MeasurementError(f"{settle} cycles at zero input, at most {MOST_SETTLE_CYCLES}")
    measured = cycles[settle:]
    if sine is None:
        if len(measured) < least_cycles:
            raise waveform.MeasurementError(f"{len(measured)} measured cycles, at least {least_cycles}")
    elif len(measured) != sine["samples"]:
        raise waveform.MeasurementError(f"{len(measured)} measured cycles, the sine spans {sine['samples']:g}")
    for cycle in measured:
        cycle["code"] = checked_code(cycle)
    cycles[settle - 1]["code"] = checked_code(cycles[settle - 1])
    return cycles, settle, sine, table


def measure(folder):
    encoder = read_encoder(folder)
    cycles, settle, sine, table = read_cycles(folder, encoder=encoder)
    measured = cycles[settle:]
    time = table["time"]

    with open(os.path.join(folder, "cm_trace.csv"), "w") as trace:
        trace.write("cycle,hold_s,cm_v,code\n")
        for number, cycle in enumerate(cycles):
            code = "undecided" if cycle["code"] is None else cycle["code"]
            trace.write(f"{number},{cycle['hold']:.6e},{cycle['cm']:.6f},{code}\n")

    guard = decision_guard()
    samples = [(c["vin"], c["code"], c["vres"], c["vref"]) for c in measured]
    vin = np.array([c["vin"] for c in measured])
    if sine is None:
        # The staircase's reconstruction does not clip. Its end levels put the ideal residue on the
        # back end's +-0.5 V, and with the measured reference a little under 0.5 V just beyond it, so
        # a clip would count a right residue as an error (0.45 LSB in place of 0.16 at tt on the
        # schematic). The decision guard judges the codes as before.
        errors = reconstruct(samples, guard)
        figures = {"error_lsb": float(np.max(np.abs(errors)) / LSB)}
        figures.update(transition_figures(vin, errors))
    else:
        # A sine's errors are taken against the pins, which the MDAC samples, as on the staircase.
        # The SNDR is the spectrum of vin + errors, the reconstruction itself, so the choice does not
        # move it, and only the stimulus check reads the source.
        errors, clipped = reconstruct_clipped(samples)
        source = np.array([c["source"] for c in measured])
        figures = sine_figures(source, vin + errors, sine["sine_cycles"])
        figures["clipped_samples"] = clipped
    # the last cycle at zero input, reconstructed, is the stage's offset at its input: the OTA's
    # offset and the mismatch of the switches' charge, seen through the gain of 8 and divided by it
    zero = cycles[settle - 1]
    figures["offset_mv"] = float(reconstruct([(zero["vin"], zero["code"], zero["vres"], zero["vref"])], guard)[0]) * 1e3
    # at the end of that cycle's amplify the loop holds the OTA's input pins apart by its input
    # offset, less the output over the open-loop gain (some uV at this residue)
    figures["ota_offset_mv"] = zero["ota_in"] * 1e3
    figures["residue_peak_mv"] = max(abs(c["vres"]) for c in measured) * 1e3
    cm_error = max(abs(c["cm"] - VCM) for c in measured)
    supply = power(time, table["vdd"], table["idd"], measured[0]["sample"], measured[-1]["hold"])
    figures["cm_error_mv"] = cm_error * 1e3
    # measured cycles whose code came from the encoder, 0 where the run counted the comparators
    figures["encoder_cycles"] = len(measured) if encoder else 0
    figures["power_mw"] = supply * 1e3
    return figures


if __name__ == "__main__":
    waveform.main(measure)
