Design review
=============

Before any design work, the architecture of the VCO and DAC was worked through by reviewers who were given only the specification and the architecture, as the Design review of the plan records in its introduction. Each finding below is a case that they could show to fail, with its fix. No limit of the specification was changed by any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 16 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An SR latch that fires on the falling edges of the two ring outputs sees both inputs asserted while both outputs are low after each fall, so it follows one node. At tt and 140 MHz the output is high for 59 to 69 % of the period.
     - blocks duty_low and duty_high
     - A NOR latch set and reset by the rising edges of the two outputs, which are never high together and lie half a period apart.
     - Replaced by R12 of the third review. The buffer-only bench (``tests/test_vco_buffer.py``) drives the latch and inverters with slow rise and fast fall, fast rise and slow fall, and equal slopes crossing at mid-rail, and read 49.54 to 50.30 % at tt, ss_1v62 and ff_1v98 in this change. In the sign-off run of this change the duty rows read 49.47 to 49.96 % over the three band codes at the three CI corners on the schematic. The extracted items come with the VCO layout. In the sign-off run of the change that re-centred the VCO on the block's wiring the duty rows read 48.61 to 49.37 % over the same codes and corners on the extracted VCO, and 47.51 to 50.82 % over the 30 mismatch samples at tt.
   * - R2
     - With only the pull-up current limited, each 0.1 V step of K_F follows C(vf) - C(vf - 0.6 V) of cap_var_lvt, and the largest step is 31 times the smallest at tt and 85 times at ff, against the factor of 3.75 that 8 to 30 MHz/V allows.
     - blocks kf_low and kf_high
     - Both edges current limited with equal currents, so each step follows C(vf) - C(vf - vdd), which is nearly flat from 0.6 to 1.3 V. A stage that trips near 1.1 V is the fallback.
     - Built. Both edges of every side are current limited (a 12/0.5 pfet source and 6/0.5 nfet sink at 2.25 times the bias, 8/0.5 and 4/0.5 at 1.5 times before the VCO was re-centred on the block's wiring). ``tests/test_vco_sizing.py`` compares the sizing script's K_F steps from 0.5, 0.9 and 1.2 V with sign-off's schematic run at the 140 MHz code at tt and ff_1v98, within 25 %. In ``signoff run signoff/vco.toml`` of the change that drew the compact stage the kf rows held on the VCO with its extracted stages at all three CI corners, with every 0.1 V step at the three band codes between 12.27 and 22.75 MHz/V. The sizing script's steps at ff_1v98 were 29 to 31 % low there; at tt they lay within 19 %. On the extracted VCO of the change that laid the block out whole the steps at ff_1v98 lie within 20 % and those at tt 30 to 62 % high (the listed miss ``sizing_on_block_wiring``). The next change entered the block's route and closed that miss. In the sign-off run of the change that re-centred the VCO on the block's wiring the kf rows read 10.19 to 17.58 MHz/V on the extracted VCO at the three CI corners; the sizing script's steps lay within 22 % at tt and 30.5 to 32.1 % low at ff_1v98 (the listed miss ``sizing_kf_at_ff``).
   * - R3
     - Ratiometric DAC levels put code 63 near 0.5 V at ss and 1.62 V, where the ring stops. band_low finds no edge, the failed measure voids the run, and the other band rows fall with it.
     - blocks the band rows at ss_1v62
     - A current floor in the bias chain keeps the ring running. Frequency is counted in a fixed window and reads 0 MHz for fewer than four edges, as a result and not a failed measure, and a sweep waits a start-up time after a stopped code.
     - Built. A floor of seven 0.35 x 2 um res_xhigh_po units into the vbn diode keeps the ring running, and a frequency reads 0 MHz below five rising crossings (R13). ``tests/test_vco_measure.py`` reads 0 on a flat waveform and on four crossings. In the sign-off run of the change that added the supply and start-up benches code 63 at vf = 1.3 V ran at 24.6 MHz at ss_1v62, 34.2 MHz at tt and 51.8 MHz at ff_1v98. On the extracted VCO, in the sign-off run of the change that re-centred the VCO on the block's wiring, it ran at 25.4, 35.8 and 54.2 MHz; on the extracted VCO of the change before, with the 8/0.5 source, the reach bench read 0 at ss_1v62.
   * - R4
     - Halving the varactor width removes only about 10 % of the node load, so K_F falls to about 0.55 of its value, and a design with a least K_F of 15.5 MHz/V ends at 8.5 MHz/V. A 1.5 um varactor cannot be halved, because the generator raises 0.75 um to 1 um.
     - blocks the faults check
     - Varactors at least 2 um wide, and a least K_F of 14 MHz/V or less at some CI corner, which a K_F centred near 15 MHz/V gives.
     - Built. The committed varactor is one 3/0.5 device a side and the least K_F of the extracted VCO is 10.19 MHz/V (ff_1v98) in the change that re-centred it on the block's wiring. The ``varactor_half_width`` fault (``tests/faults/varactor_half_width.patch``, 1.5/0.5, nothing else re-sized) is caught by spec:kf_low: in a trial of the fault alone on the same design, kf_low read 5.687 MHz/V at ff_1v98, 3 values from 5.687 to 5.776 MHz/V over the CI corners, about 0.55 of the design's, as the finding expected. In ``signoff run signoff/vco.toml`` of the change that added the VCO's faults, on the same design, it read 5.708 MHz/V at ff_1v98 (5.708 to 5.776 MHz/V over the three corners).
   * - R5
     - The code-0 frequency spreads by a factor near 3 between ss at -40 C and ff at 1.98 V (res_xhigh_po 1.61, MIM 1.35, coarse overdrive up to 1.58), which makes the coarse step at ff near 5.8 MHz against a budget of 3.84 MHz.
     - costs margin on band_overlap at ff
     - The fine range at each in-band code must be at least 1.3 times the coarse step at every corner, which needs K_F near 9.5 MHz/V or more in band at ff. The sizing script reports the spread.
     - Partly built. ``python -m angler size vco`` prints the least fine range over coarse step at each corner and the spread of the code-0 frequency over all 18 corners. In the sign-off run of the change that added the supply and start-up benches band_overlap read 3.59 MHz at tt, 4.57 MHz at ss_1v62 and 2.79 MHz at ff_1v98 on the schematic, with the DAC span at n_total = 128. The sizing script gives a least fine range over coarse step of 1.17 at sf_1v98 and 1.25 at ss_1v98, under the 1.3 of this fix, at long-form corners that CI does not run. The long form is still to be run. In the sign-off run of the change that re-centred the VCO on the block's wiring band_overlap read 4.45 MHz at tt, 5.83 MHz at ss_1v62 and 3.24 MHz at ff_1v98 on the extracted VCO, and code 0 spread from 176.1 MHz (ss_1v62) to 345.1 MHz (ff_1v98) over the three CI corners, a factor of 1.96; the sizing script of that change gives a least fine range over coarse step of 1.21 (sf_1v98) and a code-0 spread of 2.43 over its 18 corners (README, VCO section, Sizing and Results).
   * - R6
     - Full 64-code sweeps at two vf values and three corners, K_F, start-up, 30 samples and two spec faults add up to 39 us of transient, 72 CPU minutes on a schematic and several times that on an RC netlist.
     - blocks the 60 min CI limit
     - A short pass locates the band and only the codes that meet it are measured, the mismatch rows share one set of runs, and band_high and band_low sit in a two-point reach bench. The budget is 15 us of extracted transient per CI run.
     - Partly built. The band bench locates the band with a short pass and measures only the pairs that it selects, reach holds two points, and each bench steps vc and vf inside one transient a pass. The codes that the supply, start-up, pushing and mismatch benches need are located once a corner and shared through a file. On the schematic the VCO benches of one sign-off took about 1680 s of ngspice CPU for 26 us of transient, 30 mismatch samples included, with other jobs on the machine (the README's VCO section, for the change that added the supply and start-up benches). CI's time for that change is in its closing note. That is already more than the 15 us budget for the extracted VCO, so the speed work is still open. The primitives alone take 66 s of CI (``.ci/run`` on a clean clone of the change that added the pair and the varactor, with an empty HOME, held to two cores with taskset). With ``vco`` judged on the VCO with its extracted stages, its benches took about 2680 s of ngspice CPU for 22 us of transient, and the ``.ci/run`` of the change that made it took 1604 s on two cores (README, VCO section, Results). On the extracted VCO of the change that laid the block out whole, the benches took about 4240 s of ngspice CPU for 28 us of transient on six shared cores, 1.96 times the VCO with its extracted stages, and that change's ``.ci/run`` took 3126 s on two cores while other runs shared the machine; ``reach`` at tt took 2.58 times the schematic's CPU time (35.9 against 13.9 s for 347 ns). A design with four times the bias current in the stages (band_high attempt 2, README, VCO section, Results) took 5445 s and was not committed for that reason. The change that re-centred the VCO on the block's wiring set ngspice's KLU solver in every VCO bench deck (``.options klu``), which took ``reach`` at tt from 35.9 to 18.7 s on the same netlist with the same readings to 0.001 MHz. In the sign-off run of the change that re-centred the VCO on the block's wiring, with the 12/0.5 source and 6/0.5 sink, the benches took about 1960 s of ngspice CPU for 27.3 us of transient on six cores, and the spec group 368 s of wall time; ``reach`` at tt took 1.16 times the schematic's CPU time (18.0 against 15.5 s for 347 ns, where the schematic runs at 732.0 MHz against 258.9 MHz). That change's ``.ci/run`` time is in its closing note. No parasitic is left out of the extraction for speed.
   * - R7
     - ``make`` wrote Magic's LEF over the committed one, so the rebuilt check compared a file with itself, and rewrote the committed VCO design with the sizing script's proposal.
     - blocks vco:rebuilt and dac:rebuilt
     - Magic writes ``build/lef/``, ``make lef`` copies into ``lef/`` for a commit, and the sizing script writes under ``build/`` with a ``--check`` mode.
     - Partly built. ``make`` writes only under ``build/``, and the generated bench decks and the C-V table are rewritten only by ``make bench`` and ``make cv-table``, with tests that the committed files are current. Magic writes ``build/lef/vco.lef`` when ``make`` draws ``vco``, ``make lef`` copies it into ``lef/``, and ``signoff/vco.toml`` has a ``[[rebuilt]]`` entry comparing ``lef/*.lef`` with ``build/lef/*.lef`` and names ``lef/vco.lef`` for the lef check. ``tests/test_clean_make.py`` runs ``make`` on a clean clone and finds every tracked file unchanged and the built LEF equal to the committed one. The DAC's rebuilt check comes with its LEF.
   * - R8
     - A 2/0.36 varactor on each node gives about 8 % sigma/mean of K_F after averaging over eight nodes, and 5 % needs about 11 fF of swing per node, which puts the ring near 240 to 490 uA against the 400 uA row.
     - costs margin on the kf_spread stretch row
     - None to the limits. The sizing script predicts sigma(K_F), the binding current row comes first, and the stretch row is reported with its best figure.
     - Partly built. The sizing script gives sigma(K_F)/K_F from the varactor's mismatch terms: 6.4 % for one 2/0.5 device a node over eight nodes (``tests/test_vco_sizing.py`` checks the figure by hand), above the 5 % stretch row. Over sign-off's 30 fixed-seed samples at tt (the kfmc bench, with every device's mismatch) the row read 4.71 % (mean 13.79 MHz/V, sigma 0.649 MHz/V) in the change that added the mismatch run. ``make mc SAMPLES=300`` of the same design read 8.04 % (mean 13.85 MHz/V, sigma 1.113 MHz/V), and its first 30 samples are sign-off's, so the row is met over 30 samples by the draw and the finding stands.

Second review
-------------

A second reading of the architecture and the specification, without simulation, found three more faults (Design review of the plan, Second review). The architecture and the locked limits were changed for each. Of the three cases, only the resistor temperature behaviour behind R11 was simulated here, and that run found the simulator fault noted in its row. The VCO is not built yet, so each rule stands in the VCO section of the README and each case stays on the pending list under the locked rows that now carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 16 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - Stages alternately both high and both low form a common-mode state that four inversions hold, and the cross-wiring only swaps equal signals. The weak cross-coupled pair is the only device against it and loses at every code. The all-zero ramp starts in common mode, and the code nearest 120 MHz, where the pair is relatively strongest, was the only one tried.
     - blocks startup; a ring that never starts could ship
     - A start-up device on each of two adjacent stages: a series NMOS pair from one output to vss, gated by both outputs, with an off dummy on the other output. Start-up from the all-zero ramp and from both phases of the latch state is binding at code 0 and at the code nearest 120 MHz.
     - Built on the schematic. The plan's long, narrow pair (0.42/1) and a 1/0.15 pair held the latch state at code 0 at tt, ss_1v62 and ff_1v98 (stage 1's outputs at 1.51 and 1.65 V at tt with 0.42/1), because one of the pair's gates is the output that it pulls, so it weakens as that output falls. A 4/0.15 pair leaves the state, and in the sign-off run of the change that added the start-up bench startup read at most 7.98 ns and startup_latch at most 9.91 ns (ss_1v62, code 0, phase 0) on the schematic at the three CI corners, against 200 ns. An input-sensing start-up was tried instead and dropped (S1, below). ``tests/test_vco_supply_measure.py`` holds the start-up measurement on rings that settle late, never, after a glitch and just past 200 ns. The extracted items and the long form stay pending. On the extracted VCO, in the sign-off run of the change that re-centred the VCO on the block's wiring, startup read at most 15.62 ns (ss_1v62) and startup_latch at most 17.53 ns (ss_1v62, code 0, phase 0), and both rows are met and off the pending list; the long form stays pending.
   * - R10
     - At ss and 1.62 V code k tunes from 138 to 126 MHz and every later code is stopped. Code 63 read 0 MHz and passed band_low, and the pair k, k+1 was left out of band_overlap, so 120 to 126 MHz was lost with every row met. A running code k+1 at 106 to 118 MHz hides the same hole.
     - blocks band_low and band_overlap
     - band_low has a lower bound of 1 MHz. band_overlap takes every adjacent pair whose joint span, f(k+1, 1.3 V) to f(k, 0.5 V), meets 120 to 160 MHz, and a sweep with no such pair fails.
     - Built. ``tests/test_vco_measure.py`` and ``tests/test_vco_bench.py`` fail a stopped code inside the band, a code that steps past it and a sweep that never meets it, and in the sign-off run of this change band_low (28.9 to 90.1 MHz) and band_overlap (4.44 to 5.87 MHz) held on the schematic at the three CI corners. On the extracted VCO, in the sign-off run of the change that re-centred the VCO on the block's wiring, band_low read 25.4 to 54.2 MHz and band_overlap 3.24 to 5.83 MHz at the three CI corners.
   * - R11
     - The current floor is a res_xhigh_po from vdd, so code 63 runs fastest at ff, 1.98 V, low passives and 85 C, a corner that the long form did not hold. A design at 110 MHz there at 27 C moves near 129 MHz at 85 C.
     - blocks band_low over the specified range
     - The long form has the crossing ``ff_1v98_85``, and the floor resistor and the DAC span are chosen there. Note that ngspice 45 leaves res_xhigh_po of the combined model library, which sign-off loads, unchanged from 27 to 85 C (125 204 and 125 190 ohm for 0.35 x 20 um), because it drops the tc1 and tc2 that the library gives on a ``.model`` card, while the card gives a 12.5 % fall at low passives. The kit's ngspice library, which gives them on the instance, reads 105 802 and 97 760 ohm (7.6 % down). The sizing must therefore apply the card's coefficients at that corner, since the simulated corner alone would pass a design that fails.
     - Partly built. A reach run at ``ff_1v98_85`` with the kit's ngspice library, which applies the temperature terms, read 127.9 MHz at code 63 with n_total = 144 (118.1 MHz with sign-off's library), so the span was moved to 128, after which it read 85.9 MHz (78.4 MHz with sign-off's library, 83.5 MHz by the sizing script). The long-form band_low row (``vco_pvt:spec:band_low*``) is still to be run. The simulator's behaviour is the listed miss ``res_xhigh_po_follows_temperature`` (``tests/test_kit_models.py``).

Third review
------------

One reviewer who had no part in the architecture read the statement of work, the locked short-form specification, the architecture, the earlier findings and the next three work items, and looked for faults between the parts: at limits, errors and mode changes (Design review of the plan, Third review). Five faults were shown, each was checked against the architecture and found true, and the architecture and the work items were changed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 16 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - With equal currents on both edges the two outputs of a stage ramp together and cross near mid-rail, so both are high for about 0.2 ns around each crossing. The NOR latch of R1 then follows one node sliced at 0.7 V and is high for 44.4 % of the period at tt and 140 MHz.
     - blocks duty_low and duty_high
     - The buffer latch is set while one output is high and the other low, reset in the opposite case, and holds while the two are equal. Each transition falls at the later crossing of its pair, and the two are half a period apart.
     - Built in the schematic as ``vco_latch``. With nfet set and reset stacks on a weak keeper alone, each rising edge of ``q`` waited for the keeper, and the buffer-only bench read 44.80 to 48.11 % at the three CI corners. Pfet stacks now drive ``q`` high while a is high and b low, and ``qb`` in the mirror case, so both edges of both nodes are driven. The buffer-only bench (``tests/test_vco_buffer.py``) read 49.54 to 50.30 % for the three input cases at the three CI corners, and the duty rows 49.47 to 49.96 % on the schematic in the sign-off run of the change that added them. On the extracted VCO, in the sign-off run of the change that re-centred the VCO on the block's wiring, the duty rows read 48.61 to 49.37 %.
   * - R13
     - A 0.1 V step of K_F at 140 MHz moves f by 1.5 MHz. Counting edges over three periods reads 0 or 233 MHz/V, and a period timed from mixed edges moves by 0.8 % at 52 % duty.
     - blocks kf_low and kf_high on a good ring
     - Every frequency is the mean interval between interpolated rising crossings of vdd/2 at ``out`` in a fixed window, and fewer than five rising crossings read 0 MHz.
     - ``tests/test_vco_measure.py``: waves of 140.0 and 138.5 MHz at nine phase pairs and 52 % duty give 15 MHz/V within 2 %, and counting edges in the same window gives 0 or 250 MHz/V. The tune bench measures every step this way.
   * - R14
     - The band bench's short pass re-measured only codes whose own span met the band, so code k+1 of R10's case (106 to 118 MHz) was dropped and 118 to 126 MHz went uncovered with every row met.
     - a hole in 120 to 160 MHz could pass
     - The short pass selects pairs, and both codes of every pair whose joint span meets the band are measured in full.
     - ``tests/test_vco_measure.py`` (R14's case through ``select_pairs``, overlap -8 MHz) and ``tests/test_vco_bench.py`` (the band bench on a stand-in ring with a stopped code, a step past the band and a code that cannot be read at 1.3 V).
   * - R15
     - The combined library that sign-off loads holds res_xhigh_po at its 27 C value. At ss, 1.62 V and -40 C the floor and degeneration resistors are 9 to 17 % higher on silicon, so a design at 170 MHz there in simulation makes 145 to 156 MHz.
     - band_high could pass in simulation and miss on silicon
     - The sizing script applies the model card's tc1 and tc2 at every corner away from 27 C (``ss_1v62_m40``, ``ff_1v98_85``, ``ff_1v62_85``).
     - ``python -m angler size vco`` prints the factor it applied at each corner, and ``tests/test_vco_sizing.py`` checks it against a hand calculation from the card. A reach run at ``ss_1v62_m40`` read 182.2 MHz at code 0 with sign-off's library, 175.0 MHz with the kit's ngspice library and 182.0 MHz by the sizing script (README, VCO section), all above 160 MHz. The long-form rows are still to be run. Those runs were of an earlier design on the schematic. On the extracted VCO of the sign-off run of the change that re-centred the VCO on the block's wiring the sizing script gives 176.6 MHz at ``ss_1v62_m40``, and sign-off's ss_1v62 at 27 C read 176.1 MHz; the crossing itself was not run on the extracted VCO.
   * - R16
     - A strap from ``vf`` to ``vss`` merges the two nets. The project's R+C step then either leaves ``vf`` without a resistor or runs extresist on the net of every varactor's substrate pin, and stops the build, which sign-off counts as no catch.
     - vf_short counts as no catch
     - A failed R+C extraction is reported with the cell's name and leaves no netlist, but never stops the layout and schematic build.
     - ``tests/test_rc.py`` (a failed extraction leaves the other cells built). The ``vf_short`` fault (``tests/faults/vf_short.patch``, a metal 3 strap from the ``vf`` line to the ``vss`` line in the VCO's layout generator) is caught by lvs: in a trial of the fault, the copy's build drew every cell and wrote every schematic, the R+C step of ``vco`` failed (Magic died on SIGSEGV on the merged net) and left the other cells' netlists, and lvs of ``vco`` read "the ports vss and vf are shorted (that net is the substrate's)". In ``signoff run signoff/vco.toml`` of the change that added the VCO's faults lvs caught it again with the same message.

Fourth review
-------------

One reviewer who had no part in the plan read the statement of work, the locked specification, the plan with its layout section, the earlier findings and the drafts of the layout work items, and ran short Magic and ngspice cases on the signed-off primitive cells (Design review of the plan, Fourth review). Five faults were shown, and the plan and the work items were changed. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 16 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - Two signed-off pair cells placed in one cell. ``flatten -dotoplabels`` drops the placed cells' labels, the drain and source nets get Magic's generated names, and extresist replaces each of them whole (``killnode``), which the route refused. Labels in the top cell did not help, because ``port makeall`` made each of them a port and the port list must equal the schematic's. A bench that sets an inner node then meets "IC on non-existent node".
     - blocks pex of every stage cell and of ``vco``
     - The layout labels every net that the schematic names, under sign-off's flat name. The route keeps the schematic's ports as ports and every other top-cell label as a named inner net, and writes a net that extresist replaces whole as its network, hung on a node of the net's own name. In a cell that holds varactors every net is labelled, because Magic crashed in extresist on an unlabelled varactor well.
     - ``tests/test_rc.py`` on a composite of the 1/0.15 nfet and 2/0.15 pfet pair cells, with one drain net labelled ``oa`` and the other left without a label. The route keeps the ten ports in the schematic's order and ``oa`` as a named inner net, the unlabelled net keeps Magic's generated name (``a_28_n131#``) with its network, and every net's capacitance equals that of a C-only run of the same cell (identical capacitor lists, 1 % bar). With the ``killnode`` mending taken out of the script, the unlabelled net's network has no node of the net's name and the test fails. Both stage cells extract with their inner nets ``pa``, ``pb``, ``na`` and ``nb`` (and ``startmid`` and ``dummymid``) named, and pass lvs and pex in ``signoff run signoff/vco.toml`` of this change. On the extracted stage, ``python -m angler.measure.stage`` sets the inner nets by their labelled names (``v(xstage.pa)`` and the others) with no "non-existent node" line in any log, which would fail the run.
   * - R18
     - The varactor_half_width copy halves the VCO's 2/0.5 varactor to 1 um, and the varactor primitive refuses a width below 2 um, so the copy's build stops before anything is drawn.
     - the fault counts as no catch
     - The primitive accepts the kit generator's floor of 1 um, and a unit test holds the committed varactor at 2 um or more and on the 0.02 um grid.
     - Built. The varactor primitive takes widths down to 1 um and refuses 0.98 um (``tests/test_varactor.py``), which also holds the VCO's committed varactor at 2 um or more and on the 0.02 um grid and builds its half (1.5 um). ``tests/test_vco_faults.py`` writes the netlists and Tcl of the patched copy without Magic, and the fault's copy built and was caught (R4).
   * - R19
     - The 2/0.15 pfet pair cell, eight instances toggled at 140 MHz for 200 ns. Magic's raw network has 736 resistors, and the route wrote it as it was. Analysis took 2.1 s on the schematic, 11.6 s on sign-off's reduced netlist and 73.1 s on the project's, 35 times the schematic, which puts the 15 us CI budget of extracted transient over five CPU hours.
     - breaks the 60 min CI limit
     - The route eliminates, exactly and before it writes the netlist, every inner node that carries only resistors, lowest degree first, and passes over a node whose elimination would add more than twice the resistors it removes.
     - ``tests/test_network.py``: the raw netlist of ``diffpair_p_w2_l0p15_f1_ab_d1`` (477 nodes, 736 resistors) reduces to 25 nodes and 48 resistors, against sign-off's own 50 and 183. The resistance between each port and each device terminal of its net equals the raw network's within 2e-7 %, an 8 ns transient gives the same drain edges to 0.001 ps, and the network with every reduced resistor doubled moves them by more than 1 ps. The stage cells reduce from 1647 nodes and 2583 resistors to 83 and 246, and from 1663 and 2597 to 95 and 250. A 200 ns transient of ``vco_stage`` took 1.16 times the schematic's CPU time on its reduced netlist (README, VCO section, Layout of the stages).
   * - R20
     - Declaring the n-well ring of ``vco`` for the enclosure check puts every nfet, varactor, resistor and MIM unit outside it, so the check fails a good layout.
     - blocks ``make check`` and the guard_ring_removed fault
     - ``vco`` declares its p-tap block ring only, and the guard_ring_removed fault expects the "outside the ptap ring" line.
     - Built: ``designs/vco.toml`` declares the p-tap ring of ``vco`` only, and ``make check-enclosure`` on the block of the change that laid the VCO out whole read "vco: ptap ring closed around 205 devices"; ``tests/test_vco_top.py`` checks that the same block without its ring fails with the "outside the ptap ring" line. The n-well ring round the PMOS region is not drawn, because every cell interleaves pfet and nfet rows (README, Layout of the block). The fault comes with the VCO faults. The ``guard_ring_removed`` fault (``tests/faults/guard_ring_removed.patch``, the ring's placement left out of the generator) runs ``make check-enclosure`` on the copy, which exited 2 with the "outside the ptap ring" line in a trial of the fault. In ``signoff run signoff/vco.toml`` of the change that added the VCO's faults the command again exited 2 with that line.
   * - R21
     - A draft work item asked for an own bench of ``vco.area_um2`` and a test against Magic's box, a figure that sign-off takes from the layout itself.
     - a test of what sign-off checks
     - Dropped from the work item. The area row reads sign-off's figure, and ``python -m angler area`` prints each cell.
     - The area row: 8004.9 um2 against at most 12 000 um2 in ``signoff run signoff/vco.toml`` of the change that laid the VCO out whole, and 8202.6 um2 in the change that re-centred it on the block's wiring (stages 3 um taller for the 12/0.5 source and 6/0.5 sink), and ``python -m angler area`` prints the block and each of its cells.

Start-up from the stage inputs
------------------------------

The plan's start-up pair held the latch state at code 0 on the schematic (R9). Before the pair was widened, an input-sensing start-up was tried on the schematic in its place: a NOR2 of the stage's two inputs (pfets 0.84/0.15 in series, nfets 0.42/0.15 in parallel) driving a 1/0.15 nfet from ``outa`` to ``vss``, with an off dummy on ``outb``, on stages 1 and 2. Its gate does not fall with the output that it pulls, so it left the latch state in both phases within 15 ns at every CI corner. The plan changed with it was given to a reviewer who had only the specification and that plan. The reviewer worked the cases with single-device tables from the kit's ngspice library and a Python model of the ring at the fourth sketch's sizes, not with the schematic, and found the same fault that the schematic run showed (S1): the inputs of a stage cross below mid-rail, and the NOR's threshold lies at 0.62 to above 1.0 V over the corners, so it fires at the crossings in the lower part of the band. The reviewer's other findings follow from it: the duty of a stage that carries the device falls to 33 to 45 % (which the buffer on stage 4 does not see), a 5 % imbalance between source and sink moves the firing point into the band, and a firing NOR keeps a ring running below the cross-coupled latch limit, which band_low would not catch. The proposed fix, a NOR output that rises slowly and falls quickly, was not simulated here. Two of the reviewer's bench points apply to the series pair as well and are not built: a start-up run should also show that the ring settles at the frequency and duty of a differential start, so that a wrong mode cannot pass, and the third-harmonic and two-edge common-mode starts are not run. In the reviewer's model neither wrong mode held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 16 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The two inputs of a stage do not cross at mid-rail. With the NOR start-up in place they crossed between 0.55 and 0.74 V at tt (code 36, ``vf`` = 0.5 V), below the NOR's threshold, so at stage 2 its output reached 1.8 V in normal operation and the pull-down fought the rising edges of ``outa``. The K_F steps at the 160 MHz code at tt read 6.78 and 7.28 MHz/V from 0.5 and 0.6 V and 13 to 17 MHz/V above, so kf_low failed (sign-off run of the trial, on the schematic).
     - blocks kf_low; the NOR start-up is not usable
     - Dropped. The plan's series pair stays, widened to 4/0.15 (R9), and the architecture is unchanged.
     - The kf rows and the startup and startup_latch rows in every sign-off run of the VCO.

Fifth review
------------

The stage cells were signed off with about 29 fF of wiring on each output, and a ring of those extracted cells read 140.9, 91.3 and 197.3 MHz at code 0 at tt, ss_1v62 and ff_1v98, against 339.0, 212.0 and 489.3 MHz on the schematic (Design review of the plan, Fifth review). One reviewer who had no part in the plan then read the statement of work, the plan, the earlier findings, the project as built and the draft work item for the re-centring, ran an AC case on the extracted stage and a second sign-off configuration through ``signoff sim``, and showed five more faults. The plan and the work items were changed. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 16 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - ``vco_stage`` is one column of library cells, each in its own ring, with its inputs and outputs on metal 3 tracks to the far edge. A ring of the extracted stages runs at 0.42 to 0.43 of the schematic's code-0 frequency and at about a quarter of its K_F, and with equal currents neither the current nor the code restores K_F over f.
     - blocks kf_low and band_high after extraction
     - The stage is drawn again with short output nets, within 12 fF of wiring a ring net, and re-centred on what is left.
     - Built in the change after this review's: the compact stage, one column of rows tapped by strips with the output devices next to each other and the ring nets on short metal 3 tracks at the centre, 645.2 um2 a stage against 1961.2 um2. ``make stage`` of that change gave 18.2 to 27.4 fF of wiring a ring net, route included, against 54 to 65 fF; the 12 fF target is missed, and the README (Layout of the stages) says what limits it. In ``signoff run signoff/vco.toml`` of that change, on the VCO with its extracted stages and the route estimate, every VCO row but area and model_error was met at tt, ss_1v62 and ff_1v98, code 0 reading 261.5, 176.7 and 351.4 MHz and the least K_F step 12.27 MHz/V (ff_1v98) (README, VCO section, Results). On the extracted VCO of the change that laid the block out whole, code 0 read 205.4, 138.0 and 277.0 MHz at the three corners, so band_high misses at ss_1v62 until the design is re-centred on the block's wiring (README, VCO section, Results). The change that re-centred it widened the stage's source and sink to 12/0.5 and 6/0.5 (680.3 um2 a stage), and in the sign-off run of the change that re-centred the VCO on the block's wiring code 0 read 258.9, 176.1 and 345.1 MHz, so band_high is met with 16.1 MHz to spare at ss_1v62.
   * - R23
     - A ring net is one stage's output and the next stage's input. The AC run of the extracted stage read 12.78 fF on ``ina`` against 2.69 fF on the schematic, and 4.97 fF from ``outa`` to ``ina``, so a net carries about 39 fF of wiring and not the 28.8 fF of the output alone, and a coupling to a net that swings against it counts once where it acts about twice.
     - the wiring target cannot tell a good stage from a bad one
     - The stage measurement reports inputs and outputs and the couplings between ports, and each net's wiring as output, next input and route, with antiphase couplings counted twice. ``designs/vco.toml`` holds a figure for each port of each stage variant.
     - ``make stage`` of this change gave 54 to 65 fF a ring net, route included (README, Layout of the stages). ``tests/test_stage_measure.py``: a stand-in stage with 3 fF more on ``ina`` reads 3 fF more on exactly the four nets that an ``ina`` takes (a1, a2, a3 and the cross-wired b4), a hand stage of known capacitors reads every port and coupling within 1 %, and a missing or garbled stage netlist fails. As a second opinion the schematic with an ideal capacitor of each net's figure ran within 0.3 % of the VCO with its extracted stages at code 0 at tt.
   * - R24
     - Metal 3 over substrate is about 86 aF per um of a 0.3 um track, so a two-pitch hop adds about 6.5 fF at the stage's ratio of extracted to hand wiring. On a re-centred net of 22 to 26 fF that takes band_high at ss_1v62 and overlap at ff_1v98 away once the top cell is drawn.
     - band_high at ss and band_overlap at ff fail once the top cell is drawn
     - The VCO with its extracted stages carries an estimate of each hop's route on its ring nets, from the planned floor plan, the kit's capacitance per area and edge and the measured ratio. The estimate is compared once with the extracted top cell.
     - Built: ``designs/vco.toml`` holds each hop's length (54.3 um for two pitches, 29.6 um for one), the estimate reads the kit's figures from ``sky130A.tech`` (``tests/test_vco_block.py`` checks it by hand at 85.7 aF/um times 1.55), and each ring net of ``build/spice/vco_rc_stages.spice`` carries 7.21 or 3.93 fF. The change that laid the VCO out whole compared it with the block (README, Layout of the block, from ``python -m angler.measure.route``): the block's route is 13.1 to 19.9 fF a ring net against the estimate's 2.39 to 4.06 fF, and its net wiring 34.4 to 40.3 fF against 18.2 to 27.4 fF, 42 to 94 % more, because the estimate held no wiring for the latch and buffer inputs (8.9 to 12.8 fF a net) and the drawn routes are 24.5 to 41.0 um long against 16.7 to 28.4 um planned. In that change's sign-off run band_high read 138.0 MHz at ss_1v62, the failure that this finding foresaw. The route in the block did not move with the taller stages of the next change (13.1 to 19.9 fF a net, ``[extracted] route`` of ``designs/vco.toml``), and in the sign-off run of the change that re-centred the VCO on the block's wiring band_high read 176.1 MHz at ss_1v62 and band_overlap 3.24 MHz at ff_1v98.
   * - R25
     - The work item for the extracted rows named only the MIM load and the currents as knobs. With the MIM load at zero and the route lowering K_F, neither can restore kf_low, because the current moves f and not K_F over f.
     - kf_low cannot be restored there
     - The work item was filed again with the varactor (devices or width) and the stage wiring as knobs, and K_F is centred near 15 MHz/V after the route estimate.
     - The sizing script counts each stage's net wiring as fixed load and the varactor by its gate area. The change that drew the compact stage re-centred on it with a 3/0.5 varactor a side and no MIM unit: the script gave K_F of 9.8 to 25.4 MHz/V over its 18 corners (10.7 to 19.5 at tt_1v80), and ``signoff run signoff/vco.toml`` of that change read 12.27 to 22.75 MHz/V over the three band codes at the three CI corners, with the supply current at 260.8 uA at tt (README, Sizing and Results). On the extracted VCO of the change that laid the block out whole, with no re-centring yet, the kf rows read 9.53 to 16.64 MHz/V at the three CI corners and the sizing script's steps at tt lay 30 to 62 % above sign-off's, because its wiring is the stages' and the route estimate's (the listed miss ``sizing_on_block_wiring``). The re-centring on the block's wiring is the next work item. With the extracted block's route of each net entered as ``[extracted] route`` in ``designs/vco.toml``, the sizing script reads f at tt within 2.7 % of sign-off's extracted run (142.8 against 139.0 MHz at code 24) and the K_F step from 0.9 V within 9 % (13.11 against 14.40 MHz/V) (README, Sizing). The change that re-centred on the block's wiring kept the varactor (one 3/0.5 device a side) and moved the current alone, since the attempts showed band_high at ss_1v62 limited by the stage's source and not by K_F: the source and sink went to 12/0.5 and 6/0.5 (README, VCO section, Results, attempt 3). In the sign-off run of the change that re-centred the VCO on the block's wiring the kf rows read 10.32 to 17.08 MHz/V at tt, 10.85 to 16.57 at ss_1v62 and 10.19 to 17.58 at ff_1v98 on the extracted VCO, near the plan's 15 MHz/V at the 140 MHz code (15.20 MHz/V for the step from 0.9 V at tt), with the supply current at 318.8 uA at tt; the sizing script read f at tt within 2.3 % (135.1 against 138.2 MHz at code 36) and the step from 0.9 V within 17 % (12.65 against 15.20 MHz/V).
   * - R26
     - With the fixed load moved into the wiring, the schematic holds no wiring and runs about twice as fast with twice the K_F over f, so band_high and kf_low pass on the schematic whatever the layout does, and no item of CI judges the frequency rows on a netlist that resembles the block.
     - CI judges the VCO's frequency rows on no real netlist
     - Until the top cell lands, ``vco`` takes as its schematic the VCO with its extracted stages and the route estimate. The top-cell work item returns it to its schematic for LVS, with the block's R+C netlist as ``extracted``.
     - Built: ``make`` writes ``build/spice/vco_rc_stages.spice`` and ``signoff/vco.toml`` names it as the schematic of ``vco``, so every VCO row is judged on it at tt, ss_1v62 and ff_1v98 in every sign-off run. The writer fails on a missing stage netlist or on ports that differ in name or order (``tests/test_vco_block.py``). In the sign-off run of this change band_high, band_low, band_overlap, kf_low and idd missed and stand pending with their figures, and kf_high, duty, startup and startup_latch were met (README, VCO section, Results). The change that laid the VCO out whole returned ``vco`` to ``build/spice/vco.spice`` for LVS with ``build/rc/vco.spice`` as ``extracted``, and no sign-off item reads the netlist with the route estimate any longer; on the extracted VCO every row but band_high, band_low and model_error was met at the three CI corners. In the sign-off run of the change that re-centred the VCO on the block's wiring band_high and band_low are met too, and only model_error of the VCO's binding rows is open.
   * - R27
     - A test that compares the sizing script with a run made outside ``make check`` finds no run on a clean clone, and a missing file must fail.
     - blocks the first done-when line
     - The comparison reads sign-off's own run of the VCO with its extracted stages, which ``make check`` makes before the tests.
     - ``tests/test_vco_sizing.py`` reads sign-off's tune run: at tt f at the 140 MHz code (code 0, ``vf`` = 0.9 V) by the sizing script was 152.9 against 130.3 MHz and the K_F step from 0.9 V 6.46 against 5.60 MHz/V, within the 25 % bar, on the ``.ci/run`` of this change on a clean clone. With the compact stage the same test read 141.9 against 142.3 MHz at code 31 and 16.17 against 19.80 MHz/V, and the steps at ff_1v98 29 to 31 % low. On the extracted VCO of the change that laid the block out whole it read 176.7 against 139.0 MHz at code 24 and the steps 30 to 62 % high at tt, the listed miss ``sizing_on_block_wiring``, with ff_1v98 within 20 %. In the sign-off run of the change that re-centred the VCO on the block's wiring it read 135.1 against 138.2 MHz at code 36 and 12.65 against 15.20 MHz/V at tt, within the bar, and the steps at ff_1v98 30.5 to 32.1 % low, the listed miss ``sizing_kf_at_ff``.


Sixth review
------------

The VCO had been signed off on its extracted block at tt, ss_1v62 and ff_1v98, so the long form was run first: a configuration with the block's R+C netlist, the locked ``vco_pvt`` limits and the CI benches but ``kfmc``, at all 20 corners (Design review of the plan, Sixth review). Its reach bench read 157.76 MHz at code 0 and ``vf`` = 0.5 V at ss_1v62_m40. One reviewer who had no part in the plan then read the statement of work, the plan, the earlier findings, the locked limits and the project as built, ran short ngspice cases on the extracted cells and compiled a small model with OpenVAF, and showed four faults. The plan and the work items were changed. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 16 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R28
     - Sign-off's reach deck on the extracted block reads 157.76 MHz at code 0 and ``vf`` = 0.5 V at ss_1v62_m40, against at least 160 MHz, with the resistors at their 27 C value, and less with them at -40 C. The sizing script put this corner at 176.6 MHz. Code 63 there read about 20 MHz, and the reach window held five rising crossings at every start phase only above 18.2 MHz.
     - blocks band_high in the long form
     - The long form judges the three crossings away from 27 C again with the bias resistors at their temperature. The reach window at code 63 reads a running ring down to 15 MHz. The VCO is re-centred so that code 0 reaches at least 168 MHz at ss_1v62_m40 and at least 160 MHz with the resistors at -40 C, and the sizing script is held to sign-off's reach at code 0.
     - Built in the change that added the long form: ``signoff/vco_pvt.toml`` with the corners ss_1v62_m40_rtemp, ff_1v98_85_rtemp and ff_1v62_85_rtemp, whose ``params`` set the resistor's sheet and head parameters (``tests/test_vco_pvt.py`` reads a floor unit within 0.5 % of the body's ratio at each), and the reach window of 367 ns at code 63 (``tests/test_vco_bench.py`` reads a 15 MHz and a 17 MHz waveform at six start phases). ``make characterise`` of that design (commit e39bcfe) read band_high 157.76 MHz at ss_1v62_m40 and 149.99 MHz at ss_1v62_m40_rtemp. The change that re-centred the VCO for the slow cold corner widened the stage source and sink to 15/0.5 and 7.5/0.5 and the varactor to 3.5/0.5 (README, VCO section, Results, attempts 4 to 6), and ``make characterise`` of that design (commit 114781f) read band_high 171.89 MHz at ss_1v62_m40 and 165.28 MHz at ss_1v62_m40_rtemp. With the benches of the change that set the VCO decks' shunt to 1 TOhm (R32), ``make characterise`` of commit cfe32d3 (``doc/vco_pvt.md``) read 171.33 and 164.71 MHz there, with every binding row met at 25 corners, two of them ss and sf at 1.98 V and -40 C, where kf_low keeps 0.23 MHz/V. ``signoff/vco.toml`` runs ss_1v62_m40_rtemp in CI as a corner of the project's own. Since the change that took each side's edge current through its switch, ``tests/test_vco_sizing.py`` holds the sizing script to sign-off's reach at code 0 within 10 %: on the re-centred design, in the sign-off run of the change that set the VCO decks' shunt to 1 TOhm, it reads 2.6 % high at ff_1v98, 10.04 % high at tt and 14.6 % high at ss_1v62, the listed misses ``sizing_code_0_at_tt`` and ``sizing_code_0_at_ss``. The script puts ss_1v62_m40 at 182.0 MHz.
   * - R29
     - A model of the planned form, the phase integrated by ``ddt`` on an internal node, compiled with OpenVAF and run with the VCO decks' options (``klu``, ``gear``, ``rshunt`` = 1e10, ``.ic`` without ``uic``), held ``out`` still and read 0 MHz: in the DC solution the shunt carries the whole source current, and the phase node never advances.
     - blocks model_error
     - The model holds the phase node at zero in the DC solution (``analysis("static")``).
     - Not built yet: the Verilog-A model's work item holds a test that compiles the model and runs one point with the benches' options, a patched copy without the hold that must fail it, and model_error at the three CI corners.
   * - R30
     - ``rshunt`` = 1e10 at every inner node of a 128-unit string lowers the DAC's level by 0.67 LSB at tt and by 2.0 LSB at ss_1v62_m40 and code 63, because the string carries about 1.2 uA.
     - distorts every DAC figure and the DAC-to-VCO check
     - No DAC deck sets ``rshunt``. The run of the DAC driving the VCO reads ``vc`` within 0.05 LSB of ``vdd`` k / 128 before it compares frequencies.
     - Not built yet: the DAC schematic and benches' work item holds a unit test that no DAC deck sets ``rshunt`` below 1e14 ohm, and the ``vc`` check of the DAC-to-VCO run.
   * - R31
     - The DAC budget counted 64 units, but the VCO's levels need 128 units and two dummies, and the tree and decoder at the project's density take about 3 000 um2, so the DAC comes to about 4 000 um2.
     - misses the DAC area target by about a third
     - The budget is 3 500 um2 with the string at 128 units and two dummies and an NMOS-only tree drawn as shared-drain pairs; a switch is widened only where the settle time at a corner's highest band code asks for it.
     - Not built yet: the DAC layout's work item, judged by sign-off's ``dac.area_um2`` and the settle figures.

Found after the sixth review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 16 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R32
     - The VCO decks' 10 GOhm shunt took 0.9 % off each varactor, and tune read a code's first plateau one period after its step.
     - K_F's margin stated three times too large
     - A 1 TOhm shunt; 40 ns of settle.
     - ``tests/test_vco_deck_options.py``.
