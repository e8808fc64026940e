# Wake-up figures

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

COLUMNS = ("time", "v(en)", "v(out)", "core_ma", "v(xdut.vsw)", "v(xdut.xbias.pre)", "v(xdut.xbias.bst)",
           "v(xdut.xbias.g1)")
FREQUENCY = 1.845e9

# window 1 us after EN rises, and the reference window at the end of the run that starts enabled
DELAY = 1e-6
WINDOW = 20e-9

# sliding window for the time to within 1 dB
SLIDE_WINDOW = 10 / FREQUENCY
SLIDE_STEP = 2e-9
WITHIN_DB = 1.0

# EN counts as risen or fallen at half its highest value, and must reach this much
EN_HIGH = 1.0

# the disable edge and the run after it
AFTER_FALL = 150e-9

# VCC_SW counts as up at this part of its value in the window; the boost has charged M1's gate once
# the gate stays within this part of its value at the end of the boost pulse
SUPPLY_UP = 0.9
CHARGED = 0.02


# the script's own wording of a window the fit finds too thin
WORDING = {
    "sparse": "{count} samples in the window {start_ns:.1f} to {stop_ns:.1f} ns, fewer than {needed:.0f}",
    "gap": "a gap of {gap_ps:.0f} ps in the window, more than {longest:g} of a period",
}


class WakeError(ValueError):
    pass


