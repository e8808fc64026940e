# Spiral inductor model

import dataclasses
import math

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
TNOM = 27.0

# Current-sheet expression for an octagonal spiral: c1 to c4 from the table of coefficients in
# Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances" (1999)
SHEET = (1.07, 2.29, 0.00, 0.19)

# Series resistance with skin effect and oxide capacitance after C. P. Yue and S. S. Wong, "Physical
# Modeling of Spiral Inductors on Silicon" (2000)

# SG13G2 Process Specification Rev. 1.2, section 2.13: sheet resistance (ohm/sq), its first-order
# temperature coefficient (1/K) and line width delta (m); section 2.16: layer thickness (m)
TOPMETAL2 = {"sheet": 0.011, "tc1": 3800e-6, "delta": -0.14e-6, "thickness": 3.0e-6}
TOPMETAL1 = {"sheet": 0.018, "tc1": 3700e-6, "delta": -0.10e-6, "thickness": 2.0e-6}

# Section 2.16: oxide from the silicon surface to the bottom of TopMetal2 is the sum of TSTI, TILD0,
# TMET1, TILD1 to TILD4, TMET2 to TMET5, TILDTM1, TTM1 and TILTM2; TopMetal1 sits TTM1 and TILTM2 lower.
OXIDE_TOPMETAL2 = 11.23e-6
OXIDE_TOPMETAL1 = OXIDE_TOPMETAL2 - 2.0e-6 - 2.8e-6

# Section 2.17: CATOPMET2 of 13 aF/um2 across TILTM2 of 2.8 um gives a relative permittivity of 4.1
OXIDE_PERMITTIVITY = 4.1

# Section 2.13: substrate resistivity RSBLK, 50 ohm cm
SUBSTRATE_RESISTIVITY = 0.5
SILICON_PERMITTIVITY = 11.9

# PCell drawing: each feed runs from its pin 31 um to the outer turn and one pitch further per turn
FEED_LENGTH = 31e-6

# PCell limits: least width and space; the least inner diameter follows from them and the turns
WIDTH_MIN = 2.0e-6
SPACE_MIN = 2.1e-6
PCELL_GRID = 0.005

# The PCell draws its marker and no-fill layers 30 um beyond the outer turn, and 10 nm more for each
# turn. SG13G2 Layout Rules, section 5.9, GFil.i: no GatPoly:nofill shape may span 400 um or more.
MARKER_MARGIN = 30e-6
MARKER_STEP = 0.01e-6
MARKER_MAX = 400e-6

# The series resistance is fitted to the skin-effect expression at the band centre
FIT_FREQUENCY = 1.845e9

# The deck reads s as the least space between turns, up to 0.4% under the drawn s, so values read
# back from a netlist get this much room against the PCell's limits.
DECK_TOLERANCE = 0.005


class SpiralError(ValueError):
    pass


def _grid_fix(value):
    """The PCell's rounding down to its 5 nm grid, in um."""
    return math.floor(value / PCELL_GRID + 1e-9) * PCELL_GRID


def minimum_diameter(width, space, turns):
    """Least inner diameter in m that the inductor2 PCell draws; a smaller one it silently enlarges."""
    w, s = width * 1e6, space * 1e6
    root2 = math.sqrt(2.0)
    if turns == 1:
        least = _grid_fix((s + 2 * w) * (1 + root2) / 2 + 0.02) * 2
    elif turns == 2:
        least = _grid_fix((_grid_fix(w / root2 + s / 2) + _grid_fix(s * 0.4143) + 0.02 + w) * 2 * (1 + root2) + 0.01)
    else:
        least = _grid_fix(((_grid_fix(w / root2 + s / 2) + _grid_fix(s * 0.4143)) * 2 + 2 * s + 4 * w) * (1 + root2))
    return least * 1e-6


