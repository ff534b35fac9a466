# Varactor C-V table

import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from angler.primitives import Varactor

TABLE = Path(__file__).resolve().parents[2] / "doc" / "varactor_cv.csv"
CORNERS = ("tt", "ss", "ff")
CELL = Varactor(2.0, 0.5, devices=1, dummies=1)
STEPS = 37              # -1.8 V to +1.8 V in 0.1 V steps
FREQUENCY = 1e6

HEADER = f"""# Written by "make cv-table" (python -m angler.sizing.varactor); do not edit.
# Capacitance of half a of the {CELL.name} schematic, one 2/0.5 cap_var_lvt,
# against vf - node, from ngspice AC at 1 MHz with the well at 0 V, kit models at 27 C.
difference_v,{",".join(f"c_{corner}_ff" for corner in CORNERS)}
"""

SWEEP = """* Varactor half C-V sweep at {corner}
.lib {library} {corner}
.include cell.spice
.temp 27
vgate vf 0 dc 0 ac 1
x1 vf a b 0 {cell}
vwella a 0 0
vwellb b 0 0
.control
let step = 0
while step < {steps}
  let difference = -1.8 + 0.1 * step
  alter vgate dc = $&difference
  ac lin 1 {frequency} {frequency}
  let capacitance = imag(i(vwella)) / (2 * pi * {frequency})
  echo cv_point $&difference $&capacitance
  destroy all
  let step = step + 1
end
.endc
.end
"""


class TableError(Exception):
    pass


class CvTable:
    """Capacitance of one varactor half against vf - node, per corner."""

    def __init__(self, difference, capacitance):
        self.difference = numpy.asarray(difference)
        self.capacitance = {corner: numpy.asarray(values) for corner, values in capacitance.items()}

    def farads(self, corner, difference):
        """C in farads at vf - node = difference (V), interpolated linearly."""
        if corner not in self.capacitance:
            raise KeyError(f"the C-V table has no corner {corner!r}")
        if not self.difference[0] <= difference <= self.difference[-1]:
            raise ValueError(f"vf - node of {difference} V is outside the table")
        return float(numpy.interp(difference, self.difference, self.capacitance[corner])) * 1e-15


def load(path=TABLE):
    """Read the committed table; a missing, short or garbled file raises TableError."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no C-V table at {path}; run make cv-table")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows:
        raise TableError(f"{path} holds no header")
    columns = rows[0].split(",")
    expected = ["difference_v"] + [f"c_{corner}_ff" for corner in CORNERS]
    if columns != expected:
        raise TableError(f"{path}: columns {columns}, expected {expected}")

    # read the rows
    values = []
    for line in rows[1:]:
        try:
            row = [float(field) for field in line.split(",")]
        except ValueError:
            raise TableError(f"{path}: unparsed row {line!r}") from None
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise TableError(f"{path}: unparsed row {line!r}")
        if min(row[1:]) <= 0:
            raise TableError(f"{path}: capacitance must be positive in row {line!r}")
        values.append(row)
    if len(values) != STEPS:
        raise TableError(f"{path}: {len(values)} rows, expected {STEPS}")
    data = numpy.array(values)
    if not numpy.all(numpy.diff(data[:, 0]) > 0):
        raise TableError(f"{path}: vf - node must rise from row to row")
    return CvTable(data[:, 0], {corner: data[:, index + 1] for index, corner in enumerate(CORNERS)})


def sweep(corner):
    """C in farads at each step of vf - node, from one single-threaded ngspice run."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "cell.spice").write_text(CELL.spice())
        Path(folder, "sweep.sp").write_text(SWEEP.format(
            corner=corner, library=library, cell=CELL.name, steps=STEPS, frequency=FREQUENCY))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if run.returncode != 0 or "rror" in run.stdout + run.stderr:
        raise TableError(f"ngspice failed at {corner}: {(run.stdout + run.stderr)[-400:]}")
    points = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("cv_point")]
    if len(points) != STEPS:
        raise TableError(f"ngspice gave {len(points)} points at {corner}, expected {STEPS}")
    print(f"swept {corner}", flush=True)
    return [float(capacitance) for _, capacitance in points]


def text():
    """The table as written to the file, with the corners run side by side."""
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        columns = list(pool.map(sweep, CORNERS))
    lines = [HEADER.rstrip("\n")]
    for step in range(STEPS):
        difference = round(-1.8 + 0.1 * step, 1)
        lines.append(",".join([f"{difference:.1f}"] + [f"{column[step] * 1e15:.4f}" for column in columns]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0]) if argv else TABLE
    try:
        content = text()
    except (TableError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"cv-table: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(content)
    load(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
