* supply through the header, awake
vsupply vdd 0 {vdd}
vsleep sleep_source 0 0
rsleep sleep_source sleep 1k
xheader vdd vvdd sleep dout_int0 dout_int1 dout_int2 dout_int3 dout_int4 dout_int5 dout_int6 dout_int7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 0 wavid_header

* shared blocks
* vrwl reaches the decoder through a meter, whose mean over a cycle is the word lines' charge
xbias vvdd iref_timing vrwl vvdd 0 wavid_bias
vword_meter vrwl vrwl_decoder 0
xtiming clk re we iref_timing pch_in rd_phase wr_phase sae_in vvdd 0 wavid_timing
xdecoder raddr0 raddr1 raddr2 raddr3 rd_phase vrwl_decoder rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10
+ rwl11 rwl12 rwl13 rwl14 rwl15 vvdd 0 wavid_decoder
xwwl we wr_phase wwl vvdd 0 wavid_wwl_driver

* settled bias at time zero, as in the pair bench
isettle vrwl 0 pwl(0 0.45u 0.5n 0.45u 1n 0)

* pins, launched after the falling clock edge through 1 kohm
* cycle 0 writes ones into row 0 of every core, because the drawn core's cell nodes carry no label
* that an .ic could reach under a layout fault, and every later cycle reads
vclk clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 1k
vre re_source 0 pwl(0 0 101n 0 101.2n {vdd})
rre re_source re 1k
vwe we_source 0 pwl(0 {vdd} 101n {vdd} 101.2n 0)
rwe we_source we 1k
vraddr0 raddr0_source 0 0
vraddr1 raddr1_source 0 0
vraddr2 raddr2_source 0 0
vraddr3 raddr3_source 0 0
rraddr0 raddr0_source raddr0 1k
rraddr1 raddr1_source raddr1 1k
rraddr2 raddr2_source raddr2 1k
rraddr3 raddr3_source raddr3 1k

* thermometer, 1 V at 27 C and 1 mV/K
ithermometer 0 thermometer 1m
rthermometer thermometer 0 1k tc1=1m

.include $ROOT/benches/pair_steps.inc

* gear with klu, because trapezoidal steps ring on the sense and word-line edges
* noopiter as in benches/pair_fixture.inc; tt samples 1 and 2 printed the same hd_mean with it
.option method=gear klu noopiter
