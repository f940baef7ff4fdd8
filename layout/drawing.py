# ==============================================================================
# drawing.py  Shapes, vias and kit devices shared by the layout scripts
# ==============================================================================
import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25), "Metal5.text": (67, 25),
}
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

layout = None
top = None
LAYER = {}


def begin(cell_name):
    """Start an empty layout whose top cell is `cell_name`."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cell_name)
    LAYER.clear()
    LAYER.update({name: layout.layer(*pair) for name, pair in LAYERS.items()})
    return top


def finish(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"{path}: {box.width():.1f} x {box.height():.1f} um")


# ---------------------------------------------------------------- tables
def read_table(text):
    """Rows of a whitespace table by their first column, as dicts by header."""
    header, *rows = (line.split() for line in text.strip().splitlines())
    return {row[0]: dict(zip(header, row)) for row in rows}


def check_fingers(units, devices):
    """Stop unless the units place exactly each device's fingers."""
    placed = {}
    for unit in units:
        if hasattr(unit, "fingers") and not unit.dummy:
            placed[unit.device] = placed.get(unit.device, 0) + unit.fingers
    for name, spec in devices.items():
        if placed.get(name, 0) != int(spec["ng"]):
            raise SystemExit(f"{name}: {placed.get(name, 0)} fingers placed, {spec['ng']} in the table")


# ---------------------------------------------------------------- shapes
def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(lower, x, y):
    """One 0.19 um via from metal `lower` to the next metal up."""
    rect(CUT[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x, y, lower, upper, pad=0.4):
    """Vias from `lower` to `upper` at one point, with pads on the metals between."""
    first, last = METAL.index(lower), METAL.index(upper)
    for index in range(first, last):
        cut(METAL[index], x, y)
        if index > first:
            rect(METAL[index], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def drop(column, row, top, levels=()):
    """Metal3 from a Metal4 track row [y, width, xs] up to `top`, with vias to the strips at `levels`."""
    rect("Metal3", column - 0.15, row[0] - 0.2, column + 0.15, top + 0.2)
    cut("Metal3", column, row[0])
    for level in levels:
        cut("Metal2", column, level)
    row[2].append(column)


def label(net, x, y, metal="Metal5"):
    top.shapes(LAYER[metal + ".text"]).insert(db.DText(net, db.DTrans(x, y)))


# ---------------------------------------------------------------- kit cells
def place(cell_name, params, x, y):
    """Place one PCell variant at (x, y) and return its cell."""
    cell = layout.create_cell(cell_name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def draw_tie(kind, right, y, rail):
    """A tie strip under a band from x = 0 to `right`, joined to the rail row at both ends."""
    place("ptap1" if kind == "nmosHV" else "ntap1", {"w": um(right + 5.0), "l": "1u"}, -2.5, y)
    for column in (-1.5, right + 1.5):
        stack(column, y + 0.5, "Metal1", "Metal3")
        drop(column, rail, y + 0.5)


def boxes(cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    return [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]


def um(value):
    return f"{value:g}u"


# ---------------------------------------------------------------- devices
def draw_mos(unit, x, y):
    """Place a MOS unit with its active's lower left at (x, y); return its strips by net.

    The unit gives kind, finger_w, length, fingers, footprint and the nets
    drain, gate and source. Drains and sources alternate under two Metal2
    strips over the active, the gates join one Metal2 strip below it.
    """
    cell = place(unit.kind, {"w": um(unit.finger_w * unit.fingers), "l": um(unit.length),
                             "ng": unit.fingers}, x, y)
    columns = sorted(box.center().x for box in boxes(cell, "Metal1") if box.height() > unit.finger_w - 0.01)
    gates = sorted((box for box in boxes(cell, "GatPoly")), key=lambda box: box.left)
    left, right = x, x + unit.footprint
    height = unit.finger_w
    strip = min(1.0, (height - 0.4) / 2)
    strips = {}

    # source and drain strips over the active
    low = (y + 0.05, y + 0.05 + strip)
    high = (y + height - 0.05 - strip, y + height - 0.05)
    for index, column in enumerate(columns):
        span = high if index % 2 == 0 else low
        rect("Metal1", x + column - 0.13, y, x + column + 0.13, y + height)
        cut("Metal1", x + column, (span[0] + span[1]) / 2)
    for net, span in ((unit.drain, low), (unit.source, high)):
        rect("Metal2", left, span[0], right, span[1])
        strips.setdefault(net, []).append(span)

    # gate contacts below the active
    gate_left, gate_right = x + gates[0].left, x + gates[-1].right
    rect("GatPoly", gate_left, y - 0.60, gate_right, y - 0.18)
    rect("Metal1", gate_left, y - 0.52, gate_right, y - 0.26)
    for gate in gates:
        center = x + gate.center().x
        rect("Cont", center - 0.08, y - 0.47, center + 0.08, y - 0.31)
        cut("Metal1", center, y - 0.39)
    span = (y - 0.54, y - 0.24)
    rect("Metal2", left, span[0], right, span[1])
    strips.setdefault(unit.gate, []).append(span)
    return strips


def draw_resistor(unit, x, y):
    """Place an rppd or rhigh; return each terminal's Metal2 point by net.

    The unit gives kind, w, l, b and nets (plus, minus).
    """
    cell = place(unit.kind, {"w": um(unit.w), "l": um(unit.l), "b": unit.b}, x, y)
    pads = sorted((box for box in boxes(cell, "Metal1")), key=lambda box: (box.bottom, box.left))
    pads = sorted(pads, key=lambda box: box.left) if unit.b % 2 else pads
    terminals = {}
    for net, pad in zip(unit.nets, pads):
        center = pad.center()
        slot = x + center.x if pad.bottom < 0 else x + pad.right + 0.8
        level = y + center.y
        cut("Metal1", x + center.x, level)
        rect("Metal2", x + center.x - 0.25, level - 0.2, slot + 0.25, level + 0.2)
        terminals[net] = (slot, level)
    return terminals


def draw_capacitor(unit, x, y):
    """The MIM with its bottom plate's tab and its top plate brought down to Metal5."""
    place(unit.kind, {"w": um(unit.w), "l": um(unit.l)}, x + 0.6, y + 0.6)
    plate = y
    top_plate, bottom_plate = unit.nets
    # reaches 1.6 um up, past the PCell's plate inset, which grows to 0.5 um at some sizes
    rect("TopMetal1", x + 4.0, plate - 3.4, x + 6.0, plate + 1.6)
    rect("TopVia1", x + 4.79, plate - 2.81, x + 5.21, plate - 2.39)
    rect("Metal5", x + 4.4, plate - 3.2, x + 5.6, plate - 2.0)
    return {bottom_plate: (x + 1.0, plate + 0.3), top_plate: (x + 5.0, plate - 2.6)}
