import math
from dataclasses import dataclass, field, fields, replace

import numpy as np

from . import devices, transconductor
from .emit import (BIAS_CELL, BIAS_PART_MODELS, CORE_RESISTOR, DIVIDER_RESISTOR, OTA_CELLS, RESISTOR_WIDTHS_UM,
                   TRIM_BITS, Bias, Part, Resistor)
from .errors import SpecificationError

NFET, PFET = devices.MODELS
# process corner and passive corner of each sign-off corner
CORNERS = {"tt": ("tt", "nominal"), "ss": ("ss", "nominal"), "ff": ("ff", "nominal"),
           "ss_rclow": ("ss", "low"), "ff_rchigh": ("ff", "high")}
TEMPERATURES_C = transconductor.TEMPERATURES_C
NOMINAL = ("tt", 27.0)
CODES = 2 ** TRIM_BITS
RATIOS = (2, 4, 8)
CORE_FINGERS = 2
MIRROR_FINGERS = CORE_FINGERS
LEVEL_FINGERS = 1
LEVEL_LENGTH_UM = 4.0
SWITCH_LENGTH_UM = 0.35
# the longest resistor bar that the layout draws
PIECE_MAX_UM = 34.0
DIVIDER_UNIT_UM = 40.0
DIVIDER_UNITS = range(6, 19)
ISOLATION_UM = 10.0
GRID = 24
ROUNDS = 5
# widenings of the trim range to meet the code ratios' budget
RANGE_ROUNDS = 8


@dataclass(frozen=True)
class Budget:
    """The budgets that the bias core is sized to."""

    # the trim reaches the gm that each corner needs with the mismatch of f0 at this many sigma either way, and
    # keeps this many codes to spare at each end
    spread_sigmas: float = 3.0
    spare_codes: int = 2
    step_max: float = 0.03
    # drain voltage of the core devices at every corner and temperature: four thermal voltages at -40 C keep them
    # saturated
    core_vds_min_v: float = 0.08
    # drain-source room of the cascodes and of the pfet diode's cascode at every corner
    cascode_vds_min_v: float = 0.1
    # closed-switch resistance against the least segment at every corner and temperature
    switch_fraction_max: float = 0.2
    # gm at code 0 and at code 63 against gm at the nominal code, at every corner and temperature: the trim rows of
    # the specification ask for 0.65 and 1.52, and the extracted ratios have come out up to 1.5 % short of the
    # predicted ones, so the range is sized with that much room again
    least_code_ratio_max: float = 0.63
    greatest_code_ratio_min: float = 1.56


# Start-up latch and its hold capacitors, sized by simulation of the power-up and not from the tables. The hold
# transistor is the narrowest nfet, so that the sense copy overturns it as soon as the core conducts.
STARTUP = {
    "startup_sense": Part(PFET, 2.0, 2.0, 8),
    "startup_pull": Part(NFET, 4.0, 4.0, 1),
    "startup_hold": Part(NFET, 0.42, 4.0, 1),
    "inverter_p": Part(PFET, 2.0, 4.0, 1),
    "inverter_n": Part(NFET, 4.0, 1.0, 1),
    "hold_cap_n": Part(NFET, 4.0, 4.0, 8),
    "hold_cap_p": Part(PFET, 2.0, 4.0, 8),
}


@dataclass(frozen=True)
class Core:
    """DC solution of the core at one corner, temperature and resistance."""

    current: float
    gm: float
    resistance: float
    gate_v: float
    drain_v: float
    diode_v: float
    level_v: float
    mirror_current: float

    @property
    def gm_r(self):
        return self.gm * self.resistance


@dataclass(frozen=True)
class Figures:
    """Predicted figures of the bias and both OTAs at one corner and temperature, at the nominal code."""

    core_current_ua: float
    gm_r: float
    resistance_kohm: float
    gm1_us: float
    gm2_us: float
    reference_current_ua: float
    supply_current_ua: float
    core_vds_v: float
    reference_vds_v: float
    tail_vds_v: float
    least_code_ratio: float
    greatest_code_ratio: float
    largest_step: float
    least_step: float


@dataclass(frozen=True)
class Design:
    sizes: Bias
    ratio: int
    exponent: float
    figures: dict = field(repr=False)
    drift: dict = field(repr=False)
    # each mismatched device's share of the spread of f0 at tt, 27 C, and the codes that the trim needs at each
    # corner at 27 C for a part at the spread's ends, by corner
    shares: tuple = field(default=(), repr=False)
    coverage: dict = field(default_factory=dict, repr=False)

    @property
    def sigma(self):
        return total_sigma(self.shares)


def weak_inversion_gm_r(ratio):
    """gm R of the core device in weak inversion, ln K."""
    return math.log(ratio)


def strong_inversion_gm_r(ratio):
    """gm R of the core device in strong inversion, 2 (1 - 1/sqrt(K))."""
    return 2 * (1 - 1 / math.sqrt(ratio))


