Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that the design or bench now carries. Every figure comes from schematic runs unless an entry names the extracted core.

Header leakage at ff
--------------------

A 70/0.15 PMOS header drew 354 nA with sleep asserted at ff, 1.98 V, 85 C, against the 150 nA limit. A minimum-length pfet_01v8 leaks about 44 nA per um of width there, against about 0.15 nA per um at L = 0.18. The header is now 120/0.18, which gives 13.4 nA in the header bench and 42 mV of read droop at ss. The devices of the always-on sleep buffer and the dout isolation that are off in sleep use L = 0.5 for the same reason.

StrongARM decisions inside one time step
----------------------------------------

The first pair bench ran with steps of up to 5 ns to save CPU time. Its bits then disagreed with the sign of the bitline differential at sae in about a third of the reads, even for differentials above 100 mV, and trapezoidal integration left the sense enable and rd_phase ringing by 10 to 80 mV. The StrongARM regenerated within a single step and the outcome depended on the step. The pair bench then used gear integration with steps of at most 0.5 ns throughout, which agreed with a 0.1 ns reference on every read tried. It now holds steps under 0.5 ns from each clock rise to 21.6 ns after it, where every sae and latch falls, and lets them grow to 2 ns elsewhere.

Pair bench CPU time
-------------------

With a print step of 0.2 ns, ngspice's default step limit held every step at 0.2 ns and one pair run took 141 s. About 5 s of each pass is subcircuit and parameter expansion of the kit models, and the enrolment pass needs a reset to change temperature, so it is paid twice.

Bitline capacitance below the estimate
--------------------------------------

The sense delay was first tuned to a 25 to 29 fF read bitline. The real bitline, measured from the discharge slope in the read bench, is 13 fF at tt and 14 fF at ss, because the StrongARM input presents only about 4 fF while sae is low. The mean drop at sae was then 0.67 V at tt and 0.83 V at ss, and at ss the StrongARM could not decide with its inputs that low.

Output latch polarity under a NAND latch
----------------------------------------

The plan's NAND set-reset latch after the StrongARM inverters would see 0,0 while sae is low and force its output high after every read of 0. The sense amplifier uses a NOR latch, which holds on 0,0, and the macro bench counts a bit that changes between the sampling edge and 40 ns into the next precharge as an error.

Macro bench time-out
--------------------

The first macro runs stopped at signoff's time-out with no figure. A profile of the first 0.2 us showed 74 ms a time point, 40 % of it in the sparse solver's factorisation of the 3,000-device matrix, and steps of at most 0.2 ns. The bench then used klu, gear, steps of at most 2 ns and reltol=3e-3, and one run took 19 minutes at tt. That reltol later moved every latch of the array at once (see the test patterns below), so the bench is back at the default reltol with fine steps held by breakpoints only where decisions happen.

Sequencer clocked twice a cycle
-------------------------------

With separate low and high thresholds, the adc_bridge that brings clk into the co-simulated sequencer passes through x on every edge, and 1 to x to 0 is two falling edges to Verilog. The sequencer ran at twice the clock rate. The bridges now have one threshold at 0.9 V.

Key truncated in the co-simulation
----------------------------------

ngspice's Icarus bridge passes only 32 bits of a port, so of the 128-bit key only key[127:96] reached the bench. The bench compiles the sequencer under ``benches/cosim/wavid_seq_cosim.sv``, which presents the key as four 32-bit ports.

Word-line check at sae and test_pass at the end
-----------------------------------------------

The macro bench first judged the addressed word line at sae, where it is already closing because rd_phase ends about 2 ns after sae, and read test_pass after the key sequence, which clears it when it starts. Every read then counted a word-line error and the test a failure, although the patterns read right. The addressed line is now judged halfway from rd_phase to sae, and test_pass is read 50 ns after test_done.

Sense enable missing in some mismatch draws
-------------------------------------------

In 5 of the 32 draws of the pair bench (seeds 11, 20, 27, 31 and 32), sae never rose within the 50 ns high half, at tt and ss alike, so those reads gave no bits. The read current of one 0.42/0.15 stack spread with a ln-sigma of 1.2 to 1.7, and the starved ramp was charged from four such stacks on vrwl while vrwl came from eight, so a die's sense delay followed its strongest few stacks. M8 is now 0.42/0.3 (ln-sigma 0.38 to 0.51), and the replica and the timing sink are each 32 stacks in 8 strings of 4. The five seeds now fire at 5.6 to 7.5 ns at tt and 9.8 to 13.1 ns at ss, and the sense delay's sigma/mean over 32 draws is 0.128 at tt and 0.134 at ss.

