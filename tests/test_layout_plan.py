import dataclasses
import sys
from collections import Counter
from pathlib import Path

import pytest
from sizes_edit import SIZES, sizes_file
from test_startup_bench import divider_nodes

from zarif_sizer import emit

ROOT = Path(__file__).resolve().parent.parent
LAYOUT_SIZES = ROOT / "tests" / "cases" / "sizes_layout.toml"
CELLS = ("ota_gm1", "ota_gm2")

sys.path.insert(0, str(ROOT / "layout"))
import drawing  # noqa: E402
import ota_cell  # noqa: E402
import place  # noqa: E402


def terminals(slot):
    return slot.gate, slot.source, slot.drain


def shape(slot):
    return slot.device.model, slot.device.w_um, slot.device.l_um


def check_dummies(row, entry, net):
    for dummy in (row.slots[0], row.slots[-1]):
        assert dummy.device.fingers == 1
        assert terminals(dummy) == (net, net, net)
        assert shape(dummy) == (entry.model, entry.w_um, entry.l_um)


@pytest.fixture(scope="module")
def sizes():
    return place.read_sizes(LAYOUT_SIZES)


@pytest.fixture(scope="module")
def rows(sizes):
    return place.cell_rows(sizes)


def tail_rows(rows, cell):
    return rows[cell][:-2]


# rows of each cell

@pytest.mark.parametrize("cell", CELLS)
def test_well_on_the_mirror_row_only(rows, cell):
    assert [row.well for row in rows[cell]] == [False] * (len(rows[cell]) - 1) + [True]


@pytest.mark.parametrize("cell", CELLS)
def test_tail_rows_are_equal_and_hold_the_tail(sizes, rows, cell):
    entry = sizes.cells[cell]["tail"]
    tails = tail_rows(rows, cell)
    assert len(tails) > 1
    for row in tails:
        assert len(row.slots) == 3
        check_dummies(row, entry, "vss")
        device = row.slots[1]
        assert terminals(device) == ("vbn", "vss", "tail")
        assert shape(device) == (entry.model, entry.w_um, entry.l_um)
        assert device.device.fingers <= drawing.FOLD_MOST
        assert row == tails[0]
    assert sum(row.slots[1].device.fingers for row in tails) == entry.fingers


def test_tail_rows_hold_every_tail_finger():
    cells = emit.read_sizes(SIZES).cells
    for cell in CELLS:
        fingers = cells[cell]["tail"].fingers
        tails = ota_cell.ota_rows(cells[cell])[:-2]
        assert len(tails) == fingers // drawing.fold(fingers)
        assert sum(row.slots[1].device.fingers for row in tails) == fingers


@pytest.mark.parametrize("fingers, per_row", [
    (1, 1), (12, 12), (16, 8), (32, 8), (18, 9), (36, 9), (24, 12), (15, 5), (30, 10),
])
def test_fold(fingers, per_row):
    assert drawing.fold(fingers) == per_row


@pytest.mark.parametrize("fingers", [13, 17, 26])
def test_fold_refuses_unequal_rows(fingers):
    with pytest.raises(SystemExit, match=f"{fingers} fingers do not fold"):
        drawing.fold(fingers)


@pytest.mark.parametrize("cell", CELLS)
def test_pair_row_is_abba(sizes, rows, cell):
    pair = rows[cell][-2]
    entry = sizes.cells[cell]["pair"]
    assert len(pair.slots) == 6
    check_dummies(pair, entry, "vss")
    halves = {("inp", "mirror"): "A", ("inn", "out"): "B"}
    active = pair.slots[1:-1]
    assert [halves.get((slot.gate, slot.drain)) for slot in active] == ["A", "B", "B", "A"]
    for slot in active:
        assert slot.source == "tail"
        assert slot.device.fingers == entry.fingers // 2
        assert shape(slot) == (entry.model, entry.w_um, entry.l_um)


@pytest.mark.parametrize("cell", CELLS)
def test_mirror_row_interdigitated(sizes, rows, cell):
    mirror = rows[cell][-1]
    entry = sizes.cells[cell]["mirror"]
    assert len(mirror.slots) == 2 * entry.fingers + 2
    check_dummies(mirror, entry, "vdd")
    active = mirror.slots[1:-1]
    assert [slot.drain for slot in active] == ["mirror", "out"] * entry.fingers
    for slot in active:
        assert (slot.gate, slot.source) == ("mirror", "vdd")
        assert slot.device.fingers == 1
        assert shape(slot) == (entry.model, entry.w_um, entry.l_um)


