import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from zarif_sizer import bias, devices, emit
from zarif_sizer.errors import SpecificationError

from test_devices import simulate
from test_ota_bench import kit_library

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "bias_gm.spice"
VDD = 1.2
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PORTS = ["vbn1", "vbn2", *(f"trim[{bit}]" for bit in reversed(range(emit.TRIM_BITS))), "vdd", "vss"]
BUDGET = bias.Budget()
# just past a budget, relative
STEP = 1e-3
# a code error of a hundredth of a code either side of where the rounding turns over
MARGIN = 0.01


# sizing the bias core takes over a minute, so every test of the module shares one design
@pytest.fixture(scope="module")
def design(bias_design):
    return bias_design


# gm R of the core

def test_inversion_limits_for_a_ratio_of_four():
    assert bias.weak_inversion_gm_r(4) == pytest.approx(1.3863, abs=1e-4)
    assert bias.strong_inversion_gm_r(4) == pytest.approx(1.0)
    assert bias.weak_inversion_gm_r(1) == bias.strong_inversion_gm_r(1) == 0


def test_predicted_gm_r_lies_between_the_inversion_limits(design):
    weak, strong = bias.weak_inversion_gm_r(design.ratio), bias.strong_inversion_gm_r(design.ratio)
    # ln K is the larger for every K above 1, since ln x > 1 - 1/x
    assert weak > strong
    assert set(design.figures) == {(corner, temperature) for corner in bias.CORNERS
                                   for temperature in bias.TEMPERATURES_C}
    for where, figures in design.figures.items():
        assert strong < figures.gm_r < weak, where


def check_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; make netlists writes it")
    lines = NETLIST.read_text().splitlines()
    header = next((line.split() for line in lines if line.lower().startswith(".subckt bias_gm ")), None)
    assert header, "the netlist has no bias_gm subcircuit"
    assert header[2:] == PORTS
    for device in ("XMN1", "XMN2"):
        assert any(line.split()[:1] == [device] and NFET in line.split() for line in lines), \
            f"the netlist has no {device} of {NFET}"


def parameter(device, name):
    return f"@m.xbias.x{device}.m{NFET}[{name}]"


def operating_point_deck(library, code, temperature):
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {VDD * ((code >> bit) & 1):g}" for bit in range(emit.TRIM_BITS))
    ports = " ".join(f"trim{bit}" for bit in reversed(range(emit.TRIM_BITS)))
    return f"""* bias_gm core at code {code}
.lib {library} tt
.temp {temperature:g}
.include {NETLIST}
vdd vdd 0 {VDD:g}
{trims}
xbias vbn1 vbn2 {ports} vdd 0 bias_gm
.control
set num_threads=1
op
let core_gm = {parameter("mn1", "gm")}
let core_id = {parameter("mn1", "id")}
let string_id = {parameter("mn2", "id")}
let source_v = v(xbias.s)
print core_gm core_id string_id source_v
.endc
.end
"""


def test_core_against_ngspice(design, tmp_path):
    """gm R and the current of the core at the nominal code at tt, 27 C, against the kit's models."""
    check_netlist()
    library = kit_library()
    deck = operating_point_deck(library, design.sizes.nominal_code, bias.NOMINAL[1])
    found = simulate(deck, tmp_path / "op", library)
    for name in ("core_gm", "core_id", "string_id", "source_v"):
        assert name in found, f"the core deck printed no {name}"
    predicted = design.figures[bias.NOMINAL]
    # the string carries the current of the wide device, not that of MN1
    gm_r = found["core_gm"] * found["source_v"] / found["string_id"]
    # 5 % fails a factor of 2 and leaves room for the grid of the tables
    assert gm_r == pytest.approx(predicted.gm_r, rel=0.05)
    assert found["core_id"] * 1e6 == pytest.approx(predicted.core_current_ua, rel=0.05)


# trim code

def error_at(design, shift):
    """The gm error whose code lies `shift` codes above the nominal code."""
    sizes = design.sizes
    return ((sizes.resistance_ohm - shift * sizes.lsb_ohm) / sizes.resistance_ohm) ** design.exponent - 1


def test_zero_error_keeps_the_nominal_code(design):
    assert bias.code_for(design, 0.0) == design.sizes.nominal_code


@pytest.mark.parametrize("error", [0.05, 0.2])
def test_gm_too_high_lowers_the_code(design, error):
    assert bias.code_for(design, error) < design.sizes.nominal_code


