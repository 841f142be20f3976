"""Layout of mdac_core: OTA, common-mode feedback, capacitor array and unity-feedback switches."""
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = os.path.join("build", "layout", "mdac_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal3": (30, 2), "Metal4": (50, 2), "TopMetal1": (126, 2)}

# track and finger grid
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.24
RISER_WIDTH = 0.3
SUPPLY_WIDTH = 0.6
ROW_BELOW = 2.0
ROW_ABOVE = 0.9

# capacitor array
UNIT = 6.4
UNIT_GAP = 2.0
UNIT_PITCH = UNIT + UNIT_GAP
PLATE = 0.6
STRAP = 2.0
SENSE_CAP = 8.11

# C1 and C2 units of the active array, top row first; sump takes the left two columns
ARRAY = [
    "1221",
    "2112",
    "2112",
    "1221",
]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mdac_core")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer_index[layer]).insert(box)


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, net):
    pin = layout.layer(*PIN_LAYERS[layer])
    top.shapes(pin).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))
    top.shapes(pin).insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))


pcells = {}


def device(kind, w, l):
    key = (kind, w, l)
    if key not in pcells:
        params = {"model": f"sg13_lv_{kind}mos", "w": f"{w}u", "l": f"{l}u", "ng": 1}
        pcells[key] = layout.create_cell(f"{kind}mos", "SG13_dev", params)
    return pcells[key]


def shapes_of(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layer_index[layer]))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


# every pin waits for its channel track: (channel, net, x, y, layer)
pins = []


class Finger:
    """One transistor finger, drawn alone so that every terminal gets its own stub."""

    def __init__(self, kind, w, l, d, g, s, up=(), gate="up"):
        self.kind, self.w, self.l = kind, w, l
        self.nets = {"d": d, "g": g, "s": s}
        self.up = set(up)
        self.gate = gate
        self.short = l < 0.5
        self.pitch = 1.91 if self.short else l + 1.48
        self.left = 0.6 if self.short else 0.2

    def draw(self, x, y, row):
        cell = device(self.kind, self.w, self.l)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        strips = sorted(shapes_of(cell, "Metal1"), key=lambda box: box.left)
        poly = shapes_of(cell, "GatPoly")[0]
        active_top = max(box.top for box in shapes_of(cell, "Activ"))

        for terminal, strip in (("s", strips[0]), ("d", strips[-1])):
            sx = x + strip.center().x
            up = terminal in self.up
            vy = y + (strip.top - 0.145 if up else strip.bottom + 0.145)
            rect("Metal1", sx - 0.15, vy - 0.155, sx + 0.15, vy + 0.155)
            row.pin(self.nets[terminal], sx, vy, "up" if up else "down")

        # a short gate takes its via beside the source when a drain or source stub runs the same way
        gc = x + poly.center().x
        side = self.gate
        if side == "up":
            cy = y + active_top + 0.38
            rect("GatPoly", x + poly.left, y + poly.top - 0.01, x + poly.right, cy)
        else:
            cy = y - 0.38
            rect("GatPoly", x + poly.left, y + poly.bottom + 0.01, x + poly.right, cy)
        shared = any((terminal in self.up) == (side == "up") for terminal in "sd")
        vx = x + strips[0].center().x - 0.45 if (self.short and shared) else gc
        rect("GatPoly", min(gc, x + poly.left) - 0.15 if self.short else x + poly.left, cy - 0.15,
             max(gc, x + poly.right) + 0.15 if self.short else x + poly.right, cy + 0.15)
        square("Cont", gc, cy, 0.16)
        rect("Metal1", min(gc, vx) - 0.155, cy - 0.155, max(gc, vx) + 0.155, cy + 0.155)
        row.pin(self.nets["g"], vx, cy, side)


