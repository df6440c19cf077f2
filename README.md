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

Every figure comes from the schematic: no block is drawn yet, and the real-number model is not built. "CI clone run" is `bash .ci/run` in a fresh clone of this repository, stopped after its six macro runs and 193 of its 480 pair runs, because the pair bench then had a fault in its enrolment logic (since fixed); "sim" is `signoff sim signoff/wavid.toml BENCH` with the samples given. Seeds are signoff's fixed sample numbers.

| Row | Limit | Figure | Run | Status |
| --- | --- | --- | --- | --- |
| function_tt: wrong pattern bits, unresolved key bits, word-line faults at tt | 0 | 3 (seed 1) and 74 (seed 2) wrong test-pattern bits; no unresolved bit or word-line fault | CI clone run, macro, tt, 2 samples | missed, open |
| function: the same at every corner | 0 | ss 2 (seed 1); ff 32 (seed 1) and 11 (seed 2) | CI clone run, macro | missed, open |
| ber: raw bit error rate, every corner and extreme | 10 % | 0 to 0.2 % at the four tt extremes, 1.6 % and 0.45 % at ss, 0 C; 5 of 32 draws give no bits because sae never rises | CI clone run, pair, 27 to 31 draws a point | open |
| ones: fraction of ones at tt | 0.40 to 0.60 | 0.53 over the draws that read | CI clone run, pair enrolment passes | open |
| energy: read energy per bit at tt | 1 pJ | 0.66 to 0.77 pJ | sim read, tt, 4 samples | met on the schematic |
| sleep: macro current with the header off, ff, 1.98 V, 85 C | 150 nA | 14.0 nA | sim sleep, ff | met |
| cycle: one read cycle at ss, 1.62 V, 0 C | 200 ns | 16.8 to 40.5 ns | sim read, ss, 4 samples | met on the schematic |
| hd, response, agree | | not built | | open |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | not built | | open |
| cell_sigma (stretch): RMS cell differential at sae | | 300 to 430 mV at tt and ss, where measured | CI clone run, pair | printed |
| offset_sigma (stretch): comparator offset sigma | | 3.8 to 4.0 mV at tt, ss, ff | sim offset, 8 samples a corner | printed |
| latch_hold (own): output bit lost between reads | 0 | 0 at tt, ss, ff | sim sense_hold | met |
| read_current (own): read stack current at vrwl, nominal die | at least 200 nA | 894, 547, 1502 nA at tt, ss, ff | sim stack | met |

`signoff/pending` lists every open row with its reason. The main open faults of the first cut are two. The test patterns read wrong with mismatch, most likely because all 256 cells are written at once while vvdd droops through the header. In 5 of 32 mismatch draws the sense delay outruns the high half, because the timing sink's own mismatch is not averaged.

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

A key takes 92 cycles from the start edge: 8 to wake, 1 write, 80 reads, 1 to collect the last read and 1 to finish, which is 9.2 us at 10 MHz.

## Running

Two commands set up and run everything on a machine with the tools below. The first runs the main job, the whole macro with its sequencer at typical for two mismatch draws (about 20 minutes), and prints the key that each reads. The second runs the project's own tests.

```
make key
make test
```

`bash .ci/run` is what CI runs: it installs what it needs, runs the tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. Each bench also has its own target (`make pair CORNER=ss SAMPLES=4`).

The tools are ngspice 45 with its d_cosim code model, Icarus Verilog, Python 3 with pytest, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification from the benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row, cell or fault is still open it ends in SIGNOFF OPEN, and `signoff/pending` says what is open and why.

## CPU time

One pair run takes 29 s at a point that is itself the enrolment (1.8 V, 27 C) and about 50 s elsewhere, and one macro run 19 minutes at tt, each measured with `signoff sim` on an otherwise idle core. The locked rows imply 626 runs: 480 pair, 96 offset, 32 agree, 8 read, 6 macro, 3 model and 1 sleep. With offset at 4 s, read at 15 s, sleep at 42 s and the budgets of the plan for the benches not built yet (agree 30 s, model 60 s), that is about 30,400 s of CPU, or 63 minutes on 8 cores, against the plan's 30 and the 60 that calls for leaner benches. The pair bench's 0.5 ns step limit is what the comparator's decision needs (`doc/runs.rst`), and the macro bench already runs with looser steps and tolerances than the pair bench. In the CI clone run, six macro runs in parallel with pair runs took 30 to 45 minutes each, and the run had used 47 minutes when it was stopped with 193 of 480 pair runs started. A whole CI run has not been timed yet; from these figures it is expected to take about 80 minutes of its 120.

## Files

| Path | Contents |
| --- | --- |
| `spice/` | one block a file, hand-written on nfet_01v8 and pfet_01v8 |
| `rtl/wavid_seq.sv` | sequencer |
| `benches/` | the benches that the locked rows name (pair, offset, read, sleep, macro), with the post scripts of pair and macro |
| `benches/blocks/` | block design benches, run by make and held to no row |
| `signoff/` | `wavid.limits.toml` (locked), `wavid.toml` (cells, benches, faults) and `pending` |
| `tests/` | tests of the post scripts; `tests/faults/` holds the planted faults |
| `doc/` | design review, design failures and recorded runs |
