* mirrorchop input offset after a bench-driven reset release
* =============================================================================
* offset.sp  averaged output of a balanced bridge, referred to the input
* =============================================================================

.include spice/analog.spice
.include benches/lib/bench.spice

* supplies and a balanced bridge
vavdd AVDD 0 {vdd}
vimbalance vd 0 0
xbridge AVDD 0 INP INN vd bridge

* The clock runs at the edge of its duty tolerance, 50.07%, because a duty
* error turns the modulated offset into a residue.
xwakeup CHOP_CLK bias_en chop_en rst 0 wakeup high=10.014u

* core and its loads
xdut AVDD 0 INP INN OUTP OUTN OUTP OUTN CHOP_CLK bias_en chop_en rst analog
cloadp OUTP 0 5p
cloadn OUTN 0 5p

.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN)
tran 20n 170u
wrdata offset.txt v(OUTP,OUTN)
.endc
.end
