import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from .errors import SpecificationError, require_finite, require_positive

KINDS = ("lowpass", "bandpass", "highpass", "notch", "allpass")
# approximations that scipy.signal designs, second order, lowpass and highpass only
APPROXIMATIONS = ("butterworth", "chebyshev", "bessel")
PROTOTYPES = APPROXIMATIONS + ("biquad", "coefficients")
COEFFICIENTS = ("a2", "a1", "a0", "b1", "b0")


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


def _kind(kind, allowed, prototype=None) -> str:
    if not isinstance(kind, str) or kind not in allowed:
        where = f" for the {prototype} prototype" if prototype else ""
        raise SpecificationError("kind", f"{kind!r} is not built{where}; built: {', '.join(allowed)}")
    return kind


def _approximation(name, f0, kind, gain, design) -> Biquad:
    kind = _kind(kind, ("lowpass", "highpass"), name)
    f0 = require_positive("f0", f0)
    gain = require_positive("gain", gain)
    numerator, denominator = design(2.0 * math.pi * f0, kind)
    biquad = Biquad.from_polynomials(numerator, denominator)
    # scale to the passband gain, taken at DC for a lowpass and at infinity for a highpass
    passband = biquad.a0 / biquad.b0 if kind == "lowpass" else biquad.a2
    if not passband > 0.0:
        raise SpecificationError(name, f"scipy.signal returned a {kind} with passband gain {passband:g}")
    scale = gain / passband
    return Biquad(biquad.a2 * scale, biquad.a1 * scale, biquad.a0 * scale, biquad.b1, biquad.b0)


def butterworth(f0, kind="lowpass", gain=1.0) -> Biquad:
    """Second-order Butterworth with its -3 dB point at f0 (Hz) and passband gain `gain`."""
    return _approximation(
        "butterworth", f0, kind, gain, lambda omega, btype: signal.butter(2, omega, btype, analog=True)
    )


def chebyshev(f0, ripple_db, kind="lowpass", gain=1.0) -> Biquad:
    """Second-order Chebyshev (type I) whose passband ends at f0 (Hz).

    The passband gain `gain` is the gain at DC (lowpass) or at infinity
    (highpass), which is the bottom of the ripple; the peak is ripple_db above it.
    """
    ripple_db = require_positive("ripple_db", ripple_db)
    return _approximation(
        "chebyshev", f0, kind, gain, lambda omega, btype: signal.cheby1(2, ripple_db, omega, btype, analog=True)
    )


def bessel(f0, kind="lowpass", gain=1.0) -> Biquad:
    """Second-order Bessel (maximally flat delay) with its -3 dB point at f0 (Hz)."""
    return _approximation(
        "bessel", f0, kind, gain, lambda omega, btype: signal.bessel(2, omega, btype, analog=True, norm="mag")
    )


def standard(kind, f0, q, gain=1.0) -> Biquad:
    """The second-order form of `kind` with natural frequency f0 (Hz), pole quality factor q and gain.

    The gain is taken at DC for the lowpass and the notch, at infinity for the
    highpass, at f0 for the bandpass and at every frequency for the allpass.
    """
    kind = _kind(kind, KINDS)
    f0 = require_positive("f0", f0)
    q = require_positive("q", q)
    gain = require_positive("gain", gain)
    omega0 = 2.0 * math.pi * f0
    b1, b0 = omega0 / q, omega0**2
    for name, value in (("q", b1), ("f0", b0)):
        if not math.isfinite(value):
            raise SpecificationError(name, f"is out of range: the denominator coefficient is {value}")
    numerator = {
        "lowpass": (0.0, 0.0, b0),
        "bandpass": (0.0, b1, 0.0),
        "highpass": (1.0, 0.0, 0.0),
        "notch": (1.0, 0.0, b0),
        "allpass": (1.0, -b1, b0),
    }[kind]
    a2, a1, a0 = (gain * value for value in numerator)
    return Biquad(a2=a2, a1=a1, a0=a0, b1=b1, b0=b0)


def design(kind, prototype, *, f0=None, q=None, gain=1.0, ripple_db=None, coefficients=None) -> Biquad:
    """The biquad of a filter description, as a specification file or the command line gives it."""
    kind = _kind(kind, KINDS)
    if not isinstance(prototype, str) or prototype not in PROTOTYPES:
        raise SpecificationError("prototype", f"{prototype!r} is not one of {', '.join(PROTOTYPES)}")
    if prototype == "butterworth":
        return butterworth(f0, kind, gain)
    if prototype == "chebyshev":
        return chebyshev(f0, ripple_db, kind, gain)
    if prototype == "bessel":
        return bessel(f0, kind, gain)
    if prototype == "biquad":
        return standard(kind, f0, q, gain)
    if not isinstance(coefficients, dict):
        raise SpecificationError("coefficients", f"expected a2, a1, a0, b1 and b0 by name, got {coefficients!r}")
    for name in COEFFICIENTS:
        if name not in coefficients:
            raise SpecificationError(name, "is missing")
    for name in coefficients:
        if name not in COEFFICIENTS:
            raise SpecificationError(str(name), f"is not a coefficient; expected {', '.join(COEFFICIENTS)}")
    return Biquad(**coefficients)
