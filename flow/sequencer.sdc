# =============================================================================
# sequencer.sdc  timing constraints of the wake-up sequencer
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set period     20000.0

create_clock -name CHOP_CLK -period $period [get_ports clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# sequencer_io drives both inputs from buf_1 and loads each output with one
# kit cell and its wire. The port budget is a tenth of the period.

set port_delay 2000.0
set port_load  0.010
set inputs     [get_ports pd]
set outputs    [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load $port_load $outputs

# PD is an asynchronous reset, so the input delay only sets the window in which
# its release is timed by recovery and removal.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CHOP_CLK]
set_input_delay  {*}$outside -max $port_delay $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $port_delay $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
