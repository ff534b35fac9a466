# VCO buffer bench

import argparse
import sys
import tomllib
from pathlib import Path

from angler.blocks.vco import Design, render
from angler.measure.bench import BenchError
from angler.measure.vco import duty_pct
from angler.measure.vco_bench import run
from angler.sizing.vco import Corner, header

LIMITS = Path("signoff/vco.limits.toml")
PERIOD_NS = 1e3 / 140.0
FAST_NS = 0.1
SLOW_NS = PERIOD_NS / 4
SETTLE_PERIODS = 3
PERIODS = 10
LOAD = "100f"

# rise and fall time of each input (ns); b is a delayed by half a period
CASES = {
    "slow_rise": (SLOW_NS, FAST_NS),
    "slow_fall": (FAST_NS, SLOW_NS),
    "equal": (SLOW_NS, SLOW_NS),
}

DECK = """* VCO buffer alone, {case} input at {corner}
{header}
{cells}

vsupply vdd 0 {{vdd}}
va a 0 pulse(0 {{vdd}} 0 {rise}n {fall}n {width}n {period}n)
vb b 0 pulse(0 {{vdd}} {half}n {rise}n {fall}n {width}n {period}n)
xbuffer a b out vdd 0 vco_buffer
cload out 0 {load}

.options num_threads=1
.control
tran 2p {stop}n
wrdata out.txt v(out)
.endc
.end
"""


def short_corners(path=LIMITS):
    """The corners of the short-form specification."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise BenchError(f"{path} lists no corner")
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                   entry.get("res", "nom"), entry.get("cap", "nom")) for entry in entries]


def cells(design):
    return "\n".join([render("vco_latch.spice.j2", design), render("vco_buffer.spice.j2", design)])


def deck(design, corner, case):
    rise, fall = CASES[case]

    # a is above mid-rail for exactly half a period
    width = PERIOD_NS / 2 - rise / 2 - fall / 2
    stop = (SETTLE_PERIODS + PERIODS + 1) * PERIOD_NS
    return DECK.format(case=case, corner=corner.name, header=header(corner), cells=cells(design),
                       rise=f"{rise:.5f}", fall=f"{fall:.5f}", width=f"{width:.5f}",
                       period=f"{PERIOD_NS:.5f}", half=f"{PERIOD_NS / 2:.5f}", load=LOAD, stop=f"{stop:.4f}")


def duty(design, corner, case, folder):
    """Duty in percent at out over PERIODS periods after SETTLE_PERIODS."""
    folder = Path(folder)
    time, (value,), _ = run(deck(design, corner, case), {"SIGNOFF_DIR": str(folder.parent)},
                            "buffer", folder.name, 1)
    start = SETTLE_PERIODS * PERIOD_NS * 1e-9
    return duty_pct(time, value, corner.vdd / 2, start, start + (PERIODS + 0.5) * PERIOD_NS * 1e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m angler.measure.vco_buffer")
    parser.add_argument("--out", default="build/buffer", help="folder for the runs")
    args = parser.parse_args(argv)
    design = Design.load()
    worst = 0.0
    for corner in short_corners():
        for case in CASES:
            print(f"buffer: {case} input at {corner.name}", flush=True)
            reading = duty(design, corner, case, Path(args.out) / corner.name / case)
            worst = max(worst, abs(reading - 50.0))
            print(f"buffer: {case} at {corner.name}: {reading:.2f} %")
    print(f"buffer: greatest departure from 50 %: {worst:.2f} points")
    return 0 if worst <= 1.0 else 1


if __name__ == "__main__":
    sys.exit(main())
