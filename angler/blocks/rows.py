# Cells of mirrored rows of single-finger kit devices, wired on metal 2 rails and metal 3 tracks

from dataclasses import dataclass

from angler.primitives.base import DEVICES
from angler.primitives.diffpair import DIFF_REACH, DIFF_SPACING, NWELL_OVER_TAP, STRIPE_OFFSET, WELL_REACH_X, centred_vias
from angler.primitives.guardring import tap_strip
from angler.primitives.mirror import DEVICE_REACH_TOP
from angler.primitives.wiring import RAIL_GAP, RAIL_HEIGHT, RAIL_PITCH, VIA, stripe

STRIP_HALF = 60
VIA2 = 28               # half of a via2 tile
PAD3 = 34               # metal 3 past a via2 centre
TRACK_HALF = 30
STRAP_HALF = 50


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
    rail, which lies over the tap strip. body, where given, is the net of the strip and of
    the n-well of a pfet row in place of the supply.
    """

    device: str
    w: float
    l: float
    islands: tuple
    below: tuple
    above: tuple
    drains_out: bool = False
    body: str = None

    @property
    def rail(self):
        return self.body or DEVICES[self.device]["rail"]

    @property
    def in_nwell(self):
        return DEVICES[self.device]["ring"] == "nwell"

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
        grow = NWELL_OVER_TAP if self.in_nwell else 0
        highest = max(top for _, top in rails.values())
        return {"centres": centres, "diff": (diff_bottom, diff_top), "pad": pad,
                "stripe": gate_half + STRIPE_OFFSET, "rails": rails, "strip": strip,
                "nwell": (strip[0] - grow, strip[1] - grow, strip[2] + grow, diff_top + DEVICE_REACH_TOP),
                "box": (strip[0] - grow, strip[1] - grow, strip[2] + grow, max(highest, diff_top + DEVICE_REACH_TOP))}


# rows apart: alike wells, then an n-well region beside p-substrate
GAP_ALIKE = 60
GAP_WELLS = 100


@dataclass(frozen=True)
class Placed:
    key: str
    item: object
    nets: dict
    y: int
    box: tuple


def well(item):
    """n where the item's devices sit in an n-well (pfet rows and pairs), p otherwise."""
    if isinstance(item, Row):
        return "n" if item.in_nwell else "p"
    return "n" if getattr(item, "rail", None) == "vdd" else "p"


def stack(items, top=0):
    """Place items from the top down, each (key, item, nets) with item.layout()["box"];
    rows of alike wells lie GAP_ALIKE apart, others GAP_WELLS."""
    placed = {}
    previous = None
    for key, item, nets in items:
        box = item.layout()["box"]
        if previous is not None:
            top -= GAP_ALIKE if well(previous) == well(item) else GAP_WELLS
        y = top - box[3]
        placed[key] = Placed(key, item, nets, y, (box[0], box[1] + y, box[2], top))
        top = box[1] + y
        previous = item
    return placed


WELL_SPACE = 254        # n-wells closer than 1.27 um must be one well (nwell.2a)


def join_wells(script, placed, shift=0):
    """Fill the gap between the n-wells of two pfet rows placed one above the other where
    they lie closer than WELL_SPACE, over the width that both share; both are on vdd."""
    entries = list(placed.values())
    for upper, lower in zip(entries, entries[1:]):
        if not all(isinstance(entry.item, Row) and entry.item.rail == "vdd" for entry in (upper, lower)):
            continue
        top_well = upper.item.layout()["nwell"]
        low_well = lower.item.layout()["nwell"]
        bottom, top = low_well[3] + lower.y + shift, top_well[1] + upper.y + shift
        if top - bottom < WELL_SPACE:
            script.paint("nwell", max(top_well[0], low_well[0]), bottom, min(top_well[2], low_well[2]), top)


