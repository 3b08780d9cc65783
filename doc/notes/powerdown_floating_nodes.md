# Floating folding nodes and CMFB diode gates in power-down

## Failure

In power-down the bias lines park every current source, but four nodes of
the OTA had no path to a rail: the folding nodes fp and fn of stage 1, and
the PMOS diode gates x and y of the CMFB amplifier. They settled wherever the
off-state leakage left them. With the powerdown bench extended to print
them, the first cut gave fp and fn at 29.4 mV above VSS at tt and 1.1 mV at
ff_hot, and x and y at 482 mV below AVDD at tt and 380 mV at ff_hot.

## Fix

Stage 1 parks fp and fn at VSS through two minimum NMOS switches on pda
(MPKFP, MPKFN), and cmfb_dda parks x and y at AVDD through two minimum PMOS
switches on pdab (MPX, MPY), which also holds the loads and the vcmfb mirror
off. cmfb_dda and the OTA gained the pdab port for this. The powerdown bench
now prints each of these nodes against its rail (powerdown.fp_mv, fn_mv,
x_mv, y_mv). At ff_hot they read 3.8e-6 mV and 1.8e-4 mV, and the
power-down current is 1.98 nA against 1.96 nA before
(`signoff sim signoff/mirrorchop.toml powerdown --corner ff_hot,tt`).
