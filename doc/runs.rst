Recorded runs
=============

Runs made outside CI, with the command, the source of the figures and what they showed.

Swapped address bits against the word-line check
------------------------------------------------

``tests/cases/decoder_address_swap.patch`` swaps raddr0 and raddr1 at the decoder's address buffers, a wiring slip that the test patterns alone cannot see, because every row holds the same column data. The patch was applied to a copy of the project and the macro bench was run there with ``signoff sim signoff/wavid.toml macro --corner tt --samples 0`` (schematic, no mismatch).

The run printed ``errors = 112``, all of them word-line errors: ``pattern_errors``, ``vote_errors`` and ``failed_test`` were 0, so the sequencer's own test passed. Half of the 112 reads address a row whose two low address bits differ, and each of those counts twice, once for the addressed line that stayed low and once for the line that rose in its place. The run took 23.5 minutes of wall time on a loaded machine.

Step size of the pair bench
---------------------------

Nine reads of one mismatch draw (tt, seed 1, with the StrongARM of the first cut) were simulated in the pair bench with steps of at most 0.1 ns as a reference and with coarser settings. With gear or trapezoidal integration at 0.5 ns every bit agreed with the sign of the differential at sae. At 1 ns with gear one bit of nine was wrong, and with steps of up to 5 ns a third were. With the double-tail comparator, over three draws at the five tt points (480 bits), a 1 ns step changed one bit against 0.5 ns, a pair whose differential at sae was 14 mV. The pair bench therefore steps at 0.5 ns.

Pattern case at three corners
-----------------------------

``benches/blocks/pattern.sp`` sets the cells by .ic so that each pair of the column holds one cell on and one off (even rows a on, odd rows b on), with no write, and reads the 16 rows. It was run on the schematic with ``signoff sim signoff/wavid.toml pattern --corner C --samples 32 -j 5`` for C = tt, ss and ff, 512 bits a corner. The offset sigmas are the offset bench's over 32 draws at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong bits
     - Weakest on-cell differential at sae
     - In offset sigmas
   * - tt
     - 0 of 512
     - 65.8 mV
     - 15.8 (4.15 mV)
   * - ss
     - 0 of 512
     - 53.1 mV
     - 13.1 (4.05 mV)
   * - ff
     - 0 of 512
     - 81.2 mV
     - 20.5 (3.96 mV)

Fine steps against a 0.1 ns reference
-------------------------------------

The pair bench holds its steps under 0.5 ns for 21.6 ns after each clock rise with breakpoint sources and lets them grow to 2 ns elsewhere. Two draws at ss, 1.62 V, 0 C (``signoff sim signoff/wavid.toml pair --corner ss --samples 2 --at vdd=1.62 --at temp=0``) were run again by hand in their run folders with the breakpoint sources removed and every step at most 0.1 ns, at default tolerances. All 64 bits of the two passes (point and enrolment) were equal, and the bitline differentials at sae differed from the reference's by at most 7.1 mV. Device bypass (``.option bypass=1``) on the same two draws also left every bit equal, within 5.0 mV of the reference, but one pass took 37.6 s against 36.3 s without it, both run at once on the same loaded machine, so the bench does not use it. On one pass of one draw, a trial window with corners 1 ns apart over 16 ns took 3,452 accepted time points against 4,548 with steps of at most 0.5 ns throughout. Most of the remaining points are taken by the truncation-error control at the precharge and sense edges, not by the windows.

In the macro bench the largest step inside the windows was 0.46 to 0.48 ns and 2 ns elsewhere, measured on the first 400 ns of tt sample 1. A 0.1 ns reference of the whole macro was not run, because it would take many hours. The first 4.8 us of the macro deck of the clean-clone CI run (tt, seed 1), which hold the wake, both test-pattern writes and their 32 reads, were run by hand with every step at most 0.1 ns. All 256 pattern bits equalled those of the CI run (2 ns outside the windows) and of the 5 ns run below, and the bitline differentials at sae agreed within 2.9 and 3.4 mV. The smallest differential among those reads was 96 mV, so this reference does not reach the key reads, where differentials are smallest. The macro bench instead judges every key read against the sign of its pair's bitline differential at sae (``sign_errors``) and counts any cell that changes outside a write (``cell_changes``).

Macro at tt with the revised blocks
-----------------------------------

``signoff sim signoff/wavid.toml macro --corner tt --samples 2 -j 2`` on the schematic printed ``errors = 0`` for both draws, with no wrong pattern bit, no lost or unresolved bit, no word-line fault, no vote or sign error, no cell changing outside a write, and no read outside the fine-step window. The latest sae came 7.97 ns (seed 1) and 6.71 ns (seed 2) after the clock rise, vvdd stayed above 1.796 V at sae, and no key bit differed between its five reads. The keys were 56659577d1e14966f0a9e884440ace2a and 5368212928ccfac31968cc5023dc4a24. Each run took 44 minutes of wall time with seven ngspice runs on the machine.

The first write after wake in tt seed 2
---------------------------------------

In the first-cut CI, tt seed 2 read neither the 0x5555 pattern nor the later key in rows 2 to 15. The same deck was run by hand to 4 us in its run folder, with q and qb of both cells of every row of pairs 0 and 7 saved, and with wwl, wr_phase, the write bitlines and vvdd. At the first-cut tolerances (reltol=3e-3, 2 ns steps) the first write landed in all 64 probed cells by 1251.03 ns, and at 1458.83 ns, during the read of row 1, 45 of them flipped within one accepted step. With the default reltol and the fine-step windows none of them changed between 1.35 and 3.04 us, and the second write at cycle 30 landed too. The cause is the solver, not the write. At the start of the write wbl_a dips to 0.18 V while the 16 cells that woke with q at 0 pull on it through their pass gates, and wwl undershoots to -0.14 V, and neither keeps a cell from writing.

Clean-clone CI run
------------------

``bash .ci/run`` in a fresh clone, with an empty HOME and CI=true, took 89 minutes 42 seconds on 8 cores and met every row it could judge. Its only failure was a stale pending row: the function row had been listed as open before the macro had run at ss and ff, and every macro run then printed 0 errors, so the row is no longer in ``signoff/pending``. Per point, over 32 draws, on the schematic:

.. list-table::
   :header-rows: 1

   * - Point
     - ber
     - Mean drop at sae
     - Mean sense delay
     - Lowest pair common mode at sae
   * - tt, 1.8 V, 27 C
     - 0
     - 0.256 V
     - 7.08 ns
     - 1.160 V
   * - tt extremes
     - 0.39 to 0.59 %
     - 0.201 to 0.306 V
     - 6.43 to 8.55 ns
     - 0.964 V
   * - ss, 1.62 V, 0 C
     - 0.20 %
     - 0.263 V
     - 12.10 ns
     - 0.896 V
   * - ss, other extremes
     - 0.20 to 0.78 %
     - 0.217 to 0.331 V
     - 8.78 to 11.13 ns
     - 1.072 V
   * - ff, 1.98 V, 85 C
     - 0.78 %
     - 0.280 V
     - 4.87 ns
     - 1.346 V
   * - ff, other extremes
     - 0 to 1.95 %
     - 0.184 to 0.286 V
     - 4.59 to 5.91 ns
     - 1.073 V

The five draws that gave no sae in the first cut now fire well within the window. Their sense delays at tt are 6.12, 6.04, 7.84, 7.01 and 7.79 ns (seeds 11, 20, 27, 31 and 32), and at ss, 1.62 V, 0 C 10.44, 10.08, 13.37, 11.92 and 13.31 ns, with mean drops of 0.16 to 0.31 V.

Shorter pair runs tried
-----------------------

One pass of the pair bench (tt, seed 1, the deck of the clean-clone CI run, run by hand with ``rusage``) took 4,374 accepted time points and 16,928 iterations, 23.4 s on an idle core. Of the time points, 62 % fall in the 21.6 ns window after each clock rise, about 150 a read, of which the breakpoint corners alone force about 100, and 20 % fall within 5 ns of the clock fall, where the precharge edge holds the truncation-error control to short steps. The changes below were run against the 0.1 ns reference of the two draws at ss, 1.62 V, 0 C described above:

