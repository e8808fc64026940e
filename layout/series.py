# Wire resistance in series with Q1

import argparse
import csv
import dataclasses
import math
import pathlib
import re
import sys
import tomllib

import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from howtune import cascode, char, probes  # noqa: E402
from layout import extract  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
HBT_MODEL = "npn13g2"
INDUCTOR_MODEL = "inductor"

# characterisation point of the device figures
CORNER = "typ"
TEMPERATURE = 27.0
NX = 10


class SeriesError(ValueError):
    pass


@dataclasses.dataclass
class Circuit:
    """Wire resistors, HBTs {name: (C, B, E)} and inductors {name: (LA, LB)} of one extracted cell."""

    resistors: list
    hbts: dict
    inductors: dict


def net_of(node):
    return node.split("__")[0].lower()


def read_circuit(path, cell=None):
    """The resistors, npn13G2 devices and inductors of one subcircuit of an extracted netlist."""
    path = pathlib.Path(path)
    try:
        circuits = probes.read_netlist(path)
    except probes.ProbeError as error:
        raise SeriesError(str(error)) from None
    if cell is None:
        if len(circuits) != 1:
            raise SeriesError(f"{path} holds {len(circuits)} subcircuits ({', '.join(circuits)}); name one with --cell")
        cell = next(iter(circuits))
    if cell.lower() not in circuits:
        raise SeriesError(f"{path} has no subcircuit {cell}")
    _, parts = circuits[cell.lower()]

    # spicelib reads the text in upper case; names are given back as the file spells them
    spelled = {word.lower(): word for word in re.findall(r"[^\s=]+", path.read_text())}
    found = Circuit([], {}, {})
    for name, value, nodes in parts:
        name, nodes = spelled.get(name, name), [spelled.get(node, node) for node in nodes]
        if name[0] in "Rr":
            if len(nodes) != 2:
                raise SeriesError(f"{path}: resistor {name} has {len(nodes)} nodes")
            try:
                ohms = extract.spice_number(value)
            except extract.ExtractionError:
                raise SeriesError(f"{path}: resistor {name} has a garbled value {value!r}") from None
            if not ohms > 0 or not math.isfinite(ohms):
                raise SeriesError(f"{path}: resistor {name} has a value of {value}")
            found.resistors.append((nodes[0], nodes[1], ohms))
        elif value == HBT_MODEL:
            if len(nodes) != 4:
                raise SeriesError(f"{path}: {name} ({HBT_MODEL}) has {len(nodes)} nodes, not 4")
            found.hbts[name] = nodes[:3]
        elif value == INDUCTOR_MODEL:
            if len(nodes) != 3:
                raise SeriesError(f"{path}: {name} ({INDUCTOR_MODEL}) has {len(nodes)} nodes, not 3")
            found.inductors[name] = nodes[:2]
    return found


def resistance(resistors, first, second):
    """Resistance in ohm between two groups of nodes, each group tied, by nodal analysis."""
    first, second = set(first), set(second)
    if not first or not second:
        raise SeriesError("a resistance needs a node at each end")
    if first & second:
        return 0.0

    # tie each group into one node, the second as ground
    index = {}

    def number(node):
        if node in second:
            return 0
        if node in first:
            return 1
        return index.setdefault(node, len(index) + 2)

    links = [(number(a), number(b), ohms) for a, b, ohms in resistors]
    count = len(index) + 2
    rows, columns, values = [], [], []
    for i, j, ohms in links:
        if i != j:
            rows += [i, j, i, j]
            columns += [i, j, j, i]
            values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
    matrix = scipy.sparse.csr_matrix((values, (rows, columns)), shape=(count, count))

    # only the nodes joined to the first group take part
    _, parts = scipy.sparse.csgraph.connected_components(matrix != 0, directed=False)
    if parts[0] != parts[1]:
        raise SeriesError(f"no wire joins {', '.join(sorted(first))} to {', '.join(sorted(second))}")
    keep = np.flatnonzero(parts == parts[1])
    keep = keep[keep != 0]
    reduced = matrix[keep][:, keep].tocsc()
    current = np.zeros(len(keep))
    current[np.flatnonzero(keep == 1)[0]] = 1.0
    voltage = scipy.sparse.linalg.spsolve(reduced, current)
    return float(np.atleast_1d(voltage)[np.flatnonzero(keep == 1)[0]])


