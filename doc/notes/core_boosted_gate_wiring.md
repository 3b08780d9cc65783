# Wiring of the boosted chopper gate

## Failure

In the first floor plan of the core every net on more than one track had its
trunk at the left edge of the cell, so the boosted gate of each chopper
switch ran through four channels and out to that edge. The extracted gate
nodes carried 46 fF to 69 fF of wiring against a 102 fF boost capacitor. A
first tile layout, with the trunks of each switch in its own margin, still
left 18 fF to 22 fF on the gate. In a clocked copy of the Ron deck on that
extracted core, Ron of the input chopper at mid-rail was 1.03 kOhm at ss_cold
(0.57 kOhm on the schematic) and 1.27 kOhm at ss_hot, and 1.42 kOhm at
ss_cold with the input at AVDD. Switch 1 read up to 50% more than switch 4.
The layout with the trunks at the cell edge was not simulated.

The cause is that the boost charge is shared with every capacitance of the
gate, and the part to fixed nets takes a share that grows with the input
level.

## Fix

MGC and MCH are now turned over, so that the gate meets only the two channels
between the NMOS and PMOS rows, and its trunk is short. The gate wiring fell
to 9.2 fF to 10.2 fF. Ron of the drawn input chopper over its input range is
at most 0.75 kOhm at ss_cold and 0.97 kOhm at ss_hot. The remaining margin is
smaller than on the schematic, and at ss_cold_rclow the switch reaches
1.05 kOhm in the feedback range.
