# VCO sizing script

import math
import re
from pathlib import Path

import numpy
import pytest

from angler.blocks.vco import STAGES, STARTUP_STAGES, Design
from angler.sizing import varactor as cv
from angler.sizing import vco as sizing

SIGNOFF = Path("build/signoff/vco/spec")


@pytest.fixture(scope="module")
def design():
    return Design.load()


def named(name):
    return next(corner for corner in sizing.corners() if corner.name == name)


def test_eighteen_corners():
    print("reading the long-form corner list")
    names = [corner.name for corner in sizing.corners()]
    assert len(names) == 18 and len(set(names)) == 18
    assert names[-3:] == ["ss_1v62_m40", "ff_1v98_85", "ff_1v62_85"]
    assert {named(name).curve for name in ("sf_1v80", "fs_1v80")} == {"ss", "ff"}


def test_temperature_factor_by_hand():
    # body of res_xhigh_po: tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25 C
    def by_hand(rs, temp):
        tc1, tc2 = -1.47e-3 - 5e-7 * rs, 2.7e-6
        return (1 + tc1 * (temp - 25) + tc2 * (temp - 25) ** 2) / (1 + tc1 * 2 + tc2 * 4)

    assert sizing.temperature_factor(named("ss_1v62_m40")) == pytest.approx(by_hand(2300, -40), rel=1e-6)
    assert sizing.temperature_factor(named("ff_1v98_85")) == pytest.approx(by_hand(1700, 85), rel=1e-6)
    assert sizing.temperature_factor(named("tt_1v80")) == 1.0

    # colder is higher, hotter lower, by 15 to 20 %
    assert 1.15 < sizing.temperature_factor(named("ss_1v62_m40")) < 1.25
    assert 0.80 < sizing.temperature_factor(named("ff_1v98_85")) < 0.90


def test_varactor_sigma_by_hand(design):
    # 3.5/0.5 device: cmin 3.126 fF, cmax 16.021 fF; sigma 0.3768 and 1.7172 fF; eight nodes
    assert design["stage"]["varactor"]["w"] == 3.5 and design["stage"]["varactor"]["l"] == 0.5
    by_hand = math.hypot(0.3768, 1.7172) / (16.021 - 3.126) / math.sqrt(8)
    assert sizing.varactor_sigma(design) == pytest.approx(by_hand, rel=0.01)


