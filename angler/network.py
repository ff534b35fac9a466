# Resistance network reduction

import heapq
import math
import re
from typing import NamedTuple

GROUND = ("0", "gnd")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
WORD = re.compile(r"[^\s()=,'\"{}]+")

# node fields of the elements with a fixed count; any other element takes every bare
# field before its model name
FIXED_TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}


class Reduction(NamedTuple):
    text: str
    nodes_before: int
    nodes_after: int
    resistors_before: int
    resistors_after: int


def statements(text):
    """Each statement of a netlist as (its physical lines, its fields), continuation lines joined."""
    found = []
    for line in text.splitlines(keepends=True):
        if line.startswith("+") and found and found[-1][1]:
            found[-1][0].append(line)
            found[-1][1].extend(line[1:].split())
        else:
            stripped = line.strip()
            fields = [] if not stripped or stripped.startswith("*") else stripped.split()
            found.append(([line], fields))
    return found


def terminals(fields):
    """The node fields of one device, capacitor or resistor statement."""
    letter = fields[0][0].lower()
    if letter in FIXED_TERMINALS:
        return fields[1:1 + FIXED_TERMINALS[letter]]
    bare = []
    for field in fields[1:]:
        if "=" in field or field.lower() == "params:":
            break
        bare.append(field)
    return bare[:-1]


def census(text):
    """Distinct nodes on resistor, capacitor and device lines and on .subckt lines, and the resistors."""
    nodes = set()
    resistors = 0
    for _, fields in statements(text):
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            nodes.update(field.lower() for field in fields[2:] if "=" not in field)
        elif not head.startswith("."):
            nodes.update(node.lower() for node in terminals(fields))
            resistors += head.startswith("r")
    return len(nodes), resistors


def ohms(name, field):
    match = NUMBER.fullmatch(field)
    if not match:
        raise ValueError(f"{name} has value {field}, which is not a number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{name} has value {field}, which is not finite")
    return value


def read(text):
    """Split a netlist into the resistor network and the names that must stay.

    Returns the statements, the conductance graph, the index of the first resistor
    statement, the protected names and each node's first spelling.
    """
    parts = statements(text)
    subckts = [index for index, (_, fields) in enumerate(parts) if fields and fields[0].lower() == ".subckt"]
    if not subckts:
        raise ValueError("no .subckt line in the netlist")
    if len(subckts) > 1:
        raise ValueError(f"{len(subckts)} .subckt lines in the netlist; reduce one subcircuit at a time")
    start = subckts[0]
    ends = [index for index, (_, fields) in enumerate(parts) if fields and fields[0].lower() == ".ends"]
    if not ends or ends[-1] < start:
        raise ValueError("no .ends after the .subckt line")
    end = ends[-1]

    graph = {}
    spelling = {}
    protected = set(GROUND)
    first = None
    for index, (lines, fields) in enumerate(parts):
        if not fields:
            continue
        if fields[0][0].lower() != "r":
            # protect every word of any other statement, ports and device terminals included
            for line in lines:
                protected.update(word.lower() for word in WORD.findall(line.lstrip("+")))
            continue

        name = fields[0]
        if not start < index < end:
            raise ValueError(f"{name} lies outside the subcircuit")
        if len(fields) < 4:
            raise ValueError(f"{name} has no value")
        if len(fields) > 4:
            raise ValueError(f"{name} carries {' '.join(fields[4:])} after its value; "
                             "only plain resistors can be reduced")
        value = ohms(name, fields[3])
        one, two = fields[1], fields[2]
        if value < 0:
            raise ValueError(f"{name} between {one} and {two} is negative ({fields[3]} ohm)")
        if value == 0:
            raise ValueError(f"{name} between {one} and {two} is a short circuit (0 ohm); "
                             "merge its nodes before reducing")
        if first is None:
            first = index
        for node in (one, two):
            spelling.setdefault(node.lower(), node)
            graph.setdefault(node.lower(), {})
        one, two = one.lower(), two.lower()
        if one == two:
            continue
        graph[one][two] = graph[one].get(two, 0.0) + 1.0 / value
        graph[two][one] = graph[one][two]
    return parts, graph, first, protected, spelling


def fill(graph, node):
    """Resistors that eliminating node adds between neighbours not yet joined."""
    neighbours = list(graph[node])
    return sum(1 for index, one in enumerate(neighbours) for two in neighbours[index + 1:]
               if two not in graph[one])


def eliminate(graph, candidates, ratio):
    """Star-mesh elimination of candidates in place, lowest degree first."""
    rank = {node: index for index, node in enumerate(graph)}
    heap = [(len(graph[node]), rank[node], node) for node in candidates]
    heapq.heapify(heap)
    waiting = set()
    while heap:
        degree, _, node = heapq.heappop(heap)
        if node not in graph or degree != len(graph[node]):
            continue
        if fill(graph, node) > ratio * degree:
            waiting.add(node)
            continue

        # replace the star by its mesh
        star = graph.pop(node)
        waiting.discard(node)
        total = sum(star.values())
        neighbours = list(star)
        for one in neighbours:
            del graph[one][node]
        for index, one in enumerate(neighbours):
            for two in neighbours[index + 1:]:
                conductance = star[one] * star[two] / total
                graph[one][two] = graph[one].get(two, 0.0) + conductance
                graph[two][one] = graph[one][two]

        # revisit the neighbours, and any passed-over node next to them whose fill may have dropped
        for one in neighbours:
            if one in candidates:
                waiting.discard(one)
                heapq.heappush(heap, (len(graph[one]), rank[one], one))
        for one in neighbours:
            for two in graph[one]:
                if two in waiting:
                    waiting.discard(two)
                    heapq.heappush(heap, (len(graph[two]), rank[two], two))


def reduce(text, keep=(), ratio=2):
    """The netlist with its resistance network reduced, and the counts before and after.

    Eliminates every node that appears on resistor lines only and is no name in keep,
    lowest degree first, passing over a node whose elimination would add more than
    ratio times the resistors it removes. Every other line stays as it was and in its
    place; the reduced resistors take the place of the first resistor, numbered afresh.

    A 0 ohm resistor raises ValueError rather than merging its nodes, since the merged
    node would have to be renamed on the device and capacitor lines.
    """
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not ratio >= 0:
        raise ValueError(f"ratio {ratio!r} is not a number of zero or more")
    parts, graph, first, protected, spelling = read(text)
    nodes_before, resistors_before = census(text)
    if first is None:
        return Reduction(text, nodes_before, nodes_before, 0, 0)

    # keep the labelled nets
    protected.update(str(name).lower() for name in keep)
    candidates = {node for node in graph if node not in protected}
    eliminate(graph, candidates, ratio)

    # write each remaining resistor once, in the order of the nodes' first appearance
    rank = {node: index for index, node in enumerate(spelling)}
    lines = []
    for one in sorted(graph, key=rank.get):
        for two in sorted(graph[one], key=rank.get):
            if rank[one] < rank[two]:
                lines.append(f"R{len(lines)} {spelling[one]} {spelling[two]} {1.0 / graph[one][two]:.9g}\n")

    output = []
    for index, (physical, fields) in enumerate(parts):
        if index == first:
            output.extend(lines)
        if not (fields and fields[0][0].lower() == "r"):
            output.extend(physical)
    reduced = "".join(output)
    nodes_after, _ = census(reduced)
    return Reduction(reduced, nodes_before, nodes_after, resistors_before, len(lines))
