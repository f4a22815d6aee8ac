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
    """One OTA-C section of Analog Signal Processing, section 8.3: the general structure or a row of Table 8.1.

    zero, positive and nonzero name the coefficients that the form needs to
    be zero, positive or nonzero. equal holds (coefficient, relation) for each
    coefficient that the form fixes, with the relation's value in FIXED.
    transconductances gives gm of every OTA from the target and C1, C2, and
    voltages the closed-form node voltages of the sizing. choose, where
    given, picks the topology from the target.
    """

    name: str
    kind: str
    form: str
    topology: Topology
    relations: tuple[str, ...]
    transconductances: Callable[[Biquad, float, float], tuple[float, ...]]
    voltages: Callable[[Sizing], Mapping[str, NodeFunction]]
    zero: tuple[str, ...] = ()
    positive: tuple[str, ...] = ()
    nonzero: tuple[str, ...] = ()
    equal: tuple[tuple[str, str], ...] = ()
    choose: Callable[[Biquad], Topology] | None = None

    @property
    def ota_count(self) -> int:
        return len(self.topology.otas)

    @property
    def constraints(self) -> tuple[str, ...]:
        return (
            tuple(f"{name} = 0" for name in self.zero)
            + tuple(f"{name} > 0" for name in self.positive)
            + tuple(f"{name} ≠ 0" for name in self.nonzero)
            + tuple(f"{name} = {relation}" for name, relation in self.equal)
        )

    def size(self, biquad: Biquad, c1, c2) -> Sizing:
        """Check that `biquad` has the form of the section and size gm of every OTA for C1 and C2 (F)."""
        if not isinstance(biquad, Biquad):
            raise SpecificationError("biquad", f"expected a Biquad, got {type(biquad).__name__}")
        c1, c2 = _capacitors(c1, c2)
        _check_form(biquad, self)
        topology = self.choose(biquad) if self.choose else self.topology
        gm = tuple(self.transconductances(biquad, c1, c2))
        return Sizing(section=self.name, gm=gm, capacitance=(c1, c2), topology=topology)

    def network(self, sizing: Sizing) -> Network:
        """Node functions of the sized section."""
        if not isinstance(sizing, Sizing) or sizing.section != self.name:
            raise SpecificationError("sizing", f"expected the sizing of section ({self.name})")
        count = self.ota_count
        if len(sizing.gm) != count or len(sizing.capacitance) != 2 or len(sizing.topology.otas) != count:
            raise SpecificationError("sizing", f"section ({self.name}) has {count} OTAs and two capacitors")
        gm = tuple(require_positive(f"gm{k}", value) for k, value in enumerate(sizing.gm, start=1))
        capacitance = _capacitors(*sizing.capacitance)
        checked = Sizing(section=self.name, gm=gm, capacitance=capacitance, topology=sizing.topology)
        return _network(checked, self.voltages(checked))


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


# values of the relations that a section fixes a coefficient to
FIXED = {
    "b0": lambda biquad: biquad.b0,
    "b0/b1": lambda biquad: biquad.b0 / biquad.b1,
    "-b1": lambda biquad: -biquad.b1,
    "1": lambda biquad: 1.0,
}


def _check_form(biquad: Biquad, section: "Section") -> None:
    article = "an" if section.kind[0] in "aeiou" else "a"
    where = f"section ({section.name}) is {article} {section.kind}, {section.form},"
    scale = _numerator_scale(biquad)
    for name in section.zero:
        if _term_size(biquad, name) > COEFFICIENT_TOLERANCE * scale:
            raise SpecificationError(name, f"{where} and needs {name} = 0, got {getattr(biquad, name):.6g}")
    for name in section.positive:
        value = getattr(biquad, name)
        if not (value > 0.0 and _term_size(biquad, name) > COEFFICIENT_TOLERANCE * scale):
            raise SpecificationError(name, f"{where} and needs {name} > 0, got {value:.6g}")
    for name in section.nonzero:
        if not _term_size(biquad, name) > COEFFICIENT_TOLERANCE * scale:
            raise SpecificationError(name, f"{where} and needs {name} ≠ 0, got {getattr(biquad, name):.6g}")
    for name, relation in section.equal:
        actual, value = getattr(biquad, name), FIXED[relation](biquad)
        if not math.isclose(actual, value, rel_tol=COEFFICIENT_TOLERANCE):
            needs = relation if relation == f"{value:g}" else f"{relation} = {value:.6g}"
            raise SpecificationError(name, f"{where} and needs {name} = {needs}, got {actual:.6g}")


