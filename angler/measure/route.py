# Wiring of each ring net of the extracted VCO, against the estimate the stages were sized on

import argparse
import re
import sys
from pathlib import Path

from angler.blocks import ring
from angler.blocks.vco import STAGES, STARTUP_STAGES, Design

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}
LINE = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([fpan]?)\s*$", re.IGNORECASE)


class RouteError(ValueError):
    pass


def capacitors(text):
    """(node, node, farads) of every capacitor line of a netlist."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line[:1] in ("c", "C"):
            continue
        match = LINE.match(line)
        if match is None:
            raise RouteError(f"line {number} is no capacitor that this reader knows: {line.strip()}")
        first, second, value, unit = match.groups()
        found.append((first, second, float(value) * SCALE[unit.lower()]))
    if not found:
        raise RouteError("the netlist holds no capacitor")
    return found


def partners(stages=STAGES):
    """The nets that swing against each ring net in some stage that it reaches."""
    ports = {index: {} for index in range(1, stages + 1)}
    for node in ring.nodes(stages):
        ports[node.driver][node.output] = node.net
        ports[node.load][node.input] = node.net
    found = {}
    for nets in ports.values():
        for port, net in nets.items():
            found.setdefault(net, set()).update(nets[other] for other in ring.ANTIPHASE[port])
    return found


def net_wiring(caps, nets, against):
    """Each net's wiring in fF: every capacitor on it, a coupling to a net in against[net] twice."""
    found = {net: 0.0 for net in nets}
    touched = set()
    for first, second, value in caps:
        for net, other in ((first, second), (second, first)):
            if net in found and other != net:
                found[net] += value * (2 if other in against.get(net, ()) else 1) * 1e15
                touched.add(net)
    missing = [net for net in nets if net not in touched]
    if missing:
        raise RouteError(f"no capacitor on {', '.join(missing)}; the netlist does not name these nets")
    return found


def table(design, text, tech=None):
    """Per ring net: output and input port wiring, the route estimate, the estimated net wiring,
    the block's net wiring, and the block's route (its net wiring less the two ports)."""
    ports = design["wiring"]
    routes = ring.route(design, STAGES, tech)
    block = net_wiring(capacitors(text), [node.net for node in ring.nodes(STAGES)], partners())
    rows = []
    for node in ring.nodes(STAGES):
        output = ports[ring.variant(node.driver, STARTUP_STAGES)][node.output]
        into = ports[ring.variant(node.load, STARTUP_STAGES)][node.input]
        rows.append({"net": node.net, "output": output, "input": into, "route_estimate": routes[node.net],
                     "estimate": output + into + routes[node.net], "block": block[node.net],
                     "route_block": block[node.net] - output - into})
    return rows


def design_line(rows):
    """The [extracted] route entry of designs/vco.toml that the rows give."""
    return "route = {" + ", ".join(f"{row['net']} = {row['route_block']:.2f}" for row in rows) + "}"


def report(rows):
    lines = ["| net | output (fF) | input (fF) | route estimate (fF) | route in the block (fF) | "
             "net wiring estimate (fF) | net wiring in the block (fF) | departure |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        departure = (row["block"] / row["estimate"] - 1) * 100
        lines.append(f"| `{row['net']}` | {row['output']:.2f} | {row['input']:.2f} | {row['route_estimate']:.2f} | "
                     f"{row['route_block']:.2f} | {row['estimate']:.2f} | {row['block']:.2f} | {departure:+.1f} % |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m angler.measure.route",
                                     description="Wiring of each ring net of the extracted VCO against the estimate.")
    parser.add_argument("netlist", nargs="?", default="build/rc/vco.spice")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    try:
        if not path.is_file():
            raise RouteError(f"{path} is missing; run make first")
        rows = table(Design.load(), path.read_text())
    except (RouteError, OSError, ValueError, KeyError) as error:
        print(f"route: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(rows)))
    print()
    print("[extracted]")
    print(design_line(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
