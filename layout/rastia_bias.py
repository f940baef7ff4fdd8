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
XMd5p1      pmosHV  4     0.4   1   SEL5B    RNG     VDDA
XMd5p2      pmosHV  4     0.4   1   SEL5B    RNG1B   VDDA
XMd5n1      nmosHV  4     0.45  1   SEL5B    RNG     nd5
XMd5n2      nmosHV  4     0.45  1   nd5      RNG1B   VSS
XMd5ip      pmosHV  4     0.4   1   SEL5     SEL5B   VDDA
XMd5in      nmosHV  2     0.45  1   SEL5     SEL5B   VSS
XMd50p1     pmosHV  4     0.4   1   nd50     RNG     VDDA
XMd50p2     pmosHV  4     0.4   1   SEL50    RNG1    nd50
XMd50n1     nmosHV  1     0.45  1   SEL50    RNG     VSS
XMd50n2     nmosHV  1     0.45  1   SEL50    RNG1    VSS
XMd50ip     pmosHV  2     0.4   1   SEL50B   SEL50   VDDA
XMd50in     nmosHV  1     0.45  1   SEL50B   SEL50   VSS
XMrng       pmosHV  4     0.4   1   VBPH     SEL5B   VBP
XMrngoff    pmosHV  2     0.4   1   VBPH     SEL5    VDDA
XMx         pmosHV  40    0.4   4   VBPX     RNG1    VBP
XMxoff      pmosHV  2     0.4   1   VBPX     RNG1B   VDDA
XMpl        pmosHV  135   5     10  VBPL     VBPL    VDDA
XMplc       nmosHV  20    1     2   VBPL     VBNC    npl
XMplsw      nmosHV  10    0.45  1   npl      RNG1    npls
XMpls       nmosHV  16    2     2   npls     VBN     VSS
XMploff     pmosHV  1     1     1   VBPL     RNG1    VDDA
XMploffe    pmosHV  1     1     1   VBPL     EN      VDDA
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
XMoffref    nmosHV  1     1     1   nref     ENB     VSS
XMoffsink   nmosHV  1     1     1   nsink    ENB     VSS
XMoffpref   pmosHV  1     1     1   pref     EN      VDDA
XMoffpl     nmosHV  1     1     1   npl      ENB     VSS
XMoffpls    nmosHV  1     1     1   npls     ENB     VSS
XMd5hold    pmosHV  1     1     1   nd5      RNG1B   VDDA
XMd50hold   nmosHV  1     1     1   nd50     RNG     VSS
"""

RESISTORS_TABLE = """
name    kind   w  l     b  plus  minus
XRrefc  rhigh  1  25    0  VBNC  VBN
XRpc    rhigh  1  12.5  0  VBP   VBPC
"""

PORTS = ("VDDA VSS IBIAS EN ENB RNG RNG1 RNG1B VBP VBPH VBPC VBN VBNC VBPX VBPL"
         " SEL5 SEL5B SEL50 SEL50B").split()
SUPPLY = {"nmosHV": "VSS", "pmosHV": "VDDA"}
OUTPUT = "build/gds/rastia_bias.gds"

# ---------------------------------------------------------------- placement
# Bands from the bottom up. NAME is one finger, NAME*N is N fingers in one
# PCell and (NAME) is a one-finger dummy of that device. Each reference is
# interdigitated with the mirrors that copy it, with dummies at both ends.
# LOWER/UPPER lays resistor UPPER over resistor LOWER. The range decoder
# takes the left of the third and fourth bands. Two fingers of XMpl sit over
# the 500 kOhm sink at their right, and its other eight take a band of their own.
BANDS = [
    ("nmosHV", "(XMref) XMsink XMref XMsink XMnsense XMsenseld XMsink XMref XMsink (XMref)"
               "  XMoffn XMoffsns XMoffref XMoffsink"),
    ("nmosHV", "(XMrefc) XMsinkc XMrefc XMsinkc XMsinkc XMrefc XMsinkc (XMrefc)"
               "  XMrefen XMnboost XMnboostc XMoffnc"),
    ("nmosHV", "XMd5n1 XMd5n2 XMd5in XMd50n1 XMd50n2 XMd50in"
               "  XMboostlim XMboostlc  XMplc*2 XMplsw XMpls*2  XMoffpl XMoffpls XMd50hold"),
    ("pmosHV", "XMd5p1 XMd5p2 XMd5ip XMd50p1 XMd50p2 XMd50ip  XMploff XMploffe XMpl*2  XMd5hold"),
    ("pmosHV", "(XMp) XMp*2 XMp*2 XMsense XMnpull XMp*2 XMp*2 (XMp)  XMoffp XMoffpref"),
    ("pmosHV", "(XMpc) XMpc*4 XMpc*4 (XMpc)  XMx*4 XMxoff XMrng XMrngoff XMboost XMboostc"),
    ("pmosHV", "XMpl*8"),
    ("pmosHV", "XMoffpc XMoffnsns XMnboostl XMnboostlc  XRrefc/XRpc"),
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
STACK_SHIFT  = 2.0    # a resistor over another, along x
STACK_GAP    = 1.0    # and across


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
        self.stacked = False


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


def lying_resistor(unit, x):
    """A resistor PCell turned a quarter anticlockwise, its body along x from x.

    Return the cell, the shift that places it with its bottom at y = 0, the
    x of each end pad's landing by net and the resistor's length along x.
    """
    cell = drawing.layout.create_cell(unit.kind, "SG13_dev", {"w": um(unit.w), "l": um(unit.l), "b": unit.b})
    extent = cell.dbbox()
    shift = db.DVector(x + extent.top, -extent.left)
    pads = sorted(boxes(cell, "Metal1"), key=lambda box: box.bottom)
    columns = {net: shift.x - pad.center().y for net, pad in zip(unit.nets, pads)}
    return cell, shift, columns, extent.height()


def draw_lying_resistor(unit, x, y):
    """Place a lying resistor at (x, y); return its landings by net and its top.

    Each end pad gets a Metal2 landing.
    """
    cell, shift, _, _ = lying_resistor(unit, x)
    shift += db.DVector(0, y)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, shift)))
    pads = sorted(boxes(cell, "Metal1"), key=lambda box: box.bottom)
    landings = {}
    for net, pad in zip(unit.nets, pads):
        column, level = shift.x - pad.center().y, shift.y + pad.center().x
        cut("Metal1", column, level)
        rect("Metal2", column - 0.15, level - 0.3, column + 0.15, level + 0.3)
        landings[net] = (column, level)
    return landings, y + cell.dbbox().width()


def parse(words):
    units = []
    for word in words.split():
        if "/" in word:
            lower, upper = (Resistor(name) for name in word.split("/"))
            upper.stacked = True
            units += [lower, upper]
        else:
            units.append(Resistor(word) if word in RESISTORS else Mos(word))
    return units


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
# Below every band runs a channel of Metal4 tracks. Nets whose spans do not
# overlap share a track. Metal3 drops join the Metal2 strips of a unit to its
# track, and Metal5 spines join a net's tracks across the bands.
class Band:
    """The units of one band placed along x, with the columns of their drops."""

    def __init__(self, kind, units):
        self.kind, self.units, self.supply = kind, units, SUPPLY[kind]
        self.places = []
        self.columns = {}
        x = 0.0
        for unit in units:
            if isinstance(unit, Mos):
                self.places.append((unit, x, 0.0))
                for index, net in enumerate(unit.nets):
                    self.columns.setdefault(net, []).append(x + 0.5 + index * SLOT)
                x += unit.footprint + GAP
        self.mos_right = x - GAP
        self.columns.setdefault(self.supply, []).extend([-1.5, self.mos_right + 1.5])

        x = self.mos_right + 3.5 + PASSIVE_GAP
        lower = None
        for unit in units:
            if isinstance(unit, Resistor):
                if unit.stacked:
                    # Set in from the one below, so that the two pairs of drops never share a column.
                    start, rise = lower[0] + STACK_SHIFT, lower[1]
                else:
                    start, rise = x, 0.0
                cell, _, columns, length = lying_resistor(unit, start)
                self.places.append((unit, start, rise))
                for net, column in columns.items():
                    self.columns.setdefault(net, []).append(column)
                lower = (start, rise + cell.dbbox().width() + STACK_GAP)
                x = max(x, start + length + GAP)
        self.spines = {}
        self.rows = {}

    def span(self, net):
        xs = self.columns[net] + ([self.spines[net]] if net in self.spines else [])
        return min(xs) - 0.5, max(xs) + 0.5

    def pack(self):
        """Give every net a track, the supply's alone at the bottom; return the tracks by net and their count."""
        tracks = [[self.span(self.supply)]]
        place_of = {self.supply: 0}
        signals = sorted((net for net in self.columns if net != self.supply), key=self.span)
        for net in signals:
            left, right = self.span(net)
            for index, track in enumerate(tracks[1:], 1):
                if track[-1][1] + TRACK_SPACE + 0.2 <= left:
                    break
            else:
                index = len(tracks)
                tracks.append([])
            tracks[index].append((left, right))
            place_of[net] = index
        return place_of, len(tracks)

    def draw(self, base):
        """Draw the band over its channel at `base`; return the next band's base."""
        place_of, count = self.pack()
        levels = []
        level = base + 0.3
        for index in range(count):
            width = RAIL_WIDTH if index == 0 else TRACK_WIDTH
            levels.append((level + width / 2, width))
            level += width + TRACK_SPACE
        for net, index in place_of.items():
            self.rows[net] = [levels[index][0], levels[index][1], []]
        tie = level + 0.9
        active = level + 3.7

        # devices, then resistors beyond the tie and the well
        drops = []
        band_top = active
        for unit, x, rise in self.places:
            if isinstance(unit, Mos):
                strips = unit.draw(x, active)
                for index, net in enumerate(unit.nets):
                    drops.append((x + 0.5 + index * SLOT, net, [(low + high) / 2 for low, high in strips[net]]))
                band_top = max(band_top, active + unit.height)
            else:
                landings, top = draw_lying_resistor(unit, x, active + rise)
                for net, (column, level) in landings.items():
                    drops.append((column, net, [level]))
                band_top = max(band_top, top)
        tallest = max(unit.height for unit in self.units if isinstance(unit, Mos))

        for column, net, levels in drops:
            drop(column, self.rows[net], max(levels), levels)
        draw_tie(self.kind, self.mos_right, tie, self.rows[self.supply])

        rect("ThickGateOx", -0.8, active - 1.0, self.mos_right + 0.8, active + tallest + 0.7)
        if self.kind == "pmosHV":
            rect("NWell", -3.5, tie - 0.8, self.mos_right + 3.5, active + tallest + 1.0)
        return band_top + 1.5

    def draw_tracks(self):
        for net, (y, width, xs) in self.rows.items():
            left, right = self.span(net)
            rect("Metal4", left, y - width / 2, right, y + width / 2)


