import io
import lzma
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from test_ota_bench import kit_library
from zarif_sizer import characterise, devices
from zarif_sizer.devices import TableError

TABLES = devices.TABLES / devices.DEVICE_FILE
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
QUANTITIES = devices.IV_QUANTITIES + devices.SATURATION_QUANTITIES
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# 5% holds the error of interpolating across one gate step, while a factor of 2, or drain and source
# swapped (which leaves the gate below the source at vds = 0.45 V), is off by far more
POINT_TOLERANCE = 0.05
# the saturation figures are interpolated linearly against the log of the current, which reads flicker up to
# 15% high between gate grid points; 20% allows that and still catches a factor of 2
NOISE_TOLERANCE = 0.2
SIZED_CURRENT = 0.5e-6
OFF_GRID = {"vgs": 0.45625, "vds": 0.45, "vsb": 0.15}


@pytest.fixture(scope="module")
def tables():
    if not TABLES.is_file():
        pytest.fail(f"{TABLES} is missing; make tables writes it")
    return devices.load()


@pytest.fixture(scope="module")
def stored():
    return dict(np.load(io.BytesIO(lzma.decompress(TABLES.read_bytes())), allow_pickle=False))


@pytest.fixture
def small(stored):
    arrays = dict(stored, corners=stored["corners"][:1], temperatures_c=stored["temperatures_c"][1:2],
                  lengths_um=stored["lengths_um"][5:6])
    for model in devices.MODELS:
        for quantity in QUANTITIES:
            arrays[f"{model}.{quantity}"] = stored[f"{model}.{quantity}"][:1, 1:2, 5:6].copy()
    return arrays


def npz_bytes(arrays):
    stream = io.BytesIO()
    np.savez(stream, **arrays)
    return stream.getvalue()


def write_tables(folder, blob):
    folder.mkdir(parents=True, exist_ok=True)
    if blob is not None:
        (folder / devices.DEVICE_FILE).write_bytes(blob)
    return folder


