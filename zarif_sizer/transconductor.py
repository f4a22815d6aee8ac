import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import devices, nodal
from .emit import OTA_CELLS, Part
from .errors import SpecificationError
from .synthesis import Sizing

NFET, PFET = devices.MODELS
CORNERS = ("tt", "ss", "ff")
TEMPERATURES_C = (-40.0, 27.0, 85.0)
NOMINAL = ("tt", 27.0)
SWEEP_V = (0.30, 1.20)
SWEEP_STEP_V = 0.005
MAX_FINGERS = 64
TAIL_TRIALS = 40
# input-pair finger counts tried beyond the least that the screen accepts
PAIR_SPREAD = 3
# pairs and mirrors tried, least area first, before the sizing gives up
CANDIDATE_TRIALS = 40
NOISE_POINTS = 121
# Wiring on the mirror node per mirror finger, from the extracted cells of the sizes made on the former table grid:
# 28.7 fF over the 3 mirror fingers of ota_gm1 and 48.0 fF over the 6 of ota_gm2. The rows grow with the fingers, and
# so does the net. The present cells extract 10.4 and 7.3 fF a finger.
MIRROR_WIRING_F = 9.6e-15
# the screen reads the mirror's output conductance here, for an output near 0.8 V
SCREEN_VDS_V = 0.4
BISECTIONS = 26


@dataclass(frozen=True)
class Budget:
    """The budgets that each transconductor is sized to."""

    gm_over_id_min: float = 20.0
    mirror_vsg_max_v: float = 0.8
    mirror_vsg_corner: tuple = ("ss", -40.0)
    mirror_pole_min_f0: float = 30.0
    mirror_length_max_um: float = 2.0
    tail_length_min_um: float = 1.0
    gain_min_db: float = 31.0
    # room kept above the gain budget for the error of the interpolated tables and for extraction
    gain_allowance_db: float = 0.5
    flicker_max_uvrms: float = 30.0
    noise_band_hz: tuple = (1e3, 1e6)
    swing_v: float = 0.1
    window_spare_v: float = 0.03
    window_corners: tuple = (("ss", -40.0), ("ff", 85.0))
    window_gm_fraction: float = 0.95
    # room kept beyond the spare for the error of the interpolated tables
    window_allowance_v: float = 0.01
    # the tail ratio row allows 4 %, and 3.5 sigma keeps all 30 samples inside it in 98 % of draws
    tail_ratio_sigma_max: float = 0.04 / 3.5


@dataclass(frozen=True)
class Figures:
    """Predicted figures of one OTA at one corner and temperature, at VCM with the output held at VCM."""

    gm_us: float
    gain_db: float
    mirror_pole_mhz: float
    transit_ns: float
    excess_phase_deg: float
    pair_gm_over_id: float
    mirror_vsg_v: float
    tail_vds_v: float
    tail_current_ua: float
    noise_1khz_nv: float
    noise_1mhz_nv: float
    window_low_v: float
    window_high_v: float


@dataclass(frozen=True)
class Cell:
    name: str
    gm_us: float
    parts: dict


@dataclass(frozen=True)
class Design:
    cells: tuple
    finger_current_ua: float
    vcm_v: float
    figures: dict = field(repr=False)
    thermal_noise_uvrms: dict = field(repr=False)
    flicker_noise_uvrms: dict = field(repr=False)
    excess_factors: dict = field(repr=False)


def _device_current(model, corner, temperature, length, vgs, vds, vsb):
    """Current of one finger; points outside the table carry no current and are marked invalid."""
    current, valid = model.current_within(corner, temperature, length, vgs, vds, vsb)
    return np.where(valid, current, 0.0), valid


class Diode:
    """Gate voltage of a diode-connected finger against its current, from the table's vds = vgs diagonal."""

    def __init__(self, model, corner, temperature, length):
        gate = model.vgs[model.vgs >= model.vds[0]]
        self.log_current = np.log(model.current(corner, temperature, length, gate, gate))
        self.gate = gate

    def voltage(self, current):
        current = np.asarray(current, dtype=float)
        with np.errstate(divide="ignore"):
            target = np.log(np.maximum(current, 1e-30))
        valid = (target >= self.log_current[0]) & (target <= self.log_current[-1])
        return np.interp(target, self.log_current, self.gate), valid


@dataclass(frozen=True)
class InputNoise:
    """Input-referred noise density of an OTA (V^2/Hz): a white part and flicker parts at 1 kHz with their slopes."""

    thermal: np.ndarray
    flicker: tuple

    def density(self, frequency_hz, flicker=True):
        total = self.thermal
        if flicker:
            for level, slope in self.flicker:
                total = total + level * (1e3 / frequency_hz) ** slope
        return total


