# Two-tone IIP3 post script

import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from howtune import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "ip3.py"

specification = importlib.util.spec_from_file_location("ip3", SCRIPT)
ip3 = importlib.util.module_from_spec(specification)
specification.loader.exec_module(ip3)

PAIRS = [(1.71e9, 1.72e9), (1.84e9, 1.85e9), (1.97e9, 1.98e9)]
F1, F2 = PAIRS[0]
WINDOW = 100e-9
STEP = 5e-12
LOAD = 50.0
A1 = 10.0
A3 = -400.0

DECK = """* two-tone cubic
vone one 0 sin(0 {emf} {f1})
vtwo source one sin(0 {emf} {f2})
rsource source in 50
rinput in 0 50
bcube drive 0 v = {a1}*v(in) + ({a3})*v(in)*v(in)*v(in)
routput drive out 50
rload out 0 50
.control
tran 5p 300n 200n 1p
linearize
wrdata plain.txt v(out)
set wr_vecnames
wrdata named.txt v(out)
.endc
.end
"""


def dbm(amplitude, load=LOAD):
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def grid(count=round(WINDOW / STEP), window=WINDOW, start=0.0):
    return start + np.arange(count + 1) * (window / count)


def tones(time, parts):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + phase) for frequency, amplitude, phase in parts)


def two_tones(time, amplitude=0.01, f1=F1, f2=F2):
    return tones(time, [(f1, amplitude, 0.3), (f2, amplitude, 1.1)])


def cubic(x):
    return A1 * x + A3 * x ** 3


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), fmt="% .8e")
    return path


@pytest.mark.parametrize("f1, f2", PAIRS)
def test_cubic_matches_the_closed_form(f1, f2):
    amplitude = 0.01
    pin = dbm(amplitude)
    result = ip3.measure(grid(), cubic(two_tones(grid(), amplitude, f1, f2)), f1, f2, pin)

    # expand the cubic by hand
    fundamental = abs(A1 * amplitude + 9 / 4 * A3 * amplitude ** 3)
    im3 = 3 / 4 * abs(A3) * amplitude ** 3
    intercept = math.sqrt(4 / 3 * abs(A1 / A3))
    compression = 10 * math.log10(fundamental / (A1 * amplitude))
    print(f"{f1 / 1e9:.2f}/{f2 / 1e9:.2f} GHz: p1 {result['p1_dbm']:.4f} (hand {dbm(fundamental):.4f}), "
          f"im3 {result['im3_low_dbm']:.4f}/{result['im3_high_dbm']:.4f} (hand {dbm(im3):.4f}), "
          f"iip3 {result['iip3_dbm']:.4f} (hand {dbm(intercept):.4f} with {compression:.4f} dB compression)")

    for name in ("p1_dbm", "p2_dbm"):
        assert result[name] == pytest.approx(dbm(fundamental), abs=1e-6)
    for name in ("im3_low_dbm", "im3_high_dbm"):
        assert result[name] == pytest.approx(dbm(im3), abs=1e-6)
    for name in ("iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"):
        assert result[name] == pytest.approx(dbm(intercept) + compression, abs=1e-6)
    assert result["iip3_dbm"] == pytest.approx(dbm(intercept), abs=0.05)


@pytest.mark.parametrize("f1, f2", PAIRS)
def test_ngspice_cubic_matches_the_closed_form(tmp_path, f1, f2):
    pin = -30.0
    emf = math.sqrt(8 * 50 * 10 ** (pin / 10) * 1e-3)
    deck = DECK.format(emf=f"{emf:.9g}", f1=f"{f1:.9g}", f2=f"{f2:.9g}", a1=f"{A1:g}", a3=f"{A3:g}")
    ngspice.run(deck, tmp_path, "cubic.sp")

    # divide by two at the input and at the output
    amplitude = emf / 2
    fundamental = abs(A1 * amplitude + 9 / 4 * A3 * amplitude ** 3) / 2
    im3 = 3 / 4 * abs(A3) * amplitude ** 3 / 2
    intercept = math.sqrt(4 / 3 * abs(A1 / A3))
    compression = 10 * math.log10(fundamental / (A1 * amplitude / 2))

    plain = ip3.measure(*ip3.read_waveform(tmp_path / "plain.txt"), f1, f2, pin)
    named = ip3.measure(*ip3.read_waveform(tmp_path / "named.txt"), f1, f2, pin)
    print(f"{f1 / 1e9:.2f}/{f2 / 1e9:.2f} GHz, emf {emf * 1e3:.3f} mV: p1 {plain['p1_dbm']:.4f} "
          f"(hand {dbm(fundamental):.4f}), im3 {plain['im3_low_dbm']:.4f}/{plain['im3_high_dbm']:.4f} "
          f"(hand {dbm(im3):.4f}), iip3 {plain['iip3_dbm']:.4f} (hand {dbm(intercept) + compression:.4f})")

    assert named == plain
    for name in ("p1_dbm", "p2_dbm"):
        assert plain[name] == pytest.approx(dbm(fundamental), abs=0.005)
    for name in ("im3_low_dbm", "im3_high_dbm"):
        assert plain[name] == pytest.approx(dbm(im3), abs=0.005)
    assert plain["iip3_dbm"] == pytest.approx(dbm(intercept) + compression, abs=0.005)
    assert plain["iip3_dbm"] == pytest.approx(dbm(intercept), abs=0.05)


