# Stage node capacitance and simulation speed

import argparse
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from angler.blocks import ring
from angler.blocks.stage import PORTS, Stage
from angler.blocks.vco import RC_STAGES, STAGES, STARTUP_STAGES, Design, netlist, rc_stages_netlist, wired_netlist
from angler.measure.bench import BenchError
from angler.measure.vco import crossings, extremes
from angler.measure.vco_bench import (LEAST, VF_LOW, VF_MID, Step, full_window, locate, nearest, run, settle,
                                      simulate)
from angler.sizing.vco import Corner, header
from angler.tcl import GRID_UM

VDD = 1.8
VF = 0.9
MID = 0.9
CORNER = Corner("tt", "tt", VDD, 27.0)
OUTPUTS = ("outa", "outb")
SIGNALS = ring.SIGNALS
SOURCES = {port: f"v{port}" for port in PORTS}
INNER = ("pa", "pb", "na", "nb")
STARTUP_INNER = ("startmid", "dummymid")
TARGET_MHZ = 140.0

# Read at 10 kHz and again a decade up. At the held bias the switch channels reach pa and
# na through some MOhm, so their share of an output falls off at high frequency: with the
# 8/0.5 source and 4/0.5 sink the readings at 1 and 10 MHz lay 0.47 % apart, and with the
# 12/0.5 source and 6/0.5 sink those at 100 kHz and 1 MHz lay 0.70 % apart (outa of
# vco_stage at vbp = vdd - 0.7 V and vbn = 0.7 V). The wiring resistance matters only above
# 1 GHz.
LOW_HZ = 1e4
AGREEMENT = 0.005
MIRROR = 0.02
HAND_FACTOR = 2.0
CURRENT = 0.2e-15       # committed port figures must lie this close to the measured ones (F)
SECOND_OPINION = 0.10

# transient of one stage
PERIOD_NS = 1e3 / TARGET_MHZ
EDGE_NS = 0.1
LOAD = "10f"
STOP_NS = 200.0
STEP_NS = 0.02
SETTLE_NS = 3 * PERIOD_NS
LEAST_EDGES = 20
DELAY_TOLERANCE = 0.1

# Other jobs on the machine stretch a run's CPU time by up to half, so each view runs this
# many times in turn and the least time of each is taken.
RUNS = 3

# guesses for the operating point, and the state at t = 0 with ina low and outa high
NODESET = {"pa": 1.4, "pb": 1.4, "na": 0.1, "nb": 0.1, "startmid": 0.0, "dummymid": 0.0}
START = {"pa": VDD, "pb": VDD, "na": 0.0, "nb": 0.0, "startmid": 0.0, "dummymid": 0.0}

# Every ngspice message that a node named in the deck does not exist. ngspice carries on
# after each of them, so the run would measure a circuit other than the one intended.
MISSING_NODE = re.compile(r"^.*(non-existent node|no such node|node \S+ not found|unknown node).*$",
                          re.IGNORECASE | re.MULTILINE)

# ngspice warns and goes on where it cannot read an element line
IGNORED_LINE = re.compile(r"^.*is not a valid .* line, ignored.*$", re.IGNORECASE | re.MULTILINE)

# Resistance classes of the default extract variant of sky130A.tech in the order that the
# node lines of a .ext file follow, given by their sheet resistance (mOhm/sq) as the
# resistclasses line of the .ext repeats it.
RESIST_CLASSES = (4400000, 2200000, 950000, 3050000, 120000, 197000, 114000, 191000, 120000, 197000,
                  114000, 191000, 48200, 319800, 2000000, 48200, 48200, 12800, 125, 125, 47, 47, 29, 5)
EXT_SCALE = "scale 1000 1 500000"

# Capacitance of each wiring layer to substrate, aF/um2 and aF/um, from the defaultareacap
# and defaultperimeter lines of variants (),(orig),(si) in
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech: *poly 106.13 and 55.27, allli 36.99 and
# 40.70, allm1 25.78 and 40.57, allm2 17.5 and 37.76, allm3 12.37 and 40.99, allm4 8.42 and
# 36.68, allm5 6.32 and 38.85. Each is given with its resistance class.
WIRING = {
    "poly": (15, 106.13, 55.27),
    "li": (17, 36.99, 40.70),
    "metal1": (18, 25.78, 40.57),
    "metal2": (19, 17.5, 37.76),
    "metal3": (20, 12.37, 40.99),
    "metal4": (21, 8.42, 36.68),
    "metal5": (22, 6.32, 38.85),
}

# every port but the inputs and outputs held at the operating point
SUPPLIES = """vvdd vdd 0 {vdd}
vvss vss 0 0
vvf vf 0 {vf}
vvbp vbp 0 {vbp:.6f}
vvbn vbn 0 {vbn:.6f}
"""

CAPACITANCE_DECK = """* {cell} port capacitance, {view} netlist at tt
{header}
.include {netlist}
.options num_threads=1

""" + SUPPLIES + """vina ina 0 dc {mid} ac 0
vinb inb 0 dc {mid} ac 0
vouta outa 0 dc {mid} ac 0
voutb outb 0 dc {mid} ac 0
xstage ina inb outa outb vbp vbn vf vdd vss {cell}
.nodeset {nodeset}

.control
{analyses}
wrdata out.txt {vectors}
.endc
.end
"""