@pytest.mark.parametrize("error", [-0.05, -0.2])
def test_gm_too_low_raises_the_code(design, error):
    assert bias.code_for(design, error) > design.sizes.nominal_code


@pytest.mark.parametrize("shift", [-3, -1, 1, 5])
def test_code_follows_the_error(design, shift):
    assert bias.code_for(design, error_at(design, shift)) == design.sizes.nominal_code + shift


def code_ends(design):
    """The code shifts at which the rounding leaves codes 0 and 63."""
    nominal = design.sizes.nominal_code
    return -nominal - 0.5, bias.CODES - 1 - nominal + 0.5


def test_errors_just_inside_the_range_give_its_ends(design):
    low, high = code_ends(design)
    assert bias.code_for(design, error_at(design, low + MARGIN)) == 0
    assert bias.code_for(design, error_at(design, high - MARGIN)) == bias.CODES - 1


@pytest.mark.parametrize("end", [0, 1], ids=["below-0", "above-63"])
def test_errors_past_the_range_are_refused(design, end):
    low, high = code_ends(design)
    shift = (low - MARGIN, high + MARGIN)[end]
    with pytest.raises(SpecificationError, match=f"^gm error: .*the codes 0 to {bias.CODES - 1}$"):
        bias.code_for(design, error_at(design, shift))


# budgets

def one_corner(design, where=bias.NOMINAL, **changes):
    return {where: replace(design.figures[bias.NOMINAL], **changes)}


PAST = [
    pytest.param("largest_step", BUDGET.step_max * (1 + STEP),
                 f"the largest trim step is .*, above {BUDGET.step_max:.0%}", id="largest-step"),
    pytest.param("core_vds_v", BUDGET.core_vds_min_v * (1 - STEP),
                 f"the core devices see .* mV of drain voltage, below {BUDGET.core_vds_min_v * 1e3:.0f} mV",
                 id="core-vds"),
    pytest.param("least_step", 0.0, "gm does not rise at every code", id="least-step-0"),
    pytest.param("least_step", -STEP, "gm does not rise at every code", id="least-step-negative"),
    pytest.param("least_code_ratio", BUDGET.least_code_ratio_max * (1 + STEP),
                 f"gm at code 0 is .* of the nominal, above {BUDGET.least_code_ratio_max:g}", id="least-code-ratio"),
    pytest.param("greatest_code_ratio", BUDGET.greatest_code_ratio_min * (1 - STEP),
                 f"gm at code 63 is .* of the nominal, below {BUDGET.greatest_code_ratio_min:g}",
                 id="greatest-code-ratio"),
]


def test_design_meets_its_budgets(design):
    assert bias.verify(design, BUDGET) == []


@pytest.mark.parametrize("figure, value, message", PAST)
def test_budget_just_missed(design, figure, value, message):
    problems = bias.verify(replace(design, figures=one_corner(design, **{figure: value})), BUDGET)
    assert len(problems) == 1, problems
    assert re.match(f"^tt, 27 C: {message}", problems[0]), problems[0]


@pytest.mark.parametrize("figure, value", [
    pytest.param("largest_step", BUDGET.step_max * (1 - STEP), id="largest-step"),
    pytest.param("largest_step", BUDGET.step_max, id="largest-step-at"),
    pytest.param("least_step", STEP, id="least-step"),
    pytest.param("core_vds_v", BUDGET.core_vds_min_v, id="core-vds-at"),
    pytest.param("least_code_ratio", BUDGET.least_code_ratio_max * (1 - STEP), id="least-code-ratio"),
    pytest.param("greatest_code_ratio", BUDGET.greatest_code_ratio_min * (1 + STEP), id="greatest-code-ratio"),
])
def test_budget_just_met(design, figure, value):
    assert bias.verify(replace(design, figures=one_corner(design, **{figure: value})), BUDGET) == []


@pytest.mark.parametrize("failing_first", [True, False], ids=["failing-first", "failing-last"])
@pytest.mark.parametrize("figure, value, message", PAST)
def test_budget_names_the_corner_that_misses(design, figure, value, message, failing_first):
    failing = one_corner(design, ("ss", -40.0), **{figure: value})
    passing = one_corner(design, ("ff", 85.0))
    figures = {**failing, **passing} if failing_first else {**passing, **failing}
    problems = bias.verify(replace(design, figures=figures), BUDGET)
    assert len(problems) == 1, problems
    assert re.match(f"^ss, -40 C: {message}", problems[0]), problems[0]


