chopper_stress: terminal voltages of one chopper_tg switch, clocked
* =============================================================================
* chopper_stress.sp  device stress of chopper_tg at a fixed input level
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
.save v(AVDD) v(VSS) v(a) v(ya) v(p1) v(p1b)
+ v(xdut.gate1) v(xdut.top1) v(xdut.bottom1) v(xdut.pgate1) v(xdut.stack1) v(xdut.cascode1)
* The stack under the gate falls within a few hundred picoseconds of the
* turn-off edge, and a 5 ns step read MGC's peak up to 0.24 V low there.
.tran 5n 80u 0 0.1n

* Switch 1 conducts in phase 1 and is off in phase 2. tools/stress.py takes
* every pair of its devices' terminals from this record and the netlist.
.control
set wr_singlescale
set wr_vecnames
run
wrdata chopper_stress.txt v(AVDD) v(VSS) v(a) v(ya) v(p1) v(p1b)
+ v(xdut.gate1) v(xdut.top1) v(xdut.bottom1) v(xdut.pgate1) v(xdut.stack1) v(xdut.cascode1)
.endc
.end
