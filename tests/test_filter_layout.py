import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest
from sizes_edit import sizes_file

from zarif_sizer import emit

ROOT = Path(__file__).resolve().parent.parent
LAYOUT_SIZES = ROOT / "tests" / "cases" / "sizes_layout.toml"
COMMITTED_SIZES = ROOT / "design" / "gmc_lpf.sizes.toml"

sys.path.insert(0, str(ROOT / "layout"))
import bias_cell  # noqa: E402
import drawing  # noqa: E402
import filter_cell  # noqa: E402
import ota_cell  # noqa: E402
import place  # noqa: E402

# outlines of the drawn cells, in nm, near those that the generators give; the plan needs nothing else from them
OUTLINES = {
    "bias_gm": db.Box(-480, 570, 84160, 200275),
    "ota_gm1": db.Box(-425, 570, 54295, 33125),
    "ota_gm2": db.Box(-425, 570, 56495, 43125),
}


def footprints(capacitors):
    """Bottom plate of each unit as Magic's generator draws it: 0.2 um round the cap, and its contact on the right."""
    return {unit.name: (round(unit.w_um * 1000) + 2060, round(unit.l_um * 1000) + 400)
            for unit in filter_cell.cap_units(capacitors)}


@pytest.fixture(scope="module", params=[LAYOUT_SIZES, COMMITTED_SIZES], ids=["layout-case", "committed"])
def capacitors(request):
    return place.read_sizes(request.param).capacitors


@pytest.fixture(scope="module")
def plan(capacitors):
    return filter_cell.floorplan(capacitors, footprints(capacitors), OUTLINES)


# arrays

@pytest.mark.parametrize("count, most, shape", [
    (8, 4, (4, 2)), (8, 5, (4, 2)), (8, 8, (8, 1)), (6, 4, (3, 2)), (11, 4, (4, 3)), (12, 5, (4, 3)),
    (7, 3, (3, 3)), (5, 1, (1, 5)), (1, 4, (1, 1)), (6, 0, (1, 6)),
])
def test_array_shape(count, most, shape):
    assert filter_cell.array_shape(count, most) == shape


@pytest.mark.parametrize("most", range(1, 13))
def test_every_unit_placed_once_on_its_node(capacitors, most):
    plans = filter_cell.array_plans(capacitors, most)
    placed = Counter((instance, plan.node) for plan in plans.values() for instance, _, _ in plan.slots)
    assert placed == Counter((name, node) for name, _, node in emit.capacitor_units(capacitors))
    assert set(placed.values()) == {1}


@pytest.mark.parametrize("most", range(1, 13))
def test_arrays_follow_the_sizes(capacitors, most):
    for name, plan in filter_cell.array_plans(capacitors, most).items():
        cap = capacitors[name]
        assert (plan.unit.model, plan.unit.w_um, plan.unit.l_um) == (cap.model, cap.w_um, cap.l_um)
        assert len(plan.slots) == cap.units
        assert plan.node == emit.CAPACITOR_NODES[name]
        assert plan.columns <= max(1, most)
        # no empty row, no slot twice, and every column unbroken from the bus row
        assert (plan.rows - 1) * plan.columns < cap.units <= plan.rows * plan.columns
        slots = [(column, row) for _, column, row in plan.slots]
        assert len(set(slots)) == len(slots)
        for column in range(plan.columns):
            rows = sorted(row for c, row in slots if c == column)
            assert rows == list(range(len(rows)))


def test_capacitor_units_follow_a_changed_table(tmp_path):
    def edit(raw):
        raw["gmc_lpf"]["c1"].update(units=12, w_um=17.5, l_um=21)
        raw["gmc_lpf"]["c2"].update(units=6)
    capacitors = place.read_sizes(sizes_file(tmp_path, edit)).capacitors
    plans = filter_cell.array_plans(capacitors, 4)
    assert len(plans["c1"].slots) == 12 and (plans["c1"].unit.w_um, plans["c1"].unit.l_um) == (17.5, 21)
    assert len(plans["c2"].slots) == 6


# floorplan

def slot_boxes(plan):
    return [(array.plan.node, array.slot_box(column, row))
            for array in plan.arrays.values() for _, column, row in array.plan.slots]


