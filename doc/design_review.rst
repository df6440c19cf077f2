Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the specification and the plan and worked concrete cases by hand from the kit's model files. A second reading of the plan added the cases S1 and S2. Each row gives the failing case, its severity, the fix that the design carries and the test or run that checks it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A read stack on a full-swing word line discharges a small bitline in well under 0.1 ns, faster than the word line rises, while a lengthened M8 has too little threshold mismatch for a modest StrongARM.
     - high
     - The word line high level vrwl is the gate voltage of eight replica read stacks on a reference current, so M8 (0.42/0.15) runs in moderate inversion at a few hundred nA. The sense delay is a starved ramp on a MIM capacitor fed from the same reference.
     - ``benches/blocks/stack.sp`` (read current and its spread), the pair bench's ``dv_mv`` against the offset bench's ``offset_mv`` (rows cell_sigma and offset_sigma, goal sense_ratio)
   * - R2
     - raddr, re, we and wdata launched on the rising edge race rd_phase, so the previous row's word line pulses at the start of a read.
     - high
     - The interface edge is the falling edge. The sequencer launches every macro input on the falling edge and samples dout on the falling edge that ends the read.
     - ``rtl/wavid_seq.sv``; the macro bench's word-line check; the pair bench drives its pins on the same edge
   * - R3
     - A word line open for the whole high half swings both bitlines rail to rail every read.
     - high
     - rd_phase, and with it the word line, closes a fixed starved delay after sae. The read bench measures the second of two reads.
     - read bench (``energy_pj``, ``pair_pj``, ``shared_pj``)
   * - R4
     - Counting read-to-read differences as errors fails a noiseless simulation on history terms, and a precharge imbalance biases the ones fraction.
     - high
     - ``macro.errors`` counts wrong pattern bits, unresolved bits, lost bits and word-line faults only. Read-to-read differences are printed as ``history_bits``. Equal inverters load both comparator outputs, and the equaliser is on for the whole precharge half.
     - macro bench; ones row; ``benches/blocks/precharge.sp``
   * - R5
     - A cycle figure taken from the bench clock passes a weak precharge.
     - medium
     - ``cycle_ns`` is measured: precharge from a full-swing start to 0.1 mV of balance and 10 mV of vvdd, plus clock rise to dout valid.
     - read bench at ss
   * - R6
     - Column test patterns leave every row with the same data, so a stuck or swapped address bit reads right.
     - medium
     - The macro bench checks every read's word lines: the addressed line above 0.9 vrwl at sae and every other below 0.1 vrwl over rd_phase.
     - macro bench (``wordline_errors``); the swapped-address run in ``doc/runs.rst``
   * - R7
     - An inverter chain loaded with capacitors for the sense delay costs about 0.09 pJ per bit per ns.
     - medium
     - The starved ramp switches tens of fF a cycle. The read bench feeds the shared blocks from their own supply and adds an eighth of their energy.
     - read bench (``shared_pj``)
   * - R8
     - The rows imply 626 ngspice runs, and a slow pair or macro run would take CI far past its time.
     - high
     - The pair bench starts its cells at one, keeps the real shared blocks and loads them with the other pairs as capacitance. Planted circuit faults are judged by short rows.
     - the timed runs in ``README.md``
   * - R9
     - A header sized for the write droop leaks far above 150 nA at ff, 1.98 V, 85 C.
     - high
     - The header is sized on its off current (120/0.18) with 7 pF of MIM decap for the read droop. There is no droop bound during the write, and vvdd must be back by the next sae.
     - sleep bench (``current_na``, ``decay_constants``); macro bench (``vvdd_min_v``)
   * - R10
     - A wide absolute drop window does not bound the error rate, and a large drop takes M8 out of saturation at 1.62 V.
     - medium
     - The mean drop at sae stays within 0.25 to 0.6 V and within 0.75 to 1.33 times the corner's enrolment drop, because the sense delay is a ratio of capacitance and current.
     - pair bench (``drop_v``, ``drop_ratio``), ``benches/blocks/readpath.sp``
   * - S1
     - A NAND set-reset latch after the StrongARM's inverters sees 0,0 while sae is low and drives both outputs high, so dout turns to 1 in the precharge half after every read of 0.
     - high
     - The output latch is a cross-coupled NOR, which holds on 0,0.
     - macro bench (``hold_errors``: dout 40 ns into the next precharge must equal dout at the sampling edge); ``benches/blocks/sense_hold.sp``
   * - S2
     - 64 replica stacks within 3 uA leave each cell under 50 nA, so a 30 fF bitline needs 160 ns to fall 0.25 V.
     - high
     - Eight replica stacks at about 0.5 uA each, with up to 6 uA of total bias.
     - ``benches/blocks/stack.sp``; ``benches/blocks/readpath.sp`` (``bias_ua``); read bench

