# Writes build/gds/tia_core.gds: the drawn feedback core, from the kit's PCells
import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers library SG13_dev

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("tia_core")

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METAL_PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
METAL_TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    top.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
    return cell


def label(layer, text, x, y, half=0.1):
    top.shapes(layout.layer(*METAL_TEXT[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))
    top.shapes(layout.layer(*METAL_PIN[layer])).insert(
        db.Box(um(x - half), um(y - half), um(x + half), um(y + half)))


# vias with their metal pads
CUT = 0.19
PAD = 0.19 + 2 * 0.05
STACK_PAD = 0.40  # isolated pads in a stack keep the metals' minimum area


def via(lower, upper, cut, x, y, pad=PAD):
    h = CUT / 2
    rect(cut, x - h, y - h, x + h, y + h)
    rect(lower, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    rect(upper, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def via1(x, y, pad=PAD):
    via("Metal1", "Metal2", "Via1", x, y, pad)


def via2(x, y, pad=PAD):
    via("Metal2", "Metal3", "Via2", x, y, pad)


def via12(x, y):
    via1(x, y, STACK_PAD)
    via2(x, y, STACK_PAD)


def hwire(layer, x1, x2, y, width):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


# MOS units: the PCell draws fingers only. We add a poly bar with contacts on
# the gate side, join the even stripes by a Metal1 bar on the other side, and
# reach the odd stripes by Via1 from Metal2 straps drawn over the active.
STRIPE = 0.16
CONTACT = 0.16


def mos_pitch(l):
    return STRIPE + 2 * 0.11 + l


def mos_width(l, ng):
    return ng * mos_pitch(l) + 0.30


class Mos:
    def __init__(self, kind, w, l, ng, x, y, gate_up=True):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.x, self.y, self.gate_up = x, y, gate_up
        self.finger = w / ng
        self.pitch = mos_pitch(l)
        self.width = mos_width(l, ng)
        place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)

    def stripe_x(self, index):
        return self.x + 0.07 + index * self.pitch + STRIPE / 2

    def even(self):
        return [self.stripe_x(i) for i in range(0, self.ng + 1, 2)]

    def odd(self):
        return [self.stripe_x(i) for i in range(1, self.ng + 1, 2)]

    @property
    def top(self):
        return self.y + self.finger

    # gate: poly bar and contacts outside the active, Metal1 strap over them
    def gate(self):
        first = self.x + 0.34
        last = first + (self.ng - 1) * self.pitch + self.l
        if self.gate_up:
            bar = (self.top + 0.18, self.top + 0.62)
        else:
            bar = (self.y - 0.62, self.y - 0.18)
        rect("GatPoly", first - 0.1, bar[0], last + 0.1, bar[1])
        centre = (bar[0] + bar[1]) / 2
        xs = [first + i * self.pitch + self.l / 2 for i in range(self.ng)]
        for xc in xs:
            rect("Cont", xc - CONTACT / 2, centre - CONTACT / 2, xc + CONTACT / 2, centre + CONTACT / 2)
        self.gate_x = (xs[0] - CONTACT / 2 - 0.05, xs[-1] + CONTACT / 2 + 0.05)
        self.gate_y = centre
        hwire("Metal1", *self.gate_x, centre, 0.26)
        return centre

    # the even stripes run out to a Metal1 bar opposite the gate
    def bar(self, all_stripes=False):
        stripes = [self.stripe_x(i) for i in range(self.ng + 1)] if all_stripes else self.even()
        if self.gate_up:
            span, centre = (self.y - 0.50, self.y), self.y - 0.65
        else:
            span, centre = (self.top, self.top + 0.50), self.top + 0.65
        for xs in stripes:
            rect("Metal1", xs - STRIPE / 2, span[0], xs + STRIPE / 2, span[1])
        self.bar_x = (stripes[0] - STRIPE / 2, stripes[-1] + STRIPE / 2)
        self.bar_y = centre
        hwire("Metal1", *self.bar_x, centre, 0.30)
        return centre

    # odd stripes to a Metal2 strap at height y
    def strap(self, y):
        for xs in self.odd():
            via1(xs, y)

    # a dummy: gate, every stripe and the bar on one net
    def dummy(self, side):
        self.gate()
        self.bar(all_stripes=True)
        edge = self.x - 0.45 if side == "left" else self.x + self.width + 0.45
        low, high = sorted((self.gate_y, self.bar_y))
        vwire("Metal1", edge, low - 0.15, high + 0.15, 0.30)
        hwire("Metal1", min(edge, self.gate_x[0]), max(edge, self.gate_x[1]), self.gate_y, 0.26)
        hwire("Metal1", min(edge, self.bar_x[0]), max(edge, self.bar_x[1]), self.bar_y, 0.30)


GAP = 0.6
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


def stack(x, y, low, high):
    start, end = STACK.index(low), STACK.index(high)
    for position in range(start, end, 2):
        via(STACK[position], STACK[position + 2], STACK[position + 1], x, y, STACK_PAD)


# dummy, A, B, B, A, dummy in one row; unit and dummy are (w, l, ng)
def abba_row(kind, a, b, unit, dummy, x, y):
    row = []
    for role in ["dummy", a, b, b, a, "dummy"]:
        w, l, ng = dummy if role == "dummy" else unit
        row.append((role, Mos(kind, w, l, ng, x, y)))
        x += mos_width(l, ng) + GAP
    row[0][1].dummy("left")
    row[-1][1].dummy("right")
    for role, mos in row[1:-1]:
        mos.gate()
        mos.bar()
    return row


# MIM with its top plate brought out on TopMetal1 to a Metal5 island at (tx, ty)
def mim(w, l, x, y, tx, ty):
    place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    rect("TopMetal1", tx - 0.82, min(ty, y + l - 0.24) - 0.82, tx + 0.82, max(ty, y + 0.24) + 0.82)
    rect("TopVia1", tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
    rect("Metal5", tx - 0.82, ty - 0.82, tx + 0.82, ty + 0.82)


# row 1: tail halves either side of the pair, all PMOS, actives from y = 0
TAIL_UNIT = mos_width(0.5, 10)

pair = abba_row("pmos", "m1", "m2", (50, 0.13, 10), (10, 0.13, 2), 0.0, 0.0)
pair_right = pair[-1][1].x + pair[-1][1].width
pair_centre = pair_right / 2

# one implant over each row of PMOS units, so the gaps between them close
rect("pSD", -0.18, -0.3, pair_right + 0.18, 5.3)

# pair n-well on cs, tied by an ntap under the source bar
rect("NWell", -1.0, -2.8, pair_right + 1.0, 5.31)
place("ntap1", {"w": f"{pair_right:.2f}u", "l": "1u"}, 0.0, -2.3)

for kind, unit in pair[1:-1]:
    strap_y = 1.5 if kind == "m1" else 3.5
    unit.strap(strap_y)
    centre = unit.x + unit.width / 2
    gate_line = 6.5 if kind == "m1" else 7.5
    vwire("Metal1", centre, unit.gate_y, gate_line, 0.30)
    via1(centre, gate_line)

m1_units = [unit for kind, unit in pair if kind == "m1"]
m2_units = [unit for kind, unit in pair if kind == "m2"]
first, last = pair[1][1], pair[4][1]
hwire("Metal2", first.x, last.x + last.width, 1.5, 0.30)   # d1
hwire("Metal2", m2_units[0].x, m2_units[1].x + m2_units[1].width, 3.5, 0.30)   # out
ref_x = [u.x + u.width / 2 for u in m1_units]
ing_x = [u.x + u.width / 2 for u in m2_units]
hwire("Metal2", min(ref_x) - 0.2, max(ref_x) + 0.2, 6.5, 0.30)
hwire("Metal2", min(ing_x) - 0.2, max(ing_x) + 0.2, 7.5, 0.30)
label("Metal2", "ref", min(ref_x), 6.5)
label("Metal2", "ing", min(ing_x), 7.5)

# tail: two units each side, n-wells on vdd, 2 um from the pair's well
tail_x = [-3.0 - 0.31 - GAP - 2 * TAIL_UNIT, -3.0 - 0.31 - TAIL_UNIT]
tail_x += [pair_right + 1.0 + 2.0 + 0.31, pair_right + 1.0 + 2.0 + 0.31 + TAIL_UNIT + GAP]
tail = [Mos("pmos", 200, 0.5, 10, tx, 0.0) for tx in tail_x]
left_tap = tail_x[0] - 2.0
right_tap = tail_x[3] + TAIL_UNIT + 1.0
rect("NWell", left_tap - 0.5, -0.81, tail_x[1] + TAIL_UNIT + 0.31, 20.81)
rect("NWell", tail_x[2] - 0.31, -0.81, right_tap + 1.5, 20.81)
for left, right in ((tail[0], tail[1]), (tail[2], tail[3])):
    rect("pSD", left.x - 0.18, -0.3, right.x + TAIL_UNIT + 0.18, 20.3)
for tap_x in (left_tap, right_tap):
    place("ntap1", {"w": "1u", "l": "20u"}, tap_x, 0.0)
    via1(tap_x + 0.5, 10.0)
for unit in tail:
    unit.gate()
    unit.bar()
    unit.strap(10.0)
    centre = unit.x + unit.width / 2
    vwire("Metal1", centre, unit.gate_y, 21.5, 0.30)
    via1(centre, 21.5)
hwire("Metal2", left_tap, right_tap + 1.0, 10.0, 0.40)     # vdd
hwire("Metal2", tail[0].x + TAIL_UNIT / 2 - 0.2, tail[3].x + TAIL_UNIT / 2 + 0.2, 21.5, 0.30)
label("Metal2", "vdd", left_tap + 0.5, 10.0)
label("Metal2", "vbp", tail[0].x + TAIL_UNIT / 2, 21.5)

# cs: one Metal1 bar under the whole row, joined to the pair's well tie
hwire("Metal1", tail[0].bar_x[0], tail[3].bar_x[1], -0.65, 0.30)
rect("Metal1", 0.1, -2.2, pair_right - 0.1, -0.5)

# row 2: NMOS mirror, ABBA under the pair, gates towards it
MIRROR_UNIT = mos_width(0.5, 8)
MIRROR_DUMMY = mos_width(0.5, 2)
mirror_width = 2 * MIRROR_DUMMY + 4 * MIRROR_UNIT + 5 * GAP
mirror = abba_row("nmos", "m3", "m4", (80, 0.5, 8), (20, 0.5, 2), pair_centre - mirror_width / 2, -14.5)
mirror_left = mirror[0][1].x
mirror_right = mirror[-1][1].x + mirror[-1][1].width
for kind, unit in mirror[1:-1]:
    unit.strap(-7.5 if kind == "m3" else -11.5)
inner = [unit for kind, unit in mirror if kind != "dummy"]
hwire("Metal1", inner[0].gate_x[0], inner[-1].gate_x[1], inner[0].gate_y, 0.26)
hwire("Metal1", mirror[0][1].bar_x[0], mirror[-1][1].bar_x[1], inner[0].bar_y, 0.30)
hwire("Metal2", inner[0].x, inner[-1].x + inner[-1].width, -7.5, 0.30)    # d1
hwire("Metal2", inner[1].x, inner[2].x + inner[2].width, -11.5, 0.30)   # out
label("Metal1", "vss", mirror_left + 1.0, inner[0].bar_y)

# substrate tie under the mirror
tie_left, tie_right = -5.0, 32.5
place("ptap1", {"w": f"{tie_right - tie_left:.2f}u", "l": "1u"}, tie_left, -16.9)
rect("Metal1", mirror_left, -16.0, mirror_right, -15.15)

# d1 and out from the pair's drains down to the mirror's
D1_X = [ref_x[0], ref_x[1]]
OUT_X = [ing_x[0]]
for xd in D1_X:
    vwire("Metal3", xd, -7.5 - 0.2, 1.5 + 0.2, 0.40)
    via2(xd, 1.5)
    via2(xd, -7.5)
    via12(xd, inner[0].gate_y)
for xo in OUT_X:
    vwire("Metal3", xo, -11.5 - 0.2, 3.5 + 0.2, 0.40)
    via2(xo, 3.5)
    via2(xo, -11.5)

# row 3: one rppd array, dummy, R_L (2), R_H (8), dummy
R_PITCH = 2.9
R_BOTTOM = -25.83
array_left = pair_centre - (11 * R_PITCH + 2.0) / 2
r_x = [array_left + k * R_PITCH for k in range(12)]
for rx in r_x:
    place("rppd", {"w": "2u", "l": "6.9u", "b": 0}, rx, R_BOTTOM)
pad_low, pad_high = R_BOTTOM - 0.28, R_BOTTOM + 6.9 + 0.28


def jumper(k, y):
    rect("Metal1", r_x[k] + 1.9, y - 0.15, r_x[k + 1] + 0.1, y + 0.15)


jumper(1, pad_high)
for k in (3, 5, 7, 9):
    jumper(k, pad_high)
for k in (4, 6, 8):
    jumper(k, pad_low)

# dummies tied to the substrate ties above and below
BOTTOM_TIE = -37.0
for k, edge in ((0, r_x[0] - 0.45), (11, r_x[11] + 2.45)):
    vwire("Metal1", edge, BOTTOM_TIE, -16.2, 0.30)
    hwire("Metal1", min(edge, r_x[k] + 0.1), max(edge, r_x[k] + 1.9), pad_low, 0.30)
    hwire("Metal1", min(edge, r_x[k] + 0.1), max(edge, r_x[k] + 1.9), pad_high, 0.30)

# out: both branch ends on Metal2 over the resistor bodies
OUT_LINE = R_BOTTOM + 0.6
for k in (2, 10):
    via1(r_x[k] + 1.0, pad_low)
    vwire("Metal2", r_x[k] + 1.0, pad_low, OUT_LINE, 0.30)
hwire("Metal2", r_x[2] + 0.85, r_x[10] + 1.15, OUT_LINE, 0.30)
OUT_DROP = OUT_X[0]
vwire("Metal3", OUT_DROP, OUT_LINE - 0.2, -11.5, 0.40)
via2(OUT_DROP, OUT_LINE)
label("Metal1", "sw_l", r_x[1] + 0.3, pad_low, 0.08)
label("Metal1", "sw_h", r_x[3] + 0.3, pad_low, 0.08)

# switches under the start of each branch, drains up to the pads
SWITCH_TOP = -27.6
s_l = Mos("nmos", 20, 0.13, 4, r_x[1] + 1.0 - mos_width(0.13, 4) / 2, SWITCH_TOP - 5.0, gate_up=False)
s_h = Mos("nmos", 5, 0.13, 2, r_x[3] + 1.0 - mos_width(0.13, 2) / 2, SWITCH_TOP - 2.5, gate_up=False)
IN_LINE = SWITCH_TOP - 1.25
for switch, k in ((s_l, 1), (s_h, 3)):
    switch.gate()
    switch.bar()
    rect("Metal1", r_x[k] + 0.3, switch.bar_y, r_x[k] + 1.7, pad_low)
    switch.strap(IN_LINE)
hwire("Metal2", s_l.odd()[0] - 0.2, s_h.odd()[-1] + 0.2, IN_LINE, 0.30)
label("Metal2", "in", s_h.odd()[-1], IN_LINE)

# feedback capacitors beside their branches, top plates to out on Metal3
CAP_LINE = -17.3
mim(5, 5, -12.5, -25.5, -10.0, CAP_LINE)
mim(3, 3, r_x[11] + 5.5, -25.0, r_x[11] + 7.0, CAP_LINE)
for tx in (-10.0, r_x[11] + 7.0):
    stack(tx, CAP_LINE, "Metal3", "Metal5")
hwire("Metal3", -10.2, r_x[11] + 7.2, CAP_LINE, 0.40)
label("Metal3", "out", OUT_DROP, CAP_LINE)

# bottom plates: sw_l and sw_h on Metal4 from the branch starts
for k, plate_x, stub in ((1, -6.4, (-6.9, -5.9)), (3, r_x[11] + 4.6, (r_x[11] + 4.4, r_x[11] + 5.4))):
    stack(r_x[k] + 1.0, pad_low, "Metal1", "Metal4")
    hwire("Metal4", min(r_x[k] + 1.0, plate_x) - 0.2, max(r_x[k] + 1.0, plate_x) + 0.2, pad_low, 0.40)
    vwire("Metal4", plate_x, pad_low - 0.2, -22.8, 0.40)
    rect("Metal5", stub[0], -23.5, stub[1], -22.5)
    via("Metal4", "Metal5", "Via4", plate_x, -23.0, STACK_PAD)

# range inverter at the bottom left, vdd brought down on Metal3
INV_TOP = -29.0
inv_p = Mos("pmos", 2, 0.13, 1, -20.5, INV_TOP - 2.0)
inv_n = Mos("nmos", 1, 0.13, 1, -16.5, INV_TOP - 1.0)
for unit in (inv_p, inv_n):
    unit.gate()
    unit.bar()
    unit.strap(INV_TOP - 0.5)
hwire("Metal1", inv_p.gate_x[0], inv_n.gate_x[1], inv_p.gate_y, 0.26)
rect("NWell", -23.2, INV_TOP - 3.5, inv_p.x + inv_p.width + 0.6, INV_TOP + 1.0)
place("ntap1", {"w": "1u", "l": "2u"}, -22.6, INV_TOP - 2.0)
hwire("Metal1", -22.1, inv_p.bar_x[1], inv_p.bar_y, 0.30)
vwire("Metal1", -22.1, inv_p.bar_y, INV_TOP - 1.8, 0.40)
VDD_X = left_tap + 0.5
vwire("Metal3", VDD_X, inv_p.bar_y - 0.2, 10.2, 0.40)
via2(VDD_X, 10.0)
stack(VDD_X, inv_p.bar_y, "Metal1", "Metal3")
hwire("Metal1", VDD_X, -22.1, inv_p.bar_y, 0.30)

# rngb to S_L's gate
RNGB_LINE = INV_TOP - 0.5
hwire("Metal2", inv_p.odd()[0] - 0.2, s_l.gate_x[0] + 0.3, RNGB_LINE, 0.30)
vwire("Metal3", s_l.gate_x[0] + 0.3, s_l.gate_y - 0.2, RNGB_LINE + 0.2, 0.40)
via2(s_l.gate_x[0] + 0.3, RNGB_LINE)
via12(s_l.gate_x[0] + 0.3, s_l.gate_y)

# rng: inverter input and S_H's gate, on Metal3 under the switches
RNG_LINE = -34.6
rng_x = inv_n.gate_x[1] + 0.4
rect("Metal1", inv_n.gate_x[1] - 0.1, inv_n.gate_y - 0.13, rng_x + 0.2, inv_n.gate_y + 0.13)
via12(rng_x, inv_n.gate_y)
vwire("Metal3", rng_x, RNG_LINE - 0.2, inv_n.gate_y, 0.40)
hwire("Metal3", rng_x - 0.2, s_h.gate_x[1] - 0.3 + 0.2, RNG_LINE, 0.40)
vwire("Metal3", s_h.gate_x[1] - 0.3, RNG_LINE, s_h.gate_y, 0.40)
via12(s_h.gate_x[1] - 0.3, s_h.gate_y)
label("Metal3", "rng", rng_x, RNG_LINE)

# substrate tie along the bottom, the inverter's source down to it
place("ptap1", {"w": f"{r_x[11] + 3.5 + 22.0:.2f}u", "l": "1u"}, -22.0, BOTTOM_TIE - 0.5)
vwire("Metal1", inv_n.bar_x[0] + 0.08, BOTTOM_TIE, inv_n.bar_y, 0.30)

out_path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "tia_core.gds")
os.makedirs(os.path.dirname(out_path), exist_ok=True)
layout.write(out_path)
print(f"tia_core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {os.path.normpath(out_path)}")
