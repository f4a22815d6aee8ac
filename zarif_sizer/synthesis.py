import math
from dataclasses import dataclass
from typing import Callable, Mapping

import numpy as np

from .errors import SpecificationError, require_positive
from .prototype import Biquad

NodeFunction = Callable[[np.ndarray], np.ndarray]

INPUT = "vin"
GROUND = "gnd"

# Coefficients that a section fixes (a0 = b0, a1 = 0, ...) are compared to
# this relative tolerance, since scipy.signal returns them in floating point.
COEFFICIENT_TOLERANCE = 1e-9


@dataclass(frozen=True)
class Transconductor:
    """One OTA: output current gm (V(plus) - V(minus)) into the node `output`."""

    plus: str
    minus: str
    output: str


@dataclass(frozen=True)
class Topology:
    """OTA k at index k - 1, C1 and C2 from the named nodes to ground, and the node that carries G(s)."""

    otas: tuple[Transconductor, ...]
    capacitors: tuple[str, str]
    output: str


@dataclass(frozen=True)
class Sizing:
    """Transconductances (A/V) and grounded capacitors (F) of one section, OTA k at index k - 1."""

    section: str
    gm: tuple[float, ...]
    capacitance: tuple[float, ...]
    topology: Topology


@dataclass(frozen=True)
class Network:
    """Node functions of a sized section: callables of complex s (rad/s), per volt at vin.

    voltages[k - 1] is H_k, the voltage at the output node of OTA k (named in
    outputs[k - 1]), and currents[k - 1] is Y_k, the output current of OTA k.
    transfer is G(s), the voltage of the output node. inputs holds the voltage
    of every node that drives an OTA input, and drives the numbers of the OTAs
    whose inputs that node drives.
    """

    outputs: tuple[str, ...]
    voltages: tuple[NodeFunction, ...]
    currents: tuple[NodeFunction, ...]
    transfer: NodeFunction
    inputs: Mapping[str, NodeFunction]
    drives: Mapping[str, tuple[int, ...]]


@dataclass(frozen=True)
class Section:
    """One OTA-C section of Analog Signal Processing, section 8.3: the general structure or a row of Table 8.1."""

    name: str
    kind: str
    form: str
    topology: Topology
    constraints: tuple[str, ...]
    relations: tuple[str, ...]
    size: Callable[[Biquad, float, float], Sizing]
    network: Callable[[Sizing], Network]

    @property
    def ota_count(self) -> int:
        return len(self.topology.otas)


def _ota(plus, minus, output):
    return Transconductor(plus=plus, minus=minus, output=output)


# reduced structure, a2 = 0: C1 at v1, C2 at out
LOOP_REDUCED = (_ota(GROUND, "out", "v1"), _ota("v1", "out", "out"))
# general structure: C1 at v1, C2 at v2, out set by OTA3 into the OTA4 resistor
LOOP_GENERAL = (
    _ota(GROUND, "out", "v1"),
    _ota("out", "v1", "v2"),
    _ota(INPUT, "v2", "out"),
    _ota(GROUND, "out", "out"),
)
# OTA1 of the loop, with OTA5 merged into it where a0 = b0
MERGED_REDUCED = (_ota(INPUT, "out", "v1"), LOOP_REDUCED[1])
MERGED_GENERAL = (_ota(INPUT, "out", "v1"),) + LOOP_GENERAL[1:]
INTO_V1 = _ota(INPUT, GROUND, "v1")
INTO_V2 = _ota(INPUT, GROUND, "v2")
FROM_V2 = _ota(GROUND, INPUT, "v2")
INTO_OUT = _ota(INPUT, GROUND, "out")
FROM_V1 = _ota(GROUND, INPUT, "v1")


def _reduced(otas, output="out"):
    return Topology(otas=tuple(otas), capacitors=("v1", "out"), output=output)


def _general(otas):
    return Topology(otas=tuple(otas), capacitors=("v1", "v2"), output="out")


# form checks

def _numerator_scale(biquad: Biquad) -> float:
    # every numerator term at s = j omega0, so that a2, a1 and a0 compare in one unit
    return max(abs(biquad.a2) * biquad.b0, abs(biquad.a1) * biquad.omega0, abs(biquad.a0))


def _term_size(biquad: Biquad, name: str) -> float:
    return {"a2": biquad.b0, "a1": biquad.omega0, "a0": 1.0}[name] * abs(getattr(biquad, name))


