# Signal-path figures before and after extraction

import os

# Hold numpy's BLAS to one thread in every worker, as each ngspice run is held to one.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import hashlib
import math
import pathlib
import shlex
import shutil
import sys
import time

import numpy as np

from howtune import bench, char, ngspice, probes, size
from howtune import spec as specs
from howtune.cascode import CascodeError
from howtune.cli import shown

SCRIPT = "scripts/extraction_figures.py"
CELL = "cascode"
PORTS = ("rfin", "rfout", "vcc", "vb1", "vb2", "gnd")
NETLISTS = ("schematic", "extracted")
CORNERS = specs.CORNERS
CSV_NAME = "extraction_figures.csv"
RST_NAME = "extraction_figures.rst"

# rows of the table: the specification's row, its label, whether the band's least or greatest value counts, unit
FIGURES = (("s21", "S21", "least", "dB"), ("s11", "S11", "greatest", "dB"), ("nf", "NF", "greatest", "dB"),
           ("iip3", "IIP3", "least", "dBm"))


class ExtractionError(RuntimeError):
    pass


@dataclasses.dataclass
class Task:
    netlist: str
    path: pathlib.Path
    corner: object
    data: dict
    kind: str
    frequencies: tuple
    folder: pathlib.Path
    pair: tuple = None

    @property
    def name(self):
        text = f"{self.netlist} {self.corner.name} {self.kind}"
        if self.pair:
            text += f" {self.pair[0] / 1e9:g}/{self.pair[1] / 1e9:g} GHz"
        return text


@dataclasses.dataclass
class Outcome:
    task: Task
    values: dict
    error: str
    seconds: float


# Inputs

