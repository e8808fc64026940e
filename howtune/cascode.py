# Cascode LNA equations

import dataclasses
import functools
import math

import numpy as np

from howtune import inductor
from howtune.network import BOLTZMANN, CHARGE, GROUND, KELVIN, Network

# Device: npn13G2 of ten emitters, repeated; its small-signal values come from the characterisation
NX = 10

# Collector-substrate junction of one npn13G2 (kit model card, Nx = 10): cjcp with ps and ms, in series
# with the card's Rsub parallel Csub
CJCP_PER_NX = 4.56e-15 * 0.25 ** 0.8
CJCP_EXPONENT = 0.8
CJCP_POTENTIAL = 0.46
CJCP_GRADING = 0.23
SUBSTRATE_RESISTANCE = 300 + 100 * NX
SUBSTRATE_CAPACITANCE = 2.30e-14 - 1.50e-15 * NX

# Base-emitter junction capacitance of the card: pe and me, for its voltage dependence
CJE_POTENTIAL = 0.92
CJE_GRADING = 0.12

# cap_cmim of the kit: area and edge capacitance and series resistance, as in its cmim_core model, and
# the side limits of a drawn unit (the least is layout/mim.py's LEAST_SIDE)
MIM_AREA = 1.5e-3
MIM_EDGE = 40e-12
MIM_SERIES = 55e-3
MIM_SIDE_MIN = 1.56e-6
MIM_SIDE_MAX = 20e-6

# rppd of the kit: sheet resistance at tt, width offset and contact resistance per width, with their
# first-order temperature coefficients
RPPD_SHEET = 260.0
RPPD_WIDTH_OFFSET = 0.012e-6
RPPD_CONTACT = 35e-6
RPPD_TC_SHEET = 170e-6
RPPD_TC_CONTACT = -950e-6
RPPD_SEGMENT_MAX = 50e-6
RPPD_LENGTH_MIN = 0.5e-6

# Drawn sizes are kept on 10 nm, twice the layout grid, which the inductor2 PCell needs
STEP = 10e-9


class CascodeError(ValueError):
    pass


# Passive devices

@dataclasses.dataclass(frozen=True)
class Mim:
    """cap_cmim units in parallel, each w by l."""

    units: int
    width: float
    length: float

    def capacitance(self, factor=1.0):
        unit = MIM_AREA * factor * self.width * self.length + MIM_EDGE * 2 * (self.width + self.length)
        return self.units * unit

    @classmethod
    def realise(cls, value):
        """Fewest square units of at most MIM_SIDE_MAX, on the grid, that come nearest to value."""
        if not value > 0:
            raise CascodeError(f"a MIM of {value!r} F cannot be drawn")
        largest = cls(1, MIM_SIDE_MAX, MIM_SIDE_MAX).capacitance()
        units = max(1, math.ceil(value / largest - 1e-9))
        unit = value / units
        side = (-4 * MIM_EDGE + math.sqrt(16 * MIM_EDGE ** 2 + 4 * MIM_AREA * unit)) / (2 * MIM_AREA)
        side = max(MIM_SIDE_MIN, round(side / STEP) * STEP)
        return cls(units, side, side)


@dataclasses.dataclass(frozen=True)
class Rppd:
    """rppd segments in series, each w by l."""

    segments: int
    width: float
    length: float

    def resistance(self, factor=1.0, temperature=27.0):
        rise = temperature - 27.0
        body = RPPD_SHEET * factor * (1 + RPPD_TC_SHEET * rise) * self.length / (self.width + RPPD_WIDTH_OFFSET)
        contacts = 2 * RPPD_CONTACT / self.width * (1 + RPPD_TC_CONTACT * rise)
        return self.segments * (body + contacts)

    @classmethod
    def realise(cls, value, width):
        contacts = 2 * RPPD_CONTACT / width
        body = value - contacts
        length = body * (width + RPPD_WIDTH_OFFSET) / RPPD_SHEET
        segments = max(1, math.ceil(length / RPPD_SEGMENT_MAX - 1e-9))
        length = (value / segments - contacts) * (width + RPPD_WIDTH_OFFSET) / RPPD_SHEET
        if length < RPPD_LENGTH_MIN:
            raise CascodeError(f"an rppd of {value:.4g} ohm needs less than {RPPD_LENGTH_MIN * 1e6:g} um "
                               f"at a width of {width * 1e6:g} um")
        return cls(segments, width, round(length / STEP) * STEP)


