# Angler

Angler is a layout-primitive library for sky130A and, built from it, the oscillator and coarse-control DAC of a SAW gas-sensor readout. Each primitive is a Python class that draws one cell through a Magic 8.3 Tcl script with the kit's own device generators, renders the cell's SPICE netlist from a Jinja2 template and reports the cell's bounding-box area. One parameter set gives one cell name, so a block that uses a primitive twice places the same cell.

This release holds the current mirror with dummies, the pseudo-differential pair, the varactor pair, the resistor string, the MIM array, the two guard rings, and the schematic of the VCO with its sizing script and its frequency, supply, duty, start-up, pushing and mismatch benches. The VCO layout and the DAC are not built yet, and each stands on the pending list (`signoff/pending`).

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

The 1/0.15 nfet and 2/0.15 pfet cells are the switch sizes of the VCO stage, and the 8/0.5 pfet and 4/0.5 nfet cells its sources and sinks.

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
| `w` | width of each device in um (along y, as the kit draws it), 2 um or more so that halving it is a real change |
| `l` | length of each device in um, 0.36 um or more, where the generator keeps the gate pad on the gate |
| `devices` | devices in each half |
| `dummies` | dummy devices at each end |

W and L must lie on the 0.01 um grid. The row read from right to left is the same row with a and b exchanged, and the well stripes, gate bar and ports follow that symmetry, so the two halves see the same wiring except that the `b` rail lies one rail pitch lower. The generator's well covers the gate pad poly by only 15 nm, so the primitive draws each well again up to 0.15 um past the poly (varac.5).

Magic's extraction puts the third pin of each varactor on the substrate, not on the well, so the schematic does the same (`XC2 vf a vss sky130_fd_pr__cap_var_lvt w=2.0 l=0.5`). The model places only 0.15 fF on that pin. A dummy has all three pins on `vss` and is dropped by LVS on both sides.

| cell | W/L | devices per half | dummies per end | area | one half at tt, extracted |
|---|---|---|---|---|---|
| `varactor_w2_l0p5_n1_d1` | 2/0.5 | 1 | 1 | 91.87 um2 | 9.65 fF |
| `varactor_w2_l0p5_n2_d1` | 2/0.5 | 2 | 1 | 133.78 um2 | 19.36 fF |

The one-device cell is the VCO stage load.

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

The VCO is a four-stage pseudo-differential ring. Each stage has two current-starved sides, one per output, and the last stage is cross-wired to the first. Its schematic is built from the library's cells, so it is the one that the layout matches. `designs/vco.toml` holds every parameter, and `make` writes the whole schematic to `build/spice/vco.spice`. The two stage cells are laid out and signed off standing alone.

The VCO as a whole is not laid out yet. Until it is, sign-off judges every VCO row on `build/spice/vco_rc_stages.spice`, which `make` writes: the schematic with each stage subcircuit replaced by that stage's R+C netlist from `build/rc/`, and one capacitor of the route estimate on each of the eight ring nets (see Layout of the stages). It is named as the schematic of `vco` in `signoff/vco.toml`, so the rows show as `ROW/schematic` items, and the extracted rows stand on the pending list. The writer fails, and `make` with it, where a stage's R+C netlist is missing or its ports differ in name or order from the schematic's. The route capacitors are ideal elements that stand in for wiring not yet drawn, and they leave with the top cell.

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
| `vco_stage` | per side a pfet source on `vbp` and an nfet sink on `vbn` (each pair one `diffpair` cell with joined sources), the switching pairs (`diffpair_p_w2_l0p15_f1_ab_d1`, `diffpair_n_w1_l0p15_f1_ab_d1`), a `varactor` cell with its gate on `vf` and a well on each output, a `mimarray` cell with one group on each output, and a weak cross-coupled inverter pair |
| `vco_stage_startup` | the same, with a series nfet pair from `outa` to `vss` gated by both outputs, on only while both are high, and an off dummy pair on `outb` (R9) |
| `vco_bias` | a pfet on `vc` with a res_xhigh_po source degeneration, a res_xhigh_po floor from `vdd` into the `vbn` diode, the nfet mirror that turns the current into the `vbp` diode, and the pfet mirror cell with both halves as diodes |
| `vco_latch` | nfet stacks that pull `qb` low and pfet stacks that pull `q` high while `a` is high and `b` low, the mirror image for the opposite case, and a weak keeper that holds `q` while the two inputs are equal (R12) |
| `vco_buffer` | the latch and two inverters to `out` |
| `vco` | the bias, stages 1 to 4 (start-up pairs on stages 1 and 2), the buffer on stage 4, and a latch on each other stage as a dummy load |

The committed sizes (W/L in um, a side):

| device | size | device | size |
|---|---|---|---|
| source | 8/0.5 pfet | switch | 2/0.15 pfet, 1/0.15 nfet |
| sink | 4/0.5 nfet | cross-coupled pair | 0.42/1 pfet and nfet |
| varactor | 2/0.5 cap_var_lvt, one a side | fixed load | one 2.6 x 2.6 um cap_mim_m3_1 unit |
| start-up pair | 4/0.15 nfet, two in series | coarse device | 8/0.5 pfet, body on its source |
| degeneration | one 0.35 x 0.8 um res_xhigh_po unit | floor | seven 0.35 x 2 um units |
| bias mirrors | 2/0.5 at 1:1, nfet and pfet | DAC span | n_bottom = 0, n_total = 128 |
| latch stacks | 1/0.15 nfet, 3/0.15 pfet | output inverters | 0.84/1.68 and 2.52/6.3 (nfet/pfet, L 0.15) |

