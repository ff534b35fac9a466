# Bench decks from the design files

from pathlib import Path

from angler.primitives import Mirror
from angler.primitives.base import TEMPLATES


def ratio_deck(cells):
    mirrors = [cell for cell in cells if isinstance(cell, Mirror)]
    if not mirrors:
        raise ValueError("no mirror in the design files")
    return TEMPLATES.get_template("ratio.sp.j2").render(cells=mirrors)


DECKS = {"benches/ratio.sp": ratio_deck}


def write(cells, root="."):
    for path, render in DECKS.items():
        target = Path(root) / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(render(cells))
        print(f"wrote {path}", flush=True)
