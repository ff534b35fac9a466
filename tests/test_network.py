# Resistance network reduction

from pathlib import Path

import numpy as np
import pytest

from angler.network import census, ohms, reduce, statements, terminals
from kit import ngspice

ROOT = Path(__file__).resolve().parents[1]
RAW = (ROOT / "tests/cases/rc_diffpair_p_raw.spice").read_text()
CELL = "diffpair_p_w2_l0p15_f1_ab_d1"

# sign-off's own R+C extraction of the same cell (signoff extract), counted by census
SIGNOFF_NODES = 50
SIGNOFF_RESISTORS = 183

PERIOD_NS = 1e3 / 140.0
EDGE_PS = 1.0

# Give every node 1 TOhm to ground: VSUBS carries only capacitors inside the cell, and
# without a path to ground the operating point is singular and ngspice falls back on gmin stepping.
DECK = """* {cell} pair edges, {label} network
.include {netlist}
.options num_threads=1 rshunt=1e12
vsupply vdd 0 1.8
vga ga 0 pulse(0 1.8 0.5n 0.1n 0.1n {width:.4f}n {period:.4f}n)
vgb gb 0 pulse(1.8 0 0.5n 0.1n 0.1n {width:.4f}n {period:.4f}n)
xpair ga gb da db vdd vdd vdd {cell}
rloada da 0 10k
rloadb db 0 10k
cloada da 0 20f
cloadb db 0 20f
.control
tran 1p 8n 0 1p
wrdata out.txt v(da) v(db)
.endc
.end
"""

PROTECTED = """* every protected kind of node in one ring of resistors
.global vglob
.subckt cell a b
X0 d1 g1 s1 b sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
X1 d2 g2 s2
+ w2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 c1 b 1f
R0 a i1 10
R1 i1 d1 10
R2 d1 i2 10
R3 i2 w2 10
R4 w2 i3 10
R5 i3 c1 10
R6 c1 i4 10
R7 i4 lab 10
R8 lab i5 10
R9 i5 0 10
R10 0 i6 10
R11 i6 vglob 10
R12 vglob i7 10
R13 i7 b 10
R14 b i8 10
R15 i8 a 10
.ends
"""

STAR = """* star of four
.subckt star a b c d
R0 a k 100
R1 b k 200
R2 c k 300
R3 d k 400
.ends
"""


def network(text):
    """Conductance of each resistor of the subcircuit, keyed by its two nodes."""
    edges = {}
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = True
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0][0] in "Rr" and fields[1] != fields[2]:
            key = tuple(sorted(fields[1:3]))
            edges[key] = edges.get(key, 0.0) + 1.0 / float(fields[3])
    return edges


def resistance(edges, one, two):
    """Resistance between two nodes from a Laplacian solve, two grounded."""
    # gather the nodes connected to one
    neighbours = {}
    for (first, second), conductance in edges.items():
        neighbours.setdefault(first, []).append((second, conductance))
        neighbours.setdefault(second, []).append((first, conductance))
    reached, frontier = {one}, [one]
    while frontier:
        node = frontier.pop()
        for other, _ in neighbours.get(node, []):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    assert two in reached, f"{one} and {two} are not connected through the network"

    # solve for the voltage at one with 1 A in and two grounded
    index = {node: position for position, node in enumerate(sorted(reached - {two}))}
    laplacian = np.zeros((len(index), len(index)))
    for (first, second), conductance in edges.items():
        if first not in reached:
            continue
        for node, other in ((first, second), (second, first)):
            if node in index:
                laplacian[index[node], index[node]] += conductance
                if other in index:
                    laplacian[index[node], index[other]] -= conductance
    current = np.zeros(len(index))
    current[index[one]] = 1.0
    return float(np.linalg.solve(laplacian, current)[index[one]])


def device_terminals(text):
    """Nodes on the device lines of a netlist."""
    nodes = set()
    for line in text.splitlines():
        if line.startswith("X"):
            nodes.update(line.split()[1:5])
    return nodes


