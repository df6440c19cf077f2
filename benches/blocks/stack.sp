stack: one cell read stack on the replica word line level

* supplies
vsupply vvdd 0 {vdd}
vsleep sleep_src 0 {vdd}
rsleep sleep_src sleep_n 1k

* timing block held in precharge as the iref_timing load
vclk clk 0 0
vre re 0 0
vwe we 0 0
xtiming clk re we iref_timing pch_in rd_phase wr_phase sae_in vvdd 0 wavid_timing
xbias sleep_n iref_bias vrwl vvdd 0 wavid_bias
* iref_timing meter, positive from the timing block into the bias block
vtiming_meter iref_timing iref_bias 0

* read stack with rwl on vrwl and rbl 0.2 V below vvdd
xcell vvdd vvdd 0 vrwl rbl vvdd 0 wavid_cell
.ic v(xcell.q)={vdd} v(xcell.qb)=0
vrbl rbl 0 {vdd-0.2}

.control
save v(vrwl) i(vrbl) i(vtiming_meter)
tran 1n 100n
meas tran iread avg i(vrbl) from=80n to=100n
meas tran itiming avg i(vtiming_meter) from=80n to=100n
meas tran vrwl_v find v(vrwl) at=100n
let iread_na = -iread*1e9
let itiming_na = itiming*1e9
let ln_iread = ln(iread_na)
echo "iread_na = $&iread_na"
echo "ln_iread = $&ln_iread"
echo "vrwl_v = $&vrwl_v"
echo "itiming_na = $&itiming_na"
.endc
.end
