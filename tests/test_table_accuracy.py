import concurrent.futures
import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from zarif_sizer import bias, characterise, devices, emit, transconductor
from zarif_sizer.errors import SpecificationError
from zarif_sizer.spec import read_specification, read_toml

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "gmc_lpf.sizes.toml"
SPECIFICATION = ROOT / "specs" / "gmc_lpf.toml"
# ACCURACY_TABLES names another table folder for the lookups, such as one the generator wrote from a changed grid.
# The region is always solved on the committed tables, so that both sets of tables meet the same draw.
TABLES = Path(os.environ.get("ACCURACY_TABLES", devices.TABLES))
NFET, PFET = devices.MODELS
QUANTITIES = devices.IV_QUANTITIES
SEED = 20240613
DRAWS = 10
MARGIN_V = 0.02
# gds is held only on the devices of the OTAs, whose gain and mirror pole read it, since the bias solves read no gds
TOLERANCE = {"id": 0.01, "gm": 0.01, "gds": 0.05}
WHOLE_GRID_DRAWS = 16


@dataclass(frozen=True)
class Box:
    """The terminal voltages (vgs, vds, vsb, magnitudes) that one device spans at one process corner and
    temperature, over every sign-off corner on that process corner and every trim code, widened by MARGIN_V, and
    the least and greatest current per finger that the tables give at its solved points."""

    device: str
    model: str
    length_um: float
    low: tuple
    high: tuple
    current: tuple


def _terminals(nets, part, drain, gate, source, bulk):
    sign = 1.0 if part.model == NFET else -1.0
    voltage = {net: np.asarray(nets[net], dtype=float) for net in (drain, gate, source, bulk)}
    return np.stack(np.broadcast_arrays(sign * (voltage[gate] - voltage[source]),
                                        sign * (voltage[drain] - voltage[source]),
                                        sign * (voltage[source] - voltage[bulk])))


def operating_points(tables, passives, sizes, vdd, corner, temperature):
    """(device, part, terminals) of every device whose point the tool solves from the tables, at one sign-off
    corner and temperature; terminals is an array of (vgs, vds, vsb) over the trim codes."""
    codes = np.arange(bias.CODES)
    process = bias.CORNERS[corner][0]
    parts = sizes.bias.parts
    cells = tuple(sizes.cells[cell] for cell in emit.OTA_CELLS)
    core, current, drain, _, _ = bias.operate(tables, passives, sizes.bias, cells, codes, corner, temperature,
                                              sizes.vcm_v, vdd)
    finger = current / parts["reference"].fingers
    vbn = tables[NFET].gate_voltage(process, temperature, parts["reference"].l_um, finger, drain)
    source = core.current * core.resistance
    # solve_core holds the drains of MN1 and MN2 at one voltage above their sources
    nets = {"vdd": vdd, "vss": 0.0, "y": core.diode_v, "x": core.gate_v, "vc": core.level_v, "a": core.drain_v,
            "s": source, "b": source + core.drain_v, "vbn": vbn, "e": drain, "vce": bias.divided_vcm(sizes.bias, vdd)}
    found = []
    for name, part, *pins in emit.bias_transistors(sizes.bias):
        if all(pin in nets for pin in pins):
            found.append((f"{emit.BIAS_CELL} {name}", part, _terminals(nets, part, *pins)))
        elif not any(pin.startswith("trim[") or pin in ("q", "z") for pin in pins):
            raise SpecificationError("operating region", f"{emit.BIAS_CELL} {name} is on a net that no solve gives")
    # The start-up latch is sized by simulation and idles once the core runs, so it has no point in the tables. The
    # closed trim switches are taken where bias.switch_resistance reads them.
    switch = np.array([vdd, tables[NFET].vds[0], 0.0])[:, None] * np.ones(codes.shape)
    found.append((f"{emit.BIAS_CELL} MS", parts["switch"], switch))
    for cell in emit.OTA_CELLS:
        point = transconductor.operate(tables, sizes.cells[cell], finger, process, temperature,
                                       np.full(codes.shape, sizes.vcm_v), vdd, reference_vds=drain)
        if not np.all(point.valid):
            raise SpecificationError(cell, f"does not solve through the bias at {corner}, {temperature:g} C")
        # every input and output of both OTAs sits at VCM in the filter
        nets = {"vdd": vdd, "vss": 0.0, "inp": sizes.vcm_v, "inn": sizes.vcm_v, "out": sizes.vcm_v,
                "mirror": point.mirror, "tail": point.tail, "vbn": vbn}
        for name, part, *pins in emit.ota_devices(sizes.cells[cell]):
            found.append((f"{cell} {name}", part, _terminals(nets, part, *pins)))
    return found


