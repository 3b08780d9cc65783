* mirrorchop wake-up from power-down with a 1 mV input
* =============================================================================
* wake.sp  PD released just after a clock edge, output and READY recorded
* =============================================================================

.include spice/mirrorchop.spice
.include benches/lib/bench.spice

* supplies and a 1 mV bridge
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vimbalance vd 0 1m
xbridge AVDD 0 INP INN vd bridge

* PD falls 100 ns after the 10 us rising edge, so the synchroniser waits a
* whole cycle longer than for a release just ahead of an edge
vclock clock_source 0 pulse(0 {dvdd} 10u 5n 5n 9.995u 20u)
rclock clock_source CHOP_CLK 1k
vpd pd_source 0 pwl(0 {dvdd} 10.1u {dvdd} 10.101u 0)
rpd pd_source PD 1k

* macro and its loads
xdut AVDD DVDD 0 INP INN OUTP OUTN CHOP_CLK PD READY mirrorchop
cloadp OUTP  0 5p
cloadn OUTN  0 5p
cready READY 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(READY) v(PD) v(DVDD)
tran 20n 410u
wrdata wake.txt v(OUTP,OUTN) v(READY) v(PD) v(DVDD)
.endc
.end
