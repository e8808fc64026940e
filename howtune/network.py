# Small-signal nodal analysis

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
GROUND = "GND"


class NetworkError(ValueError):
    pass


class Network:
    """Nodal admittance equations of a linear circuit over an array of frequencies.

    Every element value may be a number or an array over the frequencies. Noise sources are
    current sources with a one-sided spectral density in A^2/Hz, or a block of correlated ones.
    """

    def __init__(self, frequencies):
        self.frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        if not np.all(np.isfinite(self.frequencies)) or np.any(self.frequencies <= 0):
            raise NetworkError("the network is solved at finite frequencies above zero only")
        self.omega = 2 * np.pi * self.frequencies
        self.nodes = {}
        self.stamps = []
        self.noises = []

    def index(self, name):
        if name == GROUND:
            return None
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return self.nodes[name]

    def values(self, value):
        value = np.broadcast_to(np.asarray(value, dtype=complex), self.frequencies.shape)
        if not np.all(np.isfinite(value)):
            raise NetworkError("an element value is not finite")
        return value

    # elements
    def admittance(self, a, b, value):
        self.stamps.append(((self.index(a), self.index(b)), (self.index(a), self.index(b)), self.values(value)))

    def resistor(self, a, b, resistance, temperature=None):
        resistance = np.asarray(resistance, dtype=float)
        if not np.all(np.isfinite(resistance)) or not np.all(resistance > 0):
            raise NetworkError(f"resistor {a}-{b} must be finite and above zero ohm")
        self.admittance(a, b, 1 / resistance)
        if temperature is not None:
            if not np.isfinite(temperature) or temperature + KELVIN <= 0:
                raise NetworkError(f"resistor {a}-{b} needs a finite noise temperature above 0 K, not {temperature!r}")
            self.noise(a, b, 4 * BOLTZMANN * (temperature + KELVIN) / resistance)

    def capacitor(self, a, b, capacitance):
        self.admittance(a, b, 1j * self.omega * capacitance)

    def inductor(self, a, b, inductance):
        self.admittance(a, b, 1 / (1j * self.omega * inductance))

    def transconductance(self, out_from, out_to, control_plus, control_minus, value):
        """Current value * v(control) flowing from node out_from through the element to out_to."""
        self.stamps.append(((self.index(out_from), self.index(out_to)),
                            (self.index(control_plus), self.index(control_minus)), self.values(value)))

    def block(self, names, matrix):
        """A multi-terminal element by its admittance matrix against ground, shaped (F, k, k)."""
        matrix = np.broadcast_to(np.asarray(matrix, dtype=complex), self.frequencies.shape + (len(names),) * 2)
        if not np.all(np.isfinite(matrix)):
            raise NetworkError("a block's admittance matrix is not finite")
        for row, name in enumerate(names):
            for column, other in enumerate(names):
                self.stamps.append(((self.index(name), None), (self.index(other), None), matrix[:, row, column]))

    # noise
    def noise(self, a, b, density):
        density = np.broadcast_to(np.asarray(density, dtype=float), self.frequencies.shape)
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise NetworkError(f"noise source {a}-{b} needs a finite density of zero or more")
        self.noises.append(([self.index(a), self.index(b)], np.array([[1, -1], [-1, 1]]), density))

    def noise_block(self, names, correlation):
        """Correlated noise currents into the named nodes, correlation shaped (F, k, k)."""
        correlation = np.broadcast_to(np.asarray(correlation, dtype=complex),
                                      self.frequencies.shape + (len(names),) * 2)
        if not np.all(np.isfinite(correlation)):
            raise NetworkError("a noise block's correlation is not finite")
        self.noises.append(([self.index(name) for name in names], None, correlation))

    # solution
    def matrix(self):
        size = len(self.nodes)
        matrix = np.zeros(self.frequencies.shape + (size, size), dtype=complex)
        for (row_plus, row_minus), (column_plus, column_minus), value in self.stamps:
            for row, row_sign in ((row_plus, 1), (row_minus, -1)):
                if row is None:
                    continue
                for column, column_sign in ((column_plus, 1), (column_minus, -1)):
                    if column is not None:
                        matrix[:, row, column] += row_sign * column_sign * value
        return matrix

    def solve(self, injections):
        """Node voltages for currents injected into nodes, {name: array over frequency}."""
        vector = np.zeros(self.frequencies.shape + (len(self.nodes),), dtype=complex)
        for name, current in injections.items():
            index = self.nodes[name]
            vector[:, index] += current
        return np.linalg.solve(self.matrix(), vector[..., None])[..., 0]

    def transimpedances(self, output):
        """v(output) for one ampere into each node, by the adjoint equations."""
        matrix = self.matrix()
        unit = np.zeros(self.frequencies.shape + (len(self.nodes),), dtype=complex)
        unit[:, self.nodes[output]] = 1
        return np.linalg.solve(np.swapaxes(matrix, -1, -2), unit[..., None])[..., 0]

    def output_noise(self, output):
        """Spectral density of v(output) from every noise source, in V^2/Hz, with the share of each."""
        transfer = self.transimpedances(output)
        zero = np.zeros(self.frequencies.shape + (1,), dtype=complex)
        padded = np.concatenate([transfer, zero], axis=-1)
        shares = []
        for indices, pattern, density in self.noises:
            columns = [len(self.nodes) if index is None else index for index in indices]
            vector = padded[:, columns]
            if pattern is not None:
                correlation = pattern[None] * density[:, None, None]
            else:
                correlation = density
            share = np.einsum("fi,fij,fj->f", vector, correlation, vector.conj()).real
            shares.append(share)
        return shares