def piece_resistance(passives, length_um, passive_corner, temperature):
    """Resistance of one res_high_po piece of the tables' width: heads and body, linear in the length."""
    lengths = passives.resistor_lengths_um
    if len(lengths) < 2:
        raise devices.TableError("passive table", "needs two resistor lengths to part the heads from the body")
    index = _temperature_index(passives, temperature)
    short, long_ = lengths[0], lengths[-1]
    low = passives.resistor_ohm[passive_corner][short][index]
    high = passives.resistor_ohm[passive_corner][long_][index]
    per_um = (high - low) / (long_ - short)
    return low + per_um * (length_um - short)


def piece_length(passives, resistance):
    """Length of a res_high_po piece of `resistance` at the nominal passive corner and 27 C."""
    heads = piece_resistance(passives, 0.0, "nominal", NOMINAL[1])
    per_um = piece_resistance(passives, 1.0, "nominal", NOMINAL[1]) - heads
    return (resistance - heads) / per_um


def _temperature_index(passives, temperature):
    for index, value in enumerate(passives.temperatures_c):
        if abs(value - temperature) < 1e-9:
            return index
    raise devices.TableError("temperature", f"{temperature:g} C is not in the passive table")


def switch_resistance(tables, switch, corner, temperature, vdd, source_v=0.0):
    """On-resistance of a closed trim switch with its gate at vdd and its source at source_v."""
    nfet = tables[NFET]
    vds = nfet.vds[0]
    current = nfet.current(corner, temperature, switch.l_um, vdd - source_v, vds, source_v)
    return float(vds / (switch.fingers * current))


def string_resistance(tables, passives, sizes, code, corner, temperature, vdd):
    """Resistance of the core string at a trim code: every piece, with the closed switches in place of their
    segments. A switch whose bit is 1 shorts its segment, so the resistance falls as the code rises."""
    process, passive = CORNERS[corner]
    total = sum(piece_resistance(passives, piece.l_um, passive, temperature) for piece in sizes.fixed)
    switch = sizes.parts["switch"]
    for bit in range(TRIM_BITS):
        if (code >> bit) & 1:
            total += switch_resistance(tables, switch, process, temperature, vdd)
        else:
            total += sum(piece_resistance(passives, piece.l_um, passive, temperature) for piece in sizes.bits[bit])
    return total


def gate_voltage(model, corner, temperature, length, current, vds=None, vsb=0.0, clip=False):
    """Gate voltage of one finger carrying `current` (arrays broadcast), read off the table's gate grid in the
    logarithm of the current; with vds None the finger is a diode. Outside the table it raises TableError, or with
    `clip` gives the gate voltage at the table's edge."""
    current, vsb = np.asarray(current, dtype=float), np.asarray(vsb, dtype=float)
    shape = np.broadcast(current, vsb).shape
    grid = model.vgs[1:]
    if vsb.ndim:
        vsb = np.minimum(np.maximum(vsb, model.vsb[0]), model.vsb[-1])[..., None]
    else:
        vsb = min(max(vsb.item(), model.vsb[0]), model.vsb[-1])
    if vds is not None:
        vds = np.minimum(np.maximum(vds, model.vds[0]), model.vds[-1])[..., None]
    log_current = np.log(model.sweep(corner, temperature, length, vds, vsb)[..., 1:])
    target = np.log(current)[..., None]
    first, last = log_current[..., :1], log_current[..., -1:]
    if clip:
        target = np.minimum(np.maximum(target, first), last)
    if ((target < first) | (target > last)).any():
        raise devices.TableError("current", f"a current per finger is outside the {model.name} table at {corner}, "
                                 f"{temperature:g} C, L = {length:g} um")
    if log_current.shape[:-1] != shape:
        log_current = np.broadcast_to(log_current, shape + grid.shape)
    if target.shape[:-1] != shape:
        target = np.broadcast_to(target, shape + (1,))
    rows = log_current.reshape(-1, len(grid))
    above = np.maximum((rows >= target.reshape(-1, 1)).argmax(axis=-1), 1)
    every = np.arange(len(above))
    low, high = rows[every, above - 1], rows[every, above]
    fraction = (target.reshape(-1) - low) / np.maximum(high - low, 1e-30)
    return (grid[above - 1] + fraction * (grid[above] - grid[above - 1])).reshape(shape)


