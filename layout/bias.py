# Bias cell layout

import collections
import dataclasses
import math
import pathlib
import re

import klayout.db as db

from howtune import bias as circuit
from layout import hbt, mim, mos, rppd, tech, vias

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZING = ROOT / "spec" / "cascode_sizing.toml"

# the PTAT pair on a common centroid: a square of 3 x 3 tiles, each a QA amid eight of the other HBTs
CENTRE = "QA"
AROUND = f"Q{circuit.PTAT_RATIO}"
SQUARE = "square"
TILE = 3

# rows from bottom to top, by device name or by the prefix of numbered devices and chains
ROWS = (
    ("CF",),
    ("CPRE", "CBST"),
    ("RN", "QR", "CRN"),
    ("RF", "RPTAT", "RT", "RD", "RPRE", "RBST"),
    SQUARE,
    ("MSR", "MIN", "MKICK", "MSD"),
    ("MB",),
    ("MRN", "MQN", "MPRE_CLR", "MPRE_IN", "MPRE_AN", "MPRE_BN", "MPRE_ON", "MBST_CLR", "MBST_IN", "MBST_AN",
     "MBST_BN", "MBST_ON", "MPC", "MBT", "MBD"),
    ("MDA", "MDB", "MCD", "MC", "M0", "MSL", "M1"),
    ("MP0", "MP1"),
    ("MPA", "MPB", "MPM", "MPS", "MSP", "MIP", "MBP"),
    ("MRP", "MQP", "MPRE_IP", "MPRE_AP", "MPRE_BP", "MPRE_OP", "MBST_IP", "MBST_AP", "MBST_BP", "MBST_OP"),
    ("MEN", "MEP", "MSW"),
)

# supply nets get wide tracks and columns; a MOS between the two strapped nets gets thick straps
SUPPLIES = ("VCC", "VSW", "GND")
STRAPPED = ("VCC", "VSW")
STRAP_WIDTH = 6.0

# Outline to outline in a row. Wells on one net abut, and HBTs share one tie (npnG2.f); a well
# stays clear of a substrate tie's implant by more than TGO.b.
WELL_SPACE = 1.8  # NW.b1
WELL_TIE_SPACE = 0.5
PART_SPACE = 1.0
SHARED_TIE = -(2 * tech.TIE_PSD_ENCLOSURE + hbt.TIE_WIDTH)

# drops, tracks, channels and spine
DROP = 0.6
TRACK = 0.6
WIDE_TRACK = 1.2
TRACK_SPACE = 0.4
CHANNEL_MARGIN = 0.5
COLUMN = 1.0
WIDE_COLUMN = 2.0
COLUMN_SPACE = 0.6
SPINE_GAP = 1.0


@dataclasses.dataclass(frozen=True)
class Pin:
    """Where a net leaves a part: the metal and box its drop starts from, rising (+1) or falling (-1).

    A pin under a strap needs no via stack of its own, since the strap's stack holds every metal.
    """

    net: str
    metal: str
    box: tuple
    side: int
    stacked: bool = True


@dataclasses.dataclass
class Part:
    """A device, or a chain of segments, in a cell of its own, with outline and pins in the cell's um.

    kind is "pmos", "hbt", "mim" or "tie" for anything else inside a substrate ring.
    """

    name: str
    cell: db.Cell
    outline: tuple
    pins: list
    kind: str
    well: str = None
    device: mos.Mos = None
    nets: dict = None


@dataclasses.dataclass
class Placement:
    """A part in the top cell, shifted and, for a PMOS, mirrored about the x axis."""

    part: Part
    dx: float = 0.0
    dy: float = 0.0
    mirrored: bool = False

    def box(self, box):
        left, bottom, right, top = box
        if self.mirrored:
            bottom, top = -top, -bottom
        return tuple(tech.snap(value) for value in (left + self.dx, bottom + self.dy, right + self.dx, top + self.dy))

    @property
    def outline(self):
        return self.box(self.part.outline)

    def pins(self):
        sign = -1 if self.mirrored else 1
        return [dataclasses.replace(pin, box=self.box(pin.box), side=pin.side * sign) for pin in self.part.pins]

    def insert(self, cell):
        trans = db.DTrans(0, self.mirrored, db.DVector(self.dx, self.dy))
        cell.insert(db.DCellInstArray(self.part.cell.cell_index(), trans))


def grown(box, amount):
    return box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def corner(side):
    """A drop's foot at the left end of a tie's side."""
    return side[0], side[1], side[0] + DROP, side[3]


