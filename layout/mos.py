# MOS devices

import dataclasses
import math

import klayout.db as db

from layout import guard, tech, vias

KINDS = ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_hv_pmos")
THICK = ("sg13_hv_nmos", "sg13_hv_pmos")

# The kit's sg13_lv_nmos goes down to 0.15 um with Activ widened around its contacts. These
# fingers keep one straight Activ, so every kind needs the width of a contact and its enclosure (Cnt.c).
LEAST_FINGER_WIDTH = tech.CONT_SIZE + 2 * tech.CONT_ACTIV_ENCLOSURE

# source and drain stripes, wide enough for Via1 with its endcap on every side (V1.c1), and the
# least length of a drain's Metal1, which reaches below a narrow finger to keep M1.d
STRIPE_WIDTH = 0.29
LEAST_DRAIN_LENGTH = math.ceil(tech.METAL1_AREA / STRIPE_WIDTH / tech.GRID) * tech.GRID

# gate strap: its space to the Activ keeps the gate bar 0.24 um from the stripes (M1.e)
STRAP_GAP = 0.22
STRAP_HEIGHT = tech.CONT_SIZE + 2 * tech.CONT_POLY_ENCLOSURE

# buses and gate pad
BUS_GAP = 0.30
BUS_HEIGHT = 0.60
PAD_SIDE = 0.60
PAD_GAP = 0.30

# ring around the device
TIE_GAP = 0.20
TIE_WIDTH = 0.50

# From the device's outline to the ring's clear box. The Activ is the outline on the right, so
# there the tie's pSD needs pSD.j1, thick oxide needs TGO.a inside and TGO.b to the tie, and a
# PMOS's pSD needs pSD.i1 and pSD.d1 to the well tap.
CLEARANCE = max(tech.PSD_THICK_NFET_SPACE,
                tech.THICK_OXIDE_ACTIV_EXTENSION + tech.THICK_OXIDE_ACTIV_SPACE - TIE_GAP,
                tech.PSD_THICK_PFET_ENCLOSURE + tech.PSD_NTIE_SPACE - TIE_GAP)


@dataclasses.dataclass
class Mos:
    """A MOS cell and its boxes in um, in the cell's coordinates.

    gate, source and drain are Metal2 boxes, body the bottom side of the ring on Metal1, tie the
    ring's outline and well the NWell of a PMOS.
    """

    cell: db.Cell
    kind: str
    w: float
    l: float
    ng: int
    gate: tuple
    source: tuple
    drain: tuple
    body: tuple
    tie: tuple
    well: tuple = None

    @property
    def finger_width(self):
        return self.w / self.ng

    @property
    def pins(self):
        """Metal and box of each terminal: D, G and S on Metal2, B on Metal1."""
        return {"D": ("Metal2", self.drain), "G": ("Metal2", self.gate), "S": ("Metal2", self.source),
                "B": ("Metal1", self.body)}


def number_text(value):
    return f"{value:g}".replace(".", "p")


