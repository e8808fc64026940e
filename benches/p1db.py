# Output 1 dB compression

import argparse
import io
import math
import os
import pathlib
import sys

import numpy as np

# the tone fit sits beside this script, which tests also load by its path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tone  # noqa: E402

COLUMNS = ("time", "v(level)", "v(src)", "v(out)")

# the deck's three sweeps, in its order
SWEEPS = (("run_1.71e9", 1.71e9), ("run_1.845e9", 1.845e9), ("run_1.98e9", 1.98e9))

# source and load resistance of the deck
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0

# each level is measured over the last WINDOW of its step, which must hold the level SETTLE before that
WINDOW = 10e-9
SETTLE = 5e-9

# harmonics fitted beside the tone, so that the output's distortion stays out of its amplitude
HARMONICS = 3

# the small-signal gain is the lowest level's; every level up to LOW_END dB above it, at least
# LOW_LEVELS of them with the lowest, must stay within FLAT dB of it
LOW_END = 8.0
LOW_LEVELS = 3
FLAT = 0.05

# the fitted source must give its level's available power within this, in dB
SOURCE_TOLERANCE = 0.01

COMPRESSION = 1.0


class P1dbError(ValueError):
    pass


def read_run(path):
    """Columns of a wrdata file of the p1db testbench, checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise P1dbError(f"no waveform at {path}")
    try:
        with path.open() as handle:
            names = handle.readline().split()
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise P1dbError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None
    if tuple(names) != COLUMNS:
        raise P1dbError(f"{path}: columns are {names}, not {list(COLUMNS)}")
    if not text.strip():
        raise P1dbError(f"{path}: no rows under the names line")
    try:
        table = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise P1dbError(f"{path}: not a table of numbers: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(COLUMNS):
        raise P1dbError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise P1dbError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise P1dbError(f"{path}: time does not increase, so this is not one transient")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def steps(time, level):
    """Level and end time of each step of the sweep. A step is a run of samples at one level; the level
    moves on every sample between steps, so such a run has a single sample there."""
    changes = np.flatnonzero(level[1:] != level[:-1]) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [level.size])) - 1
    found = []
    for start, stop in zip(starts, stops):
        if stop == start:
            continue
        length = time[stop] - time[start]
        if length < SETTLE + WINDOW:
            raise P1dbError(f"the step at {level[start]:.4g} dBm lasts {length * 1e9:.3g} ns, less than "
                            f"{(SETTLE + WINDOW) * 1e9:.3g} ns")
        found.append((float(level[start]), float(time[stop])))
    if len(found) < LOW_LEVELS + 1:
        raise P1dbError(f"{len(found)} steps of constant level, fewer than {LOW_LEVELS + 1}")
    for (low, _), (high, _) in zip(found, found[1:]):
        if high <= low:
            raise P1dbError(f"the level goes from {low:.4g} to {high:.4g} dBm, so the sweep does not rise")
    return found


def amplitude(time, value, window, frequency):
    """Amplitude of the tone in a window: a fit of the tone and its harmonics with an offset and a drift,
    taken about the window's first and last samples."""
    try:
        return tone.amplitude(time, value, window, frequency, harmonics=HARMONICS, edges="samples")
    except tone.ToneError as error:
        raise P1dbError(str(error)) from None


def dbm(watts):
    return 10 * math.log10(max(watts, 1e-30) / 1e-3)


def gains(run, frequency):
    """Level and transducer gain of each step of a sweep, in dBm and dB."""
    time = run["time"]
    found = []
    for level, end in steps(time, run["v(level)"]):
        window = (end - WINDOW, end)
        source = amplitude(time, run["v(src)"], window, frequency)
        available = dbm(source ** 2 / (8 * SOURCE_OHMS))
        if abs(available - level) > SOURCE_TOLERANCE:
            raise P1dbError(f"the source's tone at {frequency / 1e9:g} GHz gives {available:.4g} dBm at the "
                            f"{level:.4g} dBm step, so the sweep is not at that frequency")
        output = dbm(amplitude(time, run["v(out)"], window, frequency) ** 2 / (2 * LOAD_OHMS))
        found.append((level, output - available))
    return found


def compression(found, frequency):
    """Small-signal gain, and the input and output power at which the gain has dropped by 1 dB, from
    the input powers and gains of a sweep."""
    name = f"{frequency / 1e9:g} GHz"
    inputs = np.array([power for power, _ in found])
    gain = np.array([value for _, value in found])
    small = gain[0]
    low = inputs <= inputs[0] + LOW_END
    if np.count_nonzero(low) < LOW_LEVELS:
        raise P1dbError(f"{name}: {np.count_nonzero(low)} levels within {LOW_END:g} dB of the lowest, fewer "
                        f"than {LOW_LEVELS}")
    spread = float(np.max(np.abs(gain[low] - small)))
    if spread > FLAT:
        raise P1dbError(f"{name}: the gain moves by {spread:.3g} dB from {inputs[0]:.4g} to "
                        f"{inputs[low][-1]:.4g} dBm, more than {FLAT:g} dB, so the sweep starts above small signal")
    drop = small - gain
    past = np.flatnonzero(drop > COMPRESSION)
    if not past.size:
        raise P1dbError(f"{name}: the gain never drops by {COMPRESSION:g} dB: {drop[-1]:.3g} dB at "
                        f"{inputs[-1]:.4g} dBm, the top of the sweep")
    index = past[0]
    fraction = (COMPRESSION - drop[index - 1]) / (drop[index] - drop[index - 1])
    input_point = inputs[index - 1] + fraction * (inputs[index] - inputs[index - 1])
    return {"gain_db": float(small), "ip1db_dbm": float(input_point),
            "op1db_dbm": float(input_point + small - COMPRESSION)}


def measure(folder):
    """Figures of the three sweeps: the lowest OP1dB, and each frequency's OP1dB, input P1dB and
    small-signal gain."""
    folder = pathlib.Path(folder)
    each = {}
    for name, frequency in SWEEPS:
        each[frequency] = compression(gains(read_run(folder / name), frequency), frequency)
    figures = {"op1db_dbm": min(found["op1db_dbm"] for found in each.values())}
    for frequency, found in each.items():
        megahertz = f"{frequency / 1e6:.0f}mhz"
        figures[f"op1db_{megahertz}_dbm"] = found["op1db_dbm"]
        figures[f"ip1db_{megahertz}_dbm"] = found["ip1db_dbm"]
        figures[f"gain_{megahertz}_db"] = found["gain_db"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output 1 dB compression point of the p1db testbench.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder)
    except P1dbError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
