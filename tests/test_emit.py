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
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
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
LABEL = re.compile(r"^C \{lab_pin\.sym\} (-?\d+) (-?\d+) \d+ \d+ \{name=\w+ lab=([\w\[\]:]+)\}$")
PIN = re.compile(r"^C \{(ipin|opin|iopin)\.sym\} \S+ \S+ \d+ \d+ \{name=\w+ lab=([\w\[\]:]+)\}$")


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


# bias core sizes

BIAS = emit.BIAS_CELL
FIXED_PIECES = len(committed()[BIAS]["resistor"]["fixed_um"])


def test_committed_bias_reads_back():
    raw = committed()[BIAS]
    core = emit.read_sizes(SIZES).bias
    assert core is not None
    assert sorted(core.parts) == sorted(emit.BIAS_PART_MODELS)
    for name, model in emit.BIAS_PART_MODELS.items():
        entry = raw[name]
        assert entry["model"] == model
        assert core.parts[name] == emit.Part(model, entry["w_um"], entry["l_um"], entry["fingers"])
    resistor = raw["resistor"]
    assert [piece.l_um for piece in core.fixed] == resistor["fixed_um"]
    assert [[piece.l_um for piece in pieces] for pieces in core.bits] == [
        resistor[f"bit{bit}_um"] for bit in range(emit.TRIM_BITS)]
    string = list(core.fixed) + [piece for pieces in core.bits for piece in pieces]
    assert {(piece.model, piece.w_um) for piece in string} == {(resistor["model"], resistor["w_um"])}
    divider, isolation = raw["divider"], raw["isolation"]
    assert core.divider == emit.Resistor(divider["model"], divider["w_um"], divider["l_um"])
    assert (core.divider_upper, core.divider_lower) == (divider["upper"], divider["lower"])
    assert core.isolation == emit.Resistor(isolation["model"], isolation["w_um"], isolation["l_um"])
    assert (core.nominal_code, core.resistance_ohm, core.lsb_ohm) == (
        raw["nominal_code"], raw["resistance_ohm"], raw["lsb_ohm"])


def test_sizes_without_a_bias_core(tmp_path):
    sizes = emit.read_sizes(sizes_file(tmp_path, remover(BIAS)))
    assert sizes.bias is None
    assert sorted(sizes.cells) == sorted(CELLS)


UNDER = emit.MINIMUM_RESISTOR_LENGTH_UM * (1 - STEP)


