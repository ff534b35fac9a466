# VCO schematic

import re
import shutil
from pathlib import Path

import pytest

from angler.blocks import vco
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
    print("the stage cells and their R+C requests")
    assert [(cell.name, ignore) for cell, ignore in design.layouts()] == [
        ("vco_stage", ("vss",)), ("vco_stage_startup", ("vss",))]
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