The stage devices are twice the bias diodes, so each side carries 1.5 times the bias current on both edges. Both edges are current limited, so the period follows the charge that a node takes over its whole swing and K_F stays close to constant over `vf` (R2).

The start-up pair pulls `outa` low only while both outputs of its stage are high. One of its gates is the output that it pulls, so it weakens as that output falls. A long, narrow pair (0.42/1) and a 1/0.15 pair held `outa` of stage 1 near 1.0 V against the 8/0.5 source at code 0, and the ring stayed in its common-mode latch state at all three CI corners. The 4/0.15 pair leaves it within 10 ns. In normal operation the two outputs of a stage cross between 0.59 and 0.88 V (tt, code 36), where the pair conducts a little, which moves the 140 MHz point by about one code.

The latch drives `q` and `qb` both ways. With nfet stacks alone, each rising edge of `q` waited for the keeper, and the buffer bench read 44.8 to 48.1 % at `out`. The pfet stacks and the stronger pfet of the last inverter bring it to within 0.5 % of 50 %.

### Sizing

`python -m angler size vco` sizes the VCO by C·V/I at the 15 process and supply corners and at the crossings `ss_1v62_m40`, `ff_1v98_85` and `ff_1v62_85`. At each corner one ngspice run (single-threaded) sweeps the bias chain over `vc` with a replica source and sink held at mid-rail, sweeps each switch alone, measures the charge that each output of both stage variants takes from each rail to mid-rail and over the whole swing with its bias off and its real loads in place, and reads one MIM unit. The varactor's charge over the swing comes from the committed C-V table (`doc/varactor_cv.csv`), which holds tt, ss and ff: sf takes the ss curve and fs the ff curve, as the table's `curve` column says. The fixed load of each stage's outputs is its MIM units and its wiring: the mean of its two ring nets as `designs/vco.toml` gives them (output, next input and route estimate, below). Each output delay is then the time that the net current of its side takes to bring the charge from the rail to mid-rail while the input ramps, where each side carries the lesser of its starved current and what its switch passes at the input's level. Eight delays make a period.

The resistors are ideal elements in the sizing run, set from the kit's units. Away from 27 C the script scales them by the model card's tc1 and tc2 for the res_xhigh_po body, because the library that sign-off loads holds them at their 27 C value (R15), and the table gives the factor it applied.

The table gives f at code 0 (`vf` = 0.5 V) and code 63 (`vf` = 1.3 V), the codes nearest 120, 140 and 160 MHz at `vf` = 0.9 V, the least and greatest K_F over every 0.1 V step at those codes, the least ratio of fine range to coarse step over the in-band codes (which must be at least 1.3), the supply current at the 140 MHz code, and the least side current at code 63 over the current of one cross-coupled device at full drive. Below it come the spread of the code-0 frequency over the corners and sigma(K_F)/K_F from the varactor's mismatch terms, averaged over the eight nodes. The script writes its proposal to `build/sizing/vco.toml`, never to `designs/`: the floor, the MIM units and the DAC span that centre K_F nearest 15 MHz/V at tt and give the band rows their greatest least margin over all 18 corners. `--check` lists where `designs/vco.toml` departs from it.

`python -m angler size vco --check` on the committed design, with the wiring of the present stage cells, gave (f in MHz, K_F in MHz/V, I140 in uA):

