# Guard ring

from dataclasses import dataclass

from angler.primitives.base import TEMPLATES, Primitive, tag
from angler.tcl import Script, units

KINDS = {
    # kind: tap layer, tap contact, port, port use
    "ptap": ("psd", "psc", "vss", "ground"),
    "nwell": ("nsd", "nsc", "vdd", "power"),
}

# tap contact inset from the band edges, and n-well reach past the n-tap
CONTACT_INSET_UM = 0.17
NWELL_OVERLAP_UM = 0.2


@dataclass(frozen=True)
class GuardRing(Primitive):
    """A closed tap ring around an inner box, contacted up to metal 1."""

    kind: str
    inner_width: float
    inner_height: float
    width: float = 0.6

    prefix = "guardring"

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"guard ring kind must be ptap or nwell, not {self.kind!r}")
        if self.width < 2 * CONTACT_INSET_UM + 0.17:
            raise ValueError(f"guard ring width {self.width} um leaves no room for a contact")
        for value in (self.inner_width, self.inner_height, self.width):
            units(value)

    @property
    def ring(self):
        return self.kind

    @property
    def net(self):
        return KINDS[self.kind][2]

    @property
    def name(self):
        return (f"guardring_{self.kind}_{tag(self.inner_width)}x{tag(self.inner_height)}"
                f"_w{tag(self.width)}")

    @property
    def outer(self):
        """Outer tap box in internal units, origin at its lower left."""
        band = units(self.width)
        return (0, 0, units(self.inner_width) + 2 * band, units(self.inner_height) + 2 * band)

    def bands(self, inset=0):
        """The four sides of the ring, each shrunk across by inset."""
        band = units(self.width)
        _, _, right, top = self.outer
        return [
            (inset, inset, right - inset, band - inset),
            (inset, top - band + inset, right - inset, top - inset),
            (inset, inset, band - inset, top - inset),
            (right - band + inset, inset, right - inset, top - inset),
        ]

    def draw(self, script):
        tap, contact, _, _ = KINDS[self.kind]
        inset = units(CONTACT_INSET_UM)

        # well under an n-tap ring
        if self.kind == "nwell":
            grow = units(NWELL_OVERLAP_UM)
            x1, y1, x2, y2 = self.outer
            script.paint("nwell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)

        # tap, local interconnect and metal 1 bands
        for band in self.bands():
            script.paint(tap, *band)
            script.paint("locali", *band)
            script.paint("metal1", *band)

        # contacts down the middle of each band
        for band in self.bands(inset):
            script.paint(contact, *band)
        for band in self.bands(inset):
            script.paint("viali", *band)

    def script(self, mag_dir, gds_path):
        script = Script(self.name)
        self.draw(script)
        _, _, use = KINDS[self.kind][1:]
        band = units(self.width)
        script.port(self.net, "metal1", 0, 0, band, band, use=use)
        script.finish(mag_dir, gds_path)
        return script.text()

    def spice(self):
        return TEMPLATES.get_template("guardring.spice.j2").render(cell=self)


def around(kind, x1, y1, x2, y2, width=0.6):
    """A ring whose inner box is (x1, y1, x2, y2) in internal units, and its origin there.

    The inner box is widened to the 0.01 um grid so that the ring's name stays short.
    """
    step = 2
    x1 -= x1 % step
    y1 -= y1 % step
    x2 += -x2 % step
    y2 += -y2 % step
    ring = GuardRing(kind, round((x2 - x1) * 0.005, 3), round((y2 - y1) * 0.005, 3), width)
    band = units(width)
    return ring, (x1 - band, y1 - band)


def tap_strip(script, kind, x1, y1, x2, y2):
    """A straight band of tap, contacted through local interconnect to metal 1.

    The n-tap needs an n-well around it, which the caller paints with the devices it taps.
    """
    tap, contact, _, _ = KINDS[kind]
    inset = units(CONTACT_INSET_UM)
    for layer in (tap, "locali", "metal1"):
        script.paint(layer, x1, y1, x2, y2)
    for layer in (contact, "viali"):
        script.paint(layer, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
