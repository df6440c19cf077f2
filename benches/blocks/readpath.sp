readpath: bias, timing and decoder reading one column pair of 16 rows
.include $ROOT/spice/wavid_core.spice
.include $ROOT/spice/wavid_column_pair.spice

* supplies
vsupply vvdd 0 {vdd}
* the bias block has its own source so that its current can be measured
vbias_supply bias_vvdd 0 {vdd}
vsleep sleep_src 0 {vdd}
rsleep sleep_src sleep_n 1k

* clock and read controls through 1 kohm with 200 ps edges
vclk clk_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk clk_src clk 1k
vre re_src 0 {vdd}
rre re_src re 1k
vlow low 0 0
rwe low we 1k
rwwl low wwl 1k
rd_a low d_a 1k
rd_b low d_b 1k
* row 10 in the first read and row 5 in the second, with every bit changing in the low half
vraddr0 raddr0_src 0 pwl(0 0 120n 0 120.2n {vdd})
rraddr0 raddr0_src raddr0 1k
vraddr1 raddr1_src 0 pwl(0 {vdd} 120n {vdd} 120.2n 0)
rraddr1 raddr1_src raddr1 1k
vraddr2 raddr2_src 0 pwl(0 0 120n 0 120.2n {vdd})
rraddr2 raddr2_src raddr2 1k
vraddr3 raddr3_src 0 pwl(0 {vdd} 120n {vdd} 120.2n 0)
rraddr3 raddr3_src raddr3 1k

* blocks
xbias sleep_n iref_bias vrwl bias_vvdd 0 wavid_bias
* iref_timing meter, positive from the timing block into the bias block
vtiming_meter iref_timing iref_bias 0
xtiming clk re we iref_timing pch_in rd_phase wr_phase sae_in vvdd 0 wavid_timing
xdecoder raddr0 raddr1 raddr2 raddr3 rd_phase vrwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vvdd 0 wavid_decoder
xpair d_a d_b wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout vvdd 0 wavid_column_pair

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
* write drivers: 14 inputs at 2 fF and 7 x 34.4 um of wire at 0.172 fF/um
cload_wr_phase wr_phase 0 69.4f

* every cell holds one
.ic v(xpair.xcore.xcell_a_q)={vdd} v(xpair.xcore.xcell_a_qb)=0 v(xpair.xcore.xcell_b_q)={vdd} v(xpair.xcore.xcell_b_qb)=0
.ic v(xpair.xcell_a1.q)={vdd} v(xpair.xcell_a1.qb)=0 v(xpair.xcell_b1.q)={vdd} v(xpair.xcell_b1.qb)=0
.ic v(xpair.xcell_a2.q)={vdd} v(xpair.xcell_a2.qb)=0 v(xpair.xcell_b2.q)={vdd} v(xpair.xcell_b2.qb)=0
.ic v(xpair.xcell_a3.q)={vdd} v(xpair.xcell_a3.qb)=0 v(xpair.xcell_b3.q)={vdd} v(xpair.xcell_b3.qb)=0
.ic v(xpair.xcell_a4.q)={vdd} v(xpair.xcell_a4.qb)=0 v(xpair.xcell_b4.q)={vdd} v(xpair.xcell_b4.qb)=0
.ic v(xpair.xcell_a5.q)={vdd} v(xpair.xcell_a5.qb)=0 v(xpair.xcell_b5.q)={vdd} v(xpair.xcell_b5.qb)=0
.ic v(xpair.xcell_a6.q)={vdd} v(xpair.xcell_a6.qb)=0 v(xpair.xcell_b6.q)={vdd} v(xpair.xcell_b6.qb)=0
.ic v(xpair.xcell_a7.q)={vdd} v(xpair.xcell_a7.qb)=0 v(xpair.xcell_b7.q)={vdd} v(xpair.xcell_b7.qb)=0
.ic v(xpair.xcell_a8.q)={vdd} v(xpair.xcell_a8.qb)=0 v(xpair.xcell_b8.q)={vdd} v(xpair.xcell_b8.qb)=0
.ic v(xpair.xcell_a9.q)={vdd} v(xpair.xcell_a9.qb)=0 v(xpair.xcell_b9.q)={vdd} v(xpair.xcell_b9.qb)=0
.ic v(xpair.xcell_a10.q)={vdd} v(xpair.xcell_a10.qb)=0 v(xpair.xcell_b10.q)={vdd} v(xpair.xcell_b10.qb)=0
.ic v(xpair.xcell_a11.q)={vdd} v(xpair.xcell_a11.qb)=0 v(xpair.xcell_b11.q)={vdd} v(xpair.xcell_b11.qb)=0
.ic v(xpair.xcell_a12.q)={vdd} v(xpair.xcell_a12.qb)=0 v(xpair.xcell_b12.q)={vdd} v(xpair.xcell_b12.qb)=0
.ic v(xpair.xcell_a13.q)={vdd} v(xpair.xcell_a13.qb)=0 v(xpair.xcell_b13.q)={vdd} v(xpair.xcell_b13.qb)=0
.ic v(xpair.xcell_a14.q)={vdd} v(xpair.xcell_a14.qb)=0 v(xpair.xcell_b14.q)={vdd} v(xpair.xcell_b14.qb)=0
.ic v(xpair.xcell_a15.q)={vdd} v(xpair.xcell_a15.qb)=0 v(xpair.xcell_b15.q)={vdd} v(xpair.xcell_b15.qb)=0

