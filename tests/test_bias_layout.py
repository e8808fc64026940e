# Bias cell layout

import collections
import math
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, region
from howtune import bias as circuit
from howtune.cascode import CascodeError
from layout import bias, tech
from test_mos import off_grid

SIZING = ROOT / "spec" / "cascode_sizing.toml"
PORTS = {port for port, _ in circuit.PORTS}


LAYOUTS = []


def build(sizing=SIZING):
    """Top cell of the bias layout drawn from a sizing file; the layout is kept alive."""
    layout = tech.new_layout()
    LAYOUTS.append(layout)
    return bias.bias_cell(layout, sizing)


@pytest.fixture(scope="module")
def drawn():
    return build()


def listed(sizing=SIZING):
    return circuit.instances(circuit.read(sizing))


def um(value):
    return round(value * tech.DBU, 3)


def gates(cell):
    """Finger count and total width in um of the drawn MOS gates, by kind and length."""
    found = region(cell, "GatPoly") & region(cell, "Activ")
    pmos = found.inside(region(cell, "NWell"))
    thick = (found - pmos).inside(region(cell, "ThickGateOx"))
    totals = collections.defaultdict(lambda: [0, 0.0])
    for kind, shapes in (("sg13_hv_pmos", pmos), ("sg13_hv_nmos", thick), ("sg13_lv_nmos", found - pmos - thick)):
        for polygon in shapes.each():
            box = polygon.bbox()
            total = totals[kind, um(box.width())]
            total[0] += 1
            total[1] = round(total[1] + um(box.height()), 3)
    return {key: tuple(value) for key, value in totals.items()}


def listed_gates(instances):
    totals = collections.defaultdict(lambda: [0, 0.0])
    for instance in instances:
        if instance.params["model"] in ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_nmos"):
            total = totals[instance.params["model"], float(instance.params["l"].rstrip("u"))]
            total[0] += int(instance.params["ng"])
            total[1] = round(total[1] + float(instance.params["w"].rstrip("u")), 3)
    return {key: tuple(value) for key, value in totals.items()}


def sides(cell, name):
    """Width and length in um of each merged shape of a layer, counted."""
    return collections.Counter((um(polygon.bbox().width()), um(polygon.bbox().height()))
                               for polygon in region(cell, name).each())


def listed_sides(instances, model):
    return collections.Counter(tuple(round(float(instance.params[key]) * 1e6, 3) for key in ("w", "l"))
                               for instance in instances if instance.params["model"] == model)


def emitter_count(instances):
    return sum(int(instance.params["Nx"]) for instance in instances if instance.params["model"] == "npn13G2")


def port_labels(cell):
    """Each label of the top cell with the name of the metal it sits on, if any shape of it is there."""
    found = {}
    layout = cell.layout()
    for name in tech.LAYERS:
        if not name.endswith(".text"):
            continue
        metal = name[:-len(".text")]
        shapes = region(cell, metal)
        for shape in cell.shapes(tech.layer(layout, name)).each():
            if shape.is_text():
                spot = db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
                found[shape.text_string] = metal if shapes.interacting(spot).count() else None
    return found


def test_every_mos_finger_is_drawn(drawn):
    assert gates(drawn) == listed_gates(listed())


def test_every_hbt_emitter_is_drawn(drawn):
    assert region(drawn, "EmWind").count() == emitter_count(listed())


def test_every_rppd_segment_is_drawn_with_its_length(drawn):
    assert sides(drawn, "PolyRes") == listed_sides(listed(), "rppd")


def test_every_mim_unit_is_drawn(drawn):
    assert sides(drawn, "MIM") == listed_sides(listed(), "cap_cmim")


def test_ports_are_labelled_on_metal(drawn):
    found = port_labels(drawn)
    assert set(found) == PORTS
    assert all(found.values()), found
    assert found["VCC"] == found["VSW"] == "TopMetal1"


def test_drawing_is_on_grid(drawn):
    assert off_grid(drawn) == []


