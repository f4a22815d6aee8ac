import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import bias as bias_core, devices, distortion, transconductor
from .emit import CAPACITOR_MODEL, CAPACITOR_SIDE_MAX_UM, CAPACITOR_SIDE_MIN_UM, CAPACITORS, Capacitor
from .errors import SpecificationError, require_finite, require_positive

NFET, PFET = devices.MODELS
CORNERS = tuple(bias_core.CORNERS)
TEMPERATURES_C = bias_core.TEMPERATURES_C
NOMINAL = bias_core.NOMINAL
SECTION = "b"
PASSBAND_HZ = 1e4
# Wiring capacitance on each node, from the extracted gmc_lpf of the sizes made on the former table grid: the cells'
# wires and the block's routes to the capacitor arrays, each wire's capacitance to every other net counted as to
# ground. The present block extracts 123 fF on v1 and 128 fF on out.
WIRING_F = {"v1": 131e-15, "out": 139e-15}
# the layout draws the unit sides on this grid
GRID_UM = 0.01
# 16 units of 30 um hold 29 pF, half as much again as both capacitors of the area budget together
UNITS_MAX = 16
# f90 and f-3dB are searched within this factor of f0; the feedthrough of OTA1's gates to out puts a notch above
# 10 MHz, where the phase turns back
SEARCH = 4.0
PREDISTORTION_TOLERANCE = 1e-7
PREDISTORTION_ROUNDS = 50


@dataclass(frozen=True)
class Network:
    """Section (b) at one corner, temperature and code, OTA k at index k - 1: transconductance gm (S), output
    conductance go (S), mirror pole (rad/s) and pair delay (s). c_v1 and c_out are the capacitance from each node to
    ground; c_across is OTA2's pair between v1 and out, c_feed OTA1's pair between vin and out."""

    gm: tuple
    c_v1: float
    c_out: float
    go: tuple = (0.0, 0.0)
    pole: tuple = (math.inf, math.inf)
    delay: tuple = (0.0, 0.0)
    c_across: float = 0.0
    c_feed: float = 0.0


@dataclass(frozen=True)
class Ota:
    """One OTA through the bias at a trim code: its network terms, the gate capacitance of one input (one device of
    the pair), the drain capacitance on its output, its tail current and the span of its pair's tanh, 2 n UT."""

    gm: float
    go: float
    pole: float
    delay: float
    gate_f: float
    drain_f: float
    tail_a: float
    span_v: float


@dataclass(frozen=True)
class Figures:
    trim_code: int
    f90_hz: float
    q: float
    f3db_hz: float
    passband_gain_db: float
    supply_current_ua: float
    hd3_db: float
    noise_uvrms: float
    hd3_pair_db: float


@dataclass(frozen=True)
class Biased:
    """One OTA as the ota bench runs it: its tail from bias_gm at the nominal code, its output held at VCM, the
    excess phase of gm at f0."""

    gm_us: float
    gain_db: float
    excess_phase_deg: float


@dataclass(frozen=True)
class Prediction:
    """The drawn capacitor arrays, the pre-distorted values that they round and their own values at the nominal
    corner (F), the parasitics on each node at tt, 27 C and the nominal code (F), and the figures by (corner,
    temperature) after the trim, with the arrays as drawn."""

    f0_hz: float
    capacitors: dict
    wanted_f: dict
    drawn_f: dict
    parasitics_f: dict
    figures: dict
    transconductors: dict

    @property
    def f3db_residual(self):
        """f-3dB at tt, 27 C with the arrays as drawn, over f0, less 1: what the rounding and the trim step leave."""
        return self.figures[NOMINAL].f3db_hz / self.f0_hz - 1


SOURCES = ("vin", "ota1", "ota2")


def nodes(network, frequency_hz, source="vin"):
    """v1 and out at each frequency: the nodal equations of both nodes, currents leaving each node, driven by vin = 1
    or by a unit voltage in series with the input of OTA1 or OTA2, which subtracts from that OTA's input."""
    if source not in SOURCES:
        raise ValueError(f"source {source!r} is not one of {', '.join(SOURCES)}")
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    gm1, gm2 = (gm * (1 + s / (2 * pole)) / (1 + s / pole) * np.exp(-s * delay)
                for gm, pole, delay in zip(network.gm, network.pole, network.delay))
    go1, go2 = network.go
    across, feed = s * network.c_across, s * network.c_feed
    matrix = np.empty(s.shape + (2, 2), dtype=complex)
    matrix[:, 0, 0] = go1 + s * network.c_v1 + across
    matrix[:, 0, 1] = gm1 - across
    matrix[:, 1, 0] = -gm2 - across
    matrix[:, 1, 1] = gm2 + go2 + s * network.c_out + across + feed
    zero = np.zeros_like(s)
    drive = {"vin": (gm1, feed), "ota1": (-gm1, zero), "ota2": (zero, -gm2)}[source]
    solved = np.linalg.solve(matrix, np.stack(drive, axis=-1)[..., None])
    return solved[:, 0, 0], solved[:, 1, 0]


