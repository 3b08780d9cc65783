v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================
core.sch  choppers and stage 1, the drawn core
=====================================================} -600 -260 0 0 0.4 0.4 {}
C {iopin.sym} -560 -120 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -560 -100 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -80 0 0 {name=p3 lab=INP}
C {ipin.sym} -560 -60 0 0 {name=p4 lab=INN}
C {opin.sym} -560 -40 0 0 {name=p5 lab=cip}
C {opin.sym} -560 -20 0 0 {name=p6 lab=cin}
C {ipin.sym} -560 0 0 0 {name=p7 lab=FBP}
C {ipin.sym} -560 20 0 0 {name=p8 lab=FBN}
C {opin.sym} -560 40 0 0 {name=p9 lab=cfp}
C {opin.sym} -560 60 0 0 {name=p10 lab=cfn}
C {ipin.sym} -560 80 0 0 {name=p11 lab=vgp}
C {ipin.sym} -560 100 0 0 {name=p12 lab=vgn}
C {opin.sym} -560 120 0 0 {name=p13 lab=o1p}
C {opin.sym} -560 140 0 0 {name=p14 lab=o1n}
C {ipin.sym} -560 160 0 0 {name=p15 lab=vbp}
C {ipin.sym} -560 180 0 0 {name=p16 lab=vbpc}
C {ipin.sym} -560 200 0 0 {name=p17 lab=vbn}
C {ipin.sym} -560 220 0 0 {name=p18 lab=vbnc}
C {ipin.sym} -560 240 0 0 {name=p19 lab=vcmfb}
C {ipin.sym} -560 260 0 0 {name=p20 lab=ip1}
C {ipin.sym} -560 280 0 0 {name=p21 lab=ip1b}
C {ipin.sym} -560 300 0 0 {name=p22 lab=ip2}
C {ipin.sym} -560 320 0 0 {name=p23 lab=ip2b}
C {ipin.sym} -560 340 0 0 {name=p24 lab=fp1}
C {ipin.sym} -560 360 0 0 {name=p25 lab=fp1b}
C {ipin.sym} -560 380 0 0 {name=p26 lab=fp2}
C {ipin.sym} -560 400 0 0 {name=p27 lab=fp2b}
C {ipin.sym} -560 420 0 0 {name=p28 lab=c1}
C {ipin.sym} -560 440 0 0 {name=p29 lab=c1b}
C {ipin.sym} -560 460 0 0 {name=p30 lab=c2}
C {ipin.sym} -560 480 0 0 {name=p31 lab=c2b}
C {ipin.sym} -560 500 0 0 {name=p32 lab=rstf}
C {ipin.sym} -560 520 0 0 {name=p33 lab=pda}
C {xschem/chopper_tg.sym} 0 0 0 0 {name=xchopin}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=INP}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=INN}
C {lab_pin.sym} -80 80 0 0 {name=l5 lab=cip}
C {lab_pin.sym} -80 100 0 0 {name=l6 lab=cin}
C {lab_pin.sym} -80 120 0 0 {name=l7 lab=ip1}
C {lab_pin.sym} -80 140 0 0 {name=l8 lab=ip1b}
C {lab_pin.sym} -80 160 0 0 {name=l9 lab=ip2}
C {lab_pin.sym} -80 180 0 0 {name=l10 lab=ip2b}
C {xschem/chopper_tg.sym} 0 400 0 0 {name=xchopfb}
C {lab_pin.sym} -80 400 0 0 {name=l11 lab=AVDD}
C {lab_pin.sym} -80 420 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} -80 440 0 0 {name=l13 lab=FBN}
C {lab_pin.sym} -80 460 0 0 {name=l14 lab=FBP}
C {lab_pin.sym} -80 480 0 0 {name=l15 lab=cfp}
C {lab_pin.sym} -80 500 0 0 {name=l16 lab=cfn}
C {lab_pin.sym} -80 520 0 0 {name=l17 lab=fp1}
C {lab_pin.sym} -80 540 0 0 {name=l18 lab=fp1b}
C {lab_pin.sym} -80 560 0 0 {name=l19 lab=fp2}
C {lab_pin.sym} -80 580 0 0 {name=l20 lab=fp2b}
C {xschem/stage1.sym} 500 0 0 0 {name=xstage1}
C {lab_pin.sym} 420 0 0 0 {name=l21 lab=AVDD}
C {lab_pin.sym} 420 20 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 420 40 0 0 {name=l23 lab=vgp}
C {lab_pin.sym} 420 60 0 0 {name=l24 lab=vgn}
C {lab_pin.sym} 420 80 0 0 {name=l25 lab=o1p}
C {lab_pin.sym} 420 100 0 0 {name=l26 lab=o1n}
C {lab_pin.sym} 420 120 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 420 140 0 0 {name=l28 lab=vbpc}
C {lab_pin.sym} 420 160 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 420 180 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 420 200 0 0 {name=l31 lab=vcmfb}
C {lab_pin.sym} 420 220 0 0 {name=l32 lab=c1}
C {lab_pin.sym} 420 240 0 0 {name=l33 lab=c1b}
C {lab_pin.sym} 420 260 0 0 {name=l34 lab=c2}
C {lab_pin.sym} 420 280 0 0 {name=l35 lab=c2b}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=rstf}
C {lab_pin.sym} 420 320 0 0 {name=l37 lab=pda}
T {Input chopper: bridge side on a and b, Cin bottom plates on ya and yb} -100 -60 0 0 0.25 0.25 {}
T {Feedback chopper: a on FBN and b on FBP, so that the loop stays negative} -100 340 0 0 0.25 0.25 {}
