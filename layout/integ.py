"""The integ cell of ip/integ.sp and its variants, drawn for sky130A with gdstk."""

import sys
from collections import OrderedDict

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# diffusion column beside a gate: licon 0.17 with 0.06 on each side
COLUMN = 0.29
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.28
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.4
MIM_TRACK_PITCH = 0.9
MIM_TRACK_WIDTH = 0.4


# Sizes of one unit slice as ip/ota_group.sp writes them for slices=1. A
# device is (width, length, fingers), drawn as fingers of width / fingers in
# every slice. Resistors are (width, length) before the schematic's widening to
# the least width, which keeps their value.
SLICE = {
    "pair": (2.4, 1.0, 1),
    "cross": (0.625, 1.0, 1),
    "ncascode": (1.5, 0.15, 1),
    "tail": (16.0, 2.0, 2),
    "pcascode": (8.0, 0.5, 1),
    "load": (3.0, 1.0, 1),
    "degeneration": (0.345, 19.0 * 0.945),
    "load_degeneration": (0.35, 7.0),
}
KIND = {"pair": "nfet_lvt", "cross": "nfet_lvt", "ncascode": "nfet", "tail": "nfet",
        "pcascode": "pfet_lvt", "load": "pfet"}
LOADSHARE = 0.6875

# ota_cmshare of ip/ota.sp: 5 slices of load and cascode at L 0.5, over four columns
SHARE = dict(slices=5, width=3.0, length=0.5, columns=4)

# clamp of ip/clamp.sp: each device as half of the interdigitated fingers
CLAMP = dict(width=20.0, length=0.5, fingers=8, shift=100.0)

# cmfb sense bypass of ip/cmfb.sp, one MIM a side
BYPASS = 4.0

# C2 of ip/integ.sp in MIM units. A row of the core shares one top plate net.
# Floating halves A (top outp) and B (top outn) with their trim units P and Q,
# grounded units G (outp) and H (outn). The grounded pair and the trim pair are
# point images of each other, so both halves keep the array's centre.
FLOAT_UNIT = 9.53
TRIM_UNIT = 4.465
SLOT = FLOAT_UNIT
SLOT_GAP = 1.8
CORE = ["AAGA", "BBHB", "BQBB", "APAA"]
UNITS = {"A": (FLOAT_UNIT, "outp", "outn"), "B": (FLOAT_UNIT, "outn", "outp"),
         "P": (TRIM_UNIT, "outp", "outn"), "Q": (TRIM_UNIT, "outn", "outp"),
         "G": (FLOAT_UNIT, "outp", "vss"), "H": (FLOAT_UNIT, "outn", "vss")}

# trim groups of ip/ota.sp by name suffix, and their slice counts
GROUPS = OrderedDict([("0", 16), ("8", 8), ("4", 4), ("2", 2), ("1", 1)])
BASE = "0"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def label(self, layer, text, x, y):
        layer_number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    def moved(self, shapes_from, dx, dy):
        for polygon in shapes_from.polygons:
            self.cell.add(polygon.copy().translate(dx, dy))

    def bbox(self):
        return self.cell.bounding_box()


class Terminal:

    def __init__(self, net, x, y, side, width, layer=None):
        self.net, self.x, self.y, self.side, self.width = net, x, y, side, width
        self.layer = layer


def spread(count, pitch, size, low, high):
    span = (count - 1) * pitch + size
    start = snap((low + high - span) / 2) + size / 2
    return [start + index * pitch for index in range(count)]


def cuts_in(low, high, size, pitch, inset):
    count = max(1, int((high - low - 2 * inset - size) / pitch + 1e-6) + 1)
    return spread(count, pitch, size, low, high)


# contacts and straps

def licon_column(canvas, x, y0, y1):
    centres = cuts_in(y0, y1, 0.17, 0.34, 0.06)
    for y in centres:
        canvas.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    li_low, li_high = centres[0] - 0.165, centres[-1] + 0.165
    canvas.rect("li", x - 0.085, li_low, x + 0.085, li_high)
    mcons = cuts_in(li_low, li_high, 0.17, 0.36, 0.03)
    for y in mcons:
        canvas.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return mcons[0] - 0.145, mcons[-1] + 0.145


