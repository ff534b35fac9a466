# Bench decks from the design files

from pathlib import Path

from angler.primitives import Mirror, Varactor
from angler.primitives.base import TEMPLATES

# Low enough that the series resistance of the well leaves the reading unchanged
CV_FREQUENCY = "1e6"


def ratio_deck(cells):
    mirrors = [cell for cell in cells if isinstance(cell, Mirror)]
    if not mirrors:
        raise ValueError("no mirror in the design files")
    return TEMPLATES.get_template("ratio.sp.j2").render(cells=mirrors)


def cv_deck(cells):
    varactors = [cell for cell in cells if isinstance(cell, Varactor)]
    if not varactors:
        raise ValueError("no varactor in the design files")
    return TEMPLATES.get_template("cv.sp.j2").render(cells=varactors, frequency=CV_FREQUENCY)

DECKS = {"benches/ratio.sp": ratio_deck, "benches/cv.sp": cv_deck}


def write(cells, root="."):
    for path, render in DECKS.items():
        target = Path(root) / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(render(cells))
        print(f"wrote {path}", flush=True)
