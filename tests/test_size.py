# howtune size cascode

import os
import pathlib
import re
import shutil
import tomllib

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
    text, count = re.subn(r"^evaluations = \d+$", "evaluations = 8", SPEC.read_text(), flags=re.MULTILINE)
    assert count == 1
    for key, value in changes.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.MULTILINE)
        assert count == 1, key
    path = project / "spec" / "lna.toml"
    path.write_text(text)
    return path


def test_a_short_search_writes_every_file_and_says_that_it_misses(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["size", "cascode", "--spec", str(quick_spec(tmp_path)), "--out", str(out)]) == 1
    assert sorted(path.name for path in out.iterdir()) == ["bias.sch", "bias.spice", "bias.sym", "cascode.sch",
                                                          "cascode.spice", "cascode.sym", "cascode_sizing.toml"]
    captured = capsys.readouterr()
    assert f"written to {out / 'cascode_sizing.toml'}, misses" in captured.err
    assert re.search(r"^misses \w+ at \w+: -?\d+\.\d+ (mA|dB|dBm|V) against [<>]= ", captured.out, re.MULTILINE)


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
                 netlist_folder=out, report=lambda line: None, write_on_miss=True)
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
    with pytest.raises(size.RowMissed, match="s21 at"):
        size.run(path, None, sizing_path=out / "cascode_sizing.toml", schematic_folder=out, netlist_folder=out,
                 report=lines.append)
    row = next(line for line in lines if line.startswith("s21 "))
    print(row)
    assert ">= 40" in row
    assert not out.exists()


# A row tightened in a copy of the limits, with the search held to the committed design so that the
# figures are known: just past its figure the command names the row and writes nothing of the project's

@pytest.fixture
def committed_search(monkeypatch):
    sizing, _ = size.read_sizing(SIZING)

    def search(sizer):
        figures = sizer.figures(sizing)
        return sizer.score(figures)[0], sizing, figures
    monkeypatch.setattr(size.Sizer, "search", search)
    sizer = size.Sizer(size.specs.read(SPEC), size.char.read_table(ROOT / "tests" / "cases" / "npn13G2_char.csv"),
                       report=lambda line: None)
    return sizer.figures(sizing)


def tightened(tmp_path, value):
    path = quick_spec(tmp_path)
    limits = path.parent.parent / "signoff" / "lna.limits.toml"
    text = limits.read_text()
    changed = re.sub(r'(name = "icc_mc_ends"\nfigure = "dc.icc_ma"\nmax = )6', rf"\g<1>{value:.4f}", text)
    assert changed != text
    limits.write_text(changed)
    return path


def project_files():
    paths = [SIZING, *sorted((ROOT / "xschem").glob("*.s[cy][hm]")), *sorted((ROOT / "build" / "netlist").glob("*.spice"))]
    return {path: path.read_bytes() for path in paths}


def test_a_supply_row_just_past_the_design_exits_1_and_writes_nothing(tmp_path, committed_search, capsys):
    reached = committed_search["fast_cold"]["icc_mc_ends"] * 1e3
    before = project_files()
    assert cli.main(["size", "cascode", "--spec", str(tightened(tmp_path, reached - 0.002))]) == 1
    captured = capsys.readouterr()
    print(captured.out[-2000:], captured.err)
    assert re.search(rf"^misses icc_mc_ends at fast_cold: {reached:.3f} mA against <= {reached - 0.002:.4f} mA, "
                     r"0\.00[12] mA past the limit", captured.out, re.MULTILINE)
    assert "icc_mc_ends at fast_cold); nothing was written" in captured.err
    assert project_files() == before


def test_a_supply_row_just_inside_the_design_exits_0(tmp_path, committed_search, capsys):
    reached = committed_search["fast_cold"]["icc_mc_ends"] * 1e3
    out = tmp_path / "out"
    assert cli.main(["size", "cascode", "--spec", str(tightened(tmp_path, reached + 0.002)), "--out", str(out)]) == 0
    captured = capsys.readouterr()
    assert "misses" not in captured.out
    assert re.search(r"^meets icc_mc_ends at fast_cold only inside its margin: ", captured.out, re.MULTILINE)
    assert (out / "cascode_sizing.toml").is_file()


# The score: a row past its limit ranks below every row that only misses its margin

@pytest.fixture(scope="module")
def scored():
    sizing, _ = size.read_sizing(SIZING)
    sizer = size.Sizer(size.specs.read(SPEC), size.char.read_table(ROOT / "tests" / "cases" / "npn13G2_char.csv"),
                       report=lambda line: None)
    return sizer, sizer.figures(sizing)


def changed(figures, corner, row, value):
    copy = {name: dict(values) for name, values in figures.items()}
    copy[corner][row] = value
    return copy


@pytest.mark.parametrize("least, nf, worst", [
    # vce_least 0.001 V past its limit of 0.15 V, which has no margin, against NF 0.35 dB inside its margin
    (0.149, 2.45, "vce_least"),
    # the reverse: vce_least just meets its limit, and NF is 0.01 dB past its own
    (0.151, 2.51, "nf"),
])
def test_a_row_past_its_limit_ranks_below_one_inside_its_margin(scored, least, nf, worst):
    sizer, figures = scored
    figures = changed(changed(figures, "fast_cold", "vce_least", least), "slow_hot", "nf", nf)
    slack, name, _ = sizer.score(figures)
    assert name == worst
    # the floor is vce_wake's margin in its tolerances, 0.1 V / 0.05 V = 2
    assert slack < -2.0 if name == "vce_least" else slack == pytest.approx((2.1 - 2.51) / 0.5 - 2.0)


def test_a_row_inside_its_margin_keeps_its_plain_slack(scored):
    sizer, figures = scored
    # NF 0.38 dB inside its margin of 0.4 dB, below the committed design's least slack of -0.605 at nf_low
    figures = changed(changed(figures, "fast_cold", "vce_least", 0.30), "slow_hot", "nf", 2.48)
    slack, name, corner = sizer.score(figures)
    assert (name, corner) == ("nf", "slow_hot")
    assert slack == pytest.approx((2.1 - 2.48) / 0.5)


def test_two_tone_crest_and_least_lie_either_side_of_the_dc_point():
    committed = tomllib.loads((ROOT / "spec" / "cascode_sizing.toml").read_text())["vce"]
    for corner, table in committed.items():
        for end, vce2, swing, least, crest in zip(table["ends"], table["vce2"], table["swing"], table["least"],
                                                  table["crest"]):
            print(f"{end:<26} V_CE2 {vce2:.3f} V, two tones from {least:.3f} to {crest:.3f} V, one tone's swing "
                  f"{swing:.3f} V")
            assert crest - vce2 == pytest.approx(vce2 - least, abs=1e-5), end
            assert crest - vce2 >= 2 * swing - 1e-5, end
