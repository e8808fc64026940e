# Signal path cells against the sizing file and their netlists

import re
import shutil
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, read_gds, region
from howtune import leaves
from layout import cascode, cells, extract, hbt, tech

LEAVES = leaves.CELLS
SIZING = tomllib.loads((ROOT / "spec" / "cascode_sizing.toml").read_text())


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


def top_labels(cell):
    layout = cell.layout()
    found = set()
    for name in tech.LAYERS:
        if name.endswith(".text"):
            for shape in cell.shapes(tech.layer(layout, name)).each():
                if shape.is_text():
                    found.add(shape.text_string)
    return found


def units(cell, layer="MIM"):
    return [box.to_dtype(cell.layout().dbu) for box in (polygon.bbox() for polygon in region(cell, layer).each())]


@pytest.mark.parametrize("name", LEAVES)
def test_every_port_is_labelled(name):
    circuits = read_subcircuits(ROOT / "build" / "netlist" / f"{name}.spice")
    ports = set(circuits[name]["ports"])
    found = top_labels(read_gds(name))
    print(f"{name}: ports {sorted(ports)}, labels {sorted(found)}")
    assert found == ports


def test_cascode_labels_its_ports_and_inner_nets():
    circuit = read_subcircuits(ROOT / "build" / "netlist" / "cascode.spice")["cascode"]
    nets = {word for words in circuit["instances"] for word in words[1:] if "=" not in word}
    found = top_labels(read_gds("cascode"))
    print(f"cascode labels {sorted(found)}")
    assert set(circuit["ports"]) <= found
    assert found <= set(circuit["ports"]) | nets
    assert {"G", "B1", "E1", "MID", "C2", "VQ", "VD", "Z"} <= found


@pytest.mark.parametrize("name, key", [("q1_array", "q1"), ("q2_array", "q2"), ("qd_array", "qd")])
def test_arrays_follow_the_sizing(name, key):
    devices = int(SIZING["devices"][key])
    circuit = read_subcircuits(ROOT / "build" / "netlist" / f"{name}.spice")[name]
    transistors = [words for words in circuit["instances"] if words[5] == "npn13G2"]
    assert len(transistors) == len(circuit["instances"]) == devices
    assert all(words[1:5] == ["C", "B", "E", "GND"] and words[6] == "Nx=10" for words in transistors)

    cell = read_gds(name)
    trans = region(cell, "TRANS")
    windows = region(cell, "EmWind")
    assert trans.count() == devices
    for marker in trans.each():
        assert windows.interacting(db.Region(marker)).count() == 10


@pytest.mark.parametrize("name, element", [("cin", "c_in"), ("cex", "c_ex"), ("csh", "c_shunt"), ("cout", "c_out"),
                                           ("cdec", "c_dec"), ("czero", "c_zero")])
def test_mim_arrays_follow_the_sizing(name, element):
    entry = SIZING[element]
    side = (entry["w"] * 1e6, entry["l"] * 1e6)
    circuit = read_subcircuits(ROOT / "build" / "netlist" / f"{name}.spice")[name]
    assert len(circuit["instances"]) == entry["units"]
    for words in circuit["instances"]:
        fields = dict(re.findall(r"(\w+)=(\S+)", " ".join(words)))
        assert words[3] == "cap_cmim" and fields["m"] == "1"
        assert (float(fields["w"]) * 1e6, float(fields["l"]) * 1e6) == pytest.approx(side)

    drawn = units(read_gds(name))
    assert len(drawn) == entry["units"]
    for box in drawn:
        assert (box.width(), box.height()) == pytest.approx(side)


def test_czero_returns_its_units_to_vcc_and_gnd():
    circuit = read_subcircuits(ROOT / "build" / "netlist" / "czero.spice")["czero"]
    returns = [words[2] for words in circuit["instances"]]
    supply = SIZING["c_zero"]["to_supply"]
    assert returns.count("VCC") == supply and returns.count("GND") == SIZING["c_zero"]["units"] - supply


