import math
import os
import sys

from kit import Drawing, new_layout, number, root, um

# array rows, bottom first: the unit pair on the left (columns 0 and 1) and on the right (columns 2 and 3)
# Even rows hold p n p n and odd rows n p n p, so the p and n units share one centroid. Units 1 and 2, 3 and 4,
# 5 and 6, and 7 and the feedback pair stand point-symmetric about the array's centre, because the units
# switch in that order as the code grows from mid-scale.
pairs = [("xunit5", "xunit4"), ("xunit1", "xunit7"), ("xflip", "xunit2"), ("xunit3", "xunit6")]

# switches of one pair at the end of its row, outermost first; a well section starts with its ntap
# The output short stands outermost in the flip group, because both its terminals need bars below the plate lines.
groups = {
    "dac_unit": "ntap vinn xspn | ntap vinp xspp | ntap vrefp xrpp xrpn | ntap vcm xrcp xrcn"
                " | ptap vss xsnp xsnn xrnp xrnn xrcnp xrcnn",
    "flip_unit": "ntap vdd xopp | ptap vss xonp | ntap vinn xspn | ntap vinp xspp | ntap outp xfpp | ntap outn xfpn"
                 " | ptap vss xsnp xsnn xfnp xfnn",
}

# Metal4 tracks over each group, bottom first, in the names of the unit's schematic
# Here and in the spines vinp and vinn lie side by side between quiet nets, so both inputs have like neighbours.
order = ["vss", "vrefp", "vinp", "vinn", "vrefn", "vdd", "vcm", "outp", "outn", "p1", "p1b", "p2", "p2b",
         "up", "upb", "dn", "dnb", "mid", "midb"]

# Metal3 spines beside the groups, innermost first; vcmi and p1e run on the left only
spines = ["p1", "p1b", "vss", "vrefp", "vinp", "vinn", "vrefn", "vcm"]
outer_spines = ["vcmi", "p1e"]
spine_pitch = 1.0

# spacings of the floorplan (um)
pitch = 15.0          # rows of units and of switch groups
mim_y = 2.5           # from a group's base to the MIM above it
line_width = 1.7      # summing-node lines on TopMetal1
line_space = 3.0      # from a summing-node line to a top plate
pair_space = 4.0      # between the xp and the xn line of a channel, for less coupling between them
track_pitch = 0.7
device_gap = 1.0
well_gap = 3.2        # from a device to the ntap of the next well (NBL.d, 2.2 um to the other well)
substrate_gap = 1.6   # between a well and a substrate section
tap_low, tap_high = 1.0, 11.5   # tap span over a group's base, short of the next row's ntaps (NBL.c)
far_y, near_y = 0.35, 1.05      # plate lines of the far and the near unit over a group's base
first_track = 1.6


def netlist():
    """Ports of each subcircuit, and its instances by name: model or subcircuit, nets and sizes."""
    heads, devices, block = {}, {}, None
    for name in ("array", "dac_unit", "flip_unit", "vg_switch"):
        text = open(os.path.join(root, "spice", name + ".spice")).read().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                block = words[1]
                heads[block], devices[block] = words[2:], {}
            elif words[0] == ".ends":
                block = None
            elif block and words[0][0] in "xX":
                plain = [word for word in words[1:] if "=" not in word]
                size = dict(word.split("=") for word in words[1:] if "=" in word)
                devices[block][words[0]] = (plain[-1], plain[:-1], size)
    return heads, devices


heads, devices = netlist()
instances = devices["array"]


def nets_of(instance):
    """The unit's nets in the array's names; inner nets take the name that extraction gives them."""
    kind, nets, _ = instances[instance]
    rename = dict(zip(heads[kind], nets))
    return kind, lambda net: rename.get(net, f"{instance}_{net}")


def device(instance, name):
    kind, rename = nets_of(instance)
    model, nets, size = devices[kind][name]
    return model, [rename(net) for net in nets], number(size["w"]), number(size["l"]), int(size["ng"])


# every MIM of the array, units and dummies alike, has the size of the schematic's units
sides = {(number(size["w"]), number(size["l"])) for kind in ("dac_unit", "flip_unit")
         for model, _, size in devices[kind].values() if model == "cap_cmim"}
if len(sides) != 1:
    raise SystemExit(f"the array's MIMs differ in size: {sorted(sides)}")
side, height = sides.pop()
for instance in [name for pair in pairs for name in pair]:
    if instance not in instances:
        raise SystemExit(f"{instance} of the floorplan is not in spice/array.spice")
