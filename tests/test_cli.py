import contextlib
import io
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from zarif_sizer.cli import main
from zarif_sizer.synthesis import COEFFICIENT_TOLERANCE

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs" / "gmc_lpf.toml"
F0 = 1e6
C = 10e-12
# section (b) with C1 = C2: gm1 = ω0 C Q and gm2 = 2 gm1, Q = 1/√2 for Butterworth
GM1_US = 2 * math.pi * F0 * C / math.sqrt(2) * 1e6

GM_ROW = re.compile(r"^\| (\d) \| (ota_gm\d) \| [^|]+ \| ([0-9.]+) \| ", re.M)
PASSBAND_IS1 = re.compile(r"^\| passband \| Is1/\\\|Y1\\\|max \| ([0-9.]+) uA/V \| [^|]+ \| ([0-9.]+) \|$", re.M)


# sizing with the bias core takes about 90 s, so the module sizes once and keeps what it printed
@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    out = tmp_path_factory.mktemp("sized")
    previous = Path.cwd()
    printed = io.StringIO()
    os.chdir(ROOT)
    try:
        with contextlib.redirect_stdout(printed):
            assert main(["size", "specs/gmc_lpf.toml", "--out", str(out)]) == 0
    finally:
        os.chdir(previous)
    (out / "printed.txt").write_text(printed.getvalue())
    return out


def test_size_writes_the_report(sized):
    report = (sized / "gmc_lpf.md").read_text()
    gm = {cell: float(value) for _, cell, value in GM_ROW.findall(report)}
    assert gm == {"ota_gm1": pytest.approx(44.43, abs=0.005), "ota_gm2": pytest.approx(88.86, abs=0.005)}


def test_size_prints_the_report(sized):
    assert (sized / "printed.txt").read_text() == (sized / "gmc_lpf.md").read_text()


def test_size_writes_the_committed_sizes(sized):
    for name in ("gmc_lpf.sizes.toml", "gmc_lpf.predicted.toml"):
        assert (sized / name).read_text() == (ROOT / "design" / name).read_text(), name


def test_tail_current_bound_against_hand_calculation(sized):
    match = PASSBAND_IS1.search((sized / "gmc_lpf.md").read_text())
    assert match, "no passband Is1 row"
    predicted = tomllib.loads((sized / "gmc_lpf.predicted.toml").read_text())
    # |Y1| = gm1 |1 - H2| is greatest at f0, where |1 - H2(j ω0)| = √(3/2)
    tail = predicted["ota_gm1"]["tt"]["tail_current_ua"][1] * 1e-6
    peak = GM1_US * 1e-6 * math.sqrt(3 / 2)
    assert float(match.group(1)) == pytest.approx(peak * 1e6, abs=0.01)
    assert float(match.group(2)) == pytest.approx(tail / peak * 1e3, rel=2e-3)


def table_count(text):
    """Number of Markdown tables in `text`, each checked to keep its column count."""
    header = None
    tables = 0
    for line in text.splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = len(re.findall(r"(?<!\\)\|", line)) - 1
        if header is None:
            header = cells
            tables += 1
        assert cells == header, line
    return tables


def test_report_tables_keep_their_columns(sized):
    assert table_count((sized / "gmc_lpf.md").read_text()) == 10


