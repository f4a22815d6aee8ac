import math
import re

import numpy as np
import pytest

from zarif_sizer.errors import SpecificationError
from zarif_sizer.prototype import Biquad, bessel, butterworth, chebyshev, design, standard

F0 = 1e6
OMEGA0 = 2 * math.pi * F0
GOLDEN = (1 + math.sqrt(5)) / 2
FREQUENCIES = np.array([0.01, 0.1, 0.5, 1.0, 2.0, 10.0, 100.0])
KINDS = ("lowpass", "bandpass", "highpass", "notch", "allpass")


def rejects(quantity, build, *args, **kwargs):
    with pytest.raises(SpecificationError, match=f"^{re.escape(quantity)}: ") as caught:
        build(*args, **kwargs)
    assert caught.value.quantity == quantity


def chebyshev_denominator(ripple_db):
    # poles of the second-order type I lowpass with its passband edge at 1 rad/s
    epsilon = math.sqrt(10 ** (ripple_db / 10) - 1)
    alpha = math.asinh(1 / epsilon) / 2
    real, imaginary = math.sinh(alpha) / math.sqrt(2), math.cosh(alpha) / math.sqrt(2)
    return 2 * real, real**2 + imaginary**2


def coefficients(biquad):
    return (biquad.a2, biquad.a1, biquad.a0, biquad.b1, biquad.b0)


# butterworth

def test_butterworth_coefficients():
    biquad = butterworth(1e6)
    omega0 = 2 * math.pi * 1e6
    assert biquad.b0 == pytest.approx(omega0**2, rel=1e-12)
    assert biquad.b1 == pytest.approx(math.sqrt(2) * omega0, rel=1e-12)
    assert biquad.a0 == pytest.approx(biquad.b0, rel=1e-12)
    assert biquad.a1 == 0.0 and biquad.a2 == 0.0
    assert biquad.f0 == pytest.approx(1e6, rel=1e-12)
    assert biquad.q == pytest.approx(1 / math.sqrt(2), rel=1e-12)


def test_butterworth_response():
    biquad = butterworth(1e6)
    omega0 = 2 * math.pi * 1e6
    assert abs(biquad(0.0)) == pytest.approx(1.0, rel=1e-12)
    assert abs(biquad(1j * omega0)) == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    # maximally flat: |H|² = 1 / (1 + x⁴)
    x = np.array([0.1, 0.5, 2.0, 10.0])
    assert np.abs(biquad(1j * omega0 * x)) ** 2 == pytest.approx(1 / (1 + x**4), rel=1e-12)


def test_butterworth_highpass():
    biquad = butterworth(F0, "highpass", gain=2.0)
    assert biquad.a2 == pytest.approx(2.0, rel=1e-12)
    assert biquad.a1 == pytest.approx(0.0, abs=1e-9 * OMEGA0)
    assert biquad.a0 == pytest.approx(0.0, abs=1e-9 * OMEGA0**2)
    assert biquad.b0 == pytest.approx(OMEGA0**2, rel=1e-12)
    assert biquad.q == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert abs(biquad(1j * OMEGA0)) == pytest.approx(2 / math.sqrt(2), rel=1e-12)


def test_gain_scales_numerator_only():
    biquad = butterworth(1e6, gain=2.0)
    assert biquad.a0 == pytest.approx(2 * biquad.b0, rel=1e-12)
    assert biquad.f0 == pytest.approx(1e6, rel=1e-12)


# bessel

@pytest.mark.parametrize("kind", ["lowpass", "highpass"])
def test_bessel(kind):
    biquad = bessel(F0, kind, gain=2.0)
    # 3 / (s² + 3 s + 3) has its -3 dB point at ω² = 3 / φ, so moving it to ω0 puts b0 at φ ω0²
    natural = GOLDEN if kind == "lowpass" else 1 / GOLDEN
    assert biquad.b0 == pytest.approx(natural * OMEGA0**2, rel=1e-9)
    assert biquad.q == pytest.approx(1 / math.sqrt(3), rel=1e-9)
    passband = biquad(0.0) if kind == "lowpass" else biquad.a2
    assert passband == pytest.approx(2.0, rel=1e-9)
    assert abs(biquad(1j * OMEGA0)) == pytest.approx(2 / math.sqrt(2), rel=1e-9)


