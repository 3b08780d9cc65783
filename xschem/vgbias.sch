v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
vgbias.sch  virtual-ground bias, pseudo-resistors and reset switches
=============================================================} -200 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -200 -850 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 -830 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -810 0 0 {name=p3 lab=vgp}
C {iopin.sym} -200 -790 0 0 {name=p4 lab=vgn}
C {iopin.sym} -200 -770 0 0 {name=p5 lab=cfp}
C {iopin.sym} -200 -750 0 0 {name=p6 lab=cfn}
C {opin.sym} -200 -730 0 0 {name=p7 lab=vcmi}
C {ipin.sym} -200 -710 0 0 {name=p8 lab=vcmo}
C {ipin.sym} -200 -690 0 0 {name=p9 lab=vbp}
C {ipin.sym} -200 -670 0 0 {name=p10 lab=rstv}
C {ipin.sym} -200 -650 0 0 {name=p11 lab=rstvb}
C {ipin.sym} -200 -630 0 0 {name=p12 lab=rstf}
C {ipin.sym} -200 -610 0 0 {name=p13 lab=rstfb}
C {ipin.sym} -200 -590 0 0 {name=p14 lab=pda}
C {ipin.sym} -200 -570 0 0 {name=p15 lab=pdab}
T {rstvb and pdab are not used by this cut} -200 -530 0 0 0.2 0.2 {}
T {------------------------------------------ vcmi replica} 0 -700 0 0 0.3 0.3 {}
T {one unit of the stage-1 tail, 1 uA} -40 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MT L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=lMT_S lab=AVDD}
C {lab_pin.sym} -20 -600 0 0 {name=lMT_G lab=vbp}
C {lab_pin.sym} 20 -570 0 1 {name=lMT_D lab=tail}
C {lab_pin.sym} 20 -600 0 1 {name=lMT_B lab=AVDD}
T {input device at 1/4 width and 1/4 current, body on its source} 360 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MR L=1.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=lMR_S lab=tail}
C {lab_pin.sym} 380 -600 0 0 {name=lMR_G lab=vcmi}
C {lab_pin.sym} 420 -570 0 1 {name=lMR_D lab=vcmi}
C {lab_pin.sym} 420 -600 0 1 {name=lMR_B lab=tail}
T {about 66 kOhm, vcmi near 0.2 V at tt and 0.14 V at ss_cold} 760 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -600 0 0 {name=RV W=0.35 L=204 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -630 0 1 {name=lRV_P lab=vcmi}
C {lab_pin.sym} 800 -570 0 1 {name=lRV_M lab=VSS}
C {lab_pin.sym} 780 -600 0 0 {name=lRV_B lab=VSS}
T {parks vcmi at VSS} 1160 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=MK L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=lMK_D lab=vcmi}
C {lab_pin.sym} 1180 -600 0 0 {name=lMK_G lab=pda}
C {lab_pin.sym} 1220 -570 0 1 {name=lMK_S lab=VSS}
C {lab_pin.sym} 1220 -600 0 1 {name=lMK_B lab=VSS}
T {------------------------------------------ pseudo-resistors} 0 -400 0 0 0.3 0.3 {}
T {L=0.3 puts R near 2e10 at ff_hot, about 100 times the switch leakage limit} -40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPA1 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=lMPA1_S lab=wellp}
C {lab_pin.sym} -20 -300 0 0 {name=lMPA1_G lab=vcmi}
C {lab_pin.sym} 20 -270 0 1 {name=lMPA1_D lab=vcmi}
C {lab_pin.sym} 20 -300 0 1 {name=lMPA1_B lab=wellp}
T {mirror of MPA1 on the vgp side} 360 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPB1 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=lMPB1_S lab=wellp}
C {lab_pin.sym} 380 -300 0 0 {name=lMPB1_G lab=vgp}
C {lab_pin.sym} 420 -270 0 1 {name=lMPB1_D lab=vgp}
C {lab_pin.sym} 420 -300 0 1 {name=lMPB1_B lab=wellp}
T {matched to MPA1} 760 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPA2 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=lMPA2_S lab=welln}
C {lab_pin.sym} 780 -300 0 0 {name=lMPA2_G lab=vcmi}
C {lab_pin.sym} 820 -270 0 1 {name=lMPA2_D lab=vcmi}
C {lab_pin.sym} 820 -300 0 1 {name=lMPA2_B lab=welln}
T {matched to MPB1} 1160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPB2 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=lMPB2_S lab=welln}
C {lab_pin.sym} 1180 -300 0 0 {name=lMPB2_G lab=vgn}
C {lab_pin.sym} 1220 -270 0 1 {name=lMPB2_D lab=vgn}
C {lab_pin.sym} 1220 -300 0 1 {name=lMPB2_B lab=welln}
T {------------------------------------------ reset switches} 0 -100 0 0 0.3 0.3 {}
T {minimum NMOS, its drain junction is the main vg leakage} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MRP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMRP_D lab=vgp}
C {lab_pin.sym} -20 0 0 0 {name=lMRP_G lab=rstv}
C {lab_pin.sym} 20 30 0 1 {name=lMRP_S lab=vcmi}
C {lab_pin.sym} 20 0 0 1 {name=lMRP_B lab=VSS}
T {matched to MRP} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMRN_D lab=vgn}
C {lab_pin.sym} 380 0 0 0 {name=lMRN_G lab=rstv}
C {lab_pin.sym} 420 30 0 1 {name=lMRN_S lab=vcmi}
C {lab_pin.sym} 420 0 0 1 {name=lMRN_B lab=VSS}
T {weak near vcmo, Ron about 0.2 MOhm at ss_cold is enough for 200 fF} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MFPN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lMFPN_D lab=cfp}
C {lab_pin.sym} 780 0 0 0 {name=lMFPN_G lab=rstf}
C {lab_pin.sym} 820 30 0 1 {name=lMFPN_S lab=vcmo}
C {lab_pin.sym} 820 0 0 1 {name=lMFPN_B lab=VSS}
T {carries most of the current near vcmo} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MFPP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMFPP_S lab=vcmo}
C {lab_pin.sym} 1180 0 0 0 {name=lMFPP_G lab=rstfb}
C {lab_pin.sym} 1220 30 0 1 {name=lMFPP_D lab=cfp}
C {lab_pin.sym} 1220 0 0 1 {name=lMFPP_B lab=AVDD}
T {matched to MFPN} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MFNN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=lMFNN_D lab=cfn}
C {lab_pin.sym} 780 300 0 0 {name=lMFNN_G lab=rstf}
C {lab_pin.sym} 820 330 0 1 {name=lMFNN_S lab=vcmo}
C {lab_pin.sym} 820 300 0 1 {name=lMFNN_B lab=VSS}
T {matched to MFPP} 1160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MFNP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=lMFNP_S lab=vcmo}
C {lab_pin.sym} 1180 300 0 0 {name=lMFNP_G lab=rstfb}
C {lab_pin.sym} 1220 330 0 1 {name=lMFNP_D lab=cfn}
C {lab_pin.sym} 1220 300 0 1 {name=lMFNP_B lab=AVDD}
