Wavid datasheet
===============

Wavid is a 128-bit physically unclonable identity key for a low-power radio SoC, in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 85 C). A 16 x 16 array of 8T cells is written to all ones, which turns on every read stack. A read word line then releases the precharged read bitlines of one row, and each pair of neighbouring columns discharges through the mismatched read stacks of its two cells. A fixed delay after the word line rises, a StrongARM latch decides which bitline has fallen further, and a NOR latch holds the bit. Eight pairs give 8 bits a row, and 16 rows give 128 bits.

The read word line rises to vrwl, the gate voltage of a replica of 32 read stacks on a poly-resistor reference current, so every read stack runs in moderate inversion at 0.9 to 1.8 uA on the nominal die. The sense delay is a ramp on a kit MIM capacitor charged from a timing sink of 32 more stacks on vrwl, so it tracks the read current. The array stores no secret. A PMOS header removes its supply in standby, and reading causes no wear. The sequencer ``rtl/wavid_seq.sv`` writes the ones, reads every row five times and votes 3 of 5.

Block diagram
-------------

::

    vdd --[wavid_header]-- vvdd (7 pF MIM) ------------------------------------------------+
             |  sleep, dout isolation on vdd                                               |
    [wavid_bias] -- poly reference, 32-stack replica -> vrwl, 32-stack sink ---+          |
    clk --[wavid_timing]-- pch_in, rd_phase, wr_phase, sae_in (MIM ramp)        |          |
    raddr --[wavid_decoder]-- rwl[15:0] at vrwl during rd_phase ---------+      |          |
    we ----[wavid_wwl_driver]-- wwl, all rows, full vvdd ----------+      |      |          |
    wdata[15:0] ---------------------------------------------------+      |      |          |
                                                                   v      v      v          v
           8 x wavid_column_pair: 2 x wavid_write_driver, 30 x wavid_cell (rows 1 to 15),
                                  wavid_core = 2 x wavid_precharge, wavid_sense, wavid_enable,
                                               2 x wavid_cell (row 0)
                                      |
                                dout[7:0] --[isolation in wavid_header]--> dout (0 in sleep)

    rtl/wavid_seq.sv (always on): wake, write ones, 5 reads a row, 3-of-5 vote, key[127:0]

Ports
-----

.. list-table:: Macro
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V. vvdd is internal, behind the header.
   * - clk
     - in
     - 10 MHz. Low half: precharge. High half: word line, sense and latch, or write.
   * - sleep
     - in
     - 1 turns the header off. dout is then 0 and every cell is lost.
   * - re
     - in
     - Read the row at raddr in this cycle.
   * - raddr[3:0]
     - in
     - Row.
   * - we
     - in
     - Write wdata into every row in this cycle.
   * - wdata[15:0]
     - in
     - One bit a column, all ones for a key. Pair p takes columns 2p (a) and 2p + 1 (b).
   * - dout[7:0]
     - out
     - Bit of each pair, 1 when the a bitline stayed higher at sae. Held from the decision until the next read's decision.

.. list-table:: Sequencer (``rtl/wavid_seq.sv``)
   :header-rows: 1
   :widths: 28 10 62

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Macro clock. Every register runs on its falling edge.
   * - rst_n
     - in
     - Asynchronous reset, active low. sleep is then 1 and every other output 0.
   * - start, mode
     - in
     - Start a sequence when idle: mode 0 for a key, 1 for the memory test. A start while busy is ignored.
   * - dout[7:0]
     - in
     - From the macro.
   * - sleep, re, we, raddr[3:0], wdata[15:0]
     - out
     - To the macro.
   * - key[127:0], key_valid
     - out
     - Voted key, bit 8r + p for row r and pair p. key_valid is set when the key ends and cleared by the next start.
   * - test_done, test_pass
     - out
     - Memory test result. test_pass is valid while test_done is 1.
   * - busy
     - out
     - A sequence is running.

