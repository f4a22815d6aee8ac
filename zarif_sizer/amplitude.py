import math
from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy as np
from scipy import optimize

from .errors import SpecificationError, require_finite, require_positive
from .synthesis import NodeFunction

# search grid
LINEAR_POINTS = 2001
POINTS_PER_DECADE = 400
# A band that starts at 0 Hz gets its logarithmic grid from this many decades
# under f2 (the linear grid holds 0 Hz itself).
DECADES_UNDER_F2 = 6


@dataclass(frozen=True)
class Peak:
    value: float
    frequency: float


@dataclass(frozen=True)
class Term:
    """One limit on the input amplitude: limit / peak, in volts peak at vin."""

    name: str
    kind: str
    limit: float
    peak: float
    frequency: float
    value: float


@dataclass(frozen=True)
class AmplitudeBound:
    """Maximum input amplitude of equation 8.15 over a band, with every term and the least."""

    band: tuple[float, float]
    terms: tuple[Term, ...]
    least: Term

    @property
    def value(self) -> float:
        return self.least.value

    @property
    def voltage_limited(self) -> Term:
        return min((term for term in self.terms if term.kind == "voltage"), key=lambda term: term.value)

    @property
    def current_limited(self) -> Term:
        return min((term for term in self.terms if term.kind == "current"), key=lambda term: term.value)


@dataclass(frozen=True)
class WindowBound:
    """Input amplitude at which a node that drives OTA inputs reaches the edge of their common-mode window."""

    band: tuple[float, float]
    vcm: float
    terms: tuple[Term, ...]
    least: Term

    @property
    def value(self) -> float:
        return self.least.value


@dataclass(frozen=True)
class SignalCheck:
    """Test signal against the window bound (at 1x) and the tail-current bound (at margin x)."""

    amplitude: float
    margin: float
    window: Term
    current: Term
    failed: tuple[str, ...]

    @property
    def passed(self) -> bool:
        return not self.failed


def check_band(band) -> tuple[float, float]:
    """Return (f1, f2) in Hz from `band`, or stop on a missing, garbled, negative, reversed or empty band."""
    if band is None:
        raise SpecificationError("band", "no band given; give (f1, f2) in Hz")
    if isinstance(band, (str, bytes)):
        raise SpecificationError("band", f"expected (f1, f2) in Hz, got {band!r}")
    try:
        f1, f2 = band
    except (TypeError, ValueError):
        raise SpecificationError("band", f"expected (f1, f2) in Hz, got {band!r}") from None
    f1 = require_finite("band f1", f1)
    f2 = require_finite("band f2", f2)
    if f1 < 0.0:
        raise SpecificationError("band", f"lower edge f1 = {f1:g} Hz is negative")
    if f2 < f1:
        raise SpecificationError("band", f"reversed: f1 = {f1:g} Hz is above f2 = {f2:g} Hz")
    if f2 == f1:
        raise SpecificationError("band", f"empty: f1 = f2 = {f1:g} Hz")
    return f1, f2


def _grid(f1: float, f2: float) -> np.ndarray:
    linear = np.linspace(f1, f2, LINEAR_POINTS)
    low = f1 if f1 > 0.0 else f2 * 10.0**-DECADES_UNDER_F2
    count = max(2, math.ceil(math.log10(f2 / low) * POINTS_PER_DECADE) + 1)
    logarithmic = np.geomspace(low, f2, count)
    return np.unique(np.clip(np.concatenate([linear, logarithmic]), f1, f2))


def _magnitude(function: NodeFunction, frequency: np.ndarray, name: str) -> np.ndarray:
    values = np.asarray(function(2j * np.pi * frequency), dtype=complex)
    magnitude = np.broadcast_to(np.abs(values), frequency.shape)
    if not np.all(np.isfinite(magnitude)):
        where = frequency[~np.isfinite(magnitude)][0]
        raise SpecificationError(name, f"is not finite at {where:g} Hz")
    return magnitude


