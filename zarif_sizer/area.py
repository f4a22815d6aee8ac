import math
from collections import Counter, namedtuple
from dataclasses import dataclass, field
from itertools import accumulate

from . import emit
from .errors import SpecificationError, require_positive

# placer rules and pitches, in um
DIFF_GAP, BAR_GAP, VIA1_PAD, SOURCE_BAR_GAP = 0.6, 0.9, 0.32, 0.2
TRACK_WIDTH, TRACK_PITCH, TRACK_MARGIN = 0.4, 0.8, 0.6
TRUNK_WIDTH, TRUNK_PITCH, TRUNK_CLEARANCE, TRUNK_END, TRUNK_GAP = 0.4, 0.9, 1.2, 0.3, 0.6
TAP_PITCH, TAP_HEIGHT, TAP_SLOT, TAP_MARGIN, NWELL_TAP_ENCLOSURE = 0.44, 0.34, 0.9, 0.7, 0.3
FOLD_MOST, FOLD_LEAST = 12, 4

# outlines of Magic's generators, in um: each source or drain strip adds CONTACTED_STRIP of diffusion, the outline
# overhangs the diffusion's ends, the gate pad sits above the diffusion, a bar adds its two heads to its length, and
# a MIM bottom plate encloses the cap plate and carries its contact strip on the right
CONTACTED_STRIP = 0.29
OVERHANG = {"nfet": 0.125, "pfet": 0.18}
GATE_PAD_RISE = {"nfet": 0.16, "pfet": 0.205}
BAR_WIDTH = {emit.CORE_RESISTOR: 1.81, emit.DIVIDER_RESISTOR: 1.27}
BAR_HEADS, BAR_CONTACT_INSET = 4.56, 0.23
MIM_ENCLOSURE, MIM_CONTACT = 0.2, 1.66

# block floorplan, in um
CAP_GAP, CAP_LIFT, CAP_CLEARANCE, CHANNEL_GAP = 1.2, 2.0, 2.4, 1.2
BUS, BUS_GAP, SHIELD = 1.0, 0.6, 0.6
OTA_CLEARANCE, OTA_GAP, TOP_MARGIN = 1.2, 2.0, 0.6
# channel H carries the trim bits, vdd, vbn1, vbn2 and vss
H_TRACKS = emit.TRIM_BITS + 4
V_ORDER = ("v1", "vss", "out", "vbn2", "vbn1", "vdd", "vin")


@dataclass(frozen=True)
class Outline:
    width_um: float
    height_um: float
    # heights of each net's tracks and tap rows above the cell's lower edge
    spans: dict = field(default_factory=dict, compare=False, repr=False)

    @property
    def area_um2(self):
        return self.width_um * self.height_um


# top and bottom are the nets that the row's risers take to the channel above and the channel below
Row = namedtuple("Row", "well width_um height_um top bottom")


def transistor_row(slots):
    """slots: (part, fingers, gate, source, drain) from left to right."""
    well = all(part.model.startswith("pfet") for part, *_ in slots)
    kind = "pfet" if well else "nfet"
    diffusion = sum(fingers * part.l_um + (fingers + 1) * CONTACTED_STRIP for part, fingers, *_ in slots)
    width = diffusion + DIFF_GAP * (len(slots) - 1) + 2 * OVERHANG[kind]
    # gate via over the diffusion, source bar and its via under it
    height = max(part.w_um for part, *_ in slots) + GATE_PAD_RISE[kind] + 2 * VIA1_PAD + SOURCE_BAR_GAP
    gates = tuple(dict.fromkeys(gate for _, _, gate, _, _ in slots))
    sides = tuple(dict.fromkeys(net for *_, source, drain in slots for net in (source, drain)))
    return Row(well, width, height, gates, sides)


def padded(part, net, slots, before=()):
    dummy = (part, 1, net, net, net)
    return transistor_row([*before, dummy, *slots, dummy])


def bar_row(pieces, local):
    """pieces: (resistor, plus, minus) from left to right. A bar that shares a net with the one before is turned to
    meet it at the same end, and nets in local stay on the row."""
    ends, last, open_top = [], None, True
    for _, plus, minus in pieces:
        if last in (plus, minus):
            far = minus if last == plus else plus
            ends.append((far, last) if open_top else (last, far))
            open_top = not open_top
        else:
            far, open_top = minus, True
            ends.append((plus, minus))
        last = far
    width = sum(BAR_WIDTH[resistor.model] for resistor, _, _ in pieces) + BAR_GAP * (len(pieces) - 1)
    height = max(resistor.l_um for resistor, _, _ in pieces) + BAR_HEADS - BAR_CONTACT_INSET
    return Row(False, width, height, tuple(dict.fromkeys(top for _, top in ends if top not in local)),
               tuple(dict.fromkeys(bottom for bottom, _ in ends if bottom not in local)))