@pytest.mark.parametrize("low, high, worse", [(1e-4, 3e-4, "iip3_high_dbm"), (3e-4, 1e-4, "iip3_low_dbm")])
def test_worse_sideband_is_picked(low, high, worse):
    time = grid()
    value = tones(time, [(F1, 0.1, 0.0), (F2, 0.2, 0.5), (2 * F1 - F2, low, 1.0), (2 * F2 - F1, high, 2.0)])
    result = ip3.measure(time, value, F1, F2, -30.0)
    print(f"im3 {low:g}/{high:g} V: iip3 low {result['iip3_low_dbm']:.3f}, high {result['iip3_high_dbm']:.3f}, "
          f"picked {result['iip3_dbm']:.3f}")

    assert result["iip3_low_dbm"] == pytest.approx(-30 + 10 * math.log10(0.1 / low), abs=1e-6)
    assert result["iip3_high_dbm"] == pytest.approx(-30 + 10 * math.log10(0.2 / high), abs=1e-6)
    assert result["iip3_dbm"] == result[worse]
    assert result["iip3_dbm"] == min(result["iip3_low_dbm"], result["iip3_high_dbm"])


@pytest.mark.parametrize("offset, fails", [(0.5, False), (2.0, True)])
def test_window_off_whole_periods(offset, fails):
    window = WINDOW * (1 + offset * ip3.COHERENCE / ((2 * F2 - F1) * WINDOW))
    time = grid(window=window)
    value = cubic(two_tones(time))
    print(f"window {window * 1e9:.9f} ns, {(2 * F2 - F1) * window:.7f} periods of 2 f2 - f1")
    if fails:
        with pytest.raises(ip3.Ip3Error, match="not a whole number"):
            ip3.measure(time, value, F1, F2, -30.0)
    else:
        reference = ip3.measure(grid(), cubic(two_tones(grid())), F1, F2, -30.0)
        assert ip3.measure(time, value, F1, F2, -30.0)["iip3_dbm"] == pytest.approx(reference["iip3_dbm"], abs=0.01)


def test_non_integer_periods_of_the_spacing_fail():
    time = grid(count=20000, window=150e-9)
    with pytest.raises(ip3.Ip3Error, match="not a whole number"):
        ip3.measure(time, cubic(two_tones(time)), F1, F2, -30.0)


@pytest.mark.parametrize("count, fails", [(345, True), (346, True), (347, False)])
def test_sampling_at_the_nyquist_limit(count, fails):
    time = grid(count=count)
    value = cubic(two_tones(time))
    print(f"{count} samples in {WINDOW * 1e9:g} ns against 2 (2 f2 - f1) = {2 * (2 * F2 - F1) / 1e9:g} GHz")
    if fails:
        with pytest.raises(ip3.Ip3Error, match="does not resolve"):
            ip3.measure(time, value, F1, F2, -30.0)
    else:
        reference = ip3.measure(grid(), cubic(two_tones(grid())), F1, F2, -30.0)
        assert ip3.measure(time, value, F1, F2, -30.0)["iip3_dbm"] == pytest.approx(reference["iip3_dbm"], abs=1e-6)


@pytest.mark.parametrize("count, fails", [(517, True), (518, False)])
def test_products_folding_onto_a_bin(count, fails):
    time = grid(count=count)
    value = cubic(two_tones(time))
    print(f"{count} samples in {WINDOW * 1e9:g} ns: 2 f2 folds to {(count / WINDOW - 2 * F2) / 1e9:g} GHz")
    if fails:
        with pytest.raises(ip3.Ip3Error, match="folds the product"):
            ip3.measure(time, value, F1, F2, -30.0)
    else:
        reference = ip3.measure(grid(), cubic(two_tones(grid())), F1, F2, -30.0)
        assert ip3.measure(time, value, F1, F2, -30.0)["iip3_dbm"] == pytest.approx(reference["iip3_dbm"], abs=1e-6)


