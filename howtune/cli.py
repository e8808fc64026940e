# Command line

import argparse
import pathlib
import subprocess
import sys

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
    return run_make("gds", "netlists")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="howtune", description="Size and sign off SiGe LNAs on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("layout", help="build the GDS of every cell and the schematic netlists").set_defaults(run=layout)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
