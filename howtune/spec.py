# Sizing inputs

import dataclasses
import math
import pathlib
import tomllib

ROWS = ("s21", "nf", "s11", "iip3")

# supply current over mismatch where it is highest, held by the sizing at nominal plus some sigma
SUPPLY_ROW = "icc_mc_ends"

# relative sigma of the supply current at tt by matched group, with the device counts it was taken at
MISMATCH = ("area", "emitter", "other", "sigmas")

# HBT V_CE with the wake bench's tone, held by the sizing at every corner and supply and temperature end
VCE_ROW = "vce_wake"
CORNERS = ("tt", "slow_hot", "fast_cold")

# kit corner of the HBT library and the characterisation's corner that holds it
HBT_CORNERS = {None: "typ", "bcs": "fast", "wcs": "slow"}

# kit corner libraries: cap_carea of cornerCAP and rsh_rppd of cornerRES against their typical values
CAPACITANCE = {None: 1.0, "bcs": 0.9, "wcs": 1.1}
RESISTANCE = {None: 1.0, "bcs": 234.0 / 260.0, "wcs": 286.0 / 260.0}


# elements of the signal path that the sizing does not trade
FIXED = ("c_in", "c_zero", "r_stab", "r_cc", "c_dec", "r_bleed")

# layout allowances: capacitance from a node of the signal path to ground (b1_e1 across Q1's base and
# emitter), and the wire resistance in series with Q1's tied bases and tied emitters
LAYOUT = ("rfin", "g", "b1", "e1", "b1_e1", "mid", "c2", "rfout", "r_b1", "r_e1")


class SpecError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    limit: float
    sense: str
    margin: float
    tolerance: float

    def slack(self, value):
        """Distance from the limit moved in by the margin, positive when the value clears it."""
        if self.sense == "min":
            return value - (self.limit + self.margin)
        return (self.limit - self.margin) - value

    def past(self, value):
        """Distance past the limit itself, positive when the value misses the row."""
        return self.limit - value if self.sense == "min" else value - self.limit


@dataclasses.dataclass(frozen=True)
class CornerSpec:
    name: str
    device: str
    temperature: float
    vcc: float
    current: float
    capacitance: float
    resistance: float


@dataclasses.dataclass(frozen=True)
class Spec:
    path: pathlib.Path
    limits: pathlib.Path
    characterisation: pathlib.Path
    band: tuple
    points: int
    source: float
    load: float
    pad: float
    vce_q1: float
    b2_feed: float
    supply_limit: float
    bias_current: float
    rows: dict
    corners: dict
    highest_current: float
    fixed: dict
    bias: dict
    spirals: dict
    search: dict
    layout: dict = dataclasses.field(default_factory=lambda: {key: 0.0 for key in LAYOUT})
    vce: Row = None
    ends: tuple = ()
    tone: dict = dataclasses.field(default_factory=dict)
    mismatch: dict = dataclasses.field(default_factory=dict)
    supply: Row = None

    @property
    def highest_spread(self):
        return max([self.highest_current] + [corner.current for corner in self.corners.values()])

    @property
    def current_ceiling(self):
        """Highest core current at tt that keeps the nominal supply current under its row where the core current
        is highest; the supply row over mismatch then holds the sizing below it."""
        return (self.supply_limit - self.bias_current) / self.highest_spread


def table(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise SpecError(f"{where}: no [{key}] table")
    return value


def number(data, key, where, low=None, high=None):
    if key not in data:
        raise SpecError(f"{where}: {key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: {key} must be a number, not {value!r}")
    if low is not None and value <= low:
        raise SpecError(f"{where}: {key} = {value!r} must be above {low:g}")
    if high is not None and value >= high:
        raise SpecError(f"{where}: {key} = {value!r} must be below {high:g}")
    return float(value)


def span(data, key, where, low=0.0):
    value = data.get(key)
    if (not isinstance(value, list) or len(value) != 2
            or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value)):
        raise SpecError(f"{where}: {key} must be a list of two numbers, not {value!r}")
    first, second = (float(item) for item in value)
    if not (math.isfinite(first) and math.isfinite(second) and low < first < second):
        raise SpecError(f"{where}: {key} = {value!r} must rise from above {low:g}")
    return first, second


