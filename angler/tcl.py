# Magic Tcl writer

GRID_UM = 0.005


def units(value_um):
    """Microns to Magic internal units (5 nm with the sky130A magicrc)."""
    scaled = value_um / GRID_UM
    rounded = round(scaled)
    if abs(scaled - rounded) > 1e-6:
        raise ValueError(f"{value_um} um is off the 5 nm grid")
    return rounded


class Script:
    """One Magic batch script that draws one top cell in internal units."""

    def __init__(self, cell, subcell_paths=(), subcell_gds=()):
        self.cell = cell
        self.lines = [
            "drc off",
            "snap internal",
        ]
        for path in subcell_paths:
            self.lines.append(f"addpath {path}")

        # Magic saves a kit device's .mag on the 10 nm grid, which narrows a 0.15 um
        # gate, so a cell that places library cells reads them from their GDS
        for path in subcell_gds:
            self.lines.append(f"gds read {path}")
        self.lines += [
            f"cellname rename (UNNAMED) {cell}",
            f"load {cell}",
        ]

    def comment(self, text):
        self.lines.append(f"# {text}")

    def box(self, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty box {x1} {y1} {x2} {y2} in {self.cell}")
        self.lines.append(f"box {x1} {y1} {x2} {y2}")

    def paint(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.lines.append(f"paint {layer}")

    def gencell(self, device, params, x, y):
        """Draw a kit device with its generator, origin at (x, y)."""
        settings = " ".join(f"{key} {value}" for key, value in params.items())
        self.lines += [
            "box 0 0 0 0",
            f"magic::gencell sky130::{device} gen_tmp {settings}",
            "set devcell [instance list celldef gen_tmp]",
            "select cell gen_tmp",
            "delete",
            f"getcell $devcell child 0 0 parent {x} {y}",
        ]

    def place(self, subcell, x, y):
        """Place a saved cell with its origin at (x, y)."""
        self.lines.append(f"getcell {subcell} child 0 0 parent {x} {y}")

    def label(self, name, layer, x1, y1, x2, y2):
        """A plain label that names a net without making it a port."""
        self.box(x1, y1, x2, y2)
        self.lines.append(f"label {name} c {layer}")

    def port(self, name, layer, x1, y1, x2, y2, use="signal", index=None):
        self.label(name, layer, x1, y1, x2, y2)
        # 'port NAME make' waits on the console in batch mode; the bare form acts on the new label
        self.lines.append("port make" + (f" {index}" if index is not None else ""))
        self.lines.append(f"port use {use}")
        self.lines.append("port class inout")

    def finish(self, mag_dir, gds_path, lef_path=None):
        """Save the cell, write its GDS and, for a cell handed over as a macro, its LEF
        abstract, with every layer but the pins hidden under obstructions."""
        self.lines += [
            "select top cell",
            f"puts \"BBOX [box values]\"",
            f"cd {mag_dir}",
            f"save {self.cell}",
            "writeall force",
            f"gds write {gds_path}",
        ]
        if lef_path is not None:
            self.lines.append(f"lef write {lef_path} -hide")
        self.lines.append("quit -noprompt")

    def text(self):
        return "\n".join(self.lines) + "\n"
