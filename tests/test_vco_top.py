# The VCO laid out whole

import re

import pytest

from angler import designs
from angler.blocks.vco import (LATCH_BOTTOM, M2_SPACE, POSITION, PORTS, SLOTS, Block, Design, metal2_clash,
                               script_labels)
from angler.build import build_all
from kit import port_labels as kit_port_labels, read_gds as read

# sign-off's area figure of the block, as the README gives it
AREA_UM2 = 8383.8
AREA_TOLERANCE_UM2 = 0.05
LABEL_LAYERS = {(69, 5): "metal2", (70, 5): "metal3"}


@pytest.fixture(scope="module")
def block():
    return Block(Design.load())


@pytest.fixture(scope="module")
def built(block, tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco_top")
    print(f"building the VCO and its cells in {folder}")
    build_all([block], build=folder, jobs=2)
    return folder / "gds"


# the floor plan without Magic

def test_every_stage_to_stage_pair_spans_at_most_two_pitches(block):
    """Two stage pitches apart at most, so a wire spans two pitches and the two ports' offsets."""
    from angler.blocks.stage import TRACK

    pitch = block.pitch()
    for index in range(1, 5):
        following = index % 4 + 1
        print(f"stage {index} at {POSITION[index]}, stage {following} at {POSITION[following]}")
        assert abs(POSITION[index] - POSITION[following]) <= 2
    for net, taps in block.ring_nets().items():
        (out, _), (into, _), (load, way) = taps
        print(f"{net}: output at {out}, next input at {into}, latch at {load}")
        assert abs(into - out) <= 2 * pitch + TRACK["inb"] + TRACK["outb"]
        assert way == "down" and abs(load - out) < pitch


def test_cross_wired_pair(block):
    """a4 goes to inb of stage 1 and b4 to its ina, as the schematic has it."""
    from angler.blocks.stage import TRACK

    nets = block.ring_nets()
    assert nets["a4"][1][0] == block.centre(1) + TRACK["inb"]
    assert nets["b4"][1][0] == block.centre(1) + TRACK["ina"]
    assert nets["a1"][1][0] == block.centre(2) + TRACK["ina"]


def test_both_nets_of_each_pair_have_one_length(block):
    nets = block.ring_nets()
    lengths = {}
    for net, (y, low, high) in block.routes().items():
        lengths[net] = high - low + sum(y if way == "up" else LATCH_BOTTOM - y for _, way in nets[net])
        xs = [x for x, _ in nets[net]]
        assert low <= min(xs) and max(xs) <= high
    print(lengths)
    for index in range(1, 5):
        assert lengths[f"a{index}"] == lengths[f"b{index}"]


def test_slots_stay_over_the_row_and_apart(block):
    half = block.stage_cells[1].half_width()
    right = max(POSITION.values()) * block.pitch() + half
    ys = []
    for net, (y, low, high) in block.routes().items():
        assert -half < low and high < right, f"{net} leaves the row"
        ys.append(y)
    assert sorted(ys) == [block.slot_y(net) for net in SLOTS]
    assert len(set(ys)) == len(SLOTS)


def test_ring_is_a_library_size(block):
    """The block's p-tap ring is signed off standing alone, so its size is in the design files."""
    ring = block.guard()[0]
    print(ring.name)
    assert ring.name in [cell.name for cell in designs.cells()]
    assert ring.kind == "ptap"


def test_block_declares_its_ptap_ring_only():
    rings = Design.load().rings()
    print(rings)
    assert rings == {"vco": "ptap"}
    assert designs.declared_ring("vco") == "ptap"


def test_script_labels_ports_in_order(block, tmp_path):
    lines = block.script(str(tmp_path / "mag"), str(tmp_path / "gds" / "vco.gds")).splitlines()
    ports = []
    for number, line in enumerate(lines):
        if line.startswith("port make"):
            name = re.fullmatch(r"label (\S+) c \S+", lines[number - 1]).group(1)
            ports.append((name, int(line.split()[2])))
    print(ports)
    assert ports == [(name, index) for index, name in enumerate(PORTS, start=1)]
    assert f".subckt vco {' '.join(PORTS)}\n" in block.spice()


def inner_nets(text):
    """The flat names of every net inside a subcircuit instance of the top cell that the
    schematic names, and the top cell's own inner nets."""
    cells = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL):
        name, ports, body = match.group(1), match.group(2).split(), match.group(3)
        # an instance's nets, then its cell, then any parameters
        instances = [[field for field in line.split() if "=" not in field]
                     for line in body.splitlines() if line.startswith("x")]
        nets = {net for fields in instances for net in fields[1:-1]}
        cells[name] = (ports, instances, nets - set(ports))

    def names(cell, prefix):
        ports, instances, nets = cells[cell]
        found = {f"{prefix}{net}" for net in nets}
        for fields in instances:
            if fields[-1] in cells and fields[-1].startswith("vco"):
                found |= names(fields[-1], f"{prefix}{fields[0]}_")
        return found

    return names("vco", "")