def solve_core(tables, parts, resistance, corner, temperature, vdd, offsets=None):
    """The running solution of the core for each resistance in `resistance`: MN2 (the wide device) with the
    resistor in its source, MN1 at the same drain voltage under its cascode, the pfet mirror, and the cascode gate
    from the level diode. `offsets` gives a threshold shift in volts to MN1, MN2, MP1 or MP2."""
    shift = {name: 0.0 for name in ("MN1", "MN2", "MP1", "MP2")} | (offsets or {})
    nfet, pfet = tables[NFET], tables[PFET]
    core, wide, level, mirror, feed = (parts[name] for name in ("core", "wide", "level", "mirror", "level_feed"))
    resistance = np.atleast_1d(np.asarray(resistance, dtype=float))

    def inside(model, vgs):
        return np.clip(vgs, model.vgs[0], model.vgs[-1])

    def branch(current, clip=False):
        # pfet diode on the wide side carries `current`; its copies feed MN1 and the level diode
        vsg = gate_voltage(pfet, corner, temperature, mirror.l_um, current / mirror.fingers, clip=clip) + shift["MP2"]
        level_current = feed.fingers * pfet.current(corner, temperature, mirror.l_um, inside(pfet, vsg),
                                                    inside(pfet, vsg))
        level_v = gate_voltage(nfet, corner, temperature, level.l_um, level_current / level.fingers, clip=clip)
        drain = np.full(current.shape, 0.1)
        gate = np.full(current.shape, 0.4)
        for _ in range(4):
            narrow = mirror.fingers * pfet.current(corner, temperature, mirror.l_um, inside(pfet, vsg - shift["MP1"]),
                                                   np.clip(vdd - gate, pfet.vds[0], pfet.vds[-1]))
            gate = gate_voltage(nfet, corner, temperature, core.l_um, narrow / core.fingers, drain,
                                clip=clip) + shift["MN1"]
            cascode = gate_voltage(nfet, corner, temperature, core.l_um, narrow / core.fingers,
                                   np.maximum(gate - drain, nfet.vds[0]), np.minimum(drain, nfet.vsb[-1]), clip)
            drain = np.maximum(level_v - cascode, nfet.vds[0])
        source = current * resistance.reshape(resistance.shape + (1,) * (current.ndim - resistance.ndim))
        vgs = np.clip(gate - source - shift["MN2"], nfet.vgs[0], nfet.vgs[-1])
        carried = wide.fingers * nfet.current(corner, temperature, wide.l_um, vgs, drain,
                                              np.minimum(source, nfet.vsb[-1]))
        return carried, vsg, gate, drain, level_v, narrow

    # The loop carries more than its own current below the running point and less above it. Each round spreads a
    # grid over the bracket and keeps the cell where the excess changes sign.
    low = np.full(resistance.shape, math.log(2e-8))
    high = np.full(resistance.shape, math.log(2e-5))
    steps = np.linspace(0.0, 1.0, GRID)
    for _ in range(ROUNDS):
        grid = low[:, None] + (high - low)[:, None] * steps
        carried = branch(np.exp(grid), clip=True)[0]
        rising = carried > np.exp(grid)
        last = np.clip(GRID - 1 - np.argmax(rising[:, ::-1], axis=1), 0, GRID - 2)
        low, high = grid[np.arange(len(low)), last], grid[np.arange(len(low)), last + 1]
    current = np.exp(0.5 * (low + high))
    carried, vsg, gate, drain, level_v, narrow = branch(current)
    if np.any(np.abs(carried / current - 1) > 1e-3):
        raise SpecificationError("bias core", f"does not solve at {corner}, {temperature:g} C")
    gm = core.fingers * nfet.point(corner, temperature, core.l_um, gate - shift["MN1"], drain).gm
    return Core(current=current, gm=gm, resistance=resistance, gate_v=gate, drain_v=drain, diode_v=vdd - vsg,
                level_v=level_v, mirror_current=narrow)


def reference(tables, parts, core, corner, temperature, vdd, vce, offsets=None):
    """Current of the reference and its drain voltage for each solution in `core`: a copy of the core current into
    the tail replica, held under the pair replica whose gate sits at vce. `offsets` gives a threshold shift in volts
    to MP4, MR or MRC."""
    shift = {name: 0.0 for name in ("MP4", "MR", "MRC")} | (offsets or {})
    nfet, pfet = tables[NFET], tables[PFET]
    mirror, feed, replica, cascode = (parts[name] for name in ("mirror", "reference_feed", "reference",
                                                               "reference_cascode"))
    vsg = vdd - core.diode_v
    gate = np.full(vsg.shape, 0.45)
    drain = np.full(vsg.shape, 0.3)
    for _ in range(6):
        current = feed.fingers * pfet.current(corner, temperature, mirror.l_um, vsg - shift["MP4"],
                                              np.clip(vdd - gate, pfet.vds[0], pfet.vds[-1]))
        gate = gate_voltage(nfet, corner, temperature, replica.l_um, current / replica.fingers, drain) + shift["MR"]
        lift = gate_voltage(nfet, corner, temperature, cascode.l_um, current / cascode.fingers,
                            np.maximum(gate - drain, nfet.vds[0]), np.minimum(drain, nfet.vsb[-1])) + shift["MRC"]
        drain = vce - lift
    return current, drain


def _ota(tables, cell_parts, finger_current, reference_vds, corner, temperature, vcm, vdd, offsets=None):
    point = transconductor.operate(tables, cell_parts, finger_current, corner, temperature,
                                   np.full(np.shape(finger_current), vcm), vdd, reference_vds=reference_vds,
                                   offsets=offsets)
    if not np.all(point.valid):
        raise SpecificationError("bias", f"the OTA does not solve through the bias at {corner}, {temperature:g} C")
    return point.gm, point.tail


