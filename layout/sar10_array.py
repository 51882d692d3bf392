#!/usr/bin/env python3
"""Draw sar10_caparray, the binary and trim arrays as one common-centroid unit array in a dummy ring."""

import argparse
import math
import os
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = 25

# Unit cell, in um, with device A (bit side) at x 0..2 and device B (top side) at x B_X..B_X+2.
# A's upper plate (TopMetal1) is the private midpoint: a strap carries it over a TopVia1 onto a finger
# of B's lower plate. B's upper plate gets a TopVia2 to the top-plate column line on TopMetal2. A's
# lower plate wraps the finger, so the midpoint's fringe lands on the unit's own bit, not on the
# substrate, where it would only add to C(top).
SIDE = 2.0
B_X = 5.43
A_PLATE = (-0.6, -0.6, 2.6, 2.6)
B_PLATE = (B_X - 0.6, -0.6, B_X + 2.6, 2.6)
B_FINGER = (2.9, 0.69, B_PLATE[0], 1.31)
A_WINGS = ((A_PLATE[2], A_PLATE[1], B_PLATE[0] - 0.3, B_FINGER[1] - 0.3),
           (A_PLATE[2], B_FINGER[3] + 0.3, B_PLATE[0] - 0.3, A_PLATE[3]))
STRAP = (0.18, 0.18, 3.84, 1.82)
MID_VIA = (3.0, 0.79, 3.42, 1.21)
PAD = (5.48, 0.05, 7.38, 1.95)
TOP_VIA = (5.98, 0.55, 6.88, 1.45)

# Pairs of columns face each other B to B (mirrored about AXIS); A plates of neighbouring pairs
# face each other over a bit-line channel. The B-to-B gap leaves room for the Cu/2 trim's jumper.
# The channel is 6 um wide so that its tracks lie 6 um from the top-plate lines: at 2 to 4 um the
# extracted coupling to the low bits gave 0.3 to 0.5 LSB of DNL.
AXIS = B_PLATE[2] + 1.15
CHANNEL_GAP = 6.0
PAIR = 2 * (AXIS - A_PLATE[0]) + CHANNEL_GAP
ROW = 4.0

# Bit-line channel under each A-to-A band: tracks on Metal2 under a vssa shield on Metal4. Each unit
# drops from its own A plate, beside its MIM, through a Metal4 landing to a Metal3 jog that runs
# under the shield to its track. In extraction the outermost wire of a channel still picks up the
# fringe of the neighbouring midpoints, so the two outer tracks are vssa guards.
TRACKS = 16
TRACK_PITCH = 0.41
SHIELD_HALF = (TRACKS - 1) / 2 * TRACK_PITCH + 0.3
LANDING = (2.05, 2.43)
JOG_Y = {False: 1.5, True: 0.5}
BUS_PITCH = 1.5
RING_GAP = 1.0
RING_WIDTH = 2.0
HEADER_WIDTH = 3.0

TRIM_NET = "t0_m2"

# Shields between the midpoints of neighbouring units. Top-plate Metal5 strips run in the gaps between
# rows under the B plates and down the axis of each column pair, tied in every row by a TopVia1 to B's
# top pad, which is widened into a bar towards the axis. A vssa TopMetal1 strip runs down the middle of
# each channel, between the A straps of neighbouring pairs. The straps of one column still face each
# other across the row gap, which is too narrow for a TopMetal1 shield.
GAP_MIDDLE = (A_PLATE[3] + A_PLATE[1] + ROW) / 2
ROW_STRIP = (B_PLATE[0] - 0.2, GAP_MIDDLE - 0.1, AXIS, GAP_MIDDLE + 0.1)
AXIS_STRIP = (AXIS - 0.2, A_PLATE[1] - 0.4, AXIS + 0.2, A_PLATE[3] + 0.4)
TRIM_AXIS_STRIP = (AXIS + 0.02, A_PLATE[1] - 0.4, AXIS + 0.22, A_PLATE[3] + 0.4)
PAD_BAR = (PAD[0], PAD[1], AXIS + 0.16, PAD[3])
AXIS_VIA = (AXIS - 0.68, 0.79, AXIS - 0.26, 1.21)
AXIS_LANDING = (AXIS - 0.78, 0.69, AXIS - 0.16, 1.31)
CHANNEL_STRIP_HALF = 0.82