def _check_form(biquad, section, *, zero=(), positive=(), nonzero=(), equal=()):
    """Stop unless `biquad` has the form of section `section`.

    zero and positive name coefficients; equal holds (name, relation, value)
    for coefficients that the section fixes.
    """
    article = "an" if section.kind[0] in "aeiou" else "a"
    where = f"section ({section.name}) is {article} {section.kind}, {section.form},"
    scale = _numerator_scale(biquad)
    for name in zero:
        if _term_size(biquad, name) > COEFFICIENT_TOLERANCE * scale:
            raise SpecificationError(name, f"{where} and needs {name} = 0, got {getattr(biquad, name):.6g}")
    for name in positive:
        value = getattr(biquad, name)
        if not (value > 0.0 and _term_size(biquad, name) > COEFFICIENT_TOLERANCE * scale):
            raise SpecificationError(name, f"{where} and needs {name} > 0, got {value:.6g}")
    for name in nonzero:
        if not _term_size(biquad, name) > COEFFICIENT_TOLERANCE * scale:
            raise SpecificationError(name, f"{where} and needs {name} ≠ 0, got {getattr(biquad, name):.6g}")
    for name, relation, value in equal:
        actual = getattr(biquad, name)
        if not math.isclose(actual, value, rel_tol=COEFFICIENT_TOLERANCE):
            needs = relation if relation == f"{value:g}" else f"{relation} = {value:.6g}"
            raise SpecificationError(name, f"{where} and needs {name} = {needs}, got {actual:.6g}")


def _capacitors(c1, c2):
    return require_positive("C1", c1), require_positive("C2", c2)


def _inputs(biquad, c1, c2):
    if not isinstance(biquad, Biquad):
        raise SpecificationError("biquad", f"expected a Biquad, got {type(biquad).__name__}")
    return _capacitors(c1, c2)


def _loop(biquad, c1, c2, a2=None):
    """gm1 and gm2 of the two-integrator loop; gm3 and gm4 of the output stage when a2 is given."""
    gm1 = c1 * biquad.b0 / biquad.b1
    if a2 is None:
        return (gm1, c2 * biquad.b1)
    gm2 = c2 * biquad.b1 / a2
    # The relations fix gm3/gm4 = a2 only. OTA4 takes the transconductance of
    # OTA2, so that with a2 = 1 (the allpass) the loop needs one OTA design.
    gm4 = gm2
    return (gm1, gm2, a2 * gm4, gm4)


def _sizing(section, gm, c1, c2, topology=None):
    return Sizing(section=section.name, gm=tuple(gm), capacitance=(c1, c2), topology=topology or section.topology)


# closed-form node voltages

def _as_s(s):
    return np.asarray(s, dtype=complex)


def _reduced_voltages(gm1, gm2, c1, c2, into_v1, into_out):
    """v1 and out of the reduced structure, with transconductances into_v1 and into_out from vin (signed)."""
    w1, w2 = gm1 / c1, gm2 / c2
    k5, k6 = into_v1 / c1, into_out / c2

    def denominator(s):
        return s**2 + w2 * s + w1 * w2

    def out(s):
        s = _as_s(s)
        return (k6 * s + w2 * k5) / denominator(s)

    def v1(s):
        s = _as_s(s)
        return (k5 * s + w2 * k5 - w1 * k6) / denominator(s)

    return {"v1": v1, "out": out}


def _general_voltages(gm1, gm2, gm3, gm4, c1, c2, into_v1, into_v2):
    """v1, v2 and out of the general structure, with transconductances into_v1 and into_v2 from vin (signed)."""
    w1, w2, a = gm1 / c1, gm2 / c2, gm3 / gm4
    k5, k6 = into_v1 / c1, into_v2 / c2

    def denominator(s):
        return s**2 + a * w2 * s + a * w1 * w2

    def out(s):
        s = _as_s(s)
        return a * (s**2 - k6 * s + w2 * k5) / denominator(s)

    def v2(s):
        s = _as_s(s)
        return ((a * w2 + k6) * s + a * w1 * w2 - w2 * k5) / denominator(s)

    def v1(s):
        s = _as_s(s)
        return ((k5 - a * w1) * s + a * (k5 * w2 + w1 * k6)) / denominator(s)

    return {"v1": v1, "v2": v2, "out": out}


def _checked(section, sizing):
    if not isinstance(sizing, Sizing) or sizing.section != section.name:
        raise SpecificationError("sizing", f"expected the sizing of section ({section.name})")
    count = section.ota_count
    if len(sizing.gm) != count or len(sizing.capacitance) != 2 or len(sizing.topology.otas) != count:
        raise SpecificationError("sizing", f"section ({section.name}) has {count} OTAs and two capacitors")
    gm = tuple(require_positive(f"gm{k}", value) for k, value in enumerate(sizing.gm, start=1))
    capacitance = _capacitors(*sizing.capacitance)
    return gm, capacitance