def micrometres(text):
    """A size of the device list in um: '40u' is in um, a bare number in metres."""
    text = str(text)
    value = float(text[:-1]) if text.endswith("u") else float(text) * 1e6
    return round(value, 4)


def numbered(name):
    """Prefix and index of a numbered name such as RF_12; a plain name has index 0."""
    match = re.fullmatch(r"(.+)_(\d+)", name)
    return (match.group(1), int(match.group(2))) if match else (name, 0)


def matches(key, name):
    """Whether a row's key names a part: the part's own name, or the prefix of a numbered one."""
    prefix, index = numbered(name)
    return name == key or (prefix == key and index > 0)


# Parts

def strapped_mos(nets):
    return {nets["S"], nets["D"]} == set(STRAPPED)


def mos_part(layout, instance, cells):
    kind = instance.params["model"]
    w, l, ng = micrometres(instance.params["w"]), micrometres(instance.params["l"]), int(instance.params["ng"])
    if (kind, w, l, ng) not in cells:
        cells[kind, w, l, ng] = mos.mosfet(layout, kind, w, l, ng)
    device = cells[kind, w, l, ng]
    nets = instance.pins

    # raise gate and drain, lower source and body
    drain, source = device.drain, device.source
    strapped = strapped_mos(nets)
    pins = [
        Pin(nets["G"], "Metal2", device.gate, 1),
        Pin(nets["D"], "Metal2", (drain[2] - DROP, drain[1], drain[2], drain[3]), 1, not strapped),
        Pin(nets["S"], "Metal2", (source[2] - DROP, source[1], source[2], source[3]), -1, not strapped),
        Pin(nets["B"], "Metal1", corner(device.body), -1, not strapped or nets["B"] != nets["S"]),
    ]
    if device.well:
        return Part(instance.name, device.cell, device.well, pins, "pmos", nets["B"], device, nets)
    return Part(instance.name, device.cell, grown(device.tie, tech.TIE_PSD_ENCLOSURE), pins, "tie", None, device, nets)


def hbt_terminals(layout, nx, cells):
    """An npn13G2 with C brought over its tie's top, B under its bottom and E onto its left side."""
    if nx in cells:
        return cells[nx]
    cell = layout.create_cell(f"npn13g2_nx{nx}_wired")
    cell.insert(db.DCellInstArray(hbt.npn13g2(layout, nx).cell_index(), db.DTrans()))
    tie = hbt.tie_outline(nx)

    # Bring the collector up and the base down on Metal2 over one end of their strips only: along
    # a whole strip, 0.235 um from the emitter's wide Metal2, the Metal2 would break M2.e.
    left, bottom, right, top = hbt.collector_strip(nx)
    hbt.strip_vias(cell, right - DROP, bottom, right, top)
    tech.box(cell, "Metal2", right - DROP, bottom, right, tie[3])
    collector = (right - DROP, tie[3] - DROP, right, tie[3])
    left, bottom, right, top = hbt.base_strip(nx)
    middle = tech.snap((left + right) / 2)
    base = (middle - DROP / 2, tie[1], middle + DROP / 2, tie[1] + DROP)
    hbt.strip_vias(cell, base[0], bottom, base[2], top)
    tech.box(cell, "Metal2", base[0], base[1], base[2], top)

    # bring the emitter out to the left
    left, bottom, right, top = hbt.emitter_strip(nx)
    tech.box(cell, "Metal2", tie[0], bottom, left, top)
    middle = tech.snap((bottom + top) / 2)
    emitter = (tie[0], middle - DROP / 2, tie[0] + DROP, middle + DROP / 2)

    body = corner((tie[0], tie[1], tie[2], tie[1] + hbt.TIE_WIDTH))
    terminals = {"C": ("Metal2", collector, 1), "E": ("Metal2", emitter, 1), "B": ("Metal2", base, -1),
                 "S": ("Metal1", body, -1)}
    cells[nx] = cell, grown(tie, tech.TIE_PSD_ENCLOSURE), terminals
    return cells[nx]


def hbt_part(layout, instance, cells):
    cell, outline, terminals = hbt_terminals(layout, int(instance.params["Nx"]), cells)
    pins = [Pin(instance.pins[name], metal, box, side) for name, (metal, box, side) in terminals.items()]
    return Part(instance.name, cell, outline, pins, "hbt")


def same(group, key, what):
    values = {instance.params[key] for instance in group}
    if len(values) != 1:
        raise ValueError(f"{what} {group[0].name} to {group[-1].name} differ in {key}: {', '.join(sorted(values))}")
    return values.pop()


