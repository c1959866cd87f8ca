"""Types out the distribution of a stage mismatch run from its sample folders.

Usage: python3 tools/mismatch_table.py RUN_FOLDER

RUN_FOLDER is the --out folder of `make mismatch`. Each sample's figures are
read from the post script's log; a sample without them is listed as a miss,
with the last line its log gave.
"""

import glob
import os
import re
import sys

import numpy as np

# the stage rows' bounds, the 0.5 LSB that a transition's step is aimed at, and the +-0.5 V residue
# that the back end takes
BOUNDS = [("error_lsb", 1.0, "LSB"), ("step_lsb", 0.5, "LSB"), ("cm_error_mv", 30.0, "mV"),
          ("residue_peak_mv", 500.0, "mV")]
FIGURES = [
    ("error_lsb", "worst reconstruction error", "LSB"),
    ("step_lsb", "largest step at a transition, less the fitted slope", "LSB"),
    ("fit_deviation_lsb", "largest deviation from the best-fit line", "LSB"),
    ("gain_error_pct", "gain error, slope of the best-fit line", "%"),
    ("cm_error_mv", "output common mode from 0.6 V", "mV"),
    ("offset_mv", "stage offset, input-referred", "mV"),
    ("ota_offset_mv", "OTA input offset", "mV"),
    ("residue_peak_mv", "largest residue, differential", "mV"),
]
LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def read_sample(folder):
    log = os.path.join(folder, "post.log")
    if not os.path.isfile(log):
        return None, "no post.log"
    figures = {}
    last = ""
    with open(log) as handle:
        for line in handle:
            line = line.strip()
            if line:
                last = line
            match = LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    missing = [name for name, _, _ in FIGURES if name not in figures]
    if missing:
        return None, f"no {', '.join(missing)} ({last})"
    return figures, ""


def main(run):
    folders = sorted(glob.glob(os.path.join(run, "spec", "stage", "*sample_*")),
                     key=lambda path: int(path.rsplit("_", 1)[1]))
    if not folders:
        sys.exit(f"no sample folders under {run}/spec/stage")

    rows = []
    misses = []
    for folder in folders:
        figures, reason = read_sample(folder)
        if figures is None:
            misses.append((os.path.basename(folder), reason))
        else:
            rows.append(figures)

    print(f"{len(folders)} samples, {len(rows)} with figures, {len(misses)} misses\n")
    print("| Figure | Unit | Least | Mean | Sigma | Greatest |")
    print("|---|---|---|---|---|---|")
    for name, about, unit in FIGURES:
        if not rows:
            break
        values = np.array([row[name] for row in rows])
        print(f"| {about} ({name}) | {unit} | {values.min():.4g} | {values.mean():.4g} "
              f"| {values.std(ddof=1) if len(values) > 1 else 0:.3g} | {values.max():.4g} |")
    if rows:
        print()
        for name, bound, unit in BOUNDS:
            over = [row[name] for row in rows]
            count = sum(value > bound for value in over)
            print(f"{name} over {bound:g} {unit}: {count} of {len(rows)} samples")
    for sample, reason in misses:
        print(f"\nmiss: {sample}: {reason}")
    if misses or not rows:
        sys.exit(1)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