def nets_of(bits, trims):
    return [f"b{bit}" for bit in reversed(range(bits))] + ["bd"] + [f"t{bit}" for bit in reversed(range(trims))]


def deal(slots, groups):
    """Hand out slots in order so that every prefix holds each group in proportion to its count."""
    total = sum(count for _, count in groups)
    taken = {name: 0 for name, _ in groups}
    out = []
    for index in range(slots):
        name = max(groups, key=lambda group: (group[1] * (index + 1) / total - taken[group[0]], group[1]))[0]
        taken[name] += 1
        out.append(name)
    assert all(taken[name] == count for name, count in groups)
    return out


def placement(bits, trims):
    """{(row, column): net} over the active grid, point-symmetric but for b0 and bd."""
    cells = 2 ** bits + (2 ** (trims - 1) + 1 if trims else 0)
    side = math.isqrt(cells)
    assert side * side == cells, f"{cells} cells make no square"
    centre = (side - 1) / 2

    def key(cell):
        row, column = cell[0] - centre, cell[1] - centre
        return max(abs(row), abs(column)), row * row + column * column, math.atan2(row, column)

    pairs = []
    for cell in sorted(((row, column) for row in range(side) for column in range(side)), key=key):
        mirror = (side - 1 - cell[0], side - 1 - cell[1])
        if cell <= mirror:
            pairs.append((cell, mirror))
    placed = {}
    inner_groups = {"b3": 4, "b2": 2, "b1": 1, "b0": 1}
    outer_groups = {f"b{bit}": 2 ** (bit - 1) for bit in range(4, bits)}
    if trims:
        # t1 alone takes the centre and the two cells of the Cu/2 trim sit above and below it, where
        # the node between them stays short. These three differ from a unit in what they show their
        # neighbours, so the cells around them hold t2, t3, b1 and the b0-bd pair.
        middle = side // 2
        placed[(middle, middle)] = "t1"
        placed[(middle - 1, middle)] = placed[(middle + 1, middle)] = "t0"
        around = [pair for pair in pairs if pair[0] not in placed and
                  abs(pair[0][1] - middle) + max(abs(pair[0][0] - middle) - 1, 0) == 1]
        for (first, second), net in zip(around, ["b0", "t2", "t3", "b1"]):
            placed[first], placed[second] = net, "bd" if net == "b0" else net
        del inner_groups["b0"], inner_groups["b1"]

        # A unit in the top or bottom row faces the dummies' midpoints, which are held at vssa where
        # others face a live midpoint, so it comes out a little smaller. The larger trims take these
        # rows from the corners in. The four pairs left over near the middle take b9, b8, b9 and b7,
        # which keeps the loss in proportion on every code transition but b7's.
        edge = sorted((pair for pair in pairs if pair[0][0] == 0), key=lambda pair: -abs(pair[0][1] - middle))
        trim_groups = [("t6", 16), ("t5", 8), ("t4", 4), ("t3", 1)]
        nets = deal(sum(count for _, count in trim_groups), trim_groups) + ["b9", "b8", "b9", "b7"]
        for (first, second), net in zip(edge, nets):
            placed[first] = placed[second] = net
        for net in nets[-4:]:
            outer_groups[net] -= 1
    pairs = [pair for pair in pairs if pair[0] not in placed and pair[1] not in placed]

    inner = deal(sum(inner_groups.values()), list(inner_groups.items()))
    outer = deal(len(pairs) - len(inner), sorted(outer_groups.items(), key=lambda group: -group[1]))
    for (first, second), net in zip(pairs, inner + outer):
        placed[first] = net
        placed[second] = "bd" if net == "b0" else net
    assert len(placed) == cells
    return side, placed


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.unit = self._unit()

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, name, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.layer(name)).insert(db.DBox(left, bottom, right, top))

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name, TEXT)).insert(db.DText(text, x, y))

    def _unit(self):
        unit = self.layout.create_cell("sar10_unit")
        cmim = self.layout.create_cell("cmim", "SG13_dev", {"w": f"{SIDE:g}u", "l": f"{SIDE:g}u"})
        for x in (0, B_X):
            unit.insert(db.DCellInstArray(cmim.cell_index(), db.DTrans(x, 0)))
        for box in (B_FINGER, *A_WINGS):
            self.box("Metal5", *box, cell=unit)
        self.box("TopMetal1", *STRAP, cell=unit)
        self.box("TopVia1", *MID_VIA, cell=unit)
        self.box("TopMetal1", *PAD, cell=unit)
        return unit


