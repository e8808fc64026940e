# Mismatch contribution of the bias chain

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import os
import pathlib
import re
import sys
import time
import tomllib

from howtune import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "mismatch_study"
NETLIST = ROOT / "build" / "netlist" / "lna.spice"
BENCH = ROOT / "benches" / "dc.sp"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
INDUCTOR_MODEL = ROOT / "models" / "inductor.lib"
COMMAND = "python scripts/mismatch_study.py"

# kit devices that carry a mismatch switch, by the subcircuit an instance calls
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "npn13g2", "rppd", "rhigh",
               "rsil", "cap_cmim")

# kit matching data: npn13G2's area (one sigma, whatever Nx), and the MOS threshold coefficients in V um
HBT_AREA_SIGMA = 0.1
IDEALITY = 1.018
BOLTZMANN_OVER_CHARGE = 8.617333e-5
KELVIN = 273.15
VT_COEFFICIENTS = {"sg13_lv_nmos": 3.9e-3, "sg13_hv_nmos": 7e-3, "sg13_hv_pmos": 4.5e-3}

# offset step of the sensitivity runs
OFFSET_STEP = 1e-3

# groups whose shares must add up to the full run's variance within this fraction, and the factor within
# which each hand figure must meet its group's simulated sigma
SUM_TOLERANCE = 0.2
HAND_FACTOR = 1.5


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    title: str
    patterns: tuple


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    corner: str
    vdd: float
    temperature: float


# Matched groups of the bias chain, each as (subcircuit, instance name pattern) pairs
GROUPS = (
    Group("ptat_hbt", "PTAT cell: the QA against the Q8, eight Q8 to a QA",
          (("bias", r"XQA(_\d+)?"), ("bias", r"XQ8_\d+"))),
    Group("ptat_nmos", "PTAT cell: MDA against MDB", (("bias", r"XMD[AB](_\d+)?"),)),
    Group("ptat_pmos", "PTAT cell: MPA against MPB", (("bias", r"XMP[AB](_\d+)?"),)),
    Group("mpm", "MPM against the PTAT mirror", (("bias", r"XMPM(_\d+)?"),)),
    Group("m0_m1", "M0 against M1", (("bias", r"XM0(_\d+)?"), ("bias", r"XM1_\d+"))),
    Group("mp0_mp1", "MP0 against MP1", (("bias", r"XMP0(_\d+)?"), ("bias", r"XMP1_\d+"))),
    Group("replica", "replica QR against Q1", (("bias", r"XQR(_\d+)?"), ("cascode", r"XQ1_\d+"))),
    Group("resistors", "R_ptat, N R_b and R_b", (("bias", r"XRPTAT_\d+"), ("bias", r"XRN_\d+"),
                                                 ("cascode", r"XRB_\d+"))),
)
REST = "rest"
ALL = "all"

POINTS = {
    "tt": Point("tt", "tt", 2.5, 27.0),
    "fast_hot": Point("fast_hot", "fast_cold", 2.625, 85.0),
    "slow_hot": Point("slow_hot", "slow_hot", 2.375, 85.0),
}

# hand figures: the two sides of a group, each a (kit model kind, instance pattern); the first side takes
# a common offset source in its emitters or sources
HAND = {
    "ptat_hbt": ("bias", (("npn13g2", r"XQA(_\d+)?"), ("npn13g2", r"XQ8_\d+"))),
    "replica": ("bias", (("npn13g2", r"XQR(_\d+)?"), ("npn13g2", r"XQ1_\d+"))),
    "m0_m1": ("bias", (("mos", r"XM0(_\d+)?"), ("mos", r"XM1_\d+"))),
    "mp0_mp1": ("bias", (("mos", r"XMP0(_\d+)?"), ("mos", r"XMP1_\d+"))),
}


# Netlist

def subcircuits(text):
    """Name of the subcircuit that holds each line, or None outside one."""
    owner = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            owner.append(current)
            continue
        owner.append(current)
        if words and words[0].lower() == ".ends":
            current = None
    return owner


