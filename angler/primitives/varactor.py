# Varactor pair

from dataclasses import dataclass

from angler.primitives.base import TEMPLATES, Ringed, tag
from angler.primitives.guardring import tap_strip
from angler.primitives.wiring import (RAIL_GAP, RAIL_HEIGHT, RAIL_PITCH, RING_MARGIN, STRIPE_HALF, VIA,
                                      stripe)
from angler.tcl import Script, units

KIT = "sky130_fd_pr__cap_var_lvt"

# Geometry of the kit generator's one-finger varactor with the gate pad on top, in
# internal units about its origin, read off its output for L of 0.36 um and more.
# The kit's W runs along y.
WELL_REACH_X = 133      # n-well past each side of the gate
WELL_BOTTOM = -77       # n-well edge past -W/2
PAD_BOTTOM = 17         # gate pad metal 1 past +W/2
PAD_TOP = 63
PAD_INSET = 4           # gate pad metal 1 inside each side of the gate
CONTACT_REACH_X = 91    # well contact metal 1 past each side of the gate
CONTACT_BOTTOM = -3     # well contact metal 1 past -W/2 and +W/2
CONTACT_TOP = -27

# The generator's well covers the gate pad poly by only 15 nm, so each well is
# drawn again up to 0.15 um past the poly (varac.5).
WELL_TOP = 103

# n-wells of different nets must be 1.27 um apart
WELL_SPACE = 254
STRIP_HALF = 60


