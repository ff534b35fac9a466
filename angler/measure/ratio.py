# Mirror ratio figures

import sys

from angler.measure.bench import BenchError, complete, post, rows


def parse(text):
    """Each mirror's (ratio, reference current, output current) from the bench log."""
    results = rows(text, "mirror_result", 3)
    for name, (ratio, reference, _) in results.items():
        if ratio <= 0 or reference <= 0:
            raise BenchError(f"{name}: ratio and reference current must be positive")
    return results


def gain(ratio, reference, output):
    """Output current over ratio times reference current."""
    return output / (ratio * reference)


def figures(results, expected, gain_cell):
    """Worst ratio error in percent over the cells, and the gain of gain_cell."""
    complete(results, expected)
    errors = {name: abs(gain(*values) - 1) * 100 for name, values in results.items()}
    worst = max(errors, key=errors.get)
    return {"ratio.error_pct": errors[worst], "ratio.gain": gain(*results[gain_cell]),
            "worst": worst}


def report(result):
    return [f"worst mirror: {result['worst']}",
            f"error_pct = {result['ratio.error_pct']:.4f}",
            f"gain = {result['ratio.gain']:.6f}"]


def main(argv=None):
    from angler.primitives import Mirror

    return post(argv, "ratio", Mirror, parse, figures, report)


if __name__ == "__main__":
    sys.exit(main())
