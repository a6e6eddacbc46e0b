# ---------------------------------------------------------------------------
# filter.py: third-order passive loop filter
# ---------------------------------------------------------------------------
"""Loop filter of the LOFT pump (LOFT architecture, section 6).

The pump current enters cpout.  R1 in series with C1 and the shunt C2 sit on
cpout, and R3 feeds C3 at the ring input (vctrl).  c1node is the node between
R1 and C1.
"""

import dataclasses
import math

import numpy as np


@dataclasses.dataclass(frozen=True)
class LoopFilter:
    """Element values in ohm and farad, from the lpf schematic.

    C3 includes the ring_ctrl input.  C2 and C3 may be zero (a second-order
    network), every other value must be positive.
    """

    r1: float = 10e3
    c1: float = 48e-12
    c2: float = 1.5e-12
    r3: float = 20e3
    c3: float = 0.3e-12

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TypeError(f"filter {name} must be a number, got {value!r}")
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"filter {name} must be finite and not negative, got {value!r}")
        if self.r1 <= 0 or self.c1 <= 0:
            raise ValueError("filter r1 and c1 must be positive")
        if self.c3 > 0 and self.r3 <= 0:
            raise ValueError("filter r3 must be positive when c3 is present")

    def scaled(self, resistance=1.0, capacitance=1.0):
        """The same network with every R and every C scaled."""
        return LoopFilter(self.r1 * resistance, self.c1 * capacitance, self.c2 * capacitance,
                          self.r3 * resistance, self.c3 * capacitance)

    # -----------------------------------------------------------------------
    # Frequency domain
    # -----------------------------------------------------------------------
    def admittance(self, s):
        """Admittance seen by the pump at cpout (S)."""
        s = np.asarray(s, dtype=complex)
        return (s * self.c2
                + s * self.c1 / (1 + s * self.r1 * self.c1)
                + s * self.c3 / (1 + s * self.r3 * self.c3))

    def input_impedance(self, f):
        """v(cpout) / i(pump) at frequency f (Hz), ohm."""
        return 1 / self.admittance(2j * np.pi * np.asarray(f, dtype=float))

    def impedance(self, f):
        """v(vctrl) / i(pump) at frequency f (Hz), ohm."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 1 / (self.admittance(s) * (1 + s * self.r3 * self.c3))

    def polynomials(self):
        """Numerator and denominator of v(vctrl)/i(pump) in s, highest power first.

        Denominator: s [C2 (1 + s R1 C1)(1 + s R3 C3) + C1 (1 + s R3 C3) + C3 (1 + s R1 C1)]
        """
        zero = np.array([self.r1 * self.c1, 1.0])
        pole3 = np.array([self.r3 * self.c3, 1.0])
        bracket = np.polyadd(np.polyadd(self.c2 * np.polymul(zero, pole3), self.c1 * pole3),
                             self.c3 * zero)
        return zero, np.trim_zeros(np.polymul(bracket, [1.0, 0.0]), "f")

    # -----------------------------------------------------------------------
    # State space
    # -----------------------------------------------------------------------
    def state_space(self):
        """A, B, C of the node voltages x = (v(c1node), v(cpout), v(vctrl)).

        dx/dt = A x + B i, v(vctrl) = C x.  Needs C2 and C3 above zero.
        """
        if self.c2 <= 0 or self.c3 <= 0:
            raise ValueError("the state-space filter needs c2 and c3 above zero")
        g1, g3 = 1 / self.r1, 1 / self.r3
        a = np.array([
            [-g1 / self.c1, g1 / self.c1, 0.0],
            [g1 / self.c2, -(g1 + g3) / self.c2, g3 / self.c2],
            [0.0, g3 / self.c3, -g3 / self.c3],
        ])
        b = np.array([0.0, 1 / self.c2, 0.0])
        c = np.array([0.0, 0.0, 1.0])
        return a, b, c