def sha256(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def check_netlist(path, label):
    """The netlist must define the cascode subcircuit with the ports in the order the testbenches wire them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ExtractionError(f"no {label} netlist at {path}")
    try:
        circuits = probes.read_netlist(path)
    except probes.ProbeError as error:
        raise ExtractionError(f"{label} netlist: {error}") from None
    if CELL not in circuits:
        raise ExtractionError(f"{label} netlist {path} defines no subcircuit {CELL} "
                              f"(it defines {', '.join(sorted(circuits))})")
    ports = circuits[CELL][0]
    if ports != PORTS:
        raise ExtractionError(f"{label} netlist {path}: {CELL} has the ports {' '.join(ports).upper()}, "
                              f"not {' '.join(PORTS).upper()}")


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_sizing(path, data):
    """The testbench feeds and, at each corner, the band's frequencies and the tone pairs of the predictions."""
    for table, keys in (("testbench", ("reference", "v_b2", "b2_feed")), ("ports", ("source", "load", "pad"))):
        for key in keys:
            if not is_number(data.get(table, {}).get(key)):
                raise ExtractionError(f"{path}: [{table}] has no number {key}")
    plan = {}
    for corner in CORNERS:
        prediction = data.get("prediction", {}).get(corner)
        if not isinstance(prediction, dict):
            raise ExtractionError(f"{path}: no [prediction.{corner}] table")
        frequencies = prediction.get("frequencies")
        if (not isinstance(frequencies, list) or len(frequencies) < 2
                or not all(is_number(value) and value > 0 for value in frequencies)):
            raise ExtractionError(f"{path}: [prediction.{corner}] frequencies must be a list of at least two "
                                  f"frequencies above 0 Hz")

        # ngspice's lin sweep gives only evenly spaced points
        even = np.linspace(frequencies[0], frequencies[-1], len(frequencies))
        if frequencies[-1] <= frequencies[0] or not np.allclose(frequencies, even, rtol=1e-9, atol=0):
            raise ExtractionError(f"{path}: [prediction.{corner}] frequencies are not evenly spaced and rising")
        pairs = prediction.get("iip3_pairs")
        if (not isinstance(pairs, list) or not pairs
                or not all(isinstance(pair, list) and len(pair) == 2 and all(is_number(value) for value in pair)
                           and 0 < pair[0] < pair[1] for pair in pairs)):
            raise ExtractionError(f"{path}: [prediction.{corner}] iip3_pairs must be a list of rising pairs of tones")
        plan[corner] = (tuple(float(value) for value in frequencies),
                        tuple((float(low), float(high)) for low, high in pairs))
    return plan


def read_inputs(schematic, extracted, sizing_path, spec_path):
    """Rows, corners, sizing data and the band plan of each corner, or an error before any run."""
    check_netlist(schematic, "schematic")
    check_netlist(extracted, "extracted")
    spec = specs.read(spec_path)
    corners = size.Sizer(spec, char.read_table(spec.characterisation), report=lambda line: None).corners
    _, data = size.read_sizing(sizing_path)
    plan = check_sizing(sizing_path, data)
    ngspice.executable()
    ngspice.kit_models()
    return spec, corners, data, plan


# Runs

def tasks(netlists, corners, data, plan, folder):
    """Every run. The short S-parameter and noise runs go first, so that a netlist that ngspice
    refuses stops the script before the two-tone transients, which take about 15 s each."""
    found = []
    for label, path in netlists.items():
        for corner in CORNERS:
            frequencies, _ = plan[corner]
            for kind in ("sp", "noise"):
                found.append(Task(label, path, corners[corner], data, kind, frequencies,
                                  folder / f"{label}_{corner}_{kind}"))
    for label, path in netlists.items():
        for corner in CORNERS:
            frequencies, pairs = plan[corner]
            for low, high in pairs:
                found.append(Task(label, path, corners[corner], data, "ip3", frequencies,
                                  folder / f"{label}_{corner}_ip3_{low / 1e6:.0f}", (low, high)))
    return found


def first_error(folder):
    """The first line of a run's ngspice output that reports an error, if there is one."""
    path = pathlib.Path(folder) / "ngspice.out"
    if not path.is_file():
        return None
    for line in path.read_text(errors="replace").splitlines():
        if line.strip().lower().startswith("error"):
            return line.strip()
    return None


def check_values(name, values, count):
    """Each figure must be a finite number at every point asked for."""
    values = np.asarray(values, dtype=float)
    if values.shape != (count,):
        raise ExtractionError(f"{name}: {values.size} values where {count} were asked for")
    if not np.all(np.isfinite(values)):
        raise ExtractionError(f"{name}: a value is not finite: {values.tolist()}")
    return values


def run_task(task):
    """One ngspice run in its own emptied folder, as an outcome that carries any error instead of raising it."""
    start = time.perf_counter()
    try:
        shutil.rmtree(task.folder, ignore_errors=True)
        frequencies = np.array(task.frequencies)
        if task.kind == "sp":
            s21, s11 = bench.s_parameters(task.path, task.corner, task.data, frequencies, task.folder)
            values = {"s21": s21, "s11": s11}
        elif task.kind == "noise":
            values = {"nf": bench.noise_figure(task.path, task.corner, task.data, frequencies, task.folder)}
        else:
            measured = bench.intercept(task.path, task.corner, task.data, *task.pair, task.folder)
            values = {"iip3": [measured["iip3_dbm"]]}
        count = 1 if task.kind == "ip3" else len(frequencies)
        values = {key: check_values(f"{task.name} {key}", value, count) for key, value in values.items()}
    except Exception as error:
        message = f"{type(error).__name__}: {error}"
        reported = first_error(task.folder)
        if reported and reported not in message:
            message += f" (ngspice: {reported})"
        return Outcome(task, None, message, time.perf_counter() - start)
    return Outcome(task, values, None, time.perf_counter() - start)


def run_all(work, jobs, report=print):
    """Run the tasks on at most jobs worker processes. After the first failure no further run is started."""
    outcomes, failures = [], []
    total = len(work)
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(jobs, total)) as pool:
        futures = [pool.submit(run_task, task) for task in work]
        for future in concurrent.futures.as_completed(futures):
            if future.cancelled():
                continue
            try:
                outcome = future.result()
            except Exception as error:
                failures.append(f"a worker failed: {type(error).__name__}: {error}")
                report(f"extraction: a worker failed: {type(error).__name__}: {error}")
                for other in futures:
                    other.cancel()
                continue
            done = len(outcomes) + len(failures) + 1
            if outcome.error:
                failures.append(f"{outcome.task.name}: {outcome.error}")
                report(f"extraction: [{done:>2}/{total}] {outcome.task.name} FAILED after {outcome.seconds:.1f} s: "
                       f"{outcome.error}")
                for other in futures:
                    other.cancel()
                continue
            outcomes.append(outcome)
            report(f"extraction: [{done:>2}/{total}] {outcome.task.name} in {outcome.seconds:.1f} s")
    if failures:
        skipped = total - len(outcomes) - len(failures)
        raise ExtractionError("; ".join(failures) + (f"; {skipped} runs were not started" if skipped else ""))
    return outcomes


# Figures and table

