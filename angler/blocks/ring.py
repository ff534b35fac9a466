# Ring nodes and route estimate

import math
import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

TECH = "sky130A/libs.tech/magic/sky130A.tech"
NOMINAL = "variants (),(orig),(si)"
LAYERS = {"metal1": "allm1 metal1", "metal2": "allm2 metal2", "metal3": "allm3 metal3",
          "metal4": "allm4 metal4", "metal5": "allm5 metal5"}
SIGNALS = ("ina", "inb", "outa", "outb")

# nets of the same stage that swing against each port; a coupling to one of them
# moves twice the charge of the same coupling to an AC ground
ANTIPHASE = {"outa": ("outb", "ina"), "outb": ("outa", "inb"), "ina": ("inb", "outa"), "inb": ("ina", "outb")}


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Node:
    """A ring net: one stage's output and the next stage's input."""

    net: str
    driver: int
    output: str
    load: int
    input: str

    @property
    def hop(self):
        return self.driver


def nodes(stages):
    """The ring's nets in the order a1, b1, a2, b2, ..., as the VCO schematic wires them.

    Stage k drives ak and bk. Stage k + 1 takes them on ina and inb, except that the
    last stage is cross-wired to the first, whose ina is b of the last and inb its a.
    """
    found = []
    for index in range(1, stages + 1):
        after = index % stages + 1
        crossed = index == stages
        found.append(Node(f"a{index}", index, "outa", after, "inb" if crossed else "ina"))
        found.append(Node(f"b{index}", index, "outb", after, "ina" if crossed else "inb"))
    return found


def tech_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RingError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    path = Path(root) / TECH
    if not path.is_file():
        raise RingError(f"{path} is missing")
    return path


@lru_cache(maxsize=None)
def wiring_caps(layer, path=None):
    """Area (aF/um2) and edge (aF/um) capacitance of a metal to substrate, from the
    nominal extraction variant of the kit's Magic tech file."""
    if layer not in LAYERS:
        raise RingError(f"no wiring layer {layer!r}; the layers are {', '.join(LAYERS)}")
    path = Path(path) if path else tech_file()
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == NOMINAL]
    if not starts:
        raise RingError(f"{path} holds no '{NOMINAL}' line")

    # read each nominal block, which ends at the next variants line
    found = {}
    for start in starts:
        for line in lines[start + 1:]:
            fields = line.split()
            if fields[:1] == ["variants"]:
                break
            if len(fields) == 4 and fields[0] in ("defaultareacap", "defaultperimeter") \
                    and " ".join(fields[1:3]) == LAYERS[layer]:
                if fields[0] in found:
                    raise RingError(f"{path} gives {fields[0]} of {layer} twice in its nominal variant")
                try:
                    found[fields[0]] = float(fields[3])
                except ValueError:
                    raise RingError(f"unparsed line of {path}: {line.strip()!r}") from None
    missing = [key for key in ("defaultareacap", "defaultperimeter") if key not in found]
    if missing:
        raise RingError(f"{path} gives no {' and no '.join(missing)} of {layer} in its nominal variant")
    area, edge = found["defaultareacap"], found["defaultperimeter"]
    if not (math.isfinite(area) and math.isfinite(edge) and area > 0 and edge > 0):
        raise RingError(f"{path} gives {layer} {area} aF/um2 and {edge} aF/um, not two positive figures")
    return area, edge


def route(design, stages, path=None):
    """Estimated wiring of each ring net's route between stages (fF).

    Each wire of a hop is a track of the planned length and width over substrate, with
    both edges, times the stage's own ratio of extracted to hand wiring, which stands
    for the coupling that the hand sum leaves out.
    """
    plan = design["route"]
    area, edge = wiring_caps(plan["layer"], path)
    per_um = plan["width"] * area + 2 * edge
    return {node.net: plan["lengths"][node.hop - 1] * per_um * plan["ratio"] * 1e-3 for node in nodes(stages)}


def variant(index, startup_stages):
    return "vco_stage_startup" if index in startup_stages else "vco_stage"


def node_wiring(ports, design, stages, startup_stages, routes=None):
    """Wiring of each ring net (fF): the driving output, the next input and the route, as the
    extracted block has it ([extracted] route of the design) unless routes are given.

    ports holds each stage variant's port figures with the antiphase couplings already
    counted twice, as make stage gives them and designs/vco.toml holds them.
    """
    routes = design["extracted"]["route"] if routes is None else routes
    found = {}
    for node in nodes(stages):
        found[node.net] = (ports[variant(node.driver, startup_stages)][node.output]
                           + ports[variant(node.load, startup_stages)][node.input] + routes[node.net])
    return found