def model_of(words):
    """Subcircuit called by an X line: the last word before the first parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def kit_instances(text):
    """(subcircuit, instance, model, line index) of every kit device that has a mismatch switch."""
    found = []
    for index, (line, owner) in enumerate(zip(text.splitlines(), subcircuits(text))):
        words = line.split()
        if not words or words[0][0] not in "Xx" or owner is None:
            continue
        model = model_of(words)
        if model in KIT_DEVICES:
            if any(word.lower().startswith("mm_ok=") for word in words):
                raise StudyError(f"{words[0]} in {owner} already sets mm_ok")
            found.append((owner, words[0], model, index))
    if not found:
        raise StudyError("the netlist holds no kit device with a mismatch switch")
    return found


def members(text, group):
    """Line indices of the kit devices in a group, or an error for a pattern that matches none."""
    devices = kit_instances(text)
    chosen = set()
    for owner, pattern in group.patterns:
        matched = {index for subckt, name, _, index in devices
                   if subckt == owner and re.fullmatch(pattern, name, re.IGNORECASE)}
        if not matched:
            raise StudyError(f"group {group.name}: no device of {owner} matches {pattern}")
        chosen |= matched
    return chosen


def variant(text, keep):
    """The netlist with the kit's mismatch switched off on every device outside keep (line indices)."""
    lines = text.splitlines()
    for _, _, _, index in kit_instances(text):
        if index not in keep:
            lines[index] += " mm_ok=0"
    return "\n".join(lines) + "\n"


def keep_sets(text):
    """Line indices that keep their mismatch, for each group, the rest and the full run."""
    every = {index for _, _, _, index in kit_instances(text)}
    sets = {group.name: members(text, group) for group in GROUPS}
    taken = set().union(*sets.values())
    sets[REST] = every - taken
    sets[ALL] = every
    return sets


def with_offset(text, subckt, pattern):
    """The netlist with one source VOFF in series with the third node (emitter or source) of every device
    of subckt that matches pattern, which must share that node."""
    lines = text.splitlines()
    owners = subcircuits(text)
    chosen = [index for index, line in enumerate(lines)
              if owners[index] == subckt and line.split() and re.fullmatch(pattern, line.split()[0], re.IGNORECASE)]
    if not chosen:
        raise StudyError(f"no device of {subckt} matches {pattern}")
    nodes = {lines[index].split()[3] for index in chosen}
    if len(nodes) != 1:
        raise StudyError(f"the devices matching {pattern} do not share their third node ({', '.join(sorted(nodes))})")
    for index in chosen:
        words = lines[index].split()
        words[3] = "OFFSET_NODE"
        lines[index] = " ".join(words)
    lines.insert(chosen[-1] + 1, f"VOFF OFFSET_NODE {nodes.pop()} 0")
    return "\n".join(lines) + "\n"


# Decks