Timing
------

The interface edge is the falling edge of clk. raddr, re, we and wdata change only after a falling edge, during precharge, and stay stable through the following high half. dout is sampled on the falling edge that ends the read. The sense delay below is the time from the rising clock edge to sae at 0.2 V, from the pair bench over 32 draws at each corner's own point.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - tt
     - ss
     - ff
     - Source
   * - Supply and temperature
     - 1.8 V, 27 C
     - 1.62 V, 0 C
     - 1.98 V, 85 C
     -
   * - Clock period, duty cycle
     - 100 ns, 50 %
     - 100 ns, 50 %
     - 100 ns, 50 %
     - every bench
   * - Sense delay, mean over 32 draws
     - 5.32 ns
     - 9.48 ns
     - 3.60 ns
     - CI clone run, pair, extracted core
   * - Sense delay, slowest die (its mean over 16 reads)
     - 6.26 ns
     - 11.58 ns
     - 4.12 ns
     - CI clone run, pair, extracted core
   * - Sense delay, latest read at any supply and temperature of the corner
     - 7.99 ns
     - 11.61 ns
     - 5.47 ns
     - CI clone run, pair, extracted core
   * - Clock rise to dout valid, 4 draws
     - 5.33 to 6.25 ns
     - 8.60 to 10.10 ns
     -
     - CI clone run, read, extracted core
   * - Precharge from full swing, 4 draws
     - 1.30 to 1.56 ns
     - 1.91 to 2.45 ns
     -
     - CI clone run, read, extracted core
   * - Read cycle (precharge plus clock rise to dout valid), 4 draws
     - 6.62 to 7.81 ns
     - 10.51 to 12.55 ns
     -
     - CI clone run, read, extracted core
   * - Latest sae in the whole macro, 2 draws
     - 5.79 ns
     - 10.35 ns
     - 3.88 ns
     - CI clone run, macro, extracted core

Precharge is complete when both bitlines are equal to 0.1 mV and within 10 mV of vvdd. dout is valid once the StrongARM outputs have split by half the supply and the NOR latch has made its last move. In the read bench dout was valid at least 39.9 ns before the falling edge that samples it, and no pair read at any corner, supply or temperature had its sae later than 11.61 ns after the rising edge.

.. figure:: read_waveform.png

   Reads of rows 1 to 3 of pair 0 at tt, 1.8 V, 27 C, which read 1, 0 and 1 (extracted core). ``python3 doc/plots.py waveform`` simulates the enrolment pass of tt sample 1 of the CI clone run again from that run's deck, with signoff's spiceinit and these nodes saved, and fails unless its 16 reads equal the run's. Both bitlines fall by 0.4 to 0.5 V within 3 ns of sae, as the StrongARM input channels draw their charge.

Key and test sequences
----------------------

A sequence starts on the falling edge at which start is seen. The sequencer clears sleep, waits 8 cycles for vvdd and vrwl, and writes. For a key it writes 0xffff, reads each row five times in succession, rows in order, and stores each bit as 1 when at least three of its five reads gave 1. For the memory test it writes 0x5555, reads every row once, writes 0xaaaa and reads every row once more. Every pair then has one cell on and one off, so every bit must read 0 after 0x5555 and 1 after 0xaaaa, and any other bit clears test_pass. Both sequences end with sleep set.

.. list-table::
   :header-rows: 1

   * - Step
     - Key (cycles)
     - Test (cycles)
   * - Wake, sleep low, no access
     - 8
     - 8
   * - Write
     - 1 (0xffff)
     - 1 (0x5555), later 1 (0xaaaa)
   * - Reads
     - 80 (16 rows x 5)
     - 16, later 16
   * - Last read collected
     - 1
     - 1, later 1
   * - Finish, sleep high, key_valid or test_done
     - 1
     - 1
   * - Total from the start edge
     - 91 (9.1 us)
     - 45 (4.5 us)

