# VCO stage layout

from angler.blocks.rows import PAD3, STRAP_HALF, TRACK_HALF, Island, Row, Wiring, stack
from angler.primitives.base import DEVICES, TEMPLATES, Primitive
from angler.primitives.diffpair import centred_vias
from angler.primitives.wiring import VIA
from angler.tcl import Script

PORTS = ("ina", "inb", "outa", "outb", "vbp", "vbn", "vf", "vdd", "vss")
KIT = {polarity: spec["kit"] for polarity, spec in (("n", DEVICES["nfet_01v8"]), ("p", DEVICES["pfet_01v8"]))}

# Metal 3 tracks of the ring and inner nets, side a at negative x, in internal units.
# The vss straps lie between each output and its input, so that the two, which swing
# against each other, do not run side by side.
TRACK = {"outa": -240, "ina": -600, "pa": -760, "na": -900,
         "outb": 240, "inb": 600, "pb": 760, "nb": 900}
STRAPS = {"vss": 420, "vdd": 1060}
EDGE_MARGIN = 60
TOP_MARGIN = 100

BUS = 80                # metal 2 bus height
M2_OVER_VIA1 = 17


TOP_DOWN = ("cross_p", "switch_p", "switch_n", "cross_n", "varactor", "startup", "sink", "source")


def render(template, design, **values):
    return TEMPLATES.get_template(template).render(design=design, kit=KIT, **values)


def netlist(design, startup=False, loads=True):
    """One stage's schematic: with loads False, the varactor and MIM load are left out (sizing runs only)."""
    name = "vco_stage" + ("_startup" if startup else "") + ("" if loads else "_bare")
    return name, render("vco_stage.spice.j2", design, name=name, startup=startup, loads=loads)


