# MIM array capacitance figures

import os
import re
from pathlib import Path

import pytest

from angler import designs
from angler.benches import caps_deck
from angler.measure import caps
from angler.measure.bench import BenchError
from angler.primitives import MimArray
from kit import built_layers, signoff_log

ARRAYS = [cell for cell in designs.cells() if isinstance(cell, MimArray)]
CAPM = (89, 44)

# Typical-corner MIM terms of the kit's cap_mim_m3_1 model card
# (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice), whose camimc and
# cpmimc stand in libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
CORNER_FILE = "sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
CAMIMC = 2.00e-15       # F/um2
CPMIMC = 0.19e-15       # F/um

# Magic's extraction has no shield for the MIM layer, so it adds the metal 4 top plate's
# area and fringe over the metal 3 bottom plate to every unit. The coefficients are
# those of the kit's Magic tech file (metal4 over metal3, defaultoverlap and
# defaultsideoverlap).
PLATE_AREA = 84.03e-18  # F/um2
PLATE_SIDE = 70.52e-18  # F/um

# the kit generator draws the top plate 0.195 um inside each cap edge
PLATE_INSET = 0.195


def line(name, *values):
    return "caps_result " + name + "".join(f" {value:.6e}" for value in values)


def figures(text, expected, per_group=1):
    return caps.figures(caps.parse(text), expected, next(iter(expected)), per_group)


def test_error_just_past_limit():
    result = figures(line("a", 10.101e-15, 9.899e-15), {"a": 2})
    print(result)
    assert result["caps.error_pct"] == pytest.approx(1.01, abs=1e-6)
    assert result["caps.error_pct"] > 1


@pytest.mark.parametrize("first, second", [((20e-15, 20e-15, 20e-15), (20.3e-15, 19.9e-15, 19.8e-15)),
                                           ((20.3e-15, 19.9e-15, 19.8e-15), (20e-15, 20e-15, 20e-15))])
def test_worst_in_both_orders(first, second):
    text = "\n".join([line("a", *first), line("b", *second)])
    result = figures(text, {"a": 3, "b": 3}, per_group=2)
    print(result)
    assert result["worst"] == ("a group 0" if first[0] == 20.3e-15 else "b group 0")
    assert result["caps.error_pct"] == pytest.approx(1.5)
    assert result["caps.c_unit_ff"] == pytest.approx(10.0)


@pytest.mark.parametrize("values", [(20e-15, 20e-15, 20.4e-15), (20.4e-15, 20e-15, 20e-15)])
def test_worst_group_within_an_array(values):
    result = figures(line("a", *values), {"a": 3})
    print(result)
    assert result["worst"] == f"a group {values.index(20.4e-15)}"
    assert result["caps.error_pct"] == pytest.approx((20.4 / (60.4 / 3) - 1) * 100)


@pytest.mark.parametrize("text", [
    "",
    "caps_result a",
    "caps_result a 20e-15 twenty",
    "caps_result a 20e-15 0",
    "caps_result a -20e-15 20e-15",
    "caps_result a nan 20e-15",
    line("a", 20e-15, 20e-15) + "\n" + line("a", 20e-15, 20e-15),
])
def test_missing_or_garbled_input_fails(text):
    with pytest.raises(BenchError):
        figures(text, {"a": 2})


@pytest.mark.parametrize("values", [(20e-15,), (20e-15, 20e-15, 20e-15)])
def test_wrong_value_count_fails(values):
    with pytest.raises(BenchError, match="values"):
        figures(line("a", *values), {"a": 2})


def test_single_group_fails():
    with pytest.raises(BenchError, match="one group"):
        figures(line("a", 20e-15), {"a": 1})


def test_missing_and_extra_cells_fail():
    with pytest.raises(BenchError):
        figures(line("a", 20e-15, 20e-15), {"a": 2, "b": 2})
    with pytest.raises(BenchError):
        figures(line("a", 20e-15, 20e-15) + "\n" + line("c", 20e-15, 20e-15), {"a": 2})


def test_post_script_fails_without_log(tmp_path, capsys):
    assert caps.main([str(tmp_path)]) == 1
    print(capsys.readouterr().err)


def test_post_script_fails_on_wrong_count(tmp_path, capsys):
    text = "\n".join(line(cell.name, *[20e-15] * (len(cell.tops()) + 1)) for cell in ARRAYS)
    (tmp_path / "run.log").write_text(text + "\n")
    assert caps.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "values" in error


