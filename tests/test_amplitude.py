import math

import numpy as np
import pytest

from zarif_sizer.amplitude import (
    check_band,
    check_test_signal,
    max_input_amplitude,
    node_windows,
    peak_magnitude,
    window_bound,
)
from zarif_sizer.errors import SpecificationError
from zarif_sizer.prototype import butterworth
from zarif_sizer.synthesis import LOWPASS_B

F0 = 1e6
C = 10e-12
BAND = (0.0, F0)
TAIL_CURRENT = 4e-6
TEST_AMPLITUDE = 0.1
MARGIN = 3.0
# just past a limit, relative
STEP = 1e-3


def constant(gain):
    return lambda s: gain * np.ones_like(s)


@pytest.fixture(scope="module")
def sizing():
    return LOWPASS_B.size(butterworth(F0), C, C)


@pytest.fixture(scope="module")
def network(sizing):
    return LOWPASS_B.network(sizing)


# hand-calculable maxima of the Butterworth section

def test_h1_peak_in_closed_form(network):
    # |H1|² = (1 + u/2) / (1 + u²) with u = (f/f0)², greatest where u² + 4u - 1 = 0
    u = math.sqrt(5) - 2
    peak = peak_magnitude(network.voltages[0], BAND)
    assert peak.value == pytest.approx(math.sqrt((1 + u / 2) / (1 + u**2)), rel=1e-9)
    assert peak.value == pytest.approx(1.0291, abs=1e-4)
    assert peak.frequency == pytest.approx(F0 * math.sqrt(u), rel=1e-4)


def test_y1_at_f0_in_closed_form(network, sizing):
    gm1 = sizing.gm[0]
    y1 = network.currents[0]
    assert abs(y1(2j * math.pi * F0)) / gm1 == pytest.approx(math.sqrt(3 / 2), rel=1e-12)
    peak = peak_magnitude(y1, BAND)
    assert peak.value == pytest.approx(gm1 * math.sqrt(3 / 2), rel=1e-9)
    assert peak.frequency == F0


def test_narrow_resonance_between_grid_points():
    omega = 2 * math.pi * 123.4567e3
    q = 50.0

    def resonance(s):
        return omega**2 / (s**2 + s * omega / q + omega**2)

    peak = peak_magnitude(resonance, (0.0, 1e6))
    assert peak.value == pytest.approx(q / math.sqrt(1 - 1 / (4 * q**2)), rel=1e-9)
    assert peak.frequency == pytest.approx(omega / (2 * math.pi) * math.sqrt(1 - 1 / (2 * q**2)), rel=1e-6)


def test_band_edges_are_searched():
    assert peak_magnitude(lambda s: s, (1e5, 2e5)).frequency == 2e5
    assert peak_magnitude(lambda s: 1 / (1 + s), (1e5, 2e5)).frequency == 1e5


# picking the least term

@pytest.mark.parametrize("position", [0, 1, 2])
def test_least_voltage_term_wherever_it_stands(position):
    peaks = [1.0, 1.0, 1.0]
    peaks[position] = 4.0
    bound = max_input_amplitude(
        [constant(p) for p in peaks], [constant(1e-6)] * 3, band=BAND, voltage_limit=1.0, current_limit=1.0
    )
    assert bound.least.name == f"Vs{position + 1}/|H{position + 1}|max"
    assert bound.value == pytest.approx(0.25)


@pytest.mark.parametrize("peaks, least", [((2e-3, 1e-3), "Is1/|Y1|max"), ((1e-3, 2e-3), "Is2/|Y2|max")])
def test_unequal_current_terms_in_both_orders(peaks, least):
    bound = max_input_amplitude(
        [constant(1.0)] * 2, [constant(p) for p in peaks], band=BAND, voltage_limit=10.0, current_limit=1e-3
    )
    assert bound.least.name == least
    assert bound.value == pytest.approx(0.5)


@pytest.mark.parametrize("limits, least", [((1.0, 2.0), "Vs1/|H1|max"), ((2.0, 1.0), "Vs2/|H2|max")])
def test_unequal_limits_per_ota_in_both_orders(limits, least):
    bound = max_input_amplitude(
        [constant(1.0)] * 2, [constant(1e-6)] * 2, band=BAND, voltage_limit=limits, current_limit=1.0
    )
    assert bound.least.name == least
    assert bound.value == pytest.approx(1.0)


