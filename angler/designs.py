# Design files

import tomllib
from pathlib import Path
from typing import NamedTuple

from angler.primitives import DiffPair, GuardRing, MimArray, Mirror, ResString, Varactor

KINDS = {"mirror": Mirror, "diffpair": DiffPair, "guardring": GuardRing, "varactor": Varactor,
         "resstring": ResString, "mimarray": MimArray}
RINGS = ("ptap", "nwell")


class Record(NamedTuple):
    cell: object
    ring: str | None
    rc_ignore: tuple | None
    path: Path


def records(design_dir="designs"):
    """Every cell of every design file with its declared ring, its own R+C request and its file.

    rc_ignore is None for a cell that sign-off extracts itself, and otherwise the nets
    that the project's R+C extraction leaves out of the resistance network.
    """
    folder = Path(design_dir)
    files = sorted(folder.glob("*.toml")) if folder.is_dir() else [folder]
    if not files or not all(path.is_file() for path in files):
        raise FileNotFoundError(f"no design file in {design_dir}")
    found = []
    for path in files:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)

        # a block's design file describes no primitive of its own
        if "block" in data:
            continue
        for kind, entries in data.items():
            if kind not in KINDS:
                raise ValueError(f"{path}: unknown primitive kind [[{kind}]]")
            for entry in entries:
                params = dict(entry)
                ring = params.pop("ring", None)
                if ring is not None and ring not in RINGS:
                    raise ValueError(f"{path}: ring must be one of {RINGS}, not {ring!r}")
                rc_ignore = params.pop("rc_ignore", None)
                if rc_ignore is not None:
                    if not isinstance(rc_ignore, list) or not all(isinstance(net, str) for net in rc_ignore):
                        raise ValueError(f"{path}: rc_ignore must be a list of net names")
                    rc_ignore = tuple(rc_ignore)
                found.append(Record(KINDS[kind](**params), ring, rc_ignore, path))
    return found


def cells(design_dir="designs"):
    return [record.cell for record in records(design_dir)]


def declared_ring(name, design_dir="designs"):
    """The ring kind that a cell's design file declares, or None where it declares none."""
    for record in records(design_dir):
        if record.cell.name == name:
            return record.ring

    # a block's cells are declared in its own design file
    from angler.blocks import vco
    path = Path(design_dir) / vco.DESIGN.name if Path(design_dir).is_dir() else None
    if path is not None and path.is_file():
        design = vco.Design.load(path)
        if name in vco.CELLS:
            return design.rings().get(name)
    raise KeyError(f"no design file in {design_dir} describes {name}")


def rc_requests(design_dir="designs"):
    """Each cell that asks for the project's own R+C extraction, once, with its ignored nets."""
    found = {}
    for record in records(design_dir):
        if record.rc_ignore is not None:
            found.setdefault(record.cell.name, (record.cell, record.rc_ignore))
    return list(found.values())