@dataclass(frozen=True)
class Operating:
    """DC solution and small-signal figures of one OTA over an array of input common modes."""

    vcm: np.ndarray
    valid: np.ndarray
    tail: np.ndarray
    mirror: np.ndarray
    currents: tuple
    gm: np.ndarray
    gain: np.ndarray
    pole_hz: np.ndarray
    transit_s: np.ndarray
    noise: InputNoise
    pair_gm_over_id: np.ndarray


def operate(tables, parts, finger_current, corner, temperature, vcm, vdd, reference_vds=None, offsets=None):
    """Solve one OTA at each input common mode in `vcm`, with its output held there and its tail
    mirrored from one tail finger that carries `finger_current`: a diode, or with `reference_vds` a
    reference held at that drain voltage. `offsets` gives a threshold shift in volts to M3, M4 or M5, for the
    sensitivity to mismatch."""
    shift = {"M3": 0.0, "M4": 0.0, "M5": 0.0, **(offsets or {})}
    nfet, pfet = tables[NFET], tables[PFET]
    pair, mirror, tail = parts["pair"], parts["mirror"], parts["tail"]
    vcm = np.atleast_1d(np.asarray(vcm, dtype=float))
    if reference_vds is None:
        bias, bias_valid = Diode(nfet, corner, temperature, tail.l_um).voltage(finger_current)
    else:
        try:
            bias, bias_valid = nfet.gate_voltage(corner, temperature, tail.l_um, finger_current, reference_vds), True
        except devices.TableError:
            bias_valid = False
    if not np.all(bias_valid):
        raise SpecificationError("finger current", f"{np.max(finger_current) * 1e6:.3g} uA is outside the {NFET} "
                                 f"table at {corner}, {temperature:g} C")
    diode = Diode(pfet, corner, temperature, mirror.l_um)

    def branches(source):
        tail_current, tail_valid = _device_current(nfet, corner, temperature, tail.l_um, bias - shift["M5"], source,
                                                   0.0)
        tail_current = tail.fingers * tail_current
        output_side, output_valid = _device_current(nfet, corner, temperature, pair.l_um, vcm - source, vcm - source,
                                                    source)
        output_side = pair.fingers * output_side
        needed = tail_current - output_side
        gate, diode_valid = diode.voltage(needed / mirror.fingers)
        node = vdd - gate - shift["M3"]
        carried, carried_valid = _device_current(nfet, corner, temperature, pair.l_um, vcm - source, node - source,
                                                 source)
        carried = pair.fingers * carried
        valid = tail_valid & output_valid & diode_valid & carried_valid & (needed > 0)
        return needed, carried, node, output_side, tail_current, valid

    # the residual falls with the tail node: a higher node starves the pair and feeds the tail
    floor = np.full(vcm.shape, nfet.vds[0])
    ceiling = np.minimum(vcm - nfet.vgs[0], nfet.vsb[-1])
    low, high = floor, ceiling
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        needed, carried, *_ = branches(middle)
        rising = (needed <= 0) | (needed < carried)
        low = np.where(rising, middle, low)
        high = np.where(rising, high, middle)
    source = 0.5 * (low + high)
    needed, carried, node, output_side, tail_current, valid = branches(source)
    valid &= np.abs(needed - carried) <= 1e-3 * np.maximum(needed, 1e-15)
    valid &= (source > floor + 1e-6) & (source < ceiling - 1e-6)

    # small signal at the solution
    def point(model, length, vgs, vds, vsb):
        clip = lambda value, grid: np.clip(value, grid[0], grid[-1])
        return model.point(corner, temperature, length, clip(vgs, model.vgs), clip(vds, model.vds),
                           clip(vsb, model.vsb))

    first = point(nfet, pair.l_um, vcm - source, node - source, source)
    second = point(nfet, pair.l_um, vcm - source, vcm - source, source)
    tail_point = point(nfet, tail.l_um, np.full(vcm.shape, bias - shift["M5"]), source, 0.0)
    diode_point = point(pfet, mirror.l_um, vdd - node - shift["M3"], vdd - node, 0.0)
    output_point = point(pfet, mirror.l_um, vdd - node - shift["M4"], vdd - vcm, 0.0)
    ga, gdsa = pair.fingers * first.gm, pair.fingers * first.gds
    gb, gdsb = pair.fingers * second.gm, pair.fingers * second.gds
    gdst = tail.fingers * tail_point.gds
    g3, gds3 = mirror.fingers * diode_point.gm, mirror.fingers * diode_point.gds
    g4, gds4 = mirror.fingers * output_point.gm, mirror.fingers * output_point.gds

    # unknowns: tail node, mirror node, output; 1 V on the non-inverting input
    size = vcm.shape[0]
    matrix = np.zeros((size, 3, 3))
    vector = np.zeros((size, 3))
    matrix[:, 0, 0] = -(ga + gdsa + gb + gdsb + gdst)
    matrix[:, 0, 1] = gdsa
    matrix[:, 0, 2] = gdsb
    vector[:, 0] = -ga
    matrix[:, 1, 0] = ga + gdsa
    matrix[:, 1, 1] = -(g3 + gds3 + gdsa)
    vector[:, 1] = ga
    matrix[:, 2, 0] = gb + gdsb
    matrix[:, 2, 1] = -g4
    matrix[:, 2, 2] = -(gds4 + gdsb)
    open_loop = np.linalg.solve(matrix, vector[..., None])[..., 0]
    shorted = np.linalg.solve(matrix[:, :2, :2], vector[:, :2, None])[..., 0]
    vs, vm = shorted[:, 0], shorted[:, 1]
    gm = np.abs(-g4 * vm - (gb * (-vs) + gdsb * (-vs)))
    gain = np.abs(open_loop[:, 2])

    pair_noise = nfet.saturation(corner, temperature, pair.l_um,
                                 _inside(nfet, corner, temperature, pair.l_um, needed / pair.fingers))
    mirror_noise = pfet.saturation(corner, temperature, mirror.l_um,
                                   _inside(pfet, corner, temperature, mirror.l_um, needed / mirror.fingers))
    capacitance = (mirror.fingers * (2 * mirror_noise.cgg + mirror_noise.cdrain + MIRROR_WIRING_F)
                   + pair.fingers * pair_noise.cdrain)
    pole_hz = (g3 + gds3 + gdsa) / (2 * math.pi * capacitance)
    # in weak inversion the pair's drain charge follows its gate late, which delays the output current by cdg / gm
    transit_s = pair_noise.cdg / first.gm

    # M1 and M3 reach the output through the mirror, M2 and M4 directly; the tail is common mode
    mirrored = (g4 / (g3 + gds3 + gdsa)) ** 2
    weight = (1 + mirrored) / gm ** 2
    noise = InputNoise(thermal=weight * (pair.fingers * pair_noise.thermal + mirror.fingers * mirror_noise.thermal),
                       flicker=((weight * pair.fingers * pair_noise.flicker_1khz, pair_noise.flicker_slope),
                                (weight * mirror.fingers * mirror_noise.flicker_1khz, mirror_noise.flicker_slope)))
    return Operating(vcm=vcm, valid=valid, tail=source, mirror=node, currents=(needed, output_side, tail_current),
                     gm=np.where(valid, gm, 0.0), gain=gain, pole_hz=pole_hz, transit_s=transit_s, noise=noise,
                     pair_gm_over_id=first.gm / np.maximum(needed / pair.fingers, 1e-30))


