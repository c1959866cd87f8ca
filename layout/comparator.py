import os
import re
import sys

from kit import Drawing, new_layout, number, root, um

# The left half holds the x side and the right half is its mirror image, with every net and device exchanged
# for its partner. Only the three crossings on the axis (x and y, outx and outy, q and qb) are not mirrored.
partners = {"x": "y", "outx": "outy", "inp": "inn", "refp": "refn", "tailp": "tailn", "q": "qb",
            "XM1": "XM4", "XM2": "XM3", "XM5": "XM6", "XM7": "XM8", "XM9": "XM10", "XM11": "XM12", "XM13": "XM14"}
partners.update({value: key for key, value in list(partners.items())})

# spacings of the floorplan
unit_gap = 0.5        # between the single-finger units of a pair
inner = 1.6           # from the axis to the innermost dummy, room for the x and y crossing
reach = 0.6           # half length of each crossing
nor_gap = 0.6         # from the axis to each nor2 cell
column_gap = 0.7      # between the tail device and the lat column

# sg13g2_nor2_1 in its own frame (LEF): size, and the via spots on its pins A, B and Y
nor_width, nor_height = 1.92, 3.78
pin_a, pin_b, pin_y = (0.515, 1.685), (1.41, 1.685), (1.41, 2.7)


def devices():
    """Nets (d g s b), model, width, length and fingers of every MOS of the schematic, by instance name."""
    text = open(os.path.join(root, "spice", "comparator.spice")).read()
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and re.fullmatch(r"XM\d+", words[0]):
            size = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], words[5], number(size["w"]), number(size["l"]), int(size["ng"]))
    for name, (nets, model, w, length, fingers) in found.items():
        mirror = found[partners[name]]
        if [partners.get(net, net) for net in nets] != mirror[0] or (model, w, length, fingers) != mirror[1:]:
            raise SystemExit(f"{name} and {partners[name]} are not mirror images in the schematic")
    return found


sizes = devices()
for name in ("XM5", "XM7", "XM9", "XM11", "XM13"):
    if sizes[name][4] != 1:
        raise SystemExit(f"{name} must have a single finger")
if sizes["XM1"][1:] != sizes["XM2"][1:]:
    raise SystemExit("XM1 and XM2 are interdigitated, so they need the same size")
if sizes["XM7"][3] != sizes["XM9"][3]:
    raise SystemExit("XM7 and XM9 stand one above the other, so they need the same length")

layout = new_layout()
top = Drawing(layout, "comparator")
half = Drawing(layout, "comparator_half")
nor = top.standard_cell("sg13g2_nor2_1")


def mos(name, x, y):
    """One finger of a device with its lower left corner at (x, y); its strips, gate centre and finger width."""
    _, model, w, length, fingers = sizes[name]
    w = w / fingers
    half.pcell(model[-4:], x, y, w=um(w), l=um(length), ng="1")
    return x + 0.15, x + length + 0.53, x + 0.34 + length / 2, w


def gate(gx, edge, side, length):
    """Contact on the gate poly 0.45 um past the active edge, above (side 1) or below (side -1)."""
    y = edge + side * 0.45
    half.box("GatPoly", gx - length / 2, edge, gx + length / 2, y)
    half.via(gx, y, "GatPoly", "Metal1")
    return y


def strip(sx, y1, y2):
    half.box("Metal1", sx - 0.08, y1, sx + 0.08, y2)


def track(layer, x1, x2, y, width=0.3):
    half.box(layer, x1, y - width / 2, x2, y + width / 2)


def zed(drawing, layer, y1, y2, width):
    """A wire from (-reach, y1) to (reach, y2) that turns on the axis."""
    w = width / 2
    drawing.box(layer, -reach, y1 - w, w, y1 + w)
    drawing.box(layer, -w, y1, w, y2)
    drawing.box(layer, -w, y2 - w, reach, y2 + w)


# input pair P, interdigitated about its own centroid, with a dummy at each end
_, _, pair_w, pair_l, pair_fingers = sizes["XM1"]
if pair_fingers % 2:
    raise SystemExit("the input devices need an even number of fingers to share a centroid")
finger = pair_w / pair_fingers
if finger < 2.1:
    raise SystemExit(f"input pair fingers of {finger} um leave no room for the tracks over them")
