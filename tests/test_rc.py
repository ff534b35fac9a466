# Project R+C extraction

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from angler.build import build_all
from angler.designs import records
from angler.primitives import Varactor
from angler.rc import (DONE, KEEP_PORTS, LABELS, LIST_LABELS, MEND_RES_EXT, ExtractionError, extract,
                       extract_all, finish)
from cases.rc_composite import Composite
from kit import stand_in

ROOT = Path(__file__).resolve().parents[1]
RAW = (ROOT / "tests/cases/rc_varactor.spice").read_text()
CELL = "varactor_w2_l0p5_n1_d1"
PORTS = ["vf", "a", "b", "vss"]
VARACTOR = Varactor(2.0, 0.5, 1, 1)
COMPOSITE = Composite()
TITLE = re.compile(r"reduced from (\d+) nodes and (\d+) resistors to (\d+) and (\d+)")
NETWORK_NODE = re.compile(r"\.[nt]\d+$")
FARADS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}

# Magic dies as 8.3.629 does in extresist on a varactor's vss net, on every
# extraction script under rc/, and draws layouts as usual
CRASHING_MAGIC = """#!/bin/sh
# deliberate test fault: a Magic that crashes on every R+C extraction
case "$*" in
    */rc/*) kill -SEGV $$ ;;
esac
exec {magic} "$@"
"""

# Magic that prints the done line and writes no netlist, noting the folder of each run
SILENT_MAGIC = """#!/bin/sh
# deliberate test fault: a Magic that reports an R+C extraction done and writes nothing
pwd >> {runs}
echo "RC EXTRACTION DONE"
"""


def subckt_line(text):
    return next(line for line in text.splitlines() if line.startswith(".subckt"))


def resistor_lines(text):
    return [line for line in text.splitlines() if line[:1] in ("R", "r")]


def farads(value):
    if value[-1].lower() in FARADS:
        return float(value[:-1]) * FARADS[value[-1].lower()]
    return float(value)


def nets(netlist):
    """Every net of a netlist by name, with its total capacitance and its device terminals.

    Resistors join nodes into one net, which must hold exactly one node without a
    network suffix (.n3, .t0) to name it. A capacitor counts in full on each net it
    touches, so a coupling capacitor counts on both sides.
    """
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    def pins(fields):
        return [field for field in fields[1:] if "=" not in field][:-1]

    lines = [line.split() for line in netlist.splitlines()]
    lines = [fields for fields in lines if fields and fields[0][0] in "RrCcXx"]
    for fields in lines:
        if fields[0][0] in "Rr":
            parent[root(fields[1])] = root(fields[2])
        for node in pins(fields) if fields[0][0] in "Xx" else fields[1:3]:
            root(node)

    # name each net
    members = {}
    for node in list(parent):
        members.setdefault(root(node), []).append(node)
    found = {}
    names = {}
    for top, nodes in members.items():
        named = [node for node in nodes if not NETWORK_NODE.search(node)]
        assert len(named) == 1, f"one net holds {named or 'no name'} ({' '.join(sorted(nodes))})"
        names[top] = named[0]
        found[named[0]] = {"farads": 0.0, "terminals": set()}

    # sum the capacitors and collect the device terminals
    for fields in lines:
        if fields[0][0] in "Cc":
            for top in {root(fields[1]), root(fields[2])}:
                found[names[top]]["farads"] += farads(fields[3])
        elif fields[0][0] in "Xx":
            for index, node in enumerate(pins(fields)):
                found[names[root(node)]]["terminals"].add((fields[0], index))
    return found


def worst_difference(found, reference):
    """The nets' relative capacitance differences from the reference, largest first."""
    assert sorted(found) == sorted(reference)
    differences = {name: abs(found[name]["farads"] - reference[name]["farads"]) / reference[name]["farads"]
                   for name in reference}
    return sorted(differences.items(), key=lambda item: -item[1])


