# Two-tone and noise benches of the top cell

import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import NETLIST, ROOT
from howtune import ngspice, probes
from howtune.network import BOLTZMANN, KELVIN

SCRIPT = ROOT / "benches" / "ip3.py"
IP3_BENCH = ROOT / "benches" / "ip3.sp"
NOISE_BENCH = ROOT / "benches" / "noise.sp"

specification = importlib.util.spec_from_file_location("ip3", SCRIPT)
ip3 = importlib.util.module_from_spec(specification)
specification.loader.exec_module(ip3)

PAIRS = ip3.BENCH_PAIRS
LABELS = [f"{f1 / 1e6:.0f}" for f1, _, _ in PAIRS]
WINDOW = 100e-9
COUNT = 25000
LOAD = 50.0
SOURCE = 50.0
PAD = 150e-15
A1 = 10.0
A3 = -400.0

# noise reference, and the hot corner's temperature
REFERENCE = 290.0
HOT = 85.0

# the post script prints four decimals
PRINTED_DB = 1e-4


def dbm(amplitude, load=LOAD):
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def grid(count=COUNT, window=WINDOW, start=200e-9):
    return start + np.arange(count + 1) * (window / count)


def tones(time, parts):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + phase) for frequency, amplitude, phase in parts)


def cubic(x):
    return A1 * x + A3 * x ** 3


def pair_tones(f1, f2, fundamental, low, high):
    """Two fundamentals and their IM3 tones, of the amplitudes given."""
    return [(f1, fundamental, 0.2), (f2, fundamental, 0.9), (2 * f1 - f2, low, 1.4), (2 * f2 - f1, high, 2.3)]


def write(path, time, value):
    """A file as wrdata writes it with wr_vecnames set."""
    np.savetxt(path, np.column_stack([time, value]), fmt="% .9e", header=" time v(out)", comments="")
    return path


def write_log(folder, peaks=None):
    """ngspice's log as the deck echoes each pair's V_CE, one value for each HBT that its probes hold."""
    count = len(ip3.hbt_names())
    peaks = peaks or {label: [1.0] * count for label in LABELS}
    lines = ["Note: a line of ngspice's own", *(f"ip3-vce {label} " + " ".join(f"{value:g}" for value in values)
                                               for label, values in peaks.items())]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder / "run.log"


def write_pairs(folder, waveforms):
    """One file for each pair, each from a function of time and the pair's tones, and the log of V_CE."""
    for (f1, f2, name), waveform in zip(PAIRS, waveforms):
        time = grid()
        write(folder / name, time, waveform(time, f1, f2))
    write_log(folder)


def run_script(folder=None, environment=None, cwd=ROOT, extra=()):
    arguments = [sys.executable, str(SCRIPT), "--bench"] + ([] if folder is None else ["--folder", str(folder)])
    arguments += list(extra)
    environment = dict(os.environ, **(environment or {}))
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=cwd, env=environment)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}
    return done, figures


def intercept(fundamental, im3, power=ip3.BENCH_POWER):
    """IIP3 in dBm from a fundamental and an IM3 amplitude at the output."""
    return power + 10 * math.log10(fundamental / im3)


# Post script on written files

