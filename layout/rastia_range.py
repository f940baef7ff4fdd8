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
name         kind    w    l     ng  drain  gate    source
XMforce50n   nmosHV  5    0.45  1   Z      SEL50   TOP50K
XMforce50p   pmosHV  10   0.4   2   Z      SEL50B  TOP50K
XMsense50n   nmosHV  2    0.45  1   SENSE  SEL50   TOP50K
XMsense50p   pmosHV  4    0.4   1   SENSE  SEL50B  TOP50K
XMforce500n  nmosHV  2    0.45  1   Z      RNG1    TOP500K
XMforce500p  pmosHV  4    0.4   1   Z      RNG1B   TOP500K
XMsense500n  nmosHV  2    0.45  1   SENSE  RNG1    TOP500K
XMsense500p  pmosHV  4    0.4   1   SENSE  RNG1B   TOP500K
XMforce5n    nmosHV  20   0.45  4   Z      SEL5    TOP5K
XMforce5p    pmosHV  40   0.4   8   Z      SEL5B   TOP5K
XMsense5n    nmosHV  2    0.45  1   SENSE  SEL5    TOP5K
XMsense5p    pmosHV  4    0.4   1   SENSE  SEL5B   TOP5K
"""

RESISTORS_TABLE = """
name   kind   w  l      b  plus   minus  dummy_l
XR5k   rppd   2  18.04  1  TOP5K  VMID   20.5
"""

# The rhigh units from left to right, with the nets of their left and right contacts
UNIT = {"kind": "rhigh", "w": 2, "l": 15.9, "b": 3}
UNITS_TABLE = """
name       left     right
dummy      VMID     VMID
XR500k1    TOP500K  N500_1
XR500k2    N500_1   N500_2
XR500k3    N500_2   N500_3
XR500k4    N500_3   N500_4
XR500k5    N500_4   N500_5
XR50k      TOP50K   VMID
XR500k6    N500_5   N500_6
XR500k7    N500_6   N500_7
XR500k8    N500_7   N500_8
XR500k9    N500_8   N500_9
XR500k10   N500_9   VMID
dummy      VMID     VMID
"""

# Each range: its head, the force gate left of the head, the sense gate right of it
RANGES = [
    ("TOP5K", ("XMforce5n", "XMforce5p"), ("XMsense5n", "XMsense5p")),
    ("TOP500K", ("XMforce500n", "XMforce500p"), ("XMsense500n", "XMsense500p")),
    ("TOP50K", ("XMforce50n", "XMforce50p"), ("XMsense50n", "XMsense50p")),
]

TRACK_NETS = ["Z", "SENSE"]
OUTPUT = "build/gds/rastia_range.gds"


DEVICES = read_table(DEVICES_TABLE)
RESISTORS = read_table(RESISTORS_TABLE)
UNITS = [line.split() for line in UNITS_TABLE.strip().splitlines()[1:]]

# ---------------------------------------------------------------- drawing rules
COLUMN_PITCH  = 0.7    # Metal3 columns of one gate
COLUMN_INSET  = 0.35   # outer column to the gate's edge
VIA_INSET     = 0.3    # head vias to the ends of the contact
STRIP_GAP     = 0.3    # dummy strip to the resistor, merges their implants and SalBlock
UNIT_PITCH    = 9.4    # rhigh units, SalBlock 0.46 apart (Sal.b)
GROUP_GAP     = 1.5    # rppd group to the rhigh array
GATES_LEFT    = 1.0    # left edge of the first gate
ACTIVE_MARGIN = 0.4    # active to the far edge of its footprint
LINK_DROP     = 1.0    # link under a unit, below the contact row
WELL_MARGIN   = 1.5    # NWell beyond the gates of a range

Y_PTAP     = 0.0
Y_NMOS     = 2.5
Y_Z        = 8.6
Y_SENSE    = 9.6
Y_PMOS     = 12.6
Y_NTAP     = 18.8
Y_RESISTOR = 22.6

TRACK_WIDTH = 0.4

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


def gate_width(pair):
    return max(2 * COLUMN_INSET + COLUMN_PITCH, max(active_width(name) for name in pair) + ACTIVE_MARGIN)


def resistor_pads(cell, x, y):
    """The contacts of a PCell resistor at (x, y), bottom row first, left to right."""
    pads = sorted(boxes(cell, "Metal1"), key=lambda box: (round(box.bottom, 1), box.left))
    return [box.moved(x, y) for box in pads]


# ---------------------------------------------------------------- resistors
heads = {}           # net -> (left, right, level) of its head contact
pads_by_net = {}     # net -> contacts of the rhigh array
vmid_points = []     # (x, level) to join on the VMID line


def draw_rppd_group(name, x):
    """The rppd with a dummy strip on each side; return the group's right edge."""
    spec = RESISTORS[name]
    y = Y_RESISTOR
    cell = place(spec["kind"], {"w": um(float(spec["w"])), "l": um(float(spec["l"])), "b": spec["b"]}, x, y)
    head, tail = resistor_pads(cell, x, y)[:2]
    heads[spec["plus"]] = (head.left, head.right, head.center().y)
    vmid_points.append((tail.center().x, tail.center().y))
    body = cell.dbbox()
    width = float(spec["w"])

    # dummy strips, shorted on VMID
    dummy = {"w": um(width), "l": um(float(spec["dummy_l"])), "b": 0}
    for left in (x - STRIP_GAP - width, x + body.right - 0.2 + STRIP_GAP):
        strip = place(spec["kind"], dummy, left, y)
        bottom, upper = resistor_pads(strip, left, y)
        middle = bottom.center().x
        rect("Metal1", middle - 0.3, bottom.center().y, middle + 0.3, upper.center().y)
        vmid_points.append((middle, bottom.center().y))
    return x + body.right - 0.2 + STRIP_GAP + width