def _through(tables, parts, cells, resistance, process, temperature, vcm, vdd, vce, offsets=None):
    """The core, the reference current and its drain voltage, and gm and the tail voltage of each OTA, for each
    string resistance in `resistance`. `offsets` gives threshold shifts in volts by (cell, device), for the devices
    of MISMATCHED."""
    offsets = offsets or {}
    own = {device: value for (cell, device), value in offsets.items() if cell == BIAS_CELL}
    core = solve_core(tables, parts, resistance, process, temperature, vdd, own)
    current, drain = reference(tables, parts, core, process, temperature, vdd, vce, own)
    finger_current = current / parts["reference"].fingers
    results = []
    for cell, cell_parts in zip(OTA_CELLS, cells):
        # the tails copy the gate voltage of MR, so a shift of MR reaches them with the opposite sign
        shifts = {device: value for (name, device), value in offsets.items() if name == cell}
        shifts["M5"] = shifts.get("M5", 0.0) - own.get("MR", 0.0)
        results.append(_ota(tables, cell_parts, finger_current, drain, process, temperature, vcm, vdd, shifts))
    return core, current, drain, [gm for gm, _ in results], [tail for _, tail in results]


def divided_vcm(sizes, vdd):
    return vdd * sizes.divider_lower / (sizes.divider_upper + sizes.divider_lower)


def operate(tables, passives, sizes, cells, codes, corner, temperature, vcm, vdd):
    """gm of each OTA through the bias at each of `codes`, with the core, the reference current and its drain
    voltage, and the tail voltage of each OTA."""
    return _through(tables, sizes.parts, cells, _string_resistances(tables, passives, sizes, codes, corner,
                                                                    temperature, vdd),
                    CORNERS[corner][0], temperature, vcm, vdd, divided_vcm(sizes, vdd))


def _string_resistances(tables, passives, sizes, codes, corner, temperature, vdd):
    return np.array([string_resistance(tables, passives, sizes, int(code), corner, temperature, vdd)
                     for code in np.atleast_1d(codes)])


# devices whose threshold mismatch moves f0 before the trim, by cell, with the part that sizes each. The input
# pairs only share the tail current unequally, which moves their summed gm in the second order, and the cascodes,
# the level diode and its feed set drain voltages alone.
MISMATCHED = {
    BIAS_CELL: {"MN1": "core", "MN2": "wide", "MP1": "mirror", "MP2": "mirror", "MP4": "reference_feed",
                "MR": "reference", "MRC": "reference_cascode"},
    OTA_CELLS[0]: {"M3": "mirror", "M4": "mirror", "M5": "tail"},
    OTA_CELLS[1]: {"M3": "mirror", "M4": "mirror", "M5": "tail"},
}
OFFSET_STEP_V = 1e-3


@dataclass(frozen=True)
class Share:
    """One device's part of the spread of f0 before the trim."""

    cell: str
    device: str
    model: str
    area_um2: float
    threshold_sigma_v: float
    sensitivity_per_v: float

    @property
    def sigma(self):
        return abs(self.sensitivity_per_v) * self.threshold_sigma_v


def total_sigma(shares):
    """Relative sigma of f0 from independent shares."""
    return math.sqrt(sum(share.sigma ** 2 for share in shares))


def f0_shares(tables, parts, cells, resistance, vcm, vdd, vce):
    """Each mismatched device's share of the relative sigma of f0 before the trim at tt, 27 C, with the string at
    `resistance`: the sensitivity of ln sqrt(gm1 gm2) to the device's threshold, by a central difference, times the
    kit's threshold sigma for its gate area."""
    owners = {BIAS_CELL: parts, OTA_CELLS[0]: cells[0], OTA_CELLS[1]: cells[1]}

    def log_f0(offsets):
        gms = _through(tables, parts, cells, [resistance], *NOMINAL, vcm, vdd, vce, offsets)[3]
        return 0.5 * (math.log(float(gms[0][0])) + math.log(float(gms[1][0])))

    shares = []
    for cell, roles in MISMATCHED.items():
        for device, role in roles.items():
            part = owners[cell][role]
            area = part.w_um * part.l_um * part.fingers
            rising = log_f0({(cell, device): OFFSET_STEP_V})
            falling = log_f0({(cell, device): -OFFSET_STEP_V})
            shares.append(Share(cell, device, part.model, area,
                                devices.THRESHOLD_MISMATCH_V_UM[part.model] / math.sqrt(area),
                                (rising - falling) / (2 * OFFSET_STEP_V)))
    return tuple(shares)


def code_for(design, gm_error):
    """The code that brings gm back to its target, from the relative error of gm at the nominal code
    (gm measured over gm wanted, less 1). gm goes as R to the power of -exponent, and R falls as the code rises."""
    sizes = design.sizes
    wanted = sizes.resistance_ohm * (1 + gm_error) ** (1 / design.exponent)
    code = sizes.nominal_code + round((sizes.resistance_ohm - wanted) / sizes.lsb_ohm)
    if not 0 <= code < CODES:
        raise SpecificationError("gm error", f"{gm_error:+.2%} needs code {code}, outside the codes 0 to "
                                 f"{CODES - 1}")
    return code


def _pieces(passives, resistance):
    """Equal pieces of at most PIECE_MAX_UM that make up `resistance`."""
    longest = piece_resistance(passives, PIECE_MAX_UM, "nominal", NOMINAL[1])
    count = max(1, math.ceil(resistance / longest - 1e-9))
    length = round(piece_length(passives, resistance / count), 2)
    return tuple(Resistor(CORE_RESISTOR, RESISTOR_WIDTHS_UM[CORE_RESISTOR], length) for _ in range(count))