def one(found, what):
    if len(found) != 1:
        raise SeriesError(f"{len(found)} {what}, where one is needed" + (f": {', '.join(sorted(found))}" if found else ""))
    return found[0]


def end_on(circuit, name, net):
    """The node of an inductor's end on a net, and that of its other end."""
    la, lb = circuit.inductors[name]
    return (la, lb) if net_of(la) == net else (lb, la)


def figures(circuit, collector="mid", base="b1"):
    """Wire resistance around Q1: rows of (figure, from, to, ohms, kind) with kind "e", "b" or ""."""
    q1 = {name: nodes for name, nodes in circuit.hbts.items() if net_of(nodes[0]) == collector and net_of(nodes[1]) == base}
    if not q1:
        raise SeriesError(f"no {HBT_MODEL} has its collector on {collector} and its base on {base}")
    emitter = one(sorted({net_of(nodes[2]) for nodes in q1.values()}), "emitter nets of Q1")
    emitters = {name: nodes[2] for name, nodes in q1.items()}
    bases = {name: nodes[1] for name, nodes in q1.items()}
    nodes = {node for a, b, _ in circuit.resistors for node in (a, b)}

    # L_e and L_g by the nets of their ends, or the nets' labels where the cell has no such spiral
    ends = {}
    for net, role in ((emitter, "L_e"), (base, "L_g")):
        found = [name for name, pins in circuit.inductors.items() if net in map(net_of, pins)]
        if found:
            inductor = one(found, f"inductors on net {net}")
            ends[role] = (inductor, *end_on(circuit, inductor, net))
        else:
            label = [node for node in nodes if node.lower() == net]
            if not label:
                raise SeriesError(f"net {net} has neither {role} nor a wire at its label")
            ends[role] = (None, label[0], None)

    def where(role):
        inductor, node, _ = ends[role]
        return f"{inductor} ({node})" if inductor else f"label {node}"

    rows = [
        ("Q1 emitters, tied", "Q1 E", where("L_e"), resistance(circuit.resistors, emitters.values(), [ends["L_e"][1]]), "e"),
        ("Q1 bases, tied", "Q1 B", where("L_g"), resistance(circuit.resistors, bases.values(), [ends["L_g"][1]]), "b"),
    ]
    inductor, _, far = ends["L_g"]
    if inductor:
        label = [node for node in nodes if node.lower() == net_of(far)]
        if not label:
            raise SeriesError(f"net {net_of(far)} at {inductor}'s far end has no wire at its label")
        rows.append(("L_g far end", f"{inductor} ({far})", f"label {label[0]}", resistance(circuit.resistors, [far], label), ""))
    for name in sorted(q1):
        rows.append((f"{name} emitter", emitters[name], where("L_e"), resistance(circuit.resistors, [emitters[name]], [ends["L_e"][1]]), "e1"))
        rows.append((f"{name} base", bases[name], where("L_g"), resistance(circuit.resistors, [bases[name]], [ends["L_g"][1]]), "b1"))
    return rows, len(q1)


