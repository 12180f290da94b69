# Writes build/gds/tia_bias.gds: the tail's bias diode, its filter, the threshold source and the power-down switches
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import GAP, STACK_PAD, Drawing  # noqa: E402

sheet = Drawing("tia_bias")
rect, place, label, hwire, vwire = sheet.rect, sheet.place, sheet.label, sheet.hwire, sheet.vwire
via1, via12, stack, mim, Mos = sheet.via1, sheet.via12, sheet.stack, sheet.mim, sheet.mos

# the 3 pF cap_cmim sets the outline, everything else sits under it
CAP_W, CAP_L = 37, 54
PLATE_TOP = CAP_L + 1.2
TOP = PLATE_TOP + 0.6 + 1.64
VBP_Y = TOP - 0.82

# tracks to the top edge, right of the devices
PD_X, PDB_X, IREF_X, IREF_TH_X = 10.0, 11.0, 12.0, 13.0

# substrate tie and vss rail along the bottom edge
place("ptap1", {"w": "5u", "l": "1u"}, 3.0, 0.4)
hwire("Metal2", 3.0, 8.0, 0.9, 0.6)
for x in (3.5, 5.5, 7.5):
    via1(x, 0.9)
label("Metal2", "vss", 3.5, 0.9)

# NMOS row, tops aligned so the pd gates share one strap
cut = Mos("nmos", 4, 0.13, 1, 3.2, 2.6, gate_up=False)
clamp = Mos("nmos", 2, 0.13, 1, 5.0, 4.6)
inverter_n = Mos("nmos", 1, 0.13, 1, 6.8, 5.6)
cut.gate()
clamp.gate()
inverter_n.gate()

# sources of the clamp and the inverter down to the tie
for xs, bottom in ((clamp.stripe_x(1), clamp.y), (inverter_n.stripe_x(0), inverter_n.y)):
    rect("Metal1", xs - 0.08, 1.3, xs + 0.08, bottom)

# iref: cut source to clamp drain, then up on Metal3
iref_x = cut.stripe_x(1)
hwire("Metal1", iref_x - 0.08, clamp.stripe_x(0) + 0.08, 5.0, 0.30)
via12(4.5, 5.0)
hwire("Metal3", 4.3, IREF_X + 0.2, 5.0, 0.40)
vwire("Metal3", IREF_X, 4.8, TOP, 0.40)
label("Metal3", "iref", IREF_X, TOP - 0.2)

# pd: both NMOS gates on one strap, out to its track
hwire("Metal1", clamp.gate_x[0], PD_X, 7.0, 0.26)
via1(PD_X, 7.0)
vwire("Metal2", PD_X, 6.85, TOP, 0.30)
label("Metal2", "pd", PD_X, TOP - 0.2)

# pdb: inverter drain and the cut's gate, out to its track
cut_gate_x = (cut.gate_x[0] + cut.gate_x[1]) / 2
via1(cut_gate_x, cut.gate_y, STACK_PAD)
via1(inverter_n.stripe_x(1), 6.1)
hwire("Metal2", cut_gate_x - 0.15, PDB_X + 0.15, cut.gate_y, 0.30)
vwire("Metal2", inverter_n.stripe_x(1), cut.gate_y, 6.1, 0.30)

# n-well on vdd under the diode, the threshold source, the filter and the PMOS switches
rect("NWell", 0.9, 9.3, 9.6, 49.3)
place("ntap1", {"w": "1u", "l": "38u"}, 1.4, 10.5)
SPINE_X, SWITCH_X = 1.9, 8.3

# bias diode, one 20u finger as in the tail, gate tied to drain below it
diode = Mos("pmos", 20, 0.5, 1, 3.2, 10.5, gate_up=False)
diode.gate()
DIODE_Y = diode.gate_y
drain_x = diode.stripe_x(1)
rect("Metal1", drain_x - 0.08, DIODE_Y, drain_x + 0.08, diode.y)
rect("Metal1", cut.stripe_x(0) - 0.08, cut.top, cut.stripe_x(0) + 0.08, DIODE_Y + 0.15)

# source over the top to the well tie
source_x = diode.stripe_x(0)
rect("Metal1", source_x - 0.08, diode.top, source_x + 0.08, diode.top + 0.8)
rect("Metal1", SPINE_X, diode.top + 0.5, source_x + 0.08, diode.top + 0.8)

# threshold source beside the diode, same length and orientation, centred on
# its height so both sit on the same gradient
threshold = Mos("pmos", 2.8, 0.5, 1, diode.x + diode.width + GAP, 19.1, gate_up=False)
threshold.gate()
# one implant over both, so the gap between them closes
rect("pSD", diode.x - 0.18, threshold.y - 0.3, threshold.x + threshold.width + 0.18, threshold.top + 0.3)