@pytest.mark.parametrize("scale, fails", [(0.5, False), (2.0, True)])
def test_uneven_step(scale, fails):
    time = grid()
    allowed = ip3.PRINTED * time[-1] + ip3.ARITHMETIC * STEP
    time[1000] += scale * allowed
    print(f"sample 1000 moved by {scale * allowed:.3g} s")
    if fails:
        with pytest.raises(ip3.Ip3Error, match="not uniform"):
            ip3.measure(time, cubic(two_tones(grid())), F1, F2, -30.0)
    else:
        reference = ip3.measure(grid(), cubic(two_tones(grid())), F1, F2, -30.0)
        result = ip3.measure(time, cubic(two_tones(grid())), F1, F2, -30.0)
        assert result["iip3_dbm"] == pytest.approx(reference["iip3_dbm"], abs=1e-3)


@pytest.mark.parametrize("scale, fails", [(2.0, False), (0.5, True)])
def test_im3_at_the_floor(scale, fails):
    time = grid()
    im3 = scale * ip3.FLOOR * 0.1
    value = tones(time, [(F1, 0.1, 0.0), (F2, 0.1, 0.0), (2 * F1 - F2, im3, 0.0), (2 * F2 - F1, 1e-4, 0.0)])
    print(f"im3 at {im3:.3g} V under 0.1 V fundamentals")
    if fails:
        with pytest.raises(ip3.Ip3Error, match="IM3 tone at 2 f1 - f2"):
            ip3.measure(time, value, F1, F2, -30.0)
    else:
        assert ip3.measure(time, value, F1, F2, -30.0)["iip3_low_dbm"] == pytest.approx(
            -30 + 10 * math.log10(0.1 / im3), abs=1e-3)


@pytest.mark.parametrize("scale, fails", [(2.0, False), (0.5, True)])
def test_fundamental_at_the_floor(scale, fails):
    time = grid()
    fundamental = scale * ip3.FLOOR
    value = tones(time, [(100e6, 1.0, 0.0), (F1, fundamental, 0.0), (F2, 0.1, 0.0),
                         (2 * F1 - F2, fundamental * 1e-3, 0.0), (2 * F2 - F1, 1e-4, 0.0)])
    print(f"f1 at {fundamental:.3g} V beside a 1 V tone")
    if fails:
        with pytest.raises(ip3.Ip3Error, match="no fundamental at f1"):
            ip3.measure(time, value, F1, F2, -30.0)
    else:
        assert ip3.measure(time, value, F1, F2, -30.0)["p1_dbm"] == pytest.approx(dbm(fundamental), abs=1e-3)


@pytest.mark.parametrize("value, message", [
    (lambda time: tones(time, [(F2, 0.1, 0.0)]), "no fundamental at f1"),
    (lambda time: tones(time, [(F1, 0.1, 0.0)]), "no fundamental at f2"),
    (lambda time: np.zeros_like(time), "no fundamental at f1"),
    (lambda time: tones(time, [(F1, 0.1, 0.0), (F2, 0.1, 0.0)]), "IM3 tone"),
])
def test_missing_tones_fail(value, message):
    with pytest.raises(ip3.Ip3Error, match=message):
        ip3.measure(grid(), value(grid()), F1, F2, -30.0)


@pytest.mark.parametrize("f1, f2, load, message", [
    (F2, F2, LOAD, "must be below"),
    (F2, F1, LOAD, "must be below"),
    (0.0, F2, LOAD, "must be positive"),
    (-F1, F2, LOAD, "must be positive"),
    (F1, 2 * F1, LOAD, "too far apart"),
    (F1, F2, 0.0, "load must be positive"),
    (F1, F2, math.nan, "must be finite"),
])
def test_refused_arguments(f1, f2, load, message):
    with pytest.raises(ip3.Ip3Error, match=message):
        ip3.measure(grid(), cubic(two_tones(grid())), f1, f2, -30.0, load)


def test_mismatched_lengths_fail():
    with pytest.raises(ip3.Ip3Error, match="one length"):
        ip3.measure(grid(), cubic(two_tones(grid()))[:-1], F1, F2, -30.0)


