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
SIZES = ROOT / "design" / "gmc_lpf.sizes.toml"
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("ota_gm1", "ota_gm2", "bias_gm")]
TRIM = re.compile(r"^etrim(\d) trim\1 0 supply 0 \{floor\((\w+) / (\d+)\) - 2 \* floor\(\2 / (\d+)\)\}$", re.M)
TRIM_INSTANCE = re.compile(r"^x\w+ (\w+) trim5 trim4 trim3 trim2 trim1 trim0 trim_bits$", re.M)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
BOLTZMANN = 1.380649e-23
F0 = 1e6
NFET = "msky130_fd_pr__nfet_01v8_lvt"
PFET = "msky130_fd_pr__pfet_01v8_lvt"
DEVICES = {"m1": NFET, "m2": NFET, "m3": PFET, "m4": PFET}


def sizes():
    return tomllib.loads(SIZES.read_text())


def vcm_v(design):
    return design["bias"]["vcm_v"]


def check_trim(bench, name="nominal_code"):
    """The bench sets VCM and the nominal code of the sizes, and drives each trim bit from its own binary digit at
    the level of a supply."""
    design = sizes()
    text = bench.read_text()
    # the trim sources stand in one file that the decks include
    assert re.search(r"^\.include trim_bits\.sp$", text, re.M), f"{bench.name} does not include trim_bits.sp"
    assert TRIM_INSTANCE.search(text), f"{bench.name} does not place the trim bits"
    assert re.search(rf"^\.param .*\bcode={name}\b", text, re.M), f"{bench.name} does not set code to {name}"
    assert not TRIM.search(text), f"{bench.name} has trim sources of its own"
    assert not re.search(r"^[ev]\w* trim\d ", text, re.M), f"{bench.name} drives a trim bit itself"
    text += (bench.parent / "trim_bits.sp").read_text()
    code = re.search(rf"^\.param .*\b{name}=(\d+)\b", text, re.M)
    assert code, f"{bench.name} has no {name} parameter"
    assert int(code.group(1)) == design["bias_gm"]["nominal_code"]
    vcm = re.search(r"^\.param vcm=([0-9.]+)\b", text, re.M)
    if vcm:
        assert float(vcm.group(1)) == pytest.approx(vcm_v(design))
    assert {parameter for _, parameter, _, _ in TRIM.findall(text)} == {"code"}, f"{bench.name} trim parameter"
    bits = {int(bit): (int(low), int(high)) for bit, _, low, high in TRIM.findall(text)}
    assert bits == {bit: (2 ** bit, 2 ** (bit + 1)) for bit in range(6)}, f"{bench.name} trim sources"


def check_bias(bench):
    """The window bench's ideal tail bias: VCM, the finger current and one tail finger of the sizes."""
    design = sizes()
    text = bench.read_text()
    parameters = re.search(r"^\.param vcm=([0-9.]+) ifinger=([0-9.]+)u$", text, re.M)
    assert parameters, f"{bench.name} has no vcm and ifinger parameters"
    assert float(parameters.group(1)) == pytest.approx(vcm_v(design))
    assert float(parameters.group(2)) == pytest.approx(design["bias"]["finger_current_ua"])
    bias = re.search(r"^xbias .* w=([0-9.]+) l=([0-9.]+) nf=1$", text, re.M)
    assert bias, f"{bench.name} has no one-finger bias device"
    tail = design["ota_gm1"]["tail"]
    assert (float(bias.group(1)), float(bias.group(2))) == (tail["w_um"], tail["l_um"])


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


# passive crossings as their process corner and their resistor and capacitor corner
CROSSINGS = {"ss_rclow": ("ss", "low"), "ff_rchigh": ("ff", "high")}


def corner_lines(library, corner):
    """The kit's section of a process corner, or for a passive crossing the section of its process with the
    resistor and capacitor files of its passive corner in place of the nominal ones."""
    if corner not in CROSSINGS:
        return [f".lib {library} {corner}"]
    process, passive = CROSSINGS[corner]
    section = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}$", library.read_text(), re.M | re.S)
    if not section:
        pytest.fail(f"{library} has no section {process}")
    body = section.group(1)
    for nominal, moved in (("parameters_res_nom", f"parameters_res_{passive}"),
                           ("parameters_cap_nom", f"parameters_cap_{passive}"),
                           ("res_typical__cap_typical", f"res_{passive}__cap_{passive}")):
        if nominal not in body:
            pytest.fail(f"the section {process} of {library} names no {nominal}")
        body = body.replace(nominal, moved)
    return [re.sub(r"^\.include (\S+)$", lambda found: f".include {library.parent / found.group(1)}", line)
            for line in body.splitlines() if line.strip() and not line.startswith("*")]


