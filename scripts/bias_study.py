# Bias reference study

import argparse
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from howtune import bias, ngspice, probes, schematic
from howtune.cascode import CascodeError, Rppd

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "bias_study"
INDUCTOR_MODEL = ROOT / "models" / "inductor.lib"
COMMAND = "python scripts/bias_study.py"

# testbench nodes of the lna ports, and the load on RFIN and RFOUT
PORT_LOAD = (50.0, 150e-15)

# kit models and limits of the stress check
HBT_VCE_LIMIT = 1.5
LV_LIMIT = 1.32

# plain reference: rppd width, search bracket around the hand value, steps and match
REFERENCE_WIDTH = bias.R_PTAT_WIDTH
BRACKET = 2.0
SEARCH_STEPS = 10
MATCH = 0.005

# beta helper follower
HELPER = "XMHELPER"
HELPER_NODE = "CR"
HELPER_WIDTH = "10u"
HELPER_LENGTH = "0.45u"


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    mos: str
    passive: str
    vcc: float
    temperature: float

    def describe(self):
        return f"{self.mos}/{self.passive}, {self.vcc:g} V, {self.temperature:g} C"


POINTS = (
    Point("tt", "tt", "typ", 2.5, 27.0),
    Point("slow_hot", "ss", "wcs", 2.375, 85.0),
    Point("fast_cold", "ff", "bcs", 2.625, -40.0),
    Point("slow_cold", "ss", "wcs", 2.375, -40.0),
    Point("slow_hot_high", "ss", "wcs", 2.625, 85.0),
    Point("fast_hot_high", "ff", "bcs", 2.625, 85.0),
    Point("fast_hot_low", "ff", "bcs", 2.375, 85.0),
)

VARIANTS = ("ptat", "plain", "helper")


class StudyError(RuntimeError):
    pass


# Netlist

def replace_bias(text, edit):
    """The netlist with the body of subckt bias passed through edit."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt bias "))
        end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise StudyError("the lna netlist holds no subckt bias") from None
    return "\n".join(lines[:start + 1] + edit(lines[start + 1:end]) + lines[end:]) + "\n"


def instance_name(line):
    words = line.split()
    return words[0].upper() if words else ""


def plain_variant(text, reference):
    """M0 fed by R_ref from VSW through a sense source, and MPM taken out."""
    def edit(body):
        if not any(instance_name(line) == "XMPM" for line in body):
            raise StudyError("subckt bias holds no XMPM to take out")
        kept = [line for line in body if instance_name(line) != "XMPM"]
        nets = ["VSW"] + [f"RREF_{index}" for index in range(1, reference.segments)] + ["GREF"]
        for index in range(reference.segments):
            kept.append(f"XRREF_{index + 1} {nets[index]} {nets[index + 1]} GND rppd "
                        f"w={bias.number_text(reference.width)} l={bias.number_text(reference.length)} m=1 b=0")
        kept.append("VREF GREF G0 0")
        return kept
    return replace_bias(text, edit)


def helper_variant(text):
    """MP1 and QR's collector moved to their own node, which drives an HV NMOS follower onto VB1."""
    moved = []

    def edit(body):
        changed = []
        for line in body:
            words = line.split()
            name = instance_name(line)
            if name.startswith("XMP1_") or name.startswith("XQR_"):
                if words[1].upper() != "VB1":
                    raise StudyError(f"{name} does not have its first node on VB1: {line}")
                words[1] = HELPER_NODE
                moved.append(name)
                line = " ".join(words)
            changed.append(line)
        changed.append(f"{HELPER} VSW {HELPER_NODE} VB1 GND sg13_hv_nmos "
                       f"w={HELPER_WIDTH} l={HELPER_LENGTH} ng=1 m=1")
        return changed

    result = replace_bias(text, edit)
    if not any(name.startswith("XQR_") for name in moved) or not any(name.startswith("XMP1_") for name in moved):
        raise StudyError("subckt bias lacks the XQR or the XMP1 devices that the helper rewires")
    return result


