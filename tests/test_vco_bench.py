# VCO frequency benches without the simulator

from pathlib import Path

import numpy as np
import pytest
from kit import stand_in

from angler.blocks.vco import Design
from angler.measure import vco_bench
from angler.measure.bench import BenchError
from angler.measure.vco_bench import Step, full_window, nearest, stimulus

ENVIRONMENT = {"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": "unused",
               "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


@pytest.fixture
def environment(tmp_path):
    """A run folder as sign-off lays it out, with a header and a netlist."""
    folder = tmp_path / "spec" / "tune" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    (folder / "cells.spice").write_text("* cells\n.subckt vco vdd vss vc vf out\n.ends\n")
    return dict(ENVIRONMENT, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_NETLIST=str(folder / "cells.spice"))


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
    vc, vf, supply, windows, stop = stimulus(steps, design, 1.8)
    assert windows == [pytest.approx((5e-9, 45e-9)), pytest.approx((75e-9, 175e-9))]
    assert stop == pytest.approx(175.0)
    assert vc[0] == (0.0, design.level(0, 1.8))
    assert vc[-2] == (45.0, design.level(0, 1.8))
    assert vc[-1] == (45.0 + vco_bench.EDGE_NS, pytest.approx(design.level(63, 1.8)))
    assert vf[-1] == (45.0 + vco_bench.EDGE_NS, 1.3)
    assert supply == [(0.0, 1.8), (45.0, 1.8), (45.0 + vco_bench.EDGE_NS, 1.8)]


def test_supply_steps_move_vc_with_them(design):
    steps = [Step(40, 0.9, 5.0, 40.0, vdd=1.7), Step(40, 0.9, 5.0, 40.0, vdd=1.9)]
    vc, _, supply, _, _ = stimulus(steps, design, 1.8)
    assert supply[-1] == (45.0 + vco_bench.EDGE_NS, 1.9)
    assert vc[0][1] == pytest.approx(design.level(40, 1.7))
    assert vc[-1][1] == pytest.approx(design.level(40, 1.9))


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


@pytest.mark.parametrize("frequency, top, bottom", [
    (lambda code, vf: max(100.0 - code - 15.0 * (vf - 0.5), 0.0),
     "100.0 MHz (code 0, vf = 0.5 V)", "37.0 MHz (code 63, vf = 0.5 V)"),
    (lambda code, vf: 400.0 - 2.0 * code - 15.0 * (vf - 0.5),
     "400.0 MHz (code 0, vf = 0.5 V)", "274.0 MHz (code 63, vf = 0.5 V)"),
    (lambda code, vf: 240.0 - 1.0 * code - 15.0 * (vf - 0.5),
     "240.0 MHz (code 0, vf = 0.5 V)", "165.0 MHz (code 63, vf = 1.3 V)"),
], ids=["slow", "fast", "fast_with_high_vf_pass"])
def test_band_that_never_meets_the_band_fails(design, monkeypatch, frequency, top, bottom):
    simulate, passes = fake(frequency)
    monkeypatch.setattr(vco_bench, "simulate", simulate)
    with pytest.raises(BenchError) as error:
        vco_bench.band(design, ENVIRONMENT)
    print(error.value)
    assert "no pair of adjacent codes meets 120 to 160 MHz in the short pass" in str(error.value)
    assert f"from {top} down to {bottom}" in str(error.value)
    assert "full" not in dict(passes)


def test_pass_without_steps_fails(design):
    with pytest.raises(BenchError, match="has no step"):
        vco_bench.deck([], design, ENVIRONMENT, "band", "full")


def test_band_undecided_at_high_vf_fails(design, monkeypatch):
    def silent(code, vf):
        return 0.0 if (code == 40 and vf > 1.0) else ring(code, vf)

    simulate, _ = fake(silent)
    monkeypatch.setattr(vco_bench, "simulate", simulate)
    with pytest.raises(BenchError):
        vco_bench.band(design, ENVIRONMENT)


def test_tune_picks_codes_and_steps(design, monkeypatch, environment):
    simulate, _ = fake(ring)
    monkeypatch.setattr(vco_bench, "simulate", simulate)
    lines = dict(line.split(" = ") for line in vco_bench.tune(design, environment))
    assert float(lines["kf_min_mhz_per_v"]) == pytest.approx(15.0)
    assert float(lines["kf_max_mhz_per_v"]) == pytest.approx(15.0)

    # f(code, 0.9 V) = 294 - 4 code
    assert (lines["code_120mhz"], lines["code_140mhz"], lines["code_160mhz"]) == ("43", "38", "33")


@pytest.mark.parametrize("bench", ["tune", "band"])
def test_first_plateau_of_each_code_settles(design, monkeypatch, environment, bench):
    """The plateau after a code step waits CODE_SETTLE_NS for the bias chain; a vf step waits a period."""
    passes = []

    def simulate(steps, design, environment, bench, label, least):
        passes.append((label, steps))
        return [ring(step.code, step.vf) for step in steps]

    monkeypatch.setattr(vco_bench, "simulate", simulate)
    getattr(vco_bench, bench)(design, environment)
    steps = dict(passes)["full"]
    firsts = [index for index, step in enumerate(steps) if index == 0 or step.code != steps[index - 1].code]
    assert len(firsts) >= 3
    for index, step in enumerate(steps):
        if index in firsts:
            assert step.settle >= vco_bench.CODE_SETTLE_NS
        else:
            assert step.settle < vco_bench.CODE_SETTLE_NS / 4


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


# Located codes shared between benches

def test_located_codes_are_read_back(design, monkeypatch, environment):
    simulate, passes = fake(ring)
    monkeypatch.setattr(vco_bench, "simulate", simulate)
    first = vco_bench.locate(design, environment, "tune")
    assert [label for label, _ in passes] == ["locate", "refine"]

    # a second bench of the same circuit reads the file, another header runs again
    assert vco_bench.locate(design, environment, "supply") == first
    assert len(passes) == 2
    Path(environment["SIGNOFF_HEADER"]).write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.temp 85\n")
    vco_bench.locate(design, environment, "supply")
    assert len(passes) == 4


# Supply and duty

def square(time, freq_mhz, duty, vdd=1.8):
    period = 1e-6 / freq_mhz
    return np.where((time / period) % 1.0 < duty, vdd, 0.0)


def fake_transient(shape, log, phase=0.0):
    """A stand-in for one transient: out at each step's (MHz, % duty) from shape, started phase
    periods late, 150 uA drawn."""

    def transient(steps, design, environment, bench, label, probes=("v(out)",), measures=()):
        windows, start = [], 0.0
        for step in steps:
            windows.append((start + step.settle * 1e-9, start + (step.settle + step.window) * 1e-9))
            start = windows[-1][1]
        time = np.arange(0.0, start + 1e-9, 5e-12)
        out = np.zeros(time.size)
        for step, (begin, end) in zip(steps, windows):
            inside = (time >= begin - step.settle * 1e-9) & (time <= end + 1e-9)
            freq, duty = shape(step)
            out[inside] = square(time[inside] + phase * 1e-6 / freq, freq, duty / 100)
        vectors = [out, np.full(time.size, -150e-6), out][:len(probes)]
        return time, vectors, windows, log

    return transient


MEASURED = "out_duty_pct 50.0\nnode_duty_pct 52.0\n"


@pytest.mark.parametrize("duties", [{36: 46.0, 40: 50.0, 44: 53.0}, {36: 53.0, 40: 50.0, 44: 46.0}])
def test_supply_picks_worst_duty_in_both_orders(design, monkeypatch, duties):
    monkeypatch.setattr(vco_bench, "locate", lambda *args: {36: 160.0, 40: 140.0, 44: 120.0})
    monkeypatch.setattr(vco_bench, "transient", fake_transient(lambda step: (140.0, duties[step.code]), MEASURED))
    lines = dict(line.split(" = ") for line in vco_bench.supply(design, ENVIRONMENT))
    low = min(duties, key=duties.get)
    high = max(duties, key=duties.get)
    assert float(lines["duty_min_pct"]) == pytest.approx(duties[low], abs=0.05)
    assert float(lines["duty_max_pct"]) == pytest.approx(duties[high], abs=0.05)
    assert (int(lines["duty_min_code"]), int(lines["duty_max_code"])) == (low, high)
    assert float(lines["idd_ua"]) == pytest.approx(150.0)


def test_reach_reads_a_slow_running_code_63(design, monkeypatch):
    # 15 MHz at code 63 meets band_low (1 to 120 MHz), and the reach window holds five crossings down to it
    monkeypatch.setattr(vco_bench, "transient", fake_transient(lambda step: (170.0 if step.code == 0 else 15.0, 50.0), ""))
    lines = dict(line.split(" = ") for line in vco_bench.reach(design, ENVIRONMENT))
    print(lines)
    assert float(lines["f_high_mhz"]) == pytest.approx(170.0, rel=1e-3)
    assert float(lines["f_low_mhz"]) == pytest.approx(15.0, rel=1e-3)


@pytest.mark.parametrize("phase", [0.0, 0.1, 0.35, 0.5, 0.75, 0.95])
def test_reach_reads_seventeen_megahertz_at_every_start_phase(design, monkeypatch, phase):
    monkeypatch.setattr(vco_bench, "transient",
                        fake_transient(lambda step: (170.0 if step.code == 0 else 17.0, 50.0), "", phase))
    lines = dict(line.split(" = ") for line in vco_bench.reach(design, ENVIRONMENT))
    print(f"start {phase:.2f} of a period late: {lines}")
    assert float(lines["f_low_mhz"]) == pytest.approx(17.0, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss: slow_code_63, a ring below 15 MHz at code 63 reads 0 MHz")
def test_reach_reads_a_ring_at_ten_megahertz(design, monkeypatch):
    # 10 MHz at code 63 meets band_low, but the reach window holds five crossings down to 15 MHz only
    monkeypatch.setattr(vco_bench, "transient", fake_transient(lambda step: (170.0 if step.code == 0 else 10.0, 50.0), ""))
    lines = dict(line.split(" = ") for line in vco_bench.reach(design, ENVIRONMENT))
    print(lines)
    assert float(lines["f_low_mhz"]) == pytest.approx(10.0, rel=1e-3)


def test_reach_of_a_ring_at_twenty_megahertz(design, monkeypatch):
    monkeypatch.setattr(vco_bench, "transient", fake_transient(lambda step: (170.0 if step.code == 0 else 20.5, 50.0), ""))
    lines = dict(line.split(" = ") for line in vco_bench.reach(design, ENVIRONMENT))
    assert float(lines["f_low_mhz"]) == pytest.approx(20.5, rel=1e-3)


def test_supply_without_the_second_reading_fails(design, monkeypatch):
    monkeypatch.setattr(vco_bench, "locate", lambda *args: {36: 160.0, 40: 140.0, 44: 120.0})
    monkeypatch.setattr(vco_bench, "transient", fake_transient(lambda step: (140.0, 50.0), "out_duty_pct 50\n"))
    with pytest.raises(BenchError):
        vco_bench.supply(design, ENVIRONMENT)


def test_meas_lines_read_whole_periods():
    lines = vco_bench.meas_duty("v(out)", 0.9, 100.0, 10, "out")
    assert lines[0] == "meas tran out_r1 when v(out)=0.900000 rise=1 td=100.0000n"
    assert lines[10] == "meas tran out_r11 when v(out)=0.900000 rise=11 td=100.0000n"
    assert lines[11] == "meas tran out_f1 when v(out)=0.900000 fall=1 td=$&out_r1"
    assert "out_f10 - out_r10" in lines[-2] and "/ (out_r11 - out_r1)" in lines[-2]


# Start-up

@pytest.mark.parametrize("late", [0, 44])
def test_startup_picks_worst_code_and_phase(design, monkeypatch, late):
    times = {(0, None): 3.0, (44, None): 5.0, (0, 0): 4.0, (0, 1): 6.0, (44, 0): 2.0, (44, 1): 1.0}
    times[(late, None)] = 50.0
    times[(late, 1)] = 70.0
    monkeypatch.setattr(vco_bench, "locate", lambda *args: {40: 140.0, 44: 120.0})
    monkeypatch.setattr(vco_bench, "start_run", lambda design, env, code, phase, after: times[(code, phase)])
    lines = dict(line.split(" = ") for line in vco_bench.startup(design, ENVIRONMENT))
    assert float(lines["t_start_ns"]) == 50.0 and int(lines["t_start_code"]) == late
    assert float(lines["t_latch_ns"]) == 70.0
    assert (int(lines["t_latch_code"]), int(lines["t_latch_phase"])) == (late, 1)


def test_ring_that_never_settles_reads_past_the_limit(design, monkeypatch):
    runs = []

    def never(design, env, code, phase, after):
        runs.append(after)
        return None

    monkeypatch.setattr(vco_bench, "start_run", never)
    assert vco_bench.start_time(design, ENVIRONMENT, 0, None) > 200.0
    assert runs == list(vco_bench.START_RUNS_NS)


def test_ring_settled_in_the_longer_run(design, monkeypatch):
    monkeypatch.setattr(vco_bench, "start_run",
                        lambda design, env, code, phase, after: None if after < 200 else 200.5)
    assert vco_bench.start_time(design, ENVIRONMENT, 0, 1) == 200.5


def test_latch_state_alternates():
    assert vco_bench.latch_state(0, 1.8)[:4] == [("a1", 1.8), ("b1", 1.8), ("a2", 0), ("b2", 0)]
    assert vco_bench.latch_state(1, 1.8)[:4] == [("a1", 0), ("b1", 0), ("a2", 1.8), ("b2", 1.8)]


# Pushing and the mismatch samples

def test_pushing_is_the_supply_slope(design, monkeypatch):
    monkeypatch.setattr(vco_bench, "locate", lambda *args: {40: 140.0, 44: 120.0})

    def supplied(steps, design, environment, bench, label, least):
        return [140.0 + 30.0 * (step.vdd - 1.8) for step in steps]

    monkeypatch.setattr(vco_bench, "simulate", supplied)
    lines = dict(line.split(" = ") for line in vco_bench.pushing(design, ENVIRONMENT))
    assert float(lines["mhz_per_v"]) == pytest.approx(30.0)


def test_nominal_header_switches_mismatch_off(environment):
    header = Path(environment["SIGNOFF_HEADER"])
    header.write_text("* tt sample 2\n.param MC_MM_SWITCH=1\n.option seed=2\n.temp 27\n")
    text = Path(vco_bench.nominal(environment)["SIGNOFF_HEADER"]).read_text()
    assert ".param MC_MM_SWITCH=0" in text and "seed=" not in text and ".temp 27" in text

    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    with pytest.raises(BenchError):
        vco_bench.nominal(environment)


# ngspice runs

NGSPICE = """#!/bin/sh
# stand-in for ngspice: {behaviour}
step=$(sed -n 's/^tran .* 0 \\(.*\\)n$/\\1/p' deck.sp)
case "{behaviour}:$step" in fine:*|"cosh once:0.05"|"cosh once:0.02"|"cosh twice:0.02") ok=1;; *) ok=0;; esac
if [ $ok = 1 ]; then
  printf '0 0\\n1e-9 1\\n' > out.txt
  exit 0
fi
if [ "{behaviour}" = "other error" ]; then echo "Error: singular matrix"; exit 1; fi
echo "Error: -801.1 out of range for cosh"
exit 1
"""


@pytest.mark.parametrize("behaviour, runs, step", [("fine", 1, ""), ("cosh once", 2, " 0 0.05n"),
                                                   ("cosh twice", 3, " 0 0.02n")])
def test_run_again_after_a_cosh_overflow(environment, monkeypatch, behaviour, runs, step):
    monkeypatch.setenv("PATH", stand_in(environment["SIGNOFF_DIR"], "ngspice", NGSPICE.format(behaviour=behaviour)))
    text = "* deck\n.control\ntran 0.1n 50n\nwrdata out.txt v(out)\n.endc\n"
    time, (value,), _ = vco_bench.run(text, environment, "kfmc", "fine", 1)
    print(f"{behaviour}: {runs} runs, last step '{step}'")
    assert list(value) == [0.0, 1.0]
    folder = Path(environment["SIGNOFF_DIR"]) / "fine"
    assert (folder / "deck_first.log").exists() == (runs >= 2)
    assert (folder / "deck_second.log").exists() == (runs == 3)
    assert f"tran 0.1n 50n{step}\n" in (folder / "deck.sp").read_text()


@pytest.mark.parametrize("behaviour", ["cosh always", "other error"])
def test_failed_run_fails(environment, monkeypatch, behaviour):
    monkeypatch.setenv("PATH", stand_in(environment["SIGNOFF_DIR"], "ngspice", NGSPICE.format(behaviour=behaviour)))
    with pytest.raises(BenchError):
        vco_bench.run("* deck\n.control\ntran 0.1n 50n uic\n.endc\n", environment, "startup", "ramp", 1)


def test_deck_without_one_tran_line_fails():
    with pytest.raises(BenchError):
        vco_bench.shorter_step("* deck\n.control\nop\n.endc\n", 0.05)
    with pytest.raises(BenchError):
        vco_bench.shorter_step("tran 0.1n 50n\ntran 0.1n 60n\n", 0.05)


def test_kfmc_reads_the_average_gain(design, monkeypatch, environment):
    Path(environment["SIGNOFF_HEADER"]).write_text("* tt sample 4\n.param MC_MM_SWITCH=1\n.option seed=4\n")
    monkeypatch.setattr(vco_bench, "locate", lambda *args: {36: 140.0, 39: 120.0})

    # 146, 140 and 134 MHz at 0.5, 0.9 and 1.3 V, duty 48 % at 0.9 V and 51 % elsewhere
    transient = fake_transient(lambda step: (140.0 - 15.0 * (step.vf - 0.9), 48.0 if step.vf == 0.9 else 51.0), "")
    monkeypatch.setattr(vco_bench, "transient", transient)
    lines = dict(line.split(" = ") for line in vco_bench.kfmc(design, environment))
    assert float(lines["kf_avg_mhz_per_v"]) == pytest.approx(15.0, rel=0.01)
    assert float(lines["duty_min_pct"]) == pytest.approx(48.0, abs=0.1)
    assert float(lines["duty_max_pct"]) == pytest.approx(51.0, abs=0.1)
