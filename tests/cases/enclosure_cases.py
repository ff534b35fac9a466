# Guard-ring enclosure cases

from pathlib import Path

import klayout.db as kdb

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MET1 = (68, 20)
NSDM = (93, 44)
PSDM = (94, 20)
CAPM = (89, 44)
CAP2M = (97, 44)
RPM = (86, 20)
URPM = (79, 20)

IMPLANT = {"ptap": PSDM, "nwell": NSDM}
BAND = 0.6
INSET = 0.17
NWELL_REACH = 0.2


def paint(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))


def bands(x1, y1, x2, y2, width=BAND):
    """Bottom, top, left and right bands of a ring around an inner box."""
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def ring(cell, kind, x1, y1, x2, y2, gap=0.0, contacted=True, well=True):
    """A tap ring with its implant, contacts and well, and a gap cut in the bottom band."""
    if kind == "nwell" and well:
        reach = BAND + NWELL_REACH
        paint(cell, NWELL, x1 - reach, y1 - reach, x2 + reach, y2 + reach)

    # split the bottom band around the gap
    pieces = bands(x1, y1, x2, y2)
    if gap:
        left, bottom, right, top = pieces.pop(0)
        middle = (left + right) / 2
        pieces += [(left, bottom, middle - gap / 2, top), (middle + gap / 2, bottom, right, top)]

    for piece in pieces:
        paint(cell, TAP, *piece)
        paint(cell, IMPLANT[kind], *piece)
        if contacted:
            paint(cell, LI1, *piece)
            paint(cell, MET1, *piece)
            left, bottom, right, top = piece
            paint(cell, LICON, left + INSET, bottom + INSET, right - INSET, top - INSET)


def fet(cell, kind, x, y):
    """A 1 um by 0.6 um diffusion under a 0.3 um gate, lower left at (x, y)."""
    paint(cell, DIFF, x, y, x + 1.0, y + 0.6)
    paint(cell, NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, x + 1.125, y + 0.725)
    paint(cell, POLY, x + 0.35, y - 0.15, x + 0.65, y + 0.75)


def varactor(cell, x, y):
    """A 0.5 um gate across a 1 um by 2 um n+ tap in its own n-well, lower left at (x, y)."""
    paint(cell, NWELL, x - 0.4, y - 0.4, x + 1.4, y + 2.4)
    paint(cell, TAP, x, y, x + 1.0, y + 2.0)
    paint(cell, NSDM, x - 0.125, y - 0.125, x + 1.125, y + 2.125)
    paint(cell, POLY, x + 0.25, y - 0.2, x + 0.75, y + 2.2)


def ringed_nfet(cell):
    ring(cell, "ptap", 0, 0, 4, 4)
    fet(cell, "n", 1.5, 1.5)


