import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from test_devices import printed, run_ngspice
from test_ota_bench import kit_library

BENCHES = Path(__file__).resolve().parents[1] / "benches"
HARMONICS = BENCHES / "harmonics.sp"
TONE_HZ = 100e3
AMPLITUDE = 0.1
VCM = 0.78
TOLERANCE_DB = 0.5
# the analysis takes its extremes on a 10 ns grid, 1000 points a period, which reads the swing a few ppm low
VPP_TOLERANCE = 1e-4


def coefficients(hd2_db, hd3_db, amplitude=AMPLITUDE):
    """k2 and k3 of out = VCM + x + k2 x^2 + k3 x^3 with x = A sin(wt), from sin^3 = (3 sin - sin 3) / 4 and
    sin^2 = (1 - cos 2) / 2. The fundamental is A + 3/4 k3 A^3, the second k2 A^2 / 2 and the third k3 A^3 / 4."""
    second, third = 10 ** (hd2_db / 20), 10 ** (hd3_db / 20)
    k3 = third / (amplitude**2 * (0.25 - 0.75 * third))
    first = amplitude + 0.75 * k3 * amplitude**3
    k2 = 2 * second * first / amplitude**2
    return k2, k3


def polynomial_vpp(k2, k3, amplitude=AMPLITUDE):
    x = amplitude * np.sin(np.linspace(0.0, 2 * math.pi, 1_000_001))
    return float(np.ptp(VCM + x + k2 * x**2 + k3 * x**3))


def tone_deck(k2, k3, phase_deg=0.0, amplitude=AMPLITUDE):
    # ngspice outside the hs compatibility mode reads v(x)^3 as |v(x)|^3, which has no third harmonic, so the
    # powers are written as products
    return f"""* harmonics of a known polynomial
vx x 0 sin(0 {amplitude:g} {TONE_HZ:g} 0 0 {phase_deg:g})
bout out 0 v = {VCM:g} + v(x) + {k2:.12g} * v(x) * v(x) + {k3:.12g} * v(x) * v(x) * v(x)
.control
set num_threads=1
.include harmonics.sp
.endc
.end
"""


def constant_deck(level):
    return f"""* harmonics of an output without a tone
vout out 0 {level:g}
.control
set num_threads=1
.include harmonics.sp
.endc
.end
"""


def run(deck, folder):
    if not HARMONICS.is_file():
        pytest.fail(f"{HARMONICS} is missing")
    folder.mkdir(parents=True)
    shutil.copy(HARMONICS, folder / HARMONICS.name)
    done = run_ngspice(deck, folder, kit_library())
    return printed(done.stdout), done.stderr


def measured(tmp_path, hd2_db, hd3_db, phase_deg=0.0):
    k2, k3 = coefficients(hd2_db, hd3_db)
    found, _ = run(tone_deck(k2, k3, phase_deg), tmp_path / "run")
    for name in ("hd3_db", "hd2_db", "out_vpp"):
        assert name in found, f"the harmonics analysis printed no {name}"
    assert found["out_vpp"] == pytest.approx(polynomial_vpp(k2, k3), rel=VPP_TOLERANCE)
    return found


# known tones

def test_known_distortion(tmp_path):
    found = measured(tmp_path, hd2_db=-60.0, hd3_db=-46.0)
    assert found["hd3_db"] == pytest.approx(-46.0, abs=TOLERANCE_DB)
    assert found["hd2_db"] == pytest.approx(-60.0, abs=TOLERANCE_DB)


def test_swapped_orders_read_swapped(tmp_path):
    found = measured(tmp_path, hd2_db=-46.0, hd3_db=-60.0)
    assert found["hd3_db"] == pytest.approx(-60.0, abs=TOLERANCE_DB)
    assert found["hd2_db"] == pytest.approx(-46.0, abs=TOLERANCE_DB)


def test_phase_shifted_tone(tmp_path):
    # at 50 degrees the fundamental and both harmonics fall on the sine and the cosine sums together
    found = measured(tmp_path, hd2_db=-60.0, hd3_db=-46.0, phase_deg=50.0)
    assert found["hd3_db"] == pytest.approx(-46.0, abs=TOLERANCE_DB)
    assert found["hd2_db"] == pytest.approx(-60.0, abs=TOLERANCE_DB)


# output without a tone

@pytest.mark.parametrize("level", [
    pytest.param(0.0, id="zero"),
    # the simulated points of a constant 0.78 V are exact, but linearize leaves about 1.4 pV of swing on them
    pytest.param(VCM, id="vcm"),
])
def test_constant_output_gives_no_hd3(tmp_path, level):
    found, errors = run(constant_deck(level), tmp_path / "run")
    # the swing comes last, so the analysis ran to its end
    assert found.get("out_vpp") == pytest.approx(0.0, abs=1e-9)
    hd3 = found.get("hd3_db", math.nan)
    assert not math.isfinite(hd3), f"a constant output read hd3_db = {hd3:g}"
    assert any(line.startswith("Error:") for line in errors.splitlines()), "no Error line for a constant output"
