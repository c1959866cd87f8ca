import os
import re
import sys

import klayout.db as db
from kit import Drawing, new_layout, number, root, um

probed = ["foldp", "foldn", "srcp", "srcn", "tail", "gatep", "gaten"]

# floorplan, bottom row first
# The n half of the ota is on the left and its mirror image on the right. A row's jogs are on Metal3 or Metal5
# by turns, so that the jogs of two rows never meet in the band between them.
rows = [
    ("Metal3", "ptap vss | dummy XM5 vss | XM5 1/2 | XM3 1/2 | XM4 1/2 | XM6 1/2 | XM7 1/2 | XM8 1/2 | XM8 2/2"
               " | XM7 2/2 | XM6 2/2 | XM4 2/2 | XM3 2/2 | XM5 2/2 | dummy XM5 vss | ptap vss"),
    ("Metal5", "ptap vss | XR3N | XR4N | XS3N | XS4N | ptap vss | dummy XB2 vss | XB2 | XB3 | XB1 | XB6 | XB8 | XB7"
               " | dummy XB7 vss | ptap vss | XS2N | XS1N | XR2N | XR1N | ptap vss"),
    ("Metal3", "well shiftn | ntap shiftn | XF1 | end | well shiftr | ntap shiftr | XF5 | end"
               " | well shiftp | XF3 | ntap shiftp | end"),
    ("Metal5", "ntap vdd | XR3P | XR4P | XS3P | XS4P | ntap vdd | dummy XB5 vdd | XB5 | XB4 | XF2 | XF6 | XF4 | XB9"
               " | XB10 | dummy XB10 vdd | ntap vdd | XS2P | XS1P | XR2P | XR1P | ntap vdd"),
    ("Metal3", "ntap vdd | dummy XM11 vdd | XM11 1/2 | XM12 1/2 | well tail | ntap tail | dummy XM1 tail | XM1 1/2"
               " | XM2 1/2 | XM2 2/2 | XM1 2/2 | dummy XM1 tail | ntap tail | end | XM12 2/2 | XM11 2/2 | dummy XM11 vdd"
               " | ntap vdd"),
    ("Metal5", "ntap vdd | dummy XM9 vdd | XM9 1/2 | ntap vdd | XM10 1/2 | dummy XM10 vdd | ntap vdd"),
    ("Metal3", "ntap vdd | dummy XM10 vdd | XM10 2/2 | ntap vdd | XM9 2/2 | dummy XM9 vdd | ntap vdd"),
    ("Metal5", "ntap vdd | dummy XMT vdd | XMT 1/2 | ntap vdd | XMT 2/2 | dummy XMT vdd | ntap vdd"),
    ("Metal5", "cap XCSN vss | cap XCSN | cap XCCN | cap XCL2 | cap XCL1 | cap XCCP | cap XCSP | cap XCSP vss"),
]

# Metal4 tracks in the band below each row
# The n half's nets are mirrored about nets that carry no differential signal, so both halves see like neighbours.
bands = [
    "vss cmc",
    "outn gaten boostn foldn vbn foldp boostp gatep outp",
    "botn topn shiftn mirrorn p1 vcm vss shiftr cmfb vctl p2 mirrorp shiftp topp botp",
    "gaten mirrorn shiftn foldn vbnc shiftr foldp shiftp mirrorp gatep",
    "foldn vbp outn botn topn p1b vcm cmfb vctl p2b topp botp outp vdd foldp",
    "outn srcn inp vbpc tail vdd inn srcp outp",
    "outn srcn vbpc vdd srcp outp",
    "tail vbp vdd",
    "cmfb botn topn outn vss outp topp botp",
]

# Metal3 spines in the side columns, innermost first
spines = {
    -1: "vss foldn shiftn gaten outn mirrorn botn topn srcn vcm tail",
    +1: "vdd foldp shiftp gatep outp mirrorp botp topp srcp vctl vbp shiftr vbpc cmfb",
}

