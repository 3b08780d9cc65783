* mirrorchop input offset at half the chopping frequency
* =============================================================================
* offset_slow_clock.sp  offset bench with a 25 kHz clock, for the offset split
* =============================================================================
* The charge that the choppers inject at each edge gives an offset in
* proportion to the clock frequency, and the baseband mismatch and the duty
* residue do not, so this run against the 50 kHz one splits the two. Reset is
* released on the 90 us rising edge, and the output is averaged over the two
* whole periods from 130 us.

.include spice/analog.spice
.include benches/lib/bench.spice
.param clock_high = 20.028u
.param rarm = 2.5k

* supplies and a balanced bridge
vavdd AVDD 0 {vdd}
vimbalance vd 0 0
xbridge AVDD 0 INP INN vd bridge rarm={rarm}

* 50.07% duty, as in the sign-off deck
xwakeup CHOP_CLK bias_en chop_en rst 0 wakeup high={clock_high} period=40u release=90.001u

* core and its loads
xdut AVDD 0 INP INN OUTP OUTN OUTP OUTN CHOP_CLK bias_en chop_en rst analog
cloadp OUTP 0 5p
cloadn OUTN 0 5p

.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN)
tran 20n 210u
wrdata offset.txt v(OUTP,OUTN)
.endc
.end
