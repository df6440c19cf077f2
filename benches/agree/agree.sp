wavid agreement: one die read as the array reads it, then its cell currents, line capacitance and offset
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/pair_fixture.inc
.include $ROOT/benches/pair_steps.inc

* settled bias at time zero, as in the pair bench
isettle vrwl 0 pwl(0 0.45u 0.5n 0.45u 1n 0)

* thermometer, 1 V at 27 C and 1 mV/K, and the planned supply
ithermometer 0 thermometer 1m
rthermometer thermometer 0 1k tc1=1m
.csparam plan_vdd={vdd}

* bitline hold sources, left open until the current pass
rhold_a xpair.rbl_a hold_a 1e12
rhold_b xpair.rbl_b hold_b 1e12
vhold_a hold_a 0 {vdd}
vhold_b hold_b 0 {vdd}

* line currents, zero until the capacitance pass
iline_a xpair.rbl_a 0 pulse(0 0 51n 0.2n 0.2n 40n 100n)
iline_b xpair.rbl_b 0 pulse(0 0 151n 0.2n 0.2n 40n 100n)

* trim current of the offset search, in amperes of v(trim_level)
* it follows row 0's word line, so it runs from the word line's rise to its fall as a cell's current does
vtrim trim_level 0 0
btrim xpair.rbl_a 0 i = v(trim_level) * (0.5 + 0.5 * tanh((v(rwl0) - 0.3) / 0.02))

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
save v(dout) v(vdd) v(clk) v(thermometer) v(vrwl) v(xpair.rbl_a) v(xpair.rbl_b) v(xpair.xcore.sae)
save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
save v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
save vhold_a#branch vhold_b#branch

* values carried from one analysis to the next are made before the first one
let supply = plan_vdd
let settle_ratio = 1.08
let clock_half = supply / 2
let probe_first = 0
let probe_last = 0
let fine_last = 0
let window_ns = 0
let sharp_ns = 0
let sharp_last = 0
let sharp_end_ns = 0
let precharge_sum = 0
let precharge_level = 0
let row0_dv = 0
let sense_sum = 0
let sense_count = 0
let sense_s = 0
let line_current = 0.5e-6
let line_cap = 0
let gain = 0
let failed = 0
let read = 0
let trial = 0
let trim_current = 0
let step_current = 0
let have_one = 0
let have_zero = 0
let one_current = 0
let zero_current = 0
let one_dv = 0
let zero_dv = 0
let done = 0
let max_trials = 14
let resolution = 0.5e-3
echo "pass supply_v temp_c time_points" > agree_passes.txt
echo "read row bit_level rbl_a rbl_b precharge_a precharge_b sense_ns" > agree_read.txt
echo "read row current_a current_b settled_a settled_b sense_ns rwl_ns" > agree_current.txt
echo "side current slope_own slope_other cap" > agree_line.txt
echo "trial current dv bit_level sense_ns" > agree_trim.txt

* probe: the first read alone, with the fine window over 28.8 ns and no sharp window
let index = 0
foreach source vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6 vfine7
  let fine_delay = (50 + index * 3.6) * 1e-9
  alter $source pulse = [ 0 1 $&fine_delay 0.9n 0.9n 0.9n 100n ]
  let index = index + 1
end
foreach source vsharp0 vsharp1 vsharp2 vsharp3 vsharp4 vsharp5 vsharp6 vsharp7
  alter $source pulse = [ 0 1 1u 0.9n 0.9n 0.9n 100n ]
end
tran 0.5n 100n 0 5n
let probe_half = supply / 2
let probe_clock = -1
let probe_sense = -1
meas tran probe_clock when v(clk)=$&probe_half rise=1
meas tran probe_sense when v(xpair.xcore.sae)=0.2 rise=1
if (probe_clock eq -1) | (probe_sense eq -1)
  echo "Error: no sae in the probe read"
  quit 1
end
let probe_first = (probe_sense - probe_clock) * 1e9
let probe_last = probe_first * settle_ratio

* fine window from the clock rise to 1.5 ns past the latest sae, corners 0.9 ns apart
let fine_last = ceil((probe_last + 1.5) / 3.6) - 1
if fine_last > 7
  let fine_last = 7