def c_only(build, cell):
    """Run the cell's own extraction script without extresist and return Magic's netlist."""
    script = (Path(build) / "rc" / cell / "extract.tcl").read_text()
    assert "\nextresist all\n" in script and f"\nmend_res_ext {cell}_flat\n" in script
    plain = "\n".join(line for line in script.splitlines()
                      if not line.startswith(("extresist", "mend_res_ext ", "ext2spice extresist")))
    folder = Path(build) / "plain" / cell
    folder.mkdir(parents=True)
    (folder / "plain.tcl").write_text(plain.replace(f"-o {cell}_flat.spice", "-o plain.spice"))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    print(f"C-only extraction of {cell}")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "plain.tcl"],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0 and DONE in run.stdout, run.stdout[-800:]
    assert f"{LABELS} " in run.stdout
    return (folder / "plain.spice").read_text()


def mend(folder, ext, res_ext):
    """Run mend_res_ext with tclsh on one hand-written pair of files."""
    (folder / "cell.ext").write_text(ext)
    (folder / "cell.res.ext").write_text(res_ext)
    (folder / "run.tcl").write_text(KEEP_PORTS + LIST_LABELS + MEND_RES_EXT + "mend_res_ext cell\n")
    run = subprocess.run(["tclsh", "run.tcl"], cwd=folder, capture_output=True, text=True, timeout=60)
    print(run.stderr or (folder / "cell.res.ext").read_text())
    return run


# netlist handling

def test_header_takes_the_schematic_order():
    """a.n1 and b.n1 carry resistors only and go; each side then holds 5.10624 + 185 and
    5.48667 + 185 ohms in one resistor."""
    text, resistors, inner = finish(RAW, CELL, PORTS, ("vss",))
    print(text)
    assert subckt_line(text) == f".subckt {CELL} vf a b vss"
    assert f".ends {CELL}" in text
    assert inner == [] and "no inner net named by a label" in text
    assert TITLE.search(text).groups() == ("10", "6", "8", "4")
    assert resistors == len(resistor_lines(text)) == 4
    assert "R3 a a.t0 190.10624" in text and "R2 b b.t0 190.48667" in text


def test_inner_label_is_kept_and_named():
    text, resistors, inner = finish(RAW, CELL, PORTS, ("vss",), labels=("vf", "b.n1", "a"))
    print(text)
    assert inner == ["b.n1"]
    assert "inner nets b.n1 named by a label" in text
    assert TITLE.search(text).groups() == ("10", "6", "9", "5")
    assert resistors == len(resistor_lines(text)) == 5
    assert "R2 b b.n1 5.48667" in text and "R3 b.n1 b.t0 185" in text


def test_label_that_names_no_net_fails():
    with pytest.raises(ExtractionError, match="label c.n1 names no net"):
        finish(RAW, CELL, PORTS, ("vss",), labels=("b.n1", "c.n1"))


def test_port_without_resistor_fails():
    cut = "\n".join(line for line in RAW.splitlines() if not line.startswith(("R2 ", "R3 ")))
    with pytest.raises(ExtractionError, match="no resistor on port b"):
        finish(cut, CELL, PORTS, ("vss",))

    # vss itself carries none, and is bare only because it is ignored
    with pytest.raises(ExtractionError, match="vss"):
        finish(RAW, CELL, PORTS, ())


def test_ports_that_differ_fail():
    with pytest.raises(ExtractionError, match="differ"):
        finish(RAW, CELL, ["vf", "a", "b", "vss", "vdd"], ("vss",))
    with pytest.raises(ExtractionError, match="differ"):
        finish(RAW.replace("+ vf", "+ vff"), CELL, PORTS, ("vss",))


@pytest.mark.parametrize("text", ["", "* no subcircuit\nR0 a b 1\n",
                                  RAW.replace("varactor_w2_l0p5_n1_d1_flat", "other_flat")])
def test_garbled_netlist_fails(text):
    with pytest.raises(ExtractionError, match="no subcircuit"):
        finish(text, CELL, PORTS, ("vss",))


# rnode mending in Tcl

EXT = """scale 1000 1 500000
node "a" 40 1.5 -500 -500 m1 0 0
node "w#" 12 2.5 100 200 ndif 0 0
"""

LABELLED = """scale 1000 1 500000
rnode "a.n1" 0 19.8261 -428 -87 0
rnode "a" 0 4.62874 -336 -417 0
resist "a.n1" "a" 1.50588
"""


