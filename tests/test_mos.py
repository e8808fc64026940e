# MOS devices

import math

import klayout.db as db
import pytest

from conftest import region
from layout import mos, tech

SIZES = [
    ("sg13_hv_pmos", 40, 2, 4),
    ("sg13_hv_pmos", 8, 0.45, 2),
    ("sg13_hv_pmos", 1, 1, 1),
    ("sg13_hv_pmos", 2000, 0.45, 100),
    ("sg13_hv_nmos", 20, 1, 4),
    ("sg13_hv_nmos", 1, 4, 1),
    ("sg13_lv_nmos", 4, 2, 1),
    ("sg13_lv_nmos", 0.9, 0.13, 3),
]


def um(value):
    return int(round(value / tech.DBU))


def off_grid(cell):
    """Layers with a point off the 5 nm grid, in the cell and all below it."""
    step = um(tech.GRID)
    found = set()
    for layer_index in cell.layout().layer_indexes():
        for found_shape in cell.begin_shapes_rec(layer_index).each():
            shape = found_shape.shape()
            if shape.is_text():
                continue
            points = shape.polygon.transformed(found_shape.trans()).each_point_hull()
            if any(point.x % step or point.y % step for point in points):
                found.add(cell.layout().get_info(layer_index).to_s())
    return sorted(found)


def gates(cell):
    """Gate boxes in um: GatPoly over Activ."""
    return boxes_of(region(cell, "GatPoly") & region(cell, "Activ"))


def boxes_of(shapes):
    """Bounding boxes in um of the polygons of a region."""
    return sorted(tuple(round(value * tech.DBU, 3) for value in (box.left, box.bottom, box.right, box.top))
                  for box in (polygon.bbox() for polygon in shapes.each()))


def stripe_contacts(cell):
    """Contact count on each source or drain stripe, left to right."""
    on_activ = region(cell, "Cont") & region(cell, "Activ")
    device_activ = region(cell, "Activ").interacting(region(cell, "GatPoly"))
    counts = {}
    for contact in on_activ.interacting(device_activ).each():
        x = contact.bbox().center().x
        counts[x] = counts.get(x, 0) + 1
    return [counts[x] for x in sorted(counts)]


def net_of(shapes, box):
    """The merged shape of a layer that holds a box in um."""
    target = db.Region(db.DBox(*box).to_itype(tech.DBU))
    return shapes.interacting(target)


@pytest.mark.parametrize("kind, w, l, ng", SIZES)
def test_gates_read_back_w_l_and_ng(layout, kind, w, l, ng):
    device = mos.mosfet(layout, kind, w, l, ng)
    found = gates(device.cell)
    total = sum(top - bottom for _, bottom, _, top in found)
    print(f"{kind} w={w} l={l} ng={ng}: {len(found)} gates, W {total:.3f} um")
    assert len(found) == ng
    assert total == pytest.approx(w)
    for left, bottom, right, top in found:
        assert right - left == pytest.approx(l)
        assert top - bottom == pytest.approx(w / ng)
    assert off_grid(device.cell) == []


@pytest.mark.parametrize("kind, w, l, ng", SIZES)
def test_every_stripe_has_its_contacts(layout, kind, w, l, ng):
    device = mos.mosfet(layout, kind, w, l, ng)
    expected = math.floor((w / ng - 2 * tech.CONT_ACTIV_ENCLOSURE + tech.CONT_SPACE) / (tech.CONT_SIZE + tech.CONT_SPACE) + 1e-9)
    counts = stripe_contacts(device.cell)
    print(f"contacts on each stripe: {counts}")
    assert counts == [expected] * (ng + 1)

    # find the strap's contacts
    gate_contacts = (region(device.cell, "Cont") & region(device.cell, "GatPoly")).outside(region(device.cell, "Activ"))
    assert gate_contacts.count() >= 1
    assert (region(device.cell, "Cont") - region(device.cell, "Metal1")).is_empty()


