# VCO frequency benches

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from angler.blocks.vco import STAGES, Design
from angler.measure.bench import BenchError
from angler.measure.vco import (band_overlap, frequency_mhz, kf_figures, kf_steps, read_wrdata,
                                select_pairs)
from angler.primitives.base import TEMPLATES

EDGE_NS = 1.0           # vc and vf steps, slow enough for cap_var_lvt's model to converge at ff
STEP_NS = 0.1           # print step, which ngspice also takes as its largest step
LOAD = "100f"
LEAST = 5
SHORT_LEAST = 2
SHORT = (3.0, 20.0)     # settle and window of a short-pass step (ns): two crossings down to 100 MHz
SLOWEST_MHZ = 60.0      # a full window still holds five crossings at this frequency
RESTART_NS = 30.0       # settle after a code that read 0 in the short pass
VF_LOW, VF_MID, VF_HIGH = 0.5, 0.9, 1.3
TUNE_VF = [round(0.5 + 0.1 * index, 1) for index in range(9)]
TARGETS = (120.0, 140.0, 160.0)
BAND_HIGH = 160.0
FINE_MHZ = 60.0         # greatest fine range that the short pass allows for
LOCATE_CODES = list(range(0, 64, 4)) + [63]
simulated = [0.0]       # ns of transient run by this bench


@dataclass(frozen=True)
class Step:
    code: int
    vf: float
    settle: float       # ns
    window: float       # ns


def differential_state():
    """Node levels of a running ring: each stage the inverse of the one before, a high and b low at stage 1."""
    state = []
    for index in range(1, STAGES + 1):
        high = index % 2 == 1
        state += [(f"a{index}", high), (f"b{index}", not high)]
    return state


def stimulus(steps, design, vdd):
    """PWL points of vc and vf, and the measuring window of each step (s)."""
    vc, vf, windows = [], [], []
    time = 0.0
    for index, step in enumerate(steps):
        level = design.level(step.code, vdd)
        if index == 0:
            vc.append((0.0, level))
            vf.append((0.0, step.vf))
        else:
            vc += [(time, vc[-1][1]), (time + EDGE_NS, level)]
            vf += [(time, vf[-1][1]), (time + EDGE_NS, step.vf)]
        start = time + step.settle
        time = start + step.window
        windows.append((start * 1e-9, time * 1e-9))
    return vc, vf, windows, time


def points(pairs):
    return " ".join(f"{time:.4f}n {value:.6f}" for time, value in pairs)


def deck(steps, design, environment, bench, label):
    vdd = float(environment["SIGNOFF_VDD"])
    vc, vf, windows, stop = stimulus(steps, design, vdd)
    text = TEMPLATES.get_template("vco_sweep.sp.j2").render(
        bench=bench, label=label, corner=environment["SIGNOFF_CORNER"],
        header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
        vc=points(vc), vf=points(vf), load=LOAD, state=differential_state(),
        step=f"{STEP_NS}n", stop=f"{stop + 1.0:.4f}n")
    return text, windows


