# Composite of two pair cells

from pathlib import Path

from angler.primitives import DiffPair
from angler.primitives.wiring import VIA
from angler.tcl import Script

NFET = DiffPair("nfet_01v8", 1.0, 0.15, 1, "ab", current_ua=20)
PFET = DiffPair("pfet_01v8", 2.0, 0.15, 1, "ab", current_ua=20)

# top-cell wiring (internal units)
PFET_X = 1700           # origin of the pfet cell; the nfet cell sits at 0 0
VIA2 = 28               # half of a via2 tile
PAD3 = 34               # metal 3 past a via2 centre
WIRE = 40               # half width of a top-cell run
REACH = 400             # drain rails run out this far from the cell centre
DROP = 360              # x of each drain's via2, out from the cell centre
OA_Y = -1350            # metal 2 run of oa, under both rings
OB_Y = -1600            # metal 2 run of ob, under oa


def pins(pair):
    """Centre x and rail of each port of a one-finger ab pair, in the pair's own units."""
    geometry = pair.layout()
    centres = geometry["centres"]
    offset = geometry["stripe"]
    side_a, side_b = centres[pair.dummies], centres[pair.dummies + 1]
    x = {"ga": side_a, "gb": side_b, "sa": side_a - offset, "da": side_a + offset,
         "db": side_b - offset, "sb": side_b + offset, pair.rail: 0}
    return {net: (x[net], geometry["rails"][net]) for net in pair.ports}


class Composite:
    """The 1/0.15 nfet and 2/0.15 pfet pair cells side by side, drains joined.

    The drains of side a join as oa, which is labelled on the nfet cell's da rail,
    and those of side b as ob, which is left without a label. Gates, sources and
    supplies are ports.
    """

    name = "rc_composite"
    ports = ["gna", "gnb", "gpa", "gpb", "sna", "snb", "spa", "spb", "vdd", "vss"]
    labelled = ["oa"]

    # port of the composite on each pair port, by cell
    nets = {
        "x1": {"ga": "gna", "gb": "gnb", "sa": "sna", "sb": "snb", "da": "oa", "db": "ob", "vss": "vss"},
        "x2": {"ga": "gpa", "gb": "gpb", "sa": "spa", "sb": "spb", "da": "oa", "db": "ob", "vdd": "vdd"},
    }
    cells = {"x1": (NFET, 0), "x2": (PFET, PFET_X)}

    def subcells(self):
        return [NFET, PFET]

    def script(self, mag_dir, gds_path):
        gds_dir = Path(gds_path).parent
        script = Script(self.name, subcell_gds=[gds_dir / f"{pair.name}.gds" for pair in self.subcells()])
        for pair, x in self.cells.values():
            script.place(pair.name, x, 0)

        # each drain out along its rail to a via2 and down on metal 3 to its run
        drops = {"oa": [], "ob": []}
        for instance, (pair, origin) in self.cells.items():
            for port, run_y in (("da", OA_Y), ("db", OB_Y)):
                x, (bottom, top) = pins(pair)[port]
                centre = (bottom + top) // 2
                side = -1 if port == "da" else 1
                via = origin + side * DROP
                low, high = sorted((origin + x, origin + side * REACH))
                script.paint("metal2", low, bottom, high, top)
                script.paint("via2", via - VIA2, centre - VIA2, via + VIA2, centre + VIA2)
                script.paint("metal3", via - PAD3, run_y - PAD3, via + PAD3, centre + PAD3)
                script.paint("via2", via - VIA2, run_y - VIA2, via + VIA2, run_y + VIA2)
                drops[self.nets[instance][port]].append((via, run_y))

        # drain runs under both rings
        for points in drops.values():
            xs = [x for x, _ in points]
            run_y = points[0][1]
            script.paint("metal2", min(xs) - VIA2, run_y - WIRE, max(xs) + VIA2, run_y + WIRE)

        # oa on a patch of the nfet cell's da rail, as a plain label
        x, (bottom, top) = pins(NFET)["da"]
        script.paint("metal2", x - VIA, bottom, x + VIA, top)
        script.label("oa", "metal2", x - VIA, bottom, x + VIA, top)

        # ports on patches of the pair ports' rails, in the schematic's order
        placed = {}
        for instance, (pair, origin) in self.cells.items():
            for port, (x, rail) in pins(pair).items():
                placed[self.nets[instance][port]] = (origin + x, rail)
        for net in self.ports:
            x, (bottom, top) = placed[net]
            script.paint("metal2", x - VIA, bottom, x + VIA, top)
            use = {"vss": "ground", "vdd": "power"}.get(net, "signal")
            script.port(net, "metal2", x - VIA, bottom, x + VIA, top, use=use)

        script.finish(mag_dir, gds_path)
        return script.text()

    def spice(self):
        lines = [NFET.spice(), PFET.spice(),
                 f"* {self.name}: {NFET.name} and {PFET.name} with joined drains\n",
                 f".subckt {self.name} {' '.join(self.ports)}\n"]
        for instance, (pair, _) in self.cells.items():
            nets = " ".join(self.nets[instance][port] for port in pair.ports)
            lines.append(f"{instance} {nets} {pair.name}\n")
        lines.append(".ends\n")
        return "".join(lines)
