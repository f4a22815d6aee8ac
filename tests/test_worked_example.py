import pytest

from zarif_sizer.amplitude import max_input_amplitude
from zarif_sizer.prototype import Biquad, butterworth
from zarif_sizer.synthesis import ALLPASS_I, LOWPASS_B

# Comparison with the worked example of Analog Signal Processing, section 8.3.
# Its Vs and Is come from a symmetric OTA at ±5 V with 3 um devices, so they
# are inputs here and never a pass mark for the blocks of this project.
F0 = 3e6
C1 = 100e-12
C2 = 50e-12
VS = 3.27
IS = 560e-6
PASSBAND = (0.0, F0)
GM_TOLERANCE = 5e-3
TOLERANCE = 1e-2

PEAKS = {
    "Vs1/|H1|max": 1.029,
    "Vs2/|H2|max": 1.0,
    "Is1/|Y1|max": 1632e-6,
    "Is2/|Y2|max": 666e-6,
}
# The book prints each term to two decimals: 560 uA / 1632 uA/V = 0.343 V is
# printed 0.34, 0.9 % off, close to the edge of the 1 % tolerance.
TERMS = {
    "Vs1/|H1|max": 3.18,
    "Vs2/|H2|max": 3.27,
    "Is1/|Y1|max": 0.34,
    "Is2/|Y2|max": 0.84,
}


@pytest.fixture(scope="module")
def sizing():
    return LOWPASS_B.size(butterworth(F0), C1, C2)


@pytest.fixture(scope="module")
def bound(sizing):
    network = LOWPASS_B.network(sizing)
    return max_input_amplitude(
        network.voltages, network.currents, band=PASSBAND, voltage_limit=VS, current_limit=IS
    )


def test_transconductances(sizing):
    gm1, gm2 = sizing.gm
    assert gm1 == pytest.approx(1.33e-3, rel=GM_TOLERANCE)
    assert gm2 == pytest.approx(1.33e-3, rel=GM_TOLERANCE)


def test_term_names(bound):
    assert [term.name for term in bound.terms] == list(TERMS)


@pytest.mark.parametrize("name", list(PEAKS))
def test_peak(bound, name):
    term = {term.name: term for term in bound.terms}[name]
    assert term.peak == pytest.approx(PEAKS[name], rel=TOLERANCE)


@pytest.mark.parametrize("name", list(TERMS))
def test_term(bound, name):
    term = {term.name: term for term in bound.terms}[name]
    assert term.value == pytest.approx(TERMS[name], rel=TOLERANCE)


def test_bound(bound):
    assert bound.least.name == "Is1/|Y1|max"
    assert bound.value == pytest.approx(0.34, rel=TOLERANCE)


# The second example is the allpass section (i) with the denominator of the
# first and the same OTAs. The text gives only the result. The band is taken
# as the first example's passband, and with OTA4 at gm2 all five OTAs come out
# at 1.33 mA/V, which is what "the same OTAs" asks for.
ALLPASS_BOUND = 0.21


@pytest.fixture(scope="module")
def allpass():
    denominator = butterworth(F0)
    biquad = Biquad(a2=1.0, a1=-denominator.b1, a0=denominator.b0, b1=denominator.b1, b0=denominator.b0)
    sizing = ALLPASS_I.size(biquad, C1, C2)
    network = ALLPASS_I.network(sizing)
    bound = max_input_amplitude(
        network.voltages, network.currents, band=PASSBAND, voltage_limit=VS, current_limit=IS
    )
    return sizing, bound


def test_allpass_uses_five_equal_otas(allpass):
    sizing, _ = allpass
    assert sizing.gm == pytest.approx([1.33e-3] * 5, rel=GM_TOLERANCE)


def test_allpass_bound(allpass):
    sizing, bound = allpass
    assert bound.value == pytest.approx(ALLPASS_BOUND, rel=TOLERANCE)
    # |Y1| = gm1 |1 - G| reaches 2 gm1 at f0, where the allpass turns the phase by 180 degrees
    assert bound.least.name == "Is1/|Y1|max"
    assert bound.least.peak == pytest.approx(2 * sizing.gm[0], rel=1e-6)


def test_allpass_current_terms_are_the_least(allpass):
    # the text: the last five terms lie well below the first five
    _, bound = allpass
    voltage = [term.value for term in bound.terms if term.kind == "voltage"]
    current = [term.value for term in bound.terms if term.kind == "current"]
    assert len(voltage) == len(current) == 5
    assert max(current) < min(voltage)