def test_cubic_matches_the_closed_form(tmp_path):
    # -30 dBm available is 10 mV on 50 ohm, so the cubic's input is each tone of 10 mV
    amplitude = 0.01
    assert dbm(amplitude) == pytest.approx(ip3.BENCH_POWER, abs=1e-12)
    write_pairs(tmp_path, [lambda time, f1, f2: cubic(tones(time, [(f1, amplitude, 0.3), (f2, amplitude, 1.1)]))] * 3)
    done, figures = run_script(tmp_path)
    assert done.returncode == 0, done.stderr

    # expand the cubic by hand
    fundamental = abs(A1 * amplitude + 9 / 4 * A3 * amplitude ** 3)
    im3 = 3 / 4 * abs(A3) * amplitude ** 3
    hand = intercept(fundamental, im3)
    ideal = dbm(math.sqrt(4 / 3 * abs(A1 / A3)))
    print(f"cubic: iip3 by hand {hand:.4f} dBm ({ideal:.4f} dBm without compression); post script "
          + ", ".join(f"{label} MHz {figures[f'iip3_{label}_dbm']:.4f}" for label in LABELS)
          + f", lowest {figures['iip3_min_dbm']:.4f}")

    for label in LABELS:
        assert figures[f"p1_{label}_dbm"] == pytest.approx(dbm(fundamental), abs=PRINTED_DB)
        assert figures[f"p2_{label}_dbm"] == pytest.approx(dbm(fundamental), abs=PRINTED_DB)
        assert figures[f"im3_low_{label}_dbm"] == pytest.approx(dbm(im3), abs=PRINTED_DB)
        assert figures[f"im3_high_{label}_dbm"] == pytest.approx(dbm(im3), abs=PRINTED_DB)
        assert figures[f"iip3_{label}_dbm"] == pytest.approx(hand, abs=PRINTED_DB)
    assert figures["iip3_min_dbm"] == pytest.approx(hand, abs=PRINTED_DB)
    assert figures["iip3_min_dbm"] == pytest.approx(ideal, abs=0.05)


def test_every_figure_is_printed_once(tmp_path):
    write_pairs(tmp_path, [lambda time, f1, f2: cubic(tones(time, [(f1, 0.01, 0.0), (f2, 0.01, 0.0)]))] * 3)
    done, _ = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    names = re.findall(r"^(\w+) = ", done.stdout, re.MULTILINE)
    expected = ["iip3_min_dbm"] + [name.replace("_dbm", f"_{label}_dbm")
                                   for label in LABELS for name in ip3.BENCH_FIGURES]
    expected += ["vce_max_v"] + [f"vce_max_{label}_v" for label in LABELS]
    print(f"{len(names)} figures: {', '.join(names[:9])}, ...")
    assert names == expected


