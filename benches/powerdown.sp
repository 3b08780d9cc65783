* mirrorchop analog supply current in power-down, clock running
* =============================================================================
* powerdown.sp  AVDD current with PD high and CHOP_CLK toggling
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
save i(vavdd)
tran 20n 100u
wrdata powerdown.txt i(vavdd)
.endc
.end
