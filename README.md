# Angler

Angler is a layout-primitive library for sky130A and, built from it, the oscillator and coarse-control DAC of a SAW gas-sensor readout. Each primitive is a Python class that draws one cell through a Magic 8.3 Tcl script with the kit's own device generators, renders the cell's SPICE netlist from a Jinja2 template and reports the cell's bounding-box area. One parameter set gives one cell name, so a block that uses a primitive twice places the same cell.

This release holds the current mirror with dummies, the pseudo-differential pair, the varactor pair, the resistor string, the MIM array and the two guard rings. The VCO and the DAC are not built yet, and each stands on the pending list (`signoff/pending`).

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

`make` creates `.venv` and installs the package into it the first time, and again after a change to `pyproject.toml`. A cell is drawn again only when its Magic script or one of its subcells changed, so `make check` after `make` draws nothing. `make check` runs `signoff run signoff/primitives.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which `make check` prints at the end. `.ci/run` runs the same two commands from a clean clone, after installing the system packages it needs.

Other targets are `make bench` (rewrite the generated bench decks after a change to `designs/`), `make cv-table` (rewrite the varactor C-V table), `make check-enclosure` and `make clean`.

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

The 1/0.15 nfet and 2/0.15 pfet cells are the switch sizes of the VCO stage.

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

The unit figures are the mean group capacitance of the `caps` bench at tt, divided by the units in a group, from the last `make check` of this change. The kit model in the library that sign-off loads gives 19.85 fF for a 3 by 3 um unit at tt. The rest is wiring, most of it the top plate's metal 4 over the metal 3 sheet. The 3 by 3 um unit was chosen near the fixed load of 15 fF per ring node that the third feasibility sketch of the architecture assumed as an ideal capacitor.

### Guard ring

A guard ring is a closed band of tap, contacted through local interconnect to metal 1 all round, around an inner box. The p-tap ring has port `vss`. The n-well ring has port `vdd` and sits in an n-well that covers the ring and everything inside it, so a ring of this kind also gives PMOS devices their well. `angler.primitives.guardring.around(kind, box)` sizes a ring to any inner box, and the mirrors use it for their own rings. The standalone cells are `guardring_ptap_4x4_w0p6`, `guardring_ptap_12x6_w0p6`, `guardring_nwell_4x4_w0p6` and `guardring_nwell_12x6_w0p6`.

## VCO

The VCO is not built yet. Its rows stand on the pending list, and it will be built to these rules, which came out of the second review of the architecture (`doc/design_review.rst`, R9 to R11).

- The ring has a stable common-mode state (stages alternately both high and both low), which the weak cross-coupled pair cannot break. Two adjacent stages therefore each carry a start-up device, a series NMOS pair from one output to `vss` gated by both outputs of the stage, with an off dummy pair on the other output for equal loading. Start-up from the all-zero supply ramp and from both phases of the latch state must meet 200 ns at code 0 and at the code nearest 120 MHz.
- Every frequency is counted from `out` edges in a fixed window, and fewer than four edges read 0 MHz. band_low must lie between 1 and 120 MHz, so a stopped ring at code 63 fails. band_overlap takes every adjacent pair of codes whose joint span, f(k+1, 1.3 V) to f(k, 0.5 V), meets 120 to 160 MHz, so a stopped code inside the band gives a negative overlap, and a sweep that finds no such pair fails.
- The current floor and the DAC span are chosen at ff, 1.98 V, 85 C and low passives (long-form corner `ff_1v98_85`), where code 63 runs fastest. Note that ngspice does not apply the temperature coefficients of res_xhigh_po in the combined model library that sign-off loads (listed in `tests/MISSES.rst`), so the sizing applies the model card's tc1 and tc2 to the floor and degeneration resistors itself.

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

`signoff/primitives.toml` includes the locked limits `signoff/primitives.limits.toml`, which are copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .`. The mirrors, pairs, resistor strings and MIM arrays are extracted by sign-off with resistance and capacitance, and the rings with capacitance only. The varactors are signed off on the project's own R+C netlist, as described at the end of this section.

The `ratio` bench (`benches/ratio.sp`, written by `make bench` from the design files) feeds each mirror its reference current, holds the output drain at the reference drain voltage and prints the output current. `python -m angler.measure.ratio` then prints `error_pct`, the worst over the mirrors of |I_out / (ratio x I_ref) - 1| in percent, and `gain`, I_out / (ratio x I_ref) of the first mirror in the design file (the 2/0.5 nfet at 1:1). A unit test compares the 1:4 nfet against the hand figure of 4 x 5 uA = 20 uA on the schematic at tt, within 1 %.