def _inside(model, corner, temperature, length, current):
    """Currents clipped into the saturation table, so that an invalid sweep point cannot stop the solve."""
    return np.clip(current, *model.saturation_range(corner, temperature, length))


def window(vcm, gm, valid, centre, fraction):
    """Input common-mode range around `centre` over which gm stays at or above `fraction` of gm at the centre.

    A point the tables cannot solve counts as a point where gm has fallen. Where gm holds to the end
    of the sweep, that end bounds the window. Returns (low, high).
    """
    vcm, gm = np.asarray(vcm, dtype=float), np.where(valid, np.asarray(gm, dtype=float), 0.0)
    if not vcm[0] < centre < vcm[-1]:
        raise SpecificationError("VCM", f"{centre:.3f} V lies outside the sweep {vcm[0]:.2f} to {vcm[-1]:.2f} V")
    reference = np.interp(centre, vcm, gm)
    if not reference > 0:
        raise SpecificationError("window", f"the OTA has no gm at VCM = {centre:.3f} V")
    level = fraction * reference
    split = int(np.searchsorted(vcm, centre))
    fallen = np.flatnonzero(gm < level)
    below, above = fallen[fallen < split], fallen[fallen >= split]
    low = _crossing(vcm, gm, below[-1], level) if len(below) else vcm[0]
    high = _crossing(vcm, gm, above[0] - 1, level) if len(above) else vcm[-1]
    return float(low), float(high)


