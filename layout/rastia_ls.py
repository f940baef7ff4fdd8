# ==============================================================================
# rastia_ls.py  Layout of the RASTIA level shifter
# ==============================================================================
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rastia_ls.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import begin, boxes, cut, finish, label, place, read_table, rect, um  # noqa: E402

# ---------------------------------------------------------------- devices
# Sizes and nets as in circuits/rastia_ls.spice, one finger each.
DEVICES_TABLE = """
name     kind    w     l     drain   gate  source
XMinp    pmos    0.3   1     AB      A     VDDD
XMinn1   nmos    0.15  0.13  AB      A     nstack
XMinn2   nmos    0.15  0.13  nstack  A     VSS
XMpull1  nmosHV  4     0.45  q1      A     VSS
XMpull2  nmosHV  4     0.45  q2      AB    VSS
XMload1  pmosHV  0.6   1     q1      q2    VDDA
XMload2  pmosHV  0.4   1     q2      q1    VDDA
XMcap1   pmosHV  2     2     VDDA    q1    VDDA
XMcap2   nmosHV  2     2     VSS     q2    VSS
XMreset  nmosHV  0.4   2     q2      q1    VSS
XMyp     pmosHV  4     0.4   Y       q1    VDDA
XMyn     nmosHV  2     0.45  Y       q1    VSS
XMybp    pmosHV  4     0.4   YB      q2    VDDA
XMybn    nmosHV  2     0.45  YB      q2    VSS
XMhold1  pmosHV  0.3   5     nhold1  nhold1  VDDA
XMhold2  pmosHV  0.3   5     nhold2  nhold2  nhold1
XMholda  pmosHV  0.3   5     q1      A     nhold2
"""

RAILS = {"VSS", "VDDA", "VDDD"}
OUTPUT = "build/gds/rastia_ls.gds"


DEVICES = read_table(DEVICES_TABLE)

# ---------------------------------------------------------------- floor plan
# The NMOS row stands on y = 0 and the PMOS row hangs from TOP. Signal nets
# meet on Metal3 tracks in the channel between the rows, reached by Metal2
# stubs. Supplies leave on Metal1 straps to the tap strips.
TOP = 11.2
TRACKS = {"A": 4.9, "AB": 5.45, "q2": 6.0, "q1": 6.55}
GAP = 1.0            # between actives in a row
LINE = 0.3           # Metal2 stubs and Metal3 tracks
PTAP = (-1.9, -0.9)
NTAP = (TOP + 1.0, TOP + 2.0)

INPUT_DRAIN = 2.0    # drain column of the input inverter
DRIVER_LEFT = INPUT_DRAIN + 4.0   # left active edge of XMyp

top = begin("rastia_ls")
stubs = {}           # net -> list of (x, y) pins on Metal2
m2_boxes = []        # (net, x1, y1, x2, y2) for the spacing check


# ---------------------------------------------------------------- one device
class Device:
    """A placed PCell: its columns, gate and active edges, in cell coordinates."""

    def __init__(self, name, x, drain_side):
        spec = DEVICES[name]
        self.name = name
        self.kind = spec["kind"]
        self.w, self.l = float(spec["w"]), float(spec["l"])
        self.drain, self.gate, self.source = spec["drain"], spec["gate"], spec["source"]
        self.upper = self.kind.startswith("pmos")
        y = TOP - self.w if self.upper else 0.0
        cell = place(self.kind, {"w": um(self.w), "l": um(self.l), "ng": 1}, x, y)
        columns = sorted({round(box.center().x, 3) for box in boxes(cell, "Metal1")})
        poly = boxes(cell, "GatPoly")[0]
        active = boxes(cell, "Activ")
        self.left, self.right = x + columns[0], x + columns[-1]
        self.gate_x = x + poly.center().x
        self.poly = (x + poly.left, y + poly.bottom, x + poly.right, y + poly.top)
        self.bottom = y + min(box.bottom for box in active)
        self.top = y + max(box.top for box in active)
        self.x1, self.x2 = x, x + max(box.right for box in active)
        self.drain_x = self.right if drain_side == "right" else self.left
        self.source_x = self.left if drain_side == "right" else self.right

    def channel_edge(self):
        return self.bottom if self.upper else self.top

    def toward_channel(self, distance):
        edge = self.channel_edge()
        return edge - distance if self.upper else edge + distance

    def gate_head(self, stub_x, gates=None):
        """Contact every gate on the channel side and join them on Metal1 up to stub_x."""
        gates = gates or [self]
        near, far = self.toward_channel(0.18), self.toward_channel(0.47)
        for device in gates:
            center = device.gate_x
            half = max(device.l / 2, 0.15)
            rect("GatPoly", device.poly[0], device.channel_edge(), device.poly[2], self.toward_channel(0.475))
            rect("GatPoly", center - half, self.toward_channel(0.175), center + half, self.toward_channel(0.475))
            contact = self.toward_channel(0.325)
            rect("Cont", center - 0.08, contact - 0.08, center + 0.08, contact + 0.08)
        xs = [device.gate_x for device in gates] + [stub_x]
        rect("Metal1", min(xs) - 0.16, near, max(xs) + 0.16, far)
        pin(self.gate, stub_x, self.toward_channel(0.325), "Metal1")

    def drain_pin(self):
        level = self.toward_channel(-0.145)
        rect("Metal1", self.drain_x - 0.18, level - 0.145, self.drain_x + 0.18, level + 0.145)
        pin(self.drain, self.drain_x, level, "Metal1")

    def strap(self, column):
        """Metal1 from a source or drain column to the tap strip of its row."""
        if self.upper:
            rect("Metal1", column - 0.08, self.top - 0.1, column + 0.08, NTAP[0] + 0.1)
        else:
            rect("Metal1", column - 0.08, PTAP[1] - 0.1, column + 0.08, self.bottom + 0.1)


