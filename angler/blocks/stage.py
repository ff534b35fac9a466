# VCO stage layout

from dataclasses import dataclass

from angler.primitives.base import DEVICES, TEMPLATES, Primitive
from angler.primitives.diffpair import DIFF_REACH, DIFF_SPACING, NWELL_OVER_TAP, STRIPE_OFFSET, WELL_REACH_X, centred_vias
from angler.primitives.guardring import tap_strip
from angler.primitives.mirror import DEVICE_REACH_TOP
from angler.primitives.wiring import RAIL_GAP, RAIL_HEIGHT, RAIL_PITCH, VIA, stripe
from angler.tcl import Script

PORTS = ("ina", "inb", "outa", "outb", "vbp", "vbn", "vf", "vdd", "vss")
KIT = {polarity: spec["kit"] for polarity, spec in (("n", DEVICES["nfet_01v8"]), ("p", DEVICES["pfet_01v8"]))}

# Metal 3 tracks of the ring and inner nets, side a at negative x, in internal units.
# The vss straps lie between each output and its input, so that the two, which swing
# against each other, do not run side by side.
TRACK = {"outa": -240, "ina": -600, "pa": -760, "na": -900,
         "outb": 240, "inb": 600, "pb": 760, "nb": 900}
STRAPS = {"vss": 420, "vdd": 1060}
TRACK_HALF = 30
STRAP_HALF = 50
EDGE_MARGIN = 60
TOP_MARGIN = 100

VIA2 = 28               # half of a via2 tile
PAD3 = 34               # metal 3 past a via2 centre
STRIP_HALF = 60
BUS = 80                # metal 2 bus height
M2_OVER_VIA1 = 17

# rows apart: alike wells, then an n-well region beside p-substrate
GAP_ALIKE = 60
GAP_WELLS = 100

TOP_DOWN = ("cross_p", "switch_p", "switch_n", "cross_n", "varactor", "startup", "sink", "source")


def render(template, design, **values):
    return TEMPLATES.get_template(template).render(design=design, kit=KIT, **values)


def netlist(design, startup=False, loads=True):
    """One stage's schematic: with loads False, the varactor and MIM load are left out (sizing runs only)."""
    name = "vco_stage" + ("_startup" if startup else "") + ("" if loads else "_bare")
    return name, render("vco_stage.spice.j2", design, name=name, startup=startup, loads=loads)


