wavid column pair: one die read 16 times at the enrolment and at each supply and temperature extreme
.include $ROOT/benches/pair_fixture.inc
.include $ROOT/benches/pair_steps.inc

* 1 selects rows 15 down to 0
.param reverse=0
.csparam reverse={reverse}

* settled bias at time zero
* Each read charges a word line of about 70 fF from vrwl, which takes about 0.45 uA from the reference and
* makes sae come later over the first five reads. This sink draws that current during the operating point
* only, so that the first reads start near the settled bias.
isettle vrwl 0 pwl(0 0.45u 0.5n 0.45u 1n 0)

* thermometer, 1 V at 27 C and 1 mV/K
ithermometer 0 thermometer 1m
rthermometer thermometer 0 1k tc1=1m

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
save v(dout) v(vvdd) v(vdd) v(clk) v(thermometer) v(xpair.rbl_a) v(xpair.rbl_b) v(xpair.xcore.sae)
save v(clk_source) v(re_source) v(raddr0_source) v(raddr1_source) v(raddr2_source) v(raddr3_source)
echo "pass read row bit_level rbl_a rbl_b vvdd sense_ns window_ns sharp_ns sharp_end_ns" > pair_rows.txt
echo "pass vdd temp clock_high re_high address_high probe_first_ns probe_last_ns window_ns sharp_ns sharp_end_ns time_points rbl_max" > pair_passes.txt

* passes
* 0: enrolment, 1.8 V, 27 C
* 1: 1.62 V, 0 C
* 2: 1.62 V, 85 C
* 3: 1.98 V, 0 C
* 4: 1.98 V, 85 C
* Every pass sets its own temperature and every source that follows the supply, because ngspice keeps
* the previous pass's settings otherwise. The .ic levels stay at the header's supply.
let settle_ratio = 1.08
let pass = 0
let supply = 0
let temperature = 0
let address_low = 0
let address_high = 0
while pass < 5
  if pass = 0
    let supply = 1.8
    let temperature = 27
  end
  if pass = 1
    let supply = 1.62
    let temperature = 0
  end
  if pass = 2
    let supply = 1.62
    let temperature = 85
  end
  if pass = 3
    let supply = 1.98
    let temperature = 0
  end
  if pass = 4
    let supply = 1.98
    let temperature = 85
  end
  option temp=$&temperature
  alter vsupply dc=$&supply
  alter vre dc=$&supply
  alter @vclk[pulse]=[ 0 $&supply 50n 0.2n 0.2n 49.8n 100n ]
  let address_low = reverse * supply
  let address_high = supply - address_low
  alter @vraddr0[pulse]=[ $&address_low $&address_high 101n 0.2n 0.2n 99.8n 200n ]
  alter @vraddr1[pulse]=[ $&address_low $&address_high 201n 0.2n 0.2n 199.8n 400n ]
  alter @vraddr2[pulse]=[ $&address_low $&address_high 401n 0.2n 0.2n 399.8n 800n ]
  alter @vraddr3[pulse]=[ $&address_low $&address_high 801n 0.2n 0.2n 799.8n 1600n ]

  * probe: the first read alone, with the fine window over 28.8 ns and no sharp window
  * With the settling sink the latest sae came at most 1.03 times the first read's (ss, 1.62 V, 0 C,
  * two draws), against 1.2 without it. Both windows reach settle_ratio times the first delay, and
  * pair_post.py fails a read outside them.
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
    echo "Error: pass $&pass: no sae in the probe read"
  end
  let probe_first = (probe_sense - probe_clock) * 1e9
  let probe_last = probe_first * settle_ratio

  * fine window from the clock rise to 4.5 ns past the latest sae, corners 0.9 ns apart
  let fine_last = ceil((probe_last + 4.5) / 3.6) - 1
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

  * vectors stay with the probe's plot, so the tables take these as shell variables
  set probe_text = "$&probe_first $&probe_last"
  set window_text = "$&window_ns $&sharp_ns $&sharp_end_ns"

  tran 0.5n 1.62u 0 5n
  let clock_half = supply / 2
  let measured_temp = 27 + (v(thermometer)[0] - 1) / 1e-3
  let supply_level = -1
  let clock_high = -1
  let re_high = -1
  meas tran supply_level avg v(vdd)
  meas tran clock_high max v(clk_source)
  meas tran re_high max v(re_source)
  let address_max = vecmax(v(raddr0_source))
  foreach address raddr1_source raddr2_source raddr3_source
    if vecmax(v($address)) > address_max
      let address_max = vecmax(v($address))
    end
  end
  let time_points = length(time)
  let rbl_max = vecmax(v(xpair.rbl_a))
  if vecmax(v(xpair.rbl_b)) > rbl_max
    let rbl_max = vecmax(v(xpair.rbl_b))
  end
  echo "$&pass $&supply_level $&measured_temp $&clock_high $&re_high $&address_max $probe_text $window_text $&time_points $&rbl_max" >> pair_passes.txt
  echo "pass $&pass planned at $&supply V and $&temperature C ran at $&supply_level V and $&measured_temp C, $&time_points time points"

  let read = 0
  while read < 16
    let row = read + reverse * (15 - 2 * read)
    let edge_count = read + 1
    let t_sample = (read + 1) * 100e-9
    let clock_time = -1
    let sense_time = -1
    let bit_level = -1
    let rbl_a_level = -1
    let rbl_b_level = -1
    let vvdd_level = -1
    meas tran clock_time when v(clk)=$&clock_half rise=$&edge_count
    * the differential is taken as sae starts to rise, ahead of the comparator's kickback
    meas tran sense_time when v(xpair.xcore.sae)=0.2 rise=$&edge_count
    let sense_ns = (sense_time - clock_time) * 1e9
    meas tran bit_level find v(dout) at=$&t_sample
    meas tran rbl_a_level find v(xpair.rbl_a) at=$&sense_time
    meas tran rbl_b_level find v(xpair.rbl_b) at=$&sense_time
    meas tran vvdd_level find v(vvdd) at=$&sense_time
    let failed = (clock_time eq -1) + (sense_time eq -1) + (bit_level eq -1) + (rbl_a_level eq -1) + (rbl_b_level eq -1) + (vvdd_level eq -1)
    if failed > 0
      echo "Error: pass $&pass read $&read: a measure failed"
      echo "$&pass $&read $&row failed" >> pair_rows.txt
    else
      echo "$&pass $&read $&row $&bit_level $&rbl_a_level $&rbl_b_level $&vvdd_level $&sense_ns $window_text" >> pair_rows.txt
    end
    let read = read + 1
  end
  let pass = pass + 1
end
.endc
.end