def test_missing_corner_list_fails(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.corners(tmp_path / "none.toml")
    text = Path(sizing.CORNER_FILE).read_text().replace('name = "ff_1v98_85"', 'name = "ff_hot"')
    (tmp_path / "corners.toml").write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.corners(tmp_path / "corners.toml")


def test_garbled_run_output_fails():
    with pytest.raises(sizing.SizingError):
        sizing.numbers("sizing_mim\n", "sizing_mim", 1)
    with pytest.raises(sizing.SizingError):
        sizing.numbers("sizing_mim abc\n", "sizing_mim", 1)
    with pytest.raises(sizing.SizingError):
        sizing.numbers("sizing_mim 1\nsizing_mim 2\n", "sizing_mim", 1)
    assert sizing.numbers("sizing_mim 2e-14\n", "sizing_mim", 1) == [2e-14]


def test_departures_name_each_changed_value(design):
    committed = {"n_bottom": design["dac"]["n_bottom"], "n_total": design["dac"]["n_total"],
                 "mim_units": design["stage"]["load"]["units"], "floor_units": design["bias"]["floor"]["units"]}
    assert sizing.departures(design, committed) == []
    changed = dict(committed, n_total=committed["n_total"] + 4)
    found = sizing.departures(design, changed)
    assert len(found) == 1 and found[0].startswith("n_total")


def test_charge_not_positive_on_one_edge_fails():
    charge = {"plain_up": 2e-14, "plain_down": 1.9e-14, "startup_up": 2.2e-14, "startup_down": -1e-15,
              "buffer": 5e-14, "dummy": 3e-15, "plain_up_half": 1e-14, "plain_down_half": 0.9e-14,
              "startup_up_half": 1.1e-14, "startup_down_half": -0.5e-15}
    print("a start-up stage's fall may draw no charge from its driver")
    sizing.positive(charge, "ff_1v98")
    for name in ("plain_down", "buffer", "startup_up_half"):
        for value in (0.0, -1e-15):
            print(f"{name} at {value:g} C")
            with pytest.raises(sizing.SizingError, match="not positive"):
                sizing.positive(dict(charge, **{name: value}), "ff_1v98")
    with pytest.raises(sizing.SizingError, match="not positive"):
        sizing.positive({}, "ff_1v98")


class StandIn:
    """f = 200 MHz - 2 MHz a code - (9 + 2 mim) MHz/V times vf."""

    def __init__(self, run, table, design, floor_units, mim_units, n_bottom, n_total):
        self.slope = 9.0 + 2.0 * mim_units

    def frequency(self, code, vf):
        return 200.0 - 2.0 * code - self.slope * vf

    def nearest(self, target, vf=sizing.VF_MID):
        return min(range(64), key=lambda code: abs(self.frequency(code, vf) - target))


class StandInDesign(dict):
    floor = type("Floor", (), {"units": 6})()


def test_proposal_kf_by_hand(monkeypatch):
    """The stand-in's K_F is 9 + 2 mim MHz/V, so 3 MIM units give 15 MHz/V."""
    monkeypatch.setattr(sizing, "Model", StandIn)
    monkeypatch.setattr(sizing, "score", lambda *args: 0.1)
    run = type("Run", (), {"corner": named("tt_1v80")})()
    design = StandInDesign(dac={"n_bottom": 0, "n_total": 128})
    proposal = sizing.propose([run], None, design)
    model = StandIn(run, None, design, 6, 3, 0, 128)
    code = model.nearest(140.0)
    by_hand = (model.frequency(code, 0.5) - model.frequency(code, 1.3)) / 0.8
    print(f"code {code}: K_F {proposal['kf']:.3f} MHz/V proposed, {by_hand:.3f} MHz/V by hand")
    assert proposal["mim_units"] == 3
    assert proposal["kf"] == pytest.approx(15.0) and by_hand == pytest.approx(15.0)


@pytest.mark.parametrize("field, garbled", [("n_bottom = ", "n_bottom: "), ("n_total = ", "n_total: "),
                                            ("load = {", "load = ["), ("floor = {", "floor = [")])
def test_proposal_with_a_field_missing_fails(monkeypatch, tmp_path, field, garbled):
    text = sizing.block.DESIGN.read_text()
    assert text.count(field) == 1, f"designs/vco.toml holds {field!r} {text.count(field)} times"
    path = tmp_path / "vco.toml"
    path.write_text(text.replace(field, garbled))
    monkeypatch.setattr(sizing.block, "DESIGN", path)
    proposal = {"n_bottom": 0, "n_total": 128, "mim_units": 0, "floor_units": 6, "margin": 0.1, "kf": 15.0}
    with pytest.raises(sizing.SizingError, match=re.escape(field.replace("{", "\\{"))) as error:
        sizing.proposal_text(None, proposal)
    print(error.value)


def test_proposal_of_the_committed_design_reads_back(design):
    dac = design["dac"]
    proposal = {"n_bottom": dac["n_bottom"], "n_total": dac["n_total"],
                "mim_units": design["stage"]["load"]["units"], "floor_units": design.floor.units,
                "margin": 0.1, "kf": 15.0}
    text = sizing.proposal_text(design, proposal)
    print(text.splitlines()[1])
    assert text.splitlines()[2:] == sizing.block.DESIGN.read_text().splitlines()[1:]


# Sign-off judges vco on the VCO with its extracted stages and the route estimate until the
# top cell is laid out, so these tests compare the sizing with that netlist.
def signoff_log(bench, corner):
    path = SIGNOFF / bench / corner / "command.log"

    # fail rather than assert, so that a missing log is no expected failure of a listed miss
    if not path.is_file():
        pytest.fail(f"no {path}; run sign-off on the VCO first (make check does)")
    return path.read_text()


def tune_readings(corner):
    """f (MHz) at each code and vf of the tune bench's full pass, and the chosen 140 MHz code."""
    text = signoff_log("tune", corner)
    readings = {(int(code), float(vf)): float(value) for code, vf, value in
                re.findall(r"^full code (\d+) vf ([\d.]+) V: ([\d.]+) MHz", text, re.M)}
    chosen = int(re.search(r"140 MHz: (\d+)", text).group(1))
    return readings, chosen


MODELS = {}


def sized(design, corner, name):
    """The sizing model of one corner, worked out once for the tests below."""
    if name not in MODELS:
        run = sizing.simulate(design, named(name))
        dac = design["dac"]
        MODELS[name] = sizing.Model(run, cv.load(), design, design.floor.units,
                                    design["stage"]["load"]["units"], dac["n_bottom"], dac["n_total"])
    return MODELS[name]


@pytest.mark.parametrize("corner, name", [("tt", "tt_1v80"), ("ss_1v62", "ss_1v62"), ("ff_1v98", "ff_1v98")])
def test_sizing_frequency_against_signoff(design, corner, name):
    print(f"sizing {name} and reading sign-off's run at {corner}")
    model = sized(design, corner, name)
    readings, code = tune_readings(corner)
    print(f"{corner} code {code} at 0.9 V: sizing {model.frequency(code, 0.9):.1f}, "
          f"sign-off {readings[(code, 0.9)]:.1f} MHz")
    assert model.frequency(code, 0.9) == pytest.approx(readings[(code, 0.9)], rel=0.25)


def reach_reading(corner):
    """f (MHz) of sign-off's reach bench at code 0 and vf = 0.5 V."""
    found = re.findall(r"^f_high_mhz = ([\d.]+)$", signoff_log("reach", corner), re.M)
    if len(found) != 1:
        pytest.fail(f"sign-off's reach log at {corner} holds {len(found)} f_high_mhz lines, expected one")
    return float(found[0])


CODE_0_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                reason="listed miss: sizing_code_0_at_ss, 216.3 against 188.8 MHz, 14.6 % high")
CODE_0_TT_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                   reason="listed miss: sizing_code_0_at_tt, 301.2 against 273.7 MHz, 10.04 % high")


