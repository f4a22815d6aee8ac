import dataclasses
import importlib.util
import sys
from pathlib import Path

import pytest
from sizes_edit import SIZES, sizes_file

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ota_gm1", "ota_gm2")


def load_place():
    spec = importlib.util.spec_from_file_location("place", ROOT / "layout" / "place.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


place = load_place()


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
    return place.read_sizes(SIZES)


@pytest.fixture(scope="module")
def rows(sizes):
    return {cell: place.ota_rows(sizes[cell]) for cell in CELLS}


# rows of each cell

@pytest.mark.parametrize("cell", CELLS)
def test_three_rows_with_the_well_on_the_mirror(rows, cell):
    assert len(rows[cell]) == 3
    assert [row.well for row in rows[cell]] == [False, False, True]


@pytest.mark.parametrize("cell", CELLS)
def test_tail_row(sizes, rows, cell):
    tail = rows[cell][0]
    entry = sizes[cell]["tail"]
    assert len(tail.slots) == 3
    check_dummies(tail, entry, "vss")
    device = tail.slots[1]
    assert terminals(device) == ("vbn", "vss", "tail")
    assert device.device.fingers == entry.fingers
    assert shape(device) == (entry.model, entry.w_um, entry.l_um)


@pytest.mark.parametrize("cell", CELLS)
def test_pair_row_is_abba(sizes, rows, cell):
    pair = rows[cell][1]
    entry = sizes[cell]["pair"]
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
    mirror = rows[cell][2]
    entry = sizes[cell]["mirror"]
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
    (tail1, pair1, mirror1), (tail2, pair2, mirror2) = ([row.slots[1:-1] for row in rows[cell]] for cell in CELLS)
    for one, two in ((tail1, tail2), (pair1, pair2)):
        assert len(two) == len(one)
        assert fingers(two) == [2 * count for count in fingers(one)]
    assert len(mirror2) == 2 * len(mirror1)
    assert set(fingers(mirror1)) == set(fingers(mirror2)) == {1}


@pytest.mark.parametrize("fingers", [3, 5])
def test_odd_pair_fingers_exit(sizes, fingers):
    cell = dict(sizes["ota_gm1"], pair=dataclasses.replace(sizes["ota_gm1"]["pair"], fingers=fingers))
    with pytest.raises(SystemExit, match="even finger count"):
        place.ota_rows(cell)


# device list

def test_device_list_names_each_variant_once(tmp_path):
    path = tmp_path / "layout" / "devices.txt"
    place.write_device_list(place.read_sizes(SIZES), path)
    lines = path.read_text().splitlines()
    assert len(lines) == len(set(lines))
    assert sorted(lines) == sorted([
        "mos nfet_lvt_w4_l1_nf1 nfet_01v8_lvt 4 1 1",
        "mos nfet_lvt_w4_l1p5_nf1 nfet_01v8_lvt 4 1.5 1",
        "mos nfet_lvt_w4_l1p5_nf3 nfet_01v8_lvt 4 1.5 3",
        "mos pfet_lvt_w2_l1_nf1 pfet_01v8_lvt 2 1 1",
        "mos nfet_lvt_w4_l1_nf2 nfet_01v8_lvt 4 1 2",
        "mos nfet_lvt_w4_l1p5_nf6 nfet_01v8_lvt 4 1.5 6",
        "tap ptap p",
        "tap ntap n",
    ])


def test_device_name():
    assert place.device_name("nfet_01v8_lvt", 0.42, 0.35, 2) == "nfet_lvt_w0p42_l0p35_nf2"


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
