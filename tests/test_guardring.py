# Guard ring stand-in for LVS

import re
from pathlib import Path

import pytest

from angler import designs
from angler.primitives import GuardRing

NETLISTS = Path("build/signoff/primitives/netlists")
RINGS = [cell for cell in designs.cells() if isinstance(cell, GuardRing)]


def devices_and_ports(text, name):
    """Ports of the cell's subcircuit and its device lines."""
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    body = [line for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    return match.group(1).split(), [line for line in body if line[0].upper() in "XMDQ"]


@pytest.mark.parametrize("ring", RINGS, ids=[ring.name for ring in RINGS])
def test_extracted_ring_is_one_port_and_no_device(ring):
    path = NETLISTS / f"{ring.name}.spice"
    assert path.is_file(), "run signoff on the primitives first (make check does)"
    ports, devices = devices_and_ports(path.read_text(), ring.name)
    print(ring.name, ports, len(devices))
    assert ports == [ring.net]
    assert devices == []


def test_stand_in_fails_on_a_device_and_a_missing_cell():
    text = ".subckt ring vss\nX1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    assert devices_and_ports(text, "ring")[1]
    with pytest.raises(ValueError):
        devices_and_ports(text, "other")