def test_node_caps_go_to_zero_and_other_lines_stay(tmp_path):
    assert mend(tmp_path, EXT, LABELLED).returncode == 0
    assert (tmp_path / "cell.res.ext").read_text() == LABELLED.replace("19.8261", "0").replace("4.62874", "0")


@pytest.mark.parametrize("near, far", [(("w.n0", 130, 200), ("w.t0", 100, 260)),
                                       (("w.t0", 100, 170), ("w.n0", 40, 200))])
def test_killed_net_names_its_nearest_node(tmp_path, near, far):
    """The net's first tile is at 100 200; the nearer node is 30 away and the other 60,
    listed first in one case and second in the other."""
    first, second = sorted((near, far))
    killed = (f'killnode "w#"\n'
              f'rnode "{first[0]}" 0 3.5 {first[1]} {first[2]} 0\n'
              f'rnode "{second[0]}" 0 1.25 {second[1]} {second[2]} 0\n'
              f'resist "w.n0" "w.t0" 12.5\n')
    assert mend(tmp_path, EXT, LABELLED + killed).returncode == 0
    expected = (f'rnode "{first[0]}" 0 0 {first[1]} {first[2]} 0\n'
                f'rnode "{second[0]}" 0 0 {second[1]} {second[2]} 0\n'
                f'resist "w.n0" "w.t0" 12.5\n').replace(f'"{near[0]}"', '"w#"')
    assert (tmp_path / "cell.res.ext").read_text() == (
        LABELLED.replace("19.8261", "0").replace("4.62874", "0") + expected)


def test_killed_net_missing_from_the_ext_fails(tmp_path):
    run = mend(tmp_path, EXT, 'killnode "z#"\nrnode "z.n0" 0 1 0 0 0\n')
    assert run.returncode != 0 and "replaced net z#, which cell.ext does not hold" in run.stderr


def test_killed_net_without_network_fails(tmp_path):
    run = mend(tmp_path, EXT, 'killnode "w#"\n' + LABELLED)
    assert run.returncode != 0 and "replaced net w# by no network" in run.stderr


def test_net_capacitance_counts_coupling_on_both_sides():
    netlist = ("X0 p.t0 q a.t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
               "R0 a a.t0 10\nR1 a.t0 a.t1 5\nR2 p p.t0 7\n"
               "C0 a q 1f\nC1 a.t0 vss 2.5f\nC2 p vss 0.25f\nC3 q vss 0\n")
    found = nets(netlist)
    print(found)
    assert {name: net["farads"] for name, net in found.items()} == pytest.approx(
        {"a": 3.5e-15, "q": 1e-15, "p": 0.25e-15, "vss": 2.75e-15}, rel=1e-12)
    assert found["a"]["terminals"] == {("X0", 2)} and found["vss"]["terminals"] == {("X0", 3)}

    # a resistor that joins two named nodes
    with pytest.raises(AssertionError, match="one net holds"):
        nets(netlist + "R3 a p 1\n")


# Magic runs

def test_missing_layout_fails_and_drops_the_old_netlist(tmp_path):
    old = tmp_path / "rc" / f"{CELL}.spice"
    old.parent.mkdir()
    old.write_text("* from an earlier layout\n")
    with pytest.raises(ExtractionError, match="no layout"):
        extract(VARACTOR, ("vss",), tmp_path)
    assert not old.exists()


def test_ignored_net_must_be_a_port(tmp_path):
    with pytest.raises(ExtractionError, match="vsss"):
        extract(VARACTOR, ("vsss",), tmp_path)


@pytest.mark.parametrize("value", ['"vss"', '[1]'])
def test_garbled_request_fails(tmp_path, value):
    (tmp_path / "cells.toml").write_text(f'[[varactor]]\nw = 2.0\nl = 0.5\nrc_ignore = {value}\n')
    with pytest.raises(ValueError, match="rc_ignore"):
        records(tmp_path)


