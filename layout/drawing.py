import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "li": (67, 20), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "capm": (89, 44),
}
LABEL_MET4 = (71, 5)
LABEL_MET1 = (68, 5)

# implants and markers that each transistor row gets as one box, so that the gaps between devices never form a spacing fault
ROW_MERGED = ("nsdm", "psdm", "lvtn", "npc", "nwell")

# rules and pitches, in nm
DIFF_GAP = 600
BAR_GAP = 900
BRIDGE = 500
VIA1 = 150
VIA1_PAD = 320
VIA2 = 200
VIA2_PAD = 370
VIA3 = 200
STACK_MET3 = 500
TRACK_WIDTH = 400
TRACK_PITCH = 800
TRACK_MARGIN = 600
TRUNK_WIDTH = 400
TRUNK_PITCH = 900
TRUNK_CLEARANCE = 1200
TRUNK_END = 300
TRUNK_GAP = 600
SOURCE_BAR = 230
SOURCE_BAR_GAP = 200
TAP_PITCH = 440
TAP_HEIGHT = 340
TAP_SLOT = 900
TAP_MARGIN = 700
NWELL_TAP_ENCLOSURE = 300

# the top plate's contact strip of a MIM unit, and the inset of the generator's contacts from the cap plate's edge
TOP_PLATE_STRIP_UM = 2.0
CAP_CONTACT_INSET_UM = 0.2

# most and least fingers in one row of a folded device
FOLD_MOST = 12
FOLD_LEAST = 4


def number(value):
    return f"{value:g}".replace(".", "p")


def device_name(model, w_um, l_um, fingers):
    kind = model.split("_")[0]
    flavour = model.split("_")[-1]
    return f"{kind}_{flavour}_w{number(w_um)}_l{number(l_um)}_nf{fingers}"


def resistor_name(model, l_um):
    return f"{model}_l{number(l_um)}"


def capacitor_name(model, w_um, l_um):
    return f"{model}_w{number(w_um)}_l{number(l_um)}"


@dataclass
class Device:
    model: str
    w_um: float
    l_um: float
    fingers: int

    @property
    def name(self):
        return device_name(self.model, self.w_um, self.l_um, self.fingers)

    @property
    def line(self):
        return f"mos {self.name} {self.model} {self.w_um:g} {self.l_um:g} {self.fingers}"


@dataclass
class Slot:
    device: Device
    gate: str
    source: str
    drain: str
    instance: str = ""


@dataclass
class Row:
    slots: list

    @property
    def well(self):
        return all(slot.device.model.startswith("pfet") for slot in self.slots)


@dataclass
class Bar:
    instance: str
    model: str
    w_um: float
    l_um: float
    bottom: str
    top: str

    @property
    def name(self):
        return resistor_name(self.model, self.l_um)

    @property
    def line(self):
        return f"res {self.name} {self.model} {self.w_um:g} {self.l_um:g}"


@dataclass(frozen=True)
class CapUnit:
    """One MIM unit as the kit's generator draws it, repeated by the placement into an array."""

    model: str
    w_um: float
    l_um: float

    @property
    def name(self):
        return capacitor_name(self.model, self.w_um, self.l_um)

    @property
    def coverage(self):
        """Percentage of the top plate's width that its contacts and met4 cover, for a strip of about
        TOP_PLATE_STRIP_UM. Magic's extraction counts met4 over met3 under the cap plate, which the plate shields
        on silicon, so a full met4 top plate would add some 0.08 fF/um2 that is not there."""
        usable = self.w_um - 2 * CAP_CONTACT_INSET_UM
        return min(100, math.ceil(100 * TOP_PLATE_STRIP_UM / usable))

    @property
    def line(self):
        return f"cap {self.name} {self.model} {self.w_um:g} {self.l_um:g} {self.coverage}"


@dataclass
class BarRow:
    bars: list
    local: frozenset = frozenset()
    well = False


def part_device(part, fingers=None):
    return Device(part.model, part.w_um, part.l_um, part.fingers if fingers is None else fingers)


def dummy(part, net):
    return Slot(part_device(part, 1), net, net, net)


def with_dummies(part, net, slots):
    return Row([dummy(part, net), *slots, dummy(part, net)])