def operating_region(tables, passives, sizes, vdd):
    """Boxes of every solved device by (process corner, temperature), kept inside the tables' grid."""
    spans = {}
    for corner, (process, _) in bias.CORNERS.items():
        for temperature in bias.TEMPERATURES_C:
            for device, part, terminals in operating_points(tables, passives, sizes, vdd, corner, temperature):
                if not np.all(np.isfinite(terminals)):
                    raise SpecificationError("operating region", f"{device} has no finite point at {corner}, "
                                             f"{temperature:g} C")
                model = tables[part.model]
                inside = np.clip(terminals.T, *grid_bounds(model)).T
                current = model.current(process, temperature, part.l_um, *inside)
                found = (terminals.min(axis=1), terminals.max(axis=1), current.min(), current.max())
                before = spans.setdefault((process, temperature), {}).get(device)
                if before is not None:
                    found = (np.minimum(found[0], before[1]), np.maximum(found[1], before[2]),
                             min(found[2], before[3]), max(found[3], before[4]))
                spans[process, temperature][device] = (part, *found)
    region = {}
    for key, boxes in spans.items():
        region[key] = []
        for device, (part, low, high, least, greatest) in boxes.items():
            floor, ceiling = grid_bounds(tables[part.model])
            region[key].append(Box(device, part.model, part.l_um,
                                   tuple(map(float, np.clip(low - MARGIN_V, floor, ceiling))),
                                   tuple(map(float, np.clip(high + MARGIN_V, floor, ceiling))),
                                   (float(least), float(greatest))))
    return region


def grid_bounds(model):
    return (np.array([model.vgs[0], model.vds[0], model.vsb[0]]),
            np.array([model.vgs[-1], model.vds[-1], model.vsb[-1]]))


def draw(region, count, seed):
    """`count` points in each box of the region, by (process corner, temperature), as (device, model, length,
    vgs, vds, vsb) rounded to the microvolt that the decks carry."""
    generator = np.random.default_rng(seed)
    points = {}
    for key in sorted(region, key=lambda key: (characterise.CORNERS.index(key[0]), key[1])):
        points[key] = []
        for box in region[key]:
            values = np.round(generator.uniform(box.low, box.high, size=(count, 3)), 6)
            points[key] += [(box.device, box.model, box.length_um, *map(float, row)) for row in values]
    return points


