* core coupling case, capacitors of known value
.subckt core AVDD VSS vgp vgn ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstf FBP FBN
X0 ip1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 ip1b VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 ip2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 ip2b VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 fp1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 fp1b VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 fp2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 fp2b VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 c1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 c1b VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 c2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X11 c2b VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X12 rstf VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X13 FBP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X14 FBN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X20 xstage1_fp VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X21 xstage1_fn VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X22 xstage1_up VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X23 xstage1_un VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X24 xstage1_qp VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X25 xstage1_qn VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X26 o1p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X27 o1n VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X28 cip VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X29 cin VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X30 cfp VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X31 cfn VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X90 vgp VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X91 vgn VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 ip1 vgp 0.50f
Cw1 vgn ip1 1.0e-16
Cw2 vgp ip1 0.1f
Cw3 vgn c2b 0.45f
Cw4 c2b vgp
+ 0.05f
C5 fp1 vgp 20e-18
C6 fp1 vgn 0.03fF
Cw7 AVDD vgp 3.2f
.ends core
