import math

import numpy as np
import pytest

from zarif_sizer.errors import SpecificationError
from zarif_sizer.prototype import Biquad, butterworth_lowpass


def test_butterworth_coefficients():
    biquad = butterworth_lowpass(1e6)
    omega0 = 2 * math.pi * 1e6
    assert biquad.b0 == pytest.approx(omega0**2, rel=1e-12)
    assert biquad.b1 == pytest.approx(math.sqrt(2) * omega0, rel=1e-12)
    assert biquad.a0 == pytest.approx(biquad.b0, rel=1e-12)
    assert biquad.a1 == 0.0 and biquad.a2 == 0.0
    assert biquad.f0 == pytest.approx(1e6, rel=1e-12)
    assert biquad.q == pytest.approx(1 / math.sqrt(2), rel=1e-12)


def test_butterworth_response():
    biquad = butterworth_lowpass(1e6)
    omega0 = 2 * math.pi * 1e6
    assert abs(biquad(0.0)) == pytest.approx(1.0, rel=1e-12)
    assert abs(biquad(1j * omega0)) == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    # maximally flat: |H|² = 1 / (1 + x⁴)
    x = np.array([0.1, 0.5, 2.0, 10.0])
    assert np.abs(biquad(1j * omega0 * x)) ** 2 == pytest.approx(1 / (1 + x**4), rel=1e-12)


def test_gain_scales_numerator_only():
    biquad = butterworth_lowpass(1e6, gain=2.0)
    assert biquad.a0 == pytest.approx(2 * biquad.b0, rel=1e-12)
    assert biquad.f0 == pytest.approx(1e6, rel=1e-12)


def test_from_polynomials_normalises():
    biquad = Biquad.from_polynomials([4.0], [2.0, 6.0, 8.0])
    assert (biquad.a2, biquad.a1, biquad.a0, biquad.b1, biquad.b0) == (0.0, 0.0, 2.0, 3.0, 4.0)


@pytest.mark.parametrize("f0", [0.0, -1e6, float("nan"), float("inf"), "1 MHz", None])
def test_bad_f0(f0):
    with pytest.raises(SpecificationError, match="f0"):
        butterworth_lowpass(f0)


@pytest.mark.parametrize("gain", [0.0, -1.0, float("nan")])
def test_bad_gain(gain):
    with pytest.raises(SpecificationError, match="gain"):
        butterworth_lowpass(1e6, gain=gain)


def test_unstable_denominator():
    with pytest.raises(SpecificationError, match="b1"):
        Biquad(a2=0.0, a1=0.0, a0=1.0, b1=-1.0, b0=1.0)
    with pytest.raises(SpecificationError, match="b0"):
        Biquad(a2=0.0, a1=0.0, a0=1.0, b1=1.0, b0=0.0)


def test_denominator_must_be_second_order():
    with pytest.raises(SpecificationError, match="denominator"):
        Biquad.from_polynomials([1.0], [1.0, 1.0])
    with pytest.raises(SpecificationError, match="denominator"):
        Biquad.from_polynomials([1.0], [0.0, 1.0, 1.0])
