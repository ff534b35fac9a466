# Angler

Angler is a layout-primitive library for sky130A and, built from it, the oscillator and coarse-control DAC of a SAW gas-sensor readout. Each primitive is a Python class that draws one cell through a Magic 8.3 Tcl script with the kit's own device generators, renders the cell's SPICE netlist from a Jinja2 template and reports the cell's bounding-box area. One parameter set gives one cell name, so a block that uses a primitive twice places the same cell.

This release holds the current mirror with dummies, the pseudo-differential pair, the varactor pair, the resistor string, the MIM array and the two guard rings, each signed off alone. It also holds the VCO, laid out whole inside one p-tap ring and signed off on its R+C netlist at tt, ss_1v62, ff_1v98 and at ss_1v62 and -40 C with its bias resistors at their -40 C value, with its sizing script, its frequency, supply, duty, start-up, pushing and mismatch benches, its four planted faults and its LEF. Its long form, every row at all 20 corners of the specification, is run by `make characterise` outside CI ([the long-form document](doc/vco_pvt.md)). Not yet built are the DAC, the VCO's Verilog-A model and the two datasheets. Each of them stands on the pending list (`signoff/pending`), which `make check` prints.

## Setting up

You need these on the machine:

| tool | used for |
|---|---|
| Magic 8.3 | drawing the cells in batch |
| `signoff` | the project's sign-off (kit DRC, netgen LVS, extraction, benches on extracted netlists) |
| ngspice | the benches and the unit tests that simulate |
| sky130A under `$PDK_ROOT` | device generators, models, rule decks |
| Python 3.11 (`python3.11`) | the package, with numpy, scipy, jinja2, pytest and the `klayout` module from PyPI |

Then run two commands:

```
make          # set up .venv where it is missing, draw every changed cell, print the area report
make check    # sign-off, the enclosure check, the unit tests, then signoff/pending
```

