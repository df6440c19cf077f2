.subckt wavid_sense inp inn sae q vvdd vss

* input pair
* 3 um2 of gate each, because their threshold mismatch sets most of the offset
xinput_a drain_a inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_b drain_b inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tail
* wide, so that it adds little drop with the inputs near 0.7 V
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
* nmos wide and above minimum length, because at high common mode the input pair gains little and their mismatch reaches the input
xlatch_na latch_a latch_b drain_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_nb latch_b latch_a drain_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_pa latch_a latch_b vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_pb latch_b latch_a vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
* long, because they still conduct while sae rises and their mismatch then acts as offset
* drain_a and drain_b are not reset to vvdd: they settle a threshold below it, which lets the pair decide sooner at low common mode
xreset_a latch_a sae vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_b latch_b sae vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
xinvert_na win_a latch_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_pa win_a latch_a vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert_nb win_b latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_pb win_b latch_b vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nor set-reset latch
* holds while both inverters are low, so through sae falling and the whole precharge half
* series pmos three times minimum width
xnor_na1 hold_a win_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_na2 hold_a hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_pa1 stack_a win_a vvdd vvdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
xnor_pa2 hold_a hold_b stack_a vvdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
xnor_nb1 hold_b win_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_nb2 hold_b hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_pb1 stack_b win_b vvdd vvdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
xnor_pb2 hold_b hold_a stack_b vvdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55

* output buffers
* qb is left open and only balances the latch's load
xbuffer_na q hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_pa q hold_a vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_nb qb hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_pb qb hold_b vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* kickback compensation
* sae lifts each bitline by about 0.3 V while the input channels form and draw charge from it, so that a pair near 0.7 V keeps its overdrive
xlift_a inp sae sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xlift_b inn sae sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* completion
* once an inverter output rises, its input device is bypassed, because a bitline that falls below threshold after sae turns the input off and stalls the latch halfway
xfinish_a drain_a win_a tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfinish_b drain_b win_b tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input drain equaliser
* after a decision one drain sits near vss and the other near vvdd less a threshold, and through the
* latch devices alone they do not meet again within the precharge half, so the next decision leans on
* the last one. one device each side, as drawn, joins them while sae is low
xequalise_a drain_a sae drain_b vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xequalise_b drain_b sae drain_a vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wavid_sense
