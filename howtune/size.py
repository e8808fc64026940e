# Cascode sizing

import dataclasses
import math
import pathlib
import tomllib

import numpy as np
import scipy.optimize

from howtune import bias as biases
from howtune import cascode, char, schematic
from howtune import spec as specs
from howtune.cascode import CascodeError, Mim, Rppd
from howtune.network import KELVIN
from howtune.schematic import Instance

# tone spacing of the two-tone figures, and the pairs at the band's ends and centre
SPACING = 10e6

# the row of HBT V_CE with the wake bench's tone, and the shares of the final core current at which the
# wake-up is taken, since it passes through every current up to the final one
VCE = specs.VCE_ROW
LEAST = "vce_least"
CREST = "vce_two_tone"

# Rows that fall with the core current, held at nominal less the mismatch's sigmas at the corner where
# each is lowest, and the corner whose highest end sets the supply current over mismatch
LOW = "_low"
LOW_ROWS = {"slow_hot": ("s21", "nf"), "fast_cold": ("iip3",)}
SUPPLY_CORNER = "fast_cold"
WAKE_FRACTIONS = (0.5, 1.0)

# widths of the drawn resistors: R_b, R_stab, R_cc and the bleed
R_B_WIDTH = 1e-6
R_STAB_WIDTH = 20e-6
R_CC_WIDTH = 10e-6
R_BLEED_WIDTH = 0.5e-6

# The characterisation's hybrid-pi is used up to f_T / 5, where |h21| is still 5 or more
QUASI_STATIC = 5.0

# bounds of the matching solution
L_G_RANGE = (0.5e-9, 12e-9)
L_E_RANGE = (0.05e-9, 2e-9)


def q2_devices(q1_devices):
    """Q2 runs at Q1's current on about two thirds of its emitters, as in the plan's first cut."""
    return max(1, math.ceil(2 * q1_devices / 3))


def tone_pairs(band):
    """Two-tone pairs on the spacing's grid at the band's ends and centre."""
    low, high = band
    centre = math.floor((low + high) / 2 / SPACING) * SPACING
    return ((low, low + SPACING), (centre, centre + SPACING), (high - SPACING, high))