def _network(sizing: Sizing, nodes: Mapping[str, NodeFunction]) -> Network:
    topology = sizing.topology

    def vin(s):
        return np.ones_like(_as_s(s))

    def ground(s):
        return np.zeros_like(_as_s(s))

    voltage = dict(nodes, **{INPUT: vin, GROUND: ground})

    def current(gm, ota):
        plus, minus = voltage[ota.plus], voltage[ota.minus]
        return lambda s: gm * (plus(s) - minus(s))

    # vin first, then the nodes in the order that OTA outputs reach them
    order = [INPUT] + list(dict.fromkeys(ota.output for ota in topology.otas))
    drives = {
        node: [number for number, ota in enumerate(topology.otas, start=1) if node in (ota.plus, ota.minus)]
        for node in order
    }
    drives = {node: otas for node, otas in drives.items() if otas}
    return Network(
        outputs=tuple(ota.output for ota in topology.otas),
        voltages=tuple(voltage[ota.output] for ota in topology.otas),
        currents=tuple(current(gm, ota) for gm, ota in zip(sizing.gm, topology.otas)),
        transfer=voltage[topology.output],
        inputs={node: voltage[node] for node in drives},
        drives={node: tuple(otas) for node, otas in drives.items()},
    )


# the sections

def _size_a(biquad, c1, c2):
    c1, c2 = _inputs(biquad, c1, c2)
    _check_form(biquad, LOWPASS_A, zero=("a2", "a1"), positive=("a0",))
    return _sizing(LOWPASS_A, _loop(biquad, c1, c2) + (c1 * biquad.a0 / biquad.b1,), c1, c2)


def _network_a(sizing):
    (gm1, gm2, gm3), (c1, c2) = _checked(LOWPASS_A, sizing)
    return _network(sizing, _reduced_voltages(gm1, gm2, c1, c2, gm3, 0.0))


def _size_b(biquad, c1, c2):
    c1, c2 = _inputs(biquad, c1, c2)
    _check_form(biquad, LOWPASS_B, zero=("a2", "a1"), equal=(("a0", "b0", biquad.b0),))
    return _sizing(LOWPASS_B, _loop(biquad, c1, c2), c1, c2)


def _network_b(sizing):
    (gm1, gm2), (c1, c2) = _checked(LOWPASS_B, sizing)
    return _network(sizing, _reduced_voltages(gm1, gm2, c1, c2, gm1, 0.0))


def _size_c(biquad, c1, c2):
    c1, c2 = _inputs(biquad, c1, c2)
    _check_form(biquad, BANDPASS_C, zero=("a2", "a0"), positive=("a1",))
    return _sizing(BANDPASS_C, _loop(biquad, c1, c2) + (c2 * biquad.a1,), c1, c2)


def _network_c(sizing):
    (gm1, gm2, gm3), (c1, c2) = _checked(BANDPASS_C, sizing)
    return _network(sizing, _reduced_voltages(gm1, gm2, c1, c2, 0.0, gm3))


def _size_d(biquad, c1, c2):
    c1, c2 = _inputs(biquad, c1, c2)
    _check_form(biquad, HIGHPASS_D, zero=("a1", "a0"), positive=("a2",))
    return _sizing(HIGHPASS_D, _loop(biquad, c1, c2, biquad.a2), c1, c2)


def _network_d(sizing):
    (gm1, gm2, gm3, gm4), (c1, c2) = _checked(HIGHPASS_D, sizing)
    return _network(sizing, _general_voltages(gm1, gm2, gm3, gm4, c1, c2, 0.0, 0.0))


def _size_e(biquad, c1, c2):
    c1, c2 = _inputs(biquad, c1, c2)
    _check_form(biquad, BANDPASS_E, zero=("a2",), positive=("a1", "a0"))
    gm = _loop(biquad, c1, c2) + (c1 * biquad.a0 / biquad.b1, c2 * biquad.a1)
    return _sizing(BANDPASS_E, gm, c1, c2)


def _network_e(sizing):
    (gm1, gm2, gm3, gm4), (c1, c2) = _checked(BANDPASS_E, sizing)
    return _network(sizing, _reduced_voltages(gm1, gm2, c1, c2, gm3, gm4))


