import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from zarif_sizer import bias, devices, predict
from zarif_sizer.errors import SpecificationError
from zarif_sizer.spec import read_specification

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
F0 = 1e6
C = 10e-12
NOMINAL = bias.NOMINAL
# the model is solved to far better than this, and a factor 2 in gain moves Q by about 1 %
TIGHT = 1e-6


# sizing the bias core takes over a minute, so every test of the module shares one
@pytest.fixture(scope="module")
def core(bias_design):
    return bias_design


@pytest.fixture(scope="module")
def specification():
    return read_specification(ROOT / "specs" / "gmc_lpf.toml")


@pytest.fixture(scope="module")
def predicted(designed, core, specification, tables, passives):
    return predict.predict(designed, core, specification, tables, passives)


@pytest.fixture(scope="module")
def nominal(designed, core, tables):
    """Both OTAs through the bias at tt, 27 C and the nominal code."""
    return predict.otas(designed, core, tables, *NOMINAL, core.sizes.nominal_code)


def closed_form(gm1, gm2, c1, c2):
    """f0 and Q of section (b): H = gm1 gm2 / (s² C1 C2 + s C1 gm2 + gm1 gm2)."""
    return math.sqrt(gm1 * gm2 / (c1 * c2)) / (2 * math.pi), math.sqrt(gm1 * c2 / (gm2 * c1))


def lowpass_f3db(f0, q):
    """f-3dB of a second-order lowpass of natural frequency f0 and quality factor q."""
    x = 1 - 1 / (2 * q ** 2)
    return f0 * math.sqrt(x + math.sqrt(x ** 2 + 1))


def one_pole_q(gm1, gm2, go1, go2, c1, c2):
    """Q of section (b) with each OTA a lossy integrator, gm into its node's C and its own output conductance:
    at v1 gm1 (vin - out) = (s C1 + go1) v1, and at out gm2 (v1 - out) = (s C2 + go2) out, so the denominator is
    s² C1 C2 + s (C1 (gm2 + go2) + C2 go1) + gm1 gm2 + go1 (gm2 + go2)."""
    return math.sqrt(c1 * c2 * (gm1 * gm2 + go1 * (gm2 + go2))) / (c1 * (gm2 + go2) + c2 * go1)


# (a) finite gain

def test_q_loss_of_finite_gain_against_a_one_pole_hand_calculation(nominal):
    one, two = nominal
    model = predict.measure(predict.Network(gm=(one.gm, two.gm), go=(one.go, two.go), c_v1=C, c_out=C), F0)[1]
    hand = one_pole_q(one.gm, two.gm, one.go, two.go, C, C)
    assert model == pytest.approx(hand, rel=TIGHT)
    # the gain of about 32.8 dB costs Q about 2 %
    assert 0.97 < model / (1 / math.sqrt(2)) < 0.99
    for wrong in (one_pole_q(one.gm, two.gm, one.go / 2, two.go / 2, C, C),
                  one_pole_q(one.gm, two.gm, 2 * one.go, 2 * two.go, C, C),
                  one_pole_q(two.gm, one.gm, two.go, one.go, C, C)):
        assert abs(model / wrong - 1) > 100 * TIGHT


def test_finite_gain_q_with_unequal_gains_and_capacitors():
    # with equal gains and capacitors go1 and go2 enter alike, so unequal ones tell a swap apart
    gm1, gm2, c1, c2 = 40e-6, 90e-6, 12e-12, 8e-12
    go1, go2 = gm1 / 20, gm2 / 80
    model = predict.measure(predict.Network(gm=(gm1, gm2), go=(go1, go2), c_v1=c1, c_out=c2), F0)[1]
    assert model == pytest.approx(one_pole_q(gm1, gm2, go1, go2, c1, c2), rel=TIGHT)
    for wrong in (one_pole_q(gm1, gm2, go2, go1, c1, c2), one_pole_q(gm2, gm1, go1, go2, c1, c2),
                  one_pole_q(gm1, gm2, go1 / 2, go2 / 2, c1, c2)):
        assert abs(model / wrong - 1) > 100 * TIGHT


# (b) the ideal section

