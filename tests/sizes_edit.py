import copy
import json
import tomllib
from pathlib import Path

SIZES = Path(__file__).resolve().parent.parent / "design" / "gmc_lpf.sizes.toml"


def committed():
    return tomllib.loads(SIZES.read_text())


def toml_text(table, prefix=""):
    lines = [f"{key} = {json.dumps(value)}" for key, value in table.items() if not isinstance(value, dict)]
    for key, value in table.items():
        if isinstance(value, dict):
            lines += ["", f"[{prefix}{key}]", toml_text(value, f"{prefix}{key}.")]
    return "\n".join(lines)


def sizes_file(folder, edit):
    raw = copy.deepcopy(committed())
    edit(raw)
    path = folder / "sizes.toml"
    path.write_text(toml_text(raw) + "\n")
    return path