end
let window_ns = (fine_last + 1) * 3.6
let index = 0
foreach source vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6 vfine7
  if index < fine_last
    let fine_delay = (50 + index * 3.6) * 1e-9
  else
    let fine_delay = (50 + fine_last * 3.6) * 1e-9
  end
  alter $source pulse = [ 0 1 $&fine_delay 0.9n 0.9n 0.9n 100n ]
  let index = index + 1
end

* sharp window from 1.1 ns before the first sae to 1.3 ns past the latest, corners 0.4 ns apart
let sharp_ns = probe_first - 1.1
let sharp_last = ceil((probe_last + 1.3 - sharp_ns) / 1.6) - 1
if sharp_last > 7
  let sharp_last = 7
end
let sharp_end_ns = sharp_ns + (sharp_last + 1) * 1.6
let index = 0
foreach source vsharp0 vsharp1 vsharp2 vsharp3 vsharp4 vsharp5 vsharp6 vsharp7
  if index < sharp_last
    let sharp_delay = (50 + sharp_ns + index * 1.6) * 1e-9
  else
    let sharp_delay = (50 + sharp_ns + sharp_last * 1.6) * 1e-9
  end
  alter $source pulse = [ 0 1 $&sharp_delay 0.4n 0.4n 0.4n 100n ]
  let index = index + 1
end

* read: rows 0 to 15, one a cycle
tran 0.5n 1.62u 0 5n
let supply_level = mean(v(vdd))
let measured_temp = 27 + (v(thermometer)[0] - 1) / 1e-3
let time_points = length(time)
echo "read $&supply_level $&measured_temp $&time_points" >> agree_passes.txt
let clock_half = supply / 2
let read = 0
while read < 16
  let edge_count = read + 1
  let t_sample = (read + 1) * 100e-9
  let clock_time = -1
  let sense_time = -1
  let bit_level = -1
  let rbl_a_level = -1
  let rbl_b_level = -1
  let precharge_a = -1
  let precharge_b = -1
  meas tran clock_time when v(clk)=$&clock_half rise=$&edge_count
  * the differential is taken as sae starts to rise, ahead of the comparator's kickback
  meas tran sense_time when v(xpair.xcore.sae)=0.2 rise=$&edge_count
  meas tran bit_level find v(dout) at=$&t_sample
  meas tran rbl_a_level find v(xpair.rbl_a) at=$&sense_time
  meas tran rbl_b_level find v(xpair.rbl_b) at=$&sense_time
  meas tran precharge_a find v(xpair.rbl_a) at=$&clock_time
  meas tran precharge_b find v(xpair.rbl_b) at=$&clock_time
  let lowest = min(min(min(clock_time, sense_time), min(bit_level, rbl_a_level)), min(min(rbl_b_level, precharge_a), precharge_b))
  if lowest < 0
    echo "Error: read $&read: a measure failed"
    quit 1
  end
  let sense_ns = (sense_time - clock_time) * 1e9
  let precharge_sum = precharge_sum + precharge_a + precharge_b
  if read = 0
    let row0_dv = rbl_a_level - rbl_b_level
  end
  echo "$&read $&read $&bit_level $&rbl_a_level $&rbl_b_level $&precharge_a $&precharge_b $&sense_ns" >> agree_read.txt
  let read = read + 1
end
let precharge_level = precharge_sum / 32

* cell currents: both bitlines held at the precharge level while the same 16 rows are read
* the model takes the hold current averaged from the word line's 0.2 V crossing to sae, which counts the
* word line's rise as a read does; the settled level, from 1 ns after that crossing to 0.5 ns before sae,
* is printed beside it, and in two draws at tt it put the model's differential about 19 % above the read's
* the sharp window is off here, since no decision is read
foreach source vsharp0 vsharp1 vsharp2 vsharp3 vsharp4 vsharp5 vsharp6 vsharp7
  alter $source pulse = [ 0 1 1u 0.9n 0.9n 0.9n 100n ]