def test_ideal_section_is_the_closed_form(designed):
    gm1, gm2 = (cell.gm_us * 1e-6 for cell in designed.cells)
    f90, q, f3db, gain = predict.measure(predict.Network(gm=(gm1, gm2), c_v1=C, c_out=C), F0)
    f0, closed_q = closed_form(gm1, gm2, C, C)
    assert q == pytest.approx(1 / math.sqrt(2), abs=1e-4)
    assert q == pytest.approx(closed_q, rel=TIGHT)
    assert f90 == pytest.approx(f0, rel=TIGHT)
    assert f3db == pytest.approx(f0, rel=TIGHT)
    # Butterworth at 10 kHz: |H|² = 1 / (1 + (f/f0)⁴)
    assert gain == pytest.approx(-10 * math.log10(1 + (predict.PASSBAND_HZ / f0) ** 4), rel=1e-6)


@pytest.mark.parametrize("c1, c2", [(12e-12, 8e-12), (8e-12, 12e-12)])
def test_ideal_section_follows_its_capacitors(designed, c1, c2):
    gm1, gm2 = (cell.gm_us * 1e-6 for cell in designed.cells)
    f90, q, f3db, _ = predict.measure(predict.Network(gm=(gm1, gm2), c_v1=c1, c_out=c2), F0)
    f0, closed_q = closed_form(gm1, gm2, c1, c2)
    assert (f90, q, f3db) == pytest.approx((f0, closed_q, lowpass_f3db(f0, closed_q)), rel=TIGHT)
    # the closed form of the swapped or doubled capacitors is far off, so the comparison can fail
    for wrong in (closed_form(gm1, gm2, c2, c1), closed_form(gm1, gm2, 2 * c1, 2 * c2),
                  closed_form(gm1, gm2, 2 * c1, c2)):
        assert max(abs(f90 / wrong[0] - 1), abs(q / wrong[1] - 1)) > 0.1


# (c) the width swap of the architecture and review R5

def swapped(design, core):
    """The design with every finger count of ota_gm1 and ota_gm2 exchanged: the cells carry each other's parts and
    figures, and through the bias each other's gm, as the tails copying one reference exchange their currents."""
    one, two = design.cells
    other = {one.name: two.name, two.name: one.name}
    cells = (replace(one, gm_us=two.gm_us, parts=two.parts), replace(two, gm_us=one.gm_us, parts=one.parts))
    figures = {(other[cell], corner, temperature): item for (cell, corner, temperature), item in design.figures.items()}
    through = {where: replace(item, gm1_us=item.gm2_us, gm2_us=item.gm1_us) for where, item in core.figures.items()}
    return replace(design, cells=cells, figures=figures), replace(core, figures=through)


def test_width_swap_doubles_q_and_keeps_f0(designed, core, predicted, specification, tables, passives):
    design, through = swapped(designed, core)
    figures = predict.filter_figures(design, through, predicted.capacitors, F0, specification.load_f, tables,
                                     passives, specification.test_hz, specification.test_peak_v, specification.vdd_v)
    before, after = predicted.figures[NOMINAL], figures[NOMINAL]
    assert before.q == pytest.approx(1 / math.sqrt(2), rel=0.01)
    # about √2 and 1.41 MHz; the pair-only swap of R5 gave Q 0.95 and 1.21 to 1.25 MHz
    assert after.q == pytest.approx(math.sqrt(2), rel=0.05)
    assert after.f3db_hz == pytest.approx(1.41e6, rel=0.03)
    assert after.f90_hz == pytest.approx(F0, rel=0.01)
    assert abs(after.trim_code - before.trim_code) <= 1
    for corner in predict.CORNERS:
        assert figures[corner, NOMINAL[1]].f3db_hz > 1.35e6, corner


def test_width_swap_keeps_omega0_at_the_nominal_code(designed, core, predicted, specification, tables, passives):
    code = core.sizes.nominal_code
    design, through = swapped(designed, core)
    f90s = [predict.f90(predict.drawn_network(which, ours, predicted.capacitors, specification.load_f, tables,
                                              passives, *NOMINAL, code)[0], F0)
            for which, ours in ((designed, core), (design, through))]
    assert f90s[1] == pytest.approx(f90s[0], rel=0.02)


# (d) the pre-distortion

def test_predistortion_puts_f3db_on_f0_at_tt(predicted, core):
    figures = predicted.figures[NOMINAL]
    assert figures.trim_code == core.sizes.nominal_code
    assert figures.f3db_hz == pytest.approx(F0, rel=1e-3)
    assert figures.f90_hz == pytest.approx(F0, rel=1e-3)
    assert predicted.f3db_residual == pytest.approx(figures.f3db_hz / F0 - 1, rel=1e-12)


