# MIM capacitor array

from dataclasses import dataclass

from angler.primitives.base import TEMPLATES, Primitive, tag
from angler.tcl import Script, units

KIT = "sky130_fd_pr__cap_mim_m3_1"
GROUPINGS = {"one": "one", "columns": "col"}

# Geometry of the kit generator's one-unit capacitor in internal units about the
# centre of its mimcap, read off its output. The generator's origin lies right of
# that centre, because the bottom-plate contact sits on the right.
GENERATOR_SHIFT = 146   # generator origin right of the cap centre
PLATE_INSET = 39        # metal 4 top plate inside the cap edge
BOTTOM_SURROUND = 40    # metal 3 past the cap on the left, top and bottom
BOTTOM_REACH = 332      # metal 3 past the right cap edge, under the contact
STRIP_LEFT = 232        # bottom-plate contact metal 4 past the right cap edge
STRIP_RIGHT = 328
STRIP_REACH_Y = 28      # contact metal 4 past the cap top and bottom

# Units abut along x, where the next top plate sits 0.415 um from the contact
# metal 4 (0.4 um near wide metal 4, met4.5b). Rows are 1.2 um apart, which leaves
# room for a via4 between two top plates.
ROW_GAP = 240
SPINE_HALF = 52         # metal 4 spine joining the top plates of a column
VIA4_HALF = 118         # 1.18 um via4 with its metal 4 enclosure
STRAP_HALF = 160        # 1.6 um metal 5 strap (met5.1)
TIE_HALF = 50           # metal 4 tie from a dummy top plate to its contact
TIE_OVERLAP = 20

# The straps reach 2.5 um past the top of the metal 3 sheet, where the top ports sit,
# so that a strap of a one-row array still meets the metal 5 area rule (met5.4).
PORT_REACH = 500
PORT_HEIGHT = 320


