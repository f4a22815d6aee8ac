import math
import re
import shutil

import pytest

from test_devices import simulate
from test_ota_bench import NETLISTS, ROOT, check_trim, kit_library, require
from test_ota_bench import simulate as simulate_schematic

BENCHES = ROOT / "benches"
SEARCH = BENCHES / "trim_search.sp"
INCLUDE = ".include trim_search.sp"
DECKS = ("ac.sp", "op.sp", "noise.sp", "hd3.sp")
CODES = 64
TARGET_HZ = 1e6
NOMINAL_SUPPLY_V = 1.2
FILTER = ROOT / "build" / "netlist" / "gmc_lpf.spice"
# the stand-in's -90 degree frequency rises by this fraction of its code-0 value with each code
STEP = 0.02
C_F = 10e-12
LOAD_F = 1e-12
SUPPLY_OHM = 120e3
TRIM_LOAD_OHM = 1e6


def filter_decks():
    return sorted(path for path in BENCHES.glob("*.sp")
                  if re.search(r"(?im)^x\S*\s.*\sgmc_lpf\s*$", path.read_text()))


@pytest.mark.parametrize("deck", DECKS)
def test_filter_benches_follow_the_sizes(deck):
    check_trim(BENCHES / deck)


def test_every_filter_bench_runs_the_shared_search():
    found = filter_decks()
    assert {path.name for path in found} >= set(DECKS)
    for path in found:
        text = path.read_text()
        control = re.search(r"(?ims)^\.control\b(.*?)^\.endc\b", text)
        assert control, f"{path.name} has no .control block"
        lines = [line.strip() for line in control.group(1).splitlines() if line.strip() and line.strip()[0] != "*"]
        # the search comes before any analysis, so that the deck measures at the trimmed code
        assert lines[:2] == ["set num_threads=1", INCLUDE], f"{path.name} does not start its control with the search"
        assert not re.search(r"(?im)^\s*alterparam\s+(nominal_)?code\b", text), f"{path.name} changes the code itself"
        # the search reads the run's supply from the source vdd
        assert re.search(r"(?m)^vdd vdd 0 \{vdd\}$", text), f"{path.name} has no supply source vdd"
        # the search reads v(out) / v(vin), so vin has an ac source of its own
        assert re.search(r"(?im)^v\w* vin 0 .*\bac 1\b", text), f"{path.name} has no ac source on vin"
        assert re.search(r"(?im)^c\w* out 0 1p\b", text), f"{path.name} does not load out with 1 pF"


def stand_in(low_hz, temperature_coefficient, supply_coefficient):
    """gmc_lpf as ideal OTAs on C1 = C2 = 10 pF, less the bench's 1 pF load on out, so w0 = sqrt(2) gm1 / C and
    Q = 0.707. gm1 gives f0 = low_hz (1 + STEP code) (1 + tc (T - 27)) (1 + sc (vdd - 1.2)), with the code read
    from the trim pins. It draws 10 uA from vdd at 1.2 V, and its trim pins load their sources, which the supply
    current must leave out."""
    bits = " + ".join(f"{2 ** bit} * (v(t{bit}) > v(vdd) / 2 ? 1 : 0)" for bit in range(6))
    gm1 = (f"{2 * math.pi * C_F:.12g} * {low_hz:.9g} * (1 + {STEP:g} * ({bits}))"
           f" * (1 + {temperature_coefficient:g} * (temper - 27))"
           f" * (1 + {supply_coefficient:g} * (v(vdd) - {NOMINAL_SUPPLY_V:g})) / sqrt(2)")
    loads = "\n".join(f"rtrim{bit} t{bit} vss {TRIM_LOAD_OHM:g}" for bit in range(6))
    return f"""\
.subckt gmc_lpf vin out t5 t4 t3 t2 t1 t0 vdd vss
b1 vss v1 i = ({gm1}) * (v(vin) - v(out))
b2 vss out i = 2 * ({gm1}) * (v(v1) - v(out))
c1 v1 vss {C_F:g}
c2 out vss {C_F - LOAD_F:g}
rsupply vdd vss {SUPPLY_OHM:g}
{loads}
.ends
"""


def run_bench(deck, folder, crossing, temperature=27, temperature_coefficient=0.0, supply=NOMINAL_SUPPLY_V,
              supply_coefficient=0.0):
    """Run a bench on the stand-in whose -90 degree frequency at 27 C and 1.2 V is 1 MHz at the fractional code
    `crossing`, with the search file beside it as in benches/. The stand-in needs no models, so the kit gives only
    its start-up file, and the helper reads figures from print, so each measure is printed once more."""
    low_hz = TARGET_HZ / (1 + STEP * crossing)
    body = (BENCHES / deck).read_text().split("\n", 1)[1]
    body = re.sub(r"(?im)^(meas\s+\w+\s+(\w+)\s.*)$", r"\1\nprint \2", body)
    header = f"* {deck} on a stand-in\n.temp {temperature:g}\n.param vdd={supply:g}\n"
    text = header + stand_in(low_hz, temperature_coefficient, supply_coefficient) + body
    folder.mkdir(parents=True)
    for shared in re.findall(r"(?m)^\.include (\S+)$", (BENCHES / deck).read_text() + SEARCH.read_text()):
        shutil.copy(BENCHES / shared, folder / shared)
    found = simulate(text, folder, kit_library())
    assert "trim_code" in found, f"{deck} printed no trim_code"
    return found, low_hz


def f90(low_hz, code, temperature=27, temperature_coefficient=0.0, supply=NOMINAL_SUPPLY_V, supply_coefficient=0.0):
    return (low_hz * (1 + STEP * code) * (1 + temperature_coefficient * (temperature - 27))
            * (1 + supply_coefficient * (supply - NOMINAL_SUPPLY_V)))


