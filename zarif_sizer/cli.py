import argparse
import sys
from pathlib import Path

import tomllib

from . import area, bias as bias_core, compare, emit, predict, transconductor
from .amplitude import check_band, check_test_signal, max_input_amplitude, node_windows, peak_magnitude, window_bound
from .errors import SpecificationError, require_positive
from .prototype import APPROXIMATIONS, COEFFICIENTS, KINDS, Biquad, design
from .spec import read_specification
from .synthesis import SECTIONS, get_section

def size(specification_path, out_dir):
    """Size the section and its transconductors from the device tables; write the sizes, the predicted figures and
    the report into out_dir, or stop with an error and write nothing."""
    spec = read_specification(specification_path)
    section = get_section(spec.section)
    if section.ota_count != len(emit.OTA_CELLS):
        raise SpecificationError(
            "section", f"section ({section.name}) has {section.ota_count} OTAs, and the tool draws the "
                       f"{len(emit.OTA_CELLS)} cells {', '.join(emit.OTA_CELLS)}")
    biquad = spec.biquad
    sizing = section.size(biquad, spec.c1_f, spec.c2_f)
    network = section.network(sizing)
    design = transconductor.design(sizing.gm, biquad.f0, sizing, spec.vdd_v)
    budget = transconductor.Budget()
    nominal = transconductor.NOMINAL

    lines = [
        f"{spec.name}: section ({section.name}) of Table 8.1, {section.kind}, {spec.prototype}",
        f"f0 = {biquad.f0 / 1e6:.4g} MHz, Q = {biquad.q:.4f}, VCM = {design.vcm_v:.3f} V, "
        f"tail finger current {design.finger_current_ua:.4g} uA",
        "",
        "| OTA | cell | C (pF) | gm (uS) | tail at tt, 27 C (uA) |",
        "|---|---|---|---|---|",
    ]
    tails, windows = [], []
    for index, cell in enumerate(design.cells):
        figures = design.figures[cell.name, *nominal]
        tails.append(figures.tail_current_ua * 1e-6)
        corners = [design.figures[cell.name, *where] for where in budget.window_corners]
        windows.append((max(item.window_low_v for item in corners), min(item.window_high_v for item in corners)))
        lines.append(f"| {index + 1} | {cell.name} | {sizing.capacitance[index] * 1e12:g} | {cell.gm_us:.4g} "
                     f"| {figures.tail_current_ua:.3g} |")
    lines += ["", "| cell | device | model | finger W (um) | L (um) | fingers |", "|---|---|---|---|---|---|"]
    for cell in design.cells:
        for name in emit.OTA_PARTS:
            part = cell.parts[name]
            lines.append(f"| {cell.name} | {name} | {part.model} | {part.w_um:g} | {part.l_um:g} | {part.fingers} |")
    lines += ["", "Predicted figures at VCM, with the tail mirrored from one finger:", "",
              "| cell | corner | gm (uS) | DC gain (dB) | mirror pole (MHz) | pair gm/Id | mirror Vsg (V) "
              "| window (V) |",
              "|---|---|---|---|---|---|---|---|"]
    for cell in design.cells:
        for corner in transconductor.CORNERS:
            for temperature in transconductor.TEMPERATURES_C:
                item = design.figures[cell.name, corner, temperature]
                lines.append(f"| {cell.name} | {corner}, {temperature:g} C | {item.gm_us:.4g} | {item.gain_db:.3g} "
                             f"| {item.mirror_pole_mhz:.3g} | {item.pair_gm_over_id:.3g} | {item.mirror_vsg_v:.3f} "
                             f"| {item.window_low_v:.3f} to {item.window_high_v:.3f} |")
    worst = transconductor.greatest(design.thermal_noise_uvrms)
    flicker = transconductor.greatest(design.flicker_noise_uvrms)
    lines += ["", f"Output noise from 1 kHz to 1 MHz: thermal {design.thermal_noise_uvrms[worst]:.3g} uVrms at "
              f"{worst[0]}, {worst[1]:g} C, flicker {design.flicker_noise_uvrms[flicker]:.3g} uVrms at "
              f"{flicker[0]}, {flicker[1]:g} C."]

    lines += ["", "Tail-current terms of equation 8.15 (Is = tail current at tt, 27 C):", "",
              "| band | term | max | at (Hz) | bound (mV peak) |", "|---|---|---|---|---|"]
    for label, band in (("passband", spec.passband_hz), ("to the test tone", (0.0, spec.test_hz))):
        for index, function in enumerate(network.currents, start=1):
            peak = peak_magnitude(function, band, f"Y{index}")
            lines.append(f"| {label} | Is{index}/\\|Y{index}\\|max | {peak.value * 1e6:.4g} uA/V | {peak.frequency:.4g} "
                         f"| {tails[index - 1] / peak.value * 1e3:.4g} |")
    room = node_windows(network.drives, windows)
    lines += ["", "Window terms (each node's window is the overlap of the windows of the OTAs it drives, "
              "at the window corners):", "", "| band | term | room (mV) | bound (mV peak) |", "|---|---|---|---|"]
    bounds = {}
    for label, band in (("passband", spec.passband_hz), ("to the test tone", (0.0, spec.test_hz))):
        bounds[label] = window_bound(network.inputs, vcm=design.vcm_v, windows=room, band=band)
        for term in bounds[label].terms:
            lines.append(f"| {label} | {_escaped(term.name)} | {term.limit * 1e3:.4g} | {term.value * 1e3:.4g} |")
    rooms = [min(design.vcm_v - low, high - design.vcm_v) for low, high in windows]
    tone = max_input_amplitude(network.voltages, network.currents, band=(0.0, spec.test_hz), voltage_limit=rooms,
                               current_limit=tails, ota_count=section.ota_count)
    signal = check_test_signal(tone, bounds["to the test tone"], amplitude=spec.test_peak_v, margin=spec.margin)
    if not signal.passed:
        raise SpecificationError(
            "amplitude", f"the {spec.test_peak_v * 1e3:g} mV test signal at {spec.test_hz / 1e3:g} kHz fails the "
                         f"{' and the '.join(signal.failed)} bound: window {signal.window.value * 1e3:.4g} mV, "
                         f"tail current {signal.current.value * 1e3:.4g} mV against {spec.margin:g} times the signal")
    lines += ["", f"The {spec.test_peak_v * 1e3:g} mV test signal at {spec.test_hz / 1e3:g} kHz lies inside the window bound "
              f"({signal.window.value * 1e3:.4g} mV) and {spec.margin:g} times inside the tail-current bound "
              f"({signal.current.value * 1e3:.4g} mV)."]

    # the bias and the filter take most of the run, so they come after the checks of the transconductors
    bias = bias_core.design(design, spec.vdd_v)
    problems = bias_core.verify(bias)
    if problems:
        raise SpecificationError("bias core", "; ".join(problems))
    prediction = predict.predict(design, bias, spec)
    lines += _bias_lines(bias)
    lines += _filter_lines(prediction, spec.load_f)

    sizes = emit.sizes_text(design, specification_path, bias.sizes, capacitors=prediction.capacitors)
    areas = area.estimate(emit.parse_sizes(tomllib.loads(sizes), "the sized design"))
    lines += _area_lines(areas)

    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = {f"{spec.name}.sizes.toml": sizes,
               f"{spec.name}.predicted.toml": emit.predicted_text(design, specification_path, transconductor.CORNERS,
                                                                  transconductor.TEMPERATURES_C, bias,
                                                                  bias_core.CORNERS, prediction, areas),
               f"{spec.name}.md": "\n".join(lines) + "\n"}
    for name, text in written.items():
        (out / name).write_text(text)
    return written[f"{spec.name}.md"]