def _string(passives, least_ohm, lsb_ohm):
    fixed = []
    longest = piece_resistance(passives, PIECE_MAX_UM, "nominal", NOMINAL[1])
    remainder = least_ohm
    while remainder > longest:
        fixed.append(Resistor(CORE_RESISTOR, RESISTOR_WIDTHS_UM[CORE_RESISTOR], PIECE_MAX_UM))
        remainder -= longest
    fixed += list(_pieces(passives, remainder))
    bits = tuple(_pieces(passives, lsb_ohm * 2 ** bit) for bit in range(TRIM_BITS))
    return tuple(fixed), bits


def _divider(vcm, vdd):
    best = min(((abs(vdd * lower / units - vcm), units, lower) for units in DIVIDER_UNITS
                for lower in range(1, units)), key=lambda entry: (round(entry[0], 4), entry[1]))
    _, units, lower = best
    return units - lower, lower


def _sizes(parts, passives, resistance, lsb, nominal_code, upper, lower, ron):
    # the closed switches of the nominal code are part of the nominal resistance
    least = resistance - lsb * (CODES - 1 - nominal_code) - closed_switches(nominal_code) * ron
    fixed, bits = _string(passives, least, lsb)
    return Bias(parts=dict(parts), fixed=fixed, bits=bits,
                divider=Resistor(DIVIDER_RESISTOR, RESISTOR_WIDTHS_UM[DIVIDER_RESISTOR], DIVIDER_UNIT_UM),
                divider_upper=upper, divider_lower=lower,
                isolation=Resistor(CORE_RESISTOR, RESISTOR_WIDTHS_UM[CORE_RESISTOR], ISOLATION_UM),
                nominal_code=nominal_code, resistance_ohm=resistance, lsb_ohm=lsb)


def _ideal_gm(tables, parts, cells, resistance, corner, temperature, vcm, vdd, vce):
    return _through(tables, parts, cells[:1], resistance, corner, temperature, vcm, vdd, vce)[3][0]


def _resistance_for(tables, parts, cells, gm, corner, temperature, vcm, vdd, vce):
    """The core resistance that gives OTA1 the transconductance gm, or each gm of an array: gm goes nearly as 1/R,
    so a few steps in the logarithm settle it."""
    wanted = np.atleast_1d(gm).tolist()
    resistance = [1.15 / (value / cells[0]["pair"].fingers * parts["core"].fingers) for value in wanted]
    unsettled = list(range(len(wanted)))
    for _ in range(8):
        values = _ideal_gm(tables, parts, cells, [resistance[index] for index in unsettled], corner, temperature, vcm,
                           vdd, vce).tolist()
        remaining = []
        for index, value in zip(unsettled, values):
            # the step stays on plain numbers, since numpy's array power can differ from them in the last bit
            if not abs(value / wanted[index] - 1) < 1e-5:
                resistance[index] *= (value / wanted[index]) ** 1.08
                remaining.append(index)
        unsettled = remaining
        if not unsettled:
            return resistance[0] if np.ndim(gm) == 0 else np.array(resistance)
    raise SpecificationError("bias core", f"gm does not settle at {wanted[unsettled[0]] * 1e6:.4g} uS at {corner}, "
                             f"{temperature:g} C")


def _parts(tables, cells, ratio, mirror_length, level_fingers):
    pair, tail = cells[0]["pair"], cells[0]["tail"]
    nfet, pfet = tables[NFET], tables[PFET]
    parts = {
        "core": Part(NFET, pair.w_um, pair.l_um, CORE_FINGERS),
        "wide": Part(NFET, pair.w_um, pair.l_um, CORE_FINGERS * ratio),
        "level": Part(NFET, nfet.finger_width_um, LEVEL_LENGTH_UM, LEVEL_FINGERS),
        "mirror": Part(PFET, pfet.finger_width_um, mirror_length, MIRROR_FINGERS),
        "level_feed": Part(PFET, pfet.finger_width_um, mirror_length, level_fingers),
        # the reference carries the current of OTA1's tail, one pfet finger for each finger of the pair
        "reference_feed": Part(PFET, pfet.finger_width_um, mirror_length, 2 * pair.fingers),
        "reference": tail,
        "reference_cascode": Part(NFET, pair.w_um, pair.l_um, 2 * pair.fingers),
        "switch": Part(NFET, nfet.finger_width_um, SWITCH_LENGTH_UM, 1),
    }
    parts.update(STARTUP)
    assert set(parts) == set(BIAS_PART_MODELS)
    return parts


def passive_factor(passives, corner, temperature):
    """Resistance of a long res_high_po piece at a corner and temperature against the nominal corner at 27 C."""
    passive = CORNERS[corner][1]
    return (piece_resistance(passives, PIECE_MAX_UM, passive, temperature)
            / piece_resistance(passives, PIECE_MAX_UM, "nominal", NOMINAL[1]))


