# Device probes of the top cell's testbenches

import argparse
import dataclasses
import pathlib
import re
import sys
import tempfile

from spicelib import SpiceEditor

ROOT = pathlib.Path(__file__).resolve().parent.parent

# kit devices that the probes cover, and the terminals of each
HBT_MODELS = ("npn13g2",)
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = {"hbt": ("c", "b", "e", "s"), "lv": ("d", "g", "s", "b")}

# how the testbenches wire the top cell's ports: instance name and the net on each port
TOP = "lna"
INSTANCE = "xdut"
PORT_NETS = {"rfin": "in", "rfout": "out", "vcc": "vcc", "gnd": "0", "en": "en"}

# testbenches that carry the probes: an operating point, or a transient whose peaks count
BENCHES = {"dc": "op", "pd": "op", "m1_off": "op", "ref_off": "op", "wake": "peak", "p1db": "peak", "safe": "peak",
           "ip3": "peak"}

# Q1's bank, whose collector current the dc testbench prints
CORE = "xcascode.xq1_"

BEGIN = "* device probes: written by python -m howtune.probes from build/netlist/lna.spice; do not edit"
END = "* end of device probes"
SAVE_BEGIN = "* saved device currents: written by python -m howtune.probes from build/netlist/lna.spice; do not edit"
SAVE_END = "* end of saved device currents"
TAG = re.compile(r"^\*\s+(hbt|lv)\s+(\S+)\s*$")
ASSIGNMENT = re.compile(r"^let\s+(vce|lv)\[(\d+)\]\s*=\s*(.+?)\s*$")


class ProbeError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    kind: str
    nets: tuple


def read_netlist(path):
    """Subcircuits of a netlist as {name: (ports, [(instance, model, nodes)])}, read with spicelib.

    spicelib 1.6 refuses an instance line that starts with a lower-case x, which xschem writes for
    subcircuits, so the text is read in upper case; SPICE folds case anyway."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ProbeError(f"no netlist at {path}")
    text = path.read_text()
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not names:
        raise ProbeError(f"{path} holds no .subckt")
    with tempfile.TemporaryDirectory(prefix="howtune_probes_") as scratch:
        copy = pathlib.Path(scratch) / "netlist.net"
        copy.write_text(text.upper() + "\n.END\n")
        try:
            editor = SpiceEditor(str(copy))
            circuits = {}
            for name in names:
                circuit = editor.get_subcircuit_named(name.upper())
                if circuit is None:
                    raise ProbeError(f"{path}: spicelib found no subcircuit {name}")
                head = str(circuit.netlist[0]).split()
                ports = tuple(port.lower() for port in head[2:] if "=" not in port)
                parts = []
                for reference in circuit.get_components():
                    component = circuit.get_component(reference)
                    nodes = tuple(node.lower() for node in circuit.get_component_nodes(reference))
                    parts.append((reference.lower(), str(component.value).lower(), nodes))
                circuits[name.lower()] = (ports, parts)
        except ProbeError:
            raise
        except Exception as error:
            raise ProbeError(f"{path} could not be read: {type(error).__name__}: {error}") from None
    return circuits


def devices(path, top=TOP):
    """Every HBT and sg13_lv device under the top cell, with the testbench's node of each terminal."""
    circuits = read_netlist(path)
    if top not in circuits:
        raise ProbeError(f"{path} has no subcircuit {top}")
    found = []

    def walk(name, prefix, nets, depth):
        if depth > 20:
            raise ProbeError(f"{path}: subcircuits nest deeper than 20 levels")
        ports, parts = circuits[name]
        for instance, model, nodes in parts:
            mapped = tuple(nets.get(node, f"{prefix}.{node}") for node in nodes)
            where = f"{prefix}.{instance}"[len(INSTANCE) + 1:]
            if model in circuits:
                inner_ports = circuits[model][0]
                if len(inner_ports) != len(nodes):
                    raise ProbeError(f"{path}: {where} gives {len(nodes)} nodes to {model}, which has "
                                     f"{len(inner_ports)} ports")
                walk(model, f"{prefix}.{instance}", dict(zip(inner_ports, mapped)), depth + 1)
            elif model in HBT_MODELS or model in LV_MODELS:
                kind = "hbt" if model in HBT_MODELS else "lv"
                if len(nodes) != len(TERMINALS[kind]):
                    raise ProbeError(f"{path}: {where} ({model}) has {len(nodes)} nodes, not "
                                     f"{len(TERMINALS[kind])}")
                found.append(Device(where, kind, mapped))

    ports = circuits[top][0]
    unknown = [port for port in ports if port not in PORT_NETS]
    if unknown:
        raise ProbeError(f"{path}: port {unknown[0]} of {top} has no net in the testbenches")
    walk(top, INSTANCE, {port: PORT_NETS[port] for port in ports}, 0)
    if not found:
        raise ProbeError(f"{path}: {top} holds no HBT and no sg13_lv device")
    return found


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def difference(first, second):
    if first == second:
        return "0"
    if second == "0":
        return voltage(first)
    if first == "0":
        return f"-{voltage(second)}"
    return f"{voltage(first)} - {voltage(second)}"


def expressions(device, peak=False):
    """What the testbench computes for a device: V_CE of an HBT, |V| between each pair of terminals of an
    LV device; in a transient, the peak of each over the run."""
    if device.kind == "hbt":
        collector, _, emitter, _ = device.nets
        found = [difference(collector, emitter)]
    else:
        pairs = [(a, b) for index, a in enumerate(device.nets) for b in device.nets[index + 1:]]
        found = [f"abs({difference(a, b)})" for a, b in pairs]
    return [f"vecmax({expression})" for expression in found] if peak else found


