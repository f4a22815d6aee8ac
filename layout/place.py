import argparse
import sys
from pathlib import Path

import klayout.db as db
from zarif_sizer import emit
from zarif_sizer.errors import SpecificationError

import bias_cell
import drawing
import filter_cell
import ota_cell


def read_sizes(path):
    try:
        sizes = emit.read_sizes(path)
    except SpecificationError as error:
        sys.exit(f"place.py: {error}")
    if sizes.bias is None:
        sys.exit(f"place.py: sizes file {path} has no [{emit.BIAS_CELL}] table")
    if sizes.capacitors is None:
        sys.exit(f"place.py: sizes file {path} has no [{emit.FILTER_CELL}] capacitor tables")
    return sizes


def cell_rows(sizes):
    rows = {cell: ota_cell.ota_rows(sizes.cells[cell]) for cell in emit.OTA_CELLS}
    rows[emit.BIAS_CELL] = bias_cell.bias_rows(sizes.bias)
    return rows


def cell_ports(cell):
    return bias_cell.PORTS if cell == emit.BIAS_CELL else ota_cell.PORTS


def write_device_list(sizes, path):
    lines = {}
    for rows in cell_rows(sizes).values():
        for row in rows:
            for device in drawing.row_cells(row):
                lines[device.name] = device.line
    for unit in filter_cell.cap_units(sizes.capacitors):
        lines[unit.name] = unit.line
    lines["ptap"] = "tap ptap p"
    lines["ntap"] = "tap ntap n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines.values()) + "\n")


def write_cell(builder, cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    builder.layout.write(str(path), options)
    print(f"place.py: wrote {path}")


def build(sizes_path, device_dir, out_dir):
    """Each cell in its own GDS, and gmc_lpf with the same three cells as its subcells."""
    sizes = read_sizes(sizes_path)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    builder = drawing.Builder(device_dir)
    cells = {}
    for cell, rows in cell_rows(sizes).items():
        cells[cell] = drawing.draw_cell(builder, cell, rows, cell_ports(cell))
        write_cell(builder, cells[cell].top, out / f"{cell}.gds")
    block = filter_cell.draw(builder, sizes, cells)
    write_cell(builder, block.top, out / f"{emit.FILTER_CELL}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="place.py")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("devices")
    listing.add_argument("--sizes", required=True)
    listing.add_argument("--out", required=True)
    placing = commands.add_parser("place")
    placing.add_argument("--sizes", required=True)
    placing.add_argument("--devices", required=True)
    placing.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.command == "devices":
        write_device_list(read_sizes(args.sizes), args.out)
    else:
        build(args.sizes, args.devices, args.out)


if __name__ == "__main__":
    main()