def resistor_lines(text):
    return [line for line in text.splitlines() if line.startswith(("R", "r"))]


def other_lines(text):
    return [line for line in text.splitlines() if not line.startswith(("R", "r"))]


def edges_ps(path):
    """Crossings of da and db through vdd/2 in a wrdata file, as (drain, direction, ps)."""
    data = np.loadtxt(path)
    time = data[:, 0]
    found = []
    for drain, column in (("da", 1), ("db", 3)):
        level = data[:, column] - 0.9
        for step in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
            crossing = time[step] - level[step] * (time[step + 1] - time[step]) / (level[step + 1] - level[step])
            found.append((drain, "rise" if level[step + 1] > level[step] else "fall", crossing * 1e12))
    return found


def transient(text, label, folder):
    folder = Path(folder) / label
    folder.mkdir()
    (folder / "cell.spice").write_text(text)
    width = PERIOD_NS / 2 - 0.1
    ngspice(DECK.format(cell=CELL, label=label, netlist="cell.spice", width=width, period=PERIOD_NS), folder)
    return edges_ps(folder / "out.txt")


# solver against hand figures

def test_solver_on_hand_networks():
    series = {("a", "m"): 1 / 100, ("b", "m"): 1 / 200}
    star = {("a", "k"): 1 / 100, ("b", "k"): 1 / 200, ("d", "k"): 1 / 300}
    figures = [(series, "a", "b", 300.0), (star, "a", "b", 300.0), (star, "a", "d", 400.0),
               (star, "b", "d", 500.0)]
    for edges, one, two, expected in figures:
        found = resistance(edges, one, two)
        print(f"{one}-{two}: {found:.6f} ohm, by hand {expected} ohm")
        assert found == pytest.approx(expected, rel=1e-12)


def test_star_becomes_delta():
    """Arms of 100, 200 and 300 ohm give Ra + Rb + Ra Rb / Rc across each pair."""
    text = ".subckt star a b d\nR0 a k 100\nR1 b k 200\nR2 d k 300\n.ends\n"
    reduced = reduce(text)
    print(reduced.text)
    found = {tuple(sorted(pair)): 1 / conductance for pair, conductance in network(reduced.text).items()}
    expected = {("a", "b"): 100 + 200 + 100 * 200 / 300, ("a", "d"): 100 + 300 + 100 * 300 / 200,
                ("b", "d"): 200 + 300 + 200 * 300 / 100}
    assert found.keys() == expected.keys()
    for pair, value in expected.items():
        assert found[pair] == pytest.approx(value, rel=1e-8)
    assert reduced[1:] == (4, 3, 3, 3)


# the pair cell

def test_pair_reduces_below_signoff():
    reduced = reduce(RAW)
    print(f"raw {reduced.nodes_before} nodes, {reduced.resistors_before} resistors; "
          f"reduced {reduced.nodes_after} nodes, {reduced.resistors_after} resistors; "
          f"sign-off {SIGNOFF_NODES} nodes, {SIGNOFF_RESISTORS} resistors")
    assert census(RAW) == (reduced.nodes_before, reduced.resistors_before) == (477, 736)
    assert census(reduced.text) == (reduced.nodes_after, reduced.resistors_after)
    assert reduced.nodes_after <= SIGNOFF_NODES
    assert reduced.resistors_after <= SIGNOFF_RESISTORS


def test_pair_keeps_every_other_line():
    reduced = reduce(RAW).text
    assert other_lines(reduced) == other_lines(RAW)
    assert len(resistor_lines(reduced)) == reduce(RAW).resistors_after


