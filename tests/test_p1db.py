# Compression post script

import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "p1db.py"
BENCH = ROOT / "benches" / "p1db.sp"

specification = importlib.util.spec_from_file_location("p1db", SCRIPT)
p1db = importlib.util.module_from_spec(specification)
specification.loader.exec_module(p1db)

FREQUENCIES = [frequency for _, frequency in p1db.SWEEPS]

# the deck's sweep: levels in dBm and the length of each step, each level reached over the first 1 ns
LEVELS = [-40, -36, -32, -28, -24, -21] + list(range(-18, -7))
LENGTHS = [20e-9] * 6 + [80e-9] * 11
RAMP = 1e-9

# amplitude of a tone of 0 dBm available from 50 ohm
VOLTS_0DBM = math.sqrt(8 * 50 * 1e-3)

GAIN = 20.0


def grid(stop, seed=1, shortest=8e-12, longest=20e-12):
    """Uneven steps, as a transient takes them."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def schedule(levels=LEVELS, lengths=LENGTHS):
    """Corners of the level's piecewise-linear source, as in the deck."""
    ends = np.cumsum(lengths)
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        times += [ends[index - 1], ends[index - 1] + RAMP]
        values += [levels[index - 1], levels[index]]
    times.append(ends[-1])
    values.append(levels[-1])
    return np.array(times), np.array(values, dtype=float)


def sweep(drop, frequency, levels=LEVELS, lengths=LENGTHS, seed=1, settle=0.0, gain=GAIN, **spacing):
    """A sweep whose transducer gain is gain less drop(level) dB, with the output's third harmonic at
    a tenth of its tone; the tone's amplitude follows a change of level with the time constant settle."""
    corners, values = schedule(levels, lengths)
    time = grid(corners[-1], seed, **spacing)
    level = np.interp(time, corners, values)
    source = VOLTS_0DBM * 10 ** (level / 20)
    target = source / 2 * 10 ** ((gain - drop(level)) / 20)
    amplitude = target.copy()
    if settle:
        for index in range(1, time.size):
            decay = math.exp(-(time[index] - time[index - 1]) / settle)
            amplitude[index] = target[index] + (amplitude[index - 1] - target[index]) * decay
    phase = 2 * math.pi * frequency * time
    output = amplitude * (np.sin(phase + 0.7) + 0.1 * np.sin(3 * phase + 0.2))
    return {"time": time, "v(level)": level, "v(src)": source * np.sin(phase), "v(out)": output}


def write(path, columns):
    table = np.column_stack([columns[name] for name in p1db.COLUMNS])
    np.savetxt(path, table, header=" ".join(p1db.COLUMNS), comments="", fmt="%.10e")


def write_sweeps(folder, drops, **options):
    for (name, frequency), drop in zip(p1db.SWEEPS, drops):
        write(pathlib.Path(folder) / name, sweep(drop, frequency, **options))


def knee(start, slope=1.0):
    """A gain flat up to a level, then falling by slope dB a dB."""
    return lambda level: slope * np.maximum(level - start, 0.0)


def rapp(input_1db, smoothness=2):
    """Rapp's limiter, output over linear output (1 + u^2p)^(-1/2p) with u the input over the limit,
    as a gain drop in dB, with its limit put where the drop is 1 dB at input_1db dBm."""
    u_1db = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))

    def drop(level):
        u = u_1db * 10 ** ((level - input_1db) / 20)
        return 10 / smoothness * np.log10(1 + u ** (2 * smoothness))

    return drop


def command(folder, environment=None):
    arguments = [sys.executable, str(SCRIPT)] + ([] if environment else ["--folder", str(folder)])
    return subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, **(environment or {})))


# Figures by hand

