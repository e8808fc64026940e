# Sizing against an ngspice grid

import os

# Hold numpy's BLAS to one thread before numpy loads, so that the sizing call runs on one thread as ngspice does.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

import argparse
import itertools
import pathlib
import shutil
import sys
import time

from howtune import bench, bias, cascode, ngspice, schematic, size
from howtune.cli import parse_band

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "benchmark"
CORNERS = ("tt", "slow_hot", "fast_cold")
KEYS = ("current", "c_ex", "r_b", "l_d", "coupling")

# A bench error, an unread waveform or an unmatched sizing fails one point, and the grid goes on.
# The two-tone reader is loaded afresh by each intercept, so its error is caught as the ValueError it derives from.
POINT_ERRORS = (ngspice.SimulationError, bench.BenchError, schematic.SchematicError, ValueError)


def level_shares(levels):
    """Centres of equal cells of each range, on the search's own scale (current and coupling linear)."""
    return [(index + 0.5) / levels for index in range(levels)]


def grid(sizer, levels):
    return [sizer.variables(list(unit)) for unit in itertools.product(level_shares(levels), repeat=len(KEYS))]


def describe(variables):
    current, c_ex, r_b, l_d, coupling = variables
    return (f"current {current * 1e3:.3f} mA, c_ex {c_ex * 1e12:.3f} pF, r_b {r_b / 1e3:.3f} kohm, "
            f"l_d {l_d * 1e9:.3f} nH, coupling {coupling:.3f}")


def simulate(sizer, netlist, data, folder):
    """Least figures over the band at each corner, and the centre pair's IIP3 at tt."""
    results = {}
    for name in CORNERS:
        corner = sizer.corners[name]
        s21, s11 = bench.s_parameters(netlist, corner, data, sizer.frequencies, folder / f"sp_{name}")
        nf = bench.noise_figure(netlist, corner, data, sizer.frequencies, folder / f"noise_{name}")
        results[name] = {"s21": float(s21.min()), "s11": float(s11.max()), "nf": float(nf.max())}
    low, high = sizer.pairs[1]
    tones = bench.intercept(netlist, sizer.corners["tt"], data, low, high, folder / "ip3_tt")
    results["tt"]["iip3"] = float(tones["iip3_dbm"])
    return results


def least_slack(spec, figures):
    """Least slack, in tolerances, over the rows that figures hold, and where it is."""
    worst = None
    for corner, values in figures.items():
        for name, row in spec.rows.items():
            if name in values:
                slack = row.slack(values[name]) / row.tolerance
                if worst is None or slack < worst[0]:
                    worst = (slack, name, corner)
    return worst


def measured(prediction):
    """The prediction cut to what the grid simulates: every corner's band, and the centre pair at tt."""
    cut = {name: {key: prediction[name][key] for key in ("s21", "s11", "nf")} for name in CORNERS}
    cut["tt"]["iip3"] = prediction["tt"]["iip3_pairs"][1]
    return cut


def write_point(sizer, sizing, figures, folder, command):
    """Schematic, netlist and sizing file of one point, and the sizing data the testbenches read."""
    title = ["Cascode signal path of the sizing benchmark; do not edit", f"Command: {command}"]
    ports = [schematic.Port(name, direction) for name, direction in size.PORTS]
    cell = bias.design(sizing, sizer.table, sizer.setting, sizer.corners["tt"], sizer.spec.bias)
    schematic_path, _ = schematic.write(folder, size.CELL, title, ports, size.instances(sizing, cell.zero_to_supply))
    netlist = schematic.netlist(schematic_path, folder, command)
    sizing_path = folder / "cascode_sizing.toml"
    sizing_path.write_text(size.sizing_text(sizer, sizing, figures, command, cell))
    return netlist, size.read_sizing(sizing_path)[1]


