# Writes build/gds/tia_core.gds: the drawn feedback core, from the kit's PCells
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import GAP, STACK_PAD, Drawing, mos_width  # noqa: E402

sheet = Drawing("tia_core")
rect, place, label, hwire, vwire = sheet.rect, sheet.place, sheet.label, sheet.hwire, sheet.vwire
via, via1, via2, via12, stack, mim = sheet.via, sheet.via1, sheet.via2, sheet.via12, sheet.stack, sheet.mim
Mos, abba_row = sheet.mos, sheet.abba_row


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

# row 3: one rppd array, dummy, R_L, R_H, R_M, dummy, ending on the tail's
# right edge. Its left end is the fixed one, so that a longer branch grows
# to the right, away from the decoder
R_L_UNITS, R_H_UNITS, R_M_UNITS = 2, 13, 5
R_PITCH = 2.9
R_BOTTOM = -25.83
ARRAY_LEFT = -11.25
r_x = [ARRAY_LEFT + k * R_PITCH for k in range(R_L_UNITS + R_H_UNITS + R_M_UNITS + 2)]
for rx in r_x:
    place("rppd", {"w": "2u", "l": "6.9u", "b": 0}, rx, R_BOTTOM)
pad_low, pad_high = R_BOTTOM - 0.28, R_BOTTOM + 6.9 + 0.28


def jumper(k, y):
    rect("Metal1", r_x[k] + 1.9, y - 0.15, r_x[k + 1] + 0.1, y + 0.15)


# a branch from the bottom of unit start, count units in direction step,
# zigzagging on the pads; returns its last unit and the pad it ends on
def chain(start, count, step):
    y = pad_low
    for n in range(count):
        y = pad_high if y == pad_low else pad_low
        if n < count - 1:
            jumper(min(start + n * step, start + (n + 1) * step), y)
    return start + (count - 1) * step, y


# R_H runs from its far end back towards R_L, so that both meet out in the
# gap between them and no out strap crosses the array
high_start = R_L_UNITS + R_H_UNITS
mid_start = high_start + 1
low_end = chain(1, R_L_UNITS, 1)
high_end = chain(high_start, R_H_UNITS, -1)
mid_end = chain(mid_start, R_M_UNITS, 1)

# substrate tie under the mirror, wide enough for the dummies and the pull-down
tie_left, tie_right = r_x[0] - 0.75, r_x[-1]
place("ptap1", {"w": f"{tie_right - tie_left:.2f}u", "l": "1u"}, tie_left, -16.9)
rect("Metal1", mirror_left, -16.0, mirror_right, -15.15)

# dummies tied to the substrate ties: the left one above only, as the
# decoder sits below it, and the right one from the gap on its left
BOTTOM_TIE = -37.0
for k, edge, low in ((0, r_x[0] - 0.45, pad_low - 0.15), (-1, r_x[-1] - 0.45, BOTTOM_TIE)):
    vwire("Metal1", edge, low, -16.2, 0.30)
    hwire("Metal1", min(edge, r_x[k] + 0.1), max(edge, r_x[k] + 1.9), pad_low, 0.30)
    hwire("Metal1", min(edge, r_x[k] + 0.1), max(edge, r_x[k] + 1.9), pad_high, 0.30)

# out: R_L's and R_H's ends up the gap between them, R_M's end straight up
CAP_LINE = -17.3
OUT_GAP = r_x[low_end[0]] + 2.45
hwire("Metal1", r_x[low_end[0]] + 1.9, OUT_GAP + 0.15, low_end[1], 0.30)
hwire("Metal1", OUT_GAP - 0.15, r_x[high_end[0]] + 0.1, high_end[1], 0.30)
for end in (low_end, high_end):
    via1(OUT_GAP, end[1])
vwire("Metal2", OUT_GAP, pad_low, CAP_LINE, 0.30)
via2(OUT_GAP, CAP_LINE)
R_M_END = r_x[mid_end[0]] + 1.0
vwire("Metal1", R_M_END, mid_end[1], CAP_LINE, 0.30)
via12(R_M_END, CAP_LINE)
vwire("Metal3", OUT_X[0], CAP_LINE - 0.2, -11.5, 0.40)
label("Metal1", "sw_l", r_x[1] + 0.3, pad_low, 0.08)
label("Metal1", "sw_h", r_x[high_start] + 0.3, pad_low, 0.08)
label("Metal1", "sw_m", r_x[mid_start] + 0.3, pad_low, 0.08)