if sorted(name for pair in pairs for name in pair) != sorted(name for name, (kind, _, _) in instances.items()
                                                             if kind in groups):
    raise SystemExit("the floorplan does not place every unit of spice/array.spice once")

layout = new_layout()
top = Drawing(layout, "array")


class Frame:
    """Drawing in logical coordinates, mirrored about x = 0 or about the line y = axis."""

    def __init__(self, mirror_x=False, axis=None):
        self.sx = -1 if mirror_x else 1
        self.axis = axis

    def x(self, value):
        return self.sx * value

    def y(self, value):
        return value if self.axis is None else 2 * self.axis - value

    def box(self, layer, x1, y1, x2, y2):
        top.box(layer, self.x(x1), self.y(y1), self.x(x2), self.y(y2))

    def via(self, x, y, bottom, upper, rotation=0):
        top.via(self.x(x), self.y(y), bottom, upper, rotation)

    def pcell(self, name, x, y, width, tall, **params):
        return top.pcell(name, min(self.x(x), self.x(x + width)), min(self.y(y), self.y(y + tall)), **params)


def mos(frame, model, w, length, fingers, x, y):
    """A device of its fingers at (x, y) with its gate strap above; its gate spot, strips and top edge."""
    finger = w / fingers
    step = length + 0.38
    frame.pcell(model[-4:], x, y, fingers * step + 0.3, finger, w=um(w), l=um(length), ng=str(fingers))
    high = y + finger
    strips = [x + 0.15 + i * step for i in range(fingers + 1)]
    gates = [x + 0.34 + length / 2 + i * step for i in range(fingers)]
    frame.box("GatPoly", x + 0.34, high + 0.18, gates[-1] + length / 2, high + 0.48)
    for gx in gates:
        frame.via(gx, high + 0.33, "GatPoly", "Metal1")
    frame.box("Metal1", x - 0.6, high + 0.23, gates[-1] + 0.13, high + 0.43)
    return (x - 0.45, high + 0.33), strips, high


def contacts(frame, strips, y, bar=True):
    """Vias from the strips to Metal2 at height y, joined by a bar."""
    for sx in strips:
        frame.via(sx, y, "Metal1", "Metal2", 1)
    if bar:
        frame.box("Metal2", strips[0] - 0.25, y - 0.15, strips[-1] + 0.25, y + 0.15)


def width_of(item, kind):
    if item in ("ntap", "ptap"):
        return 1.0
    _, _, size = devices[kind][item]
    return int(size["ng"]) * (number(size["l"]) + 0.38) + 0.3


def sections(kind):
    """Sections of a group as lists of (item, net or None, x from the group's outer end), its width and height."""
    placed, x = [], 0.0
    for k, text in enumerate(groups[kind].split("|")):
        words = text.split()
        if k:
            x += well_gap if words[0] == "ntap" and placed[-1][0][0] == "ntap" else substrate_gap
        items = [(words[0], words[1])] + [(name, None) for name in words[2:]]
        section = []
        for j, (item, net) in enumerate(items):
            if j:
                x += device_gap
            section.append((item, net, x))
            x += width_of(item, kind)
        placed.append(section)
    tall = max(number(size["w"]) / int(size["ng"]) for name, (model, _, size) in devices[kind].items()
               if name in groups[kind].split())
    if tall + 0.5 + 1.8 > pitch:
        raise SystemExit(f"the {kind} switches are too tall for rows {pitch} um apart")
    return placed, x, tall


# columns of MIMs, left dummy column first, mirror-symmetric about x = 0
# The gaps are rounded up to the 10 nm grid, so that the channel centres stay on the kit's grid.
probe = layout.create_cell("cmim", "SG13_dev", {"w": um(side), "l": um(height)})
plate = probe.dbbox_per_layer(top.index["TopMetal1"])
insets = plate.left + side - plate.right
single_gap = math.ceil((line_width + 2 * line_space - insets) * 100 - 1e-6) / 100
double_gap = math.ceil((2 * line_width + 2 * line_space + pair_space - insets) * 100 - 1e-6) / 100
gaps = [single_gap, double_gap, double_gap, double_gap, single_gap]
total = 6 * side + sum(gaps)
columns = [-total / 2]
for gap in gaps:
    columns.append(columns[-1] + side + gap)
centres = [columns[k] + side + gaps[k] / 2 for k in range(5)]