# chebyshev

@pytest.mark.parametrize("ripple_db", [0.5, 1.0, 3.0])
def test_chebyshev_lowpass(ripple_db):
    biquad = chebyshev(F0, ripple_db, gain=2.0)
    b1, b0 = chebyshev_denominator(ripple_db)
    assert biquad.b1 == pytest.approx(b1 * OMEGA0, rel=1e-9)
    assert biquad.b0 == pytest.approx(b0 * OMEGA0**2, rel=1e-9)
    assert biquad.a0 == pytest.approx(2.0 * biquad.b0, rel=1e-9)
    assert abs(biquad(1j * OMEGA0)) == pytest.approx(2.0, rel=1e-9)
    # the ripple peaks where T2 = 0, at f0 / √2
    peak = abs(biquad(1j * OMEGA0 / math.sqrt(2)))
    assert 20 * math.log10(peak / 2.0) == pytest.approx(ripple_db, rel=1e-9)
    band = np.abs(biquad(1j * OMEGA0 * np.linspace(0.0, 1.0, 2001)))
    assert band.max() <= peak * (1 + 1e-12)
    assert band.min() == pytest.approx(2.0, rel=1e-9)


def test_chebyshev_highpass():
    biquad = chebyshev(F0, 1.0, "highpass", gain=2.0)
    b1, b0 = chebyshev_denominator(1.0)
    assert biquad.b0 == pytest.approx(OMEGA0**2 / b0, rel=1e-9)
    assert biquad.q == pytest.approx(math.sqrt(b0) / b1, rel=1e-9)
    assert abs(biquad(1j * OMEGA0)) == pytest.approx(2.0, rel=1e-9)
    assert abs(biquad(1j * math.sqrt(2) * OMEGA0)) == pytest.approx(2.0 * 10 ** (1.0 / 20), rel=1e-9)


@pytest.mark.parametrize("ripple_db", [0.0, -1e-9, float("nan"), float("inf"), None, "1 dB"])
def test_bad_ripple(ripple_db):
    rejects("ripple_db", chebyshev, F0, ripple_db)


def test_ripple_just_past_zero():
    b1, b0 = chebyshev_denominator(1e-6)
    biquad = chebyshev(F0, 1e-6)
    assert biquad.b0 == pytest.approx(b0 * OMEGA0**2, rel=1e-6)
    assert biquad.b1 == pytest.approx(b1 * OMEGA0, rel=1e-6)


# highpass against lowpass

@pytest.mark.parametrize("build", [
    pytest.param(lambda kind: butterworth(F0, kind, 3.0), id="butterworth"),
    pytest.param(lambda kind: chebyshev(F0, 1.0, kind, 3.0), id="chebyshev"),
    pytest.param(lambda kind: bessel(F0, kind, 3.0), id="bessel"),
    pytest.param(lambda kind: standard(kind, F0, 4.0, 3.0), id="standard"),
])
def test_highpass_mirrors_lowpass(build):
    lowpass, highpass = build("lowpass"), build("highpass")
    s = 1j * OMEGA0 * FREQUENCIES
    expected = lowpass(OMEGA0**2 / s)
    assert np.abs(highpass(s) - expected) == pytest.approx(0.0, abs=1e-9 * np.abs(expected).max())


# standard forms

@pytest.mark.parametrize("q", [0.6, 4.0])
@pytest.mark.parametrize("kind", KINDS)
def test_standard_denominator(kind, q):
    biquad = standard(kind, F0, q, gain=2.0)
    assert biquad.b0 == pytest.approx(OMEGA0**2, rel=1e-12)
    assert biquad.b1 == pytest.approx(OMEGA0 / q, rel=1e-12)


