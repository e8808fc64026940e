# Cascode equations

import dataclasses
import math
import pathlib

import numpy as np
import pytest

from howtune import cascode, char, inductor, ngspice, size
from howtune import spec as specs
from howtune.network import GROUND, Network

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "cases" / "npn13G2_char.csv"
CENTRE = math.sqrt(1.71e9 * 1.98e9)


@pytest.fixture(scope="module")
def table():
    return cascode.DeviceTable(char.read_table(TABLE))


@pytest.fixture(scope="module")
def sizer():
    spec = specs.read(ROOT / "spec" / "lna.toml")
    return size.Sizer(spec, char.read_table(spec.characterisation), report=lambda line: None)


def bank(table, devices=4, current=4.6e-3, corner="typ", temperature=27, vce=1.1):
    values = table.device(corner, temperature, cascode.NX, vce, current / devices)
    return cascode.Hbt(devices, values, vce)


# Device table

def test_table_returns_its_own_rows_at_their_currents(table):
    rows = [row for row in char.read_table(TABLE)
            if (row["corner"], row["temperature"], row["nx"], row["vce"]) == ("typ", 27.0, 10, 1.2)]
    row = rows[9]
    values = table.at_vce("typ", 27, 10, 1.2, row["ic"])
    print(f"row at {row['ic'] * 1e3:.4f} mA: gm {values['gm']:.6g} S against {row['gm']:.6g} S")
    for name in ("gm", "cpi", "cbc", "rb", "re", "beta", "vbe"):
        assert values[name] == pytest.approx(row[name], rel=1e-9)


def test_table_interpolates_between_voltages(table):
    low = table.at_vce("typ", 27, 10, 0.8, 1e-3)
    high = table.at_vce("typ", 27, 10, 1.2, 1e-3)
    middle = table.device("typ", 27, 10, 1.0, 1e-3)
    assert middle["cbc"] == pytest.approx((low["cbc"] + high["cbc"]) / 2, rel=1e-9)
    above = table.device("typ", 27, 10, 1.5, 1e-3)
    assert above["cbc"] == pytest.approx(high["cbc"], rel=1e-12)


@pytest.mark.parametrize("current", [5e-6, 5e-2])
def test_table_refuses_a_current_outside_it(table, current):
    with pytest.raises(cascode.CascodeError, match="outside the characterised"):
        table.device("typ", 27, 10, 1.1, current)


def test_table_refuses_a_corner_it_lacks(table):
    with pytest.raises(cascode.CascodeError, match="no sweep"):
        table.device("typ", 100, 10, 1.1, 1e-3)


# Passives

def test_mim_capacitance_by_hand():
    # hand calculation: 3 x (1.5 fF/um2 x 16.45^2 um2 + 0.04 fF/um x 4 x 16.45 um) = 1.2256 pF
    mim = cascode.Mim(3, 16.45e-6, 16.45e-6)
    print(f"3 cap_cmim of 16.45 um: {mim.capacitance() * 1e12:.5f} pF")
    assert mim.capacitance() == pytest.approx(1.22556e-12, rel=1e-4)
    assert mim.capacitance(1.1) == pytest.approx(1.1 * 3 * 1.5e-3 * 16.45e-6 ** 2 + 3 * 40e-12 * 4 * 16.45e-6,
                                                 rel=1e-9)


@pytest.mark.parametrize("value", [0.3e-12, 1.2e-12, 8e-12, 20e-12])
def test_mim_realise_comes_near(value):
    mim = cascode.Mim.realise(value)
    print(f"{value * 1e12:g} pF: {mim}")
    assert mim.capacitance() == pytest.approx(value, rel=5e-3)
    assert mim.width <= cascode.MIM_SIDE_MAX + 1e-12
    assert cascode.Mim(mim.units - 1, mim.width, mim.length).capacitance() < value if mim.units > 1 else True


def test_mim_realise_refuses_nothing():
    with pytest.raises(cascode.CascodeError):
        cascode.Mim.realise(0.0)


