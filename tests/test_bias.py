# Bias cell sizes and their hand values

import dataclasses
import math
import pathlib
import re

import pytest

from conftest import run_top_bench
from howtune import bias, cascode, char, size
from howtune import spec as specs
from howtune.cascode import CascodeError, Rppd

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "lna.toml"
SIZING = ROOT / "spec" / "cascode_sizing.toml"
DC_BENCH = ROOT / "benches" / "dc.sp"
KELVIN = 273.15


@pytest.fixture(scope="module")
def inputs():
    inputs = specs.read(SPEC)
    sizing, _ = size.read_sizing(SIZING)
    table = cascode.DeviceTable(char.read_table(inputs.characterisation))
    tt = inputs.corners["tt"]
    corner = cascode.Corner("tt", tt.device, tt.temperature, tt.current, tt.capacitance, tt.resistance, tt.vcc)
    setting = cascode.Setting(inputs.source, inputs.load, inputs.pad, inputs.b2_feed, inputs.vce_q1,
                              switch_drop=inputs.bias["switch_drop"], tt=corner)
    return inputs, sizing, table, setting, corner


@pytest.fixture(scope="module")
def designed(inputs):
    spec, sizing, table, setting, corner = inputs
    return bias.design(sizing, table, setting, corner, spec.bias)


# Sizes from the sizing

def test_committed_sizing_file_holds_the_design(designed):
    committed = bias.read(SIZING)
    assert bias.instances(committed) == bias.instances(designed)
    for name in ("reference", "beta", "core_current", "divider_ratio"):
        assert getattr(committed, name) == pytest.approx(getattr(designed, name), rel=1e-5)


def test_reference_and_collector_current_by_hand(designed):
    thermal = 1.018 * 8.617333e-5 * (27 + KELVIN)
    reference = thermal * math.log(8) / designed.r_ptat.resistance()
    count = designed.replica_ratio
    collector = count * 6 * 2 * reference / (1 + (count + 1) / designed.beta)
    print(f"I_0 {reference * 1e6:.3f} uA by hand, {designed.reference_current() * 1e6:.3f} uA; I_C1 "
          f"{collector * 1e3:.4f} mA by hand against the sizing's {designed.core_current * 1e3:.4f} mA")
    assert designed.reference_current() == pytest.approx(reference, rel=1e-9)
    assert designed.collector_current(reference) == pytest.approx(collector, rel=1e-9)
    # R_ptat is drawn on a 10 nm grid, so the current it gives sits within 0.1% of the sizing's
    assert collector == pytest.approx(designed.core_current, rel=1e-3)


def test_replica_ratio_refuses_a_bank_that_does_not_divide(monkeypatch):
    monkeypatch.setattr(bias, "REPLICA_DEVICES", 3)
    with pytest.raises(CascodeError, match="do not divide among 3 replica devices"):
        bias.replica_ratio(5)


def test_replica_ratio_and_resistor(designed, inputs):
    sizing = inputs[1]
    assert designed.replica_ratio == sizing.q1_devices * cascode.NX // bias.REPLICA_DEVICES == 25
    assert designed.r_replica.resistance() == pytest.approx(designed.replica_ratio * sizing.r_b.resistance(), rel=1e-12)
    assert (designed.r_replica.width, designed.r_replica.length) == (sizing.r_b.width, sizing.r_b.length)


def test_divider_thevenin_and_ratio(designed, inputs):
    spec = inputs[0]
    top, bottom = designed.r_top.resistance(), designed.r_bottom.resistance()
    thevenin = top * bottom / (top + bottom)
    print(f"divider {top:.0f} and {bottom:.0f} ohm: Thevenin {thevenin:.0f} ohm, ratio {bottom / (top + bottom):.4f}, "
          f"current {2.5 / (top + bottom) * 1e6:.1f} uA at 2.5 V")
    assert thevenin == pytest.approx(spec.b2_feed, rel=0.01)
    assert bottom / (top + bottom) == pytest.approx(designed.divider_ratio, rel=0.01)
    assert designed.r_bottom.segments % 2 == 0