@pytest.mark.parametrize("current_limit, kind, least", [
    (TAIL_CURRENT, "current", "Is1/|Y1|max"),
    (1.0, "voltage", "Vs1/|H1|max"),
])
def test_voltage_or_current_term_least(network, current_limit, kind, least):
    bound = max_input_amplitude(
        network.voltages, network.currents, band=BAND, voltage_limit=0.1, current_limit=current_limit
    )
    assert bound.least.kind == kind
    assert bound.least.name == least


def test_least_is_the_smallest_term(network):
    bound = max_input_amplitude(
        network.voltages, network.currents, band=BAND, voltage_limit=0.2, current_limit=(TAIL_CURRENT, 0.75 * TAIL_CURRENT)
    )
    values = [term.value for term in bound.terms]
    assert len(set(values)) == len(values)
    assert bound.value == min(values)
    assert bound.value < max(values)
    assert bound.current_limited.value == min(t.value for t in bound.terms if t.kind == "current")
    assert bound.voltage_limited.value == min(t.value for t in bound.terms if t.kind == "voltage")


# bad inputs to the bound

def bound_of(network, **changes):
    arguments = dict(
        voltages=network.voltages, currents=network.currents, band=BAND, voltage_limit=0.1, current_limit=TAIL_CURRENT
    )
    arguments.update(changes)
    return max_input_amplitude(**arguments)


def test_missing_band(network):
    with pytest.raises(SpecificationError, match="band: no band given"):
        max_input_amplitude(network.voltages, network.currents, voltage_limit=0.1, current_limit=TAIL_CURRENT)


@pytest.mark.parametrize("band, reason", [
    ((F0, F0), "band: empty"),
    ((0.0, 0.0), "band: empty"),
    ((F0, 1e3), "band: reversed"),
    ((-1e3, F0), "band: lower edge"),
    ((0.0, float("nan")), "band f2"),
    ("0 to 1 MHz", "band: expected"),
    ((0.0, 1e3, 1e6), "band: expected"),
])
def test_bad_band(network, band, reason):
    with pytest.raises(SpecificationError, match=reason):
        bound_of(network, band=band)


@pytest.mark.parametrize("changes, quantity", [
    ({"voltage_limit": -0.1}, "Vs"),
    ({"voltage_limit": float("nan")}, "Vs"),
    ({"voltage_limit": (0.1, -0.1)}, "Vs2"),
    ({"voltage_limit": None}, "Vs"),
    ({"current_limit": -TAIL_CURRENT}, "Is"),
    ({"current_limit": float("nan")}, "Is"),
    ({"current_limit": (float("nan"), TAIL_CURRENT)}, "Is1"),
    ({"current_limit": "4 uA"}, "Is"),
])
def test_bad_limit(network, changes, quantity):
    with pytest.raises(SpecificationError, match=f"^{quantity}"):
        bound_of(network, **changes)


@pytest.mark.parametrize("changes, message", [
    (lambda network: {"voltage_limit": (0.1, 0.1, 0.1)}, "^Vs: 3 given for 2 OTAs"),
    (lambda network: {"current_limit": (TAIL_CURRENT,)}, "^Is: 1 given for 2 OTAs"),
    (lambda network: {"currents": network.currents[:1]}, "^H, Y: 2 node-voltage and 1 admittance"),
    (lambda network: {"voltages": network.voltages + network.voltages[:1]}, "^H, Y: 3 node-voltage and 2 admittance"),
    (lambda network: {"ota_count": 3}, "^H: 2 node-voltage functions for 3 OTAs"),
    (lambda network: {"voltages": (), "currents": ()}, "^H: no node-voltage functions"),
])
def test_count_that_does_not_match(network, changes, message):
    with pytest.raises(SpecificationError, match=message):
        bound_of(network, **changes(network))


def test_count_that_matches_the_section(network):
    assert bound_of(network, ota_count=2).value > 0


