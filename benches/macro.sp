wavid macro with its sequencer: wake, both test patterns, one key
.include $ROOT/spice/wavid_core.spice
.include $ROOT/spice/wavid_column_pair.spice
.include $ROOT/spice/wavid_macro.spice

vsupply vdd 0 {vdd}

xmacro vdd 0 sleep clk re raddr0 raddr1 raddr2 raddr3 we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wavid_macro

* dout into the sequencer's flops, about 2 fF a pin
cflop_dout0 dout0 0 2f
cflop_dout1 dout1 0 2f
cflop_dout2 dout2 0 2f
cflop_dout3 dout3 0 2f
cflop_dout4 dout4 0 2f
cflop_dout5 dout5 0 2f
cflop_dout6 dout6 0 2f
cflop_dout7 dout7 0 2f

* clock
vclk clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 1k

* sequencer in icarus: test at 250 ns, key at 5.05 us
vreset reset_source 0 pwl(0 0 150n 0 150.2n {vdd})
vstart start_source 0 pwl(0 0 250n 0 250.2n {vdd} 350n {vdd} 350.2n 0 5050n 0 5050.2n {vdd} 5150n {vdd} 5150.2n 0)
vmode mode_source 0 pwl(0 {vdd} 4950n {vdd} 4950.2n 0)
* one threshold: a band between two would pass x, and 1 to x to 0 is two falling edges to the sequencer
.model to_digital adc_bridge in_low=0.9 in_high=0.9
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wavid_seq"]
abridge_in [clk_source reset_source start_source mode_source dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] [clk_d reset_d start_d mode_d dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0] to_digital
asequencer [clk_d reset_d start_d mode_d dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0] [sleep_d re_d we_d raddr_d3 raddr_d2 raddr_d1 raddr_d0 wdata_d15 wdata_d14 wdata_d13 wdata_d12 wdata_d11 wdata_d10 wdata_d9 wdata_d8 wdata_d7 wdata_d6 wdata_d5 wdata_d4 wdata_d3 wdata_d2 wdata_d1 wdata_d0 key127 key126 key125 key124 key123 key122 key121 key120 key119 key118 key117 key116 key115 key114 key113 key112 key111 key110 key109 key108 key107 key106 key105 key104 key103 key102 key101 key100 key99 key98 key97 key96 key95 key94 key93 key92 key91 key90 key89 key88 key87 key86 key85 key84 key83 key82 key81 key80 key79 key78 key77 key76 key75 key74 key73 key72 key71 key70 key69 key68 key67 key66 key65 key64 key63 key62 key61 key60 key59 key58 key57 key56 key55 key54 key53 key52 key51 key50 key49 key48 key47 key46 key45 key44 key43 key42 key41 key40 key39 key38 key37 key36 key35 key34 key33 key32 key31 key30 key29 key28 key27 key26 key25 key24 key23 key22 key21 key20 key19 key18 key17 key16 key15 key14 key13 key12 key11 key10 key9 key8 key7 key6 key5 key4 key3 key2 key1 key0 key_valid_d test_done_d test_pass_d busy_d] sequencer
abridge_out [sleep_d re_d we_d raddr_d0 raddr_d1 raddr_d2 raddr_d3 wdata_d0 wdata_d1 wdata_d2 wdata_d3 wdata_d4 wdata_d5 wdata_d6 wdata_d7 wdata_d8 wdata_d9 wdata_d10 wdata_d11 wdata_d12 wdata_d13 wdata_d14 wdata_d15] [sleep_s re_s we_s raddr_s0 raddr_s1 raddr_s2 raddr_s3 wdata_s0 wdata_s1 wdata_s2 wdata_s3 wdata_s4 wdata_s5 wdata_s6 wdata_s7 wdata_s8 wdata_s9 wdata_s10 wdata_s11 wdata_s12 wdata_s13 wdata_s14 wdata_s15] to_analog
abridge_key [key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 key16 key17 key18 key19 key20 key21 key22 key23 key24 key25 key26 key27 key28 key29 key30 key31 key32 key33 key34 key35 key36 key37 key38 key39 key40 key41 key42 key43 key44 key45 key46 key47 key48 key49 key50 key51 key52 key53 key54 key55 key56 key57 key58 key59 key60 key61 key62 key63 key64 key65 key66 key67 key68 key69 key70 key71 key72 key73 key74 key75 key76 key77 key78 key79 key80 key81 key82 key83 key84 key85 key86 key87 key88 key89 key90 key91 key92 key93 key94 key95 key96 key97 key98 key99 key100 key101 key102 key103 key104 key105 key106 key107 key108 key109 key110 key111 key112 key113 key114 key115 key116 key117 key118 key119 key120 key121 key122 key123 key124 key125 key126 key127 key_valid_d test_done_d test_pass_d] [key_a0 key_a1 key_a2 key_a3 key_a4 key_a5 key_a6 key_a7 key_a8 key_a9 key_a10 key_a11 key_a12 key_a13 key_a14 key_a15 key_a16 key_a17 key_a18 key_a19 key_a20 key_a21 key_a22 key_a23 key_a24 key_a25 key_a26 key_a27 key_a28 key_a29 key_a30 key_a31 key_a32 key_a33 key_a34 key_a35 key_a36 key_a37 key_a38 key_a39 key_a40 key_a41 key_a42 key_a43 key_a44 key_a45 key_a46 key_a47 key_a48 key_a49 key_a50 key_a51 key_a52 key_a53 key_a54 key_a55 key_a56 key_a57 key_a58 key_a59 key_a60 key_a61 key_a62 key_a63 key_a64 key_a65 key_a66 key_a67 key_a68 key_a69 key_a70 key_a71 key_a72 key_a73 key_a74 key_a75 key_a76 key_a77 key_a78 key_a79 key_a80 key_a81 key_a82 key_a83 key_a84 key_a85 key_a86 key_a87 key_a88 key_a89 key_a90 key_a91 key_a92 key_a93 key_a94 key_a95 key_a96 key_a97 key_a98 key_a99 key_a100 key_a101 key_a102 key_a103 key_a104 key_a105 key_a106 key_a107 key_a108 key_a109 key_a110 key_a111 key_a112 key_a113 key_a114 key_a115 key_a116 key_a117 key_a118 key_a119 key_a120 key_a121 key_a122 key_a123 key_a124 key_a125 key_a126 key_a127 key_valid test_done test_pass] to_analog

