# Schematic writer

import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

import jinja2

from howtune import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATES = pathlib.Path(__file__).resolve().parent / "templates"

DIRECTIONS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

# Grid of the drawing (xschem units)
COLUMNS = 4
COLUMN_PITCH = 300
ROW_PITCH = 240
PORT_X = -240
PORT_PITCH = 40
TITLE_X = -320
TITLE_BOTTOM = -100
TITLE_PITCH = 30


class SchematicError(ValueError):
    pass


@dataclasses.dataclass
class Port:
    name: str
    direction: str


@dataclasses.dataclass
class Instance:
    symbol: str
    name: str
    pins: dict
    params: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class KitSymbol:
    path: pathlib.Path
    pins: list
    format: str
    template: dict


def kit_folder():
    return ngspice.pdk_root() / ngspice.KIT / "libs.tech" / "xschem"


# Read xschem files

def braced(text, start, path):
    """Text of the brace group opening at start, unescaped, and the index after it."""
    depth = 0
    characters = []
    index = start
    while index < len(text):
        character = text[index]
        if character == "\\" and index + 1 < len(text):
            following = text[index + 1]
            characters.append(following if following in "\\{}" else character + following)
            index += 2
            continue
        if character == "{":
            depth += 1
            if depth > 1:
                characters.append(character)
        elif character == "}":
            depth -= 1
            if depth == 0:
                return "".join(characters), index + 1
            characters.append(character)
        else:
            characters.append(character)
        index += 1
    raise SchematicError(f"{path}: unclosed brace")


def tokens(text, path):
    """Words and brace groups of an xschem file, in order."""
    result = []
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
        elif text[index] == "{":
            group, index = braced(text, index, path)
            result.append(group)
        else:
            match = re.compile(r"[^\s{]+").match(text, index)
            result.append(match.group())
            index = match.end()
    return result


# Fields of each object after its letter, the last one being its attributes
FIELDS = {"v": 1, "G": 1, "K": 1, "V": 1, "S": 1, "F": 1, "E": 1, "L": 6, "B": 6, "A": 7, "T": 8, "N": 5, "C": 6}


def objects(text, path):
    """(letter, fields) of every object in an xschem file."""
    stream = tokens(text, path)
    result = []
    index = 0
    while index < len(stream):
        letter = stream[index]
        if letter == "P":
            count = int(stream[index + 2])
            size = 2 * count + 3
        elif letter in FIELDS:
            size = FIELDS[letter]
        else:
            raise SchematicError(f"{path}: cannot parse object {letter!r}")
        fields = stream[index + 1:index + 1 + size]
        if len(fields) != size:
            raise SchematicError(f"{path}: object {letter} is cut short")
        result.append((letter, fields))
        index += 1 + size
    return result


def attributes(text):
    """Attributes of an xschem property string as a dict, quotes removed."""
    result = {}
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
            continue
        match = re.compile(r"[^\s=]+").match(text, index)
        key = match.group()
        index = match.end()
        if index >= len(text) or text[index] != "=":
            result[key] = ""
            continue
        index += 1
        value = []
        quoted = False
        while index < len(text):
            character = text[index]
            if character == "\\" and index + 1 < len(text):
                value.append(text[index + 1])
                index += 2
                continue
            if character == '"':
                quoted = not quoted
            elif character.isspace() and not quoted:
                break
            else:
                value.append(character)
            index += 1
        result[key] = "".join(value)
    return result


def read_symbol(symbol):
    """Pins, format and template of a kit symbol such as sg13g2_pr/npn13G2.sym."""
    folder = kit_folder().resolve()
    parts = pathlib.PurePosixPath(str(symbol)).parts
    path = (folder / str(symbol)).resolve()
    inside = isinstance(symbol, str) and not symbol.startswith("/") and ".." not in parts
    if not inside or not symbol.endswith(".sym") or not path.is_file():
        raise SchematicError(f"unknown symbol {symbol}: not a symbol file under {folder}")

    pins = []
    properties = {}
    for letter, fields in objects(path.read_text(), path):
        if letter == "K":
            properties = attributes(fields[0])
        elif letter == "B" and fields[0] == "5":
            x1, y1, x2, y2 = (float(value) for value in fields[1:5])
            name = attributes(fields[5]).get("name")
            if not name:
                raise SchematicError(f"{path}: a pin has no name")
            pins.append((name, (x1 + x2) / 2, (y1 + y2) / 2))
    if not pins or "format" not in properties:
        raise SchematicError(f"{path}: no pins or no format, so it is not a device symbol")
    return KitSymbol(path, pins, properties["format"], attributes(properties.get("template", "")))


