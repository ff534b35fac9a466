# Stage capacitance and speed measurement

import math

import pytest
from kit import stand_in

from angler import rc
from angler.blocks import ring
from angler.blocks.stage import Stage
from angler.blocks.vco import STAGES, Design
from angler.build import build_all
from angler.measure import stage as measure
from angler.measure.bench import BenchError
from angler.measure.stage import FIXED, OUTPUTS, Views

HAND_PORTS = "ina inb outa outb vbp vbn vf vdd vss"

# outa: 100 fF behind 1 kOhm, 20 fF to outb and 5 fF to ina; outb: 47 fF to vdd and the same
# 20 fF; ina: the 5 fF and 3 fF to vss; inb: 2 fF to vf
HAND_NETLIST = f"""* hand stage for the capacitance reading
.subckt hand {HAND_PORTS}
rseries outa middle 1k
cknown middle vss 100f
ccouple outa outb 20f
csupply outb vdd 47f
cinput outa ina 5f
cground ina vss 3f
cbias inb vf 2f
rpa pa vdd 10k
rpb pb vdd 10k
rna na vss 10k
rnb nb vss 10k
.ends
"""
HAND_CAPS = {"outa": 125e-15, "outb": 67e-15, "ina": 8e-15, "inb": 2e-15}
HAND_COUPLINGS = {("outa", "outb"): 20e-15, ("outa", "ina"): 5e-15, ("outb", "vdd"): 47e-15,
                  ("ina", "vss"): 3e-15, ("inb", "vf"): 2e-15, ("outa", "vss"): 100e-15, ("ina", "inb"): 0.0}


@pytest.fixture(scope="module")
def design():
    return Design.load()


@pytest.fixture(scope="module")
def built(design, tmp_path_factory):
    """Both stages laid out and extracted in a folder of their own."""
    folder = tmp_path_factory.mktemp("stage_build")
    cells = [Stage(design, False), Stage(design, True)]
    print(f"building both stages in {folder}", flush=True)
    build_all(cells, build=folder, jobs=2)
    for cell in cells:
        print(f"extracting {cell.name}: {rc.extract(cell, ('vss',), build=folder)} resistors", flush=True)
    return {cell.name: measure.views(cell, folder) for cell in cells}


@pytest.fixture(scope="module")
def fixed_caps(built, tmp_path_factory):
    """Each stage's output capacitance on both views at the fixed bias.

    The stage latches at this bias, where the inputs' readings at 100 kHz and 1 MHz lie
    about 1 % apart, so only the outputs are driven.
    """
    out = tmp_path_factory.mktemp("stage_runs")
    found = {}
    for name, stage in built.items():
        found[name] = {view: measure.totals(measure.capacitance(stage, view, FIXED, out, OUTPUTS))
                       for view in ("schematic", "extracted")}
        for view, caps in found[name].items():
            print(f"{name} {view}: " + ", ".join(f"{output} {caps[output] * 1e15:.3f} fF" for output in OUTPUTS))
    return found


def hand_stage(tmp_path, text=HAND_NETLIST, inner=measure.INNER):
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "hand.spice"
    path.write_text(text)
    return Views("hand", inner, path, path, tmp_path / "unused.ext")


def ext_text(net="outa", areas=None, perimeters=None, magic_af=1234.5, classes=measure.RESIST_CLASSES):
    """A flat .ext with one node line, areas and perimeters in Magic's 5 nm units by class index."""
    areas = areas or {}
    perimeters = perimeters or {}
    pairs = []
    for index in range(len(measure.RESIST_CLASSES)):
        pairs += [str(areas.get(index, 0)), str(perimeters.get(index, 0))]
    return "\n".join(["timestamp 0", "version 8.3", "tech sky130A", "style ngspice()", measure.EXT_SCALE,
                      "resistclasses " + " ".join(str(value) for value in classes),
                      f'node "{net}" 7113 {magic_af} -2080 180 m3 ' + " ".join(pairs), ""])