def _bias_lines(bias):
    sizes = bias.sizes
    lines = ["", f"Bias core {emit.BIAS_CELL}: K = {bias.ratio}, string {sizes.resistance_ohm / 1e3:.4g} kOhm at code "
             f"{sizes.nominal_code} with a {sizes.lsb_ohm:.4g} Ohm least segment, gm against R to the power of "
             f"-{bias.exponent:.3g}.", "",
             "| corner | core current (uA) | gm R | gm1 (uS) | gm2 (uS) | gm1 drift | code 0 | code 63 | largest step "
             "| bias supply (uA) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, temperature), item in bias.figures.items():
        lines.append(f"| {corner}, {temperature:g} C | {item.core_current_ua:.3g} | {item.gm_r:.3f} | {item.gm1_us:.4g} "
                     f"| {item.gm2_us:.4g} | {bias.drift[corner, temperature]:.4f} | {item.least_code_ratio:.3f} "
                     f"| {item.greatest_code_ratio:.3f} | {item.largest_step:.2%} | {item.supply_current_ua:.3g} |")
    lines += ["", f"Threshold mismatch spreads f0 before the trim by {bias.sigma:.2%} sigma at tt, 27 C. At 27 C a part "
              "3 sigma fast and one 3 sigma slow need these codes.", "",
              "| corner | fast part | slow part |", "|---|---|---|"]
    lines += [f"| {corner} | {low:.1f} | {high:.1f} |" for corner, (low, high) in bias.coverage.items()]
    return lines


def _filter_lines(prediction, load_f):
    lines = ["", f"Filter {emit.FILTER_CELL}: C1 and C2 pre-distorted for finite gain, the mirror doublet, the pair's "
             f"delay, the node parasitics and the {load_f * 1e12:g} pF load, so that f-3dB after the trim is "
             f"{prediction.f0_hz / 1e6:g} MHz at tt, 27 C. With the units as drawn it is {prediction.f3db_residual:+.3%} "
             "off there. The parasitics are at tt, 27 C.", "",
             "| capacitor | node | wanted (pF) | drawn (pF) | units | unit side (um) | gates (fF) | drains (fF) "
             "| wiring (fF) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, node in emit.CAPACITOR_NODES.items():
        unit, parts = prediction.capacitors[name], prediction.parasitics_f[node]
        lines.append(f"| {name.upper()} | {node} | {prediction.wanted_f[name] * 1e12:.4f} "
                     f"| {prediction.drawn_f[name] * 1e12:.4f} | {unit.units} | {unit.w_um:g} | {parts['gate'] * 1e15:.0f} "
                     f"| {parts['drain'] * 1e15:.1f} | {parts['wiring'] * 1e15:.0f} |")
    lines += ["", "The trim code puts the -90 degree point of out nearest f0 at 27 C and is held over temperature:", "",
              "| corner | trim code | f90 (kHz) | Q | f-3dB (kHz) | gain at 10 kHz (dB) | supply (uA) | HD3 (dB) "
              "| noise (uVrms) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for (corner, temperature), item in prediction.figures.items():
        lines.append(f"| {corner}, {temperature:g} C | {item.trim_code} | {item.f90_hz / 1e3:.1f} | {item.q:.4f} "
                     f"| {item.f3db_hz / 1e3:.1f} | {item.passband_gain_db:.3f} | {item.supply_current_ua:.1f} "
                     f"| {item.hd3_db:.1f} | {item.noise_uvrms:.1f} |")
    return lines


def _area_lines(areas):
    lines = ["", "Outlines as the placer draws them from these sizes:", "",
             "| cell | width (um) | height (um) | area (um²) |", "|---|---|---|---|"]
    lines += [f"| {cell} | {outline.width_um:.2f} | {outline.height_um:.2f} | {outline.area_um2:.0f} |"
              for cell, outline in areas.items()]
    return lines


def _escaped(text):
    return text.replace("|", "\\|")


def synth(section_name, biquad, c1, c2, vs, current_limit, band):
    """The table of one section: gm of each OTA, the node functions' maxima over `band` and equation 8.15."""
    section = get_section(section_name)
    sizing = section.size(biquad, c1, c2)
    network = section.network(sizing)
    band = check_band(band)
    bound = max_input_amplitude(
        network.voltages, network.currents, band=band, voltage_limit=vs, current_limit=current_limit,
        ota_count=section.ota_count,
    )
    terms = {term.name: term for term in bound.terms}
    lines = [
        f"section ({section.name}), {section.kind}, G(s) = {section.form}",
        f"a2 = {biquad.a2:.6g}, a1 = {biquad.a1:.6g}, a0 = {biquad.a0:.6g}, b1 = {biquad.b1:.6g}, b0 = {biquad.b0:.6g}",
        f"f0 = {biquad.f0:.6g} Hz, Q = {biquad.q:.4f}, C1 = {c1 * 1e12:g} pF, C2 = {c2 * 1e12:g} pF",
        "constraints: " + ", ".join(section.constraints),
        "relations: " + ", ".join(section.relations),
        "",
        "| OTA | + input | - input | output | gm (uS) |",
        "|---|---|---|---|---|",
    ]
    for number, (gm, ota) in enumerate(zip(sizing.gm, sizing.topology.otas), start=1):
        lines.append(f"| {number} | {ota.plus} | {ota.minus} | {ota.output} | {gm * 1e6:.4g} |")
    lines += [
        "",
        f"Node functions over {band[0]:g} Hz to {band[1]:g} Hz:",
        "",
        "| OTA | \\|H\\|max | at (Hz) | \\|Y\\|max (uA/V) | at (Hz) |",
        "|---|---|---|---|---|",
    ]
    for number in range(1, section.ota_count + 1):
        voltage, current = terms[f"Vs{number}/|H{number}|max"], terms[f"Is{number}/|Y{number}|max"]
        lines.append(f"| {number} | {voltage.peak:.4g} | {voltage.frequency:.4g} | {current.peak * 1e6:.4g} "
                     f"| {current.frequency:.4g} |")
    lines += [
        "",
        f"Maximum input amplitude, equation 8.15, with Vs = {vs:g} V and Is = {current_limit * 1e6:g} uA:",
        "",
        "| term | limit | bound (V peak) |",
        "|---|---|---|",
    ]
    for term in bound.terms:
        limit = f"{term.limit:g} V" if term.kind == "voltage" else f"{term.limit * 1e6:g} uA"
        lines.append(f"| {_escaped(term.name)} | {limit} | {term.value:.4g} |")
    lines += ["", f"The maximum input amplitude is {bound.value:.4g} V peak, set by {bound.least.name}."]
    return "\n".join(lines) + "\n"


# options of synth by the quantity that the prototypes name; the kind comes from the section, so the prototype is at fault
OPTIONS = {"f0": "--f0", "q": "--q", "gain": "--gain", "ripple_db": "--ripple-db", "kind": "--prototype"}
OPTIONS.update({name: f"--{name}" for name in COEFFICIENTS})


def _refuse(args, names, reason):
    for name in names:
        if getattr(args, name) is not None:
            raise SpecificationError("--" + name.replace("_", "-"), reason)


def _target(args, kind) -> Biquad:
    given = [name for name in COEFFICIENTS if getattr(args, name) is not None]
    if given:
        _refuse(args, ("f0", "q", "gain", "ripple_db", "kind"), "is not used with the coefficients a2 to b0")
        if args.prototype is not None:
            raise SpecificationError("--prototype", "is not used with the coefficients a2 to b0")
        for name in COEFFICIENTS:
            if name not in given:
                raise SpecificationError(f"--{name}", "is missing; give all of --a2, --a1, --a0, --b1 and --b0")
        return Biquad(**{name: getattr(args, name) for name in COEFFICIENTS})
    if args.f0 is None:
        raise SpecificationError("--f0", "is missing; give --f0 with --q or --prototype, or the coefficients")
    if args.q is not None and args.prototype is not None:
        raise SpecificationError("--q", "and --prototype are alternatives; give one")
    if args.q is None and args.prototype is None:
        raise SpecificationError("--q", "is missing; give --q or --prototype")
    if args.prototype != "chebyshev":
        _refuse(args, ("ripple_db",), "is used by the chebyshev prototype only")
    elif args.ripple_db is None:
        raise SpecificationError("--ripple-db", "is missing; the chebyshev prototype needs it")
    gain = 1.0 if args.gain is None else args.gain
    if args.prototype is not None:
        return design(kind, args.prototype, f0=args.f0, gain=gain, ripple_db=args.ripple_db)
    return design(kind, "biquad", f0=args.f0, q=args.q, gain=gain)


def _synth_biquad(args, kind) -> Biquad:
    try:
        return _target(args, kind)
    except SpecificationError as error:
        raise SpecificationError(OPTIONS.get(error.quantity, error.quantity), error.reason) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zarif-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size a filter specification")
    sizing.add_argument("specification")
    sizing.add_argument("--out", default="build/sized")
    emitting = commands.add_parser("emit", help="write the schematics from the sizes")
    emitting.add_argument("sizes")
    emitting.add_argument("--schematics", default="schematics")
    comparing = commands.add_parser("compare", help="compare the predicted figures with a sign-off run")
    comparing.add_argument("--predicted", default=str(compare.PREDICTED))
    comparing.add_argument("--run", default=str(compare.RUN), help="folder of the sign-off run")
    comparing.add_argument("--pending", default=str(compare.PENDING))
    synthesis = commands.add_parser("synth", help="size one section and print its amplitude bound")
    synthesis.add_argument("section", choices=list(SECTIONS))
    synthesis.add_argument("--f0", type=float, help="natural frequency, or the corner of --prototype (Hz)")
    synthesis.add_argument("--q", type=float, help="pole quality factor")
    synthesis.add_argument("--prototype", choices=APPROXIMATIONS)
    synthesis.add_argument("--ripple-db", type=float, help="passband ripple of the chebyshev prototype (dB)")
    synthesis.add_argument("--gain", type=float, help="gain of the target, 1 if not given")
    synthesis.add_argument("--kind", choices=KINDS, help="kind of the general section")
    for name in COEFFICIENTS:
        synthesis.add_argument(f"--{name}", type=float, help="coefficient of G(s) in rad/s, instead of --f0; "
                               "write a negative value as --a1=-2e7")
    synthesis.add_argument("--c1", type=float, required=True, help="C1 (pF)")
    synthesis.add_argument("--c2", type=float, required=True, help="C2 (pF)")
    synthesis.add_argument("--vs", type=float, required=True, help="output voltage limit of every OTA (V peak)")
    synthesis.add_argument("--is", dest="current_limit", type=float, required=True,
                           help="output current limit of every OTA (uA)")
    synthesis.add_argument("--band", type=float, nargs=2, metavar=("F1", "F2"), help="band (Hz), 0 to f0 if not given")
    args = parser.parse_args(argv)
    if args.command == "compare":
        return compare.main(args.predicted, args.run, args.pending)
    try:
        if args.command == "size":
            print(size(args.specification, args.out), end="")
        elif args.command == "synth":
            section = get_section(args.section)
            kind = section.kind
            if args.kind is not None and kind != "biquad":
                raise SpecificationError(
                    "--kind", f"is for the general section; section ({section.name}) is fixed to its kind, {kind}"
                )
            if kind == "biquad":
                kind = args.kind
                if kind is None and args.f0 is not None:
                    raise SpecificationError("--kind", "is missing; the general section needs --kind with --f0")
            biquad = _synth_biquad(args, kind)
            band = args.band if args.band is not None else (0.0, biquad.f0 if args.f0 is None else args.f0)
            c1 = require_positive("--c1", args.c1) * 1e-12
            c2 = require_positive("--c2", args.c2) * 1e-12
            vs = require_positive("--vs", args.vs)
            current_limit = require_positive("--is", args.current_limit) * 1e-6
            print(synth(args.section, biquad, c1, c2, vs, current_limit, band), end="")
        else:
            for path in emit.write_schematics(args.sizes, args.schematics):
                print(f"zarif-sizer: wrote {path}")
    except SpecificationError as error:
        print(f"zarif-sizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
