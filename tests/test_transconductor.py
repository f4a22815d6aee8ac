import math
import os
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from zarif_sizer import devices, emit, transconductor
from zarif_sizer.errors import SpecificationError

ROOT = Path(__file__).resolve().parent.parent
BUDGET = transconductor.Budget()
NEED = BUDGET.swing_v + BUDGET.window_spare_v
SWEEP = transconductor._sweep()
LEVEL = 50e-6
# one millivolt past a limit
PAST = 1e-3


def plateau(low, high, edge=0.02):
    """gm that is flat at LEVEL and ramps to zero so that it crosses 95 % of LEVEL exactly at low and high."""
    fraction = BUDGET.window_gm_fraction
    rising = np.clip((SWEEP - (low - fraction * edge)) / edge, 0.0, 1.0)
    falling = np.clip(((high + fraction * edge) - SWEEP) / edge, 0.0, 1.0)
    return LEVEL * np.minimum(rising, falling)


def every(gm):
    return np.ones(gm.shape, dtype=bool)


# device current

@pytest.mark.parametrize("shape", [(), (1,), (3,)])
def test_device_current_off_the_table_is_nought_and_invalid(tables, shape):
    nfet = tables[devices.MODELS[0]]
    vgs, vsb = np.full(shape, 0.6), np.full(shape, 0.1)
    current, valid = transconductor._device_current(nfet, "tt", 27.0, 1.0, vgs, np.full(shape, 0.3), vsb)
    assert np.shape(current) == np.shape(valid) == shape and np.all(valid)
    assert np.array_equal(current, nfet.current("tt", 27.0, 1.0, vgs, np.full(shape, 0.3), vsb))
    beyond = np.full(shape, nfet.vds[-1] + 1e-6)
    current, valid = transconductor._device_current(nfet, "tt", 27.0, 1.0, vgs, beyond, vsb)
    assert np.shape(current) == np.shape(valid) == shape and not np.any(valid) and not np.any(current)
    with pytest.raises(devices.TableError):
        transconductor._device_current(nfet, "tt", 27.0, 1.0, vgs, np.full(shape, math.nan), vsb)


# window edges

def test_window_finds_both_edges():
    low, high = transconductor.window(SWEEP, plateau(0.62, 1.01), every(SWEEP), 0.8, BUDGET.window_gm_fraction)
    assert low == pytest.approx(0.62, abs=1e-9)
    assert high == pytest.approx(1.01, abs=1e-9)


def test_window_runs_to_the_sweep_end_where_gm_holds():
    gm = np.full(SWEEP.shape, LEVEL)
    assert transconductor.window(SWEEP, gm, every(gm), 0.8, 0.95) == (SWEEP[0], SWEEP[-1])


def test_unsolved_points_count_as_fallen():
    gm = np.full(SWEEP.shape, LEVEL)
    valid = SWEEP < 0.9
    low, high = transconductor.window(SWEEP, gm, valid, 0.8, 0.95)
    assert low == SWEEP[0]
    assert 0.89 < high < 0.9


def test_window_is_taken_against_gm_at_vcm():
    # gm rises by 10 % across the sweep, so a low VCM sees more of the sweep above its own gm
    gm = LEVEL * (1 + 0.1 * (SWEEP - SWEEP[0]) / (SWEEP[-1] - SWEEP[0]))
    low, _ = transconductor.window(SWEEP, gm, every(gm), 1.0, 0.95)
    reference = 1 + 0.1 * 0.7 / 0.9
    assert low == pytest.approx(0.3 + (0.95 * reference - 1) / 0.1 * 0.9, abs=1e-6)


@pytest.mark.parametrize("vcm", [SWEEP[0], SWEEP[-1], 0.1, 1.5])
def test_window_refuses_vcm_outside_the_sweep(vcm):
    with pytest.raises(SpecificationError, match="^VCM: "):
        transconductor.window(SWEEP, plateau(0.6, 1.0), every(SWEEP), vcm, 0.95)