def pin(net, x, y, lower):
    cut(lower, x, y)
    stubs.setdefault(net, []).append((x, y))


def connect(device, stub_x=None):
    """Supplies to the strips, the drain and the gate to the channel."""
    for net, column in ((device.source, device.source_x), (device.drain, device.drain_x)):
        if net in RAILS:
            device.strap(column)
    if device.drain not in RAILS:
        device.drain_pin()
    if stub_x is None:
        stub_x = device.source_x if device.drain not in RAILS else device.gate_x
    device.gate_head(stub_x)


# ---------------------------------------------------------------- placement
def column(lower, upper, drain_x, drain_side):
    """A lower and an upper device with their drains on one column at drain_x.

    A one-finger hv PCell has its columns 0.15 um and l + 0.53 um from its
    left edge.
    """
    placed = []
    for name in (lower, upper):
        spec = DEVICES[name]
        reach = float(spec["l"]) + 0.53
        x = drain_x - reach if drain_side == "right" else drain_x - 0.15
        placed.append(Device(name, x, drain_side))
    return placed


def input_inverter():
    # the stacked pair shares one gate head, whose stub meets XMinp's
    inp = Device("XMinp", INPUT_DRAIN - 1.53, "right")
    first = Device("XMinn1", INPUT_DRAIN - 0.72, "right")
    second = Device("XMinn2", first.x1 - 0.3 - (first.x2 - first.x1), "right")
    stub_x = inp.source_x
    connect(inp)
    second.strap(second.source_x)
    rect("Metal1", second.right - 0.08, 0.02, first.left + 0.08, 0.28)
    first.drain_pin()
    first.gate_head(stub_x, gates=[second, first])
    return [inp, first, second]


def core():
    """Both latch halves and both drivers, mirrored about the cell's axis."""
    driver = DRIVER_LEFT + 0.93
    half = driver + 0.15 + GAP + 1.53
    axis = half + 0.15 + GAP / 2
    drivers = column("XMyn", "XMyp", driver, "right") + column("XMybn", "XMybp", 2 * axis - driver, "left")
    halves = column("XMpull1", "XMload1", half, "right") + column("XMpull2", "XMload2", 2 * axis - half, "left")
    for device in halves:
        connect(device)

    # both gates of a driver pair drop on one stub, beside the NMOS source
    for lower, upper in (drivers[0:2], drivers[2:4]):
        connect(lower)
        connect(upper, stub_x=lower.source_x)
    return drivers + halves


def reset_bias(start):
    """The reset caps and XMreset, right of the core."""
    cap2 = Device("XMcap2", start, "left")
    reset = Device("XMreset", cap2.x2 + GAP, "left")

    # XMcap1's gate sits over XMreset's source column, so both q1 gates share a stub
    cap1 = Device("XMcap1", reset.source_x - (2.0 / 2 + 0.34), "left")
    connect(cap2)
    connect(reset)
    connect(cap1, stub_x=reset.source_x)
    return [cap2, reset, cap1]


