# cap_cmim arrays

from howtune import cascode
from layout import tech, vias

# TopMetal1 plate past the MIM edge, and Vmim size and pitch, as the kit's cmim device draws them
TOP_PLATE_OVERHANG = 0.04
VMIM_SIZE = 0.42
VMIM_SPACE = 0.84

# tabs that bring both plates down to Metal3
TAB_LENGTH = 4.0
ISLAND_SPACE = 1.0
LONGEST_PLATE = 30.0


# The top plate must be as wide as TopMetal1 allows, which makes this the least side. It is above
# MIM.a and keeps every unit above the least area of MIM.f.
LEAST_SIDE = tech.MIN_WIDTH["TopMetal1"] - 2 * TOP_PLATE_OVERHANG


def check_unit(width, length):
    for name, value in (("width", width), ("length", length)):
        if not tech.on_grid(value):
            raise ValueError(f"MIM {name} of {value} um is off the {tech.GRID} um grid")
        if value < LEAST_SIDE - 1e-9:
            raise ValueError(f"MIM {name} of {value} um is under the minimum of {LEAST_SIDE:.2f} um, "
                             f"which a top plate of the least TopMetal1 width (TM1.a) needs")
    area = width * length
    if area > tech.MIM_MAX_AREA + 1e-9:
        raise ValueError(f"MIM area of {area:.1f} um2 is over the maximum of {tech.MIM_MAX_AREA} um2 (MIM.g)")


class MimArray:
    """Plates and Metal3 pads of a MIM array cell, in its own coordinates.

    plus_pad joins the top plates of every row; minus_pads holds each row's bottom-plate pad, and
    minus_pad the first of them, or the strap that joins them all."""

    def __init__(self, cell, units, plus_pad, minus_pad, minus_pads=None):
        self.cell = cell
        self.units = units
        self.plus_pad = plus_pad
        self.minus_pad = minus_pad
        self.minus_pads = minus_pads or [minus_pad]


# space between the plates of neighbouring rows, over TopMetal1's least space (TM1.b)
ROW_GAP = 2.0


def check_count(count):
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ValueError(f"a MIM array needs a whole number of units of 1 or more, not {count!r}")


def draw_row(cell, width, length, count, gap, y, span):
    """One row of units at height y on its own Metal5 and TopMetal1 plates; returns units and both pads.

    span is the length of the longest row, so that every row's bottom-plate tab ends at the same x."""
    units = []
    for index in range(count):
        x = index * (width + gap)
        tech.box(cell, "MIM", x, y, x + width, y + length)
        margin = tech.MIM_VIA_ENCLOSURE
        vias.cut_array(cell, "Vmim", x + margin, y + margin, x + width - margin, y + length - margin, VMIM_SIZE, VMIM_SPACE)
        units.append((x, y, x + width, y + length))
    row = count * width + (count - 1) * gap

    # bottom plate, with its tab to the right
    enclosure = tech.MIM_METAL5_ENCLOSURE
    right = span + enclosure
    tech.box(cell, "Metal5", -enclosure, y - enclosure, right + TAB_LENGTH, y + length + enclosure)
    minus_pad = (right + 0.5, y - enclosure, right + TAB_LENGTH, y + length + enclosure)
    vias.via_stack(cell, *minus_pad, "Metal3", "Metal5")

    # top plate, with its tab over a Metal5 island to the left
    overhang = TOP_PLATE_OVERHANG
    island = (-enclosure - ISLAND_SPACE - TAB_LENGTH, y - enclosure, -enclosure - ISLAND_SPACE, y + length + enclosure)
    tech.box(cell, "TopMetal1", island[0], y - overhang, row + overhang, y + length + overhang)
    tech.box(cell, "Metal5", *island)
    vias.cuts_between(cell, "Metal5", "TopMetal1", island[0], y - overhang, island[2], y + length + overhang)
    plus_pad = (island[0], island[1], island[2] - 0.5, island[3])
    vias.via_stack(cell, *plus_pad, "Metal3", "Metal4")
    vias.cuts_between(cell, "Metal4", "Metal5", *plus_pad)
    return units, plus_pad, minus_pad


def cmim_array(layout, name, width, length, count, gap=1.0, rows=None, joined=True):
    """MIM units of width x length in rows, each row on one Metal5 plate and one TopMetal1 plate.

    count units go in one row, or rows gives the units of each row from the bottom up. The top plates
    (PLUS) come out on Metal3 pads at the left end and the bottom plates (MINUS) on Metal3 pads at the
    right end. The rows' top-plate pads are always joined on Metal3 and Metal4; their bottom-plate pads
    are joined only when joined is true, so that rows can return to different nets.
    """
    check_unit(width, length)
    rows = list(rows) if rows is not None else [count]
    if not rows:
        raise ValueError("a MIM array needs at least one row")
    for units in rows:
        check_count(units)
    if gap < tech.MIM_SPACE - 1e-9 or not tech.on_grid(gap):
        raise ValueError(f"MIM gap of {gap} um is under {tech.MIM_SPACE} um (MIM.b) or off grid")
    if length + 2 * tech.MIM_METAL5_ENCLOSURE > LONGEST_PLATE:
        raise ValueError(f"MIM length of {length} um makes a Metal5 plate wider than {LONGEST_PLATE} um, which needs slits")
    if layout.cell(name) is not None:
        raise ValueError(f"cell {name} exists already")
    cell = layout.create_cell(name)

    # rows from the bottom up
    span = max(units * width + (units - 1) * gap for units in rows)
    pitch = tech.snap(length + 2 * tech.MIM_METAL5_ENCLOSURE + ROW_GAP)
    every_unit, plus_pads, minus_pads = [], [], []
    for index, units in enumerate(rows):
        drawn, plus_pad, minus_pad = draw_row(cell, width, length, units, gap, index * pitch, span)
        every_unit += drawn
        plus_pads.append(plus_pad)
        minus_pads.append(minus_pad)

    # join the rows' pads
    plus = (plus_pads[0][0], plus_pads[0][1], plus_pads[0][2], plus_pads[-1][3])
    for metal in ("Metal3", "Metal4"):
        tech.box(cell, metal, *plus)
    minus = minus_pads[0]
    if joined and len(rows) > 1:
        minus = (minus_pads[0][0], minus_pads[0][1], minus_pads[0][2], minus_pads[-1][3])
        for metal in ("Metal3", "Metal4"):
            tech.box(cell, metal, *minus)
    return MimArray(cell, every_unit, plus, minus, minus_pads)


def mim_capacitance(width, length):
    """Capacitance in farad of one unit of width by length um, by the sizing's model of the kit's cmim_core."""
    return cascode.Mim(1, width * 1e-6, length * 1e-6).capacitance()
