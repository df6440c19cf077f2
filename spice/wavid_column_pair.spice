* wavid column pair: core, rows 1 to 15, write drivers and estimated wiring
.subckt wavid_column_pair d_a d_b wr_phase wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_in sae_in dout vvdd vss

xcore rbl_a rbl_b wbl_a wblb_a wbl_b wblb_b wwl rwl0 pch_in sae_in dout vvdd vss wavid_core

* rows 1 to 15
xcell_a1 wbl_a wblb_a wwl rwl1 rbl_a vvdd vss wavid_cell
xcell_b1 wbl_b wblb_b wwl rwl1 rbl_b vvdd vss wavid_cell
xcell_a2 wbl_a wblb_a wwl rwl2 rbl_a vvdd vss wavid_cell
xcell_b2 wbl_b wblb_b wwl rwl2 rbl_b vvdd vss wavid_cell
xcell_a3 wbl_a wblb_a wwl rwl3 rbl_a vvdd vss wavid_cell
xcell_b3 wbl_b wblb_b wwl rwl3 rbl_b vvdd vss wavid_cell
xcell_a4 wbl_a wblb_a wwl rwl4 rbl_a vvdd vss wavid_cell
xcell_b4 wbl_b wblb_b wwl rwl4 rbl_b vvdd vss wavid_cell
xcell_a5 wbl_a wblb_a wwl rwl5 rbl_a vvdd vss wavid_cell
xcell_b5 wbl_b wblb_b wwl rwl5 rbl_b vvdd vss wavid_cell
xcell_a6 wbl_a wblb_a wwl rwl6 rbl_a vvdd vss wavid_cell
xcell_b6 wbl_b wblb_b wwl rwl6 rbl_b vvdd vss wavid_cell
xcell_a7 wbl_a wblb_a wwl rwl7 rbl_a vvdd vss wavid_cell
xcell_b7 wbl_b wblb_b wwl rwl7 rbl_b vvdd vss wavid_cell
xcell_a8 wbl_a wblb_a wwl rwl8 rbl_a vvdd vss wavid_cell
xcell_b8 wbl_b wblb_b wwl rwl8 rbl_b vvdd vss wavid_cell
xcell_a9 wbl_a wblb_a wwl rwl9 rbl_a vvdd vss wavid_cell
xcell_b9 wbl_b wblb_b wwl rwl9 rbl_b vvdd vss wavid_cell
xcell_a10 wbl_a wblb_a wwl rwl10 rbl_a vvdd vss wavid_cell
xcell_b10 wbl_b wblb_b wwl rwl10 rbl_b vvdd vss wavid_cell
xcell_a11 wbl_a wblb_a wwl rwl11 rbl_a vvdd vss wavid_cell
xcell_b11 wbl_b wblb_b wwl rwl11 rbl_b vvdd vss wavid_cell
xcell_a12 wbl_a wblb_a wwl rwl12 rbl_a vvdd vss wavid_cell
xcell_b12 wbl_b wblb_b wwl rwl12 rbl_b vvdd vss wavid_cell
xcell_a13 wbl_a wblb_a wwl rwl13 rbl_a vvdd vss wavid_cell
xcell_b13 wbl_b wblb_b wwl rwl13 rbl_b vvdd vss wavid_cell
xcell_a14 wbl_a wblb_a wwl rwl14 rbl_a vvdd vss wavid_cell
xcell_b14 wbl_b wblb_b wwl rwl14 rbl_b vvdd vss wavid_cell
xcell_a15 wbl_a wblb_a wwl rwl15 rbl_a vvdd vss wavid_cell
xcell_b15 wbl_b wblb_b wwl rwl15 rbl_b vvdd vss wavid_cell

* write drivers
xdriver_a d_a wr_phase wbl_a wblb_a vvdd vss wavid_write_driver
xdriver_b d_b wr_phase wbl_b wblb_b vvdd vss wavid_write_driver

* estimated wiring
* the read bitlines get none, because the extracted core draws them in full

* write bitlines, 16 cell pitches of 2.5 um at 0.1 fF/um
cwire_wbl_a wbl_a vss 4f
cwire_wblb_a wblb_a vss 4f
cwire_wbl_b wbl_b vss 4f
cwire_wblb_b wblb_b vss 4f

* lines across the pair, which is 34.4 um wide as drawn, on metal 2 at 0.172 fF/um
* A 0.28 um met2 track between two grounded neighbours at the core's 0.6 um track pitch extracts to
* 5.92 fF over 34.4 um with Magic and the kit's sky130A.tech. The core draws its own piece of rwl0,
* wwl, pch_in and sae_in, so only the rest of the pitch is added for those.
* rwl0: 34.4 um less the 2.6 um drawn, 31.8 um at 0.172 fF/um
cwire_rwl0 rwl0 vss 5.5f
* rwl1 to rwl15: 34.4 um each at 0.172 fF/um
cwire_rwl1 rwl1 vss 5.9f
cwire_rwl2 rwl2 vss 5.9f
cwire_rwl3 rwl3 vss 5.9f
cwire_rwl4 rwl4 vss 5.9f
cwire_rwl5 rwl5 vss 5.9f
cwire_rwl6 rwl6 vss 5.9f
cwire_rwl7 rwl7 vss 5.9f
cwire_rwl8 rwl8 vss 5.9f
cwire_rwl9 rwl9 vss 5.9f
cwire_rwl10 rwl10 vss 5.9f
cwire_rwl11 rwl11 vss 5.9f
cwire_rwl12 rwl12 vss 5.9f
cwire_rwl13 rwl13 vss 5.9f
cwire_rwl14 rwl14 vss 5.9f
cwire_rwl15 rwl15 vss 5.9f
* wwl reaches all 16 rows: 16 x 34.4 um less the 21.2 um drawn, 529 um at 0.172 fF/um
cwire_wwl wwl vss 91f
* pch_in and sae_in: 34.4 um less the 2.9 um drawn, 31.5 um each at 0.172 fF/um
cwire_pch_in pch_in vss 5.4f
cwire_sae_in sae_in vss 5.4f
* wr_phase to the two write drivers: 34.4 um at 0.172 fF/um
cwire_wr_phase wr_phase vss 5.9f
.ends wavid_column_pair
