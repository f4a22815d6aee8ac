import pytest

from zarif_sizer.amplitude import max_input_amplitude
from zarif_sizer.prototype import butterworth_lowpass
from zarif_sizer.synthesis import lowpass_b_network, size_lowpass_b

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
    return size_lowpass_b(butterworth_lowpass(F0), C1, C2)


@pytest.fixture(scope="module")
def bound(sizing):
    network = lowpass_b_network(sizing)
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
