import re
from pathlib import Path

import pytest

from zarif_sizer.errors import SpecificationError
from zarif_sizer.spec import read_specification

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs" / "gmc_lpf.toml"
TABLES = ("filter", "capacitors", "supply", "amplitude")


def edited(folder, old, new):
    text = SPECIFICATION.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in the specification"
    path = folder / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


def without_table(folder, name):
    kept, inside = [], False
    for line in SPECIFICATION.read_text().splitlines():
        if line.startswith("["):
            inside = line == f"[{name}]"
        if not inside:
            kept.append(line)
    assert len(kept) < len(SPECIFICATION.read_text().splitlines())
    path = folder / "spec.toml"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_default_specification():
    spec = read_specification(SPECIFICATION)
    assert spec.name == "gmc_lpf"
    assert spec.section == "b"
    assert (spec.kind, spec.prototype) == ("lowpass", "butterworth")
    assert spec.f0_hz == 1e6
    assert spec.c1_f == pytest.approx(10e-12, rel=1e-12)
    assert spec.c2_f == pytest.approx(10e-12, rel=1e-12)
    assert spec.passband_hz == (0.0, 1e6)


# missing or garbled files

def test_missing_file(tmp_path):
    with pytest.raises(SpecificationError, match="^specification .*absent.toml"):
        read_specification(tmp_path / "absent.toml")


@pytest.mark.parametrize("content", [
    pytest.param('name = "gmc_lpf\n[filter]\n', id="toml"),
    pytest.param(b'name = "gmc_lpf"\n# \xff\n', id="not-utf8"),
])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "spec.toml"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    with pytest.raises(SpecificationError, match="^specification"):
        read_specification(path)


@pytest.mark.parametrize("table", TABLES)
def test_missing_table(tmp_path, table):
    with pytest.raises(SpecificationError, match=f"^{table}: no \\[{table}\\]"):
        read_specification(without_table(tmp_path, table))


# bad values

@pytest.mark.parametrize("old, new, quantity", [
    pytest.param('name = "gmc_lpf"\n', "", "name", id="missing-name"),
    pytest.param('section = "b"\n', "", "section", id="missing-section"),
    pytest.param("f0_hz = 1.0e6\n", "", "filter.f0_hz", id="missing-f0"),
    pytest.param('kind = "lowpass"\n', "", "filter.kind", id="missing-kind"),
    pytest.param("c2_pf = 10.0\n", "", "capacitors.c2_pf", id="missing-c2"),
    pytest.param("vdd_v = 1.2\n", "", "supply.vdd_v", id="missing-vdd"),
    pytest.param("passband_hz = [0.0, 1.0e6]\n", "", "amplitude.passband_hz", id="missing-passband"),
    pytest.param("margin = 3.0\n", "", "amplitude.margin", id="missing-margin"),
    pytest.param('kind = "lowpass"', 'kind = "bandpass"', "filter.kind", id="unknown-kind"),
    pytest.param('kind = "lowpass"', 'kind = ["lowpass"]', "filter.kind", id="kind-not-a-name"),
    pytest.param('prototype = "butterworth"', 'prototype = "chebyshev"', "filter.prototype", id="unknown-prototype"),
    pytest.param("f0_hz = 1.0e6", "f0_hz = 0.0", "filter.f0_hz", id="f0-zero"),
    pytest.param("f0_hz = 1.0e6", "f0_hz = -1.0e6", "filter.f0_hz", id="f0-negative"),
    pytest.param("passband_hz = [0.0, 1.0e6]", "passband_hz = [1.0e6]", "amplitude.passband_hz", id="band-one"),
    pytest.param("passband_hz = [0.0, 1.0e6]", "passband_hz = [0.0, 1.0e5, 1.0e6]", "amplitude.passband_hz",
                 id="band-three"),
    pytest.param("passband_hz = [0.0, 1.0e6]", "passband_hz = 1.0e6", "amplitude.passband_hz", id="band-number"),
    pytest.param("passband_hz = [0.0, 1.0e6]", 'passband_hz = ["low", "high"]', "amplitude.passband_hz",
                 id="band-words"),
])
def test_bad_value(tmp_path, old, new, quantity):
    with pytest.raises(SpecificationError, match=f"^{re.escape(quantity)}: "):
        read_specification(edited(tmp_path, old, new))