def slack_text(worst):
    if worst is None:
        return "none"
    return f"{worst[0]:+.3f} ({worst[1]} at {worst[2]})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time one howtune size call against a brute-force ngspice grid.")
    parser.add_argument("--spec", default=str(ROOT / "spec" / "lna.toml"), help="sizing inputs")
    parser.add_argument("--band", default="1.71e9,1.98e9", help="band in Hz, low,high")
    parser.add_argument("--levels", type=int, default=2, help="levels per variable of the grid (default 2)")
    parser.add_argument("--limit", type=int, help="most grid points to simulate")
    args = parser.parse_args(argv)
    if args.levels < 1:
        parser.error("--levels must be 1 or more")
    if args.limit is not None and args.limit < 1:
        parser.error("--limit must be 1 or more")
    band = parse_band(args.band)

    # Start from an empty scratch folder
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    print(f"benchmark: {os.cpu_count()} CPUs; the sizing call, xschem and every ngspice run use one thread, "
          f"one process at a time")
    print(f"benchmark: scratch folder {schematic.shown_path(OUT)}")

    # Time the sizing call
    command = f"howtune size cascode --band {args.band} --spec {schematic.shown_path(args.spec)}"
    print(f"benchmark: {command}")
    start = time.perf_counter()
    sizer, chosen, prediction = size.run(args.spec, band, sizing_path=OUT / "size" / "cascode_sizing.toml",
                                         schematic_folder=OUT / "size", netlist_folder=OUT / "size",
                                         command=command)
    size_seconds = time.perf_counter() - start
    evaluations = sizer.evaluations
    q1 = chosen.q1_devices
    print(f"benchmark: size took {size_seconds:.2f} s for {evaluations} evaluations, Q1 of {q1}")

    # Simulate the chosen sizing as the grid's points are, outside both timings
    print("benchmark: simulating the size call's sizing in ngspice")
    start = time.perf_counter()
    try:
        data = size.read_sizing(OUT / "size" / "cascode_sizing.toml")[1]
        checked = simulate(sizer, OUT / "size" / f"{size.CELL}.spice", data, OUT / "size")
    except POINT_ERRORS as error:
        checked = None
        print(f"benchmark: the size call's sizing failed in ngspice: {type(error).__name__}: {error}")
    check_seconds = time.perf_counter() - start

    # List the grid
    shares = level_shares(args.levels)
    points = grid(sizer, args.levels)
    total = len(points)
    if args.limit is not None:
        points = points[:args.limit]
    print(f"benchmark: grid of {args.levels} levels per variable at shares {', '.join(f'{share:g}' for share in shares)} "
          f"of each range, Q1 of {q1}: {len(points)} of {total} points")

    # Build, write and simulate each point
    results = []
    unbuildable = []
    failed = []
    simulation_seconds = 0.0
    grid_start = time.perf_counter()
    for index, variables in enumerate(points, 1):
        label = f"grid: point {index}/{len(points)}"
        point_start = time.perf_counter()
        sizer.match_start = (6e-9, 0.4e-9)
        try:
            sizing = sizer.build(q1, *variables)
        except cascode.CascodeError as error:
            failed.append((index, f"build: {error}"))
            print(f"{label}: {describe(variables)}: build failed: {error}")
            continue
        if sizing is None:
            unbuildable.append(index)
            print(f"{label}: {describe(variables)}: cannot be built (no room for the shunt C)")
            continue
        folder = OUT / "grid" / f"point_{index:03d}"
        try:
            netlist, data = write_point(sizer, sizing, sizer.figures(sizing), folder,
                                        f"scripts/benchmark_size.py point {index}")
            simulation_start = time.perf_counter()
            figures = simulate(sizer, netlist, data, folder)
            simulation_seconds += time.perf_counter() - simulation_start
        except POINT_ERRORS as error:
            failed.append((index, f"{type(error).__name__}: {error}"))
            print(f"{label}: {describe(variables)}: failed: {type(error).__name__}: {error}")
            continue
        worst = least_slack(sizer.spec, figures)
        results.append((worst, index, variables, figures))
        print(f"{label}: {describe(variables)}: least slack {slack_text(worst)} "
              f"in {time.perf_counter() - point_start:.2f} s")
    grid_seconds = time.perf_counter() - grid_start

    # Compare the best grid point with the size call
    best = max(results, key=lambda entry: entry[0][0]) if results else None
    cut = measured(prediction)
    print()
    print("least S21, greatest S11 and NF over the band at each corner, and IIP3 of the centre pair at tt")
    print(f"{'row':<6}{'limit':>10}  {'corner':<11}{'predicted':>11}{'size ngspice':>14}{'grid best':>11}")
    for corner in CORNERS:
        for name in ("s21", "s11", "nf", "iip3"):
            if name not in cut[corner]:
                continue
            row = sizer.spec.rows[name]
            bound = f"{'>=' if row.sense == 'min' else '<='} {row.limit:g}"
            columns = [(cut[corner][name], 11), (checked[corner][name] if checked else None, 14),
                       (best[3][corner][name] if best else None, 11)]
            text = "".join(f"{value:>{width}.2f}" if value is not None else f"{'-':>{width}}"
                           for value, width in columns)
            print(f"{name:<6}{bound:>10}  {corner:<11}{text}")
    print(f"least slack in tolerances over these rows: predicted {slack_text(least_slack(sizer.spec, cut))}, "
          f"size ngspice {slack_text(least_slack(sizer.spec, checked) if checked else None)}, "
          f"grid best {slack_text(best[0] if best else None)}")
    print(f"least slack of the size call over every pair and corner, predicted: {slack_text(sizer.score(prediction))}")
    if best:
        print(f"grid best is point {best[1]}: {describe(best[2])}")
    print(f"size call: Q1 of {q1}, current {chosen.current * 1e3:.3f} mA, c_ex {chosen.c_ex.capacitance() * 1e12:.3f} pF, "
          f"r_b {chosen.r_b.resistance() / 1e3:.3f} kohm, l_d {chosen.l_d.inductance(sizer.centre) * 1e9:.3f} nH")
    where = f" (points {', '.join(str(index) for index in unbuildable)})" if unbuildable else ""
    print(f"grid: {len(points)} points, {len(results)} simulated, {len(unbuildable)} cannot be built{where}, "
          f"{len(failed)} failed")
    for index, message in failed:
        print(f"grid: point {index} failed: {message}")

    # Print the times and ratios
    size_per_evaluation = size_seconds / evaluations
    grid_per_point = grid_seconds / len(points)
    print()
    print("threads = 1")
    print(f"cpus = {os.cpu_count()}")
    print(f"size_seconds = {size_seconds:.3f}")
    print(f"size_evaluations = {evaluations}")
    print(f"size_seconds_per_evaluation = {size_per_evaluation:.5f}")
    print(f"check_seconds = {check_seconds:.3f}")
    print(f"grid_seconds = {grid_seconds:.3f}")
    print(f"grid_points = {len(points)}")
    print(f"grid_points_simulated = {len(results)}")
    print(f"grid_points_unbuildable = {len(unbuildable)}")
    print(f"grid_points_failed = {len(failed)}")
    print(f"grid_seconds_per_point = {grid_per_point:.3f}")
    if results:
        print(f"grid_ngspice_seconds_per_simulated_point = {simulation_seconds / len(results):.3f}")
    print(f"ratio_grid_to_size = {grid_seconds / size_seconds:.3f}")
    print(f"ratio_per_evaluation = {grid_per_point / size_per_evaluation:.1f}")
    return 1 if failed or checked is None else 0


if __name__ == "__main__":
    sys.exit(main())
