import math
from functools import lru_cache

import numpy as np
from scipy.interpolate import CubicSpline

from . import devices, predict
from .errors import SpecificationError, require_finite, require_positive

NFET, PFET = devices.MODELS
SWINGS = ("difference", "common", "output")
# the errors in series with each OTA's input that predict.nodes takes as sources
SOURCES = ("ota1", "ota2")
# samples of one period; the currents' harmonics above the 13th, which would alias onto the third, lie far below it
SAMPLES = 16
ROOT_STEPS = 8
# the largest residual of a solved OTA against its branch current
SOLVED = 1e-6
# each root is first bracketed this far either side of its guess
BRACKET_V = 0.03
GUESS_ROUNDS = 3
DC_ROUNDS = 8
DC_STEP_V = 1e-4
# Newton's error after a step goes as the square of the step, so a step this small ends the DC search
DC_TOLERANCE_V = 1e-5
DIODE_STEP_V = 0.002


def _quintic(t, h):
    """Basis of the quintic Hermite between two grid points, against (value, slope, curvature) at each end."""
    t2 = t * t
    t3 = t2 * t
    t4 = t3 * t
    t5 = t4 * t
    return np.stack((1 - 10 * t3 + 15 * t4 - 6 * t5, (t - 6 * t3 + 8 * t4 - 3 * t5) * h,
                     (0.5 * t2 - 1.5 * t3 + 1.5 * t4 - 0.5 * t5) * h * h, 10 * t3 - 15 * t4 + 6 * t5,
                     (-4 * t3 + 7 * t4 - 3 * t5) * h, (0.5 * t3 - t4 + 0.5 * t5) * h * h), axis=-1)


def _cubic(t, h):
    """Basis of the cubic Hermite between two grid points, against (value, slope) at each end."""
    t2 = t * t
    t3 = t2 * t
    return np.stack((2 * t3 - 3 * t2 + 1, (t3 - 2 * t2 + t) * h, 3 * t2 - 2 * t3, (t3 - t2) * h), axis=-1)


def _slopes(grid, values, axis):
    """Slopes at the grid points of the cubic spline through values along an axis."""
    return CubicSpline(grid, values, axis=axis)(grid, 1)


def _check(grid, values, label, name):
    if np.any(~np.isfinite(values)) or np.any(values < grid[0] - 1e-9) or np.any(values > grid[-1] + 1e-9):
        raise devices.TableError(label, f"{label} outside {grid[0]:g} to {grid[-1]:g} V in the {name} table")


def _place(grid, values, label, name):
    _check(grid, values, label, name)
    index = np.clip(np.searchsorted(grid, values, side="right") - 1, 0, len(grid) - 2)
    step = grid[index + 1] - grid[index]
    return index, (values - grid[index]) / step, step


@lru_cache(maxsize=64)
def _hermite_table(model, corner, temperature_c, length_um):
    """Values and slopes of one finger for the Hermites of Finger: one row a gate, drain and body point."""
    body, drain, gate = np.meshgrid(model.vsb, model.vds, model.vgs, indexing="ij")
    point = model.point(corner, temperature_c, length_um, gate, drain, body)
    gate_ratio = point.gm / point.id
    log_drain_ratio = np.log(point.gds / point.id)
    # the drain spline's slopes are linear in its values, and so commute with the Hermite along the gate grid
    drain_slope = _slopes(model.vds, log_drain_ratio, 1)
    quantities = (np.log(point.id), gate_ratio, _slopes(model.vgs, np.log(gate_ratio), 2) * gate_ratio,
                  log_drain_ratio, _slopes(model.vgs, log_drain_ratio, 2),
                  drain_slope, _slopes(model.vgs, drain_slope, 2))
    table = np.ascontiguousarray(np.stack(quantities).transpose(3, 2, 1, 0))
    table.flags.writeable = False
    return table


