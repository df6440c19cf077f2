wavid sense offset in place: trim search of a bench current on rbl_a over reads of row 0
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

* trim current
* a positive value pulls rbl_a down while the word line is high, lowering rbl_a - rbl_b
* the current runs on through sae to the word line's fall as a cell's would, because a current that
* stopped short of sae left the cells' own difference to act alone over the gap and made dv at sae follow
* where sae fell (3 mV for 0.19 ns at 590 nA in one draw at tt)
* the element reaches the column pair's inner net by its flattened name
* current sources with pwl waveforms, because ngspice sets no breakpoint for a pulse that alter moves
* mid-run and a voltage source keeps its old next breakpoint, while a current source's pwl registers
* its next corner at the first breakpoint after the alter
ibench xpair.rbl_a 0 pwl(1 0 1.1 0 1.2 0 1.3 0)

* thermometer, 1 V at 27 C and 1 mV/K, and the planned supply
ithermometer 0 thermometer 1m
rthermometer thermometer 0 1k tc1=1m
.csparam plan_vdd={vdd}
* 1 adds the search after a forced zero, whose trip point less the one after a forced one is the
* comparator's memory (signoff sim signoff/wavid.toml offset --at memory=1); no row reads it, so CI leaves
* it out
.param memory=0
.csparam memory={memory}

* step control
* corners from the word line's rise to past the decision, so that neither the timing block's detector
* nor the StrongARM can be stepped over
* one source a corner, each carrying no current: a pwl source registers its next corner only when a time
* point lands on its last one, and one time point 0.19 ps short of a corner ended the chain of a single
* many-corner source for the rest of the read (ff, draw 23, read 1), while a source whose first corner
* is still ahead registers it again at every breakpoint
istep0 0 step_corners pwl(1 0 1.1 0)
istep1 0 step_corners pwl(1 0 1.1 0)
istep2 0 step_corners pwl(1 0 1.1 0)
istep3 0 step_corners pwl(1 0 1.1 0)
istep4 0 step_corners pwl(1 0 1.1 0)
istep5 0 step_corners pwl(1 0 1.1 0)
istep6 0 step_corners pwl(1 0 1.1 0)
istep7 0 step_corners pwl(1 0 1.1 0)
istep8 0 step_corners pwl(1 0 1.1 0)
istep9 0 step_corners pwl(1 0 1.1 0)
istep10 0 step_corners pwl(1 0 1.1 0)
istep11 0 step_corners pwl(1 0 1.1 0)
istep12 0 step_corners pwl(1 0 1.1 0)
istep13 0 step_corners pwl(1 0 1.1 0)
istep14 0 step_corners pwl(1 0 1.1 0)
istep15 0 step_corners pwl(1 0 1.1 0)
istep16 0 step_corners pwl(1 0 1.1 0)
istep17 0 step_corners pwl(1 0 1.1 0)
istep18 0 step_corners pwl(1 0 1.1 0)
istep19 0 step_corners pwl(1 0 1.1 0)
istep20 0 step_corners pwl(1 0 1.1 0)
istep21 0 step_corners pwl(1 0 1.1 0)
istep22 0 step_corners pwl(1 0 1.1 0)
istep23 0 step_corners pwl(1 0 1.1 0)
istep24 0 step_corners pwl(1 0 1.1 0)
istep25 0 step_corners pwl(1 0 1.1 0)
istep26 0 step_corners pwl(1 0 1.1 0)
istep27 0 step_corners pwl(1 0 1.1 0)
istep28 0 step_corners pwl(1 0 1.1 0)
istep29 0 step_corners pwl(1 0 1.1 0)
istep30 0 step_corners pwl(1 0 1.1 0)
istep31 0 step_corners pwl(1 0 1.1 0)
istep32 0 step_corners pwl(1 0 1.1 0)
istep33 0 step_corners pwl(1 0 1.1 0)
istep34 0 step_corners pwl(1 0 1.1 0)
istep35 0 step_corners pwl(1 0 1.1 0)
istep36 0 step_corners pwl(1 0 1.1 0)
istep37 0 step_corners pwl(1 0 1.1 0)
istep38 0 step_corners pwl(1 0 1.1 0)
istep39 0 step_corners pwl(1 0 1.1 0)
istep40 0 step_corners pwl(1 0 1.1 0)
istep41 0 step_corners pwl(1 0 1.1 0)
istep42 0 step_corners pwl(1 0 1.1 0)
istep43 0 step_corners pwl(1 0 1.1 0)
istep44 0 step_corners pwl(1 0 1.1 0)
istep45 0 step_corners pwl(1 0 1.1 0)
istep46 0 step_corners pwl(1 0 1.1 0)
istep47 0 step_corners pwl(1 0 1.1 0)
istep48 0 step_corners pwl(1 0 1.1 0)
istep49 0 step_corners pwl(1 0 1.1 0)
istep50 0 step_corners pwl(1 0 1.1 0)
istep51 0 step_corners pwl(1 0 1.1 0)
istep52 0 step_corners pwl(1 0 1.1 0)
istep53 0 step_corners pwl(1 0 1.1 0)
istep54 0 step_corners pwl(1 0 1.1 0)
istep55 0 step_corners pwl(1 0 1.1 0)
rstep step_corners 0 1meg
* corners on the clock's, so that the pwl corners above are registered in every read
ianchor 0 clock_corners pulse(0 1u 50n 0.2n 0.2n 49.8n 100n)
ranchor clock_corners 0 1meg

