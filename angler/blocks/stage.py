# VCO stage layout

from dataclasses import dataclass
from pathlib import Path

from angler.primitives import guardring
from angler.primitives.base import DEVICES, Primitive
from angler.primitives.diffpair import DIFF_REACH, DIFF_SPACING, STRIPE_OFFSET, WELL_REACH_X
from angler.primitives.guardring import NWELL_OVERLAP_UM
from angler.primitives.mirror import DEVICE_REACH_TOP
from angler.primitives.wiring import RAIL_GAP, RAIL_HEIGHT, RAIL_PITCH, RING_MARGIN, VIA, stripe
from angler.tcl import Script, units

PORTS = ("ina", "inb", "outa", "outb", "vbp", "vbn", "vf", "vdd", "vss")

# Nets in the side channels on metal 3, side a on the left and side b on the
# right, each on its own track counted from the inside
SIDE = {"outa": -1, "ina": -1, "pa": -1, "na": -1, "outb": 1, "inb": 1, "pb": 1, "nb": 1}
TRACK = {"outa": 0, "outb": 0, "ina": 1, "inb": 1, "pa": 2, "pb": 2, "na": 2, "nb": 2}
TRACK_PITCH = 160
TRACK_HALF = 30
EDGE_MARGIN = 60

# Unrelated metal 3 stays 1.34 um from a MIM capacitor (capm.11) and 0.4 um
# from the wide bottom-plate sheet (met3.3d).
CAPM_SPACE = 268
WIDE_M3_SPACE = 80

VIA2 = 28               # half of a via2 tile
PAD3 = 34               # metal 3 past a via2 centre
VIA3 = 32               # half of a via3 tile
PAD4 = 40               # metal 4 past a via3 centre
VIA4 = 118              # half of a via4 tile
PAD5 = 142              # metal 5 past a via4 centre
STRAP5 = 160            # half of a metal 5 strap
STRAP1 = 30             # half of a ring-to-ring metal 1 strap
M2_OVER_VIA1 = 17       # metal 2 past a via1 on two adjacent sides (m2.5)
RISER = 30              # half of a metal 2 riser
BUS = 80                # metal 2 bus height
VIA4_REACH = 760        # via4 centre out from its MIM column
SHEET_LIFT = 300        # MIM sheet above the vss band

# ring to ring, in internal units
GAP_WELL = 2 * units(NWELL_OVERLAP_UM)      # n-well rings whose wells meet
GAP_WELL_TAP = 200
GAP_TAP = 80
GAP_BUS = 300


def centred(reach, pitch):
    """Positions at pitch, mirrored about x = 0, within reach of it."""
    count = 2 * reach // pitch + 1
    first = -(count - 1) * pitch // 2
    return [first + index * pitch for index in range(count)]


@dataclass(frozen=True)
class Island:
    name: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Row:
    """Single-finger kit devices in one row, mirrored about x = 0, in a ring of their own.

    below and above are the rail levels under and over the row, nearest first, each a
    tuple of nets whose spans do not overlap.
    """

    device: str
    w: float
    l: float
    islands: tuple
    below: tuple
    above: tuple

    @property
    def rail(self):
        return DEVICES[self.device]["rail"]

    def layout(self):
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
        lowest = min(bottom for bottom, _ in rails.values())
        highest = max(top for _, top in rails.values())
        reach_x = gate_half + DIFF_REACH + WELL_REACH_X
        inner = (centres[0] - reach_x - RING_MARGIN, lowest - RING_MARGIN,
                 centres[-1] + reach_x + RING_MARGIN,
                 max(highest, diff_top + DEVICE_REACH_TOP) + RING_MARGIN)
        return {"centres": centres, "diff": (diff_bottom, diff_top), "pad": pad,
                "stripe": gate_half + STRIPE_OFFSET, "rails": rails, "inner": inner}

    def guard(self):
        return guardring.around(DEVICES[self.device]["ring"], *self.layout()["inner"])


