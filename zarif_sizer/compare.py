import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .emit import FILTER_CELL, OTA_CELLS
from .errors import SpecificationError

PREDICTED = Path("design") / f"{FILTER_CELL}.predicted.toml"
RUN = Path("build") / "signoff" / FILTER_CELL
PENDING = Path("signoff") / "pending"
PENDING_KEY = "sizer:prediction"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(\S+) temp=(-?\d+(?:\.\d+)?)")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
OTA_BENCH = "ota"
# the value column of a gm row and the ratio row that gives gm of OTA2 from it
GM_RATIO_ROW = "ota_gm_ratio"


class CompareError(SpecificationError):
    """A prediction or sign-off run that is missing, garbled or does not cover the other."""


@dataclass(frozen=True)
class Figure:
    """One compared figure: `row` names the sign-off row (or the printed name of the ota bench, or the report's
    figure), `key` the predicted list as (table, table, ..., name), `{corner}` standing for the corner."""

    name: str
    unit: str
    band: float
    relative: bool
    source: str
    row: str
    key: tuple
    about: str

    def difference(self, predicted, extracted):
        if self.relative:
            return (extracted - predicted) / abs(predicted)
        return extracted - predicted

    def outside(self, predicted, extracted):
        return abs(self.difference(predicted, extracted)) > self.band

    def band_text(self):
        return f"{self.band * 100:g} %" if self.relative else f"{self.band:g} {self.unit}".strip()

    def difference_text(self, predicted, extracted):
        value = self.difference(predicted, extracted)
        return f"{value * 100:+.2f} %" if self.relative else f"{value:+.4g} {self.unit}".strip()


def _filter(name):
    return ("filter", "{corner}", name)


def _biased(cell, name):
    return (cell, "biased", "{corner}", name)


FIGURES = (
    Figure("f3db", "Hz", 0.05, True, "values", "f3db", _filter("f3db_hz"), "f-3dB after the trim"),
    Figure("passband_gain", "dB", 0.1, False, "values", "passband_gain", _filter("passband_gain_db"),
           "gain at 10 kHz"),
    Figure("trim_code", "", 2, False, "values", "trim_code", _filter("trim_code"), "code of the factory trim"),
    Figure("noise", "uV", 0.15, True, "values", "noise", _filter("noise_uvrms"), "output noise, 1 kHz to 1 MHz"),
    Figure("hd3", "dB", 3, False, "values", "hd3", _filter("hd3_db"), "third harmonic at the test tone"),
    Figure("supply_current", "uA", 0.10, True, "values", "supply_current", _filter("supply_current_ua"),
           "supply current of the block"),
    Figure("area", "um2", 0.20, True, "report", f"{FILTER_CELL}.area_um2", ("area_um2", FILTER_CELL),
           "bounding box of the block"),
    Figure("gm1", "uS", 0.03, True, "values", "ota_gm1", _biased(OTA_CELLS[0], "gm_us"), "gm of ota_gm1"),
    Figure("gm2", "uS", 0.03, True, "gm2", "ota_gm1", _biased(OTA_CELLS[1], "gm_us"), "gm of ota_gm2"),
    Figure("dc_gain1", "dB", 0.1, False, "values", "ota_gain1", _biased(OTA_CELLS[0], "gain_db"),
           "DC gain of ota_gm1"),
    Figure("dc_gain2", "dB", 0.1, False, "values", "ota_gain2", _biased(OTA_CELLS[1], "gain_db"),
           "DC gain of ota_gm2"),
    Figure("excess_phase1", "deg", 0.30, True, "printed", "excess_phase1_deg",
           _biased(OTA_CELLS[0], "excess_phase_deg"), "phase of gm of ota_gm1 at f0"),
    Figure("excess_phase2", "deg", 0.30, True, "printed", "excess_phase2_deg",
           _biased(OTA_CELLS[1], "excess_phase_deg"), "phase of gm of ota_gm2 at f0"),
)
NAMES = tuple(figure.name for figure in FIGURES)