class Finger:
    """Drain current of one finger with its first three derivatives continuous, for harmonics that the tables'
    interpolation, linear in the logarithm, would spoil with a kink at every grid point. The logarithm of the current
    is a quintic Hermite along the gate and drain grids, held to the tables' gm / Id and gds / Id at each point, and
    a cubic spline along the body grid.

    Along the body grid the curves are blended at equal distance from each body point's gate voltage for
    `reference_a` in saturation, not at equal gate voltage. At one gate voltage the body points hold the finger in
    different inversion, with the knee in the drain voltage at different places, and such a blend put the pair's
    common-mode cubic 3 dB off ngspice's."""

    def __init__(self, model, corner, temperature_c, length_um, reference_a):
        self.name = model.name
        self.vgs, self.vds, self.vsb = model.vgs, model.vds, model.vsb
        self.table = _hermite_table(model, corner, temperature_c, length_um)
        self.bodies = np.arange(len(self.vsb))
        # the gate voltage of each body point for the reference current in saturation, sought in its grid cell
        reference = np.log(require_positive(f"reference current of {self.name}", reference_a))
        column = int(np.argmin(np.abs(self.vds - model.saturation_vds)))
        rising = self.table[:, column, :, 0]
        if not np.all(np.diff(rising, axis=0) > 0) or np.any(rising[0] > reference) or np.any(rising[-1] < reference):
            raise SpecificationError("HD3", f"{reference_a:.3g} A is outside the saturation curves of {self.name}")
        cell = np.clip(np.sum(rising <= reference, axis=0) - 1, 0, len(self.vgs) - 2)
        saturation = np.full(1, self.vds[column])
        self.gates = _root(lambda vg: reference - self._logs(vg[None, :], saturation)[0],
                           self.vgs[cell], self.vgs[cell + 1], f"gate voltage of {self.name} for {reference_a:.3g} A")
        if len(self.vsb) > 1:
            self.body_spline = CubicSpline(self.vsb, np.eye(len(self.vsb)))
            self.gate_spline = CubicSpline(self.vsb, self.gates)

    def _logs(self, vgs, vds):
        """Logarithm of the current at each body point (columns), the gate voltages given by body point."""
        count = len(vds)
        k, t, h = _place(self.vgs, vgs, "vgs", self.name)
        j, u, g = _place(self.vds, vds, "vds", self.name)
        bodies = np.broadcast_to(self.bodies[: vgs.shape[1]], vgs.shape)
        gates = np.stack((k, k + 1), -1)[:, :, None, :]
        drains = np.stack((j, j + 1), -1)[:, None, :, None]
        # block[n, body, drain end, gate end, quantity]
        block = self.table[gates, drains, bodies[:, :, None, None]]
        quintic, cubic = _quintic(t, h), _cubic(t, h)
        log_current = np.einsum("nmq,nmdq->nmd", quintic, block[..., :3].reshape(count, -1, 2, 6))
        drain = np.einsum("nmq,nmdq->nmd", cubic, block[..., 3:5].reshape(count, -1, 2, 4))
        slope = np.einsum("nmq,nmdq->nmd", cubic, block[..., 5:].reshape(count, -1, 2, 4))
        ratio = np.exp(drain)
        ends = np.stack((log_current, ratio, ratio * slope), -1).reshape(count, -1, 6)
        return np.einsum("nq,nmq->nm", _quintic(u, g), ends)

    def current(self, vgs, vds, vsb=0.0):
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        shape = vgs.shape
        vgs, vds, vsb = (value.ravel() for value in (vgs, vds, vsb))
        _check(self.vsb, vsb, "vsb", self.name)
        if len(self.vsb) == 1:
            return np.exp(self._logs(vgs[:, None], vds)[:, 0]).reshape(shape)
        _check(self.vgs, vgs, "vgs", self.name)
        # a body point far from the query may want a gate voltage off its grid; its weight there is small, and it is
        # read at the grid's end
        gates = np.clip((vgs - self.gate_spline(vsb))[:, None] + self.gates, self.vgs[0], self.vgs[-1])
        return np.exp(np.sum(self.body_spline(vsb) * self._logs(gates, vds), axis=-1)).reshape(shape)


def _secant(low, at_low, high, at_high):
    """Where the chord between the ends of a bracket crosses zero; a bracket closed on a zero stays there."""
    span = at_low - at_high
    return np.where(span > 0, high + at_high * (high - low) / np.where(span > 0, span, 1.0), high)