def core_currents(found):
    """Collector current vectors of Q1's bank."""
    return [f"@q.{INSTANCE}.{device.path}.qnpn13g2[ic]" for device in found
            if device.kind == "hbt" and device.path.startswith(CORE)]


def block(found, peak=False):
    """Lines of the probe block: V_CE of every HBT into vce, |V| of every LV pair into lv."""
    hbts = [device for device in found if device.kind == "hbt"]
    lvs = [device for device in found if device.kind == "lv"]
    lines = [BEGIN, f"let vce = unitvec({len(hbts)})",
             f"let lv = unitvec({sum(len(expressions(device)) for device in lvs)})"]
    index = 0
    for device in hbts:
        lines += [f"* hbt {device.path}", f"let vce[{index}] = {expressions(device, peak)[0]}"]
        index += 1
    index = 0
    for device in lvs:
        lines.append(f"* lv {device.path}")
        for expression in expressions(device, peak):
            lines.append(f"let lv[{index}] = {expression}")
            index += 1
    if core_currents(found):
        lines.append(f"let ic1_ma = ({' + '.join(core_currents(found))}) * 1e3")
    lines.append(END)
    return lines


def save_block(found):
    """Lines that save Q1's collector currents ahead of a transient, with every node voltage."""
    return [SAVE_BEGIN, f"save all {' '.join(core_currents(found))}", SAVE_END]


def read_block(text, where):
    """Devices and expressions of a testbench's probe block, as {(kind, path): [expressions]}."""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise ProbeError(f"{where} has no single probe block")
    start, stop = lines.index(BEGIN), lines.index(END)
    if stop < start:
        raise ProbeError(f"{where}: the probe block ends before it begins")
    probes = {}
    current = None
    counts = {"vce": 0, "lv": 0}
    sizes = {}
    for line in lines[start + 1:stop]:
        sized = re.match(r"^let\s+(vce|lv)\s*=\s*unitvec\((\d+)\)$", line)
        tag = TAG.match(line)
        assignment = ASSIGNMENT.match(line)
        if sized:
            sizes[sized.group(1)] = int(sized.group(2))
        elif tag:
            current = (tag.group(1), tag.group(2))
            if current in probes:
                raise ProbeError(f"{where}: {current[0]} {current[1]} is probed twice")
            probes[current] = []
        elif assignment:
            vector = assignment.group(1)
            if current is None or (vector == "vce") != (current[0] == "hbt"):
                raise ProbeError(f"{where}: {line!r} belongs to no device of its kind")
            if int(assignment.group(2)) != counts[vector]:
                raise ProbeError(f"{where}: {line!r} is out of order")
            counts[vector] += 1
            probes[current].append(assignment.group(3))
        elif line.startswith("let ic1_ma = "):
            continue
        elif line:
            raise ProbeError(f"{where}: cannot read the probe line {line!r}")
    for vector in ("vce", "lv"):
        if sizes.get(vector) != counts[vector]:
            raise ProbeError(f"{where}: {vector} holds {sizes.get(vector)} entries but {counts[vector]} are set")
    return probes


def missing(text, found, where, peak=False):
    """Devices of the netlist that the testbench does not probe, or probes on the wrong nodes, as messages."""
    probes = read_block(text, where)
    problems = []
    for device in found:
        key = (device.kind, device.path)
        expected = expressions(device, peak)
        if key not in probes:
            problems.append(f"{device.kind} {device.path} is not probed")
        elif probes[key] != expected:
            problems.append(f"{device.kind} {device.path} is probed as {probes[key]}, not {expected}")
    known = {(device.kind, device.path) for device in found}
    problems += [f"{kind} {path} is probed but is not in the netlist" for kind, path in probes if (kind, path) not in known]
    return problems


def replace(lines, begin, end, new, where, single=True):
    """Lines with each block from begin to end replaced by new; a probe block must be single."""
    stripped = [line.strip() for line in lines]
    starts = [index for index, line in enumerate(stripped) if line == begin]
    stops = [index for index, line in enumerate(stripped) if line == end]
    paired = len(starts) == len(stops) and all(start < stop for start, stop in zip(starts, stops)) and all(
        stop < start for stop, start in zip(stops, starts[1:]))
    if not starts or not paired or (single and len(starts) != 1):
        count = "a single block" if single else "blocks"
        raise ProbeError(f"{where} has no {count} from {begin!r} to {end!r}")
    for start, stop in reversed(list(zip(starts, stops))):
        lines = lines[:start] + new + lines[stop + 1:]
    return lines


def mode(bench):
    """Whether a testbench is an operating point or a transient, from its name."""
    name = pathlib.Path(bench).stem
    if name not in BENCHES:
        raise ProbeError(f"{bench} is not a testbench that carries probes ({', '.join(BENCHES)})")
    return BENCHES[name]


def write(bench, found):
    """Replace the probe block of a testbench in place, and in a transient each block of saved currents,
    which every run after a reset needs again."""
    bench = pathlib.Path(bench)
    peak = mode(bench) == "peak"
    lines = replace(bench.read_text().splitlines(), BEGIN, END, block(found, peak), bench)
    if peak:
        lines = replace(lines, SAVE_BEGIN, SAVE_END, save_block(found), bench, single=False)
    bench.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the device probes of the top cell's testbenches.")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "lna.spice"))
    parser.add_argument("benches", nargs="*", default=[str(ROOT / "benches" / f"{name}.sp") for name in BENCHES])
    args = parser.parse_args(argv)
    try:
        found = devices(args.netlist)
        for bench in args.benches:
            write(bench, found)
            print(f"probes: wrote {sum(device.kind == 'hbt' for device in found)} HBTs and "
                  f"{sum(device.kind == 'lv' for device in found)} sg13_lv devices into {bench}")
    except ProbeError as error:
        print(f"probes: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
