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
    """Plates and Metal3 pads of a MIM array cell, in its own coordinates."""

    def __init__(self, cell, units, plus_pad, minus_pad):
        self.cell = cell
        self.units = units
        self.plus_pad = plus_pad
        self.minus_pad = minus_pad


def cmim_array(layout, name, width, length, count, gap=1.0):
    """count MIM units of width x length in a row on one Metal5 plate and one TopMetal1 plate.

    The top plate (PLUS) comes out on a Metal3 pad at the left end, the bottom plate (MINUS) on a
    Metal3 pad at the right end.
    """
    check_unit(width, length)
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ValueError(f"a MIM array needs a whole number of units of 1 or more, not {count!r}")
    if gap < tech.MIM_SPACE - 1e-9 or not tech.on_grid(gap):
        raise ValueError(f"MIM gap of {gap} um is under {tech.MIM_SPACE} um (MIM.b) or off grid")
    if length + 2 * tech.MIM_METAL5_ENCLOSURE > LONGEST_PLATE:
        raise ValueError(f"MIM length of {length} um makes a Metal5 plate wider than {LONGEST_PLATE} um, which needs slits")
    if layout.cell(name) is not None:
        raise ValueError(f"cell {name} exists already")
    cell = layout.create_cell(name)

    # units
    units = []
    for index in range(count):
        x = index * (width + gap)
        tech.box(cell, "MIM", x, 0, x + width, length)
        margin = tech.MIM_VIA_ENCLOSURE
        vias.cut_array(cell, "Vmim", x + margin, margin, x + width - margin, length - margin, VMIM_SIZE, VMIM_SPACE)
        units.append((x, 0, x + width, length))
    row = count * width + (count - 1) * gap

    # bottom plate, with its tab to the right
    enclosure = tech.MIM_METAL5_ENCLOSURE
    right = row + enclosure
    tech.box(cell, "Metal5", -enclosure, -enclosure, right + TAB_LENGTH, length + enclosure)
    minus_pad = (right + 0.5, -enclosure, right + TAB_LENGTH, length + enclosure)
    vias.via_stack(cell, *minus_pad, "Metal3", "Metal5")

    # top plate, with its tab over a Metal5 island to the left
    overhang = TOP_PLATE_OVERHANG
    island = (-enclosure - ISLAND_SPACE - TAB_LENGTH, -enclosure, -enclosure - ISLAND_SPACE, length + enclosure)
    tech.box(cell, "TopMetal1", island[0], -overhang, row + overhang, length + overhang)
    tech.box(cell, "Metal5", *island)
    vias.cuts_between(cell, "Metal5", "TopMetal1", island[0], -overhang, island[2], length + overhang)
    plus_pad = (island[0], island[1], island[2] - 0.5, island[3])
    vias.via_stack(cell, *plus_pad, "Metal3", "Metal4")
    vias.cuts_between(cell, "Metal4", "Metal5", *plus_pad)

    return MimArray(cell, units, plus_pad, minus_pad)


def mim_capacitance(width, length):
    """Capacitance in farad of one unit of width by length um, by the sizing's model of the kit's cmim_core."""
    return cascode.Mim(1, width * 1e-6, length * 1e-6).capacitance()