# coverage of the corners by the trim

SPARE, TOP = BUDGET.spare_codes, bias.CODES - 1 - BUDGET.spare_codes
# fast part's code, slow part's code, message
COVERAGE_PAST = [
    pytest.param((SPARE - MARGIN, 30.0), f"a part 3 sigma fast needs code {SPARE - MARGIN:.2f}, below {SPARE}",
                 id="fast-below-spare"),
    pytest.param((30.0, TOP + MARGIN), f"a part 3 sigma slow needs code {TOP + MARGIN:.2f}, above {TOP}",
                 id="slow-above-spare"),
]


def coverage(design, corner, codes):
    return replace(design, coverage={**design.coverage, corner: codes})


def test_coverage_keeps_the_spare_codes(design):
    assert set(design.coverage) == set(bias.CORNERS)
    for corner, (fast, slow) in design.coverage.items():
        assert SPARE <= fast < slow <= TOP, corner


@pytest.mark.parametrize("codes, message", COVERAGE_PAST)
def test_coverage_just_missed(design, codes, message):
    problems = bias.verify(coverage(design, "ss_rclow", codes), BUDGET)
    assert len(problems) == 1, problems
    assert problems[0] == f"ss_rclow, 27 C: {message}"


@pytest.mark.parametrize("codes", [(SPARE, 30.0), (30.0, TOP)], ids=["fast-at-spare", "slow-at-spare"])
def test_coverage_just_met(design, codes):
    assert bias.verify(coverage(design, "ff_rchigh", codes), BUDGET) == []


@pytest.mark.parametrize("failing_first", [True, False], ids=["failing-first", "failing-last"])
@pytest.mark.parametrize("codes, message", COVERAGE_PAST)
def test_coverage_names_the_corner_that_misses(design, codes, message, failing_first):
    others = {corner: value for corner, value in design.coverage.items() if corner != "ff"}
    table = {"ff": codes, **others} if failing_first else {**others, "ff": codes}
    problems = bias.verify(replace(design, coverage=table), BUDGET)
    assert problems == [f"ff, 27 C: {message}"]


def test_coverage_not_predicted_is_a_miss(design):
    assert bias.verify(replace(design, coverage={}), BUDGET) == ["the trim's coverage of the corners was not predicted"]


@pytest.mark.parametrize("order", [1, -1], ids=["as-listed", "reversed"])
def test_span_takes_the_greatest_and_least_string_over_the_corners(monkeypatch, passives, order):
    """With the string taken as 1/gm and no passive factor, the span runs from the least gm moved down to the
    greatest moved up, whichever order the corners come in."""
    monkeypatch.setattr(bias, "_resistance_for", lambda tables, parts, cells, gm, *rest: 1 / gm)
    monkeypatch.setattr(bias, "passive_factor", lambda passives, corner, temperature: 1.0)
    wanted = dict(list({"ss_rclow": 0.8, "tt": 1.0, "ff_rchigh": 1.25}.items())[::order])
    highest, lowest = bias._span(None, passives, None, None, wanted, 0.05, 0.78, VDD, 0.77, BUDGET)
    assert highest == pytest.approx(np.exp(0.15) / 0.8)
    assert lowest == pytest.approx(np.exp(-0.15) / 1.25)


def test_span_solves_the_corners_of_a_process_together(monkeypatch, passives):
    calls = []

    def resistance_for(tables, parts, cells, gm, corner, *rest):
        calls.append((corner, len(gm)))
        return 1 / gm

    monkeypatch.setattr(bias, "_resistance_for", resistance_for)
    wanted = {corner: 1.0 + 0.1 * index for index, corner in enumerate(bias.CORNERS)}
    highest, lowest = bias._span(None, passives, None, None, wanted, 0.0, 0.78, VDD, 0.77, BUDGET)
    assert calls == [("tt", 2), ("ss", 4), ("ff", 4)]
    assert lowest < highest


def test_resistance_for_each_gm_of_an_array_is_the_one_found_alone(design, designed, tables):
    cells = tuple(cell.parts for cell in designed.cells)
    where = ("ss", 27.0, designed.vcm_v, VDD, bias.divided_vcm(design.sizes, VDD))
    wanted = np.array([0.96, 1.04]) * designed.cells[0].gm_us * 1e-6
    together = bias._resistance_for(tables, design.sizes.parts, cells, wanted, *where)
    for gm, resistance in zip(wanted.tolist(), together.tolist()):
        alone = bias._resistance_for(tables, design.sizes.parts, cells, gm, *where)
        assert isinstance(alone, float) and alone == resistance


