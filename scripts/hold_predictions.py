# Predictions against the RF benches

import argparse
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# rows of the specification, the sizing file's prediction of each, and the tolerance's key
ROWS = {"s21": ("s21_min_db", "s21"), "nf": ("nf_max_db", "nf"), "s11": ("s11_max_db", "s11"),
        "iip3": ("iip3_min_dbm", "iip3")}
CORNERS = ("tt", "slow_hot", "fast_cold")


class HoldError(ValueError):
    pass


def read_values(path):
    """Each row's value at each corner's own point on the schematic, from signoff's values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise HoldError(f"no values at {path}: run signoff first")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise HoldError(f"{path} does not have the columns row, where, value and netlist")
        for number, line in enumerate(reader, 2):
            if line["row"] not in ROWS or line["netlist"] != "schematic" or line["where"] not in CORNERS:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise HoldError(f"{path}, line {number}: {line['value']!r} is not a number") from None
            key = (line["row"], line["where"])
            if key in found:
                raise HoldError(f"{path}, line {number}: {line['row']} at {line['where']} is given twice")
            found[key] = value
    return found


def read_predictions(sizing, spec):
    """Predictions of each corner from the sizing file, and the tolerances of the sizing inputs."""
    try:
        # signoff's benches run on the schematic of lna, so they are held to the predictions without the
        # layout allowances
        predictions = tomllib.loads(pathlib.Path(sizing).read_text())["schematic"]
        tolerances = tomllib.loads(pathlib.Path(spec).read_text())["tolerances"]
        table = {(row, corner): float(predictions[corner][key]) for row, (key, _) in ROWS.items() for corner in CORNERS}
        return table, {row: float(tolerances[key]) for row, (_, key) in ROWS.items()}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise HoldError(f"cannot read the predictions or tolerances: {type(error).__name__} {error}") from None


def compare(values, predictions, tolerances, gated=("tt",)):
    """Lines of the comparison, and the misses at the gated corners. A missing value at a gated corner is a miss."""
    lines, misses = [f"{'row':<6}{'corner':<11}{'bench':>10}{'predicted':>11}{'error':>8}{'tolerance':>11}"], []
    for row in ROWS:
        for corner in CORNERS:
            predicted = predictions[row, corner]
            if (row, corner) not in values:
                lines.append(f"{row:<6}{corner:<11}{'none':>10}{predicted:11.2f}")
                if corner in gated:
                    misses.append(f"{row} at {corner}: signoff gave no value")
                continue
            error = values[row, corner] - predicted
            lines.append(f"{row:<6}{corner:<11}{values[row, corner]:10.2f}{predicted:11.2f}{error:8.2f}"
                         f"{tolerances[row]:11.2f}")
            if corner in gated and abs(error) > tolerances[row]:
                misses.append(f"{row} at {corner}: {values[row, corner]:.2f} against {predicted:.2f} predicted, "
                              f"beyond {tolerances[row]:g}")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the predictions of howtune size against signoff's RF benches.")
    parser.add_argument("--values", default=str(ROOT / "build" / "signoff" / "lna" / "spec" / "values.csv"))
    parser.add_argument("--sizing", default=str(ROOT / "spec" / "cascode_sizing.toml"))
    parser.add_argument("--spec", default=str(ROOT / "spec" / "lna.toml"))
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        predictions, tolerances = read_predictions(args.sizing, args.spec)
    except HoldError as error:
        print(f"hold_predictions: {error}", file=sys.stderr)
        return 2
    lines, misses = compare(values, predictions, tolerances)
    print("\n".join(lines))
    for miss in misses:
        print(f"hold_predictions: {miss}", file=sys.stderr)
    print(f"hold_predictions: tt {'holds' if not misses else 'misses'}; slow_hot and fast_cold are printed only")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
