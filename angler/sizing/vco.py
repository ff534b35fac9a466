# VCO sizing

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from angler.blocks import vco as block
from angler.sizing import varactor as cv

CORNER_FILE = Path("signoff/vco_pvt.limits.toml")
CROSSINGS = ("ss_1v62_m40", "ff_1v98_85", "ff_1v62_85")
PROPOSAL = Path("build/sizing/vco.toml")
LIBRARY = "sky130A/libs.tech/combined"
MODEL_TEMP = 27.0
BAND = (120.0, 160.0)
TARGETS = (120.0, 140.0, 160.0)
VF_LOW, VF_MID, VF_HIGH = 0.5, 0.9, 1.3
VF_STEPS = [round(0.5 + 0.1 * step, 1) for step in range(9)]
SWEEP_POINTS = 361
RAMP_NS = 1.5
FLOOR_UNITS = range(2, 15)
MIM_UNITS = range(0, 4)
STAGE_NUMBERS = range(1, block.STAGES + 1)
NODES = 2 * block.STAGES
OUT_LOAD_F = 100e-15

# The C-V table holds tt, ss and ff. cap_var_lvt shifts with the n device, so sf
# takes the ss curve and fs the ff curve.
CV_CURVE = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "ss", "fs": "ff"}
PASSIVES = {"nom": "typical", "high": "high", "low": "low"}


class SizingError(Exception):
    pass


def kind(index):
    return "startup" if index in block.STARTUP_STAGES else "plain"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def curve(self):
        return CV_CURVE[self.process]


def corners(path=CORNER_FILE):
    """The 15 process and supply corners at 27 C, then the three crossings."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no corner list at {path}")
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    found = {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                   float(entry["temp"]), entry.get("res", "nom"), entry.get("cap", "nom"))
             for entry in entries}
    chosen = [corner for corner in found.values() if re.fullmatch(r"(tt|ss|ff|sf|fs)_1v\d\d", corner.name)]
    if len(chosen) != 15:
        raise SizingError(f"{path} holds {len(chosen)} process and supply corners, expected 15")
    missing = [name for name in CROSSINGS if name not in found]
    if missing:
        raise SizingError(f"{path} has no crossing {', '.join(missing)}")
    return chosen + [found[name] for name in CROSSINGS]


def header(corner):
    """Kit models of one corner, as the sign-off command loads them."""
    root = Path(os.environ.get("PDK_ROOT", "")) / LIBRARY
    if not root.is_dir():
        raise SizingError(f"{root} is missing; PDK_ROOT must point at the folder that holds sky130A")
    res, cap = PASSIVES[corner.res], PASSIVES[corner.cap]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {root}/continuous/parameters_fet_{corner.process}.spice",
             f".include {root}/continuous/parameters_res_{corner.res}.spice",
             f".include {root}/continuous/parameters_cap_{corner.cap}.spice"]
    lines += [f".include {root}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {root}/corners/{corner.process}.spice",
              f".include {root}/corners/{corner.process}/specialized_cells.spice",
              f".include {root}/rescap/res_{res}__cap_{cap}.spice",
              f".include {root}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def card(corner):
    """tc1, tc2 and tnom of the body and of the head of res_xhigh_po, and the corner's sheet
    resistance and head factor, from the combined library's model card."""
    root = Path(os.environ.get("PDK_ROOT", "")) / LIBRARY / "continuous"
    models = (root / "models_resistors.spice").read_text()
    body = re.search(r"\.model resbody r tc1 = \{(-?[\d.]+e-?\d+)([-+][\d.]+e-?\d+)\*sw_sky130_fd_pr__res_xhigh_po_rs\}"
                     r" tc2 = ([-\d.e]+) tnom = ([\d.]+)", models)
    head = re.search(r"\.model reshead r tc1 = ([-\d.e]+) tc2 = ([-\d.e]+) tnom = ([\d.]+)", models)
    parameters = (root / f"parameters_res_{corner.res}.spice").read_text()
    sheet = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{([\d.]+)\+corner_factor\*([-\d.]+)\}", parameters)
    head_res = re.search(r"sw_poly_head_res = \{([\d.]+)\+corner_factor\*([-\d.]+)\}", parameters)
    if not (body and head and sheet and head_res):
        raise SizingError("cannot read tc1 and tc2 of res_xhigh_po from the model card")
    rs = float(sheet.group(1)) + float(sheet.group(2))
    return {"body": (float(body.group(1)) + float(body.group(2)) * rs, float(body.group(3)), float(body.group(4))),
            "head": tuple(float(value) for value in head.groups()),
            "rs": rs, "head_res": float(head_res.group(1)) + float(head_res.group(2))}


