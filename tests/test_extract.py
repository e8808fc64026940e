# Own extraction with HBTs and wire resistance

import re

import klayout.db as db
import pytest

import lna_core_first_cut
from conftest import ROOT
from howtune import ngspice
from layout import extract, hbt, series, tech

CASES = ROOT / "tests" / "cases"

# the first cut of lna_core: three and two npn13G2 of Nx = 10 and a MIM array, drawn by tests/lna_core_first_cut.py
CORE_SCHEMATIC = CASES / "lna_core_first_cut.spice"

METAL3 = extract.SHEET["Metal3"]


def bar(layout, left, right, width=2.0, metal="Metal3"):
    top = layout.cell("strap") or layout.create_cell("strap")
    tech.box(top, metal, left, 0, right, width)
    return top


def pin(name, terminal, left, right, width=2.0, metal="Metal3"):
    """A device that is nothing but one pin box, as the R extraction sees a black box."""
    box = db.DBox(left, 0, right, width).to_itype(tech.DBU)
    return extract.Device(name, "hbt", name, db.ICplxTrans(), {terminal: (metal, box)}, {"nx": 1})


def wires(layout, top, devices, net="A"):
    nets_of = {device.name: {terminal: net for terminal in device.pins} for device in devices}
    return extract.wire_resistance(layout, top, devices, nets_of, "GND")


def ohms(lines):
    return {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in lines}


def squares(length, width=2.0, mid=True):
    """Expected resistance of a run of Metal3 from a label to the near edge of a pin. KLayout's square
    counting measures to about the middle of a port's piece, which here adds up to half a square."""
    least = length / width * METAL3
    return pytest.approx(least + (0.25 * METAL3 if mid else 0), abs=0.25 * METAL3 * mid + 0.02 * least)


# one net, drawn by hand
def test_strap_is_its_squares_times_the_sheet(layout):
    top = bar(layout, 0, 100)
    tech.label(top, "Metal3", "A", 0.0, 1.0)
    lines, nodes, notes = wires(layout, top, [pin("q", "E", 98, 100)])
    squares = 98 / 2
    print(f"{lines}; {squares} squares of {METAL3} ohm")
    assert nodes == {("q", "E"): "A__q_E"} and notes == []
    assert ohms(lines) == {("A", "A__q_E"): pytest.approx(squares * METAL3, rel=0.02)}


def test_strap_between_two_pins_has_a_node_for_each(layout):
    top = bar(layout, 0, 60)
    tech.label(top, "Metal3", "A", 30.0, 1.0)
    lines, nodes, _ = wires(layout, top, [pin("left", "B", 0, 2), pin("right", "C", 58, 60)])
    found = ohms(lines)
    print(found)
    assert nodes == {("left", "B"): "A__left_B", ("right", "C"): "A__right_C"}
    assert found[("A", "A__left_B")] == squares(28)
    assert found[("A", "A__right_C")] == squares(28)


@pytest.mark.parametrize("label_x", [30.0, 70.0])
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_paths_keep_their_pins(layout, label_x, reverse):
    top = bar(layout, 0, 100)
    tech.label(top, "Metal3", "A", label_x, 1.0)
    devices = [pin("left", "E", 0, 2), pin("right", "E", 98, 100)]
    lines, nodes, _ = wires(layout, top, devices[::-1] if reverse else devices)
    found = ohms(lines)
    print(found)
    assert found[("A", "A__left_E")] == squares(label_x - 2)
    assert found[("A", "A__right_E")] == squares(98 - label_x)


