# Via arrays and stacks

import math

from layout import tech


def cut_array(cell, cut, left, bottom, right, top, size, space):
    """Fill a box with a centred array of square cuts and return the count."""
    pitch = size + space
    columns = int(math.floor((right - left + space) / pitch + 1e-9))
    rows = int(math.floor((top - bottom + space) / pitch + 1e-9))
    if columns < 1 or rows < 1:
        raise ValueError(f"no {cut} fits in {right - left:.3f} x {top - bottom:.3f} um")

    # centre on the grid
    x0 = tech.snap(left + (right - left - (columns * pitch - space)) / 2)
    y0 = tech.snap(bottom + (top - bottom - (rows * pitch - space)) / 2)
    for row in range(rows):
        for column in range(columns):
            x = x0 + column * pitch
            y = y0 + row * pitch
            tech.box(cell, cut, x, y, x + size, y + size)
    return rows * columns


def cuts_between(cell, lower, upper, left, bottom, right, top):
    """Cuts from one metal to the next over the part of a box that both metals enclose."""
    cut, size, space, enclosure_below, enclosure_above = tech.CUTS[(lower, upper)]
    margin = max(enclosure_below, enclosure_above)
    return cut_array(cell, cut, left + margin, bottom + margin, right - margin, top - margin, size, space)


def via_stack(cell, left, bottom, right, top, lower, upper):
    """Metal on every level from lower to upper over one box, with full cut arrays between."""
    levels = tech.METALS[tech.METALS.index(lower):tech.METALS.index(upper) + 1]
    if len(levels) < 2:
        raise ValueError(f"a via stack needs two metals, not {lower} to {upper}")
    for metal in levels:
        tech.box(cell, metal, left, bottom, right, top)
    return sum(cuts_between(cell, below, above, left, bottom, right, top) for below, above in zip(levels, levels[1:]))
