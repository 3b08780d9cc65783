v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
stage1.sch  chopped folded-cascode first stage
==========================================================} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -760 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -740 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=vgp}
C {ipin.sym} -400 -700 0 0 {name=p4 lab=vgn}
C {opin.sym} -400 -680 0 0 {name=p5 lab=o1p}
C {opin.sym} -400 -660 0 0 {name=p6 lab=o1n}
C {ipin.sym} -400 -640 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 -620 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -400 -600 0 0 {name=p9 lab=vbn}
C {ipin.sym} -400 -580 0 0 {name=p10 lab=vbnc}
C {ipin.sym} -400 -560 0 0 {name=p11 lab=vcmfb}
C {ipin.sym} -400 -540 0 0 {name=p12 lab=c1}
C {ipin.sym} -400 -520 0 0 {name=p13 lab=c1b}
C {ipin.sym} -400 -500 0 0 {name=p14 lab=c2}
C {ipin.sym} -400 -480 0 0 {name=p15 lab=c2b}
C {ipin.sym} -400 -460 0 0 {name=p16 lab=rstf}
C {ipin.sym} -400 -440 0 0 {name=p17 lab=pda}
T {The chopper at the folding nodes swaps the pair and sink currents together,
and the one at the PMOS cascode sources swaps the source currents, so only the
cascodes stay at baseband. c1 is the straight phase and c2 the crossed one.} -400 -420 0 0 0.25 0.25 {}

T {Tail} 0 -860 0 0 0.3 0.3 {}
T {12 units of vbp for 12 uA: 6 uA a side lowers the input-referred noise of the sinks} 60 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MT L=8 W=24 nf=12}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=AVDD}

T {Input pair} 0 -700 0 0 0.3 0.3 {}
T {144 um2 per side at 6 uA, the current density of the vcmi replica, gm/Id near 16} 60 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=M1P L=1.5 W=96 nf=12}
C {lab_pin.sym} 20 -670 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 -640 0 0 {name=l6 lab=vgp}
C {lab_pin.sym} 20 -610 0 1 {name=l7 lab=dp}
C {lab_pin.sym} 20 -640 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 400 -640 0 0 {name=M1N L=1.5 W=96 nf=12}
C {lab_pin.sym} 420 -670 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 -640 0 0 {name=l10 lab=vgn}
C {lab_pin.sym} 420 -610 0 1 {name=l11 lab=dn}
C {lab_pin.sym} 420 -640 0 1 {name=l12 lab=tail}

T {Pair cascodes} -400 -300 0 0 0.3 0.3 {}
T {Gate at VSS holds the pair drains near one threshold above ground
while the folding nodes step with each phase. With one NMOS cascode
10% wide this took the offset from 35.8 to 25.6 uV; the rest comes
from the c1/c2 overlap. Wide and short: weak inversion keeps the drop small.} -340 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -140 0 0 {name=MPCP L=0.5 W=32 nf=4}
C {lab_pin.sym} -380 -170 0 1 {name=l89 lab=dp}
C {lab_pin.sym} -420 -140 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} -380 -110 0 1 {name=l91 lab=fp}
C {lab_pin.sym} -380 -140 0 1 {name=l92 lab=dp}
C {sky130_fd_pr/pfet_01v8.sym} -200 -140 0 0 {name=MPCN L=0.5 W=32 nf=4}
C {lab_pin.sym} -180 -170 0 1 {name=l93 lab=dn}
C {lab_pin.sym} -220 -140 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} -180 -110 0 1 {name=l95 lab=fn}
C {lab_pin.sym} -180 -140 0 1 {name=l96 lab=dn}

T {Sinks} 0 -540 0 0 0.3 0.3 {}
T {5 units of vbn for 5 uA, 250 um2: the fold of 7 uA (pair 6, branch 1) less the 2 uA of a balanced CMFB} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MSKP L=20 W=12.5 nf=5}
C {lab_pin.sym} 20 -510 0 1 {name=l13 lab=fp}
C {lab_pin.sym} -20 -480 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 -450 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -480 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=MSKN L=20 W=12.5 nf=5}
C {lab_pin.sym} 420 -510 0 1 {name=l17 lab=fn}
C {lab_pin.sym} 380 -480 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 420 -450 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -480 0 1 {name=l20 lab=VSS}
T {2 units on the common-mode loop, the y current of a balanced CMFB} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=MSCP L=20 W=5 nf=2}
C {lab_pin.sym} 20 -390 0 1 {name=l21 lab=fp}
C {lab_pin.sym} -20 -360 0 0 {name=l22 lab=vcmfb}
C {lab_pin.sym} 20 -330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -360 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=MSCN L=20 W=5 nf=2}
C {lab_pin.sym} 420 -390 0 1 {name=l25 lab=fn}
C {lab_pin.sym} 380 -360 0 0 {name=l26 lab=vcmfb}
C {lab_pin.sym} 420 -330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 -360 0 1 {name=l28 lab=VSS}

