* wavid read bias
.subckt wavid_bias sleep_n iref_timing vrwl vvdd vss

* sleep switch
* with sleep_n low the resistor is cut and the replica pulls vrwl to vss
xsleep_p sleep sleep_n vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsleep_n sleep sleep_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate top sleep vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference resistor
* about 460 kohm for about 2.4 uA at typical, so that the word lines' charge, about 0.45 uA, leaves the replica
* 0.73 of its current or more at every corner, where the stacks stay in moderate inversion
xref top vrwl vss sky130_fd_pr__res_high_po w=0.35 l=460

* replica read stacks
* 8 strings of 4 cell stacks act as two cell stacks, and 32 stacks average their threshold mismatch
xreplica0 vrwl vrwl vvdd vss wavid_bias_string
xreplica1 vrwl vrwl vvdd vss wavid_bias_string
xreplica2 vrwl vrwl vvdd vss wavid_bias_string
xreplica3 vrwl vrwl vvdd vss wavid_bias_string
xreplica4 vrwl vrwl vvdd vss wavid_bias_string
xreplica5 vrwl vrwl vvdd vss wavid_bias_string
xreplica6 vrwl vrwl vvdd vss wavid_bias_string
xreplica7 vrwl vrwl vvdd vss wavid_bias_string

* vrwl decap
* about 1.8 pF, so a word line of about 70 fF moves vrwl by under 4 %
xdecap vrwl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* timing sink
* iref_timing is sunk here, so current flows out of the timing block through this pin to vss.
* the same array as the replica, so the sense delay follows the cell current over the corners
* and its own mismatch moves the delay by a few percent only
xsink0 iref_timing vrwl vvdd vss wavid_bias_string
xsink1 iref_timing vrwl vvdd vss wavid_bias_string
xsink2 iref_timing vrwl vvdd vss wavid_bias_string
xsink3 iref_timing vrwl vvdd vss wavid_bias_string
xsink4 iref_timing vrwl vvdd vss wavid_bias_string
xsink5 iref_timing vrwl vvdd vss wavid_bias_string
xsink6 iref_timing vrwl vvdd vss wavid_bias_string
xsink7 iref_timing vrwl vvdd vss wavid_bias_string
.ends wavid_bias

* four cell read stacks in series, m8 over m7 in each as in the cell
.subckt wavid_bias_string top vrwl vvdd vss
xm8_0 top vrwl mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xm7_0 mid0 vvdd node1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xm8_1 node1 vrwl mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xm7_1 mid1 vvdd node2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xm8_2 node2 vrwl mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xm7_2 mid2 vvdd node3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xm8_3 node3 vrwl mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xm7_3 mid3 vvdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
.ends wavid_bias_string