# summing-node lines in channel k, between columns k and k + 1: xp on the left, xn on the right
lines = {}
for k, xc in enumerate(centres):
    if k == 0:
        lines[(k, "xn")] = (xc - line_width / 2, xc + line_width / 2)
    elif k == 4:
        lines[(k, "xp")] = (xc - line_width / 2, xc + line_width / 2)
    else:
        lines[(k, "xp")] = (xc - pair_space / 2 - line_width, xc - pair_space / 2)
        lines[(k, "xn")] = (xc + pair_space / 2, xc + pair_space / 2 + line_width)


def snap(value):
    """On the 10 nm grid, so that halves and mirror images stay on the kit's 5 nm grid."""
    return round(value * 100) / 100


def row_mim(row):
    return row * pitch + mim_y


# the unit MIMs, their plates and the stubs to the summing-node lines
unit_plates = {}
for row, pair in enumerate(pairs):
    for half, instance in enumerate(pair):
        kind, rename = nets_of(instance)
        caps = {rename(nets[0]): rename(nets[1]) for model, nets, _ in devices[kind].values() if model == "cap_cmim"}
        order_pn = ["xp", "xn"] if row % 2 == 0 else ["xn", "xp"]
        for k, summing in enumerate(order_pn):
            column = 2 * half + k
            x, y = columns[column + 1], row_mim(row)
            plate = top.pcell("cmim", x, y, w=um(side), l=um(height)).dbbox_per_layer(top.index["TopMetal1"])
            middle = snap(y + height / 2)
            if summing == "xp":
                x1, _ = lines[(column + 1, "xp")]
                top.box("TopMetal1", x + plate.right - 0.5, middle - 1.0, x1 + 0.5, middle + 1.0)
            else:
                _, x2 = lines[(column, "xn")]
                top.box("TopMetal1", x2 - 0.5, middle - 1.0, x + plate.left + 0.5, middle + 1.0)
            unit_plates[caps[summing]] = snap(x + side / 2)

# dummy MIMs around the units, both plates on vss through a tab below each
dummy_rows = [-1, len(pairs)]
dummies = [(row, column) for row in dummy_rows for column in range(6)]
dummies += [(row, column) for row in range(len(pairs)) for column in (0, 5)]
for row, column in dummies:
    x, y = columns[column], row_mim(row)
    plate = top.pcell("cmim", x, y, w=um(side), l=um(height)).dbbox_per_layer(top.index["TopMetal1"])
    if column == 0:
        spot = x + plate.left + 0.82
    elif column == 5:
        spot = x + plate.right - 0.82
    else:
        spot = snap(x + side / 2)
    top.box("TopMetal1", spot - 0.82, y - 2.42, spot + 0.82, y + plate.bottom + 1.0)
    top.via(spot, y - 1.6, "Metal5", "TopMetal1")
    top.box("Metal5", spot - 0.31, y - 1.91, spot + 0.31, y - 0.5)

# Metal4 tracks that cross under the bottom dummy row, one for each spine net, bottom first
# The track nearest the xn join is vss and the clocks are farthest: p1 on the lowest track coupled
# 0.14 fF more into xn than into xp, and its fall after p1e gave the stage 0.18 mV of offset.
crossing = ["vss", "vcm", "vrefp", "vinp", "vinn", "vrefn", "p1", "p1b"]
if sorted(crossing) != sorted(spines):
    raise SystemExit("every spine net crosses under the array once")
join_y = {net: row_mim(-1) + 1.0 + k * spine_pitch for k, net in enumerate(crossing)}

# Metal5 bridges join the dummies into one ring. Those between the bottom dummies shield the crossing
# tracks from the summing-node lines, and those between the top dummies are their mirror images.
middle_y = snap((row_mim(-1) + row_mim(len(pairs)) + height) / 2)
for column in (0, 5):
    bx = columns[column] + (5.0 if column == 0 else side - 6.0)
    top.box("Metal5", bx, row_mim(-1) + side, bx + 1.0, row_mim(len(pairs)))
band = (min(join_y.values()) - 0.5, max(join_y.values()) + 0.5)
for y1, y2 in (band, (2 * middle_y - band[1], 2 * middle_y - band[0])):
    for column in range(5):
        top.box("Metal5", columns[column] + side, y1, columns[column + 1], y2)

# summing-node lines and their joins, xn below the array and xp above, alike about the array's centre
bottom_join = (row_mim(-1) - 5.9, row_mim(-1) - 4.2)
top_join = (2 * middle_y - bottom_join[1], 2 * middle_y - bottom_join[0])
for (k, net), (x1, x2) in lines.items():
    if net == "xp":
        top.box("TopMetal1", x1, bottom_join[1] + line_width, x2, top_join[1])
    else:
        top.box("TopMetal1", x1, bottom_join[0], x2, top_join[0] - line_width)