def _headroom(tables, passives, parts, resistance, vdd):
    """The least drain voltage of the core devices and the least room of their cascodes over the corners and
    temperatures, with the string's resistance moved by its passive corner and temperature."""
    def solve(group):
        moved = [resistance * passive_factor(passives, corner, temperature) for corner, temperature in group]
        core = solve_core(tables, parts, moved, CORNERS[group[0][0]][0], group[0][1], vdd)
        return [(float(core.drain_v[index]), float(core.gate_v[index] - core.drain_v[index]),
                 float(core.diode_v[index] - (core.drain_v[index] + core.current[index] * moved[index])))
                for index in range(len(group))]

    solved = _grouped(solve, _sign_off(), _process)
    worst_drain, worst_room = math.inf, math.inf
    for corner in CORNERS:
        for temperature in TEMPERATURES_C:
            drain, cascode_room, diode_room = solved[corner, temperature]
            worst_drain = min(worst_drain, drain)
            worst_room = min(worst_room, cascode_room, diode_room)
    return worst_drain, worst_room


def _sign_off():
    return [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES_C]


def _process(item):
    corner, temperature = item
    return CORNERS[corner][0], temperature


def _grouped(solve, items, key):
    """solve(group) once for each group of items with the same key, such as the sign-off corners that share a
    process corner and temperature and so read the same tables, as a dict by item. Where a group fails, the items
    are solved one at a time in order, so that the error is the one that the first failing item gives alone."""
    groups = {}
    for item in items:
        groups.setdefault(key(item), []).append(item)
    try:
        return {item: result for group in groups.values() for item, result in zip(group, solve(group))}
    except SpecificationError:
        for item in items:
            solve([item])
        raise


def design(transconductors, vdd, tables=None, passives=None, budget=Budget()):
    """Size the bias core for the transconductors' gm at the nominal code at tt, 27 C, its trim and its copies, and
    predict gm of both OTAs at every corner and temperature. Raises SpecificationError where no size meets a
    budget."""
    tables = tables or devices.load()
    passives = passives or devices.load_passives()
    cells = tuple(cell.parts for cell in transconductors.cells)
    target = transconductors.cells[0].gm_us * 1e-6
    vcm = transconductors.vcm_v
    upper, lower = _divider(vcm, vdd)
    vce = vdd * lower / (upper + lower)
    pfet = tables[PFET]
    candidates = []
    shortfall = None
    for ratio in RATIOS:
        for mirror_length in sorted(pfet.lengths_um, reverse=True):
            for level_fingers in range(1, 17):
                parts = _parts(tables, cells, ratio, mirror_length, level_fingers)
                try:
                    resistance = _resistance_for(tables, parts, cells, target, *NOMINAL, vcm, vdd, vce)
                    drain, room = _headroom(tables, passives, parts, resistance, vdd)
                except (SpecificationError, devices.TableError) as error:
                    shortfall = shortfall or str(error)
                    continue
                if room < budget.cascode_vds_min_v:
                    shortfall = (f"K = {ratio}, pfet L = {mirror_length:g} um: cascode room {room * 1e3:.0f} mV is "
                                 f"below {budget.cascode_vds_min_v * 1e3:.0f} mV")
                    break
                if drain < budget.core_vds_min_v:
                    continue
                candidates.append((ratio, mirror_length, level_fingers, parts, resistance))
                break
            if candidates and candidates[-1][0] == ratio:
                break
    if not candidates:
        raise SpecificationError("bias core", f"no ratio, mirror length and level feed keeps the core saturated: "
                                 f"{shortfall}")
    wanted = needs(passives, target)
    # the ratio with the least drift of gm over temperature, judged at the nominal code alone, where the spread
    # of f0 does not enter
    best = None
    for ratio, mirror_length, level_fingers, parts, resistance in candidates:
        result = _trimmed(tables, passives, cells, parts, ratio, resistance, vcm, vdd, vce, upper, lower, budget,
                          wanted, (), ladder=False)
        spread = max(abs(value - 1) for value in result.drift.values())
        if best is None or spread < best[0]:
            best = (spread, ratio, parts, resistance)
    _, ratio, parts, resistance = best
    shares = f0_shares(tables, parts, cells, resistance, vcm, vdd, vce)
    return _trimmed(tables, passives, cells, parts, ratio, resistance, vcm, vdd, vce, upper, lower, budget, wanted,
                    shares)


def capacitor_factor(passives, corner):
    """MIM capacitance of the largest unit in the table at a corner against the nominal corner, both at 27 C."""
    side = max(passives.capacitor_sides_um)
    index = _temperature_index(passives, NOMINAL[1])
    return passives.capacitor_f[CORNERS[corner][1]][side][index] / passives.capacitor_f["nominal"][side][index]


def needs(passives, target):
    """gm of OTA1 that puts gm/C of each corner back on its value at tt, by corner, at 27 C where the factory trim
    chooses its code."""
    return {corner: target * capacitor_factor(passives, corner) for corner in CORNERS}


