# Writes build/gds/tia_ref.gds: the reference divider, its filter and the fast-settle window
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import STACK_PAD, Drawing, LAYERS, db, um  # noqa: E402

sheet = Drawing("tia_ref")
rect, place, label, hwire, vwire = sheet.rect, sheet.place, sheet.label, sheet.hwire, sheet.vwire
via1, via2, via12, stack = sheet.via1, sheet.via2, sheet.via12, sheet.stack


# a poly resistor turned to run along x, body from (x, y) to (x + l, y + w)
def resistor(kind, w, l, x, y):
    place(kind, {"w": f"{w}u", "l": f"{l}u", "b": 0}, x + l, y, 90)


# head pads of a turned resistor: x span beyond each end of the body
RHIGH_HEAD = (0.15, 0.41)
RPPD_HEAD = (0.13, 0.43)


def right_pad(x_end, head):
    return x_end + head[0], x_end + head[1]


def left_pad(x_start, head):
    return x_start - head[1], x_start - head[0]


BODY_X = 2.0
TIE_LEFT = 0.03


class Rows:
    """Equal resistor rows along x from BODY_X, joined by Metal1 jumpers at their heads."""

    def __init__(self, kind, w, l, pitch, y, count, head):
        self.w = w
        self.y = [y + pitch * k for k in range(count)]
        for row in self.y:
            resistor(kind, w, l, BODY_X, row)
        self.right = right_pad(BODY_X + l, head)
        self.left = left_pad(BODY_X, head)
        self.mid = (self.right[0] + self.right[1]) / 2

    def jumper(self, k, side):
        x1, x2 = self.right if side == "right" else self.left
        rect("Metal1", x1, self.y[k] + 0.02, x2, self.y[k + 1] + self.w - 0.02)


# fast-settle divider: 24 rppd units and a dummy at each end, rows along x.
# Both arrays sit at the poly space of 0.18 um, their implants, EXTBlock
# and SalBlock merged between rows
RPPD_Y = 0.2
fast = Rows("rppd", 1.0, 38.8, 1.18, RPPD_Y, 26, RPPD_HEAD)
q_y, q_right, q_left, q_mid, q_jumper = fast.y, fast.right, fast.left, fast.mid, fast.jumper

# fasttop at q1's right end, fasttap between q20 and q21, vss at q24 with
# the top dummy's right end
for k in range(1, 24, 2):
    q_jumper(k, "left")
for k in range(2, 23, 2):
    q_jumper(k, "right")
q_jumper(24, "right")

# reference and delay array: 34 rhigh rows, dummy, delay (8), divider (24), dummy.
# The delay chain shares the array: it only moves at power-down edges, when the
# window is about to drive ref anyway, and sharing saves two dummies. The
# two arrays' SalBlock must stay 0.42 um apart (Sal.b), which sets RHIGH_Y
RHIGH_Y = 31.55
divider = Rows("rhigh", 0.5, 100.0, 0.68, RHIGH_Y, 34, RHIGH_HEAD)
r_y, r_right, r_left, r_mid, r_jumper = divider.y, divider.right, divider.left, divider.mid, divider.jumper

# delay: pdb at r1's right end, delay at r8's
for k in (1, 3, 5, 7):
    r_jumper(k, "left")
for k in (2, 4, 6):
    r_jumper(k, "right")

# divider: vss at r9, ref between r12 and r13, vdd at r32
for k in range(9, 32, 2):
    r_jumper(k, "left")
for k in range(10, 31, 2):
    r_jumper(k, "right")

# substrate ties either side of the arrays
TIE_RIGHT = 103.0
place("ptap1", {"w": "1u", "l": f"{r_y[-1] + 0.5 - RPPD_Y:.2f}u"}, TIE_LEFT, RPPD_Y)
place("ptap1", {"w": "1u", "l": "34.3u"}, TIE_RIGHT, 20.0)
TIE_LEFT_M1 = TIE_LEFT + 0.7
TIE_RIGHT_M1 = TIE_RIGHT + 0.3

# dummies tied to the substrate at both ends, and r9's vss end to the right tie
for y in (r_y[0], r_y[33]):
    hwire("Metal1", TIE_LEFT_M1, r_left[1], y + 0.25, 0.30)
for y in (r_y[0], r_y[9], r_y[33]):
    hwire("Metal1", r_right[0], TIE_RIGHT_M1, y + 0.25, 0.30)
for y in (q_y[0], q_y[25]):
    hwire("Metal1", TIE_LEFT_M1, q_left[1], y + 0.5, 0.30)