def test_c_zero_split_follows_the_divider(designed, inputs):
    units = inputs[1].c_zero.units
    assert designed.zero_to_supply == round(units * designed.divider_ratio)
    assert 0 < designed.zero_to_supply < units


@pytest.mark.parametrize("mirror, turnaround", [(1, 3), (2, 3), (4, 3), (2, 6)])
def test_collector_current_follows_the_ratios(designed, mirror, turnaround):
    changed = dataclasses.replace(designed, mirror=mirror, turnaround=turnaround)
    ratio = changed.collector_current() / designed.collector_current()
    assert ratio == pytest.approx(mirror * turnaround / 12, rel=1e-12)


@pytest.mark.parametrize("beta, share", [(1e12, 1.0), (50.0, 1 / (1 + 26 / 50))])
def test_beta_term_at_its_ends(designed, beta, share):
    ideal = designed.replica_ratio * 12 * designed.reference
    assert designed.collector_current(beta=beta) == pytest.approx(ideal * share, rel=1e-9)


@pytest.mark.parametrize("segments", [1, 2, 3, 5])
def test_even_keeps_the_resistance(segments):
    rppd = Rppd(segments, 1e-6, 20e-6)
    split = bias.even(rppd)
    assert split.segments % 2 == 0 and split.segments >= segments
    assert split.resistance() == pytest.approx(rppd.resistance(), rel=2e-3)
    if segments % 2 == 0:
        assert split == rppd


def test_even_refuses_a_resistor_too_short_to_split():
    with pytest.raises(CascodeError, match="cannot be split"):
        bias.even(Rppd(1, 1e-6, 0.6e-6))


def test_design_refuses_a_divider_above_the_supply(inputs):
    spec, sizing, table, setting, corner = inputs
    high = dataclasses.replace(setting, vce_q1=3.0)
    with pytest.raises(CascodeError, match="cannot be divided"):
        bias.design(sizing, table, high, corner, spec.bias)


# Schematic of the cell

def test_instances_hold_each_device_once(designed):
    found = bias.instances(designed)
    names = [instance.name for instance in found]
    assert len(names) == len(set(names))
    kinds = {}
    for instance in found:
        kinds[instance.symbol] = kinds.get(instance.symbol, 0) + 1
    print(kinds)
    assert kinds["sg13g2_pr/npn13G2.sym"] == 4 + 32 + 2
    assert kinds["sg13g2_pr/rppd.sym"] == sum(getattr(designed, name).segments for name in
                                              ("r_ptat", "r_replica", "r_top", "r_bottom", "r_filter", "r_pulse",
                                               "r_boost"))
    assert kinds["sg13g2_pr/cap_cmim.sym"] == designed.c_filter.units + 2 * designed.c_delay.units + designed.c_replica.units
    assert kinds["sg13g2_pr/sg13_lv_nmos.sym"] == 2 + designed.mirror + designed.boost


# Precharge and one-shots

def test_one_shot_delays_by_hand(designed, inputs):
    spec = inputs[0]
    capacitance = designed.c_delay.capacitance()
    for name, key in (("r_pulse", "pulse"), ("r_boost", "boost_pulse")):
        delay = math.log(2) * getattr(designed, name).resistance() * capacitance
        print(f"{name}: {getattr(designed, name).resistance():.0f} ohm with {capacitance * 1e12:.3f} pF, "
              f"{delay * 1e9:.1f} ns to half of VCC against {spec.bias[key] * 1e9:.0f} ns")
        assert delay == pytest.approx(spec.bias[key], rel=0.02)
    assert designed.r_boost.resistance() < designed.r_pulse.resistance()


