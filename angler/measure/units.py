# Resistor string unit figures

import statistics
import sys

from angler.measure.bench import BenchError, complete, post, rows


def parse(text):
    """Each string's unit resistances in ohms, bottom unit first, from the bench log."""
    results = rows(text, "units_result")
    for name, values in results.items():
        if not all(value > 0 for value in values):
            raise BenchError(f"{name}: every unit must have a positive resistance, so the string is broken")
    return results


def figures(results, expected, named):
    """Worst unit against its string's mean in percent, and the mean unit of the named string in
    kohm with the spread of its units in percent of that mean.

    expected maps each string to its count of active units.
    """
    complete(results, expected)
    errors = {}
    for name, values in results.items():
        if len(values) != expected[name]:
            raise BenchError(f"{name}: {len(values)} units in the log, {expected[name]} in the design")
        if len(values) < 2:
            raise BenchError(f"{name}: a string of one unit has nothing to match")
        mean = sum(values) / len(values)
        errors[name] = max(abs(value / mean - 1) * 100 for value in values)
    worst = max(errors, key=errors.get)
    named_values = results[named]
    mean = statistics.fmean(named_values)
    return {"units.error_pct": errors[worst],
            "units.r_unit_kohm": mean / 1e3,
            "units.spread_pct": statistics.stdev(named_values) / mean * 100,
            "worst": worst}


def report(result):
    return [f"worst string: {result['worst']}",
            f"error_pct = {result['units.error_pct']:.4f}",
            f"r_unit_kohm = {result['units.r_unit_kohm']:.4f}",
            f"spread_pct = {result['units.spread_pct']:.4f}"]


def main(argv=None):
    from angler.benches import matched
    from angler.primitives import ResString

    return post(argv, "units", ResString, parse, figures, report, sizes=lambda cell: cell.units, keep=matched)


if __name__ == "__main__":
    sys.exit(main())
