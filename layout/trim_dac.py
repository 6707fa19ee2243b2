import math
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "met2_label": (69, 5),
}

# UNIT ARRAY
W_UNIT, L_UNIT = 1.4, 16.8
PITCH = 2.0           # unit column pitch
ROWS, COLUMNS = 8, 42
DRAIN = 0.35          # drain diffusion beyond the gate
SOURCE = 1.1          # shared source of a pair, with a butted substrate tap 0.3 um from each gate
PAIR = 2 * (DRAIN + L_UNIT) + SOURCE
CHANNEL = 6.0         # bit tracks between pairs
TRACK = 0.5
# Wide devices carry about 23% more current per um than the units, so the diode
# (250 units) and the fixed group (128 units) are narrower than their unit count.
DIODE_W, FIXED_W = 28.35, 17.7    # a diode device in every row, a fixed one in every row of units
GAP = 0.6

# Units per group: the bits, the Vsw sink and the half-LSB unit
COUNTS = {"t7": 128, "t6": 64, "t5": 32, "t4": 16, "t3": 8, "t2": 4, "t1": 2, "t0": 1, "th": 1, "tw": 80}
ARRAY_NETS = ["t7", "t6", "t5", "t4", "t3", "t2", "t1", "t0", "th", "tw", "tf"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("trim_dac")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def spread(start, end, size, pitch):
    """Centres of as many cuts of size as fit between start and end."""
    count = max(1, int((end - start - size) / pitch + 1e-9) + 1)
    first = (start + end) / 2 - (count - 1) * pitch / 2
    return [first + n * pitch for n in range(count)]


def via1(x, y):
    square("via1", x, y, 0.15)
    box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(x, y):
    square("via2", x, y, 0.2)
    box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(net, x, y):
    top.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.DText(net, snap(x), snap(y)))


class Channel:
    """Horizontal met2 tracks, one a net, each drawn over the span of what lands on it."""

    def __init__(self, nets, bottom):
        self.y = {net: bottom + 0.4 + TRACK * n for n, net in enumerate(nets)}
        self.top = bottom + 0.3 + TRACK * len(nets)
        self.reach = {}

    def land(self, net, x, via=via1):
        y = self.y[net]
        via(x, y)
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))
        return y

    def draw(self):
        for net, (low, high) in self.reach.items():
            box("met2", low - 0.3, self.y[net] - 0.15, high + 0.3, self.y[net] + 0.15)


def stub(x, y_from, y_to):
    box("met1", x - 0.13, y_from, x + 0.13, y_to)


# THE CONTACT ROWS OF A STRIP
def contact_row(x1, x2, y, mcons=True):
    """Licons across a strip at height y, their li1, and mcons where asked."""
    for x in spread(x1 + 0.06, x2 - 0.06, 0.17, 0.34):
        square("licon", x, y, 0.17)
    box("li", x1 - 0.02, y - 0.085, x2 + 0.02, y + 0.085)
    if mcons:
        for x in spread(x1 + 0.06, x2 - 0.06, 0.17, 0.36):
            square("mcon", x, y, 0.17)


