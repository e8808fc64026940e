# Wake-up post script

import importlib.util
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "wake.py"

specification = importlib.util.spec_from_file_location("wake", SCRIPT)
wake = importlib.util.module_from_spec(specification)
specification.loader.exec_module(wake)

F = wake.FREQUENCY
SUPPLY = 2.5
RISE = 20e-9
FALL = 1.05e-6
END = 1.252e-6
AMPLITUDE = 0.1
CORE = 4.0

# one-shots and M1's gate of the synthetic runs
READY = 25e-9
PRE_END = 340e-9
BOOST_END = 160e-9
GATE = 0.42
GATE_TAU = 8e-9


def grid(stop, seed=1):
    """Uneven steps of 10 to 40 ps, as a transient takes them."""
    steps = np.random.default_rng(seed).uniform(10e-12, 40e-12, int(stop / 10e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def ramp(time, start, stop, low, high, width=1e-9):
    """A logic level from low to high at start and back at stop, with edges of the given width."""
    up = np.clip((time - start) / width, 0, 1)
    down = np.clip((time - stop) / width, 0, 1)
    return low + (high - low) * (up - down)


def run(envelope=lambda t: np.ones_like(t), stop=END, fall=FALL, seed=1, extra_pre=None):
    """A wake-up run: EN rises at 20 ns and falls at 1.05 us, the tone's amplitude follows the envelope
    from the rise, and the core current with it."""
    time = grid(stop, seed)
    on = np.where(time > RISE, envelope(np.maximum(time - RISE, 0)), 0.0)
    on = np.where(time > fall, 0.0, on)
    pre = ramp(time, READY, PRE_END, 0, SUPPLY)
    if extra_pre is not None:
        pre = pre + ramp(time, extra_pre, extra_pre + 50e-9, 0, SUPPLY)
    return {
        "time": time,
        "v(en)": ramp(time, RISE - 0.5e-9, fall - 0.5e-9, 0, SUPPLY),
        "v(out)": AMPLITUDE * on * np.sin(2 * math.pi * F * time + 0.3),
        "core_ma": CORE * on,
        "v(xdut.vsw)": ramp(time, 21e-9, fall, 0, SUPPLY, 4e-9),
        "v(xdut.xbias.pre)": pre,
        "v(xdut.xbias.bst)": ramp(time, READY, BOOST_END, 0, SUPPLY),
        "v(xdut.xbias.g1)": np.where(time > READY, GATE * (1 - np.exp(-(time - READY) / GATE_TAU)), 0.0),
    }


def reference(scale=1.0, seed=2):
    time = grid(100e-9, seed)
    return {
        "time": time,
        "v(en)": np.full_like(time, SUPPLY),
        "v(out)": AMPLITUDE * scale * np.sin(2 * math.pi * F * time + 1.1),
        "core_ma": np.full_like(time, CORE * scale),
        "v(xdut.vsw)": np.full_like(time, SUPPLY),
        "v(xdut.xbias.pre)": np.zeros_like(time),
        "v(xdut.xbias.bst)": np.zeros_like(time),
        "v(xdut.xbias.g1)": np.full_like(time, GATE),
    }


def settling(tau):
    return lambda t: 1 - np.exp(-t / tau)


def write(path, columns):
    names = wake.COLUMNS
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.12e")


# Figures by hand

def test_settling_envelope_by_hand():
    figures = wake.measure(run(settling(300e-9)), reference())
    print(figures)

    # The window's middle is 1.0103 us after the rise: 1 - exp(-1010.3 / 300) = 0.96555
    assert figures["gain_error_db"] == pytest.approx(-20 * math.log10(0.96555), abs=0.003)
    assert figures["core_pct"] == pytest.approx(96.555, abs=0.05)
    assert figures["reference_mv"] == pytest.approx(100.0, rel=1e-4)

    # within 1 dB once 1 - exp(-t / 300 ns) reaches 0.8913: 665 ns, plus half a window and a step at most
    assert 665 < figures["wake_ns"] < 665 + 2.8 + 2.1


def test_one_shot_timing_by_hand():
    figures = wake.measure(run(), reference())
    print(figures)

    # EN crosses half its level at 20 ns; VCC_SW passes 90% at 21 + 3.6 ns
    assert figures["supply_up_ns"] == pytest.approx(4.6, abs=0.05)
    assert figures["pulse_start_ns"] == pytest.approx(5.5, abs=0.05)
    assert figures["pulse_ns"] == pytest.approx(315, abs=0.05)
    assert figures["boost_ns"] == pytest.approx(135, abs=0.05)

    # the gate stays within 2% from 8 ns ln(50) = 31.3 ns after it starts at 25 ns, 0.5 ns before BST
    # crosses half its level
    assert figures["charge_ns"] == pytest.approx(8 * math.log(50) - 0.5, abs=0.1)
    assert figures["pulse_ratio"] == pytest.approx(315 / (8 * math.log(50) - 0.5), rel=0.005)


@pytest.mark.parametrize("level, expected", [(0.5, 20 * math.log10(2)), (2.0, 20 * math.log10(2))])
def test_gain_error_counts_both_senses(level, expected):
    figures = wake.measure(run(lambda t: np.full_like(t, level)), reference())
    assert figures["gain_error_db"] == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_gain_error_against_a_reference_of_either_size(scale):
    figures = wake.measure(run(), reference(scale))
    assert figures["gain_error_db"] == pytest.approx(abs(20 * math.log10(scale)), abs=0.002)
    assert figures["core_pct"] == pytest.approx(100 / scale, rel=1e-4)


@pytest.mark.parametrize("error_db, above", [(1.01, True), (0.99, False)])
def test_gain_error_just_either_side_of_1_db(error_db, above):
    level = 10 ** (-error_db / 20)
    figures = wake.measure(run(lambda t: np.full_like(t, level)), reference())
    assert (figures["gain_error_db"] > 1) == above


@pytest.mark.parametrize("level, above", [(0.899, False), (0.901, True)])
def test_core_current_just_either_side_of_90_percent(level, above):
    figures = wake.measure(run(lambda t: np.full_like(t, level)), reference())
    assert (figures["core_pct"] > 90) == above


@pytest.mark.parametrize("ready, late", [(24.1e-9, False), (24.9e-9, True)])
def test_pulse_just_either_side_of_vcc_sw_up(ready, late):
    # VCC_SW passes 90% at 24.6 ns; PRE crosses half its level 0.5 ns after it starts
    early = run()
    early["v(xdut.xbias.pre)"] = ramp(early["time"], ready - 0.5e-9, PRE_END, 0, SUPPLY)
    figures = wake.measure(early, reference())
    assert (figures["pulse_lag_ns"] > 0) == late


def test_window_is_1_us_after_the_rise():
    # full gain only from 995 to 1025 ns after the rise, half elsewhere: a window anywhere else reads 6 dB
    def envelope(t):
        return np.where((t > 995e-9) & (t < 1025e-9), 1.0, 0.5)

    figures = wake.measure(run(envelope), reference())
    assert figures["gain_error_db"] == pytest.approx(0, abs=0.002)


def test_gain_that_never_settles_gives_no_wake_time():
    figures = wake.measure(run(lambda t: np.full_like(t, 0.5)), reference())
    assert "wake_ns" not in figures


# Refusals

def test_en_that_never_falls_fails():
    with pytest.raises(wake.WakeError, match="never falls"):
        wake.measure(run(fall=2e-6), reference())


def test_run_that_ends_soon_after_the_fall_fails():
    with pytest.raises(wake.WakeError, match="ns after EN falls"):
        wake.measure(run(stop=FALL + 100e-9), reference())


def test_en_that_falls_before_the_window_fails():
    with pytest.raises(wake.WakeError, match="before the window ends"):
        wake.measure(run(fall=1.0e-6), reference())


def test_run_that_starts_enabled_fails():
    enabled = run()
    enabled["v(en)"] = np.full_like(enabled["time"], SUPPLY)
    with pytest.raises(wake.WakeError, match="already high"):
        wake.measure(enabled, reference())


def test_reference_that_starts_disabled_fails():
    disabled = reference()
    disabled["v(en)"][:] = 0.0
    with pytest.raises(wake.WakeError, match="not enabled"):
        wake.measure(run(), disabled)


def test_sparse_samples_fail():
    sparse = run()
    keep = np.zeros(sparse["time"].size, dtype=bool)
    keep[::8] = True
    keep[-1] = True
    thinned = {name: values[keep] for name, values in sparse.items()}
    with pytest.raises(wake.WakeError, match="samples in the window|a gap of"):
        wake.measure(thinned, reference())


def test_a_second_precharge_pulse_fails():
    with pytest.raises(wake.WakeError, match="PRE fires a second time"):
        wake.measure(run(extra_pre=FALL + 20e-9), reference())


def test_a_supply_that_stays_down_fails():
    down = run()
    down["v(xdut.vsw)"][:] = 0.0
    with pytest.raises(wake.WakeError, match="VCC_SW does not come up"):
        wake.measure(down, reference())


def test_a_missing_pulse_fails():
    quiet = run()
    quiet["v(xdut.xbias.bst)"][:] = 0.0
    with pytest.raises(wake.WakeError, match="BST gives no whole pulse"):
        wake.measure(quiet, reference())


def test_thin_windows_keep_the_script_wording():
    # every third sample of the 10 to 40 ps grid leaves about 270 in the 20 ns window, where 295 are needed
    thin = run()
    keep = np.zeros(thin["time"].size, dtype=bool)
    keep[::3] = True
    keep[-1] = True
    with pytest.raises(wake.WakeError) as refused:
        wake.measure({name: values[keep] for name, values in thin.items()}, reference())
    print(f"wake's words: {refused.value}")
    assert re.fullmatch(r"\d+ samples in the window 1020\.0 to 1040\.0 ns, fewer than 295", str(refused.value))

    # a hole of 150 ps in the window leaves a gap of 150 to 230 ps, more than 135.5 ps
    gap = run()
    keep = (gap["time"] < 1.03e-6) | (gap["time"] > 1.03e-6 + 150e-12)
    with pytest.raises(wake.WakeError) as refused:
        wake.measure({name: values[keep] for name, values in gap.items()}, reference())
    print(f"wake's words: {refused.value}")
    assert re.fullmatch(r"a gap of \d+ ps in the window, more than 0\.25 of a period", str(refused.value))


# Files and command line

def test_file_round_trip(tmp_path):
    write(tmp_path / "run_tran1", run(settling(300e-9)))
    figures = wake.measure(wake.read_run(tmp_path / "run_tran1"), reference())
    assert figures["gain_error_db"] == pytest.approx(-20 * math.log10(0.96555), abs=0.003)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("v(out)", "v(rfout)", 1), "columns are"),
    (lambda text: text.replace("\n", "\nnot a number row\n", 3), "not a table of numbers"),
    (lambda text: text.split("\n", 1)[0] + "\n", "rows"),
    (lambda text: text.replace("e-", "e+", 50), "time does not increase|not finite"),
])
def test_garbled_files_fail(tmp_path, edit, message):
    path = tmp_path / "run_tran1"
    write(path, run())
    path.write_text(edit(path.read_text()))
    with pytest.raises(wake.WakeError, match=message):
        wake.read_run(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(wake.WakeError, match="no waveform"):
        wake.read_run(tmp_path / "run_tran1")


def command(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--folder", str(folder)], capture_output=True, text=True)


def test_command_line_prints_the_figures(tmp_path):
    write(tmp_path / "run_tran1", run(settling(300e-9)))
    write(tmp_path / "run_tran2", reference())
    result = command(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert "gain_error_db = 0.30" in result.stdout
    assert "pulse_ratio = " in result.stdout


def test_command_line_without_the_reference_fails(tmp_path):
    write(tmp_path / "run_tran1", run())
    result = command(tmp_path)
    assert result.returncode == 2
    assert "no waveform" in result.stderr
    assert "gain_error_db" not in result.stdout


# The shared tone fit

# the fit module that the script imported
tone = wake.tone
GIGAHERTZ = 1e9


def uneven(stop=50e-9, seed=3):
    steps = np.random.default_rng(seed).uniform(10e-12, 40e-12, int(stop / 10e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def dense(holes=(), stop=20e-9):
    """Samples every 25 ps, with no sample inside each hole (start, end) but one at each of its ends."""
    time = np.linspace(0, stop, round(stop / 25e-12) + 1)
    for start, end in holes:
        time = np.concatenate((time[(time < start) | (time > end)], [start, end]))
    return np.sort(time)


def sine(time, amplitude=0.05, frequency=GIGAHERTZ):
    return amplitude * np.sin(2 * math.pi * frequency * time + 0.4)


def test_tone_with_offset_and_drift_by_hand():
    # 50 mV at 1 GHz on 0.25 V rising 3 mV a ns, over 20.25 periods of uneven samples: the model holds
    # the signal exactly, so the fit gives 50 mV up to rounding, about either middle
    time = uneven()
    value = 0.25 + 3e6 * time + sine(time)
    window = (3.3e-9, 23.55e-9)
    about_window = tone.amplitude(time, value, window, GIGAHERTZ)
    about_samples = tone.amplitude(time, value, window, GIGAHERTZ, edges="samples")
    print(f"tone fit: {about_window * 1e3:.12f} mV about the window, {about_samples * 1e3:.12f} mV about its "
          f"samples; by hand 50")
    assert about_window == pytest.approx(0.05, rel=1e-12)
    assert about_samples == pytest.approx(0.05, rel=1e-12)


def test_harmonics_stay_out_of_the_tone():
    # a third harmonic of 20 mV leaks some 35 uV into a fit of the tone alone over 20.25 periods
    time = uneven()
    phase = 2 * math.pi * GIGAHERTZ * time
    value = 0.25 + 3e6 * time + sine(time) + 0.02 * np.sin(3 * phase + 0.2)
    window = (3.3e-9, 23.55e-9)
    alone = tone.amplitude(time, value, window, GIGAHERTZ)
    with_harmonics = tone.amplitude(time, value, window, GIGAHERTZ, harmonics=3)
    print(f"tone with a third harmonic: {alone * 1e3:.6f} mV fitted alone, {with_harmonics * 1e3:.9f} mV with "
          f"its harmonics; by hand 50")
    assert with_harmonics == pytest.approx(0.05, rel=1e-12)
    assert abs(alone - 0.05) > 1e-5


def test_trapezoid_weights_by_hand():
    # steps of 1 and 2 s: half a step at each end, the mean of both in the middle
    found = tone.weights(np.array([0.0, 1.0, 3.0]))
    print(f"weights of 0, 1, 3 s: {found}")
    assert list(found) == [0.5, 1.5, 1.0]


@pytest.mark.parametrize("count, refused", [(80, True), (81, False)])
def test_samples_just_either_side_of_8_a_period(count, refused):
    # 10.05 periods need 80.4 samples; the window's own samples sit at its edges, its neighbours 1 ns off
    start, stop = 5e-9, 15.05e-9
    time = np.concatenate(([0.0, 4e-9], np.linspace(start, stop, count), [16e-9, 20e-9]))
    if refused:
        with pytest.raises(tone.ToneError, match=f"{count} samples from 5.0 to 15.0 ns, fewer than 80 ") as error:
            tone.samples(time, (start, stop), GIGAHERTZ)
        assert error.value.kind == "sparse"
    else:
        assert tone.samples(time, (start, stop), GIGAHERTZ).size == count
    print(f"{count} samples over 10.05 periods {'refused' if refused else 'accepted'}")


@pytest.mark.parametrize("place", ["start", "middle", "end"])
@pytest.mark.parametrize("gap, refused", [(0.26e-9, True), (0.24e-9, False)])
def test_gap_just_either_side_of_a_quarter_period(place, gap, refused):
    # a hole at an edge runs from 100 ps outside the window, so the gap is between the edge and a sample
    start, stop = 5e-9, 15e-9
    hole = {"start": (start - 0.1e-9, start + gap), "middle": (10e-9, 10e-9 + gap),
            "end": (stop - gap, stop + 0.1e-9)}[place]
    time = dense([hole])
    value = sine(time)
    if refused:
        with pytest.raises(tone.ToneError, match=r"a gap of 260 ps from 5.0 to 15.0 ns, more than 0.25 of a period "
                                                 r"at 1 GHz") as error:
            tone.amplitude(time, value, (start, stop), GIGAHERTZ)
        assert error.value.kind == "gap"
    else:
        assert tone.amplitude(time, value, (start, stop), GIGAHERTZ) == pytest.approx(0.05, rel=1e-9)
    print(f"a gap of {gap * 1e12:.0f} ps at the window's {place} {'refused' if refused else 'accepted'}")



@pytest.mark.parametrize("first, second", [(0.26e-9, 0.2e-9), (0.2e-9, 0.26e-9)])
def test_the_longest_gap_is_the_one_refused(first, second):
    time = dense([(7e-9, 7e-9 + first), (12e-9, 12e-9 + second)])
    with pytest.raises(tone.ToneError, match="a gap of 260 ps from") as error:
        tone.samples(time, (5e-9, 15e-9), GIGAHERTZ)
    print(f"gaps of {first * 1e12:.0f} then {second * 1e12:.0f} ps: {error.value}")

@pytest.mark.parametrize("window, refused", [
    ((-1e-12, 10e-9), True), ((0.0, 10e-9), False), ((10e-9, 20e-9 + 1e-12), True), ((10e-9, 20e-9), False)])
def test_window_just_either_side_of_the_run(window, refused):
    time = dense()
    if refused:
        with pytest.raises(tone.ToneError, match=r"is not inside the run \(0.0 to 20.0 ns\)"):
            tone.amplitude(time, sine(time), window, GIGAHERTZ)
    else:
        assert tone.amplitude(time, sine(time), window, GIGAHERTZ) == pytest.approx(0.05, rel=1e-9)
    print(f"window {window[0] * 1e9:g} to {window[1] * 1e9:g} ns in a run of 0 to 20 ns "
          f"{'refused' if refused else 'accepted'}")


@pytest.mark.parametrize("periods, refused", [(0.99, True), (1.01, False), (-1.0, True)])
def test_window_just_either_side_of_a_period(periods, refused):
    time = dense()
    window = (5e-9, 5e-9 + periods * 1e-9)
    if refused:
        with pytest.raises(tone.ToneError, match="shorter than a period at 1 GHz"):
            tone.amplitude(time, sine(time), window, GIGAHERTZ)
    else:
        assert tone.amplitude(time, sine(time), window, GIGAHERTZ) == pytest.approx(0.05, rel=1e-6)
    print(f"a window of {periods:g} periods {'refused' if refused else 'accepted'}")


def garbled(case):
    """Time, value, window and frequency of a fit with one garbled input."""
    time = dense()
    value = sine(time)
    window = (5e-9, 15e-9)
    frequency = GIGAHERTZ
    if case == "no time":
        time = None
    if case == "no samples":
        time, value = np.array([]), np.array([])
    if case == "text":
        value = ["0.1"] * 400 + ["volts"] + ["0.1"] * (time.size - 401)
    if case == "value not finite":
        value = value.copy()
        value[400] = math.nan
    if case == "time not finite":
        time = time.copy()
        time[400] = math.inf
    if case == "time going back":
        time = time.copy()
        time[400], time[401] = time[401], time[400]
    if case == "short value":
        value = value[:-1]
    if case == "window not finite":
        window = (5e-9, math.nan)
    if case == "no frequency":
        frequency = 0.0
    return time, value, window, frequency


@pytest.mark.parametrize("case, message", [
    ("no time", "time is not a column"),
    ("no samples", "time is not a column"),
    ("text", "value is not an array of numbers"),
    ("value not finite", "a value sample is not finite"),
    ("time not finite", "a time sample is not finite"),
    ("time going back", "time does not increase"),
    ("short value", "800 values for 801 times"),
    ("window not finite", "window 5e-09 to nan s is not finite"),
    ("no frequency", "the tone is at 0.0 Hz, not above 0 Hz"),
])
def test_missing_or_garbled_input_fails(case, message):
    with pytest.raises(tone.ToneError, match=message) as error:
        tone.amplitude(*garbled(case))
    assert error.value.kind == "input"
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("options", [{"harmonics": 0}, {"edges": "middle"}])
def test_unknown_fit_options_fail(options):
    time = dense()
    with pytest.raises(ValueError, match="harmonics is 1 or more"):
        tone.amplitude(time, sine(time), (5e-9, 15e-9), GIGAHERTZ, **options)
    print(f"{options} refused")


def test_refusals_in_a_callers_words():
    time = dense([(10e-9, 10.3e-9)])
    with pytest.raises(tone.ToneError) as error:
        tone.samples(time, (5e-9, 15e-9), GIGAHERTZ)
    print(f"the fit's words: {error.value}; wake's: {error.value.worded(wake.WORDING)}")
    assert error.value.worded(wake.WORDING) == "a gap of 300 ps in the window, more than 0.25 of a period"
    assert error.value.worded({"sparse": "thin"}) == str(error.value)