def _crossing(vcm, gm, index, level):
    left, right = gm[index], gm[index + 1]
    if right == left:
        return vcm[index]
    return vcm[index] + (level - left) / (right - left) * (vcm[index + 1] - vcm[index])


def check_window(corner, low, high, vcm, budget):
    """Raise unless VCM plus and minus the swing and its spare lies inside the window (low, high)."""
    need = budget.swing_v + budget.window_spare_v
    if low > vcm - need or high < vcm + need:
        raise SpecificationError(
            "common-mode window",
            f"at {corner} the window is {low:.3f} to {high:.3f} V, narrower than VCM {vcm:.3f} V "
            f"plus and minus {need * 1e3:.0f} mV ({budget.swing_v * 1e3:.0f} mV swing and "
            f"{budget.window_spare_v * 1e3:.0f} mV to spare)")


def choose_vcm(windows, budget, step=0.005):
    """The VCM that leaves the most room inside every window, given as {corner: (sweep, gm, valid)}.

    Returns (vcm, margin, corner at which the margin is least); the margin is negative where no VCM fits.
    """
    need = budget.swing_v + budget.window_spare_v
    sweeps = [sweep for sweep, _, _ in windows.values()]
    start, stop = max(sweep[0] for sweep in sweeps) + need, min(sweep[-1] for sweep in sweeps) - need
    best = None
    for vcm in np.arange(math.ceil(start / step - 1e-9) * step, stop + 1e-9, step):
        vcm = round(float(vcm), 6)
        margins = {}
        for label, (sweep, gm, valid) in windows.items():
            try:
                low, high = window(sweep, gm, valid, vcm, budget.window_gm_fraction)
                margins[label] = min(vcm - need - low, high - vcm - need)
            except SpecificationError:
                margins[label] = -math.inf
        label = least(margins)
        if best is None or margins[label] > best[1]:
            best = (vcm, margins[label], label)
    if best is None:
        raise SpecificationError("VCM", f"no common mode fits {need * 1e3:.0f} mV inside the sweep")
    return best


def _sweep():
    count = round((SWEEP_V[1] - SWEEP_V[0]) / SWEEP_STEP_V) + 1
    return np.round(SWEEP_V[0] + SWEEP_STEP_V * np.arange(count), 6)


def finger_current(tables, parts, gm_target, vcm, vdd):
    """The bias finger current that gives `gm_target` at VCM at tt and 27 C."""
    current = gm_target / 20.0 / parts["tail"].fingers * 2
    for _ in range(12):
        result = operate(tables, parts, current, *NOMINAL, [vcm], vdd)
        if not result.valid[0]:
            raise SpecificationError("finger current", f"the OTA does not solve at VCM {vcm:.3f} V with "
                                     f"{current * 1e6:.3g} uA per tail finger at tt, 27 C")
        error = gm_target / result.gm[0]
        if abs(error - 1) < 1e-6:
            return current
        # gm goes nearly as the current in weak inversion, and a little slower above it
        current *= error ** 1.15
    raise SpecificationError("finger current", f"gm does not settle at {gm_target * 1e6:.4g} uS at tt, 27 C")


def scale(parts, ratio, cell):
    """OTA parts with every finger count multiplied by ratio, which must give whole fingers."""
    scaled = {}
    for name, part in parts.items():
        fingers = part.fingers * ratio
        if abs(fingers - round(fingers)) > 0.01:
            raise SpecificationError(f"{cell}.{name}", f"gm ratio {ratio:.4g} times {part.fingers} fingers is not a "
                                     "whole number, and every OTA is OTA1 at the same current density")
        scaled[name] = replace(part, fingers=int(round(fingers)))
    return scaled


def greatest(table):
    """The key of the greatest value in a mapping, such as the worst corner of a noise figure."""
    if not table:
        raise SpecificationError("corners", "no figure to pick from")
    return max(table, key=lambda key: table[key])


def least(table):
    """The key of the least value in a mapping, such as the corner with the least margin."""
    if not table:
        raise SpecificationError("corners", "no figure to pick from")
    return min(table, key=lambda key: table[key])


def _curve(model, corner, temperature, length, vds, vsb):
    gate = model.vgs
    point = model.point(corner, temperature, length, gate, vds, vsb)
    return np.log(point.id), point