.control
save v(clk) v(vdd) v(thermometer) v(vvdd) v(dout) v(rwl0) v(xpair.rbl_a) v(xpair.rbl_b) v(xpair.xcore.sae)
+ v(xpair.xcore.xsense_win_a) v(xpair.xcore.xsense_win_b)

* row 0 on every read
alter @vraddr0[pulse] = [ 0 0 1 0.2n 0.2n 1n 2 ]
alter @vraddr1[pulse] = [ 0 0 1 0.2n 0.2n 1n 2 ]
alter @vraddr2[pulse] = [ 0 0 1 0.2n 0.2n 1n 2 ]
alter @vraddr3[pulse] = [ 0 0 1 0.2n 0.2n 1n 2 ]

* read r runs from the clock rise at 50 + 100 r ns to the clock fall at 100 (r + 1) ns
* the transient stops in each precharge half to set the next read's current and corners
let stop_time = 40e-9
delete all
stop when time > $&stop_time
tran 0.1n 4.2u 0 5n

* kinds: 0 settle, 2 forced one, 3 forced zero, 4 trial
let read = 0
let kind = 0
let bench_current = 0
let settle_reads = 2
* a run that needs more reads fails; two searches of up to 12 trials, each after a forced read, and
* up to 3 repeated forced reads fit in it
let last_read = 56
* leads from the clock rise, guessed for read 0 and then taken from each read
let rwl_lead = 0.9e-9
let sense_lead = 16e-9
let rwl_fall_lead = 20e-9
* corners up to 0.4 ns apart from the clock rise to 0.4 ns before sae, then these, from sae
* with corners 0.8 ns apart and a 1.2 ns gap before the first fine one, ngspice took a 0.7 ns step
* while the sense delay's detector began to switch, and in the 0.23 ns step after it the detector and
* the word-line close latch both fell, so sae came 1 ns early with the word line already closing (ff,
* draw 23, read 1); with the step held to 0.4 ns or less the read's sae moved by under 0.02 ns
let coarse_spacing = 0.4e-9
let step_sources = 56
* a settle or trial read gets dense corners across the sae edge, where rbl_a - rbl_b is read, and a
* forced read, whose decision is far from its trip point, a few
compose fine_offsets values 0 0.25e-9 0.35e-9 0.45e-9 0.55e-9 0.8e-9 1.2e-9 1.6e-9 2.0e-9 2.4e-9 2.8e-9 3.2e-9 3.6e-9 4.0e-9
let fine_offsets = fine_offsets - 0.4e-9
compose forced_offsets values 0 0.4e-9 0.8e-9 1.2e-9
let forced_offsets = forced_offsets - 0.4e-9

