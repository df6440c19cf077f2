wavid read bias under repeated reads: vrwl, reference current and sense delay from the first read to settled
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
* the replica strings are metered at their bottom device, each string carrying one current
save v(vvdd) v(vdd) v(clk) v(vrwl) v(xpair.rbl_a) v(xpair.rbl_b) v(xpair.xcore.sae)
+ v(xpair.xcore.xsense_win_a) v(xpair.xcore.xsense_win_b) @r.xbias.xref.rbody[i]
+ @m.xbias.xreplica0.xm7_3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xreplica1.xm7_3.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xreplica2.xm7_3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xreplica3.xm7_3.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xreplica4.xm7_3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xreplica5.xm7_3.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xreplica6.xm7_3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xreplica7.xm7_3.msky130_fd_pr__nfet_01v8[id]

* 24 reads, rows 0 to 15 and then 0 to 7, steps of at most 0.5 ns throughout
tran 0.5n 2.45u 0 0.5n
let reads = 24
let half = v(vdd)[0] / 2
let replica = @m.xbias.xreplica0.xm7_3.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xreplica1.xm7_3.msky130_fd_pr__nfet_01v8[id]
+ + @m.xbias.xreplica2.xm7_3.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xreplica3.xm7_3.msky130_fd_pr__nfet_01v8[id]
+ + @m.xbias.xreplica4.xm7_3.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xreplica5.xm7_3.msky130_fd_pr__nfet_01v8[id]
+ + @m.xbias.xreplica6.xm7_3.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xreplica7.xm7_3.msky130_fd_pr__nfet_01v8[id]
let reference = @r.xbias.xref.rbody[i]
let split = abs(v(xpair.xcore.xsense_win_a) - v(xpair.xcore.xsense_win_b))

* static: the precharge ahead of the first read
meas tran vrwl_first_v find v(vrwl) at=49n
meas tran iref_static avg reference from=20n to=49n
meas tran irep_static avg replica from=20n to=49n

* settled: the last whole cycle, from its clock fall to the next
let last_start = (reads - 1) * 100e-9
let last_end = reads * 100e-9
let last_rise = last_start + 50e-9 - 1e-9
meas tran vrwl_settled_v find v(vrwl) at=$&last_rise
meas tran iref_settled avg reference from=$&last_start to=$&last_end
meas tran irep_settled avg replica from=$&last_start to=$&last_end

* every read: clock rise to sae at 0.2 V, as the pair bench takes it, and to the StrongARM's decision
* the drop is read at that point, ahead of the comparator's kickback
echo "read row sense_ns decide_ns drop_v vrwl_v" > settle_reads.txt
let read = 0
while read < reads
  let edge = read + 1
  let from_time = read * 100e-9 + 40e-9
  let to_time = (read + 1) * 100e-9
  meas tran clock_time when v(clk)=$&half rise=$&edge
  meas tran sense_time when v(xpair.xcore.sae)=0.2 rise=$&edge
  meas tran decide_time when split=$&half rise=1 from=$&from_time to=$&to_time
  meas tran rbl_a_level find v(xpair.rbl_a) at=$&sense_time
  meas tran rbl_b_level find v(xpair.rbl_b) at=$&sense_time
  meas tran supply_level find v(vvdd) at=$&sense_time
  meas tran vrwl_level find v(vrwl) at=$&clock_time
  let sense_ns = (sense_time - clock_time) * 1e9
  let decide_ns = (decide_time - clock_time) * 1e9
  let drop_v = supply_level - (rbl_a_level + rbl_b_level) / 2
  let row = read % 16
  echo "$&read $&row $&sense_ns $&decide_ns $&drop_v $&vrwl_level" >> settle_reads.txt
  if read = 0
    let first_sense_ns = sense_ns
    let first_decide_ns = decide_ns
    let first_drop_v = drop_v
  end
  let read = read + 1
end
let settled_sense_ns = sense_ns
let settled_decide_ns = decide_ns
let settled_drop_v = drop_v
let sense_ratio = settled_sense_ns / first_sense_ns

let iref_static_ua = iref_static * 1e6
let iref_settled_ua = iref_settled * 1e6
let irep_static_ua = irep_static * 1e6
let irep_settled_ua = irep_settled * 1e6
let loss_pct = 100 * (1 - irep_settled / irep_static)
let wordline_pct = 100 * (iref_settled - irep_settled) / iref_settled
let half_margin_ns = 50 - settled_decide_ns

echo "vrwl_first_v = $&vrwl_first_v"
echo "vrwl_settled_v = $&vrwl_settled_v"
echo "iref_static_ua = $&iref_static_ua"
echo "iref_settled_ua = $&iref_settled_ua"
echo "irep_static_ua = $&irep_static_ua"
echo "irep_settled_ua = $&irep_settled_ua"
echo "loss_pct = $&loss_pct"
echo "wordline_pct = $&wordline_pct"
echo "first_sense_ns = $&first_sense_ns"
echo "settled_sense_ns = $&settled_sense_ns"
echo "sense_ratio = $&sense_ratio"
echo "first_decide_ns = $&first_decide_ns"
echo "settled_decide_ns = $&settled_decide_ns"
echo "half_margin_ns = $&half_margin_ns"
echo "first_drop_v = $&first_drop_v"
echo "settled_drop_v = $&settled_drop_v"
.endc
.end
