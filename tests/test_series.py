# Wire resistance in series with Q1

import re
import tomllib

import pytest

import lna_core_first_cut
from conftest import ROOT
from howtune import ngspice
from layout import extract, series

CASES = ROOT / "tests" / "cases"
HAND = CASES / "series_hand.spice"
CHARACTERISATION = CASES / "npn13G2_char.csv"
SIZING = ROOT / "spec" / "cascode_sizing.toml"
SPEC = ROOT / "spec" / "lna.toml"


def figures_of(path):
    rows, count = series.figures(series.read_circuit(path))
    return {figure: ohms for figure, _, _, ohms, _ in rows}, count


def test_hand_network_gives_the_hand_figures():
    found, count = figures_of(HAND)
    print(found)
    assert count == 2
    assert found == pytest.approx({
        "Q1 emitters, tied": 1.25, "Q1 bases, tied": 2.5, "L_g far end": 0.25,
        "Xqa emitter": 1.5, "Xqa base": 3.0, "Xqb emitter": 3.5, "Xqb base": 7.0,
    })


def test_devices_keep_their_figures_in_either_order(tmp_path):
    lines = HAND.read_text().splitlines()
    where = {line.split()[0]: index for index, line in enumerate(lines) if line.split()}
    for first, second in (("Xqa", "Xqb"), ("R1", "R2"), ("R4", "R5")):
        lines[where[first]], lines[where[second]] = lines[where[second]], lines[where[first]]
    path = tmp_path / "hand.spice"
    path.write_text("\n".join(lines) + "\n")
    assert path.read_text() != HAND.read_text()
    assert figures_of(path) == figures_of(HAND)


def test_q1_are_found_by_their_nets_not_their_names(tmp_path):
    path = tmp_path / "hand.spice"
    path.write_text(HAND.read_text().replace("XQ2 C2 VB2", "XQ1_9 C2 VB2"))
    found, count = figures_of(path)
    assert count == 2 and "XQ1_9 emitter" not in found


def test_cell_without_q1_is_refused(tmp_path):
    path = tmp_path / "hand.spice"
    path.write_text(HAND.read_text().replace("MID__qa_C", "C2__qa_C").replace("MID__qb_C", "C2__qb_C"))
    with pytest.raises(series.SeriesError, match="no npn13g2 has its collector on mid and its base on b1"):
        series.figures(series.read_circuit(path))


def test_two_inductors_on_the_emitter_net_are_refused(tmp_path):
    path = tmp_path / "hand.spice"
    path.write_text(HAND.read_text().replace("XC1 RFIN", "XLX E1 GND GND inductor w=3u s=2.1u d=30u nr_r=1\nXC1 RFIN"))
    with pytest.raises(series.SeriesError, match="2 inductors on net e1"):
        series.figures(series.read_circuit(path))


def test_open_wire_is_refused(tmp_path):
    path = tmp_path / "hand.spice"
    path.write_text(HAND.read_text().replace("R3 E1 E1__le_LA 0.5\n", ""))
    with pytest.raises(series.SeriesError, match="no wire joins"):
        series.figures(series.read_circuit(path))