`make` creates `.venv` and installs the package into it the first time, and again after a change to `pyproject.toml`. A cell is drawn again only when its Magic script or one of its subcells changed, so `make check` after `make` draws nothing. `make check` runs `signoff run` on `signoff/primitives.toml` and `signoff/vco.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which `make check` prints at the end. `.ci/run` runs the same two commands from a clean clone, after installing the system packages it needs.

Other targets are `make bench` (rewrite the generated bench decks after a change to `designs/`), `make cv-table` (rewrite the varactor C-V table), `make check-enclosure`, `make buffer` (the VCO's buffer-only bench), `make mc SAMPLES=300` (the VCO's longer mismatch run, outside CI) and `make clean`.

## Cells

Every cell that is signed off is listed in `designs/primitives.toml` with its parameters and its declared guard ring. The cell name is made of the prefix and the parameters, with `p` for a decimal point.

### Current mirror

A mirror cell holds a diode-connected reference and an output of `ratio` times its width, interdigitated in one row of fingers under a common gate, with `dummies` dummy fingers at each end and a guard ring around it. `w` is the total width of the reference, split into `fingers` fingers of `w / fingers`.

| port | nfet_01v8 | pfet_01v8 |
|---|---|---|
| `ref` | reference drain and common gate | reference drain and common gate |
| `out` | output drain | output drain |
| rail | `vss` (sources, body, p-tap ring) | `vdd` (sources, n-well, n-tap ring) |

The row runs drain, source, drain, with an output drain at each end. Every source is then shared by exactly two active fingers, so the diffusion contacts under each source carry the same current for reference and output fingers. With sources at the row ends, the end fingers saw half the contact drop of the inner ones, which gave a 1 % ratio error at 0.5 um fingers after extraction (the pfet contact is about 585 ohm). The dummy gates are tied to the rail, and the dummy next to each end drain is an off device on `out`. Fingers must be even, and L must be 0.5 um or more, where the kit generator keeps every gate pad on top.

| cell | device | W/L of the reference | fingers | ratio | reference current |
|---|---|---|---|---|---|
| `mirror_n_w2_l0p5_f2_r1_d1` | nfet_01v8 | 2/0.5 | 2 | 1 | 20 uA |
| `mirror_p_w2_l0p5_f2_r1_d1` | pfet_01v8 | 2/0.5 | 2 | 1 | 20 uA |
| `mirror_n_w2_l0p5_f4_r4_d1` | nfet_01v8 | 2/0.5 | 4 | 4 | 5 uA |
| `mirror_p_w2_l0p5_f4_r4_d1` | pfet_01v8 | 2/0.5 | 4 | 4 | 5 uA |

The 2/0.5 cells at 1:1 are the ones that the VCO bias chain uses.

### Pseudo-differential pair

A pair cell holds two matched devices with their own gates and drains and no tail device, because each side of a VCO stage is fed by its own current source. Every finger is a diffusion island of its own, so the sides can keep separate sources at any arrangement. `w` is the total width of one side, split into `fingers` fingers. The arrangement is `ab` (interdigitated, a b a b) or `abba` (common centroid, which needs an even finger count). The row is drawn mirror-symmetric about its centre, so in an `ab` row the two halves are each other's mirror image. `dummies` off islands (gate, source and drain on the rail) sit at each end. L may go down to 0.15 um, and each finger must be at least 0.42 um wide.

| port | meaning |
|---|---|
| `ga`, `gb` | gates of side a and side b |
| `da`, `db` | drains |
| `sa`, `sb` | sources, or one port `s` where `joined = true` |
| rail | `vss` for nfet_01v8 (body and p-tap ring), `vdd` for pfet_01v8 (n-well and n-tap ring) |

The gates are brought to two metal2 rails above the row, and the sources, drains and body to metal2 rails below it. `_cs` in a cell name marks joined sources.

| cell | device | W/L a side | fingers a side | arrangement | design current a side |
|---|---|---|---|---|---|
| `diffpair_n_w1_l0p15_f1_ab_d1` | nfet_01v8 | 1/0.15 | 1 | interdigitated | 20 uA |
| `diffpair_p_w2_l0p15_f1_ab_d1` | pfet_01v8 | 2/0.15 | 1 | interdigitated | 20 uA |
| `diffpair_n_w4_l0p15_f4_abba_cs_d1` | nfet_01v8 | 4/0.15 | 4 | common centroid, joined sources | 40 uA |
| `diffpair_p_w8_l0p15_f4_abba_d1` | pfet_01v8 | 8/0.15 | 4 | common centroid | 40 uA |
| `diffpair_p_w8_l0p5_f1_ab_cs_d1` | pfet_01v8 | 8/0.5 | 1 | interdigitated, joined sources | 20 uA |
| `diffpair_n_w4_l0p5_f1_ab_cs_d1` | nfet_01v8 | 4/0.5 | 1 | interdigitated, joined sources | 20 uA |

The 1/0.15 nfet and 2/0.15 pfet cells are the switch sizes of the VCO stage. The 8/0.5 pfet and 4/0.5 nfet cells were its sources and sinks before the stage was made compact; they stay in the library, which signs them off.

With `strip = true` the cell has no guard ring of its own: a tap strip (p-tap for nfet_01v8, n-tap in the cell's n-well for pfet_01v8) lies under the body rail and is contacted to it along its length, and the drains face outward, so that in a stage they lie next to the output tracks at the cell's sides. `_st` in a cell name marks such a cell. The VCO stage places these cells inside its own rows, and each is signed off standing alone:

| cell | device | W/L a side | fingers a side | arrangement | area |
|---|---|---|---|---|---|
| `diffpair_p_w2_l0p15_f1_ab_d1_st` | pfet_01v8 | 2/0.15 | 1 | interdigitated | 34.42 um2 |
| `diffpair_n_w1_l0p15_f1_ab_d1_st` | nfet_01v8 | 1/0.15 | 1 | interdigitated | 28.73 um2 |
| `diffpair_p_w15_l0p5_f2_ab_cs_d1_st` | pfet_01v8 | 15/0.5 | 2 | interdigitated, joined sources | 107.27 um2 |
| `diffpair_n_w7p5_l0p5_f2_ab_cs_d1_st` | nfet_01v8 | 7.5/0.5 | 2 | interdigitated, joined sources | 73.06 um2 |

### Varactor pair

A varactor cell holds two halves of sky130_fd_pr__cap_var_lvt devices under a common gate. The devices of the two halves alternate along one row (a b a b ...), with dummy devices at both ends and a p-tap guard ring around the row. Each device sits in its own n-well, because the wells of the two halves are different nets and must be 1.27 um apart. In the VCO the gate goes on `vf` and the well on the stage output.

| port | layer | connects |
|---|---|---|
| `vf` | metal 1 | the gate pads of every active device, joined by one bar |
| `a` | metal 2 | the wells of half a, through a rail below the row |
| `b` | metal 2 | the wells of half b, through a rail below the `a` rail |
| `vss` | metal 1 | the p-tap ring, and gate and well of every dummy |

| parameter | effect |
|---|---|
| `w` | width of each device in um (along y, as the kit draws it), 1 um or more, the kit generator's floor; the VCO's own is 2 um or more, so that its half is still a device (R18) |
| `l` | length of each device in um, 0.36 um or more, where the generator keeps the gate pad on the gate |
| `devices` | devices in each half |
| `dummies` | dummy devices at each end |

W and L must lie on the 0.01 um grid. The row read from right to left is the same row with a and b exchanged, and the well stripes, gate bar and ports follow that symmetry, so the two halves see the same wiring except that the `b` rail lies one rail pitch lower. The generator's well covers the gate pad poly by only 15 nm, so the primitive draws each well again up to 0.15 um past the poly (varac.5).

Magic's extraction puts the third pin of each varactor on the substrate, not on the well, so the schematic does the same (`XC2 vf a vss sky130_fd_pr__cap_var_lvt w=2.0 l=0.5`). The model places only 0.15 fF on that pin. A dummy has all three pins on `vss` and is dropped by LVS on both sides.

| cell | W/L | devices per half | dummies per end | area | one half at tt, extracted |
|---|---|---|---|---|---|
| `varactor_w2_l0p5_n1_d1` | 2/0.5 | 1 | 1 | 91.87 um2 | 9.65 fF |
| `varactor_w2_l0p5_n2_d1` | 2/0.5 | 2 | 1 | 133.78 um2 | 19.36 fF |
| `varactor_w3p5_l0p5_n1_d0_st` | 3.5/0.5 | 1 | 0 | 35.35 um2 | 16.05 fF |

With `strip = true` (`_st` in the name) the cell has no ring of its own: a p-tap strip below the rails, with the `vss` port on it, takes its place. `varactor_w3p5_l0p5_n1_d0_st` is the VCO stage load, placed inside the stage's rows. The half capacitance of the new cell is from the cv bench (`benches/cv.sp`, gate 0.9 V above wells at vdd/2) of `signoff run signoff/primitives.toml` in this change, on its extracted netlist.

`doc/varactor_cv.csv` holds the capacitance of one 2/0.5 half against `vf` - node from -1.8 V to +1.8 V in 0.1 V steps at tt, ss and ff, from an AC run at 1 MHz on the schematic with the kit model. `make cv-table` rewrites it in a few seconds, and `angler.sizing.varactor.load()` reads it for the VCO sizing. A unit test checks that the committed table equals a fresh run.

| `vf` - node | tt | ss | ff |
|---|---|---|---|
| -0.9 V | 2.12 fF | 1.93 fF | 2.32 fF |
| +0.9 V | 9.33 fF | 8.37 fF | 10.29 fF |

### Resistor string

A resistor string cell holds res_xhigh_po units of one width and length as parallel vertical strips at one pitch, joined in series by metal 1 bridges that alternate between the top and bottom ends of the strips. Every joint is a port, so the DAC's tap tree can reach each level. Dummy units at both ends have both heads on the p-tap guard ring around the row.

| port | layer | connects |
|---|---|---|
| `t0` | metal 1 | the bottom head of the first active unit |
| `t1` ... `tN-1` | metal 1 | the bridge between unit k-1 and unit k, at the top for odd k and at the bottom for even k |
| `tN` | metal 1 | the free head of the last active unit |
| `vss` | metal 1 | the p-tap ring, both heads of every dummy, and the substrate pin of every unit |

| parameter | effect |
|---|---|
| `w` | unit width in um, one of the kit's widths 0.35, 0.69, 1.41, 2.85 and 5.73 |
| `l` | unit length in um as the kit generator takes it (the body is drawn 0.16 um shorter, and each head adds a 2.16 um poly contact), 0.5 um or more |
| `units` | active units, so the cell has `units` + 1 ports `t0` to `tN` |
| `dummies` | dummy units at each end |
| `pitch` | distance between the centres of neighbouring strips, in um |

The kit's rules keep precision resistors 0.21 um apart (poly.2). The signed-off strings use a pitch of 0.84 um, which leaves 0.49 um between the 0.35 um strips, the kit generator's own spacing in its resistor arrays. The cell name ends in `_p` and the pitch.

The kit model of a 0.35/2 unit is about 14.5 kOhm at tt, not the 11.4 kOhm that 2000 ohm/sq and the drawn size give, because the model takes 56 nm off the width and another 23 nm for current crowding below 0.69 um. The body also depends slightly on its voltage to the substrate, so the units near the top of a string read a few hundredths of a percent lower than those near the bottom.

| cell | unit W/L | units | dummies per end | area | mean unit at tt, extracted (sign-off run of this change) |
|---|---|---|---|---|---|
| `resstring_w0p35_l2_n64_d1_p0p84` | 0.35/2 | 64 | 1 | 494.3 um2 | 14.565 kOhm |
| `resstring_w0p35_l2_n8_d1_p0p84` | 0.35/2 | 8 | 1 | 89.29 um2 | 14.562 kOhm |

The 64-unit string is in the DAC's unit, 0.35 um wide and 2 um long as the DAC area budget of the architecture assumes. The DAC's own string adds its bottom and top sections to these 64 units.

### MIM array

A MIM array cell holds `rows` by `columns` equal sky130_fd_pr__cap_mim_m3_1 units, each drawn by the kit generator as a single unit, and with `dummies` one ring of dummy units around them. The bottom plates of every unit lie on one metal 3 sheet, which is the `b` port. The top plates of the active units go to one port or to one port per column, as `grouping` selects. A dummy has its top plate tied to its own bottom-plate contact, so both of its plates are on `b`. The cell needs no guard ring, because the capacitor sits on metal 3 over field, and its design entry declares none.

| port | layer | connects |
|---|---|---|
| `t` | metal 5 | the top plates of every active unit (grouping `one`) |
| `t0` .. `tN` | metal 5 | the top plates of active column 0 to N from the left, one port each (grouping `columns`) |
| `b` | metal 3 | the bottom-plate sheet, and both plates of every dummy |

| parameter | effect |
|---|---|
| `w` | width of each unit in um, along x |
| `l` | length of each unit in um, along y |
| `rows`, `columns` | active units in each column and in each row |
| `dummies` | a ring of dummy units around the active ones (`d1` in the name) or none (`d0`) |
| `grouping` | `one` for a single top port, `columns` for a port per column (`col` in the name) |

W and L must lie from 2 um to 30 um, the range of the kit generator, and on the 0.01 um grid. The units abut along x, where each top plate lies 0.415 um from the bottom-plate contact of its left neighbour, which meets the 0.4 um spacing to wide metal 4 (met4.5b). The rows are 1.2 um apart. The top plates of each active column are joined by a 0.52 um metal 4 spine, which ends in a via4 in the gap above the column's top active unit. A 1.6 um metal 5 strap runs from there across the dummy row to 2.5 um past the sheet, where the top port sits. With grouping `one`, a metal 5 bar joins the straps. Every active column therefore sees the same wiring and the same neighbours, as long as the dummy ring is present.

The schematic lists every unit with the top plate first (`XC6 t0 b sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0`), and a dummy as `XD1 b b ...`. LVS drops the shorted dummies on both sides, and a schematic without them also passes.

| cell | W/L | active units | groups | area | one unit at tt, extracted |
|---|---|---|---|---|---|
| `mimarray_w3_l3_r2_c2_d1_col` | 3/3 | 2 by 2 | 2 columns of 2 | 382.97 um2 | 22.25 fF |
| `mimarray_w3_l3_r4_c4_d1_col` | 3/3 | 4 by 4 | 4 columns of 4 | 842.72 um2 | 21.94 fF |
| `mimarray_w2p6_l2p6_r1_c2_d1_col` | 2.6/2.6 | 1 by 2 | 2 columns of 1 | 247.98 um2 | 17.72 fF |

The unit figures are the mean group capacitance of the `caps` bench at tt, divided by the units in a group, from `signoff run signoff/primitives.toml` on this change. The kit model in the library that sign-off loads gives 19.85 fF for a 3 by 3 um unit at tt. The rest is wiring, most of it the top plate's metal 4 over the metal 3 sheet. The 3 by 3 um unit was chosen near the fixed load of 15 fF per ring node that the third feasibility sketch of the architecture assumed as an ideal capacitor. The 2.6 by 2.6 um array is the fixed load of the VCO stage, one unit on each output.

### Guard ring

A guard ring is a closed band of tap, contacted through local interconnect to metal 1 all round, around an inner box. The p-tap ring has port `vss`. The n-well ring has port `vdd` and sits in an n-well that covers the ring and everything inside it, so a ring of this kind also gives PMOS devices their well. `angler.primitives.guardring.around(kind, box)` sizes a ring to any inner box, and the mirrors use it for their own rings. The standalone cells are `guardring_ptap_4x4_w0p6`, `guardring_ptap_12x6_w0p6`, `guardring_nwell_4x4_w0p6` and `guardring_nwell_12x6_w0p6`.

## VCO

The VCO is a four-stage pseudo-differential ring. Each stage has two current-starved sides, one per output, and the last stage is cross-wired to the first. Its schematic is built from the library's cells, so it is the one that the layout matches. `designs/vco.toml` holds every parameter, and `make` writes the whole schematic to `build/spice/vco.spice`. The stage, latch, buffer and bias cells are laid out and signed off standing alone, and the top cell `vco` places them (see Layout of the block).

Sign-off judges every VCO row on `build/rc/vco.spice`, the project's R+C netlist of the whole block (see The project's R+C extraction), which `signoff/vco.toml` names as the `extracted` netlist of `vco`; lvs matches the block's layout with `build/spice/vco.spice`. `make` still writes `build/spice/vco_rc_stages.spice`, the schematic with each stage subcircuit replaced by that stage's R+C netlist and one capacitor of the route estimate on each ring net, which judged the rows before the block was drawn. It is now read only by `make stage` as a second opinion, and its route capacitors are ideal elements that no sign-off item reads.

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | ground and substrate |
| `vc` | input | coarse control from the DAC, vdd (n_bottom + code) / n_total; frequency falls as `vc` rises |
| `vf` | input | fine control, 0.5 to 1.3 V; frequency falls as `vf` rises |
| `out` | output | rail-to-rail square wave, specified into 100 fF |

### Schematic

| cell | contents |
|---|---|
| `vco_stage` | per side a pfet source on `vbp` and an nfet sink on `vbn` (each pair one `diffpair` cell with joined sources), the switching pairs (`diffpair_p_w2_l0p15_f1_ab_d1`, `diffpair_n_w1_l0p15_f1_ab_d1`), a `varactor` cell with its gate on `vf` and a well on each output, and a weak cross-coupled inverter pair; a `mimarray` cell with one group on each output where `[stage] load` has units |
| `vco_stage_startup` | the same, with a series nfet pair from `outa` to `vss` gated by both outputs, on only while both are high, and an off dummy pair on `outb` (R9) |
| `vco_bias` | a pfet on `vc` with a res_xhigh_po source degeneration, a res_xhigh_po floor from `vdd` into the `vbn` diode, the nfet mirror that turns the current into the `vbp` diode, and the pfet mirror cell with both halves as diodes |
| `vco_latch` | nfet stacks that pull `qb` low and pfet stacks that pull `q` high while `a` is high and `b` low, the mirror image for the opposite case, and a weak keeper that holds `q` while the two inputs are equal (R12) |
| `vco_buffer` | the latch and two inverters to `out` |
| `vco` | the bias, stages 1 to 4 (start-up pairs on stages 1 and 2), the buffer on stage 4, and a latch on each other stage as a dummy load |

The committed sizes (W/L in um, a side):

| device | size | device | size |
|---|---|---|---|
| source | 15/0.5 pfet in two fingers | switch | 2/0.15 pfet, 1/0.15 nfet |
| sink | 7.5/0.5 nfet in two fingers | cross-coupled pair | 0.42/1 pfet and nfet |
| varactor | 3.5/0.5 cap_var_lvt, one a side | fixed load | none (zero 2.6 x 2.6 um cap_mim_m3_1 units) |
| start-up pair | 4/0.15 nfet, two in series | coarse device | 8/0.5 pfet, body on its source |
| degeneration | one 0.35 x 0.8 um res_xhigh_po unit | floor | seven 0.35 x 2 um units |
| bias mirrors | 2/0.5 at 1:1, nfet and pfet | DAC span | n_bottom = 0, n_total = 128 |
| latch stacks | 1/0.15 nfet, 3/0.15 pfet | output inverters | 0.84/1.68 and 2.52/6.3 (nfet/pfet, L 0.15) |

The stage devices are 3.75 times the bias diodes, and each side carries 1.25 times the current of the 12/0.5 source and 6/0.5 sink that it had before the re-centring for the slow cold corner, which were three times the diodes at 2.25 times the bias current (see Results). Both edges are current limited, so the period follows the charge that a node takes over its whole swing and K_F stays close to constant over `vf` (R2).

The start-up pair pulls `outa` low only while both outputs of its stage are high. One of its gates is the output that it pulls, so it weakens as that output falls. A long, narrow pair (0.42/1) and a 1/0.15 pair held `outa` of stage 1 near 1.0 V against the 8/0.5 source at code 0, and the ring stayed in its common-mode latch state at all three CI corners. The 4/0.15 pair leaves it within 10 ns. In normal operation the two outputs of a stage cross between 0.59 and 0.88 V (tt, code 36), where the pair conducts a little, which moves the 140 MHz point by about one code.

The latch drives `q` and `qb` both ways. With nfet stacks alone, each rising edge of `q` waited for the keeper, and the buffer bench read 44.8 to 48.1 % at `out`. The pfet stacks and the stronger pfet of the last inverter bring it to within 0.5 % of 50 %.

### Sizing

`python -m angler size vco` sizes the VCO by C·V/I at the 15 process and supply corners and at the crossings `ss_1v62_m40`, `ff_1v98_85` and `ff_1v62_85`. At each corner one ngspice run (single-threaded) sweeps the bias chain over `vc` with a replica source and sink held at mid-rail and a replica of each side, source or sink and its switch held on, driving an output held at mid-rail, sweeps each switch alone, measures the charge that each output of both stage variants takes from each rail to mid-rail and over the whole swing with its bias off and its real loads in place, and reads one MIM unit. The varactor's charge over the swing comes from the committed C-V table (`doc/varactor_cv.csv`), which holds tt, ss and ff: sf takes the ss curve and fs the ff curve, as the table's `curve` column says. The fixed load of each stage's outputs is its MIM units and its wiring: the mean of its two ring nets as `designs/vco.toml` gives them (output, next input and route estimate, below). Each output delay is then the time that the net current of its side takes to bring the charge from the rail to mid-rail while the input ramps, where each side carries the lesser of what its replica drives and what its switch alone passes at the input's level. The side's replica, not the source or sink alone, sets the edge current because near code 0 the switch leaves the source and sink only a few hundred mV in the ring, out of saturation. In a run of the extracted block at tt and code 0 the source's drain sat 0.25 V below vdd as its output crossed mid-rail, where the source alone at mid-rail would carry 182 uA and the side replica carries 148 uA. Eight delays make a period.

The resistors are ideal elements in the sizing run, set from the kit's units. Away from 27 C the script scales them by the model card's tc1 and tc2 for the res_xhigh_po body, because the library that sign-off loads holds them at their 27 C value (R15), and the table gives the factor it applied.

The table gives f at code 0 (`vf` = 0.5 V) and code 63 (`vf` = 1.3 V), the codes nearest 120, 140 and 160 MHz at `vf` = 0.9 V, the least and greatest K_F over every 0.1 V step at those codes, the least ratio of fine range to coarse step over the in-band codes (which must be at least 1.3), the supply current at the 140 MHz code, and the least side current at code 63 over the current of one cross-coupled device at full drive. Below it come the spread of the code-0 frequency over the corners and sigma(K_F)/K_F from the varactor's mismatch terms, averaged over the eight nodes. The script writes its proposal to `build/sizing/vco.toml`, never to `designs/`: the floor, the MIM units and the DAC span that centre K_F nearest 15 MHz/V at tt and give the band rows their greatest least margin over all 18 corners. `--check` lists where `designs/vco.toml` departs from it.

`python -m angler size vco --check` on the committed design, with each ring net's wiring as the block's (the port figures of `[wiring]` and the route of `[extracted]` in `designs/vco.toml`, 34.7 to 40.6 fF a ring net), gave in this change (f in MHz, K_F in MHz/V, I140 in uA):

```
corner       curve      R  f0 0.5V f63 1.3V codes 120/140/160  K_F min..max fine/step  I140 uA  latch
tt_1v62      tt     1.000    241.8     39.3          31/27/23    9.8..21.2       2.26    243.4   0.35
tt_1v80      tt     1.000    301.2     46.2          42/38/35    9.2..18.2       1.86    281.2   0.38
tt_1v98      tt     1.000    349.7     57.5          50/47/44    9.1..15.6       1.53    319.0   0.44
ss_1v62      ss     1.000    216.3     35.8          29/24/20   10.1..19.0       2.33    232.2   0.36
ss_1v80      ss     1.000    273.8     43.1          40/36/32   10.0..16.9       1.86    261.1   0.38
ss_1v98      ss     1.000    322.5     53.6          48/45/42   10.0..14.5       1.50    297.8   0.45
ff_1v62      ff     1.000    265.5     43.0          34/30/26    9.5..23.2       2.17    257.5   0.36
ff_1v80      ff     1.000    323.4     49.9          44/41/37    8.7..19.8       1.76    295.2   0.39
ff_1v98      ff     1.000    368.8     62.3          51/48/45    8.8..17.1       1.45    366.1   0.46
sf_1v62      ss     1.000    228.9     45.9          29/25/21   10.3..18.6       2.12    245.2   0.38
sf_1v80      ss     1.000    290.2     51.8          40/37/33   10.0..16.2       1.68    281.1   0.39
sf_1v98      ss     1.000    341.4     59.1          49/45/42    9.2..14.3       1.37    343.0   0.42
fs_1v62      ff     1.000    246.5     33.3          33/29/25    9.5..23.6       2.40    241.8   0.33
fs_1v80      ff     1.000    303.9     42.5          43/40/36    8.9..20.9       1.92    272.4   0.38
fs_1v98      ff     1.000    351.6     58.8          51/48/45    8.6..17.8       1.60    315.4   0.49
ss_1v62_m40  ss     1.188    182.0     23.4           15/11/5   10.5..19.8       2.49    232.4   0.17
ff_1v98_85   ff     0.875    370.9     96.1          59/56/53    9.0..16.8       1.57    376.8   0.90
ff_1v62_85   ff     0.875    280.0     56.9          44/40/36    9.6..22.6       2.22    263.5   0.61
code-0 frequency spread over the corners: 2.04 (182.0 to 370.9 MHz)
sigma(K_F)/K_F from the varactor mismatch terms: 4.8 %
R: resistor factor applied for temperature; curve: C-V table column used; latch: least side current at code 63 over the cross-coupled device current
tt_1v80 K_F steps at code 42 (120 MHz):  13.6  13.9  13.8  13.6  13.1  12.1  10.7   9.2
tt_1v80 K_F steps at code 38 (140 MHz):  16.0  16.4  16.3  15.9  15.4  14.3  12.7  11.1
tt_1v80 K_F steps at code 35 (160 MHz):  17.8  18.2  18.1  17.8  17.1  16.0  14.3  12.6
ss_1v62 K_F steps at code 29 (120 MHz):  13.0  14.2  14.5  14.4  14.0  13.1  11.7  10.1
ss_1v62 K_F steps at code 24 (140 MHz):  15.3  16.7  17.1  17.0  16.5  15.6  14.0  12.2
ss_1v62 K_F steps at code 20 (160 MHz):  17.0  18.6  19.0  18.9  18.4  17.4  15.7  13.8
ff_1v98 K_F steps at code 51 (120 MHz):  13.0  12.9  12.7  12.4  11.9  11.1   9.9   8.8
ff_1v98 K_F steps at code 48 (140 MHz):  15.0  14.9  14.7  14.4  13.8  12.9  11.5  10.3
ff_1v98 K_F steps at code 45 (160 MHz):  17.1  17.0  16.8  16.4  15.8  14.7  13.2  11.8
wrote build/sizing/vco.toml
n_total: designs/vco.toml holds 128, the sizing proposes 64
floor_units: designs/vco.toml holds 7, the sizing proposes 5
```

The varactor enters as its gate area over the table's one 2/0.5 device (1.75 for the 3.5/0.5 device), since the model's capacitance is close to proportional to the gate area at a fixed L. The design was first centred on the stages' own wiring, with the MIM load at zero units, one 3/0.5 varactor a side and an 8/0.5 source and 4/0.5 sink in two fingers. It was re-centred on the block's wiring by the source and sink alone (12/0.5 and 6/0.5, Results, attempt 3), and for the slow cold corner in this change by the source, the sink and the varactor (15/0.5, 7.5/0.5 and 3.5/0.5, attempt 5). With them the script gives K_F of 8.6 to 23.6 MHz/V over all 18 corners, 9.2 to 18.2 MHz/V at tt_1v80, and 281 uA at the 140 MHz code at tt_1v80 (232 to 377 uA over the 18 corners). The proposal (five floor units, n_total = 64) scores the band margins only and is not taken: the committed span of 128 keeps code 63 at 23.4 MHz and more. The least code-0 frequency is 182.0 MHz at ss_1v62_m40, where the long form's sign-off run reads 171.33 MHz on the extracted block (5.9 % below the script).

The sizing script takes each ring net's wiring as the two port figures of `[wiring]` and the net's route in the extracted block, `[extracted] route` of `designs/vco.toml`, which `python -m angler.measure.route` prints from `build/rc/vco.spice` and `tests/test_route.py` holds to the built block; the route estimate of `[route]` now feeds only `build/spice/vco_rc_stages.spice`. The edge current of each side is that of a replica of the side, source or sink and its switch held on, driving an output held at mid-rail. Near code 0 the switch leaves the source and sink only a few hundred mV in the ring, out of saturation: in a run of the extracted block with the 12/0.5 source at tt and code 0, the source's drain sat 0.25 V below vdd as its output crossed mid-rail, where the source alone would carry 182 uA and the side replica carries 148 uA. Against `signoff run signoff/vco.toml` of this change on the extracted VCO the script reads:

| corner | f, code 0, `vf` = 0.5 V | f, 140 MHz code, 0.9 V | K_F steps from 0.5, 0.9 and 1.2 V at the 140 MHz code |
|---|---|---|---|
| tt | 301.2 against 273.7 MHz, +10.04 % | 130.9 against 137.3 MHz at code 40, -4.7 % | 14.83, 14.21 and 10.17 against 16.10, 20.20 and 16.90 MHz/V, 7.9 to 39.8 % low |
| ss_1v62 | 216.3 against 188.8 MHz, +14.6 % | 150.4 against 141.2 MHz at code 22, +6.5 % | not compared |
| ff_1v98 | 368.8 against 359.3 MHz, +2.6 % | 114.9 against 135.1 MHz at code 52, -15.0 % | 12.33, 11.32 and 8.28 against 17.60, 20.70 and 16.10 MHz/V, 29.9 to 48.6 % low |

`tests/test_vco_sizing.py` holds f at code 0 to 10 %, and f and the K_F steps at the 140 MHz code to 25 %, against sign-off's own run, which `make check` makes first (R27). Four groups of points miss and stay as listed misses with both figures: code 0 at ss_1v62 (`sizing_code_0_at_ss`) and at tt (`sizing_code_0_at_tt`, 0.04 points past the bar), the steps at ff_1v98 (`sizing_kf_at_ff`) and the steps from 0.9 and 1.2 V at tt (`sizing_kf_at_tt`). The script's K_F lies below sign-off's at every compared step, most towards the top of the fine range. With the 12/0.5 source and the source and sink alone as the edge current, code 0 had read 24.2, 31.2 and 17.9 % high at tt, ss_1v62 and ff_1v98. The schematic VCO with each ring net's wiring as one lumped capacitor, run once outside CI on the 12/0.5 source at tt, read 276.2 MHz at code 0 and 131.8 MHz at code 36, within 1 % of the script then, so the rest of the gap at tt lies between that lumped load and the extracted block.

### Benches

The three benches are sign-off commands (`python -m angler.measure.vco_bench reach|band|tune`), because `band` and `tune` choose their second pass from their first. Each pass is one transient in which `vc` and `vf` step (1 ns edges) through a list of codes and levels, starting from a set differential state, with 100 fF on `out`. `vc` is set to the level that the DAC will give at each code. Every frequency is the mean interval between interpolated rising crossings of vdd/2 at `out` in a fixed window, and a window with fewer than five rising crossings reads 0 MHz (R13), which is a measured result, not a failed measure. The window of each step of a full pass holds five periods and a half of margin at the slowest frequency that the step can take, so a ring slower than that reads 0 and fails its row rather than passing it. Any ngspice error fails the pass, except that a run stopped by an overflow of cap_var_lvt's cosh is made once more with the largest time step halved to 0.05 ns. One of 300 mismatch samples at tt needed that (sample 292 of `make mc`), and the second run went through. The decks solve with ngspice's KLU solver (`.options klu`, half the CPU time of the default solver on the extracted VCO, Results), use gear integration and allow 100 Newton iterations a time point (`itl4`), because at ff, near code 0, the default settings drove the cap_var_lvt model's cosh out of range. They put 1 TOhm from every node to ground (`rshunt`). A shunt of 10 GOhm reaches the varactor model's inner node: one 3.5/0.5 cap_var_lvt with its gate at 1.3 V and its well swung 0.9 +- 0.6 V at 140 MHz reads 10.87 fF with it against 10.97 fF without, and with 1 TOhm 10.968 fF (`tests/test_vco_deck_options.py`, which also holds every deck of the project at 1 TOhm or more).

| bench | passes | figures |
|---|---|---|
| `reach` | code 0 at `vf` = 0.5 V, then code 63 at 1.3 V in a 367 ns window (five crossings at every start phase down to 15 MHz) | `f_high_mhz`, `f_low_mhz` |
| `band` | a short pass of every code at 0.5 V with windows of two crossings at 100 MHz, 1.3 V on the codes that read between 160 and 220 MHz, then both codes of every adjacent pair whose joint span meets 120 to 160 MHz in full, 0.5 V read 40 ns after the code step (R14) | `overlap_mhz`, the least f(k+1, 0.5 V) - f(k, 1.3 V) over those pairs |
| `tune` | the shared locating passes, then 0.5 to 1.3 V in 0.1 V steps at the codes nearest 120, 140 and 160 MHz, the first plateau of each code read 40 ns after the code step and each later one a period after its `vf` step | `kf_min_mhz_per_v`, `kf_max_mhz_per_v`, `monotonic`, the three codes |
| `supply` | the three band codes at 0.9 V, each for ten periods and a half of margin | `idd_ua` at the 140 MHz code, `duty_min_pct`, `duty_max_pct`, and ngspice's own `meas` reading of the duty of `out` and of `a4` sliced at 0.3 vdd in the 140 MHz window |
| `startup` | code 0 and the code nearest 120 MHz at `vf` = 1.3 V, each from the all-zero ramp (`uic`, supply, `vc` and `vf` rising together over 20 ns) and from both phases of the latch state (`.ic`), 100 ns each, and 280 ns where the ring did not settle | `t_start_ns`, `t_latch_ns`, the worst code and phase |
| `pushing` | the 140 MHz code at 0.9 V with the supply at 1.7 V, then 1.9 V, `vc` following it, in windows of five crossings down to 40 MHz | `mhz_per_v`, f at each supply |
| `kfmc` | one run a mismatch sample: the nominal 140 MHz code (located once with mismatch switched off) at `vf` = 0.5, 0.9 and 1.3 V | `kf_avg_mhz_per_v`, (f(0.5 V) - f(1.3 V)) / 0.8 V, and `duty_min_pct`, `duty_max_pct` over the three windows |

The codes nearest 120, 140 and 160 MHz come from two short passes at `vf` = 0.9 V, every fourth code and then the codes around each target. The first bench of a sign-off run to need them at a corner writes them to `build/signoff/vco/spec/located/`, under a digest of the header, the netlist and the DAC levels, and the others read them, so the passes run once a corner (and once for all the mismatch samples). Each bench's `cpu_s` counts only its own runs. One period after a code step the bias chain has not settled, so the first plateau of each code waits 40 ns: at tt, code 40 after code 36, the 0.5 to 0.6 V step reads 16.13 MHz/V in tune's sequence against 16.12 MHz/V with the code settled from start-up (`tests/test_vco_deck_options.py`, within 0.3 MHz/V), and 17.77 MHz/V with one period of settle in place of 40 ns. The short passes that locate codes and screen the band still read each code 3 ns after its step, so a code that lies within their error of a tie with its neighbour may be chosen in its place.

A start-up time runs from the end of the ramp, or from the start of the run for the latch state, to the first rising crossing of vdd/2 at `out` after which every period lies within 5 % of the settled period, which is the mean of the last four, with at least four periods after it. This is never earlier than the row's own wording (four periods), and a glitch late in the run moves it past the glitch. A ring that has not settled after 280 ns reads 280 ns, above the limit. The duty is the time above vdd/2 over the whole periods of a window, and a stopped output reads 0 or 100 %.

The buffer-only bench (`python -m angler.measure.vco_buffer`, or `make buffer`) drives the latch and inverters of the schematic with two 140 MHz square waves half a period apart, 100 fF on `out`, in three shapes: slow rise (T/4) and fast fall (0.1 ns), fast rise and slow fall, and equal slopes of T/4 that cross at mid-rail, so that the inputs overlap high (R1, R12). `tests/test_vco_buffer.py` runs it at the three CI corners and requires 50 % within 1 point in every case.

`make mc SAMPLES=300` runs the `kfmc` bench over 300 fixed-seed samples at tt outside CI (`signoff sim` on the extracted VCO, the netlist that sign-off judges; not run in this change) and writes the K_F mean, its sigma with n - 1, sigma/mean and the duty range to `build/mc/summary.md`.

Note that the band bench reads f(1.3 V) from f(0.5 V) at codes outside 160 to 220 MHz at 0.5 V, which holds where tuning falls with `vf`, so a code whose fine range exceeds 60 MHz outside that window could be left out of the pairs. A code that runs at 0.5 V and reads 0 at 1.3 V in the full pass fails the bench, since it would raise the overlap. A ring whose short pass holds no pair of codes that meets the band also fails the bench, and the message gives the highest and lowest readings of the short pass with their codes.

### Results

Sign-off judges `vco` on the block's R+C netlist (above). The table gives each row on the extracted VCO from `signoff run signoff/vco.toml` of the change that set the decks' shunt to 1 TOhm and the settle after a code step to 40 ns (commit cfe32d3, run on 2026-12-24 under sign-off's ngspice settings, its `.spiceinit`). sf_1v98 is run by the long form (below). Beside it are the same rows on the schematic, from `signoff sim signoff/vco.toml reach band tune supply startup pushing --schematic` of the same commit, one corner a run. The schematic holds no wiring, so it runs about three times as fast with more than twice the K_F (R26). It is judged by no sign-off item.

| row | limit | extracted tt | ss_1v62 | ff_1v98 | ss_1v62_m40_rtemp | schematic tt | ss_1v62 |
|---|---|---|---|---|---|---|---|
| band_high (MHz) | at least 160 | 273.7 | 188.8 | 359.3 | 164.7 | 755.1 | 537.0 |
| band_low (MHz) | 1 to 120 | 43.5 | 30.3 | 67.2 | 20.0 | 92.8 | 67.8 |
| band_overlap (MHz) | at least 0 | 6.52 | 7.62 | 5.93 | 7.84 | 25.37 | 22.50 |
| kf_low (MHz/V) | at least 8 | 14.02 | 11.38 | 14.39 | 11.31 | 26.01 | 27.18 |
| kf_high (MHz/V) | at most 30 | 22.65 | 20.96 | 22.80 | 21.38 | 58.47 | 56.41 |
| idd (uA) | at most 400, tt | 310.2 | | | | 156.9 | |
| duty_low (%) | at least 45 | 49.04 | 48.58 | 49.13 | 47.74 | 49.80 | 49.22 |
| duty_high (%) | at most 55 | 49.32 | 48.76 | 49.42 | 48.03 | 49.93 | 49.46 |
| startup (ns) | at most 200 | 25.54 | 18.34 | 21.53 | 24.26 | 24.92 | 32.02 |
| startup_latch (ns) | at most 200 | 11.61 | 24.84 | 10.50 | 16.43 | 10.54 | 280, not settled |
| area (um2) | at most 12 000 | 8383.8 | | | | | |
| pushing (MHz/V), stretch | at most 50 | 341.1 | 298.7 | 249.1 | 328.8 | 380.1 | 763.9 |
| kf_spread, stretch, 30 samples | at most 5 % | 5.67 % | | | | not run | |
| codes nearest 120, 140, 160 MHz | | 43, 40, 36 | 28, 22, 15 | 54, 52, 49 | 14, 8, 0 | 58, 55, 53 | 45, 42, 41 |

Every binding row of the VCO but model_error is met on the extracted VCO at the four corners of that run. The least margins are band_high 4.7 MHz at ss_1v62_m40_rtemp (2.9 %), band_low 19.0 MHz above its 1 MHz floor there and 52.8 MHz under its ceiling at ff_1v98, band_overlap 5.93 MHz at ff_1v98, kf_low 3.31 MHz/V at ss_1v62_m40_rtemp, kf_high 7.20 MHz/V at ff_1v98, idd 89.8 uA, duty 2.74 points at ss_1v62_m40_rtemp, and startup and startup_latch more than 170 ns. K_F is least at the 120 MHz code, on the step from 0.5 to 0.6 V at tt, ss_1v62 and ss_1v62_m40_rtemp and on the step from 1.2 to 1.3 V at ff_1v98, and greatest on a step between 0.9 and 1.2 V. On the schematic kf_high misses at both corners, which sign-off does not judge, because without wiring the varactor is a larger share of each node. At ss_1v62 the schematic did not leave the common-mode latch state at code 0 within the bench's 280 ns, where the extracted VCO left it in 24.84 ns, so the start-up pair has less margin at that corner on the schematic. The cause was not looked into, and the start-up pair was not re-sized.

The mismatch samples on the extracted VCO read K_F 18.62 MHz/V on average with sigma 1.055 MHz/V (kf_spread 5.67 %), and the duty at `out` 47.23 to 50.91 %. K_F at the 140 MHz code at tt is 18.40 MHz/V from 0.5 to 1.3 V (144.46 to 129.74 MHz at code 40), above the 15 MHz/V centre of the plan. The supply current at ss_1v62 and ff_1v98, which the bench prints and sign-off judges only at tt, was 277.8 and 376.9 uA.

![f against vf at the codes nearest 120, 140 and 160 MHz, extracted VCO, three corners](doc/vco_f_vf.png)

![f against the DAC code at vf = 0.5 and 1.3 V, extracted VCO, three corners](doc/vco_f_code.png)

Both plots are of the extracted VCO in the sign-off run above, at tt, ss_1v62 and ff_1v98. The f against `vf` curves are the tune bench's own readings at its three codes a corner. The f against code curves (`make plots`, `python -m angler.measure.vco_curves` on that run's headers and netlists, 33.6 us of transient outside CI) read every code at `vf` = 0.5 and 1.3 V: the band bench's short pass, then codes below 100 MHz again in windows of five crossings down to 0.7 of an estimate from their neighbours and from the reach bench's code 63, then any code that still read 0 in a window down to 10 MHz. `doc/vco_curves.csv` holds the readings, with the line of the run that made them, and `doc/plot_vco.py` draws both plots from it with KLayout. `tests/test_vco_curves.py` holds the curves to the sign-off run that `make check` makes: code 0 at 0.5 V and code 63 at 1.3 V within 1 % of the reach bench (273.87 against 273.70, 189.42 against 188.76 and 358.94 against 359.32 MHz at code 0 at tt, ss_1v62 and ff_1v98), the `vf` curves within 0.2 MHz of the tune bench's readings (three sign-off runs of an earlier design read the same point 0.05 MHz apart: 153.19, 153.17 and 153.14 MHz at ss_1v62, code 8, 1.3 V), and every curve falling with the code. The curves flatten above code 55 at ss_1v62 and tt, where the floor string carries the current.

Attempts at band_high on the extracted VCO, each on the block's R+C netlist at the three CI corners (figures in MHz, code 0 and `vf` = 0.5 V, then code 63 and `vf` = 1.3 V):

| attempt | what was changed | run | band_high tt, ss_1v62, ff_1v98 | band_low tt, ss_1v62, ff_1v98 |
|---|---|---|---|---|
| 0 | nothing: the design of the change that laid the block out whole, 8/0.5 source and 4/0.5 sink, bias diodes 2/0.5 (stage devices twice the diodes) | `signoff run` of that change | 205.4, 138.0, 277.0 | 23.0, 0, 33.4 |
| 1 | both bias diodes 1.5/0.5 (stage devices 2.67 times the diodes) | `signoff sim signoff/vco.toml reach` | 221.2, 149.0, 297.2 | 29.1, 21.3, 43.2 |
| 2 | both bias diodes 1/0.5 (four times) | `signoff run signoff/vco.toml` | 234.4, 158.4, 314.5 | 39.3, 28.4, 59.1 |
| 3, committed | diodes back at 2/0.5; stage source 12/0.5 and sink 6/0.5 in two fingers (three times the diodes), each stage 3 um taller | `signoff run signoff/vco.toml` of this change | 258.9, 176.1, 345.1 | 35.8, 25.4, 54.2 |

Attempt 2 met every other row but model_error at the three corners (band_overlap 3.94, 6.21 and 2.88 MHz, kf_low 10.19, 10.59 and 10.02 MHz/V, kf_high 16.80, 16.15 and 17.08 MHz/V, idd 311.9 uA at tt, startup 11.8, 21.5 and 9.1 ns, startup_latch 11.8, 15.2 and 10.4 ns), and band_low with it, but its benches took 5445 s of ngspice CPU against 4243 s for attempt 0, both on six cores of this machine while a `.ci/run` shared it, because the band codes moved up at ss_1v62, and the `.ci/run` of attempt 0's layout already took 3126 s of the 60 minutes on two cores. It was not committed. Doubling the ratio of stage to diode raised code 0 at ss_1v62 by only 15 %: a smaller diode raises each stage device's current density with its current, and at 1.62 V the source's larger overdrive leaves the switches less headroom. Before attempt 3 the widths were scaled in a copy of the block's R+C netlist (outside sign-off, reach at ss_1v62 only, not committed): code 0 read 138.5 MHz as drawn, 144.7 with the latch inputs halved, 156.5 with both switches doubled, 175.9 with source and sink 1.5 times as wide and 200.6 with both doubled. Wider stage devices carry more current at the same density, so they raise f where a smaller diode does not. Attempt 3 takes the 1.5 times, which the layout then gave to 0.2 MHz (176.1 MHz). It also moves the 140 MHz code at tt from 24 to 36, where the bias is lower, so the supply current falls from 350.0 to 318.8 uA at tt. Its benches took about 1960 s of ngspice CPU, half of attempt 0's, because the bench decks now use ngspice's KLU solver (below).

The long form then showed band_high short at ss_1v62_m40 (R28), so the VCO was re-centred for the slow cold corner: code 0 at `vf` = 0.5 V there must reach at least 168 MHz on sign-off's library and 160 MHz with the bias resistors at -40 C (`ss_1v62_m40_rtemp`), while code 63 at `vf` = 1.3 V stays within 120 MHz at ff_1v98_85 with the resistors at 85 C, and kf_low and band_overlap at sf_1v98 keep their margins. Before any layout, the stage's source, sink and varactor widths were scaled in copies of the block's two netlists and run with `signoff sim` at those corners (not committed). Source and sink 1.25 times as wide raised code 0 at ss_1v62_m40_rtemp from 149.99 to 171.46 MHz but took band_overlap at sf_1v98 from 1.95 to 1.85 MHz. A wider varactor restores it: 1.167 times the source and sink read 1.91 MHz with the 3/0.5 varactor, 2.57 MHz with 3.25/0.5 and 3.18 MHz with 3.5/0.5, while code 0 moved by less than 0.7 %, because at `vf` = 0.5 V the varactor is near its least capacitance. Attempts 4 to 6 were then laid out, and each ran as `signoff sim signoff/vco_pvt.toml BENCH --corner C` on the block's R+C netlist (figures in MHz and MHz/V). Every figure of attempts 3 to 6 was read with the benches of that time, which put 10 GOhm on every node and read a code's first plateau one period after the code step; Results and Long form give the committed design with the present benches.

| attempt | what was changed | band_high ss_1v62_m40, rtemp | band_high ss_1v62 | band_low ff_1v98_85, rtemp | kf_low, band_overlap sf_1v98 |
|---|---|---|---|---|---|
| 3 | as before this change (12/0.5 source, 6/0.5 sink, 3/0.5 varactor, seven floor units), `make characterise` of commit e39bcfe | 157.76, 149.99 | 176.11 | 83.66, 94.27 | 8.41, 1.95 |
| 4 | source 14/0.5, sink 7/0.5, varactor 3.5/0.5 | 165.43, 158.58 | 183.21 | 94.84, 106.29 | 10.91, 3.54 |
| 5, committed | source 15/0.5, sink 7.5/0.5, varactor 3.5/0.5 | 171.88, 165.28 | 189.51 | see the long form, 115.20 | 11.24, 3.47 |
| 6 | attempt 5 with nine floor units in place of seven | 170.48, 163.67 | 188.63 | not run, 96.83 | not run |

The layout of attempt 4 read 3.3 % below its scaled netlists at ss_1v62_m40_rtemp (158.58 against 163.96 MHz), which moved the choice to attempt 5. Attempt 5 left band_low 4.8 MHz under its ceiling at ff_1v98_85_rtemp in that long form (6.08 MHz with the present benches). Nine floor units (attempt 6) widen that to 23.2 MHz, but take code 63 at ss_1v62_m40_rtemp to 15.9 MHz, next to the 15 MHz down to which the reach window reads a running ring at every start phase, so they were not taken. Eight units were tried first: with an even count both ends of the floor string lie at one end of it, and the bias cell's `vdd` bus across that end shorted `vdd` to `vbn` (Magic's extraction warned of the short and its R+C extraction crashed). `angler/blocks/bias.py` now refuses such a string, with an error that asks for an odd count, rather than draw the short (`tests/test_vco_cells.py`). Routing the far end round the bus was not done in this change. Attempt 5 raises the stage to 712.5 um2 and the block to 8383.8 um2, and moves the 140 MHz code at tt from 36 to 40, where the supply current read 311.4 uA against 318.8 uA (310.2 uA with the present benches).

Every VCO bench deck sets `.options klu`, ngspice's KLU sparse solver, in place of its default one. On the extracted VCO of the change before, `reach` at tt took 18.7 s with it against 35.9 s without, and read the same frequencies to 0.001 MHz (258.91 and 23.00 MHz there; the full sign-off run of that design with KLU read every row within 0.14 MHz/V of the run without it). On one bench of the change that took up KLU the extracted VCO took 1.16 times the schematic's ngspice CPU time: `reach` at tt, 18.0 s against 15.5 s for the same 347 ns (`signoff sim signoff/vco.toml reach --corner tt`, with and without `--schematic`, both with KLU). The schematic runs at 732.0 MHz at code 0 there, against 258.9 MHz extracted, so it takes 2.8 times as many periods in the same time; before KLU the same comparison read 2.58 times (35.9 against 13.9 s).

The worst start-up on the extracted VCO was from the latch state at ss_1v62 (code 0, phase 0). The pushing windows hold five crossings down to 40 MHz. f moves from 103.1 to 171.3 MHz at tt between 1.7 and 1.9 V, because `vc` follows the supply, so the coarse device's gate drive, vdd (1 - k/128), grows with it. The stretch row is far out of reach with a ratiometric `vc` and a pfet coarse device.

Over sign-off's 30 fixed-seed samples at tt on the extracted VCO, kf_spread (sigma/mean of K_F at the nominal 140 MHz code, a stretch row, at most 5 %) read 5.67 % (mean 18.62 MHz/V, sigma 1.055 MHz/V), and the duty at `out` ranged from 47.23 to 50.91 % (Results). The sizing script's estimate from the varactor's mismatch terms alone is 5.2 %. On the schematic of an earlier change, before the wiring was counted, `make mc SAMPLES=300` had given 8.04 % over 300 samples against 4.71 % over sign-off's 30, so 30 samples can miss the spread by half.

The buffer-only bench read (% at `out`, `tests/test_vco_buffer.py`):

| input | tt | ss_1v62 | ff_1v98 |
|---|---|---|---|
| slow rise, fast fall | 50.12 | 49.54 | 50.30 |
| fast rise, slow fall | 49.82 | 49.72 | 50.05 |
| equal slopes, crossing at mid-rail | 50.08 | 49.97 | 50.19 |

Two figures were read a second way, in `tests/test_vco_sizing.py` against sign-off's own run of commit cfe32d3. The supply current at tt, 310.2 uA at 137.3 MHz (code 40) on the extracted VCO, against 268.5 uA from the sizing run's node charges, the block's wiring included, times f plus its bias branches (13.4 % low, within the test's 20 %). The duty of `out` in the 140 MHz window against ngspice's `meas` of the same run, 49.204 against 49.203 % at tt, and the duty of `a4` sliced at 0.3 vdd, 54.059 against 54.058 %, within the test's 0.05 points.

The crossings below were run on the schematic of an earlier design (one 2/0.5 varactor and one MIM unit a side), before sign-off moved to the VCO with its extracted stages, and were not run again on the compact stage. The reach bench was run once outside CI at the long form's crossings (`signoff sim` with the long-form limits), and at three of them also with the kit's ngspice library (`libs.tech/ngspice`), which applies the res_xhigh_po temperature terms that the library loaded by sign-off drops (R15). Figures in MHz:

| crossing | band_high, sign-off's library | with the kit's ngspice library | sizing script | band_low, sign-off's library | with the kit's ngspice library | sizing script |
|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 182.2 | 175.0 | 182.0 | 20.9 | 26.0 | 20.0 |
| ff, 1.98 V, 85 C, low passives | 478.4 | 529.8 | 480.5 | 78.4 | 85.9 | 83.5 |
| ff, 1.62 V, 85 C, low passives | 326.7 | 360.3 | 350.3 | 40.4 | 44.5 | 49.7 |
| ss, 1.8 V, low passives | 353.3 | | | 46.7 | | |
| ff, 1.8 V, high passives | 311.1 | | | 24.7 | | |

Every figure met band_high and band_low on that design. With n_total = 144, code 63 had read 127.9 MHz at ff, 1.98 V, 85 C with the kit's ngspice library (118.1 MHz with sign-off's), which is why the span was moved.

The ngspice CPU time and the simulated time of each bench at each corner, printed by the benches as `cpu_s` and `simulated_ns` (one thread a run, KLU in every deck). The extracted VCO's figures are from `signoff run signoff/vco.toml` of commit cfe32d3, held to three cores of an eight-core machine while `make characterise` ran on five others; in it the first bench at a corner to need the located codes runs the locating passes and the others read them. The schematic's are from `signoff sim signoff/vco.toml reach band tune supply startup pushing --schematic` of the same commit, one corner a run on one core, where `tune` ran the locating passes. At ff_1v98 every schematic bench but `reach` stopped on the cosh overflow, the second retry included.

| bench | extracted tt | ss_1v62 | ff_1v98 | schematic tt | ss_1v62 | ff_1v98 |
|---|---|---|---|---|---|---|
| `reach` | 25.3 s, 438 ns | 21.9 s, 438 ns | 33.4 s, 438 ns | 24.4 s, 438 ns | 20.8 s, 438 ns | 34.6 s, 438 ns |
| `band` | 298.3 s, 3525 ns | 339.9 s, 4922 ns | 349.1 s, 3148 ns | 373.6 s, 3649 ns | 194.0 s, 3202 ns | stopped |
| `tune` | 209.8 s, 2220 ns | 178.3 s, 2293 ns | 221.9 s, 2234 ns | 148.2 s, 2219 ns | 113.2 s, 2147 ns | stopped |
| `supply` | 26.1 s, 320 ns | 22.1 s, 321 ns | 27.1 s, 323 ns | 16.9 s, 325 ns | 14.6 s, 319 ns | stopped |
| `startup` | 56.4 s, 640 ns | 45.0 s, 640 ns | 78.5 s, 640 ns | 55.8 s, 640 ns | 40.6 s, 1200 ns | stopped |
| `pushing` | 23.7 s, 293 ns | 29.3 s, 293 ns | 26.4 s, 294 ns | 14.5 s, 293 ns | 21.2 s, 293 ns | stopped |
| `kfmc`, 30 samples | 526 s, 5647 ns | | | not run | | |

On the extracted VCO that is 2539 s of CPU for 29.1 us of transient at the three corners and the samples, and 3152 s with ss_1v62_m40_rtemp. The VCO's sign-off spec group took 1104 s of wall time in that run. CI's time is given in the closing note of each change; `.ci/run` runs the whole sign-off on two cores.

### Long form

`make characterise` (outside CI) runs sign-off's long form, `signoff/vco_pvt.toml`: the block on its R+C netlist, the locked limits of `vco_pvt` at their 20 corners and five of the project's own (below), and the CI benches but `kfmc`. It writes [the long-form document](doc/vco_pvt.md), sign-off's table and every row at every corner, with the commit, the start, the time and the cores of the run. The run recorded there, of commit cfe32d3 (the VCO decks' shunt at 1 TOhm and 40 ns of settle after a code step), took 57.3 minutes on five cores of this machine while a sign-off run of `signoff/vco.toml` held three others, with 284.4 minutes of CPU time, so about two and a half hours on two cores.

The combined library that sign-off loads holds res_xhigh_po at its 27 C value (the listed miss `res_xhigh_po_follows_temperature`). Its model card gives the body a tc1 of -1.47e-3 - 5e-7 rs and a tc2 of 2.7e-6, and the head a tc1 of -4.3e-4 and a tc2 of -1.3e-5 (tnom 25 C). The long form therefore runs each crossing away from 27 C a second time, as a corner of the project's own named with `_rtemp`, whose `params` set the sheet resistance `sw_sky130_fd_pr__res_xhigh_po_rs` and the head factor `sw_poly_head_res` to their values at that temperature (`temperature_params` in `angler/sizing/vco.py`). A plain `.param` after the library's own is left out, because ngspice evaluates the library's definitions, which carry a GAUSS term, after every plain one, so each value keeps that term. This route reaches every resistor of sign-off's netlist. The `units` bench reads one floor unit (0.35 x 2 um) and one degeneration unit (0.35 x 0.8 um) as the netlist draws them. Run with `signoff sim` on this change, at ss_1v62_m40_rtemp the floor unit read 19 727.6 ohm against 16 651.3 ohm at ss_1v62_m40 (1.185 times, the body's ratio 1.188), and at ff_1v98_85_rtemp 10 774 against 12 308 ohm (0.875 times). `tests/test_vco_pvt.py` runs the bench at the three scaled corners and holds the floor unit within 0.5 % of the body's ratio, and runs one unit with a plain `.param` to show that it is left out. Sign-off itself runs the `units` bench only under `signoff sim`, because no row reads it.

Two more crossings that the specification's ranges allow, slow and cold with the supply at 1.98 V (`ss_1v98_m40_rtemp` and `sf_1v98_m40_rtemp`, the resistors at -40 C), are corners of the long form, because K_F is least there. The tune bench was also run once at the same two crossings with the library's resistors at their 27 C value (`signoff sim` of `tune` with a copy of the long form's configuration that held `ss_1v98_m40` and `sf_1v98_m40`, not committed): kf_low read 8.52 and 8.40 MHz/V, kf_high 19.52 and 20.06 MHz/V.

In the run of commit cfe32d3 every binding row held at all 25 corners, and sign-off's verdict was OPEN on the `tool:` row of Magic's licon.16 marks alone. The worst corner of each row and its margin:

| row | limit | worst | corner | margin |
|---|---|---|---|---|
| band_high (MHz) | at least 160 | 164.71 | ss_1v62_m40_rtemp | 4.71 |
| band_high, sign-off's corners only | at least 160 | 171.33 | ss_1v62_m40 | 11.33 |
| band_low (MHz) | at least 1 | 20.05 | ss_1v62_m40_rtemp | 19.05 |
| band_low (MHz) | at most 120 | 113.92 | ff_1v98_85_rtemp | 6.08 |
| band_overlap (MHz) | at least 0 | 3.22 | sf_1v98_m40_rtemp | 3.22 |
| kf_low (MHz/V) | at least 8 | 8.23 | ss_1v98_m40_rtemp | 0.23 |
| kf_high (MHz/V) | at most 30 | 27.22 | ff_1v62 | 2.78 |
| idd (uA) | at most 400, tt_1v80 | 310.2 | tt_1v80 | 89.8 |
| duty_low (%) | at least 45 | 47.70 | ss_1v62_m40 | 2.70 |
| duty_high (%) | at most 55 | 49.62 | ff_1v62_85 | 5.38 |
| startup (ns) | at most 200 | 27.16 | ss_1v98 | 172.8 |
| startup_latch (ns) | at most 200 | 24.84 | ss_1v62 | 175.2 |
| area (um2) | at most 12 000 | 8383.8 | | 3616.2 |
| pushing (MHz/V), stretch | at most 50 | 375.1, missed | ff_1v62 | |

kf_low has the least margin of any row: 0.23 MHz/V at ss_1v98_m40_rtemp and 0.47 MHz/V at sf_1v98_m40_rtemp, both on the 0.5 to 0.6 V step of the 120 MHz code, and 1.00 MHz/V at ss_1v98 and sf_1v98 among the 20 corners of the limits. The long form of commit 114781f, whose benches put 10 GOhm on every node and read each code's first plateau one period after the code step, gave 2.23 MHz/V at ff_passives_high; that corner now reads 13.05 MHz/V. kf_high's worst stays at ff_1v62, with 2.78 MHz/V left where that run gave 3.72. band_overlap is least at sf_1v98_m40_rtemp (3.22 MHz) and 3.83 MHz at sf_1v98, where that run gave 3.47 MHz. band_low's ceiling keeps 6.08 MHz at ff_1v98_85_rtemp (4.80 MHz in that run), and band_high 4.71 MHz at ss_1v62_m40_rtemp (5.28 MHz). duty_high's worst moved from ff_1v62_85_rtemp to ff_1v62_85, 0.02 points apart. With the resistors at their temperature code 0 at ss_1v62_m40 falls by 3.9 % (171.33 to 164.71 MHz) and code 63 at ff_1v98_85 rises by 11.7 % (101.99 to 113.92 MHz). Code 63 at ss_1v62_m40_rtemp reads 20.05 MHz, within the reach window, which holds five crossings at every start phase down to 15 MHz (`tests/test_vco_bench.py` reads 15 and 17 MHz at six start phases).

### Layout of the stages

Each stage variant is one cell, drawn by `angler/blocks/stage.py` from the library's cells at their signed-off sizes. Stages 1 and 2 of the schematic place `vco_stage_startup`, and stages 3 and 4 place `vco_stage`. The stage takes its sizes and library cells from the design (`angler.blocks.vco.Design`), and `angler/blocks/vco.py` imports the stage, not the reverse.

| cell | size | area | devices | R+C netlist |
|---|---|---|---|---|
| `vco_stage` | 11.70 x 60.90 um | 712.5 um2 | 26 | 95 nodes, 342 resistors |
| `vco_stage_startup` | 11.70 x 60.90 um | 712.5 um2 | 30 | 107 nodes, 356 resistors |

The target was at most 1 000 um2 a stage, and each stage takes 712.5 um2 (sign-off's `vco_stage.area_um2` in the run of this change; 645.2 um2 with the 8/0.5 source and 4/0.5 sink of the change that drew it, and 680.3 um2 with the 12/0.5 source and 6/0.5 sink). The earlier stage, a column of library cells each in its own ring, took 1961.2 um2.

The cell is one column of rows with side a on the left, each row mirrored about the centre line and tapped by a strip under its body rail, with no ring inside the stage. From the top down it holds the cross-coupled pfets (0.42/1), the pfet switch pair (`diffpair_p_w2_l0p15_f1_ab_d1_st`), the nfet switch pair (`diffpair_n_w1_l0p15_f1_ab_d1_st`), the cross-coupled nfets, the varactor (`varactor_w3p5_l0p5_n1_d0_st`), the start-up row, the sink pair (`diffpair_n_w7p5_l0p5_f2_ab_cs_d1_st`) and the source pair (`diffpair_p_w15_l0p5_f2_ab_cs_d1_st`). So the devices on each output (both switch drains, the cross-coupled pair and the varactor half) lie in the top 25 um, next to each other, and the bias devices, which only the inner nets `pa`, `pb`, `na` and `nb` reach, lie below. The cross-coupled rows and the start-up row are drawn by the block with the kit's device generators. The start-up row holds the series pair and its off dummy (four 4/0.15 nfets), and `vco_stage` leaves its place empty, so that both cells have one outline and one set of pins. There is no MIM load: `designs/vco.toml` sets its units to 0, and the stage refuses a design with units.

The ring nets run on metal 3 tracks near the centre line: `outa` and `outb` at x = -1.2 and 1.2 um, `ina` and `inb` at -3.0 and 3.0 um, with a `vss` strap at -2.1 and 2.1 um between each output and its input, so that the two, which swing against each other, do not run side by side. The inner nets have tracks of their own further out, and `vdd` straps run down both edges. The buses `vbp`, `vbn` and `vf` cross the cell on metal 2 and reach both edges.

| pin | layer | place |
|---|---|---|
| `outa`, `outb` | metal 3 | top edge, x = -1.2 and 1.2 um |
| `ina`, `inb` | metal 3 | top edge, x = -3.0 and 3.0 um |
| `vdd` | metal 3 | top edge, x = -5.3 um (straps at both edges) |
| `vbp`, `vbn`, `vf` | metal 2 | across the cell, both edges |
| `vss` | metal 2 | across the cell below the varactor, both edges |

Every input and output leaves at the top edge, which faces the channel of the planned floor plan: the stages in one row in the order 1, 4, 2, 3, with the ring wired in the channel above them, so that no stage-to-stage connection spans more than two stage pitches (11.7 um each).

The devices, wells, taps, contacts and local interconnect are mirror images about the vertical centre line. The metals are not, because the library pairs, the varactor and the cross-coupled rows put the rails of side a and side b at different heights, and the via pads on the metal 3 tracks sit at those heights. `tests/test_stage.py` records the difference on each layer (38.8 um2 of metal 2, 6.1 um2 of metal 1 and 0.60 um2 of metal 3 in `vco_stage`), and `tests/MISSES.rst` lists it.

`signoff run signoff/vco.toml` signs off each cell standing alone on the project's R+C netlist. In the run of this change lvs matched 26 and 30 devices with their nine pins, pex read 99.0 fF and 111.4 fF of wiring with 342 and 356 resistors, and drc was clean but for the licon.16 marks that Magic's full rules put on the two varactor gates, as in the varactor cells, which stand on the pending list with a `tool:` row. Every library cell that the stage places passed drc (the same licon.16 row aside), lvs and pex standing alone in `signoff run signoff/primitives.toml` of this change.

`make stage` (`python -m angler.measure.stage --out build/stage`) measures both stages at tt, with vdd = 1.8 V, `vf` = 0.9 V, `vbp` and `vbn` at the VCO schematic's bias for the code nearest 140 MHz (code 51, 0.656 V and 0.810 V), and both outputs and both inputs held at 0.9 V. Each of `ina`, `inb`, `outa` and `outb` in turn carries 1 V of AC at 10 kHz with every other port at AC ground. The port's capacitance is Im(I)/(2 pi f) of the current into its own source, and its coupling to each other port that of the current into that port's source. Every reading agrees with the one at 100 kHz within 0.5 % of the driven port; with the 12/0.5 source the readings at 100 kHz and 1 MHz lay up to 0.70 % apart, because the switch channels reach the larger source drains through some MOhm. The inner nets are set by their labelled names (`.nodeset v(xstage.pa)` and so on), and a log that reports a node that does not exist, or an element line that ngspice could not read and left out, fails the run. The wiring is the extracted figure less the schematic's. In the run of this change:

| cell | port | schematic | extracted | wiring | hand sum to substrate |
|---|---|---|---|---|---|
| `vco_stage` | `ina` | 2.62 fF | 5.62 fF | 2.99 fF | 2.65 fF |
| `vco_stage` | `inb` | 2.62 fF | 5.83 fF | 3.21 fF | 2.78 fF |
| `vco_stage` | `outa` | 9.09 fF | 20.81 fF | 11.72 fF | 7.01 fF |
| `vco_stage` | `outb` | 9.09 fF | 20.80 fF | 11.70 fF | 7.07 fF |
| `vco_stage_startup` | `ina` | 2.62 fF | 5.62 fF | 2.99 fF | 2.65 fF |
| `vco_stage_startup` | `inb` | 2.62 fF | 5.83 fF | 3.21 fF | 2.78 fF |
| `vco_stage_startup` | `outa` | 12.47 fF | 29.83 fF | 17.36 fF | 9.68 fF |
| `vco_stage_startup` | `outb` | 16.85 fF | 33.78 fF | 16.93 fF | 9.71 fF |

The outputs of `vco_stage` lie 0.08 % apart, within the 2 % that `tests/test_stage_measure.py` requires. Those of `vco_stage_startup` lie 13.3 % apart, and 35 % apart on the schematic, because the start-up pair puts a gate on `outb` that its off dummy does not mirror. That case is listed in `tests/MISSES.rst`. The hand sum takes each wiring layer's area and edge length on the net from Magic's `.ext` node line, times the layer's capacitance to substrate per area and per length in the kit's Magic tech file (metal 3, for example, 12.37 aF/um2 and 40.99 aF/um). It holds no coupling to other nets, and it lies a factor of 1.67 below the wiring figure of `vco_stage`'s `outa`.

The couplings that matter in the ring are those between nets that swing against each other. As wiring, in fF, the mean of the two directions:

| cell | `outa`-`outb` | `outa`-`ina` | `outb`-`inb` | `ina`-`inb` | `outa`-`inb` |
|---|---|---|---|---|---|
| `vco_stage` | 1.93 | -0.44 | -0.47 | 0.12 | 0.11 |
| `vco_stage_startup` | 3.77 | -0.45 | -0.48 | 0.12 | 0.12 |

The `vss` strap between each output and its input takes the coupling between them from 4.27 fF in the earlier stage to below zero: the extracted netlist holds less capacitance between the two nets than the schematic does, which this change did not look into further. A ring net is one stage's output and the next stage's input (R23). A coupling to a net of the same stage that swings against the port (for `outa`, `outb` and `ina`; for `ina`, `inb` and `outa`) moves twice the charge of the same coupling to AC ground, so each port's figure in the ring is its wiring with those couplings counted once more. Couplings to `vdd`, `vss`, `vbp`, `vbn` and `vf` count once, as those nets are AC ground in the ring. The largest of them on `outa` of `vco_stage` are 5.49 fF to `vss` and 2.88 fF to `vdd`, and 10.61 fF to `vss` on the start-up stage's `outa`. `designs/vco.toml` holds the port figures under `[wiring]`, and `make stage` fails where they lie more than 0.2 fF from the measured ones.

| cell | `ina` | `inb` | `outa` | `outb` |
|---|---|---|---|---|
| `vco_stage` | 2.67 fF | 2.86 fF | 13.21 fF | 13.16 fF |
| `vco_stage_startup` | 2.66 fF | 2.85 fF | 20.68 fF | 20.22 fF |

Before the block was drawn, the route between stages was estimated for its planned floor plan (R24): the stages in the order 1, 4, 2, 3 along a row at their 11.7 um pitch, each ring net a 0.3 um metal 3 track in a channel above them. A hop spans one or two pitches plus 5 um of risers, and `designs/vco.toml` holds each hop's length under `[route]`. The estimate is the length times the kit's metal 3 capacitance to substrate per area and per edge (12.37 aF/um2 and 40.99 aF/um, both edges, 85.7 aF/um, read from the nominal extraction of `sky130A.tech`), times 1.67, the ratio of extracted to hand wiring of `vco_stage`'s `outa` (1.673 in the run of this change), which stands for the coupling that the hand sum leaves out. Each ring net then carries:

| net | output | next input | output (fF) | input (fF) | hop | route (fF) | net wiring (fF) |
|---|---|---|---|---|---|---|---|
| `a1` | x1 `outa` | x2 `ina` | 20.68 | 2.66 | 28.4 um | 4.06 | 27.41 |
| `b1` | x1 `outb` | x2 `inb` | 20.22 | 2.85 | 28.4 um | 4.06 | 27.13 |
| `a2` | x2 `outa` | x3 `ina` | 20.68 | 2.67 | 16.7 um | 2.39 | 25.74 |
| `b2` | x2 `outb` | x3 `inb` | 20.22 | 2.86 | 16.7 um | 2.39 | 25.47 |
| `a3` | x3 `outa` | x4 `ina` | 13.21 | 2.67 | 28.4 um | 4.06 | 19.94 |
| `b3` | x3 `outb` | x4 `inb` | 13.16 | 2.86 | 28.4 um | 4.06 | 20.08 |
| `a4` | x4 `outa` | x1 `inb` | 13.21 | 2.85 | 16.7 um | 2.39 | 18.45 |
| `b4` | x4 `outb` | x1 `ina` | 13.16 | 2.66 | 16.7 um | 2.39 | 18.21 |

That is 18.2 to 27.4 fF of wiring a net, against the earlier stage's 54 to 65 fF and the target of at most 12 fF, which is missed. What limits it: the output port alone carries 13.2 fF in `vco_stage` and 20.7 fF in `vco_stage_startup`, of which 5.5 fF (10.6 fF on the start-up stage) is coupling to `vss` and 2.9 fF to `vdd`: the metal 2 rails of the switch and cross-coupled rows that the output's stripes reach, the tap strips beneath them and the `vss` shield strap beside the output track. The start-up row adds about 7 fF to each output of stages 1 and 2, because its rails and the output tracks run past the varactor down to it, and the coupling between the two outputs, counted twice, adds 3.9 to 7.6 fF. A `vss` shield strap down the centre between `outa` and `outb` was tried while drawing the stage and gave no net gain on the ring nets, and was taken out again.

As a second opinion, `make stage` also runs the VCO at tt twice in one pass each: the schematic with an ideal capacitor of each net's wiring on that net, and the VCO with its extracted stages and the route estimate. In the run of this change:

| code | `vf` | extracted stages | ideal capacitors | departure |
|---|---|---|---|---|
| 0 | 0.5 V | 329.87 MHz | 358.94 MHz | +8.8 % |
| 41 | 0.9 V | 142.35 MHz | 135.26 MHz | -5.0 % |

So the net figures, counted this way, account for what the extracted stages do to the ring, within the 10 % that `make stage` requires.

The same command runs a 200 ns transient of `vco_stage` on each netlist, `ina` and `inb` driven by complementary 140 MHz pulses with 100 ps edges and 10 fF on each output, on one ngspice thread. The extracted run took 1.52 times the schematic's analysis CPU time (2.95 s against 1.94 s, the least of three runs of each, 10365 time points both) in the run of this change, on a machine that other jobs shared. The extracted rising delay of `outa` is 1.23 times the schematic's (899.3 to 1107.5 ps) and the falling one 1.21 times, where the output's capacitance with its load grows 1.61 times, so the command's check that the delays grow with the capacitance fails (listed in `tests/MISSES.rst`), and `make stage` exits 1 with it and with the start-up stage's output match.

![vco_stage, rendered from its GDS](doc/vco_stage.png)

The picture is written by `doc/render_stage.py` (`make picture`) from `build/gds/vco_stage.gds`.

### Layout of the bias and buffer cells

The latch, the buffer and the bias chain are cells of their own, drawn by `angler/blocks/buffer.py` and `angler/blocks/bias.py` with the rows of `angler/blocks/rows.py` that the stage uses: single-finger kit devices in rows mirrored about the centre line, each row tapped by a strip under its body rail, wired on metal 2 rails and metal 3 tracks, with `vdd` and `vss` straps down both sides. The top block places them beside the stages without rings of their own, so each is signed off standing alone in `signoff/vco.toml` on the project's R+C netlist (`parasitics = "rc"` through `extracted`, with no net left out of the resistance network, as they hold no varactor).

| cell | size | area | contents, from the top down | R+C netlist (reduced) |
|---|---|---|---|---|
| `vco_latch` | 11.50 x 30.62 um | 352.07 um2 | pfet keeper, pfet pull-up stacks, input inverters (pfet, nfet), nfet set and reset stacks, nfet keeper | 79 nodes, 223 resistors |
| `vco_buffer` | 11.50 x 55.37 um | 636.70 um2 | the second and first output inverters (pfet rows, nfet rows) above a placed `vco_latch` | 114 nodes, 473 resistors |
| `vco_bias` | 9.90 x 41.37 um | 409.56 um2 | `mirror_p_w2_l0p5_f2_r1_d1`, the 8/0.5 coarse pfet in an n-well of its own on its source, `resstring_w0p35_l0p8_n1_d1_p0p84` (degeneration), `resstring_w0p35_l2_n7_d1_p0p84` (floor), `mirror_n_w2_l0p5_f2_r1_d1` | 205 nodes, 1282 resistors |

The areas are sign-off's figures and the netlist counts the title lines of `build/rc/`, both from the run of this change. The latch's devices, wells, taps, contacts and local interconnect are mirror images about the centre line, with `a`, `b`, `q` and `qb` on mirrored metal 3 tracks (`b` and `a` at -2.0 and 2.0 um, `q` and `qb` at -1.2 and 1.2 um), which `tests/test_vco_cells.py` checks on the built cell. `a` and `b` run the whole height of the latch, so a stage's outputs can reach them from below, and the buffer takes its inputs on the same tracks. The coarse pfet keeps its body on its source, so its n-well lies 1.30 um from the `vdd` well of the pfet mirror above it. The two resistor strings are library sizes signed off in `signoff/primitives.toml`; the units bench compares the units of strings of two or more, so the one-unit degeneration is on no bench there. Each cell labels the inner nets that its schematic names (the latch `an`, `bn` and the stack midpoints, the buffer `drive1`, the bias `coarse` and the joints `floor1` to `floor6` of its floor string), so that the block can name them again under their flat names.

| cell | signal pins (metal 3, top edge) | `vdd`, `vss` (metal 2, left edge) |
|---|---|---|
| `vco_latch` | `a`, `b`, `q`, `qb` | on their rails |
| `vco_buffer` | `a`, `b` (the latch's tracks), `out` at 3.6 um | on their rails |
| `vco_bias` | `vbp` at -1.2 um, `vbn` at 1.2 um, `vc` at 2.4 um | on their rails |

### Layout of the block

`vco` is drawn by `angler/blocks/vco.py` (class `Block`) from the cells above, each placed once where the schematic puts it, so the layout hierarchy is the schematic's. It takes 65.90 x 127.22 um, 8383.8 um2 (sign-off's `vco.area_um2` in the run of this change, against at most 12 000 um2), and `python -m angler area` prints it with each of its cells.

| part | place |
|---|---|
| stages | one row in the order 1, 4, 2, 3 at one stage width (11.70 um) apart, so that their `vbp`, `vbn`, `vf`, `vdd` and `vss` rails abut; stages 1 and 2 are `vco_stage_startup` |
| channel | the 7 um between the row and the latch row, one metal 2 slot for each ring net at a 0.8 um pitch, with metal 3 risers up from the stage ports and down from the latch row |
| latch row | a `vco_latch` above stages 1, 2 and 3 as their dummy loads and `vco_buffer` above stage 4, their inputs on the latch's tracks, each above the stage that drives it |
| bias | `vco_bias` at the left end, beyond a gap of five metal 3 lines (`vbn`, `vbp`, `vf`, `vss`, `vdd`) with metal 2 stubs to the rails and buses at the row's left edge; `vbp` and `vbn` come out of the bias's top edge and over to their lines in the channel's height |
| supplies | `vdd` and `vss` on the 1 um metal 3 lines of the gap, the stages' `vdd` straps carried up into those of the latch or buffer above, the latch row's rails joined across, and the ring onto `vss` through its bottom and top bands |
| ring | `guardring_ptap_64p45x125p77_w0p6`, a library size signed off standing alone in `signoff/primitives.toml`, 1 um clear of every cell |
| ports | `vdd`, `vss`, `vc`, `vf` and `out` on metal 3 straps, labelled at their top ends, 0.5 um above the buffer's top edge and 1 um inside the ring |

Every stage-to-stage pair spans at most two stage positions: the hops 1 to 2 and 3 to 4 span two, 2 to 3 and the cross-wired 4 to 1 one. Both nets of each pair run on metal 2 slots and metal 3 risers, and the shorter net's slot is drawn on past its last tap until the two are of one centre-line length (risers and slot): 40.2 um for `a1` and `b1`, 26.9 um for `a2` and `b2`, 41.0 um for `a3` and `b3` and 24.5 um for `a4` and `b4`, which `tests/test_vco_top.py` checks on the drawn routes.

`designs/vco.toml` declares the p-tap ring of `vco` for the enclosure check, and `make check-enclosure` reads "vco: ptap ring closed around 205 devices". The plan's n-well ring round the PMOS region is not drawn: every cell of the block interleaves pfet and nfet rows (a stage has pfets at its top and bottom, nfets between), so no region holds the PMOS alone, and the library's n-well ring fills its whole inside with n-well. Each pfet row sits in its own n-well, tapped to `vdd` along its length by the row's strip. That part of the plan is open, and it is not on the pending list, whose rows this change may only drop or narrow.

The top cell labels every net that the schematic names inside a placed cell under its flat name (`x1_pa`, `xdummy1_pullmid`, `xbuffer_xlatch_setmid`, `xbias_floor3` and so on, 54 in all), the ring nets `a1` to `b4` on their slots, `vbp` and `vbn` on their lines, and the dummy latches' outputs as `dummyq1` to `dummyqb3`, so that the R+C netlist keeps each of them as a named node (R17). `tests/test_vco_top.py` compares the labels with the nets that the schematic names.

The block is extracted by the project's R+C route with `vss` left out of the resistance network. In the build of this change Magic's network of 5144 nodes and 7551 resistors was reduced to 765 nodes and 2514 resistors. In `signoff run signoff/vco.toml` of this change lvs matched 205 devices and the 5 ports, pex read 764 fF of wiring with 2514 resistors, and drc was clean but for the licon.16 marks on the eight varactor gates, which stand on the pending list with a `tool:` row as in the stage cells.

The route estimate against the block (R24), from `python -m angler.measure.route` on the block's R+C netlist of this change. The block's net wiring is every capacitor on the net in `build/rc/vco.spice`, a coupling to a net that swings against it counted twice as `make stage` counts it, and its route is that less the two port figures of `designs/vco.toml`:

| net | output (fF) | input (fF) | route estimate (fF) | route in the block (fF) | net wiring estimate (fF) | net wiring in the block (fF) | departure |
|---|---|---|---|---|---|---|---|
| `a1` | 20.68 | 2.66 | 4.06 | 16.26 | 27.40 | 39.60 | +44.5 % |
| `b1` | 20.22 | 2.85 | 4.06 | 17.25 | 27.13 | 40.32 | +48.6 % |
| `a2` | 20.68 | 2.67 | 2.39 | 13.13 | 25.74 | 36.48 | +41.7 % |
| `b2` | 20.22 | 2.86 | 2.39 | 14.31 | 25.47 | 37.39 | +46.8 % |
| `a3` | 13.21 | 2.67 | 4.06 | 19.92 | 19.94 | 35.80 | +79.5 % |
| `b3` | 13.16 | 2.86 | 4.06 | 19.82 | 20.08 | 35.84 | +78.4 % |
| `a4` | 13.21 | 2.85 | 2.39 | 18.33 | 18.45 | 34.39 | +86.4 % |
| `b4` | 13.16 | 2.66 | 2.39 | 19.62 | 18.21 | 35.44 | +94.6 % |

Every net departs from the estimate by more than the 30 % past which the work item asks for the cause, and there are two causes, read off the netlists. First, the estimate held no wiring for the latch and buffer inputs on each net, and their own R+C netlists carry 8.9 and 9.2 fF on `a` and `b` of `vco_latch` and 11.9 and 12.8 fF on those of `vco_buffer`, counted the same way: the latch's input tracks run 25 um down its rows to reach the channel. Second, the routes are longer than planned: the plan took one or two pitches and 5 um of risers (16.7 and 28.4 um), and the drawn nets with the riser to the latch row and the slot drawn on to equal length take 24.5 to 41.0 um, on metal 2 slots that cross the other nets' risers. Less the latch or buffer input, the route in the block is 4.2 to 11.0 fF against the estimate's 2.39 to 4.06 fF. `tests/test_route.py` checks the sum by hand on a small netlist, in both orders of a capacitor's nodes, and fails on a garbled or missing netlist and on a ring net without a capacitor.

## Building

`python -m angler build` writes, for each cell and each cell that it places, `build/tcl/CELL.tcl`, runs Magic on it in batch, and leaves `build/mag/`, `build/gds/CELL.gds` and `build/spice/CELL.spice`. A cell whose script equals the one of its last good build, and whose subcells were not drawn again, is reported as up to date and is not drawn. `python -m angler layout CELL` builds one cell. Magic's log of each cell is `build/tcl/CELL.magic.txt`, and a build that does not write its GDS or that prints an error stops with the cell's name.

A cell whose design entry sets `rc_ignore` is then extracted with resistance and capacitance by the project's own Magic script, which is described under Sign-off.

`python -m angler area` prints each built cell with its area, read from its GDS, and the limit of any specification row that bounds it. A cell that is not built fails the report.

## Enclosure check

Extraction cannot see a missing guard ring, so the library checks rings itself:

```
python -m angler check-enclosure build/gds/CELL.gds CELL [--ring ptap|nwell] [--designs PATH]
```

It exits 0 when a ring of that kind is present, closed and around every device of the cell (MOS gates, varactor gates, poly resistors and MIM capacitors). A varactor gate is poly over n+ tap inside an n-well, since the varactor has no diffusion layer of its own. Otherwise it exits 1 with a one-line reason. Without `--ring` it takes the ring that the cell's design file declares, and a cell that declares none fails. `make check-enclosure` runs it on every cell of `designs/`. The cases that it still gets wrong are listed in `tests/MISSES.rst`.

## Sign-off

`signoff/primitives.toml` and `signoff/vco.toml` include the locked limits of their names, which are copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .`. The mirrors, pairs, resistor strings and MIM arrays are extracted by sign-off with resistance and capacitance, and the rings with capacitance only. The varactors are signed off on the project's own R+C netlist, as described at the end of this section.