.. list-table::
   :header-rows: 1

   * - Change
     - Time points, tt seed 1
     - Bits against the reference (64)
     - Largest step in the window
   * - none (corners 0.9 ns apart, trtol 7)
     - 4,374
     - all equal
     - about 0.48 ns
   * - corners 1.08 ns apart, five sources
     - 4,095
     - all equal, differentials within 3.0 mV
     - 0.57 ns
   * - corners 1.08 ns apart and trtol=14
     - 3,593
     - 3 and 3 wrong, one with 91 mV between the bitlines
     - not measured
   * - trtol=14 alone
     - not measured
     - 2 of 32 wrong (seed 1)
     - not measured

   * - steps up to 5 ns outside the windows
     - 4,050
     - all equal, differentials within 5.7 mV
     - 0.47 ns
   * - two sine sources (sin and cos, 130 MHz) switched on in the window, in place of the breakpoints, with steps up to 5 ns elsewhere
     - 3,253
     - not run
     - 0.77 ns

The looser truncation-error tolerance changed decisions with tens of mV at the inputs, and the wider spacing and the sine sources let steps inside the window exceed 0.5 ns, so none of them was kept. Steps of up to 5 ns outside the windows were kept, for 7 % fewer time points. The bench with that change was also checked at ff, 1.98 V, 85 C on two draws (``signoff sim signoff/wavid.toml pair --corner ff --samples 2 --at vdd=1.98 --at temp=85``), each rerun by hand with the breakpoint sources removed and every step at most 0.1 ns: all 64 bits were equal, the differentials at sae were within 11.8 mV of the reference's, and the smallest differential in the reference was 15.5 mV. At ff, 1.98 V, 0 C the same check failed: two draws of the clean-clone CI run of 9dab15d (seeds 16 and 26), rerun with every step at most 0.1 ns over the pass at the point, followed the sign of the differential in all 32 reads, where the CI run had read 6 against it, at 6 to 61 mV (``doc/failures.rst``).

Extracted core in the pair bench
--------------------------------