pitch, gap, well_gap = 0.7, 1.8, 3.2


def netlist():
    """The core's ports, and the devices of ota and cmfb by instance name with their nets renamed to the core's."""
    text = "".join(open(os.path.join(root, "spice", name + ".spice")).read() for name in ("core", "ota", "cmfb"))
    heads = {m[1]: m[2].split() for m in re.finditer(r"^\.subckt (\w+) (.*)$", text, re.M)}
    uses = {m[2]: m[1].split() for m in re.finditer(r"^X\w+ (.*) (ota|cmfb)$", text, re.M)}
    devices, block = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words[:1] == [".subckt"]:
            block = words[1]
        elif block in uses and words and words[0][0] in "Xx" and len(words) > 3 and words[-1].count("=") == 1:
            rename = dict(zip(heads[block], uses[block]))
            model = next(i for i, word in enumerate(words) if "=" in word) - 1
            size = {key: value for key, value in (word.split("=") for word in words[model + 1:])}
            devices[words[0].upper()] = (words[model], [rename.get(net, net) for net in words[1:model]], size)
    return heads["core"], devices


ports, devices = netlist()
layout = new_layout()
drawing = Drawing(layout, "core")
top, index = drawing.cell, drawing.index
box, pcell, via = drawing.box, drawing.pcell, drawing.via
tracks = {}
terminals = []
wells = []


def mos(name, x, y, part="1/1", rail=None, flip=False):
    """One device or a split of it, with its gate strap and source and drain bars, jogs at its outer end when flipped."""
    model, nets, size = devices[name]
    w, length, fingers = number(size["w"]), number(size["l"]), int(size["ng"])
    parts = int(part.split("/")[1])
    if fingers % parts:
        raise SystemExit(f"{name} has {fingers} fingers, which do not split into {parts} parts")
    w, fingers = w / parts, fingers // parts
    finger = w / fingers
    if rail:
        w, fingers, nets = finger, 1, [rail] * 4
    step = length + 0.38
    pcell(model[-4:], x, y, w=um(w), l=um(length), ng=str(fingers))
    strips = [x + 0.15 + i * step for i in range(fingers + 1)]
    high = y + finger

    # Only a device that is its own mirror image is flipped, so that a single finger keeps its current direction.
    centre = x + (fingers * step + 0.3) / 2
    flip = flip and (fingers % 2 == 0 or rail)

    def at(value):
        return 2 * centre - value if flip else value

    def bar(layer, x1, y1, x2, y2):
        box(layer, at(x1), y1, at(x2), y2)

    # gate strap
    gates = [x + 0.34 + length / 2 + i * step for i in range(fingers)]
    bar("GatPoly", x + 0.34, high + 0.18, gates[-1] + length / 2, high + 0.48)
    for gx in gates:
        via(at(gx), high + 0.33, "GatPoly", "Metal1")
    bar("Metal1", x - 0.6, high + 0.23, gates[-1] + 0.13, high + 0.43)
    terminals.append((nets[1], at(x - 0.45), high + 0.33, "Metal1"))

    # source and drain bars
    wide = finger >= 1.5
    low, upper = (y + 0.35, high - 0.35) if wide and not rail else (y + finger / 2,) * 2
    for i, sx in enumerate(strips):
        via(at(sx), upper if i % 2 else low, "Metal1", "Metal2", 1)
    sources, drains = strips[::2], strips[1::2]
    if rail:
        bar("Metal2", x - 0.55, low - 0.15, strips[-1] + 0.1, low + 0.15)
        bar("Metal2", x - 0.55, low, x - 0.35, high + 0.33)
        return
    bar("Metal2", sources[0] - 0.4, low - 0.15, sources[-1] + 0.1, low + 0.15)
    terminals.append((nets[2], at(sources[0]), low, "Metal2"))
    far = [dx for dx in drains if dx - strips[0] > 0.8]
    if wide and far:
        bar("Metal2", drains[0] - 0.1, upper - 0.15, drains[-1] + 0.4, upper + 0.15)
        terminals.append((nets[0], at(far[0]), upper, "Metal2"))
    else:
        bar("Metal2", drains[0] - 0.1, upper - 0.1, strips[-1] + 0.6, upper + 0.1)
        terminals.append((nets[0], at(strips[-1] + 0.45), upper, "Metal2"))


