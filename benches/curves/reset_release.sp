* mirrorchop output after a reset release with a 5 mV bridge
* =============================================================================
* reset_release.sp  averaged output and ripple after the reset of the core
* =============================================================================
* If reset left the bridge voltage on Cin, the output would alternate between
* zero and 64 times the input after release, 320 mV peak to peak at 5 mV.

.include spice/analog.spice
.include benches/lib/bench.spice

* supplies and a 5 mV bridge
vavdd AVDD 0 {vdd}
vimbalance vd 0 5m
xbridge AVDD 0 INP INN vd bridge
xwakeup CHOP_CLK bias_en chop_en rst 0 wakeup

* core and its loads
xdut AVDD 0 INP INN OUTP OUTN OUTP OUTN CHOP_CLK bias_en chop_en rst analog
cloadp OUTP 0 5p
cloadn OUTN 0 5p

.control
save v(OUTP) v(OUTN)
tran 20n 170u
let vdiff = v(OUTP) - v(OUTN)
meas tran vmax max vdiff from=90u to=170u
meas tran vmin min vdiff from=90u to=170u
meas tran vavg avg vdiff from=90u to=170u
let ripple_pp_mv = (vmax - vmin) * 1000
let average_mv = vavg * 1000
print ripple_pp_mv average_mv
.endc
.end
