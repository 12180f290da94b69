# Writes build/gds/hogback_tia_analog.gds and build/lef/hogback_tia_analog.lef: the three leaves placed and wired
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402
from draw import BUILD, LAYERS, STACK_PAD, Drawing, um  # noqa: E402

sheet = Drawing("hogback_tia_analog")
rect, hwire, vwire, stack, label = sheet.rect, sheet.hwire, sheet.vwire, sheet.stack, sheet.label
WIRE = 0.40


def size(name):
    layout = db.Layout()
    layout.read(os.path.join(BUILD, "gds", f"{name}.gds"))
    return layout.top_cell().dbbox()


# the point one wire's half-width inside the right end of the line under a label
def line_end(cell, layer, point):
    return reach(cell, layer, point, core_x, core_y)[1] - WIRE / 2, point[1]


# x span of the leaf's merged metal under one of its labels, in the macro's coordinates
def reach(cell, layer, point, x, y):
    index = sheet.layout.find_layer(*LAYERS[layer])
    metal = db.Region(cell.begin_shapes_rec(index)).merged()
    probe = db.Region(db.Box(um(point[0] - x) - 1, um(point[1] - y) - 1, um(point[0] - x) + 1, um(point[1] - y) + 1))
    box = metal.interacting(probe).bbox()
    return box.left / 1000 + x, box.right / 1000 + x


def at(ports, name, layer=None):
    found = [(x, y) for port_layer, x, y in ports[name] if layer in (None, port_layer)]
    return found[0]


# floorplan: the core top left, the bias right of it across a 3 um gap that
# carries pd, vdd and ref down, the reference below both across a channel for
# the vss rail and the three lines to its ports, and a strip along the top for pd
core_box, bias_box, ref_box = size("tia_core"), size("tia_bias"), size("tia_ref")
GAP = 3.0
CHANNEL = 5.5
TOP_STRIP = 1.6
width = core_box.width() + GAP + bias_box.width()
ref_x = width - ref_box.width()
core_x, core_y = -core_box.left, ref_box.height() + CHANNEL - core_box.bottom
core_top = core_y + core_box.top
bias_x, bias_y = core_box.width() + GAP, core_top - bias_box.height()
height = core_top + TOP_STRIP

core_cell, core = sheet.insert("tia_core", core_x, core_y)
_, bias = sheet.insert("tia_bias", bias_x, bias_y)
_, ref = sheet.insert("tia_ref", ref_x, 0.0)

# gap columns, left to right, and the channel's lines, nearest port lowest
PD_X, VDD_X, REF_X = bias_x - 2.5, bias_x - 1.7, bias_x - 0.9
channel = ref_box.height()
PD_LINE, REF_LINE, VDD_LINE = channel + 0.7, channel + 1.7, channel + 2.7
VSS_RAIL = channel + 4.1
PD_TOP = core_top + 0.8

# where the bias's two lines land on the core: the right end of the tail's
# gate line and of the pair's gate line, found from the core's own metal
vbp_land = line_end(core_cell, "Metal2", at(core, "vbp"))
ref_land = line_end(core_cell, "Metal2", at(core, "ref"))

# vbp: from the bias's left edge along the top on Metal4
vbp_bias = at(bias, "vbp")
stack(*vbp_bias, "Metal3", "Metal4")
hwire("Metal4", vbp_land[0] - WIRE / 2, vbp_bias[0] + WIRE / 2, vbp_bias[1], WIRE)
vwire("Metal4", vbp_land[0], *sorted((vbp_bias[1], vbp_land[1])), WIRE)
stack(*vbp_land, "Metal2", "Metal4")

# ref: up the gap on Metal3 from the channel, across the tail on Metal4
ref_port = at(ref, "ref")
stack(*ref_port, "Metal3", "Metal4")
vwire("Metal4", ref_port[0], ref_port[1] - WIRE / 2, REF_LINE + WIRE / 2, WIRE)
hwire("Metal4", REF_X - WIRE / 2, ref_port[0] + WIRE / 2, REF_LINE, WIRE)
stack(REF_X, REF_LINE, "Metal3", "Metal4")
vwire("Metal3", REF_X, REF_LINE - WIRE / 2, ref_land[1] + WIRE / 2, WIRE)
stack(REF_X, ref_land[1], "Metal3", "Metal4")
hwire("Metal4", ref_land[0] - WIRE / 2, REF_X + WIRE / 2, ref_land[1], WIRE)
stack(*ref_land, "Metal2", "Metal4")