# Decks

def expressions_of(found, variant):
    """ngspice expressions to print, by name, and the device behind each HBT and LV stress probe."""
    expressions = {}
    q1 = [device.path for device in found if device.kind == "hbt" and device.path.startswith(probes.CORE)]
    if not q1:
        raise StudyError("the netlist holds no Q1 devices under xcascode")
    expressions["ic1"] = " + ".join(f"@q.xdut.{path}.qnpn13g2[ic]" for path in q1)
    expressions["gm1"] = " + ".join(f"@q.xdut.{path}.qnpn13g2[gm]" for path in q1)
    expressions["icc"] = "-i(vvcc)"
    if variant == "plain":
        expressions["i0"] = "i(v.xdut.xbias.vref)"
    else:
        expressions["i0"] = " + ".join(f"@q.xdut.xbias.xqa_{index}.qnpn13g2[ic]"
                                       for index in range(1, bias.PTAT_DEVICES + 1))
    expressions["vsw"] = "v(xdut.vsw)"
    expressions["vb1"] = "v(xdut.vb1)"
    expressions["g0"] = "v(xdut.xbias.g0)"
    if variant == "helper":
        node = f"xdut.xbias.{HELPER_NODE.lower()}"
        expressions["qr_vce"] = probes.voltage(node)
        expressions["helper_vgs"] = probes.difference(node, "xdut.vb1")
        expressions["helper_vds"] = probes.difference("xdut.vsw", "xdut.vb1")
        expressions["helper_vsb"] = probes.voltage("xdut.vb1")
        for key, part in (("qr_ic", "ic"), ("qr_ib", "ib")):
            expressions[key] = " + ".join(f"@q.xdut.xbias.xqr_{index}.qnpn13g2[{part}]"
                                          for index in range(1, bias.REPLICA_DEVICES + 1))

    # V_CE of every HBT, and every terminal pair of every LV device
    hbts = {}
    lvs = {}
    for index, device in enumerate(found):
        for number, expression in enumerate(probes.expressions(device)):
            key = f"{device.kind}_{index}_{number}"
            expressions[key] = expression
            (hbts if device.kind == "hbt" else lvs)[key] = device.path
    if not hbts or not lvs:
        raise StudyError("the netlist holds no HBT or no LV device to check")
    return expressions, hbts, lvs


