# Sizing inputs

import pathlib
import re
import shutil

import pytest

from howtune import cli, spec
from howtune.spec import Row, SpecError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "lna.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
TABLE = ROOT / "tests" / "cases" / "npn13G2_char.csv"
GARBLED = ROOT / "tests" / "cases" / "spec_garbled.toml"


def write_case(root, text=None, limits=None, copy_limits=True, copy_table=True):
    """A copy of the sizing inputs under root, with the limits file and table copied or left out."""
    path = root / "spec" / "lna.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(SPEC.read_text() if text is None else text)
    if copy_limits:
        (root / "signoff").mkdir(exist_ok=True)
        (root / "signoff" / "lna.limits.toml").write_text(LIMITS.read_text() if limits is None else limits)
    if copy_table:
        (root / "tests" / "cases").mkdir(parents=True, exist_ok=True)
        shutil.copy(TABLE, root / "tests" / "cases" / TABLE.name)
    return path


def replace(text, old, new):
    assert old in text, f"the case needs {old!r} in its source"
    return text.replace(old, new, 1)


def drop_table(text, name):
    """Text without the table's header and keys."""
    dropped, count = re.subn(rf"^\[{re.escape(name)}\]\n(?:[^\[\n].*\n|\n)*", "", text, flags=re.MULTILINE)
    assert count == 1, f"no [{name}] table to drop"
    return dropped


def drop_row(text, name):
    """Limits text without the [[spec]] entry of the row."""
    parts = text.split("[[spec]]\n")
    kept = [part for part in parts if not part.startswith(f'name = "{name}"\n')]
    assert len(kept) == len(parts) - 1, f"no row {name} to drop"
    return "[[spec]]\n".join(kept)


# Reading the inputs

def test_reads_rows_and_corners():
    inputs = spec.read(SPEC)
    rows = {name: (row.sense, row.limit) for name, row in inputs.rows.items()}
    print(f"rows: {rows}, supply limit {inputs.supply_limit * 1e3:g} mA")
    assert rows == {"s21": ("min", 14.0), "nf": ("max", 2.5), "s11": ("max", -10.0), "iip3": ("min", -10.0)}
    assert inputs.supply_limit == pytest.approx(6e-3)
    assert inputs.limits == LIMITS
    assert inputs.characterisation == TABLE
    assert inputs.band == (1.71e9, 1.98e9)

    # check the corners against the limits file and the spread
    corners = {name: (corner.temperature, corner.vcc, corner.device, corner.current)
               for name, corner in inputs.corners.items()}
    print(f"corners: {corners}")
    assert corners == {"tt": (27.0, 2.5, "typ", 1.0), "slow_hot": (85.0, 2.375, "slow", 1.041),
                       "fast_cold": (-40.0, 2.625, "fast", 0.876)}
    assert inputs.highest_current == 1.322
    assert inputs.corners["slow_hot"].capacitance == pytest.approx(1.1)
    assert inputs.corners["fast_cold"].resistance == pytest.approx(234 / 260)


def test_limits_come_from_the_limits_file(tmp_path):
    limits = replace(LIMITS.read_text(), 'name = "s21"\nfigure = "sp.s21_min_db"\nmin = 14',
                     'name = "s21"\nfigure = "sp.s21_min_db"\nmin = 16')
    limits = replace(limits, "vdd = 2.375\ntemp = 85", "vdd = 2.3\ntemp = 90")
    inputs = spec.read(write_case(tmp_path, limits=limits), root=tmp_path)
    print(f"edited limits: s21 >= {inputs.rows['s21'].limit:g}, slow_hot {inputs.corners['slow_hot'].temperature:g} C "
          f"{inputs.corners['slow_hot'].vcc:g} V")
    assert inputs.rows["s21"].limit == 16.0
    assert inputs.corners["slow_hot"].temperature == 90.0
    assert inputs.corners["slow_hot"].vcc == 2.3