The `ratio` bench (`benches/ratio.sp`, written by `make bench` from the design files) feeds each mirror its reference current, holds the output drain at the reference drain voltage and prints the output current. `python -m angler.measure.ratio` then prints `error_pct`, the worst over the mirrors of |I_out / (ratio x I_ref) - 1| in percent, and `gain`, I_out / (ratio x I_ref) of the first mirror in the design file (the 2/0.5 nfet at 1:1). A unit test compares the 1:4 nfet against the hand figure of 4 x 5 uA = 20 uA on the schematic at tt, within 1 %.

The `match` bench (`benches/match.sp`, also written by `make bench`) sets the common gate voltage of each pair from a one-finger kit device carrying its share of the design current, and holds both drains at vdd/2 through 0 V sources. The sources and body sit on the rail. `python -m angler.measure.match` prints `error_pct`, the worst over the pairs of |I_a / I_b - 1| in percent, and `id_ua`, the side a current of the first pair in the design file (the 1/0.15 nfet). Sign-off notes the bias devices as kit devices that are in no layout. A unit test runs the kit device alone, at the gate and drain voltages of sign-off's tt run, and requires its current within 5 % of `id_ua` (20.59 uA alone against 20.09 uA extracted in the results below, where half the width gives 9.76 uA and gate and drain swapped give 32.08 uA).

