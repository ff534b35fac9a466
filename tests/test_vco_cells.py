# VCO latch, buffer and bias cells, and the rows they are drawn from

import re

import pytest

from angler.blocks.bias import BIAS_PORTS, Bias
from angler.blocks.buffer import BUFFER_PORTS, LATCH_PORTS, Buffer, Latch
from angler.blocks.rows import GAP_ALIKE, WELL_SPACE, Island, Row, join_wells, stack
from angler.blocks.vco import Design
from angler.build import build_all
from kit import port_labels as kit_port_labels, read_gds as read

DRAWING = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
           "li": (67, 20), "mcon": (67, 44)}
LABEL_LAYERS = {(69, 5): "metal2", (70, 5): "metal3"}

# sign-off's area figures, as the README lists them
AREA_UM2 = {"vco_latch": 352.07, "vco_buffer": 636.7, "vco_bias": 409.56}
AREA_TOLERANCE_UM2 = 0.05
PORTS = {"vco_latch": LATCH_PORTS, "vco_buffer": BUFFER_PORTS, "vco_bias": BIAS_PORTS}
# the library cells that each places, besides kit devices
LIBRARY = {"vco_latch": [], "vco_buffer": ["vco_latch"],
           "vco_bias": ["mirror_p_w2_l0p5_f2_r1_d1", "resstring_w0p35_l0p8_n1_d1_p0p84",
                        "resstring_w0p35_l2_n7_d1_p0p84", "mirror_n_w2_l0p5_f2_r1_d1"]}


@pytest.fixture(scope="module")
def cells():
    design = Design.load()
    return {cell.name: cell for cell in (Latch(design), Buffer(design), Bias(design))}


