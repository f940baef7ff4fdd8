# ==============================================================================
# test_rules.py  Known layouts for the LU.b and wide-line spacing script
# ==============================================================================
import os
import subprocess
import sys

import pytest

import klayout.db as db

from rastia import rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---------------------------------------------------------------- layers
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# ---------------------------------------------------------------- shapes in um
TIE_ACTIV  = (0.0, 0.0, 1.0, 1.0)
TIE_PSD    = (-0.03, -0.03, 1.03, 1.03)
NEAR_NPLUS = (3.0, 0.0, 8.0, 1.0)


def substrate(extra=None):
    """A substrate tie and an N+ area 2 um from it."""
    shapes = {ACTIV: [TIE_ACTIV, NEAR_NPLUS], PSD: [TIE_PSD]}
    for layer, boxes in (extra or {}).items():
        shapes.setdefault(layer, []).extend(boxes)
    return shapes


def draw(layout, cell, shapes):
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))


def write_gds(path, shapes, child_shapes=None, child_at=(0.0, 0.0)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rules_test")
    draw(layout, cell, shapes)
    if child_shapes:
        child = layout.create_cell("rules_child")
        draw(layout, child, child_shapes)
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_at))))
    layout.write(str(path))
    return str(path)


def counts(path):
    return {name: len(found) for name, found in rules.measure(path).items()}


def failing(path):
    return sorted(name for name, count in counts(path).items() if count)


# ---------------------------------------------------------------- clean layout