xn_span = (lines[(0, "xn")][0], lines[(3, "xn")][1])
xp_span = (lines[(1, "xp")][0], lines[(4, "xp")][1])
top.box("TopMetal1", xn_span[0], bottom_join[0], xn_span[1], bottom_join[1])
top.box("TopMetal1", xp_span[0], top_join[0], xp_span[1], top_join[1])

# switch groups at the row ends, the right ones mirrored
edge = columns[0] - 0.6 - 1.5
layouts = {kind: sections(kind) for kind in groups}
outer = edge - device_gap - max(width for _, width, _ in layouts.values())
terminals = {}
for row, pair in enumerate(pairs):
    base = row * pitch
    for half, instance in enumerate(pair):
        frame = Frame(mirror_x=half == 1)
        kind, rename = nets_of(instance)
        placed, width, tall = layouts[kind]
        start = edge - device_gap - width

        # the near unit is the outer column of the pair
        near_column = 0 if half == 0 else 3
        near_top = "xp" if (near_column % 2 == 0) == (row % 2 == 0) else "xn"
        plate_top = {rename(nets[0]): rename(nets[1]) for model, nets, _ in devices[kind].values()
                     if model == "cap_cmim"}
        heights = {plate_top[near_top]: base + near_y,
                   plate_top["xn" if near_top == "xp" else "xp"]: base + far_y}

        local = []
        spans = {net: [] for net in heights}
        for section in placed:
            for item, net, offset in section:
                x = start + offset
                if item in ("ntap", "ptap"):
                    frame.pcell(item + "1", x, base + tap_low, 1.0, tap_high - tap_low,
                                w="1u", l=um(tap_high - tap_low))
                    local.append((rename(net), x + 0.5, None, "Metal1"))
                    continue
                model, nets, w, length, fingers = device(instance, item)
                (gx, gy), strips, high = mos(frame, model, w, length, fingers, x, base)
                local.append((nets[1], gx, gy, "Metal1"))
                even, odd = strips[::2], strips[1::2]
                if nets[0] in heights or nets[2] in heights:
                    plate = nets[0] if nets[0] in heights else nets[2]
                    other = nets[2] if plate == nets[0] else nets[0]
                    contacts(frame, odd, heights[plate], bar=False)
                    spans[plate] += odd
                    contacts(frame, even, high - 0.35)
                    local.append((other, even[0], high - 0.35, "Metal2"))
                else:
                    contacts(frame, even, high - 0.35)
                    local.append((nets[0], even[0], high - 0.35, "Metal2"))
                    contacts(frame, odd, base + far_y)
                    local.append((nets[2], odd[0], base + far_y, "Metal2"))

            # one n-well for each well section
            if section[0][0] == "ntap":
                last_item, _, last_offset = section[-1]
                frame.box("NWell", start + section[0][2] - 0.4, base - 0.4,
                          start + last_offset + width_of(last_item, kind) + 0.4, base + tall + 0.4)

        # plate lines to the units: Metal2 over the group, Metal4 under the array, Metal5 up to the plate
        for net, y in heights.items():
            frame.box("Metal2", min(spans[net]) - 0.15, y - 0.15, edge, y + 0.15)
            frame.via(edge, y, "Metal2", "Metal4")
            stub = unit_plates[net]
            top.box("Metal4", frame.x(edge), y - 0.15, stub, y + 0.15)
            top.via(stub, y, "Metal4", "Metal5")
            top.box("Metal5", stub - 0.18, y - 0.15, stub + 0.18, row_mim(row) - 0.4)
            top.label(net, stub, y, "Metal4")

        # each terminal jogs on Metal3 to its net's Metal4 track
        names = {net for net, _, _, _ in local}
        tracks = [net for net in order if rename(net) in names]
        if len(tracks) != len(names):
            raise SystemExit(f"{instance} has nets with no track: {sorted(names - {rename(n) for n in tracks})}")
        track_y = {rename(net): base + first_track + k * track_pitch for k, net in enumerate(tracks)}
        if max(track_y.values()) > base + tap_high - 0.5:
            raise SystemExit(f"the tracks of {instance} reach above its taps")
        for net, tx, ty, level in local:
            y = track_y[net]
            if ty is None:
                frame.via(tx, y, "Metal1", "Metal4")
            else:
                frame.via(tx, ty, level, "Metal3")
                frame.box("Metal3", tx - 0.15, min(ty, y) - 0.25, tx + 0.15, max(ty, y) + 0.25)
                frame.via(tx, y, "Metal3", "Metal4")
            terminals.setdefault((net, half), []).append((frame.x(tx), y))