def test_done_without_netlist_fails_and_the_next_cell_runs(tmp_path, monkeypatch, capsys):
    second = Varactor(2.0, 0.5, 2, 1)
    for cell in (VARACTOR, second):
        layout = tmp_path / "gds" / f"{cell.name}.gds"
        layout.parent.mkdir(exist_ok=True)
        layout.write_text("stand-in layout, never read\n")
    old = tmp_path / "rc" / f"{CELL}.spice"
    old.parent.mkdir()
    old.write_text("* from an earlier layout\n")

    # put the silent Magic first on PATH
    runs = tmp_path / "runs.txt"
    monkeypatch.setenv("PATH", stand_in(tmp_path, "magic", SILENT_MAGIC.format(runs=runs)))

    with pytest.raises(ExtractionError, match="wrote no netlist"):
        extract(VARACTOR, ("vss",), tmp_path)
    assert not old.exists()

    # try both cells and name each failure
    capsys.readouterr()
    extract_all([(VARACTOR, ("vss",)), (second, ("vss",))], tmp_path)
    error = capsys.readouterr().err
    print(error)
    for cell in (VARACTOR, second):
        assert f"R+C extraction failed on {cell.name}" in error
    assert [Path(line).name for line in runs.read_text().splitlines()] == [CELL, CELL, second.name]


def test_good_run(tmp_path, capsys):
    """Resistors on vf, a and b and none on vss, capacitors as a C-only run gives them,
    and a second run on the same layout does nothing."""
    build_all([VARACTOR], tmp_path, jobs=1)
    resistors = extract(VARACTOR, ("vss",), tmp_path)
    text = (tmp_path / "rc" / f"{CELL}.spice").read_text()
    print(f"{resistors} resistors")
    assert subckt_line(text) == f".subckt {CELL} vf a b vss"
    terminals = set()
    for line in text.splitlines():
        if line.startswith("R"):
            terminals.update(line.split()[1:3])
    assert {"vf", "a", "b"} <= terminals and "vss" not in terminals
    assert not any(name.startswith("vss.") for name in terminals)

    # the same script without extresist, for the capacitors alone
    plain = c_only(tmp_path, CELL)

    def capacitors(netlist):
        found = []
        for line in netlist.splitlines():
            if line.startswith("C"):
                first, second, value = line.split()[1:4]
                found.append((*sorted((first, second)), value))
        return sorted(found)

    print(capacitors(text))
    assert capacitors(text) and capacitors(text) == capacitors(plain)

    capsys.readouterr()
    assert extract(VARACTOR, ("vss",), tmp_path) is None


def test_crashing_magic_leaves_the_layout_build_whole(tmp_path):
    """python -m angler build draws and writes every cell, names the failed extraction
    with its reason, removes the older netlist and exits 0, so that lvs still runs."""
    project = tmp_path / "project"
    (project / "designs").mkdir(parents=True)
    (project / "designs" / "cells.toml").write_text(
        '[[varactor]]\nw = 2.0\nl = 0.5\nring = "ptap"\nrc_ignore = ["vss"]\n\n'
        '[[mirror]]\ndevice = "nfet_01v8"\nw = 2.0\nl = 0.5\nfingers = 2\nratio = 1\n')
    old = project / "build" / "rc" / f"{CELL}.spice"
    old.parent.mkdir(parents=True)
    old.write_text("* from an earlier layout\n")

    path = stand_in(tmp_path, "magic", CRASHING_MAGIC.format(magic=shutil.which("magic")))
    environment = dict(os.environ, PATH=path, PYTHONPATH=str(ROOT))
    print("building two cells with a Magic that crashes in extraction")
    run = subprocess.run([sys.executable, "-m", "angler", "build", "--jobs", "1"], cwd=project,
                         env=environment, capture_output=True, text=True, timeout=600)
    print(run.stdout[-800:], run.stderr[-800:])
    assert run.returncode == 0
    assert f"R+C extraction failed on {CELL}" in run.stderr and "SIGSEGV" in run.stderr
    assert not old.exists()
    for name in (CELL, "mirror_n_w2_l0p5_f2_r1_d1"):
        assert (project / "build" / "gds" / f"{name}.gds").is_file()
        assert (project / "build" / "spice" / f"{name}.spice").is_file()


# a cell of two placed pair cells