def test_rapp_limiter_by_hand():
    # With p = 2 the drop is 5 log10(1 + u^4), and u^4 = 10^0.2 - 1 = 0.58489 at 1 dB. At 0.6 dB
    # below the 1 dB point u^4 = 0.58489 * 10^-0.12 = 0.44369, a drop of 0.79737 dB; at 0.4 dB above,
    # 0.58489 * 10^0.08 = 0.70320, 1.15632 dB. Between the steps at -16 and -15 dBm the line crosses
    # 1 dB at -16 + 0.20264 / 0.35896 = -15.43549 dBm, 0.035 dB under the curve's -15.4 dBm. At
    # -40 dBm u^4 is 7.0e-6, so the small-signal gain is 20 dB less 0.00002 dB.
    found = p1db.compression(p1db.gains(sweep(rapp(-15.4), 1.845e9, settle=1e-9), 1.845e9), 1.845e9)
    print(f"Rapp p = 2, 1 dB at -15.4 dBm: gain {found['gain_db']:.5f} dB, input P1dB {found['ip1db_dbm']:.5f} "
          f"dBm, OP1dB {found['op1db_dbm']:.5f} dBm; by hand 19.99998, -15.43549, 3.56449")
    assert found["gain_db"] == pytest.approx(19.99998, abs=2e-4)
    assert found["ip1db_dbm"] == pytest.approx(-15.43549, abs=2e-3)
    assert found["op1db_dbm"] == pytest.approx(3.56449, abs=2e-3)


