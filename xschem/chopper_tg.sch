v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================
chopper_tg.sch  bootstrapped chopper, typed out by tools/chopper_tg_sch.py
=====================================================} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -560 -360 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -560 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -300 0 0 {name=p3 lab=a}
C {ipin.sym} -560 -270 0 0 {name=p4 lab=b}
C {opin.sym} -560 -240 0 0 {name=p5 lab=ya}
C {opin.sym} -560 -210 0 0 {name=p6 lab=yb}
C {ipin.sym} -560 -180 0 0 {name=p7 lab=p1}
C {ipin.sym} -560 -150 0 0 {name=p8 lab=p1b}
C {ipin.sym} -560 -120 0 0 {name=p9 lab=p2}
C {ipin.sym} -560 -90 0 0 {name=p10 lab=p2b}
T {Bodies: every NMOS at VSS and MP at AVDD, so no deep n-well is
needed. MCH and MTR share an n-well on the top plate, because the top
plate rises to the input plus AVDD.} 0 -380 0 0 0.25 0.25 {}
T {The gate node floats at the input plus 0.93 AVDD while the phase is
high. A switch held on through reset droops by about 40 mV in 100 us
at ff_hot. After a long hold it keeps at least a plain gate drive, and
it is fully boosted again from its next off phase.} 0 -290 0 0 0.25 0.25 {}
T {switch 1: a to ya, phase 1} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l101 lab=ya}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=gate1}
C {lab_pin.sym} 20 30 0 1 {name=l103 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l104 lab=VSS}
T {W=2: 0.77 kOhm worst (ss_hot),
body at VSS, Vgs held at 0.93 AVDD} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l105 lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l106 lab=p1b}
C {lab_pin.sym} 420 30 0 1 {name=l107 lab=ya}
C {lab_pin.sym} 420 0 0 1 {name=l108 lab=AVDD}
T {width of MN1 so that clock
feedthrough partly cancels} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CB1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l109 lab=top1}
C {lab_pin.sym} 800 30 0 1 {name=l110 lab=bottom1}
T {8 x 8 um, 133 fF: the drawn gate
wiring takes 10 fF of the boost} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=MCH1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l111 lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l112 lab=gate1}
C {lab_pin.sym} 1220 30 0 1 {name=l113 lab=top1}
C {lab_pin.sym} 1220 0 0 1 {name=l114 lab=top1}
T {hvt, L=1: leaks little off the
top plate in a 100 us hold} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MTR1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l115 lab=top1}
C {lab_pin.sym} -20 400 0 0 {name=l116 lab=pgate1}
C {lab_pin.sym} 20 430 0 1 {name=l117 lab=gate1}
C {lab_pin.sym} 20 400 0 1 {name=l118 lab=top1}
T {hvt W=0.84: gate rises in ns,
no leak from top plate when off} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MBI1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l119 lab=bottom1}
C {lab_pin.sym} 380 400 0 0 {name=l120 lab=gate1}
C {lab_pin.sym} 420 430 0 1 {name=l121 lab=a}
C {lab_pin.sym} 420 400 0 1 {name=l122 lab=VSS}
T {W=0.84: bottom plate follows
the input within the rise} 340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MPG1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l123 lab=pgate1}
C {lab_pin.sym} 780 400 0 0 {name=l124 lab=gate1}
C {lab_pin.sym} 820 430 0 1 {name=l125 lab=bottom1}
C {lab_pin.sym} 820 400 0 1 {name=l126 lab=VSS}
T {minimum: holds MTR1 gate
at the bottom plate} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MPE1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l127 lab=pgate1}
C {lab_pin.sym} 1180 400 0 0 {name=l128 lab=p1}
C {lab_pin.sym} 1220 430 0 1 {name=l129 lab=bottom1}
C {lab_pin.sym} 1220 400 0 1 {name=l130 lab=VSS}
T {minimum: starts MTR1} 1140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=MPU1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l131 lab=AVDD}
C {lab_pin.sym} -20 800 0 0 {name=l132 lab=p1}
C {lab_pin.sym} 20 830 0 1 {name=l133 lab=pgate1}
C {lab_pin.sym} 20 800 0 1 {name=l134 lab=AVDD}
T {minimum hvt: parks MTR1 off} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MBD1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l135 lab=bottom1}
C {lab_pin.sym} 380 800 0 0 {name=l136 lab=p1b}
C {lab_pin.sym} 420 830 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l138 lab=VSS}
T {minimum: empties bottom plate} 340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MGC1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l139 lab=cascode1}
C {lab_pin.sym} 780 800 0 0 {name=l140 lab=AVDD}
C {lab_pin.sym} 820 830 0 1 {name=l141 lab=stack1}
C {lab_pin.sym} 820 800 0 1 {name=l142 lab=VSS}
T {minimum: lower cascode, keeps
MGD1 below AVDD} 740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MGD1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l143 lab=stack1}
C {lab_pin.sym} 1180 800 0 0 {name=l144 lab=p1b}
C {lab_pin.sym} 1220 830 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l146 lab=VSS}
T {L=0.5: low gate leakage
while held on} 1140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MGU1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l147 lab=gate1}
C {lab_pin.sym} -20 1200 0 0 {name=l148 lab=top1}
C {lab_pin.sym} 20 1230 0 1 {name=l149 lab=cascode1}
C {lab_pin.sym} 20 1200 0 1 {name=l150 lab=VSS}
T {upper cascode, gate on the top
plate: MGC1 sees at most the input} -60 1250 0 0 0.2 0.2 {}
T {switch 2: b to yb, phase 1} 1800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l201 lab=yb}
C {lab_pin.sym} 1780 0 0 0 {name=l202 lab=gate2}
C {lab_pin.sym} 1820 30 0 1 {name=l203 lab=b}
C {lab_pin.sym} 1820 0 0 1 {name=l204 lab=VSS}
T {as MN1, matched} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l205 lab=b}
C {lab_pin.sym} 2180 0 0 0 {name=l206 lab=p1b}
C {lab_pin.sym} 2220 30 0 1 {name=l207 lab=yb}
C {lab_pin.sym} 2220 0 0 1 {name=l208 lab=AVDD}
T {as MP1, matched} 2140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CB2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l209 lab=top2}
C {lab_pin.sym} 2600 30 0 1 {name=l210 lab=bottom2}
T {as CB1, matched} 2540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 0 0 0 {name=MCH2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l211 lab=AVDD}
C {lab_pin.sym} 2980 0 0 0 {name=l212 lab=gate2}
C {lab_pin.sym} 3020 30 0 1 {name=l213 lab=top2}
C {lab_pin.sym} 3020 0 0 1 {name=l214 lab=top2}
T {as MCH1, matched} 2940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 400 0 0 {name=MTR2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l215 lab=top2}
C {lab_pin.sym} 1780 400 0 0 {name=l216 lab=pgate2}
C {lab_pin.sym} 1820 430 0 1 {name=l217 lab=gate2}
C {lab_pin.sym} 1820 400 0 1 {name=l218 lab=top2}
T {as MTR1, matched} 1740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MBI2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l219 lab=bottom2}
C {lab_pin.sym} 2180 400 0 0 {name=l220 lab=gate2}
C {lab_pin.sym} 2220 430 0 1 {name=l221 lab=b}
C {lab_pin.sym} 2220 400 0 1 {name=l222 lab=VSS}
T {as MBI1, matched} 2140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MPG2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l223 lab=pgate2}
C {lab_pin.sym} 2580 400 0 0 {name=l224 lab=gate2}
C {lab_pin.sym} 2620 430 0 1 {name=l225 lab=bottom2}
C {lab_pin.sym} 2620 400 0 1 {name=l226 lab=VSS}
T {as MPG1, matched} 2540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MPE2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l227 lab=pgate2}
C {lab_pin.sym} 2980 400 0 0 {name=l228 lab=p1}
C {lab_pin.sym} 3020 430 0 1 {name=l229 lab=bottom2}
C {lab_pin.sym} 3020 400 0 1 {name=l230 lab=VSS}
T {as MPE1, matched} 2940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 800 0 0 {name=MPU2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l231 lab=AVDD}
C {lab_pin.sym} 1780 800 0 0 {name=l232 lab=p1}
C {lab_pin.sym} 1820 830 0 1 {name=l233 lab=pgate2}
C {lab_pin.sym} 1820 800 0 1 {name=l234 lab=AVDD}
T {as MPU1, matched} 1740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MBD2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l235 lab=bottom2}
C {lab_pin.sym} 2180 800 0 0 {name=l236 lab=p1b}
C {lab_pin.sym} 2220 830 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 2220 800 0 1 {name=l238 lab=VSS}
T {as MBD1, matched} 2140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MGC2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l239 lab=cascode2}
C {lab_pin.sym} 2580 800 0 0 {name=l240 lab=AVDD}
C {lab_pin.sym} 2620 830 0 1 {name=l241 lab=stack2}
C {lab_pin.sym} 2620 800 0 1 {name=l242 lab=VSS}
T {as MGC1, matched} 2540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MGD2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l243 lab=stack2}
C {lab_pin.sym} 2980 800 0 0 {name=l244 lab=p1b}
C {lab_pin.sym} 3020 830 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 3020 800 0 1 {name=l246 lab=VSS}
T {as MGD1, matched} 2940 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MGU2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l247 lab=gate2}
C {lab_pin.sym} 1780 1200 0 0 {name=l248 lab=top2}
C {lab_pin.sym} 1820 1230 0 1 {name=l249 lab=cascode2}
C {lab_pin.sym} 1820 1200 0 1 {name=l250 lab=VSS}
T {as MGU1, matched} 1740 1250 0 0 0.2 0.2 {}
T {switch 3: a to yb, phase 2} 3600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l301 lab=yb}
C {lab_pin.sym} 3580 0 0 0 {name=l302 lab=gate3}
C {lab_pin.sym} 3620 30 0 1 {name=l303 lab=a}
C {lab_pin.sym} 3620 0 0 1 {name=l304 lab=VSS}
T {as MN1, matched} 3540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l305 lab=a}
C {lab_pin.sym} 3980 0 0 0 {name=l306 lab=p2b}
C {lab_pin.sym} 4020 30 0 1 {name=l307 lab=yb}
C {lab_pin.sym} 4020 0 0 1 {name=l308 lab=AVDD}
T {as MP1, matched} 3940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 0 0 0 {name=CB3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 1 {name=l309 lab=top3}
C {lab_pin.sym} 4400 30 0 1 {name=l310 lab=bottom3}
T {as CB1, matched} 4340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4800 0 0 0 {name=MCH3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l311 lab=AVDD}
C {lab_pin.sym} 4780 0 0 0 {name=l312 lab=gate3}
C {lab_pin.sym} 4820 30 0 1 {name=l313 lab=top3}
C {lab_pin.sym} 4820 0 0 1 {name=l314 lab=top3}
T {as MCH1, matched} 4740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 400 0 0 {name=MTR3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l315 lab=top3}
C {lab_pin.sym} 3580 400 0 0 {name=l316 lab=pgate3}
C {lab_pin.sym} 3620 430 0 1 {name=l317 lab=gate3}
C {lab_pin.sym} 3620 400 0 1 {name=l318 lab=top3}
T {as MTR1, matched} 3540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MBI3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l319 lab=bottom3}
C {lab_pin.sym} 3980 400 0 0 {name=l320 lab=gate3}
C {lab_pin.sym} 4020 430 0 1 {name=l321 lab=a}
C {lab_pin.sym} 4020 400 0 1 {name=l322 lab=VSS}
T {as MBI1, matched} 3940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 400 0 0 {name=MPG3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 370 0 1 {name=l323 lab=pgate3}
C {lab_pin.sym} 4380 400 0 0 {name=l324 lab=gate3}
C {lab_pin.sym} 4420 430 0 1 {name=l325 lab=bottom3}
C {lab_pin.sym} 4420 400 0 1 {name=l326 lab=VSS}
T {as MPG1, matched} 4340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=MPE3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l327 lab=pgate3}
C {lab_pin.sym} 4780 400 0 0 {name=l328 lab=p2}
C {lab_pin.sym} 4820 430 0 1 {name=l329 lab=bottom3}
C {lab_pin.sym} 4820 400 0 1 {name=l330 lab=VSS}
T {as MPE1, matched} 4740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 800 0 0 {name=MPU3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l331 lab=AVDD}
C {lab_pin.sym} 3580 800 0 0 {name=l332 lab=p2}
C {lab_pin.sym} 3620 830 0 1 {name=l333 lab=pgate3}
C {lab_pin.sym} 3620 800 0 1 {name=l334 lab=AVDD}
T {as MPU1, matched} 3540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=MBD3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 770 0 1 {name=l335 lab=bottom3}
C {lab_pin.sym} 3980 800 0 0 {name=l336 lab=p2b}
C {lab_pin.sym} 4020 830 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 4020 800 0 1 {name=l338 lab=VSS}
T {as MBD1, matched} 3940 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 800 0 0 {name=MGC3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 770 0 1 {name=l339 lab=cascode3}
C {lab_pin.sym} 4380 800 0 0 {name=l340 lab=AVDD}
C {lab_pin.sym} 4420 830 0 1 {name=l341 lab=stack3}
C {lab_pin.sym} 4420 800 0 1 {name=l342 lab=VSS}
T {as MGC1, matched} 4340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 800 0 0 {name=MGD3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 770 0 1 {name=l343 lab=stack3}
C {lab_pin.sym} 4780 800 0 0 {name=l344 lab=p2b}
C {lab_pin.sym} 4820 830 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 4820 800 0 1 {name=l346 lab=VSS}
T {as MGD1, matched} 4740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=MGU3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=l347 lab=gate3}
C {lab_pin.sym} 3580 1200 0 0 {name=l348 lab=top3}
C {lab_pin.sym} 3620 1230 0 1 {name=l349 lab=cascode3}
C {lab_pin.sym} 3620 1200 0 1 {name=l350 lab=VSS}
T {as MGU1, matched} 3540 1250 0 0 0.2 0.2 {}
T {switch 4: b to ya, phase 2} 5400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 0 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l401 lab=ya}
C {lab_pin.sym} 5380 0 0 0 {name=l402 lab=gate4}
C {lab_pin.sym} 5420 30 0 1 {name=l403 lab=b}
C {lab_pin.sym} 5420 0 0 1 {name=l404 lab=VSS}
T {as MN1, matched} 5340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -30 0 1 {name=l405 lab=b}
C {lab_pin.sym} 5780 0 0 0 {name=l406 lab=p2b}
C {lab_pin.sym} 5820 30 0 1 {name=l407 lab=ya}
C {lab_pin.sym} 5820 0 0 1 {name=l408 lab=AVDD}
T {as MP1, matched} 5740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 0 0 0 {name=CB4 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 6200 -30 0 1 {name=l409 lab=top4}
C {lab_pin.sym} 6200 30 0 1 {name=l410 lab=bottom4}
T {as CB1, matched} 6140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6600 0 0 0 {name=MCH4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 6620 -30 0 1 {name=l411 lab=AVDD}
C {lab_pin.sym} 6580 0 0 0 {name=l412 lab=gate4}
C {lab_pin.sym} 6620 30 0 1 {name=l413 lab=top4}
C {lab_pin.sym} 6620 0 0 1 {name=l414 lab=top4}
T {as MCH1, matched} 6540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5400 400 0 0 {name=MTR4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 5420 370 0 1 {name=l415 lab=top4}
C {lab_pin.sym} 5380 400 0 0 {name=l416 lab=pgate4}
C {lab_pin.sym} 5420 430 0 1 {name=l417 lab=gate4}
C {lab_pin.sym} 5420 400 0 1 {name=l418 lab=top4}
T {as MTR1, matched} 5340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 400 0 0 {name=MBI4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 370 0 1 {name=l419 lab=bottom4}
C {lab_pin.sym} 5780 400 0 0 {name=l420 lab=gate4}
C {lab_pin.sym} 5820 430 0 1 {name=l421 lab=b}
C {lab_pin.sym} 5820 400 0 1 {name=l422 lab=VSS}
T {as MBI1, matched} 5740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 400 0 0 {name=MPG4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 370 0 1 {name=l423 lab=pgate4}
C {lab_pin.sym} 6180 400 0 0 {name=l424 lab=gate4}
C {lab_pin.sym} 6220 430 0 1 {name=l425 lab=bottom4}
C {lab_pin.sym} 6220 400 0 1 {name=l426 lab=VSS}
T {as MPG1, matched} 6140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 400 0 0 {name=MPE4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 370 0 1 {name=l427 lab=pgate4}
C {lab_pin.sym} 6580 400 0 0 {name=l428 lab=p2}
C {lab_pin.sym} 6620 430 0 1 {name=l429 lab=bottom4}
C {lab_pin.sym} 6620 400 0 1 {name=l430 lab=VSS}
T {as MPE1, matched} 6540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5400 800 0 0 {name=MPU4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 5420 770 0 1 {name=l431 lab=AVDD}
C {lab_pin.sym} 5380 800 0 0 {name=l432 lab=p2}
C {lab_pin.sym} 5420 830 0 1 {name=l433 lab=pgate4}
C {lab_pin.sym} 5420 800 0 1 {name=l434 lab=AVDD}
T {as MPU1, matched} 5340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 800 0 0 {name=MBD4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 770 0 1 {name=l435 lab=bottom4}
C {lab_pin.sym} 5780 800 0 0 {name=l436 lab=p2b}
C {lab_pin.sym} 5820 830 0 1 {name=l437 lab=VSS}
C {lab_pin.sym} 5820 800 0 1 {name=l438 lab=VSS}
T {as MBD1, matched} 5740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 800 0 0 {name=MGC4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 770 0 1 {name=l439 lab=cascode4}
C {lab_pin.sym} 6180 800 0 0 {name=l440 lab=AVDD}
C {lab_pin.sym} 6220 830 0 1 {name=l441 lab=stack4}
C {lab_pin.sym} 6220 800 0 1 {name=l442 lab=VSS}
T {as MGC1, matched} 6140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 800 0 0 {name=MGD4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 770 0 1 {name=l443 lab=stack4}
C {lab_pin.sym} 6580 800 0 0 {name=l444 lab=p2b}
C {lab_pin.sym} 6620 830 0 1 {name=l445 lab=VSS}
C {lab_pin.sym} 6620 800 0 1 {name=l446 lab=VSS}
T {as MGD1, matched} 6540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1200 0 0 {name=MGU4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1170 0 1 {name=l447 lab=gate4}
C {lab_pin.sym} 5380 1200 0 0 {name=l448 lab=top4}
C {lab_pin.sym} 5420 1230 0 1 {name=l449 lab=cascode4}
C {lab_pin.sym} 5420 1200 0 1 {name=l450 lab=VSS}
T {as MGU1, matched} 5340 1250 0 0 0.2 0.2 {}
