* mirrorchop input offset after a bench-driven reset release
* =============================================================================
* offset.sp  averaged output of a balanced bridge, referred to the input
* =============================================================================

.include spice/analog.spice
.include benches/lib/bench.spice

* The clock runs at an edge of its duty tolerance, 50.07% unless --at
* clock_high= sets the other edge (9.986u), because a duty error turns the
* modulated offset into a residue.
.param clock_high = 10.014u
.param rarm = 2.5k

* supplies and a balanced bridge
vavdd AVDD 0 {vdd}
vimbalance vd 0 0
xbridge AVDD 0 INP INN vd bridge rarm={rarm}

xwakeup CHOP_CLK bias_en chop_en rst 0 wakeup high={clock_high}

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