@pytest.mark.parametrize("failing", [(), (("ff", 27.0), ("ss_rclow", -40.0))], ids=["none", "two"])
def test_grouped_solves_each_process_once_and_names_the_first_failure(failing):
    calls = []

    def solve(group):
        calls.append(group)
        for item in group:
            if item in failing:
                raise SpecificationError("item", f"{item[0]} at {item[1]:g} C fails")
        return [f"{corner} {temperature:g}" for corner, temperature in group]

    items = [(corner, temperature) for corner in bias.CORNERS for temperature in bias.TEMPERATURES_C]
    if not failing:
        solved = bias._grouped(solve, items, bias._process)
        assert solved == {item: f"{item[0]} {item[1]:g}" for item in items}
        assert len(calls) == 9 and [("ss", -40.0), ("ss_rclow", -40.0)] in calls
        return
    with pytest.raises(SpecificationError, match="ff at 27 C fails"):
        bias._grouped(solve, items, bias._process)


# gate voltage read off the gate grid

def gate_voltage_through_current(model, corner, temperature, length, current, vds=None, vsb=0.0, clip=False):
    """bias.gate_voltage with the grid read one gate voltage at a time through Model.current."""
    current, vsb = np.broadcast_arrays(np.asarray(current, dtype=float), np.asarray(vsb, dtype=float))
    grid = model.vgs[1:]
    if vds is None:
        drain = np.broadcast_to(grid, current.shape + grid.shape)
    else:
        drain = np.broadcast_to(np.clip(np.asarray(vds, dtype=float), model.vds[0], model.vds[-1])[..., None],
                                current.shape + grid.shape)
    body = np.broadcast_to(np.clip(vsb, model.vsb[0], model.vsb[-1])[..., None], drain.shape)
    log_current = np.log(model.current(corner, temperature, length, np.broadcast_to(grid, drain.shape), drain, body))
    target = np.log(current)[..., None]
    if clip:
        target = np.clip(target, log_current[..., :1], log_current[..., -1:])
    if np.any(target < log_current[..., :1]) or np.any(target > log_current[..., -1:]):
        raise devices.TableError("current", "outside the table")
    above = np.maximum(np.argmax(log_current >= target, axis=-1), 1)
    low = np.take_along_axis(log_current, (above - 1)[..., None], -1)[..., 0]
    high = np.take_along_axis(log_current, above[..., None], -1)[..., 0]
    fraction = (target[..., 0] - low) / np.maximum(high - low, 1e-30)
    return grid[above - 1] + fraction * (grid[above] - grid[above - 1])


@pytest.mark.parametrize("clip", [False, True])
@pytest.mark.parametrize("drain, body", [(None, 0.0), (None, "array"), ("array", 0.0), ("array", "array")])
@pytest.mark.parametrize("model", [devices.MODELS[0], devices.MODELS[1]])
def test_gate_voltage_equals_the_grid_read_through_current(tables, model, drain, body, clip):
    table = tables[model]
    random = np.random.default_rng(21)
    current = np.exp(random.uniform(np.log(1e-8), np.log(1e-5), (3, 5)))
    vds = None if drain is None else random.uniform(0.0, 1.3, (3, 5))
    vsb = random.uniform(-0.1, 0.8, (3, 5)) if body == "array" else body
    outcomes = []
    for read in (gate_voltage_through_current, bias.gate_voltage):
        try:
            outcomes.append(read(table, "tt", -40.0, 2.0, current, vds, vsb, clip))
        except devices.TableError:
            outcomes.append(None)
    expected, found = outcomes
    if expected is None:
        assert found is None
        return
    assert found.shape == expected.shape and np.array_equal(found, expected)


# spread of f0 before the trim

def test_threshold_sigma_follows_the_gate_area(design):
    """Pelgrom's law by hand for MN1, two fingers of 4 by 1.5 um of nfet_01v8_lvt: 5.456 mV um over sqrt(12 um2)."""
    share = next(share for share in design.shares if (share.cell, share.device) == (emit.BIAS_CELL, "MN1"))
    assert share.area_um2 == pytest.approx(12.0)
    assert share.threshold_sigma_v == pytest.approx(5.456e-3 / 12 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["as-listed", "reversed"])
