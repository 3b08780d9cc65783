* mirrorchop core in its signal path, gain after a bench-driven reset release
* =============================================================================
* gain.sp  model block run, averaged gain at +5 mV and then -5 mV
* =============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/analog.spice
.include benches/lib/bench.spice

* supplies and the bridge, +5 mV then -5 mV
vavdd AVDD 0 {vdd}
vimbalance vd 0 pwl(0 5m 170u 5m 171u -5m)
xbridge AVDD 0 INP INN vd bridge

* reset released on the 70 us clock edge
xwakeup CHOP_CLK bias_en chop_en rst 0 wakeup

* analog part and its loads
xdut AVDD 0 INP INN OUTP OUTN OUTP OUTN CHOP_CLK bias_en chop_en rst analog
cloadp OUTP 0 5p
cloadn OUTN 0 5p

.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(vd)
tran 20n 270u
wrdata gain.txt v(OUTP,OUTN) v(vd)
.endc
.end
