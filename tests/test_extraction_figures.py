# Figures before and after extraction

import csv
import pathlib
import sys
import types

import numpy as np
import pytest

from howtune import spec as specs

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "cascode.spice"
SIZING = ROOT / "spec" / "cascode_sizing.toml"
SPEC = ROOT / "spec" / "lna.toml"

# Import the script by its own name, so that its worker function can be handed to worker processes
sys.path.insert(0, str(ROOT / "scripts"))
import extraction_figures as figures  # noqa: E402

BAND = (1.71e9, 1.845e9, 1.98e9)
PAIRS = ((1.71e9, 1.72e9), (1.84e9, 1.85e9))
PLAN = {corner: (BAND, PAIRS) for corner in figures.CORNERS}
VALUES = {"s21": 20.0, "s11": -20.0, "nf": 1.5, "iip3": -6.0}


@pytest.fixture(scope="module")
def rows():
    return specs.read(SPEC).rows


def fixed_figures(changes=None):
    """Both netlists at every corner, the extracted one moved by the changes given."""
    changes = changes or {}
    found = {}
    for label in figures.NETLISTS:
        for corner in figures.CORNERS:
            found[label, corner] = {name: (value + (changes.get((corner, name), 0.0) if label == "extracted" else 0.0),
                                           BAND[0]) for name, value in VALUES.items()}
    return found


def run(arguments, capsys):
    code = figures.main(arguments)
    output = capsys.readouterr()
    print(output.out, output.err)
    return code, output


def arguments(tmp_path, schematic=NETLIST, extracted=NETLIST, sizing=SIZING):
    return ["--schematic", str(schematic), "--extracted", str(extracted), "--sizing", str(sizing),
            "--spec", str(SPEC), "--jobs", "1", "--out", str(tmp_path / "out")]


# Table and margins

@pytest.mark.parametrize("name", ["s21", "s11", "nf", "iip3"])
@pytest.mark.parametrize("side", [1, -1], ids=["inside", "past"])
def test_margin_just_either_side_of_each_limit(rows, name, side):
    row = rows[name]
    value = row.limit + side * 0.01 * (1 if row.sense == "min" else -1)
    found = fixed_figures({("slow_hot", name): value - VALUES[name]})
    lines = figures.table(found, rows)
    line = next(line for line in lines if line["corner"] == "slow_hot" and line["figure"].lower().startswith(name))
    print(line)
    assert line["margin"] == pytest.approx(side * 0.01)
    assert line["change"] == pytest.approx(value - VALUES[name])
    assert line["bound"] == (">=" if name in ("s21", "iip3") else "<=")
    assert [(miss["corner"], miss["figure"]) for miss in figures.misses(lines)] == (
        [] if side > 0 else [("slow_hot", line["figure"])])


def test_limits_are_the_specification_rows(rows):
    assert {name: (row.sense, row.limit) for name, row in rows.items()} == {
        "s21": ("min", 14.0), "s11": ("max", -10.0), "nf": ("max", 2.5), "iip3": ("min", -10.0)}


def test_tables_hold_every_cell(rows, tmp_path):
    lines = figures.table(fixed_figures({("tt", "nf"): 0.25}), rows)
    origin = {"command": "scripts/extraction_figures.py --jobs 3", "date": "date of the run",
              "schematic": ("a.spice", "1" * 64), "extracted": ("b.spice", "2" * 64), "sizing": ("c.toml", "3" * 64)}
    figures.write_csv(tmp_path / "table.csv", lines, origin)
    figures.write_rst(tmp_path / "table.rst", lines, origin)
    text = (tmp_path / "table.csv").read_text()
    print(text)
    header = [line for line in text.splitlines() if line.startswith("#")]
    assert "--jobs 3" in header[0] and "1" * 64 in text and "2" * 64 in text and "3" * 64 in text
    table = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    assert len(table) == 12 and all(value.strip() for line in table for value in line.values())
    nf = next(line for line in table if line["corner"] == "tt" and line["figure"] == "NF greatest")
    assert (nf["schematic"], nf["extracted"], nf["change"], nf["limit"], nf["margin"]) == (
        "1.5000", "1.7500", "0.2500", "2.5", "0.7500")
    rst = (tmp_path / "table.rst").read_text()
    assert rst.count("   * - ") == 13 and "2" * 64 in rst and "+0.25 dB" in rst


