# Substrate guard ring

from layout import tech, vias


def substrate_ring(cell, left, bottom, right, top, gap=0.2, width=0.5):
    """Activ and pSD ring with contacts and Metal1 around a clear box; returns the Activ outline."""
    for name, value in (("left", left), ("bottom", bottom), ("right", right), ("top", top), ("gap", gap), ("width", width)):
        if not tech.on_grid(value):
            raise ValueError(f"guard ring {name} of {value} um is off the {tech.GRID} um grid")
    if right <= left or top <= bottom:
        raise ValueError("guard ring needs a clear box of positive size")
    least_width = tech.CONT_SIZE + 2 * tech.CONT_ACTIV_ENCLOSURE
    if width < least_width - 1e-9:
        raise ValueError(f"guard ring width {width} um is under {least_width:.2f} um, which a contact needs")
    if gap < tech.TIE_PSD_ENCLOSURE - 1e-9:
        raise ValueError(f"guard ring gap {gap} um is under the pSD enclosure of {tech.TIE_PSD_ENCLOSURE} um")

    outer_left, outer_bottom = left - gap - width, bottom - gap - width
    outer_right, outer_top = right + gap + width, top + gap + width
    inner_left, inner_bottom = left - gap, bottom - gap
    inner_right, inner_top = right + gap, top + gap

    # ring sides on Activ and Metal1
    sides = [
        (outer_left, outer_bottom, outer_right, inner_bottom),
        (outer_left, inner_top, outer_right, outer_top),
        (outer_left, inner_bottom, inner_left, inner_top),
        (inner_right, inner_bottom, outer_right, inner_top),
    ]
    for side in sides:
        tech.box(cell, "Activ", *side)
        tech.box(cell, "Metal1", *side)

    # pSD over the ring with its enclosure on both edges
    enclosure = tech.TIE_PSD_ENCLOSURE
    tech.box(cell, "pSD", outer_left - enclosure, outer_bottom - enclosure, outer_right + enclosure, inner_bottom + enclosure)
    tech.box(cell, "pSD", outer_left - enclosure, inner_top - enclosure, outer_right + enclosure, outer_top + enclosure)
    tech.box(cell, "pSD", outer_left - enclosure, inner_bottom + enclosure, inner_left + enclosure, inner_top - enclosure)
    tech.box(cell, "pSD", inner_right - enclosure, inner_bottom + enclosure, outer_right + enclosure, inner_top - enclosure)

    # one row of contacts along the middle of each side; the columns take the corners, so that two
    # rings that share a side put their contacts on the same spots
    half = tech.CONT_SIZE / 2
    inset = tech.CONT_ACTIV_ENCLOSURE
    y_low = tech.snap(outer_bottom + width / 2)
    y_high = tech.snap(outer_top - width / 2)
    x_low = tech.snap(outer_left + width / 2)
    x_high = tech.snap(outer_right - width / 2)
    for x in (x_low, x_high):
        vias.cut_array(cell, "Cont", x - half, outer_bottom + inset, x + half, outer_top - inset,
                       tech.CONT_SIZE, tech.CONT_SPACE)
    clear = half + tech.CONT_SPACE
    for y in (y_low, y_high):
        vias.cut_array(cell, "Cont", x_low + clear, y - half, x_high - clear, y + half,
                       tech.CONT_SIZE, tech.CONT_SPACE)

    return outer_left, outer_bottom, outer_right, outer_top