def _pair_fingers(tables, gm_target, length, budget):
    """Input-pair finger counts from the least whose gm/Id stays at the budget at every corner on the
    saturation curves, with the per-finger current that gives the target gm at tt, 27 C."""
    nfet = tables[NFET]
    vds, vsb = nfet.saturation_vds, nfet.vsb[1] if len(nfet.vsb) > 1 else 0.0
    curves = {(corner, temperature): _curve(nfet, corner, temperature, length, vds, vsb)
              for corner in CORNERS for temperature in TEMPERATURES_C}
    log_nominal, nominal = curves[NOMINAL]
    found = []
    # the pair is laid out ABBA, each half holding half the fingers of its device
    for fingers in range(2, MAX_FINGERS + 1, 2):
        log_gm = np.log(fingers * nominal.gm)
        if not log_gm[0] < math.log(gm_target) < log_gm[-1]:
            continue
        log_current = np.interp(math.log(gm_target), log_gm, log_nominal)
        ratios = {where: float(np.interp(log_current, log_id, point.gm / point.id))
                  for where, (log_id, point) in curves.items()}
        worst = ratios[least(ratios)]
        if found or worst >= budget.gm_over_id_min:
            found.append((fingers, math.exp(log_current)))
        if len(found) > PAIR_SPREAD:
            break
    return found


def _screen(tables, gm_target, f0_hz, budget, vdd):
    """Pairs and mirrors that pass the gm/Id, Vsg, pole and gain budgets on the saturation curves, least area first."""
    nfet, pfet = tables[NFET], tables[PFET]
    corners = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES_C]
    diodes = {(corner, temperature, length): Diode(pfet, corner, temperature, length)
              for corner, temperature in corners for length in pfet.lengths_um}
    found = []
    for pair_length, pair_fingers, pair_current in [(length, fingers, current) for length in nfet.lengths_um
                                                    for fingers, current in _pair_fingers(tables, gm_target, length,
                                                                                          budget)]:
        side = pair_fingers * pair_current
        pairs = {}
        for corner, temperature in corners:
            # with the output at VCM the output-side device has its drain on its gate
            gate = nfet.gate_voltage(corner, temperature, pair_length, pair_current)
            point = nfet.point(corner, temperature, pair_length, gate, gate)
            pairs[corner, temperature] = (point, nfet.saturation(corner, temperature, pair_length, pair_current))
        fingers = np.arange(1, MAX_FINGERS + 1)
        current = side / fingers
        for mirror_length in pfet.lengths_um:
            if mirror_length > budget.mirror_length_max_um + 1e-9:
                continue
            vsg, passes = diodes[budget.mirror_vsg_corner + (mirror_length,)].voltage(current)
            passes &= vsg <= budget.mirror_vsg_max_v
            pole = np.full(fingers.shape, np.inf)
            gain = np.full(fingers.shape, np.inf)
            for corner, temperature in corners:
                gate, inside = diodes[corner, temperature, mirror_length].voltage(current)
                passes &= inside
                gate = np.clip(gate, pfet.vds[0], pfet.vds[-1])
                mirror = pfet.point(corner, temperature, mirror_length, gate, gate)
                load = pfet.point(corner, temperature, mirror_length, gate, SCREEN_VDS_V)
                mirror_sat = pfet.saturation(corner, temperature, mirror_length,
                                             _inside(pfet, corner, temperature, mirror_length, current))
                pair, pair_sat = pairs[corner, temperature]
                capacitance = (fingers * (2 * mirror_sat.cgg + mirror_sat.cdrain + MIRROR_WIRING_F)
                               + pair_fingers * pair_sat.cdrain)
                pole = np.minimum(pole, fingers * mirror.gm / (2 * math.pi * capacitance))
                gain = np.minimum(gain, pair_fingers * pair.gm / (pair_fingers * pair.gds + fingers * load.gds))
            passes &= pole >= budget.mirror_pole_min_f0 * f0_hz
            passes &= 20 * np.log10(gain) >= budget.gain_min_db + budget.gain_allowance_db
            for mirror_fingers in fingers[passes]:
                parts = {"pair": Part(NFET, nfet.finger_width_um, pair_length, pair_fingers),
                         "mirror": Part(PFET, pfet.finger_width_um, mirror_length, int(mirror_fingers))}
                area = sum(part.w_um * part.l_um * part.fingers for part in parts.values())
                found.append((area, pair_length, mirror_length, int(mirror_fingers), parts))
    found.sort(key=lambda entry: (entry[0], entry[1], entry[2], entry[3], entry[4]["pair"].fingers))
    return [entry[-1] for entry in found]


def _windows(tables, parts, current, vdd, budget):
    sweep = _sweep()
    result = {}
    for corner, temperature in budget.window_corners:
        operating = operate(tables, parts, current, corner, temperature, sweep, vdd)
        result[f"{corner}, {temperature:g} C"] = (sweep, operating.gm, operating.valid)
    return result


