# Bench decks from the design files

from pathlib import Path

from angler.primitives import DiffPair, Mirror
from angler.primitives.base import TEMPLATES


def deck(template, kind, cells):
    chosen = [cell for cell in cells if isinstance(cell, kind)]
    if not chosen:
        raise ValueError(f"no {kind.prefix} cell in the design files")
    return TEMPLATES.get_template(template).render(cells=chosen)


def ratio_deck(cells):
    return deck("ratio.sp.j2", Mirror, cells)


def match_deck(cells):
    return deck("match.sp.j2", DiffPair, cells)


DECKS = {"benches/ratio.sp": ratio_deck, "benches/match.sp": match_deck}


def write(cells, root="."):
    for path, render in DECKS.items():
        target = Path(root) / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(render(cells))
        print(f"wrote {path}", flush=True)
