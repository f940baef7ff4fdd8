# ==============================================================================
# rastia_ccii.py  Layout of the RASTIA input conveyor
# ==============================================================================
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rastia_ccii.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (begin, check_fingers, cut, draw_capacitor, draw_mos, draw_resistor, draw_tie,  # noqa: E402
                     drop, finish, label, read_table, rect)

# ---------------------------------------------------------------- devices
# Sizes and nets as in circuits/rastia_ccii.spice. A resize is an edit here,
# and the groups below check that every finger is placed.
DEVICES_TABLE = """
name    kind     w      l     ng   drain  gate   source
XM1     nmosHV   160    1     16   G      G      Y
XMA1    nmosHV   160    1     16   A      G      XS
XMA2    nmosHV   160    1     16   B      A      Y
XMA3    pmosHV   160    0.5   16   M      B      S3
XMA1H   nmosHV   1200   1     120  DH     GH     X
XMPH    pmosHV   460    2     46   DH     DH     SH
XSWH    pmosHV   80     0.5   8    SH     RNGB   VDDA
XMPZH   pmosHV   460    2     46   Z      DH     SHZ
XSWHZ   pmosHV   80     0.5   8    SHZ    RNGB   VDDA
XPG     pmosHV   180    4     18   G      VBPX   VDDA
XPA     pmosHV   180    4     18   A      VBPX   VDDA
XPB     pmosHV   40     2     4    B      VBP    VDDA
XBCL    pmosHV   4      1     1    B      B      VDDA
XPGL    pmosHV   81     5     6    G      VBPL   PGL
XPGL2   pmosHV   81     5     6    PGL    VBPL   VDDA
XPAL    pmosHV   81     5     6    A      VBPL   PAL
XPAL2   pmosHV   81     5     6    PAL    VBPL   VDDA
XSWZ    pmosHV   10     0.5   1    AC     RNGB   AC1
XSWZL   pmosHV   10     0.5   1    AC2    RNG1   AC
XMD     nmosHV   30     2     3    M      M      SD
XSWD    nmosHV   20     0.45  2    SD     RNG1B  VSS
XMN4    nmosHV   24     8     3    NX     M0     VSS
XMN5    nmosHV   24     8     3    NZ     M0     VSS
XTG0N   nmosHV   4      0.45  1    M      RNG1B  M0
XTG0P   pmosHV   8      0.4   1    M      RNG1   M0
XOFFM0  nmosHV   1      1     1    M0     RNG1   VSS
XMN2    nmosHV   72     0.5   8    X      VCN    NX
XMN3    nmosHV   72     0.5   8    Z      VCN    NZ
XMN4H   nmosHV   48     2     6    NX     MH     VSS
XMN5H   nmosHV   48     2     6    NZ     MH     VSS
XTGMN   nmosHV   4      0.45  1    M      RNG    MH
XTGMP   pmosHV   8      0.4   1    M      RNGB   MH
XOFFMH  nmosHV   1      1     1    MH     RNGB   VSS
XMN4La  nmosHV   7      9.33  1    NX     ML     NXL1
XMN4Lb  nmosHV   7      9.33  1    NXL1   ML     NXL2
XMN4Lc  nmosHV   7      9.33  1    NXL2   ML     VSS
XMN5La  nmosHV   7      9.33  1    NZ     ML     NZL1
XMN5Lb  nmosHV   7      9.33  1    NZL1   ML     NZL2
XMN5Lc  nmosHV   7      9.33  1    NZL2   ML     VSS
XTGLN   nmosHV   4      0.45  1    M      RNG1   ML
XTGLP   pmosHV   8      0.4   1    M      RNG1B  ML
XOFFML  nmosHV   1      1     1    ML     RNG1B  VSS
XMDL    nmosHV   15     4     2    M      M      SDL
XSWDL   nmosHV   6      0.45  1    SDL    RNG1   VSS
XPS     pmosHV   20     2     2    VCN    VBP    VDDA
XPSH    pmosHV   160    2     16   VCN    VBPH   VDDA
XMSC    nmosHV   24     0.5   3    VCN    VCN    SS
XMSM    nmosHV   40     1     4    SS     SS     VSS
XPZ     pmosHV   180    4     18   PZ     VBPX   VDDA
XPZL    pmosHV   81     5     6    PZ     VBPL   PZL
XPZL2   pmosHV   81     5     6    PZL    VBPL   VDDA
XPZC    pmosHV   20     1     2    Z      Y      PZ
XCLN    nmosHV   4      0.5   1    X      ENB    Y
XCLP    pmosHV   8      0.5   1    X      EN     Y
XOFFG   nmosHV   1      1     1    G      ENB    Y
XOFFA   nmosHV   1      1     1    A      ENB    Y
XOFFB   pmosHV   1      1     1    B      EN     VDDA
XOFFM   nmosHV   1      1     1    M      ENB    VSS
XOFFC   nmosHV   1      1     1    VCN    ENB    VSS
XOFFD   pmosHV   1      1     1    DH     EN     VDDA
XTGGN   nmosHV   4      0.45  1    G      RNG    GH
XTGGP   pmosHV   8      0.4   1    G      RNGB   GH
XOFFGH  nmosHV   1      1     1    GH     RNGB   VSS
XOFFDH  pmosHV   1      1     1    DH     RNG    VDDA
XSWR    nmosHV   4      0.45  1    NR2    RNGB   NZ
XOFFR   nmosHV   1      0.45  1    NR2    RNG    VSS
XSWV    nmosHV   4      0.45  1    NZV    RNG1B  NZ
XSWRL   nmosHV   2      0.45  1    NRL    RNG1   NR
XOFFRL  nmosHV   1      0.45  1    NRL    RNG1B  VSS
XCATCH  nmosHV   160    0.5   16   CD     Y      X
XCATS   pmosHV   20     0.5   2    CD     ENB    VDDA
XOFFPGL pmosHV   1      1     1    PGL    EN     VDDA
XOFFPAL pmosHV   1      1     1    PAL    EN     VDDA
XOFFPZL pmosHV   1      1     1    PZL    EN     VDDA
XOFFPZ  nmosHV   1      2     1    PZ     ENB    Y
XOFFNX  nmosHV   1      2     1    NX     ENB    VSS
XOFFNZ  nmosHV   1      2     1    NZ     ENB    VSS
XOFFXL1 nmosHV   1      2     1    NXL1   ENB    VSS
XOFFXL2 nmosHV   1      2     1    NXL2   ENB    VSS
XOFFZL1 nmosHV   1      2     1    NZL1   ENB    VSS
XOFFZL2 nmosHV   1      2     1    NZL2   ENB    VSS
XOFFSD  nmosHV   1      1     1    SD     ENB    VSS
XOFFSDL nmosHV   1      1     1    SDL    ENB    VSS
XOFFSS  nmosHV   1      1     1    SS     ENB    VSS
XOFFCD  nmosHV   1      1     1    CD     ENB    Y
XOFFSH  pmosHV   1      1     1    SH     RNG    VDDA
XOFFSHZ pmosHV   1      1     1    SHZ    RNG    VDDA
XOFFNZV nmosHV   1      1     1    NZV    RNG1   VSS
"""

