# Varactor R+C extraction stand-in

import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from angler import designs
from angler.benches import cv_deck
from angler.build import magicrc
from angler.measure import cv
from angler.primitives import Varactor
from kit import library as kit_library

ROOT = Path(__file__).resolve().parents[1]
SIGNED_LOG = ROOT / "build/signoff/primitives/spec/cv/tt/run.log"
VARACTORS = [cell for cell in designs.cells() if isinstance(cell, Varactor)]
IDS = [cell.name for cell in VARACTORS]

# Magic R+C extraction of the flattened cell, with the substrate net left out of the
# resistance network, because extresist crashes on it.
SCRIPT = """drc off
gds read {gds}
load {cell}
select top cell
port makeall
extract all
extresist ignore vss
extresist tolerance 0.01
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {cell}.spice
puts EXTRACTED
quit -noprompt
"""

def flat_gds(cell, folder):
    built = ROOT / "build/gds" / f"{cell.name}.gds"
    assert built.is_file(), "run make first (make check does)"
    layout = kdb.Layout()
    layout.read(str(built))
    layout.cell(cell.name).flatten(True)
    path = folder / "flat.gds"
    layout.write(str(path))
    return path


def extract(cell, folder):
    """Run the R+C extraction and return Magic's exit code and log."""
    gds = flat_gds(cell, folder)
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=gds, cell=cell.name))
    print(f"extracting {cell.name} with Magic, vss left out of the resistance network")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         timeout=300)
    return run.returncode, run.stdout + run.stderr


def in_port_order(text, name):
    """The netlist with its subcircuit ports in the schematic's order vf a b vss."""
    header = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert header, f"no subcircuit {name} in the extracted netlist"
    assert sorted(header.group(1).split()) == ["a", "b", "vf", "vss"]
    return text.replace(header.group(0), f".subckt {name} vf a b vss")


@pytest.mark.parametrize("cell", VARACTORS, ids=IDS)
def test_match_on_rc_netlist_without_vss_network(cell, tmp_path):
    """R+C on vf, a and b, with vss left as one node, keeps both halves within 1 %
    and each half within 1 % of the C-only figure that sign-off measured at tt."""
    code, log = extract(cell, tmp_path)
    assert code == 0 and "EXTRACTED" in log, log[-600:]
    netlist = in_port_order((tmp_path / f"{cell.name}.spice").read_text(), cell.name)
    resistors = [line for line in netlist.splitlines() if line[:1] in "Rr"]
    for net in ("vf", "a", "b"):
        assert any(f" {net}." in line or f" {net} " in line for line in resistors), net
    print(f"{len(resistors)} resistors")

    # run the cv deck on it at tt
    (tmp_path / "cell.spice").write_text(netlist)
    library = kit_library()
    deck = cv_deck([cell]).replace(".control", f".lib {library} tt\n.param vdd=1.8\n"
                                   ".include cell.spice\n.control", 1)
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout[-600:]
    rc_a, rc_b = cv.parse(run.stdout)[cell.name]
    print(f"R+C: a {rc_a * 1e15:.4f} fF, b {rc_b * 1e15:.4f} fF")
    assert abs(rc_a / rc_b - 1) < 0.01

    # compare with sign-off's C-only run
    assert SIGNED_LOG.is_file(), "run signoff on the primitives first (make check does)"
    c_a, c_b = cv.parse(SIGNED_LOG.read_text())[cell.name]
    print(f"C only: a {c_a * 1e15:.4f} fF, b {c_b * 1e15:.4f} fF")
    assert abs(rc_a / c_a - 1) < 0.01
    assert abs(rc_b / c_b - 1) < 0.01
