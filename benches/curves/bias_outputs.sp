mirrorchop bias outputs, unit currents and supply current
* =============================================================================
* bias_outputs.sp  bias levels, unit currents, supply and park current
* =============================================================================

.param tup   = 1u
.param tramp = 10u
.param toff  = 100u
.param tend  = 200u

* -----------------------------------------------------------------------------
* Supplies and enable
* -----------------------------------------------------------------------------

vavdd avdd 0 pwl(0 0 {tup} 0 {tup+tramp} {vdd})
vcell avdd avdd_bias 0
ven   en_drive 0 pwl(0 0 {tup} 0 {tup+tramp} {dvdd} {toff} {dvdd} {toff+1n} 0)
ren   en_drive bias_en 1k

* -----------------------------------------------------------------------------
* Device under test and loads
* -----------------------------------------------------------------------------

xbias avdd_bias 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias

xlvbp  avdd vbp  avdd avdd sky130_fd_pr__pfet_01v8 W=60 L=8 nf=30 ad=8.7 as=8.7 pd=78 ps=78
xlvbn  0    vbn  0    0    sky130_fd_pr__nfet_01v8 W=40 L=20 nf=16 ad=11.6 as=11.6 pd=56 ps=56
xlvcmo vcmo 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1
xlpda  pda  0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xlpdab pdab 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* -----------------------------------------------------------------------------
* Unit probes and cascode replicas
* -----------------------------------------------------------------------------
* Each cascode is a copy of the stage-1 one at its real current, one unit
* source (PMOS side) or one vbn unit (NMOS side), and drains into AVDD/2.

emid  mid 0 avdd 0 0.5
xpu   dpu vbp avdd avdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpu   dpu mid 0
xnu   dnu vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vnu   mid dnu 0

xps1  spc vbp avdd avdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1  dpc vbpc spc avdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpc2  avdd vbpc avdd avdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
vpc   dpc mid 0

xnc1  dnc vbnc snc 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnc2  0 vbnc 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xns   snc vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vnc   mid dnc 0

.option method=gear
.csparam tset = {toff - 10u}
.csparam toff = {toff}
.csparam tpd  = {tend - 20u}
.csparam tend = {tend}

.control
save vpu#branch vnu#branch vcell#branch vavdd#branch avdd vbp vbn vbpc vbnc vcmo spc snc
tran 10n $&tend 0 50n

* ---------------------------------------------------------------------------
* Levels with the bias running
* ---------------------------------------------------------------------------

let pdrop = v(avdd) - v(spc)
meas tran vbp_v       avg v(vbp)              from=$&tset to=$&toff
meas tran vbn_v       avg v(vbn)              from=$&tset to=$&toff
meas tran vbpc_v      avg v(vbpc)             from=$&tset to=$&toff
meas tran vbnc_v      avg v(vbnc)             from=$&tset to=$&toff
meas tran vcmo_v      avg v(vcmo)             from=$&tset to=$&toff
meas tran avdd_v      avg v(avdd)             from=$&tset to=$&toff
meas tran unit_p_a    avg i(vpu)              from=$&tset to=$&toff
meas tran unit_n_a    avg i(vnu)              from=$&tset to=$&toff
meas tran casc_p_drop avg pdrop              from=$&tset to=$&toff
meas tran casc_n_src  avg v(snc)              from=$&tset to=$&toff
meas tran idd_a       avg i(vcell)            from=$&tset to=$&toff

* ---------------------------------------------------------------------------
* Park levels and current in power-down
* ---------------------------------------------------------------------------

meas tran pd_vbp  find v(vbp)  at=$&tend
meas tran pd_vbn  find v(vbn)  at=$&tend
meas tran pd_vbpc find v(vbpc) at=$&tend
meas tran pd_vbnc find v(vbnc) at=$&tend
meas tran pd_vcmo find v(vcmo) at=$&tend
meas tran ipd_a   avg i(vcell) from=$&tpd to=$&tend

let unit_p_ua   = unit_p_a * 1e6
let unit_n_ua   = unit_n_a * 1e6
let vcmo_ratio  = vcmo_v / avdd_v
let idd_ua      = idd_a * 1e6
let ipd_na      = ipd_a * 1e9
print vbp_v vbn_v vbpc_v vbnc_v vcmo_v vcmo_ratio unit_p_ua unit_n_ua casc_p_drop casc_n_src idd_ua
print pd_vbp pd_vbn pd_vbpc pd_vbnc pd_vcmo ipd_na
.endc
.end