def test_post_script_prints_femtofarads(tmp_path, capsys):
    text = "\n".join(line(cell.name, *[cell.units_per_group * 20e-15] * len(cell.tops()))
                     for cell in ARRAYS)
    (tmp_path / "run.log").write_text(text + "\n")
    assert caps.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "c_unit_ff = 20.0000" in out
    assert "error_pct = 0.0000" in out


# arrays of two and of four units a column
UNEQUAL_GROUPS = {
    "short": ("[[mimarray]]\nw = 3.0\nl = 3.0\nrows = 2\ncolumns = 2\n", 2),
    "tall": ("[[mimarray]]\nw = 3.0\nl = 3.0\nrows = 4\ncolumns = 2\n", 4),
}


@pytest.mark.parametrize("order", [("short", "tall"), ("tall", "short")])
def test_each_array_takes_its_own_group_size(tmp_path, monkeypatch, capsys, order):
    """Both arrays of a design file, in either order, read their own units per group,
    and the post script divides the first array's groups by its own."""
    folder = tmp_path / "designs"
    folder.mkdir()
    (folder / "cells.toml").write_text("\n".join(UNEQUAL_GROUPS[key][0] for key in order))
    arrays = designs.cells(folder)
    found = [caps.units_per_group(cell.name, folder) for cell in arrays]
    print(f"{[cell.name for cell in arrays]}: {found} units per group")
    assert found == [UNEQUAL_GROUPS[key][1] for key in order]

    # give every unit 20 fF
    text = "\n".join(line(cell.name, *[cell.units_per_group * 20e-15] * len(cell.tops()))
                     for cell in arrays)
    (tmp_path / "run.log").write_text(text + "\n")
    monkeypatch.chdir(tmp_path)
    assert caps.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "c_unit_ff = 20.0000" in out


def test_unknown_array_fails():
    with pytest.raises(BenchError, match="no MIM array"):
        caps.units_per_group("mimarray_absent")


def test_deck_refuses_a_single_group():
    with pytest.raises(ValueError, match="one top-plate group"):
        caps_deck([MimArray(3.0, 3.0, 2, 2, True, "one")])


def test_committed_deck_is_current():
    assert Path("benches/caps.sp").read_text() == caps_deck(designs.cells())


def test_kit_terms_match_the_corner_file():
    text = (Path(os.environ["PDK_ROOT"]) / CORNER_FILE).read_text()
    found = {name: float(value) for name, value in
             re.findall(r"(camimc|cpmimc)\s*=\s*([-+.\deE]+)", text)}
    print(found)
    assert found == {"camimc": CAMIMC, "cpmimc": CPMIMC}


def drawn_unit(cell):
    """Width and length of the MIM units in the built GDS, in um."""
    layout, layers = built_layers(cell.name, {"capm": CAPM})
    found = layers["capm"]
    assert found.count() == len(cell.units())
    sizes = {(box.width(), box.height()) for box in (shape.bbox() for shape in found.each())}
    assert len(sizes) == 1, f"units of unequal size: {sizes}"
    width, length = next(iter(sizes))
    return width * layout.dbu, length * layout.dbu


def test_unit_capacitance_by_hand():
    """c_unit_ff of sign-off's tt run against the kit's area and perimeter terms on the drawn
    unit, with Magic's top-plate terms added, within 10 %."""
    result = caps.figures(caps.parse(signoff_log("caps")), {cell.name: len(cell.tops()) for cell in ARRAYS},
                          ARRAYS[0].name, ARRAYS[0].units_per_group)
    measured = result["caps.c_unit_ff"]
    width, length = drawn_unit(ARRAYS[0])
    device = CAMIMC * width * length + CPMIMC * 2 * (width + length)
    plate_w = width - 2 * PLATE_INSET
    plate_l = length - 2 * PLATE_INSET
    extra = PLATE_AREA * plate_w * plate_l + PLATE_SIDE * 2 * (plate_w + plate_l)
    hand = (device + extra) * 1e15
    print(f"{ARRAYS[0].name}: drawn unit {width:.3f} x {length:.3f} um")
    print(f"kit terms {device * 1e15:.3f} fF, top plate over metal 3 {extra * 1e15:.3f} fF, "
          f"hand {hand:.3f} fF, bench {measured:.3f} fF ({(measured / hand - 1) * 100:+.2f} %)")
    assert abs(measured / hand - 1) < 0.10