def response(network, frequency_hz):
    """out over vin at each frequency."""
    return nodes(network, frequency_hz)[1]


def third_harmonic(network, spans, tone_hz, peak_v):
    """HD3 of out in dB at a tone that gives `peak_v` on out, from the cubic term of each pair's tanh.

    A pair of span V = 2 n UT in weak inversion gives gm (vd - vd^3 / (3 V^2)), so its cubic term is an error
    vd^3 / (3 V^2) in series with its input. For vd = Re(D exp(j w t)) the error at 3 w is D^3 / (12 V^2), and it
    reaches out through the network at 3 w. The differential swings D come from the linear solution at the tone.
    """
    v1, out = (value[0] for value in nodes(network, tone_hz))
    if abs(out) == 0:
        raise SpecificationError("HD3", f"out does not respond at {tone_hz:.4g} Hz")
    scale = peak_v / abs(out)
    swings = (scale * (1 - out), scale * (v1 - out))
    harmonic = 0j
    for source, swing, span in zip(SOURCES[1:], swings, spans):
        error = swing ** 3 / (12 * require_positive("pair span", span) ** 2)
        harmonic += nodes(network, 3 * tone_hz, source)[1][0] * error
    if harmonic == 0:
        raise SpecificationError("HD3", "the pairs give no third harmonic")
    return 20 * math.log10(abs(harmonic) / peak_v)


def _magnitude(network, frequency_hz):
    return float(abs(response(network, frequency_hz)[0]))


def f90(network, f0_hz):
    """The frequency at which out lags vin by 90 degrees, where the real part of out/vin changes sign."""
    low, high = f0_hz / SEARCH, f0_hz * SEARCH

    def real(frequency):
        return float(response(network, frequency)[0].real)

    if not real(low) > 0 > real(high):
        raise SpecificationError("f90", f"out does not pass -90 degrees once between {low:.4g} and {high:.4g} Hz")
    return brentq(real, low, high, xtol=1e-4)


def measure(network, f0_hz):
    """f90, Q as the gain at f90 over the DC gain, f-3dB against the DC gain, and the passband gain in dB."""
    at90 = f90(network, f0_hz)
    dc = _magnitude(network, 0.0)
    low, high = at90 / SEARCH, at90 * SEARCH

    def above(frequency):
        return _magnitude(network, frequency) / dc - 1 / math.sqrt(2)

    if not above(low) > 0 > above(high):
        raise SpecificationError("f-3dB", f"out does not fall 3 dB once between {low:.4g} and {high:.4g} Hz")
    q = _magnitude(network, at90) / dc
    f3db = brentq(above, low, high, xtol=1e-4)
    return at90, q, f3db, 20 * math.log10(_magnitude(network, PASSBAND_HZ))


def code_ratio(bias, code):
    """gm at a trim code over gm at the nominal code, in the arithmetic of bias.code_for: the string falls by one
    least segment a code, and gm goes as R to the power of -exponent."""
    sizes = bias.sizes
    string = sizes.resistance_ohm - (code - sizes.nominal_code) * sizes.lsb_ohm
    return (string / sizes.resistance_ohm) ** -bias.exponent


def trim(f90s, target_hz):
    """The code whose f90 (f90s[code]) lies nearest the target. A code at either end of the range is refused: the
    part might need a code beyond it."""
    code = int(np.argmin(np.abs(np.asarray(f90s, dtype=float) - target_hz)))
    if code in (0, len(f90s) - 1):
        raise SpecificationError("trim code", f"{code} puts f90 nearest {target_hz:.4g} Hz ({f90s[code]:.4g} Hz), at "
                                 f"the end of the range 0 to {len(f90s) - 1}")
    return code


def _figure(table, key, what):
    try:
        return table[key]
    except (KeyError, TypeError):
        raise SpecificationError(what, f"has no figures at {', '.join(map(str, key))}") from None