def ratio(coefficients, temp):
    """R(temp) / R(27 C) of one .model card's tc1, tc2 and tnom."""
    tc1, tc2, tnom = coefficients

    def scale(at):
        return 1 + tc1 * (at - tnom) + tc2 * (at - tnom) ** 2

    return scale(temp) / scale(MODEL_TEMP)


def temperature_factor(corner):
    """res_xhigh_po's body at the corner's temperature over its 27 C value, from the model card.

    The combined library holds the resistor at its 27 C value, so the sizing applies
    the body's tc1 and tc2 itself. The body coefficients are applied to the whole unit,
    whose two heads carry about 4 % of a 0.8 um unit.
    """
    if corner.temp == MODEL_TEMP:
        return 1.0
    return ratio(card(corner)["body"], corner.temp)


def temperature_params(corner):
    """Sheet and head parameters of res_xhigh_po that put every unit at the corner's temperature.

    A plain .param after the library's own is left out by ngspice, which evaluates the
    library's definitions, with their GAUSS term, after every plain one. Each value is
    therefore written in the library's own form, GAUSS term included.
    """
    found = card(corner)
    sheet = found["rs"] * ratio(found["body"], corner.temp)
    head = found["head_res"] * ratio(found["head"], corner.temp)
    return {"sw_sky130_fd_pr__res_xhigh_po_rs": f"{{{sheet:.1f}+process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)}}",
            "sw_poly_head_res": f"{{{head:.4f}+process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)}}"}