def chain_part(layout, name, group, outside):
    """An rppd chain of one segment per instance; joints whose net leaves the chain get a tap."""
    w, l = micrometres(same(group, "w", "rppd segments")), micrometres(same(group, "l", "rppd segments"))
    body = same(group, "body", "rppd segments")
    for first, second in zip(group, group[1:]):
        if first.pins["M"] != second.pins["P"]:
            raise ValueError(f"rppd {first.name} and {second.name} are not in series")
    chain = rppd.rppd_chain(layout, w, l, len(group), name=f"rppd_{name}")

    # pin the ends and the body
    last = chain.ends[1]
    pins = [Pin(group[0].pins["P"], "Metal1", chain.ends[0], -1),
            Pin(group[-1].pins["M"], "Metal1", last, 1 if last[1] > l / 2 else -1),
            Pin(body, "Metal1", corner(chain.body), -1)]

    # tap joints on nets that other devices use
    for joint, instance in zip(chain.joints, group):
        net = instance.pins["M"]
        if net not in outside:
            continue
        if joint[1] > l / 2:
            tab, side = (joint[0], joint[1], joint[2], l + rppd.END_PAD), 1
        else:
            tab, side = (joint[0], -rppd.END_PAD, joint[2], joint[3]), -1
        tech.box(chain.cell, "Metal1", *tab)
        middle = tech.snap((tab[0] + tab[2]) / 2)
        pins.append(Pin(net, "Metal1", (middle - DROP / 2, tab[1], middle + DROP / 2, tab[3]), side))
    return Part(name, chain.cell, grown(chain.tie, tech.TIE_PSD_ENCLOSURE), pins, "tie")


def mim_part(layout, name, group):
    width, length = micrometres(same(group, "w", "MIM units")), micrometres(same(group, "l", "MIM units"))
    plus, minus = ({instance.pins[pin] for instance in group} for pin in ("c0", "c1"))
    if len(plus) != 1 or len(minus) != 1:
        raise ValueError(f"MIM units {group[0].name} to {group[-1].name} are not in parallel")
    array = mim.cmim_array(layout, f"cmim_{name}", width, length, len(group))

    # raise both pads from their tops
    pins = []
    for net, pad in ((plus.pop(), array.plus_pad), (minus.pop(), array.minus_pad)):
        middle = tech.snap((pad[0] + pad[2]) / 2)
        pins.append(Pin(net, "Metal3", (middle - DROP / 2, pad[3] - DROP, middle + DROP / 2, pad[3]), 1))
    box = array.cell.dbbox()
    return Part(name, array.cell, (box.left, box.bottom, box.right, box.top), pins, "mim")


def parts(layout, instances):
    """Parts by name: each MOS and HBT, and each rppd chain and MIM array by the prefix of its instances."""
    groups = {}
    for instance in instances:
        if instance.params.get("m", "1") != "1":
            raise ValueError(f"{instance.name} has m={instance.params['m']}; the layout draws one device per instance")
        model = instance.params["model"]
        key = numbered(instance.name)[0] if model in ("rppd", "cap_cmim") else instance.name
        groups.setdefault(key, []).append(instance)

    # find the groups on each net, for the taps of rppd chains
    users = collections.defaultdict(set)
    for name, group in groups.items():
        for instance in group:
            for net in instance.pins.values():
                users[net].add(name)
    ports = {port for port, _ in circuit.PORTS}

    mos_cells, hbt_cells = {}, {}
    found = {}
    for name, group in groups.items():
        group.sort(key=lambda instance: numbered(instance.name)[1])
        model = group[0].params["model"]
        if model in mos.KINDS:
            found[name] = mos_part(layout, group[0], mos_cells)
        elif model == "npn13G2":
            found[name] = hbt_part(layout, group[0], hbt_cells)
        elif model == "rppd":
            outside = {net for net, names in users.items() if names - {name}} | ports
            found[name] = chain_part(layout, name, group, outside)
        elif model == "cap_cmim":
            found[name] = mim_part(layout, name, group)
        else:
            raise ValueError(f"{group[0].name} is a {model}, which the bias layout has no drawing for")
    return found


# Floorplan