T {Folding-node chopper} 800 -860 0 0 0.3 0.3 {}
T {small switches carry 2 uA with a few mV of drop, and inject little charge} 860 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -780 0 0 {name=SNP1 L=0.15 W=2 nf=1}
C {lab_pin.sym} 820 -810 0 1 {name=l29 lab=fp}
C {lab_pin.sym} 780 -780 0 0 {name=l30 lab=c1}
C {lab_pin.sym} 820 -750 0 1 {name=l31 lab=sp}
C {lab_pin.sym} 820 -780 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -780 0 0 {name=SNN1 L=0.15 W=2 nf=1}
C {lab_pin.sym} 1020 -810 0 1 {name=l33 lab=fn}
C {lab_pin.sym} 980 -780 0 0 {name=l34 lab=c1}
C {lab_pin.sym} 1020 -750 0 1 {name=l35 lab=sn}
C {lab_pin.sym} 1020 -780 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -780 0 0 {name=SNP2 L=0.15 W=2 nf=1}
C {lab_pin.sym} 1220 -810 0 1 {name=l37 lab=fp}
C {lab_pin.sym} 1180 -780 0 0 {name=l38 lab=c2}
C {lab_pin.sym} 1220 -750 0 1 {name=l39 lab=sn}
C {lab_pin.sym} 1220 -780 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -780 0 0 {name=SNN2 L=0.15 W=2 nf=1}
C {lab_pin.sym} 1420 -810 0 1 {name=l41 lab=fn}
C {lab_pin.sym} 1380 -780 0 0 {name=l42 lab=c2}
C {lab_pin.sym} 1420 -750 0 1 {name=l43 lab=sp}
C {lab_pin.sym} 1420 -780 0 1 {name=l44 lab=VSS}

T {NMOS cascodes} 800 -660 0 0 0.3 0.3 {}
T {the vbnc replica and the vbn reference cascode are the same device at the same 1 uA} 860 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -580 0 0 {name=MCNP L=2 W=8 nf=2}
C {lab_pin.sym} 820 -610 0 1 {name=l45 lab=o1p}
C {lab_pin.sym} 780 -580 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 820 -550 0 1 {name=l47 lab=sp}
C {lab_pin.sym} 820 -580 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -580 0 0 {name=MCNN L=2 W=8 nf=2}
C {lab_pin.sym} 1020 -610 0 1 {name=l49 lab=o1n}
C {lab_pin.sym} 980 -580 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 1020 -550 0 1 {name=l51 lab=sn}
C {lab_pin.sym} 1020 -580 0 1 {name=l52 lab=VSS}

T {PMOS cascodes} 800 -480 0 0 0.3 0.3 {}
T {wide and short: at 1 uA the low Vsg leaves the sources 0.1 V at ss_cold and ff at 1.62 V} 860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MCPP L=1 W=16 nf=2}
C {lab_pin.sym} 820 -430 0 1 {name=l53 lab=qp}
C {lab_pin.sym} 780 -400 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 820 -370 0 1 {name=l55 lab=o1p}
C {lab_pin.sym} 820 -400 0 1 {name=l56 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MCPN L=1 W=16 nf=2}
C {lab_pin.sym} 1020 -430 0 1 {name=l57 lab=qn}
C {lab_pin.sym} 980 -400 0 0 {name=l58 lab=vbpc}
C {lab_pin.sym} 1020 -370 0 1 {name=l59 lab=o1n}
C {lab_pin.sym} 1020 -400 0 1 {name=l60 lab=AVDD}

