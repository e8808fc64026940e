# Extraction of cells that hold spirals and HBTs

import argparse
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import klayout.pex as pex
import scipy.sparse
import scipy.sparse.linalg

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from howtune import inductor
from layout import spiral, tech

TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
LABEL_TEXT = (63, 0)

# The PCell draws each turn 10 nm further out than w + s, so the flats stand s + 10 nm apart.
PCELL_STEP = 0.01

# the feeds of a single turn are measured halfway between their pins and the turn
FEED_CUT = 15.0

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
SCALES = {"": 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# npn13G2 cells of layout/hbt.py: the device inside TRANS, its terminal pins, and the tie ring around it
HBT_CELL = re.compile(r"npn13g2_nx(\d+)")
TRANS = (26, 0)
HBT_PINS = {"C": "Metal1", "B": "Metal1", "E": "Metal2"}

# metals from the bottom up, as GDS layer numbers, and each cut with the metals it joins
METALS = {metal: tech.LAYERS[metal][0] for metal in tech.METALS}
CUTS = {cut: (tech.LAYERS[cut][0], lower, upper) for (lower, upper), (cut, *_) in tech.CUTS.items()}
PIN, LABEL = 2, 25

# Layers whose texts name nets, as the sign-off reads them. Those of every cell below the top are
# dropped before flattening, so that each net is named by the top cell's own label.
NET_TEXT_LAYERS = {1, 5, 8, 10, 30, 31, 40, 46, 50, 67, 126, 134}

# Typical sheet resistance in ohm per square, from the kit's Magic technology file (extract section,
# the typical variants' resist lines), which agree with the kit's typical ITF (CONDUCTOR RPSQ).
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}

# Resistance of one cut in ohm and its drawn area in um2, from the kit's typical ITF (VIA RPV and
# AREA); the Magic technology file's contact lines give the same ohms for every cut.
VIA = {"Via1": (9.0, 0.0361), "Via2": (9.0, 0.0361), "Via3": (9.0, 0.0361), "Via4": (9.0, 0.0361),
       "TopVia1": (2.2, 0.1764), "TopVia2": (1.1, 0.81)}

# most pieces of one pin port
PIN_PIECES = 200

# Links of the reduced network above 1 Tohm are dropped; the network must stay connected without them.
LEAST_CONDUCTANCE = 1e-12


# tie of metal that only couples, high enough to leave every figure alone
FLOATING_TIE = 1e15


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


def hbt_emitters(cell):
    """Emitter count of an npn13G2 cell of layout/hbt.py, or None for any other cell."""
    match = HBT_CELL.fullmatch(cell.name)
    return int(match.group(1)) if match else None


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


def hbt_pins(cell):
    """The C, B and E pins of an npn13G2 cell: metal and box in dbu, from its pin shapes and their texts."""
    layout = cell.layout()
    texts = layout.find_layer(*LABEL_TEXT)
    labels = []
    if texts is not None:
        labels = [(shape.text_string, shape.text.trans.disp) for shape in cell.shapes(texts).each() if shape.is_text()]
    found = {}
    for metal in sorted(set(HBT_PINS.values())):
        index = layout.find_layer(METALS[metal], PIN)
        for shape in cell.shapes(index).each() if index is not None else ():
            box = shape.bbox()
            names = [name for name, point in labels if box.contains(point) and HBT_PINS.get(name) == metal]
            if len(names) != 1 or names[0] in found:
                raise ExtractionError(f"HBT {cell.name} has a {metal} pin at {box.to_dtype(layout.dbu)} without one of C, B, E")
            found[names[0]] = (metal, box)
    if sorted(found) != sorted(HBT_PINS):
        raise ExtractionError(f"HBT {cell.name} has pins {sorted(found) or 'none'}, where C, B and E are needed")
    return found