@pytest.mark.parametrize("name, element", [("rb", "r_b"), ("rstab", "r_stab"), ("rcc", "r_cc"), ("rbleed", "r_bleed")])
def test_resistors_follow_the_sizing(name, element):
    entry = SIZING[element]
    circuit = read_subcircuits(ROOT / "build" / "netlist" / f"{name}.spice")[name]
    assert len(circuit["instances"]) == entry["segments"]
    bodies = units(read_gds(name), "PolyRes")
    assert len(bodies) == entry["segments"]
    for box in bodies:
        assert (box.width(), box.height()) == pytest.approx((entry["w"] * 1e6, entry["l"] * 1e6))


def test_cascode_holds_every_cell_once():
    cell = read_gds("cascode")
    children = sorted(instance.cell.name for instance in cell.each_inst())
    print("cascode holds", children)
    assert children == sorted(LEAVES)
    assert region(cell, "TRANS").count() == sum(SIZING["devices"][key] for key in ("q1", "q2", "qd"))


def changed_sizing(tmp_path, edit):
    text = (ROOT / "spec" / "cascode_sizing.toml").read_text()
    path = tmp_path / "sizing.toml"
    path.write_text(edit(text))
    return path


def set_value(text, table, key, value):
    """A sizing file with one key of one table set to a new value."""
    start = text.index(f"[{table}]\n")
    end = text.find("\n[", start + 1)
    block = text[start:end]
    changed, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", block, count=1, flags=re.MULTILINE)
    assert count == 1, f"no {key} in [{table}]"
    return text[:start] + changed + text[end:]


def test_layout_follows_a_changed_sizing(tmp_path):
    def edit(text):
        text = set_value(text, "devices", "q1", 4)
        text = set_value(text, "c_in", "units", 10)
        text = set_value(text, "l_g", "nr_r", 3)
        return set_value(text, "l_g", "d", 2.0e-4)

    sizing = changed_sizing(tmp_path, edit)
    out = tmp_path / "gds"
    assert cells.main(["q1_array", "cin", "lg", "cascode", "--sizing", str(sizing), "--out", str(out)]) == 0
    assert region(read_gds("q1_array", out), "TRANS").count() == 4
    assert len(units(read_gds("cin", out))) == 10
    layout, top = extract.read_cell("lg", out / "lg.gds")
    (coil,) = extract.spiral_cells(layout)
    shape = extract.measure(coil)
    print("lg drawn from the changed sizing:", shape)
    assert shape["turns"] == 3 and shape["inner"] == pytest.approx(200.0)
    whole = read_gds("cascode", out)
    assert region(whole, "TRANS").count() == 4 + SIZING["devices"]["q2"] + SIZING["devices"]["qd"]
    assert len(units(whole)) == sum(SIZING[name]["units"] for name in ("c_ex", "c_shunt", "c_out", "c_dec", "c_zero")) + 10


@pytest.mark.parametrize("devices", [3, 5])
def test_qd_follows_a_changed_sizing(tmp_path, devices):
    sizing = changed_sizing(tmp_path, lambda text: set_value(text, "devices", "qd", devices))
    out = tmp_path / "gds"
    assert cells.main(["qd_array", "cascode", "--sizing", str(sizing), "--out", str(out)]) == 0
    drawn = region(read_gds("qd_array", out), "TRANS").count()
    whole = region(read_gds("cascode", out), "TRANS").count()
    print(f"qd = {devices}: {drawn} devices in qd_array, {whole} in cascode")
    assert drawn == devices
    assert whole == SIZING["devices"]["q1"] + SIZING["devices"]["q2"] + devices

    assert leaves.main(["qd_array", "--sizing", str(sizing), "--out", str(tmp_path)]) == 0
    circuit = read_subcircuits(tmp_path / "qd_array.spice")["qd_array"]
    assert len(circuit["instances"]) == devices


