# Varactor pair structure and DRC stand-in

import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from angler import designs
from angler.blocks.vco import Design
from angler.primitives import Varactor
from kit import built_layers

REPORT = Path("build/signoff/primitives/report.json")
VARACTORS = [cell for cell in designs.cells() if isinstance(cell, Varactor)]
IDS = [cell.name for cell in VARACTORS]

NWELL = (64, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
PLACE = re.compile(r"\((-?[\d.]+), (-?[\d.]+)\)")


def layers(cell):
    return built_layers(cell.name, {"nwell": NWELL, "tap": TAP, "poly": POLY, "licon": LICON})


# check the order of the row

@pytest.mark.parametrize("devices, dummies, expected", [
    (1, 1, "DABD"),
    (2, 1, "DABABD"),
    (3, 2, "DDABABABDD"),
    (1, 0, "AB"),
])
def test_row_order(devices, dummies, expected):
    order = Varactor(2.0, 0.5, devices, dummies).order()
    text = "".join("D" if half == "dummy" else half.upper() for half in order)
    print(devices, dummies, text)
    assert text == expected


@pytest.mark.parametrize("devices", [1, 2, 5])
def test_row_mirrors_onto_the_other_half(devices):
    order = Varactor(2.0, 0.5, devices, 1).order()
    swapped = [{"a": "b", "b": "a"}.get(half, half) for half in order[::-1]]
    assert swapped == order


def test_netlist_pins_and_dummies():
    cell = Varactor(2.0, 0.5, 2, 1)
    lines = [line.split() for line in cell.spice().splitlines() if line.startswith("X")]
    print("\n".join(" ".join(line) for line in lines))
    assert [line[1:4] for line in lines] == [
        ["vss", "vss", "vss"], ["vf", "a", "vss"], ["vf", "b", "vss"],
        ["vf", "a", "vss"], ["vf", "b", "vss"], ["vss", "vss", "vss"]]
    assert all(line[4:] == ["sky130_fd_pr__cap_var_lvt", "w=2.0", "l=0.5"] for line in lines)
    assert ".subckt varactor_w2_l0p5_n2_d1 vf a b vss" in cell.spice()


@pytest.mark.parametrize("arguments", [
    (0.98, 0.5, 1, 1),
    (2.0, 0.18, 1, 1),
    (2.005, 0.5, 1, 1),
    (2.0, 0.505, 1, 1),
    (2.0, 0.5, 0, 1),
    (2.0, 0.5, 1, -1),
    (2.0, 0.5, 1.5, 1),
])
def test_varactor_refuses_bad_parameters(arguments):
    with pytest.raises(ValueError):
        Varactor(*arguments)


def test_kit_floor_accepted():
    # the varactor_half_width fault halves the VCO's 3.5/0.5 device to 1.75 um (R18)
    assert Varactor(1.0, 0.5, 1, 0, strip=True).name == "varactor_w1_l0p5_n1_d0_st"
    assert Varactor(1.5, 0.5, 1, 0, strip=True).name == "varactor_w1p5_l0p5_n1_d0_st"
    assert Varactor(1.75, 0.5, 1, 0, strip=True).name == "varactor_w1p75_l0p5_n1_d0_st"


def test_committed_vco_varactor_can_be_halved():
    # the committed width is 2 um or more and on the 0.02 um grid, so its half is a drawable
    # device on the 0.01 um grid and at or above the kit's floor
    varactor = Design.load()["stage"]["varactor"]
    print(f"VCO varactor {varactor['w']}/{varactor['l']}, half {varactor['w'] / 2}")
    assert varactor["w"] >= 2.0
    assert round(varactor["w"] * 100) % 2 == 0 and abs(varactor["w"] * 100 - round(varactor["w"] * 100)) < 1e-9
    Varactor(varactor["w"] / 2, varactor["l"], varactor["devices"], 0, strip=True)


def test_name():
    assert Varactor(2.0, 0.5, 1, 1).name == "varactor_w2_l0p5_n1_d1"
    assert Varactor(3.5, 0.36, 4, 2).name == "varactor_w3p5_l0p36_n4_d2"


# check the drawn cells

@pytest.mark.parametrize("cell", VARACTORS, ids=IDS)
def test_one_well_per_device(cell):
    _, found = layers(cell)
    gates = found["poly"] & found["tap"]
    print(f"{cell.name}: {gates.count()} gates, {found['nwell'].count()} wells")
    assert gates.count() == found["nwell"].count() == cell.slots
    for well in found["nwell"].each():
        assert (gates & kdb.Region(well)).count() == 1


@pytest.mark.parametrize("cell", VARACTORS, ids=IDS)
def test_well_contacts_hold_licon(cell):
    """Stand-in for Magic's licon.16, which flags every varactor gate as an uncontacted tap."""
    _, found = layers(cell)
    strips = (found["tap"] & found["nwell"]) - found["poly"]
    print(f"{cell.name}: {strips.count()} well contact strips")
    assert strips.count() == 2 * cell.slots
    for strip in strips.each():
        assert not (found["licon"] & kdb.Region(strip)).is_empty()


@pytest.mark.parametrize("cell", VARACTORS, ids=IDS)
def test_magic_licon16_marks_only_gates(cell):
    assert REPORT.is_file(), "run signoff on the primitives first (make check does)"
    items = json.loads(REPORT.read_text())["checks"]["drc"]["items"]
    item = next((item for item in items if item["name"] == f"{cell.name}/licon.16"), None)
    if item is None:
        pytest.fail(f"Magic no longer flags licon.16 on {cell.name}; drop its tool row from signoff/pending")
    print(item["text"])
    count = int(re.search(r"Magic: (\d+) of", item["text"]).group(1))
    assert count == cell.slots

    # compare each listed place with the gate centres
    layout, found = layers(cell)
    centres = {(round(box.center().x * layout.dbu, 3), round(box.center().y * layout.dbu, 3))
               for box in (polygon.bbox() for polygon in (found["poly"] & found["tap"]).each())}
    places = {(float(x), float(y)) for x, y in PLACE.findall(item["text"])}
    assert places and places <= centres


def test_strip_cell_has_no_ring_and_its_strip_below_the_rails():
    ringed = Varactor(3.0, 0.5, 1, 0)
    strip = Varactor(3.0, 0.5, 1, 0, strip=True)
    geometry = strip.layout()
    lowest = min(bottom for bottom, _ in geometry["rails"].values())
    print(strip.name, geometry["strip"], geometry["rails"])
    assert strip.name == ringed.name + "_st" == "varactor_w3_l0p5_n1_d0_st"
    assert strip.subcells() == [] and ringed.subcells()
    assert geometry["strip"][3] < lowest
    assert geometry["box"][1] == geometry["strip"][1]
