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


def lef_path(cell, gds):
    """Where Magic writes the LEF abstract of a cell handed over as a macro (build/lef/), or None."""
    if not getattr(cell, "handover", False):
        return None
    return Path(gds).parent.parent / "lef" / f"{cell.name}.lef"


def current(cell, script, tcl, gds, mag):
    """True where the last build ran this exact script and left its views."""
    lef = lef_path(cell, gds)
    return (tcl.is_file() and tcl.read_text() == script and gds.is_file()
            and (mag / f"{cell.name}.mag").is_file() and (lef is None or lef.is_file()))


def layout(cell, build="build", force=False):
    """Write the cell's Tcl script and run Magic on it in batch.

    Returns True where Magic ran, False where the views were already current.
    """
    build = Path(build).resolve()
    tcl = build / "tcl" / f"{cell.name}.tcl"
    mag = build / "mag"
    gds = build / "gds" / f"{cell.name}.gds"
    lef = lef_path(cell, gds)
    for folder in (tcl.parent, mag, gds.parent) + (() if lef is None else (lef.parent,)):
        folder.mkdir(parents=True, exist_ok=True)
    script = cell.script(str(mag), str(gds))
    if not force and current(cell, script, tcl, gds, mag):
        return False
    tcl.write_text(script)
    gds.unlink(missing_ok=True)
    if lef is not None:
        lef.unlink(missing_ok=True)

    # drop the GDS of a failed run, so that the next build does not take it as current
    log = build / "tcl" / f"{cell.name}.magic.txt"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl)]
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=mag, stdin=subprocess.DEVNULL, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=MAGIC_MINUTES * 60)
        text = log.read_text()
        if result.returncode != 0 or "BBOX" not in text or not gds.is_file():
            raise RuntimeError(f"Magic failed on {cell.name}; see {log}")
        if lef is not None and not lef.is_file():
            raise RuntimeError(f"Magic wrote no LEF of {cell.name}; see {log}")
        for line in text.splitlines():
            if line.startswith("Error") or "Invalid" in line:
                raise RuntimeError(f"Magic reported '{line.strip()}' on {cell.name}; see {log}")
    except BaseException:
        gds.unlink(missing_ok=True)
        raise
    return True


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

    # redraw a cell whose script changed or whose subcells were redrawn
    redrawn = set()
    for level in levels:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {}
            for cell in level:
                force = any(sub.name in redrawn for sub in cell.subcells())
                futures[pool.submit(layout, cell, build, force)] = cell
            for future, cell in futures.items():
                ran = future.result()
                write_spice(cell, build)
                if ran:
                    redrawn.add(cell.name)
                print(f"{'built' if ran else 'up to date'} {cell.name}", flush=True)
    return cells