units = ["dummy"] + ["XM1", "XM2", "XM2", "XM1"] * (pair_fingers // 2) + ["dummy"]
pitch = pair_l + 0.68 + unit_gap
tail_y, x_y, y_y = 0.3, 1.15, 1.9
inp_y, refp_y = finger + 0.95, finger + 1.6
ring_bottom = -2.2
lat_y = -0.9
spots = {"XM1": [], "XM2": []}
for k, unit in enumerate(units):
    origin = -(inner + k * pitch + pair_l + 0.68)
    source, drain, gx, _ = mos("XM1", origin, 0)
    if unit == "dummy":
        y = gate(gx, 0, -1, pair_l)
        half.box("Metal1", source - 0.08, y - 0.1, drain + 0.08, y + 0.1)
        strip(source, y, 0)
        strip(drain, y, 0)
        half.box("Metal1", gx - 0.13, ring_bottom + 0.5, gx + 0.13, y)
        continue
    half.via(source, tail_y, "Metal1", "Metal2", 1)
    half.via(drain, x_y if unit == "XM1" else y_y, "Metal1", "Metal2", 1)
    y = gate(gx, finger, 1, pair_l)
    level = inp_y if unit == "XM1" else refp_y
    half.box("Metal1", gx - 0.13, y - 0.08, gx + 0.13, level)
    half.via(gx, level, "Metal1", "Metal2")
    spots[unit].append((source, drain, gx))

# tail at the outer end, its source on the ring and its gate out to the lat column
tail_origin = -(inner + len(units) * pitch + sizes["XM5"][3] + 0.68)
tail_source, tail_drain, tail_gate, tail_w = mos("XM5", tail_origin, 0)
half.via(tail_drain, tail_y, "Metal1", "Metal2", 1)
strip(tail_source, ring_bottom + 0.5, 0)
lat_x = tail_origin - column_gap
y = gate(tail_gate, tail_w, 1, sizes["XM5"][3])
half.box("Metal1", lat_x, y - 0.1, tail_gate, y + 0.1)
half.via(lat_x, y, "Metal1", "Metal3")

# tracks over the pair
sources = [s for s, _, _ in spots["XM1"] + spots["XM2"]]
track("Metal2", max(sources), tail_drain, tail_y)
track("Metal2", min(d for _, d, _ in spots["XM1"]), -reach, x_y)
track("Metal2", min(d for _, d, _ in spots["XM2"]), -reach, y_y)
for unit, level in (("XM1", inp_y), ("XM2", refp_y)):
    gates = [g for _, _, g in spots[unit]]
    track("Metal2", min(gates) - 0.145, max(gates) + 0.145, level)

# the nor2 cell X1 stands upside down, so that its n-well faces the p devices and its vss rail the ring
nor_x = -nor_gap - nor_width
nor_a = nor_x + pin_a[0]

# latch device XM7 under its pmos partner XM9, both drains on the column that rises to the nor2's input A
latch_y = refp_y + 0.65
latch_l = sizes["XM7"][3]
latch_x = nor_a - latch_l - 0.53
x_column, _, latch_gate, latch_w = mos("XM7", latch_x, latch_y)
out_column = nor_a
half.via(x_column, latch_y + 0.5, "Metal1", "Metal3", 1)
half.via(out_column, latch_y + latch_w - 0.5, "Metal1", "Metal3", 1)
low_contact = gate(latch_gate, latch_y + latch_w, 1, latch_l)

p_y = latch_y + latch_w + 1.4
p_source, _, _, p_w = mos("XM9", latch_x, p_y)
nor_y = p_y + p_w + 0.8
high_contact = gate(latch_gate, p_y, -1, latch_l)
half.box("Metal1", latch_gate - 0.13, low_contact, latch_gate + 0.13, high_contact)
half.via(out_column, p_y + 0.25, "Metal1", "Metal3", 1)
strip(p_source, p_y + p_w, nor_y)

# the outx and outy branches to their crossing between the latch rows
outx_y = latch_y + latch_w + 0.1
outy_y = outx_y + 0.6
half.via(out_column, outx_y, "Metal2", "Metal3", 1)
track("Metal2", out_column, -reach, outx_y)
track("Metal1", latch_gate, -reach, outy_y, 0.2)

# reset devices XM13 and XM11 outward of XM9, gates on lat below, sources up to the vdd rail
reset_x = latch_x
drains, gates = {}, {}
for name in ("XM13", "XM11"):
    reset_x -= 0.8 + sizes[name][3] + 0.68
    source, drains[name], gates[name], reset_w = mos(name, reset_x, p_y)
    gate(gates[name], p_y, -1, sizes[name][3])
    strip(source, p_y + reset_w, nor_y)
half.via(drains["XM13"], p_y + 0.25, "Metal1", "Metal2", 1)
half.via(drains["XM11"], p_y + 0.8, "Metal1", "Metal2", 1)
track("Metal2", drains["XM13"], out_column, p_y + 0.25)
track("Metal2", drains["XM11"], x_column, p_y + 0.8)
half.via(x_column, p_y + 0.8, "Metal2", "Metal3", 1)
half.box("Metal1", lat_x, p_y - 0.55, gates["XM13"] + 0.13, p_y - 0.35)
half.via(lat_x, p_y - 0.45, "Metal1", "Metal3")

# vertical columns: x from the pair to XM7 and XM11, outx from XM7 to the nor2, lat from the tail to the resets
half.box("Metal3", x_column - 0.12, x_y, x_column + 0.12, p_y + 0.8)
half.via(x_column, x_y, "Metal2", "Metal3", 1)
nor_pin = {name: (nor_x + x, nor_y + nor_height - y) for name, (x, y) in (("A", pin_a), ("B", pin_b), ("Y", pin_y))}
half.box("Metal3", out_column - 0.12, latch_y + latch_w - 0.5, out_column + 0.12, nor_pin["A"][1])
half.box("Metal3", lat_x - 0.12, lat_y, lat_x + 0.12, p_y - 0.45)
half.via(lat_x, lat_y, "Metal2", "Metal3")
track("Metal2", lat_x, 0, lat_y)

# n-well tap and vdd rail along the nor2 cells' own
tap_x = reset_x - 1.8
half.pcell("ntap1", tap_x, p_y, w="1u", l=um(p_w))
half.box("Metal1", tap_x + 0.08, p_y + p_w - 0.18, tap_x + 0.92, nor_y)
half.box("Metal1", tap_x + 0.08, nor_y - 0.22, 0, nor_y + 0.22)
half.box("NWell", tap_x - 0.5, p_y - 0.6, 0, nor_y + 0.5)

# nor2 input A on the outx column
half.via(*nor_pin["A"], "Metal1", "Metal3")

# both halves and both nor2 cells
top.place(half.cell, 0, 0)
top.place(half.cell, 0, 0, 2, True)
top.place(nor, nor_x, nor_y + nor_height, 0, True)
top.place(nor, -nor_x, nor_y + nor_height, 2)

# x and y cross between the pairs, x on Metal2 and y on Metal3
zed(top, "Metal2", x_y, y_y, 0.3)
zed(top, "Metal3", y_y, x_y, 0.3)
top.via(-reach, y_y, "Metal2", "Metal3")
top.via(reach, x_y, "Metal2", "Metal3")

# outx and outy cross between the latch rows, outx on Metal2 and outy on Metal1
zed(top, "Metal2", outx_y, outy_y, 0.3)
zed(top, "Metal1", outy_y, outx_y, 0.2)
top.via(reach, outy_y, "Metal1", "Metal2")
top.via(reach, outx_y, "Metal1", "Metal2")

# q and qb cross between the nor2 cells, q on Metal2 and qb on Metal3
(y_x, y_pin), (b_x, b_pin) = nor_pin["Y"], nor_pin["B"]
top.via(y_x, y_pin, "Metal1", "Metal2")
top.via(-b_x, b_pin, "Metal1", "Metal2")
top.box("Metal2", y_x, y_pin - 0.15, 0.15, y_pin + 0.15)
top.box("Metal2", -0.15, y_pin, 0.15, b_pin)
top.box("Metal2", -0.15, b_pin - 0.15, -b_x, b_pin + 0.15)
top.via(-y_x, y_pin, "Metal1", "Metal3")
top.via(b_x, b_pin, "Metal1", "Metal3")
top.box("Metal3", -y_x, y_pin - 0.15, -0.15, y_pin + 0.15)
top.box("Metal3", -0.15, y_pin, 0.15, b_pin)
top.box("Metal3", 0.15, b_pin - 0.15, b_x, b_pin + 0.15)

# substrate tie ring, the nor2 cells' vss rails joined to its top
_, _, ring_top = top.ring(ring_bottom, centred=True)
top.box("Metal1", nor_x, nor_y + nor_height - 0.22, -nor_x, ring_top + 0.5)

# ports, and the inner nets that the documents quote
inp_x = min(g for _, _, g in spots["XM1"])
refp_x = min(g for _, _, g in spots["XM2"])
labels = [
    ("inp", inp_x, inp_y, "Metal2"), ("refp", refp_x, refp_y, "Metal2"), ("tailp", tail_drain, tail_y, "Metal2"),
    ("x", -reach - 0.5, x_y, "Metal2"), ("outx", out_column, p_y + 1.2, "Metal3"),
]
for net, x, y, layer in labels:
    top.label(net, x, y, layer)
    top.label(partners[net], -x, y, layer)
for net, x, y, layer in [("lat", 0, lat_y, "Metal2"), ("q", 0, (y_pin + b_pin) / 2, "Metal2"),
                         ("qb", 0, (y_pin + b_pin) / 2, "Metal3"), ("vdd", 0, nor_y, "Metal1"),
                         ("vss", 0, ring_top + 0.5, "Metal1")]:
    top.label(net, x, y, layer)

top.write(sys.argv[1], keep=["sg13g2_nor2_1"])