# spines beside the groups, and the tracks that reach them or the cell's edge
spine_x = {net: outer - 1.5 - k * spine_pitch for k, net in enumerate(spines + outer_spines)}
label_x = min(spine_x.values()) - 1.2
ends = {}
for (net, half), spots in terminals.items():
    sign = -1 if half else 1
    for y in sorted({y for _, y in spots}):
        xs = [x for x, yy in spots if yy == y]
        if net in spine_x:
            reach = sign * spine_x[net]
            top.via(reach, y, "Metal3", "Metal4")
            ends.setdefault((net, half), []).append(y)
        else:
            reach = sign * label_x
            top.label(net, reach, y, "Metal4")
        inner = max(xs) if half == 0 else min(xs)
        top.box("Metal4", min(reach, inner) - 0.15, y - 0.15, max(reach, inner) + 0.15, y + 0.15)

# spine nets cross under the bottom dummy row from the left spines to the right ones
for net, y in join_y.items():
    top.box("Metal4", spine_x[net] - 0.15, y - 0.15, -spine_x[net] + 0.15, y + 0.15)
    for half in (0, 1):
        sign = -1 if half else 1
        top.via(sign * spine_x[net], y, "Metal3", "Metal4")
        ends.setdefault((net, half), []).append(y)
for column in range(5):
    top.via((columns[column] + side + columns[column + 1]) / 2, join_y["vss"], "Metal4", "Metal5")


def vg(name, frame):
    """One top-plate switch below the bottom join, its drain on the axis; the frame mirrors it above the top one."""
    model, nets, w, length, fingers = device("xvg", name)
    if fingers != 1:
        raise SystemExit(f"{name} must have a single finger")
    centre = (bottom_join[0] + bottom_join[1]) / 2
    x, y = -0.15 - (length + 0.38), centre - 3.0 - w
    (gx, gy), strips, high = mos(frame, model, w, length, fingers, x, y)
    contacts(frame, strips[1:], high - 0.35, bar=False)
    frame.box("Metal2", strips[1] - 0.15, high - 0.35, strips[1] + 0.15, centre)
    frame.via(strips[1], centre, "Metal2", "TopMetal1")
    contacts(frame, strips[:1], y + 0.35)
    spots = {nets[1]: (gx, gy, "Metal1"), nets[2]: (strips[0], y + 0.35, "Metal2")}
    for k, net in enumerate(outer_spines):
        track = y - 1.0 - k * 0.6
        tx, ty, level = spots[net]
        frame.via(tx, ty, level, "Metal3")
        frame.box("Metal3", tx - 0.15, track - 0.1, tx + 0.15, ty + 0.1)
        frame.via(tx, track, "Metal3", "Metal4")
        frame.box("Metal4", spine_x[net] - 0.15, track - 0.15, tx + 0.15, track + 0.15)
        frame.via(spine_x[net], track, "Metal3", "Metal4")
        ends.setdefault((net, 0), []).append(frame.y(track))
    return y - 1.6 - 0.15


# top-plate switches, mirror images about the array's centre line
if device("xvg", "xgn")[1][0] != "xn" or device("xvg", "xgp")[1][0] != "xp":
    raise SystemExit("the top-plate switches must have their drains on xn and xp")
low_edge = vg("xgn", Frame())
vg("xgp", Frame(axis=middle_y))

# spines, vss down to the tie ring
ring_bottom = low_edge - 1.5
for (net, half), ys in ends.items():
    sign = -1 if half else 1
    if net == "vss":
        ys = ys + [ring_bottom + 0.5]
        top.via(sign * spine_x[net], ring_bottom + 0.5, "Metal1", "Metal3")
    top.box("Metal3", sign * spine_x[net] - 0.15, min(ys) - 0.15, sign * spine_x[net] + 0.15, max(ys) + 0.15)
top.ring(ring_bottom)

# ports on their spines and joins, and the plates under the names that extraction gives them
for net in spines + outer_spines:
    top.label(net, spine_x[net], join_y.get(net, min(ends[(net, 0)])), "Metal3")
top.label("xn", (xn_span[0] + xn_span[1]) / 2, (bottom_join[0] + bottom_join[1]) / 2, "TopMetal1")
top.label("xp", (xp_span[0] + xp_span[1]) / 2, (top_join[0] + top_join[1]) / 2, "TopMetal1")

top.write(sys.argv[1])