@pytest.mark.parametrize("corner, name", [pytest.param("tt", "tt_1v80", marks=CODE_0_TT_MISS),
                                          pytest.param("ss_1v62", "ss_1v62", marks=CODE_0_MISS),
                                          ("ff_1v98", "ff_1v98")])
def test_sizing_code_0_against_reach(design, corner, name):
    print(f"sizing {name} and reading sign-off's reach run at {corner}")
    model = sized(design, corner, name)
    predicted = model.frequency(0, sizing.VF_LOW)
    measured = reach_reading(corner)
    print(f"{corner} code 0 at {sizing.VF_LOW} V: sizing {predicted:.1f}, sign-off {measured:.1f} MHz "
          f"({100 * (predicted / measured - 1):+.1f} %)")
    assert predicted == pytest.approx(measured, rel=0.10)


MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                         reason="listed miss: sizing_kf_at_ff, the steps at ff_1v98 29.9 to 48.6 % low")
TT_STEP_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                 reason="listed miss: sizing_kf_at_tt, the steps from 0.9 and 1.2 V at tt 29.7 and "
                                        "39.8 % low")


@pytest.mark.parametrize("corner, name, index", [
    ("tt", "tt_1v80", 0), pytest.param("tt", "tt_1v80", 4, marks=TT_STEP_MISS),
    pytest.param("tt", "tt_1v80", 7, marks=TT_STEP_MISS),
    pytest.param("ff_1v98", "ff_1v98", 0, marks=MISS), pytest.param("ff_1v98", "ff_1v98", 4, marks=MISS),
    pytest.param("ff_1v98", "ff_1v98", 7, marks=MISS)])
def test_sizing_kf_against_signoff(design, corner, name, index):
    model = sized(design, corner, name)
    readings, code = tune_readings(corner)

    # the step from this vf at the 140 MHz code
    vf = sizing.VF_STEPS[index]
    predicted = model.kf_steps(code)[index]
    measured = (readings[(code, vf)] - readings[(code, round(vf + 0.1, 1))]) / 0.1
    print(f"{corner} code {code} step from {vf} V: sizing {predicted:.2f}, sign-off {measured:.2f} MHz/V")
    assert predicted == pytest.approx(measured, rel=0.25)