def point_deck(points, corner, temperature, library):
    lines = [f"* single fingers at {corner}, {temperature:g} C, written by tests/test_table_accuracy.py",
             f".lib {library} {corner}",
             f".temp {temperature:g}"]
    for index, (_, model, length, vgs, vds, vsb) in enumerate(points):
        sign = 1.0 if model == NFET else -1.0
        lines += [f"vg{index} g{index} 0 {sign * vgs:.6f}",
                  f"vd{index} d{index} 0 {sign * vds:.6f}",
                  f"vb{index} b{index} 0 {-sign * vsb:.6f}",
                  f"x{index} d{index} g{index} 0 b{index} sky130_fd_pr__{model} "
                  f"w={characterise.FINGER_WIDTH_UM[model]:g} l={length:g} nf=1"]
    lines += [".control", "set num_threads=1", "op"]
    for index, (_, model, *_) in enumerate(points):
        device = characterise._device(model, index)
        lines += [f"let {name} = {device}[{name}]" for name in QUANTITIES]
        lines.append(f'echo "point {index} ' + " ".join(f"$&{name}" for name in QUANTITIES) + '"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_points(text, count, where):
    """The magnitudes of id, gm and gds of `count` points from the log of a point deck, one row a point."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        try:
            index, values = int(fields[1]), [float(field) for field in fields[2:]]
        except (ValueError, IndexError):
            raise SpecificationError(where, f"unreadable line {line.strip()!r}") from None
        if len(values) != len(QUANTITIES) or not 0 <= index < count:
            raise SpecificationError(where, f"line off the draw: {line.strip()!r}")
        if index in found:
            raise SpecificationError(where, f"second value for one point: {line.strip()!r}")
        values = np.abs(values)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise SpecificationError(where, f"a value that is not a positive number: {line.strip()!r}")
        found[index] = values
    if len(found) != count:
        raise SpecificationError(where, f"{count - len(found)} of {count} points missing")
    return np.array([found[index] for index in range(count)])


def simulate(points, work):
    """ngspice's id, gm and gds at every point, by (process corner, temperature), one deck and folder each."""
    library = characterise._library()

    def job(key):
        corner, temperature = key
        folder = work / f"{corner}_{temperature:g}"
        characterise._run(point_deck(points[key], corner, temperature, library), folder)
        return parse_points((folder / "run.log").read_text(), len(points[key]), str(folder))

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(points), os.cpu_count() or 1)) as pool:
        jobs = {key: pool.submit(job, key) for key in points}
        return {key: done.result() for key, done in jobs.items()}


def lookup(tables, points, corner, temperature):
    """The tables' id, gm and gds at every point, one row a point."""
    rows = []
    for _, model, length, vgs, vds, vsb in points:
        point = tables[model].point(corner, temperature, length, vgs, vds, vsb)
        rows.append([float(getattr(point, name)) for name in QUANTITIES])
    return np.array(rows)


def tolerances(points):
    """The tolerance of each point's id, gm and gds, one row a point."""
    return np.array([[TOLERANCE["id"], TOLERANCE["gm"],
                      TOLERANCE["gds"] if device.split()[0] in emit.OTA_CELLS else np.inf]
                     for device, *_ in points])


def misses(table, simulated, tolerance):
    """(point index, quantity, relative error) of every table value further from ngspice than its tolerance, the
    worst against its tolerance first. A value that is not a number is a miss."""
    errors = np.atleast_2d(table) / np.atleast_2d(simulated) - 1.0
    tolerance = np.broadcast_to(tolerance, errors.shape)
    rows, columns = np.nonzero(~(np.abs(errors) <= tolerance))
    found = [(int(row), QUANTITIES[column], float(errors[row, column])) for row, column in zip(rows, columns)]
    order = [-np.abs(error) / tolerance[row, QUANTITIES.index(name)] if np.isfinite(error) else -np.inf
             for row, name, error in found]
    return [found[index] for index in np.argsort(order, kind="stable")]


def whole_grid(tables, region, count, seed):
    """`count` points for each model and length at each corner and temperature, drawn over the whole grid, less
    those that fall in a box of the region of that model and length."""
    generator = np.random.default_rng(seed)
    points = {}
    for key in sorted(region, key=lambda key: (characterise.CORNERS.index(key[0]), key[1])):
        points[key] = []
        for name, model in tables.items():
            low, high = grid_bounds(model)
            for length in model.lengths_um:
                boxes = [box for box in region[key] if box.model == name and box.length_um == length]
                for row in np.round(generator.uniform(low, high, size=(count, 3)), 6):
                    if not any(np.all((row >= box.low) & (row <= box.high)) for box in boxes):
                        points[key].append(("whole grid", name, length, *map(float, row)))
    return points