def _span(tables, passives, parts, cells, wanted, sigma, vcm, vdd, vce, budget):
    """The drawn string, at the nominal passive corner and 27 C, that the codes at the range's spare ends must
    reach: the greatest and the least over the corners of the resistance that gives each corner its gm, for a part
    whose f0 lies the budget's sigmas low or high."""
    def solve(group):
        moved = np.array([wanted[corner] * math.exp(sign * budget.spread_sigmas * sigma) for corner, sign in group])
        # plain numbers, as the sizes round them with round() and not numpy's rounding
        return np.asarray(_resistance_for(tables, parts, cells, moved, CORNERS[group[0][0]][0], NOMINAL[1], vcm, vdd,
                                          vce)).tolist()

    solved = _grouped(solve, [(corner, sign) for corner in wanted for sign in (-1, 1)],
                      lambda item: CORNERS[item[0]][0])
    highest, lowest = 0.0, math.inf
    for corner in wanted:
        factor = passive_factor(passives, corner, NOMINAL[1])
        for sign in (-1, 1):
            drawn = solved[corner, sign] / factor
            highest, lowest = max(highest, drawn), min(lowest, drawn)
    return highest, lowest


def _exponent(tables, parts, cells, highest, lowest, vcm, vdd, vce):
    """The exponent of gm against R between the span's ends at tt, 27 C."""
    gms = [float(_ideal_gm(tables, parts, cells, value, *NOMINAL, vcm, vdd, vce)[0]) for value in (highest, lowest)]
    return math.log(gms[1] / gms[0]) / math.log(highest / lowest)


def closed_switches(code):
    return bin(code).count("1")


def _switch_fraction(tables, passives, switch, lsb, vdd):
    """The greatest closed-switch resistance against the least segment over the corners and temperatures."""
    return max(switch_resistance(tables, switch, CORNERS[corner][0], temperature, vdd)
               / (lsb * passive_factor(passives, corner, temperature))
               for corner in CORNERS for temperature in TEMPERATURES_C)


def _trimmed(tables, passives, cells, parts, ratio, resistance, vcm, vdd, vce, upper, lower, budget, wanted, shares,
             ladder=True):
    sigma = total_sigma(shares)
    highest, lowest = _span(tables, passives, parts, cells, wanted, sigma, vcm, vdd, vce, budget)
    # The coverage sets the span first. Where the code ratios then miss their budget, the ends move out by the
    # ratio's shortfall, as gm goes as R to the power of -exponent, with the ends and the nominal code alone solved
    # until the whole ladder is. A candidate judged at the nominal code alone keeps the first span.
    for _ in range(RANGE_ROUNDS if ladder else 1):
        design = _ladder(tables, passives, cells, parts, ratio, resistance, vcm, vdd, vce, upper, lower, budget,
                         wanted, shares, sigma, highest, lowest, False)
        least = max(item.least_code_ratio for item in design.figures.values())
        greatest = min(item.greatest_code_ratio for item in design.figures.values())
        if least <= budget.least_code_ratio_max and greatest >= budget.greatest_code_ratio_min:
            break
        if least > budget.least_code_ratio_max:
            highest *= (least / budget.least_code_ratio_max) ** (1 / design.exponent)
        if greatest < budget.greatest_code_ratio_min:
            lowest *= (greatest / budget.greatest_code_ratio_min) ** (1 / design.exponent)
    if not ladder:
        return design
    return _ladder(tables, passives, cells, parts, ratio, resistance, vcm, vdd, vce, upper, lower, budget, wanted,
                   shares, sigma, highest, lowest, True)


def _ladder(tables, passives, cells, parts, ratio, resistance, vcm, vdd, vce, upper, lower, budget, wanted, shares,
            sigma, highest, lowest, ladder):
    exponent = _exponent(tables, parts, cells, highest, lowest, vcm, vdd, vce)
    # R(code) = least + (63 - code) lsb + (closed switches) ron, with the highest and the lowest half a code inside
    # the spare codes, since the nominal code rounds the whole ladder by up to half a code
    spare, top = budget.spare_codes, CODES - 1 - budget.spare_codes
    switch = parts["switch"]
    ron = 0.0
    for _ in range(2):
        lsb = (highest - lowest - (closed_switches(spare) - closed_switches(top)) * ron) / (top - spare - 1)
        for fingers in range(1, 65):
            switch = replace(switch, fingers=fingers)
            if _switch_fraction(tables, passives, switch, lsb, vdd) <= budget.switch_fraction_max:
                break
        else:
            raise SpecificationError("trim switch", f"no switch of up to 64 fingers is below "
                                     f"{budget.switch_fraction_max:.0%} of the {lsb:.0f} Ohm least segment at "
                                     "every corner and temperature")
        ron = switch_resistance(tables, switch, *NOMINAL, vdd)
    parts = dict(parts, switch=switch)
    least = lowest - (spare + 0.5) * lsb - closed_switches(top) * ron
    nominal_code = min(range(CODES), key=lambda code: abs(least + (CODES - 1 - code) * lsb
                                                            + closed_switches(code) * ron - resistance))
    # the string is built from pieces, so the fixed part takes up the difference that a first string shows
    sizes = _sizes(parts, passives, resistance, lsb, nominal_code, upper, lower, ron)
    built = string_resistance(tables, passives, sizes, nominal_code, "tt", NOMINAL[1], vdd)
    sizes = replace(_sizes(parts, passives, 2 * resistance - built, lsb, nominal_code, upper, lower, ron),
                    resistance_ohm=resistance)
    figures, drift, ladders = _predict(tables, passives, sizes, cells, vcm, vdd, ladder)
    coverage = {}
    if ladder:
        for corner, gm in wanted.items():
            rungs = ladders[corner, NOMINAL[1]]
            coverage[corner] = tuple(float(np.interp(math.log(gm * math.exp(sign * budget.spread_sigmas * sigma)),
                                                     np.log(rungs), np.arange(CODES), left=-math.inf,
                                                     right=math.inf))
                                     for sign in (-1, 1))
    return Design(sizes=sizes, ratio=ratio, exponent=exponent, figures=figures, drift=drift, shares=shares,
                  coverage=coverage)