T {Cascode-source chopper} 800 -300 0 0 0.3 0.3 {}
T {twice the NMOS width for the same drop near AVDD} 860 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -220 0 0 {name=SPP1 L=0.15 W=4 nf=1}
C {lab_pin.sym} 820 -250 0 1 {name=l61 lab=up}
C {lab_pin.sym} 780 -220 0 0 {name=l62 lab=c1b}
C {lab_pin.sym} 820 -190 0 1 {name=l63 lab=qp}
C {lab_pin.sym} 820 -220 0 1 {name=l64 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -220 0 0 {name=SPN1 L=0.15 W=4 nf=1}
C {lab_pin.sym} 1020 -250 0 1 {name=l65 lab=un}
C {lab_pin.sym} 980 -220 0 0 {name=l66 lab=c1b}
C {lab_pin.sym} 1020 -190 0 1 {name=l67 lab=qn}
C {lab_pin.sym} 1020 -220 0 1 {name=l68 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -220 0 0 {name=SPP2 L=0.15 W=4 nf=1}
C {lab_pin.sym} 1220 -250 0 1 {name=l69 lab=up}
C {lab_pin.sym} 1180 -220 0 0 {name=l70 lab=c2b}
C {lab_pin.sym} 1220 -190 0 1 {name=l71 lab=qn}
C {lab_pin.sym} 1220 -220 0 1 {name=l72 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -220 0 0 {name=SPN2 L=0.15 W=4 nf=1}
C {lab_pin.sym} 1420 -250 0 1 {name=l73 lab=un}
C {lab_pin.sym} 1380 -220 0 0 {name=l74 lab=c2b}
C {lab_pin.sym} 1420 -190 0 1 {name=l75 lab=qp}
C {lab_pin.sym} 1420 -220 0 1 {name=l76 lab=AVDD}

T {PMOS sources} 800 -120 0 0 0.3 0.3 {}
T {1 unit of vbp for the 1 uA branch, gm/Id near 5.5 so their noise stays small} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=MSRP L=8 W=2 nf=1}
C {lab_pin.sym} 820 -70 0 1 {name=l77 lab=AVDD}
C {lab_pin.sym} 780 -40 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 820 -10 0 1 {name=l79 lab=up}
C {lab_pin.sym} 820 -40 0 1 {name=l80 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=MSRN L=8 W=2 nf=1}
C {lab_pin.sym} 1020 -70 0 1 {name=l81 lab=AVDD}
C {lab_pin.sym} 980 -40 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 1020 -10 0 1 {name=l83 lab=un}
C {lab_pin.sym} 1020 -40 0 1 {name=l84 lab=AVDD}

T {Power-down park} 400 -240 0 0 0.3 0.3 {}
T {minimum: hold the stage-2 gates and the folding nodes at VSS} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MPKP L=0.15 W=0.42 nf=1}
C {lab_pin.sym} 420 -190 0 1 {name=l97 lab=o1p}
C {lab_pin.sym} 380 -160 0 0 {name=l98 lab=pda}
C {lab_pin.sym} 420 -130 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 420 -160 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MPKN L=0.15 W=0.42 nf=1}
C {lab_pin.sym} 620 -190 0 1 {name=l101 lab=o1n}
C {lab_pin.sym} 580 -160 0 0 {name=l102 lab=pda}
C {lab_pin.sym} 620 -130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 -160 0 1 {name=l104 lab=VSS}

T {Reset short} 0 -240 0 0 0.3 0.3 {}
T {holds the stage-1 outputs together while the loop is open in reset} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MRS L=0.15 W=1 nf=1}
C {lab_pin.sym} 20 -190 0 1 {name=l85 lab=o1p}
C {lab_pin.sym} -20 -160 0 0 {name=l86 lab=rstf}
C {lab_pin.sym} 20 -130 0 1 {name=l87 lab=o1n}
C {lab_pin.sym} 20 -160 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MPKFP L=0.15 W=0.42 nf=1}
C {lab_pin.sym} 420 -90 0 1 {name=l105 lab=fp}
C {lab_pin.sym} 380 -60 0 0 {name=l106 lab=pda}
C {lab_pin.sym} 420 -30 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 420 -60 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MPKFN L=0.15 W=0.42 nf=1}
C {lab_pin.sym} 620 -90 0 1 {name=l109 lab=fn}
C {lab_pin.sym} 580 -60 0 0 {name=l110 lab=pda}
C {lab_pin.sym} 620 -30 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 620 -60 0 1 {name=l112 lab=VSS}
T {park the PMOS source and cascode nodes at VSS in power-down, which vbp and
vbpc rising would otherwise lift above AVDD; L=0.5 for leakage} 760 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MPKUP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=lMPKUP_D lab=up}
C {lab_pin.sym} 780 -60 0 0 {name=lMPKUP_G lab=pda}
C {lab_pin.sym} 820 -30 0 1 {name=lMPKUP_S lab=VSS}
C {lab_pin.sym} 820 -60 0 1 {name=lMPKUP_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MPKUN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 1 {name=lMPKUN_D lab=un}
C {lab_pin.sym} 980 -60 0 0 {name=lMPKUN_G lab=pda}
C {lab_pin.sym} 1020 -30 0 1 {name=lMPKUN_S lab=VSS}
C {lab_pin.sym} 1020 -60 0 1 {name=lMPKUN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MPKQP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=lMPKQP_D lab=qp}
C {lab_pin.sym} 1180 -60 0 0 {name=lMPKQP_G lab=pda}
C {lab_pin.sym} 1220 -30 0 1 {name=lMPKQP_S lab=VSS}
C {lab_pin.sym} 1220 -60 0 1 {name=lMPKQP_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=MPKQN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=lMPKQN_D lab=qn}
C {lab_pin.sym} 1380 -60 0 0 {name=lMPKQN_G lab=pda}
C {lab_pin.sym} 1420 -30 0 1 {name=lMPKQN_S lab=VSS}
C {lab_pin.sym} 1420 -60 0 1 {name=lMPKQN_B lab=VSS}
