* mirrorchop closed-loop gain from power-down release
* =============================================================================
* gain.sp  averaged gain through the sequencer, bridge at +5 mV and -5 mV
* =============================================================================

.include spice/mirrorchop.spice
.include benches/lib/bench.spice
.param rarm = 2.5k
.param imbalance = 5m

* supplies
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}

* bridge, +imbalance then -imbalance (5 mV unless --at imbalance= is given)
vimbalance vd 0 pwl(0 {imbalance} 280u {imbalance} 281u {-imbalance})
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
save v(OUTP) v(OUTN) v(vd) v(AVDD)
tran 20n 380u
wrdata gain.txt v(OUTP,OUTN) v(vd)

* output common mode over the gain windows, in mV from 7/11 of AVDD
let common = (v(OUTP) + v(OUTN)) / 2
meas tran cm_plus avg common from=200u to=280u
meas tran cm_minus avg common from=300u to=380u
meas tran supply avg v(AVDD) from=200u to=380u
let error = (cm_plus - 7 / 11 * supply) * 1000
echo "cm_plus_error_mv = $&error"
let error = (cm_minus - 7 / 11 * supply) * 1000
echo "cm_minus_error_mv = $&error"
.endc
.end