The sequencer's self-checking testbench (``signoff sim signoff/wavid.toml logic``, around the real-number model in Icarus) measured key_valid 91 cycles, 9.10 us, after the start edge and printed 0 failures over its 15 cases. These include vote streams with exactly two and exactly three ones in five reads, a stuck pair and a dead cell in the test, reset in the middle of a key, and a check that raddr, re, we and wdata never change while clk is high. The reset test (``signoff sim signoff/wavid.toml reset``) printed 0 unknown outputs, with a key ending after 91 cycles and a test after 45.

Figures and their runs
----------------------

Every figure names its run and its netlist. The CI clone run is ``bash .ci/run`` in a fresh clone of commit 7561922, which took 101 minutes 37 seconds on 8 cores. It ended in SIGNOFF OPEN for ``signoff/wavid.toml``, with only the items on ``signoff/pending`` open, and in SIGNOFF PASS for ``signoff/core.toml``. Seeds are signoff's fixed sample numbers. The logic and flow runs are ``signoff sim signoff/wavid.toml logic``, ``reset`` and ``flow`` on the working tree after commit 7561922, outside CI. The runs marked outside CI are read bench runs recorded in ``doc/runs.rst``.

"Extracted core" means that the bench simulates the netlist that Magic extracts from the drawn column-pair core (capacitance only) together with the schematics of every other block. signoff's table labels these rows "on the schematic", because the other blocks have no layout. "Schematic" means that every block is a schematic, "model" means the real-number model, and the logic rows judge the RTL and its synthesised netlist.

Results
-------

Rows marked own are the project's additions, and their limits are not the specification's.