def tap(kind, net, x, y, height):
    pcell(kind + "1", x, y, w="1u", l=um(height))
    terminals.append((net, x + 0.5, y + height / 2, "Metal1"))


def cap(name, x, y, rail=None, flip=False):
    """A MIM with its plates brought down on Metal5, the bottom plate at the inner side and the top plate through TopVia1."""
    model, nets, size = devices[name]
    side = number(size["w"])
    plate = pcell("cmim", x, y, w=um(side), l=um(number(size["l"]))).dbbox_per_layer(index["TopMetal1"])
    nets = [rail] * 2 if rail else nets

    def at(value):
        return 2 * x + side - value if flip else value

    box("Metal5", at(x + 0.2), y - 0.6, at(x + 0.8), y - 0.3)
    terminals.append((nets[1], at(x + 0.5), y - 0.45, "Metal5"))
    # the strap runs up the whole top plate, so that no notch narrower than TM1.a forms at its corner
    box("TopMetal1", at(x + side - 1.67), y + plate.top, at(x + side - 0.03), y - 2.42)
    via(at(x + side - 0.85), y - 1.6, "Metal5", "TopMetal1")
    terminals.append((nets[0], at(x + side - 0.85), y - 1.6, "Metal5"))


def width(item):
    words = item.split()
    if words[0] in ("ptap", "ntap"):
        return 1.0
    if words[0] == "cap":
        return number(devices[words[1]][2]["w"]) + 1.2
    if words[0] in ("well", "end"):
        return 0.0
    name = words[1] if words[0] == "dummy" else words[0]
    _, _, size = devices[name]
    fingers = int(size["ng"]) // int(words[1][-1]) if len(words) > 1 and "/" in words[1] else int(size["ng"])
    fingers = 1 if words[0] == "dummy" else fingers
    return fingers * (number(size["l"]) + 0.38) + 0.3


def finger_width(item):
    words = item.split()
    if words[0] in ("ptap", "ntap", "well", "end", "cap"):
        return 0.0
    _, _, size = devices[words[1] if words[0] == "dummy" else words[0]]
    return number(size["w"]) / int(size["ng"])


def spacing(before, after):
    kinds = {before.split()[0], after.split()[0]}
    if kinds & {"well", "end"}:
        return well_gap / 2
    return 1.0 if kinds & {"ptap", "ntap"} else gap


# rows and bands, bottom up
ring = 1.0
y = ring + 0.6
band_y, row_y = [], []
for (layer, text), nets in zip(rows, bands):
    names = nets.split()
    band_y.append({net: y + 0.6 + k * pitch for k, net in enumerate(names)})
    y += 0.6 + len(names) * pitch + 0.4
    items = [item.strip() for item in text.split("|")]
    if items[0].startswith("cap"):
        y += 2.6  # the plate tabs and TopVia1 hang below the MIMs
    height = max(finger_width(item) for item in items) or max(width(item) - 1.2 for item in items)
    row_y.append((y, height))
    y += height + 0.6