# name, kind, w, l, b, plus, minus
PASSIVES_TABLE = """
name    kind     w      l     b    plus   minus
XRS3    rppd     1      6     0    S3     VDDA
XRZ1    rppd     1      23    0    A      AC1
XRZ2    rppd     1      11    3    AC1    AC
XRZ3    rhigh    1      25    0    AC     AC2
XCC     cmim     42     42    0    AC2    B
XRZ1R   rppd     1      23    0    NR     NR1
XRZ2R   rppd     1      11    3    NR1    NR2
XCR     cmim     40     40    0    NR     B
XCRL    cmim     10     10    0    NRL    B
XCV     cmim     11.6   11.6  0    NZV    VDDA
"""

PORTS = "VDDA VSS Y X XS Z EN ENB RNG RNGB RNG1 RNG1B VBP VBPH VBPC VBPX VBPL".split()
SUPPLY = {"nmosHV": "VSS", "pmosHV": "VDDA"}
OUTPUT = "build/gds/rastia_ccii.gds"


DEVICES = read_table(DEVICES_TABLE)
PASSIVES = read_table(PASSIVES_TABLE)

# ---------------------------------------------------------------- drawing rules
GAP = 1.0            # between footprints in a band
SLOT = 0.8           # pitch of the vertical Metal3 drops
TRACK_GAP = 0.42     # between Metal4 tracks
SPINE_PITCH = 2.4    # pitch of the Metal5 spines
WIDE = {"VSS": 1.0, "VDDA": 1.0}
SPINE_WIDE = {"VSS": 1.6, "VDDA": 1.6}

# ---------------------------------------------------------------- layout
top = begin("rastia_ccii")

