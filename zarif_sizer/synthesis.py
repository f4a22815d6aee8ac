import math
from dataclasses import dataclass
from typing import Callable, Mapping

import numpy as np

from .errors import SpecificationError, require_positive
from .prototype import Biquad

NodeFunction = Callable[[np.ndarray], np.ndarray]

# Coefficients that a section fixes (a0 = b0, a1 = 0, ...) are compared to
# this relative tolerance, since scipy.signal returns them in floating point.
COEFFICIENT_TOLERANCE = 1e-9


@dataclass(frozen=True)
class Sizing:
    """Transconductances (A/V) and grounded capacitors (F) of one section, OTA k at index k - 1."""

    section: str
    gm: tuple[float, ...]
    capacitance: tuple[float, ...]


@dataclass(frozen=True)
class Network:
    """Node functions of a sized section: callables of complex s (rad/s), per volt at vin.

    voltages[k - 1] is H_k, the voltage at the output node of OTA k (named in
    outputs[k - 1]), and currents[k - 1] is Y_k, the output current of OTA k.
    inputs holds the voltage of every node that drives an OTA input, and
    drives the numbers of the OTAs whose inputs that node drives.
    """

    outputs: tuple[str, ...]
    voltages: tuple[NodeFunction, ...]
    currents: tuple[NodeFunction, ...]
    inputs: Mapping[str, NodeFunction]
    drives: Mapping[str, tuple[int, ...]]


@dataclass(frozen=True)
class Section:
    """One minimum-OTA section of Analog Signal Processing, section 8.3, Table 8.1."""

    name: str
    kind: str
    ota_count: int
    constraints: tuple[str, ...]
    relations: tuple[str, ...]
    size: Callable[[Biquad, float, float], Sizing]
    network: Callable[[Sizing], Network]


def _require_zero(quantity: str, value: float, scale: float, section: str, kind: str) -> None:
    if abs(value) > COEFFICIENT_TOLERANCE * scale:
        raise SpecificationError(quantity, f"section ({section}) is a {kind} and needs {quantity} = 0, got {value:.6g}")


def size_lowpass_b(biquad: Biquad, c1, c2) -> Sizing:
    """Size gm1 and gm2 of section (b) for the lowpass `biquad` with grounded C1 and C2 (F)."""
    if not isinstance(biquad, Biquad):
        raise SpecificationError("biquad", f"expected a Biquad, got {type(biquad).__name__}")
    c1 = require_positive("C1", c1)
    c2 = require_positive("C2", c2)
    _require_zero("a2", biquad.a2, 1.0, "b", "lowpass")
    _require_zero("a1", biquad.a1, biquad.b1, "b", "lowpass")
    if not math.isclose(biquad.a0, biquad.b0, rel_tol=COEFFICIENT_TOLERANCE):
        raise SpecificationError(
            "a0, b0",
            f"section (b) needs a0 = b0 (unity DC gain), got a0 = {biquad.a0:.6g} and b0 = {biquad.b0:.6g};"
            " section (a) of Table 8.1 realises a0 ≠ b0 with a third OTA",
        )
    gm1 = c1 * biquad.b0 / biquad.b1
    gm2 = c2 * biquad.b1
    return Sizing(section="b", gm=(gm1, gm2), capacitance=(c1, c2))


def lowpass_b_network(sizing: Sizing) -> Network:
    """Node functions of section (b): OTA1 drives C1 at v1 from vin - out, OTA2 drives C2 at out from v1 - out."""
    if not isinstance(sizing, Sizing) or sizing.section != "b":
        raise SpecificationError("sizing", "expected the sizing of section (b)")
    if len(sizing.gm) != 2 or len(sizing.capacitance) != 2:
        raise SpecificationError("sizing", "section (b) has two OTAs and two capacitors")
    gm1, gm2 = (require_positive(f"gm{k}", gm) for k, gm in enumerate(sizing.gm, start=1))
    c1, c2 = (require_positive(f"C{k}", c) for k, c in enumerate(sizing.capacitance, start=1))

    def h2(s):
        s = np.asarray(s, dtype=complex)
        return gm1 * gm2 / (s**2 * c1 * c2 + s * c1 * gm2 + gm1 * gm2)

    def h1(s):
        s = np.asarray(s, dtype=complex)
        return (1.0 + s * c2 / gm2) * h2(s)

    def y1(s):
        return gm1 * (1.0 - h2(s))

    def y2(s):
        return gm2 * (h1(s) - h2(s))

    def vin(s):
        return np.ones_like(np.asarray(s, dtype=complex))

    return Network(
        outputs=("v1", "out"),
        voltages=(h1, h2),
        currents=(y1, y2),
        inputs={"vin": vin, "v1": h1, "out": h2},
        drives={"vin": (1,), "v1": (2,), "out": (1, 2)},
    )


LOWPASS_B = Section(
    name="b",
    kind="lowpass",
    ota_count=2,
    constraints=("a2 = 0", "a1 = 0", "a0 = b0"),
    relations=("gm1/C1 = b0/b1", "gm2/C2 = b1"),
    size=size_lowpass_b,
    network=lowpass_b_network,
)

SECTIONS: Mapping[str, Section] = {section.name: section for section in (LOWPASS_B,)}


def get_section(name: str) -> Section:
    try:
        return SECTIONS[name]
    except (KeyError, TypeError):
        built = ", ".join(sorted(SECTIONS))
        raise SpecificationError("section", f"no section {name!r} is built; built: {built}") from None