def test_function_that_cannot_be_evaluated(network):
    broken = lambda s: np.full_like(s, np.nan)
    with pytest.raises(SpecificationError, match="H2: is not finite"):
        bound_of(network, voltages=(network.voltages[0], broken))
    with pytest.raises(SpecificationError, match="Y1"):
        bound_of(network, currents=("not a function", network.currents[1]))


# window bound

def test_window_bound_at_the_example_window(network):
    # VCM 0.75 V in 0.61 V to 0.85 V leaves 100 mV above; v1 swings 0.24 % above the input at 100 kHz
    windows = node_windows(network.drives, [(0.61, 0.85), (0.61, 0.85)])
    bound = window_bound(network.inputs, vcm=0.75, windows=windows, band=(0.0, 100e3))
    assert [term.name for term in bound.terms] == ["room_vin/|H_vin|max", "room_v1/|H_v1|max", "room_out/|H_out|max"]
    assert bound.least.name == "room_v1/|H_v1|max"
    assert bound.least.peak == pytest.approx(math.sqrt(1.005 / 1.0001), rel=1e-9)
    assert bound.value == pytest.approx(0.1 / math.sqrt(1.005 / 1.0001), rel=1e-9)
    assert bound.value < TEST_AMPLITUDE


@pytest.mark.parametrize("window, room", [((0.65, 0.9), 0.1), ((0.55, 0.8), 0.05)])
def test_room_is_the_nearer_edge_on_either_side(window, room):
    bound = window_bound({"n": constant(1.0)}, vcm=0.75, windows={"n": window}, band=BAND)
    assert bound.least.limit == pytest.approx(room)


@pytest.mark.parametrize("gains, least", [((2.0, 1.0), "room_a/|H_a|max"), ((1.0, 2.0), "room_b/|H_b|max")])
def test_least_window_term_in_both_orders(gains, least):
    nodes = {"a": constant(gains[0]), "b": constant(gains[1])}
    bound = window_bound(nodes, vcm=0.75, windows={"a": (0.5, 1.0), "b": (0.5, 1.0)}, band=BAND)
    assert bound.least.name == least
    assert bound.value == pytest.approx(0.125)


@pytest.mark.parametrize("ota_windows, expected", [
    ([(0.6, 0.85), (0.65, 0.9)], (0.65, 0.85)),
    ([(0.65, 0.9), (0.6, 0.85)], (0.65, 0.85)),
])
def test_node_window_is_the_overlap_of_the_driven_otas(ota_windows, expected):
    windows = node_windows({"vin": (1,), "v1": (2,), "out": (1, 2)}, ota_windows)
    assert windows["vin"] == ota_windows[0]
    assert windows["v1"] == ota_windows[1]
    assert windows["out"] == pytest.approx(expected)


def test_window_that_does_not_contain_vcm(network):
    windows = {"vin": (0.61, 0.85), "v1": (0.80, 0.95), "out": (0.61, 0.85)}
    with pytest.raises(SpecificationError, match="^v1: .*does not contain VCM"):
        window_bound(network.inputs, vcm=0.75, windows=windows, band=BAND)


@pytest.mark.parametrize("windows, message", [
    ({"vin": (0.61, 0.85), "v1": (0.61, 0.85)}, "^out: .*no common-mode window"),
    ({"vin": (0.61, 0.85), "v1": (0.85, 0.61), "out": (0.61, 0.85)}, "^v1: .*is empty"),
    ({"vin": (0.61, 0.85), "v1": 0.85, "out": (0.61, 0.85)}, "^v1: expected"),
    ({"vin": (0.61, 0.85), "v1": (0.61, 0.85), "out": (0.61, 0.85), "v2": (0.61, 0.85)}, "^v2: .*no node function"),
])
def test_garbled_windows(network, windows, message):
    with pytest.raises(SpecificationError, match=message):
        window_bound(network.inputs, vcm=0.75, windows=windows, band=BAND)


def test_window_bound_needs_vcm_and_band(network):
    windows = node_windows(network.drives, [(0.61, 0.85)] * 2)
    with pytest.raises(SpecificationError, match="VCM"):
        window_bound(network.inputs, windows=windows, band=BAND)
    with pytest.raises(SpecificationError, match="VCM"):
        window_bound(network.inputs, vcm=float("nan"), windows=windows, band=BAND)
    with pytest.raises(SpecificationError, match="band"):
        window_bound(network.inputs, vcm=0.75, windows=windows)


