* mirrorchop virtual grounds at the chop edges after the loop has settled
* =============================================================================
* vg_edges.sp  excursion of vgp, vgn and the pair's tail at each chop edge
* =============================================================================

.param imbalance = 1m

.include spice/mloop.spice
.include benches/lib/bench.spice

* supplies, the bridge and the bench-driven wake-up
vavdd AVDD 0 {vdd}
vimbalance vd 0 {imbalance}
xbridge AVDD 0 INP INN vd bridge
xwakeup CHOP_CLK bias_en chop_en rst 0 wakeup

* -----------------------------------------------------------------------------
* Analog part, as in spice/analog.spice
* -----------------------------------------------------------------------------
* Laid out flat so that the virtual grounds are nets of the deck and the
* pair's tail and drains are reached through the core's instance.

xbias  AVDD 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias
xclock AVDD 0 CHOP_CLK chop_en rst ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b
+ c1 c1b c2 c2b rstv rstvb rstf rstfb clkgen
xcore AVDD 0 INP INN cip cin OUTP OUTN cfp cfn vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstf pda core
xloop AVDD 0 OUTP OUTN OUTP OUTN cip cin cfp cfn vgp vgn o1p o1n vcmfb vcmi vbp
+ vbn vcmo pda pdab rstv rstvb rstf rstfb mloop

cw_vbp   vbp   0 80f
cw_vbn   vbn   0 80f
cw_vbpc  vbpc  0 30f
cw_vbnc  vbnc  0 30f
cw_vcmo  vcmo  0 40f
cw_pda   pda   0 30f
cw_pdab  pdab  0 30f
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

* loads
cloadp OUTP 0 5p
cloadn OUTN 0 5p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* rst falls at 70 us, and the edges of the last two periods (130 us to
* 172 us) are measured. The 1 ns ceiling on the step keeps a 40 ns
* excursion resolved between the edges that ngspice refines on its own.

.control
set wr_singlescale
set wr_vecnames
save v(CHOP_CLK) v(vgp) v(vgn) v(xcore.xstage1.tail) v(xcore.xstage1.dp)
+ v(xcore.xstage1.dn)
tran 20n 172u 0 20n
wrdata vg_edges.txt v(CHOP_CLK) v(vgp) v(vgn) v(xcore.xstage1.tail)
+ v(xcore.xstage1.dp) v(xcore.xstage1.dn)
.endc
.end
