# VCO latch and buffer layouts

from angler.blocks.rows import PAD3, STRAP_HALF, TRACK_HALF, Island, Row, Wiring, join_wells, stack
from angler.blocks.stage import render
from angler.primitives.base import Primitive
from angler.tcl import Script

LATCH_PORTS = ("a", "b", "q", "qb", "vdd", "vss")
BUFFER_PORTS = ("a", "b", "out", "vdd", "vss")

# Metal 3 tracks, q's side on the left, in internal units. The latch's q side holds the
# reset and pull-up stacks that b and an drive, and its qb side the mirror image.
TRACK = {"q": -240, "b": -400, "an": -560, "qb": 240, "a": 400, "bn": 560,
         "drive1": -720, "out": 720}
STRAPS = {"vss": 880, "vdd": 1040}
EDGE_MARGIN = 60
TOP_MARGIN = 100
BUS = 80


def half_width():
    return STRAPS["vdd"] + STRAP_HALF + EDGE_MARGIN


def ports(script, wiring, names, top):
    """Signal ports on their tracks at the top edge, vdd and vss on the rails at the left edge."""
    half = wiring.half
    for index, net in enumerate(names, start=1):
        use = {"vdd": "power", "vss": "ground"}.get(net, "signal")
        if net in wiring.tracks:
            x = wiring.tracks[net]
            script.port(net, "metal3", x - TRACK_HALF, top - 200, x + TRACK_HALF, top, use=use, index=index)
        else:
            middle = wiring.supply[net][0]
            script.port(net, "metal2", -half, middle - BUS // 2, -half + 200, middle + BUS // 2,
                        use=use, index=index)


class Latch(Primitive):
    """The buffer's set-reset latch, and the dummy load of the other stages, from kit devices."""

    name = "vco_latch"
    ring = None

    def __init__(self, design):
        self.design = design

    def subcells(self):
        return []

    def rows(self):
        buffer = self.design["buffer"]
        invert, latch, pull, keeper = (buffer["latch_inverter"], buffer["latch"], buffer["latch_p"],
                                       buffer["keeper"])
        return [
            ("keeper_p", Row("pfet_01v8", keeper["wp"], keeper["l"],
                             (Island("keeppq", "q", "qb", "vdd"), Island("keeppqb", "qb", "q", "vdd")),
                             below=(("q", "qb"), ("vdd",)), above=(("qb",), ("q",)))),
            ("pull", Row("pfet_01v8", pull["w"], pull["l"],
                         (Island("pullb", "pullmid", "b", "vdd"), Island("pulla", "q", "an", "pullmid"),
                          Island("pullbb", "qb", "bn", "pullbmid"), Island("pullba", "pullbmid", "a", "vdd")),
                         below=(("pullmid", "pullbmid"), ("q", "qb"), ("vdd",)),
                         above=(("an", "bn"), ("b", "a")))),
            ("invert_p", Row("pfet_01v8", invert["wp"], invert["l"],
                             (Island("invertpa", "an", "a", "vdd"), Island("invertpb", "bn", "b", "vdd")),
                             below=(("an", "bn"), ("vdd",)), above=(("a",), ("b",)))),
            ("invert_n", Row("nfet_01v8", invert["wn"], invert["l"],
                             (Island("invertna", "an", "a", "vss"), Island("invertnb", "bn", "b", "vss")),
                             below=(("an", "bn"), ("vss",)), above=(("a",), ("b",)))),
            ("set_reset", Row("nfet_01v8", latch["w"], latch["l"],
                              (Island("reseta", "resetmid", "an", "vss"), Island("resetb", "q", "b", "resetmid"),
                               Island("seta", "qb", "a", "setmid"), Island("setb", "setmid", "bn", "vss")),
                              below=(("resetmid", "setmid"), ("q", "qb"), ("vss",)),
                              above=(("b", "a"), ("an", "bn")))),
            ("keeper_n", Row("nfet_01v8", keeper["wn"], keeper["l"],
                             (Island("keepnq", "q", "qb", "vss"), Island("keepnqb", "qb", "q", "vss")),
                             below=(("q", "qb"), ("vss",)), above=(("qb",), ("q",)))),
        ]

    def plan(self, top=0):
        return stack([(key, row, {}) for key, row in self.rows()], top)

    def outline(self):
        """The cell's box about its origin, in internal units."""
        half = half_width()
        return (-half, min(entry.box[1] for entry in self.plan().values()) - TOP_MARGIN, half, TOP_MARGIN)

    def spice(self):
        return render("vco_latch.spice.j2", self.design)

    def draw(self, script, wiring, top=0):
        """Draw the rows below top; returns the lowest y drawn."""
        placed = self.plan(top)
        for entry in placed.values():
            wiring.draw_row(entry.item, entry.y)
        join_wells(script, placed)
        return min(entry.box[1] for entry in placed.values())

    def script(self, mag_dir, gds_path):
        script = Script(self.name)
        wiring = Wiring(script, {net: TRACK[net] for net in ("q", "an", "b", "qb", "bn", "a")}, STRAPS,
                        half_width())
        # a and b run the whole height, so that a cell above or below can reach them
        bottom = self.draw(script, wiring) - TOP_MARGIN
        top = TOP_MARGIN
        wiring.straps_down(top, to_top=("vdd", "vss"))
        for net in ("q", "qb"):
            low, _ = wiring.reach[net]
            wiring.reach[net] = (low, top - PAD3)
        for net in ("a", "b"):
            wiring.reach[net] = (bottom + PAD3, top - PAD3)
        wiring.tracks_down((("q", "qb"), ("a", "b"), ("an", "bn")))
        # the input inverters' outputs, inner nets, named on their tracks
        wiring.name_nets(("an", "bn"))
        ports(script, wiring, LATCH_PORTS, top)
        # kept for the block that places this cell
        self.wiring = wiring
        script.finish(mag_dir, gds_path)
        return script.text()


