#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import klayout.db as db

# kit layers, as libs.tech/klayout/tech/drc/rule_decks/layers_def.drc reads them
LAYERS = {
    "Activ": (1, 0),
    "nSD_block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell_block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# name, layer, space, line width exceeded, parallel run exceeded (um), with the
# values of M1_e, M1_f, Mn_e, Mn_f and TM2_bR in sg13g2_tech_default.json
WIDE_RULES = [
    ("m1_e", "Metal1", 0.22, 0.3, 1.0),
    ("m1_f", "Metal1", 0.6, 10.0, 10.0),
    *[rule for n in range(2, 6) for rule in (
        (f"m{n}_e", f"Metal{n}", 0.24, 0.39, 1.0),
        (f"m{n}_f", f"Metal{n}", 0.6, 10.0, 10.0),
    )],
    ("tm2_br", "TopMetal2", 5.0, 5.0, 50.0),
]

# sides of the polygon that stands in for the circle when ties are grown
CIRCLE_SIDES = 128

# how far past each rule's space the nearest neighbour of a wide line is sought
SEARCH_UM = 2.0

SUBCIRCUIT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")


class RuleError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} holds no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, so one must be named")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"cell {top.name} in {path} is empty")
    return layout, top


class Shapes:
    """Merged, flattened shapes of one cell, by kit layer name."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.cache = {}

    def __getitem__(self, name):
        if name not in self.cache:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index)).merged()
            self.cache[name] = region
        return self.cache[name]

    def dbu(self, um):
        return round(um / self.layout.dbu)


def latchup_layers(shapes):
    # pwell, nactiv, pactiv, ptap and nact_fet are formed as ihp-sg13g2.drc forms them
    chip = db.Region(shapes.top.bbox())
    digisub = shapes["DigiSub"]
    digisub_gap = digisub - digisub.sized(-shapes.dbu(0.001))
    pwell = chip - shapes["PWell_block"] - shapes["NWell"] - digisub_gap

    activ = shapes["Activ"]
    psd = shapes["pSD"]
    nactiv = activ - (psd + shapes["nSD_block"])
    pactiv = activ & psd
    return (nactiv & pwell).merged(), (pactiv & pwell).merged()


def circle(radius):
    # vertices on the circle, so the grown ties never reach further than the radius
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * i / CIRCLE_SIDES)),
                 round(radius * math.sin(2 * math.pi * i / CIRCLE_SIDES)))
        for i in range(CIRCLE_SIDES)
    ])


def covered(nplus, ties, radius):
    if radius <= 0:
        return (nplus - ties).is_empty()
    return (nplus - ties.minkowski_sum(circle(radius))).is_empty()


def lub_distance(shapes):
    nplus, ties = latchup_layers(shapes)
    if nplus.is_empty():
        raise RuleError("no N+ active outside NWell, so LU.b cannot be measured")
    if ties.is_empty():
        raise RuleError("no substrate tie (pSD active outside NWell), so LU.b cannot be measured")

    # convex pieces grow far faster than a tie ring with its hole
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False

    # The kit's own LU.b passes an N+ polygon that merely touches the grown ties.
    # Here every point must be covered, so the worst point (often deep inside a
    # large N+ area) is found by bisecting the growth radius.
    extent = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, pieces, middle):
            high = middle
        else:
            low = middle
    return high * shapes.layout.dbu


def probe(edge):
    # a sliver just inside the metal along the edge, which lies in a wide part
    # exactly when the edge is a side of that wide part
    inner = edge.shifted(-1)
    return db.Polygon([edge.p1, edge.p2, inner.p2, inner.p1])


def wide_space(shapes, layer, space, width, run):
    metal = shapes[layer]
    if metal.is_empty():
        return 0, None

    half = shapes.dbu(width / 2)
    wide_source = metal - shapes["IND"] if layer == "TopMetal2" else metal
    wide = wide_source.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None

    # A two-layer check between metal and its own wide part shields a pair of
    # facing wide lines with their own coinciding edges and misses it, so the
    # plain space check runs and each pair is then kept if one side is wide.
    window = shapes.dbu(space + SEARCH_UM)
    pairs = metal.space_check(window, False, db.Region.Euclidian, None,
                              shapes.dbu(run) + 1, None)
    pairs = list(pairs.each())
    if not pairs:
        return 0, None

    probes = db.Region()
    probes.merged_semantics = False
    owners = {}
    for index, pair in enumerate(pairs):
        for edge in (pair.first, pair.second):
            sliver = probe(edge)
            probes.insert(sliver)
            owners.setdefault(sliver.bbox(), []).append(index)
    beside = set()
    for hit in probes.overlapping(wide).each():
        beside.update(owners.get(hit.bbox(), []))
    if not beside:
        return 0, None

    kept = db.EdgePairs()
    for index in sorted(beside):
        kept.insert(pairs[index])
    smallest = min(pairs[index].distance() for index in beside) * shapes.layout.dbu
    errors = kept.with_distance(0, shapes.dbu(space), False)
    markers = errors.polygons(1).merged()
    return markers.count(), smallest


def check_netlist(path, top):
    if not os.path.isfile(path):
        raise RuleError(f"no such netlist: {path}")
    with open(path) as handle:
        names = {match.lower() for match in SUBCIRCUIT.findall(handle.read())}
    if top.name.lower() not in names:
        raise RuleError(f"{path} defines no subcircuit {top.name}, so the GDS is not of that circuit")


def measure(path, top_name=None, netlist=None):
    layout, top = load(path, top_name)
    if netlist:
        check_netlist(netlist, top)
    shapes = Shapes(layout, top)
    figures = {"lub_distance_um": lub_distance(shapes)}

    total = 0
    smallest = None
    for name, layer, space, width, run in WIDE_RULES:
        count, nearest = wide_space(shapes, layer, space, width, run)
        figures[f"{name}_errors"] = count
        total += count
        if nearest is not None and (smallest is None or nearest < smallest):
            smallest = nearest
    figures["wide_space_errors"] = total
    if smallest is not None:
        figures["wide_space_min_um"] = smallest
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="rules.py", description="LU.b and wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (default: the single top cell)")
    parser.add_argument("--netlist", help="netlist that must define the top cell as a subcircuit")
    arguments = parser.parse_args(argv[1:])
    try:
        figures = measure(arguments.gds, arguments.top, arguments.netlist)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value}")
    if "wide_space_min_um" not in figures:
        print(f"rules: no metal lies within {SEARCH_UM} um past a rule's space beside a wide line",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
