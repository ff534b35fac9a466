# Wiring of each ring net of the extracted VCO

from pathlib import Path

import pytest

from angler.blocks import ring
from angler.measure import route
from angler.measure.route import RouteError, capacitors, net_wiring, partners

NETS = [node.net for node in ring.nodes(4)]


def test_partners_follow_the_schematic():
    """a1 is stage 1's outa and stage 2's ina: it swings against b1 on both, b4 (stage 1's ina)
    and a2 (stage 2's outa). a4 is stage 1's inb through the cross-wiring."""
    found = partners()
    print(found)
    assert found["a1"] == {"b1", "b4", "a2"}
    assert found["a4"] == {"b4", "a3", "b1"}
    assert all(net not in others for net, others in found.items())
    assert sorted(found) == sorted(NETS)


def test_hand_sum():
    # 1 fF to vss, 0.5 fF to b1 (antiphase, twice), 0.25 fF to a3 (once), 2 aF to vdd
    text = "* test\nC0 a1 vss 1f\nC1 b1 a1 0.5f\nc2 a1 a3 0.25f\nC3 vdd a1 2a\nR0 a1 x 10\n"
    found = net_wiring(capacitors(text), ["a1", "b1", "a3"], partners())
    print(found)
    assert found["a1"] == pytest.approx(1 + 2 * 0.5 + 0.25 + 0.002)
    assert found["b1"] == pytest.approx(2 * 0.5)
    assert found["a3"] == pytest.approx(0.25)


@pytest.mark.parametrize("line", ["C0 a1 vss 1f", "C0 vss a1 1f"])
def test_either_order_of_nodes(line):
    assert net_wiring(capacitors(line + "\n"), ["a1"], {})["a1"] == pytest.approx(1.0)


def test_garbled_netlist_fails():
    """A capacitor line without a value, with an unknown unit or a word for its value, and a
    netlist without capacitors."""
    for line in ("C0 a1 vss", "C0 a1 vss 1x", "C0 a1 vss one"):
        with pytest.raises(RouteError, match="no capacitor that this reader knows"):
            capacitors(line + "\n")
    for text in ("* nothing\nR0 a b 1\n", ""):
        with pytest.raises(RouteError, match="holds no capacitor"):
            capacitors(text)


def test_a_net_without_capacitor_fails():
    with pytest.raises(RouteError, match="no capacitor on b1"):
        net_wiring(capacitors("C0 a1 vss 1f\n"), ["a1", "b1"], {})


def test_missing_netlist_fails(tmp_path, capsys):
    assert route.main([str(tmp_path / "none.spice")]) == 1
    print(capsys.readouterr().err)


def test_block_total_is_the_netlist_total():
    """On the built block, the ring nets' couplings counted once add up with every other
    capacitor to the netlist's total, a second sum over the same file."""
    path = Path("build/rc/vco.spice")
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    caps = capacitors(path.read_text())
    once = net_wiring(caps, NETS, {})
    ring_nets = set(NETS)
    inside = sum(value for first, second, value in caps if first in ring_nets and second in ring_nets) * 1e15
    touching = sum(value for first, second, value in caps if first in ring_nets or second in ring_nets) * 1e15
    print(f"ring nets: {sum(once.values()):.3f} fF counted per net, {touching:.3f} fF touching them, "
          f"{inside:.3f} fF between two of them")
    assert sum(once.values()) == pytest.approx(touching + inside, rel=1e-9)
    assert all(value > 0 for value in once.values())


def test_design_holds_the_block_s_route():
    """designs/vco.toml's [extracted] route is what the built block gives, to its two decimals."""
    from angler.blocks.vco import Design

    path = Path("build/rc/vco.spice")
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    design = Design.load()
    rows = route.table(design, path.read_text())
    print(route.design_line(rows))
    for row in rows:
        assert design["extracted"]["route"][row["net"]] == pytest.approx(row["route_block"], abs=0.006)


def test_design_line_reads_back():
    rows = [{"net": "a1", "route_block": 16.224}, {"net": "b1", "route_block": 17.2349}]
    assert route.design_line(rows) == "route = {a1 = 16.22, b1 = 17.23}"


@pytest.mark.parametrize("field, farads", [("2p", 2e-12), ("2n", 2e-9), ("2e-15", 2e-15), ("2f", 2e-15),
                                           ("2a", 2e-18)])
def test_each_unit_read_to_farads(field, farads):
    found = capacitors(f"C0 a1 vss {field}\n")
    print(f"{field}: {found[0][2]:g} F")
    assert found[0][2] == pytest.approx(farads, rel=1e-12, abs=0)


def test_table_row_by_hand(monkeypatch):
    """A 13 fF output, a 3 fF input and a 4 fF route estimate make a 20 fF estimate; a net of
    30 fF in the block then holds 14 fF of route."""
    ports = {"ina": 3.0, "inb": 3.0, "outa": 13.0, "outb": 13.0}
    design = {"wiring": {"vco_stage": ports, "vco_stage_startup": ports}}
    monkeypatch.setattr(route.ring, "route", lambda *args: {net: 4.0 for net in NETS})
    text = "".join(f"C{index} {net} vss 30f\n" for index, net in enumerate(NETS))
    rows = route.table(design, text)
    print(rows[0])
    assert [row["net"] for row in rows] == NETS
    for row in rows:
        assert row["estimate"] == pytest.approx(20.0)
        assert row["block"] == pytest.approx(30.0)
        assert row["route_block"] == pytest.approx(14.0)


def test_report_departure_by_hand():
    """39.6 fF in the block against a 27.44 fF estimate is 44.3 % above it."""
    row = {"net": "a1", "output": 13.0, "input": 3.0, "route_estimate": 11.44, "route_block": 23.6,
           "estimate": 27.44, "block": 39.6}
    line = route.report([row])[-1]
    print(line)
    assert line.endswith("| 27.44 | 39.60 | +44.3 % |")
