# VCO frequency benches without the simulator

import pytest

from angler.blocks.vco import Design
from angler.measure import vco_bench
from angler.measure.bench import BenchError
from angler.measure.vco_bench import Step, full_window, nearest, stimulus

ENVIRONMENT = {"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": "unused",
               "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


@pytest.fixture(scope="module")
def design():
    return Design.load()


def ring(code, vf):
    """A fake ring: 300 MHz at code 0 falling 4 MHz a code, K_F of 15 MHz/V."""
    return max(300.0 - 4.0 * code - 15.0 * (vf - 0.5), 0.0)


def fake(frequency):
    """A stand-in for one transient pass that reads frequency(code, vf) at every step."""
    passes = []

    def simulate(steps, design, environment, bench, label, least):
        passes.append((label, [(step.code, step.vf) for step in steps]))
        return [frequency(step.code, step.vf) for step in steps]

    return simulate, passes


def test_windows_follow_the_steps(design):
    print("laying out two steps")
    steps = [Step(0, 0.5, 5.0, 40.0), Step(63, 1.3, 30.0, 100.0)]
    vc, vf, windows, stop = stimulus(steps, design, 1.8)
    assert windows == [pytest.approx((5e-9, 45e-9)), pytest.approx((75e-9, 175e-9))]
    assert stop == pytest.approx(175.0)
    assert vc[0] == (0.0, design.level(0, 1.8))
    assert vc[-2] == (45.0, design.level(0, 1.8))
    assert vc[-1] == (45.0 + vco_bench.EDGE_NS, pytest.approx(design.level(63, 1.8)))
    assert vf[-1] == (45.0 + vco_bench.EDGE_NS, 1.3)


def test_full_window_holds_five_crossings():
    for short, fraction in ((150.0, 0.9), (120.0, 0.6), (0.0, 0.9)):
        slowest = max(short * fraction, vco_bench.SLOWEST_MHZ)
        window = full_window(short, fraction)
        assert window * 1e-9 * slowest * 1e6 >= 5.0 + 0.5


def test_nearest_in_both_orders():
    assert nearest({10: 150.0, 11: 130.0}, 140.0) == 10
    assert nearest({11: 130.0, 10: 150.0}, 140.0) == 10
    assert nearest({10: 150.0, 11: 138.0}, 140.0) == 11
    assert nearest({11: 138.0, 10: 150.0}, 140.0) == 11


def test_band_on_a_good_ring(design, monkeypatch):
    simulate, passes = fake(ring)
    monkeypatch.setattr(vco_bench, "simulate", simulate)
    lines = vco_bench.band(design, ENVIRONMENT)

    # the worst pair is the first one that meets the band: 4 MHz step against 12 MHz of fine range
    assert lines[0] == "overlap_mhz = 8.000"
    full = dict(passes)["full"]
    assert {code for code, _ in full} >= set(range(36, 46))


def test_band_with_a_stopped_code_fails(design, monkeypatch):
    def holed(code, vf):
        return 0.0 if code == 40 else ring(code, vf)

    simulate, _ = fake(holed)
    monkeypatch.setattr(vco_bench, "simulate", simulate)
    # pair 39, 40: 0 MHz against f(39, 1.3 V) = 132 MHz
    assert vco_bench.band(design, ENVIRONMENT)[0] == "overlap_mhz = -132.000"


def test_band_that_steps_past_fails(design, monkeypatch):
    def stepped(code, vf):
        return ring(code, vf) - (30.0 if code >= 40 else 0.0)

    simulate, _ = fake(stepped)
    monkeypatch.setattr(vco_bench, "simulate", simulate)
    assert float(vco_bench.band(design, ENVIRONMENT)[0].split("=")[1]) < 0


def test_band_undecided_at_high_vf_fails(design, monkeypatch):
    def silent(code, vf):
        return 0.0 if (code == 40 and vf > 1.0) else ring(code, vf)

    simulate, _ = fake(silent)
    monkeypatch.setattr(vco_bench, "simulate", simulate)
    with pytest.raises(BenchError):
        vco_bench.band(design, ENVIRONMENT)


def test_tune_picks_codes_and_steps(design, monkeypatch):
    simulate, _ = fake(ring)
    monkeypatch.setattr(vco_bench, "simulate", simulate)
    lines = dict(line.split(" = ") for line in vco_bench.tune(design, ENVIRONMENT))
    assert float(lines["kf_min_mhz_per_v"]) == pytest.approx(15.0)
    assert float(lines["kf_max_mhz_per_v"]) == pytest.approx(15.0)

    # f(code, 0.9 V) = 294 - 4 code
    assert (lines["code_120mhz"], lines["code_140mhz"], lines["code_160mhz"]) == ("43", "38", "33")


def test_missing_environment_fails(monkeypatch):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert vco_bench.main(["band"]) == 1
    assert vco_bench.main(["nokit"]) == 2


@pytest.mark.xfail(strict=True, reason="listed miss: wide_fine_range, f(1.3 V) taken from f(0.5 V) in the short pass")
def test_band_with_a_wide_fine_range_outside_the_window(design, monkeypatch):
    # code 30 reads 225 MHz at 0.5 V and 150 MHz at 1.3 V, so its pair with code 29
    # (244 MHz at 1.3 V) meets the band with an overlap of -19 MHz
    def wide(code, vf):
        if code <= 29:
            return 380.0 - 4.0 * code - 25.0 * (vf - 0.5)
        if code == 30:
            return 225.0 - 93.75 * (vf - 0.5)
        return ring(code, vf)

    simulate, _ = fake(wide)
    monkeypatch.setattr(vco_bench, "simulate", simulate)
    with pytest.raises(BenchError):
        value = float(vco_bench.band(design, ENVIRONMENT)[0].split("=")[1])
        if value < 0:
            raise BenchError("negative overlap")