def corners(path=LIMITS):
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
        return {corner["name"]: corner for corner in data["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"no corners in {path}: {type(error).__name__} {error}") from None


def header(point, seed, netlist_name, limits=LIMITS):
    """Libraries, seed and conditions, as signoff writes them for a mismatch sample."""
    table = corners(limits)
    if point.corner not in table:
        raise StudyError(f"no corner {point.corner} in {limits}")
    corner = table[point.corner]
    process = corner["process"]
    passive = {"tt": "typ"}.get(process, process)
    kinds = {kind: corner.get(kind, passive) for kind in ("hbt", "res", "cap")}
    models = ngspice.kit_models()
    return "\n".join([
        f"* {point.name}: {process}, {point.vdd:g} V, {point.temperature:g} C, seed {seed}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}_mismatch",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}_mismatch",
        f".lib {models / 'cornerRES.lib'} res_{kinds['res']}_mismatch",
        f".lib {models / 'cornerCAP.lib'} cap_{kinds['cap']}_mismatch",
        f".lib {models / 'cornerHBT.lib'} hbt_{kinds['hbt']}_mismatch",
        f".lib {models / 'cornerDIO.lib'} dio_{process}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".option seed={seed} rshunt=1e12",
        f".temp {point.temperature:g}",
        f".param vdd={point.vdd:g}",
        f'.include "{INDUCTOR_MODEL}"',
        f'.include "{netlist_name}"',
    ])


def bench_body(path=BENCH):
    """The dc bench's instances and sources, before its control block."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip().lower() == ".control":
            return "\n".join(lines)
        lines.append(line)
    raise StudyError(f"{path} has no .control block")


def control(analysis, prints):
    osdi = ngspice.kit_models().parent / "osdi"
    return "\n".join([
        ".control",
        *(f"pre_osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")),
        analysis,
        *prints,
        ".endc",
        ".end",
        "",
    ])


def figures(text):
    """Supply current, and I_0 as the sum of the QA devices' collector currents."""
    qa = [line.split()[0].lower() for line, owner in zip(text.splitlines(), subcircuits(text))
          if owner == "bias" and line.split() and re.fullmatch(r"XQA(_\d+)?", line.split()[0], re.IGNORECASE)]
    if not qa:
        raise StudyError("subckt bias holds no QA")
    return {"icc_ma": "-i(vvcc) * 1e3",
            "i0_ua": "(" + " + ".join(f"@q.xdut.xbias.{name}.qnpn13g2[ic]" for name in qa) + ") * 1e6"}


def read_numbers(output, name, count, where):
    """Every value printed as NAME = x (or NAME[i] = x in a vector print), in order."""
    values = []
    for line in output.splitlines():
        match = re.fullmatch(rf"\s*{name}(\[\d+\])?\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise StudyError(f"{name} = {match.group(2)} in {where} is not a number") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise StudyError(f"{where} printed {len(values)} finite values of {name}, not {count}")
    return values


def sample(job):
    """Supply current and I_0 of one sample of one group."""
    point, group, seed, text, folder = job
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lna.spice").write_text(text)
    expressions = figures(text)
    prints = [f"let {name} = {expression}" for name, expression in expressions.items()]
    prints += [f"print {name}" for name in expressions]
    deck = "\n".join([header(point, seed, "lna.spice"), bench_body(), control("op", prints)])
    output = ngspice.run(deck, folder, "dc.sp")
    where = folder / "ngspice.out"
    return {name: read_numbers(output, name, 1, where)[0] for name in expressions}


def sensitivity(point, text, group, folder):
    """dI_CC/dV of an offset source in the group's device, from a dc sweep of +-1 mV without mismatch."""
    subckt, sides = HAND[group]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = with_offset(variant(text, set()), subckt, sides[0][1])
    (folder / "lna.spice").write_text(netlist)
    source = f"v.xdut.x{subckt}.voff"
    prints = ["let icc_ma = -i(vvcc) * 1e3"]
    prints += [f"let icc_{index} = icc_ma[{index}]" for index in range(3)]
    prints += [f"print icc_{index}" for index in range(3)]
    deck = "\n".join([header(point, 1, "lna.spice"), bench_body(),
                      control(f"dc {source} {-OFFSET_STEP:g} {OFFSET_STEP:g} {OFFSET_STEP:g}", prints)])
    output = ngspice.run(deck, folder, "sweep.sp")
    low, middle, high = (read_numbers(output, f"icc_{index}", 1, folder / "ngspice.out")[0] for index in range(3))
    return (high - low) / (2 * OFFSET_STEP), middle


def device_sides(text, group):
    """For each side of a group's hand figure: its kind, instance count and (model, w, l in um) of a MOS."""
    _, sides = HAND[group]
    found = []
    for kind, pattern in sides:
        count, area = 0, None
        for line, owner in zip(text.splitlines(), subcircuits(text)):
            words = line.split()
            if not words or owner is None or not re.fullmatch(pattern, words[0], re.IGNORECASE):
                continue
            count += 1
            if kind == "mos":
                parameters = dict(word.split("=", 1) for word in words if "=" in word)
                area = (model_of(words), number(parameters["w"]), number(parameters["l"]))
        if count == 0:
            raise StudyError(f"group {group}: no device matches {pattern}")
        found.append((kind, count, area))
    return found


def number(text):
    scale = {"u": 1.0, "n": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def offset_sigma(sides, temperature):
    """Sigma of the group's offset in V, from the kit's matching data, the sides' devices averaged."""
    variance = 0.0
    for kind, count, area in sides:
        if kind == "npn13g2":
            one = IDEALITY * BOLTZMANN_OVER_CHARGE * (temperature + KELVIN) * HBT_AREA_SIGMA
        else:
            model, width, length = area
            if model not in VT_COEFFICIENTS:
                raise StudyError(f"no threshold coefficient for {model}")
            one = VT_COEFFICIENTS[model] / math.sqrt(width * length)
        variance += one ** 2 / count
    return math.sqrt(variance)


# Statistics

def spread(values):
    count = len(values)
    if count < 2:
        raise StudyError(f"{count} samples give no spread")
    mean = sum(values) / count
    return mean, sum((value - mean) ** 2 for value in values) / (count - 1)


def shares(results):
    """Each group's variance of icc, and its share of the full run's."""
    full = spread([row["icc_ma"] for row in results[ALL]])[1]
    if full <= 0:
        raise StudyError("the full run shows no spread of icc")
    table = {}
    for name, rows in results.items():
        mean, variance = spread([row["icc_ma"] for row in rows])
        table[name] = {"mean": mean, "sigma": math.sqrt(variance), "variance": variance,
                       "share": variance / full}
    return table


def check_sum(table):
    """Sum of the groups' and the rest's shares, which must be within SUM_TOLERANCE of one."""
    total = sum(entry["share"] for name, entry in table.items() if name != ALL)
    if abs(total - 1) > SUM_TOLERANCE:
        raise StudyError(f"the groups' variances add up to {total:.3f} of the full run's, "
                         f"outside 1 +- {SUM_TOLERANCE:g}")
    return total


def check_hand(table):
    """Each hand figure within HAND_FACTOR of its group's simulated sigma, either way."""
    checked = [name for name, entry in table.items() if "hand_sigma" in entry]
    if not checked:
        raise StudyError("no group has a hand figure")
    for name in checked:
        ratio = table[name]["hand_sigma"] / table[name]["sigma"]
        if not 1 / HAND_FACTOR <= ratio <= HAND_FACTOR:
            raise StudyError(f"the hand figure of {name} is {ratio:.3f} times the simulated sigma, outside a "
                             f"factor of {HAND_FACTOR:g}")
    return checked


# The sizing's predicted sigma against a run of many samples

PREDICTION_TOLERANCE = 0.2


def sample_spread(path, row, where):
    """Count, mean and relative sigma of a row's mismatch samples at one point, from a values.csv of
    signoff (row, where, value, unit, netlist), where each sample's place reads 'WHERE sample N'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"no values file at {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path} has no row, where and value columns")
        values = []
        for line in reader:
            if line["row"] != row:
                continue
            if not re.fullmatch(rf"{re.escape(where)} sample \d+", line["where"] or ""):
                raise StudyError(f"{path}: row {row} at '{line['where']}' is not a sample at {where}")
            try:
                values.append(float(line["value"]))
            except (TypeError, ValueError):
                raise StudyError(f"{path}: row {row} at {line['where']} has no number: {line['value']!r}") from None
    mean, variance = spread(values)
    if mean <= 0:
        raise StudyError(f"{path}: row {row} has a mean of {mean:g}")
    return len(values), mean, math.sqrt(variance) / mean


def check_prediction(predicted, measured):
    """The predicted relative sigma within PREDICTION_TOLERANCE of the measured one, either way."""
    if measured <= 0:
        raise StudyError(f"a measured sigma of {measured:g} cannot be compared")
    error = predicted / measured - 1
    if abs(error) > PREDICTION_TOLERANCE:
        raise StudyError(f"the predicted sigma {predicted * 100:.2f}% is {error * 100:+.1f}% from the measured "
                         f"{measured * 100:.2f}%, outside {PREDICTION_TOLERANCE * 100:g}%")
    return error


# Study

def run(point, samples, jobs, netlist=NETLIST, full_only=False, out=OUT):
    netlist = pathlib.Path(netlist)
    out = pathlib.Path(out)
    if not netlist.is_file():
        raise StudyError(f"no netlist at {netlist}; run make netlist")
    text = netlist.read_text()
    sets = keep_sets(text)
    if full_only:
        sets = {ALL: sets[ALL]}
    work = []
    for name, keep in sets.items():
        changed = variant(text, keep)
        for seed in range(1, samples + 1):
            work.append((point, name, seed, changed, out / point.name / name / f"sample_{seed:03d}"))

    # Run every sample of every group on a pool, one ngspice thread each
    print(f"mismatch_study: {len(work)} runs at {point.name} ({len(sets)} groups x {samples} samples) "
          f"on {jobs} workers", flush=True)
    start = time.perf_counter()
    results = {name: [None] * samples for name in sets}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        for (_, name, seed, _, _), values in zip(work, pool.map(sample, work, chunksize=4)):
            results[name][seed - 1] = values
    print(f"mismatch_study: runs done in {time.perf_counter() - start:.0f} s", flush=True)
    table = shares(results)
    if full_only:
        return table, results

    # Hand figures of the two largest groups
    ranked = sorted((name for name in table if name not in (ALL, REST)), key=lambda name: -table[name]["variance"])
    for name in ranked[:2]:
        if name not in HAND:
            raise StudyError(f"group {name} is among the two largest and has no hand figure")
        slope, _ = sensitivity(point, text, name, out / point.name / f"sensitivity_{name}")
        sigma = offset_sigma(device_sides(text, name), point.temperature)
        table[name]["slope"] = slope
        table[name]["offset_sigma"] = sigma
        table[name]["hand_sigma"] = abs(slope) * sigma
    return table, results


def report(point, samples, table):
    lines = [f"Mismatch contribution at {point.name} ({point.corner}, {point.vdd:g} V, {point.temperature:g} C), "
             f"{samples} samples with seeds 1 to {samples}, from {COMMAND} --point {point.name} "
             f"--samples {samples}", ""]
    lines.append(f"{'group':12} {'sigma mA':>9} {'share':>7} {'hand mA':>9} {'hand/sim':>9}  title")
    titles = {group.name: group.title for group in GROUPS}
    titles[REST] = "every other device"
    titles[ALL] = "every device (the full run)"
    for name, entry in sorted(table.items(), key=lambda item: -item[1]["variance"]):
        hand = entry.get("hand_sigma")
        ratio = f"{hand / entry['sigma']:9.3f}" if hand else f"{'':9}"
        hand_text = f"{hand:9.4f}" if hand else f"{'':9}"
        lines.append(f"{name:12} {entry['sigma']:9.4f} {entry['share'] * 100:6.1f}% {hand_text} {ratio}  "
                     f"{titles[name]}")
    total = sum(entry["share"] for name, entry in table.items() if name != ALL)
    lines.append("")
    lines.append(f"sum of the groups' and the rest's shares: {total * 100:.1f}% of the full run's variance; "
                 f"mean icc {table[ALL]['mean']:.4f} mA")
    for name, entry in table.items():
        if "slope" in entry:
            lines.append(f"hand {name}: dI_CC/dV {entry['slope'] * 1e-3:.4f} mA/mV, offset sigma "
                         f"{entry['offset_sigma'] * 1e3:.3f} mV, sigma {entry['hand_sigma']:.4f} mA")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Share of each matched group of the bias chain in the "
                                                 "variance of the supply current over mismatch")
    parser.add_argument("--point", choices=sorted(POINTS), default="tt")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--full", action="store_true", help="the full run only, without the groups")
    parser.add_argument("--out", default=str(OUT), help=f"folder of the runs (default {OUT.relative_to(ROOT)})")
    arguments = parser.parse_args(argv)
    point = POINTS[arguments.point]
    try:
        table, _ = run(point, arguments.samples, arguments.jobs, arguments.netlist, arguments.full, arguments.out)
        text = report(point, arguments.samples, table)
        print(text)
        (pathlib.Path(arguments.out) / f"{point.name}.txt").write_text(text + "\n")
        if arguments.full:
            return 0
        checked = check_hand(table)
        print(f"mismatch_study: hand figures of {' and '.join(checked)} within a factor of {HAND_FACTOR:g}")
        total = check_sum(table)
    except (StudyError, ngspice.SimulationError) as error:
        print(f"mismatch_study: {error}", file=sys.stderr)
        return 1
    print(f"mismatch_study: shares add up to {total * 100:.1f}%, within {SUM_TOLERANCE * 100:.0f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
