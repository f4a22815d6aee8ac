import re
import tomllib
from pathlib import Path

import pytest
from sizes_edit import SIZES, committed, sizes_file

from zarif_sizer import emit
from zarif_sizer.errors import SpecificationError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "schematics"
CELLS = ("ota_gm1", "ota_gm2")
PARTS = ("pair", "mirror", "tail")
# just past a limit, relative
STEP = 1e-3

# pin points of the kit's device symbols, unrotated and unflipped
PIN_POINTS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}
CONNECTIONS = {
    "M1": ("pair", {"D": "mirror", "G": "inp", "S": "tail", "B": "vss"}),
    "M2": ("pair", {"D": "out", "G": "inn", "S": "tail", "B": "vss"}),
    "M3": ("mirror", {"D": "mirror", "G": "mirror", "S": "vdd", "B": "vdd"}),
    "M4": ("mirror", {"D": "out", "G": "mirror", "S": "vdd", "B": "vdd"}),
    "M5": ("tail", {"D": "tail", "G": "vbn", "S": "vss", "B": "vss"}),
}
PINS = [("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("ipin", "vbn"), ("iopin", "vdd"), ("iopin", "vss")]

DEVICE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} (-?\d+) (-?\d+) (\d+) (\d+) \{(.*)\}$")
LABEL = re.compile(r"^C \{lab_pin\.sym\} (-?\d+) (-?\d+) \d+ \d+ \{name=\w+ lab=(\w+)\}$")
PIN = re.compile(r"^C \{(ipin|opin|iopin)\.sym\} \S+ \S+ \d+ \d+ \{name=\w+ lab=(\w+)\}$")


def setter(*keys, value):
    def edit(raw):
        table = raw
        for key in keys[:-1]:
            table = table[key]
        table[keys[-1]] = value
    return edit


def remover(*keys):
    def edit(raw):
        table = raw
        for key in keys[:-1]:
            table = table[key]
        del table[keys[-1]]
    return edit


def both_cells(part, key, value):
    def edit(raw):
        for cell in CELLS:
            raw[cell][part][key] = value
    return edit


# committed sizes

def test_committed_sizes_read_back():
    raw = committed()
    sizes = emit.read_sizes(SIZES)
    cells, finger_current_ua = sizes.cells, sizes.finger_current_ua
    assert sorted(cells) == sorted(CELLS)
    for cell in CELLS:
        assert sorted(cells[cell]) == sorted(PARTS)
        for part in PARTS:
            entry = raw[cell][part]
            assert cells[cell][part] == emit.Part(entry["model"], entry["w_um"], entry["l_um"], entry["fingers"])
    assert finger_current_ua > 0
    assert finger_current_ua == raw["bias"]["finger_current_ua"]


def test_toml_writer_round_trips_the_committed_sizes(tmp_path):
    assert tomllib.loads(sizes_file(tmp_path, lambda raw: None).read_text()) == committed()


# bad sizes

def test_missing_sizes_file(tmp_path):
    with pytest.raises(SpecificationError, match="^sizes file .*absent.toml"):
        emit.read_sizes(tmp_path / "absent.toml")


@pytest.mark.parametrize("content", [
    pytest.param("[ota_gm1.pair\nmodel = nfet_01v8_lvt\n", id="toml"),
    pytest.param(b"[ota_gm1]\ngm_us = 44.4\xff\n", id="not-utf8"),
])
def test_garbled_sizes_file(tmp_path, content):
    path = tmp_path / "sizes.toml"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    with pytest.raises(SpecificationError, match="^sizes file"):
        emit.read_sizes(path)


@pytest.mark.parametrize("edit, quantity", [
    pytest.param(remover("ota_gm1"), "ota_gm1", id="missing-cell-1"),
    pytest.param(remover("ota_gm2"), "ota_gm2", id="missing-cell-2"),
    pytest.param(remover("ota_gm1", "mirror"), "ota_gm1.mirror", id="missing-part"),
    pytest.param(remover("ota_gm2", "tail"), "ota_gm2.tail", id="missing-part-2"),
    *[pytest.param(remover("ota_gm1", "pair", key), f"ota_gm1.pair.{key}", id=f"missing-{key}")
      for key in ("model", "w_um", "l_um", "fingers")],
    pytest.param(setter("ota_gm1", "tail", "model", value="nokit_fet"), "ota_gm1.tail.model", id="unknown-model"),
    pytest.param(setter("ota_gm1", "pair", "fingers", value=0), "ota_gm1.pair.fingers", id="fingers-0"),
    pytest.param(setter("ota_gm1", "pair", "fingers", value=2.5), "ota_gm1.pair.fingers", id="fingers-2.5"),
    pytest.param(setter("ota_gm1", "mirror", "w_um", value=emit.MINIMUM_WIDTH_UM * (1 - STEP)),
                 "ota_gm1.mirror.w_um", id="w-under"),
    pytest.param(setter("ota_gm1", "tail", "l_um", value=emit.MINIMUM_LENGTH_UM * (1 - STEP)),
                 "ota_gm1.tail.l_um", id="l-under"),
    pytest.param(setter("bias", "finger_current_ua", value=0.0), "bias.finger_current_ua", id="current-0"),
    pytest.param(setter("bias", "finger_current_ua", value=-2.09), "bias.finger_current_ua", id="current-negative"),
    pytest.param(remover("bias"), "bias", id="missing-bias"),
    pytest.param(remover("bias", "vcm_v"), "bias.vcm_v", id="missing-vcm"),
    pytest.param(setter("bias", "vcm_v", value=0.0), "bias.vcm_v", id="vcm-0"),
    pytest.param(setter("bias", "vcm_v", value=True), "bias.vcm_v", id="vcm-true"),
    pytest.param(setter("bias", "vcm_v", value="0.815"), "bias.vcm_v", id="vcm-text"),
    pytest.param(remover("ota_gm2", "gm_us"), "ota_gm2.gm_us", id="missing-gm"),
    pytest.param(setter("ota_gm1", "gm_us", value=0.0), "ota_gm1.gm_us", id="gm-0"),
    pytest.param(setter("ota_gm2", "pair", "fingers", value=7), "ota_gm2.pair", id="gm2-pair-fewer"),
    pytest.param(setter("ota_gm2", "pair", "fingers", value=9), "ota_gm2.pair", id="gm2-pair-more"),
    pytest.param(setter("ota_gm2", "mirror", "fingers", value=3), "ota_gm2.mirror", id="gm2-mirror-fewer"),
    pytest.param(setter("ota_gm2", "tail", "fingers", value=5), "ota_gm2.tail", id="gm2-tail-more"),
    pytest.param(setter("ota_gm2", "tail", "l_um", value=1.5), "ota_gm2.tail", id="gm2-tail-other-length"),
    pytest.param(setter("ota_gm1", "cascode", value=committed()["ota_gm1"]["mirror"]), "ota_gm1.cascode",
                 id="unknown-part"),
])
def test_bad_sizes(tmp_path, edit, quantity):
    with pytest.raises(SpecificationError, match=f"^{re.escape(quantity)}: "):
        emit.read_sizes(sizes_file(tmp_path, edit))


@pytest.mark.parametrize("part, key, value", [
    ("mirror", "w_um", emit.MINIMUM_WIDTH_UM),
    ("tail", "l_um", emit.MINIMUM_LENGTH_UM),
])
def test_sizes_at_the_limit_pass(tmp_path, part, key, value):
    cells = emit.read_sizes(sizes_file(tmp_path, both_cells(part, key, value))).cells
    for cell in CELLS:
        assert getattr(cells[cell][part], key) == value


# schematic connectivity

def read_schematic(text):
    labels = {}
    for line in text.splitlines():
        match = LABEL.match(line)
        if match:
            point = (int(match.group(1)), int(match.group(2)))
            assert point not in labels, f"two labels at {point}"
            labels[point] = match.group(3)
    devices = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        model, x, y, rotation, flip, attributes = match.groups()
        assert rotation == "0", f"{line} is rotated"
        x, y, mirror = int(x), int(y), -1 if flip == "1" else 1
        properties = dict(field.split("=", 1) for field in attributes.split())
        terminals = {}
        for pin, (dx, dy) in PIN_POINTS[model.split("_")[0]].items():
            point = (x + mirror * dx, y + dy)
            assert point in labels, f"{properties['name']} pin {pin} at {point} has no label"
            terminals[pin] = labels.pop(point)
        devices[properties["name"]] = (model, properties, terminals)
    assert not labels, f"labels on no device pin: {labels}"
    return devices


def pin_labels(text):
    return [match.groups() for match in map(PIN.match, text.splitlines()) if match]


@pytest.fixture(scope="module")
def cells():
    return emit.read_sizes(SIZES).cells


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_devices_and_sizes(cells, cell):
    devices = read_schematic(emit.ota_schematic(cells[cell]))
    assert list(devices) == ["M1", "M2", "M3", "M4", "M5"]
    for name, (model, properties, _) in devices.items():
        part = cells[cell][CONNECTIONS[name][0]]
        assert model == part.model == properties["model"]
        assert float(properties["W"]) == pytest.approx(part.w_um * part.fingers, rel=1e-9)
        assert float(properties["L"]) == pytest.approx(part.l_um, rel=1e-9)
        assert int(properties["nf"]) == part.fingers


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_connectivity(cells, cell):
    devices = read_schematic(emit.ota_schematic(cells[cell]))
    for name, (part, terminals) in CONNECTIONS.items():
        model, _, found = devices[name]
        assert model.startswith("pfet" if part == "mirror" else "nfet")
        assert found == terminals, name


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_pin_order(cells, cell):
    assert pin_labels(emit.ota_schematic(cells[cell])) == PINS


def test_label_reader_sees_swapped_inputs(cells):
    text = emit.ota_schematic(cells["ota_gm1"])
    swapped = text.replace("lab=inp}", "lab=swap}").replace("lab=inn}", "lab=inp}").replace("lab=swap}", "lab=inn}")
    devices = read_schematic(swapped)
    assert devices["M1"][2]["G"] == "inn"
    assert devices["M2"][2]["G"] == "inp"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_matches_the_sizes(cells, cell):
    assert (SCHEMATICS / f"{cell}.sch").read_text() == emit.ota_schematic(cells[cell])
