# ==============================================================================
# rastia_bias.py  Layout of the RASTIA bias cell
# ==============================================================================
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rastia_bias.py
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import drawing  # noqa: E402
from drawing import begin, boxes, cut, draw_mos, draw_tie, drop, finish, label, place, read_table, rect, um  # noqa: E402

# ---------------------------------------------------------------- devices
# Sizes and nets as in circuits/rastia_bias.spice
DEVICES_TABLE = """
name        kind    w     l     ng  drain    gate    source
XMrefen     nmosHV  4     0.45  1   IBIAS    EN      VBNC
XMrefc      nmosHV  16    1     2   VBN      VBNC    nref
XMref       nmosHV  16    2     2   nref     VBN     VSS
XMsinkc     nmosHV  32    1     4   VBPC     VBNC    nsink
XMsink      nmosHV  32    2     4   nsink    VBN     VSS
XMpc        pmosHV  80    1     8   VBP      VBPC    pref
XMp         pmosHV  80    2     8   pref     VBP     VDDA
XMrng       pmosHV  4     0.4   1   VBPH     RNGB    VBP
XMrngoff    pmosHV  2     0.4   1   VBPH     RNG     VDDA
XMsense     pmosHV  10    2     1   sense    VBP     VDDA
XMsenseld   nmosHV  3.4   2     1   sense    VBN     VSS
XMboost     pmosHV  4     0.4   1   VBP      sense   boost
XMboostlim  nmosHV  1     2     1   boost    EN      VSS
XMboostc    pmosHV  2     0.4   1   VBPC     sense   boostc
XMboostlc   nmosHV  0.5   2     1   boostc   EN      VSS
XMnpull     pmosHV  5     2     1   nsense   VBP     VDDA
XMnsense    nmosHV  8     2     1   nsense   VBN     VSS
XMnboost    nmosHV  2     0.45  1   nboost   nsense  VBN
XMnboostl   pmosHV  1     2     1   nboost   ENB     VDDA
XMnboostc   nmosHV  2     0.45  1   nboostc  nsense  VBNC
XMnboostlc  pmosHV  1     2     1   nboostc  ENB     VDDA
XMoffn      nmosHV  1     0.45  1   VBN      ENB     VSS
XMoffnc     nmosHV  1     0.45  1   VBNC     ENB     VSS
XMoffp      pmosHV  2     0.4   1   VBP      EN      VDDA
XMoffpc     pmosHV  2     0.4   1   VBPC     EN      VDDA
XMoffsns    nmosHV  1     0.45  1   sense    ENB     VSS
XMoffnsns   pmosHV  1     0.4   1   nsense   EN      VDDA
"""

RESISTORS_TABLE = """
name    kind   w  l     b  plus  minus
XRrefc  rhigh  1  25    0  VBNC  VBN
XRpc    rhigh  1  12.5  0  VBP   VBPC
"""

PORTS = "VDDA VSS IBIAS EN ENB RNG RNGB VBP VBPH VBPC VBN VBNC".split()
SUPPLY = {"nmosHV": "VSS", "pmosHV": "VDDA"}
OUTPUT = "build/gds/rastia_bias.gds"

# ---------------------------------------------------------------- placement
# Bands from the bottom up. NAME is one finger, NAME*N is N fingers in one
# PCell and (NAME) is a one-finger dummy of that device. Each reference is
# interdigitated with the mirrors that copy it, with dummies at both ends.
BANDS = [
    ("nmosHV", "(XMref) XMsink XMref XMsink XMnsense XMsenseld XMsink XMref XMsink (XMref)"),
    ("nmosHV", "(XMrefc) XMsinkc XMrefc XMsinkc XMsinkc XMrefc XMsinkc (XMrefc)"
               "  XMrefen XMnboost XMnboostc"),
    ("nmosHV", "XMoffn XMoffnc XMoffsns XMboostlim XMboostlc  XRpc"),
    ("pmosHV", "(XMp) XMp*2 XMp*2 XMsense XMnpull XMp*2 XMp*2 (XMp)"),
    ("pmosHV", "(XMpc) XMpc*4 XMpc*4 (XMpc)  XMrng XMrngoff XMboost XMboostc XMoffp"),
    ("pmosHV", "XMoffpc XMoffnsns XMnboostl XMnboostlc  XRrefc"),
]

