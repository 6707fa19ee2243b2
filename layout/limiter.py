import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

SD = 0.29          # source or drain between gates, one contact column
TAIL_FINGER = 5.0  # every mirror device is built from 5 um fingers, so the ratios are finger counts
TAIL_LENGTH = 0.5
HEAD = 2.08        # res_high_po contact head, poly beyond the body
WIRE = 0.4

# STAGES
# pair gate lengths (a, b), finger width and units of two fingers per device, tail fingers,
# bleed width and segment length
STAGES = [
    dict(length=(0.35, 0.35), finger=9.0, units=4, tail=35, bleed_w=2.85, bleed_l=12.155),
    dict(length=(0.35, 0.35), finger=5.5, units=2, tail=22, bleed_w=1.41, bleed_l=10.18),
    dict(length=(0.35, 0.35), finger=5.0, units=2, tail=22, bleed_w=1.41, bleed_l=10.18),
    dict(length=(0.35, 0.35), finger=4.5, units=2, tail=22, bleed_w=1.41, bleed_l=10.18),
    dict(length=(0.35, 0.35), finger=4.0, units=2, tail=22, bleed_w=1.41, bleed_l=9.28),
]
RT_W, RT_L = 2.85, 7.5

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("limiter")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    pin = layout.layer(*PINS[layer])
    cell.shapes(pin).insert(db.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))