def element(name, entry):
    """The MIM, rppd or spiral of a table of a sizing file, by the prefix of its name."""
    if name.startswith("c_"):
        return Mim(int(entry["units"]), float(entry["w"]), float(entry["l"]))
    if name.startswith("r_"):
        return Rppd(int(entry["segments"]), float(entry["w"]), float(entry["l"]))
    return inductor.Spiral(float(entry["w"]), float(entry["s"]), float(entry["d"]), int(entry["nr_r"]))


# Spirals

class SpiralChooser:
    """inductor2 geometries of the highest series Q for each inductance, among (turns, width) families.

    Each family is sampled along its inner diameter from the PCell's least to the largest that
    GFil.i allows, so that a lookup needs no search.
    """

    def __init__(self, widths, turns, space, frequency, temperature, samples=200):
        self.frequency = frequency
        self.temperature = temperature
        self.families = []
        for count in turns:
            for width in widths:
                least = inductor.minimum_diameter(width, space, count)
                most = (inductor.MARKER_MAX - 2 * inductor.MARKER_MARGIN - 2 * count * inductor.MARKER_STEP
                        - 2 * count * width - 2 * (count - 1) * space) * 0.999
                if most <= least:
                    continue
                diameters = np.linspace(least, most, samples)
                spirals = [inductor.Spiral(width, space, diameter, count) for diameter in diameters]
                inductances = np.array([spiral.sheet_inductance() for spiral in spirals])
                qualities = np.array([spiral.quality(frequency, temperature) for spiral in spirals])
                self.families.append((count, width, space, diameters, inductances, qualities))
        if not self.families:
            raise CascodeError("no inductor2 geometry fits the widths and turns given")

    def range(self):
        return (min(family[4][0] for family in self.families), max(family[4][-1] for family in self.families))

    def choose(self, inductance):
        best = None
        for family in self.families:
            inductances = family[4]
            if inductances[0] <= inductance <= inductances[-1]:
                quality = np.interp(inductance, inductances, family[5])
                if best is None or quality > best[0]:
                    best = (quality, family)
        if best is None:
            low, high = self.range()
            raise CascodeError(f"no inductor2 spiral of {inductance * 1e9:.3f} nH: the families given reach "
                               f"{low * 1e9:.3f} to {high * 1e9:.3f} nH under GFil.i")
        return self.draw(inductance, best[1])

    def draw(self, inductance, family):
        count, width, space, diameters, inductances, _ = family
        diameter = float(np.interp(inductance, inductances, diameters))
        diameter = min(diameters[-1], max(diameters[0], round(diameter / STEP) * STEP))
        if diameter < diameters[0]:
            diameter += STEP
        return inductor.Spiral(width, space, diameter, count)


# Device values

