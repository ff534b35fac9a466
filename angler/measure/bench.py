# Bench log reading

import math
import os
import sys
from pathlib import Path


class BenchError(Exception):
    pass


def rows(text, tag, count=None):
    """Each cell's numbers from the lines 'TAG CELL V1 .. Vcount' of a bench log.

    With count None a line may hold any number of values, but at least one.
    """
    results = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) < 3 or (count is not None and len(fields) != count + 2):
            raise BenchError(f"unparsed bench line: {line.strip()!r}")
        name = fields[1]
        try:
            values = tuple(float(value) for value in fields[2:])
        except ValueError:
            raise BenchError(f"unparsed number in bench line: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{name}: the bench printed a value that is not finite")
        if name in results:
            raise BenchError(f"{name} is reported twice")
        results[name] = values
    return results


def complete(results, expected):
    """Fail unless the log holds exactly the expected cells."""
    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")
    extra = [name for name in results if name not in expected]
    if extra:
        raise BenchError(f"result for a cell not in the design file: {', '.join(extra)}")
    if not results:
        raise BenchError("no result in the bench log")


def log_text(argv):
    """The run log in the folder given, or in $SIGNOFF_DIR."""
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not folder.name or not log.is_file():
        raise BenchError(f"no bench log at {log}")
    return log.read_text()


def expected_cells(kind, design_dir="designs", sizes=None, keep=None):
    """Names of the design files' cells of one primitive class, in file order, those
    that keep(cell) holds where keep is given.

    With sizes, a mapping of each name to sizes(cell), the count of values that
    its bench line must hold.
    """
    from angler.designs import cells

    chosen = [cell for cell in cells(design_dir) if isinstance(cell, kind) and (keep is None or keep(cell))]
    if sizes is None:
        return [cell.name for cell in chosen]
    return {cell.name: sizes(cell) for cell in chosen}


def post(argv, label, kind, parse, figures, report, sizes=None, keep=None):
    """Run a bench's post script: figures of the first cell of kind, printed by report.

    Returns the exit status, 1 on any log or design file that cannot be read.
    """
    argv = sys.argv[1:] if argv is None else argv
    try:
        text = log_text(argv)
        expected = expected_cells(kind, sizes=sizes, keep=keep)
        if not expected:
            raise BenchError(f"no {kind.prefix} cell in the design files")
        result = figures(parse(text), expected, next(iter(expected)))
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for line in report(result):
        print(line)
    return 0