@pytest.mark.parametrize("q", [0.6, 4.0])
def test_standard_lowpass_and_highpass(q):
    lowpass, highpass = standard("lowpass", F0, q, 2.0), standard("highpass", F0, q, 2.0)
    assert lowpass(0.0) == pytest.approx(2.0, rel=1e-12)
    assert highpass.a2 == pytest.approx(2.0, rel=1e-12)
    assert abs(lowpass(1j * OMEGA0)) == pytest.approx(2.0 * q, rel=1e-12)
    assert abs(highpass(1j * OMEGA0)) == pytest.approx(2.0 * q, rel=1e-12)


@pytest.mark.parametrize("q", [0.6, 4.0])
def test_standard_bandpass(q):
    biquad = standard("bandpass", F0, q, 2.0)
    assert biquad(1j * OMEGA0) == pytest.approx(2.0, rel=1e-12)
    assert biquad(0.0) == 0.0
    assert np.all(np.abs(biquad(1j * OMEGA0 * FREQUENCIES)) <= 2.0 * (1 + 1e-12))


@pytest.mark.parametrize("q", [0.6, 4.0])
def test_standard_notch(q):
    biquad = standard("notch", F0, q, 2.0)
    assert abs(biquad(1j * OMEGA0)) == pytest.approx(0.0, abs=1e-12)
    assert biquad(0.0) == pytest.approx(2.0, rel=1e-12)
    assert biquad.a2 == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("q", [0.6, 4.0])
def test_standard_allpass(q):
    biquad = standard("allpass", F0, q, 2.0)
    assert np.abs(biquad(1j * OMEGA0 * FREQUENCIES)) == pytest.approx(2.0, rel=1e-12)
    assert biquad(0.0) == pytest.approx(2.0, rel=1e-12)
    # unwrap from DC, where the phase is zero, so that f0 reads -180° and not +180°
    sweep = 1j * OMEGA0 * np.linspace(0.0, 1.0, 1001)
    assert np.degrees(np.unwrap(np.angle(biquad(sweep)))[-1]) == pytest.approx(-180.0, rel=1e-9)


# design

def test_design_dispatches():
    b1, b0 = chebyshev_denominator(0.5)
    assert design("highpass", "bessel", f0=F0, gain=2.0).b0 == pytest.approx(OMEGA0**2 / GOLDEN, rel=1e-9)
    assert design("lowpass", "butterworth", f0=F0, gain=2.0).a0 == pytest.approx(2.0 * OMEGA0**2, rel=1e-12)
    assert design("lowpass", "chebyshev", f0=F0, ripple_db=0.5).b1 == pytest.approx(b1 * OMEGA0, rel=1e-9)
    notch = design("notch", "biquad", f0=F0, q=3.0, gain=2.0)
    assert coefficients(notch) == pytest.approx((2.0, 0.0, 2.0 * OMEGA0**2, OMEGA0 / 3.0, OMEGA0**2), rel=1e-12)
    given = {"a2": 1.0, "a1": -2.0, "a0": 3.0, "b1": 2.0, "b0": 3.0}
    assert coefficients(design("allpass", "coefficients", coefficients=given)) == (1.0, -2.0, 3.0, 2.0, 3.0)


def test_from_polynomials_normalises():
    biquad = Biquad.from_polynomials([4.0], [2.0, 6.0, 8.0])
    assert (biquad.a2, biquad.a1, biquad.a0, biquad.b1, biquad.b0) == (0.0, 0.0, 2.0, 3.0, 4.0)


# bad input

PROTOTYPES = ("butterworth", "chebyshev", "bessel", "biquad")


def designed(prototype, kind="lowpass", f0=F0, q=1.0, gain=1.0, ripple_db=1.0):
    return design(kind, prototype, f0=f0, q=q, gain=gain, ripple_db=ripple_db)


