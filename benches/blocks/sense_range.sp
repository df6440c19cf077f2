wavid sense amplifier decision time against input common mode

.param cm=1.4
.param dv=20m
.param period=10n
* cbitline holds the cells and wire, and cline, near what bitline_ff prints for the whole line, sets the cell currents
.param cbitline=9f
.param cline=20f
.param drop_high={(vdd-cm-dv/2)*cline/period}
.param drop_low={(vdd-cm+dv/2)*cline/period}

vsupply vvdd 0 {vdd}
* own supply for the sense amplifier, to measure its charge
vsense_supply vvdd_sense 0 {vdd}

* enable: a read of 0, then a read of 1, each after 10 ns of precharge and with sae one period after the word line
vprecharge pch_source 0 pwl(0 0 10n 0 10.15n {vdd} 35n {vdd} 35.15n 0 45n 0 45.15n {vdd} 70n {vdd} 70.15n 0)
vsense sae_source 0 pwl(0 0 20n 0 20.15n {vdd} 35n {vdd} 35.15n 0 55n 0 55.15n {vdd} 70n {vdd} 70.15n 0)
rprecharge pch_source pch_in 1k
rsense sae_source sae_in 1k
xenable pch_in sae_in pch_n sae vvdd 0 wavid_enable

* bitlines
* each cell is a current sink, fixed by the drop wanted at sae and kept on until 3 ns after sae, when the word line closes
vread read 0 pwl(0 0 10n 0 10.15n 1 23n 1 23.15n 0 45n 0 45.15n 1 58n 1 58.15n 0)
xprecharge rbl_a rbl_b pch_n vvdd wavid_precharge
cbitline_a rbl_a 0 {cbitline}
cbitline_b rbl_b 0 {cbitline}
vmeter_a rbl_a cell_a 0
bcell_a cell_a 0 i=v(read)*(time < 40e-9 ? drop_low : drop_high)*(1-exp(-max(v(rbl_a),0)/0.1))
vmeter_b rbl_b cell_b 0
bcell_b cell_b 0 i=v(read)*(time < 40e-9 ? drop_high : drop_low)*(1-exp(-max(v(rbl_b),0)/0.1))

xdut rbl_a rbl_b sae q vvdd_sense 0 wavid_sense

* next stage
xload_n q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p q_load q vvdd_sense vvdd_sense sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
save v(q) v(sae) v(vvdd) v(rbl_a) v(rbl_b) i(vsense_supply) i(vmeter_a) i(vmeter_b)

* common mode wanted at sae in mV, skipped above vvdd - 0.1 V
* the bitline load is estimated, so common_mv prints the level actually reached
foreach level 1700 1550 1500 1400 1200 1000 900 850 800 750 700 650 600 500
  let target = $level * 1e-3
  alterparam cm = $&target
  reset
  tran 10p 80n
  let supply = v(vvdd)[0]
  let half = supply / 2
  if target < supply - 0.099

    * sae rise of the second read, and q of the first
    let sense_on = (time gt 50n) * (v(sae) gt half)
    let sense_time = vecmin(time * sense_on + (1 - sense_on))
    let first_q = vecmax(v(q) * (time gt 40n) * (time lt 50n))
    let q_up = (time gt sense_time) * (time lt 70n) * (v(q) gt half)
    let mean_line = (v(rbl_a) + v(rbl_b)) / 2
    let split_line = v(rbl_a) - v(rbl_b)
    let window_early = (time gt sense_time - 0.8n - 10p) * (time lt sense_time - 0.8n + 10p)
    let window_at = (time gt sense_time - 0.3n - 10p) * (time lt sense_time - 0.3n + 10p)
    let window_after = (time gt sense_time + 0.5n - 10p) * (time lt sense_time + 0.5n + 10p)
    let line_early = mean(mean_line * window_early) / mean(window_early)
    let line_at = mean(mean_line * window_at) / mean(window_at)
    let line_after = mean(mean_line * window_after) / mean(window_after)
    let split_early = mean(split_line * window_early) / mean(window_early)
    let split_at = mean(split_line * window_at) / mean(window_at)
    let split_after = mean(split_line * window_after) / mean(window_after)

    * levels are taken 0.3 ns before sae crosses half, ahead of its edge
    * kickback: change over the 0.8 ns from there, less what the cells alone would give at their rate of the 0.5 ns before
    let kick_mv = 1e3 * ((line_at - line_after) - 1.6 * (line_early - line_at))
    let kick_split_mv = 1e3 * ((split_after - split_at) - 1.6 * (split_at - split_early))
    let common_mv = 1e3 * line_at
    let split_mv = 1e3 * split_at

    * bitline load from the cell charge and the drop, from the start of the read to the level
    let drain_window = (time gt 45n) * (time lt sense_time - 0.3n)
    let cell_charge = integ((i(vmeter_a) + i(vmeter_b)) / 2 * drain_window)
    let bitline_ff = 1e15 * cell_charge[length(cell_charge) - 1] / (supply - line_at)
    echo "common_mv_$level = $&common_mv"
    echo "bitline_ff_$level = $&bitline_ff"
    echo "split_mv_$level = $&split_mv"
    echo "kickback_mv_$level = $&kick_mv"
    echo "kickback_split_mv_$level = $&kick_split_mv"

    * charge from the sense supply over the second read, through sae rise and 8 ns past its fall
    let charge_window = (time gt 45n) * (time lt 78n)
    let sense_charge = -integ(i(vsense_supply) * charge_window)
    let charge_fc = 1e15 * sense_charge[length(sense_charge) - 1]
    echo "sense_charge_fc_$level = $&charge_fc"

    * decided means a 0 on the first read and a 1 within 15 ns of sae on the second
    set decided = 0
    if first_q < half
      if vecmax(q_up) > 0
        set decided = 1
        let decision_ns = 1e9 * (vecmin(time * q_up + (1 - q_up)) - sense_time)
        echo "decision_ns_$level = $&decision_ns"
      end
    end
    echo "decided_$level = $decided"
  end
end
.endc
.end