With ``wavid_core`` given its layout in a trial copy of ``signoff/wavid.toml``, the 4 fF read-bitline loads removed from ``wavid_column_pair`` and the .ic nodes renamed to the extracted names (``xpair.xcore.xcell_a_q``), ``signoff sim signoff/wavid.toml pair --corner tt --samples 2`` ran at the five tt points. Each read bitline carries 26.0 and 26.5 fF of drawn wiring (12.2 fF of it to vss, the rest to vvdd, the sense amplifier's tail, drain and latch nodes, pch_n and the other bitline). The mean drop at sae fell to 0.083 to 0.100 V at the nominal point, against about 0.25 V on the schematic, and 30 of the 32 nominal bits read one (ones 0.94 against 0.50 on the schematic over 32 draws). The extracted netlist draws other mismatch from the same seed, so the two are compared by their statistics only. The cause of the bias to one is not yet shown, so the benches keep the core's schematic.

Sense offset of the extracted core
----------------------------------

The offset was measured on the nominal die (tt, 1.8 V, 27 C, no mismatch) with the core bench's stimulus and loads. Both cells hold zero, so their read stacks are off, and each bitline is pulled through its own 100 kohm resistor to 1.62 V plus or minus half a difference, which settles before sae at 51.4 ns. A bisection on the difference finds where dout flips to within 0.3 mV, and the table gives rbl_a - rbl_b at sae there. The trials delete one class of coupling capacitors from a copy of the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Flip point (mV)
   * - Schematic
     - 0.0 to 0.3
   * - Extracted, earlier routing
     - -85
   * - Same, sae to latch_a and latch_b deleted
     - +106
   * - Same, sae to every sense net deleted
     - +114
   * - Same, sae to the latches and rwl0, pch_n and cell q to the sense nets and bitlines deleted
     - +30
   * - Same, hold to latch deleted
     - -120
   * - Extracted, mirror-image tracks
     - +2.8
   * - Same, bitlines to the sense nets deleted
     - 0.0 to 0.3
   * - Compact core
     - -1.86

The bisection is now kept as the deck ``benches/core_offset.sp`` and is run with ``signoff sim signoff/core.toml core_offset --corner C``. On the mirror-image core it reads +1.08 mV at tt, where the first hand run gave +2.8 mV. On the compact core it reads -1.86 mV at tt, -1.86 mV at ss and -1.67 mV at ff.

The pair bench was rerun on the mirror-image core as in the section above (tt, 1.8 V, 27 C, 2 draws). Ones were 0.63 and 0.50, the mean drop at sae 0.19 and 0.18 V, and one row of the first draw was decided against the bitline sign in both passes, with rbl_a 0.9 mV below rbl_b.

Crossings
---------

The specification's supply and temperature ranges cross the process corners at points that the locked corners do not run. Every block bench was run once at seven such crossings, outside CI, with ``make crossings``. The target runs ``signoff sim`` on ``benches/crossings.toml``, a configuration of kind models that lists the same leaf blocks and benches as ``signoff/wavid.toml`` with corners of its own, so that CI, which runs only ``signoff/*.toml``, never runs them. Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v62_0c
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_1v62_85c
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_1v98_0c
     - ss
     - 1.98 V
     - 0 C
     - high
   * - sf_1v62_0c
     - sf
     - 1.62 V
     - 0 C
     - nominal
   * - fs_1v98_85c
     - fs
     - 1.98 V
     - 85 C
     - nominal
   * - ff_res_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ss_res_low
     - ss
     - 1.62 V
     - 0 C
     - low

The first three keep the passives of the locked corner of the same process. ss_1v62_0c is the locked ss corner itself, and the pair bench at ss_1v62_0c, ff_1v62_85c and ss_1v98_0c repeats points that the ber row runs in CI.

The seven block benches (write, precharge, header, stack, readpath, sense_hold and sense_range) run on the nominal die (``--samples 0``). The pattern bench runs four mismatch draws a crossing (seeds 1 to 4, 64 bits) and the pair bench two (seeds 1 and 2, 32 bits), each pair draw enrolled at 1.8 V and 27 C with the same process and passives. Seeds are signoff's fixed sample numbers. The whole target took 16 minutes 26 seconds of wall time and 32 minutes of CPU time, with two ngspice runs at a time.

Where a row judges a figure, the table gives its limit: read_current for ``iread_na``, latch_hold for ``hold_errors`` and ber for the pair's ``ber``. The pattern's wrong bits, the write of every cell and the unaddressed word lines (under 0.1 vrwl) are held to what the function row counts in the macro. The header bench's ``current_na`` is held to the sleep row's 150 nA, which the specification states for the whole macro at ff, 1.98 V, 85 C, so at the other crossings it is a guide only. The sense_range bench puts a 20 mV input on the StrongARM at up to 14 common modes from 1.7 to 0.5 V, and its line gives the lowest level decided. For comparison, the pattern lines give the lowest pair common mode that the pattern bench met, taken where sae rises through 0.2 V. Figures with no row are given as they were printed, and are not judged.

No row was missed at any crossing, and no block stopped working. Every write landed in all 16 cells and held, every pattern draw read all 16 rows right, and every pair read resolved and agreed with its enrolment. The write bench contains no kit passive, and its figures at ss_res_low equal those at ss_1v62_0c. Three figures that no row judges moved far enough to note:

- At ss_res_low the StrongARM did not decide the 20 mV input at common modes of 0.720, 0.670 and 0.568 V, and decided it at 0.774 V and above. At ss_1v62_0c it decided every level down to 0.680 V, and at ff_1v62_85c every level down to 0.682 V but not 0.578 V. For comparison, ``signoff sim signoff/wavid.toml readpath sense_range header --corner tt,ff --samples 0`` decided every level down to 0.633 V at tt and down to 0.722 V at ff (1.98 V, 85 C), where 0.670 V was not decided. The lowest pair common mode at sae at ss_res_low was 1.302 V in the pattern bench and 1.250 V in the pair bench.
- At ss_res_low the pair's mean drop at sae was 0.162 and 0.191 V, under the 0.2 to 0.35 V budget that ``doc/design_review.rst`` gives for ss, 1.62 V, 0 C, with mean sense delays of 8.05 and 6.86 ns against 13.89 and 11.42 ns at ss_1v62_0c (seeds 1 and 2). Both draws read with no error. At ff_res_high the drop was 0.359 and 0.391 V.
- In the header bench the 16 mA, 1 ns write pulse took vvdd down to 0.456 V at ss_res_low and 0.508 V at sf_1v62_0c, against 0.627 V at ss_1v62_0c and 1.094 V at tt. vvdd was within 0.3 mV of the supply 100 ns later at every crossing. The design sets no bound on the droop during a write. Note that the write bench feeds vvdd from a source with no header, so no block bench combines this droop with the write of the cells. The macro bench does, at the locked corners only.

ss_1v62_0c
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 16 10

   * - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - write
     - written, held
     - 16, 16
     - 16, 16
     - met
   * - write
     - write_ns
     - 1.08 ns
     - none
     - not judged
   * - precharge
     - settle_ns
     - 1.89 ns
     - none
     - not judged
   * - header
     - droop_mv, recovery_mv
     - 41.9, -0.07 mV
     - none
     - not judged
   * - header
     - current_na
     - 0.05 nA
     - at most 150 nA
     - met
   * - stack
     - iread_na
     - 858 nA
     - at least 200 nA
     - met
   * - readpath
     - sense_delay_ns, rd_close_ns
     - 10.37, 2.93 ns
     - none
     - not judged
   * - readpath
     - rwl_other_max_v
     - 0.76 mV
     - under 0.1 vrwl (71 mV)
     - met
   * - sense_hold
     - hold_errors
     - 0
     - 0
     - met
   * - sense_range
     - decided_* (20 mV input)
     - decided down to 0.680 V, every level
     - none
     - not judged
   * - pattern
     - wrong_bits, 4 draws
     - 0 of 64
     - 0
     - met
   * - pattern
     - weakest_mv
     - 72.1 mV
     - none
     - not judged
   * - pattern
     - lowest pair common mode at sae
     - 1.166 V
     - none
     - not judged
   * - pair
     - ber, 2 draws
     - 0, 0
     - at most 0.10
     - met
   * - pair
     - sense_ns
     - 13.89, 11.42 ns
     - none
     - not judged
   * - pair
     - drop_v
     - 0.237, 0.278 V
     - none
     - not judged
   * - pair
     - dv_mv
     - 254.4, 141.6 mV
     - none
     - not judged

ff_1v62_85c
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 16 10

   * - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - write
     - written, held
     - 16, 16
     - 16, 16
     - met
   * - write
     - write_ns
     - 0.78 ns
     - none
     - not judged
   * - precharge
     - settle_ns
     - 1.00 ns
     - none
     - not judged
   * - header
     - droop_mv, recovery_mv
     - 35.4, -0.02 mV
     - none
     - not judged
   * - header
     - current_na
     - 7.90 nA
     - at most 150 nA
     - met
   * - stack
     - iread_na
     - 1197 nA
     - at least 200 nA
     - met
   * - readpath
     - sense_delay_ns, rd_close_ns
     - 4.86, 0.62 ns
     - none
     - not judged
   * - readpath
     - rwl_other_max_v
     - 0.55 mV
     - under 0.1 vrwl (58 mV)
     - met
   * - sense_hold
     - hold_errors
     - 0
     - 0
     - met
   * - sense_range
     - decided_* (20 mV input)
     - decided down to 0.682 V, not at 0.578 V
     - none
     - not judged
   * - pattern
     - wrong_bits, 4 draws
     - 0 of 64
     - 0
     - met
   * - pattern
     - weakest_mv
     - 70.3 mV
     - none
     - not judged
   * - pattern
     - lowest pair common mode at sae
     - 1.346 V
     - none
     - not judged
   * - pair
     - ber, 2 draws
     - 0, 0
     - at most 0.10
     - met
   * - pair
     - sense_ns
     - 6.35, 5.32 ns
     - none
     - not judged
   * - pair
     - drop_v
     - 0.172, 0.188 V
     - none
     - not judged
   * - pair
     - dv_mv
     - 157.0, 84.6 mV
     - none
     - not judged

ss_1v98_0c
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 16 10

   * - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - write
     - written, held
     - 16, 16
     - 16, 16
     - met
   * - write
     - write_ns
     - 0.75 ns
     - none
     - not judged
   * - precharge
     - settle_ns
     - 1.50 ns
     - none
     - not judged
   * - header
     - droop_mv, recovery_mv
     - 30.9, -0.01 mV
     - none
     - not judged
   * - header
     - current_na
     - 0.07 nA
     - at most 150 nA
     - met
   * - stack
     - iread_na
     - 1301 nA
     - at least 200 nA
     - met
   * - readpath
     - sense_delay_ns, rd_close_ns
     - 7.80, 1.78 ns
     - none
     - not judged
   * - readpath
     - rwl_other_max_v
     - 0.61 mV
     - under 0.1 vrwl (73 mV)
     - met
   * - sense_hold
     - hold_errors
     - 0
     - 0
     - met
   * - sense_range
     - decided_* (20 mV input)
     - decided down to 0.710 V, every level
     - none
     - not judged
   * - pattern
     - wrong_bits, 4 draws
     - 0 of 64
     - 0
     - met
   * - pattern
     - weakest_mv
     - 101.1 mV
     - none
     - not judged
   * - pattern
     - lowest pair common mode at sae
     - 1.476 V
     - none
     - not judged
   * - pair
     - ber, 2 draws
     - 0, 0
     - at most 0.10
     - met
   * - pair
     - sense_ns
     - 10.03, 8.36 ns
     - none
     - not judged
   * - pair
     - drop_v
     - 0.303, 0.352 V
     - none
     - not judged
   * - pair
     - dv_mv
     - 285.7, 161.0 mV
     - none
     - not judged

sf_1v62_0c
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 16 10

   * - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - write
     - written, held
     - 16, 16
     - 16, 16
     - met
   * - write
     - write_ns
     - 0.90 ns
     - none
     - not judged
   * - precharge
     - settle_ns
     - 1.72 ns
     - none
     - not judged
   * - header
     - droop_mv, recovery_mv
     - 42.4, 0.04 mV
     - none
     - not judged
   * - header
     - current_na
     - 0.05 nA
     - at most 150 nA
     - met
   * - stack
     - iread_na
     - 1102 nA
     - at least 200 nA
     - met
   * - readpath
     - sense_delay_ns, rd_close_ns
     - 6.46, 1.51 ns
     - none
     - not judged
   * - readpath
     - rwl_other_max_v
     - 0.48 mV
     - under 0.1 vrwl (60 mV)
     - met
   * - sense_hold
     - hold_errors
     - 0
     - 0
     - met
   * - sense_range
     - decided_* (20 mV input)
     - decided down to 0.614 V, every level
     - none
     - not judged
   * - pattern
     - wrong_bits, 4 draws
     - 0 of 64
     - 0
     - met
   * - pattern
     - weakest_mv
     - 70.7 mV
     - none
     - not judged
   * - pattern
     - lowest pair common mode at sae
     - 1.220 V
     - none
     - not judged
   * - pair
     - ber, 2 draws
     - 0, 0
     - at most 0.10
     - met
   * - pair
     - sense_ns
     - 8.54, 7.17 ns
     - none
     - not judged
   * - pair
     - drop_v
     - 0.218, 0.254 V
     - none
     - not judged
   * - pair
     - dv_mv
     - 219.6, 121.0 mV
     - none
     - not judged

fs_1v98_85c
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 16 10

   * - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - write
     - written, held
     - 16, 16
     - 16, 16
     - met
   * - write
     - write_ns
     - 0.71 ns
     - none
     - not judged
   * - precharge
     - settle_ns
     - 1.03 ns
     - none
     - not judged
   * - header
     - droop_mv, recovery_mv
     - 28.6, 0.00 mV
     - none
     - not judged
   * - header
     - current_na
     - 5.63 nA
     - at most 150 nA
     - met
   * - stack
     - iread_na
     - 1357 nA
     - at least 200 nA
     - met
   * - readpath
     - sense_delay_ns, rd_close_ns
     - 7.08, 1.00 ns
     - none
     - not judged
   * - readpath
     - rwl_other_max_v
     - 0.90 mV
     - under 0.1 vrwl (70 mV)
     - met
   * - sense_hold
     - hold_errors
     - 0
     - 0
     - met
   * - sense_range
     - decided_* (20 mV input)
     - decided down to 0.654 V, every level
     - none
     - not judged
   * - pattern
     - wrong_bits, 4 draws
     - 0 of 64
     - 0
     - met
   * - pattern
     - weakest_mv
     - 119.1 mV
     - none
     - not judged
   * - pattern
     - lowest pair common mode at sae
     - 1.555 V
     - none
     - not judged
   * - pair
     - ber, 2 draws
     - 0, 0
     - at most 0.10
     - met
   * - pair
     - sense_ns
     - 8.93, 7.55 ns
     - none
     - not judged
   * - pair
     - drop_v
     - 0.293, 0.325 V
     - none
     - not judged
   * - pair
     - dv_mv
     - 238.4, 133.7 mV
     - none
     - not judged

ff_res_high
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 16 10

   * - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - write
     - written, held
     - 16, 16
     - 16, 16
     - met
   * - write
     - write_ns
     - 0.60 ns
     - none
     - not judged
   * - precharge
     - settle_ns
     - 1.06 ns
     - none
     - not judged
   * - header
     - droop_mv, recovery_mv
     - 28.3, -0.00 mV
     - none
     - not judged
   * - header
     - current_na
     - 13.45 nA
     - at most 150 nA
     - met
   * - stack
     - iread_na
     - 1355 nA
     - at least 200 nA
     - met
   * - readpath
     - sense_delay_ns, rd_close_ns
     - 7.92, 1.10 ns
     - none
     - not judged
   * - readpath
     - rwl_other_max_v
     - 0.79 mV
     - under 0.1 vrwl (58 mV)
     - met
   * - sense_hold
     - hold_errors
     - 0
     - 0
     - met
   * - sense_range
     - decided_* (20 mV input)
     - decided down to 0.717 V, every level
     - none
     - not judged
   * - pattern
     - wrong_bits, 4 draws
     - 0 of 64
     - 0
     - met
   * - pattern
     - weakest_mv
     - 144.6 mV
     - none
     - not judged
   * - pattern
     - lowest pair common mode at sae
     - 1.494 V
     - none
     - not judged
   * - pair
     - ber, 2 draws
     - 0, 0
     - at most 0.10
     - met
   * - pair
     - sense_ns
     - 9.93, 8.33 ns
     - none
     - not judged
   * - pair
     - drop_v
     - 0.359, 0.391 V
     - none
     - not judged
   * - pair
     - dv_mv
     - 271.5, 156.2 mV
     - none
     - not judged

ss_res_low
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 16 10

   * - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - write
     - written, held
     - 16, 16
     - 16, 16
     - met
   * - write
     - write_ns
     - 1.08 ns
     - none
     - not judged
   * - precharge
     - settle_ns
     - 1.55 ns
     - none
     - not judged
   * - header
     - droop_mv, recovery_mv
     - 41.9, 0.28 mV
     - none
     - not judged
   * - header
     - current_na
     - 0.05 nA
     - at most 150 nA
     - met
   * - stack
     - iread_na
     - 1117 nA
     - at least 200 nA
     - met
   * - readpath
     - sense_delay_ns, rd_close_ns
     - 5.97, 1.19 ns
     - none
     - not judged
   * - readpath
     - rwl_other_max_v
     - 0.53 mV
     - under 0.1 vrwl (72 mV)
     - met
   * - sense_hold
     - hold_errors
     - 0
     - 0
     - met
   * - sense_range
     - decided_* (20 mV input)
     - decided down to 0.774 V, not at 0.720, 0.670, 0.568 V
     - none
     - not judged
   * - pattern
     - wrong_bits, 4 draws
     - 0 of 64
     - 0
     - met
   * - pattern
     - weakest_mv
     - 54.3 mV
     - none
     - not judged
   * - pattern
     - lowest pair common mode at sae
     - 1.302 V
     - none
     - not judged
   * - pair
     - ber, 2 draws
     - 0, 0
     - at most 0.10
     - met
   * - pair
     - sense_ns
     - 8.05, 6.86 ns
     - none
     - not judged
   * - pair
     - drop_v
     - 0.162, 0.191 V
     - none
     - not judged
   * - pair
     - dv_mv
     - 178.1, 98.8 mV
     - none
     - not judged

Pair and read benches on the mirror-image core
----------------------------------------------

``signoff/wavid.toml`` gives ``wavid_core`` its layout, so every deck that holds the core simulates the netlist that Magic extracts from ``build/gds/wavid_core.gds`` (capacitance only), and ``wavid_column_pair`` no longer adds 4 fF to each read bitline. The decks name the core's inner nets as they are extracted (``xpair.xcore.xcell_a_q``), because signoff translates schematic names only where the core is instantiated at a deck's top level. The read bench no longer raises the threshold of cell a's m8 by 0.5 mV, because the extracted devices are renumbered. The sample's mismatch unbalances the pair instead, and on the nominal die the drawn core's own asymmetry does. Its ``precharge_pj`` is the pair supply's charge over the low clock half (200 to 250 ns) times the supply, which adds the reset of the sense amplifier and the enable drivers to the current of the two precharge transistors. The figures of this section come from the mirror-image core, the layout before the compact one below.

The pair bench was run with ``make layout`` and then ``signoff sim signoff/wavid.toml pair --corner C --samples 2 --at vdd=V --at temp=T`` at tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 85 C). No bit was left unresolved. A read counts against the sign when dout disagrees with the sign of rbl_a - rbl_b at sae in ``pair_rows.txt``, over both passes (32 reads a draw).

