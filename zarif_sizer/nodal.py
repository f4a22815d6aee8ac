from dataclasses import dataclass

import numpy as np

from .errors import SpecificationError, require_finite, require_positive
from .synthesis import GROUND, INPUT, Sizing, Topology


@dataclass(frozen=True)
class Solution:
    """Node voltages and OTA output currents (OTA k at index k - 1) for 1 V at vin, at one complex frequency."""

    s: complex
    voltages: dict[str, complex]
    currents: tuple[complex, ...]


def _nodes(topology: Topology) -> list[str]:
    nodes = []
    for ota in topology.otas:
        for node in (ota.plus, ota.minus, ota.output):
            if node not in (INPUT, GROUND) and node not in nodes:
                nodes.append(node)
    for node in topology.capacitors:
        if node not in nodes:
            raise SpecificationError(node, "has a capacitor but no OTA")
    if topology.output not in nodes:
        raise SpecificationError(topology.output, "is the output but no OTA touches it")
    for number, ota in enumerate(topology.otas, start=1):
        if ota.output in (INPUT, GROUND):
            raise SpecificationError(f"OTA{number}", f"drives the source node {ota.output}")
    return nodes


def _checked(sizing, s):
    if not isinstance(sizing, Sizing):
        raise SpecificationError("sizing", f"expected a Sizing, got {type(sizing).__name__}")
    topology = sizing.topology
    if len(sizing.gm) != len(topology.otas):
        raise SpecificationError("gm", f"{len(sizing.gm)} values for {len(topology.otas)} OTAs")
    if len(sizing.capacitance) != len(topology.capacitors):
        raise SpecificationError("C", f"{len(sizing.capacitance)} values for {len(topology.capacitors)} capacitors")
    gm = [require_positive(f"gm{k}", value) for k, value in enumerate(sizing.gm, start=1)]
    capacitance = [require_positive(f"C{k}", value) for k, value in enumerate(sizing.capacitance, start=1)]
    if isinstance(s, (bool, str, bytes)):
        raise SpecificationError("s", f"expected a complex frequency, got {s!r}")
    try:
        s = complex(s)
    except (TypeError, ValueError):
        raise SpecificationError("s", f"expected a complex frequency, got {s!r}") from None
    require_finite("s", abs(s))
    return gm, capacitance, s


def _equations(topology, gm, capacitance, s, known):
    nodes = _nodes(topology)
    index = {node: row for row, node in enumerate(nodes)}

    # admittance matrix, currents into each node
    admittance = np.zeros((len(nodes), len(nodes)), dtype=complex)
    source = np.zeros(len(nodes), dtype=complex)
    for node, value in zip(topology.capacitors, capacitance):
        admittance[index[node], index[node]] += s * value
    for value, ota in zip(gm, topology.otas):
        row = index[ota.output]
        for node, sign in ((ota.plus, 1.0), (ota.minus, -1.0)):
            if node in known:
                source[row] += sign * value * known[node]
            else:
                admittance[row, index[node]] -= sign * value
    if np.linalg.matrix_rank(admittance) < len(nodes):
        raise SpecificationError("network", f"the nodal equations are singular at s = {s:g}")
    return nodes, index, admittance, source


def solve(sizing: Sizing, s) -> Solution:
    """Solve the ideal OTA-C network of `sizing` at the complex frequency s (rad/s).

    Each OTA is a voltage-controlled current source with no output
    conductance, each capacitor is grounded, and vin is 1 V.
    """
    gm, capacitance, s = _checked(sizing, s)
    topology = sizing.topology
    known = {INPUT: 1.0, GROUND: 0.0}
    nodes, _, admittance, source = _equations(topology, gm, capacitance, s, known)
    solution = np.linalg.solve(admittance, source)
    voltages = dict(known, **{node: complex(value) for node, value in zip(nodes, solution)})
    currents = tuple(value * (voltages[ota.plus] - voltages[ota.minus]) for value, ota in zip(gm, topology.otas))
    return Solution(s=s, voltages=voltages, currents=currents)


def noise_gains(sizing: Sizing, s) -> tuple[complex, ...]:
    """Output voltage per volt of input-referred noise of each OTA, OTA k at index k - 1, with vin at ground.

    The noise of OTA k enters as gm_k times its noise voltage added to its output current.
    """
    gm, capacitance, s = _checked(sizing, s)
    topology = sizing.topology
    nodes, index, admittance, _ = _equations(topology, gm, capacitance, s, {INPUT: 0.0, GROUND: 0.0})
    gains = []
    for value, ota in zip(gm, topology.otas):
        source = np.zeros(len(nodes), dtype=complex)
        source[index[ota.output]] = value
        gains.append(complex(np.linalg.solve(admittance, source)[index[topology.output]]))
    return tuple(gains)