```
corner       curve      R  f0 0.5V f63 1.3V codes 120/140/160  K_F min..max fine/step  I140 uA  latch
tt_1v62      tt     1.000    119.6     15.7             0/0/0    4.1..5.9         nan    319.8   0.19
tt_1v80      tt     1.000    155.5     18.2            15/7/0    4.0..6.6        1.57    425.3   0.20
tt_1v98      tt     1.000    185.6     22.6          25/18/11    3.9..6.0        1.22    485.7   0.24
ss_1v62      ss     1.000    105.1     14.0             0/0/0    3.6..4.6         nan    279.9   0.20
ss_1v80      ss     1.000    138.1     16.4             9/0/0    3.9..5.2        1.70    411.1   0.21
ss_1v98      ss     1.000    166.4     20.3           20/12/3    3.5..5.4        1.23    472.7   0.25
ff_1v62      ff     1.000    135.8     17.6             7/0/0    4.4..7.5        2.17    369.8   0.20
ff_1v80      ff     1.000    174.2     20.4           20/13/5    4.1..7.7        1.39    444.3   0.21
ff_1v98      ff     1.000    205.9     25.3          29/23/16    3.9..6.8        1.13    512.6   0.25
sf_1v62      ss     1.000    113.3     18.2             0/0/0    3.9..5.0         nan    304.6   0.21
sf_1v80      ss     1.000    151.7     19.9            13/5/0    4.0..5.8        1.38    432.3   0.21
sf_1v98      ss     1.000    185.3     22.6          24/17/10    3.4..5.4        1.05    495.9   0.23
fs_1v62      ff     1.000    122.4     13.4             0/0/0    4.3..6.7         nan    327.9   0.18
fs_1v80      ff     1.000    155.4     17.1            17/8/0    4.0..7.4        1.68    424.8   0.20
fs_1v98      ff     1.000    182.9     23.6          26/19/11    3.9..6.8        1.32    479.8   0.27
ss_1v62_m40  ss     1.188     78.9      9.3             0/0/0    2.7..3.5         nan    212.2   0.10
ff_1v98_85   ff     0.875    218.5     38.4          36/31/25    4.0..6.6        1.07    524.1   0.49
ff_1v62_85   ff     0.875    153.6     23.0            17/8/0    4.5..8.3        1.87    395.3   0.33
code-0 frequency spread over the corners: 2.77 (78.9 to 218.5 MHz)
sigma(K_F)/K_F from the varactor mismatch terms: 6.4 %
R: resistor factor applied for temperature; curve: C-V table column used; latch: least side current at code 63 over the cross-coupled device current
tt_1v80 K_F steps at code 15 (120 MHz):   5.0   5.2   5.2   5.2   5.1   4.8   4.5   4.0
tt_1v80 K_F steps at code 7 (140 MHz):   5.8   6.0   6.0   6.0   5.9   5.6   5.2   4.7
tt_1v80 K_F steps at code 0 (160 MHz):   6.3   6.6   6.6   6.6   6.5   6.2   5.7   5.2
ss_1v62 K_F steps at code 0 (120 MHz):   4.0   4.4   4.6   4.6   4.6   4.4   4.0   3.6
ss_1v62 K_F steps at code 0 (140 MHz):   4.0   4.4   4.6   4.6   4.6   4.4   4.0   3.6
ss_1v62 K_F steps at code 0 (160 MHz):   4.0   4.4   4.6   4.6   4.6   4.4   4.0   3.6
ff_1v98 K_F steps at code 29 (120 MHz):   5.0   5.0   5.0   5.0   4.8   4.6   4.2   3.9
ff_1v98 K_F steps at code 23 (140 MHz):   5.8   5.8   5.8   5.8   5.6   5.4   4.9   4.6
ff_1v98 K_F steps at code 16 (160 MHz):   6.7   6.8   6.7   6.7   6.5   6.2   5.8   5.3
wrote build/sizing/vco.toml
n_total: designs/vco.toml holds 128, the sizing proposes 64
mim_units: designs/vco.toml holds 1, the sizing proposes 0
floor_units: designs/vco.toml holds 7, the sizing proposes 2
```

With about 54 to 65 fF of wiring on each ring net the ring cannot reach 160 MHz at ss or at 1.62 V, and K_F lies near 4 to 8 MHz/V everywhere, so the proposal (no MIM unit, two floor units, n_total = 64) only scores the band margins and is not taken. The stage is drawn again for less wiring before the design is re-centred.

The sizing script and sign-off's run of the VCO with its extracted stages agree at tt within 17 % (152.9 against 130.3 MHz at code 0, `vf` = 0.9 V, and 6.46 against 5.60 MHz/V for the step from 0.9 V), and at ff_1v98 within 2 % in f and 10 % in K_F. The step from 0.5 V at tt reads 35 % high (6.33 against 4.70 MHz/V), the listed miss `sizing_kf_at_low_vf`. `tests/test_vco_sizing.py` holds these at 25 % against sign-off's own run, which `make check` makes first (R27). On the schematic, before the wiring was counted, the script read K_F up to 27 % low at ff_1v98; sign-off no longer runs the schematic.

### Benches

The three benches are sign-off commands (`python -m angler.measure.vco_bench reach|band|tune`), because `band` and `tune` choose their second pass from their first. Each pass is one transient in which `vc` and `vf` step (1 ns edges) through a list of codes and levels, starting from a set differential state, with 100 fF on `out`. `vc` is set to the level that the DAC will give at each code. Every frequency is the mean interval between interpolated rising crossings of vdd/2 at `out` in a fixed window, and a window with fewer than five rising crossings reads 0 MHz (R13), which is a measured result, not a failed measure. The window of each step of a full pass holds five periods and a half of margin at the slowest frequency that the step can take, so a ring slower than that reads 0 and fails its row rather than passing it. Any ngspice error fails the pass, except that a run stopped by an overflow of cap_var_lvt's cosh is made once more with the largest time step halved to 0.05 ns. One of 300 mismatch samples at tt needed that (sample 292 of `make mc`), and the second run went through. The decks use gear integration, allow 100 Newton iterations a time point (`itl4`) and put 10 GOhm from every node to ground (`rshunt`, under 0.2 nA a node), because at ff, near code 0, the default settings drove the cap_var_lvt model's cosh out of range and the inner node of the degeneration resistor to a timestep too small under sign-off's ngspice settings.