def test_precharge_switch_and_boost_are_wired(designed):
    found = {instance.name: instance.pins for instance in bias.instances(designed)}
    assert found["MPC"] == {"D": "G0", "G": "PRE", "S": "G1", "B": "GND"}
    assert found["MBP"] == {"D": "BD", "G": "PG", "S": "VSW", "B": "VSW"}
    assert found["MBT"] == {"D": "BD", "G": "BST", "S": "G0", "B": "GND"}
    assert found["MBD"] == {"D": "G0", "G": "BST", "S": "DB", "B": "GND"}
    units = [pins for name, pins in found.items() if name.startswith("MB_")]
    assert len(units) == designed.boost
    assert all(pins == {"D": "DB", "G": "G0", "S": "GND", "B": "GND"} for pins in units)


def test_one_shots_swing_between_ground_and_vcc(designed):
    found = bias.instances(designed)
    logic = [instance for instance in found if instance.name.startswith(("MRP", "MRN", "MQP", "MQN", "MPRE_", "MBST_"))]
    assert len(logic) == 4 + 2 * 9
    for instance in logic:
        rails = {instance.pins["S"], instance.pins["B"]}
        assert rails <= {"VCC", "GND"} or instance.pins["S"] in ("PREN", "BSTN"), instance.name
    assert {instance.pins["G"] for instance in found if instance.name in ("MRP", "MRN")} == {"VSW"}


def test_instances_tap_the_divider_in_the_middle(designed):
    found = {instance.name: instance for instance in bias.instances(designed)}
    half = designed.r_bottom.segments // 2
    assert found[f"RD_{half}"].pins["M"] == "VTAP" and found[f"RD_{half + 1}"].pins["P"] == "VTAP"
    assert found["MSD"].pins["G"] == "VTAP"


def test_cascode_instances_split_c_zero(designed, inputs):
    sizing = inputs[1]
    found = size.instances(sizing, designed.zero_to_supply)
    returns = [instance.pins["c1"] for instance in found if instance.name.startswith("CZERO_")]
    assert returns.count("VCC") == designed.zero_to_supply
    assert returns.count("GND") == sizing.c_zero.units - designed.zero_to_supply
    with pytest.raises(CascodeError, match="cannot return to VCC"):
        size.instances(sizing, sizing.c_zero.units + 1)


def test_read_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(CascodeError, match="no sizing file"):
        bias.read(tmp_path / "none.toml")
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace("[bias.r_ptat]", "[bias.r_ptat"))
    with pytest.raises(CascodeError, match="holds no bias cell"):
        bias.read(path)
    path.write_text(SIZING.read_text().replace("to_supply = ", "to_ground = "))
    with pytest.raises(CascodeError, match="holds no bias cell"):
        bias.read(path)


# Hand values against the dc testbench at tt

@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    """Figures that the dc testbench prints at tt, 2.5 V and 27 C, from the schematic of lna."""
    output = run_top_bench(DC_BENCH, tmp_path_factory.mktemp("dc_tt"))
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    print(figures)
    return figures


def test_dc_bench_reference_against_hand(operating_point, designed):
    hand = designed.reference_current() * 1e6
    print(f"I_0: dc bench {operating_point['i0_ua']:.3f} uA, hand {hand:.3f} uA")
    assert operating_point["i0_ua"] == pytest.approx(hand, rel=0.03)


def test_dc_bench_core_current_against_hand(operating_point, designed):
    reference = operating_point["i0_ua"] * 1e-6
    hand = designed.collector_current(reference) * 1e3
    ideal = designed.replica_ratio * designed.turnaround * designed.mirror * reference * 1e3
    print(f"I_C1: dc bench {operating_point['ic1_ma']:.4f} mA, hand {hand:.4f} mA with the beta term, "
          f"{ideal:.4f} mA without it")
    assert operating_point["ic1_ma"] == pytest.approx(hand, rel=0.03)
    assert operating_point["ic1_ma"] != pytest.approx(ideal, rel=0.03)