@dataclass(frozen=True)
class MimArray(Primitive):
    """Rows by columns of equal cap_mim_m3_1 units on one metal 3 bottom plate.

    With dummies, one ring of dummy units surrounds the active ones, each with its
    top plate tied to the bottom plate.
    """

    w: float
    l: float
    rows: int
    columns: int
    dummies: bool = True
    grouping: str = "columns"

    prefix = "mimarray"

    def __post_init__(self):
        for value in (self.w, self.l):
            if not 2.0 <= value <= 30.0:
                raise ValueError(f"MIM unit W and L must lie from 2 to 30 um, the kit generator's range, not {value}")
            if units(value) % 2:
                raise ValueError(f"MIM unit W and L must be on the 0.01 um grid, not {value}")
        for count in (self.rows, self.columns):
            if isinstance(count, bool) or int(count) != count or count < 1:
                raise ValueError(f"MIM array rows and columns must be positive integers, not {count}")
        if self.dummies not in (True, False):
            raise ValueError(f"MIM array dummies must be true or false, not {self.dummies!r}")
        if self.grouping not in GROUPINGS:
            raise ValueError(f"MIM array grouping must be one of {tuple(GROUPINGS)}, not {self.grouping!r}")

    @property
    def name(self):
        return (f"mimarray_w{tag(self.w)}_l{tag(self.l)}_r{self.rows}_c{self.columns}"
                f"_d{int(self.dummies)}_{GROUPINGS[self.grouping]}")

    @property
    def margin(self):
        return 1 if self.dummies else 0

    def tops(self):
        """Top-plate ports, one per group, left to right."""
        if self.grouping == "one":
            return ["t"]
        return [f"t{column}" for column in range(self.columns)]

    def ports(self):
        return self.tops() + ["b"]

    @property
    def units_per_group(self):
        return self.rows * self.columns // len(self.tops())

    def units(self):
        """Every unit as (column, row, kind, top net), column by column from the lower left."""
        found = []
        for column in range(self.columns + 2 * self.margin):
            for row in range(self.rows + 2 * self.margin):
                active_column = column - self.margin
                active = (0 <= active_column < self.columns and 0 <= row - self.margin < self.rows)
                if not active:
                    found.append((column, row, "dummy", "b"))
                elif self.grouping == "one":
                    found.append((column, row, "active", "t"))
                else:
                    found.append((column, row, "active", f"t{active_column}"))
        return found

    def layout(self):
        """Geometry of the array in internal units, about the centre of the lower left cap."""
        half_w = units(self.w) // 2
        half_l = units(self.l) // 2
        pitch_x = 2 * half_w + BOTTOM_SURROUND + BOTTOM_REACH
        pitch_y = 2 * half_l + 2 * BOTTOM_SURROUND + ROW_GAP
        last_column = self.columns + 2 * self.margin - 1
        last_row = self.rows + 2 * self.margin - 1
        sheet = (-half_w - BOTTOM_SURROUND, -half_l - BOTTOM_SURROUND,
                 last_column * pitch_x + half_w + BOTTOM_REACH,
                 last_row * pitch_y + half_l + BOTTOM_SURROUND)
        return {"half_w": half_w, "half_l": half_l, "pitch": (pitch_x, pitch_y),
                "sheet": sheet, "strap_top": sheet[3] + PORT_REACH}

    def script(self, mag_dir, gds_path):
        geometry = self.layout()
        half_w = geometry["half_w"]
        half_l = geometry["half_l"]
        pitch_x, pitch_y = geometry["pitch"]
        sheet = geometry["sheet"]
        strap_top = geometry["strap_top"]
        script = Script(self.name)

        # generate one unit and place it at every grid point
        placed = self.units()
        for index, (column, row, _, _) in enumerate(placed):
            x = column * pitch_x + GENERATOR_SHIFT
            y = row * pitch_y
            if index == 0:
                script.gencell(KIT, {"w": self.w, "l": self.l, "nx": 1, "ny": 1}, x, y)
            else:
                script.place("$devcell", x, y)

        # join the bottom plates in one sheet
        script.paint("metal3", *sheet)

        # tie each dummy top plate to its bottom-plate contact
        for column, row, kind, _ in placed:
            if kind != "dummy":
                continue
            x = column * pitch_x
            y = row * pitch_y
            script.paint("metal4", x + half_w - PLATE_INSET - TIE_OVERLAP, y - TIE_HALF,
                         x + half_w + STRIP_LEFT + TIE_OVERLAP, y + TIE_HALF)

        # join each column on a spine, and lift it to metal 5 above its top active unit
        bottom = self.margin * pitch_y
        via_y = (self.margin + self.rows - 1) * pitch_y + pitch_y // 2
        centres = []
        for column in range(self.margin, self.margin + self.columns):
            x = column * pitch_x
            centres.append(x)
            script.paint("metal4", x - SPINE_HALF, bottom, x + SPINE_HALF, via_y)
            script.paint("via4", x - VIA4_HALF, via_y - VIA4_HALF, x + VIA4_HALF, via_y + VIA4_HALF)
            script.paint("metal5", x - STRAP_HALF, via_y - STRAP_HALF, x + STRAP_HALF, strap_top)

        # top ports
        port_bottom = strap_top - PORT_HEIGHT
        if self.grouping == "one":
            script.paint("metal5", centres[0] - STRAP_HALF, port_bottom, centres[-1] + STRAP_HALF, strap_top)
            middle = (centres[0] + centres[-1]) // 2
            script.port("t", "metal5", middle - STRAP_HALF, port_bottom, middle + STRAP_HALF, strap_top)
        else:
            for port, x in zip(self.tops(), centres):
                script.port(port, "metal5", x - STRAP_HALF, port_bottom, x + STRAP_HALF, strap_top)

        # label the bottom plate along the lower edge of the sheet
        script.port("b", "metal3", sheet[0], sheet[1], sheet[2], sheet[1] + BOTTOM_SURROUND)

        script.finish(mag_dir, gds_path)
        return script.text()

    def spice(self):
        return TEMPLATES.get_template("mimarray.spice.j2").render(cell=self, kit=KIT)
