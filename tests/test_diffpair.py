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


def test_strip_cell_has_no_ring_and_a_name_of_its_own():
    ringed = DiffPair("pfet_01v8", 2.0, 0.15, 1)
    strip = DiffPair("pfet_01v8", 2.0, 0.15, 1, strip=True)
    print(ringed.name, [cell.name for cell in ringed.subcells()], strip.name)
    assert strip.name == ringed.name + "_st"
    assert [cell.name for cell in ringed.subcells()] and strip.subcells() == []


@pytest.mark.parametrize("strip", [False, True])
def test_drains_face_inward_or_outward(strip):
    """A ringed pair has its drains towards the middle; a strip pair, as the stage uses it, outward."""
    spans = DiffPair("nfet_01v8", 1.0, 0.15, 1, strip=strip).rail_spans()
    print(spans)
    drain_a, source_a = spans["da"], spans["sa"]
    outward = drain_a[0] < source_a[0]
    assert outward == strip
    # side b mirrors side a
    assert spans["db"] == (-drain_a[1], -drain_a[0])
    assert spans["sb"] == (-source_a[1], -source_a[0])


def test_strip_lies_under_the_body_rail():
    cell = DiffPair("nfet_01v8", 4.0, 0.5, 2, joined=True, strip=True)
    geometry = cell.layout()
    x1, y1, x2, y2 = geometry["strip"]
    bottom, top = geometry["rails"]["vss"]
    print(geometry["strip"], (bottom, top), geometry["box"])
    assert y1 < bottom < top < y2
    assert geometry["box"][1] == y1 and geometry["box"][0] == x1


@pytest.mark.parametrize("low, high, count", [(0, 400, 3), (0, 401, 4), (0, 399, 3), (0, 100, 2), (0, 600, 4)])
def test_centred_vias_keep_both_ends_and_the_pitch(low, high, count):
    from angler.primitives.diffpair import STRIP_VIA_PITCH, centred_vias

    vias = centred_vias(low, high)
    print(low, high, vias)
    assert vias[0] == low and vias[-1] == high
    assert len(vias) == count
    assert all(0 < b - a <= STRIP_VIA_PITCH for a, b in zip(vias, vias[1:]))


@pytest.mark.parametrize("low, high, vias", [(0, 85, [42]), (10, 10, [10]), (0, 86, [0, 86])])
def test_centred_vias_give_one_via_where_two_would_be_too_close(low, high, vias):
    """Two vias closer than a tile and its spacing (via.2) become one in the middle."""
    from angler.primitives.diffpair import centred_vias

    print(low, high, centred_vias(low, high))
    assert centred_vias(low, high) == vias