class Row:
    """A row of fingers in groups; each group has its own tap strip, and PMOS groups their well."""

    def __init__(self, groups):
        self.groups = groups
        self.height = ROW_BELOW + max(f.w for _, fingers in groups for f in fingers) + ROW_ABOVE
        self.width = sum(self.group_width(fingers) for _, fingers in groups) + 4.0 * (len(groups) - 1)

    @staticmethod
    def group_width(fingers):
        return 3.0 + sum(f.pitch for f in fingers)

    def pin(self, net, x, y, side):
        pins.append((self.below if side == "down" else self.above, net, x, y, "Metal2"))

    def draw(self, x, y):
        for kind, fingers in self.groups:
            width = self.group_width(fingers)
            cursor = x + 1.5
            for finger in fingers:
                finger.draw(cursor + finger.left, y, self)
                cursor += finger.pitch
            self.tap(kind, x, y, width, max(f.w for f in fingers))
            x += width + 4.0

    def tap(self, kind, x, y, width, height):
        x0, x1 = x + 0.3, x + width - 0.3
        rect("Activ", x0, y - 1.55, x1, y - 1.05)
        if kind == "p":
            rect("NWell", x - 0.2, y - 1.85, x + width + 0.2, y + height + 0.45)
        else:
            rect("pSD", x0 - 0.1, y - 1.65, x1 + 0.1, y - 0.95)
        count = int((x1 - x0 - 0.2) / 0.5)
        for index in range(count + 1):
            square("Cont", x0 + 0.18 + index * (x1 - x0 - 0.36) / count, y - 1.3, 0.16)
        rect("Metal1", x0, y - 1.5, x1, y - 1.1)
        for tx in (x0 + 0.35, x1 - 0.35):
            pins.append((self.below, "avdd" if kind == "p" else "avss", tx, y - 1.3, "Metal2"))


def nmos(w, l, d, g, s, **options):
    return Finger("n", w, l, d, g, s, **options)


def pmos(w, l, d, g, s, **options):
    return Finger("p", w, l, d, g, s, **options)


def dummy(kind, w, l):
    rail = "avdd" if kind == "p" else "avss"
    return Finger(kind, w, l, rail, rail, rail, gate="down")


# rows, bottom to top
cmfb_n = [
    dummy("n", 0.3, 0.13),
    nmos(0.15, 0.13, "csbotp", "chg", "vbn"),
    nmos(0.3, 0.13, "cstopp", "chg", "vcm"),
    nmos(0.3, 0.13, "cstopp", "shr", "outp"),
    nmos(0.15, 0.13, "csbotp", "shr", "vcmfb"),
    nmos(0.3, 0.13, "outp", "rst", "vcm"),
    nmos(0.15, 0.13, "vcmfb", "rst", "rstmid"),
    nmos(0.15, 0.13, "rstmid", "rst", "vbn"),
    nmos(0.3, 0.13, "outn", "rst", "vcm"),
    nmos(0.15, 0.13, "csbotn", "shr", "vcmfb"),
    nmos(0.3, 0.13, "cstopn", "shr", "outn"),
    nmos(0.3, 0.13, "cstopn", "chg", "vcm"),
    nmos(0.15, 0.13, "csbotn", "chg", "vbn"),
    dummy("n", 0.3, 0.13),
]
cmfb_p = [
    dummy("p", 0.3, 0.13),
    pmos(5, 0.13, "vddi", "sleep", "avdd"),
    pmos(5, 0.13, "vddi", "sleep", "avdd"),
    pmos(0.3, 0.13, "cstopp", "chg_b", "vcm"),
    pmos(0.3, 0.13, "cstopp", "shr_b", "outp"),
    pmos(0.3, 0.13, "outp", "rst_b", "vcm"),
    pmos(0.3, 0.13, "outn", "rst_b", "vcm"),
    pmos(0.3, 0.13, "cstopn", "shr_b", "outn"),
    pmos(0.3, 0.13, "cstopn", "chg_b", "vcm"),
    dummy("p", 0.3, 0.13),
]