def fold(fingers):
    """Fingers in each row of a device folded into rows of equal slots."""
    # the row count doubles while it can, so that a device of twice the fingers folds into rows of the same slots
    rows = 1
    while fingers // rows > FOLD_MOST and fingers % (2 * rows) == 0:
        rows *= 2
    if fingers // rows > FOLD_MOST:
        rows = next(count for count in range(rows, fingers + 1)
                    if fingers % count == 0 and fingers // count <= FOLD_MOST)
    if rows > 1 and fingers // rows < FOLD_LEAST:
        sys.exit(f"place.py: {fingers} fingers do not fold into equal rows of {FOLD_LEAST} to {FOLD_MOST}")
    return fingers // rows


def folded_rows(part, gate, source, drain, instance, net):
    per_row = fold(part.fingers)
    slot = Slot(part_device(part, per_row), gate, source, drain, instance)
    return [with_dummies(part, net, [slot]) for _ in range(part.fingers // per_row)]


def bar_chains(pieces):
    """Bars left to right, each turned so that it meets the one before at the same end when they share a net."""
    bars, open_net, open_top = [], None, True
    for instance, resistor, plus, minus in pieces:
        if open_net in (plus, minus):
            far = minus if open_net == plus else plus
            bottom, top = (far, open_net) if open_top else (open_net, far)
            open_top = not open_top
        else:
            bottom, top, far = plus, minus, minus
            open_top = True
        bars.append(Bar(instance, resistor.model, resistor.w_um, resistor.l_um, bottom, top))
        open_net = far
    return bars


def bridges(bars):
    """(index, side, net) of every pair of neighbouring bars that meet on one net at the same end."""
    joins = []
    for index, (left, right) in enumerate(zip(bars, bars[1:])):
        for side in ("bottom", "top"):
            if getattr(left, side) == getattr(right, side):
                joins.append((index, side, getattr(left, side)))
    return joins


def row_cells(row):
    if isinstance(row, BarRow):
        return list(row.bars)
    return [slot.device for slot in row.slots]


def top_nets(row):
    if isinstance(row, BarRow):
        return unique(bar.top for bar in row.bars if bar.top not in row.local)
    return unique(slot.gate for slot in row.slots)


def bottom_nets(row):
    if isinstance(row, BarRow):
        return unique(bar.bottom for bar in row.bars if bar.bottom not in row.local)
    return unique(net for slot in row.slots for net in (slot.source, slot.drain))


def unique(nets):
    found = []
    for net in nets:
        if net not in found:
            found.append(net)
    return found


@dataclass
class Geometry:
    diff: db.Box
    strips: list
    gate_pads: list
    layers: dict = field(default_factory=dict)

    @property
    def head(self):
        return max(pad.top for pad in self.gate_pads)

    @property
    def foot(self):
        """The bottom of the source via pad that wire_slot draws."""
        return min(strip.bottom for strip in self.strips) - SOURCE_BAR_GAP - VIA1_PAD


@dataclass
class BarGeometry:
    body: db.Box
    bottom_pad: db.Box
    top_pad: db.Box


@dataclass
class CapGeometry:
    """A MIM unit: the cap layer, the bottom plate (met3), the top plate and the bottom plate's contact strip (met4)."""

    capm: db.Box
    bottom: db.Box
    top: db.Box
    strip: db.Box


class Builder:
    def __init__(self, device_dir):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.device_dir = Path(device_dir)
        self.cells = {}
        self.geometry = {}
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_layer = self.layout.layer(*LABEL_MET4)
        self.local_label_layer = self.layout.layer(*LABEL_MET1)

    def device_cell(self, name):
        if name in self.cells:
            return self.cells[name]
        path = self.device_dir / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"place.py: the device cell {path} is missing; run layout/devices.tcl first")
        before = {cell.cell_index() for cell in self.layout.each_cell()}
        self.layout.read(str(path))
        cell = self.layout.cell(name)
        if cell is None or cell.cell_index() in before:
            sys.exit(f"place.py: {path} does not hold a new cell named {name}")
        self.cells[name] = cell
        if name.startswith("res_"):
            self.geometry[name] = self.analyse_bar(cell, name)
        elif name.startswith("cap_"):
            self.geometry[name] = self.analyse_cap(cell, name)
        else:
            self.geometry[name] = self.analyse(cell, name)
        return cell

    def analyse(self, cell, name):
        layers = {layer: db.Region(cell.begin_shapes_rec(self.layer[layer])).bbox() for layer in ROW_MERGED}
        if name in ("ptap", "ntap"):
            return Geometry(db.Box(), [], [], layers)
        diff = db.Region(cell.begin_shapes_rec(self.layer["diff"])).bbox()
        if diff.empty():
            sys.exit(f"place.py: {name} has no diffusion")
        strips, pads = [], []
        for box in db.Region(cell.begin_shapes_rec(self.layer["met1"])).each():
            box = box.bbox()
            if box.bottom >= diff.top:
                pads.append(box)
            elif box.height() > box.width() and box.bottom <= diff.bottom + 50 and box.top >= diff.top - 50:
                strips.append(box)
        strips.sort(key=lambda b: b.center().x)
        pads.sort(key=lambda b: b.center().x)
        if len(strips) < 2 or not pads:
            sys.exit(f"place.py: {name} does not show the source, drain and gate metal that the generator draws")
        return Geometry(diff, strips, pads, layers)

    def analyse_bar(self, cell, name):
        pads = sorted((box.bbox() for box in db.Region(cell.begin_shapes_rec(self.layer["met1"])).each()),
                      key=lambda b: b.center().y)
        if len(pads) != 2:
            sys.exit(f"place.py: {name} does not show the two end contacts that the generator draws")
        return BarGeometry(cell.bbox(), pads[0], pads[1])

    def analyse_cap(self, cell, name):
        def boxes(layer):
            return [box.bbox() for box in db.Region(cell.begin_shapes_rec(self.layer[layer])).each()]
        capm, bottom, metal4 = boxes("capm"), boxes("met3"), boxes("met4")
        if len(capm) != 1 or len(bottom) != 1 or len(metal4) != 2:
            sys.exit(f"place.py: {name} does not show the one cap plate, bottom plate and two met4 pieces that the "
                     f"generator draws")
        capm, bottom = capm[0], bottom[0]
        inside = [box for box in metal4 if capm.contains(box.center())]
        right = [box for box in metal4 if box.left > capm.right]
        if len(inside) != 1 or len(right) != 1 or not (bottom.contains(capm.p1) and bottom.contains(capm.p2)):
            sys.exit(f"place.py: {name} does not have its top plate over the cap plate and its bottom plate contact "
                     f"on its right")
        return CapGeometry(capm, bottom, inside[0], right[0])

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layer[layer]).insert(db.Box(int(left), int(bottom), int(right), int(top)))

    def square(self, cell, layer, x, y, size):
        half = size // 2
        self.box(cell, layer, x - half, y - half, x + half, y + half)


@dataclass
class Riser:
    net: str
    x: int
    y: int
    row: int
    side: str


@dataclass
class Channel:
    bottom: int
    lower: list
    upper: list
    lower_row: int
    upper_row: int
    tap: str = ""

    def height(self):
        count = len(self.lower) + len(self.upper)
        slot = 2 * TAP_SLOT - TRACK_PITCH if self.tap else 0
        return 2 * TRACK_MARGIN + TRACK_WIDTH + (count - 1) * TRACK_PITCH + slot


class CellLayout:
    def __init__(self, builder, name, rows, ports):
        self.b = builder
        self.name = name
        self.rows = rows
        self.ports = ports
        self.top = builder.layout.create_cell(name)
        self.risers = []
        self.extent = db.Box()
        self.channels = []
        self.wells = []

    def row_width(self, row):
        if isinstance(row, BarRow):
            widths = [self.geometry(bar.name).body.width() for bar in row.bars]
            return sum(widths) + BAR_GAP * (len(widths) - 1)
        widths = [self.geometry(slot.device.name).diff.width() for slot in row.slots]
        return sum(widths) + DIFF_GAP * (len(widths) - 1)

    def geometry(self, name):
        self.b.device_cell(name)
        return self.b.geometry[name]

    def place(self):
        wells = [row.well for row in self.rows]
        if wells != sorted(wells):
            sys.exit(f"place.py: {self.name} has a row out of the well above a row in it")
        # rows share one vertical axis, so that each matched group is symmetric about it
        self.axis = max(self.row_width(row) for row in self.rows) // 2
        y = TAP_MARGIN + TAP_HEIGHT + TAP_MARGIN
        for index, row in enumerate(self.rows):
            lower = top_nets(self.rows[index - 1]) if index else []
            # a tap between two rows of the same kind keeps every diffusion near a tap of its body
            tap = ""
            if index > 0 and row.well == self.rows[index - 1].well:
                tap = "ntap" if row.well else "ptap"
            channel = Channel(y, lower, bottom_nets(row), index - 1, index, tap)
            self.channels.append(channel)
            if isinstance(row, BarRow):
                extent = self.place_bars(index, row, y + channel.height())
            else:
                extent = self.place_row(index, row, y + channel.height())
            y = extent.top
        self.channels.append(Channel(y, top_nets(self.rows[-1]), [], len(self.rows) - 1, len(self.rows)))

    def place_row(self, index, row, lowest):
        b = self.b
        x = self.axis - self.row_width(row) // 2
        placed = []
        for slot in row.slots:
            cell = b.device_cell(slot.device.name)
            g = b.geometry[slot.device.name]
            dx = x - g.diff.left
            placed.append((slot, cell, g, dx))
            x = dx + g.diff.right + DIFF_GAP
        # gate contacts in one line, so that the merged npc covers no diffusion of a wider device,
        # and the lowest source via pad at lowest
        reach = max(g.head - g.foot for _, _, g, _ in placed)
        extent = db.Box()
        merged = {}
        for slot, cell, g, dx in placed:
            dy = lowest + reach - g.head
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(int(dx), int(dy))))
            extent += cell.bbox().moved(int(dx), int(dy))
            for layer, box in g.layers.items():
                if not box.empty():
                    merged[layer] = merged.get(layer, db.Box()) + box.moved(int(dx), int(dy))
            extent += self.wire_slot(index, slot, g, int(dx), int(dy))
        for layer, box in merged.items():
            b.box(self.top, layer, box.left, box.bottom, box.right, box.top)
        if "nwell" in merged:
            self.wells.append(merged["nwell"])
        self.extent += extent
        return extent

    def wire_slot(self, index, slot, g, dx, dy):
        b, top = self.b, self.top
        strips = [s.moved(dx, dy) for s in g.strips]
        pads = [p.moved(dx, dy) for p in g.gate_pads]
        diff = g.diff.moved(dx, dy)
        half = VIA1_PAD // 2

        # gate bar and its via
        bar = db.Box(pads[0].left, min(p.bottom for p in pads), pads[-1].right, max(p.top for p in pads))
        b.box(top, "met1", bar.left, bar.bottom, bar.right, bar.top)
        gx, gy = bar.center().x, bar.bottom + half
        self.via1(gx, gy)
        self.risers.append(Riser(slot.gate, gx, gy, index, "top"))

        # sources down to a bar under the device
        sources, drains = strips[0::2], strips[1::2]
        bar_top = min(s.bottom for s in strips) - SOURCE_BAR_GAP
        bar_bottom = bar_top - SOURCE_BAR
        for strip in sources:
            b.box(top, "met1", strip.left, bar_bottom, strip.right, strip.bottom)
        b.box(top, "met1", sources[0].left, bar_bottom, sources[-1].right, bar_top)
        sx, sy = sources[0].center().x, bar_top - half
        self.via1(sx, sy)
        self.risers.append(Riser(slot.source, sx, sy, index, "bottom"))

        # drains on a met2 bar across the middle of the diffusion
        my = diff.center().y
        for strip in drains:
            self.via1(strip.center().x, my)
        b.box(top, "met2", drains[0].center().x - half, my - half, drains[-1].center().x + half, my + half)
        self.risers.append(Riser(slot.drain, drains[-1].center().x, my, index, "bottom"))
        return db.Box(min(bar.left, strips[0].left), sy - half, max(bar.right, strips[-1].right), gy + half)

    def place_bars(self, index, row, lowest):
        b, top = self.b, self.top
        x = self.axis - self.row_width(row) // 2
        placed = []
        for bar in row.bars:
            cell = b.device_cell(bar.name)
            g = b.geometry[bar.name]
            dx = x - g.body.left
            # bottom contacts on lowest
            dy = lowest - g.bottom_pad.bottom
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(int(dx), int(dy))))
            placed.append((bar, g.body.moved(dx, dy), g.bottom_pad.moved(dx, dy), g.top_pad.moved(dx, dy)))
            x = dx + g.body.right + BAR_GAP

        # top contacts raised to one line
        line = max(pad.top for _, _, _, pad in placed)
        for _, _, _, pad in placed:
            b.box(top, "met1", pad.left, pad.top - BRIDGE, pad.right, line)
        ends = {"bottom": [(bar.bottom, pad) for bar, _, pad, _ in placed],
                "top": [(bar.top, db.Box(pad.left, pad.bottom, pad.right, line)) for bar, _, _, pad in placed]}

        # joins between neighbours, one riser a group
        joined = {(position, side) for position, side, _ in bridges(row.bars)}
        for side, pads in ends.items():
            for position, (net, pad) in enumerate(pads):
                if (position, side) in joined:
                    right = pads[position + 1][1]
                    y = pad.bottom if side == "bottom" else line - BRIDGE
                    b.box(top, "met1", pad.left, y, right.right, y + BRIDGE)
                    # A net that never leaves the row is named on its bridge, so that the extracted netlist can
                    # be probed there as the schematic is.
                    if net in row.local:
                        label = db.Trans(int((pad.left + right.right) // 2), int(y + BRIDGE // 2))
                        top.shapes(b.local_label_layer).insert(db.Text(net, label))
                if (position - 1, side) in joined or net in row.local:
                    continue
                y = pad.bottom + VIA1_PAD // 2 if side == "bottom" else line - VIA1_PAD // 2
                self.via1(pad.center().x, y)
                self.risers.append(Riser(net, pad.center().x, y, index, side))

        extent = db.Box()
        for _, body, _, _ in placed:
            extent += body
        extent += db.Box(extent.left, lowest, extent.right, line)
        self.extent += extent
        return extent

    def via1(self, x, y):
        b = self.b
        b.square(self.top, "met1", x, y, VIA1_PAD)
        b.square(self.top, "via1", x, y, VIA1)
        b.square(self.top, "met2", x, y, VIA1_PAD)

    def via2(self, x, y):
        self.b.square(self.top, "met2", x, y, VIA2_PAD)
        self.b.square(self.top, "via2", x, y, VIA2)

    def route(self):
        b, top = self.b, self.top
        tracks, taps = self.plan_tracks()
        spans = {net: [] for net in unique([riser.net for riser in self.risers] + list(self.ports))}
        for _, _, net, y in tracks:
            spans[net].append(y)
        for _, bottom, body in taps:
            spans[body].append(bottom + TAP_HEIGHT // 2)
        for net, ys in spans.items():
            if not ys:
                sys.exit(f"place.py: {self.name} has no wire of the net {net}")
        trunk_x = self.trunk_columns(spans)
        # the level above takes each port from one of its trunk's tracks or tap rows, carried on out to the right
        self.trunk_x = trunk_x
        self.exits = {net: sorted(ys) for net, ys in spans.items()}
        tap_left = self.extent.left
        tap_right = max(trunk_x.values()) + TRUNK_WIDTH

        # risers to tracks, tracks to trunks
        for row, side, net, y in tracks:
            mine = [r for r in self.risers if r.row == row and r.side == side and r.net == net]
            for riser in mine:
                low, high = sorted((riser.y, y))
                b.box(top, "met2", riser.x - VIA1_PAD // 2, low, riser.x + VIA1_PAD // 2, high)
                self.via2(riser.x, y)
            x = trunk_x[net]
            left = min(r.x for r in mine) - VIA2_PAD // 2
            b.box(top, "met3", left, y - TRACK_WIDTH // 2, x + TRUNK_WIDTH // 2 + 50, y + TRACK_WIDTH // 2)
            b.square(top, "via3", x, y, VIA3)

        tap_end = max(self.tap_strip(name, tap_left, tap_right, bottom, trunk_x[body]) for name, bottom, body in taps)

        # one well over every pfet row and the well taps
        if not self.wells:
            sys.exit(f"place.py: {self.name} has no well")
        well = db.Box()
        for box in self.wells:
            well += box
        well_top = max(bottom for name, bottom, _ in taps if name == "ntap") + TAP_HEIGHT + NWELL_TAP_ENCLOSURE
        b.box(top, "nwell", min(well.left, tap_left - NWELL_TAP_ENCLOSURE), well.bottom,
              max(well.right, tap_end + NWELL_TAP_ENCLOSURE), well_top)

        # trunks and port labels
        for net, ys in spans.items():
            x = trunk_x[net]
            b.box(top, "met4", x - TRUNK_WIDTH // 2, min(ys) - TRUNK_END, x + TRUNK_WIDTH // 2, max(ys) + TRUNK_END)
            if net in self.ports:
                top.shapes(b.label_layer).insert(db.Text(net, db.Trans(int(x), int((min(ys) + max(ys)) // 2))))

    def plan_tracks(self):
        """(row, side, net, y) of every channel track and (cell, bottom, net) of every tap strip."""
        tracks, taps = [], []
        # the row below a channel takes its lower tracks and the row above the upper ones
        for channel in self.channels:
            y = channel.bottom + TRACK_MARGIN + TRACK_WIDTH // 2
            for side, names, row in (("top", channel.lower, channel.lower_row),
                                     ("bottom", channel.upper, channel.upper_row)):
                if side == "bottom" and channel.tap:
                    tap_y = y - TRACK_PITCH + TAP_SLOT
                    taps.append((channel.tap, tap_y - TAP_HEIGHT // 2, "vdd" if channel.tap == "ntap" else "vss"))
                    y = tap_y + TAP_SLOT
                for net in names:
                    tracks.append((row, side, net, y))
                    y += TRACK_PITCH
        # substrate tap under the lowest channel, well tap above the highest
        top_of_channels = self.channels[-1].bottom + self.channels[-1].height()
        taps.append(("ptap", TAP_MARGIN, "vss"))
        taps.append(("ntap", top_of_channels + TAP_MARGIN, "vdd"))
        return tracks, taps

    def trunk_columns(self, spans):
        # trunks whose spans stay apart share a column, taken first fit from the bottom up
        right = self.extent.right + TRUNK_CLEARANCE
        ends, trunk_x = [], {}
        for net in sorted(spans, key=lambda net: min(spans[net])):
            low, high = min(spans[net]) - TRUNK_END, max(spans[net]) + TRUNK_END
            column = next((index for index, end in enumerate(ends) if end + TRUNK_GAP <= low), len(ends))
            if column == len(ends):
                ends.append(high)
            else:
                ends[column] = high
            trunk_x[net] = right + column * TRUNK_PITCH + TRUNK_WIDTH // 2
        return trunk_x

    def tap_strip(self, name, left, right, bottom, trunk):
        b, top = self.b, self.top
        cell = b.device_cell(name)
        count = max(1, -(-(right - left) // TAP_PITCH))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(int(left), int(bottom)),
                                    db.Vector(TAP_PITCH, 0), db.Vector(0, 0), int(count), 1))
        y = bottom + TAP_HEIGHT // 2
        self.via1(trunk, y)
        self.via2(trunk, y)
        b.square(top, "met3", trunk, y, STACK_MET3)
        b.square(top, "via3", trunk, y, VIA3)
        return left + count * TAP_PITCH


def draw_cell(builder, name, rows, ports):
    """One cell placed and wired into the builder's layout, where the block above can take it as a subcell."""
    cell = CellLayout(builder, name, rows, ports)
    cell.place()
    cell.route()
    return cell


class Wires:
    """Straight wires, via3 contacts and port labels drawn into one cell, in its own nm."""

    def __init__(self, builder, cell):
        self.b = builder
        self.cell = cell

    def box(self, layer, box):
        self.cell.shapes(self.b.layer[layer]).insert(box)

    def horizontal(self, layer, x1, x2, y, width=TRUNK_WIDTH):
        """A wire from x1 to x2 along y, running on past both ends by half its width."""
        half = width // 2
        self.box(layer, db.Box(min(x1, x2) - half, y - half, max(x1, x2) + half, y + half))

    def vertical(self, layer, x, y1, y2, width=TRUNK_WIDTH):
        half = width // 2
        self.box(layer, db.Box(x - half, min(y1, y2) - half, x + half, max(y1, y2) + half))

    def via3(self, x, y):
        """A via3 with its met3 and met4 landings, each the width of a trunk."""
        half = TRUNK_WIDTH // 2
        for layer in ("met3", "met4"):
            self.box(layer, db.Box(x - half, y - half, x + half, y + half))
        self.box("via3", db.Box(x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2))

    def label(self, net, x, y):
        self.cell.shapes(self.b.label_layer).insert(db.Text(net, db.Trans(int(x), int(y))))
