# vgbias

## 1. Design

The vgbias cell sets the DC level of the virtual grounds vgp and vgn. Each is
tied to vcmi through a pseudo-resistor of two diode-connected pfet_01v8
(W=0.42 L=0.3) in series with a shared floating well. A minimum NMOS switch
(W=0.42 L=0.15) on rstv shorts each virtual ground to vcmi during reset. A
transmission gate of minimum devices on rstf and rstfb forces each Cf plate on
the chopper side (cfp, cfn) to vcmo.

vcmi comes from a replica of the stage-1 input. One unit tail PMOS (W=2 L=8
on vbp, 1 uA) feeds a quarter-size input device (W=16 nf=2 L=1.5, body on its
source, the same current density as the W=96 nf=12 pair at 6 uA) connected as
a diode into RV (about 66 kOhm). vcmi is kept low because at ss_cold the
input device needs 1.12 V of Vsg and the tail must keep its saturation margin
on 1.62 V.

In power-down vbp is at AVDD, so the replica carries no current, and MK
holds vcmi at VSS. rstvb and pdab are not used by this cut.

## 2. Ports

The ports appear in the following order.

| Port       | Direction | Description                                     |
|------------|-----------|-------------------------------------------------|
| AVDD, VSS  | supply    | analog supply and ground                        |
| vgp, vgn   | inout     | virtual grounds (Cin and Cf top plates)         |
| cfp, cfn   | inout     | Cf plates on the feedback-chopper side          |
| vcmi       | output    | input common mode of stage 1                    |
| vcmo       | input     | output common-mode reference from bias          |
| vbp        | input     | PMOS unit gate from bias                        |
| rstv, rstvb | input    | virtual-ground reset, high resets               |
| rstf, rstfb | input    | Cf-plate reset, rstf high resets                |
| pda, pdab  | input     | power-down, pda high is off                     |

## 3. Results

The figures below come from one bench with the bias cell and the stage-1 tail
(W=24 nf=12 L=8) and pair (2 x W=96 nf=12 L=1.5, drains at 0.35 V) on vcmi.
vgp floats with its reset switch open, so its distance below vcmi is the
junction leakage times the pseudo-resistance. The resistance is read by a
0.1 Hz AC signal on vgn held at vcmi, and the Cf-switch Ron at vcmo by an AC
signal on cfp.

| Quantity                              | tt      | ss_cold  | ff_hot  | Unit |
|---------------------------------------|---------|----------|---------|------|
| vcmi                                  | 0.205   | 0.144    | 0.281   | V    |
| tail Vsd                              | 0.581   | 0.350    | 0.773   | V    |
| tail Vdsat (model)                    | 0.303   | 0.219    | 0.402   | V    |
| tail margin                           | 0.278   | 0.132    | 0.371   | V    |
| pseudo-resistance                     | 7.9e12  | 4.7e13   | 2.3e10  | Ohm  |
| vg offset, leakage x R                | 5.1     | see text | 6.4     | mV   |
| Cf reset switch Ron at vcmo           | 26      | 162      | 14      | kOhm |
| supply current                        | 1.00    | 0.66     | 1.51    | uA   |

The pseudo-resistance is above 1 GOhm at every corner and leakage x R stays
below 50 mV at ff_hot, where the reset switch junction dominates the leakage.
At ss_cold the leakage is below 1e-19 A, so the simulated offset follows the
simulator's gmin (105 mV at gmin = 1e-18, 62 mV at 1e-22) and is not a
circuit figure. The time constant there is minutes, so the level left by the
reset holds. The floating well of the pseudo-resistors has an n-well to
substrate diode that the kit's four-terminal model does not include.

vcmi keeps the tail 0.13 V above its Vdsat at ss_cold, a little below the
0.2 V the budget assumed for vcmi there. At tt vcmi is 0.2 V.

## 4. Verification

The figures above were made with these commands from the repository root:

    make build/xschem/bias.spice build/xschem/vgbias.spice
    signoff sim benches/curves/bias.toml vgbias_pseudo --corner tt
    signoff sim benches/curves/bias.toml vgbias_pseudo --corner ss_cold
    signoff sim benches/curves/bias.toml vgbias_pseudo --corner ff_hot

The charge injection of the reset switches and the settling of vcmi during a
reset with 7 pF behind each switch have not been simulated.
