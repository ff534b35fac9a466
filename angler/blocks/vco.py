# VCO schematic

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from angler.blocks import ring
from angler.build import lef_path
from angler.blocks.bias import TRACK as BIAS_TRACK, Bias
from angler.blocks.buffer import TRACK as LATCH_TRACK, Buffer, Latch, half_width as latch_half
from angler.blocks.rows import PAD3, STRAP_HALF, TRACK_HALF, VIA2
from angler.blocks.stage import KIT, TRACK as STAGE_TRACK, Stage, netlist as stage_netlist, render
from angler.primitives import DiffPair, MimArray, Mirror, ResString, Varactor, guardring
from angler.primitives.base import Primitive
from angler.primitives.wiring import VIA
from angler.tcl import Script, units

DESIGN = Path("designs/vco.toml")
PORTS = ("vdd", "vss", "vc", "vf", "out")
STAGES = 4
STARTUP_STAGES = (1, 2)
BUFFER_STAGE = 4
RESISTOR_WIDTH = 0.35
SECTIONS = {"dac": ("n_bottom", "n_total"),
            "stage": ("source", "sink", "switch_p", "switch_n", "cross_p", "cross_n", "startup",
                      "varactor", "load"),
            "bias": ("coarse", "degeneration", "floor", "mirror_n", "mirror_p"),
            "buffer": ("latch", "latch_p", "latch_inverter", "keeper", "inverters"),
            "wiring": ("vco_stage", "vco_stage_startup"),
            "route": ("layer", "width", "ratio", "lengths"),
            "extracted": ("route",)}


