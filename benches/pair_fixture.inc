* wavid_core and the leaf cells come from signoff, the extracted core where it has a layout
.include $ROOT/spice/wavid_column_pair.spice

* supply through the header, awake
vsupply vdd 0 {vdd}
vsleep sleep_source 0 0
rsleep sleep_source sleep 1k
xheader vdd vvdd sleep dout_int 0 0 0 0 0 0 0 dout spare1 spare2 spare3 spare4 spare5 spare6 spare7 0 wavid_header

* shared blocks
xbias vvdd iref_timing vrwl vvdd 0 wavid_bias
xtiming clk re we iref_timing pch_in rd_phase wr_phase sae_in vvdd 0 wavid_timing
xdecoder raddr0 raddr1 raddr2 raddr3 rd_phase vrwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vvdd 0 wavid_decoder
xwwl we wr_phase wwl vvdd 0 wavid_wwl_driver

xpair d_a d_b wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout_int vvdd 0 wavid_column_pair

* the other seven pairs
* each word line: 14 m8 gates at 1.4 fF and 7 x 34.4 um of wire at 0.172 fF/um
cload_rwl0 rwl0 0 61f
cload_rwl1 rwl1 0 61f
cload_rwl2 rwl2 0 61f
cload_rwl3 rwl3 0 61f
cload_rwl4 rwl4 0 61f
cload_rwl5 rwl5 0 61f
cload_rwl6 rwl6 0 61f
cload_rwl7 rwl7 0 61f
cload_rwl8 rwl8 0 61f
cload_rwl9 rwl9 0 61f
cload_rwl10 rwl10 0 61f
cload_rwl11 rwl11 0 61f
cload_rwl12 rwl12 0 61f
cload_rwl13 rwl13 0 61f
cload_rwl14 rwl14 0 61f
cload_rwl15 rwl15 0 61f
* enable inputs at 2 fF each and 7 x 34.4 um of wire at 0.172 fF/um
cload_pch_in pch_in 0 55.4f
cload_sae_in sae_in 0 55.4f
* write word line: 7 x 64 pass gates at 0.8 fF and 7 x 16 x 34.4 um of wire at 0.172 fF/um
cload_wwl wwl 0 1021f
* write drivers: 14 inputs at 2 fF and 7 x 34.4 um of wire at 0.172 fF/um
cload_wr_phase wr_phase 0 69.4f

* pins, launched 1 ns after the falling clock edge through 1 kohm
* cycle k runs from k x 100 ns, precharge first, and reads row k
vclk clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 1k
vre re_source 0 {vdd}
rre re_source re 1k
vwe we_source 0 0
rwe we_source we 1k
vd_a d_a_source 0 0
rd_a d_a_source d_a 1k
vd_b d_b_source 0 0
rd_b d_b_source d_b 1k
vraddr0 raddr0_source 0 pulse(0 {vdd} 101n 0.2n 0.2n 99.8n 200n)
vraddr1 raddr1_source 0 pulse(0 {vdd} 201n 0.2n 0.2n 199.8n 400n)
vraddr2 raddr2_source 0 pulse(0 {vdd} 401n 0.2n 0.2n 399.8n 800n)
vraddr3 raddr3_source 0 pulse(0 {vdd} 801n 0.2n 0.2n 799.8n 1600n)
rraddr0 raddr0_source raddr0 1k
rraddr1 raddr1_source raddr1 1k
rraddr2 raddr2_source raddr2 1k
rraddr3 raddr3_source raddr3 1k

* logic sampling dout
xsample dout sampled vdd 0 wavid_bench_flop_load

.subckt wavid_bench_flop_load d q vdd vss
* a flip-flop input, about 2 fF
xp q d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn q d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* gear with klu, because trapezoidal steps ring on the sense and word-line edges
* noopiter goes straight to dynamic gmin stepping: direct Newton from the .ic state took about 100
* iterations and failed in every operating point tried; skipping it left the operating point of tt seed 1
* equal to the printed digits, in 1.2 s instead of 2.6 s
.option method=gear klu noopiter