def worst(points, tables, simulated, floor=0.0, held=False):
    """The worst relative error of each quantity over every corner and temperature, as (error, corner,
    temperature, point, ngspice current), among the points whose ngspice current is at least `floor` and, with
    `held`, whose quantity has a tolerance."""
    found = {}
    for (corner, temperature), drawn in points.items():
        values = simulated[corner, temperature]
        errors = lookup(tables, drawn, corner, temperature) / values - 1.0
        tolerance = tolerances(drawn)
        for index in np.flatnonzero(values[:, 0] >= floor):
            for column, name in enumerate(QUANTITIES):
                if held and not np.isfinite(tolerance[index, column]):
                    continue
                if name not in found or abs(errors[index, column]) > abs(found[name][0]):
                    found[name] = (float(errors[index, column]), corner, temperature, drawn[index],
                                   float(values[index, 0]))
    return found


def describe(point):
    device, model, length, vgs, vds, vsb = point
    return f"{device} ({model}, L = {length:g} um) at vgs {vgs:.4f}, vds {vds:.4f}, vsb {vsb:.4f} V"


# region and draw

@pytest.fixture(scope="module")
def sizes():
    return emit.read_sizes(SIZES)


@pytest.fixture(scope="module")
def vdd():
    return read_specification(SPECIFICATION).vdd_v


@pytest.fixture(scope="module")
def region(sizes, vdd):
    return operating_region(devices.load(), devices.load_passives(), sizes, vdd)


@pytest.fixture(scope="module")
def points(region):
    return draw(region, DRAWS, SEED)


@pytest.fixture(scope="module")
def tables():
    if not (TABLES / devices.DEVICE_FILE).is_file():
        pytest.fail(f"{TABLES / devices.DEVICE_FILE} is missing")
    return devices.load(TABLES)


@pytest.fixture(scope="module")
def simulated(points, tmp_path_factory):
    try:
        return simulate(points, tmp_path_factory.mktemp("accuracy"))
    except (SpecificationError, subprocess.TimeoutExpired, OSError) as error:
        pytest.fail(f"the point decks did not run: {error}")


def test_region_holds_every_corner_and_temperature(region, sizes):
    assert set(region) == {(corner, temperature) for corner in characterise.CORNERS
                           for temperature in bias.TEMPERATURES_C}
    names = {box.device for boxes in region.values() for box in boxes}
    for cell in emit.OTA_CELLS:
        assert {f"{cell} {name}" for name, *_ in emit.ota_devices(sizes.cells[cell])} <= names
    assert {f"{emit.BIAS_CELL} {name}" for name in ("MN1", "MN2", "MC1", "MC2", "MP1", "MP2", "MP3", "MP4", "MV",
                                                     "MR", "MRC", "MS")} <= names


def box(region, corner, temperature, device):
    return next(found for found in region[corner, temperature] if found.device == device)


def solved(value, low, high):
    """Whether a value lies in a box's span less its margin."""
    return low + MARGIN_V - 1e-4 <= value <= high - MARGIN_V + 1e-4


def test_region_holds_the_predicted_operating_figures(region):
    """The boxes hold the mirror's Vsg and the tail's Vds of OTA1 at VCM and the drain voltages of the core and
    the reference at the nominal code, as the predicted file gives them."""
    predicted = read_toml(ROOT / "design" / "gmc_lpf.predicted.toml", "predicted figures")
    temperatures = predicted["temperatures_c"]
    for corner in characterise.CORNERS:
        for number, temperature in enumerate(temperatures):
            mirror = box(region, corner, float(temperature), "ota_gm1 M3")
            tail = box(region, corner, float(temperature), "ota_gm1 M5")
            assert solved(predicted["ota_gm1"][corner]["mirror_vsg_v"][number], mirror.low[0], mirror.high[0])
            assert solved(predicted["ota_gm1"][corner]["tail_vds_v"][number], tail.low[1], tail.high[1])
    for corner, (process, _) in bias.CORNERS.items():
        figures = predicted["bias_gm"][corner]
        for number, temperature in enumerate(temperatures):
            core = box(region, process, float(temperature), "bias_gm MN1")
            reference = box(region, process, float(temperature), "bias_gm MR")
            assert solved(figures["core_vds_v"][number], core.low[1], core.high[1]), (corner, temperature)
            assert solved(figures["reference_vds_v"][number], reference.low[1], reference.high[1])