def test_current_ceiling():
    inputs = spec.read(SPEC)
    hand = (6e-3 - 0.432e-3) / 1.322
    print(f"current ceiling {inputs.current_ceiling * 1e3:.4f} mA, hand {hand * 1e3:.4f} mA")
    assert inputs.current_ceiling == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("spread, greatest", [
    ("slow_hot = 1.5\nfast_cold = 0.8\nhighest = 1.4", 1.5),
    ("slow_hot = 0.8\nfast_cold = 1.5\nhighest = 1.4", 1.5),
    ("slow_hot = 1.2\nfast_cold = 0.8\nhighest = 1.4", 1.4),
    ("slow_hot = 0.8\nfast_cold = 1.2\nhighest = 1.4", 1.4),
])
def test_current_ceiling_takes_greatest_spread(tmp_path, spread, greatest):
    text = replace(SPEC.read_text(), "slow_hot = 1.041\nfast_cold = 0.876\nhighest = 1.322", spread)
    inputs = spec.read(write_case(tmp_path, text), root=tmp_path)
    hand = (6e-3 - 0.432e-3) / greatest
    print(f"current ceiling with {greatest} the greatest spread: {inputs.current_ceiling * 1e3:.4f} mA, "
          f"hand {hand * 1e3:.4f} mA")
    assert inputs.current_ceiling == pytest.approx(hand, rel=1e-12)


# Slack of a row

@pytest.mark.parametrize("name", ["s21", "nf", "s11", "iip3"])
def test_slack_just_past_each_limit(name):
    row = spec.read(SPEC).rows[name]
    inside = 1 if row.sense == "min" else -1
    edge = row.limit + inside * row.margin
    clear, short = row.slack(edge + inside * 0.01), row.slack(edge - inside * 0.01)
    print(f"{name} ({row.sense} {row.limit:g}, margin {row.margin:g}): slack {clear:+.3f} and {short:+.3f}")
    assert clear == pytest.approx(0.01)
    assert short == pytest.approx(-0.01)
    assert row.slack(row.limit) == pytest.approx(-row.margin)


@pytest.mark.parametrize("sense, values, slacks", [
    ("min", (11.0, 13.0), (-1.0, 1.0)),
    ("min", (13.0, 11.0), (1.0, -1.0)),
    ("max", (7.0, 9.0), (1.0, -1.0)),
    ("max", (9.0, 7.0), (-1.0, 1.0)),
])
def test_slack_sense(sense, values, slacks):
    row = Row("figure", 10.0, sense, 2.0, 1.0)
    found = tuple(row.slack(value) for value in values)
    print(f"{sense} 10 with margin 2: slacks {found} for {values}")
    assert found == pytest.approx(slacks)


# Refusals of the reader

def garbled(text):
    return replace(text, "points = 7", "points = = 7")


def refusal(case, edit, message):
    return pytest.param(case, edit, message, id=case)


