"""Long records of the stage model, too long for CI.

Takes the parameter file of a model-check run (model.params in its run
folder) and runs a 10-bit pipeline of the model and an ideal back end:
a slow ramp over the full scale for the differential and integral
nonlinearity of every output code, and a long coherent sine for the
spectrum. Prints the figures and writes them, with the spectrum's bins, to
the output folder.

    python3 tools/model_records.py MODEL_PARAMS OUT_FOLDER
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import spectrum  # noqa: E402

CODES = 1024
# the ramp overdrives the full scale a little, so the end codes take the rest and are left out
RAMP_POINTS = 1 << 18
RAMP_AMPLITUDE = 0.51
SINE_POINTS = 1 << 16
SINE_CYCLES = 6421
SINE_AMPLITUDE = 0.48
SEED = 1


class RecordError(Exception):
    pass


def run_pipeline(folder, parameters, name, arguments):
    out = os.path.join(folder, f"{name}.txt")
    model.run_model(folder, "pipeline_tb", [f"+params={os.path.abspath(parameters)}", f"+out={out}",
                                            f"+seed={SEED}"] + arguments)
    return model.read_columns(out, 5)


def ramp_linearity(words, points):
    """DNL and INL in LSB of codes 1 to 1022 from the hits of a uniform ramp."""
    hits = np.bincount(words.astype(int), minlength=CODES)
    if hits.size != CODES:
        raise RecordError(f"an output word outside 0 to {CODES - 1}")
    inner = hits[1:-1].astype(float)
    if inner.sum() < 0.9 * points:
        raise RecordError(f"only {inner.sum():.0f} of {points} points in the inner codes")
    dnl = inner / inner.mean() - 1.0
    inl = np.cumsum(dnl)
    inl -= np.polyval(np.polyfit(np.arange(inl.size), inl, 1), np.arange(inl.size))
    return dnl, inl, int(np.count_nonzero(inner == 0))


def main(parameters, folder):
    if not os.path.isfile(parameters):
        raise RecordError(f"no parameter file {parameters}; run make model-check at this corner first")
    # the model runs in the folder, so every path handed to it is absolute
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    ramp = run_pipeline(folder, parameters, "ramp",
                        [f"+points={RAMP_POINTS}", "+cycles=1", f"+amplitude={RAMP_AMPLITUDE}", "+ramp"])
    dnl, inl, missing = ramp_linearity(ramp[:, 4], RAMP_POINTS)

    sine = run_pipeline(folder, parameters, "sine",
                        [f"+points={SINE_POINTS}", f"+cycles={SINE_CYCLES}", f"+amplitude={SINE_AMPLITUDE}"])
    figures = spectrum.figures(sine[:, 3], SINE_CYCLES)
    powers = spectrum.bin_powers(sine[:, 3])
    np.savetxt(os.path.join(folder, "spectrum.csv"), powers, header="mean-square power of bins 0 to N/2 (V^2)")
    np.savetxt(os.path.join(folder, "linearity.csv"), np.column_stack([np.arange(1, CODES - 1), dnl, inl]),
               header="code dnl_lsb inl_lsb", fmt=["%d", "%.5f", "%.5f"])

    results = {
        "dnl_max_lsb": float(np.max(dnl)),
        "dnl_min_lsb": float(np.min(dnl)),
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "missing_codes": missing,
        "sndr_db": figures["sndr_db"],
        "sfdr_db": figures["sfdr_db"],
        "enob_bits": (figures["sndr_db"] - 1.76) / 6.02,
        "sine_frequency_mhz": SINE_CYCLES / SINE_POINTS * 10.0,
    }
    with open(os.path.join(folder, "records.txt"), "w") as handle:
        handle.write(f"parameters {os.path.abspath(parameters)}\n")
        for name, value in results.items():
            handle.write(f"{name} {value:.6g}\n")
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except (RecordError, model.ModelError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
