# Writes build/gds/tia_detect.gds: the detector's followers, threshold string, comparators, bias, catchers and flops
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import PAD, STACK_PAD, Drawing  # noqa: E402

sheet = Drawing("tia_detect")
rect, place, label, hwire, vwire = sheet.rect, sheet.place, sheet.label, sheet.hwire, sheet.vwire
via, via1, via2, stack = sheet.via, sheet.via1, sheet.via2, sheet.stack

SUPPLIES = ("vdd", "vss", "vddl")
TRACK_PITCH = 0.52
TRUNK_SPACE = 0.6
PART_GAP = 0.3
RAIL_GAP = 0.6
HEAD_ON = 0.5   # Metal2 stubs closer than this in x must not meet in y


# Every device is one finger. Its gate is contacted on a poly bar on the
# channel side, left of the device (L), right of it (R) or, from 1 um of
# length, over the middle (C). Supply stripes run out to the row's tie on
# Metal1, and every other terminal rises on Metal2 to its net's Metal3 track.
class Part:
    def __init__(self, kind, w, l, left, gate, right, side=None):
        self.kind, self.w, self.l = kind, w, l
        self.nets = (left, gate, right)
        self.side = side or ("C" if l >= 1 else "L")
        self.active = 0.68 + l

    def gate_offset(self):
        return {"L": -0.5, "R": self.active + 0.5, "C": 0.34 + self.l / 2}[self.side]

    def extent(self):
        gate = self.gate_offset()
        return min(0.0, gate - 0.2), max(self.active, gate + 0.2)

    def terminals(self, x):
        stripes = (x + 0.15, x + 0.53 + self.l)
        return [(self.nets[0], stripes[0], "stripe"), (self.nets[1], x + self.gate_offset(), "gate"),
                (self.nets[2], stripes[1], "stripe")]


def nmos(w, l, left, gate, right, side=None):
    return Part("nmos", w, l, left, gate, right, side)


def pmos(w, l, left, gate, right, side=None):
    return Part("pmos", w, l, left, gate, right, side)


# Columns left to right. A column may slide right by up to a micron, to meet
# as few of avoid's terminals (net, x) head on as it can.
def pack(columns, x, avoid=()):
    placed = []
    for column in columns:
        low = min(part.extent()[0] for part in column)
        high = max(part.extent()[1] for part in column)

        def clashes(origin):
            return sum(net != other and net not in SUPPLIES and abs(tx - ox) < HEAD_ON
                       for part in column for net, tx, _ in part.terminals(origin) for other, ox in avoid)
        origin = min((x - low + 0.05 * step for step in range(21)), key=lambda at: (clashes(at), at))
        placed.append([(part, origin) for part in column])
        x = origin + high + PART_GAP
    return placed


def row(placed, index):
    return [column[index] for column in placed]


def row_span(parts):
    return min(x + part.extent()[0] for part, x in parts), max(x + part.extent()[1] for part, x in parts)


# A routing channel between a row facing up (below it) and a row facing down
# (above it). Each net gets one Metal3 track, shared along x by the left-edge
# rule. Where stubs from the two rows meet head on, the lower row's net must
# take the lower track.
class Channel:
    def __init__(self, below, above):
        self.terminals = []
        for parts, side in ((below, "below"), (above, "above")):
            for part, x in parts:
                self.terminals += [(net, tx, side) for net, tx, _ in part.terminals(x) if net not in SUPPLIES]
        self.tracks = {}

    def assign(self, trunks, right_edge):
        spans = {}
        for net, x, _ in self.terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            if net in trunks:
                low, high = min(low, trunks[net]), max(high, trunks[net])
            if net in EDGE_RIGHT:
                high = right_edge
            if high - low < 0.4:
                low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
            spans[net] = (low, high)
        lower = {net: set() for net in spans}
        for net_a, x_a, side_a in self.terminals:
            for net_b, x_b, side_b in self.terminals:
                if side_a == "below" and side_b == "above" and net_a != net_b and abs(x_a - x_b) < HEAD_ON:
                    lower[net_b].add(net_a)
        waiting = sorted(spans, key=lambda net: spans[net][0])
        while waiting:
            end, taken = -1e9, []
            for net in waiting:
                if not lower[net] - set(self.tracks) and spans[net][0] - end >= 0.6:
                    taken.append(net)
                    end = spans[net][1]
            if not taken:
                raise RuntimeError(f"tracks: the nets {waiting} wait on each other")
            track = len(set(self.tracks.values()))
            for net in taken:
                self.tracks[net] = track
                waiting.remove(net)
        self.count = len(set(self.tracks.values()))
        self.spans = spans

    def y(self, net):
        return self.first + self.tracks[net] * TRACK_PITCH

    @property
    def last(self):
        return self.first + (self.count - 1) * TRACK_PITCH