def test_stage_delay_by_hand(design):
    """One stage delay from C.V/I by hand against sign-off's period at tt."""
    readings, code = tune_readings("tt")
    signoff_delay = 1e-6 / readings[(code, 0.9)] / 8

    # node load: MIM unit by the kit card (2.00 fF/um2, 0.19 fF/um), the varactor at the
    # mean of its model's cmin and cmax (2.79 and 13.86 fF at 3/0.5), and the gates on the node at 8.3 fF/um2
    stage, buffer = design["stage"], design["buffer"]
    mim = stage["load"]["units"] * (2.00 * 9.0 + 0.19 * 12.0)
    varactor = (2.79 + 13.86) / 2
    gate_area = (stage["switch_p"]["w"] * stage["switch_p"]["l"] + stage["switch_n"]["w"] * stage["switch_n"]["l"]
                 + stage["cross_p"]["w"] * stage["cross_p"]["l"] + stage["cross_n"]["w"] * stage["cross_n"]["l"]
                 + buffer["latch"]["w"] * buffer["latch"]["l"] + buffer["latch_p"]["w"] * buffer["latch_p"]["l"]
                 + stage["startup"]["w"] * stage["startup"]["l"] * len(STARTUP_STAGES) / STAGES
                 + (buffer["latch_inverter"]["wn"] + buffer["latch_inverter"]["wp"]) * buffer["latch_inverter"]["l"])
    wiring = sum(design.node_wiring().values()) / (2 * STAGES)
    capacitance = (mim + varactor + 8.3 * gate_area + wiring) * 1e-15

    # edge current of that code: each side through its switch, held on, into a mid-rail output,
    # read from the sizing run's sweep at the DAC's level
    run = sized(design, "tt", "tt_1v80").run
    dac = design["dac"]
    level = 1.8 * (dac["n_bottom"] + code) / dac["n_total"]
    push = numpy.interp(level, run.vc, run.push[design.floor.units])
    pull = numpy.interp(level, run.vc, run.pull[design.floor.units])
    current = 2 / (1 / push + 1 / pull)
    by_hand = capacitance * 1.8 / 2 / current
    print(f"stage delay at code {code}: {by_hand * 1e12:.0f} ps by hand with {wiring:.1f} fF of wiring and "
          f"{current * 1e6:.1f} uA, {signoff_delay * 1e12:.0f} ps in sign-off's run")
    assert by_hand == pytest.approx(signoff_delay, rel=0.4)


def supply_log(corner):
    text = signoff_log("supply", corner)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-\d.e+]+)$", text, re.M)}


def test_supply_current_by_hand(design):
    """idd against C.V.f of every node and the buffer plus the bias branches, at the measured f."""
    figures = supply_log("tt")
    model = sized(design, "tt", "tt_1v80")
    code = int(figures["code_140mhz"])
    by_hand = model.supply_ua(code, 0.9, f_mhz=figures["f_140_mhz"])
    print(f"tt code {code} at {figures['f_140_mhz']:.1f} MHz: {by_hand:.1f} uA by C.V.f, "
          f"{figures['idd_ua']:.1f} uA in sign-off's run")
    assert by_hand == pytest.approx(figures["idd_ua"], rel=0.2)


@pytest.mark.parametrize("corner", ["tt", "ss_1v62", "ff_1v98"])
def test_duty_against_ngspice_meas(corner):
    """The bench's duty of out and of stage 4's a node against ngspice's meas of the same run."""
    figures = supply_log(corner)
    print(f"{corner}: out {figures['duty_140_pct']:.3f} against {figures['meas_duty_140_pct']:.3f} %, "
          f"a4 {figures['node_duty_140_pct']:.3f} against {figures['meas_node_duty_140_pct']:.3f} %")
    assert figures["duty_140_pct"] == pytest.approx(figures["meas_duty_140_pct"], abs=0.05)
    assert figures["node_duty_140_pct"] == pytest.approx(figures["meas_node_duty_140_pct"], abs=0.05)

    # a4 sliced at 0.3 vdd sits well off 50 %, so a swapped edge reads on the other side
    assert abs(figures["node_duty_140_pct"] - 50.0) > 1.0
