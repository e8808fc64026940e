# Rppd resistors

import dataclasses

import klayout.db as db

from layout import guard, tech, vias

# head: contact space to the SalBlock, the contact, and the poly past it
HEAD = tech.RPPD_SALBLOCK_CONT_SPACE + tech.CONT_SIZE + tech.CONT_POLY_ENCLOSURE

# Metal1 on a head, from the body's end outwards, and how far from the body the chain's two ends
# reach as pads; a pad stays under 1 um long, short of M1.e next to the neighbour's head
HEAD_METAL = (tech.RPPD_SALBLOCK_CONT_SPACE - tech.CONT_METAL1_ENCLOSURE,
              tech.RPPD_SALBLOCK_CONT_SPACE + tech.CONT_SIZE + tech.CONT_METAL1_ENCLOSURE)
END_PAD = 0.75

# pSD and EXTBlock past the poly (Rppd.b, Rppd.d)
IMPLANT = max(tech.RPPD_PSD_ENCLOSURE, tech.RPPD_EXTBLOCK_ENCLOSURE)

# Poly space between segments. At or under MERGED, the pSD, EXTBlock and SalBlock of neighbours
# overlap into one; from APART on they keep pSD.b, EXTB.b and Sal.b. Between the two they would
# do neither. The least space keeps the unjoined heads' Metal1 apart (M1.e).
SPACE = 0.36
LEAST_SPACE = tech.METAL1_WIDE_SPACE
MERGED = 2 * IMPLANT
APART = max(2 * IMPLANT + max(tech.PSD_SPACE, tech.EXTBLOCK_SPACE),
            2 * tech.SALBLOCK_POLY_EXTENSION + tech.SALBLOCK_SPACE)

# From the chain's outline to the ring's clear box, where the ring's pSD begins: pSD.b and EXTB.c
# to the resistor's implants, which lie inside the outline
CLEARANCE = max(tech.PSD_SPACE, tech.EXTBLOCK_PSD_SPACE)

# substrate ring
TIE_GAP = 0.20
TIE_WIDTH = 0.50


@dataclasses.dataclass
class RppdChain:
    """An rppd chain cell and its boxes in um, in the cell's coordinates.

    segments are the bodies from left to right, joints and ends Metal1 boxes, ends[0] on the first
    segment's bottom head, body the bottom side of the substrate ring and tie the ring's outline.
    """

    cell: db.Cell
    w: float
    l: float
    count: int
    pitch: float
    segments: list
    joints: list
    ends: tuple
    body: tuple
    tie: tuple

    @property
    def pins(self):
        """Metal and box of each terminal: PLUS and MINUS at the chain's ends, SUB on the ring."""
        return {"PLUS": ("Metal1", self.ends[0]), "MINUS": ("Metal1", self.ends[1]), "SUB": ("Metal1", self.body)}


def number_text(value):
    return f"{value:g}".replace(".", "p")


def check(w, l, count, space):
    for name, value in (("width", w), ("length", l), ("space", space)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"rppd {name} must be a number in um, not {value!r}")
        if not tech.on_grid(value):
            raise ValueError(f"rppd {name} of {value} um is off the {tech.GRID} um grid")
    if w < tech.RPPD_LEAST_WIDTH - 1e-9:
        raise ValueError(f"rppd width of {w} um is under the kit's least of {tech.RPPD_LEAST_WIDTH} um (Rppd.a)")
    if l < tech.RPPD_LEAST_LENGTH - 1e-9:
        raise ValueError(f"rppd length of {l} um is under the kit's least of {tech.RPPD_LEAST_LENGTH} um (Rppd.e)")
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ValueError(f"an rppd chain needs a whole number of segments of 1 or more, not {count!r}")
    if space < LEAST_SPACE - 1e-9:
        raise ValueError(f"rppd space of {space} um is under {LEAST_SPACE} um, which the heads' Metal1 needs")
    if MERGED + 1e-9 < space < APART - 1e-9:
        raise ValueError(f"rppd space of {space} um lies between {MERGED:.2f} and {APART:.2f} um, where the "
                         f"implants and SalBlock of neighbouring segments neither merge nor keep their spacing")


