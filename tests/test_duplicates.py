# Duplicate-cell check

from pathlib import Path

import klayout.db as kdb
import pytest

from angler.checks import duplicates

METAL1 = (68, 20)
POLY = (66, 20)


def drawing(cell, layout, dx=0, dy=0, nudge=0):
    """Two rectangles on two layers, at an offset, the second one moved by nudge (nm)."""
    cell.shapes(layout.layer(*METAL1)).insert(kdb.Box(dx, dy, dx + 1000, dy + 400))
    cell.shapes(layout.layer(*POLY)).insert(kdb.Box(dx + 200 + nudge, dy - 100, dx + 350 + nudge, dy + 500))


def write(tmp_path, cells, name="pair.gds"):
    """A GDS with a top cell placing each (name, dx, dy, nudge) cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for cell_name, dx, dy, nudge in cells:
        cell = layout.create_cell(cell_name)
        drawing(cell, layout, dx, dy, nudge)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(5000 * len(cells), 0)))
    path = tmp_path / name
    layout.write(str(path))
    return path


@pytest.mark.parametrize("order", [("cell_a", "cell_b"), ("cell_b", "cell_a")])
def test_equal_cells_under_two_names_fail(tmp_path, order, capsys):
    # the same drawing at two different offsets inside the cells, in both orders
    path = write(tmp_path, [(order[0], 0, 0, 0), (order[1], 3000, -700, 0)])
    assert duplicates.main([str(path)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "cells cell_a and cell_b hold the same geometry" in out


def test_one_shape_moved_passes(tmp_path, capsys):
    path = write(tmp_path, [("cell_a", 0, 0, 0), ("cell_b", 3000, -700, 10)])
    assert duplicates.main([str(path)]) == 0
    assert "3 drawn cells, no two alike" in capsys.readouterr().out


def test_labels_are_not_geometry(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    # one label inside the shapes, one far outside them, which must not move the box
    for name, label, where in (("cell_a", "oa", (100, 100)), ("cell_b", "ob", (-9000, 7000))):
        cell = layout.create_cell(name)
        drawing(cell, layout)
        cell.shapes(layout.layer(*METAL1)).insert(kdb.Text(label, kdb.Trans(*where)))
    empty = [layout.create_cell(name) for name in ("spare_a", "spare_b")]
    path = tmp_path / "labels.gds"
    layout.write(str(path))
    found, compared = duplicates.duplicates(duplicates.load(path))
    assert found == [("cell_a", "cell_b")]
    assert compared == 2 and all(cell.is_empty() for cell in empty)


def test_missing_or_garbled_gds_fails(tmp_path, capsys):
    assert duplicates.main([str(tmp_path / "none.gds")]) == 1
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    assert duplicates.main([str(text)]) == 1
    good = write(tmp_path, [("cell_a", 0, 0, 0)])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:60])
    assert duplicates.main([str(cut)]) == 1
    # one bad file among good ones still fails the run
    assert duplicates.main([str(good), str(cut)]) == 1
    print(capsys.readouterr().err)


def test_built_block_has_no_duplicate():
    path = Path("build/gds/vco.gds")
    found, compared = duplicates.duplicates(duplicates.load(path))
    print(f"{path}: {compared} drawn cells, duplicates {found}")
    assert compared > 30 and found == []
