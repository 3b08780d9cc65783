# rst low at the operating point

## Failure

In the first run of the sequencer_io bench with PD high from time zero, rst
was 0 V at the operating point and rose only about 1 ns into the transient.
bias_en, chop_en and READY were correctly low. In the whole circuit this
would compute the operating point with the reset switches open, which is not
a state that the macro can be in while PD is high.

## Cause

d_cosim sets every output to logic 0 before the Verilator model is first
evaluated, and the model's own outputs only reach the bridge as changes after
its output delay. Every output whose power-down level is 0 starts right, but
rst, which is 1 in power-down, starts wrong.

## Fix

rst leaves the cosim wrapper inverted (rst_n), and the output cell on rst is
sky130_fd_sc_hd__inv_2 in place of buf_2. All four outputs now start at their
power-down levels. The rerun shows rst at DVDD in the initial transient
solution, with unchanged wake-up times. The synthesised module is unchanged.
