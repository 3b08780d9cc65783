* mirrorchop offset ripple with the virtual grounds drained by the bench
* =============================================================================
* settled_ripple.sp  ripple and gain after the virtual-ground charge is gone
* =============================================================================

.param rdrain   = 1e16
.param t_switch = 170u
.param vdrain   = 0

.include spice/mloop.spice
.include benches/lib/bench.spice

* supplies and the bridge, +5 mV and then -5 mV from t_switch
vavdd AVDD 0 {vdd}
vimbalance vd 0 pwl(0 5m {t_switch} 5m {t_switch + 1u} -5m)
xbridge AVDD 0 INP INN vd bridge
xwakeup CHOP_CLK bias_en chop_en rst 0 wakeup

* -----------------------------------------------------------------------------
* Analog part, as in spice/analog.spice
* -----------------------------------------------------------------------------
* The analog subcircuit is laid out flat here so that the virtual grounds and
* vcmi are nets of the deck.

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
* Drain of the virtual-ground charge
* -----------------------------------------------------------------------------
* In parallel with the pseudo-resistors. Open in the first run, which is
* loop.sp after the reset release, and 1.5 MOhm in the second, which brings
* the virtual-ground charge to its settled level within 300 us.

* vdrain moves the level that the drain settles the virtual grounds to, so
* that a part without mismatch settles as one with an offset of vdrain.
bdrainp drainp 0 v = v(vcmi) + {vdrain} / 2
bdrainn drainn 0 v = v(vcmi) - {vdrain} / 2
rdrainp vgp drainp {rdrain}
rdrainn vgn drainn {rdrain}

.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(vd) v(vgp) v(vgn) v(vcmo)

* right after the reset release
tran 20n 270u
wrdata released.txt v(OUTP,OUTN) v(OUTP) v(OUTN) v(vcmo) v(vd) v(vgp,vgn)

* with the virtual-ground charge drained
alterparam rdrain = 1.5meg
alterparam t_switch = 450u
reset
tran 20n 550u
wrdata settled.txt v(OUTP,OUTN) v(OUTP) v(OUTN) v(vcmo) v(vd) v(vgp,vgn)
.endc
.end