def test_rppd_against_the_kit_model(tmp_path):
    models = ngspice.kit_models()
    osdi = models.parent / "osdi" / "r3_cmc.osdi"
    output = ngspice.run(
        "* one rppd at dc\n"
        f'.lib "{models / "cornerRES.lib"}" res_typ\n'
        "X1 a 0 0 rppd w=1e-6 l=13.09e-6 b=0 m=1\n"
        "V1 a 0 1\n"
        f".control\npre_osdi {osdi}\nop\nprint -1 / i(V1)\n.endc\n.end\n",
        tmp_path, "rppd.sp")
    simulated = float(output.split("-1 / i(v1) =")[1].split()[0]) if "-1 / i(v1) =" in output else None
    assert simulated is not None, output[-500:]
    model = cascode.Rppd(1, 1e-6, 13.09e-6).resistance()
    # hand calculation: 260 ohm x 13.09 / 1.012 + 2 x 35 ohm um / 1 um = 3433.1 ohm
    print(f"rppd 1 x 13.09 um: ngspice {simulated:.2f} ohm, model {model:.2f} ohm")
    assert model == pytest.approx(3433.1, rel=1e-4)
    assert model == pytest.approx(simulated, rel=2e-3)


def test_rppd_realise_splits_long_bodies():
    rppd = cascode.Rppd.realise(20e3, 1e-6)
    print(rppd)
    assert rppd.segments == 2
    assert rppd.resistance() == pytest.approx(20e3, rel=2e-3)


def test_rppd_realise_refuses_a_body_too_short():
    with pytest.raises(cascode.CascodeError, match="needs less than"):
        cascode.Rppd.realise(4.0, 20e-6)


# Spirals

@pytest.fixture(scope="module")
def chooser():
    return cascode.SpiralChooser([5e-6, 10e-6, 20e-6], range(1, 5), 2.1e-6, CENTRE, 85.0, samples=80)


def test_chooser_draws_the_inductance_asked_for(chooser):
    for target in (0.4e-9, 2e-9, 5e-9):
        spiral = chooser.choose(target)
        print(f"{target * 1e9:g} nH: {spiral}, L {spiral.sheet_inductance() * 1e9:.4f} nH")
        assert spiral.sheet_inductance() == pytest.approx(target, rel=2e-3)


def test_chooser_takes_the_highest_q(chooser):
    target = 5e-9
    chosen = chooser.choose(target)
    for family in chooser.families:
        if family[4][0] <= target <= family[4][-1]:
            other = chooser.draw(target, family)
            assert chosen.quality(CENTRE, 85.0) >= other.quality(CENTRE, 85.0) - 1e-3


def test_chooser_picks_the_same_in_either_order():
    one = cascode.SpiralChooser([5e-6, 20e-6], [2, 3], 2.1e-6, CENTRE, 85.0, samples=60)
    other = cascode.SpiralChooser([20e-6, 5e-6], [3, 2], 2.1e-6, CENTRE, 85.0, samples=60)
    assert one.choose(3e-9) == other.choose(3e-9)


def test_chooser_refuses_an_inductance_out_of_reach(chooser):
    low, high = chooser.range()
    with pytest.raises(cascode.CascodeError, match="no inductor2 spiral"):
        chooser.choose(high * 1.01)
    with pytest.raises(cascode.CascodeError, match="no inductor2 spiral"):
        chooser.choose(low * 0.99)


# Closed forms against the nodal equations

def input_stage(q1, c_ex, l_e, q2):
    network = Network([CENTRE])
    network.capacitor("B1", "E1", c_ex)
    cascode.add_spiral(network, l_e, "E1", GROUND, 27.0, False)
    cascode.add_hbt(network, q1, "MID", "B1", "E1", "1", False)
    cascode.add_hbt(network, q2, "C2", "B2", "MID", "2", False)
    network.resistor("B2", GROUND, 1e-3)
    network.resistor("C2", GROUND, 100.0)
    return network