.. list-table::
   :header-rows: 1

   * - Point
     - Draw
     - ones
     - ber
     - drop_v
     - dv_mv
     - sense_ns
     - Reads against the sign
   * - tt
     - 1
     - 0.625
     - 0
     - 0.193 V
     - 147.0 mV
     - 8.27 ns
     - row 9 in both passes, -1.09 mV
   * - tt
     - 2
     - 0.500
     - 0
     - 0.185 V
     - 118.9 mV
     - 7.00 ns
     - none
   * - ss
     - 1
     - 0.625
     - 0
     - 0.207 V
     - 175.9 mV
     - 14.26 ns
     - row 9 in both passes, -0.13 and -0.38 mV
   * - ss
     - 2
     - 0.500
     - 0
     - 0.196 V
     - 140.0 mV
     - 11.81 ns
     - none
   * - ff
     - 1
     - 0.625
     - 0
     - 0.203 V
     - 126.8 mV
     - 5.70 ns
     - row 9 in both passes, -1.36 and -0.99 mV
   * - ff
     - 2
     - 0.500
     - 0.0625
     - 0.191 V
     - 102.3 mV
     - 4.92 ns
     - row 4 at the point, +5.15 mV, read as 0

The ff error of draw 2 is that row 4. Every other read against the sign had less than 1.4 mV between the bitlines, well inside the comparator's offset sigma of about 4 mV.

