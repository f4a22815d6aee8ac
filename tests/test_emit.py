import dataclasses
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
    "cap": {"c0": (0, -30), "c1": (0, 30)},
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


def test_reader_takes_ota2_that_is_not_ota1_doubled(tmp_path):
    # the doubling rule is a test of the committed sizes, so that a planted width swap is built and judged
    def swap(raw):
        raw["ota_gm1"], raw["ota_gm2"] = raw["ota_gm2"], raw["ota_gm1"]
    cells = emit.read_sizes(sizes_file(tmp_path, swap)).cells
    assert cells["ota_gm1"]["tail"].fingers == 2 * cells["ota_gm2"]["tail"].fingers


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


# bias schematic placement

TITLE = re.compile(r"^T \{([^}]*)\} -?\d+ -?\d+ 0 0 0\.4 0\.4 \{\}$", re.M)
GROUPS = {"pfet mirror", "core", "trim string", "reference", "vcm divider", "start-up"}
MIRROR_ROW = ("MP1", "MP2", "MP3", "MP4")
CORE_NFETS = ("MC1", "MN1", "MC2", "MN2", "MV")
# widest column band of the string and its switches
STRING_BAND = 300


def read_places(text):
    places = {}
    for match in filter(None, map(DEVICE.match, text.splitlines())):
        name = re.search(r"\bname=(\w+)", match.group(6)).group(1)
        places[name] = (int(match.group(2)), int(match.group(3)))
    return places, set(TITLE.findall(text))


def placement_faults(core, places, titles):
    """The ways in which the bias schematic is not drawn by function. Schematic y grows downwards."""
    faults = []
    if max(places[name][1] for name in MIRROR_ROW) >= min(places[name][1] for name in CORE_NFETS):
        faults.append("the pfet mirror row is not above the core")
    if places["MC1"][1] >= places["MN1"][1] or places["MC2"][1] >= places["MN2"][1]:
        faults.append("a cascode is not above its core device")
    string = [name for name, *_ in emit.bias_resistors(core) if name.startswith(("RF", "RB"))]
    switches = [f"MS{bit}" for bit in range(emit.TRIM_BITS)]
    band = [places[name][0] for name in string + switches]
    if max(band) - min(band) > STRING_BAND:
        faults.append("the string and its switches are not in one column band")
    rows = [places[name][1] for name in ["MN2", *string]]
    if rows != sorted(set(rows)):
        faults.append("the string does not descend from s in string order")
    for bit, switch in enumerate(switches):
        segment = [places[name][1] for name in string if name.startswith(f"RB{bit}_")]
        if not min(segment) <= places[switch][1] <= max(segment):
            faults.append(f"{switch} is not beside its segment")
    if len(set(places.values())) < len(places):
        faults.append("two devices share an origin")
    faults += [f"no title {title}" for title in sorted(GROUPS - titles)]
    return faults


def test_bias_schematic_is_drawn_by_function(core):
    assert placement_faults(core, *read_places(emit.bias_schematic(core))) == []


def _moved(places, names, dx=0, dy=0):
    return dict(places, **{name: (places[name][0] + dx, places[name][1] + dy) for name in names})


@pytest.mark.parametrize("edit, fault", [
    (lambda places: _moved(places, MIRROR_ROW, dy=5000), "the pfet mirror row is not above the core"),
    (lambda places: dict(places, MC1=places["MN1"], MN1=places["MC1"]), "a cascode is not above its core device"),
    (lambda places: dict(places, RF1=places["RB0_1"], RB0_1=places["RF1"]),
     "the string does not descend from s in string order"),
    (lambda places: _moved(places, ["MS0"], dx=1000), "the string and its switches are not in one column band"),
    (lambda places: dict(places, MS0=places["MS5"], MS5=places["MS0"]), "MS0 is not beside its segment"),
    (lambda places: dict(places, MR=places["MRC"]), "two devices share an origin"),
])
def test_placement_check_sees_a_misplaced_group(core, edit, fault):
    places, titles = read_places(emit.bias_schematic(core))
    assert fault in placement_faults(core, edit(places), titles)


def test_placement_check_sees_a_missing_title(core):
    places, titles = read_places(emit.bias_schematic(core))
    assert placement_faults(core, places, titles - {"start-up"}) == ["no title start-up"]


# capacitor arrays

FILTER = emit.FILTER_CELL


