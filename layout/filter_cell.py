import sys
from dataclasses import dataclass, field

import klayout.db as db
from zarif_sizer import emit

from drawing import TRUNK_PITCH, TRUNK_WIDTH, CapUnit, Wires

# rules and pitches, in nm
CAP_GAP = 1200          # between the bottom plates of neighbouring units, as the kit's generator spaces its arrays
BRIDGE = 2000           # joins between top plates
BUS = 1000              # top plate buses and the outer vss bus
BUS_GAP = 600
SHIELD = 600
CAP_CLEARANCE = 2400    # from the arrays' bottom plates to the first line of channel V
HOP = 1600              # from the arrays' bottom plates to the out bus's drop and via under channel V
CHANNEL_GAP = 1200      # from the bias to the first track of channel H
CAP_LIFT = 2000         # from the vss track to the bottom plates of C2 (a cap stays 1.34 um from other met3)
OTA_CLEARANCE = 1200    # from the last line of channel V to the transconductors
OTA_GAP = 2000          # between the two transconductors
TOP_MARGIN = 600        # from the highest shape to the top of the port lines

# channel H from the bias up: vdd between the trim bits and the bias lines, vss under the arrays
TRIM = tuple(f"trim[{bit}]" for bit in range(emit.TRIM_BITS))
H_ORDER = (*TRIM, "vdd", "vbn1", "vbn2", "vss")
# channel V from the arrays to the transconductors: v1 next to its bus, out between vss and vbn2, vin last
V_ORDER = ("v1", "vss", "out", "vbn2", "vbn1", "vdd", "vin")
# the lines that climb from channel H into channel V, in channel V's order: the highest track turns leftmost
RISING = tuple(net for net in V_ORDER if net in H_ORDER)
LEFT_PORTS = (*TRIM, "vdd", "vss")
TOP_PORTS = ("vin", "out")
# the array next to the channel first; each array's bus faces the other
STACK = ("c2", "c1")
BIAS, OTA1, OTA2 = emit.BIAS_CELL, "ota_gm1", "ota_gm2"

# a quarter turn to the left, and a mirror about the vertical axis
TURN_LEFT = (1, False)
MIRROR = (2, True)


@dataclass(frozen=True)
class ArrayPlan:
    """One capacitor as an array: slots are (instance, column, row), row 0 next to the bus of the node."""

    name: str
    node: str
    unit: CapUnit
    columns: int
    rows: int
    slots: tuple


