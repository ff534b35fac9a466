# Varactor pair C-V figures

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^cv_result\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class CvError(Exception):
    pass


def parse(text):
    """Each varactor's (C of half a, C of half b) in farads from the bench log."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("cv_result"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise CvError(f"unparsed bench line: {line.strip()!r}")
        name = match.group(1)
        try:
            halves = tuple(float(value) for value in match.group(2, 3))
        except ValueError:
            raise CvError(f"unparsed number in bench line: {line.strip()!r}") from None
        if name in results:
            raise CvError(f"{name} is reported twice")
        if not all(math.isfinite(value) and value > 0 for value in halves):
            raise CvError(f"{name}: each half must have a positive capacitance, not {halves}")
        results[name] = halves
    return results


def figures(results, expected, half_cell):
    """Worst mismatch of the halves in percent, and half a of half_cell in fF."""
    missing = [name for name in expected if name not in results]
    if missing:
        raise CvError(f"no result for {', '.join(missing)}")
    extra = [name for name in results if name not in expected]
    if extra:
        raise CvError(f"result for a cell not in the design file: {', '.join(extra)}")
    if not results:
        raise CvError("no varactor result in the bench log")
    errors = {name: abs(a / b - 1) * 100 for name, (a, b) in results.items()}
    worst = max(errors, key=errors.get)
    return {"cv.error_pct": errors[worst], "cv.c_half_ff": results[half_cell][0] * 1e15,
            "worst": worst}


def expected_cells(design_dir="designs"):
    from angler.designs import cells
    from angler.primitives import Varactor

    return [cell.name for cell in cells(design_dir) if isinstance(cell, Varactor)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    try:
        if not folder.name or not log.is_file():
            raise CvError(f"no bench log at {log}")
        expected = expected_cells()
        if not expected:
            raise CvError("the design files hold no varactor")
        result = figures(parse(log.read_text()), expected, expected[0])
    except (CvError, OSError, ValueError, KeyError) as error:
        print(f"cv: {error}", file=sys.stderr)
        return 1
    print(f"worst varactor: {result['worst']}")
    print(f"error_pct = {result['cv.error_pct']:.4f}")
    print(f"c_half_ff = {result['cv.c_half_ff']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
