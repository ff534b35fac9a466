# VCO tuning curves for the README's plots, run outside CI
"""f against the DAC code at vf = 0.5 and 1.3 V, on the header and netlist of a finished
sign-off run at each of its corners, and f against vf at the codes nearest 120, 140 and
160 MHz, read from the same run's tune bench. Run from the top of the project, after
signoff run signoff/vco.toml:

    python -m angler.measure.vco_curves [--run build/signoff/vco] [--out build/curves] [--csv doc/vco_curves.csv]

The code sweep is one transient a pass. The short pass of the band bench reads every
code; a code that it reads below 100 MHz is read again over a window sized from the
readings of its neighbours and of code 63 at vf = 1.3 V in the run's reach bench, and
a code that still reads 0 gets a third window that holds five crossings down to 10 MHz.
"""

import argparse
import csv
import re
import sys
from multiprocessing import Pool
from pathlib import Path

from angler.blocks.vco import Design
from angler.measure import vco_bench as bench
from angler.measure.bench import BenchError

CODES = list(range(64))
SWEEP_VF = (bench.VF_LOW, bench.VF_HIGH)
CORNERS = ("tt", "ss_1v62", "ff_1v98")
FAST_MHZ = 100.0        # a short reading at or above this stands
SLOWEST_MHZ = 10.0      # the last window holds five crossings at this frequency
MARGIN = 0.7            # the second window holds five crossings down to this share of the estimate
FIELDS = ("corner", "sweep", "code", "vf", "f_mhz")


def figure(log, name):
    """One 'name = value' line of a bench's log, as a float."""
    found = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if not found:
        raise BenchError(f"the bench's log holds no {name}")
    return float(found.group(1))


def environment(run, corner, out):
    """The sign-off environment of the run's reach bench at corner, with a folder of our own."""
    folder = run / "spec" / "reach" / corner
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing; run signoff run signoff/vco.toml first")
    found = re.search(r"^\.param vdd=(\S+)\s*$", header.read_text(), re.MULTILINE)
    if not found:
        raise BenchError(f"{header} sets no vdd")
    # the decks run in folders of their own, so the includes must not be relative
    return {"SIGNOFF_DIR": str(out / corner), "SIGNOFF_HEADER": str(header.resolve()),
            "SIGNOFF_NETLIST": str(netlist.resolve()),
            "SIGNOFF_VDD": found.group(1), "SIGNOFF_CORNER": corner}


def estimates(readings, floor):
    """A lower estimate of f at each code that read 0: the line from the last code that read
    above 0 before it to floor at code 63."""
    known = [code for code in CODES if readings[code] > 0]
    if not known:
        return {code: floor for code in CODES}
    last = known[-1]
    guess = {}
    for code in CODES:
        if readings[code] > 0:
            guess[code] = readings[code]
        elif code < last:
            following = min(other for other in known if other > code)
            guess[code] = readings[following]
        else:
            share = (code - last) / max(63 - last, 1)
            guess[code] = readings[last] + share * (floor - readings[last])
    return guess


def code_sweep(design, env, vf, floor):
    """f (MHz) at every code and one vf, floor being a lower bound at code 63."""
    if floor <= 0:
        raise BenchError("the reach bench read code 63 as stopped, so no window can be sized for it")
    label = f"vf{vf:.1f}".replace(".", "p")
    steps = [bench.Step(code, vf, *bench.SHORT) for code in CODES]
    short = bench.simulate(steps, design, env, "curves", f"short_{label}", bench.SHORT_LEAST)
    readings = {code: (value if value >= FAST_MHZ else 0.0) for code, value in zip(CODES, short)}
    for attempt, margin in (("full", MARGIN), ("slow", None)):
        again = [code for code in CODES if readings[code] == 0]
        if not again:
            break
        guess = estimates(readings, floor)
        slowest = {code: SLOWEST_MHZ if margin is None else max(margin * guess[code], SLOWEST_MHZ)
                   for code in again}
        steps = [bench.Step(code, vf, bench.RESTART_NS, 5.5e3 / slowest[code]) for code in again]
        readings.update(zip(again, bench.simulate(steps, design, env, "curves", f"{attempt}_{label}",
                                                  bench.LEAST)))
    return readings


def tune_curves(run, corner):
    """f against vf at each code of the run's tune bench, from its log."""
    path = run / "spec" / "tune" / corner / "command.log"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = [(int(code), float(vf), float(value)) for code, vf, value in
            re.findall(r"^full code (\d+) vf (\d\.\d) V: (\S+) MHz$", path.read_text(), re.MULTILINE)]
    codes = sorted({code for code, _, _ in rows})
    if not codes or len(rows) != len(codes) * len(bench.TUNE_VF):
        raise BenchError(f"{path} does not hold a full vf sweep at each of its codes")
    return rows


def corner_rows(job):
    """Every reading of one corner, and the ns of transient that ngspice ran for them."""
    run, out, corner = job
    design = Design.load()
    env = environment(run, corner, out)
    floor = figure((run / "spec" / "reach" / corner / "command.log").read_text(), "f_low_mhz")
    rows = []
    for vf in SWEEP_VF:
        readings = code_sweep(design, env, vf, floor)
        rows += [(corner, "code", code, vf, readings[code]) for code in CODES]
    rows += [(corner, "vf", code, vf, value) for code, vf, value in tune_curves(run, corner)]
    return rows, bench.simulated[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m angler.measure.vco_curves", description=__doc__.split("\n\n")[0])
    parser.add_argument("--run", type=Path, default=Path("build/signoff/vco"))
    parser.add_argument("--out", type=Path, default=Path("build/curves"))
    parser.add_argument("--csv", type=Path, default=Path("doc/vco_curves.csv"))
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once, one ngspice each")
    parser.add_argument("--name", default=None, help="how the CSV's first line names the sign-off run")
    args = parser.parse_args(argv)
    jobs = [(args.run, args.out, corner) for corner in args.corner or CORNERS]
    try:
        if args.jobs > 1:
            with Pool(min(args.jobs, len(jobs))) as pool:
                results = pool.map(corner_rows, jobs)
        else:
            results = [corner_rows(job) for job in jobs]
    except (BenchError, OSError, ValueError) as error:
        print(f"vco_curves: {error}", file=sys.stderr)
        return 1
    rows = [row for found, _ in results for row in found]
    simulated = sum(ns for _, ns in results)
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    with open(args.csv, "w", newline="") as handle:
        handle.write("# Written by python -m angler.measure.vco_curves from the sign-off run "
                     f"{args.name or 'in ' + str(args.run)}: the code sweeps simulated on its headers and "
                     "netlists, the vf sweeps read from its tune bench.\n")
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for corner, sweep, code, vf, value in rows:
            writer.writerow((corner, sweep, code, f"{vf:.1f}", f"{value:.3f}"))
    print(f"vco_curves: {len(rows)} readings in {args.csv}; ngspice ran {simulated:.0f} ns of transient")
    return 0


if __name__ == "__main__":
    sys.exit(main())