def test_committed_capacitors_read_back():
    raw = committed()[FILTER]
    capacitors = emit.read_sizes(SIZES).capacitors
    assert sorted(capacitors) == sorted(emit.CAPACITORS)
    for name, unit in capacitors.items():
        entry = raw[name]
        assert unit == emit.Capacitor(entry["model"], entry["w_um"], entry["l_um"], entry["units"])


def test_sizes_without_capacitors(tmp_path):
    assert emit.read_sizes(sizes_file(tmp_path, remover(FILTER))).capacitors is None


SIDE_OVER = emit.CAPACITOR_SIDE_MAX_UM * (1 + STEP)
SIDE_UNDER = emit.CAPACITOR_SIDE_MIN_UM * (1 - STEP)


@pytest.mark.parametrize("edit, quantity", [
    pytest.param(setter(FILTER, value=8), FILTER, id="not-a-table"),
    pytest.param(remover(FILTER, "c2"), f"{FILTER}.c2", id="missing-c2"),
    pytest.param(setter(FILTER, "c3", value=committed()[FILTER]["c1"]), f"{FILTER}.c3", id="unknown-capacitor"),
    *[pytest.param(remover(FILTER, "c1", key), f"{FILTER}.c1.{key}", id=f"missing-{key}")
      for key in ("model", "w_um", "l_um", "units")],
    pytest.param(setter(FILTER, "c1", "m", value=2), f"{FILTER}.c1.m", id="unknown-key"),
    pytest.param(setter(FILTER, "c1", "model", value="cap_mim_m3_2"), f"{FILTER}.c1.model", id="other-model"),
    pytest.param(setter(FILTER, "c2", "model", value="nokit_cap"), f"{FILTER}.c2.model", id="unknown-model"),
    pytest.param(setter(FILTER, "c1", "w_um", value=SIDE_OVER), f"{FILTER}.c1.w_um", id="w-over"),
    pytest.param(setter(FILTER, "c2", "l_um", value=SIDE_OVER), f"{FILTER}.c2.l_um", id="l-over"),
    pytest.param(setter(FILTER, "c1", "l_um", value=SIDE_UNDER), f"{FILTER}.c1.l_um", id="l-under"),
    pytest.param(setter(FILTER, "c1", "w_um", value="24"), f"{FILTER}.c1.w_um", id="w-text"),
    pytest.param(setter(FILTER, "c2", "units", value=0), f"{FILTER}.c2.units", id="units-0"),
    pytest.param(setter(FILTER, "c2", "units", value=8.0), f"{FILTER}.c2.units", id="units-float"),
    pytest.param(setter(FILTER, "c1", "units", value=True), f"{FILTER}.c1.units", id="units-true"),
])
def test_bad_capacitor_sizes(tmp_path, edit, quantity):
    with pytest.raises(SpecificationError, match=f"^{re.escape(quantity)}: "):
        emit.read_sizes(sizes_file(tmp_path, edit))


@pytest.mark.parametrize("key, value", [
    ("w_um", emit.CAPACITOR_SIDE_MAX_UM), ("l_um", emit.CAPACITOR_SIDE_MIN_UM),
])
def test_capacitor_sides_at_the_limit_pass(tmp_path, key, value):
    capacitors = emit.read_sizes(sizes_file(tmp_path, setter(FILTER, "c2", key, value=value))).capacitors
    assert getattr(capacitors["c2"], key) == value


# top schematic

INSTANCE = re.compile(r"^C \{(\w+)\.sym\} (-?\d+) (-?\d+) 0 0 \{name=(\w+)\}$")
SYMBOL_PIN = re.compile(r"^B 5 (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) \{name=([\w\[\]:]+) dir=(\w+)\}$")
FILTER_PINS = [("ipin", "vin"), ("opin", "out"), ("ipin", "trim[5:0]"), ("iopin", "vdd"), ("iopin", "vss")]


def symbol_points(text):
    points = []
    for match in map(SYMBOL_PIN.match, text.splitlines()):
        if match:
            left, top, right, bottom = map(float, match.groups()[:4])
            points.append((match.group(5), (round((left + right) / 2), round((top + bottom) / 2))))
    return points