class Sizer:
    """The search from the specification to a sized signal path, counting each evaluation of the equations."""

    def __init__(self, spec, rows, report=print):
        self.spec = spec
        self.table = cascode.DeviceTable(rows)
        self.report = report
        self.corners = {name: cascode.Corner(name, corner.device, corner.temperature, corner.current,
                                             corner.capacitance, corner.resistance, corner.vcc)
                        for name, corner in spec.corners.items()}
        self.setting = cascode.Setting(spec.source, spec.load, spec.pad, spec.b2_feed, spec.vce_q1,
                                       tuple(sorted(spec.layout.items())), spec.bias["switch_drop"],
                                       self.corners["tt"])
        self.centre = math.sqrt(spec.band[0] * spec.band[1])
        self.frequencies = np.linspace(spec.band[0], spec.band[1], spec.points)
        self.pairs = tone_pairs(spec.band)
        self.check_band()
        self.spirals = cascode.SpiralChooser(spec.spirals["widths"], spec.spirals["turns"], spec.spirals["space"],
                                             self.centre, spec.spirals["q_temperature"])
        self.fixed = {
            "c_in": Mim.realise(spec.fixed["c_in"]),
            "c_zero": Mim.realise(spec.fixed["c_zero"]),
            "r_stab": Rppd.realise(spec.fixed["r_stab"], R_STAB_WIDTH),
            "r_cc": Rppd.realise(spec.fixed["r_cc"], R_CC_WIDTH),
            "c_dec": Mim.realise(spec.fixed["c_dec"]),
            "r_bleed": Rppd.realise(spec.fixed["r_bleed"], R_BLEED_WIDTH),
        }
        self.evaluations = 0
        self.match_start = (6e-9, 0.4e-9)

    def check_band(self):
        """The characterisation holds from its first AC point up to f_T / 5, which must take in 2 f of the band."""
        spec = self.spec
        most = max(spec.search["q1_devices"])
        for name, corner in self.corners.items():
            current = spec.search["current"][0] * spec.current_ceiling * corner.current / most
            low, high = self.table.currents(corner.device, corner.temperature, cascode.NX)
            if not low <= current <= high:
                raise CascodeError(f"the search's least current per device, {current * 1e3:.4g} mA at {name}, "
                                   f"is outside the characterisation's {low * 1e3:.4g} to {high * 1e3:.4g} mA")
            values = self.table.device(corner.device, corner.temperature, cascode.NX, spec.vce_q1, current)
            top = values["ft"] / QUASI_STATIC
            if spec.band[0] < char.AC_START or 2 * spec.band[1] > top:
                raise CascodeError(
                    f"the band {spec.band[0] / 1e9:g} to {spec.band[1] / 1e9:g} GHz is outside the characterisation: "
                    f"it holds from {char.AC_START / 1e9:g} GHz up to f_T / {QUASI_STATIC:g} = {top / 1e9:.3g} GHz "
                    f"at {name}, and the intercept needs twice the band's top")

    # Building a sizing from the variables of the search
    def sizing(self, q1, current, c_ex, r_b, l_g, l_e, l_d, c_shunt, c_out):
        return cascode.Sizing(
            q1_devices=q1, q2_devices=q2_devices(q1), current=current, c_in=self.fixed["c_in"],
            r_b=Rppd.realise(r_b, R_B_WIDTH), l_g=self.spirals.choose(l_g), c_ex=Mim.realise(c_ex),
            l_e=self.spirals.choose(l_e), l_d=self.spirals.choose(l_d), c_shunt=Mim.realise(c_shunt),
            c_out=Mim.realise(c_out), c_zero=self.fixed["c_zero"], r_stab=self.fixed["r_stab"],
            r_cc=self.fixed["r_cc"], c_dec=self.fixed["c_dec"], r_bleed=self.fixed["r_bleed"])

    def match_input(self, q1, current, c_ex, r_b, l_d):
        """L_g and L_e that bring the input impedance to the source at the band centre, at tt."""
        tt = self.corners["tt"]

        def error(x):
            sizing = self.sizing(q1, current, c_ex, r_b, x[0] * 1e-9, x[1] * 1e-9, l_d, 1e-12, 1e-12)
            network, _, _ = cascode.signal_path(sizing, tt, self.table, self.setting, [self.centre],
                                                output_match=False)
            impedance = cascode.port_impedance(network, "IN", ("C2", self.spec.load))[0]
            return [(impedance.real - self.spec.source) / self.spec.source, impedance.imag / self.spec.source]

        start = [min(max(value * 1e9, low * 1e9 * 1.01), high * 1e9 * 0.99)
                 for value, (low, high) in zip(self.match_start, (L_G_RANGE, L_E_RANGE))]
        result = scipy.optimize.least_squares(
            error, start, bounds=([L_G_RANGE[0] * 1e9, L_E_RANGE[0] * 1e9], [L_G_RANGE[1] * 1e9, L_E_RANGE[1] * 1e9]),
            diff_step=1e-3, max_nfev=60)
        l_g, l_e = result.x * 1e-9
        self.match_start = (l_g, l_e)
        return l_g, l_e

    def match_output(self, q1, current, c_ex, r_b, l_g, l_e, l_d, coupling):
        """Series C_out and shunt C that load the collector with its own loss times the coupling, tuned at the centre."""
        tt = self.corners["tt"]
        sizing = self.sizing(q1, current, c_ex, r_b, l_g, l_e, l_d, 1e-12, 1e-12)
        network, _, _ = cascode.signal_path(sizing, tt, self.table, self.setting, [self.centre], output_match=False)
        tank = 1 / cascode.port_impedance(network, "C2", ("IN", self.spec.source))[0]
        omega = 2 * math.pi * self.centre
        load = 1 / (1 / self.spec.load + 1j * omega * self.spec.pad)
        target = tank.real / coupling

        def admittance(capacitance):
            return 1 / (1 / (1j * omega * capacitance) + load)

        # Re(Y) of a series C into the load rises with C up to the load's own conductance
        if admittance(1e-9).real <= target:
            c_out = 1e-9
        else:
            low, high = 1e-15, 1e-9
            for _ in range(60):
                middle = math.sqrt(low * high)
                if admittance(middle).real < target:
                    low = middle
                else:
                    high = middle
            c_out = math.sqrt(low * high)
        c_shunt = -(tank + admittance(c_out)).imag / omega
        return c_shunt, c_out

    def build(self, q1, current, c_ex, r_b, l_d, coupling):
        l_g, l_e = self.match_input(q1, current, c_ex, r_b, l_d)
        c_shunt, c_out = self.match_output(q1, current, c_ex, r_b, l_g, l_e, l_d, coupling)
        if c_shunt < cascode.MIM_AREA * cascode.MIM_SIDE_MIN ** 2:
            return None
        return self.sizing(q1, current, c_ex, r_b, l_g, l_e, l_d, c_shunt, c_out)

    # Figures and score
    def figures(self, sizing, setting=None):
        setting = setting or self.setting
        results = {}
        for name, corner in self.corners.items():
            s11, s21 = cascode.small_signal(sizing, corner, self.table, setting, self.frequencies)
            nf = cascode.noise_figure(sizing, corner, self.table, setting, self.frequencies)
            iip3 = [cascode.intercept(sizing, corner, self.table, setting, low, high) for low, high in self.pairs]
            ends = self.collector_voltages(sizing, name, setting)
            results[name] = {"s21": float(cascode.db(s21).min()), "s11": float(cascode.db(s11).max()),
                             "nf": float(nf.max()), "iip3": float(min(iip3)),
                             "s21_band": cascode.db(s21), "s11_band": cascode.db(s11), "nf_band": nf,
                             "iip3_pairs": iip3, VCE: max(end["peak"] for end in ends),
                             LEAST: min(end["least"] for end in ends), CREST: max(end["crest"] for end in ends),
                             "ends": ends}
            if name in LOW_ROWS:
                results[name].update(self.low_figures(sizing, name, setting))
            if name == SUPPLY_CORNER:
                results[name]["icc_nominal"], results[name][specs.SUPPLY_ROW] = self.supply(sizing)
        return results

    def ends(self, sizing, name):
        """The corner and every supply and temperature end of it, with the core current of each.

        The current at an end follows the corner's own by the PTAT reference, V_T over R_ptat, and by
        the replica's beta term."""
        corner = self.corners[name]
        points = [corner]
        for vdd, temperature in self.spec.ends:
            if (vdd, temperature) == (corner.vcc, corner.temperature):
                continue
            spread = corner.current * biases.temperature_spread(
                self.table, corner, temperature, sizing.q1_devices, sizing.current * corner.current / sizing.q1_devices)
            points.append(dataclasses.replace(corner, name=f"{name} {vdd:g} V {temperature:g} C",
                                              temperature=temperature, current=spread, vcc=vdd))
        return points

    def collector_voltages(self, sizing, name, setting=None):
        """V_CE of Q1 and Q2 at each end of a corner, in DC and with the tone's swing added.

        The peak is taken over the wake-up too, with the core current at fractions of its final value.
        crest and least are Q2's V_CE at the crest of two such tones at the band's ends and centre, as the
        ip3 bench drives it, on the swing's high and low side."""
        setting = setting or self.setting
        ratio = cascode.divider_ratio(sizing, self.table, setting)
        tone = self.spec.tone
        frequencies = [tone["frequency"], self.spec.band[0], self.centre, self.spec.band[1]]
        found = []
        for end in self.ends(sizing, name):
            low, _ = self.table.currents(end.device, end.temperature, cascode.NX)
            points = {}
            for fraction in dict.fromkeys(WAKE_FRACTIONS + (1.0,)):
                # the final current must lie in the table; a share of it under the table carries little gain
                if fraction < 1.0 and sizing.current * end.current * fraction / sizing.q1_devices < low:
                    continue
                points[fraction] = (cascode.operating_point(sizing, end, self.table, setting, ratio, fraction),
                                    cascode.collector_swing(sizing, end, self.table, setting, frequencies,
                                                            tone["power"], fraction))
            point, swing = points[1.0]
            peak = max(max(each["vce2"] + tones["q2"][0], each["vce1"] + tones["q1"][0]) for each, tones in points.values())
            two_tones = 2 * float(swing["q2"].max())
            found.append({"end": end.name, "vce1": point["vce1"], "vce2": point["vce2"], "swing": float(swing["q2"][0]),
                          "least": point["vce2"] - two_tones, "crest": point["vce2"] + two_tones, "peak": float(peak)})
        return found

    def rows(self):
        """The specification's rows, Q2's V_CE under two tones at its crest, held as V_CE with one tone is, and
        at its least, which holds IIP3 off saturation, the supply current over mismatch, and the rows that fall
        with the current at nominal less its sigmas."""
        least = specs.Row(LEAST, self.spec.tone["least_vce"], "min", 0.0, self.spec.vce.tolerance)
        crest = dataclasses.replace(self.spec.vce, name=CREST)
        low = {}
        for names in LOW_ROWS.values():
            for name in names:
                low[f"{name}{LOW}"] = dataclasses.replace(self.spec.rows[name], name=f"{name}{LOW}")
        return {**self.spec.rows, VCE: self.spec.vce, CREST: crest, LEAST: least, specs.SUPPLY_ROW: self.spec.supply,
                **low}

    def judged(self, name):
        """Corners at which a row is judged: the mismatch rows at their own, every other at all."""
        if name == specs.SUPPLY_ROW:
            return (SUPPLY_CORNER,)
        found = tuple(corner for corner, names in LOW_ROWS.items() if name in (f"{row}{LOW}" for row in names))
        return found or tuple(self.corners)

    def score(self, figures):
        """Least slack of any row at any corner, in units of the row's tolerance, and where it is.

        A row past its limit itself ranks below every row that meets its limit: its slack is taken
        further down by the largest margin of any row in that row's tolerances, so that the search never
        trades an outright miss of a row with a small margin for the margin of another."""
        rows = self.rows()
        floor = max(row.margin / row.tolerance for row in rows.values())
        worst = None
        for name, row in rows.items():
            for corner in self.judged(name):
                value = figures[corner][name]
                slack = row.slack(value) / row.tolerance
                if row.past(value) > 0:
                    slack -= floor
                if worst is None or slack < worst[0]:
                    worst = (slack, name, corner)
        return worst

    def sigma(self, sizing):
        """Relative sigma of the supply current over mismatch, taken at tt for every corner."""
        tt = self.corners["tt"]
        beta = self.table.device(tt.device, tt.temperature, cascode.NX, self.spec.vce_q1,
                                 sizing.current / sizing.q1_devices)["beta"]
        return biases.mismatch_sigma(self.spec.mismatch, sizing.q1_devices, sizing.current,
                                     sizing.current + self.spec.bias_current, beta, sizing.r_b.resistance(),
                                     tt.temperature)

    def supply(self, sizing):
        """Nominal supply current where it is highest, and that plus the sizing's sigmas of mismatch."""
        nominal = sizing.current * self.spec.highest_spread + self.spec.bias_current
        return nominal, nominal * (1 + self.spec.mismatch["sigmas"] * self.sigma(sizing))

    def low_figures(self, sizing, name, setting):
        """The rows of LOW_ROWS at a corner with its core current at nominal less the sizing's sigmas."""
        corner = self.corners[name]
        low = dataclasses.replace(corner, current=corner.current * (1 - self.spec.mismatch["sigmas"] * self.sigma(sizing)))
        found = {}
        names = LOW_ROWS[name]
        if "s21" in names or "s11" in names:
            s11, s21 = cascode.small_signal(sizing, low, self.table, setting, self.frequencies)
            found["s21" + LOW], found["s11" + LOW] = float(cascode.db(s21).min()), float(cascode.db(s11).max())
        if "nf" in names:
            found["nf" + LOW] = float(cascode.noise_figure(sizing, low, self.table, setting, self.frequencies).max())
        if "iip3" in names:
            found["iip3" + LOW] = float(min(cascode.intercept(sizing, low, self.table, setting, first, second)
                                            for first, second in self.pairs))
        return {key: value for key, value in found.items() if key[:-len(LOW)] in names}

    def evaluate(self, q1, variables):
        self.evaluations += 1
        sizing = self.build(q1, *variables)
        if sizing is None:
            return -10.0, None, None
        figures = self.figures(sizing)
        return self.score(figures)[0], sizing, figures

    # Search
    def variables(self, unit):
        """Values of the search's variables from the unit cube: current and coupling linear, the rest logarithmic."""
        search = self.spec.search
        values = []
        for key, share in zip(("current", "c_ex", "r_b", "l_d", "coupling"), unit):
            low, high = search[key]
            share = min(max(share, 0.0), 1.0)
            if key in ("current", "coupling"):
                value = low + share * (high - low)
            else:
                value = low * (high / low) ** share
            values.append(value * self.spec.current_ceiling if key == "current" else value)
        return values

    def unit(self, values):
        search = self.spec.search
        shares = []
        for key, value in zip(("current", "c_ex", "r_b", "l_d", "coupling"), values):
            low, high = search[key]
            if key == "current":
                value /= self.spec.current_ceiling
            if key in ("current", "coupling"):
                share = (value - low) / (high - low)
            else:
                share = math.log(value / low) / math.log(high / low)
            shares.append(min(max(share, 0.0), 1.0))
        return shares

    def search(self, start=(1.0, 1.2e-12, 5e3, 4.4e-9, 1.0)):
        """Nelder-Mead on each Q1 device count from the plan's first cut, sharing the count of evaluations."""
        counts = list(self.spec.search["q1_devices"])
        budget = self.spec.search["evaluations"] // len(counts)
        first = list(start)
        first[0] = start[0] * self.spec.current_ceiling
        best = None
        for q1 in counts:
            found = {}
            spent = self.evaluations

            def cost(unit):
                score, sizing, figures = self.evaluate(q1, self.variables(unit))
                key = tuple(np.round(unit, 12))
                found[key] = (score, sizing, figures)
                return -score

            self.match_start = (6e-9, 0.4e-9)
            scipy.optimize.minimize(cost, self.unit(first), method="Nelder-Mead",
                                    bounds=[(0.0, 1.0)] * 5,
                                    options={"maxfev": budget, "xatol": 1e-3, "fatol": 1e-4,
                                             "initial_simplex": simplex(self.unit(first))})
            score, sizing, figures = max((entry for entry in found.values() if entry[1] is not None),
                                         key=lambda entry: entry[0])
            self.report(f"size: Q1 of {q1} x npn13G2 Nx=10: least slack {score:+.3f} tolerances "
                        f"after {self.evaluations - spent} evaluations")
            if best is None or score > best[0]:
                best = (score, sizing, figures)
        if best is None or best[1] is None:
            raise CascodeError("the search found no sizing that can be matched")
        return best


