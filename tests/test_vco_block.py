# VCO schematic

import re
import shutil
from pathlib import Path

import pytest

from angler.blocks import ring, vco
from angler.blocks.vco import Design, DesignError, netlist


@pytest.fixture(scope="module")
def design():
    return Design.load()


def subcircuits(text):
    return {match.group(1): match.group(2).split() for match in re.finditer(r"^\.subckt (\S+) (.*)$", text, re.M)}


def test_top_cell_ports(design):
    print("reading the VCO schematic")
    found = subcircuits(netlist(design))
    assert found["vco"] == ["vdd", "vss", "vc", "vf", "out"]


def test_every_placed_cell_is_defined_once(design):
    text = netlist(design)
    found = subcircuits(text)
    assert len(re.findall(r"^\.subckt ", text, re.M)) == len(found)
    for line in text.splitlines():
        if line.lower().startswith("x"):
            name = line.split()[-1] if "=" not in line.split()[-1] else None
            if name is not None and not name.startswith("sky130_fd_pr__"):
                assert name in found, line


def test_no_multiplier_on_own_cells(design):
    for line in netlist(design).splitlines():
        if line.lower().startswith("x") and not "sky130_fd_pr__" in line:
            assert " m=" not in line, line


def test_ring_is_cross_wired_and_started_on_two_stages(design):
    top = netlist(design).split(".subckt vco ")[1]
    stages = {fields[0]: fields for fields in (line.split() for line in top.splitlines()) if re.fullmatch(r"x\d", fields[0] if fields else "")}
    assert stages["x1"][1:5] == ["b4", "a4", "a1", "b1"]
    assert stages["x2"][1:5] == ["a1", "b1", "a2", "b2"]
    assert [stages[name][-1] for name in ("x1", "x2", "x3", "x4")] == [
        "vco_stage_startup", "vco_stage_startup", "vco_stage", "vco_stage"]


def test_library_cells_are_placed(design):
    text = netlist(design)
    for cell in design.primitives():
        assert f" {cell.name}\n" in text, cell.name


def test_dac_levels(design):
    dac = design["dac"]
    assert design.level(0, 1.8) == pytest.approx(1.8 * dac["n_bottom"] / dac["n_total"])
    assert design.level(63, 1.8) == pytest.approx(1.8 * (dac["n_bottom"] + 63) / dac["n_total"])
    with pytest.raises(ValueError):
        design.level(64, 1.8)


def write_design(folder, text):
    path = Path(folder) / "vco.toml"
    path.write_text(text)
    return path


def test_missing_or_garbled_design_fails(tmp_path):
    print("loading damaged design files")
    with pytest.raises(DesignError):
        Design.load(tmp_path / "none.toml")
    original = vco.DESIGN.read_text()
    with pytest.raises(DesignError):
        Design.load(write_design(tmp_path, original.replace("[bias]", "[biasing]")))
    with pytest.raises(DesignError):
        Design.load(write_design(tmp_path, original.replace('block = "vco"', 'block = "dac"')))
    with pytest.raises(DesignError):
        Design.load(write_design(tmp_path, re.sub(r"n_total = \d+", "n_total = 63", original)))
    Design.load(write_design(tmp_path, re.sub(r"n_total = \d+", "n_total = 64", original)))


@pytest.mark.parametrize("entry, reason", [
    ('[cells.vco_ring]\nrc_ignore = ["vss"]\n', "no such VCO cell"),
    ('[cells.vco_stage]\nrc_ignore = "vss"\n', "rc_ignore"),
    ('[cells.vco_stage]\nrc_ignore = [1]\n', "rc_ignore"),
    ('[cells.vco_stage]\nrc_ignore = ["vss"]\nparasitics = "c"\n', "rc_ignore"),
])
def test_garbled_cell_entry_fails(tmp_path, entry, reason):
    print(f"loading a design with {entry.splitlines()[0]}")
    original = vco.DESIGN.read_text()
    kept = re.sub(r"(?ms)^\[cells\.vco_stage\]\n.*?(?=^\[|\Z)", "", original)
    with pytest.raises(DesignError, match=reason):
        Design.load(write_design(tmp_path, kept + "\n" + entry))


def test_laid_out_cells_need_their_entries(tmp_path, design):
    print("the VCO's cells and their R+C requests")
    assert [(cell.name, ignore) for cell, ignore in design.layouts()] == [
        ("vco_stage", ("vss",)), ("vco_stage_startup", ("vss",)), ("vco_latch", ()), ("vco_buffer", ()),
        ("vco_bias", ()), ("vco", ("vss",))]
    original = vco.DESIGN.read_text()
    kept = re.sub(r"(?ms)^\[cells\.vco_stage_startup\]\n.*?(?=^\[|\Z)", "", original)
    with pytest.raises(DesignError, match="vco_stage_startup"):
        Design.load(write_design(tmp_path, kept)).layouts()