class DeviceTable:
    """Characterisation rows of one device, interpolated in log(I_C) and in V_CE."""

    def __init__(self, rows):
        self.cache = {}
        self.sweeps = {}
        for row in rows:
            key = (row["corner"], float(row["temperature"]), int(row["nx"]), float(row["vce"]))
            self.sweeps.setdefault(key, []).append(row)
        for key, sweep in self.sweeps.items():
            sweep.sort(key=lambda row: row["ic"])

    def sweep(self, corner, temperature, nx, vce):
        key = (corner, float(temperature), nx, float(vce))
        if key not in self.sweeps:
            raise CascodeError(f"the characterisation has no sweep at {corner}, {temperature:g} C, "
                               f"Nx = {nx}, V_CE = {vce:g} V")
        return self.sweeps[key]

    def voltages(self, corner, temperature, nx):
        found = sorted({key[3] for key in self.sweeps if key[:3] == (corner, float(temperature), nx)})
        if not found:
            raise CascodeError(f"the characterisation has no sweep at {corner}, {temperature:g} C, Nx = {nx}")
        return found

    def currents(self, corner, temperature, nx):
        values = [row["ic"] for vce in self.voltages(corner, temperature, nx)
                  for row in self.sweep(corner, temperature, nx, vce)]
        return min(values), max(values)

    def at_vce(self, corner, temperature, nx, vce, current):
        rows = self.sweep(corner, temperature, nx, vce)
        currents = np.log([row["ic"] for row in rows])
        target = math.log(current)
        if not currents[0] - 1e-9 <= target <= currents[-1] + 1e-9:
            raise CascodeError(f"{current * 1e3:.4g} mA is outside the characterised {rows[0]['ic'] * 1e3:.4g} "
                               f"to {rows[-1]['ic'] * 1e3:.4g} mA at {corner}, {temperature:g} C")
        values = {}
        for name in ("vbe", "beta", "gm", "cpi", "cje", "cbc", "tau_f", "rb", "re", "tj", "ib", "ft"):
            column = [row[name] for row in rows]
            if name in ("gm", "cpi", "cje", "cbc", "rb", "re", "ib", "ft", "beta", "tau_f"):
                values[name] = math.exp(np.interp(target, currents, np.log(column)))
            else:
                values[name] = float(np.interp(target, currents, column))
        values["ic"] = current
        return values

    def device(self, corner, temperature, nx, vce, current):
        """Values of one device at the current given, with V_CE held to the characterised range."""
        key = (corner, float(temperature), nx, float(vce), float(current))
        if key not in self.cache:
            self.cache[key] = self.interpolate(*key)
        return dict(self.cache[key])

    def interpolate(self, corner, temperature, nx, vce, current):
        voltages = self.voltages(corner, temperature, nx)
        vce = min(max(vce, voltages[0]), voltages[-1])
        below = max([value for value in voltages if value <= vce])
        above = min([value for value in voltages if value >= vce])
        low = self.at_vce(corner, temperature, nx, below, current)
        if above == below:
            return low
        high = self.at_vce(corner, temperature, nx, above, current)
        share = (vce - below) / (above - below)
        return {name: low[name] + share * (high[name] - low[name]) for name in low}


@dataclasses.dataclass(frozen=True)
class Hbt:
    """Hybrid-pi of several npn13G2 in parallel, from the characterisation."""

    devices: int
    values: dict
    vcs: float

    def scaled(self, name):
        value = self.values[name]
        if name in ("rb", "re"):
            return value / self.devices
        if name in ("gm", "cpi", "cje", "cbc", "ib", "ic"):
            return value * self.devices
        return value

    @property
    def thermal_voltage(self):
        """I_C / g_m of the internal junction, which holds the ideality factor and the junction temperature."""
        return self.values["ic"] / self.values["gm"]

    def substrate_admittance(self, omega):
        junction = self.devices * CJCP_PER_NX * NX ** CJCP_EXPONENT / (1 + self.vcs / CJCP_POTENTIAL) ** CJCP_GRADING
        substrate = 1 / SUBSTRATE_RESISTANCE + 1j * omega * SUBSTRATE_CAPACITANCE
        return 1 / (1 / (1j * omega * junction) + 1 / (self.devices * substrate))


# Corner and sizing

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    device: str
    temperature: float
    current: float
    capacitance: float
    resistance: float
    vcc: float


@dataclasses.dataclass(frozen=True)
class Sizing:
    q1_devices: int
    q2_devices: int
    current: float
    c_in: Mim
    r_b: Rppd
    l_g: inductor.Spiral
    c_ex: Mim
    l_e: inductor.Spiral
    l_d: inductor.Spiral
    c_shunt: Mim
    c_out: Mim
    c_zero: Mim
    r_stab: Rppd
    r_cc: Rppd
    c_dec: Mim
    r_bleed: Rppd