# Kit devices as instances

def number_text(value):
    return f"{value:.6g}"


def npn(name, collector, base, emitter, nx):
    return Instance("sg13g2_pr/npn13G2.sym", name, {"C": collector, "B": base, "E": emitter, "S": "GND"},
                    {"model": "npn13G2", "spiceprefix": "X", "Nx": str(nx)})


def rppd_chain(prefix, rppd, first, last, middle=None):
    """One rppd instance for each segment, in series from first to last, with middle at the centre joint."""
    nets = [first] + [f"{prefix}_{index}" for index in range(1, rppd.segments)] + [last]
    if middle:
        nets[rppd.segments // 2] = middle
    return [Instance("sg13g2_pr/rppd.sym", f"{prefix}_{index + 1}", {"P": nets[index], "M": nets[index + 1]},
                     {"model": "rppd", "w": number_text(rppd.width), "l": number_text(rppd.length),
                      "m": "1", "b": "0", "body": "GND", "spiceprefix": "X"})
            for index in range(rppd.segments)]


def mim_units(prefix, mim, plus, minus, first=1):
    """One cap_cmim instance for each unit, numbered from first."""
    return [Instance("sg13g2_pr/cap_cmim.sym", f"{prefix}_{index}", {"c0": plus, "c1": minus},
                     {"model": "cap_cmim", "w": number_text(mim.width), "l": number_text(mim.length),
                      "m": "1", "spiceprefix": "X"})
            for index in range(first, first + mim.units)]


# Check the inputs

def check_net(net, where):
    if not isinstance(net, str) or not IDENTIFIER.match(net):
        raise SchematicError(f"{where}: net name {net!r} is not a plain identifier")


def check_value(value, where):
    # Quotes, braces and blanks would change how xschem splits the attribute list.
    if not isinstance(value, str) or not value or re.search(r'[\s{}"\\]', value):
        raise SchematicError(f"{where}: value {value!r} must be a non-empty word without quotes or braces")


def check_ports(ports):
    seen = set()
    for port in ports:
        check_net(port.name, "port")
        if port.direction not in DIRECTIONS:
            raise SchematicError(f"port {port.name}: direction {port.direction!r} is not one of {', '.join(DIRECTIONS)}")
        # SPICE folds case, so GND and gnd are one node
        if port.name.lower() in seen:
            raise SchematicError(f"duplicate port name {port.name}")
        seen.add(port.name.lower())


def check_instance(instance):
    """Kit symbol of an instance whose name, pins and parameters fit it."""
    if not isinstance(instance.name, str) or not IDENTIFIER.match(instance.name):
        raise SchematicError(f"instance name {instance.name!r} is not a plain identifier")
    symbol = read_symbol(instance.symbol)
    where = f"{instance.name} ({instance.symbol})"

    names = [name for name, _, _ in symbol.pins]
    missing = [name for name in names if name not in instance.pins]
    extra = [name for name in instance.pins if name not in names]
    if missing or extra:
        raise SchematicError(f"{where}: pins do not match the symbol's {' '.join(names)}"
                             f" (missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'})")
    for name in names:
        check_net(instance.pins[name], f"{where} pin {name}")

    known = set(re.findall(r"@(\w+)", symbol.format)) | set(symbol.template)
    known -= {"name", "pinlist", "symname"}
    for key, value in instance.params.items():
        if key not in known:
            raise SchematicError(f"{where}: parameter {key!r} is not one of the symbol's {' '.join(sorted(known))}")
        check_value(value, f"{where} parameter {key}")

    # The template's body is the global net sub!, which would bypass the cell's ports.
    if "@body" in symbol.format:
        if "body" not in instance.params:
            raise SchematicError(f"{where}: give the substrate net as parameter body")
        check_net(instance.params["body"], f"{where} parameter body")
    return symbol


def check(cell, ports, instances):
    if not isinstance(cell, str) or not IDENTIFIER.match(cell):
        raise SchematicError(f"cell name {cell!r} is not a plain identifier")
    check_ports(ports)
    if not instances:
        raise SchematicError(f"cell {cell} has no instances")
    symbols = []
    seen = set()
    for instance in instances:
        symbols.append(check_instance(instance))
        if instance.name.lower() in seen:
            raise SchematicError(f"duplicate instance name {instance.name}")
        seen.add(instance.name.lower())
    return symbols


# Render from the templates

def text_group(text):
    """Brace group of an xschem text, escaped."""
    return "{" + re.sub(r"([\\{}])", r"\\\1", str(text)) + "}"


def number(value):
    return str(int(value)) if float(value).is_integer() else str(value)


def environment():
    loader = jinja2.FileSystemLoader(str(TEMPLATES))
    result = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                trim_blocks=True, lstrip_blocks=True, autoescape=False)
    result.filters["braced"] = text_group
    result.filters["number"] = number
    return result