# capacitance reading on hand decks
def test_hand_deck_reads_known_capacitors(tmp_path):
    print("reading a hand stage of known capacitors")
    matrix = measure.capacitance(hand_stage(tmp_path), "schematic", FIXED, tmp_path)
    for port, value in HAND_CAPS.items():
        print(f"{port}: {matrix[port][port] * 1e15:.3f} fF, {value * 1e15:.0f} fF drawn")
        assert matrix[port][port] == pytest.approx(value, rel=0.01)

    # each coupling read from both ends where both are driven
    for (one, two), value in HAND_COUPLINGS.items():
        readings = [matrix[one][two]] + ([matrix[two][one]] if two in measure.SIGNALS else [])
        print(f"{one} to {two}: " + ", ".join(f"{reading * 1e15:.3f}" for reading in readings)
              + f" fF, {value * 1e15:.0f} fF drawn")
        for reading in readings:
            assert reading == pytest.approx(value, rel=0.01, abs=0.01e-15)


def test_port_figures_by_hand(tmp_path):
    # the hand stage as extracted, against 1 fF a port as schematic
    base = "".join(f"cbase{port} {port} vss 1f\n" for port in measure.SIGNALS)
    head, rest = HAND_NETLIST.split("rseries")
    plain = head + base + "rpa pa vdd 10k\nrpb pb vdd 10k\nrna na vss 10k\nrnb nb vss 10k\n.ends\n"
    matrices = {"schematic": measure.capacitance(hand_stage(tmp_path / "s", plain), "schematic", FIXED, tmp_path),
                "extracted": measure.capacitance(hand_stage(tmp_path / "e", head + base + "rseries" + rest),
                                                 "extracted", FIXED, tmp_path)}
    figures = measure.port_figures(measure.wiring(matrices))
    print({port: f"{value * 1e15:.3f} fF" for port, value in figures.items()})

    # outa: its 125 fF, and outb (20 fF) and ina (5 fF) once more; inb: 2 fF and nothing against it
    expected = {"outa": 150e-15, "outb": 87e-15, "ina": 13e-15, "inb": 2e-15}
    for port, value in expected.items():
        assert figures[port] == pytest.approx(value, rel=0.01, abs=0.02e-15)


def test_hand_deck_sets_inner_nets_by_hierarchical_name(tmp_path):
    text = measure.capacitance_deck(hand_stage(tmp_path, inner=measure.INNER + measure.STARTUP_INNER),
                                    "schematic", FIXED)
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    print(nodeset)
    for net in measure.INNER + measure.STARTUP_INNER:
        assert f"v(xstage.{net})=" in nodeset


def test_missing_inner_net_fails(tmp_path):
    print("a hand stage without nb, which the deck sets by name")
    text = HAND_NETLIST.replace("rnb nb vss 10k\n", "")
    with pytest.raises(BenchError, match="non-existent node"):
        measure.capacitance(hand_stage(tmp_path, text), "schematic", FIXED, tmp_path)


def test_ic_on_missing_node_fails(tmp_path):
    print("a transient of a hand stage without nb, whose state sets it by name")
    text = HAND_NETLIST.replace("rnb nb vss 10k\n", "")
    with pytest.raises(BenchError, match="IC on non-existent node"):
        measure.transient(hand_stage(tmp_path, text), "schematic", FIXED, tmp_path)


@pytest.mark.parametrize("line", ["Warning: 'c.xstage.cknown xstage.middle vss ' is not a valid capacitor instance line, ignored!",
                                  "Warning : IC on non-existent node - xstage.nb, ignored",
                                  "Warning : Nodeset on non-existent node - xstage.pa, ignored",
                                  "Error: no such node xstage.na"])
def test_node_warnings_fail(line):
    with pytest.raises(BenchError):
        measure.missing_nodes(f"Circuit: * deck\n{line}\nNo. of Data Rows : 2\n", "deck")


def test_clean_log_passes():
    measure.missing_nodes("Circuit: * deck\nNo. of Data Rows : 2\nTransient analysis time = 1.2\n", "deck")


WORD_LINE = "1e5 abc" + " 1e5 1e-13" * (len(measure.readings_order()) - 1)


@pytest.mark.parametrize("written, reason", [
    ("", "no data"), ("1e5 1e-13 1e5\n1e6 1e-13 1e6 1e-13\n", "pairs"),
    (f"{WORD_LINE}\n{WORD_LINE}\n", "not a number"), (None, "cannot read")],
    ids=["empty", "short line", "word", "missing"])