for row, ((layer, text), (y0, height)) in enumerate(zip(rows, row_y)):
    items = [item.strip() for item in text.split("|")]
    total = sum(width(item) for item in items) + sum(spacing(a, b) for a, b in zip(items, items[1:]))
    x = -round(total / 2 / 0.01) * 0.01  # on the 10 nm grid, so that every edge stays on the kit's 5 nm grid
    start = len(terminals)
    group = None
    for k, item in enumerate(items):
        words = item.split()
        if words[0] == "well":
            group = x
        elif words[0] == "end":
            wells.append(db.DBox(group - 0.6, y0 - 0.6, x - spacing(items[k - 1], item) + 0.6, y0 + height + 0.6))
        elif words[0] in ("ptap", "ntap"):
            tap(words[0], words[1], x, y0, height)
        elif words[0] == "cap":
            cap(words[1], x + 0.6, y0, words[2] if len(words) > 2 else None, flip=x + width(item) / 2 > 0)
        elif words[0] == "dummy":
            mos(words[1], x, y0, rail=words[2], flip=x + width(item) / 2 > 0)
        else:
            mos(words[0], x, y0, *words[1:], flip=x + width(item) / 2 > 0)
        x += width(item) + (spacing(item, items[k + 1]) if k + 1 < len(items) else 0)

    # each terminal drops or rises to its net's track in the band below or above the row
    for net, tx, ty, level in terminals[start:]:
        choices = [b for b in (row, row + 1) if b < len(bands) and net in band_y[b]]
        if not choices:
            raise SystemExit(f"{net} of row {row} has no track beside it")
        b = min(choices, key=lambda b: abs(band_y[b][net] - ty))
        track = band_y[b][net]
        via(tx, ty, level, layer)
        box(layer, tx - 0.15, min(ty, track) - 0.1, tx + 0.15, max(ty, track) + 0.1)
        via(tx, track, *(("Metal3", "Metal4") if layer == "Metal3" else ("Metal4", "Metal5")))
        tracks.setdefault((b, net), []).append(tx)

# spines in the side columns
left, right = (f(x for xs in tracks.values() for x in xs) for f in (min, max))
spine_x = {}
for side, names in spines.items():
    for k, net in enumerate(names.split()):
        spine_x[net] = (left, right)[side > 0] + side * (1.4 + k * 0.8)
for (b, net), xs in tracks.items():
    spread = sum(1 for key in tracks if key[1] == net)
    if spread > 1 and net not in spine_x:
        raise SystemExit(f"{net} needs a spine")
    ends = xs + ([spine_x[net]] if spread > 1 else [xs[0] + 1.0])
    box("Metal4", min(ends) - 0.15, band_y[b][net] - 0.15, max(ends) + 0.15, band_y[b][net] + 0.15)
    if spread > 1:
        via(spine_x[net], band_y[b][net], "Metal3", "Metal4")
for net, sx in spine_x.items():
    ys = [band_y[b][net] for (b, name) in tracks if name == net]
    if len(ys) < 2:
        continue
    if net == "vss":
        ys.append(ring / 2)
        via(sx, ring / 2, "Metal1", "Metal3")
    box("Metal3", sx - 0.15, min(ys) - 0.15, sx + 0.15, max(ys) + 0.15)

# one vdd well, with holes 1.85 um wider than the wells on other nets (NW.b1)
vdd_rows = [y0 for (layer, text), (y0, height) in zip(rows, row_y) if "ntap vdd" in text]
vdd_top = max(y0 + height for (layer, text), (y0, height) in zip(rows, row_y) if "ntap vdd" in text)
special = db.Region()
for area in wells:
    box("NWell", area.left, area.bottom, area.right, area.top)
    special.insert(area.enlarged(1.85, 1.85).to_itype(layout.dbu))
vdd_well = db.Region(db.DBox(left - 1.0, min(vdd_rows) - 1.0, right + 1.0, vdd_top + 1.0).to_itype(layout.dbu)) - special
top.shapes(index["NWell"]).insert(vdd_well)

# substrate tie ring
drawing.ring(0)

# An inner net's label carries the name that extraction gives it (xota/foldp becomes xota_foldp),
# so that a bench's probe of xcore.xota.foldp still finds it when the layout does not match.
for net in ports + probed:
    b = min(b for (b, name) in tracks if name == net)
    x = min(tracks[(b, net)] + ([spine_x[net]] if net in spine_x else []))
    drawing.label(net if net in ports else "xota_" + net, x, band_y[b][net], "Metal4")

drawing.write(sys.argv[1])