@dataclass(frozen=True)
class Varactor(Ringed):
    """Two cap_var_lvt halves with a common gate, each half on its own well net.

    The devices of the two halves alternate along one row, with dummies at both ends.
    Every device sits in its own n-well.
    """

    w: float
    l: float
    devices: int = 1
    dummies: int = 1
    strip: bool = False

    prefix = "varactor"
    ring = "ptap"
    rail = "vss"

    def __post_init__(self):
        if self.w < 1.0:
            raise ValueError("varactor W must be 1 um or more, the kit generator's floor (it raises a "
                             "narrower gate to 1 um)")
        if self.l < 0.36:
            raise ValueError("varactor L must be 0.36 um or more, where the generator keeps the gate pad on the gate")
        for value in (self.w, self.l):
            if units(value) % 2:
                raise ValueError(f"varactor W and L must be on the 0.01 um grid, not {value}")
        if self.devices < 1 or int(self.devices) != self.devices:
            raise ValueError("varactor devices per half must be a positive integer")
        if self.dummies < 0 or int(self.dummies) != self.dummies:
            raise ValueError("varactor dummies must be a whole number, not negative")

    @property
    def name(self):
        tap = "_st" if self.strip else ""
        return f"varactor_w{tag(self.w)}_l{tag(self.l)}_n{self.devices}_d{self.dummies}{tap}"

    def subcells(self):
        return [] if self.strip else super().subcells()

    @property
    def slots(self):
        return 2 * (self.devices + self.dummies)

    def order(self):
        """Half of each device along the row, left to right: a, b or dummy."""
        active = ["a", "b"] * self.devices
        return ["dummy"] * self.dummies + active + ["dummy"] * self.dummies

    def varactors(self):
        """Every device as (kind, gate, well), left to right."""
        found = []
        for half in self.order():
            if half == "dummy":
                found.append(("dummy", self.rail, self.rail))
            else:
                found.append(("active", "vf", half))
        return found

    def layout(self):
        """Geometry of the row, rails and ring in internal units."""
        half_w = units(self.w) // 2
        half_l = units(self.l) // 2
        pitch = 2 * (half_l + WELL_REACH_X) + WELL_SPACE
        centres = [(2 * index - self.slots + 1) * pitch // 2 for index in range(self.slots)]
        well = (-half_l - WELL_REACH_X, -half_w + WELL_BOTTOM,
                half_l + WELL_REACH_X, half_w + WELL_TOP)
        contact = (-half_l - CONTACT_REACH_X, -half_w + CONTACT_BOTTOM,
                   half_l + CONTACT_REACH_X, half_w + CONTACT_TOP)
        pad = (-half_l + PAD_INSET, half_w + PAD_BOTTOM, half_l - PAD_INSET, half_w + PAD_TOP)
        rails = {}
        for index, net in enumerate(("a", "b")):
            top = well[1] - RAIL_GAP - index * RAIL_PITCH
            rails[net] = (top - RAIL_HEIGHT, top)
        inner = (centres[0] + well[0] - RING_MARGIN,
                 rails["b"][0] - RING_MARGIN,
                 centres[-1] + well[2] + RING_MARGIN,
                 well[3] + RING_MARGIN)

        # a tap strip below the rails in place of the ring, and the cell's outline
        strip_top = rails["b"][0] - RAIL_GAP
        strip = (centres[0] + well[0], strip_top - 2 * STRIP_HALF, centres[-1] + well[2], strip_top)
        return {"centres": centres, "well": well, "contact": contact,
                "pad": pad, "rails": rails, "inner": inner, "strip": strip,
                "box": (strip[0], strip[1], strip[2], well[3])}

    def rail_spans(self):
        """The x span of the metal 2 of each half's rail, as script() draws it."""
        geometry = self.layout()
        spans = {}
        for x, half in zip(geometry["centres"], self.order()):
            if half != "dummy":
                low, high = spans.get(half, (x, x))
                spans[half] = (min(low, x), max(high, x))
        return {half: (low - VIA, high + VIA) for half, (low, high) in spans.items()}

    def script(self, mag_dir, gds_path):
        geometry = self.layout()
        centres = geometry["centres"]
        well = geometry["well"]
        contact = geometry["contact"]
        pad = geometry["pad"]
        order = self.order()
        script = Script(self.name, subcell_paths=[mag_dir])

        # device row
        for x in centres:
            script.gencell(KIT, {
                "w": self.w, "l": self.l, "nf": 1, "guard": 0,
                "topc": 1, "botc": 0, "full_metal": 1,
            }, x, 0)
            script.paint("nwell", x + well[0], well[1], x + well[2], well[3])

        # common gate bar over the active pads
        active = [x for x, half in zip(centres, order) if half != "dummy"]
        script.paint("metal1", active[0] + pad[0], pad[1], active[-1] + pad[2], pad[3])

        # dummy gates down to their own well contacts
        dummies = [x for x, half in zip(centres, order) if half == "dummy"]
        for x in dummies:
            script.paint("metal1", x + pad[0], 0, x + pad[2], pad[3])

        # dummy wells out to the ring on either side, or down to the strip
        if self.strip:
            strip = geometry["strip"]
            for x in dummies:
                script.paint("metal1", x - STRIPE_HALF, strip[1], x + STRIPE_HALF, contact[3])
        elif self.dummies:
            ring, ring_origin = self.guard()
            ring_left = ring_origin[0]
            ring_right = ring_origin[0] + ring.outer[2]
            inner_left = dummies[self.dummies - 1] + contact[2]
            inner_right = dummies[self.dummies] + contact[0]
            script.paint("metal1", ring_left, contact[1], inner_left, contact[3])
            script.paint("metal1", inner_right, contact[1], ring_right, contact[3])

        # well stripes down to their rails
        spans = {}
        for x, half in zip(centres, order):
            if half == "dummy":
                continue
            stripe(script, x, 0, geometry["rails"][half], spans, half)

        # well rails
        for half, (bottom, top) in geometry["rails"].items():
            low, high = spans[half]
            script.paint("metal2", low - VIA, bottom, high + VIA, top)

        # guard ring, or a tap strip
        if self.strip:
            tap_strip(script, self.ring, *geometry["strip"])
        else:
            ring, ring_origin = self.guard()
            script.place(ring.name, *ring_origin)

        # ports
        middle = (active[0] + active[-1]) // 2
        script.port("vf", "metal1", middle - VIA, pad[1], middle + VIA, pad[3])
        for half in ("a", "b"):
            bottom, top = geometry["rails"][half]
            low, high = spans[half]
            centre = (low + high) // 2
            script.port(half, "metal2", centre - VIA, bottom, centre + VIA, top)
        if self.strip:
            _, bottom, _, top = geometry["strip"]
        else:
            ring, ring_origin = self.guard()
            bottom, top = ring_origin[1], ring_origin[1] + units(ring.width)
            script.paint("metal1", middle - VIA, bottom, middle + VIA, top)
        script.port(self.rail, "metal1", middle - VIA, bottom, middle + VIA, top, use="ground")

        script.finish(mag_dir, gds_path)
        return script.text()

    def spice(self):
        return TEMPLATES.get_template("varactor.spice.j2").render(cell=self, kit=KIT)
