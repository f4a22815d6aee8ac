import math
import os
import re
import sys
from pathlib import Path

RAW = "noise_parts.raw"
TOTAL = "onoise_total"
# BSIM4 names a device's flicker generator NAME.1overf, and the kit's resistor subcircuits NAME_1overf
FLICKER = re.compile(r"[._]1overf$")


class RawError(Exception):
    pass


def read(path):
    """The integrated output noise of every generator (V rms) from an ascii raw file of ngspice's noise2 plot."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RawError(f"cannot read {path}: {error}") from None
    header, separator, values = text.partition("\nValues:\n")
    if not separator:
        raise RawError(f"{path} has no Values section; write it with filetype=ascii")
    fields = dict(re.findall(r"^(No\. Variables|No\. Points): *(\S+)$", header, re.M))
    if fields.get("No. Points") != "1":
        raise RawError(f"{path} is not an integrated noise plot of one point")
    names = re.findall(r"^\t\d+\t(\S+)\t\S+$", header, re.M)
    if not names or str(len(names)) != fields.get("No. Variables"):
        raise RawError(f"{path} lists {len(names)} variables against {fields.get('No. Variables')}")
    words = values.split()
    if len(words) != len(names) + 1 or words[0] != "0":
        raise RawError(f"{path} holds {len(words) - 1} values for {len(names)} variables")
    found = {}
    for name, word in zip(names, words[1:]):
        try:
            value = float(word)
        except ValueError:
            raise RawError(f"{path}: {name} has the value {word!r}") from None
        if not math.isfinite(value) or value < 0:
            raise RawError(f"{path}: {name} is {value}")
        bare = re.sub(r"^v\((.*)\)$", r"\1", name)
        if bare in found:
            raise RawError(f"{path}: {bare} is listed twice")
        found[bare] = value
    return found


def parts(noise):
    """Total, flicker and thermal output noise (V rms). Every generator that is not flicker is white: channel,
    gate and resistor thermal noise and the gate currents' shot noise."""
    if TOTAL not in noise:
        raise RawError(f"no {TOTAL} among {len(noise)} variables")
    total = noise[TOTAL]
    flicker = [value for name, value in noise.items() if name.startswith(TOTAL) and FLICKER.search(name)]
    if not flicker:
        raise RawError("no flicker generator: the noise analysis was run without a summary point")
    power = sum(value ** 2 for value in flicker)
    if power > total ** 2 * (1 + 1e-9):
        raise RawError(f"flicker exceeds the total {total:.6g} V by {math.sqrt(power) / total - 1:.3g}")
    return total, math.sqrt(power), math.sqrt(max(total ** 2 - power, 0.0))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        total, flicker, thermal = parts(read(Path(folder) / RAW))
    except RawError as error:
        sys.exit(str(error))
    print(f"out_flicker_uvrms = {flicker * 1e6:.6g}")
    print(f"out_thermal_uvrms = {thermal * 1e6:.6g}")


if __name__ == "__main__":
    main()
