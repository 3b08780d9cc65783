* =============================================================================
* mloop.spice  signal path of mirrorchop, from bridge to outputs
* =============================================================================
* The drawn core holds both choppers and stage 1. FBP and FBN are the feedback
* and common-mode sense inputs, tied to the outputs above; the small-signal
* decks break the loop there and hold the phases.

.subckt mloop AVDD VSS INP INN OUTP OUTN FBP FBN vbp vbn vbpc vbnc vcmo pda pdab
+ ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstv rstvb rstf rstfb

* core: input chopper, feedback chopper, stage 1
xcore    AVDD VSS INP INN cip cin FBP FBN cfp cfn vgp vgn o1p o1n vbp vbpc vbn
+ vbnc vcmfb ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstf pda core

* capacitors, virtual-ground bias, stage 2 and common-mode loop
xcaps    cip cin cfp cfn vgp vgn capbank
xvgbias  AVDD VSS vgp vgn cfp cfn vcmi vcmo vbp rstv rstvb rstf rstfb pda pdab
+ vgbias
xstage2  AVDD VSS o1p o1n OUTP OUTN vbp rstf rstfb pda stage2
xcmfb    AVDD VSS FBP FBN vcmo vcmfb vbn pda cmfb_dda

* Wire loads, estimated. The nets that end on the core's ports get their
* capacitance from the core's extraction, so only vcmi keeps an estimate.
cw_vcmi  vcmi  VSS 20f

.ends mloop
