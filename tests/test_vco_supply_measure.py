# VCO duty, supply current and start-up measurements

import numpy as np
import pytest

from angler.measure import vco
from angler.measure.bench import BenchError
from test_vco_measure import square as rail_square

SUPPLY_V = 1.8
LEVEL_V = 0.9
STEP_S = 10e-12
STOP_S = 120e-9


def square(freq_mhz, duty=0.5, phase=0.0, stop=STOP_S):
    return rail_square(freq_mhz, phase=phase, duty=duty, stop=stop)


def train(rises, stop):
    """An output that rises at each given time (s) and falls halfway to the next rise."""
    time = np.arange(0.0, stop + STEP_S / 2, STEP_S)
    value = np.zeros(time.size)
    for first, second in zip(rises, rises[1:]):
        value[(time >= first) & (time < (first + second) / 2)] = SUPPLY_V
    return time, value


def periods_from(start, lengths):
    rises = [start]
    for length in lengths:
        rises.append(rises[-1] + length)
    return rises


# Duty

@pytest.mark.parametrize("duty", [0.449, 0.5, 0.551])
@pytest.mark.parametrize("phase", [0.0, 0.37, 0.81])
def test_duty_of_known_square(duty, phase):
    time, value = square(140.0, duty, phase)
    assert vco.duty_pct(time, value, LEVEL_V, 10e-9, 110e-9) == pytest.approx(100 * duty, abs=0.02)


def test_duty_just_past_each_limit():
    assert vco.duty_pct(*square(140.0, 0.4495), LEVEL_V, 10e-9, 110e-9) < 45.0
    assert vco.duty_pct(*square(140.0, 0.5505), LEVEL_V, 10e-9, 110e-9) > 55.0


def test_duty_of_stopped_output():
    time = np.arange(0.0, 50e-9, STEP_S)
    assert vco.duty_pct(time, np.full(time.size, SUPPLY_V), LEVEL_V, 5e-9, 45e-9) == 100.0
    assert vco.duty_pct(time, np.zeros(time.size), LEVEL_V, 5e-9, 45e-9) == 0.0


def test_duty_outside_data_fails():
    time, value = square(140.0)
    with pytest.raises(BenchError):
        vco.duty_pct(time, value, LEVEL_V, 10e-9, 200e-9)
    with pytest.raises(BenchError):
        vco.duty_pct(time, value, LEVEL_V, 50e-9, 10e-9)


@pytest.mark.parametrize("readings", [{40: 46.0, 43: 47.5, 46: 52.0}, {46: 52.0, 43: 47.5, 40: 46.0}])
def test_duty_extremes_in_both_orders(readings):
    assert vco.extremes(readings) == ((40, 46.0), (46, 52.0))


def test_extremes_tie_goes_to_lower_key():
    assert vco.extremes({5: 1.0, 2: 1.0}) == ((2, 1.0), (2, 1.0))


@pytest.mark.parametrize("readings", [{}, {1: float("nan")}])
def test_bad_extremes_fail(readings):
    with pytest.raises(BenchError):
        vco.extremes(readings)


# Supply current

def pulsed_current(time, freq_mhz, charge, phase=0.0):
    """Current into the supply's positive node: one triangle of charge each period, drawn from it."""
    period = 1e-6 / freq_mhz
    into = ((time / period + phase) % 1.0) * period
    width = period / 4
    peak = 2 * charge / width
    return -np.interp(into, [0.0, width / 2, width, period], [0.0, peak, 0.0, 0.0])


@pytest.mark.parametrize("phase", [0.0, 0.4])
def test_supply_of_one_charge_a_period(phase):
    # 1.5 pC a period at 140 MHz is 210 uA
    time, value = square(140.0, stop=120e-9)
    current = pulsed_current(time, 140.0, 1.5e-12, phase)
    assert vco.supply_ua(time, value, current, LEVEL_V, 5e-9, 110e-9) == pytest.approx(210.0, rel=2e-3)


def test_supply_just_past_limit():
    time, value = square(140.0)
    current = np.full(time.size, -400.5e-6)
    assert vco.supply_ua(time, value, current, LEVEL_V, 5e-9, 110e-9) == pytest.approx(400.5, rel=1e-9)


def test_supply_with_too_few_periods_fails():
    time, value = square(140.0)
    with pytest.raises(BenchError):
        vco.supply_ua(time, value, np.zeros(time.size), LEVEL_V, 5e-9, 70e-9)


