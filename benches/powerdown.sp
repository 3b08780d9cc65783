* mirrorchop analog supply current in power-down, clock running
* =============================================================================
* powerdown.sp  AVDD current and parked nodes with PD high, clock running
* =============================================================================

.include spice/mirrorchop.spice
.include benches/lib/bench.spice

* supplies and a balanced bridge
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vimbalance vd 0 0
xbridge AVDD 0 INP INN vd bridge

* clock running, PD held high
vclock clock_source 0 pulse(0 {dvdd} 10u 5n 5n 9.995u 20u)
rclock clock_source CHOP_CLK 1k
vpd pd_source 0 {dvdd}
rpd pd_source PD 1k

* macro and its loads
xdut AVDD DVDD 0 INP INN OUTP OUTN CHOP_CLK PD READY mirrorchop
cloadp OUTP  0 5p
cloadn OUTN  0 5p
cready READY 0 1p

.control
set wr_singlescale
set wr_vecnames
save i(vavdd) v(AVDD) v(xdut.xanalog.xcore.xstage1_fp) v(xdut.xanalog.xcore.xstage1_fn)
+ v(xdut.xanalog.xloop.xcmfb.x) v(xdut.xanalog.xloop.xcmfb.y)
tran 20n 100u
wrdata powerdown.txt i(vavdd)

* Parked nodes at the end of the record, in mV from their rail. signoff
* renames the inner nets of a drawn cell only where the deck places it at its
* top level, so the folding nodes of the core inside the macro carry the
* names of its extracted netlist here, and a --schematic run cannot find them.
let last = length(time) - 1
let level = 1000 * v(xdut.xanalog.xcore.xstage1_fp)[last]
echo "fp_mv = $&level"
let level = 1000 * v(xdut.xanalog.xcore.xstage1_fn)[last]
echo "fn_mv = $&level"
let level = 1000 * (v(AVDD)[last] - v(xdut.xanalog.xloop.xcmfb.x)[last])
echo "x_mv = $&level"
let level = 1000 * (v(AVDD)[last] - v(xdut.xanalog.xloop.xcmfb.y)[last])
echo "y_mv = $&level"
.endc
.end
