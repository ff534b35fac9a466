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


def to_um(value_units):
    return value_units * GRID_UM