def simulate(steps, design, environment, bench, label, least):
    """Run one transient of steps in a folder of its own and read f (MHz) in each window."""
    folder = Path(environment["SIGNOFF_DIR"]) / label
    folder.mkdir(parents=True, exist_ok=True)
    text, windows = deck(steps, design, environment, bench, label)
    (folder / "deck.sp").write_text(text)
    (folder / "out.txt").unlink(missing_ok=True)
    print(f"{bench}: {label} pass, {len(steps)} steps, {windows[-1][1] * 1e9:.0f} ns", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    print(f"{bench}: {label} pass took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} s "
          "of ngspice CPU time", flush=True)
    log = run.stdout + run.stderr
    (folder / "deck.log").write_text(log)
    if run.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        raise BenchError(f"ngspice failed on the {label} pass; see {folder / 'deck.log'}")
    simulated[0] += windows[-1][1] * 1e9
    time, value = read_wrdata(folder / "out.txt")
    level = float(environment["SIGNOFF_VDD"]) / 2
    readings = [frequency_mhz(time, value, level, start, stop, least) for start, stop in windows]
    for step, reading in zip(steps, readings):
        print(f"{label} code {step.code} vf {step.vf:.1f} V: {reading:.2f} MHz")
    return readings


def full_window(short_mhz, fraction):
    """A window that holds five rising crossings down to fraction of the short reading, or SLOWEST_MHZ.

    A step that runs slower than that reads 0 MHz, which fails its row, so a short
    window can fail a good ring but never pass a bad one.
    """
    slowest = max(fraction * short_mhz, SLOWEST_MHZ)
    return 5.5e3 / slowest


def settle(short_mhz):
    """One period of the short reading, or a start-up time after a code that read 0."""
    return RESTART_NS if short_mhz == 0 else max(1e3 / short_mhz, 3.0)


def reach(design, environment):
    steps = [Step(0, VF_LOW, 5.0, full_window(150.0, 1.0)), Step(63, VF_HIGH, RESTART_NS, 5.5e3 / 20.0)]
    high, low = simulate(steps, design, environment, "reach", "full", LEAST)
    return [f"f_high_mhz = {high:.3f}", f"f_low_mhz = {low:.3f}"]


def band(design, environment):
    """band.overlap_mhz from a short pass that selects pairs of codes, then a full pass on them.

    The short pass reads every code at vf = 0.5 V, and vf = 1.3 V only where the
    0.5 V reading lies between 160 and FINE_MHZ above it. Elsewhere f(1.3 V) is taken
    as f(0.5 V), its bound where tuning is monotonic, so a code at or below 160 MHz
    at 0.5 V is below it at 1.3 V too.
    """
    steps = [Step(code, VF_LOW, *SHORT) for code in range(64)]
    low = simulate(steps, design, environment, "band", "short", SHORT_LEAST)
    near = [code for code in range(64) if BAND_HIGH < low[code] <= BAND_HIGH + FINE_MHZ]
    high = dict.fromkeys(range(64))
    if near:
        steps = [Step(code, VF_HIGH, *SHORT) for code in near]
        high.update(zip(near, simulate(steps, design, environment, "band", "short_high", SHORT_LEAST)))
    short = {code: (low[code], low[code] if high[code] is None else high[code]) for code in range(64)}
    codes = select_pairs(short)
    print(f"band: pairs selected from the short pass hold codes {codes}")

    # measure both codes of every selected pair in full, allowing for the fine range where
    # the 1.3 V reading was taken from the 0.5 V one
    steps = []
    for code in codes:
        steps.append(Step(code, VF_LOW, settle(low[code]), full_window(low[code], 0.9)))
        fraction = 0.6 if high[code] is None else 0.9
        steps.append(Step(code, VF_HIGH, settle(short[code][1]), full_window(short[code][1], fraction)))
    readings = simulate(steps, design, environment, "band", "full", LEAST)
    full = {code: (readings[2 * index], readings[2 * index + 1]) for index, code in enumerate(codes)}

    # a code that runs at 0.5 V and reads 0 at 1.3 V would raise the overlap, so it is undecided
    for code, (fast, slow) in full.items():
        if fast > 0 and slow == 0:
            raise BenchError(f"code {code} runs at {fast:.1f} MHz at vf = 0.5 V and reads 0 at 1.3 V")
    result = band_overlap(full)
    return [f"overlap_mhz = {result['overlap_mhz']:.3f}", f"overlap_code = {result['pair']}"]


def nearest(readings, target):
    """The code whose reading lies nearest the target; the lower code on a tie."""
    return min(sorted(readings), key=lambda code: abs(readings[code] - target))


def tune(design, environment):
    # locate each target on every fourth code, then on the codes around it
    steps = [Step(code, VF_MID, *SHORT) for code in LOCATE_CODES]
    located = dict(zip(LOCATE_CODES, simulate(steps, design, environment, "tune", "locate", SHORT_LEAST)))
    around = set()
    for target in TARGETS:
        centre = nearest(located, target)
        around.update(code for code in range(centre - 4, centre + 5) if 0 <= code <= 63)
    around = sorted(around - set(located))
    steps = [Step(code, VF_MID, *SHORT) for code in around]
    located.update(zip(around, simulate(steps, design, environment, "tune", "refine", SHORT_LEAST)))
    chosen = {target: nearest(located, target) for target in TARGETS}
    print("tune: codes nearest " + ", ".join(f"{target:.0f} MHz: {code}" for target, code in chosen.items()))

    # sweep vf at each chosen code
    steps = []
    for code in sorted(set(chosen.values())):
        for vf in TUNE_VF:
            steps.append(Step(code, vf, settle(located[code]), full_window(located[code], 0.85)))
    readings = simulate(steps, design, environment, "tune", "full", LEAST)
    per_code = {}
    for index, code in enumerate(sorted(set(chosen.values()))):
        values = readings[index * len(TUNE_VF):(index + 1) * len(TUNE_VF)]
        per_code[code] = kf_steps(TUNE_VF, values)
        print(f"tune: code {code} K_F steps " + " ".join(f"{value:.2f}" for value in per_code[code]))
    result = kf_figures(per_code)
    lines = [f"kf_min_mhz_per_v = {result['kf_min_mhz_per_v']:.3f}",
             f"kf_max_mhz_per_v = {result['kf_max_mhz_per_v']:.3f}",
             f"monotonic = {result['monotonic']}"]
    lines += [f"code_{target:.0f}mhz = {code}" for target, code in chosen.items()]
    return lines


BENCHES = {"reach": reach, "band": band, "tune": tune}
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m angler.measure.vco_bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"{argv[0]}: sign-off set no {', '.join(missing)}", file=sys.stderr)
        return 1
    try:
        lines = BENCHES[argv[0]](Design.load(), os.environ)
    except (BenchError, ValueError, OSError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"simulated_ns = {simulated[0]:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
