import argparse
import math
import sys
from pathlib import Path

from . import emit
from .amplitude import peak_magnitude
from .errors import SpecificationError
from .prototype import butterworth_lowpass
from .spec import read_specification
from .synthesis import get_section

# the committed gm targets of the cells may differ from the synthesis by rounding alone
GM_TOLERANCE = 0.005


def size(specification_path, sizes_path, out_dir):
    spec = read_specification(specification_path)
    section = get_section(spec.section)
    biquad = butterworth_lowpass(spec.f0_hz, spec.gain)
    sizing = section.size(biquad, spec.c1_f, spec.c2_f)
    network = section.network(sizing)
    sizes = emit.read_sizes(sizes_path)

    lines = [
        f"{spec.name}: section ({section.name}) of Table 8.1, {section.kind}, {spec.prototype}",
        f"f0 = {biquad.f0 / 1e6:.4g} MHz, Q = {biquad.q:.4f}",
        "",
        "| OTA | cell | C (pF) | gm (uS) | committed gm (uS) | tail (uA) |",
        "|---|---|---|---|---|---|",
    ]
    tails = []
    for index, cell in enumerate(emit.OTA_CELLS):
        gm_us = sizing.gm[index] * 1e6
        target = sizes.gm_us[cell]
        if not math.isclose(gm_us, target, rel_tol=GM_TOLERANCE):
            raise SpecificationError(f"{cell}.gm_us", f"is {target:g} in {sizes_path}, the synthesis gives {gm_us:.4g}")
        tail_ua = sizes.finger_current_ua * sizes.cells[cell]["tail"].fingers
        tails.append(tail_ua * 1e-6)
        lines.append(f"| {index + 1} | {cell} | {sizing.capacitance[index] * 1e12:g} | {gm_us:.4g} | {target:g} | {tail_ua:.3g} |")

    lines += ["", "Tail-current terms of equation 8.15 (Is = tail current):", "",
              "| band | term | max | at (Hz) | bound (mV peak) |", "|---|---|---|---|---|"]
    for label, band in (("passband", spec.passband_hz), ("to the test tone", (0.0, spec.test_hz))):
        for index, function in enumerate(network.currents, start=1):
            peak = peak_magnitude(function, band, f"Y{index}")
            lines.append(f"| {label} | Is{index}/\\|Y{index}\\|max | {peak.value * 1e6:.4g} uA/V | {peak.frequency:.4g} "
                         f"| {tails[index - 1] / peak.value * 1e3:.4g} |")
    lines += ["", "The voltage terms and the window bound need the common-mode window of each OTA,",
              "which comes from the device tables; they are not computed yet."]

    text = "\n".join(lines) + "\n"
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{spec.name}.md").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zarif-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size a filter specification")
    sizing.add_argument("specification")
    sizing.add_argument("--sizes", default="design/gmc_lpf.sizes.toml")
    sizing.add_argument("--out", default="build/sized")
    emitting = commands.add_parser("emit", help="write the schematics from the sizes")
    emitting.add_argument("sizes")
    emitting.add_argument("--schematics", default="schematics")
    args = parser.parse_args(argv)
    try:
        if args.command == "size":
            print(size(args.specification, args.sizes, args.out), end="")
        else:
            for path in emit.write_schematics(args.sizes, args.schematics):
                print(f"zarif-sizer: wrote {path}")
    except SpecificationError as error:
        print(f"zarif-sizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