@pytest.mark.parametrize("low, high", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_lower_intercept_of_a_pair_is_taken(tmp_path, low, high):
    write_pairs(tmp_path, [lambda time, f1, f2: tones(time, pair_tones(f1, f2, 0.1, low, high))] * 3)
    done, figures = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    lower = min(intercept(0.1, low), intercept(0.1, high))
    print(f"im3 {low:g}/{high:g} V: by hand {intercept(0.1, low):.4f}/{intercept(0.1, high):.4f} dBm; post script "
          f"{figures['iip3_low_1710_dbm']:.4f}/{figures['iip3_high_1710_dbm']:.4f}, "
          f"pair {figures['iip3_1710_dbm']:.4f}, "
          f"lowest {figures['iip3_min_dbm']:.4f}")
    for label in LABELS:
        assert figures[f"iip3_low_{label}_dbm"] == pytest.approx(intercept(0.1, low), abs=PRINTED_DB)
        assert figures[f"iip3_high_{label}_dbm"] == pytest.approx(intercept(0.1, high), abs=PRINTED_DB)
        assert figures[f"iip3_{label}_dbm"] == pytest.approx(lower, abs=PRINTED_DB)
    assert figures["iip3_min_dbm"] == pytest.approx(lower, abs=PRINTED_DB)


@pytest.mark.parametrize("position", range(len(PAIRS)))
def test_lowest_pair_is_taken(tmp_path, position):
    # the pairs' IM3 differ, the lowest intercept at the position given; each pair's upper IM3 is the larger
    im3 = [1.0e-4, 1.5e-4, 2.0e-4]
    im3.insert(position, 6e-4)
    im3 = im3[:len(PAIRS)]
    write_pairs(tmp_path, [lambda time, f1, f2, level=value: tones(time, pair_tones(f1, f2, 0.1, level / 2, level))
                           for value in im3])
    done, figures = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    hand = [intercept(0.1, value) for value in im3]
    print(f"lowest at {LABELS[position]} MHz: by hand " + ", ".join(f"{value:.4f}" for value in hand)
          + "; post script " + ", ".join(f"{figures[f'iip3_{label}_dbm']:.4f}" for label in LABELS)
          + f", lowest {figures['iip3_min_dbm']:.4f}")
    for label, value in zip(LABELS, hand):
        assert figures[f"iip3_{label}_dbm"] == pytest.approx(value, abs=PRINTED_DB)
    assert figures["iip3_min_dbm"] == pytest.approx(hand[position], abs=PRINTED_DB)
    assert figures["iip3_min_dbm"] == pytest.approx(min(hand), abs=PRINTED_DB)


def check_refused(done, message):
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode == 2
    assert done.stderr.startswith("ip3: ")
    assert re.search(message, done.stderr)
    assert " = " not in done.stdout


def cubic_pairs():
    return [lambda time, f1, f2: cubic(tones(time, [(f1, 0.01, 0.3), (f2, 0.01, 1.1)]))] * 3


@pytest.mark.parametrize("position", range(len(PAIRS)))
def test_window_without_whole_periods_of_the_spacing_fails(tmp_path, position):
    # every tone lies on the spacing's grid, so 1.5 periods of the spacing are off whole periods of a tone
    # too, which the message may name first
    write_pairs(tmp_path, cubic_pairs())
    f1, f2, name = PAIRS[position]
    time = grid(count=37500, window=150e-9)
    write(tmp_path / name, time, cubic(tones(time, [(f1, 0.01, 0.3), (f2, 0.01, 1.1)])))
    print(f"{name}: {(f2 - f1) * 150e-9:g} periods of the spacing")
    done, _ = run_script(tmp_path)
    check_refused(done, rf"{name}: .*not a whole number")


@pytest.mark.parametrize("lacks, message", [
    ("f1", "no fundamental at f1"),
    ("f2", "no fundamental at f2"),
    ("im3", "IM3 tone at 2 f1 - f2"),
])
def test_pair_without_a_tone_fails(tmp_path, lacks, message):
    write_pairs(tmp_path, cubic_pairs())
    f1, f2, name = PAIRS[1]
    parts = {"f1": [(f2, 0.01, 1.1)], "f2": [(f1, 0.01, 0.3)], "im3": [(f1, 0.01, 0.3), (f2, 0.01, 1.1)]}[lacks]
    time = grid()
    write(tmp_path / name, time, (cubic if lacks != "im3" else lambda x: A1 * x)(tones(time, parts)))
    done, _ = run_script(tmp_path)
    check_refused(done, rf"{name}: .*{message}")


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read waveform"),
    ("garbled", "not a row of numbers"),
    ("empty", "holds no samples"),
    ("truncated", "one column"),
    ("no folder", "cannot read waveform"),
])
def test_missing_and_garbled_files_fail(tmp_path, case, message):
    write_pairs(tmp_path, cubic_pairs())
    path = tmp_path / PAIRS[2][2]
    lines = path.read_text().splitlines()
    if case == "missing":
        path.unlink()
    elif case == "garbled":
        lines[500] = lines[500][:15] + "#" + lines[500][16:]
        path.write_text("\n".join(lines) + "\n")
    elif case == "empty":
        path.write_text("")
    elif case == "truncated":
        path.write_text("\n".join(lines[:-1] + [lines[-1][:17]]) + "\n")
    done, _ = run_script(tmp_path / "elsewhere" if case == "no folder" else tmp_path)
    check_refused(done, message)


# V_CE under the two tones, from the echoed lines

def peaks_with(label, index, value, low=0.9):
    """Every HBT at low in every pair, but one HBT of one pair at value."""
    count = len(ip3.hbt_names())
    peaks = {each: [low] * count for each in LABELS}
    peaks[label][index] = value
    return peaks


