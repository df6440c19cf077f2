# Wavid

Wavid is a 128-bit physically unclonable identity key for a low-power radio SoC, in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 85 C). A 16 x 16 array of 8T cells is written to all ones, which turns on every read stack. A read word line then releases the precharged read bitlines of one row, and each pair of neighbouring columns discharges through the mismatched read stacks of its two cells. A fixed delay after the word line rises, a StrongARM latch decides which bitline has fallen further, and a NOR latch holds the bit. Eight pairs give 8 bits a row and 16 rows give 128 bits. The array stores no secret, so a PMOS header removes its supply in standby, and reading causes no wear. A sequencer in SystemVerilog writes the ones, reads every row five times and votes 3 of 5.

The read word line does not rise to the supply. Its high level (vrwl) is the gate voltage of a replica of 32 read stacks (8 strings of 4) carrying a reference current set by a poly resistor, so every read stack runs in moderate inversion at 0.9 to 1.8 uA on the nominal die. There a threshold mismatch moves the read current far more than in strong inversion, and a bitline falls over nanoseconds. M8 is 0.42/0.3, which gives the read current a ln-sigma of 0.38 to 0.51 over 32 draws. That is wide enough for a cell differential about 30 times the comparator's offset, and narrow enough that the weakest on-cell still moves its bitline by tens of millivolts. The sense delay is a ramp on a kit MIM capacitor charged from a timing sink of 32 more read stacks on vrwl, so it tracks the read current, and the mean bitline drop at sense enable is set by a ratio of capacitance and current.

## Block diagram

```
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
```

## Results

The column-pair core is drawn (`layout/wavid_core.py`), and every bench that holds the core (pair, offset, read, sleep, macro) simulates the netlist that Magic extracts from it (capacitance only) with the schematics of the other blocks. signoff labels every row of `signoff/wavid.toml` "on the schematic", because those blocks have no layout. "CI clone run" is a whole `bash .ci/run` in a fresh clone of commit 7561922, which took 101 minutes 37 seconds on 8 cores and ended in SIGNOFF OPEN for `signoff/wavid.toml` (only the items on `signoff/pending` open) and SIGNOFF PASS for `signoff/core.toml`. Its pair and macro figures equal, file for file, those of the earlier clone run of 860a583, whose design it shares. Seeds are signoff's fixed sample numbers. The pair bench reads each die at the enrolment (1.8 V, 27 C) and at the four supply and temperature extremes in one run.

| Row | Limit | Figure | Run | Netlist | Status |
| --- | --- | --- | --- | --- | --- |
| function_tt, function: macro errors at tt, and at tt, ss, ff | 0 | 0 in all six runs (seeds 1 and 2) | CI clone run, macro | extracted core | met |
| ber_1v62_0c, ber_1v62_85c, ber_1v98_0c, ber_1v98_85c | 10 % | 0.59, 0.59, 0.20, 0.39 % at worst (means over 32 draws, every corner) | CI clone run, pair | extracted core | met |
| ber_stretch rows | 6 % | as above | CI clone run | extracted core | met (stretch) |
| ones at tt | 0.40 to 0.60 | 0.496 | CI clone run, pair | extracted core | met |
| energy at tt | 1 pJ | 0.941 to 0.955 pJ (0.999 pJ on the nominal die, 1.47 to 1.50 pJ at ff with mismatch, outside CI), for a read that repeats its row. A sequence that changes row on every read exceeds 1 pJ from vdd (outside CI). | CI clone run, read, 4 samples | extracted core | met |
| sleep at ff | 150 nA | 14.0 nA | CI clone run, sleep | extracted core | met |
| cycle at ss | 200 ns | 10.5 to 12.6 ns | CI clone run, read, 4 samples | extracted core | met |
| core_cycle (drawn core alone, ss) | 200 ns | 52.4 ns, area 1688 um2 | CI clone run, `signoff/core.toml` | extracted core | met |
| cell_sigma (stretch) | | 89.9, 98.9, 76.2 mV at tt, ss, ff | CI clone run, pair | extracted core | printed |
| offset_sigma (stretch), in place | | 8.04, 8.06, 7.48 mV at tt, ss, ff (32 of 32 runs each) | CI clone run, offset | extracted core | printed |
| sense_ratio (goal) | at least 3 | 10.19 (11.18, 12.27, 10.19 at tt, ss, ff) | CI clone run | extracted core | met |
| latch_hold (own) | 0 | 0 | CI clone run, sense_hold | schematic | met |
| read_current (own) | at least 200 nA | 1922, 1319, 2701 nA at tt, ss, ff | stack | schematic | met |
| read_spread (own) | at most 0.6 | 0.41, 0.46, 0.34 at tt, ss, ff | stack, 32 draws | schematic | met |
| sense_spread (own) | at most 0.15 | 0.088, 0.103, 0.074 at tt, ss, ff | CI clone run, pair | extracted core | met |
| hd (model) | 0.45 to 0.55 | 0.4992, 0.4999 at tt; 0.4988, 0.4999 at ss; 0.4945, 0.4999 at ff, with the noise estimate | model bench, 2 draws a corner, outside CI | model, parameters from the extracted core | met |
| response (model) | 17 us | 9.15 us | model bench, outside CI | model | met |
| agree | at least 0.95 | 0.990 mean over 32 draws (lowest 0.9375); 1 and 1 on two draws outside CI | agree bench, CI clone run of 19ffc45 | model against extracted core | met |
| agree_dv (own) | at most 0.15 | 0.115 mean over 32 draws (highest 0.159) | agree bench, CI clone run of 19ffc45 | model against extracted core | met |
| logic_bench, logic_reset | 0 | 0 failures over 15 cases, 0 unknowns | logic and reset benches, outside CI | RTL and model | met |
| logic_setup, logic_hold, logic_route | at least 0, at least 0, 0 | 32.22 ns at ss_100C_1v60, 0.18 ns at ff_n40C_1v95 (5 % derate), 0 violations | flow bench (stock OpenROAD flow, sky130hd), outside CI | routed netlist | met |

