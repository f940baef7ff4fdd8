# ==============================================================================
# rules.py  Latch-up and wide-line spacing rules on a GDS
# ==============================================================================
"""Two of the kit's layout rules, measured on the flattened top cell.

``python3 -m rastia.rules GDS [--top CELL]`` prints one line a rule and a
last line ``rules: PASS`` or ``rules: FAIL``. The layer derivations, widths
and runs follow the kit's KLayout deck (ihp-sg13g2.drc and its rule decks).
"""

import argparse
import collections
import gzip
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    db = None

SHOWN_LOCATIONS = 3

# ---------------------------------------------------------------- layers
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ---------------------------------------------------------------- rule values
LATCHUP_REACH_UM = 20.0
REACH_VERTICES   = 256

SpacingRule = collections.namedtuple("SpacingRule", "name metal space width run excluded")

SPACING_RULES = [
    #           name      metal        space  width  run    not wide under
    SpacingRule("M1.e",   "Metal1",    0.22,  0.30,  1.0,   None),
    SpacingRule("M1.f",   "Metal1",    0.60,  10.0,  10.0,  None),
    SpacingRule("M2.e",   "Metal2",    0.24,  0.39,  1.0,   None),
    SpacingRule("M2.f",   "Metal2",    0.60,  10.0,  10.0,  None),
    SpacingRule("M3.e",   "Metal3",    0.24,  0.39,  1.0,   None),
    SpacingRule("M3.f",   "Metal3",    0.60,  10.0,  10.0,  None),
    SpacingRule("M4.e",   "Metal4",    0.24,  0.39,  1.0,   None),
    SpacingRule("M4.f",   "Metal4",    0.60,  10.0,  10.0,  None),
    SpacingRule("M5.e",   "Metal5",    0.24,  0.39,  1.0,   None),
    SpacingRule("M5.f",   "Metal5",    0.60,  10.0,  10.0,  None),
    SpacingRule("TM2.bR", "TopMetal2", 5.00,  5.0,   50.0,  IND),
]

RULE_NAMES = ["LU.b"] + [rule.name for rule in SPACING_RULES]


class RulesError(Exception):
    """A layout that can not be measured."""


# ---------------------------------------------------------------- reading

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


def _is_gds(path):
    with open(path, "rb") as handle:
        start = handle.read(4)
    if start[:2] == GZIP_MAGIC:
        try:
            with gzip.open(path, "rb") as handle:
                start = handle.read(4)
        except OSError:
            return False
    return start == GDS_HEADER


def load(path, top=None):
    """Read a GDS and return the layout and the cell to measure."""
    if db is None:
        raise RulesError("the klayout Python module is not installed (pip install klayout)")
    if not os.path.isfile(path):
        raise RulesError(f"{path}: missing")

    # KLayout guesses the format and reads some text files as CIF or DXF,
    # so the GDS header record is checked first.
    if not _is_gds(path):
        raise RulesError(f"{path}: not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable GDS ({error})") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RulesError(f"{path}: no cell named {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) == 0:
        raise RulesError(f"{path}: no cells")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RulesError(f"{path}: {len(tops)} top cells ({names}), choose one with --top")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def location(layout, box):
    center = box.center()
    return (center.x * layout.dbu, center.y * layout.dbu)


# ---------------------------------------------------------------- LU.b

def substrate_areas(layout, cell):
    """N+ and P+ Activ in the P-well, derived as the kit's deck does."""
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    nsd_block = flat(layout, cell, NSD_BLOCK)
    digisub = flat(layout, cell, DIGISUB)

    # P-well
    extent = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = extent - flat(layout, cell, PWELL_BLOCK) - flat(layout, cell, NWELL) - digisub_gap

    # N+ and P+ Activ
    # The deck uses neither nSD nor ThickGateOx here, so N+ is any Activ
    # outside pSD and nSD:block.
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def tie_reach(layout, ties):
    """Area within 20 um of a substrate tie."""
    # The vertices lie on the 20 um circle, so the polygon falls inside it
    # and a rounding error can only flag a part, never clear one.
    radius = LATCHUP_REACH_UM / layout.dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / REACH_VERTICES)),
                       round(radius * math.sin(2 * math.pi * step / REACH_VERTICES)))
              for step in range(REACH_VERTICES)]
    return ties.merged().minkowski_sum(db.Polygon(points)).merged()


def latchup(layout, cell):
    """Locations of N+ areas that lie partly farther than 20 um from a tie."""
    nplus, ties = substrate_areas(layout, cell)

    # The deck flags only N+ areas that touch no sized tie at all. Here the
    # part beyond reach is kept, so a long area that starts near a tie fails.
    far = nplus - tie_reach(layout, ties)
    locations = []
    for area in nplus.interacting(far).each_merged():
        locations.append(location(layout, (far & db.Region(area)).bbox()))
    return locations


# ---------------------------------------------------------------- wide-line spacing

def spacing(layout, cell, rule):
    """Locations of spacings below the rule beside a wide line over a long run."""
    metal = flat(layout, cell, METALS[rule.metal])
    candidates = metal - flat(layout, cell, rule.excluded) if rule.excluded else metal

    # A line is wide where an opening by half the width leaves it in place,
    # so a line of exactly the width is not wide. As in the deck, the run
    # must reach the limit plus 1 nm.
    half_width = to_dbu(layout, rule.width / 2)
    wide = candidates.sized(-half_width).sized(half_width)

    # Shielding is turned off because a wide line's own edge, present in
    # both inputs, shields it and hides two wide lines facing each other.
    pairs = metal.separation_check(wide, to_dbu(layout, rule.space),
                                   metrics=db.Region.Euclidian,
                                   min_projection=to_dbu(layout, rule.run + 0.001),
                                   shielded=False)

    # Both lines of a wide pair give an edge pair, so the markers are merged
    markers = pairs.polygons(1).merged()
    return [location(layout, marker.bbox()) for marker in markers.each()]


# ---------------------------------------------------------------- all rules

def measure(path, top=None):
    """Violation locations in um for every rule, by rule name."""
    layout, cell = load(path, top)
    if flat(layout, cell, ACTIV).is_empty():
        raise RulesError(f"{path}: cell {cell.name} has no Activ ({ACTIV[0]}/{ACTIV[1]}), "
                         "nothing to measure")

    try:
        results = {"LU.b": latchup(layout, cell)}
        for rule in SPACING_RULES:
            results[rule.name] = spacing(layout, cell, rule)
    except RuntimeError as error:
        raise RulesError(f"{path}: KLayout failed ({error})") from None
    return results


def report_line(name, locations):
    line = f"{name:<7} violations {len(locations):>4}"
    if locations:
        shown = " ".join(f"({x:.3f}, {y:.3f})" for x, y in locations[:SHOWN_LOCATIONS])
        more = " ..." if len(locations) > SHOWN_LOCATIONS else ""
        line += f"  at {shown}{more}"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rastia.rules",
                                     description="LU.b and wide-line spacing of the kit on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        results = measure(arguments.gds, arguments.top)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        print("rules: FAIL")
        return 2

    for name in RULE_NAMES:
        print(report_line(name, results[name]))
    passed = all(name in results and not results[name] for name in RULE_NAMES)
    print("rules: PASS" if passed else "rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
