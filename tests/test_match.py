# Pseudo-differential pair match figures

from pathlib import Path

import pytest

from angler import designs
from angler.benches import match_deck
from angler.measure import match
from angler.measure.bench import BenchError
from angler.primitives import DiffPair
from kit import ngspice, signoff_log


def line(name, side_a, side_b, gate=0.85, drain=0.9):
    return f"match_result {name} {side_a:.9e} {side_b:.9e} {gate} {drain}"


def test_error_just_past_limit():
    result = match.figures(match.parse(line("a", 20.202e-6, 20e-6)), ["a"], "a")
    assert result["match.error_pct"] == pytest.approx(1.01, abs=1e-6)
    assert result["match.error_pct"] > 1


@pytest.mark.parametrize("first, second", [((20.1e-6, 20e-6), (19.7e-6, 20e-6)),
                                           ((19.7e-6, 20e-6), (20.1e-6, 20e-6))])
def test_worst_in_both_orders(first, second):
    text = "\n".join([line("a", *first), line("b", *second)])
    result = match.figures(match.parse(text), ["a", "b"], "a")
    assert result["match.error_pct"] == pytest.approx(1.5)
    assert result["worst"] == ("b" if second[0] < 20e-6 else "a")
    assert result["match.id_ua"] == pytest.approx(first[0] * 1e6)


@pytest.mark.parametrize("text", [
    "",
    "match_result a 2e-5 2e-5 0.85",
    "match_result a 2e-5 twenty 0.85 0.9",
    "match_result a 2e-5 nan 0.85 0.9",
    "match_result a 0 2e-5 0.85 0.9",
    "match_result a 2e-5 0 0.85 0.9",
    line("a", 2e-5, 2e-5) + "\n" + line("a", 2e-5, 2e-5),
])
def test_missing_or_garbled_input_fails(text):
    with pytest.raises(BenchError):
        match.figures(match.parse(text), ["a"], "a")


def test_missing_and_extra_cells_fail():
    with pytest.raises(BenchError):
        match.figures(match.parse(line("a", 2e-5, 2e-5)), ["a", "b"], "a")
    with pytest.raises(BenchError):
        match.figures(match.parse(line("a", 2e-5, 2e-5) + "\n" + line("c", 2e-5, 2e-5)), ["a"], "a")


def test_post_script_fails_without_log(tmp_path):
    assert match.main([str(tmp_path)]) == 1


def test_committed_deck_is_current():
    assert Path("benches/match.sp").read_text() == match_deck(designs.cells())


def bare_device(cell, gate, drain, tmp_path, width=None):
    """Drain current of the cell's kit device alone, every finger in parallel, at one bias."""
    kit = f"sky130_fd_pr__{cell.device}"
    rail, sign = ("0", "") if cell.polarity == "n" else ("vdd", "-")
    fingers = "\n".join(f"x{index} d g {rail} {rail} {kit} w={width or cell.finger_w} l={cell.l}"
                        for index in range(cell.fingers))
    deck = (f"* bare {kit}\nvsupply vdd 0 1.8\nvgate g 0 {gate}\nvsense dd d 0\n"
            f"vdrain dd 0 {drain}\n{fingers}\n.control\nop\nlet id = {sign}i(vsense)\n"
            f"echo bare_result x $&id\n.endc\n.end\n")
    output = ngspice(deck, tmp_path)
    return float(next(row for row in output.splitlines() if row.startswith("bare_result")).split()[2])


def test_named_current_against_bare_device(tmp_path):
    """The side a current that sign-off reported at tt against the kit device alone at the
    same gate and drain voltages. Half the width, or gate and drain swapped, must not agree."""
    cell = next(cell for cell in designs.cells() if isinstance(cell, DiffPair))
    side_a, _, gate, drain = match.parse(signoff_log("match"))[cell.name]
    alone = bare_device(cell, gate, drain, tmp_path)
    print(f"{cell.name}: {side_a * 1e6:.3f} uA in sign-off, {alone * 1e6:.3f} uA alone")
    assert alone == pytest.approx(side_a, rel=0.05)

    halved = bare_device(cell, gate, drain, tmp_path, width=cell.finger_w / 2)
    swapped = bare_device(cell, drain, gate, tmp_path)
    print(f"half width {halved * 1e6:.3f} uA, gate and drain swapped {swapped * 1e6:.3f} uA")
    assert halved != pytest.approx(side_a, rel=0.05)
    assert swapped != pytest.approx(side_a, rel=0.05)
