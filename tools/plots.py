"""Draws the datasheet plots from named runs.

Run from the project root after `signoff run signoff/mdac.toml`, make
sine-frequencies, make model-check at tt, ss and ff and make model-records:
python3 tools/plots.py [--spec build/signoff/mdac/spec] [--frequencies ...] [--model ...] [--records ...]
Writes doc/plots/*.png.
"""

import argparse
import csv
import os
import re
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import linearity  # noqa: E402
import model  # noqa: E402
import settling  # noqa: E402
import stage  # noqa: E402
import waveform  # noqa: E402
from results_table import bench_source  # noqa: E402

CORNERS = ["tt", "ss", "ff"]


def stage_cycles(folder):
    """(vin, code, vres, vref) of every measured cycle, the code from the encoder beside the stage."""
    cycles, settle, _, _ = stage.read_cycles(folder)
    return [(c["vin"], c["code"], c["vres"], c["vref"]) for c in cycles[settle:]]


def residue_plot(spec, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        folder = os.path.join(spec, "stage", corner)
        points = stage_cycles(folder)
        vin = np.array([p[0] for p in points])
        vres = np.array([p[2] for p in points])
        errors = stage.reconstruct(points)
        upper.plot(vin, vres, "o", markersize=3, label=corner)
        lower.plot(vin, errors / stage.LSB, "o", markersize=3, label=corner)
    upper.set_ylabel("residue (V)")
    lower.set_ylabel("reconstruction error (LSB)")
    lower.set_xlabel("differential input (V)")
    upper.legend()
    upper.grid(True)
    lower.grid(True)
    figure.suptitle(f"stage bench, {bench_source(spec, 'stage')}, 32-level staircase")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "residue.png"), dpi=80)