@dataclasses.dataclass
class Device:
    """One placed spiral or HBT: its unique name, its cell, where it sits in the top cell, and its pins."""

    name: str
    kind: str
    cell: str
    trans: db.ICplxTrans
    pins: dict
    shape: dict

    def placed(self):
        """{terminal: (metal, polygon)} in the top cell's coordinates."""
        return {terminal: (metal, self.trans * db.Polygon(box)) for terminal, (metal, box) in self.pins.items()}


def plain(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def find_devices(top):
    """Every placed spiral and HBT below the top cell, each named after the cell that places it.

    A device placed straight in the top cell takes its own cell's name instead. Devices that share a
    name are numbered from 1, left to right and then bottom up.
    """
    pins_of, shapes_of, found = {}, {}, []

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = instance.cell
            kind = "spiral" if is_spiral(child) else "hbt" if hbt_emitters(child) else None
            for element in instance.cell_inst.each_cplx_trans():
                placed = trans * element
                if kind is None:
                    walk(child, placed)
                    continue
                if child.cell_index() not in pins_of:
                    if kind == "spiral":
                        pins_of[child.cell_index()], shapes_of[child.cell_index()] = pins(child), measure(child)
                    else:
                        pins_of[child.cell_index()], shapes_of[child.cell_index()] = hbt_pins(child), {"nx": hbt_emitters(child)}
                base = plain(child.name.split("$")[0] if cell.cell_index() == top.cell_index() else cell.name)
                found.append((base, kind, child, placed))

    walk(top, db.ICplxTrans())
    counts = {}
    for base, *_ in found:
        counts[base] = counts.get(base, 0) + 1
    devices, numbers = [], {}
    for base, kind, child, placed in sorted(found, key=lambda item: (item[0], item[3].disp.x, item[3].disp.y)):
        numbers[base] = numbers.get(base, 0) + 1
        name = base if counts[base] == 1 and base != plain(top.name) else f"{base}_{numbers[base]}"
        devices.append(Device(name, kind, child.name, placed, pins_of[child.cell_index()], shapes_of[child.cell_index()]))
    names = [device.name for device in devices]
    if len(set(names)) != len(names) or plain(top.name) in names:
        raise ExtractionError(f"device names collide: {', '.join(sorted(names))}")
    return devices


def drop_lower_labels(layout, top):
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            if layout.get_info(index).layer in NET_TEXT_LAYERS:
                shapes = cell.shapes(index)
                for shape in [shape for shape in shapes.each() if shape.is_text()]:
                    shapes.erase(shape)


def hollow(layout, cell):
    """Leave only the tie ring of an HBT cell, which joins the wiring; empty a spiral cell."""
    if is_spiral(cell):
        cell.clear()
        return
    index = layout.find_layer(*TRANS)
    if index is None or cell.shapes(index).is_empty():
        raise ExtractionError(f"HBT {cell.name} has no TRANS marker")
    inside = cell.bbox_per_layer(index)
    for layer in layout.layer_indexes():
        shapes = cell.shapes(layer)
        for shape in [shape for shape in shapes.each() if shape.bbox().overlaps(inside) or inside.contains(shape.bbox().center())]:
            shapes.erase(shape)


def abstract(layout, top):
    """Flatten all but the devices into the top cell, and place each device as a cell of its own pins.

    Returns the devices, each of whose abstract cells bears the device's name.
    """
    devices = find_devices(top)
    drop_lower_labels(layout, top)
    for index in {layout.cell(device.cell).cell_index() for device in devices}:
        hollow(layout, layout.cell(index))
    top.flatten(-1, True)
    for device in devices:
        cell = layout.create_cell(device.name)
        for terminal, (metal, box) in device.pins.items():
            cell.shapes(layout.layer(METALS[metal], 0)).insert(box)
            centre = box.center()
            cell.shapes(layout.layer(METALS[metal], PIN)).insert(db.Text(terminal, centre.x, centre.y))
        top.insert(db.CellInstArray(cell.cell_index(), device.trans))
    return devices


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
    schematic = pathlib.Path(schematic)
    if not schematic.is_file():
        raise ExtractionError(f"no schematic netlist of {cell} at {schematic}")
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE)
    for line in schematic.read_text().splitlines():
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
    layout, top = read_cell(cell, gds)
    drop_lower_labels(layout, top)
    top.flatten(-1, True)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top.write(str(folder / "whole.gds"))
    run_magic(folder, magic_script(cell, "whole.gds", "whole.spice"))
    total = 0.0
    for line in (folder / "whole.spice").read_text().splitlines():
        words = line.split()
        # Magic marks a capacitor to a net without a DC path with a trailing comment.
        if words and words[0][0] in "Cc" and (len(words) == 4 or len(words) > 4 and words[4] == "$"):
            total += spice_number(words[3])
    return total