@pytest.mark.parametrize("edit, quantity", [
    pytest.param(setter(BIAS, value=39), BIAS, id="not-a-table"),
    *[pytest.param(remover(BIAS, key), f"{BIAS}.{key}", id=f"missing-{key}")
      for key in ("nominal_code", "resistance_ohm", "lsb_ohm", "switch", "startup_hold", "resistor", "divider",
                  "isolation")],
    pytest.param(remover(BIAS, "core", "fingers"), f"{BIAS}.core.fingers", id="missing-part-key"),
    pytest.param(remover(BIAS, "resistor", "bit3_um"), f"{BIAS}.resistor.bit3_um", id="missing-bit"),
    pytest.param(remover(BIAS, "resistor", "fixed_um"), f"{BIAS}.resistor.fixed_um", id="missing-fixed"),
    pytest.param(remover(BIAS, "resistor", "w_um"), f"{BIAS}.resistor.w_um", id="missing-resistor-width"),
    pytest.param(remover(BIAS, "divider", "upper"), f"{BIAS}.divider.upper", id="missing-upper"),
    pytest.param(remover(BIAS, "divider", "l_um"), f"{BIAS}.divider.l_um", id="missing-divider-length"),
    pytest.param(remover(BIAS, "isolation", "model"), f"{BIAS}.isolation.model", id="missing-isolation-model"),
    pytest.param(setter(BIAS, "trim_code", value=39), f"{BIAS}.trim_code", id="unknown-key"),
    pytest.param(setter(BIAS, "cascode", value=committed()[BIAS]["core"]), f"{BIAS}.cascode", id="unknown-part"),
    pytest.param(setter(BIAS, "resistor", "bit6_um", value=[3.1]), f"{BIAS}.resistor.bit6_um",
                 id="unknown-bit"),
    pytest.param(setter(BIAS, "resistor", "l_um", value=34), f"{BIAS}.resistor.l_um", id="unknown-resistor-key"),
    pytest.param(setter(BIAS, "divider", "units", value=17), f"{BIAS}.divider.units",
                 id="unknown-divider-key"),
    pytest.param(setter(BIAS, "isolation", "fingers", value=2), f"{BIAS}.isolation.fingers",
                 id="unknown-isolation-key"),
    pytest.param(setter(BIAS, "switch", "m", value=4), f"{BIAS}.switch.m",
                 id="unknown-part-key"),
    pytest.param(setter(BIAS, "mirror", "model", value="nfet_01v8_lvt"), f"{BIAS}.mirror.model",
                 id="part-other-model"),
    pytest.param(setter(BIAS, "switch", "model", value="nokit_fet"), f"{BIAS}.switch.model", id="part-unknown-model"),
    pytest.param(setter(BIAS, "resistor", "model", value=emit.DIVIDER_RESISTOR), f"{BIAS}.resistor.model",
                 id="resistor-model"),
    pytest.param(setter(BIAS, "divider", "model", value=emit.CORE_RESISTOR), f"{BIAS}.divider.model",
                 id="divider-model"),
    pytest.param(setter(BIAS, "isolation", "model", value="nokit_res"), f"{BIAS}.isolation.model",
                 id="isolation-model"),
    pytest.param(setter(BIAS, "resistor", "w_um", value=2.85), f"{BIAS}.resistor.w_um", id="resistor-width"),
    pytest.param(setter(BIAS, "divider", "w_um", value=emit.RESISTOR_WIDTHS_UM[emit.CORE_RESISTOR]),
                 f"{BIAS}.divider.w_um", id="divider-width"),
    pytest.param(setter(BIAS, "isolation", "w_um", value=emit.RESISTOR_WIDTHS_UM[emit.DIVIDER_RESISTOR]),
                 f"{BIAS}.isolation.w_um", id="isolation-width"),
    pytest.param(setter(BIAS, "resistor", "fixed_um", FIXED_PIECES - 1, value=UNDER),
                 f"{BIAS}.resistor.fixed_um[{FIXED_PIECES - 1}].l_um", id="fixed-piece-under"),
    pytest.param(setter(BIAS, "resistor", "bit4_um", 1, value=UNDER), f"{BIAS}.resistor.bit4_um[1].l_um",
                 id="bit-piece-under"),
    pytest.param(setter(BIAS, "divider", "l_um", value=UNDER), f"{BIAS}.divider.l_um", id="divider-under"),
    pytest.param(setter(BIAS, "isolation", "l_um", value=UNDER), f"{BIAS}.isolation.l_um", id="isolation-under"),
    pytest.param(setter(BIAS, "resistor", "bit0_um", value=[]), f"{BIAS}.resistor.bit0_um", id="bit-no-pieces"),
    pytest.param(setter(BIAS, "nominal_code", value=2 ** emit.TRIM_BITS), f"{BIAS}.nominal_code", id="code-64"),
    pytest.param(setter(BIAS, "nominal_code", value=-1), f"{BIAS}.nominal_code", id="code-negative"),
    pytest.param(setter(BIAS, "nominal_code", value=39.0), f"{BIAS}.nominal_code", id="code-float"),
    pytest.param(setter(BIAS, "nominal_code", value="39"), f"{BIAS}.nominal_code", id="code-text"),
    pytest.param(setter(BIAS, "lsb_ohm", value="992.01"), f"{BIAS}.lsb_ohm", id="lsb-text"),
    pytest.param(setter(BIAS, "resistance_ohm", value=True), f"{BIAS}.resistance_ohm", id="resistance-true"),
    pytest.param(setter(BIAS, "resistance_ohm", value=0.0), f"{BIAS}.resistance_ohm", id="resistance-0"),
    pytest.param(setter(BIAS, "resistor", "fixed_um", value="34"), f"{BIAS}.resistor.fixed_um", id="fixed-text"),
    pytest.param(setter(BIAS, "resistor", "bit0_um", 0, value="3.1"), f"{BIAS}.resistor.bit0_um[0].l_um",
                 id="piece-text"),
    pytest.param(setter(BIAS, "divider", "upper", value="6"), f"{BIAS}.divider.upper", id="upper-text"),
    pytest.param(setter(BIAS, "divider", "lower", value=0), f"{BIAS}.divider.lower", id="lower-0"),
])
def test_bad_bias_sizes(tmp_path, edit, quantity):
    with pytest.raises(SpecificationError, match=f"^{re.escape(quantity)}: "):
        emit.read_sizes(sizes_file(tmp_path, edit))