def test_garbled_empty_or_missing_output_fails(tmp_path, monkeypatch, written, reason):
    print(f"a stand-in ngspice that writes {written!r}")
    script = "#!/bin/sh\necho 'No. of Data Rows : 2'\n"
    if written is not None:
        script += f"printf '{written}' > out.txt\n"
    monkeypatch.setenv("PATH", stand_in(tmp_path, "ngspice", script))
    with pytest.raises(BenchError, match=reason):
        measure.capacitance(hand_stage(tmp_path), "schematic", FIXED, tmp_path)


def test_wrong_frequencies_fail():
    readings = [[1e-13, 1e-13]] * len(measure.readings_order())
    with pytest.raises(BenchError, match="Hz"):
        measure.port_matrix([1e6, 1e7], readings, "deck")
    with pytest.raises(BenchError, match="readings"):
        measure.port_matrix([1e5, 1e6], readings[:-1], "deck")


@pytest.mark.parametrize("low, high", [(10e-15, 10.49e-15), (10.49e-15, 10e-15)])
def test_coupling_just_inside_agreement_passes(low, high):
    assert measure.coupled(low, high, 100e-15, "deck") == low


@pytest.mark.parametrize("low, high", [(10e-15, 10.51e-15), (10.51e-15, 10e-15), (math.nan, 1e-15)])
def test_coupling_past_agreement_fails(low, high):
    with pytest.raises(BenchError):
        measure.coupled(low, high, 100e-15, "deck")


@pytest.mark.parametrize("low, high, passed", [(-4.339e-15, -4.327e-15, True), (-4.327e-15, -4.339e-15, True),
                                               (-4.339e-15, -4.315e-15, False), (-4.315e-15, -4.339e-15, False)])
def test_coupling_larger_than_the_port_takes_its_own_bar(low, high, passed):
    # a gate of 1.7 fF coupled through its switch's gain to an output (fixed bias, vco_stage)
    if passed:
        assert measure.coupled(low, high, 1.696e-15, "deck") == low
    else:
        with pytest.raises(BenchError):
            measure.coupled(low, high, 1.696e-15, "deck")


def test_input_with_more_wiring_reads_a_larger_net(tmp_path, design):
    print("two stand-in stages, the second with 3 fF more on ina")
    base = "".join(f"cbase{port} {port} vss 1f\n" for port in measure.SIGNALS)
    wired = "".join(f"cwire{port} {port} vss 4f\n" for port in measure.SIGNALS)
    tail = "rpa pa vdd 10k\nrpb pb vdd 10k\nrna na vss 10k\nrnb nb vss 10k\n.ends\n"
    head = HAND_NETLIST.split("rseries")[0]
    texts = {"schematic": head + base + tail, "plain": head + base + wired + tail,
             "heavier": head + base + wired + "cmore ina vss 3f\n" + tail}
    matrices = {name: measure.capacitance(hand_stage(tmp_path / name, text), name, FIXED, tmp_path)
                for name, text in texts.items()}
    nets = {}
    for name in ("plain", "heavier"):
        figures = measure.port_figures(measure.wiring({"schematic": matrices["schematic"], "extracted": matrices[name]}))
        nets[name] = measure.ring_nodes({"vco_stage": figures, "vco_stage_startup": figures}, design)
    for net in nets["plain"]:
        print(f"{net}: {nets['plain'][net] * 1e15:.3f} and {nets['heavier'][net] * 1e15:.3f} fF")

    # the nets that an ina takes: a1, a2, a3 and b4, where the last stage is cross-wired
    for net in ("a1", "a2", "a3", "b4"):
        assert nets["heavier"][net] - nets["plain"][net] == pytest.approx(3e-15, rel=0.02)
    for net in ("b1", "b2", "b3", "a4"):
        assert nets["heavier"][net] == pytest.approx(nets["plain"][net], abs=0.01e-15)


def test_missing_stage_netlist_fails(tmp_path):
    stage = Views("hand", measure.INNER, tmp_path / "none.spice", tmp_path / "none.spice", tmp_path / "none.ext")
    with pytest.raises(BenchError, match="ngspice failed"):
        measure.capacitance(stage, "schematic", FIXED, tmp_path)


