import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zarif_sizer import characterise, devices
from zarif_sizer.errors import SpecificationError

CASES = Path(__file__).resolve().parent / "cases"
IV_CASE = CASES / "devices_iv_nfet.txt"
SATURATION_CASE = CASES / "devices_saturation_nfet.txt"
PASSIVE_CASE = CASES / "devices_passives_nominal.txt"
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
LIBRARY = "nokit/sky130.lib.spice"
# the tables keep 14 mantissa bits, a relative step of 6e-5
STORED_TOLERANCE = 1e-4


@pytest.fixture
def small_grid(monkeypatch):
    # the iv and saturation cases hold ngspice output of device_deck on this grid, nfet at tt and 27 C
    monkeypatch.setattr(characterise, "LENGTHS_UM", (0.5, 2.0))
    monkeypatch.setattr(characterise, "VDS_V", (0.1, 0.4))
    monkeypatch.setattr(characterise, "VSB_V", {NFET: (0.0, 0.3), PFET: (0.0,)})
    monkeypatch.setattr(characterise, "VGS_START", 0.4)
    monkeypatch.setattr(characterise, "VGS_STOP", 0.5)
    monkeypatch.setattr(characterise, "VGS_STEP", 0.05)


@pytest.fixture
def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    try:
        return characterise._library()
    except SpecificationError as error:
        pytest.fail(str(error))