@pytest.fixture(scope="module")
def composite(tmp_path_factory):
    build = tmp_path_factory.mktemp("composite")
    print(f"building {COMPOSITE.name} and its pair cells")
    build_all([COMPOSITE], build, jobs=2)
    print(f"R+C extraction of {COMPOSITE.name}")
    resistors = extract(COMPOSITE, ("vss",), build)
    folder = build / "rc" / COMPOSITE.name
    return {"build": build, "resistors": resistors,
            "text": (build / "rc" / f"{COMPOSITE.name}.spice").read_text(),
            "log": (folder / "magic.txt").read_text(),
            "ext": (folder / f"{COMPOSITE.name}_flat.ext").read_text(),
            "res_ext": (folder / f"{COMPOSITE.name}_flat.res.ext").read_text(),
            "plain": c_only(build, COMPOSITE.name)}


def test_composite_keeps_ports_and_labels(composite):
    text = composite["text"]
    print(text.split(".subckt")[0])
    assert subckt_line(text) == f".subckt {COMPOSITE.name} {' '.join(COMPOSITE.ports)}"
    listed = re.search(rf"^{LABELS}(.*)$", composite["log"], re.M).group(1).split()
    assert sorted(listed) == sorted(COMPOSITE.ports + COMPOSITE.labelled)
    assert "inner nets oa named by a label" in text

    # oa keeps its name and its network
    terminals = {node for line in resistor_lines(text) for node in line.split()[1:3]}
    assert "oa" in terminals
    assert nets(text)["oa"]["terminals"] == {("X2", 0), ("X5", 0)}

    # the reduced network is the one counted
    before_nodes, before, after_nodes, after = map(int, TITLE.search(text).groups())
    print(f"{before_nodes} nodes and {before} resistors reduced to {after_nodes} and {after}")
    assert composite["resistors"] == len(resistor_lines(text)) == after < before
    assert after_nodes < before_nodes


def test_composite_unlabelled_net_gets_a_name_and_network(composite):
    """The drains of side b join with no label, so Magic names the net itself and
    extresist replaces it whole; the mended network must hang on that name."""
    plain = nets(composite["plain"])
    unlabelled = sorted(set(plain) - set(COMPOSITE.ports) - set(COMPOSITE.labelled))
    print(f"unlabelled nets {unlabelled}")
    assert len(unlabelled) == 1
    name = unlabelled[0]
    assert f'node "{name}" ' in composite["ext"]

    # one nfet drain and one pfet source, as for oa
    assert plain[name]["terminals"] == {("X0", 2), ("X6", 2)}
    assert plain["oa"]["terminals"] == {("X2", 0), ("X5", 0)}

    # the nearest rnode carries the name, and no killnode is left
    assert f'rnode "{name}" ' in composite["res_ext"]
    assert "killnode" not in composite["res_ext"]
    terminals = [node for line in resistor_lines(composite["text"]) for node in line.split()[1:3]]
    print(f"{terminals.count(name)} resistors on {name}")
    assert name in terminals


def test_composite_capacitance_matches_c_only(composite):
    """Nets match by name, since the mended node carries the name that the C-only
    run gives the unlabelled net, and their device terminals must match too."""
    found = nets(composite["text"])
    reference = nets(composite["plain"])
    differences = worst_difference(found, reference)
    for name, difference in sorted(differences):
        print(f"{name:12} R+C {found[name]['farads'] * 1e15:9.5f} fF  "
              f"C-only {reference[name]['farads'] * 1e15:9.5f} fF  {difference:.2e}")
        assert found[name]["terminals"] == reference[name]["terminals"]
    print(f"largest relative difference {differences[0][1]:.2e} on {differences[0][0]}")
    assert differences[0][1] < 0.01

    # a capacitor of 0.9 % of oa passes and one of 1.1 % fails
    oa = found["oa"]["farads"] * 1e15
    for share, passes in ((0.009, True), (0.011, False)):
        extra = nets(composite["text"] + f"Cextra oa probe {oa * share:.6f}f\n")
        del extra["probe"]
        worst, difference = worst_difference(extra, reference)[0]
        print(f"oa plus {share:.1%}: {difference:.4f} on {worst}")
        assert worst == "oa" and (difference < 0.01) == passes


def test_composite_without_layout_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no layout"):
        extract(COMPOSITE, ("vss",), tmp_path)
