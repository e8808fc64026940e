# npn13G2 device and arrays
#
# The bipolar rules of SG13G2 are not disclosed, and the Layout Rules (section 6.1) forbid any change
# to the predefined npn13G2 layout inside TRANS. The shapes below therefore follow the kit's npn13G2
# PCell source dimension by dimension. The substrate tie around TRANS is the project's own guard ring.

import klayout.db as db

from layout import guard, tech, vias

EMITTER_PITCH = 1.85
EMITTER_WIDTH = 0.07
EMITTER_LENGTH = 0.90
MAX_EMITTERS = 10

# one emitter, relative to its centre
FINGER_BOXES = [
    ("EmWind", (-0.035, -0.45, 0.035, 0.45)),
    ("HeatTrans", (-0.085, -0.5, 0.085, 0.5)),
    ("Metal1", (-0.35, -0.785, 0.35, 0.77)),
    ("Cont", (-0.825, 1.05, 0.825, 1.21)),
    ("Cont", (-0.76, -1.22, 0.76, -1.06)),
    ("Activ", (-0.925, 0.98, 0.925, 1.28)),
]
FINGER_POLYGONS = [
    ("Activ.mask", [(0.925, 0.98), (-0.925, 0.98), (-0.925, -0.62), (-0.445, -0.62),
                    (-0.235, -0.83), (0.235, -0.83), (0.445, -0.62), (0.925, -0.62)]),
    ("nSD.block", [(-0.975, -2.43), (-0.975, -0.9), (-0.555, -0.48), (-0.555, 0.69), (-0.305, 0.94),
                   (0.305, 0.94), (0.555, 0.69), (0.555, -0.48), (0.975, -0.9), (0.975, -2.43)]),
]
EMITTER_VIA_COLUMNS = [(-0.3, -0.11), (0.11, 0.3)]
EMITTER_VIA_ROWS = [-0.72, -0.31, 0.10, 0.51]
VIA1 = 0.19
STRIP_VIA_SIDE = 0.025

# strips across all emitters: left and right overhang past the outer emitters, bottom, top
COLLECTOR_STRIP = {1: (0.925, 1.01, 1.25), "many": (0.925, 1.02, 1.46)}
BASE_STRIP = (0.975, -1.26, -1.02)
EMITTER_STRIP = (0.925, -0.785, 0.77)
# top of an array's Metal2 drop from the base strip: Mn.e's space under the emitter strip
BASE_DROP_TOP = tech.snap(EMITTER_STRIP[1] - tech.METALN_WIDE_SPACE)
EMITTER_PIN_OVERHANG = 0.745
TRANS_BOX = (2.45, -2.43, 2.88)

# substrate tie: Activ from 0.2 to 0.7 um outside TRANS, pSD from TRANS to 0.9 um outside
TIE_GAP = 0.2
TIE_WIDTH = 0.5

# ring to ring, so that neighbours share one tie (npnG2.f)
SHARED_TIE = 2 * (TRANS_BOX[0] + TIE_GAP + TIE_WIDTH) - TIE_WIDTH


def stretch(nx):
    return EMITTER_PITCH * (nx - 1)


def check_nx(nx):
    if not isinstance(nx, int) or isinstance(nx, bool):
        raise ValueError(f"npn13G2 emitter count must be a whole number, not {nx!r}")
    if not 1 <= nx <= MAX_EMITTERS:
        raise ValueError(f"npn13G2 emitter count Nx={nx} is outside 1 to {MAX_EMITTERS}")


def collector_strip(nx):
    overhang, bottom, top = COLLECTOR_STRIP[1 if nx == 1 else "many"]
    return -overhang, bottom, stretch(nx) + overhang, top


def base_strip(nx):
    overhang, bottom, top = BASE_STRIP
    return -overhang, bottom, stretch(nx) + overhang, top


def emitter_strip(nx):
    overhang, bottom, top = EMITTER_STRIP
    return -overhang, bottom, stretch(nx) + overhang, top


