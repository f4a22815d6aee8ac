import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from zarif_sizer import emit
from zarif_sizer.errors import SpecificationError

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "li": (67, 20), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
LABEL_MET4 = (71, 5)

# implants and markers that each row gets as one box, so that the gaps between devices never form a spacing fault
ROW_MERGED = ("nsdm", "psdm", "lvtn", "npc", "nwell")

PORTS = ("inp", "inn", "out", "vbn", "vdd", "vss")
CELLS = ("ota_gm1", "ota_gm2")

# rules and pitches, in nm
DIFF_GAP = 600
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
SOURCE_BAR = 230
SOURCE_BAR_GAP = 200
TAP_PITCH = 440
TAP_SLOT = 900
TAP_MARGIN = 700
NWELL_TAP_ENCLOSURE = 300


def number(value):
    return f"{value:g}".replace(".", "p")


def device_name(model, w_um, l_um, fingers):
    kind = model.split("_")[0]
    flavour = model.split("_")[-1]
    return f"{kind}_{flavour}_w{number(w_um)}_l{number(l_um)}_nf{fingers}"


@dataclass
class Device:
    model: str
    w_um: float
    l_um: float
    fingers: int

    @property
    def name(self):
        return device_name(self.model, self.w_um, self.l_um, self.fingers)


@dataclass
class Slot:
    device: Device
    gate: str
    source: str
    drain: str


@dataclass
class Row:
    slots: list
    well: bool = False


def read_sizes(path):
    try:
        return emit.read_sizes(path).cells
    except SpecificationError as error:
        sys.exit(f"place.py: {error}")