The `match` bench (`benches/match.sp`, also written by `make bench`) sets the common gate voltage of each pair from a one-finger kit device carrying its share of the design current, and holds both drains at vdd/2 through 0 V sources. The sources and body sit on the rail. `python -m angler.measure.match` prints `error_pct`, the worst over the pairs of |I_a / I_b - 1| in percent, and `id_ua`, the side a current of the first pair in the design file (the 1/0.15 nfet). Sign-off notes the bias devices as kit devices that are in no layout. A unit test runs the kit device alone, at the gate and drain voltages of sign-off's tt run, and requires its current within 5 % of `id_ua` (20.59 uA alone against 20.09 uA extracted in the last `make check`, in the results below, where half the width gives 9.76 uA and gate and drain swapped give 32.08 uA).

The `cv` bench (`benches/cv.sp`, also written by `make bench`) holds the wells of each varactor at vdd/2, puts `vf` 0.9 V above them with an AC signal, and prints the capacitance of each half as Im(I)/(2 pi f) of the current into its well at 1 MHz. `python -m angler.measure.cv` then prints `error_pct`, the worst over the varactors of |C_a / C_b - 1| in percent, and `c_half_ff`, half a of the first varactor in the design file in fF. A unit test measures both halves of each extracted cell again from the charge of a slow 20 mV gate ramp at tt and must agree with the bench within 5 %. The same ramp with gate and well swapped reads about a quarter of the value, so a swapped or halved device fails it.

The `units` bench (`benches/units.sp`, also written by `make bench`) puts vdd across each resistor string from `tN` to `t0` and reads the string current in a 0 V source at the bottom. Each unit's resistance is the drop between its two ports over that current. `python -m angler.measure.units` prints `error_pct`, the worst over the strings of |R_unit / mean of its string - 1| in percent, `r_unit_kohm`, the mean unit of the first string in the design file (the 64-unit string), and `spread_pct`, the standard deviation of that string's units as a percent of their mean. Note that LVS does not compare resistor bodies, so this bench is what shows a unit that extracts differently. A unit test compares `r_unit_kohm` at tt with a hand calculation from the kit model's sheet resistance, head resistance and effective width at the drawn size, within 10 % (14.565 kOhm in sign-off against 14.539 kOhm by hand, where a 0.69 um unit would give 6.31 kOhm).

The `caps` bench (`benches/caps.sp`, also written by `make bench`) drives the bottom plate `b` of each MIM array with an AC signal and holds each top-plate group at vdd/2 through its own source. Every group is then at AC ground, so the current into its source reads only the capacitance between that group and `b`, as Im(I)/(2 pi f) at 1 MHz. `python -m angler.measure.caps` prints `error_pct`, the worst over the arrays and their groups of |C_group / mean of the array's groups - 1| in percent, and `c_unit_ff`, the mean group of the first array in the design file divided by its units per group, in fF. An array with one group has no mismatch to measure, so the deck generator and the post script both refuse it. A unit test compares `c_unit_ff` of sign-off's tt run with a hand figure for the unit size read from the built GDS, and requires agreement within 10 %. The area and perimeter terms of the kit's cap_mim_m3_1 model card at tt (2.00 fF/um2 and 0.19 fF/um) give 20.28 fF for the 3 by 3 um unit. Magic's extraction rules have no shield for the MIM layer, so they add the 2.61 um top plate's metal 4 area and fringe over metal 3 (84.03 aF/um2 and 70.52 aF/um, 1.31 fF) to every unit, and the hand figure includes that term. It comes to 21.59 fF, against 22.25 fF from the bench, so a doubled unit or a 2 um unit fails the test.

