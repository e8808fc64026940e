# Core cells against their schematics

import re

import klayout.db as db
import pytest

from conftest import ROOT, region
from layout import cells, hbt, tech

CELLS = ["q1_array", "q2_array", "cex", "lna_core", "lg", "le", "ld"]


def read_subcircuits(path):
    """Ports and instance lines of every .subckt in a netlist."""
    assert path.is_file(), f"{path} is missing: run make netlists"
    circuits = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            circuits[current] = {"ports": words[2:], "instances": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            circuits[current]["instances"].append(words)
        else:
            raise AssertionError(f"{path}: line outside a subcircuit: {line}")
    return circuits


LAYOUTS = {}


def read_gds(name):
    """Top cell of a built GDS; the layout is kept so that the cell stays valid."""
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make gds"
    layout = LAYOUTS.setdefault(name, db.Layout())
    if layout.cell(name) is None:
        layout.read(str(path))
    return layout.cell(name)


def top_labels(cell):
    layout = cell.layout()
    found = set()
    for name in tech.LAYERS:
        if name.endswith(".text"):
            for shape in cell.shapes(tech.layer(layout, name)).each():
                if shape.is_text():
                    found.add(shape.text_string)
    return found


@pytest.mark.parametrize("name", CELLS)
def test_every_port_is_labelled(name):
    circuits = read_subcircuits(ROOT / "build" / "netlist" / f"{name}.spice")
    ports = set(circuits[name]["ports"])
    found = top_labels(read_gds(name))
    print(f"{name}: ports {sorted(ports)}, labels {sorted(found)}")
    assert found == ports


@pytest.mark.parametrize("name, devices", [("q1_array", cells.Q1_DEVICES), ("q2_array", cells.Q2_DEVICES)])
def test_arrays_match_their_schematics(name, devices):
    circuit = read_subcircuits(ROOT / "build" / "netlist" / f"{name}.spice")[name]
    transistors = [words for words in circuit["instances"] if words[5] == "npn13G2"]
    assert len(transistors) == len(circuit["instances"]) == devices
    assert all(words[1:5] == ["C", "B", "E", "GND"] and words[6] == f"Nx={cells.EMITTERS}" for words in transistors)

    cell = read_gds(name)
    trans = region(cell, "TRANS")
    windows = region(cell, "EmWind")
    assert trans.count() == devices
    for marker in trans.each():
        assert windows.interacting(db.Region(marker)).count() == cells.EMITTERS


def test_cex_matches_its_schematic():
    circuit = read_subcircuits(ROOT / "build" / "netlist" / "cex.spice")["cex"]
    assert len(circuit["instances"]) == cells.CEX_UNITS
    side = f"{cells.CEX_SIDE}e-6"
    for words in circuit["instances"]:
        fields = dict(re.findall(r"(\w+)=(\S+)", " ".join(words)))
        assert words[1:4] == ["PLUS", "MINUS", "cap_cmim"]
        assert fields["w"] == side and fields["l"] == side and fields["m"] == "1"

    cell = read_gds("cex")
    units = region(cell, "MIM")
    assert units.count() == cells.CEX_UNITS
    for unit in units.each():
        box = unit.bbox().to_dtype(cell.layout().dbu)
        assert box.width() == pytest.approx(cells.CEX_SIDE) and box.height() == pytest.approx(cells.CEX_SIDE)


def test_core_connects_the_cascode():
    circuit = read_subcircuits(ROOT / "build" / "netlist" / "lna_core.spice")["lna_core"]
    instances = {words[0]: words[1:] for words in circuit["instances"]}
    assert instances["xq1"] == ["MID", "B1", "E1", "GND", "q1_array"]
    assert instances["xq2"] == ["C2", "B2", "MID", "GND", "q2_array"]
    assert instances["xcex"] == ["B1", "E1", "cex"]

    # the core holds each block once
    cell = read_gds("lna_core")
    children = sorted(instance.cell.name for instance in cell.each_inst())
    assert children == ["cex", "q1_array", "q2_array"]
    assert region(cell, "TRANS").count() == cells.Q1_DEVICES + cells.Q2_DEVICES


def test_unknown_cell_is_refused(capsys):
    with pytest.raises(SystemExit):
        cells.main(["nocell", "--out", "unused"])
    assert "unknown cell nocell" in capsys.readouterr().err