@pytest.mark.parametrize("keys, value, read", [
    pytest.param(("resistor", "fixed_um", FIXED_PIECES - 1), emit.MINIMUM_RESISTOR_LENGTH_UM,
                 lambda core: core.fixed[-1].l_um, id="fixed-piece"),
    pytest.param(("resistor", "bit4_um", 1), emit.MINIMUM_RESISTOR_LENGTH_UM, lambda core: core.bits[4][1].l_um,
                 id="bit-piece"),
    pytest.param(("divider", "l_um"), emit.MINIMUM_RESISTOR_LENGTH_UM, lambda core: core.divider.l_um,
                 id="divider"),
    pytest.param(("isolation", "l_um"), emit.MINIMUM_RESISTOR_LENGTH_UM, lambda core: core.isolation.l_um,
                 id="isolation"),
    pytest.param(("nominal_code",), 2 ** emit.TRIM_BITS - 1, lambda core: core.nominal_code, id="code-63"),
    pytest.param(("nominal_code",), 0, lambda core: core.nominal_code, id="code-0"),
])
def test_bias_sizes_at_the_limit_pass(tmp_path, keys, value, read):
    core = emit.read_sizes(sizes_file(tmp_path, setter(BIAS, *keys, value=value))).bias
    assert read(core) == value


# bias schematic

BIAS_PINS = [("opin", "vbn1"), ("opin", "vbn2"), ("ipin", "trim[5:0]"), ("iopin", "vdd"), ("iopin", "vss")]


@pytest.fixture(scope="module")
def core():
    return emit.read_sizes(SIZES).bias


def test_bias_schematic_transistors(core):
    devices = read_schematic(emit.bias_schematic(core))
    transistors = emit.bias_transistors(core)
    assert len({name for name, *_ in transistors}) == len(transistors)
    for name, part, drain, gate, source, bulk in transistors:
        assert name in devices, f"the schematic has no {name}"
        model, properties, terminals = devices[name]
        assert model == part.model == properties["model"], name
        assert float(properties["W"]) == pytest.approx(part.w_um * part.fingers, rel=1e-9), name
        assert float(properties["L"]) == pytest.approx(part.l_um, rel=1e-9), name
        assert int(properties["nf"]) == part.fingers, name
        assert terminals == {"D": drain, "G": gate, "S": source, "B": bulk}, name


def test_bias_schematic_resistors(core):
    devices = read_schematic(emit.bias_schematic(core))
    resistors = emit.bias_resistors(core)
    assert set(devices) == {name for name, *_ in emit.bias_transistors(core)} | {name for name, *_ in resistors}
    for name, resistor, plus, minus, body in resistors:
        model, properties, terminals = devices[name]
        assert model == resistor.model == properties["model"], name
        assert float(properties["L"]) == pytest.approx(resistor.l_um, rel=1e-9), name
        assert terminals == {"P": plus, "M": minus, "B": body}, name


def test_bias_schematic_has_no_multipliers(core):
    text = emit.bias_schematic(core)
    multipliers = re.findall(r"(?<![\w])(?:m|mult)=([^\s}]+)", text)
    assert multipliers
    assert set(multipliers) == {"1"}


def test_bias_schematic_pin_order(core):
    assert pin_labels(emit.bias_schematic(core)) == BIAS_PINS


def test_committed_bias_schematic_matches_the_sizes(core):
    assert (SCHEMATICS / f"{BIAS}.sch").read_text() == emit.bias_schematic(core)