@pytest.mark.parametrize("kind, w, l, ng", [("sg13_hv_nmos", 20, 1, 4), ("sg13_hv_pmos", 6, 0.45, 3)])
def test_terminals_reach_their_boxes(layout, kind, w, l, ng):
    device = mos.mosfet(layout, kind, w, l, ng)
    cell = device.cell
    contacts = region(cell, "Cont") & region(cell, "Activ").interacting(region(cell, "GatPoly"))
    metal1 = region(cell, "Metal1")
    metal2 = region(cell, "Metal2")
    via1 = region(cell, "Via1")
    stripes = sorted({contact.bbox().center().x for contact in contacts.each()})

    # follow sources to their bus
    source = net_of(metal1, device.source)
    on_source = sorted({contact.bbox().center().x for contact in (contacts & source).each()})
    assert on_source == stripes[0::2]

    # follow drains through Via1
    drain = net_of(metal2, device.drain)
    drain_metal1 = metal1.interacting(via1 & drain)
    on_drain = sorted({contact.bbox().center().x for contact in (contacts & drain_metal1).each()})
    assert on_drain == stripes[1::2]

    # follow the gate to its pad
    gate = net_of(metal1, device.gate)
    assert (gate & source).is_empty() and (gate & drain_metal1).is_empty()
    assert not (region(cell, "Cont") & region(cell, "GatPoly") & gate).is_empty()
    assert not (net_of(metal2, device.gate) & via1).is_empty()

    # keep the Metal2 boxes apart
    assert net_of(metal2, device.gate).count() == 1
    assert (net_of(metal2, device.gate) & drain).is_empty()
    assert (net_of(metal2, device.source) & drain).is_empty()
    print("pins:", device.pins)
    assert set(device.pins) == {"D", "G", "S", "B"}


def test_pmos_sits_in_thick_oxide_nwell_with_its_tap(layout):
    device = mos.sg13_hv_pmos(layout, 8, 0.45, 2)
    cell = device.cell
    nwell = region(cell, "NWell")
    activ = region(cell, "Activ")
    psd = region(cell, "pSD")
    p_activ = activ & psd
    tap = activ - psd
    assert nwell.count() == 1 and not p_activ.is_empty() and not tap.is_empty()
    assert nwell.bbox() == db.DBox(*device.well).to_itype(tech.DBU)

    # check NW.c1 and NW.e1
    assert (p_activ.sized(um(tech.NWELL_THICK_PACTIV_ENCLOSURE)) - nwell).is_empty()
    assert (tap.sized(um(tech.NWELL_THICK_TIE_ENCLOSURE)) - nwell).is_empty()
    assert not (tap.sized(um(tech.NWELL_THICK_TIE_ENCLOSURE) + 10) - nwell).is_empty()

    # check pSD.i1 and pSD.d1
    gate_region = region(cell, "GatPoly") & activ
    assert (gate_region.sized(um(tech.PSD_THICK_PFET_ENCLOSURE)) - psd).is_empty()
    assert (psd.sized(um(tech.PSD_NTIE_SPACE)) & tap).is_empty()

    # check the tap and body pin
    assert tap.count() == 1 and tap.holes().count() == 1
    assert (region(cell, "Cont") & tap).count() > 10
    body = db.Region(db.DBox(*device.body).to_itype(tech.DBU))
    assert (body - region(cell, "Metal1")).is_empty()
    assert (body - tap).is_empty()


@pytest.mark.parametrize("kind", mos.KINDS)
def test_thick_oxide_only_on_hv(layout, kind):
    device = mos.mosfet(layout, kind, 2, 0.5, 2)
    thick = region(device.cell, "ThickGateOx")
    found = gates(device.cell)
    if kind == "sg13_lv_nmos":
        assert thick.is_empty()
        return
    assert thick.count() == 1
    # check TGO.c and TGO.a
    gate_region = region(device.cell, "GatPoly") & region(device.cell, "Activ")
    assert len(found) == 2
    assert (gate_region.sized(um(tech.THICK_OXIDE_GATE_EXTENSION)) - thick).is_empty()
    device_activ = region(device.cell, "Activ").interacting(region(device.cell, "GatPoly"))
    assert (device_activ.sized(um(tech.THICK_OXIDE_ACTIV_EXTENSION)) - thick).is_empty()
    if kind == "sg13_hv_nmos":
        # keep the tie out (TGO.b)
        tie = region(device.cell, "Activ") & region(device.cell, "pSD")
        assert (tie & thick.sized(um(tech.THICK_OXIDE_ACTIV_SPACE) - 1)).is_empty()


