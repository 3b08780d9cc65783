v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
cmfb_dda.sch  degenerated common-mode feedback amplifier
==========================================================} -400 -800 0 0 0.4 0.4 {}
C {iopin.sym} -400 -660 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -640 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -600 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=vcmo}
C {opin.sym} -400 -560 0 0 {name=p6 lab=vcmfb}
C {ipin.sym} -400 -540 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=pda}
C {ipin.sym} -400 -500 0 0 {name=p9 lab=pdab}
T {Each output is compared with vcmo in its own pair. The output-side drains
share node x and the vcmo-side drains share node y, so the current in y falls
as the output common mode rises, and its mirror lowers vcmfb.} -400 -480 0 0 0.25 0.25 {}

T {PMOS loads} 0 -760 0 0 0.3 0.3 {}
T {MLX is wide and short: its low Vsg keeps x high, because the output-side sources
follow the outputs. MLY and MO stay at L=2, so the mirror into vcmfb keeps
its ratio although MO sees a larger Vsd; at L=0.5 that error moved the output
common mode by 17 mV at ff_hot.} 60 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MLX L=0.5 W=32 nf=4}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=x}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=x}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MLY L=2 W=32 nf=4}
C {lab_pin.sym} 420 -730 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 380 -700 0 0 {name=l6 lab=y}
C {lab_pin.sym} 420 -670 0 1 {name=l7 lab=y}
C {lab_pin.sym} 420 -700 0 1 {name=l8 lab=AVDD}
T {1:1 mirror of y into the vcmfb diode} 860 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MO L=2 W=32 nf=4}
C {lab_pin.sym} 820 -730 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 780 -700 0 0 {name=l10 lab=y}
C {lab_pin.sym} 820 -670 0 1 {name=l11 lab=vcmfb}
C {lab_pin.sym} 820 -700 0 1 {name=l12 lab=AVDD}

T {Pair A, OUTP against vcmo} 0 -560 0 0 0.3 0.3 {}
T {weak inversion keeps Vgs low, so the tails keep 0.3 V at ss_cold} 60 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MA1 L=1 W=16 nf=4}
C {lab_pin.sym} 20 -510 0 1 {name=l13 lab=x}
C {lab_pin.sym} -20 -480 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 20 -450 0 1 {name=l15 lab=sa1}
C {lab_pin.sym} 20 -480 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=MA2 L=1 W=16 nf=4}
C {lab_pin.sym} 420 -510 0 1 {name=l17 lab=y}
C {lab_pin.sym} 380 -480 0 0 {name=l18 lab=vcmo}
C {lab_pin.sym} 420 -450 0 1 {name=l19 lab=sa2}
C {lab_pin.sym} 420 -480 0 1 {name=l20 lab=VSS}
T {about 200 kOhm against 1 uA tails keeps the pair linear beyond +-0.2 V} 260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -360 0 0 {name=RDA W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -390 0 1 {name=l21 lab=sa1}
C {lab_pin.sym} 200 -330 0 1 {name=l22 lab=sa2}
C {lab_pin.sym} 180 -360 0 0 {name=l23 lab=VSS}
T {one unit of vbn each} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MTA1 L=20 W=2.5 nf=1}
C {lab_pin.sym} 20 -270 0 1 {name=l24 lab=sa1}
C {lab_pin.sym} -20 -240 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 20 -210 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=MTA2 L=20 W=2.5 nf=1}
C {lab_pin.sym} 420 -270 0 1 {name=l28 lab=sa2}
C {lab_pin.sym} 380 -240 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 420 -210 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 420 -240 0 1 {name=l31 lab=VSS}