TRANSIENT_DECK = """* {cell} transient, {view} netlist at tt
{header}
.include {netlist}
.options num_threads=1

""" + SUPPLIES + """vina ina 0 pulse(0 {vdd} 0 {edge}n {edge}n {width:.5f}n {period:.5f}n)
vinb inb 0 pulse({vdd} 0 0 {edge}n {edge}n {width:.5f}n {period:.5f}n)
couta outa 0 {load}
coutb outb 0 {load}
xstage ina inb outa outb vbp vbn vf vdd vss {cell}
.ic {state}

.control
tran {step}n {stop}n
wrdata out.txt v(outa) v(outb)
rusage trantime traniter tranpoints
.endc
.end
"""

BIAS_DECK = """* VCO bias at code {code}, schematic at tt
{header}
.include {netlist}
.options num_threads=1

vvdd vdd 0 {vdd}
vcode vc 0 {vc:.6f}
xbias vc vbp vbn vdd 0 vco_bias

.control
dc vcode {vc:.6f} {vc:.6f} 1
wrdata out.txt v(vbp) v(vbn)
.endc
.end
"""


@dataclass(frozen=True)
class Bias:
    vbp: float
    vbn: float
    source: str


FIXED = Bias(VDD - 0.7, 0.7, "held at vdd - 0.7 V and 0.7 V")


@dataclass(frozen=True)
class Views:
    """A built stage: its schematic, R+C netlist and Magic's flat .ext."""

    name: str
    inner: tuple
    schematic: Path
    extracted: Path
    ext: Path

    def netlist(self, view):
        return self.schematic if view == "schematic" else self.extracted


def views(cell, build="build"):
    """The views of a stage that build_all and rc.extract left in build; fails where one is missing or stale."""
    build = Path(build).resolve()
    name = cell.name
    inner = INNER + (STARTUP_INNER if cell.startup else ())
    found = Views(name, inner, build / "spice" / f"{name}.spice", build / "rc" / f"{name}.spice",
                  build / "rc" / name / f"{name}_flat.ext")
    gds = build / "gds" / f"{name}.gds"
    missing = [str(path) for path in (gds, found.schematic, found.extracted, found.ext) if not path.is_file()]
    if missing:
        raise BenchError(f"{name} is not built and extracted: no {', '.join(missing)}")
    if found.schematic.read_text() != cell.spice():
        raise BenchError(f"{found.schematic} is not the schematic of the design file; build {name} again")
    if found.extracted.stat().st_mtime_ns < gds.stat().st_mtime_ns:
        raise BenchError(f"{found.extracted} is older than {gds}; extract {name} again")
    return found


def missing_nodes(log, label):
    """Fail where ngspice reports a node named in the deck that it did not find, or a line
    of the netlist that it could not read and left out."""
    found = MISSING_NODE.search(log)
    if found:
        raise BenchError(f"{label}: ngspice did not find a node: {found.group(0).strip()}")
    found = IGNORED_LINE.search(log)
    if found:
        raise BenchError(f"{label}: ngspice left out a line it could not read: {found.group(0).strip()}")


def spread(first, second):
    """The difference of two positive readings over the smaller of them."""
    for value in (first, second):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"reading {value!r} is not a positive number")
    return abs(first - second) / min(first, second)


def settled(low, high, label):
    """The low-frequency reading, where it and the reading a decade up agree within AGREEMENT."""
    difference = spread(low, high)
    if difference > AGREEMENT:
        raise BenchError(f"{label}: {low * 1e15:.3f} fF at {LOW_HZ:g} Hz and {high * 1e15:.3f} fF at "
                         f"{10 * LOW_HZ:g} Hz differ by {100 * difference:.2f} %, more than "
                         f"{100 * AGREEMENT:g} %")
    return low


def readings_order(driven_ports=SIGNALS):
    """(driven port, read port) of each vector that the capacitance deck writes."""
    return [(driven, port) for driven in driven_ports for port in PORTS]


def analyses(driven_ports=SIGNALS):
    """One AC run for each signal port driven alone, reading the current of every port's source.

    The driven port's own reading is its whole capacitance, as the current leaves its
    source. Any other port's reading is the coupling to it, as the current enters.
    """
    lines, vectors = [], []
    for number, driven in enumerate(driven_ports, start=1):
        if number > 1:
            lines.append(f"alter {SOURCES[driven_ports[number - 2]]} acmag=0")
        lines.append(f"alter {SOURCES[driven]} acmag=1")
        lines.append(f"ac dec 1 {LOW_HZ:g} {10 * LOW_HZ:g}")
        for port in PORTS:
            sign = "-" if port == driven else ""
            lines.append(f"let c_{driven}_{port} = {sign}imag(i({SOURCES[port]})) / (2 * pi * real(frequency))")
        vectors += [f"ac{number}.c_{driven}_{port}" for port in PORTS]
    return "\n".join(lines), " ".join(vectors)