@pytest.mark.parametrize("text", [
    HAND_NETLIST.replace(f".subckt hand {HAND_PORTS}", ".subckt hand ina inb outa outb vbp vbn vf vdd"),
    HAND_NETLIST.replace("cknown middle vss 100f", "cknown middle vss"),
    HAND_NETLIST.replace(".ends\n", ""),
], ids=["port missing", "capacitor without value", "no ends"])
def test_garbled_stage_netlist_fails(tmp_path, text):
    with pytest.raises(BenchError):
        measure.capacitance(hand_stage(tmp_path, text), "schematic", FIXED, tmp_path)


# committed port figures against the measured ones
@pytest.mark.parametrize("held, stale", [(35.29, False), (34.91, False), (35.31, True), (34.89, True)])
def test_committed_figure_just_inside_and_past_its_limit(held, stale):
    committed = {"vco_stage": {"ina": 14.0, "inb": 14.0, "outa": held, "outb": 35.1}}
    measured = {"vco_stage": {"ina": 14e-15, "inb": 14e-15, "outa": 35.1e-15, "outb": 35.1e-15}}
    found = measure.departures(measured, committed)
    print(found)
    assert bool(found) == stale and all("outa" in line for line in found)


# second opinion
@pytest.mark.parametrize("ideal, passed", [(109.9, True), (90.1, True), (110.1, False), (89.9, False), (0.0, False)])
def test_second_opinion_just_inside_and_past_ten_percent(ideal, passed):
    readings = {"extracted": {(0, 0.5): 100.0, (3, 0.9): 140.0}, "ideal": {(0, 0.5): ideal, (3, 0.9): 140.0}}
    if passed:
        assert measure.agreement(readings) == pytest.approx(abs(ideal / 100.0 - 1))
    else:
        with pytest.raises(BenchError):
            measure.agreement(readings)


def test_second_opinion_at_other_points_fails():
    with pytest.raises(BenchError, match="same points"):
        measure.agreement({"extracted": {(0, 0.5): 100.0}, "ideal": {(1, 0.5): 100.0}})


@pytest.mark.parametrize("low, high", [(100e-15, 100.49e-15), (100.49e-15, 100e-15)])
def test_readings_just_inside_agreement_pass(low, high):
    assert measure.settled(low, high, "deck") == low


@pytest.mark.parametrize("low, high", [(100e-15, 100.51e-15), (100.51e-15, 100e-15)])
def test_readings_just_past_agreement_fail(low, high):
    with pytest.raises(BenchError, match="differ"):
        measure.settled(low, high, "deck")


@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf])
def test_reading_that_is_no_capacitance_fails(value):
    with pytest.raises(BenchError):
        measure.settled(value, 1e-13, "deck")


# mirror limit
@pytest.mark.parametrize("outa, outb", [(100.0, 101.9), (101.9, 100.0)])
def test_outputs_just_inside_mirror_limit_pass(outa, outb):
    assert measure.mirrored({"outa": outa, "outb": outb}, "stage") == pytest.approx(0.019)


@pytest.mark.parametrize("outa, outb", [(100.0, 102.1), (102.1, 100.0)])
def test_outputs_just_past_mirror_limit_fail(outa, outb):
    with pytest.raises(BenchError, match="differ"):
        measure.mirrored({"outa": outa, "outb": outb}, "stage")


@pytest.mark.parametrize("readings", [{"vco_stage": 0.03, "vco_stage_startup": 0.1},
                                      {"vco_stage": 0.1, "vco_stage_startup": 0.03}])
def test_worst_in_both_orders(readings):
    key, value = measure.worst(readings)
    assert value == 0.1 and readings[key] == 0.1


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        measure.worst({})


# hand figure from the geometry
def test_hand_figure_of_known_geometry():
    # 1 um2 and 4 um of metal3, 2 um2 and 6 um of metal1 (5 nm units)
    text = ext_text(areas={20: 40000, 18: 80000}, perimeters={20: 800, 18: 1200})
    total, shares = measure.hand_wiring(text, "outa")
    print(f"hand figure {total * 1e18:.2f} aF: {shares}")
    assert shares["metal3"] == pytest.approx((12.37 + 4 * 40.99) * 1e-18)
    assert shares["metal1"] == pytest.approx((2 * 25.78 + 6 * 40.57) * 1e-18)
    assert total == pytest.approx((12.37 + 4 * 40.99 + 2 * 25.78 + 6 * 40.57) * 1e-18)