The read bench was run with ``signoff sim signoff/wavid.toml read --corner C --samples 2`` at tt and ss. The schematic figures come from the deck before the switch (schematic core, 4 fF bitline loads, the 0.5 mV threshold step, and ``precharge_pj`` from the precharge transistors alone), run the same way. The extracted netlist draws other mismatch from the same seed, so a draw is not the same die in both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Draw
     - Netlist
     - cycle_ns
     - read_ns
     - precharge_ns
     - energy_pj
     - pair_pj
     - shared_pj
     - precharge_pj
   * - tt
     - 1
     - extracted
     - 8.55
     - 7.12
     - 1.43
     - 1.440
     - 1.285
     - 1.238
     - 0.603
   * - tt
     - 2
     - extracted
     - 9.33
     - 7.98
     - 1.35
     - 1.200
     - 1.052
     - 1.189
     - 0.607
   * - tt
     - 1
     - schematic
     - 7.06
     - 6.10
     - 0.95
     - 0.508
     - 0.361
     - 1.172
     - 0.146
   * - tt
     - 2
     - schematic
     - 7.83
     - 6.87
     - 0.96
     - 0.516
     - 0.377
     - 1.113
     - 0.148
   * - ss
     - 1
     - extracted
     - 15.43
     - 13.23
     - 2.20
     - 1.130
     - 1.021
     - 0.875
     - 0.485
   * - ss
     - 2
     - extracted
     - 14.65
     - 12.63
     - 2.02
     - 0.955
     - 0.849
     - 0.844
     - 0.493
   * - ss
     - 1
     - schematic
     - 11.19
     - 9.73
     - 1.46
     - 0.393
     - 0.291
     - 0.815
     - 0.122
   * - ss
     - 2
     - schematic
     - 12.09
     - 10.62
     - 1.47
     - 0.394
     - 0.295
     - 0.785
     - 0.126

The cycle stays far inside 200 ns, but the read energy at tt exceeds the 1 pJ of the energy row. The pair's own draw is about three times the schematic's, and it is taken at the two clock edges: on the nominal tt die, 284 fC in the 5 ns after the clock falls and 248 fC in the 5 ns after sae rises, with under 0.1 uA between them. Summed over every extracted capacitor that touches the net, sae carries 41 fF, pch_n 40 fF, the sense tail 31 fF, each StrongARM latch node 31 fF, each of win_a and win_b 18 fF and each inner enable node 14 fF. All of them swing the full supply in every cycle, sae, pch_n and the enable nodes on both edges.

The pattern and readpath benches, which also hold the core, ran on the nominal tt die (``--samples 0``). The pattern bench read 0 wrong bits of 16, with the weakest on-cell 186 mV clear. The readpath bench's drop_v, taken when sae is half way up, fell from 0.173 V on the schematic to 0.046 V, and its sense delay rose from 6.21 to 6.57 ns.

Compact core
------------

The core was redrawn in three bands, each an nmos and a pmos row facing one routing channel. The enable drivers, the output latch and the precharge devices are placed in the bottom band, the StrongARM in the middle one and the two row-0 cells on top. The pmos rows of the two lower bands stand back to back with the lift capacitors between them on the axis, and the second stage of each enable driver is split into two halves, one on each side of the axis. The core is 1688 um2 against 4291 um2, and ``signoff run signoff/core.toml`` passes DRC, LVS, core_cycle (52.4 ns at ss) and the planted riser-via fault. Each figure below is the sum of every extracted capacitor that touches the net in ``build/signoff/core/netlists/wavid_core.spice``.

.. list-table::
   :header-rows: 1

   * - Net
     - Previous layout (fF)
     - Compact core (fF)
   * - sae
     - 41.1
     - 15.9
   * - pch_n
     - 39.5
     - 8.6
   * - xenable_pch
     - 14.1
     - 9.4
   * - xenable_sae_n
     - 14.2
     - 10.0
   * - xsense_tail
     - 30.8
     - 7.1
   * - xsense_latch_a, xsense_latch_b
     - 30.5, 30.6
     - 12.9, 12.9
   * - xsense_win_a, xsense_win_b
     - 18.1, 18.1
     - 8.5, 8.5
   * - xsense_drain_a, xsense_drain_b
     - 9.6, 9.5
     - 6.4, 6.3
   * - Sum of the nets above
     - 256.2
     - 106.6
   * - xsense_hold_a, xsense_hold_b
     - 29.1, 29.2
     - 11.3, 11.3
   * - rbl_a, rbl_b
     - 11.4, 11.5
     - 13.2, 13.3

The bitlines gained about 2 fF each, mostly to vss and to each other. The read bench was run on the compact core as in the section above, with ``signoff sim signoff/wavid.toml read --corner C --samples 2`` with the new ``layout/wavid_core.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Draw
     - cycle_ns
     - read_ns
     - precharge_ns
     - energy_pj
     - pair_pj
     - shared_pj
     - precharge_pj
   * - tt
     - 1
     - 7.81
     - 6.52
     - 1.30
     - 0.866
     - 0.720
     - 1.174
     - 0.446
   * - tt
     - 2
     - 9.12
     - 7.65
     - 1.47
     - 0.864
     - 0.721
     - 1.142
     - 0.450
   * - ss
     - 1
     - 12.24
     - 10.32
     - 1.92
     - 0.685
     - 0.581
     - 0.827
     - 0.361
   * - ss
     - 2
     - 14.38
     - 12.15
     - 2.23
     - 0.676
     - 0.574
     - 0.811
     - 0.361

The read energy at tt is 0.86 pJ a bit, inside the 1 pJ of the energy row, against 1.20 and 1.44 pJ on the previous layout. The pair's own part fell from 1.05 and 1.29 pJ to 0.72 pJ, of which the precharge half carries 0.45 pJ. The pair and macro benches have not yet been run on the compact core.

Macro steps outside the windows
-------------------------------

The macro deck of the clean-clone CI run (tt, seed 1) was run by hand twice at once, with steps outside the windows limited to 2 ns and to 5 ns. The 5 ns run took 51,830 time points and 36.6 minutes against 54,669 and 37.9 minutes. Its key (56659577d1e14966f0a9e884440ace2a), every bit of its 112 reads and its post-script figures were the same (``errors = 0``, no sign error, coarse read or cell change), and the bitline differentials at sae were within 1.9 mV. The macro bench now lets steps grow to 5 ns outside the windows.

Steps across the sae edge
-------------------------

The pair bench now places its fine window and a second set of breakpoints, 0.4 ns apart across the sae edge, on the sae time of a first read that it runs alone in each pass (``doc/failures.rst``). The bench was run with ``signoff sim signoff/wavid.toml pair --corner ff --samples 26 --at vdd=1.98 --at temp=0 -j 4`` on the schematic. A read counts against the sign when dout disagrees with the sign of rbl_a - rbl_b at sae in ``pair_rows.txt``, over the pass at the point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Reads against the sign
     - Largest differential against the sign
     - Mean ber
   * - fine window only (clean-clone CI run of 9dab15d)
     - 18 of 416
     - 61 mV
     - 0.034
   * - fine window and sae breakpoints
     - 1 of 416 (seed 7, row 0)
     - 7.0 mV
     - 0.0072

Seed 16 was run by hand twice at once from the same deck, once with the new windows and once with the old 21.6 ns window alone. The new deck read rows 12 and 14 (65 and 11.5 mV at sae) with the sign, where the old one read them against it, and it took 85.8 s against 82.2 s of wall time. In seeds 16 and 26 every read follows the sign, as it did in their 0.1 ns references.

The same deck was run at every pair point of ss, tt and ff with two draws (``signoff sim signoff/wavid.toml pair --corner ss,tt,ff --samples 2 -j 4``, in two calls). No read was against the sign, and every sae of the 60 passes fell inside both windows with at least 0.86 ns to spare. The latest sae of a pass came up to 12 % after its first read's at ss, 1.98 V, 0 C.

Each pair pass run once
-----------------------

