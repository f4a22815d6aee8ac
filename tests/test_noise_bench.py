import importlib.util
import math
import os
import shutil
import struct
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from scipy import integrate

from test_ota_bench import NETLISTS, ROOT, figures, require, simulate
from zarif_sizer import devices
from zarif_sizer.spec import read_specification

NOISE_PARTS = ROOT / "benches" / "noise_parts.py"
BENCH = ROOT / "benches" / "noise.sp"
FILTER = ROOT / "build" / "netlist" / "gmc_lpf.spice"
SPEC = ROOT / "specs" / "gmc_lpf.toml"
PREDICTED = ROOT / "design" / "gmc_lpf.predicted.toml"
SMALL = ROOT / "tests" / "cases" / "noise_parts_small.txt"
MOS = "onoise_total.m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt"
RESISTOR = "onoise_total_r.xdut.xbias.xri1.x0.rbody"
THERMAL_OFF = {MOS + ".id": "0", RESISTOR + "_thermal": "0"}
INPUT_FLICKER = "inoise_total.m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf"
# hand figures of the small case in V rms, flicker from 9 and 12 uV and thermal from 12 and 16 uV
SMALL_TOTAL = 25e-6
SMALL_FLICKER = 15e-6
SMALL_THERMAL = 20e-6
TOLERANCE = 0.15


def load(path):
    spec = importlib.util.spec_from_file_location("noise_parts", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_parts = load(NOISE_PARTS)


def edited(text, values=None, drop=()):
    """The raw text with the named variables set to new value words or left out, and the count kept true."""
    values = values or {}
    header, data = text.split("Values:\n")
    lines = header.splitlines()
    head = [line for line in lines if not line.startswith("\t")]
    kept = []
    for row, word in zip((line for line in lines if line.startswith("\t")), data.split()[1:]):
        _, _, name, kind = row.split("\t")
        bare = name[2:-1] if name.startswith("v(") else name
        if bare not in drop:
            kept.append((name, kind, values.get(bare, word)))
    head = [f"No. Variables: {len(kept)}" if line.startswith("No. Variables:") else line for line in head]
    rows = [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(kept)]
    return "\n".join(head + rows) + "\nValues:\n 0\t" + "\n\t".join(word for *_, word in kept) + "\n\n"


def measured(path):
    return noise_parts.parts(noise_parts.read(path))


# reading the raw file

def test_read_gives_every_variable_by_its_bare_name():
    noise = noise_parts.read(SMALL)
    assert len(noise) == 10
    assert noise["onoise_total"] == SMALL_TOTAL
    assert noise[MOS + ".1overf"] == 9e-6
    assert noise[RESISTOR + "_thermal"] == 16e-6
    assert noise[INPUT_FLICKER] == 7e-6
    assert noise["out_noise_uvrms"] == 25.0


def test_parts_of_the_small_case_against_hand_figures():
    """Flicker holds the MOS .1overf and the resistor _1overf generators. A counted device sum or inoise entry
    would move flicker or thermal off the hand figures."""
    total, flicker, thermal = measured(SMALL)
    assert total == pytest.approx(SMALL_TOTAL, rel=1e-12)
    assert flicker == pytest.approx(SMALL_FLICKER, rel=1e-12)
    assert thermal == pytest.approx(SMALL_THERMAL, rel=1e-12)


def test_flicker_equal_to_the_total_leaves_no_thermal(tmp_path):
    path = tmp_path / noise_parts.RAW
    path.write_text(edited(SMALL.read_text(), {**THERMAL_OFF, "onoise_total": "1.5e-05"}))
    total, flicker, thermal = measured(path)
    assert (total, flicker) == pytest.approx((SMALL_FLICKER, SMALL_FLICKER), rel=1e-12)
    assert thermal == pytest.approx(0.0, abs=1e-9)


def binary_raw():
    header = SMALL.read_text().split("Values:\n")[0].encode()
    return header + b"Binary:\n" + struct.pack("<d", 0.0) + b"\xff\xfe" + struct.pack("<9d", *[1e-6] * 9)


GARBLED = {
    "no values section": lambda text: text.split("Values:\n")[0],
    "count above the header": lambda text: text.replace("No. Variables: 10", "No. Variables: 11"),
    "a value missing": lambda text: text.rstrip("\n").rsplit("\n", 1)[0] + "\n",
    "two points": lambda text: text.replace("No. Points: 1", "No. Points: 2"),
    "value not a number": lambda text: edited(text, {"onoise_total": "2.5e-05x"}),
    "value nan": lambda text: edited(text, {"onoise_total": "nan"}),
    "negative value": lambda text: edited(text, {MOS + ".id": "-1.2e-05"}),
    "no onoise_total": lambda text: edited(text, drop={"onoise_total"}),
    "a name listed twice": lambda text: text.replace(f"v({MOS}.id)", f"v({MOS}.1overf)"),
    # a noise analysis without a summary point writes the two totals alone
    "no flicker generator": lambda text: edited(text, drop={MOS, MOS + ".1overf", MOS + ".id", INPUT_FLICKER,
                                                            RESISTOR, RESISTOR + "_1overf", RESISTOR + "_thermal"}),
    "flicker just above the total": lambda text: edited(text, {**THERMAL_OFF, "onoise_total": "1.4999999e-05"}),
}


@pytest.mark.parametrize("case", ["missing file", "binary", *GARBLED])
def test_bad_raw_file_is_refused(tmp_path, case):
    path = tmp_path / noise_parts.RAW
    if case == "binary":
        content = binary_raw()
        with pytest.raises(UnicodeDecodeError):
            content.decode()
        path.write_bytes(content)
    elif case != "missing file":
        path.write_text(GARBLED[case](SMALL.read_text()))
    with pytest.raises(noise_parts.RawError):
        measured(path)


# the post script as the sign-off tool runs it

def post(folder):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(NOISE_PARTS)], env=environment, capture_output=True, text=True,
                          timeout=60)


