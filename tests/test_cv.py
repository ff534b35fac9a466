# Varactor C-V figures

import os
import subprocess
from pathlib import Path

import pytest

from angler import designs
from angler.benches import cv_deck
from angler.measure import cv
from angler.measure.bench import BenchError
from angler.primitives import Varactor
from kit import library as kit_library

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build/signoff/primitives/netlists"
SIGNED_LOG = ROOT / "build/signoff/primitives/spec/cv/tt/run.log"
VARACTORS = [cell for cell in designs.cells() if isinstance(cell, Varactor)]
IDS = [cell.name for cell in VARACTORS]

# Gate ramp of the second method: 20 mV across the bias point in 20 ns, far slower
# than the picosecond RC of the gate and well paths.
RAMP_V = 0.02
RAMP_NS = 20

SLOW_RAMP = """* Varactor half capacitance from the charge of a slow gate ramp
.lib {library} tt
.include {netlist}
vgate vf 0 pwl(0 {start} 5n {start} {end_time}n {stop} {stop_time}n {stop})
x1 vf a b 0 {cell}
vwella a 0 {node}
vwellb b 0 {node}
.control
tran 0.1n {stop_time}n
meas tran charge_a integ i(vwella) from=0 to={stop_time}n
meas tran charge_b integ i(vwellb) from=0 to={stop_time}n
echo ramp_result $&charge_a $&charge_b
.endc
.end
"""


def line(name, first, second):
    return f"cv_result {name} {first:.6e} {second:.6e}"


def test_error_just_past_limit():
    result = cv.figures(cv.parse(line("a", 10.101e-15, 10e-15)), ["a"], "a")
    print(result)
    assert result["cv.error_pct"] == pytest.approx(1.01, abs=1e-6)
    assert result["cv.error_pct"] > 1


@pytest.mark.parametrize("first, second", [((9.9e-15, 10e-15), (10.15e-15, 10e-15)),
                                           ((10.15e-15, 10e-15), (9.9e-15, 10e-15))])
def test_worst_in_both_orders(first, second):
    text = "\n".join([line("a", *first), line("b", *second)])
    result = cv.figures(cv.parse(text), ["a", "b"], "a")
    print(result)
    assert result["worst"] == ("a" if first[0] == 10.15e-15 else "b")
    assert result["cv.error_pct"] == pytest.approx(1.5)
    assert result["cv.c_half_ff"] == pytest.approx(first[0] * 1e15)


@pytest.mark.parametrize("text", [
    "",
    "cv_result a 9e-15",
    "cv_result a 9e-15 nine",
    "cv_result a 9e-15 0",
    "cv_result a -9e-15 9e-15",
    "cv_result a nan 9e-15",
    line("a", 9e-15, 9e-15) + "\n" + line("a", 9e-15, 9e-15),
])
def test_missing_or_garbled_input_fails(text):
    with pytest.raises(BenchError):
        cv.figures(cv.parse(text), ["a"], "a")


def test_missing_and_extra_cells_fail():
    with pytest.raises(BenchError):
        cv.figures(cv.parse(line("a", 9e-15, 9e-15)), ["a", "b"], "a")
    with pytest.raises(BenchError):
        cv.figures(cv.parse(line("a", 9e-15, 9e-15) + "\n" + line("c", 9e-15, 9e-15)), ["a"], "a")


def test_post_script_fails_without_log(tmp_path, capsys):
    assert cv.main([str(tmp_path)]) == 1
    print(capsys.readouterr().err)


def test_post_script_fails_on_garbled_log(tmp_path, capsys):
    (tmp_path / "run.log").write_text("cv_result varactor_w2_l0p5_n1_d1 9.6e-15\n")
    assert cv.main([str(tmp_path)]) == 1
    assert "unparsed" in capsys.readouterr().err


def test_post_script_prints_femtofarads(tmp_path, capsys):
    text = "\n".join(line(cell.name, 9.6e-15, 9.61e-15) for cell in VARACTORS)
    (tmp_path / "run.log").write_text(text + "\n")
    assert cv.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "c_half_ff = 9.6000" in out


def test_committed_deck_is_current():
    assert Path("benches/cv.sp").read_text() == cv_deck(designs.cells())


def slow_ramp(cell, tmp_path, difference):
    """Charge into each well over a gate ramp centred on vf - node = difference, in farads per volt."""
    netlist = NETLISTS / f"{cell.name}.spice"
    assert netlist.is_file(), "run signoff on the primitives first (make check does)"
    library = kit_library()
    node = 0.9
    deck = SLOW_RAMP.format(library=library, netlist=netlist, cell=cell.name, node=node,
                            start=node + difference - RAMP_V / 2, stop=node + difference + RAMP_V / 2,
                            end_time=5 + RAMP_NS, stop_time=10 + RAMP_NS)
    (tmp_path / "ramp.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout[-600:]
    fields = next(row.split() for row in run.stdout.splitlines() if row.startswith("ramp_result"))
    return float(fields[1]) / RAMP_V, float(fields[2]) / RAMP_V


@pytest.mark.parametrize("cell", VARACTORS, ids=IDS)
def test_half_capacitance_against_slow_ramp(cell, tmp_path):
    """Both halves of the extracted cell from the charge of a slow gate ramp at tt,
    within 5 % of the AC figure that sign-off printed at tt. The same ramp with gate
    and well swapped (vf - node = -0.9 V) must miss it, so the check can fail."""
    assert SIGNED_LOG.is_file(), "run signoff on the primitives first (make check does)"
    printed = cv.parse(SIGNED_LOG.read_text())[cell.name]
    ramp = slow_ramp(cell, tmp_path, 0.9)
    swapped = slow_ramp(cell, tmp_path, -0.9)
    for half, bench, charge, reverse in zip("ab", printed, ramp, swapped):
        print(f"{cell.name} half {half}: bench {bench * 1e15:.4f} fF, ramp {charge * 1e15:.4f} fF, "
              f"swapped {reverse * 1e15:.4f} fF")
        assert abs(charge / bench - 1) < 0.05
        assert abs(reverse / bench - 1) > 0.05
