"""Draws the datasheet plots from the runs of the last signoff run.

Run from the project root after `signoff run signoff/mdac.toml`:
python3 tools/plots.py [build/signoff/mdac/spec]
Writes doc/plots/*.png.
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import linearity  # noqa: E402
import stage  # noqa: E402
import waveform  # noqa: E402
from results_table import bench_source  # noqa: E402

CORNERS = ["tt", "ss", "ff"]


def stage_cycles(folder):
    q_names = [f"q{j}" for j in range(1, 15)]
    qb_names = [f"qb{j}" for j in range(1, 15)]
    columns = ["time", "vinp", "vinn", "outp", "outn", "vrefp", "vrefn", "p1e", "p2", "vdd", "idd"]
    table = waveform.read_table(os.path.join(folder, "stage.dat"), columns + q_names + qb_names)
    time = table["time"]
    half = 0.5 * float(np.max(table["vdd"]))
    points = []
    for sample, _, hold in waveform.cycles(time, table["p1e"], table["p2"]):
        at = lambda name: waveform.value_at(time, table[name], hold)
        code = stage.code_from_flash([at(n) for n in q_names], [at(n) for n in qb_names], half)
        vin = waveform.value_at(time, table["vinp"] - table["vinn"], sample)
        points.append((vin, code, at("outp") - at("outn"), at("vrefp") - at("vrefn")))
    while points and abs(points[0][0]) < stage.ZERO_BAND:
        points.pop(0)
    return points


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


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "mdac", "spec")
    out = os.path.join(ROOT, "doc", "plots")
    os.makedirs(out, exist_ok=True)
    residue_plot(spec, out)
    power_up_plot(spec, out)
    linearity_plot(spec, out)


if __name__ == "__main__":
    main()