def simplex(centre, step=0.15):
    """A first simplex around the start, stepping inwards where the start sits at a bound."""
    points = [list(centre)]
    for index in range(len(centre)):
        point = list(centre)
        point[index] = point[index] - step if point[index] + step > 1 else point[index] + step
        points.append(point)
    return np.array(points)


# Schematic of the signal path

CELL = "cascode"
PORTS = (("RFIN", "in"), ("RFOUT", "out"), ("VCC", "inout"), ("VB1", "in"), ("VB2", "in"), ("GND", "inout"))


def instances(sizing, zero_to_supply):
    """Kit devices of the signal path, each MIM unit, rppd segment and HBT an instance of its own.

    The first zero_to_supply units of C_zero return to VCC and the rest to GND."""
    found = []

    def hbts(prefix, count, collector, base, emitter):
        found.extend(schematic.npn(f"{prefix}_{index}", collector, base, emitter, cascode.NX)
                     for index in range(1, count + 1))

    def mims(prefix, mim, plus, minus, first=1):
        found.extend(schematic.mim_units(prefix, mim, plus, minus, first))

    def resistors(prefix, rppd, first, last):
        found.extend(schematic.rppd_chain(prefix, rppd, first, last))

    def spiral(name, spiral, first, second):
        found.append(Instance("sg13g2_pr/inductor.sym", name, {"p": first, "m": second, "XXX": "GND"},
                              {"w": schematic.number_text(spiral.width), "s": schematic.number_text(spiral.space),
                               "d": schematic.number_text(spiral.diameter), "nr_r": str(spiral.turns), "m": "1",
                               "spiceprefix": "X"}))

    mims("CIN", sizing.c_in, "RFIN", "G")
    resistors("RB", sizing.r_b, "VB1", "G")
    spiral("LG", sizing.l_g, "G", "B1")
    mims("CEX", sizing.c_ex, "B1", "E1")
    spiral("LE", sizing.l_e, "E1", "GND")
    hbts("Q1", sizing.q1_devices, "MID", "B1", "E1")
    resistors("RBLEED", sizing.r_bleed, "MID", "GND")
    hbts("Q2", sizing.q2_devices, "C2", "VB2", "MID")
    resistors("RSTAB", sizing.r_stab, "VB2", "Z")
    if not 0 <= zero_to_supply <= sizing.c_zero.units:
        raise CascodeError(f"{zero_to_supply} of the {sizing.c_zero.units} C_zero units cannot return to VCC")
    supply = Mim(zero_to_supply, sizing.c_zero.width, sizing.c_zero.length)
    ground = Mim(sizing.c_zero.units - zero_to_supply, sizing.c_zero.width, sizing.c_zero.length)
    mims("CZERO", supply, "Z", "VCC")
    mims("CZERO", ground, "Z", "GND", first=zero_to_supply + 1)
    spiral("LD", sizing.l_d, "VD", "C2")
    hbts("QD", cascode.drop_devices(sizing), "VCC", "VCC", "VQ")
    resistors("RCC", sizing.r_cc, "VQ", "VD")
    mims("CDEC", sizing.c_dec, "VD", "GND")
    mims("CSH", sizing.c_shunt, "C2", "GND")
    mims("COUT", sizing.c_out, "C2", "RFOUT")
    return found


