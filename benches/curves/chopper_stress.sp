chopper_stress: drain-source voltage of the bootstrap cascodes, clocked
* =============================================================================
* chopper_stress.sp  MGC stress of chopper_tg at a fixed input level
* =============================================================================
* Both inputs sit at level x AVDD, and ya and yb drive 6.4 pF into a held
* virtual ground. The phases run at 50 kHz with 100 ns of non-overlap and
* 2 ns edges, each through 100 Ohm like a clkgen driver.

.param level = 0.5
.param half  = 10u
.param gap   = 100n
.param edge  = 2n

vavdd AVDD 0 {vdd}
vvss  VSS  0 0

* phase 1 high from gap to half, phase 2 high from half + gap to 2 half
vp1  p1s  0 pulse(0 {vdd} {gap} {edge} {edge} {half - gap - edge} {2 * half})
vp1b p1bs 0 pulse({vdd} 0 {gap} {edge} {edge} {half - gap - edge} {2 * half})
vp2  p2s  0 pulse(0 {vdd} {half + gap} {edge} {edge} {half - gap - edge} {2 * half})
vp2b p2bs 0 pulse({vdd} 0 {half + gap} {edge} {edge} {half - gap - edge} {2 * half})
rp1  p1s  p1  100
rp1b p1bs p1b 100
rp2  p2s  p2  100
rp2b p2bs p2b 100

* inputs behind the bridge resistance, plates into a held virtual ground
vin  source 0 {level * vdd}
ra   source a 2.5k
rb   source b 2.5k
vvg  vg 0 {0.2}
cya  ya vg 6.4p
cyb  yb vg 6.4p

xdut AVDD VSS a b ya yb p1 p1b p2 p2b chopper_tg

.options method=gear
.save v(xdut.gate1) v(xdut.stack1) v(xdut.gate2) v(xdut.stack2)
+ v(xdut.gate3) v(xdut.stack3) v(xdut.gate4) v(xdut.stack4)
.tran 5n 80u

.control
run
let vds1 = v(xdut.gate1) - v(xdut.stack1)
let vds2 = v(xdut.gate2) - v(xdut.stack2)
let vds3 = v(xdut.gate3) - v(xdut.stack3)
let vds4 = v(xdut.gate4) - v(xdut.stack4)

* third and fourth periods, settled and at the edges
meas tran peak1 max vds1 from=40u to=80u
meas tran peak2 max vds2 from=40u to=80u
meas tran peak3 max vds3 from=40u to=80u
meas tran peak4 max vds4 from=40u to=80u
meas tran settled1 find vds1 at=49.9u
meas tran settled3 find vds3 at=59.9u
let mgc_peak = max(max(peak1, peak2), max(peak3, peak4))
let mgc_settled = max(settled1, settled3)
print mgc_peak mgc_settled
.endc
.end
