# Spiral cells, their own extraction and the geometry check

import csv
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from howtune import inductor
from layout import cells, extract, spiral, spiral_check, tech

SPIRAL_CELLS = ["lg", "le", "ld"]
DECK_TABLE = ROOT / "tests" / "cases" / "inductor2_deck.csv"
PATCHES = sorted((ROOT / "tests" / "cases").glob("spiral_*.patch"))
SPIRALS = cells.sized_spirals()


def read_deck_table():
    lines = [line for line in DECK_TABLE.read_text().splitlines() if not line.startswith("#")]
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]


def built(folder, name):
    path = ROOT / "build" / folder / f"{name}.spice" if folder != "gds" else ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make pex"
    return path


# the kit deck's conventions, from its readings of seven PCells
def test_deck_reports_the_drawn_inner_diameter():
    rows = read_deck_table()
    assert len(rows) >= 3
    for row in rows:
        turns = int(row["turns"])
        rule = row["drawn_outer"] - 2 * (turns - 1) * row["deck_s"] - 2 * turns * row["deck_w"]
        print(f"w={row['w']} s={row['s']} d={row['d']} turns={turns}: drawn {row['drawn_d']}, deck {row['deck_d']}, "
              f"rule {rule:.3f}")
        assert row["deck_nr_r"] == turns and row["deck_w"] == row["w"]
        assert row["deck_s"] == pytest.approx(row["s"], rel=0.005)
        assert row["deck_d"] == pytest.approx(rule, abs=0.002)
        step = 2 * (turns - 1) * (row["s"] + extract.PCELL_STEP - row["deck_s"])
        assert row["deck_d"] == pytest.approx(row["drawn_d"] + step, abs=0.002)
        assert row["deck_d"] == pytest.approx(row["drawn_d"], rel=1e-3)


def test_pcell_enlarges_a_small_diameter():
    clamped = [row for row in read_deck_table() if row["d"] < row["drawn_d"]]
    assert len(clamped) == 1
    row = clamped[0]
    least = inductor.minimum_diameter(row["w"] * 1e-6, row["s"] * 1e-6, int(row["turns"])) * 1e6
    assert (row["d"], row["drawn_d"], row["deck_d"]) == (60.0, 84.76, 84.812)
    assert least == pytest.approx(row["drawn_d"])


def test_model_rebuilds_the_outer_width():
    for row in read_deck_table():
        coil = inductor.from_deck(row["deck_w"] * 1e-6, row["deck_s"] * 1e-6, row["deck_d"] * 1e-6, int(row["deck_nr_r"]))
        assert coil.outer_diameter * 1e6 == pytest.approx(row["drawn_outer"], rel=1e-4)


def test_measurement_reads_the_table_geometries(layout):
    spiral.load_library()
    for row in read_deck_table():
        turns = int(row["turns"])
        coil = layout.create_cell(spiral.PCELL, spiral.LIBRARY,
                                  {"w": spiral.um(row["w"]), "s": spiral.um(row["s"]), "d": spiral.um(row["d"]), "nr_r": turns})
        shape = extract.measure(coil)
        assert (shape["width"], shape["turns"]) == (row["w"], turns)
        assert shape["inner"] == pytest.approx(row["drawn_d"], abs=1e-3)
        assert shape["outer"] == pytest.approx(row["drawn_outer"], abs=1e-3)
        assert shape["diameter"] == pytest.approx(row["deck_d"], rel=1e-3)


# drawing
@pytest.mark.parametrize("width, space, diameter, turns, words", [
    (5.0, 2.1, 60.0, 3, "under the PCell's least"),
    (1.9, 2.1, 100.0, 2, "width 1.900 um is under"),
    (12.5, 2.1, 255.005, 3, "off the PCell's 10 nm grid"),
    (12.5, 2.1, 257.0, 3, "would break GFil.i"),
    (5.0, 2.1, 100.0, 0, "whole number"),
])
def test_geometry_outside_the_pcell_is_refused(layout, width, space, diameter, turns, words):
    with pytest.raises(inductor.SpiralError, match=words):
        spiral.inductor2(layout, width, space, diameter, turns)


def test_marker_just_under_the_rule_is_drawn(layout):
    coil = spiral.inductor2(layout, 12.5, 2.1, 256.5, 3)
    left, _, right, _ = coil.marker
    assert right - left == pytest.approx(399.96)