def square(found):
    """Rows of the HBT square, bottom to top: k x k tiles of 3 x 3, each with a QA in its middle."""
    centres = sorted((name for name in found if matches(CENTRE, name)), key=lambda name: numbered(name)[1])
    around = sorted((name for name in found if matches(AROUND, name)), key=lambda name: numbered(name)[1])
    tiles = math.isqrt(len(centres))
    if not centres or tiles * tiles != len(centres) or len(around) != (TILE * TILE - 1) * len(centres):
        raise ValueError(f"{len(centres)} {CENTRE} and {len(around)} {AROUND}_* HBTs fill no square of "
                         f"{TILE} x {TILE} tiles with a {CENTRE} amid each")
    side = TILE * tiles
    middle = TILE // 2
    centre_parts = [found.pop(name) for name in centres]
    around_parts = [found.pop(name) for name in around]
    rows = []
    for row in range(side):
        cells = []
        for column in range(side):
            if row % TILE == middle and column % TILE == middle:
                cells.append(centre_parts.pop(0))
            else:
                cells.append(around_parts.pop(0))
        rows.append(cells)
    return rows


def arrange(found):
    """Rows of parts from bottom to top, and the indices of the square's rows.

    Parts that no row names take a row of their own at the bottom.
    """
    found = dict(found)
    rows, matched = [], []
    for keys in ROWS:
        if keys == SQUARE:
            block = square(found)
            matched = list(range(len(rows), len(rows) + len(block)))
            rows.extend(block)
            continue
        row = []
        for key in keys:
            names = sorted((name for name in found if matches(key, name)), key=lambda name: numbered(name)[1])
            row.extend(found.pop(name) for name in names)
        if row:
            rows.append(row)
    if found:
        rows.insert(0, list(found.values()))
        matched = [index + 1 for index in matched]
    return rows, matched


def space(first, second):
    kinds = {first.kind, second.kind}
    if kinds == {"pmos"}:
        return 0.0 if first.well == second.well else WELL_SPACE
    if kinds == {"hbt"}:
        return SHARED_TIE
    if "pmos" in kinds and "mim" not in kinds:
        return WELL_TIE_SPACE
    return PART_SPACE


def lay_row(row):
    """Placements side by side from x = 0, outlines on y = 0; every PMOS mirrored."""
    placements = []
    cursor = 0.0
    for part in row:
        placement = Placement(part, mirrored=part.kind == "pmos")
        left, bottom, _, _ = placement.outline
        if placements:
            cursor += space(placements[-1].part, part)
        placement.dx, placement.dy = tech.snap(cursor - left), tech.snap(-bottom)
        cursor = placement.outline[2]
        placements.append(placement)
    return placements


def track_width(net):
    return WIDE_TRACK if net in SUPPLIES else TRACK


def column_width(net):
    return WIDE_COLUMN if net in SUPPLIES else COLUMN


# Routing

def drop(cell, pin, track):
    """Via stack at the pin, and Metal3 up or Metal5 down to the track."""
    left, bottom, right, top = pin.box
    if pin.side > 0:
        if pin.stacked and pin.metal != "Metal3":
            vias.via_stack(cell, *pin.box, pin.metal, "Metal3")
        tech.box(cell, "Metal3", left, bottom, right, track[1])
        vias.cuts_between(cell, "Metal3", "Metal4", left, track[0], right, track[1])
    else:
        if pin.stacked:
            vias.via_stack(cell, *pin.box, pin.metal, "Metal5")
        tech.box(cell, "Metal5", left, track[0], right, top)
        vias.cuts_between(cell, "Metal4", "Metal5", left, track[0], right, track[1])


def strap(cell, placement, left, right):
    """Thick straps over a MOS between VCC and VSW, each across the cell; returns each net and strap."""
    device, nets = placement.part.device, placement.part.nets
    tie, bus = device.tie, device.drain

    # strap the source, and the well tap on the source's net
    if nets["B"] == nets["S"]:
        vias.via_stack(cell, *placement.box(device.body), "Metal1", "Metal3")
    vias.cuts_between(cell, "Metal2", "Metal3", *placement.box(device.source))
    source = placement.box((tie[0], tie[1], tie[2], tie[1] + STRAP_WIDTH))

    # strap the drain
    vias.cuts_between(cell, "Metal2", "Metal3", *placement.box(bus))
    drain = placement.box((bus[0], bus[3] - STRAP_WIDTH, bus[2], bus[3]))

    # stack up to TopMetal1, which runs across the cell
    straps = []
    for net, box in ((nets["S"], source), (nets["D"], drain)):
        vias.via_stack(cell, *box, "Metal3", "TopMetal1")
        straps.append((net, (left, box[1], right, box[3])))
        tech.box(cell, "TopMetal1", *straps[-1][1])
    return straps


