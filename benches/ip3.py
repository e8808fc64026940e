# Two-tone IIP3, and the highest HBT V_CE under the two tones

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

from howtune import ngspice, probes

ROOT = pathlib.Path(__file__).resolve().parent.parent

# A tone that is d cycles off a whole number in the window leaks about d of its amplitude into
# a bin one spacing away. At 1e-5 the fundamentals stay 100 dB down in the IM3 bins, 40 dB under
# an IM3 of -60 dBc.
COHERENCE = 1e-5

# wrdata prints nine significant digits, so a printed time is off by up to 5e-9 of its value and a
# step by twice that. Steps may differ by that much, plus 1e-6 of a step for arithmetic.
PRINTED = 2e-8
ARITHMETIC = 1e-6

# Tones more than 140 dB under their reference are refused. That far down a bin holds the error of
# the solver and of the printed digits rather than a tone, and an IIP3 from it would pass any limit.
FLOOR = 1e-7

# Products up to third order are checked for folding onto a measured bin.
ORDER = 3

FIGURES = ("p1_dbm", "p2_dbm", "im3_low_dbm", "im3_high_dbm", "iip3_dbm")

# benches/ip3.sp: each pair's tones and the file it writes, and the available power of each tone
BENCH_PAIRS = ((1.71e9, 1.72e9, "two_tone_1710"), (1.84e9, 1.85e9, "two_tone_1840"), (1.97e9, 1.98e9, "two_tone_1970"))
BENCH_POWER = -30.0
BENCH_FIGURES = ("p1_dbm", "p2_dbm", "im3_low_dbm", "im3_high_dbm", "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm")

# benches/ip3.sp echoes, for each pair, the highest V_CE of every HBT over the window, in the order of
# its probe block: "ip3-vce PAIR V V ...", with the lower tone in MHz
BENCH_DECK = ROOT / "benches" / "ip3.sp"
VCE_LINE = re.compile(r"^ip3-vce(?:\s+(.*))?$")


