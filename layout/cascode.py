# Cascode signal path

import klayout.db as db

from howtune import cascode as cascode_model
from layout import hbt, mim, ring, tech, vias

# clearance between a spiral's ring and the next spiral or block
SPIRAL_CLEARANCE = 30.0

# thick routes: width of the leads to the ports and of the ground bus
LEAD = 8.0
BAND = 12.5

# heights above L_e's pins: the B1 band, Q1's base bus, the C2 band, the capacitor rows and the top edge
B1_BAND = 6.0
Q1_BASE = 22.0
C2_BAND = 48.0
CAP_ROW = 66.0
ZERO_ROW = 95.4
TOP_GAP = 6.0

# QD: its base bus above the capacitor row, the VCC band over its collector bus, and its least
# clearance from the VCC lead
DROP_GAP = 1.8
DROP_BAND = 1.8
DROP_CLEARANCE = 2.0


def snapped(box):
    return tuple(tech.snap(value) for value in box)


def center(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def wire(cell, metal, box):
    box = snapped(box)
    tech.box(cell, metal, *box)
    return box


def stack(cell, box, lower, upper):
    """Metal on every level from lower to upper over a box, with cuts between."""
    box = snapped(box)
    vias.via_stack(cell, *box, lower, upper)
    return box


class Placed:
    """A child cell placed in the parent, with its boxes mapped into the parent's coordinates.

    With no parent, it only maps boxes, to find where the child must go."""

    def __init__(self, cell, child, trans):
        self.trans = trans
        self.child = child
        if cell is not None:
            cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def outline(self):
        box = self.child.dbbox()
        return self.box((box.left, box.bottom, box.right, box.top))

    def box(self, box):
        mapped = self.trans * db.DBox(*box)
        return snapped((mapped.left, mapped.bottom, mapped.right, mapped.top))


def spiral_pins(child, width):
    """LA and LB of a spiral cell as metal and box in the cell, from their labels and the trace width."""
    layout = child.layout()
    pins = {}
    for metal in ("TopMetal1", "TopMetal2"):
        for shape in child.shapes(tech.layer(layout, metal + ".text")).each():
            if shape.is_text() and shape.text_string in ("LA", "LB"):
                x = shape.text.x * layout.dbu
                pins[shape.text_string] = (metal, (x - width / 2, -1.0, x + width / 2, 1.0))
    if sorted(pins) != ["LA", "LB"]:
        raise ValueError(f"spiral cell {child.name} has pins {sorted(pins)}, where LA and LB are needed")
    return pins


class Coil(Placed):
    """A spiral cell placed with its feeds towards the core."""

    def __init__(self, cell, child, coil, trans):
        super().__init__(cell, child, trans)
        width = coil.marker_width * 1e6
        # the ring's pSD reaches 0.4 um past its Activ
        reach = ring.SPIRAL_RING_GAP + ring.SPIRAL_RING_WIDTH + 0.4
        self.ring = self.box((-width / 2 - reach, -reach, width / 2 + reach, width + reach))
        self.marker = self.box((-width / 2, 0.0, width / 2, width))
        pins = spiral_pins(child, coil.width * 1e6)
        self.pins = {name: (metal, self.outside(self.box(box))) for name, (metal, box) in pins.items()}

    def outside(self, box):
        """The part of a feed's pin that lies outside the marker, where the deck no longer reads the spiral."""
        left, bottom, right, top = self.marker
        if box[1] < top < box[3]:
            return box[0], top, box[2], box[3]
        if box[1] < bottom < box[3]:
            return box[0], box[1], box[2], bottom
        if box[0] < right < box[2]:
            return right, box[1], box[2], box[3]
        if box[0] < left < box[2]:
            return box[0], box[1], left, box[3]
        raise ValueError("a spiral's feed does not cross its marker's edge")


def cascode_cell(layout, sizing, built):
    """The signal path: L_g, Q1 over L_e, Q2 over Q1, L_d, QD, and the capacitors and resistors between them.

    built holds each leaf cell as layout/cells.py drew it, by cell name."""
    cell = layout.create_cell("cascode")
    draw(cell, layout, sizing, built)
    return cell


def draw(cell, layout, sizing, built):
    chip = layout.cell
    labels = {}

    # L_e under Q1, mirrored so that its feeds face up with LA on the left
    le = Coil(cell, chip("le"), sizing.l_e, db.DTrans(db.DTrans.M0, 0.0, 0.0))
    la_metal, la = le.pins["LA"]
    _, lb = le.pins["LB"]
    if la_metal != "TopMetal2":
        raise ValueError("L_e must have a single turn, whose feeds are on TopMetal2")

    # Q1 with its emitter strap ending over L_e's LA feed
    q1 = built["q1_array"]
    q1_dx = tech.snap(la[2] - q1.emitter[2])
    q1_dy = tech.snap(Q1_BASE - q1.base[1])
    q1_place = Placed(cell, q1.cell, db.DTrans(db.DVector(q1_dx, q1_dy)))
    q1_base, q1_emitter = q1_place.box(q1.base), q1_place.box(q1.emitter)
    q1_collector, q1_tie = q1_place.box(q1.collector), q1_place.box(q1.tie)

    # E1: the emitter strap on every metal up to TopMetal2, one plate down to L_e's LA feed
    for metal in ("Metal4", "Metal5"):
        wire(cell, metal, q1_emitter)
    vias.cuts_between(cell, "Metal3", "Metal4", *q1_emitter)
    vias.cuts_between(cell, "Metal4", "Metal5", *q1_emitter)
    middle = (q1_emitter[1] + q1_emitter[3]) / 2
    e1_band = wire(cell, "TopMetal1", (q1_emitter[0], middle - 1.125, q1_emitter[2], middle + 1.125))
    vias.cuts_between(cell, "Metal5", "TopMetal1", *q1_emitter)
    vias.cuts_between(cell, "TopMetal1", "TopMetal2", *e1_band)
    # A strip over the strap and one down to the feed, clear of the B1 band below Q1, which a whole
    # plate would load with some 60 fF.
    e1_strip = wire(cell, "TopMetal2", (q1_emitter[0], e1_band[1] - 1.5, la[2], q1_collector[1] - 0.8))
    wire(cell, "TopMetal2", (la[0], la[1], la[2], e1_strip[3]))
    labels["E1"] = ("TopMetal2", *center((la[0], la[1], la[2], la[3])))

    # Q2 centred over Q1, MID on Metal3 from Q1's collector bus to Q2's emitter strap
    q2 = built["q2_array"]
    q2_dx = tech.snap(q1_tie[0] + ((q1_tie[2] - q1_tie[0]) - (q2.tie[2] - q2.tie[0])) / 2 - q2.tie[0])
    q2_dy = tech.snap(q1_collector[3] + 1.0 - q2.base[1])
    q2_place = Placed(cell, q2.cell, db.DTrans(db.DVector(q2_dx, q2_dy)))
    q2_base, q2_emitter = q2_place.box(q2.base), q2_place.box(q2.emitter)
    q2_collector, q2_tie = q2_place.box(q2.collector), q2_place.box(q2.tie)
    mid = wire(cell, "Metal3", (q2_tie[0], q1_collector[1], q2_tie[2], q2_emitter[3]))
    vias.cuts_between(cell, "Metal2", "Metal3", mid[0], q1_collector[1], mid[2], q1_collector[3])
    labels["MID"] = ("Metal3", *center(mid))

    # ground: a TopMetal2 spine up from L_e's LB feed
    spine_left, spine_right = lb[0], lb[2]
    ties = (spine_left + 3.0, q1_tie[1], spine_right - 3.0, q2_emitter[3] + 1.0)
    stack(cell, ties, "Metal1", "TopMetal2")
    wire(cell, "Metal1", (q1_tie[2] - 0.5, q1_tie[1], ties[2], q1_tie[3]))
    ring_top = le.ring[3]
    stack(cell, (ties[0], ring_top - 2.0, ties[2], ring_top), "Metal1", "TopMetal2")

    # Q2's tie joined to Q1's on the left
    wire(cell, "Metal1", (q2_tie[0], q1_tie[3] - 0.5, q2_tie[0] + 0.5, q2_tie[1] + 0.5))

    # L_g left of L_e, turned so that its feeds face the core, LB level with the B1 band
    lg_coil = sizing.l_g
    lg_probe = Coil(None, chip("lg"), lg_coil, db.DTrans(db.DTrans.R90, 0.0, 0.0))
    lg_dx = tech.snap(le.ring[0] - SPIRAL_CLEARANCE - (lg_probe.ring[2]))
    lg_dy = tech.snap(B1_BAND - lg_probe.pins["LB"][1][1])
    lg = Coil(cell, chip("lg"), lg_coil, db.DTrans(db.DTrans.R90, lg_dx, lg_dy))
    _, lg_la = lg.pins["LA"]
    _, lg_lb = lg.pins["LB"]

    # B1: a TopMetal1 band from L_g's LB feed under Q1, dropping to the base bus under each device, so
    # that no device's base current runs along the narrow bus
    pitch = hbt.device_pitch(cascode_model.NX)
    centres = [q1_dx + pitch * index + hbt.stretch(cascode_model.NX) / 2 for index in range(sizing.q1_devices)]
    b1_band = wire(cell, "TopMetal1", (lg_lb[0], lg_lb[1], centres[-1] + 5.0, lg_lb[3]))
    # Each drop lands on the base bus on Metal3, since a wide Metal2 there would crowd the strips (M2.f).
    for x in centres:
        drop = stack(cell, (x - 5.0, b1_band[1], x + 5.0, b1_band[3]), "Metal3", "TopMetal1")
        wire(cell, "Metal3", (drop[0], drop[3] - 1.0, drop[2], q1_base[3]))
        vias.cuts_between(cell, "Metal2", "Metal3", drop[0], q1_base[1], drop[2], q1_base[3])
    labels["B1"] = ("TopMetal1", *center(b1_band))

    # C_ex left of Q1: its bottom-plate pad on the emitter strap, its top plate over the B1 band
    cex = built["cex"]
    q2_base_bottom = q1_collector[3] + 1.0
    cex_dx = tech.snap(q1_emitter[0] - 2.5 - cex.minus_pad[2])
    cex_dy = tech.snap(q2_base_bottom - 3.0 - cex.minus_pad[3])
    cex_place = Placed(cell, cex.cell, db.DTrans(db.DVector(cex_dx, cex_dy)))
    cex_minus = cex_place.box(cex.minus_pad)
    if not (cex_minus[1] < q1_emitter[1] and cex_minus[3] > q1_emitter[3]):
        raise ValueError("C_ex's bottom-plate pad does not reach Q1's emitter strap")
    for metal in ("Metal3", "Metal4"):
        wire(cell, metal, (cex_minus[0], q1_emitter[1], q1_emitter[0] + 1.0, q1_emitter[3]))

    # C2: a TopMetal1 band from Q2's collector bus to L_d's LB feed
    ld_coil = sizing.l_d
    ld_probe = Coil(None, chip("ld"), ld_coil, db.DTrans(db.DTrans.R270, 0.0, 0.0))
    ld_dx = tech.snap(le.ring[2] + SPIRAL_CLEARANCE - ld_probe.ring[0])
    ld_dy = tech.snap(C2_BAND - ld_probe.pins["LB"][1][1])
    ld = Coil(cell, chip("ld"), ld_coil, db.DTrans(db.DTrans.R270, ld_dx, ld_dy))
    _, ld_la = ld.pins["LA"]
    _, ld_lb = ld.pins["LB"]
    c2_band = wire(cell, "TopMetal1", (q2_collector[0] + 6.0, ld_lb[1], ld_lb[2], ld_lb[3]))
    # The collector bus rises on its own outline to TopMetal1, which a wide stack down to it would
    # load with tens of fF.
    rise = (q2_collector[0], q2_collector[1] - 0.05, q2_collector[2], q2_collector[3] + 0.05)
    wire(cell, "Metal3", q2_collector)
    vias.cuts_between(cell, "Metal2", "Metal3", *q2_collector)
    for metal in ("Metal4", "Metal5"):
        wire(cell, metal, rise)
    vias.cuts_between(cell, "Metal3", "Metal4", *q2_collector)
    vias.cuts_between(cell, "Metal4", "Metal5", *q2_collector)
    vias.cuts_between(cell, "Metal5", "TopMetal1", *rise)
    wire(cell, "TopMetal1", (rise[0], rise[1] - 0.3, rise[2], c2_band[3]))
    labels["C2"] = ("TopMetal1", *center(c2_band))

    # R_bleed right of Q2, from MID to the ground spine
    bleed = built["rbleed"]
    bleed_dx = tech.snap(q2_emitter[2] + 3.5 - bleed.tie[0])
    bleed_dy = tech.snap(q2_emitter[1] - 1.0 - bleed.ends[0][1])
    bleed_place = Placed(cell, bleed.cell, db.DTrans(db.DVector(bleed_dx, bleed_dy)))
    bleed_mid, bleed_ground = bleed_place.box(bleed.ends[0]), bleed_place.box(bleed.ends[1])
    stack(cell, bleed_mid, "Metal1", "Metal3")
    wire(cell, "Metal3", (mid[2] - 1.0, bleed_mid[1], bleed_mid[2], bleed_mid[3]))
    stack(cell, bleed_ground, "Metal1", "Metal3")
    wire(cell, "Metal3", (bleed_ground[0], bleed_ground[1], ties[0] + 1.0, bleed_ground[3]))

    # C_sh and C_out above the C2 band, their top plates dropping to it
    shunt = built["csh"]
    shunt_place = Placed(cell, shunt.cell, db.DTrans(db.DTrans.M90, tech.snap(spine_right + 2.0 + shunt.minus_pad[2]),
                                                       tech.snap(CAP_ROW - shunt.minus_pad[1])))
    shunt_plus, shunt_minus = shunt_place.box(shunt.plus_pad), shunt_place.box(shunt.minus_pad)
    output = built["cout"]
    output_place = Placed(cell, output.cell, db.DTrans(db.DVector(tech.snap(shunt_plus[2] + 12.0 - output.plus_pad[0]),
                                                                  tech.snap(CAP_ROW - output.plus_pad[1]))))
    output_plus, output_minus = output_place.box(output.plus_pad), output_place.box(output.minus_pad)
    for plus in (shunt_plus, output_plus):
        for metal in ("Metal3", "Metal4"):
            wire(cell, metal, (plus[0], c2_band[1], plus[2], plus[3]))
        stack(cell, (plus[0], c2_band[1], plus[2], c2_band[3]), "Metal3", "TopMetal1")
    for metal in ("Metal3", "Metal4"):
        wire(cell, metal, (ties[0], shunt_minus[1], shunt_minus[2], shunt_minus[3]))
    stack(cell, (ties[0], shunt_minus[1], ties[2], shunt_minus[3]), "Metal3", "TopMetal2")

    # RFOUT off C_out's bottom plate
    for metal in ("Metal3", "Metal4"):
        wire(cell, metal, (output_minus[0], output_minus[1], output_minus[2] + 8.0, output_minus[3]))
    rfout_x = output_minus[2] + 2.0
    stack(cell, (rfout_x, output_minus[1], rfout_x + LEAD, output_minus[3]), "Metal3", "TopMetal2")

    # C_zero above, Z on the left, its ground row then its supply row returning on the right
    zero = built["czero"]
    zero_dx = tech.snap(lg.ring[2] + 6.0 - zero.plus_pad[0])
    zero_place = Placed(cell, zero.cell, db.DTrans(db.DVector(zero_dx, tech.snap(ZERO_ROW - zero.plus_pad[1]))))
    zero_z = zero_place.box(zero.plus_pad)
    zero_ground, zero_supply = (zero_place.box(pad) for pad in zero.minus_pads)
    ground_x = zero_ground[2] + 2.0
    for metal in ("Metal3", "Metal4"):
        wire(cell, metal, (zero_ground[0], zero_ground[1], ground_x + LEAD, zero_ground[3]))
    stack(cell, (ground_x, zero_ground[1], ground_x + LEAD, zero_ground[3]), "Metal3", "TopMetal2")
    wire(cell, "TopMetal2", (spine_left, zero_ground[1], ground_x + LEAD, zero_ground[3]))
    # The VCC lead rises on TopMetal2 beside the ground spine, so it must stay right of the spine even
    # where a wide L_e brings its LB feed past C_zero's ground lead.
    supply_x = max(ground_x + LEAD + 6.0, spine_right + 6.0)

    # C_dec mirrored above C_zero, VD on the right next to L_d's LA feed
    dec = built["cdec"]
    dec_dx = tech.snap(ld.ring[0] - 8.0 + dec.plus_pad[0])
    dec_dy = tech.snap(zero_place.box(zero.plus_pad)[3] + 4.0 - dec.plus_pad[1])
    dec_place = Placed(cell, dec.cell, db.DTrans(db.DTrans.M90, dec_dx, dec_dy))
    dec_plus, dec_minus = dec_place.box(dec.plus_pad), dec_place.box(dec.minus_pad)

    # QD right of the RFOUT lead above the capacitor row, its emitter strap ending short of L_d's ring
    drop = built["qd_array"]
    row_top = max(shunt_place.outline()[3], output_place.outline()[3])
    qd_dx = tech.snap(ld.ring[0] - 1.0 - drop.emitter[2])
    qd_dy = tech.snap(row_top + DROP_GAP - drop.base[1])
    qd_place = Placed(cell, drop.cell, db.DTrans(db.DVector(qd_dx, qd_dy)))
    qd_base, qd_emitter = qd_place.box(drop.base), qd_place.box(drop.emitter)
    qd_collector = qd_place.box(drop.collector)
    if qd_emitter[0] < supply_x + LEAD + DROP_CLEARANCE:
        raise ValueError(f"QD's {qd_emitter[2] - qd_emitter[0]:.1f} um do not fit between the VCC lead and L_d")

    # R_cc over QD's collector band, beside L_d's LA feed
    supply_band = (supply_x, qd_collector[1], qd_collector[2], qd_collector[3] + DROP_BAND)
    supply_resistor = built["rcc"]
    rcc_place = Placed(cell, supply_resistor.cell, db.DTrans(db.DVector(
        tech.snap(dec_plus[0] - 14.0 - supply_resistor.tie[2]),
        tech.snap(supply_band[3] + 1.0 - supply_resistor.tie[1]))))
    rcc_vq, rcc_drain = rcc_place.box(supply_resistor.ends[0]), rcc_place.box(supply_resistor.ends[1])

    # VQ: QD's emitter strap up to R_cc on Metal3, over the collector band
    stack(cell, rcc_vq, "Metal1", "Metal3")
    vq = wire(cell, "Metal3", (rcc_vq[0], qd_emitter[1], rcc_vq[2], rcc_vq[3]))
    labels["VQ"] = ("Metal3", *center((vq[0], qd_emitter[3], vq[2], rcc_vq[1])))

    # VD: C_dec's top plate down to L_d's LA feed and R_cc
    vd_left = dec_plus[0]
    for metal in ("Metal3", "Metal4"):
        wire(cell, metal, (vd_left, min(rcc_drain[1], ld_la[1]), dec_plus[2], dec_plus[3]))
    stack(cell, (vd_left, ld_la[1], dec_plus[2], ld_la[3]), "Metal3", "TopMetal1")
    wire(cell, "TopMetal1", (vd_left, ld_la[1], ld_la[2], ld_la[3]))
    stack(cell, rcc_drain, "Metal1", "Metal2")
    wire(cell, "Metal2", (rcc_drain[0], rcc_drain[1], dec_plus[2], rcc_drain[3]))
    vias.cuts_between(cell, "Metal2", "Metal3", vd_left, rcc_drain[1], dec_plus[2], rcc_drain[3])
    labels["VD"] = ("TopMetal1", *center((vd_left, ld_la[1], ld_la[2], ld_la[3])))

    # VCC: C_zero's supply row, and QD's collectors and bases, up to the top edge
    for metal in ("Metal3", "Metal4"):
        wire(cell, metal, (zero_supply[0], zero_supply[1], supply_x + LEAD, zero_supply[3]))
    wire(cell, "Metal3", (supply_x, supply_band[1], supply_x + LEAD, zero_supply[3]))
    # The band carries the whole core current to the collector bus, so it is doubled on Metal3 and
    # Metal4 up to the VQ riser.
    wire(cell, "Metal2", supply_band)
    stack(cell, (supply_x, supply_band[1], vq[0] - 1.0, supply_band[3]), "Metal2", "Metal4")
    # The bases join the band on Metal4 over the strap's left end, clear of C_out and the RFOUT stack.
    base_join = stack(cell, (qd_emitter[0], qd_base[1], qd_base[0], qd_base[3]), "Metal2", "Metal4")
    wire(cell, "Metal4", (base_join[0], base_join[1], base_join[2], supply_band[3]))
    stack(cell, (supply_x, zero_supply[1], supply_x + LEAD, zero_supply[3]), "Metal3", "TopMetal2")

    # C_dec's bottom plates to ground, left of the array
    ground_left = dec_minus[0] - 2.0 - LEAD
    for metal in ("Metal3", "Metal4"):
        wire(cell, metal, (ground_left, dec_minus[1], dec_minus[2], dec_minus[3]))
    stack(cell, (ground_left, dec_minus[1], ground_left + LEAD, dec_minus[3]), "Metal3", "TopMetal2")

    # top edge: a ground bus from C_dec's plates to the spine, and the leads of the ports
    top = dec_place.outline()[3]
    bus = (ground_left, top + TOP_GAP + LEAD + 4.0, spine_right, top + TOP_GAP + LEAD + 4.0 + BAND)
    wire(cell, "TopMetal2", bus)
    wire(cell, "TopMetal2", (ground_left, dec_minus[1], ground_left + LEAD, bus[3]))
    wire(cell, "TopMetal2", (spine_left, la[1], spine_right, bus[3]))
    edge = bus[3] + TOP_GAP + 4.0
    labels["GND"] = ("TopMetal2", *center(bus))
    wire(cell, "TopMetal2", (supply_x, zero_supply[1], supply_x + LEAD, edge))
    labels["VCC"] = ("TopMetal2", supply_x + LEAD / 2, edge - 2.0)
    wire(cell, "TopMetal2", (rfout_x, output_minus[1], rfout_x + LEAD, edge))
    labels["RFOUT"] = ("TopMetal2", rfout_x + LEAD / 2, edge - 2.0)

    # VB2: Q2's base bus left to a riser, R_stab and C_zero's top plate
    riser = (q1_emitter[0] - 0.5 - LEAD, q2_base[1] - 1.0, q1_emitter[0] - 0.5, q2_base[3] + 1.0)
    wire(cell, "Metal2", (riser[0], q2_base[1], q2_base[0] + 1.0, q2_base[3]))
    stack(cell, riser, "Metal2", "TopMetal2")
    stab = built["rstab"]
    stab_place = Placed(cell, stab.cell, db.DTrans(db.DVector(tech.snap(zero_z[2] + 10.0 - stab.tie[0]),
                                                              tech.snap(ZERO_ROW - 12.0 - stab.tie[3]))))
    stab_vb2, stab_z = stab_place.box(stab.ends[0]), stab_place.box(stab.ends[1])
    stack(cell, stab_z, "Metal1", "Metal2")
    wire(cell, "Metal2", (zero_z[0], stab_z[1], stab_z[2], stab_z[3]))
    wire(cell, "Metal3", (zero_z[0], stab_z[1], zero_z[2], zero_z[3]))
    vias.cuts_between(cell, "Metal2", "Metal3", zero_z[0], stab_z[1], zero_z[2], stab_z[3])
    labels["Z"] = ("Metal3", *center(zero_z))
    stack(cell, stab_vb2, "Metal1", "Metal2")
    vb2_stack = (riser[0], stab_vb2[1] - 3.0, riser[2], stab_vb2[3] + 3.0)
    wire(cell, "Metal2", (stab_vb2[0], stab_vb2[1], vb2_stack[2], stab_vb2[3]))
    stack(cell, vb2_stack, "Metal2", "TopMetal2")
    wire(cell, "TopMetal2", (riser[0], riser[1], riser[2], bus[1] - 4.0))
    stack(cell, (riser[0], bus[1] - 4.0 - LEAD, riser[2], bus[1] - 4.0), "TopMetal1", "TopMetal2")
    wire(cell, "TopMetal1", (riser[0], bus[1] - 4.0 - LEAD, riser[2], bus[3] + 4.0 + LEAD))
    stack(cell, (riser[0], bus[3] + 4.0, riser[2], bus[3] + 4.0 + LEAD), "TopMetal1", "TopMetal2")
    wire(cell, "TopMetal2", (riser[0], bus[3] + 4.0, riser[2], edge))
    labels["VB2"] = ("TopMetal2", (riser[0] + riser[2]) / 2, edge - 2.0)

    # C_in under L_g, G up the channel between L_g and L_e to L_g's LA feed
    cin = built["cin"]
    channel = (lg.ring[2], le.ring[0])
    g_left = channel[0] + 6.0
    cin_dx = tech.snap(g_left - 4.0 - cin.minus_pad[2])
    cin_dy = tech.snap(lg.ring[1] - 16.0 - cin.minus_pad[3])
    cin_place = Placed(cell, cin.cell, db.DTrans(db.DVector(cin_dx, cin_dy)))
    cin_plus, cin_minus = cin_place.box(cin.plus_pad), cin_place.box(cin.minus_pad)
    g_route = (g_left + 4.0, cin_minus[1], g_left + 4.0 + BAND, lg_la[3])
    for metal in ("Metal3", "Metal4"):
        wire(cell, metal, (cin_minus[0], cin_minus[1], g_route[2], cin_minus[3]))
    stack(cell, (g_route[0], cin_minus[1], g_route[2], cin_minus[3]), "Metal3", "TopMetal1")
    wire(cell, "TopMetal1", g_route)
    wire(cell, "TopMetal1", (lg_la[0], lg_la[1], g_route[2], lg_la[3]))
    labels["G"] = ("TopMetal1", *center((lg_la[0], lg_la[1], g_route[2], lg_la[3])))

    # RFIN off C_in's top plate, out to the left edge
    # The top plate's TopMetal1 already covers its pad, so only TopVia2 is added there.
    plate = cin_place.box((cin.plus_pad[0], -mim.TOP_PLATE_OVERHANG, cin.plus_pad[2],
                           cin.units[0][3] + mim.TOP_PLATE_OVERHANG))
    vias.cuts_between(cell, "TopMetal1", "TopMetal2", *plate)
    rfin = wire(cell, "TopMetal2", (lg.ring[0], plate[1], plate[2], plate[3]))
    labels["RFIN"] = ("TopMetal2", rfin[0] + 2.0, (rfin[1] + rfin[3]) / 2)

    # R_b in the channel above L_g's LA feed: G below, VB1 above and up to the top edge
    bias_resistor = built["rb"]
    rb_place = Placed(cell, bias_resistor.cell, db.DTrans(db.DTrans.R180, tech.snap(g_left + 1.0),
                                                          tech.snap(lg_la[3] + 8.0 + bias_resistor.ends[1][3])))
    rb_vb1, rb_g = rb_place.box(bias_resistor.ends[0]), rb_place.box(bias_resistor.ends[1])
    stack(cell, rb_g, "Metal1", "Metal2")
    g_stack = (g_left - 2.0, lg_la[3] - 2.0, g_left + 6.0, rb_g[1] - 3.0)
    wire(cell, "Metal2", (rb_g[0], g_stack[1], rb_g[2], rb_g[3]))
    stack(cell, g_stack, "Metal2", "TopMetal1")
    stack(cell, rb_vb1, "Metal1", "Metal2")
    vb1_stack = (g_left - 2.0, rb_vb1[3] + 3.0, g_left + 6.0, rb_vb1[3] + 3.0 + LEAD)
    # A long R_b would bring the stack's TopMetal1 onto the B1 band, so VB1 then runs on Metal2 under
    # the band to a stack above it.
    space = tech.TOP_SPACE["TopMetal1"]
    if vb1_stack[3] > b1_band[1] - space:
        vb1_stack = (g_left - 2.0, b1_band[3] + space, g_left + 6.0, b1_band[3] + space + LEAD)
    wire(cell, "Metal2", (rb_vb1[0], rb_vb1[1], rb_vb1[2], vb1_stack[3]))
    stack(cell, vb1_stack, "Metal2", "TopMetal2")
    wire(cell, "TopMetal2", (vb1_stack[0], vb1_stack[1], vb1_stack[2], edge))
    labels["VB1"] = ("TopMetal2", (vb1_stack[0] + vb1_stack[2]) / 2, edge - 2.0)

    # internal nets at their hubs, ports on the top metals
    for net, (metal, x, y) in labels.items():
        tech.label(cell, metal, net, tech.snap(x), tech.snap(y))
    return cell
