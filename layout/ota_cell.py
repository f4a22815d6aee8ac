import sys

from zarif_sizer import emit

from drawing import Slot, folded_rows, part_device, with_dummies

PORTS = tuple(pin for pin, _ in emit.OTA_PINS)


def ota_rows(cell_sizes):
    """Tail rows, the input pair and the mirror, from the bottom up."""
    pair, mirror, tail = (cell_sizes[part] for part in emit.OTA_PARTS)
    if pair.fingers % 2:
        sys.exit("place.py: the input pair needs an even finger count for its ABBA halves")

    rows = folded_rows(tail, "vbn", "vss", "tail", "M5", "vss")

    # input pair ABBA: A is the inp device, whose drain feeds the mirror diode
    half = part_device(pair, pair.fingers // 2)
    a = Slot(half, "inp", "tail", "mirror", "M1")
    b = Slot(half, "inn", "tail", "out", "M2")
    rows.append(with_dummies(pair, "vss", [a, b, b, a]))

    # mirror interdigitated finger by finger: A is the diode side
    finger = part_device(mirror, 1)
    sides = (Slot(finger, "mirror", "vdd", "mirror", "M3"), Slot(finger, "mirror", "vdd", "out", "M4"))
    rows.append(with_dummies(mirror, "vdd", [sides[index % 2] for index in range(2 * mirror.fingers)]))
    return rows