@pytest.mark.parametrize("f0", [0.0, -1e6, float("nan"), float("inf"), "1 MHz", None])
def test_bad_f0(f0):
    rejects("f0", butterworth, f0)
    rejects("f0", chebyshev, f0, 1.0)
    rejects("f0", bessel, f0)
    for kind in KINDS:
        rejects("f0", standard, kind, f0, 1.0)
    for prototype in PROTOTYPES:
        rejects("f0", designed, prototype, f0=f0)


@pytest.mark.parametrize("gain", [0.0, -1.0, -1e-9, float("nan")])
def test_bad_gain(gain):
    for prototype in PROTOTYPES:
        rejects("gain", designed, prototype, gain=gain)
    for kind in KINDS:
        rejects("gain", standard, kind, F0, 1.0, gain)


@pytest.mark.parametrize("prototype", PROTOTYPES)
def test_gain_just_past_zero(prototype):
    assert designed(prototype, gain=1e-9)(0.0) == pytest.approx(1e-9, rel=1e-9)


@pytest.mark.parametrize("q", [0.0, -1e-9, -1.0, float("nan"), None, "high"])
def test_bad_q(q):
    for kind in KINDS:
        rejects("q", standard, kind, F0, q)
    rejects("q", designed, "biquad", q=q)


def test_q_just_past_zero():
    assert standard("lowpass", F0, 1e-9).q == pytest.approx(1e-9, rel=1e-12)


@pytest.mark.parametrize("kind", ["bandstop", "Lowpass", None])
def test_unknown_kind(kind):
    rejects("kind", butterworth, F0, kind)
    rejects("kind", chebyshev, F0, 1.0, kind)
    rejects("kind", bessel, F0, kind)
    rejects("kind", standard, kind, F0, 1.0)
    for prototype in PROTOTYPES + ("coefficients",):
        rejects("kind", designed, prototype, kind=kind)


@pytest.mark.parametrize("kind", ["bandpass", "notch", "allpass"])
@pytest.mark.parametrize("prototype", ["butterworth", "chebyshev", "bessel"])
def test_approximation_of_lowpass_and_highpass_only(prototype, kind):
    rejects("kind", designed, prototype, kind=kind)


@pytest.mark.parametrize("prototype", ["elliptic", "Butterworth", None])
def test_unknown_prototype(prototype):
    rejects("prototype", designed, prototype)


GIVEN = {"a2": 0.0, "a1": 0.0, "a0": 1.0, "b1": 1.0, "b0": 1.0}


@pytest.mark.parametrize("change, quantity", [
    pytest.param({"b0": None}, "b0", id="b0-none"),
    pytest.param({"a1": None}, "a1", id="a1-none"),
    pytest.param({"a2": "one"}, "a2", id="a2-word"),
    pytest.param({"a3": 1.0}, "a3", id="extra"),
    pytest.param({"b0": 0.0}, "b0", id="b0-zero"),
    pytest.param({"b0": -1e-9}, "b0", id="b0-negative"),
    pytest.param({"b1": 0.0}, "b1", id="b1-zero"),
    pytest.param({"b1": -1e-9}, "b1", id="b1-negative"),
    pytest.param({"a0": float("inf")}, "a0", id="a0-infinite"),
])
def test_bad_coefficients(change, quantity):
    rejects(quantity, design, "lowpass", "coefficients", coefficients=GIVEN | change)


@pytest.mark.parametrize("name", GIVEN)
def test_missing_coefficient(name):
    given = {key: value for key, value in GIVEN.items() if key != name}
    rejects(name, design, "lowpass", "coefficients", coefficients=given)


@pytest.mark.parametrize("given", [None, [0.0, 0.0, 1.0, 1.0, 1.0]])
def test_coefficients_not_by_name(given):
    rejects("coefficients", design, "lowpass", "coefficients", coefficients=given)


def test_damping_just_past_zero():
    biquad = design("lowpass", "coefficients", coefficients=GIVEN | {"b1": 1e-9, "b0": 1e-9})
    assert (biquad.b1, biquad.b0) == (1e-9, 1e-9)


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