def otas(design, bias, tables, corner, temperature, code):
    """Both OTAs through the bias at a corner, temperature and code. gm comes from the bias figures, which carry its
    drift over temperature, moved by the code. The OTA's own figures are at the sizes' finger current; in weak
    inversion the tail current and the mirror's gm, and with it the mirror pole, go with gm, and the pair's delay
    cdg / gm against it."""
    process = bias_core.CORNERS[corner][0]
    through = _figure(bias.figures, (corner, temperature), "bias_gm figures")
    found = []
    for index, cell in enumerate(design.cells):
        alone = _figure(design.figures, (cell.name, process, temperature), f"{cell.name} figures")
        where = f"{cell.name} at {corner}, {temperature:g} C"
        gm = require_positive(f"gm{index + 1} of {where}", (through.gm1_us, through.gm2_us)[index]) * 1e-6
        gm *= code_ratio(bias, code)
        ratio = gm / (require_positive(f"gm of {where}", alone.gm_us) * 1e-6)
        tail = require_positive(f"tail current of {where}", alone.tail_current_ua) * 1e-6 * ratio
        pair, mirror = cell.parts["pair"], cell.parts["mirror"]
        side = tables[NFET].saturation(process, temperature, pair.l_um, tail / 2 / pair.fingers)
        load = tables[PFET].saturation(process, temperature, mirror.l_um, tail / 2 / mirror.fingers)
        found.append(Ota(
            gm=gm, go=gm / 10 ** (require_finite(f"DC gain of {where}", alone.gain_db) / 20),
            pole=2 * math.pi * require_positive(f"mirror pole of {where}", alone.mirror_pole_mhz) * 1e6 * ratio,
            delay=require_finite(f"pair delay of {where}", alone.transit_ns) * 1e-9 / ratio,
            gate_f=float(pair.fingers * side.cgg),
            drain_f=float(pair.fingers * side.cdrain + mirror.fingers * load.cdrain), tail_a=tail,
            span_v=2 / require_positive(f"pair gm/Id of {where}", alone.pair_gm_over_id)))
    return found


def network(one, two, c1, c2, load):
    """Section (b) with the drawn C1 and C2 and the load. Each input of a pair is the gate of one of its devices.
    The pair's tail node sits between both gates and follows their mean, so about half of a gate's capacitance
    reaches the pair's other input and half (the part to the body on vss) stays on its own node. A schematic-level
    ngspice run of ota_gm2 at tt, 27 C split the 226 fF of its inp into 101 fF to ground and 125 fF to inn; the
    tables, read with the source on the body, give 311 fF for that gate."""
    return Network(gm=(one.gm, two.gm), go=(one.go, two.go), pole=(one.pole, two.pole), delay=(one.delay, two.delay),
                   c_v1=c1 + one.drain_f + two.gate_f / 2 + WIRING_F["v1"],
                   c_out=c2 + load + two.drain_f + one.gate_f / 2 + two.gate_f / 2 + WIRING_F["out"],
                   c_across=two.gate_f / 2, c_feed=one.gate_f / 2)


def supply_current(bias, corner, temperature, code, one, two):
    """The bias core's supply (the core with its feeds, not the VCM divider) and both tails; every one of these is
    a copy of the core's current, and goes with gm."""
    through = _figure(bias.figures, (corner, temperature), "bias_gm figures")
    return through.supply_current_ua * 1e-6 * code_ratio(bias, code) + one.tail_a + two.tail_a


def parasitics(one, two):
    """Estimated capacitance on each node (F): the gates of the OTA inputs on it, the drains of the OTA output on it
    and the wiring."""
    return {"v1": {"gate": two.gate_f, "drain": one.drain_f, "wiring": WIRING_F["v1"]},
            "out": {"gate": one.gate_f + two.gate_f, "drain": two.drain_f, "wiring": WIRING_F["out"]}}


def capacitor_terms(passives, passive_corner="nominal", temperature=NOMINAL[1]):
    """Area (F/um^2) and perimeter (F/um) terms of cap_mim_m3_1, from the tables' smallest and largest square
    sides: C / side = area * side + 4 * perimeter."""
    sides = passives.capacitor_sides_um
    if len(sides) < 2:
        raise devices.TableError("passive table", "needs two capacitor sides to part the area from the perimeter")
    temperatures = [index for index, value in enumerate(passives.temperatures_c) if abs(value - temperature) < 1e-9]
    if not temperatures:
        raise devices.TableError("temperature", f"{temperature:g} C is not in the passive table")
    small, large = sides[0], sides[-1]
    per_small, per_large = (passives.capacitor_f[passive_corner][side][temperatures[0]] / side
                            for side in (small, large))
    area = (per_large - per_small) / (large - small)
    return area, (per_small - area * small) / 4