def test_pair_resistance_between_terminals():
    """Each port to every device terminal on its net, and the two active bulks, within 0.1 %."""
    raw, reduced = network(RAW), network(reduce(RAW).text)
    terminals = sorted(device_terminals(RAW))
    pairs = [(port, node) for port in ("ga", "gb", "da", "db", "sa", "sb", "vdd")
             for node in terminals if node.split(".")[0] == port]
    pairs.append(("vdd.t0", "vdd.t9"))
    assert len(pairs) == 17
    for one, two in pairs:
        before, after = resistance(raw, one, two), resistance(reduced, one, two)
        print(f"{one} to {two}: raw {before:.4f} ohm, reduced {after:.4f} ohm, "
              f"{100 * (after / before - 1):+.2e} %")
        assert after == pytest.approx(before, rel=1e-3)


@pytest.fixture(scope="module")
def raw_edges(tmp_path_factory):
    return transient(RAW, "raw", tmp_path_factory.mktemp("edges"))


def test_pair_edges_match_raw(raw_edges, tmp_path):
    raw = raw_edges
    reduced = transient(reduce(RAW).text, "reduced", tmp_path)
    assert len(raw) >= 4 and {(drain, way) for drain, way, _ in raw} == {
        ("da", "rise"), ("da", "fall"), ("db", "rise"), ("db", "fall")}
    assert [edge[:2] for edge in reduced] == [edge[:2] for edge in raw]
    for (drain, way, before), (_, _, after) in zip(raw, reduced):
        print(f"{drain} {way}: raw {before:.3f} ps, reduced {after:.3f} ps, {after - before:+.4f} ps")
        assert abs(after - before) < EDGE_PS


def test_doubled_network_moves_the_edges(raw_edges, tmp_path):
    """Twice the reduced resistances must show in the edges, or the edge check sees nothing."""
    reduced = reduce(RAW).text
    lines = []
    for line in reduced.splitlines():
        fields = line.split()
        if line.startswith("R"):
            line = " ".join(fields[:3] + [f"{2 * float(fields[3]):.9g}"])
        lines.append(line)
    doubled = transient("\n".join(lines) + "\n", "doubled", tmp_path)
    assert [edge[:2] for edge in doubled] == [edge[:2] for edge in raw_edges]
    shifts = [after - before for (_, _, before), (_, _, after) in zip(raw_edges, doubled)]
    print("doubled network shifts (ps):", " ".join(f"{shift:+.3f}" for shift in shifts))
    assert max(abs(shift) for shift in shifts) > EDGE_PS


# elimination rules

@pytest.mark.parametrize("ratio, removed", [(1, False), (1.49, False), (1.5, True), (2, True)])
def test_ratio_limit(ratio, removed):
    """Removing k takes 4 resistors out and puts 6 in."""
    reduced = reduce(STAR, ratio=ratio)
    print(f"ratio {ratio}: {reduced.resistors_after} resistors, {reduced.nodes_after} nodes")
    assert (" k " not in reduced.text) == removed
    assert reduced.resistors_after == (6 if removed else 4)


def test_protected_nodes_stay():
    reduced = reduce(PROTECTED, keep=("lab",))
    print(reduced.text)
    nodes = {node for pair in network(reduced.text) for node in pair}
    assert nodes == {"a", "b", "d1", "w2", "c1", "lab", "0", "vglob"}
    assert all(value == pytest.approx(1 / 20) for value in network(reduced.text).values())
    assert reduced.resistors_after == 8

    # without keep the label's node goes
    nodes = {node for pair in network(reduce(PROTECTED).text) for node in pair}
    assert "lab" not in nodes and "c1" in nodes


def test_parallel_and_self_resistors():
    text = ".subckt cell a b\nR0 a b 100\nR1 b a 100\nR2 a a 5\nR3 b m 1k\n.ends\n"
    reduced = reduce(text)
    print(reduced.text)
    assert resistor_lines(reduced.text) == ["R0 a b 50"]


# reading the netlist

# ports spare (on no other line), a and b, and one device whose nodes go on past its first line
CENSUS = """* census case
.subckt cell spare a b
R0 a m 10
R1 m b 20
C0 b 0 1f
X0 d g
+ s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R2 g d 5
.ends
"""


