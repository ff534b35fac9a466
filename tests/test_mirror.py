# Mirror and guard ring structure

import pytest

from angler import designs
from angler.primitives import GuardRing, Mirror
from angler.primitives.mirror import interleave


def finger_order(cell):
    return "".join("D" if kind == "dummy" else ("R" if drain == "ref" else "O")
                   for kind, drain, _, _ in cell.fets())


@pytest.mark.parametrize("reference, output", [(1, 0), (2, 2), (3, 2), (2, 7), (4, 4)])
def test_interleave_is_symmetric_where_counts_allow(reference, output):
    order = interleave(reference, output)
    print(reference, output, order)
    assert order.count("ref") == reference and order.count("out") == output
    assert order == order[::-1]


@pytest.mark.parametrize("fingers, ratio, expected", [
    (2, 1, "DORROD"),
    (4, 4, "DOOOOORROOOOOORROOOOOD"),
])
def test_finger_order(fingers, ratio, expected):
    cell = Mirror("nfet_01v8", 2.0, 0.5, fingers, ratio)
    assert finger_order(cell) == expected


def test_every_source_serves_two_active_fingers():
    cell = Mirror("pfet_01v8", 2.0, 0.5, 4, 4, dummies=2)
    nets = cell.terminals()
    active = range(cell.dummies, cell.gates - cell.dummies)
    for index in range(cell.dummies + 1, cell.gates - cell.dummies, 2):
        assert nets[index] == "vdd"
        users = [gate for gate in (index - 1, index) if gate in active]
        assert len(users) == 2


def test_finger_counts_match_ratio():
    cell = Mirror("nfet_01v8", 2.0, 0.5, 4, 4)
    active = [drain for kind, drain, _, _ in cell.fets() if kind == "active"]
    assert active.count("out") == 4 * active.count("ref") == 16


def test_netlist_has_no_multiplier():
    for cell in designs.cells():
        text = cell.spice()
        assert " m=" not in text.lower()
        assert f".subckt {cell.name}" in text


@pytest.mark.parametrize("arguments", [
    ("nfet_01v8", 2.0, 0.5, 3, 1),
    ("nfet_01v8", 2.0, 0.5, 2, 0),
    ("nfet_01v8", 2.0, 0.15, 2, 1),
    ("nokit_fet", 2.0, 0.5, 2, 1),
    ("nfet_01v8", 2.003, 0.5, 2, 1),
])
def test_mirror_refuses_bad_parameters(arguments):
    with pytest.raises(ValueError):
        Mirror(*arguments)


def test_one_name_per_parameter_set():
    names = [cell.name for cell in designs.cells()]
    assert len(names) == len(set(names))
    assert Mirror("nfet_01v8", 2.0, 0.5, 2, 1).name == "mirror_n_w2_l0p5_f2_r1_d1"
    assert GuardRing("nwell", 4.0, 4.0).name == "guardring_nwell_4x4_w0p6"


def test_guard_ring_refuses_bad_kind_and_width():
    with pytest.raises(ValueError):
        GuardRing("nokit", 4.0, 4.0)
    with pytest.raises(ValueError):
        GuardRing("ptap", 4.0, 4.0, width=0.4)


def test_mirror_ring_matches_declaration():
    # a cell tapped by a strip draws no ring and declares none
    for record in designs.records():
        drawn = None if getattr(record.cell, "strip", False) else record.cell.ring
        assert record.ring == drawn, record.cell.name
