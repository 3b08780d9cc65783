clkgen_phases: clkgen timing, reset release and power-down current
* =============================================================================
* clkgen_phases.sp  clock phases, reset release and idle current
* =============================================================================

.param dvdd_in = {dvdd}
.param vcmo    = {0.64 * vdd}
.param t_clk   = 10u
.param t_en    = 50.01u
.param t_rst   = 90.01u

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The choppers have their own copy of AVDD so that i(vavdd) is clkgen alone.

vavdd  AVDD   0 {vdd}
vavddc AVDDCH 0 {vdd}
vvss   VSS    0 0

* -----------------------------------------------------------------------------
* Sequencer inputs at DVDD level
* -----------------------------------------------------------------------------
* clk rises at t_clk and every 20 us after. chop_en rises and rst falls
* 10 ns after rising clk edges, as from the sequencer's flip-flops.

vclk  clk_s  0 pulse(0 {dvdd_in} {t_clk} 5n 5n 9.995u 20u)
ven   en_s   0 pwl(0 0 {t_en} 0 {t_en + 5n} {dvdd_in})
vrst  rst_s  0 pwl(0 {dvdd_in} {t_rst} {dvdd_in} {t_rst + 5n} 0)
rclk  clk_s  clk     1k
ren   en_s   chop_en 1k
rrst  rst_s  rst     1k

xdut AVDD VSS clk chop_en rst ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b
+ rstv rstvb rstf rstfb clkgen

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* Both choppers are real cells. Stage 1 switches (NMOS W=2 on c1/c2, PMOS
* W=4 on c1b/c2b) and the vgbias reset switches are gate estimates plus 5 fF
* of wire on every phase.

vbridge bridge 0 {vdd / 2}
rinp    bridge inp 2.5k
rinn    bridge inn 2.5k
xchin   AVDDCH VSS inp inn cip cin ip1 ip1b ip2 ip2b chopper_tg
ccip    cip 0 6.4p
ccin    cin 0 6.4p

voutp   outp 0 {vcmo + 0.1}
voutn   outn 0 {vcmo - 0.1}
xchfb   AVDDCH VSS outn outp cfp cfn fp1 fp1b fp2 fp2b chopper_tg
ccfp    cfp 0 200f
ccfn    cfn 0 200f

cwip1  ip1   0 5f
cwip1b ip1b  0 5f
cwip2  ip2   0 5f
cwip2b ip2b  0 5f
cwfp1  fp1   0 5f
cwfp1b fp1b  0 5f
cwfp2  fp2   0 5f
cwfp2b fp2b  0 5f
cc1    c1    0 15f
cc1b   c1b   0 23f
cc2    c2    0 15f
cc2b   c2b   0 23f
crv    rstv  0 10f
crvb   rstvb 0 10f
crf    rstf  0 15f
crfb   rstfb 0 15f

.tran 2n 151u
.save i(vavdd) i(vavddc) v(AVDD) v(clk) v(rst) v(ip1) v(ip1b) v(ip2) v(ip2b)
+ v(fp1) v(fp1b) v(fp2) v(fp2b) v(c1) v(c1b) v(c2) v(c2b) v(rstv) v(rstvb)
+ v(rstf) v(rstfb) v(xdut.clk_g)

.control

* -----------------------------------------------------------------------------
* Run 1: power-down, reset and chopping, coarse step
* -----------------------------------------------------------------------------

run
let vdd      = v(AVDD)[0]
let half     = vdd / 2
let low      = 0.1 * vdd
let high     = 0.9 * vdd
let dvdd_low = vdd - 0.1
set half_level = "$&half"
set dvdd_low_level = "$&dvdd_low"

* power-down: chop_en low, rst high, clk running (two whole periods)
meas tran iavdd_pd    avg i(vavdd) from=10u to=50u
meas tran iavdd_chopper_pd avg i(vavddc) from=10u to=50u
meas tran pd_gate_max max v(xdut.clk_g) from=10u to=50u
meas tran pd_gate_min min v(xdut.clk_g) from=10u to=50u
let pd_node_swing = pd_gate_max - pd_gate_min

* held states: at 45 us (power-down) and 85 us (reset, phase 2)
meas tran pd_ip1 find v(ip1)  at=45u
meas tran pd_ip2 find v(ip2)  at=45u
meas tran pd_fp1 find v(fp1)  at=45u
meas tran pd_fp2 find v(fp2)  at=45u
meas tran pd_c1  find v(c1)   at=45u
meas tran pd_c2  find v(c2)   at=45u
meas tran pd_rv  find v(rstv) at=45u
meas tran pd_rf  find v(rstf) at=45u
let pd_state_errors = (pd_ip1 lt high) + (pd_ip2 lt high) + (pd_fp1 gt low) + (pd_fp2 gt low) + (pd_c1 lt high) + (pd_c2 gt low) + (pd_rv lt high) + (pd_rf lt high)
meas tran rs_ip1 find v(ip1)  at=85u
meas tran rs_ip2 find v(ip2)  at=85u
meas tran rs_fp1 find v(fp1)  at=85u
meas tran rs_fp2 find v(fp2)  at=85u
meas tran rs_c1  find v(c1)   at=85u
meas tran rs_c2  find v(c2)   at=85u
meas tran rs_rv  find v(rstv) at=85u
meas tran rs_rf  find v(rstf) at=85u
let reset_state_errors = (rs_ip1 lt high) + (rs_ip2 lt high) + (rs_fp1 gt low) + (rs_fp2 gt low) + (rs_c1 gt low) + (rs_c2 lt high) + (rs_rv lt high) + (rs_rf lt high)