def hold_path(start):
    """The diodes and the A switch that lift q1, in a row right of the reset caps.

    Each device's drain column meets the next one's source column on Metal1
    across the gap, and each diode's gate head runs to its own drain column.
    """
    chain = []
    x = start
    for name in ("XMhold1", "XMhold2", "XMholda"):
        device = Device(name, x, "right")
        chain.append(device)
        x = device.x2 + GAP
    chain[0].strap(chain[0].source_x)
    middle = (chain[0].bottom + chain[0].top) / 2
    for left, right in zip(chain, chain[1:]):
        rect("Metal1", left.drain_x - 0.08, middle - 0.08, right.source_x + 0.08, middle + 0.08)
    for diode in chain[:2]:
        near, far = diode.toward_channel(0.18), diode.toward_channel(0.47)
        half = diode.l / 2
        rect("GatPoly", diode.poly[0], diode.channel_edge(), diode.poly[2], diode.toward_channel(0.475))
        rect("GatPoly", diode.gate_x - half, diode.toward_channel(0.175), diode.gate_x + half,
             diode.toward_channel(0.475))
        contact = diode.toward_channel(0.325)
        rect("Cont", diode.gate_x - 0.08, contact - 0.08, diode.gate_x + 0.08, contact + 0.08)
        rect("Metal1", diode.gate_x - 0.16, near, diode.drain_x + 0.16, far)
        rect("Metal1", diode.drain_x - 0.08, far, diode.drain_x + 0.08, diode.bottom + 0.1)
    switch = chain[2]
    switch.drain_pin()
    switch.gate_head(switch.gate_x)
    return chain


# ---------------------------------------------------------------- channel
def draw_channel():
    for net, pins in stubs.items():
        columns = {}
        for x, y in pins:
            columns.setdefault(round(x, 3), []).append(y)
        for x, levels in columns.items():
            if net in TRACKS:
                levels = levels + [TRACKS[net]]
                cut("Metal2", x, TRACKS[net])
            elif len(levels) < 2:
                raise SystemExit(f"{net}: lone pin at x = {x}")
            box = (x - LINE / 2, min(levels) - 0.15, x + LINE / 2, max(levels) + 0.15)
            rect("Metal2", *box)
            m2_boxes.append((net, *box))
        if net in TRACKS:
            level = TRACKS[net]
            rect("Metal3", min(columns) - LINE / 2, level - LINE / 2, max(columns) + LINE / 2, level + LINE / 2)


def check_stubs():
    for index, (net, *first) in enumerate(m2_boxes):
        for other, *second in m2_boxes[index + 1:]:
            if net == other:
                continue
            dx = max(second[0] - first[2], first[0] - second[2], 0)
            dy = max(second[1] - first[3], first[1] - second[3], 0)
            if (dx * dx + dy * dy) ** 0.5 < 0.21:
                raise SystemExit(f"Metal2 of {net} and {other} closer than 0.21 um")


# ---------------------------------------------------------------- build
inverter = input_inverter()
latch = core()
extras = reset_bias(max(device.x2 for device in latch) + GAP)
holds = hold_path(max(device.x2 for device in extras) + GAP)
devices = inverter + latch + extras + holds
draw_channel()
check_stubs()

placed = {device.name for device in devices}
if placed != set(DEVICES):
    raise SystemExit(f"not placed: {sorted(set(DEVICES) - placed)}")

left = min(device.x1 for device in devices) - 0.6
right = max(device.x2 for device in devices) + 0.6
high = [device for device in devices if device.kind.endswith("HV")]
high_left = min(device.x1 for device in high)
high_right = max(device.x2 for device in high)
pmos = [device for device in high if device.upper]
well_left = min(device.x1 for device in pmos) - 0.62
well_right = max(device.x2 for device in pmos) + 0.62

# ---------------------------------------------------------------- wells and taps
# The input inverter's well sits on VDDD, so its tap keeps the spacing of
# buried layers on different nets from the core's well and tap.
inp = inverter[0]
input_tap = (inp.x1 - 0.4, inp.x2 - 0.6)
place("ntap1", {"w": um(input_tap[1] - input_tap[0]), "l": "1u"}, input_tap[0], NTAP[0])
rect("NWell", input_tap[0] - 0.24, inp.bottom - 0.31, inp.x2 + 0.31, NTAP[1] + 0.24)

core_tap = (well_left + 0.32, well_right - 0.32)
place("ntap1", {"w": um(core_tap[1] - core_tap[0]), "l": "1u"}, core_tap[0], NTAP[0])
rect("NWell", well_left, min(device.bottom for device in pmos) - 0.62, well_right, NTAP[1] + 0.3)

place("ptap1", {"w": um(right - left), "l": "1u"}, left, PTAP[0])
rect("ThickGateOx", high_left - 0.4, -0.52, high_right + 0.4, TOP + 0.62)

# ---------------------------------------------------------------- ports
label("VSS", (left + right) / 2, sum(PTAP) / 2, "Metal1")
label("VDDA", (core_tap[0] + core_tap[1]) / 2, sum(NTAP) / 2, "Metal1")
label("VDDD", sum(input_tap) / 2, sum(NTAP) / 2, "Metal1")
label("A", inp.source_x, TRACKS["A"], "Metal3")
for net in ("Y", "YB"):
    x, y = stubs[net][0]
    label(net, x, TRACKS["q1"], "Metal2")

finish(OUTPUT)