# a Butterworth pair is 3.01 dB down at f0, so 3 dB down a little below it, where 1 + (f / f0)^4 = 10^0.3
F3DB_OVER_F0 = (10 ** 0.3 - 1) ** 0.25


@pytest.mark.parametrize(("crossing", "code"), [
    pytest.param(20.3, 20, id="nearer-below"),
    pytest.param(20.7, 21, id="nearer-above"),
    pytest.param(44.45, 44, id="nearer-below-upper-half"),
    pytest.param(0.4, 0, id="code-0-nearest"),
    pytest.param(-3.0, 0, id="every-code-above"),
    pytest.param(62.6, 63, id="code-63-nearest"),
    pytest.param(66.0, 63, id="every-code-below"),
])
def test_search_chooses_the_nearest_code(tmp_path, crossing, code):
    found, low_hz = run_bench("ac.sp", tmp_path / "run", crossing)
    assert found["trim_code"] == code
    # the deck measures at the chosen code
    assert found["f3db_hz"] == pytest.approx(F3DB_OVER_F0 * f90(low_hz, code), rel=1e-4)
    assert found["passband_gain_db"] == pytest.approx(0.0, abs=1e-3)
    if 0 < crossing < CODES - 1:
        assert found["trim_f90_hz"] == pytest.approx(f90(low_hz, code), rel=1e-4)


def test_search_runs_at_27_c_and_the_bench_at_its_own_temperature(tmp_path):
    # 12 % lower at 85 C, where the search would choose code 30
    coefficient = -2e-3
    found, low_hz = run_bench("ac.sp", tmp_path / "run", 20.3, temperature=85, temperature_coefficient=coefficient)
    assert found["trim_code"] == 20
    assert found["trim_f90_hz"] == pytest.approx(f90(low_hz, 20), rel=1e-4)
    assert found["f3db_hz"] == pytest.approx(F3DB_OVER_F0 * f90(low_hz, 20, 85, coefficient), rel=1e-4)


def test_supply_current_leaves_the_trim_sources_out(tmp_path):
    # code 63 sets every bit, so each trim source drives its load
    found, _ = run_bench("op.sp", tmp_path / "run", 66.0)
    assert found["trim_code"] == 63
    assert found["supply_current_ua"] == pytest.approx(1.2 / SUPPLY_OHM * 1e6, rel=1e-6)


def test_hd3_bench_sets_200_mvpp_at_the_run_temperature(tmp_path):
    """On the linear stand-in the harmonics are at the analysis's floor, and the swing is set from the gain at the
    tone at 85 C, where f0 lies 12 % below its 27 C value."""
    found, _ = run_bench("hd3.sp", tmp_path / "run", 20.3, temperature=85, temperature_coefficient=-2e-3)
    assert found["trim_code"] == 20
    assert found["out_vpp"] == pytest.approx(0.2, rel=1e-3)
    assert found["hd3_db"] < -80
    assert found["hd2_db"] < -80


@pytest.mark.parametrize("supply", [1.164, 1.236])
def test_search_runs_at_the_nominal_supply_and_the_bench_at_its_own(tmp_path, supply):
    """f0 moves 2.2 % with 36 mV of supply here, so a search on the run's supply would choose code 22 at 1.164 V
    and code 19 at 1.236 V instead of the 1.2 V code 20."""
    coefficient = 0.6
    found, low_hz = run_bench("ac.sp", tmp_path / "run", 20.3, supply=supply, supply_coefficient=coefficient)
    assert found["trim_code"] == 20
    assert found["trim_f90_hz"] == pytest.approx(f90(low_hz, 20), rel=1e-4)
    assert found["f3db_hz"] == pytest.approx(
        F3DB_OVER_F0 * f90(low_hz, 20, supply=supply, supply_coefficient=coefficient), rel=1e-4)


def test_op_bench_measures_on_the_run_supply(tmp_path):
    # the stand-in's supply current is the supply over its resistor, so it shows the supply that the bench measured
    found, _ = run_bench("op.sp", tmp_path / "run", 20.3, supply=1.164, supply_coefficient=0.6)
    assert found["trim_code"] == 20
    assert found["supply_current_ua"] == pytest.approx(1.164 / SUPPLY_OHM * 1e6, rel=1e-6)


def test_search_on_the_schematic_holds_the_code_of_the_nominal_supply(tmp_path):
    """At ff_rchigh the extracted block chose a code one step from its 1.2 V code when its search ran at 1.164 V.
    The schematic keeps its code there, so the test holds the -90 degree frequency of the search, which the supply
    moves by 0.4 % on this corner, to the 1.2 V run's, and the gain at 10 kHz, which the supply moves by 0.016 dB,
    to a value of its own."""
    runs = {}
    for supply in (1.164, NOMINAL_SUPPLY_V):
        folder = tmp_path / f"{supply:g}"
        folder.mkdir()
        found = simulate_schematic(BENCHES / "ac.sp", folder, corner="ff_rchigh", netlists=[*NETLISTS, FILTER],
                                   supply=supply)
        require(found, ("trim_code", "trim_f90_hz", "passband_gain_db"), "ac")
        runs[supply] = found
    low, nominal = runs[1.164], runs[NOMINAL_SUPPLY_V]
    assert low["trim_code"] == nominal["trim_code"]
    assert low["trim_f90_hz"] == pytest.approx(nominal["trim_f90_hz"], rel=1e-5)
    assert nominal["passband_gain_db"] - low["passband_gain_db"] > 0.005