def test_units_apart_and_inside_the_block(plan):
    boxes = slot_boxes(plan)
    outline = db.Box(0, 0, plan.right, plan.top)
    for index, (_, box) in enumerate(boxes):
        assert outline.contains(box.p1) and outline.contains(box.p2)
        for _, other in boxes[index + 1:]:
            # bottom plates keep the generator's spacing, so each cap stays 1.34 um from the next bottom plate
            assert not box.enlarged(filter_cell.CAP_GAP // 2 - 1, filter_cell.CAP_GAP // 2 - 1).overlaps(other)


def test_nothing_under_or_beside_the_arrays_but_their_own(plan):
    cells = [OUTLINES["bias_gm"].transformed(plan.bias)]
    cells += [OUTLINES[cell].transformed(trans) for cell, trans in plan.otas.items()]
    for _, box in slot_boxes(plan):
        for cell in cells:
            assert not box.overlaps(cell)
    # the arrays stand clear of the bias, its resistor bars included, by the whole of channel H
    bias_top = cells[0].top
    lowest = min(array.bottom for array in plan.arrays.values())
    assert lowest - bias_top > len(filter_cell.H_ORDER) * drawing.TRUNK_PITCH


def test_bias_turned_along_the_bottom(plan):
    bias = OUTLINES["bias_gm"].transformed(plan.bias)
    assert (bias.left, bias.bottom) == (0, 0)
    assert (bias.width(), bias.height()) == (OUTLINES["bias_gm"].height(), OUTLINES["bias_gm"].width())
    # trunks, on the cell's right side, face channel H
    trunk_side = db.Point(OUTLINES["bias_gm"].right, OUTLINES["bias_gm"].center().y)
    assert (plan.bias * trunk_side).y == bias.top


def test_channels_between_their_parts(plan):
    otas = [OUTLINES[cell].transformed(trans) for cell, trans in plan.otas.items()]
    caps_right = max(array.right for array in plan.arrays.values())
    xs = [plan.lines[net] for net in filter_cell.V_ORDER]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)
    assert caps_right + filter_cell.HOP < xs[0] and xs[-1] < min(ota.left for ota in otas)
    ys = [plan.tracks[net] for net in filter_cell.H_ORDER]
    assert ys == sorted(ys)
    assert OUTLINES["bias_gm"].transformed(plan.bias).top < ys[0]
    assert ys[-1] < min(array.bottom for array in plan.arrays.values())


def test_trim_lines_stay_below_the_other_tracks():
    order = filter_cell.H_ORDER
    assert order[:emit.TRIM_BITS] == filter_cell.TRIM
    assert order[-1] == "vss"
    # vdd between the trim bits and the bias lines
    assert order[emit.TRIM_BITS] == "vdd"


def test_climbing_lines_nest():
    rising = filter_cell.RISING
    assert set(rising) == {"vss", "vdd", "vbn1", "vbn2"}
    assert [filter_cell.H_ORDER.index(net) for net in rising] == sorted(
        (filter_cell.H_ORDER.index(net) for net in rising), reverse=True)


def test_signal_buses_meet_between_the_arrays(plan):
    c2, c1 = plan.arrays["c2"], plan.arrays["c1"]
    assert c2.top < plan.buses["out"] < plan.buses["shield"] < plan.buses["v1"] < c1.bottom
    assert plan.buses["vss"] > c1.top


def test_otas_mirrored_towards_the_channel(plan):
    for cell, trans in plan.otas.items():
        trunk_side = db.Point(OUTLINES[cell].right, OUTLINES[cell].center().y)
        assert (trans * trunk_side).x == OUTLINES[cell].transformed(trans).left
    ota2, ota1 = (OUTLINES[cell].transformed(plan.otas[cell]) for cell in ("ota_gm2", "ota_gm1"))
    assert ota2.top < ota1.bottom


def test_floorplan_takes_the_least_area(capacitors, plan):
    most = max(cap.units for cap in capacitors.values())
    areas = [filter_cell.floorplan(capacitors, footprints(capacitors), OUTLINES, columns=count).area_um2
             for count in range(1, most + 1)]
    assert plan.area_um2 == min(areas)
    assert plan.area_um2 < 60000


