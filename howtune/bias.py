# Bias cell

import dataclasses
import math
import pathlib
import tomllib

from howtune import cascode, schematic
from howtune.cascode import CascodeError, Mim, Rppd
from howtune.network import KELVIN
from howtune.schematic import Instance

CELL = "bias"
PORTS = (("VCC", "inout"), ("EN", "in"), ("GND", "inout"), ("VSW", "out"), ("VB1", "out"), ("VB2", "out"))

# PTAT cell: emitter ratio, QA's count of npn13G2 (the other side has PTAT_RATIO times as many), and the
# forward ideality nf of the kit's npn13G2 model card. The kit gives every npn13G2 instance 10% of area
# mismatch whatever its Nx, so only the count of instances averages it: four QA and 32 Q8 spread I_0
# half as much as one QA and eight Q8, in a 6 x 6 common-centroid square. Nine and 72 left the operating
# point of 7 in 300 mismatch samples at fast_cold, 2.625 V, 85 C without convergence in ngspice.
PTAT_RATIO = 8
PTAT_DEVICES = 4
IDEALITY = 1.018
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# replica: two npn13G2 of one emitter each against Q1's bank, for the same reason
REPLICA_NX = 1
REPLICA_DEVICES = 2

# drawn widths of the bias resistors
R_PTAT_WIDTH = 1e-6
R_DIVIDER_WIDTH = 1e-6
R_FILTER_WIDTH = 0.5e-6

# MOS devices: kit model, then w, l and fingers in um; one row of each kind of unit
UNITS = {
    "enable_p": ("sg13_hv_pmos", 8.0, 0.45, 2),
    "enable_n": ("sg13_hv_nmos", 4.0, 0.45, 1),
    "switch": ("sg13_hv_pmos", 2000.0, 0.45, 100),
    "ptat_p": ("sg13_hv_pmos", 40.0, 2.0, 4),
    "stack_n": ("sg13_hv_nmos", 20.0, 1.0, 4),
    "sense_p": ("sg13_hv_pmos", 10.0, 2.0, 1),
    "pull_n": ("sg13_hv_nmos", 1.0, 40.0, 1),
    "logic_p": ("sg13_hv_pmos", 1.0, 1.0, 1),
    "logic_n": ("sg13_hv_nmos", 1.0, 1.0, 1),
    "kick_n": ("sg13_hv_nmos", 1.0, 4.0, 1),
    "mirror_n": ("sg13_lv_nmos", 8.0, 4.0, 1),
    "boost_n": ("sg13_lv_nmos", 4.0, 2.0, 1),
    "ready_n": ("sg13_hv_nmos", 1.0, 4.0, 1),
    "precharge_n": ("sg13_hv_nmos", 1.0, 0.45, 1),
    "boost_p": ("sg13_hv_pmos", 90.0, 0.5, 10),
}

# rppd and MIM elements of the sizing file's [bias] tables
ELEMENTS = ("r_ptat", "r_replica", "r_top", "r_bottom", "r_filter", "c_filter", "r_pulse", "r_boost", "c_delay",
            "c_replica")

SYMBOLS = {"sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym", "sg13_hv_nmos": "sg13g2_pr/sg13_hv_nmos.sym",
           "sg13_hv_pmos": "sg13g2_pr/sg13_hv_pmos.sym"}


@dataclasses.dataclass(frozen=True)
class Bias:
    """Sizes of the bias cell that follow the signal path, with the hand values they were set from."""

    mirror: int
    turnaround: int
    replica_ratio: int
    reference: float
    beta: float
    core_current: float
    divider_ratio: float
    r_ptat: Rppd
    r_replica: Rppd
    r_top: Rppd
    r_bottom: Rppd
    r_filter: Rppd
    c_filter: Mim
    zero_to_supply: int
    boost: int
    r_pulse: Rppd
    r_boost: Rppd
    c_delay: Mim
    c_replica: Mim

    def reference_current(self, temperature=27.0, factor=1.0):
        """I_0 = nf V_T ln(8) / R_ptat."""
        thermal = IDEALITY * BOLTZMANN_OVER_CHARGE * (temperature + KELVIN)
        return thermal * math.log(PTAT_RATIO) / self.r_ptat.resistance(factor, temperature)

    def collector_current(self, reference=None, beta=None):
        """I_C1 = N p k I_0 / (1 + (N + 1) / beta): P1 also feeds the base current of all N + 1 emitters."""
        reference = self.reference if reference is None else reference
        beta = self.beta if beta is None else beta
        count = self.replica_ratio
        return count * self.turnaround * self.mirror * reference / (1 + (count + 1) / beta)