hwire("Metal1", q_right[0], 42.4, q_y[0] + 0.5, 0.30)

# the left tie joins vss in metal over the bottom dummy, since a dummy must
# not reach its net through the substrate alone
for x in (TIE_LEFT + 0.5, 42.6):
    via1(x, q_y[0] + 0.5)
hwire("Metal2", TIE_LEFT + 0.3, 42.8, q_y[0] + 0.5, 0.30)


# logic rows: NMOS at N_Y, PMOS at P_Y, gate tracks on Metal2 between them
N_Y, P_Y = 2.3, 8.5
TRACK = {name: 3.3 + 0.6 * k for k, name in
         enumerate(["pd", "delay", "lateb", "late", "lateb2", "pdb", "topb", "window"])}


def cont(x, y):
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# gate contact with its via to a Metal2 track
def gate_via(x, y):
    cont(x, y)
    via1(x, y, STACK_PAD)


# poly pad for a 0.13 um gate, contact at (x, y)
def poly_pad(x, y):
    rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def strip(x, y1, y2):
    rect("Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


# substrate tie under the NMOS row and n-well tie over the PMOS row
place("ptap1", {"w": "59.5u", "l": "1u"}, 42.0, 0.3)
VSS_RAIL = 0.8
NTAP_X, NTAP_END = 44.5, 78.0
place("ntap1", {"w": f"{NTAP_END - NTAP_X:.1f}u", "l": "1u"}, NTAP_X, 9.6)
VDD_RAIL = 10.1
rect("NWell", 42.69, P_Y - 0.31, NTAP_END + 0.3, 10.9)

# top switch: one 10u finger, drain on the left to q1, source on the right to vdd
FAST_X = 43.0
place("pmos", {"w": "10u", "l": "0.13u", "ng": 1}, FAST_X, P_Y)
top_drain, top_source = FAST_X + 0.15, FAST_X + 0.66
strip(top_drain, 1.75, P_Y + 10.0)
hwire("Metal1", q_right[0], top_drain + 0.08, 1.9, 0.30)
hwire("Metal1", top_source - 0.08, NTAP_X + 0.2, VDD_RAIL, 0.40)
rect("GatPoly", FAST_X + 0.34, TRACK["topb"], FAST_X + 0.47, P_Y - 0.18)
rect("GatPoly", FAST_X + 0.34, TRACK["topb"] - 0.15, FAST_X + 1.0, TRACK["topb"] + 0.15)
gate_via(FAST_X + 0.85, TRACK["topb"])
top_gate = FAST_X + 0.85

# pd inverter and the delay reset, gates on the pd track left of the poly
INV_X, RESET_X = 46.0, 48.0
place("pmos", {"w": "0.3u", "l": "0.13u", "ng": 1}, INV_X, P_Y)
place("nmos", {"w": "0.15u", "l": "0.13u", "ng": 1}, INV_X - 0.03, N_Y)
place("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}, RESET_X, N_Y)
rect("GatPoly", INV_X + 0.34, N_Y + 0.405, INV_X + 0.47, P_Y - 0.18)
pd_gates = []
for x, top in ((INV_X, N_Y + 0.405), (RESET_X, N_Y + 0.48)):
    rect("GatPoly", x + 0.34, top, x + 0.47, TRACK["pd"] + 0.15)
    rect("GatPoly", x - 0.4, TRACK["pd"] - 0.15, x + 0.47, TRACK["pd"] + 0.15)
    gate_via(x - 0.2, TRACK["pd"])
    pd_gates.append(x - 0.2)
strip(INV_X + 0.15, P_Y + 0.15, VDD_RAIL)
strip(INV_X + 0.12, N_Y + 0.15, VSS_RAIL)
rect("Metal1", INV_X + 0.58, N_Y + 0.02, INV_X + 0.77, P_Y + 0.28)
via1(INV_X + 0.66, TRACK["pdb"])
strip(RESET_X + 0.15, N_Y + 0.15, VSS_RAIL)
strip(RESET_X + 0.66, N_Y + 0.15, TRACK["delay"] + 0.15)
via1(RESET_X + 0.66, TRACK["delay"])

# weak gates: one column per input, PMOS over NMOS on one poly line.
# Each column lists its input and the nets at its left and right contacts
COLUMN_X, COLUMN_PITCH = 50.0, 4.0
columns = [
    ("delay", ("vdd", "lateb"), ("vss", "lateb")),
    ("lateb", ("vdd", "late"), ("vss", "late")),
    ("late", ("vdd", "lateb2"), ("vss", "lateb2")),
    ("pdb", ("topb", "vdd"), ("topb", "topmid")),
    ("lateb2", ("vdd", "topb"), ("topmid", "vss")),
    ("topb", ("vdd", "windowmid"), ("vss", "window")),
    ("late", ("windowmid", "window"), ("window", "vss")),
]
column_x = [COLUMN_X + COLUMN_PITCH * c for c in range(len(columns))]
gates = {}
for x, (gate, _, _) in zip(column_x, columns):
    place("pmos", {"w": "0.15u", "l": "2u", "ng": 1}, x, P_Y)
    place("nmos", {"w": "0.15u", "l": "2u", "ng": 1}, x, N_Y)
    rect("GatPoly", x + 0.37, N_Y + 0.405, x + 2.37, P_Y - 0.105)
    gate_via(x + 1.37, TRACK[gate])
    gates.setdefault(gate, []).append(x + 1.37)


def contact_x(c, side):
    return column_x[c] + (0.15 if side == 0 else 2.59)


# supplies out to the rails
for c, (_, pmos, nmos) in enumerate(columns):
    for side in (0, 1):
        if pmos[side] == "vdd":
            strip(contact_x(c, side), P_Y + 0.15, VDD_RAIL)
        if nmos[side] == "vss":
            strip(contact_x(c, side), N_Y + 0.15, VSS_RAIL)

# outputs through the gap, and the series joins beside it
for c, net in ((0, "lateb"), (1, "late"), (2, "lateb2")):
    rect("Metal1", contact_x(c, 1) - 0.08, N_Y + 0.02, contact_x(c, 1) + 0.08, P_Y + 0.28)
    via1(contact_x(c, 1), TRACK[net])
rect("Metal1", contact_x(3, 0) - 0.08, N_Y + 0.02, contact_x(3, 0) + 0.08, P_Y + 0.28)
via1(contact_x(3, 0), TRACK["topb"])
strip(contact_x(4, 1), P_Y + 0.15, TRACK["topb"])
via1(contact_x(4, 1), TRACK["topb"])
strip(contact_x(5, 1), N_Y + 0.15, TRACK["window"])
via1(contact_x(5, 1), TRACK["window"])
strip(contact_x(6, 1), P_Y + 0.15, TRACK["window"])
via1(contact_x(6, 1), TRACK["window"])
hwire("Metal1", contact_x(3, 1) - 0.08, contact_x(4, 0) + 0.08, N_Y + 0.15, 0.26)    # topmid
hwire("Metal1", contact_x(5, 1) - 0.08, contact_x(6, 0) + 0.08, P_Y + 0.15, 0.26)    # windowmid
hwire("Metal1", contact_x(5, 1) - 0.08, contact_x(6, 0) + 0.08, N_Y + 0.15, 0.26)    # window

# tap switch beside the right ties, its gate down to the window line
TAP_X, TAP_Y = 99.0, 23.5
place("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, TAP_X, TAP_Y)
tap_gate = (TAP_X + 0.405, TAP_Y - 0.45)
rect("GatPoly", TAP_X + 0.34, tap_gate[1], TAP_X + 0.47, TAP_Y - 0.18)
poly_pad(*tap_gate)
cont(*tap_gate)
via12(*tap_gate)
TAP_SOURCE_Y, TAP_DRAIN_Y = 24.9, TAP_Y + 0.25
strip(TAP_X + 0.15, TAP_Y + 0.25, TAP_SOURCE_Y)
via1(TAP_X + 0.15, TAP_SOURCE_Y)
via1(TAP_X + 0.66, TAP_DRAIN_Y)

# right strip: vertical Metal3 lines up to the top edge
TOP = r_y[-1] + 0.5 + 0.2
BUS = {"vss": 104.6, "pdb": 105.4, "delay": 106.2, "pd": 107.0, "ref": 107.8, "vdd": 108.6}
vwire("Metal3", BUS["vss"], VSS_RAIL - 0.2, TOP, 0.40)
vwire("Metal3", BUS["pdb"], TRACK["pdb"] - 0.2, r_y[1] + 0.45, 0.40)
vwire("Metal3", BUS["delay"], TRACK["delay"] - 0.2, r_y[8] + 0.45, 0.40)
vwire("Metal3", BUS["pd"], TRACK["pd"] - 0.2, TOP, 0.40)
vwire("Metal3", BUS["ref"], TAP_DRAIN_Y - 0.2, TOP, 0.40)
vwire("Metal3", BUS["vdd"], VDD_RAIL - 0.2, TOP, 0.40)
for name in ("vss", "pd", "ref", "vdd"):
    label("Metal3", name, BUS[name], TOP - 0.3)

# Metal2 tracks: from each net's first contact to its last, or on to its line
ends = {
    "pd": pd_gates + [BUS["pd"]],
    "delay": [RESET_X + 0.66] + gates["delay"] + [BUS["delay"]],
    "lateb": [contact_x(0, 1)] + gates["lateb"],
    "late": [contact_x(1, 1)] + gates["late"],
    "lateb2": [contact_x(2, 1)] + gates["lateb2"],
    "pdb": [INV_X + 0.66] + gates["pdb"] + [BUS["pdb"]],
    "topb": [top_gate, contact_x(3, 0), contact_x(4, 1)] + gates["topb"],
    "window": [contact_x(5, 1), contact_x(6, 1), tap_gate[0]],
}
for net, xs in ends.items():
    hwire("Metal2", min(xs) - 0.2, max(xs) + 0.2, TRACK[net], 0.30)
for net in ("pd", "delay", "pdb"):
    via2(BUS[net], TRACK[net])
via2(tap_gate[0], TRACK["window"])
vwire("Metal3", tap_gate[0], TRACK["window"] - 0.2, tap_gate[1] + 0.2, 0.40)

# supplies into the logic
rect("Metal1", 101.0, VSS_RAIL - 0.3, BUS["vss"] + 0.2, VSS_RAIL + 0.3)
stack(BUS["vss"], VSS_RAIL, "Metal1", "Metal3")
via1(NTAP_END - 0.5, VDD_RAIL)
hwire("Metal2", NTAP_END - 0.7, BUS["vdd"] + 0.2, VDD_RAIL, 0.30)
via2(BUS["vdd"], VDD_RAIL)

# fast divider: fasttap along the top of the logic, its vss end over to the line
via1(q_mid, TAP_SOURCE_Y)
hwire("Metal2", q_mid - 0.2, TAP_X + 0.35, TAP_SOURCE_Y, 0.30)
hwire("Metal2", TAP_X + 0.46, BUS["ref"] + 0.2, TAP_DRAIN_Y, 0.30)
via2(BUS["ref"], TAP_DRAIN_Y)
FAST_VSS_Y = q_y[25] - 0.1
via1(q_mid, FAST_VSS_Y)
hwire("Metal2", q_mid - 0.2, BUS["vss"] + 0.2, FAST_VSS_Y, 0.30)
via2(BUS["vss"], FAST_VSS_Y)

# right tie onto the vss line
for y in (21.0, 28.0, 34.5, 45.0, 50.5):
    hwire("Metal1", TIE_RIGHT + 0.5, BUS["vss"] + 0.2, y, 0.40)
    stack(BUS["vss"], y, "Metal1", "Metal3")

# array taps: pdb, delay, ref and vdd out on Metal2
for net, y in (("pdb", r_y[1] + 0.25), ("delay", r_y[8] + 0.25),
               ("ref", (r_y[12] + r_y[13]) / 2 + 0.25), ("vdd", r_y[32] + 0.25)):
    via1(r_mid, y)
    hwire("Metal2", r_mid - 0.2, BUS[net] + 0.2, y, 0.30)
    via2(BUS[net], y)


# capacitors over the arrays, top plates out on TopMetal1 to Metal5 islands
# on their own lines; bottom plates are one Metal5 plane on vss
def capacitor(w, l, x, y, island_x, island_y):
    place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    rect("TopMetal1", x + w - 1.0, island_y - 0.82, island_x + 0.82, island_y + 0.82)
    rect("TopVia1", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
    rect("Metal5", island_x - 0.82, island_y - 0.82, island_x + 0.82, island_y + 0.82)
    stack(island_x, island_y, "Metal3", "Metal5")
    return island_x, island_y


islands = [capacitor(103.85, 14.42, 0.6, 0.6, BUS["delay"], 8.0),
           capacitor(105.45, 34.14, 0.6, 19.85, BUS["ref"], 36.0)]
WIDTH = BUS["vdd"] + 0.2
plane = db.Region(db.Box(0, 0, um(WIDTH), um(TOP)))
for x, y in islands:
    plane -= db.Region(db.Box(um(x - 1.12), um(y - 1.12), um(x + 1.12), um(y + 1.12)))
sheet.top.shapes(sheet.layout.layer(*LAYERS["Metal5"])).insert(plane)

# vss line onto the plane beside the capacitors
for y in (2.5, 12.0, 17.4):
    stack(BUS["vss"], y, "Metal3", "Metal5")

sheet.write()