def test_well_is_no_wiring():
    text = ext_text(areas={2: 400000, 20: 40000}, perimeters={2: 2000, 20: 800})
    total, _ = measure.hand_wiring(text, "outa")
    assert total == pytest.approx((12.37 + 4 * 40.99) * 1e-18)


@pytest.mark.parametrize("text", [
    ext_text(net="outb"),
    ext_text(classes=measure.RESIST_CLASSES[:-1]),
    ext_text().replace(measure.EXT_SCALE, "scale 1000 1 1000000"),
    ext_text().replace(" m3 0 0", " m3 0"),
    ext_text().replace(" m3 0 0", " m3 x 0"),
    ext_text() + ext_text().splitlines()[-1] + "\n",
    ext_text(),
], ids=["no node", "other classes", "other scale", "short line", "word", "node twice", "no wiring"])
def test_unusable_ext_fails(text):
    with pytest.raises(BenchError):
        measure.hand_wiring(text, "outa")


@pytest.mark.parametrize("position", [7 + 2 * 18, 8 + 2 * 20], ids=["area of class 18", "perimeter of class 20"])
def test_negative_value_on_a_node_line_fails(position):
    text = ext_text(areas={20: 40000, 18: 80000}, perimeters={20: 800, 18: 1200})
    fields = text.splitlines()[-1].split()
    assert float(fields[position]) > 0
    fields[position] = "-" + fields[position]
    text = "\n".join(text.splitlines()[:-1] + [" ".join(fields)]) + "\n"
    print(text.splitlines()[-1])
    with pytest.raises(BenchError, match="negative"):
        measure.hand_wiring(text, "outa")


@pytest.mark.parametrize("first, second", [(10.0, 19.9), (19.9, 10.0)])
def test_figures_within_factor_pass(first, second):
    assert measure.within_factor(first, second) == pytest.approx(1.99)


@pytest.mark.parametrize("first, second", [(10.0, 20.1), (20.1, 10.0)])
def test_figures_past_factor_fail(first, second):
    with pytest.raises(BenchError, match="factor"):
        measure.within_factor(first, second)


# transient reading
def test_delays_behind_input_edges():
    half = measure.PERIOD_NS * 1e-9 / 2
    middle = measure.EDGE_NS * 1e-9 / 2
    found = {"outa rise": [5 * half + middle + 0.4e-9, 7 * half + middle + 0.6e-9]}
    assert measure.delays(found)["outa rise"] == pytest.approx(0.5e-9)


@pytest.mark.parametrize("extracted", [1.8, 1.6])
def test_delays_grow_with_capacitance(extracted):
    ratios = measure.lagging({"outa rise": 1.0}, {"outa rise": extracted}, {"outa": 1.7}, "stage")
    assert ratios["outa rise"] == extracted


@pytest.mark.parametrize("extracted", [0.9, 1.9, 1.5])
def test_leading_or_unexplained_delay_fails(extracted):
    with pytest.raises(BenchError, match="delay"):
        measure.lagging({"outa rise": 1.0}, {"outa rise": extracted}, {"outa": 1.7}, "stage")


def test_rising_and_falling_edges_of_a_known_waveform():
    """A 30 % duty square wave with 0.1 ns edges: rises at k P + 0.05 ns, falls 0.3 P later."""
    period = measure.PERIOD_NS
    time, value = [], []
    for cycle in range(28):
        start = cycle * period
        time += [start, start + 0.1, start + 0.3 * period, start + 0.3 * period + 0.1]
        value += [0.0, measure.VDD, measure.VDD, 0.0]
    found = measure.edges([moment * 1e-9 for moment in time], value, "square")
    rises = [(cycle * period + 0.05) * 1e-9 for cycle in range(28) if cycle * period + 0.05 > measure.SETTLE_NS]
    falls = [(cycle * period + 0.3 * period + 0.05) * 1e-9 for cycle in range(28)
             if cycle * period + 0.3 * period + 0.05 > measure.SETTLE_NS]
    print(f"{len(found['rise'])} rises from {found['rise'][0]:.4g} s, "
          f"{len(found['fall'])} falls from {found['fall'][0]:.4g} s")
    assert found["rise"] == pytest.approx(rises, abs=1e-15)
    assert found["fall"] == pytest.approx(falls, abs=1e-15)


