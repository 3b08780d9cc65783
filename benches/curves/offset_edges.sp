* mirrorchop virtual grounds and input plates at the chopper edges
* =============================================================================
* offset_edges.sp  offset bench with the plates and virtual grounds recorded
* =============================================================================

.include spice/analog.spice
.include benches/lib/bench.spice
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
save v(OUTP) v(OUTN) v(INP) v(INN) v(xdut.cip) v(xdut.cin) v(xdut.vgp) v(xdut.vgn)
+ v(xdut.cfp) v(xdut.cfn) v(xdut.c1) v(xdut.c2)
tran 2n 170u
wrdata offset.txt v(OUTP,OUTN)
wrdata edges.txt v(INP) v(INN) v(xdut.cip) v(xdut.cin) v(xdut.vgp) v(xdut.vgn)
+ v(xdut.cfp) v(xdut.cfn) v(xdut.c1) v(xdut.c2)
.endc
.end
