#!/usr/bin/env python3
"""Draws the sense amplifier from the kit's PCells and writes its GDS (and, on request, a picture of it)."""

import argparse
import os
import sys
from collections import defaultdict

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
NWELL, PSD = (31, 0), (14, 0)
PIN, TEXT = 2, 25

PITCH = 0.42      # Metal3 tracks and Metal4 spines
VIA = 0.19
END = 0.145       # half a via and its end cap
SHORTEST = 0.75   # Metal2 to Metal4 pieces of at least 0.144 um2

# The DP, Q and CDP half is drawn on the left and mirrored onto the right with its nets renamed
PAIRS = [("DP", "DN"), ("Q", "QB"), ("VLP", "VLN"), ("CDP", "CDN"), ("QI", "QIB"), ("QN", "QBN"),
         ("QD", "QBD"), ("TRIM5B", "TRIM5"), ("INP", "INN")]
BITS = [0, 1, 2, 3, 4, "H"]  # the trim bits' lines, H for the half unit
PAIRS += [(f"TP{k}", f"TN{k}") for k in BITS]
PAIRS += [(f"ENP{k}", f"ENN{k}") for k in BITS]
PAIRS += [(f"X1P{k}", f"X1N{k}") for k in BITS]
MIRROR = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}


def mirrored(net, side):
    return MIRROR.get(net, net) if side < 0 else net


def dbu(value):
    return int(round(value * 1000))


# Devices stand in rows between routing channels. A row sends its sources and drains to the channel on one
# side and its gates to the other, on Metal2 stubs. A channel holds Metal3 tracks, each one net or a few
# local nets end to end, and Metal4 spines join the channels. Stage 2's latch rows are wired locally instead:
# Metal1 risers from the strips to Metal2 lines in the gaps between the rows.
class Channel:
    """Horizontal Metal3 tracks; tracks[i] lists the nets that share track i."""

    def __init__(self, y0, tracks):
        self.y0, self.count = y0, len(tracks)
        self.index = {net: i for i, nets in enumerate(tracks) for net in nets}
        self.pins = defaultdict(list)

    def track(self, net, index=None):
        return self.index[net] if index is None else index

    def y(self, net, index=None):
        return self.y0 + PITCH * self.track(net, index)

    def pin(self, net, x, index=None):
        self.pins[(net, self.track(net, index))].append(x)

    def xs(self, net, index=None):
        return self.pins[(net, self.track(net, index))]

    @property
    def top(self):
        return self.y0 + PITCH * (self.count - 1)