# nets that leave on the right edge on their track, and on the bottom edge on a trunk
EDGE_RIGHT = ("iref_th",)
EDGE_BOTTOM = ("clk", "pd", "clkg", "over", "under")


# band A, the logic: NMOS under PMOS in columns, both facing one channel.
# Its PMOS sources are on vddl, the logic's own supply, on a rail of their
# own under the n-well tie; their bodies stay on the tie's vdd. The
# power-down inverter, first from the left, stays on vdd past the rail's end.
# In the transmission gates the PMOS gate is contacted on the right, so that
# clkg and clkb never meet head on
# The flops read on the fall of clkg: their clock is clkb, and the master's
# feedback is a NAND with pdb, which clears them in power-down
def flop(d, q, name, clk="clkb", clkb="clkg"):
    m1, m2, m3, m3mid, s1, s3, hold = (f"{name}_{node}" for node in ("m1", "m2", "m3", "m3mid", "s1", "s3", "hold"))
    return [
        (nmos(0.5, 0.13, d, clkb, m1), pmos(1, 0.13, d, clk, m1, "R")),
        (nmos(0.5, 0.13, "vss", m1, m2), pmos(1, 0.13, "vddl", m1, m2)),
        (nmos(1, 0.13, m3mid, m2, m3), pmos(1, 0.13, "vddl", m2, m3)),
        (nmos(1, 0.13, "vss", "pdb", m3mid), pmos(1, 0.13, "vddl", "pdb", m3)),
        (nmos(0.5, 0.13, m3, clk, m1), pmos(1, 0.13, m3, clkb, m1, "R")),
        (nmos(0.5, 0.13, m2, clk, s1), pmos(1, 0.13, m2, clkb, s1, "R")),
        (nmos(0.5, 0.13, "vss", s1, hold), pmos(1, 0.13, "vddl", s1, hold)),
        (nmos(0.5, 0.13, "vss", hold, s3), pmos(1, 0.13, "vddl", hold, s3)),
        (nmos(0.5, 0.13, s3, clkb, s1), pmos(1, 0.13, s3, clk, s1, "R")),
        (nmos(0.5, 0.13, "vss", hold, q), pmos(1, 0.13, "vddl", hold, q)),
    ]


# event catcher: setn low sets q; clr clears it once setn is high
def catcher(setn, q, qb, name):
    hold, keep = f"{name}_hold", f"{name}_keep"
    return [
        (nmos(0.5, 0.13, hold, setn, q), pmos(1, 0.13, "vddl", setn, q)),
        (nmos(0.5, 0.13, "vss", qb, hold), pmos(1, 0.13, keep, qb, q)),
        (nmos(0.5, 0.13, "vss", "clr", hold), pmos(1, 0.13, "vddl", "clr", keep)),
        (nmos(0.5, 0.13, "vss", q, qb), pmos(1, 0.13, "vddl", q, qb)),
    ]


def inverter(a, y, wn=0.5, wp=1, l=0.13, supply="vddl"):
    return (nmos(wn, l, "vss", a, y), pmos(wp, l, supply, a, y))


