import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import SpecificationError, require_finite, require_positive
from .prototype import Biquad, design
from .synthesis import get_section

# keys of the [filter] table besides kind and prototype, by prototype
PROTOTYPE_KEYS = {
    "butterworth": ("f0_hz", "gain"),
    "chebyshev": ("f0_hz", "gain", "ripple_db"),
    "bessel": ("f0_hz", "gain"),
    "biquad": ("f0_hz", "q", "gain"),
    "coefficients": ("coefficients",),
}


@dataclass(frozen=True)
class FilterSpecification:
    name: str
    section: str
    kind: str
    prototype: str
    biquad: Biquad
    c1_f: float
    c2_f: float
    load_f: float
    vdd_v: float
    passband_hz: tuple[float, float]
    test_hz: float
    test_peak_v: float
    margin: float


def _table(raw, key, path):
    table = raw.get(key)
    if not isinstance(table, dict):
        raise SpecificationError(key, f"no [{key}] table in {path}")
    return table


def _value(table, key, section):
    if key not in table:
        raise SpecificationError(f"{section}.{key}", "is missing")
    return table[key]


def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SpecificationError(f"{what} {path}", error.strerror or str(error)) from None
    except UnicodeDecodeError:
        raise SpecificationError(f"{what} {path}", "is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{what} {path}", str(error)) from None


def _filter(table, path) -> tuple[str, str, Biquad]:
    kind = _value(table, "kind", "filter")
    prototype = _value(table, "prototype", "filter")
    for key, value in (("kind", kind), ("prototype", prototype)):
        if not isinstance(value, str):
            raise SpecificationError(f"filter.{key}", f"expected a name, got {value!r}")
    if prototype not in PROTOTYPE_KEYS:
        raise SpecificationError("filter.prototype", f"{prototype!r} is not one of {', '.join(PROTOTYPE_KEYS)}")
    keys = PROTOTYPE_KEYS[prototype]
    for key in table:
        if key not in ("kind", "prototype") + keys:
            raise SpecificationError(f"filter.{key}", f"is not used by the {prototype} prototype in {path}")
    if prototype == "coefficients":
        coefficients = table.get("coefficients")
        if not isinstance(coefficients, dict):
            raise SpecificationError("filter.coefficients", f"no [filter.coefficients] table in {path}")
        return kind, prototype, _designed("filter.coefficients.", kind, prototype, coefficients=coefficients)
    values = {key: require_positive(f"filter.{key}", _value(table, key, "filter")) for key in keys}
    biquad = _designed(
        "filter.",
        kind,
        prototype,
        f0=values["f0_hz"],
        q=values.get("q"),
        gain=values["gain"],
        ripple_db=values.get("ripple_db"),
    )
    return kind, prototype, biquad


def _designed(prefix, kind, prototype, **values) -> Biquad:
    try:
        return design(kind, prototype, **values)
    except SpecificationError as error:
        raise SpecificationError(prefix + error.quantity, error.reason) from None


def read_specification(path) -> FilterSpecification:
    raw = read_toml(path, "specification")
    name = raw.get("name")
    if not isinstance(name, str) or not name:
        raise SpecificationError("name", f"missing in {path}")
    section = raw.get("section")
    if not isinstance(section, str):
        raise SpecificationError("section", f"missing in {path}")
    filter_table = _table(raw, "filter", path)
    capacitors = _table(raw, "capacitors", path)
    supply = _table(raw, "supply", path)
    amplitude = _table(raw, "amplitude", path)
    kind, prototype, biquad = _filter(filter_table, path)
    realised = get_section(section)
    if realised.kind not in (kind, "biquad"):
        raise SpecificationError(
            "section", f"section ({section}) of Table 8.1 is a {realised.kind}, and filter.kind asks for a {kind}"
        )
    band = _value(amplitude, "passband_hz", "amplitude")
    if not isinstance(band, list) or len(band) != 2:
        raise SpecificationError("amplitude.passband_hz", f"expected [f1, f2], got {band!r}")
    return FilterSpecification(
        name=name,
        section=section,
        kind=kind,
        prototype=prototype,
        biquad=biquad,
        c1_f=require_positive("capacitors.c1_pf", _value(capacitors, "c1_pf", "capacitors")) * 1e-12,
        c2_f=require_positive("capacitors.c2_pf", _value(capacitors, "c2_pf", "capacitors")) * 1e-12,
        load_f=require_finite("capacitors.load_pf", _value(capacitors, "load_pf", "capacitors")) * 1e-12,
        vdd_v=require_positive("supply.vdd_v", _value(supply, "vdd_v", "supply")),
        passband_hz=(require_finite("amplitude.passband_hz", band[0]), require_finite("amplitude.passband_hz", band[1])),
        test_hz=require_positive("amplitude.test_hz", _value(amplitude, "test_hz", "amplitude")),
        test_peak_v=require_positive("amplitude.test_peak_v", _value(amplitude, "test_peak_v", "amplitude")),
        margin=require_positive("amplitude.margin", _value(amplitude, "margin", "amplitude")),
    )