def channel_pins(placed, index):
    """Pins that meet in the channel under row index: rising from the row below, falling from the row above."""
    pins = []
    if index > 0:
        pins += [pin for placement in placed[index - 1] for pin in placement.pins() if pin.side > 0]
    if index < len(placed):
        pins += [pin for placement in placed[index] for pin in placement.pins() if pin.side < 0]
    return pins


def channel_nets(pins):
    """Nets of a channel from bottom to top, those that come from below first."""
    falling = {}
    for pin in pins:
        falling.setdefault(pin.net, []).append(pin.side < 0)
    return sorted(falling, key=lambda net: (sum(falling[net]) / len(falling[net]), net))


def channel_size(nets):
    if not nets:
        return 0.0
    return tech.snap(2 * CHANNEL_MARGIN + sum(map(track_width, nets)) + TRACK_SPACE * (len(nets) - 1))


def route(cell, rows, matched):
    """Place the rows with a channel under and over each, route every net, and return where each net lies."""
    placed = [lay_row(row) for row in rows]
    heights = [max(placement.outline[3] for placement in row) for row in placed]
    channels = [channel_nets(channel_pins(placed, index)) for index in range(len(placed) + 1)]

    # size the channels: those between rows NW.b1 or more, those inside the square alike
    sizes = [channel_size(nets) for nets in channels]
    for index in range(1, len(placed)):
        sizes[index] = max(sizes[index], WELL_SPACE)
    inner = matched[1:]
    for index in inner:
        sizes[index] = max(sizes[other] for other in inner)

    # stack channels and rows, with the tracks in each channel
    y = 0.0
    tracks = {}
    for index, nets in enumerate(channels):
        level = y + CHANNEL_MARGIN
        for net in nets:
            tracks[index, net] = (tech.snap(level), tech.snap(level + track_width(net)))
            level += track_width(net) + TRACK_SPACE
        y += sizes[index]
        if index < len(placed):
            for placement in placed[index]:
                placement.dy = tech.snap(placement.dy + y)
                placement.insert(cell)
            y += heights[index]

    # give each net of several channels a spine column, supplies nearest the rows
    right = max(placement.outline[2] for row in placed for placement in row)
    spread = collections.Counter(net for _, net in tracks)
    spine = {}
    x = tech.snap(right + SPINE_GAP)
    for net in sorted((net for net in spread if spread[net] > 1), key=lambda net: (net not in SUPPLIES, net)):
        spine[net] = (x, tech.snap(x + column_width(net)))
        x = tech.snap(spine[net][1] + COLUMN_SPACE)

    # drop every pin onto its track
    reach = {}
    for index in range(len(channels)):
        for pin in channel_pins(placed, index):
            drop(cell, pin, tracks[index, pin.net])
            left, right_end = reach.get((index, pin.net), (pin.box[0], pin.box[2]))
            reach[index, pin.net] = (min(left, pin.box[0]), max(right_end, pin.box[2]))

    # draw tracks and spine
    where = {}
    for (index, net), (bottom, top) in tracks.items():
        left, right_end = reach[index, net]
        if net in spine:
            right_end = spine[net][1]
            vias.cuts_between(cell, "Metal4", "Metal5", spine[net][0], bottom, right_end, top)
        tech.box(cell, "Metal4", left, bottom, right_end, top)
        where.setdefault(net, ("Metal4", (left, bottom, right_end, top)))
    for net, (left, right_end) in spine.items():
        levels = [level for (_, name), level in tracks.items() if name == net]
        box = (left, min(bottom for bottom, _ in levels), right_end, max(top for _, top in levels))
        tech.box(cell, "Metal5", *box)
        where[net] = ("Metal5", box)

    # strap the supply switch
    edge = max([right] + [column[1] for column in spine.values()])
    for row in placed:
        for placement in row:
            if placement.part.nets and strapped_mos(placement.part.nets):
                for net, box in strap(cell, placement, 0.0, edge):
                    where[net] = ("TopMetal1", box)
    return where


def bias_cell(layout, sizing=SIZING):
    """The bias cell of a sizing file, with its ports labelled."""
    instances = circuit.instances(circuit.read(sizing))
    rows, matched = arrange(parts(layout, instances))
    cell = layout.create_cell(circuit.CELL)
    where = route(cell, rows, matched)

    # label the ports
    for port, _ in circuit.PORTS:
        if port not in where:
            raise ValueError(f"port {port} reaches no device of the bias cell")
        metal, box = where[port]
        tech.label(cell, metal, port, *(tech.snap(value) for value in centre(box)))
    return cell