# ARRAY PLACEMENT
def placement():
    """Common centroid: every group takes mirror pairs about the array centre, dealt out by radius."""
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    half = [(r, c) for r in range(ROWS // 2) for c in range(COLUMNS)]
    radius = lambda rc: math.hypot((rc[1] - centre[0]) * PITCH, (rc[0] - centre[1]) * (PAIR + CHANNEL) / 2)
    half.sort(key=lambda rc: (round(radius(rc), 3), rc))
    mirror = lambda rc: (ROWS - 1 - rc[0], COLUMNS - 1 - rc[1])

    # bit 0 and the half-LSB unit share the centre pair
    place = {half[0]: "t0", mirror(half[0]): "th"}
    pairs = {net: count // 2 for net, count in COUNTS.items() if count > 1}
    dealt = dict.fromkeys(pairs, 0)
    total = sum(pairs.values())
    for n, rc in enumerate(half[1:]):
        net = max(pairs, key=lambda k: (pairs[k] * (n + 1) / total - dealt[k], pairs[k]))
        dealt[net] += 1
        place[rc] = place[mirror(rc)] = net
    return place


def build(path):
    # PERIPHERY ROW, bottom channel below it and gate channel above it
    bottom_nets = ["vss", "vdd", "gu", "tf", "th", "tw", "t7", "t6", "t5", "t4", "t3", "t2", "t1", "t0",
                   "cp", "cn", "inj_p", "inj_n", "isw", "ixp", "vcas", "vcd", "calb",
                   "b7_b", "b6_b", "b5_b", "b4_b", "b3_b", "b2_b", "b1_b", "b0_b"]
    gate_nets = ["vdd", "ixp", "vcas", "vcd", "cal", "calb", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0",
                 "b7_b", "b6_b", "b5_b", "b4_b", "b3_b", "b2_b", "b1_b", "b0_b"]
    lower = Channel(bottom_nets, 4.0)
    row_y = lower.top + 1.2
    upper = Channel(gate_nets, row_y + 11.6)

    devices = [("tap", "vss")]
    devices.append(("n", "Msf", 8, 0.15, 4, "tf", "vdd", "cn"))
    for bit, width in zip(range(7, -1, -1), (32, 16, 8, 4, 2, 1, 0.5, 0.42)):
        fingers = max(1, int(width / 8))
        devices.append(("n", f"Ms{bit}p", width / fingers, 0.15, fingers, f"t{bit}", f"b{bit}_b", "cp"))
        devices.append(("n", f"Ms{bit}n", width / fingers, 0.15, fingers, f"t{bit}", f"b{bit}", "cn"))
        devices.append(("n", f"Mi{bit}n", 0.42, 0.15, 1, "vss", f"b{bit}", f"b{bit}_b"))
        devices.append(("tap", "vss"))
    devices += [("n", "Mshp", 0.42, 0.15, 1, "th", "cal", "cp"),
                ("n", "Mshd", 0.42, 0.15, 1, "th", "calb", "vdd"),
                ("n", "Mhin", 0.42, 0.15, 1, "vss", "cal", "calb"),
                ("tap", "vss"),
                ("n", "Mcp", 10, 0.15, 4, "cp", "vcas", "inj_p"),
                ("n", "Mcn", 10, 0.15, 4, "cn", "vcas", "inj_n"),
                ("n", "Mcw", 5, 0.15, 2, "tw", "vcas", "isw"),
                ("n", "Mcd", 1.2, 0.15, 1, "vss", "vcd", "vcd"),
                ("tap", "vss"),
                ("ntap", "vdd")]
    devices += [("p", f"Mi{bit}p", 0.84, 0.15, 1, "vdd", f"b{bit}", f"b{bit}_b") for bit in range(7, -1, -1)]
    devices += [("p", "Mhip", 0.84, 0.15, 1, "vdd", "cal", "calb"),
                ("ntap", "vdd"),
                ("p", "Mref", 8, 2, 1, "vdd", "ixp", "ixp"),
                ("p", "Mcopy", 8, 2, 3, "vdd", "ixp", "gu"),
                ("p", "Mcb", 4, 2, 1, "vdd", "ixp", "vcas"),
                ("ntap", "vdd")]

    x = 2.0
    well = []
    for device in devices:
        if device[0] in ("tap", "ntap"):
            kind, net = device
            box("tap", x, row_y, x + 0.41, row_y + 10)
            box("psdm" if kind == "tap" else "nsdm", x - 0.125, row_y - 0.125, x + 0.535, row_y + 10.125)
            for y in spread(row_y + 0.06, row_y + 9.94, 0.17, 0.34):
                square("licon", x + 0.205, y, 0.17)
            box("li", x + 0.12, row_y - 0.02, x + 0.29, row_y + 10.02)
            for y in spread(row_y + 0.06, row_y + 9.94, 0.17, 0.36):
                square("mcon", x + 0.205, y, 0.17)
            stub(x + 0.205, lower.land(net, x + 0.205) - 0.16, row_y + 10.03)
            if kind == "ntap":
                well.append(x)
            x += 1.5
            continue
        kind, _, width, length, fingers, source, gate, drain = device
        x = transistor(kind, x, row_y, width, length, fingers, source, gate, drain, lower, upper) + 1.2
    box("nwell", well[0] - 0.4, row_y - 0.4, well[-1] + 0.81, row_y + 10.4)
    periphery_right = x

    # RESISTOR below the bottom channel, for the cascode bias
    resistor(periphery_right + 6, 1.6, 70, lower)

    # UNIT ARRAY above the gate channel
    y0 = upper.top + 2.0
    place = placement()
    x_unit = DIODE_W + GAP + FIXED_W + GAP + PITCH
    pairs = (ROWS + 2) // 2
    channels = [Channel(ARRAY_NETS, y0 + (k + 1) * PAIR + k * CHANNEL) for k in range(pairs - 1)]
    x_right = x_unit + COLUMNS * PITCH + W_UNIT
    x_tap = x_right + 0.8
    x_bus = {net: x_tap + 2.2 + 0.8 * n for n, net in enumerate(ARRAY_NETS)}
    x_vss = x_bus["tf"] + 1.6

    for k in range(pairs):
        bottom = y0 + k * (PAIR + CHANNEL)
        top_edge = bottom + PAIR
        middle = bottom + DRAIN + L_UNIT + SOURCE / 2
        below = channels[k - 1] if k > 0 else None
        above = channels[k] if k < pairs - 1 else None

        # gates: one poly row each, contacted at the left end into the gu spine
        for y1 in (bottom + DRAIN, middle + SOURCE / 2):
            box("poly", -0.8, y1, x_right + 0.3, y1 + L_UNIT)
            for y in spread(y1 + 0.1, y1 + L_UNIT - 0.1, 0.17, 0.34):
                square("licon", -0.565, y, 0.17)
            box("npc", -0.75, y1 + 0.05, -0.38, y1 + L_UNIT - 0.05)
            box("li", -0.65, y1 + 0.04, -0.48, y1 + L_UNIT - 0.04)
            for y in spread(y1 + 0.1, y1 + L_UNIT - 0.1, 0.17, 0.36):
                square("mcon", -0.565, y, 0.17)

        # sources: n+ on either side of a butted p+ tap, one li1 and met1 rail along the pair
        tap_low, tap_high = middle - 0.205, middle + 0.205
        box("li", -0.02, middle - 0.46, x_right + 0.02, middle + 0.46)
        box("met1", 0.03, middle - 0.145, x_vss + 0.3, middle + 0.145)
        box("psdm", -0.3, tap_low, x_tap, tap_high)
        box("nsdm", -0.125, bottom - 0.125, x_right + 0.125, tap_low)
        box("nsdm", -0.125, tap_high, x_right + 0.125, top_edge + 0.125)

        strips = [(0.0, DIODE_W, "gu"), (DIODE_W + GAP, FIXED_W, "tf")]
        strips += [(x_unit + c * PITCH, W_UNIT, None) for c in range(-1, COLUMNS + 1)]
        for n, (x1, width, net) in enumerate(strips):
            x2 = x1 + width
            box("diff", x1, bottom, x2, tap_low)
            box("tap", x1, tap_low, x2, tap_high)
            box("diff", x1, tap_high, x2, top_edge)
            contact_row(x1, x2, middle - 0.375, mcons=False)
            contact_row(x1, x2, middle)
            contact_row(x1, x2, middle + 0.375, mcons=False)
            for row, (y_drain, channel, facing_up) in enumerate(
                    ((bottom + 0.145, below, False), (top_edge - 0.145, above, True))):
                physical = 2 * k + row
                real = 1 <= physical <= ROWS
                column = n - 3
                if net == "gu":
                    contact_row(x1, x2, y_drain)
                    box("met1", -0.71, y_drain - 0.145, x2 - 0.03, y_drain + 0.145)
                    continue
                if net == "tf" and real:
                    contact_row(x1, x2, y_drain)
                    box("met1", x1 + 0.03, y_drain - 0.145, x2 - 0.03, y_drain + 0.145)
                    unit_net = "tf"
                elif net is None and real and 0 <= column < COLUMNS:
                    unit_net = place.get((physical - 1, column), "dummy")
                    contact_row(x1, x2, y_drain, mcons=False)
                else:
                    unit_net = "dummy"
                    contact_row(x1, x2, y_drain, mcons=False)
                if unit_net == "dummy":
                    # drain shorted to source over the gate
                    box("li", x1 + 0.6, min(y_drain, middle), x1 + 0.8, max(y_drain, middle))
                    continue
                x_stub = x1 + (0.3 if facing_up else 1.1)
                if unit_net != "tf":
                    square("mcon", x_stub, y_drain, 0.17)
                y_track = channel.land(unit_net, x_stub)
                if facing_up:
                    stub(x_stub, y_drain - 0.145, y_track + 0.16)
                else:
                    stub(x_stub, y_track - 0.16, y_drain + 0.145)
        square("mcon", x_tap + 0.205, middle, 0.17)

    # substrate taps: a column at the right end, a strip in every channel and one outside each dummy row
    y_top = y0 + pairs * PAIR + (pairs - 1) * CHANNEL
    for y in [y0 - 1.2] + [channel.y["t7"] + 2.4 for channel in channels] + [y_top + 0.79]:
        substrate_strip(0.0, y, x_tap, y + 0.41)
        box("li", x_tap - 0.1, y + 0.12, x_tap + 0.29, y + 0.29)
    substrate_strip(x_tap, y0 - 1.2, x_tap + 0.41, y_top + 1.2)

    # gu spine on the left, vss spine on the right
    box("met1", -0.71, y0, -0.42, y_top)
    box("met1", x_vss - 0.3, y0 + DRAIN + L_UNIT, x_vss + 0.3, y_top - DRAIN - L_UNIT)
    drop("gu", -0.565, y0 + 0.2, lower)
    drop("vss", x_vss, y0 + DRAIN + L_UNIT + SOURCE / 2, lower)

    # one met3 bus a net from the channels down to the switches
    for net, x in x_bus.items():
        ys = [channel.land(net, x, via2) for channel in channels if net in channel.reach]
        box("met3", x - 0.2, lower.land(net, x, via2), x + 0.2, max(ys) + 0.2)
    for channel in channels:
        channel.draw()

    # links between the gate channel and the bottom channel
    for n, net in enumerate(["vdd", "ixp", "vcas", "vcd", "calb"] + [f"b{bit}_b" for bit in range(8)]):
        x = -1.6 - 0.8 * n
        box("met3", x - 0.2, lower.land(net, x, via2), x + 0.2, upper.land(net, x, via2))

    # PORTS
    for net in ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "cal"]:
        label(net, upper.reach[net][0], upper.y[net])
    for net in ["vdd", "vss", "inj_p", "inj_n", "isw", "ixp"]:
        label(net, lower.reach[net][0], lower.y[net])
    lower.draw()
    upper.draw()
    layout.write(path)


def substrate_strip(x1, y1, x2, y2):
    """p+ tap with licons and li1 along its length."""
    box("tap", x1, y1, x2, y2)
    box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = x2 - x1 > y2 - y1
    centre = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    for along in spread(x1 + 0.06, x2 - 0.06, 0.17, 0.34) if horizontal else spread(y1 + 0.06, y2 - 0.06, 0.17, 0.34):
        square("licon", along if horizontal else centre, centre if horizontal else along, 0.17)
    if horizontal:
        box("li", x1 - 0.02, centre - 0.085, x2 + 0.02, centre + 0.085)
    else:
        box("li", centre - 0.085, y1 - 0.02, centre + 0.085, y2 + 0.02)


def drop(net, x, y, channel):
    """A met3 drop from a met1 spine at (x, y) to its track in a channel below."""
    via1(x, y)
    via2(x, y)
    box("met3", x - 0.2, channel.land(net, x, via2), x + 0.2, y + 0.2)


def transistor(kind, x, y, width, length, fingers, source, gate, drain, lower, upper):
    """Fingers side by side with vertical gates: sources and drains go down, the gate goes up."""
    sd = 0.29
    right = x + fingers * (sd + length) + sd
    box("diff", x, y, right, y + width)
    box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)

    # contact columns, even ones the source
    for column in range(fingers + 1):
        x1 = x + column * (sd + length)
        centre = x1 + sd / 2
        licons = spread(y + 0.06, y + width - 0.06, 0.17, 0.34)
        for yc in licons:
            square("licon", centre, yc, 0.17)
        box("li", x1 + 0.06, licons[0] - 0.17, x1 + 0.23, licons[-1] + 0.17)
        mcons = spread(licons[0] - 0.085, licons[-1] + 0.085, 0.17, 0.36)
        for yc in mcons:
            square("mcon", centre, yc, 0.17)
        net = source if column % 2 == 0 else drain
        stub(centre, lower.land(net, centre) - 0.16, mcons[-1] + 0.145)

    # gate fingers joined by a poly bar above the diffusion
    bar = y + width + 0.25
    centre = (x + right) / 2
    for finger in range(fingers):
        x1 = x + sd + finger * (sd + length)
        box("poly", x1, y - 0.13, x1 + length, bar)
    box("poly", min(x + sd, centre - 0.2), bar, max(right - sd, centre + 0.2), bar + 0.45)
    contact = bar + 0.225
    square("licon", centre, contact, 0.17)
    box("npc", centre - 0.185, contact - 0.185, centre + 0.185, contact + 0.185)
    box("li", centre - 0.165, contact - 0.085, centre + 0.165, contact + 0.085)
    square("mcon", centre, contact, 0.17)
    stub(centre, contact - 0.145, upper.land(gate, centre) + 0.16)
    return right


def resistor(x, y, length, channel):
    """res_high_po, 0.69 um wide, laid along x between two contact heads."""
    head = 2.08
    x1, x2 = x, x + 2 * head + length
    box("poly", x1, y - 0.345, x2, y + 0.345)
    box("polyres", x1 + head, y - 0.345, x2 - head, y + 0.345)
    box("npc", x1 - 0.095, y - 0.44, x2 + 0.095, y + 0.44)
    box("rpm", x1 - 0.2, y - 0.635, x2 + 0.2, y + 0.635)
    box("psdm", x1 - 0.2, y - 0.635, x2 + 0.2, y + 0.635)
    for end, net in ((x1 + 0.08, "vcas"), (x2 - 2.08, "vcd")):
        box("licon", end, y - 0.095, end + 2.0, y + 0.095)
        box("li", end - 0.08, y - 0.345, end + 2.08, y + 0.345)
        for xc in spread(end + 0.03, end + 1.97, 0.17, 0.36):
            square("mcon", xc, y - 0.18, 0.17)
            square("mcon", xc, y + 0.18, 0.17)
        box("met1", end + 0.03, y - 0.295, end + 1.97, y + 0.295)
        xs = end + 1.0
        stub(xs, y, channel.land(net, xs) + 0.16)


if __name__ == "__main__":
    build(sys.argv[1])
