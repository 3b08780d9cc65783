* capacitor bank and core for the model's netlist readers
.subckt capbank cip cin cfp cfn vgp vgn
XCPIN1 vgp cip sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
XCPIN2 vgp cip sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=2 m=1
XCNIN1 vgn cin sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=3 m=1
XCPF vgp cfp sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
XCNF vgn cfn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=9.85 MF=1 m=1
.ends capbank
.subckt core AVDD VSS vgp vgn vbn vbp vbnc vbpc
X0 dn vgp tail tail sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=1.5
X1 dp vgn tail tail sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=1.5
X2 fn vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=20
X3 fp vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=20
.ends core