def ota_rows(cell_sizes):
    pair, mirror, tail = (cell_sizes[part] for part in emit.OTA_PARTS)
    if pair.fingers % 2:
        sys.exit("place.py: the input pair needs an even finger count for its ABBA halves")

    def device(entry, fingers):
        return Device(entry.model, entry.w_um, entry.l_um, fingers)

    def dummy(entry, net):
        return Slot(device(entry, 1), net, net, net)

    tail_row = Row([dummy(tail, "vss"), Slot(device(tail, tail.fingers), "vbn", "vss", "tail"), dummy(tail, "vss")])

    # input pair ABBA: A is the inp device, whose drain feeds the mirror diode
    half = device(pair, pair.fingers // 2)
    a = Slot(half, "inp", "tail", "mirror")
    b = Slot(half, "inn", "tail", "out")
    pair_row = Row([dummy(pair, "vss"), a, b, b, a, dummy(pair, "vss")])

    # mirror interdigitated finger by finger: A is the diode side
    finger = device(mirror, 1)
    mirror_slots = [dummy(mirror, "vdd")]
    for index in range(2 * mirror.fingers):
        drain = "mirror" if index % 2 == 0 else "out"
        mirror_slots.append(Slot(finger, "mirror", "vdd", drain))
    mirror_slots.append(dummy(mirror, "vdd"))
    mirror_row = Row(mirror_slots, well=True)
    return [tail_row, pair_row, mirror_row]


def write_device_list(sizes, path):
    lines = {}
    for cell in CELLS:
        for row in ota_rows(sizes[cell]):
            for slot in row.slots:
                d = slot.device
                lines[d.name] = f"mos {d.name} {d.model} {d.w_um:g} {d.l_um:g} {d.fingers}"
    lines["ptap"] = "tap ptap p"
    lines["ntap"] = "tap ntap n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines.values()) + "\n")


@dataclass
class Geometry:
    diff: db.Box
    strips: list
    gate_pads: list
    layers: dict = field(default_factory=dict)


class Builder:
    def __init__(self, device_dir):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.device_dir = Path(device_dir)
        self.cells = {}
        self.geometry = {}
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_layer = self.layout.layer(*LABEL_MET4)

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
    tap: bool = False

    def height(self):
        count = len(self.lower) + len(self.upper)
        slot = 2 * TAP_SLOT - TRACK_PITCH if self.tap else 0
        return 2 * TRACK_MARGIN + TRACK_WIDTH + (count - 1) * TRACK_PITCH + slot


def bottom_nets(row):
    nets = []
    for slot in row.slots:
        for net in (slot.source, slot.drain):
            if net not in nets:
                nets.append(net)
    return nets


def top_nets(row):
    nets = []
    for slot in row.slots:
        if slot.gate not in nets:
            nets.append(slot.gate)
    return nets


class OtaLayout:
    def __init__(self, builder, name, rows):
        self.b = builder
        self.name = name
        self.rows = rows
        self.top = builder.layout.create_cell(name)
        self.risers = []
        self.extent = db.Box()
        self.channels = []
        self.wells = []

    def row_width(self, row):
        widths = []
        for slot in row.slots:
            self.b.device_cell(slot.device.name)
            widths.append(self.b.geometry[slot.device.name].diff.width())
        return sum(widths) + DIFF_GAP * (len(widths) - 1)

    def place(self):
        # rows share one vertical axis, so that each matched group is symmetric about it
        self.axis = max(self.row_width(row) for row in self.rows) // 2
        y = TAP_MARGIN + 340 + TAP_MARGIN
        for index, row in enumerate(self.rows):
            lower = top_nets(self.rows[index - 1]) if index else []
            # a substrate tap between two nfet rows keeps every n-diffusion near a p-tap
            tap = index > 0 and not row.well and not self.rows[index - 1].well
            channel = Channel(y, lower, bottom_nets(row), index - 1, index, tap)
            self.channels.append(channel)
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
        # align the diffusion bottoms, with the lowest source via pad at lowest
        reach = max(g.diff.bottom - (min(s.bottom for s in g.strips) - SOURCE_BAR_GAP - VIA1_PAD)
                    for _, _, g, _ in placed)
        extent = db.Box()
        merged = {}
        for slot, cell, g, dx in placed:
            dy = lowest + reach - g.diff.bottom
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
        nets = []
        for riser in self.risers:
            if riser.net not in nets:
                nets.append(riser.net)
        for port in PORTS:
            if port not in nets:
                nets.append(port)
        right = self.extent.right + TRUNK_CLEARANCE
        trunk_x = {net: right + index * TRUNK_PITCH + TRUNK_WIDTH // 2 for index, net in enumerate(nets)}
        spans = {net: [] for net in nets}

        tap_left = self.extent.left
        tap_right = max(trunk_x.values()) + TRUNK_WIDTH

        # channel tracks: the row below takes the lower tracks and the row above the upper ones
        for channel in self.channels:
            y = channel.bottom + TRACK_MARGIN + TRACK_WIDTH // 2
            for side, names, row in (("top", channel.lower, channel.lower_row), ("bottom", channel.upper, channel.upper_row)):
                if side == "bottom" and channel.tap:
                    tap_y = y - TRACK_PITCH + TAP_SLOT
                    self.tap_strip("ptap", tap_left, tap_right, tap_y - 170, trunk_x["vss"], spans["vss"])
                    y = tap_y + TAP_SLOT
                for net in names:
                    mine = [r for r in self.risers if r.row == row and r.side == side and r.net == net]
                    for riser in mine:
                        low, high = sorted((riser.y, y))
                        b.box(top, "met2", riser.x - VIA1_PAD // 2, low, riser.x + VIA1_PAD // 2, high)
                        self.via2(riser.x, y)
                    x = trunk_x[net]
                    left = min(r.x for r in mine) - VIA2_PAD // 2
                    b.box(top, "met3", left, y - TRACK_WIDTH // 2, x + TRUNK_WIDTH // 2 + 50, y + TRACK_WIDTH // 2)
                    b.square(top, "via3", x, y, VIA3)
                    spans[net].append(y)
                    y += TRACK_PITCH
        top_of_channels = self.channels[-1].bottom + self.channels[-1].height()

        # substrate tap under the lowest channel, well tap above the highest
        self.tap_strip("ptap", tap_left, tap_right, TAP_MARGIN, trunk_x["vss"], spans["vss"])
        well_tap = top_of_channels + TAP_MARGIN
        tap_end = self.tap_strip("ntap", tap_left, tap_right, well_tap, trunk_x["vdd"], spans["vdd"])

        # well over the mirror row, its gate channel and the well tap
        if not self.wells:
            sys.exit(f"place.py: {self.name} has no well")
        well = self.wells[-1]
        b.box(top, "nwell", min(well.left, tap_left - NWELL_TAP_ENCLOSURE), well.bottom,
              tap_end + NWELL_TAP_ENCLOSURE, well_tap + 340 + NWELL_TAP_ENCLOSURE)

        # trunks and port labels
        for net, ys in spans.items():
            if not ys:
                sys.exit(f"place.py: {self.name} has no wire of the net {net}")
            x = trunk_x[net]
            b.box(top, "met4", x - TRUNK_WIDTH // 2, min(ys) - 300, x + TRUNK_WIDTH // 2, max(ys) + 300)
            if net in PORTS:
                top.shapes(b.label_layer).insert(db.Text(net, db.Trans(int(x), int((min(ys) + max(ys)) // 2))))

    def tap_strip(self, name, left, right, bottom, trunk, spans):
        b, top = self.b, self.top
        cell = b.device_cell(name)
        count = max(1, -(-(right - left) // TAP_PITCH))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(int(left), int(bottom)),
                                    db.Vector(TAP_PITCH, 0), db.Vector(0, 0), int(count), 1))
        y = bottom + 170
        self.via1(trunk, y)
        self.via2(trunk, y)
        b.square(top, "met3", trunk, y, STACK_MET3)
        b.square(top, "via3", trunk, y, VIA3)
        spans.append(y)
        return left + count * TAP_PITCH


def build(sizes_path, device_dir, out_dir):
    sizes = read_sizes(sizes_path)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        builder = Builder(device_dir)
        ota = OtaLayout(builder, name, ota_rows(sizes[name]))
        ota.place()
        ota.route()
        builder.layout.write(str(out / f"{name}.gds"))
        print(f"place.py: wrote {out / (name + '.gds')}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="place.py")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("devices")
    listing.add_argument("--sizes", required=True)
    listing.add_argument("--out", required=True)
    placing = commands.add_parser("place")
    placing.add_argument("--sizes", required=True)
    placing.add_argument("--devices", required=True)
    placing.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.command == "devices":
        write_device_list(read_sizes(args.sizes), args.out)
    else:
        build(args.sizes, args.devices, args.out)


if __name__ == "__main__":
    main()
