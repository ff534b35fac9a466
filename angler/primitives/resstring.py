# Resistor string

from dataclasses import dataclass

from angler.primitives.base import TEMPLATES, Ringed, tag
from angler.primitives.wiring import RING_MARGIN, VIA
from angler.tcl import Script, units

# The kit draws res_xhigh_po at these widths only, each with its own model
WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
MIN_LENGTH = 0.5

# Geometry of the kit generator's unit about its origin, in internal units, read
# off its output. The body runs along y and is 0.16 um shorter than l, and each
# end is a 2.16 um poly contact with a metal 1 pad over it.
BODY_SHORTER = 16       # body end short of l/2
HEAD = 432              # poly contact length past the body
PAD_BOTTOM = 5          # pad metal 1 past the body end
PAD_TOP = 426
PAD_INSET = 10          # pad metal 1 inside each side of the unit


@dataclass(frozen=True)
class ResString(Ringed):
    """res_xhigh_po units of one size in a row of parallel strips, joined in series by metal 1.

    Unit k lies between ports t{k} and t{k+1}. The joints alternate between the top and
    bottom ends of the strips, and every joint is a port. Dummy units at each end have
    both ends on the ring.
    """

    w: float
    l: float
    units: int
    dummies: int = 1
    pitch: float = 0.84

    prefix = "resstring"
    ring = "ptap"
    rail = "vss"

    def __post_init__(self):
        if self.w not in WIDTHS:
            raise ValueError(f"res_xhigh_po width must be one of {sorted(WIDTHS)} um, not {self.w}")
        if self.l < MIN_LENGTH:
            raise ValueError(f"res_xhigh_po length must be {MIN_LENGTH} um or more, not {self.l}")
        if units(self.l) % 2 or units(self.pitch) % 2:
            raise ValueError("unit length and pitch must be on the 0.01 um grid")
        if self.units < 1 or int(self.units) != self.units:
            raise ValueError("a string must hold a positive whole number of units")
        if self.dummies < 0 or int(self.dummies) != self.dummies:
            raise ValueError("dummies must be a whole number, not negative")
        if self.pitch <= self.w:
            raise ValueError(f"pitch {self.pitch} um must exceed the unit width {self.w} um")

    @property
    def name(self):
        return (f"resstring_w{tag(self.w)}_l{tag(self.l)}_n{self.units}_d{self.dummies}"
                f"_p{tag(self.pitch)}")

    @property
    def kit(self):
        return f"sky130_fd_pr__res_xhigh_po_{WIDTHS[self.w]}"

    @property
    def ports(self):
        return [f"t{index}" for index in range(self.units + 1)]

    def resistors(self):
        """Every unit as (kind, first end, second end), left to right."""
        found = [("dummy", self.rail, self.rail)] * self.dummies
        for index in range(self.units):
            found.append(("active", f"t{index}", f"t{index + 1}"))
        return found + [("dummy", self.rail, self.rail)] * self.dummies

    def joints(self):
        """Each port as (name, first unit, last unit, end), units counted among the active ones.

        End 'bottom' or 'top' is the end of the strips where the port lies.
        """
        found = []
        for index in range(self.units + 1):
            end = "bottom" if index % 2 == 0 else "top"
            first = max(index - 1, 0)
            last = min(index, self.units - 1)
            found.append((f"t{index}", first, last, end))
        return found

    def layout(self):
        """Geometry of the row and ring in internal units."""
        pitch = units(self.pitch)
        slots = self.units + 2 * self.dummies
        centres = [(2 * index - slots + 1) * pitch // 2 for index in range(slots)]
        half_w = units(self.w) // 2
        body = units(self.l) // 2 - BODY_SHORTER
        pads = {"top": (body + PAD_BOTTOM, body + PAD_TOP),
                "bottom": (-body - PAD_TOP, -body - PAD_BOTTOM)}
        reach = body + HEAD
        inner = (centres[0] - half_w - RING_MARGIN, -reach - RING_MARGIN,
                 centres[-1] + half_w + RING_MARGIN, reach + RING_MARGIN)
        return {"centres": centres, "half_w": half_w, "pads": pads, "inner": inner}

    def script(self, mag_dir, gds_path):
        geometry = self.layout()
        centres = geometry["centres"]
        pad_half = geometry["half_w"] - PAD_INSET
        pads = geometry["pads"]
        ring, ring_origin = self.guard()
        active = centres[self.dummies:self.dummies + self.units]
        script = Script(self.name, subcell_paths=[mag_dir])

        # unit row
        for x in centres:
            script.gencell(self.kit, {"w": self.w, "l": self.l, "nx": 1, "guard": 0}, x, 0)

        # joints and end ports
        label = min(VIA, pad_half)
        for name, first, last, end in self.joints():
            bottom, top = pads[end]
            left = active[first] - pad_half
            right = active[last] + pad_half
            script.paint("metal1", left, bottom, right, top)
            middle = (active[first] + active[last]) // 2
            script.port(name, "metal1", middle - label, bottom, middle + label, top)

        # dummy ends out to the ring on either side
        band = units(ring.width)
        ring_left = ring_origin[0]
        ring_right = ring_origin[0] + ring.outer[2]
        if self.dummies:
            inner_left = centres[self.dummies - 1] + pad_half
            inner_right = centres[-self.dummies] - pad_half
            for bottom, top in pads.values():
                script.paint("metal1", ring_left, bottom, inner_left, top)
                script.paint("metal1", inner_right, bottom, ring_right, top)

        # guard ring and its port
        script.place(ring.name, *ring_origin)
        ring_bottom = ring_origin[1]
        script.port(self.rail, "metal1", -VIA, ring_bottom, VIA, ring_bottom + band, use="ground")

        script.finish(mag_dir, gds_path)
        return script.text()

    def spice(self):
        return TEMPLATES.get_template("resstring.spice.j2").render(cell=self)