def test_unequal_edge_counts_fail():
    with pytest.raises(BenchError, match="edges"):
        measure.lags({"outa rise": [1e-9, 2e-9]}, {"outa rise": [1e-9]}, "stage")


def test_work_counts_of_a_log():
    log = "Transient iterations = 29207\nTransient timepoints = 10365\n"
    assert measure.work(log, "deck") == {"points": 10365, "iterations": 29207}
    with pytest.raises(BenchError):
        measure.work("Transient iterations = 29207\n", "deck")


@pytest.mark.parametrize("log", ["", "Transient analysis time = 1.5\nTransient analysis time = 1.6\n",
                                 "Transient analysis time = abc\n", "Transient analysis time = 0\n"])
def test_unusable_cpu_figure_fails(log):
    with pytest.raises(BenchError):
        measure.analysis_seconds(log, "deck")


def test_cpu_figure_of_a_real_run(tmp_path):
    print("a 200 ns transient of the hand stage")
    text = measure.transient_deck(hand_stage(tmp_path), "schematic", FIXED)
    _, _, log = measure.run_deck(text, tmp_path, "hand")
    seconds = measure.analysis_seconds(log, "hand")
    print(f"ngspice's transient analysis time: {seconds:.4f} s")
    assert 0 < seconds < 30


# the real stages
@pytest.mark.parametrize("name", [
    "vco_stage",
    pytest.param("vco_stage_startup", marks=pytest.mark.xfail(
        strict=True, raises=BenchError,
        reason="outa and outb differ by 12.9 % extracted and 35 % on the schematic, because the "
               "start-up pair puts a gate on outb and its off dummy does not mirror it")),
])
def test_outputs_mirrored_on_extracted_stage(fixed_caps, name):
    caps = fixed_caps[name]["extracted"]
    print(f"{name}: outa and outb differ by {100 * measure.mismatch(caps):.2f} % extracted")
    measure.mirrored(caps, name)


def test_views_from_a_relative_build_are_absolute(design, built, monkeypatch):
    """The decks run in folders of their own, so a relative build folder must not reach them."""
    folder = built["vco_stage"].schematic.parents[1]
    monkeypatch.chdir(folder.parent)
    found = measure.views(Stage(design, False), folder.name)
    print(f"views of a build named {folder.name}: {found.schematic}")
    assert found.schematic.is_absolute() and found.schematic == built["vco_stage"].schematic


def test_hand_figure_near_wiring(built, fixed_caps):
    for name, stage in built.items():
        caps = fixed_caps[name]
        wiring = caps["extracted"]["outa"] - caps["schematic"]["outa"]
        hand, shares = measure.hand_wiring(stage.ext.read_text(), "outa")
        print(f"{name} outa: wiring {wiring * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF, "
              + ", ".join(f"{layer} {value * 1e15:.2f}" for layer, value in shares.items()))
        measure.within_factor(hand, wiring)


def test_hand_figure_near_magic_own(built):
    # Magic's own figure shields the net where other layers lie below it, so it lies lower
    for name, stage in built.items():
        hand, _ = measure.hand_wiring(stage.ext.read_text(), "outa")
        _, magic = measure.node_geometry(stage.ext.read_text(), "outa")
        print(f"{name} outa: hand {hand * 1e15:.3f} fF, Magic's {magic * 1e15:.3f} fF to substrate")
        assert magic < hand
        measure.within_factor(hand, magic)


def test_fixed_bias_leaves_stage_latched(built, tmp_path):
    print("vco_stage transient at vbp = vdd - 0.7 V and vbn = 0.7 V")
    with pytest.raises(BenchError, match="does not follow its inputs"):
        measure.transient(built["vco_stage"], "schematic", FIXED, tmp_path)


# command
def test_command_fails_without_build(tmp_path, capsys):
    code = measure.main(["--build", str(tmp_path / "empty"), "--out", str(tmp_path / "out"), "--bias", "fixed"])
    printed = capsys.readouterr().err
    print(printed)
    assert code == 1 and "not built" in printed


