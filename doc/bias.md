# bias

## 1. Design

The bias cell is a beta multiplier on res_high_po. Two unit PMOS (pfet_01v8
W=2 L=8) mirror one current into a diode NMOS (MN1, W=3.33 L=20) and into four
copies of it (MN2A to MN2D, K = 4) whose common source sits on R1 (W=0.69
L=201, about 97 kOhm). The diode PMOS gate is vbp and the MN1 gate is vbn.
MN1 is 4/3 of the NMOS unit width, so a unit NMOS (W=2.5 L=20) on vbn carries
0.73 of the PMOS unit current.

The cascode gates come from two 1 uA branches. vbnc is a diode NMOS of half
the stage-1 cascode (W=2 L=1) on top of R2, and vbpc is a diode PMOS of the
same half size below R3. Both drops are the unit current times a resistor of
the same material as R1, so they follow the NMOS overdrive set by the beta
multiplier. vcmo is 7/11 of AVDD from eleven identical res_high_po units
(about 330 kOhm each, 0.5 uA) with a 2 pF MIM capacitor that absorbs the kick
of the Cf-plate reset.

The start-up circuit is an inverter on vbn. Its weak hvt pull-up (MS3,
gated by pda through MS3A) lifts the sense node while vbn is low, and MS1 then
pulls vbp toward VSS until vbn rises and MS2 takes the sense node back down.
Because the pull-up gate is vbn, its current falls to a few nA once the core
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
| vbn     | output    | NMOS unit gate (W=2.5 L=20)                            |
| vbpc    | output    | stage-1 PMOS cascode gate (W=4 L=1)                    |
| vbnc    | output    | stage-1 NMOS cascode gate (W=4 L=1)                    |
| vcmo    | output    | output common-mode reference, 7/11 of AVDD             |
| pda     | output    | power-down, AVDD level, high is off                    |
| pdab    | output    | complement of pda                                      |

Consumers scale the unit devices in W only. A wide copy must keep the unit's
finger width (for example W=16 nf=8 L=8 for eight PMOS units), because the
kit's narrow-width dependence makes a single W=16 L=8 finger carry about 20%
less than eight units.

## 3. Power-down

With bias_en low, MSW opens R1, MD0 opens the vcmo divider, vbp and vbpc are
pulled to AVDD, and vbn, vbnc and vcmo are pulled to VSS. No static path is
left. The measured park current is about 0.13 nA at ff_hot.

## 4. Results

The levels below were taken from a transient after a 10 us supply ramp, with
the gate loads of the macro on vbp and vbn. The cascode rows are the source of
a W=4 L=1 cascode fed by its real current (two PMOS units, or two units of
the core NMOS) and give the drop across the current source.

| Quantity                          | tt     | ss_cold | ff_hot | Unit |
|-----------------------------------|--------|---------|--------|------|
| vbp                               | 0.449  | 0.251   | 0.614  | V    |
| vbn                               | 0.757  | 0.755   | 0.784  | V    |
| vbpc                              | 0.163  | 0.095   | 0.213  | V    |
| vbnc                              | 1.044  | 0.965   | 1.171  | V    |
| vcmo                              | 1.142  | 1.027   | 1.257  | V    |
| PMOS unit current                 | 1.007  | 0.664   | 1.516  | uA   |
| NMOS unit current                 | 0.733  | 0.476   | 1.117  | uA   |
| AVDD minus PMOS cascode source    | 0.437  | 0.276   | 0.595  | V    |
| NMOS cascode source               | 0.350  | 0.249   | 0.479  | V    |
| supply current, running           | 4.42   | 2.95    | 6.55   | uA   |
| supply current, power-down        | 0.11   | 0.12    | 0.13   | nA   |

The unit current spreads from -34% to +51% around tt. This is the beta
multiplier's own spread (its gm is set by R1, and res_high_po moves by 14%
while the overdrive rises with temperature), so the +-25% aim is not met.
The cascode drops follow the current and leave the +-0.1 V band at ss_cold
and ff_hot (see the note on the cascode spread). At ss_cold vbpc is only
0.095 V, so the vbpc sink MC4 is close to the edge of saturation.

The start-up figures of the bias_startup row are given in the following
table. The ramp event runs AVDD and DVDD from 0 V to vdd in 10 us with bias_en
following DVDD through 1 kOhm. The enable event releases bias_en with a 1 ns
edge on a steady supply after 40 us of power-down. Each time runs from the
event to the last moment either unit current is outside 5% of its value 100
us later.

| Figure             | tt    | ss_cold | ff_hot | Unit |
|--------------------|-------|---------|--------|------|
| settle_ramp_us     | 13.03 | 9.61    | 14.15  | us   |
| settle_enable_us   | 5.12  | 8.16    | 5.73   | us   |
| bias_settle_us     | 13.03 | 9.61    | 14.15  | us   |

After a ramp the start-up releases near 1.6 V of supply, and the core then
climbs the last third of its current by its own loop, slowed by the 11 pF of gate load on vbn and
vbp. That tail sets the ramp figure.

## 5. Verification

The figures above were made with these commands from the repository root:

    make build/xschem/bias.spice build/xschem/vgbias.spice
    signoff sim benches/curves/bias.toml bias_outputs --corner tt
    signoff sim benches/curves/bias.toml bias_outputs --corner ss_cold
    signoff sim benches/curves/bias.toml bias_outputs --corner ff_hot
    signoff sim benches/curves/bias.toml startup --corner tt
    signoff sim benches/curves/bias.toml startup --corner ss_cold
    signoff sim benches/curves/bias.toml startup --corner ff_hot

The start-up bench prints 100 us (the whole window) when a unit current ends
below 0.1 uA, so a core that never starts fails the row instead of voiding
the run. The planted fault of this row gates MS3A with pdab. Applied to a copy
of the repository, it gave bias_settle_us = 100 at tt, ss_cold and ff_hot
(the ramp never starts the core). The crossings outside the three corners have
not been run.