def replaced(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


def without_line(text, start):
    lines = text.splitlines(keepends=True)
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    return "".join(lines[:index] + lines[index + 1:])


# decks

@pytest.mark.parametrize("model, other, corner, temperature", [(NFET, PFET, "ss", -40), (PFET, NFET, "ff", 85)])
def test_device_deck_names_model_corner_and_temperature(model, other, corner, temperature):
    deck = characterise.device_deck(model, corner, temperature, LIBRARY).splitlines()
    assert f".lib {LIBRARY} {corner}" in deck
    assert [line for line in deck if line.startswith(".temp")] == [f".temp {temperature}"]
    assert "set num_threads=1" in deck
    instances = [line for line in deck if line.startswith("x")]
    assert len(instances) == len(characterise.LENGTHS_UM)
    width = characterise.FINGER_WIDTH_UM[model]
    for line, length in zip(instances, characterise.LENGTHS_UM):
        assert line.endswith(f" sky130_fd_pr__{model} w={width:g} l={length:g} nf=1")
    assert not any(other in line for line in deck)


@pytest.mark.parametrize("corner, section", [("low", "ll"), ("high", "hh"), ("nominal", "tt")])
def test_passive_deck_names_models_corner_and_temperatures(corner, section):
    deck = characterise.passive_deck(corner, LIBRARY).splitlines()
    assert f".lib {LIBRARY} {section}" in deck
    assert "set num_threads=1" in deck
    assert f"foreach t {' '.join(str(value) for value in characterise.TEMPERATURES_C)}" in deck
    assert sum("sky130_fd_pr__res_high_po" in line for line in deck) == len(characterise.RESISTOR_LENGTHS_UM)
    assert sum("sky130_fd_pr__cap_mim_m3_1" in line for line in deck) == len(characterise.CAPACITOR_SIDES_UM)


# iv sweeps

def test_iv_case_parses(small_grid):
    table = characterise.parse_iv(IV_CASE.read_text(), NFET, "case")
    assert table.shape == (3, 2, 2, 2, 3)
    assert np.all(table > 0)
    identity, gm, gds = table
    # saturation carries more current than the triode sweep, and the body below the source carries less
    assert np.all(identity[:, :, 1] > identity[:, :, 0])
    assert np.all(identity[:, 1] < identity[:, 0])
    assert np.all(np.diff(identity, axis=-1) > 0)
    assert identity[1, 0, 1, 1] == pytest.approx(4.5721671e-07)
    assert gm[0, 1, 0, 2] == pytest.approx(1.0343839e-05)
    assert gds[1, 1, 1, 0] == pytest.approx(9.1115720e-09)


def without_last_sweep(text):
    lines = text.splitlines(keepends=True)
    header = max(number for number, line in enumerate(lines) if line.lstrip().startswith("v-sweep"))
    return "".join(lines[:header])


@pytest.mark.parametrize("edit", [
    pytest.param(without_last_sweep, id="missing sweep"),
    pytest.param(lambda text: without_line(text, " 4.5000000e-01  5.0074898e-07"), id="short sweep"),
    pytest.param(lambda text: replaced(text, "3.0967422e-06", "3.09674x2e-06"), id="unreadable number"),
    pytest.param(lambda text: replaced(text, " 4.5000000e-01  1.1886352e-07", " 4.6000000e-01  1.1886352e-07"),
                 id="gate off the grid"),
    pytest.param(lambda text: replaced(text, "  9.7061805e-08 \n", "\n"), id="missing value"),
    pytest.param(lambda text: text.split("\n", 1)[1], id="no first header"),
    pytest.param(lambda text: "", id="empty"),
])
def test_garbled_iv_raises(small_grid, edit):
    with pytest.raises(SpecificationError):
        characterise.parse_iv(edit(IV_CASE.read_text()), NFET, "case")


# saturation

def test_saturation_case_parses(small_grid):
    table = characterise.parse_saturation(SATURATION_CASE.read_text(), "case")
    assert table.shape == (6, 2, 3)
    cgg, cdrain, cdg, noise_10hz, noise_1khz, noise_100mhz = table
    assert cgg[1, 1] == pytest.approx(3.65133e-14)
    assert cdrain[0, 2] == pytest.approx(1.54183e-15)
    assert cdg[1, 1] == pytest.approx(1.14148e-14)
    assert noise_1khz[1, 1] == pytest.approx(9.30824e-13 ** 2)
    assert np.all(noise_10hz > noise_1khz) and np.all(noise_1khz > noise_100mhz)


@pytest.mark.parametrize("edit", [
    pytest.param(lambda text: without_line(text, "noise 0.45 1 "), id="missing noise line"),
    pytest.param(lambda text: without_line(text, "cap 0.5 0 "), id="missing cap line"),
    pytest.param(lambda text: replaced(text, "cap 0.4 1 3.37452E-14", "cap 0.4 1 3.37452E-1x"),
                 id="unreadable number"),
    pytest.param(lambda text: replaced(text, "noise 0.45 0 ", "noise 0.46 0 "), id="gate off the grid"),
    pytest.param(lambda text: replaced(text, "cap 0.5 1 ", "cap 0.5 2 "), id="length off the grid"),
    pytest.param(lambda text: replaced(text, " 4.89007E-13\n", "\n"), id="missing noise value"),
    pytest.param(lambda text: replaced(text, "cap 0.4 0 7.17493E-15 1.53634E-15", "cap 0.4 0 7.17493E-15"),
                 id="missing cap value"),
])
def test_garbled_saturation_raises(small_grid, edit):
    with pytest.raises(SpecificationError):
        characterise.parse_saturation(edit(SATURATION_CASE.read_text()), "case")


# passives

def test_passive_case_parses():
    result = characterise.parse_passives(PASSIVE_CASE.read_text(), "case")
    assert result["resistor"] == [[2513.67, 2580.96, 2660.12], [4751.07, 4884.03, 5040.44]]
    assert result["capacitor"] == [[2.06045e-13] * 3, [1.81805e-12] * 3]


@pytest.mark.parametrize("edit", [
    pytest.param(lambda text: without_line(text, "resistor 85 1 "), id="missing resistor line"),
    pytest.param(lambda text: without_line(text, "capacitor -40 0 "), id="missing capacitor line"),
    pytest.param(lambda text: replaced(text, "resistor 27 0 2580.96", "resistor 27 0 2580,96"),
                 id="unreadable number"),
    pytest.param(lambda text: replaced(text, "capacitor 27 1 1.81805E-12", "capacitor 27 1"), id="missing value"),
    pytest.param(lambda text: text + "resistor 30 0 2600.5\n", id="temperature off the grid"),
    pytest.param(lambda text: replaced(text, "resistor 27 1 ", "resistor 27.4 1 "), id="temperature between points"),
])
def test_garbled_passives_raise(edit):
    with pytest.raises(SpecificationError):
        characterise.parse_passives(edit(PASSIVE_CASE.read_text()), "case")


# one job on the kit

def test_pfet_job_reproduces_committed_tables(small_grid, kit, tmp_path):
    iv, saturation = characterise._device_job(PFET, "tt", 27, kit, tmp_path)
    model = devices.load()[PFET]
    for number, quantity in enumerate(devices.IV_QUANTITIES):
        for row, length in enumerate(characterise.LENGTHS_UM):
            for column, vds in enumerate(characterise.VDS_V):
                point = model.point("tt", 27.0, length, characterise.vgs_grid(), vds)
                np.testing.assert_allclose(getattr(point, quantity), iv[number, row, 0, column],
                                           rtol=STORED_TOLERANCE, err_msg=f"{quantity} at L = {length}, vds = {vds}")
    for row, length in enumerate(characterise.LENGTHS_UM):
        values = model.saturation("tt", 27.0, length, iv[0, row, 0, 1])
        np.testing.assert_allclose(values.cgg, saturation[0, row], rtol=STORED_TOLERANCE)
        np.testing.assert_allclose(values.cdrain, saturation[1, row], rtol=STORED_TOLERANCE)
        np.testing.assert_allclose(values.cdg, saturation[2, row], rtol=STORED_TOLERANCE)
        np.testing.assert_allclose(values.thermal, saturation[5, row], rtol=STORED_TOLERANCE)


def test_passive_job_reproduces_committed_table(kit, tmp_path):
    result = characterise._passive_job("high", kit, tmp_path)
    passives = devices.load_passives()
    for index, length in enumerate(characterise.RESISTOR_LENGTHS_UM):
        assert result["resistor"][index] == pytest.approx(passives.resistor_ohm["high"][length], rel=1e-6)
    for index, side in enumerate(characterise.CAPACITOR_SIDES_UM):
        assert result["capacitor"][index] == pytest.approx(passives.capacitor_f["high"][side], rel=1e-6)


# command without a kit

@pytest.mark.parametrize("kit_root", [None, "nokit"])
def test_command_without_kit_fails_and_writes_nothing(tmp_path, kit_root):
    run = tmp_path / "run"
    run.mkdir()
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if kit_root is not None:
        (tmp_path / kit_root).mkdir()
        environment["PDK_ROOT"] = str(tmp_path / kit_root)
    done = subprocess.run([sys.executable, "-m", "zarif_sizer.characterise", "--out", str(run / "out"), "--jobs", "1"],
                          cwd=run, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "PDK_ROOT" in done.stderr
    assert done.stdout == ""
    assert sorted(path.name for path in tmp_path.rglob("*")) == sorted(["run"] + ([kit_root] if kit_root else []))