def test_window_refuses_vcm_without_gm():
    with pytest.raises(SpecificationError, match="^window: "):
        transconductor.window(SWEEP, plateau(0.6, 0.7), every(SWEEP), 0.9, 0.95)


# the window check at each end

@pytest.mark.parametrize("low, high", [
    pytest.param(0.815 - NEED + PAST, 1.1, id="low end just past"),
    pytest.param(0.5, 0.815 + NEED - PAST, id="high end just past"),
])
def test_window_just_past_an_end_is_refused(low, high):
    with pytest.raises(SpecificationError, match=r"^common-mode window: at ss, -40 C the window is "):
        transconductor.check_window("ss, -40 C", low, high, 0.815, BUDGET)


@pytest.mark.parametrize("low, high", [
    pytest.param(0.815 - NEED - PAST, 1.1, id="low end just inside"),
    pytest.param(0.5, 0.815 + NEED + PAST, id="high end just inside"),
])
def test_window_just_inside_both_ends_passes(low, high):
    transconductor.check_window("ss, -40 C", low, high, 0.815, BUDGET)


def test_window_error_names_the_figures():
    with pytest.raises(SpecificationError) as caught:
        transconductor.check_window("ff, 85 C", 0.70, 0.90, 0.80, BUDGET)
    assert "0.700 to 0.900 V" in str(caught.value)
    assert "VCM 0.800 V" in str(caught.value)
    assert "130 mV" in str(caught.value)


# VCM and the worst corner

def test_vcm_sits_in_the_middle_of_the_narrowest_window():
    windows = {"wide": (SWEEP, plateau(0.60, 1.00), every(SWEEP)),
               "narrow": (SWEEP, plateau(0.62, 0.95), every(SWEEP))}
    vcm, margin, corner = transconductor.choose_vcm(windows, BUDGET)
    assert vcm == pytest.approx(0.785, abs=1e-9)
    assert margin == pytest.approx(0.785 - NEED - 0.62, abs=1e-6)
    assert corner == "narrow"


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_vcm_names_the_binding_corner_in_either_order(order):
    shapes = {"first": plateau(0.60, 1.00), "second": plateau(0.66, 0.98)}
    windows = {label: (SWEEP, shapes[label], every(SWEEP)) for label in order}
    vcm, margin, corner = transconductor.choose_vcm(windows, BUDGET)
    assert corner == "second"
    assert vcm == pytest.approx(0.82, abs=1e-9)
    assert margin == pytest.approx(0.03, abs=1e-6)


def test_windows_too_narrow_give_a_negative_margin():
    windows = {"ss, -40 C": (SWEEP, plateau(0.70, 0.90), every(SWEEP))}
    _, margin, corner = transconductor.choose_vcm(windows, BUDGET)
    assert margin == pytest.approx(-0.03, abs=1e-6)
    assert corner == "ss, -40 C"


@pytest.mark.parametrize("table, greatest, least", [
    ({"tt": 1.0, "ff": 3.0, "ss": 2.0}, "ff", "tt"),
    ({"ss": 2.0, "ff": 1.0, "tt": 3.0}, "tt", "ff"),
])
def test_worst_corner_in_either_order(table, greatest, least):
    assert transconductor.greatest(table) == greatest
    assert transconductor.least(table) == least


def test_worst_corner_of_nothing_is_refused():
    with pytest.raises(SpecificationError):
        transconductor.greatest({})
    with pytest.raises(SpecificationError):
        transconductor.least({})


# budgets of the verification, just past and just inside

def nudged(design, cell, corner, temperature, **changes):
    figures = dict(design.figures)
    figures[cell, corner, temperature] = replace(figures[cell, corner, temperature], **changes)
    return replace(design, figures=figures)