# ---------------------------------------------------------------- units
class Unit:
    """One PCell instance of a device, or a dummy, with the nets of its terminals."""

    def __init__(self, device, fingers, dummy=False):
        spec = DEVICES[device]
        self.device = device
        self.kind = spec["kind"]
        self.fingers = fingers
        self.finger_w = float(spec["w"]) / int(spec["ng"])
        self.length = float(spec["l"])
        self.dummy = dummy
        if dummy:
            supply = SUPPLY[self.kind]
            self.drain = self.gate = self.source = supply
        else:
            self.drain, self.gate, self.source = spec["drain"], spec["gate"], spec["source"]
        self.width = fingers * (self.length + 0.38) + 0.3
        self.nets = sorted({self.drain, self.gate, self.source})
        self.footprint = max(self.width, len(self.nets) * SLOT + 0.2)
        self.height = self.finger_w


class Passive:
    """A resistor or the Miller capacitor."""

    def __init__(self, name):
        spec = PASSIVES[name]
        self.device = name
        self.kind = spec["kind"]
        self.w, self.l, self.b = float(spec["w"]), float(spec["l"]), int(spec["b"])
        self.nets = [spec["plus"], spec["minus"]]
        self.dummy = False
        if self.kind == "cmim":
            self.footprint, self.height = self.w + 1.2, self.l + 1.2
        elif self.b % 2:
            self.footprint, self.height = (self.b + 1) * (self.w + 0.2) + 1.0, self.l + 2.0
        else:
            self.footprint, self.height = self.w + 2.2, self.l + 1.0


def pattern(names, fingers):
    return [Unit(name, fingers) for name in names.split()]


def dummy(device, fingers):
    return Unit(device, fingers, dummy=True)


BAND_KIND = {
    "high_nmos_1": "nmosHV", "high_nmos_2": "nmosHV", "replica": "nmosHV",
    "mirror_1": "nmosHV", "mirror_2": "nmosHV", "mirror_low": "nmosHV", "cascode": "nmosHV",
    "sources_1": "pmosHV", "sources_2": "pmosHV", "sources_low_1": "pmosHV", "sources_low_2": "pmosHV",
    "switches": "pmosHV",
    "high_pmos_1": "pmosHV", "high_pmos_2": "pmosHV", "passives": None,
}
BANDS = {name: [] for name in BAND_KIND}


# ---------------------------------------------------------------- groups
def replica_pair():
    BANDS["replica"] += ([dummy("XM1", 2)]
                         + pattern("XM1 XMA1 XMA1 XM1 XM1 XMA1 XMA1 XM1", 4)
                         + [dummy("XM1", 2)]
                         + pattern("XMA2 XMA2 XMA2 XMA2", 4))
    BANDS["switches"] += pattern("XMA3", 16)
    BANDS["passives"] += [Passive("XRS3")]


def mirror():
    # the long pair is cross-coupled over two bands, its high-range segments
    # sit in one band beside it
    BANDS["mirror_1"] += ([dummy("XMN4", 1)] + pattern("XMN4 XMN5 XMN4", 1) + [dummy("XMN4", 1)]
                          + [dummy("XMN4H", 1)] + pattern("XMN4H XMN5H XMN5H XMN4H", 3)
                          + [dummy("XMN4H", 1)])
    BANDS["mirror_2"] += ([dummy("XMN4", 1)] + pattern("XMN5 XMN4 XMN5", 1) + [dummy("XMN4", 1)]
                          + pattern("XSWD", 2) + pattern("XMD", 3) + pattern("XMDL", 2) + pattern("XSWDL", 1)
                          + pattern("XMSM", 4)
                          + pattern("XTGMN XOFFMH", 1))
    BANDS["cascode"] += ([dummy("XMN2", 2)]
                         + pattern("XMN2 XMN3 XMN3 XMN2", 4)
                         + [dummy("XMN2", 2)]
                         + pattern("XMSC", 3))
    BANDS["sources_2"] += pattern("XPS", 2)
    BANDS["switches"] += pattern("XPSH", 16) + pattern("XTGMP", 1)
    BANDS["cascode"] += pattern("XTG0N XOFFM0", 1)
    BANDS["switches"] += pattern("XTG0P", 1)