# output pull-down right of the mirror, drain down onto R_M's end
pull_down = Mos("nmos", 0.5, 0.13, 1, R_M_END - 0.66, -15.5)
pull_down.gate()
rect("Metal1", pull_down.stripe_x(0) - 0.08, -15.93, pull_down.stripe_x(0) + 0.08, -15.5)
via1(R_M_END, -15.25)
vwire("Metal2", R_M_END, CAP_LINE, -15.25, 0.30)
pd_x = (pull_down.gate_x[0] + pull_down.gate_x[1]) / 2
via1(pd_x, pull_down.gate_y, STACK_PAD)
label("Metal2", "pd", pd_x, pull_down.gate_y)

# switches under the start of each branch, drains up to the pads
SWITCH_TOP = -27.6
s_l = Mos("nmos", 20, 0.13, 4, r_x[1] + 1.0 - mos_width(0.13, 4) / 2, SWITCH_TOP - 5.0, gate_up=False)
s_h = Mos("nmos", 5, 0.13, 2, r_x[high_start] + 1.0 - mos_width(0.13, 2) / 2, SWITCH_TOP - 2.5, gate_up=False)
s_m = Mos("nmos", 8, 0.13, 2, r_x[mid_start] + 1.0 - mos_width(0.13, 2) / 2, SWITCH_TOP - 4.0, gate_up=False)
IN_LINE = SWITCH_TOP - 1.25
for switch, k in ((s_l, 1), (s_h, high_start), (s_m, mid_start)):
    switch.gate()
    switch.bar()
    rect("Metal1", r_x[k] + 0.3, switch.bar_y, r_x[k] + 1.7, pad_low)
    switch.strap(IN_LINE)
hwire("Metal2", s_l.odd()[0] - 0.2, s_m.odd()[-1] + 0.2, IN_LINE, 0.30)
label("Metal2", "in", s_h.odd()[-1], IN_LINE)

# feedback capacitors by their branches' starts, on either side of the out
# line so that their top plates reach it with the least TopMetal1. C_L's top
# plate stays where the macro lands out
CAP_TOP = CAP_LINE - 1.7
C_L_X, C_M_X = -16.88, r_x[mid_start] + 1.9
C_M_Y = CAP_LINE + 1.7
caps = [(5, C_L_X, CAP_TOP - 5, C_L_X + 3.9), (3, C_M_X, C_M_Y, C_M_X + 1.1)]
for w, cap_x, cap_y, top_x in caps:
    mim(w, w, cap_x, cap_y, top_x, CAP_LINE)
    stack(top_x, CAP_LINE, "Metal3", "Metal5")
hwire("Metal3", caps[0][3] - 0.2, R_M_END + 0.2, CAP_LINE, 0.40)
label("Metal3", "out", OUT_X[0], CAP_LINE)

# bottom plates on Metal4 from the branch starts, sw_m's straight up past
# the out line
for k, edge, plate_x, stub_y in ((1, C_L_X + 5.6, C_L_X + 5.9, CAP_TOP - 4.0),
                                 (mid_start, C_M_X - 0.6, C_M_X - 0.9, C_M_Y + 1.5)):
    start = r_x[k] + 1.0
    stack(start, pad_low, "Metal1", "Metal4")
    hwire("Metal4", min(start, plate_x) - 0.2, max(start, plate_x) + 0.2, pad_low, 0.40)
    vwire("Metal4", plate_x, min(pad_low, stub_y) - 0.2, max(pad_low, stub_y) + 0.2, 0.40)
    rect("Metal5", edge - 0.5, stub_y - 0.5, edge + 0.5, stub_y + 0.5)
    via("Metal4", "Metal5", "Via4", plate_x, stub_y, STACK_PAD)

# range decoder at the bottom left. Each column is one gate input: a PMOS
# over an NMOS on one poly line, contacted in the gap on its left, where the
# inputs run on Metal2 and rng1b on Metal1
DEC_N, DEC_P = -34.2, -31.0
TRACK = {"rng1": DEC_N + 1.4, "rng0": DEC_N + 2.1, "rng0b": DEC_N + 2.8, "rng1b": DEC_N + 2.8}
VDD_RAIL = -26.4
VDD_X = left_tap + 0.5
columns = [(2, "rng1"), (2, "rng1b"), (2, "rng0"), (4, "rng1"), (4, "rng0b"), (4, "rng1"), (4, "rng0")]
dec_x = [-22.4 + 1.6 * k for k in range(len(columns))]
for x, (p_w, net) in zip(dec_x, columns):
    place("pmos", {"w": f"{p_w}u", "l": "0.13u", "ng": 1}, x, DEC_P)
    place("nmos", {"w": "1u", "l": "0.13u", "ng": 1}, x, DEC_N)
    track = TRACK[net]
    rect("GatPoly", x + 0.34, DEC_N + 1.0, x + 0.47, DEC_P)
    rect("GatPoly", x - 0.45, track - 0.15, x + 0.47, track + 0.15)
    rect("Cont", x - 0.38, track - 0.08, x - 0.22, track + 0.08)
    if net == "rng1b":
        rect("Metal1", x - 0.43, track - 0.13, x - 0.17, track + 0.13)
    else:
        via1(x - 0.30, track, STACK_PAD)