@pytest.mark.parametrize("name, past, inside, where", [
    ("pair_gm_over_id", BUDGET.gm_over_id_min - 0.01, BUDGET.gm_over_id_min + 0.01, ("ff", 85.0)),
    ("gain_db", BUDGET.gain_min_db + BUDGET.gain_allowance_db - 0.01,
     BUDGET.gain_min_db + BUDGET.gain_allowance_db + 0.01, ("tt", -40.0)),
    ("mirror_pole_mhz", BUDGET.mirror_pole_min_f0 - 0.01, BUDGET.mirror_pole_min_f0 + 0.01, ("ff", 27.0)),
    ("mirror_vsg_v", BUDGET.mirror_vsg_max_v + 0.001, BUDGET.mirror_vsg_max_v - 0.001, BUDGET.mirror_vsg_corner),
])
def test_verify_each_budget_just_past_and_just_inside(designed, name, past, inside, where):
    failing = nudged(designed, "ota_gm2", *where, **{name: past})
    problems = transconductor.verify(failing, 1e6, BUDGET)
    assert len(problems) == 1
    assert problems[0].startswith(f"ota_gm2 at {where[0]}, {where[1]:g} C: ")
    assert transconductor.verify(nudged(designed, "ota_gm2", *where, **{name: inside}), 1e6, BUDGET) == []


@pytest.mark.parametrize("name, offset", [("window_low_v", -NEED + PAST), ("window_high_v", NEED - PAST)])
@pytest.mark.parametrize("where", BUDGET.window_corners)
def test_verify_window_just_past_each_end(designed, name, offset, where):
    failing = nudged(designed, "ota_gm1", *where, **{name: designed.vcm_v + offset})
    problems = transconductor.verify(failing, 1e6, BUDGET)
    assert len(problems) == 1 and "window" in problems[0]


def test_verify_flicker_just_past(designed):
    corner = ("ss", 85.0)
    flicker = {**designed.flicker_noise_uvrms, corner: BUDGET.flicker_max_uvrms + 0.01}
    problems = transconductor.verify(replace(designed, flicker_noise_uvrms=flicker), 1e6, BUDGET)
    assert problems == [f"filter at ss, 85 C: flicker noise {BUDGET.flicker_max_uvrms + 0.01:.1f} uVrms is above "
                        f"{BUDGET.flicker_max_uvrms:g} uVrms"]


# the sized design

def test_design_meets_every_budget(designed):
    assert transconductor.verify(designed, 1e6, BUDGET) == []


def test_ota2_repeats_ota1_doubled(designed):
    one, two = (cell.parts for cell in designed.cells)
    for part in emit.OTA_PARTS:
        assert two[part] == replace(one[part], fingers=2 * one[part].fingers)


def test_gm_at_vcm_is_the_target_at_tt(designed, section_b):
    for cell, target in zip(designed.cells, section_b.gm):
        assert designed.figures[cell.name, "tt", 27.0].gm_us == pytest.approx(target * 1e6, rel=1e-5)


def test_committed_sizes_are_the_design(designed):
    text = emit.sizes_text(designed, "specs/gmc_lpf.toml")
    committed = (ROOT / "design" / "gmc_lpf.sizes.toml").read_text()
    # the transconductors come first, and the bias core after them is held by the bias tests
    assert committed.startswith(text)
    assert committed[len(text):].lstrip().startswith("# The bias core")
    sizes = emit.read_sizes(ROOT / "design" / "gmc_lpf.sizes.toml")
    assert sizes.vcm_v == pytest.approx(designed.vcm_v, abs=5e-4)


KEPT_LOWER_END_V = 0.65


def test_window_rows_hold_vcm_with_its_spare(designed):
    configuration = tomllib.loads((ROOT / "signoff" / "gmc_lpf.toml").read_text())
    rows = {row["name"]: row for row in configuration["spec"] if row["name"].startswith("window_")}
    assert set(rows) == {"window_low1", "window_high1", "window_low2", "window_high2"}
    # The lower ends keep the limit set for the former VCM, which lies below VCM - NEED now; the upper ends follow VCM.
    for name, row in rows.items():
        if "low" in name:
            assert row["max"] == pytest.approx(KEPT_LOWER_END_V, abs=1e-9)
            assert KEPT_LOWER_END_V <= designed.vcm_v - NEED
        else:
            assert row["min"] == pytest.approx(designed.vcm_v + NEED, abs=1e-9)


