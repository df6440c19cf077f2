* wavid read timing
.subckt wavid_timing clk re we iref_timing pch_in rd_phase wr_phase sae_in vvdd vss

* clock buffers
* pfets at twice the nfet width here and below for balanced edges
xclkb_p clkb clk vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclkb_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pch_in drives the precharge enables of eight pairs
xpch_p pch_in clkb vvdd vvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpch_n pch_in clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkbuf_p clkbuf clkb vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclkbuf_n clkbuf clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read start delay
* long channels hold rd_phase back until the precharge devices are off
xdelay1_p delay1 clkb vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay1_n delay1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_p delay2 delay1 vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay3_p clkd delay2 vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay3_n clkd delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read phase gate
* clkbuf ends rd_phase without the start delay, clkd starts it
xrdg_p1 rd_phase_n clkbuf vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdg_p2 rd_phase_n clkd vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdg_p3 rd_phase_n re vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdg_p4 rd_phase_n late_n vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four in series, so twice the width
xrdg_n1 rd_phase_n clkbuf rdg1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdg_n2 rdg1 clkd rdg2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdg_n3 rdg2 re rdg3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdg_n4 rdg3 late_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rd_phase drives the decoder's four predecode gates
xrd_p rd_phase rd_phase_n vvdd vvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrd_n rd_phase rd_phase_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference mirror
* the bias block sinks iref_timing, so this diode's current leaves the block through the pin
* mirror devices long and narrow, so that they run in strong inversion at 1 to 2 uA, where their
* threshold mismatch moves the sense delay less than at w=2 l=1
xmirror iref_timing iref_timing vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense delay ramp
* the ramp node charges only while rd_phase is high and rests at vss through the low half
* 1.66 times the mirror diode for a mean drop near 0.3 V at ss, 1.62 V, 0 C over the mismatch draws
xcharge1 feed1 iref_timing vvdd vvdd sky130_fd_pr__pfet_01v8 w=1.66 l=4 ad=0.4814 as=0.4814 pd=3.9 ps=3.9
xswitch1 ramp1 rd_phase_n feed1 vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear1 ramp1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sets the sense delay with the mirror current and the detector threshold
xramp1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* sense delay detector
* an inverter threshold, because a starved nfet's gate-source voltage follows the process and gave 1.4 times
* the drop at ss that it gave at ff. the pfet is about ten times the nfet's strength, and the long nfet
* limits the crossbar current while the ramp passes the threshold
xload1 detect1 ramp1 vvdd vvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.42 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdetect1 detect1 ramp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease1 detect1 clkbuf vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* positive feedback snaps detect1 once sae starts, and holds sae until clk falls
xhold1 detect1 sae_int hold1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdclk1 hold1 clkbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_int_p sae_int detect1 vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_int_n sae_int detect1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sae output
xsae_n_p sae_n sae_int vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsae_n_n sae_n sae_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sae_in drives the sense enables of eight pairs
xsae_p sae_in sae_n vvdd vvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsae_nn sae_in sae_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* word line close ramp
xcharge2 feed2 iref_timing vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch2 ramp2 sae_n feed2 vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear2 ramp2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rd_phase closes with sae at ff and up to 1.5 ns after it at ss on the nominal die (readpath bench)
xramp2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* word line close detector
* a starved threshold is enough here, since it only has to close the word line a few ns after sae
xload2 late_n iref_timing vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetect2 late_n ramp2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease2 late_n clkbuf vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2 late_n late hold2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdclk2 hold2 clkbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_p late late_n vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_n late late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write phase
* two nfets in series, so twice the width
xwrg_p1 wr_phase_n clkbuf vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrg_p2 wr_phase_n we vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrg_n1 wr_phase_n clkbuf wrg1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwrg_n2 wrg1 we vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wr_phase drives sixteen write drivers and the write word line driver
xwr_p wr_phase wr_phase_n vvdd vvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwr_n wr_phase wr_phase_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wavid_timing
