* wavid macro
.subckt wavid_macro vdd vss sleep clk re raddr0 raddr1 raddr2 raddr3 we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7

xheader vdd vvdd sleep dout_int0 dout_int1 dout_int2 dout_int3 dout_int4 dout_int5 dout_int6 dout_int7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vss wavid_header

* bias runs whenever vvdd is up
xbias vvdd iref_timing vrwl vvdd vss wavid_bias
xtiming clk re we iref_timing pch_in rd_phase wr_phase sae_in vvdd vss wavid_timing
xdecoder raddr0 raddr1 raddr2 raddr3 rd_phase vrwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vvdd vss wavid_decoder
xwwl we wr_phase wwl vvdd vss wavid_wwl_driver

* column pairs
xpair0 wdata0 wdata1 wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout_int0 vvdd vss wavid_column_pair
xpair1 wdata2 wdata3 wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout_int1 vvdd vss wavid_column_pair
xpair2 wdata4 wdata5 wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout_int2 vvdd vss wavid_column_pair
xpair3 wdata6 wdata7 wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout_int3 vvdd vss wavid_column_pair
xpair4 wdata8 wdata9 wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout_int4 vvdd vss wavid_column_pair
xpair5 wdata10 wdata11 wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout_int5 vvdd vss wavid_column_pair
xpair6 wdata12 wdata13 wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout_int6 vvdd vss wavid_column_pair
xpair7 wdata14 wdata15 wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout_int7 vvdd vss wavid_column_pair

* each column pair carries its own share of the word lines, wwl, pch_in, sae_in and wr_phase
.ends wavid_macro