def test_cubic_limiter_by_hand():
    # y = a1 x - a3 x^3 on the input x = v(src) / 2 gives a tone of a1 X - 3/4 a3 X^3, 1 dB under
    # a1 X at X^2 = 4/3 (1 - 10^-0.05) a1 / a3 = 0.14505 a1 / a3. With the 1 dB point at -14.5 dBm,
    # X = 0.63246 * 10^(-14.5 / 20) / 2 = 0.059465 V, and with a1 = 10 (20 dB) the output is
    # 1 dB down at -14.5 + 20 - 1 = 4.5 dBm. The lowest step, 25.5 dB below, already reads 0.003 dB
    # low, and the line between steps 1 dB apart bends from the curve by some 0.03 dB, so the figure
    # lands within 0.1 dB.
    frequency = 1.71e9
    a1 = 10.0
    x_1db = VOLTS_0DBM * 10 ** (-14.5 / 20) / 2
    a3 = 4 / 3 * (1 - 10 ** -0.05) * a1 / x_1db ** 2
    corners, values = schedule()
    time = grid(corners[-1])
    level = np.interp(time, corners, values)
    source = VOLTS_0DBM * 10 ** (level / 20) * np.sin(2 * math.pi * frequency * time)
    x = source / 2
    run = {"time": time, "v(level)": level, "v(src)": source, "v(out)": a1 * x - a3 * x ** 3}
    found = p1db.compression(p1db.gains(run, frequency), frequency)
    print(f"cubic limiter, 1 dB at -14.5 dBm: gain {found['gain_db']:.4f} dB, input P1dB {found['ip1db_dbm']:.4f} "
          f"dBm, OP1dB {found['op1db_dbm']:.4f} dBm; by hand 20, -14.5, 4.5")
    assert found["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert found["ip1db_dbm"] == pytest.approx(-14.5, abs=0.1)
    assert found["op1db_dbm"] == pytest.approx(4.5, abs=0.1)


@pytest.mark.parametrize("lowest", [0, 1, 2])
def test_lowest_frequency_gives_the_figure(tmp_path, lowest):
    # drops of 1 dB a dB from knees at -19, -17 and -15 dBm reach 1 dB a dB later: OP1dB of
    # -18 + 19 = 1, 3 and 5 dBm, the lowest moved to each frequency in turn
    starts = [-17, -15]
    starts.insert(lowest, -19)
    write_sweeps(tmp_path, [knee(start) for start in starts])
    figures = p1db.measure(tmp_path)
    print(f"lowest at {FREQUENCIES[lowest] / 1e9:g} GHz: {figures}")
    assert figures["op1db_dbm"] == pytest.approx(1.0, abs=1e-4)
    for start, frequency in zip(starts, FREQUENCIES):
        megahertz = f"{frequency / 1e6:.0f}mhz"
        assert figures[f"op1db_{megahertz}_dbm"] == pytest.approx(start + 1 + GAIN - 1, abs=1e-4)
        assert figures[f"ip1db_{megahertz}_dbm"] == pytest.approx(start + 1, abs=1e-4)
        assert figures[f"gain_{megahertz}_db"] == pytest.approx(GAIN, abs=1e-4)


@pytest.mark.parametrize("start, expected", [(-17.01, -0.01), (-16.99, 0.01)])
def test_just_either_side_of_0_dbm(tmp_path, start, expected):
    # With a gain of 17 dB, a knee at -17.01 dBm puts the drop at 0.01 and 1.01 dB on the steps at -17
    # and -16 dBm: 1 dB at -16.01 dBm in, -16.01 + 17 - 1 = -0.01 dBm out; a knee at -16.99 dBm gives
    # 0.99 and 1.99 dB on the steps at -16 and -15 dBm: 1 dB at -15.99 dBm in, +0.01 dBm out. The other
    # two frequencies compress 1 and 2 dB later.
    write_sweeps(tmp_path, [knee(start + 2), knee(start), knee(start + 1)], gain=17.0)
    result = command(tmp_path)
    print(f"knee at {start} dBm: {result.stdout.splitlines()[0]}, by hand {expected:+.2f} dBm")
    assert result.returncode == 0, result.stderr
    figure = float(re.search(r"^op1db_dbm = (\S+)$", result.stdout, re.MULTILINE).group(1))
    assert figure == pytest.approx(expected, abs=1e-4)
    assert (figure >= 0) == (expected > 0)


def test_gain_expansion_before_compression(tmp_path):
    # the gain rises by 0.3 dB from -22 to -19 dBm, then falls 1 dB a dB from -18 dBm: the first
    # level 1 dB under the small-signal gain is -18 + 1.3 = -16.7 dBm
    def drop(level):
        rise = -0.1 * np.clip(level + 22, 0, 3)
        return rise + np.maximum(level + 18, 0)

    found = p1db.compression(p1db.gains(sweep(drop, 1.98e9), 1.98e9), 1.98e9)
    print(f"expansion then compression: input P1dB {found['ip1db_dbm']:.4f} dBm, by hand -16.7")
    assert found["ip1db_dbm"] == pytest.approx(-16.7, abs=1e-4)


# Refusals

def test_sweep_that_never_compresses_fails():
    with pytest.raises(p1db.P1dbError, match="never drops by 1 dB"):
        p1db.compression(p1db.gains(sweep(knee(-10, 0.1), 1.71e9), 1.71e9), 1.71e9)
    print("a gain 0.6 dB down at the top of the sweep fails")


@pytest.mark.parametrize("drop, case", [
    (lambda level: 0.02 * (level + 40), "compression from the lowest level"),
    (lambda level: -0.02 * np.minimum(level + 40, 10), "expansion from the lowest level"),
])
def test_gain_that_is_not_flat_at_the_low_end_fails(drop, case):
    # 0.02 dB a dB moves the gain by 0.16 dB from -40 to -32 dBm
    with pytest.raises(p1db.P1dbError, match="starts above small signal"):
        p1db.compression(p1db.gains(sweep(drop, 1.845e9), 1.845e9), 1.845e9)
    print(f"{case} fails")


def test_gain_just_within_the_flatness():
    # 0.0045 dB a dB moves the gain by 0.036 dB up to -32 dBm, inside the 0.05 dB allowed; with the
    # knee at -17 dBm the drop of 0.0045 (L + 40) + L + 17 reaches 1 dB at L = -16.18 / 1.0045
    found = p1db.compression(p1db.gains(sweep(lambda level: 0.0045 * (level + 40) + knee(-17)(level), 1.845e9),
                                        1.845e9), 1.845e9)
    print(f"a gain 0.036 dB down at -32 dBm is accepted: input P1dB {found['ip1db_dbm']:.4f} dBm, by hand -16.1075")
    assert found["ip1db_dbm"] == pytest.approx(-16.18 / 1.0045, abs=1e-4)


def test_sparse_samples_fail():
    # steps of 70 to 90 ps give about 7 samples a period at 1.71 GHz
    run = sweep(knee(-19), 1.71e9, shortest=70e-12, longest=90e-12)
    with pytest.raises(p1db.P1dbError, match="fewer than|a gap of"):
        p1db.gains(run, 1.71e9)
    print("7 samples a period fail")


def test_a_gap_in_a_window_fails():
    run = sweep(knee(-19), 1.71e9)
    middle = sum(LENGTHS) - 5e-9
    keep = (run["time"] < middle) | (run["time"] > middle + 200e-12)
    with pytest.raises(p1db.P1dbError, match="a gap of"):
        p1db.gains({name: values[keep] for name, values in run.items()}, 1.71e9)
    print("a 200 ps gap in the last window fails")


def test_thin_windows_keep_the_script_wording():
    sparse = sweep(knee(-19), 1.71e9, shortest=70e-12, longest=90e-12)
    with pytest.raises(p1db.P1dbError) as refused:
        p1db.gains(sparse, 1.71e9)
    print(f"p1db's words: {refused.value}")
    assert re.fullmatch(r"\d+ samples from 9\.9 to 19\.9 ns, fewer than 137 \(8 a period at 1\.71 GHz\)",
                        str(refused.value))

    run = sweep(knee(-19), 1.71e9)
    middle = sum(LENGTHS) - 5e-9
    keep = (run["time"] < middle) | (run["time"] > middle + 200e-12)
    with pytest.raises(p1db.P1dbError) as refused:
        p1db.gains({name: values[keep] for name, values in run.items()}, 1.71e9)
    print(f"p1db's words: {refused.value}")
    assert re.fullmatch(r"a gap of \d+ ps from 990\.0 to 1000\.0 ns, more than 0\.25 of a period at 1\.71 GHz",
                        str(refused.value))


def test_short_steps_fail():
    with pytest.raises(p1db.P1dbError, match="lasts"):
        p1db.gains(sweep(knee(-19), 1.71e9, lengths=[12e-9] * len(LEVELS)), 1.71e9)
    print("steps of 12 ns fail")


def test_sweep_at_another_frequency_fails():
    with pytest.raises(p1db.P1dbError, match="not at that frequency"):
        p1db.gains(sweep(knee(-19), 1.845e9), 1.71e9)
    print("a sweep at 1.845 GHz read as 1.71 GHz fails")


def test_falling_level_fails():
    with pytest.raises(p1db.P1dbError, match="does not rise"):
        p1db.gains(sweep(knee(-19), 1.71e9, levels=LEVELS[::-1], lengths=LENGTHS[::-1]), 1.71e9)
    print("a sweep from the top down fails")


# Files and command line

def test_file_round_trip(tmp_path):
    write_sweeps(tmp_path, [knee(-19), knee(-18), knee(-17)])
    figures = p1db.measure(tmp_path)
    print(f"written and read back: {figures}")
    assert figures["op1db_dbm"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("v(out)", "v(rfout)", 1), "columns are"),
    (lambda text: text.replace("\n", "\nnot a number row\n", 3), "not a table of numbers"),
    (lambda text: text.split("\n", 1)[0] + "\n", "no rows"),
    (lambda text: "\n".join(text.split("\n")[:5000]) + "\n1.0e-07 -2.2e+01\n", "not a table of numbers|columns"),
    (lambda text: text.replace("e-", "e+", 50), "time does not increase|not finite"),
    (lambda text: text.replace("\n", "\n1e-9 nan 0 0\n", 2), "not finite|time does not increase"),
    (lambda text: "", "columns are"),
])
def test_garbled_files_fail(tmp_path, edit, message):
    path = tmp_path / "run_1.71e9"
    write(path, sweep(knee(-19), 1.71e9))
    path.write_text(edit(path.read_text()))
    with pytest.raises(p1db.P1dbError, match=message):
        p1db.read_run(path)
    print(f"garbled file refused: {message}")