# vdd: the core's rail across the gap to the bias, down to the reference
vdd_core = at(core, "vdd")
vdd_bias = at(bias, "vdd")
vdd_port = at(ref, "vdd")
hwire("Metal2", 0.0, VDD_X + WIRE / 2, vdd_core[1], WIRE)
hwire("Metal2", VDD_X - WIRE / 2, vdd_bias[0], vdd_bias[1], WIRE)
vwire("Metal2", VDD_X, VDD_LINE - WIRE / 2, vdd_core[1] + WIRE / 2, WIRE)
stack(VDD_X, VDD_LINE, "Metal2", "Metal4")
hwire("Metal4", VDD_X - WIRE / 2, vdd_port[0] + WIRE / 2, VDD_LINE, WIRE)
vwire("Metal4", vdd_port[0], vdd_port[1] - WIRE / 2, VDD_LINE + WIRE / 2, WIRE)
stack(*vdd_port, "Metal3", "Metal4")

# pd: from the top strip to the bias, down the gap on Metal5 to the core's
# pull-down and the reference; Metal5 keeps the gap's Metal4 free for vbp and ref
pd_core = at(core, "pd")
pd_bias = at(bias, "pd")
pd_port = at(ref, "pd")
vwire("Metal2", pd_bias[0], pd_bias[1], PD_TOP + WIRE / 2, WIRE)
stack(pd_bias[0], PD_TOP, "Metal2", "Metal4")
hwire("Metal4", PD_X - WIRE / 2, pd_bias[0] + WIRE / 2, PD_TOP, WIRE)
vwire("Metal5", PD_X, PD_LINE - WIRE / 2, PD_TOP + WIRE / 2, WIRE)
for y in (PD_TOP, pd_core[1], PD_LINE):
    stack(PD_X, y, "Metal4", "Metal5")
stack(*pd_core, "Metal2", "Metal4")
hwire("Metal4", pd_core[0] - WIRE / 2, PD_X, pd_core[1], WIRE)
hwire("Metal4", PD_X - WIRE / 2, pd_port[0] + WIRE / 2, PD_LINE, WIRE)
vwire("Metal4", pd_port[0], pd_port[1] - WIRE / 2, PD_LINE + WIRE / 2, WIRE)
stack(*pd_port, "Metal3", "Metal4")

# vss: one Metal1 rail in the channel, up into the core's bottom tie and the
# bias's, down to the reference
RAIL = 2.0
vss_bias = at(bias, "vss")
vss_port = at(ref, "vss")
hwire("Metal1", 0.0, vss_port[0] + WIRE / 2, VSS_RAIL, RAIL)
tie_bottom = core_y + core_box.bottom + 0.07
for x in range(3, int(core_box.width()) - 14, 6):
    rect("Metal1", x, VSS_RAIL, x + 1.0, tie_bottom + 0.5)
vwire("Metal2", vss_bias[0], VSS_RAIL, vss_bias[1], WIRE)
stack(vss_bias[0], VSS_RAIL, "Metal1", "Metal2")
vwire("Metal3", vss_port[0], vss_port[1] - WIRE / 2, VSS_RAIL, WIRE)
stack(vss_port[0], VSS_RAIL, "Metal1", "Metal3")

# ing joined to in: down from the pair's gate line on Metal4, clear of the
# feedback capacitors' plates
ing_core = at(core, "ing")
in_core = at(core, "in")
# midway between the two M2 units, whose gate vias sit 6 um apart on the line
JOIN_X = ing_core[0] + 3.0
stack(JOIN_X, ing_core[1], "Metal2", "Metal4")
stack(JOIN_X, in_core[1], "Metal2", "Metal4")
vwire("Metal4", JOIN_X, in_core[1] - WIRE / 2, ing_core[1] + WIRE / 2, WIRE)

# pins at the edges: signals on the left beside the core, pd and iref on top
PIN = 1.0
pins = []


def pin(name, layer, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)
    pins.append((name, layer, (x1, y1, x2, y2)))