Test patterns wrong with mismatch
---------------------------------

With mismatch the whole macro read 2 to 73 of its 256 test-pattern bits wrong at tt (seeds 1 and 2), and up to 31 at ff. The first explanation, a write collapsing vvdd, was wrong. A rerun of tt seed 2 with every cell of pairs 0 and 7 probed showed the first 0x5555 write landing in every probed cell (wwl through 0.9 V at 1250.78 ns, the last q crossing at 1251.03 ns, vvdd back at 1.800 V by 1253.2 ns). At 1458.83 ns, during the read of row 1 and with wwl at -3 mV, 45 probed latches flipped within one accepted step of 0.46 ns while vvdd fell to 1.721 V. The solver, at reltol=3e-3, had converged to another state of the array, as in tt seed 1 at 8361.7 ns. With the default reltol and fine steps held by breakpoints, none of the 64 probed cells changed between 1.35 and 3.04 us. Weak on-cells were a second source: at a read-current ln-sigma of 1.2 to 1.7, 3 % of on-cells moved their bitline by under 5 mV before sae. The macro bench now runs at the default reltol, probes one cell in every row, and counts a change outside a write as an error.

Enrolment point taken twice
---------------------------

The pair bench skips its second pass when the point is itself the enrolment point. Its first version tested that in both passes, so at every other point the enrolment pass wrote its rows twice and the post script refused the table. The test now applies to the first pass only.

Read-stack size from the kit's formula
--------------------------------------

The kit's threshold mismatch carries a size factor, so the read-current spread does not fall with the square root of the gate area. A 0.42/0.42 M8, the size the kit's formula suggested, gave a ln-sigma of 0.31 at tt over 32 draws of the stack bench, under the 0.4 that the cell differential needs against the comparator offset. A length sweep at 32 draws (0.3, 0.42 and 0.6 um gave 0.42, 0.31 and 0.22) set M8 at 0.42/0.3.

Sense detector following the process
------------------------------------

With a starved NMOS as the detector of the sense ramp, the threshold was a gate-source voltage and the drop at sae on the nominal die came out 1.38 times larger at ss than at ff. An inverter threshold with a strong PMOS brought this to about 1.2, at the cost of about 1.25 times more drop change with supply, which is what keeps the drop under the 0.25 V budget at the low end (see the design review).

Timing mirror in weak inversion
-------------------------------

With 2/1 PMOS mirrors in the timing block at about 1 uA, the sense delay's sigma/mean over 16 draws at tt was 0.147. With 1/4 mirrors it is 0.128 over 32 draws. The cause is taken from the device sizes, and no run isolated the mirror's share.

StrongARM common-mode floor
---------------------------

The first StrongARM on nfet_01v8 and pfet_01v8 (a 4/0.5 input pair and four reset devices) stopped deciding below about 1.05 V of input common mode at ss and 1.07 V at tt. When sae rose, the tail node fell from about 1.0 V and the input channels formed from bitline charge, and because the pair's gate capacitance is comparable to the bitline's, both lines dropped by 150 to 300 mV. Tail and input sizes moved the floor by under 50 mV. A kit MIM capacitor from sae to each input now lifts both lines by about 0.3 V at the same edge, and the input drain nodes have no reset of their own, which gained about 0.1 V more. The amplifier now decides a 20 mV input down to 0.68 V at ss, 0.63 V at tt and 0.72 V at ff.

StrongARM stalled on a collapsing bitline
-----------------------------------------

A cell that keeps pulling after sae can take its input below threshold before the latch has finished, and at ff and 0.8 V one output then sat at 1.0 V for over 5 ns with 39 uA through its inverter. A small device from each input drain to the tail, gated by that side's inverter output, now completes the decision. A first version tied the output node itself to the tail, held both outputs low, and left every step of the offset search undecided.

Offset after the common-mode lift
---------------------------------