@dataclass(frozen=True)
class Placed:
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

    @property
    def name(self):
        return "vco_stage_startup" if self.startup else "vco_stage"

    def primitives(self):
        design = self.design
        return [design.source_pair, design.switch_p, design.switch_n, design.sink_pair,
                design.varactor, design.mim]

    def rows(self):
        stage = self.design["stage"]
        cross_p = Row("pfet_01v8", stage["cross_p"]["w"], stage["cross_p"]["l"],
                      (Island("crosspa", "outb", "outa", "vdd"), Island("crosspb", "outa", "outb", "vdd")),
                      below=(("vdd",), ("outb",), ("outa",)), above=(("outa", "outb"),))
        cross_n = Row("nfet_01v8", stage["cross_n"]["w"], stage["cross_n"]["l"],
                      (Island("crossna", "outb", "outa", "vss"), Island("crossnb", "outa", "outb", "vss")),
                      below=(("vss",), ("outb",), ("outa",)), above=(("outa", "outb"),))
        start = stage["startup"]
        startup = Row("nfet_01v8", start["w"], start["l"],
                      (Island("startb", "startmid", "outb", "vss"),
                       Island("starta", "outa", "outa", "startmid"),
                       Island("dummya", "outb", "vss", "dummymid"),
                       Island("dummyb", "dummymid", "vss", "vss")),
                      below=(("vss",), ("startmid", "dummymid"), ("outa", "outb")),
                      above=(("outa", "vss"), ("outb",)))
        return {"cross_p": cross_p, "cross_n": cross_n, "startup": startup}

    def drawn(self):
        rows = self.rows()
        if not self.startup:
            del rows["startup"]
        return rows

    def subcells(self):
        return self.primitives() + [row.guard()[0] for row in self.drawn().values()]

    def spice(self):
        from angler.blocks.vco import stage as stage_netlist

        parts = [f"* {self.name}: the stage and the library cells that it places"]
        parts += [cell.spice() for cell in self.primitives()]
        parts.append(stage_netlist(self.design, self.startup)[1])
        return "\n".join(parts)

    # floorplan
    def plan(self):
        """Every ring of the stage from the top down, with the y of its origin."""
        design = self.design
        rows = self.rows()
        stack = [
            ("source", design.source_pair, {"ga": "vbp", "gb": "vbp", "da": "pa", "db": "pb",
                                            "s": "vdd", "vdd": "vdd"}),
            ("switch_p", design.switch_p, {"ga": "ina", "gb": "inb", "da": "outa", "db": "outb",
                                           "sa": "pa", "sb": "pb", "vdd": "vdd"}),
            ("cross_p", rows["cross_p"], {}),
            ("cross_n", rows["cross_n"], {}),
            ("startup", rows["startup"], {}),
            ("switch_n", design.switch_n, {"ga": "ina", "gb": "inb", "da": "outa", "db": "outb",
                                           "sa": "na", "sb": "nb", "vss": "vss"}),
            ("sink", design.sink_pair, {"ga": "vbn", "gb": "vbn", "da": "na", "db": "nb",
                                        "s": "vss", "vss": "vss"}),
            ("varactor", design.varactor, {"vf": "vf", "a": "outa", "b": "outb", "vss": "vss"}),
        ]
        gaps = {"switch_p": GAP_WELL, "cross_p": GAP_WELL, "cross_n": GAP_WELL_TAP,
                "startup": GAP_TAP, "switch_n": GAP_TAP, "sink": GAP_BUS, "varactor": GAP_BUS}

        # the top of the source ring at y = 0
        placed = {}
        top = 0
        for key, item, nets in stack:
            ring, origin = item.guard()
            top -= gaps.get(key, 0)
            y = top - origin[1] - ring.outer[3]
            box = (origin[0], origin[1] + y, origin[0] + ring.outer[2], top)
            placed[key] = Placed(item, nets, y, box)
            top = box[1]
        return placed

    def mim_x(self):
        """Origin of the MIM cell that centres its two active columns on x = 0."""
        pitch_x = self.design.mim.layout()["pitch"][0]
        return -3 * pitch_x // 2

    def track_x(self, net):
        """Centre of a net's track, signed by its side."""
        mim = self.design.mim.layout()
        pitch_x = mim["pitch"][0]
        capm = self.mim_x() + 3 * pitch_x + mim["half_w"]
        sheet = max(-(self.mim_x() + mim["sheet"][0]), self.mim_x() + mim["sheet"][2])
        first = max(capm + CAPM_SPACE, sheet + WIDE_M3_SPACE) + PAD3
        first += -first % 10
        return SIDE[net] * (first + TRACK[net] * TRACK_PITCH)

    def half_width(self):
        return abs(self.track_x("pa")) + PAD3 + EDGE_MARGIN

    def script(self, mag_dir, gds_path):
        placed = self.plan()
        half = self.half_width()
        gds_dir = Path(gds_path).parent
        script = Script(self.name, subcell_gds=[gds_dir / f"{cell.name}.gds" for cell in self.subcells()])
        reach = {}
        labels = {}

        def to_track(net, bottom, top, start):
            """Carry a rail at its own height from start out to its track."""
            track = self.track_x(net)
            if track < 0:
                script.paint("metal2", track - PAD3, bottom, start, top)
            else:
                script.paint("metal2", start, bottom, track + PAD3, top)
            middle = (bottom + top) // 2
            script.paint("via2", track - VIA2, middle - VIA2, track + VIA2, middle + VIA2)
            script.paint("metal3", track - PAD3, middle - PAD3, track + PAD3, middle + PAD3)

            # widen the partner track alike, to keep metal 3 a mirror image
            script.paint("metal3", -track - PAD3, middle - PAD3, -track + PAD3, middle + PAD3)

            low, high = reach.get(net, (middle, middle))
            reach[net] = (min(low, middle), max(high, middle))

        def ring_x(entry):
            ring, origin = entry.item.guard()
            return origin[0], origin[0] + ring.outer[2]

        def onto_band(x_band, bottom, top):
            """A via1 onto a ring's side band, whose middle is x_band."""
            middle = (bottom + top) // 2
            script.paint("via1", x_band - VIA, middle - VIA, x_band + VIA, middle + VIA)

        band = units(guardring.GuardRing.width)

        # library pairs, each side's rails carried out from the centre line
        for key in ("source", "switch_p", "switch_n", "sink"):
            entry = placed[key]
            cell = entry.item
            script.place(cell.name, 0, entry.y)
            left, right = ring_x(entry)
            for port, (bottom, top) in cell.layout()["rails"].items():
                net = entry.nets[port]
                bottom += entry.y
                top += entry.y
                if net in SIDE:
                    to_track(net, bottom, top, 0)
                elif port == "s":
                    # joined sources onto both side bands of the ring
                    script.paint("metal2", left, bottom, right, top)
                    onto_band(left + band // 2, bottom, top)
                    onto_band(right - band // 2, bottom, top)
                elif port in ("ga", "gb"):
                    side = -1 if port == "ga" else 1
                    riser = side * (right + 2 * RISER)
                    script.paint("metal2", min(0, riser) - RISER, bottom, max(0, riser) + RISER, top)

            # A pair's side b drain rail sits a rail pitch lower than side a's, right above
            # the body rail. Side a's body rail is filled up to the same distance below its
            # drain rail, to keep both outputs' coupling to vdd and vss alike.
            rails = cell.layout()["rails"]
            body = rails["vdd" if "vdd" in rails else "vss"]
            gap = rails["db"][0] - body[1]
            script.paint("metal2", left, body[1] + entry.y, -RAIL_GAP, rails["da"][0] - gap + entry.y)

        # drawn rows
        for key, row in self.drawn().items():
            labels.update(self.draw_row(script, row, placed[key].y, to_track, onto_band))

        # varactor, its halves out to the output tracks
        entry = placed["varactor"]
        varactor = entry.item
        script.place(varactor.name, 0, entry.y)
        varactor_geometry = varactor.layout()
        for half_name, (bottom, top) in varactor_geometry["rails"].items():
            to_track(entry.nets[half_name], bottom + entry.y, top + entry.y, 0)

        # buses: vbp over the stage, vbn and vf between the rings of the bias pairs
        buses = {}
        stage_top_ring = placed["source"].box[3]
        buses["vbp"] = (stage_top_ring + 200, stage_top_ring + 200 + BUS)
        for net, upper, lower in (("vbn", "switch_n", "sink"), ("vf", "sink", "varactor")):
            middle = (placed[upper].box[1] + placed[lower].box[3]) // 2
            buses[net] = (middle - BUS // 2, middle + BUS // 2)
        for bottom, top in buses.values():
            script.paint("metal2", -half, bottom, half, top)

        # gate risers of the bias pairs up to their buses
        for net, key in (("vbp", "source"), ("vbn", "sink")):
            entry = placed[key]
            left, right = ring_x(entry)
            rails = entry.item.layout()["rails"]
            for port, riser in (("ga", left - 2 * RISER), ("gb", right + 2 * RISER)):
                script.paint("metal2", riser - RISER, rails[port][0] + entry.y, riser + RISER, buses[net][1])

        # vf riser from the varactor's gate bar through its ring
        pad = varactor_geometry["pad"]
        middle = (pad[1] + pad[3]) // 2 + placed["varactor"].y
        script.paint("metal1", -VIA, middle - VIA - 6, VIA, middle + VIA + 6)
        script.paint("via1", -VIA, middle - VIA, VIA, middle + VIA)
        script.paint("metal2", -VIA - M2_OVER_VIA1, middle - VIA - M2_OVER_VIA1, VIA + M2_OVER_VIA1,
                     buses["vf"][1])

        # vdd along the top band of the source ring, vss along the bottom band of the varactor ring
        vdd_band = (stage_top_ring - band, stage_top_ring)
        script.paint("metal1", -half, vdd_band[0], half, vdd_band[1])
        bottom = placed["varactor"].box[1]
        vss_band = (bottom, bottom + band)
        script.paint("metal1", -half, vss_band[0], half, vss_band[1])
        script.paint("metal2", -half, vss_band[0], half, vss_band[1])
        middle = bottom + band // 2
        for x in centred(half - 200, 200):
            script.paint("via1", x - VIA, middle - VIA, x + VIA, middle + VIA)

        # fill the vss band up under the varactor's a rail
        rails = varactor_geometry["rails"]
        gap = rails["b"][0] + placed["varactor"].y - vss_band[1]
        fill = (self.track_x("outa") + PAD3, vss_band[1], -RAIL_GAP,
                rails["a"][0] + placed["varactor"].y - gap)
        for layer in ("metal1", "metal2"):
            script.paint(layer, *fill)

        # rings of one net joined down the centre line, and the p-side wells bridged
        drawn = self.drawn()
        for group in (("source", "switch_p", "cross_p"),
                      ("cross_n", "startup", "switch_n", "sink", "varactor")):
            group = [key for key in group if key in placed and (key not in self.rows() or key in drawn)]
            for upper, lower in zip(group, group[1:]):
                top = placed[upper].box[1] + band
                script.paint("metal1", -STRAP1, placed[lower].box[3] - band, STRAP1, top)
        grow = units(NWELL_OVERLAP_UM)
        for upper, lower in (("source", "switch_p"), ("switch_p", "cross_p")):
            narrow = min(placed[upper].box[2], placed[lower].box[2]) + grow
            script.paint("nwell", -narrow, placed[lower].box[3], narrow, placed[upper].box[1])

        # MIM load over the sink and the varactor, its sheet bridged down onto the vss band
        mim = self.design.mim
        mim_geometry = mim.layout()
        pitch_x = mim_geometry["pitch"][0]
        sheet = mim_geometry["sheet"]
        mim_x = self.mim_x()
        mim_y = vss_band[1] + SHEET_LIFT - sheet[1]
        script.place(mim.name, mim_x, mim_y)
        sheet_left = mim_x + sheet[0]
        sheet_right = mim_x + sheet[2]
        script.paint("metal3", sheet_left, vss_band[0], sheet_right, mim_y + sheet[1] + 10)
        middle = vss_band[0] + band // 2
        for x in centred(min(-sheet_left, sheet_right) - 200, 400):
            script.paint("via2", x - VIA2, middle - VIA2, x + VIA2, middle + VIA2)

        # mirror the sheet's right reach on the left, beside outa's track
        script.paint("metal3", -sheet_right, vss_band[0], sheet_left, mim_y + sheet[3])

        # top plates out to the output tracks on metal 5 and 4
        y = mim_y + mim_geometry["strap_top"] - STRAP5
        for column, net in ((1, "outa"), (2, "outb")):
            side = SIDE[net]
            column_x = mim_x + column * pitch_x
            via4_x = column_x + side * VIA4_REACH
            track = self.track_x(net)
            script.paint("metal5", min(column_x - STRAP5, via4_x - PAD5), y - STRAP5,
                         max(column_x + STRAP5, via4_x + PAD5), y + STRAP5)
            script.paint("via4", via4_x - VIA4, y - VIA4, via4_x + VIA4, y + VIA4)
            script.paint("metal4", min(via4_x, track) - PAD4, y - PAD4, max(via4_x, track) + PAD4, y + PAD4)
            script.paint("via3", track - VIA3, y - VIA3, track + VIA3, y + VIA3)
            script.paint("metal3", track - PAD3, y - VIA3 - 6, track + PAD3, y + VIA3 + 6)
            low, high = reach[net]
            reach[net] = (min(low, y), max(high, y))

        # side channels, the stage's ring nets running to the top edge
        stage_top = buses["vbp"][1] + 100
        for net in ("outa", "outb", "ina", "inb"):
            low, _ = reach[net]
            reach[net] = (low, stage_top - PAD3)

        # run both tracks of a pair over the same span
        for first, second in (("outa", "outb"), ("ina", "inb"), ("pa", "pb"), ("na", "nb")):
            span = (min(reach[first][0], reach[second][0]), max(reach[first][1], reach[second][1]))
            reach[first] = reach[second] = span

        for net, (low, high) in reach.items():
            x = self.track_x(net)
            script.paint("metal3", x - TRACK_HALF, low - PAD3, x + TRACK_HALF, high + PAD3)

        # inner nets named on their tracks and rails
        for net in ("pa", "pb", "na", "nb"):
            x = self.track_x(net)
            middle = sum(reach[net]) // 2
            script.label(net, "metal3", x - TRACK_HALF, middle - TRACK_HALF, x + TRACK_HALF, middle + TRACK_HALF)
        for net, box in labels.items():
            script.label(net, "metal2", *box)

        # ports
        for index, net in enumerate(PORTS, start=1):
            use = {"vdd": "power", "vss": "ground"}.get(net, "signal")
            if net in SIDE:
                x = self.track_x(net)
                script.port(net, "metal3", x - TRACK_HALF, stage_top - 200, x + TRACK_HALF, stage_top,
                            use=use, index=index)
            elif net in buses:
                bottom, top = buses[net]
                script.port(net, "metal2", -half, bottom, -half + 200, top, use=use, index=index)
            else:
                bottom, top = vdd_band if net == "vdd" else vss_band
                script.port(net, "metal1", -half, bottom, -half + 200, top, use=use, index=index)

        script.finish(mag_dir, gds_path)
        return script.text()

    def draw_row(self, script, row, y0, to_track, onto_band):
        """Draw a row at y0 with its rails and ring; returns label boxes of its local nets."""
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
            left, right = (island.source, island.drain) if x < 0 else (island.drain, island.source)
            stripe(script, x - offset, diff_bottom, rails[(left, "below")], spans, (left, "below"))
            stripe(script, x + offset, diff_bottom, rails[(right, "below")], spans, (right, "below"))
            stripe(script, x, pad_low, rails[(island.gate, "above")], spans, (island.gate, "above"))

        # rails: the ring's own net onto the ring, side nets out to their tracks
        ring, origin = row.guard()
        band = units(ring.width)
        left_band = origin[0] + band // 2
        right_band = origin[0] + ring.outer[2] - band // 2
        labels = {}
        for (net, where), (bottom, top) in rails.items():
            low, high = spans[(net, where)]
            level = row.below if where == "below" else row.above
            alone = next(len(nets) == 1 for nets in level if net in nets)
            if net == row.rail:
                x1 = origin[0] if alone or low < 0 else low - VIA
                x2 = origin[0] + ring.outer[2] if alone or high > 0 else high + VIA
                script.paint("metal2", x1, bottom, x2, top)
                if x1 == origin[0]:
                    onto_band(left_band, bottom, top)
                if x2 == origin[0] + ring.outer[2]:
                    onto_band(right_band, bottom, top)
            elif net in SIDE:
                to_track(net, bottom, top, high + VIA if SIDE[net] < 0 else low - VIA)
            else:
                script.paint("metal2", low - VIA, bottom, high + VIA, top)
                labels[net] = (low - VIA, bottom, low + VIA, top)

        script.place(ring.name, origin[0], origin[1] + y0)
        return labels