Review of the first cut
-----------------------

The first cut worked on the nominal die and missed with mismatch. It was reviewed from its netlists, its benches and a clean-clone CI run read cycle by cycle, and the revised plan was read once more against the specification (cases W1 to W5). The table gives each case with the fix the design now carries and the run that shows it. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A 0.42/0.15 M8 in moderate inversion spreads its read current with a ln-sigma of 1.2 to 1.7, so the cell differential is 75 to 110 offset sigmas, and 3 % of on-cells move their bitline by under 5 mV before sae. A test pattern then reads wrong with no write involved.
     - high
     - M8 is 0.42/0.3, sized from a length sweep of the stack bench over 32 draws: ln-sigma 0.45, 0.51 and 0.38 at tt, ss and ff. vrwl moves by 1.2 to 1.5 % when a word line charges (1.8 pF decap).
     - own row read_spread (stack bench, 32 draws, tt, ss, ff); the pattern case at 32 draws and three corners in ``doc/runs.rst``; function rows
   * - V2
     - The comparator was a double-tail with nfet_01v8_lvt inputs and a pfet_01v8_hvt restore pair, where the specification names a StrongARM on nfet_01v8 and pfet_01v8.
     - high
     - A StrongARM on nfet_01v8 and pfet_01v8 with equal output inverters and the NOR latch. A MIM capacitor from sae to each input lifts both bitlines as the input channels form, so it decides a 20 mV input down to 0.68 V of common mode at ss, 1.62 V, 0 C.
     - ``benches/blocks/sense_range.sp`` at tt, ss and ff; offset_sigma rows; latch_hold
   * - V3
     - Four timing stacks against eight replica stacks spread the sense delay so far that sae missed the high half in 5 of 32 draws.
     - high
     - The replica and the timing sink are each 32 stacks in 8 strings of 4, so the sense delay's sigma/mean over 32 draws is 0.13. The five seeds fire at 5.6 to 7.5 ns at tt and 9.8 to 13.1 ns at ss.
     - own row sense_spread (pair bench, 32 draws, tt, ss, ff); the pair bench fails any read whose sae falls outside its fine-step window
   * - V4
     - The pending reason of function_tt blamed a write on a collapsing vvdd, which no run had shown.
     - medium
     - A rerun of tt seed 2 with every cell of two pairs probed showed the write landing in every cell, and 45 latches flipping at once later, in one solver step at reltol=3e-3 (V6). Pending reasons state what a run showed.
     - ``doc/failures.rst`` (test patterns wrong with mismatch); ``signoff/pending``
   * - V5
     - CI took 71.5 of its 120 minutes while the extracted core, the model and the flow were still to come.
     - high
     - Fine steps only from each clock rise past the latest sae, held by breakpoint sources, breakpoints 0.4 ns apart across the sae edge, and steps of up to 5 ns elsewhere. The pair bench's bits equal a 0.1 ns reference on every draw tried. Each pair pass is simulated once for the bench folder, so the enrolment pass of a draw serves all five points of its corner (480 passes in place of 928). The clean-clone CI runs of 5431d98, edd0d8b and e0a29b1 took 72 minutes 11 seconds, 64 minutes 11 seconds and 60 minutes 38 seconds; .ci/run prints its wall time.
     - ``doc/runs.rst`` (step checks); .ci/run's printed time; README CPU table
   * - V6
     - At reltol=3e-3 the solver moved every latch of the array to its other state within one step, and reads stuck at one byte whatever the row, which the function row could not see.
     - high
     - The macro bench runs at the default reltol with the same fine-step windows. It probes one cell in every row and counts a change outside a write, and it counts a key read whose bit disagrees with its pair's bitline differential at sae by more than 20 mV (5 offset sigmas).
     - function rows (``cell_changes``, ``sign_errors``, ``coarse_reads`` in ``macro.errors``)
   * - W1
     - The replica's error cancels in the drop but not in the sense delay, and with few stacks the worst of 32 draws stretches the delay past the high half.
     - high
     - As V3.
     - own row sense_spread
   * - W2
     - At a mean drop of 0.6 V at ss, 1.62 V, 0 C, 5 to 12 % of pairs would have both bitlines below where an NMOS-input StrongARM decides.
     - medium
     - The mean drop at ss, 1.62 V, 0 C is 0.26 V over 32 draws, the lowest pair common mode there is 0.95 V, and the StrongARM decides down to 0.68 V.
     - pair bench at ss (``drop_v``); ``benches/blocks/sense_range.sp``
   * - W3
     - Eight times the M8 area would cut the spread to about 0.2 and raise each word line by 41 to 66 fF.
     - high
     - M8 from the stack sweep (V1); word-line loads in the benches follow the new gate (23.8 fF for the other seven pairs).
     - own row read_spread; goal sense_ratio
   * - W4
     - A sum of eight wide-spread replica stacks follows its strongest stack, which put vrwl of draw 11 at 0.58 V instead of about 0.63 V.
     - high
     - As V1 and V3.
     - pair bench over seeds 11, 20, 27, 31 and 32 at tt and ss
   * - W5
     - The pair bench spent about 8 ms a time point, and the macro bench kept 2 ns steps at which a decision had already gone wrong.
     - medium
     - As V5 and V6.
     - timed runs in the README

