* =============================================================================
* ota.spice  chopped two-stage fully differential OTA
* =============================================================================
* senp and senn are the common-mode sense inputs. The top ties them to the
* outputs; the stability bench breaks the loop there.

.subckt ota AVDD VSS vgp vgn outp outn senp senn vbp vbpc vbn vbnc vcmo
+ c1 c1b c2 c2b rstf rstfb pda pdab

* stages
xstage1 AVDD VSS vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb c1 c1b c2 c2b rstf
+ pda stage1
xstage2 AVDD VSS o1p o1n outp outn vbp rstf rstfb pda stage2
xcmfb   AVDD VSS senp senn vcmo vcmfb vbn pda pdab cmfb_dda

* wire loads, estimated
cw_o1p   o1p   VSS 10f
cw_o1n   o1n   VSS 10f
cw_vcmfb vcmfb VSS 20f

.ends ota
