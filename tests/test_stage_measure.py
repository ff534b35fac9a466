# Stage capacitance and speed measurement

import math

import pytest
from kit import stand_in

from angler import rc
from angler.blocks.stage import Stage
from angler.blocks.vco import Design
from angler.build import build_all
from angler.measure import stage as measure
from angler.measure.bench import BenchError
from angler.measure.stage import FIXED, OUTPUTS, Views

HAND_PORTS = "ina inb outa outb vbp vbn vf vdd vss"

# outa: 100 fF behind 1 kOhm and 20 fF to outb; outb: 47 fF to vdd and the same 20 fF
HAND_NETLIST = f"""* hand stage for the capacitance reading
.subckt hand {HAND_PORTS}
rseries outa middle 1k
cknown middle vss 100f
ccouple outa outb 20f
csupply outb vdd 47f
rpa pa vdd 10k
rpb pb vdd 10k
rna na vss 10k
rnb nb vss 10k
.ends
"""
HAND_CAPS = {"outa": 120e-15, "outb": 67e-15}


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
    """Each stage's output capacitance on both views at the fixed bias."""
    out = tmp_path_factory.mktemp("stage_runs")
    found = {}
    for name, stage in built.items():
        found[name] = {view: measure.capacitance(stage, view, FIXED, out) for view in ("schematic", "extracted")}
        for view, caps in found[name].items():
            print(f"{name} {view}: " + ", ".join(f"{output} {caps[output] * 1e15:.3f} fF" for output in OUTPUTS))
    return found


def hand_stage(tmp_path, text=HAND_NETLIST, inner=measure.INNER):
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
    caps = measure.capacitance(hand_stage(tmp_path), "schematic", FIXED, tmp_path)
    for output in OUTPUTS:
        print(f"{output}: {caps[output] * 1e15:.3f} fF, {HAND_CAPS[output] * 1e15:.0f} fF drawn")
        assert caps[output] == pytest.approx(HAND_CAPS[output], rel=0.01)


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


@pytest.mark.parametrize("line", ["Warning : IC on non-existent node - xstage.nb, ignored",
                                  "Warning : Nodeset on non-existent node - xstage.pa, ignored",
                                  "Error: no such node xstage.na"])
def test_node_warnings_fail(line):
    with pytest.raises(BenchError):
        measure.missing_nodes(f"Circuit: * deck\n{line}\nNo. of Data Rows : 2\n", "deck")


def test_clean_log_passes():
    measure.missing_nodes("Circuit: * deck\nNo. of Data Rows : 2\nTransient analysis time = 1.2\n", "deck")


@pytest.mark.parametrize("written, reason", [
    ("", "no data"), ("1e5 1e-13 1e5\n1e6 1e-13 1e6 1e-13\n", "pairs"),
    ("1e5 abc 1e5 1e-13\n1e6 1e-13 1e6 1e-13\n", "not a number"), (None, "cannot read")],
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
    with pytest.raises(BenchError, match="Hz"):
        measure.output_caps([1e6, 1e7], [[1e-13, 1e-13], [1e-13, 1e-13]], "deck")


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
        reason="outa and outb differ by 8.6 % extracted and 15 % on the schematic, because the "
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


def test_summary_holds_every_figure():
    caps = {"schematic": {"outa": 23e-15, "outb": 24e-15}, "extracted": {"outa": 50e-15, "outb": 52e-15}}
    hand = {output: (18e-15, {layer: 1e-15 for layer in measure.WIRING}) for output in OUTPUTS}
    results = {"vco_stage": {"caps": caps, "hand": hand}}
    keys = [f"{output} {sense}" for output in OUTPUTS for sense in ("rise", "fall")]
    timing = {"schematic_s": 2.5, "extracted_s": 3.1, "schematic_process_s": 2.8, "extracted_process_s": 3.4,
              "ratio": 1.24, "lags": dict.fromkeys(keys, 0.4e-9),
              "runs": {"schematic": [2.5, 2.7], "extracted": [3.3, 3.1]},
              "work": {view: {"points": 10000, "iterations": 30000} for view in ("schematic", "extracted")},
              "delays": {"schematic": dict.fromkeys(keys, 0.5e-9), "extracted": dict.fromkeys(keys, 0.9e-9)}}
    found = measure.checks(results, timing)
    text = measure.summary(results, timing, found, FIXED, "python -m angler.measure.stage --out here")
    print(text)
    assert "| vco_stage | outa | 23.00 | 50.00 | 27.00 | 18.00 |" in text
    assert "| vco_stage | outb | 24.00 | 52.00 | 28.00 | 18.00 |" in text
    assert "| extracted | 3.100 | 3.300, 3.100 | 3.40 | 10000 | 30000 |" in text and "1.24 times" in text
    assert "python -m angler.measure.stage --out here" in text
    assert "vco_stage differ the most on the extracted netlist, by 4.00 %" in text
    assert [passed for _, passed, _ in found] == [False, True, True]