def test_draw_is_off_the_grid_and_inside_its_boxes(region, points):
    committed = devices.load()
    for (corner, temperature), drawn in points.items():
        assert len(drawn) == DRAWS * len(region[corner, temperature])
        for device, model, _, *voltages in drawn:
            found = box(region, corner, temperature, device)
            assert all(low <= value <= high for value, low, high in zip(voltages, found.low, found.high))
            grids = (committed[model].vgs, committed[model].vds)
            assert all(np.min(np.abs(grid - value)) > 1e-6 for grid, value in zip(grids, voltages)), device


def test_point_deck_runs_single_fingers_as_the_tables_do(tables):
    points = [("ota_gm1 M3", PFET, 1.0, 0.45, 0.4, 0.0), ("ota_gm1 M1", NFET, 1.5, 0.5, 0.3, 0.25)]
    deck = point_deck(points, "ss", -40.0, "nokit/sky130.lib.spice").splitlines()
    assert deck[1:3] == [".lib nokit/sky130.lib.spice ss", ".temp -40"]
    assert "set num_threads=1" in deck
    assert {"vg0 g0 0 -0.450000", "vd0 d0 0 -0.400000", "vb0 b0 0 0.000000",
            "vg1 g1 0 0.500000", "vd1 d1 0 0.300000", "vb1 b1 0 -0.250000"} <= set(deck)
    for index, (_, model, length, *_) in enumerate(points):
        width = tables[model].finger_width_um
        assert f"x{index} d{index} g{index} 0 b{index} sky130_fd_pr__{model} w={width:g} l={length:g} nf=1" in deck


# the check

@pytest.mark.parametrize("corner", characterise.CORNERS)
@pytest.mark.parametrize("temperature", bias.TEMPERATURES_C, ids=lambda value: f"{value:g}C")
def test_tables_hold_ngspice_in_the_operating_region(tables, points, simulated, corner, temperature):
    drawn = points[corner, temperature]
    table = lookup(tables, drawn, corner, temperature)
    found = misses(table, simulated[corner, temperature], tolerances(drawn))
    listed = "\n".join(f"{name} {error:+.2%}: {describe(drawn[index])}" for index, name, error in found[:12])
    assert not found, (f"{len(found)} values of {TABLES} lie outside {TOLERANCE} of ngspice at {corner}, "
                       f"{temperature:g} C:\n{listed}")


# the harness