@pytest.mark.parametrize("label, index", [("1710", 0), ("1970", 50), ("1840", 7)])
def test_highest_v_ce_of_any_hbt_and_pair_is_taken(tmp_path, label, index):
    write_pairs(tmp_path, cubic_pairs())
    write_log(tmp_path, peaks_with(label, index, 1.62))
    done, figures = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    names = ip3.hbt_names()
    print(f"1.62 V at {names[index]} with the pair at {label} MHz: post script {figures['vce_max_v']:.4f} V; "
          + done.stdout.strip().splitlines()[-1])
    assert figures["vce_max_v"] == pytest.approx(1.62, abs=1e-4)
    for each in LABELS:
        assert figures[f"vce_max_{each}_v"] == pytest.approx(1.62 if each == label else 0.9, abs=1e-4)
    assert f"# highest V_CE: {names[index]}, 1.6200 V, with the pair at {label} MHz" in done.stdout


@pytest.mark.parametrize("first, second", [(1.49, 1.51), (1.51, 1.49)])
def test_greater_of_two_hbts_is_taken_in_both_orders(tmp_path, first, second):
    write_pairs(tmp_path, cubic_pairs())
    peaks = peaks_with("1840", 5, first)
    peaks["1840"][6] = second
    write_log(tmp_path, peaks)
    done, figures = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    print(f"{first} and {second} V: {figures['vce_max_v']:.4f} V")
    assert figures["vce_max_v"] == pytest.approx(max(first, second), abs=1e-4)
    assert figures["vce_max_1840_v"] == pytest.approx(max(first, second), abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read the ngspice log"),
    ("no line", "echoed for no pair"),
    ("a pair missing", "echoed for 1710, 1840, not for 1710, 1840, 1970"),
    ("a pair twice", "once each"),
    ("an unknown pair", "once each"),
    ("too few values", f"{len(ip3.hbt_names()) - 1} V_CE values for pair 1840"),
    ("too many values", f"{len(ip3.hbt_names()) + 1} V_CE values for pair 1840"),
    ("garbled", "not a row of numbers"),
    ("not finite", "not finite"),
    ("without its pair", "without its pair"),
    ("a failed probe", "ngspice reported a failure"),
    ("a failed transient", "ngspice reported a failure"),
])
def test_missing_and_garbled_v_ce_lines_fail(tmp_path, case, message):
    write_pairs(tmp_path, cubic_pairs())
    log = tmp_path / "run.log"
    lines = log.read_text().splitlines()
    head, (low, middle, high) = lines[:1], lines[1:]
    values = middle.split()[2:]
    edits = {
        "missing": None,
        "no line": head,
        "a pair missing": head + [low, middle],
        "a pair twice": head + [low, middle, middle, high],
        "an unknown pair": head + [low, middle, high.replace("1970", "1980")],
        "too few values": head + [low, " ".join(["ip3-vce", "1840"] + values[:-1]), high],
        "too many values": head + [low, middle + " 1", high],
        "garbled": head + [low, middle.replace(" 1 ", " 1#0 ", 1), high],
        "not finite": head + [low, middle.replace(" 1 ", " nan ", 1), high],
        "without its pair": head + [low, "ip3-vce", high],
        "a failed probe": head + [low, 'Error: RHS "vecmax(v(xdut.xcascode.c2) - v(xdut.xcascode.mid))" invalid',
                                  middle, high],
        "a failed transient": head + [low, "doAnalyses: TRAN:  Timestep too small; time = 1.85e-13",
                                      "tran simulation(s) aborted", middle, high],
    }
    if edits[case] is None:
        log.unlink()
    else:
        log.write_text("\n".join(edits[case]) + "\n")
    done, _ = run_script(tmp_path)
    check_refused(done, message)