REFUSALS = [
    refusal("garbled toml", garbled, "not valid TOML"),
    refusal("missing ports", lambda text: drop_table(text, "ports"), r"no \[ports\] table"),
    refusal("missing search", lambda text: drop_table(text, "search"), r"no \[search\] table"),
    refusal("unknown top key", lambda text: "extra = 1\n" + text, "unknown key extra"),
    refusal("unknown band key", lambda text: replace(text, "points = 7", "points = 7\ncentre = 1.8e9"),
            r"\[band\]: unknown key centre"),
    refusal("source as text", lambda text: replace(text, "source = 50.0", 'source = "50"'), "source must be a number"),
    refusal("points as float", lambda text: replace(text, "points = 7", "points = 7.0"), "points must be a whole number"),
    refusal("limits not a name", lambda text: replace(text, 'limits = "signoff/lna.limits.toml"', "limits = 5"),
            "limits must name a file"),
    refusal("band falls", lambda text: replace(text, "low = 1.71e9\nhigh = 1.98e9", "low = 1.98e9\nhigh = 1.71e9"),
            "band must rise"),
    refusal("tt spread", lambda text: replace(text, "tt = 1.0", "tt = 1.05"), r"\[spread\]: tt must be 1"),
    refusal("widths as text", lambda text: replace(text, "widths = [3e-6,", 'widths = ["3u",'), "widths must be a list"),
    refusal("widths as booleans", lambda text: replace(text, "widths = [3e-6,", "widths = [true,"),
            "widths must be a list"),
    refusal("widths empty", lambda text: re.sub(r"widths = \[.*\]", "widths = []", text), "widths must be a list"),
    refusal("widths nan", lambda text: replace(text, "widths = [3e-6,", "widths = [nan,"), "widths must be a list"),
    refusal("widths inf", lambda text: replace(text, "widths = [3e-6,", "widths = [inf,"), "widths must be a list"),
    refusal("highest spread missing", lambda text: replace(text, "highest = 1.322\n", ""), "highest is missing"),
    refusal("highest spread zero", lambda text: replace(text, "highest = 1.322", "highest = 0.0"),
            "highest = 0.0 must be above 0"),
    refusal("missing bias", lambda text: drop_table(text, "bias"), r"no \[bias\] table"),
    refusal("mirror as float", lambda text: replace(text, "mirror = 2", "mirror = 2.0"),
            "mirror must be a whole number"),
    refusal("mirror zero", lambda text: replace(text, "mirror = 2", "mirror = 0"), "mirror must be a whole number"),
    refusal("turnaround as text", lambda text: replace(text, "turnaround = 6", 'turnaround = "6"'),
            "turnaround must be a whole number"),
    refusal("filter resistance zero", lambda text: replace(text, "filter_resistance = 1e6", "filter_resistance = 0.0"),
            "filter_resistance = 0.0 must be above 0"),
    refusal("switch drop of a volt", lambda text: replace(text, "switch_drop = 0.014", "switch_drop = 1.0"),
            "switch_drop = 1.0 must be below 1"),
    refusal("unknown bias key", lambda text: replace(text, "mirror = 2", "mirror = 2\nhelper = true"),
            r"\[bias\]: unknown key helper"),
    refusal("bleed missing", lambda text: replace(text, "r_bleed = 100e3\n", ""), "r_bleed is missing"),
    refusal("unknown layout key", lambda text: replace(text, "c2 = 130e-15", "c2 = 130e-15\nc3 = 1e-15"),
            r"\[layout\]: unknown key c3"),
    refusal("layout below zero", lambda text: replace(text, "c2 = 130e-15", "c2 = -1e-15"), "c2 = -1e-15 must be above"),
    refusal("layout as text", lambda text: replace(text, "r_b1 = 0.32", 'r_b1 = "0.32"'), "r_b1 must be a number"),
    refusal("layout not a table", lambda text: "layout = 1\n" + drop_table(text, "layout"), "layout must be a table"),
    refusal("missing tone", lambda text: drop_table(text, "tone"), r"no \[tone\] table"),
    refusal("least V_CE missing", lambda text: replace(text, "least_vce = 0.15\n", ""), "least_vce is missing"),
    refusal("least V_CE as text", lambda text: replace(text, "least_vce = 0.15", 'least_vce = "0.15"'),
            "least_vce must be a number"),
    refusal("tone at no frequency", lambda text: replace(text, "frequency = 1.845e9", "frequency = 0.0"),
            "frequency = 0.0 must be above 0"),
    refusal("vce_q2 no longer an input", lambda text: replace(text, "vce_q1 = 0.72", "vce_q1 = 0.72\nvce_q2 = 1.25"),
            r"\[operating_point\]: unknown key vce_q2"),
    refusal("missing mismatch", lambda text: drop_table(text, "mismatch"), r"no \[mismatch\] table"),
    refusal("mismatch other missing", lambda text: replace(text, "other = 0.028\n", ""), "other is missing"),
    refusal("mismatch area as text", lambda text: replace(text, "area = 0.1", 'area = "0.1"'), "area must be a number"),
    refusal("unknown mismatch key", lambda text: replace(text, "sigmas = 3", "sigmas = 3\nreplica = 0.03"),
            r"\[mismatch\]: unknown key replica"),
    refusal("supply margin missing", lambda text: replace(text, "icc_mc_ends = 0.05e-3\n", ""), "icc_mc_ends is missing"),
    refusal("current margin no longer an input", lambda text: replace(text, "bias = 0.432e-3", "bias = 0.432e-3\nmargin = 0.2e-3"),
            r"\[current\]: unknown key margin"),
    refusal("vce_wake margin missing", lambda text: replace(text, "iip3 = 2.0\nvce_wake = 0.1\n", "iip3 = 2.0\n"),
            "vce_wake is missing"),
]