def read_toml(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SeriesError(f"no {what} at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SeriesError(f"{path} is garbled: {error}") from None


def positive(data, section, key, path):
    value = data.get(section, {}).get(key) if isinstance(data.get(section), dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SeriesError(f"{path} has no positive [{section}] {key}")
    return value


def device_figures(table_path, sizing_path, spec_path):
    """r_e and r_b in ohm of one Q1 device at its sizing current and the V_CE row nearest the spec's."""
    sizing = read_toml(sizing_path, "sizing file")
    current = positive(sizing, "devices", "current", sizing_path) / positive(sizing, "devices", "q1", sizing_path)
    vce = positive(read_toml(spec_path, "specification"), "operating_point", "vce_q1", spec_path)
    try:
        table = cascode.DeviceTable(char.read_table(table_path))
        voltages = table.voltages(CORNER, TEMPERATURE, NX)
        row = min(voltages, key=lambda value: (abs(value - vce), value))
        values = table.at_vce(CORNER, TEMPERATURE, NX, row, current)
    except (char.CharError, cascode.CascodeError) as error:
        raise SeriesError(str(error)) from None
    return {"re": values["re"], "rb": values["rb"], "current": current, "vce": row, "q1": int(positive(sizing, "devices", "q1", sizing_path))}


def table_rows(rows, count, device):
    """Rows with the device's own figure beside each wire figure: r / count for the tied ones."""
    out = []
    for figure, start, end, ohms, kind in rows:
        own = {"e": device["re"] / count, "b": device["rb"] / count, "e1": device["re"], "b1": device["rb"]}.get(kind)
        out.append({"figure": figure, "from": start, "to": end, "wire_ohm": ohms,
                    "device_ohm": own, "share": ohms / own if own else None})
    return out


def write_csv(rows, path, source, device):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# Generated by layout/series.py from {source}; device figures at {CORNER}, Nx = {NX}, "
                     f"{device['current'] * 1e3:.4g} mA, V_CE = {device['vce']:g} V\n")
        writer = csv.DictWriter(stream, fieldnames=["figure", "from", "to", "wire_ohm", "device_ohm", "share"])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else "" if value is None else value)
                             for key, value in row.items()})
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wire resistance in series with Q1's emitters and bases.")
    parser.add_argument("netlist", help="extracted netlist, such as build/pex/cascode.spice")
    parser.add_argument("--cell", help="subcircuit (default: the only one)")
    parser.add_argument("--collector", default="MID", help="net of Q1's collectors")
    parser.add_argument("--base", default="B1", help="net of Q1's bases")
    parser.add_argument("--char", default=str(ROOT / "tests" / "cases" / "npn13G2_char.csv"), help="npn13G2 characterisation")
    parser.add_argument("--sizing", default=str(ROOT / "spec" / "cascode_sizing.toml"), help="sizing file")
    parser.add_argument("--spec", default=str(ROOT / "spec" / "lna.toml"), help="sizing inputs, for Q1's V_CE")
    parser.add_argument("--csv", help="table to write (default: NETLIST with _series.csv)")
    args = parser.parse_args(argv)
    try:
        circuit = read_circuit(args.netlist, args.cell)
        rows, count = figures(circuit, args.collector.lower(), args.base.lower())
        device = device_figures(args.char, args.sizing, args.spec)
    except SeriesError as error:
        print(f"series: {error}", file=sys.stderr)
        return 1

    print(f"series: {count} Q1 devices in {args.netlist}; device figures at {CORNER}, Nx = {NX}, "
          f"{device['current'] * 1e3:.4g} mA each, V_CE = {device['vce']:g} V: r_e {device['re']:.4g} ohm, r_b {device['rb']:.4g} ohm")
    if count != device["q1"]:
        print(f"series: note: the sizing file has {device['q1']} Q1 devices, the netlist {count}; the tied figures divide by {count}")
    table = table_rows(rows, count, device)
    print(f"{'figure':<22} {'from':<24} {'to':<26} {'wire ohm':>9} {'device ohm':>10} {'share':>7}")
    for row in table:
        own = f"{row['device_ohm']:10.4g}" if row["device_ohm"] else f"{'':>10}"
        share = f"{row['share']:7.1%}" if row["share"] is not None else f"{'':>7}"
        print(f"{row['figure']:<22} {row['from']:<24} {row['to']:<26} {row['wire_ohm']:9.4g} {own} {share}")
    path = pathlib.Path(args.csv) if args.csv else pathlib.Path(args.netlist).with_name(pathlib.Path(args.netlist).stem + "_series.csv")
    print(f"writing {write_csv(table, path, args.netlist, device)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
