import sys
from collections import Counter

from zarif_sizer import emit

from drawing import BarRow, Row, Slot, bar_chains, bridges, folded_rows, part_device, unique, with_dummies

PORTS = ("vbn1", "vbn2", *(f"trim[{bit}]" for bit in reversed(range(emit.TRIM_BITS))), "vdd", "vss")


def bias_rows(bias):
    """Resistor bars, nfet rows and pfet rows of bias_gm, from the bottom up."""
    transistors = {name: (part, drain, gate, source)
                   for name, part, drain, gate, source, _ in emit.bias_transistors(bias)}
    resistors = emit.bias_resistors(bias)

    def slot(name, fingers=None):
        part, drain, gate, source = transistors[name]
        return Slot(part_device(part, fingers), gate, source, drain, name)

    def folded(name):
        part, drain, gate, source = transistors[name]
        return folded_rows(part, gate, source, drain, name, "vss")

    def centroid(centre, sides):
        # core device in the middle
        part = transistors[sides][0]
        if part.fingers % 2:
            sys.exit(f"place.py: {sides} needs an even finger count to sit on both sides of {centre}")
        half = slot(sides, part.fingers // 2)
        return with_dummies(part, "vss", [half, slot(centre), half])

    counts = Counter(net for _, drain, gate, source in transistors.values() for net in (drain, gate, source))
    counts.update(net for _, _, plus, minus, _ in resistors for net in (plus, minus))
    rows = bar_rows(resistors, counts)

    # trim switches beside the string
    rows.append(Row([slot(f"MS{bit}") for bit in range(emit.TRIM_BITS)]))

    # reference and its cascode
    rows += folded("MR")
    rows.append(with_dummies(transistors["MRC"][0], "vss", [slot("MRC")]))

    # level diode, latch and hold capacitor
    rows.append(Row([slot(name) for name in ("MV", "MU", "MH", "MIN", "MCQ")]))

    # core and cascode pairs
    rows.append(centroid("MN1", "MN2"))
    rows.append(centroid("MC1", "MC2"))

    # pfet mirror, its copies and the latch
    mirror = transistors["MP1"][0]
    sides = (slot("MP1", 1), slot("MP2", 1))
    mirror_row = with_dummies(mirror, "vdd", [sides[index % 2] for index in range(2 * mirror.fingers)])
    rows.append(Row([slot("MP3"), *mirror_row.slots]))
    rows.append(Row([slot("MP4"), slot("MQ")]))
    rows.append(Row([slot("MIP"), slot("MCZ")]))
    return rows


def bar_rows(resistors, counts):
    """One row of bars for each resistor model, the trimmed string's row on top next to its switches."""
    models = sorted(unique(resistor.model for _, resistor, _, _, _ in resistors),
                    key=lambda model: model == emit.CORE_RESISTOR)
    rows = []
    for model in models:
        bars = bar_chains([(name, resistor, plus, minus)
                           for name, resistor, plus, minus, _ in resistors if resistor.model == model])
        # nets that stay on the row
        local = frozenset(net for _, _, net in bridges(bars) if counts[net] == 2 and net not in PORTS)
        rows.append(BarRow(bars, local))
    return rows
