* capacitor bank with a unit whose width cannot be read
.subckt capbank cip cin cfp cfn vgp vgn
XCPIN1 vgp cip sky130_fd_pr__cap_mim_m3_1 W=nine L=9.85 MF=1 m=1
.ends capbank