def read_run(path):
    """Columns of a wrdata file of the wake testbench, checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WakeError(f"no waveform at {path}")
    with path.open() as handle:
        names = handle.readline().split()
        if tuple(names) != COLUMNS:
            raise WakeError(f"{path}: columns are {names}, not {list(COLUMNS)}")
        text = handle.read()
        if not text.strip():
            raise WakeError(f"{path}: no rows under the names line")
        try:
            table = np.loadtxt(io.StringIO(text), ndmin=2)
        except ValueError as error:
            raise WakeError(f"{path}: not a table of numbers: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(COLUMNS):
        raise WakeError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise WakeError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WakeError(f"{path}: time does not increase, so this is not one transient")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def crossing(time, value, level, rising, after=-math.inf):
    """First time after a given time at which value crosses level in the given sense, interpolated."""
    above = value >= level
    changes = np.flatnonzero(above[1:] != above[:-1]) + 1
    for index in changes:
        if above[index] == rising and time[index] > after:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return None


def edges(run):
    """Times at which EN rises and then falls."""
    time, enable = run["time"], run["v(en)"]
    high = float(np.max(enable))
    if high < EN_HIGH:
        raise WakeError(f"EN reaches only {high:.3g} V")
    if enable[0] >= high / 2:
        raise WakeError("EN is already high when the run starts, so the block does not start powered down")
    rise = crossing(time, enable, high / 2, True)
    fall = crossing(time, enable, high / 2, False, rise)
    if fall is None:
        raise WakeError("EN never falls, so the disable edge is not in the run")
    if time[-1] - fall < AFTER_FALL:
        raise WakeError(f"the run ends {(time[-1] - fall) * 1e9:.0f} ns after EN falls, less than "
                        f"{AFTER_FALL * 1e9:.0f} ns")
    return rise, fall


def pulse(time, value, high, after, name):
    """Start and end of the first pulse of a logic net after a given time."""
    start = crossing(time, value, high / 2, True, after)
    end = None if start is None else crossing(time, value, high / 2, False, start)
    if start is None or end is None:
        raise WakeError(f"{name} gives no whole pulse after EN rises")
    return start, end


def precharge(run, rise, fall):
    """Timing of the one-shots against VCC_SW and M1's gate: times in ns from the rise of EN, durations in ns,
    and the precharge pulse over the charge time."""
    time = run["time"]
    supply = run["v(xdut.vsw)"]
    settled = float(np.max(supply[(time > rise) & (time < fall)]))
    up = crossing(time, supply, SUPPLY_UP * settled, True, rise)
    if settled < EN_HIGH or up is None:
        raise WakeError(f"VCC_SW does not come up after EN rises (it reaches {settled:.3g} V)")
    high = float(np.max(run["v(en)"]))
    pre = pulse(time, run["v(xdut.xbias.pre)"], high, rise, "PRE")
    boost = pulse(time, run["v(xdut.xbias.bst)"], high, rise, "BST")
    for name, found in (("PRE", pre), ("BST", boost)):
        if pulse_after(time, run[f"v(xdut.xbias.{name.lower()})"], high, found[1], time[-1]):
            raise WakeError(f"{name} fires a second time in the run, after {(found[1] - rise) * 1e9:.0f} ns")

    # charged once the gate stays within CHARGED of its value at the end of the boost
    gate = run["v(xdut.xbias.g1)"]
    target = float(np.interp(boost[1], time, gate))
    during = (time >= boost[0]) & (time <= boost[1])
    outside = np.flatnonzero(during & (np.abs(gate - target) > CHARGED * abs(target)))
    charged = float(time[outside[-1] + 1]) if outside.size else boost[0]
    charge = charged - boost[0]
    if charge <= 0:
        raise WakeError("M1's gate is charged before the boost starts")
    return {
        "supply_up_ns": (up - rise) * 1e9,
        "pulse_start_ns": (pre[0] - rise) * 1e9,
        "pulse_lag_ns": (pre[0] - up) * 1e9,
        "pulse_ns": (pre[1] - pre[0]) * 1e9,
        "boost_ns": (boost[1] - boost[0]) * 1e9,
        "charge_ns": charge * 1e9,
        "pulse_ratio": (pre[1] - pre[0]) / charge,
    }


def pulse_after(time, value, high, after, until):
    """Whether a logic net rises again between two times."""
    start = crossing(time, value, high / 2, True, after)
    return start is not None and start < until


def amplitude(time, value, start, stop):
    """Amplitude of the tone in a window, fitted with an offset and a drift."""
    try:
        return tone.amplitude(time, value, (start, stop), FREQUENCY)
    except tone.ToneError as error:
        raise WakeError(error.worded(WORDING)) from None


def mean(time, value, start, stop):
    try:
        inside = tone.samples(time, (start, stop), FREQUENCY)
    except tone.ToneError as error:
        raise WakeError(error.worded(WORDING)) from None
    t = time[inside]
    return float(np.sum(tone.weights(t) * value[inside]) / (t[-1] - t[0]))


def measure(wake, reference):
    """Figures of a wake-up run against a run that starts enabled."""
    rise, fall = edges(wake)
    start = rise + DELAY
    if start + WINDOW > fall:
        raise WakeError(f"EN falls {(fall - rise) * 1e9:.0f} ns after it rises, before the window ends")
    time = wake["time"]
    settled = amplitude(time, wake["v(out)"], start, start + WINDOW)
    core = mean(time, wake["core_ma"], start, start + WINDOW)

    # the reference starts enabled and is measured at its end
    if reference["v(en)"][0] < EN_HIGH:
        raise WakeError(f"the reference run starts with EN at {reference['v(en)'][0]:.3g} V, not enabled")
    end = reference["time"][-1]
    final = amplitude(reference["time"], reference["v(out)"], end - WINDOW, end)
    final_core = mean(reference["time"], reference["core_ma"], end - WINDOW, end)
    if final <= 0 or final_core <= 0:
        raise WakeError(f"the reference run gives an amplitude of {final:.3g} V and a core current of "
                        f"{final_core:.3g} mA")

    # first window within 1 dB of the reference
    wake_time = None
    stop = rise + SLIDE_WINDOW
    while stop <= start + WINDOW:
        found = amplitude(time, wake["v(out)"], stop - SLIDE_WINDOW, stop)
        if abs(20 * math.log10(max(found, 1e-30) / final)) <= WITHIN_DB:
            wake_time = stop - rise
            break
        stop += SLIDE_STEP

    figures = {
        "gain_error_db": abs(20 * math.log10(max(settled, 1e-30) / final)),
        **precharge(wake, rise, fall),
        "out_mv": settled * 1e3,
        "reference_mv": final * 1e3,
        "core_pct": 100 * core / final_core,
        "core_ma": core,
        "final_core_ma": final_core,
    }
    if wake_time is not None:
        figures["wake_ns"] = wake_time * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain error, core current and wake-up time of the wake testbench.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    try:
        figures = measure(read_run(folder / "run_tran1"), read_run(folder / "run_tran2"))
    except WakeError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "wake_ns" not in figures:
        print("wake: the gain does not come within 1 dB of its final value before the window")
    return 0


if __name__ == "__main__":
    sys.exit(main())
