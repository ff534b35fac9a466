# VCO frequency benches

import fcntl
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from angler.blocks.vco import STAGES, Design
from angler.measure.bench import BenchError
from angler.measure.vco import (band_overlap, duty_pct, extremes, frequency_mhz, kf_figures, kf_steps,
                                read_vectors, select_pairs, settle_ns, supply_ua)
from angler.primitives.base import TEMPLATES

EDGE_NS = 1.0           # vc and vf steps, slow enough for cap_var_lvt's model to converge at ff
STEP_NS = 0.1           # print step, which ngspice also takes as its largest step
LOAD = "100f"
LEAST = 5
SHORT_LEAST = 2
SHORT = (3.0, 20.0)     # settle and window of a short-pass step (ns): two crossings down to 100 MHz
SLOWEST_MHZ = 60.0      # a full window still holds five crossings at this frequency
RESTART_NS = 30.0       # settle after a code that read 0 in the short pass
CODE_SETTLE_NS = 40.0   # settle of a code's first plateau after a step of vc, for the bias chain
RETRY_STEPS_NS = (STEP_NS / 2, STEP_NS / 5)
RETRY_LOGS = ("deck_first.log", "deck_second.log")
REACH_SLOWEST_MHZ = 15.0  # the code-63 window holds five crossings down to this at every start phase
VF_LOW, VF_MID, VF_HIGH = 0.5, 0.9, 1.3
TUNE_VF = [round(0.5 + 0.1 * index, 1) for index in range(9)]
TARGETS = (120.0, 140.0, 160.0)
BAND_HIGH = 160.0
FINE_MHZ = 60.0         # greatest fine range that the short pass allows for
LOCATE_CODES = list(range(0, 64, 4)) + [63]
PERIODS = 10            # periods of the supply current
RAMP_NS = 20.0
START_VF = 1.3
START_RUNS_NS = (100.0, 280.0)  # run after the ramp; the longer one only where the ring did not settle
PUSHING_VDD = (1.7, 1.9)
PUSHING_SLOWEST_MHZ = 40.0  # f moves by a third or more over the supply step, so the window allows for it
MC_VF = (VF_LOW, VF_MID, VF_HIGH)
simulated = [0.0]       # ns of transient run by this bench


@dataclass(frozen=True)
class Step:
    code: int
    vf: float
    settle: float       # ns
    window: float       # ns
    vdd: float = None   # the corner's where None


def differential_state(high="{vdd}"):
    """Node levels of a running ring: each stage the inverse of the one before, a high and b low at stage 1."""
    state = []
    for index in range(1, STAGES + 1):
        up = index % 2 == 1
        state += [(f"a{index}", high if up else 0), (f"b{index}", 0 if up else high)]
    return state


def latch_state(phase, high="{vdd}"):
    """The common-mode latch state: stages alternately both high and both low, stage 1 high in phase 0."""
    state = []
    for index in range(1, STAGES + 1):
        level = high if (index + phase) % 2 == 1 else 0
        state += [(f"a{index}", level), (f"b{index}", level)]
    return state


def stimulus(steps, design, vdd):
    """PWL points of vc, vf and the supply, and the measuring window of each step (s)."""
    vc, vf, supply, windows = [], [], [], []
    time = 0.0
    for index, step in enumerate(steps):
        rail = vdd if step.vdd is None else step.vdd
        level = design.level(step.code, rail)
        if index == 0:
            vc.append((0.0, level))
            vf.append((0.0, step.vf))
            supply.append((0.0, rail))
        else:
            vc += [(time, vc[-1][1]), (time + EDGE_NS, level)]
            vf += [(time, vf[-1][1]), (time + EDGE_NS, step.vf)]
            supply += [(time, supply[-1][1]), (time + EDGE_NS, rail)]
        start = time + step.settle
        time = start + step.window
        windows.append((start * 1e-9, time * 1e-9))
    return vc, vf, supply, windows, time