* search in bench current, search 1 after a forced one and then, with memory=1, search 0 after a forced zero
* the bracket runs from a current that read one (lower) to one that read zero (higher)
let search = 1
let trials = 0
let max_trials = 12
let have_one = 0
let have_zero = 0
let one_current = 0
let zero_current = 0
let trial_current = 0 * vector(max_trials)
let trial_dv = 0 * vector(max_trials)
let trial_cm = 0 * vector(max_trials)
let trial_drop = 0 * vector(max_trials)
* first target as a differential at sae, turned into a current with the gain
let first_dv = -3e-3
* a bracket under 0.5 mV leaves at most 0.25 mV of error at its middle, 0.14 mV RMS against an offset sigma
* of 7.5 to 8.1 mV (CI run of 7561922), which it moves by under 0.01 mV
let tolerance_dv = 0.5e-3
let force_dv = 0.1
* regeneration time constant of the distance estimate
let tau = 0.2e-9
* dv per A of bench current, guessed for the first forced read from the settle read's sense delay,
* since the bitline integrates the current until sae (1.5e5 V/A at 5.9 ns), then taken from each forced
* read
let gain = 0
let gain_per_second = -1.5e5 / 5.9e-9
* a forced read that reads the other value is repeated with the gain that it showed, this many times
let max_retries = 3
let retries = 0
let settle_dv = 0
let target_current = 0
let step_current = 0
let trip_one = 0
let trip_zero = 0
let cm_one = 0
let drop_one = 0
let one_bracket = 0
let zero_bracket = 0
let first_trial_ns = 0
let forced_decide = 0
let last_trial_ns = 0
let done = 0
let failed = 0

