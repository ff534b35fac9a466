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
     - Not built yet. The VCO duty benches (supply.duty_min_pct and supply.duty_max_pct on the schematic and after extraction), and a buffer-only bench with a skewed differential input that must read 50 % within 1 %.
   * - R2
     - With only the pull-up current limited, each 0.1 V step of K_F follows C(vf) - C(vf - 0.6 V) of cap_var_lvt, and the largest step is 31 times the smallest at tt and 85 times at ff, against the factor of 3.75 that 8 to 30 MHz/V allows.
     - blocks kf_low and kf_high
     - Both edges current limited with equal currents, so each step follows C(vf) - C(vf - vdd), which is nearly flat from 0.6 to 1.3 V. A stage that trips near 1.1 V is the fallback.
     - Not built yet. The sizing script's K_F curve against the schematic at vf = 0.5, 0.9 and 1.3 V at tt and ff, then the kf rows.
   * - R3
     - Ratiometric DAC levels put code 63 near 0.5 V at ss and 1.62 V, where the ring stops. band_low finds no edge, the failed measure voids the run, and the other band rows fall with it.
     - blocks the band rows at ss_1v62
     - A current floor in the bias chain keeps the ring running. Frequency is counted in a fixed window and reads 0 MHz for fewer than four edges, as a result and not a failed measure, and a sweep waits a start-up time after a stopped code.
     - Not built yet. A test of the frequency measure on a flat waveform (reads 0 and does not fail the run), and the band sweep at ss_1v62 reaching code 63. See also R10.
   * - R4
     - Halving the varactor width removes only about 10 % of the node load, so K_F falls to about 0.55 of its value, and a design with a least K_F of 15.5 MHz/V ends at 8.5 MHz/V. A 1.5 um varactor cannot be halved, because the generator raises 0.75 um to 1 um.
     - blocks the faults check
     - Varactors at least 2 um wide, and a least K_F of 14 MHz/V or less at some CI corner, which a K_F centred near 15 MHz/V gives.
     - Partly built. The varactor primitive refuses W under 2 um (``tests/test_varactor.py``). The varactor_half_width fault, which must fail spec:kf_low, comes with the VCO layout.
   * - R5
     - The code-0 frequency spreads by a factor near 3 between ss at -40 C and ff at 1.98 V (res_xhigh_po 1.61, MIM 1.35, coarse overdrive up to 1.58), which makes the coarse step at ff near 5.8 MHz against a budget of 3.84 MHz.
     - costs margin on band_overlap at ff
     - The fine range at each in-band code must be at least 1.3 times the coarse step at every corner, which needs K_F near 9.5 MHz/V or more in band at ff. The sizing script reports the spread.
     - Not built yet. The sizing script's step and fine-range table per corner, then band_overlap in the long form.
   * - R6
     - Full 64-code sweeps at two vf values and three corners, K_F, start-up, 30 samples and two spec faults add up to 39 us of transient, 72 CPU minutes on a schematic and several times that on an RC netlist.
     - blocks the 60 min CI limit
     - A short pass locates the band and only the codes that meet it are measured, the mismatch rows share one set of runs, and band_high and band_low sit in a two-point reach bench. The budget is 15 us of extracted transient per CI run.
     - Not built yet. The CPU time of each bench in the VCO datasheet, and CI's own time. The primitives alone take 66 s of CI (``.ci/run`` on a clean clone of the change that added the pair and the varactor, with an empty HOME, held to two cores with taskset).
   * - R7
     - ``make`` wrote Magic's LEF over the committed one, so the rebuilt check compared a file with itself, and rewrote the committed VCO design with the sizing script's proposal.
     - blocks vco:rebuilt and dac:rebuilt
     - Magic writes ``build/lef/``, ``make lef`` copies into ``lef/`` for a commit, and the sizing script writes under ``build/`` with a ``--check`` mode.
     - Partly built. ``make`` writes only under ``build/``, and the generated bench decks and the C-V table are rewritten only by ``make bench`` and ``make cv-table``, with tests that the committed files are current. The rebuilt checks of the VCO and DAC come with their LEF.
   * - R8
     - A 2/0.36 varactor on each node gives about 8 % sigma/mean of K_F after averaging over eight nodes, and 5 % needs about 11 fF of swing per node, which puts the ring near 240 to 490 uA against the 400 uA row.
     - costs margin on the kf_spread stretch row
     - None to the limits. The sizing script predicts sigma(K_F), the binding current row comes first, and the stretch row is reported with its best figure.
     - Not built yet. The kf_spread row over 30 samples and the sizing script's prediction.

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
     - Not built yet. The startup and startup_latch rows (``vco:spec:startup*``, ``vco_pvt:spec:startup*``) on the schematic and after extraction.
   * - R10
     - At ss and 1.62 V code k tunes from 138 to 126 MHz and every later code is stopped. Code 63 read 0 MHz and passed band_low, and the pair k, k+1 was left out of band_overlap, so 120 to 126 MHz was lost with every row met. A running code k+1 at 106 to 118 MHz hides the same hole.
     - blocks band_low and band_overlap
     - band_low has a lower bound of 1 MHz. band_overlap takes every adjacent pair whose joint span, f(k+1, 1.3 V) to f(k, 0.5 V), meets 120 to 160 MHz, and a sweep with no such pair fails.
     - Not built yet. Unit tests of the band measurement with a stopped code inside the band, a code that steps past it and a sweep that never meets it, then the band rows (``vco:spec:band_low*``, ``vco:spec:band_overlap*``).
   * - R11
     - The current floor is a res_xhigh_po from vdd, so code 63 runs fastest at ff, 1.98 V, low passives and 85 C, a corner that the long form did not hold. A design at 110 MHz there at 27 C moves near 129 MHz at 85 C.
     - blocks band_low over the specified range
     - The long form has the crossing ``ff_1v98_85``, and the floor resistor and the DAC span are chosen there. Note that ngspice 45 leaves res_xhigh_po of the combined model library, which sign-off loads, unchanged from 27 to 85 C (125 204 and 125 190 ohm for 0.35 x 20 um), because it drops the tc1 and tc2 that the library gives on a ``.model`` card, while the card gives a 12.5 % fall at low passives. The kit's ngspice library, which gives them on the instance, reads 105 802 and 97 760 ohm (7.6 % down). The sizing must therefore apply the card's coefficients at that corner, since the simulated corner alone would pass a design that fails.
     - Not built yet. The long-form band_low row at ``ff_1v98_85`` (``vco_pvt:spec:band_low*``) and the sizing table at that corner. The simulator's behaviour is the listed miss ``res_xhigh_po_follows_temperature`` (``tests/test_kit_models.py``).