def fingers(slots):
    return [slot.device.fingers for slot in slots]


def test_gm2_rows_double_gm1(rows):
    tails1, tails2 = (tail_rows(rows, cell) for cell in CELLS)
    assert len(tails2) == 2 * len(tails1)
    assert tails2[0] == tails1[0]
    (pair1, mirror1), (pair2, mirror2) = ([row.slots[1:-1] for row in rows[cell][-2:]] for cell in CELLS)
    assert len(pair2) == len(pair1)
    assert fingers(pair2) == [2 * count for count in fingers(pair1)]
    assert len(mirror2) == 2 * len(mirror1)
    assert set(fingers(mirror1)) == set(fingers(mirror2)) == {1}


@pytest.mark.parametrize("fingers", [3, 5])
def test_odd_pair_fingers_exit(sizes, fingers):
    cell = dict(sizes.cells["ota_gm1"], pair=dataclasses.replace(sizes.cells["ota_gm1"]["pair"], fingers=fingers))
    with pytest.raises(SystemExit, match="even finger count"):
        ota_cell.ota_rows(cell)


# rows of bias_gm

@pytest.fixture(scope="module")
def bias(rows):
    return rows[emit.BIAS_CELL]


def slots_of(rows):
    return [slot for row in rows if isinstance(row, drawing.Row) for slot in row.slots]


def test_every_bias_transistor_in_the_rows(sizes, bias):
    slots = slots_of(bias)
    for name, part, drain, gate, source, _ in emit.bias_transistors(sizes.bias):
        mine = [slot for slot in slots if slot.instance == name]
        assert mine, name
        for slot in mine:
            assert terminals(slot) == (gate, source, drain), name
            assert shape(slot) == (part.model, part.w_um, part.l_um), name
        assert sum(fingers(mine)) == part.fingers, name
    names = {name for name, *_ in emit.bias_transistors(sizes.bias)}
    for slot in slots:
        if slot.instance not in names:
            assert slot.instance == "" and terminals(slot) in (("vss",) * 3, ("vdd",) * 3)


def test_every_bias_resistor_once(sizes, bias):
    bars = [bar for row in bias if isinstance(row, drawing.BarRow) for bar in row.bars]
    resistors = emit.bias_resistors(sizes.bias)
    assert Counter(bar.instance for bar in bars) == Counter(name for name, *_ in resistors)
    placed = {bar.instance: bar for bar in bars}
    for name, resistor, plus, minus, _ in resistors:
        bar = placed[name]
        assert (bar.model, bar.w_um, bar.l_um) == (resistor.model, resistor.w_um, resistor.l_um)
        assert {bar.bottom, bar.top} == {plus, minus}


def test_bars_in_series_meet_at_one_end(bias):
    for row in bias:
        if isinstance(row, drawing.BarRow):
            joined = {net for _, _, net in drawing.bridges(row.bars)}
            assert row.local <= joined
            for left, right in zip(row.bars, row.bars[1:]):
                shared = {left.bottom, left.top} & {right.bottom, right.top}
                assert all(net in joined for net in shared)


def test_divider_nodes_keep_their_names_after_extraction(sizes, bias):
    """The start-up bench probes every inner node of the VCM divider after extraction. A node that stays on its bar
    row gets a label on its bridge, and one that reaches a transistor is matched by lvs."""
    local = set().union(*(row.local for row in bias if isinstance(row, drawing.BarRow)))
    touched = {net for _, _, drain, gate, source, _ in emit.bias_transistors(sizes.bias)
               for net in (drain, gate, source)}
    divider = divider_nodes(sizes.bias)
    assert len(divider) == sizes.bias.divider_upper + sizes.bias.divider_lower - 1
    for node in divider:
        assert (node in local) != (node in touched), node
    assert "vce" in touched


def row_of(rows, instance):
    return next(row for row in rows if isinstance(row, drawing.Row) and
                any(slot.instance == instance for slot in row.slots))


