# Guard-ring enclosure check

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from angler import designs
from angler.checks.gds import read_layout

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
CAPM = (89, 44)
CAP2M = (97, 44)
RPM = (86, 20)
URPM = (79, 20)

RINGS = ("ptap", "nwell")


class EnclosureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise EnclosureError(message)


def declared(cell, design_dir):
    """The ring a design file declares for the cell."""
    path = Path(design_dir)
    try:
        entries = None
        if path.is_file():
            with open(path, "rb") as handle:
                entries = tomllib.load(handle).get("cell")
        if entries is not None:
            found = [entry for entry in entries if entry.get("name") == cell]
            if not found:
                raise KeyError(f"no design file in {design_dir} describes {cell}")
            ring = found[0].get("ring")
        else:
            ring = designs.declared_ring(cell, design_dir)
    except KeyError as error:
        raise EnclosureError(error.args[0]) from None
    except (OSError, ValueError, TypeError, AttributeError) as error:
        raise EnclosureError(f"cannot read design file {design_dir}: {error}") from None

    if ring is None:
        raise EnclosureError(f"{cell} declares no guard ring; pass --ring ptap or --ring nwell")
    return ring


def load(gds_path, cell):
    path = Path(gds_path)
    layout = read_layout(path, EnclosureError)
    top = layout.cell(cell)
    if top is None:
        raise EnclosureError(f"{path} holds no cell {cell}")
    return layout, top


def check(gds_path, cell, ring=None, design_dir="designs"):
    layout, top = load(gds_path, cell)
    if ring is None:
        ring = declared(cell, design_dir)
    if ring not in RINGS:
        raise EnclosureError(f"unknown ring kind {ring!r}; use ptap or nwell")

    # flatten each layer of the whole hierarchy
    def shapes(*layers):
        region = kdb.Region()
        for layer in layers:
            region += kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))
        return region

    # select ring shapes of the asked kind
    tap = shapes(TAP)
    if ring == "ptap":
        bands = (tap & shapes(PSDM)) - shapes(NWELL)
    else:
        bands = tap & shapes(NSDM) & shapes(NWELL)
    if bands.is_empty():
        raise EnclosureError(f"{cell} has no {ring} ring shapes")

    # find the inside of every closed ring
    inside = bands.merged().holes()
    if inside.is_empty():
        raise EnclosureError(f"{cell}: the {ring} ring is not closed, it has a gap")

    # collect gates, varactors, poly resistors and MIM capacitors
    devices = (shapes(DIFF) & shapes(POLY)) - tap
    devices += shapes(POLY) & tap & shapes(NWELL)
    devices += shapes(POLY) & shapes(RPM, URPM)
    devices += shapes(CAPM, CAP2M)
    devices.merge()

    outside = devices - inside
    if not outside.is_empty():
        box = outside.bbox().to_dtype(layout.dbu)
        raise EnclosureError(
            f"{cell}: device area outside the {ring} ring, within "
            f"({box.left:g}, {box.bottom:g}) to ({box.right:g}, {box.top:g}) um")
    if devices.is_empty():
        return f"{cell}: {ring} ring closed, no devices"
    count = devices.count()
    return f"{cell}: {ring} ring closed around {count} device{'s' if count != 1 else ''}"


def main(argv=None):
    parser = Parser(prog="angler check-enclosure",
                    description="Check that a closed guard ring surrounds every device of a cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--ring", help="ptap or nwell; the design file's ring when left out")
    parser.add_argument("--designs", default="designs", help="folder of design files, or one file")
    try:
        args = parser.parse_args(argv)
        print(check(args.gds, args.cell, args.ring, args.designs))
    except EnclosureError as error:
        print(f"check-enclosure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