def test_reduction_keeps_every_pin_to_pin_resistance(layout):
    """A T of Metal3 whose junction is eliminated: the three-resistor mesh against the whole network,
    to the six digits that the netlist keeps."""
    top = bar(layout, 0, 100)
    tech.box(top, "Metal3", 49, 2, 51, 60)
    tech.label(top, "Metal3", "A", 50.0, 59.0)
    devices = [pin("left", "E", 0, 2), pin("right", "E", 98, 100)]
    lines, _, _ = wires(layout, top, devices)
    assert len(lines) == 3

    # the same net without simplification or reduction, solved by nodal analysis
    netlist, regions, _ = extract.wiring(layout, top)
    (net, placed, labels), = extract.pin_nets(netlist, regions, devices, extract.top_labels(layout, top))
    geometry = {number: netlist.shapes_of_net(net, regions[metal], True).merged() for metal, number in extract.METALS.items()}
    polygons = {extract.METALS["Metal3"]: [polygon for *_, polygon in placed]}
    whole = extract.rextractor_tech()
    whole.skip_simplify = True
    network = extract.pex.RNetExtractor(layout.dbu).extract(
        whole, geometry, {extract.METALS["Metal3"]: [labels[0].point]}, polygons)
    names = {extract.pex.RNode.VertexPort: lambda node: "A", extract.pex.RNode.PolygonPort: lambda node: ["L", "R"][node.port_index()]}
    raw = [(names.get(element.a().type(), lambda node: str(node.object_id()))(element.a()),
            names.get(element.b().type(), lambda node: str(node.object_id()))(element.b()), element.resistance())
           for element in network.each_element()]
    reduced = [tuple(line.split()[1:3]) + (float(line.split()[3]),) for line in lines]
    rename = {"A__left_E": "L", "A__right_E": "R", "A": "A"}
    reduced = [(rename[a], rename[b], value) for a, b, value in reduced]
    print(f"{len(raw)} resistors reduced to {reduced}")
    assert any(not name.isalpha() for a, b, _ in raw for name in (a, b))
    for first, second in (("A", "L"), ("A", "R"), ("L", "R")):
        assert series.resistance(reduced, [first], [second]) == pytest.approx(series.resistance(raw, [first], [second]), rel=1e-5)


def test_long_pin_is_held_at_one_potential(layout):
    """A base strip of 18.6 um on Metal1 under a Metal2 plate, joined by a row of 39 Via1: the via
    row and a little spreading in Metal2, not the strip's own length."""
    top = layout.create_cell("strip")
    tech.box(top, "Metal1", 0, 0, 18.6, 0.24)
    tech.box(top, "Metal2", 0, 0, 18.6, 3.0)
    for index in range(39):
        tech.box(top, "Via1", 0.05 + 0.48 * index, 0.025, 0.24 + 0.48 * index, 0.215)
    tech.label(top, "Metal2", "A", 9.3, 2.9)
    lines, _, _ = wires(layout, top, [pin("q", "B", 0, 18.6, width=0.24, metal="Metal1")])
    (value,) = ohms(lines).values()
    via_row = extract.VIA["Via1"][0] / 39
    print(f"{value:.4f} ohm against {via_row:.4f} ohm of vias")
    assert via_row < value < 1.3 * via_row


def test_net_without_label_fails(layout):
    top = bar(layout, 0, 100)
    with pytest.raises(extract.ExtractionError, match="q E has no label in the top cell"):
        wires(layout, top, [pin("q", "E", 98, 100)])


def test_net_with_two_labels_fails(layout):
    top = bar(layout, 0, 100)
    tech.label(top, "Metal3", "A", 1.0, 1.0)
    tech.label(top, "Metal3", "A", 50.0, 1.0)
    with pytest.raises(extract.ExtractionError, match="has 2 labels"):
        wires(layout, top, [pin("q", "E", 98, 100)])


def test_label_that_magic_does_not_give_fails(layout):
    top = bar(layout, 0, 100)
    tech.label(top, "Metal3", "B", 1.0, 1.0)
    with pytest.raises(extract.ExtractionError, match="Magic puts q E on A, but their metal carries the label B"):
        wires(layout, top, [pin("q", "E", 98, 100)])


def test_substrate_metal_without_label_keeps_the_net_node(layout):
    top = bar(layout, 0, 100)
    lines, nodes, notes = wires(layout, top, [pin("q", "E", 98, 100)], net="GND")
    assert (lines, nodes) == ([], {})
    assert notes == ["q E: on GND through the substrate only, without wire resistance"]


def test_label_on_a_pin_shares_its_node(layout):
    top = bar(layout, 0, 100)
    tech.label(top, "Metal3", "A", 99.0, 1.0)
    lines, nodes, _ = wires(layout, top, [pin("q", "E", 98, 100), pin("p", "E", 0, 2)])
    assert nodes == {("q", "E"): "A", ("p", "E"): "A__p_E"}
    # from p's pin to q's pin or to the label inside it
    (value,) = ohms(lines).values()
    assert list(ohms(lines)) == [("A", "A__p_E")]
    assert 0.98 * 48 * METAL3 <= value <= 1.02 * 49 * METAL3