# Start-up

def test_ring_that_settles_late():
    # ragged periods up to 150 ns, then 7 ns periods
    rises = periods_from(30e-9, [12e-9, 20e-9, 9e-9, 15e-9, 30e-9, 11e-9, 14e-9, 9e-9])
    assert rises[-1] == pytest.approx(150e-9)
    rises += periods_from(rises[-1], [7e-9] * 12)[1:]
    time, value = train(rises, 260e-9)
    assert vco.settle_ns(time, value, LEVEL_V, 20e-9) == pytest.approx(130.0, abs=0.05)


def test_ring_settled_just_past_limit():
    rises = periods_from(170.5e-9, [10e-9] * 5)
    rises += periods_from(rises[-1], [7e-9] * 8)[1:]
    time, value = train(rises, 300e-9)
    assert vco.settle_ns(time, value, LEVEL_V, 20e-9) == pytest.approx(200.5, abs=0.05)


def test_ring_that_never_settles():
    # each period 8 % longer than the one before
    lengths = [5e-9 * 1.08 ** index for index in range(14)]
    time, value = train(periods_from(25e-9, lengths), 300e-9)
    assert vco.settle_ns(time, value, LEVEL_V, 20e-9) is None

    flat = np.zeros(time.size)
    assert vco.settle_ns(time, flat, LEVEL_V, 20e-9) is None


def test_ring_that_settles_after_a_glitch():
    # settled from 40 ns, one period of 11 ns at 75 ns, settled again after it
    rises = periods_from(40e-9, [7e-9] * 5)
    rises += periods_from(rises[-1] + 11e-9, [7e-9] * 8)
    time, value = train(rises, 200e-9)
    assert vco.settle_ns(time, value, LEVEL_V, 20e-9) == pytest.approx((75e-9 + 11e-9 - 20e-9) * 1e9, abs=0.05)


def test_ring_settled_before_the_origin_reads_zero():
    time, value = train(periods_from(2e-9, [7e-9] * 20), 150e-9)
    assert vco.settle_ns(time, value, LEVEL_V, 20e-9) == 0.0


def test_origin_at_the_first_sample():
    # the latch-state runs measure from the start of the data
    time, value = train(periods_from(30e-9, [7e-9] * 10), 120e-9)
    assert time[0] == 0.0 and value[0] == 0.0
    assert vco.settle_ns(time, value, LEVEL_V, 0.0) == pytest.approx(30.0, abs=0.05)


@pytest.mark.parametrize("periods", [3, 4, 5])
def test_crossings_one_short_of_the_periods_read_none(periods):
    # periods + 1 rising crossings settle, periods crossings do not; train draws no pulse at its last rise
    enough = train(periods_from(30e-9, [7e-9] * (periods + 1)), 120e-9)
    short = train(periods_from(30e-9, [7e-9] * periods), 120e-9)
    assert len(vco.rising_crossings(*enough, LEVEL_V)) == periods + 1
    assert len(vco.rising_crossings(*short, LEVEL_V)) == periods
    assert vco.settle_ns(*enough, LEVEL_V, 0.0, periods=periods) == pytest.approx(30.0, abs=0.05)
    assert vco.settle_ns(*short, LEVEL_V, 0.0, periods=periods) is None


def test_settle_origin_outside_data_fails():
    time, value = train(periods_from(2e-9, [7e-9] * 20), 150e-9)
    with pytest.raises(BenchError):
        vco.settle_ns(time, value, LEVEL_V, 400e-9)


# Waveform files with several vectors

def test_two_vectors_read(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 0.1 0 -1e-6\n1e-9 0.2 1e-9 -2e-6\n1e-9 0.2 1e-9 -2e-6\n2e-9 0.3 2e-9 -3e-6\n")
    time, (value, current) = vco.read_vectors(path, 2)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(current) == [-1e-6, -2e-6, -3e-6]


@pytest.mark.parametrize("text", ["0 0.1 0\n", "0 0.1 1e-9 -1e-6\n", "0 0.1 0 x\n", ""])
def test_bad_vectors_fail(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        vco.read_vectors(path, 2)


def test_missing_vectors_fail(tmp_path):
    with pytest.raises(BenchError):
        vco.read_vectors(tmp_path / "none.txt", 2)