def subcircuit(text, name):
    body = text.split(f".subckt {name} ")[1].split(".ends")[0]
    return {fields[0]: fields[1:] for fields in (line.split() for line in body.splitlines()[1:])
            if fields and fields[0].startswith("x")}


def test_startup_pair_conducts_only_with_both_outputs_high(design):
    devices = subcircuit(netlist(design), "vco_stage_startup")

    # drain, gate, source: outa to vss through two nfets gated by outa and outb, and the dummy off
    assert devices["xstarta"][:3] == ["outa", "outa", "startmid"]
    assert devices["xstartb"][:3] == ["startmid", "outb", "vss"]
    assert devices["xdummya"][:3] == ["outb", "vss", "dummymid"]
    assert devices["xdummyb"][:3] == ["dummymid", "vss", "vss"]
    assert not any(name.startswith("xstart") or name.startswith("xdummy")
                   for name in subcircuit(netlist(design), "vco_stage"))


def test_latch_is_driven_both_ways_on_both_sides(design):
    devices = subcircuit(netlist(design), "vco_latch")
    pullups = {name: fields[:3] for name, fields in devices.items() if name.startswith("xpull")}

    # q rises while a is high (an low) and b low; qb while b is high and a low
    assert pullups == {"xpulla": ["q", "an", "pullmid"], "xpullb": ["pullmid", "b", "vdd"],
                       "xpullbb": ["qb", "bn", "pullbmid"], "xpullba": ["pullbmid", "a", "vdd"]}


# ring nets and the route estimate

def test_ring_nets_follow_the_schematic(design):
    top = netlist(design).split(".subckt vco ")[1]
    stages = {int(fields[0][1:]): fields for fields in (line.split() for line in top.splitlines())
              if fields and re.fullmatch(r"x\d", fields[0])}
    ports = ("ina", "inb", "outa", "outb")
    for node in ring.nodes(vco.STAGES):
        print(node)
        assert stages[node.driver][1 + ports.index(node.output)] == node.net
        assert stages[node.load][1 + ports.index(node.input)] == node.net
    assert [node.net for node in ring.nodes(vco.STAGES)] == ["a1", "b1", "a2", "b2", "a3", "b3", "a4", "b4"]


TECH = """extract
 style ngspice variants (),(orig)
variants (),(orig),(si)
 defaultsidewall    allm3 metal3     74.0	0.40
 defaultareacap     allm3 metal3 12.37
 defaultperimeter   allm3 metal3 40.99
variants (hrhc)
 defaultareacap     allm3 metal3 10.2
 defaultperimeter   allm3 metal3 36.05
end
"""


def test_kit_metal3_figures():
    print(ring.tech_file())
    assert ring.wiring_caps("metal3") == (12.37, 40.99)
    assert ring.wiring_caps("metal1") == (25.78, 40.57)


@pytest.mark.parametrize("text, reason", [
    (TECH.replace("variants (),(orig),(si)", "variants (orig)"), "no 'variants"),
    (TECH.replace(" defaultperimeter   allm3 metal3 40.99\n", ""), "no defaultperimeter"),
    (TECH.replace("12.37", "twelve"), "unparsed"),
    (TECH.replace("40.99", "-40.99"), "positive"),
    (TECH.replace(" defaultareacap     allm3 metal3 12.37\n", " defaultareacap     allm3 metal3 12.37\n" * 2), "twice"),
], ids=["no nominal variant", "no edge figure", "word", "negative", "twice"])
def test_garbled_tech_file_fails(tmp_path, text, reason):
    path = tmp_path / "nokit.tech"
    path.write_text(text)
    with pytest.raises(ring.RingError, match=reason):
        ring.wiring_caps("metal3", str(path))


def test_route_estimate_by_hand(design, tmp_path):
    # a 0.3 um metal 3 track: 0.3 x 12.37 aF/um2 and two edges of 40.99 aF/um, times the ratio
    path = tmp_path / "nokit.tech"
    path.write_text(TECH)
    plan = design["route"]
    routes = ring.route(design, vco.STAGES, str(path))
    for net, hop in (("a1", 0), ("b1", 0), ("a2", 1), ("b4", 3)):
        by_hand = plan["lengths"][hop] * (0.3 * 12.37 + 2 * 40.99) * plan["ratio"] / 1000
        print(f"{net}: {routes[net]:.3f} fF, by hand {by_hand:.3f} fF")
        assert routes[net] == pytest.approx(by_hand, rel=1e-9)

    # a two-pitch hop of 28.4 um near 4.1 fF
    assert 3.6 < routes["a1"] < 4.6 and routes["a1"] > 1.5 * routes["a2"]