def test_stale_schematic_fails(design, built, tmp_path):
    stage = built["vco_stage"]
    folder = stage.schematic.parent.parent
    copy = tmp_path / "build"
    for kind in ("spice", "gds", "rc"):
        (copy / kind).mkdir(parents=True)
    (copy / "spice" / "vco_stage.spice").write_text(stage.schematic.read_text() + "* edited\n")
    (copy / "gds" / "vco_stage.gds").write_bytes((folder / "gds" / "vco_stage.gds").read_bytes())
    (copy / "rc" / "vco_stage.spice").write_text(stage.extracted.read_text())
    (copy / "rc" / "vco_stage").mkdir()
    (copy / "rc" / "vco_stage" / "vco_stage_flat.ext").write_text(stage.ext.read_text())
    with pytest.raises(BenchError, match="not the schematic"):
        measure.views(Stage(design, False), copy)


def matrix(whole, coupling):
    """A port matrix with whole[port] on the diagonal and one coupling to every other port (F)."""
    return {port: {other: whole[port] if other == port else coupling for other in measure.PORTS}
            for port in measure.SIGNALS}


def test_summary_holds_every_figure(design):
    schematic = {"ina": 2e-15, "inb": 2e-15, "outa": 23e-15, "outb": 24e-15}
    extracted = {"ina": 12e-15, "inb": 12e-15, "outa": 50e-15, "outb": 52e-15}
    matrices = {"schematic": matrix(schematic, 0.5e-15), "extracted": matrix(extracted, 1.5e-15)}
    hand = {port: (18e-15, {layer: 1e-15 for layer in measure.WIRING}) for port in measure.SIGNALS}
    wired = measure.wiring(matrices)
    result = {"matrices": matrices, "wiring": wired, "figures": measure.port_figures(wired), "hand": hand,
              "caps": {view: measure.totals(found) for view, found in matrices.items()}}
    results = {"vco_stage": result, "vco_stage_startup": result}
    keys = [f"{output} {sense}" for output in OUTPUTS for sense in ("rise", "fall")]
    timing = {"schematic_s": 2.5, "extracted_s": 3.1, "schematic_process_s": 2.8, "extracted_process_s": 3.4,
              "ratio": 1.24, "lags": dict.fromkeys(keys, 0.4e-9),
              "runs": {"schematic": [2.5, 2.7], "extracted": [3.3, 3.1]},
              "work": {view: {"points": 10000, "iterations": 30000} for view in ("schematic", "extracted")},
              "delays": {"schematic": dict.fromkeys(keys, 0.5e-9), "extracted": dict.fromkeys(keys, 0.9e-9)}}
    opinion = {"code": 3, "readings": {"extracted": {(0, 0.5): 150.0, (3, 0.9): 140.0},
                                       "ideal": {(0, 0.5): 153.0, (3, 0.9): 139.0}}}
    nodes = measure.ring_nodes({name: found["figures"] for name, found in results.items()}, design)
    found = measure.checks(results, timing, design, opinion)
    text = measure.summary(results, timing, found, FIXED, "python -m angler.measure.stage --out here",
                           design, nodes, opinion)
    print(text)
    assert "| vco_stage | outa | 23.00 | 50.00 | 27.00 | 18.00 |" in text
    assert "| vco_stage | outb | 24.00 | 52.00 | 28.00 | 18.00 |" in text
    assert "| vco_stage | ina | 2.00 | 12.00 | 10.00 | 18.00 |" in text

    # outa: 27 fF and 1 fF more for each of outb and ina
    assert "| vco_stage | outa | 27.00 | 2.00 | 29.00 |" in text
    assert "| extracted | 3.100 | 3.300, 3.100 | 3.40 | 10000 | 30000 |" in text and "1.24 times" in text
    assert "python -m angler.measure.stage --out here" in text
    assert "vco_stage differ the most on the extracted netlist, by 4.00 %" in text
    assert "| 0 | 0.5 | 150.00 | 153.00 | +2.0 % |" in text

    # a1: x1 outa (29 fF), x2 ina (10 fF wiring, 1 fF each for inb and outa) and its route
    route = ring.route(design, STAGES)["a1"]
    assert f"| a1 | x1 outa | x2 ina | 29.00 | 12.00 | {design['route']['lengths'][0]:g} | {route:.2f} | " \
           f"{41 + route:.2f} |" in text
    assert [passed for _, passed, _ in found] == [False, True, False, True, True, False, True]
