mirrorchop vgbias pseudo-resistor, vg offset, vcmi and tail headroom
* =============================================================================
* vgbias_pseudo.sp  pseudo-resistor value, vg offset and vcmi margin
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, bias and device under test
* -----------------------------------------------------------------------------
* vgp floats with its reset switch open, so its distance from vcmi is the
* leakage times the pseudo-resistance. vgn is driven at vcmi with a small AC
* signal to read the resistance itself. The Cf-plate switches are closed.

vavdd avdd 0 {vdd}
vcell avdd avdd_vg 0
ven   en_drive 0 {dvdd}
rens  en_drive bias_en 1k

xbias avdd 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias
xvg   avdd_vg 0 vgp vgn cfp cfn vcmi vcmo vbp rstv rstvb rstf rstfb pda pdab vgbias

vrstv  rstv  0 0
vrstvb rstvb 0 {vdd}
vrstf  rstf  0 {vdd}
vrstfb rstfb 0 0

evx   vx 0 vcmi 0 1
vgn   vgn vx dc 0 ac 1
vcfp  cfp cfx dc 0 ac 1
ecf   cfx 0 vcmo 0 1
vcfn  cfn vcmo 0

* -----------------------------------------------------------------------------
* Stage-1 tail and input pair at vcmi
* -----------------------------------------------------------------------------
* Twelve-finger tail of unit width per finger, pair drains at the folding level.

xtl  tl vbp avdd avdd sky130_fd_pr__pfet_01v8 W=24 L=8 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xip1 fold vcmi tl tl sky130_fd_pr__pfet_01v8 W=96 L=1.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xip2 fold vcmi tl tl sky130_fd_pr__pfet_01v8 W=96 L=1.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
vfold fold 0 0.35

.option gmin=1e-18 abstol=1e-18
.control
op
let vcmi_v      = v(vcmi)
let vg_offset   = v(vcmi) - v(vgp)
let vg_offset_mv = vg_offset * 1e3
let tail_vsd    = v(avdd) - v(tl)
let tail_vdsat  = @m.xtl.msky130_fd_pr__pfet_01v8[vdsat]
let tail_margin = tail_vsd - tail_vdsat
print vcmi_v vg_offset_mv tail_vsd tail_vdsat tail_margin

ac lin 1 0.1 0.1
let rps        = real((v(vgn) - v(vcmi)) / (-i(vgn)))
let rps_gohm   = rps / 1e9
let ron_cf     = real((v(cfp) - v(vcmo)) / (-i(vcfp)))
let ron_cf_kohm = ron_cf / 1e3
print rps_gohm ron_cf_kohm

tran 10n 10u
meas tran idd_a avg i(vcell) from=5u to=10u
let idd_ua = idd_a * 1e6
print idd_ua
.endc
.end