# Least and greatest over the band

@pytest.mark.parametrize("values, least, greatest", [([19.0, 21.0], (19.0, 1.71e9), (21.0, 1.98e9)),
                                                      ([21.0, 19.0], (19.0, 1.98e9), (21.0, 1.71e9))])
def test_least_and_greatest_in_both_orders(values, least, greatest):
    places = (1.71e9, 1.98e9)
    assert figures.extreme(values, places, "least") == least
    assert figures.extreme(values, places, "greatest") == greatest


def outcome(label, corner, kind, values, pair=None):
    task = figures.Task(label, NETLIST, types.SimpleNamespace(name=corner), {}, kind, BAND, pathlib.Path("."), pair)
    return figures.Outcome(task, {key: np.array(value) for key, value in values.items()}, None, 0.0)


def outcomes(s21, s11, nf, iip3, skip=()):
    found = []
    for label in figures.NETLISTS:
        for corner in figures.CORNERS:
            found.append(outcome(label, corner, "sp", {"s21": s21, "s11": s11}))
            found.append(outcome(label, corner, "noise", {"nf": nf}))
            found += [outcome(label, corner, "ip3", {"iip3": [value]}, pair)
                      for pair, value in zip(PAIRS, iip3) if (label, corner, pair) not in skip]
    return found


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_band_figures_pick_the_worst_of_the_band(order):
    s21, s11, nf, iip3 = [19.5, 20.5, 21.0][::order], [-25.0, -14.0, -19.0][::order], [1.2, 1.4, 1.3][::order], [-5.0, -7.0][::order]
    found = figures.band_figures(outcomes(s21, s11, nf, iip3), PLAN)["extracted", "fast_cold"]
    print(found)
    assert found["s21"] == (19.5, BAND[0] if order > 0 else BAND[-1])
    assert found["s11"] == (-14.0, BAND[1])
    assert found["nf"] == (1.4, BAND[1])
    assert found["iip3"] == (-7.0, PAIRS[1] if order > 0 else PAIRS[0])


def test_a_missing_figure_fails():
    with pytest.raises(figures.ExtractionError, match="extracted at tt: no IIP3 at 1.84/1.85 GHz"):
        figures.band_figures(outcomes([20.0] * 3, [-20.0] * 3, [1.5] * 3, [-6.0, -6.0],
                                      skip={("extracted", "tt", PAIRS[1])}), PLAN)


@pytest.mark.parametrize("values", [[20.0, float("nan"), 19.0], [20.0, float("inf"), 19.0], [20.0, 19.0]])
def test_a_value_that_is_not_a_finite_figure_fails(values):
    with pytest.raises(figures.ExtractionError):
        figures.check_values("extracted tt sp s21", values, 3)
    if len(values) == 3:
        with pytest.raises(figures.ExtractionError, match="not finite"):
            figures.extreme(values, BAND, "least")


@pytest.mark.parametrize("s21, code", [(14.01, 0), (13.99, 1)])
def test_a_row_past_its_limit_after_extraction_exits_1_with_the_tables(tmp_path, capsys, monkeypatch, s21, code):
    def fake_runs(work, jobs, report):
        found = []
        for task in work:
            count = len(task.frequencies)
            if task.kind == "sp":
                low = s21 if (task.netlist, task.corner.name) == ("extracted", "tt") else 19.0
                values = {"s21": np.linspace(low, low + 1, count), "s11": np.full(count, -15.0)}
            elif task.kind == "noise":
                values = {"nf": np.full(count, 1.5)}
            else:
                values = {"iip3": np.array([-6.0])}
            found.append(figures.Outcome(task, values, None, 0.0))
        return found

    monkeypatch.setattr(figures, "run_all", fake_runs)
    result, output = run(arguments(tmp_path), capsys)
    assert result == code
    table = (tmp_path / "out" / figures.CSV_NAME).read_text()
    assert f"tt,S21 least,dB,19.0000,{s21:.4f},{s21 - 19:.4f},>=,14,{s21 - 14:.4f}" in table
    assert ("S21 least at tt misses its limit by 0.01 dB" in output.err) == (code == 1)