pmos_sources = ([dummy("p", 2, 2), pmos(2, 2, "bsn", "vbp", "vddi")]
                + [pmos(2, 2, "foldn", "vbp", "vddi"), pmos(2, 2, "foldp", "vbp", "vddi"),
                   pmos(2, 2, "foldp", "vbp", "vddi"), pmos(2, 2, "foldn", "vbp", "vddi")] * 2
                + [pmos(2, 2, "bsp", "vbp", "vddi"), dummy("p", 2, 2)])
pmos_cascodes = [
    dummy("p", 2, 2),
    pmos(2, 2, "mirn", "tailc", "bsn"),
    pmos(2, 2, "boostn", "sinkn", "bsn"),
    pmos(2, 2, "ota_outn", "vbpcas", "foldn"),
    pmos(2, 2, "ota_outp", "vbpcas", "foldp"),
    pmos(2, 2, "ota_outp", "vbpcas", "foldp"),
    pmos(2, 2, "ota_outn", "vbpcas", "foldn"),
    pmos(2, 2, "boostp", "sinkp", "bsp"),
    pmos(2, 2, "mirp", "tailc", "bsp"),
    dummy("p", 2, 2),
]
nmos_cascodes = [
    dummy("n", 1, 2),
    nmos(1, 2, "mirn", "mirn", "avss"),
    nmos(1, 2, "boostn", "mirn", "avss"),
    nmos(1, 2, "ota_outn", "boostn", "sinkn"),
    nmos(1, 2, "ota_outp", "boostp", "sinkp"),
    nmos(1, 2, "ota_outp", "boostp", "sinkp"),
    nmos(1, 2, "ota_outn", "boostn", "sinkn"),
    nmos(1, 2, "boostp", "mirp", "avss"),
    nmos(1, 2, "mirp", "mirp", "avss"),
    dummy("n", 1, 2),
]
sink_n = nmos(1, 2, "sinkn", "vcmfb", "avss")
sink_p = nmos(1, 2, "sinkp", "vcmfb", "avss")
tail = nmos(1, 2, "tailc", "vbn", "avss")
tail_cascode = nmos(1, 2, "tail", "vbncas", "tailc")
nmos_currents = ([dummy("n", 1, 2), sink_n, sink_p]
                 + [tail, tail_cascode, tail, tail_cascode, tail_cascode, tail, tail_cascode, tail]
                 + [sink_p, sink_n, dummy("n", 1, 2)])
input_a = nmos(2, 2, "foldn", "sump", "tail")
input_b = nmos(2, 2, "foldp", "sumn", "tail")
input_row = [
    # unity-feedback switches at the ends: summing node up, output and gate down
    ("p", [pmos(1, 0.13, "outn", "ufb_b", "sump", up="s", gate="down")]),
    ("n", [nmos(1, 0.13, "outn", "ufb", "sump", up="s", gate="down"), dummy("n", 2, 2)]
     + [input_a, input_b, input_b, input_a] * 2
     + [dummy("n", 2, 2), nmos(1, 0.13, "sumn", "ufb", "outp", up="d", gate="down")]),
    ("p", [pmos(1, 0.13, "sumn", "ufb_b", "outp", up="d", gate="down")]),
]

# the folding nodes join the input row and both PMOS rows, so those three are stacked together
rows = [
    Row([("n", cmfb_n)]),
    Row([("p", cmfb_p)]),
    Row([("n", nmos_cascodes)]),
    Row([("n", nmos_currents)]),
    Row([("p", pmos_sources)]),
    Row([("p", pmos_cascodes)]),
    Row(input_row),
]
sense_caps = [("csbotp", "cstopp"), ("vcmfb", "outp"), ("vcmfb", "outn"), ("csbotn", "cstopn")]

# channel k lies above row k - 1 and below row k; the last one carries the summing nodes
for index, row in enumerate(rows):
    row.below, row.above = index, index + 1
channel_count = len(rows) + 1