def test_largest_marker_under_the_rule_is_drawn(layout):
    coil = spiral.inductor2(layout, *SPIRALS["lg"])
    left, _, right, _ = coil.marker
    print(f"lg marker {right - left:.2f} um wide")
    assert right - left == pytest.approx(inductor.Spiral(*(value * 1e-6 for value in SPIRALS["lg"][:3]),
                                                         SPIRALS["lg"][3]).marker_width * 1e6)
    assert right - left < 400


@pytest.mark.parametrize("name", SPIRAL_CELLS)
def test_cell_holds_one_spiral_with_its_pins(name):
    layout = db.Layout()
    layout.read(str(built("gds", name)))
    spirals = extract.spiral_cells(layout)
    assert len(spirals) == 1
    pins = extract.pins(spirals[0])
    assert sorted(pins) == ["LA", "LB"]
    shape = extract.measure(spirals[0])
    width, space, diameter, turns = SPIRALS[name]
    assert (shape["width"], shape["space"], shape["inner"], shape["turns"]) == (width, space, diameter, turns)


# own extraction
@pytest.mark.parametrize("name", SPIRAL_CELLS)
def test_extraction_puts_the_inductor_back(name):
    lines = built("pex", name).read_text().splitlines()
    assert lines[0].startswith(f"* {name}: extracted by layout/extract.py")
    assert f".subckt {name} LA LB GND" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 1
    assert devices[0][1:5] == ["LA", "LB", "GND", "inductor"]
    (listed,) = spiral_check.listed_spirals(built("pex", name))
    width, space, diameter, turns = SPIRALS[name]
    assert listed["turns"] == turns
    assert (listed["width"], listed["space"]) == pytest.approx((width, space))
    assert listed["diameter"] == pytest.approx(diameter + 2 * (turns - 1) * extract.PCELL_STEP)


def test_extraction_refuses_a_missing_gds(tmp_path):
    with pytest.raises(extract.ExtractionError, match="no GDS for lg"):
        extract.extract("lg", tmp_path / "lg.gds", built("netlist", "lg"), tmp_path / "work")


def strip_layer(source, target, layer):
    layout = db.Layout()
    layout.read(str(source))
    index = layout.find_layer(*layer)
    for cell in layout.each_cell():
        cell.shapes(index).clear()
    layout.write(str(target))


@pytest.mark.parametrize("layer, words", [(spiral.PIN_LAYERS["TopMetal1"], "has pins none"),
                                          (spiral.MARKER_TEXT, "without LA or LB")])
def test_extraction_refuses_a_spiral_without_pins(tmp_path, layer, words):
    gds = tmp_path / "lg.gds"
    strip_layer(built("gds", "lg"), gds, layer)
    with pytest.raises(extract.ExtractionError, match=words):
        extract.extract("lg", gds, built("netlist", "lg"), tmp_path / "work")


def test_extraction_refuses_a_cell_without_spiral(tmp_path):
    with pytest.raises(extract.ExtractionError, match="holds no inductor2"):
        extract.extract("cex", built("gds", "cex"), built("netlist", "cex"), tmp_path / "work")


def test_extraction_command_writes_nothing_on_failure(tmp_path, capsys):
    status = extract.main(["lg", "--gds", str(tmp_path), "--schematic", str(ROOT / "build" / "netlist"), "--out", str(tmp_path)])
    assert status == 1
    assert "no GDS for lg" in capsys.readouterr().err
    assert not (tmp_path / "lg.spice").exists()


# The model's oxide capacitance stands for the spiral's metal, which Magic extracts as wiring when it
# sees the whole layout. This is the second calculation of that capacitance.
@pytest.mark.parametrize("name", SPIRAL_CELLS)
def test_model_oxide_capacitance_matches_magic(tmp_path, name):
    whole = extract.magic_capacitance(name, built("gds", name), tmp_path)
    (listed,) = spiral_check.listed_spirals(built("pex", name))
    coil = inductor.Spiral(listed["width"] * 1e-6, listed["space"] * 1e-6, listed["diameter"] * 1e-6, listed["turns"])
    wiring = sum(extract.spice_number(line.split()[3]) for line in built("pex", name).read_text().splitlines()
                 if line.startswith("C"))
    oxide = coil.elements()["cox"]
    print(f"{name}: Magic {whole * 1e15:.2f} fF on the whole layout; model oxide {oxide * 1e15:.2f} fF "
          f"and {wiring * 1e15:.3f} fF of wiring")
    assert oxide + wiring == pytest.approx(whole, rel=0.15)


