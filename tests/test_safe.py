# Safe input level post script

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("safe", ROOT / "benches" / "safe.py")
safe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(safe)


def rising(start, step):
    """Peaks that rise by step per level from start."""
    return [start + step * index for index in range(len(safe.LEVELS))]


def write_log(path, peaks, extra=""):
    lines = ["ngspice banner", extra]
    for frequency, values in peaks.items():
        lines += [f"safe-level {frequency:g} {level} {value}" for level, value in zip(safe.LEVELS, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_level_by_hand(tmp_path):
    # 1.2 V at -36 dBm and 0.05 V a level: 1.45 V at -26 dBm and 1.50 V at -24 dBm
    peaks = {frequency: rising(1.2, 0.05) for frequency in safe.FREQUENCIES}
    peaks[1.845e9] = rising(1.2, 0.04)
    figures = safe.measure(write_log(tmp_path / "run.log", peaks), 1.5)
    print(figures)
    assert figures["safe_1710mhz_dbm"] == pytest.approx(-24.0)
    assert figures["safe_1845mhz_dbm"] == pytest.approx(-36 + 2 * 0.3 / 0.04)
    assert figures["safe_dbm"] == pytest.approx(-24.0)
    assert figures["vce_m30_1710mhz_v"] == pytest.approx(1.35)


@pytest.mark.parametrize("order", [(1.3, 1.2), (1.2, 1.3)])
def test_lowest_frequency_level_in_either_order(tmp_path, order):
    peaks = {frequency: rising(1.2, 0.05) for frequency in safe.FREQUENCIES}
    peaks[1.71e9] = rising(order[0], 0.05)
    peaks[1.98e9] = rising(order[1], 0.05)
    figures = safe.measure(write_log(tmp_path / "run.log", peaks), 1.5)
    worst = 1.71e9 if order[0] > order[1] else 1.98e9
    assert figures["safe_dbm"] == pytest.approx(figures[f"safe_{worst / 1e6:.0f}mhz_dbm"])
    assert figures["safe_dbm"] == pytest.approx(-36 + 2 * 0.2 / 0.05)


def test_just_under_and_just_at_the_limit():
    levels = list(safe.LEVELS)
    under = [(level, 1.0) for level in levels]
    under[3] = (levels[3], 1.4999)
    under[4:] = [(level, 1.6) for level in levels[4:]]
    assert levels[3] < safe.safe_level(under, 1.5) < levels[4]
    at = list(under)
    at[3] = (levels[3], 1.5)
    # a peak at the limit counts as over it: the level is where the line between the neighbours reaches it
    assert safe.safe_level(at, 1.5) == pytest.approx(levels[3])
    over = list(under)
    over[3] = (levels[3], 1.5001)
    assert safe.safe_level(over, 1.5) < levels[3]


def test_peaks_that_sag_before_the_limit():
    found = [(safe.LEVELS[0], 1.45), (safe.LEVELS[1], 1.40), (safe.LEVELS[2], 1.60)]
    assert safe.safe_level(found, 1.5) == pytest.approx(safe.LEVELS[1] + 0.1 / 0.2 * 2)
    found = [(safe.LEVELS[0], 1.49), (safe.LEVELS[1], 1.48)]
    with pytest.raises(safe.SafeError, match="highest level"):
        safe.safe_level(found, 1.5)


def test_out_of_the_sweep_fails(tmp_path):
    high = {frequency: rising(1.6, 0.05) for frequency in safe.FREQUENCIES}
    with pytest.raises(safe.SafeError, match="lowest level"):
        safe.measure(write_log(tmp_path / "high.log", high), 1.5)
    low = {frequency: rising(0.5, 0.01) for frequency in safe.FREQUENCIES}
    with pytest.raises(safe.SafeError, match="highest level"):
        safe.measure(write_log(tmp_path / "low.log", low), 1.5)


def test_missing_or_garbled_log_fails(tmp_path):
    good = {frequency: rising(1.2, 0.05) for frequency in safe.FREQUENCIES}
    with pytest.raises(safe.SafeError, match="no ngspice log"):
        safe.read_log(tmp_path / "none.log")
    with pytest.raises(safe.SafeError, match="cannot read"):
        safe.read_log(write_log(tmp_path / "garbled.log", good, "safe-level 1.71e9 -30"))
    with pytest.raises(safe.SafeError, match="cannot read"):
        safe.read_log(write_log(tmp_path / "word.log", good, "safe-level 1.71e9 -30 high"))
    with pytest.raises(safe.SafeError, match="not finite"):
        safe.read_log(write_log(tmp_path / "nan.log", good, "safe-level 1.71e9 -30 nan"))
    missing = dict(good)
    del missing[1.98e9]
    with pytest.raises(safe.SafeError, match="runs cover"):
        safe.read_log(write_log(tmp_path / "missing.log", missing))
    short = dict(good)
    short[1.845e9] = good[1.845e9][:-1]
    with pytest.raises(safe.SafeError, match="levels are"):
        safe.read_log(write_log(tmp_path / "short.log", short))
    with pytest.raises(safe.SafeError, match="levels are"):
        safe.read_log(write_log(tmp_path / "repeat.log", good, f"safe-level 1.71e9 -36 1.0"))


def test_limit_from_the_specification(tmp_path):
    assert safe.read_limit() == 1.5
    with pytest.raises(safe.SafeError, match="no limits file"):
        safe.read_limit(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(safe.SafeError, match="not a limits file"):
        safe.read_limit(garbled)
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "icc"\nmax = 6\n')
    with pytest.raises(safe.SafeError, match="no single row vce"):
        safe.read_limit(other)


def test_command_line_prints_figures_and_refuses_a_missing_log(tmp_path, capsys):
    peaks = {frequency: rising(1.2, 0.05) for frequency in safe.FREQUENCIES}
    write_log(tmp_path / "run.log", peaks)
    assert safe.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "safe_dbm = -24" in printed
    assert safe.main(["--folder", str(tmp_path / "none")]) == 2
    assert "no ngspice log" in capsys.readouterr().err
