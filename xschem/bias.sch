v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
bias.sch  beta-multiplier bias, start-up and power-down park
=============================================================} -200 -1600 0 0 0.4 0.4 {}
C {iopin.sym} -200 -1450 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 -1430 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -1410 0 0 {name=p3 lab=bias_en}
C {opin.sym} -200 -1390 0 0 {name=p4 lab=vbp}
C {opin.sym} -200 -1370 0 0 {name=p5 lab=vbn}
C {opin.sym} -200 -1350 0 0 {name=p6 lab=vbpc}
C {opin.sym} -200 -1330 0 0 {name=p7 lab=vbnc}
C {opin.sym} -200 -1310 0 0 {name=p8 lab=vcmo}
C {opin.sym} -200 -1290 0 0 {name=p9 lab=pda}
C {opin.sym} -200 -1270 0 0 {name=p10 lab=pdab}
T {------------------------------------------ enable buffers} 0 -1300 0 0 0.3 0.3 {}
T {DVDD-level input, hvt long L keeps leakage low} -40 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1200 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -1230 0 1 {name=lMI1P_S lab=AVDD}
C {lab_pin.sym} -20 -1200 0 0 {name=lMI1P_G lab=bias_en}
C {lab_pin.sym} 20 -1170 0 1 {name=lMI1P_D lab=pdi}
C {lab_pin.sym} 20 -1200 0 1 {name=lMI1P_B lab=AVDD}
T {long L, slow edge is harmless} -40 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MI1N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=lMI1N_D lab=pdi}
C {lab_pin.sym} -20 -1000 0 0 {name=lMI1N_G lab=bias_en}
C {lab_pin.sym} 20 -970 0 1 {name=lMI1N_S lab=VSS}
C {lab_pin.sym} 20 -1000 0 1 {name=lMI1N_B lab=VSS}
T {drives pdab across the macro} 360 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -1200 0 0 {name=MI2P L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -1230 0 1 {name=lMI2P_S lab=AVDD}
C {lab_pin.sym} 380 -1200 0 0 {name=lMI2P_G lab=pdi}
C {lab_pin.sym} 420 -1170 0 1 {name=lMI2P_D lab=pdab}
C {lab_pin.sym} 420 -1200 0 1 {name=lMI2P_B lab=AVDD}
T {half the pull-up width} 360 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=lMI2N_D lab=pdab}
C {lab_pin.sym} 380 -1000 0 0 {name=lMI2N_G lab=pdi}
C {lab_pin.sym} 420 -970 0 1 {name=lMI2N_S lab=VSS}
C {lab_pin.sym} 420 -1000 0 1 {name=lMI2N_B lab=VSS}
T {drives pda across the macro} 760 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -1200 0 0 {name=MI3P L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 -1230 0 1 {name=lMI3P_S lab=AVDD}
C {lab_pin.sym} 780 -1200 0 0 {name=lMI3P_G lab=pdab}
C {lab_pin.sym} 820 -1170 0 1 {name=lMI3P_D lab=pda}
C {lab_pin.sym} 820 -1200 0 1 {name=lMI3P_B lab=AVDD}
T {half the pull-up width} 760 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1000 0 0 {name=MI3N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 1 {name=lMI3N_D lab=pda}
C {lab_pin.sym} 780 -1000 0 0 {name=lMI3N_G lab=pdab}
C {lab_pin.sym} 820 -970 0 1 {name=lMI3N_S lab=VSS}
C {lab_pin.sym} 820 -1000 0 1 {name=lMI3N_B lab=VSS}
T {------------------------------------------ beta multiplier} 0 -850 0 0 0.3 0.3 {}
T {unit PMOS, vbp diode} -40 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MP2 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=lMP2_S lab=AVDD}
C {lab_pin.sym} -20 -700 0 0 {name=lMP2_G lab=vbp}
C {lab_pin.sym} 20 -670 0 1 {name=lMP2_D lab=vbp}
C {lab_pin.sym} 20 -700 0 1 {name=lMP2_B lab=AVDD}
T {unit PMOS, feeds the core diode vbnr} 360 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MP1 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=lMP1_S lab=AVDD}
C {lab_pin.sym} 380 -700 0 0 {name=lMP1_G lab=vbp}
C {lab_pin.sym} 420 -670 0 1 {name=lMP1_D lab=vbnr}
C {lab_pin.sym} 420 -700 0 1 {name=lMP1_B lab=AVDD}
T {4/3 unit width: K = 4 core of the beta multiplier, kept as drawn} 760 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MN1 L=20 W=3.33 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=lMN1_D lab=vbnr}
C {lab_pin.sym} 780 -700 0 0 {name=lMN1_G lab=vbnr}
C {lab_pin.sym} 820 -670 0 1 {name=lMN1_S lab=VSS}
C {lab_pin.sym} 820 -700 0 1 {name=lMN1_B lab=VSS}
T {K = 4, one of four} -40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN2A L=20 W=3.33 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=lMN2A_D lab=vbp}
C {lab_pin.sym} -20 -400 0 0 {name=lMN2A_G lab=vbnr}
C {lab_pin.sym} 20 -370 0 1 {name=lMN2A_S lab=rtop}
C {lab_pin.sym} 20 -400 0 1 {name=lMN2A_B lab=VSS}
T {K = 4, two of four} 360 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MN2B L=20 W=3.33 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=lMN2B_D lab=vbp}
C {lab_pin.sym} 380 -400 0 0 {name=lMN2B_G lab=vbnr}
C {lab_pin.sym} 420 -370 0 1 {name=lMN2B_S lab=rtop}
C {lab_pin.sym} 420 -400 0 1 {name=lMN2B_B lab=VSS}
T {K = 4, three of four} 760 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MN2C L=20 W=3.33 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=lMN2C_D lab=vbp}
C {lab_pin.sym} 780 -400 0 0 {name=lMN2C_G lab=vbnr}
C {lab_pin.sym} 820 -370 0 1 {name=lMN2C_S lab=rtop}
C {lab_pin.sym} 820 -400 0 1 {name=lMN2C_B lab=VSS}
T {K = 4, four of four} 1160 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MN2D L=20 W=3.33 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=lMN2D_D lab=vbp}
C {lab_pin.sym} 1180 -400 0 0 {name=lMN2D_G lab=vbnr}
C {lab_pin.sym} 1220 -370 0 1 {name=lMN2D_S lab=rtop}
C {lab_pin.sym} 1220 -400 0 1 {name=lMN2D_B lab=VSS}
T {about 97 kOhm, sets 1.0 uA per unit at tt} 1560 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -700 0 0 {name=R1 W=0.69 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -730 0 1 {name=lR1_P lab=rtop}
C {lab_pin.sym} 1600 -670 0 1 {name=lR1_M lab=rbot}
C {lab_pin.sym} 1580 -700 0 0 {name=lR1_B lab=VSS}
T {opens the resistor in power-down, Ron under 0.5% of R1} 1560 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MSW L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=lMSW_D lab=rbot}
C {lab_pin.sym} 1580 -400 0 0 {name=lMSW_G lab=pdab}
C {lab_pin.sym} 1620 -370 0 1 {name=lMSW_S lab=VSS}
C {lab_pin.sym} 1620 -400 0 1 {name=lMSW_B lab=VSS}
T {------------------------------------------ start-up} 0 -250 0 0 0.3 0.3 {}
T {enables the sense pull-up} -40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=MS3A L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=lMS3A_S lab=AVDD}
C {lab_pin.sym} -20 -100 0 0 {name=lMS3A_G lab=pda}
C {lab_pin.sym} 20 -70 0 1 {name=lMS3A_D lab=suen}
C {lab_pin.sym} 20 -100 0 1 {name=lMS3A_B lab=AVDD}
T {weak sense pull-up, gate on vbnr so it starves once running} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -100 0 0 {name=MS3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=lMS3_S lab=suen}
C {lab_pin.sym} 380 -100 0 0 {name=lMS3_G lab=vbnr}
C {lab_pin.sym} 420 -70 0 1 {name=lMS3_D lab=sup}
C {lab_pin.sym} 420 -100 0 1 {name=lMS3_B lab=AVDD}
T {strong sense pull-down, trips well below vbnr at every corner} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=lMS2_D lab=sup}
C {lab_pin.sym} 780 -100 0 0 {name=lMS2_G lab=vbnr}
C {lab_pin.sym} 820 -70 0 1 {name=lMS2_S lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=lMS2_B lab=VSS}
T {pulls vbp low until vbnr rises} 1160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=lMS1_D lab=vbp}
C {lab_pin.sym} 1180 -100 0 0 {name=lMS1_G lab=sup}
C {lab_pin.sym} 1220 -70 0 1 {name=lMS1_S lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=lMS1_B lab=VSS}
T {holds the start-up off in power-down} 1560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MS4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=lMS4_D lab=sup}
C {lab_pin.sym} 1580 -100 0 0 {name=lMS4_G lab=pda}
C {lab_pin.sym} 1620 -70 0 1 {name=lMS4_S lab=VSS}
C {lab_pin.sym} 1620 -100 0 1 {name=lMS4_B lab=VSS}
T {------------------------------------------ power-down park} 0 50 0 0 0.3 0.3 {}
T {vbp to AVDD} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MK1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lMK1_S lab=AVDD}
C {lab_pin.sym} -20 200 0 0 {name=lMK1_G lab=pdab}
C {lab_pin.sym} 20 230 0 1 {name=lMK1_D lab=vbp}
C {lab_pin.sym} 20 200 0 1 {name=lMK1_B lab=AVDD}
T {vbn to VSS} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MK2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=lMK2_D lab=vbn}
C {lab_pin.sym} 380 200 0 0 {name=lMK2_G lab=pda}
C {lab_pin.sym} 420 230 0 1 {name=lMK2_S lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=lMK2_B lab=VSS}
T {vbnc to VSS} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MK3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=lMK3_D lab=vbnc}
C {lab_pin.sym} 780 200 0 0 {name=lMK3_G lab=pda}
C {lab_pin.sym} 820 230 0 1 {name=lMK3_S lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=lMK3_B lab=VSS}
T {vbpc to AVDD} 1160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MK4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=lMK4_S lab=AVDD}
C {lab_pin.sym} 1180 200 0 0 {name=lMK4_G lab=pdab}
C {lab_pin.sym} 1220 230 0 1 {name=lMK4_D lab=vbpc}
C {lab_pin.sym} 1220 200 0 1 {name=lMK4_B lab=AVDD}
T {vcmo to VSS} 1560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MK5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=lMK5_D lab=vcmo}
C {lab_pin.sym} 1580 200 0 0 {name=lMK5_G lab=pda}
C {lab_pin.sym} 1620 230 0 1 {name=lMK5_S lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=lMK5_B lab=VSS}
T {------------------------------------------ cascode gates} 0 350 0 0 0.3 0.3 {}
T {unit PMOS, 1 uA into the vbnc diode} -40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MC1 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=lMC1_S lab=AVDD}
C {lab_pin.sym} -20 500 0 0 {name=lMC1_G lab=vbp}
C {lab_pin.sym} 20 530 0 1 {name=lMC1_D lab=vbnc}
C {lab_pin.sym} 20 500 0 1 {name=lMC1_B lab=AVDD}
T {the stage-1 NMOS cascode itself at its own 1 uA} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MC2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lMC2_D lab=vbnc}
C {lab_pin.sym} -20 800 0 0 {name=lMC2_G lab=vbnc}
C {lab_pin.sym} 20 830 0 1 {name=lMC2_S lab=cn}
C {lab_pin.sym} 20 800 0 1 {name=lMC2_B lab=VSS}
T {I R1-ratioed drop, 0.35 V at tt, tracks the sink overdrive} 360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R2 W=0.35 L=349 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 1 {name=lR2_P lab=cn}
C {lab_pin.sym} 400 830 0 1 {name=lR2_M lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=lR2_B lab=VSS}
T {one fifth of the unit W/L at one unit current: Vsg is |Vt| plus about 2.2 unit
overdrives, so the cascode sources follow the source overdrive over corners} 1160 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MC3 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=lMC3_S lab=AVDD}
C {lab_pin.sym} 1180 500 0 0 {name=lMC3_G lab=vbpc}
C {lab_pin.sym} 1220 530 0 1 {name=lMC3_D lab=vbpc}
C {lab_pin.sym} 1220 500 0 1 {name=lMC3_B lab=AVDD}
T {one vbn unit, sinks one PMOS unit current} 1160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MC4 L=20 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=lMC4_D lab=vbpc}
C {lab_pin.sym} 1180 800 0 0 {name=lMC4_G lab=vbn}
C {lab_pin.sym} 1220 830 0 1 {name=lMC4_S lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=lMC4_B lab=VSS}
T {------------------------------------------ vcmo divider, 7/11 of AVDD, parks at VSS} 0 950 0 0 0.3 0.3 {}
T {opens the divider in power-down} -40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1100 0 0 {name=MD0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=lMD0_S lab=AVDD}
C {lab_pin.sym} -20 1100 0 0 {name=lMD0_G lab=pda}
C {lab_pin.sym} 20 1130 0 1 {name=lMD0_D lab=dtop}
C {lab_pin.sym} 20 1100 0 1 {name=lMD0_B lab=AVDD}
T {11 identical units of about 330 kOhm, 0.5 uA at tt} 360 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1100 0 0 {name=RU1 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1070 0 1 {name=lRU1_P lab=dtop}
C {lab_pin.sym} 400 1130 0 1 {name=lRU1_M lab=d1}
C {lab_pin.sym} 380 1100 0 0 {name=lRU1_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1100 0 0 {name=RU2 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1070 0 1 {name=lRU2_P lab=d1}
C {lab_pin.sym} 600 1130 0 1 {name=lRU2_M lab=d2}
C {lab_pin.sym} 580 1100 0 0 {name=lRU2_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1100 0 0 {name=RU3 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1070 0 1 {name=lRU3_P lab=d2}
C {lab_pin.sym} 800 1130 0 1 {name=lRU3_M lab=d3}
C {lab_pin.sym} 780 1100 0 0 {name=lRU3_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1100 0 0 {name=RU4 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1070 0 1 {name=lRU4_P lab=d3}
C {lab_pin.sym} 1000 1130 0 1 {name=lRU4_M lab=vcmo}
C {lab_pin.sym} 980 1100 0 0 {name=lRU4_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=RU5 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1070 0 1 {name=lRU5_P lab=vcmo}
C {lab_pin.sym} 1200 1130 0 1 {name=lRU5_M lab=d5}
C {lab_pin.sym} 1180 1100 0 0 {name=lRU5_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 1100 0 0 {name=RU6 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1070 0 1 {name=lRU6_P lab=d5}
C {lab_pin.sym} 1400 1130 0 1 {name=lRU6_M lab=d6}
C {lab_pin.sym} 1380 1100 0 0 {name=lRU6_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=RU7 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1270 0 1 {name=lRU7_P lab=d6}
C {lab_pin.sym} 400 1330 0 1 {name=lRU7_M lab=d7}
C {lab_pin.sym} 380 1300 0 0 {name=lRU7_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1300 0 0 {name=RU8 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1270 0 1 {name=lRU8_P lab=d7}
C {lab_pin.sym} 600 1330 0 1 {name=lRU8_M lab=d8}
C {lab_pin.sym} 580 1300 0 0 {name=lRU8_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1300 0 0 {name=RU9 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1270 0 1 {name=lRU9_P lab=d8}
C {lab_pin.sym} 800 1330 0 1 {name=lRU9_M lab=d9}
C {lab_pin.sym} 780 1300 0 0 {name=lRU9_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1300 0 0 {name=RU10 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1270 0 1 {name=lRU10_P lab=d9}
C {lab_pin.sym} 1000 1330 0 1 {name=lRU10_M lab=d10}
C {lab_pin.sym} 980 1300 0 0 {name=lRU10_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1300 0 0 {name=RU11 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1270 0 1 {name=lRU11_P lab=d10}
C {lab_pin.sym} 1200 1330 0 1 {name=lRU11_M lab=VSS}
C {lab_pin.sym} 1180 1300 0 0 {name=lRU11_B lab=VSS}
T {holds vcmo through the Cf-plate reset kick, tau about 1.7 us} 1560 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=CD W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 1 {name=lCD_P lab=vcmo}
C {lab_pin.sym} 1600 1130 0 1 {name=lCD_M lab=VSS}
T {------------------------------------------ OTA NMOS unit gate} 0 1450 0 0 0.3 0.3 {}
T {one PMOS unit, so a vbn unit carries exactly one PMOS unit} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MNP L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=lMNP_S lab=AVDD}
C {lab_pin.sym} -20 1600 0 0 {name=lMNP_G lab=vbp}
C {lab_pin.sym} 20 1630 0 1 {name=lMNP_D lab=vbn}
C {lab_pin.sym} 20 1600 0 1 {name=lMNP_B lab=AVDD}
T {cascode on vbnc holds the reference drain at the sink drain level, so
channel-length modulation cancels and the fold stays balanced} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNC L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=lMNC_D lab=vbn}
C {lab_pin.sym} 380 1600 0 0 {name=lMNC_G lab=vbnc}
C {lab_pin.sym} 420 1630 0 1 {name=lMNC_S lab=nref}
C {lab_pin.sym} 420 1600 0 1 {name=lMNC_B lab=VSS}
T {the W=2.5 L=20 unit} 760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MNR L=20 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=lMNR_D lab=nref}
C {lab_pin.sym} 780 1600 0 0 {name=lMNR_G lab=vbn}
C {lab_pin.sym} 820 1630 0 1 {name=lMNR_S lab=VSS}
C {lab_pin.sym} 820 1600 0 1 {name=lMNR_B lab=VSS}
T {vbnr to VSS} 1160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MK2R L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=lMK2R_D lab=vbnr}
C {lab_pin.sym} 1180 1600 0 0 {name=lMK2R_G lab=pda}
C {lab_pin.sym} 1220 1630 0 1 {name=lMK2R_S lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=lMK2R_B lab=VSS}
T {------------------------------------------ floating-node parks} 2000 1450 0 0 0.3 0.3 {}
T {Hold the nodes that the bias parks leave floating at VSS, so that vbnr
and vbnc falling cannot pull them below VSS through the gate capacitance of
MN2A-D, MNC and MC2. L=0.5 for leakage.} 2000 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1650 0 0 {name=MK6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1620 0 1 {name=lMK6_D lab=rtop}
C {lab_pin.sym} 1980 1650 0 0 {name=lMK6_G lab=pda}
C {lab_pin.sym} 2020 1680 0 1 {name=lMK6_S lab=VSS}
C {lab_pin.sym} 2020 1650 0 1 {name=lMK6_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1650 0 0 {name=MK7 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1620 0 1 {name=lMK7_D lab=nref}
C {lab_pin.sym} 2180 1650 0 0 {name=lMK7_G lab=pda}
C {lab_pin.sym} 2220 1680 0 1 {name=lMK7_S lab=VSS}
C {lab_pin.sym} 2220 1650 0 1 {name=lMK7_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1650 0 0 {name=MK8 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1620 0 1 {name=lMK8_D lab=cn}
C {lab_pin.sym} 2380 1650 0 0 {name=lMK8_G lab=pda}
C {lab_pin.sym} 2420 1680 0 1 {name=lMK8_S lab=VSS}
C {lab_pin.sym} 2420 1650 0 1 {name=lMK8_B lab=VSS}
T {55 fF on the start-up sense node against the charge that the channel of
MS3 draws when pda falls and vbnr moves it through its gate (0.55 V below VSS
and 0.18 V above AVDD without it at ss_cold)} 2000 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1900 0 0 {name=CSU W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 1870 0 1 {name=lCSU_P lab=sup}
C {lab_pin.sym} 2000 1930 0 1 {name=lCSU_M lab=VSS}
