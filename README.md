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

The real-number model is not built. The column-pair core is drawn (`layout/wavid_core.py`), and every bench that holds the core (pair, offset, read, sleep, macro) simulates the netlist that Magic extracts from it (capacitance only) with the schematics of the other blocks. signoff labels every row of `signoff/wavid.toml` "on the schematic", because those blocks have no layout. "CI clone run" is a whole `bash .ci/run` in a fresh clone of commit 860a583, which took 78 minutes 40 seconds on 8 cores and ended with signoff's goals check failing (see below). Seeds are signoff's fixed sample numbers. The pair bench reads each die at the enrolment (1.8 V, 27 C) and at the four supply and temperature extremes in one run.

| Row | Limit | Figure | Run | Netlist | Status |
| --- | --- | --- | --- | --- | --- |
| function_tt, function: macro errors at tt, and at tt, ss, ff | 0 | 0 in all six runs (seeds 1 and 2) | CI clone run, macro | extracted core | met |
| ber_1v62_0c, ber_1v62_85c, ber_1v98_0c, ber_1v98_85c | 10 % | 0.59, 0.59, 0.20, 0.39 % at worst (means over 32 draws, every corner) | CI clone run, pair | extracted core | met |
| ber_stretch rows | 6 % | as above | CI clone run | extracted core | met (stretch) |
| ones at tt | 0.40 to 0.60 | 0.496 | CI clone run, pair | extracted core | met |
| energy at tt | 1 pJ | 0.941 to 0.955 pJ (0.999 pJ on the nominal die, 1.47 to 1.50 pJ at ff with mismatch, outside CI) | CI clone run, read, 4 samples | extracted core | met |
| sleep at ff | 150 nA | 14.0 nA | CI clone run, sleep | extracted core | met |
| cycle at ss | 200 ns | 10.5 to 12.6 ns | CI clone run, read, 4 samples | extracted core | met |
| core_cycle (drawn core alone, ss) | 200 ns | 52.4 ns, area 1688 um2 | CI clone run, `signoff/core.toml` | extracted core | met |
| cell_sigma (stretch) | | 89.9, 98.9, 76.2 mV at tt, ss, ff | CI clone run, pair | extracted core | printed |
| offset_sigma (stretch), in place | | 7.94 (28 of 32 runs), 8.08 (32), 7.66 (29) mV at tt, ss, ff | CI clone run, offset | extracted core | printed |
| sense_ratio (goal) | at least 3 | no figure: 8 of 96 offset searches ended without a trip point. Over the others 11.3, 12.2, 9.9 | CI clone run | extracted core | pending |
| latch_hold (own) | 0 | 0 | CI clone run, sense_hold | schematic | met |
| read_current (own) | at least 200 nA | 1922, 1319, 2701 nA at tt, ss, ff | stack | schematic | met |
| read_spread (own) | at most 0.6 | 0.41, 0.46, 0.34 at tt, ss, ff | stack, 32 draws | schematic | met |
| sense_spread (own) | at most 0.15 | 0.088, 0.103, 0.074 at tt, ss, ff | CI clone run, pair | extracted core | met |
| hd, response, agree, logic rows | | not built | | | open |

The cell differential over the in-place offset at each point, with the offset at the extremes taken from a probit fit of the pair bench's own reads there (`benches/offset_fit.py` over 512 reads a point, CI clone run), is 10.1 to 13.0 at tt, 11.7 to 13.9 at ss and 9.2 to 12.1 at ff. It falls under 10 at ff, 1.62 V, 85 C (9.2 by the fit, 8.2 against the in-place offset of ff's own point), at ff, 1.98 V, 85 C (9.9 in place) and at tt, 1.62 V, 85 C (9.1 against tt's in-place offset, 10.1 by the fit). At the corners' own points the fit gives 7.47, 8.32 and 6.47 mV of sigma against the in-place 7.94, 8.08 and 7.66 mV. The in-place offset mean is 0.02, 0.15 and 0.67 mV, and memory_mv has an RMS of 1.21, 0.33 and 0.30 mV at tt, ss and ff (up to 5.3 mV on one tt draw), so the aim of a tenth of the offset sigma is met at ss and ff only. Up to 17 of a point's 512 reads went against the sign of the bitline differential at sae, none by more than 14.0 mV, and the highest bitline level was 2.155 V, above the kit's 1.95 V model range. Read in reverse row order, the 32 tt draws gave one bit of 2,560 that differed from the forward order, at +12 mV on the bitlines (`doc/runs.rst`, Reverse-order read).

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

Two commands set up and run everything on a machine with the tools below. The first runs the main job, the whole macro with its sequencer at typical for two mismatch draws (about 40 minutes), and prints the key that each reads. The second runs the project's own tests.

```
make key
make test
```

`bash .ci/run` is what CI runs: it installs what it needs, runs the tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. Each bench also has its own target (`make pair CORNER=ss SAMPLES=4`).

The tools are ngspice 45 with its d_cosim code model, Icarus Verilog, Python 3 with pytest, GNU make, KLayout with its Python module, Magic and netgen, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification from the benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row, cell or fault is still open it ends in SIGNOFF OPEN, and `signoff/pending` says what is open and why.

## CPU time

The CI run makes 309 runs for the locked and own rows: 96 pair, 96 offset, 8 read, 6 macro, 1 sleep, 99 stack and 3 sense_hold, and one rerun of sleep for the planted fault. A pair run simulates five passes of 16 reads of its die in one ngspice process. Measured in the CI clone run (commit 860a583, 8 cores, AMD EPYC, times from each run folder's files, with the machine loaded):

| Bench | Runs | Time a run | CPU minutes |
| --- | --- | --- | --- |
| macro | 6 | 40.2 to 47.9 min | 259 |
| pair | 96 | 169 s on average (five passes) | 271 |
| offset | 96 | 51 s on average | 82 |
| read | 8 | 22.1 s | 2.9 |
| stack | 99 | 0.8 s | 1.3 |
| sense_hold | 3 | 3.8 s | 0.2 |
| sleep | 1 | 49 s | 0.8 |
| whole `bash .ci/run` | | 78 min 40 s of wall time | |

## Files

| Path | Contents |
| --- | --- |
| `spice/` | one block a file, hand-written on nfet_01v8 and pfet_01v8 |
| `rtl/wavid_seq.sv` | sequencer |
| `benches/` | the benches that the locked rows name (pair, offset, read, sleep, macro), their post scripts, `pair_fixture.inc` (the column pair and shared blocks that the pair, offset, settle and pattern benches read), `pair_steps.inc` (the pair bench's step windows), `offset_fit.py` (a probit fit of the offset from the pair bench's reads) and `crossings.toml`, the corners of `make crossings` |
| `benches/blocks/` | block design benches, run by make and held to no row |
| `layout/` | `wavid_core.py`, which draws the column-pair core (`make layout` writes `build/gds/wavid_core.gds`), and `plot_core.py`, which made `doc/wavid_core_layout.png` |
| `signoff/` | `wavid.limits.toml` and `core.limits.toml` (locked), `wavid.toml` (cells, benches, faults), `core.toml` (the drawn core) and `pending` |
| `tests/` | tests of the post scripts and of `benches/offset_fit.py`; `tests/faults/` holds the planted faults |
| `doc/` | design review, design failures and recorded runs |