def test_square_of_hbts_has_a_qa_amid_each_tile(layout):
    rows, matched = bias.arrange(bias.parts(layout, listed()))
    square = [rows[index] for index in matched]
    side = bias.TILE * math.isqrt(circuit.PTAT_DEVICES)
    assert [len(row) for row in square] == [side] * side
    centres = [(row, column) for row in range(side) for column in range(side)
               if bias.matches(bias.CENTRE, square[row][column].name)]
    assert centres == [(row, column) for row in range(1, side, bias.TILE) for column in range(1, side, bias.TILE)]
    assert sorted(part.name for row in square for part in row if not bias.matches(bias.CENTRE, part.name)) == \
        sorted(f"{bias.AROUND}_{index}" for index in range(1, circuit.PTAT_RATIO * circuit.PTAT_DEVICES + 1))

    # both sides share their centroid
    def centroid(names):
        places = [(row, column) for row in range(side) for column in range(side) if square[row][column].name in names]
        return (sum(place[0] for place in places) / len(places), sum(place[1] for place in places) / len(places))
    qa = {part.name for row in square for part in row if bias.matches(bias.CENTRE, part.name)}
    others = {part.name for row in square for part in row} - qa
    assert centroid(qa) == centroid(others)


def test_square_with_a_missing_qa_is_refused(layout):
    found = bias.parts(layout, listed())
    found.pop(f"{bias.CENTRE}_1")
    with pytest.raises(ValueError, match="fill no square"):
        bias.arrange(found)


def test_square_of_hbts_is_evenly_spaced(drawn):
    side = bias.TILE * math.isqrt(circuit.PTAT_DEVICES)
    rows = collections.defaultdict(list)
    for polygon in region(drawn, "EmWind").each():
        rows[polygon.bbox().center().y].append(polygon.bbox().center().x)
    square = sorted(y for y, xs in rows.items() if len(xs) == side)
    assert len(square) == side
    assert len({round(second - first, 4) for first, second in zip(square, square[1:])}) == 1
    columns = [sorted(rows[y]) for y in square]
    assert all(column == columns[0] for column in columns)
    assert len({round(second - first, 4) for first, second in zip(columns[0], columns[0][1:])}) == 1


def changed(source, target, section, key, value):
    """Write a copy of a sizing file with one key of one table set to a new value."""
    text = source.read_text()
    pattern = rf"(\[{re.escape(section)}\][^\[]*?^{key} = )[^\n]*"
    text, count = re.subn(pattern, rf"\g<1>{value}", text, count=1, flags=re.MULTILINE | re.DOTALL)
    assert count == 1, f"no {key} in [{section}]"
    target.write_text(text)
    return target


def test_drawing_follows_a_changed_sizing_file(tmp_path):
    sizing = pathlib.Path(shutil.copy(SIZING, tmp_path / "sizing.toml"))
    sizing = changed(sizing, sizing, "bias.r_ptat", "l", "2.0e-05")
    sizing = changed(sizing, sizing, "bias.r_filter", "segments", "30")
    sizing = changed(sizing, sizing, "bias", "turnaround", "7")
    instances = listed(sizing)
    cell = build(sizing)

    segments = sides(cell, "PolyRes")
    assert segments == listed_sides(instances, "rppd")
    assert segments[1.0, 20.0] == 1
    assert segments[0.5, 48.96] == 30
    assert gates(cell) == listed_gates(instances)
    before = listed_gates(listed())["sg13_hv_pmos", 2.0]
    assert gates(cell)["sg13_hv_pmos", 2.0] == (before[0] + 4, before[1] + 40.0)


def test_missing_sizing_file_is_refused(tmp_path):
    with pytest.raises(CascodeError, match="no sizing file"):
        build(tmp_path / "missing.toml")


def test_command_line_names_a_missing_sizing_file(tmp_path):
    # a copy of the code without the sizing file, so that cells.py finds none at its default path
    for folder in ("layout", "howtune"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    missing = tmp_path / "spec" / "cascode_sizing.toml"
    result = subprocess.run([sys.executable, str(tmp_path / "layout" / "cells.py"), "bias", "--out", str(tmp_path / "gds")],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert f"no sizing file at {missing}" in result.stderr
    assert not (tmp_path / "gds" / "bias.gds").exists()