def port_matrix(frequency, readings, label, driven_ports=SIGNALS):
    """Capacitance (F) of each signal port, driven alone, to itself and to every port.

    matrix[X][X] is the whole capacitance of X with every other port at AC ground, and
    matrix[X][Y] the coupling that carries X's swing into Y.
    """
    order = readings_order(driven_ports)
    if len(readings) != len(order):
        raise BenchError(f"{label}: {len(readings)} readings, not the {len(order)} of {len(driven_ports)} "
                         f"driven ports and {len(PORTS)} read ports")
    if len(frequency) != 2 or not all(math.isclose(found, wanted, rel_tol=1e-6)
                                      for found, wanted in zip(frequency, (LOW_HZ, 10 * LOW_HZ))):
        raise BenchError(f"{label}: the readings lie at {list(frequency)} Hz, not at {LOW_HZ:g} and "
                         f"{10 * LOW_HZ:g} Hz")
    values = dict(zip(order, readings))
    matrix = {}
    for driven in driven_ports:
        whole = settled(*values[(driven, driven)], f"{label} {driven}")
        matrix[driven] = {driven: whole}
        for port in PORTS:
            if port != driven:
                matrix[driven][port] = coupled(*values[(driven, port)], whole, f"{label} {driven} to {port}")
    return matrix


def coupled(low, high, whole, label):
    """A coupling's low-frequency reading, where the reading a decade up lies within
    AGREEMENT of the greater of the coupling and the driven port's whole capacitance.

    Through a switch's gain a coupling can exceed the driven gate's own capacitance,
    and be negative, so the bar follows the larger figure.
    """
    for value in (low, high):
        if not math.isfinite(value):
            raise BenchError(f"{label}: reading {value!r} is not a number")
    scale = max(whole, abs(low), abs(high))
    if abs(low - high) > AGREEMENT * scale:
        raise BenchError(f"{label}: {low * 1e15:.3f} fF at {LOW_HZ:g} Hz and {high * 1e15:.3f} fF at "
                         f"{10 * LOW_HZ:g} Hz differ by more than {100 * AGREEMENT:g} % of "
                         f"{scale * 1e15:.3f} fF")
    return low


def totals(matrix):
    """The whole capacitance of each driven port."""
    return {port: row[port] for port, row in matrix.items()}


def capacitance_deck(stage, view, bias, driven_ports=SIGNALS):
    nodeset = " ".join(f"v(xstage.{net})={NODESET[net]}" for net in stage.inner)
    lines, vectors = analyses(driven_ports)
    return CAPACITANCE_DECK.format(cell=stage.name, view=view, header=header(CORNER),
                                   netlist=stage.netlist(view), vdd=VDD, vf=VF, mid=MID, vbp=bias.vbp,
                                   vbn=bias.vbn, nodeset=nodeset, analyses=lines, vectors=vectors)


def capacitance(stage, view, bias, out, driven_ports=SIGNALS):
    """The capacitance matrix (F) of each driven port on one view, every port held by a source."""
    label = f"{stage.name}/capacitance_{view}"
    frequency, readings, log = run_deck(capacitance_deck(stage, view, bias, driven_ports), out, label)
    missing_nodes(log, label)
    return port_matrix(frequency, readings, label, driven_ports)


# wiring as the ring sees it
def wiring(matrices):
    """Extracted less schematic, entry by entry."""
    schematic, extracted = matrices["schematic"], matrices["extracted"]
    return {driven: {port: extracted[driven][port] - schematic[driven][port] for port in row}
            for driven, row in schematic.items()}


def pair_wiring(wired, one, two):
    """The wiring coupling of two ports: the mean of both directions where both are driven."""
    if two in wired:
        return (wired[one][two] + wired[two][one]) / 2
    return wired[one][two]


def port_figures(wired):
    """Each signal port's wiring in the ring: its own, plus each coupling to a net of the
    stage that swings against it once more, as that coupling moves twice the charge."""
    return {port: wired[port][port] + sum(pair_wiring(wired, port, other) for other in ring.ANTIPHASE[port])
            for port in SIGNALS}


def ring_nodes(figures, design):
    """Wiring of each ring net (F) from measured port figures (F) and the route estimate, which
    the VCO with its extracted stages carries."""
    ports = {name: {port: value * 1e15 for port, value in found.items()} for name, found in figures.items()}
    routes = ring.route(design, STAGES)
    return {net: value * 1e-15
            for net, value in ring.node_wiring(ports, design, STAGES, STARTUP_STAGES, routes).items()}


def departures(figures, committed, limit=CURRENT):
    """Ports whose committed figure (fF) lies further than limit from the measured one (F)."""
    found = []
    for name, ports in figures.items():
        for port, value in ports.items():
            held = committed[name][port] * 1e-15
            if abs(held - value) > limit:
                found.append(f"{name} {port}: designs/vco.toml holds {held * 1e15:.2f} fF, "
                             f"measured {value * 1e15:.2f} fF")
    return found


def run_deck(text, out, label):
    """Run one deck with the VCO benches' runner, which also reads its wrdata file.

    The runner makes a run again with a smaller step where cap_var_lvt's model overflows.
    Such a run fails here, as the other view would keep its own step.
    """
    folder = Path(out) / label
    (folder / "deck_first.log").unlink(missing_ok=True)
    time, vectors, log = run(text, {"SIGNOFF_DIR": str(out)}, "stage", label, count_probes(text))
    if (folder / "deck_first.log").exists():
        raise BenchError(f"{label}: the run was made again with a smaller step, so it no longer "
                         "matches its other view")
    return time, vectors, log


def count_probes(text):
    found = re.search(r"^wrdata out\.txt (.+)$", text, re.MULTILINE)
    if not found:
        raise BenchError("the deck writes no out.txt")
    return len(found.group(1).split())


def mismatch(caps):
    """The spread of the two outputs of a stage."""
    return spread(caps["outa"], caps["outb"])