end
alter vhold_a dc = $&precharge_level
alter vhold_b dc = $&precharge_level
alter @rhold_a[resistance] = 2
alter @rhold_b[resistance] = 2
tran 0.5n 1.62u 0 5n
let supply_level = mean(v(vdd))
let measured_temp = 27 + (v(thermometer)[0] - 1) / 1e-3
let time_points = length(time)
echo "current $&supply_level $&measured_temp $&time_points" >> agree_passes.txt
let read = 0
while read < 16
  let edge_count = read + 1
  let clock_time = -1
  let rwl_time = -1
  let sense_time = -1
  let current_a = 1
  let current_b = 1
  let settled_a = 1
  let settled_b = 1
  meas tran clock_time when v(clk)=$&clock_half rise=$&edge_count
  meas tran rwl_time when v(rwl$&read)=0.2 rise=1
  meas tran sense_time when v(xpair.xcore.sae)=0.2 rise=$&edge_count
  if (clock_time eq -1) | (rwl_time eq -1) | (sense_time eq -1)
    echo "Error: current pass read $&read: a measure failed"
    quit 1
  end
  let settled_time = rwl_time + 1e-9
  let settled_end = sense_time - 0.5e-9
  meas tran current_a avg i(vhold_a) from=$&rwl_time to=$&sense_time
  meas tran current_b avg i(vhold_b) from=$&rwl_time to=$&sense_time
  meas tran settled_a avg i(vhold_a) from=$&settled_time to=$&settled_end
  meas tran settled_b avg i(vhold_b) from=$&settled_time to=$&settled_end
  if (current_a eq 1) | (current_b eq 1) | (settled_a eq 1) | (settled_b eq 1)
    echo "Error: current pass read $&read: a measure failed"
    quit 1
  end
  let current_a = -current_a
  let current_b = -current_b
  let settled_a = -settled_a
  let settled_b = -settled_b
  let sense_ns = (sense_time - rwl_time) * 1e9
  let rwl_ns = (rwl_time - clock_time) * 1e9
  echo "$&read $&read $&current_a $&current_b $&settled_a $&settled_b $&sense_ns $&rwl_ns" >> agree_current.txt
  if read > 3
    let sense_sum = sense_sum + sense_time - rwl_time
    let sense_count = sense_count + 1
  end
  let read = read + 1
end
let sense_s = sense_sum / sense_count
alter @rhold_a[resistance] = 1e12
alter @rhold_b[resistance] = 1e12

* line capacitance: word lines off, a bench current on rbl_a in the first cycle and on rbl_b in the second
* each line's slope is taken against the other's, so that leakage and coupling common to both cancel
alter vre dc = 0
alter @iline_a[pulse] = [ 0 $&line_current 51n 0.2n 0.2n 40n 1 ]
alter @iline_b[pulse] = [ 0 $&line_current 151n 0.2n 0.2n 40n 1 ]
tran 0.5n 200n 0 5n
let supply_level = mean(v(vdd))
let measured_temp = 27 + (v(thermometer)[0] - 1) / 1e-3
let time_points = length(time)
echo "line $&supply_level $&measured_temp $&time_points" >> agree_passes.txt
let rwl_max = vecmax(v(rwl0))
if rwl_max > 0.1
  echo "Error: line pass: a word line rose to $&rwl_max V"
  quit 1
end
let a_start = -1
let a_end = -1
let b_start = -1
let b_end = -1
meas tran a_start find v(xpair.rbl_a) at=55n
meas tran a_end find v(xpair.rbl_a) at=65n
meas tran b_start find v(xpair.rbl_b) at=55n
meas tran b_end find v(xpair.rbl_b) at=65n
let slope_a = (a_end - a_start) / 10e-9
let slope_b = (b_end - b_start) / 10e-9
let cap_a = line_current / (slope_b - slope_a)
echo "a $&line_current $&slope_a $&slope_b $&cap_a" >> agree_line.txt
let a_start = -1
let a_end = -1
let b_start = -1
let b_end = -1
meas tran a_start find v(xpair.rbl_a) at=155n
meas tran a_end find v(xpair.rbl_a) at=165n
meas tran b_start find v(xpair.rbl_b) at=155n
meas tran b_end find v(xpair.rbl_b) at=165n
let slope_a = (a_end - a_start) / 10e-9
let slope_b = (b_end - b_start) / 10e-9
let cap_b = line_current / (slope_a - slope_b)
echo "b $&line_current $&slope_b $&slope_a $&cap_b" >> agree_line.txt
if (cap_a <= 0) | (cap_b <= 0)
  echo "Error: line pass: a line did not fall against the other"
  quit 1
