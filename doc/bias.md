# bias

## 1. Design

The bias cell is a beta multiplier on res_high_po. Two unit PMOS (pfet_01v8
W=2 L=8) mirror one current into a diode NMOS (MN1, W=3.33 L=20) and into four
copies of it (MN2A to MN2D, K = 4) whose common source sits on R1 (W=0.69
L=201, about 97 kOhm). The diode PMOS gate is vbp and the MN1 gate is the
internal node vbnr.

vbn, the gate of every NMOS unit (W=2.5 L=20) in the OTA, has its own
reference. One PMOS unit (MNP) feeds a W=2.5 L=20 unit (MNR) whose drain is
held by a cascode on vbnc (MNC, the stage-1 NMOS cascode W=8 L=2 nf=2), and
the top of the cascode is vbn. The reference device therefore sits at the
drain level of the stage-1 sinks, and a vbn unit carries exactly one PMOS
unit current with no channel-length modulation error. The fold of stage 1
and the common-mode amplifier are balanced on that ratio.

The cascode gates come from two more unit branches. vbnc is a copy of the
stage-1 NMOS cascode (MC2, W=8 L=2 nf=2) at its own 1 uA on top of R2, so
the cascode sources sit at the unit current times R2 (0.35 V at tt), which
follows the overdrive of the sinks. vbpc is a diode PMOS of one fifth of the
unit W/L (MC3, W=1 L=20) with its source on AVDD, sunk by one vbn unit (MC4).
Its Vsg is |Vt| plus about 2.2 unit overdrives, so the stage-1 PMOS cascode
sources sit below AVDD by a drop that follows the overdrive of the PMOS
sources over process, supply and temperature. vcmo is 7/11 of AVDD from eleven identical res_high_po units
(about 330 kOhm each, 0.5 uA) with a 2 pF MIM capacitor that absorbs the kick
of the Cf-plate reset.

The start-up circuit is an inverter on vbnr. Its weak hvt pull-up (MS3,
gated by pda through MS3A) lifts the sense node while vbnr is low, and MS1 then
pulls vbp toward VSS until vbnr rises and MS2 takes the sense node back down.
Because the pull-up gate is vbnr, its current falls to a few nA once the core
runs (70 nA at ff_hot).

bias_en arrives at DVDD level. Its first inverter uses an hvt PMOS with
L = 1 um to keep the leakage low when DVDD is 0.1 V below AVDD. Two further
inverters give pdab and pda at AVDD level.

## 2. Ports

The ports appear in the following order.

| Port    | Direction | Description                                            |
|---------|-----------|--------------------------------------------------------|
| AVDD    | supply    | analog supply                                          |
| VSS     | ground    | ground and substrate                                   |
| bias_en | input     | enable, DVDD level, high runs the bias                 |
| vbp     | output    | PMOS unit gate (W=2 L=8)                               |
| vbn     | output    | NMOS unit gate (W=2.5 L=20), one PMOS unit current     |
| vbpc    | output    | stage-1 PMOS cascode gate (W=16 L=1 nf=2)              |
| vbnc    | output    | stage-1 NMOS cascode gate (W=8 L=2 nf=2)               |
| vcmo    | output    | output common-mode reference, 7/11 of AVDD             |
| pda     | output    | power-down, AVDD level, high is off                    |
| pdab    | output    | complement of pda                                      |

Consumers scale the unit devices in W only. A wide copy must keep the unit's
finger width (for example W=16 nf=8 L=8 for eight PMOS units), because the
kit's narrow-width dependence makes a single W=16 L=8 finger carry about 20%
less than eight units.

## 3. Power-down

With bias_en low, MSW opens R1, MD0 opens the vcmo divider, vbp and vbpc are
pulled to AVDD, and vbnr, vbn, vbnc and vcmo are pulled to VSS. No static path is
left. The measured park current is about 0.13 nA at ff_hot.