# ---------------------------------------------------------------- drawing rules
GAP          = 1.0    # between footprints in a band
SLOT         = 0.8    # pitch of the Metal3 drops in a unit
TRACK_WIDTH  = 0.38   # Metal4 channel tracks
TRACK_SPACE  = 0.42
SPINE_WIDTH  = 0.6    # Metal5 spines
SPINE_PITCH  = 2.0
RAIL_WIDTH   = 1.0    # supply tracks
RAIL_SPINE   = 1.6    # supply spines
NARROW       = 1.0    # fingers below this get their strips above the active
PASSIVE_GAP  = 1.2    # from the well's or tie's end to a resistor


DEVICES = read_table(DEVICES_TABLE)
RESISTORS = read_table(RESISTORS_TABLE)


# ---------------------------------------------------------------- units
class Mos:
    """A PCell of some fingers of one device, or a dummy on its supply."""

    def __init__(self, word):
        self.dummy = word.startswith("(")
        name, _, count = word.strip("()").partition("*")
        spec = DEVICES[name]
        self.device, self.kind = name, spec["kind"]
        self.fingers = int(count or 1)
        self.finger_w = float(spec["w"]) / int(spec["ng"])
        self.length = float(spec["l"])
        if self.dummy:
            self.drain = self.gate = self.source = SUPPLY[self.kind]
        else:
            self.drain, self.gate, self.source = spec["drain"], spec["gate"], spec["source"]
        self.nets = sorted({self.drain, self.gate, self.source})
        self.footprint = max(self.fingers * (self.length + 0.38) + 0.3, len(self.nets) * SLOT + 0.2)
        self.height = self.finger_w + (1.6 if self.finger_w < NARROW else 0.0)

    def draw(self, x, y):
        if self.finger_w < NARROW:
            return draw_narrow(self, x, y)
        return draw_mos(self, x, y)


class Resistor:
    def __init__(self, name):
        spec = RESISTORS[name]
        self.device, self.kind = name, spec["kind"]
        self.w, self.l, self.b = float(spec["w"]), float(spec["l"]), int(spec["b"])
        self.nets = [spec["plus"], spec["minus"]]


def draw_narrow(unit, x, y):
    """A one-finger MOS too narrow for two strips over its active.

    Its drain and source columns run up past the active to strips above it,
    and its gate is contacted below as in draw_mos.
    """
    cell = place(unit.kind, {"w": um(unit.finger_w), "l": um(unit.length), "ng": 1}, x, y)
    source_x, drain_x = sorted(box.center().x for box in boxes(cell, "Metal1"))
    gate = boxes(cell, "GatPoly")[0]
    right = x + unit.footprint
    strips = {}
    for column, net, level in ((source_x, unit.source, 1.25), (drain_x, unit.drain, 0.55)):
        middle = y + unit.finger_w + level
        rect("Metal1", x + column - 0.13, y, x + column + 0.13, middle + 0.15)
        cut("Metal1", x + column, middle)
        rect("Metal2", x, middle - 0.15, right, middle + 0.15)
        strips.setdefault(net, []).append((middle - 0.15, middle + 0.15))

    rect("GatPoly", x + gate.left, y - 0.60, x + gate.right, y - 0.18)
    rect("Metal1", x + gate.left, y - 0.52, x + gate.right, y - 0.26)
    rect("Cont", x + gate.center().x - 0.08, y - 0.47, x + gate.center().x + 0.08, y - 0.31)
    cut("Metal1", x + gate.center().x, y - 0.39)
    rect("Metal2", x, y - 0.54, right, y - 0.24)
    strips.setdefault(unit.gate, []).append((y - 0.54, y - 0.24))
    return strips


def draw_lying_resistor(unit, x, y):
    """Place a resistor PCell turned a quarter anticlockwise, its body along x from (x, y).

    Each end pad gets a Metal2 landing. Return the landings by net and the
    resistor's outline.
    """
    cell = drawing.layout.create_cell(unit.kind, "SG13_dev", {"w": um(unit.w), "l": um(unit.l), "b": unit.b})
    extent = cell.dbbox()
    shift = db.DVector(x + extent.top, y - extent.left)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, shift)))
    pads = sorted(boxes(cell, "Metal1"), key=lambda box: box.bottom)
    landings = {}
    for net, pad in zip(unit.nets, pads):
        column, level = shift.x - pad.center().y, shift.y + pad.center().x
        cut("Metal1", column, level)
        rect("Metal2", column - 0.15, level - 0.3, column + 0.15, level + 0.3)
        landings[net] = (column, level)
    return landings, db.DBox(x, y, x + extent.height(), y + extent.width())


def parse(words):
    return [Resistor(word) if word in RESISTORS else Mos(word) for word in words.split()]