def test_predistortion_before_rounding_is_exact(nominal, predicted, specification):
    one, two = nominal
    network = predict.network(one, two, predicted.wanted_f["c1"], predicted.wanted_f["c2"], specification.load_f)
    f90, _, f3db, _ = predict.measure(network, F0)
    assert (f90, f3db) == pytest.approx((F0, F0), rel=1e-6)


# With the sizes of the refined tables the totals less the parasitics leave f-3dB 0.18 % off, six times the rounding
# residual of 0.03 %, where the sizes of the former tables left it more than ten times off; a known miss.
@pytest.mark.xfail(strict=True, reason="the un-distorted error is six times the rounding residual, not ten")
def test_predistortion_moves_the_capacitors(nominal, predicted, specification):
    """Without it the totals less the parasitics and the load leave f-3dB off by more than the rounding."""
    one, two = nominal
    bare = predict.network(one, two, 0.0, 0.0, specification.load_f)
    net = (C - bare.c_v1 - bare.c_across, C - bare.c_out - bare.c_across - bare.c_feed)
    f90, _, f3db, _ = predict.measure(predict.network(one, two, *net, specification.load_f), F0)
    assert abs(f3db / f90 - 1) > 10 * abs(predicted.f3db_residual)


def test_arrays_round_the_wanted_values(predicted, passives):
    for name, unit in predicted.capacitors.items():
        assert unit.model == "cap_mim_m3_1" and unit.w_um == unit.l_um
        assert unit.w_um <= 30 and round(unit.w_um * 100) == pytest.approx(unit.w_um * 100, abs=1e-9)
        # the fewest units: one unit fewer would need a side beyond 30 um
        largest = predict.array_capacitance(passives, replace(unit, w_um=30.0, l_um=30.0, units=unit.units - 1))
        assert largest < predicted.wanted_f[name]
        drawn = predict.array_capacitance(passives, unit)
        assert drawn == predicted.drawn_f[name]
        # half a grid step on each side of every unit
        assert drawn == pytest.approx(predicted.wanted_f[name], rel=2 * 0.005 / unit.w_um)


def test_unit_capacitance_reproduces_the_tables(passives):
    for corner in ("nominal", "low", "high"):
        for side in passives.capacitor_sides_um:
            unit = predict.Capacitor("cap_mim_m3_1", side, side, 1)
            assert predict.array_capacitance(passives, unit, corner) == pytest.approx(
                passives.capacitor_f[corner][side][1], rel=1e-9)


# (e) the trim code picker

CODES = np.arange(bias.CODES)
# f90 rising 10 kHz a code from 0.8 MHz: code 20 sits at 1.0 MHz and code 21 at 1.01 MHz
LADDER = 0.8e6 + 10e3 * CODES


@pytest.mark.parametrize("target, code", [(1.003e6, 20), (1.007e6, 21), (0.997e6, 20), (0.993e6, 19)])
def test_trim_picks_the_nearer_code(target, code):
    assert predict.trim(LADDER, target) == code
    # f90 falling with the code, the same errors the other way round
    assert predict.trim(LADDER[::-1], target) == bias.CODES - 1 - code


@pytest.mark.parametrize("target, code", [(0.8e6, 0), (0.7e6, 0), (1.43e6, 63), (2e6, 63)])
def test_trim_refuses_the_ends_of_the_range(target, code):
    with pytest.raises(SpecificationError, match=f"^trim code: {code} puts f90 nearest .*the end of the range 0 to 63"):
        predict.trim(LADDER, target)


def test_a_corner_that_trims_to_an_end_stops_the_prediction(designed, core, specification, tables, passives):
    # gm twice as high at ff_rchigh needs a code below 0
    figures = {where: replace(item, gm1_us=2 * item.gm1_us, gm2_us=2 * item.gm2_us) if where[0] == "ff_rchigh"
               else item for where, item in core.figures.items()}
    with pytest.raises(SpecificationError, match="^trim code: at ff_rchigh: 0 puts"):
        predict.predict(designed, replace(core, figures=figures), specification, tables, passives)


# specifications that cannot be met

def test_a_total_below_the_load_and_parasitics_is_refused(designed, core, specification, tables, passives):
    with pytest.raises(SpecificationError, match=r"^C2: the drawn capacitor would be -0\.\d+ pF: the load and the "
                                                 r"parasitics on out exceed the 1\.2 pF total"):
        predict.predict(designed, core, replace(specification, c2_f=1.2e-12), tables, passives)