def via1_pad(canvas, x, y):
    canvas.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    canvas.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2_pad(canvas, x, y):
    canvas.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.rect("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)


def via3_pad(canvas, x, y):
    canvas.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# devices

def strip(canvas, x0, y0, width, length, columns, gates, kind):
    """Fingers on one diffusion; columns are (net, "up" or "down"), one gate net a finger."""
    fingers = len(gates)
    assert len(columns) == fingers + 1
    pitch = length + COLUMN
    x1 = x0 + fingers * pitch + COLUMN
    y1 = y0 + width
    canvas.rect("diff", x0, y0, x1, y1)
    implant = "psdm" if kind.startswith("pfet") else "nsdm"
    canvas.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind.endswith("lvt"):
        canvas.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    terminals = []
    # a gate contact keeps 0.235 from p+ diffusion (licon.9 with psdm.5a)
    contact_low = y1 + 0.235
    contact_high = contact_low + 0.17
    canvas.rect("npc", x0, y1 + 0.09, x1, contact_high + 0.1)
    for index, net in enumerate(gates):
        gate_x = x0 + COLUMN + index * pitch
        centre = gate_x + length / 2
        canvas.rect("poly", gate_x, y0 - 0.13, gate_x + length, contact_high + 0.08)
        # A gate shorter than the contact gets a head that encloses it by 0.05
        # across and 0.08 along the gate (licon.8, licon.8a). Only a lone finger
        # fits one, since two heads at the least pitch break poly.2.
        if length < 0.27:
            assert fingers == 1
            canvas.rect("poly", centre - 0.135, contact_low - 0.08, centre + 0.135, contact_high + 0.08)
        canvas.rect("licon", centre - 0.085, contact_low, centre + 0.085, contact_high)
        canvas.rect("li", centre - 0.085, contact_low - 0.08, centre + 0.085, contact_high + 0.08)
        canvas.rect("mcon", centre - 0.085, contact_low, centre + 0.085, contact_high)
        canvas.rect("met1", centre - 0.115, contact_low - 0.06, centre + 0.115, contact_high + 0.06)
        terminals.append(Terminal(net, centre, contact_low - 0.06, "up", 0.23))

    for index, (net, side) in enumerate(columns):
        centre = x0 + COLUMN / 2 + index * pitch
        low, high = licon_column(canvas, centre, y0, y1)
        canvas.rect("met1", centre - 0.115, low, centre + 0.115, high)
        if side in ("up", "both"):
            terminals.append(Terminal(net, centre, high, "up", 0.23))
        if side in ("down", "both"):
            terminals.append(Terminal(net, centre, low, "down", 0.23))
    return terminals, x1


def resistor(canvas, x0, y0, width, length, net_a, net_b):
    """A straight res_high_po, net_a's head at the bottom."""
    head = 2.08
    bottom_body = y0 + head
    top_body = bottom_body + length
    x1 = x0 + width
    canvas.rect("rpm", x0 - 0.46, y0 - 0.2, x1 + 0.46, top_body + head + 0.2)
    canvas.rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, top_body + head + 0.11)
    canvas.rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, top_body + head + 0.095)
    canvas.rect("poly", x0, y0, x1, top_body + head)
    canvas.rect("polyres", x0, bottom_body, x1, top_body)
    slots = cuts_in(x0, x1, 0.19, 0.38, 0.08)
    terminals = []
    for low, high, net, side in ((y0 + 0.08, bottom_body, net_a, "down"),
                                 (top_body, top_body + head - 0.08, net_b, "up")):
        for x in slots:
            canvas.rect("licon", x - 0.095, low, x + 0.095, high)
        canvas.rect("li", x0, low - 0.08, x1, high + 0.08)
        mcons = cuts_in(low, high, 0.17, 0.36, 0.1)
        stubs = cuts_in(x0, x1, 0.17, 0.6, 0.04)
        for x in stubs:
            for y in mcons:
                canvas.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            canvas.rect("met1", x - 0.125, mcons[0] - 0.145, x + 0.125, mcons[-1] + 0.145)
            start = mcons[0] - 0.145 if side == "down" else mcons[-1] + 0.145
            terminals.append(Terminal(net, x, start, side, 0.25))
    return terminals, x1


def tap_row(canvas, x0, x1, y, net, well):
    height = 0.41
    canvas.rect("tap", x0, y, x1, y + height)
    canvas.rect("psdm" if well == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + height + 0.125)
    canvas.rect("li", x0, y + 0.04, x1, y + height - 0.04)
    for x in cuts_in(x0, x1, 0.17, 0.51, 0.06):
        canvas.rect("licon", x - 0.085, y + 0.12, x + 0.085, y + 0.29)
    for x in cuts_in(x0, x0 + 0.8, 0.17, 0.36, 0.06):
        canvas.rect("mcon", x - 0.085, y + 0.12, x + 0.085, y + 0.29)
    canvas.rect("met1", x0 + 0.03, y + 0.06, x0 + 0.77, y + 0.35)
    return Terminal(net, x0 + 0.3, y + 0.06, "down", 0.26)


def mim_unit(canvas, x0, y0, size, band):
    """A cap_mim_m3_1 unit whose top plate takes via3s only under its strap (band, in y)."""
    margin = 0.2
    canvas.rect("met3", x0 - margin, y0 - margin, x0 + size + margin, y0 + size + margin)
    canvas.rect("capm", x0, y0, x0 + size, y0 + size)
    low, high = max(band[0], y0), min(band[1], y0 + size)
    for y in cuts_in(low, high, 0.2, 0.4, 0.2):
        for x in cuts_in(x0, x0 + size, 0.2, 0.8, 0.2):
            canvas.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    return x0 - margin, y0 - margin, x0 + size + margin, y0 + size + margin


def mim_row(canvas, x0, slot, gap, units, top=None):
    """MIM units (size, top net, bottom net) centred in slots; with top, one strap for the row."""
    # Magic counts met4 over capm as met4-to-met3 coupling on top of the MIM
    # device itself, so the top plates take a narrow strap, not a full cover.
    strap = 1.2
    terminals = []
    x = x0
    for size, top_net, bottom_net in units:
        inset = snap((slot - size) / 2)
        if top is None:
            band = (inset + size - strap, inset + size)
        else:
            band = (slot / 2 - strap / 2, slot / 2 + strap / 2)
        _, low, _, _ = mim_unit(canvas, x + inset, inset, size, band)
        tab = x + slot / 2
        terminals.append(Terminal(bottom_net, tab, low, "down", 0.4))
        if top is None:
            canvas.rect("met4", x + inset, band[0], x + inset + size, band[1])
            terminals.append(Terminal(top_net, x + inset + 0.5, band[1], "up", 0.4, "met4"))
        x += slot + gap
    right = x - gap
    if top is not None:
        canvas.rect("met4", x0 - 0.2, slot / 2 - strap / 2, right + 0.2, slot / 2 + strap / 2)
    return terminals, right


