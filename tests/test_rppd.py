# Rppd resistors

import klayout.db as db
import pytest

from conftest import region
from layout import rppd, tech
from test_mos import boxes_of, off_grid, um


def bodies(cell):
    """Resistor bodies in um: PolyRes under SalBlock, pSD and EXTBlock."""
    found = region(cell, "PolyRes") & region(cell, "SalBlock") & region(cell, "pSD") & region(cell, "EXTBlock")
    return boxes_of(found)


def heads(cell):
    """Contact rows on GatPoly, each as its bounding box in um."""
    contacts = region(cell, "Cont") & region(cell, "GatPoly")
    half_space = um(tech.CONT_SPACE) // 2
    return boxes_of(contacts.sized(half_space, 0).merged().sized(-half_space, 0))


def links(cell):
    """For each Metal1 shape that holds head contacts, the heads it holds, by segment index and end."""
    found = bodies(cell)
    segments = {round(left, 3): index for index, (left, _, _, _) in enumerate(found)}
    metal1 = region(cell, "Metal1").interacting(region(cell, "Cont") & region(cell, "GatPoly"))
    result = []
    for shape in metal1.each():
        held = []
        for left, bottom, right, top in heads(cell):
            row = db.DBox(left, bottom, right, top).to_itype(tech.DBU)
            if shape.bbox().contains(row.p1) and shape.bbox().contains(row.p2):
                index = next(i for x, i in segments.items() if x <= left and right <= found[i][2])
                held.append((index, "top" if bottom > found[index][3] else "bottom"))
        result.append(sorted(held))
    return sorted(result)


@pytest.mark.parametrize("w, l, count", [(0.5, 49, 40), (1, 13, 40), (1, 45, 1), (1, 10, 2), (0.5, 0.5, 3)])
def test_segments_read_back_w_and_l(layout, w, l, count):
    chain = rppd.rppd_chain(layout, w, l, count)
    found = bodies(chain.cell)
    print(f"rppd w={w} l={l}: {len(found)} segments, pitch {chain.pitch} um")
    assert len(found) == count
    for index, (left, bottom, right, top) in enumerate(found):
        assert right - left == pytest.approx(w)
        assert top - bottom == pytest.approx(l)
        assert left == pytest.approx(index * chain.pitch)
    assert [tuple(box) for box in chain.segments] == [tuple(box) for box in found]
    assert off_grid(chain.cell) == []


@pytest.mark.parametrize("w, l", [(0.5, 49), (1, 13)])
def test_length_between_contact_heads_is_l(layout, w, l):
    chain = rppd.rppd_chain(layout, w, l, 3)
    rows = heads(chain.cell)
    assert len(rows) == 6
    for left, bottom, right, top in rows:
        assert top - bottom == pytest.approx(tech.CONT_SIZE)
    # check rows against SalBlock (Rppd.c)
    for segment_left, _, segment_right, _ in chain.segments:
        low, high = [row for row in rows if segment_left <= row[0] and row[2] <= segment_right]
        assert high[1] - low[3] == pytest.approx(l + 2 * tech.RPPD_SALBLOCK_CONT_SPACE)
    salblock = region(chain.cell, "SalBlock")
    assert salblock.bbox().height() * tech.DBU == pytest.approx(l)

    # check Rppd.b and Rppd.d
    poly = (region(chain.cell, "GatPoly") + region(chain.cell, "PolyRes")).merged()
    for implant in ("pSD", "EXTBlock"):
        assert (poly.sized(um(tech.RPPD_PSD_ENCLOSURE)) - region(chain.cell, implant)).is_empty()


@pytest.mark.parametrize("count", [1, 2, 3, 40])
def test_joints_join_neighbours_in_series(layout, count):
    chain = rppd.rppd_chain(layout, 1, 5, count)
    found = links(chain.cell)
    joints = [held for held in found if len(held) == 2]
    ends = [held for held in found if len(held) == 1]
    print(f"{count} segments: {len(joints)} joints, ends {ends}")
    assert len(found) == len(joints) + len(ends)
    assert len(joints) == count - 1
    for (first, first_end), (second, second_end) in joints:
        assert second == first + 1
        assert first_end == second_end == ("top" if first % 2 == 0 else "bottom")
    last_end = "top" if (count - 1) % 2 == 0 else "bottom"
    assert sorted(ends) == sorted([[(0, "bottom")], [(count - 1, last_end)]])
    assert len(chain.joints) == count - 1