def load_toml(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpecError(f"no file at {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path} is not valid TOML: {error}") from None


def check_keys(data, allowed, where):
    unknown = sorted(set(data) - set(allowed))
    if unknown:
        raise SpecError(f"{where}: unknown key {unknown[0]}")


def read_limits(path):
    """Rows and corners of the specification, as the locked limits file gives them, and the supply and
    temperature ends of its row vce."""
    data = load_toml(path)
    for key in ("spec", "corner"):
        if not isinstance(data.get(key, []), list) or not all(isinstance(entry, dict) for entry in data.get(key, [])):
            raise SpecError(f"{path}: {key} must be a list of tables")
    rows = {}
    ends = None
    for entry in data.get("spec", []):
        if entry.get("name") in ROWS and "samples" not in entry and "at" not in entry:
            senses = [sense for sense in ("min", "max") if sense in entry]
            if len(senses) != 1:
                raise SpecError(f"{path}: row {entry['name']} needs exactly one of min and max")
            rows[entry["name"]] = (senses[0], number(entry, senses[0], f"{path}: row {entry['name']}"))
        if entry.get("name") == "icc" and "max" in entry:
            rows["icc"] = ("max", number(entry, "max", f"{path}: row icc"))
        if entry.get("name") == VCE_ROW and "max" in entry:
            rows[VCE_ROW] = ("max", number(entry, "max", f"{path}: row {VCE_ROW}"))
        if entry.get("name") == SUPPLY_ROW and "max" in entry:
            rows[SUPPLY_ROW] = ("max", number(entry, "max", f"{path}: row {SUPPLY_ROW}"))
        if entry.get("name") == "vce":
            ends = supply_ends(entry.get("at"), f"{path}: row vce")
    missing = [name for name in ROWS + ("icc", VCE_ROW, SUPPLY_ROW) if name not in rows] + (["vce"] if ends is None else [])
    if missing:
        raise SpecError(f"{path}: no row {missing[0]}")
    corners = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        if name in CORNERS:
            where = f"{path}: corner {name}"
            if entry.get("hbt") not in HBT_CORNERS or entry.get("cap") not in CAPACITANCE or entry.get("res") not in RESISTANCE:
                raise SpecError(f"{where}: hbt, cap and res must each be bcs, wcs or left out")
            corners[name] = entry
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SpecError(f"{path}: no corner {missing[0]}")
    return rows, corners, ends


def supply_ends(at, where):
    """Every combination of the supply and temperature ends of a row's at."""
    if not isinstance(at, dict) or set(at) != {"vdd", "temp"}:
        raise SpecError(f"{where}: at must give vdd and temp")
    values = {}
    for key in ("vdd", "temp"):
        items = at[key] if isinstance(at[key], list) else [at[key]]
        if not items or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in items):
            raise SpecError(f"{where}: at's {key} must be a number or a list of numbers")
        values[key] = [float(item) for item in items]
    return tuple((vdd, temp) for vdd in values["vdd"] for temp in values["temp"])


