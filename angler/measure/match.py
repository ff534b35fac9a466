# Pseudo-differential pair match figures

import sys

from angler.measure.bench import BenchError, complete, post, rows


def parse(text):
    """Each pair's (side a current, side b current, gate voltage, drain voltage) from the log."""
    results = rows(text, "match_result", 4)
    for name, (side_a, side_b, _, _) in results.items():
        if side_a <= 0 or side_b <= 0:
            raise BenchError(f"{name}: a drain current is not positive, so the pair is not biased")
    return results


def error_pct(side_a, side_b):
    return abs(side_a / side_b - 1) * 100


def figures(results, expected, named):
    """Worst error over the pairs in percent, and the side a current of the named pair in uA."""
    complete(results, expected)
    errors = {name: error_pct(*values[:2]) for name, values in results.items()}
    worst = max(errors, key=errors.get)
    return {"match.error_pct": errors[worst], "match.id_ua": results[named][0] * 1e6,
            "worst": worst}


def report(result):
    return [f"worst pair: {result['worst']}",
            f"error_pct = {result['match.error_pct']:.4f}",
            f"id_ua = {result['match.id_ua']:.4f}"]


def main(argv=None):
    from angler.primitives import DiffPair

    return post(argv, "match", DiffPair, parse, figures, report)


if __name__ == "__main__":
    sys.exit(main())