# its source to the well tie on Metal2, across the diode
via1(threshold.stripe_x(0), 20.0)
hwire("Metal2", SPINE_X, threshold.stripe_x(0), 20.0, 0.30)

# filter resistor. Magic takes its third terminal from the well under the
# body, so the whole body sits over the vdd well
R_X, R_Y, R_L = 6.9, 10.4, 38
place("rppd", {"w": "0.5u", "l": f"{R_L}u", "b": 0}, R_X, R_Y)
R_TOP = R_Y + R_L + 0.28
hwire("Metal1", cut.stripe_x(0) - 0.08, R_X + 0.48, DIODE_Y + 0.02, 0.30)

# power-down inverter PMOS, source on vdd, drain to pdb
inverter_p = Mos("pmos", 2, 0.13, 1, SWITCH_X, 11.0, gate_up=False)
inverter_p.gate()
hwire("Metal1", inverter_p.gate_x[0], PD_X, inverter_p.gate_y, 0.26)
via1(PD_X, inverter_p.gate_y)
drain_x = inverter_p.stripe_x(1)
rect("Metal1", drain_x - 0.08, inverter_p.top, drain_x + 0.08, 13.55)
hwire("Metal1", drain_x - 0.08, PDB_X, 13.4, 0.30)
via1(PDB_X, 13.4)

# vbp pull-up, drain over the top onto the resistor's far end
pull_up = Mos("pmos", 1, 0.13, 1, SWITCH_X, 47.0, gate_up=False)
pull_up.gate()
hwire("Metal1", pull_up.gate_x[0], PDB_X, pull_up.gate_y, 0.26)
via1(PDB_X, pull_up.gate_y)
vwire("Metal2", PDB_X, cut.gate_y - 0.15, pull_up.gate_y + 0.15, 0.30)
drain_x = pull_up.stripe_x(1)
rect("Metal1", drain_x - 0.08, pull_up.top, drain_x + 0.08, R_TOP + 0.15)
hwire("Metal1", R_X + 0.02, drain_x + 0.08, R_TOP, 0.30)

# threshold switch in the switches' column, level with the source
threshold_cut = Mos("pmos", 1, 0.13, 1, SWITCH_X, 20.0, gate_up=False)
threshold_cut.gate()
hwire("Metal1", threshold_cut.gate_x[0], PD_X, threshold_cut.gate_y, 0.26)
via1(PD_X, threshold_cut.gate_y)
hwire("Metal1", threshold.stripe_x(1) - 0.08, threshold_cut.stripe_x(0) + 0.08, 20.5, 0.30)

# iref_th: switch drain over its top, under the tracks, up on Metal3
drain_x = threshold_cut.stripe_x(1)
rect("Metal1", drain_x - 0.08, threshold_cut.top, drain_x + 0.08, 21.95)
hwire("Metal1", drain_x - 0.08, IREF_TH_X, 21.8, 0.30)
via12(IREF_TH_X, 21.8)
vwire("Metal3", IREF_TH_X, 21.6, TOP, 0.40)
label("Metal3", "iref_th", IREF_TH_X, TOP - 0.2)

# vdd: both switch sources to the well tie on Metal2, the left edge on the lower run
for y, switch in ((11.5, inverter_p), (47.5, pull_up)):
    via1(SPINE_X, y)
    via1(switch.stripe_x(0), y)
hwire("Metal2", 0.0, inverter_p.stripe_x(0), 11.5, 0.30)
hwire("Metal2", SPINE_X, pull_up.stripe_x(0), 47.5, 0.30)
label("Metal2", "vdd", 0.2, 11.5)

# cap_cmim over the leaf, bottom plate on vdd from the well tie
for y in (20.0, 30.0, 40.0):
    stack(SPINE_X, y, "Metal1", "Metal5")
VBP_X = 7.0
mim(CAP_W, CAP_L, 0.6, 0.6, VBP_X, VBP_Y)

# vbp: top plate, resistor end and pull-up drain, out on the left edge near the top
stack(VBP_X, R_TOP, "Metal1", "Metal3")
stack(VBP_X, VBP_Y, "Metal3", "Metal5")
vwire("Metal3", VBP_X, R_TOP - 0.2, VBP_Y + 0.2, 0.40)
hwire("Metal3", 0.0, VBP_X + 0.2, VBP_Y, 0.40)
label("Metal3", "vbp", 0.2, VBP_Y)

# threshold gate up to the resistor's far end, on the filtered side
gate_x = (threshold.gate_x[0] + threshold.gate_x[1]) / 2
stack(gate_x, threshold.gate_y, "Metal1", "Metal3")
vwire("Metal3", gate_x, threshold.gate_y - 0.2, R_TOP + 0.2, 0.40)
hwire("Metal3", gate_x - 0.2, VBP_X, R_TOP, 0.40)

sheet.write()
