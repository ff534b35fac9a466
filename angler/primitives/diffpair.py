# Pseudo-differential pair

from dataclasses import dataclass

from angler.primitives.base import DEVICES, FetCell, tag
from angler.primitives.guardring import tap_strip
from angler.primitives.mirror import DEVICE_REACH_TOP
from angler.primitives.wiring import (RAIL_GAP, RAIL_HEIGHT, RAIL_PITCH, RING_MARGIN, STRIPE_HALF,
                                      VIA, stripe)
from angler.tcl import Script, units

ARRANGEMENTS = {"ab": "interdigitated", "abba": "common-centroid"}

# Geometry of a one-finger kit device (internal units): the diffusion reaches
# L/2 + 58 from the gate centre, and each source or drain stripe sits L/2 + 29 out.
DIFF_REACH = 58
STRIPE_OFFSET = 29
DIFF_SPACING = 56       # 0.27 um rule, rounded up to the 0.01 um grid
WELL_REACH_X = 40       # generator's n-well past a pfet's diffusion
STRIP_HALF = 60         # tap strip under the body rail, 0.6 um high
NWELL_OVER_TAP = 36     # n-well past an n-tap (0.18 um)
STRIP_VIA_PITCH = 200
VIA_PITCH_MIN = 86       # a via1 tile and the 0.17 um between two (via.2)