def deck(point, expressions):
    models = ngspice.kit_models()
    osdi = models.parent / "osdi"
    resistance, capacitance = PORT_LOAD
    lines = [
        f"* lna bias operating point at {point.name}: {point.describe()}",
        f'.lib "{models / "cornerMOSlv.lib"}" mos_{point.mos}',
        f'.lib "{models / "cornerMOShv.lib"}" mos_{point.mos}',
        f'.lib "{models / "cornerHBT.lib"}" hbt_{point.passive}',
        f'.lib "{models / "cornerRES.lib"}" res_{point.passive}',
        f'.lib "{models / "cornerCAP.lib"}" cap_{point.passive}',
        f'.include "{INDUCTOR_MODEL}"',
        '.include "lna.spice"',
        f".temp {point.temperature:g}",
        "XDUT in out vcc 0 en lna",
        f"VVCC vcc 0 {point.vcc:g}",
        f"VEN en 0 {point.vcc:g}",
        f"RS in 0 {resistance:g}",
        f"RL out 0 {resistance:g}",
        f"CPIN in 0 {capacitance:g}",
        f"CPOUT out 0 {capacitance:g}",
        ".control",
        f"pre_osdi {osdi / 'psp103.osdi'}",
        f"pre_osdi {osdi / 'psp103_nqs.osdi'}",
        f"pre_osdi {osdi / 'r3_cmc.osdi'}",
        "op",
    ]
    for name, expression in expressions.items():
        lines.append(f"let {name} = {expression}")
    for name in expressions:
        lines.append(f"print {name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_values(output, names, folder):
    """Each printed value, once and finite, or an error naming the first that is not."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise StudyError(f"{name} printed {len(texts)} times in {folder / 'ngspice.out'}")
        try:
            value = float(texts[0])
        except ValueError:
            raise StudyError(f"{name} = {texts[0]} in {folder / 'ngspice.out'} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{name} = {texts[0]} in {folder / 'ngspice.out'}")
        values[name] = value
    return values


def simulate(netlist_text, point, variant, folder):
    """Operating point of one variant at one point, with its worst HBT and LV stress."""
    # Read the devices from the run's own copy of the netlist
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lna.spice").write_text(netlist_text)
    try:
        found = probes.devices(folder / "lna.spice")
    except probes.ProbeError as error:
        raise StudyError(str(error)) from None
    expressions, hbts, lvs = expressions_of(found, variant)
    output = ngspice.run(deck(point, expressions), folder, "op.sp")
    values = read_values(output, list(expressions), folder)

    # Reduce the stress probes to the worst device of each kind
    hbt = max(hbts, key=lambda key: values[key])
    values["hbt_vce"] = values[hbt]
    values["hbt_device"] = hbts[hbt]
    lv = max(lvs, key=lambda key: values[key])
    values["lv_max"] = values[lv]
    values["lv_device"] = lvs[lv]
    if values["ic1"] <= 0 or values["i0"] <= 0 or values["icc"] <= 0:
        raise StudyError(f"{variant} at {point.name} reads no current (I_C1 {values['ic1']:.4g} A, "
                         f"I_0 {values['i0']:.4g} A, I_CC {values['icc']:.4g} A) in {folder / 'ngspice.out'}")
    return values


def progress(variant, point, values, seconds):
    print(f"bias_study: {variant} {point.name} ({point.describe()}): I_C1 {values['ic1'] * 1e3:.3f} mA, "
          f"I_CC {values['icc'] * 1e3:.3f} mA, I_0 {values['i0'] * 1e6:.2f} uA, "
          f"V_CE max {values['hbt_vce']:.3f} V in {seconds:.2f} s", flush=True)


def run_point(text, point, variant, folder):
    start = time.perf_counter()
    values = simulate(text, point, variant, folder)
    progress(variant, point, values, time.perf_counter() - start)
    return values


# Plain reference search

def search_reference(text, ptat_tt):
    """R_ref whose I_C1 at tt matches the PTAT cell's, by bisection in log R over a fixed count of steps."""
    tt = POINTS[0]
    target = ptat_tt["ic1"]
    hand = (ptat_tt["vsw"] - ptat_tt["g0"]) / ptat_tt["i0"]
    folder = OUT / "plain_search"

    def evaluate(label, value):
        reference = Rppd.realise(value, REFERENCE_WIDTH)
        start = time.perf_counter()
        values = simulate(plain_variant(text, reference), tt, "plain", folder / label)
        error = values["ic1"] / target - 1
        print(f"bias_study: plain search {label}: R_ref {reference.resistance() / 1e3:.3f} kohm "
              f"({reference.segments} x {reference.length * 1e6:.2f} um), I_C1 {values['ic1'] * 1e3:.4f} mA, "
              f"{error * 100:+.3f}% against ptat in {time.perf_counter() - start:.2f} s", flush=True)
        return reference, error

    # Check that the bracket holds the target
    print(f"bias_study: plain search for I_C1 {target * 1e3:.4f} mA at tt, hand value "
          f"{hand / 1e3:.3f} kohm, bracket x{1 / BRACKET:g} to x{BRACKET:g}, {SEARCH_STEPS} steps", flush=True)
    low, high = hand / BRACKET, hand * BRACKET
    low_error = evaluate("low", low)[1]
    high_error = evaluate("high", high)[1]
    if not low_error > 0 > high_error:
        raise StudyError(f"R_ref from {low / 1e3:.3f} to {high / 1e3:.3f} kohm does not bracket the PTAT I_C1 "
                         f"({low_error * 100:+.2f}% and {high_error * 100:+.2f}%)")

    # Bisect, keeping the closest
    best = None
    for step in range(1, SEARCH_STEPS + 1):
        middle = math.sqrt(low * high)
        reference, error = evaluate(f"step_{step:02d}", middle)
        if best is None or abs(error) < abs(best[1]):
            best = (reference, error)
        if error > 0:
            low = middle
        else:
            high = middle
    if abs(best[1]) > MATCH:
        raise StudyError(f"R_ref search ended {best[1] * 100:+.3f}% from the PTAT I_C1 at tt, "
                         f"outside {MATCH * 100:g}%")
    return best[0]


# Report

def simple_table(title, header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(cells):
        return "   " + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([f".. table:: {title}", "", rule, line(header), rule, *map(line, rows), rule])


def main_table(results):
    header = ["reference", "point", "MOS", "HBT, rppd, MIM", "VCC (V)", "T (C)", "I_C1 (mA)", "I_C1 / tt",
              "g_m / tt", "I_CC (mA)", "I_0 (uA)", "V_CE max (V)", "LV max (V)"]
    rows = []
    for variant in VARIANTS:
        tt = results[variant]["tt"]
        for point in POINTS:
            values = results[variant][point.name]
            rows.append([variant, point.name, point.mos, point.passive, f"{point.vcc:.3f}", f"{point.temperature:g}",
                         f"{values['ic1'] * 1e3:.3f}", f"{values['ic1'] / tt['ic1']:.3f}",
                         f"{values['gm1'] / tt['gm1']:.3f}", f"{values['icc'] * 1e3:.3f}",
                         f"{values['i0'] * 1e6:.2f}", f"{values['hbt_vce']:.3f}", f"{values['lv_max']:.3f}"])
    return simple_table(f"Bias references at the corners and crossings, by ngspice .op (``{COMMAND}``)",
                        header, rows)


def helper_table(results):
    header = ["point", "QR V_CE (V)", "QR I_C (uA)", "QR I_B (nA)", "V_GS (V)", "V_DS (V)", "V_SB (V)",
              "V_CE max (V)", "worst HBT", "LV max (V)", "worst LV", "limits"]
    rows = []
    for point in POINTS:
        values = results["helper"][point.name]
        rows.append([point.name, f"{values['qr_vce']:.3f}", f"{values['qr_ic'] * 1e6:.2f}",
                     f"{values['qr_ib'] * 1e9:.2f}", f"{values['helper_vgs']:.3f}",
                     f"{values['helper_vds']:.3f}", f"{values['helper_vsb']:.3f}", f"{values['hbt_vce']:.3f}",
                     values["hbt_device"].removeprefix("xdut."), f"{values['lv_max']:.3f}",
                     values["lv_device"].removeprefix("xdut."), "pass" if within_limits(values) else "fail"])
    return simple_table(f"Beta helper follower, sg13_hv_nmos w={HELPER_WIDTH} l={HELPER_LENGTH}, and its stress "
                        f"(``{COMMAND}``)", header, rows)


def within_limits(values):
    return values["hbt_vce"] <= HBT_VCE_LIMIT and values["lv_max"] < LV_LIMIT


def summary(results):
    lines = []
    for variant in VARIANTS:
        tt = results[variant]["tt"]
        points = results[variant]
        currents = [points[point.name]["ic1"] / tt["ic1"] for point in POINTS]
        gains = [points[point.name]["gm1"] / tt["gm1"] for point in POINTS]
        worst = max(POINTS, key=lambda point: points[point.name]["icc"])
        failing = [point.name for point in POINTS if not within_limits(points[point.name])]
        lines.append(f"bias_study: {variant}: I_C1 {min(currents):.3f} to {max(currents):.3f} of tt "
                     f"(max/min {max(currents) / min(currents):.3f}), g_m {min(gains):.3f} to {max(gains):.3f} "
                     f"of tt (max/min {max(gains) / min(gains):.3f}), worst I_CC "
                     f"{points[worst.name]['icc'] * 1e3:.3f} mA at {worst.name}, voltage limits "
                     f"{'fail at ' + ', '.join(failing) if failing else 'pass'}")

    # Compare the two references
    spreads = {}
    for variant in ("ptat", "plain"):
        tt = results[variant]["tt"]
        for key in ("ic1", "gm1"):
            ratios = [results[variant][point.name][key] / tt[key] for point in POINTS]
            spreads[variant, key] = max(ratios) / min(ratios)
    for key, label in (("ic1", "I_C1"), ("gm1", "g_m")):
        smaller = min(("ptat", "plain"), key=lambda variant: spreads[variant, key])
        lines.append(f"bias_study: smaller {label} spread: {smaller} (max/min ptat {spreads['ptat', key]:.3f}, "
                     f"plain {spreads['plain', key]:.3f})")
    return lines


# Study

def netlist_lna():
    """The lna netlist from the schematics, written by xschem's own rules into the scratch folder."""
    folder = OUT / "netlist"
    target = folder / "lna.spice"
    home = OUT / "xschem_home"
    home.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "xschem"), f"NETLIST_DIR={folder}", str(target)],
                            env=dict(os.environ, HOME=str(home)), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not target.is_file():
        raise StudyError(f"netlisting xschem/lna.sch failed (exit {result.returncode}): "
                         f"{ngspice.last_lines(result.stdout)}")
    return target.read_text()