def test_ends_and_ring_are_the_pins(layout):
    chain = rppd.rppd_chain(layout, 1, 10, 2)
    metal1 = region(chain.cell, "Metal1")
    for name, (metal, box) in chain.pins.items():
        assert metal == "Metal1"
        assert (db.Region(db.DBox(*box).to_itype(tech.DBU)) - metal1).is_empty(), name
    plus, minus = chain.ends
    assert plus[1] < 0 and minus[1] < 0
    assert plus[0] == 0 and minus[0] == pytest.approx(chain.pitch)

    # check the ring (pSD.b, EXTB.c)
    tie = region(chain.cell, "Activ")
    assert tie.count() == 1
    assert tie.bbox() == db.DBox(*chain.tie).to_itype(tech.DBU)
    ring_psd = region(chain.cell, "pSD").interacting(tie)
    resistor_implants = (region(chain.cell, "pSD") - ring_psd) + region(chain.cell, "EXTBlock")
    assert (resistor_implants.sized(um(tech.PSD_SPACE)) & ring_psd).is_empty()


def test_reading_a_garbled_chain_finds_it(layout):
    chain = rppd.rppd_chain(layout, 1, 5, 3)
    cell = chain.cell
    assert len(links(cell)) == 4

    # cut a joint in two
    metal1 = tech.layer(layout, "Metal1")
    joint = next(shape for shape in cell.shapes(metal1).each() if shape.dbox == db.DBox(*chain.joints[0]))
    cell.shapes(metal1).erase(joint)
    for left, right in ((0, 1), (chain.pitch, chain.pitch + 1)):
        tech.box(cell, "Metal1", left, chain.joints[0][1], right, chain.joints[0][3])
    assert sorted(len(held) for held in links(cell)) == [1, 1, 1, 1, 2]

    # add a body without SalBlock
    tech.box(cell, "PolyRes", 10, 0, 11, 5)
    assert len(bodies(cell)) == 3


@pytest.mark.parametrize("w, l, count, space, words", [
    (0.495, 10, 1, 0.36, "under the kit's least of 0.5 um"),
    (1.0, 0.495, 1, 0.36, "under the kit's least of 0.5 um"),
    (1.002, 10, 1, 0.36, "width of 1.002 um is off the"),
    (1.0, 10.001, 1, 0.36, "length of 10.001 um is off the"),
    (1.0, 10, 0, 0.36, "whole number of segments"),
    (1.0, 10, 2.0, 0.36, "whole number of segments"),
    (1.0, 10, True, 0.36, "whole number of segments"),
    (1.0, 10, 2, 0.215, "under 0.22 um"),
    (1.0, 10, 2, 0.365, "lies between 0.36 and 0.82"),
    (1.0, 10, 2, 0.815, "lies between 0.36 and 0.82"),
    (None, 10, 2, 0.36, "must be a number"),
])
def test_out_of_range_chains_are_refused(layout, w, l, count, space, words):
    with pytest.raises(ValueError, match=words):
        rppd.rppd_chain(layout, w, l, count, space=space)


@pytest.mark.parametrize("space", [0.22, 0.36, 0.82])
def test_spaces_at_the_limits_are_kept(layout, space):
    chain = rppd.rppd_chain(layout, 0.5, 2, 2, space=space)
    assert chain.pitch == pytest.approx(0.5 + space)
    assert len(bodies(chain.cell)) == 2


def test_single_segment(layout):
    chain = rppd.rppd_segment(layout, 1, 45)
    assert bodies(chain.cell) == [(0, 0, 1, 45)]
    assert chain.count == 1 and chain.joints == []
    with pytest.raises(ValueError, match="exists already"):
        rppd.rppd_segment(layout, 1, 45)
