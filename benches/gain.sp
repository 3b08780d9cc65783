* mirrorchop closed-loop gain from power-down release
* =============================================================================
* gain.sp  averaged gain through the sequencer, bridge at +5 mV and -5 mV
* =============================================================================

.include spice/mirrorchop.spice
.include benches/lib/bench.spice
.param rarm = 2.5k

* supplies
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}

* bridge, +5 mV then -5 mV
vimbalance vd 0 pwl(0 5m 280u 5m 281u -5m)
xbridge AVDD 0 INP INN vd bridge rarm={rarm}

* clock and power-down through 1 kOhm, first rising edge at 10 us
vclock clock_source 0 pulse(0 {dvdd} 10u 5n 5n 9.995u 20u)
rclock clock_source CHOP_CLK 1k
vpd pd_source 0 pwl(0 {dvdd} 5u {dvdd} 5.005u 0)
rpd pd_source PD 1k

* macro and its loads
xdut AVDD DVDD 0 INP INN OUTP OUTN CHOP_CLK PD READY mirrorchop
cloadp OUTP  0 5p
cloadn OUTN  0 5p
cready READY 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(vd)
tran 20n 380u
wrdata gain.txt v(OUTP,OUTN) v(vd)
.endc
.end