* sequencer outputs reach the pins through 1 kohm
rsleep sleep_s sleep 1k
rre re_s re 1k
rwe we_s we 1k
rraddr0 raddr_s0 raddr0 1k
rraddr1 raddr_s1 raddr1 1k
rraddr2 raddr_s2 raddr2 1k
rraddr3 raddr_s3 raddr3 1k
rwdata0 wdata_s0 wdata0 1k
rwdata1 wdata_s1 wdata1 1k
rwdata2 wdata_s2 wdata2 1k
rwdata3 wdata_s3 wdata3 1k
rwdata4 wdata_s4 wdata4 1k
rwdata5 wdata_s5 wdata5 1k
rwdata6 wdata_s6 wdata6 1k
rwdata7 wdata_s7 wdata7 1k
rwdata8 wdata_s8 wdata8 1k
rwdata9 wdata_s9 wdata9 1k
rwdata10 wdata_s10 wdata10 1k
rwdata11 wdata_s11 wdata11 1k
rwdata12 wdata_s12 wdata12 1k
rwdata13 wdata_s13 wdata13 1k
rwdata14 wdata_s14 wdata14 1k
rwdata15 wdata_s15 wdata15 1k

* fine steps from each clock rise past the latest sae and latch, and over the clock fall
* ngspice cuts the step to a tenth of the gap after each breakpoint, so pulse corners 0.9 ns apart
* hold the steps under 0.5 ns. Each pulse covers 3.6 ns of a cycle. Below 1.7 V (ss) five pulses cover
* 18 ns after the rise, against a latest sae of 10.3 ns over the ss runs of 7561922; elsewhere three
* cover 10.8 ns, against 5.8 ns at tt and 3.9 ns at ff. macro_post.py counts a read whose sae comes
* within 3 ns of the window's end as an error. Pulses past the window repeat the last one, and the
* last pulse covers the fall that ends a write. A pwl repeated with r= or written by alter crashes
* ngspice once the mismatch models are loaded. Outside the windows steps may grow to 5 ns.
.param fine_spacing = 0.9n
.param fine_last = {vdd < 1.7 ? 4 : 2}
vfine0 fine0 0 pulse(0 1 {50n + min(0, fine_last) * 4 * fine_spacing} {fine_spacing} {fine_spacing} {fine_spacing} 100n)
vfine1 fine1 0 pulse(0 1 {50n + min(1, fine_last) * 4 * fine_spacing} {fine_spacing} {fine_spacing} {fine_spacing} 100n)
vfine2 fine2 0 pulse(0 1 {50n + min(2, fine_last) * 4 * fine_spacing} {fine_spacing} {fine_spacing} {fine_spacing} 100n)
vfine3 fine3 0 pulse(0 1 {50n + min(3, fine_last) * 4 * fine_spacing} {fine_spacing} {fine_spacing} {fine_spacing} 100n)
vfine4 fine4 0 pulse(0 1 {50n + min(4, fine_last) * 4 * fine_spacing} {fine_spacing} {fine_spacing} {fine_spacing} 100n)
vfine5 fine5 0 pulse(0 1 {50n + min(5, fine_last) * 4 * fine_spacing} {fine_spacing} {fine_spacing} {fine_spacing} 100n)
vfine6 fine6 0 pulse(0 1 {50n + min(6, fine_last) * 4 * fine_spacing} {fine_spacing} {fine_spacing} {fine_spacing} 100n)
vfine7 fine7 0 pulse(0 1 {50n + min(7, fine_last) * 4 * fine_spacing} {fine_spacing} {fine_spacing} {fine_spacing} 100n)
vfine_fall fine_fall 0 pulse(0 1 99.5n {fine_spacing} {fine_spacing} {fine_spacing} 100n)
rfine0 fine0 0 1meg
rfine1 fine1 0 1meg
rfine2 fine2 0 1meg
rfine3 fine3 0 1meg
rfine4 fine4 0 1meg
rfine5 fine5 0 1meg
rfine6 fine6 0 1meg
rfine7 fine7 0 1meg
rfine_fall fine_fall 0 1meg

