* =============================================================================
* mloop.spice  signal path of mirrorchop, from bridge to outputs
* =============================================================================
* Choppers, capacitors, virtual-ground bias and OTA, with the bias voltages
* and clock phases as ports. FBP and FBN are the feedback and common-mode
* sense inputs, tied to the outputs above; the small-signal decks break the
* loop there and hold the phases.

.include spice/ota.spice

.subckt mloop AVDD VSS INP INN OUTP OUTN FBP FBN vbp vbn vbpc vbnc vcmo pda pdab
+ ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstv rstvb rstf rstfb

* signal path
xchopin  AVDD VSS INP INN cip cin ip1 ip1b ip2 ip2b chopper_tg
xcaps    cip cin cfp cfn vgp vgn capbank
xvgbias  AVDD VSS vgp vgn cfp cfn vcmi vcmo vbp rstv rstvb rstf rstfb pda pdab
+ vgbias
xota     AVDD VSS vgp vgn OUTP OUTN FBP FBN vbp vbpc vbn vbnc vcmo c1 c1b c2 c2b
+ rstf rstfb pda pdab ota
xchopfb  AVDD VSS FBN FBP cfp cfn fp1 fp1b fp2 fp2b chopper_tg

* wire loads, estimated
cw_vgp   vgp   VSS 30f
cw_vgn   vgn   VSS 30f
cw_cip   cip   VSS 60f
cw_cin   cin   VSS 60f
cw_cfp   cfp   VSS 10f
cw_cfn   cfn   VSS 10f
cw_vcmi  vcmi  VSS 20f

.ends mloop