def spice_value(value_um):
    return f"{value_um:.4f}".rstrip("0").rstrip(".") + "u"


def read_magic(netlist, cell):
    """The top cell's lines of Magic's netlist, and the port order of each black box."""
    blackbox_ports = {}
    body = None
    current = None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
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
    return plain_nodes(body), blackbox_ports


def plain_nodes(body):
    """Magic's lines with every node a plain identifier and no trailing comment.

    Magic names an unlabelled net after a point on it, such as a_n1169_17353#, which spicelib and the
    sign-off's reading refuse. In every line the words between the name and the last positional word
    (the model or the value) are nodes.
    """
    spelled, taken = {}, set()

    def renamed(node):
        if node not in spelled:
            word = plain(node)
            while word in taken:
                word += "_"
            spelled[node] = word
            taken.add(word)
        return spelled[node]

    # labelled nets keep their names whatever Magic met first
    for line in body:
        words = line.split("$")[0].split()
        for node in [word for word in words[1:] if "=" not in word][:-1]:
            if plain(node) == node:
                renamed(node)
    lines = []
    for line in body:
        words = line.split("$")[0].split()
        positional = [index for index, word in enumerate(words) if index and "=" not in word][:-1]
        lines.append(" ".join(renamed(word) if index in positional else word for index, word in enumerate(words)))
    return lines


def calls(body, blackbox_ports, devices):
    """{device name: {terminal: Magic's net}} from the black-box calls."""
    found = {}
    for line in body:
        words = line.split()
        if words[0][0] not in "Xx" or words[-1] not in devices:
            continue
        device = devices[words[-1]]
        terminals = dict(zip(blackbox_ports.get(device.name, []), words[1:-1]))
        if sorted(terminals) != sorted(device.pins):
            raise ExtractionError(f"{device.kind} call {words[0]} has terminals {sorted(terminals)}, "
                                  f"not {' and '.join(sorted(device.pins))}")
        found[device.name] = terminals
    return found


def device_line(device, nodes, substrate):
    if device.kind == "spiral":
        shape = device.shape
        return (f"X{device.name} {nodes['LA']} {nodes['LB']} {substrate} inductor "
                f"w={spice_value(shape['width'])} s={spice_value(shape['space'])} "
                f"d={spice_value(shape['diameter'])} nr_r={shape['turns']}")
    return f"X{device.name} {nodes['C']} {nodes['B']} {nodes['E']} {substrate} npn13G2 Nx={device.shape['nx']}"


def splice(body, blackbox_ports, devices, substrate, ports, cell, terminal_nodes=None):
    """The top cell's lines with every black-box call made a kit device again.

    terminal_nodes gives {(device, terminal): node} for terminals that have a node of their own.
    """
    devices = {device.name: device for device in devices}
    terminal_nodes = terminal_nodes or {}
    nets_of = calls(body, blackbox_ports, devices)
    missing = sorted(set(devices) - set(nets_of))
    if missing:
        raise ExtractionError(f"Magic's netlist of {cell} calls no {', '.join(missing)}")
    lines = []
    nets = set()
    for line in body:
        words = line.split()
        if words[0][0] in "Xx" and words[-1] in devices:
            device = devices[words[-1]]
            nodes = {terminal: terminal_nodes.get((device.name, terminal), net) for terminal, net in nets_of[device.name].items()}
            lines.append(device_line(device, nodes, substrate))
            nets.update(nets_of[device.name].values())
            nets.add(substrate)
        else:
            lines.append(line)
            nets.update(word for word in words[1:] if "=" not in word)
    absent = [port for port in ports if port not in nets]
    if absent:
        raise ExtractionError(f"ports {', '.join(absent)} of {cell} are on no extracted net")
    return lines, nets_of