def row_nets(row, side):
    nets = set()
    for _, fingers in row.groups:
        for finger in fingers:
            for terminal in "sd":
                if (terminal in finger.up) == (side == "up"):
                    nets.add(finger.nets[terminal])
            if finger.gate == side:
                nets.add(finger.nets["g"])
    if side == "down":
        nets.update("avdd" if kind == "p" else "avss" for kind, _ in row.groups)
    return nets


# the two halves of the OTA sit at opposite ends of every channel
LEFT = {"avss", "outn", "ota_outn", "foldn", "boostn", "mirn", "sinkn", "bsn", "cstopp", "csbotp",
        "vbn", "vcmfb", "tail", "tailc", "rstmid"}
RIGHT = {"avdd", "outp", "ota_outp", "foldp", "boostp", "mirp", "sinkp", "bsp", "cstopn", "csbotn",
         "vcm", "vddi"}


def ordered(nets):
    return sorted(nets, key=lambda net: (net in LEFT, net not in RIGHT, net))


# tracks from the top of each channel: nets of the row above, shared nets, nets of the row below
tracks = []
for channel in range(channel_count):
    upper = row_nets(rows[channel], "down") if channel < len(rows) else set()
    if channel > 0:
        lower = row_nets(rows[channel - 1], "up")
    else:
        lower = {net for pair in sense_caps for net in pair}
    order = ordered(upper - lower) + ordered(upper & lower) + ordered(lower - upper)
    tracks.append(list(reversed(order)))

# vertical placement
cursor = 0.0
cap_y = cursor + PLATE
cursor = cap_y + SENSE_CAP + 2.6
channel_y = []
for index, row in enumerate(rows):
    channel_y.append(cursor + 0.4)
    cursor += 0.4 + len(tracks[index]) * TRACK_PITCH + 0.2
    row.y = cursor + ROW_BELOW
    cursor += row.height
channel_y.append(cursor + 0.4)
cursor += 0.4 + len(tracks[-1]) * TRACK_PITCH + 0.2


def track_y(channel, net):
    return channel_y[channel] + tracks[channel].index(net) * TRACK_PITCH + TRACK_PITCH / 2


# horizontal placement: rows centred on the capacitor array
array_width = 6 * UNIT_PITCH - UNIT_GAP + 2 * PLATE
width = max(max(row.width for row in rows), array_width)
for row in rows:
    row.draw((width - row.width) / 2, row.y)

# sense and switched capacitors of the common-mode feedback
cap_pitch = SENSE_CAP + 2 * PLATE + 1.8
cap_x0 = (width - 4 * cap_pitch + 1.8 + 2 * PLATE) / 2 + PLATE
sense = layout.create_cell("cmim", "SG13_dev", {"w": f"{SENSE_CAP}u", "l": f"{SENSE_CAP}u"})
for index, (top_net, bottom_net) in enumerate(sense_caps):
    x = cap_x0 + index * cap_pitch
    top.insert(db.DCellInstArray(sense.cell_index(), db.DTrans(db.DVector(snap(x), snap(cap_y)))))
    tx, bx, edge = x + 1.5, x + SENSE_CAP - 1.5, cap_y + SENSE_CAP
    rect("TopMetal1", tx - 1.0, edge - 1.0, tx + 1.0, edge + 2.3)
    rect("Metal5", tx - 0.5, edge + 1.2, tx + 0.5, edge + 2.0)
    square("TopVia1", tx, edge + 1.6, 0.42)
    square("Via4", tx, edge + 1.6, 0.19)
    square("Metal4", tx, edge + 1.6, 0.4)
    pins.append((0, top_net, tx, edge + 1.6, "Metal4"))
    square("Via4", bx, edge + 0.3, 0.19)
    square("Metal4", bx, edge + 0.3, 0.4)
    pins.append((0, bottom_net, bx, edge + 0.3, "Metal4"))