def test_every_named_inner_net_is_labelled(block, tmp_path):
    text = block.script(str(tmp_path / "mag"), str(tmp_path / "gds" / "vco.gds"))
    labelled = {name for name, _, _, port in script_labels(text) if not port}
    wanted = inner_nets(block.spice())
    print(sorted(wanted - labelled))
    assert wanted == labelled


def test_inner_nets_of_a_garbled_schematic_fail():
    with pytest.raises(KeyError):
        inner_nets(".subckt nokit a b\nx1 a b vco_stage\n.ends\n")


@pytest.mark.parametrize("apart, clash", [(M2_SPACE - 1, True), (M2_SPACE, False)])
def test_metal2_clash_just_past_the_spacing(apart, clash):
    first = ("a1", (0, 0, 100, 80))
    for second in (("b1", (100 + apart, 0, 200, 80)), ("b1", (0, 80 + apart, 100, 160))):
        for shapes in ([first, second], [second, first]):
            print(apart, shapes, metal2_clash(shapes))
            assert (metal2_clash(shapes) is not None) == clash
    assert metal2_clash([first, ("a1", (0, 80, 100, 160))]) is None


def test_script_labels_refuse_a_label_without_its_box():
    assert script_labels("box 0 0 10 10\nlabel a c metal2\nport make 1\n") == [("a", "metal2", (0, 0, 10, 10), True)]
    with pytest.raises(ValueError, match="no box"):
        script_labels("paint metal2\nlabel a c metal2\n")


# the built block

def test_area_and_placed_cells(block, built):
    layout, top = read(built / "vco.gds", "vco")
    area = top.dbbox().width() * top.dbbox().height()
    placed = sorted(instance.cell.name for instance in top.each_inst())
    print(f"vco: {top.dbbox()}, {area:.2f} um2, {placed}")
    assert area == pytest.approx(AREA_UM2, abs=AREA_TOLERANCE_UM2)
    assert placed == sorted(["vco_bias", "vco_stage_startup", "vco_stage_startup", "vco_stage", "vco_stage",
                             "vco_buffer", "vco_latch", "vco_latch", "vco_latch", block.guard()[0].name])


def test_cell_outlines_match_their_layouts(block, built):
    """The outlines that the floor plan is drawn from are those of the built cells."""
    for cell in {cell.name: cell for _, cell, _, _ in block.instances()}.values():
        layout, top = read(built / f"{cell.name}.gds", cell.name)
        box = top.bbox()
        x1, y1, x2, y2 = (value * 5 for value in cell.outline())
        print(cell.name, box, (x1, y1, x2, y2))
        assert (box.left, box.right, box.top) == (x1, x2, y2)
        # implants reach past the taps of the bias's lowest cell
        assert y1 - 200 <= box.bottom <= y1


def test_ports_on_metal3_at_the_top(block, built):
    layout, top = read(built / "vco.gds", "vco")
    found = {name: (layer, y) for name, (layer, _, y) in kit_port_labels(layout, top, PORTS, LABEL_LAYERS).items()}
    print(found)
    assert all(layer == "metal3" for layer, _ in found.values())
    # on the port straps' top 1 um, above the stages and the latch row, inside the ring
    top = block.port_top() * 5
    assert all(top - 1000 <= y <= top < block.inner()[3] * 5 for _, y in found.values())


def test_enclosure_check_passes_and_fails_without_the_ring(block, built, tmp_path):
    from angler.checks import enclosure

    text = enclosure.check(str(built / "vco.gds"), "vco", "ptap")
    print(text)
    assert "ptap ring closed around" in text

    # the block without its ring: the rings of the placed cells remain
    layout, top = read(built / "vco.gds", "vco")
    ring = block.guard()[0].name
    for instance in list(top.each_inst()):
        if instance.cell.name == ring:
            instance.delete()
    path = tmp_path / "vco.gds"
    layout.write(str(path))
    with pytest.raises(enclosure.EnclosureError, match="outside the ptap ring"):
        enclosure.check(str(path), "vco", "ptap")