def _place(tables, parts, gm_target, vdd, budget, start=0.75):
    """Finger current and VCM of one OTA: gm at VCM is the target at tt, 27 C, and VCM leaves the most room."""
    vcm = start
    for _ in range(3):
        current = finger_current(tables, parts, gm_target, vcm, vdd)
        chosen, margin, corner = choose_vcm(_windows(tables, parts, current, vdd, budget), budget)
        if abs(chosen - vcm) < 1e-9:
            return current, vcm, margin, corner
        vcm = chosen
    return finger_current(tables, parts, gm_target, vcm, vdd), vcm, margin, corner


def tail_ratio_sigma(tables, tail, finger_current, ratio):
    """Relative sigma of the tail current ratio of OTA2 (ratio times the fingers) to OTA1 from threshold mismatch
    alone, with gm/Id of one tail finger at tt, 27 C."""
    nfet = tables[NFET]
    gate = nfet.gate_voltage(*NOMINAL, tail.l_um, finger_current, nfet.saturation_vds)
    point = nfet.point(*NOMINAL, tail.l_um, gate, nfet.saturation_vds)
    area = tail.w_um * tail.l_um * tail.fingers
    return float(point.gm / point.id) * devices.THRESHOLD_MISMATCH_V_UM[NFET] * math.sqrt(1 / area + 1 / (ratio * area))


def _tail(tables, parts, gm_target, vdd, budget):
    """The tail of least gate area whose window holds VCM with its spare, tried in order of area, or the widest
    where no smaller one holds.

    Returns (parts, finger current, VCM, margin) or, where no tail fits, the best shortfall as (None, margin, corner).
    """
    nfet = tables[NFET]
    lengths = [length for length in nfet.lengths_um if length >= budget.tail_length_min_um - 1e-9]
    shortfall = None
    trials = sorted(((length * fingers, length, fingers) for length in lengths for fingers in range(1, MAX_FINGERS + 1)))
    # The widest tail at the shortest length goes first, for the lowest saturation voltage, and where its window
    # fails the pair and mirror are given up without trying the other tails.
    order = [(0.0, lengths[0], MAX_FINGERS)] + trials[:TAIL_TRIALS]
    widest = None
    for number, (_, length, fingers) in enumerate(order):
        trial = dict(parts, tail=Part(NFET, nfet.finger_width_um, length, fingers))
        try:
            current, vcm, margin, corner = _place(tables, trial, gm_target, vdd, budget)
        except SpecificationError as error:
            shortfall = shortfall or (None, -math.inf, str(error))
            if number == 0:
                return shortfall
            continue
        if margin < budget.window_allowance_v:
            if shortfall is None or margin > shortfall[1]:
                shortfall = (None, margin, corner)
            if number == 0:
                return shortfall
            continue
        if number == 0:
            widest = (trial, current, vcm, margin)
            continue
        return trial, current, vcm, margin
    # no smaller tail holds the window, so the widest serves
    return widest


def _matched_tail(tables, placed, gm_target, vdd, budget, ratio):
    """The tail with the fewest fingers that matches its OTA2 copy within the tail ratio budget and keeps the window,
    with the pair and mirror of `placed` kept; returns (parts, finger current, VCM, margin)."""
    nfet = tables[NFET]
    parts, current = placed[0], placed[1]
    tail_current = current * parts["tail"].fingers
    lengths = [length for length in nfet.lengths_um if length >= budget.tail_length_min_um - 1e-9]
    # the tail current hardly moves with the tail, so the sigma at the present current screens the trials
    trials = []
    for length in lengths:
        for fingers in range(1, MAX_FINGERS + 1):
            tail = Part(NFET, nfet.finger_width_um, length, fingers)
            try:
                sigma = tail_ratio_sigma(tables, tail, tail_current / fingers, ratio)
            except devices.TableError:
                continue
            if sigma <= budget.tail_ratio_sigma_max:
                # fewest fingers first, which takes the longest tail: the shortest rows and the least drain
                # sensitivity
                trials.append((fingers, length * fingers, length))
                break
    best = None
    for fingers, _, length in sorted(trials):
        trial = dict(parts, tail=Part(NFET, nfet.finger_width_um, length, fingers))
        try:
            current, vcm, margin, corner = _place(tables, trial, gm_target, vdd, budget)
        except SpecificationError:
            continue
        sigma = tail_ratio_sigma(tables, trial["tail"], current, ratio)
        if margin >= budget.window_allowance_v and sigma <= budget.tail_ratio_sigma_max:
            return trial, current, vcm, margin
        best = min(best or (sigma, length, fingers), (sigma, length, fingers))
    where = "" if best is None else f"; the best, {best[2]} fingers at L = {best[1]:g} um, gives {best[0]:.2%}"
    raise SpecificationError("tail ratio", f"no tail of up to {MAX_FINGERS} fingers keeps the window and matches "
                             f"its OTA2 copy within {budget.tail_ratio_sigma_max:.2%} sigma{where}")