hwire("Metal4", 0.0, JOIN_X + WIRE / 2, in_core[1], WIRE)
pin("in", "Metal4", 0.0, in_core[1] - WIRE / 2, PIN, in_core[1] + WIRE / 2)

out_core = at(core, "out")
out_end = reach(core_cell, "Metal3", out_core, core_x, core_y)[0] + WIRE / 2
stack(out_end, out_core[1], "Metal3", "Metal4")
hwire("Metal4", 0.0, out_end, out_core[1], WIRE)
pin("out", "Metal4", 0.0, out_core[1] - WIRE / 2, PIN, out_core[1] + WIRE / 2)

for name in ("rng1", "rng0"):
    x, y = at(core, name)
    hwire("Metal2", 0.0, x, y, WIRE)
    pin(name, "Metal2", 0.0, y - WIRE / 2, PIN, y + WIRE / 2)

pin("vdd", "Metal2", 0.0, vdd_core[1] - WIRE / 2, PIN, vdd_core[1] + WIRE / 2)

for x in (0.3, 0.8):
    sheet.via1(x, VSS_RAIL, STACK_PAD)
pin("vss", "Metal2", 0.0, VSS_RAIL - RAIL / 2, PIN, VSS_RAIL + RAIL / 2)

vwire("Metal4", pd_bias[0], PD_TOP, height, WIRE)
pin("pd", "Metal4", pd_bias[0] - WIRE / 2, height - PIN, pd_bias[0] + WIRE / 2, height)

iref_bias = at(bias, "iref")
vwire("Metal3", iref_bias[0], iref_bias[1], height, WIRE)
pin("iref", "Metal3", iref_bias[0] - WIRE / 2, height - PIN, iref_bias[0] + WIRE / 2, height)

sheet.write()


# LEF abstract from the same shapes: each pin on its own metal, and over the
# rest of every metal an obstruction, kept 0.3 um off the pins
LEF_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LAYER_NUMBERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
                 "Metal5": (67, 0), "TopMetal1": (126, 0)}
DIRECTION = {"in": "INPUT", "out": "OUTPUT", "rng1": "INPUT", "rng0": "INPUT", "pd": "INPUT",
             "iref": "INOUT", "vdd": "INOUT", "vss": "INOUT"}
USE = {"vdd": "POWER", "vss": "GROUND"}

layout, top = sheet.layout, sheet.top
outline = top.dbbox()


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def rects(region):
    return [box.to_dtype(layout.dbu) for box in region.decompose_trapezoids_to_region().each()
            for box in [box.bbox()]]


lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         "MACRO hogback_tia_analog", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN hogback_tia_analog 0 0 ;",
         f"  SIZE {number(outline.width())} BY {number(outline.height())} ;", "  SYMMETRY X Y ;"]
for name, layer, (x1, y1, x2, y2) in pins:
    lines += [f"  PIN {name}", f"    DIRECTION {DIRECTION[name]} ;", f"    USE {USE.get(name, 'SIGNAL')} ;",
              "    PORT", f"      LAYER {layer} ;",
              f"        RECT {number(x1)} {number(y1)} {number(x2)} {number(y2)} ;",
              "    END", f"  END {name}"]
lines.append("  OBS")
for layer in LEF_LAYERS:
    index = layout.find_layer(*LAYER_NUMBERS[layer])
    if index is None:
        continue
    metal = db.Region(top.begin_shapes_rec(index))
    keep_out = db.Region()
    for _, pin_layer, box in pins:
        if pin_layer == layer:
            keep_out.insert(db.Box(*[um(v) for v in box]))
    obstruction = (db.Region(top.bbox()) - keep_out.sized(um(0.3))) + (metal - keep_out)
    obstruction.merge()
    lines.append(f"    LAYER {layer} ;")
    for box in rects(obstruction):
        lines.append(f"      RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;")
lines += ["  END", "END hogback_tia_analog", "", "END LIBRARY", ""]

lef = os.path.normpath(os.path.join(BUILD, "lef", "hogback_tia_analog.lef"))
os.makedirs(os.path.dirname(lef), exist_ok=True)
with open(lef, "w") as handle:
    handle.write("\n".join(lines))
print(f"hogback_tia_analog: LEF written to {lef}")
