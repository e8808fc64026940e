# Safe input level against a hand figure

import importlib.util
import math
import re
import tomllib

import pytest

from conftest import ROOT, run_top_bench

BENCH = ROOT / "benches" / "safe.sp"
SCRIPT = ROOT / "benches" / "safe.py"

specification = importlib.util.spec_from_file_location("safe", SCRIPT)
safe = importlib.util.module_from_spec(specification)
specification.loader.exec_module(safe)

# the wake bench's tone, and the sizing's nodal equations against the bench for Q2's swing there at tt
FREQUENCY = 1.845e9
SWING_TOLERANCE = 0.15

# the swing grows as the square root of the power until Q2 compresses, which bends the peak upwards or
# downwards by a fraction of a dB at the level where it reaches the limit
TOLERANCE_DB = 1.5


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    """The safe testbench at tt, 2.5 V and 27 C at 1.845 GHz alone, and the dc testbench there."""
    folder = tmp_path_factory.mktemp("safe_tt")
    text = BENCH.read_text()
    assert "foreach frequency 1.71e9 1.845e9 1.98e9\n" in text
    deck = folder / BENCH.name
    deck.write_text(text.replace("foreach frequency 1.71e9 1.845e9 1.98e9\n", f"foreach frequency {FREQUENCY:g}\n"))
    print("safe: running benches/safe.sp at tt and 1.845 GHz, about 50 s")
    printed = run_top_bench(deck, folder)
    found = [(float(level), float(peak)) for frequency, level, peak in
             re.findall(r"^safe-level (\S+) (\S+) (\S+)$", printed, re.MULTILINE) if float(frequency) == FREQUENCY]
    assert [level for level, _ in found] == list(safe.LEVELS)
    figures = {"safe_dbm": safe.safe_level(found, safe.read_limit()), "vce_m30_v": dict(found)[-30.0]}
    dc = figures_of(run_top_bench(ROOT / "benches" / "dc.sp", tmp_path_factory.mktemp("dc_tt")))
    print(figures, {name: dc[name] for name in ("vce1_v", "vce2_v", "vce_max_v")})
    return figures, dc


def test_level_against_the_swing_at_minus_30_dbm(tt_runs):
    figures, dc = tt_runs
    limit = safe.read_limit()
    swing = figures["vce_m30_v"] - dc["vce2_v"]
    hand = -30 + 20 * math.log10((limit - dc["vce2_v"]) / swing)
    print(f"swing {swing:.3f} V at -30 dBm on {dc['vce2_v']:.3f} V; level {hand:.2f} dBm by hand, "
          f"{figures['safe_dbm']:.2f} dBm from the bench")
    assert swing > 0
    assert figures["safe_dbm"] == pytest.approx(hand, abs=TOLERANCE_DB)


def test_the_peak_at_minus_30_dbm_is_q2s(tt_runs):
    figures, dc = tt_runs
    # Q2 carries the swing of the output match; Q1's collector sits on Q2's emitter
    assert dc["vce_max_v"] == pytest.approx(max(dc["vce1_v"], dc["vce2_v"]), abs=0.05)
    assert figures["vce_m30_v"] > dc["vce2_v"]


def test_the_sizing_predicts_the_swing_at_tt(tt_runs):
    figures, dc = tt_runs
    committed = tomllib.loads((ROOT / "spec" / "cascode_sizing.toml").read_text())["vce"]["tt"]
    index = committed["ends"].index("tt")
    predicted = committed["swing"][index]
    measured = figures["vce_m30_v"] - dc["vce2_v"]
    print(f"Q2's swing at -30 dBm, 1.845 GHz, tt: {predicted:.3f} V by the sizing, {measured:.3f} V on the bench; "
          f"V_CE2 {committed['vce2'][index]:.3f} V by the sizing, {dc['vce2_v']:.3f} V on the dc bench")
    assert predicted == pytest.approx(measured, rel=SWING_TOLERANCE)
    assert committed["peak"][index] == pytest.approx(figures["vce_m30_v"], abs=0.05)
