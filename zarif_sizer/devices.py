import io
import lzma
import math
import zipfile
from bisect import bisect_right
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np

from .errors import SpecificationError
from .spec import read_toml

TABLES = Path(__file__).parent / "tables"
DEVICE_FILE = "devices.npz.xz"
PASSIVE_FILE = "passives.toml"
MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
IV_QUANTITIES = ("id", "gm", "gds")
SATURATION_QUANTITIES = ("cgg", "cdrain", "cdg", "noise_10hz", "noise_1khz", "noise_100mhz")
NOISE_HZ = (10.0, 1e3, 1e8)
SHARED = ("corners", "temperatures_c", "lengths_um", "vgs_v", "vds_v", "saturation_vds_v", "noise_hz")
# sigma of the threshold of a device of 1 um2, sw_mm_vth0 of the kit's models_global; the kit's mismatch is this
# threshold shift over sqrt(W L) and nothing else
THRESHOLD_MISMATCH_V_UM = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 1.089e-2}
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
SCALARS = (float, int, np.float64)


class TableError(SpecificationError):
    """A device table that is missing, garbled or asked for a point it does not hold."""


@dataclass(frozen=True)
class Point:
    """One finger of a device at its terminal voltages: drain current, gm and gds."""

    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray


@dataclass(frozen=True)
class Saturation:
    """Capacitance and drain noise of one finger in saturation, at a current. cdg is the magnitude of the drain
    charge's derivative with respect to the gate voltage, so that cdg / gm is the channel's transit time."""

    cgg: np.ndarray
    cdrain: np.ndarray
    cdg: np.ndarray
    thermal: np.ndarray
    flicker_1khz: np.ndarray
    flicker_slope: np.ndarray

    def noise(self, frequency_hz):
        """Drain current noise density (A^2/Hz) at a frequency."""
        return self.thermal + self.flicker_1khz * (1e3 / frequency_hz) ** self.flicker_slope