def design(gm_targets, f0_hz, sizing: Sizing, vdd, tables=None, budget=Budget()):
    """Size the OTAs for the transconductances `gm_targets` (A/V, OTA k at index k - 1) from the device tables.

    OTA1 is sized, and every other OTA repeats it at the same current density with its fingers
    multiplied by its gm ratio. Raises SpecificationError, naming the figure and the corner, where
    no size meets every budget.
    """
    tables = tables or devices.load()
    if len(gm_targets) != len(OTA_CELLS):
        raise SpecificationError("gm", f"{len(gm_targets)} transconductances for the {len(OTA_CELLS)} cells "
                                 f"{', '.join(OTA_CELLS)}")
    first = gm_targets[0]
    candidates = _screen(tables, first, f0_hz, budget, vdd)
    if not candidates:
        raise SpecificationError("transconductor", "no input pair and mirror in the tables meets the gm/Id, "
                                 f"Vsg, pole and gain budgets for gm = {first * 1e6:.4g} uS")
    # the best window shortfall, and the budget that the least design holding the window misses
    shortfall, missed = None, None
    for parts in candidates[:CANDIDATE_TRIALS]:
        placed = _tail(tables, parts, first, vdd, budget)
        if placed[0] is None:
            if shortfall is None or placed[1] > shortfall[0]:
                shortfall = placed[1:]
            continue
        try:
            parts, current, vcm, _ = _matched_tail(tables, placed, first, vdd, budget, gm_targets[1] / first)
        except SpecificationError as error:
            missed = missed or str(error)
            continue
        cells = tuple(Cell(name, gm * 1e6, scale(parts, gm / first, name)) for name, gm in zip(OTA_CELLS, gm_targets))
        try:
            result = predict(tables, cells, current, vcm, vdd, f0_hz, sizing, budget)
        except SpecificationError as error:
            missed = missed or str(error)
            continue
        problems = verify(result, f0_hz, budget)
        if not problems:
            return result
        missed = missed or problems[0]
    if missed is not None:
        raise SpecificationError("transconductor", f"the least design that holds the window misses a budget: {missed}")
    margin, where = shortfall
    need = (budget.swing_v + budget.window_spare_v) * 1e3
    if not math.isfinite(margin):
        raise SpecificationError("common-mode window", f"no size solves: {where}")
    raise SpecificationError("common-mode window", f"no size holds VCM plus and minus {need:.0f} mV with "
                             f"{budget.window_allowance_v * 1e3:.0f} mV of allowance; the best falls "
                             f"{(budget.window_allowance_v - margin) * 1e3:.1f} mV short at {where}")


