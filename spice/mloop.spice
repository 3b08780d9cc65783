* =============================================================================
* mloop.spice  signal path of mirrorchop around the drawn core
* =============================================================================
* Capacitors, virtual-ground bias, stage 2 and the common-mode loop. The core
* (both choppers and stage 1) is placed beside this subcircuit, at the same
* level, so that a deck can hold nets inside the core by their schematic
* names. FBP and FBN are the feedback and common-mode sense inputs, tied to
* the outputs above; the small-signal decks break the loop there.

.subckt mloop AVDD VSS OUTP OUTN FBP FBN cip cin cfp cfn vgp vgn o1p o1n vcmfb
+ vcmi vbp vbn vcmo pda pdab rstv rstvb rstf rstfb

xcaps    cip cin cfp cfn vgp vgn capbank
xvgbias  AVDD VSS vgp vgn cfp cfn vcmi vcmo vbp rstv rstvb rstf rstfb pda pdab
+ vgbias
xstage2  AVDD VSS o1p o1n OUTP OUTN vbp rstf rstfb pda stage2
xcmfb    AVDD VSS FBP FBN vcmo vcmfb vbn pda pdab cmfb_dda

* Wire loads, estimated. The nets that end on the core's ports get their
* capacitance from the core's extraction, so only vcmi keeps an estimate.
cw_vcmi  vcmi  VSS 20f

.ends mloop
