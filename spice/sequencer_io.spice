* =============================================================================
* sequencer_io.spice  sequencer logic with its kit-cell pads
* =============================================================================

.subckt sequencer_io DVDD VSS CHOP_CLK PD bias_en chop_en rst READY

* -----------------------------------------------------------------------------
* Input buffers
* -----------------------------------------------------------------------------

xclk_in CHOP_CLK VSS VSS DVDD DVDD clk_a sky130_fd_sc_hd__buf_1
xpd_in  PD       VSS VSS DVDD DVDD pd_a  sky130_fd_sc_hd__buf_1

* Equal thresholds give no unknown window. Verilator is two-state and drops
* an unknown input, which would delay the captured edge.
ain [clk_a pd_a] [clk_d pd_d] sequencer_adc
.model sequencer_adc adc_bridge in_low=0.8 in_high=0.8
+ rise_delay=50p fall_delay=50p

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
* The library path must be absolute, because each simulation runs in a folder
* of its own. signoff replaces $ROOT with the project root as it reads the
* deck, so a plain ngspice run must substitute it first. A missing library
* only prints a message and leaves every output in power-down.
* The delay stands for the clock-to-output time of the hd flops.

alogic [pd_d clk_d] [ready_d rst_n_d chop_en_d bias_en_d] sequencer_logic
.model sequencer_logic d_cosim simulation="$ROOT/build/sequencer/sequencer.so"
+ delay=500p

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------
* The bridge drives the kit cells at the DVDD level of the deck's parameter
* dvdd, with hd-like edges, and the cells set the real output edges. rst
* comes out of the logic inverted, so its cell is an inverter.

aout [bias_en_d chop_en_d rst_n_d ready_d] [bias_en_a chop_en_a rst_n_a ready_a]
+ sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=200p t_fall=200p

xbias_out  bias_en_a VSS VSS DVDD DVDD bias_en sky130_fd_sc_hd__buf_2
xchop_out  chop_en_a VSS VSS DVDD DVDD chop_en sky130_fd_sc_hd__buf_2
xrst_out   rst_n_a   VSS VSS DVDD DVDD rst     sky130_fd_sc_hd__inv_2
xready_out ready_a   VSS VSS DVDD DVDD READY   sky130_fd_sc_hd__buf_4

.ends sequencer_io
