# Signal path cells

import argparse
import functools
import pathlib
import sys

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

ROOT = pathlib.Path(__file__).resolve().parent.parent

from howtune import cascode as cascode_model, size  # noqa: E402
from layout import bias, guard, hbt, mim, ring, rppd, spiral, tech  # noqa: E402
from layout import cascode as cascode_layout  # noqa: E402

SIZING = ROOT / "spec" / "cascode_sizing.toml"

# MIM arrays of the signal path: cell, sizing element and the units of each row from the bottom up
MIM_ROWS = {
    "cin": ("c_in", 1),
    "cex": ("c_ex", 1),
    "csh": ("c_shunt", 1),
    "cout": ("c_out", 1),
    "cdec": ("c_dec", 2),
}

# rppd resistors of the signal path
RESISTORS = {"rb": "r_b", "rstab": "r_stab", "rcc": "r_cc", "rbleed": "r_bleed"}

# spirals of the signal path
SPIRAL_ELEMENTS = {"lg": "l_g", "le": "l_e", "ld": "l_d"}


def read_sizing(path=None):
    """The sizing file's elements and its raw tables; a spiral of no turns is drawn as its cut (see spiral_cell)."""
    return size.read_sizing(path or SIZING, cut=True)


def microns(value):
    """A length of the sizing file, in m, as um on the layout grid."""
    micro = round(value * 1e6, 4)
    if not tech.on_grid(micro):
        raise ValueError(f"a length of {micro} um is off the {tech.GRID} um grid")
    return tech.snap(micro)


def spiral_geometry(coil):
    """Width, space, diameter in um and turns of a sizing file's spiral."""
    return (round(coil.width * 1e6, 4), round(coil.space * 1e6, 4), round(coil.diameter * 1e6, 4), coil.turns)


def spiral_table(sizing, data):
    """Geometry of each spiral, with the turns that the sizing file gives."""
    table = {}
    for name, element in SPIRAL_ELEMENTS.items():
        width, space, diameter, _ = spiral_geometry(getattr(sizing, element))
        table[name] = (width, space, diameter, int(data[element]["nr_r"]))
    return table


def sized_spirals(path=None):
    """Geometry of each spiral of a sizing file, by cell."""
    return spiral_table(*read_sizing(path))