def mirrored(caps, label, limit=MIRROR):
    """Fail where the two outputs of a stage differ by more than limit."""
    difference = mismatch(caps)
    if difference > limit:
        raise BenchError(f"{label}: outa {caps['outa'] * 1e15:.3f} fF and outb {caps['outb'] * 1e15:.3f} fF "
                         f"differ by {100 * difference:.2f} %, more than {100 * limit:g} %")
    return difference


def worst(readings):
    """The key and value of the greatest reading; a tie goes to the first key in order."""
    return extremes(readings)[1]


# hand figure from the net's geometry
def node_geometry(text, net):
    """Area (um2) and perimeter (um) of each resistance class of a net, and Magic's own
    capacitance of the net to substrate (F), from a flat .ext file."""
    lines = text.splitlines()
    if EXT_SCALE not in lines:
        raise BenchError(f"the .ext has no line '{EXT_SCALE}', so its units are not Magic's 5 nm")
    classes = [line for line in lines if line.startswith("resistclasses ")]
    if len(classes) != 1:
        raise BenchError("the .ext has no single resistclasses line")
    try:
        sheets = tuple(int(value) for value in classes[0].split()[1:])
    except ValueError:
        raise BenchError(f"unparsed resistclasses line: {classes[0]!r}") from None
    if sheets != RESIST_CLASSES:
        raise BenchError("the .ext lists resistance classes other than sky130A.tech's default variant")

    # node "NET" R C x y type, then area and perimeter of each class
    found = [line for line in lines if line.startswith(f'node "{net}" ')]
    if len(found) != 1:
        raise BenchError(f"the .ext holds {len(found)} node lines for {net}, not one")
    fields = found[0].split()[2:]
    if len(fields) != 5 + 2 * len(RESIST_CLASSES):
        raise BenchError(f"the node line of {net} holds {len(fields)} fields, not "
                         f"{5 + 2 * len(RESIST_CLASSES)}")
    try:
        numbers = [float(value) for value in fields[:2] + fields[5:]]
    except ValueError:
        raise BenchError(f"unparsed node line: {found[0]!r}") from None
    if not all(math.isfinite(value) and value >= 0 for value in numbers):
        raise BenchError(f"the node line of {net} holds a negative or infinite value")
    pairs = numbers[2:]
    geometry = [(pairs[2 * index] * GRID_UM ** 2, pairs[2 * index + 1] * GRID_UM)
                for index in range(len(RESIST_CLASSES))]
    return geometry, numbers[1] * 1e-18


def hand_wiring(text, net):
    """Sum of area and edge capacitance to substrate (F) of a net's wiring, and each layer's share."""
    geometry, _ = node_geometry(text, net)
    shares = {}
    for layer, (index, area_cap, edge_cap) in WIRING.items():
        area, perimeter = geometry[index]
        shares[layer] = (area * area_cap + perimeter * edge_cap) * 1e-18
    total = sum(shares.values())
    if total <= 0:
        raise BenchError(f"{net} has no wiring in the .ext")
    return total, shares


def within_factor(first, second, factor=HAND_FACTOR):
    """The ratio of the greater to the smaller of two positive figures, failing past factor."""
    for value in (first, second):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"figure {value!r} is not a positive number")
    ratio = max(first, second) / min(first, second)
    if ratio > factor:
        raise BenchError(f"{first * 1e15:.3f} fF and {second * 1e15:.3f} fF lie a factor of "
                         f"{ratio:.2f} apart, more than {factor:g}")
    return ratio


# transient and its speed
def transient_deck(stage, view, bias):
    state = " ".join([f"v(outa)={VDD}", "v(outb)=0"]
                     + [f"v(xstage.{net})={START[net]}" for net in stage.inner])
    return TRANSIENT_DECK.format(cell=stage.name, view=view, header=header(CORNER),
                                 netlist=stage.netlist(view), vdd=VDD, vf=VF, vbp=bias.vbp, vbn=bias.vbn,
                                 edge=EDGE_NS, width=PERIOD_NS / 2 - EDGE_NS, period=PERIOD_NS,
                                 load=LOAD, state=state, step=STEP_NS, stop=STOP_NS)