def _capacitors(c1, c2):
    return require_positive("C1", c1), require_positive("C2", c2)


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


def _reduced_network(into_v1, into_out):
    """Closed forms of the reduced structure, with the input transconductances picked by into_v1 and into_out."""
    return lambda sizing: _reduced_voltages(*sizing.gm[:2], *sizing.capacitance, into_v1(sizing), into_out(sizing))


def _general_network(into_v1, into_v2):
    """Closed forms of the general structure, with the input transconductances picked by into_v1 and into_v2."""
    return lambda sizing: _general_voltages(*sizing.gm[:4], *sizing.capacitance, into_v1(sizing), into_v2(sizing))


def _no_input(sizing):
    return 0.0


def _from_input(number):
    """gm of OTA `number` as it carries vin: positive with vin at its + input, negative at its - input."""

    def signed(sizing):
        ota, gm = sizing.topology.otas[number - 1], sizing.gm[number - 1]
        return gm if ota.plus == INPUT else -gm

    return signed


def _general_topology(biquad):
    # OTA5 feeds +vin into v1 for a0 > 0; OTA6 feeds -vin into v2 for a1 > 0
    return _general(LOOP_GENERAL + (
        INTO_V1 if biquad.a0 > 0.0 else FROM_V1,
        FROM_V2 if biquad.a1 > 0.0 else INTO_V2,
    ))


LOOP = "gm1/C1 = b0/b1"
OUTPUT_STAGE = "gm3/gm4 = a2"