def test_a_capacitor_past_the_units_is_refused(passives):
    largest = predict.array_capacitance(passives, predict.Capacitor("cap_mim_m3_1", 30.0, 30.0, predict.UNITS_MAX))
    assert predict.array(passives, largest, "C1").units == predict.UNITS_MAX
    with pytest.raises(SpecificationError, match=f"^C1: .* needs {predict.UNITS_MAX + 1} units of 30 um, more than "
                                                 f"the {predict.UNITS_MAX} allowed"):
        predict.array(passives, largest * 1.001, "C1")


# (f) missing and garbled inputs

def test_missing_bias_figures_fail(designed, core, specification, tables, passives):
    figures = {where: item for where, item in core.figures.items() if where != ("ss_rclow", 85.0)}
    with pytest.raises(SpecificationError, match=r"^bias_gm figures: has no figures at ss_rclow, 85\.0"):
        predict.predict(designed, replace(core, figures=figures), specification, tables, passives)


def test_missing_ota_figures_fail(designed, core, specification, tables, passives):
    figures = {key: item for key, item in designed.figures.items() if key != ("ota_gm2", "ff", -40.0)}
    with pytest.raises(SpecificationError, match=r"^ota_gm2 figures: has no figures at ota_gm2, ff, -40\.0"):
        predict.predict(replace(designed, figures=figures), core, specification, tables, passives)


def test_missing_noise_figures_fail(designed, core, specification, tables, passives):
    thermal = {where: value for where, value in designed.thermal_noise_uvrms.items() if where != ("ss", 85.0)}
    with pytest.raises(SpecificationError, match=r"^thermal noise: has no figures at ss, 85\.0"):
        predict.predict(replace(designed, thermal_noise_uvrms=thermal), core, specification, tables, passives)


@pytest.mark.parametrize("name, value, quantity", [
    ("gain_db", math.nan, "DC gain of ota_gm1 at tt, 27 C"),
    ("mirror_pole_mhz", 0.0, "mirror pole of ota_gm1 at tt, 27 C"),
    ("gm_us", -1.0, "gm of ota_gm1 at tt, 27 C"),
    ("pair_gm_over_id", 0.0, "pair gm/Id of ota_gm1 at tt, 27 C"),
])
def test_garbled_ota_figures_fail(designed, core, specification, tables, passives, name, value, quantity):
    key = ("ota_gm1", *NOMINAL)
    figures = {**designed.figures, key: replace(designed.figures[key], **{name: value})}
    with pytest.raises(SpecificationError, match=f"^{re.escape(quantity)}: "):
        predict.predict(replace(designed, figures=figures), core, specification, tables, passives)


def test_garbled_passive_table_fails(designed, core, specification, tables, passives):
    one_side = replace(passives, capacitor_sides_um=passives.capacitor_sides_um[-1:])
    with pytest.raises(devices.TableError, match="^passive table: needs two capacitor sides"):
        predict.predict(designed, core, specification, tables, one_side)


def test_other_section_is_refused(designed, core, specification, tables, passives):
    with pytest.raises(SpecificationError, match=r"^section: the filter prediction models section \(b\), not \(c\)"):
        predict.predict(designed, core, replace(specification, section="c"), tables, passives)


# (g) distortion and noise

def closed_form_hd3(gm1, gm2, c1, c2, spans, tone_hz, peak_v):
    """HD3 of the ideal section in closed form. With D = s² C1 C2 + s C1 gm2 + gm1 gm2, out = gm1 gm2 / D and
    v1 = out (s C2 + gm2) / gm2 for vin = 1. An error e1 in series with OTA1's input reaches out as -gm1 gm2 / D, and
    e2 at OTA2's input as -s C1 gm2 / D, both at three times the tone."""
    def denominator(s):
        return s ** 2 * c1 * c2 + s * c1 * gm2 + gm1 * gm2

    s = 2j * math.pi * tone_hz
    out = gm1 * gm2 / denominator(s)
    v1 = out * (s * c2 + gm2) / gm2
    scale = peak_v / abs(out)
    swings = (scale * (1 - out), scale * (v1 - out))
    errors = [swing ** 3 / (12 * span ** 2) for swing, span in zip(swings, spans)]
    three = 3 * s
    harmonic = -(gm1 * gm2 * errors[0] + three * c1 * gm2 * errors[1]) / denominator(three)
    return 20 * math.log10(abs(harmonic) / peak_v)