# geometry check
def test_built_spirals_match_their_netlists(capsys):
    assert spiral_check.main([*SPIRAL_CELLS, "--gds", str(ROOT / "build" / "gds"), "--netlists",
                              str(ROOT / "build" / "netlist"), str(ROOT / "build" / "pex")]) == 0
    assert "spiral geometry: PASS" in capsys.readouterr().out


def test_signal_path_spirals_match_its_netlists(capsys):
    assert spiral_check.main(["cascode", "--gds", str(ROOT / "build" / "gds"), "--netlists",
                              str(ROOT / "build" / "netlist"), str(ROOT / "build" / "pex")]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "spiral geometry: PASS" in output


@pytest.fixture(scope="module")
def project_copy(tmp_path_factory):
    """The parts of the project that draw the cells, for patches to change."""
    copy = tmp_path_factory.mktemp("project")
    for folder in ("layout", "howtune", "spec"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_planted_mismatch_fails_the_check(tmp_path, project_copy, patch):
    copy = tmp_path / "copy"
    shutil.copytree(project_copy, copy)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    cell = patch.stem.split("_")[1]
    subprocess.run([sys.executable, "layout/cells.py", cell, "--out", str(copy / "gds")], cwd=copy, check=True,
                   capture_output=True)
    problems = spiral_check.check(cell, copy / "gds" / f"{cell}.gds", [built("netlist", cell)])
    print("\n".join(problems))
    assert problems and all("has no drawn spiral" in problem or "is in no instance" in problem for problem in problems)


def write_netlist(path, line):
    path.write_text(f".subckt lg LA LB GND\n{line}\n.ends\n")
    return path


@pytest.mark.parametrize("line, words", [
    ("XL1 LA LB GND inductor w=13u s=2.1u nr_r=3", "inductor without d"),
    ("XL1 LA LB GND inductor w=13u s=2.1u d=252u nr_r=2.5", "not a whole number"),
    ("XL1 LA LB GND inductor w=thirteen s=2.1u d=252u nr_r=3", "not a SPICE number"),
])
def test_garbled_netlist_fails(tmp_path, line, words):
    with pytest.raises(spiral_check.CheckError, match=words):
        spiral_check.listed_spirals(write_netlist(tmp_path / "lg.spice", line))


def test_missing_netlist_fails(tmp_path):
    problems = spiral_check.main(["lg", "--gds", str(ROOT / "build" / "gds"), "--netlists", str(tmp_path)])
    assert problems == 1


def test_netlist_without_spiral_fails(tmp_path):
    netlist = write_netlist(tmp_path / "lg.spice", "R1 LA LB 1k")
    problems = spiral_check.check("lg", built("gds", "lg"), [netlist])
    width, space, diameter, turns = SPIRALS["lg"]
    drawn = f"w={width:g} s={space:g} d={diameter + 2 * (turns - 1) * extract.PCELL_STEP:g} turns={turns}"
    assert problems == [f"{netlist}: drawn inductor2 ({drawn}) is in no instance"]


def pair(first, second):
    shape = {"name": "x", "space": 2.1, "turns": 3}
    return [dict(shape, width=first[0], diameter=first[1]), dict(shape, width=second[0], diameter=second[1])]


@pytest.mark.parametrize("order", [0, 1])
def test_pairing_takes_either_order(order):
    drawn = pair((13.0, 252.04), (10.0, 220.04))
    listed = pair((13.0, 252.0), (10.0, 220.0))
    if order:
        listed.reverse()
    assert spiral_check.compare(drawn, listed, "netlist") == []


@pytest.mark.parametrize("order", [0, 1])
def test_pairing_finds_a_swapped_value(order):
    drawn = pair((13.0, 252.04), (10.0, 220.04))
    listed = pair((13.0, 220.0), (10.0, 252.0))
    if order:
        listed.reverse()
    assert len(spiral_check.compare(drawn, listed, "netlist")) == 4


@pytest.mark.parametrize("key, factor, passes", [
    ("width", 1.0099, True), ("width", 1.0101, False), ("space", 0.9901, True), ("space", 0.9899, False),
    ("diameter", 1.0099, True), ("diameter", 1.0101, False),
])
def test_tolerance_edges(key, factor, passes):
    listed = {"name": "x", "width": 13.0, "space": 2.1, "diameter": 252.0, "turns": 3}
    drawn = dict(listed)
    drawn[key] = listed[key] * factor
    assert spiral_check.same(drawn, listed) is passes
    drawn = dict(listed, turns=4)
    assert not spiral_check.same(drawn, listed)


def test_missing_kit_library_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, "-c", "from layout import spiral; spiral.load_library()"],
        cwd=ROOT, env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path), "HOME": str(tmp_path)},
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "has no KLayout PCell library" in result.stderr