The `cv` bench (`benches/cv.sp`, also written by `make bench`) holds the wells of each varactor at vdd/2, puts `vf` 0.9 V above them with an AC signal, and prints the capacitance of each half as Im(I)/(2 pi f) of the current into its well at 1 MHz. `python -m angler.measure.cv` then prints `error_pct`, the worst over the varactors of |C_a / C_b - 1| in percent, and `c_half_ff`, half a of the first varactor in the design file in fF. A unit test measures both halves of each extracted cell again from the charge of a slow 20 mV gate ramp at tt and must agree with the bench within 5 %. The same ramp with gate and well swapped reads about a quarter of the value, so a swapped or halved device fails it.

The `units` bench (`benches/units.sp`, also written by `make bench`) puts vdd across each resistor string from `tN` to `t0` and reads the string current in a 0 V source at the bottom. Each unit's resistance is the drop between its two ports over that current. `python -m angler.measure.units` prints `error_pct`, the worst over the strings of |R_unit / mean of its string - 1| in percent, `r_unit_kohm`, the mean unit of the first string in the design file (the 64-unit string), and `spread_pct`, the standard deviation of that string's units as a percent of their mean. Note that LVS does not compare resistor bodies, so this bench is what shows a unit that extracts differently. A unit test compares `r_unit_kohm` at tt with a hand calculation from the kit model's sheet resistance, head resistance and effective width at the drawn size, within 10 % (14.565 kOhm in sign-off against 14.539 kOhm by hand, where a 0.69 um unit would give 6.31 kOhm).