# channels, spine and bands
#
# Every terminal leaves its band as a vertical stub (met1, or met3 in the MIM
# rows) and lands on its net's track (met2, or met4) in the channel beside the
# band. Tracks meet the spine, one met3 column a net, which joins the channels.

# Slice-local nets are named NET@COLUMN. The same net of every slice shares one
# lane of the channel, each slice's piece spanning its own column only.
LANES = {"sp": "source", "sn": "source", "mid": "mid", "dn": "drain", "dp": "drain",
         "cp": "upper", "cn": "upper", "lsp": "load_source", "lsn": "load_source"}


def lane(net):
    return LANES[net.split("@")[0]] if "@" in net else net


def local(net):
    return "@" in net


class Channel:

    def __init__(self, terminals, side, upper, order=(), shields=()):
        self.terminals = terminals
        self.side = side
        self.upper = upper
        nets = list(OrderedDict.fromkeys(lane(t.net) for t in terminals))
        self.lanes = {lane(t.net) for t in terminals if local(t.net)}
        self.shields = [net for net in shields if net not in nets]
        self.nets = [net for net in order if net in nets or net in self.shields]
        self.nets += [net for net in nets if net not in self.nets]
        pitch = MIM_TRACK_PITCH if upper else TRACK_PITCH
        self.height = (len(self.nets) + 1) * pitch + (4.8 if upper else 0.4)
        self.y0 = None

    def track_y(self, net):
        pitch = MIM_TRACK_PITCH if self.upper else TRACK_PITCH
        index = self.nets.index(lane(net))
        margin = 2.4 if self.upper else 0.4
        # tracks nearest the band take the nets listed first
        if self.side == "down":
            return self.y0 + self.height - margin - (index + 0.5) * pitch
        return self.y0 + margin + (index + 0.5) * pitch

    def draw_stubs(self, canvas):
        stub = "met3" if self.upper else "met1"
        landed = {}
        reach = []
        for terminal in self.terminals:
            y = self.track_y(terminal.net)
            half = terminal.width / 2
            if terminal.layer == "met4":
                # A top plate turns down to met3 to cross the other nets' met4
                # tracks, far enough up to keep 1.34 um from its own bottom plate.
                turn = terminal.y + 1.75
                canvas.rect("met4", terminal.x - half, terminal.y, terminal.x + half, turn)
                via3_pad(canvas, terminal.x, turn)
                canvas.rect("met3", terminal.x - half, turn, terminal.x + half, y)
                via3_pad(canvas, terminal.x, y)
            elif self.upper:
                canvas.rect(stub, terminal.x - half, terminal.y, terminal.x + half, y)
                via3_pad(canvas, terminal.x, y)
            else:
                canvas.rect(stub, terminal.x - half, terminal.y, terminal.x + half, y)
                # Two stubs of one net that land within a via's spacing share
                # the first one's via, since overlapping cuts make an oversized via.
                near = [x for x in landed.get(terminal.net, []) if abs(x - terminal.x) < 0.32]
                if not near:
                    via1_pad(canvas, terminal.x, y)
                reach.append((terminal.x - half, terminal.x + half,
                              min(terminal.y, y), max(terminal.y, y), terminal.net))
                reach.append((terminal.x - 0.13, terminal.x + 0.13, y - 0.16, y + 0.16, terminal.net))
            landed.setdefault(terminal.net, []).append(terminal.x)
        check_spacing(reach, "met1 stubs")
        # pads of one net closer than the metal spacing
        for net, xs in landed.items():
            xs.sort()
            y = self.track_y(net)
            for left, right in zip(xs, xs[1:]):
                if right - left < 0.7:
                    layer = "met3" if self.upper else "met1"
                    half = 0.2 if self.upper else 0.16
                    canvas.rect(layer, left, y - half, right, y + half)
        self.landed = landed

    def draw_tracks(self, canvas, spine):
        everywhere = [x for xs in self.landed.values() for x in xs]
        for key in self.nets:
            if key in self.lanes:
                pieces = [(min(xs) - 0.2, max(xs) + 0.2, 0, 0, net)
                          for net, xs in self.landed.items() if lane(net) == key]
                check_spacing(pieces, "lane " + key)
                y = self.track_y(key)
                for left, right, _, _, _ in pieces:
                    canvas.rect("met2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
                continue
            net = key
            y = self.track_y(net)
            # shields land nowhere
            xs = list(self.landed.get(net, [min(everywhere), max(everywhere)]))
            if net in spine.columns:
                xs.append(spine.x(net))
            left, right = min(xs), max(xs)
            if self.upper:
                half = MIM_TRACK_WIDTH / 2
                canvas.rect("met4", left - half, y - half, right + half, y + half)
                if net in spine.columns:
                    via3_pad(canvas, spine.x(net), y)
            else:
                half = TRACK_WIDTH / 2
                canvas.rect("met2", left - 0.2, y - half, right + 0.2, y + half)
                if net in spine.columns:
                    via2_pad(canvas, spine.x(net), y)
            spine.reach(net, y)


def check_spacing(shapes, what, space=0.14):
    """Stops the drawing where shapes (x0, x1, y0, y1, net) of two nets come closer than space."""
    shapes = sorted(shapes)
    for index, (x0, x1, y0, y1, net) in enumerate(shapes):
        for other in shapes[index + 1:]:
            if other[0] >= x1 + space:
                break
            if other[4] != net and other[2] < y1 + space and y0 < other[3] + space:
                raise AssertionError("%s: %s and %s meet at x %.3f" % (what, net, other[4], x0))


class Spine:
    def __init__(self, nets, right):
        self.columns = OrderedDict()
        for index, net in enumerate(nets):
            self.columns[net] = right - (index + 0.5) * SPINE_PITCH
        self.span = {}

    def x(self, net):
        return self.columns[net]

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def draw(self, canvas, ports):
        for net, x in self.columns.items():
            low, high = self.span[net]
            half = SPINE_WIDTH / 2
            canvas.rect("met3", x - half, low - 0.3, x + half, high + 0.3)
            if net in ports:
                canvas.label("met3", net, x, (low + high) / 2)


class Band:
    """Devices drawn at y = 0 in a scratch cell, later moved over their channel."""

    def __init__(self, name):
        self.canvas = Canvas(name)
        self.terminals = []

    def add(self, terminals):
        self.terminals += terminals


class Floor:

    def __init__(self, canvas, x=0.0, y=0.0):
        self.canvas = canvas
        self.x = snap(x)
        self.y = snap(y)
        self.channels = []
        self.straps = []

    def place(self, band, upper=False, below_order=(), above_order=(), shields=()):
        """Band over its lower channel; an order lists nets from the band outwards."""
        low, high = band_extent(band)
        down = [t for t in band.terminals if t.side == "down"]
        up = [t for t in band.terminals if t.side == "up"]
        below = Channel(down, "down", upper, below_order, [n for n in shields if n in below_order])
        below.y0 = self.y
        dy = snap(self.y + below.height - low)
        self.canvas.moved(band.canvas.cell, self.x, dy)
        for terminal in band.terminals:
            terminal.y += dy
            terminal.x += self.x
        above = Channel(up, "up", upper, above_order, [n for n in shields if n in above_order])
        above.y0 = high + dy
        self.y = above.y0 + above.height
        for channel in (below, above):
            if channel.terminals:
                channel.draw_stubs(self.canvas)
                self.channels.append(channel)
        return dy


    def stack(self, bands, between, below_order=(), above_order=(), shields=()):
        """Bands one above another, each two sharing the channel between them.

        between lists, for each such channel, its tracks from the bottom up.
        """
        downs = [[t for t in band.terminals if t.side == "down"] for band in bands]
        ups = [[t for t in band.terminals if t.side == "up"] for band in bands]
        orders = [below_order] + list(between) + [above_order]
        groups = [downs[0]] + [ups[index] + downs[index + 1] for index in range(len(bands) - 1)]
        groups.append(ups[-1])
        channels = [Channel(terminals, "down" if index == 0 else "up", False, order,
                            [net for net in shields if net in order])
                    for index, (terminals, order) in enumerate(zip(groups, orders))]
        y = self.y
        channels[0].y0 = y
        y += channels[0].height
        for band, channel in zip(bands, channels[1:]):
            low, high = band_extent(band)
            dy = snap(y - low)
            self.canvas.moved(band.canvas.cell, self.x, dy)
            for terminal in band.terminals:
                terminal.y += dy
                terminal.x += self.x
            channel.y0 = high + dy
            y = channel.y0 + channel.height
        self.y = y
        for channel in channels:
            if channel.terminals:
                channel.draw_stubs(self.canvas)
                self.channels.append(channel)


def finish(canvas, floors, ports, centre, first=(), before=None):
    """Tracks, straps and the spine centred on x = centre; first are its leftmost columns.

    before maps a net to the net whose column it is placed just before.
    """
    channels = [channel for floor in floors for channel in floor.channels]
    straps = [strap for floor in floors for strap in floor.straps]
    seen = {}
    for channel in channels:
        for net in channel.nets:
            if net not in channel.lanes:
                seen[net] = seen.get(net, 0) + 1
    for net, _, _ in straps:
        seen[net] = seen.get(net, 0) + 2
    shared = [net for net in seen if seen[net] > 1 or net in ports]
    shared = [net for net in first if net in shared] + [net for net in shared if net not in first]
    for net, neighbour in (before or {}).items():
        if net in shared and neighbour in shared:
            shared.remove(net)
            shared.insert(shared.index(neighbour), net)
    spine = Spine(shared, snap(centre + len(shared) * SPINE_PITCH / 2))
    for channel in channels:
        channel.draw_tracks(canvas, spine)
    for net, y, end in straps:
        canvas.rect("met4", spine.x(net) - 0.2, y - 0.2, end, y + 0.2)
        via3_pad(canvas, spine.x(net), y)
        spine.reach(net, y)
    spine.draw(canvas, ports)
    return spine


def band_extent(band):
    box = band.canvas.cell.bounding_box()
    return box[0][1], box[1][1]


# resistor sizes, as the schematic scales them

MIN_RESISTOR_WIDTH = 0.35


def slice_resistor(entry, share=1.0):
    """The (width, length) that ota_group.sp gives a slice's resistor."""
    width, length = entry
    drawn = max(width * share, MIN_RESISTOR_WIDTH)
    return snap(drawn), snap(length * drawn / (width * share))


PORTS = ["outp", "outn", "inp", "inn", "vdd", "vss", "vref", "tn0", "tn1", "tn2", "tn4", "tn8",
         "lp0", "lp1", "lp2", "lp4", "lp8", "vcp", "vcn", "vcp1", "vcp2", "vcp4", "vcp8",
         "vcn1", "vcn2", "vcn4", "vcn8", "vng", "lc", "tcm", "vnf"]

# one half of the row of slices, mirrored into the other half about the
# cell's axis; the one-slice group sits alone on the axis
HALF = ["0", "8", "0", "4", "0", "8", "0", "2", "0", "8", "0", "4", "0", "8", "0", "1"]
ORDER = HALF + HALF[-2::-1]
assert all(ORDER.count(group) == slices for group, slices in GROUPS.items())
SLICE_PITCH = 6.0


def centred(band_x, content):
    return band_x + (SLICE_PITCH - content) / 2


def extent(size):
    _, length, count = size
    return count * (length + COLUMN) + COLUMN


def fingers(canvas, x, size, first, second, gate, kind, reverse=False):
    """One device as fingers that alternate its first and second terminals (net, side)."""
    width, length, count = size
    columns = [first if index % 2 == 0 else second for index in range(count + 1)]
    if reverse:
        columns.reverse()
    return strip(canvas, x, 0, snap(width / count), length, columns, [gate] * count, kind)


def cascode_lines(group):
    """The NMOS and PMOS cascode gate lines of a group's slices."""
    suffix = "" if group == BASE else group
    return "vcn" + suffix, "vcp" + suffix


def side_nets(group, column):
    """Nets of a slice's two sides: A is the pair device on inp, B the one on inn."""
    a = dict(gate="inp", source="sp@%d" % column, drain="dn@%d" % column, out="outn",
             upper="cp@%d" % column, load_source="lsp@%d" % column)
    b = dict(gate="inn", source="sn@%d" % column, drain="dp@%d" % column, out="outp",
             upper="cn@%d" % column, load_source="lsn@%d" % column)
    return a, b


def device_pair(band, x, size, left, right, kind, gap=1.0):
    """A device of each side, mirror images; left and right are (first, second, gate)."""
    total = 2 * extent(size) + gap
    start = centred(x, total)
    found, end = fingers(band.canvas, start, size, *left, kind)
    band.add(found)
    found, _ = fingers(band.canvas, end + gap, size, *right, kind, reverse=True)
    band.add(found)


def resistor_pair(band, x, size, left, right):
    """A resistor of each side either side of the column's centre; left and right are (bottom, top)."""
    width, length = size
    gap = row_gap("degeneration")
    start = centred(x, 2 * width + gap)
    for offset, (bottom, top) in ((0.0, left), (width + gap, right)):
        found, _ = resistor(band.canvas, start + offset, 0.2, width, length, bottom, top)
        band.add(found)


# OTA slice

def ota_slice(bands, x, group, column, mirrored):
    """One unit slice of a trim group in its own column; mirrored swaps its sides.

    Every net of the slice other than its gates, outputs, bias lines and supplies
    stays inside the column.
    """
    a, b = side_nets(group, column)
    left, right = (b, a) if mirrored else (a, b)
    centre = "mid@%d" % column
    vcn, vcp = cascode_lines(group)

    # centre-fed tail
    size = SLICE["tail"]
    found, _ = fingers(bands["tails"].canvas, centred(x, extent(size)), size,
                       ("vss", "down"), (centre, "up"), "tn" + group, KIND["tail"])
    bands["tails"].add(found)

    # degeneration halves from the tail's node to each source
    resistor_pair(bands["degenerations"], x, slice_resistor(SLICE["degeneration"]),
                  (centre, left["source"]), (centre, right["source"]))

    # Gate caps, each on its own side's source and gated by the other input. The
    # outer column leaves both ways and carries the source from the resistor
    # below to the pair above.
    device_pair(bands["crosses"], x, SLICE["cross"],
                ((left["source"], "both"), (left["source"], "down"), right["gate"]),
                ((right["source"], "both"), (right["source"], "down"), left["gate"]), KIND["cross"])

    # input pair
    device_pair(bands["pairs"], x, SLICE["pair"],
                ((left["source"], "down"), (left["drain"], "up"), left["gate"]),
                ((right["source"], "down"), (right["drain"], "up"), right["gate"]), KIND["pair"])

    # NMOS cascodes
    device_pair(bands["ncascodes"], x, SLICE["ncascode"],
                ((left["drain"], "down"), (left["out"], "down"), vcn),
                ((right["drain"], "down"), (right["out"], "down"), vcn), KIND["ncascode"])

    # PMOS cascodes
    device_pair(bands["pcascodes"], x, SLICE["pcascode"],
                ((left["upper"], "up"), (left["out"], "down"), vcp),
                ((right["upper"], "up"), (right["out"], "down"), vcp), KIND["pcascode"])

    # degenerated loads, narrower by the load share in the base group
    width, length, count = SLICE["load"]
    share = LOADSHARE if group == BASE else 1.0
    size = (snap(width * share), length, count)
    device_pair(bands["loads"], x, size,
                ((left["upper"], "down"), (left["load_source"], "up"), "lp" + group),
                ((right["upper"], "down"), (right["load_source"], "up"), "lp" + group), KIND["load"])
    resistor_pair(bands["load_degenerations"], x, slice_resistor(SLICE["load_degeneration"], share),
                  (left["load_source"], "vdd"), (right["load_source"], "vdd"))


def share_slice(bands, x, mirrored, gate):
    """One column of the common-mode share, its loads gated by gate."""
    width = snap(SHARE["width"] * SHARE["slices"] / SHARE["columns"])
    size = (width, SHARE["length"], 1)
    a, b = ("cps", "outn"), ("cns", "outp")
    left, right = (b, a) if mirrored else (a, b)
    device_pair(bands["pcascodes"], x, size,
                ((left[0], "up"), (left[1], "down"), "vcp"),
                ((right[0], "up"), (right[1], "down"), "vcp"), "pfet_lvt")
    length = 2 * SHARE["length"] + 3 * COLUMN
    found, _ = strip(bands["loads"].canvas, centred(x, length), 0, width, SHARE["length"],
                     [(left[0], "down"), ("vdd", "up"), (right[0], "down")], [gate] * 2, "pfet")
    bands["loads"].add(found)


def well_and_taps(band, well, right, top, left=0.0):
    band.terminals.append(tap_row(band.canvas, left, right, -0.9, "vss" if well == "p" else "vdd", well))
    if well == "n":
        band.canvas.rect("nwell", left - 0.18, -1.08, right + 0.18, top + 0.18)


# OTA bands from the bottom, and the tracks between each two from the bottom up.
# Each input and output track has one supply track and its partner beside it, so
# that both sides of the pair see the same neighbours. The slice-local lanes sit
# nearest the band whose devices they reach.
OTA_BANDS = ["tails", "degenerations", "crosses", "pairs", "ncascodes", "pcascodes", "loads",
             "load_degenerations"]
OTA_TRACKS = [
    ["tn0", "tn8", "tn4", "tn2", "tn1", "vss", "mid"],
    ["vss", "source"],
    ["vss", "inp", "inn", "vdd", "source"],
    ["vss", "inp", "inn", "vdd", "drain", "outp", "outn"],
    ["vcn", "vcn8", "vcn4", "vcn2", "vcn1", "vss", "outn", "outp", "vdd"],
    ["vcp", "vcp8", "vcp4", "vcp2", "vcp1", "cps", "cns", "vdd", "upper"],
    ["lp0", "lp8", "lp4", "lp2", "lp1", "lc", "share", "vdd", "vss", "load_source"],
]
OTA_SHIELDS = ["vss", "vdd"]
BAND_DEVICES = {"tails": "tail", "crosses": "cross", "pairs": "pair", "ncascodes": "ncascode",
                "pcascodes": "pcascode", "loads": "load"}


def ota(floor, share_gate="lc"):
    bands = OrderedDict((name, Band(name)) for name in OTA_BANDS)
    start = 2.0
    half_share = SHARE["columns"] // 2
    columns = ["share"] * half_share + ORDER + ["share"] * half_share
    for index, group in enumerate(columns):
        x = start + index * SLICE_PITCH
        mirrored = index >= len(columns) // 2
        if group == "share":
            share_slice(bands, x, mirrored, share_gate)
        else:
            # Neighbouring slices alternate, so that the sources that face each
            # other across a column edge are of one side. An sp beside an sn
            # is a differential load on the sources and a phase lead.
            ota_slice(bands, x, group, index, mirrored != (index % 2 == 0))
    right = start + len(columns) * SLICE_PITCH
    share_width = SHARE["width"] * SHARE["slices"] / SHARE["columns"]
    for name, band in bands.items():
        device = BAND_DEVICES.get(name)
        well = "n" if device and KIND[device].startswith("pfet") else "p"
        top = 0.0
        if device:
            top = SLICE[device][0] / SLICE[device][2]
            if device in ("pcascode", "load"):
                top = max(top, share_width)
        well_and_taps(band, well, right, top)
    floor.stack(list(bands.values()), OTA_TRACKS, shields=OTA_SHIELDS)
    return right


# resistors, negr unit, cmfb and clamp, centred on the axis

def resistor_part(width, length, net_a, net_b):
    return lambda canvas, x: resistor(canvas, x, 0.2, width, length, net_a, net_b)


def fet_part(width, length, columns, gates, kind):
    size = len(gates) * (length + COLUMN) + COLUMN
    return size, lambda canvas, x: strip(canvas, x, 0, width, length, columns, gates, kind)


def alternating(count, first, second):
    """Columns for count fingers that alternate two terminals (net, side)."""
    return [first if index % 2 == 0 else second for index in range(count + 1)]


def paired(count, drain_a, drain_b, source, gate_a, gate_b):
    """Two devices of count fingers each on a shared source, interdigitated ABBA."""
    columns, gates = [], []
    for index in range(2 * count + 1):
        if index % 2:
            columns.append(source)
        else:
            columns.append(drain_a if index % 4 == 0 else drain_b)
    for index in range(2 * count):
        drain = columns[index] if index % 2 == 0 else columns[index + 1]
        gates.append(gate_a if drain == drain_a else gate_b)
    return columns, gates


def support_rows(notas, slow=False):
    """Rows of (name, well, parts, centre part) for the parts beside the OTA.

    slow draws node 1's cmfb (cmfb_n1): half of the mirror's output fingers take
    their gates from hg, the far end of a sense-length resistor from esense.
    """
    rows = []

    # cmfb sinks, error mirror and reference diode, negr tail, shift return sink
    #
    # A drain column inside a strip serves the fingers on both its sides, so three
    # devices of one finger cannot share a diffusion. The reference diode therefore
    # has its own strip at the mirror's diode end, and so has the return sink.
    # The error tail's bias sink has fingers of 8 um, twice the follower sinks',
    # so it also takes a strip of its own beside theirs.
    mirror_columns, mirror_gates = paired(notas, ("esense", "up"), ("lc", "up"), ("vss", "down"),
                                          "esense", "lc")
    # each lc drain serves two fingers; in cmfb_n1 the second of them is the slow half
    outputs = [index for index, gate in enumerate(mirror_gates) if gate == "lc"]
    for number, index in enumerate(outputs):
        mirror_gates[index] = "hg" if slow and number % 2 else "esense"
    rows.append(("support_n", "p", [
        fet_part(2, 1, alternating(notas, ("vss", "down"), ("eref", "up")), ["eref"] * notas, "nfet"),
        fet_part(2, 1, mirror_columns, mirror_gates, "nfet"),
        fet_part(8, 2, alternating(2, ("vss", "down"), ("pbias", "up")), ["tcm"] * 2, "nfet"),
        fet_part(4, 2, [("vss", "down"), ("fp", "up"), ("vss", "down"), ("fr", "up"), ("vss", "down"),
                        ("fn", "up"), ("vss", "down")], ["tcm"] * 6, "nfet"),
        fet_part(0.6, 20, [("src", "up"), ("nmid", "down")], ["vng"], "nfet"),
        fet_part(0.6, 16, [("nmid", "down"), ("vss", "up")], ["vng"], "nfet"),
        fet_part(1, 8, [("vss", "down"), ("rd", "up")], ["vnf"], "nfet"),
    ], 3))

    # reference follower, node followers either side of the negr cross pair
    rows.append(("support_lvt", "p", [
        fet_part(2, 0.5, [("fr", "down"), ("vdd", "up")], ["vref"], "nfet_lvt"),
        fet_part(2, 0.5, [("fp", "down"), ("vdd", "up")], ["outp"], "nfet_lvt"),
        fet_part(1, 1, [("outp", "up"), ("src", "down"), ("outn", "up")], ["outn", "outp"], "nfet_lvt"),
        fet_part(2, 0.5, [("vdd", "up"), ("fn", "down")], ["outn"], "nfet_lvt"),
    ], 2))

    # error tail behind its bias diode, share master, shift return diode beside its two copies
    tail_columns = [("pbias", "down")] + alternating(notas, ("vdd", "up"), ("esrc", "down"))
    rows.append(("support_p", "n", [
        fet_part(4, 1, tail_columns, ["pbias"] * (notas + 1), "pfet"),
        fet_part(3, 0.5, alternating(notas, ("mcas", "down"), ("vdd", "up")), ["lc"] * notas, "pfet"),
        fet_part(4, 2, [("rd", "down"), ("vdd", "up")], ["rd"], "pfet"),
        fet_part(4, 2, [("outp", "down"), ("vdd", "up"), ("outn", "down")], ["rd"] * 2, "pfet"),
    ], 0))

    # error pair, master cascode, clamp pair
    pair_columns, pair_gates = paired(2 * notas, ("esense", "up"), ("eref", "up"), ("esrc", "down"),
                                      "sense", "fr")
    clamp_count = CLAMP["fingers"]
    clamp_gates = ["hn" if index % 4 in (0, 3) else "hp" for index in range(clamp_count)]
    rows.append(("support_plvt", "n", [
        fet_part(4, 0.5, pair_columns, pair_gates, "pfet_lvt"),
        fet_part(3, 0.5, alternating(notas, ("mcas", "down"), ("lc", "up")), ["vcp"] * notas, "pfet_lvt"),
        fet_part(snap(CLAMP["width"] / (clamp_count // 2)), CLAMP["length"],
                 alternating(clamp_count, ("outp", "up"), ("outn", "down")), clamp_gates, "pfet_lvt"),
    ], 0))

    # Clamp sinks, in a row of their own just under the level shifts, drains
    # inwards. Each clamp gate hangs on 100 um of res_high_po, so every fF on hp
    # or hn is an RC near 10 MHz that takes real conductance from the node. Here
    # the gates, sinks and shift ends meet within a few um of each other.
    rows.append(("clamp_sinks", "p", [
        fet_part(1, 8, [("vss", "down"), ("hn", "up")], ["vnf"], "nfet"),
        fet_part(1, 8, [("hp", "up"), ("vss", "down")], ["vnf"], "nfet"),
    ], None))

    # clamp level shifts and cmfb sense
    rows.append(("long_resistors", "p", [
        (0.35, resistor_part(0.35, CLAMP["shift"], "hp", "outp")),
        (0.35, resistor_part(0.35, 50, "fp", "sense")),
        (0.35, resistor_part(0.35, 50, "fn", "sense")),
    ] + ([
        (0.35, resistor_part(0.35, 50, "esense", "hg")),
    ] if slow else []) + [
        (0.35, resistor_part(0.35, CLAMP["shift"], "hn", "outn")),
    ], None))
    return rows


def row_width(parts, gap):
    return sum(size for size, _ in parts) + gap * (len(parts) - 1)


def row_gap(name):
    # resistor bodies sit close enough for their rpm to merge (rpm.2)
    return 0.9 if "degeneration" in name or "resistors" in name else 1.5


# Tracks above a support row, from the row outwards. The clamp gates' tracks
# keep apart, since a coupling between hp and hn counts twice for the
# differential signal, and the clamp's outp stubs stop short of its gate stubs.
SUPPORT_TRACKS = {
    "clamp_sinks": ["hp", "vnf", "hn"],
    "support_plvt": ["outp", "sense", "fr", "esense", "eref", "vcp", "lc", "hn", "vss", "hp"],
}


def support(floor, axis, rows):
    for name, well, parts, centre in rows:
        gap = row_gap(name)
        band = Band(name)
        starts = [sum(part[0] + gap for part in parts[:index]) for index in range(len(parts))]
        if centre is None:
            middle = (starts[-1] + parts[-1][0]) / 2
        else:
            middle = starts[centre] + parts[centre][0] / 2
        left = snap(axis - floor.x - middle)
        for start, (_, draw) in zip(starts, parts):
            found, _ = draw(band.canvas, left + start)
            band.add(found)
        (_, _), (_, top) = band.canvas.bbox()
        right = left + starts[-1] + parts[-1][0]
        well_and_taps(band, well, snap(right + 0.5), top, snap(left - 2.0))
        floor.place(band, above_order=SUPPORT_TRACKS.get(name, ()), shields=["vss"])


# C2 array: a common-centroid core with a ring of dummies that are shorted and tied off


def c2_array(floor):
    rows = [("vss", [(FLOAT_UNIT, "vss", "vss")] * 6)]
    for pattern in CORE:
        net = UNITS[pattern[0]][1]
        units = [UNITS[key] for key in pattern]
        rows.append((net, [(FLOAT_UNIT, net, net)] + units + [(FLOAT_UNIT, net, net)]))
    rows.append(("vss", [(FLOAT_UNIT, "vss", "vss")] * 6))
    for index, (net, units) in enumerate(rows):
        band = Band("c2_%d" % index)
        found, right = mim_row(band.canvas, 0, SLOT, SLOT_GAP, units, top=net)
        band.add(found)
        # ground between the outputs' tracks, their order swapped halfway up
        order = ["outp", "vss", "outn"] if index < len(rows) // 2 else ["outn", "vss", "outp"]
        dy = floor.place(band, upper=True, below_order=order)
        floor.straps.append((net, dy + SLOT / 2, floor.x))


def bypass_caps(floor):
    """The cmfb sense bypass, each top on its own track."""
    units = [(BYPASS, "fp", "sense"), (BYPASS, "fn", "sense")]
    band = Band("bypass_caps")
    found, _ = mim_row(band.canvas, 0, snap(BYPASS + 0.4), 1.5, units)
    band.add(found)
    floor.place(band, upper=True)


def slow_caps(floor):
    """cmfb_n1's low-pass capacitor, six C2 units on one top strap."""
    band = Band("slow_caps")
    found, _ = mim_row(band.canvas, 0, SLOT, SLOT_GAP, [(FLOAT_UNIT, "hg", "vss")] * 6, top="hg")
    band.add(found)
    dy = floor.place(band, upper=True)
    floor.straps.append(("hg", dy + SLOT / 2, floor.x))


def draw(path, name="integ", notas=1, slow=False):
    canvas = Canvas(name)
    base = Floor(canvas)
    split = name in SPLIT_SHARE
    width = ota(base, "share" if split else "lc")
    axis = width / 2

    rows = support_rows(notas, slow)
    support_width = max(row_width(parts, row_gap(name)) for name, _, parts, _ in rows) + 2.0
    middle = Floor(canvas, x=0.0, y=base.y)
    support(middle, axis, rows)

    array = Floor(canvas, x=axis + support_width / 2 + 6.0, y=base.y)
    c2_array(array)
    bypass_caps(array)
    if slow:
        slow_caps(array)

    # outputs' and inputs' columns between quiet ones, tcm and vref at the ends, and
    # the clamp gates' columns apart, over the clamp
    #
    # hp and hn sit among the trim groups' cascode columns, with as many of those
    # on either side, so that the wider spine leaves them where they were. Every
    # um of hp and hn track adds output conductance.
    finish(canvas, [base, middle, array], (PORTS + ["share"]) if split else PORTS, axis,
           first=["tcm", "inp", "vss", "outp", "outn", "vdd", "inn", "vref"],
           before={"lc": "share", "hp": "vcp8", "hn": "vcp4"})
    canvas.library.write_gds(path)
    (x0, y0), (x1, y1) = canvas.bbox()
    print("%s %.2f x %.2f um" % (name, x1 - x0, y1 - y0))


# the cells of ip/integ.sp, by the notas of their cmfb
VARIANTS = {"integ": 1, "integ_n1": 6, "integ_n4": 2}

# cells whose cmfb has a slow half in its mirror (cmfb_n1)
SLOW = {"integ_n1"}

# cells whose OTA share has its own port beside lc, for the test network to switch
SPLIT_SHARE = {"integ_n4"}

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build"
    for cell, count in VARIANTS.items():
        draw("%s/%s.gds" % (folder, cell), cell, count, cell in SLOW)
