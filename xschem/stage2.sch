v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
stage2.sch  Miller output stage with nulling resistors
==========================================================} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=o1p}
C {ipin.sym} -400 -500 0 0 {name=p4 lab=o1n}
C {opin.sym} -400 -480 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -460 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -440 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=rstf}
C {ipin.sym} -400 -400 0 0 {name=p9 lab=rstfb}
C {ipin.sym} -400 -380 0 0 {name=p10 lab=pda}

T {Loads} 0 -660 0 0 0.3 0.3 {}
T {8 units of vbp for 8 uA, Vdsat near 0.3 V leaves the swing above vcmo} 60 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M3P L=8 W=16 nf=8}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M3N L=8 W=16 nf=8}
C {lab_pin.sym} 420 -630 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 380 -600 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 420 -570 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 420 -600 0 1 {name=l8 lab=AVDD}

T {Common-source pair} 0 -460 0 0 0.3 0.3 {}
T {narrow and long: Vgs near 0.82 V at 8 uA lifts o1p, so the NMOS cascode and sink
of stage 1 both keep 0.1 V at every corner; the output pole stays above 1.5 MHz} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=M2P L=2 W=2 nf=1}
C {lab_pin.sym} 20 -410 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -20 -380 0 0 {name=l10 lab=o1p}
C {lab_pin.sym} 20 -350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -380 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=M2N L=2 W=2 nf=1}
C {lab_pin.sym} 420 -410 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 380 -380 0 0 {name=l14 lab=o1n}
C {lab_pin.sym} 420 -350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -380 0 1 {name=l16 lab=VSS}

T {Miller compensation} 800 -660 0 0 0.3 0.3 {}
T {4 pF sets GBW near 3.8 MHz with about 95 uS of input gm, so the loop at gain 32
crosses near 105 kHz. Bottom plate on the output, the low-impedance side.} 860 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -560 0 0 {name=RZP W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -590 0 1 {name=l17 lab=o1p}
C {lab_pin.sym} 800 -530 0 1 {name=l18 lab=zp}
C {lab_pin.sym} 780 -560 0 0 {name=l19 lab=VSS}
T {about 12 kOhm against 1/gm2 of 14 to 20 kOhm, so the right-half-plane zero stays above 8 MHz} 860 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -440 0 0 {name=CCP model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -470 0 1 {name=l20 lab=zp}
C {lab_pin.sym} 800 -410 0 1 {name=l21 lab=outp}
C {sky130_fd_pr/res_high_po.sym} 1100 -560 0 0 {name=RZN W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -590 0 1 {name=l22 lab=o1n}
C {lab_pin.sym} 1100 -530 0 1 {name=l23 lab=zn}
C {lab_pin.sym} 1080 -560 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -440 0 0 {name=CCN model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -470 0 1 {name=l25 lab=zn}
C {lab_pin.sym} 1100 -410 0 1 {name=l26 lab=outn}

T {Power-down park} 0 -240 0 0 0.3 0.3 {}
T {minimum: hold the outputs at VSS} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MPKP L=0.15 W=0.42 nf=1}
C {lab_pin.sym} 20 -190 0 1 {name=l35 lab=outp}
C {lab_pin.sym} -20 -160 0 0 {name=l36 lab=pda}
C {lab_pin.sym} 20 -130 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MPKN L=0.15 W=0.42 nf=1}
C {lab_pin.sym} 420 -190 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 380 -160 0 0 {name=l40 lab=pda}
C {lab_pin.sym} 420 -130 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 420 -160 0 1 {name=l42 lab=VSS}

T {Output short} 800 -300 0 0 0.3 0.3 {}
T {a transmission gate at vcmo, ties OUTP to OUTN while reset holds the loop open} 860 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -220 0 0 {name=MSN L=0.15 W=2 nf=1}
C {lab_pin.sym} 820 -250 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 780 -220 0 0 {name=l28 lab=rstf}
C {lab_pin.sym} 820 -190 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 820 -220 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -220 0 0 {name=MSP L=0.15 W=4 nf=1}
C {lab_pin.sym} 1120 -250 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 1080 -220 0 0 {name=l32 lab=rstfb}
C {lab_pin.sym} 1120 -190 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 1120 -220 0 1 {name=l34 lab=AVDD}