def render_schematic(cell, title, ports, instances):
    symbols = check(cell, ports, instances)
    if isinstance(title, str):
        title = [title]
    title = [str(line) for line in title]
    if any("\n" in line for line in title):
        raise SchematicError("a title line holds a line break")

    # Place the title above the drawing
    texts = [{"text": line, "x": TITLE_X, "y": TITLE_BOTTOM - TITLE_PITCH * (len(title) - 1 - index)}
             for index, line in enumerate(title)]

    # Stack the ports left of the devices
    pins = []
    for index, port in enumerate(ports):
        flip = 0 if port.direction == "in" else 1
        pins.append({"symbol": DIRECTIONS[port.direction], "x": PORT_X, "y": PORT_PITCH * index, "flip": flip,
                     "name": f"p{index + 1}", "net": port.name})

    # Lay the devices out on a grid with a label at every pin
    placed = []
    labels = []
    for index, (instance, symbol) in enumerate(zip(instances, symbols)):
        x = COLUMN_PITCH * (index % COLUMNS)
        y = ROW_PITCH * (index // COLUMNS)
        placed.append({"symbol": instance.symbol, "x": x, "y": y, "name": instance.name,
                       "params": list(instance.params.items())})
        for name, pin_x, pin_y in symbol.pins:
            labels.append({"x": x + pin_x, "y": y + pin_y, "flip": 1 if pin_x > 0 else 0,
                           "name": f"l{len(labels) + 1}", "net": instance.pins[name]})

    return environment().get_template("schematic.sch.j2").render(
        texts=texts, pins=pins, instances=placed, labels=labels)


def render_symbol(cell, ports):
    if not isinstance(cell, str) or not IDENTIFIER.match(cell):
        raise SchematicError(f"cell name {cell!r} is not a plain identifier")
    check_ports(ports)
    if not ports:
        raise SchematicError(f"cell {cell} has no ports")

    # Put inputs on the left, outputs and bidirectional pins on the right
    left = [port for port in ports if port.direction == "in"]
    right = [port for port in ports if port.direction != "in"]
    rows = max(len(left), len(right))
    half_width = 60
    half_height = 10 * rows + 10

    pins = []
    for port in ports:
        side = left if port.direction == "in" else right
        y = 20 * side.index(port) - 10 * (len(side) - 1)
        sign = -1 if port.direction == "in" else 1
        pins.append({"name": port.name, "direction": port.direction, "x": sign * (half_width + 20), "y": y,
                     "inner": sign * half_width, "text_x": sign * (half_width - 5), "flip": 0 if sign < 0 else 1})

    return environment().get_template("symbol.sym.j2").render(
        pins=pins, half_width=half_width, half_height=half_height)


def write(folder, cell, title, ports, instances):
    """Write CELL.sch and CELL.sym in folder and return their paths."""
    schematic = render_schematic(cell, title, ports, instances)
    symbol = render_symbol(cell, ports)

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic_path = folder / f"{cell}.sch"
    symbol_path = folder / f"{cell}.sym"
    try:
        schematic_path.write_text(schematic)
        symbol_path.write_text(symbol)
    except OSError:
        schematic_path.unlink(missing_ok=True)
        symbol_path.unlink(missing_ok=True)
        raise
    return schematic_path, symbol_path


# Netlist with xschem

def shown_path(path):
    """Path relative to the project when it lies inside it."""
    path = pathlib.Path(path).resolve()
    if ROOT in path.parents:
        return path.relative_to(ROOT).as_posix()
    return str(path)


def last_lines(text, count=3):
    return " | ".join(line.strip() for line in text.strip().splitlines()[-count:])


def netlist(schematic_path, out_dir, command):
    """Netlist a schematic to out_dir/CELL.spice as xschem/Makefile does and return its path."""
    schematic_path = pathlib.Path(schematic_path).resolve()
    cell = schematic_path.stem
    if "\n" in command:
        raise SchematicError("the command for the netlist header holds a line break")
    if not schematic_path.is_file():
        raise SchematicError(f"no schematic {schematic_path}")
    xschem = shutil.which("xschem")
    if not xschem:
        raise SchematicError("xschem is not on PATH")
    rcfile = kit_folder() / "xschemrc"
    if not rcfile.is_file():
        raise SchematicError(f"kit {ngspice.KIT} is not installed: no {rcfile}")

    # Drop an old netlist first, so that a failed run leaves none behind
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out_path = out_dir / f"{cell}.spice"
    out_path.unlink(missing_ok=True)

    with tempfile.TemporaryDirectory(prefix="howtune_xschem_") as scratch:
        scratch = pathlib.Path(scratch)

        # xschem stops without a HOME and exits 1 without a netlist when HOME has no .xschem folder.
        home = pathlib.Path(os.environ.get("HOME") or scratch)
        (home / ".xschem").mkdir(parents=True, exist_ok=True)

        # The kit xschemrc builds its library paths from PDK, so another kit left in the environment
        # breaks it. It also reads PWD, which a shell would set to the folder xschem runs in.
        variables = dict(os.environ, HOME=str(home), PDK=ngspice.KIT, PDK_ROOT=str(ngspice.pdk_root()),
                         PWD=str(schematic_path.parent))

        # Option -r keeps xschem's messages, which it otherwise drops when output is redirected.
        tcl = f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH {{:{schematic_path.parent}}}"
        raw_name = f"{cell}.spice.raw"
        result = subprocess.run(
            [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", tcl,
             "-o", str(scratch), "-N", raw_name, str(schematic_path)],
            cwd=schematic_path.parent, env=variables, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        if result.returncode != 0:
            raise SchematicError(f"xschem failed on {schematic_path} (exit {result.returncode}): "
                                 f"{last_lines(result.stdout)}")
        raw_path = scratch / raw_name
        raw = raw_path.read_text() if raw_path.is_file() else ""

    # Check the raw netlist
    if not raw.strip():
        raise SchematicError(f"xschem wrote no netlist for {schematic_path} {last_lines(result.stdout)}".strip())
    if not re.search(rf"^\.subckt {re.escape(cell)} ", raw, re.MULTILINE):
        raise SchematicError(f"the netlist of {schematic_path} has no .subckt {cell} line")
    # xschem still exits 0 when a symbol is missing, so the netlist is checked for that.
    for line in raw.splitlines():
        if "IS MISSING" in line:
            raise SchematicError(f"the netlist of {schematic_path} names a missing symbol: {line.strip()}")

    # Head it with its origin and drop xschem's path comments
    kept = [line for line in raw.splitlines(keepends=True) if not re.match(r"\*\* s[cy][hm]_path:", line)]
    text = f"* Generated by xschem from {shown_path(schematic_path)} with {command}\n" + "".join(kept)
    # a folder beside the project whose name starts with the project's is another path
    if re.search(rf"{re.escape(str(ROOT))}(?=[/\s]|$)", text, re.MULTILINE):
        raise SchematicError(f"the netlist of {schematic_path} holds the project path {ROOT}")

    out_path.write_text(text)
    return out_path
