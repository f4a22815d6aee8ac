import io
import lzma
import zipfile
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

    def _where(self, corner, temperature_c, length_um):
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

    def _interpolate(self, corner, temperature_c, length_um, vgs, vds, vsb, quantities):
        where = self._where(corner, temperature_c, length_um)
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        axes = []
        for label, grid, values in (("vsb", self.vsb, vsb), ("vds", self.vds, vds), ("vgs", self.vgs, vgs)):
            if np.any(~np.isfinite(values)) or np.any(values < grid[0] - 1e-9) or np.any(values > grid[-1] + 1e-9):
                raise TableError(label, f"{label} outside {grid[0]:g} to {grid[-1]:g} V in the {self.name} table")
            axes.append(_bracket(grid, values))
        return {quantity: np.exp(_trilinear(self._log[quantity][where], axes)) for quantity in quantities}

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
        low = np.full(current.shape, self.vgs[0])
        high = np.full(current.shape, self.vgs[-1])

        def carried(vgs):
            drain = vgs if vds is None else np.broadcast_to(vds, vgs.shape)
            return self.current(corner, temperature_c, length_um, vgs, np.clip(drain, self.vds[0], self.vds[-1]), vsb)

        if np.any(carried(low) > current) or np.any(carried(high) < current):
            raise TableError("current", f"{np.max(current):.3g} A per finger is outside the {self.name} table "
                             f"at {corner}, {temperature_c:g} C, L = {length_um:g} um")
        for _ in range(50):
            middle = 0.5 * (low + high)
            above = carried(middle) > current
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return 0.5 * (low + high)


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


def _bracket(grid, values):
    if len(grid) == 1:
        return np.zeros(values.shape, dtype=int), np.zeros(values.shape)
    index = np.clip(np.searchsorted(grid, values, side="right") - 1, 0, len(grid) - 2)
    fraction = (values - grid[index]) / (grid[index + 1] - grid[index])
    return index, np.clip(fraction, 0.0, 1.0)


def _trilinear(cube, axes):
    (i, fi), (j, fj), (k, fk) = axes
    i1 = np.minimum(i + 1, cube.shape[0] - 1)
    total = 0.0
    for ii, wi in ((i, 1 - fi), (i1, fi)):
        for jj, wj in ((j, 1 - fj), (j + 1, fj)):
            for kk, wk in ((k, 1 - fk), (k + 1, fk)):
                total = total + wi * wj * wk * cube[ii, jj, kk]
    return total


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
