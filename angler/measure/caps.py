# MIM array capacitance figures

import sys

from angler.measure.bench import BenchError, complete, post, rows


def parse(text):
    """Each array's group capacitances in farads from the bench log."""
    results = rows(text, "caps_result")
    for name, groups in results.items():
        if not all(value > 0 for value in groups):
            raise BenchError(f"{name}: every group must have a positive capacitance, not {groups}")
    return results


def figures(results, expected, unit_cell, units_per_group):
    """Worst group against the mean of its array in percent, and one unit of unit_cell in fF.

    expected maps each array to its count of groups.
    """
    complete(results, expected)
    errors = {}
    for name, groups in results.items():
        if len(groups) != expected[name]:
            raise BenchError(f"{name}: {len(groups)} values in the bench log, not one for each of "
                             f"its {expected[name]} groups")
        if len(groups) < 2:
            raise BenchError(f"{name} has one group, so there is no mismatch to measure")
        mean = sum(groups) / len(groups)
        for index, value in enumerate(groups):
            errors[(name, index)] = abs(value / mean - 1) * 100
    worst = max(errors, key=errors.get)
    unit = sum(results[unit_cell]) / len(results[unit_cell]) / units_per_group
    return {"caps.error_pct": errors[worst], "caps.c_unit_ff": unit * 1e15,
            "worst": f"{worst[0]} group {worst[1]}"}


def report(result):
    return [f"worst group: {result['worst']}",
            f"error_pct = {result['caps.error_pct']:.4f}",
            f"c_unit_ff = {result['caps.c_unit_ff']:.4f}"]


def units_per_group(name, design_dir="designs"):
    """Units in each top-plate group of the named MIM array of the design files."""
    from angler import designs
    from angler.primitives import MimArray

    for cell in designs.cells(design_dir):
        if isinstance(cell, MimArray) and cell.name == name:
            return cell.units_per_group
    raise BenchError(f"no MIM array {name} in the design files")


def main(argv=None):
    from angler.primitives import MimArray

    def named_figures(results, expected, unit_cell):
        return figures(results, expected, unit_cell, units_per_group(unit_cell))

    return post(argv, "caps", MimArray, parse, named_figures, report,
                sizes=lambda cell: len(cell.tops()))


if __name__ == "__main__":
    sys.exit(main())
