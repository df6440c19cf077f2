wavid write of one column

* supplies
vsupply vvdd 0 {vdd}
vsink sink 0 0

* inputs through 1 kohm with 150 ps edges
vwe we_source 0 {vdd}
rwe we_source we 1k
vdata d_source 0 {vdd}
rdata d_source d 1k
vwrite wr_source 0 pulse(0 {vdd} 50n 150p 150p 49.85n 1u)
rwrite wr_source wr_phase 1k

* drivers
xwrite d wr_phase wbl wblb vvdd sink wavid_write_driver
xwordline we wr_phase wwl vvdd 0 wavid_wwl_driver

* column of 16 cells, read side idle
vgates wwl wwl_cells 0
vrwl rwl 0 0
vrbl rbl 0 {vdd}
xc0 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc1 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc2 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc3 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc4 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc5 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc6 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc7 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc8 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc9 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc10 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc11 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc12 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc13 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc14 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell
xc15 wbl wblb wwl_cells rwl rbl vvdd 0 wavid_cell

* write bitline wire, 16 pitches of 2.5 um at 0.1 fF/um
cwbl wbl 0 4f
cwblb wblb 0 4f

* wwl load of the other 15 columns: 496 pass-gate gates at 0.8 fF
* the 16 cells here draw about 0.5 fF a gate (gate_ff), so 0.8 fF leaves room for wiring to each gate
cgates wwl 0 397f
* wwl wire across the array, one track in each row: 8 pairs x 16 rows x 34.4 um, 4403 um at 0.172 fF/um
cwire wwl 0 757f

* cells start at q = 0
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)=0 v(xc2.qb)={vdd}
.ic v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)=0 v(xc8.qb)={vdd}
.ic v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)=0 v(xc15.qb)={vdd}

.control
save v(vvdd) v(wwl) v(wr_phase) i(vsink) i(vgates) v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q) v(xc8.q) v(xc9.q) v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)
tran 20p 160n 0 100p

let vv = v(vvdd)[length(v(vvdd)) - 1]
let high = 0.9 * vv
meas tran wwl_10 when v(wwl)=$&vv*0.1 rise=1
meas tran wwl_90 when v(wwl)=$&vv*0.9 rise=1
meas tran wr_mid when v(wr_phase)=$&vv*0.5 rise=1
meas tran peak max i(vsink) from=50n to=100n
meas tran gate_charge integ i(vgates) from=49n to=55n
let gate_ff = gate_charge / (32 * vv) * 1e15

let written = 0
let held = 0
let margin = vv
let hold_low = vv
let slowest = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_end find v(xc{$i}.q) at=99.8n
  meas tran q_low min v(xc{$i}.q) from=100n to=150n
  meas tran q_held find v(xc{$i}.q) at=149.8n
  meas tran q_time when v(xc{$i}.q)=$&high rise=1
  if q_end > high
    let written = written + 1
  end
  if q_held > high
    let held = held + 1
  end
  let margin = min(margin, q_end - high)
  let hold_low = min(hold_low, q_low)
  let slowest = max(slowest, q_time - wr_mid)
end

let wwl_rise_ns = (wwl_90 - wwl_10) * 1e9
let write_ns = slowest * 1e9
let margin_ns = 50 - write_ns
let driver_peak_ma = peak * 1e3
echo "written = $&written"
echo "held = $&held"
echo "wwl_rise_ns = $&wwl_rise_ns"
echo "write_ns = $&write_ns"
echo "margin_v = $&margin"
echo "margin_ns = $&margin_ns"
echo "hold_min_v = $&hold_low"
echo "driver_peak_ma = $&driver_peak_ma"
echo "gate_ff = $&gate_ff"
quit
.endc

.end