@dataclasses.dataclass(frozen=True)
class Setting:
    """What the sizing holds fixed: ports, pads, feeds, Q1's V_CE at tt, and the switched supply.

    tt is the corner at which the V_B2 divider is set, and switch_drop the supply switch's drop there."""

    source: float
    load: float
    pad: float
    b2_feed: float
    vce_q1: float
    layout: tuple = ()
    switch_drop: float = 0.0
    tt: Corner = None

    def allowance(self, key):
        """A layout allowance of spec/lna.toml [layout], 0 when none is given."""
        return dict(self.layout).get(key, 0.0)


# Operating point. Q2's collector is fed from VCC through QD, one diode-connected npn13G2 for each Q2
# device, and R_cc. QD's drop follows Q2's V_BE over current and temperature, so that V_CE2 is set by
# the V_B2 divider's ratio and the supply alone.

def drop_devices(sizing):
    return sizing.q2_devices


@dataclasses.dataclass(frozen=True)
class Core:
    """The parts of a sizing that set its DC operating point."""

    current: float
    q1_devices: int
    q2_devices: int
    r_cc: Rppd
    l_d: inductor.Spiral


def core(sizing):
    return Core(sizing.current, sizing.q1_devices, sizing.q2_devices, sizing.r_cc, sizing.l_d)


def operating_point(sizing, corner, table, setting, ratio, fraction=1.0):
    """DC voltages of the core at a corner, with the core current at a fraction of its final value."""
    return dict(core_point(core(sizing), corner, table, setting, ratio, fraction))


@functools.lru_cache(maxsize=4096)
def core_point(sizing, corner, table, setting, ratio, fraction):
    current = sizing.current * corner.current * fraction
    supply = corner.vcc - setting.switch_drop * corner.current * fraction
    each = current / sizing.q2_devices
    diode = table.device(corner.device, corner.temperature, NX, 0.8, current / drop_devices(sizing))
    diode = table.device(corner.device, corner.temperature, NX, diode["vbe"], current / drop_devices(sizing))
    series = (sizing.r_cc.resistance(corner.resistance, corner.temperature)
              + sizing.l_d.skin_resistance(0.0, corner.temperature))
    collector = supply - diode["vbe"] - current * series
    vce2 = 1.0
    for _ in range(4):
        q2 = table.device(corner.device, corner.temperature, NX, vce2, each)
        v_b2 = ratio * supply - current / q2["beta"] * setting.b2_feed
        middle = v_b2 - q2["vbe"]
        vce2 = collector - middle
    return {"current": current, "vsw": supply, "v_b2": v_b2, "vce1": middle, "vce2": vce2,
            "collector": collector, "vbe2": q2["vbe"], "drop": diode["vbe"]}


def divider_ratio(sizing, table, setting):
    """V_B2 over VSW at tt, unloaded, that puts Q1's V_CE at the setting's under Q2's base current."""
    return core_ratio(core(sizing), table, setting)


@functools.lru_cache(maxsize=1024)
def core_ratio(sizing, table, setting):
    tt = setting.tt
    if tt is None:
        raise CascodeError("the setting names no tt corner for the V_B2 divider")
    supply = tt.vcc - setting.switch_drop
    ratio = 0.7
    for _ in range(6):
        point = operating_point(sizing, tt, table, setting, ratio)
        ratio += (setting.vce_q1 - point["vce1"]) / supply
    if not 0 < ratio < 1:
        raise CascodeError(f"Q1's V_CE of {setting.vce_q1:.3f} V cannot be divided from a supply of {supply:.3f} V")
    return ratio


