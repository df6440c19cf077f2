wavid drawn column-pair core, systematic sense offset
.include $ROOT/spice/wavid_core.spice
* rows 1 to 15 of the column are not drawn here and load the bitlines from the schematic
.include $ROOT/spice/wavid_cell.spice

* supply
vsupply vvdd 0 {vdd}

* write side idle: wwl low, write bitlines high
vlow low 0 0
rwwl low wwl 1k
vhigh high 0 {vdd}
rwbl_a high wbl_a 1k
rwblb_a high wblb_a 1k
rwbl_b high wbl_b 1k
rwblb_b high wblb_b 1k

* the core bench's precharge, word line and sae
vpch pch_source 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 21n 0 21.2n {vdd})
rpch pch_source pch_in 1k
vrwl rwl_source 0 pwl(0 0 21.2n 0 21.4n 0.65)
rrwl rwl_source rwl0 1k
vsae sae_source 0 pwl(0 0 51.4n 0 51.6n {vdd})
rsae sae_source sae_in 1k

xcore rbl_a rbl_b wbl_a wblb_a wbl_b wblb_b wwl rwl0 pch_in sae_in dout vvdd 0 wavid_core

* enable inputs and word line seen from the other seven pairs, dout into a flip-flop input
* enable inputs at 2 fF and word line gates at 1.4 fF, each line 7 x 34.4 um at 0.172 fF/um
cload_pch_in pch_in 0 55.4f
cload_sae_in sae_in 0 55.4f
cload_rwl0 rwl0 0 61f
cload_dout dout 0 2f
* the rest of this pair's pitch beyond the drawn core, at 0.172 fF/um
* pch_in and sae_in 31.5 um, rwl0 31.8 um
cwire_pch_in pch_in 0 5.4f
cwire_sae_in sae_in 0 5.4f
cwire_rwl0 rwl0 0 5.5f

* each bitline pulled through 100 kohm to 0.9 vdd plus or minus half the difference
* the control loop sets vhalf_a and vhalf_b to half the difference each
vlevel level 0 {0.9 * vdd}
vhalf_a bit_a level 0
vhalf_b level bit_b 0
rpull_a bit_a rbl_a 100k
rpull_b bit_b rbl_b 100k

xload_a1 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a2 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a3 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a4 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a5 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a6 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a7 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a8 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a9 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a10 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a11 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a12 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a13 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a14 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_a15 wbl_a wblb_a wwl 0 rbl_a vvdd 0 wavid_cell
xload_b1 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b2 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b3 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b4 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b5 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b6 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b7 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b8 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b9 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b10 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b11 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b12 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b13 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b14 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell
xload_b15 wbl_b wblb_b wwl 0 rbl_b vvdd 0 wavid_cell

* both cells hold zero, so that only the pull resistors move the bitlines
.ic v(xcore.xcell_a.q)=0 v(xcore.xcell_a.qb)={vdd} v(xcore.xcell_b.q)=0 v(xcore.xcell_b.qb)={vdd}
* bitlines start fully discharged and the output latch starts at one
.ic v(rbl_a)=0 v(rbl_b)=0 v(xcore.xsense.hold_a)=0
.ic v(xload_a1.q)=0 v(xload_a2.q)=0 v(xload_a3.q)=0 v(xload_a4.q)=0 v(xload_a5.q)=0
.ic v(xload_a6.q)=0 v(xload_a7.q)=0 v(xload_a8.q)=0 v(xload_a9.q)=0 v(xload_a10.q)=0
.ic v(xload_a11.q)=0 v(xload_a12.q)=0 v(xload_a13.q)=0 v(xload_a14.q)=0 v(xload_a15.q)=0
.ic v(xload_b1.q)=0 v(xload_b2.q)=0 v(xload_b3.q)=0 v(xload_b4.q)=0 v(xload_b5.q)=0
.ic v(xload_b6.q)=0 v(xload_b7.q)=0 v(xload_b8.q)=0 v(xload_b9.q)=0 v(xload_b10.q)=0
.ic v(xload_b11.q)=0 v(xload_b12.q)=0 v(xload_b13.q)=0 v(xload_b14.q)=0 v(xload_b15.q)=0

.option method=gear klu

* bisection on the difference, 11 halvings of 0.4 V to 0.2 mV: dout reads one when rbl_a is the higher bitline
* the state is kept in variables, because vectors live in the plot of each run
.control
set num_threads=1
set low = -0.2
set high = 0.2
set unbracketed = 0
foreach start 0.2 -0.2
  let half = $start / 2
  alter vhalf_a dc = $&half
  alter vhalf_b dc = $&half
  tran 20p 70n 0 100p
  meas tran dout_end find v(dout) at=70n
  meas tran supply find v(vvdd) at=70n
  meas tran a_sensed find v(rbl_a) at=51.4n
  meas tran b_sensed find v(rbl_b) at=51.4n
  let sensed = a_sensed - b_sensed
  let wrong = (dout_end gt supply / 2) ne ($start gt 0)
  if wrong
    set unbracketed = 1
  end
  if $start gt 0
    set high_sensed = "$&sensed"
  else
    set low_sensed = "$&sensed"
  end
  destroy all
end
repeat 11
  let middle = ($high + $low) / 2
  let half = middle / 2
  alter vhalf_a dc = $&half
  alter vhalf_b dc = $&half
  tran 20p 70n 0 100p
  meas tran dout_end find v(dout) at=70n
  meas tran supply find v(vvdd) at=70n
  meas tran a_sensed find v(rbl_a) at=51.4n
  meas tran b_sensed find v(rbl_b) at=51.4n
  let sensed = a_sensed - b_sensed
  if dout_end gt supply / 2
    set high = "$&middle"
    set high_sensed = "$&sensed"
  else
    set low = "$&middle"
    set low_sensed = "$&sensed"
  end
  destroy all
end
let offset_mv = ($high_sensed + $low_sensed) / 2 * 1000
let applied_mv = ($high + $low) / 2 * 1000
let bracket_mv = ($high - $low) * 1000
echo "offset_mv = $&offset_mv"
echo "applied_mv = $&applied_mv"
echo "bracket_mv = $&bracket_mv"
echo "unbracketed = $unbracketed"
.endc

.end
