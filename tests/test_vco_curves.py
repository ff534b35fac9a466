# VCO tuning curves and their plots

import importlib.util
import re
from pathlib import Path

import pytest

from angler.measure import vco_curves as curves
from angler.measure.bench import BenchError

SIGNOFF = Path("build/signoff/vco/spec")
COMMITTED = Path("doc/vco_curves.csv")


def load_plot():
    spec = importlib.util.spec_from_file_location("plot_vco", "doc/plot_vco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_estimate_fills_gaps_and_tail():
    # codes 0 to 9 read, 10 a gap, 11 read, the rest zero; floor 20 MHz at code 63
    readings = {code: 0.0 for code in curves.CODES}
    readings.update({code: 200.0 - 5 * code for code in range(10)})
    readings[11] = 145.0
    guess = curves.estimates(readings, 20.0)
    assert guess[10] == 145.0                       # the next code that read, the slower one
    assert guess[11] == 145.0 and guess[0] == 200.0
    assert guess[63] == pytest.approx(20.0)
    assert guess[37] == pytest.approx(145.0 + (37 - 11) / (63 - 11) * (20.0 - 145.0))
    # nothing read: every code takes the floor
    assert set(curves.estimates({code: 0.0 for code in curves.CODES}, 20.0).values()) == {20.0}


def test_stopped_code_takes_the_nearest_running_code_above():
    """Codes 10 and 11 run, 12 reads 0, 13 and 40 run: code 12 takes code 13's reading."""
    readings = {code: 0.0 for code in curves.CODES}
    readings.update({10: 150.0, 11: 148.0, 13: 144.0, 40: 60.0})
    guess = curves.estimates(readings, 20.0)
    print(f"code 12: {guess[12]} MHz")
    assert guess[12] == 144.0
    assert guess[20] == 60.0


def test_figure_missing_or_garbled_fails():
    assert curves.figure("f_low_mhz = 25.412\ncpu_s = 1\n", "f_low_mhz") == 25.412
    with pytest.raises(BenchError):
        curves.figure("f_high_mhz = 176.1\n", "f_low_mhz")
    with pytest.raises(ValueError):
        curves.figure("f_low_mhz = many\n", "f_low_mhz")


def test_environment_needs_header_netlist_and_vdd(tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "reach" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(BenchError, match="missing"):
        curves.environment(tmp_path, "tt", tmp_path / "out")
    (folder / "header.spice").write_text(".temp 27\n")
    (folder / "cells.spice").write_text("* netlist\n")
    with pytest.raises(BenchError, match="sets no vdd"):
        curves.environment(tmp_path, "tt", tmp_path / "out")
    (folder / "header.spice").write_text(".temp 27\n.param vdd=1.62\n")
    env = curves.environment(tmp_path, "tt", tmp_path / "out")
    assert env["SIGNOFF_VDD"] == "1.62" and env["SIGNOFF_DIR"] == str(tmp_path / "out" / "tt")

    # a run named by a relative path still gives includes that a deck in its own folder finds
    monkeypatch.chdir(tmp_path)
    env = curves.environment(Path("."), "tt", tmp_path / "out")
    print(f"header {env['SIGNOFF_HEADER']}")
    assert env["SIGNOFF_HEADER"] == str(folder / "header.spice") and Path(env["SIGNOFF_NETLIST"]).is_absolute()


def test_stopped_floor_fails():
    with pytest.raises(BenchError, match="stopped"):
        curves.code_sweep(None, {}, 0.5, 0.0)


def test_tune_log_must_hold_whole_sweeps(tmp_path):
    folder = tmp_path / "spec" / "tune" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(BenchError, match="missing"):
        curves.tune_curves(tmp_path, "tt")
    whole = [f"full code 36 vf {vf:.1f} V: {150 - 15 * (vf - 0.5):.2f} MHz" for vf in curves.bench.TUNE_VF]
    (folder / "command.log").write_text("\n".join(whole) + "\n")
    rows = curves.tune_curves(tmp_path, "tt")
    assert len(rows) == 9 and rows[0] == (36, 0.5, 150.0)
    (folder / "command.log").write_text("\n".join(whole[:-1]) + "\n")
    with pytest.raises(BenchError, match="full vf sweep"):
        curves.tune_curves(tmp_path, "tt")


def test_plot_input_missing_or_garbled_fails(tmp_path):
    plot = load_plot()
    with pytest.raises(SystemExit):
        plot.read(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("corner,sweep,code,vf,f_mhz\ntt,code,0,0.5,fast\n")
    with pytest.raises(SystemExit):
        plot.read(bad)
    bad.write_text("corner,code,f_mhz\ntt,0,200\n")
    with pytest.raises(SystemExit):
        plot.read(bad)
    # a file that holds code sweeps only has no vf plot
    bad.write_text("corner,sweep,code,vf,f_mhz\ntt,code,0,0.5,258.9\ntt,code,1,0.5,257.0\n")
    rows = plot.read(bad)
    assert len(plot.sweep(rows, "code")[0]) == 2
    with pytest.raises(SystemExit, match="no vf sweep"):
        plot.sweep(rows, "vf")


def test_ticks_are_round_and_span():
    plot = load_plot()
    # (361 - 23) / 6 = 56.3 rounds up to 100; 0.8 V / 6 = 0.133 to 0.2
    values, step = plot.ticks(23.0, 361.0)
    assert step == 100 and values[0] == 0 and values[-1] == 400
    values, step = plot.ticks(0.5, 1.3)
    assert step == pytest.approx(0.2) and values[0] <= 0.5 and values[-1] >= 1.3


def committed():
    rows = load_plot().read(COMMITTED)
    return {(corner, sweep, code, vf): value for corner, sweep, code, vf, value in rows}


@pytest.mark.parametrize("corner", curves.CORNERS)
def test_committed_curves_agree_with_signoff_reach(corner):
    # a second simulation of two points: the curve's short or full window against the reach bench
    rows = committed()
    log = (SIGNOFF / "reach" / corner / "command.log").read_text()
    high, low = curves.figure(log, "f_high_mhz"), curves.figure(log, "f_low_mhz")
    print(f"{corner}: code 0 at 0.5 V curve {rows[(corner, 'code', 0, 0.5)]:.2f}, reach {high:.2f} MHz; "
          f"code 63 at 1.3 V curve {rows[(corner, 'code', 63, 1.3)]:.2f}, reach {low:.2f} MHz")
    assert rows[(corner, "code", 0, 0.5)] == pytest.approx(high, rel=0.01)
    assert rows[(corner, "code", 63, 1.3)] == pytest.approx(low, rel=0.01)


@pytest.mark.parametrize("corner", curves.CORNERS)
def test_committed_vf_curves_are_signoffs_tune_readings(corner):
    # Sign-off runs of one netlist are not the same to the last digit: ss_1v62, code 8 at
    # 1.3 V read 153.19, 153.17 and 153.14 MHz in three runs. 0.2 MHz is 0.13 %, and a change
    # of the design moves these readings by whole MHz.
    rows = committed()
    text = (SIGNOFF / "tune" / corner / "command.log").read_text()
    found = {(int(code), float(vf)): float(value) for code, vf, value in
             re.findall(r"^full code (\d+) vf (\d\.\d) V: (\S+) MHz$", text, re.MULTILINE)}
    mine = {(code, vf): value for (row_corner, sweep, code, vf), value in rows.items()
            if row_corner == corner and sweep == "vf"}
    assert mine.keys() == found.keys()
    for key, value in found.items():
        assert mine[key] == pytest.approx(value, abs=0.2), key


def test_committed_code_curves_fall_with_code():
    rows = committed()
    for corner in curves.CORNERS:
        for vf in curves.SWEEP_VF:
            values = [rows[(corner, "code", code, vf)] for code in curves.CODES]
            assert all(value > 0 for value in values), (corner, vf)
            rises = [code for code in curves.CODES[1:] if values[code] > values[code - 1] * 1.01]
            assert not rises, (corner, vf, rises)