@dataclass(frozen=True)
class DiffPair(FetCell):
    """Two matched devices with their own gates and drains and no tail device.

    w is the total width of one side, split into fingers of w / fingers, and each
    finger is a diffusion island of its own. With joined sources the two sides
    share port s, otherwise each has its own source port.
    """

    device: str
    w: float
    l: float
    fingers: int
    arrangement: str = "ab"
    joined: bool = False
    dummies: int = 1
    current_ua: float = 20.0
    strip: bool = False

    prefix = "diffpair"

    def __post_init__(self):
        if self.device not in DEVICES:
            raise ValueError(f"diffpair device must be one of {sorted(DEVICES)}, not {self.device!r}")
        if self.arrangement not in ARRANGEMENTS:
            raise ValueError(f"diffpair arrangement must be one of {sorted(ARRANGEMENTS)}, "
                             f"not {self.arrangement!r}")
        if self.fingers < 1 or int(self.fingers) != self.fingers:
            raise ValueError("diffpair fingers must be a positive integer")
        if self.arrangement == "abba" and self.fingers % 2:
            raise ValueError("a common-centroid diffpair needs an even number of fingers a side")
        if self.l < 0.15:
            raise ValueError("diffpair L must be 0.15 um or more")
        if units(self.l) % 2:
            raise ValueError("diffpair L must be on the 0.01 um grid")
        if self.finger_w < 0.42:
            raise ValueError("diffpair fingers must be 0.42 um wide or more")
        units(self.finger_w)
        if self.dummies < 0:
            raise ValueError("diffpair dummies must not be negative")
        if self.current_ua <= 0:
            raise ValueError("diffpair design current must be positive")

    @property
    def name(self):
        sources = "_cs" if self.joined else ""
        tap = "_st" if self.strip else ""
        return (f"diffpair_{self.polarity}_w{tag(self.w)}_l{tag(self.l)}_f{self.fingers}"
                f"_{self.arrangement}{sources}_d{self.dummies}{tap}")

    def subcells(self):
        return [] if self.strip else super().subcells()

    @property
    def ports(self):
        sources = ["s"] if self.joined else ["sa", "sb"]
        return ["ga", "gb", "da", "db", *sources, self.rail]

    def source(self, side):
        return "s" if self.joined else f"s{side}"

    def order(self):
        """Side of each island along the row, dummies as None."""
        if self.arrangement == "ab":
            active = ["a", "b"] * self.fingers
        else:
            active = ["a", "b", "b", "a"] * (self.fingers // 2)
        return [None] * self.dummies + active + [None] * self.dummies

    def fets(self):
        """Every island as (kind, drain, gate, source), left to right."""
        fets = []
        for side in self.order():
            if side is None:
                fets.append(("dummy", self.rail, self.rail, self.rail))
            else:
                fets.append(("active", f"d{side}", f"g{side}", self.source(side)))
        return fets

    def layout(self):
        """Geometry of the row, rails and ring in internal units."""
        spec = DEVICES[self.device]
        gate_half = units(self.l) // 2
        pitch = 2 * (gate_half + DIFF_REACH) + DIFF_SPACING
        count = len(self.order())
        centres = [(2 * index - count + 1) * pitch // 2 for index in range(count)]
        half_w = units(self.finger_w) // 2
        diff_bottom = -half_w + spec["offset"]
        diff_top = units(self.finger_w) - half_w + spec["offset"]
        pad = (diff_top + spec["pad"][0], diff_top + spec["pad"][1])

        # sources nearest the row, then drains, then the body rail that meets the ring
        below = (["s"] if self.joined else ["sa", "sb"]) + ["da", "db", self.rail]
        above = ["ga", "gb"]
        rails = {}
        for index, net in enumerate(below):
            top = diff_bottom - RAIL_GAP - index * RAIL_PITCH
            rails[net] = (top - RAIL_HEIGHT, top)
        for index, net in enumerate(above):
            bottom = pad[1] + RAIL_GAP + index * RAIL_PITCH
            rails[net] = (bottom, bottom + RAIL_HEIGHT)

        reach_x = gate_half + DIFF_REACH + WELL_REACH_X
        top = max(rails["gb"][1], diff_top + DEVICE_REACH_TOP)
        inner = (centres[0] - reach_x - RING_MARGIN,
                 rails[self.rail][0] - RING_MARGIN,
                 centres[-1] + reach_x + RING_MARGIN,
                 top + RING_MARGIN)
        found = {"centres": centres, "diff": (diff_bottom, diff_top), "pad": pad,
                 "stripe": gate_half + STRIPE_OFFSET, "rails": rails, "inner": inner}

        # a tap strip under the body rail in place of the ring, and the cell's outline
        body = (rails[self.rail][0] + rails[self.rail][1]) // 2
        found["strip"] = (centres[0] - reach_x, body - STRIP_HALF, centres[-1] + reach_x, body + STRIP_HALF)
        grow = NWELL_OVER_TAP if self.rail == "vdd" else 0
        found["nwell"] = (found["strip"][0] - grow, found["strip"][1] - grow,
                          found["strip"][2] + grow, diff_top + DEVICE_REACH_TOP)
        found["box"] = (found["strip"][0] - grow, found["strip"][1] - grow, found["strip"][2] + grow, top)
        return found

    def rail_spans(self):
        """The x span of the metal 2 of each rail but the body rail, as script() draws it."""
        geometry = self.layout()
        offset = geometry["stripe"]
        xs = {}
        for (kind, drain, gate, source), x in zip(self.fets(), geometry["centres"]):
            if kind == "dummy":
                continue
            left, right = (source, drain) if (x < 0) != self.strip else (drain, source)
            for net, at in ((left, x - offset), (right, x + offset), (gate, x)):
                xs.setdefault(net, []).append(at)
        return {net: (min(found) - VIA, max(found) + VIA) for net, found in xs.items()}

    def script(self, mag_dir, gds_path):
        geometry = self.layout()
        spec = DEVICES[self.device]
        centres = geometry["centres"]
        diff_bottom, diff_top = geometry["diff"]
        pad_low, pad_high = geometry["pad"]
        offset = geometry["stripe"]
        rails = geometry["rails"]
        if self.strip:
            ring_x1, _, ring_x2, _ = geometry["strip"]
        else:
            ring, ring_origin = self.guard()
            ring_x1 = ring_origin[0]
            ring_x2 = ring_origin[0] + ring.outer[2]
        script = Script(self.name, subcell_paths=[mag_dir])
        spans = {}

        # islands, mirrored about the centre line so that the halves route alike
        for (kind, drain, gate, source), x in zip(self.fets(), centres):
            script.gencell(spec["kit"], {
                "w": self.finger_w, "l": self.l, "nf": 1, "guard": 0,
                "topc": 1, "botc": 0, "full_metal": 1,
            }, x, 0)
            if kind == "dummy":
                # tie gate, source and drain together and down to the body rail
                script.paint("metal1", x - offset - STRIPE_HALF, diff_top,
                             x + offset + STRIPE_HALF, pad_high)
                stripe(script, x - offset, diff_bottom, rails[self.rail], spans, self.rail)
                stripe(script, x + offset, diff_bottom, rails[self.rail], spans, self.rail)
                continue
            left, right = (source, drain) if (x < 0) != self.strip else (drain, source)
            stripe(script, x - offset, diff_bottom, rails[left], spans, left)
            stripe(script, x + offset, diff_bottom, rails[right], spans, right)
            stripe(script, x, pad_low, rails[gate], spans, gate)

        # rails; the body rail runs out to the ring on both sides, or along the strip
        band = units(0.6) if self.strip else units(ring.width)
        for net, (bottom, top) in rails.items():
            if net == self.rail:
                centre = (bottom + top) // 2
                if self.strip:
                    vias = centred_vias(ring_x1 + VIA + 60, ring_x2 - VIA - 60)
                else:
                    vias = (ring_x1 + band // 2, ring_x2 - band // 2)
                for x in vias:
                    script.paint("via1", x - VIA, centre - VIA, x + VIA, centre + VIA)
                script.paint("metal2", ring_x1, bottom, ring_x2, top)
                spans.setdefault(net, (ring_x1 + band, ring_x1 + band))
            else:
                low, high = spans[net]
                script.paint("metal2", low - VIA, bottom, high + VIA, top)

        # guard ring, or a tap strip with the n-well over the whole row
        if self.strip:
            tap_strip(script, spec["ring"], *geometry["strip"])
            if self.rail == "vdd":
                script.paint("nwell", *geometry["nwell"])
        else:
            script.place(ring.name, *ring_origin)

        # ports on the rails
        for net in self.ports:
            bottom, top = rails[net]
            low, _ = spans[net]
            use = {"vss": "ground", "vdd": "power"}.get(net, "signal")
            script.port(net, "metal2", low - VIA, bottom, low + VIA, top, use=use)

        script.finish(mag_dir, gds_path)
        return script.text()


def centred_vias(low, high, pitch=STRIP_VIA_PITCH):
    """Via centres from low to high at pitch or closer, spread evenly and with both ends;
    one via in the middle where the two ends would lie closer than two vias may."""
    if high - low < VIA_PITCH_MIN:
        return [(low + high) // 2]
    count = max(2, -(-(high - low) // pitch) + 1)
    return [low + index * (high - low) // (count - 1) for index in range(count)]