def analysis_seconds(log, label):
    """ngspice's own CPU time of the transient, from its rusage trantime line."""
    found = re.findall(r"^Transient analysis time\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{label}: the log holds {len(found)} transient analysis times, not one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise BenchError(f"{label}: unparsed transient analysis time {found[0]!r}") from None
    if not (math.isfinite(seconds) and seconds > 0):
        raise BenchError(f"{label}: transient analysis time {found[0]} is not a positive number")
    return seconds


def edges(time, value, label):
    """Rising and falling crossings of mid-rail after SETTLE_NS (s)."""
    found = {}
    for sense, rising in (("rise", True), ("fall", False)):
        found[sense] = [edge for edge in crossings(time, value, VDD / 2, rising) if edge > SETTLE_NS * 1e-9]
    if min(len(times) for times in found.values()) < LEAST_EDGES:
        raise BenchError(f"{label}: {len(found['rise'])} rising and {len(found['fall'])} falling edges "
                         f"after {SETTLE_NS:.1f} ns, fewer than {LEAST_EDGES}, so the stage does not "
                         "follow its inputs")
    return found


def lags(schematic, extracted, label):
    """Mean delay (s) of each output's edges on the extracted netlist behind the schematic's."""
    found = {}
    for key in schematic:
        first, second = schematic[key], extracted[key]
        if len(first) != len(second):
            raise BenchError(f"{label} {key}: {len(first)} edges on the schematic and {len(second)} "
                             "extracted")
        shifts = [later - earlier for earlier, later in zip(first, second)]
        if max(abs(shift) for shift in shifts) > PERIOD_NS * 1e-9 / 2:
            raise BenchError(f"{label} {key}: an extracted edge lies more than half a period from "
                             "the schematic's")
        found[key] = sum(shifts) / len(shifts)
    return found


def delays(found):
    """Mean delay (s) of each output edge behind the middle of the input edge before it."""
    half = PERIOD_NS * 1e-9 / 2
    middle = EDGE_NS * 1e-9 / 2
    result = {}
    for key, times in found.items():
        if not times:
            raise BenchError(f"{key}: no edge")
        behind = [time - (math.floor((time - middle) / half) * half + middle) for time in times]
        result[key] = sum(behind) / len(behind)
    return result


def lagging(schematic, extracted, growth, label, tolerance=DELAY_TOLERANCE):
    """Fail unless each extracted delay exceeds the schematic's by what the extra capacitance explains.

    The stage slews its output from a current that the capacitance does not change, so each
    delay scales with the output's capacitance and load. An extracted edge that leads the
    schematic's would mean less capacitance on the extracted netlist, which is wrong.
    """
    found = {}
    for key, delay in schematic.items():
        ratio = extracted[key] / delay
        expected = growth[key.split()[0]]
        if not (ratio > 1 and abs(ratio / expected - 1) <= tolerance):
            raise BenchError(f"{label} {key}: the delay grows {ratio:.3f} times on the extracted netlist "
                             f"({delay * 1e12:.1f} to {extracted[key] * 1e12:.1f} ps), where the "
                             f"capacitance grows {expected:.3f} times; the two must agree within "
                             f"{100 * tolerance:g} %")
        found[key] = ratio
    return found


def transient(stage, view, bias, out):
    """Edges of both outputs (s), ngspice's CPU seconds of the transient and of its whole run,
    and its counts of time points and iterations."""
    label = f"{stage.name}/transient_{view}"
    before = children_seconds()
    time, vectors, log = run_deck(transient_deck(stage, view, bias), out, label)
    process = children_seconds() - before
    missing_nodes(log, label)
    seconds = analysis_seconds(log, label)
    counts = work(log, label)
    found = {}
    for output, value in zip(OUTPUTS, vectors):
        for sense, times in edges(time, value, f"{label} {output}").items():
            found[f"{output} {sense}"] = times
    return found, seconds, process, counts


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def work(log, label):
    """ngspice's count of transient time points and iterations."""
    found = {}
    for key, name in (("points", "Transient timepoints"), ("iterations", "Transient iterations")):
        values = re.findall(rf"^{name}\s*=\s*(\d+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{label}: the log holds {len(values)} counts of {name.lower()}, not one")
        found[key] = int(values[0])
    return found


def speed(stage, bias, out, runs=RUNS):
    """Least CPU seconds of the transient on each view, their ratio and the extracted edges' mean lag (s)."""
    seconds = {"schematic": [], "extracted": []}
    process = {"schematic": [], "extracted": []}
    found = {}
    counts = {}
    for _ in range(runs):
        for view in seconds:
            found[view], analysis, whole, counts[view] = transient(stage, view, bias, out)
            seconds[view].append(analysis)
            process[view].append(whole)
    schematic, extracted = found["schematic"], found["extracted"]
    for view in seconds:
        print(f"stage: {stage.name} {view}: " + ", ".join(f"{value:.3f}" for value in seconds[view])
              + " s of transient analysis", flush=True)
    mean_lags = lags(schematic, extracted, stage.name)
    schematic_delays, extracted_delays = delays(schematic), delays(extracted)
    for key, lag in mean_lags.items():
        print(f"stage: {stage.name} {key}: delay {schematic_delays[key] * 1e12:.1f} ps on the schematic and "
              f"{extracted_delays[key] * 1e12:.1f} ps extracted, first edge after settling at "
              f"{schematic[key][0] * 1e9:.4f} and {extracted[key][0] * 1e9:.4f} ns, mean lag "
              f"{lag * 1e12:.2f} ps", flush=True)
    least = {view: min(values) for view, values in seconds.items()}
    return {"schematic_s": least["schematic"], "extracted_s": least["extracted"],
            "schematic_process_s": min(process["schematic"]), "extracted_process_s": min(process["extracted"]),
            "ratio": least["extracted"] / least["schematic"], "runs": seconds, "work": counts,
            "lags": mean_lags, "delays": {"schematic": schematic_delays, "extracted": extracted_delays}}


def load_ratio(caps):
    """Each output's capacitance with its transient load, extracted over schematic."""
    load = float(LOAD.rstrip("f")) * 1e-15
    return {output: (caps["extracted"][output] + load) / (caps["schematic"][output] + load)
            for output in OUTPUTS}


# runs on the whole VCO
def vco_environment(folder, text):
    """A run folder as sign-off lays it out for the VCO benches at tt, with the netlist text."""
    folder = Path(folder)
    runs = folder / "stage" / "tt"
    runs.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(CORNER))
    (folder / "vco.spice").write_text(text)
    return {"SIGNOFF_DIR": str(runs), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "vco.spice"), "SIGNOFF_VDD": str(VDD),
            "SIGNOFF_CORNER": CORNER.name}


