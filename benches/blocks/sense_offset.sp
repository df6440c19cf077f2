wavid sense amplifier offset alone, bitlines behind 100 kohm at vdd - 0.4 V

.param vcm={vdd-0.4}
.param dvin=0 dvnext=0

vsupply vvdd 0 {vdd}

* bitlines
* 100 kohm leaves each bitline floating during the decision, so kickback acts as on the array
* 9 fF of cells and wire, to which the sense input, its lift capacitor and the precharge drains add about 13 fF
vbitline_a source_a 0 pwl(0 {vcm+dvin/2} 12n {vcm+dvin/2} 12.2n {vcm+dvnext/2})
vbitline_b source_b 0 pwl(0 {vcm-dvin/2} 12n {vcm-dvin/2} 12.2n {vcm-dvnext/2})
rbitline_a source_a rbl_a 100k
rbitline_b source_b rbl_b 100k
cbitline_a rbl_a 0 9f
cbitline_b rbl_b 0 9f

* enable
vprecharge pch_source 0 {vdd}
vsense sae_source 0 pulse(0 {vdd} 1n 150p 150p 10n 20n)
rprecharge pch_source pch_in 1k
rsense sae_source sae_in 1k
xenable pch_in sae_in pch_n sae vvdd 0 wavid_enable
* three precharge gates
cprecharge pch_n 0 4f

xdut rbl_a rbl_b sae q vvdd 0 wavid_sense

* next stage
xload_n q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p q_load q vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
save v(q) v(sae) v(vvdd) v(xdut.win_a) v(xdut.win_b)

* binary search on the input differential, 121.44 mV in 12 steps
* a step still metastable at the end of sae lies on the trip point, once the bracket is under 1 mV
* the range is off centre so that no step lands on exactly zero, where a latch with no mismatch never resolves
* search state lives in variables because every tran opens a new plot
set low = -60e-3
set high = 61.44e-3
set undecided = 0
repeat 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam dvin = $middle
  alterparam dvnext = $middle
  reset
  tran 10p 10.5n
  let last = length(time) - 1
  let supply = v(vvdd)[last]
  let bit = v(q)[last]
  let side_a = v(xdut.win_a)[last]
  let side_b = v(xdut.win_b)[last]
  set supply = "$&supply"
  set decided = 0
  if side_a > 0.8 * supply
    if side_b < 0.2 * supply
      if bit > 0.8 * supply
        set high = $middle
        set decided = 1
      end
    end
  end
  if side_b > 0.8 * supply
    if side_a < 0.2 * supply
      if bit < 0.2 * supply
        set low = $middle
        set decided = 1
      end
    end
  end
  if $decided = 0
    let width = $high - $low
    if width > 1e-3
      set undecided = 1
    else
      set low = $middle
      set high = $middle
    end
    break
  end
end

* two reads: a zero, then a one 10 mV above the trip point
* an undecided search skips this run, so the measure below fails and voids the run
let trip = ($low + $high) / 2
set trip = "$&trip"
if $undecided = 0
  let lead = trip - 20e-3
  let next = trip + 10e-3
  alterparam dvin = $&lead
  alterparam dvnext = $&next
  reset
  tran 10p 25n
end
let half = $supply / 2
meas tran sense_to_q trig v(sae) val=$&half rise=2 targ v(q) val=$&half td=20n rise=1
let decision_ns = sense_to_q * 1e9
if $undecided = 0
  let offset_mv = $trip * 1e3
  echo "offset_mv = $&offset_mv"
  echo "decision_ns = $&decision_ns"
end
.endc
.end