def test_missing_magic_setup_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(extract.ExtractionError, match="has no Magic set-up"):
        extract.extract("lg", built("gds", "lg"), built("netlist", "lg"), tmp_path / "work")


def test_two_spirals_in_one_cell_come_back_as_two_devices(tmp_path):
    layout = tech.new_layout()
    first = spiral.inductor2(layout, *SPIRALS["lg"])
    second = spiral.inductor2(layout, *SPIRALS["ld"])
    top = layout.create_cell("pair")
    top.insert(db.DCellInstArray(first.cell.cell_index(), db.DTrans()))
    shift = db.DVector(first.marker[2] - second.marker[0] + 10, 0)
    top.insert(db.DCellInstArray(second.cell.cell_index(), db.DTrans(shift)))

    # L_g's LB joins L_d's LA on TopMetal1 below both; the other ends are pins
    _, joined = first.pins["LB"]
    _, other = second.pins["LA"]
    other = cells.moved(other, shift.x, 0)
    drop = joined[1] - 20
    tech.box(top, "TopMetal1", joined[0], drop, joined[2], joined[3])
    tech.box(top, "TopMetal1", other[0], drop, other[2], other[3])
    tech.box(top, "TopMetal1", joined[0], drop, other[2], drop + 5)
    tech.label(top, "TopMetal1", "A", *cells.center(first.pins["LA"][1]))
    tech.label(top, "TopMetal1", "B", *cells.center(cells.moved(second.pins["LB"][1], shift.x, 0)))
    tech.label(top, "TopMetal1", "MID", joined[0] + 1, drop + 2)
    outline = cells.guard.substrate_ring(top, -200, -30, tech.snap(second.marker[2] + shift.x + 5), 300, width=1.0)
    tech.label(top, "Metal1", "GND", outline[0] + 0.5, 0)
    gds = tmp_path / "pair.gds"
    top.write(str(gds))
    assert [cell.name for cell in extract.spiral_cells(layout)] == ["inductor2", "inductor2$1"]

    schematic = tmp_path / "pair.spice"
    schematic.write_text(".subckt pair A B MID GND\n.ends\n")
    text = extract.extract("pair", gds, schematic, tmp_path / "work")
    print(text)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert sorted(words[1:5] for words in devices) == [["A", "MID", "GND", "inductor"], ["MID", "B", "GND", "inductor"]]
    widths = {words[1]: words[5] for words in devices}
    assert widths == {"A": f"w={SPIRALS['lg'][0]:g}u", "MID": f"w={SPIRALS['ld'][0]:g}u"}


def test_kit_library_keeps_its_preprocessed_modules_out_of_the_shared_temporary_folder(tmp_path):
    # side-by-side builds raced on the kit's fixed names in /tmp (a fault's build found no rfnmos_code)
    shared = tmp_path / "shared"
    shared.mkdir()
    script = ("import sys, tempfile\n"
              "opened = []\n"
              "sys.addaudithook(lambda event, args: opened.append(str(args[0])) if event == 'open' else None)\n"
              "from layout import spiral\n"
              "spiral.load_library()\n"
              "import os\n"
              f"print(sum(os.path.dirname(path) == {str(shared)!r} and path.endswith('_pre.py') for path in opened), "
              "sum(path.endswith('_pre.py') for path in opened), tempfile.gettempdir())\n")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, TMPDIR=str(shared)))
    assert done.returncode == 0, done.stderr
    in_shared, preprocessed, after = done.stdout.split()
    print(f"{preprocessed} preprocessed modules opened, {in_shared} of them in the shared folder itself; "
          f"temporary folder after: {after}")
    assert int(preprocessed) > 0
    assert int(in_shared) == 0
    assert after == str(shared)
