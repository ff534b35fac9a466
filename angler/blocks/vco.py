# VCO schematic

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from angler.blocks import ring
from angler.blocks.bias import Bias
from angler.blocks.buffer import Buffer, Latch
from angler.blocks.stage import KIT, Stage, netlist as stage_netlist, render
from angler.primitives import DiffPair, MimArray, Mirror, ResString, Varactor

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
            "route": ("layer", "width", "ratio", "lengths")}


# the cells of the VCO that are laid out, and the stage cells among them, which the VCO
# with its extracted stages replaces by their R+C netlists
CELLS = ("vco_stage", "vco_stage_startup", "vco_latch", "vco_buffer", "vco_bias")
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
            if set(entry) - {"rc_ignore"} or not isinstance(ignore, list) \
                    or not all(isinstance(net, str) for net in ignore):
                raise DesignError(f"{path} [cells.{name}]: rc_ignore must be a list of net names, and nothing else")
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
        for cell in (Stage(self, False), Stage(self, True), Latch(self), Buffer(self), Bias(self)):
            entry = self.data.get("cells", {}).get(cell.name)
            if entry is None:
                raise DesignError(f"the VCO design file has no [cells.{cell.name}] entry")
            found.append((cell, tuple(entry["rc_ignore"])))
        return found

    def node_wiring(self, tech=None):
        """Wiring of each ring net in fF: driving output, next input and route estimate."""
        return ring.node_wiring(self["wiring"], self, STAGES, STARTUP_STAGES, tech)

    def stage_wiring(self, tech=None):
        """Mean wiring of the two output nets of each stage (fF), by stage number."""
        nets = self.node_wiring(tech)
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
