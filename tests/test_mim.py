# cap_cmim arrays

import re

import klayout.db as db
import pytest

from conftest import boxes, region
from howtune import ngspice
from layout import cells, mim, tech


def test_units_follow_requested_size(layout):
    array = mim.cmim_array(layout, "row", 8.0, 5.5, 3)
    units = boxes(array.cell, "MIM")
    print("MIM units:", units)
    assert len(units) == 3
    for left, bottom, right, top in units:
        assert right - left == pytest.approx(8.0)
        assert top - bottom == pytest.approx(5.5)


def test_plates_and_vias_keep_their_enclosures(layout):
    array = mim.cmim_array(layout, "row", 10.0, 10.0, 2)
    dbu = layout.dbu
    units = region(array.cell, "MIM")
    metal5 = region(array.cell, "Metal5")
    top_plate = region(array.cell, "TopMetal1")
    vmim = region(array.cell, "Vmim")
    assert (units.sized(int(round(tech.MIM_METAL5_ENCLOSURE / dbu))) - metal5).is_empty()
    assert (units - top_plate).is_empty()
    assert vmim.count() > 0
    assert (vmim.sized(int(round(tech.MIM_VIA_ENCLOSURE / dbu))) - units).is_empty()
    assert (region(array.cell, "TopVia1") & units).is_empty()


def test_cex_is_the_sizing_value(layout):
    sizing, data = cells.read_sizing()
    capacitor = sizing.c_ex
    side = capacitor.width * 1e6
    total = capacitor.units * mim.mim_capacitance(side, capacitor.length * 1e6)
    # hand calculation: units x (1.5 fF/um2 x side^2 + 0.04 fF/um x 4 x side)
    by_hand = capacitor.units * (1.5e-15 * side ** 2 + 0.04e-15 * 4 * side)
    print(f"C_ex = {total * 1e12:.4f} pF of {capacitor.units} units of {side} um, by hand {by_hand * 1e12:.4f} pF")
    assert total == pytest.approx(by_hand, rel=1e-4)
    assert total == pytest.approx(data["c_ex"]["value"], rel=5e-3)


def test_rows_share_the_units_and_join_their_top_plates(layout):
    array = mim.cmim_array(layout, "rows", 10.0, 10.0, 5, rows=[3, 2])
    drawn = boxes(array.cell, "MIM")
    assert len(drawn) == 5
    assert sorted({bottom for _, bottom, _, _ in drawn}) == [0.0, pytest.approx(10.0 + 2 * tech.MIM_METAL5_ENCLOSURE + mim.ROW_GAP)]
    assert len(array.minus_pads) == 2
    assert array.plus_pad[1] < array.minus_pads[0][3] < array.minus_pads[1][1] < array.plus_pad[3]
    assert array.minus_pad[3] == pytest.approx(array.minus_pads[1][3])


def test_rows_keep_their_bottom_plates_apart_unless_joined(layout):
    array = mim.cmim_array(layout, "apart", 10.0, 10.0, 5, rows=[3, 2], joined=False)
    metal5 = region(array.cell, "Metal5")
    first, second = (db.Region(db.Box(*(round(value / layout.dbu) for value in pad))) for pad in array.minus_pads)
    assert metal5.interacting(first).count() == 1
    assert (metal5.interacting(first) & metal5.interacting(second)).is_empty()
    assert array.minus_pad == array.minus_pads[0]


def test_kit_model_gives_the_same_capacitance(tmp_path):
    side = 14.09
    models = ngspice.kit_models()
    output = ngspice.run(
        "* one cap_cmim at 1 MHz\n"
        f".lib \"{models / 'cornerCAP.lib'}\" cap_typ\n"
        f"XC1 top 0 cap_cmim w={side}e-6 l={side}e-6\n"
        "V1 top 0 dc 0 ac 1\n"
        ".control\n"
        "ac lin 1 1e6 1e6\n"
        "let c = -imag(i(V1)) / (2 * pi * 1e6)\n"
        "print c\n"
        ".endc\n"
        ".end\n",
        tmp_path, "cap.cir",
    )
    found = re.search(r"^c\s*=\s*(\S+)", output, re.MULTILINE)
    assert found, output[-2000:]
    simulated = float(found.group(1))
    expected = mim.mim_capacitance(side, side)
    print(f"ngspice {simulated * 1e15:.2f} fF, formula {expected * 1e15:.2f} fF")
    assert simulated == pytest.approx(expected, rel=2e-3)


def test_least_side_is_kept(layout):
    array = mim.cmim_array(layout, "least", 1.56, 1.56, 1)
    assert boxes(array.cell, "MIM") == [(0, 0, 1.56, 1.56)]


@pytest.mark.parametrize("width, length, count, gap, words", [
    (1.555, 5.0, 1, 1.0, "under the minimum of 1.56"),
    (5.0, 1.555, 1, 1.0, "under the minimum of 1.56"),
    (201.0, 28.0, 1, 1.0, "over the maximum"),
    (10.0, 28.85, 1, 1.0, "needs slits"),
    (10.0, 10.0, 0, 1.0, "whole number of units"),
    (10.0, 10.0, 2, 0.595, "under 0.6"),
    (10.002, 10.0, 1, 1.0, "off the"),
])
def test_out_of_range_requests_are_refused(layout, width, length, count, gap, words):
    with pytest.raises(ValueError, match=words):
        mim.cmim_array(layout, "bad", width, length, count, gap)
