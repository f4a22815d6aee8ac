import lzma
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from test_characterise import IV_CASE, small_grid
from test_devices import npz_bytes, small, stored, write_tables

from zarif_sizer import characterise, devices, emit, transconductor
from zarif_sizer.devices import TableError
from zarif_sizer.errors import SpecificationError

ROOT = Path(__file__).resolve().parent.parent
BUDGET = transconductor.Budget()
NFET = devices.MODELS[0]
SPECIFICATION = "specs/gmc_lpf.toml"
# printed precision
PRINTED = 0.5e-3
DOCUMENT_ROW = re.compile(r"^\| (tt|ss|ff), (-?\d+) C \|.*\| ([0-9.]+) to ([0-9.]+), ([0-9.]+) to ([0-9.]+) \|$", re.M)


def document_windows():
    """Window ends of OTA1 in doc/ota.md by (corner, temperature): predicted and then measured."""
    rows = DOCUMENT_ROW.findall((ROOT / "doc" / "ota.md").read_text())
    assert len(rows) == 9, rows
    return {(corner, float(temperature)): tuple(float(value) for value in values)
            for corner, temperature, *values in rows}


# error messages of the sizing

def test_window_shortfall_is_counted_against_the_allowance(tables, section_b):
    strict = replace(BUDGET, window_allowance_v=0.05)
    with pytest.raises(SpecificationError) as caught:
        transconductor.design(section_b.gm, 1e6, section_b, 1.2, tables, strict)
    shortfall = re.search(r"falls (-?[0-9.]+) mV short", str(caught.value))
    assert shortfall and float(shortfall.group(1)) > 0, str(caught.value)


def test_design_that_misses_only_flicker_names_flicker(tables, section_b):
    quiet = replace(BUDGET, flicker_max_uvrms=1.0)
    with pytest.raises(SpecificationError, match="flicker"):
        transconductor.design(section_b.gm, 1e6, section_b, 1.2, tables, quiet)


def test_predict_names_the_corner_where_vcm_does_not_solve(tables, section_b, designed):
    # At ss, -40 C the OTA solves only up to about 1.07 V.
    with pytest.raises(SpecificationError, match=r"ss, -40 C"):
        transconductor.predict(tables, designed.cells, designed.finger_current_ua * 1e-6, 1.1, 1.2, 1e6, section_b,
                               BUDGET)


# figures written to the files

def test_predicted_window_ends_keep_the_millivolt(designed):
    text = emit.predicted_text(designed, SPECIFICATION, transconductor.CORNERS, transconductor.TEMPERATURES_C)
    written = tomllib.loads(text)
    misses = []
    for (cell, corner, temperature), figures in designed.figures.items():
        index = transconductor.TEMPERATURES_C.index(temperature)
        for name in ("window_low_v", "window_high_v"):
            value = written[cell][corner][name][index]
            if abs(value - getattr(figures, name)) > PRINTED:
                misses.append((cell, corner, temperature, name, value, round(getattr(figures, name), 4)))
    assert not misses


def test_sizes_keep_a_vcm_above_one_volt(designed, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(emit.sizes_text(replace(designed, vcm_v=1.005), SPECIFICATION))
    assert emit.read_sizes(path).vcm_v == pytest.approx(1.005, abs=1e-6)


# numbers in the documents

def test_document_window_ends_are_the_prediction(designed):
    misses = []
    for (corner, temperature), (low, high, _, _) in document_windows().items():
        figures = designed.figures["ota_gm1", corner, temperature]
        for printed, value in ((low, figures.window_low_v), (high, figures.window_high_v)):
            if abs(printed - value) > PRINTED:
                misses.append((corner, temperature, printed, round(value, 4)))
    assert not misses


def test_document_window_agreement(designed):
    claim = re.search(r"the window ends within (\d+) mV", (ROOT / "doc" / "ota.md").read_text())
    assert claim, "no window agreement in doc/ota.md"
    worst = 0.0
    for (corner, temperature), (_, _, low, high) in document_windows().items():
        figures = designed.figures["ota_gm1", corner, temperature]
        worst = max(worst, abs(low - figures.window_low_v), abs(high - figures.window_high_v))
    assert worst <= float(claim.group(1)) * 1e-3 + PRINTED


def test_review_names_the_corners_of_the_pair_gm_over_id(designed):
    text = (ROOT / "doc" / "design_review.rst").read_text()
    found = re.search(r"pair gm/Id from [0-9.]+ \((\w+), (-?\d+) C\) to [0-9.]+ \((\w+), (-?\d+) C\)", text)
    assert found, "no pair gm/Id range in the review"
    ratios = {(corner, temperature): figures.pair_gm_over_id
              for (cell, corner, temperature), figures in designed.figures.items() if cell == "ota_gm1"}
    named = ((found.group(1), float(found.group(2))), (found.group(3), float(found.group(4))))
    assert named == (transconductor.least(ratios), transconductor.greatest(ratios))


# inputs that pass unchecked

def committed_with(folder, old, new):
    text = (ROOT / "design" / "gmc_lpf.sizes.toml").read_text()
    assert old in text, old
    path = folder / "sizes.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    pytest.param("fingers = 1\n", "fingers = true\n", id="tail fingers true"),
    pytest.param("gm_us = 44.43", "gm_us = true", id="gm true"),
    pytest.param("w_um = 2\n", "w_um = inf\n", id="mirror width inf"),
    pytest.param("vcm_v = 0.795", "vcm_v = inf", id="vcm inf"),
    pytest.param('pair]\nmodel = "nfet_01v8_lvt"', 'pair]\nmodel = "pfet_01v8_lvt"', id="pfet pair"),
])
def test_garbled_sizes_are_refused(tmp_path, old, new):
    with pytest.raises(SpecificationError):
        emit.read_sizes(committed_with(tmp_path, old, new))


def test_saturation_point_that_is_not_a_number_is_refused(small, tmp_path):
    small["saturation_vds_v"] = np.array(np.nan)
    with pytest.raises(TableError):
        models = devices.load(write_tables(tmp_path, lzma.compress(npz_bytes(small), preset=0)))
        models[NFET].saturation("tt", 27.0, 2.0, 1e-7)


def test_gate_voltage_refuses_a_drain_outside_the_table(tables):
    with pytest.raises(TableError):
        tables[NFET].gate_voltage("tt", 27.0, 2.0, 1e-6, vds=2.0)


def test_iv_value_that_is_not_a_number_is_refused(small_grid):
    text = IV_CASE.read_text().replace("3.0967422e-06", "nan", 1)
    with pytest.raises(SpecificationError):
        characterise.parse_iv(text, NFET, "case")
