"""blaref's TCFC buffer core from the kit's PCells (klayout -zz -r layout/buffer.py -rd gds=PATH)."""

import os
import sys

import klayout.db as db

GRID = 0.005
GDS = globals().get("gds", "build/gds/buffer.gds")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("buffer")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
VIA1 = layout.layer(19, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)
TGO = layout.layer(44, 0)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
METAL4_PIN = layout.layer(50, 2)
METAL4_TEXT = layout.layer(50, 25)
VIA4 = layout.layer(66, 0)
METAL5 = layout.layer(67, 0)
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)

# every net gets a labelled spine, the inner ones too, so that the extracted
# netlist keeps the schematic's names
PORTS = ["vdd", "vss", "inp", "inn", "out", "vbp_tail", "vbn_sink", "vbn_casc", "vbp_casc",
         "vbp_tcfc", "vbp_cg", "fastb", "v1", "c1", "x", "c2"]
INNER = ["tail", "tc", "fa", "fb", "m", "ma", "mb", "a", "v2", "v2d"]

# wide tracks and spines for the output current and the kicks
WIDE = {"vdd": 2.0, "vss": 2.0, "out": 2.0}
TRACK = 0.5
TRACK_SPACE = 1.0


def stop(message):
    # klayout ends with status 0 on a SystemExit that carries a message, so
    # the message is printed and the status given as a number
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2, cell=top):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer).insert(box)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        stop(f"the kit has no PCell {name}")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
    return cell


def shapes(cell, layer, dx, dy):
    boxes = [shape.dbbox().moved(dx, dy) for shape in cell.each_shape(layer)]
    return sorted(boxes, key=lambda box: box.left)