POINT_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
point 0 3.21315E-07 7.53701E-06 7.15557E-08
point 1 -4.78631E-07 9.12345E-06 2.04010E-07
Note: Simulation executed from .control section
"""


def test_point_log_parses():
    values = parse_points(POINT_LOG, 2, "case")
    assert values[1] == pytest.approx([4.78631e-07, 9.12345e-06, 2.04010e-07])


@pytest.mark.parametrize("edit", [
    pytest.param(lambda text: text.replace("point 1 ", "poin 1 "), id="point missing"),
    pytest.param(lambda text: text.replace("point 1 -4.78631E-07", "point 0 -4.78631E-07"), id="point twice"),
    pytest.param(lambda text: text.replace("point 1 ", "point 2 "), id="point off the draw"),
    pytest.param(lambda text: text.replace("9.12345E-06", "$&gm"), id="vector not expanded"),
    pytest.param(lambda text: text.replace("9.12345E-06", "nan"), id="not a number"),
    pytest.param(lambda text: text.replace("7.15557E-08", "0"), id="zero gds"),
    pytest.param(lambda text: text.replace(" 2.04010E-07", ""), id="field missing"),
    pytest.param(lambda text: text.replace("7.15557E-08", "7.15557E-08 1"), id="field extra"),
    pytest.param(lambda text: text.replace("point 0", "point zero"), id="index not a number"),
    pytest.param(lambda text: "", id="empty log"),
])
def test_garbled_point_log_raises(edit):
    with pytest.raises(SpecificationError):
        parse_points(edit(POINT_LOG), 2, "case")


SIMULATED = np.array([[3.2e-7, 7.5e-6, 7.2e-8], [4.8e-7, 9.1e-6, 2.0e-7], [2.1e-9, 6.0e-8, 1.1e-10]])
HELD = np.array([TOLERANCE[name] for name in QUANTITIES])


@pytest.mark.parametrize("name, factor", [("id", 1.02), ("gm", 0.98), ("gds", 1.06)])
def test_comparison_refuses_a_lookup_beyond_its_tolerance(name, factor):
    table = SIMULATED.copy()
    table[1, QUANTITIES.index(name)] *= factor
    assert [(index, quantity) for index, quantity, _ in misses(table, SIMULATED, HELD)] == [(1, name)]


def test_comparison_takes_a_lookup_within_its_tolerance():
    assert misses(SIMULATED * np.array([1.009, 0.991, 1.04]), SIMULATED, HELD) == []


def test_comparison_leaves_gds_of_the_bias_devices_free():
    points = [("bias_gm MP1", PFET, 4.0, 0.5, 0.7, 0.0), ("ota_gm1 M3", PFET, 1.0, 0.5, 0.5, 0.0)]
    table = SIMULATED[:2] * np.array([1.0, 1.0, 1.2])
    assert [(index, quantity) for index, quantity, _ in misses(table, SIMULATED[:2], tolerances(points))] == [
        (1, "gds")]


def test_comparison_refuses_a_value_that_is_not_a_number():
    table = SIMULATED.copy()
    table[2, 0] = np.nan
    assert [(index, quantity) for index, quantity, _ in misses(table, SIMULATED, HELD)] == [(2, "id")]


def summary(region):
    """Each device's box and current per finger over every corner and temperature, one line a device."""
    lines = []
    for device in dict.fromkeys(box.device for boxes in region.values() for box in boxes):
        boxes = [box for boxes in region.values() for box in boxes if box.device == device]
        low, high = np.min([box.low for box in boxes], axis=0), np.max([box.high for box in boxes], axis=0)
        spans = ", ".join(f"{name} {least:.3f} to {most:.3f}" for name, least, most in zip(("vgs", "vds", "vsb"), low,
                                                                                          high))
        current = (min(box.current[0] for box in boxes), max(box.current[1] for box in boxes))
        lines.append(f"  {device} ({boxes[0].model}, L = {boxes[0].length_um:g} um): {spans} V, "
                     f"{current[0] * 1e9:.3g} to {current[1] * 1e9:.3g} nA per finger")
    return lines


# The region, and the worst errors inside it and, on a draw over the whole grid, outside it, for the tables that
# ACCURACY_TABLES names or the committed ones.
if __name__ == "__main__":
    found = operating_region(devices.load(), devices.load_passives(), emit.read_sizes(SIZES),
                             read_specification(SPECIFICATION).vdd_v)
    print("operating region, widened by the margin, over every corner and temperature:")
    print("\n".join(summary(found)))
    checked = devices.load(TABLES)
    region_points = draw(found, DRAWS, SEED)
    grid_points = whole_grid(checked, found, WHOLE_GRID_DRAWS, SEED)
    with tempfile.TemporaryDirectory() as work:
        region_values = simulate(region_points, Path(work) / "region")
        grid_values = simulate(grid_points, Path(work) / "grid")
    for label, drawn, values, floor, held in (
            ("inside the operating region, where held", region_points, region_values, 0.0, True),
            ("inside the operating region", region_points, region_values, 0.0, False),
            ("outside it, over the whole grid", grid_points, grid_values, 0.0, False),
            ("outside it, at 1 nA per finger and above", grid_points, grid_values, 1e-9, False)):
        count = sum(int(np.sum(rows[:, 0] >= floor)) for rows in values.values())
        print(f"{TABLES}, {label}, {count} points:")
        for name, (error, corner, temperature, point, current) in worst(drawn, checked, values, floor,
                                                                         held).items():
            print(f"  {name} {error:+.2%} at {corner}, {temperature:g} C: {describe(point)}, {current * 1e9:.3g} nA")