.. list-table::
   :header-rows: 1
   :widths: 17 10 25 16 17 15

   * - Row
     - Limit
     - Figure
     - Corner
     - Run
     - Netlist
   * - function_tt
     - 0 errors
     - 0 (2 draws)
     - tt
     - CI clone run, macro
     - extracted core
   * - function
     - 0 errors
     - 0 in all six runs
     - tt, ss, ff (2 draws each)
     - CI clone run, macro
     - extracted core
   * - ber_1v62_0c
     - at most 10 %
     - 0.59, 0.59, 0.59 %
     - tt, ss, ff (32 draws each)
     - CI clone run, pair
     - extracted core
   * - ber_1v62_85c
     - at most 10 %
     - 0.59, 0.59, 0.39 %
     - tt, ss, ff (32 draws each)
     - CI clone run, pair
     - extracted core
   * - ber_1v98_0c
     - at most 10 %
     - 0.20, 0.20, 0.20 %
     - tt, ss, ff (32 draws each)
     - CI clone run, pair
     - extracted core
   * - ber_1v98_85c
     - at most 10 %
     - 0.39, 0.39, 0.20 %
     - tt, ss, ff (32 draws each)
     - CI clone run, pair
     - extracted core
   * - ber_stretch rows (stretch)
     - at most 6 %
     - as the four rows above, met
     - tt, ss, ff
     - CI clone run, pair
     - extracted core
   * - ones
     - 0.40 to 0.60
     - 0.496
     - tt (32 draws)
     - CI clone run, pair
     - extracted core
   * - hd
     - 0.45 to 0.55
     - 0.4992, 0.4999 (tt); 0.4988, 0.4999 (ss); 0.4945, 0.4999 (ff), outside CI
     - tt, ss, ff (2 draws each)
     - model bench
     - model
   * - energy
     - at most 1 pJ
     - 0.941 to 0.955 pJ, for a read that repeats its row
     - tt (4 draws)
     - CI clone run, read
     - extracted core
   * - sleep
     - at most 150 nA
     - 14.0 nA
     - ff
     - CI clone run, sleep
     - extracted core
   * - cycle
     - at most 200 ns
     - 10.5 to 12.6 ns
     - ss (4 draws)
     - CI clone run, read
     - extracted core
   * - agree
     - at least 0.95
     - 0.990, mean over 32 draws (CI clone run of 19ffc45)
     - tt (32 draws)
     - agree bench
     - model and extracted core
   * - response
     - at most 17 us
     - 9.15 us (91 cycles from the start edge)
     -
     - model bench
     - model
   * - cell_sigma_tt, _ss, _ff (stretch)
     - none
     - 89.9, 98.9, 76.2 mV
     - tt, ss, ff (32 draws each)
     - CI clone run, pair
     - extracted core
   * - offset_sigma_tt, _ss, _ff (stretch)
     - none
     - 8.04, 8.06, 7.48 mV
     - tt, ss, ff (32 draws each)
     - CI clone run, offset
     - extracted core
   * - sense_ratio (goal)
     - at least 3
     - 10.19 (11.17, 12.28, 10.19)
     - tt, ss, ff
     - CI clone run
     - extracted core
   * - logic_bench
     - 0 failures
     - 0 (15 cases)
     - no corner
     - logic run
     - RTL with the model
   * - logic_reset
     - 0 unknowns
     - 0
     - no corner
     - logic run
     - RTL
   * - logic_setup
     - at least 0
     - 32.22 ns
     - ss_100C_1v60 Liberty, 5 % derate
     - flow run
     - synthesised sequencer
   * - logic_hold
     - at least 0
     - 0.18 ns
     - ff_n40C_1v95 Liberty, 5 % derate
     - flow run
     - synthesised sequencer
   * - logic_route
     - 0 violations
     - 0
     - no corner
     - flow run
     - routed sequencer
   * - agree_dv (own)
     - at most 0.15
     - 0.115, mean over 32 draws (CI clone run of 19ffc45)
     - tt (32 draws)
     - agree bench
     - model and extracted core
   * - latch_hold (own)
     - 0 errors
     - 0
     - tt, ss, ff
     - CI clone run, sense_hold
     - schematic
   * - read_current (own)
     - at least 200 nA
     - 1922, 1319, 2701 nA
     - tt, ss, ff (nominal die)
     - CI clone run, stack
     - schematic
   * - read_spread (own)
     - at most 0.6
     - 0.41, 0.46, 0.34
     - tt, ss, ff (32 draws each)
     - CI clone run, stack
     - schematic
   * - sense_spread (own)
     - at most 0.15
     - 0.088, 0.103, 0.074
     - tt, ss, ff (32 draws each)
     - CI clone run, pair
     - extracted core
   * - core_cycle (drawn core alone)
     - at most 200 ns
     - 52.46 ns
     - ss
     - CI clone run, ``signoff/core.toml``
     - extracted core

The error rate is each die's bits at the supply and temperature extreme against the same die's enrolment at 1.8 V, 27 C and the same process corner, read in one run, as a mean over 32 draws (512 bits). ones is the fraction of ones at the enrolment. The sense ratio is the RMS cell differential at sae (cell_sigma) over the in-place offset sigma at the same corner. The six macro runs print 0 for wrong pattern bits, unresolved key bits, word-line faults, reads against the bitline sign by more than 20 mV and cells that change outside a write. The lowest vvdd at any sae there was 1.7940 V at tt, 1.6155 V at ss and 1.9716 V at ff. In the CI clone run hd, agree and response were open on ``signoff/pending``, because the model and the agree bench were not yet built, and the logic rows were run outside it.

.. figure:: pair_ber.png

   Mean raw bit error rate over 32 draws at each supply and temperature extreme and process corner, against the corner's enrolment (CI clone run of 7561922, pair bench, extracted core).

Sense margin
------------

The cell differential is the RMS of rbl_a - rbl_b at sae over each die's 16 reads, as a mean over 32 draws. The offset is measured in place, on the drawn core with its column's cells and precharge, where the line capacitance, the precharge release, the lift and the kickback are those of the array. Its sigma over 32 draws is 8.04, 8.06 and 7.48 mV at tt, ss and ff, with means of 0.71, 0.36 and 0.80 mV. The offset after a one and after a zero differ by an RMS of 0.158, 0.167 and 0.069 mV, at most 0.59 mV on one draw.