def test_post_script_prints_both_figures(tmp_path):
    shutil.copy(SMALL, tmp_path / noise_parts.RAW)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"out_flicker_uvrms", "out_thermal_uvrms"}
    assert found["out_flicker_uvrms"] == pytest.approx(SMALL_FLICKER * 1e6, rel=1e-6)
    assert found["out_thermal_uvrms"] == pytest.approx(SMALL_THERMAL * 1e6, rel=1e-6)


@pytest.mark.parametrize("folder", [None, ""], ids=["unset", "empty"])
def test_post_script_fails_without_signoff_dir(folder):
    done = post(folder)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_post_script_fails_without_the_raw_file(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


# thermal noise of the bench against n k T / C

def excess_factors(corner="tt", temperature=27):
    predicted = tomllib.loads(PREDICTED.read_text())
    index = predicted["temperatures_c"].index(temperature)
    return tuple(predicted[cell]["excess_factor"][corner][index] for cell in ("ota_gm1", "ota_gm2"))


def capacitance_f():
    specification = read_specification(SPEC)
    assert specification.c1_f == specification.c2_f, "the hand calculation holds for equal C1 and C2 totals"
    return specification.c1_f


def shares():
    """Over all frequencies each OTA gives n k T / C, OTA1 lowpass and OTA2 bandpass shaped, but the bench
    integrates from 1 kHz to f0 only. The integral of 1 / (1 + x^4) is 0.8670 from 0 to 1 against pi / (2 sqrt 2)
    from 0 to infinity, and 1e-3 of it lies below 1 kHz. The bandpass share below f0 is the lowpass share above."""
    lowpass = math.pi / (2 * math.sqrt(2))
    below_f0 = 0.8670
    return (below_f0 - 1e-3) / lowpass, 1 - below_f0 / lowpass


def hand_thermal_power(n1, n2, capacitance, temperature_c=27.0):
    """(s1 n1 + s2 n2) k T / C in V^2."""
    share_one, share_two = shares()
    return (share_one * n1 + share_two * n2) * devices.thermal_energy(temperature_c) / capacitance


def agrees(measured_v, hand_v):
    return abs(measured_v - hand_v) <= TOLERANCE * abs(hand_v)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("OMP_NUM_THREADS", "1")
        found = simulate(BENCH, folder, netlists=[*NETLISTS, FILTER])
    require(found, ("out_noise_uvrms", "out_density_1khz_nv", "out_density_100khz_nv", "out_density_1mhz_nv"),
            "noise")
    raw = folder / BENCH.stem / noise_parts.RAW
    if not raw.is_file():
        pytest.fail(f"the noise bench wrote no {noise_parts.RAW}")
    total, flicker, thermal = measured(raw)
    return dict(found, total_v=total, flicker_v=flicker, thermal_v=thermal)


def test_shares_against_the_integrals_of_the_band():
    """x = f / f0 with Q = 1 / sqrt(2), so |H|^2 is 1 / (1 + x^4) lowpass and 2 x^2 / (1 + x^4) bandpass."""
    low = 1e3 / 1e6
    lowpass = integrate.quad(lambda x: 1 / (1 + x ** 4), low, 1)[0] / (math.pi / (2 * math.sqrt(2)))
    bandpass = integrate.quad(lambda x: 2 * x ** 2 / (1 + x ** 4), low, 1)[0] / (math.pi / math.sqrt(2))
    assert shares() == pytest.approx((lowpass, bandpass), rel=1e-3)
    assert shares() == pytest.approx((0.78, 0.22), abs=0.005)


@pytest.mark.parametrize("ratio, expected", [(1.149, True), (1.151, False), (0.851, True), (0.849, False),
                                             (math.nan, False)])
def test_comparison_limits(ratio, expected):
    assert agrees(ratio * 36e-6, 36e-6) is expected


def test_raw_total_is_the_printed_total(bench):
    assert bench["total_v"] * 1e6 == pytest.approx(bench["out_noise_uvrms"], rel=1e-5)
    assert bench["flicker_v"] > 0


def test_thermal_noise_against_n_k_t_over_c(bench):
    n1, n2 = excess_factors()
    hand = math.sqrt(hand_thermal_power(n1, n2, capacitance_f()))
    assert agrees(bench["thermal_v"], hand), (bench["thermal_v"] * 1e6, hand * 1e6)


def test_comparison_rejects_a_doubled_capacitance(bench):
    n1, n2 = excess_factors()
    assert not agrees(bench["thermal_v"], math.sqrt(hand_thermal_power(n1, n2, 2 * capacitance_f())))


def test_comparison_rejects_the_power_for_the_rms(bench):
    n1, n2 = excess_factors()
    assert not agrees(bench["thermal_v"], hand_thermal_power(n1, n2, capacitance_f()))