end
let cap_sum = cap_a + cap_b
let line_cap = cap_sum / 2
alter vre dc = $&supply
alter @iline_a[pulse] = [ 0 0 51n 0.2n 0.2n 40n 100n ]
alter @iline_b[pulse] = [ 0 0 151n 0.2n 0.2n 40n 100n ]

* offset: row 0 read in the first cycle with a trim current on rbl_a, searched for the differential at sae
* where the bit flips; a larger current lowers rbl_a - rbl_b by about gain volts an ampere
let index = 0
foreach source vsharp0 vsharp1 vsharp2 vsharp3 vsharp4 vsharp5 vsharp6 vsharp7
  if index < sharp_last
    let sharp_delay = (50 + sharp_ns + index * 1.6) * 1e-9
  else
    let sharp_delay = (50 + sharp_ns + sharp_last * 1.6) * 1e-9
  end
  alter $source pulse = [ 0 1 $&sharp_delay 0.4n 0.4n 0.4n 100n ]
  let index = index + 1
end
alter @vraddr0[pulse] = [ 0 0 1 0.2n 0.2n 1n 2 ]
alter @vraddr1[pulse] = [ 0 0 1 0.2n 0.2n 1n 2 ]
alter @vraddr2[pulse] = [ 0 0 1 0.2n 0.2n 1n 2 ]
alter @vraddr3[pulse] = [ 0 0 1 0.2n 0.2n 1n 2 ]
let gain = -sense_s / line_cap
let trim_current = (24e-3 - row0_dv) / gain
let step_current = 48e-3 / abs(gain)
let trial = 0
while done = 0
  alter vtrim dc = $&trim_current
  tran 0.5n 100n 0 5n
  let supply_level = mean(v(vdd))
  let measured_temp = 27 + (v(thermometer)[0] - 1) / 1e-3
  let time_points = length(time)
  echo "trim$&trial $&supply_level $&measured_temp $&time_points" >> agree_passes.txt
  let clock_time = -1
  let sense_time = -1
  let bit_level = -1
  let rbl_a_level = -1
  let rbl_b_level = -1
  meas tran clock_time when v(clk)=$&clock_half rise=1
  meas tran sense_time when v(xpair.xcore.sae)=0.2 rise=1
  meas tran bit_level find v(dout) at=99.5n
  meas tran rbl_a_level find v(xpair.rbl_a) at=$&sense_time
  meas tran rbl_b_level find v(xpair.rbl_b) at=$&sense_time
  let lowest = min(min(min(clock_time, sense_time), bit_level), min(rbl_a_level, rbl_b_level))
  if lowest < 0
    echo "Error: trim read $&trial: a measure failed"
    quit 1
  end
  let dv = rbl_a_level - rbl_b_level
  let sense_ns = (sense_time - clock_time) * 1e9
  echo "$&trial $&trim_current $&dv $&bit_level $&sense_ns" >> agree_trim.txt
  let bit = -1
  if bit_level > 0.8 * supply
    let bit = 1
  end
  if bit_level < 0.2 * supply
    let bit = 0
  end
  if bit < 0
    echo "Error: trim read $&trial decided neither value"
    quit 1
  end
  if bit = 1
    if have_zero = 1
      if trim_current >= zero_current
        echo "Error: trim read $&trial read one above a current that read zero"
        quit 1
      end
    end
    let have_one = 1
    let one_current = trim_current
    let one_dv = dv
  else
    if have_one = 1
      if trim_current <= one_current
        echo "Error: trim read $&trial read zero below a current that read one"
        quit 1
      end
    end
    let have_zero = 1
    let zero_current = trim_current
    let zero_dv = dv
  end
  let trial = trial + 1
  if have_one & have_zero
    if abs(one_dv - zero_dv) <= resolution
      let done = 1
    else
      let trim_current = (one_current + zero_current) / 2
    end
  else
    if have_one
      let trim_current = one_current + step_current
    else
      let trim_current = zero_current - step_current
    end
    let step_current = step_current * 2
  end
  if done = 0
    if trial >= max_trials
      echo "Error: no trip point in $&max_trials trim reads"
      quit 1
    end
  end
end

echo "agree deck done"
.endc
.end
