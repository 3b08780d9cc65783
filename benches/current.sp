* mirrorchop analog supply current while chopping
* =============================================================================
* current.sp  AVDD current averaged over whole chopping periods
* =============================================================================

.include spice/analog.spice
.include benches/lib/bench.spice

* supplies and a 1 mV bridge
vavdd AVDD 0 {vdd}
vimbalance vd 0 1m
xbridge AVDD 0 INP INN vd bridge
xwakeup CHOP_CLK bias_en chop_en rst 0 wakeup

* core and its loads
xdut AVDD 0 INP INN OUTP OUTN OUTP OUTN CHOP_CLK bias_en chop_en rst analog
cloadp OUTP 0 5p
cloadn OUTN 0 5p

.control
set wr_singlescale
set wr_vecnames
save i(vavdd)
tran 20n 170u
wrdata current.txt i(vavdd)
.endc
.end
