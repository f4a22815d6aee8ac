import json
import math
import tomllib
from pathlib import Path

import pytest

from zarif_sizer import cli, compare
from zarif_sizer.compare import FIGURES, CompareError

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "design" / "gmc_lpf.predicted.toml"
# one value of each figure at both points of the small run, predicted
PREDICTED = {
    "f3db": 1.0e6, "passband_gain": -0.2, "trim_code": 39, "noise": 37.0, "hd3": -70.0, "supply_current": 18.0,
    "area": 40000.0, "gm1": 44.0, "gm2": 88.0, "dc_gain1": 32.8, "dc_gain2": 32.7, "excess_phase1": -1.0,
    "excess_phase2": -0.9,
}
TEMPERATURES = (-40, 27)
BY_NAME = {figure.name: figure for figure in FIGURES}


def prediction_text(corners=("tt",), values=None):
    values = values or PREDICTED
    lines = [f"temperatures_c = {list(TEMPERATURES)}", ""]
    for corner in corners:
        lines.append(f"[filter.{corner}]")
        for figure in FIGURES:
            if figure.key[0] == "filter":
                lines.append(f"{figure.key[-1]} = {[values[figure.name]] * len(TEMPERATURES)}")
        lines.append("")
    lines += ["[area_um2]", f"gmc_lpf = {values['area']}", ""]
    for cell, index in (("ota_gm1", "1"), ("ota_gm2", "2")):
        for corner in corners:
            lines += [f"[{cell}.biased.{corner}]",
                      f"gm_us = {[values['gm' + index]] * len(TEMPERATURES)}",
                      f"gain_db = {[values['dc_gain' + index]] * len(TEMPERATURES)}",
                      f"excess_phase_deg = {[values['excess_phase' + index]] * len(TEMPERATURES)}", ""]
    return "\n".join(lines)