# the clear: clr = nor(clkg, dlyc), dlyc = nor(clkg, pd) on slow devices
clear = [
    (nmos(0.5, 1, "vss", "pd", "dlyc"), pmos(0.5, 1, "vddl", "pd", "dlymid")),
    (nmos(0.5, 1, "vss", "clkg", "dlyc"), pmos(0.5, 1, "dlymid", "clkg", "dlyc")),
    (nmos(0.5, 0.13, "vss", "clkg", "clr"), pmos(1, 0.13, "vddl", "clkg", "clrmid")),
    (nmos(0.5, 0.13, "vss", "dlyc", "clr"), pmos(1, 0.13, "clrmid", "dlyc", "clr")),
]

logic = [
    (nmos(0.5, 0.13, "vss", "pd", "pdb"), pmos(1, 0.13, "vdd", "pd", "pdb")),
    inverter("underraw", "aboven", supply="vdd"),
    (nmos(1, 0.13, "gatemid", "clk", "clkb"), pmos(1, 0.13, "vddl", "clk", "clkb")),
    (nmos(1, 0.13, "vss", "pdb", "gatemid"), pmos(1, 0.13, "vddl", "pdb", "clkb")),
    (nmos(1, 0.13, "vss", "clkb", "clkg"), pmos(2, 0.13, "vddl", "clkb", "clkg")),
] + clear + catcher("overraw", "overseen", "overseenb", "catchover") \
    + catcher("aboven", "aboveseen", "aboveseenb", "catchabove") \
    + flop("overseenb", "over", "flopover") + flop("aboveseen", "under", "flopunder")


# band B: PMOS under NMOS, both facing one channel
def comparator_pmos(name):
    return [
        (pmos(4, 0.5, "vdd", f"{name}_diode", f"{name}_diode"),),
        (pmos(4, 0.5, "vdd", f"{name}_diode", f"{name}_first"),),
        (pmos(0.5, 0.13, "vdd", "pdb", f"{name}_first"),),
        (pmos(4, 0.5, "vdd", f"{name}_first", f"{name}_rail"),),
        (pmos(1, 0.13, "vdd", f"{name}_rail", f"{name}raw"),),
    ]


def comparator_nmos(name, minus, plus):
    return [
        (nmos(4, 1, f"{name}_tail", minus, f"{name}_diode"),),
        (nmos(4, 1, f"{name}_tail", plus, f"{name}_first"),),
        (nmos(0.5, 0.13, "vss", "pd", f"{name}_rail"),),
        (nmos(0.5, 0.13, "vss", f"{name}_rail", f"{name}raw"),),
    ]


def source(drain):
    return (pmos(8, 2, "vdd", "pbias", drain),)


def unit(drain):
    return (nmos(2, 2, "vss", "iref_th", drain),)


# the second stages' 2.5 uA sinks, half a unit
def half_unit(drain):
    return (nmos(1, 2, "vss", "iref_th", drain),)


# the 10 uA sources and the bias diode as A B C B A; the NMOS units in one run
analog_pmos = comparator_pmos("over") + [
    source("top"), source("outf"), source("pbias"), source("outf"), source("top"),
] + comparator_pmos("under") + [(pmos(0.5, 0.13, "vdd", "pdb", "pbias"),)]
analog_nmos = comparator_nmos("over", "top", "outc") + [
    unit("over_tail"), half_unit("over_rail"), unit("iref_th"), unit("pbias"), unit("iref_th"),
    half_unit("under_rail"), unit("under_tail"),
] + comparator_nmos("under", "outc", "tapu") + [(nmos(0.5, 0.13, "vss", "pd", "iref_th"),)]

# x: the rows from LEFT; the string row, the folded lift resistor on the left
# edge and the two supply lines set the outline
LEFT = 4.2
VDD_X = 0.4
STRING_X, R_PITCH = 3.2, 2.18
string_x = [STRING_X + R_PITCH * k for k in range(26)]
LIFT_X, SHIFT_X = 2.3, 3.3
FOLLOW_OUT_X = 6.64
FOLLOW_REF_X = FOLLOW_OUT_X + 5.43