@pytest.mark.parametrize("case, edit, message", REFUSALS)
def test_refuses_sizing_inputs(tmp_path, case, edit, message):
    path = write_case(tmp_path, edit(SPEC.read_text()))
    with pytest.raises(SpecError, match=message) as error:
        spec.read(path, root=tmp_path)
    print(f"{case}: {error.value}")


def test_refuses_band_argument_that_falls():
    with pytest.raises(SpecError, match="band must rise") as error:
        spec.read(SPEC, band=(2e9, 1e9))
    print(f"falling band argument: {error.value}")


def test_refuses_spec_file_missing(tmp_path):
    with pytest.raises(SpecError, match="no file at") as error:
        spec.read(tmp_path / "spec" / "absent.toml", root=tmp_path)
    print(f"missing spec file: {error.value}")


def test_refuses_limits_file_missing(tmp_path):
    path = write_case(tmp_path, copy_limits=False)
    with pytest.raises(SpecError, match="no file at .*lna.limits.toml") as error:
        spec.read(path, root=tmp_path)
    print(f"missing limits file: {error.value}")


def test_refuses_characterisation_missing(tmp_path):
    path = write_case(tmp_path, copy_table=False)
    with pytest.raises(SpecError, match="no characterisation table") as error:
        spec.read(path, root=tmp_path)
    print(f"missing characterisation: {error.value}")


@pytest.mark.parametrize("name", ["s21", "nf", "s11", "iip3", "icc", "vce_wake", "vce"])
def test_refuses_limits_without_row(tmp_path, name):
    path = write_case(tmp_path, limits=drop_row(LIMITS.read_text(), name))
    with pytest.raises(SpecError, match=f"no row {name}$") as error:
        spec.read(path, root=tmp_path)
    print(f"limits without {name}: {error.value}")


def test_supply_and_temperature_ends_of_row_vce(tmp_path):
    inputs = spec.read(SPEC)
    print(f"ends: {inputs.ends}, row vce_wake {inputs.vce}")
    assert inputs.ends == ((2.375, -40.0), (2.375, 85.0), (2.625, -40.0), (2.625, 85.0))
    assert (inputs.vce.sense, inputs.vce.limit, inputs.vce.margin) == ("max", 1.5, 0.1)
    limits = replace(LIMITS.read_text(), 'any HBT, enabled"\nat = {vdd = [2.375, 2.625], temp = [-40, 85]}',
                     'any HBT, enabled"\nat = {vdd = 2.5, temp = [0, 50]}')
    assert spec.read(write_case(tmp_path, limits=limits), root=tmp_path).ends == ((2.5, 0.0), (2.5, 50.0))


@pytest.mark.parametrize("at, message", [
    ("at = {vdd = [2.375, 2.625]}", "at must give vdd and temp"),
    ('at = {vdd = ["low"], temp = [-40]}', "at's vdd must be a number"),
    ("at = {vdd = [], temp = [-40]}", "at's vdd must be a number"),
])
def test_refuses_garbled_ends(tmp_path, at, message):
    text = LIMITS.read_text()
    start = text.index('name = "vce"\n')
    end = text.index("[[spec]]", start)
    row = re.sub(r"^at = .*$", at, text[start:end], flags=re.MULTILINE)
    with pytest.raises(SpecError, match=message) as error:
        spec.read(write_case(tmp_path, limits=text[:start] + row + text[end:]), root=tmp_path)
    print(f"{at}: {error.value}")