class Ip3Error(ValueError):
    pass


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file, on a checked uniform grid."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Ip3Error(f"cannot read waveform {path}: {getattr(error, 'strerror', None) or error}") from None

    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue

        # skip the names line that set wr_vecnames adds
        if width is None and fields[0] == "time" and len(fields) >= 2 and not any(map(is_number, fields)):
            width = len(fields)
            continue

        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise Ip3Error(f"{path}, line {number}: not a row of numbers: {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, row)):
            raise Ip3Error(f"{path}, line {number}: a value is not finite: {line.strip()[:80]!r}")
        if len(row) < 2:
            raise Ip3Error(f"{path}, line {number}: one column, where time and value are needed")
        if width is None:
            width = len(row)
        if len(row) != width:
            raise Ip3Error(f"{path}, line {number}: {len(row)} columns where the file began with {width}")
        rows.append(row[:2])

    if not rows:
        raise Ip3Error(f"{path} holds no samples")
    table = np.array(rows)
    time, value = table[:, 0], table[:, 1]
    try:
        check_grid(time)
    except Ip3Error as error:
        raise Ip3Error(f"{path}: {error}") from None
    return time, value


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_grid(time):
    """Start and step of a uniform time grid, fitted through every sample."""
    count = time.size
    if count < 2:
        raise Ip3Error(f"{count} samples, too few for a window")

    # check steps
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise Ip3Error(f"time does not increase at sample {index} ({time[index]:.9g} s), so this is not one transient")
    nominal = (time[-1] - time[0]) / (count - 1)
    allowed = PRINTED * np.max(np.abs(time)) + ARITHMETIC * nominal
    worst = int(np.argmax(np.abs(steps - nominal)))
    if abs(steps[worst] - nominal) > allowed:
        raise Ip3Error(f"time steps are not uniform: step {worst + 1} is {steps[worst]:.6g} s against a mean of "
                       f"{nominal:.6g} s (run linearize before wrdata)")

    # fit grid
    index = np.arange(count) - (count - 1) / 2
    step = float(np.dot(index, time - time.mean()) / np.dot(index, index))
    start = float(time.mean() - step * (count - 1) / 2)
    return start, step


def measure(time, value, f1, f2, pin_dbm, load=50.0):
    """Tone powers and IIP3 of a two-tone test over the whole window, in dBm."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
        f1, f2, pin_dbm, load = float(f1), float(f2), float(pin_dbm), float(load)
    except (TypeError, ValueError) as error:
        raise Ip3Error(f"inputs are not numbers: {error}") from None

    # check arguments
    if time.ndim != 1 or time.shape != value.shape:
        raise Ip3Error(f"time and value must be one-dimensional and of one length, not {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise Ip3Error("the waveform holds a value that is not finite")
    if not all(map(math.isfinite, (f1, f2, pin_dbm, load))):
        raise Ip3Error("frequencies, input power and load must be finite")
    if f1 <= 0 or f2 <= 0:
        raise Ip3Error(f"tone frequencies must be positive, not {f1:g} and {f2:g} Hz")
    if f1 >= f2:
        raise Ip3Error(f"f1 ({f1:g} Hz) must be below f2 ({f2:g} Hz)")
    if 2 * f1 - f2 <= 0:
        raise Ip3Error(f"2 f1 - f2 is {2 * f1 - f2:g} Hz: the tones are too far apart for a lower IM3 tone")
    if load <= 0:
        raise Ip3Error(f"load must be positive, not {load:g} ohm")

    start, step = check_grid(time)
    window = step * (time.size - 1)
    rate = 1 / step
    tones = {"f1": f1, "f2": f2, "2 f1 - f2": 2 * f1 - f2, "2 f2 - f1": 2 * f2 - f1}

    # check sampling, counting a rate within rounding of the limit as on it
    if rate <= 2 * tones["2 f2 - f1"] * (1 + 1e-9):
        raise Ip3Error(f"sampling at {rate:.6g} Hz does not resolve 2 f2 - f1 = {tones['2 f2 - f1']:.6g} Hz: "
                       f"the step must be under {1 / (2 * tones['2 f2 - f1']):.6g} s")

    # check coherence
    for name, frequency in [*tones.items(), ("the spacing", f2 - f1)]:
        periods = frequency * window
        if abs(periods - round(periods)) > COHERENCE:
            raise Ip3Error(f"the window from the first to the last sample ({window:.9g} s) holds {periods:.7f} periods "
                           f"of {name} ({frequency:.9g} Hz), not a whole number within {COHERENCE:g}")
    if round((f2 - f1) * window) < 1:
        raise Ip3Error(f"the window ({window:.9g} s) is shorter than one period of the spacing ({f2 - f1:.6g} Hz)")

    # check folding
    half_bin = 0.5 / window
    for m in range(-ORDER, ORDER + 1):
        for n in range(-ORDER, ORDER + 1):
            product = m * f1 + n * f2
            if not 0 < abs(m) + abs(n) <= ORDER or product <= 0:
                continue
            folded = abs(product - rate * round(product / rate))
            for name, frequency in tones.items():
                if abs(product - frequency) > half_bin and abs(folded - frequency) <= half_bin:
                    raise Ip3Error(f"sampling at {rate:.6g} Hz folds the product {m} f1 + {n} f2 ({product:.6g} Hz) "
                                   f"onto {name} ({frequency:.6g} Hz)")

    # transform at each tone
    weights = np.ones(time.size)
    weights[[0, -1]] = 0.5
    index = np.arange(time.size)
    amplitudes = {}
    for name, frequency in tones.items():
        phase = 2 * np.pi * frequency * (start + step * index)
        amplitudes[name] = abs(np.sum(weights * value * np.exp(-1j * phase))) * 2 / (time.size - 1)

    # check tones against floors
    swing = float(np.max(np.abs(value - value.mean())))
    for name in ("f1", "f2"):
        if amplitudes[name] == 0 or amplitudes[name] <= FLOOR * swing:
            raise Ip3Error(f"no fundamental at {name} ({tones[name]:.6g} Hz): {amplitudes[name]:.3g} V "
                           f"in a waveform that swings {swing:.3g} V")
    for name, beside in (("2 f1 - f2", "f1"), ("2 f2 - f1", "f2")):
        if amplitudes[name] <= FLOOR * amplitudes[beside]:
            raise Ip3Error(f"the IM3 tone at {name} ({tones[name]:.6g} Hz) is {amplitudes[name]:.3g} V, more than "
                           f"{-20 * math.log10(FLOOR):.0f} dB under the fundamental, so no IIP3 can be read")

    # convert to dBm
    power = {name: 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3) for name, amplitude in amplitudes.items()}
    result = {
        "p1_dbm": power["f1"],
        "p2_dbm": power["f2"],
        "im3_low_dbm": power["2 f1 - f2"],
        "im3_high_dbm": power["2 f2 - f1"],
        "iip3_low_dbm": pin_dbm + (power["f1"] - power["2 f1 - f2"]) / 2,
        "iip3_high_dbm": pin_dbm + (power["f2"] - power["2 f2 - f1"]) / 2,
    }
    result["iip3_dbm"] = min(result["iip3_low_dbm"], result["iip3_high_dbm"])
    return result


def measure_bench(folder, pairs=BENCH_PAIRS, power=BENCH_POWER, load=50.0):
    """Figures of each pair that benches/ip3.sp wrote in a folder, keyed by the lower tone in MHz."""
    results = {}
    for f1, f2, name in pairs:
        path = pathlib.Path(folder) / name
        time, value = read_waveform(path)
        try:
            results[f"{f1 / 1e6:.0f}"] = measure(time, value, f1, f2, power, load)
        except Ip3Error as error:
            raise Ip3Error(f"{path}: {error}") from None
    return results


def bench_figures(results, peaks=None):
    """The lowest IIP3 over the pairs, each pair's being the lower of its two intercepts, then each pair's figures;
    with the pairs' V_CE, the highest of any HBT over every window and over each."""
    figures = {"iip3_min_dbm": min(result["iip3_dbm"] for result in results.values())}
    for pair, result in results.items():
        for name in BENCH_FIGURES:
            figures[name.replace("_dbm", f"_{pair}_dbm")] = result[name]
    if peaks is not None:
        figures["vce_max_v"] = max(float(values.max()) for values in peaks.values())
        for pair, values in peaks.items():
            figures[f"vce_max_{pair}_v"] = float(values.max())
    return figures


def hbt_names(deck=BENCH_DECK):
    """HBTs of the deck's probe block, in the order in which it echoes their V_CE."""
    deck = pathlib.Path(deck)
    try:
        text = deck.read_text()
        found = [path for kind, path in probes.read_block(text, deck) if kind == "hbt"]
    except (OSError, UnicodeDecodeError) as error:
        raise Ip3Error(f"cannot read the deck {deck}: {getattr(error, 'strerror', None) or error}") from None
    except probes.ProbeError as error:
        raise Ip3Error(str(error)) from None
    if not found:
        raise Ip3Error(f"{deck}: the probe block holds no HBT")
    return found


def read_peaks(log, names, pairs=BENCH_PAIRS):
    """Highest V_CE of each HBT over each pair's window, from the lines that the deck echoed, as {pair: values}.

    Each pair must be echoed once, in the deck's order, with one finite value for each HBT of its probes.
    A log that reports an error or a failed analysis is refused, since the probe vector starts at 1 V for
    every device and keeps that value where a probe line failed."""
    log = pathlib.Path(log)
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Ip3Error(f"cannot read the ngspice log {log}: {getattr(error, 'strerror', None) or error}") from None
    expected = [f"{f1 / 1e6:.0f}" for f1, _, _ in pairs]
    peaks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ngspice.reports_failure(line):
            raise Ip3Error(f"{log}:{number}: ngspice reported a failure: {line.strip()[:80]!r}")
        match = VCE_LINE.match(line.strip())
        if not match:
            continue
        fields = (match.group(1) or "").split()
        if not fields:
            raise Ip3Error(f"{log}:{number}: a V_CE line without its pair: {line.strip()[:80]!r}")
        pair, values = fields[0], fields[1:]
        if pair not in expected or pair in peaks:
            raise Ip3Error(f"{log}:{number}: V_CE of pair {pair!r}, where the deck echoes {', '.join(expected)} "
                           f"once each")
        try:
            numbers = np.array([float(value) for value in values])
        except ValueError:
            raise Ip3Error(f"{log}:{number}: not a row of numbers: {line.strip()[:80]!r}") from None
        if numbers.size != len(names):
            raise Ip3Error(f"{log}:{number}: {numbers.size} V_CE values for pair {pair}, where the probes "
                           f"hold {len(names)} HBTs")
        if not np.all(np.isfinite(numbers)):
            raise Ip3Error(f"{log}:{number}: a V_CE value is not finite for pair {pair}")
        peaks[pair] = numbers
    if list(peaks) != expected:
        raise Ip3Error(f"{log}: V_CE is echoed for {', '.join(peaks) or 'no pair'}, not for {', '.join(expected)}")
    return peaks


def highest(peaks, names):
    """The HBT with the highest V_CE over every window, its pair and its value."""
    pair, values = max(peaks.items(), key=lambda item: item[1].max())
    index = int(np.argmax(values))
    return names[index], pair, float(values[index])


def bench_main(arguments):
    parser = argparse.ArgumentParser(prog="ip3.py --bench", description="IIP3 and the highest HBT V_CE of the three "
                                     "pairs of benches/ip3.sp, as its post script.")
    parser.add_argument("--bench", action="store_true", required=True)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding the pairs' files and ngspice's log, run.log ($SIGNOFF_DIR)")
    parser.add_argument("--deck", default=str(BENCH_DECK), help="the deck whose probe block names the HBTs")
    options = parser.parse_args(arguments)

    # every pair is measured before any figure is printed
    try:
        results = measure_bench(options.folder)
        names = hbt_names(options.deck)
        peaks = read_peaks(pathlib.Path(options.folder) / "run.log", names)
        figures = bench_figures(results, peaks)
    except Ip3Error as error:
        print(f"ip3: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    device, pair, value = highest(peaks, names)
    print(f"# highest V_CE: {device}, {value:.4f} V, with the pair at {pair} MHz")
    return 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if "--bench" in arguments:
        return bench_main(arguments)
    parser = argparse.ArgumentParser(description="Input third-order intercept from an ngspice two-tone transient.",
                                     epilog="ip3.py --bench [--folder DIR] measures benches/ip3.sp's pairs instead.")
    parser.add_argument("waveform", help="file written by wrdata after linearize (time, value)")
    parser.add_argument("--f1", type=float, required=True, help="lower tone, Hz")
    parser.add_argument("--f2", type=float, required=True, help="upper tone, Hz")
    parser.add_argument("--pin", type=float, required=True, help="available power of each tone, dBm")
    parser.add_argument("--load", type=float, default=50.0, help="load resistance, ohm (50)")
    options = parser.parse_args(arguments)

    try:
        time, value = read_waveform(options.waveform)
        print(f"read {time.size} samples of {options.waveform} over {(time[-1] - time[0]) * 1e9:.6g} ns", flush=True)
        result = measure(time, value, options.f1, options.f2, options.pin, options.load)
    except Ip3Error as error:
        print(f"ip3: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
