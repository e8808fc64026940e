# Space beside wide metal lines (M1.e and Mn.e) in every drawn cell
#
# The kit's KLayout deck runs M1.e and Mn.e as a separation between a metal and its wide part with
# KLayout's shielding on, and that separation reports nothing where two wide lines face each other,
# so the deck passes a space of 0.235 um between them that Mn.e forbids. This measurement is the same
# separation with the shielding off, and stands in for those two rules on the project's cells.

import klayout.db as db
import pytest

from conftest import read_gds
from howtune import leaves
from layout import tech

CELLS = [*leaves.CELLS, "cascode", "bias"]

# metal, least width of a wide line, least space beside it
RULES = [("Metal1", tech.METAL1_WIDE_LINE, tech.METAL1_WIDE_SPACE)] + [
    (f"Metal{index}", tech.METALN_WIDE_LINE, tech.METALN_WIDE_SPACE) for index in range(2, 6)
]


def wide_space_errors(cell, metal, wide_line, space, run=tech.WIDE_SPACE_RUN):
    """Edge pairs closer than space, over a run of more than run um, where one side is wider than wide_line."""
    layout = cell.layout()
    dbu = layout.dbu
    shapes = db.Region(cell.begin_shapes_rec(tech.layer(layout, metal))).merged()
    half = round(wide_line / 2 / dbu)
    wide = shapes.sized(-half).sized(half)
    return shapes.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None, False)


def two_lines(layout, metal, first, second, gap, run):
    """Two horizontal lines of the given heights, gap apart, overlapping over run um."""
    cell = layout.create_cell(f"lines_{layout.cells()}")
    layer = tech.layer(layout, metal)
    cell.shapes(layer).insert(db.DBox(0, 0, 5, first))
    cell.shapes(layer).insert(db.DBox(5 - run, first + gap, 10, first + gap + second))
    return cell


@pytest.mark.parametrize("metal, wide_line, space", RULES)
@pytest.mark.parametrize("order", ["wide below", "wide above"])
def test_space_just_under_the_rule_is_found(layout, metal, wide_line, space, order):
    heights = (wide_line + 0.01, wide_line - 0.01)
    first, second = heights if order == "wide below" else heights[::-1]
    cell = two_lines(layout, metal, first, second, space - 0.005, 2.0)
    assert wide_space_errors(cell, metal, wide_line, space).count() == 1


@pytest.mark.parametrize("metal, wide_line, space", RULES)
def test_space_at_the_rule_passes(layout, metal, wide_line, space):
    cell = two_lines(layout, metal, 1.0, 1.0, space, 2.0)
    assert wide_space_errors(cell, metal, wide_line, space).is_empty()


@pytest.mark.parametrize("metal, wide_line, space", RULES)
def test_narrow_lines_keep_the_plain_space(layout, metal, wide_line, space):
    cell = two_lines(layout, metal, wide_line, wide_line, space - 0.005, 2.0)
    assert wide_space_errors(cell, metal, wide_line, space).is_empty()


@pytest.mark.parametrize("run, found", [(1.0, False), (1.01, True)])
def test_only_a_run_longer_than_the_rule_counts(layout, run, found):
    cell = two_lines(layout, "Metal2", 1.0, 1.0, 0.235, run)
    errors = wide_space_errors(cell, "Metal2", tech.METALN_WIDE_LINE, tech.METALN_WIDE_SPACE)
    assert (not errors.is_empty()) == found


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        read_gds("q1_array", tmp_path)


def test_garbled_cell_fails(tmp_path):
    (tmp_path / "q1_array.gds").write_text("not a layout\n")
    with pytest.raises(RuntimeError):
        read_gds("q1_array", tmp_path)


@pytest.mark.parametrize("name", CELLS)
def test_drawn_cells_keep_the_space_beside_wide_lines(name):
    cell = read_gds(name)
    dbu = cell.layout().dbu
    found = {}
    for metal, wide_line, space in RULES:
        errors = wide_space_errors(cell, metal, wide_line, space)
        if not errors.is_empty():
            found[metal] = [(pair.first.p1.x * dbu, pair.first.p1.y * dbu) for pair in errors.each()][:3]
    print(f"{name}: {found or 'none closer than the rule'}")
    assert not found