class Model:
    """gm/Id tables of one transistor model: one finger of finger_width_um, magnitudes for both polarities."""

    def __init__(self, name, arrays, shared, source):
        self.name = name
        self.source = source
        try:
            self.corners = tuple(str(corner) for corner in np.atleast_1d(shared["corners"]))
            self.temperatures_c = tuple(float(value) for value in np.atleast_1d(shared["temperatures_c"]))
            self.lengths_um = tuple(float(value) for value in np.atleast_1d(shared["lengths_um"]))
            self.vgs = np.asarray(shared["vgs_v"], dtype=float)
            self.vds = np.asarray(shared["vds_v"], dtype=float)
            self.saturation_vds = float(shared["saturation_vds_v"])
            noise_hz = tuple(float(value) for value in np.atleast_1d(shared["noise_hz"]))
        except (TypeError, ValueError) as error:
            raise TableError("device tables", f"{source} holds a grid that is not numbers: {error}") from None
        if noise_hz != NOISE_HZ:
            raise TableError("device tables", f"{source} holds noise at {noise_hz} Hz, and the tool reads "
                             f"{NOISE_HZ} Hz")
        self.finger_width_um = _positive(arrays["finger_width_um"], f"{name}.finger_width_um", source)
        self.vsb = np.atleast_1d(np.asarray(arrays["vsb_v"], dtype=float))
        if self.vsb[0] != 0.0:
            raise TableError(f"{name}.vsb", f"must start at 0 V in {source}, so that saturation reads the body on the "
                             "source")
        for label, values in (("temperatures_c", self.temperatures_c), ("lengths_um", self.lengths_um)):
            if not values or not all(np.isfinite(values)):
                raise TableError(f"{name}.{label}", f"holds a value that is not a finite number in {source}")
        if not all(value > 0 for value in self.lengths_um):
            raise TableError(f"{name}.lengths_um", f"holds a length that is not positive in {source}")
        for label, values in (("vgs", self.vgs), ("vds", self.vds)):
            if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
                raise TableError(f"{name}.{label}", f"needs two or more finite grid points in {source}")
        if not np.any(np.abs(self.vds - self.saturation_vds) < 1e-9):
            raise TableError(f"{name}.saturation_vds_v", f"{self.saturation_vds} V is not on the drain grid in {source}")
        shape = (len(self.corners), len(self.temperatures_c), len(self.lengths_um), len(self.vsb), len(self.vds),
                 len(self.vgs))
        self._log = {quantity: np.log(_table(arrays, name, quantity, shape, source)) for quantity in IV_QUANTITIES}
        shape = shape[:3] + (len(self.vgs),)
        self._saturation = {quantity: _table(arrays, name, quantity, shape, source)
                            for quantity in SATURATION_QUANTITIES}
        for axis, values in (("vgs", self.vgs), ("vds", self.vds), ("vsb", self.vsb)):
            if len(values) > 1 and not np.all(np.diff(values) > 0):
                raise TableError(f"{name}.{axis}", f"is not increasing in {source}")
        self._axes = tuple(_Axis(label, grid) for label, grid in (("vsb", self.vsb), ("vds", self.vds),
                                                                 ("vgs", self.vgs)))
        self._places = {}
        self._cells = {}
        self._diodes = {}

    def _where(self, corner, temperature_c, length_um):
        key = (corner, temperature_c, length_um)
        try:
            return self._places[key]
        except KeyError:
            where = self._find(corner, temperature_c, length_um)
        except TypeError:
            return self._find(corner, temperature_c, length_um)
        self._places[key] = where
        return where

    def _find(self, corner, temperature_c, length_um):
        if corner not in self.corners:
            raise TableError("corner", f"{corner!r} is not one of {', '.join(self.corners)} in the {self.name} table")
        temperatures = [index for index, value in enumerate(self.temperatures_c) if abs(value - temperature_c) < 1e-9]
        if not temperatures:
            raise TableError("temperature", f"{temperature_c:g} C is not one of "
                             f"{', '.join(f'{value:g}' for value in self.temperatures_c)} in the {self.name} table")
        lengths = [index for index, value in enumerate(self.lengths_um) if abs(value - length_um) < 1e-9]
        if not lengths:
            raise TableError("length", f"{length_um:g} um is not one of "
                             f"{', '.join(f'{value:g}' for value in self.lengths_um)} in the {self.name} table")
        return self.corners.index(corner), temperatures[0], lengths[0]

    def point(self, corner, temperature_c, length_um, vgs, vds, vsb=0.0) -> Point:
        """One finger at (vgs, vds, vsb), interpolated linearly in the logarithm of each quantity.

        A voltage outside the table raises TableError, so that no figure is extrapolated.
        """
        return Point(**self._interpolate(corner, temperature_c, length_um, vgs, vds, vsb, IV_QUANTITIES))

    def current(self, corner, temperature_c, length_um, vgs, vds, vsb=0.0):
        """Drain current of one finger, as in point() alone."""
        return self._interpolate(corner, temperature_c, length_um, vgs, vds, vsb, ("id",))["id"]

    def current_within(self, corner, temperature_c, length_um, vgs, vds, vsb=0.0):
        """Drain current of one finger with each voltage held to the table's range, and whether all three lay in
        the range already; a NaN does not."""
        values = [np.asarray(value, dtype=float) for value in (vgs, vds, vsb)]
        shape = np.broadcast(*values).shape
        axes = self._axes[::-1]
        if math.prod(shape) == 1:
            plain = [value.item() for value in values]
            held = [min(max(value, axis.points[0]), axis.points[-1]) for value, axis in zip(plain, axes)]
            valid = all(value == kept for value, kept in zip(plain, held))
            current = self.current(corner, temperature_c, length_um, *held)
            return (np.full(shape, current), np.full(shape, valid)) if shape else (current, np.bool_(valid))
        held = [np.minimum(np.maximum(value, axis.grid[0]), axis.grid[-1]) for value, axis in zip(values, axes)]
        valid = (held[0] == values[0]) & (held[1] == values[1]) & (held[2] == values[2])
        return self.current(corner, temperature_c, length_um, *held), valid

    def sweep(self, corner, temperature_c, length_um, vds=None, vsb=0.0):
        """Drain current of one finger at every gate voltage of the grid, which is the last axis of the result; vds
        and vsb broadcast against it. With vds None the finger is a diode, its drain on its gate but not below the
        drain grid. Each value equals current() at that gate voltage."""
        where = self._where(corner, temperature_c, length_um)
        # the diodes of the bias have their source on the body and are read many times, so they are kept
        diode = vds is None and type(vsb) in SCALARS and vsb == 0
        if diode and where in self._diodes:
            return self._diodes[where]
        vsb_axis, vds_axis, vgs_axis = self._axes
        (i, fi), (j, fj) = (vsb_axis.place(vsb, self.name),
                            vds_axis.place(np.maximum(self.vgs, self.vds[0]) if vds is None else vds, self.name))
        # a gate voltage on the grid weighs its own column by exactly 1 and the next by 0, so the four drain and
        # body corners alone make up each value
        flat = (i * (len(vds_axis.grid) - 1) + j) * len(vgs_axis.grid) + vgs_axis.columns
        wi, wj = (1 - fi, fi), (1 - fj, fj)
        rows = self._row_table(where)
        total = (wi[0] * wj[0]) * rows[0].take(flat)
        for row, weight in zip(rows[1:], (wi[0] * wj[1], wi[1] * wj[0], wi[1] * wj[1])):
            total += weight * row.take(flat)
        swept = np.exp(total)
        if diode:
            swept.flags.writeable = False
            self._diodes[where] = swept
        return swept

    def _interpolate(self, corner, temperature_c, length_um, vgs, vds, vsb, quantities):
        where = self._where(corner, temperature_c, length_um)
        if type(vgs) in SCALARS and type(vds) in SCALARS and type(vsb) in SCALARS:
            return self._interpolate_scalar(where, float(vgs), float(vds), float(vsb), quantities)
        values = tuple(np.asarray(value, dtype=float) for value in (vsb, vds, vgs))
        shape = np.broadcast(*values).shape
        size = math.prod(shape)
        if size == 0:
            return {quantity: np.empty(shape) for quantity in quantities}
        if size == 1:
            found = self._interpolate_scalar(where, *(value.item() for value in values[::-1]), quantities)
            return found if not shape else {quantity: np.full(shape, value) for quantity, value in found.items()}
        (i, fi), (j, fj), (k, fk) = (axis.place(value, self.name) for axis, value in zip(self._axes, values))
        _, vds_axis, vgs_axis = self._axes
        cell = (i * (len(vds_axis.grid) - 1) + j) * (len(vgs_axis.grid) - 1) + k
        # Each corner weighs (wi wj) wk, vgs fastest, and the corners add in this order in every path, so that a
        # number, a single element and an array read the same to the last bit.
        rank = len(shape)
        weights = ((_pair(fi, rank)[:, None, None] * _pair(fj, rank)[None, :, None])
                   * _pair(fk, rank)[None, None, :]).reshape((8,) + shape)
        result = {}
        for quantity in quantities:
            terms = weights * self._cell_table(where, quantity).take(cell, axis=1)
            total = terms[0] + terms[1]
            for corner_index in range(2, 8):
                total += terms[corner_index]
            result[quantity] = np.exp(total)
        return result

    def _interpolate_scalar(self, where, vgs, vds, vsb, quantities):
        (i, fi), (j, fj), (k, fk) = (axis.place_scalar(value, self.name)
                                     for axis, value in zip(self._axes, (vsb, vds, vgs)))
        _, vds_axis, vgs_axis = self._axes
        cell = (i * (len(vds_axis.grid) - 1) + j) * (len(vgs_axis.grid) - 1) + k
        weights = [wi * wj * wk for wi in (1 - fi, fi) for wj in (1 - fj, fj) for wk in (1 - fk, fk)]
        result = {}
        for quantity in quantities:
            corners = self._cell_table(where, quantity)[:, cell].tolist()
            total = weights[0] * corners[0]
            for weight, value in zip(weights[1:], corners[1:]):
                total += weight * value
            result[quantity] = np.exp(total)
        return result

    def _row_table(self, where):
        """The four drain and body corners of each cell of the current's cube, one row a corner, with whole runs
        along the gate grid."""
        key = (where, "rows")
        if key not in self._cells:
            self._cells[key] = _corners(self._log["id"][where], (slice(None),))
        return self._cells[key]

    def _cell_table(self, where, quantity):
        """The eight corners of each cell of one cube, one row a corner and one column a cell."""
        key = (where, quantity)
        if key not in self._cells:
            self._cells[key] = _corners(self._log[quantity][where], (slice(0, -1), slice(1, None)))
        return self._cells[key]

    def saturation_range(self, corner, temperature_c, length_um):
        """Least and greatest current per finger that saturation() reads."""
        where = self._where(corner, temperature_c, length_um)
        column = int(np.argmin(np.abs(self.vds - self.saturation_vds)))
        log_current = self._log["id"][where][0, column]
        return float(np.exp(log_current[0])), float(np.exp(log_current[-1]))

    def saturation(self, corner, temperature_c, length_um, current) -> Saturation:
        """Capacitances and noise of one finger carrying `current` in saturation, with its source on the body."""
        where = self._where(corner, temperature_c, length_um)
        column = int(np.argmin(np.abs(self.vds - self.saturation_vds)))
        if abs(self.vds[column] - self.saturation_vds) > 1e-9:
            raise TableError(f"{self.name}.vds", f"does not hold the saturation point {self.saturation_vds:g} V")
        log_current = self._log["id"][where][0, column]
        current = np.asarray(current, dtype=float)
        if np.any(~np.isfinite(current)) or np.any(current <= 0):
            raise TableError("current", f"must be a positive number for the {self.name} table")
        log_target = np.log(current)
        if np.any(log_target < log_current[0]) or np.any(log_target > log_current[-1]):
            raise TableError("current", f"outside {np.exp(log_current[0]):.3g} to {np.exp(log_current[-1]):.3g} A "
                             f"per finger in the {self.name} table")
        # capacitance and noise go as powers of the current, so they are read in the logarithm as the currents are
        values = {name: np.exp(np.interp(log_target, log_current, np.log(self._saturation[name][where])))
                  for name in SATURATION_QUANTITIES}
        thermal = values["noise_100mhz"]
        flicker_1khz = np.maximum(values["noise_1khz"] - thermal, 0.0)
        flicker_10hz = np.maximum(values["noise_10hz"] - thermal, 0.0)
        with np.errstate(divide="ignore", invalid="ignore"):
            slope = np.where(flicker_1khz > 0, np.log10(flicker_10hz / flicker_1khz) / 2.0, 1.0)
        return Saturation(cgg=values["cgg"], cdrain=values["cdrain"], cdg=values["cdg"], thermal=thermal,
                          flicker_1khz=flicker_1khz, flicker_slope=slope)

    def gate_voltage(self, corner, temperature_c, length_um, current, vds=None, vsb=0.0):
        """Gate voltage at which one finger carries `current`; with vds None the finger is a diode (vds = vgs)."""
        current = np.asarray(current, dtype=float)
        if vds is not None and (np.any(~np.isfinite(vds)) or np.any(np.asarray(vds) < self.vds[0] - 1e-9)
                                or np.any(np.asarray(vds) > self.vds[-1] + 1e-9)):
            raise TableError("vds", f"vds outside {self.vds[0]:g} to {self.vds[-1]:g} V in the {self.name} table")
        if current.size == 1 and (vds is None or np.size(vds) == 1):
            gate = self._single_gate_voltage(corner, temperature_c, length_um, current.item(),
                                             None if vds is None else np.asarray(vds, dtype=float).item(), vsb)
            return np.float64(gate) if current.ndim == 0 else np.full(current.shape, gate)
        low = np.full(current.shape, self.vgs[0])
        high = np.full(current.shape, self.vgs[-1])
        if vds is not None:
            vds = np.clip(np.broadcast_to(vds, current.shape), self.vds[0], self.vds[-1])

        def carried(vgs):
            drain = np.clip(vgs, self.vds[0], self.vds[-1]) if vds is None else vds
            return self.current(corner, temperature_c, length_um, vgs, drain, vsb)

        if np.any(carried(low) > current) or np.any(carried(high) < current):
            raise self._current_outside(corner, temperature_c, length_um, np.max(current))
        for _ in range(50):
            middle = 0.5 * (low + high)
            above = carried(middle) > current
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return 0.5 * (low + high)

    def _single_gate_voltage(self, corner, temperature_c, length_um, current, vds, vsb):
        # the bisection of gate_voltage on plain numbers, which saves the array overhead of each of its 52 lookups
        floor, ceiling = float(self.vds[0]), float(self.vds[-1])
        drain = None if vds is None else min(max(vds, floor), ceiling)

        def carried(vgs):
            return self.current(corner, temperature_c, length_um, vgs,
                                min(max(vgs, floor), ceiling) if drain is None else drain, vsb)

        low, high = float(self.vgs[0]), float(self.vgs[-1])
        if carried(low) > current or carried(high) < current:
            raise self._current_outside(corner, temperature_c, length_um, current)
        for _ in range(50):
            middle = 0.5 * (low + high)
            if carried(middle) > current:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)

    def _current_outside(self, corner, temperature_c, length_um, current):
        return TableError("current", f"{current:.3g} A per finger is outside the {self.name} table at {corner}, "
                          f"{temperature_c:g} C, L = {length_um:g} um")