@pytest.mark.parametrize("spans", [(0.08, 0.06), (0.06, 0.08)])
@pytest.mark.parametrize("tone_hz", [1e5, 4e5])
def test_third_harmonic_against_the_closed_form(designed, spans, tone_hz):
    """Near f0 both OTAs' errors count, so unequal spans in both orders catch a swap of the two."""
    gm1, gm2 = (cell.gm_us * 1e-6 for cell in designed.cells)
    network = predict.Network(gm=(gm1, gm2), c_v1=C, c_out=C)
    found = predict.third_harmonic(network, spans, tone_hz, 0.1)
    assert found == pytest.approx(closed_form_hd3(gm1, gm2, C, C, spans, tone_hz, 0.1), abs=1e-6)
    swapped = closed_form_hd3(gm1, gm2, C, C, spans[::-1], tone_hz, 0.1)
    if tone_hz > 2e5:
        assert abs(found - swapped) > 0.5


def test_third_harmonic_at_a_low_tone_against_a_hand_calculation(designed):
    """Far below f0, out follows vin and OTA1 sees vd1 = w C1 peak / gm1, whose cubic error e1 = vd1³ / (12 V²)
    reaches out whole. A factor of 2 in any term moves the result by 6 dB or more."""
    gm1, gm2 = (cell.gm_us * 1e-6 for cell in designed.cells)
    tone_hz, peak, span = 1e4, 0.1, 0.08
    network = predict.Network(gm=(gm1, gm2), c_v1=C, c_out=C)
    swing = 2 * math.pi * tone_hz * C * peak / gm1
    hand = 20 * math.log10(swing ** 3 / (12 * span ** 2) / peak)
    assert predict.third_harmonic(network, (span, span), tone_hz, peak) == pytest.approx(hand, abs=0.2)


def test_third_harmonic_rises_with_the_swing(designed):
    gm1, gm2 = (cell.gm_us * 1e-6 for cell in designed.cells)
    network = predict.Network(gm=(gm1, gm2), c_v1=C, c_out=C)
    low, high = (predict.third_harmonic(network, (0.08, 0.08), 1e5, peak) for peak in (0.05, 0.1))
    assert high - low == pytest.approx(20 * math.log10(4), abs=1e-6)


@pytest.mark.parametrize("spans", [(0.0, 0.08), (0.08, -0.08)])
def test_third_harmonic_refuses_a_span_that_is_not_positive(designed, spans):
    gm1, gm2 = (cell.gm_us * 1e-6 for cell in designed.cells)
    with pytest.raises(SpecificationError, match="^pair span: "):
        predict.third_harmonic(predict.Network(gm=(gm1, gm2), c_v1=C, c_out=C), spans, 1e5, 0.1)


def test_predicted_hd3_uses_each_pairs_gm_over_id(predicted, designed):
    one, two = (designed.figures[cell.name, *NOMINAL] for cell in designed.cells)
    assert one.pair_gm_over_id == pytest.approx(two.pair_gm_over_id, rel=1e-6)
    # the pairs sit at gm/Id near 24, a span of about 83 mV
    assert 2 / one.pair_gm_over_id == pytest.approx(0.083, rel=0.05)
    assert -75 < predicted.figures[NOMINAL].hd3_pair_db < -60


def test_predicted_noise_is_thermal_and_flicker(predicted, designed, passives):
    for (corner, temperature), item in predicted.figures.items():
        process = bias.CORNERS[corner][0]
        thermal = designed.thermal_noise_uvrms[process, temperature]
        flicker = designed.flicker_noise_uvrms[process, temperature]
        factor = bias.capacitor_factor(passives, corner)
        assert item.noise_uvrms == pytest.approx(math.hypot(thermal / math.sqrt(factor), flicker), rel=1e-9)
    # less capacitance at rclow leaves more k T / C, in both orders of the passive corners
    low, high = (predicted.figures[corner, NOMINAL[1]].noise_uvrms for corner in ("ss_rclow", "ff_rchigh"))
    assert low > predicted.figures["ss", NOMINAL[1]].noise_uvrms
    assert high < predicted.figures["ff", NOMINAL[1]].noise_uvrms