def read(path, root=None, band=None):
    """The sizing inputs of spec/lna.toml, with the rows and corners of the limits file it names."""
    path = pathlib.Path(path)
    root = pathlib.Path(root) if root else path.resolve().parent.parent
    data = load_toml(path)
    where = str(path)
    check_keys(data, ("limits", "characterisation", "band", "ports", "operating_point", "current",
                      "spread", "margins", "tolerances", "fixed", "bias", "spirals", "search", "layout", "tone",
                      "mismatch"), where)
    for key in ("limits", "characterisation"):
        if not isinstance(data.get(key), str):
            raise SpecError(f"{where}: {key} must name a file")
    limits = root / data["limits"]
    characterisation = root / data["characterisation"]
    if not characterisation.is_file():
        raise SpecError(f"{where}: no characterisation table at {characterisation}")
    rows, corners, ends = read_limits(limits)

    # band
    band_table = table(data, "band", where)
    check_keys(band_table, ("low", "high", "points"), f"{where} [band]")
    if band is None:
        band = (number(band_table, "low", f"{where} [band]", 0), number(band_table, "high", f"{where} [band]", 0))
    if not (band[0] > 0 and band[1] > band[0]):
        raise SpecError(f"the band must rise from above 0 Hz, not {band[0]:g} to {band[1]:g} Hz")
    points = band_table.get("points")
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise SpecError(f"{where} [band]: points must be a whole number of at least 2")

    ports = table(data, "ports", where)
    check_keys(ports, ("source", "load", "pad"), f"{where} [ports]")
    operating = table(data, "operating_point", where)
    check_keys(operating, ("vce_q1", "b2_feed"), f"{where} [operating_point]")
    current = table(data, "current", where)
    check_keys(current, ("bias",), f"{where} [current]")

    # margins and tolerances of the rows; the supply row's in A, as the sizing's currents
    margins = table(data, "margins", where)
    tolerances = table(data, "tolerances", where)
    check_keys(margins, ROWS + (VCE_ROW, SUPPLY_ROW), f"{where} [margins]")
    check_keys(tolerances, ROWS + (VCE_ROW, SUPPLY_ROW), f"{where} [tolerances]")
    built = {}
    for name in ROWS + (VCE_ROW, SUPPLY_ROW):
        sense, limit = rows[name]
        if name == SUPPLY_ROW:
            limit *= 1e-3
        built[name] = Row(name, limit, sense, number(margins, name, f"{where} [margins]", -1e-12),
                          number(tolerances, name, f"{where} [tolerances]", 0))
    vce = built.pop(VCE_ROW)
    supply = built.pop(SUPPLY_ROW)

    # mismatch contribution at tt, and the sigmas that the sizing holds
    mismatch = table(data, "mismatch", where)
    check_keys(mismatch, MISMATCH, f"{where} [mismatch]")
    mismatch = {key: number(mismatch, key, f"{where} [mismatch]", -1e-30) for key in MISMATCH}

    # the wake bench's tone, at which Q2's collector swing is taken
    tone = table(data, "tone", where)
    check_keys(tone, ("frequency", "power", "least_vce"), f"{where} [tone]")
    tone = {"frequency": number(tone, "frequency", f"{where} [tone]", 0), "power": number(tone, "power", f"{where} [tone]"),
            "least_vce": number(tone, "least_vce", f"{where} [tone]")}

    # corners: temperature and supply from the limits, current spread from the reference
    spread = table(data, "spread", where)
    check_keys(spread, CORNERS + ("highest",), f"{where} [spread]")
    corner_specs = {}
    for name in CORNERS:
        entry = corners[name]
        corner_specs[name] = CornerSpec(
            name, HBT_CORNERS[entry.get("hbt")], number(entry, "temp", f"{limits}: corner {name}"),
            number(entry, "vdd", f"{limits}: corner {name}", 0), number(spread, name, f"{where} [spread]", 0),
            CAPACITANCE[entry.get("cap")], RESISTANCE[entry.get("res")])
    if corner_specs["tt"].current != 1.0:
        raise SpecError(f"{where} [spread]: tt must be 1")
    highest = number(spread, "highest", f"{where} [spread]", 0)

    # layout allowances, none when the table is absent
    layout = data.get("layout", {})
    if not isinstance(layout, dict):
        raise SpecError(f"{where}: layout must be a table")
    unknown = sorted(set(layout) - set(LAYOUT))
    if unknown:
        raise SpecError(f"{where} [layout]: unknown key {', '.join(unknown)}; keys are {', '.join(LAYOUT)}")
    layout = {key: number(layout, key, f"{where} [layout]", -1e-30) if key in layout else 0.0 for key in LAYOUT}

    fixed = table(data, "fixed", where)
    check_keys(fixed, FIXED, f"{where} [fixed]")
    fixed = {key: number(fixed, key, f"{where} [fixed]", 0) for key in FIXED}

    # bias cell: mirror ratios, filter, precharge and the supply switch's drop
    bias = table(data, "bias", where)
    check_keys(bias, ("mirror", "turnaround", "filter_resistance", "filter_capacitance", "switch_drop", "boost",
                      "pulse", "boost_pulse", "delay_capacitance", "replica_bypass"), f"{where} [bias]")
    for key in ("mirror", "turnaround", "boost"):
        value = bias.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SpecError(f"{where} [bias]: {key} must be a whole number of at least 1, not {value!r}")
    bias = {"mirror": bias["mirror"], "turnaround": bias["turnaround"], "boost": bias["boost"],
            **{key: number(bias, key, f"{where} [bias]", 0)
               for key in ("filter_resistance", "filter_capacitance", "pulse", "boost_pulse", "delay_capacitance",
                           "replica_bypass")},
            "switch_drop": number(bias, "switch_drop", f"{where} [bias]", -1e-30, 1.0)}

    spirals = table(data, "spirals", where)
    check_keys(spirals, ("widths", "turns", "space", "q_min_lg", "q_temperature"), f"{where} [spirals]")
    widths = spirals.get("widths")
    if not isinstance(widths, list) or not widths or any(
            isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0
            for width in widths):
        raise SpecError(f"{where} [spirals]: widths must be a list of finite numbers above 0")
    turns = spirals.get("turns")
    if (not isinstance(turns, list) or len(turns) != 2 or any(isinstance(count, bool) or not isinstance(count, int)
                                                               for count in turns) or not 1 <= turns[0] <= turns[1]):
        raise SpecError(f"{where} [spirals]: turns must be a list of the least and most turns")
    spirals = {"widths": [float(width) for width in widths], "turns": range(turns[0], turns[1] + 1),
               "space": number(spirals, "space", f"{where} [spirals]", 0),
               "q_min_lg": number(spirals, "q_min_lg", f"{where} [spirals]", 0),
               "q_temperature": number(spirals, "q_temperature", f"{where} [spirals]")}

    search = table(data, "search", where)
    check_keys(search, ("q1_devices", "current", "c_ex", "r_b", "l_d", "coupling", "evaluations"),
               f"{where} [search]")
    devices = search.get("q1_devices")
    if (not isinstance(devices, list) or len(devices) != 2 or any(isinstance(count, bool) or not isinstance(count, int)
                                                                   for count in devices) or not 1 <= devices[0] <= devices[1]):
        raise SpecError(f"{where} [search]: q1_devices must be a list of the least and most devices")
    evaluations = search.get("evaluations")
    if isinstance(evaluations, bool) or not isinstance(evaluations, int) or evaluations < 1:
        raise SpecError(f"{where} [search]: evaluations must be a whole number of at least 1")
    search = {"q1_devices": range(devices[0], devices[1] + 1), "evaluations": evaluations,
              **{key: span(search, key, f"{where} [search]") for key in ("current", "c_ex", "r_b", "l_d", "coupling")}}
    if search["current"][1] > 1:
        raise SpecError(f"{where} [search]: current is a share of the ceiling and must stay at or under 1")

    return Spec(
        path=path, limits=limits, characterisation=characterisation, band=tuple(band), points=points,
        source=number(ports, "source", f"{where} [ports]", 0), load=number(ports, "load", f"{where} [ports]", 0),
        pad=number(ports, "pad", f"{where} [ports]", -1e-30),
        vce_q1=number(operating, "vce_q1", f"{where} [operating_point]", 0),
        b2_feed=number(operating, "b2_feed", f"{where} [operating_point]", 0),
        supply_limit=rows["icc"][1] * 1e-3,
        bias_current=number(current, "bias", f"{where} [current]", -1e-30),
        rows=built, corners=corner_specs, highest_current=highest, fixed=fixed, bias=bias, spirals=spirals,
        search=search, layout=layout, vce=vce, ends=ends, tone=tone, mismatch=mismatch, supply=supply)