def low_range():
    # The stacks of the 500 kOhm pair are mirrored about a middle dummy, so
    # each stack position of XMN4L faces the same position of XMN5L. Three
    # units a side can not share one centroid in a row, and the two centroids
    # stay a third of a unit pitch apart.
    BANDS["mirror_low"] += ([dummy("XMN4La", 1)]
                            + pattern("XMN4La XMN5Lb XMN5Lc", 1) + [dummy("XMN4La", 1)]
                            + pattern("XMN4Lc XMN4Lb XMN5La", 1) + [dummy("XMN4La", 1)]
                            + pattern("XTGLN XOFFML", 1))

    # The upper devices of the XPAL and XPZL stacks share one band and the
    # lower ones the band above, in the opposite order, so the two stacks
    # have one centroid.
    BANDS["sources_low_1"] += ([dummy("XPAL", 1)]
                               + pattern("XPGL XPAL XPZL XPZL XPAL XPAL XPZL XPGL XPGL", 2)
                               + [dummy("XPAL", 1)])
    BANDS["sources_low_2"] += ([dummy("XPAL", 1)]
                               + pattern("XPGL2 XPZL2 XPAL2 XPAL2 XPZL2 XPZL2 XPAL2 XPGL2 XPGL2", 2)
                               + [dummy("XPAL", 1)])
    BANDS["switches"] += pattern("XTGLP", 1)


def pmos_sources():
    # XPA against XPZ is cross-coupled over two bands, XPG beside them
    BANDS["sources_1"] += ([dummy("XPA", 1)] + pattern("XPA XPZ", 9) + [dummy("XPA", 1)]
                           + pattern("XPG", 9) + pattern("XPB", 4) + pattern("XBCL", 1))
    BANDS["sources_2"] += ([dummy("XPA", 1)] + pattern("XPZ XPA", 9) + [dummy("XPA", 1)]
                           + pattern("XPG", 9) + pattern("XPZC", 2))


def high_range():
    BANDS["cascode"] += pattern("XTGGN XOFFGH", 1)
    BANDS["switches"] += pattern("XTGGP XOFFDH", 1)
    BANDS["high_nmos_1"] += pattern("XMA1H " * 5, 12)
    BANDS["high_nmos_2"] += pattern("XMA1H " * 5, 12)
    BANDS["high_pmos_1"] += pattern("XMPH XMPZH", 23)
    BANDS["high_pmos_2"] += pattern("XMPZH XMPH", 23)
    BANDS["switches"] += pattern("XSWH", 8) + pattern("XSWHZ", 8)


def compensation():
    # the copy of the branch sits beside the branch it matches
    BANDS["switches"] += pattern("XSWZ XSWZL", 1)
    BANDS["cascode"] += pattern("XSWR XOFFR XSWV XSWRL XOFFRL", 1)
    BANDS["passives"] += [Passive(name) for name in "XRZ1 XRZ2 XRZ2R XRZ1R XRZ3 XCC XCR XCRL XCV".split()]


def power_down():
    BANDS["cascode"] += pattern("XCLN XOFFG XOFFA XOFFM XOFFC", 1)
    BANDS["switches"] += pattern("XCLP XOFFB XOFFD", 1)


def catch_clamp():
    BANDS["cascode"] += pattern("XCATCH", 16)
    BANDS["sources_low_2"] += pattern("XCATS", 2)


def power_down_levels():
    # each hold sits in the band of the node that it holds
    BANDS["sources_low_2"] += pattern("XOFFPGL XOFFPAL XOFFPZL", 1)
    BANDS["mirror_low"] += pattern("XOFFXL1 XOFFXL2 XOFFZL1 XOFFZL2", 1)
    BANDS["mirror_2"] += pattern("XOFFSD XOFFSDL XOFFSS", 1)
    BANDS["cascode"] += pattern("XOFFNX XOFFNZ XOFFPZ XOFFCD XOFFNZV", 1)
    BANDS["switches"] += pattern("XOFFSH XOFFSHZ", 1)


# ---------------------------------------------------------------- bands
# Each band of units has a channel of Metal4 tracks below it, one for each of
# its nets. A unit drops Metal3 from its Metal2 strips to those tracks, and a
# Metal5 spine joins the tracks of one net across the bands.
tracks = {}          # net -> list of (y, width, xs)
drops_m5 = {}        # net -> list of (x, y_top) tabs of the capacitor
keepout = []         # x ranges with no spine