def _size_f(biquad, c1, c2):
    c1, c2 = _inputs(biquad, c1, c2)
    _check_form(
        biquad,
        BANDPASS_F,
        zero=("a2",),
        equal=(("a1", "b0/b1", biquad.b0 / biquad.b1), ("a0", "b0", biquad.b0)),
    )
    return _sizing(BANDPASS_F, _loop(biquad, c1, c2), c1, c2)


def _network_f(sizing):
    (gm1, gm2), (c1, c2) = _checked(BANDPASS_F, sizing)
    return _network(sizing, _reduced_voltages(gm1, gm2, c1, c2, gm1, 0.0))


def _size_g(biquad, c1, c2):
    c1, c2 = _inputs(biquad, c1, c2)
    _check_form(biquad, NOTCH_G, zero=("a1",), positive=("a2",), equal=(("a0", "b0", biquad.b0),))
    return _sizing(NOTCH_G, _loop(biquad, c1, c2, biquad.a2), c1, c2)


def _network_g(sizing):
    (gm1, gm2, gm3, gm4), (c1, c2) = _checked(NOTCH_G, sizing)
    return _network(sizing, _general_voltages(gm1, gm2, gm3, gm4, c1, c2, gm1, 0.0))


def _size_h(biquad, c1, c2):
    c1, c2 = _inputs(biquad, c1, c2)
    _check_form(biquad, NOTCH_H, zero=("a1",), positive=("a2", "a0"))
    gm = _loop(biquad, c1, c2, biquad.a2) + (c1 * biquad.a0 / biquad.b1,)
    return _sizing(NOTCH_H, gm, c1, c2)


def _network_h(sizing):
    (gm1, gm2, gm3, gm4, gm5), (c1, c2) = _checked(NOTCH_H, sizing)
    return _network(sizing, _general_voltages(gm1, gm2, gm3, gm4, c1, c2, gm5, 0.0))


def _size_i(biquad, c1, c2):
    c1, c2 = _inputs(biquad, c1, c2)
    _check_form(
        biquad,
        ALLPASS_I,
        equal=(("a2", "1", 1.0), ("a1", "-b1", -biquad.b1), ("a0", "b0", biquad.b0)),
    )
    gm = _loop(biquad, c1, c2, 1.0) + (c2 * biquad.b1,)
    return _sizing(ALLPASS_I, gm, c1, c2)


def _network_i(sizing):
    (gm1, gm2, gm3, gm4, gm5), (c1, c2) = _checked(ALLPASS_I, sizing)
    return _network(sizing, _general_voltages(gm1, gm2, gm3, gm4, c1, c2, gm1, gm5))


def _size_general(biquad, c1, c2):
    c1, c2 = _inputs(biquad, c1, c2)
    _check_form(biquad, GENERAL, positive=("a2",), nonzero=("a1", "a0"))
    gm = _loop(biquad, c1, c2, biquad.a2) + (c1 * abs(biquad.a0) / biquad.b1, c2 * abs(biquad.a1) / biquad.a2)
    # OTA5 feeds +vin into v1 for a0 > 0; OTA6 feeds -vin into v2 for a1 > 0
    otas = LOOP_GENERAL + (
        INTO_V1 if biquad.a0 > 0.0 else FROM_V1,
        FROM_V2 if biquad.a1 > 0.0 else INTO_V2,
    )
    return _sizing(GENERAL, gm, c1, c2, _general(otas))


def _injection(ota: Transconductor, gm: float) -> float:
    return gm if ota.plus == INPUT else -gm


def _network_general(sizing):
    (gm1, gm2, gm3, gm4, gm5, gm6), (c1, c2) = _checked(GENERAL, sizing)
    ota5, ota6 = sizing.topology.otas[4:]
    nodes = _general_voltages(gm1, gm2, gm3, gm4, c1, c2, _injection(ota5, gm5), _injection(ota6, gm6))
    return _network(sizing, nodes)


LOOP = "gm1/C1 = b0/b1"
OUTPUT_STAGE = "gm3/gm4 = a2"