def _root(residual, low, high, what, near=()):
    """The root of a residual that falls as its argument rises, elementwise, by false position with the Illinois
    halving inside [low, high]. Each point of `near` that lies inside narrows the bracket first."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    at_low, at_high = residual(low), residual(high)
    if np.any(~(at_low >= 0)) or np.any(~(at_high <= 0)):
        raise SpecificationError("HD3", f"the {what} does not solve within the tables")

    def narrow(middle, low, at_low, high, at_high):
        value = residual(middle)
        rising = value > 0
        return (np.where(rising, middle, low), np.where(rising, value, at_low), np.where(rising, high, middle),
                np.where(rising, at_high, value), rising)

    for end in near:
        low, at_low, high, at_high, _ = narrow(np.clip(end, low, high), low, at_low, high, at_high)
    side = np.zeros(low.shape)
    for _ in range(ROOT_STEPS):
        low, at_low, high, at_high, rising = narrow(_secant(low, at_low, high, at_high), low, at_low, high, at_high)
        # an end kept twice running has its residual halved, so that the bracket closes from both sides
        at_high = np.where(rising & (side > 0), at_high / 2, at_high)
        at_low = np.where(~rising & (side < 0), at_low / 2, at_low)
        side = np.where(rising, 1.0, -1.0)
    return _secant(low, at_low, high, at_high)


class Transconductors:
    """The OTAs of section (b), each an output current against its input and output voltages, solved quasi-statically
    at its tail node and mirror node from the fingers of its pair, mirror and tail. Every OTA repeats OTA1 at the same
    current density, so one set of fingers serves all of them. Each tail's gate sits where the tail carries the OTA's
    tail current with both inputs and the output at VCM."""

    def __init__(self, design, otas, tables, process, temperature_c, vdd_v):
        if len(otas) != len(design.cells):
            raise SpecificationError("HD3", f"{len(otas)} OTAs for the {len(design.cells)} cells of the design")
        self.where = f"{process}, {temperature_c:g} C"
        names = ("pair", "mirror", "tail")
        lengths = [{cell.parts[name].l_um for cell in design.cells} for name in names]
        if any(len(found) != 1 for found in lengths):
            raise SpecificationError("HD3", "the OTAs' pairs, mirrors or tails differ in length")
        self.counts = np.array([[cell.parts[name].fingers for name in names] for cell in design.cells], dtype=float)
        tails = np.array([require_positive(f"tail current of {cell.name} at {self.where}", ota.tail_a)
                          for cell, ota in zip(design.cells, otas)])
        self.vdd = require_positive("supply", vdd_v)
        self.vcm = vcm = require_finite("VCM", design.vcm_v)
        # each finger's current at VCM, at which its body grid is aligned
        per_finger = tails[0] / self.counts[0] / np.array([2, 2, 1])
        self.pair, self.mirror, self.tail = (
            Finger(tables[model], process, temperature_c, length.pop(), reference)
            for model, length, reference in zip((NFET, PFET, NFET), lengths, per_finger))
        pair, tail = self.pair, self.tail
        half = tails / 2 / self.counts[:, 0]
        # the tail node at VCM lies near where the pair's gate voltage for its current leaves VCM
        guess = vcm - pair.gates[0]
        for _ in range(GUESS_ROUNDS):
            guess = vcm - pair.gate_spline(guess)
        self.source = _root(lambda vs: pair.current(vcm - vs, vcm - vs, vs) - half,
                            np.full(half.shape, pair.vds[0]), np.full(half.shape, min(vcm - pair.vds[0], pair.vsb[-1])),
                            f"tail node at {self.where}", (guess - BRACKET_V, guess + BRACKET_V))
        wanted = tails / self.counts[:, 2]
        guess = tail.gates[0]
        self.gate = _root(lambda vg: wanted - tail.current(vg, self.source, 0.0),
                          np.full(half.shape, tail.vgs[0]), np.full(half.shape, tail.vgs[-1]),
                          f"tail gate at {self.where}", (guess - BRACKET_V, guess + BRACKET_V))
        # the diode's gate voltage against the logarithm of its current, read back by a spline
        gates = np.arange(max(self.mirror.vgs[0], self.mirror.vds[0]), self.mirror.vgs[-1], DIODE_STEP_V)
        log_current = np.log(self.mirror.current(gates, gates))
        if not np.all(np.diff(log_current) > 0):
            raise SpecificationError("HD3", f"the mirror diode at {self.where} does not rise with its gate voltage")
        self.diode_range = (log_current[0], log_current[-1])
        self.diode = CubicSpline(log_current, gates)

    def _branches(self, which, vp, vn, vo, source):
        pair, counts = self.pair, self.counts[which]
        clip = lambda value, grid: np.clip(value, grid[0], grid[-1])
        body = clip(source, pair.vsb)
        tail = counts[:, 2] * self.tail.current(self.gate[which], clip(source, self.tail.vds), 0.0)
        output = counts[:, 0] * pair.current(clip(vn - source, pair.vgs), clip(vo - source, pair.vds), body)
        needed = tail - output
        with np.errstate(divide="ignore", invalid="ignore"):
            log_current = np.log(needed / counts[:, 1])
        inside = (log_current >= self.diode_range[0]) & (log_current <= self.diode_range[1])
        # a mirror current outside the diode's range leaves the mirror node at the end of its range, where the
        # residual still has the sign that points to the root
        node = self.vdd - self.diode(np.clip(np.nan_to_num(log_current, nan=self.diode_range[0]), *self.diode_range))
        carried = counts[:, 0] * pair.current(clip(vp - source, pair.vgs), clip(node - source, pair.vds), body)
        return needed, carried, node, output, inside

    def currents(self, which, vp, vn, vo):
        """Current into the output node of OTA `which` (0 for OTA1) at each set of terminal voltages (A)."""
        which, vp, vn, vo = np.broadcast_arrays(np.asarray(which, dtype=int),
                                                *(np.asarray(value, dtype=float) for value in (vp, vn, vo)))
        which, vp, vn, vo = (value.ravel() for value in (which, vp, vn, vo))
        pair = self.pair
        low = np.full(vp.shape, pair.vds[0])
        high = np.minimum(np.minimum(vp, vn) - pair.vds[0], pair.vsb[-1])

        def residual(source):
            needed, carried, *_ = self._branches(which, vp, vn, vo, source)
            return carried - needed

        guess = self.source[which] + (vp + vn) / 2 - self.vcm
        source = _root(residual, low, high, f"tail node at {self.where}", (guess - BRACKET_V, guess + BRACKET_V))
        needed, carried, node, output, inside = self._branches(which, vp, vn, vo, source)
        if not np.all(inside) or np.any(np.abs(carried - needed) > SOLVED * np.abs(needed)):
            raise SpecificationError("HD3", f"an OTA does not solve at its terminal voltages at {self.where}")
        # every voltage of the solution must lie on the tables, as nothing is extrapolated
        pair.current(vp - source, node - source, source)
        pair.current(vn - source, vo - source, source)
        self.tail.current(self.gate[which], source, 0.0)
        load = self.counts[which, 1] * self.mirror.current(self.vdd - node, self.vdd - vo, 0.0)
        return load - output


def _terminals(vin, v1, out):
    """Inputs and output of OTA1 and OTA2, as wired in section (b)."""
    return (vin, out, v1), (v1, out, out)


def operating_point(transconductors):
    """DC voltages of v1 and out with vin at VCM, where both OTAs' output currents vanish."""
    vcm = transconductors.vcm
    out, v1 = vcm, vcm
    which = np.repeat([0, 1], 3)
    for _ in range(DC_ROUNDS):
        outs = out + np.array([0.0, DC_STEP_V, 0.0])
        v1s = v1 + np.array([0.0, 0.0, DC_STEP_V])
        (p1, n1, o1), (p2, n2, o2) = _terminals(np.full(3, vcm), v1s, outs)
        found = transconductors.currents(which, np.concatenate((p1, p2)), np.concatenate((n1, n2)),
                                         np.concatenate((o1, o2))).reshape(2, 3)
        jacobian = (found[:, 1:] - found[:, :1]) / DC_STEP_V
        try:
            move = np.linalg.solve(jacobian, -found[:, 0])
        except np.linalg.LinAlgError:
            raise SpecificationError("HD3", f"the DC loop of the OTAs is singular at "
                                     f"{transconductors.where}") from None
        out, v1 = out + move[0], v1 + move[1]
        if np.max(np.abs(move)) < DC_TOLERANCE_V:
            return v1, out
    raise SpecificationError("HD3", f"the DC point of v1 and out does not settle in {DC_ROUNDS} rounds at "
                             f"{transconductors.where}")