def points(pairs):
    return "pwl(" + " ".join(f"{time:.4f}n {value:.6f}" for time, value in pairs) + ")"


def render(environment, bench, label, supply, vc, vf, stop, probes, state=(), uic=False, measures=()):
    return TEMPLATES.get_template("vco_sweep.sp.j2").render(
        bench=bench, label=label, corner=environment["SIGNOFF_CORNER"],
        header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
        supply=supply, vc=vc, vf=vf, load=LOAD, state=list(state), uic=uic,
        step=f"{STEP_NS}n", stop=f"{stop:.4f}n", probes=probes, measures=list(measures))


def deck(steps, design, environment, bench, label, probes=("v(out)",), measures=()):
    if not steps:
        raise BenchError(f"{bench}: the {label} pass has no step")
    vdd = float(environment["SIGNOFF_VDD"])
    vc, vf, supply, windows, stop = stimulus(steps, design, vdd)
    rail = "{vdd}" if all(step.vdd is None for step in steps) else points(supply)
    high = "{vdd}" if steps[0].vdd is None else f"{steps[0].vdd}"
    text = render(environment, bench, label, rail, points(vc), points(vf), stop + 1.0, probes,
                  state=differential_state(high), measures=measures)
    return text, windows


def run(text, environment, bench, label, count, tries=0):
    """Run one deck in a folder of its own and read its count probes."""
    folder = Path(environment["SIGNOFF_DIR"]) / label
    folder.mkdir(parents=True, exist_ok=True)
    deck = text if not tries else shorter_step(text, RETRY_STEPS_NS[tries - 1])
    (folder / "deck.sp").write_text(deck)
    (folder / "out.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    print(f"{bench}: {label} took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} s "
          "of ngspice CPU time", flush=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    failed = result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE)

    # cap_var_lvt's model can overflow its cosh on a long time step (one mismatch sample in 300
    # at tt, and the schematic at tt with the 15/0.5 source); the run is made again with the
    # largest step cut, first to half the print step and then to a fifth of it
    if failed and "out of range for cosh" in log and tries < len(RETRY_STEPS_NS):
        print(f"{bench}: {label} stopped on cap_var_lvt's cosh; running it again with a step of "
              f"{RETRY_STEPS_NS[tries]:g} ns at most", flush=True)
        (folder / "deck.log").rename(folder / RETRY_LOGS[tries])
        return run(text, environment, bench, label, count, tries + 1)
    if failed:
        raise BenchError(f"ngspice failed on the {label} run; see {folder / 'deck.log'}")
    time, vectors = read_vectors(folder / "out.txt", count)
    return time, vectors, log


def shorter_step(text, step_ns):
    """The deck with the largest time step of its transient set to step_ns."""
    deck, found = re.subn(r"^tran (\S+) (\S+)( uic)?$", rf"tran \1 \2 0 {step_ns:g}n\3", text, flags=re.MULTILINE)
    if found != 1:
        raise BenchError(f"the deck holds {found} tran lines where one was expected")
    return deck


def transient(steps, design, environment, bench, label, probes=("v(out)",), measures=()):
    """One transient of steps; the time, each probe and the window of each step (s)."""
    text, windows = deck(steps, design, environment, bench, label, probes, measures)
    print(f"{bench}: {label} pass, {len(steps)} steps, {windows[-1][1] * 1e9:.0f} ns", flush=True)
    time, vectors, log = run(text, environment, bench, label, len(probes))
    simulated[0] += windows[-1][1] * 1e9
    return time, vectors, windows, log


def rail(step, environment):
    return float(environment["SIGNOFF_VDD"]) if step.vdd is None else step.vdd