class Array:
    def __init__(self, name, bits, trims):
        self.side, self.cells = placement(bits, trims)
        self.nets = nets_of(bits, trims)
        self.columns = self.rows = self.side + 2
        self.draw = Drawing(name)
        self.channels = {}

    def axis(self, column):
        return (column // 2) * PAIR + AXIS

    def mirrored(self, column):
        return column % 2 == 1

    def to_global(self, column, row, box):
        left, bottom, right, top = box
        y = row * ROW
        if self.mirrored(column):
            x = self.axis(column) + AXIS
            return (x - right, y + bottom, x - left, y + top)
        x = self.axis(column) - AXIS
        return (x + left, y + bottom, x + right, y + top)

    def cell_box(self, name, column, row, box):
        self.draw.box(name, *self.to_global(column, row, box))

    def channel_of(self, column):
        """Index of the channel under this column's A plate, or None at the array's edge."""
        index = (column - 1) // 2
        return index if 0 <= index and 2 * index + 2 < self.columns else None

    def channel_x(self, index):
        return self.axis(2 * index + 1) + AXIS - A_PLATE[0] + CHANNEL_GAP / 2

    def track_x(self, index, net):
        tracks = self.channels[index]
        position = 1 + (TRACKS - 2 - len(tracks)) // 2 + tracks.index(net)
        return self.channel_x(index) + (position - (TRACKS - 1) / 2) * TRACK_PITCH

    def net_at(self, column, row):
        if 1 <= column <= self.side and 1 <= row <= self.side:
            return self.cells[(row - 1, column - 1)]
        return None

    def plan_channels(self):
        order = self.nets + [TRIM_NET]
        for column in range(self.columns):
            index = self.channel_of(column)
            for row in range(self.rows):
                net = self.net_at(column, row)
                if net is None or index is None:
                    continue
                used = self.channels.setdefault(index, set())
                used.add(TRIM_NET if self.is_trim_top(column, row) else net)
                if self.is_trim_bottom(column, row):
                    used.add(TRIM_NET)
        self.channels = {index: sorted(used, key=order.index) for index, used in self.channels.items()}
        worst = max(len(used) for used in self.channels.values())
        assert worst <= TRACKS - 2, f"a channel needs {worst} tracks"

    def is_trim_bottom(self, column, row):
        return self.net_at(column, row) == "t0" and self.net_at(column, row + 2) == "t0"

    def is_trim_top(self, column, row):
        return self.net_at(column, row) == "t0" and self.net_at(column, row - 2) == "t0"

    def draw_cells(self):
        reach = {}
        for column in range(self.columns):
            for row in range(self.rows):
                x, y, _, _ = self.to_global(column, row, (0, 0, 0, 0))
                trans = db.DTrans(db.DTrans.M90 if self.mirrored(column) else db.DTrans.R0, x, y)
                self.draw.top.insert(db.DCellInstArray(self.draw.unit.cell_index(), trans))
                net = self.net_at(column, row)
                if net is None:
                    self.draw_dummy(column, row)
                    continue
                stub_net = TRIM_NET if self.is_trim_top(column, row) else net
                self.draw_stub(column, row, stub_net, reach)
                if self.is_trim_bottom(column, row):
                    self.draw_trim_jumper(column, row, reach)
                else:
                    self.cell_box("TopVia2", column, row, TOP_VIA)
                self.draw_shields(column, row)
        return reach

    def draw_shields(self, column, row):
        """Top-plate strips above and below this cell's B plate and along the pair's axis."""
        height = ROW_STRIP[3] - ROW_STRIP[1]
        for bottom in (ROW_STRIP[1] - ROW, ROW_STRIP[1]):
            self.cell_box("Metal5", column, row, (ROW_STRIP[0], bottom, ROW_STRIP[2], bottom + height))

        # The Cu/2 trim's island sits on the axis, so in its row the strip moves over to the partner's
        # side and neither cell gets a bar or a via.
        partner = column ^ 1
        if self.is_trim_bottom(column, row):
            self.cell_box("Metal5", column, row, TRIM_AXIS_STRIP)
            return
        if self.is_trim_bottom(partner, row):
            return
        self.cell_box("Metal5", column, row, AXIS_STRIP)
        self.cell_box("TopMetal1", column, row, PAD_BAR)
        self.cell_box("TopVia1", column, row, AXIS_VIA)
        self.cell_box("Metal5", column, row, AXIS_LANDING)

    def draw_stub(self, column, row, net, reach):
        y = JOG_Y[self.mirrored(column)]
        landing = (LANDING[0], y - 0.19, LANDING[1], y + 0.19)
        self.cell_box("Metal4", column, row, landing)
        centre = (LANDING[0] + LANDING[1]) / 2
        for via in ("Via4", "Via3"):
            self.cell_box(via, column, row, (centre - 0.095, y - 0.095, centre + 0.095, y + 0.095))
        self.jog(column, row, centre, y, net, reach)

    def jog(self, column, row, x, y, net, reach):
        """Metal3 from a via at local (x, y) to the net's track, and a Via2 down to it."""
        index = self.channel_of(column)
        left, bottom, right, top = self.to_global(column, row, (x, y, x, y))
        track = self.track_x(index, net)
        self.draw.box("Metal3", min(left, track) - 0.145, bottom - 0.1, max(right, track) + 0.145, top + 0.1)
        self.draw.box("Via2", track - 0.095, bottom - 0.095, track + 0.095, bottom + 0.095)
        low, high = reach.get((index, net), (bottom, bottom))
        reach[(index, net)] = (min(low, bottom), max(high, bottom))

    def draw_trim_jumper(self, column, row, reach):
        """The Cu/2 trim's middle node: from this cell's B upper plate, over an island in the B-to-B gap,
        to its own track and up to the A plate of the trim's other cell, two rows up."""
        self.cell_box("TopMetal1", column, row, (PAD[2], STRAP[1], 9.27, STRAP[3]))
        self.cell_box("TopVia1", column, row, (8.43, 0.79, 8.85, 1.21))
        self.cell_box("Metal5", column, row, (8.33, 0.69, 8.95, 1.31))
        self.cell_box("Metal4", column, row, (8.45, 0.81, 8.83, 1.19))
        for via in ("Via4", "Via3"):
            self.cell_box(via, column, row, (8.545, 0.905, 8.735, 1.095))
        self.jog(column, row, 8.64, 1.0, TRIM_NET, reach)

    def draw_dummy(self, column, row):
        """Every plate and midpoint of a ring cell is tied to vssa, so LVS drops both devices as shorted."""
        self.cell_box("Metal5", column, row, (A_WINGS[0][2], A_PLATE[1], B_PLATE[0], A_WINGS[0][3]))
        self.cell_box("TopMetal1", column, row, (STRAP[2], STRAP[1], PAD[0], STRAP[3]))
        outward = []
        if row == 0:
            outward.append((0.4, A_PLATE[1] - RING_GAP, 1.6, A_PLATE[1]))
        if row == self.rows - 1:
            outward.append((0.4, A_PLATE[3], 1.6, A_PLATE[3] + RING_GAP))
        if column in (0, self.columns - 1):
            reach = A_PLATE[0] - RING_GAP
            facing_out = (column == 0) != self.mirrored(column)
            outward.append((reach, 0.4, A_PLATE[0], 1.6) if facing_out else
                           (B_PLATE[2], 0.4, B_PLATE[2] + RING_GAP, 1.6))
        for box in outward:
            self.cell_box("Metal5", column, row, box)

    def extent(self):
        left = self.to_global(0, 0, A_PLATE)[0]
        last = self.columns - 1
        edge = B_PLATE if not self.mirrored(last) else A_PLATE
        right = self.to_global(last, 0, edge)[2]
        return left, A_PLATE[1], right, (self.rows - 1) * ROW + A_PLATE[3]

    def draw_ring(self):
        left, bottom, right, top = self.extent()
        outer = (left - RING_GAP - RING_WIDTH, bottom - RING_GAP - RING_WIDTH,
                 right + RING_GAP + RING_WIDTH, top + RING_GAP + RING_WIDTH)
        ring = db.DBox(*outer)
        hole = db.DBox(left - RING_GAP, bottom - RING_GAP, right + RING_GAP, top + RING_GAP)
        region = db.Region(ring.to_itype(self.draw.layout.dbu)) - db.Region(hole.to_itype(self.draw.layout.dbu))
        self.draw.top.shapes(self.draw.layer("Metal5")).insert(region)
        self.draw.label("Metal5", "vssa", outer[0] + RING_WIDTH / 2, (outer[1] + outer[3]) / 2)
        return outer

    def draw_top_lines(self, outer):
        header = outer[3] + RING_GAP
        spans = []
        for pair in range((self.columns + 1) // 2):
            if not any(self.net_at(column, 1) for column in (2 * pair, 2 * pair + 1)):
                continue
            axis = pair * PAIR + AXIS
            half = AXIS - PAD[0]
            # The lines stop short of the bottom ring row, to keep them away from the bit buses below.
            self.draw.box("TopMetal2", axis - half, ROW + A_PLATE[1], axis + half, header + HEADER_WIDTH)
            spans += [axis - half, axis + half]
        self.draw.box("TopMetal2", min(spans), header, max(spans), header + HEADER_WIDTH)
        self.draw.label("TopMetal2", "top", (min(spans) + max(spans)) / 2, header + HEADER_WIDTH / 2)

    def draw_bit_lines(self, outer, reach):
        first = outer[1] - RING_GAP
        buses = {net: first - index * BUS_PITCH for index, net in enumerate(self.nets)}
        xs = [self.track_x(index, net) for index, tracks in self.channels.items() for net in tracks]
        left, right = outer[0], max(xs) + 0.5
        for net, y in buses.items():
            self.draw.box("Metal3", left, y - 0.15, right, y + 0.15)
            self.draw.label("Metal3", net, left + 0.3, y)
        for (index, net), (low, high) in sorted(reach.items()):
            x = self.track_x(index, net)
            bottom = buses[net] - 0.15 if net in buses else low - 0.15
            self.draw.box("Metal2", x - 0.1, bottom, x + 0.1, high + 0.15)
            if net in buses:
                self.draw.box("Via2", x - 0.095, buses[net] - 0.095, x + 0.095, buses[net] + 0.095)

        # Each shield runs from the top ring row down onto the vssa ring, where Via4s tie it, and
        # the guards join it there. The TopMetal1 strip above it drops onto the ring through a TopVia1.
        top = self.extent()[3]
        for index in self.channels:
            centre = self.channel_x(index)
            self.draw.box("Metal4", centre - SHIELD_HALF, outer[1], centre + SHIELD_HALF, top)
            for step in range(-2, 3):
                x = centre + step * 0.8
                self.draw.box("Via4", x - 0.095, outer[1] + 0.905, x + 0.095, outer[1] + 1.095)
            self.draw.box("TopMetal1", centre - CHANNEL_STRIP_HALF, outer[1] + 0.2, centre + CHANNEL_STRIP_HALF, top)
            self.draw.box("TopVia1", centre - 0.21, outer[1] + 0.79, centre + 0.21, outer[1] + 1.21)
            for side in (-1, 1):
                x = centre + side * (TRACKS - 1) / 2 * TRACK_PITCH
                self.draw.box("Metal2", x - 0.1, outer[1] + 0.2, x + 0.1, top)
                self.draw.box("Metal3", x - 0.2, outer[1] + 0.2, x + 0.2, outer[1] + 0.6)
                for via in ("Via2", "Via3"):
                    self.draw.box(via, x - 0.095, outer[1] + 0.305, x + 0.095, outer[1] + 0.495)

    def build(self):
        self.plan_channels()
        reach = self.draw_cells()
        outer = self.draw_ring()
        self.draw_top_lines(outer)
        self.draw_bit_lines(outer, reach)
        return self.draw.layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--patch", type=int, choices=(64, 256),
                        help="draw a patch of this many units (binary bits only) to time the checks")
    args = parser.parse_args(argv)

    if args.patch:
        name, bits, trims = f"sar10_patch{args.patch}", int(math.log2(args.patch)), 0
    else:
        name, bits, trims = "sar10_caparray", 10, 7
    layout = Array(name, bits, trims).build()
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    layout.write(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