# Wire resistance

def rextractor_tech():
    tech = pex.RExtractorTech()
    for metal, sheet in SHEET.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = METALS[metal]
        conductor.resistance = sheet
        tech.add_conductor(conductor)
    for name, (number, below, above) in CUTS.items():
        ohms, area = VIA[name]
        via = pex.RExtractorTechVia()
        via.cut_layer = number
        via.bottom_conductor = METALS[below]
        via.top_conductor = METALS[above]
        via.resistance = ohms * area
        tech.add_via(via)
    return tech


@dataclasses.dataclass
class Label:
    text: str
    metal: str
    point: db.Point


def top_labels(layout, top):
    """Texts of the top cell itself on a metal's label layer."""
    found = []
    for metal, number in METALS.items():
        index = layout.find_layer(number, LABEL)
        if index is not None:
            found += [Label(shape.text_string, metal, shape.text.trans.disp) for shape in top.shapes(index).each() if shape.is_text()]
    return found


def wiring(layout, top):
    """Connectivity of the metals and cuts of a flat copy of the top cell."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    copy = flat.create_cell(top.name)
    copy.copy_tree(top)
    copy.flatten(-1, True)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, copy, []))
    regions = {}
    for metal, number in METALS.items():
        index = flat.find_layer(number, 0)
        regions[metal] = netlist.make_layer(index if index is not None else flat.layer(number, 0), metal)
        netlist.connect(regions[metal])
    for name, (number, below, above) in CUTS.items():
        index = flat.find_layer(number, 0)
        regions[name] = netlist.make_layer(index if index is not None else flat.layer(number, 0), name)
        netlist.connect(regions[name])
        netlist.connect(regions[name], regions[below])
        netlist.connect(regions[name], regions[above])
    netlist.extract_netlist()
    return netlist, regions, flat


def reduce(network, names):
    """Resistors among the named nodes of an RNetwork, every other node eliminated exactly.

    names maps a port node's object id to a key. Nodes that share a key, or that a resistor of 0 ohm
    joins, become one.
    Returns [(group, group, ohms)] and {group: [keys]}, a group being a number.
    """
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def join(a, b):
        if root(a) != root(b):
            parent[root(a)] = root(b)

    links = []
    for element in network.each_element():
        a, b, ohms = element.a().object_id(), element.b().object_id(), element.resistance()
        if ohms > 0:
            links.append((a, b, ohms))
        else:
            join(a, b)

    # the pieces of one pin are one node
    first = {}
    for node, key in names.items():
        join(node, first.setdefault(key, node))

    # ports first, then the inner nodes to eliminate
    groups = {}
    for node, key in names.items():
        groups.setdefault(root(node), []).append(key)
    kept = sorted(groups, key=lambda node: sorted(map(str, groups[node])))
    inner = sorted({root(node) for a, b, _ in links for node in (a, b)} - set(kept))
    order = {node: index for index, node in enumerate(kept + inner)}
    rows, columns, values = [], [], []
    for a, b, ohms in links:
        i, j = order[root(a)], order[root(b)]
        if i != j:
            rows += [i, j, i, j]
            columns += [i, j, j, i]
            values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
    count, ports = len(order), len(kept)
    matrix = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(count, count))

    # Kron reduction: the ports' conductance matrix with the inner nodes solved out
    reduced = matrix[:ports, :ports].toarray()
    if inner:
        solved = scipy.sparse.linalg.splu(matrix[ports:, ports:].tocsc()).solve(matrix[ports:, :ports].toarray())
        reduced -= matrix[:ports, ports:] @ solved
    resistors = [(i, j, -1.0 / reduced[i, j]) for i in range(ports) for j in range(i + 1, ports)
                 if -reduced[i, j] > LEAST_CONDUCTANCE]
    return resistors, {index: sorted(groups[node], key=str) for index, node in enumerate(kept)}


def connected(groups, resistors):
    parent = {group: group for group in groups}

    def root(group):
        while parent[group] != group:
            group = parent[group]
        return group

    for a, b, _ in resistors:
        parent[root(a)] = root(b)
    return len({root(group) for group in groups}) <= 1


def pin_nets(netlist, regions, devices, labels):
    """The nets that reach device pins: [(net, [(device, terminal, metal, polygon)], [Label])]."""
    probed = []
    for label in labels:
        net = netlist.probe_net(regions[label.metal], label.point)
        if net is not None:
            probed.append((net.cluster_id, label))
    found = {}
    for device in devices:
        for terminal, (metal, polygon) in sorted(device.placed().items()):
            net = netlist.probe_net(regions[metal], polygon.bbox().center())
            if net is None:
                raise ExtractionError(f"{device.name} pin {terminal} lies on no {metal}")
            found.setdefault(net.cluster_id, (net, []))[1].append((device, terminal, metal, polygon))
    nets = []
    for cluster, (net, placed) in found.items():
        nets.append((net, placed, [label for key, label in probed if key == cluster]))
    return sorted(nets, key=lambda item: (item[1][0][0].name, item[1][0][1]))


def pieces(polygon):
    """A pin box cut across its length into near squares.

    The square-counting extractor joins a polygon port to its wire at one place, so a long pin, such
    as an HBT's base strip with its row of vias, would add the strip's own length. Its pieces are
    ports of the same pin, which together hold the whole pin at one potential.
    """
    box = polygon.bbox()
    if not polygon.is_box():
        return [polygon]
    long, short = max(box.width(), box.height()), min(box.width(), box.height())
    count = min(PIN_PIECES, max(1, math.ceil(long / max(short, 1))))
    if box.width() >= box.height():
        edges = [box.left + round(box.width() * index / count) for index in range(count + 1)]
        return [db.Polygon(db.Box(a, box.bottom, b, box.top)) for a, b in zip(edges, edges[1:])]
    edges = [box.bottom + round(box.height() * index / count) for index in range(count + 1)]
    return [db.Polygon(db.Box(box.left, a, box.right, b)) for a, b in zip(edges, edges[1:])]


def net_network(extractor, tech, netlist, regions, net, label, placed):
    """Resistors of one net between its label and each of its pins: [(key, key, ohms)], keys being
    None for the label and (device name, terminal) for a pin."""
    geometry = {}
    for layer, shapes in regions.items():
        found = netlist.shapes_of_net(net, shapes, True)
        if not found.is_empty():
            geometry[METALS.get(layer) or CUTS[layer][0]] = found.merged()
    vertex_ports = {METALS[label.metal]: [label.point]}
    polygon_ports, keys = {}, {(METALS[label.metal], "vertex", 0): None}
    for device, terminal, metal, polygon in placed:
        layer = METALS[metal]
        for piece in pieces(polygon):
            polygon_ports.setdefault(layer, []).append(piece)
            keys[(layer, "polygon", len(polygon_ports[layer]) - 1)] = (device.name, terminal)
    network = extractor.extract(tech, geometry, vertex_ports, polygon_ports)

    names = {}
    for node in network.each_node():
        if node.type() == pex.RNode.VertexPort:
            names[node.object_id()] = keys[(node.layer(), "vertex", node.port_index())]
        elif node.type() == pex.RNode.PolygonPort:
            names[node.object_id()] = keys[(node.layer(), "polygon", node.port_index())]
    lost = [key for key in keys.values() if key not in names.values()]
    if lost:
        raise ExtractionError(f"the R extraction of net {label.text} lost its ports {lost}")
    resistors, groups = reduce(network, names)
    if not connected(groups, resistors):
        raise ExtractionError(f"the wires of net {label.text} do not join all its pins")
    return resistors, groups


def wire_resistance(layout, top, devices, nets_of, substrate):
    """Resistors of every net that reaches a device pin, with a node of its own for each pin.

    Returns the resistor lines, {(device, terminal): node}, and notes for the header.
    """
    netlist, regions, _ = wiring(layout, top)
    tech = rextractor_tech()
    extractor = pex.RNetExtractor(layout.dbu)
    lines, nodes, notes = [], {}, []
    for net, placed, labels in pin_nets(netlist, regions, devices, top_labels(layout, top)):
        where = ", ".join(f"{device.name} {terminal}" for device, terminal, *_ in placed)
        magic = {nets_of[device.name][terminal] for device, terminal, *_ in placed}
        if not labels and magic == {substrate}:
            # Metal that reaches the substrate net only through its ties has no label to measure from.
            notes.append(f"{where}: on {substrate} through the substrate only, without wire resistance")
            continue
        if len(labels) != 1:
            found = f"{len(labels)} labels ({', '.join(label.text for label in labels)})" if labels else "no label"
            raise ExtractionError(f"the metal of {where} has {found} in the top cell, where exactly one is needed")
        label = labels[0]
        if magic != {plain(label.text)}:
            raise ExtractionError(f"Magic puts {where} on {', '.join(sorted(magic))}, but their metal carries the label {label.text}")

        resistors, groups = net_network(extractor, tech, netlist, regions, net, label, placed)
        name = plain(label.text)
        node_of = {}
        for group, keys in groups.items():
            # A pin that no resistance parts from the label shares the net's node.
            node_of[group] = name if None in keys else f"{name}__{keys[0][0]}_{keys[0][1]}"
            for key in keys:
                if key is not None:
                    nodes[key] = node_of[group]
        for a, b, ohms in resistors:
            lines.append(f"Rwire{len(lines)} {node_of[a]} {node_of[b]} {ohms:.6g}")
    return lines, nodes, notes


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def extract(cell, gds, schematic, folder, resistance=False):
    """Own extracted netlist of one cell that holds spirals or HBTs; returns its text."""
    gds = pathlib.Path(gds)
    layout, top = read_cell(cell, gds)
    ports = read_ports(schematic, cell)

    devices = abstract(layout, top)
    if not devices:
        raise ExtractionError(f"{cell} holds no inductor2 spiral and no npn13G2 cell")
    layout.cleanup([top.cell_index()])

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top.write(str(folder / "abstract.gds"))
    run_magic(folder, magic_script(cell, "abstract.gds", "magic.spice", [device.name for device in devices]))
    body, blackbox_ports = read_magic((folder / "magic.spice").read_text(), cell)
    substrate = substrate_net(folder / f"{cell}.ext")
    lines, nets_of = splice(body, blackbox_ports, devices, substrate, ports, cell)
    resistors, notes = [], []
    if resistance:
        resistors, nodes, notes = wire_resistance(layout, top, devices, nets_of, substrate)
        lines, _ = splice(body, blackbox_ports, devices, substrate, ports, cell, nodes)

    floating = floating_ties([*lines, *resistors], ports, substrate)
    spirals = sum(device.kind == "spiral" for device in devices)
    hbts = len(devices) - spirals
    header = [
        f"* {cell}: extracted by layout/extract.py from {gds.name}. Generated file.",
        f"* Magic extracted the layout with each device emptied to its pins ({count(spirals, 'spiral')}, {count(hbts, 'HBT')}).",
        "* Each spiral stands again as the kit's inductor device with the deck's w, s, d and nr_r, and",
        "* each HBT as the kit's npn13G2 with the Nx of its cell, on the substrate net.",
    ]
    if resistance:
        header += [
            "* Wire resistance of the nets that reach a device pin comes from KLayout's RNetExtractor, with",
            "* a node for each pin (NET__DEVICE_PIN) and the net's own name at its label, where Magic's",
            f"* devices and capacitors stay. Links above {1 / LEAST_CONDUCTANCE:.0e} ohm are dropped.",
            *(f"* {note}" for note in notes),
        ]
    if floating:
        header.append(f"* Metal that only couples ({count(len(floating), 'node')}, such as rppd bodies) is tied to "
                      f"{substrate} through {FLOATING_TIE:.0e} ohm, for ngspice's operating point.")
    text = [*header, f".subckt {cell} {' '.join(ports)}", *lines, *resistors, *floating, f".ends {cell}"]
    return "\n".join(text) + "\n"


def floating_ties(lines, ports, substrate):
    """A resistor to the substrate net from each node that only capacitors reach."""
    coupled, wired = set(), set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Cc":
            coupled.update(words[1:3])
        elif words[0][0] in "Rr":
            wired.update(words[1:3])
        else:
            wired.update(words[1:-1])
    loose = sorted(coupled - wired - set(ports) - {substrate, "0"})
    return [f"Rfloat{index} {node} {substrate} {FLOATING_TIE:g}" for index, node in enumerate(loose)]


def capacitance(cell, gds, text, folder):
    """Magic's capacitance of the whole layout, the wiring capacitance of an extraction, and the
    oxide capacitance that the inductor model holds for each spiral, all in F."""
    whole = magic_capacitance(cell, gds, folder)
    wiring = oxide = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) == 4:
            wiring += spice_number(words[3])
        elif len(words) > 4 and words[0][0] in "Xx" and words[4] == "inductor":
            fields = {key: spice_number(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}
            oxide += inductor.Spiral(fields["w"], fields["s"], fields["d"], int(fields["nr_r"])).elements()["cox"]
    return whole, wiring, oxide


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract cells that hold inductor2 spirals or npn13G2 cells.")
    parser.add_argument("cells", nargs="+", help="cells to extract")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    parser.add_argument("--schematic", default="build/netlist", help="folder of the schematic netlists")
    parser.add_argument("--out", default="build/pex", help="output folder")
    parser.add_argument("--resistance", action="store_true", help="add the wire resistance of the nets at device pins")
    parser.add_argument("--capacitance", action="store_true",
                        help="print Magic's capacitance of the whole layout beside the extraction's and the spirals' oxide")
    args = parser.parse_args(argv)
    status = 0
    for cell in args.cells:
        output = pathlib.Path(args.out) / f"{cell}.spice"
        try:
            text = extract(cell, pathlib.Path(args.gds) / f"{cell}.gds", pathlib.Path(args.schematic) / f"{cell}.spice",
                           pathlib.Path(args.out) / cell, args.resistance)
        except (ExtractionError, OSError) as error:
            print(f"extract {cell}: {error}", file=sys.stderr)
            output.unlink(missing_ok=True)
            status = 1
            continue
        output.write_text(text)
        print(f"writing {output}")
        if args.capacitance:
            try:
                whole, wiring, oxide = capacitance(cell, pathlib.Path(args.gds) / f"{cell}.gds", text,
                                                   pathlib.Path(args.out) / cell / "whole")
            except (ExtractionError, OSError) as error:
                print(f"extract {cell}: capacitance: {error}", file=sys.stderr)
                status = 1
                continue
            print(f"{cell}: Magic finds {whole * 1e15:.4g} fF on the whole layout; the extraction holds {wiring * 1e15:.4g} fF "
                  f"of wiring ({wiring / whole:.1%}), and its spirals' model {oxide * 1e15:.4g} fF of oxide")
    return status


if __name__ == "__main__":
    sys.exit(main())