def simulate(steps, design, environment, bench, label, least):
    """Run one transient of steps and read f (MHz) in each window."""
    time, (value,), windows, _ = transient(steps, design, environment, bench, label)
    readings = [frequency_mhz(time, value, rail(step, environment) / 2, start, stop, least)
                for step, (start, stop) in zip(steps, windows)]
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
    steps = [Step(0, VF_LOW, 5.0, full_window(150.0, 1.0)), Step(63, VF_HIGH, RESTART_NS, 5.5e3 / REACH_SLOWEST_MHZ)]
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
    if not codes:
        readings = [(f, code, vf) for code in range(64)
                    for f, vf in ((low[code], VF_LOW), (high[code], VF_HIGH)) if f is not None]
        top = max(readings, key=lambda reading: reading[0])
        bottom = min(readings, key=lambda reading: reading[0])
        raise BenchError(f"no pair of adjacent codes meets 120 to 160 MHz in the short pass, whose "
                         f"readings run from {top[0]:.1f} MHz (code {top[1]}, vf = {top[2]} V) down to "
                         f"{bottom[0]:.1f} MHz (code {bottom[1]}, vf = {bottom[2]} V)")
    print(f"band: pairs selected from the short pass hold codes {codes}")

    # measure both codes of every selected pair in full, allowing for the fine range where
    # the 1.3 V reading was taken from the 0.5 V one
    steps = []
    for code in codes:
        steps.append(Step(code, VF_LOW, max(settle(low[code]), CODE_SETTLE_NS), full_window(low[code], 0.9)))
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


