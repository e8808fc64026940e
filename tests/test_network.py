# Nodal solver

import math

import numpy as np
import pytest

from howtune.network import Network, NetworkError

# take the constants afresh, so a wrong one in the solver shows
TEMPERATURE = 27.0
FOUR_KT = 4 * 1.380649e-23 * (TEMPERATURE + 273.15)


def voltage(network, injections, node):
    return network.solve(injections)[:, network.nodes[node]]


# Hand calculations

def test_rc_divider():
    resistance, capacitance = 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    network = Network([corner, 10 * corner])
    network.resistor("IN", "GND", 50.0)
    network.resistor("IN", "OUT", resistance)
    network.capacitor("OUT", "GND", capacitance)
    voltages = network.solve({"IN": 1.0})
    ratio = voltages[:, network.nodes["OUT"]] / voltages[:, network.nodes["IN"]]
    print(f"RC divider: {ratio[0]:.4f} at the corner, {ratio[1]:.4f} at ten times it")
    assert ratio[0] == pytest.approx(1 / (1 + 1j), rel=1e-12)
    assert ratio[1] == pytest.approx(1 / (1 + 10j), rel=1e-12)
    assert abs(ratio[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


def test_lc_tank_resonance():
    inductance, capacitance, resistance = 2e-9, 3e-12, 400.0
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    frequencies = resonance * np.linspace(0.8, 1.2, 401)
    network = Network(frequencies)
    network.inductor("T", "GND", inductance)
    network.capacitor("T", "GND", capacitance)
    network.resistor("T", "GND", resistance)
    impedance = voltage(network, {"T": 1.0}, "T")
    peak = frequencies[np.argmax(abs(impedance))]
    print(f"LC tank: peak at {peak / 1e9:.4f} GHz, hand {resonance / 1e9:.4f} GHz")
    assert peak == pytest.approx(resonance, rel=1e-3)
    assert impedance[200] == pytest.approx(resistance, rel=1e-9)
    assert abs(impedance[0]) < 0.5 * resistance


@pytest.mark.parametrize("swapped", [False, True])
def test_transconductance_stage(swapped):
    transconductance, load = 40e-3, 250.0
    network = Network([1e9, 2e9])
    network.resistor("IN", "GND", 1.0)
    network.resistor("OUT", "GND", load)
    controls = ("GND", "IN") if swapped else ("IN", "GND")
    network.transconductance("OUT", "GND", *controls, transconductance)
    gain = voltage(network, {"IN": 1.0}, "OUT")
    expected = transconductance * load if swapped else -transconductance * load
    print(f"g_m stage, control {controls[0]}-{controls[1]}: gain {gain[0].real:+.3f}, hand {expected:+.3f}")
    assert gain == pytest.approx(np.full(2, expected), rel=1e-12)


def test_transimpedances_match_solve():
    network = Network([0.5e9, 1.8e9, 6e9])
    network.resistor("A", "GND", 50.0)
    network.capacitor("A", "B", 1e-12)
    network.inductor("B", "GND", 3e-9)
    network.resistor("B", "C", 120.0)
    network.resistor("C", "GND", 300.0)
    network.transconductance("C", "GND", "B", "GND", 30e-3)
    network.capacitor("A", "C", 0.2e-12)
    transfer = network.transimpedances("C")
    for node, index in network.nodes.items():
        direct = voltage(network, {node: 1.0}, "C")
        print(f"transimpedance {node} to C: {abs(transfer[0, index]):.3f} ohm, solve {abs(direct[0]):.3f} ohm")
        assert transfer[:, index] == pytest.approx(direct, rel=1e-10)

    # check that the adjoint differs from the forward transfer, so a missing transpose shows
    forward = voltage(network, {"C": 1.0}, "B")
    assert not np.allclose(transfer[:, network.nodes["B"]], forward)


def test_block_of_series_resistor():
    resistance = 75.0
    frequencies = [1e8, 2e9]
    conductance = 1 / resistance
    matrix = np.array([[conductance, -conductance], [-conductance, conductance]])

    reference = Network(frequencies)
    reference.resistor("A", "GND", 50.0)
    reference.resistor("A", "B", resistance)
    reference.resistor("B", "GND", 200.0)

    blocked = Network(frequencies)
    blocked.resistor("A", "GND", 50.0)
    blocked.block(["A", "B"], matrix)
    blocked.resistor("B", "GND", 200.0)

    expected = voltage(reference, {"A": 1.0}, "B")
    found = voltage(blocked, {"A": 1.0}, "B")
    print(f"block of a series resistor: v(B) {found[0].real:.4f} V, resistor {expected[0].real:.4f} V")
    assert found == pytest.approx(expected, rel=1e-12)
    assert expected[0] == pytest.approx(50 * 200 / (50 + resistance + 200), rel=1e-12)


# Noise

def test_divider_noise():
    upper, lower = 1e3, 3e3
    network = Network([1e9])
    network.resistor("OUT", "GND", upper, temperature=TEMPERATURE)
    network.resistor("OUT", "GND", lower, temperature=TEMPERATURE)
    shares = network.output_noise("OUT")
    parallel = upper * lower / (upper + lower)
    total = sum(shares)[0]
    print(f"divider noise: {total:.4e} V^2/Hz, hand 4kTR {FOUR_KT * parallel:.4e} V^2/Hz")
    assert total == pytest.approx(FOUR_KT * parallel, rel=1e-12)
    assert shares[0][0] == pytest.approx(FOUR_KT / upper * parallel ** 2, rel=1e-12)
    assert shares[1][0] == pytest.approx(FOUR_KT / lower * parallel ** 2, rel=1e-12)


def test_noise_block_of_series_resistor():
    resistance = 75.0
    frequencies = [1e8, 2e9]
    conductance = 1 / resistance
    admittance = np.array([[conductance, -conductance], [-conductance, conductance]])

    reference = Network(frequencies)
    reference.resistor("A", "GND", 50.0)
    reference.resistor("A", "B", resistance, temperature=TEMPERATURE)
    reference.resistor("B", "GND", 200.0)

    blocked = Network(frequencies)
    blocked.resistor("A", "GND", 50.0)
    blocked.block(["A", "B"], admittance)
    blocked.noise_block(["A", "B"], FOUR_KT * admittance.real)
    blocked.resistor("B", "GND", 200.0)

    expected = reference.output_noise("B")[0]
    found = blocked.output_noise("B")[0]
    hand = FOUR_KT / resistance * (200.0 * 50.0 / (50.0 + resistance + 200.0)) ** 2
    print(f"noise block of a series resistor: {found[0]:.4e} V^2/Hz, resistor {expected[0]:.4e} V^2/Hz")
    assert found == pytest.approx(expected, rel=1e-12)
    assert expected[0] == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("order", [(1e-20, 3e-20), (3e-20, 1e-20)])
def test_noise_shares_order(order):
    network = Network([1e9])
    network.resistor("OUT", "GND", 100.0)
    for density in order:
        network.noise("OUT", "GND", density)
    shares = [share[0] for share in network.output_noise("OUT")]
    print(f"noise shares for densities {order}: {shares[0]:.3e}, {shares[1]:.3e} V^2/Hz")
    assert shares[0] == pytest.approx(order[0] * 100.0 ** 2, rel=1e-12)
    assert shares[1] == pytest.approx(order[1] * 100.0 ** 2, rel=1e-12)
    assert (shares[0] > shares[1]) == (order[0] > order[1])


# Refusals

def test_zero_frequency_refused():
    with pytest.raises(NetworkError, match="above zero"):
        Network([0.0, 1e9])
    print("zero frequency refused")


def test_negative_frequency_refused():
    with pytest.raises(NetworkError):
        Network([-1e9, 1e9])


@pytest.mark.parametrize("frequency", [math.nan, math.inf])
def test_non_finite_frequency_refused(frequency):
    with pytest.raises(NetworkError):
        Network([frequency])


@pytest.mark.parametrize("resistance", [0.0, -50.0, math.nan])
def test_resistance_refused(resistance):
    network = Network([1e9])
    with pytest.raises(NetworkError, match="above zero ohm"):
        network.resistor("A", "GND", resistance)
    print(f"resistance {resistance} refused")


def test_resistance_refused_in_array():
    network = Network([1e9, 2e9])
    with pytest.raises(NetworkError, match="above zero ohm"):
        network.resistor("A", "GND", [50.0, 0.0])
    print("resistance array with a zero refused")


@pytest.mark.parametrize("element", [
    pytest.param(lambda network: network.capacitor("A", "GND", math.nan), id="capacitor nan"),
    pytest.param(lambda network: network.inductor("A", "GND", 0.0), id="inductor zero"),
    pytest.param(lambda network: network.inductor("A", "GND", math.inf), id="inductor inf"),
    pytest.param(lambda network: network.admittance("A", "B", complex(math.inf, 0)), id="admittance inf"),
    pytest.param(lambda network: network.transconductance("A", "GND", "B", "GND", math.nan), id="transconductance nan"),
    pytest.param(lambda network: network.resistor("A", "GND", math.inf), id="resistor inf"),
    pytest.param(lambda network: network.block(["A", "B"], [[math.inf, 0], [0, 1]]), id="block inf"),
    pytest.param(lambda network: network.noise("A", "GND", math.nan), id="noise nan"),
    pytest.param(lambda network: network.noise_block(["A", "B"], [[math.nan, 0], [0, 1]]), id="noise_block nan"),
    pytest.param(lambda network: network.resistor("A", "GND", 50.0, temperature=math.nan), id="temperature nan"),
])
def test_non_finite_value_refused(element):
    network = Network([1e9])
    with pytest.raises(NetworkError, match="finite|ohm") as error:
        with np.errstate(divide="ignore", invalid="ignore"):
            element(network)
    print(f"non-finite value refused: {error.value}")


def test_negative_noise_density_refused():
    network = Network([1e9])
    with pytest.raises(NetworkError):
        network.noise("A", "GND", -1e-20)
