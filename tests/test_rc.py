# Project R+C extraction

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from angler.build import build_all
from angler.designs import records
from angler.primitives import Varactor
from angler.rc import ZERO_NODE_CAPS, ExtractionError, extract, extract_all, finish
from kit import stand_in

ROOT = Path(__file__).resolve().parents[1]
RAW = (ROOT / "tests/cases/rc_varactor.spice").read_text()
CELL = "varactor_w2_l0p5_n1_d1"
PORTS = ["vf", "a", "b", "vss"]
VARACTOR = Varactor(2.0, 0.5, 1, 1)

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


# netlist handling

def test_header_takes_the_schematic_order():
    text, resistors = finish(RAW, CELL, PORTS, ("vss",))
    print(text)
    assert subckt_line(text) == f".subckt {CELL} vf a b vss"
    assert f".ends {CELL}" in text
    assert resistors == 6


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


def test_node_caps_are_zeroed_in_tcl(tmp_path):
    """The moved coupling copies go to 0 and every other line stays as it was."""
    extfile = tmp_path / "cell.res.ext"
    extfile.write_text('scale 1000 1 500000\nrnode "a.n1" 0 19.8261 -428 -87 0\n'
                       'rnode "a" 0 4.62874 -336 -417 0\nresist "a.n1" "a" 1.50588\n')
    (tmp_path / "run.tcl").write_text(ZERO_NODE_CAPS + f"zero_node_caps {extfile}\n")
    run = subprocess.run(["tclsh", "run.tcl"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    print(extfile.read_text())
    assert extfile.read_text() == ('scale 1000 1 500000\nrnode "a.n1" 0 0 -428 -87 0\n'
                                   'rnode "a" 0 0 -336 -417 0\nresist "a.n1" "a" 1.50588\n')

    # a net replaced whole stops it
    extfile.write_text('killnode "a"\nrnode "a.n1" 0 19.8261 -428 -87 0\n')
    run = subprocess.run(["tclsh", "run.tcl"], cwd=tmp_path, capture_output=True, text=True)
    print(run.stderr)
    assert run.returncode != 0 and "replaced net" in run.stderr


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
    script = (tmp_path / "rc" / CELL / "extract.tcl").read_text()
    plain = "\n".join(line for line in script.splitlines()
                      if not line.startswith(("extresist", "zero_node_caps ", "ext2spice extresist")))
    (tmp_path / "plain.tcl").write_text(plain.replace(f"-o {CELL}_flat.spice", "-o plain.spice"))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "plain.tcl"],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, timeout=300)

    def capacitors(netlist):
        found = []
        for line in netlist.splitlines():
            if line.startswith("C"):
                first, second, value = line.split()[1:4]
                found.append((*sorted((first, second)), value))
        return sorted(found)

    print(capacitors(text))
    assert capacitors(text) and capacitors(text) == capacitors((tmp_path / "plain.spice").read_text())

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