def rounded(box):
    return tuple(round(value, 4) for value in box)


def head_metal(x, w, y, outward):
    """Metal1 over a head whose body ends at y; outward is +1 for a top head and -1 for a bottom one."""
    near, far = (y + outward * offset for offset in HEAD_METAL)
    return x, min(near, far), x + w, max(near, far)


def rppd_chain(layout, w, l, count, name=None, space=SPACE):
    """count straight rppd segments of width w and length l in um, in series, in a cell of its own.

    l is the PolyRes body under SalBlock between the contact heads, which is the length that the kit's
    rppd model, its LVS deck and Magic all read."""
    check(w, l, count, space)
    name = name or f"rppd_w{number_text(w)}_l{number_text(l)}_n{count}"
    if layout.cell(name) is not None:
        raise ValueError(f"cell {name} exists already")
    cell = layout.create_cell(name)
    pitch = tech.snap(w + space)
    inset = tech.CONT_POLY_ENCLOSURE
    contact_low = tech.RPPD_SALBLOCK_CONT_SPACE
    contact_high = contact_low + tech.CONT_SIZE
    lefts = [tech.snap(index * pitch) for index in range(count)]

    # draw the segments
    segments = []
    for x in lefts:
        tech.box(cell, "PolyRes", x, 0, x + w, l)
        tech.box(cell, "GatPoly", x, -HEAD, x + w, 0)
        tech.box(cell, "GatPoly", x, l, x + w, l + HEAD)
        vias.cut_array(cell, "Cont", x + inset, -contact_high, x + w - inset, -contact_low,
                       tech.CONT_SIZE, tech.CONT_SPACE)
        vias.cut_array(cell, "Cont", x + inset, l + contact_low, x + w - inset, l + contact_high,
                       tech.CONT_SIZE, tech.CONT_SPACE)
        extension = tech.SALBLOCK_POLY_EXTENSION
        tech.box(cell, "SalBlock", x - extension, 0, x + w + extension, l)
        for implant in ("pSD", "EXTBlock"):
            tech.box(cell, implant, x - IMPLANT, -HEAD - IMPLANT, x + w + IMPLANT, l + HEAD + IMPLANT)
        segments.append((x, 0, x + w, l))

    # join neighbouring heads
    joints = []
    for index in range(count - 1):
        left, right = lefts[index], lefts[index + 1]
        _, bottom, _, top = head_metal(left, w, l, 1) if index % 2 == 0 else head_metal(left, w, 0, -1)
        joints.append((left, bottom, right + w, top))
        tech.box(cell, "Metal1", *joints[-1])

    # stretch the ends outwards
    last = lefts[-1]
    first_end = (0, -END_PAD, w, head_metal(0, w, 0, -1)[3])
    if (count - 1) % 2 == 0:
        last_end = (last, head_metal(last, w, l, 1)[1], last + w, l + END_PAD)
    else:
        last_end = (last, -END_PAD, last + w, head_metal(last, w, 0, -1)[3])
    for end in (first_end, last_end):
        tech.box(cell, "Metal1", *end)

    # surround with a tie
    outline = (-tech.SALBLOCK_POLY_EXTENSION, -END_PAD, last + w + tech.SALBLOCK_POLY_EXTENSION, l + END_PAD)
    clear = (outline[0] - CLEARANCE, outline[1] - CLEARANCE, outline[2] + CLEARANCE, outline[3] + CLEARANCE)
    tie = guard.substrate_ring(cell, *clear, gap=TIE_GAP, width=TIE_WIDTH)
    body = (tie[0], tie[1], tie[2], tie[1] + TIE_WIDTH)
    return RppdChain(cell, w, l, count, pitch, [rounded(box) for box in segments], [rounded(box) for box in joints],
                     (rounded(first_end), rounded(last_end)), rounded(body), rounded(tie))


def rppd_segment(layout, w, l, name=None):
    """One straight rppd segment of width w and length l in um, in a cell of its own."""
    return rppd_chain(layout, w, l, 1, name)