The lift raises the input overdrive at high common mode, and on the same 8 draws at tt the offset sigma rose from 2.9 to 4.7 mV. Replacing the MIM capacitors by ideal ones showed that about 2 mV of it is MIM mismatch and the rest the higher overdrive, with the minimum-size reset PMOS also contributing. The reset PMOS is now 1/0.5, the cross-coupled NMOS 4/0.3 and the input pair 6/0.5, and the offset sigma over 32 draws is 4.15, 4.05 and 3.96 mV at tt, ss and ff. Inserting a device changes the mismatch draw of every device listed after it, so such comparisons were made with new devices appended at the end of the subcircuit.

Breakpoint sources for the fine steps
-------------------------------------

A pwl source repeated with r=, or one of about 4,600 corners written by alter, crashed ngspice (exit -11) before the operating point once the mismatch set-up was loaded, and ran on the nominal die. The benches use staggered pulse sources instead, four corners each a cycle. After every breakpoint ngspice cuts the step to a tenth of the gap to the next one, so corners 0.5 ns apart held the steps at 0.26 ns, and 0.9 ns apart hold them at about 0.48 ns.

Node names in control loops
---------------------------

ngspice takes a dot as part of a variable's name, so ``v(xmacro.xpair$&pair.rbl_a)`` expanded to ``v(xmacro.xpair)`` and the measure failed. The macro bench keeps the suffixes in set variables and joins them.

Drawn core read too early
-------------------------

The core bench first fired sae 15 ns after the read word line, as the timing block does. On the extracted core the bitlines were then 71 mV apart near 1.67 V and the latch took the wrong value, while the schematic with the same timing had 196 mV and read correctly. The extracted bitlines carry about 26 fF of wiring each against the 4 fF estimate, and the pch_n edge couples both about 50 mV above vdd. The core bench now fires sae 30 ns after the word line (151 mV, read correctly), and the bitlines were later redrawn to about 11 fF each. Why 71 mV was decided the wrong way was shown later by the offset bisection on the same layout (next entry): its sense amplifier flipped at -85 mV on the nominal die, because the sae route coupled 5.0 fF onto latch_b against 1.2 fF onto latch_a, so a read with rbl_a 71 mV below rbl_b still fell on the side of one. The mirror-image routing that followed brought that flip point to +2.8 mV.

Sense offset of the drawn core
------------------------------

On the extracted core with no mismatch, dout flipped at an input difference (rbl_a - rbl_b at sae) of -85 mV, against 0.0 to 0.3 mV on the schematic, and pair runs read one on rows where rbl_a was the lower bitline by up to 86 mV. Deleting capacitors from a copy of the extracted netlist showed the cause. The sae route coupled 5.0 fF onto latch_b and 1.2 fF onto latch_a, which moved the flip point 190 mV toward one, while rwl0, pch_n and cell a's q, routed beside drain_a and the a-side latch and hold nets only, pulled it 76 mV back. Every routing track now holds a mirror image of itself, the drain, latch and hold pairs that cross the axis sit on adjacent tracks between supply shields, and the enable drivers are placed at the outer edges, which leaves a flip point of +2.8 mV.

Pair reads decided by the step at ff, 1.98 V, 0 C
-------------------------------------------------

Comparing the pair bits of two clean-clone CI runs showed reads at ff, 1.98 V, 0 C whose dout disagreed with the sign of 30 to 61 mV between the bitlines at sae, in different rows in each run. Two of those draws (seeds 16 and 26, pass at the point) were rerun by hand with every step at most 0.1 ns, and there every one of the 32 reads followed the sign of the differential.

Seed 16 was rerun again with the StrongARM's tail, drain, latch and output nodes saved. In the read of row 12 (61 mV at sae) the solver came into the sae edge with a 0.35 ns step. The next two steps, 0.12 and 0.08 ns, took sae_in from 0 to 1.74 V. In the second of them the tail fell from 1.23 to 0.31 V, so the decision fell inside one accepted step, and it left latch_b 0.21 V below latch_a although drain_a was the lower drain. In the 0.1 ns run the solver cut its steps to 3 to 30 ps over the same edge, and latch_a fell. At this point sae comes earliest (about 4.2 ns after the clock rise) and its edge and the latch are fastest, so a step of 0.35 ns spans the whole event.

The pair bench now runs the first read of each pass alone, takes its sae time, and places two windows on it for the whole pass. Breakpoints 0.4 ns apart start 0.9 ns before that sae and keep every step into the edge at 0.2 ns or less, and the 0.9 ns fine window ends at least 4.5 ns after the latest sae expected instead of at 21.6 ns. Because sae comes up to 16 % later over the first reads of a pass at ss, 1.62 V, 0 C (why is not shown yet), both windows reach 16 % past the first sae. The post script fails a run in which any sae falls outside either window.

