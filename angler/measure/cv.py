# Varactor pair C-V figures

import sys

from angler.measure.bench import BenchError, complete, post, rows


def parse(text):
    """Each varactor's (C of half a, C of half b) in farads from the bench log."""
    results = rows(text, "cv_result", 2)
    for name, halves in results.items():
        if not all(value > 0 for value in halves):
            raise BenchError(f"{name}: each half must have a positive capacitance, not {halves}")
    return results


def figures(results, expected, half_cell):
    """Worst mismatch of the halves in percent, and half a of half_cell in fF."""
    complete(results, expected)
    errors = {name: abs(a / b - 1) * 100 for name, (a, b) in results.items()}
    worst = max(errors, key=errors.get)
    return {"cv.error_pct": errors[worst], "cv.c_half_ff": results[half_cell][0] * 1e15,
            "worst": worst}


def report(result):
    return [f"worst varactor: {result['worst']}",
            f"error_pct = {result['cv.error_pct']:.4f}",
            f"c_half_ff = {result['cv.c_half_ff']:.4f}"]


def main(argv=None):
    from angler.primitives import Varactor

    return post(argv, "cv", Varactor, parse, figures, report)


if __name__ == "__main__":
    sys.exit(main())