def extreme(values, places, sense):
    """The least or greatest value and the place where it falls, the first such place on a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or values.size != len(places):
        raise ExtractionError(f"{values.size} values for {len(places)} places")
    if not np.all(np.isfinite(values)):
        raise ExtractionError(f"a value is not finite: {values.tolist()}")
    index = int(np.argmin(values) if sense == "least" else np.argmax(values))
    return float(values[index]), places[index]


def band_figures(outcomes, plan):
    """Each netlist's figure and its place at each corner: a frequency, or a tone pair for IIP3."""
    found = {}
    for outcome in outcomes:
        task = outcome.task
        key = (task.netlist, task.corner.name)
        entry = found.setdefault(key, {"iip3": {}})
        if task.kind == "ip3":
            entry["iip3"][task.pair] = float(outcome.values["iip3"][0])
        else:
            entry.update(outcome.values)
    figures = {}
    for label in NETLISTS:
        for corner in CORNERS:
            frequencies, pairs = plan[corner]
            entry = found.get((label, corner), {"iip3": {}})
            missing = [name for name in ("s21", "s11", "nf") if name not in entry]
            missing += [f"IIP3 at {low / 1e9:g}/{high / 1e9:g} GHz" for low, high in pairs if (low, high) not in entry["iip3"]]
            if missing:
                raise ExtractionError(f"{label} at {corner}: no {', '.join(missing)}")
            values = {}
            for name, label_text, sense, _ in FIGURES:
                if name == "iip3":
                    values[name] = extreme([entry["iip3"][pair] for pair in pairs], pairs, sense)
                else:
                    values[name] = extreme(entry[name], frequencies, sense)
            figures[label, corner] = values
    return figures


def margin(row, value):
    """Distance of a value inside the row's limit, negative when it misses."""
    return value - row.limit if row.sense == "min" else row.limit - value


def table(figures, rows):
    """One line per corner and figure: both netlists, the change, the limit and the margin after extraction."""
    lines = []
    for corner in CORNERS:
        for name, label, sense, unit in FIGURES:
            row = rows[name]
            before = figures["schematic", corner][name][0]
            after = figures["extracted", corner][name][0]
            lines.append({"corner": corner, "figure": f"{label} {sense}", "unit": unit, "schematic": before,
                          "extracted": after, "change": after - before,
                          "bound": ">=" if row.sense == "min" else "<=", "limit": row.limit,
                          "margin": margin(row, after)})
    return lines


def misses(lines):
    return [line for line in lines if line["margin"] < 0]


def place_text(place):
    if isinstance(place, tuple):
        return f"{place[0] / 1e9:.3f}/{place[1] / 1e9:.3f} GHz"
    return f"{place / 1e9:.3f} GHz"


def table_text(lines):
    text = [f"{'corner':<11}{'figure':<15}{'schematic':>12}{'extracted':>12}{'change':>11}{'limit':>12}{'margin':>11}"]
    for line in lines:
        unit = line["unit"]
        text.append(f"{line['corner']:<11}{line['figure']:<15}{line['schematic']:>8.2f} {unit:<3}"
                    f"{line['extracted']:>8.2f} {unit:<3}{line['change']:>+7.2f} {unit:<3}"
                    f"{line['bound']:>4} {line['limit']:>3g} {unit:<3}{line['margin']:>+7.2f} {unit:<3}")
    return text


def places_text(figures):
    text = ["where the extracted netlist's figures fall:"]
    for corner in CORNERS:
        parts = [f"{label} {sense} {figures['extracted', corner][name][0]:.2f} {unit} at "
                 f"{place_text(figures['extracted', corner][name][1])}" for name, label, sense, unit in FIGURES]
        text.append(f"{corner:<11}" + ", ".join(parts))
    return text


# Output files

def provenance(command, netlists, sizing, when):
    return {"command": command, "date": when, "sizing": (shown(sizing), sha256(sizing)),
            **{label: (shown(path), sha256(path)) for label, path in netlists.items()}}


def check_unchanged(before, after):
    """The netlists and the sizing file must be the same at the end of the runs as at their start."""
    for key in ("sizing",) + NETLISTS:
        if before[key][1] != after[key][1]:
            raise ExtractionError(f"{before[key][0]} changed while the runs were made; run again")


def write_csv(path, lines, origin):
    header = [f"# Generated by {SCRIPT} with: {origin['command']}",
              f"# Date: {origin['date']}"]
    header += [f"# {label} netlist: {origin[label][0]}, sha256 {origin[label][1]}" for label in NETLISTS]
    header.append(f"# sizing file: {origin['sizing'][0]}, sha256 {origin['sizing'][1]}")
    with path.open("w", newline="") as handle:
        handle.write("\n".join(header) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "figure", "unit", "schematic", "extracted", "change", "bound", "limit", "margin"])
        for line in lines:
            writer.writerow([line["corner"], line["figure"], line["unit"], f"{line['schematic']:.4f}",
                             f"{line['extracted']:.4f}", f"{line['change']:.4f}", line["bound"],
                             f"{line['limit']:g}", f"{line['margin']:.4f}"])