@pytest.mark.parametrize("centre, sides", [("MN1", "MN2"), ("MC1", "MC2")])
def test_core_pairs_common_centroid(sizes, bias, centre, sides):
    row = row_of(bias, centre)
    assert [slot.instance for slot in row.slots] == ["", sides, centre, sides, ""]
    assert row.slots[1] == row.slots[3]
    check_dummies(row, sizes.bias.parts["wide"], "vss")


def test_pfet_mirror_interdigitated(sizes, bias):
    row = row_of(bias, "MP1")
    names = [slot.instance for slot in row.slots]
    start = names.index("MP1") - 1
    count = 2 * sizes.bias.parts["mirror"].fingers
    group = row.slots[start:start + count + 2]
    assert [slot.instance for slot in group[1:-1]] == ["MP1", "MP2"] * (count // 2)
    assert [terminals(slot) for slot in (group[0], group[-1])] == [("vdd",) * 3] * 2


def test_bias_pfet_rows_on_top(bias):
    wells = [row.well for row in bias]
    assert wells == sorted(wells)
    for row in bias:
        if isinstance(row, drawing.Row):
            assert {slot.device.model[:4] for slot in row.slots} == {"pfet" if row.well else "nfet"}


# device list

def test_device_list_names_each_variant_once(tmp_path, sizes, rows):
    path = tmp_path / "layout" / "devices.txt"
    place.write_device_list(sizes, path)
    lines = path.read_text().splitlines()
    names = [line.split()[1] for line in lines]
    assert len(names) == len(set(names))
    drawn = {cell.name for cell_rows in rows.values() for row in cell_rows for cell in drawing.row_cells(row)}
    units = {drawing.capacitor_name(cap.model, cap.w_um, cap.l_um) for cap in sizes.capacitors.values()}
    assert set(names) == drawn | units | {"ptap", "ntap"}
    assert {
        "mos nfet_lvt_w4_l4_nf8 nfet_01v8_lvt 4 4 8",
        "mos pfet_lvt_w2_l1_nf1 pfet_01v8_lvt 2 1 1",
        "res res_high_po_1p41_l34p02 res_high_po_1p41 1.41 34.02",
        "res res_xhigh_po_0p35_l40 res_xhigh_po_0p35 0.35 40",
        "tap ptap p",
        "tap ntap n",
    } <= set(lines)


def test_device_name():
    assert drawing.device_name("nfet_01v8_lvt", 0.42, 0.35, 2) == "nfet_lvt_w0p42_l0p35_nf2"


def rename_part(raw):
    raw["ota_gm1"]["mirorr"] = raw["ota_gm1"].pop("mirror")


def add_part(raw):
    raw["ota_gm1"]["cascode"] = dict(raw["ota_gm1"]["mirror"])


@pytest.mark.parametrize("edit, message", [
    pytest.param(lambda raw: raw.pop("ota_gm2"), r"ota_gm2: no \[ota_gm2\] table", id="missing-cell"),
    pytest.param(lambda raw: raw["ota_gm1"].pop("mirror"), r"ota_gm1\.mirror: is missing", id="missing-part"),
    pytest.param(rename_part, r"ota_gm1\.mirorr: is not one of", id="misspelt-part"),
    pytest.param(add_part, r"ota_gm1\.cascode: is not one of", id="unknown-part"),
    pytest.param(lambda raw: raw["ota_gm2"]["tail"].pop("fingers"), r"ota_gm2\.tail\.fingers: is missing",
                 id="missing-key"),
    pytest.param(lambda raw: raw.pop("bias_gm", None), r"has no \[bias_gm\] table", id="missing-bias"),
])
def test_bad_sizes_exit(tmp_path, edit, message):
    with pytest.raises(SystemExit, match=message):
        place.read_sizes(sizes_file(tmp_path, edit))


def test_missing_sizes_file_exits(tmp_path):
    with pytest.raises(SystemExit, match="place.py: sizes file .*absent.toml"):
        place.read_sizes(tmp_path / "absent.toml")


def test_garbled_sizes_file_exits(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[ota_gm1.pair\nfingers = 4\n")
    with pytest.raises(SystemExit, match="place.py: sizes file .*sizes.toml"):
        place.read_sizes(path)
