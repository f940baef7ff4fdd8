# ==============================================================================
# rastia_range.py  Layout of the RASTIA range network
# ==============================================================================
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rastia_range.py
import os
import sys
from types import SimpleNamespace

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import begin, boxes, cut, draw_mos, finish, label, place, read_table, rect, stack, um  # noqa: E402

# ---------------------------------------------------------------- devices
# Sizes and nets as in circuits/rastia_range.spice
DEVICES_TABLE = """
name        kind    w    l     ng  drain  gate  source
XMforce50n  nmosHV  5    0.45  1   Z      RNGB  TOP50K
XMforce50p  pmosHV  10   0.4   2   Z      RNG   TOP50K
XMsense50n  nmosHV  2    0.45  1   SENSE  RNGB  TOP50K
XMsense50p  pmosHV  4    0.4   1   SENSE  RNG   TOP50K
XMforce5n   nmosHV  20   0.45  4   Z      RNG   TOP5K
XMforce5p   pmosHV  40   0.4   8   Z      RNGB  TOP5K
XMsense5n   nmosHV  2    0.45  1   SENSE  RNG   TOP5K
XMsense5p   pmosHV  4    0.4   1   SENSE  RNGB  TOP5K
"""

RESISTORS_TABLE = """
name   kind   w  l      b  plus    minus  dummy_l
XR50k  rhigh  2  15.9   3  TOP50K  VMID   19.4
XR5k   rppd   2  18.04  1  TOP5K   VMID   20.5
"""

# Each range: its resistor, the force gate left of the head, the sense gate right of it
RANGES = [
    ("XR50k", ("XMforce50n", "XMforce50p"), ("XMsense50n", "XMsense50p")),
    ("XR5k", ("XMforce5n", "XMforce5p"), ("XMsense5n", "XMsense5p")),
]

TRACK_NETS = ["RNGB", "RNG", "Z", "SENSE"]
OUTPUT = "build/gds/rastia_range.gds"


DEVICES = read_table(DEVICES_TABLE)
RESISTORS = read_table(RESISTORS_TABLE)

# ---------------------------------------------------------------- drawing rules
COLUMN_PITCH = 0.7   # Metal3 columns of one gate
COLUMN_INSET = 0.35  # outer column to the gate's edge
VIA_INSET = 0.3      # head vias to the ends of the contact
STRIP_GAP = 0.3      # dummy strip to the resistor, merges their implants and SalBlock
GROUP_GAP = 1.5      # between the two resistor groups
GATE_GAP = 1.0       # between the gates of the two ranges
ACTIVE_MARGIN = 0.4  # active to the far edge of its footprint
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4

Y_PTAP = 0.0
Y_NMOS = 2.5
Y_TRACK = 8.6
Y_PMOS = 12.6
Y_NTAP = 18.8
Y_RESISTOR = 22.6

top = begin("rastia_range")


# ---------------------------------------------------------------- units
def mos_unit(name, footprint):
    spec = DEVICES[name]
    fingers = int(spec["ng"])
    return SimpleNamespace(name=name, kind=spec["kind"], fingers=fingers,
                           finger_w=float(spec["w"]) / fingers, length=float(spec["l"]),
                           drain=spec["drain"], gate=spec["gate"], source=spec["source"],
                           footprint=footprint)


def active_width(name):
    spec = DEVICES[name]
    return int(spec["ng"]) * (float(spec["l"]) + 0.38) + 0.3


def resistor_pads(cell):
    """The contacts of a PCell resistor, bottom row first, left to right."""
    return sorted(boxes(cell, "Metal1"), key=lambda box: (round(box.bottom, 1), box.left))


# ---------------------------------------------------------------- resistors
heads = {}           # net -> (left, right, level) of its head contact
vmid_points = []     # (x, level) to join on the VMID line


def draw_resistor_group(name, x):
    """The resistor with a dummy strip on each side; return the group's right edge."""
    spec = RESISTORS[name]
    y = Y_RESISTOR
    cell = place(spec["kind"], {"w": um(float(spec["w"])), "l": um(float(spec["l"])), "b": spec["b"]}, x, y)
    head, tail = resistor_pads(cell)[:2]
    heads[spec["plus"]] = (x + head.left, x + head.right, y + head.center().y)
    vmid_points.append((x + tail.center().x, y + tail.center().y))
    body = cell.dbbox()
    width = float(spec["w"])

    # dummy strips, shorted on VMID
    # A dummy's body starts where the poly of the contact beside it ends. The
    # rhigh PCell ends one of its contacts 20 nm low, and a step between the
    # two SalBlock edges there breaks Sal.d.
    contacts = [box for box in boxes(cell, "GatPoly") if box.top <= 0]
    first = min(box.left for box in contacts)
    last = max(box.right for box in contacts)
    starts = (max(box.top for box in contacts if box.left == first),
              max(box.top for box in contacts if box.right == last))
    dummy = {"w": um(width), "l": um(float(spec["dummy_l"])), "b": 0}
    for left, start in zip((x - STRIP_GAP - width, x + body.right - 0.2 + STRIP_GAP), starts):
        strip = place(spec["kind"], dummy, left, y + start)
        bottom, upper = resistor_pads(strip)
        middle = left + bottom.center().x
        rect("Metal1", middle - 0.3, y + start + bottom.center().y, middle + 0.3, y + start + upper.center().y)
        vmid_points.append((middle, y + start + bottom.center().y))
    return x + body.right - 0.2 + STRIP_GAP + width


