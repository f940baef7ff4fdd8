# ==============================================================================
# rastia_buf.py  Layout of the RASTIA output buffer
# ==============================================================================
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rastia_buf.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (begin, check_fingers, cut, draw_capacitor, draw_mos, draw_resistor, draw_tie,  # noqa: E402
                     drop, finish, label, read_table, rect)

# ---------------------------------------------------------------- devices
# Sizes and nets as in circuits/rastia_buf.spice
DEVICES_TABLE = """
name    kind     w      l     ng   drain  gate   source
XMNT    nmosHV   16     2     2    NS     VBN    VSS
XMNY    nmosHV   24     3     3    FR     Y      NS
XMNF    nmosHV   24     3     3    FL     XF     NS
XMPT    pmosHV   20     2     2    PS     VBP    VDDA
XMPY    pmosHV   32     2     4    BR     Y      PS
XMPF    pmosHV   32     2     4    BL     XF     PS
XMTL    pmosHV   60     2     6    FL     VBP    VDDA
XMTR    pmosHV   60     2     6    FR     VBP    VDDA
XMTLC   pmosHV   60     1     6    VCN    VBPC   FL
XMTRC   pmosHV   60     1     6    G      VBPC   FR
XMBL    nmosHV   3.6    5     2    BL     D      VSS
XMBR    nmosHV   3.6    5     2    BR     D      VSS
XMBLC   nmosHV   16     1     2    D      VCN    BL
XMBRC   nmosHV   16     1     2    G      VCN    BR
XMOP    pmosHV   160    0.4   20   PO     G      VDDA
XMOS    pmosHV   32     1     4    X      ENB    PO
XMON    nmosHV   136    2     17   X      VBN    NO
XMONS   nmosHV   40     1     4    NO     EN     VSS
XMGU    pmosHV   2      1     1    G      EN     VDDA
XMDD    nmosHV   1      2     1    D      ENB    VSS
XMFLD   nmosHV   1      2     1    FL     ENB    VSS
XMFRD   nmosHV   1      2     1    FR     ENB    VSS
XMBLU   pmosHV   1      2     1    BL     EN     VDDA
XMBRU   pmosHV   1      2     1    BR     EN     VDDA
XMPOU   pmosHV   1      2     1    PO     EN     VDDA
XMNOD   nmosHV   1      2     1    NO     ENB    VSS
"""

# The capacitor's plus net is its top plate, which LVS takes first.
PASSIVES_TABLE = """
name    kind     w      l     b    plus   minus
XRCB    rhigh    1      24    0    VCN    D
XRZ     rppd     1      36    0    G      GZ
XCC     cmim     28     28    0    GZ     X
XRR     rppd     1      36    0    FL     NRR
XCR     cmim     28     28    0    NRR    VSS
"""

PORTS = "VDDA VSS Y X XF EN ENB VBP VBPC VBN VBNC".split()
SUPPLY = {"nmosHV": "VSS", "pmosHV": "VDDA"}
OUTPUT = "build/gds/rastia_buf.gds"

# ---------------------------------------------------------------- placement
# Bands from the bottom up. A name stands for one finger of that device,
# NAME*N for N fingers in one PCell, and -NAME for a one-finger dummy of the
# same size. Matched groups are ABBA in a band, the input pair ABA over BAB
# in two bands, each with dummies at its ends.
BANDS = [
    ("nmosHV", "XMON*17 XMONS*4 XMDD XMFLD XMFRD XMNOD"),
    ("nmosHV", "-XMNY XMNY XMNF XMNY -XMNY  XMNT  -XMBLC XMBLC XMBRC XMBRC XMBLC -XMBLC"),
    ("nmosHV", "-XMNY XMNF XMNY XMNF -XMNY  XMNT  -XMBL XMBL XMBR XMBR XMBL -XMBL"),
    ("pmosHV", "-XMPY XMPY*2 XMPF*2 XMPF*2 XMPY*2 -XMPY  XMPT*2  XMGU XMBLU XMBRU XMPOU"),
    ("pmosHV", "-XMTL XMTL*3 XMTR*3 XMTR*3 XMTL*3 -XMTL"),
    ("pmosHV", "-XMTLC XMTLC*3 XMTRC*3 XMTRC*3 XMTLC*3 -XMTLC  XMOS*4  XMOP*20"),
    (None,     "XRCB XRZ XRR XCC XCR"),
]

# ---------------------------------------------------------------- drawing rules
GAP = 1.0            # between footprints in a band
SLOT = 0.8           # pitch of the vertical Metal3 drops
TRACK_GAP = 0.42     # between Metal4 tracks
SPINE_PITCH = 2.4    # pitch of the Metal5 spines
TRACK_WIDTH = 0.38
SPINE_WIDTH = 0.6
WIDE_TRACK = {"VSS": 1.0, "VDDA": 1.0}
WIDE_SPINE = {"VSS": 1.6, "VDDA": 1.6}


DEVICES = read_table(DEVICES_TABLE)
PASSIVES = read_table(PASSIVES_TABLE)


class Mos:
    """One PCell of a device's fingers, or a dummy tied to its supply."""

    def __init__(self, name, fingers, dummy):
        spec = DEVICES[name]
        self.device, self.kind, self.fingers, self.dummy = name, spec["kind"], fingers, dummy
        self.length = float(spec["l"])
        self.finger_w = float(spec["w"]) / int(spec["ng"])
        nets = [SUPPLY[self.kind]] * 3 if dummy else [spec["drain"], spec["gate"], spec["source"]]
        self.drain, self.gate, self.source = nets
        self.nets = sorted(set(nets))
        self.footprint = max(fingers * (self.length + 0.38) + 0.3, len(self.nets) * SLOT + 0.2)
        self.height = self.finger_w


