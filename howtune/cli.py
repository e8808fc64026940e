# Command line

import argparse
import pathlib
import subprocess
import sys

from howtune import cascade as cascading
from howtune import cascode
from howtune import char as characterisation
from howtune import ngspice, schematic
from howtune import size as sizing
from howtune import spec as specification
from howtune import tune as tuning

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"


def project_root():
    if not (ROOT / "Makefile").is_file() or not (ROOT / CONFIG).is_file():
        raise SystemExit(f"howtune: no project at {ROOT}; install howtune from a clone with pip install -e .")
    return ROOT


def run_make(*targets):
    root = project_root()
    print(f"howtune: make {' '.join(targets)} in {root}", flush=True)
    return subprocess.call(["make", "-C", str(root), *targets])


def layout(args):
    return run_make("gds", "netlists", "pex")


def char(args):
    # run() checks the plan and the kit before the first simulation and writes only at the end
    try:
        corners = characterisation.parse_corners(args.corners)
        nx = characterisation.parse_list(args.nx, int, "--nx")
        vce = characterisation.parse_list(args.vce, float, "--vce")
        out = pathlib.Path(args.out) if args.out else ROOT / "tests" / "cases" / f"{args.device}_char.csv"
        characterisation.run(args.device, corners, out, nx, vce, args.points, args.jobs, args.kit,
                             command=char_command(args, corners, nx, vce))
    except (characterisation.CharError, ngspice.SimulationError) as error:
        print(f"howtune char: {error}", file=sys.stderr)
        return 2
    return 0


def char_command(args, corners, nx, vce):
    """The command line that remakes the table, with only the options that differ from the defaults."""
    words = ["howtune", "char", args.device, "--corners", ",".join(corners)]
    if tuple(nx) != characterisation.NX:
        words += ["--nx", ",".join(str(count) for count in nx)]
    if tuple(vce) != characterisation.VCE:
        words += ["--vce", ",".join(f"{value:g}" for value in vce)]
    if args.points != characterisation.POINTS:
        words += ["--points", str(args.points)]
    if args.kit != ngspice.KIT:
        words += ["--kit", args.kit]
    return " ".join(words)


def parse_band(text):
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        raise specification.SpecError(f"--band must be two frequencies in Hz, low,high, not {text!r}") from None
    if len(values) != 2:
        raise specification.SpecError(f"--band must be two frequencies in Hz, low,high, not {text!r}")
    return tuple(values)


def shown(path):
    """A path as the command line would give it from the project's root, when it lies inside."""
    resolved = pathlib.Path(path).resolve()
    return str(resolved.relative_to(ROOT)) if resolved.is_relative_to(ROOT) else str(path)


def size(args):
    # everything is checked before the first file is written
    words = ["howtune", "size", args.block, "--spec", shown(args.spec)]
    if args.band is not None:
        words[3:3] = ["--band", args.band]
    try:
        band = parse_band(args.band) if args.band is not None else None
        out = pathlib.Path(args.out) if args.out else None
        sizing.run(args.spec, band,
                   sizing_path=out / "cascode_sizing.toml" if out else None,
                   schematic_folder=out, netlist_folder=out, command=" ".join(words), write_on_miss=out is not None)
    except sizing.RowMissed as error:
        print(f"howtune size: {error}", file=sys.stderr)
        return 1
    except (specification.SpecError, characterisation.CharError, cascode.CascodeError,
            schematic.SchematicError, ngspice.SimulationError) as error:
        print(f"howtune size: {error}", file=sys.stderr)
        return 2
    return 0


def cascade(args):
    try:
        stages = [cascading.read_stage(text) for text in args.stage]
        result = cascading.cascade(stages)
    except cascading.CascadeError as error:
        print(f"howtune cascade: {error}", file=sys.stderr)
        return 2
    print("\n".join(cascading.report(stages, result)))
    return 0