@dataclass(frozen=True)
class Point:
    figure: Figure
    where: str
    predicted: float
    extracted: float

    @property
    def outside(self):
        return self.figure.outside(self.predicted, self.extracted)

    @property
    def score(self):
        return abs(self.figure.difference(self.predicted, self.extracted)) / self.figure.band


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CompareError(what, f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise CompareError(what, f"{text!r} is not a finite number")
    return value


def read_prediction(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError("prediction", f"{path} is missing; make it with make sizes")
    try:
        with path.open("rb") as handle:
            prediction = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CompareError("prediction", f"{path} is not TOML: {error}") from None
    temperatures = prediction.get("temperatures_c")
    if not isinstance(temperatures, list) or not temperatures:
        raise CompareError("prediction", f"{path} has no temperatures_c")
    temperatures = [_number(value, f"temperatures_c of {path}") for value in temperatures]
    corners = [name for name, table in prediction.get("filter", {}).items()
               if isinstance(table, dict) and "trim_code" in table]
    if not corners:
        raise CompareError("prediction", f"{path} has no corner tables under [filter]")
    return prediction, corners, temperatures


def predicted_value(prediction, figure, corner, index, temperatures, path):
    table = prediction
    key = [part.format(corner=corner) for part in figure.key]
    for part in key:
        if not isinstance(table, dict) or part not in table:
            raise CompareError(figure.name, f"{'.'.join(key)} is missing from {path}")
        table = table[part]
    what = f"{'.'.join(key)} of {path}"
    if corner is None:
        return _number(table, what)
    if not isinstance(table, list) or len(table) != len(temperatures):
        raise CompareError(figure.name, f"{what} is not one value per temperature")
    return _number(table[index], what)


def read_values(path):
    """Rows of the sign-off run's values.csv by (row, corner, temperature); rows of mismatch samples and of other
    parameters than the temperature are kept apart under their whole `where`."""
    path = Path(path)
    if not path.is_file():
        raise CompareError("sign-off values", f"{path} is missing; run signoff run first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise CompareError("sign-off values", f"{path} starts with {header}, not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise CompareError("sign-off values", f"line {number} of {path} has {len(fields)} fields")
            row, where, value, unit, netlist = fields
            values[row, where] = (_number(value, f"line {number} of {path}"), unit, netlist)
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError("sign-off report", f"{path} is missing; run signoff run first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CompareError("sign-off report", f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise CompareError("sign-off report", f"{path} has no figures")
    if report.get("name") != FILTER_CELL:
        raise CompareError("sign-off report", f"{path} is the report of {report.get('name')!r}, not {FILTER_CELL}")
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not isinstance(spec, dict) or spec.get("status") not in ("pass", "fail"):
        raise CompareError("sign-off report", f"{path} holds no judged spec check")
    return report


def read_printed(path):
    """Every `name = number` line of a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise CompareError("bench log", f"{path} is missing")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1)] = match.group(2)
    return printed


def run_corners(values, rows):
    """(corner, temperature) of every row in `rows` at a plain corner and temperature."""
    found = set()
    for row, where in values:
        if row not in rows:
            continue
        match = WHERE.fullmatch(where)
        if match is None:
            raise CompareError(row, f"cannot read the point {where!r} of the sign-off values")
        found.add((match.group(1), float(match.group(2))))
    return found


def compare(predicted_path=PREDICTED, run=RUN):
    """Every figure at every corner and temperature of the prediction, as Points; raises CompareError for a missing
    or garbled input, a figure or point that either side lacks, or a corner of the run that the prediction lacks."""
    prediction, corners, temperatures = read_prediction(predicted_path)
    run = Path(run)
    report = read_report(run / "report.json")
    values = read_values(run / "spec" / "values.csv")
    rows = {figure.row for figure in FIGURES if figure.source in ("values", "gm2")} | {GM_RATIO_ROW}
    wanted = {(corner, temperature) for corner in corners for temperature in temperatures}
    extra = sorted(run_corners(values, rows) - wanted)
    if extra:
        corner, temperature = extra[0]
        raise CompareError("sign-off values", f"the run holds {corner} at {temperature:g} C, which "
                           f"{predicted_path} does not predict")
    points = []
    for figure in FIGURES:
        if figure.source == "report":
            if figure.row not in report["figures"]:
                raise CompareError(figure.name, f"the report holds no figure {figure.row}")
            extracted = _number(report["figures"][figure.row], f"{figure.row} of the report")
            points.append(Point(figure, "layout", predicted_value(prediction, figure, None, None, temperatures,
                                                                  predicted_path), extracted))
            continue
        for corner in corners:
            for index, temperature in enumerate(temperatures):
                where = f"{corner} temp={temperature:g}"
                predicted = predicted_value(prediction, figure, corner, index, temperatures, predicted_path)
                points.append(Point(figure, where, predicted, _extracted(figure, values, run, corner, temperature)))
    return points


def _extracted(figure, values, run, corner, temperature):
    where = f"{corner} temp={temperature:g}"
    if figure.source == "printed":
        log = run / "spec" / OTA_BENCH / f"{corner}_temp_{temperature:g}" / "run.log"
        printed = read_printed(log)
        if figure.row not in printed:
            raise CompareError(figure.name, f"{log} prints no {figure.row}")
        return _number(printed[figure.row], f"{figure.row} in {log}")
    value = _value(values, figure.row, where, figure.unit)
    if figure.source == "gm2":
        value *= _value(values, GM_RATIO_ROW, where, "")
    return value


def _value(values, row, where, unit):
    if (row, where) not in values:
        raise CompareError(row, f"the sign-off values hold no {row} at {where}")
    value, found_unit, netlist = values[row, where]
    if found_unit != unit:
        raise CompareError(row, f"is in {found_unit!r} at {where}, where {unit!r} is read")
    if netlist != "layout":
        raise CompareError(row, f"was simulated on the {netlist or 'unnamed'} netlist at {where}, not after "
                           "extraction")
    return value


def worst(points):
    """The point of each figure furthest outside (or least inside) its band, by figure name."""
    found = {}
    for point in points:
        if point.figure.name not in found or point.score > found[point.figure.name].score:
            found[point.figure.name] = point
    return found


def read_pending(path):
    """Figures that the pending list names under sizer:prediction, or every figure for the bare key."""
    path = Path(path)
    if not path.is_file():
        raise CompareError("pending list", f"{path} is missing")
    named = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key == PENDING_KEY:
            named.update(NAMES)
        elif key.startswith(PENDING_KEY + ":"):
            name = key[len(PENDING_KEY) + 1:]
            if name not in NAMES:
                raise CompareError("pending list", f"{key} names no compared figure; they are {', '.join(NAMES)}")
            named.add(name)
    return named


def _format(value):
    return f"{value:.6g}"


def table(points):
    lines = ["| figure | point | predicted | extracted | difference | band |", "|---|---|---|---|---|---|"]
    for point in points:
        figure = point.figure
        mark = " (outside)" if point.outside else ""
        unit = f" {figure.unit}" if figure.unit else ""
        lines.append(f"| {figure.name} | {point.where} | {_format(point.predicted)}{unit} "
                     f"| {_format(point.extracted)}{unit} | {figure.difference_text(point.predicted, point.extracted)}"
                     f"{mark} | {figure.band_text()} |")
    return lines


def miss_line(point, points):
    figure = point.figure
    outside = sum(1 for item in points if item.figure is figure and item.outside)
    total = sum(1 for item in points if item.figure is figure)
    unit = f" {figure.unit}" if figure.unit else ""
    return (f"{figure.name}: worst at {point.where}, {_format(point.extracted)}{unit} extracted against "
            f"{_format(point.predicted)}{unit} predicted, {figure.difference_text(point.predicted, point.extracted)} "
            f"(band {figure.band_text()}), {outside} of {total} points outside")


def report(points, pending):
    """The table, the misses and the verdict against the pending list, and the exit status: 0 when every miss is
    pending and every pending figure misses, 1 otherwise."""
    lines = table(points)
    worst_points = worst(points)
    misses = [point for name, point in worst_points.items() if point.outside]
    lines += ["", "misses:"]
    lines += [f"  {miss_line(point, points)}" for point in misses] or ["  none"]
    missed = {point.figure.name for point in misses}
    unlisted = sorted(missed - pending)
    met = sorted(pending - missed)
    status = 0
    if unlisted:
        lines.append(f"compare: outside their band and not in the pending list as {PENDING_KEY}:FIGURE: "
                     f"{', '.join(unlisted)}")
        status = 1
    if met:
        lines.append(f"compare: pending under {PENDING_KEY} but inside their band at every point: {', '.join(met)}")
        status = 1
    if status == 0:
        lines.append(f"compare: {len(FIGURES) - len(missed)} of {len(FIGURES)} figures inside their bands, "
                     f"{len(missed)} pending")
    return "\n".join(lines) + "\n", status


def main(predicted=PREDICTED, run=RUN, pending=PENDING):
    try:
        points = compare(predicted, run)
        named = read_pending(pending)
    except CompareError as error:
        print(f"zarif-sizer compare: {error}", file=sys.stderr)
        return 2
    text, status = report(points, named)
    print(text, end="")
    return status