def check_placed(bands):
    fingers = {name: 0 for name in DEVICES}
    for _, units in bands:
        for unit in units:
            if isinstance(unit, Mos) and not unit.dummy:
                fingers[unit.device] += unit.fingers
    wrong = [name for name, count in fingers.items() if count != int(DEVICES[name]["ng"])]
    drawn = {unit.device for _, units in bands for unit in units if isinstance(unit, Resistor)}
    if wrong or drawn != set(RESISTORS):
        raise SystemExit(f"placed unlike the tables: {wrong + sorted(set(RESISTORS) - drawn)}")


# ---------------------------------------------------------------- bands
# Below every band runs a channel of Metal4 tracks, one for each of its
# nets. Metal3 drops join the Metal2 strips of a unit to its tracks, and
# Metal5 spines join a net's tracks across the bands.
channels = {}        # net -> [[y, width, xs], ...]


def draw_band(kind, units, base):
    """Draw one band over the channel at `base`; return the next band's base."""
    supply = SUPPLY[kind]
    nets = {net for unit in units for net in unit.nets} | {supply}
    order = sorted(nets, key=lambda net: (net != supply, net))

    track = {}
    level = base + 0.3
    for net in order:
        width = RAIL_WIDTH if net == supply else TRACK_WIDTH
        track[net] = [level + width / 2, width, []]
        level += width + TRACK_SPACE
    tie = level + 0.9
    active = level + 3.7

    # devices, then resistors beyond the tie and the well
    x = 0.0
    drops = []
    for unit in units:
        if isinstance(unit, Mos):
            strips = unit.draw(x, active)
            for index, net in enumerate(unit.nets):
                drops.append((x + 0.5 + index * SLOT, net, [(low + high) / 2 for low, high in strips[net]]))
            x += unit.footprint + GAP
    mos_right = x - GAP
    tallest = max(unit.height for unit in units if isinstance(unit, Mos))

    band_top = active + tallest
    x = mos_right + 3.5 + PASSIVE_GAP
    for unit in units:
        if isinstance(unit, Resistor):
            landings, outline = draw_lying_resistor(unit, x, active)
            for net, (column, level) in landings.items():
                drops.append((column, net, [level]))
            x = outline.right + GAP
            band_top = max(band_top, outline.top)

    for column, net, levels in drops:
        drop(column, track[net], max(levels), levels)
    draw_tie(kind, mos_right, tie, track[supply])

    rect("ThickGateOx", -0.8, active - 1.0, mos_right + 0.8, active + tallest + 0.7)
    if kind == "pmosHV":
        rect("NWell", -3.5, tie - 0.8, mos_right + 3.5, active + tallest + 1.0)

    for net, row in track.items():
        channels.setdefault(net, []).append(row)
    return band_top + 1.5


# ---------------------------------------------------------------- spines
def draw_spines():
    """A Metal5 spine for every port and every net used in more than one band."""
    nets = [net for net in channels if net in PORTS or len(channels[net]) > 1]
    nets.sort(key=lambda net: (net not in SUPPLY.values(), net))
    right = max(x for rows in channels.values() for _, _, xs in rows for x in xs)
    free = [index * SPINE_PITCH for index in range(int(right / SPINE_PITCH) + len(nets) + 1)]

    for net in nets:
        rows = channels[net]
        columns = sorted(x for _, _, xs in rows for x in xs)
        slot = min(free, key=lambda slot: abs(slot - columns[len(columns) // 2]))
        free.remove(slot)
        if net in SUPPLY.values():
            width, offsets = RAIL_SPINE, (-0.4, 0.4)
        else:
            width, offsets = SPINE_WIDTH, (0.0,)

        levels = [y for y, _, _ in rows]
        low, high = min(levels), max(max(levels), min(levels) + 2.0)
        rect("Metal5", slot - width / 2, low - 0.6, slot + width / 2, high + 0.6)
        for y, track_width, xs in rows:
            xs.append(slot)
            for dx in offsets:
                for dy in ((-0.22, 0.22) if track_width > 0.9 else (0.0,)):
                    cut("Metal4", slot + dx, y + dy)
        if net in PORTS:
            label(net, slot, (low + high) / 2)

    for rows in channels.values():
        for y, width, xs in rows:
            rect("Metal4", min(xs) - 0.5, y - width / 2, max(xs) + 0.5, y + width / 2)


# ---------------------------------------------------------------- build
top = begin("rastia_bias")
bands = [(kind, parse(words)) for kind, words in BANDS]
check_placed(bands)

base = 0.0
for kind, units in bands:
    base = draw_band(kind, units, base)
missing = [net for net in PORTS if net not in channels]
if missing:
    raise SystemExit(f"ports with no device: {missing}")
draw_spines()

finish(OUTPUT)
