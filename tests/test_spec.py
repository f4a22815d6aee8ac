import math
import re
from pathlib import Path

import pytest

from zarif_sizer.errors import SpecificationError
from zarif_sizer.spec import read_specification

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs" / "gmc_lpf.toml"
CASES = ROOT / "tests" / "cases"
TABLES = ("filter", "capacitors", "supply", "amplitude")
GOLDEN = (1 + math.sqrt(5)) / 2


def edited(folder, old, new, source=SPECIFICATION):
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {source.name}"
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
    assert spec.biquad.f0 == pytest.approx(1e6, rel=1e-12)
    assert spec.biquad.q == pytest.approx(2**-0.5, rel=1e-12)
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
    pytest.param('kind = "lowpass"', 'kind = "bandstop"', "filter.kind", id="unknown-kind"),
    pytest.param('kind = "lowpass"', 'kind = "highpass"', "section", id="kind-not-of-the-section"),
    pytest.param('kind = "lowpass"', 'kind = ["lowpass"]', "filter.kind", id="kind-not-a-name"),
    pytest.param('prototype = "butterworth"', 'prototype = "elliptic"', "filter.prototype", id="unknown-prototype"),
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


# prototypes

def coefficients(biquad):
    return (biquad.a2, biquad.a1, biquad.a0, biquad.b1, biquad.b0)


def test_chebyshev_specification():
    spec = read_specification(CASES / "spec_chebyshev_lowpass.toml")
    assert (spec.section, spec.kind, spec.prototype) == ("a", "lowpass", "chebyshev")
    # with 1 dB of ripple the pole pair sits at (-sinh α ± j cosh α) / √2 times ω0, where α = asinh(1/ε) / 2
    alpha = math.asinh(1 / math.sqrt(10**0.1 - 1)) / 2
    omega0 = 2 * math.pi * 1e6
    b1, b0 = math.sqrt(2) * math.sinh(alpha) * omega0, math.cosh(2 * alpha) / 2 * omega0**2
    assert coefficients(spec.biquad) == pytest.approx((0.0, 0.0, 2 * b0, b1, b0), rel=1e-9, abs=1e-6)


def test_bessel_specification():
    spec = read_specification(CASES / "spec_bessel_highpass.toml")
    assert (spec.section, spec.kind, spec.prototype) == ("d", "highpass", "bessel")
    omega0 = 2 * math.pi * 2e6
    b0 = omega0**2 / GOLDEN
    b1 = math.sqrt(3 * b0)
    assert coefficients(spec.biquad) == pytest.approx((2.0, 0.0, 0.0, b1, b0), rel=1e-9, abs=1e-6)


def test_biquad_specification():
    spec = read_specification(CASES / "spec_biquad_bandpass.toml")
    assert (spec.section, spec.kind, spec.prototype) == ("c", "bandpass", "biquad")
    omega0 = 2 * math.pi * 1e6
    assert coefficients(spec.biquad) == pytest.approx((0.0, 2 * omega0 / 5, 0.0, omega0 / 5, omega0**2), rel=1e-12)


def test_coefficients_specification():
    spec = read_specification(CASES / "spec_coefficients_notch.toml")
    assert (spec.section, spec.kind, spec.prototype) == ("g", "notch", "coefficients")
    assert coefficients(spec.biquad) == (1.0, 0.0, 4.0e13, 2.0e6, 4.0e13)


def test_general_section_takes_any_kind(tmp_path):
    spec = read_specification(edited(tmp_path, 'section = "g"', 'section = "general"',
                                     CASES / "spec_coefficients_notch.toml"))
    assert (spec.section, spec.kind) == ("general", "notch")


def test_q_just_past_zero(tmp_path):
    spec = read_specification(edited(tmp_path, "q = 5.0", "q = 1e-9", CASES / "spec_biquad_bandpass.toml"))
    assert spec.biquad.q == pytest.approx(1e-9, rel=1e-12)


