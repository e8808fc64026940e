# Extraction of cells that hold spirals

import argparse
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from layout import spiral

TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
PIN_TEXT = {"TopMetal1": (126, 2), "TopMetal2": (134, 2)}
DRAWING = {"TopMetal1": TOPMETAL1, "TopMetal2": TOPMETAL2}
LABEL_TEXT = (63, 0)

# The PCell draws each turn 10 nm further out than w + s, so the flats stand s + 10 nm apart.
PCELL_STEP = 0.01

# the feeds of a single turn are measured halfway between their pins and the turn
FEED_CUT = 15.0

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
SCALES = {"": 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ExtractionError(RuntimeError):
    pass


def is_spiral(cell):
    """An inductor2 as the kit's deck finds it: the marker and the device text inside one cell."""
    layout = cell.layout()
    marker = layout.find_layer(*spiral.MARKER)
    text = layout.find_layer(*LABEL_TEXT)
    if marker is None or text is None or cell.shapes(marker).is_empty():
        return False
    return any(shape.is_text() and shape.text_string.lower().startswith(spiral.PCELL) for shape in cell.shapes(text).each())


def spiral_cells(layout):
    return [cell for cell in layout.each_cell() if is_spiral(cell)]


def region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def cut(metal, y, left, right):
    """Pieces of a metal along a horizontal line, as (left, right) in dbu from left to right."""
    band = db.Region(db.Box(left - 1, y - 1, right + 1, y + 1))
    return sorted((piece.bbox().left, piece.bbox().right) for piece in (metal & band).each())


def measure(cell):
    """Width, space, inner diameter in um and turns of one spiral as drawn, with d by the deck's rule."""
    dbu = cell.layout().dbu
    top_metal = region(cell, TOPMETAL2)
    if top_metal.is_empty():
        raise ExtractionError(f"spiral {cell.name} has no TopMetal2")
    box = top_metal.bbox()
    outer = box.width()

    # across the middle of the octagon the turns are vertical flats, clear of crossings and feeds
    middle = box.top - outer // 2
    pieces = cut(top_metal, middle, box.left, box.right)
    centre = (box.left + box.right) / 2
    left = [piece for piece in pieces if piece[1] <= centre]
    right = [piece for piece in pieces if piece[0] >= centre]
    if not left or len(left) != len(right) or len(left) + len(right) != len(pieces):
        raise ExtractionError(f"spiral {cell.name}: {len(left)} turns on the left and {len(right)} on the right")
    turns = len(left)
    widths = {piece[1] - piece[0] for piece in pieces}
    if len(widths) != 1:
        raise ExtractionError(f"spiral {cell.name} has traces of unequal width: {sorted(w * dbu for w in widths)} um")
    width = widths.pop() * dbu
    gaps = {b[0] - a[1] for side in (left, right) for a, b in zip(side, side[1:])}
    if turns > 1:
        if len(gaps) != 1:
            raise ExtractionError(f"spiral {cell.name} has unequal spaces: {sorted(g * dbu for g in gaps)} um")
        space = gaps.pop() * dbu - PCELL_STEP
    else:
        feeds = cut(top_metal, box.bottom + round(FEED_CUT / dbu), box.left, box.right)
        if len(feeds) != 2:
            raise ExtractionError(f"spiral {cell.name}: {len(feeds)} feeds where a single turn has 2")
        space = (feeds[1][0] - feeds[0][1]) * dbu
    inner = (right[0][0] - left[-1][1]) * dbu
    diameter = outer * dbu - 2 * (turns - 1) * space - 2 * turns * width
    return {"width": round(width, 4), "space": round(space, 4), "diameter": round(diameter, 4),
            "turns": turns, "inner": round(inner, 4), "outer": round(outer * dbu, 4)}


def pins(cell):
    try:
        return spiral.find_pins(cell)
    except spiral.PinError as error:
        raise ExtractionError(str(error)) from None


def abstract(layout):
    """Empty each spiral cell down to its two pins; returns each spiral's measured geometry by cell name."""
    geometry = {}
    for cell in spiral_cells(layout):
        found = pins(cell)
        geometry[cell.name] = measure(cell)
        cell.clear()
        for name, (metal, box) in found.items():
            cell.shapes(layout.layer(*DRAWING[metal])).insert(box)
            cell.shapes(layout.layer(*PIN_TEXT[metal])).insert(db.Text(name, box.center().x, box.center().y))
    return geometry


def read_cell(cell, gds):
    """A cell of a GDS file, with the layout that holds it."""
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise ExtractionError(f"no GDS for {cell} at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds} has no cell {cell}")
    return layout, top


def flatten_around_spirals(top):
    """Bring every cell but the spirals up into the top cell, so that Magic sees one flat cell."""
    while True:
        inner = [instance for instance in top.each_inst() if not is_spiral(instance.cell)]
        if not inner:
            return
        for instance in inner:
            instance.flatten(1)


def read_ports(schematic, cell):
    """Port order of a cell from its schematic netlist."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE)
    for line in pathlib.Path(schematic).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            ports = [word for word in match.group(1).split() if "=" not in word]
            if ports:
                return ports
    raise ExtractionError(f"no .subckt {cell} with ports in {schematic}")


def magic_script(cell, gds, output, abstracts=()):
    """Magic commands that extract one cell; the abstract cells stay black boxes of a hierarchy."""
    # Braces keep a KLayout variant name such as inductor2$1 from Tcl's substitution.
    lines = ["crashbackups stop", "drc off", f"gds read {{{gds}}}"]
    for name in abstracts:
        lines += [f"load {{{name}}}", "property LEFview true"]
    lines += [
        f"load {{{cell}}}", "select top cell", "expand",
        "extract do local", "ext2spice lvs", "ext2spice cthresh 0", "extract no resistance",
        "extract all",
    ]
    if abstracts:
        lines += ["ext2spice hierarchy on", "ext2spice subcircuit top on", "ext2spice blackbox on"]
    else:
        lines += ["ext2spice hierarchy off"]
    lines += [f"ext2spice -o {output}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def run_magic(folder, script):
    rcfile = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / spiral.KIT / MAGICRC
    if not rcfile.is_file():
        raise ExtractionError(f"kit {spiral.KIT} has no Magic set-up at {rcfile}")
    (folder / "extract.tcl").write_text(script)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL,
    )
    (folder / "extract.log").write_text(result.stdout)
    if result.returncode != 0 or "exttospice finished." not in result.stdout:
        tail = " | ".join(result.stdout.strip().splitlines()[-3:])
        raise ExtractionError(f"Magic failed in {folder} (exit {result.returncode}): {tail}")
    return result.stdout


def substrate_net(ext_file):
    for line in pathlib.Path(ext_file).read_text().splitlines():
        if line.startswith("substrate "):
            return line.split()[1].strip('"')
    raise ExtractionError(f"Magic named no substrate net in {ext_file}")


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[kmunpf]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise ExtractionError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def magic_capacitance(cell, gds, folder):
    """Total capacitance in F that Magic extracts from the whole layout, spirals as plain metal."""
    _, top = read_cell(cell, gds)
    top.flatten(-1, True)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top.write(str(folder / "whole.gds"))
    run_magic(folder, magic_script(cell, "whole.gds", "whole.spice"))
    total = 0.0
    for line in (folder / "whole.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) == 4:
            total += spice_number(words[3])
    return total


def spice_value(value_um):
    return f"{value_um:.4f}".rstrip("0").rstrip(".") + "u"


def splice(netlist, cell, geometry, substrate, ports):
    """The top cell of Magic's netlist with every spiral call made a kit inductor device again."""
    blackbox_ports = {}
    body = None
    current = None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            if current == cell:
                body = []
            else:
                blackbox_ports[current] = words[2:]
            continue
        if words[0].lower() == ".ends":
            current = None
            continue
        if current == cell:
            body.append(line)
    if body is None:
        raise ExtractionError(f"Magic wrote no subcircuit {cell}")

    devices = []
    nets = set()
    replaced = 0
    for line in body:
        words = line.split()
        if words[0][0] in "Xx" and words[-1] in geometry:
            name = words[-1]
            terminals = dict(zip(blackbox_ports.get(name, []), words[1:-1]))
            if sorted(terminals) != ["LA", "LB"]:
                raise ExtractionError(f"spiral call {words[0]} has terminals {sorted(terminals)}, not LA and LB")
            shape = geometry[name]
            instance = re.sub(r"[^A-Za-z0-9_]", "_", words[0])
            devices.append(
                f"{instance} {terminals['LA']} {terminals['LB']} {substrate} inductor "
                f"w={spice_value(shape['width'])} s={spice_value(shape['space'])} "
                f"d={spice_value(shape['diameter'])} nr_r={shape['turns']}")
            nets.update((terminals["LA"], terminals["LB"], substrate))
            replaced += 1
        else:
            devices.append(line)
            nets.update(word for word in words[1:] if "=" not in word)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractionError(f"ports {', '.join(missing)} of {cell} are on no extracted net")
    if replaced == 0:
        raise ExtractionError(f"Magic's netlist of {cell} calls no spiral")
    return devices


def extract(cell, gds, schematic, folder):
    """Own extracted netlist of one cell that holds spirals; returns its text."""
    gds = pathlib.Path(gds)
    layout, top = read_cell(cell, gds)
    ports = read_ports(schematic, cell)

    flatten_around_spirals(top)
    geometry = abstract(layout)
    if not geometry:
        raise ExtractionError(f"{cell} holds no inductor2 spiral")
    layout.cleanup([top.cell_index()])

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top.write(str(folder / "abstract.gds"))
    run_magic(folder, magic_script(cell, "abstract.gds", "magic.spice", sorted(geometry)))
    devices = splice((folder / "magic.spice").read_text(), cell, geometry, substrate_net(folder / f"{cell}.ext"), ports)

    lines = [
        f"* {cell}: extracted by layout/extract.py from {gds.name}. Generated file.",
        "* Magic extracted the layout with each spiral emptied to its pins, and each spiral",
        "* stands again as the kit's inductor device with the deck's w, s, d and nr_r.",
        f".subckt {cell} {' '.join(ports)}",
        *devices,
        f".ends {cell}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract cells that hold inductor2 spirals.")
    parser.add_argument("cells", nargs="+", help="cells to extract")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    parser.add_argument("--schematic", default="build/netlist", help="folder of the schematic netlists")
    parser.add_argument("--out", default="build/pex", help="output folder")
    args = parser.parse_args(argv)
    status = 0
    for cell in args.cells:
        output = pathlib.Path(args.out) / f"{cell}.spice"
        try:
            text = extract(cell, pathlib.Path(args.gds) / f"{cell}.gds",
                           pathlib.Path(args.schematic) / f"{cell}.spice", pathlib.Path(args.out) / cell)
        except (ExtractionError, OSError) as error:
            print(f"extract {cell}: {error}", file=sys.stderr)
            output.unlink(missing_ok=True)
            status = 1
            continue
        output.write_text(text)
        print(f"writing {output}")
    return status


if __name__ == "__main__":
    sys.exit(main())