def test_deck_without_hbt_probes_fails(tmp_path):
    write_pairs(tmp_path, cubic_pairs())
    deck = tmp_path / "ip3.sp"
    deck.write_text("* deck\n.control\n" + "\n".join([probes.BEGIN, "let vce = unitvec(0)", "let lv = unitvec(0)",
                                                       probes.END]) + "\n.endc\n.end\n")
    done, _ = run_script(tmp_path, extra=["--deck", str(deck)])
    check_refused(done, "holds no HBT")


def test_folder_comes_from_signoff_dir(tmp_path):
    write_pairs(tmp_path, cubic_pairs())
    given, figures = run_script(tmp_path)
    from_environment, environment_figures = run_script(environment={"SIGNOFF_DIR": str(tmp_path)})
    print(f"--folder: {figures['iip3_min_dbm']:.4f} dBm, SIGNOFF_DIR: {environment_figures.get('iip3_min_dbm')}")
    assert given.returncode == 0 and from_environment.returncode == 0, from_environment.stderr
    assert environment_figures == figures


def test_waveform_mode_is_kept(tmp_path):
    f1, f2, _ = PAIRS[0]
    time = grid()
    path = write(tmp_path / "out.txt", time, cubic(tones(time, [(f1, 0.01, 0.3), (f2, 0.01, 1.1)])))
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), "--f1", str(f1), "--f2", str(f2), "--pin", "-30"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.findall(r"^(\w+) = ", done.stdout, re.MULTILINE) == list(ip3.FIGURES)


# The two-tone deck on a cubic amplifier

CUBIC_LNA = """.subckt lna RFIN RFOUT VCC GND EN
rinput RFIN GND {source}
bcube drive GND v = {a1}*v(rfin) + ({a3})*v(rfin)*v(rfin)*v(rfin)
routput drive RFOUT {source}
.ends
"""


# probes of the cubic in place of the HBTs': its input, and half of it, whose crest is never the highest
CUBIC_PROBES = [probes.BEGIN, "let vce = unitvec(2)", "let lv = unitvec(0)", "* hbt input",
                "let vce[0] = vecmax(v(in))", "* hbt half_input", "let vce[1] = vecmax(0.5 * v(in))", probes.END]


def divider(frequency):
    """Voltage across 50 ohm with a pad, fed from 50 ohm."""
    port = 1 / (1 / SOURCE + 2j * math.pi * frequency * PAD)
    return abs(port / (SOURCE + port))