| bench | passes | figures |
|---|---|---|
| `reach` | code 0 at `vf` = 0.5 V, then code 63 at 1.3 V in a 275 ns window (five crossings down to 20 MHz) | `f_high_mhz`, `f_low_mhz` |
| `band` | a short pass of every code at 0.5 V with windows of two crossings at 100 MHz, 1.3 V on the codes that read between 160 and 220 MHz, then both codes of every adjacent pair whose joint span meets 120 to 160 MHz in full (R14) | `overlap_mhz`, the least f(k+1, 0.5 V) - f(k, 1.3 V) over those pairs |
| `tune` | the shared locating passes, then 0.5 to 1.3 V in 0.1 V steps at the codes nearest 120, 140 and 160 MHz | `kf_min_mhz_per_v`, `kf_max_mhz_per_v`, `monotonic`, the three codes |
| `supply` | the three band codes at 0.9 V, each for ten periods and a half of margin | `idd_ua` at the 140 MHz code, `duty_min_pct`, `duty_max_pct`, and ngspice's own `meas` reading of the duty of `out` and of `a4` sliced at 0.3 vdd in the 140 MHz window |
| `startup` | code 0 and the code nearest 120 MHz at `vf` = 1.3 V, each from the all-zero ramp (`uic`, supply, `vc` and `vf` rising together over 20 ns) and from both phases of the latch state (`.ic`), 100 ns each, and 280 ns where the ring did not settle | `t_start_ns`, `t_latch_ns`, the worst code and phase |
| `pushing` | the 140 MHz code at 0.9 V with the supply at 1.7 V, then 1.9 V, `vc` following it, in windows of five crossings down to 40 MHz | `mhz_per_v`, f at each supply |
| `kfmc` | one run a mismatch sample: the nominal 140 MHz code (located once with mismatch switched off) at `vf` = 0.5, 0.9 and 1.3 V | `kf_avg_mhz_per_v`, (f(0.5 V) - f(1.3 V)) / 0.8 V, and `duty_min_pct`, `duty_max_pct` over the three windows |

The codes nearest 120, 140 and 160 MHz come from two short passes at `vf` = 0.9 V, every fourth code and then the codes around each target. The first bench of a sign-off run to need them at a corner writes them to `build/signoff/vco/spec/located/`, under a digest of the header, the netlist and the DAC levels, and the others read them, so the passes run once a corner (and once for all the mismatch samples). Each bench's `cpu_s` counts only its own runs.

A start-up time runs from the end of the ramp, or from the start of the run for the latch state, to the first rising crossing of vdd/2 at `out` after which every period lies within 5 % of the settled period, which is the mean of the last four, with at least four periods after it. This is never earlier than the row's own wording (four periods), and a glitch late in the run moves it past the glitch. A ring that has not settled after 280 ns reads 280 ns, above the limit. The duty is the time above vdd/2 over the whole periods of a window, and a stopped output reads 0 or 100 %.

The buffer-only bench (`python -m angler.measure.vco_buffer`, or `make buffer`) drives the latch and inverters of the schematic with two 140 MHz square waves half a period apart, 100 fF on `out`, in three shapes: slow rise (T/4) and fast fall (0.1 ns), fast rise and slow fall, and equal slopes of T/4 that cross at mid-rail, so that the inputs overlap high (R1, R12). `tests/test_vco_buffer.py` runs it at the three CI corners and requires 50 % within 1 point in every case.

`make mc SAMPLES=300` runs the `kfmc` bench over 300 fixed-seed samples at tt outside CI (`signoff sim`, on the schematic until the VCO is laid out) and writes the K_F mean, its sigma with n - 1, sigma/mean and the duty range to `build/mc/summary.md`.

Note that the band bench reads f(1.3 V) from f(0.5 V) at codes outside 160 to 220 MHz at 0.5 V, which holds where tuning falls with `vf`, so a code whose fine range exceeds 60 MHz outside that window could be left out of the pairs. A code that runs at 0.5 V and reads 0 at 1.3 V in the full pass fails the bench, since it would raise the overlap. A ring whose short pass holds no pair of codes that meets the band also fails the bench, and the message gives the highest and lowest readings of the short pass with their codes.

### Results

Sign-off judges `vco` on the VCO with its extracted stages and the route estimate (above). The table gives each row on that netlist, from the `.ci/run` of this change on a clean clone held to two cores, beside the schematic, from `signoff run signoff/vco.toml` of the change that added the supply and start-up benches (repeated on the change that laid out the stages, with the same figures). Both ran under sign-off's ngspice settings (its `.spiceinit`).

| row | limit | schematic tt | ss_1v62 | ff_1v98 | extracted stages tt | ss_1v62 | ff_1v98 |
|---|---|---|---|---|---|---|---|
| band_high (MHz) | at least 160 | 339.0 | 212.0 | 489.3 | 0 (132.5) | 0 (86.0) | 185.7 |
| band_low (MHz) | 1 to 120 | 34.2 | 24.6 | 51.8 | 0 (15.1) | 0 (11.1) | 22.6 |
| band_overlap (MHz) | at least 0 | 3.59 | 4.57 | 2.79 | 2.49 | no pair | 1.06 |
| kf_low (MHz/V) | at least 8 | 9.38 | 9.96 | 10.08 | 4.69 | 2.82 | 4.76 |
| kf_high (MHz/V) | at most 30 | 18.64 | 17.55 | 18.37 | 6.10 | 3.94 | 7.33 |
| idd (uA) | at most 400, tt | 217.7 | (196.6) | (275.8) | 411.9 | (247.3) | (489.7) |
| duty_low (%) | at least 45 | 49.65 | 49.47 | 49.75 | 49.82 | 49.79 | 49.65 |
| duty_high (%) | at most 55 | 49.81 | 49.52 | 49.96 | 49.91 | 49.79 | 49.76 |
| startup (ns) | at most 200 | 7.98 | 7.98 | 6.78 | 3.51 | 9.38 | 2.72 |
| startup_latch (ns) | at most 200 | 5.18 | 9.91 | 4.60 | 7.22 | 22.75 | 5.63 |
| pushing (MHz/V), stretch | at most 50 | 337.1 | 348.2 | 262.6 | 164.8 | 146.5 | 181.4 |
| kf_spread, stretch, 30 samples | at most 5 % | 4.71 % | | | 6.04 % | | |
| codes nearest 120, 140, 160 MHz | | 39, 36, 32 | 23, 19, 14 | 50, 47, 45 | 8, 0, 0 | 0, 0, 0 | 29, 22, 14 |