def predict(tables, cells, current, vcm, vdd, f0_hz, sizing, budget):
    """Predicted figures of every cell at every corner and temperature of the tables, and the filter's noise."""
    figures = {}
    sweep = _sweep()
    densities = {}
    band = np.geomspace(*budget.noise_band_hz, NOISE_POINTS)
    for cell in cells:
        for corner in CORNERS:
            for temperature in TEMPERATURES_C:
                point = operate(tables, cell.parts, current, corner, temperature, [vcm], vdd)
                if not point.valid[0]:
                    raise SpecificationError(cell.name, f"does not solve at VCM {vcm:.3f} V at {corner}, "
                                             f"{temperature:g} C")
                swept = operate(tables, cell.parts, current, corner, temperature, sweep, vdd)
                try:
                    low, high = window(sweep, swept.gm, swept.valid, vcm, budget.window_gm_fraction)
                except SpecificationError as error:
                    raise SpecificationError(cell.name, f"at {corner}, {temperature:g} C: {error}") from None
                noise = point.noise
                figures[cell.name, corner, temperature] = Figures(
                    gm_us=float(point.gm[0] * 1e6),
                    gain_db=float(20 * np.log10(point.gain[0])),
                    mirror_pole_mhz=float(point.pole_hz[0] / 1e6),
                    transit_ns=float(point.transit_s[0] * 1e9),
                    excess_phase_deg=excess_phase(f0_hz, float(point.pole_hz[0]), float(point.transit_s[0])),
                    pair_gm_over_id=float(point.pair_gm_over_id[0]),
                    mirror_vsg_v=float(vdd - point.mirror[0]),
                    tail_vds_v=float(point.tail[0]),
                    tail_current_ua=float(point.currents[2][0] * 1e6),
                    noise_1khz_nv=float(np.sqrt(noise.density(1e3)[0]) * 1e9),
                    noise_1mhz_nv=float(np.sqrt(noise.density(1e6)[0]) * 1e9),
                    window_low_v=low, window_high_v=high)
                # the constant-gm bias holds gm at its target, so the white noise is referred to the target gm
                nominal = point.gm[0] / (cell.gm_us * 1e-6)
                densities[cell.name, corner, temperature] = (
                    np.array([noise.density(frequency, flicker=False)[0] * nominal for frequency in band]),
                    np.array([noise.density(frequency)[0] - noise.density(frequency, flicker=False)[0]
                              for frequency in band]),
                    float(noise.thermal[0] * point.gm[0]))
    gains = np.array([[abs(value) ** 2 for value in nodal.noise_gains(sizing, 2j * math.pi * frequency)]
                      for frequency in band])
    thermal, flicker, excess = {}, {}, {}
    for corner in CORNERS:
        for temperature in TEMPERATURES_C:
            white = sum(_integral(band, gains[:, index] * densities[cell.name, corner, temperature][0])
                        for index, cell in enumerate(cells))
            pink = sum(_integral(band, gains[:, index] * densities[cell.name, corner, temperature][1])
                       for index, cell in enumerate(cells))
            thermal[corner, temperature] = math.sqrt(white) * 1e6
            flicker[corner, temperature] = math.sqrt(pink) * 1e6
            excess[corner, temperature] = tuple(
                densities[cell.name, corner, temperature][2] / (4 * devices.thermal_energy(temperature))
                for cell in cells)
    return Design(cells=cells, finger_current_ua=current * 1e6, vcm_v=vcm, figures=figures,
                  thermal_noise_uvrms=thermal, flicker_noise_uvrms=flicker, excess_factors=excess)


def excess_phase(frequency, pole, transit):
    """Phase of gm in degrees at a frequency: the mirror doublet (1 + s/2p)/(1 + s/p) and the delay of the pair."""
    return math.degrees(math.atan(frequency / (2 * pole)) - math.atan(frequency / pole)
                        - 2 * math.pi * frequency * transit)


def _integral(frequency, density):
    # trapezoids in log frequency, where a 1/f density is smooth
    log = np.log(frequency)
    values = density * frequency
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(log)))


def verify(design, f0_hz, budget):
    """Every budget that the predicted figures miss, as messages naming the cell, corner and figure."""
    problems = []
    for (cell, corner, temperature), figures in design.figures.items():
        where = f"{cell} at {corner}, {temperature:g} C"
        if figures.pair_gm_over_id < budget.gm_over_id_min:
            problems.append(f"{where}: pair gm/Id {figures.pair_gm_over_id:.2f} is below {budget.gm_over_id_min:g}")
        if (corner, temperature) == budget.mirror_vsg_corner and figures.mirror_vsg_v > budget.mirror_vsg_max_v:
            problems.append(f"{where}: mirror Vsg {figures.mirror_vsg_v:.3f} V is above {budget.mirror_vsg_max_v:g} V")
        if figures.mirror_pole_mhz * 1e6 < budget.mirror_pole_min_f0 * f0_hz:
            problems.append(f"{where}: mirror pole {figures.mirror_pole_mhz:.1f} MHz is below "
                            f"{budget.mirror_pole_min_f0:g} f0")
        if figures.gain_db < budget.gain_min_db + budget.gain_allowance_db:
            problems.append(f"{where}: DC gain {figures.gain_db:.2f} dB is below {budget.gain_min_db:g} dB "
                            f"and its {budget.gain_allowance_db:g} dB allowance")
        if (corner, temperature) in budget.window_corners:
            try:
                check_window(f"{corner}, {temperature:g} C", figures.window_low_v, figures.window_high_v,
                             design.vcm_v, budget)
            except SpecificationError as error:
                problems.append(f"{cell}: {error}")
    for (corner, temperature), value in design.flicker_noise_uvrms.items():
        if value > budget.flicker_max_uvrms:
            problems.append(f"filter at {corner}, {temperature:g} C: flicker noise {value:.1f} uVrms is above "
                            f"{budget.flicker_max_uvrms:g} uVrms")
    return problems
