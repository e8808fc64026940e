# Spiral model in Python and ngspice

import math
import re

import pytest

from conftest import ROOT
from howtune import inductor, ngspice
from layout import spiral

MODEL = ROOT / "models" / "inductor.lib"
FREQUENCIES = (1.0e9, 1.845e9, 3.0e9)

# L_g, L_e and L_d as the deck reports them
SPIRALS = {
    "lg": inductor.Spiral(12.5e-6, 2.1e-6, 255.04e-6, 3),
    "le": inductor.Spiral(3e-6, 2.1e-6, 34.12e-6, 2),
    "ld": inductor.Spiral(10e-6, 2.1e-6, 220.04e-6, 3),
}


def simulate(coil, frequencies, temperature, folder):
    """Series impedance -1/Y12 and Y11 of the model in ngspice, one AC point per frequency."""
    points = "\n".join(
        f"ac lin 1 {frequency:g} {frequency:g}\n"
        "let z = -1 / (-i(v2))\n"
        "let y = -i(v1)\n"
        "print real(z) imag(z) real(y) imag(y)"
        for frequency in frequencies
    )
    output = ngspice.run(
        "* inductor model, series branch and input admittance\n"
        f".include \"{MODEL}\"\n"
        f".temp {temperature}\n"
        f"X1 a b 0 inductor w={coil.width:g} s={coil.space:g} d={coil.diameter:g} nr_r={coil.turns} m=1\n"
        "V1 a 0 dc 0 ac 1\n"
        "V2 b 0 dc 0\n"
        ".control\n"
        f"{points}\n"
        ".endc\n"
        ".end\n",
        folder, "inductor.cir",
    )
    values = {name: [float(value) for value in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)]
              for name in ("real(z)", "imag(z)", "real(y)", "imag(y)")}
    assert all(len(found) == len(frequencies) for found in values.values()), output[-2000:]
    return [(complex(values["real(z)"][i], values["imag(z)"][i]), complex(values["real(y)"][i], values["imag(y)"][i]))
            for i in range(len(frequencies))]


@pytest.mark.parametrize("temperature", [27, 85])
@pytest.mark.parametrize("name", list(SPIRALS))
def test_python_and_ngspice_agree(tmp_path, name, temperature):
    coil = SPIRALS[name]
    simulated = simulate(coil, FREQUENCIES, temperature, tmp_path)
    for frequency, (series, admittance) in zip(FREQUENCIES, simulated):
        omega = 2 * math.pi * frequency
        predicted = coil.series_impedance(frequency, temperature)
        y11, _ = coil.y_parameters(frequency, temperature)
        print(f"{name} {temperature} C {frequency / 1e9:.3f} GHz: L {series.imag / omega * 1e9:.4f} against "
              f"{predicted.imag / omega * 1e9:.4f} nH, R {series.real:.4f} against {predicted.real:.4f} ohm")
        assert series.imag / omega == pytest.approx(coil.inductance(frequency, temperature), rel=0.01)
        assert series.real == pytest.approx(coil.resistance(frequency, temperature), rel=0.01)
        assert admittance.real == pytest.approx(y11.real, rel=0.01)
        assert admittance.imag == pytest.approx(y11.imag, rel=0.01)


def test_low_frequency_inductance_by_hand(tmp_path):
    # L_g: w = 12.5 um, s = 2.1 um, d = 255 um, 3 turns
    outer = 255 + 2 * 3 * 12.5 + 2 * 2 * 2.1
    average = (outer + 255) / 2
    fill = (outer - 255) / (outer + 255)
    assert (outer, average, round(fill, 5)) == (338.4, 296.7, 0.14055)

    # current sheet: mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c4 rho^2), octagon c1 1.07, c2 2.29, c4 0.19
    sheet = 4e-7 * math.pi * 9 * 296.7e-6 * 1.07 / 2 * (math.log(2.29 / 0.140546) + 0.19 * 0.140546 ** 2)
    assert sheet == pytest.approx(5.0169e-9, rel=1e-4)

    # series resistance: 2949.5 um of TopMetal2 at 12.36 um and 120.4 um of TopMetal1 feeds at 12.4 um
    # give 2.6250 + 0.1748 ohm; at 1.845 GHz the skin depths are 2.129 and 2.223 um, which raise them
    # by 1.8650 and 1.5164 to 5.1607 ohm
    dc = 0.011 * 2949.5 / 12.36 + 0.018 * 120.4 / 12.4
    fit = 0.011 * 2949.5 / 12.36 * 1.8650 + 0.018 * 120.4 / 12.4 * 1.5164
    assert (dc, fit) == pytest.approx((2.7998, 5.1607), rel=1e-4)

    # skin section: corner 928.8 MHz where the skin depth is 3 um
    ratio = 1.845e9 / 928.8e6
    skin = (fit - dc) * (1 + ratio ** 2) / ratio ** 2 / (2 * math.pi * 928.8e6)
    assert skin == pytest.approx(0.5071e-9, rel=2e-3)
    coil = inductor.Spiral(12.5e-6, 2.1e-6, 255e-6, 3)
    assert coil.elements()["rdc"] == pytest.approx(dc, rel=1e-3)
    assert coil.skin_resistance(1.845e9) == pytest.approx(fit, rel=1e-3)

    # below the skin corner the section adds its inductance less the share taken off at 1.845 GHz
    low_by_hand = sheet + skin * ratio ** 2 / (1 + ratio ** 2)
    (series, _), (band, _) = simulate(coil, [10e6, 1.845e9], 27, tmp_path)
    low = series.imag / (2 * math.pi * 10e6)
    centre = band.imag / (2 * math.pi * 1.845e9)
    print(f"L at 10 MHz: ngspice {low * 1e9:.4f} nH, by hand {low_by_hand * 1e9:.4f} nH "
          f"({sheet * 1e9:.4f} current sheet, {skin * 1e9:.4f} skin section); at 1.845 GHz {centre * 1e9:.4f} nH")
    assert low == pytest.approx(low_by_hand, rel=0.01)
    assert centre == pytest.approx(sheet, rel=0.01)
    assert series.real == pytest.approx(dc, rel=0.01)