def print_figures(title, figures):
    print(title)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def tune(args):
    try:
        if args.termination == "emitter":
            figures = tuning.emitter(args.ic, args.temp)
            title = ("howtune tune emitter: common-mode emitter resistance of a differential pair, Eq. (3-18) of "
                     "\"An Ultra-Linear LNA for Base Stations\", section 3-4-2")
        else:
            if args.vce is None:
                raise tuning.TuneError("tune base needs --vce")
            table = tuning.read_table(args.table, args.kit)
            figures = tuning.base(table, args.ic, args.vce, args.corner, args.temp, args.nx, args.devices,
                                  args.frequency, args.spacing, args.collector)
            title = (f"howtune tune base: common-mode base resistance of a differential pair, Eq. (3-15), and the "
                     f"residual |2F(ds) + F(2s)| of Eq. (3-10) with 2 R_CM in each base; {args.devices} npn13G2 of "
                     f"Nx = {args.nx} a side at {args.corner}, {args.temp:g} C, V_CE {args.vce:g} V, collector "
                     f"{args.collector}, tones at {args.frequency:g} Hz spaced {args.spacing:g} Hz")
    except (tuning.TuneError, ngspice.SimulationError) as error:
        print(f"howtune tune: {error}", file=sys.stderr)
        return 2
    print_figures(title, figures)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="howtune", description="Size and sign off SiGe LNAs on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("layout", help="build the GDS of every cell, the schematic netlists and the spirals' own extraction").set_defaults(run=layout)

    char_parser = commands.add_parser("char", help="characterise an HBT from the kit's model in ngspice")
    char_parser.add_argument("device", help="device name, npn13G2")
    char_parser.add_argument("--corners", default="typ,fast,slow", help="comma-separated list of typ, fast and slow")
    char_parser.add_argument("--nx", default="1,4,8,10", help="emitter counts (default 1,4,8,10)")
    char_parser.add_argument("--vce", default="0.6,0.8,1.2", help="collector-emitter voltages in V (default 0.6,0.8,1.2)")
    char_parser.add_argument("--points", type=int, default=characterisation.POINTS, help="currents per sweep, 10 uA to 3 mA per emitter")
    char_parser.add_argument("--out", help="table to write (default tests/cases/DEVICE_char.csv)")
    char_parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one per core)")
    char_parser.add_argument("--kit", default=ngspice.KIT, help="kit folder under PDK_ROOT")
    char_parser.set_defaults(run=char)

    size_parser = commands.add_parser("size", help="size a block from the specification and write its schematic")
    size_parser.add_argument("block", choices=["cascode"], help="block to size: cascode")
    size_parser.add_argument("--spec", default="spec/lna.toml", help="sizing inputs (default spec/lna.toml)")
    size_parser.add_argument("--band", help="band in Hz, low,high (default: the band of the sizing inputs)")
    size_parser.add_argument("--out", help="folder for the sizing file, schematic, symbol and netlist "
                                           "(default: spec/, xschem/ and build/netlist/ of the project)")
    size_parser.set_defaults(run=size)

    cascade_parser = commands.add_parser("cascade", help="total gain, NF and IIP3 of stages in cascade")
    cascade_parser.add_argument("--stage", action="append", required=True,
                                help="stage file (gain_db, nf_db, iip3_dbm, optional iip2_dbm or a2), or a sizing "
                                     "file as PATH@CORNER; give one for each stage, in order")
    cascade_parser.set_defaults(run=cascade)

    tune_parser = commands.add_parser("tune", help="out-of-band tuning of a differential pair")
    tune_parser.add_argument("termination", choices=["emitter", "base"], help="emitter or base tuning")
    tune_parser.add_argument("--ic", type=float, required=True, help="collector current of each side in A")
    tune_parser.add_argument("--temp", type=float, default=27.0, help="temperature in C (default 27)")
    tune_parser.add_argument("--vce", type=float, help="V_CE in V (base tuning)")
    tune_parser.add_argument("--corner", default="typ", help="characterisation corner: typ, fast or slow (default typ)")
    tune_parser.add_argument("--nx", type=int, default=cascode.NX, help="emitters of each npn13G2 (default 10)")
    tune_parser.add_argument("--devices", type=int, default=1, help="npn13G2 in parallel on each side (default 1)")
    tune_parser.add_argument("--frequency", type=float, default=1.845e9, help="tone frequency in Hz (default 1.845e9)")
    tune_parser.add_argument("--spacing", type=float, default=10e6, help="tone spacing in Hz (default 10e6)")
    tune_parser.add_argument("--collector", default="cascode",
                             help="collector load: cascode (the emitter of a cascode device like the side) or ohm")
    tune_parser.add_argument("--table", default=str(tuning.TABLE), help="characterisation table")
    tune_parser.add_argument("--kit", default=ngspice.KIT, help="kit folder under PDK_ROOT")
    tune_parser.set_defaults(run=tune)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
