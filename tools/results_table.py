"""Types out the results table of README.md from a signoff run's values.csv.

Run from the project root after `signoff run signoff/mdac.toml`:
python3 tools/results_table.py [build/signoff/mdac/spec/values.csv]
"""

import csv
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss", "ff"]
# a drawn cell's netlist in a run folder's cells.spice, when signoff extracted it from the layout
EXTRACTED_MARK = re.compile(r"^\* (\w+), extracted by Magic$", re.MULTILINE)
# how the source column names each drawn cell
DRAWN_NAMES = {"core": "core", "comparator": "comparators", "array": "array"}
# figures whose circuit is not the one the netlist column names: the booster loop of stability.sp is
# built from the ota schematic with the extracted wire loads of its inner nets (doc/layout.rst)
OWN_SOURCES = {
    "stability.boost_phase_margin_deg": "ota schematic with extracted wire loads",
    "model.error_mv": "model against the stage, extracted array, comparators and core",
    "model.sndr_db": "model, parameters from the extracted array and core",
    "logic.failures": "RTL in Icarus",
    "logic.reset_unknowns": "RTL in Icarus",
    "flow.setup_slack_ns": "encoder layout, OpenROAD",
    "flow.hold_slack_ns": "encoder layout, OpenROAD",
    "flow.violations": "encoder layout, OpenROAD",
}


def limits():
    rows = {}
    for name in ["signoff/mdac.limits.toml", "signoff/mdac.toml"]:
        with open(os.path.join(ROOT, name), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                bound = []
                if "min" in row:
                    bound.append(f"at least {row['min']:g}")
                if "max" in row:
                    bound.append(f"at most {row['max']:g}")
                if row.get("stretch"):
                    bound.append("stretch")
                rows[row["name"]] = (row["figure"], ", ".join(bound) or "reported")
    return rows


def bench_source(spec_folder, bench):
    """Which drawn cells every run of the bench simulated as extracted, or 'schematic'.

    The netlist column of values.csv says schematic whenever any cell of a bench has no layout, so
    the runs' own cells.spice tell which drawn cells were extracted in them.
    """
    runs = sorted(glob.glob(os.path.join(spec_folder, bench, "*", "cells.spice")))
    if not runs:
        raise SystemExit(f"no run of bench {bench} in {spec_folder}")
    found = []
    for run in runs:
        with open(run) as handle:
            found.append(tuple(sorted(set(EXTRACTED_MARK.findall(handle.read())))))
    if len(set(found)) != 1:
        raise SystemExit(f"bench {bench} simulated different extracted cells in different runs")
    cells = found[0]
    if not cells:
        return "schematic"
    unknown = [cell for cell in cells if cell not in DRAWN_NAMES]
    if unknown:
        raise SystemExit(f"bench {bench}: no name for the drawn cell {unknown[0]}")
    names = [DRAWN_NAMES[cell] for cell in cells]
    return "extracted " + (names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1])


def figure_source(spec_folder, figure):
    return OWN_SOURCES.get(figure) or bench_source(spec_folder, figure.split(".")[0])


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "mdac", "spec", "values.csv")
    table = {}
    order = []
    with open(path) as handle:
        for record in csv.DictReader(handle):
            name = record["row"]
            if name not in table:
                table[name] = {}
                order.append(name)
            where = record["where"].split()[0].rstrip(",")
            condition = " ".join(record["where"].split()[1:])
            value = f"{float(record['value']):.4g}"
            cell = table[name].setdefault(where, [])
            cell.append(f"{value} ({condition})" if condition else value)
            table[name]["unit"] = record["unit"]

    bounds = limits()
    spec_folder = os.path.dirname(os.path.abspath(path))
    print("| Row | Figure | Limit | Unit | tt | ss | ff | Source |")
    print("|---|---|---|---|---|---|---|---|")
    for name in order:
        figure, bound = bounds.get(name, ("", ""))
        cells = ["<br>".join(table[name].get(corner, ["-"])) for corner in CORNERS]
        source = figure_source(spec_folder, figure)
        print(f"| {name} | {figure} | {bound} | {table[name]['unit']} | " + " | ".join(cells)
              + f" | {source} |")


if __name__ == "__main__":
    main()
