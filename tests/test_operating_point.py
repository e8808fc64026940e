# Operating point of the core against a hand calculation and the dc testbench

import concurrent.futures
import dataclasses
import math
import re
import tomllib

import pytest

from conftest import ROOT, run_top_bench
from howtune import bias, cascode, char, size
from howtune import spec as specs

SIZING = ROOT / "spec" / "cascode_sizing.toml"
DC_BENCH = ROOT / "benches" / "dc.sp"
LIBRARIES = {"typ": "typ", "fast": "bcs", "slow": "wcs"}
PROCESSES = {"typ": "tt", "fast": "ff", "slow": "ss"}

# how close the sizing's DC model comes to the dc testbench: V_CE within 40 mV, and the core current,
# which it takes from the corner's spread and the PTAT law, within 5%
VOLTAGE_TOLERANCE = 0.04
CURRENT_TOLERANCE = 0.05


@pytest.fixture(scope="module")
def sizer():
    spec = specs.read(ROOT / "spec" / "lna.toml")
    return size.Sizer(spec, char.read_table(spec.characterisation), report=lambda line: None)


@pytest.fixture(scope="module")
def sizing():
    return size.read_sizing(SIZING)[0]


def test_divider_puts_q1_at_its_vce_at_tt(sizer, sizing):
    ratio = cascode.divider_ratio(sizing, sizer.table, sizer.setting)
    point = cascode.operating_point(sizing, sizer.corners["tt"], sizer.table, sizer.setting, ratio)
    print(f"ratio {ratio:.4f}: V_CE1 {point['vce1']:.4f} V at tt against {sizer.spec.vce_q1} V")
    assert point["vce1"] == pytest.approx(sizer.spec.vce_q1, abs=1e-3)
    assert ratio == pytest.approx(bias.read(SIZING).divider_ratio, rel=1e-5)


def test_vce2_by_hand(sizer, sizing):
    # V_CE2 = (1 - a) V_SW + I_B2 R_th - I (R_cc + R_Ld) + (V_BE2 - V_D), with QD at Q2's density
    ratio = cascode.divider_ratio(sizing, sizer.table, sizer.setting)
    for name, corner in sizer.corners.items():
        point = cascode.operating_point(sizing, corner, sizer.table, sizer.setting, ratio)
        current = sizing.current * corner.current
        supply = corner.vcc - sizer.setting.switch_drop * corner.current
        q2 = sizer.table.device(corner.device, corner.temperature, cascode.NX, point["vce2"], current / sizing.q2_devices)
        series = (sizing.r_cc.resistance(corner.resistance, corner.temperature)
                  + sizing.l_d.skin_resistance(0.0, corner.temperature))
        hand = ((1 - ratio) * supply + current / q2["beta"] * sizer.spec.b2_feed - current * series
                + q2["vbe"] - point["drop"])
        print(f"{name}: V_CE2 {point['vce2']:.4f} V, by hand {hand:.4f} V; V_BE2 - V_D "
              f"{(q2['vbe'] - point['drop']) * 1e3:.1f} mV")
        assert point["vce2"] == pytest.approx(hand, abs=2e-3)
        assert abs(q2["vbe"] - point["drop"]) < 0.03


def test_spread_by_the_ptat_law(sizer):
    # I_0 follows T / R_ptat, and I_C1 the beta term (N + 1) / beta with N = 50 / 2 = 25
    corner = sizer.corners["tt"]
    current = 0.8e-3
    beta = {temperature: sizer.table.device("typ", temperature, cascode.NX, 0.8, current)["beta"]
            for temperature in (27.0, 85.0)}
    hand = (358.15 / 300.15 / (1 + 170e-6 * 58) * (1 + 26 / beta[27.0]) / (1 + 26 / beta[85.0]))
    found = bias.temperature_spread(sizer.table, corner, 85.0, 5, current)
    print(f"tt to 85 C: {found:.4f}, by hand {hand:.4f}")
    assert found == pytest.approx(hand, rel=1e-6)
    assert bias.temperature_spread(sizer.table, corner, 27.0, 5, current) == pytest.approx(1.0)
    cold = bias.temperature_spread(sizer.table, corner, -40.0, 5, current)
    assert cold < 1 < found


