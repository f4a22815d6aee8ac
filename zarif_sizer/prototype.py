import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from .errors import SpecificationError, require_finite, require_positive


@dataclass(frozen=True)
class Biquad:
    """G(s) = (a2 s² + a1 s + a0) / (s² + b1 s + b0), with s in rad/s."""

    a2: float
    a1: float
    a0: float
    b1: float
    b0: float

    def __post_init__(self):
        for name in ("a2", "a1", "a0"):
            object.__setattr__(self, name, require_finite(name, getattr(self, name)))
        # a pole pair in the left half plane, so that f0 and Q exist
        for name in ("b1", "b0"):
            object.__setattr__(self, name, require_positive(name, getattr(self, name)))

    @classmethod
    def from_polynomials(cls, numerator, denominator) -> "Biquad":
        """Normalise numerator and denominator (highest power first) to s² + b1 s + b0."""
        numerator = np.atleast_1d(np.asarray(numerator, dtype=float))
        denominator = np.atleast_1d(np.asarray(denominator, dtype=float))
        if numerator.ndim != 1 or numerator.size > 3:
            raise SpecificationError("numerator", f"expected at most 3 coefficients, got {numerator.size}")
        if denominator.ndim != 1 or denominator.size != 3:
            raise SpecificationError("denominator", f"expected 3 coefficients, got {denominator.size}")
        lead = require_finite("denominator", denominator[0])
        if lead == 0.0:
            raise SpecificationError("denominator", "the s² coefficient is zero")
        a2, a1, a0 = np.concatenate([np.zeros(3 - numerator.size), numerator]) / lead
        _, b1, b0 = denominator / lead
        return cls(a2=a2, a1=a1, a0=a0, b1=b1, b0=b0)

    @property
    def omega0(self) -> float:
        return math.sqrt(self.b0)

    @property
    def f0(self) -> float:
        return self.omega0 / (2.0 * math.pi)

    @property
    def q(self) -> float:
        return self.omega0 / self.b1

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        return (self.a2 * s**2 + self.a1 * s + self.a0) / (s**2 + self.b1 * s + self.b0)


def butterworth_lowpass(f0, gain=1.0) -> Biquad:
    """Second-order Butterworth lowpass with its -3 dB point at f0 (Hz) and DC gain `gain`."""
    f0 = require_positive("f0", f0)
    gain = require_positive("gain", gain)
    numerator, denominator = signal.butter(2, 2.0 * math.pi * f0, btype="lowpass", analog=True)
    return Biquad.from_polynomials(gain * numerator, denominator)