def schematic_bias(design, out):
    """vbp and vbn of the VCO schematic's bias at the code nearest 140 MHz at vf = 0.9 V, tt."""
    folder = Path(out) / "bias"
    environment = vco_environment(folder, netlist(design))
    code = nearest(locate(design, environment, "stage"), TARGET_MHZ)
    vc = design.level(code, VDD)
    text = BIAS_DECK.format(code=code, header=header(CORNER), netlist=folder / "vco.spice", vdd=VDD, vc=vc)
    _, (vbp, vbn), _ = run(text, {"SIGNOFF_DIR": str(folder)}, "stage", "op", 2)
    source = f"VCO schematic's bias at code {code} (vc = {vc:.4f} V), the code nearest {TARGET_MHZ:.0f} MHz"
    return Bias(float(vbp[0]), float(vbn[0]), source)


def second_opinion(design, build, out, nodes):
    """f at code 0 (vf = 0.5 V) and at the 140 MHz code (vf = 0.9 V) at tt, on the VCO with
    its extracted stages and on the schematic with an ideal capacitor of each net's wiring."""
    path = Path(build) / "spice" / RC_STAGES
    if not path.is_file():
        raise BenchError(f"no {path}; run make first")
    if path.read_text() != rc_stages_netlist(design, build):
        raise BenchError(f"{path} is not the VCO with the stages and route of this build; run make again")
    netlists = {"extracted": path.read_text(),
                "ideal": wired_netlist(design, {net: value * 1e15 for net, value in nodes.items()})}
    located = locate(design, vco_environment(Path(out) / "ring_extracted", netlists["extracted"]), "stage")
    code = nearest(located, TARGET_MHZ)
    steps = [Step(0, VF_LOW, 5.0, full_window(0.0, 1.0)),
             Step(code, VF_MID, settle(located[code]), full_window(located[code], 0.85))]
    found = {}
    for view, text in netlists.items():
        environment = vco_environment(Path(out) / f"ring_{view}", text)
        readings = simulate(steps, design, environment, "stage", "second_opinion", LEAST)
        found[view] = {(step.code, step.vf): reading for step, reading in zip(steps, readings)}
    return {"code": code, "readings": found}


def agreement(readings, limit=SECOND_OPINION):
    """The greatest departure of the ideal-capacitor schematic from the extracted stages."""
    worst_departure = 0.0
    if not readings["extracted"] or readings["extracted"].keys() != readings["ideal"].keys():
        raise BenchError("the two netlists were not read at the same points")
    for (code, vf), extracted in readings["extracted"].items():
        ideal = readings["ideal"][(code, vf)]
        if not (extracted > 0 and ideal > 0):
            raise BenchError(f"code {code} at vf = {vf} V reads {extracted:.2f} MHz with the extracted stages "
                             f"and {ideal:.2f} MHz with ideal capacitors; both must run")
        departure = abs(ideal / extracted - 1)
        if departure > limit:
            raise BenchError(f"code {code} at vf = {vf} V: {ideal:.2f} MHz with ideal capacitors against "
                             f"{extracted:.2f} MHz with the extracted stages, {100 * departure:.1f} % apart, "
                             f"more than {100 * limit:g} %")
        worst_departure = max(worst_departure, departure)
    return worst_departure


# command
def measure(design, build, out, bias):
    """Port capacitance, wiring and hand figures of both stages, and the speed of the plain one."""
    stages = [views(Stage(design, startup), build) for startup in (False, True)]
    results = {}
    for stage in stages:
        print(f"stage: {stage.name} port capacitance", flush=True)
        matrices = {view: capacitance(stage, view, bias, out) for view in ("schematic", "extracted")}
        ext = stage.ext.read_text()
        hand = {port: hand_wiring(ext, port) for port in SIGNALS}
        wired = wiring(matrices)
        results[stage.name] = {"matrices": matrices, "wiring": wired, "figures": port_figures(wired),
                               "caps": {view: totals(matrix) for view, matrix in matrices.items()}, "hand": hand}
        for port in SIGNALS:
            print(f"stage: {stage.name} {port}: {matrices['schematic'][port][port] * 1e15:.3f} fF on the "
                  f"schematic, {matrices['extracted'][port][port] * 1e15:.3f} fF extracted, hand wiring "
                  f"{hand[port][0] * 1e15:.3f} fF, in the ring {results[stage.name]['figures'][port] * 1e15:.3f} fF",
                  flush=True)
    print(f"stage: {stages[0].name} transient of {STOP_NS:.0f} ns on each view", flush=True)
    return results, speed(stages[0], bias, out)


def ratio(results):
    """Extracted over hand wiring of vco_stage's outa, the route estimate's factor."""
    plain = results["vco_stage"]
    return plain["wiring"]["outa"]["outa"] / plain["hand"]["outa"][0]


