# VCO buffer alone

import re
from pathlib import Path

import pytest

from angler.blocks.vco import Design
from angler.measure import vco_buffer
from angler.measure.bench import BenchError


@pytest.fixture(scope="module")
def design():
    return Design.load()


def pulse(text, name):
    return [float(value.rstrip("n")) for value in
            re.search(rf"^{name} \S+ 0 pulse\((.*)\)$", text, re.MULTILINE).group(1).split()[2:]]


@pytest.mark.parametrize("case", list(vco_buffer.CASES))
def test_inputs_are_half_a_period_apart(design, case):
    corner = vco_buffer.short_corners()[0]
    text = vco_buffer.deck(design, corner, case)
    delay_a, rise, fall, width, period = pulse(text, "va")
    delay_b = pulse(text, "vb")[0]
    assert delay_b - delay_a == pytest.approx(period / 2, abs=1e-4)

    # above mid-rail for half a period, from the middle of the rise to the middle of the fall
    assert rise / 2 + width + fall / 2 == pytest.approx(period / 2, abs=1e-4)
    assert (rise, fall) == pytest.approx(vco_buffer.CASES[case], abs=1e-4)


@pytest.mark.parametrize("corner", vco_buffer.short_corners(), ids=lambda corner: corner.name)
def test_buffer_duty_within_one_point(design, corner, tmp_path):
    for case in vco_buffer.CASES:
        reading = vco_buffer.duty(design, corner, case, tmp_path / case)
        print(f"{case} input at {corner.name}: {reading:.2f} %")
        assert reading == pytest.approx(50.0, abs=1.0)


@pytest.mark.parametrize("reading, status", [(50.9, 0), (49.1, 0), (51.1, 1), (48.9, 1)])
def test_main_verdict_just_inside_and_past_one_point(monkeypatch, tmp_path, reading, status):
    runs = []

    def stand_in(design, corner, case, folder):
        runs.append(Path(folder))
        return reading if (corner.name, case) == ("ss_1v62", "equal") else 50.0

    monkeypatch.setattr(vco_buffer, "duty", stand_in)
    assert vco_buffer.main(["--out", str(tmp_path)]) == status
    expected = [tmp_path / corner.name / case for corner in vco_buffer.short_corners()
                for case in vco_buffer.CASES]
    assert runs == expected and len(runs) == 9


def test_failed_run_fails(design, tmp_path, monkeypatch):
    corner = vco_buffer.short_corners()[0]
    monkeypatch.setattr(vco_buffer, "cells", lambda design: ".subckt vco_buffer a b out vdd vss\n.ends\n"
                        "xbroken a 0 nokit_device\n")
    with pytest.raises(BenchError):
        vco_buffer.duty(design, corner, "equal", tmp_path)


def test_missing_corner_list_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "analog"\n')
    with pytest.raises(BenchError):
        vco_buffer.short_corners(tmp_path / "limits.toml")