def test_clean_layout_passes(tmp_path, capsys):
    metal = {(8, 0): [(0.0, 2.0, 0.5, 5.0), (0.72, 2.0, 0.92, 5.0)]}
    path = write_gds(tmp_path / "clean.gds", substrate(metal))
    assert rules.main([path]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(rules.RULE_NAMES) + 1
    assert lines[-1] == "rules: PASS"
    for name, line in zip(rules.RULE_NAMES, lines):
        assert line.split() == [name, "violations", "0"]


def test_children_are_read_flat(tmp_path):
    # The only tie sits in a child cell, so the N+ area fails if it is missed.
    tie = {ACTIV: [TIE_ACTIV], PSD: [TIE_PSD]}
    path = write_gds(tmp_path / "child.gds", {ACTIV: [(12.0, 0.0, 14.0, 1.0)]},
                     child_shapes=tie, child_at=(0.0, 0.0))
    assert counts(path)["LU.b"] == 0
    far = write_gds(tmp_path / "child_far.gds", {ACTIV: [(12.0, 0.0, 14.0, 1.0)]},
                    child_shapes=tie, child_at=(-10.0, 0.0))
    assert counts(far)["LU.b"] == 1


# ---------------------------------------------------------------- LU.b

@pytest.mark.parametrize("reach, violations", [(19.0, 0), (21.0, 1)])
def test_nplus_strip_reaching_from_the_tie(tmp_path, reach, violations):
    # The strip starts 1 um from the tie and its far end lies at reach.
    strip = (2.0, 0.0, TIE_ACTIV[2] + reach, 1.0)
    path = write_gds(tmp_path / "strip.gds", {ACTIV: [TIE_ACTIV, strip], PSD: [TIE_PSD]})
    assert counts(path)["LU.b"] == violations
    assert failing(path) == (["LU.b"] if violations else [])


def test_far_part_is_located(tmp_path):
    strip = (2.0, 0.0, 30.0, 1.0)
    path = write_gds(tmp_path / "strip.gds", {ACTIV: [TIE_ACTIV, strip], PSD: [TIE_PSD]})
    (x, y), = rules.measure(path)["LU.b"]
    assert x == pytest.approx((21.0 + 30.0) / 2, abs=0.01)
    assert y == pytest.approx(0.5, abs=0.01)


def test_isolated_nplus_area_fails(tmp_path):
    path = write_gds(tmp_path / "far.gds", substrate({ACTIV: [(40.0, 0.0, 42.0, 2.0)]}))
    assert failing(path) == ["LU.b"]


def test_oblique_distance_is_euclidean(tmp_path):
    # The nearest corner lies 19.9 um right of and 8.2 um above the tie's
    # corner, 21.5 um away. The kit's sized octagon still reaches it there.
    x = TIE_ACTIV[2] + 19.9
    y = TIE_ACTIV[3] + 8.2
    path = write_gds(tmp_path / "oblique.gds", substrate({ACTIV: [(x, y, x + 1.0, y + 1.0)]}))
    assert failing(path) == ["LU.b"]


def test_nplus_in_nwell_is_not_checked(tmp_path):
    path = write_gds(tmp_path / "ntap.gds",
                     substrate({ACTIV: [(40.0, 0.0, 42.0, 2.0)], NWELL: [(39.0, -1.0, 43.0, 3.0)]}))
    assert failing(path) == []


def test_pplus_in_nwell_is_no_tie(tmp_path):
    path = write_gds(tmp_path / "pfet.gds", {
        ACTIV: [TIE_ACTIV, (30.0, 0.0, 32.0, 2.0)],
        PSD: [TIE_PSD],
        NWELL: [(-1.0, -1.0, 2.0, 2.0)],
    })
    assert failing(path) == ["LU.b"]


def test_pwell_block_removes_the_tie(tmp_path):
    path = write_gds(tmp_path / "block.gds", substrate({PWELL_BLOCK: [(-1.0, -1.0, 2.0, 2.0)]}))
    assert failing(path) == ["LU.b"]


def test_nsd_block_is_not_nplus(tmp_path):
    path = write_gds(tmp_path / "nsdblock.gds",
                     substrate({ACTIV: [(40.0, 0.0, 42.0, 2.0)], NSD_BLOCK: [(39.0, -1.0, 43.0, 3.0)]}))
    assert failing(path) == []


def test_no_tie_fails_every_nplus_area(tmp_path):
    path = write_gds(tmp_path / "notie.gds", {ACTIV: [(0.0, 0.0, 2.0, 2.0), (5.0, 0.0, 7.0, 2.0)]})
    assert counts(path)["LU.b"] == 2


# ---------------------------------------------------------------- wide-line spacing

def line_pair(rule, space, wide_width=None, run=None):
    """A wide line and a narrow neighbour at space, on the rule's metal."""
    wide_width = rule.width + 0.01 if wide_width is None else wide_width
    run = rule.run + 0.1 if run is None else run
    neighbour = rule.width / 2
    y = 5.0
    wide = (0.0, y, wide_width, y + run)
    narrow = (wide_width + space, y, wide_width + space + neighbour, y + run)
    return {rules.METALS[rule.metal]: [wide, narrow]}


RULES = {rule.name: rule for rule in rules.SPACING_RULES}


@pytest.mark.parametrize("name", list(RULES))
def test_spacing_just_met_passes(tmp_path, name):
    rule = RULES[name]
    path = write_gds(tmp_path / "met.gds", substrate(line_pair(rule, rule.space)))
    assert failing(path) == []


@pytest.mark.parametrize("name", list(RULES))
def test_spacing_short_by_10nm_fails(tmp_path, name):
    rule = RULES[name]
    path = write_gds(tmp_path / "short.gds", substrate(line_pair(rule, rule.space - 0.01)))
    assert failing(path) == [name]


def test_line_of_exactly_the_width_is_not_wide(tmp_path):
    rule = RULES["M1.e"]
    path = write_gds(tmp_path / "width.gds", substrate(line_pair(rule, 0.20, wide_width=0.30)))
    assert failing(path) == []


def test_run_of_exactly_the_limit_is_not_checked(tmp_path):
    rule = RULES["M2.e"]
    path = write_gds(tmp_path / "run.gds", substrate(line_pair(rule, 0.22, run=1.0)))
    assert failing(path) == []
    longer = write_gds(tmp_path / "run_long.gds", substrate(line_pair(rule, 0.22, run=1.01)))
    assert failing(longer) == ["M2.e"]


def test_two_wide_lines_fail(tmp_path):
    # Both lines are wide, which a shielded check does not see.
    lines = [(0.0, 5.0, 0.5, 7.0), (0.71, 5.0, 1.21, 7.0)]
    path = write_gds(tmp_path / "both.gds", substrate({(8, 0): lines}))
    assert counts(path)["M1.e"] == 1
    assert failing(path) == ["M1.e"]


def test_notch_beside_a_wide_leg_fails(tmp_path):
    legs = [(0.0, 5.0, 0.5, 7.0), (0.5, 7.0, 0.91, 7.2), (0.71, 5.0, 0.91, 7.2)]
    path = write_gds(tmp_path / "notch.gds", substrate({(8, 0): legs}))
    assert failing(path) == ["M1.e"]


def test_topmetal2_under_ind_is_not_wide(tmp_path):
    rule = RULES["TM2.bR"]
    pair = line_pair(rule, 3.0)
    pair[IND] = [(-1.0, 0.0, 6.0, 60.0)]
    path = write_gds(tmp_path / "ind.gds", substrate(pair))
    assert failing(path) == []


def test_spacing_location(tmp_path):
    rule = RULES["M1.e"]
    path = write_gds(tmp_path / "where.gds", substrate(line_pair(rule, 0.20)))
    (x, y), = rules.measure(path)["M1.e"]
    assert x == pytest.approx(0.31 + 0.10, abs=0.01)
    assert y == pytest.approx(5.0 + 1.1 / 2, abs=0.01)


# ---------------------------------------------------------------- refused inputs

def refused(capsys, argv, message):
    assert rules.main(argv) != 0
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out.splitlines()[-1] == "rules: FAIL"


def test_missing_file_fails(tmp_path, capsys):
    refused(capsys, [str(tmp_path / "none.gds")], "missing")


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("L 1; B 100 100 0 0; E\n")
    refused(capsys, [str(path)], "not a GDS")


def test_truncated_gds_fails(tmp_path, capsys):
    whole = write_gds(tmp_path / "whole.gds", substrate())
    data = open(whole, "rb").read()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    refused(capsys, [str(path)], "unreadable GDS")


def test_missing_top_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "clean.gds", substrate())
    refused(capsys, [path, "--top", "nocell"], "no cell named nocell")


def test_two_top_cells_need_a_choice(tmp_path, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(*TIE_ACTIV))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    refused(capsys, [path], "--top")

    # The chosen cell's Activ is N+ with no tie, so it is measured and fails
    assert rules.main([path, "--top", "second"]) == 1


def test_layout_without_activ_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "metal.gds", {(8, 0): [(0.0, 0.0, 1.0, 1.0)]})
    refused(capsys, [path], "no Activ")


# ---------------------------------------------------------------- command line

def test_command_line(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", substrate())
    far = write_gds(tmp_path / "far.gds", substrate({ACTIV: [(40.0, 0.0, 42.0, 2.0)]}))
    command = [sys.executable, "-m", "rastia.rules"]

    result = subprocess.run(command + [clean], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "rules: PASS"

    result = subprocess.run(command + [far], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.splitlines()[0].startswith("LU.b    violations    1  at (41.000, 1.000)")
    assert result.stdout.splitlines()[-1] == "rules: FAIL"

    result = subprocess.run(command + [str(tmp_path / "none.gds")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