# the cells of the VCO that are laid out, and the stage cells among them, which the VCO
# with its extracted stages replaces by their R+C netlists
CELLS = ("vco_stage", "vco_stage_startup", "vco_latch", "vco_buffer", "vco_bias", "vco")
LAID_OUT = ("vco_stage", "vco_stage_startup")
RC_STAGES = "vco_rc_stages.spice"


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    """The committed parameters of the VCO, as read from its design file."""

    data: dict

    @classmethod
    def load(cls, path=DESIGN):
        path = Path(path)
        if not path.is_file():
            raise DesignError(f"no VCO design file at {path}")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if data.get("block") != "vco":
            raise DesignError(f"{path} does not describe the VCO (block = \"vco\")")
        for section, keys in SECTIONS.items():
            found = data.get(section)
            if not isinstance(found, dict):
                raise DesignError(f"{path} has no [{section}] table")
            missing = [key for key in keys if key not in found]
            extra = [key for key in found if key not in keys]
            if missing or extra:
                raise DesignError(f"{path} [{section}]: missing {missing}, unknown {extra}")
        for name, entry in data.get("cells", {}).items():
            if name not in CELLS:
                raise DesignError(f"{path} [cells.{name}]: no such VCO cell; the cells are {', '.join(CELLS)}")
            ignore = entry.get("rc_ignore") if isinstance(entry, dict) else None
            if set(entry) - {"rc_ignore", "ring"} or not isinstance(ignore, list) \
                    or not all(isinstance(net, str) for net in ignore):
                raise DesignError(f"{path} [cells.{name}]: rc_ignore must be a list of net names, and the "
                                  f"only other key is ring")
            if entry.get("ring", "ptap") != "ptap":
                raise DesignError(f"{path} [cells.{name}]: the one ring a VCO cell declares is ptap")
        design = cls(data)
        design.check()
        return design

    def check(self):
        dac = self.data["dac"]
        if not (0 <= dac["n_bottom"] and dac["n_bottom"] + 63 < dac["n_total"]):
            raise DesignError("the DAC span must hold 64 levels below vdd: n_bottom + 63 < n_total")
        for name, ports in self.data["wiring"].items():
            if not isinstance(ports, dict) or sorted(ports) != sorted(ring.SIGNALS) \
                    or not all(number(value) for value in ports.values()):
                raise DesignError(f"[wiring] {name} must give a figure in fF for each of "
                                  f"{', '.join(ring.SIGNALS)}, and nothing else")
        measured = self.data["extracted"]["route"]
        wanted = sorted(node.net for node in ring.nodes(STAGES))
        if not isinstance(measured, dict) or sorted(measured) != wanted \
                or not all(number(value) and value >= 0 for value in measured.values()):
            raise DesignError(f"[extracted] route must give a figure in fF for each of {', '.join(wanted)}, "
                              f"and nothing else")
        plan = self.data["route"]
        if plan["layer"] not in ring.LAYERS:
            raise DesignError(f"[route] layer {plan['layer']!r} is no metal of {', '.join(ring.LAYERS)}")
        for key in ("width", "ratio"):
            if not (number(plan[key]) and plan[key] > 0):
                raise DesignError(f"[route] {key} must be a positive number")
        lengths = plan["lengths"]
        if not (isinstance(lengths, list) and len(lengths) == STAGES
                and all(number(value) and value >= 0 for value in lengths)):
            raise DesignError(f"[route] lengths must give {STAGES} hop lengths in um, from stage 1 to 2 "
                              f"round to stage {STAGES} to 1")

    def __getitem__(self, section):
        return self.data[section]

    # library cells of the stage, without rings of their own
    @property
    def source_pair(self):
        device = self["stage"]["source"]
        return DiffPair("pfet_01v8", device["w"], device["l"], device.get("fingers", 1), "ab", joined=True,
                        strip=True)

    @property
    def sink_pair(self):
        device = self["stage"]["sink"]
        return DiffPair("nfet_01v8", device["w"], device["l"], device.get("fingers", 1), "ab", joined=True,
                        strip=True)

    @property
    def switch_p(self):
        device = self["stage"]["switch_p"]
        return DiffPair("pfet_01v8", device["w"], device["l"], 1, "ab", strip=True)

    @property
    def switch_n(self):
        device = self["stage"]["switch_n"]
        return DiffPair("nfet_01v8", device["w"], device["l"], 1, "ab", strip=True)

    @property
    def varactor(self):
        device = self["stage"]["varactor"]
        return Varactor(device["w"], device["l"], devices=device["devices"], dummies=0, strip=True)

    @property
    def mim(self):
        """The MIM load of one stage, or None where it has no unit."""
        load = self["stage"]["load"]
        if load["units"] == 0:
            return None
        return MimArray(load["w"], load["l"], rows=load["units"], columns=2, dummies=True,
                        grouping="columns")

    @property
    def mim_unit(self):
        """One MIM unit a side at the design's size, which the sizing measures whatever the load."""
        load = self["stage"]["load"]
        return MimArray(load["w"], load["l"], rows=1, columns=2, dummies=True, grouping="columns")

    @property
    def degeneration(self):
        resistor = self["bias"]["degeneration"]
        return ResString(RESISTOR_WIDTH, resistor["l"], resistor["units"], dummies=1)

    @property
    def floor(self):
        resistor = self["bias"]["floor"]
        return ResString(RESISTOR_WIDTH, resistor["l"], resistor["units"], dummies=1)

    @property
    def mirror_n(self):
        mirror = self["bias"]["mirror_n"]
        return Mirror("nfet_01v8", mirror["w"], mirror["l"], mirror["fingers"], 1, dummies=1)

    @property
    def mirror_p(self):
        mirror = self["bias"]["mirror_p"]
        return Mirror("pfet_01v8", mirror["w"], mirror["l"], mirror["fingers"], 1, dummies=1)

    def primitives(self):
        """Every library cell that the schematic places, each once."""
        cells = [self.source_pair, self.switch_p, self.switch_n, self.sink_pair, self.varactor,
                 self.mim, self.degeneration, self.floor, self.mirror_n, self.mirror_p]
        return [cell for cell in cells if cell is not None]

    def layouts(self):
        """Each VCO cell that is laid out, with the nets that its R+C extraction leaves out."""
        found = []
        for cell in (Stage(self, False), Stage(self, True), Latch(self), Buffer(self), Bias(self), Block(self)):
            entry = self.data.get("cells", {}).get(cell.name)
            if entry is None:
                raise DesignError(f"the VCO design file has no [cells.{cell.name}] entry")
            found.append((cell, tuple(entry["rc_ignore"])))
        return found

    def rings(self):
        """The guard ring that each VCO cell declares for the enclosure check, by cell name."""
        return {name: entry["ring"] for name, entry in self.data.get("cells", {}).items() if "ring" in entry}

    def node_wiring(self):
        """Wiring of each ring net in fF: driving output, next input and the net's route in
        the extracted block."""
        return ring.node_wiring(self["wiring"], self, STAGES, STARTUP_STAGES)

    def stage_wiring(self):
        """Mean wiring of the two output nets of each stage (fF), by stage number."""
        nets = self.node_wiring()
        return {index: (nets[f"a{index}"] + nets[f"b{index}"]) / 2 for index in range(1, STAGES + 1)}

    def level(self, code, vdd):
        """The vc level of a DAC code."""
        dac = self["dac"]
        if not 0 <= code <= 63:
            raise ValueError(f"DAC code {code} is outside 0 to 63")
        return vdd * (dac["n_bottom"] + code) / dac["n_total"]


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# the stage's own schematic, for the sizing runs too
stage = stage_netlist


