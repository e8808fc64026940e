# Drawn spirals against their netlists

import argparse
import pathlib
import re
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from layout import extract

TOLERANCE = 0.01


class CheckError(RuntimeError):
    pass


def spice_number(text):
    try:
        return extract.spice_number(text)
    except extract.ExtractionError as error:
        raise CheckError(str(error)) from None


def listed_spirals(path):
    """Each inductor instance of a netlist, with w, s, d in um and turns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no netlist at {path}")
    spirals = []
    for line in path.read_text().splitlines():
        positional = [word for word in line.split() if "=" not in word]
        if len(positional) < 2 or positional[0][0] not in "Xx" or positional[-1].lower() != "inductor":
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        missing = [key for key in ("w", "s", "d", "nr_r") if key not in fields]
        if missing:
            raise CheckError(f"{path}: inductor without {', '.join(missing)}: {line.strip()}")
        turns = spice_number(fields["nr_r"])
        if not turns.is_integer():
            raise CheckError(f"{path}: nr_r of {fields['nr_r']} is not a whole number: {line.strip()}")
        spirals.append({
            "name": line.split()[0],
            "width": spice_number(fields["w"]) * 1e6,
            "space": spice_number(fields["s"]) * 1e6,
            "diameter": spice_number(fields["d"]) * 1e6,
            "turns": int(turns),
        })
    return spirals


def drawn_spirals(gds, cell):
    """Measured geometry of every spiral placed in a cell, once for each placement."""
    try:
        layout, top = extract.read_cell(cell, gds)
    except extract.ExtractionError as error:
        raise CheckError(str(error)) from None
    extract.flatten_around_spirals(top)
    drawn = []
    for instance in top.each_inst():
        shape = extract.measure(instance.cell)
        drawn += [dict(shape, name=instance.cell.name)] * instance.size()
    return drawn


def same(drawn, listed, tolerance=TOLERANCE):
    if drawn["turns"] != listed["turns"]:
        return False
    return all(abs(drawn[key] - listed[key]) <= tolerance * abs(listed[key]) for key in ("width", "space", "diameter"))


def describe(spiral):
    return (f"w={spiral['width']:g} s={spiral['space']:g} d={spiral['diameter']:g} "
            f"turns={spiral['turns']}")


def compare(drawn, listed, source):
    """Pair every listed spiral with a drawn one; returns what is left unpaired on either side."""
    left = list(drawn)
    problems = []
    for spiral in listed:
        match = next((index for index, candidate in enumerate(left) if same(candidate, spiral)), None)
        if match is None:
            problems.append(f"{source}: {spiral['name']} ({describe(spiral)}) has no drawn spiral")
        else:
            left.pop(match)
    problems += [f"{source}: drawn {spiral['name']} ({describe(spiral)}) is in no instance" for spiral in left]
    return problems


def check(cell, gds, netlists):
    drawn = drawn_spirals(gds, cell)
    if not drawn:
        raise CheckError(f"{cell} holds no spiral")
    problems = []
    for netlist in netlists:
        listed = listed_spirals(netlist)
        print(f"{cell}: drawn {'; '.join(describe(spiral) for spiral in drawn)}; "
              f"{netlist}: {'; '.join(describe(spiral) for spiral in listed) or 'none'}")
        problems += compare(drawn, listed, netlist)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check drawn spirals against the netlists that carry them.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlists", nargs="+", default=["build/netlist", "build/pex"],
                        help="folders that hold CELL.spice")
    args = parser.parse_args(argv)
    problems = []
    for cell in args.cells:
        try:
            problems += check(cell, pathlib.Path(args.gds) / f"{cell}.gds",
                              [pathlib.Path(folder) / f"{cell}.spice" for folder in args.netlists])
        except (CheckError, extract.ExtractionError) as error:
            problems.append(f"{cell}: {error}")
    for problem in problems:
        print(f"FAIL {problem}")
    print("spiral geometry: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