@pytest.mark.parametrize("text, words", [
    (None, "no netlist at"),
    ("* nothing\n", "holds no .subckt"),
    (".subckt hand A\nR1 A B 1\n.ends\n", "could not be read"),
    ("* hand\n.subckt hand A\nR1 A B fast\n.ends\n", "garbled value 'fast'"),
    ("* hand\n.subckt hand A\nR1 A B -2\n.ends\n", "value of -2"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, capsys, text, words):
    path = tmp_path / "hand.spice"
    if text is not None:
        path.write_text(text)
    assert series.main([str(path), "--csv", str(tmp_path / "out.csv")]) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


@pytest.mark.parametrize("name, text, words", [
    ("sizing", "[devices]\nq1 = 5\n", "no positive [devices] current"),
    ("sizing", "[devices\ncurrent = 1", "is garbled"),
    ("spec", "[operating_point]\nvce_q1 = 'high'\n", "no positive [operating_point] vce_q1"),
    ("char", "corner,nx\ntyp,10\n", "does not start with the columns"),
])
def test_garbled_device_inputs_fail(tmp_path, capsys, name, text, words):
    files = {"sizing": SIZING, "spec": SPEC, "char": CHARACTERISATION}
    files[name] = tmp_path / f"{name}.txt"
    files[name].write_text(text)
    status = series.main([str(HAND), "--csv", str(tmp_path / "out.csv"), *(f"--{key}={value}" for key, value in files.items())])
    assert status == 1
    assert words in capsys.readouterr().err


def test_missing_characterisation_fails(tmp_path, capsys):
    assert series.main([str(HAND), "--char", str(tmp_path / "none.csv"), "--csv", str(tmp_path / "out.csv")]) == 1
    assert "no characterisation table" in capsys.readouterr().err


@pytest.mark.parametrize("vce, row", [(0.99, 0.8), (1.01, 1.2)])
def test_device_figures_take_the_nearest_vce_row(tmp_path, vce, row):
    spec = tmp_path / "spec.toml"
    spec.write_text(f"[operating_point]\nvce_q1 = {vce}\n")
    device = series.device_figures(CHARACTERISATION, SIZING, spec)
    print(device)
    assert device["vce"] == row
    sizing = tomllib.loads(SIZING.read_text())["devices"]
    assert device["current"] == pytest.approx(sizing["current"] / sizing["q1"])

    # between the rows that bracket 0.78 mA at typ, Nx = 10
    rows = [line.split(",") for line in CHARACTERISATION.read_text().splitlines() if line.startswith(f"typ,27,10,{row:g},")]
    below = max((row for row in rows if float(row[4]) <= device["current"]), key=lambda row: float(row[4]))
    above = min((row for row in rows if float(row[4]) >= device["current"]), key=lambda row: float(row[4]))
    assert sorted([float(below[14]), float(above[14])])[0] <= device["rb"] <= sorted([float(below[14]), float(above[14])])[1]
    assert sorted([float(below[15]), float(above[15])])[0] <= device["re"] <= sorted([float(below[15]), float(above[15])])[1]


def test_command_prints_and_writes_the_table(tmp_path, capsys):
    table = tmp_path / "series.csv"
    assert series.main([str(HAND), "--csv", str(table)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "2 Q1 devices" in out and "the tied figures divide by 2" in out
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# Generated by layout/series.py")
    assert lines[1] == "figure,from,to,wire_ohm,device_ohm,share"
    assert lines[2].startswith('"Q1 emitters, tied",Q1 E,XLE (E1__le_LA),1.25,')
    assert len(lines) == 2 + 7


# the tied emitters of the first cut of lna_core, again by ngspice
@pytest.fixture(scope="module")
def core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    gds = lna_core_first_cut.write(folder)
    print(f"drew {gds}")
    text = extract.extract("lna_core", gds, CASES / "lna_core_first_cut.spice", folder / "work", resistance=True)
    path = folder / "lna_core.spice"
    path.write_text(text)
    return path


def test_tied_emitters_agree_with_ngspice(core, tmp_path):
    rows, count = series.figures(series.read_circuit(core))
    tied = next(ohms for figure, _, _, ohms, _ in rows if figure == "Q1 emitters, tied")
    circuit = series.read_circuit(core)
    emitters = sorted({nodes[2] for nodes in circuit.hbts.values() if nodes[0].startswith("MID__")})
    assert count == 3 and len(emitters) == 3

    # 1 A into the tied emitters, out at the label
    deck = ["* tied Q1 emitters of lna_core against E1"]
    deck += [f"R{index} {a} {b} {ohms:.9g}" for index, (a, b, ohms) in enumerate(circuit.resistors)]
    deck += [f"VTIE{index} tied {node} 0" for index, node in enumerate(emitters)]
    deck += ["VOUT E1 0 0", "IIN 0 tied 1", ".control", "op", "print v(tied)", ".endc", ".end", ""]
    output = ngspice.run("\n".join(deck), tmp_path, "tied.sp")
    simulated = float(re.search(r"^v\(tied\) = (\S+)", output, re.MULTILINE).group(1))
    print(f"nodal analysis {tied:.6g} ohm, ngspice {simulated:.6g} ohm")
    assert simulated == pytest.approx(tied, rel=1e-6)
