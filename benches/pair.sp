wavid column pair: 16 reads of one sample at one supply and temperature, run by benches/pair_run.py
.include $ROOT/benches/pair_fixture.inc

* every cell holds one, as after the write of ones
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

.control
save v(dout) v(vvdd) v(vdd) v(clk) v(xpair.rbl_a) v(xpair.rbl_b) v(xpair.xcore.sae)
echo "row bit_level rbl_a rbl_b vvdd sense_ns window_ns sharp_ns sharp_end_ns" > pair_rows.txt

* first read alone in the full window, to place both windows on this point's sense delay
alterparam fine_last=5
alterparam sharp_on=0
reset
tran 0.5n 75n 0 5n
let first_half = v(vdd)[0] / 2
meas tran first_clock when v(clk)=$&first_half rise=1
meas tran first_sense when v(xpair.xcore.sae)=0.2 rise=1
let first_ns = (first_sense - first_clock) * 1e9

* sae comes later over the first reads, by up to 16 % at ss, 1.62 V, 0 C
let settled_ns = first_ns * 1.16
let window_last = ceil((settled_ns + 4.5) / 3.6) - 1
if window_last > 5
  let window_last = 5
end
let window_ns = (window_last + 1) * 3.6
let sharp_ns = first_ns - 0.9
let sharp_last = ceil((settled_ns - sharp_ns + 0.9) / 1.6) - 1
if sharp_last > 3
  let sharp_last = 3
end
let sharp_end_ns = sharp_ns + (sharp_last + 1) * 1.6

* vectors stay with the plot of this tran, so the table takes the windows as shell variables
set window_text = "$&window_ns"
set sharp_text = "$&sharp_ns $&sharp_end_ns"
alterparam fine_last=$&window_last
alterparam sharp_start=$&sharp_ns
alterparam sharp_last=$&sharp_last
alterparam sharp_on=1
reset

tran 0.5n 1.62u 0 5n
let clock_half = v(vdd)[0] / 2
let row = 0
while row < 16
  let edge_count = row + 1
  let t_sample = (row + 1) * 100e-9
  meas tran clock_time when v(clk)=$&clock_half rise=$&edge_count
  * the differential is taken as sae starts to rise, ahead of the comparator's kickback
  meas tran sense_time when v(xpair.xcore.sae)=0.2 rise=$&edge_count
  let sense_ns = (sense_time - clock_time) * 1e9
  meas tran bit_level find v(dout) at=$&t_sample
  meas tran rbl_a_level find v(xpair.rbl_a) at=$&sense_time
  meas tran rbl_b_level find v(xpair.rbl_b) at=$&sense_time
  meas tran vvdd_level find v(vvdd) at=$&sense_time
  echo "$&row $&bit_level $&rbl_a_level $&rbl_b_level $&vvdd_level $&sense_ns $window_text $sharp_text" >> pair_rows.txt
  let row = row + 1
end
.endc
.end