def test_continuation_joins_the_statement_above():
    found = [fields for _, fields in statements(CENSUS)]
    print(found)
    assert len(found) == 8
    assert found[5] == ["X0", "d", "g", "s", "vss", "sky130_fd_pr__nfet_01v8", "w=1", "l=0.15"]
    assert found[1] == [".subckt", "cell", "spare", "a", "b"]
    assert len(statements(CENSUS)[5][0]) == 2


def test_census_counted_by_hand():
    # spare a b m 0 d g s vss; R0, R1 and R2
    print(census(CENSUS))
    assert census(CENSUS) == (9, 3)


@pytest.mark.parametrize("line, nodes", [
    ("X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15", ["d", "g", "s", "b"]),
    ("X2 n1 n2 inverter", ["n1", "n2"]),
    ("X3 p q r stage params: w=2", ["p", "q", "r"]),
    ("X4 p q r stage PARAMS: w=2", ["p", "q", "r"]),
    ("C7 top bottom 2f", ["top", "bottom"]),
    ("M1 d g s b nfet w=1", ["d", "g", "s", "b"]),
])
def test_terminals_counted_by_hand(line, nodes):
    assert terminals(line.split()) == nodes


@pytest.mark.parametrize("field, value", [
    ("2t", 2e12), ("2g", 2e9), ("2meg", 2e6), ("2k", 2e3), ("2", 2.0), ("2m", 2e-3),
    ("2u", 2e-6), ("2n", 2e-9), ("2p", 2e-12), ("2f", 2e-15), ("2mil", 50.8e-6),
    ("2.5T", 2.5e12), ("3Gohm", 3e9), ("1e3n", 1e-6), ("4fohm", 4e-15),
])
def test_suffixes_read_to_their_value(field, value):
    assert ohms("R0", field) == pytest.approx(value, rel=1e-12, abs=0)


def test_suffixed_series_reduces_to_its_sum():
    text = ".subckt cell a b\nR0 a m 1g\nR1 m n 1t\nR2 n b 500n\n.ends\n"
    (line,) = resistor_lines(reduce(text).text)
    print(line)
    assert float(line.split()[3]) == pytest.approx(1.001e12, rel=1e-9)


# garbled input

@pytest.mark.parametrize("text, reason", [
    ("", "no .subckt"),
    ("R0 a b 10\n", "no .subckt"),
    (".subckt cell a b\nR0 a b 10\n", "no .ends"),
    (".subckt cell a b\nR0 a b\n.ends\n", "no value"),
    (".subckt cell a b\nR0 a b ten\n.ends\n", "not a number"),
    (".subckt cell a b\nR0 a b -10\n.ends\n", "negative"),
    (".subckt cell a b\nR0 a b 0\n.ends\n", "short circuit"),
    (".subckt cell a b\nR0 a b 10 tc1=0.01\n.ends\n", "after its value"),
    ("R9 a b 10\n.subckt cell a b\nR0 a b 10\n.ends\n", "outside the subcircuit"),
    (".subckt one a\n.ends\n.subckt two a\n.ends\n", "one subcircuit at a time"),
])
def test_garbled_netlist_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        reduce(text)


@pytest.mark.parametrize("ratio", [-1, "two", float("nan")])
def test_garbled_ratio_fails(ratio):
    with pytest.raises(ValueError, match="ratio"):
        reduce(STAR, ratio=ratio)


@pytest.mark.parametrize("second", ["* a comment", "", "   "], ids=["comment", "blank", "spaces"])
def test_continuation_after_a_comment_or_blank_second_line(second):
    """The + line joins the device line above it, not the comment or blank line before that."""
    text = f"* title\n{second}\nR1 a b\n+ 10k\nC1 b 0 1f\n"
    found = statements(text)
    print([fields for _, fields in found])
    assert [fields for _, fields in found] == [[], [], ["R1", "a", "b", "10k"], ["C1", "b", "0", "1f"]]
    assert len(found[2][0]) == 2