* gear with klu, because trapezoidal steps ring on the sense and word-line edges. reltol stays at
* its default: at 3e-3 with 2 ns steps the solver once moved every cell latch to its other state
* noopiter as in benches/pair_fixture.inc: the operating point of tt seed 1 was equal to the printed
* digits, in 4.1 s instead of 6.5 s
.option method=gear klu noopiter
.csparam fine_window={(fine_last + 1) * 4 * fine_spacing}

.control
save v(vdd) v(re) v(we) v(sleep) v(raddr0) v(raddr1) v(raddr2) v(raddr3) v(wdata0) v(wdata1)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xmacro.rwl0) v(xmacro.rwl1) v(xmacro.rwl2) v(xmacro.rwl3) v(xmacro.rwl4) v(xmacro.rwl5) v(xmacro.rwl6) v(xmacro.rwl7) v(xmacro.rwl8) v(xmacro.rwl9) v(xmacro.rwl10) v(xmacro.rwl11) v(xmacro.rwl12) v(xmacro.rwl13) v(xmacro.rwl14) v(xmacro.rwl15) v(xmacro.vrwl) v(xmacro.rd_phase) v(xmacro.sae_in) v(xmacro.vvdd)
+ v(xmacro.xpair3.xcore.xcell_a_q) v(xmacro.xpair3.xcell_a1.q) v(xmacro.xpair3.xcell_a2.q) v(xmacro.xpair3.xcell_a3.q) v(xmacro.xpair3.xcell_a4.q) v(xmacro.xpair3.xcell_a5.q) v(xmacro.xpair3.xcell_a6.q) v(xmacro.xpair3.xcell_a7.q) v(xmacro.xpair3.xcell_a8.q) v(xmacro.xpair3.xcell_a9.q) v(xmacro.xpair3.xcell_a10.q) v(xmacro.xpair3.xcell_a11.q) v(xmacro.xpair3.xcell_a12.q) v(xmacro.xpair3.xcell_a13.q) v(xmacro.xpair3.xcell_a14.q) v(xmacro.xpair3.xcell_a15.q)
+ v(xmacro.xpair0.rbl_a) v(xmacro.xpair0.rbl_b) v(xmacro.xpair1.rbl_a) v(xmacro.xpair1.rbl_b) v(xmacro.xpair2.rbl_a) v(xmacro.xpair2.rbl_b) v(xmacro.xpair3.rbl_a) v(xmacro.xpair3.rbl_b) v(xmacro.xpair4.rbl_a) v(xmacro.xpair4.rbl_b) v(xmacro.xpair5.rbl_a) v(xmacro.xpair5.rbl_b) v(xmacro.xpair6.rbl_a) v(xmacro.xpair6.rbl_b) v(xmacro.xpair7.rbl_a) v(xmacro.xpair7.rbl_b)
+ v(key_valid) v(test_done) v(test_pass) v(key_a0) v(key_a1) v(key_a2) v(key_a3) v(key_a4) v(key_a5) v(key_a6) v(key_a7) v(key_a8) v(key_a9) v(key_a10) v(key_a11) v(key_a12) v(key_a13) v(key_a14) v(key_a15) v(key_a16) v(key_a17) v(key_a18) v(key_a19) v(key_a20) v(key_a21) v(key_a22) v(key_a23) v(key_a24) v(key_a25) v(key_a26) v(key_a27) v(key_a28) v(key_a29) v(key_a30) v(key_a31) v(key_a32) v(key_a33) v(key_a34) v(key_a35) v(key_a36) v(key_a37) v(key_a38) v(key_a39) v(key_a40) v(key_a41) v(key_a42) v(key_a43) v(key_a44) v(key_a45) v(key_a46) v(key_a47) v(key_a48) v(key_a49) v(key_a50) v(key_a51) v(key_a52) v(key_a53) v(key_a54) v(key_a55) v(key_a56) v(key_a57) v(key_a58) v(key_a59) v(key_a60) v(key_a61) v(key_a62) v(key_a63) v(key_a64) v(key_a65) v(key_a66) v(key_a67) v(key_a68) v(key_a69) v(key_a70) v(key_a71) v(key_a72) v(key_a73) v(key_a74) v(key_a75) v(key_a76) v(key_a77) v(key_a78) v(key_a79) v(key_a80) v(key_a81) v(key_a82) v(key_a83) v(key_a84) v(key_a85) v(key_a86) v(key_a87) v(key_a88) v(key_a89) v(key_a90) v(key_a91) v(key_a92) v(key_a93) v(key_a94) v(key_a95) v(key_a96) v(key_a97) v(key_a98) v(key_a99) v(key_a100) v(key_a101) v(key_a102) v(key_a103) v(key_a104) v(key_a105) v(key_a106) v(key_a107) v(key_a108) v(key_a109) v(key_a110) v(key_a111) v(key_a112) v(key_a113) v(key_a114) v(key_a115) v(key_a116) v(key_a117) v(key_a118) v(key_a119) v(key_a120) v(key_a121) v(key_a122) v(key_a123) v(key_a124) v(key_a125) v(key_a126) v(key_a127)
tran 1n 14.5u 0 5n

