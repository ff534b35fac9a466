# Resistor string unit figures

from pathlib import Path

import pytest

from angler import designs
from angler.benches import units_deck
from angler.measure import units
from angler.measure.bench import BenchError
from angler.primitives import ResString
from kit import signoff_log

from angler.benches import matched

STRINGS = [cell for cell in designs.cells() if isinstance(cell, ResString) and matched(cell)]

# res_xhigh_po in the kit's combined models (continuous/models_resistors.spice) at tt: the
# body is 2000 ohm/sq over an effective length of l - 0.0592 um and an effective width of
# w - 0.056 um, less 0.0672 um of current crowding below 0.69 um; each head is 188.2 ohm.um
# over that width plus 1.41 um.
SHEET_OHM = 2000.0
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
CROWDING_UM = 0.0672
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41


def line(name, values):
    return "units_result " + name + " " + " ".join(f"{value:.6e}" for value in values)


def hand_ohm(w, l):
    width = w - WIDTH_LOSS_UM - CROWDING_UM * max(0.69 - w, 0)
    return SHEET_OHM * (l - LENGTH_LOSS_UM) / width + 2 * HEAD_OHM_UM / (width + HEAD_WIDTH_UM)


def test_error_just_past_limit():
    result = units.figures(units.parse(line("a", [9949.9, 10050.1])), {"a": 2}, "a")
    print(result)
    assert result["units.error_pct"] == pytest.approx(0.501, abs=1e-6)
    assert result["units.error_pct"] > 0.5


def test_error_just_inside_limit():
    result = units.figures(units.parse(line("a", [9950.1, 10049.9])), {"a": 2}, "a")
    print(result)
    assert result["units.error_pct"] < 0.5


@pytest.mark.parametrize("first, second", [([10e3, 10.1e3], [10e3, 10.3e3]),
                                           ([10e3, 10.3e3], [10e3, 10.1e3])])
def test_worst_in_both_orders(first, second):
    text = "\n".join([line("a", first), line("b", second)])
    result = units.figures(units.parse(text), {"a": 2, "b": 2}, "a")
    print(result)
    assert result["worst"] == ("a" if first[1] == 10.3e3 else "b")
    assert result["units.error_pct"] == pytest.approx(0.15 / 10.15 * 100, rel=1e-6)
    assert result["units.r_unit_kohm"] == pytest.approx(sum(first) / 2e3)


@pytest.mark.parametrize("values", [[10.2e3, 10e3, 10e3], [10e3, 10e3, 10.2e3]])
def test_worst_unit_in_either_place(values):
    result = units.figures(units.parse(line("a", values)), {"a": 3}, "a")
    print(result)
    assert result["units.error_pct"] == pytest.approx(0.2 / 30.2 * 200, rel=1e-6)


def test_spread_of_named_string():
    result = units.figures(units.parse(line("a", [9e3, 10e3, 11e3])), {"a": 3}, "a")
    print(result)
    assert result["units.spread_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("text", [
    "",
    "units_result a",
    "units_result a 1e4 ten 1e4",
    "units_result a 1e4 nan 1e4",
    "units_result a 1e4 0 1e4",
    "units_result a 1e4 -1e4 1e4",
    "units_result a 1e4 1e4",
    "units_result a 1e4 1e4 1e4 1e4",
    line("a", [1e4] * 3) + "\n" + line("a", [1e4] * 3),
])
def test_missing_or_garbled_input_fails(text):
    with pytest.raises(BenchError):
        units.figures(units.parse(text), {"a": 3}, "a")


def test_single_unit_fails():
    with pytest.raises(BenchError):
        units.figures(units.parse(line("a", [1e4])), {"a": 1}, "a")


def test_missing_and_extra_strings_fail():
    with pytest.raises(BenchError):
        units.figures(units.parse(line("a", [1e4, 1e4])), {"a": 2, "b": 2}, "a")
    with pytest.raises(BenchError):
        units.figures(units.parse(line("a", [1e4, 1e4]) + "\n" + line("c", [1e4, 1e4])),
                      {"a": 2}, "a")


def test_post_script_fails_without_log(tmp_path, capsys):
    assert units.main([str(tmp_path)]) == 1
    print(capsys.readouterr().err)


def test_post_script_fails_on_short_line(tmp_path, capsys):
    text = "\n".join(line(cell.name, [1.4e4] * (cell.units - 1)) for cell in STRINGS)
    (tmp_path / "run.log").write_text(text + "\n")
    assert units.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "units in the log" in error


def test_post_script_prints_kilohms(tmp_path, capsys):
    text = "\n".join(line(cell.name, [1.4e4] * cell.units) for cell in STRINGS)
    (tmp_path / "run.log").write_text(text + "\n")
    assert units.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "r_unit_kohm = 14.0000" in out


def test_one_unit_strings_are_left_off_the_bench():
    """The design files hold a one-unit string; neither the deck nor the post script expects it."""
    single = [cell for cell in designs.cells() if isinstance(cell, ResString) and cell.units == 1]
    print([cell.name for cell in single])
    assert single
    deck = units_deck(designs.cells())
    assert not any(cell.name in deck for cell in single)
    assert all(f"units_result {cell.name} " in deck for cell in STRINGS)
    assert not matched(single[0]) and matched(STRINGS[0])


def test_post_script_fails_on_a_one_unit_string_in_the_log(tmp_path, capsys):
    single = next(cell for cell in designs.cells() if isinstance(cell, ResString) and cell.units == 1)
    text = "\n".join([line(cell.name, [1.4e4] * cell.units) for cell in STRINGS] + [line(single.name, [1.4e4])])
    (tmp_path / "run.log").write_text(text + "\n")
    assert units.main([str(tmp_path)]) == 1
    print(capsys.readouterr().err)


def test_committed_deck_is_current():
    assert Path("benches/units.sp").read_text() == units_deck(designs.cells())


def test_unit_against_hand_calculation():
    """The mean unit that sign-off reported at tt against the kit's sheet and head terms
    at the drawn size. A unit of twice the width reads about half."""
    expected = {cell.name: cell.units for cell in STRINGS}
    named = STRINGS[0]
    result = units.figures(units.parse(signoff_log("units")), expected, named.name)
    measured = result["units.r_unit_kohm"] * 1e3
    hand = hand_ohm(named.w, named.l)
    doubled = hand_ohm(0.69, named.l)
    print(f"{named.name}: {measured:.0f} ohm in sign-off, {hand:.0f} ohm by hand, "
          f"{doubled:.0f} ohm by hand at 0.69 um")
    assert measured == pytest.approx(hand, rel=0.10)
    assert measured != pytest.approx(doubled, rel=0.10)
