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

# the crossovers of the input pair's nets sit in a strip along the axis that no stub or riser enters
AXIS_GAP = 1.2
AXIS_KEEPOUT = 2.5

# capacitor array
UNIT = 6.4
UNIT_GAP = 2.0
UNIT_PITCH = UNIT + UNIT_GAP
PLATE = 0.6
STRAP = 2.0
SENSE_CAP = 8.11
BOOST_CAP = 4.4

# C1 and C2 units of the active array, top row first; sump takes the left two columns
ARRAY = [
    "1221",
    "2112",
    "2112",
    "1221",
]

# The sump half is drawn on the left and mirrored onto the right with every net swapped for its
# partner, so that each net of a differential pair sees the same wiring as its partner.
PAIRS = (("sump", "sumn"), ("b1p", "b1n"), ("b2p", "b2n"), ("outn", "outp"), ("ota_outn", "ota_outp"),
         ("foldn", "foldp"), ("boostn", "boostp"), ("sinkn", "sinkp"), ("mirn", "mirp"), ("bsn", "bsp"),
         ("cstopn", "cstopp"), ("csbotn", "csbotp"))
LEFT_NETS = {left_net for left_net, _ in PAIRS}
PARTNER = {}
for left_net, right_net in PAIRS:
    PARTNER[left_net], PARTNER[right_net] = right_net, left_net


def partner(net):
    return PARTNER.get(net, net)


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mdac_core")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

# x of the mirror line while the right half is drawn
flip_axis = None