def test_resistance_follows_topmetal2(tmp_path):
    coil = SPIRALS["lg"]
    (cold, _), = simulate(coil, [10e6], 27, tmp_path / "cold")
    (hot, _), = simulate(coil, [10e6], 85, tmp_path / "hot")
    print(f"R at 10 MHz: {cold.real:.4f} ohm at 27 C, {hot.real:.4f} ohm at 85 C")
    assert hot.real / cold.real == pytest.approx(1 + 3800e-6 * 58, rel=1e-3)


def test_band_figures_of_the_cells():
    for name, coil in SPIRALS.items():
        band = " / ".join(f"{coil.inductance(frequency) * 1e9:.3f}" for frequency in (1.71e9, 1.845e9, 1.98e9))
        resistance = " / ".join(f"{coil.resistance(1.845e9, temperature):.2f}" for temperature in (27, 85))
        quality = " / ".join(f"{coil.quality(1.845e9, temperature):.1f}" for temperature in (-40, 27, 85))
        print(f"{name}: L {band} nH at 1.71 / 1.845 / 1.98 GHz, {coil.inductance(10e6) * 1e9:.3f} nH at 10 MHz; "
              f"R {resistance} ohm at 27 / 85 C; Q {quality} at -40 / 27 / 85 C; "
              f"single-ended Q {coil.single_ended_quality(1.845e9, 85):.1f} at 85 C; "
              f"self-resonance {coil.self_resonance() / 1e9:.2f} GHz; marker {coil.marker_width * 1e6:.2f} um")
    assert 5e-9 <= SPIRALS["lg"].inductance(1.845e9) <= 6e-9
    assert 3e-9 <= SPIRALS["ld"].inductance(1.845e9) <= 5e-9
    assert SPIRALS["lg"].self_resonance() > 3 * 1.98e9


def test_quality_falls_with_temperature():
    coil = SPIRALS["lg"]
    assert coil.quality(1.845e9, 85) < coil.quality(1.845e9, 27) < coil.quality(1.845e9, -40)


def test_least_diameter_agrees_with_the_kit_code():
    spiral.load_library()
    from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD

    for width, space, turns in [(5, 2.1, 3), (13, 2.1, 3), (3, 2.1, 2), (10, 2.1, 3), (15, 3.0, 4), (5, 2.1, 1),
                                 (2, 2.1, 1), (7.5, 2.4, 2), (12.5, 2.1, 5)]:
        ours = inductor.minimum_diameter(width * 1e-6, space * 1e-6, turns) * 1e6
        kit = inductor_minD(width, space, turns, 0.01)
        print(f"w={width} s={space} turns={turns}: least d {ours:.3f} um, kit {kit:.3f} um")
        assert ours == pytest.approx(kit, abs=1e-6), (width, space, turns)


@pytest.mark.parametrize("width, space, diameter, turns, words", [
    (5e-6, 2.1e-6, 60e-6, 3, "under the PCell's least of 84.760"),
    (1.99e-6, 2.1e-6, 100e-6, 2, "width 1.990 um is under"),
    (5e-6, 2.09e-6, 100e-6, 2, "space 2.090 um is under"),
    (5e-6, 2.1e-6, 100e-6, 0, "whole number of at least 1"),
    (5e-6, 2.1e-6, 100e-6, 2.5, "whole number of at least 1"),
    (5e-6, 2.1e-6, 100e-6, True, "whole number of at least 1"),
    (5e-6, 2.1e-6, float("nan"), 2, "must be a number"),
    ("5u", 2.1e-6, 100e-6, 2, "must be a number"),
])
def test_geometry_outside_the_pcell_is_refused(width, space, diameter, turns, words):
    with pytest.raises(inductor.SpiralError, match=re.escape(words)):
        inductor.Spiral(width, space, diameter, turns)


