# Layout and netlist build

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MAGIC_MINUTES = 10


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise RuntimeError(f"{path} is missing")
    return path


def ordered(cells):
    """Cells and their subcells, each once, subcells first."""
    seen = {}

    def visit(cell):
        for sub in cell.subcells():
            visit(sub)
        seen.setdefault(cell.name, cell)

    for cell in cells:
        visit(cell)
    return list(seen.values())


def write_spice(cell, build="build"):
    path = Path(build) / "spice" / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cell.spice())
    return path


def layout(cell, build="build"):
    """Write the cell's Tcl script and run Magic on it in batch."""
    build = Path(build).resolve()
    tcl = build / "tcl" / f"{cell.name}.tcl"
    mag = build / "mag"
    gds = build / "gds" / f"{cell.name}.gds"
    for folder in (tcl.parent, mag, gds.parent):
        folder.mkdir(parents=True, exist_ok=True)
    tcl.write_text(cell.script(str(mag), str(gds)))
    gds.unlink(missing_ok=True)

    log = build / "tcl" / f"{cell.name}.magic.txt"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl)]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=mag, stdin=subprocess.DEVNULL, stdout=output,
                                stderr=subprocess.STDOUT, timeout=MAGIC_MINUTES * 60)
    text = log.read_text()
    if result.returncode != 0 or "BBOX" not in text or not gds.is_file():
        raise RuntimeError(f"Magic failed on {cell.name}; see {log}")
    for line in text.splitlines():
        if line.startswith("Error") or "Invalid" in line:
            raise RuntimeError(f"Magic reported '{line.strip()}' on {cell.name}; see {log}")
    return gds


def build_all(cells, build="build", jobs=2):
    """Build every cell after its subcells, jobs at a time within each level."""
    cells = ordered(cells)
    levels = []
    placed = {}
    for cell in cells:
        depth = 1 + max((placed[sub.name] for sub in cell.subcells()), default=-1)
        placed[cell.name] = depth
        while len(levels) <= depth:
            levels.append([])
        levels[depth].append(cell)

    for level in levels:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(layout, cell, build): cell for cell in level}
            for future, cell in futures.items():
                future.result()
                write_spice(cell, build)
                print(f"built {cell.name}", flush=True)
    return cells
