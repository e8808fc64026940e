# npn13G2 device and arrays

import klayout.db as db
import pytest

from conftest import boxes, labels, region
from layout import hbt, tech


@pytest.mark.parametrize("nx", [1, 4, 10])
def test_emitters_follow_nx(layout, nx):
    cell = hbt.npn13g2(layout, nx)
    windows = boxes(cell, "EmWind")
    print(f"Nx={nx}: {len(windows)} emitter windows")
    assert len(windows) == nx
    for index, (left, bottom, right, top) in enumerate(windows):
        assert right - left == pytest.approx(hbt.EMITTER_WIDTH)
        assert top - bottom == pytest.approx(hbt.EMITTER_LENGTH)
        assert (left + right) / 2 == pytest.approx(hbt.EMITTER_PITCH * index)
    trans = boxes(cell, "TRANS")
    assert len(trans) == 1
    assert trans[0][2] - trans[0][0] == pytest.approx(4.9 + hbt.EMITTER_PITCH * (nx - 1))
    assert labels(cell, "TEXT") == ["B", "C", "E", "npn13G2"]


def test_tie_encloses_trans(layout):
    cell = hbt.npn13g2(layout, 3)
    trans = region(cell, "TRANS")
    activ = region(cell, "Activ")
    psd = region(cell, "pSD")
    assert (trans & psd).is_empty()
    ring = activ.not_interacting(trans)
    assert ring.count() == 1
    outline = ring.bbox().to_dtype(layout.dbu)
    inner = trans.bbox().to_dtype(layout.dbu)
    assert inner.left - outline.left == pytest.approx(hbt.TIE_GAP + hbt.TIE_WIDTH)
    assert outline.top - inner.top == pytest.approx(hbt.TIE_GAP + hbt.TIE_WIDTH)


@pytest.mark.parametrize("nx", [0, 11, 2.5, True, "10"])
def test_out_of_range_nx_is_refused(layout, nx):
    with pytest.raises(ValueError, match="emitter count"):
        hbt.npn13g2(layout, nx)


def test_array_repeats_instances(layout):
    array = hbt.npn13g2_array(layout, "three", 10, 3)
    instances = list(array.cell.each_inst())
    print(f"{len(instances)} instances in the array")
    assert len(instances) == 3
    for index, instance in enumerate(sorted(instances, key=lambda i: i.dcplx_trans.disp.x)):
        assert instance.cell.name == "npn13g2_nx10"
        assert not instance.is_regular_array()
        assert instance.dcplx_trans.disp.x == pytest.approx(hbt.device_pitch(10) * index)
    assert region(array.cell, "TRANS").count() == 3
    assert region(array.cell, "EmWind").count() == 30


def test_neighbours_share_one_tie(layout):
    array = hbt.npn13g2_array(layout, "pair", 10, 2)
    assert region(array.cell, "Activ").not_interacting(region(array.cell, "TRANS")).count() == 1
    single = hbt.npn13g2_array(layout, "single", 10, 1)
    contacts_single = region(single.cell, "Cont").count()
    contacts_pair = region(array.cell, "Cont").count()
    assert contacts_single < contacts_pair < 2 * contacts_single


@pytest.mark.parametrize("count", [0, -1, 1.5])
def test_out_of_range_count_is_refused(layout, count):
    with pytest.raises(ValueError, match="whole number of devices"):
        hbt.npn13g2_array(layout, "bad", 10, count)


def test_buses_are_apart(layout):
    array = hbt.npn13g2_array(layout, "buses", 10, 2)
    metal2 = region(array.cell, "Metal2")
    pieces = [piece for piece in metal2.each()]
    collector = db.DBox(*array.collector).to_itype(layout.dbu)
    base = db.DBox(*array.base).to_itype(layout.dbu)
    emitter = db.DBox(*array.emitter).to_itype(layout.dbu)
    owners = [[name for name, bus in (("C", collector), ("B", base), ("E", emitter)) if piece.bbox().overlaps(bus)] for piece in pieces]
    print("Metal2 pieces:", owners)
    assert sorted(tuple(owner) for owner in owners) == [("B",), ("C",), ("E",)]
