# npn13G2 characterisation

import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import tempfile
import time

import numpy as np

from howtune import ngspice

# valid range of the kit's model: emitter count, V_CE, and collector current per emitter
DEVICES = {"npn13G2": {"nx": (1, 10), "vce": (0.4, 2.0), "ic_per_emitter": 3e-3}}

# howtune corner: the kit's HBT library and the temperatures it is swept at
CORNERS = {
    "typ": ("hbt_typ", (27, -40, 85)),
    "fast": ("hbt_bcs", (27, -40, 85)),
    "slow": ("hbt_wcs", (27, -40, 85)),
}

NX = (1, 4, 8, 10)
VCE = (0.6, 0.8, 1.2)
IC_FIRST = 10e-6
IC_LAST = 3e-3
POINTS = 16
TNOM = 27.0
KELVIN = 273.15

# Gummel sweep that finds the base voltage of each current
VBE_START = 0.5
VBE_STOP = 1.2
VBE_STEP = 1e-3

# AC sweep; C_bc is read at 1 GHz, which is a grid point
AC_START = 1e7
AC_STOP = 1e12
AC_PER_DECADE = 10
READ_FREQUENCY = 1e9

# f_T is read where |h21| falls through this value, well inside its -20 dB/decade slope
H21_READ = 10.0

# tau_f and C_je are fitted over this range of collector current per emitter
FIT_FIRST = 30e-6
FIT_LAST = 1e-3

COLUMNS = ("corner", "temperature", "nx", "vce", "ic", "vbe", "ib", "beta", "gm", "ft",
           "cpi", "cje", "cbc", "tau_f", "rb", "re", "tj")
UNITS = {"corner": "", "temperature": "C", "nx": "", "vce": "V", "ic": "A", "vbe": "V", "ib": "A",
         "beta": "", "gm": "S", "ft": "Hz", "cpi": "F", "cje": "F", "cbc": "F", "tau_f": "s",
         "rb": "ohm", "re": "ohm", "tj": "C"}

# model card values read back from ngspice, after the corner's factors
CARD = ("cje", "pe", "me", "fc", "cbeo", "cjc", "pc", "mc", "cjep", "cbco", "tf", "nf",
        "re", "rbx", "rbi", "rcx", "rci", "xre", "xrb", "xrc")

# operating point of each bias, as ngspice reports it for the VBIC device
OPERATING = ("ic", "ib", "vbe", "gm", "cbc", "cbep")


class CharError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Sweep:
    device: str
    corner: str
    temperature: float
    nx: int
    vce: float
    currents: tuple

    @property
    def name(self):
        return f"{self.device}_{self.corner}_{self.temperature:g}C_nx{self.nx}_vce{self.vce:g}"


# Inputs

def current_grid(points=POINTS):
    """Collector currents per emitter, on a log grid of a fixed count."""
    if not isinstance(points, int) or isinstance(points, bool) or points < 2:
        raise CharError(f"the current grid needs a whole number of at least 2 points, not {points!r}")
    return tuple(float(value) for value in np.geomspace(IC_FIRST, IC_LAST, points))


def parse_corners(text):
    """Corner names from a comma-separated list, refusing blanks, repeats and unknown names."""
    if not isinstance(text, str) or not text.strip():
        raise CharError("--corners is empty; give a comma-separated list of " + ", ".join(CORNERS))
    names = [name.strip() for name in text.split(",")]
    for name in names:
        if not name:
            raise CharError(f"--corners {text!r} has an empty entry")
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise CharError(f"--corners {text!r} is garbled at {name!r}")
        if name not in CORNERS:
            raise CharError(f"unknown corner {name!r}; known corners: " + ", ".join(CORNERS))
    if len(set(names)) != len(names):
        raise CharError(f"--corners {text!r} names a corner twice")
    return names


def parse_list(text, kind, option):
    """Numbers from a comma-separated option value."""
    values = []
    for item in str(text).split(","):
        try:
            values.append(kind(item.strip()))
        except ValueError:
            raise CharError(f"{option} {text!r} is garbled at {item.strip()!r}") from None
    return values


