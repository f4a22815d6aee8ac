import math

import pytest

from zarif_sizer import nodal
from zarif_sizer.errors import SpecificationError
from zarif_sizer.nodal import solve
from zarif_sizer.prototype import butterworth
from zarif_sizer.synthesis import Sizing, Topology, Transconductor, get_section

GM_A = 300e-6
GM_B = 100e-6
C1 = 100e-12
C2 = 50e-12
S = 2j * math.pi * 1e6
TOLERANCE = 1e-9


def ota(plus, minus, output):
    return Transconductor(plus=plus, minus=minus, output=output)


def sizing(otas, gm, capacitors=("n", "m"), capacitance=(C1, C2), output="n"):
    topology = Topology(otas=tuple(otas), capacitors=tuple(capacitors), output=output)
    return Sizing(section="test", gm=tuple(gm), capacitance=tuple(capacitance), topology=topology)


# integrator into n (C1), first-order lowpass at m (C2)
INTEGRATOR_AND_LOWPASS = (ota("vin", "gnd", "n"), ota("vin", "m", "m"))
# OTA2 is a resistor 1/gm2 from r to ground, r has no capacitor
RESISTOR = (ota("vin", "gnd", "r"), ota("gnd", "r", "r"), ota("r", "gnd", "n"), ota("vin", "m", "m"))
# section (b): C1 at v1, C2 at out
TWO_INTEGRATOR = (ota("vin", "out", "v1"), ota("v1", "out", "out"))


def test_integrator():
    solution = solve(sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B)), S)
    assert solution.voltages["n"] == pytest.approx(GM_A / (S * C1), rel=TOLERANCE)
    assert solution.currents[0] == pytest.approx(GM_A, rel=TOLERANCE)


def test_first_order_lowpass():
    solution = solve(sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B)), S)
    expected = 1 / (1 + S * C2 / GM_B)
    assert solution.voltages["m"] == pytest.approx(expected, rel=TOLERANCE)
    assert solution.currents[1] == pytest.approx(GM_B * (1 - expected), rel=TOLERANCE)


def test_reference_voltages():
    solution = solve(sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B)), S)
    assert solution.voltages["vin"] == 1.0
    assert solution.voltages["gnd"] == 0.0
    assert solution.s == S


@pytest.mark.parametrize("s", [2j * math.pi * 1e3, 2j * math.pi * 1e8])
@pytest.mark.parametrize("gm", [(GM_A, GM_B), (GM_B, GM_A)], ids=["a_over_b", "b_over_a"])
def test_ota_resistor(s, gm):
    solution = solve(sizing(RESISTOR, gm + (GM_A, GM_B)), s)
    assert solution.voltages["r"] == pytest.approx(gm[0] / gm[1], rel=TOLERANCE)
    assert solution.voltages["r"].imag == pytest.approx(0.0, abs=TOLERANCE)
    # the resistor sinks what OTA1 sources
    assert solution.currents[0] == pytest.approx(gm[0], rel=TOLERANCE)
    assert solution.currents[1] == pytest.approx(-gm[0], rel=TOLERANCE)


@pytest.mark.parametrize("ratio", [0.0, 0.3, 1.0, 3.0])
@pytest.mark.parametrize("gm1, gm2", [(1.0e-3, 1.6e-3), (1.6e-3, 1.0e-3)], ids=["gm2_larger", "gm1_larger"])
def test_two_integrator_lowpass(ratio, gm1, gm2):
    s = 1j * ratio * math.sqrt(gm1 * gm2 / (C1 * C2))
    solution = solve(sizing(TWO_INTEGRATOR, (gm1, gm2), ("v1", "out"), output="out"), s)
    out = gm1 * gm2 / (s**2 * C1 * C2 + s * C1 * gm2 + gm1 * gm2)
    v1 = out * (1 + s * C2 / gm2)
    assert solution.voltages["out"] == pytest.approx(out, rel=TOLERANCE)
    assert solution.voltages["v1"] == pytest.approx(v1, rel=TOLERANCE)
    assert solution.currents == pytest.approx((gm1 * (1 - out), s * C2 * out), rel=TOLERANCE, abs=1e-15)


def test_two_integrator_lowpass_at_f0():
    gm = 1.333e-3
    omega0 = gm / math.sqrt(C1 * C2)
    q = omega0 * C2 / gm
    solution = solve(sizing(TWO_INTEGRATOR, (gm, gm), ("v1", "out"), output="out"), 1j * omega0)
    assert solution.voltages["out"] == pytest.approx(-1j * q, rel=TOLERANCE)
    # OTA1 sources gm (1 + jQ), OTA2 charges C2 with a real, positive current
    first, second = solution.currents
    assert first == pytest.approx(gm * (1 + 1j * q), rel=TOLERANCE)
    assert second == pytest.approx(omega0 * C2 * q, rel=TOLERANCE)
    assert second.real > 0.0


