# Resistor string structure

import pytest

from angler import designs
from angler.primitives import ResString
from kit import built_layers

STRINGS = [cell for cell in designs.cells() if isinstance(cell, ResString)]
IDS = [cell.name for cell in STRINGS]
POLY = (66, 20)


@pytest.mark.parametrize("arguments", [
    {"w": 0.5, "l": 2.0, "units": 8},
    {"w": 0.35, "l": 0.4, "units": 8},
    {"w": 0.35, "l": 2.005, "units": 8},
    {"w": 0.35, "l": 2.0, "units": 0},
    {"w": 0.35, "l": 2.0, "units": 8, "dummies": -1},
    {"w": 0.35, "l": 2.0, "units": 8, "pitch": 0.35},
    {"w": 0.69, "l": 2.0, "units": 8, "pitch": 0.6},
])
def test_string_refuses_bad_parameters(arguments):
    with pytest.raises(ValueError):
        ResString(**arguments)


def test_name_and_kit_device():
    cell = ResString(0.69, 4.0, 16, 2, 1.5)
    assert cell.name == "resstring_w0p69_l4_n16_d2_p1p5"
    assert cell.kit == "sky130_fd_pr__res_xhigh_po_0p69"
    assert cell.name != ResString(0.69, 4.0, 16, 2, 1.6).name


@pytest.mark.parametrize("count", [1, 2, 3, 8])
def test_joints_run_in_series(count):
    cell = ResString(0.35, 2.0, count)
    joints = cell.joints()
    print(joints)
    assert [name for name, *_ in joints] == cell.ports
    assert joints[0] == ("t0", 0, 0, "bottom")
    assert joints[-1][1:3] == (count - 1, count - 1)

    # unit k ends at joint k and joint k + 1, on opposite ends of the strip
    for index in range(count):
        below, above = joints[index], joints[index + 1]
        assert below[1] <= index <= below[2] and above[1] <= index <= above[2]
        assert below[3] != above[3]


def test_netlist_ports_and_dummies():
    text = ResString(0.35, 2.0, 3, 2).spice()
    print(text)
    assert ".subckt resstring_w0p35_l2_n3_d2_p0p84 t0 t1 t2 t3 vss" in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 7
    assert "XR3 t0 t1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2.0" in devices
    assert "XR5 t2 t3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2.0" in devices
    assert sum(line.startswith("XD") and " vss vss vss " in line for line in devices) == 4


@pytest.mark.parametrize("cell", STRINGS, ids=IDS)
def test_drawn_spacing_is_the_pitch_less_the_width(cell):
    layout, found = built_layers(cell.name, {"poly": POLY})
    strips = found["poly"]
    boxes = sorted((box.left, box.right) for box in (polygon.bbox() for polygon in strips.each()))
    print(f"{cell.name}: {len(boxes)} poly strips")
    assert len(boxes) == cell.units + 2 * cell.dummies
    gaps = {round((second[0] - first[1]) * layout.dbu, 3) for first, second in zip(boxes, boxes[1:])}
    widths = {round((right - left) * layout.dbu, 3) for left, right in boxes}
    print(f"widths {widths} um, gaps {gaps} um")
    assert widths == {cell.w}
    assert gaps == {round(cell.pitch - cell.w, 3)}