def replica_ratio(q1_devices):
    """N, the emitters of Q1's bank over the replica's."""
    emitters = q1_devices * cascode.NX
    if emitters % (REPLICA_NX * REPLICA_DEVICES):
        raise CascodeError(f"{q1_devices} Q1 devices of Nx = {cascode.NX} do not divide among "
                           f"{REPLICA_DEVICES} replica devices of Nx = {REPLICA_NX}")
    return emitters // (REPLICA_NX * REPLICA_DEVICES)


def design(sizing, table, setting, corner, inputs):
    """Bias sizes that give the sizing's core current at tt and V_B2 under Q2's base current."""
    count = replica_ratio(sizing.q1_devices)
    q1 = table.device(corner.device, corner.temperature, cascode.NX, setting.vce_q1,
                      sizing.current / sizing.q1_devices)
    beta = q1["beta"]
    mirror, turnaround = inputs["mirror"], inputs["turnaround"]

    # R_ptat from the reference that the core current needs
    reference = sizing.current * (1 + (count + 1) / beta) / (count * turnaround * mirror)
    thermal = IDEALITY * BOLTZMANN_OVER_CHARGE * (corner.temperature + KELVIN)
    r_ptat = Rppd.realise(thermal * math.log(PTAT_RATIO) / reference, R_PTAT_WIDTH)

    # V_B2 divider from the loaded value, with the Thevenin resistance of the sizing
    ratio = cascode.divider_ratio(sizing, table, setting)
    r_top = Rppd.realise(setting.b2_feed / ratio, R_DIVIDER_WIDTH)
    r_bottom = even(Rppd.realise(setting.b2_feed / (1 - ratio), R_DIVIDER_WIDTH))

    # C_zero split between the supply and ground in the ratio of the resistors, so that V_B2 follows VSW
    zero_to_supply = round(sizing.c_zero.units * ratio)

    # one-shots: each delay's RC reaches half of VCC, where its inverter switches, after the pulse's length
    c_delay = Mim.realise(inputs["delay_capacitance"])
    r_pulse, r_boost = (Rppd.realise(inputs[key] / (math.log(2) * c_delay.capacitance()), R_FILTER_WIDTH)
                        for key in ("pulse", "boost_pulse"))

    replica = Rppd(count * sizing.r_b.segments, sizing.r_b.width, sizing.r_b.length)
    return Bias(mirror=mirror, turnaround=turnaround, replica_ratio=count, reference=reference, beta=beta,
                core_current=sizing.current, divider_ratio=ratio, r_ptat=r_ptat, r_replica=replica,
                r_top=r_top, r_bottom=r_bottom,
                r_filter=Rppd.realise(inputs["filter_resistance"], R_FILTER_WIDTH),
                c_filter=Mim.realise(inputs["filter_capacitance"]), zero_to_supply=zero_to_supply,
                boost=inputs["boost"], r_pulse=r_pulse, r_boost=r_boost, c_delay=c_delay,
                c_replica=Mim.realise(inputs["replica_bypass"]))


def mismatch_sigma(mismatch, q1_devices, core_current, supply_current, beta, r_b, temperature=27.0,
                   ptat_devices=PTAT_DEVICES, replica_devices=REPLICA_DEVICES):
    """Relative sigma of the supply current over mismatch, from the kit's HBT area mismatch and the groups
    measured at tt.

    The kit gives each npn13G2 instance its own area error whatever its Nx. The PTAT pair turns it into
    I_0 through delta V_BE = nf V_T ln(8), so its term is sigma_a sqrt(1/m + 1/(8 m)) / ln(8) for m QA.
    The replica's error reaches Q1's V_BE, which R_b over beta and Q1's own resistances degenerate, so
    its term is sigma_a sqrt(1/r + 1/q1) V_T / (V_T + I_C1 (R_b / beta + R_e)) of I_C1. Every other group
    is taken as it was measured."""
    area = mismatch["area"]
    ptat = area * math.sqrt(1 / ptat_devices + 1 / (PTAT_RATIO * ptat_devices)) / math.log(PTAT_RATIO)
    thermal = IDEALITY * BOLTZMANN_OVER_CHARGE * (temperature + KELVIN)
    degeneration = thermal / (thermal + core_current * (r_b / beta + mismatch["emitter"]))
    replica = (area * math.sqrt(1 / replica_devices + 1 / q1_devices) * degeneration
               * core_current / supply_current)
    return math.sqrt(ptat ** 2 + replica ** 2 + mismatch["other"] ** 2)


def temperature_spread(table, corner, temperature, q1_devices, device_current):
    """Core current at another temperature against a corner's own, by the PTAT reference and beta.

    I_0 = nf V_T ln(8) / R_ptat follows T over R_ptat's body, and I_C1 carries the replica's
    (N + 1) / beta term, with beta taken at the corner's current per Q1 device."""
    count = replica_ratio(q1_devices) + 1
    resistor = ((1 + cascode.RPPD_TC_SHEET * (corner.temperature - 27.0))
                / (1 + cascode.RPPD_TC_SHEET * (temperature - 27.0)))
    beta = {value: table.device(corner.device, value, cascode.NX, 0.8, device_current)["beta"]
            for value in (corner.temperature, temperature)}
    return ((temperature + KELVIN) / (corner.temperature + KELVIN) * resistor
            * (1 + count / beta[corner.temperature]) / (1 + count / beta[temperature]))