def build(folder):
    """Write every case into folder and return their paths by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = 0.001

    def new(name):
        return layout.create_cell(name)

    # draw rings that pass
    for name in ("ptap_nfet", "undeclared_nfet", "no_ring_entry", "bad_kind_entry"):
        ringed_nfet(new(name))
    cell = new("nwell_pfet")
    ring(cell, "nwell", 0, 0, 4, 4)
    fet(cell, "p", 1.5, 1.5)
    ring(new("ring_alone"), "ptap", 0, 0, 4, 4)

    # place ring bands in abutting subcells
    cell = new("ring_cells")
    for index, piece in enumerate(bands(0, 0, 4, 4)):
        band = new(f"ring_band_{index}")
        paint(band, TAP, *piece)
        paint(band, PSDM, *piece)
        cell.insert(kdb.DCellInstArray(band.cell_index(), kdb.DTrans()))
    fet(cell, "n", 1.5, 1.5)

    # break or leave out rings
    cell = new("ptap_gap")
    ring(cell, "ptap", 0, 0, 4, 4, gap=0.005)
    fet(cell, "n", 1.5, 1.5)
    fet(new("nfet_alone"), "n", 1.5, 1.5)
    cell = new("ptap_in_nwell")
    ringed_nfet(cell)
    paint(cell, NWELL, -1, -1, 5, 5)

    # cut the n-well back over the left band
    cell = new("nwell_clipped")
    ring(cell, "nwell", 0, 0, 4, 4, well=False)
    paint(cell, NWELL, 0, -0.8, 4.8, 4.8)
    fet(cell, "p", 1.5, 1.5)
    cell = new("nwell_thinned")
    ring(cell, "nwell", 0, 0, 4, 4, well=False)
    paint(cell, NWELL, -0.595, -0.8, 4.8, 4.8)
    fet(cell, "p", 1.5, 1.5)

    # put devices outside and across the ring
    cell = new("ptap_outside")
    ringed_nfet(cell)
    fet(cell, "n", 6, 1.5)
    cell = new("ptap_half")
    ring(cell, "ptap", 0, 0, 4, 4)
    paint(cell, DIFF, 3, 1.5, 6, 2.1)
    paint(cell, POLY, 2.8, 1.65, 6.2, 1.95)

    # draw resistors and capacitors up to and past the inner edge
    cell = new("res_rpm_inside")
    ring(cell, "ptap", 0, 0, 4, 4)
    paint(cell, POLY, 1, 1, 3, 1.35)
    paint(cell, RPM, 0.8, 0.8, 3.2, 1.55)
    cell = new("res_urpm_outside")
    ring(cell, "ptap", 0, 0, 4, 4)
    paint(cell, POLY, 5, 1, 7, 1.35)
    paint(cell, URPM, 4.8, 0.8, 7.2, 1.55)
    cell = new("res_rpm_outside")
    ring(cell, "ptap", 0, 0, 4, 4)
    paint(cell, POLY, 5, 1, 7, 1.35)
    paint(cell, RPM, 4.8, 0.8, 7.2, 1.55)
    cell = new("capm_to_edge")
    ring(cell, "ptap", 0, 0, 4, 4)
    paint(cell, CAPM, 1, 1, 4, 3)
    cell = new("capm_past_edge")
    ring(cell, "ptap", 0, 0, 4, 4)
    paint(cell, CAPM, 1, 1, 4.005, 3)
    cell = new("cap2m_outside")
    ring(cell, "ptap", 0, 0, 4, 4)
    paint(cell, CAP2M, 6, 1, 8, 3)

    # put a varactor inside and outside a p-tap ring
    cell = new("ptap_varactor")
    ring(cell, "ptap", 0, 0, 4, 4)
    varactor(cell, 1.5, 1.0)
    cell = new("varactor_outside")
    ringed_nfet(cell)
    varactor(cell, 6, 1.0)

    # ring nfets in p-tap and pfets in n-well side by side
    cell = new("mixed_rings")
    ringed_nfet(cell)
    ring(cell, "nwell", 7, 0, 11, 4)
    fet(cell, "p", 8.5, 1.5)

    # join the bottom band to the right band at one point only
    cell = new("kissing_corner")
    for layer in (TAP, PSDM):
        paint(cell, layer, -0.6, -0.6, 4, 0)
        paint(cell, layer, 4, 0, 4.6, 4.6)
        paint(cell, layer, -0.6, 4, 4, 4.6)
        paint(cell, layer, -0.6, 0, 0, 4)
    fet(cell, "n", 1.5, 1.5)

    # close a tap ring with no contact, li1 or metal 1
    cell = new("uncontacted_ring")
    ring(cell, "ptap", 0, 0, 4, 4, contacted=False)
    fet(cell, "n", 1.5, 1.5)

    cases = {"cells": folder / "enclosure_cells.gds"}
    layout.write(str(cases["cells"]))

    # write garbled inputs
    cases["text"] = folder / "not_a_layout.gds"
    cases["text"].write_text("this is a text file, not a layout\n")
    cases["truncated"] = folder / "truncated.gds"
    cases["truncated"].write_bytes(cases["cells"].read_bytes()[:200])
    return cases


if __name__ == "__main__":
    import sys

    for name, path in build(sys.argv[1] if len(sys.argv) > 1 else "enclosure_cases").items():
        print(f"wrote {name}: {path}")
