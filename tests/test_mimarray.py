# MIM array structure

import itertools

import pytest

from angler import designs
from angler.build import layout
from angler.primitives import MimArray
from kit import built_layers

ARRAYS = [cell for cell in designs.cells() if isinstance(cell, MimArray)]
IDS = [cell.name for cell in ARRAYS]
CAPM = (89, 44)
LABELS = {(70, 5): "metal3", (72, 5): "metal5"}


def devices(cell):
    return [line.split() for line in cell.spice().splitlines() if line.startswith("X")]


def drawn(name, folder="build/gds"):
    """The capm shapes and the port labels with their layers of a built cell."""
    layout_db, found = built_layers(name, {"capm": CAPM}, folder)
    top = layout_db.cell(name)
    caps = found["capm"]
    labels = {}
    for (layer, datatype), metal in LABELS.items():
        for shape in top.shapes(layout_db.layer(layer, datatype)).each():
            if shape.is_text():
                labels[shape.text.string] = metal
    return caps, labels


# check the parameters

@pytest.mark.parametrize("arguments", [
    (1.99, 3.0, 2, 2),
    (3.0, 1.5, 2, 2),
    (30.5, 3.0, 2, 2),
    (3.005, 3.0, 2, 2),
    (3.0, 3.0, 0, 2),
    (3.0, 3.0, 2, -1),
    (3.0, 3.0, 2.5, 2),
    (3.0, 3.0, True, 2),
    (3.0, 3.0, 2, 2, 2),
    (3.0, 3.0, 2, 2, True, "rows"),
])
def test_refuses_bad_parameters(arguments):
    print(arguments)
    with pytest.raises(ValueError):
        MimArray(*arguments)


def test_names():
    assert MimArray(3.0, 3.0, 2, 2).name == "mimarray_w3_l3_r2_c2_d1_col"
    assert MimArray(2.5, 4.0, 1, 8, False, "one").name == "mimarray_w2p5_l4_r1_c8_d0_one"


def test_every_parameter_set_has_its_own_name():
    choices = itertools.product((2.0, 2.5, 3.0), (2.0, 3.0), (1, 2, 4), (1, 2, 4),
                                (True, False), ("one", "columns"))
    cells = [MimArray(*values) for values in choices]
    names = {cell.name for cell in cells}
    print(f"{len(cells)} parameter sets, {len(names)} names")
    assert len(names) == len(cells)


# check the ports and the schematic

@pytest.mark.parametrize("grouping, columns, expected", [
    ("one", 1, ["t", "b"]),
    ("one", 3, ["t", "b"]),
    ("columns", 1, ["t0", "b"]),
    ("columns", 4, ["t0", "t1", "t2", "t3", "b"]),
])
def test_ports(grouping, columns, expected):
    cell = MimArray(3.0, 3.0, 2, columns, True, grouping)
    print(cell.name, cell.ports())
    assert cell.ports() == expected
    assert f".subckt {cell.name} {' '.join(expected)}" in cell.spice()


@pytest.mark.parametrize("rows, columns, dummies, grouping", [
    (2, 2, True, "columns"),
    (4, 4, True, "columns"),
    (1, 3, False, "one"),
    (3, 2, True, "one"),
])
def test_schematic_devices(rows, columns, dummies, grouping):
    cell = MimArray(3.0, 3.0, rows, columns, dummies, grouping)
    found = devices(cell)
    active = [line for line in found if line[0].startswith("XC")]
    dummy = [line for line in found if line[0].startswith("XD")]
    ring = 2 * (rows + columns) + 4 if dummies else 0
    print(f"{cell.name}: {len(active)} active, {len(dummy)} dummies")
    assert len(active) == rows * columns
    assert len(dummy) == ring
    assert all(line[1:3] == ["b", "b"] for line in dummy)
    assert all(line[2:] == ["b", "sky130_fd_pr__cap_mim_m3_1", "w=3.0", "l=3.0"] for line in active)
    assert not any("m=" in word for line in found for word in line)
    for top in cell.tops():
        count = sum(line[1] == top for line in active)
        assert count == cell.units_per_group


def test_columns_group_by_column():
    cell = MimArray(3.0, 3.0, 3, 2, True, "columns")
    for column, row, kind, top in cell.units():
        if kind == "active":
            assert top == f"t{column - 1}"
        else:
            assert column in (0, 3) or row in (0, 4)


# check the drawn cells

@pytest.mark.parametrize("cell", ARRAYS, ids=IDS)
def test_built_cell_units_and_ports(cell):
    caps, labels = drawn(cell.name)
    print(f"{cell.name}: {caps.count()} units, ports {labels}")
    assert caps.count() == len(cell.units())
    assert labels == {**{top: "metal5" for top in cell.tops()}, "b": "metal3"}


def test_one_group_without_dummies_draws(tmp_path):
    """The grouping and ring that no signed-off cell uses, drawn by Magic here."""
    cell = MimArray(2.0, 2.0, 1, 3, False, "one")
    print(f"drawing {cell.name}")
    assert layout(cell, tmp_path) is True
    caps, labels = drawn(cell.name, tmp_path / "gds")
    print(f"{cell.name}: {caps.count()} units, ports {labels}")
    assert caps.count() == 3
    assert labels == {"t": "metal5", "b": "metal3"}