def write_case(folder, extracted, corners=("tt",), netlist="layout", predicted=None):
    """A prediction and a sign-off run folder; `extracted` maps (figure, temperature) or figure to a value."""
    def value(name, temperature):
        return extracted.get((name, temperature), extracted.get(name, PREDICTED[name]))

    folder = Path(folder)
    (folder / "run" / "spec").mkdir(parents=True)
    (folder / "predicted.toml").write_text(prediction_text(values=predicted))
    report = {"name": "gmc_lpf", "figures": {"gmc_lpf.area_um2": value("area", None)},
              "checks": {"spec": {"status": "pass"}}}
    (folder / "run" / "report.json").write_text(json.dumps(report))
    lines = [",".join(compare.VALUES_HEADER)]
    for corner in corners:
        for temperature in TEMPERATURES:
            where = f"{corner} temp={temperature}"
            gm1 = value("gm1", temperature)
            for row, number, unit in (
                    ("f3db", value("f3db", temperature), "Hz"),
                    ("passband_gain", value("passband_gain", temperature), "dB"),
                    ("trim_code", value("trim_code", temperature), ""),
                    ("noise", value("noise", temperature), "uV"),
                    ("hd3", value("hd3", temperature), "dB"),
                    ("supply_current", value("supply_current", temperature), "uA"),
                    ("ota_gm1", gm1, "uS"),
                    ("ota_gm_ratio", value("gm2", temperature) / gm1, ""),
                    ("ota_gain1", value("dc_gain1", temperature), "dB"),
                    ("ota_gain2", value("dc_gain2", temperature), "dB")):
                lines.append(f"{row},{where},{number!r},{unit},{netlist}")
            log = folder / "run" / "spec" / "ota" / f"{corner}_temp_{temperature}" / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text("No. of Data Rows : 5\n"
                           f"excess_phase1_deg = {value('excess_phase1', temperature)!r}\n"
                           f"excess_phase2_deg = {value('excess_phase2', temperature)!r}\n")
    # a mismatch sample and a start-up point are other rows, which the comparison leaves alone
    lines += [f"f3db_mismatch,{corners[0]} temp=27 sample 1,1e6,Hz,layout",
              f"startup_fast,{corners[0]} code=2 temp=27,1.0,,layout"]
    (folder / "run" / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder / "predicted.toml", folder / "run"


def points_of(folder, extracted, **options):
    return compare.compare(*write_case(folder, extracted, **options))


def past(figure, predicted, fraction, sign):
    """A value `fraction` of the band away from `predicted`, above it for sign 1 and below it for sign -1."""
    step = figure.band * fraction * sign
    return predicted * (1 + step) if figure.relative else predicted + step


# every band, just inside and just outside, on both sides
@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("name", list(PREDICTED))
def test_band_edges(tmp_path, name, sign):
    figure = BY_NAME[name]
    for fraction, outside in ((0.98, False), (1.02, True)):
        folder = tmp_path / f"{fraction}"
        value = past(figure, PREDICTED[name], fraction, sign)
        points = [point for point in points_of(folder, {name: value}) if point.figure.name == name]
        assert points and all(point.outside is outside for point in points), (name, value)


def test_bands_are_those_of_the_specification():
    bands = {figure.name: (figure.band, figure.relative) for figure in FIGURES}
    assert bands == {
        "f3db": (0.05, True), "passband_gain": (0.1, False), "noise": (0.15, True), "hd3": (3, False),
        "supply_current": (0.10, True), "area": (0.20, True), "trim_code": (2, False), "gm1": (0.03, True),
        "gm2": (0.03, True), "dc_gain1": (0.1, False), "dc_gain2": (0.1, False), "excess_phase1": (0.30, True),
        "excess_phase2": (0.30, True)}


# the relative difference is taken against the predicted value, with its sign kept for a negative figure
def test_sense_of_the_difference():
    figure = BY_NAME["excess_phase1"]
    assert figure.difference(-1.0, -1.25) == pytest.approx(-0.25)
    assert figure.difference(-1.0, -0.75) == pytest.approx(0.25)
    assert BY_NAME["hd3"].difference(-70.0, -78.0) == pytest.approx(-8.0)


@pytest.mark.parametrize("order", ((0.5, 2.0), (2.0, 0.5)))
def test_worst_point_in_both_orders(tmp_path, order):
    figure = BY_NAME["hd3"]
    extracted = {("hd3", temperature): PREDICTED["hd3"] + figure.band * size
                 for temperature, size in zip(TEMPERATURES, order)}
    worst = compare.worst(points_of(tmp_path, extracted))["hd3"]
    assert worst.where == f"tt temp={TEMPERATURES[order.index(2.0)]}"
    assert worst.outside


@pytest.mark.parametrize("order", ((-0.5, 1.5), (1.5, -0.5)))
def test_worst_point_by_magnitude_either_sign(tmp_path, order):
    figure = BY_NAME["f3db"]
    extracted = {("f3db", temperature): past(figure, PREDICTED["f3db"], abs(size), math.copysign(1, size))
                 for temperature, size in zip(TEMPERATURES, order)}
    worst = compare.worst(points_of(tmp_path, extracted))["f3db"]
    assert worst.where == f"tt temp={TEMPERATURES[order.index(1.5)]}"


def test_gm2_is_gm1_times_the_ratio(tmp_path):
    points = points_of(tmp_path, {"gm1": 40.0, "gm2": 90.0})
    assert [point.extracted for point in points if point.figure.name == "gm2"] == [pytest.approx(90.0)] * 2


def run_main(tmp_path, extracted, pending_rows, **options):
    predicted, run = write_case(tmp_path / "case", extracted, **options)
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}   reason\n" for row in pending_rows))
    return compare.main(predicted, run, pending)


def test_all_inside_and_nothing_pending(tmp_path, capsys):
    assert run_main(tmp_path, {}, ["release:datasheet"]) == 0
    assert "13 of 13 figures inside their bands" in capsys.readouterr().out