@contextmanager
def locked(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def circuit_key(design, environment):
    """A digest of what decides f at a code: header (comments left out), netlist, DAC levels and the rail."""
    digest = hashlib.sha256()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        text = Path(environment[name]).read_text()
        digest.update("\n".join(line for line in text.splitlines() if not line.startswith("*")).encode())
    vdd = float(environment["SIGNOFF_VDD"])
    digest.update(repr([design.level(code, vdd) for code in range(64)]).encode())
    digest.update(repr((vdd, VF_MID, LOCATE_CODES, SHORT, SHORT_LEAST)).encode())
    return digest.hexdigest()[:20]


def locate(design, environment, bench):
    """f at vf = 0.9 V on every fourth code, then on the codes around each target.

    Benches of one sign-off run share the result through a file beside their
    folders, keyed by a digest of the circuit, so the sweep runs once a corner.
    """
    store = Path(environment["SIGNOFF_DIR"]).parent.parent / "located"
    key = circuit_key(design, environment)
    path = store / f"{key}.json"
    with locked(store / f"{key}.lock"):
        if path.exists():
            print(f"{bench}: codes located at vf = {VF_MID} V read from {path}")
            return {int(code): value for code, value in json.loads(path.read_text()).items()}

        steps = [Step(code, VF_MID, *SHORT) for code in LOCATE_CODES]
        located = dict(zip(LOCATE_CODES, simulate(steps, design, environment, bench, "locate", SHORT_LEAST)))
        around = set()
        for target in TARGETS:
            centre = nearest(located, target)
            around.update(code for code in range(centre - 4, centre + 5) if 0 <= code <= 63)
        around = sorted(around - set(located))
        steps = [Step(code, VF_MID, *SHORT) for code in around]
        located.update(zip(around, simulate(steps, design, environment, bench, "refine", SHORT_LEAST)))
        path.write_text(json.dumps({str(code): located[code] for code in sorted(located)}))
        return located


def tune_steps(codes, located):
    """The vf sweep at each code, in one transient."""
    return [Step(code, vf, max(settle(located[code]), CODE_SETTLE_NS if index == 0 else 0.0),
                 full_window(located[code], 0.85))
            for code in codes for index, vf in enumerate(TUNE_VF)]


def tune(design, environment):
    located = locate(design, environment, "tune")
    chosen = {target: nearest(located, target) for target in TARGETS}
    print("tune: codes nearest " + ", ".join(f"{target:.0f} MHz: {code}" for target, code in chosen.items()))

    readings = simulate(tune_steps(sorted(set(chosen.values())), located), design, environment,
                        "tune", "full", LEAST)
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


def period_window(short_mhz, periods):
    """A window that holds periods + 1 rising crossings down to 0.9 of the short reading."""
    if short_mhz <= 0:
        raise BenchError("the code read 0 MHz where it was located")
    return (periods + 1.5) * 1e3 / (0.9 * short_mhz)


def meas_duty(probe, level, start_ns, periods, tag):
    """ngspice's own reading of the duty of probe over periods whole periods after start_ns."""
    lines = [f"meas tran {tag}_r{index} when {probe}={level:.6f} rise={index} td={start_ns:.4f}n"
             for index in range(1, periods + 2)]
    lines += [f"meas tran {tag}_f{index} when {probe}={level:.6f} fall={index} td=$&{tag}_r1"
              for index in range(1, periods + 1)]
    high = " + ".join(f"{tag}_f{index} - {tag}_r{index}" for index in range(1, periods + 1))
    lines.append(f"let {tag}_duty = 100 * ({high}) / ({tag}_r{periods + 1} - {tag}_r1)")
    lines.append(f"echo {tag}_duty_pct $&{tag}_duty")
    return lines


def supply(design, environment):
    """Supply current at the 140 MHz code and the duty at out at the three band codes, vf = 0.9 V."""
    vdd = float(environment["SIGNOFF_VDD"])
    located = locate(design, environment, "supply")
    chosen = {target: nearest(located, target) for target in TARGETS}
    codes = sorted(set(chosen.values()))
    print("supply: codes nearest " + ", ".join(f"{target:.0f} MHz: {code}" for target, code in chosen.items()))

    # one transient over the codes; ngspice reads the duty of the 140 MHz window again
    steps = [Step(code, VF_MID, max(2e3 / located[code], 5.0), period_window(located[code], PERIODS))
             for code in codes]
    windows = stimulus(steps, design, vdd)[3]
    middle = codes.index(chosen[140.0])
    start_ns = windows[middle][0] * 1e9
    measures = (meas_duty("v(out)", vdd / 2, start_ns, PERIODS, "out")
                + meas_duty("v(xdut.a4)", 0.3 * vdd, start_ns, PERIODS, "node"))
    time, (out, current, node), windows, log = transient(
        steps, design, environment, "supply", "periods", ("v(out)", "i(vsupply)", "v(xdut.a4)"), measures)

    duty = {}
    for step, (start, stop) in zip(steps, windows):
        duty[step.code] = duty_pct(time, out, vdd / 2, start, stop)
        print(f"supply: code {step.code}: duty {duty[step.code]:.2f} %, "
              f"{frequency_mhz(time, out, vdd / 2, start, stop):.2f} MHz")
    (low_code, low), (high_code, high) = extremes(duty)
    start, stop = windows[middle]
    idd = supply_ua(time, out, current, vdd / 2, start, stop, PERIODS)

    # second reading of the 140 MHz window by the deck's own meas lines
    second = {}
    for tag in ("out", "node"):
        found = re.search(rf"^{tag}_duty_pct\s+(\S+)", log, re.MULTILINE)
        if not found:
            raise BenchError(f"the deck's meas lines gave no {tag}_duty_pct")
        second[tag] = float(found.group(1))
    lines = [f"idd_ua = {idd:.3f}", f"duty_min_pct = {low:.3f}", f"duty_max_pct = {high:.3f}",
             f"duty_min_code = {low_code}", f"duty_max_code = {high_code}",
             f"f_140_mhz = {frequency_mhz(time, out, vdd / 2, start, stop):.3f}",
             f"duty_140_pct = {duty[chosen[140.0]]:.3f}", f"meas_duty_140_pct = {second['out']:.3f}",
             f"node_duty_140_pct = {duty_pct(time, node, 0.3 * vdd, start, stop):.3f}",
             f"meas_node_duty_140_pct = {second['node']:.3f}"]
    return lines + [f"code_{target:.0f}mhz = {code}" for target, code in chosen.items()]


def start_run(design, environment, code, phase, after):
    """Time in ns to a settled out, from the end of the supply ramp (phase None) or from a latch state."""
    vdd = float(environment["SIGNOFF_VDD"])
    level = design.level(code, vdd)
    if phase is None:
        label = f"ramp_code{code}_{after:.0f}ns"
        origin = RAMP_NS
        ramp = [(0.0, 0.0), (RAMP_NS, 1.0)]
        supply, vc, vf = (points([(time, share * value) for time, share in ramp])
                          for value in (vdd, level, START_VF))
        text = render(environment, "startup", label, supply, vc, vf, origin + after, ("v(out)",), uic=True)
    else:
        label = f"latch{phase}_code{code}_{after:.0f}ns"
        origin = 0.0
        text = render(environment, "startup", label, "{vdd}", f"{level:.6f}", f"{START_VF}", after,
                      ("v(out)",), state=latch_state(phase))
    time, (out,), _ = run(text, environment, "startup", label, 1)
    simulated[0] += origin + after
    return settle_ns(time, out, vdd / 2, origin * 1e-9)


def start_time(design, environment, code, phase):
    """Start-up time, with a longer run where the first did not settle; past the limit where none did."""
    for after in START_RUNS_NS:
        found = start_run(design, environment, code, phase, after)
        if found is not None:
            return found
        print(f"startup: code {code} {'ramp' if phase is None else f'latch phase {phase}'} "
              f"not settled {after:.0f} ns after the start")
    return START_RUNS_NS[-1]


def startup(design, environment):
    located = locate(design, environment, "startup")
    codes = sorted({0, nearest(located, 120.0)})
    ramp, latch = {}, {}
    for code in codes:
        ramp[code] = start_time(design, environment, code, None)
        print(f"startup: code {code} from the ramp: {ramp[code]:.2f} ns")
        for phase in (0, 1):
            latch[(code, phase)] = start_time(design, environment, code, phase)
            print(f"startup: code {code} from latch phase {phase}: {latch[(code, phase)]:.2f} ns")
    _, (ramp_code, t_start) = extremes(ramp)
    _, (latch_case, t_latch) = extremes(latch)
    return [f"t_start_ns = {t_start:.3f}", f"t_latch_ns = {t_latch:.3f}", f"t_start_code = {ramp_code}",
            f"t_latch_code = {latch_case[0]}", f"t_latch_phase = {latch_case[1]}", f"code_120mhz = {codes[-1]}"]


def pushing(design, environment):
    """|df/dvdd| from 1.7 to 1.9 V at the 140 MHz code, vc ratiometric, vf = 0.9 V."""
    located = locate(design, environment, "pushing")
    code = nearest(located, 140.0)
    steps = [Step(code, VF_MID, settle(located[code]) + 2.0, 5.5e3 / PUSHING_SLOWEST_MHZ, vdd=vdd)
             for vdd in PUSHING_VDD]
    low, high = simulate(steps, design, environment, "pushing", "supply_step", LEAST)
    slope = (high - low) / (PUSHING_VDD[1] - PUSHING_VDD[0])
    return [f"mhz_per_v = {abs(slope):.3f}", f"df_dvdd_mhz_per_v = {slope:.3f}",
            f"f_1v7_mhz = {low:.3f}", f"f_1v9_mhz = {high:.3f}", f"code_140mhz = {code}"]


def nominal(environment):
    """The environment with a copy of the header that has the mismatch switched off."""
    text = Path(environment["SIGNOFF_HEADER"]).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=1\s*$", text, re.MULTILINE):
        raise BenchError("the header does not switch mismatch on, so this is no sample run")
    text = re.sub(r"^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", text, flags=re.MULTILINE)
    text = re.sub(r"^\.option seed=.*$", "* seed left out, as nothing here is drawn", text, flags=re.MULTILINE)
    path = Path(environment["SIGNOFF_DIR"]) / "nominal_header.spice"
    path.write_text(text)
    return {**environment, "SIGNOFF_HEADER": str(path)}


def kfmc(design, environment):
    """K_F over 0.5 to 1.3 V and the duty at out, at the nominal 140 MHz code, for one mismatch sample."""
    vdd = float(environment["SIGNOFF_VDD"])
    located = locate(design, nominal(environment), "kfmc")
    code = nearest(located, 140.0)
    print(f"kfmc: nominal 140 MHz code {code}, seed {environment.get('SIGNOFF_SEED', 'none')}")
    steps = [Step(code, vf, settle(located[code]) + 2.0, full_window(located[code], 0.85)) for vf in MC_VF]
    time, (out,), windows, _ = transient(steps, design, environment, "kfmc", "fine")
    freq = [frequency_mhz(time, out, vdd / 2, start, stop, LEAST) for start, stop in windows]
    duty = {step.vf: duty_pct(time, out, vdd / 2, start, stop) for step, (start, stop) in zip(steps, windows)}
    for step, reading in zip(steps, freq):
        print(f"kfmc: vf {step.vf:.1f} V: {reading:.2f} MHz, duty {duty[step.vf]:.2f} %")
    (_, low), (_, high) = extremes(duty)
    return [f"kf_avg_mhz_per_v = {(freq[0] - freq[-1]) / (MC_VF[-1] - MC_VF[0]):.4f}",
            f"duty_min_pct = {low:.3f}", f"duty_max_pct = {high:.3f}", f"code_140mhz = {code}"]


UNIT_DECK = """* res_xhigh_po units of the VCO bias at {corner}
.include {header}
.include {netlist}

vfloor floor 0 1
xfloor floor 0 0 {floor}
vdegeneration degeneration 0 1
xdegeneration degeneration 0 0 {degeneration}

.control
op
let floor_ohm = -1 / i(vfloor)
let degeneration_ohm = -1 / i(vdegeneration)
echo unit_ohm $&floor_ohm $&degeneration_ohm
.endc
.end
"""
RESISTOR = re.compile(r"^x\S*\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_xhigh_po\S*)\s+(.*?)\s*$", re.IGNORECASE)


def resistor_unit(text, length):
    """The model and parameters of the netlist's first res_xhigh_po of one length (um)."""
    for line in text.splitlines():
        match = RESISTOR.match(line)
        found = re.search(r"(?:^|\s)l=(\S+)", match.group(2)) if match else None
        if found and found.group(1).replace(".", "", 1).isdigit() and float(found.group(1)) == length:
            return f"{match.group(1)} {match.group(2)}"
    raise BenchError(f"the netlist holds no res_xhigh_po of length {length:g} um")


def units(design, environment):
    """One unit of the floor string and one of the degeneration, as the netlist draws them,
    1 V across each, at the corner's models."""
    netlist = Path(environment["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    deck_text = UNIT_DECK.format(corner=environment["SIGNOFF_CORNER"], header=environment["SIGNOFF_HEADER"],
                                 netlist=netlist, floor=resistor_unit(text, design.floor.l),
                                 degeneration=resistor_unit(text, design.degeneration.l))
    folder = Path(environment["SIGNOFF_DIR"]) / "units"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        raise BenchError(f"ngspice failed on the units run; see {folder / 'deck.log'}")
    return unit_lines(log)


def unit_lines(log):
    found = re.findall(r"^unit_ohm (\S+) (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the units run printed {len(found)} unit_ohm lines, not one")
    try:
        floor, degeneration = (float(value) for value in found[0])
    except ValueError:
        raise BenchError(f"unparsed unit_ohm line: {' '.join(found[0])}") from None
    if not all(math.isfinite(value) and value > 0 for value in (floor, degeneration)):
        raise BenchError(f"the units run read {floor} and {degeneration} ohm")
    return [f"floor_unit_ohm = {floor:.2f}", f"degeneration_unit_ohm = {degeneration:.2f}"]


BENCHES = {"reach": reach, "band": band, "tune": tune, "supply": supply, "startup": startup,
           "pushing": pushing, "kfmc": kfmc, "units": units}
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