# ---------------------------------------------------------------- spines
def plan_spines(bands):
    """Give a Metal5 spine to every port and every net used in more than one band.

    Spines whose bands do not overlap share a slot.
    """
    reach = {}
    for index, band in enumerate(bands):
        for net in band.columns:
            low, high = reach.get(net, (index, index))
            reach[net] = (min(low, index), max(high, index))
    nets = [net for net in reach if net in PORTS or reach[net][0] != reach[net][1]]
    nets.sort(key=lambda net: (net not in SUPPLY.values(), reach[net][0] - reach[net][1], net))

    right = max(band.mos_right for band in bands)
    taken = {index * SPINE_PITCH: [] for index in range(int(right / SPINE_PITCH) + len(nets) + 1)}
    for net in nets:
        low, high = reach[net]
        columns = sorted(x for band in bands for x in band.columns.get(net, []))
        free = [slot for slot, spans in taken.items()
                if all(high < other_low or low > other_high for other_low, other_high in spans)]
        slot = min(free, key=lambda slot: abs(slot - columns[len(columns) // 2]))
        taken[slot].append((low, high))
        for band in bands[low:high + 1]:
            if net in band.columns:
                band.spines[net] = slot


def draw_spines(bands):
    nets = {net: slot for band in bands for net, slot in band.spines.items()}
    for net, slot in nets.items():
        rows = [band.rows[net] for band in bands if net in band.spines]
        if net in SUPPLY.values():
            width, offsets = RAIL_SPINE, (-0.4, 0.4)
        else:
            width, offsets = SPINE_WIDTH, (0.0,)

        levels = [y for y, _, _ in rows]
        low, high = min(levels), max(max(levels), min(levels) + 2.0)
        rect("Metal5", slot - width / 2, low - 0.6, slot + width / 2, high + 0.6)
        for y, track_width, _ in rows:
            for dx in offsets:
                for dy in ((-0.22, 0.22) if track_width > 0.9 else (0.0,)):
                    cut("Metal4", slot + dx, y + dy)
        if net in PORTS:
            label(net, slot, (low + high) / 2)


# ---------------------------------------------------------------- build
top = begin("rastia_bias")
parsed = [(kind, parse(words)) for kind, words in BANDS]
check_placed(parsed)
bands = [Band(kind, units) for kind, units in parsed]
missing = [net for net in PORTS if not any(net in band.columns for band in bands)]
if missing:
    raise SystemExit(f"ports with no device: {missing}")
plan_spines(bands)

base = 0.0
for band in bands:
    base = band.draw(base)
    band.draw_tracks()
draw_spines(bands)

finish(OUTPUT)
