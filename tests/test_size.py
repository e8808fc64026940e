# howtune size cascode

import os
import pathlib
import re
import shutil

import pytest

from howtune import cascode, cli, schematic, size

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "lna.toml"
SIZING = ROOT / "spec" / "cascode_sizing.toml"
COMMAND = "howtune size cascode --band 1.71e9,1.98e9 --spec spec/lna.toml"


@pytest.fixture(scope="module")
def remade(tmp_path_factory):
    out = tmp_path_factory.mktemp("size")
    lines = []
    sizer, sizing, figures = size.run(SPEC, (1.71e9, 1.98e9), sizing_path=out / "cascode_sizing.toml",
                                      schematic_folder=out, netlist_folder=out, command=COMMAND, report=lines.append)
    print("\n".join(lines))
    return out, sizer, sizing, figures, lines


def values(text):
    """Numbers of a sizing file by key, in order, without its header."""
    found = []
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (.+)$", line)
        if match:
            found.append((match.group(1), re.findall(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?", match.group(2))))
    return found


def test_committed_sizing_is_remade(remade):
    out, *_ = remade
    committed = values(SIZING.read_text())
    fresh = values((out / "cascode_sizing.toml").read_text())
    assert [key for key, _ in committed] == [key for key, _ in fresh]
    for (key, first), (_, second) in zip(committed, fresh):
        assert len(first) == len(second), key
        for a, b in zip(first, second):
            assert float(a) == pytest.approx(float(b), rel=1e-4, abs=1e-9), key


def test_committed_schematic_is_remade(remade):
    out, *_ = remade
    assert (out / "cascode.sch").read_text() == (ROOT / "xschem" / "cascode.sch").read_text()
    assert (out / "cascode.sym").read_text() == (ROOT / "xschem" / "cascode.sym").read_text()


def test_netlist_is_what_make_writes(remade):
    out, *_ = remade
    made = ROOT / "build" / "netlist" / "cascode.spice"
    assert made.is_file(), "build the netlists first: make netlists"
    assert (out / "cascode.spice").read_text().splitlines()[1:] == made.read_text().splitlines()[1:]


def test_search_keeps_to_its_count(remade):
    _, sizer, *_ = remade
    assert sizer.evaluations <= sizer.spec.search["evaluations"]


def test_report_names_every_row_and_corner(remade):
    *_, lines = remade
    table = [line for line in lines if re.match(r"^(s21|nf|s11|iip3) ", line)]
    assert len(table) == 4
    for line in table:
        assert len(re.findall(r"-?\d+\.\d\d d", line)) == 3, line


def test_prediction_clears_every_row(remade):
    _, sizer, _, figures, _ = remade
    for corner, found in figures.items():
        for name, row in sizer.spec.rows.items():
            clearance = row.slack(found[name]) + row.margin
            print(f"{name} at {corner}: {found[name]:.2f}, {clearance:+.2f} inside the row")
            assert clearance > 0, f"{name} at {corner}"


def quick_spec(tmp_path, **changes):
    """A copy of the sizing inputs with a short search, in a project folder of its own."""
    project = tmp_path / "project"
    (project / "spec").mkdir(parents=True)
    (project / "signoff").mkdir()
    (project / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "lna.limits.toml", project / "signoff")
    shutil.copy(ROOT / "tests" / "cases" / "npn13G2_char.csv", project / "tests" / "cases")
    text = SPEC.read_text().replace("evaluations = 400", "evaluations = 8")
    for key, value in changes.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.MULTILINE)
        assert count == 1, key
    path = project / "spec" / "lna.toml"
    path.write_text(text)
    return path


def test_a_short_search_writes_every_file(tmp_path):
    out = tmp_path / "out"
    assert cli.main(["size", "cascode", "--spec", str(quick_spec(tmp_path)), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["bias.sch", "bias.spice", "bias.sym", "cascode.sch",
                                                          "cascode.spice", "cascode.sym", "cascode_sizing.toml"]


def test_a_spiral_under_its_least_q_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["size", "cascode", "--spec", str(quick_spec(tmp_path, q_min_lg=20.0)), "--out", str(out)]) == 2
    assert "under the least of 20" in capsys.readouterr().err
    assert not out.exists() or not list(out.iterdir())


def test_a_failed_netlist_takes_back_what_was_written(tmp_path, monkeypatch):
    out = tmp_path / "out"
    out.mkdir()
    (out / "cascode.sch").write_text("earlier schematic\n")
    monkeypatch.setenv("PATH", os.pathsep.join(folder for folder in os.environ["PATH"].split(os.pathsep)
                                               if not (pathlib.Path(folder) / "xschem").exists()))
    with pytest.raises(schematic.SchematicError, match="xschem is not on PATH"):
        size.run(quick_spec(tmp_path), None, sizing_path=out / "cascode_sizing.toml", schematic_folder=out,
                 netlist_folder=out, report=lambda line: None)
    assert sorted(path.name for path in out.iterdir()) == ["cascode.sch"]
    assert (out / "cascode.sch").read_text() == "earlier schematic\n"


def test_read_sizing_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace("[l_g]", "[l_g"))
    with pytest.raises(cascode.CascodeError, match="not a sizing file"):
        size.read_sizing(path)
    with pytest.raises(cascode.CascodeError, match="no sizing file"):
        size.read_sizing(tmp_path / "none.toml")


def test_band_figures_are_the_worst_of_the_band(remade):
    _, sizer, _, figures, _ = remade
    for corner, found in figures.items():
        assert found["s21"] == min(found["s21_band"]) < max(found["s21_band"])
        assert found["s11"] == max(found["s11_band"]) > min(found["s11_band"])
        assert found["nf"] == max(found["nf_band"]) > min(found["nf_band"])
        assert found["iip3"] == min(found["iip3_pairs"]) < max(found["iip3_pairs"])


def test_command_names_the_spec_from_the_project(tmp_path, monkeypatch):
    commands = []
    monkeypatch.setattr(cli.sizing, "run", lambda *arguments, **options: commands.append(options["command"]))
    assert cli.main(["size", "cascode", "--spec", str(SPEC), "--out", str(tmp_path)]) == 0
    assert commands == ["howtune size cascode --spec spec/lna.toml"]


def test_a_spec_reads_the_limits_of_its_own_project(tmp_path):
    path = quick_spec(tmp_path)
    limits = path.parent.parent / "signoff" / "lna.limits.toml"
    text = limits.read_text()
    limits.write_text(text.replace('name = "s21"\nfigure = "sp.s21_min_db"\nmin = 14', 'name = "s21"\nfigure = "sp.s21_min_db"\nmin = 40', 1))
    assert limits.read_text() != text
    lines = []
    out = tmp_path / "out"
    size.run(path, None, sizing_path=out / "cascode_sizing.toml", schematic_folder=out, netlist_folder=out,
             report=lines.append)
    row = next(line for line in lines if line.startswith("s21 "))
    print(row)
    assert ">= 40" in row