.. list-table:: Cell differential over the in-place offset sigma, CI clone run, extracted core
   :header-rows: 1

   * - Point
     - tt
     - ss
     - ff
   * - 1.8 V, 27 C
     - 89.9 mV, 11.2
     - 104.1 mV, 12.9
     - 76.4 mV, 10.2
   * - 1.62 V, 0 C
     - 90.6 mV, 11.3
     - 98.9 mV, 12.3
     - 78.1 mV, 10.4
   * - 1.62 V, 85 C
     - 72.5 mV, 9.0
     - 82.9 mV, 10.3
     - 62.7 mV, 8.4
   * - 1.98 V, 0 C
     - 101.3 mV, 12.6
     - 118.0 mV, 14.6
     - 85.8 mV, 11.5
   * - 1.98 V, 85 C
     - 88.7 mV, 11.0
     - 100.5 mV, 12.5
     - 76.2 mV, 10.2

The ratio is at least 8.4 everywhere against the specification's 3. It falls under 10 at 1.62 V, 85 C at tt and ff, where the probit fit of the pair bench's own reads gives 10.1 and 9.2 (``benches/offset_fit.py``). Up to 17 of a point's 512 reads went against the sign of the bitline differential at sae, none by more than 14.0 mV, which is under two offset sigmas. No read was left unresolved.

.. figure:: pair_margin.png

   rbl_a - rbl_b at sae of every read at tt, 1.8 V, 27 C, 16 reads of each of the 32 draws, coloured by the bit read, with the in-place offset's mean and its 1 and 3 sigma bands from the 32 offset runs (CI clone run of 7561922, pair and offset benches, extracted core).

Noise
-----

ngspice devices are silent in transient, so every transistor figure in this datasheet reflects process, supply, temperature and mismatch only. The kit models threshold mismatch only, so the bit errors of the transistor benches come from the sense amplifier's offset weight, its history and its nonlinearity, not from noise.

Read noise is an estimate from .noise, made by the model bench at each corner. It takes the noise current of two read stacks' difference, with their bitlines held halfway through the settled drop, integrated on the line capacitance over the time that the cells' current flows before sae. It adds in RMS the input-referred noise of the StrongARM input pair and tail at the common mode at sae, averaged over the decision time. Noise below 100 kHz is left out, because it is common to the five reads of a key. The model draws a new value of this sigma for every read.

The estimate was 1.4 to 2.0 mV at tt, 0.9 to 1.4 mV at ss and 2.1 to 2.3 mV at ff (model bench, two draws a corner, ``signoff sim signoff/wavid.toml model --corner tt,ss,ff --samples 2`` outside CI). Nearly all of it comes from the read stacks: at tt the stacks gave 1.42 mV and the StrongARM 0.19 mV. The bias's poly resistor does make noise in .noise, 11.8 uV of the 68.9 uV on vrwl at tt, and the bench fails if its share disappears. With this noise the model's five keys of a die differed from each other in 0.17 to 0.64 % of their bits, and the voted key's error rate was 0.11 to 0.46 %. These are estimates.

Real-number model
-----------------

``rtl/wavid_model.sv`` has the macro's digital ports and runs in Icarus with ``rtl/wavid_seq.sv``. A die is a set of public variables that a testbench sets hierarchically or loads from a text file with the task ``load_die``, one ``name index... value`` a line (``read_current 3 10 1.9e-6``).

