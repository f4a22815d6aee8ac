import math

import numpy as np
import pytest

from zarif_sizer.errors import SpecificationError
from zarif_sizer.prototype import Biquad, butterworth_lowpass
from zarif_sizer.synthesis import (
    LOWPASS_B,
    Sizing,
    get_section,
    lowpass_b_network,
    size_lowpass_b,
)

C = 10e-12
FREQUENCIES = np.array([1e3, 1e5, 5e5, 1e6, 2e6, 1e7])


def nodal_solution(gm1, gm2, c1, c2, s):
    """Voltages at v1 and out, and OTA output currents, for 1 V at vin: each OTA a VCCS, C1 and C2 grounded."""
    nodes = {"v1": 0, "out": 1}
    # (gm, + input, - input, output node)
    otas = [(gm1, "vin", "out", "v1"), (gm2, "v1", "out", "out")]
    admittance = np.zeros((2, 2), dtype=complex)
    source = np.zeros(2, dtype=complex)
    admittance[nodes["v1"], nodes["v1"]] += s * c1
    admittance[nodes["out"], nodes["out"]] += s * c2
    for gm, plus, minus, output in otas:
        row = nodes[output]
        for node, sign in ((plus, 1.0), (minus, -1.0)):
            if node == "vin":
                source[row] += sign * gm
            else:
                admittance[row, nodes[node]] -= sign * gm
    v1, out = np.linalg.solve(admittance, source)
    voltage = {"vin": 1.0, "v1": v1, "out": out}
    currents = [gm * (voltage[plus] - voltage[minus]) for gm, plus, minus, _ in otas]
    return v1, out, currents


def test_equal_capacitors_at_one_megahertz():
    biquad = butterworth_lowpass(1e6)
    sizing = size_lowpass_b(biquad, C, C)
    gm1, gm2 = sizing.gm
    assert gm1 == pytest.approx(2 * math.pi * 1e6 * C * biquad.q, rel=1e-12)
    assert gm2 == pytest.approx(2 * gm1, rel=1e-12)
    assert gm1 == pytest.approx(44.4e-6, rel=1e-3)
    assert gm2 == pytest.approx(88.9e-6, rel=1e-3)


def test_sized_section_keeps_f0_and_q():
    biquad = butterworth_lowpass(1e6)
    sizing = size_lowpass_b(biquad, 12e-12, 7e-12)
    (gm1, gm2), (c1, c2) = sizing.gm, sizing.capacitance
    assert math.sqrt(gm1 * gm2 / (c1 * c2)) == pytest.approx(biquad.omega0, rel=1e-12)
    assert math.sqrt(gm1 * c2 / (gm2 * c1)) == pytest.approx(biquad.q, rel=1e-12)


@pytest.mark.parametrize("c1, c2", [(C, C), (100e-12, 50e-12), (5e-12, 20e-12)])
def test_node_functions_match_nodal_analysis(c1, c2):
    biquad = butterworth_lowpass(1e6)
    sizing = size_lowpass_b(biquad, c1, c2)
    network = lowpass_b_network(sizing)
    h1, h2 = network.voltages
    y1, y2 = network.currents
    for s in 2j * math.pi * FREQUENCIES:
        v1, out, (i1, i2) = nodal_solution(*sizing.gm, c1, c2, s)
        assert h1(s) == pytest.approx(v1, rel=1e-9)
        assert h2(s) == pytest.approx(out, rel=1e-9)
        assert h2(s) == pytest.approx(biquad(s), rel=1e-9)
        assert y1(s) == pytest.approx(i1, rel=1e-9)
        assert y2(s) == pytest.approx(i2, rel=1e-9)


def test_node_functions_take_arrays():
    network = lowpass_b_network(size_lowpass_b(butterworth_lowpass(1e6), C, C))
    s = 2j * math.pi * FREQUENCIES
    for function in (*network.voltages, *network.currents, *network.inputs.values()):
        assert np.shape(function(s)) == s.shape


def test_input_nodes_and_the_otas_they_drive():
    network = lowpass_b_network(size_lowpass_b(butterworth_lowpass(1e6), C, C))
    assert set(network.inputs) == {"vin", "v1", "out"}
    assert network.drives == {"vin": (1,), "v1": (2,), "out": (1, 2)}
    s = 2j * math.pi * FREQUENCIES
    assert network.inputs["vin"](s) == pytest.approx(np.ones_like(s))
    assert network.inputs["v1"] is network.voltages[0]
    assert network.inputs["out"] is network.voltages[1]


def test_section_record():
    section = get_section("b")
    assert section is LOWPASS_B
    assert section.ota_count == 2
    assert section.relations == ("gm1/C1 = b0/b1", "gm2/C2 = b1")
    assert "a0 = b0" in section.constraints
    sizing = section.size(butterworth_lowpass(1e6), C, C)
    assert len(section.network(sizing).voltages) == section.ota_count


def test_unknown_section():
    with pytest.raises(SpecificationError, match="section"):
        get_section("z")


def test_a0_unequal_b0():
    with pytest.raises(SpecificationError, match=r"a0.*b0"):
        size_lowpass_b(butterworth_lowpass(1e6, gain=2.0), C, C)


def test_not_a_lowpass():
    with pytest.raises(SpecificationError, match="a1"):
        size_lowpass_b(Biquad(a2=0.0, a1=1e6, a0=4e12, b1=3e6, b0=4e12), C, C)
    with pytest.raises(SpecificationError, match="a2"):
        size_lowpass_b(Biquad(a2=1.0, a1=0.0, a0=4e12, b1=3e6, b0=4e12), C, C)


@pytest.mark.parametrize("c1, c2, quantity", [
    (0.0, C, "C1"),
    (-C, C, "C1"),
    (C, 0.0, "C2"),
    (C, -C, "C2"),
    (float("nan"), C, "C1"),
    (C, float("nan"), "C2"),
])
def test_bad_capacitor(c1, c2, quantity):
    with pytest.raises(SpecificationError, match=quantity):
        size_lowpass_b(butterworth_lowpass(1e6), c1, c2)


def test_bad_sizing():
    with pytest.raises(SpecificationError, match="gm2"):
        lowpass_b_network(Sizing(section="b", gm=(44e-6, 0.0), capacitance=(C, C)))
    with pytest.raises(SpecificationError, match="sizing"):
        lowpass_b_network(Sizing(section="a", gm=(44e-6, 88e-6), capacitance=(C, C)))