def test_refuses_limits_row_with_both_senses(tmp_path):
    limits = replace(LIMITS.read_text(), 'name = "nf"\n', 'name = "nf"\nmin = 0\n')
    with pytest.raises(SpecError, match="row nf needs exactly one of min and max") as error:
        spec.read(write_case(tmp_path, limits=limits), root=tmp_path)
    print(f"row with both senses: {error.value}")


def test_refuses_garbled_limits(tmp_path):
    limits = replace(LIMITS.read_text(), "vdd = 2.5", "vdd = 2.5.0")
    with pytest.raises(SpecError, match="not valid TOML") as error:
        spec.read(write_case(tmp_path, limits=limits), root=tmp_path)
    print(f"garbled limits: {error.value}")


def test_refuses_limits_rows_not_tables(tmp_path):
    limits = replace(LIMITS.read_text(), 'kit = "ihp-sg13g2"\n', 'kit = "ihp-sg13g2"\nspec = "rows"\n')
    limits = limits.split("# Binding rows")[0]
    with pytest.raises(SpecError):
        spec.read(write_case(tmp_path, limits=limits), root=tmp_path)


# Refusals of the command

def assert_refused(capsys, out, arguments, message):
    code = cli.main(["size", "cascode", *arguments, "--out", str(out)])
    error = capsys.readouterr().err
    print(f"size {' '.join(arguments)}: returned {code}, {error.strip()}")
    assert code == 2
    assert error.startswith("howtune size: ")
    assert re.search(message, error)
    assert not out.exists() or not any(out.iterdir())


def test_command_refuses_garbled_spec(tmp_path, capsys):
    assert_refused(capsys, tmp_path / "out", ["--spec", str(GARBLED)], "not valid TOML")


@pytest.mark.parametrize("band", ["20e9,25e9", "1e6,2e6"])
def test_command_refuses_band_outside_characterisation(tmp_path, capsys, band):
    assert_refused(capsys, tmp_path / "out", ["--spec", str(SPEC), "--band", band], "outside the characterisation")


def test_command_refuses_missing_characterisation(tmp_path, capsys):
    text = replace(SPEC.read_text(), 'characterisation = "tests/cases/npn13G2_char.csv"',
                   f'characterisation = "{tmp_path / "absent.csv"}"')
    path = tmp_path / "lna.toml"
    path.write_text(text)
    assert_refused(capsys, tmp_path / "out", ["--spec", str(path)], "no characterisation table")


@pytest.mark.parametrize("band", ["1.7e9", "1.7e9,high", "1e9,2e9,3e9", "2e9,1e9"])
def test_command_refuses_garbled_band(tmp_path, capsys, band):
    assert_refused(capsys, tmp_path / "out", ["--spec", str(SPEC), "--band", band], "band")


def test_command_refuses_empty_band(tmp_path, capsys, monkeypatch):
    # stand in for the search, which an empty band would otherwise start
    monkeypatch.setattr(cli.sizing, "run", lambda *arguments, **options: None)
    assert_refused(capsys, tmp_path / "out", ["--spec", str(SPEC), "--band", ""], "band")


def test_layout_allowances_are_read_and_default_to_none(tmp_path):
    read = spec.read(SPEC)
    print("layout allowances:", read.layout)
    assert read.layout["c2"] == pytest.approx(130e-15) and read.layout["r_e1"] == pytest.approx(0.13)
    path = write_case(tmp_path, drop_table(SPEC.read_text(), "layout"))
    assert spec.read(path, root=tmp_path).layout == {key: 0.0 for key in spec.LAYOUT}


@pytest.mark.parametrize("sense, value, past", [
    ("min", 13.99, True), ("min", 14.01, False), ("max", 2.51, True), ("max", 2.49, False)])
def test_row_past_its_limit_in_either_sense(sense, value, past):
    limit = 14.0 if sense == "min" else 2.5
    row = spec.Row("row", limit, sense, 0.3, 0.5)
    assert (row.past(value) > 0) is past
    assert row.past(value) == pytest.approx(abs(value - limit) * (1 if past else -1))
