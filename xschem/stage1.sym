v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 330 60 330 {}
L 4 -60 -10 -60 330 {}
L 4 60 -10 60 330 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=AVDD dir=inout}
L 4 -80 0 -60 0 {}
T {AVDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vgp dir=in}
L 4 -80 40 -60 40 {}
T {vgp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vgn dir=in}
L 4 -80 60 -60 60 {}
T {vgn} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=o1p dir=out}
L 4 -80 80 -60 80 {}
T {o1p} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=o1n dir=out}
L 4 -80 100 -60 100 {}
T {o1n} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vbp dir=in}
L 4 -80 120 -60 120 {}
T {vbp} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vbpc dir=in}
L 4 -80 140 -60 140 {}
T {vbpc} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vbn dir=in}
L 4 -80 160 -60 160 {}
T {vbn} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vbnc dir=in}
L 4 -80 180 -60 180 {}
T {vbnc} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vcmfb dir=in}
L 4 -80 200 -60 200 {}
T {vcmfb} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=c1 dir=in}
L 4 -80 220 -60 220 {}
T {c1} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=c1b dir=in}
L 4 -80 240 -60 240 {}
T {c1b} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=c2 dir=in}
L 4 -80 260 -60 260 {}
T {c2} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=c2b dir=in}
L 4 -80 280 -60 280 {}
T {c2b} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=rstf dir=in}
L 4 -80 300 -60 300 {}
T {rstf} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=pda dir=in}
L 4 -80 320 -60 320 {}
T {pda} -55 314 0 0 0.2 0.2 {}
T {@symname} -50 340 0 0 0.3 0.3 {}
T {@name} -50 -35 0 0 0.3 0.3 {}
