# First cut of lna_core for the extraction tests

import klayout.db as db

from layout import hbt, mim, tech, vias

# three Q1 and two Q2 of Nx = 10, and C_ex of four MIM units
Q1_DEVICES = 3
Q2_DEVICES = 2
EMITTERS = 10
CEX_UNITS = 4
CEX_SIDE = 14.09

# spacing between the blocks
ARRAY_GAP = 1.0
CEX_GAP = 3.0
STRAP_WIDTH = 3.0


def center(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def moved(box, dx, dy):
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


def hbt_array(layout, name, count):
    """An array cell with its own pin labels, which the extraction must drop for the top cell's."""
    array = hbt.npn13g2_array(layout, name, EMITTERS, count)
    tech.label(array.cell, "Metal2", "C", *center(array.collector))
    tech.label(array.cell, "Metal2", "B", *center(array.base))
    tech.label(array.cell, "Metal3", "E", *center(array.emitter))
    tech.label(array.cell, "Metal1", "GND", array.tie[0] + hbt.TIE_WIDTH / 2, array.tie[1] + 1.5)
    return array


def lna_core(layout):
    lower = hbt_array(layout, "q1_array", Q1_DEVICES)
    upper = hbt_array(layout, "q2_array", Q2_DEVICES)
    capacitor = mim.cmim_array(layout, "cex", CEX_SIDE, CEX_SIDE, CEX_UNITS)
    tech.label(capacitor.cell, "Metal3", "PLUS", *center(capacitor.plus_pad))
    tech.label(capacitor.cell, "Metal3", "MINUS", *center(capacitor.minus_pad))
    cell = layout.create_cell("lna_core")

    # Q1 at the origin, Q2 centred above it
    width_lower = lower.tie[2] - lower.tie[0]
    width_upper = upper.tie[2] - upper.tie[0]
    upper_dx = tech.snap(lower.tie[0] + (width_lower - width_upper) / 2 - upper.tie[0])
    upper_dy = tech.snap(lower.collector[3] + ARRAY_GAP - upper.base[1])
    cell.insert(db.DCellInstArray(lower.cell.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(upper.cell.cell_index(), db.DTrans(db.DVector(upper_dx, upper_dy))))

    # C_ex below Q1, its top-plate pad under the left end of Q1's base bus
    cex_dx = tech.snap(lower.base[0] - capacitor.plus_pad[0])
    cex_dy = tech.snap(lower.base[1] - CEX_GAP - capacitor.plus_pad[3])
    cell.insert(db.DCellInstArray(capacitor.cell.cell_index(), db.DTrans(db.DVector(cex_dx, cex_dy))))
    plus = moved(capacitor.plus_pad, cex_dx, cex_dy)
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

    # E1: Metal4 from the right end of Q1's emitter strap down to a pad over the bottom-plate pad
    emitter = lower.emitter
    drop = (emitter[2] - STRAP_WIDTH, minus[1], emitter[2], emitter[3])
    tech.box(cell, "Metal4", *drop)
    vias.cuts_between(cell, "Metal3", "Metal4", drop[0], emitter[1], drop[2], emitter[3])
    tech.box(cell, "Metal4", min(drop[0], minus[0]), minus[1], max(drop[2], minus[2]), minus[3])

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


def write(folder):
    """Draw lna_core in a layout of its own and write it to folder/lna_core.gds."""
    layout = tech.new_layout()
    path = folder / "lna_core.gds"
    lna_core(layout).write(str(path))
    return path
