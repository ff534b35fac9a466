# Mirror ratio figures

import subprocess
from pathlib import Path

import pytest

from angler.benches import ratio_deck
from angler.measure import ratio
from angler.measure.bench import BenchError
from angler.primitives import Mirror
from kit import library as kit_library


def line(name, gain, multiple=4, reference=5e-6):
    return f"mirror_result {name} {multiple} {reference} {gain * multiple * reference:.9e}"


def test_error_just_past_limit():
    result = ratio.figures(ratio.parse(line("a", 1.0201)), ["a"], "a")
    assert result["ratio.error_pct"] == pytest.approx(2.01, abs=1e-6)
    assert result["ratio.error_pct"] > 2


@pytest.mark.parametrize("first, second", [(1.005, 0.985), (0.985, 1.005)])
def test_worst_in_both_orders(first, second):
    text = "\n".join([line("a", first), line("b", second)])
    result = ratio.figures(ratio.parse(text), ["a", "b"], "a")
    assert result["ratio.error_pct"] == pytest.approx(1.5)
    assert result["ratio.gain"] == pytest.approx(first)


@pytest.mark.parametrize("text", [
    "",
    "mirror_result a 4 5e-6",
    "mirror_result a 4 5e-6 twenty",
    "mirror_result a 0 5e-6 2e-5",
    line("a", 1.0) + "\n" + line("a", 1.0),
])
def test_missing_or_garbled_input_fails(text):
    with pytest.raises(BenchError):
        ratio.figures(ratio.parse(text), ["a"], "a")


def test_missing_and_extra_cells_fail():
    with pytest.raises(BenchError):
        ratio.figures(ratio.parse(line("a", 1.0)), ["a", "b"], "a")
    with pytest.raises(BenchError):
        ratio.figures(ratio.parse(line("a", 1.0) + "\n" + line("c", 1.0)), ["a"], "a")


def test_post_script_fails_without_log(tmp_path):
    assert ratio.main([str(tmp_path)]) == 1


def test_committed_deck_is_current():
    from angler import designs
    assert Path("benches/ratio.sp").read_text() == ratio_deck(designs.cells())


def test_ratio_against_hand_calculation(tmp_path):
    """Four output fingers for each reference finger at equal drain voltage give four
    times the reference current, so 5 uA in gives 20 uA out; a swapped pair gives 1.25 uA."""
    cell = Mirror("nfet_01v8", 2.0, 0.5, 4, 4, current_ua=5)
    library = kit_library()
    deck = ratio_deck([cell]).replace(".control", f".lib {library} tt\n.param vdd=1.8\n"
                                      f".include {cell.name}.spice\n.control", 1)
    (tmp_path / f"{cell.name}.spice").write_text(cell.spice())
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    print(run.stdout[-400:])
    assert run.returncode == 0
    reference, output = ratio.parse(run.stdout)[cell.name][1:]
    assert reference == pytest.approx(5e-6)
    assert output == pytest.approx(20e-6, rel=0.01)