class Wiring:
    """The rails, tracks and supply straps of one cell, in internal units.

    tracks gives the x of the metal 3 track of each net that leaves a row, and straps
    the x of the supply straps, which run at x and -x. half is the cell's half width.
    """

    def __init__(self, script, tracks, straps, half):
        self.script = script
        self.tracks = tracks
        self.straps = straps
        self.half = half
        self.reach = {}
        self.supply = {net: [] for net in straps}
        self.labels = {}
        self.edges = []         # (net, bottom, top, sides) of each supply rail that reaches an edge

    def to_track(self, net, bottom, top, span):
        """Carry a rail that spans span at its own height out to its track."""
        script = self.script
        track = self.tracks[net]
        script.paint("metal2", min(span[0], track - PAD3), bottom, max(span[1], track + PAD3), top)
        middle = (bottom + top) // 2
        script.paint("via2", track - VIA2, middle - VIA2, track + VIA2, middle + VIA2)
        script.paint("metal3", track - PAD3, middle - PAD3, track + PAD3, middle + PAD3)
        low, high = self.reach.get(net, (middle, middle))
        self.reach[net] = (min(low, middle), max(high, middle))

    def across(self, net, bottom, top, side=None):
        """A supply rail across the cell onto both straps of its net, or out to the one on side."""
        script = self.script
        sides = (-1, 1) if side is None else (side,)
        x1 = -self.half if -1 in sides else self.straps[net] // 2
        x2 = self.half if 1 in sides else -self.straps[net] // 2
        script.paint("metal2", x1, bottom, x2, top)
        middle = (bottom + top) // 2
        for sign in sides:
            x = sign * self.straps[net]
            script.paint("via2", x - VIA2, middle - VIA2, x + VIA2, middle + VIA2)
        self.supply[net].append(middle)
        self.edges.append((net, bottom, top, sides))

    def tracks_down(self, pairs=()):
        """Paint every track over its reach; each pair of nets takes the span of both."""
        for first, second in pairs:
            span = (min(self.reach[first][0], self.reach[second][0]),
                    max(self.reach[first][1], self.reach[second][1]))
            self.reach[first] = self.reach[second] = span
        for net, (low, high) in self.reach.items():
            x = self.tracks[net]
            self.script.paint("metal3", x - TRACK_HALF, low - PAD3, x + TRACK_HALF, high + PAD3)

    def name_nets(self, tracked=()):
        """Label each net of tracked on its track at the middle of its reach, and each local
        net on its metal 2 rail, so that the nets that the schematic names keep their names."""
        for net in tracked:
            x, (low, high) = self.tracks[net], self.reach[net]
            middle = (low + high) // 2
            self.script.label(net, "metal3", x - TRACK_HALF, middle - TRACK_HALF, x + TRACK_HALF,
                              middle + TRACK_HALF)
        for net, box in self.labels.items():
            self.script.label(net, "metal2", *box)

    def straps_down(self, top=None, to_top=()):
        """Paint the supply straps over the rails they reach, up to top for the nets in to_top."""
        for net, x in self.straps.items():
            low, high = min(self.supply[net]), max(self.supply[net]) + PAD3
            if net in to_top:
                high = top
            for side in (-1, 1):
                self.script.paint("metal3", side * x - STRAP_HALF, low - PAD3, side * x + STRAP_HALF, high)

    def draw_row(self, row, y0):
        """Draw a row at y0 with its rails and tap strip; returns label boxes of its local nets."""
        script = self.script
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
            if net == row.rail and where == "below":
                x1, y1, x2, y2 = geometry["strip"]
                middle = (bottom + top) // 2
                for x in centred_vias(x1 + VIA + 60, x2 - VIA - 60):
                    script.paint("via1", x - VIA, middle - VIA, x + VIA, middle + VIA)
            if net in self.straps:
                if alone:
                    self.across(net, bottom, top)
                else:
                    side = 1 if low > 0 else -1
                    script.paint("metal2", low - VIA, bottom, high + VIA, top)
                    self.across(net, bottom, top, side)
            elif net in self.tracks:
                self.to_track(net, bottom, top, (low - VIA, high + VIA))
            else:
                script.paint("metal2", low - VIA, bottom, high + VIA, top)
                labels[net] = (low - VIA, bottom, low + VIA, top)

        # tap strip, and the n-well of a pfet row
        x1, y1, x2, y2 = geometry["strip"]
        tap_strip(script, spec["ring"], x1, y1 + y0, x2, y2 + y0)
        if row.in_nwell:
            nx1, ny1, nx2, ny2 = geometry["nwell"]
            script.paint("nwell", nx1, ny1 + y0, nx2, ny2 + y0)
        self.labels.update(labels)
        return labels