def mx(x):
    return x if flip_axis is None else 2 * flip_axis - x


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, x1 = mx(x0), mx(x1)
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer_index[layer]).insert(box)


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, x, y):
    if flip_axis is None:
        trans = db.DTrans(db.DVector(snap(x), snap(y)))
    else:
        trans = db.DTrans(db.DTrans.M90, db.DVector(snap(mx(x)), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def label(layer, x, y, net):
    x = mx(x)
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


def add_pin(channel, net, x, y, layer):
    pins.append((channel, net, snap(mx(x)), y, layer))


class Finger:
    """One transistor finger, drawn alone so that every terminal gets its own stub."""

    def __init__(self, kind, w, l, d, g, s, up=(), gate="up", image=None):
        self.kind, self.w, self.l = kind, w, l
        self.nets = {"d": d, "g": g, "s": s}
        # nets of the mirror image, where it is not simply the partner of each net
        self.image = {key: partner(net) for key, net in self.nets.items()}
        self.image.update(image or {})
        self.up = set(up)
        self.gate = gate
        self.short = l < 0.5
        self.pitch = 1.91 if self.short else l + 1.48
        self.left = 0.6 if self.short else 0.2

    def draw(self, x, y, row, nets):
        cell = device(self.kind, self.w, self.l)
        place(cell, x, y)
        strips = sorted(shapes_of(cell, "Metal1"), key=lambda box: box.left)
        poly = shapes_of(cell, "GatPoly")[0]
        active_top = max(box.top for box in shapes_of(cell, "Activ"))

        for terminal, strip in (("s", strips[0]), ("d", strips[-1])):
            sx = x + strip.center().x
            up = terminal in self.up
            vy = y + (strip.top - 0.145 if up else strip.bottom + 0.145)
            rect("Metal1", sx - 0.15, vy - 0.155, sx + 0.15, vy + 0.155)
            row.pin(nets[terminal], sx, vy, "up" if up else "down")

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
        row.pin(nets["g"], vx, cy, side)


def group_width(fingers):
    return 3.0 + sum(f.pitch for f in fingers)


class Row:
    """Finger groups from the outer edge to the axis; the last group runs on across the axis.

    Each group has its own tap strip, and PMOS groups their well. The right half is the mirror image.
    """

    def __init__(self, groups):
        self.groups = groups
        self.height = ROW_BELOW + max(f.w for _, fingers in groups for f in fingers) + ROW_ABOVE
        last = groups[-1][1]
        self.half = (sum(group_width(fingers) + 4.0 for _, fingers in groups[:-1])
                     + 1.5 + sum(f.pitch for f in last) + AXIS_GAP)

    def nets(self, side):
        """Nets of the row's stubs on one side, for each half."""
        found = {"left": set(), "right": set()}
        for _, fingers in self.groups:
            for finger in fingers:
                for half, nets in (("left", finger.nets), ("right", finger.image)):
                    for terminal in "sd":
                        if (terminal in finger.up) == (side == "up"):
                            found[half].add(nets[terminal])
                    if finger.gate == side:
                        found[half].add(nets["g"])
        if side == "down":
            for half in found:
                found[half].update("avdd" if kind == "p" else "avss" for kind, _ in self.groups)
        return found

    def pin(self, net, x, y, side):
        add_pin(self.below if side == "down" else self.above, net, x, y, "Metal2")

    def draw(self, axis, y):
        global flip_axis
        for flip in (None, axis):
            flip_axis = flip
            x = axis - self.half
            for index, (kind, fingers) in enumerate(self.groups):
                last = index == len(self.groups) - 1
                cursor = x + 1.5
                for finger in fingers:
                    finger.draw(cursor + finger.left, y, self, finger.image if flip else finger.nets)
                    cursor += finger.pitch
                end = axis if last else x + group_width(fingers)
                self.tap(kind, x, end, last, y, max(f.w for f in fingers))
                x = end + 4.0
        flip_axis = None

    def tap(self, kind, x, end, open_end, y, height):
        x0, x1 = x + 0.3, end if open_end else end - 0.3
        rect("Activ", x0, y - 1.55, x1, y - 1.05)
        if kind == "p":
            rect("NWell", x - 0.2, y - 1.85, end if open_end else end + 0.2, y + height + 0.45)
        else:
            rect("pSD", x0 - 0.1, y - 1.65, x1 if open_end else x1 + 0.1, y - 0.95)
        last = x1 - 0.25 if open_end else x1 - 0.18
        count = int((last - x0 - 0.18) / 0.5)
        for index in range(count + 1):
            square("Cont", x0 + 0.18 + index * (last - x0 - 0.18) / count, y - 1.3, 0.16)
        rect("Metal1", x0, y - 1.5, x1, y - 1.1)
        rail = "avdd" if kind == "p" else "avss"
        add_pin(self.below, rail, x0 + 0.35, y - 1.3, "Metal2")
        if not open_end:
            add_pin(self.below, rail, x1 - 0.35, y - 1.3, "Metal2")


def nmos(w, l, d, g, s, **options):
    return Finger("n", w, l, d, g, s, **options)


def pmos(w, l, d, g, s, **options):
    return Finger("p", w, l, d, g, s, **options)


def dummy(kind, w, l):
    rail = "avdd" if kind == "p" else "avss"
    return Finger(kind, w, l, rail, rail, rail, gate="down")


# left halves of the rows, bottom to top, outer edge first
cmfb_n = [
    dummy("n", 0.3, 0.13),
    nmos(0.15, 0.13, "csbotn", "chg", "vbn"),
    nmos(0.3, 0.13, "cstopn", "chg", "vcm"),
    nmos(0.3, 0.13, "cstopn", "shr", "outn"),
    nmos(0.15, 0.13, "csbotn", "shr", "vcmfb"),
    nmos(0.3, 0.13, "outn", "rst", "vcm"),
    # the reset stack straddles the axis, and its mirror image is the lower device
    nmos(0.15, 0.13, "rstmid", "rst", "vcmfb", image={"s": "vbn"}),
]
cmfb_p = [
    dummy("p", 0.3, 0.13),
    pmos(5, 0.13, "vddi", "sleep", "avdd"),
    pmos(0.3, 0.13, "cstopn", "chg_b", "vcm"),
    pmos(0.3, 0.13, "cstopn", "shr_b", "outn"),
    pmos(0.3, 0.13, "outn", "rst_b", "vcm"),
]
nmos_cascodes = [
    dummy("n", 1, 2),
    nmos(1, 2, "mirn", "mirn", "avss"),
    nmos(1, 2, "boostn", "mirn", "avss"),
    nmos(1, 2, "ota_outn", "boostn", "sinkn"),
    nmos(1, 2, "ota_outn", "boostn", "sinkn"),
]
tail = nmos(1, 2, "tailc", "vbn", "avss")
tail_cascode = nmos(1, 2, "tail", "vbncas", "tailc")
nmos_currents = [
    dummy("n", 1, 2),
    nmos(1, 2, "sinkn", "vcmfb", "avss"),
    nmos(1, 2, "sinkn", "vcmfb", "avss"),
    tail, tail_cascode, tail, tail_cascode,
]
pmos_sources = [dummy("p", 2, 2), pmos(2, 2, "bsn", "vbp", "vddi")] + [pmos(2, 2, "foldn", "vbp", "vddi")] * 4
pmos_cascodes = [
    dummy("p", 2, 2),
    pmos(2, 2, "mirn", "tailc", "bsn"),
    pmos(2, 2, "boostn", "sinkn", "bsn"),
    pmos(2, 2, "ota_outn", "vbpcas", "foldn"),
    pmos(2, 2, "ota_outn", "vbpcas", "foldn"),
]
# input pair ABBA on the left and BAAB on the right: common centroid and mirror image at once
input_a = nmos(2, 2, "foldn", "sump", "tail")
input_b = nmos(2, 2, "foldp", "sumn", "tail")
input_row = [
    # Unity-feedback switches at the outer ends, summing node up, output and gate down. The gate
    # via sits beside the source strip, so the output takes the source and the gate metal stays
    # clear of the summing node.
    ("p", [pmos(1, 0.13, "sump", "ufb_b", "outn", up="d", gate="down")]),
    ("n", [nmos(1, 0.13, "sump", "ufb", "outn", up="d", gate="down"), dummy("n", 2, 2),
           input_a, input_b, input_b, input_a]),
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

# capacitors below the rows, left half from the axis outward: (top plate, bottom plate, size)
bottom_caps = [("vcmfb", "outn", SENSE_CAP), ("csbotn", "cstopn", SENSE_CAP), ("avss", "boostn", BOOST_CAP)]

# channel k lies above row k - 1 and below row k; the last one carries the summing nodes
for index, row in enumerate(rows):
    row.below, row.above = index, index + 1
channel_count = len(rows) + 1


def channel_nets(channel):
    """(nets from the row above, nets from the row below), each as {half: nets}."""
    upper = rows[channel].nets("down") if channel < len(rows) else {"left": set(), "right": set()}
    if channel > 0:
        lower = rows[channel - 1].nets("up")
    else:
        nets = {net for top_net, bottom_net, _ in bottom_caps for net in (top_net, bottom_net)}
        lower = {"left": nets, "right": {partner(net) for net in nets}}
    return upper, lower


# Tracks come in slots. A slot holds one shared net across the whole channel, or a net on the left
# and its partner on the right. A pair that has pins in both halves (the input pair's gates and
# drains) takes two adjacent slots and swaps them at the axis.
def make_slots(channel):
    upper, lower = channel_nets(channel)
    left = upper["left"] | lower["left"]
    every = left | upper["right"] | lower["right"]
    slots, crossings, done = [], [], set()
    for net in sorted(every):
        if net in done:
            continue
        other = partner(net)
        done.update({net, other})
        if other == net:
            slots.append({"left": net, "right": net, "nets": {net}})
        elif net in left and other in left:
            first = {"left": net, "right": other, "nets": {net, other}}
            second = {"left": other, "right": net, "nets": {net, other}}
            slots += [first, second]
            crossings.append((first, second))
        else:
            own = net if net in left else other
            slots.append({"left": own, "right": partner(own), "nets": {net, other}})

    # Nets of the row above go at the top, shared ones in the middle, nets of the row below at the
    # bottom. Under the input row avss takes the top track, because whatever runs there couples
    # about 0.3 fF into the input gates, and a clock there moves both summing nodes.
    above = upper["left"] | upper["right"]
    below = lower["left"] | lower["right"]

    def rank(slot):
        high, low = bool(slot["nets"] & above), bool(slot["nets"] & below)
        shield = channel == len(rows) - 1 and slot["left"] == "avss"
        return shield, (0 if low and not high else 1 if low else 2), min(slot["nets"]), slot["left"]

    slots.sort(key=rank)
    return slots, crossings


channel_slots = [make_slots(channel) for channel in range(channel_count)]

# vertical placement
cursor = 0.0
cap_y = cursor + PLATE
cursor = cap_y + SENSE_CAP + 2.6
channel_y = []
for index, row in enumerate(rows):
    channel_y.append(cursor + 0.4)
    cursor += 0.4 + len(channel_slots[index][0]) * TRACK_PITCH + 0.2
    row.y = cursor + ROW_BELOW
    cursor += row.height
channel_y.append(cursor + 0.4)
cursor += 0.4 + len(channel_slots[-1][0]) * TRACK_PITCH + 0.2

for channel, (slots, _) in enumerate(channel_slots):
    for index, slot in enumerate(slots):
        slot["y"] = channel_y[channel] + index * TRACK_PITCH + TRACK_PITCH / 2


def slot_of(channel, net, x):
    for slot in channel_slots[channel][0]:
        if slot["left"] == slot["right"] == net:
            return slot
        if slot[("left" if x < axis else "right")] == net:
            return slot
    raise KeyError(f"{net} has no track in channel {channel}")


def track_y(channel, net, x):
    return slot_of(channel, net, x)["y"]


# horizontal placement: rows and array centred on one axis
array_width = 6 * UNIT_PITCH - UNIT_GAP + 2 * PLATE
caps_half = sum(size + 2 * PLATE + 1.8 for _, _, size in bottom_caps)
width = max(max(2 * row.half for row in rows), array_width, 2 * caps_half)
axis = width / 2
for row in rows:
    row.draw(axis, row.y)

# sense, switched and booster capacitors along the bottom, their top edges in line
x = axis - 0.9
for top_net, bottom_net, size in bottom_caps:
    x -= size + PLATE
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{size}u", "l": f"{size}u"})
    edge = cap_y + SENSE_CAP
    for flip in (None, axis):
        flip_axis = flip
        nets = (top_net, bottom_net) if flip is None else (partner(top_net), partner(bottom_net))
        place(cap, x, edge - size)
        tx, bx = x + 1.5, x + size - 1.5
        rect("TopMetal1", tx - 1.0, edge - 1.0, tx + 1.0, edge + 2.3)
        rect("Metal5", tx - 0.5, edge + 1.2, tx + 0.5, edge + 2.0)
        square("TopVia1", tx, edge + 1.6, 0.42)
        square("Via4", tx, edge + 1.6, 0.19)
        square("Metal4", tx, edge + 1.6, 0.4)
        add_pin(0, nets[0], tx, edge + 1.6, "Metal4")
        square("Via4", bx, edge + 0.3, 0.19)
        square("Metal4", bx, edge + 0.3, 0.4)
        add_pin(0, nets[1], bx, edge + 0.3, "Metal4")
    flip_axis = None
    x -= PLATE + 1.8

# summing nodes drop from their TopMetal1 bars straight onto their tracks
array_x = axis - array_width / 2 + PLATE
column_x = [array_x + (column + 1) * UNIT_PITCH + UNIT / 2 for column in range(4)]
sum_channel = channel_count - 1
sum_ys = [slot["y"] for slot in channel_slots[sum_channel][0]]
bar_low, bar_high = min(sum_ys) - 0.8, max(sum_ys) + 0.8
for net, left, right in (("sump", 0, 1), ("sumn", 2, 3)):
    drop = column_x[left if net == "sump" else right]
    y = track_y(sum_channel, net, drop)
    rect("TopMetal1", column_x[left] - STRAP / 2, bar_low, column_x[right] + STRAP / 2, bar_high)
    square("Via3", drop, y, 0.19)
    square("Metal4", drop, y, 0.5)
    square("Via4", drop, y, 0.19)
    square("Metal5", drop, y, 0.8)
    square("TopVia1", drop, y, 0.42)
    add_pin(sum_channel, net, drop, y, "Metal3")
    label("TopMetal1", (column_x[left] + column_x[right]) / 2, (bar_low + bar_high) / 2, net)

# Supplies run up both edges. Every other net that spans channels gets a Metal4 riser near its pins
# on the left, mirrored for its partner, and a shared net gets one on each side.
channels_of = {}
for channel, net, x, y, layer in pins:
    if x < axis:
        channels_of.setdefault(net, []).append((channel, x))
edge_x = axis - width / 2
riser = {("avss", "left"): edge_x - 1.0, ("avdd", "left"): edge_x - 2.2}
taken = [(x, y, track_y(channel, net, x)) for channel, net, x, y, layer in pins if layer == "Metal4"]
for net in sorted(channels_of, key=lambda net: (-len(channels_of[net]), net)):
    if net in ("avss", "avdd") or len({channel for channel, _ in channels_of[net]}) < 2:
        continue
    ys = [track_y(channel, net, edge_x) for channel in {c for c, _ in channels_of[net]}]
    low, high = min(ys) - 0.5, max(ys) + 0.5
    mean = sum(x for _, x in channels_of[net]) / len(channels_of[net])
    for step in range(400):
        x = snap(mean + (step + 1) // 2 * (1 if step % 2 else -1) * 0.5)
        near = [rx for rx, y0, y1 in taken if min(y0, y1) - 0.5 < high and max(y0, y1) + 0.5 > low]
        if edge_x < x < axis - AXIS_KEEPOUT and all(abs(x - rx) >= 2.0 for rx in near):
            break
    riser[(net, "left")] = x
    taken += [(x, low, high), (2 * axis - x, low, high)]
for (net, _), x in list(riser.items()):
    riser[(partner(net), "right")] = 2 * axis - x


def riser_of(net, half):
    return riser.get((net, half))


# tracks
for channel, (slots, crossings) in enumerate(channel_slots):
    crossing_end = {}
    for first, second in crossings:
        crossing_end[id(first)] = 1.2
        crossing_end[id(second)] = 0.4
    for slot in slots:
        y = slot["y"]
        if slot["left"] == slot["right"]:
            net = slot["left"]
            xs = [x for c, n, x, _, _ in pins if c == channel and n == net]
            for half in ("left", "right"):
                if riser_of(net, half) is not None:
                    xs.append(riser_of(net, half))
            spans = [(min(xs), max(xs))]
        else:
            spans = []
            for half, net in (("left", slot["left"]), ("right", slot["right"])):
                inside = (lambda x: x < axis) if half == "left" else (lambda x: x > axis)
                xs = [x for c, n, x, _, _ in pins if c == channel and n == net and inside(x)]
                if riser_of(net, half) is not None:
                    xs.append(riser_of(net, half))
                if id(slot) in crossing_end:
                    end = crossing_end[id(slot)]
                    xs.append(axis - end if half == "left" else axis + end)
                spans.append((min(xs), max(xs)))
        for low, high in spans:
            rect("Metal3", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)

    # each crossover lifts the first net onto Metal4 and drops its partner onto Metal2
    for first, second in crossings:
        ya, yb = first["y"], second["y"]
        square("Via3", axis - 1.2, ya, 0.19)
        rect("Metal4", axis - 1.35, min(ya, yb) - 0.2, axis - 1.05, max(ya, yb) + 0.2)
        rect("Metal4", axis - 1.35, yb - 0.15, axis + 0.6, yb + 0.15)
        square("Via3", axis + 0.4, yb, 0.19)
        square("Via2", axis - 0.4, yb, 0.19)
        rect("Metal2", axis - 0.5, min(ya, yb) - 0.145, axis - 0.3, max(ya, yb) + 0.145)
        rect("Metal2", axis - 0.5, ya - 0.1, axis + 1.345, ya + 0.1)
        square("Via2", axis + 1.2, ya, 0.19)

# riser vias on the tracks
for (net, half), x in riser.items():
    for channel in range(channel_count):
        for slot in channel_slots[channel][0]:
            if slot["left"] == slot["right"] == net or slot[half] == net:
                square("Via3", x, slot["y"], 0.19)

# stubs from the pins to their tracks
for channel, net, x, y, layer in pins:
    ty = track_y(channel, net, x)
    if layer == "Metal2":
        rect("Metal2", x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
        square("Via1", x, y, 0.19)
        square("Via2", x, ty, 0.19)
    elif layer == "Metal4":
        rect("Metal4", x - 0.15, min(y, ty) - 0.2, x + 0.15, max(y, ty) + 0.2)
        square("Via3", x, ty, 0.19)

# capacitor array: C1 and C2 of each half in common centroid, mirrored halves, dummy ring
array_y = bar_high + 3.0
ring_x = [array_x + column * UNIT_PITCH for column in range(6)]
ring_y = [array_y + row * UNIT_PITCH for row in range(6)]
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
for x in ring_x:
    for y in ring_y:
        place(unit, x, y)

# each column carries one track for C1 and one for C2 under the plate edges, clear of the strap
top_bar = ring_y[5] + UNIT + PLATE + 1.0
bar_y = {"b1p": top_bar, "b1n": top_bar, "b2p": top_bar + 0.8, "b2n": top_bar + 0.8}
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
    label("Metal3", min(xs) if net in LEFT_NETS else max(xs), bar_y[net], net)

# summing-node straps; the bottom dummies under them have both plates on the strap
for column, x in enumerate(column_x):
    rect("TopMetal1", x - STRAP / 2, bar_low, x + STRAP / 2, ring_y[4] + UNIT / 2)
    plate = ring_x[column + 1]
    rect("Metal5", plate - PLATE, ring_y[0] - 1.8, plate + UNIT + PLATE, ring_y[0])
    square("TopVia1", x, ring_y[0] - 1.35, 0.42)

# ring dummies: both plates joined through the gaps, and tied to avss at both lower corners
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
for flip in (None, axis):
    flip_axis = flip
    rect("Metal4", riser[("avss", "left")] - 0.3, corner_y - 0.15, ring_x[0] + 1.2, corner_y + 0.15)
    for dx in (0.5, 1.0):
        square("Via4", ring_x[0] + dx, corner_y, 0.19)
flip_axis = None

# risers and supply spines
for (net, half), x in riser.items():
    ys = [slot["y"] for channel in range(channel_count) for slot in channel_slots[channel][0]
          if slot["left"] == slot["right"] == net or slot[half] == net]
    if net == "avss":
        ys.append(corner_y)
    width_half = (SUPPLY_WIDTH if net in ("avss", "avdd") else RISER_WIDTH) / 2
    rect("Metal4", x - width_half, min(ys) - 0.2, x + width_half, max(ys) + 0.2)

# port labels, on the left riser or track of each net and on the mirror image of each partner
ports = ("outn outp ota_outn ota_outp vcm vbn vbncas vbp vbpcas chg chg_b shr shr_b rst rst_b "
         "ufb ufb_b sleep avdd avss").split()
for net in ports:
    half = "right" if partner(net) != net and net not in LEFT_NETS else "left"
    if riser_of(net, half) is not None:
        ys = [slot["y"] for channel in range(channel_count) for slot in channel_slots[channel][0]
              if slot["left"] == slot["right"] == net or slot[half] == net]
        label("Metal4", riser_of(net, half), max(ys), net)
    else:
        channel = [c for c in range(channel_count)
                   if any(net in (slot["left"], slot["right"]) for slot in channel_slots[c][0])][0]
        xs = [x for c, n, x, _, _ in pins if c == channel and n == net]
        label("Metal3", min(xs) if half == "left" else max(xs), track_y(channel, net, min(xs)), net)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