def array_shape(count, most_columns):
    """(columns, rows) of an array of count units no wider than most_columns, with as few empty slots as the rows
    allow."""
    rows = -(-count // max(1, min(count, most_columns)))
    return -(-count // rows), rows


def array_plans(capacitors, most_columns):
    """The arrays of C1 and C2, filled row by row from the bus side, so that every column is unbroken from its bus."""
    plans = {}
    for name in emit.CAPACITORS:
        cap = capacitors[name]
        columns, rows = array_shape(cap.units, most_columns)
        units = emit.capacitor_units({name: cap})
        slots = tuple((instance, index % columns, index // columns) for index, (instance, _, _) in enumerate(units))
        plans[name] = ArrayPlan(name, emit.CAPACITOR_NODES[name], CapUnit(cap.model, cap.w_um, cap.l_um),
                                columns, rows, slots)
    return plans


def cap_units(capacitors):
    return [CapUnit(capacitors[name].model, capacitors[name].w_um, capacitors[name].l_um) for name in emit.CAPACITORS]


def port_nets():
    """{instance cell: {its port: the block's net}}, with the trim bus taken bit by bit."""
    found = {}
    for _, cell, _, nets in emit.filter_instances():
        ports = {}
        for pin, net in nets.items():
            if pin == f"trim[{emit.TRIM_BITS - 1}:0]":
                ports.update({bit: bit for bit in TRIM})
            else:
                ports[pin] = net
        found[cell] = ports
    return found


@dataclass
class ArrayPlace:
    plan: ArrayPlan
    left: int
    pitch: int
    # bottom of each row's bottom plate, by row
    row_bottom: list
    width: int
    height: int

    def slot_box(self, column, row):
        return db.Box(self.left + column * self.pitch, self.row_bottom[row],
                      self.left + column * self.pitch + self.width, self.row_bottom[row] + self.height)

    @property
    def right(self):
        return self.left + self.plan.columns * self.pitch - CAP_GAP

    @property
    def bottom(self):
        return min(self.row_bottom)

    @property
    def top(self):
        return max(self.row_bottom) + self.height


@dataclass
class Floorplan:
    """Where every part of gmc_lpf lies, in nm, from the sizes and the outlines of the drawn parts alone."""

    bias: db.Trans
    tracks: dict
    arrays: dict
    buses: dict
    lines: dict
    otas: dict = field(default_factory=dict)
    # where the out bus drops to pass under channel V
    hop_x: int = 0
    top: int = 0
    right: int = 0

    @property
    def area_um2(self):
        return self.right * self.top * 1e-6


def floorplan(capacitors, footprints, outlines, least_channel=0, columns=None):
    """footprints: {unit name: (width, height)} of each unit's bottom plate; outlines: {cell: db.Box} of the drawn
    cells; least_channel: the least x of channel V's first line. The column count that gives the least area is
    taken unless columns is given."""
    if columns is None:
        most = max(cap.units for cap in capacitors.values())
        plans = [floorplan(capacitors, footprints, outlines, least_channel, count) for count in range(1, most + 1)]
        return min(plans, key=lambda plan: (plan.area_um2, plan.arrays["c1"].plan.columns))
    bias = outlines[BIAS]
    # turned left, with its outline's lower left corner on the origin
    bias_trans = db.Trans(*TURN_LEFT, bias.top, -bias.left)
    bias_top = bias.width()
    tracks = {net: bias_top + CHANNEL_GAP + index * TRUNK_PITCH for index, net in enumerate(H_ORDER)}

    plans = array_plans(capacitors, columns)
    arrays, buses = {}, {}
    y = tracks["vss"] + CAP_LIFT
    for name in STACK:
        plan = plans[name]
        width, height = footprints[plan.unit.name]
        rows = [y + index * (height + CAP_GAP) for index in range(plan.rows)]
        if name == "c2":
            # bus on top: row 0 is the highest
            rows.reverse()
        arrays[name] = ArrayPlace(plan, 0, width + CAP_GAP, rows, width, height)
        y = arrays[name].top
        if name == "c2":
            buses["out"] = y + BUS_GAP + BUS // 2
            buses["shield"] = buses["out"] + BUS // 2 + BUS_GAP + SHIELD // 2
            buses["v1"] = buses["shield"] + SHIELD // 2 + BUS_GAP + BUS // 2
            y = buses["v1"] + BUS // 2 + BUS_GAP
    buses["vss"] = arrays["c1"].top + BUS_GAP + BUS // 2

    caps_right = max(array.right for array in arrays.values())
    first = max(caps_right + CAP_CLEARANCE, least_channel)
    lines = {net: first + index * TRUNK_PITCH for index, net in enumerate(V_ORDER)}

    # the transconductors right of the channel, mirrored, ota_gm2 below ota_gm1, centred on the buses
    left = max(lines.values()) + TRUNK_WIDTH // 2 + OTA_CLEARANCE
    heights = outlines[OTA2].height() + OTA_GAP + outlines[OTA1].height()
    stack_top = buses["vss"] + BUS // 2
    low = max(tracks["vss"] + CAP_LIFT, min((buses["out"] + buses["v1"]) // 2 - heights // 2, stack_top - heights))
    otas = {}
    for cell in (OTA2, OTA1):
        box = outlines[cell]
        otas[cell] = db.Trans(*MIRROR, left + box.right, low - box.bottom)
        low += box.height() + OTA_GAP
    placed = Floorplan(bias_trans, tracks, arrays, buses, lines, otas, caps_right + HOP)
    highest = max(buses["vss"] + BUS // 2, *(outlines[cell].transformed(trans).top for cell, trans in otas.items()))
    placed.top = highest + TOP_MARGIN
    placed.right = max(bias.height(), *(outlines[cell].transformed(trans).right for cell, trans in otas.items()))
    return placed


def hop_height(highest, lowest, taken):
    """The highest y from highest down to lowest at least a track pitch from every y taken, or None."""
    for y in sorted({highest, *(y - TRUNK_PITCH for y in taken)}, reverse=True):
        if lowest <= y <= highest and all(abs(y - other) >= TRUNK_PITCH for other in taken):
            return y
    return None


class FilterLayout:
    """gmc_lpf drawn into the builder that holds its three cells."""

    def __init__(self, builder, sizes, cells):
        self.b = builder
        self.sizes = sizes
        self.cells = cells
        self.top = builder.layout.create_cell(emit.FILTER_CELL)
        self.w = Wires(builder, self.top)
        self.nets = port_nets()
        self.units = {unit.name: builder.device_cell(unit.name) for unit in cap_units(sizes.capacitors)}
        self.unit_geometry = {name: builder.geometry[name] for name in self.units}

    def outline(self, cell):
        return self.cells[cell].top.bbox()

    def draw(self):
        outlines = {cell: self.outline(cell) for cell in (BIAS, OTA1, OTA2)}
        footprints = {name: (g.bottom.width(), g.bottom.height()) for name, g in self.unit_geometry.items()}
        # channel V starts right of the vbn risers from the bias, so that their tracks turn up into it
        probe = floorplan(self.sizes.capacitors, footprints, outlines)
        bias_exits = self.exits(BIAS, probe.bias)
        least = 0
        for net in ("vbn2", "vbn1"):
            riser = min(point.x for _, point in bias_exits[net])  # the bias's port is named as the net
            least = max(least, riser + (2 - V_ORDER.index(net)) * TRUNK_PITCH)
        plan = floorplan(self.sizes.capacitors, footprints, outlines, least)
        self.plan = plan
        top = self.top
        for cell, trans in [(BIAS, plan.bias), *plan.otas.items()]:
            top.insert(db.CellInstArray(self.cells[cell].top.cell_index(), trans))
        self.draw_arrays(plan)
        self.draw_bias_risers(plan)
        self.draw_channel_v(plan)
        self.draw_ports(plan)
        return top

    # capacitor arrays

    def draw_arrays(self, plan):
        w = self.w
        for name, array in plan.arrays.items():
            g = self.unit_geometry[array.plan.unit.name]
            cell = self.units[array.plan.unit.name]
            bus = plan.buses[array.plan.node]
            plates, strips = {}, {}
            for _, column, row in array.plan.slots:
                slot = array.slot_box(column, row)
                # mirrored, so that the bottom plate contact lies on the left, with the bottom plate on the slot
                trans = db.Trans(*MIRROR, slot.left + g.bottom.right, slot.bottom - g.bottom.bottom)
                self.top.insert(db.CellInstArray(cell.cell_index(), trans))
                plates.setdefault(column, []).append(g.top.transformed(trans))
                strips.setdefault(column, []).append(g.strip.transformed(trans))
            for column in plates:
                column_plates = sorted(plates[column], key=lambda box: box.bottom)
                x = column_plates[0].center().x
                half = min(BRIDGE, column_plates[0].width()) // 2
                # top plates joined up the column and on to the node's bus
                for lower, upper in zip(column_plates, column_plates[1:]):
                    w.box("met4", db.Box(x - half, lower.top, x + half, upper.bottom))
                if bus > column_plates[-1].top:
                    w.box("met4", db.Box(x - half, column_plates[-1].top, x + half, bus))
                else:
                    w.box("met4", db.Box(x - half, bus, x + half, column_plates[0].bottom))
                # bottom plate contacts joined into one line, run on to the vss track under C2 or the vss bus over C1
                line = strips[column]
                if name == "c2":
                    low, high = plan.tracks["vss"] - TRUNK_WIDTH // 2, max(box.top for box in line)
                else:
                    low, high = min(box.bottom for box in line), plan.buses["vss"] + BUS // 2
                w.box("met4", db.Box(line[0].left, low, line[0].right, high))
            first = strips[0][0]
            if name == "c1":
                # the vss bus over C1, and the shield between the node buses, hang on the first column's line,
                # which runs on down to C2's
                vss = plan.buses["vss"]
                w.box("met4", db.Box(first.left, vss - BUS // 2, array.right, vss + BUS // 2))
                w.box("met4", db.Box(first.left, plan.arrays["c2"].top - 100, first.right, array.bottom + 100))
                shield = plan.buses["shield"]
                caps_right = max(a.right for a in plan.arrays.values())
                w.box("met4", db.Box(first.left, shield - SHIELD // 2, caps_right, shield + SHIELD // 2))
            # the node's bus, from the first column's top plate join to channel V
            start = min(box.left for box in plates[0])
            line_x = plan.lines[array.plan.node]
            if array.plan.node == "v1":
                w.box("met4", db.Box(start, bus - BUS // 2, line_x + TRUNK_WIDTH // 2, bus + BUS // 2))
            else:
                # out passes under the lines left of its own on met3, from a via that draw_channel_v places
                w.box("met4", db.Box(start, bus - BUS // 2, plan.hop_x + TRUNK_WIDTH // 2, bus + BUS // 2))

    # risers from the cells' trunks

    def exits(self, cell, trans):
        """{port: [(local y, the point in the block where a riser along that track leaves the cell)]}."""
        layout = self.cells[cell]
        right = layout.top.bbox().right
        return {port: [(y, trans * db.Point(right, y)) for y in layout.exits[port]] for port in self.nets[cell]}

    def stub(self, cell, trans, port, y):
        """met3 from the port's trunk out to the cell's outline, along its track or tap row y."""
        layout = self.cells[cell]
        box = db.Box(layout.trunk_x[port] - TRUNK_WIDTH // 2, y - TRUNK_WIDTH // 2, layout.top.bbox().right,
                     y + TRUNK_WIDTH // 2)
        self.w.box("met3", box.transformed(trans))

    def draw_bias_risers(self, plan):
        w = self.w
        for port, exits in self.exits(BIAS, plan.bias).items():
            net = self.nets[BIAS][port]
            if net in RISING and net not in ("vbn1", "vbn2"):
                # the riser nearest the channel that still leaves room to turn up into it
                fits = [exit for exit in exits if exit[1].x <= plan.lines[net] - TRUNK_PITCH]
                if not fits:
                    sys.exit(f"place.py: {emit.FILTER_CELL}: no {net} track of {BIAS} lies left of channel V")
                y, point = max(fits, key=lambda exit: exit[1].x)
            else:
                y, point = exits[0]
            self.stub(BIAS, plan.bias, port, y)
            track = plan.tracks[net]
            w.vertical("met3", point.x, point.y - TRUNK_WIDTH // 2, track)
            w.via3(point.x, track)
            # the track, to the left edge for the ports and into channel V for the lines that climb
            ends = [point.x]
            if net in LEFT_PORTS:
                ends.append(TRUNK_WIDTH // 2)
            if net in RISING:
                ends.append(plan.lines[net])
            w.horizontal("met4", min(ends), max(ends), track)

    def draw_channel_v(self, plan):
        w = self.w
        reach = {"v1": [plan.buses["v1"]], "out": [plan.top - TRUNK_WIDTH // 2], "vin": [plan.top - TRUNK_WIDTH // 2]}
        for net in RISING:
            reach[net] = [plan.tracks[net]]
        # a wanted height for each net's riser, so that the lines stay short
        wanted = {"v1": plan.buses["v1"], "out": plan.buses["out"], "vin": plan.top}
        wanted.update({net: plan.tracks[net] for net in RISING})
        risers = {}
        for cell in (OTA2, OTA1):
            trans = plan.otas[cell]
            for port, exits in self.exits(cell, trans).items():
                net = self.nets[cell][port]
                y, point = min(exits, key=lambda exit: abs(exit[1].y - wanted[net]))
                self.stub(cell, trans, port, y)
                x = plan.lines[net]
                w.horizontal("met3", x, point.x - TRUNK_WIDTH // 2, point.y)
                w.via3(x, point.y)
                reach[net].append(point.y)
                risers.setdefault(net, []).append(point.y)
        # the out bus drops beside the arrays to a height that no riser of the lines left of out's takes,
        # and passes under those lines on met3
        under = [y for net in V_ORDER[:V_ORDER.index("out") + 1] for y in risers.get(net, [])]
        hop = hop_height(plan.buses["out"], plan.arrays["c2"].bottom + TRUNK_WIDTH, under)
        if hop is None:
            sys.exit(f"place.py: {emit.FILTER_CELL}: the out bus finds no free height to cross channel V")
        w.vertical("met4", plan.hop_x, hop, plan.buses["out"])
        w.via3(plan.hop_x, hop)
        w.horizontal("met3", plan.hop_x, plan.lines["out"], hop)
        w.via3(plan.lines["out"], hop)
        reach["out"].append(hop)
        for net, ys in reach.items():
            w.vertical("met4", plan.lines[net], min(ys), max(ys))

    def draw_ports(self, plan):
        for net in LEFT_PORTS:
            self.w.label(net, TRUNK_WIDTH // 2, plan.tracks[net])
        for net in TOP_PORTS:
            self.w.label(net, plan.lines[net], plan.top - TRUNK_WIDTH // 2)


def draw(builder, sizes, cells):
    """gmc_lpf from its drawn cells ({name: CellLayout}) and the sizes' capacitors; returns its FilterLayout."""
    layout = FilterLayout(builder, sizes, cells)
    layout.draw()
    return layout
