* mirrorchop chopper charge injection with the real clock phases
* =============================================================================
* injection.sp  charge per edge of the input chopper and stage-1 switches
* =============================================================================

.param o1_level = 0.8

.include benches/lib/bench.spice

* -----------------------------------------------------------------------------
* Supplies, bias and clocks
* -----------------------------------------------------------------------------

vavdd AVDD 0 {vdd}
xwakeup CHOP_CLK bias_en chop_en rst 0 wakeup
xbias  AVDD 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias
xclock AVDD 0 CHOP_CLK chop_en rst ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b
+ c1 c1b c2 c2b rstv rstvb rstf rstfb clkgen

* -----------------------------------------------------------------------------
* Input chopper between the bridge and Cin
* -----------------------------------------------------------------------------
* The sense sources carry the charge that each edge returns to the bridge.

vimbalance vd 0 0
xbridge   AVDD 0 INPB INNB vd bridge
vsensep   INPB INP 0
vsensen   INNB INN 0
xchin     AVDD 0 INP INN cip cin ip1 ip1b ip2 ip2b chopper_tg
xcaps     cip cin cfp cfn vgp vgn capbank
xvgbias   AVDD 0 vgp vgn cfp cfn vcmi vcmo vbp rstv rstvb rstf rstfb pda pdab
+ vgbias

* The loop holds each virtual ground near vcmi, so here they are held there
* by the bench. vstep adds 1 mV across the stage-1 inputs at 172 us for gm.
vstep step 0 pwl(0 0 172u 0 172.01u 1m)
bvgp  vgp  0 v = v(vcmi) + v(step) / 2
bvgn  vgn  0 v = v(vcmi) - v(step) / 2

* feedback chopper on outputs held at vcmo
boutp outp 0 v = v(vcmo)
boutn outn 0 v = v(vcmo)
xchfb AVDD 0 outn outp cfp cfn fp1 fp1b fp2 fp2b chopper_tg

* -----------------------------------------------------------------------------
* Stage 1 with its outputs held
* -----------------------------------------------------------------------------
* o1p and o1n sit at the stage-2 gate level in the loop, where the Miller
* capacitors make them low-impedance at the edges. The split sinks take vbn,
* which balances the fold as the common-mode loop does.

xstage1 AVDD 0 vgp vgn o1p o1n vbp vbpc vbn vbnc vbn c1 c1b c2 c2b rstf pda
+ stage1
vo1p o1p 0 {o1_level}
vo1n o1n 0 {o1_level}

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
tran 5n 210u
wrdata injection.txt v(cip) v(cin) v(cfp) v(cfn) v(c1) v(c2) i(vsensep) i(vsensen) i(vo1p) i(vo1n)
.endc
.end