The `caps` bench (`benches/caps.sp`, also written by `make bench`) drives the bottom plate `b` of each MIM array with an AC signal and holds each top-plate group at vdd/2 through its own source. Every group is then at AC ground, so the current into its source reads only the capacitance between that group and `b`, as Im(I)/(2 pi f) at 1 MHz. `python -m angler.measure.caps` prints `error_pct`, the worst over the arrays and their groups of |C_group / mean of the array's groups - 1| in percent, and `c_unit_ff`, the mean group of the first array in the design file divided by its units per group, in fF. An array with one group has no mismatch to measure, so the deck generator and the post script both refuse it. A unit test compares `c_unit_ff` of sign-off's tt run with a hand figure for the unit size read from the built GDS, and requires agreement within 10 %. The area and perimeter terms of the kit's cap_mim_m3_1 model card at tt (2.00 fF/um2 and 0.19 fF/um) give 20.28 fF for the 3 by 3 um unit. Magic's extraction rules have no shield for the MIM layer, so they add the 2.61 um top plate's metal 4 area and fringe over metal 3 (84.03 aF/um2 and 70.52 aF/um, 1.31 fF) to every unit, and the hand figure includes that term. It comes to 21.59 fF, against 22.25 fF from the bench, so a doubled unit or a 2 um unit fails the test.

