* common-mode feedback amplifier against differential output swing
* =============================================================================
* dda_sweep.sp  vcmfb and the sensed common mode over +-0.8 V differential
* =============================================================================
* The sweep starts from the loop's own common mode: the held signal path,
* with its virtual grounds at vcmi for DC, gives the output common mode and
* the folding-node level, and a copy of the CMFB amplifier with the split
* sinks as its load is then swept about that point. An ideal amplifier keeps
* vcmfb constant; any change is common-mode error from the pairs'
* nonlinearity, referred back to the output through the slope of vcmfb
* against a common-mode step.

.include spice/mloop.spice
.include benches/lib/bench.spice
.include benches/lib/held_boost.spice
.include benches/lib/held_vg.spice

* supplies, bias and a balanced bridge
vavdd AVDD 0 {vdd}
vbiasen bias_level 0 {dvdd}
rbiasen bias_level bias_en 1k
xbias AVDD 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias
vimbalance vd 0 0
xbridge AVDD 0 INP INN vd bridge

* held loop that sets the operating point
xheld AVDD 0 ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstv rstvb rstf rstfb
+ held
xcore AVDD 0 INP INN cip cin FBP FBN cfp cfn vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstf pda core
xdut AVDD 0 OUTP OUTN FBP FBN cip cin cfp cfn vgp vgn o1p o1n vcmfb vcmi vbp vbn
+ vcmo pda pdab rstv rstvb rstf rstfb mloop
vfbp FBP OUTP 0
vfbn FBN OUTN 0
cloadp OUTP 0 5p
cloadn OUTN 0 5p

* amplifier copy: sensed common mode c, differential d
vcm cm 0 {0.64 * vdd}
vdiff d 0 0
bplus  senp 0 v = v(cm) + v(d)/2
bminus senn 0 v = v(cm) - v(d)/2
xdda AVDD 0 senp senn vcmo vcmfbs vbn pda pdab cmfb_dda

* stage-1 split sinks as the load of vcmfbs
xsinkp fps vcmfbs 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16
xsinkn fns vcmfbs 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16
vfp fps 0 0.35
vfn fns 0 0.35

.control
set wr_singlescale
set wr_vecnames

* the loop's common mode and folding-node level, kept in variables because
* each analysis makes a new plot
op
let level = (v(OUTP) + v(OUTN)) / 2
set cm_loop = $&level
let level = v(xcore.xstage1.fp)
set fp_loop = $&level
let level = v(vcmfb)
set vcmfb_loop = $&level
let level = v(vcmo)
set vcmo_op = $&level
alter vcm dc = $cm_loop
alter vfp dc = $fp_loop
alter vfn dc = $fp_loop
op
let level = v(vcmfbs)
set vcmfb_zero = $&level
let level = $cm_loop + 0.01
alter vcm dc = $&level
op
let level = (v(vcmfbs) - $vcmfb_zero) / 0.01
set slope = $&level
alter vcm dc = $cm_loop

* differential sweep
dc vdiff -0.8 0.8 0.02
let error_mv = (v(vcmfbs) - $vcmfb_zero) / $slope * 1000
wrdata dda_sweep.txt error_mv v(vcmfbs)
meas dc cm_error_at_0p4_mv find error_mv at=0.4
meas dc cm_error_at_m0p4_mv find error_mv at=-0.4
meas dc cm_error_at_0p6_mv find error_mv at=0.6
meas dc cm_error_at_m0p6_mv find error_mv at=-0.6
echo "vcmo_v = $vcmo_op"
echo "cm_loop_v = $cm_loop"
echo "vcmfb_loop_v = $vcmfb_loop"
echo "vcmfb_copy_v = $vcmfb_zero"
echo "slope_vv = $slope"
.endc
.end