def most_drop_devices():
    """The most QD devices that fit between the VCC lead and L_d, from the drawn cascode.

    QD's right end stays where it is and each device more adds one pitch on the left."""
    cell = read_gds("cascode")
    layout = cell.layout()
    qd = next(instance.dbbox() for instance in cell.each_inst() if instance.cell.name == "qd_array")
    label = next(shape.text for shape in cell.shapes(tech.layer(layout, "TopMetal2.text")).each()
                 if shape.is_text() and shape.text_string == "VCC")
    point = db.DPoint(label.x * layout.dbu, label.y * layout.dbu)
    lead = next(polygon.bbox() for polygon in region(cell, "TopMetal2").each()
                if polygon.bbox().to_dtype(layout.dbu).contains(point)).to_dtype(layout.dbu)
    pitch = hbt.device_pitch(SIZING["devices"]["nx"])
    single = qd.width() - (SIZING["devices"]["qd"] - 1) * pitch
    room = qd.right - lead.right - cascode.DROP_CLEARANCE
    most = int((room - single) // pitch) + 1
    print(f"QD spans {qd.left:.2f} to {qd.right:.2f} um, the VCC lead ends at {lead.right:.2f} um: {most} devices fit")
    return most


@pytest.mark.parametrize("more, fits", [(0, True), (1, False)])
def test_qd_fits_its_place_up_to_its_limit(tmp_path, capsys, more, fits):
    devices = most_drop_devices() + more
    sizing = changed_sizing(tmp_path, lambda text: set_value(text, "devices", "qd", devices))
    if fits:
        assert cells.main(["cascode", "--sizing", str(sizing), "--out", str(tmp_path)]) == 0
        assert region(read_gds("cascode", tmp_path), "TRANS").count() == (
            SIZING["devices"]["q1"] + SIZING["devices"]["q2"] + devices)
        return
    with pytest.raises(SystemExit):
        cells.main(["cascode", "--sizing", str(sizing), "--out", str(tmp_path)])
    message = capsys.readouterr().err
    print(f"qd = {devices}: {message}")
    assert "do not fit between the VCC lead and L_d" in message
    assert not (tmp_path / "cascode.gds").exists()


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^qd = .*\n", "", text, count=1, flags=re.MULTILINE), "no qd under [devices]"),
    (lambda text: set_value(text, "devices", "qd", "\"four\""), "whole number of devices"),
    (lambda text: set_value(text, "devices", "qd", 0), "whole number of devices"),
])
def test_missing_or_garbled_qd_is_refused(tmp_path, capsys, edit, message):
    sizing = changed_sizing(tmp_path, edit)
    with pytest.raises(SystemExit):
        cells.main(["qd_array", "--sizing", str(sizing), "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert message in error
    assert not (tmp_path / "qd_array.gds").exists()


def label_nets(cell):
    """The net under each label of a cell's own, by label text."""
    netlist, regions, _ = extract.wiring(cell.layout(), cell)
    nets = {}
    for label in extract.top_labels(cell.layout(), cell):
        net = netlist.probe_net(regions[label.metal], label.point)
        nets[label.text] = net.cluster_id if net is not None else None
    return nets


@pytest.mark.parametrize("longer", [1.0, 2.0, 12.5])
def test_long_r_b_keeps_vb1_off_b1(tmp_path, longer):
    # R_b a little and a lot longer than sized: VB1 must stay off B1 either way
    length = round(SIZING["r_b"]["l"] + longer * 1e-6, 9)
    sizing = changed_sizing(tmp_path, lambda text: set_value(text, "r_b", "l", length))
    out = tmp_path / "gds"
    assert cells.main(["cascode", "--sizing", str(sizing), "--out", str(out)]) == 0
    nets = label_nets(read_gds("cascode", out))
    print(f"R_b of {length * 1e6:.2f} um: nets of the labels {nets}")
    # L_g's metal joins G and B1, and R_b's body is no metal, so VB1 must be a net of its own
    assert nets["VB1"] is not None and nets["VB1"] not in (nets["B1"], nets["G"])


def test_cut_le_is_drawn_as_a_short(tmp_path):
    sizing = changed_sizing(tmp_path, lambda text: set_value(text, "l_e", "nr_r", 0))
    out = tmp_path / "gds"
    assert cells.main(["le", "cascode", "--sizing", str(sizing), "--out", str(out)]) == 0
    le = read_gds("le", out)
    assert region(le, "TopMetal2").count() == 1
    assert not extract.spiral_cells(le.layout())
    assert len(extract.spiral_cells(read_gds("cascode", out).layout())) == 2


def test_garbled_sizing_is_refused(tmp_path, capsys):
    sizing = changed_sizing(tmp_path, lambda text: text.replace("[c_in]", "[c_in"))
    with pytest.raises(SystemExit):
        cells.main(["cin", "--sizing", str(sizing), "--out", str(tmp_path)])
    assert "is not a sizing file" in capsys.readouterr().err


def test_missing_sizing_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit):
        cells.main(["cin", "--sizing", str(tmp_path / "none.toml"), "--out", str(tmp_path)])
    assert "no sizing file" in capsys.readouterr().err


def test_unknown_cell_is_refused(capsys):
    with pytest.raises(SystemExit):
        cells.main(["nocell", "--out", "unused"])
    assert "unknown cell nocell" in capsys.readouterr().err


def test_leaf_netlists_refuse_a_garbled_sizing(tmp_path, capsys):
    sizing = changed_sizing(tmp_path, lambda text: set_value(text, "c_in", "units", "\"many\""))
    with pytest.raises(SystemExit):
        leaves.main(["cin", "--sizing", str(sizing), "--out", str(tmp_path)])
    assert "is not a sizing file" in capsys.readouterr().err


def test_leaf_netlist_of_a_cut_spiral_is_dropped(tmp_path):
    sizing = changed_sizing(tmp_path, lambda text: set_value(text, "l_e", "nr_r", 0))
    stale = tmp_path / "le.spice"
    shutil.copy(ROOT / "build" / "netlist" / "le.spice", stale)
    assert leaves.main(["le", "lg", "--sizing", str(sizing), "--out", str(tmp_path)]) == 0
    assert not stale.exists()
    assert (tmp_path / "lg.spice").is_file()


def test_floorplan_of_the_plan():
    cell = read_gds("cascode")
    layout = cell.layout()
    markers = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in
                      db.Region(cell.begin_shapes_rec(layout.layer(27, 0))).merged().each()), key=lambda box: box.left)
    trans = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region(cell, "TRANS").each()),
                   key=lambda box: box.bottom)
    assert len(markers) == 3
    lg, le, ld = markers
    rows = sorted({box.bottom for box in trans})
    assert len(rows) == 3
    q1, q2, qd = ([box for box in trans if box.bottom == row] for row in rows)
    assert [len(q1), len(q2), len(qd)] == [SIZING["devices"][key] for key in ("q1", "q2", "qd")]
    q1_span = (min(box.left for box in q1), max(box.right for box in q1))
    qd_span = (min(box.left for box in qd), max(box.right for box in qd))
    print(f"L_g {lg}, L_e {le}, L_d {ld}, Q1 from {q1_span[0]:.1f} to {q1_span[1]:.1f} um, "
          f"QD from {qd_span[0]:.1f} to {qd_span[1]:.1f} um")

    # L_e directly under Q1, Q2 over Q1, L_g and L_d on either side
    assert le.left < q1_span[0] and q1_span[1] < le.right and le.top < min(box.bottom for box in q1)
    assert min(box.bottom for box in q2) > max(box.top for box in q1)
    assert lg.right < q1_span[0] and ld.left > q1_span[1]
    assert lg.right < le.left and ld.left > le.right

    # QD over Q2 and right of it, just left of L_d, under R_cc
    rcc = next(instance.dbbox() for instance in cell.each_inst() if instance.cell.name == "rcc")
    assert min(box.bottom for box in qd) > max(box.top for box in q2)
    assert qd_span[0] > max(box.right for box in q2) and ld.left - qd_span[1] < 10.0
    assert max(box.top for box in qd) < rcc.bottom and rcc.right > qd_span[0] and rcc.left < qd_span[1]

    # ports on the top metal
    texts = {shape.text_string for shape in cell.shapes(tech.layer(layout, "TopMetal2.text")).each() if shape.is_text()}
    assert {"RFIN", "RFOUT", "VCC", "VB1", "VB2", "GND"} <= texts