def write_rst(path, lines, origin):
    text = [f".. Generated by {SCRIPT}; do not edit, run the command below again.", "",
            f"Made on {origin['date']} with ``{origin['command']}``. "
            f"The schematic netlist ``{origin['schematic'][0]}`` has the sha256 ``{origin['schematic'][1]}``. "
            f"The extracted netlist ``{origin['extracted'][0]}`` has ``{origin['extracted'][1]}``, and the "
            f"sizing file ``{origin['sizing'][0]}`` has ``{origin['sizing'][1]}``.", "",
            ".. list-table::", "   :header-rows: 1", ""]
    text += ["   * - Corner", "     - Figure", "     - Schematic", "     - Extracted", "     - Change",
             "     - Limit", "     - Margin"]
    for line in lines:
        unit = line["unit"]
        bound = f"{line['limit']:g} {unit} or {'more' if line['bound'] == '>=' else 'less'}"
        text += [f"   * - {line['corner']}", f"     - {line['figure']}", f"     - {line['schematic']:.2f} {unit}",
                 f"     - {line['extracted']:.2f} {unit}", f"     - {line['change']:+.2f} {unit}",
                 f"     - {bound}", f"     - {line['margin']:+.2f} {unit}"]
    path.write_text("\n".join(text) + "\n")


# Command

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog=SCRIPT, description="S21, S11, NF and IIP3 of the signal path at every corner, from its schematic and "
                                 "its extracted netlist, against the specification's limits.")
    parser.add_argument("--schematic", default="build/netlist/cascode.spice", help="schematic netlist of cascode")
    parser.add_argument("--extracted", default="build/pex/cascode.spice", help="extracted netlist of cascode")
    parser.add_argument("--sizing", default="spec/cascode_sizing.toml", help="sizing file with the predictions")
    parser.add_argument("--spec", default="spec/lna.toml", help="sizing inputs, which name the limits file")
    parser.add_argument("--jobs", type=int, default=1, help="worker processes, each running one ngspice at a time")
    parser.add_argument("--out", default="build/extraction", help="folder of the tables and the run folders")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    command = " ".join([SCRIPT, shlex.join(argv)]) if argv else SCRIPT
    out = pathlib.Path(args.out)
    netlists = {"schematic": pathlib.Path(args.schematic), "extracted": pathlib.Path(args.extracted)}
    start = time.perf_counter()

    # Clear the tables of an earlier run, so that a failed run leaves none
    for name in (CSV_NAME, RST_NAME):
        (out / name).unlink(missing_ok=True)

    # Check every input, then run
    try:
        # Hash the files before they are read, so that a change during the run is caught at its end
        for label, path in (*netlists.items(), ("sizing", pathlib.Path(args.sizing))):
            if not path.is_file():
                raise ExtractionError(f"no {label} {'file' if label == 'sizing' else 'netlist'} at {path}")
        origin = provenance(command, netlists, args.sizing,
                            datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"))
        spec, corners, data, plan = read_inputs(netlists["schematic"], netlists["extracted"], args.sizing, args.spec)
        work = tasks(netlists, corners, data, plan, out / "runs")
        print(f"extraction: {len(work)} ngspice runs of {', '.join(shown(path) for path in netlists.values())} at "
              f"{', '.join(CORNERS)} on {min(args.jobs, len(work))} workers, one thread each", flush=True)
        outcomes = run_all(work, args.jobs, report=lambda line: print(line, flush=True))
        figures = band_figures(outcomes, plan)
        lines = table(figures, spec.rows)
        check_unchanged(origin, provenance(command, netlists, args.sizing, origin["date"]))
    except (ExtractionError, specs.SpecError, char.CharError, CascodeError, ngspice.SimulationError,
            bench.BenchError, OSError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        print(f"extraction: FAILED after {time.perf_counter() - start:.1f} s; no table was written", file=sys.stderr)
        return 2

    # Print and write the tables
    print("\n".join(table_text(lines)))
    print("\n".join(places_text(figures)))
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / CSV_NAME, lines, origin)
    write_rst(out / RST_NAME, lines, origin)
    print(f"extraction: wrote {out / CSV_NAME} and {out / RST_NAME} in {time.perf_counter() - start:.1f} s")
    missed = misses(lines)
    for line in missed:
        print(f"extraction: {line['figure']} at {line['corner']} misses its limit by {-line['margin']:.2f} "
              f"{line['unit']} after extraction", file=sys.stderr)
    print(f"extraction: {'every row is met' if not missed else f'{len(missed)} rows miss'} after extraction")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