meas tran test_end when v(test_done)=0.9 rise=1
meas tran key_end when v(key_valid)=0.9 rise=1
* test_pass is read once the test is done: the key sequence clears it when it starts
let test_read = test_end + 50e-9
meas tran test_pass_level find v(test_pass) at=$&test_read
echo "test_end key_end test_pass fine_window" > macro_end.txt
echo "$&test_end $&key_end $&test_pass_level $&fine_window" >> macro_end.txt
echo "bit level" > macro_key.txt
let bit = 0
while bit < 128
  meas tran key_level find v(key_a$&bit) at=$&key_end
  echo "$&bit $&key_level" >> macro_key.txt
  let bit = bit + 1
end

* ngspice reads a dot as part of a variable's name, so node names are joined from these
set bitline_a = ".rbl_a"
set bitline_b = ".rbl_b"
set cell_q = ".q"

* every cycle whose high half had re asserted: row, data, word lines at sae and over rd_phase, dout
echo "cycle supply raddr0 raddr1 raddr2 raddr3 wdata0 wdata1 vrwl vvdd rwl_read0 rwl_read1 rwl_read2 rwl_read3 rwl_read4 rwl_read5 rwl_read6 rwl_read7 rwl_read8 rwl_read9 rwl_read10 rwl_read11 rwl_read12 rwl_read13 rwl_read14 rwl_read15 rwl_max0 rwl_max1 rwl_max2 rwl_max3 rwl_max4 rwl_max5 rwl_max6 rwl_max7 rwl_max8 rwl_max9 rwl_max10 rwl_max11 rwl_max12 rwl_max13 rwl_max14 rwl_max15 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 sae_delay split0 split1 split2 split3 split4 split5 split6 split7" > macro_reads.txt
let cycle = 1
while cycle < 145
  let t_mid = cycle * 100e-9 + 75e-9
  meas tran re_level find v(re) at=$&t_mid
  if re_level > 0.9
    let t_window = cycle * 100e-9 + 50e-9
    let t_window_end = (cycle + 1) * 100e-9
    let t_sample = (cycle + 1) * 100e-9 + 1e-9
    let t_hold = (cycle + 1) * 100e-9 + 40e-9
    meas tran supply find v(vdd) at=$&t_mid
    meas tran a0 find v(raddr0) at=$&t_mid
    meas tran a1 find v(raddr1) at=$&t_mid
    meas tran a2 find v(raddr2) at=$&t_mid
    meas tran a3 find v(raddr3) at=$&t_mid
    meas tran w0 find v(wdata0) at=$&t_mid
    meas tran w1 find v(wdata1) at=$&t_mid
    meas tran rd_start when v(xmacro.rd_phase)=0.9 rise=1 from=$&t_window to=$&t_window_end
    meas tran rd_stop when v(xmacro.rd_phase)=0.9 fall=1 from=$&t_window to=$&t_window_end
    meas tran sae_time when v(xmacro.sae_in)=0.9 rise=1 from=$&t_window to=$&t_window_end
    * the addressed line is judged halfway from rd_phase to sae, while the bitlines discharge,
    * because rd_phase closes within a few ns of sae
    let t_discharge = (rd_start + sae_time) / 2
    meas tran vrwl_level find v(xmacro.vrwl) at=$&t_discharge
    meas tran vvdd_level find v(xmacro.vvdd) at=$&sae_time
    set line_text = "$&cycle $&supply $&a0 $&a1 $&a2 $&a3 $&w0 $&w1 $&vrwl_level $&vvdd_level"
    let line = 0
    while line < 16
      meas tran level find v(xmacro.rwl$&line) at=$&t_discharge
      set line_text = "$line_text $&level"
      let line = line + 1
    end
    let line = 0
    while line < 16
      meas tran level max v(xmacro.rwl$&line) from=$&rd_start to=$&rd_stop
      set line_text = "$line_text $&level"
      let line = line + 1
    end
    let bit = 0
    while bit < 8
      meas tran level find v(dout$&bit) at=$&t_sample
      set line_text = "$line_text $&level"
      let bit = bit + 1
    end
    let bit = 0
    while bit < 8
      meas tran level find v(dout$&bit) at=$&t_hold
      set line_text = "$line_text $&level"
      let bit = bit + 1
    end
    let sae_delay = sae_time - t_window
    set line_text = "$line_text $&sae_delay"
    let pair = 0
    while pair < 8
      meas tran level_a find v(xmacro.xpair$&pair$bitline_a) at=$&sae_time
      meas tran level_b find v(xmacro.xpair$&pair$bitline_b) at=$&sae_time
      let split = level_a - level_b
      set line_text = "$line_text $&split"
      let pair = pair + 1
    end
    echo "$line_text" >> macro_reads.txt
  end
  let cycle = cycle + 1
