* mirrorchop chopper injection of the core with the real clock phases
* =============================================================================
* injection.sp  model block run, offsets of the input chopper and stage-1 switches
* =============================================================================
* The model runs this deck without mismatch and again with one device of each
* chopper moved by a gate step, so that the spread of each injection term is
* the change per volt times the kit's threshold sigma. The netlist is a copy
* in which those devices have their gate behind a source of a step_ parameter.
* The stepped runs stop after the first measured period and take gm from the
* run without steps.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/lib/bench.spice
.param step_n = 0
.param step_p = 0
.param step_mbd = 0
.param step_mgd = 0
.param step_mpu = 0
.param step_pair = 0

* supplies, bias and clocks, duty exactly 50%, reset released on the 30 us
* edge because the bench holds the virtual grounds
vavdd AVDD 0 {vdd}
xwakeup CHOP_CLK bias_en chop_en rst 0 wakeup release=30.001u
xbias  AVDD 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias
xclock AVDD 0 CHOP_CLK chop_en rst ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b
+ c1 c1b c2 c2b rstv rstvb rstf rstfb clkgen

* bridge, with sense sources for the charge that each edge returns
vimbalance vd 0 0
xbridge AVDD 0 INPB INNB vd bridge
vsensep INPB INP 0
vsensen INNB INN 0

* Virtual grounds at vcmi, outputs at vcmo, stage-1 outputs at the stage-2
* gate level, as in the injection curve bench. vstep adds 1 mV across the
* stage-1 inputs at 92 us for gm.
xcore AVDD 0 INP INN cip cin FBP FBN cfp cfn vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstf pda core
xcaps   cip cin cfp cfn vgp vgn capbank
xvgbias AVDD 0 vgp vgn cfp cfn vcmi vcmo vbp rstv rstvb rstf rstfb pda pdab vgbias
vstep step 0 pwl(0 0 92u 0 92.01u 1m)
bvgp  vgp  0 v = v(vcmi) + v(step) / 2
bvgn  vgn  0 v = v(vcmi) - v(step) / 2
bfbp  FBP  0 v = v(vcmo)
bfbn  FBN  0 v = v(vcmo)
vcmfb vcmfb vbn 0
vo1p o1p 0 0.8
vo1n o1n 0 0.8

* wire loads, estimated as in the analog part
cw_vbp   vbp   0 80f
cw_vbn   vbn   0 80f
cw_vbpc  vbpc  0 30f
cw_vbnc  vbnc  0 30f
cw_vcmo  vcmo  0 40f
cw_vcmi  vcmi  0 20f
cw_ip1   ip1   0 40f
cw_ip1b  ip1b  0 40f
cw_ip2   ip2   0 40f
cw_ip2b  ip2b  0 40f
cw_fp1   fp1   0 40f
cw_fp1b  fp1b  0 40f
cw_fp2   fp2   0 40f
cw_fp2b  fp2b  0 40f
cw_c1    c1    0 30f
cw_c1b   c1b   0 30f
cw_c2    c2    0 30f
cw_c2b   c2b   0 30f
cw_rstv  rstv  0 20f
cw_rstvb rstvb 0 20f
cw_rstf  rstf  0 30f
cw_rstfb rstfb 0 30f

.control
set wr_singlescale
set wr_vecnames
save v(cip) v(cin) v(cfp) v(cfn) v(c1) v(c2) i(vsensep) i(vsensen) i(vo1p) i(vo1n)
+ v(ip1) v(ip2) v(fp1) v(fp2)
tran 20n 130u
wrdata injection.txt v(cip) v(cin) v(cfp) v(cfn) v(c1) v(c2) i(vsensep) i(vsensen) i(vo1p) i(vo1n)
+ v(ip1) v(ip2) v(fp1) v(fp2)
.endc
.end