def harmonic_currents(transconductors, dc, swing, swings=SWINGS):
    """The third harmonic of each OTA's output current (A, phasors against exp(3 j w t)), with the terminals of OTA k
    at dc[k] + Re(swing[k] exp(j w t)) for (vp, vn, vo). Only the parts of the swing named in `swings` move: the
    difference and the common mode of the inputs and the output; the others stay at their DC."""
    for name in swings:
        if name not in SWINGS:
            raise ValueError(f"swing {name!r} is not one of {', '.join(SWINGS)}")
    rotor = np.exp(2j * math.pi * np.arange(SAMPLES) / SAMPLES)
    terminals = []
    for (p0, n0, o0), (p1, n1, o1) in zip(dc, swing):
        difference = (p1 - n1) if "difference" in swings else 0j
        common = (p1 + n1) / 2 if "common" in swings else 0j
        output = o1 if "output" in swings else 0j
        terminals.append((p0 + np.real((common + difference / 2) * rotor),
                          n0 + np.real((common - difference / 2) * rotor), o0 + np.real(output * rotor)))
    which = np.repeat(np.arange(len(dc)), SAMPLES)
    current = transconductors.currents(which, *(np.concatenate(values) for values in zip(*terminals)))
    return 2 * np.mean(current.reshape(len(dc), SAMPLES) * np.conj(rotor) ** 3, axis=1)