T {Pair B, OUTN against vcmo} 800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -480 0 0 {name=MB1 L=1 W=16 nf=4}
C {lab_pin.sym} 820 -510 0 1 {name=l32 lab=x}
C {lab_pin.sym} 780 -480 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 820 -450 0 1 {name=l34 lab=sb1}
C {lab_pin.sym} 820 -480 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -480 0 0 {name=MB2 L=1 W=16 nf=4}
C {lab_pin.sym} 1220 -510 0 1 {name=l36 lab=y}
C {lab_pin.sym} 1180 -480 0 0 {name=l37 lab=vcmo}
C {lab_pin.sym} 1220 -450 0 1 {name=l38 lab=sb2}
C {lab_pin.sym} 1220 -480 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -360 0 0 {name=RDB W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -390 0 1 {name=l40 lab=sb1}
C {lab_pin.sym} 1000 -330 0 1 {name=l41 lab=sb2}
C {lab_pin.sym} 980 -360 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -240 0 0 {name=MTB1 L=20 W=2.5 nf=1}
C {lab_pin.sym} 820 -270 0 1 {name=l43 lab=sb1}
C {lab_pin.sym} 780 -240 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 820 -210 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 820 -240 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=MTB2 L=20 W=2.5 nf=1}
C {lab_pin.sym} 1220 -270 0 1 {name=l47 lab=sb2}
C {lab_pin.sym} 1180 -240 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 1220 -210 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 -240 0 1 {name=l50 lab=VSS}

T {Output diode} 1600 -760 0 0 0.3 0.3 {}
T {2 units of the sink geometry, so the split sinks copy the 2 uA of y} 1660 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -680 0 0 {name=MND L=20 W=5 nf=2}
C {lab_pin.sym} 1620 -710 0 1 {name=l51 lab=vcmfb}
C {lab_pin.sym} 1580 -680 0 0 {name=l52 lab=vcmfb}
C {lab_pin.sym} 1620 -650 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1620 -680 0 1 {name=l54 lab=VSS}
T {parks vcmfb in power-down} 1660 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=MPD L=0.15 W=1 nf=1}
C {lab_pin.sym} 1620 -530 0 1 {name=l55 lab=vcmfb}
C {lab_pin.sym} 1580 -500 0 0 {name=l56 lab=pda}
C {lab_pin.sym} 1620 -470 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1620 -500 0 1 {name=l58 lab=VSS}
T {parks x and y at AVDD in power-down, which holds the loads and MO off} 1660 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MPX L=0.15 W=0.42 nf=1}
C {lab_pin.sym} 1620 -330 0 1 {name=l60 lab=AVDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l61 lab=pdab}
C {lab_pin.sym} 1620 -270 0 1 {name=l62 lab=x}
C {lab_pin.sym} 1620 -300 0 1 {name=l63 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MPY L=0.15 W=0.42 nf=1}
C {lab_pin.sym} 1820 -330 0 1 {name=l64 lab=AVDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l65 lab=pdab}
C {lab_pin.sym} 1820 -270 0 1 {name=l66 lab=y}
C {lab_pin.sym} 1820 -300 0 1 {name=l67 lab=AVDD}
T {parks the pair sources at VSS in power-down, which the tails and the
vcmo park would leave floating below VSS; L=0.5 for leakage} 1860 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -600 0 0 {name=MKA1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=lMKA1_D lab=sa1}
C {lab_pin.sym} 1880 -600 0 0 {name=lMKA1_G lab=pda}
C {lab_pin.sym} 1920 -570 0 1 {name=lMKA1_S lab=VSS}
C {lab_pin.sym} 1920 -600 0 1 {name=lMKA1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -600 0 0 {name=MKA2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=lMKA2_D lab=sa2}
C {lab_pin.sym} 2080 -600 0 0 {name=lMKA2_G lab=pda}
C {lab_pin.sym} 2120 -570 0 1 {name=lMKA2_S lab=VSS}
C {lab_pin.sym} 2120 -600 0 1 {name=lMKA2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=MKB1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=lMKB1_D lab=sb1}
C {lab_pin.sym} 1880 -400 0 0 {name=lMKB1_G lab=pda}
C {lab_pin.sym} 1920 -370 0 1 {name=lMKB1_S lab=VSS}
C {lab_pin.sym} 1920 -400 0 1 {name=lMKB1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=MKB2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=lMKB2_D lab=sb2}
C {lab_pin.sym} 2080 -400 0 0 {name=lMKB2_G lab=pda}
C {lab_pin.sym} 2120 -370 0 1 {name=lMKB2_S lab=VSS}
C {lab_pin.sym} 2120 -400 0 1 {name=lMKB2_B lab=VSS}