def test_dc_bench_v_b2_against_hand(operating_point, designed):
    supply = operating_point["vsw_v"]
    base_current = operating_point["ic1_ma"] * 1e-3 / designed.beta
    top, bottom = designed.r_top.resistance(), designed.r_bottom.resistance()
    hand = supply * bottom / (top + bottom) - base_current * top * bottom / (top + bottom)
    print(f"V_B2: dc bench {operating_point['vb2_v']:.4f} V, hand {hand:.4f} V from V_SW {supply:.4f} V")
    assert operating_point["vb2_v"] == pytest.approx(hand, abs=0.01)


# Supply current over mismatch, against hand values

MISMATCH = {"area": 0.1, "emitter": 1.3, "other": 0.0}


def test_mismatch_sigma_ptat_term_by_hand():
    # 0.1 sqrt(1/4 + 1/32) / ln 8 = 0.1 x 0.5303 / 2.0794 = 2.550%, with the replica term made nil by a
    # base resistor that degenerates it completely
    assert bias.mismatch_sigma(MISMATCH, 5, 3.448e-3, 5e-3, 100, 1e12, 27.0, 4, 2) == pytest.approx(
        0.02550, rel=2e-3)
    # one QA against eight: 0.1 sqrt(1 + 1/8) / ln 8 = 5.101%
    assert bias.mismatch_sigma(MISMATCH, 5, 3.448e-3, 5e-3, 100, 1e12, 27.0, 1, 2) == pytest.approx(
        0.05101, rel=2e-3)


def test_mismatch_sigma_replica_term_by_hand():
    # V_T = 1.018 x 8.6173e-5 x 300.15 = 26.33 mV; I_C1 (R_b / beta + R_e) = 3.448 mA x 51.3 ohm = 176.9 mV;
    # degeneration 26.33 / 203.2 = 0.1296; two replica devices against Q1's five, each with its own area
    # error: 0.1 sqrt(1/2 + 1/5) x 0.1296 x 3.448 / 5 = 0.748%; sqrt(2.550^2 + 0.748^2) = 2.657%
    assert bias.mismatch_sigma(MISMATCH, 5, 3.448e-3, 5e-3, 100, 5000, 27.0, 4, 2) == pytest.approx(
        0.02657, rel=2e-3)


@pytest.mark.parametrize("low, high", [(2, 4), (4, 2)])
def test_mismatch_sigma_falls_with_more_devices(low, high):
    fewer = bias.mismatch_sigma(MISMATCH, 5, 3.448e-3, 5e-3, 100, 5000, 27.0, min(low, high), 2)
    more = bias.mismatch_sigma(MISMATCH, 5, 3.448e-3, 5e-3, 100, 5000, 27.0, max(low, high), 2)
    assert more < fewer


def test_mismatch_sigma_falls_with_the_base_resistor():
    # a larger R_b degenerates the replica's error: the sense that the sizing relies on
    assert (bias.mismatch_sigma(MISMATCH, 5, 3.448e-3, 5e-3, 100, 5000, 27.0, 4, 2)
            < bias.mismatch_sigma(MISMATCH, 5, 3.448e-3, 5e-3, 100, 1000, 27.0, 4, 2))


def test_mismatch_sigma_adds_the_measured_rest():
    rest = dict(MISMATCH, area=0.0, other=0.028)
    assert bias.mismatch_sigma(rest, 5, 3.448e-3, 5e-3, 100, 5000, 27.0, 4, 2) == pytest.approx(0.028)


@pytest.mark.parametrize("key", ["area", "emitter", "other"])
def test_mismatch_sigma_refuses_a_missing_coefficient(key):
    partial = {name: value for name, value in MISMATCH.items() if name != key}
    with pytest.raises(KeyError):
        bias.mismatch_sigma(partial, 5, 3.448e-3, 5e-3, 100, 5000, 27.0, 4, 2)
