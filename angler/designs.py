# Design files

import tomllib
from pathlib import Path

from angler.primitives import DiffPair, GuardRing, MimArray, Mirror, ResString, Varactor

KINDS = {"mirror": Mirror, "diffpair": DiffPair, "guardring": GuardRing, "varactor": Varactor,
         "resstring": ResString, "mimarray": MimArray}
RINGS = ("ptap", "nwell")


def records(design_dir="designs"):
    """Every cell of every design file as (primitive, declared ring or None, file)."""
    folder = Path(design_dir)
    files = sorted(folder.glob("*.toml")) if folder.is_dir() else [folder]
    if not files or not all(path.is_file() for path in files):
        raise FileNotFoundError(f"no design file in {design_dir}")
    found = []
    for path in files:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for kind, entries in data.items():
            if kind not in KINDS:
                raise ValueError(f"{path}: unknown primitive kind [[{kind}]]")
            for entry in entries:
                params = dict(entry)
                ring = params.pop("ring", None)
                if ring is not None and ring not in RINGS:
                    raise ValueError(f"{path}: ring must be one of {RINGS}, not {ring!r}")
                found.append((KINDS[kind](**params), ring, path))
    return found


def cells(design_dir="designs"):
    return [cell for cell, _, _ in records(design_dir)]


def declared_ring(name, design_dir="designs"):
    """The ring kind that a cell's design file declares, or None where it declares none."""
    for cell, ring, _ in records(design_dir):
        if cell.name == name:
            return ring
    raise KeyError(f"no design file in {design_dir} describes {name}")