def checks(results, timing, design, opinion=None):
    """Each requirement with its outcome and figure."""
    found = []

    def check(name, step):
        try:
            found.append((name, True, step()))
        except BenchError as error:
            found.append((name, False, str(error)))

    for name, result in results.items():
        caps = result["caps"]
        check(f"{name}: outa and outb extracted within {100 * MIRROR:g} %",
              lambda: f"{100 * mirrored(caps['extracted'], name):.2f} %")
        wired = caps["extracted"]["outa"] - caps["schematic"]["outa"]
        check(f"{name}: hand figure of outa within a factor of {HAND_FACTOR:g} of its wiring",
              lambda: f"factor {within_factor(result['hand']['outa'][0], wired):.2f}")
    first = next(iter(results.values()))
    ratios = load_ratio(first["caps"])
    check("vco_stage: extracted delays grow with the output capacitance",
          lambda: ", ".join(f"{key} {ratio:.3f}" for key, ratio in lagging(
              timing["delays"]["schematic"], timing["delays"]["extracted"], ratios, "vco_stage").items())
          + " against " + ", ".join(f"{output} {ratio:.3f}" for output, ratio in ratios.items()))
    def current():
        stale = departures({name: result["figures"] for name, result in results.items()}, design["wiring"])
        if stale:
            raise BenchError("; ".join(stale))
        return f"every port within {CURRENT * 1e15:g} fF"

    check("designs/vco.toml [wiring] holds the measured port figures", current)
    if opinion is not None:
        check(f"ideal capacitors of each net's wiring on the schematic within {100 * SECOND_OPINION:g} % "
              "of the extracted stages at tt",
              lambda: f"{100 * agreement(opinion['readings']):.1f} % at most")
    return found


def femto(value):
    return f"{value * 1e15:.2f}"


def wiring_lines(results, design, nodes, opinion):
    """The summary's tables of port wiring, couplings, ring figures, nets and the route."""
    lines = ["## Port capacitance and wiring", "",
             "Every port was held by a DC source (ina, inb, outa and outb at 0.9 V) and each of ina, inb, "
             "outa and outb in turn carried 1 V of AC. A port's capacitance is Im(I)/(2 pi f) of its own "
             f"source at {LOW_HZ / 1e3:g} kHz, and a coupling that of the current into the other port's "
             f"source. Each agreed with the reading at {10 * LOW_HZ / 1e6:g} MHz within "
             f"{100 * AGREEMENT:g} % of the port. The wiring is the extracted figure less the schematic's.", "",
             "| Stage | Port | Schematic (fF) | Extracted (fF) | Wiring (fF) | Hand (fF) |",
             "|---|---|---|---|---|---|"]
    for name, result in results.items():
        caps = result["caps"]
        for port in SIGNALS:
            schematic, extracted = caps["schematic"][port], caps["extracted"][port]
            lines.append(f"| {name} | {port} | {femto(schematic)} | {femto(extracted)} | "
                         f"{femto(extracted - schematic)} | {femto(result['hand'][port][0])} |")
    name, greatest = worst({name: mismatch(result["caps"]["extracted"]) for name, result in results.items()})
    lines += ["", f"The outputs of {name} differ the most on the extracted netlist, by "
              f"{100 * greatest:.2f} % of the smaller (limit {100 * MIRROR:g} %).", "",
              "Couplings between ports, as wiring (extracted less schematic). Between two signal ports "
              "the figure is the mean of the two directions. Pairs of two supply or bias ports are not "
              "measured, because both are AC ground in the ring.", "",
              "| Stage | " + " | ".join(SIGNALS) + " |", "|---|" + "---|" * len(SIGNALS)]
    for name, result in results.items():
        for other in PORTS:
            cells = [femto(pair_wiring(result["wiring"], port, other)) if port != other else ""
                     for port in SIGNALS]
            lines.append(f"| {name} to {other} | " + " | ".join(cells) + " |")
    lines += ["", "A port's figure in the ring is its wiring with each coupling to a net of the same stage "
              "that swings against it counted once more (outa: outb and ina; ina: inb and outa).", "",
              "| Stage | Port | Wiring (fF) | Antiphase couplings (fF) | In the ring (fF) | designs/vco.toml (fF) |",
              "|---|---|---|---|---|---|"]
    for name, result in results.items():
        for port in SIGNALS:
            anti = sum(pair_wiring(result["wiring"], port, other) for other in ring.ANTIPHASE[port])
            lines.append(f"| {name} | {port} | {femto(result['wiring'][port][port])} | {femto(anti)} | "
                         f"{femto(result['figures'][port])} | {design['wiring'][name][port]:.2f} |")
    routes = ring.route(design, STAGES)
    lines += ["", "## Ring nets", "",
              "Each ring net is one stage's output and the next stage's input, and carries the route "
              "between them. The route estimate is each hop's planned length as a "
              f"{design['route']['width']:g} um {design['route']['layer']} track with both edges, at the "
              "kit's capacitance per area and per edge (nominal extraction of sky130A.tech), times "
              f"{design['route']['ratio']:g}, the ratio of extracted to hand wiring of vco_stage's outa "
              f"(measured here: {ratio(results):.3f}).", "",
              "| Net | Output | Next input | Output (fF) | Input (fF) | Hop length (um) | Route (fF) | Net wiring (fF) |",
              "|---|---|---|---|---|---|---|---|"]
    for node in ring.nodes(STAGES):
        driver = results[ring.variant(node.driver, STARTUP_STAGES)]["figures"][node.output]
        load = results[ring.variant(node.load, STARTUP_STAGES)]["figures"][node.input]
        lines.append(f"| {node.net} | x{node.driver} {node.output} | x{node.load} {node.input} | {femto(driver)} | "
                     f"{femto(load)} | {design['route']['lengths'][node.hop - 1]:g} | {routes[node.net]:.2f} | "
                     f"{femto(nodes[node.net])} |")
    if opinion is not None:
        readings = opinion["readings"]
        lines += ["", "## Second opinion", "",
                  "The VCO schematic with an ideal capacitor of each net's wiring on that net, against the VCO "
                  "with its extracted stages and the route estimate, at tt.", "",
                  "| Code | vf (V) | Extracted stages (MHz) | Ideal capacitors (MHz) | Departure |",
                  "|---|---|---|---|---|"]
        for code, vf in readings["extracted"]:
            extracted, ideal = readings["extracted"][(code, vf)], readings["ideal"][(code, vf)]
            lines.append(f"| {code} | {vf} | {extracted:.2f} | {ideal:.2f} | {100 * (ideal / extracted - 1):+.1f} % |")
    return lines


