import sys

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# RULES AND PITCHES (um)
CUT = 0.17          # licon and mcon
VIA_CUT = 0.15
COLUMN = 0.29       # contacted source or drain between two gates
COLUMN_LOGIC = 0.56 # wide enough for a gate pad between two li columns
ENDCAP = 0.13
BAR_GAP = 0.25      # diffusion to gate bar
BAR = 0.33
TRACK = 0.26
IMPLANT = 0.125

# Nets of the right half, drawn as the mirror image of the left
MIRROR = {"xa": "xb", "oa": "ob", "inp": "inn", "sa": "sb", "q": "qb", "m2": "m1"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("strongarm")


def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))


def mcon(x, y):
    square(MCON, x, y, CUT)
    rect(MET1, x - 0.145, y - TRACK / 2, x + 0.145, y + TRACK / 2)


def via(x, y):
    square(VIA, x, y, VIA_CUT)
    rect(MET1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    rect(MET2, x - TRACK / 2, y - 0.16, x + TRACK / 2, y + 0.16)


def hwire(y, x0, x1, layer=MET1):
    rect(layer, min(x0, x1) - 0.16, y - TRACK / 2, max(x0, x1) + 0.16, y + TRACK / 2)


def vwire(x, y0, y1, layer=MET2):
    rect(layer, x - TRACK / 2, min(y0, y1) - 0.16, x + TRACK / 2, max(y0, y1) + 0.16)


def crossing(edge, y_outer, y_inner, reach_left, reach_right, jog=0.4):
    # Twisted pair: the net entering on the left at y_outer leaves on the right at y_inner, and
    # its mirror twin does the opposite. One jogs on met1 and the other on met2 at the axis.
    hwire(y_outer, -edge, -jog)
    vwire(-jog, y_outer, y_inner, MET1)
    hwire(y_inner, -jog, reach_right)
    hwire(y_outer, edge, jog)
    via(jog, y_outer)
    vwire(jog, y_outer, y_inner)
    hwire(y_inner, jog, -jog - 0.5, MET2)
    via(-jog - 0.5, y_inner)
    hwire(y_inner, -jog - 0.5, reach_left)


def li_line(x, y0, y1):
    rect(LI, x - CUT / 2, y0, x + CUT / 2, y1)


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def cuts_along(y0, length):
    count = int((length - 0.12 - CUT) / 0.34 + 1e-9) + 1
    start = y0 + snap((length - (count - 1) * 0.34 - CUT) / 2)
    return [snap(start + 0.34 * k) for k in range(count)]


def poly_contact(x, y0, width):
    # Gate pad or bar: licon with 0.08 of poly and li above and below, npc around
    rect(POLY, x - max(width, 0.27) / 2, y0, x + max(width, 0.27) / 2, y0 + BAR)
    square(LICON, x, y0 + BAR / 2, CUT)
    rect(LI, x - CUT / 2, y0, x + CUT / 2, y0 + BAR)
    rect(NPC, x - 0.185, y0 - 0.02, x + 0.185, y0 + BAR + 0.02)


class Strip:
    """One diffusion and its gates, with the nets of columns and gates from left to right."""

    def __init__(self, x0, y0, w, l, columns, gates, column=COLUMN):
        self.x0, self.y0, self.w, self.l, self.column = x0, y0, w, l, column
        self.columns, self.gates = columns, gates
        pitch = column + l
        self.width = len(columns) * column + len(gates) * l
        self.column_x = [round(x0 + column / 2 + k * pitch, 3) for k in range(len(columns))]
        self.gate_x = [round(x0 + column + l / 2 + k * pitch, 3) for k in range(len(gates))]
        self.top = y0 + w

    def mirrored(self):
        return Strip(round(-self.x0 - self.width, 3), self.y0, self.w, self.l,
                     [MIRROR.get(net, net) for net in reversed(self.columns)],
                     [MIRROR.get(net, net) for net in reversed(self.gates)], self.column)

    def draw(self):
        rect(DIFF, self.x0, self.y0, self.x0 + self.width, self.top)
        for x in self.gate_x:
            rect(POLY, x - self.l / 2, self.y0 - ENDCAP, x + self.l / 2, self.top + ENDCAP)
        cuts = cuts_along(self.y0, self.w)
        for x, net in zip(self.column_x, self.columns):
            if net is None:
                continue
            for y in cuts:
                square(LICON, x, y + CUT / 2, CUT)
            rect(LI, x - CUT / 2, cuts[0] - 0.08, x + CUT / 2, cuts[-1] + CUT + 0.08)

    def xs(self, net):
        return [x for x, name in zip(self.column_x, self.columns) if name == net]

    def gxs(self, net):
        return [x for x, name in zip(self.gate_x, self.gates) if name == net]

    def contact(self, net, y):
        for x in self.xs(net):
            mcon(x, y)

    def extend(self, net, y):
        for x in self.xs(net):
            li_line(x, min(y, self.y0), max(y, self.top))

    def bar(self, net, y0):
        # Join the gates of one net by a poly bar beyond the diffusion, contacted at each gate
        xs = self.gxs(net)
        half = max(self.l / 2, 0.135)
        for x in xs:
            rect(POLY, x - self.l / 2, min(y0, self.y0), x + self.l / 2, max(y0 + BAR, self.top))
            square(LICON, x, y0 + BAR / 2, CUT)
        rect(POLY, xs[0] - half, y0, xs[-1] + half, y0 + BAR)
        rect(LI, xs[0] - 0.165, y0 + 0.08, xs[-1] + 0.165, y0 + 0.08 + CUT)
        rect(NPC, xs[0] - 0.185, y0 - 0.02, xs[-1] + 0.185, y0 + BAR + 0.02)

    def tie(self, net, y0):
        # Dummy gates run to a pad beyond the diffusion, which is tied to the row's own rail
        for x in self.gxs(net):
            rect(POLY, x - self.l / 2, min(y0, self.y0), x + self.l / 2, max(y0 + BAR, self.top))
            poly_contact(x, y0, self.l)


def both(strip):
    strip.draw()
    twin = strip.mirrored()
    twin.draw()
    return strip, twin


def tap_strip(kind, x0, x1, y0):
    # Tap with licons, li and met1 along it, 0.41 high
    rect(TAP, x0, y0, x1, y0 + 0.41)
    rect(NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + 0.41 + IMPLANT)
    rect(LI, x0, y0, x1, y0 + 0.41)
    count = int((x1 - x0 - 0.24 - CUT) / 0.5) + 1
    start = x0 + snap((x1 - x0 - (count - 1) * 0.5 - CUT) / 2)
    for k in range(count):
        x = snap(start + 0.5 * k + CUT / 2)
        square(LICON, x, y0 + 0.205, CUT)
        square(MCON, x, y0 + 0.205, CUT)
    return y0 + 0.205


# FLOOR PLAN (um, mirror axis at x = 0)
X_VDD = 7.1         # vdd strap between the two wells
X_GATE = 6.5        # inp above, oa below
X_DRAIN = 5.9       # xa
EDGE = 7.3

Y_TAP_LOGIC = 0.2
Y_LOGIC_P = 0.9
Y_Q, Y_QB, Y_PAD, Y_INV, Y_SA = 2.6, 3.1, 3.185, 3.6, 4.1
Y_LOGIC_N = 4.55
Y_TAP_VSS = 5.85
Y_DUMMY_N = 6.55
Y_N = 7.1
Y_N_XA, Y_N_OA = 7.3, 7.88
Y_BAR_N = 9.35
Y_LATCH_GATE, Y_LATCH_GATE_ENTRY = 10.05, 10.97
Y_BAR_P = 11.3
Y_P = 11.88
Y_P_XA, Y_P_OA = 12.2, 12.8
Y_DUMMY_P = 16.1
Y_TAP_VDD = 16.75
Y_PAIR_LOW = 18.8
Y_PAIR_LOW_DRAIN = 19.2
Y_DUMMY_PAIR_LOW = 23.0
Y_TAP_TS = 23.6
Y_DUMMY_PAIR_HIGH = 24.28
Y_PAIR_HIGH = 24.81
Y_PAIR_HIGH_DRAIN, Y_PAIR_HIGH_ENTRY = 28.41, 27.81
Y_BAR_HIGH = 29.06
Y_GATE_ENTRY_HIGH = 29.725

# INPUT PAIR, COMMON-CENTROID QUAD
# Each input device is split into two halves of 4 fingers (W 4 um) placed diagonally, with inp
# on the left of the lower row and on the right of the upper one. A dummy finger tied to ts
# ends each row.
pair_length = 0.5
columns = ["ts", "ts", "xa", "ts", "xa", "ts", "xb", "ts", "xb", "ts", "ts"]
gates = ["~ts", "inp", "inp", "inp", "inp", "inn", "inn", "inn", "inn", "~ts"]
width = len(columns) * COLUMN + len(gates) * pair_length
low = Strip(-width / 2, Y_PAIR_LOW, 4, pair_length, columns, gates)
high = Strip(-width / 2, Y_PAIR_HIGH, 4, pair_length,
             [MIRROR.get(net, net) for net in columns], [MIRROR.get(net, net) for net in gates])
for row in (low, high):
    row.draw()
low.extend("ts", Y_DUMMY_PAIR_LOW)
high.extend("ts", Y_DUMMY_PAIR_HIGH + BAR)
low.tie("~ts", Y_DUMMY_PAIR_LOW)
high.tie("~ts", Y_DUMMY_PAIR_HIGH)
rect(LI, low.x0 + 0.06, Y_DUMMY_PAIR_LOW, -low.x0 - 0.06, Y_DUMMY_PAIR_HIGH + BAR)
y_ts = tap_strip("n", low.x0 + 0.2, -low.x0 - 0.2, Y_TAP_TS)
hwire(y_ts, low.x0 + 0.3, -low.x0 - 0.3)
via(0, y_ts)

# Gate bars. Those of the lower row face each other across the axis at one height, and those of
# the upper row are reached through a twisted pair. The twist passes over the innermost gates
# of the upper row, so these are contacted only through their bar.
y_bar_low = Y_PAIR_LOW - BAR_GAP - BAR
for net in ("inp", "inn"):
    low.bar(net, y_bar_low)
    high.bar(net, Y_BAR_HIGH)
y_in_low = y_bar_low + BAR / 2
y_in_high = Y_BAR_HIGH + BAR / 2
for x in low.gxs("inp") + low.gxs("inn"):
    mcon(x, y_in_low)
for x in high.gxs("inn")[:-1] + high.gxs("inp")[1:]:
    mcon(x, y_in_high)
hwire(y_in_low, -X_GATE, low.gxs("inp")[-1])
hwire(y_in_low, X_GATE, low.gxs("inn")[0])
crossing(X_GATE, Y_GATE_ENTRY_HIGH, y_in_high, high.gxs("inn")[0], high.gxs("inp")[-1])
for side in (-1, 1):
    via(side * X_GATE, y_in_low)
    via(side * X_GATE, Y_GATE_ENTRY_HIGH)
    vwire(side * X_GATE, y_in_low, Y_GATE_ENTRY_HIGH)
label(MET2_LABEL, "inp", -X_GATE, 24.0)
label(MET2_LABEL, "inn", X_GATE, 24.0)

# Drains
low.contact("xa", Y_PAIR_LOW_DRAIN)
low.contact("xb", Y_PAIR_LOW_DRAIN)
hwire(Y_PAIR_LOW_DRAIN, -X_DRAIN, low.xs("xa")[-1])
hwire(Y_PAIR_LOW_DRAIN, X_DRAIN, low.xs("xb")[0])
high.contact("xa", Y_PAIR_HIGH_DRAIN)
high.contact("xb", Y_PAIR_HIGH_DRAIN)
crossing(X_DRAIN, Y_PAIR_HIGH_ENTRY, Y_PAIR_HIGH_DRAIN, high.xs("xb")[0], high.xs("xa")[-1], 0.3)
for side in (-1, 1):
    via(side * X_DRAIN, Y_PAIR_HIGH_ENTRY)
    via(side * X_DRAIN, Y_PAIR_LOW_DRAIN)

rect(NWELL, low.x0 - 0.3, Y_PAIR_LOW - 0.18, -low.x0 + 0.3, high.top + 0.18)
for row in (low, high):
    rect(PSDM, row.x0 - IMPLANT, row.y0 - IMPLANT, -row.x0 + IMPLANT, row.top + IMPLANT)
    rect(LVTN, row.x0 - 0.2, row.y0 - 0.18, -row.x0 + 0.2, row.top + 0.18)

# TAIL AND PMOS LATCH
tail = Strip(-2.065, Y_P, 4, 0.35, ["vdd", "vdd", "ts", "vdd", "ts", "vdd", "vdd"],
             ["~vdd", "clkb", "clkb", "clkb", "clkb", "~vdd"])
tail.draw()
latch_p, latch_p_right = both(Strip(-5.515, Y_P, 4, 0.35, ["xa", "xa", "oa", "xa", "xa"],
                                    ["~vdd", "ob", "ob", "~vdd"]))
tail.extend("vdd", Y_TAP_VDD + 0.1)
tail.tie("~vdd", Y_DUMMY_P)
for strip in (latch_p, latch_p_right):
    strip.tie("~vdd", Y_DUMMY_P)
    for x in strip.gxs("~vdd"):
        li_line(x, Y_DUMMY_P, Y_TAP_VDD)
rect(LI, tail.x0 + 0.06, Y_DUMMY_P, -tail.x0 - 0.06, Y_TAP_VDD)
y_vdd_p = tap_strip("n", -5.5, 5.5, Y_TAP_VDD)
hwire(y_vdd_p, -EDGE + 0.16, EDGE - 0.16)
label(MET1_LABEL, "vdd", -5.0, y_vdd_p)

tail.contact("ts", Y_P_XA)
hwire(Y_P_XA, tail.xs("ts")[0], tail.xs("ts")[-1])
via(0, Y_P_XA)
vwire(0, Y_P_XA, y_ts)

for strip, side in ((latch_p, -1), (latch_p_right, 1)):
    drain, out = ("xa", "oa") if side < 0 else ("xb", "ob")
    strip.contact(drain, Y_P_XA)
    strip.contact(out, Y_P_OA)
    hwire(Y_P_XA, side * X_DRAIN, min(strip.xs(drain), key=abs))
    hwire(Y_P_OA, side * X_GATE, strip.xs(out)[0])
    via(side * X_DRAIN, Y_P_XA)
    via(side * X_GATE, Y_P_OA)

rect(NWELL, -5.9, Y_P - 0.18, 5.9, Y_TAP_VDD + 0.41 + 0.18)
rect(PSDM, latch_p.x0 - IMPLANT, Y_P - IMPLANT, -latch_p.x0 + IMPLANT, Y_P + 4 + IMPLANT)
rect(LVTN, latch_p.x0 - 0.19, Y_P - 0.18, -latch_p.x0 + 0.19, Y_P + 4 + 0.18)

# NMOS LATCH AND RESET
latch_n, latch_n_right = both(Strip(-5.815, Y_N, 2, 0.5, ["vss", "vss", "oa", "vss", "vss"],
                                    ["~vss", "ob", "ob", "~vss"]))
reset, reset_right = both(Strip(-1.75, Y_N, 1, 0.15, ["xa", "vss", "oa"], ["clkb", "clkb"]))
for strip in (latch_n, latch_n_right, reset, reset_right):
    strip.extend("vss", Y_TAP_VSS + 0.3)
for strip in (latch_n, latch_n_right):
    strip.tie("~vss", Y_DUMMY_N)
    for x in strip.gxs("~vss"):
        li_line(x, Y_TAP_VSS, Y_DUMMY_N + BAR)
    rect(LVTN, strip.x0 - 0.19, Y_N - 0.18, strip.x0 + strip.width + 0.19, strip.top + 0.18)
rect(NSDM, latch_n.x0 - IMPLANT, Y_N - IMPLANT, -latch_n.x0 + IMPLANT, latch_n.top + IMPLANT)

for strips, side in (((latch_n, reset), -1), ((latch_n_right, reset_right), 1)):
    drain, out = ("xa", "oa") if side < 0 else ("xb", "ob")
    for strip in strips:
        strip.contact(drain, Y_N_XA)
        strip.contact(out, Y_N_OA)
    hwire(Y_N_XA, side * X_DRAIN, strips[1].xs(drain)[0])
    hwire(Y_N_OA, side * X_GATE, strips[1].xs(out)[0])
    via(side * X_DRAIN, Y_N_XA)
    via(side * X_GATE, Y_N_OA)
    vwire(side * X_DRAIN, Y_N_XA, Y_PAIR_HIGH_ENTRY)

# Gate bars of both latch rows, joined in li across the band between them
for strip, net in ((latch_n, "ob"), (latch_n_right, "oa"), (reset, "clkb"), (reset_right, "clkb")):
    strip.bar(net, Y_BAR_N)
for strip, net in ((latch_p, "ob"), (latch_p_right, "oa"), (tail, "clkb")):
    strip.bar(net, Y_BAR_P)
for x in (latch_n.column_x[2], latch_n_right.column_x[2], -1.0, 1.0):
    li_line(x, Y_BAR_N + 0.08, Y_BAR_P + 0.08 + CUT)
for x in (latch_n.column_x[2], latch_n_right.column_x[2]):
    mcon(x, Y_LATCH_GATE)
crossing(X_GATE, Y_LATCH_GATE_ENTRY, Y_LATCH_GATE, latch_n.column_x[2], latch_n_right.column_x[2])
for side in (-1, 1):
    via(side * X_GATE, Y_LATCH_GATE_ENTRY)

# clkb comes up the axis to the reset bars, which are joined across it
y_clkb = Y_BAR_N + BAR / 2
rect(LI, reset.gate_x[0], y_clkb - CUT / 2, reset_right.gate_x[-1], y_clkb + CUT / 2)
mcon(0, y_clkb)
via(0, y_clkb)

# CLOCK INVERTER AND SR LATCH
nand_n, nand_n_right = both(Strip(-5.24, Y_LOGIC_N, 1, 0.15, ["vss", "m2", "qb"], ["q", "sa"],
                                  COLUMN_LOGIC))
nand_p, nand_p_right = both(Strip(-5.24, Y_LOGIC_P, 1, 0.15, ["qb", "vdd", "qb"], ["q", "sa"],
                                  COLUMN_LOGIC))
inv_n, inv_n_right = both(Strip(-2.76, Y_LOGIC_N, 0.84, 0.15, ["sa", "vss"], ["oa"], COLUMN_LOGIC))
inv_p, inv_p_right = both(Strip(-2.76, Y_LOGIC_P, 1.26, 0.15, ["sa", "vdd"], ["oa"], COLUMN_LOGIC))
clock_n = Strip(-0.99, Y_LOGIC_N, 0.5, 0.15, ["vss", "clkb", "vss"], ["clk", "clk"], COLUMN_LOGIC)
clock_p = Strip(-0.99, Y_LOGIC_P, 1.25, 0.15, ["vdd", "clkb", "vdd"], ["clk", "clk"], COLUMN_LOGIC)
clock_n.draw()
clock_p.draw()
logic_n = (nand_n, nand_n_right, inv_n, inv_n_right, clock_n)
logic_p = (nand_p, nand_p_right, inv_p, inv_p_right, clock_p)

# Shared gates cross the gap between the rows and are contacted there
for lower, upper in zip(logic_p, logic_n):
    for x in lower.gate_x:
        rect(POLY, x - 0.075, lower.top, x + 0.075, upper.y0)
        poly_contact(x, Y_PAD, 0.15)
    for strip in (lower, upper):
        strip.extend("vdd", Y_TAP_LOGIC + 0.3)
        strip.extend("vss", Y_TAP_VSS + 0.1)

# Outputs: li straight across the gap where the two columns align
for lower, upper, net in ((nand_p, nand_n, "qb"), (nand_p_right, nand_n_right, "q"),
                          (inv_p, inv_n, "sa"), (inv_p_right, inv_n_right, "sb"),
                          (clock_p, clock_n, "clkb")):
    x = upper.xs(net)[0]
    li_line(x, lower.top - 0.3, upper.y0 + 0.3)

# Tracks in the gap. q and qb cross the axis, the others stay on their own side
y_of = {"q": Y_Q, "qb": Y_QB, "sa": Y_SA, "sb": Y_SA, "oa": Y_INV, "ob": Y_INV, "clk": Y_INV}
for strip in (nand_n, nand_n_right, inv_n, inv_n_right, clock_n):
    for x, net in zip(strip.gate_x, strip.gates):
        y = y_of[net]
        li_line(x, min(y - 0.1, Y_PAD), max(y + 0.1, Y_PAD + BAR))
        mcon(x, y)
for strip, net in ((nand_p, "qb"), (nand_p_right, "q")):
    x = max(strip.xs(net), key=abs)
    li_line(x, strip.top - 0.1, y_of[net] + 0.1)
    mcon(x, y_of[net])
for strip, net in ((nand_n, "qb"), (nand_n_right, "q")):
    mcon(strip.xs(net)[0], y_of[net])
mcon(inv_n.xs("sa")[0], Y_SA)
mcon(inv_n_right.xs("sb")[0], Y_SA)
mcon(0, Y_SA)

hwire(Y_QB, nand_p.column_x[0], nand_n_right.gate_x[1])
hwire(Y_Q, nand_p_right.column_x[-1], nand_n.gate_x[0])
hwire(Y_SA, nand_n.gate_x[1], inv_n.column_x[0])
hwire(Y_SA, nand_n_right.gate_x[0], inv_n_right.column_x[-1])
hwire(Y_INV, clock_n.gate_x[0], clock_n.gate_x[1])
label(MET1_LABEL, "q", nand_p_right.column_x[-1], Y_Q)

# oa and ob reach the inverter gates on met2, clk leaves at the bottom and clkb rises on the axis
for side in (-1, 1):
    gate = (inv_n if side < 0 else inv_n_right).gate_x[0]
    via(side * X_GATE, Y_INV)
    via(gate, Y_INV)
    hwire(Y_INV, side * X_GATE, gate, MET2)
    vwire(side * X_GATE, Y_INV, Y_P_OA)
via(0, Y_INV)
vwire(0, 0.0, Y_INV)
label(MET2_LABEL, "clk", 0, 0.2)
via(0, Y_SA)
vwire(0, Y_SA, y_clkb)

# Rails, wells and implants of the logic
y_vdd = tap_strip("n", -7.0, 7.0, Y_TAP_LOGIC)
hwire(y_vdd, -EDGE + 0.16, EDGE - 0.16)
label(MET1_LABEL, "vdd", -6.0, y_vdd)
y_vss = tap_strip("p", -7.0, 7.0, Y_TAP_VSS)
hwire(y_vss, -EDGE + 0.16, EDGE - 0.16)
label(MET1_LABEL, "vss", -6.0, y_vss)
for side in (-1, 1):
    via(side * X_VDD, y_vdd)
    via(side * X_VDD, y_vdd_p)
    vwire(side * X_VDD, y_vdd, y_vdd_p)
rect(NWELL, -EDGE, -0.1, EDGE, 2.4)
rect(PSDM, -5.4, Y_LOGIC_P - IMPLANT - 0.015, 5.4, 2.3)
rect(NSDM, -5.4, Y_LOGIC_N - IMPLANT, 5.4, Y_LOGIC_N + 1 + IMPLANT)

layout.write(sys.argv[1])