def test_total_sigma_adds_the_shares_in_quadrature(order):
    shares = [bias.Share("cell", "A", "nfet_01v8_lvt", 1.0, 3e-3, 10.0),
              bias.Share("cell", "B", "pfet_01v8_lvt", 1.0, 1e-3, -40.0)][::order]
    assert bias.total_sigma(shares) == pytest.approx(0.05, rel=1e-12)


def shifted_deck(library, code, device, gate, shift_v):
    """The bias and both OTAs at tt, 27 C with one device's gate moved by shift_v, which for a pfet raises its
    threshold magnitude and for an nfet lowers its threshold."""
    text = NETLIST.read_text()
    netlist = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [f"X{device}"]:
            words[2] = "shifted"
            line = " ".join(words)
        if line.lower().startswith(".ends"):
            netlist.append(f"vshift shifted {gate} {shift_v:g}")
        netlist.append(line)
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {VDD * ((code >> bit) & 1):g}" for bit in range(emit.TRIM_BITS))
    ports = " ".join(f"trim{bit}" for bit in reversed(range(emit.TRIM_BITS)))
    otas = "\n".join(f".include {OTA_NETLISTS[index]}" for index in range(2))
    body = "\n".join(netlist)
    return f"""* bias_gm and both OTAs with {device} shifted by {shift_v:g} V
.lib {library} tt
.temp 27
{body}
{otas}
vdd vdd 0 {VDD:g}
vcm cm 0 {COMMITTED_VCM_V:g}
{trims}
xbias vbn1 vbn2 {ports} vdd 0 bias_gm
vin1 in1 cm dc 0 ac 1
x1 in1 cm out1 vbn1 vdd 0 ota_gm1
vout1 out1 cm 0
vin2 in2 cm dc 0 ac 1
x2 in2 cm out2 vbn2 vdd 0 ota_gm2
vout2 out2 cm 0
.control
set num_threads=1
op
ac lin 1 100 100
let gm1 = mag(i(vout1))
let gm2 = mag(i(vout2))
print gm1 gm2
.endc
.end
"""


OTA_NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in emit.OTA_CELLS]
COMMITTED_VCM_V = emit.read_sizes(ROOT / "design" / "gmc_lpf.sizes.toml").vcm_v


@pytest.mark.parametrize("device, gate, sign", [("MP2", "y", 1), ("MN1", "x", -1)])
def test_sensitivity_against_ngspice(design, tmp_path, device, gate, sign):
    """d ln f0 / d Vth of the two largest shares, with f0 as sqrt(gm1 gm2), against ngspice with the device's gate
    moved 1 mV either way. A pfet's threshold magnitude rises as its gate rises, an nfet's as its gate falls."""
    check_netlist()
    for netlist in OTA_NETLISTS:
        if not netlist.is_file():
            pytest.fail(f"{netlist.relative_to(ROOT)} is missing; make netlists writes it")
    library = kit_library()
    logs = []
    for step in (1e-3, -1e-3):
        deck = shifted_deck(library, design.sizes.nominal_code, device, gate, sign * step)
        found = simulate(deck, tmp_path / f"{device}{step:+g}", library)
        assert "gm1" in found and "gm2" in found, f"the {device} deck printed no gm"
        logs.append(0.5 * (np.log(found["gm1"]) + np.log(found["gm2"])))
    measured = (logs[0] - logs[1]) / 2e-3
    share = next(share for share in design.shares if (share.cell, share.device) == (emit.BIAS_CELL, device))
    # 10 % fails a swapped sense or a factor of 2 and leaves room for the grid of the tables
    assert share.sensitivity_per_v == pytest.approx(measured, rel=0.10)


# core string

WHERE = [(corner, temperature) for corner in bias.CORNERS for temperature in bias.TEMPERATURES_C]


@pytest.mark.parametrize("corner, temperature", WHERE)
def test_string_at_code_0_is_every_piece(design, tables, passives, corner, temperature):
    passive = bias.CORNERS[corner][1]
    pieces = list(design.sizes.fixed) + [piece for segment in design.sizes.bits for piece in segment]
    hand = sum(bias.piece_resistance(passives, piece.l_um, passive, temperature) for piece in pieces)
    found = bias.string_resistance(tables, passives, design.sizes, 0, corner, temperature, VDD)
    assert found == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("corner, temperature", WHERE)