On the VCO with its extracted stages band_high, band_low, band_overlap, kf_low and idd are missed, and they stand on the pending list under their locked rows (`vco:spec:ROW*`) with these figures. kf_high, the duty rows, startup and startup_latch are met and held. The reach bench reads 0 MHz where the ring runs slower than its window allows for (150 MHz at code 0, 20 MHz at code 63), and the figures in brackets are from one reach pass of the same netlist with longer windows (1375 ns at code 63), run outside CI. At ss_1v62 no code reaches 120 MHz, so the band bench finds no pair and fails with the short pass's readings (85.5 MHz at most). The 20 MHz window of code 63 makes band_low fail at tt and ss_1v62 where the ring in fact meets it, the listed miss `slow_code_63`. The supply current at ss and ff is printed by the bench and judged only at tt.

On the schematic the least margins were 2.79 MHz of overlap at ff_1v98, 17 % on kf_low at tt and 38 % on kf_high at tt. The worst start-up was from the latch state at code 0 at ss_1v62 (phase 0), on both netlists. The pushing windows hold five crossings down to 40 MHz. On the schematic f moves from 103.4 to 170.8 MHz at tt between 1.7 and 1.9 V, because `vc` follows the supply, so the coarse device's gate drive, vdd (1 - k/128), grows with it. The stretch row is far out of reach with a ratiometric `vc` and a pfet coarse device.

Over sign-off's 30 fixed-seed samples at tt on the schematic, K_F at the nominal 140 MHz code (36) had a mean of 13.79 MHz/V and a sigma of 0.649 MHz/V, 4.71 % of the mean (kf_spread, at most 5 %), and the duty at `out` ranged from 48.53 to 50.83 %. `make mc SAMPLES=300` on the same design gave a mean of 13.85 MHz/V and a sigma of 1.113 MHz/V, 8.04 % of the mean (10.61 to 16.97 MHz/V), and a duty from 47.75 to 51.67 %. The first 30 of those samples are sign-off's and give 4.71 % again, so the stretch row was met over 30 samples by the draw and missed over 300. The sizing script's estimate from the varactor's mismatch terms alone is 6.4 %. Sample 292 stopped on cap_var_lvt's cosh and went through on its second run. On the VCO with its extracted stages the 30 samples read 6.04 % and a duty from 48.92 to 51.38 %.

The buffer-only bench read (% at `out`, `tests/test_vco_buffer.py`):

| input | tt | ss_1v62 | ff_1v98 |
|---|---|---|---|
| slow rise, fast fall | 50.12 | 49.54 | 50.30 |
| fast rise, slow fall | 49.82 | 49.72 | 50.05 |
| equal slopes, crossing at mid-rail | 50.08 | 49.97 | 50.19 |

Two figures were read a second way, in `tests/test_vco_sizing.py` against sign-off's own run. The supply current at tt, 411.9 uA at 130.3 MHz on the VCO with its extracted stages, against 423.6 uA from the sizing run's node charges, wiring included, times f plus its bias branches (217.7 against 225.8 uA on the schematic). The duty of `out` in the 140 MHz window against ngspice's `meas` of the same run, 49.913 against 49.912 % at tt, and the duty of `a4` sliced at 0.3 vdd, 54.455 against 54.455 %. The test holds them at 20 % and 0.05 points.

The crossings below were run on the schematic, before sign-off moved to the VCO with its extracted stages, and are not run again until the compact stage is re-centred. The reach bench was run once outside CI at the long form's crossings (`signoff sim` with the long-form limits), and at three of them also with the kit's ngspice library (`libs.tech/ngspice`), which applies the res_xhigh_po temperature terms that the library loaded by sign-off drops (R15). Figures in MHz:

| crossing | band_high, sign-off's library | with the kit's ngspice library | sizing script | band_low, sign-off's library | with the kit's ngspice library | sizing script |
|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 182.2 | 175.0 | 182.0 | 20.9 | 26.0 | 20.0 |
| ff, 1.98 V, 85 C, low passives | 478.4 | 529.8 | 480.5 | 78.4 | 85.9 | 83.5 |
| ff, 1.62 V, 85 C, low passives | 326.7 | 360.3 | 350.3 | 40.4 | 44.5 | 49.7 |
| ss, 1.8 V, low passives | 353.3 | | | 46.7 | | |
| ff, 1.8 V, high passives | 311.1 | | | 24.7 | | |

Every figure meets band_high and band_low. With n_total = 144, code 63 had read 127.9 MHz at ff, 1.98 V, 85 C with the kit's ngspice library (118.1 MHz with sign-off's), which is why the span was moved.

The ngspice CPU time and the simulated time of each bench at each corner, printed by the benches as `cpu_s` and `simulated_ns` (one thread a run). The schematic figures are from the sign-off run named above, which other simulation jobs shared on an eight-core machine. The figures of the VCO with its extracted stages are from the `.ci/run` of this change, held to two cores with `taskset` and with nothing else running.