def array_capacitance(passives, capacitor, passive_corner="nominal", temperature=NOMINAL[1]):
    area, perimeter = capacitor_terms(passives, passive_corner, temperature)
    w, l = capacitor.w_um, capacitor.l_um
    return capacitor.units * (area * w * l + perimeter * 2 * (w + l))


def array(passives, capacitance, name):
    """Equal square units that make up `capacitance` at the nominal corner: the fewest units of at most the largest
    side, the side then shrunk to share the value and rounded to the layout's grid."""
    area, perimeter = capacitor_terms(passives)
    largest = area * CAPACITOR_SIDE_MAX_UM ** 2 + 4 * perimeter * CAPACITOR_SIDE_MAX_UM
    units = math.ceil(capacitance / largest - 1e-9)
    if units > UNITS_MAX:
        raise SpecificationError(name, f"{capacitance * 1e12:.4g} pF needs {units} units of {CAPACITOR_SIDE_MAX_UM:g} "
                                 f"um, more than the {UNITS_MAX} allowed")
    # the positive root of area * side^2 + 4 * perimeter * side = the share of one unit
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance / units)) / (2 * area)
    side = round(round(side / GRID_UM) * GRID_UM, 2)
    if side < CAPACITOR_SIDE_MIN_UM:
        raise SpecificationError(name, f"{capacitance * 1e12:.4g} pF needs a unit side of {side:g} um, below "
                                 f"{CAPACITOR_SIDE_MIN_UM:g} um")
    return Capacitor(CAPACITOR_MODEL, side, side, units)


def drawn_network(design, bias, capacitors, load, tables, passives, corner, temperature, code):
    """The network, the supply current and both OTAs of the filter with the drawn arrays at a corner, temperature
    and code."""
    one, two = otas(design, bias, tables, corner, temperature, code)
    passive = bias_core.CORNERS[corner][1]
    c1, c2 = (array_capacitance(passives, capacitors[name], passive, temperature) for name in CAPACITORS)
    return network(one, two, c1, c2, load), supply_current(bias, corner, temperature, code, one, two), (one, two)


def output_noise(design, passives, corner, temperature):
    """Output noise from the OTAs' thermal and flicker integrals of the process corner (V rms). The thermal part is
    k T / C, so it goes as the root of the capacitance that the passive corner takes away; the flicker part is
    referred to the inputs and shaped by f0 alone, which the trim restores."""
    process = bias_core.CORNERS[corner][0]
    thermal = _figure(design.thermal_noise_uvrms, (process, temperature), "thermal noise") * 1e-6
    flicker = _figure(design.flicker_noise_uvrms, (process, temperature), "flicker noise") * 1e-6
    return math.sqrt(thermal ** 2 / bias_core.capacitor_factor(passives, corner) + flicker ** 2)


def filter_figures(design, bias, capacitors, f0_hz, load, tables, passives, tone_hz, peak_v, vdd):
    """Figures by (corner, temperature): the factory trim picks its code at 27 C, which is then held. HD3 counts
    every OTA's large-signal current (distortion.third_harmonic), and hd3_pair_db the pairs' tanh alone."""
    def at(corner, temperature, code):
        return drawn_network(design, bias, capacitors, load, tables, passives, corner, temperature, code)

    figures = {}
    for corner in CORNERS:
        f90s = [f90(at(corner, NOMINAL[1], code)[0], f0_hz) for code in range(bias_core.CODES)]
        try:
            code = trim(f90s, f0_hz)
        except SpecificationError as error:
            raise SpecificationError(error.quantity, f"at {corner}: {error.reason}") from None
        for temperature in TEMPERATURES_C:
            drawn, supply, both = at(corner, temperature, code)
            hd3 = distortion.third_harmonic(design, both, drawn, tables, bias_core.CORNERS[corner][0], temperature,
                                            vdd, tone_hz, peak_v)
            figures[corner, temperature] = Figures(
                code, *measure(drawn, f0_hz), supply * 1e6, hd3, output_noise(design, passives, corner, temperature) * 1e6,
                third_harmonic(drawn, [ota.span_v for ota in both], tone_hz, peak_v))
    return figures