class Buffer(Primitive):
    """The latch cell with the two inverters to out in rows above it."""

    name = "vco_buffer"
    ring = None

    def __init__(self, design):
        self.design = design
        self.latch = Latch(design)

    def subcells(self):
        return [self.latch]

    def rows(self):
        first, second = self.design["buffer"]["inverters"]
        return [
            ("second_p", Row("pfet_01v8", second["wp"], second["l"], (Island("inverterp2", "out", "drive1", "vdd"),),
                             below=(("out",), ("vdd",)), above=(("drive1",),))),
            ("first_p", Row("pfet_01v8", first["wp"], first["l"], (Island("inverterp1", "drive1", "q", "vdd"),),
                            below=(("drive1",), ("vdd",)), above=(("q",),))),
            ("first_n", Row("nfet_01v8", first["wn"], first["l"], (Island("invertern1", "drive1", "q", "vss"),),
                            below=(("drive1",), ("vss",)), above=(("q",),))),
            ("second_n", Row("nfet_01v8", second["wn"], second["l"], (Island("invertern2", "out", "drive1", "vss"),),
                             below=(("out",), ("vss",)), above=(("drive1",),))),
        ]

    def spice(self):
        return "\n".join([self.latch.spice(), render("vco_buffer.spice.j2", self.design)])

    def frame(self):
        """The inverter rows placed above the latch, the shift that lifts them clear of it,
        and the cell's top edge, about an origin at the latch's top edge."""
        placed = stack([(key, row, {}) for key, row in self.rows()], top=0)
        bottom = min(entry.box[1] for entry in placed.values()) - 2 * TOP_MARGIN
        shift = -bottom
        top = max(entry.box[3] for entry in placed.values()) + shift + TOP_MARGIN
        return placed, shift, top

    def outline(self):
        half = half_width()
        return (-half, self.latch.outline()[1] - TOP_MARGIN, half, self.frame()[2])

    def script(self, mag_dir, gds_path):
        from pathlib import Path

        gds_dir = Path(gds_path).parent
        script = Script(self.name, subcell_gds=[gds_dir / f"{self.latch.name}.gds"])
        wiring = Wiring(script, {net: TRACK[net] for net in ("q", "drive1", "out", "a", "b")}, STRAPS,
                        half_width())
        # the latch below, its top edge at y = 0, with its ports at that edge
        latch_top = 0
        script.place(self.latch.name, 0, latch_top - TOP_MARGIN)
        placed, shift, top = self.frame()
        for entry in placed.values():
            wiring.draw_row(entry.item, entry.y + shift)
        join_wells(script, placed, shift)
        for net in ("vdd", "vss"):
            wiring.supply[net].append(latch_top - PAD3)
        wiring.straps_down(top, to_top=("vdd",))
        wiring.reach["q"] = (latch_top - PAD3, wiring.reach["q"][1])
        for net in ("a", "b", "out"):
            low = wiring.reach[net][0] if net in wiring.reach else latch_top - PAD3
            wiring.reach[net] = (low, top - PAD3)
        wiring.tracks_down((("a", "b"),))
        # the first inverter's output, an inner net, named on its track
        wiring.name_nets(("drive1",))
        ports(script, wiring, BUFFER_PORTS, top)
        # kept for the block that places this cell
        self.wiring = wiring
        script.finish(mag_dir, gds_path)
        return script.text()
