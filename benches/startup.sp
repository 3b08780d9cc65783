mirrorchop bias start-up after supply ramp and after enable
* =============================================================================
* startup.sp  bias start-up inside the analog part, ramp and enable
* =============================================================================

.include spice/analog.spice
.include benches/lib/bench.spice

.param tramp = 10u
.param tup   = 1u
.param toff  = 120u
.param ton   = 160u

* -----------------------------------------------------------------------------
* Supplies, enable and held controls
* -----------------------------------------------------------------------------
* bias_en follows the DVDD ramp through 1 kOhm, drops at toff and is
* released again at ton, with 1 ns edges. rst follows the ramp and stays
* high, and the clock and chop_en stay low, so nothing chops.

vavdd avdd 0 pwl(0 0 {tup} 0 {tup+tramp} {vdd})
ven   en_drive 0 pwl(0 0 {tup} 0 {tup+tramp} {dvdd} {toff} {dvdd} {toff+1n} 0 {ton} 0 {ton+1n} {dvdd})
ren   en_drive bias_en 1k
vrst  rst_drive 0 pwl(0 0 {tup} 0 {tup+tramp} {dvdd})
rrst  rst_drive rst 1k
rclk  CHOP_CLK 0 1k
rchop chop_en 0 1k

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
* The bias cell in the analog part, loaded by every block that it biases and
* parks, with the core, a balanced bridge and the 5 pF output loads.

vimbalance vd 0 0
xbridge avdd 0 INP INN vd bridge
xana avdd 0 INP INN OUTP OUTN OUTP OUTN CHOP_CLK bias_en chop_en rst analog
cloadp OUTP 0 5p
cloadn OUTN 0 5p

* -----------------------------------------------------------------------------
* Unit current probes
* -----------------------------------------------------------------------------
* Both probes drain into a 0 V source held at AVDD/2. Their gates sit on the
* bias lines inside the analog part by the flattened net names.

emid  mid 0 avdd 0 0.5
xpu   dpu xana.vbp avdd avdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpu   dpu mid 0
xnu   dnu xana.vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vnu   mid dnu 0

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save vpu#branch vnu#branch
tran 10n 261u 0 50n
wrdata startup.txt i(vpu) i(vnu)
.endc
.end