Over the same 26 draws at this point the reads against the sign fell from 18 (up to 61 mV) to 1 (7.0 mV, seed 7), and the mean ber from 0.034 to 0.0072. Seeds 16 and 26 follow the sign in every read, as the 0.1 ns reference did. Seed 16 took 85 s against 82 s with the old window.

Read energy of the drawn core
-----------------------------

With the extracted core in the pair, read and macro decks, the read bench gave 1.20 and 1.44 pJ a bit at tt on two draws, against 0.51 and 0.52 pJ on the schematic and the 1 pJ of the energy row. The pair's own charge is drawn at the two clock edges, and the extracted sae, pch_n, sense tail and latch nets carry 31 to 41 fF each, all swinging the full supply every cycle. The core is now drawn in three bands with back-to-back rows, 1688 um2 against 4291 um2, and those nets carry 6 to 16 fF each (106.6 fF in sum over sae, pch_n, the inner enable nodes and the sense tail, latch, win and drain nets, against 256.2 fF). The read bench on the compact core gives 0.86 pJ a bit at tt on the same two draws.

Pair passes shared between runs
-------------------------------

To bring CI under 75 minutes, the pair bench kept each simulated pass (its rows and ngspice log) in a store beside the run folders, keyed by a hash of the models, seed, cells, deck and point, and a run at another point of the same corner and draw read its enrolment pass from there. Every run's figures then no longer came from its own simulation, and a store of results that other runs read is a cache, whatever its key. The store is gone with ``benches/pair_run.py``. The pair bench is a plain deck again, and one run reads its die at the corner's enrolment and at the four supply and temperature extremes in one ngspice process, moving between passes with ``option temp`` and ``alter``, so that 96 runs simulate the same 480 passes, each in the run that prints it. The lock now has a bit error rate row for each extreme in place of the ``at`` sweep.

sae lost in a coarse step
-------------------------

A trial of the pair bench that ran its first six reads of each pass with steps of up to 5 ns lost sae in one read of two passes (tt, sample 2, at 1.62 V, 0 C and 1.98 V, 85 C), and every later read of the pass was measured against the next cycle's sae. A rerun with the timing nodes saved showed the cause. About 5 ns after the clock rose, in one accepted step of 1.7 ns, late_n fell from 1.63 to 0.11 V with ramp2 at -0.05 V, so rd_phase ended with the ramp at 0.58 V and sae never fired. late_n is held high only by its starved load while clk is high, and its hold device makes it a latch, whose other state the solver reached in one long step, as it did with the array's cells at reltol=3e-3. Every read of the pair bench now runs in the fine-step window from the clock rise, where steps stay under 0.5 ns.

Sense delay spread from the word-line loss
------------------------------------------

With the word lines estimated at the drawn pitch (about 70 fF each), the 740 kohm reference lost 39 % of its current to them at ss, 1.62 V, 0 C once reads followed each other. Over 22 draws of the settle bench at ss (``signoff sim signoff/wavid.toml settle --corner ss --samples 32``, stopped after 22), the first read's sense delay had a sigma/mean of 0.129 and the settled one 0.157, above the 0.15 of the sense_spread row, while the reference current itself varied by 0.6 %. The spread grows as the stacks' settled current falls. That a lower current density raises the relative mismatch of the timing sink against the replica is the likely mechanism, and no run isolated it. The reference is now 460 kohm (about 2.4 uA at tt), the loss at ss 27 %, and the settled sigma/mean over 16 draws at ss 0.117. The read energy at tt rose from 0.877 to 0.955 pJ on the row's four draws. A 560 kohm trial gave 0.136 and 0.934 pJ.

Offset search without a trip point
----------------------------------

In the clean-clone CI run of 860a583 the in-place offset bench gave no trip point in 8 of 96 runs (tt samples 10, 20, 25, 27 and 31, ff samples 13, 16 and 23). Two causes were shown.