def test_string_at_code_63_is_the_fixed_part_and_six_switches(design, tables, passives, corner, temperature):
    process, passive = bias.CORNERS[corner]
    fixed = sum(bias.piece_resistance(passives, piece.l_um, passive, temperature) for piece in design.sizes.fixed)
    switch = bias.switch_resistance(tables, design.sizes.parts["switch"], process, temperature, VDD)
    found = bias.string_resistance(tables, passives, design.sizes, bias.CODES - 1, corner, temperature, VDD)
    assert found == pytest.approx(fixed + emit.TRIM_BITS * switch, rel=1e-12)


@pytest.mark.parametrize("corner, temperature", WHERE)
def test_string_falls_at_every_code(design, tables, passives, corner, temperature):
    ladder = np.array([bias.string_resistance(tables, passives, design.sizes, code, corner, temperature, VDD)
                       for code in range(bias.CODES)])
    assert np.all(np.diff(ladder) < 0), np.flatnonzero(np.diff(ladder) >= 0)


def test_string_at_the_nominal_code_is_the_design_resistance(design, tables, passives):
    found = bias.string_resistance(tables, passives, design.sizes, design.sizes.nominal_code, *bias.NOMINAL, VDD)
    # the piece lengths are kept to 0.01 um, a small part of a segment
    assert found == pytest.approx(design.sizes.resistance_ohm, abs=0.1 * design.sizes.lsb_ohm)


# sizes file

def test_sizes_writer_round_trips_the_bias(designed, design, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(emit.sizes_text(designed, "specs/gmc_lpf.toml", design.sizes))
    core = emit.read_sizes(path).bias
    assert core.resistance_ohm == pytest.approx(design.sizes.resistance_ohm, rel=1e-5)
    assert core.lsb_ohm == pytest.approx(design.sizes.lsb_ohm, rel=1e-5)
    assert replace(core, resistance_ohm=design.sizes.resistance_ohm, lsb_ohm=design.sizes.lsb_ohm) == design.sizes


# trim against the passive spread

def test_trim_covers_the_passive_spread(design, passives):
    """At 27 C the trim reaches the gm that puts gm/C of each corner back on its tt value, for a part whose f0
    lies 3 sigma either side."""
    side = max(passives.capacitor_sides_um)
    index = list(passives.temperatures_c).index(bias.NOMINAL[1])
    nominal = design.figures[bias.NOMINAL]
    capacitance = passives.capacitor_f["nominal"][side][index]
    for corner in bias.CORNERS:
        figures = design.figures[corner, bias.NOMINAL[1]]
        moved = passives.capacitor_f[bias.CORNERS[corner][1]][side][index] / capacitance
        needed = moved * nominal.gm1_us / figures.gm1_us
        spread = np.exp(BUDGET.spread_sigmas * design.sigma)
        assert figures.least_code_ratio < needed / spread < needed * spread < figures.greatest_code_ratio, corner


def test_passive_crossings_need_the_most_trim(design, passives):
    """The passive crossings pull gm/C furthest from tt, one each way: the cases that set the trim span."""
    side = max(passives.capacitor_sides_um)
    index = list(passives.temperatures_c).index(bias.NOMINAL[1])
    capacitance = passives.capacitor_f["nominal"][side][index]
    needed = {corner: passives.capacitor_f[bias.CORNERS[corner][1]][side][index] / capacitance
              * design.figures[bias.NOMINAL].gm1_us / design.figures[corner, bias.NOMINAL[1]].gm1_us
              for corner in bias.CORNERS}
    assert min(needed, key=needed.get) == "ss_rclow"
    assert max(needed, key=needed.get) == "ff_rchigh"


# a trim range that the coverage alone leaves short of the code ratios' budget

def test_a_wider_ratio_budget_widens_the_range(designed, tables, passives, design):
    wider = replace(BUDGET, least_code_ratio_max=0.62, greatest_code_ratio_min=1.6)
    widened = bias.design(designed, 1.2, tables, passives, wider)
    assert bias.verify(widened, wider) == []
    assert max(item.least_code_ratio for item in widened.figures.values()) <= 0.62
    assert min(item.greatest_code_ratio for item in widened.figures.values()) >= 1.6
    assert widened.sizes.lsb_ohm > design.sizes.lsb_ohm