def netlist(design, loads=True):
    """The whole VCO schematic: library cells, then the VCO's own cells, then the top cell."""
    parts = [f"* VCO schematic, written by python -m angler build from {DESIGN}"]
    if loads:
        parts += [cell.spice() for cell in design.primitives()]
    else:
        parts += [cell.spice() for cell in design.primitives()
                  if cell not in (design.varactor, design.mim)]
    names = {}
    for startup in (False, True):
        name, text = stage(design, startup, loads)
        names[startup] = name
        parts.append(text)
    parts.append(render("vco_bias.spice.j2", design))
    parts.append(render("vco_latch.spice.j2", design))
    parts.append(render("vco_buffer.spice.j2", design))
    if loads:
        stages = [(index, names[index in STARTUP_STAGES]) for index in range(1, STAGES + 1)]
        parts.append(render("vco.spice.j2", design, stages=stages, buffer_stage=BUFFER_STAGE,
                            ports=PORTS))
    return "\n".join(parts)


def write(design=None, build="build"):
    design = design or Design.load()
    path = Path(build) / "spice" / "vco.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(design))
    return path


def ports(text, name, source):
    """The port list of the one subcircuit called name in a netlist."""
    found = re.findall(rf"^\.subckt {re.escape(name)} (.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise DesignError(f"{source} holds {len(found)} subcircuits named {name}, not one")
    return found[0].split()


def replace_subckt(text, name, body):
    """text with the subcircuit called name, from its .subckt line to its .ends, replaced by body."""
    pattern = re.compile(rf"^\.subckt {re.escape(name)} .*?^\.ends\b[^\n]*\n", re.MULTILINE | re.DOTALL)
    found = pattern.findall(text)
    if len(found) != 1:
        raise DesignError(f"the VCO schematic holds {len(found)} subcircuits named {name}, not one")
    return pattern.sub(lambda _: body, text)


def rc_stages_netlist(design, build="build", tech=None):
    """The VCO schematic with each stage replaced by its R+C netlist and each ring net
    loaded by its route estimate, the netlist that the rows are judged on until the
    top cell is laid out."""
    text = netlist(design) + "\n"
    text = text.replace("* VCO schematic, written by", "* VCO with its extracted stages and the route estimate, written by", 1)
    for name in LAID_OUT:
        path = Path(build) / "rc" / f"{name}.spice"
        if not path.is_file():
            raise DesignError(f"no R+C netlist of {name} at {path}; its extraction failed or did not run")
        extracted = path.read_text()
        wanted, found = ports(text, name, "the VCO schematic"), ports(extracted, name, str(path))
        if found != wanted:
            raise DesignError(f"{path} has the ports {' '.join(found)}, where the schematic of {name} "
                              f"has {' '.join(wanted)}")
        lines = extracted.splitlines(keepends=True)
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt "))
        ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
        if not ends or ends[-1] < start:
            raise DesignError(f"{path} has no .ends after its .subckt line")
        title = "".join(line for line in lines[:start] if line.startswith("*"))
        text = replace_subckt(text, name, title + "".join(lines[start:ends[-1] + 1]).rstrip("\n") + "\n")

    return loaded(text, "route", ring.route(design, STAGES, tech),
                  "route estimate of each ring net, until the top cell is laid out")


def loaded(text, kind, caps, comment):
    """text with a capacitor to vss of caps[net] fF on each ring net, inside the top cell."""
    lines = [f"* {comment}"] + [f"c{kind}_{net} {net} vss {value:.4f}f" for net, value in caps.items()]
    top = text.rindex(".subckt vco ")
    close = text.index(".ends", top)
    return text[:close] + "\n".join(lines) + "\n" + text[close:]


def wired_netlist(design, nets):
    """The VCO schematic with an ideal capacitor of nets[net] fF of wiring on each ring net."""
    text = netlist(design) + "\n"
    text = text.replace("* VCO schematic, written by", "* VCO schematic with ideal wiring capacitors, written by", 1)
    return loaded(text, "wiring", nets, "wiring of each ring net as an ideal capacitor, for a second opinion only")


def write_rc_stages(design=None, build="build"):
    """Write the VCO with its extracted stages; an older file goes first, so none is left on a failure."""
    design = design or Design.load()
    path = Path(build) / "spice" / RC_STAGES
    path.unlink(missing_ok=True)
    text = rc_stages_netlist(design, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# The top cell, in internal units. The stages stand in one row in the order 1, 4, 2, 3, each
# at one stage width from the next so that their buses abut, with their top edges at y = 0.
# Each ring net runs on a metal 2 slot of its own in the channel above them, with metal 3
# risers up from the stage ports and down from the latch or buffer above the driving stage.
# The bias chain stands at the left end, beyond a gap of metal 3 lines that carry vdd, vss,
# vf, vbp and vbn down to the rails and buses at the row's left edge.
POSITION = {1: 0, 4: 1, 2: 2, 3: 3}
SLOTS = ("a4", "b4", "a2", "b2", "a1", "b1", "a3", "b3")
SLOT_Y0, SLOT_PITCH, SLOT_HALF = 160, 160, 40
LATCH_BOTTOM = 1400                 # bottom edge of the latch row
GAP = {"vbn": -1370, "vbp": -1570, "vf": -1770, "vss": -1970, "vdd": -2170}
GAP_HALF = {"vbn": 30, "vbp": 30, "vf": 30, "vss": 50, "vdd": 50}
BIAS_GAP = 100                      # between the vdd line and the bias cell
BIAS_RISE = {"vbn": 160, "vbp": 320}
RING_MARGIN = 200
PORT_MARGIN = 100                   # port straps end this far above the buffer
M2_SPACE = 28                       # metal 2 spacing (m2.2)
VIA2_PITCH = 96                     # a via2 tile and the 0.2 um between two cuts (via2.2)
VDD_RISER = (1010, 1090)            # x span, off each stage's centre, of the vdd riser to the latch


class Block(Primitive):
    """The VCO laid out whole: four stages, the bias chain, the buffer and three dummy latches,
    inside a p-tap guard ring."""

    name = "vco"
    ring = "ptap"
    handover = True     # Magic writes its LEF abstract beside the GDS (build/lef/vco.lef)

    def __init__(self, design):
        self.design = design
        self.stage_cells = {index: Stage(design, index in STARTUP_STAGES) for index in range(1, STAGES + 1)}
        self.latch = Latch(design)
        self.buffer = Buffer(design)
        self.bias = Bias(design)

    # placement

    def pitch(self):
        return 2 * self.stage_cells[1].half_width()

    def centre(self, index):
        return POSITION[index] * self.pitch()

    def latch_y(self):
        """Origin y of each dummy latch; the buffer's own latch lands at the same height."""
        return LATCH_BOTTOM - self.latch.outline()[1]

    def buffer_y(self):
        return LATCH_BOTTOM - self.buffer.outline()[1]

    def bias_x(self):
        return GAP["vdd"] - GAP_HALF["vdd"] - BIAS_GAP - self.bias.outline()[2]

    def stage_y(self):
        return -self.stage_cells[1].outline()[3]

    def bias_y(self):
        return -self.bias.outline()[3]

    def port_top(self):
        return self.buffer_y() + self.buffer.outline()[3] + PORT_MARGIN

    def instances(self):
        """(instance name, cell, x, y) of every placed VCO cell."""
        found = [("xbias", self.bias, self.bias_x(), self.bias_y())]
        for index, cell in self.stage_cells.items():
            found.append((f"x{index}", cell, self.centre(index), self.stage_y()))
        for index in range(1, STAGES + 1):
            if index == BUFFER_STAGE:
                found.append(("xbuffer", self.buffer, self.centre(index), self.buffer_y()))
            else:
                found.append((f"xdummy{index}", self.latch, self.centre(index), self.latch_y()))
        return found

    def inner(self):
        """The box that the guard ring encloses, RING_MARGIN clear of every cell."""
        boxes = []
        for _, cell, x, y in self.instances():
            x1, y1, x2, y2 = cell.outline()
            boxes.append((x1 + x, y1 + y, x2 + x, y2 + y))
        return (min(box[0] for box in boxes) - RING_MARGIN, min(box[1] for box in boxes) - RING_MARGIN,
                max(box[2] for box in boxes) + RING_MARGIN, self.port_top() + RING_MARGIN)

    def guard(self):
        return guardring.around("ptap", *self.inner())

    def subcells(self):
        cells = {cell.name: cell for _, cell, _, _ in self.instances()}
        return list(cells.values()) + [self.guard()[0]]

    def spice(self):
        return netlist(self.design)

    # the ring nets

    def ring_nets(self):
        """Each ring net's taps: (x, "up") for a stage port, whose riser rises from the row's
        top edge, and (x, "down") for the latch input, whose riser falls from the latch row."""
        nets = {}
        for index in range(1, STAGES + 1):
            following = index % STAGES + 1
            for side in "ab":
                # the last stage is cross-wired to the first
                into = ("inb" if side == "a" else "ina") if index == STAGES else f"in{side}"
                nets[f"{side}{index}"] = [
                    (self.centre(index) + STAGE_TRACK[f"out{side}"], "up"),
                    (self.centre(following) + STAGE_TRACK[into], "up"),
                    (self.centre(index) + LATCH_TRACK[side], "down")]
        return nets

    def slot_y(self, net):
        return SLOT_Y0 + SLOTS.index(net) * SLOT_PITCH

    @staticmethod
    def length(taps, y, extension=0):
        """Centre-line length of a net in the channel: its slot and its risers."""
        xs = [x for x, _ in taps]
        risers = sum(y if way == "up" else LATCH_BOTTOM - y for _, way in taps)
        return max(xs) - min(xs) + extension + risers

    def routes(self):
        """Each ring net's slot y and the x span of its slot. The shorter net of each pair is
        extended past its last tap, to the right where the row leaves room, so that both
        nets of the pair have one length."""
        nets = self.ring_nets()
        right = self.centre(next(index for index, position in POSITION.items()
                                 if position == STAGES - 1)) + self.stage_cells[1].half_width() - PAD3
        found = {}
        for index in range(1, STAGES + 1):
            pair = (f"a{index}", f"b{index}")
            lengths = {net: self.length(nets[net], self.slot_y(net)) for net in pair}
            longest = max(lengths.values())
            for net in pair:
                xs = [x for x, _ in nets[net]]
                low, high = min(xs), max(xs)
                extension = longest - lengths[net]
                if high + extension <= right:
                    high += extension
                else:
                    low -= extension
                found[net] = (self.slot_y(net), low, high)
        return found

    # labels of the placed cells' nets

    def inner_labels(self):
        """(name, layer, box) of each net inside a placed cell that the schematic names, under
        its flat name (x1/pa becomes x1_pa), and of the dummy latches' outputs."""
        found = []

        def visit(prefix, cell, x, y):
            text = cell.script("/dev/null", "/dev/null/cell.gds")
            for name, layer, box, port in script_labels(text):
                if not port:
                    found.append((f"{prefix}_{name}", layer, shifted(box, x, y)))
            if cell is self.buffer or cell.name == self.buffer.name:
                # the buffer's latch and its outputs, which are inner nets of the buffer
                latch = cell.latch
                lx, ly = placements(text)[latch.name]
                for name, layer, box, port in script_labels(latch.script("/dev/null", "/dev/null/cell.gds")):
                    if not port:
                        found.append((f"{prefix}_xlatch_{name}", layer, shifted(box, x + lx, y + ly)))
                    elif name in ("q", "qb"):
                        found.append((f"{prefix}_{name}", layer, shifted(box, x + lx, y + ly)))

        for name, cell, x, y in self.instances():
            visit(name, cell, x, y)
            if name.startswith("xdummy"):
                index = name.removeprefix("xdummy")
                for net, layer, box, port in script_labels(cell.script("/dev/null", "/dev/null/cell.gds")):
                    if port and net in ("q", "qb"):
                        found.append((f"dummy{net}{index}", layer, shifted(box, x, y)))
        return found

    # drawing

    def script(self, mag_dir, gds_path):
        gds_dir = Path(gds_path).parent
        ring_cell, ring_origin = self.guard()
        # the buffer's GDS holds the latch, and the stages' GDS the same library cells, so
        # a cell that is read twice keeps its first copy
        reads = [self.stage_cells[1].name, self.stage_cells[3].name, self.buffer.name, self.bias.name,
                 ring_cell.name]
        script = Script(self.name, subcell_gds=[gds_dir / f"{name}.gds" for name in reads])
        script.lines.insert(2, "gds noduplicates true")
        metal2 = []                     # (net, box) of every metal 2 shape the block draws

        def m2(net, x1, y1, x2, y2):
            script.paint("metal2", x1, y1, x2, y2)
            metal2.append((net, (x1, y1, x2, y2)))

        def via2(x, y):
            script.paint("via2", x - VIA2, y - VIA2, x + VIA2, y + VIA2)
            script.paint("metal3", x - PAD3, y - PAD3, x + PAD3, y + PAD3)

        for _, cell, x, y in self.instances():
            script.place(cell.name, x, y)
        script.place(ring_cell.name, *ring_origin)

        # ring nets: a slot each, risers up from the stages and down from the latch row
        nets = self.ring_nets()
        for net, (y, low, high) in self.routes().items():
            m2(net, low - PAD3, y - SLOT_HALF, high + PAD3, y + SLOT_HALF)
            for x, way in nets[net]:
                via2(x, y)
                if way == "up":
                    script.paint("metal3", x - TRACK_HALF, -PAD3, x + TRACK_HALF, y)
                else:
                    script.paint("metal3", x - TRACK_HALF, y, x + TRACK_HALF, LATCH_BOTTOM + PAD3)
            script.label(net, "metal2", low - TRACK_HALF, y - TRACK_HALF, low + TRACK_HALF, y + TRACK_HALF)

        # vdd: each stage's straps up into the straps of the latch or buffer above it
        self.latch.script("/dev/null", "/dev/null/cell.gds")
        latch_vdd = min(self.latch.wiring.supply["vdd"]) - PAD3
        for index in range(1, STAGES + 1):
            for sign in (-1, 1):
                x1, x2 = sorted(sign * x + self.centre(index) for x in VDD_RISER)
                script.paint("metal3", x1, -PAD3, x2, self.latch_y() + latch_vdd + 2 * PAD3)

        # supply rails across the latch row: the buffer's latch sits level with the dummies
        half = latch_half()
        row = sorted(POSITION[index] for index in range(1, STAGES + 1))
        for left, right in zip(row, row[1:]):
            for net, bottom, top, sides in self.latch.wiring.edges:
                if sides == (-1, 1):
                    m2(net, left * self.pitch() + half - PAD3, self.latch_y() + bottom,
                       right * self.pitch() - half + PAD3, self.latch_y() + top)

        # the gap: stubs from each line to the rails and buses at the row's left edge
        reach = {net: [] for net in GAP}
        first = next(index for index, position in POSITION.items() if position == 0)
        stage = self.stage_cells[first]
        stage.script("/dev/null", "/dev/null/cell.gds")
        edge = -stage.half_width()
        stubs = [(net, bottom + self.stage_y(), top + self.stage_y(), edge)
                 for net, bottom, top, sides in stage.wiring.edges if -1 in sides]
        stubs += [(net, bottom + self.stage_y(), top + self.stage_y(), edge)
                  for net, (bottom, top) in stage.buses.items()]
        stubs += [(net, bottom + self.latch_y(), top + self.latch_y(), -half)
                  for net, bottom, top, sides in self.latch.wiring.edges if -1 in sides]
        for net, bottom, top, end in stubs:
            x = GAP[net]
            m2(net, x - PAD3, bottom, end + PAD3, top)
            # two rails of one net closer than two vias may take one via (via2.2)
            middle = (bottom + top) // 2
            if all(abs(middle - other) >= VIA2_PITCH for other in reach[net]):
                via2(x, middle)
                reach[net].append(middle)

        # the bias: its rails out to the vdd and vss lines, its outputs over to theirs
        bias = self.bias
        bias.script("/dev/null", "/dev/null/cell.gds")
        bias_edge = self.bias_x() + bias.half_width()
        for net, bottom, top, sides in bias.wiring.edges:
            if 1 in sides:
                x = GAP[net]
                m2(net, bias_edge - PAD3, bottom + self.bias_y(), x + PAD3, top + self.bias_y())
                middle = (bottom + top) // 2 + self.bias_y()
                if all(abs(middle - other) >= VIA2_PITCH for other in reach[net]):
                    via2(x, middle)
                    reach[net].append(middle)
        for net, y in BIAS_RISE.items():
            x = self.bias_x() + BIAS_TRACK[net]
            script.paint("metal3", x - TRACK_HALF, -PAD3, x + TRACK_HALF, y)
            via2(x, y)
            m2(net, x - PAD3, y - SLOT_HALF, GAP[net] + PAD3, y + SLOT_HALF)
            via2(GAP[net], y)
            reach[net].append(y)

        # the ring onto vss through its bottom and top bands
        band = units(ring_cell.width)
        bands = (ring_origin[1] + band // 2, ring_origin[1] + ring_cell.outer[3] - band // 2)
        for y in bands:
            x = GAP["vss"]
            script.paint("via1", x - VIA, y - VIA, x + VIA, y + VIA)
            m2("vss", x - 40, y - 40, x + 40, y + 40)
            via2(x, y)
            reach["vss"].append(y)

        # vbp and vbn, inner nets of the block, named on their lines
        for net in ("vbp", "vbn"):
            middle = (min(reach[net]) + max(reach[net])) // 2
            script.label(net, "metal3", GAP[net] - TRACK_HALF, middle - TRACK_HALF, GAP[net] + TRACK_HALF,
                         middle + TRACK_HALF)

        # the lines, and the ports at the top
        top = self.port_top()
        for net in ("vdd", "vss", "vf"):
            reach[net].append(top)
        for net, ys in reach.items():
            x, width = GAP[net], GAP_HALF[net]
            script.paint("metal3", x - width, min(ys) - PAD3, x + width, max(ys) if net in ("vdd", "vss", "vf")
                         else max(ys) + PAD3)
        vc = self.bias_x() + BIAS_TRACK["vc"]
        out = self.centre(BUFFER_STAGE) + LATCH_TRACK["out"]
        script.paint("metal3", vc - TRACK_HALF, -PAD3, vc + TRACK_HALF, top)
        script.paint("metal3", out - TRACK_HALF, top - PAD3 - PORT_MARGIN - PAD3, out + TRACK_HALF, top)
        places = {"vdd": (GAP["vdd"], STRAP_HALF), "vss": (GAP["vss"], STRAP_HALF), "vc": (vc, TRACK_HALF),
                  "vf": (GAP["vf"], TRACK_HALF), "out": (out, TRACK_HALF)}
        for index, net in enumerate(PORTS, start=1):
            x, width = places[net]
            use = {"vdd": "power", "vss": "ground"}.get(net, "signal")
            script.port(net, "metal3", x - width, top - 200, x + width, top, use=use, index=index)

        # every net inside a placed cell that the schematic names
        for name, layer, box in self.inner_labels():
            script.label(name, layer, *middle_of(box))

        clash = metal2_clash(metal2)
        if clash:
            raise ValueError(f"the VCO's metal 2 of {clash[0]} and {clash[1]} lie closer than {M2_SPACE} units")
        script.finish(mag_dir, gds_path, lef_path(self, gds_path))
        return script.text()


def shifted(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def middle_of(box, half=10):
    """A small box at the middle of box, for a label that must lie on the shape under it."""
    x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
    return (x - half, y - half, x + half, y + half)


def script_labels(text):
    """(name, layer, box, is_port) of each label that a Magic script of the Script class draws."""
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines):
        match = re.fullmatch(r"label (\S+) c (\S+)", line)
        if not match:
            continue
        box = re.fullmatch(r"box (-?\d+) (-?\d+) (-?\d+) (-?\d+)", lines[number - 1])
        if box is None:
            raise ValueError(f"label {match.group(1)} has no box before it")
        port = number + 1 < len(lines) and lines[number + 1].startswith("port make")
        found.append((match.group(1), match.group(2), tuple(int(value) for value in box.groups()), port))
    return found


def placements(text):
    """The origin of each cell that a script places, by name."""
    return {name: (int(x), int(y)) for name, x, y in
            re.findall(r"^getcell (\S+) child 0 0 parent (-?\d+) (-?\d+)$", text, re.MULTILINE)}


def metal2_clash(shapes):
    """The first two nets whose metal 2 shapes lie closer than M2_SPACE, or None."""
    for index, (net, box) in enumerate(shapes):
        for other, second in shapes[index + 1:]:
            if other == net:
                continue
            apart_x = max(second[0] - box[2], box[0] - second[2])
            apart_y = max(second[1] - box[3], box[1] - second[3])
            if max(apart_x, apart_y) < M2_SPACE:
                return net, other
    return None