def test_a_miss_must_be_pending(tmp_path, capsys):
    assert run_main(tmp_path, {"hd3": -80.0}, []) == 1
    out = capsys.readouterr().out
    assert "hd3: worst at tt temp=-40, -80 dB extracted against -70 dB predicted, -10 dB" in out
    assert "not in the pending list as sizer:prediction:FIGURE: hd3" in out


def test_a_pending_miss_passes(tmp_path, capsys):
    assert run_main(tmp_path, {"hd3": -80.0}, ["sizer:prediction:hd3"]) == 0
    assert "12 of 13 figures inside their bands, 1 pending" in capsys.readouterr().out


def test_a_pending_figure_that_meets_fails(tmp_path, capsys):
    assert run_main(tmp_path, {}, ["sizer:prediction:noise"]) == 1
    assert "inside their band at every point: noise" in capsys.readouterr().out


def test_the_whole_key_is_stale_once_figures_meet(tmp_path):
    assert run_main(tmp_path, {"hd3": -80.0}, ["sizer:prediction"]) == 1


def test_a_pending_row_of_no_figure_is_an_error(tmp_path, capsys):
    assert run_main(tmp_path, {}, ["sizer:prediction:colour"]) == 2
    assert "names no compared figure" in capsys.readouterr().err


def mangle(tmp_path, change):
    predicted, run = write_case(tmp_path, {})
    change(predicted, run)
    with pytest.raises(CompareError) as error:
        compare.compare(predicted, run)
    return str(error.value)


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_missing_report(tmp_path):
    assert "report.json is missing" in mangle(tmp_path, lambda predicted, run: (run / "report.json").unlink())


def test_garbled_report(tmp_path):
    assert "is not JSON" in mangle(tmp_path, lambda predicted, run: (run / "report.json").write_text("{figures"))


def test_report_of_another_block(tmp_path):
    assert "not gmc_lpf" in mangle(tmp_path, lambda predicted, run: replace_in(
        run / "report.json", '"gmc_lpf"', '"ldo"'))


def test_report_without_the_area(tmp_path):
    assert "no figure gmc_lpf.area_um2" in mangle(tmp_path, lambda predicted, run: replace_in(
        run / "report.json", "gmc_lpf.area_um2", "ota_gm1.area_um2"))


def test_report_whose_spec_did_not_run(tmp_path):
    assert "no judged spec check" in mangle(tmp_path, lambda predicted, run: replace_in(
        run / "report.json", '"pass"', '"n/a"'))


def test_missing_values(tmp_path):
    assert "values.csv is missing" in mangle(tmp_path, lambda predicted, run: (run / "spec" / "values.csv").unlink())


# a line of the values changed, and the error it must give
VALUES_CHANGES = [
    pytest.param("f3db,tt temp=27,1000000.0", "f3db,tt temp=27,1e6x", "is not a number", id="garbled-value"),
    pytest.param("row,where", "where,row", "starts with", id="garbled-header"),
    pytest.param("noise,tt temp=27,37.0,uV,layout", "noise,tt temp=27,37.0", "has 3 fields", id="short-line"),
    pytest.param("noise,tt temp=27,37.0,uV,layout\n", "", "no noise at tt temp=27", id="missing-point"),
    pytest.param("noise,tt temp=27,", "noise,tt at 27,", "cannot read the point", id="unreadable-point"),
    pytest.param("noise,tt temp=27,37.0,uV", "noise,tt temp=27,37.0,mV", "is in 'mV'", id="wrong-unit"),
    pytest.param("hd3,tt temp=27,-70.0,dB,layout", "hd3,tt temp=27,-70.0,dB,schematic", "not after extraction",
                 id="schematic-point"),
]


@pytest.mark.parametrize("old, new, message", VALUES_CHANGES)
def test_changed_values_are_refused(tmp_path, old, new, message):
    assert message in mangle(tmp_path, lambda predicted, run: replace_in(run / "spec" / "values.csv", old, new))