def test_scale_refuses_a_ratio_that_splits_fingers(designed):
    with pytest.raises(SpecificationError, match=r"^ota_gm2\.(pair|mirror|tail): gm ratio 1\.01 times "):
        transconductor.scale(designed.cells[0].parts, 1.01, "ota_gm2")


def test_design_that_cannot_hold_the_window_names_the_corner(tables, section_b):
    narrow = replace(BUDGET, window_spare_v=0.2)
    with pytest.raises(SpecificationError, match=r"^common-mode window: .* short at (ss|ff|tt), -?\d+ C"):
        transconductor.design(section_b.gm, 1e6, section_b, 1.2, tables, narrow)


# second calculations

def test_gm_and_gain_against_the_device_points(designed, tables):
    """gm of the OTA is the harmonic mean of the input devices' gm, which carry unequal currents with the output held
    at VCM, times (1 + m) / 2 for the mirror's loss m; the gain is that gm over the output devices' gds."""
    cell = designed.cells[0]
    pair, mirror = cell.parts["pair"], cell.parts["mirror"]
    nfet, pfet = tables[devices.MODELS[0]], tables[devices.MODELS[1]]
    solved = transconductor.operate(tables, cell.parts, designed.finger_current_ua * 1e-6, "tt", 27.0,
                                    [designed.vcm_v], 1.2)
    source, node = solved.tail[0], solved.mirror[0]
    vcm = designed.vcm_v
    output = nfet.point("tt", 27.0, pair.l_um, vcm - source, vcm - source, source)
    diode_side = nfet.point("tt", 27.0, pair.l_um, vcm - source, node - source, source)
    load = pfet.point("tt", 27.0, mirror.l_um, 1.2 - node, 1.2 - vcm)
    diode = pfet.point("tt", 27.0, mirror.l_um, 1.2 - node, 1.2 - node)
    loss = load.gm / (diode.gm + diode.gds + pair.fingers / mirror.fingers * diode_side.gds)
    gm = pair.fingers * 2 * output.gm * diode_side.gm / (output.gm + diode_side.gm) * (1 + loss) / 2
    gain = gm / (pair.fingers * output.gds + mirror.fingers * load.gds)
    figures = designed.figures[cell.name, "tt", 27.0]
    assert figures.gm_us == pytest.approx(float(gm) * 1e6, rel=0.03)
    assert figures.gain_db == pytest.approx(20 * math.log10(float(gain)), abs=0.5)


def test_thermal_noise_against_n_k_t_over_c(designed):
    """With C1 = C2 the in-band noise is (0.78 n1 + 0.22 n2) k T / C, the OTA1 share lowpass and the OTA2
    share bandpass shaped; 0.78 and 0.22 are the Butterworth shares below f0 (the design review)."""
    lowpass = (math.pi / (2 * math.sqrt(2)))
    below_f0 = 0.8670
    share_one = (below_f0 - 1e-3) / lowpass
    share_two = 1 - below_f0 / lowpass
    for (corner, temperature), figure in designed.thermal_noise_uvrms.items():
        n1, n2 = designed.excess_factors[corner, temperature]
        hand = math.sqrt((share_one * n1 + share_two * n2) * devices.thermal_energy(temperature) / 10e-12)
        assert figure == pytest.approx(hand * 1e6, rel=0.03), (corner, temperature)


def test_thermal_noise_against_the_design_review_figure(designed):
    """The review budgets n = 5, 49 uVrms at 85 C; the tables give a smaller n, well inside a factor of 2."""
    review = math.sqrt(5 * devices.thermal_energy(85.0) / 10e-12) * 1e6
    assert review == pytest.approx(49.7, abs=0.1)
    worst = designed.thermal_noise_uvrms[transconductor.greatest(designed.thermal_noise_uvrms)]
    assert 0.6 * review < worst <= review