DECK = """* VCO sizing run at {corner}
{header}
.include cells.spice

* bias chain with its resistors as ideal elements, set from the kit's units below
vsupply vdd 0 {{vdd}}
vcode vc 0 0
rdegeneration vdd coarse 1k
xcoarse vbn vc coarse coarse {kit_p} w={coarse_w} l={coarse_l}
rfloor vdd vbn 100k
xmirrorn vbn vbp 0 {mirror_n}
xmirrorp vbp vbp vdd {mirror_p}
xsource vbp vbp up upb vdd vdd {source}
vup up 0 {{vdd/2}}
vupb upb 0 {{vdd/2}}
xsink vbn vbn down downb 0 0 {sink}
vdown down 0 {{vdd/2}}
vdownb downb 0 {{vdd/2}}
xcross cross cross 0 0 {kit_n} w={cross_w} l={cross_l}
vcross cross 0 {{vdd}}

* each side as the ring has it, switch held on, output at mid-rail
* The pull-up side has a supply of its own, so that the bias chain's supply current stays as it was.
vpushsupply pushsupply 0 {{vdd}}
xpushsource vbp vbp pushinner pushinnerb pushsupply pushsupply {source}
xpushswitch 0 0 push pushb pushinner pushinnerb pushsupply {switch_pair_p}
vpush push 0 {{vdd/2}}
vpushb pushb 0 {{vdd/2}}
vpullgate pullgate 0 {{vdd}}
xpullswitch pullgate pullgate pull pullb pullinner pullinnerb 0 {switch_pair_n}
xpullsink vbn vbn pullinner pullinnerb 0 0 {sink}
vpull pull 0 {{vdd/2}}
vpullb pullb 0 {{vdd/2}}

* each switch alone, drain at mid-rail, gate drive swept
vdrive drive 0 0
xswitchn switchn drive 0 0 {kit_n} w={switch_n_w} l={switch_n_l}
vswitchn switchn 0 {{vdd/2}}
bdrive drivep 0 v = {{vdd}} - v(drive)
xswitchp switchp drivep vdd vdd {kit_p} w={switch_p_w} l={switch_p_l}
vswitchp switchp 0 {{vdd/2}}

* kit resistor units, 1 V across each
vunitd unitd 0 1
xunitd unitd 0 0 {degeneration}
vunitf unitf 0 1
xunitf unitf 0 0 {floor_unit}

* node charge: both stage variants driven with their bias off, loaded as in the ring
vbiasp biasp 0 {{vdd}}
vdrivea outa 0 pwl(0 0 1n 0 {rise_end}n {{vdd}} 6n {{vdd}} {fall_end}n 0)
vdriveb outb 0 pwl(0 {{vdd}} 1n {{vdd}} {rise_end}n 0 6n 0 {fall_end}n {{vdd}})
vina ina 0 pwl(0 {{vdd}} 1n {{vdd}} {rise_end}n 0 6n 0 {fall_end}n {{vdd}})
vinb inb 0 pwl(0 0 1n 0 {rise_end}n {{vdd}} 6n {{vdd}} {fall_end}n 0)
xplain ina inb outa outb biasp 0 0 vdd 0 {plain}
vdrivesa souta 0 pwl(0 0 1n 0 {rise_end}n {{vdd}} 6n {{vdd}} {fall_end}n 0)
vdrivesb soutb 0 pwl(0 {{vdd}} 1n {{vdd}} {rise_end}n 0 6n 0 {fall_end}n {{vdd}})
xstartup ina inb souta soutb biasp 0 0 vdd 0 {startup}
xnext outa outb nexta nextb biasp 0 0 vdd 0 {plain}
xnexts souta soutb snexta snextb biasp 0 0 vdd 0 {plain}
vnexta nexta 0 {{vdd/2}}
vnextb nextb 0 {{vdd/2}}
vsnexta snexta 0 {{vdd/2}}
vsnextb snextb 0 {{vdd/2}}
xlatch outa outb latchq latchqb vdd 0 vco_latch
xslatch souta soutb slatchq slatchqb vdd 0 vco_latch
ewell wellgate 0 outa 0 1
vwellmid wellmid 0 {{vdd/2}}
xwell wellgate outa wellmid 0 {varactor}
ewells swellgate 0 souta 0 1
xswell swellgate souta wellmid 0 {varactor}

* buffer and one dummy latch on supplies of their own
vbuffer vddbuffer 0 {{vdd}}
xbuffer bina binb out vddbuffer 0 vco_buffer
cout out 0 {out_load}
vbina bina 0 pwl(0 0 1n 0 {rise_end}n {{vdd}} 6n {{vdd}} {fall_end}n 0)
vbinb binb 0 pwl(0 {{vdd}} 1n {{vdd}} {rise_end}n 0 6n 0 {fall_end}n {{vdd}})
vdummy vdddummy 0 {{vdd}}
xdummy bina binb dummyq dummyqb vdddummy 0 vco_latch

* MIM load, one group
vmim mimtop 0 0 ac 1
xmim mimtop mimother 0 {mim}
vmimother mimother 0 0

.control
op
let unit_degeneration = -1 / i(vunitd)
let unit_floor = -1 / i(vunitf)
echo sizing_units $&unit_degeneration $&unit_floor
let side_cross = -i(vcross)
echo sizing_cross $&side_cross
let degeneration_value = {degeneration_count} * {factor} * unit_degeneration
let floor_unit = {factor} * unit_floor
set floor_unit = "$&floor_unit"
alter rdegeneration $&degeneration_value
dc vdrive 0 {vdd} {step}
let switch_n = -i(vswitchn)
let switch_p = i(vswitchp)
wrdata switches switch_n switch_p
foreach count {floor_counts}
  let floor_value = $count * $floor_unit
  alter rfloor $&floor_value
  dc vcode 0 {vdd} {step}
  let up = i(vup)
  let down = -i(vdown)
  let supply = -i(vsupply)
  let push = i(vpush)
  let pull = -i(vpull)
  wrdata sweep_$count up down supply push pull
end
tran 5p 11n
meas tran charge_plain_up integ i(vdrivea) from=0.5n to=5.5n
meas tran half_plain_up integ i(vdrivea) from=0.5n to={rise_mid}n
meas tran half_plain_down integ i(vdrivea) from=5.5n to={fall_mid}n
meas tran half_startup_up integ i(vdrivesa) from=0.5n to={rise_mid}n
meas tran half_startup_down integ i(vdrivesa) from=5.5n to={fall_mid}n
echo sizing_half $&half_plain_up $&half_plain_down $&half_startup_up $&half_startup_down
meas tran charge_plain_down integ i(vdrivea) from=5.5n to=11n
meas tran charge_startup_up integ i(vdrivesa) from=0.5n to=5.5n
meas tran charge_startup_down integ i(vdrivesa) from=5.5n to=11n
meas tran charge_buffer integ i(vbuffer) from=0.5n to=11n
meas tran charge_dummy integ i(vdummy) from=0.5n to=11n
echo sizing_charge $&charge_plain_up $&charge_plain_down $&charge_startup_up $&charge_startup_down $&charge_buffer $&charge_dummy
ac lin 1 1e6 1e6
let mim_unit = imag(i(vmim)) / (2 * pi * 1e6) / {mim_units}
echo sizing_mim $&mim_unit
.endc
.end
"""


