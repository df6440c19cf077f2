wavid read cycle and read energy of one column pair
.include $ROOT/spice/wavid_core.spice
.include $ROOT/spice/wavid_column_pair.spice

* the pair and the shared blocks on separate supplies, so that the shared energy can be split eight ways
vpair pair_supply 0 {vdd}
vshared shared_supply 0 {vdd}

xbias shared_supply iref_timing vrwl shared_supply 0 wavid_bias
xtiming clk re we iref_timing pch_in rd_phase wr_phase sae_in shared_supply 0 wavid_timing
xdecoder raddr0 raddr1 raddr2 raddr3 rd_phase vrwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 shared_supply 0 wavid_decoder
xwwl we wr_phase wwl shared_supply 0 wavid_wwl_driver

xpair d_a d_b wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout pair_supply 0 wavid_column_pair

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

* dout into the isolation gate, about 2 fF
xisolation dout isolated pair_supply 0 wavid_bench_gate_load

* the first precharge lasts 150 ns so that a slow precharge still shows its time; then 10 MHz, row 0 twice
vclk clk_source 0 pulse(0 {vdd} 150n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 1k
vre re_source 0 {vdd}
rre re_source re 1k
vlow low 0 0
rwe low we 1k
rd_a low d_a 1k
rd_b low d_b 1k
rraddr0 low raddr0 1k
rraddr1 low raddr1 1k
rraddr2 low raddr2 1k
rraddr3 low raddr3 1k

* every cell holds one; the bitlines start at full swing
.ic v(xpair.xcore.xcell_a_q)={vdd} v(xpair.xcore.xcell_a_qb)=0
.ic v(xpair.xcell_a1.q)={vdd} v(xpair.xcell_a1.qb)=0
.ic v(xpair.xcell_a2.q)={vdd} v(xpair.xcell_a2.qb)=0
.ic v(xpair.xcell_a3.q)={vdd} v(xpair.xcell_a3.qb)=0
.ic v(xpair.xcell_a4.q)={vdd} v(xpair.xcell_a4.qb)=0
.ic v(xpair.xcell_a5.q)={vdd} v(xpair.xcell_a5.qb)=0
.ic v(xpair.xcell_a6.q)={vdd} v(xpair.xcell_a6.qb)=0
.ic v(xpair.xcell_a7.q)={vdd} v(xpair.xcell_a7.qb)=0
.ic v(xpair.xcell_a8.q)={vdd} v(xpair.xcell_a8.qb)=0
.ic v(xpair.xcell_a9.q)={vdd} v(xpair.xcell_a9.qb)=0
.ic v(xpair.xcell_a10.q)={vdd} v(xpair.xcell_a10.qb)=0
.ic v(xpair.xcell_a11.q)={vdd} v(xpair.xcell_a11.qb)=0
.ic v(xpair.xcell_a12.q)={vdd} v(xpair.xcell_a12.qb)=0
.ic v(xpair.xcell_a13.q)={vdd} v(xpair.xcell_a13.qb)=0
.ic v(xpair.xcell_a14.q)={vdd} v(xpair.xcell_a14.qb)=0
.ic v(xpair.xcell_a15.q)={vdd} v(xpair.xcell_a15.qb)=0
.ic v(xpair.xcore.xcell_b_q)={vdd} v(xpair.xcore.xcell_b_qb)=0
.ic v(xpair.xcell_b1.q)={vdd} v(xpair.xcell_b1.qb)=0
.ic v(xpair.xcell_b2.q)={vdd} v(xpair.xcell_b2.qb)=0
.ic v(xpair.xcell_b3.q)={vdd} v(xpair.xcell_b3.qb)=0
.ic v(xpair.xcell_b4.q)={vdd} v(xpair.xcell_b4.qb)=0
.ic v(xpair.xcell_b5.q)={vdd} v(xpair.xcell_b5.qb)=0
.ic v(xpair.xcell_b6.q)={vdd} v(xpair.xcell_b6.qb)=0
.ic v(xpair.xcell_b7.q)={vdd} v(xpair.xcell_b7.qb)=0
.ic v(xpair.xcell_b8.q)={vdd} v(xpair.xcell_b8.qb)=0
.ic v(xpair.xcell_b9.q)={vdd} v(xpair.xcell_b9.qb)=0
.ic v(xpair.xcell_b10.q)={vdd} v(xpair.xcell_b10.qb)=0
.ic v(xpair.xcell_b11.q)={vdd} v(xpair.xcell_b11.qb)=0
.ic v(xpair.xcell_b12.q)={vdd} v(xpair.xcell_b12.qb)=0
.ic v(xpair.xcell_b13.q)={vdd} v(xpair.xcell_b13.qb)=0
.ic v(xpair.xcell_b14.q)={vdd} v(xpair.xcell_b14.qb)=0
.ic v(xpair.xcell_b15.q)={vdd} v(xpair.xcell_b15.qb)=0
.ic v(xpair.rbl_a)=0 v(xpair.rbl_b)={vdd}

.subckt wavid_bench_gate_load a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.control
save v(pair_supply) v(clk) v(dout) v(xpair.rbl_a) v(xpair.rbl_b) i(vpair) i(vshared)
+ v(xpair.xcore.xsense_win_a) v(xpair.xcore.xsense_win_b)

tran 0.1n 300n
let supply = v(pair_supply)[0]
let half = supply / 2

* precharge from full swing: equal to 0.1 mV and within 10 mV of vvdd
let imbalance = abs(v(xpair.rbl_a) - v(xpair.rbl_b))
let lower = (v(xpair.rbl_a) + v(xpair.rbl_b) - imbalance) / 2
let settle_level = supply - 0.01
meas tran equal_time when imbalance=1e-4 cross=last from=0 to=150n
meas tran high_time when lower=$&settle_level cross=last from=0 to=150n
let precharge_ns = 1e9 * equal_time
if high_time > equal_time
  let precharge_ns = 1e9 * high_time
end

* clock rise to dout valid: the StrongARM's decision, and the latch's last move if it moved
let split = abs(v(xpair.xcore.xsense_win_a) - v(xpair.xcore.xsense_win_b))
meas tran clock_rise when v(clk)=$&half rise=1
meas tran decided when split=$&half rise=1 from=150n to=200n
meas tran dout_high max v(dout) from=150n to=200n
meas tran dout_low min v(dout) from=150n to=200n
let valid = decided
if dout_high - dout_low > half
  meas tran dout_move when v(dout)=$&half cross=last from=150n to=200n
  if dout_move > decided
    let valid = dout_move
  end
end
let read_ns = 1e9 * (valid - clock_rise)
let cycle_ns = precharge_ns + read_ns

* second cycle, from the falling clock edge, with an eighth of the shared blocks
meas tran pair_charge integ i(vpair) from=200n to=300n
meas tran shared_charge integ i(vshared) from=200n to=300n
* the extracted core renumbers its devices, so the precharge share is the pair's whole draw while
* the clock is low, which also holds the reset of the sense amplifier and the enable drivers
meas tran precharge_charge integ i(vpair) from=200n to=250n
let pair_pj = -1e12 * supply * pair_charge
let shared_pj = -1e12 * supply * shared_charge
let precharge_pj = -1e12 * supply * precharge_charge
let energy_pj = pair_pj + shared_pj / 8

echo "cycle_ns = $&cycle_ns"
echo "precharge_ns = $&precharge_ns"
echo "read_ns = $&read_ns"
echo "energy_pj = $&energy_pj"
echo "pair_pj = $&pair_pj"
echo "shared_pj = $&shared_pj"
echo "precharge_pj = $&precharge_pj"
.endc
.end
