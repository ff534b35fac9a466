# VCO bias chain layout

from pathlib import Path

from angler.blocks.buffer import BUS, ports
from angler.blocks.rows import GAP_WELLS, PAD3, STRAP_HALF, WELL_SPACE, Island, Row, Wiring
from angler.blocks.stage import render
from angler.primitives.base import Primitive
from angler.primitives.wiring import VIA, VIA_EXTRA
from angler.tcl import Script, units

BIAS_PORTS = ("vc", "vbp", "vbn", "vdd", "vss")

# metal 3 tracks and supply straps, in internal units
TRACK = {"vbp": -240, "coarse": -480, "vbn": 240, "vc": 480}
STRAPS = {"vss": 720, "vdd": 880}
EDGE_MARGIN = 60
TOP_MARGIN = 100


def outline(cell):
    """A library cell's box with its guard ring, about its origin."""
    ring, origin = cell.guard()
    return origin[0], origin[1], origin[0] + ring.outer[2], origin[1] + ring.outer[3]


def mirror_spans(cell):
    """The x span of the metal 2 of each rail of a mirror cell but its source rail."""
    geometry = cell.layout()
    xs = {}
    for net, x in zip(cell.terminals(), geometry["terminals"]):
        xs.setdefault(net, []).append(x)
    return {net: (min(found) - VIA, max(found) + VIA) for net, found in xs.items()}


class Bias(Primitive):
    """The coarse pfet on vc with its degeneration, the floor resistor and the two mirrors.

    From the top down: the pfet mirror (both halves diodes on vbp), the coarse pfet in an
    n-well of its own on its source, the degeneration, the floor and the nfet mirror.
    """

    name = "vco_bias"
    ring = None

    def __init__(self, design):
        self.design = design

    def subcells(self):
        design = self.design
        return [design.mirror_p, design.degeneration, design.floor, design.mirror_n]

    def coarse(self):
        device = self.design["bias"]["coarse"]
        return Row("pfet_01v8", device["w"], device["l"], (Island("coarse", "vbn", "vc", "coarse"),),
                   below=(("vbn",), ("coarse",)), above=(("vc",),), body="coarse")

    def plan(self):
        """Each part from the top down with the y of its origin and its outline."""
        design = self.design
        parts = [("mirror_p", design.mirror_p, outline(design.mirror_p)),
                 ("coarse", self.coarse(), self.coarse().layout()["box"]),
                 ("degeneration", design.degeneration, outline(design.degeneration)),
                 ("floor", design.floor, outline(design.floor)),
                 ("mirror_n", design.mirror_n, outline(design.mirror_n))]
        # the coarse device's n-well is on its source, so it keeps 1.27 um from the vdd well
        gaps = {"coarse": WELL_SPACE + 6}
        placed = {}
        top = 0
        for key, item, box in parts:
            if placed:
                top -= gaps.get(key, GAP_WELLS)
            y = top - box[3]
            placed[key] = (item, y, (box[0], box[1] + y, box[2], top))
            top = box[1] + y
        return placed

    def outline(self):
        """The cell's box about its origin, in internal units, to the outer edge of its taps."""
        placed = self.plan()
        half = self.half_width()
        return (-half, min(box[1] for _, _, box in placed.values()), half,
                max(box[3] for _, _, box in placed.values()) + TOP_MARGIN)

    def half_width(self):
        widest = max(max(-box[0], box[2]) for _, _, box in self.plan().values())
        return max(widest, STRAPS["vdd"] + STRAP_HALF) + EDGE_MARGIN

    def spice(self):
        design = self.design
        parts = [cell.spice() for cell in self.subcells()]
        parts.append(render("vco_bias.spice.j2", design))
        return "\n".join(parts)

    def script(self, mag_dir, gds_path):
        design = self.design
        placed = self.plan()
        gds_dir = Path(gds_path).parent
        script = Script(self.name, subcell_gds=[gds_dir / f"{cell.name}.gds" for cell in self.subcells()])
        wiring = Wiring(script, TRACK, STRAPS, self.half_width())

        # mirrors: rails out to their tracks, the source rail across
        for key, nets in (("mirror_p", {"ref": "vbp", "out": "vbp"}), ("mirror_n", {"ref": "vbn", "out": "vbp"})):
            cell, y, _ = placed[key]
            script.place(cell.name, 0, y)
            spans = mirror_spans(cell)
            for net, (bottom, top) in cell.layout()["rails"].items():
                if net == cell.rail:
                    wiring.across(net, bottom + y, top + y)
                else:
                    wiring.to_track(nets[net], bottom + y, top + y, spans[net])

        # the coarse pfet
        row, y, _ = placed["coarse"]
        wiring.draw_row(row, y)

        # resistors: the first joint onto vdd, the last out to its track
        for key, last in (("degeneration", "coarse"), ("floor", "vbn")):
            cell, y, _ = placed[key]
            script.place(cell.name, 0, y)
            geometry = cell.layout()
            active = geometry["centres"][cell.dummies:cell.dummies + cell.units]
            joints = cell.joints()

            # refuse a string whose two ends share a side, since the vdd bus would cross the other end
            if joints[0][3] == joints[-1][3]:
                raise ValueError(f"{key} string {cell.name} has both ends at its {joints[0][3]}, where the "
                                 "vdd bus would short its far end; give it an odd number of units")
            for (name, first, final, end), net in ((joints[0], "vdd"), (joints[-1], last)):
                bottom, top = geometry["pads"][end]
                middle = (bottom + top) // 2 + y
                x = (active[first] + active[final]) // 2
                # the via is wider than the pad, so metal 1 and metal 2 grow round it
                reach = VIA + VIA_EXTRA
                script.paint("metal1", x - reach, middle - reach, x + reach, middle + reach)
                script.paint("via1", x - VIA, middle - VIA, x + VIA, middle + VIA)
                low, high = middle - BUS // 2, middle + BUS // 2
                if net == "vdd":
                    wiring.across(net, low, high)
                else:
                    wiring.to_track(net, low, high, (x - reach, x + reach))
            # the joints between units, inner nets of the bias, named on their pads
            for index, (name, first, final, end) in enumerate(joints[1:-1], start=1):
                bottom, top = geometry["pads"][end]
                x = (active[first] + active[final]) // 2
                script.label(f"{key}{index}", "metal1", x - VIA, bottom + y, x + VIA, top + y)
            # the ring onto vss, through its bottom band at both corners
            ring, origin = cell.guard()
            band = units(ring.width)
            middle = origin[1] + y + band // 2
            for x in (origin[0] + band // 2, origin[0] + ring.outer[2] - band // 2):
                script.paint("via1", x - VIA, middle - VIA, x + VIA, middle + VIA)
            wiring.across("vss", middle - BUS // 2, middle + BUS // 2)

        top = max(box[3] for _, _, box in placed.values()) + TOP_MARGIN
        wiring.straps_down(top, to_top=("vdd",))
        for net in ("vc", "vbp", "vbn"):
            low, _ = wiring.reach[net]
            wiring.reach[net] = (low, top - PAD3)
        wiring.tracks_down()
        # the coarse device's source, an inner net, named on its track
        wiring.name_nets(("coarse",))
        ports(script, wiring, BIAS_PORTS, top)
        # kept for the block that places this cell
        self.wiring = wiring
        script.finish(mag_dir, gds_path)
        return script.text()
