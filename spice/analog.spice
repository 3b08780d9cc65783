* =============================================================================
* analog.spice  analog part of mirrorchop, bias, clocks and signal path
* =============================================================================
* FBP and FBN are the feedback and common-mode sense inputs. The top ties them
* to OUTP and OUTN.

.include spice/mloop.spice

.subckt analog AVDD VSS INP INN OUTP OUTN FBP FBN CHOP_CLK bias_en chop_en rst

* bias and clocks
xbias  AVDD VSS bias_en vbp vbn vbpc vbnc vcmo pda pdab bias
xclock AVDD VSS CHOP_CLK chop_en rst ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b
+ c1 c1b c2 c2b rstv rstvb rstf rstfb clkgen

* Core and the signal path around it. signoff finds a drawn cell's instance
* by a line that ends in the cell's name, so the core's stays on one line.
xcore AVDD VSS INP INN cip cin FBP FBN cfp cfn vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstf pda core
xloop AVDD VSS OUTP OUTN FBP FBN cip cin cfp cfn vgp vgn o1p o1n vcmfb vcmi vbp
+ vbn vcmo pda pdab rstv rstvb rstf rstfb mloop

* wire loads, estimated
cw_vbp   vbp   VSS 80f
cw_vbn   vbn   VSS 80f
cw_vbpc  vbpc  VSS 30f
cw_vbnc  vbnc  VSS 30f
cw_vcmo  vcmo  VSS 40f
cw_pda   pda   VSS 30f
cw_pdab  pdab  VSS 30f
cw_ip1   ip1   VSS 40f
cw_ip1b  ip1b  VSS 40f
cw_ip2   ip2   VSS 40f
cw_ip2b  ip2b  VSS 40f
cw_fp1   fp1   VSS 40f
cw_fp1b  fp1b  VSS 40f
cw_fp2   fp2   VSS 40f
cw_fp2b  fp2b  VSS 40f
cw_c1    c1    VSS 30f
cw_c1b   c1b   VSS 30f
cw_c2    c2    VSS 30f
cw_c2b   c2b   VSS 30f
cw_rstv  rstv  VSS 20f
cw_rstvb rstvb VSS 20f
cw_rstf  rstf  VSS 30f
cw_rstfb rstfb VSS 30f

.ends analog