def predistort(one, two, f0_hz, f3db_hz, c1_total, c2_total, load):
    """Drawn C1 and C2 (F, nominal corner) that put f90 on f0 and f-3dB on f3db_hz with the OTAs `one` and `two` of
    tt, 27 C at the nominal code, so that the trim there keeps the nominal code. They start as the totals less the
    node parasitics and, on out, the load. Then f90 sets the scale of both and f-3dB over f90 their ratio: Q goes as
    sqrt(C2/C1), and near Q = 0.707 f-3dB over f0 moves as Q does."""
    bare = network(one, two, 0.0, 0.0, load)
    c1 = c1_total - bare.c_v1 - bare.c_across
    c2 = c2_total - bare.c_out - bare.c_across - bare.c_feed
    for name, total, value, held in (("C1", c1_total, c1, "the parasitics on v1"),
                                     ("C2", c2_total, c2, "the load and the parasitics on out")):
        if value <= 0:
            raise SpecificationError(name, f"the drawn capacitor would be {value * 1e12:.4g} pF: {held} exceed the "
                                     f"{total * 1e12:g} pF total")
    for _ in range(PREDISTORTION_ROUNDS):
        found90, _, found3db, _ = measure(network(one, two, c1, c2, load), f0_hz)
        scale = found90 / f0_hz
        shape = found3db / found90 / (f3db_hz / f0_hz)
        if max(abs(scale - 1), abs(shape - 1)) < PREDISTORTION_TOLERANCE:
            return c1, c2
        c1 *= scale * shape
        c2 *= scale / shape
    raise SpecificationError("pre-distortion", f"C1 and C2 do not settle in {PREDISTORTION_ROUNDS} rounds: f90 "
                             f"{found90:.6g} Hz and f-3dB {found3db:.6g} Hz against {f0_hz:.6g} and {f3db_hz:.6g} Hz")


def biased(design, bias, tables, passives, f0_hz, vdd):
    """Each OTA through the bias at the nominal code, by (cell, corner, temperature): the reference's finger
    current and drain voltage from the bias solve, and the OTA solved on them."""
    sizes = bias.sizes
    cells = tuple(cell.parts for cell in design.cells)
    found = {}
    for corner in CORNERS:
        process = bias_core.CORNERS[corner][0]
        for temperature in TEMPERATURES_C:
            _, current, drain, _, _ = bias_core.operate(tables, passives, sizes, cells, [sizes.nominal_code], corner,
                                                        temperature, design.vcm_v, vdd)
            finger = current / sizes.parts["reference"].fingers
            for cell in design.cells:
                point = transconductor.operate(tables, cell.parts, finger, process, temperature, [design.vcm_v], vdd,
                                               reference_vds=drain)
                if not point.valid[0]:
                    raise SpecificationError(cell.name, f"does not solve through the bias at {corner}, "
                                             f"{temperature:g} C")
                found[cell.name, corner, temperature] = Biased(
                    gm_us=float(point.gm[0] * 1e6), gain_db=float(20 * np.log10(point.gain[0])),
                    excess_phase_deg=transconductor.excess_phase(f0_hz, float(point.pole_hz[0]),
                                                                 float(point.transit_s[0])))
    return found


def predict(design, bias, specification, tables=None, passives=None):
    """Pre-distort C1 and C2 from the specification's totals, draw them as unit arrays, and predict the filter at
    every corner and temperature after the trim. Raises SpecificationError naming the quantity that cannot be met."""
    if specification.section != SECTION:
        raise SpecificationError("section", f"the filter prediction models section ({SECTION}), not "
                                 f"({specification.section})")
    tables = tables or devices.load()
    passives = passives or devices.load_passives()
    f0 = specification.biquad.f0
    # f-3dB wanted: that of the ideal section with the specification's totals, at f0
    ideal = Network(gm=tuple(cell.gm_us * 1e-6 for cell in design.cells), c_v1=specification.c1_f,
                    c_out=specification.c2_f)
    ideal90, _, ideal3db, _ = measure(ideal, f0)
    one, two = otas(design, bias, tables, *NOMINAL, bias.sizes.nominal_code)
    wanted = predistort(one, two, f0, f0 * ideal3db / ideal90, specification.c1_f, specification.c2_f,
                        specification.load_f)
    capacitors = {name: array(passives, value, name.upper()) for name, value in zip(CAPACITORS, wanted)}
    return Prediction(f0_hz=f0, capacitors=capacitors, wanted_f=dict(zip(CAPACITORS, wanted)),
                      drawn_f={name: array_capacitance(passives, unit) for name, unit in capacitors.items()},
                      parasitics_f=parasitics(one, two),
                      figures=filter_figures(design, bias, capacitors, f0, specification.load_f, tables, passives,
                                             specification.test_hz, specification.test_peak_v, specification.vdd_v),
                      transconductors=biased(design, bias, tables, passives, f0, specification.vdd_v))