class Row:
    """A row of devices whose active edge on the source/drain side lies at y = edge, or on the gate side with
    by_gate. A row without a gate channel takes its gates on a Via1 over each contact."""

    def __init__(self, edge, sd_down, sd_channel, gate_channel, by_gate=False):
        self.edge, self.sd_down, self.by_gate = edge, sd_down, by_gate
        self.sd_channel, self.gate_channel = sd_channel, gate_channel

    def shift(self, bottom, top):
        """How far to move a cell whose active spans bottom to top, to stand in the row."""
        if self.by_gate:
            return self.edge - (top if self.sd_down else bottom)
        return self.edge - (bottom if self.sd_down else top)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sense_amp")
        self.cells = {}

    # Shapes

    def rect(self, layer, x0, y0, x1, y1, side=1):
        if side < 0:
            x0, x1 = -x1, -x0
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def via(self, layer, x, y, side=1, size=VIA):
        half = dbu(size) // 2
        box = db.Box(-half, -half, half, half).moved(dbu(x * side), dbu(y))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, net, layer, x, y):
        self.rect((layer[0], PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        text = db.Text(net, db.Trans(dbu(x), dbu(y)))
        self.top.shapes(self.layout.layer(layer[0], TEXT)).insert(text)

    # PCells

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            self.cells[key] = (cell, self.outline(cell))
        return self.cells[key]

    def outline(self, cell):
        def boxes(layer):
            region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
            return sorted((box_um(p.bbox()) for p in region.each()), key=lambda b: b[0])

        active = db.Region(cell.begin_shapes_rec(self.layout.layer(*ACTIV))).bbox()
        return {"active": box_um(active), "metal": boxes(METAL1), "poly": boxes(POLY)}

    def place(self, cell, x, y, side):
        trans = db.Trans(db.Trans.M90, -dbu(x), dbu(y)) if side < 0 else db.Trans(dbu(x), dbu(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    # Wires

    def stub(self, net, x, y, channel, side=1, index=None):
        """Metal2 from a Via1 at (x, y) to the net's track, with a Via2 there."""
        net, x = mirrored(net, side), x * side
        track = channel.y(net, index)
        low, high = min(y, track) - END, max(y, track) + END
        if high - low < SHORTEST:
            if y > track:
                high = low + SHORTEST
            else:
                low = high - SHORTEST
        self.rect(METAL2, x - 0.1, low, x + 0.1, high)
        self.via(VIA2, x, track)
        channel.pin(net, x, index)

    def spine(self, net, x, channels, side=1, low=None, high=None):
        """Metal4 across channels, with a Via3 on the net's track in each."""
        net, x = mirrored(net, side), x * side
        stops = [stop if isinstance(stop, tuple) else (stop, None) for stop in channels]
        ys = [channel.y(net, index) for channel, index in stops]
        bottom = min(ys) - END if low is None else low
        top = max(ys) + END if high is None else high
        self.rect(METAL4, x - 0.1, bottom, x + 0.1, max(top, bottom + SHORTEST))
        for (channel, index), y in zip(stops, ys):
            self.via(VIA3, x, y)
            channel.pin(net, x, index)

    def jog(self, net, x, channel, first, second):
        """Metal2 between two tracks of a channel at x, with a Via2 on each."""
        low, high = sorted((channel.y0 + PITCH * first, channel.y0 + PITCH * second))
        self.rect(METAL2, x - 0.1, low - END, x + 0.1, max(high + END, low - END + SHORTEST))
        for index, y in ((first, channel.y0 + PITCH * first), (second, channel.y0 + PITCH * second)):
            self.via(VIA2, x, y)
            channel.pin(net, x, index)

    def tracks(self, channels):
        for channel in channels:
            for (net, index), xs in channel.pins.items():
                y = channel.y(net, index)
                low, high = min(xs) - END, max(xs) + END
                if high - low < SHORTEST:
                    middle = (low + high) / 2
                    low, high = middle - SHORTEST / 2, middle + SHORTEST / 2
                self.rect(METAL3, low, y - 0.1, high, y + 0.1)

    # Devices

    def device(self, kind, w, l, ng, x, row, nets, gate, side=1, tracks=None, centre=None, gate_tracks=None,
               levels=None):
        """A MOS PCell with its left active edge at x (or its middle at centre); nets name its diffusion
        strips from left to right. With levels, each strip rises on Metal1 to a Via1 at its level (None: no
        riser) instead of a stub to the channel. A gate of None gets no contact."""
        cell, shape = self.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        ax0, ay0, ax1, ay1 = shape["active"]
        dx = x - ax0 if centre is None else centre - (ax0 + ax1) / 2
        dy = row.shift(ay0, ay1)
        self.place(cell, dx, dy, side)
        ax0, ax1, ay0, ay1 = ax0 + dx, ax1 + dx, ay0 + dy, ay1 + dy

        strips = [(b[0] + b[2]) / 2 + dx for b in shape["metal"]]
        assert len(strips) == len(nets) == ng + 1, (kind, w, l, ng, nets)
        for index, (sx, net, box) in enumerate(zip(strips, nets, shape["metal"])):
            self.rect(METAL1, box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy, side)
            edge = ay0 if row.sd_down else ay1
            if levels is not None:
                if levels[index] is not None:
                    self.riser(sx, edge, levels[index], side)
            elif row.sd_down:
                self.rect(METAL1, sx - 0.105, ay0 - 0.4, sx + 0.105, ay0 + 0.1, side)
                self.via(VIA1, sx, ay0 - 0.25, side)
                self.stub(net, sx, ay0 - 0.25, row.sd_channel, side, (tracks or {}).get(net))
            else:
                self.rect(METAL1, sx - 0.105, ay1 - 0.1, sx + 0.105, ay1 + 0.4, side)
                self.via(VIA1, sx, ay1 + 0.25, side)
                self.stub(net, sx, ay1 + 0.25, row.sd_channel, side, (tracks or {}).get(net))

        if gate is None:
            return

        # Gate contact beyond the active on the gate side, the fingers joined by a poly bar
        fingers = [(b[0] + dx, b[2] + dx) for b in shape["poly"]]
        centre = (ax0 + ax1) / 2
        sign, base = (1, ay1) if row.sd_down else (-1, ay0)

        def span(near, far):
            return tuple(sorted((base + sign * near, base + sign * far)))

        for gx0, gx1 in fingers:
            self.rect(POLY, gx0, span(0, 0.48)[0], gx1, span(0, 0.48)[1], side)
        low, high = span(0.18, 0.48)
        self.rect(POLY, min(f[0] for f in fingers), low, max(f[1] for f in fingers), high, side)
        self.rect(POLY, centre - 0.15, low, centre + 0.15, high, side)
        low, high = span(0.25, 0.41)
        self.rect(CONT, centre - 0.08, low, centre + 0.08, high, side)
        low, high = span(0.18, 0.50)
        self.rect(METAL1, centre - 0.15, low, centre + 0.15, high, side)
        self.via(VIA1, centre, base + sign * 0.34, side)
        if row.gate_channel is not None:
            self.stub(gate, centre, base + sign * 0.34, row.gate_channel, side, (gate_tracks or {}).get(gate))

    def riser(self, x, edge, level, side=1, via=True):
        """Metal1 from a strip's active edge at y = edge to a Via1 at y = level."""
        if level < edge:
            self.rect(METAL1, x - 0.105, level - END, x + 0.105, edge + 0.1, side)
        else:
            self.rect(METAL1, x - 0.105, edge - 0.1, x + 0.105, level + END, side)
        if via:
            self.via(VIA1, x, level, side)

    def feed(self, net, x, y, channel, side=1, cap=0.1):
        """Metal2 from a line at y (or from a Via1 there, with cap = END) to the net's track, with a Via2
        there."""
        net = mirrored(net, side)
        track = channel.y(net)
        if track < y:
            self.rect(METAL2, x - 0.1, track - END, x + 0.1, y + cap, side)
        else:
            self.rect(METAL2, x - 0.1, y - cap, x + 0.1, track + END, side)
        self.via(VIA2, x, track, side)
        channel.pin(net, x * side)

    def head(self, x, y, reach, side=1):
        """A gate contact at (x, y) on a poly arm from a finger's edge at x = reach; the caller draws its
        Metal1."""
        self.rect(POLY, min(reach, x - 0.15), y - 0.15, max(reach, x + 0.15), y + 0.15, side)
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08, side)

    def level(self, y, x0, x1, side=1):
        """A Metal2 line between the Via1 at x0 and the one at x1."""
        low, high = min(x0, x1) - END, max(x0, x1) + END
        if high - low < SHORTEST:
            middle = (low + high) / 2
            low, high = middle - SHORTEST / 2, middle + SHORTEST / 2
        self.rect(METAL2, low, y - 0.1, high, y + 0.1, side)

    def tie(self, kind, x, row, net, side=1, level=None):
        """A ptap1 or ntap1 with its left edge at x, tied to the row's source/drain channel, or by a riser to
        a Via1 at y = level."""
        size = "0.78u" if kind == "ptap1" else "1u"
        cell, shape = self.pcell(kind, w=size, l=size)
        ax0, ay0, ax1, ay1 = shape["active"]
        dx = x - ax0
        dy = row.shift(ay0, ay1)
        self.place(cell, dx, dy, side)
        cx, cy = (ax0 + ax1) / 2 + dx, (ay0 + ay1) / 2 + dy
        if level is not None:
            self.riser(cx, cy, level, side)
            return
        self.via(VIA1, cx, cy, side)
        self.stub(net, cx, cy, row.sd_channel, side)


def box_um(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def pack(drawing, start, gap, row, devices, side):
    """Places devices leftwards from x = start, gap apart; returns the left end. A device may end in a dict
    of keywords for Drawing.device, in which row gives it a row of its own."""
    x = start
    for kind, w, l, ng, nets, gate, *options in devices:
        options = dict(options[0]) if options else {}
        own_row = options.pop("row", row)
        cell, shape = drawing.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        width = shape["active"][2] - shape["active"][0]
        drawing.device(kind, w, l, ng, x - width, own_row, nets, gate, side, **options)
        x -= width + gap
    return x + gap


# Trim array rows, bottom first: (bit, units) groups, each group one PCell whose fingers are the units.
# The bit-4 rows lie either side of the bit-3 row, so that their centroids coincide. The half unit ends the
# bottom row, so that its line runs down to its track past no other row.
ARRAY_ROWS = [[(4, 8), ("H", 1)], [(3, 8)], [(4, 8)], [(2, 4), (1, 2), (0, 1)]]
ARRAY_PITCH = 1.8
UNIT_W, UNIT_L, HALF_L = 0.19, 0.34, 0.21
# Metal2 line of each bit down to its trim track, and of the D line up, from the first group's left edge
BIT_LINES = {4: 0.5, 3: 1.5, 2: 2.5, 1: 4.5, 0: 6.45, "H": 7.415}
D_LINE = 5.4


def unit_cell(drawing, units, bit=None):
    length = HALF_L if bit == "H" else UNIT_L
    cell, shape = drawing.pcell("nmos", w=f"{UNIT_W * units:.2f}u", l=f"{length}u", ng=str(units))
    return cell, shape


def trim_array(drawing, inner_tie, y0, below, above, side):
    """The 31 units and the half unit of one side, gates on DP, with a dummy at both ends of every row and ties
    beside them."""
    dummy, dummy_shape = unit_cell(drawing, 1)
    dummy_width = dummy_shape["active"][2]
    widths = [sum(unit_cell(drawing, units, bit)[1]["active"][2] + 0.4 for bit, units in row) - 0.4
              for row in ARRAY_ROWS]
    groups_x = inner_tie - 0.5 - dummy_width - 0.3 - max(widths)
    outer_tie = groups_x - 0.3 - dummy_width - 0.5 - 0.78
    lines = defaultdict(list)

    for r, row in enumerate(ARRAY_ROWS):
        uy = y0 + r * ARRAY_PITCH
        x = groups_x
        fingers = []
        for bit, units in row:
            cell, shape = unit_cell(drawing, units, bit)
            drawing.place(cell, x, uy, side)
            net = f"TP{bit}"
            for b in shape["metal"]:
                drawing.rect(METAL1, x + b[0], uy - 0.35, x + b[2], uy + 0.1, side)
            fingers += [(x + b[0], x + b[2]) for b in shape["poly"]]
            width = shape["active"][2]
            drawing.rect(METAL1, x + 0.07, uy - 0.56, x + width - 0.07, uy - 0.35, side)
            line = groups_x + BIT_LINES[bit]
            drawing.via(VIA1, line, uy - 0.455, side)
            lines[(line, net)].append(uy - 0.455)
            x += width + 0.4
        row_end = x - 0.4

        # Gate bar over the row, contacted once on the D line
        for fx0, fx1 in fingers:
            drawing.rect(POLY, fx0, uy + 0.3, fx1, uy + 0.48, side)
        drawing.rect(POLY, fingers[0][0], uy + 0.48, fingers[-1][1], uy + 0.78, side)
        line = groups_x + D_LINE
        drawing.rect(CONT, line - 0.08, uy + 0.55, line + 0.08, uy + 0.71, side)
        drawing.rect(METAL1, line - 0.15, uy + 0.48, line + 0.15, uy + 0.8, side)
        drawing.via(VIA1, line, uy + 0.64, side)

        # Dummies, gate tied to the strap, strap run over to the ties
        (s0, _, s1, _), (d0, _, d1, _) = dummy_shape["metal"]
        g0, _, g1, _ = dummy_shape["poly"][0]
        centre = (g0 + g1) / 2
        for dx, tie_edge in ((groups_x - 0.3 - dummy_width, outer_tie + 0.64), (row_end + 0.3, inner_tie + 0.14)):
            drawing.place(dummy, dx, uy, side)
            drawing.rect(POLY, dx + g0, uy + 0.3, dx + g1, uy + 0.48, side)
            drawing.rect(POLY, dx + centre - 0.15, uy + 0.48, dx + centre + 0.15, uy + 0.78, side)
            drawing.rect(CONT, dx + centre - 0.08, uy + 0.55, dx + centre + 0.08, uy + 0.71, side)
            drawing.rect(METAL1, dx + centre - 0.15, uy + 0.48, dx + d1, uy + 0.78, side)
            drawing.rect(METAL1, dx + d0, uy + 0.1, dx + d1, uy + 0.48, side)
            drawing.rect(METAL1, dx + s0, uy - 0.35, dx + s1, uy + 0.1, side)
            drawing.rect(METAL1, dx + d0, uy - 0.35, dx + d1, uy + 0.1, side)
            drawing.rect(METAL1, min(dx + s0, tie_edge), uy - 0.56, max(dx + d1, tie_edge), uy - 0.35, side)

    # Unit lines down to the trim tracks, and the D line up
    for (x, net), ys in lines.items():
        track = below.y(mirrored(net, side))
        drawing.rect(METAL2, x - 0.1, track - END, x + 0.1, max(ys) + END, side)
        drawing.via(VIA2, x, track, side)
        below.pin(mirrored(net, side), x * side)
    line = groups_x + D_LINE
    track = above.y(mirrored("DP", side))
    drawing.rect(METAL2, line - 0.1, y0 + 0.64 - END, line + 0.1, track + END, side)
    drawing.via(VIA2, line, track, side)
    above.pin(mirrored("DP", side), line * side)

    for x in (inner_tie, outer_tie):
        tie_column(drawing, x, y0, below, side)


def tie_column(drawing, x, y0, below, side):
    """Substrate ties beside a trim array, one a row, each under its row's dummy strap."""
    cell, shape = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    ys = []
    for r in range(len(ARRAY_ROWS)):
        uy = y0 + r * ARRAY_PITCH - 0.9
        drawing.place(cell, x, uy, side)
        drawing.via(VIA1, x + 0.39, uy + 0.39, side)
        ys.append(uy + 0.39)
    track = below.y("VSS")
    drawing.rect(METAL2, x + 0.29, track - END, x + 0.49, max(ys) + END, side)
    drawing.via(VIA2, x + 0.39, track, side)
    below.pin("VSS", (x + 0.39) * side)


def decap(drawing, x, y, channel, side):
    """One cap_cmim: bottom plate on VSS at the outer edge, top plate taken out on TopMetal1 to the CDP track."""
    cell, _ = drawing.pcell("cmim", w="8u", l="8u")
    drawing.place(cell, x, y, side)

    # Top plate: TopMetal1 strap, TopVia1 to a Metal5 island, then Via4 and Via3 down to the track
    track = channel.y(mirrored("CDP", side))
    tower = x + 8.6 + 0.8
    drawing.rect(TOPMETAL1, x + 6.5, track - 0.82, tower + 0.82, track + 0.82, side)
    drawing.via(TOPVIA1, tower, track, side, size=0.42)
    drawing.rect(METAL5, tower - 0.35, track - 0.35, tower + 0.35, track + 0.35, side)
    drawing.via(VIA4, tower, track, side)
    drawing.rect(METAL4, tower - 0.2, track - 0.2, tower + 0.2, track + 0.2, side)
    drawing.via(VIA3, tower, track, side)
    channel.pin(mirrored("CDP", side), tower * side)

    # Bottom plate: a column of Via4 onto the VSS spine below the outer ring
    spine = x - 0.3
    count = 0
    while 0.3 + count * 0.6 < 9.0:
        drawing.via(VIA4, spine, y - 0.6 + 0.3 + count * 0.6, side)
        count += 1
    return spine


def build():
    d = Drawing()
    enables = [f"ENP{k}" for k in BITS] + [f"ENN{k}" for k in BITS]
    lines = [f"TP{k}" for k in BITS] + [f"TN{k}" for k in BITS]
    complements = [f"T{k}B" for k in range(5)] + ["TRIM5B", "THB"]

    # Channels and rows, from the bottom
    c0 = Channel(0.0, [["VSS"], enables + lines + complements])
    r1 = Row(c0.top + 0.75, True, c0, None)
    c1 = Channel(r1.edge + 0.8 + 0.34 + 0.5,
                 [["T0B"], ["T1B"], ["T2B"], ["T3B"], ["T4B"], ["THB"], ["TRIM5B"], ["TRIM5"],
                  enables + [f"TRIM{k}" for k in range(5)] + ["TRIMH"]])
    r1.gate_channel = c1
    r2 = Row(c1.top + 0.5 + 1.2 + 0.34, False, None, c1)
    c2 = Channel(r2.edge + 0.25 + 0.5,
                 [["VDD"], [f"X1P{k}" for k in BITS] + [f"X1N{k}" for k in BITS], enables + complements,
                  [], ["TP0", "TN0"], ["TP1", "TN1"], ["TP2", "TN2"], ["TP3", "TN3"], ["TP4", "TN4"],
                  ["TPH", "TNH"], ["VSS"]])
    local = 2  # track of c2 that holds the pieces between the two trim drivers' outputs
    r2.sd_channel = c2

    y3 = c2.top + 0.5 + 0.9
    top_unit = y3 + (len(ARRAY_ROWS) - 1) * ARRAY_PITCH
    # The D pair swaps tracks at the axis, so that each net has the same stubs and neighbours as the other.
    # Stage 2's gates come down from above onto the upper track.
    c3 = Channel(top_unit + 0.64 + 0.5, [["TAIL"], ["VSS"], [], [], [], ["DP", "DN"]])
    D_LOW, D_HIGH = 3, 5
    pair_row = Row(top_unit + 0.3, False, c3, None)
    # The inputs take their gates on a channel of their own just under the pair, each track between VSS
    # shields, and the tail takes SE from above, so that no SE or other signal runs beside either input.
    pair_gate = pair_row.edge - 1.5 - 0.34
    inputs = Channel(pair_gate - 5 * PITCH, [["VSS"], ["INN"], ["VSS"], ["INP"], ["VSS"]])
    tail_gate = Channel(pair_row.edge - 1.0 - 0.34 + PITCH, [["SE"]])
    pair_row.gate_channel = inputs
    channels = [c0, c1, c2, c3, inputs, tail_gate]

    # Trim decode at the centre, TRIM5's and TRIMH's inverters last
    decode = [(f"TRIM{i}", f"T{i}B") for i in range(5)] + [("TRIM5", "TRIM5B"), ("TRIMH", "THB")]
    for i, (bit, out) in enumerate(decode):
        x = (i - 3) * 1.1
        d.device("nmos", 0.6, 0.13, 1, None, r1, ["VSS", out], bit, centre=x)
        d.device("pmos", 1.2, 0.13, 1, None, r2, ["VDD", out], bit, centre=x)
        d.spine(out, x + 0.285, [c0, c1, c2])
        d.label(bit, METAL3, x, c1.y(bit))

    # Trim drivers: NOR of the bit's complement and the side select, then an inverter; x is the NOR's
    # first gate. The half unit's driver stands innermost, so that THB and its select, the other side's, stay
    # short.
    for side in (1, -1):
        d.tie("ptap1", -5.25, r1, "VSS", side)
        d.tie("ntap1", -5.36, r2, "VDD", side)
        for slot, k in enumerate(["H", 0, 1, 2, 3, 4]):
            x = -8.59 - 3.3 * slot
            enable, line, middle = f"ENP{k}", f"TP{k}", f"X1P{k}"
            bit, select = (f"T{k}B", "TRIM5B") if k != "H" else ("THB", "TRIM5")
            d.device("nmos", 0.3, 0.13, 1, None, r1, ["VSS", enable], bit, side, centre=x)
            d.device("nmos", 0.3, 0.13, 1, None, r1, [enable, "VSS"], select, side, centre=x + 1.1)
            d.device("nmos", 0.8, 0.13, 1, None, r1, ["VSS", line], enable, side, centre=x + 2.2)
            d.device("pmos", 1.2, 0.13, 1, None, r2, ["VDD", middle], bit, side, centre=x)
            d.device("pmos", 1.2, 0.13, 1, None, r2, [middle, enable], select, side, centre=x + 1.1)
            d.device("pmos", 1.2, 0.13, 1, None, r2, ["VDD", line], enable, side, {line: local}, centre=x + 2.2)
            d.spine(enable, x + 1.355, [c0, c1, c2], side)
            d.spine(line, x + 2.455, [c0, (c2, local), c2], side)
        d.tie("ptap1", -26.805, r1, "VSS", side)
        d.tie("ntap1", -27.425, r2, "VDD", side)
    d.rect(NWELL, -27.8, r2.edge - 2.0, 27.8, r2.edge + 0.4)

    # Input pair, common centroid with dummies, and the tail at the centre
    dummy = ("nmos", 1.5, 0.25, 1, ["VSS", "VSS"], "VSS")
    plus = ("nmos", 3, 0.25, 2, ["TAIL", "DP", "TAIL"], "INP")
    minus = ("nmos", 3, 0.25, 2, ["TAIL", "DN", "TAIL"], "INN")
    tail = ("nmos", 1, 0.13, 1, ["TAIL", "VSS"], "SE")
    pair_half = (2 * 0.93 + 4 * 1.56 + 0.81 + 6 * 0.4) / 2
    dummy_row = Row(pair_row.edge, False, c3, c2)
    tail_row = Row(pair_row.edge, False, c3, tail_gate)
    pack(d, pair_half, 0.4, pair_row,
         [dummy + ({"row": dummy_row},), plus + ({"tracks": {"DP": D_LOW}},), minus, tail + ({"row": tail_row},),
          minus + ({"tracks": {"DN": D_LOW}},), plus, dummy + ({"row": dummy_row},)], 1)
    d.jog("DP", -0.55, c3, D_HIGH, D_HIGH - 1)
    d.jog("DP", 0.55, c3, D_HIGH - 1, D_LOW)
    d.jog("DN", 0.0, c3, D_LOW, D_HIGH)
    # DP must reach the far plus device, so DN's lower track runs out under DP's stub as well, which gives both
    # D nodes the same length of track
    c3.pin("DN", -pair_half + 2.11, D_LOW)

    # Input tracks. The outer INP stubs run on down to INN's track, and INN's track out under them, so
    # that each input has the same Metal2, Metal3 and crossings as the other.
    low, high = inputs.y("INN"), inputs.y("INP")
    for x in inputs.xs("INP"):
        d.rect(METAL2, x - 0.1, low - END, x + 0.1, high)
        inputs.pin("INN", x)

    # VSS shields, held by the dummies' gate stubs and by a Metal2 line on the axis. That line stands beside
    # the INN stubs as the dummies' stubs stand beside the INP ones, and it stops at Metal2 spacing below
    # the tail's gate pad.
    d.rect(METAL2, -0.1, inputs.y0 - END, 0.1, pair_gate + 0.09)
    dummy_x = pair_half - 0.93 / 2
    for x in (-dummy_x, 0.0, dummy_x):
        for index in (0, 2, 4):
            d.via(VIA2, x, inputs.y0 + PITCH * index)
            inputs.pin("VSS", x, index)
    edge = min(inputs.xs("INP"))
    d.label("INP", METAL3, edge, high)
    d.label("INN", METAL3, edge, low)

    # Trim arrays beside the pair
    for side in (1, -1):
        trim_array(d, -(pair_half + 0.5 + 0.78), y3, c2, c3, side)

    # Stage 2 is drawn like a row of standard cells: the latch and the three inverters of each output chain
    # stand as columns, NMOS in the lower row and PMOS in the upper, with their gates contacted between the
    # rows and each drain pair joined by a Metal1 column. Each inverter's gate is strapped on Metal1 to the
    # column beside it. The D-gated pull-down stands under the latch, so that all of Q's drains lie on one
    # column, and Q and QB cross the axis on two short Metal2 lines.
    Q_X = -1.22
    CHAIN = [(-2.97, 0.8, 0.5, "QI", 1.18), (-3.99, 0.4, 0.8, "QN", 1.0)]  # x, NMOS and PMOS width, gate y
    QD_X, RESET_X = -5.52, -7.0
    y_pull = c3.top + 1.8
    pull_level = y_pull + 0.25
    pull_row = Row(y_pull, False, None, c3)
    n_row = Row(pull_level + 0.3, True, None, None)
    p_row = Row(n_row.edge + 1.47, False, None, None, by_gate=True)
    q_line, latch_gate, qb_line = (n_row.edge + dy for dy in (0.65, 1.0, 1.35))
    VL_LEVEL, CDP_LEVEL, VDD_LEVEL = (p_row.edge + 1.15 + PITCH * k for k in range(3))
    QD_LEVEL = VDD_LEVEL + 0.5
    header_row = Row(VDD_LEVEL + 0.25, True, None, None)
    lower_exits = Channel(pull_level, [["VDD"]])
    upper_exits = Channel(CDP_LEVEL, [["CDP", "CDN"]])
    # The reset switches take SE from above on a spine each, so that no SE track runs along the D nodes
    reset_gates = {side: Channel(y_pull - 1.3, [["SE"]]) for side in (1, -1)}

    c4 = Channel(header_row.edge + 1.0 + 0.75,
                 [["SEB"], ["VDD"], ["QD", "QBD"], [], ["SE"], ["DOUT"], ["QLB"]])
    header_row.gate_channel = c4
    out_row = Row(c4.top + 1.9, False, None, c4)
    # CDP rises outside the keeper and runs above the supplies, away from DOUT and QLB: they swing at every
    # read on the left only, and would pull the two decaps apart
    c5 = Channel(out_row.edge + 0.75, [["XON"], ["DOUT"], ["QLB"], ["VSS"], ["VDD"], ["CDP", "CDN"]])
    out_row.sd_channel = c5
    channels += [lower_exits, upper_exits, c4, c5, *reset_gates.values()]

    for side in (1, -1):
        # Pull-down row. It stands 0.07 um right of Q's column, to keep its gate's Via2 clear of the input
        # pair's D stub on the same track.
        d.device("nmos", 1.2, 0.26, 2, Q_X - 0.72, pull_row, ["VSS", "Q", "VSS"], "DP", side,
                 levels=[pull_level, None, None])
        reset_row = Row(y_pull, False, None, reset_gates[side])
        d.device("pmos", 0.5, 0.13, 1, RESET_X, reset_row, ["VDD", "DP"], "SE", side, levels=[pull_level] * 2)
        d.tie("ntap1", RESET_X - 1.4, pull_row, "VDD", side, level=pull_level)
        d.rect(NWELL, RESET_X - 1.64, y_pull - 1.24, RESET_X + 1.12, y_pull + 0.31, side)

        # Latch. The PMOS fingers are joined above by a poly bar of minimum width, because all poly on the
        # gates loads Q and QB.
        d.device("nmos", 0.3, 0.5, 1, Q_X - 0.15, n_row, ["Q", "VSS"], None, side, levels=[None, pull_level])
        d.device("pmos", 1.8, 0.2, 2, Q_X - 0.73, p_row, ["VLP", "Q", "VLP"], None, side,
                 levels=[VL_LEVEL, None, VL_LEVEL])
        d.rect(METAL1, Q_X - 0.105, y_pull - 0.1, Q_X + 0.105, p_row.edge + 0.1, side)
        d.rect(METAL1, Q_X - 0.105, y_pull - 0.3, Q_X + 0.15, y_pull + 0.1, side)
        d.rect(POLY, Q_X - 0.39, p_row.edge + 0.97, Q_X + 0.39, p_row.edge + 1.1, side)
        d.rect(POLY, Q_X + 0.26, n_row.edge + 0.4, Q_X + 0.39, p_row.edge - 0.1, side)
        d.head(-0.25, latch_gate, Q_X + 0.26, side)
        d.rect(METAL1, -0.355, latch_gate - 0.15, -0.145, latch_gate + 0.15, side)

        # Output chain
        column = Q_X
        for x, n_width, p_width, out, gate_y in CHAIN:
            d.device("nmos", n_width, 0.13, 1, x, n_row, [out, "VSS"], None, side, levels=[None, pull_level])
            d.device("pmos", p_width, 0.13, 1, x, p_row, [out, "VDD"], None, side, levels=[None, VDD_LEVEL])
            d.rect(METAL1, x + 0.045, n_row.edge + n_width - 0.1, x + 0.255, p_row.edge + 0.1, side)
            d.rect(POLY, x + 0.34, n_row.edge + n_width + 0.1, x + 0.47, p_row.edge - 0.1, side)
            y = n_row.edge + gate_y
            d.head(x + 0.75, y, x + 0.34, side)
            d.rect(METAL1, x + 0.62, y - 0.105, column + 0.105, y + 0.105, side)
            column = x + 0.15
        d.device("nmos", 1.0, 0.13, 2, QD_X, n_row, ["VSS", "QD", "VSS"], None, side,
                 levels=[pull_level, None, pull_level])
        d.device("pmos", 1.0, 0.13, 2, QD_X, p_row, ["VDD", "QD", "VDD"], None, side,
                 levels=[VDD_LEVEL, None, VDD_LEVEL])
        d.rect(METAL1, QD_X + 0.555, n_row.edge + 0.4, QD_X + 0.765, p_row.edge + 0.1, side)
        for finger in (QD_X + 0.34, QD_X + 0.85):
            d.rect(POLY, finger, n_row.edge + 0.6, finger + 0.13, p_row.edge - 0.1, side)
        d.rect(POLY, QD_X + 0.34, p_row.edge + 0.6, QD_X + 0.98, p_row.edge + 0.9, side)
        d.head(QD_X + 1.25, n_row.edge + 1.0, QD_X + 0.85, side)
        d.rect(METAL1, QD_X + 1.12, n_row.edge + 0.895, column + 0.105, n_row.edge + 1.105, side)
        d.tie("ntap1", RESET_X, p_row, "VDD", side, level=VDD_LEVEL)

        # Lower gap. The pull-down's inner source joins the latch NMOS source on a Metal1 bar, because their
        # strips are too close for two vias.
        d.riser(Q_X + 0.71, y_pull, pull_level + 0.105 - END, side, via=False)
        d.rect(METAL1, Q_X + 0.605, pull_level - END, Q_X + 0.985, pull_level + 0.105, side)
        d.level(pull_level, QD_X + 0.15, Q_X + 0.88, side)
        d.feed("VSS", -pair_half + 0.78, pull_level, c3, side)
        d.rect(METAL2, RESET_X + 0.66 - END, pull_level - 0.1, RESET_X + 1.17, pull_level + 0.1, side)
        d.feed("DP", RESET_X + 1.07, pull_level, c3, side)
        d.level(pull_level, RESET_X - 1.35, RESET_X + 0.15, side)
        d.via(VIA2, RESET_X - 1.35, pull_level, side)
        lower_exits.pin("VDD", (RESET_X - 1.35) * side)

        # Upper gap, and the header over the latch PMOS. The header's strips stand 0.07 um inside the latch's,
        # and each pair of VLP risers overlaps on Metal1 and shares the latch's Via1.
        d.riser(QD_X + 0.66, p_row.edge + 0.5, QD_LEVEL, side)
        d.feed("QD", QD_X + 0.66, QD_LEVEL, c4, side, cap=END)
        d.level(VL_LEVEL, Q_X - 0.58, Q_X + 0.58, side)
        d.level(CDP_LEVEL, RESET_X - 0.5, Q_X, side)
        d.via(VIA2, RESET_X - 0.5, CDP_LEVEL, side)
        upper_exits.pin(mirrored("CDP", side), (RESET_X - 0.5) * side)
        d.level(VDD_LEVEL, RESET_X + 0.5, CHAIN[0][0] + 0.66, side)
        d.feed("VDD", -3.3, VDD_LEVEL, c4, side)
        d.device("pmos", 2.0, 0.13, 2, Q_X - 0.66, header_row, ["VLP", "CDP", "VLP"], "SEB", side,
                 levels=[None, CDP_LEVEL, None])
        for x in (Q_X - 0.51, Q_X + 0.51):
            d.riser(x, header_row.edge, VL_LEVEL, side, via=False)

    # Q and QB cross the axis, each from its drain column to the other side's latch gate
    d.via(VIA1, Q_X, q_line)
    d.level(q_line, Q_X, 0.25)
    d.rect(METAL1, 0.145, q_line - END, 0.355, latch_gate)
    d.via(VIA1, 0.25, q_line)
    d.via(VIA1, -Q_X, qb_line)
    d.level(qb_line, -0.25, -Q_X)
    d.rect(METAL1, -0.355, latch_gate, -0.145, qb_line + END)
    d.via(VIA1, -0.25, qb_line)

    # Wells of the PMOS rows, tied at the ends of the latch row. The wide part stays away from the ties, so
    # that the buried layer which the DRC deck generates in it never meets the ties' own.
    d.rect(NWELL, RESET_X - 0.24, p_row.edge - 0.31, -RESET_X + 0.24, p_row.edge + 1.41)
    d.rect(NWELL, -2.19, p_row.edge + 1.41, 2.19, header_row.edge)
    d.rect(NWELL, -2.19, header_row.edge - 0.31, 2.19, header_row.edge + 1.31)

    for side in (1, -1):
        # Output row: the driver over QD's riser and the keeper on the left, QBD's dummy loads where the driver
        # stands, the decap charge switches at the ends
        nets = (["VDD", "DOUT", "VDD"], ["XON", "DOUT", "XON"]) if side > 0 else (["VDD"] * 3, ["VSS"] * 3)
        d.device("pmos", 2.0, 0.13, 2, QD_X, out_row, nets[0], "QD", side)
        d.device("nmos", 1.6, 0.13, 2, -3.51, out_row, nets[1], "QD", side)
        d.rect(NWELL, -5.83, p_row.edge + 1.41, -3.82, out_row.edge + 0.31, side)
        d.device("pmos", 0.5, 0.13, 1, -15.07, out_row, ["CDP", "VDD"], "SE", side)
        d.tie("ptap1", -11.15, out_row, "VSS", side)
        d.tie("ntap1", -16.47, out_row, "VDD", side)
        d.rect(NWELL, -16.71, out_row.edge - 1.24, -11.53, out_row.edge + 0.31, side)
        d.rect(PSD, -15.25, out_row.edge - 0.8, -11.66, out_row.edge + 0.3, side)
    for kind, w, ng, x, nets, gate in [("nmos", 1.6, 2, -7.47, ["VSS", "XON", "VSS"], "SE"),
                                       ("nmos", 0.15, 1, -8.7, ["DOUT", "VSS"], "QLB"),
                                       ("nmos", 0.15, 1, -9.97, ["QLB", "VSS"], "DOUT"),
                                       ("pmos", 0.3, 1, -12.65, ["QLB", "VDD"], "DOUT"),
                                       ("pmos", 0.3, 1, -13.86, ["VDD", "DOUT"], "QLB")]:
        d.device(kind, w, 0.13, ng, x, out_row, nets, gate)
    d.spine("DOUT", -10.76, [c4, c5])
    d.spine("QLB", -11.3, [c4, c5])

    for side in (1, -1):
        # Supplies and decap nodes out of the gaps, decaps beside stage 2, and the supply spines at the edge
        d.spine("VDD", -8.85, [lower_exits, c4], side)
        d.spine("SE", -7.1, [reset_gates[side], c4], side)
        d.spine("CDP", -17.0, [upper_exits, c5], side)
        cap_x = -17.9 - 0.8 - 0.8 - 8.6
        cap_y = c5.y("CDP") - 4.0
        vss_x = decap(d, cap_x, cap_y, c5, side)
        d.spine("VSS", vss_x, [c0, c2, c3, c5], side, high=cap_y + 8.5)
        d.spine("VDD", vss_x - 0.6, [c2, c4, c5], side)

    # Sense enable to both ends, and the remaining ports
    d.spine("SE", 0.0, [tail_gate, c4])
    d.tracks(channels)
    d.label("SE", METAL3, 0.0, c4.y("SE"))
    d.label("SEB", METAL3, 0.0, c4.y("SEB"))
    d.label("DOUT", METAL3, min(c5.xs("DOUT")), c5.y("DOUT"))
    d.label("VDD", METAL3, 0.0, c4.y("VDD"))
    d.label("VSS", METAL3, 0.0, c0.y("VSS"))
    return d


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 1000)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args(argv)

    drawing = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    drawing.layout.write(args.gds)
    if args.png:
        picture(args.gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