@pytest.fixture(scope="module")
def built(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco_cells")
    print(f"building the latch, buffer and bias cells and their library cells in {folder}")
    build_all(list(cells.values()), build=folder, jobs=2)
    return folder / "gds"


def port_labels(layout, top, names):
    """Layer and position in nm of each port label, each exactly once."""
    return kit_port_labels(layout, top, names, LABEL_LAYERS)


def asymmetric_um2(layout, top, layer):
    import klayout.db as kdb

    drawn = kdb.Region(top.begin_shapes_rec(layout.layer(*DRAWING[layer]))).merged()
    assert not drawn.is_empty(), f"{top.name} has no {layer}"
    return (drawn ^ drawn.transformed(kdb.Trans(kdb.Trans.M90, 0, 0))).merged().area() * layout.dbu ** 2


# rows and wells without Magic

def test_row_body_replaces_the_rail():
    plain = Row("pfet_01v8", 1, 0.15, (Island("p", "d", "g", "vdd"),), below=(("d",), ("vdd",)), above=(("g",),))
    own = Row("pfet_01v8", 1, 0.15, (Island("p", "d", "g", "s"),), below=(("d",), ("s",)), above=(("g",),),
              body="s")
    print(plain.rail, own.rail)
    assert (plain.rail, own.rail) == ("vdd", "s")
    assert plain.in_nwell and own.in_nwell
    assert not Row("nfet_01v8", 1, 0.15, (), below=(("vss",),), above=()).in_nwell
    own.layout()
    with pytest.raises(ValueError, match="own rail"):
        Row("pfet_01v8", 1, 0.15, (Island("p", "d", "g", "vdd"),), below=(("vdd",), ("d",)),
            above=(("g",),)).layout()


class Paints:
    def __init__(self):
        self.boxes = []

    def paint(self, layer, *box):
        self.boxes.append((layer, box))


def pfet(body=None):
    source = body or "vdd"
    return Row("pfet_01v8", 1, 0.15, (Island("p", "d", "g", source),), below=(("d",), (source,)),
               above=(("g",),), body=body)


def nfet():
    return Row("nfet_01v8", 1, 0.15, (Island("n", "d", "g", "vss"),), below=(("d",), ("vss",)), above=(("g",),))


def test_join_wells_fills_only_the_gap_between_close_vdd_wells():
    script = Paints()
    placed = stack([("upper", pfet(), {}), ("lower", pfet(), {})])
    join_wells(script, placed)
    print(script.boxes)
    assert len(script.boxes) == 1
    layer, (x0, y0, x1, y1) = script.boxes[0]
    upper = placed["upper"].item.layout()["nwell"]
    lower = placed["lower"].item.layout()["nwell"]
    assert layer == "nwell"
    assert (y0, y1) == (lower[3] + placed["lower"].y, upper[1] + placed["upper"].y)
    assert 0 < y1 - y0 < WELL_SPACE and y1 - y0 >= GAP_ALIKE

    # an nfet row between, a well on its own net, or the same two rows shifted alike
    for items in ([("upper", pfet(), {}), ("n", nfet(), {}), ("lower", pfet(), {})],
                  [("upper", pfet(), {}), ("lower", pfet("coarse"), {})]):
        script = Paints()
        join_wells(script, stack(items))
        print([key for key, _, _ in items], script.boxes)
        assert script.boxes == []
    script = Paints()
    join_wells(script, placed, shift=1000)
    assert [box[1] - y0 for _, box in script.boxes] == [1000]


def test_join_wells_leaves_wells_that_are_far_enough_apart():
    placed = stack([("upper", pfet(), {}), ("lower", pfet(), {})])
    upper, lower = placed["upper"], placed["lower"]
    gap = upper.item.layout()["nwell"][1] + upper.y - (lower.item.layout()["nwell"][3] + lower.y)
    for moved, joined in ((WELL_SPACE - gap - 1, 1), (WELL_SPACE - gap, 0)):
        placed["lower"] = lower.__class__(lower.key, lower.item, lower.nets, lower.y - moved, lower.box)
        script = Paints()
        join_wells(script, placed)
        print(f"wells {gap + moved} apart: {script.boxes}")
        assert len(script.boxes) == joined


# the scripts without Magic

@pytest.mark.parametrize("name", list(PORTS))
def test_script_labels_ports_in_order(cells, name, tmp_path):
    cell = cells[name]
    lines = cell.script(str(tmp_path / "mag"), str(tmp_path / "gds" / f"{name}.gds")).splitlines()
    ports = []
    for number, line in enumerate(lines):
        if line.startswith("port make"):
            label = re.fullmatch(r"label (\S+) c \S+", lines[number - 1]).group(1)
            use = re.fullmatch(r"port use (\S+)", lines[number + 1]).group(1)
            ports.append((label, int(line.split()[2]), use))
    print(name, ports)
    uses = {"vdd": "power", "vss": "ground"}
    assert ports == [(net, index, uses.get(net, "signal")) for index, net in enumerate(PORTS[name], start=1)]
    assert f".subckt {name} {' '.join(PORTS[name])}\n" in cell.spice()


@pytest.mark.parametrize("name", list(PORTS))
def test_subcells(cells, name):
    found = [cell.name for cell in cells[name].subcells()]
    print(name, found)
    assert found == LIBRARY[name]


# the built cells

@pytest.mark.parametrize("name", list(PORTS))
def test_area_and_library_cells(cells, built, name):
    layout, top = read(built / f"{name}.gds", name)
    area = top.dbbox().width() * top.dbbox().height()
    placed = [instance.cell.name for instance in top.each_inst()]
    print(f"{name}: {top.dbbox()}, {area:.3f} um2, {sorted(placed)}")
    assert area == pytest.approx(AREA_UM2[name], abs=AREA_TOLERANCE_UM2)
    assert sorted(cell for cell in placed if not cell.startswith("sky130_fd_pr__")) == sorted(LIBRARY[name])
    # the cell is centred on x = 0
    assert top.bbox().left == -top.bbox().right


@pytest.mark.parametrize("name", list(PORTS))
def test_signal_ports_on_metal3_at_the_top_edge(built, name):
    layout, top = read(built / f"{name}.gds", name)
    labels = port_labels(layout, top, PORTS[name])
    for net, (layer, x, y) in labels.items():
        print(net, layer, x, y)
        if net in ("vdd", "vss"):
            assert layer == "metal2" and x < 0
        else:
            assert layer == "metal3"
            assert top.bbox().top - 1000 < y <= top.bbox().top


def test_latch_sides_are_mirror_images(built):
    layout, top = read(built / "vco_latch.gds", "vco_latch")
    labels = port_labels(layout, top, LATCH_PORTS)
    for left, right in (("b", "a"), ("q", "qb")):
        print(left, labels[left], right, labels[right])
        assert labels[left][1] == -labels[right][1] < 0
        assert labels[left][2] == labels[right][2]
    for layer in DRAWING:
        area = asymmetric_um2(layout, top, layer)
        print(f"vco_latch {layer}: {area:.4f} um2 differ from the mirror image")
        assert area == 0


def test_buffer_continues_the_latch_inputs(built):
    """The buffer's a and b leave at the top on the latch's own tracks."""
    latch = port_labels(*read(built / "vco_latch.gds", "vco_latch"), LATCH_PORTS)
    buffer = port_labels(*read(built / "vco_buffer.gds", "vco_buffer"), BUFFER_PORTS)
    for net in ("a", "b"):
        print(net, latch[net], buffer[net])
        assert buffer[net][1] == latch[net][1]


def test_missing_cell_or_file_or_label_fails(built, tmp_path):
    import klayout.db as kdb

    print("reading a missing file and a missing cell")
    with pytest.raises(AssertionError):
        read(tmp_path / "none.gds", "vco_latch")
    with pytest.raises(AssertionError):
        read(built / "vco_latch.gds", "nokit_latch")

    layout, top = read(built / "vco_latch.gds", "vco_latch")
    for shape in list(top.shapes(layout.layer(70, 5)).each()):
        if shape.is_text() and shape.text.string == "qb":
            shape.delete()
    with pytest.raises(AssertionError, match="no label"):
        port_labels(layout, top, LATCH_PORTS)
    top.shapes(layout.layer(70, 5)).insert(kdb.Text("a", kdb.Trans(0, 0)))
    with pytest.raises(AssertionError, match="twice"):
        port_labels(layout, top, ("a",))


@pytest.mark.parametrize("units, refused", [(8, True), (9, False)])
def test_bias_refuses_a_floor_with_both_ends_on_one_side(tmp_path, units, refused):
    # an even floor string ends where it starts, under the vdd bus, which shorted vdd to vbn
    design = Design.load()
    design["bias"]["floor"]["units"] = units
    print(f"floor of {units} units")
    script = lambda: Bias(design).script(str(tmp_path / "mag"), str(tmp_path / "gds" / "vco_bias.gds"))
    if refused:
        with pytest.raises(ValueError, match="both ends"):
            script()
    else:
        assert "vco_bias" in script()