def test_input_impedance_closed_form_against_nodal(table):
    q1 = bank(table, 4)
    q2 = bank(table, 3, vce=1.2)
    l_e = inductor.Spiral(30e-6, 2.1e-6, 212.74e-6, 1)
    c_ex = 1.226e-12
    closed = complex(cascode.input_impedance(q1, c_ex, l_e, CENTRE))
    nodal = complex(cascode.port_impedance(input_stage(q1, c_ex, l_e, q2), "B1")[0])

    # hand calculation of the real part: R_Le + g_m' L_e / C_t, with g_m' = g_m / (1 + g_m r_e)
    effective = q1.scaled("gm") / (1 + q1.scaled("gm") * q1.scaled("re"))
    capacitance = q1.scaled("cpi") + c_ex
    hand = l_e.resistance(CENTRE) + effective * l_e.inductance(CENTRE) / capacitance
    print(f"Z_in closed {closed:.3f}, nodal {nodal:.3f}, hand real part {hand:.3f} ohm")

    # The closed form takes C_bc's Miller factor as 2, where the swing of Q1's emitter lowers it, and
    # the hand value leaves C_bc out.
    assert closed.real == pytest.approx(nodal.real, rel=0.08)
    assert closed.imag == pytest.approx(nodal.imag, rel=0.03)
    assert hand == pytest.approx(nodal.real, rel=0.15)


def test_transconductance_closed_form_against_nodal(table):
    q1 = bank(table, 4)
    q2 = bank(table, 3, vce=1.2)
    l_e = inductor.Spiral(30e-6, 2.1e-6, 212.74e-6, 1)
    c_ex = 1.226e-12
    source = 50.0 + 1j * 10.0
    network = input_stage(q1, c_ex, l_e, q2)
    network.admittance("S", "B1", 1 / source)
    network.resistor("MID", GROUND, 1e9)
    voltages = network.solve({"S": np.array([1e9])})
    drive = voltages[0, network.nodes["S"]]
    inner = voltages[0, network.nodes["b1"]] - voltages[0, network.nodes["e1"]]
    nodal = q1.scaled("gm") * inner / drive
    closed = complex(cascode.transconductance(q1, c_ex, l_e, source, CENTRE))
    print(f"G_m closed {abs(closed) * 1e3:.3f} mS, nodal {abs(nodal) * 1e3:.3f} mS")
    assert abs(closed) == pytest.approx(abs(nodal), rel=0.05)


# Third-order intercept by hand

def exponential_stage(resistance_emitter, load=100.0, frequencies=None):
    frequencies = cascode.intercept_frequencies(1.84e9, 1.85e9) if frequencies is None else frequencies
    network = Network(frequencies)
    network.resistor("IN", GROUND, 1e-3)
    network.resistor("IN", "B", 1e-9)
    network.resistor("E", GROUND, resistance_emitter)
    network.resistor("C", GROUND, load)
    return network


@pytest.mark.parametrize("degeneration", [1e-6, 10.0, 40.0])
def test_intercept_of_an_exponential_by_hand(degeneration):
    gm, vt = 0.1, 0.02585
    network = exponential_stage(degeneration)
    network.transconductance("C", "E", "B", "E", gm)
    coefficients = {"collector": (gm / (2 * vt), gm / (6 * vt ** 2)), "base": (0.0, 0.0), "charge": (0.0, 0.0)}
    low, high = cascode.intercept_of(network, [(coefficients, ("B", "E"), "C")], "IN", 1e-3, "C")

    # series feedback of a power series: b1 = a1 / (1 + a1 R), b3 = (a3 (1 + a1 R) - 2 a2^2 R) / (1 + a1 R)^5
    a1, a2, a3 = gm, gm / (2 * vt), gm / (6 * vt ** 2)
    loop = 1 + a1 * degeneration
    b1 = a1 / loop
    b3 = (a3 * loop - 2 * a2 ** 2 * degeneration) / loop ** 5
    hand = 10 * math.log10(4 / 3 * abs(b1 / b3) / (8 * 1e-3) / 1e-3)
    print(f"R_E {degeneration:g} ohm: IIP3 {low:.4f} and {high:.4f} dBm, by hand {hand:.4f} dBm")
    assert low == pytest.approx(hand, abs=0.01)
    assert high == pytest.approx(hand, abs=0.01)