def test_least_diameter_itself_is_taken():
    least = inductor.minimum_diameter(5e-6, 2.1e-6, 3)
    assert inductor.Spiral(5e-6, 2.1e-6, least, 3).diameter == least
    with pytest.raises(inductor.SpiralError):
        inductor.Spiral(5e-6, 2.1e-6, least - 0.005e-6, 3)


def test_plans_q_for_l_g_is_out_of_reach():
    # every inductor2 of 1 to 6 turns, w of 2 to 30 um, s of 2.1 um and d on a 1 um grid whose marker
    # keeps under GFil.i's 400 um
    best = None
    widest = 0.0
    for turns in range(1, 7):
        for step in range(57):
            width = 2e-6 + step * 0.5e-6
            diameter = math.ceil(inductor.minimum_diameter(width, 2.1e-6, turns) * 1e6) * 1e-6
            while True:
                coil = inductor.Spiral(width, 2.1e-6, diameter, turns)
                if coil.marker_width >= inductor.MARKER_MAX:
                    break
                if width >= 15e-6 - 1e-12:
                    widest = max(widest, coil.inductance(1.845e9))
                if 5e-9 <= coil.inductance(1.845e9) <= 6e-9:
                    quality = coil.quality(1.845e9, 85)
                    if best is None or quality > best[0]:
                        best = (quality, coil)
                diameter += 1e-6
    quality, coil = best
    print(f"highest Q at 85 C for 5 to 6 nH: {quality:.2f}, {coil.turns} turns, w {coil.width * 1e6:.1f} um, "
          f"d {coil.diameter * 1e6:.0f} um, {coil.inductance(1.845e9) * 1e9:.3f} nH, "
          f"{coil.resistance(1.845e9, 85):.2f} ohm; "
          f"at w of 15 um or more at most {widest * 1e9:.3f} nH")
    assert 10 < quality < 12
    assert widest < 5e-9


def test_self_resonance_against_ngspice(tmp_path):
    coil = SPIRALS["lg"]
    resonance = coil.self_resonance()
    below, above = simulate(coil, [resonance * 0.99, resonance * 1.01], 27, tmp_path)
    reactances = [(1 / admittance).imag for _, admittance in (below, above)]
    print(f"lg self-resonance {resonance / 1e9:.3f} GHz; ngspice reactance {reactances[0]:.1f} ohm 1% below, "
          f"{reactances[1]:.1f} ohm 1% above")
    assert reactances[0] > 0 > reactances[1]


def test_self_resonance_outside_the_search_fails():
    coil = SPIRALS["lg"]
    with pytest.raises(inductor.SpiralError, match="no self-resonance below 2e\\+09 Hz"):
        coil.self_resonance(high=2e9)
    with pytest.raises(inductor.SpiralError, match="not inductive at 5e\\+10 Hz"):
        coil.self_resonance(low=50e9)


def test_shunt_elements_and_resonance_by_hand():
    # L_g: 2949.5 um of trace and 120.4 um of feeds, 12.5 um wide
    coil = inductor.Spiral(12.5e-6, 2.1e-6, 255e-6, 3)
    parts = coil.elements()
    oxide = 4.1 * 8.8542e-12 * (2949.5e-6 * 12.5e-6 / 11.23e-6 + 120.4e-6 * 12.5e-6 / 6.43e-6)
    radius = math.sqrt((2949.5 + 120.4) * 12.5 / 2 / math.pi) * 1e-6
    assert (oxide, radius) == pytest.approx((127.68e-15, 78.15e-6), rel=1e-3)
    assert parts["cox"] == pytest.approx(oxide, rel=1e-3)
    assert parts["rsub"] == pytest.approx(0.5 / (4 * 78.15e-6), rel=1e-3)
    assert parts["csub"] == pytest.approx(4 * 11.9 * 8.8542e-12 * 78.15e-6, rel=1e-3)

    # resonance of 5.02 nH with half the oxide in series with the substrate capacitance, 21.7 fF
    shunt = 1 / (1 / (oxide / 2) + 1 / (4 * 11.9 * 8.8542e-12 * 78.15e-6))
    by_hand = 1 / (2 * math.pi * math.sqrt(5.017e-9 * shunt))
    print(f"lg self-resonance: model {coil.self_resonance() / 1e9:.2f} GHz, by hand {by_hand / 1e9:.2f} GHz "
          f"with {shunt * 1e15:.1f} fF")
    assert coil.self_resonance() == pytest.approx(by_hand, rel=0.03)
