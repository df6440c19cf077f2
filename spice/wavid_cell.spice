* wavid 8t cell
.subckt wavid_cell wbl wblb wwl rwl rbl vvdd vss

* storage latch
xpu_q q qb vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_qb qb q vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-downs at 1.5 times the pass gate because the write bitlines return high while wwl is still falling
xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* write pass gates
xpg_q wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_qb wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read stack
* m7 is twice m8's width so that its channel drops little and m8's threshold sets the current
xm7 mid q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* m8 at twice the minimum length: the kit's mismatch then gives a read current ln-sigma of 0.4 to 0.5,
* wide enough for the bit and narrow enough that no on-cell is left near zero
xm8 rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
.ends wavid_cell
