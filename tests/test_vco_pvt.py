# VCO long form: the resistor corners and the units bench

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from angler.measure import vco_bench
from angler.measure.bench import BenchError
from angler.sizing import vco as sizing

CONFIG = Path("signoff/vco_pvt.toml")
SCALED = [f"{name}_rtemp" for name in sizing.CROSSINGS]


def config(path=CONFIG):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def named(name):
    return next(corner for corner in sizing.corners() if corner.name == name)


def unit_figures(corner, out):
    """floor_unit_ohm and degeneration_unit_ohm of sign-off's units bench at one corner."""
    run = subprocess.run(["signoff", "sim", str(CONFIG), "units", "--corner", corner, "--schematic",
                          "--out", str(out)], capture_output=True, text=True, timeout=300)
    log = out / "spec" / "units" / corner / "command.log"
    assert run.returncode == 0 and log.is_file(), run.stdout + run.stderr
    return {key: float(value) for key, value in re.findall(r"^(\w+_unit_ohm) = (\S+)$", log.read_text(), re.M)}


@pytest.mark.parametrize("path, name", [(CONFIG, name) for name in SCALED]
                         + [(Path("signoff/vco.toml"), "ss_1v62_m40_rtemp")])
def test_scaled_corner_copies_its_crossing(path, name):
    corner = next(entry for entry in config(path)["corner"] if entry["name"] == name)
    base = named(name.removesuffix("_rtemp"))
    print(f"{path} {name}: {corner['params']}")
    assert (corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["cap"]) == \
        (base.process, base.vdd, base.temp, base.res, base.cap)
    assert corner["params"] == sizing.temperature_params(base)


@pytest.mark.parametrize("name", ["ss_1v98_m40_rtemp", "sf_1v98_m40_rtemp"])
def test_cold_corners_at_the_high_supply_set_their_resistors(name):
    """The two crossings beyond the limits' hold res_xhigh_po at -40 C, at their process's resistor corner."""
    corner = next(entry for entry in config()["corner"] if entry["name"] == name)
    res = corner.get("res", "nom")
    assert (corner["vdd"], corner["temp"]) == (1.98, -40)
    assert corner.get("cap", "nom") == res
    assert corner["params"] == sizing.temperature_params(
        sizing.Corner(name, corner["process"], corner["vdd"], corner["temp"], res, res))


@pytest.mark.parametrize("name", SCALED)
def test_units_at_their_temperature(name, tmp_path):
    """The floor's 2 um unit at the scaled corner reads its value at the crossing times the card's
    body ratio within 0.5 %. The degeneration's 0.8 um unit, whose two heads weigh more, lies
    between the head's ratio and the body's."""
    base = name.removesuffix("_rtemp")
    plain = unit_figures(base, tmp_path / "plain")
    scaled = unit_figures(name, tmp_path / "scaled")
    body = sizing.temperature_factor(named(base))
    head = sizing.ratio(sizing.card(named(base))["head"], named(base).temp)
    ratios = {key: scaled[key] / plain[key] for key in ("floor_unit_ohm", "degeneration_unit_ohm")}
    for key, value in ratios.items():
        print(f"{name} {key}: {plain[key]:.1f} to {scaled[key]:.1f} ohm, {value:.4f}; "
              f"body {body:.4f}, head {head:.4f}")
    assert ratios["floor_unit_ohm"] == pytest.approx(body, rel=0.005)
    assert ratios["floor_unit_ohm"] == pytest.approx(1.185 if named(base).temp < 0 else 0.875, abs=0.002)
    assert min(body, head) < ratios["degeneration_unit_ohm"] < max(body, head)


def test_plain_param_after_the_library_is_left_out(tmp_path):
    """A .param without the library's GAUSS term after the library's own leaves the unit as it was."""
    header = sizing.header(named("ss_1v62_m40"))
    deck = ("* unit\n" + header + "{param}\nxunit a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2\nv1 a 0 1\n"
            ".control\nop\nlet unit = -1 / i(v1)\necho unit_ohm $&unit\n.endc\n.end\n")
    found = {}
    for label, param in (("none", ""), ("plain", ".param sw_sky130_fd_pr__res_xhigh_po_rs=2732.2"),
                         ("library form", ".param sw_sky130_fd_pr__res_xhigh_po_rs="
                          + sizing.temperature_params(named("ss_1v62_m40"))["sw_sky130_fd_pr__res_xhigh_po_rs"])):
        (tmp_path / "deck.sp").write_text(deck.replace("{param}", param))
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
        found[label] = float(re.search(r"^unit_ohm (\S+)", run.stdout, re.M).group(1))
        print(f"{label}: {found[label]:.1f} ohm")
    assert found["plain"] == pytest.approx(found["none"], rel=1e-6)
    assert found["library form"] == pytest.approx(found["none"] * 2732.2 / 2300, rel=0.02)


def test_unit_lines_garbled_or_missing_fail():
    assert vco_bench.unit_lines("unit_ohm 16651.3 6458.6\n") == ["floor_unit_ohm = 16651.30",
                                                                "degeneration_unit_ohm = 6458.60"]
    for log in ("", "unit_ohm 16651.3\n", "unit_ohm 1 2\nunit_ohm 1 2\n", "unit_ohm abc 2\n", "unit_ohm -1 2\n",
                "unit_ohm 1 nan\n"):
        with pytest.raises(BenchError):
            vco_bench.unit_lines(log)


def test_netlist_without_the_unit_fails():
    text = "XR2 t0 t1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2.0\n"
    assert vco_bench.resistor_unit(text, 2.0) == "sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2.0"
    for length in (0.8, 20.0):
        with pytest.raises(BenchError, match="no res_xhigh_po"):
            vco_bench.resistor_unit(text, length)

