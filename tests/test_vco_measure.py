# VCO bench measurements

import itertools

import numpy as np
import pytest

from angler.measure import vco
from angler.measure.bench import BenchError

SUPPLY_V = 1.8
LEVEL_V = 0.9
STEP_S = 10e-12
EDGE_S = 50e-12


def square(freq_mhz, phase=0.0, duty=0.5, stop=50e-9):
    """A rail-to-rail square wave with linear edges, sampled every 10 ps."""
    time = np.arange(0.0, stop + STEP_S / 2, STEP_S)
    period = 1e-6 / freq_mhz
    into = ((time / period + phase) % 1.0) * period
    corners = [0.0, EDGE_S, duty * period, duty * period + EDGE_S, period]
    return time, SUPPLY_V * np.interp(into, corners, [0, 1, 1, 0, 0])


def write(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


# Frequency

def test_flat_and_four_edges_read_zero():
    time = np.arange(0.0, 50e-9, STEP_S)
    assert vco.frequency_mhz(time, np.full(time.size, SUPPLY_V), LEVEL_V, 5e-9, 45e-9) == 0.0

    time, value = square(100.0)
    edges = [t for t in vco.rising_crossings(time, value, LEVEL_V) if 1e-9 <= t <= 41e-9]
    assert len(edges) == 4
    assert vco.frequency_mhz(time, value, LEVEL_V, 1e-9, 41e-9) == 0.0


def test_known_frequency():
    time, value = square(140.0, phase=0.3)
    assert vco.frequency_mhz(time, value, LEVEL_V, 5e-9, 45e-9) == pytest.approx(140.0, rel=1e-3)


@pytest.mark.parametrize("fast, slow", list(itertools.product([0.0, 0.3, 0.7], repeat=2)))
def test_kf_free_of_phase(fast, slow):
    freq = [vco.frequency_mhz(*square(f, phase=phase, duty=0.52), LEVEL_V, 5e-9, 45e-9)
            for f, phase in [(140.0, fast), (138.5, slow)]]
    assert vco.kf_steps([0.5, 0.6], freq) == [pytest.approx(15.0, rel=0.02)]


def test_least_crossings_limit():
    time, value = square(100.0, stop=60e-9)
    assert vco.frequency_mhz(time, value, LEVEL_V, 1e-9, 51e-9) == pytest.approx(100.0)
    assert vco.frequency_mhz(time, value, LEVEL_V, 1e-9, 41e-9, least=4) == pytest.approx(100.0)
    assert vco.frequency_mhz(time, value, LEVEL_V, 1e-9, 41e-9, least=5) == 0.0


def test_sample_on_level_counts_once():
    time = np.arange(6) * 1e-9
    value = np.array([0.0, LEVEL_V, LEVEL_V, SUPPLY_V, LEVEL_V, 0.0])
    assert vco.rising_crossings(time, value, LEVEL_V) == [1e-9]


@pytest.mark.parametrize("start, stop, least", [(30e-9, 20e-9, 5), (20e-9, 20e-9, 5),
                                                (-1e-9, 20e-9, 5), (5e-9, 51e-9, 5),
                                                (5e-9, 45e-9, 1)])
def test_bad_window_fails(start, stop, least):
    with pytest.raises(BenchError):
        vco.frequency_mhz(*square(140.0), LEVEL_V, start, stop, least)


# Waveform checks

def test_waveform_with_a_repeated_time_fails():
    time = np.array([0.0, 1e-9, 1e-9, 2e-9])
    value = np.array([0.0, 0.9, 0.9, 1.8])
    with pytest.raises(BenchError, match="does not rise strictly"):
        vco.waveform(time, value)
    assert vco.waveform(time[[0, 1, 3]], value[[0, 1, 3]])[0].tolist() == [0.0, 1e-9, 2e-9]


# Waveform file

def test_wrdata_drops_repeated_time(tmp_path):
    path = write(tmp_path / "out.data", [" 0.0e+00  0.0", " 1.0e-09  0.9", " 1.0e-09  0.9",
                                         " 2.0e-09  1.8"])
    time, value = vco.read_wrdata(path)
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert value.tolist() == [0.0, 0.9, 1.8]


@pytest.mark.parametrize("lines", [[], ["0 0", "1e-9 0.9 1.8"], ["0 0", "1e-9 high"],
                                   ["0 0", "1e-9 nan"], ["0 0", "2e-9 0.9", "1e-9 1.8"]],
                         ids=["empty", "three_fields", "word", "nan", "falling_time"])
def test_bad_wrdata_fails(tmp_path, lines):
    with pytest.raises(BenchError):
        vco.read_wrdata(write(tmp_path / "out.data", lines))


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(BenchError):
        vco.read_wrdata(tmp_path / "none.data")


# Tuning gain

@pytest.mark.parametrize("order", [[3, 4], [4, 3]])
def test_kf_figures_in_both_orders(order):
    steps = {3: [14.0, 18.5], 4: [12.5, 16.0]}
    result = vco.kf_figures({code: steps[code] for code in order})
    assert result == {"kf_min_mhz_per_v": 12.5, "kf_max_mhz_per_v": 18.5,
                      "min_code": 4, "max_code": 3, "monotonic": 1}


def test_rising_step_is_not_monotonic():
    result = vco.kf_figures({0: vco.kf_steps([0.5, 0.9, 1.3], [150.0, 144.0, 146.0])})
    assert result["monotonic"] == 0
    assert result["kf_min_mhz_per_v"] <= 0


@pytest.mark.parametrize("vf, freq", [([0.5], [150.0]), ([0.5, 0.9], [150.0]),
                                      ([0.9, 0.5], [150.0, 144.0])])
def test_bad_sweep_fails(vf, freq):
    with pytest.raises(BenchError):
        vco.kf_steps(vf, freq)


@pytest.mark.parametrize("steps", [{}, {0: []}])
def test_kf_figures_without_steps_fail(steps):
    with pytest.raises(BenchError):
        vco.kf_figures(steps)


# Band coverage

GOOD = {0: (175.0, 150.0), 1: (155.0, 135.0), 2: (140.0, 120.0), 3: (124.0, 104.0),
        4: (110.0, 92.0)}


def test_good_sweep_overlaps():
    assert vco.band_overlap(GOOD) == {"overlap_mhz": 4.0, "pair": 2}


def test_stopped_code_in_band_overlaps_negative():
    result = vco.band_overlap({**GOOD, 2: (0.0, 0.0)})
    assert result["overlap_mhz"] == -135.0
    assert result["pair"] == 1


def test_hole_past_band_overlaps_negative():
    result = vco.band_overlap({0: (180.0, 165.0), 1: (115.0, 100.0)})
    assert result == {"overlap_mhz": -50.0, "pair": 0}


def test_sweep_outside_band_fails():
    with pytest.raises(BenchError, match="no pair of codes meets"):
        vco.band_overlap({0: (200.0, 185.0), 1: (182.0, 165.0), 2: (163.0, 161.0)})


def test_far_code_of_pair_is_measured():
    short = {0: (170.0, 150.0), 1: (155.0, 135.0), 2: (138.0, 126.0), 3: (118.0, 106.0),
             4: (100.0, 88.0)}
    chosen = vco.select_pairs(short)
    assert chosen == [0, 1, 2, 3]
    result = vco.band_overlap({code: short[code] for code in chosen})
    assert result == {"overlap_mhz": pytest.approx(-8.0), "pair": 2}


@pytest.mark.parametrize("f_next_high_vf, f_this_low_vf, meets",
                         [(100.0, 120.0, True), (100.0, 119.9, False),
                          (160.0, 180.0, True), (160.1, 180.0, False)])
def test_joint_span_at_band_edges(f_next_high_vf, f_this_low_vf, meets):
    assert vco.joint_span_meets(f_next_high_vf, f_this_low_vf) is meets


def test_missing_short_code_fails():
    with pytest.raises(BenchError):
        vco.select_pairs({0: (170.0, 150.0), 2: (138.0, 126.0)})
