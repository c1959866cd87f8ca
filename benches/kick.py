"""Error that a clock generator variant adds at each staircase level of the stage.

python3 benches/kick.py VARIANT_RUN STAGE_RUN

Both folders hold the stage deck's staircase at the same levels, one with
the stage's clock generator and one with a variant that moves p1e against
lat. The MDAC samples whatever the comparators kick onto the pins before
its top plates open, so the errors are taken against the stimulus ahead of
the 50 ohm sources, which no kick reaches, and the change of the error at a
level is the kick that the one run lets the MDAC sample and the other does
not, referred to the stage input.

The staircase pair of signoff/attempts/sampling_skew_2.txt was made this
way: in a copy of the tree, benches/clockgen_delayed.spice in place of
spice/clockgen.spice, then in both trees `make layout encoder` and
`signoff sim signoff/datasheet/record.toml record --corner tt --samples 0`.
"""

import sys

import numpy as np

import stage
import waveform


def level_errors(folder):
    """Staircase levels of a run and the mean reconstruction error at each."""
    cycles, settle, sine, _ = stage.read_cycles(folder, encoder=stage.read_encoder(folder))
    if sine is not None:
        raise waveform.MeasurementError(f"{folder} holds a sine, not a staircase")
    measured = cycles[settle:]
    # the codes are judged against the pins, which the flash decides on, and the error against the source
    errors = stage.reconstruct([(c["vin"], c["code"], c["vres"], c["vref"]) for c in measured])
    errors += np.array([c["vin"] - c["source"] for c in measured])
    return stage.staircase_levels([c["source"] for c in measured], errors)


def kick(variant, reference):
    """Levels, the variant's error less the reference's at each, and the largest magnitude."""
    levels, variant_errors = level_errors(variant)
    reference_levels, reference_errors = level_errors(reference)
    if levels.size != reference_levels.size or np.max(np.abs(levels - reference_levels)) > stage.LEVEL_TOLERANCE:
        raise waveform.MeasurementError("the two runs do not hold the same staircase levels")
    difference = variant_errors - reference_errors
    return levels, difference, float(np.max(np.abs(difference)))


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 benches/kick.py VARIANT_RUN STAGE_RUN", file=sys.stderr)
        return 2
    try:
        levels, difference, largest = kick(*arguments)
    except waveform.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for level, change in zip(levels, difference):
        print(f"level_mv = {level * 1e3:.2f}, kick_mv = {change * 1e3:.4f}")
    print(f"kick_mv = {largest * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