def skin_depth(resistivity, frequency):
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def strip_resistance(metal, length, width, frequency, temperature):
    """Series resistance of a strip after Yue and Wong: rho l / (w delta (1 - exp(-t / delta)))."""
    thickness = metal["thickness"]
    resistivity = metal["sheet"] * thickness * (1 + metal["tc1"] * (temperature - TNOM))
    effective_width = width + metal["delta"]
    if frequency <= 0:
        return resistivity * length / (effective_width * thickness)
    depth = skin_depth(resistivity, frequency)
    return resistivity * length / (effective_width * depth * (1 - math.exp(-thickness / depth)))


@dataclasses.dataclass(frozen=True)
class Spiral:
    """An inductor2 spiral by the kit LVS deck's parameters: w, s, d in m and nr_r turns."""

    width: float
    space: float
    diameter: float
    turns: int
    tolerance: float = dataclasses.field(default=0.0, compare=False, repr=False)

    def __post_init__(self):
        for name in ("width", "space", "diameter"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiralError(f"spiral {name} must be a number, not {value!r}")
        if isinstance(self.turns, bool) or not isinstance(self.turns, int) or self.turns < 1:
            raise SpiralError(f"spiral turns must be a whole number of at least 1, not {self.turns!r}")
        room = 1 - self.tolerance - 1e-9
        if self.width < WIDTH_MIN * room:
            raise SpiralError(f"spiral width {self.width * 1e6:.3f} um is under the PCell's {WIDTH_MIN * 1e6:.1f} um")
        if self.space < SPACE_MIN * room:
            raise SpiralError(f"spiral space {self.space * 1e6:.3f} um is under the PCell's {SPACE_MIN * 1e6:.1f} um")
        least = minimum_diameter(self.width, max(self.space, SPACE_MIN), self.turns)
        if self.diameter < least * (1 - self.tolerance) - 1e-12:
            raise SpiralError(
                f"spiral inner diameter {self.diameter * 1e6:.3f} um is under the PCell's least of {least * 1e6:.3f} um "
                f"for w = {self.width * 1e6:g} um, s = {self.space * 1e6:g} um and {self.turns} turns")

    # geometry, with the deck's rule d = d_out - 2 (n - 1) s - 2 n w turned round
    @property
    def outer_diameter(self):
        return self.diameter + 2 * self.turns * self.width + 2 * (self.turns - 1) * self.space

    @property
    def average_diameter(self):
        return (self.outer_diameter + self.diameter) / 2

    @property
    def fill_ratio(self):
        return (self.outer_diameter - self.diameter) / (self.outer_diameter + self.diameter)

    @property
    def marker_width(self):
        return self.outer_diameter + 2 * MARKER_MARGIN + 2 * self.turns * MARKER_STEP

    @property
    def trace_length(self):
        """TopMetal2 length along the centre line of the turns, each an octagon."""
        return 8 * math.tan(math.pi / 8) * self.turns * self.average_diameter

    @property
    def feed_length(self):
        """Length of both feeds, on TopMetal1 when the spiral has more than one turn."""
        return 2 * (FEED_LENGTH + (self.turns - 1) * (self.width + self.space))

    @property
    def feed_metal(self):
        return TOPMETAL1 if self.turns > 1 else TOPMETAL2

    # series branch
    def sheet_inductance(self):
        c1, c2, c3, c4 = SHEET
        rho = self.fill_ratio
        return MU0 * self.turns ** 2 * self.average_diameter * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2)

    def skin_resistance(self, frequency, temperature=TNOM):
        """Series resistance from the skin-effect expression, spiral and feeds."""
        return (strip_resistance(TOPMETAL2, self.trace_length, self.width, frequency, temperature)
                + strip_resistance(self.feed_metal, self.feed_length, self.width, frequency, temperature))

    def elements(self):
        """Lumped elements at the nominal temperature, as models/inductor.lib computes them."""
        resistance_dc = self.skin_resistance(0.0)
        rise = self.skin_resistance(FIT_FREQUENCY) - resistance_dc

        # one R parallel L section, whose corner is where the skin depth equals the TopMetal2 thickness
        metal = TOPMETAL2
        corner = metal["sheet"] * metal["thickness"] / (math.pi * MU0 * metal["thickness"] ** 2)
        ratio = FIT_FREQUENCY / corner
        resistance_skin = rise * (1 + ratio ** 2) / ratio ** 2
        inductance_skin = resistance_skin / (2 * math.pi * corner)

        # oxide under the trace and feeds, and the substrate below each half as a disc on a half space
        area = self.trace_length * self.width + self.feed_length * self.width
        oxide = OXIDE_PERMITTIVITY * EPS0 * (self.trace_length * self.width / OXIDE_TOPMETAL2
                                             + self.feed_length * self.width / OXIDE_TOPMETAL1)
        radius = math.sqrt(area / 2 / math.pi)
        # the skin section's inductance at the fit frequency comes off the series inductance, so that
        # the band sees the current-sheet value
        return {
            "ls": self.sheet_inductance() - inductance_skin / (1 + ratio ** 2),
            "rdc": resistance_dc,
            "rskin": resistance_skin,
            "lskin": inductance_skin,
            "cox": oxide,
            "rsub": SUBSTRATE_RESISTIVITY / (4 * radius),
            "csub": 4 * SILICON_PERMITTIVITY * EPS0 * radius,
            "tc1": TOPMETAL2["tc1"],
        }

    def series_impedance(self, frequency, temperature=TNOM):
        parts = self.elements()
        scale = 1 + parts["tc1"] * (temperature - TNOM)
        omega = 2 * math.pi * frequency
        skin = 1 / (1 / (parts["rskin"] * scale) + 1 / (1j * omega * parts["lskin"]))
        return 1j * omega * parts["ls"] + parts["rdc"] * scale + skin

    def shunt_admittance(self, frequency):
        """From one end to the substrate terminal: half the oxide, then R_sub parallel C_sub."""
        parts = self.elements()
        omega = 2 * math.pi * frequency
        substrate = 1 / (1 / parts["rsub"] + 1j * omega * parts["csub"])
        return 1 / (1 / (1j * omega * parts["cox"] / 2) + substrate)

    def y_parameters(self, frequency, temperature=TNOM):
        """Y11 and Y12 of the two ends with the substrate terminal grounded; the network is symmetric."""
        series = 1 / self.series_impedance(frequency, temperature)
        return series + self.shunt_admittance(frequency), -series

    def inductance(self, frequency, temperature=TNOM):
        """L of the series branch, -1/Y12."""
        return self.series_impedance(frequency, temperature).imag / (2 * math.pi * frequency)

    def resistance(self, frequency, temperature=TNOM):
        return self.series_impedance(frequency, temperature).real

    def quality(self, frequency, temperature=TNOM):
        """Q of the series branch, omega L / R."""
        impedance = self.series_impedance(frequency, temperature)
        return impedance.imag / impedance.real

    def single_ended_quality(self, frequency, temperature=TNOM):
        """Q seen at one end with the other end and the substrate grounded, Im(1/Y11) / Re(1/Y11)."""
        y11, _ = self.y_parameters(frequency, temperature)
        impedance = 1 / y11
        return impedance.imag / impedance.real

    def self_resonance(self, temperature=TNOM, low=1e8, high=1e12, steps=200):
        """First frequency where the single-ended reactance falls through zero, by bisection."""
        def reactance(frequency):
            return (1 / self.y_parameters(frequency, temperature)[0]).imag

        if reactance(low) <= 0:
            raise SpiralError(f"the spiral is not inductive at {low:g} Hz")
        ratio = (high / low) ** (1 / steps)
        lower = low
        for _ in range(steps):
            upper = lower * ratio
            if reactance(upper) <= 0:
                for _ in range(60):
                    middle = math.sqrt(lower * upper)
                    if reactance(middle) > 0:
                        lower = middle
                    else:
                        upper = middle
                return math.sqrt(lower * upper)
            lower = upper
        raise SpiralError(f"no self-resonance below {high:g} Hz")


def from_deck(w, s, d, nr_r):
    """Spiral from the parameters that the kit's LVS deck reports, in m."""
    if isinstance(nr_r, float) and nr_r.is_integer():
        nr_r = int(nr_r)
    return Spiral(w, s, d, nr_r, tolerance=DECK_TOLERANCE)