def draw_band(name, base):
    """Draw one band above the channel that starts at `base`; return the band's top."""
    units = BANDS[name]
    kind = BAND_KIND[name]
    nets = sorted({net for unit in units for net in unit.nets} | ({SUPPLY[kind]} if kind else set()),
                  key=lambda net: (net not in WIDE, net))

    # channel tracks
    level = base + 0.3
    track = {}
    for net in nets:
        width = WIDE.get(net, 0.38)
        track[net] = [level + width / 2, width, []]
        level += width + TRACK_GAP
    channel_top = level + 0.3

    # devices
    x = 0.0
    active = channel_top + (3.4 if kind else 4.0)
    drops = []
    for unit in units:
        if isinstance(unit, Unit):
            strips = draw_mos(unit, x, active)
            for slot, net in enumerate(unit.nets):
                column = x + 0.5 + slot * SLOT
                drops.append((column, net, [(low + high) / 2 for low, high in strips[net]]))
        elif unit.kind == "cmim":
            for net, (column, start) in draw_capacitor(unit, x, active).items():
                drops_m5.setdefault(net, []).append((column, start))
                track[net][2].append(column)
                keepout.append((column - 1.5, column + 1.5))
        else:
            for net, (column, level) in draw_resistor(unit, x, active).items():
                drops.append((column, net, [level]))
        x += unit.footprint + GAP
    right = x - GAP
    tallest = max(unit.height for unit in units)

    # drops from the strips to the tracks
    for column, net, levels in drops:
        drop(column, track[net], max(levels), levels)

    # substrate ties or well ties, joined to the supply track at both ends
    if kind:
        supply = SUPPLY[kind]
        tie = channel_top + 0.6
        draw_tie(kind, right, tie, track[supply])
        rect("ThickGateOx", -0.8, active - 1.0, right + 0.8, active + tallest + 0.7)
        if kind == "pmosHV":
            rect("NWell", -3.5, tie - 0.8, right + 3.5, active + tallest + 1.0)

    for net, (level, width, xs) in track.items():
        tracks.setdefault(net, []).append([level, width, xs])
    return active + tallest + 1.5


# ---------------------------------------------------------------- spines
def draw_spines(left, right):
    """One Metal5 spine for each net that spans bands, or that is a port."""
    taken = []
    slots = []
    column = left
    while column < right:
        if all(not low <= column <= high for low, high in keepout):
            slots.append(column)
        column += SPINE_PITCH
    spines = {}
    order = sorted(tracks, key=lambda net: (net not in WIDE, net))
    for net in order:
        if len(tracks[net]) < 2 and net not in PORTS:
            continue
        xs = sorted(x for level, width, columns in tracks[net] for x in columns)
        middle = xs[len(xs) // 2]
        free = [slot for slot in slots if slot not in taken]
        slot = min(free, key=lambda slot: abs(slot - middle))
        taken.append(slot)
        spines[net] = slot
    # a port that no device uses still gets its labelled stub
    for net in PORTS:
        if net not in tracks:
            free = [slot for slot in slots if slot not in taken]
            spines[net] = free[0]
            taken.append(free[0])
            tracks[net] = [[-1.0, 0.38, []]]
    for net, slot in spines.items():
        width = SPINE_WIDE.get(net, 0.6)
        levels = [level for level, _, _ in tracks[net]]
        low, high = min(levels), max(levels)
        if high - low < 2.0:
            high = low + 2.0
        rect("Metal5", slot - width / 2, low - 0.6, slot + width / 2, high + 0.6)
        for level, track_width, columns in tracks[net]:
            columns.append(slot)
            for dx in ([-0.4, 0.4] if width > 1 else [0.0]):
                for dy in ([-0.22, 0.22] if track_width > 0.9 else [0.0]):
                    cut("Metal4", slot + dx, level + dy)
        if net in PORTS:
            label(net, slot, (low + high) / 2)
    return spines


def draw_tracks():
    for net, rows in tracks.items():
        for level, width, columns in rows:
            rect("Metal4", min(columns) - 0.5, level - width / 2, max(columns) + 0.5, level + width / 2)
    for net, tabs in drops_m5.items():
        level = tracks[net][-1][0]
        for column, start in tabs:
            rect("Metal5", column - 0.3, level - 0.3, column + 0.3, start)
            cut("Metal4", column, level)


# ---------------------------------------------------------------- build
replica_pair()
mirror()
low_range()
pmos_sources()
high_range()
compensation()
power_down()
catch_clamp()
power_down_levels()
check_fingers((unit for units in BANDS.values() for unit in units), DEVICES)

base = 0.0
for band in BANDS:
    base = draw_band(band, base)
width = max(x for rows in tracks.values() for _, _, xs in rows for x in xs)
draw_spines(0.0, width)
draw_tracks()

finish(OUTPUT)
