# cap_cmim arrays

import re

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


def test_cex_is_the_first_cut_value(layout):
    total = cells.CEX_UNITS * mim.mim_capacitance(cells.CEX_SIDE, cells.CEX_SIDE)
    print(f"C_ex = {total * 1e12:.4f} pF")
    # hand calculation: 4 x (1.5 fF/um2 x 14.09^2 um2 + 0.04 fF/um x 4 x 14.09 um) = 1.2002 pF
    assert total == pytest.approx(1.2002e-12, rel=1e-4)
    assert total == pytest.approx(1.2e-12, rel=5e-3)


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