# summing nodes drop from their TopMetal1 bars straight onto their tracks
array_x = (width - array_width) / 2 + PLATE
column_x = [array_x + (column + 1) * UNIT_PITCH + UNIT / 2 for column in range(4)]
sum_channel = channel_count - 1
bar_low = track_y(sum_channel, tracks[sum_channel][0]) - 0.8
bar_high = track_y(sum_channel, tracks[sum_channel][-1]) + 0.8
for net, left, right in (("sump", 0, 1), ("sumn", 2, 3)):
    drop = column_x[left if net == "sump" else right]
    y = track_y(sum_channel, net)
    rect("TopMetal1", column_x[left] - STRAP / 2, bar_low, column_x[right] + STRAP / 2, bar_high)
    square("Via3", drop, y, 0.19)
    square("Metal4", drop, y, 0.5)
    square("Via4", drop, y, 0.19)
    square("Metal5", drop, y, 0.8)
    square("TopVia1", drop, y, 0.42)
    pins.append((sum_channel, net, drop, y, "Metal3"))
    label("TopMetal1", (column_x[left] + column_x[right]) / 2, (bar_low + bar_high) / 2, net)

# supplies run up both sides; every other net that spans channels gets a Metal4 riser near its pins
channels_of = {}
for channel, net, x, y, layer in pins:
    channels_of.setdefault(net, []).append((channel, x))
