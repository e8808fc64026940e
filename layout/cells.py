# Cascode core cells

import argparse
import pathlib
import sys

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from layout import bias, guard, hbt, mim, spiral, tech, vias

# first-cut sizes of the plan, until howtune size writes a sizing file
Q1_DEVICES = 3
Q2_DEVICES = 2
EMITTERS = 10
CEX_UNITS = 4
CEX_SIDE = 14.09

# first-cut spirals of the plan: trace width, space and inner diameter in um, and turns
SPIRALS = {
    "lg": (12.5, 2.1, 255.0, 3),
    "le": (3.0, 2.1, 34.1, 2),
    "ld": (10.0, 2.1, 220.0, 3),
}

# substrate ring around a spiral's marker
SPIRAL_RING_GAP = 2.0
SPIRAL_RING_WIDTH = 1.0

# spacing between the blocks of the core
ARRAY_GAP = 1.0
CEX_GAP = 3.0
STRAP_WIDTH = 3.0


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


def q1_array(layout):
    array = hbt.npn13g2_array(layout, "q1_array", EMITTERS, Q1_DEVICES)
    label_array(array)
    return array


def q2_array(layout):
    array = hbt.npn13g2_array(layout, "q2_array", EMITTERS, Q2_DEVICES)
    label_array(array)
    return array


def cex(layout):
    array = mim.cmim_array(layout, "cex", CEX_SIDE, CEX_SIDE, CEX_UNITS)
    tech.label(array.cell, "Metal3", "PLUS", *center(array.plus_pad))
    tech.label(array.cell, "Metal3", "MINUS", *center(array.minus_pad))
    return array


def lna_core(layout):
    lower = q1_array(layout)
    upper = q2_array(layout)
    capacitor = cex(layout)
    cell = layout.create_cell("lna_core")

    # Q1 at the origin, Q2 centred above it
    width_lower = lower.tie[2] - lower.tie[0]
    width_upper = upper.tie[2] - upper.tie[0]
    upper_dx = tech.snap(lower.tie[0] + (width_lower - width_upper) / 2 - upper.tie[0])
    upper_dy = tech.snap(lower.collector[3] + ARRAY_GAP - upper.base[1])
    cell.insert(db.DCellInstArray(lower.cell.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(upper.cell.cell_index(), db.DTrans(db.DVector(upper_dx, upper_dy))))

    # C_ex below Q1, its top-plate pad under the left end of Q1's base bus
    plus = capacitor.plus_pad
    cex_dx = tech.snap(lower.base[0] - plus[0])
    cex_dy = tech.snap(lower.base[1] - CEX_GAP - plus[3])
    cell.insert(db.DCellInstArray(capacitor.cell.cell_index(), db.DTrans(db.DVector(cex_dx, cex_dy))))
    plus = moved(plus, cex_dx, cex_dy)
    minus = moved(capacitor.minus_pad, cex_dx, cex_dy)

    # MID: Metal3 from Q1's collector bus up to Q2's emitter strap
    upper_emitter = moved(upper.emitter, upper_dx, upper_dy)
    upper_tie = moved(upper.tie, upper_dx, upper_dy)
    mid = (upper_tie[0], lower.collector[1], upper_tie[2], upper_emitter[3])
    tech.box(cell, "Metal3", *mid)
    vias.cuts_between(cell, "Metal2", "Metal3", mid[0], lower.collector[1], mid[2], lower.collector[3])

    # B1: Metal3 from Q1's base bus down to the top-plate pad
    strap = (plus[0], plus[1], plus[0] + STRAP_WIDTH, lower.base[3])
    tech.box(cell, "Metal3", *strap)
    vias.cuts_between(cell, "Metal2", "Metal3", strap[0], lower.base[1], strap[2], lower.base[3])

    # E1: Metal4 from the right end of Q1's emitter strap down to the bottom-plate pad
    emitter = lower.emitter
    drop = (emitter[2] - STRAP_WIDTH, minus[1], emitter[2], emitter[3])
    if drop[0] < lower.tie[2]:
        raise ValueError("the emitter strap ends inside Q1's tie, so Metal4 has no room to drop")
    tech.box(cell, "Metal4", *drop)
    vias.cuts_between(cell, "Metal3", "Metal4", drop[0], emitter[1], drop[2], emitter[3])
    if drop[0] < minus[0] or drop[2] > minus[2]:
        pad = (min(drop[0], minus[0]), minus[1], max(drop[2], minus[2]), minus[3])
        tech.box(cell, "Metal4", *pad)

    # GND: Metal1 between the ties of Q1 and Q2
    tie_strap = (upper_tie[0], lower.tie[3] - hbt.TIE_WIDTH, upper_tie[0] + hbt.TIE_WIDTH, upper_tie[1] + hbt.TIE_WIDTH)
    tech.box(cell, "Metal1", *tie_strap)

    # pins
    tech.label(cell, "Metal2", "B1", *center(lower.base))
    tech.label(cell, "Metal3", "E1", *center(lower.emitter))
    tech.label(cell, "Metal3", "MID", *center(mid))
    tech.label(cell, "Metal2", "B2", *center(moved(upper.base, upper_dx, upper_dy)))
    tech.label(cell, "Metal2", "C2", *center(moved(upper.collector, upper_dx, upper_dy)))
    tech.label(cell, "Metal1", "GND", lower.tie[0] + hbt.TIE_WIDTH / 2, lower.tie[1] + 1.5)
    return cell


def spiral_cell(layout, name):
    coil = spiral.inductor2(layout, *SPIRALS[name])
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(coil.cell.cell_index(), db.DTrans()))

    # substrate ring clear of the marker, which is also the ground of the spiral's substrate terminal
    left, bottom, right, top = coil.marker
    gap = SPIRAL_RING_GAP
    outline = guard.substrate_ring(cell, tech.snap(left - gap), tech.snap(bottom - gap), tech.snap(right + gap),
                                   tech.snap(top + gap), width=SPIRAL_RING_WIDTH)

    # pins
    for pin, (metal, box) in sorted(coil.pins.items()):
        tech.label(cell, metal, pin, *center(box))
    tech.label(cell, "Metal1", "GND", (outline[0] + outline[2]) / 2, outline[1] + SPIRAL_RING_WIDTH / 2)
    return cell


BUILDERS = {
    "q1_array": q1_array,
    "q2_array": q2_array,
    "cex": cex,
    "lna_core": lna_core,
    "lg": lambda layout: spiral_cell(layout, "lg"),
    "le": lambda layout: spiral_cell(layout, "le"),
    "ld": lambda layout: spiral_cell(layout, "ld"),
    "bias": bias.bias_cell,
}


def build(name, folder):
    layout = tech.new_layout()
    BUILDERS[name](layout)
    path = pathlib.Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    # no PCell context, so that the GDS reads back without the kit's library
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.cell(name).write(str(path), options)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS of the cascode core cells.")
    parser.add_argument("cells", nargs="*", default=list(BUILDERS), help="cells to write (default: all)")
    parser.add_argument("--out", default="build/gds", help="output folder")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in BUILDERS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; cells are {', '.join(BUILDERS)}")
    for name in args.cells:
        try:
            path = build(name, args.out)
        except ValueError as error:
            parser.exit(1, f"cells: {name}: {error}\n")
        print(f"writing {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