def test_ota_windows_that_do_not_fit():
    with pytest.raises(SpecificationError, match="^out: .*do not overlap"):
        node_windows({"out": (1, 2)}, [(0.5, 0.6), (0.7, 0.8)])
    with pytest.raises(SpecificationError, match="^OTA2: no common-mode window"):
        node_windows({"out": (1, 2)}, [(0.5, 0.6)])


# test-signal check

def window_at(value):
    room = 0.125
    return window_bound({"n": constant(room / value)}, vcm=0.5, windows={"n": (0.375, 0.625)}, band=BAND)


def tail_current_at(value, voltage_term=10.0):
    gain = 1e-3
    return max_input_amplitude(
        [constant(1.0)], [constant(gain)], band=BAND, voltage_limit=voltage_term, current_limit=value * gain
    )


@pytest.mark.parametrize("window, current, failed", [
    (TEST_AMPLITUDE * (1 + STEP), MARGIN * TEST_AMPLITUDE * (1 + STEP), ()),
    (TEST_AMPLITUDE * (1 - STEP), MARGIN * TEST_AMPLITUDE * (1 + STEP), ("window",)),
    (TEST_AMPLITUDE * (1 + STEP), MARGIN * TEST_AMPLITUDE * (1 - STEP), ("tail current",)),
    (TEST_AMPLITUDE * (1 - STEP), MARGIN * TEST_AMPLITUDE * (1 - STEP), ("window", "tail current")),
])
def test_signal_check_just_past_each_limit(window, current, failed):
    check = check_test_signal(tail_current_at(current), window_at(window), amplitude=TEST_AMPLITUDE, margin=MARGIN)
    assert check.failed == failed
    assert check.passed == (not failed)


def test_margin_applies_to_the_tail_current_only():
    # a voltage term of equation 8.15 under margin x amplitude does not fail the check
    bound = tail_current_at(MARGIN * TEST_AMPLITUDE * (1 + STEP), voltage_term=2 * TEST_AMPLITUDE)
    assert bound.least.kind == "voltage"
    check = check_test_signal(bound, window_at(TEST_AMPLITUDE * (1 + STEP)), amplitude=TEST_AMPLITUDE, margin=MARGIN)
    assert check.passed


@pytest.mark.parametrize("limits, least", [((0.25e-3, 0.5e-3), "Is1/|Y1|max"), ((0.5e-3, 0.25e-3), "Is2/|Y2|max")])
def test_signal_check_takes_the_least_tail_current_term(limits, least):
    bound = max_input_amplitude(
        [constant(1.0)] * 2, [constant(1e-3)] * 2, band=BAND, voltage_limit=10.0, current_limit=limits
    )
    check = check_test_signal(bound, window_at(1.0), amplitude=TEST_AMPLITUDE, margin=MARGIN)
    assert check.current.name == least
    assert check.failed == ("tail current",)


@pytest.mark.parametrize("changes, quantity", [
    ({"amplitude": None}, "test amplitude"),
    ({"amplitude": -TEST_AMPLITUDE}, "test amplitude"),
    ({"amplitude": float("nan")}, "test amplitude"),
    ({"margin": None}, "margin"),
    ({"margin": 0.0}, "margin"),
    ({"margin": float("nan")}, "margin"),
])
def test_signal_check_bad_inputs(changes, quantity):
    arguments = dict(amplitude=TEST_AMPLITUDE, margin=MARGIN)
    arguments.update(changes)
    with pytest.raises(SpecificationError, match=f"^{quantity}"):
        check_test_signal(tail_current_at(1.0), window_at(1.0), **arguments)


def test_signal_check_needs_both_bounds():
    with pytest.raises(SpecificationError, match="^window"):
        check_test_signal(tail_current_at(1.0), tail_current_at(1.0), amplitude=TEST_AMPLITUDE, margin=MARGIN)
    with pytest.raises(SpecificationError, match="^bound"):
        check_test_signal(window_at(1.0), window_at(1.0), amplitude=TEST_AMPLITUDE, margin=MARGIN)


def test_check_band_returns_the_edges():
    assert check_band((0, 1e6)) == (0.0, 1e6)