def check_device(device):
    if device not in DEVICES:
        raise CharError(f"unknown device {device!r}; known devices: " + ", ".join(DEVICES))
    return DEVICES[device]


def plan(device, corners, nx=NX, vce=VCE, points=POINTS):
    """Every sweep of a characterisation run, checked against the model's valid range."""
    limits = check_device(device)
    low, high = limits["nx"]
    for count in nx:
        if not isinstance(count, int) or isinstance(count, bool) or not low <= count <= high:
            raise CharError(f"Nx={count!r} is outside {low} to {high} for {device}")
    low, high = limits["vce"]
    for value in vce:
        if not low <= value <= high:
            raise CharError(f"V_CE={value!r} V is outside the model's {low} to {high} V for {device}")
    currents = current_grid(points)
    if currents[-1] > limits["ic_per_emitter"] * (1 + 1e-9):
        raise CharError(f"the current grid passes the model's {limits['ic_per_emitter']:g} A per emitter")
    sweeps = []
    for corner in corners:
        if corner not in CORNERS:
            raise CharError(f"unknown corner {corner!r}; known corners: " + ", ".join(CORNERS))
        for temperature in CORNERS[corner][1]:
            for count in nx:
                for value in vce:
                    sweeps.append(Sweep(device, corner, float(temperature), count, float(value),
                                        tuple(current * count for current in currents)))
    return sweeps


# Decks

def deck_header(sweep, models, title):
    return (f"* {title}\n"
            f".lib \"{models / 'cornerHBT.lib'}\" {CORNERS[sweep.corner][0]}\n"
            f".temp {sweep.temperature:g}\n")


def gummel_deck(sweep, models):
    return deck_header(sweep, models, f"{sweep.device} Gummel sweep") + (
        f"vc c 0 dc {sweep.vce:g}\n"
        f"vb b 0 dc {VBE_START:g}\n"
        f"x1 c b 0 0 {sweep.device} Nx={sweep.nx}\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        f"dc vb {VBE_START:g} {VBE_STOP:g} {VBE_STEP:g}\n"
        "wrdata gummel.txt -i(vc)\n"
        ".endc\n"
        ".end\n")