# ---------------------------------------------------------------- gates
columns = []         # (x, net, levels) of every Metal3 column


def draw_gate(pair, left, width, head_side):
    """A transmission gate, NMOS below the channel and PMOS above, in one footprint."""
    nmos, pmos = (mos_unit(name, width) for name in pair)
    if (nmos.drain, nmos.source) != (pmos.drain, pmos.source):
        raise SystemExit(f"{pair}: the two devices of a gate must share drain and source")
    strips = {}
    for unit, level in ((nmos, Y_NMOS), (pmos, Y_PMOS)):
        for net, spans in draw_mos(unit, left, level).items():
            strips.setdefault(net, []).extend((low + high) / 2 for low, high in spans)

    # the source column lies under the head, the gates' columns farthest from it
    nets = [nmos.gate, pmos.gate, nmos.drain, nmos.source]
    if head_side == "left":
        nets.reverse()
        start = left + COLUMN_INSET
    else:
        start = left + width - COLUMN_INSET - COLUMN_PITCH * (len(nets) - 1)
    for index, net in enumerate(nets):
        columns.append((start + index * COLUMN_PITCH, net, strips[net]))


# ---------------------------------------------------------------- placement
gate_edge = 0.0      # right edge of the gates placed so far
group_edge = 0.0     # right edge of the resistor groups placed so far
spans = []
for resistor, force, sense in RANGES:
    force_width, sense_width = (max(2 * COLUMN_INSET + 3 * COLUMN_PITCH,
                                    max(active_width(name) for name in pair) + ACTIVE_MARGIN)
                                for pair in (force, sense))

    # the head contact's left via meets the force column, its right via the sense column
    cell_width = float(RESISTORS[resistor]["w"])
    offset_force = 0.02 + VIA_INSET
    offset_sense = cell_width - 0.02 - VIA_INSET
    x = max(gate_edge + GATE_GAP + force_width - COLUMN_INSET - offset_force,
            group_edge + STRIP_GAP + cell_width)
    force_left = x + offset_force - (force_width - COLUMN_INSET)
    draw_gate(force, force_left, force_width, "right")
    sense_left = x + offset_sense - COLUMN_INSET
    draw_gate(sense, sense_left, sense_width, "left")
    gate_edge = sense_left + sense_width
    group_edge = draw_resistor_group(resistor, x) + GROUP_GAP
    spans.append((force_left, gate_edge))

gates_left, gates_right = spans[0][0], spans[-1][1]

# ---------------------------------------------------------------- channel
tracks = {net: Y_TRACK + index * TRACK_PITCH for index, net in enumerate(TRACK_NETS)}
track_columns = {net: [] for net in TRACK_NETS}

# Every column that ends on a head has its own via there, so the force and
# sense wires of a range meet only at the resistor's contact.
for x, net, levels in columns:
    for level in levels:
        cut("Metal2", x, level)
    ends = list(levels)
    if net in tracks:
        cut("Metal3", x, tracks[net])
        track_columns[net].append(x)
        ends.append(tracks[net])
    if net in heads:
        low, high, level = heads[net]
        if not low + 0.15 <= x <= high - 0.15:
            raise SystemExit(f"{net}: column at {x:.2f} misses its head contact")
        stack(x, level, "Metal1", "Metal3")
        ends.append(level)
    rect("Metal3", x - 0.15, min(ends) - 0.2, x + 0.15, max(ends) + 0.2)

for net, level in tracks.items():
    xs = track_columns[net]
    rect("Metal4", min(xs) - 0.3, level - TRACK_WIDTH / 2, max(xs) + 0.3, level + TRACK_WIDTH / 2)
    label(net, xs[0], level, "Metal4")

# ---------------------------------------------------------------- VMID line
for x, level in vmid_points:
    stack(x, level, "Metal1", "Metal4")
xs = [x for x, _ in vmid_points]
levels = [level for _, level in vmid_points]
rect("Metal4", min(xs) - 0.3, min(levels) - 0.2, max(xs) + 0.3, max(levels) + 0.2)
label("VMID", xs[0], levels[0], "Metal4")

# ---------------------------------------------------------------- wells and ties
left, right = gates_left - 1.0, max(gates_right, group_edge - GROUP_GAP) + 1.0
rect("ThickGateOx", gates_left - 0.8, Y_NMOS - 1.0, gates_right + 0.8, Y_NMOS + 5.7)
rect("ThickGateOx", gates_left - 0.8, Y_PMOS - 1.0, gates_right + 0.8, Y_PMOS + 5.7)
rect("NWell", gates_left - 1.5, Y_PMOS - 1.6, gates_right + 1.5, Y_NTAP + 1.8)
place("ntap1", {"w": um(gates_right - gates_left + 1.0), "l": "1u"}, gates_left - 0.5, Y_NTAP)
label("VDDA", gates_left, Y_NTAP + 0.5, "Metal1")
place("ptap1", {"w": um(right - left), "l": "1u"}, left, Y_PTAP)
label("VSS", left + 0.5, Y_PTAP + 0.5, "Metal1")

finish(OUTPUT)
