import math
import re
import tomllib
from pathlib import Path

import pytest

from zarif_sizer.cli import GM_TOLERANCE, main

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "gmc_lpf.sizes.toml"
SPECIFICATION = ROOT / "specs" / "gmc_lpf.toml"
F0 = 1e6
C = 10e-12
# section (b) with C1 = C2: gm1 = ω0 C Q and gm2 = 2 gm1, Q = 1/√2 for Butterworth
GM1_US = 2 * math.pi * F0 * C / math.sqrt(2) * 1e6
GM_US = {"ota_gm1": GM1_US, "ota_gm2": 2 * GM1_US}
# just past the tolerance, relative to it
STEP = 0.02

GM_ROW = re.compile(r"^\| (\d) \| (ota_gm\d) \| [^|]+ \| ([0-9.]+) \| ", re.M)
PASSBAND_IS1 = re.compile(r"^\| passband \| Is1/\\\|Y1\\\|max \| ([0-9.]+) uA/V \| [^|]+ \| ([0-9.]+) \|$", re.M)


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def sizes_with_gm(folder, cell, gm_us):
    text = SIZES.read_text()
    committed = tomllib.loads(text)[cell]["gm_us"]
    old = f"[{cell}]\ngm_us = {committed}\n"
    assert text.count(old) == 1
    path = folder / "sizes.toml"
    path.write_text(text.replace(old, f"[{cell}]\ngm_us = {gm_us!r}\n"))
    return path


def test_size_writes_the_report(tmp_path, at_root, capsys):
    assert main(["size", "specs/gmc_lpf.toml", "--out", str(tmp_path)]) == 0
    report = (tmp_path / "gmc_lpf.md").read_text()
    assert capsys.readouterr().out == report
    gm = {cell: float(value) for _, cell, value in GM_ROW.findall(report)}
    assert gm == {"ota_gm1": pytest.approx(44.43, abs=0.005), "ota_gm2": pytest.approx(88.86, abs=0.005)}


def test_tail_current_bound_against_hand_calculation(tmp_path, at_root):
    main(["size", "specs/gmc_lpf.toml", "--out", str(tmp_path)])
    match = PASSBAND_IS1.search((tmp_path / "gmc_lpf.md").read_text())
    assert match, "no passband Is1 row"
    sizes = tomllib.loads(SIZES.read_text())
    # |Y1| = gm1 |1 - H2| is greatest at f0, where |1 - H2(j ω0)| = √(3/2)
    tail = sizes["bias"]["finger_current_ua"] * sizes["ota_gm1"]["tail"]["fingers"] * 1e-6
    peak = GM1_US * 1e-6 * math.sqrt(3 / 2)
    assert float(match.group(1)) == pytest.approx(peak * 1e6, abs=0.01)
    assert float(match.group(2)) == pytest.approx(tail / peak * 1e3, abs=0.01)
    assert float(match.group(2)) == pytest.approx(76.8, abs=0.1)


def test_report_tables_keep_their_columns(tmp_path, at_root):
    main(["size", "specs/gmc_lpf.toml", "--out", str(tmp_path)])
    header = None
    for line in (tmp_path / "gmc_lpf.md").read_text().splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = len(re.findall(r"(?<!\\)\|", line)) - 1
        if header is None:
            header = cells
        assert cells == header, line


@pytest.mark.parametrize("cell", GM_US)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_gm_just_past_the_tolerance(tmp_path, at_root, capsys, cell, sign):
    gm_us = GM_US[cell] * (1 + sign * GM_TOLERANCE * (1 + STEP))
    out = tmp_path / "out"
    code = main(["size", "specs/gmc_lpf.toml", "--sizes", str(sizes_with_gm(tmp_path, cell, gm_us)), "--out", str(out)])
    assert code == 2
    assert capsys.readouterr().err.startswith(f"zarif-sizer: {cell}.gm_us: ")
    assert not out.exists()


@pytest.mark.parametrize("cell", GM_US)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_gm_just_inside_the_tolerance(tmp_path, at_root, cell, sign):
    gm_us = GM_US[cell] * (1 + sign * GM_TOLERANCE * (1 - STEP))
    out = tmp_path / "out"
    code = main(["size", "specs/gmc_lpf.toml", "--sizes", str(sizes_with_gm(tmp_path, cell, gm_us)), "--out", str(out)])
    assert code == 0
    assert (out / "gmc_lpf.md").is_file()


def test_tolerance_is_half_a_percent():
    assert GM_TOLERANCE == 0.005


def test_garbled_specification_writes_nothing(tmp_path, capsys):
    garbled = tmp_path / "spec.toml"
    garbled.write_text(SPECIFICATION.read_text().replace("[filter]", "[filter", 1))
    out = tmp_path / "out"
    assert main(["size", str(garbled), "--sizes", str(SIZES), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith(f"zarif-sizer: specification {garbled}: ")
    assert not out.exists()


def test_missing_sizes_file(tmp_path, capsys):
    out = tmp_path / "out"
    absent = tmp_path / "absent.toml"
    assert main(["size", str(SPECIFICATION), "--sizes", str(absent), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith(f"zarif-sizer: sizes file {absent}: ")
    assert not out.exists()