# devices and their names
def arrays(layout, labelled=True):
    """Two arrays of two npn13G2 of Nx = 1, one above the other, with their nets labelled in the top cell."""
    array = hbt.npn13g2_array(layout, "qa", 1, 2)
    for text, metal, box in (("C", "Metal2", array.collector), ("B", "Metal2", array.base), ("E", "Metal3", array.emitter)):
        tech.label(array.cell, metal, text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    top = layout.create_cell("two_arrays")
    rise = tech.snap(array.collector[3] - array.base[1] + 5)
    for index, suffix in enumerate("AB"):
        top.insert(db.DCellInstArray(array.cell.cell_index(), db.DTrans(db.DVector(0, index * rise))))
        if labelled:
            for net, metal, box in (("C", "Metal2", array.collector), ("B", "Metal2", array.base), ("E", "Metal3", array.emitter)):
                tech.label(top, metal, net + suffix, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2 + index * rise)
    tech.label(top, "Metal1", "GND", array.tie[0] + hbt.TIE_WIDTH / 2, (array.tie[1] + array.tie[3]) / 2)
    return top


def test_devices_are_named_by_their_parent_left_to_right(layout):
    top = arrays(layout)
    direct = hbt.npn13g2(layout, 3)
    top.insert(db.DCellInstArray(direct.cell_index(), db.DTrans(db.DVector(-40, 0))))
    devices = extract.find_devices(top)
    places = {device.name: (device.trans.disp.x, device.trans.disp.y) for device in devices}
    print(places)
    assert sorted(places) == ["npn13g2_nx3", "qa_1", "qa_2", "qa_3", "qa_4"]
    assert places["qa_1"][0] == places["qa_2"][0] < places["qa_3"][0] == places["qa_4"][0]
    assert places["qa_1"][1] == places["qa_3"][1] < places["qa_2"][1] == places["qa_4"][1]
    assert {device.name: device.shape["nx"] for device in devices}["npn13g2_nx3"] == 3


def test_abstract_keeps_the_ties_and_only_the_pins(layout):
    top = arrays(layout)
    before = db.Region(top.begin_shapes_rec(tech.layer(layout, "Activ"))).merged()
    devices = extract.abstract(layout, top)
    assert sorted(cell.name for cell in layout.each_cell()) == sorted(["two_arrays", *(device.name for device in devices)])
    for device in devices:
        cell = layout.cell(device.name)
        assert sorted(layout.get_info(index).to_s() for index in layout.layer_indexes() if not cell.shapes(index).is_empty()) == [
            "10/0", "10/2", "8/0", "8/2"]
    after = db.Region(top.shapes(tech.layer(layout, "Activ"))).merged()
    assert not after.is_empty() and (after - before).is_empty() and not (before - after).is_empty()
    texts = sorted(shape.text_string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text())
    assert texts == ["BA", "BB", "CA", "CB", "EA", "EB", "GND"]


@pytest.fixture(scope="module")
def two_arrays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_arrays")
    layout = tech.new_layout()
    arrays(layout).write(str(folder / "two_arrays.gds"))
    (folder / "two_arrays.spice").write_text(".subckt two_arrays CA BA EA CB BB EB GND\n.ends\n")
    text = extract.extract("two_arrays", folder / "two_arrays.gds", folder / "two_arrays.spice", folder / "work", resistance=True)
    print(text)
    return text


def test_hbts_come_back_as_kit_devices(two_arrays):
    devices = [line.split() for line in two_arrays.splitlines() if line.startswith("X")]
    assert len(devices) == 4
    for words in devices:
        name = words[0][1:]
        suffix = "A" if name in ("qa_1", "qa_3") else "B"
        assert words[1:] == [f"C{suffix}__{name}_C", f"B{suffix}__{name}_B", f"E{suffix}__{name}_E", "GND", "npn13G2", "Nx=1"]


def test_every_pin_reaches_its_label_through_wires(two_arrays):
    resistors = [line.split() for line in two_arrays.splitlines() if line.startswith("Rwire")]
    for name, suffix in (("qa_1", "A"), ("qa_2", "B"), ("qa_3", "A"), ("qa_4", "B")):
        for terminal in "CBE":
            found = series.resistance([(a, b, float(value)) for _, a, b, value in resistors],
                                      [f"{terminal}{suffix}__{name}_{terminal}"], [f"{terminal}{suffix}"])
            print(f"{name} {terminal}: {found:.4g} ohm")
            assert 0 < found < 20


def test_unlabelled_hbt_net_fails(tmp_path):
    layout = tech.new_layout()
    arrays(layout, labelled=False).write(str(tmp_path / "two_arrays.gds"))
    (tmp_path / "two_arrays.spice").write_text(".subckt two_arrays GND\n.ends\n")
    with pytest.raises(extract.ExtractionError, match="has no label in the top cell"):
        extract.extract("two_arrays", tmp_path / "two_arrays.gds", tmp_path / "two_arrays.spice", tmp_path / "work", resistance=True)


def test_command_refuses_a_missing_schematic(tmp_path, capsys):
    lna_core_first_cut.write(tmp_path)
    status = extract.main(["lna_core", "--gds", str(tmp_path), "--schematic", str(tmp_path), "--out", str(tmp_path), "--resistance"])
    assert status == 1
    assert "no schematic netlist of lna_core" in capsys.readouterr().err
    assert not (tmp_path / "lna_core.spice").exists()


# the first cut of lna_core
@pytest.fixture(scope="module")
def core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    gds = lna_core_first_cut.write(folder)
    print(f"drew {gds}")
    text = extract.extract("lna_core", gds, CORE_SCHEMATIC, folder / "work", resistance=True)
    path = folder / "lna_core.spice"
    path.write_text(text)
    return path


def test_core_holds_its_devices_and_wires(core):
    lines = core.read_text().splitlines()
    devices = [line.split() for line in lines if line.startswith("X")]
    hbts = [words for words in devices if "npn13G2" in words]
    assert len(hbts) == 5 and all(words[-1] == "Nx=10" and words[4] == "GND" for words in hbts)
    assert len([words for words in devices if "cap_cmim" in words]) == 4
    q1 = [words for words in hbts if words[1].startswith("MID__") and words[2].startswith("B1__")]
    assert sorted(words[0] for words in q1) == ["Xq1_array_1", "Xq1_array_2", "Xq1_array_3"]
    nodes = {word for words in hbts for word in words[1:4]}
    assert len(nodes) == 15 and all(re.fullmatch(r"[A-Za-z0-9_]+", node) for node in nodes)
    assert any(line.startswith("Rwire") for line in lines)


def test_core_loads_in_ngspice(core, tmp_path):
    models = ngspice.kit_models()
    deck = "\n".join([
        "* lna_core extraction at an operating point",
        f'.lib "{models / "cornerHBT.lib"}" hbt_typ',
        f'.lib "{models / "cornerCAP.lib"}" cap_typ',
        f'.lib "{models / "cornerRES.lib"}" res_typ',
        f'.include "{ROOT / "models" / "inductor.lib"}"',
        f'.include "{core}"',
        "XDUT b1 0 mid b2 c2 0 lna_core",
        "IB1 0 b1 10u",
        "VB2 b2 0 1.9",
        "VC2 c2 0 2.5",
        ".control",
        f"pre_osdi {models.parent / 'osdi' / 'r3_cmc.osdi'}",
        "op",
        "print v(mid) v(b1) i(vc2)",
        ".endc",
        ".end",
        "",
    ])
    output = ngspice.run(deck, tmp_path, "core.sp")
    values = dict(re.findall(r"^(\S+) = (\S+)$", output, re.MULTILINE))
    print(values)
    assert 0.6 < float(values["v(b1)"]) < 1.0
    assert 0.5 < float(values["v(mid)"]) < 1.5
    assert -20e-3 < float(values["i(vc2)"]) < -0.5e-3


def test_magic_names_become_plain_identifiers():
    body = ["X35 a_n1169_17353# a_n1341_7475# GND rppd l=48.96u w=0.5u",
            "C4 a_n1169_17353_ a_n1169_17353# 1.5f $ **FLOATING",
            "X3 Z VCC cap_cmim l=19.75u w=19.75u"]
    assert extract.plain_nodes(body) == [
        "X35 a_n1169_17353__ a_n1341_7475_ GND rppd l=48.96u w=0.5u",
        "C4 a_n1169_17353_ a_n1169_17353__ 1.5f",
        "X3 Z VCC cap_cmim l=19.75u w=19.75u"]