def test_deck_on_a_cubic_matches_the_closed_form(tmp_path):
    """benches/ip3.sp with a memoryless cubic in place of lna: the 20 mV EMFs, the pads, the window and the
    file names, against the cubic expanded by hand with the pads' dividers at each tone."""
    body = IP3_BENCH.read_text().split("\n", 1)[1]
    lines = probes.replace(body.splitlines(), probes.BEGIN, probes.END, CUBIC_PROBES, IP3_BENCH)
    lines = probes.replace(lines, probes.SAVE_BEGIN, probes.SAVE_END, ["save all"], IP3_BENCH)
    subcircuit = CUBIC_LNA.format(source=f"{SOURCE:g}", a1=f"{A1:g}", a3=f"{A3:g}")
    deck = "* two-tone deck on a cubic\n.param vdd=2.5\n" + subcircuit + "\n".join(lines) + "\n"
    print("ip3: running benches/ip3.sp on a cubic, a few seconds")
    output = ngspice.run(deck, tmp_path, "ip3.sp")
    (tmp_path / "run.log").write_text(output)
    done, figures = run_script(tmp_path, extra=["--deck", str(tmp_path / "ip3.sp")])
    assert done.returncode == 0, done.stderr

    emf = math.sqrt(8 * SOURCE * 10 ** (ip3.BENCH_POWER / 10) * 1e-3)
    for (f1, f2, _), label in zip(PAIRS, LABELS):
        # tone amplitudes at the cubic's input, and each product through the output divider
        a, b = emf * divider(f1), emf * divider(f2)
        p1 = abs(A1 * a + A3 * (3 / 4 * a ** 3 + 3 / 2 * a * b * b)) * divider(f1)
        p2 = abs(A1 * b + A3 * (3 / 4 * b ** 3 + 3 / 2 * b * a * a)) * divider(f2)
        low = 3 / 4 * abs(A3) * a * a * b * divider(2 * f1 - f2)
        high = 3 / 4 * abs(A3) * b * b * a * divider(2 * f2 - f1)
        hand = min(intercept(p1, low), intercept(p2, high))
        print(f"{label} MHz: p1 {figures[f'p1_{label}_dbm']:.4f} (hand {dbm(p1):.4f}), im3 "
              f"{figures[f'im3_low_{label}_dbm']:.4f}/{figures[f'im3_high_{label}_dbm']:.4f} "
              f"(hand {dbm(low):.4f}/{dbm(high):.4f}), iip3 {figures[f'iip3_{label}_dbm']:.4f} (hand {hand:.4f})")
        # the 4 ps step takes about 0.002 dB off every tone, which cancels in IIP3
        assert figures[f"p1_{label}_dbm"] == pytest.approx(dbm(p1), abs=0.005)
        assert figures[f"p2_{label}_dbm"] == pytest.approx(dbm(p2), abs=0.005)
        assert figures[f"im3_low_{label}_dbm"] == pytest.approx(dbm(low), abs=0.005)
        assert figures[f"im3_high_{label}_dbm"] == pytest.approx(dbm(high), abs=0.005)
        assert figures[f"iip3_{label}_dbm"] == pytest.approx(hand, abs=0.002)

        # the window holds one period of the spacing, so the input's two tones meet at their crest in it
        print(f"{label} MHz: highest probe {figures[f'vce_max_{label}_v'] * 1e3:.4f} mV against the crest of "
              f"the input's two tones by hand, {(a + b) * 1e3:.4f} mV")
        assert figures[f"vce_max_{label}_v"] == pytest.approx(a + b, abs=1e-4)


# The noise deck at 85 C

def hot_header(title):
    """slow_hot's models, supply and temperature, with the kit's compiled devices."""
    models = ngspice.kit_models()
    return "\n".join([
        f"* {title}",
        f'.lib "{models / "cornerMOSlv.lib"}" mos_ss',
        f'.lib "{models / "cornerMOShv.lib"}" mos_ss',
        f'.lib "{models / "cornerHBT.lib"}" hbt_wcs',
        f'.lib "{models / "cornerRES.lib"}" res_wcs',
        f'.lib "{models / "cornerCAP.lib"}" cap_wcs',
        f'.include "{ROOT / "models" / "inductor.lib"}"',
        f'.include "{NETLIST}"',
        ".options rshunt=1e12",
        f".temp {HOT:g}",
        ".param vdd=2.375",
        ""])


def osdi_lines():
    osdi = ngspice.kit_models().parent / "osdi"
    return [f"pre_osdi {osdi / 'psp103.osdi'}", f"pre_osdi {osdi / 'r3_cmc.osdi'}"]


def columns(path):
    lines = path.read_text().splitlines()
    return np.loadtxt(lines[1:], ndmin=2)


