# =============================================================================
# gallery.py  Command line of the gallery cell scripts
# =============================================================================
"""Each gallery script reads its schematic from cells/ and writes one GDS."""

import argparse
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from . import netlist, tech

CELLS = Path(__file__).resolve().parent.parent / "cells"


def output_folder(text):
    folder = Path(text)
    if not folder.exists():
        raise SystemExit(f"error: output folder {folder} does not exist")
    if not folder.is_dir():
        raise SystemExit(f"error: output folder {folder} is not a folder")
    try:
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        raise SystemExit(f"error: output folder {folder} cannot be written ({error.strerror})") from None
    return folder


def build(name, draw, folder, schematic=None):
    """Draw cell name from its schematic into folder/name.gds; return the path."""
    subcircuit = netlist.read(schematic or CELLS / f"{name}.spice", name)
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell, pins = draw(layout, subcircuit)
    missing = [port for port in subcircuit.ports if port not in pins]
    if missing:
        raise ValueError(f"{name}: the layout labels no pin for the ports {', '.join(missing)}")
    if cell.name != name:
        raise ValueError(f"{name}: the generator named its top cell {cell.name}")
    path = folder / f"{name}.gds"
    layout.write(str(path), write_options())
    return path


def write_options():
    """GDS options without the library and structure timestamps, so two builds of one source are equal."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    return options


def main(name, draw, argv=None):
    parser = argparse.ArgumentParser(description=f"Draw the gallery cell {name}.")
    parser.add_argument("folder", help="output folder, which must exist")
    args = parser.parse_args(argv)
    folder = output_folder(args.folder)
    try:
        path = build(name, draw, folder)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0