The pair bench is now ``benches/pair_run.py``, signoff's command for the pair bench. For each corner, point and draw it runs ``benches/pair.sp`` once at the point and once at the corner's enrolment (1.8 V, 27 C), each pass in its own ngspice run, and keeps each pass's rows in the bench folder under a hash of its models, seed, cells, deck and point. The five points of a corner then share one enrolment pass of each draw, and a corner's own point, which is also one of its four extremes at ss and ff, is simulated once: the locked rows need 480 passes where the deck that ran both passes itself simulated 928. A run that reads a stored pass also prints that pass's ngspice log, so that every run's output holds the logs of both its passes.

The change was checked with ``signoff sim signoff/wavid.toml pair --corner ss --samples 2 --at vdd=1.62 --at temp=0 -j 2``, once with the previous deck (both passes in one ngspice run, the enrolment set by ``alterparam vdd`` and ``option temp``) and once with ``pair_run.py``. Every one of the 64 rows of ``pair_rows.txt`` (bit level, both bitlines and vvdd at sae, sense delay and windows) was equal to the printed digits, so the draw, the windows and the decisions do not depend on which run holds the pass. The two runs of the new bench took 71 s of wall time together, with two macro runs on the machine, 33 s a pass.

Clean-clone CI run on the extracted core
----------------------------------------