The cell differential over the in-place offset at each point (RMS of rbl_a - rbl_b at sae over each die's 16 reads, mean over 32 draws, over the corner's in-place offset sigma, CI clone run) is 9.0 to 12.6 at tt, 10.3 to 14.6 at ss and 8.4 to 11.5 at ff. It falls under 10 at tt, 1.62 V, 85 C (9.0; 10.1 against the offset of a probit fit of the pair bench's own reads there, `benches/offset_fit.py`) and at ff, 1.62 V, 85 C (8.4; 9.2 by the fit), and is nowhere under 3. At the corners' own points the fit gives 7.47, 8.32 and 6.47 mV of sigma against the in-place 8.04, 8.06 and 7.48 mV. The in-place offset mean is 0.71, 0.36 and 0.80 mV, and memory_mv had an RMS of 0.158, 0.167 and 0.069 mV at tt, ss and ff (at most 0.59 mV on one draw) in the CI clone run of 7561922, under a tenth of the offset sigma at every corner; CI has since left out the search after a zero that gives it (`--at memory=1` runs it). Up to 17 of a point's 512 reads went against the sign of the bitline differential at sae, none by more than 14.0 mV, and the highest bitline level was 2.155 V, above the kit's 1.95 V model range. Read in reverse row order, the 32 tt draws gave one bit of 2,560 that differed from the forward order, at +12 mV on the bitlines (`doc/runs.rst`, Reverse-order read).

The real-number model (`rtl/wavid_model.sv`) computes each pair's differential at sae as the difference of its two cells' read currents times the sense delay over the line capacitance, and decides it against the pair's in-place offset plus a seeded noise draw. The model bench takes its parameters at each corner from ngspice in the same run (128 read stacks, four extracted cores searched for their offsets in place, the settled sense delay and line capacitance, and a read-noise estimate from .noise of 0.9 to 2.3 mV), then runs 1,000 dies through the sequencer in Icarus. The agree bench reads one die on transistors and measures, in the same run but apart from the read, each cell's current with its bitline held, the line capacitance, the sense delay and the offset, and feeds them to the model with noise off. Both benches fail on an ngspice error, a failed measurement or an operating point that failed, and print op_fallbacks, the number of operating points that ngspice reached only by gmin or source stepping (`benches/spice_log.py`); a stepping that completes ends at the circuit's own gmin and sources, so such a point is the circuit's. Runs at tt with `signoff sim` outside CI printed 13 in each of two agree runs, 8 in each of two model runs and 2 in the model run without mismatch. `doc/datasheet.rst` gives the model's parameters, the noise estimate, the planted faults and the plots. The figures marked outside CI were made with `signoff sim` on the files of commit 19ffc45; the clean-clone CI run of that commit runs them all.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| sleep | in | 1 turns the header off; dout is then 0 and every cell is lost |
| clk | in | 10 MHz. Low half: precharge. High half: word line, sense, latch, or write |
| re | in | read the row at raddr in this cycle |
| raddr[3:0] | in | row |
| we | in | write wdata into every row in this cycle |
| wdata[15:0] | in | one bit a column, all ones for a key; pair p takes columns 2p (a) and 2p + 1 (b) |
| dout[7:0] | out | bit of each pair, 1 when the a bitline stayed higher; held from the decision until the next read's decision |

raddr, re, we and wdata change only after a falling edge of clk, during precharge, and dout is sampled on the falling edge that ends the read.

The sequencer (`rtl/wavid_seq.sv`) runs on the falling edge of clk.

| Port | Direction | Function |
| --- | --- | --- |
| clk, rst_n | in | macro clock; asynchronous reset, active low |
| start, mode | in | start a sequence: mode 0 for a key, 1 for the memory test |
| dout[7:0] | in | from the macro |
| sleep, re, we, raddr[3:0], wdata[15:0] | out | to the macro |
| key[127:0], key_valid | out | voted key, bit 8 r + p for row r and pair p |
| test_done, test_pass | out | memory test: 0x5555 then 0xaaaa written, every row read and compared |
| busy | out | a sequence is running |

A key takes 91 cycles from the start edge to key_valid: 8 to wake, 1 write, 80 reads, 1 to collect the last read and 1 to finish, which is 9.1 us at 10 MHz (the logic bench measures 9.10 us).

## Running

Two commands set up and run everything on a machine with the tools below. The first runs the main job, the whole macro with its sequencer at typical for two mismatch draws (about 40 minutes), and prints the key that each reads. The second runs the project's own tests.

```
make key
make test
```

`bash .ci/run` is what CI runs: it installs what it needs, runs the tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. Each bench also has its own target (`make pair CORNER=ss SAMPLES=4`).

The tools are ngspice 45 with its d_cosim code model, Icarus Verilog, Python 3 with pytest, GNU make, KLayout with its Python module, Magic and netgen, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification from the benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row, cell or fault is still open it ends in SIGNOFF OPEN, and `signoff/pending` says what is open and why.

## CPU time

The CI run makes 353 runs for the locked and own rows (96 pair, 96 offset, 32 agree, 9 model, 8 read, 6 macro, 99 stack, 3 sense_hold, 1 sleep, and the logic, reset and flow benches), and then the reruns of the planted faults. signoff runs eight at a time on an eight-core machine, so the wall time is about the CPU time over eight. In the clean-clone CI run of c6d1601 (8 cores, AMD EPYC, times from each run folder's files) the whole `bash .ci/run` took 138 min 29 s, over CI's 120 minutes; the clean-clone run of f446d8e, with the same benches, took 117 min 58 s, so the machine's speed varies by about a sixth between runs, for a reason not shown. Of the 138 minutes the rows took 129 and the fault reruns 9.4, of which the hd row's six model reruns on two cores took nearly all.

| Bench | Runs | Time a run, c6d1601 | CPU minutes, c6d1601 | Time a run, 4329842 | CPU minutes, 4329842 |
| --- | --- | --- | --- | --- | --- |
| pair | 96 | 271 s (five passes) | 433 | 236 s | 378 |
| macro | 6 | 54 to 62 min | 343 | 45 to 55 min | 294 |
| offset | 96 | 89 s, 23.6 reads | 143 | 55 s, 15.5 reads | 88 |
| agree | 32 | 141 s | 75 | 114 s | 61 |
| model | 9 | 99 s | 15 | 78 s | 12 |
| read | 8 | 31 s | 4.2 | 26 s | 3.4 |
| flow | 1 | 149 s | 2.5 | 124 s | 2.1 |
| stack, sleep, sense_hold, logic, reset | 105 | | 2.4 | | 2.3 |
| fault reruns | | 9.4 min of wall time | | 50 s of wall time | |
| whole `bash .ci/run` | | 138 min 29 s of wall time | | 107 min 26 s of wall time | |

Most of a run is the evaluation of the kit's transistors: ngspice's own accounting (`rusage all`) gave three quarters of the analysis time to loading the devices and an eighth to factoring and solving, in one pair pass and in the first 1.5 us of the macro, and one iteration took about 3.3 ms for the pair fixture's 804 devices and 16.8 ms for the macro's 3,233. A pair pass takes about 15,000 iterations for its 17 reads (one a probe), of which the step windows cost about a quarter; a run without them read 10 of 16 bits differently from a 0.05 ns reference, and a run with steps of at most 0.45 ns everywhere took 4,985 time points against 3,689. The macro's 14.5 us, rerun by hand from the CI deck of c6d1601 (tt, seed 1), took 176,000 iterations (38,259 accepted time points and 9,296 rejected) and 2,952 s of analysis, and its measures 11 s. On the pair pass, itl4 of 6 or 20, rshunt of 1e12 and maxord 3 saved no iterations, abstol 1e-10 and vntol 1e-5 together saved 5 % (their effect on decisions was not checked, so they were not kept), and device bypass saved no time and moved the sense delays by up to 0.03 ns.

Three changes in 4329842 cut the CPU time. Its clean-clone run here (times as above) passed both configurations in 107 min 26 s, with the macro runs about a seventh faster than in the run of c6d1601 on the same keys, so part of the gain is the machine's:

- Every operating point goes straight to gmin stepping (`.option noopiter`), since direct Newton from the .ic state failed after about 100 iterations in every one tried; the operating points of the pair (tt seed 1) and of the macro (tt seed 1) were equal to the printed digits, and took 1.2 instead of 2.6 s and 4.1 instead of 6.5 s. A pair run has ten of them and an agree run thirteen. Pair runs at ss and ff (samples 1 and 2, `signoff sim`) read every bit as in the CI run of c6d1601, with differentials at sae within 0.43 mV and sense delays within 0.024 ns, and the model bench at tt (samples 1 and 2) printed the same hd_mean.
- The offset bench halves its bracket to 0.5 mV instead of 0.2 mV and leaves out the search after a forced zero (`memory_mv`), which no row reads (`--at memory=1` runs it). Seven draws (tt samples 1, 2 and 4, ss and ff samples 1 and 2, `signoff sim signoff/wavid.toml offset`) took 12 to 16 reads against 18 to 26 in the CI run of c6d1601, and their offsets moved by at most 0.20 mV.
- The planted fault that leaves out rbl_b's lift capacitor is caught by LVS in `signoff/core.toml` instead of by the hd row, whose six model reruns ran on two cores, three faults sharing eight.

## Files

| Path | Contents |
| --- | --- |
| `spice/` | one block a file, hand-written on nfet_01v8 and pfet_01v8 |
| `rtl/wavid_seq.sv` | sequencer |
| `rtl/wavid_model.sv` | real-number model of the macro, driven by the sequencer unchanged |
| `benches/` | the benches that the locked rows name (pair, offset, read, sleep, macro), their post scripts, `pair_fixture.inc` (the column pair and shared blocks that the pair, offset, settle, pattern and agree benches read), `pair_steps.inc` (the pair bench's step windows), `offset_fit.py` (a probit fit of the offset from the pair bench's reads), `spice_log.py` (the failures and stepping fallbacks in an ngspice log, for the model and agree benches) and `crossings.toml`, the corners of `make crossings` |
| `benches/model/`, `benches/agree/` | command benches of the model: its parameters from ngspice at the corner and 1,000 model dies in Icarus (model), and one die's transistor reads against the model fed with that die's own measured currents, capacitance, sense delay and offset (agree) |
| `benches/logic/`, `benches/flow/` | the sequencer's self-checking testbench and reset test around the model, and the stock OpenROAD flow (sky130hd) with the design's own `config.mk` and SDC |
| `benches/blocks/` | block design benches, run by make and held to no row |
| `layout/` | `wavid_core.py`, which draws the column-pair core (`make layout` writes `build/gds/wavid_core.gds`), and `plot_core.py`, which made `doc/wavid_core_layout.png` |
| `signoff/` | `wavid.limits.toml` and `core.limits.toml` (locked), `wavid.toml` (cells, benches, faults), `core.toml` (the drawn core) and `pending` |
| `tests/` | tests of the post scripts and the benches' parsers; `tests/faults/` holds the planted faults |
| `doc/` | datasheet (`datasheet.rst`) and its plots, made by `plots.py` from a run's output folder; design review, design failures and recorded runs |