GENERAL = Section(
    name="general",
    kind="biquad",
    form="(a2 s² + a1 s + a0) / (s² + b1 s + b0)",
    topology=_general(LOOP_GENERAL + (INTO_V1, FROM_V2)),
    relations=(LOOP, "gm2/C2 = b1/a2", OUTPUT_STAGE, "gm5/C1 = |a0|/b1", "gm6/C2 = |a1|/a2"),
    transconductances=lambda q, c1, c2: _loop(q, c1, c2, q.a2) + (c1 * abs(q.a0) / q.b1, c2 * abs(q.a1) / q.a2),
    voltages=_general_network(_from_input(5), _from_input(6)),
    positive=("a2",),
    nonzero=("a1", "a0"),
    choose=_general_topology,
)
LOWPASS_A = Section(
    name="a",
    kind="lowpass",
    form="a0 / (s² + b1 s + b0)",
    topology=_reduced(LOOP_REDUCED + (INTO_V1,)),
    relations=(LOOP, "gm2/C2 = b1", "gm3/C1 = a0/b1"),
    transconductances=lambda q, c1, c2: _loop(q, c1, c2) + (c1 * q.a0 / q.b1,),
    voltages=_reduced_network(_from_input(3), _no_input),
    zero=("a2", "a1"),
    positive=("a0",),
)
LOWPASS_B = Section(
    name="b",
    kind="lowpass",
    form="a0 / (s² + b1 s + b0)",
    topology=_reduced(MERGED_REDUCED),
    relations=(LOOP, "gm2/C2 = b1"),
    transconductances=lambda q, c1, c2: _loop(q, c1, c2),
    voltages=_reduced_network(_from_input(1), _no_input),
    zero=("a2", "a1"),
    equal=(("a0", "b0"),),
)
BANDPASS_C = Section(
    name="c",
    kind="bandpass",
    form="a1 s / (s² + b1 s + b0)",
    topology=_reduced(LOOP_REDUCED + (INTO_OUT,)),
    relations=(LOOP, "gm2/C2 = b1", "gm3/C2 = a1"),
    transconductances=lambda q, c1, c2: _loop(q, c1, c2) + (c2 * q.a1,),
    voltages=_reduced_network(_no_input, _from_input(3)),
    zero=("a2", "a0"),
    positive=("a1",),
)
HIGHPASS_D = Section(
    name="d",
    kind="highpass",
    form="a2 s² / (s² + b1 s + b0)",
    topology=_general(LOOP_GENERAL),
    relations=(LOOP, OUTPUT_STAGE, "gm2/C2 = b1/a2"),
    transconductances=lambda q, c1, c2: _loop(q, c1, c2, q.a2),
    voltages=_general_network(_no_input, _no_input),
    zero=("a1", "a0"),
    positive=("a2",),
)
BANDPASS_E = Section(
    name="e",
    kind="bandpass",
    form="(a1 s + a0) / (s² + b1 s + b0)",
    topology=_reduced(LOOP_REDUCED + (INTO_V1, INTO_OUT)),
    relations=(LOOP, "gm2/C2 = b1", "gm3/C1 = a0/b1", "gm4/C2 = a1"),
    transconductances=lambda q, c1, c2: _loop(q, c1, c2) + (c1 * q.a0 / q.b1, c2 * q.a1),
    voltages=_reduced_network(_from_input(3), _from_input(4)),
    zero=("a2",),
    positive=("a1", "a0"),
)
BANDPASS_F = Section(
    name="f",
    kind="bandpass",
    form="(a1 s + a0) / (s² + b1 s + b0)",
    topology=_reduced(MERGED_REDUCED, output="v1"),
    relations=(LOOP, "gm2/C2 = b1"),
    transconductances=lambda q, c1, c2: _loop(q, c1, c2),
    voltages=_reduced_network(_from_input(1), _no_input),
    zero=("a2",),
    equal=(("a1", "b0/b1"), ("a0", "b0")),
)
NOTCH_G = Section(
    name="g",
    kind="notch",
    form="(a2 s² + a0) / (s² + b1 s + b0)",
    topology=_general(MERGED_GENERAL),
    relations=(LOOP, "gm2/C2 = b1/a2", OUTPUT_STAGE),
    transconductances=lambda q, c1, c2: _loop(q, c1, c2, q.a2),
    voltages=_general_network(_from_input(1), _no_input),
    zero=("a1",),
    positive=("a2",),
    equal=(("a0", "b0"),),
)
NOTCH_H = Section(
    name="h",
    kind="notch",
    form="(a2 s² + a0) / (s² + b1 s + b0)",
    topology=_general(LOOP_GENERAL + (INTO_V1,)),
    relations=(LOOP, "gm2/C2 = b1/a2", "gm5/C1 = a0/b1", OUTPUT_STAGE),
    transconductances=lambda q, c1, c2: _loop(q, c1, c2, q.a2) + (c1 * q.a0 / q.b1,),
    voltages=_general_network(_from_input(5), _no_input),
    zero=("a1",),
    positive=("a2", "a0"),
)
ALLPASS_I = Section(
    name="i",
    kind="allpass",
    form="(s² - b1 s + b0) / (s² + b1 s + b0)",
    topology=_general(MERGED_GENERAL + (INTO_V2,)),
    relations=(LOOP, "gm2/C2 = b1/a2", "gm5/C2 = b1", "gm3/gm4 = 1"),
    transconductances=lambda q, c1, c2: _loop(q, c1, c2, 1.0) + (c2 * q.b1,),
    voltages=_general_network(_from_input(1), _from_input(5)),
    equal=(("a2", "1"), ("a1", "-b1"), ("a0", "b0")),
)

TABLE_8_1 = (LOWPASS_A, LOWPASS_B, BANDPASS_C, HIGHPASS_D, BANDPASS_E, BANDPASS_F, NOTCH_G, NOTCH_H, ALLPASS_I)
SECTIONS: Mapping[str, Section] = {section.name: section for section in (GENERAL,) + TABLE_8_1}


def get_section(name: str) -> Section:
    try:
        return SECTIONS[name]
    except (KeyError, TypeError):
        built = ", ".join(SECTIONS)
        raise SpecificationError("section", f"no section {name!r}; the sections are {built}") from None