def peak_magnitude(function: NodeFunction, band, name: str = "function") -> Peak:
    """Greatest |function(j 2 pi f)| for f in `band` (Hz), refined around the best grid point."""
    if not callable(function):
        raise SpecificationError(name, f"expected a function of s, got {type(function).__name__}")
    f1, f2 = check_band(band)
    grid = _grid(f1, f2)
    magnitude = _magnitude(function, grid, name)
    index = int(np.argmax(magnitude))
    best = Peak(value=float(magnitude[index]), frequency=float(grid[index]))
    low = grid[max(index - 1, 0)]
    high = grid[min(index + 1, grid.size - 1)]
    result = optimize.minimize_scalar(
        lambda f: -_magnitude(function, np.array([f]), name)[0],
        bounds=(low, high),
        method="bounded",
        options={"xatol": (high - low) * 1e-9},
    )
    if not result.success:
        raise SpecificationError(name, f"peak search near {best.frequency:g} Hz did not converge: {result.message}")
    if -result.fun > best.value:
        best = Peak(value=float(-result.fun), frequency=float(result.x))
    return best


def _per_ota(quantity: str, limit, count: int) -> list[float]:
    if limit is None:
        raise SpecificationError(quantity, "not given")
    if np.ndim(limit) == 0:
        return [require_positive(quantity, limit)] * count
    values = list(np.ravel(np.asarray(limit, dtype=object)))
    if len(values) != count:
        raise SpecificationError(quantity, f"{len(values)} given for {count} OTAs; give one per OTA or one for all")
    return [require_positive(f"{quantity}{k}", value) for k, value in enumerate(values, start=1)]


def _term(name: str, kind: str, limit: float, peak: Peak) -> Term:
    value = limit / peak.value if peak.value > 0.0 else math.inf
    return Term(name=name, kind=kind, limit=limit, peak=peak.value, frequency=peak.frequency, value=value)


def max_input_amplitude(
    voltages: Sequence[NodeFunction],
    currents: Sequence[NodeFunction],
    *,
    band=None,
    voltage_limit=None,
    current_limit=None,
    ota_count=None,
) -> AmplitudeBound:
    """Equation 8.15: |Vi|max = min over k of (Vs_k / max|H_k|, Is_k / max|Y_k|) over `band` in Hz.

    voltages and currents hold H_k and Y_k, one each per OTA. voltage_limit
    (Vs, V) and current_limit (Is, A) are one value for every OTA or one per
    OTA. ota_count, when given, is the number of OTAs of the section.
    """
    voltages = tuple(voltages)
    currents = tuple(currents)
    count = len(voltages)
    if count == 0:
        raise SpecificationError("H", "no node-voltage functions given")
    if ota_count is not None and count != ota_count:
        raise SpecificationError("H", f"{count} node-voltage functions for {ota_count} OTAs")
    if len(currents) != count:
        raise SpecificationError("H, Y", f"{count} node-voltage and {len(currents)} admittance functions; one of each per OTA")
    band = check_band(band)
    voltage_limits = _per_ota("Vs", voltage_limit, count)
    current_limits = _per_ota("Is", current_limit, count)
    terms = [
        _term(f"Vs{k}/|H{k}|max", "voltage", limit, peak_magnitude(function, band, f"H{k}"))
        for k, (function, limit) in enumerate(zip(voltages, voltage_limits), start=1)
    ]
    terms += [
        _term(f"Is{k}/|Y{k}|max", "current", limit, peak_magnitude(function, band, f"Y{k}"))
        for k, (function, limit) in enumerate(zip(currents, current_limits), start=1)
    ]
    least = min(terms, key=lambda term: term.value)
    return AmplitudeBound(band=band, terms=tuple(terms), least=least)


