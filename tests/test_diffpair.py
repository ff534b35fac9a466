# Pseudo-differential pair structure

import pytest

from angler import designs
from angler.primitives import DiffPair

SWAP = {"a": "b", "b": "a", None: None}


def sides(cell):
    return "".join("D" if side is None else side.upper() for side in cell.order())


@pytest.mark.parametrize("fingers, arrangement, expected", [
    (1, "ab", "DABD"),
    (2, "ab", "DABABD"),
    (2, "abba", "DABBAD"),
    (4, "abba", "DABBAABBAD"),
])
def test_order(fingers, arrangement, expected):
    assert sides(DiffPair("nfet_01v8", 1.0 * fingers, 0.15, fingers, arrangement)) == expected


@pytest.mark.parametrize("arrangement", ["ab", "abba"])
def test_halves_mirror_each_other(arrangement):
    """Interdigitated rows mirror a onto b; common-centroid rows mirror each side onto itself."""
    order = DiffPair("pfet_01v8", 8.0, 0.15, 4, arrangement).order()
    mirrored = order[::-1]
    if arrangement == "ab":
        mirrored = [SWAP[side] for side in mirrored]
    assert mirrored == order


def test_sources_split_or_joined():
    split = DiffPair("nfet_01v8", 1.0, 0.15, 1)
    joined = DiffPair("nfet_01v8", 4.0, 0.15, 4, "abba", joined=True)
    assert split.ports == ["ga", "gb", "da", "db", "sa", "sb", "vss"]
    assert joined.ports == ["ga", "gb", "da", "db", "s", "vss"]
    assert {fet[3] for fet in joined.fets() if fet[0] == "active"} == {"s"}
    assert joined.name == "diffpair_n_w4_l0p15_f4_abba_cs_d1"


def test_each_side_gets_its_fingers():
    cell = DiffPair("pfet_01v8", 8.0, 0.15, 4, "abba")
    active = [fet for fet in cell.fets() if fet[0] == "active"]
    assert [fet[1] for fet in active].count("da") == 4
    assert [fet[1] for fet in active].count("db") == 4
    assert all(fet[1][1] == fet[2][1] == fet[3][1] for fet in active)
    assert cell.finger_w == 2.0


@pytest.mark.parametrize("arguments", [
    ("nokit_fet", 1.0, 0.15, 1),
    ("nfet_01v8", 1.0, 0.14, 1),
    ("nfet_01v8", 1.0, 0.155, 1),
    ("nfet_01v8", 0.8, 0.15, 2),
    ("nfet_01v8", 3.0, 0.15, 3, "abba"),
    ("nfet_01v8", 1.0, 0.15, 1, "abab"),
    ("nfet_01v8", 1.0, 0.15, 0),
])
def test_refuses_bad_parameters(arguments):
    with pytest.raises(ValueError):
        DiffPair(*arguments)


def test_design_files_hold_the_stage_switch_sizes():
    """The ring's switching devices, 1/0.15 nfet and 2/0.15 pfet, are signed off standing alone."""
    pairs = {(cell.device, cell.w, cell.l, cell.fingers)
             for cell in designs.cells() if isinstance(cell, DiffPair)}
    print(sorted(pairs))
    assert ("nfet_01v8", 1.0, 0.15, 1) in pairs
    assert ("pfet_01v8", 2.0, 0.15, 1) in pairs
    assert any(fingers > 1 for _, _, _, fingers in pairs)