def _predict(tables, passives, sizes, cells, vcm, vdd, ladder=True):
    figures, drift, ladders = {}, {}, {}
    codes = np.arange(CODES) if ladder else np.array([0, sizes.nominal_code, CODES - 1])

    def solve(group):
        resistance = np.concatenate([_string_resistances(tables, passives, sizes, codes, corner, temperature, vdd)
                                     for corner, temperature in group])
        core, current, reference_vds, gms, tails = _through(tables, sizes.parts, cells, resistance,
                                                            CORNERS[group[0][0]][0], group[0][1], vcm, vdd,
                                                            divided_vcm(sizes, vdd))
        windows = [slice(index * len(codes), (index + 1) * len(codes)) for index in range(len(group))]
        return [(Core(**{item.name: getattr(core, item.name)[window] for item in fields(Core)}), current[window],
                 reference_vds[window], [gm[window] for gm in gms], [tail[window] for tail in tails])
                for window in windows]

    solved = _grouped(solve, _sign_off(), _process)
    for corner in CORNERS:
        for temperature in TEMPERATURES_C:
            core, current, reference_vds, gms, tails = solved[corner, temperature]
            gm = gms[0]
            ladders[corner, temperature] = gm
            steps = gm[1:] / gm[:-1] - 1 if ladder else np.array([np.nan])
            at = sizes.nominal_code if ladder else 1
            level = sizes.parts["level_feed"].fingers / sizes.parts["mirror"].fingers
            supply = core.current[at] * (1 + level) + core.mirror_current[at] + current[at]
            figures[corner, temperature] = Figures(
                core_current_ua=float(core.current[at] * 1e6), gm_r=float(core.gm_r[at]),
                resistance_kohm=float(core.resistance[at] / 1e3), gm1_us=float(gms[0][at] * 1e6),
                gm2_us=float(gms[1][at] * 1e6), reference_current_ua=float(current[at] * 1e6),
                supply_current_ua=float(supply * 1e6), core_vds_v=float(core.drain_v[at]),
                reference_vds_v=float(reference_vds[at]), tail_vds_v=float(tails[0][at]),
                least_code_ratio=float(gm[0] / gm[at]), greatest_code_ratio=float(gm[-1] / gm[at]),
                largest_step=float(np.max(steps)), least_step=float(np.min(steps)))
    for corner in CORNERS:
        for temperature in TEMPERATURES_C:
            drift[corner, temperature] = figures[corner, temperature].gm1_us / figures[corner, NOMINAL[1]].gm1_us
    return figures, drift, ladders


def verify(result, budget=Budget()):
    """Every budget that the predicted trim and core miss, as messages naming the corner."""
    problems = []
    for (corner, temperature), figures in result.figures.items():
        where = f"{corner}, {temperature:g} C"
        if figures.largest_step > budget.step_max:
            problems.append(f"{where}: the largest trim step is {figures.largest_step:.2%}, above "
                            f"{budget.step_max:.0%}")
        if figures.core_vds_v < budget.core_vds_min_v:
            problems.append(f"{where}: the core devices see {figures.core_vds_v * 1e3:.1f} mV of drain voltage, below "
                            f"{budget.core_vds_min_v * 1e3:.0f} mV")
        if figures.least_step <= 0:
            problems.append(f"{where}: gm does not rise at every code (least step {figures.least_step:.2%})")
        if figures.least_code_ratio > budget.least_code_ratio_max:
            problems.append(f"{where}: gm at code 0 is {figures.least_code_ratio:.3f} of the nominal, above "
                            f"{budget.least_code_ratio_max:g}")
        if figures.greatest_code_ratio < budget.greatest_code_ratio_min:
            problems.append(f"{where}: gm at code {CODES - 1} is {figures.greatest_code_ratio:.3f} of the nominal, "
                            f"below {budget.greatest_code_ratio_min:g}")
    spare, top = budget.spare_codes, CODES - 1 - budget.spare_codes
    for corner, (low, high) in result.coverage.items():
        where = f"{corner}, {NOMINAL[1]:g} C"
        if low < spare:
            problems.append(f"{where}: a part {budget.spread_sigmas:g} sigma fast needs code {low:.2f}, below "
                            f"{spare}")
        if high > top:
            problems.append(f"{where}: a part {budget.spread_sigmas:g} sigma slow needs code {high:.2f}, above {top}")
    if not result.coverage:
        problems.append("the trim's coverage of the corners was not predicted")
    return problems