GENERAL = Section(
    name="general",
    kind="biquad",
    form="(a2 s² + a1 s + a0) / (s² + b1 s + b0)",
    topology=_general(LOOP_GENERAL + (INTO_V1, FROM_V2)),
    constraints=("a2 > 0", "a1 ≠ 0", "a0 ≠ 0"),
    relations=(LOOP, "gm2/C2 = b1/a2", OUTPUT_STAGE, "gm5/C1 = |a0|/b1", "gm6/C2 = |a1|/a2"),
    size=_size_general,
    network=_network_general,
)
LOWPASS_A = Section(
    name="a",
    kind="lowpass",
    form="a0 / (s² + b1 s + b0)",
    topology=_reduced(LOOP_REDUCED + (INTO_V1,)),
    constraints=("a2 = 0", "a1 = 0", "a0 > 0"),
    relations=(LOOP, "gm2/C2 = b1", "gm3/C1 = a0/b1"),
    size=_size_a,
    network=_network_a,
)
LOWPASS_B = Section(
    name="b",
    kind="lowpass",
    form="a0 / (s² + b1 s + b0)",
    topology=_reduced(MERGED_REDUCED),
    constraints=("a2 = 0", "a1 = 0", "a0 = b0"),
    relations=(LOOP, "gm2/C2 = b1"),
    size=_size_b,
    network=_network_b,
)
BANDPASS_C = Section(
    name="c",
    kind="bandpass",
    form="a1 s / (s² + b1 s + b0)",
    topology=_reduced(LOOP_REDUCED + (INTO_OUT,)),
    constraints=("a2 = 0", "a0 = 0", "a1 > 0"),
    relations=(LOOP, "gm2/C2 = b1", "gm3/C2 = a1"),
    size=_size_c,
    network=_network_c,
)
HIGHPASS_D = Section(
    name="d",
    kind="highpass",
    form="a2 s² / (s² + b1 s + b0)",
    topology=_general(LOOP_GENERAL),
    constraints=("a1 = 0", "a0 = 0", "a2 > 0"),
    relations=(LOOP, OUTPUT_STAGE, "gm2/C2 = b1/a2"),
    size=_size_d,
    network=_network_d,
)
BANDPASS_E = Section(
    name="e",
    kind="bandpass",
    form="(a1 s + a0) / (s² + b1 s + b0)",
    topology=_reduced(LOOP_REDUCED + (INTO_V1, INTO_OUT)),
    constraints=("a2 = 0", "a1 > 0", "a0 > 0"),
    relations=(LOOP, "gm2/C2 = b1", "gm3/C1 = a0/b1", "gm4/C2 = a1"),
    size=_size_e,
    network=_network_e,
)
BANDPASS_F = Section(
    name="f",
    kind="bandpass",
    form="(a1 s + a0) / (s² + b1 s + b0)",
    topology=_reduced(MERGED_REDUCED, output="v1"),
    constraints=("a2 = 0", "a1 = b0/b1", "a0 = b0"),
    relations=(LOOP, "gm2/C2 = b1"),
    size=_size_f,
    network=_network_f,
)
NOTCH_G = Section(
    name="g",
    kind="notch",
    form="(a2 s² + a0) / (s² + b1 s + b0)",
    topology=_general(MERGED_GENERAL),
    constraints=("a1 = 0", "a2 > 0", "a0 = b0"),
    relations=(LOOP, "gm2/C2 = b1/a2", OUTPUT_STAGE),
    size=_size_g,
    network=_network_g,
)
NOTCH_H = Section(
    name="h",
    kind="notch",
    form="(a2 s² + a0) / (s² + b1 s + b0)",
    topology=_general(LOOP_GENERAL + (INTO_V1,)),
    constraints=("a1 = 0", "a2 > 0", "a0 > 0"),
    relations=(LOOP, "gm2/C2 = b1/a2", "gm5/C1 = a0/b1", OUTPUT_STAGE),
    size=_size_h,
    network=_network_h,
)
ALLPASS_I = Section(
    name="i",
    kind="allpass",
    form="(s² - b1 s + b0) / (s² + b1 s + b0)",
    topology=_general(MERGED_GENERAL + (INTO_V2,)),
    constraints=("a2 = 1", "a1 = -b1", "a0 = b0"),
    relations=(LOOP, "gm2/C2 = b1/a2", "gm5/C2 = b1", "gm3/gm4 = 1"),
    size=_size_i,
    network=_network_i,
)

TABLE_8_1 = (LOWPASS_A, LOWPASS_B, BANDPASS_C, HIGHPASS_D, BANDPASS_E, BANDPASS_F, NOTCH_G, NOTCH_H, ALLPASS_I)
SECTIONS: Mapping[str, Section] = {section.name: section for section in (GENERAL,) + TABLE_8_1}


def get_section(name: str) -> Section:
    try:
        return SECTIONS[name]
    except (KeyError, TypeError):
        built = ", ".join(SECTIONS)
        raise SpecificationError("section", f"no section {name!r}; the sections are {built}") from None