def test_missing_file_fails(tmp_path):
    write_sweeps(tmp_path, [knee(-19), knee(-18), knee(-17)])
    (tmp_path / "run_1.845e9").unlink()
    with pytest.raises(p1db.P1dbError, match="no waveform"):
        p1db.measure(tmp_path)
    print("a missing sweep fails")


def test_command_line_prints_the_figures(tmp_path):
    write_sweeps(tmp_path, [knee(-19), knee(-18), knee(-17)])
    for environment in (None, {"SIGNOFF_DIR": str(tmp_path)}):
        result = command(tmp_path, environment)
        print(("SIGNOFF_DIR" if environment else "--folder") + ":\n" + result.stdout)
        assert result.returncode == 0, result.stderr
        figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
        assert list(figures) == ["op1db_dbm"] + [f"{kind}_{frequency / 1e6:.0f}mhz_{unit}" for frequency in FREQUENCIES
                                                 for kind, unit in (("op1db", "dbm"), ("ip1db", "dbm"), ("gain", "db"))]
        assert float(figures["op1db_dbm"]) == pytest.approx(1.0, abs=1e-4)
        assert float(figures["op1db_1980mhz_dbm"]) == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("case", ["missing", "garbled", "uncompressed"])
def test_command_line_fails_with_exit_2(tmp_path, case):
    write_sweeps(tmp_path, [knee(-19), knee(-18), knee(-10, 0.1) if case == "uncompressed" else knee(-17)])
    if case == "missing":
        (tmp_path / "run_1.98e9").unlink()
    if case == "garbled":
        path = tmp_path / "run_1.98e9"
        path.write_text(path.read_text().replace("\n", "\n0 0 garbled 0\n", 10))
    result = command(tmp_path)
    print(f"{case}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 2
    assert result.stderr.startswith("p1db: ")
    assert result.stdout == ""


# The deck against the post script

def test_deck_matches_the_post_script():
    text = BENCH.read_text()
    assert text.startswith("* "), "a deck starts with its title line"

    # frequencies in the order of the sweeps, and the files they are written to
    frequencies = re.search(r"^foreach frequency (.+)$", text, re.MULTILINE).group(1).split()
    assert [float(value) for value in frequencies] == FREQUENCIES
    assert [f"run_{value}" for value in frequencies] == [name for name, _ in p1db.SWEEPS]

    # the written columns
    written = re.search(r"^wrdata run_\$frequency (.+)$", text, re.MULTILINE).group(1).split()
    assert tuple(["time"] + written) == p1db.COLUMNS

    # every step long enough, the levels rising, and each transient as long as the sweep
    pwl = re.search(r"PWL\((.+?)\)", text.replace("\n+", " "), re.DOTALL).group(1).split()
    values = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1) for word in pwl]
    times, levels = values[0::2], values[1::2]
    plateaus = [(levels[index], times[index + 1] - times[index]) for index in range(len(times) - 1)
                if levels[index] == levels[index + 1]]
    print(f"deck: {frequencies}, {len(plateaus)} steps from {plateaus[0][0]:g} to {plateaus[-1][0]:g} dBm, "
          f"columns {written}")
    assert all(length >= p1db.SETTLE + p1db.WINDOW for _, length in plateaus)
    assert [level for level, _ in plateaus] == sorted(set(level for level, _ in plateaus))

    # the synthetic sweeps of these tests follow the deck
    assert [level for level, _ in plateaus] == LEVELS
    assert [length for _, length in plateaus] == pytest.approx([LENGTHS[0]] + [length - RAMP for length in LENGTHS[1:]])
    low = [level for level, _ in plateaus if level <= plateaus[0][0] + p1db.LOW_END]
    assert len(low) >= p1db.LOW_LEVELS
    stops = re.findall(r"^tran \S+ (\S+)n$", text, re.MULTILINE)
    assert len(stops) == 1
    assert float(stops[0]) * 1e-9 == pytest.approx(times[-1])
