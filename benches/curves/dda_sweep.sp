* common-mode feedback amplifier against differential output swing
* =============================================================================
* dda_sweep.sp  vcmfb and the sensed common mode over +-0.4 V differential
* =============================================================================
* The outputs sit at vcmo plus and minus half the sweep. An ideal amplifier
* keeps vcmfb constant; any change is common-mode error from the pairs'
* nonlinearity, referred back to the output through the slope of vcmfb
* against a common-mode step.

.param vcmo_level = {0.64 * vdd}
vavdd AVDD 0 {vdd}
xbias AVDD 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias
vbiasen bias_en 0 {vdd}

* the sense inputs: common mode c, differential d
vcm cm 0 {vcmo_level}
vdiff d 0 0
bplus  outp 0 v = v(cm) + v(d)/2
bminus outn 0 v = v(cm) - v(d)/2
xdda AVDD 0 outp outn vcmo vcmfb vbn pda pdab cmfb_dda

* stage-1 split sinks as the load of vcmfb
xsinkp fp vcmfb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2
xsinkn fn vcmfb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2
vfp fp 0 0.35
vfn fn 0 0.35

.control
set wr_singlescale
set wr_vecnames

* reference levels, kept in variables because each analysis makes a new plot
op
let level = v(vcmo)
set vcmo_op = $&level
alter vcm dc = $vcmo_op
op
let level = v(vcmfb)
set vcmfb_zero = $&level
let level = $vcmo_op + 0.01
alter vcm dc = $&level
op
let level = (v(vcmfb) - $vcmfb_zero) / 0.01
set slope = $&level
alter vcm dc = $vcmo_op

* differential sweep
dc vdiff -0.8 0.8 0.02
let error_mv = (v(vcmfb) - $vcmfb_zero) / $slope * 1000
wrdata dda_sweep.txt error_mv v(vcmfb)
meas dc cm_error_at_0p4_mv find error_mv at=0.4
meas dc cm_error_at_m0p4_mv find error_mv at=-0.4
echo "vcmo_v = $vcmo_op"
echo "slope_vv = $slope"
.endc
.end