def test_wrdata_file_is_read(tmp_path):
    time = grid()
    path = write(tmp_path / "out.txt", time, cubic(two_tones(time)))
    read_time, read_value = ip3.read_waveform(path)
    print(f"read {read_time.size} samples")
    assert read_time.size == time.size
    assert np.allclose(read_value, cubic(two_tones(time)), rtol=1e-8, atol=1e-12)


@pytest.mark.parametrize("text, message", [
    ("", "no samples"),
    ("\n  \n", "no samples"),
    (" 0.0 1.0\n 1.0e-12 1.0\n 2.0e-12 1.0x\n", "line 3: not a row of numbers"),
    (" 0.0 1.0\n 1.0e-12\n", "line 2: one column"),
    (" 0.0\n 1.0e-12\n", "line 1: one column"),
    (" 0.0 1.0\n 1.0e-12 1.0 2.0\n", "line 2: 3 columns"),
    (" 0.0 1.0\n 1.0e-12 nan\n", "line 2: a value is not finite"),
    (" 0.0 1.0\n time v(out)\n", "line 2: not a row of numbers"),
    (" time 1.0\n 1.0e-12 1.0\n", "line 1: not a row of numbers"),
    (" time v(out)\n 0.0 1.0 2.0\n", "line 2: 3 columns"),
    (" 0.0 1.0\n 1.0e-12 1.0\n 1.0e-12 1.0\n", "does not increase at sample 2"),
    (" 0.0 1.0\n 2.0e-12 1.0\n 1.0e-12 1.0\n", "does not increase at sample 2"),
    (" 0.0 1.0\n 1.0e-12 1.0\n 3.0e-12 1.0\n 4.0e-12 1.0\n", "not uniform"),
    (" 0.0 1.0\n", "too few"),
])
def test_bad_files_fail(tmp_path, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ip3.Ip3Error, match=message) as caught:
        ip3.read_waveform(path)
    print(caught.value)


def test_names_line_is_skipped(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time            v(out)         \n 0.00000000e+00  1.0e+00 \n 1.00000000e-12  2.0e+00 \n")
    time, value = ip3.read_waveform(path)
    assert list(time) == [0.0, 1e-12]
    assert list(value) == [1.0, 2.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ip3.Ip3Error, match="cannot read waveform"):
        ip3.read_waveform(tmp_path / "nothing.txt")
    with pytest.raises(ip3.Ip3Error, match="cannot read waveform"):
        ip3.read_waveform(tmp_path)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_command_line_prints_the_figures(tmp_path):
    time = grid()
    path = write(tmp_path / "out.txt", time, cubic(two_tones(time)))
    done = run_script(path, "--f1", F1, "--f2", F2, "--pin", dbm(0.01))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert list(figures) == ["p1_dbm", "p2_dbm", "im3_low_dbm", "im3_high_dbm", "iip3_dbm"]
    expected = ip3.measure(*ip3.read_waveform(path), F1, F2, dbm(0.01))
    for name, text in figures.items():
        assert float(text) == pytest.approx(expected[name], abs=1e-4)


def test_command_line_load_changes_the_powers(tmp_path):
    time = grid()
    path = write(tmp_path / "out.txt", time, cubic(two_tones(time)))
    done = run_script(path, "--f1", F1, "--f2", F2, "--pin", -30, "--load", 100)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    expected = ip3.measure(*ip3.read_waveform(path), F1, F2, -30.0)
    assert float(figures["p1_dbm"]) == pytest.approx(expected["p1_dbm"] - 10 * math.log10(2), abs=1e-3)
    assert float(figures["iip3_dbm"]) == pytest.approx(expected["iip3_dbm"], abs=1e-3)


@pytest.mark.parametrize("case", ["missing", "garbled", "empty", "swapped"])
def test_command_line_fails_with_a_message(tmp_path, case):
    path = tmp_path / "out.txt"
    time = grid()
    if case == "garbled":
        write(path, time, cubic(two_tones(time)))
        lines = path.read_text().splitlines()
        lines[500] = lines[500][:15] + "#" + lines[500][16:]
        path.write_text("\n".join(lines) + "\n")
    elif case == "empty":
        path.write_text("")
    elif case == "swapped":
        write(path, time, cubic(two_tones(time)))
    f1, f2 = (F2, F1) if case == "swapped" else (F1, F2)
    done = run_script(path, "--f1", f1, "--f2", f2, "--pin", -30)
    print(f"{case}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert done.stderr.startswith("ip3: ")
    assert " = " not in done.stdout


def test_command_line_without_frequencies_fails(tmp_path):
    done = run_script(tmp_path / "out.txt", "--pin", -30)
    assert done.returncode != 0
    assert "--f1" in done.stderr
