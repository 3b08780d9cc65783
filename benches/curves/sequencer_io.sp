sequencer_io wake-up and power-down timing
* =============================================================================
* sequencer_io.sp  wake-up and asynchronous power-down timing
* =============================================================================

.include $ROOT/spice/sequencer_io.spice

* -----------------------------------------------------------------------------
* Supply and stimulus
* -----------------------------------------------------------------------------
* Clock edges rise at 10 us + k * 20 us. PD falls mid-period at 15 us, rises
* mid-period at 185 us, falls 100 ns after the edge at 210 us, and gives a
* 50 ns pulse at 385 us while READY is high.

vdvdd DVDD 0 {dvdd}

vclk clk_src 0 PULSE(0 {dvdd} 10u 5n 5n 9.995u 20u)
rclk clk_src CHOP_CLK 1k

vpd  pd_src 0 PWL(0 {dvdd}  15u {dvdd}  15.005u 0  185u 0  185.005u {dvdd}
+                 210.1u {dvdd}  210.105u 0  385u 0  385.005u {dvdd}
+                 385.055u {dvdd}  385.06u 0)
rpd  pd_src PD 1k

* -----------------------------------------------------------------------------
* Device and loads
* -----------------------------------------------------------------------------
* bias_en, chop_en and rst see the first gates of bias and clkgen plus wire.
* READY drives an off-macro load.

xdut   DVDD 0 CHOP_CLK PD bias_en chop_en rst READY sequencer_io
cbias  bias_en 0 50f
cchop  chop_en 0 50f
crst   rst     0 50f
cready READY   0 1p

.control
save v(dvdd) v(pd) v(bias_en) v(chop_en) v(rst) v(ready)
tran 20n 540u 0 100n

let half = 0.5 * v(dvdd)[0]

* Every event starts at -1, which a failed measure leaves in place
let pd_fall_a = -1
let bias_rise_a = -1
let chop_rise_a = -1
let rst_fall_a = -1
let ready_rise_a = -1
let pd_rise_b = -1
let bias_fall_b = -1
let chop_fall_b = -1
let rst_rise_b = -1
let ready_fall_b = -1
let pd_fall_c = -1
let bias_rise_c = -1
let chop_rise_c = -1
let rst_fall_c = -1
let ready_rise_c = -1
let pd_rise_d = -1
let bias_fall_d = -1
let chop_fall_d = -1
let rst_rise_d = -1
let ready_fall_d = -1
let pd_fall_d = -1
let ready_rise_d = -1

* Wake-up with PD falling mid-period
meas tran pd_fall_a    when v(pd)=$&half fall=1                   > /dev/null
meas tran bias_rise_a  when v(bias_en)=$&half rise=1 td=$&pd_fall_a > /dev/null
meas tran chop_rise_a  when v(chop_en)=$&half rise=1 td=$&pd_fall_a > /dev/null
meas tran rst_fall_a   when v(rst)=$&half fall=1 td=$&pd_fall_a     > /dev/null
meas tran ready_rise_a when v(ready)=$&half rise=1 td=$&pd_fall_a   > /dev/null

* Asynchronous power-down
meas tran pd_rise_b    when v(pd)=$&half rise=1                   > /dev/null
meas tran bias_fall_b  when v(bias_en)=$&half fall=1 td=$&pd_rise_b > /dev/null
meas tran chop_fall_b  when v(chop_en)=$&half fall=1 td=$&pd_rise_b > /dev/null
meas tran rst_rise_b   when v(rst)=$&half rise=1 td=$&pd_rise_b     > /dev/null
meas tran ready_fall_b when v(ready)=$&half fall=1 td=$&pd_rise_b   > /dev/null