def run_ngspice(deck, folder, library):
    """Run a deck as run.sp in its own folder with the kit's start-up file, and return the finished process."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(library.parent.parent / "ngspice" / "spinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    if done.returncode != 0:
        pytest.fail(f"ngspice failed: {done.stdout[-800:]}{done.stderr[-800:]}")
    return done


def printed(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def simulate(deck, folder, library):
    return printed(run_ngspice(deck, folder, library).stdout)


def relative(value, reference):
    return float(value / reference - 1.0)


# committed tables

def test_committed_tables_hold_the_characterised_grid(tables):
    assert set(tables) == set(devices.MODELS)
    for name, model in tables.items():
        assert model.corners == characterise.CORNERS
        assert model.temperatures_c == tuple(float(value) for value in characterise.TEMPERATURES_C)
        assert model.lengths_um == characterise.LENGTHS_UM
        assert np.allclose(model.vgs, characterise.vgs_grid())
        assert np.allclose(model.vds, characterise.VDS_V)
        assert np.allclose(model.vsb, characterise.VSB_V[name])
        assert model.finger_width_um == characterise.FINGER_WIDTH_UM[name]


def test_committed_passive_table_loads():
    passives = devices.load_passives()
    assert passives.temperatures_c == tuple(float(value) for value in characterise.TEMPERATURES_C)
    for length in passives.resistor_lengths_um:
        low, nominal, high = (passives.resistor_ohm[corner][length] for corner in ("low", "nominal", "high"))
        assert all(lowest < middle < highest for lowest, middle, highest in zip(low, nominal, high))
    for side in passives.capacitor_sides_um:
        low, nominal, high = (passives.capacitor_f[corner][side] for corner in ("low", "nominal", "high"))
        assert all(lowest < middle < highest for lowest, middle, highest in zip(low, nominal, high))


# unreadable tables

def test_small_table_written_here_loads(small, tmp_path):
    models = devices.load(write_tables(tmp_path, lzma.compress(npz_bytes(small), preset=0)))
    assert models[NFET].corners == ("tt",) and models[NFET].lengths_um == (2.0,)


def npy_bytes():
    stream = io.BytesIO()
    np.save(stream, np.arange(3.0))
    return stream.getvalue()


@pytest.mark.parametrize("blob", [
    pytest.param(lambda small: None, id="missing file"),
    pytest.param(lambda small: b"", id="empty file"),
    pytest.param(lambda small: b"devices\n", id="not xz"),
    pytest.param(lambda small: TABLES.read_bytes()[:100_000], id="truncated xz"),
    pytest.param(lambda small: lzma.compress(b"devices\n"), id="xz holding text"),
    pytest.param(lambda small: lzma.compress(npy_bytes()), id="xz holding one npy array"),
    pytest.param(lambda small: lzma.compress(npz_bytes(small)[:4000]), id="truncated npz"),
])
def test_unreadable_file_raises(blob, small, tmp_path):
    with pytest.raises(TableError):
        devices.load(write_tables(tmp_path, blob(small)))


def drop(name):
    def edit(arrays):
        del arrays[name]
    return edit


def change(name, value):
    def edit(arrays):
        arrays[name] = value(arrays[name].copy())
    return edit


def put(values, where, value):
    values[where] = value
    return values


@pytest.mark.parametrize("edit", [
    pytest.param(drop(f"{NFET}.gds"), id="no nfet gds"),
    pytest.param(drop(f"{PFET}.noise_1khz"), id="no pfet flicker"),
    pytest.param(drop(f"{PFET}.vsb_v"), id="no pfet vsb grid"),
    pytest.param(drop("vds_v"), id="no vds grid"),
    pytest.param(change(f"{NFET}.gm", lambda values: values[..., :-1]), id="gm one gate short"),
    pytest.param(change(f"{PFET}.cgg", lambda values: np.concatenate([values, values], axis=2)),
                 id="cgg one length long"),
    pytest.param(change(f"{NFET}.id", lambda values: put(values, (0, 0, 0, 1, 5, 20), -1e-7)), id="negative id"),
    pytest.param(change(f"{PFET}.gds", lambda values: put(values, (0, 0, 0, 0, 5, 20), 0.0)), id="zero gds"),
    pytest.param(change(f"{NFET}.gm", lambda values: put(values, (0, 0, 0, 2, 3, 30), np.nan)), id="NaN gm"),
    pytest.param(change(f"{PFET}.noise_100mhz", lambda values: put(values, (0, 0, 0, 12), np.nan)),
                 id="NaN thermal noise"),
    pytest.param(change(f"{NFET}.cdrain", lambda values: put(values, (0, 0, 0, 40), -1e-15)),
                 id="negative cdrain"),
    pytest.param(change("vds_v", lambda values: put(values, 4, np.nan)), id="NaN in the vds grid"),
    pytest.param(change(f"{NFET}.vsb_v", lambda values: values[::-1]), id="vsb grid reversed"),
    pytest.param(change(f"{NFET}.finger_width_um", lambda values: -values), id="negative finger width"),
    pytest.param(change(f"{PFET}.finger_width_um", lambda values: np.array("two")), id="finger width as text"),
    pytest.param(change("temperatures_c", lambda values: np.array([np.nan])), id="NaN temperature"),
])
def test_garbled_array_raises(edit, small, tmp_path):
    edit(small)
    with pytest.raises(TableError):
        devices.load(write_tables(tmp_path, lzma.compress(npz_bytes(small), preset=0)))


def passive_text(old, new):
    def edit():
        text = (devices.TABLES / devices.PASSIVE_FILE).read_text()
        assert text.count(old) == 1
        return text.replace(old, new)
    return edit


@pytest.mark.parametrize("text", [
    pytest.param(lambda: None, id="missing file"),
    pytest.param(lambda: "[res_high_po\n", id="not TOML"),
    pytest.param(passive_text("[cap_mim_m3_1.high]", "[cap_mim_m3_1.highest]"), id="no high capacitor"),
    pytest.param(passive_text("l10_ohm = [2858.74, 2935.35, 3025.47]", "l10_ohm = [2858.74, 2935.35]"),
                 id="short row"),
    pytest.param(passive_text("2204.79", "-2204.79"), id="negative resistor"),
    pytest.param(passive_text("side30_f = [1.81805e-12, 1.81805e-12, 1.81805e-12]",
                              "side30_f = [1.81805e-12, 1.81805e-12, nan]"), id="NaN capacitor"),
    pytest.param(passive_text("4884.03", '"4884.03 ohm"'), id="resistor as text"),
    pytest.param(passive_text("4884.03", "inf"), id="infinite resistor"),
])
def test_garbled_passive_table_raises(text, tmp_path):
    written = text()
    if written is not None:
        (tmp_path / devices.PASSIVE_FILE).write_text(written)
    with pytest.raises(TableError):
        devices.load_passives(tmp_path)


# queries

@pytest.mark.parametrize("model, query", [
    (NFET, {"vgs": -0.01}),
    (NFET, {"vgs": 1.21}),
    (NFET, {"vds": 0.02}),
    (NFET, {"vds": 1.25}),
    (NFET, {"vsb": -0.05}),
    (NFET, {"vsb": 0.95}),
    (PFET, {"vsb": 0.1}),
    (NFET, {"vgs": math.nan}),
    (NFET, {"vgs": [0.5, 1.3]}),
    (NFET, {"corner": "sf"}),
    (PFET, {"temperature_c": 25.0}),
    (NFET, {"length_um": 1.2}),
])
def test_point_outside_the_table_raises(tables, model, query):
    where = {"corner": "tt", "temperature_c": 27.0, "length_um": 2.0, "vgs": 0.5, "vds": 0.4, "vsb": 0.0} | query
    with pytest.raises(TableError):
        tables[model].point(**where)


@pytest.mark.parametrize("current", [1e-18, 1.0, 0.0, -1e-6, math.nan])
def test_saturation_outside_the_table_raises(tables, current):
    with pytest.raises(TableError):
        tables[NFET].saturation("tt", 27.0, 2.0, current)


@pytest.mark.parametrize("current", [1e-18, 1.0])
def test_gate_voltage_outside_the_table_raises(tables, current):
    with pytest.raises(TableError):
        tables[PFET].gate_voltage("tt", 27.0, 2.0, current, vds=0.4)


# interpolation

@pytest.mark.parametrize("model, vsb_index", [(NFET, 0), (NFET, 2), (PFET, 0)])
def test_point_at_grid_returns_stored_values(tables, stored, model, vsb_index):
    table = tables[model]
    for corner, temperature, length, vds_index, vgs_index in (("ss", 85, 0.35, 0, 0), ("ff", -40, 4.0, 10, 48),
                                                              ("tt", 27, 2.0, 7, 18)):
        where = (table.corners.index(corner), table.temperatures_c.index(temperature), table.lengths_um.index(length),
                 vsb_index, vds_index, vgs_index)
        point = table.point(corner, temperature, length, table.vgs[vgs_index], table.vds[vds_index],
                            table.vsb[vsb_index])
        for quantity in devices.IV_QUANTITIES:
            assert getattr(point, quantity) == pytest.approx(stored[f"{model}.{quantity}"][where], rel=1e-9)


def test_point_between_grid_lies_between_neighbours(tables, stored):
    table = tables[NFET]
    grids = (table.vsb, table.vds, table.vgs)
    random = np.random.default_rng(7)
    rising = falling = 0
    for _ in range(200):
        below = [int(random.integers(len(grid) - 1)) for grid in grids]
        fractions = random.uniform(0.05, 0.95, 3)
        vsb, vds, vgs = (grid[index] + fraction * (grid[index + 1] - grid[index])
                         for grid, index, fraction in zip(grids, below, fractions))
        point = table.point("ss", 85.0, 0.5, vgs, vds, vsb)
        corners = tuple(slice(index, index + 2) for index in below)
        for quantity in devices.IV_QUANTITIES:
            cube = stored[f"{NFET}.{quantity}"][(1, 2, 1) + corners]
            value = getattr(point, quantity)
            assert cube.min() * (1 - 1e-9) <= value <= cube.max() * (1 + 1e-9), quantity
            rising += int(cube[0, 0, 0] < cube[1, 1, 1])
            falling += int(cube[0, 0, 0] > cube[1, 1, 1])
    assert rising > 0 and falling > 0


@pytest.mark.parametrize("quantity, step, rising", [("id", (0, 1), True), ("gds", (1, 0), False)])
def test_point_midway_is_the_geometric_mean(tables, stored, quantity, step, rising):
    table = tables[NFET]
    values = stored[f"{NFET}.{quantity}"][0, 1, 5, 1]
    vds, vgs = 8, 20
    below, above = values[vds, vgs], values[vds + step[0], vgs + step[1]]
    assert (below < above) == rising and below != above
    midway_vds = table.vds[vds] + 0.5 * step[0] * (table.vds[vds + 1] - table.vds[vds])
    midway_vgs = table.vgs[vgs] + 0.5 * step[1] * (table.vgs[vgs + 1] - table.vgs[vgs])
    point = table.point("tt", 27.0, 2.0, midway_vgs, midway_vds, table.vsb[1])
    assert getattr(point, quantity) == pytest.approx(math.sqrt(below * above), rel=1e-9)


def test_saturation_at_grid_currents_returns_stored_values(tables, stored):
    table = tables[PFET]
    column = list(table.vds).index(table.saturation_vds)
    for corner, temperature, length, gate in (("tt", 27, 2.0, 20), ("ss", -40, 0.35, 40), ("ff", 85, 4.0, 30)):
        where = (table.corners.index(corner), table.temperatures_c.index(temperature), table.lengths_um.index(length))
        current = stored[f"{PFET}.id"][where + (0, column, gate)]
        saturation = table.saturation(corner, temperature, length, current)
        values = {name: stored[f"{PFET}.{name}"][where + (gate,)] for name in devices.SATURATION_QUANTITIES}
        assert saturation.cgg == pytest.approx(values["cgg"], rel=1e-6)
        assert saturation.cdrain == pytest.approx(values["cdrain"], rel=1e-6)
        assert saturation.thermal == pytest.approx(values["noise_100mhz"], rel=1e-6)
        assert saturation.flicker_1khz == pytest.approx(values["noise_1khz"] - values["noise_100mhz"], rel=1e-5)
        assert saturation.noise(10.0) == pytest.approx(values["noise_10hz"], rel=1e-5)


def test_gate_voltage_inverts_the_current(tables):
    table = tables[NFET]
    currents = np.array([2e-6, 0.3e-6])
    gates = table.gate_voltage("tt", 27.0, 2.0, currents, vds=0.4)
    assert gates[0] > gates[1]
    assert table.point("tt", 27.0, 2.0, gates, 0.4).id == pytest.approx(currents, rel=1e-6)
    diode = table.gate_voltage("ss", -40.0, 1.0, currents)
    assert table.point("ss", -40.0, 1.0, diode, diode).id == pytest.approx(currents, rel=1e-6)


# lookup paths

def plain_lookup(table, stored, model, quantity, where, vgs, vds, vsb):
    """The lookup written out plainly: the voltages broadcast, each placed on its grid, and the eight corners of
    its cell summed in the logarithm in a fixed order."""
    corner, temperature, length = where
    cube = np.log(stored[f"{model}.{quantity}"][table.corners.index(corner), table.temperatures_c.index(temperature),
                                                 table.lengths_um.index(length)].astype(float))
    places = []
    for grid, values in zip((table.vsb, table.vds, table.vgs),
                            np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vsb, vds, vgs)))):
        if len(grid) == 1:
            places.append((np.zeros(values.shape, dtype=int), np.zeros(values.shape)))
            continue
        index = np.clip(np.searchsorted(grid, values, side="right") - 1, 0, len(grid) - 2)
        places.append((index, np.clip((values - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0)))
    (i, fi), (j, fj), (k, fk) = places
    total = 0.0
    for ii, wi in ((i, 1 - fi), (np.minimum(i + 1, cube.shape[0] - 1), fi)):
        for jj, wj in ((j, 1 - fj), (j + 1, fj)):
            for kk, wk in ((k, 1 - fk), (k + 1, fk)):
                total = total + wi * wj * wk * cube[ii, jj, kk]
    return np.exp(total)


def query_points(table, count, random):
    """Voltages on the grid, between its points and within the tolerance past its ends, for each axis."""
    points = []
    for grid in (table.vgs, table.vds, table.vsb):
        values = random.uniform(grid[0], grid[-1], count)
        values[::4] = random.choice(grid, len(values[::4]))
        values[1::7] = grid[0] - 0.5e-9
        values[2::7] = grid[-1] + 0.5e-9
        points.append(values)
    return points


@pytest.mark.parametrize("form", ["numbers", "one-element arrays", "arrays", "broadcast"])
@pytest.mark.parametrize("model", [NFET, PFET])
def test_lookup_matches_the_plain_sum_to_the_last_bit(tables, stored, model, form):
    table = tables[model]
    random = np.random.default_rng(11)
    where = ("ss", 85.0, 0.5)
    vgs, vds, vsb = query_points(table, 28, random)
    if form == "numbers":
        queries = [(float(a), float(b), float(c)) for a, b, c in zip(vgs, vds, vsb)]
    elif form == "one-element arrays":
        queries = [(np.array([a]), b, np.array(c)) for a, b, c in zip(vgs, vds, vsb)]
    elif form == "arrays":
        queries = [(vgs, vds, vsb)]
    else:
        queries = [(vgs[None, :], vds[:5, None], vsb[0]), (vgs[:3], vds[:1], vsb[:3, None])]
    for query in queries:
        point = table.point(*where, *query)
        for quantity in devices.IV_QUANTITIES:
            expected = plain_lookup(table, stored, model, quantity, where, *query)
            assert np.shape(getattr(point, quantity)) == np.shape(expected)
            assert np.array_equal(getattr(point, quantity), expected), (quantity, query)


@pytest.mark.parametrize("form", ["number", "one-element array", "array"])
@pytest.mark.parametrize("axis, side", [(axis, side) for axis in ("vgs", "vds", "vsb") for side in (0, -1)])
def test_lookup_just_outside_each_end_raises(tables, axis, side, form):
    table = tables[NFET]
    grid = getattr(table, axis)
    voltages = {"vgs": 0.5, "vds": 0.4, "vsb": 0.3}
    voltages[axis] = grid[side] + (2e-9 if side else -2e-9)
    if form == "one-element array":
        voltages[axis] = np.array([voltages[axis]])
    elif form == "array":
        voltages[axis] = np.array([grid[0], 0.5 * (grid[0] + grid[-1]), voltages[axis]])
    with pytest.raises(TableError) as raised:
        table.current("tt", 27.0, 2.0, **voltages)
    assert raised.value.quantity == axis
    if axis != "vgs":
        with pytest.raises(TableError):
            table.sweep("tt", 27.0, 2.0, **{name: voltages[name] for name in ("vds", "vsb")})


@pytest.mark.parametrize("model", [NFET, PFET])
def test_sweep_reads_the_current_at_each_gate_point(tables, model):
    table = tables[model]
    random = np.random.default_rng(12)
    _, vds, vsb = query_points(table, 12, random)
    gates = np.broadcast_to(table.vgs, (12, len(table.vgs)))
    swept = table.sweep("ff", -40.0, 1.0, vds[:, None], vsb[:, None])
    assert np.array_equal(swept, table.current("ff", -40.0, 1.0, gates, vds[:, None], vsb[:, None]))
    swept = table.sweep("ff", -40.0, 1.0, vds[:, None], 0.0)
    assert np.array_equal(swept, table.current("ff", -40.0, 1.0, gates, vds[:, None], 0.0))
    diode = table.sweep("ff", -40.0, 1.0)
    assert np.array_equal(diode, table.current("ff", -40.0, 1.0, table.vgs, np.maximum(table.vgs, table.vds[0])))
    assert table.sweep("ff", -40.0, 1.0) is diode and not diode.flags.writeable


@pytest.mark.parametrize("shape", [(), (1,), (9,)])
def test_current_within_holds_each_voltage_to_the_table(tables, shape):
    table = tables[NFET]
    random = np.random.default_rng(13)
    voltages = [random.uniform(grid[0] - 0.2, grid[-1] + 0.2, shape) for grid in (table.vgs, table.vds, table.vsb)]
    current, valid = table.current_within("tt", 27.0, 2.0, *voltages)
    held = [np.clip(value, grid[0], grid[-1]) for value, grid in zip(voltages, (table.vgs, table.vds, table.vsb))]
    inside = np.all([value == kept for value, kept in zip(voltages, held)], axis=0)
    assert np.shape(current) == np.shape(valid) == shape
    assert np.array_equal(valid, inside)
    assert np.array_equal(current, table.current("tt", 27.0, 2.0, *held))


@pytest.mark.parametrize("vds", [None, 0.4])
def test_gate_voltage_of_one_current_matches_the_array_bisection(tables, vds):
    table = tables[NFET]
    currents = np.array([3e-8, 4e-7, 2e-6])
    gates = table.gate_voltage("ss", 27.0, 1.5, currents, vds)
    for current, gate in zip(currents, gates):
        single = table.gate_voltage("ss", 27.0, 1.5, float(current), vds)
        assert isinstance(single, np.float64) and single == gate
        assert np.array_equal(table.gate_voltage("ss", 27.0, 1.5, np.array([current]), vds), [gate])


# second simulation

@pytest.fixture(scope="module")
def second_simulation(tables, tmp_path_factory):
    library = kit_library()
    nfet, pfet = tables[NFET], tables[PFET]
    sized = float(nfet.gate_voltage("tt", 27.0, 2.0, SIZED_CURRENT, vds=0.4))
    above = int(np.searchsorted(nfet.vgs, sized))
    middle = 0.5 * (nfet.vgs[above - 1] + nfet.vgs[above])
    nfet_device = "@m.xn.msky130_fd_pr__nfet_01v8_lvt"
    pfet_device = "@m.xp.msky130_fd_pr__pfet_01v8_lvt"
    noise_device = "@m.xm.msky130_fd_pr__nfet_01v8_lvt"
    lines = ["* one finger of each model off the table grid, and the noise of one input-pair finger",
             f".lib {library} tt",
             ".temp 27",
             f"vgn gn 0 {OFF_GRID['vgs']:g}",
             f"vdn dn 0 {OFF_GRID['vds']:g}",
             f"vbn bn 0 {-OFF_GRID['vsb']:g}",
             f"xn dn gn 0 bn sky130_fd_pr__nfet_01v8_lvt w={nfet.finger_width_um:g} l=2 nf=1",
             f"vgp gp 0 {-OFF_GRID['vgs']:g}",
             f"vdp dp 0 {-OFF_GRID['vds']:g}",
             f"xp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={pfet.finger_width_um:g} l=2 nf=1",
             f"vg g 0 dc {sized:.6f} ac 1",
             f"vd d 0 {nfet.saturation_vds:g}",
             "vm d dm 0",
             f"xm dm g 0 0 sky130_fd_pr__nfet_01v8_lvt w={nfet.finger_width_um:g} l=2 nf=1",
             "h n 0 vm 1",
             ".control",
             "set num_threads=1",
             "op"]
    for name, device in (("nfet", nfet_device), ("pfet", pfet_device)):
        lines += [f'echo "{name}_id = $&{device}[id]"', f'echo "{name}_gm = $&{device}[gm]"']
    for label, gate in (("sized", sized), ("middle", middle)):
        lines += ["destroy all",
                  f"alter vg = {gate:.6f}",
                  "op",
                  f'echo "{label}_id = $&{noise_device}[id]"',
                  "destroy all",
                  "noise v(n) vg dec 1 10 1e8"]
        for index, frequency in ((0, "10hz"), (2, "1khz"), (7, "100mhz")):
            lines += [f"let frequency = noise1.frequency[{index}]",
                      f'echo "{label}_frequency_{frequency} = $&frequency"',
                      f"let density = noise1.onoise_spectrum[{index}]",
                      f'echo "{label}_noise_{frequency} = $&density"']
    lines += [".endc", ".end", ""]
    found = simulate("\n".join(lines), tmp_path_factory.mktemp("second_simulation"), library)
    for label in ("sized", "middle"):
        for frequency, hertz in (("10hz", 10.0), ("1khz", 1e3), ("100mhz", 1e8)):
            if found.get(f"{label}_frequency_{frequency}") != pytest.approx(hertz, rel=1e-6):
                pytest.fail(f"the noise run did not read {label} noise at {hertz:g} Hz: {found}")
    for name in ("nfet_id", "nfet_gm", "pfet_id", "pfet_gm", "sized_id", "middle_id"):
        if name not in found:
            pytest.fail(f"the simulation printed no {name}: {found}")
    return found


def spectrum(found, label):
    # the transresistance is 1 ohm, so the output noise in V/sqrt(Hz) reads as the drain noise in A/sqrt(Hz)
    densities = {frequency: found[f"{label}_noise_{frequency}"] ** 2 for frequency in ("10hz", "1khz", "100mhz")}
    return densities["10hz"], densities["1khz"] - densities["100mhz"], densities["100mhz"]


@pytest.mark.parametrize("model", [NFET, PFET])
def test_point_off_grid_matches_second_simulation(tables, second_simulation, model):
    name = model[:4]
    vsb = OFF_GRID["vsb"] if model == NFET else 0.0
    point = tables[model].point("tt", 27.0, 2.0, OFF_GRID["vgs"], OFF_GRID["vds"], vsb)
    assert abs(relative(point.id, abs(second_simulation[f"{name}_id"]))) < POINT_TOLERANCE
    assert abs(relative(point.gm, abs(second_simulation[f"{name}_gm"]))) < POINT_TOLERANCE


def test_sized_gate_carries_the_sized_current(second_simulation):
    assert abs(relative(second_simulation["sized_id"], SIZED_CURRENT)) < POINT_TOLERANCE


def test_saturation_noise_matches_second_simulation(tables, second_simulation):
    at_10hz, flicker, thermal = spectrum(second_simulation, "sized")
    saturation = tables[NFET].saturation("tt", 27.0, 2.0, second_simulation["sized_id"])
    assert abs(relative(saturation.thermal, thermal)) < NOISE_TOLERANCE
    assert abs(relative(saturation.flicker_1khz, flicker)) < NOISE_TOLERANCE
    assert abs(relative(saturation.noise(10.0), at_10hz)) < NOISE_TOLERANCE


def test_flicker_midway_between_gate_points_matches_second_simulation(tables, second_simulation):
    _, flicker, thermal = spectrum(second_simulation, "middle")
    saturation = tables[NFET].saturation("tt", 27.0, 2.0, second_simulation["middle_id"])
    assert abs(relative(saturation.thermal, thermal)) < POINT_TOLERANCE
    assert abs(relative(saturation.flicker_1khz, flicker)) < POINT_TOLERANCE