def row_split(units, rows):
    """units shared out over rows, the larger rows first."""
    rows = max(1, min(rows, units))
    return [units // rows + (index < units % rows) for index in range(rows)]


def center(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def moved(box, dx, dy):
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


def label_array(array, dx=0.0, dy=0.0, cell=None):
    cell = cell or array.cell
    tech.label(cell, "Metal2", "C", *center(moved(array.collector, dx, dy)))
    tech.label(cell, "Metal2", "B", *center(moved(array.base, dx, dy)))
    tech.label(cell, "Metal3", "E", *center(moved(array.emitter, dx, dy)))
    left, bottom, _, _ = moved(array.tie, dx, dy)
    tech.label(cell, "Metal1", "GND", left + hbt.TIE_WIDTH / 2, bottom + 1.5)


def q1_array(layout, sizing, data=None):
    array = hbt.npn13g2_array(layout, "q1_array", cascode_model.NX, sizing.q1_devices)
    label_array(array)
    return array


def q2_array(layout, sizing, data=None):
    array = hbt.npn13g2_array(layout, "q2_array", cascode_model.NX, sizing.q2_devices)
    label_array(array)
    return array


def qd_array(layout, sizing, data):
    """QD, the diode-connected devices that feed Q2's collector, [devices] qd of the sizing file."""
    if "qd" not in data["devices"]:
        raise ValueError("the sizing file has no qd under [devices]")
    array = hbt.npn13g2_array(layout, "qd_array", cascode_model.NX, data["devices"]["qd"])
    label_array(array)
    return array


def mim_cell(layout, sizing, data, name):
    element, rows = MIM_ROWS[name]
    capacitor = getattr(sizing, element)
    array = mim.cmim_array(layout, name, microns(capacitor.width), microns(capacitor.length), capacitor.units,
                           rows=row_split(capacitor.units, rows))
    tech.label(array.cell, "Metal3", "PLUS", *center(array.plus_pad))
    tech.label(array.cell, "Metal3", "MINUS", *center(array.minus_pad))
    return array


def czero(layout, sizing, data):
    """C_zero: one top plate Z, with the units that return to VCC in one row and those to GND in the other."""
    capacitor = sizing.c_zero
    supply = int(data["c_zero"]["to_supply"])
    rows = [count for count in (capacitor.units - supply, supply) if count > 0]
    array = mim.cmim_array(layout, "czero", microns(capacitor.width), microns(capacitor.length), capacitor.units,
                           rows=rows, joined=False)
    tech.label(array.cell, "Metal3", "Z", *center(array.plus_pad))
    returns = ["GND", "VCC"] if len(rows) == 2 else (["VCC"] if supply else ["GND"])
    for net, pad in zip(returns, array.minus_pads):
        tech.label(array.cell, "Metal3", net, *center(pad))
    return array


def resistor_cell(layout, sizing, data, name):
    resistor = getattr(sizing, RESISTORS[name])
    chain = rppd.rppd_chain(layout, microns(resistor.width), microns(resistor.length), resistor.segments, name)
    for pin, (metal, box) in chain.pins.items():
        tech.label(chain.cell, metal, pin, *center(box))
    return chain


def spiral_cell(layout, sizing, data, name):
    """A spiral of the sizing file in its substrate ring; a spiral of no turns is its cut, a short from LA to LB."""
    width, space, diameter, turns = spiral_table(sizing, data)[name]
    if turns == 0:
        return cut_spiral_cell(layout, name, width, space)
    coil = spiral.inductor2(layout, width, space, diameter, turns)
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(coil.cell.cell_index(), db.DTrans()))

    # substrate ring clear of the marker, which is also the ground of the spiral's substrate terminal
    left, bottom, right, top = coil.marker
    gap = ring.SPIRAL_RING_GAP
    outline = guard.substrate_ring(cell, tech.snap(left - gap), tech.snap(bottom - gap), tech.snap(right + gap),
                                   tech.snap(top + gap), width=ring.SPIRAL_RING_WIDTH)

    # pins
    for pin, (metal, box) in sorted(coil.pins.items()):
        tech.label(cell, metal, pin, *center(box))
    tech.label(cell, "Metal1", "GND", (outline[0] + outline[2]) / 2, outline[1] + ring.SPIRAL_RING_WIDTH / 2)
    return cell


def cut_spiral_cell(layout, name, width, space):
    """The feeds of a single turn joined by a TopMetal2 bar where the turn would be."""
    cell = layout.create_cell(name)
    feed = tech.snap(width)
    half = tech.snap(space / 2)
    tech.box(cell, "TopMetal2", -half - feed, -1.0, half + feed, 1.0 + feed)
    tech.label(cell, "TopMetal2", "LA", -half - feed / 2, 0.0)
    tech.label(cell, "TopMetal2", "LB", half + feed / 2, 0.0)
    outline = guard.substrate_ring(cell, -half - feed - 2.0, -3.0, half + feed + 2.0, -2.0 + 0.5,
                                   width=ring.SPIRAL_RING_WIDTH)
    tech.label(cell, "Metal1", "GND", (outline[0] + outline[2]) / 2, outline[1] + ring.SPIRAL_RING_WIDTH / 2)
    return cell


LEAVES = {
    "q1_array": q1_array,
    "q2_array": q2_array,
    "qd_array": qd_array,
    **{name: functools.partial(mim_cell, name=name) for name in MIM_ROWS},
    "czero": czero,
    **{name: functools.partial(resistor_cell, name=name) for name in RESISTORS},
    **{name: functools.partial(spiral_cell, name=name) for name in SPIRAL_ELEMENTS},
}


def cascode(layout, sizing, data):
    """The signal path: every leaf cell built here, then placed and wired by layout/cascode.py."""
    built = {name: builder(layout, sizing, data) for name, builder in LEAVES.items()}
    return cascode_layout.cascode_cell(layout, sizing, built)


BUILDERS = {**LEAVES, "cascode": cascode}


def build(name, folder, sizing_path=None):
    layout = tech.new_layout()
    if name == "bias":
        bias.bias_cell(layout, sizing_path or SIZING)
    else:
        sizing, data = read_sizing(sizing_path)
        BUILDERS[name](layout, sizing, data)
    path = pathlib.Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    # no PCell context, so that the GDS reads back without the kit's library
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.cell(name).write(str(path), options)
    return path


def main(argv=None):
    names = [*BUILDERS, "bias"]
    parser = argparse.ArgumentParser(description="Write the GDS of the signal path's cells and the bias cell.")
    parser.add_argument("cells", nargs="*", default=names, help="cells to write (default: all)")
    parser.add_argument("--out", default="build/gds", help="output folder")
    parser.add_argument("--sizing", default=None, help=f"sizing file (default: {SIZING.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in names]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; cells are {', '.join(names)}")
    for name in args.cells:
        try:
            path = build(name, args.out, args.sizing)
        except ValueError as error:
            parser.exit(1, f"cells: {name}: {error}\n")
        print(f"writing {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
