# Tone fit over a window

import math

import numpy as np

# a fit needs this many samples per period, and no gap longer than this part of a period
SAMPLES_PER_PERIOD = 8
LONGEST_GAP = 0.25

# wording of each refusal, from the facts it carries
WORDING = {
    "input": "{reason}",
    "outside": "the window {start_ns:.1f} to {stop_ns:.1f} ns is not inside the run ({first_ns:.1f} to "
               "{last_ns:.1f} ns)",
    "short": "the window {start_ns:.1f} to {stop_ns:.1f} ns is shorter than a period at {gigahertz:g} GHz",
    "sparse": "{count} samples from {start_ns:.1f} to {stop_ns:.1f} ns, fewer than {needed:.0f} ({per_period} a "
              "period at {gigahertz:g} GHz)",
    "gap": "a gap of {gap_ps:.0f} ps from {start_ns:.1f} to {stop_ns:.1f} ns, more than {longest:g} of a period "
           "at {gigahertz:g} GHz",
}


class ToneError(ValueError):
    """A refused fit. kind names the check and facts hold its figures, so that a caller can word it its own way."""

    def __init__(self, kind, **facts):
        super().__init__(WORDING[kind].format(**facts))
        self.kind = kind
        self.facts = facts

    def worded(self, wording):
        """The message in the caller's wording where it has one for this kind, else in the fit's."""
        return wording.get(self.kind, WORDING[self.kind]).format(**self.facts)


def numbers(array, name):
    """A one-dimensional array of finite numbers, or a refusal."""
    try:
        found = np.asarray(array, dtype=float)
    except (TypeError, ValueError):
        raise ToneError("input", reason=f"{name} is not an array of numbers") from None
    if found.ndim != 1 or found.size < 2:
        raise ToneError("input", reason=f"{name} is not a column of two or more samples (shape {found.shape})")
    if not np.all(np.isfinite(found)):
        raise ToneError("input", reason=f"a {name} sample is not finite")
    return found


def samples(time, window, frequency):
    """Indices of the samples in a window (start, stop) in s, checked for density at the tone's frequency."""
    time = numbers(time, "time")
    if np.any(np.diff(time) <= 0):
        raise ToneError("input", reason="time does not increase")
    start, stop = window
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise ToneError("input", reason=f"the window {start} to {stop} s is not finite")
    if not 0 < frequency < math.inf:
        raise ToneError("input", reason=f"the tone is at {frequency} Hz, not above 0 Hz")
    facts = {"start_ns": start * 1e9, "stop_ns": stop * 1e9, "gigahertz": frequency / 1e9}

    # the window within the run, and a period long at least
    if start < time[0] or stop > time[-1]:
        raise ToneError("outside", first_ns=time[0] * 1e9, last_ns=time[-1] * 1e9, **facts)
    period = 1 / frequency
    if stop - start < period:
        raise ToneError("short", **facts)

    # count the samples, then look for gaps between them and the edges
    inside = np.flatnonzero((time >= start) & (time <= stop))
    needed = SAMPLES_PER_PERIOD * (stop - start) / period
    if inside.size < needed:
        raise ToneError("sparse", count=inside.size, needed=needed, per_period=SAMPLES_PER_PERIOD, **facts)
    bounds = np.concatenate(([start], time[inside], [stop]))
    if np.max(np.diff(bounds)) > LONGEST_GAP * period:
        raise ToneError("gap", gap_ps=np.max(np.diff(bounds)) * 1e12, longest=LONGEST_GAP, **facts)
    return inside


def weights(time):
    """Trapezoid weights of unevenly spaced samples."""
    steps = np.diff(time)
    found = np.zeros_like(time)
    found[:-1] += steps / 2
    found[1:] += steps / 2
    return found


def amplitude(time, value, window, frequency, harmonics=1, edges="window"):
    """Amplitude of a tone in a window (start, stop) in s: a weighted least-squares fit of the tone, and of its
    harmonics up to the given order, with an offset and a drift.

    The drift and the phases are taken about the middle of the window's edges, or with edges="samples" of
    its first and last samples. The amplitude is the same either way but for rounding."""
    if harmonics < 1 or edges not in ("window", "samples"):
        raise ValueError(f"harmonics={harmonics!r}, edges={edges!r}: harmonics is 1 or more, and edges "
                         f"'window' or 'samples'")
    inside = samples(time, window, frequency)
    value = numbers(value, "value")
    if value.size != np.size(time):
        raise ToneError("input", reason=f"{value.size} values for {np.size(time)} times")

    # basis of the offset, the drift and each harmonic
    t, y = np.asarray(time, dtype=float)[inside], value[inside]
    first, last = window if edges == "window" else (t[0], t[-1])
    middle = (first + last) / 2
    phase = 2 * math.pi * frequency * (t - middle)
    columns = [np.ones_like(t), (t - middle) / (last - first)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]

    # weight each sample by the time it stands for
    root = np.sqrt(weights(t))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns) * root[:, None], y * root, rcond=None)
    return float(math.hypot(solution[2], solution[3]))
