import re

import pytest

from test_ota_bench import ROOT, SIZES, simulate
from zarif_sizer import emit

BENCH = ROOT / "benches" / "startup.sp"
COPIES = ("run", "fast", "slow")
SUPPLY_V = 1.2
LIMIT_V = 0.1


def loaded_copy():
    found = re.search(r"^\.subckt loaded (\w+)\n(.*?)^\.ends$", BENCH.read_text(), re.M | re.S)
    assert found, "startup.sp has no subcircuit loaded"
    return found.group(1), found.group(2)


def divider_nodes(bias):
    """The inner nodes of the VCM divider of bias_gm, from the top down."""
    return [plus for name, _, plus, _, _ in emit.bias_resistors(bias) if name.startswith("RD")][1:]


def committed_bias():
    return emit.read_sizes(SIZES).bias


def test_each_copy_takes_its_trim_bits_from_its_own_supply():
    supply, body = loaded_copy()
    trim = re.search(r"^x\w+ (\w+) trim5 trim4 trim3 trim2 trim1 trim0 trim_bits$", body, re.M)
    assert trim, "the copy has no trim bits of its own"
    bias = re.search(r"^x\w+ vbn1 vbn2 trim5 trim4 trim3 trim2 trim1 trim0 (\w+) 0 bias_gm$", body, re.M)
    assert bias, "the copy has no bias_gm on its trim bits"
    assert trim.group(1) == bias.group(1) == supply
    text = BENCH.read_text()
    # outside the copies no trim bit is driven
    assert len(re.findall(r"(?m)^x\w+ \w+ trim5 trim4 trim3 trim2 trim1 trim0 trim_bits$", text)) == 1
    for copy in COPIES:
        assert re.search(rf"(?m)^x{copy} vdd{copy} loaded$", text), f"copy {copy} is not on its own supply vdd{copy}"
        assert re.search(rf"(?m)^v\w+ vdd{copy} 0 ", text), f"vdd{copy} has no source"


def test_divider_nodes_follow_the_sizes():
    listed = re.findall(r"(?m)^\s*foreach node (.+)$", BENCH.read_text())
    assert len(listed) == 1, "startup.sp does not list the divider nodes once"
    assert listed[0].split() == divider_nodes(committed_bias())
    assert "vce" in listed[0].split()


def stand_in(folder, fast_above=0.0, fast_below=0.0, slow_below=0.0, missing=None):
    """bias_gm and both OTAs as resistors, with every divider node a controlled source at its share of the supply.
    The fast copy's supply alone lies between 0.3 and 1.1 V in the first 10 us, and the slow copy's alone stays
    under 1.1 V from 300 to 320 us, so those windows move one node of one copy past a rail by a known amount."""
    nodes = divider_nodes(committed_bias())
    fast = "(v(vdd) > 0.3 ? 1 : 0) * (v(vdd) < 1.1 ? 1 : 0) * (time < 10u ? 1 : 0)"
    slow = "(v(vdd) < 1.1 ? 1 : 0) * (time > 300u ? 1 : 0) * (time < 320u ? 1 : 0)"
    units = len(nodes) + 1
    lines = [".subckt bias_gm vbn1 vbn2 t5 t4 t3 t2 t1 t0 vdd vss",
             "ry vdd y 100k", "rx y x 100k", "ra x a 100k", "rs a vss 100k",
             "rz z vss 1meg", "rq q vss 1meg", "rn1 vbn1 vss 1meg", "rn2 vbn2 vss 1meg"]
    for index, node in enumerate(nodes, start=1):
        value = f"{units - index} / {units} * v(vdd)"
        moves = []
        if index == 1:
            moves = [(f"v(vdd) + {fast_above:g}", fast_above, fast)]
        if index == len(nodes):
            moves = [(f"-{fast_below:g}", fast_below, fast), (f"-{slow_below:g}", slow_below, slow)]
        for moved, amount, window in moves:
            if amount:
                value = f"({value}) * (1 - {window}) + ({moved}) * {window}"
        lines.append(f"b{index} {f'{node}x' if node == missing else node} vss v = {value}")
    lines += [".ends",
              ".subckt ota_gm1 inp inn out vbn vdd vss", "r1 out vss 1meg", ".ends",
              ".subckt ota_gm2 inp inn out vbn vdd vss", "r1 out vss 1meg", ".ends", ""]
    path = folder / "stand_in.spice"
    path.write_text("\n".join(lines))
    return path


def run(tmp_path, **moves):
    folder = tmp_path / "run"
    folder.mkdir()
    return simulate(BENCH, folder, netlists=[stand_in(folder, **moves)])


def test_divider_figures_against_hand_values(tmp_path):
    found = run(tmp_path)
    bias = committed_bias()
    units = bias.divider_upper + bias.divider_lower
    # the steady copy's top and bottom nodes sit one unit inside its rails; the ramped copies start at 0 V on both
    unit_v = SUPPLY_V / units
    assert found["divider_excursion_run_v"] == pytest.approx(-unit_v, abs=1e-6)
    assert found["divider_excursion_fast_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["divider_excursion_slow_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["divider_excursion_v"] == pytest.approx(0.0, abs=1e-9)
    tap = bias.divider_lower / units
    for copy in COPIES:
        assert found[f"vce_{copy}_v"] == pytest.approx(tap * SUPPLY_V, abs=1e-4)


def test_excursion_just_past_the_limit(tmp_path):
    found = run(tmp_path, fast_above=LIMIT_V + 0.01)
    assert found["divider_excursion_fast_v"] == pytest.approx(LIMIT_V + 0.01, abs=1e-6)
    assert found["divider_excursion_v"] == pytest.approx(LIMIT_V + 0.01, abs=1e-6)
    assert found["divider_excursion_v"] > LIMIT_V


@pytest.mark.parametrize(("moves", "fast", "slow"), [
    pytest.param({"fast_above": 0.15, "slow_below": 0.25}, 0.15, 0.25, id="slow-greater"),
    pytest.param({"fast_above": 0.25, "slow_below": 0.15}, 0.25, 0.15, id="fast-greater"),
    pytest.param({"fast_above": 0.15, "fast_below": 0.25}, 0.25, 0.0, id="below-greater"),
    pytest.param({"fast_above": 0.25, "fast_below": 0.15}, 0.25, 0.0, id="above-greater"),
])
def test_excursion_takes_the_greatest(tmp_path, moves, fast, slow):
    found = run(tmp_path, **moves)
    assert found["divider_excursion_fast_v"] == pytest.approx(fast, abs=1e-6)
    assert found["divider_excursion_slow_v"] == pytest.approx(slow, abs=1e-6)
    assert found["divider_excursion_v"] == pytest.approx(max(fast, slow), abs=1e-6)


# the tap and the lowest inner node, the last that the bench reads
@pytest.mark.parametrize("missing", ["vce", divider_nodes(committed_bias())[-1]])
def test_node_not_found_leaves_no_figure(tmp_path, missing):
    found = run(tmp_path, missing=missing)
    assert "startup_fast" in found
    for copy in COPIES:
        assert f"divider_excursion_{copy}_v" not in found
    assert "divider_excursion_v" not in found
