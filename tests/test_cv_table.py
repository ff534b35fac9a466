# Varactor C-V table

import pytest

from angler.sizing import varactor
from cases.cv_tables import build
from kit import stand_in

DAMAGED = ["empty", "comments_only", "renamed_column", "word_in_row", "short_row",
           "missing_row", "negative", "zero", "unsorted", "repeated_difference", "nan"]


# stand-in ngspice that prints a full sweep of fixed points, then the given text and exit status
FAKE_NGSPICE = """#!/bin/sh
step=0
while [ $step -lt {steps} ]; do
    echo "cv_point $step 1e-15"
    step=$((step + 1))
done
{text}
exit {status}
"""


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cv_tables")
    print(f"writing damaged tables to {folder.name}")
    return build(varactor.TABLE, folder)


def test_committed_table_reads():
    table = varactor.load()
    at_bias = {corner: table.farads(corner, 0.9) * 1e15 for corner in varactor.CORNERS}
    print(at_bias)
    assert at_bias["ss"] < at_bias["tt"] < at_bias["ff"]
    assert 8 < at_bias["tt"] < 11


def test_accumulation_above_depletion():
    table = varactor.load()
    for corner in varactor.CORNERS:
        assert table.farads(corner, 1.8) > 3 * table.farads(corner, -1.8)


def test_out_of_range_and_unknown_corner():
    table = varactor.load()
    with pytest.raises(ValueError):
        table.farads("tt", 1.85)
    with pytest.raises(KeyError):
        table.farads("nokit", 0.9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(varactor.TableError):
        varactor.load(tmp_path / "absent.csv")


@pytest.mark.parametrize("name", DAMAGED)
def test_damaged_table_fails(damaged, name):
    with pytest.raises(varactor.TableError) as error:
        varactor.load(damaged[name])
    print(f"{name}: {error.value}")


def test_committed_table_equals_fresh_run():
    committed = varactor.TABLE.read_text().splitlines()
    fresh = varactor.text().splitlines()
    assert fresh[:4] == committed[:4]
    assert len(fresh) == len(committed)
    for old, new in zip(committed[4:], fresh[4:]):
        old_values = [float(value) for value in old.split(",")]
        new_values = [float(value) for value in new.split(",")]
        assert new_values == pytest.approx(old_values, abs=2e-4), old


@pytest.mark.parametrize("text, status", [
    ("", 0),
    ('echo "Error: no such vector capacitance"', 0),
    ('echo "Error: unknown model sky130_fd_pr__cap_var_lvt" >&2', 0),
    ("", 1),
])
def test_sweep_fails_on_error_text_or_exit_status(tmp_path, monkeypatch, text, status):
    script = FAKE_NGSPICE.format(steps=varactor.STEPS, text=text, status=status)
    monkeypatch.setenv("PATH", stand_in(tmp_path, "ngspice", script))
    if not text and status == 0:
        assert varactor.sweep("tt") == [1e-15] * varactor.STEPS
        return
    with pytest.raises(varactor.TableError, match="ngspice failed at tt") as error:
        varactor.sweep("tt")
    print(error.value)