def devices(sizing, corner, table, setting, fraction=1.0):
    """Q1, Q2, the replica, which is one device of Q1's bank at its own V_BE, and QD, at the operating point."""
    point = operating_point(sizing, corner, table, setting, divider_ratio(sizing, table, setting), fraction)
    current = point["current"]
    q1 = table.device(corner.device, corner.temperature, NX, point["vce1"], current / sizing.q1_devices)
    q2 = table.device(corner.device, corner.temperature, NX, point["vce2"], current / sizing.q2_devices)
    replica = table.device(corner.device, corner.temperature, NX, q1["vbe"], current / sizing.q1_devices)
    diode = table.device(corner.device, corner.temperature, NX, point["drop"], current / drop_devices(sizing))
    return (Hbt(sizing.q1_devices, q1, point["vce1"]), Hbt(sizing.q2_devices, q2, point["collector"]),
            Hbt(1, replica, q1["vbe"]), Hbt(drop_devices(sizing), diode, point["drop"]))


# Network of the signal path

def add_hbt(network, hbt, collector, base, emitter, tag, noisy):
    inner_base, inner_emitter = f"b{tag}", f"e{tag}"
    temperature = hbt.values["tj"]
    network.resistor(base, inner_base, hbt.scaled("rb"), temperature if noisy else None)
    network.resistor(inner_emitter, emitter, hbt.scaled("re"), temperature if noisy else None)
    gm = hbt.scaled("gm")
    network.admittance(inner_base, inner_emitter, gm / hbt.values["beta"] + 1j * network.omega * hbt.scaled("cpi"))
    network.capacitor(inner_base, collector, hbt.scaled("cbc"))
    network.transconductance(collector, inner_emitter, inner_base, inner_emitter, gm)
    network.admittance(collector, GROUND, hbt.substrate_admittance(network.omega))
    if noisy:
        network.noise(inner_base, inner_emitter, 2 * CHARGE * hbt.scaled("ib"))
        network.noise(collector, inner_emitter, 2 * CHARGE * hbt.scaled("ic"))
    return inner_base, inner_emitter


