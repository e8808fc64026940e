# Substrate guard ring

import pytest

from conftest import boxes, region
from layout import guard, tech


def test_ring_follows_requested_gap_and_width(layout):
    cell = layout.create_cell("ring")
    print("drawing a ring 0.3 um from a 4 x 2 um box, 0.6 um wide")
    outline = guard.substrate_ring(cell, 0, 0, 4, 2, gap=0.3, width=0.6)
    assert outline == pytest.approx((-0.9, -0.9, 4.9, 2.9))

    # Activ ring with its hole
    activ = region(cell, "Activ")
    assert len(boxes(cell, "Activ")) == 1
    assert activ.area() * layout.dbu ** 2 == pytest.approx(5.8 * 3.8 - 4.6 * 2.6)

    # pSD 0.2 um past both edges of the Activ ring
    psd = region(cell, "pSD")
    assert psd.bbox().to_dtype(layout.dbu).left == pytest.approx(-1.1)
    assert psd.bbox().to_dtype(layout.dbu).top == pytest.approx(3.1)
    assert (activ - psd).is_empty()
    assert (activ.sized(200) - psd).is_empty()


def test_contacts_sit_in_activ_and_metal1(layout):
    cell = layout.create_cell("ring")
    guard.substrate_ring(cell, 0, 0, 10, 6)
    contacts = region(cell, "Cont")
    activ = region(cell, "Activ")
    metal1 = region(cell, "Metal1")
    assert contacts.count() > 20
    print(f"{contacts.count()} contacts")
    enclosure = int(round(tech.CONT_ACTIV_ENCLOSURE / layout.dbu))
    assert (contacts.sized(enclosure) - activ).is_empty()
    assert (contacts - metal1).is_empty()
    assert contacts.space_check(int(round(tech.CONT_SPACE / layout.dbu))).is_empty()
    for left, bottom, right, top in boxes(cell, "Cont"):
        assert right - left == pytest.approx(tech.CONT_SIZE)
        assert top - bottom == pytest.approx(tech.CONT_SIZE)


def test_narrowest_ring_that_holds_a_contact(layout):
    cell = layout.create_cell("ring")
    guard.substrate_ring(cell, 0, 0, 2, 2, width=0.30)
    assert region(cell, "Cont").count() > 0


@pytest.mark.parametrize("kwargs, words", [
    ({"width": 0.295}, "under 0.30"),
    ({"gap": 0.195}, "pSD enclosure"),
    ({"width": 0.503}, "off the"),
])
def test_out_of_range_rings_are_refused(layout, kwargs, words):
    cell = layout.create_cell("ring")
    with pytest.raises(ValueError, match=words):
        guard.substrate_ring(cell, 0, 0, 2, 2, **kwargs)


def test_empty_box_is_refused(layout):
    cell = layout.create_cell("ring")
    with pytest.raises(ValueError, match="positive size"):
        guard.substrate_ring(cell, 2, 0, 2, 2)