@dataclass(frozen=True)
class Island:
    name: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Row:
    """Single-finger kit devices in one row, mirrored about x = 0, tapped by a strip.

    below and above are the rail levels under and over the row, nearest first, each a
    tuple of nets whose spans do not overlap. The last level below is the row's own
    rail, which lies over the tap strip.
    """

    device: str
    w: float
    l: float
    islands: tuple
    below: tuple
    above: tuple
    drains_out: bool = False

    @property
    def rail(self):
        return DEVICES[self.device]["rail"]

    def layout(self):
        from angler.tcl import units

        if self.below[-1] != (self.rail,):
            raise ValueError(f"a row of {self.device} must end its rails below with its own rail, {self.rail}")
        spec = DEVICES[self.device]
        gate_half = units(self.l) // 2
        pitch = 2 * (gate_half + DIFF_REACH) + DIFF_SPACING
        count = len(self.islands)
        centres = [(2 * index - count + 1) * pitch // 2 for index in range(count)]
        half_w = units(self.w) // 2
        diff_bottom = -half_w + spec["offset"]
        diff_top = units(self.w) - half_w + spec["offset"]
        pad = (diff_top + spec["pad"][0], diff_top + spec["pad"][1])
        rails = {}
        for index, level in enumerate(self.below):
            top = diff_bottom - RAIL_GAP - index * RAIL_PITCH
            for net in level:
                rails[(net, "below")] = (top - RAIL_HEIGHT, top)
        for index, level in enumerate(self.above):
            bottom = pad[1] + RAIL_GAP + index * RAIL_PITCH
            for net in level:
                rails[(net, "above")] = (bottom, bottom + RAIL_HEIGHT)
        reach_x = gate_half + DIFF_REACH + WELL_REACH_X
        body = sum(rails[(self.rail, "below")]) // 2
        strip = (centres[0] - reach_x, body - STRIP_HALF, centres[-1] + reach_x, body + STRIP_HALF)
        grow = NWELL_OVER_TAP if self.rail == "vdd" else 0
        highest = max(top for _, top in rails.values())
        return {"centres": centres, "diff": (diff_bottom, diff_top), "pad": pad,
                "stripe": gate_half + STRIPE_OFFSET, "rails": rails, "strip": strip,
                "nwell": (strip[0] - grow, strip[1] - grow, strip[2] + grow, diff_top + DEVICE_REACH_TOP),
                "box": (strip[0] - grow, strip[1] - grow, strip[2] + grow, max(highest, diff_top + DEVICE_REACH_TOP))}


@dataclass(frozen=True)
class Placed:
    key: str
    item: object
    nets: dict
    y: int
    box: tuple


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
        wells = {"cross_p": "n", "switch_p": "n", "source": "n"}
        placed = {}
        top = 0
        previous = None
        for key in TOP_DOWN:
            item, nets = items[key]
            box = item.layout()["box"]
            if previous is not None:
                top -= GAP_ALIKE if wells.get(previous) == wells.get(key) else GAP_WELLS
            y = top - box[3]
            placed[key] = Placed(key, item, nets, y, (box[0], box[1] + y, box[2], top))
            top = box[1] + y
            previous = key
        return placed

    def half_width(self):
        return STRAPS["vdd"] + STRAP_HALF + EDGE_MARGIN

    def script(self, mag_dir, gds_path):
        from pathlib import Path

        placed = self.plan()
        half = self.half_width()
        gds_dir = Path(gds_path).parent
        script = Script(self.name, subcell_gds=[gds_dir / f"{cell.name}.gds" for cell in self.subcells()])
        reach = {}
        supply = {"vdd": [], "vss": []}
        labels = {}

        def to_track(net, bottom, top, span):
            """Carry a rail that spans span at its own height out to its track."""
            track = TRACK[net]
            script.paint("metal2", min(span[0], track - PAD3), bottom, max(span[1], track + PAD3), top)
            middle = (bottom + top) // 2
            script.paint("via2", track - VIA2, middle - VIA2, track + VIA2, middle + VIA2)
            script.paint("metal3", track - PAD3, middle - PAD3, track + PAD3, middle + PAD3)
            low, high = reach.get(net, (middle, middle))
            reach[net] = (min(low, middle), max(high, middle))

        def across(net, bottom, top, side=None):
            """A supply rail across the stage onto both straps of its net, or out to the one on side."""
            sides = (-1, 1) if side is None else (side,)
            x1 = -half if -1 in sides else STRAPS[net] // 2
            x2 = half if 1 in sides else -STRAPS[net] // 2
            script.paint("metal2", x1, bottom, x2, top)
            middle = (bottom + top) // 2
            for sign in sides:
                x = sign * STRAPS[net]
                script.paint("via2", x - VIA2, middle - VIA2, x + VIA2, middle + VIA2)
            supply[net].append(middle)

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
            labels.update(self.draw_row(script, row, placed[key].y, to_track, across))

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
        for net, x in STRAPS.items():
            low, high = min(supply[net]), max(supply[net]) + PAD3
            if net == "vdd":
                high = stage_top
            for side in (-1, 1):
                script.paint("metal3", side * x - STRAP_HALF, low - PAD3, side * x + STRAP_HALF, high)
        for net in ("outa", "outb", "ina", "inb"):
            low, _ = reach[net]
            reach[net] = (low, stage_top - PAD3)
        for first, second in (("outa", "outb"), ("ina", "inb"), ("pa", "pb"), ("na", "nb")):
            span = (min(reach[first][0], reach[second][0]), max(reach[first][1], reach[second][1]))
            reach[first] = reach[second] = span
        for net, (low, high) in reach.items():
            x = TRACK[net]
            script.paint("metal3", x - TRACK_HALF, low - PAD3, x + TRACK_HALF, high + PAD3)

        # inner nets named on their tracks and rails
        for net in ("pa", "pb", "na", "nb"):
            x = TRACK[net]
            middle = sum(reach[net]) // 2
            script.label(net, "metal3", x - TRACK_HALF, middle - TRACK_HALF, x + TRACK_HALF, middle + TRACK_HALF)
        for net, box in labels.items():
            script.label(net, "metal2", *box)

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

        script.finish(mag_dir, gds_path)
        return script.text()

    def draw_row(self, script, row, y0, to_track, across):
        """Draw a row at y0 with its rails and tap strip; returns label boxes of its local nets."""
        geometry = row.layout()
        spec = DEVICES[row.device]
        centres = geometry["centres"]
        diff_bottom = geometry["diff"][0] + y0
        pad_low = geometry["pad"][0] + y0
        offset = geometry["stripe"]
        rails = {key: (bottom + y0, top + y0) for key, (bottom, top) in geometry["rails"].items()}
        spans = {}

        # devices and their stripes, sources on the outside of each half
        for island, x in zip(row.islands, centres):
            script.gencell(spec["kit"], {
                "w": row.w, "l": row.l, "nf": 1, "guard": 0,
                "topc": 1, "botc": 0, "full_metal": 1,
            }, x, y0)
            left, right = (island.source, island.drain) if (x < 0) != row.drains_out else (island.drain, island.source)
            stripe(script, x - offset, diff_bottom, rails[(left, "below")], spans, (left, "below"))
            stripe(script, x + offset, diff_bottom, rails[(right, "below")], spans, (right, "below"))
            stripe(script, x, pad_low, rails[(island.gate, "above")], spans, (island.gate, "above"))

        # rails: supplies across the stage, or out to one side where they share their level,
        # and ring nets out to their tracks
        labels = {}
        for (net, where), (bottom, top) in rails.items():
            low, high = spans[(net, where)]
            levels = row.below if where == "below" else row.above
            alone = next(len(nets) == 1 for nets in levels if net in nets)
            if net in STRAPS:
                if net == row.rail and where == "below":
                    x1, y1, x2, y2 = geometry["strip"]
                    middle = (bottom + top) // 2
                    for x in centred_vias(x1 + VIA + 60, x2 - VIA - 60):
                        script.paint("via1", x - VIA, middle - VIA, x + VIA, middle + VIA)
                if alone:
                    across(net, bottom, top)
                else:
                    side = 1 if low > 0 else -1
                    script.paint("metal2", low - VIA, bottom, high + VIA, top)
                    across(net, bottom, top, side)
            elif net in TRACK:
                to_track(net, bottom, top, (low - VIA, high + VIA))
            else:
                script.paint("metal2", low - VIA, bottom, high + VIA, top)
                labels[net] = (low - VIA, bottom, low + VIA, top)

        # tap strip, and the n-well of a pfet row
        x1, y1, x2, y2 = geometry["strip"]
        tap_strip(script, spec["ring"], x1, y1 + y0, x2, y2 + y0)
        if row.rail == "vdd":
            nx1, ny1, nx2, ny2 = geometry["nwell"]
            script.paint("nwell", nx1, ny1 + y0, nx2, ny2 + y0)
        return labels

