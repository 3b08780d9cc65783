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
L 4 -60 190 60 190 {}
L 4 -60 -10 -60 190 {}
L 4 60 -10 60 190 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=AVDD dir=inout}
L 4 -80 0 -60 0 {}
T {AVDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=a dir=in}
L 4 -80 40 -60 40 {}
T {a} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=b dir=in}
L 4 -80 60 -60 60 {}
T {b} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ya dir=out}
L 4 -80 80 -60 80 {}
T {ya} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=yb dir=out}
L 4 -80 100 -60 100 {}
T {yb} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=p1 dir=in}
L 4 -80 120 -60 120 {}
T {p1} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=p1b dir=in}
L 4 -80 140 -60 140 {}
T {p1b} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=p2 dir=in}
L 4 -80 160 -60 160 {}
T {p2} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=p2b dir=in}
L 4 -80 180 -60 180 {}
T {p2b} -55 174 0 0 0.2 0.2 {}
T {@symname} -50 200 0 0 0.3 0.3 {}
T {@name} -50 -35 0 0 0.3 0.3 {}