def test_nmos_tie_keeps_psd_from_the_gates(layout):
    device = mos.sg13_hv_nmos(layout, 4, 0.45, 1)
    cell = device.cell
    psd = region(cell, "pSD")
    gate_region = region(cell, "GatPoly") & region(cell, "Activ")
    assert not psd.is_empty()
    assert (gate_region.sized(um(tech.PSD_THICK_NFET_SPACE)) & psd).is_empty()
    outline = db.DBox(*device.tie).to_itype(tech.DBU)
    assert region(cell, "Activ").bbox() == outline
    assert device.well is None


def test_reading_a_garbled_device_finds_it(layout):
    device = mos.sg13_hv_nmos(layout, 4, 0.45, 2)
    cell = device.cell
    assert stripe_contacts(cell) == [6, 6, 6]

    # drop one middle contact
    contact_layer = tech.layer(layout, "Cont")
    middle = mos.stripe_centre(0.45, 1)
    lost = next(shape for shape in cell.shapes(contact_layer).each()
                if abs(shape.dbox.center().x - middle) < 1e-6 and shape.dbox.bottom < 1)
    cell.shapes(contact_layer).erase(lost)
    assert stripe_contacts(cell) == [6, 5, 6]

    # widen a gate, add off-grid metal
    tech.box(cell, "GatPoly", mos.gate_left(0.45, 0) + 0.45, 0.5, mos.gate_left(0.45, 0) + 0.5, 1.0)
    assert {right - left for left, _, right, _ in gates(cell)} != {0.45}
    tech.box(cell, "Metal1", 0, 0, 0.163, 0.3)
    assert off_grid(cell) == ["8/0"]


@pytest.mark.parametrize("kind", mos.KINDS)
def test_least_sizes_are_kept(layout, kind):
    least = tech.LEAST_GATE_LENGTH[kind]
    device = mos.mosfet(layout, kind, 0.6, least, 2)
    found = gates(device.cell)
    assert [(round(right - left, 3), top - bottom) for left, bottom, right, top in found] == [(least, 0.3)] * 2


@pytest.mark.parametrize("kind, w, l, ng, words", [
    ("sg13_lv_nmos", 0.295, 0.13, 1, "under 0.30 um"),
    ("sg13_hv_pmos", 0.59, 0.45, 2, "under 0.30 um"),
    ("sg13_lv_nmos", 1.0, 0.125, 1, "under the kit's least of 0.13"),
    ("sg13_hv_nmos", 1.0, 0.445, 1, "under the kit's least of 0.45"),
    ("sg13_hv_pmos", 1.0, 0.395, 1, "under the kit's least of 0.4"),
    ("sg13_hv_nmos", 1.002, 0.45, 1, "width of 1.002 um is off the"),
    ("sg13_hv_nmos", 1.0, 0.452, 1, "length of 0.452 um is off the"),
    ("sg13_hv_nmos", 1.0, 0.45, 3, "finger width .* is off the"),
    ("sg13_hv_nmos", 1.0, 0.45, 0, "whole number of 1 or more"),
    ("sg13_hv_nmos", 1.0, 0.45, 2.0, "whole number of 1 or more"),
    ("sg13_hv_nmos", 1.0, 0.45, True, "whole number of 1 or more"),
    ("sg13_hv_nmos", 1.0, 0.45, "2", "whole number of 1 or more"),
    ("sg13_hv_nmos", None, 0.45, 1, "must be a number"),
    ("sg13_lv_pmos", 1.0, 0.45, 1, "unknown MOS kind"),
    ("nfet", 1.0, 0.45, 1, "unknown MOS kind"),
])
def test_out_of_range_devices_are_refused(layout, kind, w, l, ng, words):
    with pytest.raises(ValueError, match=words):
        mos.mosfet(layout, kind, w, l, ng)


def test_a_second_cell_of_one_name_is_refused(layout):
    mos.sg13_hv_nmos(layout, 1, 1, 1, name="m1")
    with pytest.raises(ValueError, match="exists already"):
        mos.sg13_lv_nmos(layout, 1, 1, 1, name="m1")