| bench | schematic tt | ss_1v62 | ff_1v98 | extracted stages tt | ss_1v62 | ff_1v98 |
|---|---|---|---|---|---|---|
| `reach` | 14.2 s, 347 ns | 11.7 s, 347 ns | 17.6 s, 347 ns | 20.3 s, 347 ns | 19.6 s, 347 ns | 24.4 s, 347 ns |
| `band` | 181.3 s, 2834 ns | 175.8 s, 3450 ns | 237.0 s, 2570 ns | 273.4 s, 2976 ns | failed | 498.5 s, 4069 ns |
| `tune` (with the locating passes) | 128.9 s, 2140 ns | 104.9 s, 2115 ns | 154.1 s, 2125 ns | 159.5 s, 1671 ns | 104.9 s, 1258 ns | 283.6 s, 2200 ns |
| `supply` | 18.7 s, 324 ns | 15.3 s, 318 ns | 23.9 s, 320 ns | 25.2 s, 236 ns | 15.5 s, 175 ns | 39.7 s, 322 ns |
| `startup` | 54.6 s, 640 ns | 37.2 s, 640 ns | 68.6 s, 640 ns | 74.6 s, 640 ns | 31.6 s, 320 ns | 91.9 s, 640 ns |
| `pushing` | 18.4 s, 294 ns | 21.3 s, 293 ns | 14.6 s, 293 ns | 40.8 s, 294 ns | 30.6 s, 303 ns | 34.9 s, 293 ns |
| `kfmc`, 30 samples | 398.7 s, 5737 ns | | | 907.6 s, 5938 ns | | |

On the schematic that is about 1680 s of CPU for 26 us of transient, and on the VCO with its extracted stages about 2680 s for 22 us, the band bench at ss_1v62 not counted. Per simulated ns the extracted stages cost 1.4 to 2.2 times the schematic. The `.ci/run` of this change took 1604 s on a clean clone held to two cores, of which the VCO's sign-off benches took 1308 s and the unit tests 199 s.

### Layout of the stages

Each stage variant is one cell, drawn by `angler/blocks/stage.py` from the library's cells at their signed-off sizes. Stages 1 and 2 of the schematic place `vco_stage_startup`, and stages 3 and 4 place `vco_stage`.

| cell | size | area | devices | R+C netlist |
|---|---|---|---|---|
| `vco_stage` | 24.64 x 79.60 um | 1961.2 um2 | 36 | 83 nodes, 246 resistors |
| `vco_stage_startup` | 24.64 x 79.60 um | 1961.2 um2 | 40 | 95 nodes, 250 resistors |

The cell is a column of guard-ringed rows with side a on the left. From the top down it holds the source pair (`diffpair_p_w8_l0p5_f1_ab_cs_d1`), the pfet switch pair (`diffpair_p_w2_l0p15_f1_ab_d1`), the cross-coupled pfets and nfets (0.42/1, each row in a ring of its own), the start-up row, the nfet switch pair (`diffpair_n_w1_l0p15_f1_ab_d1`), the sink pair (`diffpair_n_w4_l0p5_f1_ab_cs_d1`) and the varactor (`varactor_w2_l0p5_n1_d1`). The cross-coupled inverters and the start-up row are drawn by the block with the kit's device generators. The start-up row holds the series pair and its off dummy (four 4/0.15 nfets), and `vco_stage` leaves its place empty, so that both cells have one outline and one set of pins. The MIM load (`mimarray_w2p6_l2p6_r1_c2_d1_col`) lies over the sink pair and the varactor, with its bottom-plate sheet on `vss` and one top plate on each output.

The devices, wells, contacts, metal 3, MIM plates and metal 5 are mirror images about the vertical centre line. Metal 1, 2 and 4 are not, because the library pairs, the varactor and the cross-coupled rows put the rails of side a and side b at different heights, and the kit's MIM unit has its bottom-plate contact on one side. Where that moved the outputs' capacitance, the stage matches the two sides with extra metal: the MIM sheet reaches as far to the left as to the right, the tracks of each pair of nets run over the same span, and side a's body and `vss` rails are filled up to the spacing that side b's drain rails see. `tests/test_stage.py` records the remaining difference on each layer (211.6 um2 of metal 2 in `vco_stage`), and `tests/MISSES.rst` lists it.

The outputs, the switch inputs and the inner nets run on metal 3 in a channel on each side of the column. The buses `vbp`, `vbn` and `vf` cross the cell on metal 2 and reach both edges, `vdd` runs on the top band and `vss` on the bottom band.

| pin | layer | place |
|---|---|---|
| `outa`, `outb` | metal 3 | top edge, x = -10.25 and 10.25 um |
| `ina`, `inb` | metal 3 | top edge, x = -11.05 and 11.05 um |
| `vbp` | metal 2 | across the top, both edges |
| `vbn` | metal 2 | across the cell between the nfet switch pair and the sink pair, both edges |
| `vf` | metal 2 | across the cell between the sink pair and the varactor, both edges |
| `vdd` | metal 1 | top band |
| `vss` | metal 1 and 2 | bottom band |

Every input and output leaves at the top edge, so the stages are placed in one row in the order 1, 4, 2, 3 with the ring wired in a channel above them. No stage-to-stage connection then spans more than two stage pitches (24.64 um each).