.. list-table::
   :header-rows: 1

   * - Variable
     - Unit
     - Meaning
   * - read_current[row][column]
     - A
     - Current of a cell holding one. Pair p uses columns 2p and 2p + 1.
   * - off_current
     - A
     - Current of a cell holding zero (default 0).
   * - offset[pair]
     - V
     - In-place offset, rbl_a - rbl_b at sae where the decision flips, mean included.
   * - sense_delay
     - s
     - Word line and clock rise to sae.
   * - line_cap
     - F
     - Bitline capacitance.
   * - pedestal
     - V
     - Step of both bitlines at sae from the lift.
   * - precharge_level
     - V
     - Bitline level before the read.
   * - noise_sigma, noise_on, noise_seed
     - V
     - RMS read noise referred to rbl_a - rbl_b at sae, its switch and its seed.
   * - last_dv[pair]
     - V
     - dv of the last read, for testbenches to print.

A write (we at the rising edge of clk, sleep low) stores wdata in every row. A read of row r computes, for each pair, dv = (I_b - I_a) sense_delay / line_cap, which stands for rbl_a - rbl_b at sae, and sets dout[p] to 1 when dv exceeds offset[p] plus a noise draw. The bit appears 1 ns after sae and holds until the next read's decision. sleep makes every cell unknown, with no read current, and forces dout to 0.

The model bench (``benches/model``) takes the model's parameters from ngspice at the corner, in the same run. Four column pairs read row 0 on one word line with the drawn core, and an in-place trim search of a bench current on rbl_a finds each pair's offset. These reads also give the settled sense delay, the line capacitance, the pedestal and the precharge level. 128 read stacks on one replica-biased vrwl, each with its bitline held at the precharge level, give the mean and sigma of the log read current, and the noise deck above gives noise_sigma. The bench then draws 1,000 dies from those distributions, log-normal currents and normal offsets, and runs a key through the sequencer on each. hd_mean is the mean fractional Hamming distance between their keys, and response_us the longest time from the start edge to key_valid. The hd row runs two mismatch samples at each corner, because a run without mismatch would give 1,000 equal dies.

.. list-table:: Model bench, two draws a corner (outside CI, estimates where noise enters)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - hd_mean
     - 0.4992, 0.4999
     - 0.4988, 0.4999
     - 0.4945, 0.4999
   * - uniformity
     - 0.481 to 0.504
     - 0.476 to 0.501
     - 0.448 to 0.493
   * - bit-aliasing sigma
     - 0.016
     - 0.016
     - 0.016
   * - mean read current
     - 1745 to 2008 nA
     - 1103 to 1287 nA
     - 2564 to 2899 nA
   * - ln-sigma of the read current, 128 stacks
     - 0.36 to 0.38
     - 0.42 to 0.44
     - 0.30 to 0.31
   * - offset mean, 4 pairs a draw
     - -1.0 to 4.7 mV
     - -0.1 to 7.3 mV
     - 1.8 to 11.1 mV
   * - sense delay
     - 5.4 to 6.0 ns
     - 9.7 to 11.0 ns
     - 3.6 to 4.0 ns
   * - line capacitance, effective (physical)
     - 44 to 45 fF (34 to 37 fF)
     - 43 to 44 fF
     - 43 to 44 fF

response_us was 9.15 us at every corner, on the nominal die that the response row runs, against 17 us. The offset spread of a run comes from four draws only, 1.5 to 13.8 mV between runs, against 8 mV from the 32-draw offset bench. The effective line capacitance reproduces the measured drop over the whole clock-to-sae delay. Leaving the lift capacitor of rbl_b out of the drawn core (``tests/faults/lift_b_missing.patch``) moved the offset mean to -212 to -266 mV and hd_mean to 0.03 to 0.18 at every corner.

.. figure:: model_hd.png

   Fractional Hamming distance between the keys of the model's 1,000 dies at each corner, first sample of the model bench at each corner, run outside CI on the files of 19ffc45 (model, with the noise estimate). Made by ``python3 doc/plots.py hd OUTPUT_FOLDER doc/model_hd.png``.

Agreement with the transistors
------------------------------