riser = {"avss": -1.0, "avdd": width + 1.0}
taken = [(x, y, track_y(channel, net)) for channel, net, x, y, layer in pins if layer == "Metal4"]
for net in sorted(channels_of, key=lambda net: -len(channels_of[net])):
    if net in riser or len({channel for channel, _ in channels_of[net]}) < 2:
        continue
    ys = [track_y(channel, net) for channel in {c for c, _ in channels_of[net]}]
    low, high = min(ys) - 0.5, max(ys) + 0.5
    mean = sum(x for _, x in channels_of[net]) / len(channels_of[net])
    for step in range(200):
        x = snap(mean + (step + 1) // 2 * (1 if step % 2 else -1) * 0.5)
        near = [rx for rx, y0, y1 in taken if min(y0, y1) - 0.5 < high and max(y0, y1) + 0.5 > low]
        if all(abs(x - rx) >= 2.0 for rx in near):
            break
    riser[net] = x
    taken.append((x, low, high))

for channel, order in enumerate(tracks):
    for net in order:
        y = track_y(channel, net)
        xs = [x for c, n, x, _, _ in pins if c == channel and n == net]
        if net in riser:
            xs.append(riser[net])
            square("Via3", riser[net], y, 0.19)
        rect("Metal3", min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)

for channel, net, x, y, layer in pins:
    if layer == "Metal2":
        ty = track_y(channel, net)
        rect("Metal2", x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
        square("Via1", x, y, 0.19)
        square("Via2", x, ty, 0.19)
    elif layer == "Metal4":
        ty = track_y(channel, net)
        rect("Metal4", x - 0.15, min(y, ty) - 0.2, x + 0.15, max(y, ty) + 0.2)
        square("Via3", x, ty, 0.19)

# capacitor array: C1 and C2 of each half in common centroid, mirrored halves, dummy ring
array_y = bar_high + 3.0
ring_x = [array_x + column * UNIT_PITCH for column in range(6)]
ring_y = [array_y + row * UNIT_PITCH for row in range(6)]
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
for x in ring_x:
    for y in ring_y:
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

# each column carries one track for C1 and one for C2 under the plate edges, clear of the strap
top_bar = ring_y[5] + UNIT + PLATE + 1.0
bar_y = {"b1p": top_bar, "b2p": top_bar + 0.8, "b2n": top_bar + 1.6, "b1n": top_bar + 2.4}
bar_x = {}
for column in range(4):
    x = ring_x[column + 1]
    half = "p" if column < 2 else "n"
    if half == "p":
        track_net = {x + 0.5: "b1p", x + UNIT - 0.5: "b2p"}
    else:
        track_net = {x + 0.5: "b2n", x + UNIT - 0.5: "b1n"}
    for tx, net in track_net.items():
        rect("Metal4", tx - 0.15, ring_y[1] - 0.2, tx + 0.15, bar_y[net] + 0.2)
        square("Via3", tx, bar_y[net], 0.19)
        bar_x.setdefault(net, []).append(tx)
    for row in range(4):
        net = f"b{ARRAY[3 - row][column]}{half}"
        tx = [key for key, value in track_net.items() if value == net][0]
        for dy in (-0.5, 0.5):
            square("Via4", tx, ring_y[row + 1] + UNIT / 2 + dy, 0.19)

for net, xs in bar_x.items():
    rect("Metal3", min(xs) - 0.2, bar_y[net] - 0.15, max(xs) + 0.2, bar_y[net] + 0.15)
    label("Metal3", max(xs), bar_y[net], net)

# summing-node straps; the bottom dummies under them have both plates on the strap
for column, x in enumerate(column_x):
    rect("TopMetal1", x - STRAP / 2, bar_low, x + STRAP / 2, ring_y[4] + UNIT / 2)
    plate = ring_x[column + 1]
    rect("Metal5", plate - PLATE, ring_y[0] - 1.8, plate + UNIT + PLATE, ring_y[0])
    square("TopVia1", x, ring_y[0] - 1.35, 0.42)

# ring dummies: both plates joined through the gaps, and tied to avss at the lower left corner
ring = [(column, row) for column in range(6) for row in range(6) if column in (0, 5) or row == 5]
for column, row in ring:
    x, y = ring_x[column], ring_y[row]
    if (column + 1, row) in ring and row == 5:
        rect("Metal5", x + UNIT, y - PLATE, x + UNIT_PITCH, y + UNIT + PLATE)
        rect("TopMetal1", x + UNIT - 0.1, y + 0.05, x + UNIT_PITCH + 0.1, y + UNIT - 0.05)
        square("TopVia1", x + UNIT + UNIT_GAP / 2, y + UNIT / 2, 0.42)
    if (column, row + 1) in ring:
        rect("Metal5", x - PLATE, y + UNIT, x + UNIT + PLATE, y + UNIT_PITCH)
        rect("TopMetal1", x + 0.05, y + UNIT - 0.1, x + UNIT - 0.05, y + UNIT_PITCH + 0.1)
        square("TopVia1", x + UNIT / 2, y + UNIT + UNIT_GAP / 2, 0.42)

corner_y = ring_y[0] + UNIT / 2
rect("Metal4", riser["avss"] - 0.3, corner_y - 0.15, ring_x[0] + 1.2, corner_y + 0.15)
for dx in (0.5, 1.0):
    square("Via4", ring_x[0] + dx, corner_y, 0.19)

# risers and supply spines
for net, x in riser.items():
    ys = [track_y(channel, net) for channel in range(channel_count) if net in tracks[channel]]
    if net == "avss":
        ys.append(corner_y)
    half = (SUPPLY_WIDTH if net in ("avss", "avdd") else RISER_WIDTH) / 2
    rect("Metal4", x - half, min(ys) - 0.2, x + half, max(ys) + 0.2)

# port labels
ports = ("outp outn ota_outp ota_outn vcm vbn vbncas vbp vbpcas chg chg_b shr shr_b rst rst_b "
         "ufb ufb_b sleep avdd avss").split()
for net in ports:
    if net in riser:
        ys = [track_y(channel, net) for channel in range(channel_count) if net in tracks[channel]]
        label("Metal4", riser[net], max(ys), net)
    else:
        channel = [c for c in range(channel_count) if net in tracks[c]][0]
        xs = [x for c, n, x, _, _ in pins if c == channel and n == net]
        label("Metal3", min(xs), track_y(channel, net), net)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