def deck(design, corner):
    stage, bias = design["stage"], design["bias"]
    rise_end = 1 + RAMP_NS
    return DECK.format(
        corner=corner.name, header=header(corner), vdd=f"{corner.vdd:g}",
        kit_p=block.KIT["p"], kit_n=block.KIT["n"],
        coarse_w=bias["coarse"]["w"], coarse_l=bias["coarse"]["l"],
        mirror_n=design.mirror_n.name, mirror_p=design.mirror_p.name,
        source=design.source_pair.name, sink=design.sink_pair.name,
        switch_pair_p=design.switch_p.name, switch_pair_n=design.switch_n.name,
        cross_w=stage["cross_n"]["w"], cross_l=stage["cross_n"]["l"],
        switch_n_w=stage["switch_n"]["w"], switch_n_l=stage["switch_n"]["l"],
        switch_p_w=stage["switch_p"]["w"], switch_p_l=stage["switch_p"]["l"],
        degeneration=unit_cell(design.degeneration).name, floor_unit=unit_cell(design.floor).name,
        degeneration_count=design.degeneration.units, factor=f"{temperature_factor(corner):.6f}",
        floor_counts=" ".join(str(count) for count in FLOOR_UNITS),
        step=f"{corner.vdd / (SWEEP_POINTS - 1):.6g}",
        rise_end=f"{rise_end:g}", fall_end=f"{6 + RAMP_NS:g}",
        rise_mid=f"{1 + RAMP_NS / 2:g}", fall_mid=f"{6 + RAMP_NS / 2:g}",
        plain=block.stage(design, False, False)[0], startup=block.stage(design, True, False)[0],
        varactor=design.varactor.name, out_load=f"{OUT_LOAD_F:g}",
        mim=design.mim_unit.name, mim_units=design.mim_unit.units_per_group)


def unit_cell(string):
    """One unit of a resistor string, as a string of its own."""
    return block.ResString(string.w, string.l, 1, dummies=string.dummies)


def cells(design):
    """Every subcircuit that the sizing deck places."""
    parts = [block.netlist(design, loads=False), design.varactor.spice(), design.mim_unit.spice()]
    present = {cell.name for cell in design.primitives()}
    parts += [unit.spice() for unit in {unit_cell(design.degeneration), unit_cell(design.floor)}
              if unit.name not in present]
    return "\n".join(parts)


@dataclass
class Run:
    """What one corner's sizing run measured."""

    corner: Corner
    vc: numpy.ndarray
    up: dict            # floor units -> source current, drain at mid-rail, against vc (A)
    down: dict
    supply: dict        # bias chain supply current against vc (A), replica branches included
    push: dict          # floor units -> source and switch into a mid-rail output, against vc (A)
    pull: dict
    cross: float        # cross-coupled device current at full gate drive (A)
    charge: dict        # charge per transition and per period (C)
    mim_unit: float     # one MIM unit (F)
    units: tuple        # kit resistor units at 27 C (ohm)
    switches: dict      # gate drive and the current of each switch alone (V, A)


def numbers(text, tag, count):
    found = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if len(found) != 1 or len(found[0]) != count:
        raise SizingError(f"sizing run printed no '{tag}' line of {count} values")
    try:
        values = [float(value) for value in found[0]]
    except ValueError:
        raise SizingError(f"unparsed '{tag}' line: {found[0]}") from None
    if not all(math.isfinite(value) for value in values):
        raise SizingError(f"'{tag}' holds a value that is not finite")
    return values