def summary(results, timing, found, bias, command, design, nodes, opinion=None):
    lines = ["# Stage capacitance and simulation speed", "",
             "Each stage was measured at tt with vdd = 1.8 V and vf = 0.9 V. The bias was "
             f"vbp = {bias.vbp:.4f} V and vbn = {bias.vbn:.4f} V ({bias.source}).", "",
             "The figures were made by the command below.", "", "```", command, "```", ""]
    lines += wiring_lines(results, design, nodes, opinion)
    lines += ["", "The hand figure adds up the net's area and edge length on each wiring layer, as the node "
              "line of CELL_flat.ext gives them, times the capacitance to substrate of the layer in "
              "sky130A.tech. It holds no coupling to other nets, and neither the well nor the "
              "diffusion of the net.", "",
              "| Layer | " + " | ".join(f"{name} outa (fF)" for name in results) + " |",
              "|---|" + "---|" * len(results)]
    for layer in WIRING:
        lines.append(f"| {layer} | " + " | ".join(femto(result["hand"]["outa"][1][layer])
                                                 for result in results.values()) + " |")
    lines += ["", "## Simulation speed", "",
              f"vco_stage ran a {STOP_NS:.0f} ns transient on each netlist, ina and inb driven by "
              f"complementary pulses at {TARGET_MHZ:.0f} MHz with {EDGE_NS * 1e3:.0f} ps edges and each "
              f"output loaded by {LOAD}F, on one ngspice thread with the same options. The analysis "
              "time is ngspice's own (rusage trantime); the process time also holds the loading of "
              "the models.", "",
              f"Each netlist ran {len(timing['runs']['schematic'])} times in turn, and the table gives "
              "the least time of each, as other jobs on the machine stretch a run's CPU time.", "",
              "| Netlist | Analysis CPU (s) | Every run (s) | Process CPU (s) | Time points | Iterations |",
              "|---|---|---|---|---|---|"]
    for view in ("schematic", "extracted"):
        counts = timing["work"][view]
        lines.append(f"| {view} | {timing[view + '_s']:.3f} | "
                     + ", ".join(f"{value:.3f}" for value in timing["runs"][view])
                     + f" | {timing[view + '_process_s']:.2f} | {counts['points']} | {counts['iterations']} |")
    lines += ["",
              f"The extracted run took {timing['ratio']:.2f} times the CPU time of the schematic's.", "",
              "Each delay runs from the middle of an input edge to the output's crossing of "
              "mid-rail, averaged over the edges after the first three periods.", "",
              "| Edge | Schematic delay (ps) | Extracted delay (ps) | Mean lag (ps) |", "|---|---|---|---|"]
    for key, lag in timing["lags"].items():
        lines.append(f"| {key} | {timing['delays']['schematic'][key] * 1e12:.1f} | "
                     f"{timing['delays']['extracted'][key] * 1e12:.1f} | {lag * 1e12:.1f} |")
    lines += ["", "## Checks", "", "| Check | Result | Figure |", "|---|---|---|"]
    for name, passed, text in found:
        lines.append(f"| {name} | {'pass' if passed else 'FAIL'} | {text} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m angler.measure.stage")
    parser.add_argument("--build", default="build", help="folder that holds the built and extracted stages")
    parser.add_argument("--out", default="build/stage", help="folder for the runs and summary.md")
    parser.add_argument("--bias", choices=("schematic", "fixed"), default="schematic",
                        help="vbp and vbn from the VCO schematic at the code nearest 140 MHz, "
                             "or held at vdd - 0.7 V and 0.7 V")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    command = "python -m angler.measure.stage " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        design = Design.load()
        for startup in (False, True):
            views(Stage(design, startup), args.build)
        bias = schematic_bias(design, out) if args.bias == "schematic" else FIXED
        print(f"stage: vbp = {bias.vbp:.4f} V, vbn = {bias.vbn:.4f} V, {bias.source}", flush=True)
        results, timing = measure(design, args.build, out, bias)
        nodes = ring_nodes({name: result["figures"] for name, result in results.items()}, design)
        for net, value in nodes.items():
            print(f"stage: ring net {net}: {value * 1e15:.2f} fF of wiring", flush=True)
        print("stage: second opinion on the whole VCO at tt", flush=True)
        opinion = second_opinion(design, args.build, out, nodes)
    except (BenchError, ValueError, OSError) as error:
        print(f"stage: {error}", file=sys.stderr)
        return 1
    found = checks(results, timing, design, opinion)
    (out / "summary.md").write_text(summary(results, timing, found, bias, command.strip(), design, nodes, opinion))
    for name, passed, text in found:
        print(f"stage: {'pass' if passed else 'FAIL'} {name}: {text}")
    print(f"stage: wrote {out / 'summary.md'}")
    return 0 if all(passed for _, passed, _ in found) else 1


if __name__ == "__main__":
    sys.exit(main())
