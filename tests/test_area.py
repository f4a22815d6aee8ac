import dataclasses
import math
from pathlib import Path

import pytest

from zarif_sizer import area, emit
from zarif_sizer.errors import SpecificationError

SIZES = Path(__file__).resolve().parent.parent / "design" / "gmc_lpf.sizes.toml"


@pytest.fixture(scope="module")
def sizes():
    return emit.read_sizes(SIZES)


def with_part(sizes, cell, part, **changes):
    if cell == emit.BIAS_CELL:
        parts = dict(sizes.bias.parts, **{part: dataclasses.replace(sizes.bias.parts[part], **changes)})
        return dataclasses.replace(sizes, bias=dataclasses.replace(sizes.bias, parts=parts))
    parts = dict(sizes.cells[cell], **{part: dataclasses.replace(sizes.cells[cell][part], **changes)})
    return dataclasses.replace(sizes, cells=dict(sizes.cells, **{cell: parts}))


def with_capacitor(sizes, name, **changes):
    capacitors = dict(sizes.capacitors, **{name: dataclasses.replace(sizes.capacitors[name], **changes)})
    return dataclasses.replace(sizes, capacitors=capacitors)


# hand-worked cell

def test_one_pfet_worked_by_hand():
    """One pfet of W 2 um, L 1 um and one finger, gate g, source s and drain d, as the placer draws it."""
    part = emit.Part("pfet_01v8_lvt", 2.0, 1.0, 1)
    row = area.transistor_row([(part, 1, "g", "s", "d")])
    # diffusion 1 + 2 x 0.29, outline 0.18 beyond each end
    assert row.width_um == pytest.approx(1.94)
    # W, the gate pad 0.205 over the diffusion, two via pads and the source bar's gap
    assert row.height_um == pytest.approx(3.045)

    outline = area.cell_outline([row])
    # s and d in the channel below at 2.54 and 3.34 um, g above at 7.985 um, taps at 0.87 and 9.655 um
    assert outline.spans["s"] == pytest.approx([2.54 - 0.57])
    assert outline.spans["g"] == pytest.approx([7.985 - 0.57])
    # from the vss trunk's end at 0.57 um to the well over the top tap at 10.125 um
    assert outline.height_um == pytest.approx(9.555)
    # s and d need two trunk columns, and the taps run 11 pitches of 0.44 um inside 0.3 um of well
    assert outline.width_um == pytest.approx(11 * 0.44 + 0.6)


def test_fold_rows():
    assert area.fold("tail", 9) == 9
    assert area.fold("tail", 18) == 9
    assert area.fold("tail", 20) == 10
    assert area.fold("tail", 27) == 9
    with pytest.raises(SpecificationError):
        area.fold("tail", 13)


# committed sizes

def test_committed_cells_have_positive_areas(sizes):
    outlines = area.estimate(sizes)
    assert set(outlines) == {*emit.OTA_CELLS, emit.BIAS_CELL, emit.FILTER_CELL}
    for outline in outlines.values():
        assert math.isfinite(outline.area_um2) and outline.area_um2 > 0
    cells = sum(outlines[cell].area_um2 for cell in (*emit.OTA_CELLS, emit.BIAS_CELL))
    assert outlines[emit.FILTER_CELL].area_um2 > cells


# growth

# The pair of ota_gm2, at eight fingers, sits in a row narrower than its tail's, so two more leave the outline as
# it is; that case is a known miss.
PAIR_MISS = pytest.mark.xfail(strict=True, reason="the row of ota_gm2's pair is not the widest row of the cell")


@pytest.mark.parametrize("cell, part, added", [
    ("ota_gm1", "tail", 1), ("ota_gm2", "tail", 2), pytest.param("ota_gm2", "pair", 2, marks=PAIR_MISS),
    (emit.BIAS_CELL, "level_feed", 1), (emit.BIAS_CELL, "reference_feed", 1),
])
def test_added_finger_raises_area(sizes, cell, part, added):
    parts = sizes.bias.parts if cell == emit.BIAS_CELL else sizes.cells[cell]
    grown = with_part(sizes, cell, part, fingers=parts[part].fingers + added)
    assert area.estimate(grown)[cell].area_um2 > area.estimate(sizes)[cell].area_um2


def test_added_unit_raises_block_area(sizes):
    grown = with_capacitor(sizes, "c2", units=sizes.capacitors["c2"].units + 1)
    assert area.estimate(grown)[emit.FILTER_CELL].area_um2 > area.estimate(sizes)[emit.FILTER_CELL].area_um2


@pytest.mark.parametrize("name", emit.CAPACITORS)
def test_added_units_never_shrink_block(sizes, name):
    areas = [area.estimate(with_capacitor(sizes, name, units=sizes.capacitors[name].units + added))
             [emit.FILTER_CELL].area_um2 for added in range(6)]
    assert areas == sorted(areas)
    assert areas[-1] > areas[0]


def test_longer_unit_side_raises_block_area(sizes):
    grown = with_capacitor(sizes, "c1", l_um=sizes.capacitors["c1"].l_um + 1)
    assert area.estimate(grown)[emit.FILTER_CELL].area_um2 > area.estimate(sizes)[emit.FILTER_CELL].area_um2


# faults

def test_missing_bias_sizes_refused(sizes):
    with pytest.raises(SpecificationError, match="bias_gm"):
        area.estimate(dataclasses.replace(sizes, bias=None))


def test_missing_capacitor_sizes_refused(sizes):
    with pytest.raises(SpecificationError, match="gmc_lpf"):
        area.estimate(dataclasses.replace(sizes, capacitors=None))


@pytest.mark.parametrize("cell, part, changes, quantity", [
    ("ota_gm1", "tail", {"fingers": 0}, "ota_gm1.tail"),
    ("ota_gm1", "pair", {"fingers": 7}, "ota_gm1.pair.fingers"),
    ("ota_gm2", "mirror", {"w_um": float("nan")}, "ota_gm2.mirror.w_um"),
    ("ota_gm2", "tail", {"fingers": 13}, "ota_gm2.tail.fingers"),
    (emit.BIAS_CELL, "wide", {"fingers": 7}, "bias_gm.wide.fingers"),
    (emit.BIAS_CELL, "switch", {"l_um": -0.35}, "bias_gm.switch.l_um"),
])
def test_garbled_part_refused(sizes, cell, part, changes, quantity):
    with pytest.raises(SpecificationError) as error:
        area.estimate(with_part(sizes, cell, part, **changes))
    assert error.value.quantity == quantity


def test_garbled_capacitor_refused(sizes):
    with pytest.raises(SpecificationError) as error:
        area.estimate(with_capacitor(sizes, "c2", units=2.5))
    assert error.value.quantity == "gmc_lpf.c2"


def test_garbled_sizes_file_refused(tmp_path):
    garbled = tmp_path / "gmc_lpf.sizes.toml"
    garbled.write_text(SIZES.read_text().replace("fingers = 6", 'fingers = "six"', 1))
    with pytest.raises(SpecificationError):
        area.estimate(emit.read_sizes(garbled))