def even(rppd):
    """The same resistance in an even number of segments, so that the chain has a middle tap."""
    if rppd.segments % 2 == 0:
        return rppd
    segments = rppd.segments + 1
    body = rppd.resistance() / segments - 2 * cascode.RPPD_CONTACT / rppd.width
    length = body * (rppd.width + cascode.RPPD_WIDTH_OFFSET) / cascode.RPPD_SHEET
    if length < cascode.RPPD_LENGTH_MIN:
        raise CascodeError(f"an rppd of {rppd.resistance():.4g} ohm cannot be split into {segments} segments")
    return Rppd(segments, rppd.width, round(length / cascode.STEP) * cascode.STEP)


# Schematic of the bias cell

def instances(bias):
    """Kit devices of the bias cell, each HBT, MOS unit, MIM unit and rppd segment an instance of its own."""
    found = []

    def mos(name, unit, drain, gate, source, body):
        model, width, length, fingers = UNITS[unit]
        found.append(Instance(SYMBOLS[model], name, {"D": drain, "G": gate, "S": source, "B": body},
                              {"model": model, "w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers),
                               "m": "1", "spiceprefix": "X"}))

    def hbt(name, collector, base, emitter):
        found.append(schematic.npn(name, collector, base, emitter, REPLICA_NX))

    def resistors(prefix, rppd, first, last, middle=None):
        found.extend(schematic.rppd_chain(prefix, rppd, first, last, middle))

    def mims(prefix, mim, plus, minus):
        found.extend(schematic.mim_units(prefix, mim, plus, minus))

    # enable input and supply switch
    mos("MEP", "enable_p", "ENB", "EN", "VCC", "VCC")
    mos("MEN", "enable_n", "ENB", "EN", "GND", "GND")
    mos("MSW", "switch", "VSW", "ENB", "VCC", "VCC")

    # PTAT cell, with a cascode under each PMOS from the diode on the QA side, so that both collectors
    # sit near V_BE and Q8 cannot float up while the cell carries no current
    mos("MPA", "ptat_p", "XA", "PG", "VSW", "VSW")
    mos("MPB", "ptat_p", "PG", "PG", "VSW", "VSW")
    mos("MDA", "stack_n", "XA", "XA", "B", "GND")
    mos("MDB", "stack_n", "PG", "XA", "C8", "GND")
    for index in range(1, PTAT_DEVICES + 1):
        hbt(f"QA_{index}", "B", "B", "GND")
    for index in range(1, PTAT_RATIO * PTAT_DEVICES + 1):
        hbt(f"Q8_{index}", "C8", "B", "E8")
    resistors("RPTAT", bias.r_ptat, "E8", "GND")

    # start-up: pulls PG down until the cell's own copy lifts SA, and is reset while EN is low. The
    # weak pull-down from the divider's tap brings SA back down whenever the cell carries no current,
    # so that the cell has no second stable state.
    mos("MSP", "sense_p", "SA", "PG", "VSW", "VSW")
    mos("MSR", "logic_n", "SA", "ENB", "GND", "GND")
    mos("MSD", "pull_n", "SA", "VTAP", "GND", "GND")
    mos("MIP", "logic_p", "SK", "SA", "VSW", "VSW")
    mos("MIN", "logic_n", "SK", "SA", "GND", "GND")
    mos("MKICK", "kick_n", "PG", "SK", "GND", "GND")

    # M0 and the cascode gate stack, both fed a copy of I_0
    mos("MPM", "ptat_p", "G0", "PG", "VSW", "VSW")
    mos("M0", "mirror_n", "G0", "G0", "GND", "GND")
    mos("MPS", "ptat_p", "VCG", "PG", "VSW", "VSW")
    mos("MCD", "stack_n", "VCG", "VCG", "SL", "GND")
    mos("MSL", "mirror_n", "SL", "SL", "GND", "GND")

    # filter to M1's gate
    resistors("RF", bias.r_filter, "G0", "G1")
    mims("CF", bias.c_filter, "G1", "GND")

    # mirror M1 = k M0 with its cascode, turnaround P0 : P1 = 1 : p
    for index in range(1, bias.mirror + 1):
        mos(f"M1_{index}", "mirror_n", "DM1", "G1", "GND", "GND")
        mos(f"MC_{index}", "stack_n", "D0", "VCG", "DM1", "GND")
    mos("MP0", "ptat_p", "D0", "D0", "VSW", "VSW")
    for index in range(1, bias.turnaround + 1):
        mos(f"MP1_{index}", "ptat_p", "VB1", "D0", "VSW", "VSW")

    # Replica with N R_b in its base. N R_b makes QR look inductive from VB1, and with the base network of
    # Q1 it rang near 70 MHz with K below 1 at the input, so a MIM bypasses it above a few MHz.
    for index in range(1, REPLICA_DEVICES + 1):
        hbt(f"QR_{index}", "VB1", "BR", "GND")
    resistors("RN", bias.r_replica, "VB1", "BR")
    mims("CRN", bias.c_replica, "VB1", "BR")

    # V_B2 divider
    resistors("RT", bias.r_top, "VSW", "VB2")
    resistors("RD", bias.r_bottom, "VB2", "GND", middle="VTAP")

    # Ready once VCC_SW is up: an inverter on VSW skewed towards VCC
    mos("MRP", "logic_p", "RDYB", "VSW", "VCC", "VCC")
    mos("MRN", "ready_n", "RDYB", "VSW", "GND", "GND")
    mos("MQP", "logic_p", "RDY", "RDYB", "VCC", "VCC")
    mos("MQN", "logic_n", "RDY", "RDYB", "GND", "GND")

    # One-shots READY AND NOT delayed READY, on VCC: the precharge pulse PRE, and the shorter BST for
    # the boost, so that M0 alone sets the gate for the end of PRE. Each delay node is cleared at once
    # when VSW falls, so no pulse comes on the falling edge.
    for tag, rppd in (("PRE", bias.r_pulse), ("BST", bias.r_boost)):
        resistors(f"R{tag}", rppd, "RDY", f"{tag}D")
        mims(f"C{tag}", bias.c_delay, f"{tag}D", "GND")
        mos(f"M{tag}_CLR", "logic_n", f"{tag}D", "RDYB", "GND", "GND")
        mos(f"M{tag}_IP", "logic_p", f"{tag}DB", f"{tag}D", "VCC", "VCC")
        mos(f"M{tag}_IN", "logic_n", f"{tag}DB", f"{tag}D", "GND", "GND")
        mos(f"M{tag}_AP", "logic_p", f"{tag}B", "RDY", "VCC", "VCC")
        mos(f"M{tag}_BP", "logic_p", f"{tag}B", f"{tag}DB", "VCC", "VCC")
        mos(f"M{tag}_AN", "logic_n", f"{tag}B", "RDY", f"{tag}N", "GND")
        mos(f"M{tag}_BN", "logic_n", f"{tag}N", f"{tag}DB", "GND", "GND")
        mos(f"M{tag}_OP", "logic_p", tag, f"{tag}B", "VCC", "VCC")
        mos(f"M{tag}_ON", "logic_n", tag, f"{tag}B", "GND", "GND")

    # Precharge: the switch across R_f, and the boost of about b I_0 into b units beside M0. The boost
    # source is one short device of b times the W/L of the PTAT units, to keep its gate off PG's load;
    # M0 alone sets the gate again before PRE ends, so its ratio need not be exact.
    mos("MPC", "precharge_n", "G0", "PRE", "G1", "GND")
    mos("MBP", "boost_p", "BD", "PG", "VSW", "VSW")
    mos("MBT", "enable_n", "BD", "BST", "G0", "GND")
    mos("MBD", "enable_n", "G0", "BST", "DB", "GND")
    for index in range(1, bias.boost + 1):
        mos(f"MB_{index}", "boost_n", "DB", "G0", "GND", "GND")
    return found


def element_tables(bias):
    """Tables of the sizing file for the bias cell."""
    scalars = {"mirror": bias.mirror, "turnaround": bias.turnaround, "replica_ratio": bias.replica_ratio,
               "reference": bias.reference, "beta": bias.beta, "core_current": bias.core_current,
               "divider_ratio": bias.divider_ratio, "boost": bias.boost}
    elements = {name: getattr(bias, name) for name in ELEMENTS}
    return scalars, elements


def read(path):
    """The bias cell of a sizing file written by howtune size."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CascodeError(f"no sizing file at {path}")
    try:
        data = tomllib.loads(path.read_text())
        table = data["bias"]
        parts = {name: cascode.element(name, table[name]) for name in ELEMENTS}
        return Bias(mirror=int(table["mirror"]), turnaround=int(table["turnaround"]),
                    replica_ratio=int(table["replica_ratio"]), reference=float(table["reference"]),
                    beta=float(table["beta"]), core_current=float(table["core_current"]),
                    divider_ratio=float(table["divider_ratio"]), zero_to_supply=int(data["c_zero"]["to_supply"]),
                    boost=int(table["boost"]), **parts)
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CascodeError(f"{path} holds no bias cell: {type(error).__name__} {error}") from None