Review of the drawn core
------------------------

With the core drawn and extracted, the design was read again from its netlists, benches and records, a clean-clone CI run was repeated, and one pair pass was rerun with the sense nodes saved. A second reading of the resulting changes added the cases Y1 to Y5. Y1, Y3 and Y5 concern the real-number model, the agreement bench and the sequencer's checks.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - The pair bench kept each simulated pass in a store beside the run folders, so a run at one point printed figures from an enrolment pass that another run had simulated.
     - high
     - One run a die. The pair deck reads its die at the enrolment (1.8 V, 27 C) and at the four supply and temperature extremes in one ngspice process, moving between passes with ``option temp`` and ``alter`` of every supply-dependent source and placing its windows with ``alter``. The lock has a bit error rate row for each extreme.
     - pair bench (ber_1v62_0c to ber_1v98_85c); four draws at ss and ff equal to single-pass runs (``doc/runs.rst``); clean-clone CI run of 860a583, 78 minutes 40 seconds
   * - X2
     - The offset bench held the sense amplifier alone with its inputs behind 100 kohm at vdd - 0.4 V, while in the array the input channels pull both bitlines down by about 0.55 V at sae and the line capacitance, precharge release, lift and kickback set the decision. A fit of the pair reads gave about 6.5 mV of offset and a mean of -4 to -6 mV, against the bench's 4 mV and no mean.
     - high
     - The offset bench reads the drawn core in place: the pair fixture's bias, timing, decoder and column pair, row 0's word line open, and a bench current on rbl_a during the read window, trimmed until the decision flips. ``offset_mv`` is rbl_a - rbl_b at sae there, with the common mode at sae beside it. The old bench stays as the block bench ``sense_offset``.
     - offset_sigma rows; goal sense_ratio; the pair bench's ``against_sign``; clean-clone CI run of 7561922: 8.04, 8.06 and 7.48 mV at tt, ss and ff, all 96 searches ending with a trip point, sense_ratio 10.19
   * - X3
     - Model parameters from a separate stack bench belong to another die, and parameters taken from the read itself make the agreement tautological.
     - high
     - The agreement bench measures each cell's current, the sense delay, the line capacitance and the in-place offset in the same netlist and run as the bits, independently of the read, and is judged on the per-read differential too.
     - agree bench (``benches/agree``): agree row and the own row agree_dv; the hd row under the planted fault that shifts the offset's mean
   * - X4
     - The estimated wires assumed a 6 um pair while the drawn core is 34.4 um wide, and each read's word-line charge comes out of the reference current, so sae comes later over the first reads.
     - medium
     - Wires follow the drawn pitch (0.172 fF/um for a met2 track between neighbours, from a Magic extraction): about 70 fF a word line. With the 740 kohm reference the loss reached 39 % at ss, 1.62 V, 0 C and widened the sense delay's spread past the sense_spread row, so the reference is now 460 kohm (about 2.4 uA at tt). The loss of 12 to 26 % is left in place, because the drop at sae holds and the latest settled sae on the nominal die leaves 39.8 ns of the high half. Holding it under 10 % would need about 4.7 uA of reference at ss. The pair bench starts each pass at the settled bias, and it and the macro bench fail a read whose sae falls outside their windows.
     - ``benches/blocks/settle.sp`` at every corner and extreme; pair bench windows; read bench (energy row)
   * - X5
     - The input drains have no reset, so after a decision one starts the precharge near vss and the other a threshold below vvdd, and the next decision may lean on the last one. A reverse-order read changed 2 of 1,280 bits.
     - medium
     - Two 0.42/0.15 PMOS, one each side, join drain_a and drain_b while sae is low. The drains are not reset to vvdd, which keeps the decision at low common mode.
     - offset bench (``memory_mv``, RMS 0.158, 0.167 and 0.069 mV at tt, ss and ff in the clean-clone CI run of 7561922; run with ``--at memory=1`` since CI left it out); reverse-order read of 32 draws at tt in ``doc/runs.rst`` (1 bit of 2,560 differs)
   * - X6
     - The highest bitline level, 2.07 V at ff, 1.98 V, 0 C from the precharge release, is above the kit's 1.95 V model range for nfet_01v8, as is the 1.98 V supply itself.
     - low
     - Stated with the figures. The pair bench prints the highest bitline level of each pass.
     - pair bench (``rbl_max_v``)
   * - X7
     - The energy row's margin is thin, and its four draws never read a balanced pair.
     - medium
     - The energy row stays met after the wires of X4. The read bench is run on the nominal die and at ff as well, and the pair's own share is given below.
     - read bench at tt (row), and at ff on the nominal die and with mismatch (``doc/runs.rst``)
   * - Y2
     - An in-place offset bench with the word lines off would decide at vvdd or above, 0.15 to 0.5 V over the array's common mode.
     - high
     - As X2: row 0's word line opens as in a read, and the bench prints the common mode at sae. A probit fit of the pair bench's reads checks it at the corners' own points.
     - offset rows; ``benches/offset_fit.py`` over the pair reads
   * - Y1
     - A row without samples runs on the kit's plain models, so the model bench's 1,000 instances would come from identical dies, and a fault in the offset would have no spread to act on.
     - high
     - The hd row has two samples at each corner, and the model bench exits with an error when mismatch is on and its draws show no spread. The slip that moves a figure of the model is planted in ``layout/wavid_core.py``, because the benches simulate the core's extraction, and the model bench measures its offsets in place on four extracted cores.
     - model bench (hd row, two samples a corner); the planted fault ``tests/faults/lift_b_missing.patch`` (rbl_b's lift capacitor left out) moved the offset mean to -212 to -266 mV and hd_mean to 0.03 to 0.18 at tt, ss and ff, in runs outside CI on a patched copy, and to 0.033 to 0.184 in the fault phase of the clean-clone CI run of c6d1601; CI now plants it against LVS of the drawn core (``signoff/core.toml``), because the hd row's six reruns took up to 9.4 minutes there
   * - Y3
     - A cell current taken from the bitline slope is the read itself: slope times sense delay gives back rbl_a - rbl_b, so the per-read error is zero by construction and the bit match passes with no comparator at all.
     - medium
     - The agree bench holds both bitlines at the precharge level through 2 ohm switched in with ``alter`` and reads the same 16 rows again. Each cell's current is its hold source's mean from the word line's 0.2 V crossing to sae. The line capacitance comes from a bench current with the word lines off, and the offset from a trim search of the same instance. The per-read RMS error has an own row, agree_dv, at most 0.15 of the RMS differential.
     - agree bench (agree and agree_dv rows)
   * - Y4
     - A pass that sets no temperature keeps the previous pass's, and nothing checked where a pass ran.
     - medium
     - Every pass sets its own temperature and every supply-dependent source. A bench thermometer (1 mA into a resistor with tc1 = 1m) gives the temperature each pass ran at, and the post script fails a run whose measured supply, source levels or temperature differ from the pass's plan. The offset bench runs at the header's point alone, fails a run whose supply differs from it and prints the temperature it ran at.
     - pair bench (``pair_passes.txt``, ``vdd_*`` and ``temp_*``); offset bench (``supply_v``, ``temp_c``)
   * - Y5
     - With noise off all five reads of a row agree, so a vote threshold off by one gives the same key, and in zero-delay RTL raddr launched on the rising edge changes at most a row's first read, which the other four outvote. Neither logic fault would be caught.
     - medium
     - The logic bench drives scripted dout streams with exactly two and exactly three ones in five reads, and counts every change of raddr, re, we or wdata while clk is high as a failure.
     - logic bench (``vote_two_ones``, ``vote_three_ones``, ``launch_edge``); the planted fault ``tests/faults/vote_threshold_two.patch`` gave 40 failures, all in ``vote_two_ones``

Budgets against the design
--------------------------

Unless a row names another run, the numbers below come from the clean-clone CI run of 860a583 (pair and stack over 32 draws a point, macro over two draws a corner, read over four), in which the pair, read, sleep and macro benches simulate the extracted core and the stack bench schematics. Rows marked as earlier come from the CI runs of 5431d98, edd0d8b and e0a29b1, before the drawn core's wires and the 460 kohm reference, and were not run again. Budgets that the design misses are marked.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Budget
     - Plan
     - Design
   * - Read-current spread (ln-sigma)
     - 0.4 to 0.6
     - 0.41, 0.46 and 0.34 at tt, ss and ff, with M8 at 0.42/0.3. ff is under the 0.4 aim.
   * - Cell differential over offset
     - at least 10
     - 11.2, 12.3 and 10.2 at tt, ss and ff's own points (89.9, 98.9 and 76.2 mV RMS against the in-place offset sigma of 8.04, 8.06 and 7.48 mV, CI clone run of 7561922); missed at tt, 1.62 V, 85 C (9.0) and ff, 1.62 V, 85 C (8.4).
   * - Weakest on-cell at sae, 32 draws
     - at least 5 offset sigmas
     - 15.8, 13.1 and 20.5 at tt, ss and ff (pattern case, schematic core, earlier runs against the isolated offset bench's sigma).
   * - Sense delay over mismatch
     - sigma/mean at most 0.15
     - 0.069 to 0.103 over every corner and extreme (pair bench, 16 reads a pass), with the latest mean sae of any draw 11.58 ns after the clock rise (ss, 1.62 V, 0 C).
   * - Mean drop at sae at ss, 1.62 V, 0 C
     - 0.2 to 0.35 V
     - Missed at the low end: 0.082 V, mean over 32 draws on the extracted core. The StrongARM decides a 20 mV input down to 0.68 V of common mode (sense_range at ss_1v62_0c, earlier runs), the other test of headroom that the revised plan allows, and the error rate there is 0.59 %.
   * - Mean drop at sae elsewhere
     - 0.25 to 0.6 V
     - Missed at the low end: 0.053 V (ff, 1.62 V, 85 C) to 0.132 V (ss, 1.98 V, 0 C), means over 32 draws on the extracted core. The inverter-threshold detector makes the drop grow about 1.3 to 1.7 times from 1.62 to 1.98 V, so no ramp scaling alone fits every point inside the window while ss, 1.62 V, 0 C stays under 0.35 V. The error rate stays at 0.20 to 0.59 % at every point.
   * - Total bias current
     - about 6 uA
     - reference about 2.4 uA at tt with the 460 kohm resistor, of which the word lines' charge takes 12 to 26 % over the corners and extremes (``doc/runs.rst``); the total was last measured at 2.1 to 4.0 uA with the 740 kohm reference (readpath bench, earlier runs).
   * - StrongARM input pair
     - about 2 um2 of gate each
     - 3 um2 each (6/0.5), for an offset sigma near 4 mV.
   * - vvdd droop at sae
     - 50 mV
     - 6 mV at tt, 5 mV at ss and 8 mV at ff (macro bench, lowest vvdd at any sae over the two draws).
   * - Read energy at tt
     - 0.3 pJ
     - Missed: 0.941 to 0.955 pJ on the extracted core (limit 1 pJ).
   * - Read cycle at ss, 1.62 V, 0 C
     - under 50 ns
     - 10.5 to 12.6 ns.
   * - Header
     - 60 to 80 um
     - 120/0.18, because a minimum-length header leaks about 44 nA/um at ff, 85 C.
   * - CPU per run on an idle core
     - pair 25 s, macro 25 min
     - Missed. In the clean-clone CI run of c6d1601, with eight runs on the machine, a pair run (five passes) took 271 s on average and a macro run 54 to 62 minutes, and the whole CI run 138.5 minutes, over CI's 120; the run of f446d8e, with the same benches, took 118 minutes, and that of 4329842, which cuts what bears on no row, 107.4 minutes. Three quarters of the analysis time goes to loading the devices (``README.md``, CPU time).