@pytest.mark.parametrize(
    "otas, gm, node, expected",
    [
        ((ota("gnd", "vin", "n"), ota("vin", "m", "m")), (GM_A, GM_B), "n", -GM_A / (S * C1)),
        ((ota("gnd", "vin", "r"),) + RESISTOR[1:], (GM_A, GM_B, GM_A, GM_B), "r", -GM_A / GM_B),
        ((RESISTOR[0], ota("r", "gnd", "r")) + RESISTOR[2:], (GM_A, GM_B, GM_A, GM_B), "r", -GM_A / GM_B),
    ],
    ids=["integrator", "source", "resistor"],
)
def test_swapped_inputs_change_sign(otas, gm, node, expected):
    assert solve(sizing(otas, gm), S).voltages[node] == pytest.approx(expected, rel=TOLERANCE)


def test_currents_follow_the_ota_order():
    swapped = (INTEGRATOR_AND_LOWPASS[1], INTEGRATOR_AND_LOWPASS[0])
    solution = solve(sizing(swapped, (GM_B, GM_A)), S)
    assert solution.currents[1] == pytest.approx(GM_A, rel=TOLERANCE)


# bad input

VALID = sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B))


@pytest.mark.parametrize(
    "bad, quantity",
    [
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A,)), "gm"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B, GM_B)), "gm"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B), capacitance=(C1,)), "C"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B), capacitance=(C1, C2, C2)), "C"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, 0.0)), "gm2"),
        (sizing(INTEGRATOR_AND_LOWPASS, (-1e-18, GM_B)), "gm1"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, math.nan)), "gm2"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, math.inf)), "gm2"),
        (sizing(INTEGRATOR_AND_LOWPASS, (True, GM_B)), "gm1"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B), capacitance=(C1, 0.0)), "C2"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B), capacitance=(-1e-30, C2)), "C1"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B), capacitance=(math.nan, C2)), "C1"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B), capacitors=("n", "x")), "x"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B), capacitors=("n", "vin")), "vin"),
        (sizing(INTEGRATOR_AND_LOWPASS, (GM_A, GM_B), output="x"), "x"),
        (sizing((ota("m", "gnd", "vin"), ota("vin", "m", "m")), (GM_A, GM_B), ("m", "m"), output="m"), "OTA1"),
        (sizing((ota("vin", "gnd", "n"), ota("vin", "m", "gnd")), (GM_A, GM_B)), "OTA2"),
        # r has no capacitor and nothing sets its voltage
        (sizing((ota("vin", "gnd", "r"), ota("r", "gnd", "n"), ota("vin", "m", "m")), (GM_A, GM_B, GM_A)), "network"),
        ("not a sizing", "sizing"),
    ],
    ids=[
        "one_gm", "three_gm", "one_c", "three_c", "zero_gm", "negative_gm", "nan_gm", "infinite_gm", "bool_gm",
        "zero_c", "negative_c", "nan_c", "c_without_ota", "c_on_vin", "output_without_ota",
        "drives_vin", "drives_gnd", "singular", "garbled",
    ],
)
def test_bad_network_is_refused(bad, quantity):
    with pytest.raises(SpecificationError) as error:
        solve(bad, S)
    assert error.value.quantity == quantity


@pytest.mark.parametrize(
    "s", [complex(math.nan, 0.0), complex(0.0, math.nan), complex(0.0, math.inf), None, "fast", True],
    ids=["nan", "nan_imaginary", "infinite", "missing", "garbled", "bool"],
)
def test_bad_frequency_is_refused(s):
    with pytest.raises(SpecificationError) as error:
        solve(VALID, s)
    assert error.value.quantity == "s"


def test_integrator_is_singular_at_dc():
    with pytest.raises(SpecificationError, match="^network: "):
        solve(VALID, 0.0)


def test_noise_gains_of_the_lowpass_against_hand_calculation():
    """OTA1's noise adds to vin, so it sees H; OTA2's reaches out as s C1 gm2 / D, a bandpass of peak 1 at f0."""
    sizing = get_section("b").size(butterworth(1e6, "lowpass", 1.0), 10e-12, 10e-12)
    gm1, gm2 = sizing.gm
    c1, c2 = sizing.capacitance
    for frequency in (1e3, 1e6, 1e7):
        s = 2j * math.pi * frequency
        denominator = s * s * c1 * c2 + s * c1 * gm2 + gm1 * gm2
        one, two = nodal.noise_gains(sizing, s)
        assert one == pytest.approx(gm1 * gm2 / denominator, rel=1e-9)
        assert two == pytest.approx(s * c1 * gm2 / denominator, rel=1e-9)
    assert abs(nodal.noise_gains(sizing, 2j * math.pi * 1e6)[1]) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("s", ["1j", None, float("nan")])
def test_noise_gains_refuse_a_garbled_frequency(s):
    sizing = get_section("b").size(butterworth(1e6, "lowpass", 1.0), 10e-12, 10e-12)
    with pytest.raises(SpecificationError):
        nodal.noise_gains(sizing, s)
