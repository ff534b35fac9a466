# Mirror ratio figures

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^mirror_result\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class RatioError(Exception):
    pass


def parse(text):
    """Each mirror's (ratio, reference current, output current) from the bench log."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("mirror_result"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise RatioError(f"unparsed bench line: {line.strip()!r}")
        name = match.group(1)
        try:
            ratio, reference, output = (float(value) for value in match.group(2, 3, 4))
        except ValueError:
            raise RatioError(f"unparsed number in bench line: {line.strip()!r}") from None
        if name in results:
            raise RatioError(f"{name} is reported twice")
        if ratio <= 0 or reference <= 0:
            raise RatioError(f"{name}: ratio and reference current must be positive")
        results[name] = (ratio, reference, output)
    return results


def gain(ratio, reference, output):
    """Output current over ratio times reference current."""
    return output / (ratio * reference)


def figures(results, expected, gain_cell):
    """Worst ratio error in percent over the cells, and the gain of gain_cell."""
    missing = [name for name in expected if name not in results]
    if missing:
        raise RatioError(f"no result for {', '.join(missing)}")
    extra = [name for name in results if name not in expected]
    if extra:
        raise RatioError(f"result for a cell not in the design file: {', '.join(extra)}")
    if not results:
        raise RatioError("no mirror result in the bench log")
    errors = {name: abs(gain(*values) - 1) * 100 for name, values in results.items()}
    worst = max(errors, key=errors.get)
    return {"ratio.error_pct": errors[worst], "ratio.gain": gain(*results[gain_cell]),
            "worst": worst}


def expected_cells(design_dir="designs"):
    from angler.designs import cells
    from angler.primitives import Mirror

    return [cell.name for cell in cells(design_dir) if isinstance(cell, Mirror)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    try:
        if not folder.name or not log.is_file():
            raise RatioError(f"no bench log at {log}")
        expected = expected_cells()
        result = figures(parse(log.read_text()), expected, expected[0])
    except (RatioError, OSError, ValueError, KeyError) as error:
        print(f"ratio: {error}", file=sys.stderr)
        return 1
    print(f"worst mirror: {result['worst']}")
    print(f"error_pct = {result['ratio.error_pct']:.4f}")
    print(f"gain = {result['ratio.gain']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