def twoport_deck(sweep, models, voltages):
    """Base-driven and collector-driven copies of the device, biased alike, for Y at every bias."""
    instance = f"q.xa.q{sweep.device.lower()}"
    probes = " ".join(f"$&@{instance}[{name}]" for name in OPERATING)
    twin = f"$&@q.xb.q{sweep.device.lower()}[ic]"
    lines = [deck_header(sweep, models, f"{sweep.device} two-port at each bias").rstrip("\n"),
             f"vca ca 0 dc {sweep.vce:g} ac 0",
             f"vba ba 0 dc {voltages[0]:.6f} ac 1",
             f"xa ca ba 0 0 {sweep.device} Nx={sweep.nx}",
             f"vcb cb 0 dc {sweep.vce:g} ac 1",
             f"vbb bb 0 dc {voltages[0]:.6f} ac 0",
             f"xb cb bb 0 0 {sweep.device} Nx={sweep.nx}",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set appendwrite",
             "op",
             f"showmod {instance} : " + " ".join(CARD)]
    for voltage in voltages:
        lines += [f"alter vba dc = {voltage:.6f}",
                  f"alter vbb dc = {voltage:.6f}",
                  "op",
                  f"echo \"howtune-op {voltage:.6f} {probes} $&v(xa.t) {twin}\"",
                  f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
                  "wrdata twoport.txt vba#branch vca#branch vbb#branch vcb#branch"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Reading ngspice's output

def base_voltages(sweep, table):
    """Base voltages of the sweep's currents, interpolated in log current on the Gummel sweep."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise CharError(f"{sweep.name}: the Gummel sweep has no two columns of data")
    vbe, ic = table[:, 0], table[:, 1]
    # only the part up to the grid's top must rise; at low V_CE the current can sag beyond it
    above = np.nonzero(ic[1:] >= max(sweep.currents))[0]
    if len(above):
        vbe, ic = vbe[:above[0] + 2], ic[:above[0] + 2]
    if not np.all(np.isfinite(table)) or not np.all(np.diff(ic) > 0) or ic[0] <= 0:
        raise CharError(f"{sweep.name}: the Gummel sweep is not a rising positive current")
    if ic[0] > min(sweep.currents) or ic[-1] < max(sweep.currents):
        raise CharError(f"{sweep.name}: the Gummel sweep covers {ic[0]:.3g} to {ic[-1]:.3g} A, "
                        f"short of {min(sweep.currents):.3g} to {max(sweep.currents):.3g} A")
    return [float(np.interp(math.log(current), np.log(ic), vbe)) for current in sweep.currents]


def read_card(output):
    """Model card values from the showmod block of ngspice's output."""
    card = {}
    for name in CARD:
        found = re.findall(rf"^\s+{name}\s+(\S+)\s*$", output, re.M)
        if len(found) != 1:
            raise CharError(f"model card value {name} is missing or repeated in ngspice's output")
        try:
            card[name] = float(found[0])
        except ValueError:
            raise CharError(f"model card value {name} is not a number: {found[0]!r}") from None
    return card


def read_operating_points(output, count):
    """Operating point lines, one per bias, in the order of the sweep."""
    points = []
    for line in output.splitlines():
        if not line.startswith("howtune-op"):
            continue
        fields = line.split()[1:]
        if len(fields) != len(OPERATING) + 3:
            raise CharError(f"operating point line is garbled: {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharError(f"operating point line is garbled: {line.strip()!r}") from None
        point = dict(zip(("vbe_terminal", *OPERATING, "rise", "twin_ic"), values))

        # the collector-driven copy must sit at the same bias, or its Y column is of another point
        if not math.isclose(point["ic"], point.pop("twin_ic"), rel_tol=1e-4):
            raise CharError(f"the two copies of the device settled at different biases: {line.strip()!r}")
        points.append(point)
    if len(points) != count:
        raise CharError(f"ngspice reported {len(points)} operating points, not {count}")
    return points


def read_twoport(table, count):
    """Frequencies and Y matrices (count x frequencies x 2 x 2) from the appended AC data."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 9 or len(table) % count:
        raise CharError("the two-port data is not 9 columns in whole sweeps")
    blocks = table.reshape(count, len(table) // count, 9)
    frequency = blocks[0, :, 0]
    if not np.all(blocks[:, :, 0] == frequency) or not np.all(np.isfinite(blocks)):
        raise CharError("the two-port sweeps do not share one frequency grid")

    # a source's branch current flows into the device terminal with the opposite sign
    current = -(blocks[:, :, 1::2] + 1j * blocks[:, :, 2::2])
    y = np.empty((count, len(frequency), 2, 2), dtype=complex)
    y[:, :, 0, 0], y[:, :, 1, 0], y[:, :, 0, 1], y[:, :, 1, 1] = (current[:, :, k] for k in range(4))
    return frequency, y


# Extraction

def transit_frequency(frequency, h21, level=H21_READ):
    """f_T as level times the frequency where |h21| falls through level, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(h21))
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0) or not np.all(np.isfinite(magnitude)):
        raise CharError("h21 needs a rising frequency grid and finite values")
    below = np.nonzero(magnitude < level)[0]
    if not len(below) or below[0] == 0:
        raise CharError(f"|h21| does not fall through {level:g} inside "
                        f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    k = below[0]
    log_f = np.interp(math.log(level), [math.log(magnitude[k]), math.log(magnitude[k - 1])],
                      [math.log(frequency[k]), math.log(frequency[k - 1])])
    return level * math.exp(log_f)


def at_temperature(value, exponent, tj):
    return value * ((tj + KELVIN) / (TNOM + KELVIN)) ** exponent


def collector_delay(card, point, tj):
    """Delay of the base-collector capacitances charged through the resistances each one sees.

    C_jc sits at the internal collector, behind r_cx and r_ci, the parasitic C_jep behind r_cx,
    and the overlap C_bco at the terminals. Each also sees r_e through the emitter current.
    """
    r_e = at_temperature(card["re"], card["xre"], tj)
    r_cx = at_temperature(card["rcx"], card["xrc"], tj)
    r_ci = at_temperature(card["rci"], card["xrc"], tj)
    return point["cbc"] * (r_e + r_cx + r_ci) + point["cbep"] * (r_e + r_cx) + card["cbco"] * r_e


def fit_transit_time(gm, delay, cbc, per_emitter):
    """tau_f and C_je from delay = tau_f + (C_je + C_bc) / g_m over the fit range of current."""
    gm, delay, cbc, per_emitter = (np.asarray(values, dtype=float) for values in (gm, delay, cbc, per_emitter))
    inside = (per_emitter >= FIT_FIRST * (1 - 1e-6)) & (per_emitter <= FIT_LAST * (1 + 1e-6))
    if inside.sum() < 3:
        raise CharError(f"only {inside.sum()} bias points lie in the fit range of "
                        f"{FIT_FIRST:g} to {FIT_LAST:g} A per emitter")
    design = np.column_stack([np.ones(inside.sum()), 1 / gm[inside]])
    (tau_f, slope), *_ = np.linalg.lstsq(design, delay[inside], rcond=None)
    cje = slope - float(np.mean(cbc[inside]))
    if not tau_f > 0 or not cje > 0:
        raise CharError(f"the transit-time fit is not physical: tau_f {tau_f:.3g} s, C_je {cje:.3g} F")
    return float(tau_f), float(cje)


def extract(sweep, card, points, frequency, y):
    """Table rows of one sweep."""
    read = int(np.argmin(np.abs(frequency - READ_FREQUENCY)))
    if not math.isclose(frequency[read], READ_FREQUENCY, rel_tol=1e-6):
        raise CharError(f"the AC grid has no point at {READ_FREQUENCY:g} Hz")
    omega = 2 * math.pi * frequency[read]

    rows = []
    for point, matrix in zip(points, y):
        tj = sweep.temperature + point["rise"]
        ft = transit_frequency(frequency, matrix[:, 1, 0] / matrix[:, 0, 0])
        cbc = -matrix[read, 0, 1].imag / omega
        delay = 1 / (2 * math.pi * ft) - collector_delay(card, point, tj)
        rows.append({
            "corner": sweep.corner, "temperature": sweep.temperature, "nx": sweep.nx, "vce": sweep.vce,
            "ic": point["ic"], "vbe": point["vbe_terminal"], "ib": point["ib"],
            "beta": point["ic"] / point["ib"], "gm": point["gm"], "ft": ft, "cbc": cbc,
            "rb": at_temperature(card["rbx"] + card["rbi"], card["xrb"], tj),
            "re": at_temperature(card["re"], card["xre"], tj), "tj": tj, "delay": delay,
        })

    tau_f, cje = fit_transit_time([row["gm"] for row in rows], [row["delay"] for row in rows],
                                  [row["cbc"] for row in rows], [row["ic"] / sweep.nx for row in rows])
    for row in rows:
        row["cpi"] = row["gm"] * row.pop("delay") - row["cbc"]
        row["cje"] = row["cpi"] - row["gm"] * tau_f
        row["tau_f"] = tau_f
    return rows, {"tau_f": tau_f, "cje": cje}


def run_sweep(sweep, folder, kit=ngspice.KIT):
    """Simulate one sweep in its own folder and return its rows, its fit and the model card."""
    models = ngspice.kit_models(kit)
    folder = pathlib.Path(folder)
    ngspice.run(gummel_deck(sweep, models), folder, "gummel.sp")
    voltages = base_voltages(sweep, load_table(folder / "gummel.txt"))
    (folder / "twoport.txt").unlink(missing_ok=True)
    output = ngspice.run(twoport_deck(sweep, models, voltages), folder, "twoport.sp")
    card = read_card(output)
    points = read_operating_points(output, len(voltages))
    frequency, y = read_twoport(load_table(folder / "twoport.txt"), len(voltages))
    rows, fit = extract(sweep, card, points, frequency, y)
    return rows, fit, card


def load_table(path):
    if not pathlib.Path(path).is_file():
        raise CharError(f"ngspice wrote no {path}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharError(f"{path} is garbled: {error}") from None


# Running and writing

def characterise(sweeps, workdir, jobs=None, kit=ngspice.KIT, report=print):
    """Run every sweep, each ngspice run single-threaded in a folder of its own."""
    ngspice.kit_models(kit)
    ngspice.executable()
    if jobs is None:
        jobs = os.cpu_count() or 1
    if not isinstance(jobs, int) or isinstance(jobs, bool) or jobs < 1:
        raise CharError(f"--jobs must be a whole number of at least 1, not {jobs!r}")
    workdir = pathlib.Path(workdir)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_sweep, sweep, workdir / sweep.name, kit): sweep for sweep in sweeps}
        for future in concurrent.futures.as_completed(futures):
            sweep = futures[future]
            rows, fit, _ = future.result()
            results[sweep] = rows
            report(f"char: {sweep.name}: tau_f {fit['tau_f'] * 1e12:.4f} ps, C_je {fit['cje'] * 1e15:.2f} fF, "
                   f"f_T peak {max(row['ft'] for row in rows) / 1e9:.1f} GHz")
    return [row for sweep in sweeps for row in sorted(results[sweep], key=lambda row: row["ic"])]