def _window(node: str, window) -> tuple[float, float]:
    if window is None or isinstance(window, (str, bytes)):
        raise SpecificationError(node, f"expected a common-mode window (low, high) in V, got {window!r}")
    try:
        low, high = window
    except (TypeError, ValueError):
        raise SpecificationError(node, f"expected a common-mode window (low, high) in V, got {window!r}") from None
    low = require_finite(f"{node} window low", low)
    high = require_finite(f"{node} window high", high)
    if not low < high:
        raise SpecificationError(node, f"common-mode window {low:g} V to {high:g} V is empty")
    return low, high


def node_windows(drives: Mapping[str, Sequence[int]], ota_windows: Sequence) -> dict[str, tuple[float, float]]:
    """Window at each node: the overlap of the common-mode windows of the OTAs (numbered from 1) that it drives."""
    if not isinstance(drives, Mapping):
        raise SpecificationError("drives", "expected the OTAs that each node drives, by node name")
    windows = {}
    for node, otas in drives.items():
        if not otas:
            raise SpecificationError(node, "drives no OTA input")
        lows, highs = [], []
        for ota in otas:
            if not 1 <= ota <= len(ota_windows):
                raise SpecificationError(f"OTA{ota}", f"no common-mode window given ({len(ota_windows)} windows)")
            low, high = _window(f"OTA{ota}", ota_windows[ota - 1])
            lows.append(low)
            highs.append(high)
        low, high = max(lows), min(highs)
        if not low < high:
            raise SpecificationError(node, f"the windows of OTAs {tuple(otas)} do not overlap")
        windows[node] = (low, high)
    return windows


def window_bound(nodes: Mapping[str, NodeFunction], *, vcm=None, windows=None, band=None) -> WindowBound:
    """Least of room / max|H_node| over the nodes that drive OTA inputs, room = min(VCM - low, high - VCM)."""
    if not isinstance(nodes, Mapping) or not nodes:
        raise SpecificationError("nodes", "expected node functions by node name")
    if vcm is None:
        raise SpecificationError("VCM", "not given")
    vcm = require_finite("VCM", vcm)
    if not isinstance(windows, Mapping):
        raise SpecificationError("windows", "expected common-mode windows (low, high) by node name")
    for node in windows:
        if node not in nodes:
            raise SpecificationError(str(node), "has a common-mode window but no node function")
    band = check_band(band)
    terms = []
    for node, function in nodes.items():
        if node not in windows:
            raise SpecificationError(node, "drives OTA inputs but has no common-mode window")
        low, high = _window(node, windows[node])
        if not low <= vcm <= high:
            raise SpecificationError(node, f"common-mode window {low:g} V to {high:g} V does not contain VCM = {vcm:g} V")
        room = min(vcm - low, high - vcm)
        peak = peak_magnitude(function, band, f"H_{node}")
        terms.append(_term(f"room_{node}/|H_{node}|max", "window", room, peak))
    least = min(terms, key=lambda term: term.value)
    return WindowBound(band=band, vcm=vcm, terms=tuple(terms), least=least)


def check_test_signal(bound: AmplitudeBound, window: WindowBound, *, amplitude=None, margin=None) -> SignalCheck:
    """Pass when window.value >= amplitude and the least tail-current term of `bound` >= margin * amplitude.

    The margin applies to the tail-current terms only; the voltage terms of
    equation 8.15 are not part of this check, the window bound takes their place.
    """
    if not isinstance(bound, AmplitudeBound):
        raise SpecificationError("bound", f"expected the equation 8.15 bound, got {type(bound).__name__}")
    if not isinstance(window, WindowBound):
        raise SpecificationError("window", f"expected the window bound, got {type(window).__name__}")
    amplitude = require_positive("test amplitude", amplitude)
    margin = require_positive("margin", margin)
    current = bound.current_limited
    failed = []
    if not window.least.value >= amplitude:
        failed.append("window")
    if not current.value >= margin * amplitude:
        failed.append("tail current")
    return SignalCheck(amplitude=amplitude, margin=margin, window=window.least, current=current, failed=tuple(failed))