.option method=gear

.control
save v(vvdd) v(vrwl) v(xpair.rbl_a) v(xpair.rbl_b) v(rd_phase) v(xpair.xcore.sae) i(vbias_supply) i(vtiming_meter) v(rwl5) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
tran 0.1n 200n 0 0.1n
meas tran supply_v find v(vvdd) at=140n
let half = supply_v/2
meas tran vrwl_v find v(vrwl) at=149n
let rwl_target = 0.9*vrwl_v
meas tran t_rd when v(rd_phase)=$&half rise=1 td=140n
meas tran t_sae when v(xpair.xcore.sae)=$&half rise=1 td=140n
meas tran t_rd_fall when v(rd_phase)=$&half fall=1 td=140n
meas tran t_rwl when v(rwl5)=$&rwl_target rise=1 td=140n
meas tran rbl_a_sae find v(xpair.rbl_a) at=$&t_sae
meas tran rbl_b_sae find v(xpair.rbl_b) at=$&t_sae
meas tran vdd_sae find v(vvdd) at=$&t_sae
meas tran vrwl_min min v(vrwl) from=$&t_rd to=$&t_rd_fall
meas tran ibias avg i(vbias_supply) from=110n to=140n
meas tran itiming avg i(vtiming_meter) from=110n to=140n
let other = v(rwl0)
let other = other*(other gt v(rwl1)) + v(rwl1)*(other le v(rwl1))
let other = other*(other gt v(rwl2)) + v(rwl2)*(other le v(rwl2))
let other = other*(other gt v(rwl3)) + v(rwl3)*(other le v(rwl3))
let other = other*(other gt v(rwl4)) + v(rwl4)*(other le v(rwl4))
let other = other*(other gt v(rwl6)) + v(rwl6)*(other le v(rwl6))
let other = other*(other gt v(rwl7)) + v(rwl7)*(other le v(rwl7))
let other = other*(other gt v(rwl8)) + v(rwl8)*(other le v(rwl8))
let other = other*(other gt v(rwl9)) + v(rwl9)*(other le v(rwl9))
let other = other*(other gt v(rwl10)) + v(rwl10)*(other le v(rwl10))
let other = other*(other gt v(rwl11)) + v(rwl11)*(other le v(rwl11))
let other = other*(other gt v(rwl12)) + v(rwl12)*(other le v(rwl12))
let other = other*(other gt v(rwl13)) + v(rwl13)*(other le v(rwl13))
let other = other*(other gt v(rwl14)) + v(rwl14)*(other le v(rwl14))
let other = other*(other gt v(rwl15)) + v(rwl15)*(other le v(rwl15))
meas tran other_max max other from=150n to=200n
let drop_v = vdd_sae - (rbl_a_sae + rbl_b_sae)/2
let sense_delay_ns = (t_sae - t_rd)*1e9
let rwl_rise_ns = (t_rwl - t_rd)*1e9
let rd_close_ns = (t_rd_fall - t_sae)*1e9
let vrwl_droop_pct = 100*(vrwl_v - vrwl_min)/vrwl_v
let bias_ua = (itiming - ibias)*1e6
let rwl_other_max_v = other_max
echo "drop_v = $&drop_v"
echo "sense_delay_ns = $&sense_delay_ns"
echo "rwl_rise_ns = $&rwl_rise_ns"
echo "vrwl_droop_pct = $&vrwl_droop_pct"
echo "bias_ua = $&bias_ua"
echo "vrwl_v = $&vrwl_v"
echo "rd_close_ns = $&rd_close_ns"
echo "rwl_other_max_v = $&rwl_other_max_v"
.endc
.end
