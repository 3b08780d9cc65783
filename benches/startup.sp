mirrorchop bias start-up after supply ramp and after enable
* =============================================================================
* startup.sp  bias start-up time, supply ramp and enable
* =============================================================================

.param tramp = 10u
.param tup   = 1u
.param toff  = 120u
.param ton   = 160u

* -----------------------------------------------------------------------------
* Supplies and enable
* -----------------------------------------------------------------------------
* bias_en follows the DVDD ramp through 1 kOhm, drops at toff and is
* released again at ton, with 1 ns edges.

vavdd avdd 0 pwl(0 0 {tup} 0 {tup+tramp} {vdd})
ven   en_drive 0 pwl(0 0 {tup} 0 {tup+tramp} {dvdd} {toff} {dvdd} {toff+1n} 0 {ton} 0 {ton+1n} {dvdd})
ren   en_drive bias_en 1k

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

xbias avdd 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* Gate loads as kit devices in inversion (drain and source on their rail).

xlvbp  avdd vbp  avdd avdd sky130_fd_pr__pfet_01v8 W=60 L=8 nf=30 ad=8.7 as=8.7 pd=78 ps=78
xlvbn  0    vbn  0    0    sky130_fd_pr__nfet_01v8 W=40 L=20 nf=16 ad=11.6 as=11.6 pd=56 ps=56
xlvbpc avdd vbpc avdd avdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlvbnc 0    vbnc 0    0    sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlvcmo vcmo 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1
xlpda  pda  0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xlpdab pdab 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* -----------------------------------------------------------------------------
* Unit current probes
* -----------------------------------------------------------------------------
* Both probes drain into a 0 V source held at AVDD/2.

emid  mid 0 avdd 0 0.5
xpu   dpu vbp avdd avdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpu   dpu mid 0
xnu   dnu vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vnu   mid dnu 0

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save vpu#branch vnu#branch
tran 10n 261u 0 20n
wrdata startup.txt i(vpu) i(vnu)
.endc
.end