def add_spiral(network, spiral, a, b, temperature, noisy):
    y11, y12 = spiral.y_parameters(network.frequencies, temperature)
    matrix = np.empty(network.frequencies.shape + (2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = y11
    matrix[:, 0, 1] = matrix[:, 1, 0] = y12
    network.block((a, b), matrix)
    if noisy:
        network.noise_block((a, b), 4 * BOLTZMANN * (temperature + KELVIN) * matrix.real)


def add_mim(network, mim, a, b, corner):
    capacitance = mim.capacitance(corner.capacitance)
    network.admittance(a, b, 1 / (MIM_SERIES / mim.units + 1 / (1j * network.omega * capacitance)))


def add_rppd(network, rppd, a, b, corner, noisy):
    network.resistor(a, b, rppd.resistance(corner.resistance, corner.temperature),
                     corner.temperature if noisy else None)


def signal_path(sizing, corner, table, setting, frequencies, noisy=False, output_match=True, fraction=1.0):
    """The block between its pads, with its bias feeds and the supply as AC ground.

    Nodes: IN and OUT at the pads, G between C_in and L_g, B1 and E1 at Q1, MID between the
    devices, B2 at Q2's base and Z between R_stab and C_zero, C2 at Q2's collector, VD at the supply
    end of L_d and VQ between R_cc and the drop devices QD. C_zero returns partly to the supply, which is AC ground here like GND. R_b is
    fed from VB1, the collector of a diode-connected replica of one Q1 device with the bank's R_b
    in its base, whose reference current source is open at AC.
    """
    network = Network(frequencies)
    q1, q2, replica, diode = devices(sizing, corner, table, setting, fraction)
    temperature = corner.temperature

    # pads
    network.capacitor("IN", GROUND, setting.pad)
    network.capacitor("OUT", GROUND, setting.pad)

    # input: C_in, R_b to the bias feed, L_g, C_ex and L_e
    add_mim(network, sizing.c_in, "IN", "G", corner)
    add_rppd(network, sizing.r_b, "G", "VB1", corner, noisy)
    network.resistor("VB1", "BR", sizing.q1_devices * sizing.r_b.resistance(corner.resistance, corner.temperature),
                     corner.temperature if noisy else None)
    add_hbt(network, replica, "VB1", "BR", GROUND, "r", noisy)
    add_spiral(network, sizing.l_g, "G", "B1", temperature, noisy)
    add_mim(network, sizing.c_ex, "B1", "E1", corner)
    add_spiral(network, sizing.l_e, "E1", GROUND, temperature, noisy)
    base, emitter = "B1", "E1"
    if setting.allowance("r_b1") > 0:
        base = "BQ1"
        network.resistor("B1", base, setting.allowance("r_b1"), temperature if noisy else None)
    if setting.allowance("r_e1") > 0:
        emitter = "EQ1"
        network.resistor(emitter, "E1", setting.allowance("r_e1"), temperature if noisy else None)
    inner_q1 = add_hbt(network, q1, "MID", base, emitter, "1", noisy)
    add_rppd(network, sizing.r_bleed, "MID", GROUND, corner, noisy)

    # cascode device and its base
    inner_q2 = add_hbt(network, q2, "C2", "B2", "MID", "2", noisy)
    add_rppd(network, sizing.r_stab, "B2", "Z", corner, noisy)
    add_mim(network, sizing.c_zero, "Z", GROUND, corner)
    network.resistor("B2", GROUND, setting.b2_feed, temperature if noisy else None)

    # load, supply filter and output match
    add_spiral(network, sizing.l_d, "VD", "C2", temperature, noisy)
    add_rppd(network, sizing.r_cc, "VD", "VQ", corner, noisy)
    add_hbt(network, diode, GROUND, GROUND, "VQ", "d", noisy)
    add_mim(network, sizing.c_dec, "VD", GROUND, corner)
    if output_match:
        add_mim(network, sizing.c_shunt, "C2", GROUND, corner)
        add_mim(network, sizing.c_out, "C2", "OUT", corner)

    # wiring capacitance of the drawn layout
    for node, key in (("IN", "rfin"), ("G", "g"), ("B1", "b1"), ("E1", "e1"), ("MID", "mid"), ("C2", "c2"),
                      ("OUT", "rfout")):
        if setting.allowance(key) > 0:
            network.capacitor(node, GROUND, setting.allowance(key))
    if setting.allowance("b1_e1") > 0:
        network.capacitor("B1", "E1", setting.allowance("b1_e1"))
    return network, (q1, inner_q1), (q2, inner_q2)


def collector_swing(sizing, corner, table, setting, frequencies, power, fraction=1.0):
    """Amplitudes of V_CE of Q1 and Q2 at each frequency for a tone of the available power in dBm."""
    network, _, _ = signal_path(sizing, corner, table, setting, frequencies, fraction=fraction)
    network.resistor("IN", GROUND, setting.source)
    network.resistor("OUT", GROUND, setting.load)
    emf = math.sqrt(8 * setting.source * 1e-3 * 10 ** (power / 10))
    voltage = network.solve({"IN": np.full(len(network.frequencies), emf / setting.source)})
    nodes = network.nodes
    return {"q1": np.abs(voltage[:, nodes["MID"]] - voltage[:, nodes["E1"]]),
            "q2": np.abs(voltage[:, nodes["C2"]] - voltage[:, nodes["MID"]])}


# Closed forms of the input stage

def input_parts(q1, c_ex, l_e, frequency, temperature=27.0, cascode_gain=1.0):
    """Series branch into Q1's base, its Z_t and effective g_m, and the Miller admittance of C_bc."""
    omega = 2 * np.pi * np.asarray(frequency)
    # r_e degenerates the junction, because C_ex returns to the outer emitter
    gm = q1.scaled("gm") / (1 + q1.scaled("gm") * q1.scaled("re"))
    capacitance = q1.scaled("cpi") + c_ex
    z_t = 1 / (gm / q1.values["beta"] + 1j * omega * capacitance)
    # only C_pi's share of the base current crosses r_b
    share = q1.scaled("cpi") / capacitance
    branch = q1.scaled("rb") * share ** 2 + z_t + l_e.series_impedance(np.asarray(frequency), temperature) * (1 + gm * z_t)
    miller = 1j * omega * (1 + cascode_gain) * q1.scaled("cbc")
    return branch, z_t, gm, miller


def input_impedance(q1, c_ex, l_e, frequency, temperature=27.0, cascode_gain=1.0):
    """Impedance into Q1's base: Z_t + Z_Le (1 + g_m' Z_t), in parallel with C_bc times its Miller factor.

    Z_t holds C_pi and C_ex, g_m' = g_m / (1 + g_m r_e), and cascode_gain is the gain from Q1's base
    to its collector, near g_m1 / g_m2 = 1 when both devices carry the same current. The real part is
    near R_Le + g_m' L_e / C_t.
    """
    branch, _, _, miller = input_parts(q1, c_ex, l_e, frequency, temperature, cascode_gain)
    return 1 / (1 / branch + miller)


def transconductance(q1, c_ex, l_e, source_impedance, frequency, temperature=27.0):
    """G_m = i_c / v_s of the input stage for a source impedance in series with the base."""
    branch, z_t, gm, miller = input_parts(q1, c_ex, l_e, frequency, temperature)
    impedance = 1 / (1 / branch + miller)
    current = impedance / (source_impedance + impedance) / branch
    return gm * z_t * current


# Figures

def s_parameters(network, z0):
    """S11 and S21 between IN and OUT for ports of z0."""
    matrix = network.matrix()
    ports = [network.nodes["IN"], network.nodes["OUT"]]
    unit = np.zeros(matrix.shape[:-1] + (2,), dtype=complex)
    unit[:, ports[0], 0] = 1
    unit[:, ports[1], 1] = 1
    z = np.linalg.solve(matrix, unit)[:, ports, :]
    identity = np.eye(2)
    s = (z - z0 * identity) @ np.linalg.inv(z + z0 * identity)
    return s[:, 0, 0], s[:, 1, 0]


def noise_figure(sizing, corner, table, setting, frequencies):
    """NF from a source at 290 K into a noiseless load, with every device at the corner's temperature."""
    network, _, _ = signal_path(sizing, corner, table, setting, frequencies, noisy=True)
    network.resistor("IN", GROUND, setting.source, 290.0 - KELVIN)
    network.resistor("OUT", GROUND, setting.load)
    shares = network.output_noise("OUT")
    source = shares[-1]
    return 10 * np.log10(sum(shares) / source)


def db(value):
    return 20 * np.log10(np.abs(value))


def small_signal(sizing, corner, table, setting, frequencies):
    network, _, _ = signal_path(sizing, corner, table, setting, frequencies)
    s11, s21 = s_parameters(network, setting.source)
    return s11, s21


# Third-order intercept by nonlinear currents (Volterra series to third order)

def junction_coefficients(hbt):
    """Second and third-order coefficients of the collector current, base current and base-emitter charge
    in the internal junction voltage."""
    vt = hbt.thermal_voltage
    gm = hbt.scaled("gm")
    beta = hbt.values["beta"]
    tau = hbt.values["tau_f"]
    cje = hbt.scaled("cje")
    slope = CJE_GRADING * cje / (CJE_POTENTIAL - min(hbt.values["vbe"], 0.8 * CJE_POTENTIAL))
    return {
        "collector": (gm / (2 * vt), gm / (6 * vt ** 2)),
        "base": (gm / beta / (2 * vt), gm / beta / (6 * vt ** 2)),
        "charge": (tau * gm / (2 * vt) + slope / 2, tau * gm / (6 * vt ** 2)),
    }


def intercept_frequencies(low, high):
    """Tones, their second harmonics, their difference and both IM3 products, in the order intercept_of reads them."""
    return np.array([low, high, 2 * low, 2 * high, high - low, 2 * low - high, 2 * high - low])


def intercept_of(network, nonlinear, source, resistance, output):
    """IIP3 in dBm of each tone's available power, at 2 f1 - f2 and at 2 f2 - f1.

    The network is built at intercept_frequencies and holds the source resistance. nonlinear lists
    (coefficients, (base, emitter), collector) of each junction, with the coefficients of
    junction_coefficients. Each order is solved with the currents of the order below as sources.
    """
    frequencies = network.frequencies
    matrix = network.matrix()
    size = len(network.nodes)
    index = network.nodes

    def solve(row, currents):
        vector = np.zeros(size, dtype=complex)
        for node, value in currents:
            vector[node] += value
        return np.linalg.solve(matrix[row], vector)

    def control(vector, inner):
        return vector[index[inner[0]]] - vector[index[inner[1]]]

    def sources(row, terms):
        omega = 2 * np.pi * frequencies[row]
        currents = []
        for (_, inner, collector), (base_current, collector_current, charge) in zip(nonlinear, terms):
            base, emitter = index[inner[0]], index[inner[1]]
            junction = base_current + 1j * omega * charge
            currents += [(base, -junction), (emitter, junction)]
            currents += [(index[collector], -collector_current), (emitter, collector_current)]
        return currents

    # first order, for a source EMF of 1 V
    first = {"a": solve(0, [(index[source], 1 / resistance)]), "b": solve(1, [(index[source], 1 / resistance)])}
    first["-a"], first["-b"] = first["a"].conj(), first["b"].conj()
    names = ("base", "collector", "charge")

    def second(x, y, row):
        terms = []
        for coefficients, inner, _ in nonlinear:
            product = control(first[x], inner) * control(first[y], inner)
            terms.append(tuple(coefficients[name][0] * product for name in names))
        return solve(row, sources(row, terms))

    seconds = {("a", "a"): second("a", "a", 2), ("b", "b"): second("b", "b", 3), ("b", "-a"): second("b", "-a", 4)}
    seconds[("a", "-b")] = seconds[("b", "-a")].conj()

    def pair(x, y):
        return seconds[(x, y)] if (x, y) in seconds else seconds[(y, x)]

    def third(x, y, z, row):
        terms = []
        for coefficients, inner, _ in nonlinear:
            v1 = {key: control(first[key], inner) for key in (x, y, z)}
            mixed = (v1[x] * control(pair(y, z), inner) + v1[y] * control(pair(x, z), inner)
                     + v1[z] * control(pair(x, y), inner)) * 2 / 3
            cubic = v1[x] * v1[y] * v1[z]
            terms.append(tuple(coefficients[name][1] * cubic + coefficients[name][0] * mixed for name in names))
        return solve(row, sources(row, terms))[index[output]]

    results = []
    for tone, other, row in (("a", "-b", 5), ("b", "-a", 6)):
        fundamental = first[tone][index[output]]
        product = third(tone, tone, other, row)
        amplitude_squared = 4 / 3 * abs(fundamental / product)
        results.append(10 * math.log10(amplitude_squared / (8 * resistance) / 1e-3))
    return tuple(results)


def intercept(sizing, corner, table, setting, low, high):
    """IIP3 in dBm for tones at low and high: the lower of the two IM3 products."""
    network, (q1, inner_q1), (q2, inner_q2) = signal_path(sizing, corner, table, setting,
                                                          intercept_frequencies(low, high))
    network.resistor("IN", GROUND, setting.source)
    network.resistor("OUT", GROUND, setting.load)
    nonlinear = [(junction_coefficients(q1), inner_q1, "MID"), (junction_coefficients(q2), inner_q2, "C2")]
    return min(intercept_of(network, nonlinear, "IN", setting.source, "OUT"))


# Matching at the band centre

def port_impedance(network, node, termination=None):
    """Impedance into a node, with the other port ended in its termination (node, resistance)."""
    if termination is not None:
        network.resistor(termination[0], GROUND, termination[1])
    voltage = network.solve({node: np.ones(network.frequencies.shape)})
    return voltage[:, network.nodes[node]]