class Stage(Primitive):
    """One VCO stage, with or without the start-up pair, from the library's cells.

    Both variants share one outline and one set of pin positions, so the plain
    stage leaves the start-up row's place empty.
    """

    def __init__(self, design, startup):
        self.design = design
        self.startup = startup
        if design.mim is not None:
            raise ValueError("the compact stage places no MIM load; set [stage] load units to 0")

    @property
    def name(self):
        return "vco_stage_startup" if self.startup else "vco_stage"

    def primitives(self):
        design = self.design
        return [design.source_pair, design.switch_p, design.switch_n, design.sink_pair, design.varactor]

    def rows(self):
        stage = self.design["stage"]
        cross_p = Row("pfet_01v8", stage["cross_p"]["w"], stage["cross_p"]["l"],
                      (Island("crosspa", "outb", "outa", "vdd"), Island("crosspb", "outa", "outb", "vdd")),
                      below=(("outb",), ("outa",), ("vdd",)), above=(("outa", "outb"),))
        cross_n = Row("nfet_01v8", stage["cross_n"]["w"], stage["cross_n"]["l"],
                      (Island("crossna", "outb", "outa", "vss"), Island("crossnb", "outa", "outb", "vss")),
                      below=(("outb",), ("outa",), ("vss",)), above=(("outa", "outb"),))
        start = stage["startup"]
        # Each output keeps its own nets on its own side: outa the diode-connected device,
        # outb the gate of the series device and the dummy's drain. The inner nets cross instead.
        startup = Row("nfet_01v8", start["w"], start["l"],
                      (Island("dummyb", "dummymid", "vss", "vss"),
                       Island("starta", "outa", "outa", "startmid"),
                       Island("dummya", "outb", "vss", "dummymid"),
                       Island("startb", "startmid", "outb", "vss")),
                      below=(("startmid",), ("dummymid",), ("outa", "outb"), ("vss",)),
                      above=(("outa", "outb"), ("vss",)), drains_out=True)
        return {"cross_p": cross_p, "cross_n": cross_n, "startup": startup}

    def drawn(self):
        rows = self.rows()
        if not self.startup:
            del rows["startup"]
        return rows

    def subcells(self):
        return self.primitives()

    def spice(self):
        parts = [f"* {self.name}: the stage and the library cells that it places"]
        parts += [cell.spice() for cell in self.primitives()]
        parts.append(netlist(self.design, self.startup)[1])
        return "\n".join(parts)

    # floorplan
    def plan(self):
        """Every row from the top down, with the y of its origin and its outline."""
        design = self.design
        rows = self.rows()
        items = {
            "cross_p": (rows["cross_p"], {}),
            "switch_p": (design.switch_p, {"ga": "ina", "gb": "inb", "da": "outa", "db": "outb",
                                           "sa": "pa", "sb": "pb", "vdd": "vdd"}),
            "switch_n": (design.switch_n, {"ga": "ina", "gb": "inb", "da": "outa", "db": "outb",
                                           "sa": "na", "sb": "nb", "vss": "vss"}),
            "cross_n": (rows["cross_n"], {}),
            "startup": (rows["startup"], {}),
            "varactor": (design.varactor, {"vf": "vf", "a": "outa", "b": "outb", "vss": "vss"}),
            "sink": (design.sink_pair, {"ga": "vbn", "gb": "vbn", "da": "na", "db": "nb",
                                        "s": "vss", "vss": "vss"}),
            "source": (design.source_pair, {"ga": "vbp", "gb": "vbp", "da": "pa", "db": "pb",
                                            "s": "vdd", "vdd": "vdd"}),
        }
        return stack([(key, *items[key]) for key in TOP_DOWN])

    def half_width(self):
        return STRAPS["vdd"] + STRAP_HALF + EDGE_MARGIN

    def outline(self):
        """The cell's box about its origin, in internal units."""
        placed = self.plan()
        half = self.half_width()
        return (-half, min(entry.box[1] for entry in placed.values()), half, placed["cross_p"].box[3] + TOP_MARGIN)

    def script(self, mag_dir, gds_path):
        from pathlib import Path

        placed = self.plan()
        half = self.half_width()
        gds_dir = Path(gds_path).parent
        script = Script(self.name, subcell_gds=[gds_dir / f"{cell.name}.gds" for cell in self.subcells()])
        wiring = Wiring(script, TRACK, STRAPS, half)
        to_track, across = wiring.to_track, wiring.across
        reach, supply = wiring.reach, wiring.supply

        # library pairs: rails out to their tracks, supplies across, bias gates as buses
        buses = {}
        for key in ("switch_p", "switch_n", "sink", "source"):
            entry = placed[key]
            cell = entry.item
            script.place(cell.name, 0, entry.y)
            geometry = cell.layout()
            spans = cell.rail_spans()
            for port, (bottom, top) in geometry["rails"].items():
                net = entry.nets[port]
                bottom += entry.y
                top += entry.y
                if net in TRACK:
                    to_track(net, bottom, top, spans[port])
                elif net in STRAPS:
                    across(net, bottom, top)
            for port in ("ga", "gb"):
                net = entry.nets[port]
                if net not in TRACK:
                    bottom, top = geometry["rails"][port]
                    low, high = buses.get(net, (bottom + entry.y, top + entry.y))
                    buses[net] = (min(low, bottom + entry.y), max(high, top + entry.y))

        # drawn rows
        for key, row in self.drawn().items():
            wiring.draw_row(row, placed[key].y)

        # varactor: halves out to the output tracks, the strip onto vss, the gate bar up to its bus
        entry = placed["varactor"]
        varactor = entry.item
        script.place(varactor.name, 0, entry.y)
        geometry = varactor.layout()
        spans = varactor.rail_spans()
        for half_name, (bottom, top) in geometry["rails"].items():
            to_track(entry.nets[half_name], bottom + entry.y, top + entry.y, spans[half_name])
        x1, y1, x2, y2 = geometry["strip"]
        middle = (y1 + y2) // 2 + entry.y
        for x in centred_vias(x1 + VIA + 60, x2 - VIA - 60):
            script.paint("via1", x - VIA, middle - VIA, x + VIA, middle + VIA)
        across("vss", middle - BUS // 2, middle + BUS // 2)
        pad = geometry["pad"]
        middle = (pad[1] + pad[3]) // 2 + entry.y
        script.paint("metal1", -VIA, middle - VIA - 6, VIA, middle + VIA + 6)
        script.paint("via1", -VIA, middle - VIA, VIA, middle + VIA)
        buses["vf"] = (middle - BUS // 2, middle + BUS // 2)

        # bias buses across the stage
        for bottom, top in buses.values():
            script.paint("metal2", -half, bottom, half, top)

        # supply straps down both sides, and the tracks of the ring and inner nets
        stage_top = placed["cross_p"].box[3] + TOP_MARGIN
        wiring.straps_down(stage_top, to_top=("vdd",))
        for net in ("outa", "outb", "ina", "inb"):
            low, _ = reach[net]
            reach[net] = (low, stage_top - PAD3)
        wiring.tracks_down((("outa", "outb"), ("ina", "inb"), ("pa", "pb"), ("na", "nb")))

        # inner nets named on their tracks and rails
        wiring.name_nets(("pa", "pb", "na", "nb"))

        # ports: ring nets and vdd at the top edge, buses and vss at the left edge
        for index, net in enumerate(PORTS, start=1):
            use = {"vdd": "power", "vss": "ground"}.get(net, "signal")
            if net in TRACK:
                x = TRACK[net]
                script.port(net, "metal3", x - TRACK_HALF, stage_top - 200, x + TRACK_HALF, stage_top,
                            use=use, index=index)
            elif net in buses:
                bottom, top = buses[net]
                script.port(net, "metal2", -half, bottom, -half + 200, top, use=use, index=index)
            elif net == "vdd":
                x = -STRAPS["vdd"]
                script.port(net, "metal3", x - STRAP_HALF, stage_top - 200, x + STRAP_HALF, stage_top,
                            use=use, index=index)
            else:
                middle = supply["vss"][0]
                script.port(net, "metal2", -half, middle - BUS // 2, -half + 200, middle + BUS // 2,
                            use=use, index=index)

        # kept for the block that places this cell
        self.wiring, self.buses = wiring, buses
        script.finish(mag_dir, gds_path)
        return script.text()