def test_intercept_without_degeneration_is_the_textbook_value():
    gm, vt = 0.1, 0.02585
    network = exponential_stage(1e-9)
    network.transconductance("C", "E", "B", "E", gm)
    coefficients = {"collector": (gm / (2 * vt), gm / (6 * vt ** 2)), "base": (0.0, 0.0), "charge": (0.0, 0.0)}
    low, _ = cascode.intercept_of(network, [(coefficients, ("B", "E"), "C")], "IN", 1e-3, "C")
    # the amplitude at the base is sqrt(8) V_T; a source of 1 mohm makes its available power V_T^2 / R_s
    hand = 10 * math.log10(vt ** 2 / 1e-3 / 1e-3)
    print(f"IIP3 {low:.4f} dBm against sqrt(8) V_T: {hand:.4f} dBm")
    assert low == pytest.approx(hand, abs=0.01)


# Search

def test_score_picks_the_worst_in_either_order(sizer):
    good = {"s21": 20.0, "nf": 1.0, "s11": -20.0, "iip3": 0.0, "vce_wake": 1.2, "vce_least": 0.4,
            "vce_two_tone": 1.2, "icc_mc_ends": 5.0e-3, "s21_low": 20.0, "nf_low": 1.0, "iip3_low": 0.0}

    def scored(**corners):
        """Every corner good but those given."""
        return sizer.score({name: corners.get(name, good) for name in ("tt", "slow_hot", "fast_cold")})

    bad_nf = dict(good, nf=2.4)
    bad_s21 = dict(good, s21=14.5)
    assert scored(slow_hot=bad_nf)[1:] == ("nf", "slow_hot")
    assert scored(tt=bad_nf)[1:] == ("nf", "tt")
    assert scored(tt=bad_nf, slow_hot=bad_s21)[1:] == ("s21", "slow_hot")
    assert scored(tt=bad_s21, slow_hot=bad_nf)[1:] == ("s21", "tt")

    # V_CE with the tone, and Q2's V_CE at the crest of two tones at both sides, each just past its bound
    vce = sizer.spec.vce
    over = dict(good, vce_wake=vce.limit - vce.margin + 0.01)
    under = dict(good, vce_least=sizer.spec.tone["least_vce"] - 0.01)
    crest = dict(good, vce_two_tone=vce.limit - vce.margin + 0.01)
    assert scored(slow_hot=over)[1:] == ("vce_wake", "slow_hot")
    assert scored(tt=over)[1:] == ("vce_wake", "tt")
    assert scored(slow_hot=under)[1:] == ("vce_least", "slow_hot")
    assert scored(tt=under)[1:] == ("vce_least", "tt")
    assert scored(fast_cold=crest)[1:] == ("vce_two_tone", "fast_cold")
    assert scored(tt=crest)[1:] == ("vce_two_tone", "tt")
    assert scored(tt=over)[0] == pytest.approx(-0.01 / vce.tolerance)
    assert scored(tt=crest)[0] == pytest.approx(-0.01 / vce.tolerance)
    inside = dict(good, vce_wake=vce.limit - vce.margin - 0.01, vce_two_tone=vce.limit - vce.margin - 0.01)
    assert scored(tt=inside)[0] > 0

    # one tone's peak against two tones' crest, in both orders
    both = dict(good, vce_wake=vce.limit - vce.margin + 0.01, vce_two_tone=vce.limit - vce.margin + 0.02)
    assert scored(tt=both)[1:] == ("vce_two_tone", "tt")
    both = dict(good, vce_wake=vce.limit - vce.margin + 0.02, vce_two_tone=vce.limit - vce.margin + 0.01)
    assert scored(tt=both)[1:] == ("vce_wake", "tt")

    # the mismatch rows count only at their own corners: a low figure elsewhere is not judged
    assert scored(tt=dict(good, icc_mc_ends=7e-3, nf_low=3.0))[0] > 0
    assert scored(fast_cold=dict(good, icc_mc_ends=5.96e-3))[1:] == ("icc_mc_ends", "fast_cold")
    assert scored(slow_hot=dict(good, nf_low=2.2))[1:] == ("nf_low", "slow_hot")


