"""Types out the results table of README.md from a signoff run's values.csv.

Run from the project root after `signoff run signoff/mdac.toml`:
python3 tools/results_table.py [build/signoff/mdac/spec/values.csv]
"""

import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss", "ff"]
# what the netlist column of values.csv names, in the README's words
SOURCES = {"layout": "extracted core", "schematic": "schematic"}
# figures whose circuit is not the one the netlist column names: the booster loop of stability.sp is
# built from the ota schematic with the extracted wire loads of its inner nets (doc/layout.rst)
OWN_SOURCES = {"stability.boost_phase_margin_deg": "ota schematic with extracted wire loads"}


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
            table[name]["source"] = SOURCES.get(record["netlist"], record["netlist"])

    bounds = limits()
    print("| Row | Figure | Limit | Unit | tt | ss | ff | Source |")
    print("|---|---|---|---|---|---|---|---|")
    for name in order:
        figure, bound = bounds.get(name, ("", ""))
        cells = ["<br>".join(table[name].get(corner, ["-"])) for corner in CORNERS]
        source = OWN_SOURCES.get(figure, table[name]["source"])
        print(f"| {name} | {figure} | {bound} | {table[name]['unit']} | " + " | ".join(cells)
              + f" | {source} |")


if __name__ == "__main__":
    main()