def finish(figure, axis, xlabel, ylabel, title, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend()
    axis.grid(True)
    axis.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def power_up_plot(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        path = os.path.join(spec, "stage", corner, "cm_trace.csv")
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        axis.plot([int(r["cycle"]) for r in rows], [1e3 * (float(r["cm_v"]) - 0.6) for r in rows],
                  "o-", markersize=3, label=corner)
    axis.axhline(30, color="grey", linestyle="--")
    axis.axhline(-30, color="grey", linestyle="--")
    axis.set_yscale("symlog", linthresh=10)
    finish(figure, axis, "cycle", "output CM - 0.6 V (mV)",
           f"stage bench, CMFB from a 100 ns supply ramp, {bench_source(spec, 'stage')}", os.path.join(out, "cm_power_up.png"))


def linearity_plot(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    columns = ["time", "vinp", "vinn", "outp", "outn", "p1e", "p2"]
    for corner in CORNERS:
        path = os.path.join(spec, "linearity", corner, "linearity.dat")
        vin, vres = linearity.sampled_points(waveform.read_table(path, columns))
        slope, intercept = np.polyfit(vin, vres, 1)
        axis.plot(vres, 1e3 * (vres - slope * vin - intercept), "o-", markersize=3, label=corner)
    finish(figure, axis, "residue (V)", "deviation from line (mV)",
           f"linearity bench, code 0, {bench_source(spec, 'linearity')}", os.path.join(out, "linearity.png"))


def settling_plot(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    columns = ["time", "outp", "outn", "p1e", "p2"]
    for corner in CORNERS:
        table = waveform.read_table(os.path.join(spec, "settling", corner, "settling.dat"), columns)
        time, vout = table["time"], table["outp"] - table["outn"]
        marks = waveform.cycles(time, table["p1e"], table["p2"], after=settling.POWER_UP)
        starts = np.array([start for _, start, _ in marks])
        period = float(np.min(np.diff(starts)))
        _, start, hold = next(m for m in marks if m[2] - m[1] > settling.LONG_AMPLIFY * period)
        final = waveform.value_at(time, vout, hold)
        window = (time > start) & (time < start + 60e-9)
        axis.semilogy(1e9 * (time[window] - start), 1e3 * np.abs(vout[window] - final), label=corner)
    axis.axhline(1, color="grey", linestyle="--")
    axis.axvline(1e9 * settling.JUDGED_FRACTION * period, color="grey", linestyle=":")
    axis.set_ylim(1e-3, 1e3)
    finish(figure, axis, "time from p2 rising (ns)", "|residue - final| (mV)",
           f"settling bench, D = -7 to +7 at full scale\n{bench_source(spec, 'settling')}",
           os.path.join(out, "settling.png"))


def printed_figures(path):
    """The 'name = number' lines of a run's log."""
    if not os.path.isfile(path):
        raise SystemExit(f"no {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def frequency_points(folder, corner):
    """(MHz, SNDR, SFDR, clipped samples) of each run of make sine-frequencies at one corner, by frequency."""
    points = []
    runs = sorted(run for run in os.listdir(os.path.join(folder, "record")) if run.split("_")[0] == corner)
    if not runs:
        raise SystemExit(f"no run at {corner} in {folder}")
    for run in runs:
        match = re.search(r"sine_cycles_(\d+)", run)
        if not match:
            raise SystemExit(f"{run}: no sine_cycles in the run's name")
        path = os.path.join(folder, "record", run, "post.log")
        figures = printed_figures(path)
        for name in ("sndr_db", "sfdr_db", "clipped_samples"):
            if name not in figures:
                raise SystemExit(f"{path}: no {name}")
        with open(os.path.join(folder, "record", run, "sine.txt")) as handle:
            sine = dict(line.split() for line in handle if line.strip())
        megahertz = int(match.group(1)) * 10.0 / float(sine["samples"])
        points.append((megahertz, figures["sndr_db"], figures["sfdr_db"], int(figures["clipped_samples"])))
    return sorted(points)


def frequency_plot(folder, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, mark in zip(CORNERS, "os^"):
        points = frequency_points(folder, corner)
        axis.plot([p[0] for p in points], [p[1] for p in points], mark + "-", label=f"SNDR {corner}")
        axis.plot([p[0] for p in points], [p[2] for p in points], mark + ":", label=f"SFDR {corner}")
    axis.axvline(1.0, color="grey", linestyle=":")
    axis.axhline(62.0, color="grey", linestyle="--")
    finish(figure, axis, "input frequency (MHz)", "dB",
           f"stage bench, 0.48 V sine, 64 samples, back end clipping at 0.5 V, {bench_source(folder, 'record')}",
           os.path.join(out, "sndr_frequency.png"))


def model_residue_plot(runs, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    scratch = tempfile.mkdtemp()
    for corner in CORNERS:
        folder = os.path.abspath(os.path.join(runs, "model", corner))
        with open(os.path.join(folder, "agreement.csv")) as handle:
            rows = list(csv.DictReader(handle))
        vin = np.array([float(r["vin_v"]) for r in rows])
        levels = os.path.join(scratch, f"levels_{corner}.txt")
        line = os.path.join(scratch, f"line_{corner}.txt")
        np.savetxt(levels, np.linspace(-0.5, 0.5, 801))
        model.run_model(scratch, "agreement_tb", [f"+params={folder}/model.params", f"+levels={levels}",
                                                  f"+out={line}"])
        dense = model.read_columns(line, 3)
        shown = upper.plot(dense[:, 0], dense[:, 2], "-", linewidth=1, label=f"model {corner}")
        upper.plot(vin, [float(r["residue_transistors_v"]) for r in rows], "o", markersize=3,
                   color=shown[0].get_color())
        lower.plot(vin, [float(r["difference_mv"]) for r in rows], "o-", markersize=3, label=corner)
    upper.set_ylabel("residue (V)")
    lower.set_ylabel("transistors - model (mV)")
    lower.set_xlabel("differential input (V)")
    upper.legend(fontsize=7)
    lower.legend(fontsize=7)
    upper.grid(True)
    lower.grid(True)
    figure.suptitle(f"model bench: lines the model, dots the stage ({bench_source(runs, 'model')})")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_residue.png"), dpi=80)


def model_spectrum_plot(records, out):
    powers = np.loadtxt(os.path.join(records, "spectrum.csv"))
    figures = printed_figures_records(os.path.join(records, "records.txt"))
    points = 2 * (powers.size - 1)
    decibels = 10 * np.log10(np.maximum(powers, 1e-30) / powers.max())
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(np.arange(powers.size) * 10.0 / points, decibels, linewidth=0.6, label="model, tt")
    axis.set_ylim(-140, 5)
    finish(figure, axis, "frequency (MHz)", "dB from the carrier",
           f"model pipeline, {points} points: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB",
           os.path.join(out, "model_spectrum.png"))


def printed_figures_records(path):
    with open(path) as handle:
        return {name: float(value) for name, value in (line.split() for line in handle)
                if name != "parameters"}


def main():
    build = os.path.join(ROOT, "build")
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default=os.path.join(build, "signoff", "mdac", "spec"))
    parser.add_argument("--frequencies", default=os.path.join(build, "signoff", "sine_frequencies", "spec"))
    parser.add_argument("--model", default=os.path.join(build, "signoff", "model", "spec"))
    parser.add_argument("--records", default=os.path.join(build, "model", "tt"))
    arguments = parser.parse_args()
    out = os.path.join(ROOT, "doc", "plots")
    os.makedirs(out, exist_ok=True)
    residue_plot(arguments.spec, out)
    power_up_plot(arguments.spec, out)
    linearity_plot(arguments.spec, out)
    settling_plot(arguments.spec, out)
    frequency_plot(arguments.frequencies, out)
    model_residue_plot(arguments.model, out)
    model_spectrum_plot(arguments.records, out)


if __name__ == "__main__":
    main()