@pytest.mark.parametrize("case, old, new, quantity", [
    pytest.param("gmc_lpf", "gain = 1.0\n", "", "filter.gain", id="butterworth-missing-gain"),
    pytest.param("chebyshev", "ripple_db = 1.0\n", "", "filter.ripple_db", id="chebyshev-missing-ripple"),
    pytest.param("chebyshev", "f0_hz = 1.0e6\n", "", "filter.f0_hz", id="chebyshev-missing-f0"),
    pytest.param("bessel", "gain = 2.0\n", "", "filter.gain", id="bessel-missing-gain"),
    pytest.param("biquad", "q = 5.0\n", "", "filter.q", id="biquad-missing-q"),
    pytest.param("biquad", "f0_hz = 1.0e6\n", "", "filter.f0_hz", id="biquad-missing-f0"),
    pytest.param("coefficients", "b0 = 4.0e13\n", "", "filter.coefficients.b0", id="coefficients-missing-b0"),
    pytest.param("coefficients", "a2 = 1.0\n", "", "filter.coefficients.a2", id="coefficients-missing-a2"),
    pytest.param("coefficients", "[filter.coefficients]\n", "[coefficients]\n", "filter.coefficients",
                 id="coefficients-missing-table"),
    pytest.param("gmc_lpf", "gain = 1.0\n", "gain = 1.0\nq = 0.7071\n", "filter.q", id="butterworth-unused-q"),
    pytest.param("bessel", "gain = 2.0\n", "gain = 2.0\nripple_db = 1.0\n", "filter.ripple_db",
                 id="bessel-unused-ripple"),
    pytest.param("chebyshev", "gain = 2.0\n", "gain = 2.0\nq = 1.0\n", "filter.q", id="chebyshev-unused-q"),
    pytest.param("biquad", "q = 5.0\n", "q = 5.0\nripple_db = 1.0\n", "filter.ripple_db",
                 id="biquad-unused-ripple"),
    pytest.param("coefficients", 'prototype = "coefficients"\n', 'prototype = "coefficients"\nf0_hz = 1.0e6\n',
                 "filter.f0_hz", id="coefficients-unused-f0"),
    pytest.param("coefficients", "a2 = 1.0\n", "a2 = 1.0\na3 = 1.0\n", "filter.coefficients.a3",
                 id="coefficients-extra-a3"),
    pytest.param("coefficients", "b1 = 2.0e6", 'b1 = "fast"', "filter.coefficients.b1", id="coefficient-word"),
    pytest.param("coefficients", "a1 = 0.0", "a1 = [0.0]", "filter.coefficients.a1", id="coefficient-list"),
    pytest.param("coefficients", "a1 = 0.0", "a1 = false", "filter.coefficients.a1", id="coefficient-boolean"),
    pytest.param("coefficients", "a0 = 4.0e13", "a0 = inf", "filter.coefficients.a0", id="coefficient-infinite"),
    pytest.param("coefficients", "b0 = 4.0e13", "b0 = 0.0", "filter.coefficients.b0", id="b0-zero"),
    pytest.param("coefficients", "b1 = 2.0e6", "b1 = -1e-9", "filter.coefficients.b1", id="b1-negative"),
    pytest.param("biquad", "q = 5.0", "q = 0.0", "filter.q", id="q-zero"),
    pytest.param("biquad", "q = 5.0", "q = -1e-9", "filter.q", id="q-negative"),
    pytest.param("biquad", "q = 5.0", 'q = "high"', "filter.q", id="q-word"),
    pytest.param("gmc_lpf", "gain = 1.0", "gain = true", "filter.gain", id="gain-boolean"),
    pytest.param("biquad", "gain = 2.0", "gain = -1e-9", "filter.gain", id="gain-negative"),
    pytest.param("chebyshev", "ripple_db = 1.0", "ripple_db = 0.0", "filter.ripple_db", id="ripple-zero"),
    pytest.param("chebyshev", "ripple_db = 1.0", "ripple_db = nan", "filter.ripple_db", id="ripple-nan"),
    pytest.param("biquad", 'prototype = "biquad"\nf0_hz = 1.0e6\nq = 5.0\n',
                 'prototype = "butterworth"\nf0_hz = 1.0e6\n', "filter.kind", id="butterworth-bandpass"),
])
def test_bad_filter(tmp_path, case, old, new, quantity):
    source = SPECIFICATION if case == "gmc_lpf" else next(CASES.glob(f"spec_{case}_*.toml"))
    with pytest.raises(SpecificationError, match=f"^{re.escape(quantity)}: "):
        read_specification(edited(tmp_path, old, new, source))


@pytest.mark.parametrize("case, old, new", [
    pytest.param("gmc_lpf", 'section = "b"', 'section = "c"', id="c-lowpass"),
    pytest.param("bessel", 'section = "d"', 'section = "a"', id="a-highpass"),
    pytest.param("biquad", 'section = "c"', 'section = "d"', id="d-bandpass"),
    pytest.param("coefficients", 'section = "g"', 'section = "i"', id="i-notch"),
    pytest.param("coefficients", 'section = "g"', 'section = "z"', id="unknown"),
    pytest.param("coefficients", 'section = "g"', "section = 7", id="number"),
])
def test_section_kind(tmp_path, case, old, new):
    source = SPECIFICATION if case == "gmc_lpf" else next(CASES.glob(f"spec_{case}_*.toml"))
    with pytest.raises(SpecificationError, match="^section: "):
        read_specification(edited(tmp_path, old, new, source))