def stack(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop."""
    pitch = size + space
    n = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (n - 1) * pitch / 2
    return [round((first + i * pitch) * 200) / 200 for i in range(n)]


# VIAS
def via1(x, y):
    square("via1", x, y, 0.15)
    square("met1", x, y, 0.32)
    square("met2", x, y, 0.32)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.4)
    square("met3", x, y, 0.4)


def via12(x, y):
    via1(x, y)
    via2(x, y)


def tap_column(kind, x, y1, y2):
    """Well or substrate tie, 0.5 um wide, up to met1."""
    rect("tap", x - 0.25, y1, x + 0.25, y2)
    rect("nsdm" if kind == "n" else "psdm", x - 0.375, y1 - 0.125, x + 0.375, y2 + 0.125)
    for y in stack(y1 + 0.1, y2 - 0.1, 0.17, 0.17):
        square("licon", x, y, 0.17)
    rect("li", x - 0.085, y1 + 0.02, x + 0.085, y2 - 0.02)
    cuts = stack(y1 + 0.1, y2 - 0.1, 0.17, 0.19)
    for y in cuts:
        square("mcon", x, y, 0.17)
    rect("met1", x - 0.13, cuts[0] - 0.145, x + 0.13, cuts[-1] + 0.145)


# TRANSISTOR ROW
def mos_row(kind, x0, y0, width, lengths, sides):
    """Fingers on one diffusion; sides puts each gate contact on top or bottom.

    Returns the x of every source or drain column and of every gate.
    """
    columns, gates = [], []
    x = x0
    for length in lengths:
        columns.append(x + SD / 2)
        gates.append(x + SD + length / 2)
        x += SD + length
    columns.append(x + SD / 2)
    x_end = x + SD
    rect("diff", x0, y0, x_end, y0 + width)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    rect(implant, x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + width + 0.125)
    if kind.endswith("lvt"):
        rect("lvtn", gates[0] - lengths[0] / 2 - 0.18, y0 - 0.18, gates[-1] + lengths[-1] / 2 + 0.18, y0 + width + 0.18)

    # gates and their contacts
    for gx, length, side in zip(gates, lengths, sides):
        if side == "top":
            rect("poly", gx - length / 2, y0 - 0.13, gx + length / 2, y0 + width + 0.55)
            square("licon", gx, y0 + width + 0.385, 0.17)
        else:
            rect("poly", gx - length / 2, y0 - 0.55, gx + length / 2, y0 + width + 0.13)
            square("licon", gx, y0 - 0.385, 0.17)
    for side, yc in (("top", y0 + width + 0.385), ("bottom", y0 - 0.385)):
        on_side = [gx for gx, s in zip(gates, sides) if s == side]
        if on_side:
            rect("npc", on_side[0] - 0.185, yc - 0.185, on_side[-1] + 0.185, yc + 0.185)

    # source and drain columns
    licons = stack(y0 + 0.12, y0 + width - 0.12, 0.17, 0.17)
    mcons = stack(y0 + 0.12, y0 + width - 0.12, 0.17, 0.19)
    for cx in columns:
        for y in licons:
            square("licon", cx, y, 0.17)
        low = min(licons[0] - 0.165, mcons[0] - 0.085, y0 + width / 2 - 0.25)
        high = max(licons[-1] + 0.165, mcons[-1] + 0.085, y0 + width / 2 + 0.25)
        rect("li", cx - 0.085, low, cx + 0.085, high)
        for y in mcons:
            square("mcon", cx, y, 0.17)
        rect("met1", cx - 0.13, mcons[0] - 0.145, cx + 0.13, mcons[-1] + 0.145)
    return columns, gates


def gate_strip(gates, y, x_from=None, x_to=None):
    """li and met1 along the gate contacts at y, optionally stretched to x_from or x_to."""
    rect("li", gates[0] - 0.085, y - 0.165, gates[-1] + 0.085, y + 0.165)
    for gx in gates:
        square("mcon", gx, y, 0.17)
    left = min(gates[0] - 0.145, x_from if x_from is not None else 1e9)
    right = max(gates[-1] + 0.145, x_to if x_to is not None else -1e9)
    rect("met1", left, y - 0.145, right, y + 0.145)


def bus(y, x1, x2, columns):
    """met2 strap over a row, with a via on each listed column."""
    rect("met2", x1, y - WIRE / 2, x2, y + WIRE / 2)
    for cx in columns:
        via1(cx, y)


# RESISTOR ARRAY
def resistors(x0, y_top, width, lengths, space=0.6):
    """Vertical res_high_po strips, tops aligned. Returns (x, top body edge, bottom body edge) per strip."""
    strips = []
    x = x0
    bottom = y_top
    for length in lengths:
        cx = x + width / 2
        body_top = y_top - HEAD
        body_bottom = body_top - length
        rect("poly", x, y_top, x + width, body_bottom - HEAD)
        rect("polyres", x, body_top, x + width, body_bottom)
        slots = [-1.065, -0.355, 0.355, 1.065] if width > 2 else [-0.355, 0.355]
        for edge, sign in ((body_top, 1), (body_bottom, -1)):
            for dx in slots:
                rect("licon", cx + dx - 0.095, edge, cx + dx + 0.095, edge + sign * 2.0)
            rect("li", x, edge - sign * 0.08, x + width, edge + sign * HEAD)
        strips.append((cx, body_top, body_bottom))
        bottom = min(bottom, body_bottom - HEAD)
        x += width + space
    right = x - space
    rect("psdm", x0 - 0.11, y_top + 0.11, right + 0.11, bottom - 0.11)
    rect("npc", x0 - 0.095, y_top + 0.095, right + 0.095, bottom - 0.095)
    rect("rpm", x0 - 0.2, y_top + 0.2, right + 0.2, bottom - 0.2)
    return strips


def head_pad(cx, width, y1, y2):
    """mcon rows and met1 over part of a head, between y1 and y2."""
    xs = stack(cx - width / 2 + 0.1, cx + width / 2 - 0.1, 0.17, 0.19)
    for y in stack(y1 + 0.06, y2 - 0.06, 0.17, 0.19):
        for x in xs:
            square("mcon", x, y, 0.17)
    rect("met1", xs[0] - 0.145, y1, xs[-1] + 0.145, y2)


# PLAN
Y_TAIL = 0.0             # tail diffusion bottom
Y_PAIR = -2.8            # pair diffusion top
Y_CLAMP = -14.5          # clamp diffusion bottom
Y_RAIL = -16.0           # vss rail centre
Y_RES = -17.4            # top of the bleed heads
X_START = 0.0

# TAIL ROW
# One n-well at vdd holds the bias diode and the five tails, ibp runs along their gates.
x = X_START + 0.6
tap_column("n", x, Y_TAIL, Y_TAIL + TAIL_FINGER)
vdd_columns = [x]
x += 0.9
diode, diode_gates = mos_row("pfet", x, Y_TAIL, TAIL_FINGER, [TAIL_LENGTH] * 2, ["top"] * 2)
vdd_columns += [diode[0], diode[2]]
rect("met1", diode[1] - 0.13, Y_TAIL + 1.0, diode[1] + 0.13, Y_TAIL + TAIL_FINGER + 0.53)
tail_gates = list(diode_gates)
x = diode[-1] + SD / 2

# a tie between tails keeps every p-diffusion within 15 um of one (LU.3)
columns_x = []
tail_s = []
for stage in STAGES:
    tap_column("n", x + 0.9, Y_TAIL, Y_TAIL + TAIL_FINGER)
    vdd_columns.append(x + 0.9)
    x += 1.8
    columns_x.append(x)
    cols, gates = mos_row("pfet", x, Y_TAIL, TAIL_FINGER, [TAIL_LENGTH] * stage["tail"], ["top"] * stage["tail"])
    vdd_columns += cols[0::2]
    tail_s.append(cols[1::2])
    tail_gates += gates
    x = cols[-1] + SD / 2
x_tail_end = x + 0.9
tap_column("n", x_tail_end, Y_TAIL, Y_TAIL + TAIL_FINGER)
vdd_columns.append(x_tail_end)
rect("nwell", X_START, Y_TAIL - 0.5, x_tail_end + 0.6, Y_TAIL + TAIL_FINGER + 1.0)

y_ibp = Y_TAIL + TAIL_FINGER + 0.385
gate_strip(tail_gates, y_ibp)
y_vdd = Y_TAIL + 1.2
y_s = Y_TAIL + 3.6
bus(y_vdd, X_START + 0.3, x_tail_end + 0.3, vdd_columns)
label("met1", "ibp", tail_gates[0], y_ibp)
label("met2", "vdd", X_START + 0.6, y_vdd)

# VSS RAIL AND SUBSTRATE TIES
rail_left, rail_right = X_START - 9.5, x_tail_end + 0.6
rect("tap", rail_left + 0.2, Y_RAIL - 0.25, rail_right - 0.2, Y_RAIL + 0.25)
rect("psdm", rail_left + 0.075, Y_RAIL - 0.375, rail_right - 0.075, Y_RAIL + 0.375)
for xc in stack(rail_left + 0.3, rail_right - 0.3, 0.17, 0.17):
    square("licon", xc, Y_RAIL, 0.17)
rect("li", rail_left + 0.2, Y_RAIL - 0.085, rail_right - 0.2, Y_RAIL + 0.085)
for xc in stack(rail_left + 0.3, rail_right - 0.3, 0.17, 0.19):
    square("mcon", xc, Y_RAIL, 0.17)
rect("met1", rail_left, Y_RAIL - 0.4, rail_right, Y_RAIL + 0.4)
label("met1", "vss", rail_left + 0.5, Y_RAIL)

# INPUT NETWORK
# Rt_n and Rt_p side by side, left of stage 1, with the inj ends on top
rt_n, rt_p = resistors(X_START - 7.0, Y_PAIR - 0.4, RT_W, [RT_L, RT_L])
for (cx, body_top, body_bottom), port in ((rt_n, "in_d"), (rt_p, "in_t")):
    head_pad(cx, RT_W, body_bottom - HEAD + 0.06, body_bottom - 0.06)
    label("met1", port, cx, body_bottom - HEAD / 2)
    head_pad(cx, RT_W, body_top + 0.06, body_top + HEAD - 0.06)
rect("met1", rt_p[0] - 0.2, rt_p[1] + 0.5, rt_p[0] + 0.2, Y_PAIR + 0.53)
via12(rt_n[0], rt_n[1] + 1.0)
label("met1", "inj_p", rt_p[0], rt_p[1] + 1.0)
label("met3", "inj_n", rt_n[0], rt_n[1] + 1.0)

# STAGES
# Each pair sits below its tail in an n-well of its own, tied to its source. A pair is a row of
# ABBA units of two fingers with a dummy at each end, the ABBA twice over in stage 1.
for k, stage in enumerate(STAGES, 1):
    x_col = columns_x[k - 1]
    finger = stage["finger"]
    y_bottom = Y_PAIR - finger

    # pair
    x_s_line = x_col + 0.5
    x_well = x_col + 1.5
    x_tap = x_well + 0.55
    tap_column("n", x_tap, y_bottom, Y_PAIR)
    order = "ABBA" * (stage["units"] // 2)
    gates_of = ["D"] + [letter for letter in order for _ in (0, 1)] + ["D"]
    length = {"A": stage["length"][0], "B": stage["length"][1], "D": stage["length"][0]}
    lengths = [length[g] for g in gates_of]
    sides = ["top" if g in "AD" else "bottom" for g in gates_of]
    x_diff = x_tap + 0.25 + 0.6
    rect("nsdm", x_tap + 0.375, y_bottom - 0.125, x_diff - 0.125, Y_PAIR + 0.125)
    cols, gates = mos_row("pfet_lvt", x_diff, y_bottom, finger, lengths, sides)
    x_diff_end = cols[-1] + SD / 2
    x_well_end = x_diff_end + 0.5
    rect("nwell", x_well, y_bottom - 0.9, x_well_end, Y_PAIR + 0.9)

    # column nets, source outside each unit and drain inside
    col_net = ["s"]
    for g in gates_of:
        if g == "D":
            col_net.append("s")
        else:
            col_net.append("d" + g.lower() if col_net[-1] == "s" else "s")

    # dummies with gate and outer diffusion on the source
    for gx, cx in ((gates[0], cols[0]), (gates[-1], cols[-1])):
        rect("li", min(gx, cx) - 0.085, Y_PAIR + 0.22, max(gx, cx) + 0.085, Y_PAIR + 0.55)
        rect("li", cx - 0.085, Y_PAIR - 0.3, cx + 0.085, Y_PAIR + 0.55)

    # straps over the pair
    y_mid = y_bottom + finger / 2
    y_bus = {"s": y_mid, "da": y_mid + finger / 4, "db": y_mid - finger / 4}
    x_line_a = x_well_end + 1.2
    pitch = stage["bleed_w"] + 0.6
    x_line_b = x_line_a + pitch
    bus(y_bus["s"], x_s_line - 0.2, x_diff_end, [c for c, n in zip(cols, col_net) if n == "s"] + [x_tap])
    bus(y_bus["da"], cols[0], x_line_a + 0.2, [c for c, n in zip(cols, col_net) if n == "da"])
    bus(y_bus["db"], cols[0], x_line_b + 0.2, [c for c, n in zip(cols, col_net) if n == "db"])

    # source up to the tail
    rect("met2", x_s_line - 0.2, y_s - WIRE / 2, tail_s[k - 1][-1] + 0.13, y_s + WIRE / 2)
    for cx in tail_s[k - 1]:
        via1(cx, y_s)
    rect("met3", x_s_line - 0.2, y_bus["s"] - 0.2, x_s_line + 0.2, y_s + 0.2)
    via2(x_s_line, y_s)
    via2(x_s_line, y_bus["s"])

    # gates from the stage before: A on top, B at the bottom
    a_gates = [g for g, n in zip(gates, gates_of) if n == "A"]
    b_gates = [g for g, n in zip(gates, gates_of) if n == "B"]
    y_top_strip = Y_PAIR + 0.385
    y_bottom_strip = y_bottom - 0.385
    if k == 1:
        gate_strip(a_gates, y_top_strip, x_from=rt_p[0] - 0.2)
        gate_strip(b_gates, y_bottom_strip, x_from=rt_n[0] - 0.2)
        rect("met3", rt_n[0] - 0.2, y_bottom_strip - 0.2, rt_n[0] + 0.2, rt_n[1] + 1.2)
        via12(rt_n[0], y_bottom_strip)
    else:
        (line_a, end_a), (line_b, end_b) = previous
        gate_strip(a_gates, y_top_strip, x_from=line_b - 0.2)
        gate_strip(b_gates, y_bottom_strip, x_from=line_a - 0.2)
        via12(line_b, y_top_strip)
        via12(line_a, y_bottom_strip)
        rect("met3", line_b - 0.2, y_top_strip, line_b + 0.2, end_b)
        rect("met3", line_a - 0.2, y_bottom_strip, line_a + 0.2, end_a)

    # clamps
    for x_line in (x_line_a, x_line_b):
        x_clamp = x_line - SD / 2 - 0.5 - SD
        ccols, cgates = mos_row("nfet_lvt", x_clamp, Y_CLAMP, 0.5, [0.5], ["top"])
        rect("li", cgates[0] - 0.085, Y_CLAMP + 0.72, ccols[1] + 0.085, Y_CLAMP + 1.05)
        rect("li", ccols[1] - 0.085, Y_CLAMP + 0.1, ccols[1] + 0.085, Y_CLAMP + 1.05)
        rect("met1", ccols[0] - 0.13, Y_RAIL, ccols[0] + 0.13, Y_CLAMP + 0.45)
        via12(ccols[1], Y_CLAMP + 0.25)

    # bleeds in two segments, interdigitated A B A B, the second segments to vss at the top
    w = stage["bleed_w"]
    strips = resistors(x_line_a - w / 2, Y_RES, w, [stage["bleed_l"]] * 4)
    (xa1, top, bot), (xb1, _, _), (xa2, _, _), (xb2, _, _) = strips
    for cx in (xa1, xb1):
        head_pad(cx, w, top + 0.06, top + HEAD - 0.06)
        via12(cx, top + 1.0)
    for cx in (xa2, xb2):
        head_pad(cx, w, top + 0.06, top + HEAD - 0.06)
        rect("met1", cx - 0.3, top + 1.0, cx + 0.3, Y_RAIL)
    for cx in (xa1, xa2):
        head_pad(cx, w, bot - 0.9, bot - 0.06)
    rect("met1", xa1, bot - 0.9, xa2, bot - 0.5)
    for cx in (xb1, xb2):
        head_pad(cx, w, bot - HEAD + 0.06, bot - 1.2)
        via1(cx, bot - 1.6)
    rect("met2", xb1, bot - 1.8, xb2, bot - 1.4)

    # output lines down to the clamps and bleeds
    rect("met3", x_line_a - 0.2, top + 0.8, x_line_a + 0.2, y_bus["da"] + 0.2)
    rect("met3", x_line_b - 0.2, top + 0.8, x_line_b + 0.2, y_bus["db"] + 0.2)
    via2(x_line_a, y_bus["da"])
    via2(x_line_b, y_bus["db"])
    previous = ((x_line_a, y_bus["da"]), (x_line_b, y_bus["db"]))
    if k == 5:
        label("met3", "out_n", x_line_a, top + 1.0)
        label("met3", "out_p", x_line_b, top + 1.0)

layout.write(sys.argv[1])