left, right = [x + 0.15 for x in dec_x], [x + 0.66 for x in dec_x]


def stripe(x, y1, y2):
    rect("Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


# supplies: PMOS sources up to the rail, NMOS sources down to the tie
for c in (0, 1, 2, 3, 5):
    stripe(left[c], DEC_P + columns[c][0], VDD_RAIL)
for xs in (left[0], left[1], left[2], right[3], left[4], right[5], left[6]):
    stripe(xs, DEC_N, BOTTOM_TIE)
hwire("Metal1", VDD_X - 0.5, right[6], VDD_RAIL, 0.40)

# gate outputs: inverters and the NORs' PMOS drains down to the NMOS drains
SELL_LINE, SELH_LINE, SELM_LINE = DEC_N - 0.55, DEC_N - 1.2, DEC_N - 1.85
stripe(right[0], DEC_N + 1.0, DEC_P)
stripe(right[1], SELH_LINE, DEC_P)
stripe(right[2], DEC_N + 1.0, DEC_P)
stripe(right[4], SELM_LINE, DEC_P)
stripe(right[6], SELL_LINE, DEC_P)

# NORs: series PMOS joined on Metal1, parallel NMOS drains on Metal2
for c in (3, 5):
    hwire("Metal1", right[c] - 0.08, left[c + 1] + 0.08, DEC_P + 2.0, 0.30)
    via1(left[c], DEC_N + 0.5)
    via1(right[c + 1], DEC_N + 0.5)
    hwire("Metal2", left[c], right[c + 1], DEC_N + 0.5, 0.30)

# inputs and the inverted ones
hwire("Metal1", right[0], dec_x[1] - 0.17, TRACK["rng1b"], 0.26)
via1(right[2], TRACK["rng0b"])
hwire("Metal2", dec_x[0] - 0.5, dec_x[5] - 0.1, TRACK["rng1"], 0.30)
hwire("Metal2", dec_x[2] - 0.5, dec_x[6] - 0.1, TRACK["rng0"], 0.30)
hwire("Metal2", right[2] - 0.15, dec_x[6] - 0.1, TRACK["rng0b"], 0.30)
label("Metal2", "rng1", dec_x[0] - 0.3, TRACK["rng1"])
label("Metal2", "rng0", dec_x[2] - 0.3, TRACK["rng0"])

# well and its tie, vdd brought down on Metal3
rect("NWell", VDD_X - 0.8, DEC_P - 0.31, dec_x[6] + 1.12, VDD_RAIL + 0.3)
place("ntap1", {"w": "1u", "l": "2u"}, VDD_X - 0.5, DEC_P + 2.0)
rect("Metal1", VDD_X - 0.42, DEC_P + 3.9, VDD_X + 0.42, VDD_RAIL)
vwire("Metal3", VDD_X, VDD_RAIL - 0.2, 10.2, 0.40)
via2(VDD_X, 10.0)
stack(VDD_X, VDD_RAIL, "Metal1", "Metal3")

# decoder outputs to the switch gates on Metal3 under the switches
for line, xs, switch, gate_x in ((SELL_LINE, right[6], s_l, s_l.gate_x[0] + 0.3),
                                 (SELH_LINE, right[1], s_h, s_h.gate_x[1] - 0.3),
                                 (SELM_LINE, right[4], s_m, s_m.gate_x[1] - 0.3)):
    stack(xs, line, "Metal1", "Metal3")
    hwire("Metal3", xs - 0.2, gate_x + 0.2, line, 0.40)
    vwire("Metal3", gate_x, line - 0.2, switch.gate_y, 0.40)
    via12(gate_x, switch.gate_y)

# substrate tie along the bottom
place("ptap1", {"w": f"{r_x[-1] + 2.0 - VDD_X + 0.5:.2f}u", "l": "1u"}, VDD_X - 0.5, BOTTOM_TIE - 0.5)

sheet.write()