def test_garbled_specification_writes_nothing(tmp_path, capsys):
    garbled = tmp_path / "spec.toml"
    garbled.write_text(SPECIFICATION.read_text().replace("[filter]", "[filter", 1))
    out = tmp_path / "out"
    assert main(["size", str(garbled), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith(f"zarif-sizer: specification {garbled}: ")
    assert not out.exists()


@pytest.mark.parametrize("old, new, quantity", [
    ("gain = 1.0", "gain = 2.0", "a0"),
    ('section = "b"', 'section = "c"', "section"),
    ('section = "b"', 'section = "a"', "section"),
])
def test_section_that_cannot_serve_writes_nothing(tmp_path, capsys, old, new, quantity):
    # section (a) realises the lowpass, but with three OTAs the two cells cannot size it
    text = SPECIFICATION.read_text()
    assert text.count(old) == 1
    specification = tmp_path / "spec.toml"
    specification.write_text(text.replace(old, new))
    out = tmp_path / "out"
    assert main(["size", str(specification), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith(f"zarif-sizer: {quantity}: ")
    assert not out.exists()


# synth

BOOK_F0 = 3e6
BOOK_OMEGA0 = 2 * math.pi * BOOK_F0
BOOK_B1, BOOK_B0 = math.sqrt(2) * BOOK_OMEGA0, BOOK_OMEGA0**2
BOOK_C1, BOOK_C2, BOOK_VS, BOOK_IS = 100e-12, 50e-12, 3.27, 560e-6
BOOK = ["--c1", "100", "--c2", "50", "--vs", "3.27", "--is", "560"]
BUTTERWORTH = ["b", "--prototype", "butterworth", "--f0", "3e6"] + BOOK
ALLPASS_COEFFICIENTS = {"a2": 1.0, "a1": -BOOK_B1, "a0": BOOK_B0, "b1": BOOK_B1, "b0": BOOK_B0}
# the book prints its figures to three digits
BOOK_TOLERANCE = 0.01
# the tool prints four
PRINTED = 1e-3
# section (b) Butterworth by hand, x = f/f0: |H1|² = (1 + x²/2) / (1 + x⁴) peaks where x² = √5 - 2,
# |Y1| = gm |1 - G| reaches gm √(3/2) and |Y2| = ω C2 |G| reaches gm/2, both at f0
BOOK_GM = BOOK_C1 * BOOK_B0 / BOOK_B1
BOOK_X2 = math.sqrt(5) - 2
BOOK_H1 = math.sqrt((1 + BOOK_X2 / 2) / (1 + BOOK_X2**2))
BOOK_Y1, BOOK_Y2 = BOOK_GM * math.sqrt(1.5), BOOK_GM / 2

NUMBER = r"(-?[0-9.]+(?:e[+-][0-9]+)?)"
OTA_ROW = re.compile(rf"^\| (\d+) \| ([a-z]\w*) \| ([a-z]\w*) \| ([a-z]\w*) \| {NUMBER} \|$", re.M)
NODE_ROW = re.compile(rf"^\| (\d+) \| {NUMBER} \| {NUMBER} \| {NUMBER} \| {NUMBER} \|$", re.M)
TERM_ROW = re.compile(rf"^\| ((?:Vs|Is)\d+/\\\|[HY]\d+\\\|max) \| {NUMBER} (V|uA) \| {NUMBER} \|$", re.M)
BOUND = re.compile(rf"^The maximum input amplitude is {NUMBER} V peak, set by (\S+)\.$", re.M)
COEFFICIENT_LINE = re.compile(rf"^a2 = {NUMBER}, a1 = {NUMBER}, a0 = {NUMBER}, b1 = {NUMBER}, b0 = {NUMBER}$", re.M)


def coefficient_arguments(coefficients):
    return [f"--{name}={value!r}" for name, value in coefficients.items()]


ALLPASS = ["i", *coefficient_arguments(ALLPASS_COEFFICIENTS), *BOOK, "--band", "0", "3e6"]


def run_synth(capsys, arguments):
    code = main(["synth", *arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def synth_table(capsys, arguments):
    code, out, err = run_synth(capsys, arguments)
    assert (code, err) == (0, "")
    return out


def gm_column(out):
    return [float(row[4]) for row in OTA_ROW.findall(out)]


def terms(out):
    return {name: (float(limit), unit, float(value)) for name, limit, unit, value in TERM_ROW.findall(out)}


def test_synth_first_worked_example(capsys):
    out = synth_table(capsys, BUTTERWORTH)
    assert gm_column(out) == [pytest.approx(1.33e3, rel=BOOK_TOLERANCE)] * 2
    (first, h1, _, y1, _), (second, _, _, y2, _) = NODE_ROW.findall(out)
    assert (first, second) == ("1", "2")
    assert float(h1) == pytest.approx(1.029, rel=BOOK_TOLERANCE)
    assert float(y1) == pytest.approx(1632, rel=BOOK_TOLERANCE)
    assert float(y2) == pytest.approx(666, rel=BOOK_TOLERANCE)
    value, least = BOUND.search(out).groups()
    assert float(value) == pytest.approx(0.34, rel=BOOK_TOLERANCE)
    assert least == "Is1/|Y1|max"


def test_synth_second_worked_example(capsys):
    out = synth_table(capsys, ALLPASS)
    assert len(gm_column(out)) == 5
    value, least = BOUND.search(out).groups()
    assert float(value) == pytest.approx(0.21, rel=BOOK_TOLERANCE)
    # at f0 the allpass gives -1, so OTA1 carries 2 gm1
    assert terms(out)["Is1/\\|Y1\\|max"][2] == pytest.approx(BOOK_IS / (2 * BOOK_GM), rel=PRINTED)
    assert float(COEFFICIENT_LINE.search(out).group(2)) == pytest.approx(-BOOK_B1, rel=PRINTED)


def test_synth_figures_against_hand_calculation(capsys):
    out = synth_table(capsys, BUTTERWORTH)
    assert gm_column(out) == [pytest.approx(BOOK_GM * 1e6, rel=PRINTED)] * 2
    assert [row[1:4] for row in OTA_ROW.findall(out)] == [("vin", "out", "v1"), ("v1", "out", "out")]
    assert "Node functions over 0 Hz to 3e+06 Hz:" in out
    expected = [
        (BOOK_H1, math.sqrt(BOOK_X2) * BOOK_F0, BOOK_Y1 * 1e6, BOOK_F0),
        (1.0, None, BOOK_Y2 * 1e6, BOOK_F0),
    ]
    for row, hand in zip(NODE_ROW.findall(out), expected, strict=True):
        for printed, value in zip(row[1:], hand):
            if value is not None:
                assert float(printed) == pytest.approx(value, rel=PRINTED)
    assert terms(out) == {
        "Vs1/\\|H1\\|max": (BOOK_VS, "V", pytest.approx(BOOK_VS / BOOK_H1, rel=PRINTED)),
        "Vs2/\\|H2\\|max": (BOOK_VS, "V", pytest.approx(BOOK_VS, rel=PRINTED)),
        "Is1/\\|Y1\\|max": (560, "uA", pytest.approx(BOOK_IS / BOOK_Y1, rel=PRINTED)),
        "Is2/\\|Y2\\|max": (560, "uA", pytest.approx(BOOK_IS / BOOK_Y2, rel=PRINTED)),
    }
    assert float(BOUND.search(out).group(1)) == pytest.approx(BOOK_IS / BOOK_Y1, rel=PRINTED)
    a2, a1, a0, b1, b0 = (float(value) for value in COEFFICIENT_LINE.search(out).groups())
    assert (a2, a1) == (0.0, 0.0)
    assert (a0, b1, b0) == (pytest.approx(BOOK_B0, rel=PRINTED), pytest.approx(BOOK_B1, rel=PRINTED),
                            pytest.approx(BOOK_B0, rel=PRINTED))
    assert "Q = 0.7071," in out


@pytest.mark.parametrize("vs, least", [("3.27", "Is1/|Y1|max"), ("0.3", "Vs1/|H1|max")], ids=["current", "voltage"])
def test_synth_least_term(capsys, vs, least):
    arguments = BUTTERWORTH[:-4] + ["--vs", vs, "--is", "560"]
    value, name = BOUND.search(synth_table(capsys, arguments)).groups()
    assert name == least
    assert float(value) == pytest.approx(min(float(vs) / BOOK_H1, BOOK_IS / BOOK_Y1), rel=PRINTED)


# C1 and C2 unequal, Q away from 1, so that b1, b0/b1 and √b0 all differ
RELATION_F0, RELATION_Q = 2e6, 2.0
RELATION_C1, RELATION_C2 = 20e-12, 30e-12
RELATION_B0 = (2 * math.pi * RELATION_F0) ** 2
RELATION_B1 = 2 * math.pi * RELATION_F0 / RELATION_Q
STANDARD = ["--f0", repr(RELATION_F0), "--q", repr(RELATION_Q)]
RELATION_LIMITS = ["--c1", f"{RELATION_C1 * 1e12:g}", "--c2", f"{RELATION_C2 * 1e12:g}", "--vs", "1", "--is", "100"]


def relation_coefficients(a2, a1, a0):
    return coefficient_arguments({"a2": a2, "a1": a1, "a0": a0, "b1": RELATION_B1, "b0": RELATION_B0})


def loop_gm(a2=None):
    """gm1 and gm2 of the loop; with a2, also gm3 = a2 gm4 and gm4 = gm2."""
    gm1 = RELATION_C1 * RELATION_B0 / RELATION_B1
    if a2 is None:
        return [gm1, RELATION_C2 * RELATION_B1]
    gm2 = RELATION_C2 * RELATION_B1 / a2
    return [gm1, gm2, a2 * gm2, gm2]


RELATION_CASES = {
    "a": (STANDARD + ["--gain", "2"], loop_gm() + [RELATION_C1 * 2 * RELATION_B0 / RELATION_B1]),
    "b": (STANDARD, loop_gm()),
    "c": (STANDARD + ["--gain", "3"], loop_gm() + [RELATION_C2 * 3 * RELATION_B1]),
    "d": (STANDARD + ["--gain", "2"], loop_gm(2.0)),
    "e": (relation_coefficients(0.0, 5e6, 4e13), loop_gm() + [RELATION_C1 * 4e13 / RELATION_B1, RELATION_C2 * 5e6]),
    "f": (relation_coefficients(0.0, RELATION_B0 / RELATION_B1, RELATION_B0), loop_gm()),
    "g": (STANDARD, loop_gm(1.0)),
    "h": (STANDARD + ["--gain", "2"], loop_gm(2.0) + [RELATION_C1 * 2 * RELATION_B0 / RELATION_B1]),
    "i": (STANDARD, loop_gm(1.0) + [RELATION_C2 * RELATION_B1]),
    "general": (
        relation_coefficients(2.0, -3e6, 5e13),
        loop_gm(2.0) + [RELATION_C1 * 5e13 / RELATION_B1, RELATION_C2 * 3e6 / 2.0],
    ),
}
OTA_COUNT = {"a": 3, "b": 2, "c": 3, "d": 4, "e": 4, "f": 2, "g": 4, "h": 5, "i": 5, "general": 6}


@pytest.mark.parametrize("section", list(RELATION_CASES))
def test_synth_gm_against_relations(capsys, section):
    arguments, gm = RELATION_CASES[section]
    out = synth_table(capsys, [section, *arguments, *RELATION_LIMITS])
    assert len(gm) == OTA_COUNT[section]
    assert gm_column(out) == [pytest.approx(value * 1e6, rel=PRINTED) for value in gm]
    assert [int(row[0]) for row in NODE_ROW.findall(out)] == list(range(1, OTA_COUNT[section] + 1))
    assert len(terms(out)) == 2 * OTA_COUNT[section]


# out = a2 (s² - k6 s + w2 k5) / (s² + b1 s + b0), so a0 > 0 feeds +vin into v1 and a1 > 0 feeds -vin into v2
@pytest.mark.parametrize(
    "a1, a0, ota5, ota6",
    [
        (-3e6, 5e13, ("vin", "gnd", "v1"), ("vin", "gnd", "v2")),
        (3e6, -5e13, ("gnd", "vin", "v1"), ("gnd", "vin", "v2")),
    ],
    ids=["a1_negative", "a0_negative"],
)
def test_synth_general_injection_signs(capsys, a1, a0, ota5, ota6):
    out = synth_table(capsys, ["general", *relation_coefficients(2.0, a1, a0), *BOOK])
    rows = [row[1:4] for row in OTA_ROW.findall(out)]
    assert rows[4:] == [ota5, ota6]


LOWPASS = ["b", "--f0", "3e6", "--q", "0.7"]
BOOK_COEFFICIENTS = {"a2": 0.0, "a1": 0.0, "a0": BOOK_B0, "b1": BOOK_B1, "b0": BOOK_B0}
BAD_TARGETS = {
    "q_zero": (["b", "--f0", "3e6", "--q", "0"], "--q"),
    "q_tiny_negative": (["b", "--f0", "3e6", "--q=-1e-12"], "--q"),
    "f0_zero": (["b", "--f0", "0", "--q", "0.7"], "--f0"),
    "f0_negative": (["b", "--f0=-3e6", "--q", "0.7"], "--f0"),
    "f0_nan": (["b", "--f0", "nan", "--q", "0.7"], "--f0"),
    "f0_zero_prototype": (["b", "--f0", "0", "--prototype", "butterworth"], "--f0"),
    "f0_missing": (["b", "--q", "0.7"], "--f0"),
    "q_and_prototype": (LOWPASS + ["--prototype", "butterworth"], "--q"),
    "kind_not_general": (LOWPASS + ["--kind", "lowpass"], "--kind"),
    "kind_missing": (["general", "--f0", "3e6", "--q", "0.7"], "--kind"),
    "b_gain": (LOWPASS + ["--gain", "2"], "a0"),
    "i_gain": (["i", "--f0", "3e6", "--q", "0.7", "--gain", "2"], "a2"),
    "f_standard_bandpass": (["f", "--f0", "3e6", "--q", "2"], "a1"),
    "coefficients_and_f0": (["b", "--f0", "3e6", *coefficient_arguments(BOOK_COEFFICIENTS)], "--f0"),
    "band_reversed": (LOWPASS + ["--band", "3e6", "1e6"], "band"),
    "band_empty": (LOWPASS + ["--band", "1e6", "1e6"], "band"),
    "band_negative": (LOWPASS + ["--band", "-1", "3e6"], "band"),
}
for missing in BOOK_COEFFICIENTS:
    given = {name: value for name, value in BOOK_COEFFICIENTS.items() if name != missing}
    BAD_TARGETS[f"{missing}_missing"] = (["b", *coefficient_arguments(given)], f"--{missing}")
BAD_LIMITS = {
    "c1_zero": ("--c1", "0"), "c1_negative": ("--c1", "-100"), "c1_nan": ("--c1", "nan"), "c2_zero": ("--c2", "0"),
    "vs_zero": ("--vs", "0"), "vs_negative": ("--vs", "-3.27"), "is_zero": ("--is", "0"),
}


def with_limit(option, value):
    arguments = list(BOOK)
    del arguments[arguments.index(option): arguments.index(option) + 2]
    return arguments + [f"{option}={value}"]


BAD_SYNTH = {name: (arguments + BOOK, quantity) for name, (arguments, quantity) in BAD_TARGETS.items()}
BAD_SYNTH.update({name: (LOWPASS + with_limit(option, value), option) for name, (option, value) in BAD_LIMITS.items()})


@pytest.mark.parametrize("case", list(BAD_SYNTH))
def test_synth_refuses_bad_input(capsys, case):
    arguments, quantity = BAD_SYNTH[case]
    code, out, err = run_synth(capsys, arguments)
    assert (code, out) == (2, "")
    assert err.startswith(f"zarif-sizer: {quantity}: ")
    assert err.count("\n") == 1 and err.endswith("\n")


# a0 = b0 of section (b), just past and just inside COEFFICIENT_TOLERANCE on either side
@pytest.mark.parametrize(
    "step, expected",
    [(10, 2), (-10, 2), (0.01, 0), (-0.01, 0)],
    ids=["past_above", "past_below", "inside_above", "inside_below"],
)
def test_synth_coefficient_tolerance(capsys, step, expected):
    coefficients = dict(BOOK_COEFFICIENTS, a0=BOOK_B0 * (1 + step * COEFFICIENT_TOLERANCE))
    code, out, err = run_synth(capsys, ["b", *coefficient_arguments(coefficients), *BOOK])
    assert code == expected
    if expected == 2:
        assert out == "" and err.startswith("zarif-sizer: a0: ")
    else:
        assert err == "" and gm_column(out)


def test_coefficient_tolerance_is_one_part_in_a_billion():
    assert COEFFICIENT_TOLERANCE == 1e-9


# Options that the chosen target does not use must stop the command, as --f0 with the coefficients does.
@pytest.mark.parametrize(
    "arguments, quantity",
    [
        (["b", *coefficient_arguments(BOOK_COEFFICIENTS), "--gain", "2"], "--gain"),
        (LOWPASS + ["--ripple-db", "1"], "--ripple-db"),
        (["general", "--kind", "lowpass", *relation_coefficients(2.0, -3e6, 5e13)], "--kind"),
    ],
    ids=["gain_with_coefficients", "ripple_with_q", "kind_with_coefficients"],
)
def test_synth_refuses_unused_options(capsys, arguments, quantity):
    code, out, err = run_synth(capsys, arguments + BOOK)
    assert (code, out) == (2, "")
    assert err.startswith(f"zarif-sizer: {quantity}: ")


def test_synth_names_the_allpass_relation(capsys):
    _, _, err = run_synth(capsys, ["i", "--f0", "3e6", "--q", "0.7", "--gain", "2", *BOOK])
    assert "needs a2 = 1" in err


@pytest.mark.parametrize(
    "arguments",
    [BUTTERWORTH, ALLPASS, ["general", *relation_coefficients(2.0, -3e6, 5e13), *BOOK]],
    ids=["b", "i", "general"],
)
def test_synth_tables_keep_their_columns(capsys, arguments):
    out = synth_table(capsys, arguments)
    assert "\\|" in out
    assert table_count(out) == 3


def test_test_signal_past_the_window_bound_writes_nothing(tmp_path, capsys):
    text = SPECIFICATION.read_text()
    assert text.count("test_peak_v = 0.1") == 1
    specification = tmp_path / "spec.toml"
    specification.write_text(text.replace("test_peak_v = 0.1", "test_peak_v = 0.2"))
    out = tmp_path / "out"
    assert main(["size", str(specification), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("zarif-sizer: amplitude: the 200 mV test signal at 100 kHz fails the window bound")
    assert not out.exists()