The parks of vbnr and vbnc pull the gates of MN2A-D, MNC and MC2 down, and
their gate capacitance carried the nodes that those devices leave floating
below VSS: rtop rested at -0.28 V, with a swing to -0.475 V at the entry.
MK6, MK7 and MK8 (W=0.42 L=0.5 on pda) park rtop, nref and cn at VSS. The
start-up sense node sup swung from -0.55 V to +1.80 V at enable, because the
channel of the long pull-up MS3 forms and moves with vbnr. CSU, a 55 fF MIM
capacitor, holds it within 0.33 V below VSS for under 90 ns and within 50 mV
above AVDD. The bias_startup row with these devices is in the results table
of the README. The whole power-down record is in the OTA document, section 7.

## 4. Results

The levels below were taken from a transient after a 10 us supply ramp, with
the gate loads of the macro on vbp and vbn. The cascode rows are the source of
a copy of the stage-1 cascode fed by its real current (one PMOS unit, or one
vbn unit) and give the drop across the current source.

| Quantity                          | tt     | ss_cold | ff_hot | Unit |
|-----------------------------------|--------|---------|--------|------|
| vbp                               | 0.449  | 0.251   | 0.614  | V    |
| vbn                               | 0.799  | 0.786   | 0.840  | V    |
| vbpc                              | 0.133  | 0.069   | 0.185  | V    |
| vbnc                              | 0.994  | 0.922   | 1.113  | V    |
| vcmo                              | 1.142  | 1.027   | 1.257  | V    |
| PMOS unit current                 | 1.007  | 0.664   | 1.516  | uA   |
| NMOS unit current                 | 1.021  | 0.678   | 1.530  | uA   |
| AVDD minus PMOS cascode source    | 0.555  | 0.367   | 0.733  | V    |
| NMOS cascode source               | 0.350  | 0.246   | 0.480  | V    |
| supply current, running           | 5.30   | 3.50    | 7.90   | uA   |
| supply current, power-down        | 0.12   | 0.12    | 0.14   | nA   |

The unit current spreads from -34% to +51% around tt. This is the beta
multiplier's own spread (its gm is set by R1, and res_high_po moves by 14%
while the overdrive rises with temperature), and it was not narrowed. The
NMOS unit now tracks the PMOS unit within 2% at every corner. The cascode
drops follow what they bias: the PMOS drop grows with the overdrive of the
PMOS sources, whose Vdsat is 0.2 to 0.4 V, and the NMOS drop with the unit
current times R2, which tracks the sink Vdsat. The margin of every device
that these lines bias is given at the corners and the crossings in the OTA
document (section 4).

The start-up figures of the bias_startup row are given in the following
table. The start-up bench holds the bias cell inside the analog part, loaded
by the extracted core and the signal path with their wire loads, with the
clock and chop_en low and rst high. The ramp event runs AVDD and DVDD from
0 V to vdd in 10 us with bias_en following DVDD through 1 kOhm. The enable
event releases bias_en with a 1 ns edge on a steady supply after 40 us of
power-down. Each time runs from the event to the last moment either unit
current is outside 5% of its value 100 us later.

| Figure             | tt    | ss_cold | ff_hot | Unit |
|--------------------|-------|---------|--------|------|
| settle_ramp_us     | 5.39  | 7.93    | 2.16   | us   |
| settle_enable_us   | 7.60  | 8.56    | 7.02   | us   |
| bias_settle_us     | 7.60  | 8.56    | 7.02   | us   |

The enable event now sets the figure. The vbn reference waits for vbnc,
which waits for the core, so vbn is the last line to settle.

## 5. Verification

The figures above were made with these commands from the repository root:

    make
    signoff sim benches/curves/bias.toml bias_outputs --corner tt,ss_cold,ff_hot
    signoff sim benches/curves/bias.toml startup --corner tt,ss_cold,ff_hot

The start-up bench prints 100 us (the whole window) when a unit current ends
below 0.1 uA, so a core that never starts fails the row instead of voiding
the run. The planted fault of this row gates MS3A with pdab. Applied to a copy
of the repository, it gave bias_settle_us = 100 at ss_cold with the bias cell
inside the analog part (the ramp never starts the core). The start-up at the
crossings is in the crossings document, section 3.