The agree bench (``benches/agree``) reads one column pair as the pair bench does, at tt over 32 draws. In the same netlist and run it measures each cell's read current in a separate pass with the bitline held at the precharge level, never from the read's own slope, and the line capacitance, the sense delay and the in-place offset. The model with noise off then reads the same die. The agree row holds the fraction of matching bits to at least 0.95. The bench also prints the RMS error of the model's dv against rbl_a - rbl_b at sae, and the match over the reads within three offset sigmas. A cell's current is its hold source's mean from the word line's 0.2 V crossing to sae, so that the word line's rise counts as it does in a read (``doc/failures.rst``, Model differential from settled currents).

In two draws at tt (``signoff sim signoff/wavid.toml agree --corner tt --samples 2``, outside CI) the model matched all 16 bits of both. Its differential had an RMS error of 0.124 and 0.111 of the RMS differential (76.6 and 128.4 mV), against the own row's 0.15, and ran about 11 % above the transistors' on every read. The mean read currents were 1219 and 1516 nA, the line capacitance 32.3 fF, the word line to sae delay 4.91 and 4.15 ns, and the in-place offsets -3.51 and -5.90 mV. Five reads fell within 24 mV of their offset, and the model matched them all. In the clean-clone CI run of 19ffc45 the 32 draws at tt gave a match of 0.990 on average (lowest 0.9375) and an RMS error of 0.115 on average (highest 0.159).

Supply current and energy
-------------------------

The energy per bit is the pair's supply charge over one 100 ns read cycle, starting at the falling clock edge, plus an eighth of the shared blocks' (bias, timing, decoder and word-line drivers), times the supply. The precharge column is the pair's draw while the clock is low, which also holds the reset of the sense amplifier and the enable drivers.

The read bench reads row 0 twice with raddr held, so its figures are for a read that repeats the row and the bit of the read before it, as four of every five reads of a key do. A read of another row also switches the decoder's address buffers and predecode, and a pair whose bit changes also switches its output latch, so such a read draws more. In runs outside CI at tt on the extracted core, a second read of another row drew 1.046 to 1.110 pJ in the read bench wherever the pair's bit changed, and the whole macro reading rows 0 to 15 in turn drew 1.006 to 1.022 pJ a bit from vdd on four dies (0.991 and 1.002 pJ on two of them from vvdd alone, the supply counted in the table below). A sequence that changes row on every read therefore exceeds 1 pJ a bit at tt from vdd, and on one of the two dies from vvdd alone. The energy row is met over the key's own pattern of five reads a row, for which the same macro drew 0.960 to 0.973 pJ a bit from vdd.

.. list-table::
   :header-rows: 1

   * - Condition
     - Energy per bit
     - Pair alone
     - Precharge half
     - Run
   * - tt, 1.8 V, 27 C, 4 draws
     - 0.941 to 0.955 pJ
     - 0.728 to 0.746 pJ
     - 0.451 to 0.461 pJ
     - CI clone run, read
   * - ss, 1.62 V, 0 C, 4 draws
     - 0.739 to 0.743 pJ
     - 0.587 to 0.594 pJ
     - 0.360 to 0.373 pJ
     - CI clone run, read
   * - tt, nominal die
     - 0.999 pJ
     -
     -
     - outside CI, read
   * - ff, 1.98 V, 85 C, 4 draws
     - 1.467 to 1.501 pJ
     -
     -
     - outside CI, read
   * - ff, 1.98 V, 85 C, nominal die
     - 1.579 pJ
     -
     -
     - outside CI, read

Every figure comes from the extracted core with the schematic decoder and shared blocks. The runs outside CI used the same design as the CI clone run (``doc/runs.rst``, Word-line loads at the drawn pitch and the settling bias). The energy row is held at tt only. At tt, reading the same row every cycle draws about 42 uA from vdd on average (eight bits at 0.95 pJ every 100 ns at 1.8 V). No bench has measured the energy of the wake or of the write.