@pytest.mark.parametrize("frequency, pole, transit, expected", [
    (1e6, math.inf, 0.0, 0.0),
    (1e6, math.inf, 1e-9, -0.36),
    (1e6, 1e6, 0.0, math.degrees(math.atan(0.5) - math.atan(1.0))),
    (1e6, 50e6, 1e-9, math.degrees(math.atan(0.01) - math.atan(0.02)) - 0.36),
])
def test_excess_phase_of_doublet_and_transit(frequency, pole, transit, expected):
    assert transconductor.excess_phase(frequency, pole, transit) == pytest.approx(expected, abs=1e-9)


# tail matching

KIT_MODELS = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_global.spice"


@pytest.mark.parametrize("model", devices.MODELS)
def test_threshold_mismatch_is_the_kit_value(model):
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT_MODELS).is_file():
        pytest.fail(f"the kit's {KIT_MODELS} is missing under PDK_ROOT")
    text = (Path(root) / KIT_MODELS).read_text()
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*([0-9.eE+-]+)", text)
    assert found, f"the kit names no threshold mismatch of {model}"
    assert devices.THRESHOLD_MISMATCH_V_UM[model] == float(found.group(1))


def test_tail_ratio_sigma_against_hand_calculation(designed, tables):
    """Pelgrom's law for two tails of area A and 2A: sigma = (gm/Id) A_vt sqrt(1/A + 1/2A)."""
    tail = designed.cells[0].parts["tail"]
    current = designed.finger_current_ua * 1e-6
    nfet = tables["nfet_01v8_lvt"]
    gate = nfet.gate_voltage(*transconductor.NOMINAL, tail.l_um, current, nfet.saturation_vds)
    point = nfet.point(*transconductor.NOMINAL, tail.l_um, gate, nfet.saturation_vds)
    area = tail.w_um * tail.l_um * tail.fingers
    hand = point.gm / point.id * 5.456e-3 * math.sqrt(1 / area + 1 / (2 * area))
    assert transconductor.tail_ratio_sigma(tables, tail, current, 2) == pytest.approx(hand, rel=1e-6)
    quadrupled = replace(tail, fingers=4 * tail.fingers)
    assert transconductor.tail_ratio_sigma(tables, quadrupled, current, 2) == pytest.approx(hand / 2, rel=1e-6)


def test_design_tail_meets_the_matching_budget(designed, tables):
    tail = designed.cells[0].parts["tail"]
    sigma = transconductor.tail_ratio_sigma(tables, tail, designed.finger_current_ua * 1e-6, 2)
    assert sigma <= BUDGET.tail_ratio_sigma_max


def placed(designed):
    cell = designed.cells[0]
    return dict(cell.parts), designed.finger_current_ua * 1e-6, designed.vcm_v, 0.0


def test_matched_tail_keeps_the_design_tail_at_its_own_sigma(designed, tables):
    """With the budget just above the design tail's sigma the search still stops at the design tail."""
    tail = designed.cells[0].parts["tail"]
    sigma = transconductor.tail_ratio_sigma(tables, tail, designed.finger_current_ua * 1e-6, 2)
    budget = replace(BUDGET, tail_ratio_sigma_max=sigma * (1 + PAST))
    parts = transconductor._matched_tail(tables, placed(designed), designed.cells[0].gm_us * 1e-6, 1.2, budget, 2)[0]
    assert parts["tail"] == tail


def test_matched_tail_out_of_reach_is_refused(designed, tables):
    budget = replace(BUDGET, tail_ratio_sigma_max=1e-4)
    with pytest.raises(SpecificationError, match="^tail ratio: no tail of up to"):
        transconductor._matched_tail(tables, placed(designed), designed.cells[0].gm_us * 1e-6, 1.2, budget, 2)