def draw_unit_array(x):
    """The rhigh units in one row, all drawn alike."""
    params = {"w": um(UNIT["w"]), "l": um(UNIT["l"]), "b": UNIT["b"]}
    for index, (name, left_net, right_net) in enumerate(UNITS):
        left = x + index * UNIT_PITCH
        cell = place(UNIT["kind"], params, left, Y_RESISTOR)
        for net, pad in zip((left_net, right_net), resistor_pads(cell, left, Y_RESISTOR)[:2]):
            pads_by_net.setdefault(net, []).append(pad)

    for net, pads in pads_by_net.items():
        if net == "VMID":
            for pad in pads:
                vmid_points.append((pad.center().x, pad.center().y))
        elif len(pads) == 1:
            heads[net] = (pads[0].left, pads[0].right, pads[0].center().y)
        else:
            link(*sorted(pads, key=lambda box: box.left))


def link(first, second):
    """Metal1 between two unit contacts: straight across a gap, under a unit between them."""
    top_edge = min(first.top, second.top)
    bottom_edge = max(first.bottom, second.bottom)
    if second.left - first.right < UNIT_PITCH / 2:
        rect("Metal1", first.right - 0.2, bottom_edge, second.left + 0.2, top_edge)
        return

    # The hop passes below the head of the unit between, crossing its gate columns on Metal1
    level = bottom_edge - LINK_DROP
    ends = (first.center().x, second.center().x)
    for end in ends:
        rect("Metal1", end - 0.15, level - 0.15, end + 0.15, top_edge)
    rect("Metal1", ends[0] - 0.15, level - 0.15, ends[1] + 0.15, level + 0.15)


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

    # the source column lies under the head
    nets = [nmos.drain, nmos.source]
    if head_side == "left":
        nets.reverse()
        start = left + COLUMN_INSET
    else:
        start = left + width - COLUMN_INSET - COLUMN_PITCH
    for index, net in enumerate(nets):
        columns.append((start + index * COLUMN_PITCH, net, strips[net]))
    return nmos.gate, pmos.gate


def draw_range(head_net, force, sense):
    """Force and sense gates under the head; return their left and right edges."""
    low, high, _ = heads[head_net]
    force_width, sense_width = gate_width(force), gate_width(sense)
    force_left = low + VIA_INSET + COLUMN_INSET - force_width
    sense_left = high - VIA_INSET - COLUMN_INSET
    gates = draw_gate(force, force_left, force_width, "right")
    if draw_gate(sense, sense_left, sense_width, "left") != gates:
        raise SystemExit(f"{head_net}: the force and sense gates must share their selects")

    # The selects join on Metal2 across the gap between the two gates, so no
    # select line runs along the channel.
    force_right = force_left + force_width
    for net, level in zip(gates, (Y_NMOS, Y_PMOS)):
        rect("Metal2", force_right - 0.1, level - 0.54, sense_left + 0.1, level - 0.24)
        label(net, (force_right + sense_left) / 2, level - 0.39, "Metal2")
    return force_left, sense_left + sense_width


# ---------------------------------------------------------------- placement
rppd_force = gate_width(RANGES[0][1])
rppd_x = GATES_LEFT + rppd_force - COLUMN_INSET - VIA_INSET - 0.02
array_x = draw_rppd_group("XR5k", rppd_x) + GROUP_GAP
draw_unit_array(array_x)
spans = [draw_range(*entry) for entry in RANGES]
gates_left = spans[0][0]
gates_right = max(right for _, right in spans)

# ---------------------------------------------------------------- channel
tracks = {"Z": Y_Z, "SENSE": Y_SENSE}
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
# Each range has its own well and tie, so no VDDA area lies along Z and SENSE
# between the ranges. The ties join on Metal1 along the top of the gates.
for left, right in spans:
    rect("ThickGateOx", left - 0.8, Y_NMOS - 1.0, right + 0.8, Y_NMOS + 5.7)
    rect("ThickGateOx", left - 0.8, Y_PMOS - 1.0, right + 0.8, Y_PMOS + 5.7)
    rect("NWell", left - WELL_MARGIN, Y_PMOS - 1.6, right + WELL_MARGIN, Y_NTAP + 1.8)
    place("ntap1", {"w": um(right - left + 1.0), "l": "1u"}, left - 0.5, Y_NTAP)
rect("Metal1", gates_left - 0.5, Y_NTAP + 0.1, gates_right + 0.5, Y_NTAP + 0.9)
label("VDDA", gates_left, Y_NTAP + 0.5, "Metal1")
place("ptap1", {"w": um(gates_right - gates_left + 2.0), "l": "1u"}, gates_left - 1.0, Y_PTAP)
label("VSS", gates_left - 0.5, Y_PTAP + 0.5, "Metal1")

finish(OUTPUT)