echo "read kind current_na dv_mv cm_v drop_v sense_ns decide_ns bit"
while done = 0
  * current and corners of this read, placed from the read before
  let clock_rise = 50e-9 + read * 100e-9
  let current_start = clock_rise + rwl_lead
  let current_end = clock_rise + rwl_fall_lead - 0.2e-9
  let current_shape = 0 * vector(8)
  let current_shape[0] = current_start
  let current_shape[2] = current_start + 0.2e-9
  let current_shape[3] = bench_current
  let current_shape[4] = current_end
  let current_shape[5] = bench_current
  let current_shape[6] = current_end + 0.2e-9
  alter @ibench[pwl] = current_shape
  let offsets = fine_offsets
  if kind = 2
    let offsets = forced_offsets
  end
  if kind = 3
    let offsets = forced_offsets
  end
  let coarse_count = ceil((sense_lead - 0.8e-9) / coarse_spacing)
  let coarse_step = (sense_lead - 0.8e-9) / coarse_count
  let corner_count = coarse_count + length(offsets)
  if corner_count > step_sources
    echo "Error: read $&read needs $&corner_count step corners, more than the $&step_sources sources"
    let failed = 1
    break
  end
  * sources left over take the clock's fall, where the anchor has a corner anyway
  let clock_fall = clock_rise + 50e-9
  let corner = 0
  while corner < step_sources
    let corner_time = clock_fall
    if corner < corner_count
      let corner_time = clock_rise + 0.4e-9 + corner * coarse_step
      if corner >= coarse_count
        let fine_index = corner - coarse_count
        let corner_time = clock_rise + sense_lead + offsets[$&fine_index]
      end
    end
    let step_shape = 0 * vector(4)
    let step_shape[0] = corner_time
    let step_shape[2] = clock_fall + 1e-9
    set source = $&corner
    alter @istep{$source}[pwl] = step_shape
    let corner = corner + 1
  end
  let stop_time = (read + 1) * 100e-9 + 2e-9
  delete all
  stop when time > $&stop_time
  resume

  * measure the read; every measure starts from a mark, and a read whose measure found nothing ends the run
  let supply = -1
  let clock_time = -1
  let rwl_time = -1
  let sense_time = -1
  let a_level = -1
  let b_level = -1
  let vvdd_level = -1
  let dout_end = -1
  let win_a_end = -1
  let win_b_end = -1
  let rwl_fall_time = -1
  let clock_from = clock_rise - 10e-9
  let read_end = (read + 1) * 100e-9 - 0.5e-9
  meas tran supply find v(vvdd) at=$&read_end
  let half = supply / 2
  meas tran clock_time when v(clk)=$&half rise=1 td=$&clock_from
  meas tran rwl_time when v(rwl0)=0.2 rise=1 td=$&clock_time
  meas tran sense_time when v(xpair.xcore.sae)=0.2 rise=1 td=$&clock_time
  meas tran a_level find v(xpair.rbl_a) at=$&sense_time
  meas tran b_level find v(xpair.rbl_b) at=$&sense_time
  meas tran vvdd_level find v(vvdd) at=$&sense_time
  meas tran dout_end find v(dout) at=$&read_end
  meas tran win_a_end find v(xpair.xcore.xsense_win_a) at=$&read_end
  meas tran win_b_end find v(xpair.xcore.xsense_win_b) at=$&read_end
  meas tran rwl_fall_time when v(rwl0)=0.2 fall=1 td=$&sense_time
  let lowest = min(min(min(supply, clock_time), min(rwl_time, sense_time)), min(min(a_level, b_level), vvdd_level))
  let lowest = min(lowest, min(min(dout_end, win_a_end), min(win_b_end, rwl_fall_time)))
  if lowest < 0
    echo "Error: a measure of read $&read found nothing"
    let failed = 1
    break
  end
  let dv = a_level - b_level
  let cm = (a_level + b_level) / 2
  let drop = vvdd_level - cm
  if kind = 0
    let rwl_lead = rwl_time - clock_time
    let sense_lead = sense_time - clock_time
    let rwl_fall_lead = rwl_fall_time - clock_time
  end
  if kind = 4
    let rwl_lead = rwl_time - clock_time
    let sense_lead = sense_time - clock_time
    let rwl_fall_lead = rwl_fall_time - clock_time
  end
  let bit = -1
  if dout_end > 0.8 * supply
    if win_a_end > 0.8 * supply
      if win_b_end < 0.2 * supply
        let bit = 1
      end
    end
  end
  if dout_end < 0.2 * supply
    if win_b_end > 0.8 * supply
      if win_a_end < 0.2 * supply
        let bit = 0
      end
    end
  end
  let decide = 0
  if kind > 0
    if bit >= 0
      let decide_time = -1
      let split = abs(v(xpair.xcore.xsense_win_a) - v(xpair.xcore.xsense_win_b))
      meas tran decide_time when split=$&half rise=1 td=$&sense_time
      if decide_time < 0
        echo "Error: no decision found in read $&read"
        let failed = 1
        break
      end
      let decide = decide_time - sense_time
    end
  end
  let current_na = bench_current * 1e9
  let dv_mv = dv * 1e3
  let sense_ns = (sense_time - clock_time) * 1e9
  let decide_ns = decide * 1e9
  echo "$&read $&kind $&current_na $&dv_mv $&cm $&drop $&sense_ns $&decide_ns $&bit"

  * an undecided read ends the run
  if bit < 0
    echo "Error: read $&read decided neither value"
    let failed = 1
    break
  end
  * a forced read that reads the other value is repeated with the gain it showed, up to max_retries
  let repeat = 0
  if kind = 2
    if bit = 0
      let repeat = 1
    end
  end
  if kind = 3
    if bit = 1
      let repeat = 1
    end
  end
  if repeat = 1
    if retries >= max_retries
      echo "Error: forced read $&read read the other value after $&retries repeats"
      let failed = 1
      break
    end
    let retries = retries + 1
  end

  * settle reads give the differential without current and the gain's first guess, the first forced read
  * the current's gain
  if kind = 0
    let settle_dv = dv
    let gain = gain_per_second * sense_lead
    let target_current = (first_dv - settle_dv) / gain
  end
  if kind > 1
    if kind < 4
      let forced_decide = decide
    end
  end
  * the first forced read and every repeated one give the gain, and before the first trial the target
  let gain_read = repeat
  if read = settle_reads
    let gain_read = 1
  end
  if gain_read = 1
    let slope = (dv - settle_dv) / bench_current
    if slope < 0
      let gain = slope
    else
      if repeat = 1
        let gain = gain / 2
      end
    end
    if search = 1
      if trials = 0
        let target_current = (first_dv - settle_dv) / gain
      end
    end
  end

  * trial: move this search's bracket and choose the next current
  if kind = 4
    let retries = 0
    if first_trial_ns = 0
      let first_trial_ns = sense_ns
    end
    let last_trial_ns = sense_ns
    let trial_current[$&trials] = bench_current
    let trial_dv[$&trials] = dv
    let trial_cm[$&trials] = cm
    let trial_drop[$&trials] = drop
    let trials = trials + 1
    * the first step of the first search from the distance to the trip point that the decision time
    * gives, taking the forced read as force_dv away, and the steps after it doubling
    if search = 1
      if trials = 1
        let step_dv = 1.5 * force_dv * exp((forced_decide - decide) / tau)
        if step_dv < 0.5e-3
          let step_dv = 0.5e-3
        end
        if step_dv > 8e-3
          let step_dv = 8e-3
        end
        let step_current = step_dv / abs(gain)
      end
    end
    if bit = 1
      let have_one = 1
      let one_current = bench_current
    else
      let have_zero = 1
      let zero_current = bench_current
    end
    if have_one = 1
      if have_zero = 1
        let width = zero_current - one_current
        if width < 0
          echo "Error: search $&search read one above the current that read zero"
          let failed = 1
          break
        end
        if width < abs(tolerance_dv / gain)
          * trip point: the differential of the search's trials fitted against current, at the bracket's middle
          let used = vector(max_trials) lt trials
          let count = trials
          let mean_current = mean(used * trial_current) * max_trials / count
          let mean_dv = mean(used * trial_dv) * max_trials / count
          let mean_cm = mean(used * trial_cm) * max_trials / count
          let mean_drop = mean(used * trial_drop) * max_trials / count
          let spread = mean(used * (trial_current - mean_current) ^ 2)
          let fit_dv = mean(used * (trial_current - mean_current) * (trial_dv - mean_dv)) / spread
          let fit_cm = mean(used * (trial_current - mean_current) * (trial_cm - mean_cm)) / spread
          let fit_drop = mean(used * (trial_current - mean_current) * (trial_drop - mean_drop)) / spread
          let trip_current = (one_current + zero_current) / 2
          let trip_dv = mean_dv + fit_dv * (trip_current - mean_current)
          let trip_cm = mean_cm + fit_cm * (trip_current - mean_current)
          let trip_drop = mean_drop + fit_drop * (trip_current - mean_current)
          if search = 1
            let trip_one = trip_dv
            let cm_one = trip_cm
            let drop_one = trip_drop
            let one_bracket = width
            if memory = 0
              let done = 1
              break
            end
            * after a forced zero, start from this bracket's ends
            let target_current = one_current
            let step_current = width
            let search = 0
            let trials = 0
            let have_one = 0
            let have_zero = 0
          else
            let trip_zero = trip_dv
            let zero_bracket = width
            let done = 1
            break
          end
        else
          let target_current = one_current + width / 2
        end
      else
        let target_current = bench_current + step_current
        let step_current = step_current * 2
      end
    else
      let target_current = bench_current - step_current
      let step_current = step_current * 2
    end
    if trials >= max_trials
      echo "Error: search $&search found no trip point in $&max_trials trials"
      let failed = 1
      break
    end
  end

  * next read: settle, then a forced read before every trial
  let read = read + 1
  if read >= last_read
    echo "Error: no trip point in $&last_read reads"
    let failed = 1
    break
  end
  if read < settle_reads
    let kind = 0
    let bench_current = 0
  else
    * kind 1 marks a repeat, which becomes this search's forced read below
    if repeat = 1
      let kind = 1
    end
    if kind = 2
      let kind = 4
    else
      if kind = 3
        let kind = 4
      else
        let kind = 3 - search
      end
    end
    if kind = 4
      let bench_current = target_current
    else
      let bench_current = target_current + (2 * search - 1) * force_dv / gain
    end
  end
