import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ota.sp"
OPERATING_POINT = ROOT / "tests" / "cases" / "ota_gm1_operating_point.sp"
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("ota_gm1", "ota_gm2")]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"the kit's model library {library} is missing")
    return library


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def simulate(deck, folder, corner="tt"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    for netlist in NETLISTS:
        if not netlist.is_file():
            pytest.fail(f"{netlist.relative_to(ROOT)} is missing; make netlists writes it")
    library = kit_library()
    body = deck.read_text().split("\n", 1)[1]
    lines = [f"* {deck.name} at {corner}", f".lib {library} {corner}", ".param vdd=1.2"]
    lines += [f".include {netlist}" for netlist in NETLISTS]
    wrapper = folder / deck.name
    wrapper.write_text("\n".join(lines) + "\n" + body)
    shutil.copy(library.parent.parent / "ngspice" / "spinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", wrapper.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed on {deck.name}: {done.stdout[-800:]}{done.stderr[-800:]}")
    return figures(done.stdout)


def test_figure_parser_reads_printed_values():
    text = "Doing analysis\ngm1_us = 4.412e+01\ngain1_db              =  3.40e+01\nnoise line\n"
    assert figures(text) == {"gm1_us": 44.12, "gain1_db": 34.0}


def test_figure_parser_leaves_garbled_lines_out():
    assert figures("gm1_us = not-a-number\n= 3\n") == {}


def test_bench_bias_follows_the_sizes():
    sizes = tomllib.loads((ROOT / "design" / "gmc_lpf.sizes.toml").read_text())
    text = BENCH.read_text()
    current = re.search(r"ifinger=([0-9.]+)u", text)
    assert current, "the bench has no ifinger parameter"
    assert float(current.group(1)) == pytest.approx(sizes["bias"]["finger_current_ua"])
    bias = re.search(r"^xbias .* w=([0-9.]+) l=([0-9.]+) nf=1$", text, re.M)
    assert bias, "the bench has no one-finger bias device"
    tail = sizes["ota_gm1"]["tail"]
    assert (float(bias.group(1)), float(bias.group(2))) == (tail["w_um"], tail["l_um"])
    assert OPERATING_POINT.read_text().count("ifinger=" + current.group(1) + "u") == 1


def test_bench_gm_and_gain_against_hand_calculation(tmp_path):
    bench = simulate(BENCH, tmp_path)
    for name in ("gm1_us", "gm2_us", "gm_ratio", "gain1_db", "gain2_db"):
        assert name in bench, f"the ota bench printed no {name}"
    point = simulate(OPERATING_POINT, tmp_path)
    for name in ("pair_id", "pair_gm_over_id", "output_gds"):
        assert name in point, f"the operating point deck printed no {name}"

    # gm of a five-transistor OTA is that of one input device, gm = (gm/Id) Id
    hand_gm_us = point["pair_gm_over_id"] * point["pair_id"] * 1e6
    assert bench["gm1_us"] == pytest.approx(hand_gm_us, rel=0.05)
    assert bench["gm_ratio"] == pytest.approx(2.0, rel=0.02)
    assert bench["gm2_us"] == pytest.approx(2.0 * bench["gm1_us"], rel=0.02)

    # DC gain gm / (gds2 + gds4), in dB
    hand_gain_db = 20 * math.log10(hand_gm_us * 1e-6 / point["output_gds"])
    assert bench["gain1_db"] == pytest.approx(hand_gain_db, abs=1.0)
