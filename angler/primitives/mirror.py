# Current mirror with dummies

from dataclasses import dataclass

from angler.primitives.base import DEVICES, FetCell, tag
from angler.primitives.wiring import (RAIL_GAP, RAIL_HEIGHT, RAIL_PITCH, RING_MARGIN, STRIPE_HALF,
                                      VIA, stripe)
from angler.tcl import Script, units

CONTACT_PITCH = 58      # added to L for the finger pitch
DEVICE_REACH_X = 91     # well and implant past the outer stripes
DEVICE_REACH_TOP = 100
DEVICE_REACH_BOTTOM = 62


def interleave(reference, output):
    """Order of drain slots along the row, symmetric where the counts allow."""
    if reference % 2 == 0 and output % 2 == 0:
        half = spread(reference // 2, output // 2)
        return half + half[::-1]
    if reference % 2 and output % 2 == 0:
        half = spread(reference // 2, output // 2)
        return half + ["ref"] + half[::-1]
    if output % 2 and reference % 2 == 0:
        half = spread(reference // 2, output // 2)
        return half + ["out"] + half[::-1]
    return spread(reference, output)


def spread(reference, output):
    """Reference slots placed evenly among output slots."""
    total = reference + output
    order = ["out"] * total
    for index in range(reference):
        order[(2 * index + 1) * total // (2 * reference)] = "ref"
    return order


@dataclass(frozen=True)
class Mirror(FetCell):
    """A diode-connected reference and a 1:ratio output in one row under a common gate.

    w is the total width of the reference device, split into fingers of w / fingers.
    Drains are shared by pairs of fingers, so fingers must be even.
    """

    device: str
    w: float
    l: float
    fingers: int
    ratio: int
    dummies: int = 1
    current_ua: float = 10.0

    prefix = "mirror"

    def __post_init__(self):
        if self.device not in DEVICES:
            raise ValueError(f"mirror device must be one of {sorted(DEVICES)}, not {self.device!r}")
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError("mirror fingers must be even, because finger pairs share a drain")
        if self.ratio < 1 or int(self.ratio) != self.ratio:
            raise ValueError("mirror ratio must be a positive integer")
        if self.l < 0.5:
            raise ValueError("mirror L must be 0.5 um or more, where the generator keeps gate pads on top")
        if units(self.l) % 2:
            raise ValueError("mirror L must be on the 0.01 um grid")
        units(self.finger_w)
        if self.dummies < 0:
            raise ValueError("mirror dummies must not be negative")

    @property
    def name(self):
        return (f"mirror_{self.polarity}_w{tag(self.w)}_l{tag(self.l)}"
                f"_f{self.fingers}_r{self.ratio}_d{self.dummies}")

    @property
    def gates(self):
        return 2 * self.dummies + self.fingers * (1 + self.ratio)

    def terminals(self):
        """Net of each source and drain terminal along the row, left to right.

        The active row runs drain, source, drain and so on, with an output drain at
        each end. Every source is then shared by exactly two active fingers, so
        the contact resistance under each source is the same for reference and
        output. With a source at each end, the end fingers would see half the
        source drop of the inner ones, which showed as a 1 % ratio error after
        extraction at 0.5 um fingers.
        """
        active = self.fingers * (1 + self.ratio)
        slots = interleave(self.fingers // 2, (self.ratio * self.fingers - 2) // 2)
        nets = [self.rail] * (self.gates + 1)
        nets[self.dummies] = nets[self.dummies + active] = "out"
        for index, slot in enumerate(slots):
            nets[self.dummies + 2 * (index + 1)] = slot
        return nets

    def fets(self):
        """Every finger as (kind, drain, gate, source), left to right."""
        nets = self.terminals()
        fets = []
        for index in range(self.gates):
            left, right = nets[index], nets[index + 1]
            if not self.dummies <= index < self.gates - self.dummies:
                fets.append(("dummy", left, self.rail, right))
            elif left == self.rail:
                fets.append(("active", right, "ref", left))
            else:
                fets.append(("active", left, "ref", right))
        return fets

    def layout(self):
        """Geometry of the row, rails and ring in internal units."""
        spec = DEVICES[self.device]
        pitch = units(self.l) + CONTACT_PITCH
        half_w = units(self.finger_w) // 2
        diff_bottom = -half_w + spec["offset"]
        diff_top = units(self.finger_w) - half_w + spec["offset"]
        terminals = [(index * 2 - self.gates) * pitch // 2 for index in range(self.gates + 1)]
        gates = [(terminals[i] + terminals[i + 1]) // 2 for i in range(self.gates)]
        rails = {}
        for index, net in enumerate((self.rail, "ref", "out")):
            top = diff_bottom - RAIL_GAP - index * RAIL_PITCH
            rails[net] = (top - RAIL_HEIGHT, top)
        inner = (terminals[0] - DEVICE_REACH_X - RING_MARGIN,
                 rails["out"][0] - RING_MARGIN,
                 terminals[-1] + DEVICE_REACH_X + RING_MARGIN,
                 diff_top + DEVICE_REACH_TOP + RING_MARGIN)
        return {"pitch": pitch, "diff": (diff_bottom, diff_top), "terminals": terminals,
                "gates": gates, "rails": rails, "inner": inner, "pad": spec["pad"]}

    def script(self, mag_dir, gds_path):
        geometry = self.layout()
        spec = DEVICES[self.device]
        nets = self.terminals()
        terminals = geometry["terminals"]
        gates = geometry["gates"]
        diff_bottom, diff_top = geometry["diff"]
        pad_low, pad_high = diff_top + geometry["pad"][0], diff_top + geometry["pad"][1]
        pad_half = units(self.l) // 2 - 4
        ring, ring_origin = self.guard()
        script = Script(self.name, subcell_paths=[mag_dir])

        # device row
        script.gencell(spec["kit"], {
            "w": self.finger_w, "l": self.l, "nf": self.gates, "guard": 0,
            "topc": 1, "botc": 0, "full_metal": 1,
        }, 0, 0)

        # common gate bar, tied to the reference drains
        first, last = self.dummies, self.gates - self.dummies - 1
        script.paint("metal1", gates[first] - pad_half, pad_low, gates[last] + pad_half, pad_high)
        for index, net in enumerate(nets):
            if net == "ref":
                x = terminals[index]
                script.paint("metal1", x - STRIPE_HALF, diff_top, x + STRIPE_HALF, pad_high)

        # dummy gates tied to the outer terminals
        if self.dummies:
            left, right = terminals[0], terminals[-1]
            script.paint("metal1", left - STRIPE_HALF, diff_top, left + STRIPE_HALF, pad_high)
            script.paint("metal1", left - STRIPE_HALF, pad_low,
                         gates[self.dummies - 1] + pad_half, pad_high)
            script.paint("metal1", right - STRIPE_HALF, diff_top, right + STRIPE_HALF, pad_high)
            script.paint("metal1", gates[self.gates - self.dummies] - pad_half, pad_low,
                         right + STRIPE_HALF, pad_high)

        # stripes down to their rails
        spans = {}
        for index, net in enumerate(nets):
            x = terminals[index]
            stripe(script, x, diff_bottom, geometry["rails"][net], spans, net)

        # rails; the source rail runs out to the ring on both sides
        ring_x1 = ring_origin[0]
        ring_x2 = ring_origin[0] + ring.outer[2]
        band = units(ring.width)
        for net, (bottom, top) in geometry["rails"].items():
            low, high = spans[net]
            if net == self.rail:
                low, high = ring_x1, ring_x2
                centre = (bottom + top) // 2
                for x in (ring_x1 + band // 2, ring_x2 - band // 2):
                    script.paint("via1", x - VIA, centre - VIA, x + VIA, centre + VIA)
                script.paint("metal2", low, bottom, high, top)
            else:
                script.paint("metal2", low - VIA, bottom, high + VIA, top)

        # guard ring
        script.place(ring.name, *ring_origin)

        # ports on the rails
        for net in ("ref", "out", self.rail):
            bottom, top = geometry["rails"][net]
            low, _ = spans[net]
            use = {"vss": "ground", "vdd": "power"}.get(net, "signal")
            script.port(net, "metal2", low - VIA, bottom, low + VIA, top, use=use)

        script.finish(mag_dir, gds_path)
        return script.text()
