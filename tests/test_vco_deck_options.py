# The options of the VCO's decks and the settle after a code step, against the kit's models

import re
from pathlib import Path

import numpy as np
import pytest
from kit import library, ngspice

from angler.blocks.vco import Design
from angler.measure import vco_bench
from angler.measure.vco import kf_steps
from angler.measure.vco_bench import Step, settle, full_window

EXTRACTED = Path("build/rc/vco.spice")
LEAST_SHUNT_OHM = 1e12
SWING_MHZ = 140.0

# The tune bench's codes at tt and their readings at vf = 0.9 V, from the locate and refine
# passes of signoff run signoff/vco.toml with the 1 TOhm shunt: 36, 40 and 43 are the codes
# nearest 160, 140 and 120 MHz.
TT_LOCATED = {36: 160.86, 40: 140.27, 43: 120.58}


def options_line(text):
    """The one .options line of a deck."""
    found = re.findall(r"^\.options? .*$", text, re.MULTILINE | re.IGNORECASE)
    assert len(found) == 1, f"the deck holds {len(found)} .options lines"
    return found[0]


def frequency_deck():
    environment = {"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice",
                   "SIGNOFF_NETLIST": "cells.spice"}
    return vco_bench.deck([Step(40, 0.9, 5.0, 40.0)], Design.load(), environment, "tune", "full")[0]


def without_shunt(line):
    return re.sub(r"\s+rshunt=\S+", "", line, flags=re.IGNORECASE)


def swing_capacitance(folder, element, options=""):
    """The capacitance (F) of element, from gate to well, with the gate at 1.3 V and the well
    swung 0.9 +- 0.6 V at 140 MHz: the current's part in phase with dv/dt over seven periods."""
    deck = f"""* one element under a ring node's swing
{options}
vgate gate 0 1.3
vwell well 0 sin(0.9 0.6 {SWING_MHZ}e6)
{element}
.control
tran 10p 80n 0 10p
wrdata out.txt i(vwell)
.endc
.end
"""
    Path(folder).mkdir(parents=True, exist_ok=True)
    ngspice(deck, folder)
    data = np.loadtxt(Path(folder) / "out.txt")
    assert data.ndim == 2 and len(data) > 1000, "the run wrote too few points"
    omega = 2 * np.pi * SWING_MHZ * 1e6
    start = 3 / (SWING_MHZ * 1e6)
    stop = start + 7 / (SWING_MHZ * 1e6)
    assert data[-1, 0] >= stop, "the run ends before the last period"
    kept = (data[:, 0] >= start) & (data[:, 0] <= stop)
    time, current = data[kept, 0], -data[kept, 1]
    quadrature = 2 * np.trapezoid(current * np.cos(omega * time), time) / (stop - start)
    return quadrature / (omega * 0.6)


def varactor():
    """One cap_var_lvt of the stage's size, gate on gate and well on well."""
    device = Design.load()["stage"]["varactor"]
    return f"x1 gate well 0 sky130_fd_pr__cap_var_lvt w={device['w']} l={device['l']}"


def shunt_values(text):
    values = re.findall(r"rshunt\s*=\s*([^\s}]+)", text, re.IGNORECASE)
    return [float(value) for value in values]


def test_varactor_reads_the_same_with_the_decks_options(tmp_path):
    line = options_line(frequency_deck())
    with_options = swing_capacitance(tmp_path / "options", varactor(), line)
    plain = swing_capacitance(tmp_path / "plain", varactor(), without_shunt(line))
    print(f"{line}: {with_options * 1e15:.4f} fF; without the shunt {plain * 1e15:.4f} fF")
    # a half-period or swapped reading would give a figure near zero or far from the model's range
    assert 3e-15 < plain < 15e-15
    assert with_options == pytest.approx(plain, rel=2e-3, abs=0)


def test_capacitance_reading_against_a_fixed_capacitor(tmp_path):
    """The same reading of an ideal 10 fF capacitor in place of the varactor reads 10 fF."""
    fixed = swing_capacitance(tmp_path / "fixed", "cfixed gate well 10f")
    assert fixed == pytest.approx(10e-15, rel=2e-3, abs=0)


def test_no_deck_sets_a_shunt_below_a_teraohm():
    texts = {"frequency deck": frequency_deck(), "units deck": vco_bench.UNIT_DECK}
    texts.update({str(path): path.read_text() for path in Path("angler").rglob("*")
                  if path.is_file() and path.suffix in (".j2", ".py", ".sp", ".spice")})
    low = {name: values for name, values in ((name, shunt_values(text)) for name, text in texts.items())
           if any(value < LEAST_SHUNT_OHM for value in values)}
    assert not low, f"rshunt below {LEAST_SHUNT_OHM:g} ohm in {low}"


@pytest.mark.parametrize("text, values", [(".options rshunt=1e10", [1e10]), (".options klu", []),
                                          (".options rshunt=1e12 klu", [1e12])])
def test_shunt_values_are_read(text, values):
    assert shunt_values(text) == values


def test_garbled_shunt_value_fails():
    with pytest.raises(ValueError):
        shunt_values(".options rshunt=big")


def test_first_step_after_a_code_change_reads_as_settled(tmp_path):
    """K_F of the 0.5 to 0.6 V step of the 140 MHz code at tt, in tune's own sequence after the
    160 MHz code, and with the code settled from start-up."""
    assert EXTRACTED.is_file(), "run make first (make check does)"
    (tmp_path / "header.spice").write_text(f".lib {library()} tt\n.temp 27\n.param vdd=1.8\n")
    environment = {"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(EXTRACTED.resolve())}
    design = Design.load()
    steps = vco_bench.tune_steps([36, 40], TT_LOCATED)
    first = len(vco_bench.TUNE_VF)
    assert [step.code for step in steps[first - 1:first + 2]] == [36, 40, 40]
    after = vco_bench.simulate(steps[first - 1:first + 2], design, environment, "tune", "after_code_step",
                               vco_bench.LEAST)[1:]
    window = full_window(TT_LOCATED[40], 0.85)
    settled = vco_bench.simulate([Step(40, 0.5, 60.0, window), Step(40, 0.6, settle(TT_LOCATED[40]), window)],
                                 design, environment, "tune", "settled", vco_bench.LEAST)
    stepped, reference = kf_steps([0.5, 0.6], after)[0], kf_steps([0.5, 0.6], settled)[0]
    print(f"K_F after the code step {stepped:.3f} MHz/V, settled from start-up {reference:.3f} MHz/V")
    assert stepped == pytest.approx(reference, abs=0.3)