def fold(quantity, fingers):
    """Fingers in each of the equal rows that a device of more than FOLD_MOST fingers is folded into."""
    rows = 1
    while fingers // rows > FOLD_MOST and fingers % (2 * rows) == 0:
        rows *= 2
    rows = next(count for count in range(rows, fingers + 1) if fingers % count == 0 and fingers // count <= FOLD_MOST)
    if rows > 1 and fingers // rows < FOLD_LEAST:
        raise SpecificationError(quantity, f"{fingers} fingers do not fold into equal rows of {FOLD_LEAST} to "
                                 f"{FOLD_MOST}")
    return fingers // rows


def cell_outline(rows):
    """Outline of a cell whose rows, from the bottom up, are stacked between routing channels."""
    spans = {"vss": [TAP_MARGIN + TAP_HEIGHT / 2]}
    y = 2 * TAP_MARGIN + TAP_HEIGHT
    for index, row in enumerate([*rows, None]):
        below = rows[index - 1] if index else None
        track = y + TRACK_MARGIN + TRACK_WIDTH / 2
        for net in below.top if below else ():
            spans.setdefault(net, []).append(track)
            track += TRACK_PITCH
        # a tap row between two rows of the same body
        if below and row and below.well == row.well:
            track += TAP_SLOT - TRACK_PITCH
            spans.setdefault("vdd" if row.well else "vss", []).append(track)
            track += TAP_SLOT
        for net in row.bottom if row else ():
            spans.setdefault(net, []).append(track)
            track += TRACK_PITCH
        y = track - TRACK_PITCH + TRACK_WIDTH / 2 + TRACK_MARGIN + (row.height_um if row else 0)
    spans.setdefault("vdd", []).append(y + TAP_MARGIN + TAP_HEIGHT / 2)
    bottom = TAP_MARGIN + TAP_HEIGHT / 2 - TRUNK_END
    height = y + TAP_MARGIN + TAP_HEIGHT + NWELL_TAP_ENCLOSURE - bottom

    # trunks whose spans stay apart share a column, so the columns are the most spans that meet one height
    edges = sorted((edge, step) for ys in spans.values()
                   for edge, step in ((min(ys) - TRUNK_END, 1), (max(ys) + TRUNK_END + TRUNK_GAP, -1)))
    columns = max(accumulate(step for _, step in edges))
    # the tap rows run whole tap pitches from the widest row to past the last trunk
    reach = max(row.width_um for row in rows) + TRUNK_CLEARANCE + (columns - 1) * TRUNK_PITCH + 1.5 * TRUNK_WIDTH
    width = math.ceil(reach / TAP_PITCH - 1e-9) * TAP_PITCH + 2 * NWELL_TAP_ENCLOSURE
    return Outline(width, height, {net: sorted(y - bottom for y in ys) for net, ys in spans.items()})


def ota_rows(cell, parts):
    """Tail rows, the input pair and the mirror, from the bottom up."""
    pair, mirror, tail = (parts[part] for part in emit.OTA_PARTS)
    if pair.fingers % 2:
        raise SpecificationError(f"{cell}.pair.fingers", "must be even for the pair's ABBA halves")
    per_row = fold(f"{cell}.tail.fingers", tail.fingers)
    rows = [padded(tail, "vss", [(tail, per_row, "vbn", "vss", "tail")])] * (tail.fingers // per_row)
    a, b = ((pair, pair.fingers // 2, gate, "tail", drain) for gate, drain in (("inp", "mirror"), ("inn", "out")))
    rows.append(padded(pair, "vss", [a, b, b, a]))
    sides = [(mirror, 1, "mirror", "vdd", "mirror"), (mirror, 1, "mirror", "vdd", "out")]
    rows.append(padded(mirror, "vdd", sides * mirror.fingers))
    return rows


def bias_rows(bias):
    """Resistor rows, nfet rows and pfet rows of bias_gm, from the bottom up."""
    devices = {name: (part, gate, source, drain) for name, part, drain, gate, source, _ in emit.bias_transistors(bias)}
    resistors = emit.bias_resistors(bias)

    def slot(name, fingers=None):
        part, gate, source, drain = devices[name]
        return part, fingers or part.fingers, gate, source, drain

    def centroid(centre, sides):
        part = devices[sides][0]
        if part.fingers % 2:
            raise SpecificationError(f"{emit.BIAS_CELL}.wide.fingers", f"must be even for {sides} to flank {centre}")
        return padded(part, "vss", [slot(sides, part.fingers // 2), slot(centre), slot(sides, part.fingers // 2)])

    # a net that only joins two neighbouring bars stays on their row
    ends = Counter(net for _, _, plus, minus, _ in resistors for net in (plus, minus))
    uses = ends + Counter(net for _, _, gate, source, drain in map(slot, devices) for net in (gate, source, drain))
    local = {net for net, count in ends.items() if count == uses[net] == 2} - {"vbn1", "vbn2", "vdd", "vss"}
    rows = [bar_row([(part, plus, minus) for _, part, plus, minus, _ in resistors if part.model == model], local)
            for model in (emit.DIVIDER_RESISTOR, emit.CORE_RESISTOR)]

    rows.append(transistor_row([slot(f"MS{bit}") for bit in range(emit.TRIM_BITS)]))
    reference = devices["MR"][0]
    per_row = fold(f"{emit.BIAS_CELL}.reference.fingers", reference.fingers)
    rows += [padded(reference, "vss", [slot("MR", per_row)])] * (reference.fingers // per_row)
    rows.append(padded(devices["MRC"][0], "vss", [slot("MRC")]))
    rows.append(transistor_row([slot(name) for name in ("MV", "MU", "MH", "MIN", "MCQ")]))
    rows += [centroid("MN1", "MN2"), centroid("MC1", "MC2")]
    mirror = devices["MP1"][0]
    rows.append(padded(mirror, "vdd", [slot("MP1", 1), slot("MP2", 1)] * mirror.fingers, [slot("MP3")]))
    rows += [transistor_row([slot("MP4"), slot("MQ")]), transistor_row([slot("MIP"), slot("MCZ")])]
    return rows


def array_shape(count, most_columns):
    rows = -(-count // max(1, min(count, most_columns)))
    return -(-count // rows), rows


def block_outline(capacitors, cells, columns):
    """gmc_lpf with arrays of at most columns units a row; cells: {cell: Outline} of bias_gm and both OTAs."""
    bias, upper, lower = cells[emit.BIAS_CELL], cells["ota_gm1"], cells["ota_gm2"]
    # the bias lies turned left, channel H over it and the arrays over that
    vss_track = bias.width_um + CHANNEL_GAP + (H_TRACKS - 1) * TRUNK_PITCH
    extents = {}
    for name in emit.CAPACITORS:
        cap = capacitors[name]
        across, rows = array_shape(cap.units, columns)
        extents[name] = (across * (cap.w_um + MIM_ENCLOSURE + MIM_CONTACT + CAP_GAP) - CAP_GAP,
                         rows * (cap.l_um + 2 * MIM_ENCLOSURE + CAP_GAP) - CAP_GAP)
    c2_top = vss_track + CAP_LIFT + extents["c2"][1]
    buses = c2_top + BUS_GAP + BUS / 2 + (BUS + SHIELD) / 2 + BUS_GAP
    stack_top = c2_top + 4 * BUS_GAP + 2 * BUS + SHIELD + extents["c1"][1] + BUS_GAP + BUS

    # channel V right of the arrays and of the vbn risers, the OTAs right of it
    risers = [bias.height_um - max(bias.spans[net]) + (2 - V_ORDER.index(net)) * TRUNK_PITCH
              for net in ("vbn2", "vbn1")]
    first = max(max(width for width, _ in extents.values()) + CAP_CLEARANCE, *risers)
    left = first + (len(V_ORDER) - 1) * TRUNK_PITCH + TRUNK_WIDTH / 2 + OTA_CLEARANCE
    stacked = lower.height_um + OTA_GAP + upper.height_um
    low = max(vss_track + CAP_LIFT, min(buses - stacked / 2, stack_top - stacked))
    width = max(bias.height_um, left + max(lower.width_um, upper.width_um))
    return Outline(width, max(stack_top, low + stacked) + TOP_MARGIN)


def estimate(sizes):
    """{cell: Outline} of ota_gm1, ota_gm2, bias_gm and gmc_lpf, from the Sizes that emit.read_sizes returns."""
    if sizes.bias is None or sizes.capacitors is None:
        missing = emit.BIAS_CELL if sizes.bias is None else emit.FILTER_CELL
        raise SpecificationError(missing, "has no sizes, so the areas cannot be estimated")
    for cell, parts in [*sizes.cells.items(), (emit.BIAS_CELL, sizes.bias.parts)]:
        for name, part in parts.items():
            _check(f"{cell}.{name}", part.fingers, part.w_um, part.l_um)
    for name, cap in sizes.capacitors.items():
        _check(f"{emit.FILTER_CELL}.{name}", cap.units, cap.w_um, cap.l_um)
    for name, resistor, *_ in emit.bias_resistors(sizes.bias):
        require_positive(f"{emit.BIAS_CELL}.{name}.l_um", resistor.l_um)

    cells = {cell: cell_outline(ota_rows(cell, sizes.cells[cell])) for cell in emit.OTA_CELLS}
    cells[emit.BIAS_CELL] = cell_outline(bias_rows(sizes.bias))
    # the floorplan takes the array width of least area
    most = max(cap.units for cap in sizes.capacitors.values())
    cells[emit.FILTER_CELL] = min((block_outline(sizes.capacitors, cells, columns) for columns in range(1, most + 1)),
                                  key=lambda outline: outline.area_um2)
    return cells


def _check(quantity, count, w_um, l_um):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SpecificationError(quantity, f"needs a whole positive count, got {count!r}")
    require_positive(f"{quantity}.w_um", w_um)
    require_positive(f"{quantity}.l_um", l_um)