def test_each_end_reports_its_own_final_current(sizer, sizing):
    # the table's figures of an end are those of its full core current, and the peak is at least their sum
    ratio = cascode.divider_ratio(sizing, sizer.table, sizer.setting)
    found = sizer.collector_voltages(sizing, "fast_cold")
    for end, entry in zip(sizer.ends(sizing, "fast_cold"), found):
        point = cascode.operating_point(sizing, end, sizer.table, sizer.setting, ratio)
        print(f"{entry['end']}: V_CE2 {entry['vce2']:.3f} V, swing {entry['swing']:.3f} V, peak {entry['peak']:.3f} V")
        assert entry["end"] == end.name
        assert entry["vce2"] == pytest.approx(point["vce2"], abs=1e-12)
        assert entry["peak"] >= entry["vce2"] + entry["swing"] - 1e-12
    assert len({round(entry["vce2"], 6) for entry in found}) == len(found)


def test_an_end_under_the_characterisation_is_refused(sizer, sizing):
    # a core current under the table's least is refused rather than read from another end
    small = dataclasses.replace(sizing, current=1e-5)
    with pytest.raises(cascode.CascodeError, match="outside the characterised"):
        sizer.collector_voltages(small, "tt")


def dc_figures(job):
    corner, vdd, temperature, folder = job
    printed = run_top_bench(DC_BENCH, folder, PROCESSES[corner.device], LIBRARIES[corner.device], temperature, vdd)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.MULTILINE)}


@pytest.fixture(scope="module")
def ends(sizer, sizing, tmp_path_factory):
    """The sizing's V_CE at every end of every corner, with the dc testbench's at the same points."""
    committed = tomllib.loads(SIZING.read_text())["vce"]
    jobs = []
    for name in sizer.corners:
        for end, vce1, vce2 in zip(committed[name]["ends"], committed[name]["vce1"], committed[name]["vce2"]):
            point = next(point for point in sizer.ends(sizing, name) if point.name == end)
            folder = tmp_path_factory.mktemp(re.sub(r"\W+", "_", end))
            jobs.append((end, point, vce1, vce2, (point, point.vcc, point.temperature, folder)))
    print(f"dc: running benches/dc.sp at {len(jobs)} points")
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        found = list(pool.map(dc_figures, [job[-1] for job in jobs]))
    return [(end, point, vce1, vce2, figures) for (end, point, vce1, vce2, _), figures in zip(jobs, found)]


def test_vce_against_the_dc_bench_at_every_end(ends):
    for end, point, vce1, vce2, figures in ends:
        print(f"{end:<26} V_CE1 {vce1:.3f} / {figures['vce1_v']:.3f} V, V_CE2 {vce2:.3f} / {figures['vce2_v']:.3f} V "
              f"(sizing / dc bench)")
    for end, point, vce1, vce2, figures in ends:
        assert vce1 == pytest.approx(figures["vce1_v"], abs=VOLTAGE_TOLERANCE), end
        assert vce2 == pytest.approx(figures["vce2_v"], abs=VOLTAGE_TOLERANCE), end


def test_core_current_against_the_dc_bench_at_every_end(ends, sizing):
    for end, point, _, _, figures in ends:
        predicted = sizing.current * point.current * 1e3
        print(f"{end:<26} I_C1 {predicted:.3f} mA by the sizing, {figures['ic1_ma']:.3f} mA on the dc bench")
        assert math.isfinite(figures["ic1_ma"])
        assert predicted == pytest.approx(figures["ic1_ma"], rel=CURRENT_TOLERANCE), end
