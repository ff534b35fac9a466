# Bench decks from the design files

from pathlib import Path

from angler.primitives import DiffPair, MimArray, Mirror, ResString, Varactor
from angler.primitives.base import TEMPLATES

# Low enough that the series resistance of the well leaves the reading unchanged
CV_FREQUENCY = "1e6"
CAPS_FREQUENCY = "1e6"


def deck(template, kind, cells, **values):
    chosen = [cell for cell in cells if isinstance(cell, kind)]
    if not chosen:
        raise ValueError(f"no {kind.prefix} cell in the design files")
    return TEMPLATES.get_template(template).render(cells=chosen, **values)


def ratio_deck(cells):
    return deck("ratio.sp.j2", Mirror, cells)


def match_deck(cells):
    return deck("match.sp.j2", DiffPair, cells)


def cv_deck(cells):
    return deck("cv.sp.j2", Varactor, cells, frequency=CV_FREQUENCY)


def matched(cell):
    """A resistor string of two or more units, whose units the units bench compares; a
    string of one unit (the VCO's degeneration) has no unit to compare with."""
    return cell.units >= 2


def units_deck(cells):
    return deck("units.sp.j2", ResString,
                [cell for cell in cells if not isinstance(cell, ResString) or matched(cell)])


def caps_deck(cells):
    # refuse a single group here, because it has no mismatch to read
    for cell in cells:
        if isinstance(cell, MimArray) and len(cell.tops()) < 2:
            raise ValueError(f"{cell.name} has one top-plate group, so the caps bench cannot compare groups")
    return deck("caps.sp.j2", MimArray, cells, frequency=CAPS_FREQUENCY)


DECKS = {"benches/ratio.sp": ratio_deck, "benches/match.sp": match_deck, "benches/cv.sp": cv_deck,
         "benches/units.sp": units_deck, "benches/caps.sp": caps_deck}


def write(cells, root="."):
    for path, render in DECKS.items():
        target = Path(root) / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(render(cells))
        print(f"wrote {path}", flush=True)