def npn13g2(layout, nx):
    """One npn13G2 with nx emitters in a cell of its own, emitter 1 centred on the origin."""
    check_nx(nx)
    name = f"npn13g2_nx{nx}"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    cell = layout.create_cell(name)
    span = stretch(nx)

    # emitters
    for index in range(nx):
        x = EMITTER_PITCH * index
        for layer_name, (left, bottom, right, top) in FINGER_BOXES:
            tech.box(cell, layer_name, x + left, bottom, x + right, top)
        for layer_name, points in FINGER_POLYGONS:
            tech.polygon(cell, layer_name, [(x + px, py) for px, py in points])
        for left, right in EMITTER_VIA_COLUMNS:
            for bottom in EMITTER_VIA_ROWS:
                tech.box(cell, "Via1", x + left, bottom, x + right, bottom + VIA1)

    # collector, base and emitter strips
    tech.box(cell, "Metal1", *collector_strip(nx))
    tech.box(cell, "Metal1", *base_strip(nx))
    tech.box(cell, "Metal2", *emitter_strip(nx))

    # device marker, name and terminal pins, which the kit's DRC deck needs to recognise the device
    overhang, bottom, top = TRANS_BOX
    tech.box(cell, "TRANS", -overhang, bottom, span + overhang, top)
    text = tech.layer(layout, "TEXT")
    cell.shapes(text).insert(db.DText("npn13G2", 0.015, 2.31))
    for terminal, metal, (left, bottom, right, top) in (
        ("C", "Metal1.pin", collector_strip(nx)),
        ("B", "Metal1.pin", base_strip(nx)),
        ("E", "Metal2.pin", (-EMITTER_PIN_OVERHANG, EMITTER_STRIP[1], span + EMITTER_PIN_OVERHANG, EMITTER_STRIP[2])),
    ):
        tech.box(cell, metal, left, bottom, right, top)
        cell.shapes(text).insert(db.DText(terminal, (left + right) / 2, tech.snap((bottom + top) / 2)))

    # substrate tie
    overhang, bottom, top = TRANS_BOX
    guard.substrate_ring(cell, -overhang, bottom, span + overhang, top, gap=TIE_GAP, width=TIE_WIDTH)
    return cell


def device_pitch(nx):
    return stretch(nx) + SHARED_TIE


def tie_outline(nx):
    overhang, bottom, top = TRANS_BOX
    grow = TIE_GAP + TIE_WIDTH
    return -overhang - grow, bottom - grow, stretch(nx) + overhang + grow, top + grow


class Array:
    """Buses of an array cell, in the array cell's coordinates."""

    def __init__(self, cell, collector, base, emitter, tie):
        self.cell = cell
        self.collector = collector
        self.base = base
        self.emitter = emitter
        self.tie = tie


def strip_vias(cell, left, bottom, right, top):
    """One row of Via1 along a device's collector or base strip.

    The base strip is only 0.24 um tall, so the endcap enclosure (V1.c1) goes on the ends and the
    plain enclosure (V1.c) on the long sides.
    """
    cut, size, space, endcap, _ = tech.CUTS[("Metal1", "Metal2")]
    vias.cut_array(cell, cut, left + endcap, bottom + STRIP_VIA_SIDE, right - endcap, top - STRIP_VIA_SIDE, size, space)


# bus geometry of an array
BUS_CLEARANCE = 0.6
BUS_HEIGHT = 1.2
EMITTER_OVERHANG = 3.5


def npn13g2_array(layout, name, nx, count):
    """count devices of nx emitters side by side, sharing ties, with Metal2 buses and an emitter strap."""
    check_nx(nx)
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ValueError(f"an HBT array needs a whole number of devices of 1 or more, not {count!r}")
    if layout.cell(name) is not None:
        raise ValueError(f"cell {name} exists already")
    device = npn13g2(layout, nx)
    cell = layout.create_cell(name)
    pitch = device_pitch(nx)

    # repeated instances, one per device
    for index in range(count):
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(pitch * index, 0))))

    tie_left, tie_bottom, tie_right, tie_top = tie_outline(nx)
    last = pitch * (count - 1)
    tie = (tie_left, tie_bottom, last + tie_right, tie_top)
    psd_top = tie_top + tech.TIE_PSD_ENCLOSURE
    psd_bottom = tie_bottom - tech.TIE_PSD_ENCLOSURE

    # collector: Metal2 up from each device's strip to a bus above the tie
    collector_bus = (tie[0], tech.snap(psd_top + BUS_CLEARANCE), tie[2], tech.snap(psd_top + BUS_CLEARANCE + BUS_HEIGHT))
    left, bottom, right, top = collector_strip(nx)
    for index in range(count):
        x = pitch * index
        strip_vias(cell, x + left, bottom, x + right, top)
        tech.box(cell, "Metal2", x + left, bottom, x + right, collector_bus[3])
    tech.box(cell, "Metal2", *collector_bus)

    # base: Metal2 down from each device's strip to a bus below the tie. The drop and the emitter strip
    # are both wider than 0.39 um and run side by side over the device's width, so the drop stops
    # Mn.e's space below the emitter strip, still enclosing the strip's vias.
    base_bus = (tie[0], tech.snap(psd_bottom - BUS_CLEARANCE - BUS_HEIGHT), tie[2], tech.snap(psd_bottom - BUS_CLEARANCE))
    left, bottom, right, top = base_strip(nx)
    for index in range(count):
        x = pitch * index
        strip_vias(cell, x + left, bottom, x + right, top)
        tech.box(cell, "Metal2", x + left, base_bus[1], x + right, BASE_DROP_TOP)
    tech.box(cell, "Metal2", *base_bus)

    # emitter: one Metal2 strip through all devices, strapped on Metal3
    left, bottom, right, top = emitter_strip(nx)
    emitter = (tech.snap(tie[0] - EMITTER_OVERHANG), bottom, tech.snap(tie[2] + EMITTER_OVERHANG), top)
    vias.via_stack(cell, *emitter, "Metal2", "Metal3")

    return Array(cell, collector_bus, base_bus, emitter, tie)
