# Area report

import tomllib
from pathlib import Path


def limits(signoff_dir="signoff"):
    """Greatest area of each cell that a specification row bounds, in um2."""
    bounds = {}
    for path in sorted(Path(signoff_dir).glob("*.limits.toml")):
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            figure = row.get("figure", "")
            if figure.endswith(".area_um2") and "max" in row:
                cell = figure.removesuffix(".area_um2")
                bounds[cell] = min(bounds.get(cell, row["max"]), row["max"])
    return bounds


def report(cells, gds_dir="build/gds", signoff_dir="signoff"):
    """Lines of the report; fails on any cell that is not built."""
    bounds = limits(signoff_dir)
    lines = [f"{'cell':44} {'area (um2)':>11} {'limit (um2)':>12}"]
    for cell in cells:
        area = cell.area_um2(gds_dir)
        bound = bounds.get(cell.name)
        verdict = "" if bound is None else ("  met" if area <= bound else "  OVER")
        bound_text = "-" if bound is None else f"{bound:.0f}"
        lines.append(f"{cell.name:44} {area:11.2f} {bound_text:>12}{verdict}")
    return lines
