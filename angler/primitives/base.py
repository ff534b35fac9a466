# Primitive base

from pathlib import Path

import jinja2

from angler.tcl import GRID_UM

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("angler", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def tag(value):
    """A size as it appears in a cell name: 0.5 -> 0p5, 2.0 -> 2."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


class Primitive:
    prefix = ""
    ring = None

    @property
    def name(self):
        raise NotImplementedError

    def subcells(self):
        """Primitives that this cell places, built before it."""
        return []

    def script(self, mag_dir, gds_path):
        raise NotImplementedError

    def spice(self):
        raise NotImplementedError

    def area_um2(self, gds_dir="build/gds"):
        """Bounding-box area of the built layout, read from its GDS."""
        import klayout.db as kdb

        path = Path(gds_dir) / f"{self.name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is not built; run make first")
        layout = kdb.Layout()
        layout.read(str(path))
        cell = layout.cell(self.name)
        if cell is None:
            raise ValueError(f"{path} holds no cell {self.name}")
        box = cell.dbbox()
        return box.width() * box.height()


# Geometry of the kit generator's device with gate contacts on top (internal
# units, read off its output): the diffusion centre sits below the origin, and
# the gate pads lie above the diffusion.
DEVICES = {
    "nfet_01v8": {"kit": "sky130_fd_pr__nfet_01v8", "rail": "vss", "ring": "ptap",
                  "offset": -31, "pad": (32, 78)},
    "pfet_01v8": {"kit": "sky130_fd_pr__pfet_01v8", "rail": "vdd", "ring": "nwell",
                  "offset": -36, "pad": (41, 87)},
}


class Ringed(Primitive):
    """A cell whose layout() names the inner box of its own guard ring."""

    def guard(self):
        """The ring placed around the cell, and its origin."""
        from angler.primitives import guardring

        return guardring.around(self.ring, *self.layout()["inner"])

    def subcells(self):
        return [self.guard()[0]]


class FetCell(Ringed):
    """A cell of fingers of one kit MOS device, w split over fingers, body on the rail."""

    @property
    def finger_w(self):
        return round(self.w / self.fingers, 3)

    @property
    def ring(self):
        return DEVICES[self.device]["ring"]

    @property
    def rail(self):
        return DEVICES[self.device]["rail"]

    @property
    def polarity(self):
        return self.device[0]

    def spice(self):
        kit = DEVICES[self.device]["kit"]
        return TEMPLATES.get_template(f"{self.prefix}.spice.j2").render(cell=self, kit=kit)


def to_um(value_units):
    return value_units * GRID_UM