def simulate(design, corner):
    """Run one corner's sizing deck in a folder of its own."""
    with tempfile.TemporaryDirectory(prefix=f"size_{corner.name}_") as folder:
        Path(folder, "cells.spice").write_text(cells(design))
        Path(folder, "sizing.sp").write_text(deck(design, corner))
        run = subprocess.run(["ngspice", "-b", "sizing.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=900, env=dict(os.environ, OMP_NUM_THREADS="1"))
        output = run.stdout + run.stderr
        if run.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
            raise SizingError(f"ngspice failed at {corner.name}: {output[-600:]}")
        up, down, supply, push, pull = {}, {}, {}, {}, {}
        vc = None
        for count in FLOOR_UNITS:
            path = Path(folder, f"sweep_{count}")
            if not path.is_file():
                raise SizingError(f"sizing run at {corner.name} wrote no sweep for {count} floor units")
            data = numpy.loadtxt(path)
            if data.ndim != 2 or data.shape[0] != SWEEP_POINTS or data.shape[1] != 10:
                raise SizingError(f"sweep for {count} floor units at {corner.name} is garbled")
            vc = data[:, 0]
            up[count], down[count], supply[count] = data[:, 1], data[:, 3], data[:, 5]
            push[count], pull[count] = data[:, 7], data[:, 9]
        path = Path(folder, "switches")
        data = numpy.loadtxt(path) if path.is_file() else None
        if data is None or data.ndim != 2 or data.shape != (SWEEP_POINTS, 4):
            raise SizingError(f"sizing run at {corner.name} wrote no switch sweep, or a garbled one")
        switches = {"drive": data[:, 0], "n": data[:, 1], "p": data[:, 3]}
    cross = numbers(output, "sizing_cross", 1)[0]
    values = numbers(output, "sizing_charge", 6)
    charge = {"plain_up": -values[0], "plain_down": values[1], "startup_up": -values[2],
              "startup_down": values[3], "buffer": -values[4], "dummy": -values[5]}
    halves = numbers(output, "sizing_half", 4)
    charge.update({"plain_up_half": -halves[0], "plain_down_half": halves[1],
                   "startup_up_half": -halves[2], "startup_down_half": halves[3]})
    positive(charge, corner.name)
    mim_unit = -numbers(output, "sizing_mim", 1)[0]
    units = tuple(numbers(output, "sizing_units", 2))
    print(f"sized {corner.name}", flush=True)
    return Run(corner, vc, up, down, supply, push, pull, cross, charge, mim_unit, units, switches)


def positive(charge, corner_name):
    """Fails where a driven edge's charge is not positive."""
    # The start-up pair sinks current while both outputs are high, so at a fast corner the fall
    # of a start-up stage's output can draw less from its driver than the node holds, or none.
    driven = {name: value for name, value in charge.items() if not name.startswith("startup_down")}
    if not driven or min(driven.values()) <= 0:
        raise SizingError(f"sizing run at {corner_name} measured a charge that is not positive: {charge}")


CHARGES = {}


def varactor_scale(design):
    """The stage's varactor half over the table's one 2/0.5 device, by gate area.

    The model's capacitance is close to proportional to the gate area at a fixed L, and the
    table is measured at the L of the committed device, so a width scales it.
    """
    device = design["stage"]["varactor"]
    return device["devices"] * device["w"] * device["l"] / (cv.CELL.w * cv.CELL.l)


def varactor_charges(table, corner, devices):
    """Varactor charge of one node over its swing and over each half, at every vf step.

    vf - node runs from vf - vdd to vf. The rise starts at vf - node = vf, the fall
    at vf - vdd. Each corner is worked out once.
    """
    key = (id(table), corner.name, devices)
    if key not in CHARGES:
        whole, halves = {}, {}
        for vf in VF_STEPS:
            grid = numpy.linspace(vf - corner.vdd, vf, 101)
            capacitance = devices * numpy.array([table.farads(corner.curve, value) for value in grid])
            whole[vf] = float(numpy.trapezoid(capacitance, grid))
            halves[vf] = (float(numpy.trapezoid(capacitance[50:], grid[50:])),
                          float(numpy.trapezoid(capacitance[:51], grid[:51])))
        CHARGES[key] = (whole, halves)
    return CHARGES[key]


class Model:
    """f(code, vf) of one corner from C.V/I, for a choice of DAC span, floor and MIM units."""

    def __init__(self, run, table, design, floor_units, mim_units, n_bottom, n_total):
        self.run, self.table, self.design = run, table, design
        self.floor_units, self.mim_units = floor_units, mim_units
        self.n_bottom, self.n_total = n_bottom, n_total
        stage = design["stage"]
        vdd = run.corner.vdd
        self.devices = varactor_scale(design)

        # fixed charge of each stage's output nets over the swing: MIM units and wiring
        wiring = design.stage_wiring()
        self.fixed = {index: (mim_units * run.mim_unit + wiring[index] * 1e-15) * vdd for index in STAGE_NUMBERS}

        # varactor charge over the swing, vf - node running from vf - vdd to vf
        self.variable, self.variable_halves = varactor_charges(table, run.corner, self.devices)

    def level(self, code):
        return self.run.corner.vdd * (self.n_bottom + code) / self.n_total

    def currents(self, code):
        """What each side drives through its switch, held on, into a mid-rail output (A).

        Near code 0 the ring leaves the source and sink a few hundred mV, out of
        saturation, so their current with the drain at mid-rail overstates the edge.
        """
        vc = self.level(code)
        push = float(numpy.interp(vc, self.run.vc, self.run.push[self.floor_units]))
        pull = float(numpy.interp(vc, self.run.vc, self.run.pull[self.floor_units]))
        return push, pull

    def charges(self, vf):
        """Charge of one output net over its swing for each edge, by stage (C)."""
        charge = self.run.charge
        return [(charge[f"{kind(index)}_up"] + self.fixed[index] + self.variable[vf],
                 charge[f"{kind(index)}_down"] + self.fixed[index] + self.variable[vf]) for index in STAGE_NUMBERS]

    def halves(self, vf):
        """Charge of one output net from each rail to mid-rail, by stage (C)."""
        charge = self.run.charge
        rise_var, fall_var = self.variable_halves[vf]
        return [(charge[f"{kind(index)}_up_half"] + self.fixed[index] / 2 + rise_var,
                 charge[f"{kind(index)}_down_half"] + self.fixed[index] / 2 + fall_var) for index in STAGE_NUMBERS]

    def switch(self, polarity, drive):
        """Current of a switch alone at a gate drive from its rail (A)."""
        switches = self.run.switches
        return numpy.interp(drive, switches["drive"], switches[polarity])

    def delay(self, charge_half, input_ramp, edge, opposing, polarity):
        """Time from the input's mid-rail crossing to the output's, for one output edge.

        The input ramps linearly over input_ramp. Each side carries the lesser of what it
        drives with its switch held on and what its switch alone passes at the input's
        level, and the output moves on the difference until it has taken charge_half.
        """
        vdd = self.run.corner.vdd
        far = "n" if polarity == "p" else "p"
        times = numpy.linspace(-input_ramp / 2, 4 * input_ramp, 2001)
        level = numpy.clip(vdd / 2 - vdd * times / input_ramp, 0.0, vdd)
        pushing = numpy.minimum(edge, self.switch(polarity, vdd - level))
        holding = numpy.minimum(opposing, self.switch(far, level))
        net = numpy.clip(pushing - holding, 0.0, None)
        charge = numpy.concatenate([[0.0], numpy.cumsum((net[1:] + net[:-1]) / 2 * numpy.diff(times))])
        if charge[-1] < charge_half:
            return times[-1] + (charge_half - charge[-1]) / edge
        return float(numpy.interp(charge_half, charge, times))

    def frequency(self, code, vf):
        """f from the edges of the eight nodes, each delay found by delay()."""
        up, down = self.currents(code)
        if up <= 0 or down <= 0:
            return 0.0
        period = 0.0
        for (rise, fall), (rise_half, fall_half) in zip(self.charges(vf), self.halves(vf)):
            rising = self.delay(rise_half, fall / down, up, down, "p")
            falling = self.delay(fall_half, rise / up, down, up, "n")
            period += rising + falling
        return 1e-6 / period

    def supply_ua(self, code, vf, f_mhz=None):
        """C.V.f of every node and the buffer, plus the bias branches, at f_mhz or the model's own f."""
        f = (self.frequency(code, vf) if f_mhz is None else f_mhz) * 1e6
        vc = self.level(code)
        bias = float(numpy.interp(vc, self.run.vc, self.run.supply[self.floor_units]))

        # replica branches of the sizing deck are not part of the VCO
        replica = 2 * float(numpy.interp(vc, self.run.vc, self.run.up[self.floor_units]))
        charge = self.run.charge
        ring = sum(rise for rise, _ in self.charges(vf)) * 2
        outer = charge["buffer"] + (block.STAGES - 1) * charge["dummy"]
        return (bias - replica + f * (ring + outer)) * 1e6

    def nearest(self, target, vf=VF_MID):
        return min(range(64), key=lambda code: abs(self.frequency(code, vf) - target))

    def kf_steps(self, code):
        values = [self.frequency(code, vf) for vf in VF_STEPS]
        return [(values[index] - values[index + 1]) / 0.1 for index in range(len(values) - 1)]

    def step_ratios(self):
        """Fine range over the coarse step at each code whose vf = 0.9 V frequency lies in the band."""
        ratios = {}
        for code in range(63):
            f = self.frequency(code, VF_MID)
            if BAND[0] <= f <= BAND[1]:
                step = f - self.frequency(code + 1, VF_MID)
                fine = self.frequency(code, VF_LOW) - self.frequency(code, VF_HIGH)
                ratios[code] = fine / step if step > 0 else math.inf
        return ratios


def varactor_sigma(design):
    """sigma(K_F)/K_F from the mismatch terms of cap_var_lvt, averaged over the ring's nodes."""
    device = design["stage"]["varactor"]
    width, length, ldd = device["w"], device["l"], 0.018
    oxide = 8.854e-14 * 3.9 / 41.6503
    cmin = 5.571e-16 + 4.775e-16 * length + 2.019e-16 * width + 6.529e-16 * width * (length - ldd) \
        + oxide * width * ldd
    cmax = 6.261e-16 + 5.75e-16 * length + 1.712e-16 * width + oxide * width * length
    sigma_min = math.sqrt((1.1e-16 * length / math.sqrt(2 * length)) ** 2
                          + (1.5e-16 * width / math.sqrt(2 * width)) ** 2
                          + (3.5e-16 * width * (length - ldd) / math.sqrt(2 * length * width)) ** 2)
    sigma_max = math.sqrt((7.0e-16 * length / math.sqrt(2 * length)) ** 2
                          + (7.0e-16 * width / math.sqrt(2 * width)) ** 2
                          + (1.5e-15 * width * length / math.sqrt(2 * width * length)) ** 2)
    per_device = math.hypot(sigma_min, sigma_max) / (cmax - cmin)
    return per_device / math.sqrt(NODES * device["devices"])


def figures(model):
    """The sizing table's figures of one corner."""
    codes = {target: model.nearest(target) for target in TARGETS}
    steps = {target: model.kf_steps(code) for target, code in codes.items()}
    ratios = model.step_ratios()
    return {
        "f_high": model.frequency(0, VF_LOW), "f_low": model.frequency(63, VF_HIGH),
        "codes": codes, "steps": steps, "ratios": ratios,
        "kf_min": min(min(values) for values in steps.values()),
        "kf_max": max(max(values) for values in steps.values()),
        "ratio_min": min(ratios.values()) if ratios else math.nan,
        "supply": model.supply_ua(codes[140.0], VF_MID),
        "latch_margin": min(model.currents(63)) / model.run.cross,
    }


def score(runs, table, design, floor_units, mim_units, n_bottom, n_total):
    """Least margin of the band rows over every corner, as a fraction of each bound."""
    margins = []
    for run in runs:
        model = Model(run, table, design, floor_units, mim_units, n_bottom, n_total)
        margins.append(model.frequency(0, VF_LOW) / BAND[1] - 1)
        margins.append(1 - model.frequency(63, VF_HIGH) / BAND[0])
    return min(margins)


def span_kf(model, code):
    """K_F (MHz/V) of one code over the whole vf span."""
    return (model.frequency(code, VF_LOW) - model.frequency(code, VF_HIGH)) / (VF_HIGH - VF_LOW)


def propose(runs, table, design):
    """Floor, MIM units and DAC span: K_F nearest 15 MHz/V at the 140 MHz code at tt, then band margin."""
    typical = next(run for run in runs if run.corner.name == "tt_1v80")
    dac = design["dac"]
    best_mim, best_kf, best_error = None, math.nan, math.inf
    for mim_units in MIM_UNITS:
        model = Model(typical, table, design, design.floor.units, mim_units, dac["n_bottom"], dac["n_total"])
        kf = span_kf(model, model.nearest(140.0))
        if abs(kf - 15.0) < best_error:
            best_mim, best_kf, best_error = mim_units, kf, abs(kf - 15.0)
    best = None
    for floor_units in FLOOR_UNITS:
        for n_bottom in range(0, 24, 4):
            for n_total in range(n_bottom + 64, 260, 8):
                margin = score(runs, table, design, floor_units, best_mim, n_bottom, n_total)
                if best is None or margin > best[0]:
                    best = (margin, floor_units, n_bottom, n_total)
    return {"mim_units": best_mim, "floor_units": best[1], "n_bottom": best[2], "n_total": best[3],
            "margin": best[0], "kf": best_kf}


def table_lines(results, runs, design):
    """The printed sizing table."""
    lines = []
    head = (f"{'corner':12} {'curve':5} {'R':>6} {'f0 0.5V':>8} {'f63 1.3V':>8} {'codes 120/140/160':>17} "
            f"{'K_F min..max':>13} {'fine/step':>9} {'I140 uA':>8} {'latch':>6}")
    lines.append(head)
    for run in runs:
        result = results[run.corner.name]
        codes = "/".join(str(result["codes"][target]) for target in TARGETS)
        factor = temperature_factor(run.corner)
        lines.append(f"{run.corner.name:12} {run.corner.curve:5} {factor:6.3f} {result['f_high']:8.1f} "
                     f"{result['f_low']:8.1f} {codes:>17} {result['kf_min']:6.1f}..{result['kf_max']:<5.1f} "
                     f"{result['ratio_min']:9.2f} {result['supply']:8.1f} {result['latch_margin']:6.2f}")
    highs = [result["f_high"] for result in results.values()]
    lines.append(f"code-0 frequency spread over the corners: {max(highs) / min(highs):.2f} "
                 f"({min(highs):.1f} to {max(highs):.1f} MHz)")
    lines.append(f"sigma(K_F)/K_F from the varactor mismatch terms: {100 * varactor_sigma(design):.1f} %")
    lines.append("R: resistor factor applied for temperature; curve: C-V table column used; "
                 "latch: least side current at code 63 over the cross-coupled device current")
    for run in runs:
        if run.corner.name in ("tt_1v80", "ss_1v62", "ff_1v98"):
            result = results[run.corner.name]
            for target in TARGETS:
                steps = " ".join(f"{value:5.1f}" for value in result["steps"][target])
                lines.append(f"{run.corner.name} K_F steps at code {result['codes'][target]} "
                             f"({target:.0f} MHz): {steps}")
    return lines


def proposal_text(design, proposal):
    """The design file with the proposed floor, MIM units and DAC span."""
    text = block.DESIGN.read_text()
    replacements = [
        (r"n_bottom = \d+", f"n_bottom = {proposal['n_bottom']}"),
        (r"n_total = \d+", f"n_total = {proposal['n_total']}"),
        (r"(load = \{[^}]*units = )\d+", rf"\g<1>{proposal['mim_units']}"),
        (r"(floor = \{[^}]*units = )\d+", rf"\g<1>{proposal['floor_units']}"),
    ]
    for pattern, value in replacements:
        text, count = re.subn(pattern, value, text, count=1)
        if count != 1:
            raise SizingError(f"cannot find '{pattern}' in {block.DESIGN}")
    first, rest = text.split("\n", 1)
    return (f"{first}\n# Proposal of python -m angler size vco, band margin {100 * proposal['margin']:.1f} %, "
            f"K_F {proposal['kf']:.1f} MHz/V at the 140 MHz code at tt.\n{rest}")


def departures(design, proposal):
    committed = {"n_bottom": design["dac"]["n_bottom"], "n_total": design["dac"]["n_total"],
                 "mim_units": design["stage"]["load"]["units"], "floor_units": design["bias"]["floor"]["units"]}
    return [f"{key}: designs/vco.toml holds {committed[key]}, the sizing proposes {proposal[key]}"
            for key in committed if committed[key] != proposal[key]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m angler size vco")
    parser.add_argument("--check", action="store_true", help="report where designs/vco.toml departs")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        design = block.Design.load()
        table = cv.load()
        chosen = corners()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            runs = list(pool.map(lambda corner: simulate(design, corner), chosen))
        dac = design["dac"]
        results = {run.corner.name: figures(Model(run, table, design, design.floor.units,
                                                  design["stage"]["load"]["units"], dac["n_bottom"],
                                                  dac["n_total"]))
                   for run in runs}
        proposal = propose(runs, table, design)
    except (SizingError, block.DesignError, cv.TableError, OSError, subprocess.TimeoutExpired) as error:
        print(f"size vco: {error}", file=sys.stderr)
        return 1

    print("\n".join(table_lines(results, runs, design)))
    PROPOSAL.parent.mkdir(parents=True, exist_ok=True)
    PROPOSAL.write_text(proposal_text(design, proposal))
    print(f"wrote {PROPOSAL}")
    if arguments.check:
        found = departures(design, proposal)
        print("\n".join(found) if found else "designs/vco.toml holds the sizing proposal")
    return 0


if __name__ == "__main__":
    sys.exit(main())