def test_net_wiring_adds_output_input_and_route(design):
    """The route of each net is the extracted block's, from the design file."""
    routes = design["extracted"]["route"]
    nets = design.node_wiring()
    ports = design["wiring"]
    assert nets["a1"] == pytest.approx(ports["vco_stage_startup"]["outa"] + ports["vco_stage_startup"]["ina"] + routes["a1"])
    assert nets["a4"] == pytest.approx(ports["vco_stage"]["outa"] + ports["vco_stage_startup"]["inb"] + routes["a4"])
    assert design.stage_wiring()[4] == pytest.approx((nets["a4"] + nets["b4"]) / 2)


@pytest.mark.parametrize("old, new, reason", [
    ("route = {a1 = 16.48,", "route = {a9 = 16.48,", r"\[extracted\] route"),
    ("b4 = 19.84}", 'b4 = "19.84"}', r"\[extracted\] route"),
    ("b4 = 19.84}", "b4 = -1.0}", r"\[extracted\] route"),
    ("vco_stage = {ina", "vco_stage = {inc", "wiring"),
    ("outb = 13.39", 'outb = "13.39"', "wiring"),
    ('layer = "metal3"', 'layer = "poly"', "layer"),
    ("ratio = 1.67", "ratio = 0", "ratio"),
    ("lengths = [28.4, 16.7, 28.4, 16.7]", "lengths = [28.4, 16.7, 28.4]", "lengths"),
    ("lengths = [28.4, 16.7, 28.4, 16.7]", "lengths = [28.4, -16.7, 28.4, 16.7]", "lengths"),
])
def test_garbled_wiring_or_route_fails(tmp_path, old, new, reason):
    original = vco.DESIGN.read_text()
    assert old in original
    with pytest.raises(DesignError, match=reason):
        Design.load(write_design(tmp_path, original.replace(old, new, 1)))


# the VCO with its extracted stages

RC = """* {name}: Magic R+C extraction
* resistance network reduced
.subckt {name} {ports}
X0 outa.t1 ina.t0 na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 outa outa.t1 12.5
C0 outa vss 30f
.ends {name}
"""
PORTS = "ina inb outa outb vbp vbn vf vdd vss"


def rc_build(folder, ports=(PORTS, PORTS)):
    rc = Path(folder) / "rc"
    rc.mkdir(parents=True, exist_ok=True)
    for name, order in zip(vco.LAID_OUT, ports):
        if order is not None:
            (rc / f"{name}.spice").write_text(RC.format(name=name, ports=order))
    return folder


def test_extracted_stages_replace_the_schematic_stages(design, tmp_path):
    text = vco.rc_stages_netlist(design, rc_build(tmp_path))
    print(text[text.index(".subckt vco_stage "):][:300])
    for name in vco.LAID_OUT:
        body = text.split(f".subckt {name} ")[1].split(".ends")[0]
        assert "R0 outa outa.t1 12.5" in body and "xswitchp" not in body
    assert text.count(".subckt vco_stage ") == 1 and text.count(".subckt vco_stage_startup ") == 1

    # every other cell as the schematic has it, and one route capacitor a ring net
    assert text.split(".subckt vco_bias ")[1].split(".ends")[0] == netlist(design).split(".subckt vco_bias ")[1].split(".ends")[0]
    top = text.split(".subckt vco ")[1]
    routes = ring.route(design, vco.STAGES)
    for net, value in routes.items():
        assert f"croute_{net} {net} vss {value:.4f}f" in top
    assert len(re.findall(r"^croute_", top, re.M)) == 8


@pytest.mark.parametrize("ports, reason", [
    ((PORTS, None), "no R\\+C netlist of vco_stage_startup"),
    ((PORTS.replace("ina inb", "inb ina"), PORTS), "has the ports"),
    ((PORTS, PORTS.replace("vss", "gnd")), "has the ports"),
    ((PORTS, PORTS + " spare"), "has the ports"),
], ids=["missing", "order", "name", "extra port"])
def test_extracted_stage_that_does_not_fit_fails(design, tmp_path, ports, reason):
    with pytest.raises(DesignError, match=reason):
        vco.rc_stages_netlist(design, rc_build(tmp_path, ports))


def test_failed_writer_leaves_no_netlist(design, tmp_path):
    stale = tmp_path / "spice" / vco.RC_STAGES
    stale.parent.mkdir(parents=True)
    stale.write_text("* an older VCO\n")
    rc_build(tmp_path, (PORTS, None))
    with pytest.raises(DesignError):
        vco.write_rc_stages(design, tmp_path)
    assert not stale.exists()
    rc_build(tmp_path)
    assert vco.write_rc_stages(design, tmp_path).read_text().startswith("* VCO with its extracted stages")


def test_wired_schematic_has_an_ideal_capacitor_on_each_net(design):
    nets = {f"{side}{index}": 10.0 + index for index in range(1, 5) for side in "ab"}
    top = vco.wired_netlist(design, nets).split(".subckt vco ")[1]
    assert "cwiring_a3 a3 vss 13.0000f" in top and len(re.findall(r"^cwiring_", top, re.M)) == 8