`signoff run signoff/vco.toml` signs off each cell standing alone on the project's R+C netlist. In the run of this change lvs matched 36 and 40 devices with their nine pins, pex read 135.5 fF and 144.5 fF of wiring, and drc was clean in the kit's KLayout deck. Magic's full rules mark the four varactor gates with licon.16, as in the varactor cells, and that item stands on the pending list with a `tool:` row.

`make stage` (`python -m angler.measure.stage --out build/stage`) measures both stages at tt, with vdd = 1.8 V, `vf` = 0.9 V, `vbp` and `vbn` at the VCO schematic's bias for the code nearest 140 MHz (code 36, 0.553 V and 0.891 V), and both outputs and both inputs held at 0.9 V. Each of `ina`, `inb`, `outa` and `outb` in turn carries 1 V of AC at 100 kHz with every other port at AC ground. The port's capacitance is Im(I)/(2 pi f) of the current into its own source, and its coupling to each other port that of the current into that port's source. Every reading agrees with the one at 1 MHz within 0.5 % of the driven port. The inner nets are set by their labelled names (`.nodeset v(xstage.pa)` and so on), and a log that reports a node that does not exist, or an element line that ngspice could not read and left out, fails the run. The wiring is the extracted figure less the schematic's. In the run of this change:

| cell | port | schematic | extracted | wiring | hand sum to substrate |
|---|---|---|---|---|---|
| `vco_stage` | `ina` | 2.69 fF | 12.78 fF | 10.09 fF | 7.39 fF |
| `vco_stage` | `inb` | 2.69 fF | 12.95 fF | 10.26 fF | 7.51 fF |
| `vco_stage` | `outa` | 23.24 fF | 52.07 fF | 28.83 fF | 18.56 fF |
| `vco_stage` | `outb` | 23.24 fF | 52.48 fF | 29.24 fF | 18.62 fF |
| `vco_stage_startup` | `ina` | 2.69 fF | 12.75 fF | 10.06 fF | 7.39 fF |
| `vco_stage_startup` | `inb` | 2.69 fF | 12.93 fF | 10.24 fF | 7.51 fF |
| `vco_stage_startup` | `outa` | 26.61 fF | 60.44 fF | 33.83 fF | 21.99 fF |
| `vco_stage_startup` | `outb` | 30.99 fF | 65.73 fF | 34.74 fF | 22.28 fF |

The outputs of `vco_stage` lie 0.79 % apart, within the 2 % that `tests/test_stage_measure.py` requires. Those of `vco_stage_startup` lie 8.75 % apart, and 15 % apart on the schematic, because the start-up pair puts a gate on `outb` that its off dummy does not mirror. That case is listed in `tests/MISSES.rst`. The hand sum takes each wiring layer's area and edge length on the net from Magic's `.ext` node line, times the layer's capacitance to substrate per area and per length in the kit's Magic tech file (metal 3, for example, 12.37 aF/um2 and 40.99 aF/um). It holds no coupling to other nets, and it lies a factor of 1.55 below the wiring figure. Most of it is the edges of the metal 2 rails and of the metal 3 tracks, which run the height of the cell.

The couplings that matter in the ring are those between nets that swing against each other. As wiring, in fF, the mean of the two directions:

| cell | `outa`-`outb` | `outa`-`ina` | `outb`-`inb` | `ina`-`inb` | `outa`-`inb` |
|---|---|---|---|---|---|
| `vco_stage` | 2.00 | 4.27 | 4.25 | 0.13 | 0.10 |
| `vco_stage_startup` | 4.23 | 4.42 | 4.44 | 0.13 | 0.10 |

A ring net is one stage's output and the next stage's input (R23). A coupling to a net of the same stage that swings against the port (for `outa`, `outb` and `ina`; for `ina`, `inb` and `outa`) moves twice the charge of the same coupling to AC ground, so each port's figure in the ring is its wiring with those couplings counted once more. Couplings to `vdd`, `vss`, `vbp`, `vbn` and `vf` count once, as those nets are AC ground in the ring, and pairs of two of them are not measured. `designs/vco.toml` holds these port figures under `[wiring]`, and `make stage` fails where they lie more than 0.2 fF from the measured ones.

| cell | `ina` | `inb` | `outa` | `outb` |
|---|---|---|---|---|
| `vco_stage` | 14.49 fF | 14.64 fF | 35.10 fF | 35.49 fF |
| `vco_stage_startup` | 14.62 fF | 14.81 fF | 42.48 fF | 43.40 fF |

The route between stages is estimated for the floor plan that the top cell will draw (R24): the stages in the order 1, 4, 2, 3 along a row at their 24.64 um pitch, each ring net a 0.3 um metal 3 track in a channel above them. A hop spans one or two pitches plus 5 um of risers, and `designs/vco.toml` holds each hop's length under `[route]`. The estimate is the length times the kit's metal 3 capacitance to substrate per area and per edge (12.37 aF/um2 and 40.99 aF/um, both edges, 85.7 aF/um, read from the nominal extraction of `sky130A.tech`), times 1.55, the ratio of extracted to hand wiring of `vco_stage`'s `outa` (1.553 in the run of this change), which stands for the coupling that the hand sum leaves out. Each ring net then carries:

| net | output | next input | output (fF) | input (fF) | hop | route (fF) | net wiring (fF) |
|---|---|---|---|---|---|---|---|
| `a1` | x1 `outa` | x2 `ina` | 42.48 | 14.62 | 54.3 um | 7.21 | 64.31 |
| `b1` | x1 `outb` | x2 `inb` | 43.40 | 14.81 | 54.3 um | 7.21 | 65.42 |
| `a2` | x2 `outa` | x3 `ina` | 42.48 | 14.49 | 29.6 um | 3.93 | 60.90 |
| `b2` | x2 `outb` | x3 `inb` | 43.40 | 14.64 | 29.6 um | 3.93 | 61.98 |
| `a3` | x3 `outa` | x4 `ina` | 35.10 | 14.49 | 54.3 um | 7.21 | 56.80 |
| `b3` | x3 `outb` | x4 `inb` | 35.49 | 14.64 | 54.3 um | 7.21 | 57.35 |
| `a4` | x4 `outa` | x1 `inb` | 35.10 | 14.81 | 29.6 um | 3.93 | 53.84 |
| `b4` | x4 `outb` | x1 `ina` | 35.49 | 14.62 | 29.6 um | 3.93 | 54.04 |

That is 54 to 65 fF of wiring a net, against the 12 fF budget and a schematic net of about 26 fF. As a second opinion, `make stage` also runs the VCO at tt twice in one pass each: the schematic with an ideal capacitor of each net's wiring on that net, and the VCO with its extracted stages and the route estimate. In the run of this change the code nearest 140 MHz at `vf` = 0.9 V was code 0, so both points lie at code 0:

| code | `vf` | extracted stages | ideal capacitors | departure |
|---|---|---|---|---|
| 0 | 0.5 V | 132.50 MHz | 132.77 MHz | +0.2 % |
| 0 | 0.9 V | 130.29 MHz | 130.65 MHz | +0.3 % |

So the net figures, counted this way, account for what the extracted stages do to the ring, within the 10 % that `make stage` requires.

The same command runs a 200 ns transient of `vco_stage` on each netlist, `ina` and `inb` driven by complementary 140 MHz pulses with 100 ps edges and 10 fF on each output, on one ngspice thread. The extracted run took 1.31 times the schematic's analysis CPU time (4.69 s against 3.59 s, the least of three runs of each, 10365 time points both) in the run of this change, on a machine that other jobs shared. Earlier runs of the same decks gave 1.16 to 1.47. The extracted delays from an input edge to the output's mid-rail crossing are 1.86 to 1.88 times the schematic's, in proportion to the output capacitance with the 10 fF load.

![vco_stage, rendered from its GDS](doc/vco_stage.png)

The picture is written by `doc/render_stage.py` from `build/gds/vco_stage.gds`.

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
| `vco_stage` | 1647 nodes, 2583 resistors | 83 nodes, 246 resistors | |
| `vco_stage_startup` | 1663 nodes, 2597 resistors | 95 nodes, 250 resistors | |

In `tests/test_network.py` the reduced pair cell has the resistance of the raw network between each port and each device terminal of its net within 1e-6 %, and an 8 ns transient of the cell gives the same drain edge times to 0.001 ps. The stage figures are from `python -m angler build` of this change.

When Magic exits non-zero or writes no netlist, when the ports differ from the schematic's, when a port outside `rc_ignore` has no resistor, or when a label names no net of the netlist, the build prints the cell's name and the reason, removes any older netlist of that cell and goes on. Sign-off's pex then fails on that cell, while lvs still judges its layout. A planted fault that shorts `vf` to `vss` must reach lvs even where it stops this extraction.

Sign-off's pex read these netlists as follows in `signoff run` of this change:

| cell | resistors | wiring capacitance |
|---|---|---|
| `varactor_w2_l0p5_n1_d1` | 4 | 3.276 fF |
| `varactor_w2_l0p5_n2_d1` | 10 | 7.778 fF |
| `vco_stage` | 246 | 135.5 fF |
| `vco_stage_startup` | 250 | 144.5 fF |

Each varactor has about 285 ohm of gate contact on `vf`. At the 1 MHz of the `cv` bench this resistance changes nothing that the bench prints, so varactor_match and `c_half_ff` read the same on the R+C netlist as on the C-only one, to the last printed digit.

To try Magic's own R+C extraction again, for example after a Magic update, replace `extracted` by `parasitics = "rc"` on a cell in its sign-off configuration and run `signoff run signoff/NAME.toml --only pex`. A crash shows as a failed pex item of the cell.

## Planted faults

Each fault that the specification names is a patch under `tests/faults/` and a `[[fault]]` entry of the sign-off configuration of the part it tests. Sign-off applies the patch to a copy of the project, runs the entry's build there and requires the named check to fail, and every `signoff run` does this.

| fault | patch | must fail | caught in the last run by |
|---|---|---|---|
| `poly_res_spacing` | the 8-unit string's pitch cut from 0.84 to 0.54 um in `designs/primitives.toml`, which leaves 0.19 um between units, with the new cell name carried into the sign-off configuration and the `units` bench | `drc` | the kit's KLayout deck, poly.2 (0.21 um), at 9 places |

The other faults are added with the VCO and stand on the pending list.

## Tests

`make test` runs pytest. Some tests read what sign-off leaves under `build/signoff/`, so `make check` runs sign-off first. The enclosure check's cases are built by `tests/cases/enclosure_cases.py` into a temporary folder at test time. A case that the check gets wrong stays in as an expected failure and is listed in `tests/MISSES.rst`.

## Design review

`doc/design_review.rst` holds the findings of the reviews of the architecture, their fixes and the test or run that covers each.