``bash .ci/run`` in a fresh clone of commit 5431d98, with an empty HOME and CI=true, took 72 minutes 11 seconds on 8 cores (AMD EPYC). ``signoff run signoff/core.toml`` ended in SIGNOFF PASS and ``signoff run signoff/wavid.toml`` in SIGNOFF OPEN, with every failure on ``signoff/pending`` (the model, the agreement bench and the sequencer's checks and flow). The pair, read, sleep and macro benches simulated the core that Magic extracts from ``build/gds/wavid_core.gds`` (capacitance only) with the other blocks' schematics. The offset, stack and sense_hold benches hold the sense amplifier, the cell and the bias as schematics.

Per point, over 32 draws. ber is against the corner's enrolment (1.8 V, 27 C); the drop is vvdd less the mean of the two bitlines at sae; a read is against the sign when dout disagrees with the sign of rbl_a - rbl_b at sae, over the pass at the point (512 reads).

.. list-table::
   :header-rows: 1

   * - Point
     - ber
     - Mean drop at sae
     - Mean sense delay
     - Latest sae
     - Lowest pair common mode
     - Reads against the sign (largest differential)
   * - tt, 1.8 V, 27 C
     - 0
     - 0.150 V
     - 7.31 ns
     - 9.05 ns
     - 1.350 V
     - 14 (12.5 mV)
   * - tt extremes
     - 0.39 to 0.78 %
     - 0.114 to 0.184 V
     - 6.64 to 8.81 ns
     - 11.21 ns
     - 1.153 V
     - 10 to 18 (12.6 mV)
   * - ss, 1.62 V, 0 C
     - 0.20 %
     - 0.165 V
     - 12.40 ns
     - 16.05 ns
     - 1.088 V
     - 11 (9.9 mV)
   * - ss, other extremes
     - 0.39 to 0.59 %
     - 0.129 to 0.208 V
     - 8.98 to 11.43 ns
     - 13.91 ns
     - 1.231 V
     - 10 to 16 (13.8 mV)
   * - ff, 1.98 V, 85 C
     - 0
     - 0.154 V
     - 5.09 ns
     - 6.04 ns
     - 1.580 V
     - 16 (12.6 mV)
   * - ff, other extremes
     - 0.39 to 1.37 %
     - 0.098 to 0.163 V
     - 4.80 to 6.13 ns
     - 7.68 ns
     - 1.220 V
     - 13 to 23 (14.1 mV)

The largest differential read against its sign, 14.1 mV, is 3.4 offset sigmas (4.15 mV at tt). The mean drop at ss, 1.62 V, 0 C is 0.165 V, under the plan's 0.2 to 0.35 V (0.263 V on the schematic core in the earlier clean-clone run). On the extracted core a bitline whose cell is off stands above vvdd at sae: in the pattern case at tt, 1.8 V, 27 C (``signoff sim signoff/wavid.toml pattern --corner tt``, nominal die) the off bitlines read 1.877 to 1.898 V against 1.795 V of vvdd, and the on bitlines 1.700 to 1.704 V, so the drop from vvdd understates the discharge by about 0.09 V. How much of the lower drop comes from the lift and how much from the drawn wiring (about 26 fF a bitline) is not yet shown. The lowest pair common mode there, 1.088 V, is 0.41 V above the 0.68 V down to which ``benches/blocks/sense_range.sp`` decided a 20 mV input (about 5 offset sigmas) at ss_1v62_0c.

The six macro runs read 0 errors (no wrong pattern bit, unresolved key bit, word-line fault, sign error over 20 mV, coarse read or cell change). Seed 1 read a459c1c516c6d8cfa3d4165b7c3c91af at tt and ff and two bits otherwise at ss; seed 2 read 49538c61b583b0e0f997bd20003bb233 at tt and ss and one bit otherwise at ff. The lowest vvdd at any sae was 1.7962 V at tt, 1.6170 V at ss and 1.9738 V at ff, and the latest sae 8.45, 14.60 and 5.81 ns. The operating point of ff seed 1 converged only through ngspice's transient fallback after gmin and source stepping failed (ss seed 2 needed true gmin stepping); the sequencer wakes the macro and writes every cell before its first read, and that run read 0 errors.

Run times, from the files of each run folder: a pair run 37.6 s on average (480 runs, 301 CPU minutes; 480 passes simulated and 448 read from the pass store), a macro run 38.6 to 47.5 minutes (ff fastest, ss slowest; 257 CPU minutes), offset 3.6 s (96 runs), read 23.8 s (8 runs), stack 0.7 s (99 runs), sleep 43 s and its planted-fault rerun 47 s.

The same command on a fresh clone of edd0d8b, which adds only the printing of stored pass logs and these notes, took 64 minutes 11 seconds, and printed the same figures and keys as above. Its run times: a pair run 32.9 s on average (a simulated pass 32.7 s; 263 CPU minutes), a macro run 35.4 to 42.7 minutes (233 CPU minutes), offset 3.4 s, read 20.2 s, stack 0.6 s, sleep 40 s and its fault rerun 41 s. A third run, of e0a29b1, which drops the pair fixture's unused thermometer source, took 60 minutes 38 seconds and printed the same figures and keys again (a simulated pair pass 30.2 s, a macro run 34.5 to 41.7 minutes). No other simulation ran on the machine during any of the three runs, and what made the first one longer is not yet shown.

Word-line loads at the drawn pitch and the settling bias
--------------------------------------------------------

The estimated wires now follow the drawn pair pitch of 34.4 um. The figure per um comes from a Magic extraction (the kit's default extract style) of a 34.4 um met2 track between two grounded neighbours at the core's 0.6 um pitch: 5.92 fF, or 0.172 fF/um (0.081 fF/um for the track alone). The extracted core already carries 2.64 um of rwl0, 2.9 um each of pch_in and sae_in and 21.15 um of wwl, so the column pair adds the rest of its pitch. A word line seen from one pair is then 61 fF for the other seven pairs (14 M8 gates at 1.4 fF and 7 x 34.4 um) and about 70 fF in all, against 28 fF before. pch_in and sae_in carry 55.4 fF for the other pairs, wr_phase 69.4 fF and wwl 1.02 pF. The write bench at ss with the heavier wwl raised it in 1.33 ns and wrote all 16 cells, and the readpath bench at ss gave a word-line rise of 1.10 ns and a vrwl dip of 3.0 %. core_cycle at ss moved from 52.41 to 52.44 ns.

Each read charges its word line from vrwl, which takes the charge from the reference current, so the replica, the cells and the timing sink run below their static current once reads follow each other. ``benches/blocks/settle.sp`` reads 24 rows of the pair fixture with every cell at one on the nominal die (steps of at most 0.5 ns) and compares the first read with the settled ones (``signoff sim signoff/wavid.toml settle --corner C --samples 0``, with ``--at vdd=1.62,1.98 --at temp=0,85`` for the extremes). The loss is one minus the settled replica current over the static one. sae is the clock rise to sae at 0.2 V, and the room is what is left of the 50 ns high half after the StrongARM outputs split by half the supply. The table is for the 460 kohm reference.

.. list-table::
   :header-rows: 1

   * - Point
     - vrwl, first to settled
     - Static reference
     - Loss
     - sae, first to settled
     - Room left
   * - tt, 1.8 V, 27 C
     - 0.690 to 0.685 V
     - 2.37 uA
     - 18.1 %
     - 4.29 to 4.75 ns
     - 44.4 ns
   * - tt, 1.62 V, 0 C
     - 0.695 to 0.690 V
     - 2.00 uA
     - 21.6 %
     - 5.67 to 6.00 ns
     - 42.8 ns
   * - tt, 1.62 V, 85 C
     - 0.646 to 0.639 V
     - 2.01 uA
     - 19.6 %
     - 5.11 to 5.72 ns
     - 42.9 ns
   * - tt, 1.98 V, 0 C
     - 0.715 to 0.712 V
     - 2.74 uA
     - 16.4 %
     - 3.73 to 4.07 ns
     - 45.2 ns
   * - tt, 1.98 V, 85 C
     - 0.669 to 0.664 V
     - 2.72 uA
     - 15.4 %
     - 3.94 to 4.57 ns
     - 44.6 ns
   * - ss, 1.62 V, 0 C
     - 0.735 to 0.726 V
     - 1.73 uA
     - 26.2 %
     - 7.76 to 8.86 ns
     - 39.8 ns
   * - ss, 1.62 V, 85 C
     - 0.685 to 0.674 V
     - 1.75 uA
     - 23.9 %
     - 7.32 to 8.35 ns
     - 40.1 ns
   * - ss, 1.98 V, 0 C
     - 0.755 to 0.750 V
     - 2.41 uA
     - 19.8 %
     - 5.14 to 5.70 ns
     - 43.6 ns
   * - ss, 1.98 V, 85 C
     - 0.708 to 0.701 V
     - 2.39 uA
     - 18.4 %
     - 5.42 to 6.18 ns
     - 42.9 ns
   * - ff, 1.62 V, 0 C
     - 0.659 to 0.656 V
     - 2.35 uA
     - 17.3 %
     - 4.26 to 3.96 ns
     - 44.9 ns
   * - ff, 1.62 V, 85 C
     - 0.611 to 0.607 V
     - 2.36 uA
     - 15.8 %
     - 3.84 to 3.92 ns
     - 44.8 ns
   * - ff, 1.98 V, 0 C
     - 0.679 to 0.677 V
     - 3.19 uA
     - 13.1 %
     - 3.07 to 3.34 ns
     - 46.0 ns
   * - ff, 1.98 V, 85 C
     - 0.633 to 0.630 V
     - 3.17 uA
     - 12.4 %
     - 2.80 to 3.07 ns
     - 46.2 ns

The bias settles within about five reads, and later reads agree to 0.1 ns. With the 740 kohm reference that the design had before, the loss was 18.2 to 39.0 % (39.0 % at ss, 1.62 V, 0 C, where sae moved from 11.10 to 16.27 ns), and 10.7 % at tt with the 6 um wires. The word lines draw 0.37 to 0.46 uA, so a loss under 10 % everywhere would need about 4.7 uA of reference at ss, 1.62 V, 0 C. The loss is left at 12 to 26 %: the cells and the timing sink lose current alike, so the drop at sae holds, and the latest settled sae leaves 39.8 ns of the high half at the worst point. The 740 kohm reference was dropped because its loss widened the sense delay's spread (``doc/failures.rst``). On the nominal die with 740 kohm the mean drop at sae rose from the first read to the settled ones, from 0.057 to 0.087 V at ss, 1.62 V, 0 C, from 0.067 to 0.073 V at tt and from 0.083 to 0.084 V at ff, 1.98 V, 85 C. Why it grows at ss is not yet shown.

The read bench after the wire change, with the 740 kohm reference (``signoff sim signoff/wavid.toml read --corner C --samples 4``, and ``--samples 0`` for the nominal die). With the 460 kohm reference the CI clone run of 860a583 gave 0.941 to 0.955 pJ at tt and cycles of 10.5 to 12.6 ns at ss, and runs outside CI gave 0.999 pJ on the nominal tt die, 1.579 pJ on the nominal ff die and 1.467 to 1.501 pJ at ff with mismatch:

.. list-table::
   :header-rows: 1

   * - Run
     - energy_pj
     - pair_pj
     - shared_pj
     - precharge_pj
     - cycle_ns
   * - tt, samples 1 to 4
     - 0.8746 to 0.8771
     - 0.7008 to 0.7066
     - 1.3482 to 1.4065
     - 0.4368 to 0.4492
     - 8.03 to 10.00
   * - ff, 1.98 V, 85 C, nominal die
     - 1.6384
     - 1.3348
     - 2.4290
     - 0.6588
     - 6.77
   * - ff, 1.98 V, 85 C, samples 1 to 4
     - 1.3756 to 1.4066
     - 1.0682 to 1.0921
     - 2.4158 to 2.5311
     - 0.6527 to 0.6704
     - 5.93 to 6.70
   * - ss, 1.62 V, 0 C, samples 1 to 4
     - 0.7084 to 0.7202
     - 0.5846 to 0.5992
     - 0.9609 to 1.0221
     - 0.3609 to 0.3763
     - 13.05 to 16.20

Of the pair's own 0.70 pJ at tt, the precharge half takes about 0.44 pJ, most of the rest being the StrongARM's full-swing nodes and the enables. The energy row is held at tt only; the ff figures are given for the datasheet, and the nominal die's balanced pair decides slowest there.

Offset measured in place
------------------------

``benches/offset.sp`` reads row 0 of the pair fixture again and again in one transient, with every cell at one, and stops in each precharge half to set the next read. A bench current on rbl_a, from the word line's rise to its fall as a cell's would run, sets the differential at sae (about -0.15 mV/nA at tt). Two reads without current settle the bias, a forced read gives the current's gain, and then every trial read follows a read that the bench forces to one or to zero with about 100 mV. A search in current first widens its steps until the decisions bracket the trip point, then halves the bracket until it is under 0.5 mV at sae (0.2 mV up to commit c6d1601). ``offset_mv`` is rbl_a - rbl_b at sae (sae at 0.2 V, as in the pair bench) where the decision after a one flips, taken from a straight-line fit of the search's trials against current at the bracket's middle. A negative offset reads one with rbl_a below rbl_b. With ``--at memory=1`` a second search follows a read forced to zero, and ``memory_mv`` is the first trip point less that one; CI leaves that search out, as no row reads it (it ran in CI up to commit c6d1601). ``cm_sae_v`` and ``drop_sae_v`` give the common mode at sae and its drop below vvdd. The first forced read's gain is guessed from the settle read's sense delay (1.5e5 V/A at 5.9 ns), and a forced read that reads the other value is repeated, up to three times, with the gain that it showed. A run fails when a read is still undecided at its end, a measure of a read finds nothing, a forced read still reads the other value after three repeats, a bracket inverts, or the search needs more than 12 trials a search or 56 reads.

ngspice sets no breakpoint for a pulse source that ``alter`` moves in a stopped transient, and a voltage-source pwl keeps its old next breakpoint, so the first version took a whole StrongARM decision in one 0.55 ns step. The bench places its step corners with current-source pwl sources, which register their next corner at the first breakpoint after the alter. A single source with many corners loses the rest of them when one time point misses a corner (``doc/failures.rst``, Offset search without a trip point), so each corner has its own source (56 of them, carrying no current): up to 0.4 ns apart from the clock rise to 0.4 ns before sae, 0.1 ns apart across the sae edge and 0.4 ns apart to 3.6 ns after it. A first version that ended the trim current 0.5 ns before sae left the cells' own difference to act alone over the gap, and in tt sample 4 (-590 nA of trim) a sae 0.19 ns later than placed moved the differential by 3 mV, so the bits contradicted each other and the search ran out of trials.

These checks were made on the layout before the drain equaliser (``signoff sim signoff/wavid.toml offset --corner C --samples 4``). Two extra reads after the search on tt samples 1 and 2 gave the expected bits: with trip points of -10.35 and -11.53 mV, reads at -7.31 and -8.56 mV gave one and reads at -13.42 and -14.58 mV gave zero. A copy with denser corners (0.4 ns apart, and 0.1 to 0.2 ns apart from 0.4 ns before sae to 4.4 ns after it, forced reads included) moved the trip point by 0.29 to 0.77 mV on five draws (ss samples 1 to 3, ff samples 1 and 2), more than the search's resolution, because at ss the decisions near the trip point take 3 to 9 ns, past the dense corners. Over the four draws at each corner the offset sigma was 7.22, 6.68 and 6.97 mV at tt, ss and ff with means of -5.27, -4.11 and -6.05 mV, in line with the probit fit of the earlier CI run's reads (about 6.5 mV and -4 to -6 mV), against 4 mV and no mean from the isolated bench, which stays as the block bench ``sense_offset``. A run took 79 to 117 s on a loaded machine.

In the clean-clone CI run of 7561922, after the fix for the searches that ended without a trip point (``doc/failures.rst``), all 96 runs printed one. The offset sigma was 8.04, 8.06 and 7.48 mV at tt, ss and ff over 32 draws each, with means of 0.71, 0.36 and 0.80 mV and a common mode at sae of 1.718, 1.549 and 1.893 V. memory_mv had an RMS of 0.158, 0.167 and 0.069 mV (at most 0.59 mV), against 1.21, 0.33 and 0.30 mV in the run of 860a583, whose skipped steps had moved the trip points. A search took at most 34 reads, and a run 84 s on average on the loaded machine.

One run a die in the pair bench
-------------------------------

``benches/pair.sp`` reads one die at the corner's enrolment (1.8 V, 27 C) and at the four supply and temperature extremes in one ngspice process. Each pass sets ``option temp``, the supply and every source that follows it with ``alter``, runs the first read alone to place its two step windows with ``alter`` of the window sources (``benches/pair_steps.inc``), and then reads the 16 rows. A bench sink on vrwl draws the word lines' mean charge current (0.45 uA) during the operating point only, so that the first reads start near the settled bias (see the section on word-line loads above). ``pair_passes.txt`` records, for each pass, the mean of v(vdd), the high levels of the clock, re and address sources and the temperature read from a bench thermometer (1 mA into 1 kohm with tc1 = 1m), and ``benches/pair_post.py`` fails a run whose pass is 1 mV or 0.5 C off its plan. In a small deck the thermometer read 0.973, 1.000 and 1.058 V at 0, 27 and 85 C set by ``option temp``.

The five-pass run was compared with single-pass runs of the same die. Each ``run.sp`` of ``signoff sim signoff/wavid.toml pair --corner ss,ff --samples 4 -j 4`` (commit d16b63d) was run again by hand in its folder, with signoff's spiceinit, reduced to the enrolment pass and to the pass at the header's point. In all 16 passes (samples 1 to 4 at ss and ff, enrolment and point) every bit, every rbl_a - rbl_b at sae and every sense delay equalled the five-pass run's to the printed digits.

Without the settling sink, the latest sae of a pass came up to 1.52 times the first read's at ss, 1.62 V, 0 C with the 740 kohm reference, and windows that covered both took up to 6,400 time points a pass. With the sink and the 460 kohm reference the latest sae came at most 1.03 times the first read's over two draws at each of tt, ss and ff, and a pass takes 3,100 to 4,100 time points for its 16 reads. A trial that placed the windows from a probe of six reads with coarse steps lost sae in one read (``doc/failures.rst``), so the probe is the first read alone, in the fine window.

StrongARM memory
----------------

After a decision one input drain of the StrongARM sits near vss and the other a threshold below vvdd, and before the drain equaliser only the latch devices brought them back during the precharge half. A hand deck of the sense amplifier alone on the nominal tt die (its enable, 9 fF bitlines behind 100 kohm at vdd - 0.25 V, sae high for 35 ns of each 100 ns, a first read forced by +40 or -40 mV and a bisection on the second read's input to 2.5 uV) gave a trip point of -0.053 mV after a one and +0.053 mV after a zero without the equaliser, with the drains 0.095 mV apart 1 ns before the second sae. With the equaliser the drains were equal to the printed digits, and the trip points after a one and after a zero were +0.0016 and -0.0009 mV, about the bisection's resolution apart. That deck was not committed, and it holds none of the array's line capacitance or kickback, so the figures in place come from the offset bench's ``memory_mv``.

Reverse-order read
------------------

With the drain equaliser, ``signoff sim signoff/wavid.toml pair --corner tt --samples 32 --at reverse=1 -j 8`` (design of commit 860a583, run outside CI) read rows 15 down to 0 in every pass of the 32 tt draws, and its bits were compared row by row with the forward read of the clean-clone CI run of 860a583 (same draws, same five passes). Of the 2,560 bits one differed: draw 3, pass 4 (1.98 V, 85 C), row 13, which read one forward with rbl_a - rbl_b at sae of +11.96 mV and zero in reverse order with +11.63 mV. That differential is about 1.5 offset sigmas, in the band where the in-place ``memory_mv`` (RMS 1.21 mV at tt in the same CI run) can move a decision. Before the equaliser, draws 1 to 8 had given 2 differing bits of 1,280.

Shorter step windows
--------------------

One pair run of the clean-clone CI run of 7561922 (tt, seed 1) was run again by hand in its folder with signoff's spiceinit. Per read, a pass took about 216 accepted time points: 39 in the 2.5 ns after the clock falls, about 150 from the clock rise to 15 ns after it, and few elsewhere. Near the clock edges and across sae the steps were 0.02 to 0.1 ns, set by the truncation-error control rather than by the windows. Each of the bench's ten operating points took about 2.2 s, through dynamic gmin stepping after direct Newton failed, 12 % of the run.

A fine window ending 1.5 ns past the latest sae, where it ends 4.5 ns past it, was tried. The five passes took 3,045 to 3,280 time points against 3,275 to 3,544. Every bit of the 80 reads was the same, the differentials at sae moved by at most 0.45 mV (0.074 mV RMS), and sense delays by at most 22 ps. Against a reference run of the same die with every step at most 0.1 ns, the differentials of both versions differed by 0.63 mV RMS and at most 2.6 mV, and every bit was the same. These hand runs did not run ``benches/pair_post.py``, which requires 3 ns of fine window after every read's sae for the latch. In the clean-clone CI run of 19ffc45, which carried the shorter window, 88 of the 96 pair runs failed that check (``doc/failures.rst``), so the window ends 4.5 ns past the latest sae again. Dropping the sharp window as well saved another 13 % of the time points, but moved sense delays by up to 176 ps and differentials by up to 3.5 mV, so the sharp window stays. ``.option noopiter`` left every figure equal and saved 1.3 % of the iterations, and was not kept.

In the macro the fine windows covered 18 ns at tt and ff and 28.8 ns at ss after each clock rise, against a latest sae of 5.8, 10.3 and 3.9 ns at tt, ss and ff in the CI run of 7561922. A profile of the first 3 us of tt seed 1 gave about 320 time points a read cycle and 195 an idle one, of which about 40 a cycle fell in the window after the read's decision. The windows now cover 10.8 ns at tt and ff and 18 ns at ss, and macro_post.py still counts as an error any read whose sae comes within 3 ns of the window's end. The same 3 us took 7,152 accepted time points against 8,119, but 469 s of analysis against 450 s on a loaded machine, and the six macro runs of the clean-clone CI run of 19ffc45 took 44 to 46 minutes at tt and ff, against 45 to 47 minutes in the run of 7561922, with 0 errors and no coarse read. Why the time did not fall with the time points is not shown.
