# Predictions held against signoff's values

import importlib.util
import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZING = ROOT / "spec" / "cascode_sizing.toml"
SPEC = ROOT / "spec" / "lna.toml"

specification = importlib.util.spec_from_file_location("hold_predictions", ROOT / "scripts" / "hold_predictions.py")
hold = importlib.util.module_from_spec(specification)
specification.loader.exec_module(hold)

PREDICTIONS = tomllib.loads(SIZING.read_text())["schematic"]
TOLERANCES = tomllib.loads(SPEC.read_text())["tolerances"]


def write(path, offsets=None, netlist="schematic", skip=(), extra=""):
    """A values.csv with each row at its prediction plus an offset."""
    offsets = offsets or {}
    lines = ["row,where,value,unit,netlist"]
    for row, (key, _) in hold.ROWS.items():
        for corner in hold.CORNERS:
            if (row, corner) in skip:
                continue
            value = PREDICTIONS[corner][key] + offsets.get((row, corner), 0.0)
            lines.append(f"{row},{corner},{value!r},dB,{netlist}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run(path, capsys):
    code = hold.main(["--values", str(path), "--sizing", str(SIZING), "--spec", str(SPEC)])
    output = capsys.readouterr()
    print(output.out, output.err)
    return code, output


def test_predictions_at_their_own_values_hold(tmp_path, capsys):
    code, output = run(write(tmp_path / "values.csv"), capsys)
    assert code == 0 and "tt holds" in output.out


@pytest.mark.parametrize("row", list(hold.ROWS))
@pytest.mark.parametrize("sign", [1, -1])
def test_each_row_just_either_side_of_its_tolerance(tmp_path, capsys, row, sign):
    tolerance = TOLERANCES[hold.ROWS[row][1]]
    inside = run(write(tmp_path / "inside.csv", {(row, "tt"): sign * (tolerance - 0.01)}), capsys)[0]
    outside = run(write(tmp_path / "outside.csv", {(row, "tt"): sign * (tolerance + 0.01)}), capsys)[0]
    assert (inside, outside) == (0, 1)


def test_other_corners_are_printed_and_not_gated(tmp_path, capsys):
    code, output = run(write(tmp_path / "values.csv", {("s21", "slow_hot"): -5.0}), capsys)
    assert code == 0 and "slow_hot" in output.out


def test_extracted_values_are_not_the_schematic(tmp_path, capsys):
    path = write(tmp_path / "values.csv", netlist="extracted")
    code, output = run(path, capsys)
    assert code == 1 and "signoff gave no value" in output.err


def test_a_missing_row_at_tt_is_a_miss(tmp_path, capsys):
    code, output = run(write(tmp_path / "values.csv", skip=[("iip3", "tt")]), capsys)
    assert code == 1 and "iip3 at tt: signoff gave no value" in output.err


@pytest.mark.parametrize("extra, message", [
    ("s21,tt,fourteen,dB,schematic\n", "is not a number"),
    ("s21,tt,19.0,dB,schematic\n", "given twice"),
])
def test_garbled_values_fail(tmp_path, capsys, extra, message):
    code, output = run(write(tmp_path / "values.csv", skip=[("s21", "tt")] if "twice" not in message else (),
                             extra=extra), capsys)
    assert code == 2 and message in output.err


def test_missing_file_and_columns_fail(tmp_path, capsys):
    assert run(tmp_path / "none.csv", capsys)[0] == 2
    path = tmp_path / "values.csv"
    path.write_text("name,value\ns21,19\n")
    code, output = run(path, capsys)
    assert code == 2 and "does not have the columns" in output.err
