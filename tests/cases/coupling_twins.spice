* core coupling case, twin terms of known value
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
X40 INP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X41 INN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X42 vcmfb VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X43 xchopin_gate1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X44 xchopin_gate2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Ct0 xstage1_fp vcmfb 0.62f
Ct1 vcmfb xstage1_fn 3.30f
Ct2 o1n xstage1_fp 1.87f
Ct3 xstage1_fn o1p 0.22f
Ct4 cip ip1 0.30f
Ct5 cin ip1 0.25f
Ct6 cfp fp1 0.2f
Ct7 fp1 cfn 0.35f
Ct8 xstage1_up AVDD 10f
Ct9 AVDD xstage1_un 10.4f
Ct10 cip INP 4.0f
Ct11 cin INN 4.6f
Ct12 cip INN 5.26f
Ct13 INP cin 5.26f
Ct14 cip xchopin_gate1 0.3f
Ct15 xchopin_gate2 cin 0.3f
Ct16 xstage1_qp AVDD 1.0f
Ct17 xstage1_qn AVDD 0.6f
.ends core