def test_score_refuses_figures_without_a_judged_corner(sizer):
    good = {"s21": 20.0, "nf": 1.0, "s11": -20.0, "iip3": 0.0, "vce_wake": 1.2, "vce_least": 0.4}
    with pytest.raises(KeyError):
        sizer.score({"tt": good, "slow_hot": good})


def test_input_match_brings_s11_down_at_the_centre(sizer):
    current = 0.95 * sizer.spec.current_ceiling
    sizing = sizer.build(4, current, 1.2e-12, 3e3, 5e-9, 1.0)
    s11, _ = cascode.small_signal(sizing, sizer.corners["tt"], sizer.table, sizer.setting, [sizer.centre])
    print(f"S11 at the centre: {cascode.db(s11)[0]:.2f} dB, L_g {sizing.l_g}, L_e {sizing.l_e}")
    assert cascode.db(s11)[0] < -25


def test_tone_pairs_sit_on_the_spacing_grid():
    assert size.tone_pairs((1.71e9, 1.98e9)) == ((1.71e9, 1.72e9), (1.84e9, 1.85e9), (1.97e9, 1.98e9))


def test_intercept_takes_the_lower_product(sizer):
    sizing, _ = size.read_sizing(ROOT / "spec" / "cascode_sizing.toml")
    tt = sizer.corners["tt"]
    network, (q1, inner_q1), (q2, inner_q2) = cascode.signal_path(
        sizing, tt, sizer.table, sizer.setting, cascode.intercept_frequencies(1.84e9, 1.85e9))
    network.resistor("IN", GROUND, 50.0)
    network.resistor("OUT", GROUND, 50.0)
    nonlinear = [(cascode.junction_coefficients(q1), inner_q1, "MID"), (cascode.junction_coefficients(q2), inner_q2, "C2")]
    low, high = cascode.intercept_of(network, nonlinear, "IN", 50.0, "OUT")
    print(f"IIP3 at 2 f1 - f2 {low:.3f} dBm, at 2 f2 - f1 {high:.3f} dBm")
    assert abs(low - high) > 1
    assert cascode.intercept(sizing, tt, sizer.table, sizer.setting, 1.84e9, 1.85e9) == pytest.approx(min(low, high))


def least_top(sizer):
    """Highest band top that the characterisation takes: f_T / 5 at the search's least current, halved."""
    spec = sizer.spec
    tops = []
    for corner in sizer.corners.values():
        current = spec.search["current"][0] * spec.current_ceiling * corner.current / max(spec.search["q1_devices"])
        values = sizer.table.device(corner.device, corner.temperature, cascode.NX, spec.vce_q1, current)
        tops.append(values["ft"] / size.QUASI_STATIC / 2)
    return min(tops)


@pytest.mark.parametrize("band, accepted", [
    ((char.AC_START, 1.98e9), True),
    ((char.AC_START * 0.999, 1.98e9), False),
])
def test_band_edge_of_the_first_ac_point(sizer, band, accepted):
    changed = dataclasses.replace(sizer.spec, band=band)
    if accepted:
        size.Sizer(changed, char.read_table(changed.characterisation), report=lambda line: None)
    else:
        with pytest.raises(cascode.CascodeError, match="outside the characterisation"):
            size.Sizer(changed, char.read_table(changed.characterisation), report=lambda line: None)


@pytest.mark.parametrize("share, accepted", [(0.999, True), (1.001, False)])
def test_band_edge_of_the_quasi_static_limit(sizer, share, accepted):
    top = least_top(sizer) * share
    print(f"band top {top / 1e9:.4f} GHz")
    changed = dataclasses.replace(sizer.spec, band=(top / 2, top))
    if accepted:
        size.Sizer(changed, char.read_table(changed.characterisation), report=lambda line: None)
    else:
        with pytest.raises(cascode.CascodeError, match="outside the characterisation"):
            size.Sizer(changed, char.read_table(changed.characterisation), report=lambda line: None)