def check(kind, w, l, ng):
    """Refuse a device that the kit or these drawings cannot make; returns the finger width."""
    if kind not in KINDS:
        raise ValueError(f"unknown MOS kind {kind!r}; kinds are {', '.join(KINDS)}")
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
        raise ValueError(f"{kind} finger count ng must be a whole number of 1 or more, not {ng!r}")
    for name, value in (("width", w), ("length", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{kind} {name} must be a number in um, not {value!r}")
        if not tech.on_grid(value):
            raise ValueError(f"{kind} {name} of {value} um is off the {tech.GRID} um grid")
    least = tech.LEAST_GATE_LENGTH[kind]
    if l < least - 1e-9:
        raise ValueError(f"{kind} length of {l} um is under the kit's least of {least} um")
    finger = w / ng
    if not tech.on_grid(finger):
        raise ValueError(f"{kind} finger width of {w} / {ng} = {finger:.4f} um is off the {tech.GRID} um grid")
    if finger < LEAST_FINGER_WIDTH - 1e-9:
        raise ValueError(f"{kind} finger width of {finger:.3f} um is under {LEAST_FINGER_WIDTH:.2f} um, "
                         f"the least that holds a contact")
    return tech.snap(finger)


def finger_pitch(l):
    return l + 2 * tech.CONT_GATE_SPACE + tech.CONT_SIZE


def stripe_centre(l, index):
    return tech.snap(tech.CONT_ACTIV_ENCLOSURE + tech.CONT_SIZE / 2 + index * finger_pitch(l))


def gate_left(l, index):
    return tech.snap(tech.CONT_ACTIV_ENCLOSURE + tech.CONT_SIZE + tech.CONT_GATE_SPACE + index * finger_pitch(l))


def activ_length(l, ng):
    return tech.snap(2 * tech.CONT_ACTIV_ENCLOSURE + tech.CONT_SIZE + ng * finger_pitch(l))


def grown(box, amount):
    return box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount


def rounded(box):
    return tuple(round(value, 4) for value in box)


def well_tap(cell, left, bottom, right, top, gap=TIE_GAP, width=TIE_WIDTH):
    """N+ Activ ring with contacts and Metal1 around a clear box; returns the outer outline."""
    outer = grown((left, bottom, right, top), gap + width)
    inner = grown((left, bottom, right, top), gap)
    dbu = cell.layout().dbu
    frame = db.Region(db.DBox(*outer).to_itype(dbu)) - db.Region(db.DBox(*inner).to_itype(dbu))

    # draw the ring
    for name in ("Activ", "Metal1"):
        cell.shapes(tech.layer(cell.layout(), name)).insert(frame)

    # contact each side
    half = tech.CONT_SIZE / 2
    rows = [tech.snap(outer[1] + width / 2), tech.snap(outer[3] - width / 2)]
    columns = [tech.snap(outer[0] + width / 2), tech.snap(outer[2] - width / 2)]
    inset = tech.CONT_ACTIV_ENCLOSURE
    clear = half + tech.CONT_SPACE
    for y in rows:
        vias.cut_array(cell, "Cont", outer[0] + inset, y - half, outer[2] - inset, y + half,
                       tech.CONT_SIZE, tech.CONT_SPACE)
    for x in columns:
        vias.cut_array(cell, "Cont", x - half, rows[0] + clear, x + half, rows[1] - clear,
                       tech.CONT_SIZE, tech.CONT_SPACE)
    return outer


def mosfet(layout, kind, w, l, ng=1, name=None):
    """One MOS device of total width w and gate length l in um, in ng fingers, in a cell of its own."""
    finger = check(kind, w, l, ng)
    name = name or f"{kind}_w{number_text(w)}_l{number_text(l)}_ng{ng}"
    if layout.cell(name) is not None:
        raise ValueError(f"cell {name} exists already")
    cell = layout.create_cell(name)
    length = activ_length(l, ng)
    half_stripe = STRIPE_WIDTH / 2

    # draw the Activ
    tech.box(cell, "Activ", 0, 0, length, finger)

    # draw fingers and strap
    strap = (0, finger + STRAP_GAP, length, finger + STRAP_GAP + STRAP_HEIGHT)
    for index in range(ng):
        x = gate_left(l, index)
        tech.box(cell, "GatPoly", x, -tech.GATE_ENDCAP, x + l, strap[3])
    tech.box(cell, "GatPoly", *strap)
    inset = tech.CONT_POLY_ENCLOSURE
    vias.cut_array(cell, "Cont", strap[0] + inset, strap[1] + inset, strap[2] - inset, strap[3] - inset,
                   tech.CONT_SIZE, tech.CONT_SPACE)

    # add gate bar and pad
    endcap = tech.CONT_METAL1_ENCLOSURE
    pad_left = -PAD_GAP - PAD_SIDE
    bar = (pad_left, strap[1] + inset - endcap, length, strap[3] - inset + endcap)
    tech.box(cell, "Metal1", *bar)
    gate = (pad_left, bar[3] - PAD_SIDE, pad_left + PAD_SIDE, bar[3])
    vias.via_stack(cell, *gate, "Metal1", "Metal2")

    # add the source bus
    bus_left = stripe_centre(l, 0) - half_stripe
    bus_right = stripe_centre(l, ng) + half_stripe
    source = (bus_left, -BUS_GAP - BUS_HEIGHT, bus_right, -BUS_GAP)
    vias.via_stack(cell, *source, "Metal1", "Metal2")

    # add the drain bus
    drain = (bus_left, bar[3] + BUS_GAP, bus_right, bar[3] + BUS_GAP + BUS_HEIGHT)
    tech.box(cell, "Metal2", *drain)

    # wire sources and drains
    for index in range(ng + 1):
        x = stripe_centre(l, index)
        vias.cut_array(cell, "Cont", x - tech.CONT_SIZE / 2, tech.CONT_ACTIV_ENCLOSURE,
                       x + tech.CONT_SIZE / 2, finger - tech.CONT_ACTIV_ENCLOSURE, tech.CONT_SIZE, tech.CONT_SPACE)
        if index % 2 == 0:
            tech.box(cell, "Metal1", x - half_stripe, source[3], x + half_stripe, finger)
        else:
            low = min(0, tech.snap(finger - LEAST_DRAIN_LENGTH))
            tech.box(cell, "Metal1", x - half_stripe, low, x + half_stripe, finger)
            vias.cuts_between(cell, "Metal1", "Metal2", x - half_stripe, low, x + half_stripe, finger)
            tech.box(cell, "Metal2", x - half_stripe, low, x + half_stripe, drain[1])

    outline = (pad_left, source[1], length, drain[3])
    clear = grown(outline, CLEARANCE)
    well = None
    if kind == "sg13_hv_pmos":
        # add implant, tap and well
        tech.box(cell, "pSD", *grown((0, 0, length, finger), tech.PSD_THICK_PFET_ENCLOSURE))
        tie = well_tap(cell, *clear)
        well = grown(tie, tech.NWELL_THICK_TIE_ENCLOSURE)
        tech.box(cell, "NWell", *well)
        tech.box(cell, "ThickGateOx", *well)
    else:
        # add tie and thick oxide
        tie = guard.substrate_ring(cell, *clear, gap=TIE_GAP, width=TIE_WIDTH)
        if kind in THICK:
            tech.box(cell, "ThickGateOx", *grown(clear, TIE_GAP - tech.THICK_OXIDE_ACTIV_SPACE))
    body = (tie[0], tie[1], tie[2], tie[1] + TIE_WIDTH)
    return Mos(cell, kind, w, l, ng, *map(rounded, (gate, source, drain, body, tie)), well and rounded(well))


def sg13_lv_nmos(layout, w, l, ng=1, name=None):
    return mosfet(layout, "sg13_lv_nmos", w, l, ng, name)


def sg13_hv_nmos(layout, w, l, ng=1, name=None):
    return mosfet(layout, "sg13_hv_nmos", w, l, ng, name)


def sg13_hv_pmos(layout, w, l, ng=1, name=None):
    return mosfet(layout, "sg13_hv_pmos", w, l, ng, name)