* Wake-up with PD falling just after an edge
meas tran pd_fall_c    when v(pd)=$&half fall=2                   > /dev/null
meas tran bias_rise_c  when v(bias_en)=$&half rise=1 td=$&pd_fall_c > /dev/null
meas tran chop_rise_c  when v(chop_en)=$&half rise=1 td=$&pd_fall_c > /dev/null
meas tran rst_fall_c   when v(rst)=$&half fall=1 td=$&pd_fall_c     > /dev/null
meas tran ready_rise_c when v(ready)=$&half rise=1 td=$&pd_fall_c   > /dev/null

* Short pulse while ready, then the restart
meas tran pd_rise_d    when v(pd)=$&half rise=2                   > /dev/null
meas tran bias_fall_d  when v(bias_en)=$&half fall=1 td=$&pd_rise_d > /dev/null
meas tran chop_fall_d  when v(chop_en)=$&half fall=1 td=$&pd_rise_d > /dev/null
meas tran rst_rise_d   when v(rst)=$&half rise=1 td=$&pd_rise_d     > /dev/null
meas tran ready_fall_d when v(ready)=$&half fall=1 td=$&pd_rise_d   > /dev/null
meas tran pd_fall_d    when v(pd)=$&half fall=3                   > /dev/null
meas tran ready_rise_d when v(ready)=$&half rise=1 td=$&pd_fall_d   > /dev/null

* Stop on any missing event
let events = vector(22)
let events[0] = pd_fall_a
let events[1] = bias_rise_a
let events[2] = chop_rise_a
let events[3] = rst_fall_a
let events[4] = ready_rise_a
let events[5] = pd_rise_b
let events[6] = bias_fall_b
let events[7] = chop_fall_b
let events[8] = rst_rise_b
let events[9] = ready_fall_b
let events[10] = pd_fall_c
let events[11] = bias_rise_c
let events[12] = chop_rise_c
let events[13] = rst_fall_c
let events[14] = ready_rise_c
let events[15] = pd_rise_d
let events[16] = bias_fall_d
let events[17] = chop_fall_d
let events[18] = rst_rise_d
let events[19] = pd_fall_d
let events[20] = ready_rise_d
let events[21] = ready_fall_d
if vecmin(events) < 0
  echo "sequencer_io: a measure failed"
  quit 1
end

* Figures
let wake_bias_en_us   = 1e6 * (bias_rise_a - pd_fall_a)
let wake_chop_en_us   = 1e6 * (chop_rise_a - pd_fall_a)
let wake_rst_us       = 1e6 * (rst_fall_a - pd_fall_a)
let wake_ready_us     = 1e6 * (ready_rise_a - pd_fall_a)
let late_bias_en_us   = 1e6 * (bias_rise_c - pd_fall_c)
let late_chop_en_us   = 1e6 * (chop_rise_c - pd_fall_c)
let late_rst_us       = 1e6 * (rst_fall_c - pd_fall_c)
let late_ready_us     = 1e6 * (ready_rise_c - pd_fall_c)
let pd_bias_en_ns     = 1e9 * (bias_fall_b - pd_rise_b)
let pd_chop_en_ns     = 1e9 * (chop_fall_b - pd_rise_b)
let pd_rst_ns         = 1e9 * (rst_rise_b - pd_rise_b)
let pd_ready_ns       = 1e9 * (ready_fall_b - pd_rise_b)
let pulse_bias_en_ns  = 1e9 * (bias_fall_d - pd_rise_d)
let pulse_chop_en_ns  = 1e9 * (chop_fall_d - pd_rise_d)
let pulse_rst_ns      = 1e9 * (rst_rise_d - pd_rise_d)
let pulse_ready_ns    = 1e9 * (ready_fall_d - pd_rise_d)
let restart_ready_us  = 1e6 * (ready_rise_d - pd_fall_d)

print wake_bias_en_us wake_chop_en_us wake_rst_us wake_ready_us
print late_bias_en_us late_chop_en_us late_rst_us late_ready_us
print pd_bias_en_ns pd_chop_en_ns pd_rst_ns pd_ready_ns
print pulse_bias_en_ns pulse_chop_en_ns pulse_rst_ns pulse_ready_ns
print restart_ready_us
.endc

.end
