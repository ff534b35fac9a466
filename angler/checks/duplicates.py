# Duplicate-cell check: no cell is drawn twice under two names
"""Fails where two cells of one GDS hold the same geometry under different names.

Each cell's shapes, its subcells' included, are merged layer by layer and moved so that
the lower left corner of the cell's box lies at the origin; two cells whose layers then
cover the same area are one drawing. Labels are not geometry and are left out, and a cell
that holds no shape is not compared.

    python -m angler check-duplicates GDS [GDS ...]
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from angler.checks.gds import read_layout


class DuplicateError(Exception):
    pass


def load(path):
    """The layout of one GDS; a missing file, another format, a file KLayout cannot read or
    one without a cell fails."""
    layout = read_layout(path, DuplicateError)
    if layout.cells() == 0:
        raise DuplicateError(f"{path} holds no cell")
    return layout


def geometry(layout, cell):
    """Each layer's merged shapes of the cell, its subcells' included, moved so that the lower
    left corner of their box lies at the origin, and that box's size; None for a cell with no
    shape. Labels take no part, not even in the box."""
    layers = {}
    for index in layout.layer_indexes():
        region = kdb.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            info = layout.get_info(index)
            layers[(info.layer, info.datatype)] = region.merged()
    if not layers:
        return None
    box = kdb.Box()
    for region in layers.values():
        box += region.bbox()
    shift = kdb.Trans(-box.left, -box.bottom)
    return {layer: region.transformed(shift) for layer, region in layers.items()}, (box.width(), box.height())


def key(layers, size):
    """A cheap fingerprint of a cell's geometry: its size and each layer's area and piece count."""
    return (size, tuple(sorted((layer, region.area(), region.count()) for layer, region in layers.items())))


def same(first, second):
    if first.keys() != second.keys():
        return False
    return all((first[layer] ^ second[layer]).is_empty() for layer in first)


def duplicates(layout):
    """Pairs of cell names that hold the same geometry, and the number of cells compared."""
    drawn = []
    for cell in layout.each_cell():
        found = geometry(layout, cell)
        if found is not None:
            layers, size = found
            drawn.append((cell.name, key(layers, size), layers))
    found = []
    for index, (name, fingerprint, layers) in enumerate(drawn):
        for other, other_print, other_layers in drawn[index + 1:]:
            if fingerprint == other_print and same(layers, other_layers):
                found.append(tuple(sorted((name, other))))
    return sorted(found), len(drawn)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m angler check-duplicates",
                                     description="Fail where two cells of one GDS hold the same geometry.")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            layout = load(path)
            found, compared = duplicates(layout)
        except DuplicateError as error:
            print(f"check-duplicates: {error}", file=sys.stderr)
            status = 1
            continue
        for first, second in found:
            print(f"{path}: cells {first} and {second} hold the same geometry")
            status = 1
        if not found:
            print(f"{path}: {compared} drawn cells, no two alike")
    return status


if __name__ == "__main__":
    sys.exit(main())