def via(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Channel:
    """Metal3 tracks between two device rows, one a net, bottom up. Metal2 drops
    join fingers and gate bars to them, and each net's Metal4 spine at the right
    edge joins its tracks across the rows."""

    def __init__(self, y, nets):
        self.y = {}
        self.left = {}
        for net in nets:
            width = WIDE.get(net, TRACK)
            self.y[net] = y + width / 2
            y += width + TRACK_SPACE
        self.top = y
        channels.append(self)

    def drop(self, net, x, via_y, width=0.3, metal=METAL2, cut=VIA2, end=0.15):
        """Metal2 from a Via1 at via_y to the track of net, with its Via2 (or
        another metal down from the via above it, with that metal's via)."""
        if net not in self.y:
            stop(f"no {net} track in the channel at y = {min(self.y.values()):.2f} um")
        y = self.y[net]
        step = end if y > via_y else -end
        rect(metal, x - width / 2, via_y - step, x + width / 2, y + step)
        via(cut, x, y, 0.19)
        self.left[net] = min(self.left.get(net, x), x)


channels = []


def active_width(l, ng):
    """Width of a PCell transistor's diffusion: fingers and their contacted stripes."""
    return ng * (l + 0.38) + 0.30


class Device:
    """One PCell transistor: its source/drain stripes and a contacted gate bar below."""

    def __init__(self, kind, w, l, ng, d, g, s, x, y):
        name = "pmosHV" if kind == "p" else "nmosHV"
        cell = pcell(name, x, y, w=f"{w * ng:g}u", l=f"{l:g}u", ng=ng)
        self.stripes = shapes(cell, METAL1, x, y)
        self.gates = shapes(cell, POLY, x, y)
        active = db.DBox()
        for box in shapes(cell, ACTIV, x, y):
            active += box
        if abs(active.width() - active_width(l, ng)) > 0.001:
            stop(f"{name} {w}u/{l}u x{ng} is {active.width()} um wide, not as placed")
        self.left, self.right, self.top = active.left, active.right, active.top
        self.nets = [s if index % 2 == 0 else d for index in range(len(self.stripes))]
        self.gate_net = g

        # gate bar: poly strip below the fingers, contacted along its length
        bar_left = self.gates[0].left
        bar_right = self.gates[-1].right
        bar_bottom = y - 0.48
        rect(POLY, bar_left, bar_bottom, bar_right, y - 0.18)
        pitch = 0.34
        count = int((bar_right - bar_left - 0.14) / pitch)
        start = (bar_left + bar_right) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            via(CONT, start + index * pitch, y - 0.33, 0.16)
        rect(METAL1, bar_left, y - 0.46, bar_right, y - 0.20)
        self.gate_x = snap((bar_left + bar_right) / 2)
        self.gate_y = y - 0.33
        via(VIA1, self.gate_x, self.gate_y, 0.19)

    def wire(self, below, above):
        below.drop(self.gate_net, self.gate_x, self.gate_y)
        for stripe, net in zip(self.stripes, self.nets):
            x = stripe.center().x
            y = stripe.top - 0.2
            rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            via(VIA1, x, y, 0.19)
            above.drop(net, x, y)


class Row:
    """A line of transistors of one kind with its tap strip(s), between two channels."""

    def __init__(self, kind, units, gap=0.8, well=None, extra=(), tracks=None):
        self.kind = kind
        self.units = units
        self.gap = gap
        self.well = well
        self.extra = set(extra)
        self.tracks = tracks
        self.width = 4.0 + sum(active_width(unit[1], unit[2]) for unit in units) + gap * (len(units) - 1)

    def nets(self):
        gate = {unit[4] for unit in self.units}
        stripes = {unit[3] for unit in self.units} | {unit[5] for unit in self.units}
        return gate, stripes

    def place(self, x0, y, spine_nets):
        self.x0 = x0
        self.bottom = y
        gate_nets, stripe_nets = self.nets()
        tap_net = "vss" if self.kind == "n" else self.well
        below = Channel(y, order(gate_nets | {tap_net}, spine_nets))
        self.below = below
        tap_y = below.top + 0.6
        height = max(unit[0] for unit in self.units)
        device_y = tap_y + 1.0 + 1.4

        devices = []
        x = self.x0 + 2.0
        for w, l, ng, d, g, s in self.units:
            device = Device(self.kind, w, l, ng, d, g, s, x, device_y)
            devices.append(device)
            x = device.right + self.gap
        right = x - self.gap

        # tap strips: below the row, and above it for PMOS (LU.a with tall
        # fingers) and for NMOS fingers that reach more than 18 um from the
        # strip below (LU.b allows 20)
        taps = [tap_y]
        if self.kind == "p" or device_y + height - (tap_y + 1.0) > 18.0:
            taps.append(device_y + height + 1.0)
        above_y = taps[-1] + 1.0 if len(taps) == 2 else device_y + height + 0.2
        tap_left = self.x0
        tap_right = right + 2.0
        for ty in taps:
            pcell("ptap1" if self.kind == "n" else "ntap1", tap_left, ty,
                  w=f"{tap_right - tap_left:.3f}u", l="1u")

        above_nets = stripe_nets | self.extra | ({tap_net} if len(taps) == 2 else set())
        above = Channel(above_y + 0.8, order(above_nets, spine_nets))
        self.above = above
        for device in devices:
            device.wire(below, above)

        # tap connections at the left end, clear of every drop
        below.drop(tap_net, tap_left + 0.5, tap_y + 0.5)
        rect(METAL1, tap_left + 0.3, tap_y + 0.2, tap_left + 0.7, tap_y + 0.8)
        via(VIA1, tap_left + 0.5, tap_y + 0.5, 0.19)
        if len(taps) == 2:
            ty = taps[1]
            above.drop(tap_net, tap_left + 0.5, ty + 0.5)
            via(VIA1, tap_left + 0.5, ty + 0.5, 0.19)

        # thick oxide over the whole row, the well around the PMOS row
        rect(TGO, tap_left - 0.7, tap_y - 0.7, tap_right + 0.7, taps[-1] + 1.7
             if len(taps) == 2 else device_y + height + 0.8)
        if self.kind == "p":
            rect(NWELL, tap_left - 0.7, tap_y - 0.7, tap_right + 0.7, taps[-1] + 1.7)
        self.right = tap_right + 0.7
        self.top = above.top
        return above.top


def order(nets, spine_nets):
    return [net for net in spine_nets if net in nets]


# ---- devices: (finger w, l, ng, drain, gate, source), bulk from the row ----

def unit(w, l, ng, d, g, s):
    return (w, l, ng, d, g, s)


def dummy(w, l, ng, rail):
    return (w, l, ng, rail, rail, rail)


# sinks MN3A/B: 6 fingers each of 10u/24u, common centroid over two rows
sink_a = unit(10, 24, 1, "fa", "vbn_sink", "vss")
sink_b = unit(10, 24, 1, "fb", "vbn_sink", "vss")
sink_dummy = dummy(10, 24, 1, "vss")
sink_rows = [[sink_dummy] + [sink_a, sink_b] * 3 + [sink_dummy],
             [sink_dummy] + [sink_b, sink_a] * 3 + [sink_dummy]]

# cascodes MN5A/B interdigitated, class-AB mirror MN10/MN13
casc_a = unit(5, 0.5, 1, "m", "vbn_casc", "fa")
casc_b = unit(5, 0.5, 1, "v1", "vbn_casc", "fb")
nmos_row = ([dummy(5, 0.5, 1, "vss")] + [casc_a, casc_b] * 3 + [casc_b, casc_a] * 3
            + [dummy(5, 0.5, 1, "vss"), unit(5, 0.5, 1, "a", "a", "vss")]
            + [unit(5, 0.5, 1, "v2", "a", "vss")] * 6 + [dummy(5, 0.5, 1, "vss")])

# snubber diode MNSN, output NMOS MNO
snubber_n = unit(10, 1, 1, "v2d", "v2d", "vss")
output_nmos = [dummy(10, 0.5, 1, "vss"), snubber_n, dummy(10, 0.5, 1, "vss"),
               unit(10, 0.5, 8, "out", "v2", "vss"), dummy(10, 0.5, 1, "vss")]

# input pair MP1A/B: four units of ten 10u/1u fingers each side, ABBA over BAAB
pair_a = unit(10, 1, 10, "fa", "inn", "tail")
pair_b = unit(10, 1, 10, "fb", "inp", "tail")
pair_dummy = dummy(10, 1, 2, "tail")
pair_rows = [[pair_dummy, pair_a, pair_b, pair_b, pair_a, pair_dummy],
             [pair_dummy, pair_b, pair_a, pair_a, pair_b, pair_dummy]]

# tail MP0 and its cascode MP0C, cascodes MP8A/B interdigitated, MP9, MP11,
# MP12, snubber source MPSN
pdummy = dummy(10, 0.5, 1, "vdd")
snubber_p = unit(8, 1, 1, "v2d", "vbp_tcfc", "vdd")
pmos_row = ([pdummy, unit(10, 2, 4, "tc", "vbp_tail", "vdd"), unit(10, 0.5, 4, "tail", "vbp_casc", "tc"),
             pdummy]
            + [unit(10, 0.5, 2, "m", "vbp_casc", "ma"), unit(10, 0.5, 2, "v1", "vbp_casc", "mb")] * 2
            + [unit(10, 0.5, 2, "v1", "vbp_casc", "mb"), unit(10, 0.5, 2, "m", "vbp_casc", "ma")] * 2
            + [pdummy, unit(3, 0.5, 2, "a", "v1", "vdd"), unit(10, 1, 6, "x", "vbp_tcfc", "vdd"),
               unit(10, 0.5, 10, "v2", "vbp_cg", "x"), snubber_p, pdummy])

# mirror MP7A/B: four units of two 25u/14u fingers each side, ABBA over BAAB
mirror_a = unit(25, 14, 2, "ma", "m", "vdd")
mirror_b = unit(25, 14, 2, "mb", "m", "vdd")
mirror_dummy = dummy(25, 14, 1, "vdd")
mirror_rows = [[mirror_dummy, mirror_a, mirror_b, mirror_b, mirror_a, mirror_dummy],
               [mirror_dummy, mirror_b, mirror_a, mirror_a, mirror_b, mirror_dummy]]

# output PMOS: 48 units of MP9's size, two rows
output_pmos = [[pdummy] + [unit(3, 0.5, 2, "out", "v1", "vdd")] * 24 + [pdummy]] * 2

# capacitors: top plate net, bottom plate net, side in um
cq = ("inp", "fastb", 4.7)
ccg = ("vbp_cg", "vss", 36.5)
cm2 = ("c2", "out", 25.6)
cm1 = ("c1", "out", 36.5)
csn = [("v2", "v2d", 36.5)] * 2

# Spines from the rows outward, and tracks bottom up, in this order. The
# second stage's nets come first, so that their tracks are the shortest, and
# a rail lies between nets that a gain stage joins (a and v2, v2 and v1).
SPINE_ORDER = ["a", "vss", "x", "v2", "v2d", "vdd", "v1", "out", "m", "fa", "fb", "tc", "tail",
               "inp", "inn", "ma", "mb", "vbn_sink", "vbn_casc", "vbp_tail", "vbp_casc", "vbp_tcfc", "vbp_cg",
               "c1", "c2", "fastb"]

# The second pair row has inn's track below inp's, so that over the two rows
# each input has the same neighbours and crosses the other as often.
SWAPPED = [{"inp": "inn", "inn": "inp"}.get(net, net) for net in SPINE_ORDER]


def cap_nets(line):
    return {net for cap in line for net in cap[:2]}


# The rows are right-aligned on the spines. The second stage (pmos_row,
# nmos_row) sits between the mirror and the output stage, which keeps a, v2
# and v1 short. CQ takes the fastb track from the channel below the pair.
sinks = [Row("n", units) for units in sink_rows]
sinks[-1].extra = {cq[1]}
pair = [Row("p", pair_rows[0], well="tail"), Row("p", pair_rows[1], well="tail", tracks=SWAPPED)]
mirror = [Row("p", units, well="vdd") for units in mirror_rows]
mirror[-1].extra = cap_nets([ccg, cm2, cm1])
second = [Row("p", pmos_row, well="vdd"), Row("n", nmos_row)]
output = [Row("n", output_nmos)] + [Row("p", units, well="vdd") for units in output_pmos]
rows = sinks + pair + mirror + second + output

right = max(row.width for row in rows)
y = 0.0
for row in rows:
    # wells of different nets stay 1.8 um apart (NW.b1): the channels between rows do that
    y = row.place(right - row.width, y, row.tracks or SPINE_ORDER) + 1.0

# ---- capacitors, top plate on the first net ----

def place_caps(line, top_channel, bottom_channel):
    """Draws a line of capacitors above the higher of the two channels, ending
    3 um left of the rows beside it. Each top plate drops to its net's track in
    top_channel, each bottom plate to its net's track in bottom_channel."""
    cap_y = max(top_channel.top, bottom_channel.top) + 6.0
    low, high = cap_y - 4.0, cap_y + max(cap[2] for cap in line)
    edge = min(row.x0 for row in rows if row.bottom < high and row.top > low) - 3.0
    x = edge - sum(cap[2] + 4.0 for cap in line) + 4.0
    if x < 2.0:
        stop(f"the capacitors {line} do not fit left of the rows at y = {cap_y:.2f} um")

    for top_net, bottom_net, size in line:
        # below 4 um the top plate's Metal5 island runs into the bottom plate's tab
        if size < 4.0:
            stop(f"a capacitor of {size} um is too small for its plate connections")
        pcell("cmim", x, cap_y, w=f"{size}u", l=f"{size}u")

        # bottom plate: a Metal5 tab down to Via4, Metal4 to the track
        tab = x + 1.0
        rect(METAL5, tab - 0.5, cap_y - 3.0, tab + 0.5, cap_y - 0.6)
        via(VIA4, tab, cap_y - 2.5, 0.19)
        bottom_channel.drop(bottom_net, tab, cap_y - 2.5, 0.6, METAL4, VIA3, 0.25)

        # top plate: TopMetal1 out of the plate, TopVia1 to a Metal5 island, then down
        pad = x + size - 1.46
        rect(TOPMETAL1, pad - 1.0, cap_y + 0.46 + 1.0, pad + 1.0, cap_y - 4.0)
        rect(METAL5, pad - 0.6, cap_y - 4.0, pad + 0.6, cap_y - 2.0)
        via(TOPVIA1, pad, cap_y - 3.0, 0.42)
        via(VIA4, pad, cap_y - 3.7, 0.19)
        top_channel.drop(top_net, pad, cap_y - 3.7, 0.6, METAL4, VIA3, 0.25)
        x += size + 4.0


# CQ beside the first pair row, its bottom plate down past the pair's gate
# channel, left of its tracks, to fastb; Cm1, Cm2 and CCG left of the second
# stage on the channel above the mirror; CSN left of MNO on its gate channel,
# which holds v2 and v2d
place_caps([cq], pair[0].below, sinks[-1].above)
place_caps([ccg, cm2, cm1], mirror[-1].above, mirror[-1].above)
place_caps(csn, output[0].below, output[0].below)

# inp and inn tracks start at one x in each pair channel, so both have the same length
for row in pair:
    left = min(row.below.left["inp"], row.below.left["inn"])
    row.below.left["inp"] = row.below.left["inn"] = left

# ---- spines: Metal4, one a net, joined to every track of the net ----

if sorted(SPINE_ORDER) != sorted(PORTS + INNER):
    stop("the spines are not the buffer's nets")
spine_x = max(row.right for row in rows) + 2.0
for net in SPINE_ORDER:
    width = WIDE.get(net, TRACK)
    x = spine_x + width / 2
    ys = []
    for channel in channels:
        if net in channel.left:
            track_y = channel.y[net]
            rect(METAL3, channel.left[net] - 0.3, track_y - width / 2, x + width / 2, track_y + width / 2)
            for offset in ([0.0] if width < 1 else [-0.5, 0.0, 0.5]):
                via(VIA3, x + offset, track_y, 0.19)
            ys.append(track_y)
    if not ys:
        stop(f"net {net} reaches no track")
    rect(METAL4, x - width / 2, min(ys) - 0.5, x + width / 2, max(ys) + 0.5)

    # port or inner-net label at the spine's top
    label_y = max(ys)
    rect(METAL4_PIN, x - width / 2, label_y - 0.25, x + width / 2, label_y + 0.25)
    top.shapes(METAL4_TEXT).insert(db.DText(net, db.DTrans(db.DVector(x, label_y))))
    spine_x += width + 0.8

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