# Sizing file

ELEMENTS = ("c_in", "r_b", "l_g", "c_ex", "l_e", "l_d", "c_shunt", "c_out", "c_zero", "r_stab", "r_cc", "c_dec",
            "r_bleed")


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(float(f"{float(value):.6g}"))


def element_table(element, corner):
    if isinstance(element, Mim):
        return {"units": element.units, "w": element.width, "l": element.length, "value": element.capacitance()}
    if isinstance(element, Rppd):
        return {"segments": element.segments, "w": element.width, "l": element.length,
                "value": element.resistance()}
    return {"w": element.width, "s": element.space, "d": element.diameter, "nr_r": element.turns,
            "inductance": element.inductance(corner[0]), "quality": element.quality(*corner),
            "quality_temperature": corner[1]}


def sizing_text(sizer, sizing, figures, command, bias):
    spec = sizer.spec
    score, row, corner = sizer.score(figures)
    tt = sizer.corners["tt"]
    ratio = cascode.divider_ratio(sizing, sizer.table, sizer.setting)
    lines = ["# Sizing of the cascode signal path",
             f"# Generated by howtune size (howtune/size.py) with: {command}",
             "# Do not edit; run the command again.",
             f"cell = {toml_value(CELL)}",
             f"band = {toml_value(list(spec.band))}",
             f"evaluations = {sizer.evaluations}",
             f"least_slack = {toml_value(score)}",
             f"binding = {toml_value(f'{row} at {corner}')}",
             "",
             "[devices]",
             f"q1 = {sizing.q1_devices}",
             f"q2 = {sizing.q2_devices}",
             f"qd = {cascode.drop_devices(sizing)}",
             f"nx = {cascode.NX}",
             f"current = {toml_value(sizing.current)}",
             "",
             "# ports of the testbench: source and load resistance, and the pad load at each RF pin",
             "[ports]",
             f"source = {toml_value(spec.source)}",
             f"load = {toml_value(spec.load)}",
             f"pad = {toml_value(spec.pad)}",
             "",
             "# layout allowances that the predictions hold, from spec/lna.toml: F to ground, and ohm in series",
             "[layout]",
             *(f"{key} = {toml_value(value)}" for key, value in spec.layout.items()),
             "",
             "# ideal feeds of the signal path's own testbenches only, never drawn: a reference into one",
             "# npn13G2 of Nx = 10, and the divider's open-circuit V_B2 at tt through its Thevenin resistance",
             "[testbench]",
             f"reference = {toml_value(sizing.current / sizing.q1_devices)}",
             f"v_b2 = {toml_value(ratio * (tt.vcc - spec.bias['switch_drop']))}",
             f"b2_feed = {toml_value(spec.b2_feed)}"]
    quality = (sizer.centre, spec.spirals["q_temperature"])
    for name in ELEMENTS:
        lines += ["", f"[{name}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in element_table(getattr(sizing, name), quality).items()]
        if name == "c_zero":
            lines.append(f"to_supply = {bias.zero_to_supply}")
    scalars, elements = biases.element_tables(bias)
    lines += ["", "# bias cell: mirror ratios k and p, replica ratio N, I_0 and beta at tt, and the V_B2 divider's ratio",
              "[bias]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in scalars.items()]
    for name, element in elements.items():
        lines += ["", f"[bias.{name}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in element_table(element, quality).items()]
    lines += ["", "# HBT V_CE at each end of each corner: Q1's and Q2's in DC, Q2's swing at the wake bench's tone,",
              "# Q2's least and highest V_CE at the crest of two tones of that power, and the highest V_CE of",
              "# either device through the wake-up with one"]
    for corner_name, values in figures.items():
        ends = values["ends"]
        lines += ["", f"[vce.{corner_name}]",
                  f"ends = {toml_value([end['end'] for end in ends])}",
                  *(f"{key} = {toml_value([end[key] for end in ends])}" for key in ("vce1", "vce2", "swing", "least",
                                                                                      "crest", "peak"))]
    for corner_name, values in figures.items():
        lines += ["", f"[prediction.{corner_name}]",
                  f"s21_min_db = {toml_value(values['s21'])}",
                  f"s11_max_db = {toml_value(values['s11'])}",
                  f"nf_max_db = {toml_value(values['nf'])}",
                  f"iip3_min_dbm = {toml_value(values['iip3'])}",
                  f"vce_peak_v = {toml_value(values[VCE])}",
                  f"vce_least_v = {toml_value(values[LEAST])}",
                  f"vce_two_tone_v = {toml_value(values[CREST])}",
                  f"frequencies = {toml_value(list(sizer.frequencies))}",
                  f"s21_db = {toml_value(list(values['s21_band']))}",
                  f"s11_db = {toml_value(list(values['s11_band']))}",
                  f"nf_db = {toml_value(list(values['nf_band']))}",
                  f"iip3_pairs = {toml_value([list(pair) for pair in sizer.pairs])}",
                  f"iip3_dbm = {toml_value(list(values['iip3_pairs']))}"]
    nominal, high = sizer.supply(sizing)
    lines += ["", "# supply current over mismatch where it is highest: the predicted relative sigma, the nominal and",
              "# the nominal plus the sigmas, in A; and the rows that fall with the current at nominal less the sigmas",
              "[mismatch]",
              f"sigma = {toml_value(sizer.sigma(sizing))}",
              f"sigmas = {toml_value(spec.mismatch['sigmas'])}",
              f"icc_nominal = {toml_value(nominal)}",
              f"icc_high = {toml_value(high)}"]
    for corner_name, names in LOW_ROWS.items():
        lines += [f"{name}{LOW}_{corner_name} = {toml_value(figures[corner_name][name + LOW])}" for name in names]
    # the same sizing without the layout allowances, as the benches of a schematic see it
    bare = sizer.figures(sizing, dataclasses.replace(sizer.setting, layout=()))
    lines += ["", "# predictions of the schematic alone, without the layout allowances"]
    for corner_name, values in bare.items():
        lines += ["", f"[schematic.{corner_name}]",
                  f"s21_min_db = {toml_value(values['s21'])}",
                  f"s11_max_db = {toml_value(values['s11'])}",
                  f"nf_max_db = {toml_value(values['nf'])}",
                  f"iip3_min_dbm = {toml_value(values['iip3'])}"]
    return "\n".join(lines) + "\n"


def read_sizing(path, cut=False):
    """Sizing and predictions of a sizing file.

    With cut, a spiral of no turns (a cut one) is read as one turn; its table keeps nr_r = 0."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CascodeError(f"no sizing file at {path}")
    try:
        data = tomllib.loads(path.read_text())
        devices = data["devices"]
        parts = {}
        for name in ELEMENTS:
            entry = data[name]
            if cut and name.startswith("l_") and int(entry["nr_r"]) == 0:
                entry = dict(entry, nr_r=1)
            parts[name] = cascode.element(name, entry)
        sizing = cascode.Sizing(q1_devices=int(devices["q1"]), q2_devices=int(devices["q2"]),
                                current=float(devices["current"]), **parts)
        return sizing, data
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CascodeError(f"{path} is not a sizing file: {type(error).__name__} {error}") from None


# Command

UNITS = {"s21": ("dB", 1.0), "s11": ("dB", 1.0), "nf": ("dB", 1.0), "iip3": ("dBm", 1.0), VCE: ("V", 1.0),
         CREST: ("V", 1.0), LEAST: ("V", 1.0), specs.SUPPLY_ROW: ("mA", 1e3)}


def unit_of(name):
    """Unit and scale of a row's figure as printed: a row at nominal less sigma takes its row's."""
    return UNITS[name[:-len(LOW)] if name.endswith(LOW) else name]


def misses(sizer, figures):
    """Rows that the figures miss, and rows that they meet only inside their margins, each as
    (row, corner, figure, limit, by how much past the limit or inside the margin, unit)."""
    missed, inside = [], []
    for name, row in sizer.rows().items():
        unit, scale = unit_of(name)
        for corner in sizer.judged(name):
            value = figures[corner][name]
            past = row.past(value)
            entry = (name, corner, value * scale, row.limit * scale, abs(past) * scale, unit)
            if past > 0:
                missed.append(entry)
            elif row.slack(value) < 0:
                inside.append(entry)
    return missed, inside


def miss_lines(sizer, figures):
    missed, inside = misses(sizer, figures)
    lines = []
    for entry in missed:
        name, corner, value, limit, by, unit = entry
        sense = ">=" if sizer.rows()[name].sense == "min" else "<="
        lines.append(f"misses {name} at {corner}: {value:.3f} {unit} against {sense} {limit:g} {unit}, "
                     f"{by:.3f} {unit} past the limit")
    for entry in inside:
        name, corner, value, limit, by, unit = entry
        row = sizer.rows()[name]
        lines.append(f"meets {name} at {corner} only inside its margin: {value:.3f} {unit}, {by:.3f} {unit} from "
                     f"the limit of {limit:g} {unit}, where the margin is {row.margin * unit_of(name)[1]:g} {unit}")
    return lines


def report_lines(sizer, sizing, figures):
    spec = sizer.spec
    corners = list(figures)
    lines = ["predicted figures over the band, before extraction:",
             f"{'row':<13}{'limit':>10}" + "".join(f"{name:>12}" for name in corners)]
    for name, row in sizer.rows().items():
        unit, scale = unit_of(name)
        bound = f"{'>=' if row.sense == 'min' else '<='} {row.limit * scale:g}"
        cells = "".join(f"{figures[corner][name] * scale:>8.2f} {unit:<3}" if corner in sizer.judged(name)
                        else f"{'':>12}" for corner in corners)
        lines.append(f"{name:<13}{bound:>10}" + cells)
    sigma = sizer.sigma(sizing)
    nominal, high = sizer.supply(sizing)
    lines.append(f"supply current over mismatch: sigma {sigma * 100:.2f}% predicted, nominal {nominal * 1e3:.3f} mA "
                 f"where highest, {high * 1e3:.3f} mA at {spec.mismatch['sigmas']:g} sigma; "
                 f"rows {', '.join(name + LOW for names in LOW_ROWS.values() for name in names)} at the core "
                 f"current less {spec.mismatch['sigmas']:g} sigma")
    score, row, corner = sizer.score(figures)
    lines.append(f"least slack {score:+.3f} tolerances, at {row} at {corner}, after {sizer.evaluations} evaluations")
    lines.append(f"{'band':<20}" + "".join(f"{frequency / 1e9:>7.3f}" for frequency in sizer.frequencies) + " GHz")
    for corner in corners:
        for name, label in (("s21_band", "S21 dB"), ("s11_band", "S11 dB"), ("nf_band", "NF dB")):
            lines.append(f"{corner + ' ' + label:<20}" + "".join(f"{value:>7.2f}" for value in figures[corner][name]))
        pairs = ", ".join(f"{low / 1e9:g}/{high / 1e9:g} GHz {value:.2f}"
                          for (low, high), value in zip(sizer.pairs, figures[corner]["iip3_pairs"]))
        lines.append(f"{corner + ' IIP3 dBm':<20} {pairs}")
    tone = spec.tone
    lines.append(f"HBT V_CE in V at each end, with a {tone['power']:g} dBm tone at {tone['frequency'] / 1e9:g} GHz:")
    lines.append(f"{'end':<28}{'V_CE1':>8}{'V_CE2':>8}{'swing':>8}{'2-tone':>8}{'crest':>8}{'peak':>8}")
    for corner in corners:
        for end in figures[corner]["ends"]:
            lines.append(f"{end['end']:<28}" + "".join(f"{end[key]:>8.3f}" for key in ("vce1", "vce2", "swing", "least",
                                                                                          "crest", "peak")))
    quality = (sizer.centre, spec.spirals["q_temperature"])
    lines.append(f"Q1 {sizing.q1_devices} x npn13G2 Nx=10, Q2 {sizing.q2_devices} x npn13G2 Nx=10, "
                 f"QD {cascode.drop_devices(sizing)} x npn13G2 Nx=10, "
                 f"core current {sizing.current * 1e3:.3f} mA at tt")
    tt = sizer.corners["tt"]
    transconductance = {name: corner.current * (tt.temperature + KELVIN) / (corner.temperature + KELVIN)
                        for name, corner in sizer.corners.items()}
    lowest = min(transconductance, key=transconductance.get)
    lines.append("g_m against tt: " + ", ".join(f"{name} {value:.3f}" for name, value in transconductance.items())
                 + f"; lowest at {lowest}")
    for name in ELEMENTS:
        element = getattr(sizing, name)
        if isinstance(element, Mim):
            lines.append(f"{name:<8} {element.capacitance() * 1e12:8.3f} pF  {element.units} cap_cmim of "
                         f"{element.width * 1e6:.2f} x {element.length * 1e6:.2f} um")
        elif isinstance(element, Rppd):
            lines.append(f"{name:<8} {element.resistance():8.1f} ohm {element.segments} rppd of "
                         f"{element.width * 1e6:g} x {element.length * 1e6:.2f} um")
        else:
            lines.append(f"{name:<8} {element.inductance(quality[0]) * 1e9:8.3f} nH  inductor2 of {element.turns} turns, "
                         f"w {element.width * 1e6:g} um, d {element.diameter * 1e6:.2f} um, "
                         f"Q {element.quality(*quality):.2f} at {quality[1]:g} C")
    return lines


class RowMissed(CascodeError):
    """The best design misses a row's limit."""


def run(spec_path, band=None, sizing_path=None, schematic_folder=None, netlist_folder=None, command="howtune size",
        report=print, write_on_miss=False):
    """Size the signal path and the bias cell, and write the sizing file, both schematics, their symbols
    and their netlists.

    Everything is checked and rendered before the first file is written, and a failed netlist takes
    back the sizing file, schematics and symbols that were written. When the best design misses a
    row's limit, nothing is written unless write_on_miss, and RowMissed names the rows either way.
    """
    root = pathlib.Path(__file__).resolve().parent.parent
    spec = specs.read(spec_path, band=band)
    rows = char.read_table(spec.characterisation)
    sizer = Sizer(spec, rows, report=report)
    score, sizing, figures = sizer.search()
    quality = sizing.l_g.quality(sizer.centre, spec.spirals["q_temperature"])
    if quality < spec.spirals["q_min_lg"]:
        raise CascodeError(f"L_g reaches a Q of {quality:.2f} at {spec.spirals['q_temperature']:g} C, "
                           f"under the least of {spec.spirals['q_min_lg']:g}")

    tt = sizer.corners["tt"]
    bias = biases.design(sizing, sizer.table, sizer.setting, tt, spec.bias)

    ports = [schematic.Port(name, direction) for name, direction in PORTS]
    drawing = schematic.render_schematic(
        CELL, [f"Cascode signal path, generated by howtune size from {spec.path.name}; do not edit",
               f"Command: {command}"], ports, instances(sizing, bias.zero_to_supply))
    symbol = schematic.render_symbol(CELL, ports)
    bias_ports = [schematic.Port(name, direction) for name, direction in biases.PORTS]
    bias_drawing = schematic.render_schematic(
        biases.CELL, [f"Bias cell, generated by howtune size from {spec.path.name}; do not edit",
                      f"Command: {command}"], bias_ports, biases.instances(bias))
    bias_symbol = schematic.render_symbol(biases.CELL, bias_ports)
    text = sizing_text(sizer, sizing, figures, command, bias)

    # Stop before writing when a row's limit is predicted to miss
    missed, _ = misses(sizer, figures)
    if missed and not write_on_miss:
        for line in report_lines(sizer, sizing, figures) + miss_lines(sizer, figures):
            report(line)
        raise RowMissed(f"the best design misses {len(missed)} row{'s' if len(missed) > 1 else ''} "
                        f"({', '.join(f'{name} at {corner}' for name, corner, *_ in missed)}); nothing was written")

    sizing_path = pathlib.Path(sizing_path or root / "spec" / "cascode_sizing.toml")
    schematic_folder = pathlib.Path(schematic_folder or root / "xschem")
    netlist_folder = pathlib.Path(netlist_folder or root / "build" / "netlist")
    targets = {sizing_path: text, schematic_folder / f"{CELL}.sch": drawing, schematic_folder / f"{CELL}.sym": symbol,
               schematic_folder / f"{biases.CELL}.sch": bias_drawing,
               schematic_folder / f"{biases.CELL}.sym": bias_symbol}
    previous = {path: path.read_bytes() if path.is_file() else None for path in targets}
    try:
        for path, content in targets.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(content)
        netlist = schematic.netlist(schematic_folder / f"{CELL}.sch", netlist_folder, command)
        bias_netlist = schematic.netlist(schematic_folder / f"{biases.CELL}.sch", netlist_folder, command)
    except BaseException:
        for path, content in previous.items():
            if content is None:
                path.unlink(missing_ok=True)
            else:
                path.write_bytes(content)
        raise
    for line in report_lines(sizer, sizing, figures) + miss_lines(sizer, figures):
        report(line)
    report(f"bias: I_0 {bias.reference * 1e6:.2f} uA from R_ptat {bias.r_ptat.resistance():.0f} ohm, "
           f"N = {bias.replica_ratio}, k = {bias.mirror}, p = {bias.turnaround}, beta {bias.beta:.0f}, "
           f"I_C1 {bias.collector_current() * 1e3:.3f} mA; V_B2 divider {bias.r_top.resistance():.0f} and "
           f"{bias.r_bottom.resistance():.0f} ohm, ratio {bias.divider_ratio:.4f}, "
           f"{bias.zero_to_supply} of {sizing.c_zero.units} C_zero units to VCC")
    report(f"precharge: boost of {bias.boost} M0 units; one-shots of {bias.r_pulse.resistance() / 1e3:.0f} and "
           f"{bias.r_boost.resistance() / 1e3:.0f} kohm on {bias.c_delay.capacitance() * 1e12:.2f} pF, PRE and BST "
           f"by hand {math.log(2) * bias.r_pulse.resistance() * bias.c_delay.capacitance() * 1e9:.0f} and "
           f"{math.log(2) * bias.r_boost.resistance() * bias.c_delay.capacitance() * 1e9:.0f} ns")
    report(f"size: wrote {sizing_path}, the schematics and symbols of {CELL} and {biases.CELL} in {schematic_folder}, "
           f"{netlist} and {bias_netlist}")
    if missed:
        raise RowMissed(f"the best design, written to {sizing_path}, misses {len(missed)} "
                        f"row{'s' if len(missed) > 1 else ''} ({', '.join(f'{name} at {corner}' for name, corner, *_ in missed)})")
    return sizer, sizing, figures