@pytest.fixture(scope="module")
def hot_noise(tmp_path_factory):
    """The noise deck at 85 C, and the same circuit's gain and noise with RS at the circuit's 85 C and held at 290 K."""
    folder = tmp_path_factory.mktemp("noise_hot")
    body = NOISE_BENCH.read_text().split("\n", 1)[1]
    print("noise: running benches/noise.sp at slow_hot, 85 C")
    deck = hot_header("noise deck at 85 C") + body.replace(".control\n", "\n".join([".control", *osdi_lines(), ""]), 1)
    printed = ngspice.run(deck, folder / "bench", "noise.sp")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.MULTILINE)}

    # ngspice's resistor dtemp is a rise over the circuit's temperature
    circuit = body.split(".control", 1)[0]
    assert "\nRS src in 50\n" in circuit
    held = circuit.replace("\nRS src in 50\n", f"\nRS src in 50 dtemp={REFERENCE - KELVIN - HOT:.6g}\n")
    control = "\n".join([".control", *osdi_lines(),
                         "ac lin 28 1.71e9 1.98e9",
                         "noise v(out) VS lin 28 1.71e9 1.98e9 1",
                         "noise v(out) VS lin 1 1.845e9 1.845e9 1",
                         "set wr_singlescale", "set wr_vecnames",
                         "setplot ac1", "let gain = mag(v(out)) ^ 2", "wrdata gain.txt gain",
                         "setplot noise1", "wrdata band.txt onoise_spectrum inoise_spectrum onoise_rs",
                         "setplot noise3", "wrdata centre.txt onoise_spectrum inoise_spectrum onoise_rs",
                         ".endc", ".end", ""])
    runs = {}
    for name, text, words in (("circuit", circuit, "at 85 C"), ("held", held, "held at 290 K")):
        print(f"noise: running the check with RS {words}")
        ngspice.run(hot_header(f"noise check, RS {name}") + text + control, folder / name, "check.sp")
        runs[name] = {part: columns(folder / name / f"{part}.txt") for part in ("gain", "band", "centre")}
    return figures, runs


def test_noise_deck_prints_its_figures(hot_noise):
    figures, _ = hot_noise
    print(figures)
    assert set(figures) == {"nf_max_db", "nf_center_db"}
    assert 0 < figures["nf_center_db"] <= figures["nf_max_db"] < 10


def test_source_noise_against_its_temperature_by_hand(hot_noise):
    _, runs = hot_noise
    for name, temperature in (("circuit", HOT + KELVIN), ("held", REFERENCE)):
        gain, band = runs[name]["gain"], runs[name]["band"]
        assert np.allclose(gain[:, 0], band[:, 0], rtol=1e-9)
        expected = 4 * BOLTZMANN * temperature * SOURCE * gain[:, 1]
        ratio = band[:, 3] ** 2 / expected
        print(f"RS {name}: its output noise over 4 k {temperature:.2f} K R |G|^2 is {ratio.min():.6f} to "
              f"{ratio.max():.6f}; "
              f"|G|^2 {gain[0, 1]:.3f} at 1.71 GHz, output noise of RS {band[0, 3] * 1e9:.4f} nV/rtHz")
        assert np.allclose(ratio, 1, rtol=1e-4)


def test_noise_figure_holds_the_source_at_290_k(hot_noise):
    figures, runs = hot_noise
    band, centre = runs["held"]["band"], runs["held"]["centre"]
    source = 4 * BOLTZMANN * REFERENCE * SOURCE

    # with RS held at 290 K, NF is the input-referred noise over the source's
    held = 10 * np.log10(band[:, 2] ** 2 / source)
    held_centre = 10 * math.log10(centre[0, 2] ** 2 / source)

    # and at 85 C, the same from RS's own contribution swapped for 4 k 290 K R |G|^2
    hot, gain = runs["circuit"]["band"], runs["circuit"]["gain"][:, 1]
    swapped = 10 * np.log10((hot[:, 1] ** 2 - hot[:, 3] ** 2 + source * gain) / (source * gain))
    unheld = 10 * np.log10(hot[:, 2] ** 2 / source)
    print(f"NF highest over the band: deck {figures['nf_max_db']:.4f} dB, RS held at 290 K {held.max():.4f} dB, "
          f"swapped by hand {swapped.max():.4f} dB, RS left at 85 C {unheld.max():.4f} dB; at 1.845 GHz: deck "
          f"{figures['nf_center_db']:.4f} dB, RS held {held_centre:.4f} dB")
    assert figures["nf_max_db"] == pytest.approx(held.max(), abs=1e-4)
    assert figures["nf_max_db"] == pytest.approx(swapped.max(), abs=1e-4)
    assert figures["nf_center_db"] == pytest.approx(held_centre, abs=1e-4)
    assert unheld.max() - held.max() > 0.3