def study():
    start = time.perf_counter()

    # Start from an empty scratch folder
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    print(f"bias_study: scratch folder {schematic.shown_path(OUT)}; every ngspice run uses one thread, "
          f"one run at a time", flush=True)

    # Netlist the schematic
    text = netlist_lna()
    print(f"bias_study: netlisted xschem/lna.sch into {schematic.shown_path(OUT / 'netlist' / 'lna.spice')}",
          flush=True)

    # Run the PTAT cell as generated
    results = {variant: {} for variant in VARIANTS}
    for point in POINTS:
        results["ptat"][point.name] = run_point(text, point, "ptat", OUT / "ptat" / point.name)

    # Find R_ref, then run the plain reference
    reference = search_reference(text, results["ptat"]["tt"])
    plain = plain_variant(text, reference)
    for point in POINTS:
        results["plain"][point.name] = run_point(plain, point, "plain", OUT / "plain" / point.name)

    # Run the PTAT cell with the beta helper
    helper = helper_variant(text)
    for point in POINTS:
        results["helper"][point.name] = run_point(helper, point, "helper", OUT / "helper" / point.name)

    # Print the tables and the spreads
    ptat_tt = results["ptat"]["tt"]["ic1"]
    plain_tt = results["plain"]["tt"]["ic1"]
    print()
    print(main_table(results))
    print()
    print(helper_table(results))
    print()
    print(f"bias_study: R_ref {reference.resistance() / 1e3:.3f} kohm nominal at 27 C, rppd "
          f"{reference.segments} x w {reference.width * 1e6:g} um l {reference.length * 1e6:.2f} um, "
          f"plain I_C1 at tt {(plain_tt / ptat_tt - 1) * 100:+.3f}% against ptat")
    print("bias_study: I_0 is QA's collector current for ptat and helper, and R_ref's current into M0 for plain")
    print(f"bias_study: limits are HBT V_CE at most {HBT_VCE_LIMIT} V and every LV terminal pair under {LV_LIMIT} V")
    for line in summary(results):
        print(line)
    print(f"bias_study: {len(POINTS) * len(VARIANTS)} points and {SEARCH_STEPS + 2} search runs "
          f"in {time.perf_counter() - start:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the PTAT, plain and beta-helper bias references of the "
                                                 "lna by ngspice .op at the corners and crossings.")
    parser.parse_args(argv)
    try:
        study()
    except (StudyError, CascodeError, ngspice.SimulationError) as error:
        print(f"bias_study: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