With sleep high the macro draws 14.0 nA at ff, 1.98 V, 85 C (CI clone run, sleep bench, extracted core). The bench runs a 500 us transient, 5.35 times the vvdd decay constant of 93 us, and averages the current over the last decay constant, by which time vvdd has fallen to 0.099 V.

Highest node voltage
--------------------

The kit's nfet_01v8 models are specified up to 1.95 V (SkyWater PDK documentation, Device Details, 1.8V NMOS FET), and the 1.98 V supply corner is already above that. The read bitlines go higher still, because the precharge release and the lift capacitors carry them above vvdd. In the CI clone run the highest bitline level of any pass was 2.133 V at tt, 2.155 V at ss and 2.122 V at ff, each in a 1.98 V pass. At the moment of sae itself the highest bitline was 2.029 to 2.032 V, against 1.971 to 1.973 V of vvdd. Every figure at 1.98 V is therefore simulated outside the models' range. No row judges this.

Drawn core
----------

The column-pair core (``layout/wavid_core.py``) holds the two precharge devices, the StrongARM with its enable buffers and output latch, and the row-0 cell pair, with rbl_a and rbl_b at full column height. It is drawn in three bands, each an nmos and a pmos row facing one routing channel, mirrored about the pair axis. The core is 34.4 um wide, which is the pair pitch from which the word-line and enable wire loads of the other blocks are estimated, and its area is 1688 um2. In the CI clone run ``signoff/core.toml`` found no DRC violation, matched LVS (58 devices, 13 ports) and gave a read cycle of 52.46 ns at ss for the core alone, with precharge from full swing.

.. figure:: wavid_core_layout.png

   The drawn column-pair core, ``build/gds/wavid_core.gds`` from ``make layout``, plotted by ``layout/plot_core.py``.

Integration
-----------

Supplies
~~~~~~~~

The macro takes vdd and vss only. vvdd is made inside, behind the PMOS header, with 7 pF of MIM decoupling, and vrwl and the sense timing come from the internal bias. The sequencer is always on.

Clock
~~~~~

The macro, pair and read benches run clk at 10 MHz with a 50 % duty cycle, and the macro has not been simulated at any other frequency. The macro interface and the sequencer use the falling edge, so inputs settle during precharge and dout is sampled 50 ns after the rising edge.

Sleep and isolation
~~~~~~~~~~~~~~~~~~~

sleep high turns the header off. dout is forced to 0 by isolation gates on vdd, and the cells lose their data. The sequencer sets sleep at the end of every sequence and at reset.

Wake
~~~~

The sequencer waits 8 cycles after clearing sleep before the first write. In the macro bench of the CI clone run, whose key wakes shortly after the memory test, the first read found vrwl within 0.6 % of its level at the last key read and vvdd within 8 mV of vdd, at every corner. After power-up or a long sleep the first reads find vrwl at its static level, which the settle bench puts 1.2 % above the settled level at ss, 1.62 V, 0 C. The write of every cell at once pulls vvdd down. In the header bench a 16 mA, 1 ns pulse in place of the write took vvdd as low as 0.456 V (ss_res_low), and vvdd was back within 0.3 mV of the supply 100 ns later at every crossing (schematic, ``doc/runs.rst``, Crossings). Once reads follow each other, each word-line charge draws on the reference current, and the bias settles within about five reads, with sae up to 1.1 ns later than on the first read (settle bench on the nominal die, extracted core, ``doc/runs.rst``, Word-line loads at the drawn pitch and the settling bias). The macro bench, whose first reads follow the write directly, read without error at every corner.

Rewrite after sleep
~~~~~~~~~~~~~~~~~~~

Every cell must be written with ones after every wake and before any key read, because the cells wake in either state and a read of an unwritten cell gives a bit that does not belong to the die. The sequencer writes 0xffff at the start of every key, including a key that follows a memory test.
