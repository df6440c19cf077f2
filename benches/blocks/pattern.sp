pattern: column pair of 16 rows, one cell of each row on and the other off, read at the point
.include $ROOT/benches/pair_fixture.inc
.include $ROOT/benches/pair_steps.inc

* even rows hold a on and b off, odd rows the reverse
.ic v(xpair.xcore.xcell_a_q)={vdd} v(xpair.xcore.xcell_a_qb)=0 v(xpair.xcore.xcell_b_q)=0 v(xpair.xcore.xcell_b_qb)={vdd}
.ic v(xpair.xcell_b1.q)={vdd} v(xpair.xcell_b1.qb)=0 v(xpair.xcell_a1.q)=0 v(xpair.xcell_a1.qb)={vdd}
.ic v(xpair.xcell_a2.q)={vdd} v(xpair.xcell_a2.qb)=0 v(xpair.xcell_b2.q)=0 v(xpair.xcell_b2.qb)={vdd}
.ic v(xpair.xcell_b3.q)={vdd} v(xpair.xcell_b3.qb)=0 v(xpair.xcell_a3.q)=0 v(xpair.xcell_a3.qb)={vdd}
.ic v(xpair.xcell_a4.q)={vdd} v(xpair.xcell_a4.qb)=0 v(xpair.xcell_b4.q)=0 v(xpair.xcell_b4.qb)={vdd}
.ic v(xpair.xcell_b5.q)={vdd} v(xpair.xcell_b5.qb)=0 v(xpair.xcell_a5.q)=0 v(xpair.xcell_a5.qb)={vdd}
.ic v(xpair.xcell_a6.q)={vdd} v(xpair.xcell_a6.qb)=0 v(xpair.xcell_b6.q)=0 v(xpair.xcell_b6.qb)={vdd}
.ic v(xpair.xcell_b7.q)={vdd} v(xpair.xcell_b7.qb)=0 v(xpair.xcell_a7.q)=0 v(xpair.xcell_a7.qb)={vdd}
.ic v(xpair.xcell_a8.q)={vdd} v(xpair.xcell_a8.qb)=0 v(xpair.xcell_b8.q)=0 v(xpair.xcell_b8.qb)={vdd}
.ic v(xpair.xcell_b9.q)={vdd} v(xpair.xcell_b9.qb)=0 v(xpair.xcell_a9.q)=0 v(xpair.xcell_a9.qb)={vdd}
.ic v(xpair.xcell_a10.q)={vdd} v(xpair.xcell_a10.qb)=0 v(xpair.xcell_b10.q)=0 v(xpair.xcell_b10.qb)={vdd}
.ic v(xpair.xcell_b11.q)={vdd} v(xpair.xcell_b11.qb)=0 v(xpair.xcell_a11.q)=0 v(xpair.xcell_a11.qb)={vdd}
.ic v(xpair.xcell_a12.q)={vdd} v(xpair.xcell_a12.qb)=0 v(xpair.xcell_b12.q)=0 v(xpair.xcell_b12.qb)={vdd}
.ic v(xpair.xcell_b13.q)={vdd} v(xpair.xcell_b13.qb)=0 v(xpair.xcell_a13.q)=0 v(xpair.xcell_a13.qb)={vdd}
.ic v(xpair.xcell_a14.q)={vdd} v(xpair.xcell_a14.qb)=0 v(xpair.xcell_b14.q)=0 v(xpair.xcell_b14.qb)={vdd}
.ic v(xpair.xcell_b15.q)={vdd} v(xpair.xcell_b15.qb)=0 v(xpair.xcell_a15.q)=0 v(xpair.xcell_a15.qb)={vdd}

.control
save v(dout) v(vvdd) v(vdd) v(clk) v(xpair.rbl_a) v(xpair.rbl_b) v(xpair.xcore.sae)
echo "row bit_level rbl_a rbl_b vvdd sense_ns" > pattern_rows.txt
tran 0.5n 1.62u 0 2n
let clock_half = v(vdd)[0] / 2
let row = 0
while row < 16
  let edge_count = row + 1
  let t_sample = (row + 1) * 100e-9
  meas tran clock_time when v(clk)=$&clock_half rise=$&edge_count
  meas tran sense_time when v(xpair.xcore.sae)=0.2 rise=$&edge_count
  let sense_ns = (sense_time - clock_time) * 1e9
  meas tran bit_level find v(dout) at=$&t_sample
  meas tran rbl_a_level find v(xpair.rbl_a) at=$&sense_time
  meas tran rbl_b_level find v(xpair.rbl_b) at=$&sense_time
  meas tran vvdd_level find v(vvdd) at=$&sense_time
  echo "$&row $&bit_level $&rbl_a_level $&rbl_b_level $&vvdd_level $&sense_ns" >> pattern_rows.txt
  let row = row + 1
end
.endc
.end
