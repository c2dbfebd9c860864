"""Third-order passive loop filter in exact discrete time.

C2 and R1 in series with C1 hang on vcp, and R3 leads to C3 at vctrl. The
state (vC1, vcp, vctrl) is kept in the modes of the network, so that a step
of any length with a constant pump current is exact and cheap.
"""

import numpy as np

C1_NODE, VCP, VCTRL = 0, 1, 2
HOLD_RATE = -1e-3
SHORTEST_S = 1e-18


def state_matrices(filter_values):
    r1, c1, c2 = filter_values["r1_ohm"], filter_values["c1_f"], filter_values["c2_f"]
    r3, c3 = filter_values["r3_ohm"], filter_values["c3_f"]
    a = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
        [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
    ])
    b = np.array([0.0, 1 / c2, 0.0])
    return a, b


def transimpedance(filter_values, frequency_hz):
    """vctrl over the current into vcp, at s = j 2 pi f."""
    r1, c1, c2 = filter_values["r1_ohm"], filter_values["c1_f"], filter_values["c2_f"]
    r3, c3 = filter_values["r3_ohm"], filter_values["c3_f"]
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance / (1 + s * r3 * c3)


class Filter:
    def __init__(self, filter_values):
        self.values = dict(filter_values)
        a, b = state_matrices(filter_values)
        rates, modes = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 0 or np.max(rates.real) > 1e-6 * np.max(np.abs(rates.real)):
            raise ValueError("the filter's modes are not real and stable")
        rates = rates.real
        modes = modes.real

        # the network's integrator is given a 1000 s leak, so that no rate is
        # zero and the step needs no series for (e^x - 1) / x
        rates[np.argmin(np.abs(rates))] = HOLD_RATE
        self.rates = rates
        self.from_modes = modes
        self.to_modes = np.linalg.inv(modes)
        self.input = self.to_modes @ b
        self.vctrl_row = modes[VCTRL]

    def settled(self, volts):
        """Modal state with every node at volts (any shape)."""
        volts = np.asarray(volts, dtype=float)
        return volts[..., None] * self.to_modes.sum(axis=1)

    def nodes(self, modal):
        return modal @ self.from_modes.T

    def from_nodes(self, nodes):
        return nodes @ self.to_modes.T

    def vctrl(self, modal):
        return modal @ self.vctrl_row

    def advance(self, modal, duration, current):
        """State after duration with a constant current into vcp, and the integral of vctrl over it."""
        return self.advance_driven(modal, duration, self.drive(current))

    def drive(self, current):
        """Modal rates of change that a current into vcp gives."""
        return self.input * np.asarray(current, dtype=float)[..., None]

    def terms(self, duration):
        """The duration as a column, and the growth, spent time and second-order term of every mode over it."""
        duration = np.asarray(duration, dtype=float)[..., None]
        x = self.rates * (duration + SHORTEST_S)
        growth = np.expm1(x)
        second = (growth - x) / (x * x)
        return duration, growth, duration * (growth / x), second

    def area(self, modal, drive, terms):
        """Integral of vctrl over each duration of terms."""
        duration, _, spent, second = terms
        return (spent * modal + duration * duration * second * drive) @ self.vctrl_row

    def after(self, modal, drive, terms):
        _, growth, spent, _ = terms
        return modal + growth * modal + spent * drive

    def advance_driven(self, modal, duration, drive):
        terms = self.terms(duration)
        return self.after(modal, drive, terms), self.area(modal, drive, terms)

    def inject(self, modal, charge):
        """Charge dropped onto vcp at once."""
        return modal + self.input * np.asarray(charge, dtype=float)[..., None]

    def clip(self, modal, low, high):
        nodes = self.nodes(modal)
        if np.all((nodes >= low) & (nodes <= high)):
            return modal
        return self.from_nodes(np.clip(nodes, low, high))