* running, phase 1 at 135 us: every output at its rail
meas tran ru_ip1 find v(ip1)  at=135u
meas tran ru_ip2 find v(ip2)  at=135u
meas tran ru_fp1 find v(fp1)  at=135u
meas tran ru_fp2 find v(fp2)  at=135u
meas tran ru_c1  find v(c1)   at=135u
meas tran ru_c2  find v(c2)   at=135u
meas tran ru_rv  find v(rstv) at=135u
meas tran ru_rf  find v(rstf) at=135u
let run_state_errors = (ru_ip1 lt high) + (ru_ip2 gt low) + (ru_fp1 lt high) + (ru_fp2 gt low) + (ru_c1 lt high) + (ru_c2 gt low) + (ru_rv gt low) + (ru_rf gt low)

* dynamic current with the choppers loading the phases (two whole periods)
meas tran iavdd_run     avg i(vavdd)  from=110u to=150u
meas tran iavdd_chopper avg i(vavddc) from=110u to=150u

let iavdd_pd_na      = -iavdd_pd * 1e9
let iavdd_chopper_pd_na = -iavdd_chopper_pd * 1e9
let iavdd_run_ua     = -iavdd_run * 1e6
let iavdd_chopper_ua = -iavdd_chopper * 1e6
print iavdd_pd_na pd_node_swing pd_state_errors reset_state_errors run_state_errors
print iavdd_run_ua iavdd_chopper_ua iavdd_chopper_pd_na

* -----------------------------------------------------------------------------
* Run 2: reset release and phase edges, fine step
* -----------------------------------------------------------------------------
* The coarse step of run 1 spans a whole gate edge, so edge timing is taken
* here: chop_en high from the start, rst falls on the clk edge at 1 us.

alterparam t_clk = 1u
alterparam t_en  = 10n
alterparam t_rst = 1.01u
reset
tran 0.1n 21.1u

meas tran delay_rstv    trig v(rst) val=$half_level fall=1 targ v(rstv) val=$half_level fall=1
meas tran delay_rstf    trig v(rst) val=$half_level fall=1 targ v(rstf) val=$half_level fall=1
meas tran delay_ip2_off trig v(rst) val=$half_level fall=1 targ v(ip2)  val=$half_level fall=1
meas tran delay_fp1_on  trig v(rst) val=$half_level fall=1 targ v(fp1)  val=$half_level rise=1
let rstv_to_rstf = delay_rstf - delay_rstv
let rstf_to_fp1  = delay_fp1_on - delay_rstf

* clk falls at 11 us and rises at 21 us
meas tran nonoverlap_ip_12 trig v(ip1) val=$half_level fall=1 from=10.9u targ v(ip2) val=$half_level rise=1 from=10.9u
meas tran nonoverlap_ip_21 trig v(ip2) val=$half_level fall=1 from=20.9u targ v(ip1) val=$half_level rise=1 from=20.9u
meas tran nonoverlap_fp_12 trig v(fp1) val=$half_level fall=1 from=10.9u targ v(fp2) val=$half_level rise=1 from=10.9u
meas tran nonoverlap_fp_21 trig v(fp2) val=$half_level fall=1 from=20.9u targ v(fp1) val=$half_level rise=1 from=20.9u
* The feedback chopper must break only after the input chopper has made.
meas tran made_to_break_12 trig v(ip2) val=$half_level rise=1 from=10.9u targ v(fp1) val=$half_level fall=1 from=10.9u
meas tran made_to_break_21 trig v(ip1) val=$half_level rise=1 from=20.9u targ v(fp2) val=$half_level fall=1 from=20.9u
meas tran overlap_c_21 trig v(c2) val=$half_level rise=1 from=10.9u targ v(c1) val=$half_level fall=1 from=10.9u
meas tran overlap_c_12 trig v(c1) val=$half_level rise=1 from=20.9u targ v(c2) val=$half_level fall=1 from=20.9u

* complement lead at the phase-1 edge and gap after it
meas tran skew_ip1 trig v(ip1b) val=$half_level fall=1 from=20.9u targ v(ip1) val=$half_level rise=1 from=20.9u
meas tran skew_c1  trig v(c1b)  val=$half_level fall=1 from=20.9u targ v(c1)  val=$half_level rise=1 from=20.9u
meas tran gap_ip1_off trig v(ip1) val=$half_level fall=1 from=10.9u targ v(ip1b) val=$half_level rise=1 from=10.9u

print delay_rstv delay_rstf rstv_to_rstf rstf_to_fp1 delay_ip2_off
print nonoverlap_ip_12 nonoverlap_ip_21 nonoverlap_fp_12 nonoverlap_fp_21
print made_to_break_12 made_to_break_21
print overlap_c_21 overlap_c_12 skew_ip1 skew_c1 gap_ip1_off

* -----------------------------------------------------------------------------
* Run 3: power-down with DVDD 0.1 V below AVDD
* -----------------------------------------------------------------------------

alterparam t_clk = 10u
alterparam t_en  = 50.01u
alterparam t_rst = 90.01u
alterparam dvdd_in = $dvdd_low_level
reset
tran 2n 50u
meas tran iavdd_pd_low avg i(vavdd) from=10u to=50u
let iavdd_pd_dvdd_low_na = -iavdd_pd_low * 1e9
print iavdd_pd_dvdd_low_na
.endc
.end