Results of the last `make check` of this change (every cell but the rings extracted with R and C, the varactors by the project's own extraction), as the worst cell of each bench in percent:

| corner | mirror ratio | pair match | varactor match | string units | MIM groups |
|---|---|---|---|---|---|
| tt | 0.011 | 0.010 | 0.0186 | 0.048 | 0.038 |
| ss, 1.62 V, high passives | 0.0095 | 0.0091 | 0.0206 | 0.043 | 0.032 |
| ff, 1.98 V, low passives | 0.0125 | 0.011 | 0.0169 | 0.053 | 0.044 |

The bounds are 2 % for the mirrors, 1 % for the pairs, varactors and MIM arrays, and 0.5 % for the strings. The worst cells were `mirror_p_w2_l0p5_f2_r1_d1`, `diffpair_n_w1_l0p15_f1_ab_d1`, `varactor_w2_l0p5_n2_d1` and `mimarray_w3_l3_r4_c4_d1_col` at every corner, and the 8-unit string at tt and the 64-unit string at ss and ff. In the 4 by 4 MIM array the two outer columns read about 0.05 fF more than the two inner ones. The named figures of the same run were:

| corner | `id_ua` | `c_half_ff` | `r_unit_kohm` | `c_unit_ff` |
|---|---|---|---|---|
| tt | 20.09 | 9.648 | 14.565 | 22.255 |
| ss, 1.62 V, high passives | 18.79 | 8.687 | 16.740 | 25.892 |
| ff, 1.98 V, low passives | 21.89 | 10.604 | 12.390 | 19.023 |

Two stretch rows are measured over 30 fixed-seed mismatch samples at tt and have no bound. `mirror_spread`, the sigma/mean of the mirror gain, read 6.1 %. `resstring_spread`, the standard deviation of the 64 units of one string as a percent of their mean, read 4.3 % to 6.4 % over the samples, close to the 5.5 % that the kit's body mismatch term for a 0.35/2 unit gives (4.64 %um over the square root of its area).

Signoff's LVS refuses a cell whose schematic holds no device, and a standalone guard ring has none, so the rings stand on the pending list with a `tool:` row. Their DRC and extraction pass, and a unit test checks that each ring's extracted netlist is one net on its one port, with no device. The enclosure check runs on them as well.

Magic's full DRC rules flag the gate of every cap_var_lvt as a tap without a contact (licon.16). The kit generator's own device gets the same mark, with or without its guard ring, and the kit's KLayout deck passes the cells. This check of sign-off therefore cannot serve the varactors, and it stands on the pending list with a `tool:` row. `tests/test_varactor.py` stands in and checks that every well contact strip holds a licon and that each licon.16 mark lies on a varactor gate.

### R+C extraction of the varactors

With `parasitics = "rc"`, Magic 8.3.629 dies with a segmentation fault (exit -11) in `extresist all` on the varactor cells. The fault lies in the `vss` net, which carries the substrate pin of every varactor. The varactors are therefore signed off on a netlist that the project extracts itself with `vss` left out of the resistance network, so `vss` carries no wiring resistance in these cells. Each varactor cell in `signoff/primitives.toml` names that netlist in its `extracted` key, and sign-off matches it against the schematic and requires at least half of the capacitance that its own Magic run finds. The VCO, which holds varactors and a substrate tap, is expected to need the same route.

A cell takes this route when its design entry names the nets to leave out:

```
rc_ignore = ["vss"]
```

After the layouts, `python -m angler build` (and so `make`) extracts every such cell whose layout changed and writes `build/rc/CELL.spice` with the schematic's port order. The Magic script, `build/rc/CELL/extract.tcl`, reads the cell's GDS and flattens it with the labels of placed cells kept under their plain names. It then runs `extract all`, `extresist all` without the ignored nets, and `ext2spice` with the resistance network. Magic's log is `build/rc/CELL/magic.txt`.

extresist also copies every coupling capacitor onto the substrate of both of its nets, while ext2spice keeps the coupling capacitor itself, so each coupling would count three times. The script sets these copies to zero before it writes the netlist, and the capacitors then equal those of a C-only extraction of the same cell, which a unit test checks. The capacitance of each net stays on its port node, and the resistance network runs from there to the device terminals.

When Magic exits non-zero or writes no netlist, when the ports differ from the schematic's, or when a port outside `rc_ignore` has no resistor, the build prints the cell's name and the reason, removes any older netlist of that cell and goes on. Sign-off's pex then fails on that cell, while lvs still judges its layout. A planted fault that shorts `vf` to `vss` must reach lvs even where it stops this extraction.

Sign-off's pex read these netlists as follows in the last `make check` of this change:

| cell | resistors | wiring capacitance |
|---|---|---|
| `varactor_w2_l0p5_n1_d1` | 78 | 3.276 fF |
| `varactor_w2_l0p5_n2_d1` | 158 | 7.778 fF |

Each device has about 285 ohm of gate contact on `vf`. At the 1 MHz of the `cv` bench this resistance changes nothing that the bench prints, so varactor_match and `c_half_ff` read the same on the R+C netlist as on the C-only one, to the last printed digit.

To try Magic's own R+C extraction again, for example after a Magic update, replace `extracted` by `parasitics = "rc"` on the two varactor cells in `signoff/primitives.toml` and run `signoff run signoff/primitives.toml --only pex`. A crash shows as a failed pex item of the cell.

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