end
* one cell of pair 3 in every row, its q range in every cycle
echo "cycle supply we sleep q_min0 q_min1 q_min2 q_min3 q_min4 q_min5 q_min6 q_min7 q_min8 q_min9 q_min10 q_min11 q_min12 q_min13 q_min14 q_min15 q_max0 q_max1 q_max2 q_max3 q_max4 q_max5 q_max6 q_max7 q_max8 q_max9 q_max10 q_max11 q_max12 q_max13 q_max14 q_max15" > macro_cells.txt
let cycle = 1
while cycle < 145
  let t_start = cycle * 100e-9
  let t_end = (cycle + 1) * 100e-9
  let t_mid = cycle * 100e-9 + 75e-9
  meas tran supply find v(vdd) at=$&t_mid
  meas tran we_level find v(we) at=$&t_mid
  meas tran sleep_level max v(sleep) from=$&t_start to=$&t_end
  meas tran low_0 min v(xmacro.xpair3.xcore.xcell_a_q) from=$&t_start to=$&t_end
  meas tran high_0 max v(xmacro.xpair3.xcore.xcell_a_q) from=$&t_start to=$&t_end
  set low_text = "$&low_0"
  set high_text = "$&high_0"
  let row = 1
  while row < 16
    meas tran low min v(xmacro.xpair3.xcell_a$&row$cell_q) from=$&t_start to=$&t_end
    meas tran high max v(xmacro.xpair3.xcell_a$&row$cell_q) from=$&t_start to=$&t_end
    set low_text = "$low_text $&low"
    set high_text = "$high_text $&high"
    let row = row + 1
  end
  echo "$&cycle $&supply $&we_level $&sleep_level $low_text $high_text" >> macro_cells.txt
  let cycle = cycle + 1
end
.endc
.end