end

* offset: rbl_a - rbl_b at sae where the decision after a one flips
* a negative offset reads one with rbl_a below rbl_b by up to that much, a positive one needs rbl_a above
* a run off its planned supply fails, and the temperature it ran at is printed
let supply_v = mean(v(vdd))
let temp_c = floor((27 + (v(thermometer)[0] - 1) / 1e-3) * 1000 + 0.5) / 1000
if abs(supply_v - plan_vdd) > 1e-3
  echo "Error: supply $&supply_v V, planned $&plan_vdd V"
  let failed = 1
end

if failed = 0
  let offset_mv = trip_one * 1e3
  let cm_sae_v = cm_one
  let drop_sae_v = drop_one
  let resolution_mv = max(abs(one_bracket * gain), abs(zero_bracket * gain)) * 1e3
  let reads = read + 1
  let trial_drift_ns = last_trial_ns - first_trial_ns
  echo "offset_mv = $&offset_mv"
  if memory = 1
    let offset_after_zero_mv = trip_zero * 1e3
    let memory_mv = (trip_one - trip_zero) * 1e3
    echo "offset_after_zero_mv = $&offset_after_zero_mv"
    echo "memory_mv = $&memory_mv"
  end
  echo "cm_sae_v = $&cm_sae_v"
  echo "drop_sae_v = $&drop_sae_v"
  echo "resolution_mv = $&resolution_mv"
  echo "reads = $&reads"
  echo "trial_drift_ns = $&trial_drift_ns"
  echo "supply_v = $&supply_v"
  echo "temp_c = $&temp_c"
end
.endc
.end