def harmonic(design, otas, network, tables, process, temperature_c, vdd_v, tone_hz, peak_v, swings=SWINGS,
             sources=SOURCES):
    """The third harmonic of out (V, a phasor against exp(3 j w t)) at a tone that gives `peak_v` on out, from each
    OTA's output current as a function of its inputs and output.

    The linear network sets v1 and out at the tone, the phase of vin being zero. Each OTA's current is sampled over
    one period at those voltages about the DC point, and its third harmonic I3 is injected at the OTA's output. There
    it acts as an error -I3 / gm in series with the OTA's input, and reaches out through the network at three times
    the tone. `swings` and `sources` name the parts of the terminal swings and the OTAs that count.
    """
    for source in sources:
        if source not in SOURCES:
            raise ValueError(f"source {source!r} is not one of {', '.join(SOURCES)}")
    require_positive("test tone", tone_hz)
    require_positive("test peak", peak_v)
    for index, gm in enumerate(network.gm):
        require_positive(f"gm{index + 1}", gm)
    v1, out = (value[0] for value in predict.nodes(network, tone_hz))
    if not (np.isfinite(v1) and np.isfinite(out) and abs(out) > 0):
        raise SpecificationError("HD3", f"out does not respond at {tone_hz:.4g} Hz")
    scale = peak_v / abs(out)
    transconductors = Transconductors(design, otas, tables, process, temperature_c, vdd_v)
    v1_dc, out_dc = operating_point(transconductors)
    currents = harmonic_currents(transconductors, _terminals(transconductors.vcm, v1_dc, out_dc),
                                 _terminals(scale, scale * v1, scale * out), swings)
    found = 0j
    for index, source in enumerate(SOURCES):
        if source in sources:
            # an error e in series with the input gives -gm e at the output
            found += predict.nodes(network, 3 * tone_hz, source)[1][0] * (-currents[index] / network.gm[index])
    if not np.isfinite(found):
        raise SpecificationError("HD3", "the third harmonic is not a number")
    return complex(found)


def third_harmonic(design, otas, network, tables, process, temperature_c, vdd_v, tone_hz, peak_v, swings=SWINGS,
                   sources=SOURCES):
    """HD3 of out in dB at a tone that gives `peak_v` on out, as harmonic() finds it."""
    found = harmonic(design, otas, network, tables, process, temperature_c, vdd_v, tone_hz, peak_v, swings, sources)
    if found == 0:
        raise SpecificationError("HD3", "the OTAs give no third harmonic")
    return 20 * math.log10(abs(found) / peak_v)
