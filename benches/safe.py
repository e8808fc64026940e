# Safe input level

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"

# frequencies and levels of benches/safe.sp, in the order it runs them
FREQUENCIES = (1.71e9, 1.845e9, 1.98e9)
LEVELS = tuple(range(-36, -5, 2))

LINE = re.compile(r"^safe-level\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class SafeError(ValueError):
    pass


def read_limit(path=LIMITS):
    """Highest HBT V_CE of the specification's row vce."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SafeError(f"no limits file at {path}")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
        found = [row["max"] for row in rows if row.get("name") == "vce"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise SafeError(f"{path} is not a limits file: {error}") from None
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)):
        raise SafeError(f"{path} has no single row vce with a numeric max")
    return float(found[0])


def read_log(path):
    """Peak V_CE of every frequency and level that the testbench echoed, checked against its plan."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SafeError(f"no ngspice log at {path}")
    peaks = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.startswith("safe-level"):
            continue
        match = LINE.match(text)
        if not match:
            raise SafeError(f"{path}:{number}: cannot read {text!r}")
        try:
            frequency, level, peak = (float(value) for value in match.groups())
        except ValueError:
            raise SafeError(f"{path}:{number}: cannot read {text!r}") from None
        if not all(math.isfinite(value) for value in (frequency, level, peak)):
            raise SafeError(f"{path}:{number}: a value is not finite in {text!r}")
        peaks.setdefault(frequency, []).append((level, peak))
    if sorted(peaks) != sorted(FREQUENCIES):
        raise SafeError(f"{path}: the runs cover {sorted(peaks)} Hz, not {list(FREQUENCIES)}")
    for frequency, found in peaks.items():
        if [level for level, _ in found] != list(LEVELS):
            raise SafeError(f"{path}: at {frequency:g} Hz the levels are {[level for level, _ in found]}, "
                            f"not {list(LEVELS)}")
    return peaks


def safe_level(found, limit):
    """Highest available power at which the peak stays under the limit, between the last level that holds
    and the first that does not, linear in the peak."""
    for index, (level, peak) in enumerate(found):
        if peak < limit:
            continue
        if index == 0:
            raise SafeError(f"the peak is {peak:.3f} V at the lowest level, {level:g} dBm, already over {limit:g} V")
        below, low = found[index - 1]
        return below + (limit - low) / (peak - low) * (level - below)
    level, peak = found[-1]
    raise SafeError(f"the peak is {peak:.3f} V at the highest level, {level:g} dBm, still under {limit:g} V")


def measure(log, limit):
    peaks = read_log(log)
    figures = {}
    each = {frequency: safe_level(peaks[frequency], limit) for frequency in FREQUENCIES}
    figures["safe_dbm"] = min(each.values())
    for frequency, level in each.items():
        figures[f"safe_{frequency / 1e6:.0f}mhz_dbm"] = level
    for frequency in FREQUENCIES:
        figures[f"vce_m30_{frequency / 1e6:.0f}mhz_v"] = dict(peaks[frequency])[-30.0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input level that keeps every HBT under its V_CE limit.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        figures = measure(pathlib.Path(args.folder) / "run.log", read_limit(args.limits))
    except SafeError as error:
        print(f"safe: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