def test_run_with_a_corner_the_prediction_lacks(tmp_path):
    predicted, run = write_case(tmp_path, {}, corners=("tt", "ss"))
    predicted.write_text(prediction_text(corners=("tt",)))
    with pytest.raises(CompareError, match="holds ss at -40 C, which .* does not predict"):
        compare.compare(predicted, run)


def test_prediction_with_a_corner_the_run_lacks(tmp_path):
    predicted, run = write_case(tmp_path, {})
    predicted.write_text(prediction_text(corners=("tt", "ff")))
    with pytest.raises(CompareError, match="no f3db at ff temp=-40"):
        compare.compare(predicted, run)


def test_missing_prediction(tmp_path):
    assert "missing; make it with make sizes" in mangle(tmp_path, lambda predicted, run: predicted.unlink())


def test_garbled_prediction(tmp_path):
    assert "is not TOML" in mangle(tmp_path, lambda predicted, run: predicted.write_text("[filter.tt\n"))


def test_prediction_without_a_figure(tmp_path):
    assert "ota_gm2.biased.tt.gain_db is missing" in mangle(tmp_path, lambda predicted, run: replace_in(
        predicted, "gain_db = [32.7, 32.7]\n", ""))


def test_prediction_of_the_wrong_length(tmp_path):
    assert "not one value per temperature" in mangle(tmp_path, lambda predicted, run: replace_in(
        predicted, "hd3_db = [-70.0, -70.0]", "hd3_db = [-70.0]"))


def test_missing_bench_log(tmp_path):
    assert "run.log is missing" in mangle(tmp_path, lambda predicted, run: (
        run / "spec" / "ota" / "tt_temp_27" / "run.log").unlink())


def test_bench_log_without_the_phase(tmp_path):
    assert "prints no excess_phase2_deg" in mangle(tmp_path, lambda predicted, run: replace_in(
        run / "spec" / "ota" / "tt_temp_27" / "run.log", "excess_phase2_deg", "excess_phase3_deg"))


def test_bench_log_with_a_garbled_phase(tmp_path):
    assert "'nan' is not a finite number" in mangle(tmp_path, lambda predicted, run: replace_in(
        run / "spec" / "ota" / "tt_temp_27" / "run.log", "excess_phase1_deg = -1.0", "excess_phase1_deg = nan"))


def test_command_line_error_exit(tmp_path, capsys):
    assert cli.main(["compare", "--predicted", str(tmp_path / "none.toml"), "--run", str(tmp_path)]) == 2
    assert "zarif-sizer compare: prediction:" in capsys.readouterr().err


# f-3dB of the committed prediction at tt, 27 C against the closed form of section (b), with gm of each OTA through
# the bias and every capacitance on its node counted whole; the finite gain and the excess phase, which the closed
# form leaves out, move it by about 1 %, and a factor 2 in either gm by more than 30 %
def test_committed_f3db_against_the_closed_form():
    with COMMITTED.open("rb") as handle:
        predicted = tomllib.load(handle)
    index = predicted["temperatures_c"].index(27)
    gm1, gm2 = (predicted[cell]["biased"]["tt"]["gm_us"][index] * 1e-6 for cell in ("ota_gm1", "ota_gm2"))
    drawn, parasitic = predicted["filter"]["capacitors"], predicted["filter"]["parasitics_ff"]

    def node(name):
        return sum(parasitic[f"{name}_{part}"] for part in ("gate", "drain", "wiring")) * 1e-15

    c1 = drawn["c1_drawn_pf"] * 1e-12 + node("v1")
    c2 = drawn["c2_drawn_pf"] * 1e-12 + node("out") + 1e-12
    f0 = math.sqrt(gm1 * gm2 / (c1 * c2)) / (2 * math.pi)
    q = math.sqrt(gm1 * c2 / (gm2 * c1))
    x = 1 - 1 / (2 * q ** 2)
    f3db = f0 * math.sqrt(x + math.sqrt(x ** 2 + 1))
    assert predicted["filter"]["tt"]["f3db_hz"][index] == pytest.approx(f3db, rel=0.03)