def _table(arrays, name, quantity, shape, source):
    values = np.asarray(arrays[quantity], dtype=float)
    if values.shape != shape:
        raise TableError(f"{name}.{quantity}", f"has shape {values.shape} in {source}, expected {shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TableError(f"{name}.{quantity}", f"holds a value that is not a positive number in {source}")
    return values


def _positive(value, quantity, source):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TableError(quantity, f"is not a number in {source}") from None
    if not np.isfinite(number) or number <= 0:
        raise TableError(quantity, f"must be a positive number in {source}, got {number}")
    return number


def _corners(cube, gate_edges):
    """The corners of every cell of a (vsb, vds, vgs) cube, in the order (vsb, vds, vgs) with vgs fastest, one row a
    corner. A cube with one body voltage takes that layer as its upper one too."""
    upper = cube[np.minimum(np.arange(cube.shape[0]) + 1, cube.shape[0] - 1)]
    edges = (slice(0, -1), slice(1, None))
    return np.stack([layer[:, drain, gate].ravel() for layer in (cube, upper) for drain in edges
                     for gate in gate_edges])


class _Axis:
    """One voltage axis of the tables, with its steps and bounds worked out once."""

    def __init__(self, label, grid):
        self.label = label
        self.grid = grid
        self.points = grid.tolist()
        self.inner_points = self.points[1:-1]
        self.steps = np.diff(grid)
        self.step_list = self.steps.tolist()
        self.columns = np.arange(len(grid))
        self.inner = grid[1:-1]
        self.low = float(grid[0] - 1e-9)
        self.high = float(grid[-1] + 1e-9)
        self.single = len(grid) == 1

    def _outside(self, name):
        return TableError(self.label, f"{self.label} outside {self.grid[0]:g} to {self.grid[-1]:g} V in the {name} "
                                      "table")

    def place(self, values, name):
        """The cell below each value and the fraction of the way across it, as numbers for a single value; a value
        that is not a number or lies outside the grid raises TableError."""
        if type(values) in SCALARS:
            return self.place_scalar(float(values), name)
        values = np.asarray(values, dtype=float)
        if values.ndim == 0:
            return self.place_scalar(values.item(), name)
        if not (values.min() >= self.low and values.max() <= self.high):
            raise self._outside(name)
        if self.single:
            return np.zeros(values.shape, dtype=int), np.zeros(values.shape)
        # counting the inner points at or below a value gives its cell, the end cells taking the values beyond
        index = self.inner.searchsorted(values, "right")
        fraction = (values - self.grid[index]) / self.steps[index]
        return index, np.minimum(np.maximum(fraction, 0.0), 1.0)

    def place_scalar(self, value, name):
        if not self.low <= value <= self.high:
            raise self._outside(name)
        if self.single:
            return 0, 0.0
        index = bisect_right(self.inner_points, value)
        fraction = (value - self.points[index]) / self.step_list[index]
        return index, min(max(fraction, 0.0), 1.0)


FLIP = np.array([-1.0, 1.0])
KEEP = np.array([1.0, 0.0])


def _pair(fraction, rank):
    """1 - f and f on a new first axis, ahead of f with its axes made up to rank."""
    fraction = np.asarray(fraction)
    fraction = fraction.reshape((1,) * (rank - fraction.ndim) + fraction.shape)
    # -f + 1 is 1 - f to the last bit
    return np.multiply.outer(FLIP, fraction) + KEEP.reshape((2,) + (1,) * rank)


@dataclass(frozen=True)
class Passives:
    """res_high_po and cap_mim_m3_1 at the passive corners nominal, low and high, over temperature."""

    resistor_width_um: float
    resistor_lengths_um: tuple
    resistor_ohm: dict
    capacitor_sides_um: tuple
    capacitor_f: dict
    temperatures_c: tuple


def thermal_energy(temperature_c):
    """k T in joules."""
    return BOLTZMANN * (temperature_c + ZERO_CELSIUS)


@cache
def load(folder=TABLES):
    """The device tables in `folder`, by model name; a missing or garbled file raises TableError."""
    path = Path(folder) / DEVICE_FILE
    if not path.is_file():
        raise TableError("device tables", f"{path} is missing; make them with `make tables`")
    try:
        loaded = np.load(io.BytesIO(lzma.decompress(path.read_bytes())), allow_pickle=False)
        if not isinstance(loaded, np.lib.npyio.NpzFile):
            raise TableError("device tables", f"{path} holds one array, not the npz archive of the tables")
        arrays = dict(loaded)
    except (lzma.LZMAError, zipfile.BadZipFile, ValueError, OSError, EOFError) as error:
        raise TableError("device tables", f"{path} cannot be read as an xz-compressed npz archive: {error}") from None
    for name in SHARED:
        if name not in arrays:
            raise TableError("device tables", f"{path} has no {name}")
    models = {}
    for model in MODELS:
        own = {}
        for name in IV_QUANTITIES + SATURATION_QUANTITIES + ("finger_width_um", "vsb_v"):
            key = f"{model}.{name}"
            if key not in arrays:
                raise TableError("device tables", f"{path} has no {key}")
            own[name] = arrays[key]
        models[model] = Model(model, own, arrays, path)
    return models


@cache
def load_passives(folder=TABLES):
    path = Path(folder) / PASSIVE_FILE
    try:
        raw = read_toml(path, "passive table")
    except SpecificationError as error:
        raise TableError(error.quantity, error.reason) from None
    try:
        resistor, capacitor = raw["res_high_po"], raw["cap_mim_m3_1"]
        temperatures = tuple(float(value) for value in resistor["temperatures_c"])
        lengths = tuple(float(value) for value in resistor["lengths_um"])
        sides = tuple(float(value) for value in capacitor["sides_um"])
        resistor_ohm = {corner: {length: tuple(float(value) for value in resistor[corner][f"l{length:g}_ohm"])
                                 for length in lengths} for corner in ("nominal", "low", "high")}
        capacitor_f = {corner: {side: tuple(float(value) for value in capacitor[corner][f"side{side:g}_f"])
                                for side in sides} for corner in ("nominal", "low", "high")}
        width = float(resistor["width_um"])
    except (KeyError, TypeError, ValueError) as error:
        raise TableError("passive table", f"{path} is garbled: {error!r}") from None
    for table in list(resistor_ohm.values()) + list(capacitor_f.values()):
        for values in table.values():
            if len(values) != len(temperatures) or not all(np.isfinite(value) and value > 0 for value in values):
                raise TableError("passive table", f"{path} holds a row that is not one positive value per temperature")
    return Passives(width, lengths, resistor_ohm, sides, capacitor_f, temperatures)