- **A step over the sense delay's detector.** Six runs had one read whose sae came 1 to 2 ns early, with its word line already falling, so that a measure found no crossing and the reads after it were measured against the wrong cycle. ff sample 23 was rerun by hand with the timing nodes saved. In read 1 the solver took a 0.7 ns step while the detector's input ramp passed 0.86 V, and in the 0.23 ns step after it the detector and the word-line close latch (late_n) both fell, 1 ns before the sae that read 0 had shown. With the steps held to 0.4 ns or less, by a maximum step or by corners, the same read's sae came at 3.85 to 3.87 ns after the clock rise. The corners were meant to keep the steps short, but they were the corners of a single pwl source, which registers its next corner only when a time point lands on its last one; in read 1 a time point landed 0.19 ps short of the first corner, and the source set no corner for the rest of the read. The bench now gives each corner its own source, whose first corner is registered again at every breakpoint before it, and places the corners at most 0.4 ns apart from the clock rise to the decision.
- **The first forced read's gain guess.** At ff samples 13 and 16 the first forced one read zero, because the guessed gain (1.5e5 V/A, from tt) is about twice the gain at ff, where sae comes after 3.3 ns instead of 5.9 ns. The guess now scales with the settle read's sense delay, and a forced read that reads the other value is repeated, up to three times, with the gain that it showed.

Every measure of a read now starts from a mark, and a read in which one finds nothing ends the run, so that no later read is measured against a stale value. On the fixed design the rerun at ff (``signoff sim signoff/wavid.toml offset --corner ff --samples 32``) printed a trip point in all 32 runs, ff sample 23 at -1.05 mV after 22 reads. memory_mv fell from an RMS of 0.30 to 0.069 mV at ff, so most of the memory measured before came from the skipped steps, not from the StrongARM. A run takes about 78 s on an idle core, against 51 s before.

Model differential from settled currents
----------------------------------------

The first agree bench fed the model each cell's settled current, the hold source's mean from 1 ns after the word line crossed 0.2 V to 0.5 ns before sae. In two draws at tt (``signoff sim signoff/wavid.toml agree --corner tt --samples 2``) every bit matched, but the model's differential came out 12 to 19 % above rbl_a - rbl_b at sae on every read, and the RMS error was 0.19 of the RMS differential, over the 0.15 of the own row agree_dv. Row 4 of draw 1 was read again by hand with the nodes saved. The line capacitance from the bench current (32.3 fF) and the sense delay gave the gain of a trim current within 3 %, and holding the bitlines 0.15 V lower cut the differential current by 3 %, so neither explained the excess. The settled level leaves out the word line's rise, during which the stacks carry less than their settled current but the read already integrates. The bench now takes each cell's current as its hold source's mean from the word line's 0.2 V crossing to sae, still on held bitlines and apart from the read. With that change the same two draws gave an error of 0.124 and 0.111, and the model's differential is still about 11 % above the read's. What sets that remainder is not yet shown.

Pair window shorter than the latch check
----------------------------------------

To save time points, the pair bench's fine window was made to end 1.5 ns past the latest sae instead of 4.5 ns. Hand reruns of one draw compared only its rows (bits, differentials and sense delays, all unchanged within 0.45 mV) and did not run ``benches/pair_post.py``, which fails a read whose sae leaves less than 3 ns of fine window for the latch. In the clean-clone CI run of 19ffc45, 88 of the 96 pair runs failed that check (ff sample 1: sae 4.22 ns after the clock rise in a 7.2 ns window), so the rows that the pair bench feeds failed too. The window ends 4.5 ns past the latest sae again.

CI over its 120 minutes
-----------------------

The CI run of c6d1601 did not finish within CI's 7,200 s, and its clean-clone run here took 138 min 29 s, where that of f446d8e, with the same benches, had taken 117 min 58 s. The run folders show the cause: the rows' runs took 1,017 CPU minutes on eight cores (pair 433, macro 343, offset 143, agree 75), and the hd row's six model reruns for the planted fault ran on the two cores that signoff gives each of three faults, 9.4 minutes after the rows. The time goes to loading the kit's transistors, about 3.3 ms an iteration for the pair fixture and 16.8 ms for the macro (``README.md``, CPU time). What made the second run a sixth slower is not shown.

The fix cuts what does not bear on a row: operating points skip the direct Newton attempt that always failed, the offset bench stops at a 0.5 mV bracket and leaves out the search after a zero, and the lift-capacitor fault is caught by LVS of the drawn core. The rows' own reads and steps are unchanged. The clean-clone run of 4329842 passed both configurations in 107 min 26 s. Its macro runs, which the cuts barely touch, took 14 % less time than in the run of c6d1601, so a run on the machine as slow as that one would come close to the 120 minutes again.