def test_channel_moves_right_of_a_late_riser(capacitors):
    late = filter_cell.floorplan(capacitors, footprints(capacitors), OUTLINES, least_channel=300000)
    assert late.lines["v1"] == 300000


@pytest.mark.parametrize("highest, lowest, taken, found", [
    (10000, 0, [], 10000),
    (10000, 0, [10000], 10000 - drawing.TRUNK_PITCH),
    (10000, 0, [10400, 9600], 9600 - drawing.TRUNK_PITCH),
    (10000, 9500, [10000], None),
])
def test_hop_height(highest, lowest, taken, found):
    assert filter_cell.hop_height(highest, lowest, taken) == found


def test_port_nets_cover_the_block():
    nets = filter_cell.port_nets()
    assert set(nets) == {"ota_gm1", "ota_gm2", "bias_gm"}
    assert set(nets["bias_gm"]) == set(bias_cell.PORTS)
    assert set(nets["ota_gm1"]) == set(nets["ota_gm2"]) == set(ota_cell.PORTS)
    block = {net for ports in nets.values() for net in ports.values()}
    pins = {pin for pin, _ in emit.FILTER_PINS if ":" not in pin} | set(filter_cell.TRIM)
    assert pins <= block
    assert block - pins == {"v1", "vbn1", "vbn2"}
    assert set(filter_cell.LEFT_PORTS) | set(filter_cell.TOP_PORTS) == pins
    assert set(filter_cell.V_ORDER) == {"v1", "out", "vin", "vss", "vdd", "vbn1", "vbn2"}


# device list and bad tables

def test_device_list_holds_each_unit(tmp_path, capacitors):
    sizes = place.read_sizes(LAYOUT_SIZES)
    path = tmp_path / "devices.txt"
    place.write_device_list(sizes, path)
    lines = path.read_text().splitlines()
    for name in emit.CAPACITORS:
        cap = sizes.capacitors[name]
        unit = drawing.CapUnit(cap.model, cap.w_um, cap.l_um)
        assert f"cap {unit.name} {cap.model} {cap.w_um:g} {cap.l_um:g} {unit.coverage}" in lines


@pytest.mark.parametrize("w_um", [2, 2.4, 5, 23.3, 28.94, 30])
def test_top_plate_strip(w_um):
    unit = drawing.CapUnit("cap_mim_m3_1", w_um, 20)
    usable = w_um - 2 * drawing.CAP_CONTACT_INSET_UM
    assert 0 < unit.coverage <= 100
    assert unit.coverage == 100 or usable * unit.coverage / 100 >= drawing.TOP_PLATE_STRIP_UM
    assert usable * (unit.coverage - 1) / 100 < drawing.TOP_PLATE_STRIP_UM


def cap_entry(name, **values):
    def edit(raw):
        raw["gmc_lpf"][name].update(values)
    return edit


@pytest.mark.parametrize("edit, message", [
    pytest.param(lambda raw: raw.pop("gmc_lpf"), r"has no \[gmc_lpf\] capacitor tables", id="no-table"),
    pytest.param(lambda raw: raw["gmc_lpf"].pop("c2"), r"gmc_lpf\.c2: is missing", id="missing-c2"),
    pytest.param(cap_entry("c1", model="cap_mim_m3_2"), r"gmc_lpf\.c1\.model: 'cap_mim_m3_2' is not cap_mim_m3_1",
                 id="model"),
    pytest.param(cap_entry("c1", w_um=31), r"gmc_lpf\.c1\.w_um: must lie from 2 to 30", id="too-wide"),
    pytest.param(cap_entry("c2", l_um=1.5), r"gmc_lpf\.c2\.l_um: must lie from 2 to 30", id="too-short"),
    pytest.param(cap_entry("c2", units=0), r"gmc_lpf\.c2\.units: must be a whole number of at least 1", id="no-units"),
    pytest.param(cap_entry("c1", units=2.5), r"gmc_lpf\.c1\.units: must be a whole number", id="part-unit"),
    pytest.param(cap_entry("c1", value_pf=10), r"gmc_lpf\.c1\.value_pf: is not one of", id="unknown-key"),
])
def test_bad_capacitor_table_exits(tmp_path, edit, message):
    with pytest.raises(SystemExit, match="place.py: .*" + message):
        place.read_sizes(sizes_file(tmp_path, edit))
