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

# the sizing's nodal equations against the bench for Q2's swing at -30 dBm and 1.845 GHz at tt
SWING_TOLERANCE = 0.15

# the swing grows as the square root of the power until Q2 compresses, which bends the peak upwards or
# downwards by a fraction of a dB at the level where it reaches the limit
TOLERANCE_DB = 1.5


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    """The safe and dc testbenches at tt, 2.5 V and 27 C."""
    folder = tmp_path_factory.mktemp("safe_tt")
    print("safe: running benches/safe.sp at tt, about 150 s")
    printed = run_top_bench(BENCH, folder)
    (folder / "run.log").write_text(printed)
    figures = safe.measure(folder / "run.log", safe.read_limit())
    dc = figures_of(run_top_bench(ROOT / "benches" / "dc.sp", tmp_path_factory.mktemp("dc_tt")))
    print(figures, {name: dc[name] for name in ("vce1_v", "vce2_v", "vce_max_v")})
    return figures, dc


def test_level_against_the_swing_at_minus_30_dbm(tt_runs):
    figures, dc = tt_runs
    limit = safe.read_limit()
    for frequency in safe.FREQUENCIES:
        megahertz = f"{frequency / 1e6:.0f}mhz"
        swing = figures[f"vce_m30_{megahertz}_v"] - dc["vce2_v"]
        hand = -30 + 20 * math.log10((limit - dc["vce2_v"]) / swing)
        print(f"{megahertz}: swing {swing:.3f} V at -30 dBm on {dc['vce2_v']:.3f} V; level {hand:.2f} dBm by hand, "
              f"{figures[f'safe_{megahertz}_dbm']:.2f} dBm from the bench")
        assert swing > 0
        assert figures[f"safe_{megahertz}_dbm"] == pytest.approx(hand, abs=TOLERANCE_DB)


def test_the_peak_at_minus_30_dbm_is_q2s(tt_runs):
    figures, dc = tt_runs
    # Q2 carries the swing of the output match; Q1's collector sits on Q2's emitter
    assert dc["vce_max_v"] == pytest.approx(max(dc["vce1_v"], dc["vce2_v"]), abs=0.05)
    for frequency in safe.FREQUENCIES:
        assert figures[f"vce_m30_{frequency / 1e6:.0f}mhz_v"] > dc["vce2_v"]


def test_the_sizing_predicts_the_swing_at_tt(tt_runs):
    figures, dc = tt_runs
    committed = tomllib.loads((ROOT / "spec" / "cascode_sizing.toml").read_text())["vce"]["tt"]
    index = committed["ends"].index("tt")
    predicted = committed["swing"][index]
    measured = figures["vce_m30_1845mhz_v"] - dc["vce2_v"]
    print(f"Q2's swing at -30 dBm, 1.845 GHz, tt: {predicted:.3f} V by the sizing, {measured:.3f} V on the bench; "
          f"V_CE2 {committed['vce2'][index]:.3f} V by the sizing, {dc['vce2_v']:.3f} V on the dc bench")
    assert predicted == pytest.approx(measured, rel=SWING_TOLERANCE)
    assert committed["peak"][index] == pytest.approx(figures["vce_m30_1845mhz_v"], abs=0.05)