logic_placed = pack(logic, LEFT)
nmos_b = row(pack(analog_nmos, LEFT), 0)
pmos_b = row(pack(analog_pmos, LEFT, [(net, tx) for part, x in nmos_b for net, tx, _ in part.terminals(x)]), 0)
nmos_a, pmos_a = row(logic_placed, 0), row(logic_placed, 1)
channel_a, channel_b = Channel(nmos_a, pmos_a), Channel(pmos_b, nmos_b)

# the outline: the string row, or the logic band with the gate and the unit
# on vddl right of it, whichever is wider; then the vss line
band_right = max(row_span(nmos_a)[1], row_span(pmos_b)[1], row_span(nmos_b)[1])
DECAP_X = band_right + 1.7
DECAP_L, DECAP_W = 8.0, 8.0
WIDTH = max(string_x[-1] + 2.0 + 1.3, DECAP_X + max(DECAP_L + 0.9, 3.4) + 1.3)
VSS_X = WIDTH - 0.4

# trunks: Metal4 columns from band C down to channel B, between the channels,
# and to the bottom edge
OUTC_X, OUTF_X = 2.8, 4.3
trunks = {"outc": OUTC_X, "outf": OUTF_X, "top": string_x[24] + 1.0, "tapu": string_x[9] + 2.09}
for net in ["pd", "pdb", "overraw", "underraw", "clk", "clkg", "over", "under"]:
    xs = [x for channel in (channel_a, channel_b) for name, x, _ in channel.terminals if name == net]
    want = LEFT if net in EDGE_BOTTOM else sum(xs) / len(xs)
    for step in range(400):
        x = round(want + (step // 2 + 0.5) * 0.1 * (1 if step % 2 else -1), 2)
        if x > LEFT and all(abs(x - other) >= TRUNK_SPACE for other in trunks.values()):
            trunks[net] = x
            break
for channel in (channel_a, channel_b):
    channel.assign(trunks, WIDTH)


# y: band A (logic) on the bottom tie, the n-well tie, band B (comparators,
# bias and sources), the substrate tie, band C (string and followers)
def tallest(parts):
    return max(part.w for part, _ in parts)


TIE_A = 0.0
N_A = TIE_A + 1.0 + RAIL_GAP
channel_a.first = N_A + tallest(nmos_a) + 0.40 + 0.5
P_A_TOP = channel_a.last + 0.5 + 0.40 + tallest(pmos_a)
VDDL_Y = P_A_TOP + 0.5
TIE_AB = VDDL_Y + 0.2 + RAIL_GAP
P_B = TIE_AB + 1.0 + RAIL_GAP
channel_b.first = P_B + tallest(pmos_b) + 0.40 + 0.5
N_B_TOP = channel_b.last + 0.5 + 0.40 + tallest(nmos_b)
TIE_BC = N_B_TOP + RAIL_GAP

stubs = []


def cont(x, y):
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# one device with its gate bar, stripe vias and supply strips; a device facing
# up has its channel above and its tie, whose Metal1 edge is at rail, below;
# rail may map each supply net to its own edge
def draw_part(part, x, y, up, channel, rail):
    place(part.kind, {"w": f"{part.w}u", "l": f"{part.l}u", "ng": 1}, x, y)
    top = y + part.w
    bar = (top + 0.18, top + 0.62) if up else (y - 0.62, y - 0.18)
    gate_y = (bar[0] + bar[1]) / 2
    for net, tx, kind in part.terminals(x):
        if kind == "gate":
            rect("GatPoly", min(tx - 0.15, x + 0.34), bar[0], max(tx + 0.15, x + 0.34 + part.l), bar[1])
            cont(tx, gate_y)
            rect("Metal1", tx - 0.2, gate_y - 0.2, tx + 0.2, gate_y + 0.2)
            via1(tx, gate_y)
            stubs.append((net, tx, gate_y, channel))
        elif net in SUPPLIES:
            edge = rail[net] if isinstance(rail, dict) else rail
            if up:
                rect("Metal1", tx - 0.08, edge - 0.05, tx + 0.08, y + 0.1)
            else:
                rect("Metal1", tx - 0.08, top - 0.1, tx + 0.08, edge + 0.05)
        else:
            stripe_y = top - 0.145 if up else y + 0.145
            via1(tx, stripe_y)
            stubs.append((net, tx, stripe_y, channel))


def draw_row(parts, up, base, channel, rail):
    for part, x in parts:
        draw_part(part, x, base if up else base - part.w, up, channel, rail)


draw_row(nmos_a, True, N_A, channel_a, TIE_A + 0.84)
draw_row(pmos_a, False, P_A_TOP, channel_a, {"vdd": TIE_AB + 0.16, "vddl": VDDL_Y - 0.2})
draw_row(pmos_b, True, P_B, channel_b, TIE_AB + 0.84)
draw_row(nmos_b, False, N_B_TOP, channel_b, TIE_BC + 0.16)

# ties and the n-well over both PMOS rows
logic_right = row_span(nmos_a)[1]
TIE_LEFT = LEFT - 0.9
place("ptap1", {"w": f"{DECAP_X + DECAP_L + 0.9 - TIE_LEFT:.2f}u", "l": "1u"}, TIE_LEFT, TIE_A)
place("ntap1", {"w": f"{band_right + 0.5 - TIE_LEFT:.2f}u", "l": "1u"}, TIE_LEFT, TIE_AB)
place("ptap1", {"w": f"{string_x[-1] + 2.0 - STRING_X:.2f}u", "l": "1u"}, STRING_X, TIE_BC)
p_low = min(P_A_TOP - part.w for part, _ in pmos_a)
p_high = P_B + tallest(pmos_b)
rect("NWell", TIE_LEFT - 0.31, p_low - 0.31, band_right + 0.81, p_high + 0.31)

# one implant over each PMOS row, so the gaps between devices close
low, high = row_span(pmos_a)
rect("pSD", low - 0.18, p_low - 0.3, high + 0.18, P_A_TOP + 0.3)
low, high = row_span(pmos_b)
rect("pSD", low - 0.18, P_B - 0.3, high + 0.18, p_high + 0.3)

# stubs and tracks. Stubs of one net that land on a track less than a via
# pitch apart share one via
landings = {}
for net, x, y, channel in stubs:
    ty = channel.y(net)
    vwire("Metal2", x, min(y, ty), max(y, ty), 0.2)
    landings.setdefault((net, ty), []).append(x)
for (net, ty), xs in landings.items():
    xs = sorted(set(xs))
    group = [xs[0]]
    for x in xs[1:] + [None]:
        if x is not None and x - group[-1] < HEAD_ON:
            group.append(x)
            continue
        via2(group[0], ty)
        if len(group) > 1:
            rect("Metal2", group[0] - PAD / 2, ty - PAD / 2, group[-1] + PAD / 2, ty + PAD / 2)
        group = [x]
for channel in (channel_a, channel_b):
    for net, (low, high) in channel.spans.items():
        end = WIDTH if net in EDGE_RIGHT else high + PAD / 2
        hwire("Metal3", low - PAD / 2, end, channel.y(net), PAD)


def via3(x, y, pad=PAD):
    via("Metal3", "Metal4", "Via3", x, y, pad)


trunk_ends = {}
for net, x in trunks.items():
    trunk_ends[net] = [channel.y(net) for channel in (channel_a, channel_b) if net in channel.tracks]
    for y in trunk_ends[net]:
        via3(x, y)

# bottom ports on Metal3 pads under their trunks, grouped at the left end
for net in EDGE_BOTTOM:
    x = trunks[net]
    via3(x, 0.3)
    rect("Metal3", x - 0.15, 0.0, x + 0.15, 0.6)
    label("Metal3", net, x, 0.3)
    trunk_ends[net].append(0.3)

# band C: the threshold string over the substrate, a dummy, units 1 to 24
# from the left and a dummy, zigzagging on their pads
Y_S = TIE_BC + 1.0 + 1.2
PAD_LOW, PAD_HIGH = (Y_S - 0.43, Y_S - 0.13), (Y_S + 7.03, Y_S + 7.33)
LOW_Y, HIGH_Y = Y_S - 0.28, Y_S + 7.18
for x in string_x:
    place("rppd", {"w": "2u", "l": "6.9u", "b": 0}, x, Y_S)
for k in range(1, 24):
    low, high = PAD_LOW if k % 2 else PAD_HIGH
    rect("Metal1", string_x[k] + 1.9, low, string_x[k + 1] + 0.1, high)

# second substrate tie over the string, under the followers; the dummies
# tied to both
TIE_C = Y_S + 7.51 + 0.6
place("ptap1", {"w": f"{string_x[-1] + 2.0 - STRING_X:.2f}u", "l": "1u"}, STRING_X, TIE_C)
for k in (0, 25):
    centre = string_x[k] + 1.0
    rect("Metal1", centre - 0.3, TIE_BC + 0.79, centre + 0.3, PAD_LOW[1])
    rect("Metal1", centre - 0.3, PAD_HIGH[0], centre + 0.3, TIE_C + 0.2)

# followers, each in its own well tied to its source, alike and side by side
F_Y = TIE_C + 1.0 + 0.7
TOP_EDGE = F_Y + 8.91


def follower(x, gate_net):
    place("pmos", {"w": "8u", "l": "0.5u", "ng": 1}, x, F_Y)
    place("ntap1", {"w": "1u", "l": "8u"}, x - 1.8, F_Y)
    rect("NWell", x - 2.04, F_Y - 0.31, x + 1.49, F_Y + 8.31)
    for y in (F_Y + 1.5, F_Y + 4.5, F_Y + 7.0):
        rect("Metal1", x - 1.0, y - 0.15, x + 0.2, y + 0.15)
    drain = x + 1.03
    rect("Metal1", drain - 0.08, TIE_C + 0.7, drain + 0.08, F_Y + 0.1)
    gate = x + 0.59
    rect("GatPoly", x + 0.34, F_Y + 8.18, x + 0.84, F_Y + 8.62)
    cont(gate, F_Y + 8.40)
    rect("Metal1", gate - 0.2, F_Y + 8.2, gate + 0.2, F_Y + 8.6)
    via1(gate, F_Y + 8.40)
    vwire("Metal2", gate, F_Y + 8.25, TOP_EDGE, 0.2)
    label("Metal2", gate_net, gate, TOP_EDGE - 0.2)
    return x + 0.15


out_source = follower(FOLLOW_OUT_X, "out")
ref_source = follower(FOLLOW_REF_X, "ref")

# reff: the ref follower's source to unit 1's top pad, along the tie under the out follower
REFF_Y = TIE_C + 0.5
UNIT1_X = string_x[1] + 1.0
via1(ref_source, F_Y + 0.3)
vwire("Metal2", ref_source, REFF_Y - 0.1, F_Y + 0.3, 0.2)
hwire("Metal2", UNIT1_X - 0.1, ref_source + 0.1, REFF_Y, 0.2)
vwire("Metal2", UNIT1_X, PAD_HIGH[0] + 0.15, REFF_Y + 0.1, 0.2)
via1(UNIT1_X, PAD_HIGH[0] + 0.15)

# the lift's 100 um rhigh, folded once down the left edge with both pads at the
# top. The kit's model takes a bend as 2 l plus 0.68 um, so 49.66 um a leg
LIFT_Y = F_Y + 8.3
place("rhigh", {"w": "0.5u", "l": "49.66u", "b": 1}, LIFT_X, LIFT_Y, 180)
SHIFT_Y = LIFT_Y - 5.0
place("rhigh", {"w": "0.5u", "l": "5u", "b": 0}, SHIFT_X, SHIFT_Y)

# outc along the pads, vdd out to its line, outf from the shift to the out follower's source
PAD_Y = LIFT_Y + 0.28
rect("Metal1", LIFT_X - 0.48, LIFT_Y + 0.15, SHIFT_X + 0.48, LIFT_Y + 0.41)
stack(OUTC_X, PAD_Y, "Metal1", "Metal4")
via1(LIFT_X - 0.93, PAD_Y)
hwire("Metal2", VDD_X, LIFT_X - 0.93, PAD_Y, 0.3)
OUTF_Y = SHIFT_Y - 0.28
via1(SHIFT_X + 0.25, OUTF_Y)
via1(out_source, OUTF_Y)
hwire("Metal2", SHIFT_X + 0.25, out_source, OUTF_Y, 0.3)
stack(OUTF_X, OUTF_Y, "Metal2", "Metal4")

# string taps onto their trunks
stack(trunks["top"], HIGH_Y, "Metal1", "Metal4")
stack(trunks["tapu"], LOW_Y, "Metal1", "Metal4")
for net, y in (("outc", PAD_Y), ("outf", OUTF_Y), ("top", HIGH_Y), ("tapu", LOW_Y)):
    trunk_ends[net].append(y)
for net, ys in trunk_ends.items():
    vwire("Metal4", trunks[net], min(ys) - 0.12, max(ys) + 0.12, 0.24)

# supplies: vdd down the left edge, vss down the right, each tie onto its line
vwire("Metal2", VDD_X, 0.0, TOP_EDGE, 0.4)
vwire("Metal2", VSS_X, 0.0, TOP_EDGE, 0.4)
label("Metal2", "vdd", VDD_X, 0.3)
label("Metal2", "vss", VSS_X, 0.3)
for y, start in ((TIE_A + 0.5, logic_right), (TIE_BC + 0.5, string_x[-1] + 1.5), (TIE_C + 0.5, string_x[-1] + 1.5)):
    hwire("Metal1", start, VSS_X + 0.2, y, 0.6)
    via1(VSS_X, y, STACK_PAD)
hwire("Metal1", VDD_X - 0.2, TIE_LEFT + 0.5, TIE_AB + 0.5, 0.6)
via1(VDD_X, TIE_AB + 0.5, STACK_PAD)
label("Metal3", "iref_th", WIDTH - 0.2, channel_b.y("iref_th"))

# the logic's supply, right of bands A and B: the 8u x 4u NMOS gate on the
# bottom tie, and one rppd unit standing on the n-well tie's vdd. vddl joins
# the gate, the unit's top pad and the logic's rail
place("nmos", {"w": f"{DECAP_W}u", "l": f"{DECAP_L}u", "ng": 1}, DECAP_X, N_A)
for x in (DECAP_X + 0.15, DECAP_X + 0.53 + DECAP_L):
    rect("Metal1", x - 0.08, TIE_A + 0.79, x + 0.08, N_A + 0.1)
DECAP_BAR = N_A + DECAP_W + 0.4
rect("GatPoly", DECAP_X + 0.34, DECAP_BAR - 0.22, DECAP_X + 0.34 + DECAP_L, DECAP_BAR + 0.22)
rect("Metal1", DECAP_X + 0.34, DECAP_BAR - 0.2, DECAP_X + 0.34 + DECAP_L, DECAP_BAR + 0.2)
for k in range(int((DECAP_L - 0.8) / 0.46)):
    cont(DECAP_X + 0.74 + 0.46 * k, DECAP_BAR)
LINK_X = DECAP_X + 0.8
VDDL_LEFT = min(tx for part, x in pmos_a for net, tx, _ in part.terminals(x) if net == "vddl")
hwire("Metal1", VDDL_LEFT - 0.1, LINK_X + 0.1, VDDL_Y, 0.4)
vwire("Metal1", LINK_X, DECAP_BAR, VDDL_Y, 0.2)
R_X = DECAP_X + 0.7
R_Y = TIE_AB + 0.5 + 0.28
place("rppd", {"w": "2u", "l": "6.9u", "b": 0}, R_X, R_Y)
hwire("Metal1", band_right + 0.2, R_X + 1.0, TIE_AB + 0.5, 0.3)
UP_X = R_X + 2.9
hwire("Metal1", R_X + 1.0, UP_X + 0.1, R_Y + 7.18, 0.3)
via1(UP_X, R_Y + 7.18)
via1(UP_X, DECAP_BAR)
vwire("Metal2", UP_X, DECAP_BAR, R_Y + 7.18, 0.2)

sheet.write()