class Passive:
    def __init__(self, name):
        spec = PASSIVES[name]
        self.device, self.kind = name, spec["kind"]
        self.w, self.l, self.b = float(spec["w"]), float(spec["l"]), int(spec["b"])
        self.nets = [spec["plus"], spec["minus"]]
        if self.kind == "cmim":
            self.footprint, self.height = self.w + 1.2, self.l + 1.2
        else:
            self.footprint, self.height = self.w + 2.2, self.l + 1.0


def parse(words):
    units = []
    for word in words.split():
        if word in PASSIVES:
            units.append(Passive(word))
            continue
        name, _, fingers = word.lstrip("-").partition("*")
        units.append(Mos(name, int(fingers or 1), word.startswith("-")))
    return units


# ---------------------------------------------------------------- bands
# Every band sits above a channel of Metal4 tracks, one for each of its nets.
# Metal3 drops join a unit's Metal2 strips to the tracks, and a Metal5 spine
# joins the tracks of one net across the bands.
tracks = {}          # net -> [[y, width, xs], ...], one row for each band
plate_tabs = {}      # net -> [(x, y_top)], Metal5 tabs up to the capacitor
keepout = []         # x ranges where no spine may run


def draw_band(kind, units, base):
    """Draw one band on the channel that starts at `base`; return its top."""
    nets = {net for unit in units for net in unit.nets}
    if kind:
        nets.add(SUPPLY[kind])

    # channel
    track = {}
    level = base + 0.3
    for net in sorted(nets, key=lambda net: (net not in WIDE_TRACK, net)):
        width = WIDE_TRACK.get(net, TRACK_WIDTH)
        track[net] = [level + width / 2, width, []]
        level += width + TRACK_GAP
    channel_top = level + 0.3
    active = channel_top + (3.4 if kind else 4.0)

    # units and their drops
    drops = []
    x = 0.0
    for unit in units:
        if isinstance(unit, Mos):
            strips = draw_mos(unit, x, active)
            for slot, net in enumerate(unit.nets):
                drops.append((x + 0.5 + slot * SLOT, net, [(low + high) / 2 for low, high in strips[net]]))
        elif unit.kind == "cmim":
            for net, (column, start) in draw_capacitor(unit, x, active).items():
                plate_tabs.setdefault(net, []).append((column, start))
                track[net][2].append(column)
                keepout.append((column - 1.5, column + 1.5))
        else:
            for net, (column, level) in draw_resistor(unit, x, active).items():
                drops.append((column, net, [level]))
        x += unit.footprint + GAP
    right = x - GAP

    for column, net, levels in drops:
        drop(column, track[net], max(levels), levels)

    # ties, joined to the supply track at both ends
    tallest = max(unit.height for unit in units)
    if kind:
        supply = SUPPLY[kind]
        tie = channel_top + 0.6
        draw_tie(kind, right, tie, track[supply])
        rect("ThickGateOx", -0.8, active - 1.0, right + 0.8, active + tallest + 0.7)
        if kind == "pmosHV":
            rect("NWell", -3.5, tie - 0.8, right + 3.5, active + tallest + 1.0)

    for net, row in track.items():
        tracks.setdefault(net, []).append(row)
    return active + tallest + 1.5


# ---------------------------------------------------------------- spines
def draw_spines(right):
    """A Metal5 spine for every net in more than one band, and for every port."""
    slots = [index * SPINE_PITCH for index in range(int(right / SPINE_PITCH) + 1)]
    slots = [slot for slot in slots if not any(low <= slot <= high for low, high in keepout)]
    for net in PORTS:
        if net not in tracks:
            tracks[net] = [[-1.0, TRACK_WIDTH, []]]

    for net in sorted(tracks, key=lambda net: (net not in WIDE_SPINE, net)):
        rows = tracks[net]
        if len(rows) < 2 and net not in PORTS:
            continue
        columns = sorted(x for _, _, xs in rows for x in xs) or [0.0]
        slot = min(slots, key=lambda slot: abs(slot - columns[len(columns) // 2]))
        slots.remove(slot)

        width = WIDE_SPINE.get(net, SPINE_WIDTH)
        levels = [level for level, _, _ in rows]
        low, high = min(levels), max(max(levels), min(levels) + 2.0)
        rect("Metal5", slot - width / 2, low - 0.6, slot + width / 2, high + 0.6)
        for level, track_width, xs in rows:
            xs.append(slot)
            for dx in ([-0.4, 0.4] if width > 1.0 else [0.0]):
                for dy in ([-0.22, 0.22] if track_width > 0.9 else [0.0]):
                    cut("Metal4", slot + dx, level + dy)
        if net in PORTS:
            label(net, slot, (low + high) / 2)


def draw_tracks():
    for rows in tracks.values():
        for level, width, xs in rows:
            rect("Metal4", min(xs) - 0.5, level - width / 2, max(xs) + 0.5, level + width / 2)
    for net, tabs in plate_tabs.items():
        level = tracks[net][-1][0]
        for column, start in tabs:
            rect("Metal5", column - 0.3, level - 0.3, column + 0.3, start)
            cut("Metal4", column, level)


# ---------------------------------------------------------------- build
top = begin("rastia_buf")
bands = [(kind, parse(words)) for kind, words in BANDS]
check_fingers((unit for _, units in bands for unit in units), DEVICES)

base = 0.0
for kind, units in bands:
    base = draw_band(kind, units, base)
draw_spines(max(x for rows in tracks.values() for _, _, xs in rows for x in xs))
draw_tracks()

finish(OUTPUT)