def read_filter(text):
    """The cell instances with the net on each pin, read through the committed symbols, and the kit devices
    with the net on each pin."""
    labels = {}
    for match in map(LABEL.match, text.splitlines()):
        if match:
            labels[int(match.group(1)), int(match.group(2))] = match.group(3)
    instances, devices = {}, {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) != "lab_pin":
            cell, x, y, name = match.group(1), int(match.group(2)), int(match.group(3)), match.group(4)
            points = symbol_points((SCHEMATICS / f"{cell}.sym").read_text())
            instances[name] = (cell, {pin: labels.pop((x + dx, y + dy)) for pin, (dx, dy) in points})
        match = DEVICE.match(line)
        if match:
            model, x, y, _, _, attributes = match.groups()
            properties = dict(field.split("=", 1) for field in attributes.split())
            devices[properties["name"]] = (model, properties, {
                pin: labels.pop((int(x) + dx, int(y) + dy)) for pin, (dx, dy) in PIN_POINTS["cap"].items()})
    assert not labels, f"labels on no pin: {labels}"
    return instances, devices


@pytest.fixture(scope="module")
def sizes():
    return emit.read_sizes(SIZES)


def test_filter_is_the_section_b_lowpass(sizes):
    instances, _ = read_filter(emit.filter_schematic(sizes))
    assert instances == {
        "x1": ("ota_gm1", {"inp": "vin", "inn": "out", "out": "v1", "vbn": "vbn1", "vdd": "vdd", "vss": "vss"}),
        "x2": ("ota_gm2", {"inp": "v1", "inn": "out", "out": "out", "vbn": "vbn2", "vdd": "vdd", "vss": "vss"}),
        "xbias": ("bias_gm", {"vbn1": "vbn1", "vbn2": "vbn2", "trim[5:0]": "trim[5:0]", "vdd": "vdd",
                              "vss": "vss"}),
    }


def test_reader_sees_swapped_ota_inputs(sizes):
    text = emit.filter_schematic(sizes).replace("{name=l1 lab=vin}", "{name=l1 lab=swap}")
    instances, _ = read_filter(text)
    assert instances["x1"][1]["inp"] == "swap"


def test_filter_capacitor_units(sizes):
    _, devices = read_filter(emit.filter_schematic(sizes))
    for name, node in emit.CAPACITOR_NODES.items():
        unit = sizes.capacitors[name]
        found = {key: value for key, value in devices.items() if key.startswith(f"{name.upper()}_")}
        assert len(found) == unit.units
        for model, properties, terminals in found.values():
            assert model == properties["model"] == emit.CAPACITOR_MODEL
            assert float(properties["W"]) == unit.w_um and float(properties["L"]) == unit.l_um
            assert properties["MF"] == "1"
            # top plate on the node, bottom plate on ground
            assert terminals == {"c0": node, "c1": "vss"}


def test_filter_pin_order(sizes):
    assert pin_labels(emit.filter_schematic(sizes)) == FILTER_PINS


def test_filter_needs_bias_and_capacitors(sizes):
    with pytest.raises(SpecificationError, match=f"^{FILTER}: "):
        emit.filter_schematic(dataclasses.replace(sizes, capacitors=None))
    with pytest.raises(SpecificationError, match=f"^{FILTER}: "):
        emit.filter_schematic(dataclasses.replace(sizes, bias=None))


@pytest.mark.parametrize("cell, pins", [
    ("ota_gm1", emit.OTA_PINS), ("ota_gm2", emit.OTA_PINS), ("bias_gm", emit.BIAS_PINS),
    (FILTER, emit.FILTER_PINS),
])
def test_symbol_pins_in_port_order(cell, pins):
    text = (SCHEMATICS / f"{cell}.sym").read_text()
    assert text == emit.symbol(pins)
    assert [name for name, _ in symbol_points(text)] == [pin for pin, _ in pins]
    directions = re.findall(r"dir=(\w+)", text)
    assert directions == [emit.PIN_DIRECTIONS[kind] for _, kind in pins]


def test_committed_filter_schematic_matches_the_sizes(sizes):
    assert (SCHEMATICS / f"{FILTER}.sch").read_text() == emit.filter_schematic(sizes)


def test_writer_skips_the_filter_without_capacitors(tmp_path):
    written = emit.write_schematics(sizes_file(tmp_path, remover(FILTER)), tmp_path / "out")
    assert sorted(path.name for path in written) == sorted(
        f"{cell}.{kind}" for cell in ("ota_gm1", "ota_gm2", "bias_gm") for kind in ("sch", "sym"))