def simulate(deck, folder, corner="tt", temperature=27, netlists=NETLISTS, supply=1.2):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    for netlist in netlists:
        if not netlist.is_file():
            pytest.fail(f"{netlist.relative_to(ROOT)} is missing; make netlists writes it")
    library = kit_library()
    run = folder / deck.stem
    run.mkdir()
    body = deck.read_text().split("\n", 1)[1]
    lines = [f"* {deck.name} at {corner}", *corner_lines(library, corner), f".temp {temperature}",
             f".param vdd={supply:g}"]
    lines += [f".include {netlist}" for netlist in netlists]
    wrapper = run / deck.name
    wrapper.write_text("\n".join(lines) + "\n" + body)
    shutil.copy(library.parent.parent / "ngspice" / "spinit", run / ".spiceinit")
    # files that the deck includes by a relative path, beside it as in benches/
    for included in re.findall(r"^\.include (\S+)$", body, re.M):
        shutil.copy(deck.parent / included, run / included)
    done = subprocess.run(["ngspice", "-b", wrapper.name], cwd=run, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed on {deck.name}: {done.stdout[-800:]}{done.stderr[-800:]}")
    return figures(done.stdout)


def written(folder, name, text):
    folder.mkdir(exist_ok=True)
    deck = folder / name
    deck.write_text(text)
    return deck


def require(found, names, deck):
    for name in names:
        assert name in found, f"the {deck} deck printed no {name}"


def parameter(device, name):
    return f"@m.x1.x{device}.{DEVICES[device]}[{name}]"


def trim_sources(code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {1.2 * ((code >> bit) & 1):g}" for bit in range(6))


def operating_point_deck(design):
    # cgg leaves out the overlaps, so they are added where the far terminal is not the mirror node itself
    capacitance = " + ".join(parameter(device, name) for device, name in (
        ("m3", "cgg"), ("m3", "cgso"), ("m3", "capbd"),
        ("m4", "cgg"), ("m4", "cgso"), ("m4", "cgdo"),
        ("m1", "cgdo"), ("m1", "capbd")))
    return f"""* ota_gm1 operating point at the bias of the ota bench
.param vcm={vcm_v(design)}
vdd vdd 0 {{vdd}}
vref cm 0 {{vcm}}
{trim_sources(design["bias_gm"]["nominal_code"])}
xbias vbn1 vbn2 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 bias_gm
x1 cm cm out vbn1 vdd 0 ota_gm1
vout out cm 0
.control
set num_threads=1
op
let pair_id = {parameter("m1", "id")}
let pair_gm_over_id = {parameter("m1", "gm")} / pair_id
let pair_gds = {parameter("m1", "gds")}
let output_gds = {parameter("m2", "gds")} + {parameter("m4", "gds")}
let diode_gm = {parameter("m3", "gm")}
let diode_gds = {parameter("m3", "gds")}
let output_gm = {parameter("m4", "gm")}
let mirror_capacitance = {capacitance}
let pair_cdg = abs({parameter("m1", "cdg")})
let tail_v = v(x1.tail)
let mirror_v = v(x1.mirror)
print pair_id pair_gm_over_id pair_gds output_gds diode_gm diode_gds output_gm mirror_capacitance pair_cdg tail_v mirror_v
.endc
.end
"""


def device_noise_deck(design, point):
    vcm = vcm_v(design)
    # drain, gate, source and body of each device as they sit in ota_gm1
    terminals = {"m1": ("mirror", "cm", "tail", "0"), "m2": ("cm", "cm", "tail", "0"),
                 "m3": ("mirror", "mirror", "vdd", "vdd"), "m4": ("cm", "mirror", "vdd", "vdd")}
    parts = {"m1": "pair", "m2": "pair", "m3": "mirror", "m4": "mirror"}
    lines = ["* drain current noise of the four signal devices of ota_gm1, each alone at its operating point",
             "vdd vdd 0 {vdd}", f"vcm cm 0 dc {vcm} ac 1",
             f"vtail tail 0 {point['tail_v']}", f"vmirror mirror 0 {point['mirror_v']}"]
    for device, (drain, gate, source, body) in terminals.items():
        part = design["ota_gm1"][parts[device]]
        lines += [f"v{device} {drain} d{device} 0",
                  f"x{device} d{device} {gate} {source} {body} sky130_fd_pr__{part['model']} "
                  f"w={part['w_um'] * part['fingers']:g} l={part['l_um']:g} nf={part['fingers']}",
                  f"h{device} n{device} 0 v{device} 1"]
    lines += [".control", "set num_threads=1"]
    for device in terminals:
        lines += [f"noise v(n{device}) vcm dec 1 1k 1meg", "setplot previous",
                  f"let {device}_1mhz = onoise_spectrum[3]", f"print {device}_1mhz"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    found = simulate(BENCH, tmp_path_factory.mktemp("ota"))
    require(found, ("gm1_us", "gm2_us", "gm_ratio", "gain1_db", "gain2_db", "excess_phase1_deg", "excess_phase2_deg",
                    "noise1_1khz_nv", "noise1_1mhz_nv", "noise2_1khz_nv", "noise2_1mhz_nv"), "ota")
    return found


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("operating_point")
    found = simulate(written(folder / "decks", "ota_gm1_operating_point.sp", operating_point_deck(sizes())), folder)
    require(found, ("pair_id", "pair_gm_over_id", "pair_gds", "output_gds", "diode_gm", "diode_gds", "output_gm",
                    "mirror_capacitance", "pair_cdg", "tail_v", "mirror_v"), "operating point")
    return found


def test_figure_parser_reads_printed_values():
    text = "Doing analysis\ngm1_us = 4.412e+01\ngain1_db              =  3.40e+01\nnoise line\n"
    assert figures(text) == {"gm1_us": 44.12, "gain1_db": 34.0}


def test_figure_parser_leaves_garbled_lines_out():
    assert figures("gm1_us = not-a-number\n= 3\n") == {}


def test_bench_bias_follows_the_sizes():
    check_trim(BENCH)


@pytest.mark.parametrize("deck", ["bias.sp", "startup.sp"])
def test_bias_benches_follow_the_sizes(deck):
    check_trim(ROOT / "benches" / deck)


def test_bench_gm_and_gain_against_hand_calculation(bench, point):
    # gm of a five-transistor OTA is that of one input device, gm = (gm/Id) Id
    hand_gm_us = point["pair_gm_over_id"] * point["pair_id"] * 1e6
    assert bench["gm1_us"] == pytest.approx(hand_gm_us, rel=0.05)
    assert bench["gm_ratio"] == pytest.approx(2.0, rel=0.02)
    assert bench["gm2_us"] == pytest.approx(2.0 * bench["gm1_us"], rel=0.02)

    # DC gain gm / (gds2 + gds4), in dB
    hand_gain_db = 20 * math.log10(hand_gm_us * 1e-6 / point["output_gds"])
    assert bench["gain1_db"] == pytest.approx(hand_gain_db, abs=1.0)


def test_excess_phase_against_hand_calculation(bench, point):
    """The mirror doublet with p = gm3 / C at the mirror node, and the transit time cdg / gm of the input pair,
    whose drain charge follows the gate late; both delay the output current by about as much at f0."""
    pole = (point["diode_gm"] + point["diode_gds"] + point["pair_gds"]) / (2 * math.pi * point["mirror_capacitance"])
    doublet = math.degrees(math.atan(F0 / (2 * pole)) - math.atan(F0 / pole))
    gm = point["pair_gm_over_id"] * point["pair_id"]
    transit = -math.degrees(2 * math.pi * F0 * point["pair_cdg"] / gm)
    # 20 % leaves room for the terms left out and still fails a factor of 2 or a dropped term
    assert bench["excess_phase1_deg"] == pytest.approx(doublet + transit, rel=0.2)
    assert abs(transit) > 0.3 * abs(doublet + transit)


def test_excess_phase_is_the_same_in_both_otas(bench):
    # OTA2 is OTA1 with twice the fingers at the same current density
    assert bench["excess_phase2_deg"] == pytest.approx(bench["excess_phase1_deg"], rel=0.02)


def test_noise_against_single_device_runs(bench, point, tmp_path):
    design = sizes()
    deck = written(tmp_path / "decks", "ota_gm1_device_noise.sp", device_noise_deck(design, point))
    devices = simulate(deck, tmp_path)
    require(devices, [f"{device}_1mhz" for device in DEVICES], "device noise")

    # M1 and M3 reach the output through the mirror and M2 and M4 directly, while the tail noise is common mode
    mirrored = (point["output_gm"] / (point["diode_gm"] + point["diode_gds"] + point["pair_gds"])) ** 2
    output = mirrored * (devices["m1_1mhz"] ** 2 + devices["m3_1mhz"] ** 2) + devices["m2_1mhz"] ** 2 \
        + devices["m4_1mhz"] ** 2
    hand_nv = math.sqrt(output) / (bench["gm1_us"] * 1e-6) * 1e9
    # 15 % on the density fails a factor of 2 in the noise power (41 % on the density) as well as one in the density
    assert bench["noise1_1mhz_nv"] == pytest.approx(hand_nv, rel=0.15)

    # M1 alone sits near 4kT gamma gm with gamma of order one, and a unit slip in the device runs would miss by decades
    thermal = 4 * BOLTZMANN * (273.15 + 27) * point["pair_gm_over_id"] * point["pair_id"]
    assert 0.3 < devices["m1_1mhz"] ** 2 / thermal < 3.0

    # OTA2 works as two OTA1s in parallel, with twice the noise power and twice the gm
    assert bench["noise2_1mhz_nv"] == pytest.approx(bench["noise1_1mhz_nv"] / math.sqrt(2), rel=0.02)
    assert bench["noise2_1khz_nv"] == pytest.approx(bench["noise1_1khz_nv"] / math.sqrt(2), rel=0.02)
    assert bench["noise1_1khz_nv"] > bench["noise1_1mhz_nv"]
