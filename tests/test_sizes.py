import pytest
from sizes_edit import SIZES, sizes_file

from zarif_sizer import emit


def doubling_faults(cells):
    """Every part of ota_gm2 that is not the same device as in ota_gm1 with twice the fingers."""
    faults = []
    for part in emit.OTA_PARTS:
        one, two = cells["ota_gm1"][part], cells["ota_gm2"][part]
        if (one.model, one.w_um, one.l_um) != (two.model, two.w_um, two.l_um):
            faults.append(f"ota_gm2.{part} is not the device of ota_gm1.{part}")
        if two.fingers != 2 * one.fingers:
            faults.append(f"ota_gm2.{part} has {two.fingers} fingers against {one.fingers} in ota_gm1.{part}")
    return faults


# gm2 = 2 gm1 with equal capacitors, and Q follows the ratio, so OTA2 repeats OTA1 with twice the fingers
def test_committed_ota2_is_ota1_doubled():
    assert doubling_faults(emit.read_sizes(SIZES).cells) == []


def edited(tmp_path, cell, part, key, value):
    def edit(raw):
        raw[cell][part][key] = value
    return emit.read_sizes(sizes_file(tmp_path, edit)).cells


@pytest.mark.parametrize("cell, part, key, value", [
    ("ota_gm2", "pair", "fingers", 11),
    ("ota_gm2", "pair", "fingers", 13),
    ("ota_gm1", "mirror", "fingers", 6),
    ("ota_gm2", "tail", "fingers", 9),
    ("ota_gm2", "tail", "l_um", 1.5),
    ("ota_gm1", "pair", "w_um", 3.5),
])
def test_doubling_faults_found(tmp_path, cell, part, key, value):
    faults = doubling_faults(edited(tmp_path, cell, part, key, value))
    assert len(faults) == 1
    assert faults[0].startswith(f"ota_gm2.{part} ")


def test_swapped_cells_fault_every_part(tmp_path):
    def swap(raw):
        raw["ota_gm1"], raw["ota_gm2"] = raw["ota_gm2"], raw["ota_gm1"]
    faults = doubling_faults(emit.read_sizes(sizes_file(tmp_path, swap)).cells)
    assert len(faults) == len(emit.OTA_PARTS)
