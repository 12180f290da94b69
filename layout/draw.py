# Drawing steps shared by the layout scripts: rectangles, wires, via stacks, labels and kit PCells
import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers library SG13_dev

LAYERS = {
    "Activ": (1, 0), "nSD": (7, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "EXTBlock": (111, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METAL_PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
METAL_TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}

BUILD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build")

# vias with their metal pads
CUT = 0.19
PAD = 0.19 + 2 * 0.05
STACK_PAD = 0.40  # isolated pads in a stack keep the metals' minimum area
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]

# MOS units: the PCell draws fingers only. We add a poly bar with contacts on
# the gate side, join the even stripes by a Metal1 bar on the other side, and
# reach the odd stripes by Via1 from Metal2 straps drawn over the active.
STRIPE = 0.16
CONTACT = 0.16
GAP = 0.6


def um(value):
    return int(round(value * 1000))


def mos_pitch(l):
    return STRIPE + 2 * 0.11 + l


def mos_width(l, ng):
    return ng * mos_pitch(l) + 0.30


def gds_path(name):
    return os.path.normpath(os.path.join(BUILD, "gds", f"{name}.gds"))


class Drawing:
    """One top cell and the steps that draw into it, in um."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    # a kit PCell, turned by a multiple of 90 degrees about its origin
    def place(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation // 90, False, um(x), um(y))))
        return cell

    def label(self, layer, text, x, y, half=0.1):
        self.top.shapes(self.layout.layer(*METAL_TEXT[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))
        self.top.shapes(self.layout.layer(*METAL_PIN[layer])).insert(
            db.Box(um(x - half), um(y - half), um(x + half), um(y + half)))

    def via(self, lower, upper, cut, x, y, pad=PAD):
        h = CUT / 2
        self.rect(cut, x - h, y - h, x + h, y + h)
        self.rect(lower, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        self.rect(upper, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def via1(self, x, y, pad=PAD):
        self.via("Metal1", "Metal2", "Via1", x, y, pad)

    def via2(self, x, y, pad=PAD):
        self.via("Metal2", "Metal3", "Via2", x, y, pad)

    def via12(self, x, y):
        self.via1(x, y, STACK_PAD)
        self.via2(x, y, STACK_PAD)

    def stack(self, x, y, low, high):
        start, end = STACK.index(low), STACK.index(high)
        for position in range(start, end, 2):
            self.via(STACK[position], STACK[position + 2], STACK[position + 1], x, y, STACK_PAD)

    def hwire(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    # MIM with its top plate brought out on TopMetal1 to a Metal5 island at (tx, ty)
    def mim(self, w, l, x, y, tx, ty):
        self.place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
        self.rect("TopMetal1", tx - 0.82, min(ty, y + l - 0.24) - 0.82, tx + 0.82, max(ty, y + 0.24) + 0.82)
        self.rect("TopVia1", tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
        self.rect("Metal5", tx - 0.82, ty - 0.82, tx + 0.82, ty + 0.82)

    def mos(self, kind, w, l, ng, x, y, gate_up=True):
        return Mos(self, kind, w, l, ng, x, y, gate_up)

    # dummy, A, B, B, A, dummy in one row; unit and dummy are (w, l, ng)
    def abba_row(self, kind, a, b, unit, dummy, x, y):
        row = []
        for role in ["dummy", a, b, b, a, "dummy"]:
            w, l, ng = dummy if role == "dummy" else unit
            row.append((role, Mos(self, kind, w, l, ng, x, y)))
            x += mos_width(l, ng) + GAP
        row[0][1].dummy("left")
        row[-1][1].dummy("right")
        for role, mos in row[1:-1]:
            mos.gate()
            mos.bar()
        return row

    # a drawn leaf's GDS as a child cell with its origin at (x, y); returns its
    # labels in this cell's coordinates, name -> [(layer, x, y)]
    def insert(self, name, x, y):
        source = db.Layout()
        source.read(gds_path(name))
        child = self.layout.create_cell(name)
        child.copy_tree(source.top_cell())
        self.top.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))
        ports = {}
        for layer, (number, datatype) in METAL_TEXT.items():
            index = source.find_layer(number, datatype)
            if index is None:
                continue
            for shape in source.top_cell().shapes(index).each():
                if shape.is_text():
                    at = shape.text.trans.disp
                    ports.setdefault(shape.text.string, []).append((layer, at.x / 1000 + x, at.y / 1000 + y))
        return child, ports

    def write(self):
        path = gds_path(self.name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.1f} x {box.height():.1f} um, written to {path}")
        return path


class Mos:
    def __init__(self, sheet, kind, w, l, ng, x, y, gate_up=True):
        self.sheet = sheet
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.x, self.y, self.gate_up = x, y, gate_up
        self.finger = w / ng
        self.pitch = mos_pitch(l)
        self.width = mos_width(l, ng)
        sheet.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)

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
        rect = self.sheet.rect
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
        self.sheet.hwire("Metal1", *self.gate_x, centre, 0.26)
        return centre

    # the even stripes run out to a Metal1 bar opposite the gate
    def bar(self, all_stripes=False):
        stripes = [self.stripe_x(i) for i in range(self.ng + 1)] if all_stripes else self.even()
        if self.gate_up:
            span, centre = (self.y - 0.50, self.y), self.y - 0.65
        else:
            span, centre = (self.top, self.top + 0.50), self.top + 0.65
        for xs in stripes:
            self.sheet.rect("Metal1", xs - STRIPE / 2, span[0], xs + STRIPE / 2, span[1])
        self.bar_x = (stripes[0] - STRIPE / 2, stripes[-1] + STRIPE / 2)
        self.bar_y = centre
        self.sheet.hwire("Metal1", *self.bar_x, centre, 0.30)
        return centre

    # odd stripes to a Metal2 strap at height y
    def strap(self, y):
        for xs in self.odd():
            self.sheet.via1(xs, y)

    # a dummy: gate, every stripe and the bar on one net
    def dummy(self, side):
        self.gate()
        self.bar(all_stripes=True)
        edge = self.x - 0.45 if side == "left" else self.x + self.width + 0.45
        low, high = sorted((self.gate_y, self.bar_y))
        hwire, vwire = self.sheet.hwire, self.sheet.vwire
        vwire("Metal1", edge, low - 0.15, high + 0.15, 0.30)
        hwire("Metal1", min(edge, self.gate_x[0]), max(edge, self.gate_x[1]), self.gate_y, 0.26)
        hwire("Metal1", min(edge, self.bar_x[0]), max(edge, self.bar_x[1]), self.bar_y, 0.30)