# Inputs that must fail before any run

def test_a_missing_netlist_fails(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / figures.CSV_NAME).write_text("table of an earlier run\n")
    code, output = run(arguments(tmp_path, extracted=tmp_path / "pex" / "cascode.spice"), capsys)
    assert code == 2 and "no extracted netlist at" in output.err
    assert not (out / figures.CSV_NAME).exists() and not (out / "runs").exists()


def test_a_garbled_sizing_file_fails(tmp_path, capsys):
    code, output = run(arguments(tmp_path, sizing=CASES / "extraction_sizing_garbled.toml"), capsys)
    assert code == 2 and "not a sizing file" in output.err
    assert not (tmp_path / "out" / "runs").exists()


def test_sizing_without_a_corner_prediction_fails(tmp_path, capsys):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace("[prediction.fast_cold]", "[forecast.fast_cold]"))
    code, output = run(arguments(tmp_path, sizing=path), capsys)
    assert code == 2 and "no [prediction.fast_cold] table" in output.err


def test_a_netlist_without_the_cascode_subcircuit_fails(tmp_path, capsys):
    code, output = run(arguments(tmp_path, extracted=CASES / "extraction_no_cascode.spice"), capsys)
    assert code == 2 and "defines no subcircuit cascode" in output.err
    assert not (tmp_path / "out" / "runs").exists()


def test_ports_in_another_order_fail(tmp_path, capsys):
    path = tmp_path / "cascode.spice"
    path.write_text(NETLIST.read_text().replace(".subckt cascode RFIN RFOUT VCC VB1 VB2 GND",
                                                ".subckt cascode RFOUT RFIN VCC VB1 VB2 GND"))
    code, output = run(arguments(tmp_path, extracted=path), capsys)
    assert code == 2 and "has the ports RFOUT RFIN" in output.err


def test_a_failed_run_fails_and_writes_no_table(tmp_path, capsys):
    broken = CASES / "extraction_broken_cascode.spice"
    code, output = run(arguments(tmp_path, schematic=broken, extracted=broken), capsys)
    assert code == 2 and "unknown subckt" in output.err and "FAILED" in output.err
    assert not (tmp_path / "out" / figures.CSV_NAME).exists()


# One real run

def test_s_parameters_at_tt_hold_the_prediction(rows, tmp_path):
    assert NETLIST.is_file(), "build the netlists first: make netlists"
    _, corners, data, plan = figures.read_inputs(NETLIST, NETLIST, SIZING, SPEC)
    frequencies, _ = plan["tt"]
    task = figures.Task("schematic", NETLIST, corners["tt"], data, "sp", frequencies, tmp_path / "sp")
    result = figures.run_task(task)
    assert result.error is None, result.error
    prediction = data["prediction"]["tt"]
    s21 = figures.extreme(result.values["s21"], frequencies, "least")
    s11 = figures.extreme(result.values["s11"], frequencies, "greatest")
    print(f"S21 at tt: {np.round(result.values['s21'], 3)} dB, predicted {prediction['s21_db']}")
    print(f"S21 least {s21[0]:.3f} dB at {s21[1] / 1e9:g} GHz, predicted {prediction['s21_min_db']}")
    print(f"S11 greatest {s11[0]:.3f} dB at {s11[1] / 1e9:g} GHz, predicted {prediction['s11_max_db']}")
    assert np.max(np.abs(result.values["s21"] - prediction["s21_db"])) <= rows["s21"].tolerance
    assert abs(s21[0] - prediction["s21_min_db"]) <= rows["s21"].tolerance
    assert abs(s11[0] - prediction["s11_max_db"]) <= rows["s11"].tolerance