Results of `signoff run signoff/primitives.toml` on this change (every cell but the rings extracted with R and C, the varactors by the project's own extraction), as the worst cell of each bench in percent:

| corner | mirror ratio | pair match | varactor match | string units | MIM groups |
|---|---|---|---|---|---|
| tt | 0.011 | 0.0204 | 0.0186 | 0.048 | 0.038 |
| ss, 1.62 V, high passives | 0.0095 | 0.0201 | 0.0206 | 0.043 | 0.032 |
| ff, 1.98 V, low passives | 0.0125 | 0.0211 | 0.0169 | 0.053 | 0.044 |

The bounds are 2 % for the mirrors, 1 % for the pairs, varactors and MIM arrays, and 0.5 % for the strings. The worst cells were `mirror_p_w2_l0p5_f2_r1_d1`, `diffpair_n_w4_l0p5_f1_ab_cs_d1`, `varactor_w2_l0p5_n2_d1` and `mimarray_w3_l3_r4_c4_d1_col` at every corner, and the 8-unit string at tt and the 64-unit string at ss and ff. In the 4 by 4 MIM array the two outer columns read about 0.05 fF more than the two inner ones. The named figures of the same run were:

| corner | `id_ua` | `c_half_ff` | `r_unit_kohm` | `c_unit_ff` |
|---|---|---|---|---|
| tt | 20.09 | 9.648 | 14.565 | 22.255 |
| ss, 1.62 V, high passives | 18.79 | 8.687 | 16.740 | 25.892 |
| ff, 1.98 V, low passives | 21.89 | 10.604 | 12.390 | 19.023 |

Two stretch rows are measured over 30 fixed-seed mismatch samples at tt and have no bound. `mirror_spread`, the sigma/mean of the mirror gain, read 6.1 %. `resstring_spread`, the standard deviation of the 64 units of one string as a percent of their mean, read 4.3 % to 6.4 % over the samples, close to the 5.5 % that the kit's body mismatch term for a 0.35/2 unit gives (4.64 %um over the square root of its area).

Signoff's LVS refuses a cell whose schematic holds no device, and a standalone guard ring has none, so the rings stand on the pending list with a `tool:` row. Their DRC and extraction pass, and a unit test checks that each ring's extracted netlist is one net on its one port, with no device. The enclosure check runs on them as well.

Magic's full DRC rules flag the gate of every cap_var_lvt as a tap without a contact (licon.16). The kit generator's own device gets the same mark, with or without its guard ring, and the kit's KLayout deck passes the cells. This check of sign-off therefore cannot serve the varactors, and it stands on the pending list with a `tool:` row. `tests/test_varactor.py` stands in and checks that every well contact strip holds a licon and that each licon.16 mark lies on a varactor gate.

### The project's R+C extraction

With `parasitics = "rc"`, Magic 8.3.629 dies with a segmentation fault (exit -11) in `extresist all` on the varactor cells. The fault lies in the `vss` net, which carries the substrate pin of every varactor. The varactors and the VCO stage cells, which place them, are therefore signed off on a netlist that the project extracts itself with `vss` left out of the resistance network, so `vss` carries no wiring resistance in these cells. Each such cell names that netlist in the `extracted` key of its sign-off configuration, and sign-off matches it against the schematic and requires at least half of the capacitance that its own Magic run finds.

A cell takes this route when its design entry names the nets to leave out:

```
rc_ignore = ["vss"]
```

After the layouts, `python -m angler build` (and so `make`) extracts every such cell whose layout changed and writes `build/rc/CELL.spice` with the schematic's port order. The Magic script, `build/rc/CELL/extract.tcl`, reads the cell's GDS and flattens it, keeping the top cell's labels only. The schematic's ports become the only ports of the flat cell, and every other label of the top cell names an inner net. A label of a placed cell is dropped, because it could merge two nets that share a name or rename a net of the top cell. The script then runs `extract all`, `extresist all` without the ignored nets, and `ext2spice` with the resistance network. Magic's log is `build/rc/CELL/magic.txt`, and it lists the top cell's labels.

A composite cell must therefore label, in its top cell, every net that its schematic names (in a stage, `pa`, `pb`, `na`, `nb`, and `startmid` and `dummymid` where the start-up pair is placed). A bench can then set those nets by name on the extracted netlist as on the schematic. A net without a label has no node of its own name after extresist, which writes `killnode` for it and drops its capacitors with it. The script removes the `killnode` line and gives the net's generated name to the network node nearest the net's first tile, so that the unlabelled net keeps its capacitors and its network as a labelled one does. Note that in a cell that holds varactors Magic crashed in extresist on an unlabelled varactor well, so every net of such a cell is labelled.

extresist also copies every coupling capacitor onto the substrate of both of its nets, while ext2spice keeps the coupling capacitor itself, so each coupling would count three times. The script sets these copies to zero before it writes the netlist, and the capacitors then equal those of a C-only extraction of the same cell, which a unit test checks. The capacitance of each net stays on its named node, and the resistance network runs from there to the device terminals.

Magic's network holds a node at every tile boundary. Before the netlist is written, every node that carries resistors only (no device terminal, port, label or capacitor) is eliminated exactly by the star-mesh transform (`angler/network.py`), lowest degree first. A node whose elimination would add more than twice the resistors that it removes is passed over. The reduced network has the same resistance between any two kept nodes, and the title lines of the netlist give the counts before and after.

| cell | raw network | reduced | sign-off's own netlist |
|---|---|---|---|
| `diffpair_p_w2_l0p15_f1_ab_d1` (with `vdd` in the network) | 477 nodes, 736 resistors | 25 nodes, 48 resistors | 50 nodes, 183 resistors |
| `vco_stage` | 669 nodes, 992 resistors | 95 nodes, 342 resistors | |
| `vco_stage_startup` | 685 nodes, 1006 resistors | 107 nodes, 356 resistors | |
| `vco_latch` | 458 nodes, 649 resistors | 79 nodes, 223 resistors | |
| `vco_buffer` | 548 nodes, 774 resistors | 114 nodes, 473 resistors | |
| `vco_bias` | 1770 nodes, 2784 resistors | 205 nodes, 1282 resistors | |
| `vco` | 4776 nodes, 6959 resistors | 765 nodes, 2514 resistors | |

In `tests/test_network.py` the reduced pair cell has the resistance of the raw network between each port and each device terminal of its net within 1e-6 %, and an 8 ns transient of the cell gives the same drain edge times to 0.001 ps. The cell and block figures are the title lines of the netlists that `python -m angler build` of this change wrote.

When Magic exits non-zero or writes no netlist, when the ports differ from the schematic's, when a port outside `rc_ignore` has no resistor, or when a label names no net of the netlist, the build prints the cell's name and the reason, removes any older netlist of that cell and goes on. Sign-off's pex then fails on that cell, while lvs still judges its layout. A planted fault that shorts `vf` to `vss` must reach lvs even where it stops this extraction.

Sign-off's pex read these netlists as follows in `signoff run` of this change:

| cell | resistors | wiring capacitance |
|---|---|---|
| `varactor_w2_l0p5_n1_d1` | 4 | 3.276 fF |
| `varactor_w2_l0p5_n2_d1` | 10 | 7.778 fF |
| `vco_stage` | 342 | 92.0 fF |
| `vco_stage_startup` | 356 | 104.3 fF |
| `vco_latch` | 223 | 50.7 fF |
| `vco_buffer` | 473 | 77.8 fF |
| `vco_bias` | 1282 | 46.9 fF |
| `vco` | 2514 | 736.0 fF |

Each varactor has about 285 ohm of gate contact on `vf`. At the 1 MHz of the `cv` bench this resistance changes nothing that the bench prints, so varactor_match and `c_half_ff` read the same on the R+C netlist as on the C-only one, to the last printed digit.

To try Magic's own R+C extraction again, for example after a Magic update, replace `extracted` by `parasitics = "rc"` on a cell in its sign-off configuration and run `signoff run signoff/NAME.toml --only pex`. A crash shows as a failed pex item of the cell.

## Planted faults

Each fault that the specification names is a patch under `tests/faults/` and a `[[fault]]` entry of the sign-off configuration of the part it tests. Sign-off applies the patch to a copy of the project, runs the entry's build there and requires the named check to fail, and every `signoff run` does this. A spec fault reruns only the benches of its row in the copy. The build commands are the project's incremental build, but in the copy every cell is drawn again, because each Tcl script holds the absolute path of its build folder (about 20 s a fault on six cores). In `signoff run signoff/vco.toml` of this change the four VCO faults took 824 s of wall time on three cores, while `make characterise` ran on five others. `tests/test_vco_faults.py` applies each VCO patch to a copy of the sources and writes every VCO cell's netlist and Tcl script there without Magic, so that a patch the design refuses shows before sign-off runs; it also checks that each patch says in its first line that it is a deliberate test bug, and that it changes only what it names.

| fault | patch | build | must fail | caught in the last run by |
|---|---|---|---|---|
| `poly_res_spacing` | the 8-unit string's pitch cut from 0.84 to 0.54 um in `designs/primitives.toml`, which leaves 0.19 um between units, with the new cell name carried into the sign-off configuration and the `units` bench | `python3 -m angler build` | `drc` | the kit's KLayout deck, poly.2 (0.21 um), at 9 places |
| `varactor_half_width` | the VCO's varactor 3.5/0.5 to 1.75/0.5 in `designs/vco.toml`, nothing else re-sized | `python3 -m angler build` (the varactor, the stages, the block and their R+C netlists) | `spec:kf_low` | kf_low: 5.531 MHz/V at ss_1v62_m40_rtemp, 5.531 to 7.525 MHz/V over the four corners of that run (the design reads 11.31 MHz/V at least) |
| `vc_mirror_shrunk` | the bias chain's coarse pfet on `vc` 8/0.5 to 1/0.5 in `designs/vco.toml` | `python3 -m angler build` (the bias and the block) | `spec:band_high` | band_high: 0 MHz at ss_1v62, where the ring did not run, 0 to 268.8 MHz over the four corners of that run |
| `vf_short` | a metal 3 strap across the gap from the `vf` line to the `vss` line in `angler/blocks/vco.py` | `python3 -m angler layout vco` | `lvs` | lvs of `vco`: "the ports vss and vf are shorted (that net is the substrate's)" |
| `guard_ring_removed` | the p-tap ring's placement left out of `angler/blocks/vco.py`, while `designs/vco.toml` still declares it | `python3 -m angler layout vco` | `make check-enclosure`, "outside the ptap ring" | the enclosure check, exit 2, with that line |

The varactor primitive takes widths down to 1 um, the kit generator's floor, so that the halved copy builds; `tests/test_varactor.py` holds the VCO's own varactor at 2 um or more and on the 0.02 um grid (R18). The coarse device of `vc_mirror_shrunk` is the first round width that loses 120 MHz at ss_1v62: in a copy of the extracted block's netlist with the device scaled, code 0 at `vf` = 0.5 V read 142.6 MHz at 2/0.5 and 113.1 MHz at 1/0.5 (the drawn design reads 176.1 MHz).

## LEF abstract

The VCO is handed over as a macro. When `make` draws `vco`, Magic writes `build/lef/vco.lef` from the same layout (`lef write -hide`: the five pins on their metal 3 straps, every other shape under obstructions). `make lef` copies it into `lef/vco.lef` for a commit, and `make` never writes into `lef/` (R7). Sign-off's `lef` check reads `lef/vco.lef` against the layout (size 65.91 by 124.48 um, 5 pins, no metal outside a pin or obstruction in this change's run), and its `rebuilt` check compares `lef/*.lef` with `build/lef/*.lef`, so a layout change without `make lef` fails CI. `tests/test_clean_make.py` runs `make` on a clean clone of the repository and finds every tracked file unchanged and the built LEF equal to the committed one.

## Duplicate-cell check

No cell is drawn twice. `python -m angler check-duplicates GDS ...` (`make check-duplicates` over every GDS in `build/gds/`, which `make check` runs) merges each cell's shapes, its subcells' included, layer by layer, moves them so that the lower left corner of the cell's box lies at the origin, and fails where two cells of one GDS then cover the same area on every layer under different names. Labels are not compared and do not move a cell's box, and a cell without shapes is left out. In this change it read every built GDS, 42 drawn cells in `vco.gds` among them, and found no two alike. `tests/test_duplicates.py` builds two equal cells under two names at different offsets (which fail, in both orders), the same pair with one shape moved by 10 nm (which passes), two cells alike but for their labels, one of them far outside the shapes (which fail), and a missing, a text and a truncated GDS (which fail).

## Tests

`make test` runs pytest. Some tests read what sign-off leaves under `build/signoff/`, so `make check` runs sign-off first. The enclosure check's cases are built by `tests/cases/enclosure_cases.py` into a temporary folder at test time. A case that the check gets wrong stays in as an expected failure and is listed in `tests/MISSES.rst`.

## Design review

`doc/design_review.rst` holds the findings of the reviews of the architecture, their fixes and the test or run that covers each.