def format_value(name, value):
    if name == "corner":
        return value
    if name == "nx":
        return str(value)
    if name in ("temperature", "vce"):
        return f"{value:g}"
    return f"{value:.6g}"


def write_table(rows, path, device, command, kit=ngspice.KIT):
    """Write the table through a temporary file, so that a failed run leaves nothing behind."""
    path = pathlib.Path(path)
    lines = [f"# {device} small-signal parameters from the kit's VBIC model ({kit}, cornerHBT.lib)",
             f"# Generated by howtune char (howtune/char.py) with: {command}",
             "# Do not edit; run the command again. Units: "
             + ", ".join(f"{name} {unit}" for name, unit in UNITS.items() if unit),
             ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(format_value(name, row[name]) for name in COLUMNS))
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".")
    with os.fdopen(handle, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    os.replace(temporary, path)
    return path


def read_table(path):
    """Rows of a characterisation table, with numbers as floats and nx as int."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharError(f"no characterisation table at {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise CharError(f"{path} does not start with the columns " + ",".join(COLUMNS))
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise CharError(f"{path}: row {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row = {}
        for name, field in zip(COLUMNS, fields):
            try:
                row[name] = field if name == "corner" else int(field) if name == "nx" else float(field)
            except ValueError:
                raise CharError(f"{path}: row {number} has a garbled {name}: {field!r}") from None
            if name not in ("corner", "nx") and not math.isfinite(row[name]):
                raise CharError(f"{path}: row {number} has a non-finite {name}")
        rows.append(row)
    if not rows:
        raise CharError(f"{path} has no rows")
    return rows


def peak_ft(rows):
    """Collector current of the highest f_T of each (corner, temperature, nx, vce) sweep."""
    peaks = {}
    for row in rows:
        key = (row["corner"], row["temperature"], row["nx"], row["vce"])
        if key not in peaks or row["ft"] > peaks[key]["ft"]:
            peaks[key] = row
    return {key: (row["ic"], row["ft"]) for key, row in peaks.items()}


def run(device, corners, out, nx=NX, vce=VCE, points=POINTS, jobs=None, kit=ngspice.KIT,
        command="howtune char", keep=None, report=print):
    """Characterise and write the table; nothing is written unless every sweep succeeds."""
    sweeps = plan(device, corners, nx, vce, points)
    started = time.monotonic()
    workdir = pathlib.Path(keep) if keep else pathlib.Path(tempfile.mkdtemp(prefix="howtune-char-"))
    try:
        rows = characterise(sweeps, workdir, jobs, kit, report)
    finally:
        if not keep:
            shutil.rmtree(workdir, ignore_errors=True)
    path = write_table(rows, out, device, command, kit)
    report(f"char: wrote {len(rows)} rows of {len(sweeps)} sweeps to {path} "
           f"in {time.monotonic() - started:.1f} s")
    return rows
